* khc_hbridge: all-NMOS H-bridge with make-before-break drivers

* -- logic cells of the drivers (LV devices, L = 0.13u) ----------------------
* 2-input NAND: series NMOS doubled to match the single PMOS pull-up
.subckt khc_hb_nand2 A B Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XP2 Y B VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XN1 Y A n1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XN2 n1 B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends khc_hb_nand2

* 3-input NAND: three series NMOS at 3u
.subckt khc_hb_nand3 A B C Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XP2 Y B VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XP3 Y C VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XN1 Y A n1 VSS sg13_lv_nmos w=3u l=0.13u ng=1
XN2 n1 B n2 VSS sg13_lv_nmos w=3u l=0.13u ng=1
XN3 n2 C VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
.ends khc_hb_nand3

* gate driver: two tapered inverters into a 4000u switch gate (non-inverting)
.subckt khc_hb_drv A G VDD VSS
XP1 m A VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XN1 m A VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
* last stage: 48u/24u, 4u fingers; sized for a few-ns edge into the gate
XP2 G m VDD VDD sg13_lv_pmos w=48u l=0.13u ng=12
XN2 G m VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
.ends khc_hb_drv

* gate sense: S = 1 when G is above the threshold of the first inverter,
* raised by a wide PMOS against a narrow NMOS
.subckt khc_hb_sense G S VDD VSS
XP1 sn G VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XN1 sn G VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP2 S sn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN2 S sn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends khc_hb_sense

* -- the bridge -----------------------------------------------------------
.subckt khc_hbridge VBR COILA COILB FOOT RUN SIGN VDD VSS
* SIGN inverted for leg B
XPS SIGNN SIGN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XNS SIGNN SIGN VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1

* FOOT held at VBR in freewheel. Without it the pass pulls FOOT to 0 V
* while LA and LB are open, and the low switch that closes at the CAL exit
* puts that 0.1 V step across the coil and the nodes' few pF: a 99 uA peak
* at code 0 (r7_reset.sp, tt, with the 64 fF clamps). The pass carries
* about 39 uA at VG0 in CAL; 10/0.13 um (about 80 ohm at tt, 110 ohm at
* ss_hot) drops 3-5 mV on it. Off in run, where its leakage flows into the
* sense device beside the coil current, not through it.
* Its gate falls through an RC of about 1 us (0.5 Mohm rhigh, 2 pF), so
* that the pass's 39 uA moves from the switch to the coil over many periods
* of the coil with the nodes' capacitance (about 0.1 us); a fast release
* rang to 100 uA (r7_reset.sp, tt).
XPR RUNN RUN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XNR RUNN RUN VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XRPF RUNN PFG VSS rhigh w=0.5u l=180u
XCPF PFG VSS cap_cmim w=36u l=36u
XPF VBR PFG FOOT VSS sg13_lv_nmos w=10u l=0.13u ng=2

* Each leg is a high and a low switch that must never be off together
* (HA = not LA, HB = not LB in every state). A switch turns on at once when
* asked, and its partner is released only once the new gate has crossed the
* sense threshold, so that entering freewheel LA and LB open only after HA
* and HB conduct. The gate equations have one solution for each input
* state, so there is no stuck state at power-up. Leg A:
*   GHA = NAND3(RUN, SIGN, SLA), SLA = GLA above the sense threshold
*   GLA = NAND2(NAND2(RUN, SIGN), SHA), SHA = GHA above the sense threshold
* leg A (LA on for RUN & SIGN)
XNAA RUN SIGN  NA        VDD VSS khc_hb_nand2
XNHA RUN SIGN  SLA PHA   VDD VSS khc_hb_nand3
XNLA NA  SHA   PLA       VDD VSS khc_hb_nand2
XDHA PHA GHA             VDD VSS khc_hb_drv
XDLA PLA GLA             VDD VSS khc_hb_drv
XSHA GHA SHA             VDD VSS khc_hb_sense
XSLA GLA SLA             VDD VSS khc_hb_sense

* leg B (LB on for RUN & not SIGN)
XNAB RUN SIGNN NB        VDD VSS khc_hb_nand2
XNHB RUN SIGNN SLB PHB   VDD VSS khc_hb_nand3
XNLB NB  SHB   PLB       VDD VSS khc_hb_nand2
XDHB PHB GHB             VDD VSS khc_hb_drv
XDLB PLB GLB             VDD VSS khc_hb_drv
XSHB GHB SHB             VDD VSS khc_hb_sense
XSLB GLB SLB             VDD VSS khc_hb_sense

* switches: 4000u, 800 fingers of 5u, L = 0.13u (least Ron per gate area).
* Ron*W 758 ohm*um at tt and 1113 at ss_hot (khc_hbridge_ron.sp) give 0.19
* and 0.28 ohm against 0.22 and 0.38, the margin kept for the finger metal
XHA VBR   GHA COILA VSS sg13_lv_nmos w=4000u l=0.13u ng=800
XHB VBR   GHB COILB VSS sg13_lv_nmos w=4000u l=0.13u ng=800
XLA COILA GLA FOOT  VSS sg13_lv_nmos w=4000u l=0.13u ng=800
XLB COILB GLB FOOT  VSS sg13_lv_nmos w=4000u l=0.13u ng=800

* clamps to VBR: one 150 x 150 um dpantenna (p+ anode at the node, n-well
* cathode at VBR) each, which needs no VDD. Each must take the coil's 20 mA
* while 1/2 L I^2 = 2 nJ drains into VBR, about 200 ns at (VBR + 1 V)/10 uH.
* The kit model limits the forward current by high injection (ik) and rs,
* so the area is set by the 20 mA point against R7's +1.5 V: 1.06 V at
* -40 C, 0.97 V at 27 C, 0.86 V at 105 C (benches/blocks/khc_hbridge_dio.sp),
* so a node stays below VBR + 1.1 V. 0.0225 mm2 and 18 pF per node at 0.1 V
* reverse, a quarter of the first cut's four diodes per node, which
* bought a 0.8 V drop and made the coil ring at 3.7 MHz after each CAL exit.
* (The kit's pad diode diodevdd_4kv, 660 um2, was tried: its model stopped
* operating points and transients with NaN node voltages at ff_cold and
* ss_hot, calib and sweep.)
XCA COILA VBR dpantenna l=150u w=150u
XCB COILB VBR dpantenna l=150u w=150u
XCF FOOT  VBR dpantenna l=150u w=150u
.ends khc_hbridge
