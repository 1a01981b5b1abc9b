# pll_div2: latch headroom at the slow corner

## Failure

The first pll_div2 had the clock gates biased at 0.7 vdd behind the coupling capacitors, 6 µm track pairs, 4 µm hold pairs and loads of about 300 Ω. At typical with a 5 GHz clock both outputs sat at the same level with 40 mV of ripple, and the two tails drew about 1 mA each instead of 1.5 mA. At ss, 105 °C and 1.14 V the divider ran freely near 3.2 GHz and ignored a 2 GHz clock.

## Cause

The SG13G2 low-voltage NMOS carries only about 80 µA/µm at a Vgs of 0.8 V (typical, 1 µm / 0.13 µm at 0.5 V drain), so a pair steering 1.5 mA through a few microns needs close to 0.75 V of Vgs. With the load, the pair, the clock switch and the tail stacked in 1.14 V, the tail was left with 0.1 to 0.2 V and sat in triode, and the clock switch dropped another 0.2 V. The hold pair's gm·R was below 1, so the latch could not regenerate.

Note that a noiseless simulation of a balanced divider can stay in the balanced state for ever. The benches therefore kick one output with a 1 mA, 100 ps current pulse at 0.3 ns, and any deck above pll_div2 should do the same.

## Fix

- The clock gates are AC-coupled through 80 fF of cap_cmim and biased at vdd through 10 kΩ rppd, so the switch on the high side runs in triode with little drop and the low side still turns off.
- Track pairs are 24 µm and hold pairs 20 µm, which lowers Vgs and puts gm·R well above 1. Loads are about 420 Ω.
- Each tail is 17 times the 100 µA diode, which gives 1.5 mA at typical with the Vds that is left.

Note that the clock gates swing above vdd by the coupled amplitude, up to about vdd + 0.85 V with a 1.0 V tank swing, which is the same order as the tank nodes themselves. Oxide reliability has not been checked.

## Result

From the schematic, deck benches/tb_div.sp with pll_bias feeding ib, tank modelled as 0.6 V a side through 50 Ω:

| Corner | Input | ratio_div2 | Output swing (V) | Supply current (mA) | ib (µA) |
|---|---|---|---|---|---|
| slow | 6 GHz | 2.000 | 0.66 to 1.02 | 2.58 | 116.5 |
| tt | 5 GHz | 2.000 | 0.69 to 1.09 | 2.94 | 100.8 |
| fast | 4.3 GHz | 2.000 | 0.79 to 1.16 | 2.88 | 90.7 |

The same deck divides correctly with a 1.0 V swing a side at each corner (ratio_div2_swing1v), and a copy of it at 7 GHz still divides at the slow corner.
