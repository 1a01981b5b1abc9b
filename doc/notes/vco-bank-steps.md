# Band 4 step short of 16 units

## Symptom

With every plate of pll_bank scaled as the square root of its weight, the step from band 15 to band 16 at typical was 32 MHz, against about 45 MHz for the average step near 5 GHz. The overlap of bands 15 and 16 fell to 36 MHz and the tuning curve showed a flat spot at the middle of the bank.

## Cause

cap_cmim has a perimeter term of 0.04 fF/um beside its 1.5 fF/um² area term. Scaling only the area leaves the large plates short of their weight, by about 7 fF on the 16-unit plate, which is half a band step.

## Fix

Each plate side is now solved from area and perimeter together, so every plate holds exactly its weight in units of the bit 0 plate. In the final design the step from band 15 to 16 is 56 MHz at typical (benches/vco.py), the same as the other steps into an even band near 5 GHz (51 to 56 MHz).
