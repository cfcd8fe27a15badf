# ==============================================================================
# sta.tcl   slack of the routed search at one corner
# ==============================================================================

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $::env(STA_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

# ------------------------------------------------------------------------------
# Electrical rules and antennas
# ------------------------------------------------------------------------------
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "unrouted nets"
check_antennas
