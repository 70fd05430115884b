# ------------------------------------------------------------------------
# sehblock.sdc  Constraints of the routed test block
# ------------------------------------------------------------------------
current_design sehblock

set clk_period 10.0
set io_fraction 0.2

create_clock -name CK -period $clk_period [get_ports CK]
set_input_delay  [expr {$clk_period * $io_fraction}] -clock CK [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock CK [all_outputs]
