# pll_bias

## Design

The reference is a beta multiplier. M1 is a diode, M2 is four units of M1 (K = 4) with the rppd R1 in its source, and the PMOS pair M3/M4 closes the loop. M1 is 4 um by 4 um, so the pair works in strong inversion, where the branch current goes as 1/(mu R1^2) and the product I R as 1/(mu R). That is the dependence the gain trim relies on. The pump's I_u and the forcing ladder's span come from this reference through the same PMOS unit and the same resistor type as R1 of the loop filter, so the trim fixes I_cp K_vco R1 whatever the corner. R1 is 12 kohm and sets 10 uA a branch at typical.

Every output is a multiple of one PMOS unit (10 um by 2 um at 10 uA). The long channel keeps the output ratio within a few percent without cascodes, because the unit's drain sits near its own diode's drain voltage in every load. ib_osc is mirrored once more through the NMOS pair M9/M10, sized for low overdrive because the oscillator's diode leaves the sink less than 0.5 V at the slow corner.

| Port | Direction | Current at typical |
|---|---|---|
| vdd, vss | supply | |
| pd | in | high turns every output off |
| ib_cp | out, sources | 10 uA (2 I_u) into the pump's NMOS diode |
| ib_vf | out, sources | 10 uA (2 I_u) into the diode of pll_vforce |
| ib_div | out, sources | 100 uA into the diode of pll_div2 |
| ib_osc | out, sinks | 100 uA from the PMOS diode of pll_vco |

## Start-up and power-down

The weak PMOS M11 (0.3 um by 10 um) lifts node st while the core is off, and M13 then draws a small current out of the PMOS gate line. Once ng rises, M12 pulls st to ground and the kick stops. M11 is gated by pd, and M19 holds st low, so nothing kicks the core while pd is high. In power-down M16 lifts the PMOS gate line to vdd and M17/M18 ground the NMOS gates.

M13 is deliberately weak (0.3 um by 4 um). A stronger kick drags the PMOS gate line below its final level before ng catches up, and the outputs then overshoot at restart (see the note on restart overshoot).

## Results

All figures come from the schematic, from `python3 benches/run_deck.py benches/tb_bias.sp --corner C --cells pll_bias pll_vforce`. The supply ramps from 0 to vdd in 50 us with pd low, pd is high from 80 to 100 us, and then falls. Each output feeds a diode sized as the input device of its block (pll_vforce itself for ib_vf). Start-up is the time from pd falling to the last exit of the output current from a 1% band around its final value.

| Corner | ib_cp (uA) | ib_vf (uA) | ib_div (uA) | ib_osc (uA) | Supply (uA) | Start-up ib_cp (ns) | Start-up ib_osc (ns) | Overshoot |
|---|---|---|---|---|---|---|---|---|
| tt | 10.11 | 10.11 | 100.8 | 106.0 | 152.4 | 485 | 486 | none |
| slow | 11.71 | 11.71 | 116.5 | 117.6 | 175.8 | 642 | 643 | none |
| fast | 9.10 | 9.10 | 90.7 | 100.5 | 137.7 | 349 | 348 | none |

With pd high the largest output current left is 0.42 nA on ib_cp, 4.1 nA on ib_div and 69 nA on ib_osc at the slow corner, all subthreshold leakage of the output devices. On the slow supply ramp ib_cp is within 1% of its final value once vdd passes 1.17 V (tt), 1.11 V (slow) and 1.23 V (fast), so the core starts on the ramp itself.

The output current changes by 34%/V (tt), 36%/V (slow) and 32%/V (fast) of supply, measured by a DC sweep over the 60 mV below each corner's supply in the same deck. The pump current and the ladder span move together, so the trim absorbs a static supply error, but a supply step after calibration does move the loop gain by that amount.

## Crossings

The crossings were run with the same deck and a copy of the corner's header in which only the process, resistor section, temperature or supply was changed, passed to the runner through SIGNOFF_HEADER. Start-up and currents hold at each of them.

| Crossing | ib_cp (uA) | ib_osc (uA) | Start-up ib_cp (ns) | ib_osc with pd high (nA) |
|---|---|---|---|---|
| ss, -40 C, 1.14 V, res wcs | 6.32 | 64.9 | 393 | 0.08 |
| ff, 105 C, 1.14 V, res bcs | 16.17 | 166.0 | 599 | 556 |
| ss, 105 C, 1.14 V, res bcs | 15.92 | 156.8 | 611 | 69 |
| ff, -40 C, 1.26 V, res wcs | 6.82 | 77.3 | 311 | 1.2 |

Note that ib_osc runs up to 13% above ten times ib_cp at the cold corners, because the oscillator's diode holds the sink's drain well above the reference diode's drain.
