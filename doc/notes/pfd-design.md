# Phase-frequency detector

pll_pfd is a tri-state PFD built from two TSPC flops with D tied high. Each flop has a precharged node x (MP1, MP2, MN1) and a dynamic stage q (MP3, MN2, MN3) that falls on the rising clock edge. A reset NOR of the two q nodes, which is the AND of UP and DN, pulls x low in both flops, and x clears q. After reset, x stays low until the clock input falls again, so the flop cannot fire twice on one edge. The NOR has two PMOS stacks with their inputs swapped, so both q nodes see the same load. The NOR drives rst through two inverters. The first has 0.43 µm channels and is the delay element of the reset path, so it sets the UP/DN overlap: 361 ps at the slow corner, 249 ps at tt and 176 ps at fast with pll_cp as the load. The overlap is that long so that even the shortest late pulse passes the output stages with its width unchanged (see the note "Detector and pump gain at the lock point").

A second pull-up on rst (MPF) shortens the reset when one flop has been set for a long time, as with a frequency error. A minimum NAND of the q nodes, delayed by two long-channel inverters, raises arm 376 ps after the first edge at tt. A NAND2 of arm and the NOR's output then drives MPF, so rst rises one gate after the NOR instead of two slow stages later. Near lock arm comes long after rst, and the reset is the same as without this path. With fb at 1.2 times the reference rate the UP pulses are 175 ps long at tt instead of 249 ps (see the note "Detector: frequency share at the slow crossings").

Each q drives two inverters of its own. One feeds up through a taper of three stages, the other feeds upb through two. The first inverter of the upb path is narrow (0.9 µm/0.45 µm), so upb switches with up in spite of the stage it lacks, and a weak cross-coupled pair between up and upb (and between dn and dnb) holds the two together. The output stages are 4 µm/2 µm, so they drive the pump's wider switch drivers within about 40 ps.

| Port | Dir | Meaning |
|---|---|---|
| vdd, vss | inout | 1.2 V supply |
| ref | in | reference, rising edge active, loads the driver with the gates of MN2 (3 µm) and MP2 (0.3 µm) |
| fb | in | feedback from the divider, same load as ref |
| up, upb | out | UP and its complement, 1.2 V CMOS |
| dn, dnb | out | DN and its complement |

The cell has 64 transistors and one estimated wire load (2 fF on rst), 65 devices in all.

## Testbenches

benches/tb_pfd.sp runs nine copies of the PFD in one transient, each driving its own pll_cp (code 6, cp_en high, its bias input fed from vdd through a kit resistor, output held at half the supply). Each copy gets ref and fb from 30 ps pulse edges through two kit inverters. Seven copies see a fixed fb offset of 0, ±5, ±20 and ±100 ps (positive means fb late). Two copies run fb at 0.8 and 1.2 times the reference rate. The run starts from the operating point with the flops' dynamic nodes set idle (see the note "Detector and pump benches: charge measured during start-up").

Width differences are integrals of the output voltages over four cycles, divided by the supply. The overlap is the time both up and dn are above half the supply at zero offset. full_on is the time all four outputs sit within 10 % of their rail at once. pump_charge is the net charge per cycle that pll_cp delivers into its output, and pump_settle its change from the first two of the four cycles to the last two.

```
python3 benches/run_deck.py benches/tb_pfd.sp --corner slow --cells pll_pfd pll_cp
```

The detector's gain with the pump and filter as its load, and its static phase error, come from the sign-off bench pfdcp (benches/pfdcp.py), which the note on the charge pump describes.

## Results

All figures come from the schematic, benches/tb_pfd.sp at the corner named. Each run takes about two minutes of CPU.

| Figure | slow | tt | fast |
|---|---|---|---|
| overlap, ps | 360.9 | 249.4 | 175.8 |
| full_on, ps | 258.2 | 171.3 | 117.5 |
| upb fall minus up rise, ps | −7.2 | −4.1 | −2.9 |
| upb rise minus up fall, ps | −5.5 | −5.1 | −4.5 |
| UP share, fb at 0.8 × ref | 0.938 | 0.955 | 0.966 |
| DN share, fb at 1.2 × ref | 0.909 | 0.950 | 0.963 |
| PFD supply power at zero offset, µW | 65.9 | 75.5 | 86.6 |

UP minus DN width (ps) and the pump's net charge per cycle (fC) against the fb offset:

| Offset, ps | width slow | width tt | width fast | charge slow | charge tt | charge fast |
|---|---|---|---|---|---|---|
| −100 | −102.4 | −101.9 | −101.7 | −5.63 | −6.75 | −8.02 |
| −20 | −21.1 | −21.1 | −21.6 | −1.84 | −2.00 | −2.30 |
| −5 | −4.9 | −5.0 | −5.2 | −1.12 | −0.95 | −1.00 |
| 0 | 0.4 | 0.3 | 0.0 | −0.88 | −0.62 | −0.50 |
| +5 | 5.8 | 5.6 | 5.2 | −0.63 | −0.35 | −0.16 |
| +20 | 21.4 | 21.4 | 21.6 | 0.17 | 0.53 | 0.94 |
| +100 | 101.6 | 101.0 | 100.7 | 3.84 | 5.30 | 6.82 |

The two windows of pump_settle agree within 0.01 fC at every offset and corner. There is no dead zone: 5 ps of either sign moves the width difference by about 5 ps. With frequency errors of ±20 % the detector gives UP or DN for at least 90.9 % of the pulse time at the slow corner, and at least 90.9 % at every crossing of benches/crossings.py. The width slope is 1.06 to 1.08 within ±20 ps and 1.02 within ±100 ps.

The first landing's figures of −6.0 fC (tt) and −23 fC (ss, 1.14 V, −40 °C) at zero offset came from a run that started with uic and measured the pump while it was still starting up.

## Open points

- upb still leads up (and dnb leads dn) by 3 to 7 ps. The pump's drivers keep the timing set for the earlier lead of about 25 ps (M43, M48 and M50 in pll_cp) and were not tuned again.
- The overlap now costs about 10 ps of static phase error at every corner against the earlier 150 ps at slow (see the note "Detector and pump gain at the lock point").
