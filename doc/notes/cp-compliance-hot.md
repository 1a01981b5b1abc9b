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

## DN compliance at ff, 105 °C, 1.14 V with the fast resistors and capacitors

### Failure

With the UP source widened, the DN current at code 31 still moved by 5.46 % between 0.35 V and V_mid at ff, 105 °C and 1.14 V with res, cap and hbt bcs ("fast 105 °C" in the pump's design note). pll_bias gives 16.2 µA there and the pump carries 300 µA at code 31. The case is not one of the crossings, so we ran tb_cp the way benches/crossings.py runs a deck, with SIGNOFF_PROCESS=ff, SIGNOFF_VDD=1.14, SIGNOFF_TEMP=105 and SIGNOFF_RES, SIGNOFF_CAP and SIGNOFF_HBT at bcs. Every figure in this part is from the schematic.

### Cause

DN alone at code 31, out held at three levels (a scratch copy of tb_cp, schematic, before the fix). vbn is 0.343 V, vcn 0.776 V, and the model's saturation voltage of M28 is 0.21 V.

| out | I_dn, µA | d1 (M28 Vds) | M29 Vds | M30 Vds |
|---|---|---|---|---|
| 0.35 V | 283.4 | 0.226 V | 0.027 V | 0.097 V |
| 0.57 V (V_mid) | 299.8 | 0.313 V | 0.058 V | 0.199 V |
| 0.79 V | 303.0 | 0.333 V | 0.078 V | 0.379 V |

- The cascode M29 is in triode at every level (its Vdsat is 0.20 to 0.26 V), so d1 follows out at about 0.4 V/V and M28 sees 87 mV less drain at 0.35 V than at V_mid.
- M28 stays above its saturation voltage, yet its current rises by 1.1 % over the 20 mV of drain between V_mid and the top. Most of the 5.5 % is therefore the drain's pull on the 0.5 µm channel, not triode. With 0.34 V of gate M28 works in moderate inversion, where a threshold shift weighs more than in strong inversion.
- A lower vcn would put M29 into saturation and hold d1, but it takes the few kT/q of margin that the DN sources have at code 0 (see the note "pll_cp: DN compliance and the cascode bias").

### Sensitivity at the case

Scratch copies of the netlist, tb_cp (schematic). The first column is the DN compliance at code 31 at the case, the second the worst DN compliance at code 0 over ss_cold, ss_bcs_cold, fast and ff_wcs_cold. A DN source size applies to M22 and M28, with M34 at 1/8 and M58 at 1.25 times of it, all at the same length and in fingers of 5 µm.

| Change | Code 31 at the case, % | Code 0, worst, % |
|---|---|---|
| none (40u/0.5u) | 5.46 | 4.06 |
| DN source 80u/0.5u | 6.00 | |
| DN source 120u/0.5u | 6.52 | |
| DN source 40u/0.75u | 4.93 | 4.18 |
| DN source 40u/1u | 5.11 | 4.40 |
| DN source 80u/1u | 4.38 | 3.82 |
| DN source 80u/1.25u | 4.14 | 3.91 |
| DN source 120u/1.5u | 3.90 | 3.74 |
| DN source 160u/2u | 3.61 | 3.69 |
| M59 1.5u | 4.18 | 6.91 |
| M59 2u | 3.45 | 9.65 |
| M33 10u | 5.35 | 5.23 |
| M32 15u (1/16 of the current) | 3.35 | 13.45 |
| M23 and M29 80u | 5.78 | 2.45 |
| M23 and M29 120u, M59 2u | 3.75 | 3.38 |

A wider source at 0.5 µm is worse, because its lower gate voltage moves it further into moderate inversion. A longer one at the same W/L is better. Every change to the vcn bias that helps code 31 costs code 0, as the first vcn bias did.

### Attempt 1: wider DN cascodes and M59

M23 and M29 went from 40u to 120u/0.2u and M59 from 1u to 2u/1u. The wider cascodes raise d1 at code 0, which lets the wider M59 lower vcn for code 31. tb_cp gave 3.75 % at code 31 at the case and at most 3.38 % at code 0 over the cold and fast cases. benches/pfdcp.py at tt on a copy of that netlist (schematic), however, gave a static phase error of 53.2 ps (32.6 ps before), at code 0 and the bottom of the lock window. M29's drain adds three times its capacitance to xd, whose recovery after the DN switch's gate edge sets the lock point at code 0 (see the note "Detector and pump gain at the lock point"). With M23 and M29 at 80u, M59 at 1.5u and the source at 80u/1u it was still 40.1 ps. Attempt 1 was not kept.

### Attempt 2: longer DN mirror

M22 and M28 are 80u/1.25u with eight fingers of 10 µm, M34 is 10u/1.25u and M58 100u/1.25u, so vbn keeps its ratios. vcn, the cascodes and the switches are unchanged. Each source has five times its former gate area (100 µm²), which lowers its flicker noise as well.

tb_cp passed at the case with 4.12 % at code 31 and at all eight crossings, at worst 4.19 % (UP, ss_bcs_hot). `signoff sim signoff/pll.toml pfdcp --corner tt,slow,fast --samples 0 -j 2` then gave 30.21, 38.01 and 35.60 ps of static phase error (32.61, 35.10 and 37.55 ps before), all at code 0. The longer sources raised I_dn against I_up by 0.8 to 0.9 % at code 0, and that surplus of DN charge moved every lock point at code 0 later by 2 to 3 ps. At tt and fast it centred the lock window, but at slow it pushed the top end out from 35.1 to 38.0 ps. Attempt 2 was not kept.

### Attempt 3: attempt 2 with a narrower M21

The DN copy's cascode M21 is 55u/0.2u instead of 80u. Its larger Vsg lowers the Vsd of M20, which copies the reference for DN, from 0.158 V to 0.134 V at tt and code 0, and so trims I_dn at every code. We chose the width from tb_cp's I_dn/I_up at code 0 (5.07 % with attempt 2, 4.20 % before, 4.36 % now at tt) and one run of benches/pfdcp.py at 50u on a copy of the netlist, which gave 33.2 ps at tt and 33.3 ps at slow. M21 acts alike at the three corners, while M23 or M59 would have trimmed slow less than tt.

At the case and code 31 the drain of M28 still moves from 0.313 V to 0.225 V as out goes from V_mid to 0.35 V, but the current now falls by 4.10 % (299.0 to 286.7 µA) and rises by 0.75 % at the top. A scratch copy of tb_cp with all 32 codes at the case gives at most 4.10 % for DN and 2.64 % for UP, both at code 31, and DN is least near code 6 (1.04 %) and grows from there to code 31.

tb_cp, schematic, each case run as benches/crossings.py runs a deck. "slow −40 °C" and "fast 105 °C" are the two extra cases of the pump's design note, and the last is the case of this part.

| Case | UP, codes 0, 9, 31, % | DN, codes 0, 9, 31, % | Mismatch, worst code, % | DN at code 31 before, % |
|---|---|---|---|---|
| tt | 0.20, 0.26, 0.95 | 2.58, 1.11, 0.99 | 4.88 | 1.35 |
| slow | 0.18, 0.31, 2.30 | 1.88, 0.89, 2.74 | 3.82 | 3.75 |
| fast | 0.26, 0.35, 0.58 | 3.06, 1.29, 0.82 | 5.80 | 1.09 |
| ss_cold | 0.16, 0.19, 0.40 | 3.05, 0.95, 0.40 | 3.90 | 0.53 |
| ff_hot_low | 0.19, 0.34, 1.97 | 1.66, 1.05, 3.51 | 7.23 | 4.82 |
| ss_bcs_hot | 0.19, 0.54, 4.20 | 1.45, 0.96, 3.71 | 2.88 | 4.55 |
| ss_bcs_cold | 0.16, 0.20, 0.57 | 2.61, 0.80, 0.39 | 3.16 | 0.52 |
| ff_wcs_cold | 0.24, 0.32, 0.45 | 3.89, 1.57, 0.91 | 7.85 | 1.21 |
| ff_wcs_hot | 0.22, 0.34, 1.49 | 2.17, 1.32, 3.18 | 8.46 | 4.45 |
| ss_hot_res_bcs | 0.19, 0.54, 4.20 | 1.45, 0.96, 3.71 | 2.88 | 4.55 |
| ff_cold_res_wcs | 0.24, 0.32, 0.45 | 3.89, 1.57, 0.91 | 7.85 | 1.21 |
| slow −40 °C | 0.16, 0.19, 0.32 | 3.46, 1.12, 0.43 | 4.64 | 0.58 |
| fast 105 °C | 0.20, 0.42, 2.64 | 1.49, 1.11, 4.10 | 6.24 | 5.46 |

`python3 benches/crossings.py --blocks --no-half-rs --late --jobs 2` passes the pump at all eight crossings, at worst 4.20 % (UP, ss_bcs_hot) and 8.46 % of mismatch (ff_wcs_hot). The detector fails there at ss_cold, ss_bcs_hot, ss_bcs_cold and ss_hot_res_bcs with 0.88 to 0.90 of the time on the right side at 1.2 times the rate, exactly as it does with the pump before this change. The pump's supply current between pulses at code 9 is 467 µA at tt, 515 µA at slow and 446 µA at fast (473, 518 and 454 µA before).

`signoff sim signoff/pll.toml pfdcp --corner tt,slow,fast --samples 0 -j 2` and, at slow, `signoff sim signoff/pll.toml pfdcp --corner slow -j 2` with the ten mismatch samples, all on the schematic. The figures in parentheses are those before this change.

| Figure | tt | slow | fast |
|---|---|---|---|
| static phase error, nominal, ps | 32.48 (32.61) | 34.91 (35.10) | 37.17 (37.55) |
| lock points at code 0, window bottom, middle, top, ps | −32.5, −8.2, 26.8 | −28.3, 2.1, 34.9 | −37.2, −20.9, 17.0 |
| lock points at code 31, ps | 1.2, 6.1, 12.4 | 0.3, 12.4, 24.3 | −1.3, 3.6, 9.0 |
| slope at the lock point over I_cp, codes 0 and 31 | 0.95 to 1.07, 0.97 to 1.01 | 0.93 to 1.00, 0.91 to 0.98 | 0.96 to 0.99, 0.97 to 1.05 |
| reference spur, nominal, dBc | −81.59 (−81.04) | −70.98 (−71.39) | −83.78 (−83.76) |
| UP/DN mismatch over the lock window, worst code, % | 4.89 (4.78) | 3.83 (3.82) | 5.81 (5.75) |
| static phase error, worst of the mismatch samples, ps | not run | 45.25 (47.01), nine of ten | not run |
| reference spur, worst of the mismatch samples, dBc | not run | −66.69 (−67.57), nine of ten | not run |

Sample 9 at slow gives no figure. At code 31 and V_mid + 0.15 V its lock point lies at about +29 ps, just beyond the last of the bench's end offsets (+28.4 ps with the path skew), so the bench runs a bracket around it. The bracket's middle offset lands at +29.2 ps, 0.8 ps from the earlier one. The local slope that sets the windows' allowance is then taken over those two points alone, and it shrinks the allowance from about 0.06 fC to 0.016 fC. The two windows at +29.2 ps differ by 0.059 fC, about 0.3 ps of charge at this code, so the run stops. We left the bench's rule as it is. A bracket that leaves out offsets within 2 ps of one already run avoids the collapse, but that changes the sign-off bench for every block it serves. With that change in a scratch copy of benches/pfdcp.py, run on sample 9's own header and netlist from the signoff run, sample 9 gives 41.42 ps (code 0, top of the window), a spur of −71.35 dBc and a lock point of +29.3 ps at code 31 and V_mid + 0.15 V.

After a code step from 0 to 31, with out held at V_mid, the DN current is within 1 % of its final value in 15.1 ns at tt and 15.4 ns at ss, 1.14 V, −40 °C (9.1 and 20.3 ns before). From 31 to 0 it takes 76.9 and 78.7 ns (59.9 ns at both before), because vbn now carries the gate of the longer mirror. UP takes at most 46.4 ns. Every step stays far inside the close step of 1.64 µs. These come from a scratch copy of tb_cp with the code bits stepped (schematic).

The pump's current noise with both switches on, at tt, code 8 and out at 0.6 V (block_noise's pump run on copies of the netlist, schematic) falls from 4.73e-21 to 2.54e-21 A²/Hz at 10 kHz and from 5.51e-22 to 3.32e-22 A²/Hz at 100 kHz. The white floor at 10 MHz stays at 8.9e-23 A²/Hz.

The fault patch tests/faults/cp_ib_diode_four_fingers.patch applies unchanged. In tests/faults/cp_dn_source_five_fingers.patch only M28's line and the widths in its description follow the new source, which is still drawn with five of its reference's eight fingers. In tb_cp at tt (scratch copies of the netlist) the first fault gives 97.3 µA of I_up at code 31 against 186.4 µA, and the second leaves I_dn at 0.63 of I_up (118.2 against 186.4 µA).

## Open points

- The UP source and its copies now hold 3 × 120 µm² of gate area, and vbp carries about three times its former capacitance. The DN mirror on vbn now holds 337 µm² (67.5 µm² before). The start-up from a supply ramp was not rerun for either.
- Mismatch sample 9 at slow gives no static phase error (see attempt 3), so the sampled row is measured on nine of ten samples. The samples at tt and fast were not rerun.
- The I_dn surplus over I_up at code 0 (about 4 % at tt) offsets part of the charge injection and centres the lock window there. The design relies on it, and M21 trims it.
