# Loop filter

pll_lf is the passive second-order filter of the loop: R1 in series with C1 from vctrl to vss, and C2 from vctrl to vss. The node between R1 and C1 is labelled c1, so a loop deck can preset it as xlf.c1.

| Element | Build | Target |
|---|---|---|
| R1 | four rppd segments in series, w = 2 µm, l = 41.9 µm, bodies to vss | 21.8 kΩ |
| C1 | twelve cap_cmim units of 27.03 × 27.03 µm in parallel | 13.2 pF |
| C2 | one cap_cmim unit of 27.03 × 27.03 µm | 1.10 pF |

C1 is made of twelve copies of the C2 unit, so C1/C2 stays at 12 over the cap corners. The 2 µm width keeps the resistor's matching and flicker noise down. Every capacitor has its top plate on the signal node.

## Check

benches/tb_pfd_lf.sp drives vctrl with an AC source and reads the current and the voltage at xlf.c1. At 100 kHz the current split between the two branches gives C1, C2 and R1 directly. The extracted C1 and C2 include the rppd's own capacitance to its body, about 20 fF at each end, so they read about 20 fF above the cap_cmim units alone.

```
python3 benches/run_deck.py benches/tb_pfd_lf.sp --corner tt --cells pll_lf
```

All figures come from the schematic, benches/tb_pfd_lf.sp. The corner's temperature is used unless a temperature is given. The 27 °C rows ran on a copy of the deck that overrides the temperature.

| Corner | R1, kΩ | C1, pF | C2, pF |
|---|---|---|---|
| tt, 27 °C | 21.80 | 13.22 | 1.120 |
| slow (res/cap wcs), 105 °C | 24.33 | 14.54 | 1.230 |
| res/cap wcs, 27 °C | 23.96 | 14.54 | 1.230 |
| fast (res/cap bcs), −40 °C | 19.45 | 11.91 | 1.010 |
| res/cap bcs, 27 °C | 19.63 | 11.91 | 1.011 |

Impedance at tt: 11.10 MΩ at 1 kHz, 112.8 kΩ at 100 kHz and 11.66 kΩ at 10 MHz. Each run takes under 0.4 s of CPU.

The cell has 17 devices: four rppd and thirteen cap_cmim.
