current_design pll_ctrl

set clk_period 12.8
set cnt_clk_period 10.0
set io_fraction 0.3
set crossing_bound 5.0

# CLOCKS
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name cnt_clk -period $cnt_clk_period [get_ports cnt_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CLOCK DOMAIN CROSSINGS
# clk and cnt_clk are unrelated. -allow_paths keeps the crossings timed, because plain asynchronous groups
# would also drop the max delays below.
set_clock_groups -name unrelated -asynchronous -allow_paths -group [get_clocks clk] -group [get_clocks cnt_clk]

# Every crossing lands on a two-flop synchroniser (reset_sync, cnt_reset_sync, rise_run, fall_run, beat_sync,
# beat_fall_sync, stall_ack_sync, rise_ack_sync, fall_ack_sync, stall_sync) or on window_count, which takes the
# counts only after both counters acknowledged the stop. We bound their data paths to half the faster period, without clock
# latency, and drop the hold checks between the unrelated edges.
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks clk] -to [get_clocks cnt_clk]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks cnt_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks cnt_clk]
set_false_path -hold -from [get_clocks cnt_clk] -to [get_clocks clk]

# PORTS
source /opt/signoff/sdc.tcl

set reset [get_ports rst_n]
set inputs [list [get_ports reg_addr*] [get_ports reg_wdata*] [get_ports reg_we]]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$io_fraction * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max [expr {$io_fraction * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# rst_n is asynchronous to both clocks and reaches only reset_sync and cnt_reset_sync, which take the
# metastability. Its arrival is bounded like a crossing, and its removal checks are dropped.
set_input_delay {*}$outside 0.0 $reset
set_max_delay $crossing_bound -ignore_clock_latency -from $reset
set_false_path -hold -from $reset
