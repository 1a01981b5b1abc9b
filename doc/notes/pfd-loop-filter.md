# Loop filter

pll_lf is the passive second-order filter of the loop: R1 in series with C1 from vctrl to vss, and C2 from vctrl to vss. The node between R1 and C1 is labelled c1, so a loop deck can preset it as xlf.c1.

| Element | Build | Target |
|---|---|---|
| R1 | four rppd segments in series, w = 2 µm, l = 41.9 µm, bodies to vss | 21.8 kΩ |
| C1 | twelve cap_cmim units of 27.03 × 27.03 µm in parallel | 13.2 pF |
| C2 | one cap_cmim of 21.1 × 21.1 µm | 0.69 pF, with the rest of C1/12 on vctrl from the other blocks |

pll_cp, pll_vforce and the oscillator's varactors add 0.41 pF on vctrl at typical, so pll_lf's own C2 is that much below C1/12 and the whole capacitance on vctrl is C1/12 (the note on the whole capacitance on vctrl). C2 was one C1 unit (1.10 pF) before. The 2 µm width keeps the resistor's matching and flicker noise down. Every capacitor has its top plate on the signal node.

## Check

benches/tb_pfd_lf.sp drives vctrl with an AC source and reads the current and the voltage at xlf.c1. At 100 kHz the current split between the two branches gives C1, C2 and R1 directly. The extracted C1 and C2 include the rppd's own capacitance to its body, about 20 fF at each end, so they read about 20 fF above the cap_cmim units alone.

```
python3 benches/run_deck.py benches/tb_pfd_lf.sp --corner tt --cells pll_lf
```

All figures come from the schematic, benches/tb_pfd_lf.sp, at each corner's own temperature, with C2 at 21.1 µm.

| Corner | R1, kΩ | C1, pF | C2, pF |
|---|---|---|---|
| tt, 27 °C | 21.80 | 13.22 | 0.691 |
| slow (res/cap wcs), 105 °C | 24.33 | 14.54 | 0.758 |
| fast (res/cap bcs), −40 °C | 19.45 | 11.91 | 0.624 |

Impedance at tt: 11.44 MΩ at 1 kHz, 116.2 kΩ at 100 kHz and 15.48 kΩ at 10 MHz. Each run takes under 0.4 s of CPU. With C2 at one C1 unit, C2 read 1.120, 1.230 and 1.010 pF at the three corners, and 1.230 and 1.011 pF with res/cap wcs and bcs at 27 °C.

The cell has 17 devices: four rppd and thirteen cap_cmim.
