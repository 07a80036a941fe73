# khc_cal worst slack at one corner

# load the routed block with one corner's Liberty
read_liberty $::env(KHC_LIB)
read_db $::env(KHC_ODB)
read_sdc $::env(KHC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(KHC_SPEF)

# print the worst paths, then the worst setup and hold slack
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts [format "khc_slack setup %.4f" [sta::worst_slack -max]]
puts [format "khc_slack hold %.4f" [sta::worst_slack -min]]
