# pll_ctrl

## Design

pll_ctrl is one SystemVerilog module (rtl/pll_ctrl.sv) with its constants in rtl/pll_ctrl_pkg.sv, which the loop model also reads. It has two clock domains. Everything but the counters and the watchdog runs on clk (logic_clk, 78.125 MHz). rst_n resets both domains at once and is released through a two-flop synchroniser in each.

Each edge of cnt_clk has its own counter and its own two-flop synchroniser for the window flag window_run, clocked on that edge. The third flop of each chain is the acknowledgement sent back to clk. A window raises window_run for exactly its length, drops it, and waits until both acknowledgements have been seen high and then low again. Only then are the two frozen counts added in the clk domain, so no multi-bit value crosses while it moves. The sum resolves half a cnt_clk cycle, and a window of W cycles at 5.0 GHz reads 2 W. A window of 128 cycles spanning 63.5 cnt_clk cycles reads 127 at any phase.

The watchdog runs on cnt_clk. A heartbeat bit toggles on every clk cycle and is sampled on both cnt_clk edges, each edge through its own two-flop synchroniser, and the negative-edge sample is retimed onto the positive edge. The watchdog counts half cnt_clk periods without a change. When no clk rising edge has come for 9 cnt_clk periods (8 cnt_clk cycles beyond the normal period), a stall flag gates lock low and lol high directly, since clk is not there to do it. In lock both clocks run at the same rate with nearly coincident edges, so a sample can resolve either way. With half-period samples that moves the decision by half a period at each end of the gap, and 7 missing clk cycles stay clear of it while 9 reach it. When clk returns, the flag is handed to the clk domain by a four-phase handshake and sets the sticky lol. The note on the watchdog's count has the figures.

Every window waits for its acknowledgement for at most twice its length. A time-out during calibration sets cal_fail and closes the loop on the codes in hand at icp = 9. In lock it counts as a loss of lock. A stopped oscillator or divider is seen this way, because the watchdog needs cnt_clk to run.

| State | Code | pd | cp_en | Forcing | Leaves when |
|---|---|---|---|---|---|
| IDLE | 0 | 1 | 0 | none | run is 1 |
| POWERUP | 1 | 0 | 0 | V_mid | 128 cycles |
| SEARCH | 2 | 0 | 0 | V_mid | five trial windows |
| NEAREST | 3 | 0 | 0 | V_mid | two windows |
| GAIN | 4 | 0 | 0 | V_lo, then V_hi | two windows |
| TRIM | 5 | 0 | 0 | V_mid | 16 cycles, or at once on a range failure |
| CLOSE | 6 | 0 | 0 | V_mid | 128 cycles |
| ACQUIRE | 7 | 0 | 1 | none | three good windows, or 4096 cycles |
| LOCKED | 8 | 0 | 1 | none | two windows 3 or more counts off, a time-out or a stall |
| FAILED | 9 | 0 | 1 | none | run is written 0 |
| HOLD | 10 | 0 | 0 | V_mid | run is written 0 |
| LOST | 11 | 0 | 1 | none | run is written 0 |

The outputs are registered decodes of the state, one cycle behind it, so the analog controls never glitch. A relock, a stall seen during calibration and a start from IDLE share one branch that loads POWERUP directly, so pd stays low through a relock. A stall during calibration restarts the calibration whatever CTRL says, because the window that was open has counted cnt_clk for as long as clk was stopped.

The search keeps a trial bit when its count lies above the target, since band 0 is the highest frequency. The nearest-band step counts the result again and then its neighbour across the target. At band 0 or 31 with the target beyond the bank, it counts the inner neighbour instead, which gives the band step in counts. Calibration fails when the distance to the target exceeds that step. The trim checks DN_MIN <= dn <= DN_MAX (13 to 97) before a six-cycle restoring division of 2 K_T + dn by 2 dn, so icp = round(K_T / dn) - 5 with halves rounded up.

## Timing constraints

The counts, the acknowledgements and the stall flag cross between clk and cnt_clk through the handshakes above, so the two clocks are asynchronous to each other. The fall counter and its synchroniser are clocked on the falling edge of cnt_clk and take their reset from the rising-edge synchroniser, a half-cycle path. lock and lol are gates after a clk flop and a cnt_clk flop.

## Bench

The bench (tests/logic, run by benches/logic.py) simulates the RTL in Icarus under cocotb. clk comes from a 12.8 ns clock. cnt_clk comes from a plant that reads band, forcing and pump enable every half cycle and runs at f/64. Its oscillator is the band table of one corner (tests/cases/osc_table_C.csv, written by `make osc-tables` from the vco bench on the schematic), taken as a straight line per band through the points at V_mid - 0.15 V and V_mid + 0.15 V. While a voltage is forced, vctrl is the forcing block's own V_lo, V_mid or V_hi at that corner. With the loop closed it moves with a 0.5 µs time constant towards the voltage that puts the band at 5.0 GHz, clamped to V_mid +/- 0.4 V. Every change of band or forcing restarts cnt_clk at a seeded random phase, and each calibration starts at a chosen phase. A case can also delay cnt_clk once by part of a period, to set its phase against clk in lock.

An output monitor counts every output that is x or z at each falling clk edge, from the first clk edge after rst_n is asserted to the end of each case. Checks never stop a case, and each case writes its checks, misses and unknown outputs to a record that benches/logic.py adds up.

| Case | What it shows |
|---|---|
| phase_sweep | eight starting phases at tt, GAIN within 2 of the exact count, icp from GAIN, vctrl within 0.15 V of V_mid |
| capacitance_corners | tt table with every frequency times 1/sqrt(0.9) and 1/sqrt(1.1), every tank capacitance taken as cap_cmim, so the shift is overstated |
| half_count_decision | band 16 at 256.5 counts in the first coarse window, four phases, band 16 kept |
| count_of_63_5_cycles | 127 counts in each coarse window at four phases |
| target_outside_bank | every band above or below 5.0 GHz ends in FAILED on band 31 or 0 with the loop closed at icp 9, and half a step beyond band 0 still locks |
| stopped_reference | clk stopped 2 µs in lock: lock low and lol high within 200 ns, lol sticky, relock, lol cleared by writing 1 |
| logic_clk_seven_missing | clk stopped for 7 cycles between lock windows at eight phases of cnt_clk: lock held and lol low |
| logic_clk_nine_missing | clk stopped for 9 cycles between lock windows at four phases of cnt_clk: lock cleared, lol set, relock |
| cnt_clk_stopped_in_calibration | stopped in SEARCH and in GAIN: FAILED within the time-out |
| cnt_clk_stopped_in_lock | lock cleared and lol set, then the relock attempt ends in cal_fail |
| gain_out_of_range | K_vco 0, -250 MHz/V and 2.5 GHz/V: cal_fail, GAIN clamped to 0 to 255, no unknown output |
| trim_range | dn of 15, 78 (465 MHz/V over 0.41 V), 106 and 123 |
| frequency_step_in_lock | 250 MHz step: lol, relock on a new band with pd low throughout, then no relock when it is disabled |
| reset_in_every_step | asynchronous reset in each of eight states, outputs at their reset values at once |
| register_overrides | overrides written during GAIN wait for the next start, then band and pump override and hold open |
| count_register | COUNT in lock, 4 counts either side, -4 in ACQUIRE up to the lock time-out, +127 and -128 |
| corner_tables | tt, slow and fast tables lock with vctrl within 0.15 V of V_mid |

## Results

The figures below were taken with K_T = 500 and the gain-count range 14 to 111. K_T is now 440, 500 over the
detector and pump's measured slope at the lock point, and the bench reads the constants from the package, so its
expected codes follow. The latest run with K_T = 440 gave 375 checks, none failed, no unknown output, in 39 s of CPU.

`signoff sim signoff/pll.toml logic` ran 15 cases with 373 checks, none failed, no unknown output, in 38.3 s of CPU (46.9 s in an earlier run of the same bench on a busier machine). Calibrations of the tt table lock 56.1 µs after reset in the bench.

| Table | Band | icp | GAIN (exact) | Locked vctrl (V) | V_mid (V) |
|---|---|---|---|---|---|
| tt | 16 | 9 | 36 (36.10) | 0.556 | 0.600 |
| slow | 15 | 6 | 44 (44.79) | 0.531 | 0.569 |
| fast | 17 | 12 | 30 (30.35) | 0.549 | 0.630 |
| tt, capacitance x0.9 | 22 or 23 | 10 or 11 | 32 to 34 | 0.520 to 0.658 | 0.600 |
| tt, capacitance x1.1 | 11 | 8 | 38 to 39 (38.20) | 0.530 | 0.600 |

Each window costs 8 cycles beyond its settle time and length, for the synchronisers and the handshake, so the steps begin later than the sum of their lengths. The bench logs the cycle at which each step begins, counted from the release of rst_n, and every corner table gives the same figures.

| Step | Begins at cycle | Length (cycles) | Nominal length |
|---|---|---|---|
| POWERUP | 2 | 128 | 128 |
| SEARCH | 130 | 1016 | 976 |
| NEAREST | 1146 | 560 | 544 |
| GAIN | 1706 | 2128 | 2112 |
| TRIM | 3834 | 16 | 16 |
| CLOSE | 3850 | 128 | 128 |
| ACQUIRE | 3978 | 408 (three windows of 136) | 384 |
| LOCKED | 4386 (56.1 µs) | | |

Over the eight starting phases at tt GAIN read 35 to 37 against an exact 36.10. Yosys (read_slang, generic synth) maps the module to 1606 cells with 251 flops, and about 25400 µm² with the typical SG13G2 Liberty.
