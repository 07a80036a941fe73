[[cell]]
name = "khc_core"
schematic = "design/khc_core.spice"
layout = "build/layout/khc_core.gds"
parasitics = "rc"

[[spec]]
name = "r6_ratio_ff_cold"
figure = "ratio.ratio_err_pct"
min = -0.4
max = 0.4
unit = "%"
about = "Coil current over the current into VR at code 255, against N = 200, on the rc extraction. The limit is 2 mohm of metal."
