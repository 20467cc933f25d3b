# ============================================================================
# wv_seq.sdc   Timing constraints of the start-up sequencer
# ============================================================================

current_design wv_seq

# Clock
# The pump clock is 1 MHz on the benches and the datasheet allows 0.25 to
# 4 MHz, so the sequencer is timed at the fastest rate.
set clk_period 250.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
# Each output drives one level shifter or the clock gate of the positive
# driver, about 10 fF of gates, doubled for the wiring.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Outputs
# The outputs feed level shifters and the clock gate of the positive driver,
# not registers, so each is bounded from the clock edge in place of an output
# delay. Half a period lets every output settle before the falling edge.
set_max_delay [expr {0.5 * $clk_period}] -from [get_clocks CLK] -to [all_outputs]

# Reset
# RST_N is asynchronous to CLK, and its release reaches the state only
# through the two-stage synchroniser. It is bounded by a maximum delay in
# place of recovery and removal checks against the clock, and has no hold
# check. The input delay only makes its paths timed against that bound.
set_input_delay 0.0 -clock CLK [get_ports RST_N]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# Burst mode inputs
# BURST, DET and DEEP are asynchronous to CLK. BURST passes a two-stage
# synchroniser, and DET and DEEP are sampled once by the falling-edge pump
# enable flop, which only the clock gate of the positive driver reads. As
# for RST_N, the input delay only makes their paths timed, with no hold
# check.
set_input_delay 0.0 -clock CLK [get_ports {BURST DET DEEP}]
set_false_path -hold -from [get_ports {BURST DET DEEP}]
