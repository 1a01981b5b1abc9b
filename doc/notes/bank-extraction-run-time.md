# Oscillator bench past its time-out on the extracted bank

## Symptom

With pll_bank's layout key set in signoff/pll.toml, the vco bench at tt ran past its 6-minute time-out (`signoff sim signoff/pll.toml vco --corner tt`). On the schematic bank it had taken 158 to 226 s.

## Cause

Magic writes every finger as its own transistor, so the bank brought 155 single-finger switches and 19 inverter fingers where the schematic has 21 multi-finger devices. The oscillator deck's own devices are far fewer, so the bank set the run time.

## Fix

layout/merge_fingers.py merges each group of fingers that share gate, bulk, length and channel nets back into one device with ng set to the count and the summed areas and perimeters on each side, and `make layout` writes that netlist from signoff's own extraction. Both configurations point their extracted key at it. The vco bench then took 252 to 267 s a corner, the extra over the schematic coming from the extracted capacitors and their nets, and its time-out is now 7 minutes.

The merged netlist reads about 17 % less switch capacitance than the single-finger one, a difference in how the transistor model treats one multi-finger instance against separate fingers (bank layout document). The bank ratio holds on both.
