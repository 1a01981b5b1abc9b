# Band overlap lost on the carry into band 8

## Symptom

On the first extracted bank that met the bank ratio, the vco bench gave a least overlap of 3.3 MHz at slow against the 10 MHz of vco_overlap, on the step from band 7 to band 8 (81.8 MHz against about 40 MHz for a step of bit 0). tt and fast read 13.5 and 20.3 MHz (`signoff sim signoff/pll.toml vco --corner C`).

## Cause

The small bits lose more of their step to their switch and wiring than the large ones. Fitting the 32 bands' tank capacitance (1/f²) to five bit weights gave 1, 2.17, 4.61, 9.47 and 18.87 at tt, so bits 0 to 2 together fell 1.7 units short of bit 3. An AC deck of each bit alone on the extracted bank (now benches/bank_steps.py) gave the same shortfall: 0.86, 0.92 and 0.98 of their weight against bit 4 for bits 0, 1 and 2.

## Fix

The plates of bits 0, 1 and 2 grew from 3.83, 5.44 and 7.71 um to 4.04, 5.61 and 7.77 um, in the schematic and the layout script together, which puts every bit within 1 % of its weight on the extracted bank. The least overlap rose to 24.0, 19.9 and 30.3 MHz at tt, slow and fast, with vco_low and vco_high still met.
