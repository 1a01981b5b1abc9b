# Whole transistor settling run over its CPU budget

## Failure

The loop bench ran every block run of the model bench before its probe and then chose the whole transistor settling
run only when those block runs and 1.25 times the probe's prediction fitted in 30 minutes of CPU. The block runs took
12.6 to 14.3 minutes, so every corner took the two-run substitute (probe_choice 2), whose settling run gives the
stand-in oscillator the model's own K_vco and no divider delay.

## Cause

- The loop needs only the band table, the forced levels, the nominal code's pump currents and charge curve, the
  filter, the capacitance on vctrl and the divider's delay. The pump's other codes and the bias start-up served the
  model's own rows alone.
- The whole deck costs about 3.55 Newton iterations a time point and sits at its largest step throughout. Its CPU a
  point rises with the machine's load: the same 20 ns probe took 26.2 s idle and 32 to 38 s with seven other runs.
- A closed-loop run was predicted from the probe's CPU a point. The ratio of the run to the prediction follows the
  load at the two moments and read 0.998, 1.084 and 1.344 at tt, slow and fast.

## Fix

- The loop bench makes only the block runs that its preset and its comparison need (model_bench.loop_blocks), with
  its band sweep split over four transients.
- The integer mode's settling run is always the whole transistor deck. The probe still prints its prediction.
  The two-run substitute stays behind `--substitute` for a mode whose whole run would take over 30 minutes.
- KLU in the whole deck. It does not pay in pfdcp's smaller decks, and in the vco bench's deck with vctrl loaded it
  stopped at tt with a time step too small at 58 ns (`signoff sim signoff/pll.toml vco --corner tt`), which the
  default solver passes, so the oscillator decks keep the default solver.
- The whole deck's largest step is 6 ps instead of 5 ps.
- The bench's time-out is 60 minutes, from the timed runs below.

## Runs

Timings from this machine with the helpers' runs alongside (load 6 to 9 on 8 cores), schematic blocks and the
extracted bank, `SIGNOFF_CORNER=C python3 benches/loop.py --whole` of commit 93d7972 (every model block run, 5 ps).

| Corner | Settling cycles | Probe prediction | Whole run CPU | Bench CPU | agreement | lock_error |
|---|---|---|---|---|---|---|
| tt | 156 | 32.42 min | 1941 s | 2745 s | 15.8 % | 7.52 ps |
| slow | 175 | 30.60 min | 1991 s | 2803 s | 15.5 % | 1.67 ps |
| fast | 129 | 23.55 min | 1900 s | 2501 s | 8.4 % | 9.51 ps |

Every run scored 10 judged cycles.

Solver and step on the tt probe deck (20 ns, pump off) and on 60 ns of the model's band sweep, both runs of a pair
side by side:

| Deck | Change | CPU |
|---|---|---|
| probe | SPARSE, KLU | 26.2 s, 23.7 s |
| probe | vntol 1e-5 and abstol 1e-11 | no change in iterations |
| probe | reltol 2e-3 | 4 % fewer iterations |
| probe | largest step 5, 6, 8 ps | 4036, 3370, 2535 points; 4.99011, 4.98600, 4.97551 GHz |
| band sweep | SPARSE, KLU | 37.4 s, 26.8 s |
| pfdcp charge run | SPARSE, KLU | 90.9 s, 104.7 s |

The 6 ps step reads the tank 4.1 MHz lower than 5 ps, about 16 mV more on lock_point at tt. The probe's own
frequency carries that into the settling run's start, so the locked rows see the deck as it is simulated.

## In CI

The clean clone's CI run of commit e11dfd0 (8 cores, every bench at once) took the whole run at every corner, in
1907, 1938 and 1622 s of CPU at tt, slow and fast, and the loop bench in 2977, 3014 and 2666 s. The pll sign-off's
benches took 4575 s of wall time. The loop bench started 32 minutes in, after the pfdcp bench's mismatch samples,
because signoff starts the benches in the order of the rows, and it set the end of that stage.

The whole runs at tt and slow took more than 30 minutes of CPU there, against 23 minutes beside few other runs. CPU
a time point rises by up to a third on the loaded machine. CI took 104 minutes, over the 80 aimed at (the datasheet's CPU
section). What would shorten it most is less CPU before the loop bench starts (the oscillator decks,
which pll_lf on vctrl made dearer, and pfdcp's 43 runs) and a shorter faults stage.
