# Logic: the logic_clk watchdog fired a cycle early

## Failure

The datasheet and the architecture give lol, with lock cleared, when logic_clk stops for 8 cnt_clk cycles. The design
review found lol after 7 missing logic_clk cycles in 4 of 4 runs and after 6 in 1 of 4. In lock both clocks run at
f_ref/2 (78.125 MHz), so a missing logic_clk cycle lasts one cnt_clk cycle.

## Cause

The heartbeat was bit 1 of a two-bit counter on clk, so it toggled every second logic cycle. A gap of N missing cycles
therefore stretches one heartbeat interval to N + 2 periods. The watchdog cleared its count on each change it saw on
cnt_clk, counted to 8 and set the stall flag on the next edge, so it fired on an interval of 9 cnt_clk periods, that
is N = 7. It sampled on the rising edge only. In lock the two clocks' edges nearly coincide, and a sample that
resolves either way moves the decision by a whole cnt_clk period at each end of the gap, which is how 6 missing
cycles could fire too.

## Fix

- The heartbeat toggles on every clk cycle, so the interval the watchdog sees is the gap itself.
- It is sampled on both cnt_clk edges, each through its own two-flop synchroniser as for the counters, and the
  negative-edge sample is retimed onto the positive edge. Each positive edge then judges two half periods in order.
- idle_halves counts half periods without a change. The stall flag is set when 17 of them (2 × WATCHDOG_CYCLES + 1)
  follow the last change, which is when no logic_clk rising edge has come for 9 cnt_clk periods.
- A sample that resolves either way now moves the decision by half a period at each end. Over a whole gap the count
  is 2 (N + 1) - 1 ± 1 half periods, 14 to 16 for 7 missing cycles and 18 to 20 for 9, on either side of 17.

The rest of the path is unchanged. The flag still gates lock and lol directly and is handed to clk by the same
four-phase handshake. The heartbeat needs cnt_clk above half the clk rate, as before (f_vco above 2.5 GHz). A gap that
starts inside a count window also lengthens that window, so its count sets lol through the slip sum once it ends (not run).

## Bench

Two logic bench cases stop clk for a whole number of cycles between count windows, so no count is disturbed. Before
each gap the plant delays cnt_clk once, by less than a period, to put its rising edge at a set fraction of the clk
period after clk's, and the case measures that phase and the time between the rising edges either side of the gap.

- logic_clk_seven_missing locks once, then at eight phases (0 to 7/8) stops clk for 7 cycles. It expects no rise of
  lol and no fall of lock through the gap and the next window. Where a phase does set lol, the case relocks before
  the next one, so every phase is judged on its own.
- logic_clk_nine_missing locks, then at four phases (0 to 3/4) stops clk for 9 cycles. It expects lock low and lol
  high 40 cycles later, then the relock with lol still set, and clears lol.

## Runs

All runs are RTL in Icarus with the oscillator plant. The sweep rows come from a scratch case in a copy of the
bench, which stopped clk at 16 phases (0 to 15/16) for each gap length, and which was not kept.

| Logic | Missing cycles | Phases with lol |
|---|---|---|
| former | 6 | 0 of 16 |
| former | 7 | 16 of 16 |
| former | 8, 9, 10 | 16 of 16 each |
| mended | 6, 7 | 0 of 16 each |
| mended | 8, 9, 10 | 16 of 16 each |

Our sweep places every gap between count windows and did not reproduce the review's hit at 6 missing cycles. The
simulator resolves a coincident sample the same way every time, so 8 missing cycles fire at every phase here and the
half-period spread does not show.

| Run | Result |
|---|---|
| `python3 benches/logic.py --case logic_clk_seven_missing,logic_clk_nine_missing` on the former logic | 8 failures, lol at 8 of 8 phases with 7 missing cycles; the nine-cycle case passes |
| `python3 benches/logic.py`, mended logic | failures 0, checks 442, unknown outputs 0, 67.5 s of CPU |
| `signoff sim signoff/pll.toml logic`, mended logic | logic_failures 0, logic_checks 442, logic_unknown 0 |
| The same bench with the planted trim-rounding fault applied | 16 failures, every one an icp one code off |
| `python3 benches/flow.py`, mended logic | setup slack 0.530 ns at slow (stall to the lol port) and 0.902 ns at fast, hold slack 0.300 ns at slow and 0.097 ns at fast, 0 routing violations, 424 s wall on two cores |

With 9 missing cycles lock falls and lol rises 1.00, 1.25, 1.50 and 1.75 clk cycles after clk returns at phases 0,
1/4, 1/2 and 3/4. The stopped_reference case still sees lock low and lol high 200 ns after clk stops.

The planted fault's hunk moved down by 27 lines with the new watchdog. Its header was re-anchored to the new line
numbers, and it applies cleanly.

The first run of the new cases showed that the bench passed a case that cocotb had failed after the case's own record
was written (a task cancelled while waiting on an edge). benches/logic.py now counts such a case as a failure, and the
watcher in the new cases ends by itself.
