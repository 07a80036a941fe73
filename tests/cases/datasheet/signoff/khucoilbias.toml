# khucoilbias: a small configuration for the tests of datasheet_table.py
include = "signoff/rows.toml"
