# Loop settling run stopped before it settled

## Failure

The first settling run lasted a fixed 80 reference cycles after a 1 ns phase step. Over its last 25 cycles the
error still moved from -60 to -34 ps at tt and from -92 to -52 ps at fast, and C1 still moved 1.3 and 4.1 mV
every ten cycles. lock_error_ps therefore read the R1 C1 tail of the type-2 loop rather than a settled loop.

## Cause

After the first undershoot the error decays with the filter zero's time constant, about 290 ns at tt and 350 ns
at slow (R1 and C1 both at their wcs values). The linear loop at nominal gain needs about 137 cycles to stay
within 1 % of the step, so 80 cycles caught the tail at a few tens of picoseconds.

## Fix

- The run length comes from the loop model at the corner. The model's settle_cycles gives the cycle after which its
  own error stays within 1 % of the step, and the bench runs that many cycles plus twenty, so the figures' windows
  lie wholly beyond that point.
- The bench prints settle_drift_ps, the change of the mean error between the last two ten-cycle windows.
- About 160 cycles of the whole transistor deck would cost about 20 minutes of CPU at tt on top of the model's
  block runs, beyond the bench's 30 minutes. The phase-domain stand-in of the substitute has no node faster than
  a detector edge, so it now runs with a 100 ps maximum step instead of the tank's 5 ps. Its 161-cycle settling
  run costs 47 to 51 s of CPU.
- The stand-in takes the whole deck's own oscillator frequency, read from the oscillator's edges in the timed
  probe (10 to 20 ns, pump off), at the probe's mean vctrl, and the model's K_vco as its slope. With the model
  table's frequency alone the transistor cycles that follow started 6 to 16 MHz off lock.

With the detector and pump of the first landing and a fixed preset, the substitute's settling run drifted by
0.22, 0.62 and 0.35 ps between its last two windows at tt, slow and fast (`benches/loop.py --substitute`,
schematic).

On the detector and pump of the lock-point fix the model asks for 126 cycles at tt. The whole transistor run of
146 cycles then drifts by 1.41 ps between its last two windows, with 1.57 ps of largest error over its last ten
cycles (`signoff sim signoff/pll.toml loop --corner tt`, schematic, 1605 s of CPU with the model's block runs).
