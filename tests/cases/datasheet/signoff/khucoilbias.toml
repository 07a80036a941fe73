# khucoilbias: a small configuration for the tests of datasheet_table.py
include = "signoff/rows.toml"

[library]
cells = ["khc_bias", "khc_dac"]
schematic = "design/{cell}.spice"

[[cell]]
name = "khc_core"
schematic = "design/khc_core.spice"
layout = "build/layout/khc_core.gds"
parasitics = "c"
