# ----------------------------------------------------------------------------
# lna_seq.sdc
# Timing constraints of the wake-up sequencer
# ----------------------------------------------------------------------------

current_design lna_seq

# Clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# Inputs and outputs
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]
set_input_delay  2.0 -clock clk [all_inputs -no_clocks]
set_output_delay 2.0 -clock clk [all_outputs]
set_load         0.01 [all_outputs]

# rst_n is asserted asynchronously and released through the two-flop
# synchroniser, so only the paths after the synchroniser are timed.
set_false_path -from [get_ports rst_n]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
