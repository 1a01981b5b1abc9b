# Detector and pump gain at the lock point

## Failure

The net charge per reference cycle against the phase offset of pll_pfd and pll_cp, loaded by pll_lf, had a slope of 1.90 times I_cp at the lock point at code 0 and 1.44 times at code 31 (pfdcp at tt, schematic, the cells before this change). The loop gain and the gain trim assume 1, and the architecture's bandwidth budget leaves ±3 % for this term.

## Causes

We separated the detector from the pump by driving the pump's four inputs from ideal pulses with 40 to 60 ps edges, ends aligned and starts set by the offset (a scratch deck, not kept).

- With those pulses and the first pump the slope was 1.2 to 1.3 at code 31 and 1.4 to 1.65 at code 0. With the gates of the four switches driven straight from the pulses it fell to 1.0 to 1.1 at code 31. The switch drivers were the first cause: the NAND and NOR that drive the switches took 70 to 100 ps over a full swing, a large part of the 110 ps pulse at tt.
- The same deck with 100 ps gate edges gave 1.45 to 1.55, and with the complementary inputs 25 ps early the lock point moved by about as much. A switch pair that is not steered at one instant kicks the cascode node (xu or xd) through the gate capacitance of the 8 µm switches. At code 0 the 25 µA source needs several hundred picoseconds to restore it, so part of the kick lands in the next pulse and depends on its width.
- The cascode bias lines vcp and vcn had no decoupling. Each steering edge moved vcn by up to 73 mV at code 31.
- The detector itself widens the UP − DN difference 1.2 to 1.3 times faster than the offset. At the flops' q nodes the width difference follows the offset within 4 %. The three-stage output chains add the rest, because a 110 ps pulse is only about three stage delays long at tt. Longer overlaps lower it (1.14 at 134 ps at tt), but the overlap is held to 150 ps at the slow corner.

## Fix

- Switch drivers: the dynamic device of each NAND and NOR is 4 µm (8 µm in the NOR's PMOS stack) and its static enable device is twice as wide, so every switch gate swings in 22 to 40 ps (10 to 90 %, tt).
- Both UP and DN switch pairs are steered nearer one instant. Weak cross-coupled inverters between up and upb, and between dn and dnb, cut the lead of upb and dnb from 25 to 31 ps to 18 to 25 ps. In pll_cp the dump drive of the UP pair is slowed (M43, 2 µm) and the DN switch is held on until the dump is back (M48 1 µm, M50 6 µm).
- vcp and vcn each have 1 pF of cap_cmim to their rail. The lines now move by at most 3.5 mV and are back within 0.1 mV of their level 1 ns after the edge, with no ringing (bias_kick_mv and bias_tail_mv of pfdcp: 2.2 and 0.10 mV at tt, 3.5 and 0.10 mV at slow, 1.8 and 0.09 mV at fast).
- The detector's output stages are 4 µm/2 µm with a fan-out of two ahead of them. The reset NOR is unchanged and the overlap is 151 ps at the slow corner.

## Result

Slope at the lock point over I_cp of the code there (pfdcp, schematic, each fitted within ±20 ps of the lock point):

| Code, level | tt before | tt | slow | fast |
|---|---|---|---|---|
| 0, V_mid − 0.15 V | 1.86 | 1.57 | 1.50 | 1.48 |
| 0, V_mid | 1.90 | 1.67 | 1.50 | 2.11 |
| 0, V_mid + 0.15 V | 2.22 | 1.47 | 1.44 | 1.39 |
| 31, V_mid − 0.15 V | 1.39 | 1.26 | 1.23 | 1.47 |
| 31, V_mid | 1.44 | 1.34 | 1.30 | 1.48 |
| 31, V_mid + 0.15 V | 1.48 | 1.37 | 1.26 | 1.48 |

The ±3 % of the budget is not met. What is left comes from the detector's output chains (about 1.2) and, at code 0, from cascode-node kicks that the remaining 18 to 25 ps of skew leaves. The loop model takes the measured slope from pfdcp at each corner instead of 1.
