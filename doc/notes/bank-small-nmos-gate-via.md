# Gate via of the small inverter NMOS

## Symptom

The first clean LVS of the drawn bank came with six Metal2 spacing errors (M2.b) in the kit's DRC deck, all at bit 0's inverter NMOS (`signoff run signoff/bank.toml --only drc,lvs`).

## Cause

The kit's Magic generator puts the gate via and its Metal2 pad 0.075 um above the diffusion. At 0.5 um width the drain and source strips reach within 0.03 um of the diffusion's top, so the pad sits 0.12 um from each strip corner against the 0.21 um rule. At 1 um and above the strips stop 0.135 um short and the pad clears them.

## Fix

Below 1 um the NMOS is generated without its gate via (viagate 0). Its Metal1 gate pad is carried 0.5 um up, and the via to the Metal2 gate bridge sits there, clear of the strips. The device and its size are unchanged. DRC then reported no violation.
