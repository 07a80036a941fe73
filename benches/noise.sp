noise -- coil-current noise from 1 Hz to 30 kHz at code 255 (.noise)
* Row: noise_fullscale (<= 39 uA rms). The coil current is turned into a
* voltage by a current-controlled source (1 V per A) on the bench's ammeter
* Vicoil; .noise integrates its spectrum from 1 Hz to 30 kHz. ngspice's
* devices are silent in transient, so this small-signal figure is the
* estimate that the specification asks for. Bridge supply: the corner's.
.param ibias=10u
.include $ROOT/benches/rig.inc
.include $ROOT/benches/rig_static.inc
.include $ROOT/benches/rig_code.inc
.include $ROOT/benches/dut.inc
Vsg d_sign 0 0
Hcoil nout 0 Vicoil 1
* .noise needs an input source with an AC value; this one is not connected
* to the IP and only names the analysis's input
Vnref nref 0 dc 0 ac 1
Rnref nref 0 1k
.options method=gear reltol=1e-4
.include $ROOT/benches/trim_search.inc
.control
foreach k 0 1 2 3 4 5 6 7
  alter vc$k dc = $vd
end
destroy all
op
let ifs = i(vicoil)*1e3
let vgf = v(xdut.xa.vg)
echo "i255_ma = $&ifs"
echo "vg_v = $&vgf"
noise v(nout) vnref dec 20 1 30k
* the current plot is now the integrated one (onoise_total)
let inrms = onoise_total*1e6
echo "in_rms_ua = $&inrms"
* write the spectrum for the datasheet's plot (A/rtHz against Hz)
set wr_singlescale
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
