* rig_code.inc -- static sources on the CODE pins (through rig.inc's 1 kohm),
* all at 0; the deck's .control alters Vc0..Vc7 to set a code.
Vc0 d_c0 0 0
Vc1 d_c1 0 0
Vc2 d_c2 0 0
Vc3 d_c3 0 0
Vc4 d_c4 0 0
Vc5 d_c5 0 0
Vc6 d_c6 0 0
Vc7 d_c7 0 0
