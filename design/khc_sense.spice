* khc_sense -- triode replica, triode sense and pass device of khucoilbias
*
* I_coil = N * I_DAC with N = W(M4) / W(M3) = 200: the OTA drives VG until the
* sense drain VSD equals the replica drain VR. Both M3 and M4 are biased in
* deep triode (gates at VDD, VDS <= 36 mV against an overdrive of 0.6-0.9 V),
* so each is a resistor whose value tracks process, supply and temperature
* together; only their ratio sets the gain.
*
* Ports
*   FOOT  drain of the pass device; the H-bridge's low switches meet here
*   VG    pass gate, driven by khc_ota
*   VSD   the VS tap: a current-free line from the centroid of M4's drains
*         (M5's source reaches the drains by its own 20 mA bus, inside)
*   VR    replica drain; the DAC current flows in here
*   SSTAR M4's source star, which the 20 mA bus carries to the VSS pad; M3's
*         source joins it at the star by its own current-free line
*   VDD   gate of M3 and M4 (and nothing else)
*   VSS   substrate (bulk of all three)
*
* Sizes (Ron*W read from DC runs of sg13_lv_nmos at VGS = 1.2 V, VDS = 20 mV,
* tt 27 C: 605 ohm*um at L = 0.13 um, 1036 at 0.3 um, 1859 at 0.6 um):
*   unit finger W = 4.65 um, L = 0.6 um. The replica's ratio error is mostly
*   its own threshold mismatch over its overdrive; a mismatch run of M3 alone
*   at L = 0.3 um (W = 5.2 um, 10 samples, tt, 100 uA) gave sigma 0.59% of R3,
*   above the 0.35% budget; at L = 0.6 um (same R3, 3.6 times the area) the
*   same run gave sigma 0.33%.
*   M3: 2 fingers   -> W = 9.3 um,  R3 = 200 ohm at tt (100.5 uA -> VR = 20 mV)
*   M4: 400 fingers -> W = 1860 um, R4 = 1.00 ohm at tt; N = 400/2 = 200
*   M5: pass, L = 0.13 um (least on-resistance per gate area), W = 1800 um in
*   360 fingers of 5 um: Ron*W = 1512 ohm*um at ss 105 C with VGS = 0.84 V
*   (VG = VDD - 0.2 V = 0.88 V, VS = 36 mV) -> 0.84 ohm <= 1.0 ohm budget.
*   Gate capacitance about 3.5 pF: the OTA's second stage is sized for it.

.subckt khc_sense FOOT VG VSD VR SSTAR VDD VSS
* replica, 1/N of the sense array, same finger and L
XM3 VR   VDD SSTAR VSS sg13_lv_nmos w=9.3u  l=0.6u  ng=2
* sense array, N = 200 times M3
XM4 VSD  VDD SSTAR VSS sg13_lv_nmos w=1860u l=0.6u  ng=400
* pass device in series with the sense array
XM5 FOOT VG  VSD   VSS sg13_lv_nmos w=1800u l=0.13u ng=360
.ends khc_sense
