current_design margin_sequencer

set clk_period 2.5
create_clock -name clock -period $clk_period [get_ports clock]
set_clock_uncertainty 0.05 [get_clocks clock]

# MACRO AND RESULT PORTS
set_input_delay [expr {$clk_period * 0.2}] -clock clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * 0.2}] -clock clock [all_outputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
