* rig.inc -- the bench environment of khucoilbias (included by every deck)
*
* As the architecture's bench conventions state:
*   VDD from a source with 1 ohm and 100 nF;
*   VBR with 10 mohm and 1 uF;
*   VBR, VSS, COILA and COILB each through a bond wire and pad, 25 mohm + 1 nH;
*   IBIAS from a 10 uA current source with 100 Mohm in parallel;
*   digital inputs with 1 ns edges through 1 kohm;
*   the coil model benches/coil.spice.
* The deck instantiates the IP as Xdut (khc_analog, or its open form in the
* loop bench) on the nodes named here, and drives the digital nodes d_*.
* The coil current is read by the 0 V source Vicoil: positive when it flows
* from COILA to COILB through the coil (SIGN = 0).
* Vdd, Vbr and Ibias are flat piece-wise linear sources, so that a deck can
* step them with `alter @vbr[pwl] = [ ... ]` (DC analyses take the value at
* t = 0).
.include $ROOT/benches/coil.spice

* ---- supplies -----------------------------------------------------------
Vdd   vdd_s 0 pwl(0 {vdd} 1 {vdd})
Rdd   vdd_s vdd 1
Cdd   vdd 0 100n
Vbr   vbr_s 0 pwl(0 {vbr} 1 {vbr})
Rbrs  vbr_s vbr_n 10m
Cbr   vbr_n 0 1u
Lbw_b vbr_n vbr_m 1n
Rbw_b vbr_m vbr 25m
* VSS pin to the board ground
Lbw_s vss_m 0 1n
Rbw_s vss vss_m 25m

* ---- coil ---------------------------------------------------------------
Rbw_a coila coila_m 25m
Lbw_a coila_m coila_p 1n
Rbw_c coilb coilb_m 25m
Lbw_c coilb_m coilb_p 1n
Vicoil coila_p coil_a 0
Xcoil coil_a coilb_p coil

* ---- bias current (from its own 1.2 V source, so that the VDD current that
* the power bench reads is the IP's alone) --------------------------------
Vibs  vib_s 0 1.2
Ibias vib_s ibias pwl(0 {ibias} 1 {ibias})
Ribs  vib_s ibias 100meg

* ---- digital inputs: each driven through 1 kohm ------------------------
Rc0 d_c0 code0 1k
Rc1 d_c1 code1 1k
Rc2 d_c2 code2 1k
Rc3 d_c3 code3 1k
Rc4 d_c4 code4 1k
Rc5 d_c5 code5 1k
Rc6 d_c6 code6 1k
Rc7 d_c7 code7 1k
Rsg d_sign sign 1k
