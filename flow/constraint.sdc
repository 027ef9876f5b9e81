# ------------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the calibration logic
# ------------------------------------------------------------------------------
current_design misfit_cal

# ---- Clock -------------------------------------------------------------------
create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- Derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Port environment --------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# ---- Asynchronous inputs -----------------------------------------------------
# rst_n only clears the reset synchroniser, and cmp1_n and cmp2_n change whenever
# the comparators decide, each into a two-flop synchroniser. They take the clock
# only so that every input has one, and a 5 ns bound replaces their setup check
# to keep the wires short. Hold and removal are waived, because a first stage
# that misses either has a full period to settle before the second samples it.
set async_inputs [get_ports {rst_n cmp1_n cmp2_n}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay   5 -ignore_clock_latency -from $async_inputs
set_false_path  -hold -from $async_inputs

# ---- Outputs -----------------------------------------------------------------
# The clock generator samples cal on the falling clk edge, so cal is timed against
# that edge with 2 ns for the wire and the sampling register's setup. The switch
# controls and trim codes are held to the same half period.
set_output_delay  2 -max -clock clk -clock_fall [all_outputs]
set_output_delay  0 -min -clock clk -clock_fall [all_outputs]
