# Crossing runs of the oscillator and its neighbours

Before the corners count as closed, each block's shortest bench is run once at the crossings that the specification's ranges allow. `make crossings` (benches/crossings.py) runs the list two at a time, about an hour of CPU, and writes build/crossings.md, failed rows too. Every figure comes from the schematic.

| Crossing | Process | vdd | Temperature | res | cap |
|---|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 °C | typ | typ |
| ff_hot_low | ff | 1.14 V | 105 °C | typ | typ |
| ss_bcs_hot | ss | 1.14 V | 105 °C | bcs | bcs |
| ss_bcs_cold | ss | 1.14 V | -40 °C | bcs | bcs |
| ff_wcs_cold | ff | 1.26 V | -40 °C | wcs | wcs |
| ff_wcs_hot | ff | 1.26 V | 105 °C | wcs | wcs |
| ss_hot_res_bcs | ss | 1.14 V | 105 °C | bcs | typ |
| ff_cold_res_wcs | ff | 1.26 V | -40 °C | wcs | typ |

The benches and what makes a pass:

| Block | Bench | Pass |
|---|---|---|
| pll_bias | tb_bias.sp | ib_cp and ib_osc settle within the 128-cycle power-up step (1.6 µs) |
| pll_vforce | tb_vforce.sp | V_hi - V_lo within 0.18 to 0.66 V, which keeps the trim's pump code in 0 to 31 from band 31 (182 MHz/V) to band 0 (336 MHz/V); V_mid within 15 mV of vdd/2; output resistance at most 5 kΩ at each level; at most 1 nA into vctrl with the gates off |
| pll_vco | the vco bench's deck, with a pll_tspc_div2 after the converter | the specification's range and overlap rows, a swing of at least 0.1 V a side in every band, and both divided clocks slipping less than half an oscillator period in every band's window |
| dividers | tb_div.sp | max_slip_cycles below 0.5 and oxide_v at most 1.32 V |
| pll_tspc_div2 | tb_div_tspc.sp | ratio 2 within 0.01 at 3 GHz and at 156.25 MHz |

## Results

Three blocks failed at first, and each was mended in its cell (the pump's case is in the next section):

- pll_vco at ss_cold: the upper bands did not start (see the note on start-up at ss, -40 °C).
- dividers at ss_cold: the count failed at 6 GHz (see the note on the count at ss, -40 °C).
- pll_vforce at ss_cold and ss_bcs_cold: 6.3 and 6.1 kΩ at V_hi (see the note on the output resistance at V_hi).

After the mends every row of these five benches passes. CPU is that of one run on one core.

| Crossing | pll_bias: ib_cp, ib_div, start-up | pll_vforce: V_hi - V_lo, worst r_out, leakage | dividers: slip, least pll_div2 swing |
|---|---|---|---|
| ss_cold | 7.26 µA, 72.3 µA, 406 ns | 0.212 V, 4.54 kΩ, 1 pA | 0.047, 0.32 V |
| ff_hot_low | 13.76 µA, 137.1 µA, 617 ns | 0.407 V, 2.75 kΩ, 663 pA | 0.018, 0.41 V |
| ss_bcs_hot | 15.92 µA, 158.1 µA, 611 ns | 0.410 V, 2.64 kΩ, 516 pA | 0.022, 0.39 V |
| ss_bcs_cold | 8.48 µA, 84.4 µA, 414 ns | 0.222 V, 4.53 kΩ, 1 pA | 0.034, 0.34 V |
| ff_wcs_cold | 6.82 µA, 68.0 µA, 310 ns | 0.234 V, 2.99 kΩ, 21 pA | 0.014, 0.30 V |
| ff_wcs_hot | 12.30 µA, 122.7 µA, 592 ns | 0.410 V, 3.00 kΩ, 711 pA | 0.016, 0.45 V |
| ss_hot_res_bcs | 15.92 µA, 158.1 µA, 612 ns | 0.410 V, 2.64 kΩ, 516 pA | 0.022, 0.38 V |
| ff_cold_res_wcs | 6.82 µA, 68.0 µA, 310 ns | 0.234 V, 2.99 kΩ, 21 pA | 0.014, 0.31 V |

| Crossing | fmin (GHz) | fmax (GHz) | overlap (MHz) | least swing a side | count slip | pushing (MHz/V) | CPU s |
|---|---|---|---|---|---|---|---|
| ss_cold | 4.405 | 5.670 | 27.9 | 0.37 V | 0.17 | -462 | 175 |
| ff_hot_low | 4.196 | 5.288 | 23.8 | 0.48 V | 0.01 | -711 | 171 |
| ss_bcs_hot | 4.478 | 5.606 | 27.2 | 0.47 V | 0.01 | -667 | 165 |
| ss_bcs_cold | 4.542 | 5.701 | 29.4 | 0.41 V | 0.01 | -571 | 169 |
| ff_wcs_cold | 4.161 | 5.370 | 24.9 | 0.40 V | 0.01 | -479 | 179 |
| ff_wcs_hot | 4.048 | 5.197 | 14.6 | 0.50 V | 0.01 | -614 | 172 |
| ss_hot_res_bcs | 4.332 | 5.556 | 23.2 | 0.45 V | 0.01 | -650 | 172 |
| ff_cold_res_wcs | 4.283 | 5.407 | 29.9 | 0.41 V | 0.01 | -496 | 186 |

The dividers' column was taken at 0.4 V a side, before the clock gates of pll_div2 were biased below vdd. The present figures, at 0.30 and 0.54 V a side with the thin-oxide stress, are in the note on the thin-oxide stress of the dividers. pll_tspc_div2 divides by exactly 2.000 at 3 GHz and at 156.25 MHz at every crossing (7 s each). The dividers took 160 to 179 s a crossing and pll_bias and pll_vforce 2 to 4 s.

The count slip of 0.17 at ss_cold is band 24 right after bit 4 switched on, while the tank swing was still growing back. The least swing is that of band 31 at V_mid - 0.15 V.

Note that fmax at ff_wcs_hot is only 97 MHz above its 5.1 GHz limit, because the doubled NMOS pair lowered every band (see the note on start-up at ss, -40 °C). The extracted bank will add capacitance, so that crossing must be rerun with it.

At ss_hot_res_bcs pll_vforce gives V_hi - V_lo = 0.410 V, the top of the range in the PLL architecture, Budgets. At ff_cold_res_wcs it gives 0.234 V, wider than the 0.17 V that the budget allows for.

## Pump and detector

tb_cp.sp and tb_pfd.sp were run last, as they stood in the tree, with `python3 benches/crossings.py --blocks --no-half-rs --late`. The pump passes when its current moves by at most 5 % from 0.35 V to vdd - 0.35 V (the compliance budget of the PLL architecture) and up and down differ by at most 20 % in the lock window, at codes 0, 9 and 31. The detector passes when it turns every pump switch fully on at zero offset and drives the right way at least 90 % of the time with fb at 0.8 and 1.2 times the reference rate.

| Crossing | pll_cp: compliance, up/down mismatch | pll_pfd: overlap, all switches fully on, right way at 0.8 / 1.2 times the rate | CPU s (pump, detector) |
|---|---|---|---|
| ss_cold | 3.04 %, 2.92 % | 314 ps, 223 ps, 92.4 / 89.6 % (fails) | 7, 112 |
| ff_hot_low | 4.82 %, 6.19 % | 244 ps, 170 ps, 93.9 / 93.4 % | 4, 108 |
| ss_bcs_hot | 4.55 %, 4.29 % | 359 ps, 256 ps, 91.6 / 88.5 % (fails) | 6, 108 |
| ss_bcs_cold | 2.64 %, 2.44 % | 313 ps, 221 ps, 92.5 / 89.7 % (fails) | 7, 107 |
| ff_wcs_cold | 4.06 %, 7.27 % | 177 ps, 118 ps, 95.5 / 95.0 % | 7, 100 |
| ff_wcs_hot | 4.45 %, 7.25 % | 213 ps, 147 ps, 94.6 / 94.1 % | 5, 101 |
| ss_hot_res_bcs | 4.55 %, 4.29 % | 360 ps, 258 ps, 91.5 / 88.5 % (fails) | 6, 111 |
| ff_cold_res_wcs | 4.06 %, 7.27 % | 176 ps, 118 ps, 95.5 / 95.1 % | 7, 110 |

The pump's figures are those of the widened UP source (see the note "pll_cp: UP compliance at ss, 105 °C, 1.14 V with the fast resistors"). Before it, the UP current at code 31 fell by 7.6 % toward the top of the range at ss, 105 °C, 1.14 V with res bcs. The compliance column is the worse of UP and DN, and at every crossing that is now DN, at most 4.82 % at ff_hot_low. The UP side is at most 4.21 %, at ss_bcs_hot and ss_hot_res_bcs.

The detector's figures come from the same run, with the longer reset delay. All four switches are fully on together for at least 118 ps. At the four ss crossings, however, the detector drives the right way only 88.5 to 89.7 % of the time with fb at 1.2 times the reference rate, against 90 %. The pump does not cause this, because tb_pfd with the former pump gives the same 88.5 % at ss_bcs_hot. With the first reset delay the share was 96 to 98 % at every crossing.

## Coil with half its R_s

The coil model's skin and eddy terms put its Q at 9.1, probably low by up to about 2. The oscillator was rerun with r1 and r2 of the generated pi model halved (build/spice/pll_coil_half_rs.spice, written by benches/crossings.py), at the three corners, with the same pass rule as above.

| Corner | fmin (GHz) | fmax (GHz) | overlap (MHz) | least swing a side | count slip | pushing (MHz/V) | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 4.238 | 5.388 | 16.0 | 0.57 V | 0.01 | -701 | 189 |
| slow | 4.185 | 5.479 | 10.6 | 0.52 V | 0.01 | -662 | 176 |
| fast | 4.285 | 5.285 | 22.4 | 0.60 V | 0.01 | -674 | 200 |

With half the loss the least swing at pll_div2's input is 0.52 to 0.60 V a side, against 0.37 to 0.50 V at the crossings with the model's R_s, and the divided clocks count in every band. The bands move down by about 1 % at typical, and the least overlap shrinks, to 10.6 MHz at slow, 0.6 MHz above its limit. The larger swing probably drives the varactors further through their transitions and flattens their gain across the window. If the real coil is better than the model, the overlap at slow is the figure to watch.
