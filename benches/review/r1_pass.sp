r1_pass -- the pass device at code 255: the loop's feedback factor
* Design-review run R1: after the trim search, code 255 at the corner's
* bridge supply; prints the pass device's gm, gds and vdsat, R4 = VSD/I
* and beta = gm*R4/(1 + gm*R4 + gds*(R4 + R_ext)), with R_ext the coil
* path's resistance from VBR to FOOT at DC (coil 1 ohm, switches, wires
* and bond wires, read from the node voltages). Schematic netlist only.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/rig_code.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0
.options method=gear reltol=1e-4
.include $ROOT/benches/trim_search.inc
.control
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = $vd
end
destroy all
op
let ic = i(vicoil)
let gm5 = @n.xdut.xa.xcore.xsense.xm5.nsg13_lv_nmos[gm]
let gds5 = @n.xdut.xa.xcore.xsense.xm5.nsg13_lv_nmos[gds]
let vdsat5 = @n.xdut.xa.xcore.xsense.xm5.nsg13_lv_nmos[vdss]
let r4 = (v(xdut.xa.vsd) - v(xdut.xa.sstar))/ic
let rext = (v(vbr_s) - v(xdut.xa.foot_c))/ic
let beta = gm5*r4/(1 + gm5*r4 + gds5*(r4 + rext))
let icm = ic*1e3
echo "r1_i_ma = $&icm"
echo "r1_pass_gm_s = $&gm5"
echo "r1_pass_gds_s = $&gds5"
echo "r1_pass_vdsat_v = $&vdsat5"
echo "r1_r4_ohm = $&r4"
echo "r1_rext_ohm = $&rext"
echo "r1_beta = $&beta"
.endc
.end
