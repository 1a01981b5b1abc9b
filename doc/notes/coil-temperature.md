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
