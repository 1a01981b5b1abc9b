# pll5g datasheet

pll5g multiplies a 156.25 MHz reference by 32 in an LC oscillator at 5.0 GHz and delivers 2.5 GHz to the fabric
clock of a switch chip. The loop is a type-2 charge-pump loop with a 2 MHz open-loop unity-gain frequency. This
edition of the datasheet covers the analog core on schematics. The calibration logic (pll_ctrl), the loop model and
the drawn bank are not built yet, so the rows that depend on them are open (signoff/pending).

All figures below come from ngspice on the schematics with the kit's models, unless a row says model. None comes
from an extracted layout. Each names the deck or bench that produced it and the corner. Corners are tt (tt,
1.2 V, 27 C), slow (ss, 1.14 V, 105 C, res and cap wcs) and fast (ff, 1.26 V, -40 C, res and cap bcs).

## Ports of pll_core

| Port | Dir | Meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V +/- 5 % |
| ref_in | in | 156.25 MHz reference, 1.2 V CMOS |
| clk_out | out | 2.5 GHz, rail to rail, drives 100 fF of wire and one sg13g2_buf_4 |
| cnt_clk | out | f_vco/64 for the logic's counters |
| logic_clk | out | ref_in/2, 78.125 MHz, the logic's clock |
| pd | in | power-down, high turns every bias current off |
| cp_en | in | pump enable, low while a voltage is forced |
| frc_mid, frc_lo, frc_hi | in | one-hot forcing of vctrl to V_mid, V_lo or V_hi |
| band4 ... band0 | in | oscillator band, 0 is the highest frequency |
| icp4 ... icp0 | in | pump code, I_cp = (5 + icp) x 5 uA |

## Closed loop

The loop bench (benches/loop.py) presets each corner from its own band sweep (bands 8 to 24 at the edges of the
lock window), starts the loop with the filter at the locked vctrl and a 1 ns phase error, runs 80 reference cycles,
and then delays the reference by 300 ps for ten judged cycles. A timed probe of the whole transistor deck (20 ns,
pump off) decides between the whole transistor settling run and the two-run substitute, which settles with the
oscillator and dividers as a phase-domain block and then runs the ten cycles on transistors alone. Phase error is
t_fb - t_ref at the detector's inputs. A judged cycle counts when the oscillator gave 32 cycles between its
feedback edges and the net charge into the filter (C1 v(c1) + C2 v(vctrl)) has the sign of the error less the
static error of the settling run.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Preset band / vctrl | 16 / 0.554 V | 15 / 0.535 V | 18 / 0.692 V | within 0.15 V of V_mid |
| K_vco of the preset band | 290 MHz/V | 307 MHz/V | 286 MHz/V | |
| Probe, CPU per time point | 5.6 ms | 8.3 ms | 9.0 ms | |
| Choice | whole transistor run | whole transistor run | whole transistor run | |
| Phase error at the first judged edge | 944 ps | 915 ps | 963 ps | |
| Largest error over the last ten cycles (lock_typical, lock_corners) | 38.8 ps | 51.9 ps | 67.4 ps | at most 100 ps |
| Mean error over those cycles | -34.3 ps | -48.7 ps | -58.9 ps | |
| Judged cycles that counted (cycles_typical, cycles_corners) | 10 | 10 | 10 | 10 |
| Power of pll_core in lock | 9.0 mW | 7.6 mW | 10.2 mW | at most 36 mW at tt |
| CPU of the bench, one core | 782 s | 977 s | 1002 s | 1800 s (CPU budget) |

All from the schematic, each from one run of `SIGNOFF_CORNER=C python3 benches/loop.py`. The mean error over the
last ten cycles still holds some of the settling tail. The static phase error row is judged by the PFD and pump
bench, which is not built yet.

![lock transient](plots/lock_transient.png)

The lock transient above is the settling run at tt (`python3 benches/plot_lock.py` on the run folder of
`SIGNOFF_CORNER=tt python3 benches/loop.py`). The reference moves 300 ps late at 0.53 us, where vctrl drops.

## Oscillator

The oscillator (pll_vco, pll_bank and the coil in spice/pll_osc.spice) is read by `benches/vco.py`, one transient a
corner that steps every band across the lock window V_mid +/- 0.15 V, with the tank loaded by pll_div2 and a
pll_cml2cmos.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Lowest band at V_mid + 0.15 V (vco_low) | 4.482 GHz | 4.376 GHz | 4.578 GHz | at most 4.9 GHz |
| Highest band at V_mid - 0.15 V (vco_high) | 5.878 GHz | 5.921 GHz | 5.812 GHz | at least 5.1 GHz |
| Least overlap of adjacent bands (vco_overlap) | 28.6 MHz | 24.0 MHz | 36.5 MHz | at least 10 MHz |
| CPU of the bench, one core | 226 s | 156 s | 160 s | 240 s (CPU budget) |

At tt 5.0 GHz falls in band 16 (4.969 to 5.057 GHz across the window), steps near 5 GHz are 38 to 56 MHz, and
K_vco is 293 MHz/V at band 16, falling from 465 MHz/V at band 0 to 210 MHz/V at band 31 (benches/vco.py and
benches/vco_curves.py at tt). The tail runs at about 1.5 mA rather than the budgeted 2 mA, because the tank is
voltage-limited at about 1.0 V peak differential. The core draws 1.95 mW with its bias branches.

![tuning curves](plots/vco_tuning.png)

The tuning curves above come from `python3 benches/vco_curves.py` at tt (every band, vctrl from 0.2 to
1.0 V, schematic).

## Coil

model/coil.py enumerates square spirals on TopMetal2 (underpass on TopMetal1) with the spiral model of "On the
Selection of On-Chip Inductors for the Optimal VCO Design" (Sections II and III) and keeps the least
L_tank^2 g_tank^2 at 5 GHz for each L_s. The chosen coil (model, `make coil`) is two spirals in series, each of
2 turns, 270 um outer length, 14 um width and 42 um spacing: L_s 1.199 nH, R_s 4.16 ohm and Q 9.1 at 5 GHz. With
the tank capacitances of model/tank.toml the bank spans 4.56 to 6.01 GHz at cap bcs and 4.30 to 5.81 GHz at cap wcs
(model), so both contain 4.9 to 5.1 GHz.

![coil figure of merit](plots/coil_fom.png)

The plot above is written by `make coil` (model/coil.py), on the kit's substrate.

## Blocks

| Block | Figure | tt | slow | fast | Run |
|---|---|---|---|---|---|
| pll_bias | ib_cp / ib_div / ib_osc | 10.1 / 100.8 / 106.0 uA | 11.7 / 116.5 / 117.6 uA | 9.1 / 90.7 / 100.5 uA | benches/tb_bias.sp |
| pll_bias | start-up after pd falls | 485 ns | 642 ns | 349 ns | benches/tb_bias.sp |
| pll_vforce | V_hi - V_lo | 0.301 V | 0.375 V | 0.252 V | benches/tb_vforce.sp |
| pll_vforce | output resistance, worst level | 3.36 kohm | 3.89 kohm | 2.83 kohm | benches/tb_vforce.sp |
| pll_pfd | UP/DN overlap | 107.7 ps | 150.1 ps | 76.9 ps | benches/tb_pfd.sp |
| pll_cp | UP current at codes 0 / 9 / 31 | 26.9 / 73.1 / 185.2 uA | | | benches/tb_cp.sp |
| pll_cp | compliance, worst code, 0.35 V to vdd - 0.35 V | 2.75 % | 4.18 % | 3.15 % | benches/tb_cp.sp |
| pll_cp | UP/DN mismatch over the lock window | 4.75 % | 3.89 % | 5.58 % | benches/tb_cp.sp |
| pll_lf | R1 / C1 / C2 | 21.80 kohm / 13.22 pF / 1.120 pF | 24.33 kohm / 14.54 pF / 1.230 pF | 19.45 kohm / 11.91 pF / 1.010 pF | benches/tb_pfd_lf.sp |
| pll_div2 | divides at 6 / 5 / 4.3 GHz input | yes | yes | yes | benches/tb_div.sp |
| pll_div2 | clock input capacitance per side | 26.4 fF | 26.7 fF | 26.1 fF | benches/tb_div_cin.sp |
| pll_cml2cmos | clk_out duty cycle at 5 GHz | 50.7 % | 51.1 % | 50.3 % | benches/tb_div_nominal.sp |
| pll_tspc_div2 | toggles at 3 GHz | yes | yes | yes | benches/tb_div_tspc.sp |

At the ss, 1.14 V, -40 C crossing pll_bias gives only 63 uA on ib_div, and pll_cml2cmos stops following above about
5.5 GHz input, so the divider chain miscounts at 6 GHz there (benches/tb_div.sp on a copy with the temperature and
supply changed). Design-review row DR-10 (6 GHz at the slow corner) holds, but this crossing
does not, and the band search must stay below 5.5 GHz there until the bias or the converter is changed. The notes
under doc/notes/ give the design of each block and each failure met.

## Power at typical

| Block | mW | Run |
|---|---|---|
| pll_vco with its bias branches | 1.95 | benches/vco.py, tt |
| pll_div2 | 3.53 | benches/tb_div.sp, tt |
| pll_cml2cmos, clk_out and divider chain | 1.37 + 1.01 | benches/tb_div.sp, tt |
| pll_div16 | 0.16 | benches/tb_div.sp, tt |
| pll_cp at code 9 | 0.57 | benches/tb_cp.sp, tt |
| pll_pfd | 0.05 | benches/tb_pfd.sp, tt |
| pll_bias and pll_vforce | 0.35 | benches/tb_vforce.sp, tt |

The whole core in lock is in the closed-loop table above (row power).

## CPU of the benches

| Bench | CPU, one core | Run |
|---|---|---|
| vco | 226 s tt, 156 s slow, 160 s fast | `SIGNOFF_CORNER=C python3 benches/vco.py` |
| loop | 782 s tt, 977 s slow, 1002 s fast | `SIGNOFF_CORNER=C python3 benches/loop.py` |
| CI, whole | 748 s of wall time | `bash .ci/run` on 8 cores, in a clean clone with an empty HOME |
