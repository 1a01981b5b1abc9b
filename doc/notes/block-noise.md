# Noise of the loop's blocks other than the oscillator

benches/block_noise.py estimates the noise that the bias, pump, filter, forcing switches, detector and dividers add to the loop, on the offset grid of the loop model (1 kHz to 100 MHz, 20 points a decade). ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure here is an estimate. It combines .noise at chosen bias points with the slews and timing of short noiseless transients. No noiseless transient is read as random jitter.

`loop_sources(here, lock)` returns one-sided densities, which the loop model shapes by their closed-loop transfers and integrates:

| Key | Unit | Source |
|---|---|---|
| pump_a2_hz | A²/Hz | pll_cp at out, averaged over a reference period |
| bias_pump_a2_hz | A²/Hz | pll_bias, seen at the pump's out, same averaging |
| filter_v2_hz | V²/Hz | vctrl in open loop: pll_lf, the off pump and its bias, the off forcing switches |
| detector_s2_hz | s²/Hz | edge timing at the detector: both input buffers, pll_pfd, the pump's out-switch drivers, the feedback divider chain |
| output_s2_hz | s²/Hz | edge timing at clk_out: pll_div2 and the output pll_cml2cmos |
| figures | | printed figures |
| stages | | per-stage edge jitter, current, slew and window |

The lock point is the model's band, pump code and vctrl. Standalone runs read them from the model's last log at the corner if there is one, else band 16, code 8, 0.6 V and 5.0 GHz.

## Pump

We hold out at vctrl with a voltage source and read the current into it through a unity CCVS, so .noise gives the short-circuit current noise, with each device's share. UP, UPB, DN and DNB are ideal DC levels. With both switches on (their state during the reset overlap) the pump's devices give pump_a2_hz and pll_bias's devices give bias_pump_a2_hz. The bias part is small because the same bias noise reaches the UP and DN sources and cancels at out while both are on.

The on-time is the UP/DN overlap of a short transient (below), t_on = 246.5 ps, so t_on / T_ref = 0.0385. The pump current noise is then a stationary noise gated by that window. Its white part folds through every harmonic of the window and scales by t_on / T_ref, while its flicker part is slow against the period and scales by (t_on / T_ref)². The white floor is the least density between 10 and 100 MHz, and the flicker part is what lies above it. Note that scaling the whole density by t_on / T_ref, the simpler rule, gives 2.2e-22 A²/Hz at 10 kHz against our 1.1e-23, so the choice matters below the flicker corner (0.8 MHz).

With both switches off the dump switches steer both sources into the dump node, and out sees only the off switches and the buffer's input gate. We found that part from the same run with both switches off. It is 5.6e-29 A²/Hz at 1 MHz, and it is counted once, in filter_v2_hz, not in pump_a2_hz. It is not scaled by the off-time share.

## Filter and leakage at vctrl

The second run has pll_lf, pll_cp with both switches off, pll_vforce with every gate off, pll_bias feeding both, and pll_vco loading vctrl with its varactors. The tank nodes are held at mid-rail, which makes the varactor couplers an AC ground. A 1e9 H inductor from a source at vctrl sets the DC level without loading the node over the sweep. .noise of v(vctrl) is split by instance, and filter_v2_hz is the sum of pll_lf, pll_cp, pll_vforce and pll_bias.

The oscillator's own devices also reach vctrl through the varactors (0.19 nV/√Hz at 1 MHz, 48 nV/√Hz at 1 kHz, mostly its tap resistors). They modulate the varactor gates directly, so they belong to the oscillator's noise and are left out of filter_v2_hz. The varactors load vctrl at their DC bias, without the tank swing.

## Switching stages

Each stage that passes the active edge is copied to the top level from the netlist. We hold its inputs at their values at the moment of its output crossing, as read from a transient, and hold its output at the crossing level. A stage's internal stack nodes are left free. .noise of the current into the held output gives its noise density S_i at the bias of the transition. The DC current into the held output gives the charging current I, and the transient gives the slew and the window t_w from 10 % of the swing to the crossing. The per-edge variance is

σ² = (S_white / 2) · t_w / I² + n k T / (I · slew),

which is the charge noise integrated over the window plus kT/C on each of the n output nodes at the start of the edge, C being I over the slew. Put in terms of the output voltage, this is the integral of S_v over the stage's own band, divided by the slew squared. The white floor S_white is the least density between 100 MHz and 10 GHz. Each stage passes one edge a reference period at the detector (one a clk_out period at the output), so the white part of S_t is 2 σ² / f_sample, flat to the grid's end. The flicker part, S_i − S_white, moves the edge by t_w times its share of I, so it adds S_i,flicker · t_w² / I² to S_t.

The stages are listed in the bench:

- detector path: both sg13g2_buf_2 inverters of ref_det and fb_det, then q, y, z and up of the UP flop with the pump's upon NAND, and q, w and dnb of the DN flop with the pump's dnon NOR
- feedback path: the pll_div2 slave latch with its loads, the slave latch of each of the four current-mode stages of pll_div16 with its loads, and a (the input pair with its mirror and tail), b and out of pll_cml2cmos_slow
- output path: the pll_div2 slave latch at the opposite crossing, and a1, a2 and out of the pll_cml2cmos that drives clk_out

The detector transient drives ref_det and fb_det each through the sg13g2_buf_2 input buffers of pll_core from kit buffers, with the pump loaded and out held at vctrl. A first run with the feedback clock advanced by 100 ps measures the edges' offset at the detector, and a second run moves the feedback clock by it, so that the two edges arrive together at every corner. The divider transient drives pll_div2 from a tank of 0.4 V a side at f_vco through 50 Ω, with the loads of pll_core on clk_out and fb. It steps at 1 ps (200 points a cycle), and the stages of pll_div16 start with their outputs apart in the count that makes fb rise after the divider has settled (3.72 ns at tt, schematic, `divider_run` of benches/block_noise.py at the default lock point). The converter's fb edge takes about 0.14 ns from 10 to 90 %, so the trace starts 0.1 ns after fb crosses vdd / 2. Each stage's edge is traced back from one fb edge.

The approximations are these:

- The stages are taken as independent, and a stage's noise is counted only while it drives its own edge. Noise on held inputs, such as the self-bias resistor's noise on the gate of the converter's first inverter, is left out.
- The white current noise is taken as flat over the window, and the flicker noise as constant over an edge.
- The reset path's noise is common to UP and DN and is left out. So is the noise of the dump switch drivers.
- The tank itself is noiseless here, and the reference source is the model's −150 dBc/Hz floor.

## Results

All figures are schematic estimates at tt, band 16, code 8, vctrl 0.6 V and 5.0 GHz, from `python3 benches/block_noise.py`. The CPU time of the ngspice runs was 16 to 26 s on this machine over three runs.

| Figure | Value |
|---|---|
| UP/DN overlap, ps | 246.5 |
| pump current noise with both switches on, at 1 MHz, A²/Hz | 1.29e-22 |
| pump_a2_hz at 10 kHz and 1 MHz, A²/Hz | 1.13e-23, 2.85e-24 |
| bias_pump_a2_hz at 10 kHz and 1 MHz, A²/Hz | 1.5e-27, 1.3e-27 |
| filter_v2_hz at 10 kHz and 1 MHz, nV/√Hz | 17.40, 17.01 |
| pll_lf alone at 10 kHz and 1 MHz, nV/√Hz | 17.24, 17.00 |
| off pump with its bias, and off forcing switches, at 1 MHz, nV/√Hz | 0.17, 0.04 |
| detector timing per edge, all stages, fs rms | 309 |
| of which buffers, detector and pump drivers, fs rms | 210 |
| of which feedback divider chain, fs rms | 226 |
| output path per clk_out edge, fs rms | 138 |
| detector_s2_hz at 10 kHz and 1 MHz, s²/Hz | 6.9e-32, 1.9e-33 |
| output_s2_hz at 1 MHz, s²/Hz | 8.7e-35 |

The filter's noise is R1's thermal noise, 17 nV/√Hz up to the R1 C2 pole. Its flicker noise does not show at 1 kHz. The off pump and the forcing switches only matter below 10 kHz, where the loop suppresses them (13 and 19 nV/√Hz at 1 kHz).

The largest single stages are the first inverter of each pll_cml2cmos (115 and 117 fs), whose input is the slow CML swing, and the w inverter of the DN flop (114 fs), which drives a large load slowly. The white part of detector_s2_hz is −152 dBc/Hz at the reference, next to the reference's own −150 dBc/Hz floor. Its flicker corner lies near 560 kHz.
