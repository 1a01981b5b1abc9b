# Coil resistance at temperature

## Failure

The coil's pi model held R_s at 4.16 ohm at every corner, so the slow corner (105 °C) and the cold corners (-40 °C) saw the series loss of 27 °C. A review run with R_s scaled by hand to 1.30 times read band 31 at 0.33 V a side at slow, below the 0.4 V a side at which the divider is proven.

## Cause

model/coil.py computes R_s from the sheet resistance of TopMetal2 in Magic's extraction rules, which has no temperature. The kit's text files give no temperature coefficient for TopMetal2 either.

## Fix

The series resistors r1 and r2 of the written model take a resistor model with aluminium's coefficient, 3.9·10⁻³ per kelvin, referred to 27 °C (`.model pll_coil_metal r tc1=0.0039 tnom=27`). That is the usual figure for aluminium interconnect and stands in for the kit's until one can be read. R_s is then 1.304 times its 27 °C value at 105 °C and 0.739 times at -40 °C. tests/test_coil.py writes the model with `python3 -m model.coil` and reads the resistance from p to n back from ngspice at 27, 105 and -40 °C.

The inductance, the substrate network and the choice of the coil do not change. benches/crossings.py (half R_s) and benches/osc_noise.py (R_s of the noise model) read the new resistor lines.

## Swing over every band

`swing_min_v` and `swing_max_v` of the vco bench are the least and largest swing a side over every band at both edges of the lock window, half the peak-to-peak of v(outp) in each band's reading window. Figures from the schematic core with the extracted bank:

| Run | Coil | swing_min_v | swing_max_v |
|---|---|---|---|
| slow (ss, 105 °C, 1.14 V, wcs), `signoff sim signoff/pll.toml vco --corner slow` | at 105 °C, 1.30 times | 0.312 (band 31, V_mid - 0.15 V) | 0.444 (band 0, V_mid + 0.15 V) |
| slow, vco crossing deck, `SIGNOFF_CORNER=slow python3 benches/crossings.py --oscillator build/spice/pll_coil.spice` | at 105 °C | 0.312 | |
| the same with tc1 = 0 in a copy of the model (build/spice/pll_coil_no_tc.spice) | at 27 °C | 0.393 | |
| ff, 105 °C, 1.14 V, bcs, `python3 benches/crossings.py --blocks pll_vco --crossings ff_bcs_hot_low --no-half-rs` | at 105 °C | 0.438 | |
| tt, `signoff sim signoff/pll.toml vco --corner tt` | at 27 °C | 0.460 (band 31, V_mid - 0.15 V) | 0.513 (band 0, V_mid + 0.15 V) |
| fast (ff, -40 °C, 1.26 V, bcs), same with `--corner fast` | at -40 °C, 0.74 times | 0.529 | 0.552 |
| ss, -40 °C, 1.14 V, wcs, same with `--corner slow --at temp=-40 --at vdd=1.14` | at -40 °C | 0.414 (band 31, V_mid - 0.15 V) | 0.481 (band 0, V_mid + 0.15 V) |

The crossing deck is the vco bench's band table with a pll_tspc_div2 after the converter, so its swings come from the same readings. The hot coil takes about 0.08 V a side off the least swing at slow. Band 31 at V_mid - 0.15 V now swings 0.31 V a side there, below the 0.4 V a side at which the divider bench drives pll_div2. The divider is mended separately. Its bench is to be driven at swing_min_v and its stress case at swing_max_v.

The hot coil also slows the start in the upper bands at slow: the least growth from a 10 mV kick is 16.3 % a cycle there (see the note on the kick inside the vco bench), and every band still starts.
