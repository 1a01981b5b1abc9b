# pll_vforce

## Design

V_mid is taken from vdd by two equal rppd resistors (R3, R4, 29 kohm each) and buffered by a two-stage Miller amplifier in unity gain. Its NMOS input pair leaves room for the tail at 0.57 V, and its PMOS output stage runs at 40 uA. The ladder hangs on the buffer output. M5 sources I_lad into V_hi and M2 sinks I_lad out of V_lo, both six units of the 10 uA input mirror (I_lad = 60 uA, 12 I_u), and R1 = R2 = R_lad = 2.5 kohm of rppd. So V_hi - V_lo = 2 I_lad R_lad, which follows the pump's I_u times an rppd resistance. The buffer only carries the difference between the two ladder currents.

We chose the ladder over separate buffers for V_lo and V_hi. It needs one amplifier instead of three, adds no amplifier offset between the levels, and costs 60 uA. The price is that R_lad sits in series with the output at V_lo and V_hi, so R_lad is held to 2.5 kohm (and I_lad raised to 60 uA) to leave room for the gate within 5 kohm at the slow corner.

Each level reaches vctrl through its own transmission gate, driven by its control and an inverted copy made inside the cell. The gates are sized per level. The NMOS carries V_lo and the PMOS carries V_hi, while both halves share the work at V_mid. The PMOS widths at V_lo and V_mid are set by leakage at 105 C rather than by resistance (see the note on gate leakage). The PMOS at V_hi is 24 um, set by the output resistance at ss, -40 C, 1.14 V (see the note on the output resistance at V_hi).

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| ib | in | 10 uA (2 I_u) from ib_vf of pll_bias, into an NMOS diode |
| frc_mid, frc_lo, frc_hi | in | one-hot, high forces that level onto vctrl |
| vctrl | inout | control voltage node of the loop filter |

The buffer's loop was checked by an AC analysis of a copy of the schematic netlist with the feedback opened at M7's gate, loaded by the loop filter through the mid gate. The phase margin is 65 deg at tt, 70 deg at slow and 62 deg at fast, with 13.7 MHz unity gain at tt. That run is not kept as a testbench.

## Results

All figures come from the schematic. Levels, output resistance, leakage and supply come from `python3 benches/run_deck.py benches/tb_vforce.sp --corner C --cells pll_bias pll_vforce`, with ib fed from ib_vf of pll_bias and the loop filter (21.8 kohm rppd to 13.2 pF cap_cmim, 1.10 pF cap_cmim shunt) on vctrl. The two crossings used the same deck with a copy of the slow or fast header, changed only in the resistor section and passed through SIGNOFF_HEADER.

| Corner | V_lo (V) | V_mid (V) | V_hi (V) | V_hi - V_lo (V) |
|---|---|---|---|---|
| tt | 0.452 | 0.600 | 0.753 | 0.301 |
| slow | 0.383 | 0.569 | 0.758 | 0.375 |
| fast | 0.507 | 0.630 | 0.759 | 0.252 |
| ss, 105 C, 1.14 V, res bcs | 0.364 | 0.568 | 0.774 | 0.410 |
| ff, -40 C, 1.26 V, res wcs | 0.517 | 0.630 | 0.751 | 0.234 |

V_mid is within 2.3 mV of vdd/2 in every run. The span stays inside 0.21 to 0.41 V, the range that the PLL architecture (Budgets) gives for the gain count.

Output resistance is read at vctrl from the voltage change between -20 and +20 uA pushed into the node, with one gate on.

| Corner | at V_mid (kohm) | at V_lo (kohm) | at V_hi (kohm) |
|---|---|---|---|
| tt | 0.97 | 2.82 | 2.84 |
| slow | 1.65 | 3.15 | 3.21 |
| fast | 0.59 | 2.48 | 2.48 |
| ss, 105 C, 1.14 V, res bcs | 1.60 | 2.55 | 2.64 |
| ff, -40 C, 1.26 V, res wcs | 0.61 | 2.99 | 2.99 |

With all three gates off, the current into vctrl is at most 565 pA at the slow corner for vctrl anywhere from 0.35 V to vdd - 0.35 V, and 516 pA within V_mid +- 0.15 V. At tt it is 13 pA. Nearly all of it is the PMOS drain junction of the gates.

The supply current is 152 uA for pll_bias (including its four outputs) and 143 uA for pll_vforce at tt, 354 uW together. The 106 uA of ib_osc is drawn through the oscillator's diode and is not in that figure (it would add 127 uW). At slow the two cells take 376 uW, and at the ss, 105 C, res bcs crossing 505 uW.

## Settling

`python3 benches/run_deck.py benches/tb_vforce_settle.sp --corner C --cells pll_bias pll_vforce` starts with the loop filter discharged, lowers pd and raises frc_mid together, then moves to frc_lo, frc_hi and frc_mid again, 4 us each. Controls come through two inverters of kit devices with 30 ps source edges. Each figure is the time from the control edge (from pd falling for power-up) to the last exit from a 5 mV band around the final value.

| Corner | C1 power-up (ns) | C1 mid to lo (ns) | C1 lo to hi (ns) | C1 hi to mid (ns) | vctrl power-up (ns) | vctrl mid to lo (ns) | vctrl lo to hi (ns) |
|---|---|---|---|---|---|---|---|
| tt | 1434 | 1098 | 1357 | 1021 | 483 | 392 | 689 |
| slow | 1787 | 1438 | 1762 | 1361 | 719 | 571 | 948 |
| fast | 1141 | 831 | 1035 | 769 | 282 | 263 | 490 |
| ss, 105 C, 1.14 V, res bcs | 1488 | 1208 | 1481 | 1156 | 660 | 497 | 818 |
| ff, -40 C, 1.26 V, res wcs | 1385 | 989 | 1235 | 915 | 276 | 290 | 562 |

These settling times were taken with the 8 um PMOS at V_hi and were not rerun after it was widened, which can only shorten the steps into V_hi. The close step (frc_mid for 128 cycles, 1.64 us) is long enough for C1 at every corner. From a fully discharged filter, C1 needs 1.79 us at slow, longer than the power-up step, but the band search that follows still runs with vctrl forced, and vctrl itself settles in 0.72 us. At slow, vctrl is still settling for up to 0.54 us after the 32-cycle wait before each gain count. By its time constant we estimate the error at under 0.2% of the count difference, well below one count.
