# pll_ctrl through the stock flow

## Setup

pll_ctrl goes through the stock ORFS flow for ihp-sg13g2, from synthesis to the final report, with the platform's own power grid. flow/run.sh calls the flow's Makefile with flow/config.mk and puts every result under a WORK_HOME of its own, build/flow by default. It clears the design's folders first, so every run starts from the RTL. benches/flow.py runs it in $SIGNOFF_DIR/flow (build/work/flow under `make flow`) and reads the flow's own reports.

We changed these settings from the stock design configuration:

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys's built-in reader rejects the package import in the module header |
| ABC_CLOCK_PERIOD_IN_PS | 10000 | ABC aims at cnt_clk, the faster clock |
| CORNERS | slow fast | the flow repairs a single corner otherwise |
| SLOW_LIB_FILES, FAST_LIB_FILES | 1.08 V 125 °C, 1.32 V −40 °C | the platform's standard cell views |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | a small floorplan that still routes in a few iterations |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above, a clean route in about five iterations |
| PLACE_PINS_ARGS | top and bottom edges only | see the traps below |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds clock nets too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the port delays must follow the built tree |
| HOLD_SLACK_MARGIN | 0.1 ns | hold margin at the fast corner |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| POST_FINAL_REPORT_TCL | flow/final_report.tcl | each corner's setup and hold slack in the final report |

The flow erases SDC_FILE before clock tree synthesis. The config passes the same path as PLL_CTRL_SDC, and flow/post_cts.tcl sets `::clock_tree_built`, reads the SDC again, runs repair_timing_helper and legalises with detailed_placement. The stock repair after the tree is skipped.

## Constraints

flow/constraint.sdc names ports and clocks only.

- clk is 12.8 ns (78.125 MHz) and cnt_clk 10 ns (100 MHz). Uncertainty is 0.2 ns for setup and 0.05 ns for hold.
- Both corners are derated by 5 %, early 0.95 and late 1.05, on cells and nets.
- The two clocks are declared asynchronous with `set_clock_groups -allow_paths`. Every crossing lands on a two-flop synchroniser (reset_sync, cnt_reset_sync, rise_run, fall_run, beat_sync, beat_fall_sync, stall_ack_sync, rise_ack_sync, fall_ack_sync, stall_sync) or on window_count, which the handshake loads only after the counts stopped. We bound every crossing with `set_max_delay 5.0 -ignore_clock_latency` in both directions and drop its hold checks.
- Register port inputs and all outputs are budgeted at 30 % of the clk period against the mean clock arrival (`at_mean_arrival` from signoff's sdc.tcl). Inputs are driven by sg13g2_buf_4 and outputs carry 10 fF.
- rst_n has a zero input delay, the same 5 ns bound and no removal check, because it is asynchronous to both clocks and reaches only the two reset synchronisers.

## Results

Last run: `signoff sim signoff/pll.toml flow`, timed by the flow on its own extraction of the routed layout (OpenRCX).

| Figure | Value | Where |
|---|---|---|
| setup_slack_ns | 0.505 | slow, stall to the lol port through the 5 ns crossing bound |
| hold_slack_ns | 0.0913 | fast |
| route_violations | 0 | after the fifth router iteration |
| Cells | 2281 | 251 flip-flops, 67 clock buffers, 210 repair buffers, without 12,269 fill cells |
| Cell area | 33,829 um² | 44 % of a 77,087 um² core, die 315.1 um square |
| Run time | 6 min 20 s wall, 633 s CPU | two cores, 262 s of it in detailed routing |

After the logic gained its slip sum in lock, the same command gave 0.422 ns of setup slack (the same path), 0.090 ns of hold slack and no violation, with 2818 instances and 40,546 um² of design area. After the watchdog moved to samples on both cnt_clk edges, `python3 benches/flow.py` gave 0.530 ns of setup slack at slow (the same path, 0.902 ns at fast), 0.097 ns of hold slack at fast (0.300 ns at slow) and no violation, with 2780 instances and 40,888 um² of design area, in 424 s of wall time and 690 s of CPU.

Every other setup path has more than 3 ns of slack at slow. The worst one is the combinational lock and lol outputs, where the stall flag of the cnt_clk domain must reach the port within the 5 ns crossing bound less the 3.84 ns output delay.

## Traps

- Plain `set_clock_groups -asynchronous` cuts every path between the clocks, including those under set_max_delay, so OpenSTA reported no path across the domains. With `-allow_paths` the bounds hold.
- Read again after the tree, an unnamed clock group was written twice into the stage SDCs. The group is now named.
- With rst_n budgeted like the register port, its 3.84 ns input delay counted against the 5 ns bound into cnt_reset_sync, which left 0.18 ns of setup slack. rst_n now has a zero input delay.
- Clock pins placed on the left and right edges sat on Metal3 beside the rails' via stacks at the ring. Two spacing violations between VDD and clk or cnt_clk kept the router going for more than 25 iterations. With every pin on the top or bottom edge it was clean after 5, though its time only fell from 299 s to 262 s because the first iterations take most of it.
- The stock final report prints the setup slack over both corners and no hold slack by corner. flow/final_report.tcl appends a section for each corner, and benches/flow.py also checks that the worse setup slack agrees with the stock figure.
- A clean route leaves an empty DRC report. The bench takes the count from the router's last iteration in its log and accepts the DRC report only when its entries match that count.
