# ==============================================================================
# mt_search.sdc   64 MHz search clock
# ==============================================================================

current_design mt_search

set period 15.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# The slicer is clocked by clk, and every other input is static or passes
# through a synchroniser, so 20 % of the period is ample on both sides.
set_input_delay  [expr {0.2 * $period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]
