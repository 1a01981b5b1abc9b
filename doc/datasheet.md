# pll5g datasheet

pll5g multiplies a 156.25 MHz reference by 32 in an LC oscillator at 5.0 GHz and delivers 2.5 GHz to the fabric
clock of a switch chip. The loop is a type-2 charge-pump loop with a 2 MHz open-loop unity-gain frequency. At every
start the calibration logic pll_ctrl picks the oscillator's band by counting, measures the oscillator's gain at two
forced control voltages and trims the pump current so that the loop gain, and so the bandwidth, does not depend on
the band, the bias current or the resistor corner.

Figures come from ngspice with the kit's models, from the loop model fed by block runs at the same corner, or from
the RTL in Icarus. Each table says which and names its run. pll_bank is the one drawn block, and every bench since
its drawing simulates its extracted netlist (capacitance only) with the other blocks as schematics. A table marked
"schematic" predates the drawing or holds no bank. Corners are tt (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 105 C, res and cap wcs)
and fast (ff, 1.26 V, -40 C, res and cap bcs). Unless a row says otherwise, a figure is from one run of the bench
script at each corner with `SIGNOFF_CORNER=C`, the command that `signoff` runs for that bench.

## This edition

The tables below keep the figures of earlier CI runs where their blocks did not change, and each says which run.
This edition makes the settling run the whole transistor deck at every corner, loads vctrl with pll_lf in every
oscillator bench, gives the model the whole capacitance on vctrl (pll_lf's own C2 cut to keep the whole at C1/12),
judges a failed gain trim as the logic leaves it, and mends the watchdog of logic_clk. Its figures come from the
clean clone's CI run of commit e11dfd0 (schematic blocks, extracted bank, 8 cores, 104 minutes) unless a row
names another run. The clean clone's CI run of commit 0c709af (pfdcp's time-out, no oscillator runs in its mismatch
samples, KLU in its lock-point transients) ended SIGNOFF PASS with the same figures, but for the static phase
samples, which moved by up to 0.38 ps (the worst cold sample 32.53 to 32.73 ps), and agreement at tt (6.48 %).

| Change | Figure (tt / slow / fast) | Run |
|---|---|---|
| The loop bench's settling run is the whole transistor deck on the extracted bank, after the block runs that its preset and comparison need | probe_choice 1 / 1 / 1; lock error 8.55 / 2.03 / 18.61 ps, 10 / 10 / 10 judged cycles, agreement 6.49 / 14.41 / 4.24 %, power 9.48 mW at tt; whole runs 1907 / 1938 / 1622 s of CPU | CI run |
| vctrl loaded by pll_lf through a 0.5 uH choke in every oscillator bench | lock point -0.044 / +0.003 / +0.032 V from V_mid, probe_model_offset -5.8 / -1.3 / -12.5 MHz; vco_low 4.184 / 4.112 / 4.203 GHz, vco_high 5.336 / 5.434 / 5.182 GHz, overlap 26.2 / 29.5 / 26.7 MHz, least swing 0.456 / 0.306 / 0.523 V a side, thin oxide 1.268 / 1.228 / 1.312 V, dead_bands 0 at every corner and at the cold crossing | CI run |
| The model's C2 is the whole capacitance on vctrl, and pll_lf's own C2 is a 0.691 pF cap_cmim | others on vctrl 0.411 / 0.400 / 0.430 pF, C1 over the whole C2 12.00 / 12.55 / 11.30; phase_margin 55.6 / 55.1 / 54.4 deg, bw_low 1.68 / 1.55 / 1.80 MHz, bw_high 2.20 / 2.24 / 2.32 MHz | CI run |
| A gain count that fails the trim is judged at icp 9, counted, and held at 0 by own rows | trim_fail_readings 0 / 0 / 0, search_trim_fails 0 / 0 / 0; four weak bands give bw_min 0.67 MHz and pm_min 44.3 deg against 1.94 MHz and 56.6 deg | CI run; tests/test_model.py |
| logic_clk's watchdog decides at 8 missing cnt_clk cycles, to half a period | 7 missing cycles never set lol, 9 always do, over 8 and 4 phases | logic bench cases logic_clk_seven_missing and logic_clk_nine_missing |
| `make lock` and `make test` install the Python packages of requirements.txt | | Makefile, target python-packages |

Thin oxide is held to 1.32 V across any two terminals of every sg13_lv device, stricter than the kit's process
specification, which rates the thin-oxide gate at 1.65 V from gate to source at 125 C (its Process Control
Parameters for NMOS and PMOS). The detector's TSPC flops and the pump are not scanned.

In that run bank and pll both ended SIGNOFF PASS: every row of the specification's tables and every own row was met, and each planted fault of pll moved its row (bw_low 0.99 / 0.93 / 1.07 MHz with the pump's bias diode at four fingers, phase_margin 37.1 / 33.1 / 40.0 deg with R1 at twice its length, 26 logic failures under the trim-rounding bug). CI took 104 minutes, over the 80 minutes aimed at: the pll benches 76 minutes and their faults 28 minutes.

## Ports of pll_core

| Port | Dir | Meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V +/- 5 % |
| ref_in | in | 156.25 MHz reference, 1.2 V CMOS |
| clk_out | out | 2.5 GHz, rail to rail, drives 100 fF of wire and one sg13g2_buf_4 |
| cnt_clk | out | f_vco/64 for the logic's counters |
| logic_clk | out | ref_in/2, 78.125 MHz, the logic's clock |
| pd | in | power-down, high turns every bias current off |
| cp_en | in | pump enable, low while a voltage is forced |
| frc_mid, frc_lo, frc_hi | in | one-hot forcing of vctrl to V_mid, V_lo or V_hi |
| band4 ... band0 | in | oscillator band, 0 is the highest frequency |
| icp4 ... icp0 | in | pump code, I_cp = (5 + icp) x 5 uA |

In pll_core both detector inputs pass through matched sg13g2_buf_2 buffers, and the two divide-by-2 taps
(logic_clk, cnt_clk) hang behind sg13g2_buf_1 buffers of their own, so the detector sees the same edge on both
inputs and a load that does not change with the dividers' state.

## Closed loop

The loop bench (benches/loop.py) makes the block runs that its preset and its comparison need (the forced levels,
the band table in four transients side by side, the nominal code's pump currents and charge curve, pll_lf, the
whole capacitance on vctrl and the dividers' delay), runs the model's calibration on them and presets band, pump
code, vctrl and the C1 voltage from it. It refuses a model vctrl more than 0.15 V from V_mid. A 20 ns probe of the
whole transistor deck (pump off) times the deck and finds where the deck itself runs at 5.0 GHz, and the run starts
there with a 1 ns phase error. The settling run is the whole transistor deck at every corner, on the extracted bank.
It lasts the model's settling length (the cycles after which the model's own error stays within 1 % of the step)
plus 20 cycles, and then ten judged cycles with the reference 300 ps late. Phase error is t_fb - t_ref at the
detector's inputs. A judged cycle counts when the oscillator gave 32 cycles and the net filter charge (a 1 ns mean
around each reference edge) has the sign of the error less the settling run's static error. The deck steps at most
6 ps and solves with KLU (note on the whole run's CPU). The two-run substitute of earlier editions stays behind
`--substitute`, for a mode whose whole run would take over 30 minutes.

| Figure (bench loop, whole transistor settling run, schematic blocks with the extracted bank) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Model's band / pump code / vctrl | 7 / 8 / 0.537 V | 8 / 5 / 0.569 V | 5 / 11 / 0.617 V | within 0.15 V of V_mid |
| Deck against the model's table at the probe's vctrl | -5.8 MHz | -1.3 MHz | -12.5 MHz | |
| Deck's own lock vctrl, from V_mid (lock_point) | -0.044 V | +0.003 V | +0.032 V | within 0.15 V |
| Model's settling length, cycles of the run | 134, 154 | 156, 176 | 110, 130 | |
| Kind of run (whole_lock_corners) | whole (1) | whole (1) | whole (1) | 1 |
| Largest error over the last ten cycles (lock_typical, lock_corners) | 8.55 ps | 2.03 ps | 18.61 ps | at most 100 ps |
| Drift of the mean error between the last two ten-cycle windows | 2.07 ps | 1.78 ps | 8.26 ps | |
| Static error, mean of the last ten cycles | -7.70 ps | +1.34 ps | +16.45 ps | |
| Alternation, odd against even cycles | 0.00 ps | 0.00 ps | 0.01 ps | |
| Skew the detector's input buffers add between ref_in and fb | -26.9 ps | -23.7 ps | -28.4 ps | |
| Judged cycles that counted (cycles_typical, cycles_corners) | 10 | 10 | 10 | 10 |
| Power of pll_core in lock | 9.48 mW | 8.12 mW | 10.40 mW | at most 36 mW at tt |
| Model against the settling run (agreement) | 6.49 % | 14.41 % | 4.24 % | at most 20 % |
| Probe's prediction of the whole run | 37.1 min | 32.1 min | 32.8 min | |
| CPU of the whole run; of the bench | 1907 s; 2977 s | 1938 s; 3014 s | 1622 s; 2666 s | |

The runs are the bench loop of `signoff run signoff/pll.toml` in the clean clone's CI run of commit e11dfd0 (8 cores,
K_T = 440). The whole runs took 27 to 32 minutes of CPU on CI's loaded machine. At tt and slow that is beyond the 30 minutes a
corner that the specification allows before two runs may serve. Run with only a few other simulations beside them,
the same runs took 23.1 and 23.4 minutes at slow and tt (`signoff sim signoff/pll.toml loop --corner slow` and `make
doc/plots/lock_transient.png`, the same code). The probe predicts from a pump-off run and read 0.82 to 1.03 of the
run's CPU. The plots below come from the tt run of the make target.

![lock transient](plots/lock_transient.png)

![model against transistors](plots/loop_agreement.png)

## Loop model

The loop model (model/loop.py, model/calibration.py) takes its parameters from block runs on the schematics at the
corner, made by the bench itself: the band table of every band at V_lo, V_mid - 0.15 V, V_mid, V_mid + 0.15 V and V_hi
in two transients run side by side, the pump's up and down currents at every code, the detector and pump's net charge against offset
out to 1.2 ns at the nominal code and their slope at the lock point at codes 0 and 31, V_lo, V_mid and V_hi of
pll_vforce, R1, C1 and C2 of pll_lf, the whole capacitance on vctrl, the dividers' delay, and the start-up of pll_bias and
of the oscillator's filtered tail. The model's C2 is the whole capacitance on vctrl less C1's branch, read by an AC run
at 2 MHz at V_mid with pll_lf, pll_cp enabled and idle, pll_vforce off and pll_osc at the nominal band. pll_cp,
pll_vforce and the varactors add 0.411, 0.400 and 0.430 pF there at tt, slow and fast, so pll_lf's own C2 is a 0.691 pF
cap_cmim at tt and the whole is C1/12.00, C1/12.55 and C1/11.30 (`signoff sim signoff/pll.toml model --corner C`,
schematic blocks). It runs pll_ctrl's own sequence with the constants read from rtl/pll_ctrl_pkg.sv and the counts quantised as the logic counts them. Bandwidth is the
open-loop unity-gain frequency, with the detector's half-period sampling delay and the dividers' delay in the loop.
The bandwidth rows take every band as the logic leaves it, every gain count within two of the exact difference, and
lock points at V_mid and V_mid +/- window_v, with the band's local K_vco there. A gain count outside the trim's range
is judged closed at icp 9, as the logic leaves it with cal_fail, and is counted in trim_fail_readings. Such a case never
asserts lock, so the lock time takes the trimmed outcomes alone, and own rows hold trim_fail_readings and the search
sweep's search_trim_fails at 0. The local gain comes from one varactor shape fitted over all 32 bands, which agrees with the tuning curves at typical (the note on the model's design). The
search window sweeps the target through a band step, sixteen count phases a window and the bank's capacitance by
+/-10 %. The lock time adds the sequence as the logic bench logs it, the bias start-up and the acquisition of the
worst residual.

| Figure (model on block runs with the extracted bank, bench model) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Detector and pump slope at the nominal code, over I_cp | 1.03 | 1.00 | 1.08 | |
| Nominal band / pump code / gain count | 7 / 8 / 35 | 8 / 5 / 45 | 5 / 11 / 28 | |
| Whole C2 on vctrl (pll_lf's own C2) | 1.102 (0.691) pF | 1.158 (0.758) pF | 1.054 (0.624) pF | C1/12 at tt |
| Bandwidth, lowest (bw_low) | 1.68 MHz | 1.55 MHz | 1.80 MHz | at least 1.4 MHz |
| Bandwidth, highest (bw_high) | 2.20 MHz | 2.24 MHz | 2.32 MHz | at most 2.6 MHz |
| Phase margin, lowest (phase_margin) | 55.6 deg | 55.1 deg | 54.4 deg | at least 50 deg |
| Gain readings that fail the trim, bandwidth sweep and search sweep (own rows) | 0, 0 | 0, 0 | 0, 0 | 0 |
| Distance of the locked vctrl from V_mid (search_window) | 0.103 V | 0.111 V | 0.104 V | at most 0.15 V |
| Reset to lock (lock_time) | 70.9 us | 70.9 us | 70.9 us | at most 80 us |
| Model's settling length | 134 cycles | 155 cycles | 110 cycles | |
| CPU of the bench, all its runs | 1283 s (with the noise runs) | 1026 s | 1020 s | 1800 s |

The runs are the bench model of `signoff run signoff/pll.toml` in the clean clone's CI run of commit e11dfd0 (the
command `SIGNOFF_CORNER=C python3 benches/loop.py --model-only`), with K_T = 440. K_T is 500 divided by the detector
and pump's measured slope at the lock point at typical (1.14 when it was set), as the trim rule of the architecture
allows. The model takes the measured slope at each code.

The calibration at the gain trim's crossings (`make model-crossings`, model, K_T = 500 and the detector before its
last change) gave V_hi - V_lo of 0.410 V and a gain count of 43 at the nominal band and 58.8 at band 0 at ss, 105 C,
res bcs, and 0.234 V with a gain count of 19.4 at band 31 at ff, -40 C, res wcs. Both lie inside the trim's range of
13 to 97.

On the nominal loop of the architecture's budget (K_vco 280 MHz/V, I_cp 71 uA, N 32, C1 13.2 pF, C2 1.10 pF, R1 21.8
kohm) the model crosses at 1.99 MHz with 56.7 deg of margin (tests/test_model.py).

## Jitter (estimate)

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter is an estimate from
simulated sensitivities and device noise. The model bench makes it at tt alone, where the jitter row is judged, at
the lock point of the model's own calibration (band 7, vctrl 0.539 V in the CI run of commit e11dfd0).

- Oscillator (benches/osc_noise.py): the impulse sensitivity function of outp and the tail from 16 small charge
  kicks each in one transient, against an unkicked run, and .noise of every device at 16 frozen points of the cycle
  with the tank held. White noise enters through the function's harmonics, flicker through its mean (Hajimiri and
  Lee, "A General Theory of Phase Noise in Electrical Oscillators"). The varactor bias network enters as frequency
  modulation through each tap's measured df/dV.
- Pump (benches/block_noise.py): .noise of the output current with both switches on, scaled by the overlap's share
  of the period (3.85 %) for the white part and by its square for flicker, which is slow against the period.
- Filter: .noise at vctrl with the pump and forcing switches off and the varactors as load.
- Detector and dividers, output path: .noise of each switching stage at the bias point of its output crossing,
  turned into timing noise by the stage's slew, sampled once a reference period (at the detector) or once a clk_out
  period.
- Reference: a flat -150 dBc/Hz at 156.25 MHz, assumed as the PLL architecture budgets it.

model/noise.py shapes each source by its closed-loop transfer at the same lock point (N G/(1+G) from the detector,
1/(1+G) for the oscillator, 2 pi K_vco/s/(1+G) from vctrl), divides by 2 to clk_out, and integrates 10 kHz to 20 MHz.
Not included: supply noise (see the supply section), correlation between devices, and any corner other than tt.
The oscillator bench drives the band through 1 kohm and vctrl as the vco bench does, with pll_lf on it (its noise
is the loop's own source), and its loads sit at their DC points.

| Source at clk_out (estimate, schematic blocks with the extracted bank, CI run of commit e11dfd0) | rms jitter, 10 kHz to 20 MHz | Budget of the architecture |
|---|---|---|
| pump, thermal and flicker | 341 fs | 200 fs |
| detector and feedback dividers | 295 fs | 150 fs |
| oscillator's own devices | 233 fs | 300 fs (oscillator) |
| pll_bias through the oscillator's tail | 172 fs | |
| loop filter (R1 and the off pump and forcing switches) | 155 fs | 150 fs |
| reference, -150 dBc/Hz assumed | 99 fs | 100 fs |
| pll_bias through the pump | 28 fs | |
| output divider and buffer | 24 fs | 100 fs |
| sum (jitter, jitter_stretch) | 0.568 ps | at most 1.5 ps (1.2 ps stretch) |

| Oscillator figure (estimate, free running, tt) | Value |
|---|---|
| f0, differential amplitude | 5.008 GHz, 1.01 V |
| Gamma_rms / Gamma_dc of outp | 0.429 / -0.134 |
| frequency per DC current into the tail | -86 kHz/uA |
| L at 100 kHz, 1 MHz, 10 MHz | -66.8, -104.4, -129.2 dBc/Hz |
| L at 1 MHz, by group: pll_bias, pairs, tail, varactor network, coil, bank, loads | -108.8, -110.3, -110.4, -114.3, -119.6, -126.2, -135.9 dBc/Hz |

The source table is from the bench model at tt in the CI run of commit e11dfd0. The oscillator figures above come
from an earlier edition's CI run, with vctrl unloaded (its noise runs took 175 s of CPU for the oscillator and 15 s
for the other blocks). The plot's run, made on the same pump,
detector and core before pll_div2's latch pairs were changed, gave 0.43 ps. The tail's
filter (74 kohm and 19.9 pF, 110 kHz) took the estimate from 1.93 to 0.52 ps (`signoff sim signoff/pll.toml model
--corner tt` before and after). Without it pll_bias's flicker reached the tail unfiltered and gave 1.77 ps alone (the
note on the tail's noise). The pump's flicker is the largest source left and is over its budget.

![phase noise by source](plots/phase_noise.png)

The plot comes from `make doc/plots/phase_noise.png` (the same bench run with --noise-plot, tt).

## Detector and pump

The pfdcp bench (benches/pfdcp.py) runs pll_bias, pll_pfd, pll_cp, pll_lf and pll_vforce from the operating point,
with the reference and the feedback each through kit buffers into the detector, each with the same tap buffer
as in pll_core. It reads the up and down currents of all 32 codes at the ends and middle of the lock window
(DC), the net charge per reference cycle against offset at codes 0 and 31 there (transient, each offset held until
two successive windows agree), and K_vco from a short oscillator run. The static phase error of each code is the
offset of zero net charge, from the transient at codes 0 and 31 and the DC mismatch of every code. The spur is the
narrowband FM sideband of the vctrl ripple at the reference in lock, referred to the oscillator.

| Figure (schematic blocks, the oscillator run with the extracted bank, benches/pfdcp.py) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Static phase error, worst code and level (static_phase) | 12.7 ps | 13.9 ps | 10.4 ps | at most 60 ps |
| Same, worst of ten mismatch samples | 23.1 ps | 24.6 ps | 22.0 ps | at most 60 ps |
| Reference spur (spur, spur_stretch) | -79.1 dBc | -77.4 dBc | -80.2 dBc | at most -42 (-45) dBc |
| Same, worst of ten mismatch samples | -74.2 dBc | -69.9 dBc | -78.3 dBc | |
| Slope at the lock point over I_cp, code 0 (window low / mid / high) | 1.06 / 1.03 / 0.95 | 1.00 / 1.01 / 0.97 | 1.10 / 1.07 / 1.00 | |
| Slope at the lock point over I_cp, code 31 | 1.00 / 1.05 / 1.14 | 0.95 / 1.04 / 1.09 | 1.00 / 1.05 / 1.14 | |
| UP/DN overlap | 250 ps | 361 ps | 176 ps | |
| CPU of a run, one core | 348 s | 316 s | 385 s | |

Every figure of this table is from the bench pfdcp in the CI run of commit e11dfd0, the mismatch samples those of
the static_phase row (the kit's mismatch sections, seeds 1 to 10). The reset delay is longer than the plan's 150 ps at slow, because with a late pulse
of only three output stage delays the detector's gain near lock was 1.2 to 2.1 times I_cp. The note on the
lock-point gain records the three attempts. The plan's 3 % on that gain is not met (0.95 to 1.14 in this run).

That long reset also weakens frequency detection, because every reference edge that arrives while DN is high gives
an UP pulse as long as the overlap. pll_pfd therefore has a second pull-up on its reset node, a NAND2 of the reset NOR
and a delayed NAND of the two flops' outputs. It shortens the pulse once the first edge has led by more than 150 ps
(205 ps at tt), far outside the lock window, so near lock the reset is the same as before. The DN sources of pll_cp
are 80 um at 1.25 um, because at ff, 105 C, 1.14 V the DN cascode works in triode and a 0.5 um source lost 5.5 % of
its current to its drain voltage across the compliance range.

## Oscillator

The oscillator (pll_vco, pll_bank and the coil in spice/pll_osc.spice) is read by `benches/vco.py`, one transient a
corner that steps every band across the lock window V_mid +/- 0.15 V, with the tank loaded by pll_div2 and a
pll_cml2cmos, and a supply step of +/-30 mV at the band nearest 5.0 GHz. vctrl carries pll_lf as in pll_core in every
oscillator bench (the disabled pump and pll_vforce, which move band 10 by 0.15 MHz at tt, are left off), and each level
comes from the source through a 0.5 uH choke with 300 ohm across it, which carries C1's charging current without a
drop (note "Oscillator benches with vctrl unloaded").

| Figure (schematic blocks with the extracted bank, benches/vco.py) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Lowest band at V_mid + 0.15 V (vco_low) | 4.184 GHz | 4.112 GHz | 4.203 GHz | at most 4.9 GHz |
| Highest band at V_mid - 0.15 V (vco_high) | 5.336 GHz | 5.434 GHz | 5.182 GHz | at least 5.1 GHz |
| Least overlap of adjacent bands (vco_overlap) | 26.2 MHz | 29.5 MHz | 26.7 MHz | at least 10 MHz |
| Least swing a side over every band (divider_drive) | 0.456 V | 0.306 V | 0.523 V | at least 0.30 V |
| Supply pushing at the band nearest 5.0 GHz | -690 MHz/V (band 7) | -630 MHz/V (band 8) | -703 MHz/V (band 5) | |
| CPU of the bench, one core | 370 s | 360 s | 387 s | 900 s |

These come from the bench vco in the CI run of commit e11dfd0, with pll_lf on vctrl. The sentences below on K_vco
and the bands around 5.0 GHz come from an earlier run with vctrl unloaded, which read every band about 10 MHz
higher. At tt 5.0 GHz lies in the lock
window of bands 9 and 10. K_vco across the lock window falls from 338 MHz/V at band 0 to 178 MHz/V at band 31
(283 MHz/V at band 9). The cross-coupled NMOS pair is 48 um at 0.2 um and the tail mirror is at 0.5 um, because at
ss, -40 C, 1.14 V with wcs passives the top bands on the extracted bank did not start from a small kick with the
former 64 um at 0.13 um. The varactor bias taps have 8.2 pF of cap_cmim each (corners near 90 kHz) and
settle within 13 us of a supply step, so the supply must be stable for 13 us before rst_n is released. Static
pushing stays, because the core alone pushes -260 to -290 MHz/V and the taps must follow V_mid.

Every band must start from noise, so `benches/vco_kick.py` starts each band from its operating point at both edges
of the lock window, kicks the tank by about 10 mV a side, and counts 32 cycles. A band starts when the mean swing of
the last four cycles exceeds that of the first four.

| Figure (schematic core with the extracted bank, benches/vco_kick.py, all 32 bands at both edges) | tt | slow | fast | ss, -40 C, 1.14 V, wcs |
|---|---|---|---|---|
| Bands that do not start (dead_bands) | 0 | 0 | 0 | 0 |
| Least growth of the swing a cycle | 116 % | 38 % | 160 % | 14.5 % (band 31, V_mid - 0.15 V) |
| CPU of the 64 runs, one core | 290 to 345 s a corner | | | |

These were run once on the NMOS-slice core, outside CI (`SIGNOFF_CORNER=C python3 benches/vco_kick.py`, and
signoff's corner variables set by hand for the crossing). The former core grew by 0.1 % a cycle at the crossing. The
vco bench now makes the same start in one transient an edge, with the tank held between bands and five cycles
counted, and prints dead_bands for the locked rows dead_bands and dead_bands_cold (the table above).

![tuning curves](plots/vco_tuning.png)

The tuning curves above come from `python3 benches/vco_curves.py` at tt (every band, vctrl from 0.2 to 1.0 V,
schematic blocks with the extracted bank), drawn before vctrl was loaded in the oscillator benches, so every band
reads about 10 MHz higher than the table above.

### Band bank

pll_bank is drawn in Magic from layout/pll_bank.tcl with the kit's device generators and signed off on its own by
`signoff run signoff/bank.toml` (DRC with zero errors, LVS match, extraction, bank_ratio at tt, slow and fast, and a
planted layout fault that LVS catches). The bank layout document gives the floorplan and the reasons behind it.

| Figure (extracted layout, capacitance only) | tt | slow | fast | Limit |
|---|---|---|---|---|
| bank_ratio, every bit on over every bit off at 5 GHz | 3.20 | 3.37 | 3.01 | at least 2.5 |
| the same on signoff's single-finger netlist | 2.74 | 2.88 | 2.59 | |
| differential capacitance, every bit on | 364.1 fF | 399.0 fF | 329.0 fF | |
| differential capacitance, every bit off | 113.9 fF | 118.4 fF | 109.2 fF | |
| bit 0 step, and each bit against bit 4 / 16 | 8.03 fF, 0.99 to 1.00 | | | |
| area | 69 x 89 um | | | |

The bank's figures come from `signoff run signoff/bank.toml` and `signoff sim signoff/bank.toml bank --corner C`
(with `-D merged=` for the single-finger netlist), and the steps from `SIGNOFF_CORNER=tt python3 benches/bank_steps.py` on the same extraction.

![pll_bank layout](plots/bank_layout.png)

## Coil

model/coil.py enumerates square spirals on TopMetal2 (underpass on TopMetal1) with the spiral model of "On the
Selection of On-Chip Inductors for the Optimal VCO Design" (Sections II and III) and keeps the least
L_tank^2 g_tank^2 at 5 GHz for each L_s. The chosen coil (model, `make coil`) is two spirals in series, each of
2 turns, 270 um outer length, 14 um width and 42 um spacing: L_s 1.199 nH, R_s 4.16 ohm and Q 9.1 at 5 GHz. The
reference's skin term lets current in through one face and its eddy term is the low-frequency limit, so on the 3 um
TopMetal2 (about 2.3 skin depths at 5 GHz) this Q is pessimistic, likely by up to about 2. With half the R_s the
oscillator spans 4.24 to 5.39, 4.19 to 5.48 and 4.29 to 5.29 GHz at tt, slow and fast, the least overlap is
10.6 MHz (slow), the swing at pll_div2's input is 0.52 to 0.60 V a side, and the divider chain counts in every band
(`make crossings`, schematic).

![coil figure of merit](plots/coil_fom.png)

The plot above is written by `make coil` (model/coil.py), on the kit's substrate.

## Dividers

The divider bench (benches/tb_div.sp, bench divider) drives pll_div2 with 0.30 V a side, below the least swing the
oscillator gives at slow (row divider_drive), and a second chain with 0.54 V a side, the largest, at 4.3, 5.0, 5.5
and 6.0 GHz. It reads the slip of every counting stage through pll_cml2cmos and the current-mode stages of pll_div16, and
the largest voltage across any two terminals of their thin-oxide devices (oxide_v). The table below predates the
lower drive; the changes' figures are under "This edition".

| Figure (schematic, bench divider) | tt | slow | fast | ss, -40 C, 1.14 V | Limit |
|---|---|---|---|---|---|
| Worst slip, 4.3 to 6 GHz (divider_count, crossing_ss_cold_divider) | 0.018 | 0.022 | 0.014 | 0.085 | at most 0.5 input periods |
| clk_out duty cycle at 5 GHz | 50.7 % | 50.5 % | 50.7 % | 52.4 % | |

pll_div2's loads are about 560 ohm, because at ss, -40 C, 1.14 V pll_bias gives only 63 uA on ib_div and the chain
miscounted at 6 GHz with the first cut's loads.

## Calibration logic

pll_ctrl (rtl/pll_ctrl.sv, constants in rtl/pll_ctrl_pkg.sv) runs on logic_clk, 78.125 MHz from ref_in, and counts
cnt_clk (f_vco/64) in a clock domain of its own. Each edge of cnt_clk has its own counter and two-flop synchroniser,
so a window of W logic cycles reads 2 W at 5.0 GHz and a count resolves half a cnt_clk cycle. The frozen counts are
read in the clk domain only after both acknowledgements have been seen. The loop model reads the same package, so
the model's calibration uses the logic's own constants.

### Ports of pll_ctrl

| Port | Dir | Meaning |
|---|---|---|
| clk | in | logic_clk, 78.125 MHz |
| rst_n | in | asynchronous reset, released through a two-flop synchroniser in each domain |
| cnt_clk | in | f_vco/64, own clock domain, both edges counted |
| pd | out | high in reset and while CTRL.run is 0 |
| cp_en | out | pump on in ACQUIRE, LOCKED, FAILED and LOST |
| frc_mid, frc_lo, frc_hi | out | one-hot forcing of vctrl, registered |
| band[4:0], icp[4:0] | out | 16 and 9 after reset |
| lock, lol, cal_fail | out | status; lock and lol are also gated by the cnt_clk watchdog |
| reg_addr[2:0], reg_wdata[7:0], reg_we, reg_rdata[7:0] | in/out | register port, written on the rising clk edge with reg_we, read combinationally |

### Registers

| Addr | Name | Reset | Content |
|---|---|---|---|
| 0 | CTRL | 0x03 | [0] run (1 to 0 powers down, 0 to 1 starts), [1] relock enable, [2] band override, [3] pump override, [4] hold open loop at V_mid |
| 1 | BAND_OVR | 16 | [4:0] band used from the next start when the band override is set |
| 2 | ICP_OVR | 9 | [4:0] pump code used from the next start when the pump override is set |
| 3 | STATUS | 0x00 | [0] lock, [1] lol (sticky, write 1 to clear), [2] cal_fail, [3] busy, [7:4] state |
| 4 | BAND | 16 | band in use |
| 5 | ICP | 9 | pump code in use |
| 6 | GAIN | 0 | gain count dn, clamped to 0 to 255 |
| 7 | COUNT | 0 | last lock-window count less 256, two's complement, saturating at -128 and +127 |

State codes in STATUS: 0 IDLE, 1 POWERUP, 2 SEARCH, 3 NEAREST, 4 GAIN, 5 TRIM, 6 CLOSE, 7 ACQUIRE, 8 LOCKED,
9 FAILED, 10 HOLD, 11 LOST.

### Calibration sequence and timing

Cycles are of logic_clk (12.8 ns), counted from the release of rst_n, summed from the constants of
rtl/pll_ctrl_pkg.sv as the model's lock_time sums them. Each count window costs 8 cycles beyond its settle time and
length, for the synchronisers and the handshake.

| Step | Begins at cycle | What happens |
|---|---|---|
| POWERUP | 2 | pd low, bias and oscillator start, vctrl forced to V_mid, 1280 cycles (16.4 us) |
| SEARCH | 1282 | binary search of the band at V_mid, three windows of 128 cycles and two of 256 |
| NEAREST | 2298 | the result and its neighbour across the target counted again over 256 cycles, the nearer kept |
| GAIN | 2858 | n_lo at V_lo and n_hi at V_hi over 1024 cycles each, dn = n_hi - n_lo |
| TRIM | 4986 | range check 13 <= dn <= 97, then icp = round(440 / dn) - 5 |
| CLOSE | 5002 | vctrl forced to V_mid for 128 cycles so that C1 follows, then the pump takes over |
| ACQUIRE | 5130 | lock after three windows of 128 cycles within 1 count of 256 |
| LOCKED | 5538 | 70.9 us after reset (model, lock_time at tt) |

POWERUP is long because the oscillator's tail gate sits behind a 110 kHz filter (74 kohm, 19.9 pF) that keeps the
bias cell's flicker noise off the tail. The tail current settles within 0.1 % 11.1, 12.3 and 9.8 us after pd falls
at tt, slow and fast (pll_bias and pll_vco with the tank held at mid-rail, the model's start-up run in the CI run,
schematic), and the wait covers the slowest with 4.1 us to spare.

Calibration fails (cal_fail, loop closed on the kept band at icp 9) when the search ends at band 0 or 31 more than
one band step from the target, when dn lies outside 13 to 97, when lock is not reached within 4096 cycles of
closing, or when a count window gets no acknowledgement within twice its length (a stopped oscillator or divider).
In lock, two windows 3 or more counts off, a slip of 3 or more counts in all since lock (the sum of each lock window's
count less that of the window that closed the lock), a window time-out, or logic_clk stopped for 8 cnt_clk cycles (no
logic_clk rising edge for 9 cnt_clk periods) clears lock and sets lol, and the logic recalibrates if relock is
enabled. The slip sum catches a loop at the end of its range, which loses a count or two a window (logic bench case
slow_slip_in_lock). Register overrides take effect at the next start.

The watchdog measures the time between successive rising edges of logic_clk in cnt_clk periods and decides to within
half a cnt_clk period either way of the 9 periods. In lock both clocks run at f_ref/2, so a missing logic_clk cycle
lasts one cnt_clk cycle, and a gap of 7 missing logic_clk cycles never sets lol while one of 9 always does (logic
bench cases logic_clk_seven_missing and logic_clk_nine_missing, RTL, at eight and four phases of cnt_clk against the
stop).

The varactor bias taps settle within 13 us of a supply step (benches/vco.py note on supply pushing), so the supply
must be stable for at least 13 us before rst_n is released.

### Drift after calibration

Calibration runs at every start and after a loss of lock, not while locked. A band at a fixed vctrl moves by about
-0.82 MHz/C (band 10 at V_mid, tt, schematic blocks with the extracted bank, in the final review's runs), and the loop
follows with vctrl. The pump's compliance range (0.35 V to vdd - 0.35 V) gives about +-60 MHz around V_mid at
250 MHz/V, less the up to 0.125 V (about 30 MHz) that the band search may leave (search_window), so the loop holds
lock over about 35 C of change after calibration in the worst case (estimate from these figures, not simulated).
Beyond that lol is set and, with relock enabled, the loop recalibrates, which stops clk_out's frequency from being
held for about 70 us.

### Stock flow

pll_ctrl goes through the stock ORFS flow for ihp-sg13g2 (flow/, `make flow` or the bench flow) at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate, clk at 78.125 MHz and cnt_clk at
100 MHz as asynchronous clocks whose crossings are bounded at 5 ns. The flow note gives the settings and constraints.

| Figure (stock flow, its own extraction of the routed block) | Value | Limit |
|---|---|---|
| Worst setup slack, slow and fast (flow_setup) | 0.530 ns | at least 0 |
| Worst hold slack, slow and fast (flow_hold) | 0.097 ns | at least 0 |
| Violations after detailed routing (flow_route) | 0 | 0 |
| Instances without fill, design area | 2780, 40,888 um2 (42 % of the core) | |

These come from `python3 benches/flow.py` on this edition's logic. The worst setup path is the stall flag of the
cnt_clk domain to the lol port, inside the 5 ns crossing bound less the 3.84 ns output delay.

## Supply

No bench has supply impedance or supply noise. The core pushes the oscillator by about -290 MHz/V above the tap
filters' corner (the note on supply pushing). From that pushing alone (estimate, narrowband FM), ripple of 6 mV rms
at 156.25 MHz puts a sideband at -42 dBc at the oscillator, the spur limit, and a tone of 0.3 mV rms near 10 MHz adds
about 0.28 ps rms at clk_out, beyond the loop's reach. The supply must be stable for 13 us before rst_n is released,
for the varactor taps.

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow
(`make crossings`, schematic): ss at 1.14 V and -40 C, ff at 1.14 V and 105 C, ss with res and cap bcs at 1.14 V and
105 C and -40 C, ff with res and cap wcs at 1.26 V and -40 C and 105 C, ss at 105 C with res bcs, ff at -40 C with res
wcs, and ff at 1.14 V and 105 C with res, cap and hbt bcs (ff_bcs_hot_low, added with the pump's DN repair).

| Block | Worst case over the crossings | Result |
|---|---|---|
| pll_bias | start-up at most 617 ns (600 ns at ff_bcs_hot_low) | works |
| pll_vforce | V_hi - V_lo 0.212 to 0.426 V, output resistance at most 4.54 kohm, leakage at most 711 pA | works, after the V_hi switch was widened |
| pll_vco | at ss, -40 C, 1.14 V 4.350 to 5.690 GHz, overlap 26.2 MHz, least swing 0.41 V a side (0.36 V with wcs passives); at ff_bcs_hot_low 4.292 to 5.377 GHz, overlap 31.2 MHz, least swing 0.48 V a side | works, after the cross-coupled NMOS went to 0.2 um and the tail mirror to 0.5 um |
| pll_div2, pll_cml2cmos, pll_div16 | slip at most 0.035 input periods over 4.3 to 6 GHz at the nine crossings (ff_wcs_cold), thin oxide at most 1.310 V (pll_cml2cmos, ff_wcs_cold) and 1.297 V in pll_div16 (ff_wcs_hot) | works, after pll_div2's hold pairs were made wider than its track pairs and pll_div16 became a current-mode chain |
| pll_toggle | divides by 2 at 156.25 and 312.5 MHz at the nine crossings, thin oxide 1.167 to 1.299 V | works |
| pll_pfd | overlap 176 to 360 ps, all four switches fully on together for at least 118 ps, right way at least 91 % of the time with fb at 1.2 times the rate and 94 % at 0.8 times | works, after the short reset path was added |
| pll_cp | compliance at most 4.45 % (UP, ss, 105 C, 1.14 V, res bcs) and 4.10 % at ff_bcs_hot_low, UP/DN mismatch over every code at most 8.48 %, against 5 % and 20 % | works, after the UP source was widened and the DN mirror lengthened |

The pump and detector rows come from `python3 benches/crossings.py --blocks --no-half-rs --late` at all nine
crossings on the final pump and detector, run while the pfdcp bench still took its feedback from a TSPC stage. The
divider row comes from `python3 benches/crossings.py --blocks dividers --no-half-rs --jobs 2` at all nine crossings
on the current-mode pll_div16, run before pll_cml2cmos's dummy driver was loaded and while the bench's cnt_clk flop
was still a TSPC flop left out of the scan, and the pll_toggle row from `python3 benches/crossings.py --blocks
pll_toggle --no-half-rs --jobs 1`. The bias, forcing and oscillator figures at ss, -40 C, 1.14 V and at
ff_bcs_hot_low come from `python3 benches/crossings.py --blocks pll_bias pll_vforce pll_vco dividers pll_tspc_div2
--crossings ff_bcs_hot_low ss_cold --no-half-rs` on an earlier core (schematic blocks, extracted bank, before the
bank's clamps).
The other crossings of the bias, forcing and oscillator were run on earlier editions and not rerun. The notes on the pump's hot
compliance, the detector's share at the slow crossings, the cold start on the extracted bank and the dividers at ff,
105 C, 1.14 V record the attempts.

## Blocks

| Block | Figure | tt | slow | fast | Run (schematic) |
|---|---|---|---|---|---|
| pll_bias and pll_vco's tail | start-up after pd falls, tail within 0.1 % | 11.1 us | 12.3 us | 9.8 us | bench model (CI run) |
| pll_vforce | V_lo / V_mid / V_hi | 0.452 / 0.600 / 0.752 V | 0.383 / 0.569 / 0.758 V | 0.507 / 0.630 / 0.759 V | bench model |
| pll_vforce | output resistance at V_hi | 2.84 kohm | 3.21 kohm | 2.48 kohm | benches/tb_vforce.sp |
| pll_pfd | UP/DN overlap | 249 ps | 362 ps | 175 ps | benches/tb_pfd.sp |
| pll_cp | compliance, worst code, 0.35 V to vdd - 0.35 V | 2.84 % | 3.75 % | 3.33 % | benches/tb_cp.sp |
| pll_cp | UP/DN mismatch over the lock window, worst code | 4.89 % | 3.83 % | 5.81 % | benches/pfdcp.py (CI run) |
| pll_cp | cascode bias kick a cycle, code 31 | 2.2 mV | 3.5 mV | 1.8 mV | benches/pfdcp.py, before the UP source was widened |
| pll_lf | R1 / C1 / C2 | 21.80 kohm / 13.22 pF / 1.120 pF | 24.33 kohm / 14.54 pF / 1.230 pF | 19.45 kohm / 11.91 pF / 1.010 pF | bench model |
| dividers | oscillator edge to fb edge | 574 ps | 789 ps | 434 ps | bench model (CI run) |

The notes under doc/notes/ give the design of each block and each failure met.

## Power at typical

| Block | mW | Run (schematic, tt) |
|---|---|---|
| pll_vco with its bias branches | 2.1 | oscillator deck near 5 GHz (doc/notes on the oscillator) |
| pll_div2 | 3.35 | benches/tb_div.sp |
| pll_cml2cmos, clk_out | 1.36 | benches/tb_div.sp |
| pll_div16, current-mode stages and converter | 1.19 | benches/tb_div.sp |
| pll_cp at code 9 | 0.57 | benches/tb_cp.sp |
| pll_pfd | 0.07 | benches/tb_pfd.sp |
| pll_bias and pll_vforce | 0.35 | benches/tb_vforce.sp |
| whole pll_core in lock | 9.19 | bench loop (row power, CI run), with the extracted bank |

## CPU of the benches

| Bench | CPU, one core (CI run of commit 0c709af, extracted bank) | Run |
|---|---|---|
| vco | 329 s tt, 325 s slow, 358 s fast, 377 s at the cold crossing | `signoff sim signoff/pll.toml vco --corner C` |
| divider | 180 to 200 s of wall time a corner | `python3 benches/crossings.py --divider benches/tb_div.sp` |
| pfdcp | 300 s tt, 276 s slow, 384 s fast for each nominal run, 232 to 342 s for each of 40 mismatch samples (no oscillator runs) | `SIGNOFF_CORNER=C python3 benches/pfdcp.py` |
| model | 1192 s tt (with the noise runs), 962 s slow, 963 s fast (the band sweep in two runs side by side) | `SIGNOFF_CORNER=C python3 benches/loop.py --model-only` |
| loop | 2475 s tt, 2454 s slow, 2254 s fast, of which the whole run 1561, 1514 and 1322 s and the block runs 907, 934 and 923 s (the band sweep in four runs side by side) | `SIGNOFF_CORNER=C python3 benches/loop.py` |
| logic | 72 s | `python3 benches/logic.py` |
| flow | about 11 minutes of wall time on two cores | `python3 benches/flow.py` |

The CI run of commit 0c709af (`.ci/run` in a clean clone, 8 cores, empty HOME, with up to two single simulations
of other work beside it for part of the run) took 92 minutes (5536 s): the install, the build, the
tests and the bank's sign-off under two minutes, the pll sign-off's benches 64 minutes (3854 s) and its faults 27
minutes (1638 s). That is over the 80 minutes aimed at. The run of commit e11dfd0 took 104 minutes, with the
benches at 76 minutes. signoff starts the benches in the order of the rows, so the loop bench starts 27 minutes in,
after the pfdcp bench's 43 runs, and its whole settling runs set the end of the bench stage. The faults stage
reruns the model bench at every corner under each of the two circuit faults, two jobs a fault, so the fast corner
waits for the first wave. The pump's DN-source fault reruns the sampled static_phase row and runs only with the
release sign-off.

## What was run and what was not

- Run: every sign-off bench at tt, slow and fast (the flow once, at its own two corners), the vco, model, pfdcp and
  loop benches on the extracted bank, the whole transistor settling run at every corner, the pfdcp bench's ten
  mismatch samples a corner and at ss, -40 C, 1.14 V, the bank's own sign-off (DRC, LVS, extraction, bank_ratio at
  the three corners and its layout fault, caught by LVS), the three planted faults of pll, and the jitter estimate
  at tt, all in the CI run of commit e11dfd0. The faults check passed: bw_low 0.99 / 0.93 / 1.07 MHz under the pump's bias
  diode at four fingers, phase_margin 37.1 / 33.1 / 40.0 deg with R1 at twice its length, and 26 logic failures
  under the trim-rounding bug.
- The divider and pll_toggle crossings were run on this edition's dividers (see Crossings for which state of the
  bench), the pump and detector crossings on the final pump and detector with the former feedback stage, and the
  bias, forcing and oscillator crossings at ss, -40 C, 1.14 V and ff, 105 C, 1.14 V on an earlier core. The other
  crossings and the model at the gain trim's crossings were run on earlier editions, and the tables of those runs say
  so. Neither was rerun with vctrl loaded in the oscillator benches or with pll_lf's new C2.
- Open, in signoff/pending: the second reference rate, the fractional mode and the drawn oscillator core, whose
  limits files are copied in but not yet part of a configuration.
- The jitter is an estimate at tt alone, with the reference's floor assumed. Supply noise, correlation between
  devices and every other corner are left out of it.
- Not measured or not checked: the thin-oxide stress of the detector (TSPC flops), the pump and the filter, which
  no bench scans, the n-well capacitance of the PMOS varactor slices, which the device model leaves out, the
  bank's Q given up to its rppd bias and the spreading resistance of its partly contacted strips (BR-3, BR-7),
  supply ripple in any bench (FR-10), and the loop's hold over temperature after calibration, which is an estimate
  from the band's drift. Resistance was not extracted from the bank, and the new divider cells have no layout. The
  findings of the last review that are still open are listed in the design review.
