# Loop at slow: settled error moves in steps

## Failure

On the detector and pump of the lock-point fix, a substitute settling run at slow (band 10, icp 8, from the model
bench's band table and calibration, with a linear stand-in for the model's length of 137 cycles) did not settle.
Over its last 60 of 158 cycles the error sat on plateaus and jumped between them by about 10 ps (-47, -37, -22,
-3 ps), and its last two ten-cycle windows differed by 18.0 ps. The run through the sign-off command could not
start at slow at all, because the model bench's block runs stop in the pump bench's window-agreement check on the
nominal code's charge curve there.

## Cause

Not found yet. The phase-domain stand-in has no state that could move in steps, and the same run at tt and fast
settles smoothly. The pump bench's two windows at slow disagree by 8 % at -8.6 ps of offset, which also points at
a pump state that changes slowly from cycle to cycle at slow, such as the decoupled cascode bias lines.

## Status

Open. The slow corner's lock, cycle and agreement figures wait for the pump bench's charge curve at slow.
