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
- The locked control voltage is where the chosen band reaches 5.0 GHz on a least-squares quadratic through the band's readings, and the local K_vco is that quadratic's slope there. A reading carries about 3 MHz of timing resolution, which the slope between levels 75 mV apart turns into ±80 MHz/V, so the readings are fitted rather than interpolated. All levels come from one transient, because a level from a second run 30 mV beyond V_hi once gave band 6 at the ff, −40 °C, res wcs crossing a local gain of 115 MHz/V against 345 MHz/V just below.

The cap_cmim spread moves the bank's share of the tank capacitance by ±10 %. That share is read from the straight line of 1/f² against band code at V_mid, whose slope is one unit of the bank, with the off state of all 31 units added at C_on/C_off = 3.0 (the oscillator's design note).

## Figures

| Figure | How it is taken |
|---|---|
| window_v | largest \|vctrl_lock − V_mid\| over the table moved through ±1.5 % in 61 steps (about three band steps), the bank's share at −10 %, 0 and +10 %, and every count reading |
| bw_min_mhz, bw_max_mhz, pm_min_deg | every band as if the search had chosen it, every Δn within two counts of the exact difference that passes the trim, lock points at V_mid and V_mid ± window_v with K_vco the band's local gain there, I_cp the mean of the code's up and down currents there, and K_d interpolated in code between the codes measured |
| lock_time_us | reset synchroniser, the sequence's own cycles with 8 cycles of handshake per window, any part of the bias start-up beyond the power-up wait, and the lock windows that the sampled loop needs after closing at V_mid, for the sweep's largest residual on each side and four phases at closing |
| settle_cycles | the sampled loop at the nominal target's band, code and lock point, with the measured charge curve, for a 1 ns step |

## Block runs

| Run | What it gives |
|---|---|
| pll_bias, pll_vforce and pll_lf, one operating point per forcing gate | V_lo, V_mid, V_hi on vctrl |
| pll_osc with its divider and buffer loads, one transient (vco bench sweep) | every band at five control voltages evenly spaced from V_lo to V_hi, and at the lock window's edges where those lie more than 50 mV beyond them |
| detector and pump bench | up and down currents of every code at V_mid and V_mid ± 0.15 V, the charge against offset out to ±1.2 ns at the nominal code, and the slope at the lock point over I_cp at codes 0, 31 and the nominal code |
| pll_lf, AC at 100 kHz | R1, C1 and C2 at the corner |
| pll_div2, pll_cml2cmos, pll_div16 and the detector's input buffer, driven at 5.0 GHz and 0.4 V a side through 50 Ω | latency from a tank crossing to the feedback edge, traced stage by stage |
| pll_bias with its input diodes, pd falling | time until every output stays within 1 % of its final current |

## Results

All figures come from the model with its parameters from schematic runs. tt is `signoff sim signoff/pll.toml model --corner tt` and fast is `SIGNOFF_CORNER=fast python3 benches/model_bench.py`, both with the bench as it stands (five levels a band, fitted). slow and the two crossings (`make model-crossings`: ss, 105 °C, 1.14 V, res bcs and ff, −40 °C, 1.26 V, res wcs, cap and hbt typical) were run with an earlier version that read three levels a band and took the pump's lock-point runs before its repair, so their bandwidth and phase margin are not comparable. The current version stops at slow in the pump bench (see the note on the pump bench's window check).

| Figure | tt | fast | slow (earlier) | ss, 105 °C, res bcs (earlier) | ff, −40 °C, res wcs (earlier) |
|---|---|---|---|---|---|
| V_lo / V_mid / V_hi (V) | 0.452 / 0.600 / 0.752 | 0.507 / 0.630 / 0.759 | 0.383 / 0.569 / 0.758 | 0.364 / 0.568 / 0.774 | 0.517 / 0.630 / 0.751 |
| nominal band / icp / Δn | 10 / 10 / 33 | 10 / 13 / 28 | 10 / 8 / 40 | 12 / 7 / 43 | 9 / 12 / 29 |
| vctrl at lock (V) | 0.626 | 0.694 | 0.593 | 0.650 | 0.597 |
| K_d at the lock point, nominal code | 1.14 | 1.08 | 1.38 | 1.36 | 1.60 |
| I_cp (µA) / K_vco (MHz/V) | 78.9 / 263 | 88.4 / 266 | 76.7 / 257 | 95.2 / 239 | 63.9 / 348 |
| R1 (kΩ) / C1 (pF) / C2 (pF) | 21.80 / 13.22 / 1.120 | 19.45 / 11.91 / 1.010 | 24.33 / 14.54 / 1.230 | 19.93 / 13.23 / 1.120 | 23.74 / 13.22 / 1.120 |
| divider latency (ps) / bias start-up (ns) | 562 / 492 | 423 / 355 | 777 / 649 | 758 / 619 | 448 / 314 |
| bandwidth and margin, nominal | 2.31 MHz, 55.4° | 2.30 MHz, 55.7° | | | |
| bw_min_mhz / bw_max_mhz | 1.40 / 3.20 | 1.84 / 2.87 | 2.12 / 3.40 | 2.35 / 3.36 | 1.82 / 4.08 |
| pm_min_deg | 51.5 | 54.7 | 47.1 | 51.6 | 45.4 |
| window_v (V) | 0.126 | 0.103 | 0.140 | 0.126 | 0.119 |
| lock_time_us | 56.1 | 56.1 | 56.1 | 56.1 | 56.1 |
| static error (ps) / settling cycles after 1 ns | −1.0 / 131 | −4.0 / 110 | −17.6 / 144 | −18.9 / 117 | −0.5 / 123 |
| CPU of the bench, one core (s) | 638 | 638 | 296 | 289 | 372 |

The search window and the lock time hold everywhere. The lock time is the sequence's 3978 cycles plus three lock windows of 136 cycles in every case, because the sampled loop never slips a cycle after closing with up to 0.14 V of residual. The bandwidth rows do not hold yet. The nominal band sits at 2.3 MHz, and the extremes come from lock points at the edges of the search window, where the fitted local K_vco of some bands lies far from its mean over V_lo to V_hi, and from the detector's slope, which is interpolated between the codes measured.
