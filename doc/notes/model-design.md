# Loop model

The loop model is Python (model/loop.py, model/calibration.py, model/constants.py) fed by block runs that the model bench (benches/model_bench.py) makes at the corner it is run at. Every figure it prints comes from the model, with its parameters from the schematic runs listed below.

## Open loop

The open-loop gain is

G(s) = K_d · I_cp / 2π · Z(s) · 2π K_vco / s / N · exp(−s (T_ref/2 + t_div)),

with Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))), N = 32, T_ref = 6.4 ns and t_div the latency of the divider chain. The half-period term stands for the detector's sampling. Bandwidth is the unity-gain frequency of G, and the phase margin is read there.

On the nominal loop of the PLL architecture (Budgets), with K_vco 280 MHz/V, I_cp 71 µA, C1 13.2 pF, C2 1.10 pF, R1 21.8 kΩ, K_d = 1 and no divider latency, the model gives 1.990 MHz and 56.70°. The budget's 2.0 MHz comes from the same element values rounded to three figures.

## Sampled loop

The settling length and the acquisition come from a cycle-by-cycle model of the same loop. At each reference edge the pump delivers the net charge that the detector and pump bench measured at that cycle's error, as a pulse of I_cp. Between pulses the filter's two states evolve exactly, and the oscillator's phase integrates K_vco (vctrl − v_lock) in closed form, so each feedback edge time is solved rather than stepped. Beyond one reference period the detector pairs the feedback edge with a later reference edge and keeps the error's sign.

For a 10 ps step the sampled response lies within 6 % of the step of the continuous one at the nominal loop. The difference scales with f_c · T_ref, falling to 2 % for a loop ten times slower, because the pump's charge arrives at the sampling instant while the continuous model spreads it over the period.

The charge curve is measured at the nominal code out to ±1.2 ns, so a 1 ns step meets the detector's steep slope near the lock point only in its last cycles. Beyond the curve the pump adds I_cp for each second of offset.

The error returned is t_fb − t_ref at the detector's inputs, positive when the feedback is late. A step starts with the reference that much early, so the first error is the step plus the static error at which the measured curve gives no charge. The settling length is the number of cycles after which the error stays within 1 % of the step from that static error.

## Calibration

model/calibration.py runs the logic's sequence on the band table of the corner, with every constant read from the logic's package:

- A count is the number of cnt_clk edges, both of them, in a window of W logic cycles, W · 12.8 ns · f / 32 rounded down after the cnt_clk phase at the window's start is added. Each window can read every value that 16 phases give, which is the exact count rounded down or up.
- The binary search sets each trial bit and keeps it when the count is above 2 W. The nearest-band step counts the result and its neighbour across the target (the inner one at either end) and keeps the neighbour only if it counts strictly nearer. Every combination of readings is followed, so the result is the set of bands the search can end on.
- The gain step counts at V_lo and V_hi over 1024 cycles. The trim checks DN_MIN ≤ Δn ≤ DN_MAX and then takes icp = floor((2 K_T + Δn) / 2Δn) − 5, as the logic's divider does.
- The locked control voltage is where the chosen band reaches 5.0 GHz on the band's fitted curve, and the local K_vco is that curve's slope there. Every band tunes with the same varactor at the same bias, so the gain's shape in vctrl is fitted once over all 32 bands: K_vco(band, v) = K̄(band) · (1 + a x + b x²) with x = v − (V_lo + V_hi)/2, a and b common to the bands, and each band's offset and mean gain K̄ its own. A reading carries about 3 MHz of timing resolution, which the slope between levels 75 mV apart turns into ±80 MHz/V, and which a quadratic through one band's five readings still turned into up to ±40 % of the gain near V_lo and V_hi. Pooled over the bands, the shape carries almost none of that error, and what is left is each band's mean gain, about ±5 %. All levels come from one transient, because a level from a second run 30 mV beyond V_hi once gave band 6 at the ff, −40 °C, res wcs crossing a local gain of 115 MHz/V against 345 MHz/V just below.

The cap_cmim spread moves the bank's share of the tank capacitance by ±10 %. That share is read from the straight line of 1/f² against band code at V_mid, whose slope is one unit of the bank, with the off state of all 31 units added at C_on/C_off = 3.0 (the oscillator's design note).

## Figures

| Figure | How it is taken |
|---|---|
| window_v | largest \|vctrl_lock − V_mid\| over the table moved through ±1.5 % in 61 steps (about three band steps), the bank's share at −10 %, 0 and +10 %, and every count reading |
| bw_min_mhz, bw_max_mhz, pm_min_deg | every band as if the search had chosen it, every Δn within two counts of the exact difference, each at its trimmed code or, where the trim's range check fails, at icp 9 as the logic leaves it (counted in trim_fail_readings), lock points at V_mid and V_mid ± window_v with K_vco the band's local gain there, I_cp the mean of the code's up and down currents there, and K_d interpolated in code between the codes measured |
| lock_time_us | reset synchroniser, the sequence's own cycles with 8 cycles of handshake per window, any part of the bias start-up beyond the power-up wait, and the lock windows that the sampled loop needs after closing at V_mid, for the sweep's largest residual on each side and four phases at closing |
| settle_cycles | the sampled loop at the nominal target's band, code and lock point, with the measured charge curve, for a 1 ns step |

## Block runs

| Run | What it gives |
|---|---|
| pll_bias, pll_vforce and pll_lf, one operating point per forcing gate | V_lo, V_mid, V_hi on vctrl |
| pll_osc with its divider and buffer loads, one transient (vco bench sweep) | every band at five control voltages evenly spaced from V_lo to V_hi, and at the lock window's edges where those lie more than 50 mV beyond them |
| detector and pump bench | up and down currents of every code at V_mid and V_mid ± 0.15 V, the charge against offset out to ±1.2 ns at the nominal code, and the slope at the lock point over I_cp at codes 0, 31 and the nominal code |
| pll_lf, AC at 100 kHz | R1, C1 and C2 at the corner |
| pll_lf, pll_cp enabled and idle, pll_vforce off and pll_osc at the nominal band, AC at 2 MHz at V_mid | the whole capacitance on vctrl less C1's branch, the model's C2 |
| pll_div2, pll_div16 and the detector's input buffer, with the clk_out pll_cml2cmos as load, driven at 5.0 GHz and 0.4 V a side through 50 Ω | latency from a tank crossing to the feedback edge, traced stage by stage |
| pll_bias with its input diodes, pd falling | time until every output stays within 1 % of its final current |

## Results

All figures come from the model with its parameters from schematic runs, each corner from one run of the block runs with the bench as it stands (`SIGNOFF_CORNER=<corner> python3 benches/model_bench.py`, shared gain shape) and the detector with its reset-path delay stage. The crossings have not been run with this version.

| Figure | tt | slow | fast |
|---|---|---|---|
| V_lo / V_mid / V_hi (V) | 0.452 / 0.600 / 0.752 | 0.383 / 0.569 / 0.758 | 0.507 / 0.630 / 0.759 |
| nominal band / icp / Δn | 10 / 10 / 33 | 10 / 8 / 40 | 10 / 13 / 28 |
| vctrl at lock (V) | 0.625 | 0.591 | 0.693 |
| K_d at codes 0, nominal and 31 | 1.07, 1.14, 1.00 | 1.00, 1.05, 0.97 | 0.85, 1.08, 1.04 |
| I_cp (µA) / K_vco (MHz/V) at the nominal lock point | 78.9 / 273 | 76.7 / 271 | 88.4 / 270 |
| gain shape a (1/V) / b (1/V²) | −0.84 / −5.6 | −0.95 / −3.8 | −0.26 / −3.0 |
| bandwidth and margin, nominal | 2.38 MHz, 55.1° | 2.29 MHz, 53.9° | 2.33 MHz, 55.7° |
| bw_min_mhz / bw_max_mhz | 1.84 / 2.66 | 1.70 / 2.49 | 2.00 / 2.54 |
| pm_min_deg | 54.1 | 52.8 | 55.4 |
| window_v (V) | 0.125 | 0.134 | 0.104 |
| lock_time_us | 56.1 | 56.1 | 56.1 |
| static error (ps) / settling cycles after 1 ns | −1.0 / 130 | 2.5 / 152 | −4.0 / 110 |
| CPU of the bench, one core (s) | 504 to 604 | 491 | 515 |

The slow corner now runs through the pump bench, with the nominal code's charge curve at code 8. The search window, the lock time, the phase margin and bw_low hold at every corner. bw_high is missed at tt by 2.5 %.

## Spread of the bandwidth

With a quadratic through each band's own five readings, the model gave 1.40 to 3.20 MHz at tt and 1.84 to 2.87 MHz at fast, a factor of 2.3 where the loop-gain budget allows about 1.7.

### Cause

We recomputed the extreme cases at tt with one term at a time set to its ideal value. Both extremes were bands 17 and 19 at the search window's edges. Their own quadratics bent at −3.3 and −3.1 per volt against −0.4 to −1.4 per volt for bands 16, 18 and 20, so the local gain of band 17 read 126 MHz/V at V_mid + 0.126 V and 300 MHz/V at V_mid − 0.126 V against a mean of 212 MHz/V. With the band's mean gain in place of the local one the spread shrank to 2.14 to 2.52 MHz, while the detector's slope, the code rounding and the Δn quantisation each moved the extremes by about 6 % or less. A fit with one shape for all bands leaves the same residual per reading as the bands' own quadratics (1.4 against 1.4 MHz rms at tt, 1.3 against 1.5 at slow, 1.2 against 1.1 at fast), so the bands' own curvatures were the readings' timing error and not the varactor.

### Fix

The gain's shape in vctrl is now fitted once over all bands (see Calibration). The tuning curves of pll_osc at tt, with 12 to 16 points a band inside V_lo to V_hi, give the same shape in every band (a = −0.80 per volt with a spread of 0.07, b = −3.2 to −4.8 per volt squared) and a local gain of 1.06 to 1.08 times the band's mean at V_mid − 0.125 V and 0.87 to 0.88 at V_mid + 0.125 V. The band table's shared fit gives 1.06 and 0.85, which we keep, since it is the bench's own reading and slightly the more pessimistic.

### What is left

At tt the lowest case (1.84 MHz) is band 25 locked at V_mid + 0.125 V, where the varactor gives 0.85 of the band's mean gain and Δn reads 26 against 24.0. Setting the local gain to the mean raises it to 2.13 MHz, and the exact Δn to 1.97 MHz. The highest case (2.66 MHz) is band 3 at V_mid − 0.125 V, with 1.06 of the mean gain, Δn read 37 against 38.9 and K_d 1.13, and the mean gain brings it to 2.53 MHz. The spread that is left, a factor of 1.45, is the varactor's curve, the count quantisation and the code rounding, all of them physical. The whole band sits high because the detector and pump's slope at the lock point is 1.05 to 1.14 times I_cp at the nominal code while the trim assumes 1.0. K_d is still interpolated in code between codes 0, the nominal code and 31, and at fast it reads 0.85 at code 0, so bands that trim to low codes rest on that straight line.

With the blocks above, a K_T of 440 (DN_MIN 13, DN_MAX 97) instead of 500 puts every corner inside the limits with the most room on both sides:

| K_T | tt | slow | fast |
|---|---|---|---|
| 500 | 1.84 / 2.66 MHz, 54.1° | 1.70 / 2.49 MHz, 52.8° | 2.00 / 2.54 MHz, 55.4° |
| 450 | 1.69 / 2.46 MHz, 54.8° | 1.55 / 2.29 MHz, 54.0° | 1.80 / 2.30 MHz, 55.2° |
| 440 | 1.67 / 2.37 MHz, 55.1° | 1.53 / 2.24 MHz, 54.2° | 1.74 / 2.28 MHz, 55.0° |
| 430 | 1.65 / 2.32 MHz, 55.3° | 1.49 / 2.21 MHz, 54.4° | 1.71 / 2.22 MHz, 54.8° |

This agrees with 500 divided by K_d at the nominal code at tt (1.14). The package now holds K_T = 440 with DN_MIN 13 and DN_MAX 97, and the CI run of `signoff run signoff/pll.toml` gives 1.67 to 2.36, 1.54 to 2.24 and 1.79 to 2.28 MHz with at least 54.2 degrees at tt, slow and fast (model). With K_T = 500 the highest bandwidth at tt was 2.66 MHz, over the limit. The K_d of each code is taken from the runs at K_T = 500, because the nominal code, and so the code of the measured charge curve, moves with K_T.
