* khc_dac -- 8-bit binary-weighted PMOS current-steering DAC of khucoilbias
*
* Bit k steers 2^k unit currents (394 nA each, full scale 255 units =
* 100.5 uA) into VR (the replica drain: 20.6 mV at full scale at tt, 13.8-34.5 mV
* over the five corners, benches/blocks/khc_dac_dc.sp) when Dk = 1, else into the
* dump KGND (the Kelvin ground). All biases come from the 10 uA that
* khc_bias sinks out of IB.
*
* Ports
*   VR      replica drain (khc_sense M3); receives the steered current
*   KGND    Kelvin ground; receives the current of the bits at 0
*   IB      10 uA sunk by khc_bias; the PMOS reference diode sits here
*   D0..D7  full-swing digital code (0 / VDD), D0 = LSB, 1 = current into VR
*   VDD,VSS supply; all PMOS bulks at VDD (one n-well), NMOS bulks at VSS
*
* Structure: low-voltage cascode mirror. Reference: MD (gate IB) and its
* cascode MDC (gate VCP) carry the 10 uA. Each bit: source MSk (gate IB),
* cascode MCk (gate VCP) to node Sk, then the steering pair MRk (to VR) and
* MKk (to KGND). MDC and MCk run at one current density, so the sources see
* the drain voltage of MD whatever VDD and VR do.
*
* Ratio 10 uA -> 394 nA = 25.38: a unit is one finger W = 2 um, L = 8 um;
* the reference MD is 27 fingers of 1.87 um = 50.49 um = 25.25 unit widths,
* trimmed in simulation (an earlier 27 x 1.88 um gave 391.97 nA at tt;
* 1.87 um gives 394.2 nA, benches/blocks/khc_dac_dc.sp, tt). This is a non-integer width ratio (finger 1.87 um against
* 2.00 um), accepted in this first cut; its narrow-width share will move
* with process in a way the corners here do not show.
* MDC copies the same 27 x 1.87 um pattern at the cascode length.
*
* Cascode gate VCP: one unit current (copied by MBP from the reference,
* turned by the NMOS mirror MBN1/MBN2) through MBX and MBC, a triode
* replica of a source under a replica of a cascode.

* Simulated (first cut; IB from khc_bias, VR into khc_sense's M3):
*   code 255 / code 1 / code 0 into VR: tt 100.46 uA / 394.2 nA / 0.3 nA;
*   ss_hot 100.55 uA / 400.8 nA / 6.6 nA; ff_cold 100.31 uA / 394.0 nA /
*   0.6 nA (code 0 is leakage of the off switches, 12 nA at ff_hot)
*   [benches/blocks/khc_dac_dc.sp at tt, ss_hot, ff_cold, ff_hot]
*   VR forced 0 -> 20 mV at code 255: full scale moves +1 ppm at tt
*   [benches/blocks/khc_dac_dc.sp]; -2.3 to -3.3 ppm over the five corners
*   with an ideal 10 uA at IB [benches/blocks/khc_dac_ideal.sp]
*   mismatch, 60 seeds, mos_tt_mismatch, tt: sigma(unit)/unit 0.69 %; sigma
*   of full scale against IB 0.11 %, against IBIAS through khc_bias 0.22 %;
*   bit 7 0.22 % [benches/blocks/khc_dac_mc.sp]
*   noise into VR at code 255, 1 Hz - 30 kHz: 5.1 nA rms with an ideal IB,
*   6.2 nA rms with khc_bias (0.006 % of full scale) at tt; 6.2 nA ss_hot,
*   6.1 nA ff_cold [benches/blocks/khc_dac_noise.sp]
*   VDD current at code 255: 111.3 uA at tt (100.5 to VR, 10 through IB to
*   khc_bias, 0.8 in the VCP branch) [benches/blocks/khc_dac_dc.sp]
*   step 0 -> 255 through kit buffers (sg13g2_buf_1): within 1/2 LSB of
*   final 16 ns after the edge at tt (22 ns ss_hot, 12 ns ff_cold); glitch
*   peaks -408 uA (ss_hot -226, ff_cold -662) for about 1 ns, net charge
*   -1.2 pC on the rise and +1.3 pC on the fall at tt
*   [benches/blocks/khc_dac_tran.sp at tt, ss_hot, ff_cold]
* Corner runs: the same deck with that corner's .lib, .temp and vdd lines
* (signoff/corners.toml).

.subckt khc_dac VR KGND IB D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS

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
