# Detector: frequency share at the slow crossings

## Failure

With fb at 1.2 times the reference rate, pll_pfd drove DN for only 0.885 to 0.897 of the pulse time at the four ss crossings at 1.14 V, and for 0.884 at the slow corner. The crossings bench requires 0.9 (FREQUENCY_SHARE in benches/crossings.py).

| Crossing | overlap, ps | full_on, ps | UP share, fb at 0.8 × ref | DN share, fb at 1.2 × ref |
|---|---|---|---|---|
| ss_cold | 314.2 | 222.7 | 0.924 | 0.896 |
| ss_bcs_hot | 359.0 | 256.2 | 0.916 | 0.885 |
| ss_bcs_cold | 312.8 | 221.1 | 0.925 | 0.897 |
| ss_hot_res_bcs | 360.3 | 257.6 | 0.915 | 0.885 |
| slow corner | 361.7 | 259.0 | 0.915 | 0.884 |

The crossings come from `python3 benches/crossings.py --blocks --no-half-rs --late --jobs 2 --crossings ss_cold ss_bcs_hot ss_bcs_cold ss_hot_res_bcs`, the slow corner from `python3 benches/run_deck.py benches/tb_pfd.sp --corner slow --cells pll_pfd pll_cp` (the figures of the note "Phase-frequency detector", which the reduced deck below reproduced), both on the schematic before this change.

## Cause

With fb fast, DN is high for most of each beat. Every reference edge that arrives while DN is high gives an UP pulse as long as the reset loop, and that loop is the lock-point overlap, which was lengthened on purpose to bring the detector and pump's gain at the lock point near I_cp (see the note "Detector and pump gain at the lock point"). The share falls by about 0.011 for 46 ps of overlap, so 0.9 needs the UP pulses to stay below about 300 ps at ss.

At tt the reset loop is the NOR (37 ps), the long-channel inverter (65 ps), the inverter into rst (70 ps), x (35 ps) and q (41 ps). A delay element that tracks process less, such as an rppd and cap_cmim RC, cannot bring the slow corner under 300 ps while tt keeps 249 ps. There both passives are at wcs (1.21 times their typical RC, plus 1.3 % from the resistor's temperature coefficient) and the remaining gates are 1.45 times slower, so even a loop of RC alone would give about 305 ps. A first RC trial (20 µm of rppd, 13.5 fF of cap_cmim, reduced deck) gave 439 ps at tt and was not taken further.

## Fix

The overlap at lock is left as it was, and the UP pulse is shortened only where the frequency detection needs it, when the other output has been high for a long time. rst now has two pull-ups:

- the path at lock, as before: the NOR, the long-channel inverter and MPS2;
- a short path, a NAND2 of rst_nor and arm that drives MPF (2 µm), so rst rises one gate after the NOR.

The long-channel inverter's channels are 0.43 µm instead of 0.5 µm, which makes up for the NAND2's load on the NOR, so the overlap stays where it was.

arm is a minimum NAND of the two q nodes delayed by two long-channel inverters. It rises 376 ps after the first edge at tt, 541 ps at slow and 272 ps at fast, while rst rises 171, 249 and 120 ps after the late edge through the path at lock. The short path therefore only acts when the first edge leads by more than 150 ps at every corner (205 ps at tt), far outside the lock window, and near lock the detector sees the same reset as before. MNS2 is now in series with MNF, so rst still falls when rstb rises, after the q nodes are back.

With fb fast, rst now follows the late q by 112 ps instead of 171 ps at tt, and the UP pulses shrink from 247 to 175 ps at tt and from 359 to 248 ps at slow (reduced deck, see below). The cell grows from 51 to 65 devices.

## Attempts

Every figure is from the schematic. The shares come from benches/tb_pfd.sp at each crossing, run by benches/crossings.py with the attempt in cells/pll_pfd.sch, or with the attempt's netlist in place of the schematic's (`python3 benches/run_deck.py benches/tb_pfd.sp --cells pll_cp pll_bias --include NETLIST` with the crossing's SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_RES and SIGNOFF_CAP, as benches/crossings.py sets them). Figures marked "reduced" come from a copy of tb_pfd.sp with only the zero-offset copy and the two rate copies (not kept). The pfdcp figures come from `signoff sim signoff/pll.toml pfdcp --corner CORNER --samples 0`.

| Attempt | Change | DN share, ss_cold, ss_bcs_hot, ss_bcs_cold, ss_hot_res_bcs | DN share, slow | Static phase error, tt, slow, fast, ps | Kept |
|---|---|---|---|---|---|
| before | | 0.896, 0.885, 0.897, 0.885 | 0.884 | 32.6, 35.1, 37.6 | |
| 1 | reset gate fed by the q nodes, NOR 1 µm | 0.938, 0.922, 0.938, 0.919 | 0.914 | 33.1, 35.7, 37.8 | no |
| 2 | NAND3 behind inverters of its own on q | 0.914, 0.908, 0.915, 0.908 | 0.908 | 33.3, 35.2, 38.0 | no |
| 3 | NAND2 on the NOR output, minimum NAND on q | 0.916, 0.910, 0.916, 0.910 | 0.909 | 32.6, 34.6, 37.2 | yes |

### Attempt 1: reset gate fed by the q nodes

rst was pulled up through two stacks of three 1.5 µm PMOS (arm, qu, qd, with the q inputs swapped between the stacks). To make room on q the NOR's PMOS went from 2 µm to 1 µm and the long-channel inverter from 0.5 µm to 0.32 µm. The UP pulse with fb fast fell to 163 ps at tt, and the overlap stayed at 249, 355 and 177 ps at tt, slow and fast. The detector became more linear near zero offset (width slope within ±20 ps 1.024 against 1.065 at tt). That lowered most lock-point slopes by 2 to 5 % at every corner (11 % at code 0, V_mid, tt) and raised the static phase error to 33.1, 35.7 and 37.8 ps. The narrower NOR is the main cause: the NOR change alone gave a width slope of 1.033 (at 224 ps of overlap).

### Attempt 2: NAND3 behind inverters of its own

The NOR stayed at 2 µm. Each q drove an inverter of its own (0.8 µm/0.4 µm), and a NAND3 of both inverters and arm drove MPF, with a 0.3 µm NAND on q for the age delay. The width slope and the lock-point slopes came back (within 3.2 % at slow, up to +4.4 % at tt and fast at code 0), but the extra 1.8 µm of gate on each q moved upb against up by 0.3 to 0.4 ps, and the static phase error rose to 33.3 ps at tt and 38.0 ps at fast.

### Attempt 3: NAND2 on the NOR output

The short path takes the NOR's output, which the path at lock uses already, so the only gate added on q is the minimum NAND (0.15 µm devices). Skews and the width slope stay within 0.1 ps and 0.002 of the cell before, at tt.

| Figure | tt before | tt | slow before | slow | fast before | fast |
|---|---|---|---|---|---|---|
| overlap, ps (tb_pfd) | 249.0 | 249.4 | 361.7 | 360.9 | 175.4 | 175.8 |
| full_on, ps | 170.8 | 171.3 | 259.0 | 258.2 | 117.2 | 117.5 |
| UP share, fb at 0.8 × ref | 0.938 | 0.955 | 0.915 | 0.938 | 0.955 | 0.966 |
| DN share, fb at 1.2 × ref | 0.933 | 0.950 | 0.884 | 0.909 | 0.951 | 0.963 |
| upb fall minus up rise, ps | −4.2 | −4.1 | −7.4 | −7.2 | −3.0 | −2.9 |
| static phase error, ps (pfdcp) | 32.61 | 32.57 | 35.10 | 34.58 | 37.55 | 37.23 |
| spur, dBc | −81.04 | −81.04 | −71.46 | −71.39 | −83.76 | −84.02 |
| overlap, ps (pfdcp) | 245.9 | 246.2 | 357.2 | 356.5 | 173.9 | 174.4 |

Lock-point slopes, divided by I_cp (pfdcp):

| Code, level | tt before | tt | slow before | slow | fast before | fast |
|---|---|---|---|---|---|---|
| 0, V_mid − 0.15 V | 0.949 | 0.973 | 0.995 | 0.977 | 0.969 | 1.007 |
| 0, V_mid | 1.074 | 1.053 | 0.995 | 0.987 | 0.982 | 1.039 |
| 0, V_mid + 0.15 V | 1.022 | 0.970 | 0.933 | 0.941 | 0.969 | 0.946 |
| 31, V_mid − 0.15 V | 0.997 | 1.009 | 0.907 | 0.915 | 1.006 | 1.005 |
| 31, V_mid | 1.007 | 1.016 | 0.975 | 0.973 | 1.045 | 1.044 |
| 31, V_mid + 0.15 V | 0.968 | 0.972 | 0.929 | 0.925 | 0.963 | 0.964 |

At code 31 every slope is within 1.2 % of the cell before, and at slow every slope is within 2 %. At code 0 at tt and fast three figures move by 3.9 to 5.7 %, and the mean of the three levels by −1.7 % at tt and +2.4 % at fast. These figures are the least certain ones of the bench, since the pump's current at code 0 is only 25 µA. To see how far they move for a change that does nothing to the reset, we ran pfdcp on the cell before with the minimum NAND alone added on the q nodes. The code 0 slopes then moved by −5.7 to +6.6 % at tt and by −2.4 to +3.0 % at fast, and one code 31 slope by 3.4 %.

Attempt 3 passes tb_pfd's judge at all eight crossings (`python3 benches/crossings.py --blocks --no-half-rs --late --jobs 2`) and the three corners (`python3 benches/run_deck.py benches/tb_pfd.sp --corner CORNER --cells pll_pfd pll_cp`):

| Crossing or corner | overlap, ps | full_on, ps | UP share | DN share |
|---|---|---|---|---|
| ss_cold | 319.9 | 228.3 | 0.942 | 0.916 |
| ff_hot_low | 240.8 | 166.0 | 0.957 | 0.953 |
| ss_bcs_hot | 358.1 | 255.4 | 0.939 | 0.910 |
| ss_bcs_cold | 318.5 | 226.6 | 0.942 | 0.916 |
| ff_wcs_cold | 177.2 | 118.8 | 0.966 | 0.963 |
| ff_wcs_hot | 208.8 | 142.8 | 0.963 | 0.960 |
| ss_hot_res_bcs | 359.5 | 256.7 | 0.938 | 0.910 |
| ff_cold_res_wcs | 176.5 | 118.2 | 0.966 | 0.963 |
| tt corner | 249.4 | 171.3 | 0.955 | 0.950 |
| slow corner | 360.9 | 258.2 | 0.938 | 0.909 |
| fast corner | 175.8 | 117.5 | 0.966 | 0.963 |

The overlap at lock is unchanged at tt, slow and fast within 1 ps. At the two cold ss crossings it is 5.7 ps longer than before (319.9 and 318.5 ps) and stays inside the 310 to 360 ps that the static phase budget assumes at ss.
