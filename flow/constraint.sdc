# ------------------------------------------------------------------------------
# constraint.sdc    clock, ports and derate of the sequencer
# ------------------------------------------------------------------------------

current_design zebsi_sequencer

set clock_period 62.5
set io_delay     [expr {0.2 * $clock_period}]

# Clock
create_clock -name clk -period $clock_period [get_ports clk]

# Ports
set inputs [all_inputs -no_clocks]
set_input_delay  -max $io_delay -clock clk $inputs
set_input_delay  -min 0         -clock clk $inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0         -clock clk [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
