# Logic: COUNT missed the window that ended a lock

## Failure

In the logic bench's count_register case the loop was locked and the plant then moved the lock point 4 counts low. Loss of lock was flagged after two windows as it should be, but COUNT read -3 instead of -4. The plant settles with a 0.1 µs time constant, so the first window after the step read 253 and the second 252.

## Cause

COUNT was written in the last branch of the sequencer's priority chain. The window that completes a loss of lock takes the loss branch instead, so its count was dropped and COUNT kept the window before it. With the step of +4 counts both windows read 260, which hid the fault.

## Fix

COUNT is now written on every completed window in ACQUIRE and LOCKED, outside the priority chain. The case reads -4 and +4, and both saturations (+127 at 1.6 times the target, -128 at 0.4 times).
