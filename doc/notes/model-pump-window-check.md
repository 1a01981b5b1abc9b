# Model bench stops in the pump bench's window check

## Symptom

The model bench takes the pump's currents, charge curve and lock-point slopes from the PFD and pump bench (benches/pfdcp.py). In several runs it stopped there, with no figure printed:

| Corner | Run stopped in | Message |
|---|---|---|
| fast | lock-point run of code 13, the nominal code | offset −1.8 ps: windows give 0.207 and 0.272 fC |
| slow | wide charge curve of code 8, the nominal code | offset −8.6 ps: windows give 0.823 and 0.886 fC |
| slow, R1 fault | lock-point run | offset −18.9 ps: windows give −0.647 and −0.567 fC |
| fast, R1 fault | lock-point run | offset −6.2 ps: windows give −1.072 and −0.994 fC |

Slow ran through with an earlier version of the pump bench, fast after the change below, and tt every time.

## Cause

The pump bench accepts a charge only where two successive reference cycles at the same offset agree within a tolerance of about 0.05 to 0.07 fC plus a share of the charge, and it runs an offset again with a longer hold when they do not. Near the lock point the charge is a fraction of a femtocoulomb, and these cases differ by 8 to 30 % between the two windows even after the longer hold. The model bench asks for codes other than 0 and 31, which the pump bench's own figures never run.

## Fix

The model bench now takes the nominal code's slope at the lock point from that code's wide charge curve (points at 0, ±5, ±10 and ±20 ps), so it makes one lock-point run fewer, which removed the stop at fast in the clean design. The pump bench then gained a 16-cycle hold after the 8-cycle one and compares two-cycle windows where single cycles alternate. With those, the model bench runs to the end at tt, slow and fast, in the CI run of `signoff run signoff/pll.toml` too, and the model's rows are no longer pending.
