# PMOS pin positions in the leaf schematics

## Failure

The first netlist of pll_bias had the drain and source of every PMOS swapped (for example `XM3 vdd pg ng vdd` for a device meant to have its source on vdd).

## Cause

The labels were placed on the assumption that sg13_lv_pmos.sym has the same pin positions as sg13_lv_nmos.sym. It does not. On an unrotated PMOS instance at (x, y), S is at (x+20, y-30) and D at (x+20, y+30), the reverse of the NMOS.

## Fix

Labels on PMOS devices are placed with the source at the top and the drain at the bottom. Both netlists (pll_bias and pll_vforce) were read against the intended connections after the change.
