# pll_cp: static phase error at ss, −40 °C, 1.14 V

## Failure

At the slow corner's process and passives with −40 °C and 1.14 V, where I_cp at code 0 is least (17 µA), the lock points of pll_pfd and pll_cp at code 0 lay at −47.3, +15.6 and +65.5 ps at V_mid − 0.15 V, V_mid and V_mid + 0.15 V, without mismatch. The row static_phase_cold allows 60 ps on every mismatch sample. Before the DN mirror was lengthened the same run gave −51.6, +11.3 and +59.4 ps, and with the kit's mismatch seven of nine samples were above 60 ps while the tenth stopped on two windows that did not agree at +79 ps (design review, row R4-1).

The figures come from `signoff sim signoff/pll.toml pfdcp --corner slow --at temp=-40 --at vdd=1.14 --samples 0` on the schematic of the pump as it stood (65.51 ps, slopes 0.96, 1.03 and 0.79 of I_cp at code 0).

## Cause

A fixed charge q at zero offset moves the lock point by −q/I_cp, so every fixed charge weighs most at code 0 at this crossing. Three charges added up.

- The dump buffer was a five-transistor OTA with an NMOS input pair. Its diode node sits a PMOS Vgs below vdd while its output follows out, so the two halves of the load saw different drains, and between pulses it also carries the UP/DN difference, which its 1/Gm turns into a voltage. dump sat 17.7, 10.1 and 0.7 mV above out at the low end, middle and top of the window at tt, code 0, and up to 22 mV over 0.35 V to vdd − 0.35 V.
- With the buffer replaced by an ideal follower (benches/cp_terms.py), the switch charge still gave −30.5, +6.8 and +34.4 ps across the window at the cold crossing, so it depended strongly on the out level. At the top of the window there xd sits 0.21 V below out, so the DN switch M30 works in saturation, and its gate edges kick xd up by 32 mV as it turns on and 72 mV as it turns off (scratch transient with the ideal follower). 50 fF more on xd moves the low and top figures by +15 and +25 ps, the same on xu by about 1 ps, so the DN side sets the term.
- I_dn exceeds I_up by 2.3 to 4.7 % at code 0 across the window (M21 trims it on purpose), which adds 7 to 14 ps over the detector's 316 ps overlap.

## Fix

### Dump buffer

The buffer is now a two-stage amplifier connected as a follower from out to dump.

- Input stage: an NMOS pair (M54, M55, 40u/1u) and a PMOS pair (M60, M61, 40u/1u), each with a tail of I_cp/4 (M58 from vbn, M62 from vbp), so one pair or both work anywhere from 0.35 V to vdd − 0.35 V. The NMOS pair folds into the PMOS sources M56 and M57 (3/8 I_cp) through the cascodes M63 and M64, and both pairs meet at a low-voltage cascoded NMOS mirror (M65 to M68).
- Output stage: M73 sinks from dump against the source M74 (I_cp, the density of M24), so the buffer can carry a whole pump current either way. M73 has about the density of the mirror M67, so o1 sits at the mirror's gate voltage and both halves of the input stage see the same drains.
- M69/M70 and M71/M72 bias the cascodes at about ten times their density, which leaves the mirror and the folding sources in saturation at every corner. The mirror is W/L 8 so that its Vgs stays above both saturation voltages at ff, 105 °C.
- C12 (1.5 pF) and R1 (about 1 kΩ of rppd) compensate the loop. C1 stays on dump.

The second stage's gain removes the load current from the offset, and the matched drains remove the systematic part.

### DN switch drive

The DN switch's NOR pull-up M47 is 4u (was 8u) and its pull-down M48 1.5u (was 1u). The DN switch then turns on more slowly, and the kick that its gate gives xd at the top of the window shrinks, so the switch charge at the cold crossing is flat across the window. The DN switches themselves stay 4u, because narrower ones fail the DN compliance at code 31 (below).

## Attempts

Every figure is from the schematic.

| Attempt | Change | Lock points at code 0, low, mid, high, cold crossing, ps | Static phase error, nominal, tt, slow, cold crossing, ps | Kept |
|---|---|---|---|---|
| before | | −47.3, +15.6, +65.5 | 32.45 (CI), 35.31 (CI), 65.51 | |
| 1 | two-stage buffer | −22.0, +21.7, +52.8 | 30.52, not run, 52.79 | in attempt 2 |
| 2 | attempt 1 and the slower DN switch drive | −11.5, −3.2, +10.3 | 7.98, 14.64, 15.36 | yes |

The lock points and static phase errors come from `signoff sim signoff/pll.toml pfdcp --corner tt` (or `--corner slow`, or `--corner slow --at temp=-40 --at vdd=1.14`) with `--samples 0`, on copies of the netlist with each attempt. The figures marked CI are the CI run before the change.

### Buffer sizing

Scratch netlists with benches/tb_cp_buffer.sp, run as benches/crossings.py runs a deck. The figure is the largest |dump − out| over 0.35 V to vdd − 0.35 V with both currents in dump (the state between pulses), worst of codes 0 and 31.

| Buffer | tt, mV | slow, mV | cold crossing, mV | worst other case, mV |
|---|---|---|---|---|
| five-transistor OTA (before) | 22.3 | | 16.0 | |
| folded cascode, complementary pairs, tails I_cp/2 | 4.5 | 10.3 | 4.1 | |
| two stages, fixed NMOS folding sources, PMOS mirror | 3.0 | 3.6 | 1.5 | |
| two stages, cascoded NMOS mirror of W/L 24 | 0.05 | 0.22 | 0.02 | 2.25 (ff_wcs_hot, code 0) |
| two stages, NMOS mirror without cascodes | 0.59 | 0.77 | 0.62 | 2.10 (ff_wcs_hot, code 0) |
| two stages, cascoded NMOS mirror of W/L 8, output source I_cp/2 | 0.09 | 0.16 | 0.06 | 0.40 (ff_wcs_hot, code 0) |
| as above, output source I_cp, C12 1.5 pF (kept) | 0.09 | 0.18 | 0.06 | 0.26 (ss_bcs_hot, code 31) |

The first two-stage versions rang after a 1 ns one-sided pulse at code 31 (±50 mV for 30 ns, Cc 0.6 pF, output source I_cp/2). With C12 at 1.5 pF and R1 at 1 kΩ dump overshoots once and is settled within 10 ns at tt, code 31, and within 20 ns at code 0 (scratch transient of the pump with out held at 0.55 V).

### DN switch drive

Scratch netlists with the ideal buffer, cp_terms' charge deck at the cold crossing, switch-charge term at code 0 (ps) at the low end, middle and top of the window. The first row is attempt 1.

| Change | Low | Mid | High |
|---|---|---|---|
| none | −30.5 | +6.8 | +34.4 |
| 50 fF more on xu | −31.6 | | +33.7 |
| 50 fF more on xd | −15.4 | | +59.4 |
| DN switches 8u | −55.2 | | +37.0 |
| DN switches 2u | −14.0 | | +29.8 |
| DN switches 1u | −6.0 | +13.7 | +24.3 |
| DN switches 1u, UP switch bulk on xu | −3.8 | +19.1 | +27.2 |
| DN switches 1u, M48 2u | −17.8 | −5.7 | +2.1 |
| M48 2u | −24.6 | −6.6 | +11.2 |
| M48 3u | −25.5 | −11.6 | +4.1 |
| M48 2u, M50 12u | −16.3 | −9.8 | +4.5 |
| M50 3u | −23.5 | +14.9 | +42.7 |
| M47 16u, M48 2u | −53.4 | +5.2 | +40.9 |
| M47 4u | −18.5 | −13.1 | −0.7 |
| M47 4u, M48 2u | −22.5 | −23.9 | −15.3 |
| M47 4u, M48 1.5u (kept) | −19.7 | −19.9 | −10.5 |

Narrower DN switches cut the spread but not at an acceptable cost: tb_cp gives a DN compliance at code 31 of 5.36 % at slow and 8.82 % at ss_bcs_hot with 2u switches, and 11.09 % and 11.87 % with 1u switches and M48 at 2u (4u: 2.74 % and 3.71 %). The remaining switch charge is negative and flat, and the mismatch term of the DN surplus (+7 to +14 ps) partly cancels it.

## pfdcp: a far lock point

The tenth sample of the failing run stopped because the two windows at its lock point, +79 ps, still differed after the holds of 8 and 16 cycles. That run's waveforms were not kept, so the cause was not confirmed. Far from the window's middle every cycle at the offset leaves a one-sided charge in dump, and the first buffer's low gain let dump recover only slowly, which fits windows that close in over tens of cycles. benches/pfdcp.py now holds such an offset for 8, 16, 32 and then 64 cycles before it gives up, and the windows' allowance is unchanged. tests/test_pfdcp.py has lock points at +79 and −79 ps whose windows close in over six cycles from a start that grows with the offset. Both settle on the longer holds, within 1.5 ps of the line's zero, and fail with the holds of 8 and 16 cycles alone. A series that alternates and grows still fails.

With the mended pump, mismatch sample 7 at tt (`signoff sim signoff/pll.toml pfdcp --corner tt --samples 10`) then stopped at code 0, V_mid − 0.15 V: the windows at +32.7 ps differed by 0.0403 fC against an allowance of 0.040 fC. They had agreed on the first run, but the longer hold of a neighbouring offset changed the curve's local slope there, and only the offsets that had been late were judged again. After each longer hold every offset is now judged again and held longer if it no longer agrees. tests/test_pfdcp.py has a curve on which the windows at +30 ps agree until the offset at +10 ps is held longer. It fails on the bench before the change and passes after it.

## Static error by term

`make cp-terms` (benches/cp_terms.py at code 0, reference and feedback aligned, schematic). A net charge q at zero offset is read as −q/I_cp. The buffer term is the pump against the same pump with an ideal follower on dump, the mismatch term is (I_up − I_dn) times the overlap from the DC currents, and the switch term is what is left with the ideal follower. Each row sums to the total within rounding, and the totals agree with pfdcp's lock points at code 0 within 0.8 ps at tt and 2.2 ps at the cold crossing.

| Term at code 0, ps | tt low | tt mid | tt high | cold low | cold mid | cold high | budget at the cold crossing |
|---|---|---|---|---|---|---|---|
| dump buffer | −0.53 | +0.28 | +0.69 | −1.44 | +0.72 | +0.69 | 10 |
| switch charge | −5.67 | −6.35 | −5.21 | −19.70 | −19.91 | −10.48 | 10 |
| UP/DN mismatch | +7.30 | +10.52 | +11.75 | +7.37 | +13.29 | +14.40 | 29 |
| total | +1.11 | +4.45 | +7.23 | −13.77 | −5.90 | +4.61 | 50 |
| I_cp, µA | 27.51 | 27.68 | 27.73 | 16.98 | 17.14 | 17.16 | |
| I_dn over I_up, less 1, % | 2.97 | 4.27 | 4.77 | 2.33 | 4.19 | 4.55 | |
| overlap, ps | 246.3 | 246.3 | 246.4 | 316.7 | 317.0 | 316.5 | |

"cold" is ss, −40 °C, 1.14 V with the slow corner's wcs passives; low, mid and high are V_mid − 0.15 V, V_mid and V_mid + 0.15 V. Leakage adds at most 0.03 ps (benches/tb_cp_leak.sp, below). The switch term alone misses its 10 ps at the cold crossing. The DN surplus that M21 sets (4 % at V_mid) cancels part of it, so the sum stays far inside the 50 ps of the budget.

With the pump before this change benches/tb_cp_buffer.sp gives dump 17.7, 10.1 and 0.7 mV above out at the low end, middle and top of the window at tt, code 0, and 9.9, 3.4 and −4.5 mV at the cold crossing. The split above was not run on that pump.

## Results

pfdcp, nominal, `signoff sim signoff/pll.toml pfdcp --corner C --samples 0` (and `--corner slow --at temp=-40 --at vdd=1.14` for the cold crossing), schematic:

| Figure | tt | slow | fast | cold crossing |
|---|---|---|---|---|
| static phase error, ps (code, level) | 7.98 (0, high) | 14.64 (31, low) | 7.86 (0, high) | 15.36 (31, low) |
| lock points at code 0, low, mid, high, ps | +1.1, +4.3, +8.0 | −3.5, 0.0, +6.5 | +4.3, +5.4, +7.9 | −11.5, −3.2, +10.3 |
| lock points at code 31, ps | −6.0, −5.7, −3.4 | −14.6, −7.5, −0.9 | −4.2, −3.8, −1.3 | −15.4, −13.5, −11.7 |
| slope over I_cp at code 0 | 1.09, 1.11, 1.08 | 1.01, 1.07, 1.05 | 1.09, 1.14, 1.12 | 1.04, 1.00, 0.87 |
| slope over I_cp at code 31 | 1.00, 1.08, 0.97 | 0.90, 0.96, 0.99 | 1.10, 1.01, 1.11 | 1.02, 0.98, 1.04 |
| reference spur, dBc | −82.1 | −80.9 | −83.0 | −81.5 |
| UP/DN mismatch, worst code and level, % | 4.89 | 3.83 | 5.81 | 4.66 |

With the ten mismatch samples (`--samples 10`, the kit's mismatch sections, seeds 1 to 10):

| Figure | tt | slow | cold crossing |
|---|---|---|---|
| static phase error, ten samples, ps | 8.60 to 17.94 (sample 7: 9.44, see below) | 8.18 to 27.82 | 15.98 to 31.80 |
| reference spur, worst sample, dBc | −77.0 | −73.1 | −76.7 |
| UP/DN mismatch at code 0 across the window, worst sample, % | 8.00 | 6.47 | 8.67 |

At tt, sample 7 stopped in the signoff run on the bench rule mended above. The mended bench run alone on that sample's own header and netlist (SIGNOFF_HEADER and SIGNOFF_NETLIST from the run folder) gives 9.44 ps and −80.3 dBc. At the cold crossing the worst sample (4) lies at code 0 at the low end of the window, and every sample gave a figure. No offset was held longer than 16 cycles, so the bench's longer holds (above) were not needed there. The code 0 mismatch comes from the DC sweep of each sample's run (pfdcp_dc), and it exceeds 8 % at the top of the window in samples 2, 3 and 6 (8.41, 8.38 and 8.67 %). Their static phase errors are 24.5, 19.8 and 26.7 ps.

The pump and detector at the nine crossings, `python3 benches/crossings.py --blocks --no-half-rs --late --jobs 1` (one job, to keep to three simulator runs at a time beside the sample runs), schematic:

| Crossing | pump compliance, worst, % (where) | UP/DN mismatch, worst code, % | detector overlap, ps | UP share, fb at 0.8 × ref | DN share, fb at 1.2 × ref |
|---|---|---|---|---|---|
| ss_cold | 3.04 (code 0, DN) | 3.92 | 320.0 | 0.942 | 0.916 |
| ff_hot_low | 3.51 (code 31, DN) | 7.24 | 241.1 | 0.957 | 0.953 |
| ss_bcs_hot | 4.45 (code 31, UP) | 2.88 | 358.3 | 0.939 | 0.910 |
| ss_bcs_cold | 2.61 (code 0, DN) | 3.17 | 318.6 | 0.942 | 0.916 |
| ff_wcs_cold | 3.89 (code 0, DN) | 7.87 | 177.4 | 0.966 | 0.963 |
| ff_wcs_hot | 3.18 (code 31, DN) | 8.48 | 209.1 | 0.963 | 0.960 |
| ss_hot_res_bcs | 4.45 (code 31, UP) | 2.88 | 359.7 | 0.938 | 0.910 |
| ff_cold_res_wcs | 3.89 (code 0, DN) | 7.87 | 176.7 | 0.966 | 0.963 |
| ff_bcs_hot_low | 4.10 (code 31, DN) | 6.26 | 240.3 | 0.957 | 0.953 |

Every case passes the bench's judges (compliance within 5 %, mismatch within 20 %, the detector on the right side at least 0.9 of the time). The compliance and mismatch match the pump before the change within 0.03 %, except UP at code 31 at ss_bcs_hot and ss_hot_res_bcs (4.45 %, 4.20 % before). Overlaps and shares match the detector's note within 0.5 ps and 0.001.

benches/tb_cp_buffer.sp at the nine crossings gives at most 0.26 mV between pulses and 0.33 mV in the overlap (ss_bcs_hot and ss_hot_res_bcs, code 31), and at most 0.23 mV at code 0 (ff_wcs_hot). At tt, slow, fast and the cold crossing it is at most 0.18 mV (`python3 benches/run_deck.py benches/tb_cp_buffer.sp --corner C --cells pll_cp pll_bias --include` the kit's standard cells, with the crossing's SIGNOFF_ variables where needed).

The pump's current noise with both switches on (block_noise's pump run at tt, code 8, out at 0.6 V, schematic) is unchanged: 2.54e-21, 3.32e-22, 1.11e-22 and 8.94e-23 A²/Hz at 10 kHz, 100 kHz, 1 MHz and 10 MHz, against 2.54e-21, 3.32e-22, 1.11e-22 and 8.93e-23 A²/Hz before. With both switches off it grows from 1.5e-30 to 1.1e-29 A²/Hz at 10 kHz, still far below. A scratch copy with the trim mirror M1 to M7 at twice its width and length changed the on-state figure at 10 kHz by 0.2 %, so the pump's flicker does not come from the trim mirror. `signoff sim signoff/pll.toml model --corner tt` (schematic blocks, extracted bank) gives 318.9 fs of pump jitter at clk_out (319 fs before), 0.456 ps in all, bandwidth 1.69 to 2.26 MHz, phase margin 55.5° and a lock time of 70.9 µs, every row met. It took 801 s of CPU.


The fault patch tests/faults/cp_dn_source_five_fingers.patch still applies to the schematic unchanged, as does tests/faults/cp_ib_diode_four_fingers.patch. With the first applied to a scratch copy, pfdcp at tt (nominal, the bench run alone on that netlist) gives a static phase error of 149.9 ps, at code 31 at V_mid − 0.15 V, with lock points near −120 ps at code 0 and −147 ps at code 31, so the sampled static_phase row still fails on it. The second was not rerun, since the buffer does not change the pump current it halves.

## Open points

- UP/DN mismatch at code 0 at the cold crossing reaches 8.67 % in one sample and exceeds 8 % in three, against the 8 % of the architecture's static phase budget. Most of it is the DN surplus of about 4 % that M21 sets on purpose, which now cancels part of the remaining switch charge. A DN mirror a few percent weaker (M22 wider, for example) would keep every sample within 8 % but moves the cold lock points by about −5 to −7 ps. It was not run.
- The switch charge at code 0 at the cold crossing is −10 to −20 ps, over its own 10 ps. It is flat across the window now, so the total stays within 14 ps there.
- The detector and pump gain at the lock point is 0.87 to 1.14 times I_cp nominal (0.71 to 1.30 at code 0 over the cold samples) and not within ±3 %. The slower DN switch turn-on raised it at tt and fast by about 5 %. The model's K_T takes the measured slope at typical, so its bandwidth rows follow. At tt they stay met (1.69 to 2.26 MHz, 55.5°). Slow and fast were not run.
- A pfdcp run takes 215 to 366 s of CPU, about twice as long as before, and the model and loop benches run the same pump. The bench's time limit in the sign-off configuration (8 minutes) leaves little margin on a loaded machine.
- A 20 ns one-sided pulse at code 0 pulled dump about 110 mV from out and it took about 30 ns to return, in a scratch transient of an earlier version of the buffer (C12 0.6 pF). The kept version was checked with 1 ns pulses only. Long one-sided pulses occur only far from lock.
- Code steps and the start-up from a supply ramp were not rerun with the added gate area on vbp (about 255 µm²).
