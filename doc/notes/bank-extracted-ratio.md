# Bank ratio lost on the first extraction

## Symptom

The first drawing of pll_bank passed DRC and LVS, but its extracted netlist gave a bank ratio of 1.84 at tt (`signoff sim signoff/bank.toml bank --corner tt`), against 3.20 for the schematic and a limit of 2.5. The on capacitance hardly moved (358.6 against 350.5 fF). The off capacitance rose from 109.5 to 195.2 fF.

## Cause

Most of the increase was capacitance between a and b of the same bit: 100 fF at bit 4 and 6.2 fF at bit 0, about 0.31 fF for each um of switch width. With the switch off the tank drives a and b in antiphase, so each fF between them loads each node like 2 fF to ground. The kit's generator draws Metal1 and Metal2 over the full length of every source and drain strip, and a and b strips alternate at 0.51 um. A 20-finger generator cell extracted alone gives 1.13 fF between neighbouring strips of 4 um, half of it on Metal1 and half on Metal2.

The rest was the switch itself. The schematic had been sized with about 10 % of margin on the ratio, which no layout of 320 um of switch could keep.

## Fix

Each step was measured with `signoff sim signoff/bank.toml bank` on signoff's own extraction of the drawing:

- The generator's Metal2 strips are left off. Each strip is lifted to Metal2 only under its own Metal3 bar (a strips in the upper half, b strips in the lower half), so a and b sit side by side on Metal1 alone. Ratio 2.07 at tt, a to b at bit 4 down to 55 fF.
- The contacts cover only the middle of each strip (generator option diffcov), which shortens the Metal1 that a and b share. With half the strip contacted the ratio was 2.23 at tt, with 30 % 2.33.
- The switches are narrower. At 0.75 times the first width (3 um fingers, 32 % contacted) the ratio was 2.66, 2.80 and 2.52 at tt, slow and fast. Widening the TopMetal1 spine to 10 um for the on-state Q (design review, BR-4) then took the fast corner to 2.498, so the switches went to 0.7 times the first width (2.8 um fingers, 34 % contacted).

The bank now reads 2.74, 2.88 and 2.59 at tt, slow and fast on signoff's own extraction, and 3.20, 3.37 and 3.01 on the netlist that the benches simulate, in which each switch's fingers are merged back into one multi-finger device (see the bank layout document on the two netlists).

The price is on-resistance, 1.4 times that of the first sizing, and the spreading resistance of the partly contacted strips, which neither the transistor model nor a capacitance-only extraction shows and which is not estimated here.
