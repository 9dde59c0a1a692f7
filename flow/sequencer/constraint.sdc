current_design sequencer

# TESTER CLOCK
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT LOADS
# The selftest bench couples every port to the front end through a buf_2. Each output's load is one buf_2 input
# with its wire, taken as 10 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# TESTER TIMING
# The tester drives inputs up to 20% of the period after its rising edge and may change them at the edge
# itself. It compares outputs from 20% of the period before the next edge. flag follows a strobe that starts
# at a rising edge and settles in a few ns, well inside the same budget.
set io_budget [expr {0.2 * $period}]
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max $io_budget $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
