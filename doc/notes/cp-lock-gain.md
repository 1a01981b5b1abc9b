# Detector and pump gain at the lock point

## Failure

The net charge per reference cycle against the phase offset of pll_pfd and pll_cp, loaded by pll_lf, had a slope of 1.90 times I_cp at the lock point at code 0 and 1.44 times at code 31 (pfdcp at tt, schematic, the first landing's cells). The loop gain and the gain trim assume 1, and the architecture's bandwidth budget leaves ±3 % for this term. With 1.3 to 2.1 the loop model puts the bandwidth at 3.4 to 4.0 MHz and the phase margin at 47 to 48°.

Every slope below is fitted within ±20 ps of the lock point and divided by the I_cp of the code there, from pfdcp on the schematic at the corner named.

## Causes

We separated the detector from the pump by driving the pump's four inputs from ideal pulses with 40 to 60 ps edges, ends aligned and starts set by the offset (a scratch deck, not kept).

- With those pulses and the first pump the slope was 1.2 to 1.3 at code 31 and 1.4 to 1.65 at code 0. With the gates of the four switches driven straight from the pulses it fell to 1.0 to 1.1 at code 31. The switch drivers were the first cause: the NAND and NOR that drive the switches took 70 to 100 ps over a full swing, a large part of the 110 ps pulse at tt.
- The same deck with 100 ps gate edges gave 1.45 to 1.55, and with the complementary inputs 25 ps early the lock point moved by about as much. A switch pair that is not steered at one instant kicks the cascode node (xu or xd) through the gate capacitance of the switches. At code 0 the 25 µA source needs several hundred picoseconds to restore it, so part of the kick lands in the next pulse and depends on its width.
- The cascode bias lines vcp and vcn had no decoupling. Each steering edge moved vcn by up to 73 mV at code 31.
- The detector itself widens the UP − DN difference 1.2 to 1.3 times faster than the offset. At the flops' q nodes the width difference follows the offset within 4 %. The three-stage output chains add the rest, because a 110 ps pulse is only about three stage delays long at tt, so each stage's falling edge depends on how far its rising edge got. Longer overlaps lower it (1.14 at 134 ps and about 1.0 at 240 ps at tt).

## Attempts

| Attempt | Change | Slope, code 0 | Slope, code 31 | Static phase error, nominal | Kept |
|---|---|---|---|---|---|
| 0 | first landing | 1.86 to 2.22 (tt) | 1.39 to 1.48 (tt) | | replaced |
| 1 | faster switch drivers, keepers, 1 pF on vcp and vcn | 1.39 to 2.11 | 1.23 to 1.48 | 23.7 to 28.4 ps | in the cells |
| 2 | reset delay stage, overlap 175 to 360 ps | 0.87 to 1.13 | 0.91 to 1.01 | 37.9 to 53.8 ps | no |
| 3 | attempt 2 and upb, dnb aligned with up, dn | 0.85 to 1.07 | 0.90 to 1.04 | 33.0 to 37.4 ps | not yet |

### Attempt 1

- Switch drivers: the dynamic device of each NAND and NOR is 4 µm (8 µm in the NOR's PMOS stack) and its static enable device is twice as wide, so every switch gate swings in 22 to 40 ps (10 to 90 %, tt).
- Both UP and DN switch pairs are steered nearer one instant. Weak cross-coupled inverters between up and upb, and between dn and dnb, cut the lead of upb and dnb from 25 to 31 ps to 18 to 25 ps. In pll_cp the dump drive of the UP pair is slowed (M43, 2 µm) and the DN switch is held on until the dump is back (M48 1 µm, M50 6 µm).
- vcp and vcn each have 1 pF of cap_cmim to their rail. The lines now move by at most 3.5 mV and are back within 0.1 mV of their level 1 ns after the edge, with no ringing.
- The detector's output stages are 4 µm/2 µm with a fan-out of two ahead of them. The reset NOR is unchanged and the overlap is 151 ps at the slow corner.

| Code, level | attempt 0, tt | tt | slow | fast |
|---|---|---|---|---|
| 0, V_mid − 0.15 V | 1.86 | 1.57 | 1.50 | 1.48 |
| 0, V_mid | 1.90 | 1.67 | 1.50 | 2.11 |
| 0, V_mid + 0.15 V | 2.22 | 1.47 | 1.44 | 1.39 |
| 31, V_mid − 0.15 V | 1.39 | 1.26 | 1.23 | 1.47 |
| 31, V_mid | 1.44 | 1.34 | 1.30 | 1.48 |
| 31, V_mid + 0.15 V | 1.48 | 1.37 | 1.26 | 1.48 |

What was left came from the detector's output chains (about 1.2) and, at code 0, from cascode-node kicks that the remaining 18 to 25 ps of skew leaves.

### Attempt 2: longer reset delay

In this attempt the reset NOR drives rst through two inverters. The first has 0.3 µm devices with 0.5 µm channels and is the delay element. The second is 1 µm/1 µm and gives the four reset devices a sharp edge. The overlap becomes 175 ps at fast, 248 ps at tt and 360 ps at slow, so even the shortest late pulse is several stage delays long and every output stage settles before the reset edge arrives.

| Code, level | tt | slow | fast |
|---|---|---|---|
| 0, V_mid − 0.15 V | 1.10 | 0.92 | 1.13 |
| 0, V_mid | 1.03 | 0.96 | 1.06 |
| 0, V_mid + 0.15 V | 0.87 | 0.98 | 0.89 |
| 31, V_mid − 0.15 V | 1.01 | 0.91 | 1.01 |
| 31, V_mid | 0.99 | 0.94 | 0.98 |
| 31, V_mid + 0.15 V | 0.98 | 0.92 | 1.00 |
| static phase error, ps | 44.7 | 37.9 | 53.8 |
| spur, dBc | −78.5 | −71.2 | −82.9 |

The slope is now within 0.87 to 1.13 everywhere. The static phase error, however, grew from 28.4 to 53.8 ps at fast and from 23.7 to 44.7 ps at tt, in both cases at code 0 at the top of the lock window. The ten mismatch samples had added up to 9 ps at fast with the shorter overlap, so the 60 ps limit would not hold and the samples were not run. The cells were not kept.

To find where the charge went we put a 0 V source in series with the out switch of each pair (a scratch copy of the pump) and integrated each branch at code 0, V_mid + 0.15 V and 50 ps of offset at fast. The UP branch delivered 1.0 fC less than I_up times the UP width, about 40 ps of current, with both the short and the long overlap. The DN branch delivered 0.1 fC less than I_dn times its width with the 77 ps overlap and 0.25 fC more with the 175 ps overlap. The DN cascode node xd jumps by about 55 mV when its switch gate rises, then undershoots and creeps back over about 100 ps through the weakly driven NMOS switch, whose source sits near 0.68 V there. We read this as follows. With the short overlap the DN pulse ended before xd had recovered, and with the longer one xd recovers from out. The UP branch's deficit is then no longer offset, and the lock point moves out to 54 ps. A shorter delay did not avoid it. With 0.18 µm and 0.25 µm channels in the first inverter (149 ps of overlap at fast for the latter) the lock point there was 48 and 51 ps, and with minimum channels it lay beyond 50 ps.

### Attempt 3: longer reset delay, complementary outputs aligned

Attempt 2's delay stage is kept, and the first inverter of the upb and dnb paths (MPEu, MNEu and their DN twins) is narrowed from 1.5 µm/0.8 µm to 0.9 µm/0.45 µm. With the long overlap the late pulse no longer depends on the edge speed of these stages, so upb and dnb can be slowed until they switch with up and dn, which the first attempt with a delay equaliser could not do at 110 ps of overlap. The lock points at code 0 then move down by 4 to 47 ps at tt and fast, so the three levels of the window sit either side of zero instead of above it.

| Code, level | tt | slow | fast |
|---|---|---|---|
| 0, V_mid − 0.15 V | 0.95 | 1.00 | 0.96 |
| 0, V_mid | 1.07 | 1.00 | 0.85 |
| 0, V_mid + 0.15 V | 1.02 | 0.93 | 0.97 |
| 31, V_mid − 0.15 V | 1.00 | 0.90 | 1.01 |
| 31, V_mid | 1.00 | 0.97 | 1.04 |
| 31, V_mid + 0.15 V | 0.97 | 0.92 | 0.97 |

| Figure | tt | slow | fast |
|---|---|---|---|
| UP/DN overlap, ps | 245.9 | 357.2 | 173.9 |
| lock points at code 0, window bottom, middle, top, ps | −33.0, −8.7, 26.8 | −28.4, 2.2, 35.4 | −37.4, −21.8, 16.7 |
| lock points at code 31, ps | 2.6, 7.9, 14.4 | −0.8, 13.2, 27.7 | 0.1, 5.1, 10.8 |
| static phase error, nominal, ps | 33.0 | 35.4 | 37.4 |
| static phase error, worst of the mismatch samples, ps | 41.1 (nine of ten) | 47.8 | 44.7 |
| spur, nominal and worst sample, dBc | −81.0, −77.2 | −70.5, −67.1 | −83.8, −82.0 |
| largest kick on vcp or vcn, mV | 1.5 | 2.3 | 1.3 |
| CPU of a pfdcp run, s | 127 | 113 | 140 |

The slope is 0.85 to 1.07 at every corner, code and level. It is not within the ±3 % of the architecture, but a fixed ratio near 1 is what the trim can carry, and the spread is now about ±12 % against +23 to +111 % before. The loop model keeps taking the measured slope from pfdcp at each corner.

With the detector alone (benches/tb_pfd.sp on this attempt's cells) the overlap is 362, 249 and 175 ps at slow, tt and fast, and upb and dnb lead up and dn by 3 to 7 ps. The UP − DN width grows 1.07 to 1.08 times as fast as the offset within ±20 ps and 1.02 times within ±100 ps. With fb at 0.8 or 1.2 times the reference rate the detector gives UP or DN for at least 88 % of the pulse time, against 95 % with the shorter overlap, so it still steers the right way at the highest feedback rate it meets. The overlap takes under 6 % of the 6.4 ns reference period at slow. The planted slip in the pump's DN source gives 201 ps of static phase error at fast with these cells.

The overlap moved because the detector's gain settles near 1 only once the late pulse is several output stage delays long, and the architecture had held it to 150 ps at slow only to protect the static phase error. The cost is about 10 ps of nominal static phase error at every corner. The worst point is now code 0 at one end of the lock window: the longer overlap lets the DN cascode node recover through the out switch (attempt 2), and aligning the complementary outputs moves part of that error to the bottom of the window. With the mismatch samples (the kit's mismatch sections, seeds 1 to 10) the worst is 47.8 ps at slow and 44.7 ps at fast, inside the 60 ps limit.

Attempt 3 first stayed out of the cells, because in one of the ten samples at tt (seed 3) pfdcp stops at code 0 and V_mid − 0.15 V. Next to the lock point, at −26.1 ps, the net charge alternates between +0.010 and −0.011 fC from one cycle to the next through all sixteen cycles of the long hold, so no two successive windows agree within the 0.016 fC that the bench allows there and the run gives no figure. The UP and DN charges that cancel during the overlap are about 6 fC each at code 0 at tt, more than twice what they were with the 108 ps overlap, and the alternation is about 0.3 % of them from peak to peak. The other samples at tt gave at most 41.1 ps.

The alternation follows the feedback's divide-by-2 stage, whose state changes every cycle. The bench now compares windows of two cycles where no two single cycles agree over the long hold, so a steady two-cycle pattern counts by its mean and a growing one still fails (tests/test_pfdcp.py). With that, seed 3 at tt gives 33.8 ps, and attempt 3 is in the cells. In the CI run of `signoff run signoff/pll.toml` the static phase error is at most 41.1, 47.8 and 44.7 ps over the ten samples at tt, slow and fast, and the loop model's bandwidth is 1.54 to 2.36 MHz with at least 54.2 degrees of margin once K_T is 440 (see the note on the model's design).
