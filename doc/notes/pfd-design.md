# Phase-frequency detector

pll_pfd is a tri-state PFD built from two TSPC flops with D tied high. Each flop has a precharged node x (MP1, MP2, MN1) and a dynamic stage q (MP3, MN2, MN3) that falls on the rising clock edge. A reset NOR of the two q nodes, which is the AND of UP and DN, pulls x low in both flops, and x clears q. After reset, x stays low until the clock input falls again, so the flop cannot fire twice on one edge. The NOR has two PMOS stacks with their inputs swapped, so both q nodes see the same load. The NOR drives rst through two inverters. The first has 0.5 µm channels and is the delay element of the reset path, so it sets the UP/DN overlap: 362 ps at the slow corner, 246 ps at tt and 174 ps at fast with pll_cp as the load. The overlap is that long so that even the shortest late pulse passes the output stages with its width unchanged (see the note "Detector and pump gain at the lock point").

Each q drives two inverters of its own. One feeds up through a taper of three stages, the other feeds upb through two. The first inverter of the upb path is narrow (0.9 µm/0.45 µm), so upb switches with up in spite of the stage it lacks, and a weak cross-coupled pair between up and upb (and between dn and dnb) holds the two together. The output stages are 4 µm/2 µm, so they drive the pump's wider switch drivers within about 40 ps.

| Port | Dir | Meaning |
|---|---|---|
| vdd, vss | inout | 1.2 V supply |
| ref | in | reference, rising edge active, loads the driver with the gates of MN2 (3 µm) and MP2 (0.3 µm) |
| fb | in | feedback from the divider, same load as ref |
| up, upb | out | UP and its complement, 1.2 V CMOS |
| dn, dnb | out | DN and its complement |

The cell has 50 transistors and one estimated wire load (2 fF on rst), 51 devices in all.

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
| overlap, ps | 361.7 | 249.0 | 175.4 |
| full_on, ps | 259.0 | 170.8 | 117.2 |
| upb fall minus up rise, ps | −7.4 | −4.2 | −3.0 |
| upb rise minus up fall, ps | −5.7 | −5.2 | −4.5 |
| UP share, fb at 0.8 × ref | 0.915 | 0.938 | 0.955 |
| DN share, fb at 1.2 × ref | 0.884 | 0.933 | 0.951 |
| PFD supply power at zero offset, µW | 62.4 | 71.4 | 81.8 |

UP minus DN width (ps) and the pump's net charge per cycle (fC) against the fb offset:

| Offset, ps | width slow | width tt | width fast | charge slow | charge tt | charge fast |
|---|---|---|---|---|---|---|
| −100 | −102.3 | −101.7 | −101.5 | −5.61 | −6.76 | −7.93 |
| −20 | −21.1 | −21.1 | −21.6 | −1.85 | −2.03 | −2.25 |
| −5 | −4.9 | −4.9 | −5.1 | −1.12 | −0.96 | −1.00 |
| 0 | 0.5 | 0.4 | 0.1 | −0.88 | −0.62 | −0.47 |
| +5 | 5.9 | 5.7 | 5.3 | −0.63 | −0.35 | −0.13 |
| +20 | 21.5 | 21.5 | 21.7 | 0.15 | 0.53 | 0.95 |
| +100 | 101.8 | 101.1 | 100.8 | 3.80 | 5.26 | 6.83 |

The two windows of pump_settle agree within 0.01 fC at every offset and corner. There is no dead zone: 5 ps of either sign moves the width difference by about 5 ps. With frequency errors of ±20 % the detector gives UP or DN for more than 88 % of the pulse time, against 95 % with the earlier 150 ps of overlap at slow, so it still steers the right way at the highest feedback rate it meets. The width slope is 1.07 to 1.08 within ±20 ps and 1.02 within ±100 ps.

The first landing's figures of −6.0 fC (tt) and −23 fC (ss, 1.14 V, −40 °C) at zero offset came from a run that started with uic and measured the pump while it was still starting up.

## Open points

- upb still leads up (and dnb leads dn) by 3 to 7 ps. The pump's drivers keep the timing set for the earlier lead of about 25 ps (M43, M48 and M50 in pll_cp) and were not tuned again.
- The overlap now costs about 10 ps of static phase error at every corner against the earlier 150 ps at slow (see the note "Detector and pump gain at the lock point").
