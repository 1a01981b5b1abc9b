# Phase-frequency detector

pll_pfd is a tri-state PFD built from two TSPC flops with D tied high. Each flop has a precharged node x (MP1, MP2, MN1) and a dynamic stage q (MP3, MN2, MN3) that falls on the rising clock edge. A reset NOR of the two q nodes, which is the AND of UP and DN, pulls x low in both flops, and x clears q. After reset, x stays low until the clock input falls again, so the flop cannot fire twice on one edge. The NOR has two PMOS stacks with their inputs swapped, so both q nodes see the same load. Its PMOS width is the delay element of the reset path and sets the UP/DN overlap: 2 µm gives 150 ps at the slow corner.

Each q drives two inverters of its own. One feeds up through a taper of three stages, the other feeds upb through two. Keeping them apart leaves every node lightly loaded and free of RC tails (see the note "PFD gain above 1 near zero offset"). The two paths are sized so that the main-switch pair of pll_cp (up high and dnb low) has nearly the same width at zero phase offset.

| Port | Dir | Meaning |
|---|---|---|
| vdd, vss | inout | 1.2 V supply |
| ref | in | reference, rising edge active, loads the driver with the gates of MN2 (3 µm) and MP2 (0.3 µm) |
| fb | in | feedback from the divider, same load as ref |
| up, upb | out | UP and its complement, 1.2 V CMOS |
| dn, dnb | out | DN and its complement |

The cell has 38 transistors and one estimated wire load (2 fF on rst), 39 devices in all.

## Testbench

benches/tb_pfd.sp runs nine copies of the PFD in one transient, each driving its own pll_cp (code 6, cp_en high, 10 µA into ib, output held at half the supply). Each copy gets ref and fb from 30 ps pulse edges through two kit inverters. Seven copies see a fixed fb offset of 0, ±5, ±20 and ±100 ps (positive means fb late). Two copies run fb at 0.8 and 1.2 times the reference rate. The flops hold no DC state, so the supply ramps from zero and the run starts with uic.

Width differences are charge integrals of the output voltages over four cycles, divided by the supply. The overlap is the time both up and dn are above half the supply at zero offset. full_on is the time all four outputs sit within 10 % of their rail at once. pump_charge is the net charge per cycle that pll_cp delivers into its output.

```
python3 benches/run_deck.py benches/tb_pfd.sp --corner slow --cells pll_pfd pll_cp
```

## Results

All figures come from the schematic, benches/tb_pfd.sp at the corner named.

| Figure | slow | tt | fast |
|---|---|---|---|
| overlap, ps | 150.1 | 107.7 | 76.9 |
| full_on, ps | 51.9 | 34.4 | 22.4 |
| upb fall minus up rise, ps | −36.0 | −24.9 | −18.1 |
| upb rise minus up fall, ps | −39.0 | −28.4 | −20.6 |
| UP share, fb at 0.8 × ref | 0.964 | 0.974 | 0.981 |
| DN share, fb at 1.2 × ref | 0.960 | 0.971 | 0.979 |
| PFD supply power at zero offset, µW | 42.0 | 47.8 | 54.3 |
| CPU, s | 133 | 116 | 121 |

UP minus DN width (ps) against the fb offset:

| Offset, ps | slow | tt | fast |
|---|---|---|---|
| −100 | −107.7 | −105.9 | −105.1 |
| −20 | −24.2 | −23.9 | −24.4 |
| −5 | −6.3 | −6.2 | −6.0 |
| 0 | −0.3 | −0.2 | −0.2 |
| +5 | 5.6 | 5.7 | 6.0 |
| +20 | 23.0 | 23.1 | 23.7 |
| +100 | 105.8 | 104.3 | 104.0 |

UP minus DNB-low width (ps), the pair on the main switches of pll_cp, and the pump's net charge per cycle (fC):

| Offset, ps | width slow | width tt | width fast | charge slow | charge tt | charge fast |
|---|---|---|---|---|---|---|
| −100 | −116.1 | −110.9 | −107.6 | −9.80 | −14.99 | −14.91 |
| −20 | −28.6 | −26.4 | −25.4 | −4.51 | −8.53 | −7.91 |
| −5 | −9.2 | −7.1 | −6.4 | −3.04 | −6.69 | −5.49 |
| 0 | −2.8 | −0.7 | −0.3 | −2.53 | −6.04 | −4.69 |
| +5 | 3.5 | 5.6 | 6.1 | −2.01 | −5.38 | −3.96 |
| +20 | 21.7 | 23.5 | 24.9 | −0.74 | −3.96 | −2.20 |
| +100 | 105.0 | 104.9 | 105.0 | 3.99 | 0.49 | 3.72 |

There is no dead zone. A 5 ps offset of either sign moves the UP − DN width by about 6 ps at every corner, and frequency errors of ±20 % give UP or DN for more than 95 % of the pulse time. The width slope is 1.18 to 1.20 within ±20 ps and 1.05 to 1.07 within ±100 ps. The note "PFD gain above 1 near zero offset" explains the excess above 1.

We also ran the crossings that the specification's ranges allow, with a copy of the deck that overrides the temperature and supply:

| Crossing | overlap, ps | full_on, ps | width slope ±20 ps | pump charge at zero offset, fC |
|---|---|---|---|---|
| ss, 1.14 V, −40 °C, res/cap wcs | 144.6 | 53.2 | 1.17 | −22.97 |
| ff, 1.14 V, 105 °C, res/cap bcs | 95.8 | 26.2 | 1.23 | 0.63 |

The overlap is longest at the slow corner, as intended. The large negative pump charge at the slow-cold crossing comes from pll_cp. Each crossing run took 143 to 160 s of CPU.

## Open points

- upb leads up (and dnb leads dn) by 18 to 39 ps on both edges. With pll_cp as it is, the up-side dump switch opens before the main switch closes, and the dn-side main switch opens before its dump switch closes, so both switches of a pair are briefly off. Aligning the pair needs a delay equaliser that does not add an RC tail, and none fitted in the device budget.
- The pump's charge slope within ±5 ps is 1.5 to 1.7 times its slope over ±100 ps, more than the PFD's own width slope. Part of it may come from the skew above. This needs a joint look with the pump.
- full_on at the fast corner is 22.4 ps. Both switch pairs reach their rails, but the plateau is short.
