[library]
cells = ["khc_bias", "khc_dac"]
schematic = "design/{cell}.spice"

[[cell]]
name = "khc_core"
schematic = "design/khc_core.spice"

[[spec]]
name = "r7_node_max"
figure = "r7.r7_max_v"
max = 1.5
unit = "V"
about = "R7: highest voltage of COILA, COILB, FOOT in the same events"
