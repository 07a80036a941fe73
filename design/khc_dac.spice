* khc_dac: 8-bit binary-weighted PMOS current-steering DAC

.subckt khc_dac VR KGND IB D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS

* Bit k steers 2^k units of 394 nA (one 2/8 um finger each) into VR or into
* the dump KGND. The reference MD is 27 fingers of 1.87 um, 25.25 unit
* widths for the 10 uA to 394 nA ratio of 25.38, trimmed in simulation
* (27 x 1.88 um gave 391.97 nA at tt). Its narrow-width share will move with
* process in a way that the corners do not show. MDC and every cascode MCk
* run at one current density, so the sources see MD's drain voltage
* whatever VDD and VR do.

* ---- reference (10 uA from IB) ----
* W/L = 1/4 per unit finger: VSG 0.52 V at tt, strong enough inversion that
* the threshold share of mismatch is small; area 406 um2 for the reference
XMD   ND   IB   VDD VDD sg13_lv_pmos w=50.49u l=8u ng=27
* cascode: 8x the density of the source (L = 1 um), moderate inversion
XMDC  IB   VCP  ND  VDD sg13_lv_pmos w=50.49u l=1u ng=27

* ---- cascode gate bias (one unit current, 394 nA) ----
* copy of one unit (no cascode: only the bias voltage depends on it)
XMBP  NB   IB   VDD VDD sg13_lv_pmos w=2u l=8u ng=1
* NMOS mirror that pulls the unit current through MBX and MBC
XMBN1 NB   NB   VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMBN2 VCP  NB   VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* replica of a source and its cascode: MBX (gate VCP, hence driven hard
* and in triode) under MBC (cascode density, diode). VDD - VCP = VSD(MBX)
* + VSG(MBC), so the sources get VSD = VSD(MBX), which tracks their own
* overdrive; MBX has 1/3.5 the W/L of a unit for a margin over it.
* Sources' VSD: 0.28 V at tt, 0.23-0.33 V over the five corners; the input
* cascode MDC keeps 0.12 V (ff_hot) to 0.35 V (ss_cold)
* (benches/blocks/khc_dac_ideal.sp, ideal 10 uA at IB). A plain low-density PMOS diode for VCP was tried
* first: MDC fell to 56 mV (triode) at ff_hot.
XMBX  PX   VCP  VDD VDD sg13_lv_pmos w=1u l=14u ng=1
XMBC  VCP  VCP  PX  VDD sg13_lv_pmos w=2u l=1u ng=1

* ---- unit sources (2^k fingers of 2 um / 8 um) and cascodes ----
XMS0  N0 IB  VDD VDD sg13_lv_pmos w=2u   l=8u ng=1
XMS1  N1 IB  VDD VDD sg13_lv_pmos w=4u   l=8u ng=2
XMS2  N2 IB  VDD VDD sg13_lv_pmos w=8u   l=8u ng=4
XMS3  N3 IB  VDD VDD sg13_lv_pmos w=16u  l=8u ng=8
XMS4  N4 IB  VDD VDD sg13_lv_pmos w=32u  l=8u ng=16
XMS5  N5 IB  VDD VDD sg13_lv_pmos w=64u  l=8u ng=32
XMS6  N6 IB  VDD VDD sg13_lv_pmos w=128u l=8u ng=64
XMS7  N7 IB  VDD VDD sg13_lv_pmos w=256u l=8u ng=128
XMC0  S0 VCP N0  VDD sg13_lv_pmos w=2u   l=1u ng=1
XMC1  S1 VCP N1  VDD sg13_lv_pmos w=4u   l=1u ng=2
XMC2  S2 VCP N2  VDD sg13_lv_pmos w=8u   l=1u ng=4
XMC3  S3 VCP N3  VDD sg13_lv_pmos w=16u  l=1u ng=8
XMC4  S4 VCP N4  VDD sg13_lv_pmos w=32u  l=1u ng=16
XMC5  S5 VCP N5  VDD sg13_lv_pmos w=64u  l=1u ng=32
XMC6  S6 VCP N6  VDD sg13_lv_pmos w=128u l=1u ng=64
XMC7  S7 VCP N7  VDD sg13_lv_pmos w=256u l=1u ng=128

* ---- steering pairs: 1 um / 0.3 um per unit, gate at 0 V when on ----
* (in saturation with the drain near 0 V; dense so that Sk stays low
* enough for the cascode to stay saturated at VDD = 1.08 V)
XMR0  VR   GR0 S0 VDD sg13_lv_pmos w=1u   l=0.3u ng=1
XMK0  KGND GK0 S0 VDD sg13_lv_pmos w=1u   l=0.3u ng=1
XMR1  VR   GR1 S1 VDD sg13_lv_pmos w=2u   l=0.3u ng=1
XMK1  KGND GK1 S1 VDD sg13_lv_pmos w=2u   l=0.3u ng=1
XMR2  VR   GR2 S2 VDD sg13_lv_pmos w=4u   l=0.3u ng=1
XMK2  KGND GK2 S2 VDD sg13_lv_pmos w=4u   l=0.3u ng=1
XMR3  VR   GR3 S3 VDD sg13_lv_pmos w=8u   l=0.3u ng=2
XMK3  KGND GK3 S3 VDD sg13_lv_pmos w=8u   l=0.3u ng=2
XMR4  VR   GR4 S4 VDD sg13_lv_pmos w=16u  l=0.3u ng=4
XMK4  KGND GK4 S4 VDD sg13_lv_pmos w=16u  l=0.3u ng=4
XMR5  VR   GR5 S5 VDD sg13_lv_pmos w=32u  l=0.3u ng=8
XMK5  KGND GK5 S5 VDD sg13_lv_pmos w=32u  l=0.3u ng=8
XMR6  VR   GR6 S6 VDD sg13_lv_pmos w=64u  l=0.3u ng=16
XMK6  KGND GK6 S6 VDD sg13_lv_pmos w=64u  l=0.3u ng=16
XMR7  VR   GR7 S7 VDD sg13_lv_pmos w=128u l=0.3u ng=32
XMK7  KGND GK7 S7 VDD sg13_lv_pmos w=128u l=0.3u ng=32

* ---- drivers: GRk = not Dk (first inverter), GKk = Dk (second) ----
* Both inverters have a weak PMOS (slow rise) and a strong NMOS (fast
* fall): a switch turns on faster than its partner turns off, so Sk always
* has a path (make before break).
XDR0P GR0 D0  VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDR0N GR0 D0  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XDK0P GK0 GR0 VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDK0N GK0 GR0 VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XDR1P GR1 D1  VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDR1N GR1 D1  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XDK1P GK1 GR1 VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDK1N GK1 GR1 VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XDR2P GR2 D2  VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDR2N GR2 D2  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XDK2P GK2 GR2 VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDK2N GK2 GR2 VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XDR3P GR3 D3  VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDR3N GR3 D3  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XDK3P GK3 GR3 VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDK3N GK3 GR3 VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XDR4P GR4 D4  VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDR4N GR4 D4  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XDK4P GK4 GR4 VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDK4N GK4 GR4 VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XDR5P GR5 D5  VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDR5N GR5 D5  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XDK5P GK5 GR5 VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDK5N GK5 GR5 VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XDR6P GR6 D6  VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDR6N GR6 D6  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XDK6P GK6 GR6 VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDK6N GK6 GR6 VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XDR7P GR7 D7  VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDR7N GR7 D7  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XDK7P GK7 GR7 VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XDK7N GK7 GR7 VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1

.ends khc_dac
