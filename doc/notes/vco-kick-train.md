# Start from a small kick inside the vco bench

The vco bench (benches/vco.py) prints `dead_bands` at every corner: the number of bands that do not start from a 10 mV kick a side at either edge of the lock window (V_mid ± 0.15 V). The judgement is that of benches/vco_kick.py. A band starts when the swing at the end of the count exceeds the swing at its start.

## Failure

benches/vco_kick.py runs one transient for each band and edge, 64 runs of 32 counted cycles. They took 290 to 345 s of CPU a corner, more than the whole vco bench (about 225 s). The bench may grow by a third at most, so the kick had to become about four times cheaper.

## Design

Every band is started in one transient a window edge, two transients a corner. A behavioural conductance of 25 ohm across the tank, ramped on and off over 50 ps, holds the tank still while the band changes and settles. It then lets go, and 60 ps later a 10 ps differential current pulse (the charge of benches/vco_kick.py, scaled with the band) moves each side by about 10 mV. The bench counts 5 cycles of v(outp) - v(outn) from the end of the pulse and closes the hold again.

- Bands go in Gray order, so one bit moves at a time. The band changes 0.1 ns after the hold closes, then the bank settles for 1.5 ns (about two time constants of its bias nodes) before the release.
- The count window holds 6.5 periods at the band table's floor frequency (5.1 GHz for band 0, falling as the tank capacitance grows), and the bench fails when a band counts fewer than 5 cycles inside it.
- The first two and the last two counted cycles are averaged, which cancels the beat of pll_div2 that alternates the swing of successive cycles by about 3 %.
- The growth per cycle is a fit of the log of the swing while it is below 50 mV. It is printed for the slowest band as `kick_least_growth_pct`, a margin figure only.
- The tank wave is written with wrdata and judged in Python (`train_plan`, `train_deck` and `read_train` of benches/vco_kick.py), with tests in tests/test_vco_kick.py.

The run takes 100.8 ns an edge at a 6 ps step, about 33600 time points for both edges against about 111000 for the band table and the pushing runs.

## Attempts

All runs below are of the schematic core with the extracted bank at fast (ff, -40 °C, 1.26 V, bcs), where the bands grow fastest and the time step had the most trouble.

| Attempt | Result |
|---|---|
| 8 cycles at 8 ps, an ideal switch (10 ohm) across the tank | ngspice stops at 0.9 ns with "Timestep too small" on band0, inside the first count |
| the same at 4 ps and at 6 ps, bands 0 and 31 | runs; at 4 ps the two bands took 4.8 s, and 10.4 s with the oxide measures as `.meas` cards |
| a conductance of 10 ohm ramped over 20 ps, 6 ps | "Timestep too small" on vctrl as the hold closes on a full swing, 1.75 ns |
| 25 ohm ramped over 50 ps, 6 ps, 6 cycles, the band table's settling waits | every band starts (least growth 153 % a cycle); the two trains took about 88 s against about 216 s for the rest of the bench, 41 % |
| 5 cycles, 1.5 ns settling and 0.1 ns hold before each band change | 100.8 ns an edge, 30 % of the bench's time points |

The 10 ohm hold empties the tank within about 0.1 ns, but its time constant with the tank (about 5 ps) is below one time step, so trap rings on it and the step collapses when the hold closes on a full swing. At 25 ohm the time constant is about 12 ps. The hold still outweighs the core's negative resistance (about -60 ohm at fast), and the tank is below 0.5 mV before each kick. With 8 ps steps the run still stopped with the softer hold, so 6 ps was kept.

The 10.4 s was not the measures' cost either. A deck that holds `.meas` cards beside a control section runs its transient twice, once for the cards and once for `run`. The bench therefore moves its measures into the control section after `run` (`Stress.cards` of benches/vco.py).

## Thin-oxide measures

The oxide scan of benches/oxide.py measures each node pair that an sg13_lv device spans, 172 pairs in the vco deck. ngspice refuses more than 99 `par()` calls in one deck, so `cards()` now writes a behavioural source and a saved node for each pair, and `control()` prints each pair's largest difference from the saved node voltages after the run. The vco bench uses `control()`, which adds only the saved nodes to the run.

## Result

From `signoff sim signoff/pll.toml vco --corner CORNER` and the cold crossing (`--corner slow --at temp=-40 --at vdd=1.14`), schematic core and extracted bank:

| Corner | dead_bands | least growth a cycle | band, edge | bench CPU s |
|---|---|---|---|---|
| tt | 0 | 103.3 % | 24, V_mid - 0.15 V | 258 |
| slow | 0 | 16.3 % | 24, V_mid - 0.15 V | 251 |
| fast | 0 | 162.6 % | 0, V_mid + 0.15 V | 276 |
| ss, -40 °C, 1.14 V, wcs | 0 | 18.6 % | 24, V_mid - 0.15 V | 258 |

The least growth at slow is lower than that of the former kick bench (38.2 % on band 31), because the coil's R_s now follows the temperature and is 1.30 times larger at 105 °C (see the note on the coil at temperature). The former bench started each band from its operating point and counted 32 cycles, this one starts from a held tank after 1.5 ns and counts 5, so the growth figures of the two are close but not equal. Band 24 follows the step that turns bit 4, the widest switch, on, and it reads slightly below band 31 at every corner (16.3 against 16.9 % at slow, 18.6 against 22.2 % at the cold crossing, both at V_mid - 0.15 V). Its switch is probably not fully settled after 1.5 ns, which adds loss and errs on the side of a dead band. The kick trains took about 30 % of the time points of a corner's runs, and the whole bench 251 to 276 s of CPU.
