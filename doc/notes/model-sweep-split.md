# Model bench: the split band sweep starved the vco bench

## Failure

The model bench's band sweep (every band at five to seven control voltages) took 676 s of CPU at tt in one
transient, and the loop bench, which reruns it, set the length of CI. We split it into four transients run side by
side. In the next CI run the three corners of the model bench and the loop bench each ran four ngspice processes
while signoff counted each bench as one job, and the vco bench at tt and fast ran past its 7-minute time-out
(`signoff run signoff/pll.toml`, spec 22 of 25, the three vco rows without a value).

## Cause

signoff runs as many benches as there are cores. A bench that starts four simulations of its own oversubscribes the
machine, and the vco bench, whose time-out was one and a half times its CPU, got about half a core.

## Fix

The sweep runs as two transients of consecutive Gray-order bands, so every band change still moves one bit, and the
vco bench's time-out is 14 minutes. The next CI run passed 25 of 25 rows in 2040 s of bench stage (vco 213 to 235 s
of CPU). The split leaves each band's frequency as it was within the count quantisation: at tt the gain count read 33
in one transient and 32 or 33 split.
