# Loop model: acquisition ran away beyond one reference period

## Symptom

The first cycle-by-cycle model clamped the detector error at 0.9 of a reference period and never let it wrap. In a test of the lock detector with a loop fifty times weaker than nominal, closed 0.3 V below its lock point, the control voltage stopped at 0.33 V and the error grew by about three periods every 200 cycles. The model reported no lock within 16 windows.

## Cause

Two things were wrong once the error passed a whole period. The pump pulse was placed at the reference edge of the same cycle, which by then lay before the end of the previous cycle's step, so the model dropped most of its charge. The error also kept its full value, so the pump would have had to unwind every slipped cycle before the loop could settle. A tri-state detector does neither: past a period it pairs the feedback edge with a later reference edge and keeps the sign of the error.

## Fix

The charge of a cycle is now taken at the error modulo one period with its sign kept, and a pulse with the reference first starts at the reference edge that the detector pairs with the feedback edge. The weak loop now pulls in within the second window and locks after four windows, which the test of the lock detector checks. The nominal loop never leaves one period: closed 0.9 V below its lock point, its largest error is about half a period.
