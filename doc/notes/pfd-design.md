# Phase-frequency detector

pll_pfd is a tri-state PFD built from two TSPC flops with D tied high. Each flop has a precharged node x (MP1, MP2, MN1) and a dynamic stage q (MP3, MN2, MN3) that falls on the rising clock edge. A reset NOR of the two q nodes, which is the AND of UP and DN, pulls x low in both flops, and x clears q. After reset, x stays low until the clock input falls again, so the flop cannot fire twice on one edge. The NOR has two PMOS stacks with their inputs swapped, so both q nodes see the same load. Its PMOS width is the delay element of the reset path and sets the UP/DN overlap: 2 µm gives 151 ps at the slow corner with pll_cp as the load.

Each q drives two inverters of its own. One feeds up through a taper of three stages, the other feeds upb through two, so upb leads up by one stage. A weak cross-coupled pair between up and upb (and between dn and dnb) holds the leading output back until the other one moves, which cuts the lead from 25 to 31 ps to 18 to 25 ps at tt. The output stages are 4 µm/2 µm, so they drive the pump's wider switch drivers within about 40 ps (see the note "Detector and pump gain at the lock point").

| Port | Dir | Meaning |
|---|---|---|
| vdd, vss | inout | 1.2 V supply |
| ref | in | reference, rising edge active, loads the driver with the gates of MN2 (3 µm) and MP2 (0.3 µm) |
| fb | in | feedback from the divider, same load as ref |
| up, upb | out | UP and its complement, 1.2 V CMOS |
| dn, dnb | out | DN and its complement |

The cell has 46 transistors and one estimated wire load (2 fF on rst), 47 devices in all.

## Testbenches

benches/tb_pfd.sp runs nine copies of the PFD in one transient, each driving its own pll_cp (code 6, cp_en high, its bias input fed from vdd through a kit resistor, output held at half the supply). Each copy gets ref and fb from 30 ps pulse edges through two kit inverters. Seven copies see a fixed fb offset of 0, ±5, ±20 and ±100 ps (positive means fb late). Two copies run fb at 0.8 and 1.2 times the reference rate. The run starts from the operating point with the flops' dynamic nodes set idle (see the note "Detector and pump benches: charge measured during start-up").

Width differences are integrals of the output voltages over four cycles, divided by the supply. The overlap is the time both up and dn are above half the supply at zero offset. full_on is the time all four outputs sit within 10 % of their rail at once. pump_charge is the net charge per cycle that pll_cp delivers into its output, and pump_settle its change from the first two of the four cycles to the last two.

```
python3 benches/run_deck.py benches/tb_pfd.sp --corner slow --cells pll_pfd pll_cp
```

The detector's gain with the pump and filter as its load, and its static phase error, come from the sign-off bench pfdcp (benches/pfdcp.py), which the note on the charge pump describes.

## Results

All figures come from the schematic, benches/tb_pfd.sp at the corner named. Each run takes about two minutes of CPU.

| Figure | slow | tt | fast |
|---|---|---|---|
| overlap, ps | 155.0 | 110.2 | 78.9 |
| full_on, ps | 23.1 | 13.0 | 6.6 |
| upb fall minus up rise, ps | −32.4 | −23.0 | −16.5 |
| upb rise minus up fall, ps | −44.4 | −31.9 | −23.7 |
| UP share, fb at 0.8 × ref | 0.962 | 0.973 | 0.981 |
| DN share, fb at 1.2 × ref | 0.957 | 0.969 | 0.978 |
| PFD supply power at zero offset, µW | 61.6 | 70.1 | 79.7 |

UP minus DN width (ps) and the pump's net charge per cycle (fC) against the fb offset:

| Offset, ps | width slow | width tt | width fast | charge slow | charge tt | charge fast |
|---|---|---|---|---|---|---|
| −100 | −109.3 | −107.7 | −106.9 | −5.63 | −7.17 | −9.02 |
| −20 | −23.6 | −24.0 | −25.1 | −1.41 | −1.98 | −2.82 |
| −5 | −4.8 | −5.1 | −5.5 | −0.39 | −0.68 | −1.36 |
| 0 | 1.7 | 1.3 | 0.9 | −0.04 | −0.29 | −0.88 |
| +5 | 8.1 | 7.7 | 7.4 | 0.33 | 0.10 | −0.26 |
| +20 | 26.6 | 26.4 | 26.7 | 1.43 | 1.56 | 2.04 |
| +100 | 111.6 | 109.0 | 107.9 | 5.72 | 6.71 | 8.16 |

The two windows of pump_settle agree within 0.003 fC at every offset and corner. There is no dead zone: 5 ps of either sign moves the width difference by 5 to 8 ps. Frequency errors of ±20 % give UP or DN for more than 95 % of the pulse time. The width slope is 1.26 to 1.30 within ±20 ps and about 1.08 within ±100 ps; the note "PFD gain above 1 near zero offset" explains the excess.

The first landing's figures of −6.0 fC (tt) and −23 fC (ss, 1.14 V, −40 °C) at zero offset came from a run that started with uic and measured the pump while it was still starting up.

## Open points

- upb still leads up (and dnb leads dn) by 18 to 44 ps over the corners. pll_cp compensates part of it in its drivers. A delay equaliser in the complementary path (a transmission gate) aligned the edges within 10 ps in trials, but narrowed the late pulse of the complementary output so much that the gain at the lock point rose to 2 to 4.
- full_on is 13 ps at tt and 6.6 ps at fast, against 34 and 22 ps before, because the outputs now drive the pump's larger driver inputs and the keepers. The switch gates themselves are set by the pump's drivers, which swing them in 22 to 40 ps at tt.
