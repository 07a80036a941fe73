* device_area test netlist

.subckt leaf A B VSS
XN A B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XC A VSS cap_cmim w=9u l=9u
.ends leaf

.subckt top A B VSS
X1 A B VSS leaf
X2 B A VSS leaf
XP A B VSS VSS sg13_lv_pmos w=8u l=1u
+ ng=4
XD A B dpantenna l=10u w=10u
XI B A VDD VSS sg13g2_inv_1
.ends top
