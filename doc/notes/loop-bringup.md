# Loop bring-up, block by block

We closed the loop first with behavioural stand-ins (spice/behavioural.spice) and then put the transistor cells in one
at a time, with `python3 benches/loop.py --behavioural LIST` at the typical corner. Every step starts from a 1 ns
phase error (feedback late), runs 96 reference cycles, and then delays the reference by 300 ps for ten cycles.

| Step | Stand-ins | Error at 0.12 / 0.22 / 0.43 / 0.53 us | Largest error, last ten cycles | Settling CPU |
|---|---|---|---|---|
| 1 | PFD, pump, oscillator and dividers | 88 / -153 / -114 / -78 ps (at 0.13 / 0.21 / 0.44 / 0.52 us) | 58.5 ps | 228 s |
| 2 | pump, oscillator and dividers | 164 / -160 / -109 / -62 ps | 49.0 ps | 274 s |
| 3 | oscillator and dividers | 126 / -189 / -101 / -56 ps | 44.6 ps | 420 s |
| 4 | none | 44 / -76 / -41 / -29 ps (at 0.17 / 0.22 / 0.43 / 0.53 us) | 32.1 ps | 1319 s |

The table records the first bring-up. `make bringup` now runs the stand-in steps for 160 cycles from a fixed
preset (band 16, icp 9, V_mid) and the last step as a whole transistor run from the model's calibration.

The stand-in oscillator is the phase-domain block pll_osc_phase (5.0 GHz at V_mid, 280 MHz/V). With it the ten-cycle
judge can't count oscillator cycles, so only the charge signs of steps 1 to 3 mean anything there. They were right
in every counted cycle. The error trajectory follows the linear model of the nominal loop (PLL architecture, Budgets) (error below 100 ps
after about 0.46 us), so the filter and the pump gain are as designed.

Step 4 is the whole transistor deck, preset from its own band table (band 16, vctrl 0.554 V). It settles faster
than the stand-ins with less undershoot, because the transistor detector's gain is about 1.2 near zero error and
K_vco is 290 MHz/V rather than 280. Its ten judged cycles all counted 32 oscillator cycles and DN charge.

## Failures met on the way

- The detector woke up with DN set by the feedback divider's first edge, which comes out of the operating point.
  The first reference edge then only cleared it, and the detector paired each feedback edge with the next reference
  edge, reading -5.4 ns instead of +1 ns. vctrl ran to 0 V. Fix: the bench sends one short reference pulse just after
  a feedback edge before the regular train. Whatever state the detector woke in, it is idle after the next feedback
  edge, and the pump is enabled only then.
- ngspice stopped with "Timestep too small" at a reference edge, each time at the same time point, with the XSPICE
  stand-in detector. Two breakpoints had landed within femtoseconds of each other. Fix: `minbreak=1e-15` in the
  loop deck and nine digits in the reference's PWL times.
- A first whole transistor run was preset by hand to band 10 from an early band table. The bank had changed since,
  so the oscillator started about 300 MHz high, the loop slipped cycles for the whole run and ended 1.9 ns off.
  Fix: the loop bench presets from the band table of its own corner and refuses a preset more than 0.15 V from
  V_mid. The table and the pump code now come from the loop model's calibration at that corner (PLL architecture,
  Verification), which replaced the loop's own band sweep.
- The stand-in pump first switched cp_en and the code bits with hard comparisons and also stopped the transient.
  Fix: smooth tanh thresholds in pll_cp_b.
