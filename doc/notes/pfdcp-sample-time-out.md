# Pump samples past the pfdcp bench's time-out

## Symptom

The CI run of commit e11dfd0 on another machine ended SIGNOFF FAIL on its spec check alone: three of the
pfdcp bench's mismatch samples at the fast corner (8, 9 and 10) had not finished after the bench's 12 minutes, so
static_phase had 3 of 30 runs with no value. Every other row was met and all three faults were caught. In the
clean-clone CI run of the same commit here the same three samples took 659 to 700 s of wall time, 20 to 60 s under
the time-out.

## Cause

The time-out came from runs of an earlier edition (132 to 172 s of CPU a nominal run). Since then the lock-point
transients hold longer where their windows disagree, and the runs take 260 to 476 s of CPU each. The last three
samples start with the loop bench, whose band sweep runs four transients side by side at each of three corners, so
for the first ten minutes of the loop bench about seventeen simulations share the eight cores and those samples
get about half a core each.

## Fix

- The time-out is 25 minutes, about twice the longest wall time seen (signoff/pll.toml says where it comes from).
- A mismatch sample runs no oscillator-gain transients: the spur row is judged on the nominal runs alone, so a
  sample prints the static phase figures and says that it has no spur or K_vco figure (tests/test_pfdcp.py stubs
  both kinds of run). That takes three short oscillator runs off each of the 40 samples.
- The lock-point transients run with KLU. At tt, `signoff sim signoff/pll.toml pfdcp --corner tt` gave the same
  spe_ps to the picoseconds' third decimal in nine of eleven runs and within 0.05 ps in the other two, against the
  CI run of commit e11dfd0.

Not done: a first hold of 6 cycles in place of 3 with reruns at 8 saved about a fifth of a run's CPU at fast, but
read 0.5 to 1.9 ps more static phase error than the hold of 8 at tt, slow, fast and two cold samples, so the
windows are not yet settled at 6. The holds stay as they were.
