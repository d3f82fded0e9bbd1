current_design chathresh_dec

# CLOCK
# The platform reads ABC's clock period from the line 'set clk_period', so the
# name must stay.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
# The bench drives every input through 50 Ohm with 1 ns edges, and each
# output drives one level shifter input (about 4 fF) with its wire.
set inputs [all_inputs -no_clocks]
set_input_transition 1.0 [all_inputs]
set_load 0.010 [all_outputs]

# PORT BUDGETS
# The code and the reset release change between 1 ns and half a period after
# the rising edge. The outputs must settle within 5 ns, which leaves the level
# shifters and switch latches their share of the 200 ns settling budget.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] $inputs
set_input_delay {*}$outside -min 1.0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period - 5.0}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
