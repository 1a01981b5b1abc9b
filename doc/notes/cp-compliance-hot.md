# pll_cp: UP compliance at ss, 105 °C, 1.14 V with the fast resistors

## Failure

At ss, 105 °C and 1.14 V with res bcs (the crossings ss_bcs_hot and ss_hot_res_bcs, cap bcs and typ) the UP current at code 31 fell by 7.62 % between V_mid and vdd − 0.35 V. The budget in the PLL architecture, Budgets (control voltage table) is 5 %. The DN current moved by 4.53 % at the same point. Both figures are from benches/tb_cp.sp on the schematic, run by `python3 benches/crossings.py --blocks --no-half-rs --late`.

pll_bias gives 15.9 µA there, so the pump carries 267 µA at code 31, 1.5 times its design current, with 0.35 V between vdd and out at the top of the range.

## Cause

We held out at the three levels in a scratch copy of tb_cp and read the UP devices' operating points at code 31 at this crossing (schematic). Vdsat is the model's own saturation voltage.

| out | I_up, µA | M24 Vds (Vdsat) | M25 Vds | M26 Vds |
|---|---|---|---|---|
| 0.35 V | 271.3 | 0.225 V (0.244 V) | 0.077 V | 0.488 V |
| 0.57 V (V_mid) | 267.4 | 0.209 V (0.244 V) | 0.065 V | 0.296 V |
| 0.79 V | 245.9 | 0.159 V (0.244 V) | 0.040 V | 0.151 V |

The reference M18 sits at 0.272 V with the same gate voltage, so M24 was below its saturation voltage even at V_mid and fell further as out rose.

- The cascode M25 is in triode at every level. Its gate (vcp) is at 0.29 V, so it drops only 40 to 80 mV and neither shields M24 nor takes headroom from it. Lowering vcp would gain at most a few tens of millivolts.
- The switch M26 takes 0.15 V of the 0.35 V at the top. Below the top its gate is at 0 V and it works in saturation, so its Vgs sets xu (0.87 V at V_mid) and with it the headroom of the source stack at V_mid as well.
- M24 (80u/0.5u) needs 0.24 V at 270 µA, ss and 105 °C, and the stack left it 0.16 V at the top.

The two levers are therefore the width of the UP switch pair and the saturation voltage of the UP source. The source can only be widened together with its reference M18 and the DN copy M20, and M32 has to follow to keep 1/8 of the current in the vcn diode.

## Sensitivity at the crossing

Scratch copies of the netlist at ss_bcs_hot, UP compliance at code 31, tb_cp (schematic). The source width applies to M18, M20 and M24 (0.5 µm channels unless stated), M32 is one eighth of it, and the switch width applies to M26 and M27.

| Source | Switch 8u | Switch 10u | Switch 12u | Switch 16u |
|---|---|---|---|---|
| 80u | 7.62 % | | 4.94 % | 3.75 % |
| 120u | 6.10 % | | 3.72 % | 2.80 % |
| 160u | 5.19 % | 3.87 % | 3.12 % | 2.37 % |
| 200u | 4.61 % | 3.43 % | | |
| 240u | 4.21 % | | | |
| 280u | 3.92 % | | | |
| 320u | 3.70 % | | | |

Shorter source channels bought little (160u/0.35u 4.81 %, 240u/0.4u 4.11 %). Doubling the DN switch pair as well (16u UP, 8u DN, to keep the two switches' gate feedthrough in proportion) put the static phase error at 58.6 ps at tt, at code 0 at the bottom of the window, because the DN switch's gate is pulled down by the 1 µm M48. That variant was dropped without a schematic attempt.

## Attempt 1: wider UP switches and source

M26 and M27 went from 8u to 12u, M18, M20 and M24 from 80u to 120u and M32 from 10u to 15u. At the crossing and the top of the range the switch then dropped 0.114 V, M24 had 0.184 V against a Vdsat of 0.216 V, and xu at V_mid fell to 0.81 V.

tb_cp met the budget at every corner and crossing, with UP 3.72 % and DN 4.54 % at ss_bcs_hot (`python3 benches/crossings.py --blocks --no-half-rs --late`, schematic). The pump's supply current did not change.

`signoff sim signoff/pll.toml pfdcp --corner tt` gave a static phase error of 34.19 ps nominal (33.0 ps before) and a spur of −74.72 dBc (−81.0 dBc before). The ten mismatch samples, however, reached 49.63 ps (sample 10) where the same samples had given at most 41.1 ps. We reran sample 10 with benches/pfdcp.py on copies of that netlist (the kit's mismatch sections, seed 10, tt).

| Pump in sample 10 | Static phase error |
|---|---|
| as before | 39.36 ps |
| 120u source only | 39.08 ps |
| 12u switches only | 49.99 ps |
| attempt 1 | 49.63 ps |

The wider switches cause the whole increase, while the wider source costs nothing. We did not separate the mechanism further. The likeliest is that the larger gates load the NAND and NOR drivers more, so the drivers' own mismatch skews the steering of each pair further, and the kick on xu grows with the gate capacitance. With the slow corner's samples already at 47.8 ps against 60 ps, attempt 1 was not kept.

## Attempt 2: wider UP source, switches unchanged

M18, M20 and M24 are 240u/0.5u and M32 is 30u/0.5u, and the switches stay at 8u. At the crossing the UP source's Vsg falls from 0.596 V to 0.476 V and its Vdsat from 0.244 V to 0.182 V. At the top of the range M24 has 0.150 V, so it stays close to its knee, and I_up at code 31 is 274.9 µA at V_mid.

tb_cp, schematic, run one case at a time from copies of the deck with the corner set as benches/crossings.py sets it. "slow −40 °C" and "fast 105 °C" are the two extra cases of the pump's design note.

| Case | UP, codes 0, 9, 31, % | DN, codes 0, 9, 31, % | Mismatch, worst code, % | UP at code 31 before, % |
|---|---|---|---|---|
| tt | 0.17, 0.26, 1.01 | 2.84, 1.50, 1.35 | 4.77 | 1.41 |
| slow | 0.16, 0.32, 2.30 | 2.17, 1.24, 3.75 | 3.81 | 4.18 |
| fast | 0.23, 0.33, 0.61 | 3.33, 1.72, 1.09 | 5.73 | 0.70 |
| ss_cold | 0.14, 0.19, 0.42 | 3.04, 1.14, 0.53 | 2.92 | 0.52 |
| ff_hot_low | 0.17, 0.34, 2.00 | 2.06, 1.48, 4.82 | 6.19 | 3.48 |
| ss_bcs_hot | 0.17, 0.56, 4.21 | 1.79, 1.34, 4.55 | 4.29 | 7.62 |
| ss_bcs_cold | 0.15, 0.20, 0.61 | 2.64, 0.99, 0.52 | 2.44 | 0.75 |
| ff_wcs_cold | 0.21, 0.30, 0.46 | 4.06, 2.02, 1.21 | 7.27 | 0.53 |
| ff_wcs_hot | 0.19, 0.34, 1.55 | 2.67, 1.87, 4.45 | 7.25 | 2.46 |
| ss_hot_res_bcs | 0.17, 0.56, 4.21 | 1.79, 1.34, 4.55 | 4.29 | 7.62 |
| ff_cold_res_wcs | 0.21, 0.30, 0.46 | 4.06, 2.02, 1.21 | 7.27 | 0.53 |
| slow −40 °C | 0.14, 0.18, 0.33 | 3.43, 1.30, 0.58 | 3.41 | 0.40 |
| fast 105 °C | 0.18, 0.43, 2.65 | 1.92, 1.56, 5.46 | 5.60 | 4.89 |

`python3 benches/crossings.py --blocks --no-half-rs --late` passes the pump at all eight crossings, at worst 4.82 % (DN, ff_hot_low) and 7.27 % of mismatch (ff_wcs_cold and ff_cold_res_wcs). The pump's supply current between pulses at code 9 is 473 µA at tt, 518 µA at slow and 454 µA at fast (472, 516 and 453 µA before).

Note that the bench's last point below vdd − 0.35 V is 5 mV short of it, because in floating point vdd − 0.35 falls just below a point of its sweep. The operating point at 0.785 V gives the bench's 4.21 %, and at exactly 0.79 V it gives 4.46 %.

`signoff sim signoff/pll.toml pfdcp --corner C` on the schematic, nominal and, at tt and slow, with the ten mismatch samples:

| Figure | tt | slow | fast |
|---|---|---|---|
| static phase error, nominal, ps | 32.61 (33.0) | 35.10 (35.4) | 37.55 (37.4) |
| static phase error, worst of ten mismatch samples, ps | 39.18 (41.1) | 47.01 (47.8) | not run (44.7) |
| reference spur, nominal, dBc | −80.98 (−81.0) | −71.39 (−70.5) | −83.76 (−83.8) |
| reference spur, worst of ten mismatch samples, dBc | −76.92 (−77.2) | −67.57 (−67.1) | not run (−82.0) |
| UP/DN mismatch over the lock window, worst code, % | 4.78 (4.76) | 3.82 (3.90) | 5.75 (5.59) |

The figures in parentheses are those of the pump's design note and the CI run before the change. The fast corner's mismatch samples were not rerun.

After a code step from 0 to 31 the UP current is within 1 % of its final value in 15.5 ns at tt and 23.5 ns at ss, 1.14 V, −40 °C (17.7 and 23.1 ns before). From 31 to 0 it takes 39.4 and 47.9 ns (9.0 and 14.2 ns before), because the larger gate capacitance on vbp discharges through the diode M18 at the lower current. Both are far inside the close step that follows the trim. These come from a scratch deck with the code bits stepped and out held at V_mid (schematic).

The fault patches tests/faults/cp_ib_diode_four_fingers.patch and tests/faults/cp_dn_source_five_fingers.patch still apply to the schematic unchanged. In tb_cp at tt the first roughly halves the pump current (97.3 µA against 186.4 µA at code 31) and the second leaves DN at 0.64 to 0.67 of UP.

## Open points

- DN at fast 105 °C (ff, 1.14 V, 105 °C, res and cap bcs) still moves by 5.46 % at code 31, as before (5.44 %). That case is not one of the crossings. Its lever is the DN switch pair, which moves the lock point at code 0 through its gate drive, so it needs the DN drivers retimed with it.
- The UP source and its copies now hold 3 × 120 µm² of gate area, and vbp carries about three times its former capacitance. The start-up from a supply ramp was not rerun.
