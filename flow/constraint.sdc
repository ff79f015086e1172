# ==============================================================================
# constraint.sdc  rt_seq at 20 MHz with a 5% derate
# ==============================================================================

current_design rt_seq

set clk_period 50.0

create_clock -name clk -period $clk_period [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# rst_n is asserted at any time but released in step with clk upstream, so it
# keeps the data inputs' budget and its recovery and removal checks
set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_input_delay -max 10.0 -clock clk $inputs
set_input_delay -min  0.0 -clock clk $inputs

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# Each output drives a level shifter of the analog core and its wire
set_load 0.030 [all_outputs]
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min  0.0 -clock clk [all_outputs]
