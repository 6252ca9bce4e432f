# ---------------------------------------------------------------------------
# cisvel_loop.sdc  --  timing constraints of the loop logic
# ---------------------------------------------------------------------------

current_design cisvel_loop

# Oscillator clock, 24 MHz
# The flow reads the period from the line below for its mapper.
set clk_period 41.667
create_clock -name clk -period $clk_period [get_ports clk]

# Ports
set inputs [all_inputs -no_clocks]
set_input_delay  [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
