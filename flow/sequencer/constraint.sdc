# ----------------------------------------------------------------------------
# constraint.sdc  sequencer timing at 15 MHz
# ----------------------------------------------------------------------------

# Clock
# The platform reads clk_period for the synthesis target.
set clk_period 66.667
set io_delay   [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port environment
set inputs  [all_inputs -no_clocks]
set strobes [get_ports {trig lp rst_n}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# Input delays
set_input_delay  -clock clk -max $io_delay $inputs
set_input_delay  -clock clk -min 0.0       $inputs

# TRIG, LP and RST_N are asynchronous to CLK and pass two-stage synchronisers,
# so their hold and removal checks are cut. The input delay still bounds setup.
set_false_path -hold -from $strobes

# Output delays
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0.0       [all_outputs]
