# Oscillator benches with vctrl unloaded

## Failure

The design review of the calibrated loop (R4-4) found every band of the vco bench about 20 MHz above the same band
in pll_core, and the whole deck at tt locking 0.162 V above V_mid, outside the +-0.15 V window in which the benches
judge the pump. The CI run before this change read probe_model_offset_mhz = -12.09 at tt and lock_offset_from_mid_v
= +0.1259 / -0.0117 / +0.0197 V at tt / slow / fast.

## Cause

The oscillator benches forced vctrl through 5 kohm (1 kohm in osc_noise) and nothing else. The six varactor gates
sit on vctrl, so the tank's ripple at its harmonics moved vctrl freely. In pll_core the same node carries C2 of
pll_lf (1.1 pF, about 20 ohm at 5 GHz), the disabled pump's output and dump buffer input and the off switches of
pll_vforce. The ripple there is shunted, and the band runs lower.

Loading the node with pll_lf brings a second problem. C1 (13.2 pF) hangs behind R1 (21.8 kohm), 288 ns, and a
forcing resistor R leaves vctrl short of a new level by dV R / (R + R1) until C1 has followed. With 5 kohm that is
56 mV of a 0.3 V step, decaying over 354 ns. The band table waits 18 ns after its level step. Holding the error to
0.5 mV would take R below 36 ohm, as low as C2's own impedance at the tank's frequency.

## Fix

- `vco.control()` builds vctrl for every oscillator bench: pll_lf by instance, with the level from the source through
  a 0.5 uH choke with 300 ohm across it. The choke carries C1's charging current with no drop, and at 5 GHz the path
  is about 300 ohm against the node's 20 ohm.
- The disabled pump and pll_vforce with its gates off were on vctrl too in a first version. Together they moved band
  10 at tt by 0.15 MHz and more than doubled the bench's CPU (table below), so they were taken off again and their
  bias outputs go back into the 45 kohm dummy loads.
- The band table (vco.py, with its kick trains and pushing runs), the model's band sweep, osc_table.py, the vco run of
  crossings.py, vco_curves.py, vco_kick.py, the oscillator gain run of pfdcp.py and osc_noise.py all use it.
  osc_noise counts no noise of the blocks on vctrl, since the loop's own sources carry them.
- The thin-oxide scan of the vco bench stays on pll_osc, pll_bias and the divider loads, the blocks that its row
  names.
- The vco bench's entry in signoff/pll.toml names pll_lf, so signoff's netlist carries it.

## Settling of the level step

Band 10 at tt, 0.45 V then 0.75 V with the band table's 18 ns wait, and pll_lf, pll_cp and pll_vforce on vctrl
(scripts settle.py and trace.py under build/work/vctrl, schematic blocks, extracted bank). The error is vctrl's mean
over 1 ns against the new level. The measure window opens 18 ns after the step.

| Forcing path | Peak after the step | Error 7 ns after the step | Error in the window |
|---|---|---|---|
| 5 kohm | no overshoot | -145 mV (6 ns) | -60.7 mV |
| 1 uH, 1 kohm across | 0.861 V | -22.6 mV | -0.3 to +0.1 mV |
| 2 uH, 1 kohm across | 0.831 V | +18.0 mV | -0.3 to +1.2 mV |
| 1 uH, 400 ohm across | 0.796 V | +3.9 mV | -0.3 to +0.3 mV |
| 0.5 uH, 300 ohm across (chosen) | 0.800 V | +0.4 mV | -0.3 to +0.1 mV |

With 5 kohm, C1 was still 288 mV short in the window, and with the chokes of settle.py 280 mV short, which no longer
shows on vctrl. A 5 ns ramp on the source in place of the 30 ps step left the 1 uH and 1 kohm choke at +1.6 mV when the
window opened, so the source keeps its step. The overshoot lasts under 2 ns and falls before the window, where the
thin-oxide scan reads. pfdcp's oscillator run steps by 0.1 V and waits 8 ns, and the chosen path is within 0.4 mV of
a 0.3 V step 7 ns after it. Run alone at tt, pfdcp's oscillator_gain gave band 7, 5.0186 GHz at V_mid and K_vco
273.6 MHz/V.

## Agreement with pll_core

pll_core at tt with the pump disabled, the forcing gates low, band 10, pump code 9 and vctrl and xlf.c1 preset to
0.600 V by .ic, the deck of benches/loop.py (`compare.py core` under build/work/vctrl). vctrl drifts from the preset as
C2 shares charge with C1, so each bench run below is at the mean vctrl that pll_core shows in the same window. The
loop deck limits its step to 5 ps and the vco bench steps at 4 ps. Trapezoidal integration lowers an oscillator's
frequency by about (2 pi f h)^2 / 12 of itself, 6 MHz at 4 ps, so pll_core was run at both steps.

| pll_core window | pll_core, 5 ps | pll_core, 4 ps | vctrl | Bench window | Bench before | Bench after |
|---|---|---|---|---|---|---|
| 10 to 20 ns (the probe's) | 4.87925 GHz | | 0.6086 V | 5 ns before, 15 ns after | 4.89385 GHz | 4.88132 GHz |
| 30 to 40 ns | 4.87533 GHz | 4.87852 GHz | 0.6061 V | from 30 ns | 4.89177 GHz | 4.88043 GHz |
| 90 to 100 ns | 4.87385 GHz | | 0.6019 V | from 90 ns | 4.89042 GHz | 4.87894 GHz |

At the same 4 ps step the bench now reads 1.9 MHz above pll_core (30 to 40 ns), against 13.3 MHz before. Against
the loop deck at its own 5 ps step it read 16.4 MHz high before and 5.1 MHz now, in both late windows. Of those
5.1 MHz, 3.2 MHz is the step. With pll_core's divider chain added on the bench's pll_div2 outputs (pll_div16 sharing
ib_div, script divload.py) the bench reads 0.7 MHz lower again, 1.2 MHz above pll_core at 4 ps. pll_cp and
pll_vforce move band 10 by 0.15 MHz, and pll_lf alone gives the rest of the change.

## Figures of the first version

`signoff sim signoff/pll.toml vco --corner C`, schematic blocks with the extracted bank, with pll_lf, pll_cp and
pll_vforce on vctrl, against the CI run before. The figures of the version with pll_lf alone come from the CI run
that the datasheet names.

| Figure | tt | slow | fast | CI before (tt / slow / fast) | Limit |
|---|---|---|---|---|---|
| vco_low (fmin) | 4.1843 GHz | 4.1121 GHz | 4.2022 GHz | 4.189 / 4.114 / 4.211 GHz | at most 4.9 GHz |
| vco_high (fmax) | 5.3346 GHz | 5.4331 GHz | 5.1807 GHz | 5.351 / 5.444 / 5.200 GHz | at least 5.1 GHz |
| vco_overlap | 26.44 MHz | 29.66 MHz | 27.17 MHz | 24.5 / 27.5 / 26.0 MHz | at least 10 MHz |
| divider_drive (swing_min) | 0.4555 V | 0.3061 V | 0.5220 V | 0.459 / 0.309 / 0.529 V | at least 0.30 V |
| oxide_oscillator | 1.2676 V | 1.2261 V | 1.3124 V | 1.2695 / 1.2277 / 1.3142 V | at most 1.32 V |
| dead_bands, and at the cold crossing | 0, 0 | 0, 0 | 0, 0 | 0 | 0 |
| cpu_s of the bench | 605 s | 752 s | 636 s | 267 s at tt (the entry's timed run) | |

Band 10 at tt fell by 11.5 MHz at V_mid - 0.15 V and 9.2 MHz at V_mid + 0.15 V. The bench's CPU more than doubled,
most of it in pll_cp's devices: a single band with pll_lf alone ran in 18.6 s of analysis, with pll_vforce 23.7 s and
with pll_cp 33.3 s, three runs side by side. Its wall time under signoff was 11 to 14 min a corner on a shared
machine, close to the 15 minutes that its entry allows.

## Loop probe of the first version

`SIGNOFF_CORNER=C SIGNOFF_DIR=/work/runs/vctrl_probe_C python3 benches/loop.py --probe-only`, the model's block
runs and the probe of the whole deck, schematic blocks with the extracted bank.

| Figure | tt | slow | fast | CI before (tt / slow / fast) |
|---|---|---|---|---|
| Model's band / vctrl | 7 / 0.5389 V | 8 / 0.5720 V | 5 / 0.6220 V | |
| probe_model_offset_mhz | -1.15 | +4.03 | -7.58 | -12.09 at tt |
| lock_offset_from_mid_v | -0.0572 V | -0.0108 V | +0.0193 V | +0.1259 / -0.0117 / +0.0197 V |
| CPU of the model's block runs | 1233 s | 1270 s | 1509 s | longest 801 s (fast) |

The model's block runs took 1233, 1270 and 1509 s of CPU at tt, slow and fast, against 801 s for the longest run
before (fast, CI), and the band sweep carries the added blocks. Before the probe the loop bench had spent 21.3, 21.9 and
26.3 min of its 30-minute budget at tt, slow and fast, and it chose the two-run substitute at each. The model's
entry allows 20 minutes of wall time, and its sweep runs two transients side by side.

## Not run

- No `signoff run`, so neither the loop's settling runs nor the model, pfdcp and crossings benches at any corner. Of
  the changed benches, vco_curves.py, osc_noise.py and vco_kick.py on their own were not run. Their decks were
  built and read back, and the kick trains ran inside the vco bench.
- The extracted layout of the blocks on vctrl does not exist. Every figure here is from the schematic blocks with
  the extracted bank.
- The first version's pll_cp and pll_vforce on vctrl were measured at band 10, tt only.
