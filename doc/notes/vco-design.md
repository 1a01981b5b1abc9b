# LC oscillator

pll_osc is the 5 GHz oscillator of the loop. It joins three parts across the tank nodes outp and outn: the core pll_vco, the switched bank pll_bank and the coil (two spirals in series, the pi model `pll_coil` that model/coil.py writes). The core and the bank are xschem leaves, and pll_osc itself is hand-written SPICE in spice/pll_osc.spice. Frequency rises with vctrl and falls with the band code.

| pll_osc port | Dir | Meaning |
|---|---|---|
| vdd, vss | inout | 1.2 V supply |
| ib | inout | bias input, pll_bias sinks 100 uA from it (ib_osc) |
| vctrl | in | control voltage, the loop filter node, sees only gates and junctions |
| outp, outn | inout | tank, loaded by the pll_div2 clock inputs |
| band4 ... band0 | in | band code, 1.2 V CMOS, 0 is the highest frequency |

pll_vco has the ports `vdd vss ib vctrl outp outn` and pll_bank `vdd vss outp outn band4 band3 band2 band1 band0`, in that order.

## Core

The core is a complementary cross-coupled pair with a PMOS tail.

- MPD (20u/0.5u, 5 fingers) is the diode that pll_bias pulls 100 uA from. MPT (400u/0.5u, 100 fingers of the same width) is the tail, set for 2 mA. The 0.5 µm length lowers the mirror's flicker noise and its threshold, which leaves the pairs more headroom at ss, 105 °C. MPT's gate sits behind RF (74 kohm rppd) and CF (19.9 pF cap_cmim to vdd), a 110 kHz low-pass that keeps the flicker noise of pll_bias and MPD off the tail (see the note on the tail's noise). No DC current flows in RF, so the bias point is that of a plain mirror.
- MP1/MP2 (50u/0.13u) and MN1/MN2 (48u/0.2u) are the cross-coupled pairs. The PMOS wells sit on the tail node, which removes the body effect that wells at vdd would add to their threshold. The NMOS size is set by start-up at ss, -40 °C and 1.14 V, where the tail is left with under 30 mV and the thresholds set the current. The 0.2 µm length gives a lower threshold and less output conductance than 0.13 µm (see the notes on start-up at ss, -40 °C, and on the start from a small kick on the extracted bank).
- CWP and CWN are estimated wire loads of 20 fF on each tank node.

At 1.2 V the pairs take most of the supply, so the tank runs voltage-limited (about 1.0 V peak differential at typical, band 10) and the tail has only about 0.16 V across it. It carries about 1.74 mA on band 10 at typical rather than the 2 mA that the mirror sets (see the note on the core that did not start). The 0.5 µm mirror and the 0.2 µm NMOS raised it from 1.63 mA (see the note on the start from a small kick on the extracted bank).

## Varactors

Each side has three MOS varactor slices of sg13_lv_pmos with rfmode=1 (6.4u/0.5u, 4 fingers). The gate of every slice sits on vctrl. Its source, drain and n-well are tied together, coupled to the tank node through CV (15 x 15 um cap_cmim, 0.34 pF) and biased through RV (21 kohm rppd) from the slice's own tap: tap1 (0.71 vdd) for slice 1, tap2 (0.86 vdd) for slice 2 and tap3 (0.95 vdd) for slice 3. tap1 and tap2 come from the rppd divider RTA, RTF, RTB, RTC (1.6 uA). tap3 comes through RTD (150 kohm, no DC current) from the node between RTA and RTF. Each tap has an 8.2 pF cap_cmim to vss (CT1 to CT3), which filters the divider's noise and supply ripple above about 90 kHz. The taps settle to 1 mV within 13 us of the supply (see the note on supply pushing).

A slice inverts when vctrl lies below its node by more than a threshold. As vctrl rises the slice moves from inversion to depletion, so its capacitance falls and the frequency rises. Only two terminals of a slice are apart, and the voltage between them is the tap plus the swing less vctrl, at most 1.22 V at fast, inside the 1.32 V that the thin oxide is held to (see the note on thin-oxide stress). The slices were sg13_lv_nmos with the gate on the tap and the bulk on vss until that note, and the PMOS slices at 6.4 um give the same gain. The three taps place the three transitions about 0.18 V apart, the middle one near V_mid, and the tank swing on the gates spreads each transition further, so the sum tunes smoothly over the whole control range. The taps are fractions of vdd, so the tuning curve follows V_mid = vdd/2 with the supply. vctrl drives only the channels of the six slices, and no DC current flows into it.

## Bank

pll_bank holds five binary bits. Bit k is a cap_cmim plate from outp to node ak, an NMOS switch MSk from ak to bk, and a matched plate from bk to outn. A switch that is on makes ak and bk a virtual ground, so each side sees the whole plate. A switch that is off leaves each plate in series with the junction capacitance of its node.

- The bit 0 plate is 3.83 x 3.83 um (22.6 fF). Every larger plate is solved from area and perimeter together, so it holds exactly its weight (see the note on the band 4 step).
- The switches are 20 um per unit (bit 4 is 320 um in 96 fingers), for a bank Q of 85 with every bit on.
- Each bit has its own inverter (MNk, MPk). When the bit is low, the inverter lifts ak and bk to vdd through RAk and RBk, which turns the switch hard off and reverse-biases its junctions. When the bit is high, the nodes sit at vss. The resistors are 21 kohm at bit 0 and 1/weight of that above, so every bit settles alike (see the note on bank losses).
- CWAk and CWBk are estimated wire loads, 1 fF per unit.

## Tank capacitance

The table gives the capacitance of one side at typical. The total comes from the band table of benches/vco.py with L_s = 1.199 nH and includes the 18 fF that the coil model holds a side. The bank values are small-signal figures at 5 GHz from benches/tb_vco_caps.sp (`python3 benches/run_deck.py benches/tb_vco_caps.sp --corner tt --cells pll_vco pll_bank pll_div2`), and they agree with the band table within 2 fF on the bank span. The varactor value at V_mid is a small-signal estimate (the varactor minimum plus the change of the core between V_mid and vctrl = vdd), and the fixed part is what remains.

| Part, one side, typical | pF |
|---|---|
| fixed: cross-coupled pairs, divider clock input (0.026), estimated wires | 0.39 |
| varactor at V_mid | 0.06 |
| bank off (band 0) | 0.23 |
| bank on (band 31) | 0.70 |
| total at V_mid, band 0 / 16 / 31 | 0.70 / 0.94 / 1.17 |

The fixed part and the totals were 0.10 pF lower before the cross-coupled NMOS was doubled, and the present figures are scaled from the band table by 1/f² (tb_vco_caps.sp was not rerun). They also predate the PMOS varactor slices, which lowered band 10 at typical by about 1 %. The bank off is 0.08 pF below the 0.31 pF of the tank budget (PLL architecture, Budgets) and the fixed part 0.14 pF above its 0.25 pF, so 5.0 GHz now sits at band 10 rather than near band 16. C_on/C_off of the bank is 3.0. The varactor slope over the lock window is 94 to 101 fF/V a side, read from the band table at bands 0, 16 and 31.

## Testbench

benches/vco.py reads the whole band table in one transient per corner. pll_osc is biased from pll_bias (ib_osc), and its tank drives the clock inputs of one pll_div2, whose outputs drive one pll_cml2cmos. The band bits are PWL sources with 30 ps edges through 1 kohm. vctrl carries pll_lf as in pll_core, and each level comes through a 0.5 uH choke with 300 ohm across it (see the note on the oscillator benches with vctrl unloaded). The deck comes from benches/spice.py, so signoff supplies the models and the cells through its own header and netlist. The blocks on vctrl, which the bench's entry in signoff/pll.toml does not list, come from our own schematic netlists.

- The tank starts off balance from an initial condition, with vctrl at V_mid - 0.15 V.
- Every band is read at V_mid - 0.15 V, then vctrl steps to V_mid + 0.15 V and every band is read again. V_mid is vdd/2 of the corner.
- The bands go in Gray order. The wait after a change is 1.1 ns plus 1.0 ns for each bit position above bit 0, and 18 ns after the vctrl step (see the note on band settling).
- Each reading is 16 periods of v(outp) - v(outn) between two `.meas ... when v(outp)=v(outn)` crossings. The bench fails when a measure finds no crossing, or when a window runs past its segment. The segment length allows 17 periods at a floor frequency 7 % below the slow corner.

The bench prints fmin_ghz (band 31 at V_mid + 0.15 V), fmax_ghz (band 0 at V_mid - 0.15 V), overlap_mhz (the least f(band k + 1, V_mid + 0.15 V) - f(band k, V_mid - 0.15 V)), f_bNN_lo_ghz and f_bNN_hi_ghz for every band, swing_min_v and swing_max_v (the least and largest swing a side over every reading, half the peak-to-peak of v(outp)), and cpu_s, the CPU time of the ngspice runs. The ngspice logs stay in the run folder.

After the band table, one transient at each edge of the lock window starts every band from a 10 mV kick a side with the tank held between bands, and the bench prints dead_bands and the slowest band's growth (see the note on the kick inside the vco bench). The band table and both kick trains also carry the thin-oxide scan of benches/oxide.py, and the bench prints oxide_v (every sg13_lv device of the deck), oxide_oscillator_v (pll_osc) and oxide_divider_v (pll_div2), with the worst device and terminals on stderr (see the note on thin-oxide stress).

After the band table, two short runs on the band nearest 5.0 GHz at V_mid (pushing_band) hold vctrl at the corner's V_mid and set the supply 30 mV below and above the corner's vdd. Each starts from its own operating point, so the filtered taps start settled, and each reads 64 periods after 8 ns. pushing_mhz_per_v is the frequency change over the 60 mV step, and pushing_f_ghz the mean of the two readings.

```
SIGNOFF_CORNER=slow python3 benches/vco.py
```

## Results

All figures come from the schematic core (pll_vco netlist, the coil model of model/coil.py with R_s at the corner's temperature) with the extracted bank, from `signoff sim signoff/pll.toml vco --corner CORNER` and, for the cold crossing, `--corner slow --at temp=-40 --at vdd=1.14`. CPU is that of the ngspice runs on one core and includes the kick trains and the pushing runs.

| Corner | fmin_ghz (max 4.9) | fmax_ghz (min 5.1) | overlap_mhz (min 10) | least overlap at | swing_min_v / swing_max_v | dead_bands | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 4.216 | 5.442 | 24.2 | bands 29/30 | 0.460 / 0.513 | 0 | 258 |
| slow | 4.141 | 5.543 | 28.0 | bands 25/26 | 0.312 / 0.444 | 0 | 251 |
| fast | 4.236 | 5.281 | 25.4 | bands 23/24 | 0.529 / 0.552 | 0 | 276 |
| ss, -40 °C, 1.14 V, wcs | 4.193 | 5.605 | 15.1 | bands 7/8 | 0.414 / 0.481 | 0 | 258 |

At typical, 5.0 GHz lies in band 9 (4.952 to 5.035 GHz across the lock window), the band step near 5 GHz is 47 MHz and the gain across the window of band 9 is 277 MHz/V. The gain falls from 335 MHz/V at band 0 to 174 MHz/V at band 31, as the tank capacitance grows. 5.0 GHz lies in band 9 at slow and band 7 at fast.

| Corner | pushing_band | pushing_f_ghz | pushing_mhz_per_v |
|---|---|---|---|
| tt | 9 | 4.999 | -663 |
| slow | 9 | 5.022 | -612 |
| fast | 7 | 5.004 | -699 |

The step into an odd band is smaller than the step into an even band (for example 45 and 56 MHz around band 12 at typical). The bias resistor of bit 0 is 16 times longer than that of bit 4, so its own capacitance adds more to the bit 0 switch nodes than their weight, and bit 0 moves less capacitance than its share. The least overlap stays 14 MHz or more above its limit at every corner and 5 MHz above it at the cold crossing (15.1 MHz at bands 7/8). The crossing run of the former core (NMOS slices, R_s at its 27 °C value) read 24.1 MHz there, and the cause of the drop has not been traced.

## Tuning curves

benches/vco_curves.py ramps vctrl from 0.2 to 1.0 V and back on every band, in one transient at typical with the same loads as the bench (`python3 benches/vco_curves.py`, about 16 min of CPU). Each point averages 8 periods against the mean vctrl at the varactors over those periods. The gain printed for each band is a straight-line fit inside the lock window: 354 MHz/V at band 0, 270 MHz/V at band 10, 236 MHz/V at band 16 and 173 MHz/V at band 31 (`make doc/plots/vco_tuning.png`, schematic core with the PMOS varactor slices, extracted bank).

![tuning curves at typical](../plots/vco_tuning.png)

## Devices

| Cell | MOS | cap_cmim | rppd | cap_cpara (estimates) | Total |
|---|---|---|---|---|---|
| pll_vco | 12 | 10 | 12 | 2 | 36 |
| pll_bank | 15 | 10 | 10 | 10 | 45 |

## Open points

- The tail runs at about 1.7 mA at typical, not the 2 mA of the power budget (PLL architecture, Budgets), because the tank is voltage-limited (see the note on the core that did not start).
- With every bit off the bank Q is 11 at 5 GHz, which costs tank Q in the upper bands (see the note on bank losses).
- The bench CPU time with the kick trains is 251 to 276 s a corner.
- The off plates of the bank still see up to 1.76 V at fast (see the note on thin-oxide stress).
- With the PMOS slices the model bench reads bw_max 2.614 MHz at tt, 0.5 % above its 2.6 MHz limit (2.505 MHz with the former slices), because the gain falls further toward the top of the lock window (see the note on thin-oxide stress).
- Supply pushing is -580 to -635 MHz/V on band 10. The tap filters take the taps' share out above about 90 kHz, but the core's share stays (see the note on supply pushing).
- The bank is still the schematic with estimated wire loads. The extracted bank will move the band table, and the floor frequency of the bench (5.1 GHz for band 0) leaves 7 % for that.
