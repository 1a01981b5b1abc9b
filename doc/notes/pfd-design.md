# Phase-frequency detector

pll_pfd is a tri-state PFD built from two TSPC flops with D tied high. Each flop has a precharged node x (MP1, MP2, MN1) and a dynamic stage q (MP3, MN2, MN3) that falls on the rising clock edge. A reset NOR of the two q nodes, which is the AND of UP and DN, pulls x low in both flops, and x clears q. After reset, x stays low until the clock input falls again, so the flop cannot fire twice on one edge. The NOR has two PMOS stacks with their inputs swapped, so both q nodes see the same load. Its PMOS width is the delay element of the reset path and sets the UP/DN overlap.

Each q drives two inverters of its own. One feeds up through a taper of three stages, the other feeds upb through two. Keeping them apart leaves every node lightly loaded and free of RC tails (see the note "PFD gain above 1 near zero offset"). The two paths are sized so that upb low and dn high have nearly the same width at zero phase offset, because those two outputs are expected to drive the main pump switches.

| Port | Dir | Meaning |
|---|---|---|
| vdd, vss | inout | 1.2 V supply |
| ref | in | reference, rising edge active, loads the driver with the gates of MN2 (3 µm) and MP2 (0.3 µm) |
| fb | in | feedback from the divider, same load as ref |
| up, upb | out | UP and its complement, 1.2 V CMOS, sized for about 10 fF each |
| dn, dnb | out | DN and its complement, same drive |

The cell has 38 transistors and one estimated wire load (2 fF on rst), 39 devices in all.

## Testbench

benches/tb_pfd.sp runs nine copies of the PFD in one transient. Each copy gets ref and fb from 30 ps pulse edges through two kit inverters, and each output drives a kit transistor gate of about 10 fF (PMOS switches on up and upb, NMOS switches on dn and dnb, sources at fixed tail voltages). Seven copies see a fixed fb offset of 0, ±5, ±20 and ±100 ps (positive means fb late). Two copies run fb at 0.8 and 1.2 times the reference rate. The flops hold no DC state, so the supply ramps from zero and the run starts with uic.

Width differences are charge integrals of v(up) − v(dn) over four cycles, divided by the supply, so they are what a pump with equal currents would see. The overlap is the time both up and dn are above half the supply at zero offset. full_on is the time all four switch gates sit within 10 % of their rail at once.

```
python3 benches/run_deck.py benches/tb_pfd.sp --corner slow --cells pll_pfd
```

## Results

All figures come from the schematic, benches/tb_pfd.sp at the corner named.

| Figure | slow | tt | fast |
|---|---|---|---|
| overlap, ps | 149.9 | 106.9 | 76.2 |
| full_on, ps | 53.3 | 34.8 | 22.3 |
| upb fall minus up rise, ps | −42.6 | −30.2 | −22.2 |
| upb rise minus up fall, ps | −31.5 | −21.8 | −15.6 |
| UP share, fb at 0.8 × ref | 0.962 | 0.973 | 0.980 |
| DN share, fb at 1.2 × ref | 0.959 | 0.971 | 0.979 |
| PFD supply power at zero offset, µW | 42.5 | 48.5 | 55.3 |
| CPU, s | 49.5 | 41.5 | 35.8 |

UP minus DN width (ps) against the fb offset:

| Offset, ps | slow | tt | fast |
|---|---|---|---|
| −100 | −109.5 | −107.8 | −106.6 |
| −20 | −26.6 | −26.1 | −26.1 |
| −5 | −9.1 | −8.5 | −8.1 |
| 0 | −3.2 | −2.7 | −2.4 |
| +5 | 2.6 | 3.1 | 3.5 |
| +20 | 19.5 | 20.0 | 20.5 |
| +100 | 101.3 | 100.7 | 100.6 |

UPB-low minus DN width (ps), the pair on the main switches:

| Offset, ps | slow | tt | fast |
|---|---|---|---|
| −100 | −99.1 | −100.8 | −101.5 |
| −20 | −16.2 | −19.1 | −21.0 |
| −5 | 1.5 | −1.4 | −2.8 |
| 0 | 7.5 | 4.5 | 3.0 |
| +5 | 13.4 | 10.4 | 8.9 |
| +20 | 30.6 | 27.6 | 26.3 |
| +100 | 112.9 | 108.6 | 106.6 |

There is no dead zone. A 5 ps offset of either sign moves the width difference by about 5.8 ps from its zero-offset value at every corner. The slope is 1.17 within ±5 ps, 1.15 within ±20 ps and 1.04 to 1.05 within ±100 ps. The note "PFD gain above 1 near zero offset" explains the excess above 1. The offsets at zero (−3 ps for UP − DN, +3 to +8 ps for UPB − DN) come from the unequal PMOS and NMOS switch loads of the bench, and will change with the real pump.

We also ran the crossings that the specification's ranges allow, with a copy of the deck that overrides the temperature and supply:

| Crossing | overlap, ps | full_on, ps | slope ±20 ps |
|---|---|---|---|
| ss, 1.14 V, −40 °C, res/cap wcs | 145.4 | 54.5 | 1.13 |
| ff, 1.14 V, 105 °C, res/cap bcs | 94.4 | 27.0 | 1.19 |

The overlap is longest at the slow corner, as intended.

## Open points

- The up and upb edges are not aligned: upb leads up by 16 to 43 ps. At the falling edge of UP both switches of the up pair are briefly off, which the pump has to tolerate (or it can steer its dump switch from its own inverter of upb).
- full_on at the fast corner is 22 ps. Both switches reach their rail, but the plateau is short. A longer overlap at fast would need a reset delay that tracks less with process, which this cell does not have.
- The switch loads are estimates. The numbers above must be rerun with pll_cp in place of them.
