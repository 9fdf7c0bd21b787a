# Controller constraints

source /opt/signoff/sdc.tcl

# Take the clock from the chip
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drivers and loads
# A kit buffer (buf_2) drives every input and takes every output, as in the
# co-simulation deck. The 10 fF covers its input and the top-level route.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Count port delays from the mean clock arrival
set outside [at_mean_arrival clk]

# Time sBB from the chip's core
# The core launches sBB on the falling edge, so it has half a period to
# arrive and its hold check lies half a period away. Of that half period,
# 5 ns go to the core's register and the route across the chip.
set_input_delay {*}$outside -clock_fall -max 5.0 [get_ports sbb]
set_input_delay {*}$outside -clock_fall -min 0.5 [get_ports sbb]

# Time the reset release
# RSTN is asserted at any time but released on a rising edge by the chip's
# reset synchronizer, so recovery and removal are timed. About a third of
# the period is left for that synchronizer and its route.
set_input_delay {*}$outside -max 10.0 [get_ports rstn]
set_input_delay {*}$outside -min 0.5 [get_ports rstn]

# Time the mode pin
# TRIM is static while the transmitter runs. It is still timed, with half a
# period for its route, so that a change of mode is captured cleanly.
set_input_delay {*}$outside -max 15.6 [get_ports trim]
set_input_delay {*}$outside -min 0.5 [get_ports trim]

# Leave the synchronizer inputs untimed
# DET and TQ come from the macro's comparator and timer with no relation to
# CLK, and each port drives only the first flop of its two-flop synchronizer.
# Only those paths are false, because the synchronizer takes an arrival at
# any time.
set_input_delay {*}$outside 0.0 [get_ports {det tq}]
set_false_path -from [get_ports {det tq}] -to [get_cells {det_meta* tq_meta*}]

# Time the macro's control pins
# The macro acts on EN_BIAS, EN_DIV, CLR and SUSTAIN without a clock. Each
# must settle within 5 ns of the edge, so that the four change together.
set_output_delay {*}$outside -max 26.25 [get_ports {en_bias en_div clr sustain}]
set_output_delay {*}$outside -min 0.0 [get_ports {en_bias en_div clr sustain}]

# Time STATE to the chip's core
# The core samples STATE on the rising edge and keeps half a period for the
# route and its own logic. The -0.5 ns covers its hold time and clock skew.
set_output_delay {*}$outside -max 15.6 [get_ports {state[*]}]
set_output_delay {*}$outside -min -0.5 [get_ports {state[*]}]
