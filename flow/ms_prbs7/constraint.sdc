# ==============================================================================================
# constraint.sdc: ms_prbs7 timing for the stock flow
# ==============================================================================================
current_design ms_prbs7

# ---- Clock ----------------------------------------------------------------------------------
# clk_period is the name that the kit's flow reads for synthesis
set clk_period 2.0
create_clock -name tclk -period $clk_period [get_ports {in[0]}]
set_clock_uncertainty -setup 0.10 [get_clocks tclk]
set_clock_uncertainty -hold  0.05 [get_clocks tclk]

# ---- Drivers and loads ----------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- Outputs to the tester --------------------------------------------------------------------
# The tester strobes the pattern 0.5 ns before the next tclk edge at the latest and needs it held
# for 0.1 ns after the edge that launched it.
set_output_delay -clock tclk -max  0.5 [all_outputs]
set_output_delay -clock tclk -min -0.1 [all_outputs]

# ---- te into the synchroniser -----------------------------------------------------------------
# te is asynchronous to tclk and only clears the two synchroniser flops. Its release is bounded to
# one tclk period, recovery time included, and removal is waived because the second flop absorbs
# a release close to an edge. The zero input delay only makes te a clocked start point.
set_input_delay -clock tclk 0.0 [get_ports {in[1]}]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {in[1]}]
set_false_path -hold -from [get_ports {in[1]}]

# ---- Derate ---------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
