# pll_vco: no start-up in the upper bands at ss, -40 °C, 1.14 V

## Failure

The oscillator bench at ss, -40 °C and 1.14 V (typical passives) read bands 0 to 15 normally, but after the step from band 8 to band 24 the tank swing fell from 0.43 V to 1 mV a side and stayed there through every band with bit 4 set, at both edges of the lock window. It came back only when bit 4 was cleared again. The bench still printed a frequency for those bands (about 8.6 GHz), read from crossings of numerical noise on a stopped tank.

From a 20 mV differential kick, band 31 at V_mid - 0.15 V died away at ss, -40 °C, 1.14 V with res and cap wcs, and band 20 at V_mid barely held its swing, so the small-signal loop gain there was at or below 1. From a large initial swing band 20 ran at 0.39 V a side, which is why a start from the bench's off-balance initial condition did not show it. The band search's first trial is band 16, so the oscillator would not have started there and calibration would have timed out.

## Cause

The core is a complementary stack with a PMOS tail. At ss and -40 °C the two thresholds nearly fill the 1.14 V supply, and the operating point left 17 mV across the tail (tank common mode 0.56 V, tail node 1.12 V). The current is then set by the thresholds, not by the tail mirror, and the cross-coupled pairs have too little gm for the tank loss in the upper bands, where the bank is on and the coil's loss is largest against the tank impedance.

## Fix

MN1 and MN2 went from 32 µm to 64 µm (32 fingers). A 20 mV kick on band 31 at V_mid - 0.15 V, ss, -40 °C, 1.14 V, wcs then grew to full swing. The alternatives tried on the same case:

| Change | Starts from a kick | Band 0 at V_mid, tt |
|---|---|---|
| none | no | 5.95 GHz |
| tail 30 times the diode instead of 20 | no | |
| PMOS 76 µm | no | 5.62 GHz |
| NMOS 48 µm | no, decays slowly | |
| NMOS 56 µm | no, decays slowly | |
| NMOS 64 µm, PMOS 40 µm | no | 5.63 GHz |
| NMOS 48 µm, PMOS 76 µm | yes | 5.36 GHz at V_mid - 0.15 V |
| NMOS 64 µm | yes | 5.50 GHz |

The wider pair adds about 0.1 pF a side to the tank, so the whole band table moves down. At typical the range went from 4.482 to 5.878 GHz to 4.291 to 5.449 GHz, and 5.0 GHz moved from band 16 to band 10. The vco bench's floor frequency, which sizes each band's window, went from 5.5 GHz to 5.1 GHz to match. Everything that was fitted to the old band table (the oscillator tables of the logic bench, preset bands) must be regenerated.

## Result

From the schematic, benches/vco.py and the oscillator crossing runs (see the note on the oscillator crossings).

| Run | fmin_ghz | fmax_ghz | overlap_mhz | 5.0 GHz in band |
|---|---|---|---|---|
| tt, before | 4.482 | 5.878 | 28.6 | 16 |
| tt | 4.291 | 5.449 | 23.8 | 10 |
| slow | 4.216 | 5.523 | 18.1 | 10 |
| fast | 4.360 | 5.370 | 28.2 | 10 |
| ss, -40 °C, 1.14 V | 4.405 | 5.670 | 27.9 | |

At ss, -40 °C, 1.14 V the least swing is now 0.37 V a side (band 31 at V_mid - 0.15 V) and both divided clocks count in every band. fmax keeps 5 % or more above its 5.1 GHz limit at the three corners, but only 97 MHz at ff, 105 °C, 1.26 V with res and cap wcs.
