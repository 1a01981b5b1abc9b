# pll_vforce: output resistance at V_hi at ss, -40 °C

## Failure

At ss, -40 °C and 1.14 V the output resistance at V_hi was 6.3 kΩ with typical passives and 6.1 kΩ with res and cap bcs (benches/tb_vforce.sp, schematic), above the 5 kΩ that the forcing source may have so that C1 follows within the settle time (PLL architecture, Budgets). V_mid (4.5 kΩ) and V_lo (4.2 kΩ) stayed inside it.

## Cause

V_hi sits at about 0.68 V there. The NMOS of its gate has only 0.46 V of gate drive, below its threshold at ss and -40 °C, so the 8 µm PMOS carried the node alone, and it was sized for the leakage at 105 °C, not for this case. R_lad (2.5 kΩ) is in series.

## Fix

The PMOS of the V_hi gate (M24) went from 8 µm to 24 µm in six fingers. A first step to 14 µm only brought the figure to 5.6 kΩ, because the buffer and R_lad stay in series. The PMOS drain junctions on vctrl grow from 14 µm to 30 µm in all, so the leakage with every gate off roughly doubles at 105 °C.

## Result

From the schematic, benches/tb_vforce.sp at the corners and through benches/crossings.py at the crossings:

| Corner | r_out at V_hi before | after | leakage into vctrl, gates off, worst over 0.35 V to vdd - 0.35 V |
|---|---|---|---|
| tt | 3.36 kΩ | 2.84 kΩ | 13 pA |
| slow | 3.89 kΩ | 3.21 kΩ | 565 pA (262 pA before) |
| fast | 2.83 kΩ | 2.48 kΩ | 29 pA |
| ss, -40 °C, 1.14 V | 6.32 kΩ | 4.48 kΩ | 1 pA |
| ss, -40 °C, 1.14 V, res and cap bcs | 6.11 kΩ | 3.75 kΩ | 1 pA |
| ff, 105 °C, 1.26 V, res and cap wcs | | 3.00 kΩ | 711 pA in the lock window |

The levels, V_mid and the other two resistances did not move. The leakage stays under the 1 nA that vctrl may see with every gate off. The worst output resistance at ss, -40 °C is now V_mid's, 4.54 kΩ.
