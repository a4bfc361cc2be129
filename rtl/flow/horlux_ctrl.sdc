set clk_period 10.0

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# A fifth of the period is left outside the block on each side, for the pads and
# synchronisers ahead of the inputs and for the buffers and level shifters after the outputs.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 2.0 [all_inputs -no_clocks]
set_input_delay -clock clk -min 0.1 [all_inputs -no_clocks]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Each output drives an sg13g2_buf_2 (2.5 fF) on its way to a level shifter, with a few fF of wire.
set_load 0.006 [all_outputs]
set_max_fanout 8 [current_design]

# asynchronous inputs
# range_lo and test_en enter two-stage synchronisers, gate the outputs directly, and may
# set an abort register asynchronously. Their setup and recovery paths keep the input
# delay's bound, and their hold and removal checks are dropped. rst_n is released in step
# with clk, so its recovery and removal are timed.
set_false_path -hold -from [get_ports {range_lo test_en}]
