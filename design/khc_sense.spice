* khc_sense: triode replica, triode sense and pass device

.subckt khc_sense FOOT VG VSD VR SSTAR VDD VSS

* M3 and M4 have their gates at VDD and at most 36 mV across them, deep in
* triode, so only their ratio N = 200 sets the gain. Unit finger 4.65/0.6 um
* (Ron*W 1859 ohm*um at tt): at L = 0.3 um a replica alone gave a 0.59 %
* sigma of R3 (10 samples, tt), against 0.35 % budgeted; 0.6 um gave 0.33 %.
* replica, 1/N of the sense array, same finger and L: 200 ohm at tt
XM3 VR   VDD SSTAR VSS sg13_lv_nmos w=9.3u  l=0.6u  ng=2
* sense array, N = 200 times M3: 1.00 ohm at tt
XM4 VSD  VDD SSTAR VSS sg13_lv_nmos w=1860u l=0.6u  ng=400
* pass device in series with the sense array. L = 0.13 um for the least
* Ron per gate area; Ron*W 1512 ohm*um at ss_hot with VG = VDD - 0.2 V gives
* 0.84 ohm against the 1.0 ohm of the headroom budget. Its gate (about
* 3.5 pF) sets the size of the OTA's second stage
XM5 FOOT VG  VSD   VSS sg13_lv_nmos w=1800u l=0.13u ng=360
.ends khc_sense
