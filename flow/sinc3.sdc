set period 488.28125
set io_share 0.2

# CLOCK
# The period is also written out here, because ORFS reads it from this line for synthesis.
create_clock -name clk -period 488.28125 [get_ports clk]

# PORTS
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {$period * $io_share}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {$period * $io_share}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95
