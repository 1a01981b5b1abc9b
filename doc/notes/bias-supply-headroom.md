# pll_bias: M2 out of headroom at ss, 105 C, res bcs

## Failure

With M1 at 2 um by 4 um (M2 four times that) and R1 at 16 kohm, the output current at the ss, 105 C, 1.14 V, res bcs crossing changed by 105% per volt of supply, against 35% to 42% per volt at the corners. On the slow supply ramp the current only came within 1% of its final value once vdd passed 1.13 V.

## Cause

At that crossing the core runs at 16 uA, so the PMOS diode needs more gate drive and the drop across R1 is larger. An operating point of the core alone at that crossing showed M2 with 0.24 V across it against 0.27 V of saturation voltage, so its current followed the supply.

## Fix

M1 was widened to 4 um by 4 um (M2 16 um by 4 um) and R1 cut to 12 kohm, which keeps 10 uA at typical with less overdrive. The same operating point now shows M2 with 0.30 V across it against 0.22 V needed, and tb_bias gives 41% per volt there and 32% to 46% per volt at every other corner and crossing. The span of the forcing ladder still follows 1/(mu R) from 0.25 V at fast to 0.37 V at slow.
