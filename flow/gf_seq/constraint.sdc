# gf_seq: 16 MHz frame sequencer
set host_in  [get_ports start]
set async_in [get_ports {pd rst_n}]
set analog_out [get_ports {rstb clamp arst prst s1 s2 sgn ca1 ca2 cb1 cb2 ftrk fhld}]
set host_out [get_ports {ready valid}]

# master clock, one tick
create_clock -name clk -period 62.5 [get_ports clk]
# source jitter and tree mismatch against the host
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
# switch driver's input and the route into the analog macro
set_load 0.020 $analog_out
# route across the column to the host's register
set_load 0.020 $host_out

# start from a host register on the same clock: its clock-to-out, decode and the wire across the
# column take at most a third of the tick
set_input_delay -clock clk -max 20.0 $host_in
# the host's fastest clock-to-out, less the skew between its tree and this one
set_input_delay -clock clk -min 1.0 $host_in

# analog phases: every edge within 5 ns of the clock, so skew between phases stays under 8 % of
# the one-tick non-overlap
set_output_delay -clock clk -max 57.5 $analog_out
# level-sensitive switches: no hold window at the macro
set_output_delay -clock clk -min 0.0 $analog_out

# ready and valid sampled by the host on the next edge: its wire and setup, a third of the tick
set_output_delay -clock clk -max 20.0 $host_out
# the host's hold, taken up by its own clock tree
set_output_delay -clock clk -min 0.0 $host_out

# pd and rst_n assert the reset at once and are released through the two-flop synchroniser:
# bound the wire to the synchroniser's clear to a sixth of a tick; no hold on the release. The
# zero input delay only gives the bound a start; these pins keep no phase to the clock
set_input_delay -clock clk 0.0 $async_in
set_max_delay 10.0 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# 5 % derate, early and late, cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
