# ============================================================================
# constraint.sdc    self-test logic timing constraints
# ============================================================================

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------- clock
create_clock -name clk -period 6.25 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---------------------------------------------------------------- drivers and loads
set data_inputs [get_ports {rst_n win_lo[*] win_hi[*]}]
set async_inputs [get_ports {test_en hit}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $data_inputs $async_inputs]
set_load 0.02 $outputs

# ---------------------------------------------------------------- port delays
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 2.0 $data_inputs
set_input_delay  {*}$outside -min 0.1 $data_inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ---------------------------------------------------------------- asynchronous inputs
# TEST_EN and HIT (the discriminator's OUT) arrive at any time and each goes
# to a two-stage synchroniser, so only the wire to the first stage is bounded
# and no hold check applies.
set_input_delay  -clock clk 0.0 $async_inputs
set_max_delay    -ignore_clock_latency 2.0 -from $async_inputs
set_false_path   -hold -from $async_inputs
