# Loop model: the whole capacitance on vctrl

## Symptom

The model took C2 from pll_lf alone (1.120 pF at tt). pll_cp's output, pll_vforce's switches and the oscillator's varactors sit on vctrl as well and add about 0.4 pF there, a third of that C2. A larger C2 moves the filter's pole towards the crossover, so the model read the phase margin high.

## Cause

The filter run (`filter_values`) drives pll_lf on its own. Nothing else on the node was ever in a run that fed the model.

## Fix

vctrl_capacitance() in benches/model_bench.py makes an AC run of its own at the corner, at 2 MHz, with vctrl held at V_mid by a source with 1 V of AC on it:

- pll_lf
- pll_cp as in lock, enabled at the nominal code with UP and DN low
- pll_vforce with every forcing gate off
- pll_osc (pll_vco, the bank and the coil) at the nominal band, biased by pll_bias

The run prints the current into vctrl and the voltage of pll_lf's inner node. The model's C2 is the node's susceptance less that of C1's branch (j ω C1 times the inner node's voltage, with C1 from the filter run), so it holds pll_lf's C2, the rppd's own capacitance at the vctrl end, and every other block. measure_blocks() keeps it as blocks["vctrl_c2"], and loop_at() and the lock time take it. The bench prints vctrl_c2_pf, vctrl_others_pf (the others' share) and c1_over_vctrl_c2, and c2_pf is now pll_lf's own C2.

pll_lf's C2 is cut to a cap_cmim of 21.1 × 21.1 µm (0.691 pF at tt), so that the whole stays C1/12 at typical. The others are mostly MOS capacitance and the filter is MIM, so the ratio moves a little at the other corners.

tests/test_model.py checks the arithmetic against an analytic network with 0.4 pF and a conductance beside the filter, runs the probe's cards in ngspice on an ideal stand-in of pll_lf with 0.4 pF beside it (read back within 1 %), and refuses a missing, NaN or non-physical reading and a blocks dict without vctrl_c2.

## Figures

Model bench on the schematic blocks (`signoff sim signoff/pll.toml model --corner C`):

| Figure | tt | slow | fast |
|---|---|---|---|
| pll_lf's own C2 (c2_pf) | 0.691 pF | 0.758 pF | 0.624 pF |
| whole C2 on vctrl (vctrl_c2_pf) | 1.102 pF | 1.158 pF | 1.054 pF |
| others' share (vctrl_others_pf) | 0.411 pF | 0.400 pF | 0.430 pF |
| C1 / whole C2 | 12.00 | 12.55 | 11.30 |
| nominal band / code | 8 / 8 | 8 / 5 | 5 / 11 |
| bw_min_mhz | 1.600 | 1.479 | 1.670 |
| bw_max_mhz | 2.291 | 2.320 | 2.357 |
| pm_min_deg | 55.37 | 54.73 | 54.00 |
| pm_nominal_deg | 56.21 | 56.08 | 54.00N |
| lock_time_us | 70.89 | 70.89 | 70.89 |

The last CI run, with C2 from pll_lf alone at 1.120, 1.230 and 1.010 pF, read bw_low 1.601, 1.454 and 1.672 MHz, bw_high 2.303, 2.325 and 2.360 MHz and phase margin 55.08, 53.62 and 54.43° at tt, slow and fast.

At tt, band 10, code 9, the others split into 200 fF from the varactors, 172 fF from pll_cp and 39 fF from pll_vforce, each read by leaving that block out of the same AC run.

## Attempts

The nominal loop of each corner's run above, with only C2 changed (model/loop.py's crossover on the printed K_vco, I_cp, K_d, R1, C1 and divider delay):

| C2 in the model | tt: C2, f_c, margin | slow: C2, f_c, margin | fast: C2, f_c, margin |
|---|---|---|---|
| pll_lf alone, one C1 unit (before) | 1.120 pF, 1.783 MHz, 56.01° | 1.230 pF, 2.006 MHz, 55.19° | 1.010 pF, 2.164 MHz, 55.37° |
| one C1 unit and the others on top | 1.531 pF, 1.709 MHz, 51.77° | 1.630 pF, 1.909 MHz, 50.72° | 1.440 pF, 2.061 MHz, 50.60° |
| pll_lf cut to 21.1 µm, and the others (now) | 1.102 pF, 1.786 MHz, 56.21° | 1.158 pF, 2.024 MHz, 56.08° | 1.054 pF, 2.153 MHz, 54.84° |

Taking the others on top of a C2 of C1/12 costs about 4.5° at the nominal case, which at slow would bring pm_min to about 49°, under the 50° of phase_margin. With the cut C2 the whole is C1/12 at tt, and the ratio follows the others' MOS capacitance at the other corners. At slow the others are a smaller share of a larger C2 and the margin rises by 1.1°, and at fast they are a larger share of a smaller C2 and the margin falls by 0.4° (pm_min 54.00° against the last CI run's 54.43°). pll_lf's C2 was sized at tt from the AC run alone, at band 10 and code 9 (21.0 µm gave C1 / whole C2 = 12.07, 21.1 µm gave 12.00).

## Limits of the figure

The AC run reads the varactors at the oscillator's DC operating point with the tank still. In lock the tank swings about 0.4 V a side through the varactors' coupling capacitors, and the mean capacitance under that swing was not measured. The pfdcp bench holds pll_lf, pll_cp and pll_vforce but no varactors, so its spur and static error figures see about 0.2 pF less on vctrl than the core. With the cut C2, its nominal run at tt (`signoff sim signoff/pll.toml pfdcp --corner tt --samples 0`, schematic) read spe_ps 12.74 ps and spur_dbc −79.7 dBc, against 14.57 ps and −82.3 dBc in the last CI run. The spur rises by about the ratio of the old to the new C2 and stays far below the −42 dBc of the spur row. The mismatch samples of static_phase were not run.
