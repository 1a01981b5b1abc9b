# pll_bank layout

pll_bank is the one drawn block of the IP. It is a 5-bit binary bank across the tank: each bit is a cap_cmim plate from outp to node a, an NMOS switch from a to b, and a matching plate from b to outn. With the bit off, rppd resistors hold a and b near vdd through the bit's inverter, so the switch junctions are reverse biased. An NMOS clamp with its gate on vdd sits between the inverter's PMOS and the resistors, so the off node stops about a threshold below vdd, and a weak bleed NMOS (0.15/2 um, gate on vdd) to vss holds it there. With the plate's share of the tank swing on top, the off switches then stay within the 1.32 V that every sg13_lv device is held to. layout/pll_bank.tcl draws it with the kit's device generators in Magic. `make layout` writes build/layout/pll_bank.gds (Magic's GDS with the EXTBlock layer added by layout/finish_gds.py) and build/layout/pll_bank.spice, the netlist that every bench simulates.

![pll_bank](plots/bank_layout.png)

## Floorplan

The block is mirrored about a vertical axis, with outp and node a on the left and outn and node b on the right, so the two tank nodes see the same wiring. It is 69 um wide and 95 um tall.

- Slices. Each bit is a horizontal slice, bit 4 at the bottom next to the inverters and bit 0 at the top. A slice holds its switch rows on the axis, its two rppd chains above them and its two plates at the outer edges.
- Plates. The top electrode (TopMetal1) is on the tank side. Every top plate has a full-height TopMetal1 strap to a spine 10 um wide on the outer edge, which ends in the outp or outn pin at the top edge. The spine is that wide because it carries the whole bank's current. The bottom plates (Metal5) face inward and join the a or b spine (Metal3 and Metal4, 8.8 to 10.0 um from the axis) through a via4 row.
- Switches. The switches have 2.8 um fingers: bit 0 one row of 5, bit 1 two rows of 5, bit 2 two rows of 10, bits 3 and 4 two and four rows of 20, at a 4.2 um row pitch. In rows with an even finger count a and b are swapped from one row to the next, so both sides carry the same junction area.
- Strips. The generator's Metal2 strips are left off and the contacts cover the middle 34 % of each strip. Each a strip is lifted to Metal2 and Metal3 in the upper half of the row and each b strip in the lower half, under a Metal3 bar that runs to its own spine. a and b then meet only on the short contacted Metal1, because every fF between them loads each node like 2 fF to ground when the bit is off.
- Gates. Each row's joined gate (Metal2) reaches the bit's band trunk (Metal4), which runs straight up from the bit's inverter. The off node runs up on Metal5 from the inverter's drains and joins the two rppd chains at the axis.
- Bias. The rppd chains run horizontally above each slice's rows, inner end at the axis, outer end on a or b. Bit 0 is 7 segments of 5.72 um, bit 1 5 of 4 um, bit 2 3 of 3.34 um, bits 3 and 4 one of 5 and 2.5 um, all 0.5 um wide on the substrate (vss).
- Control strip. The five inverters sit in a row at the bottom (bits 3, 1, 0, 2 and 4 from left to right, 3.4 um apart), NMOS on a vss tap rail, PMOS under an n-well with a vdd tap rail. vdd, vss and band0 to band4 are Metal2 pins on the bottom edge.
- Clamps and bleeds. Above the n-well each bit's clamp stands in its inverter's column with its gate contact on the vdd tap rail (2 um fingers: one at bits 0 to 2, two at bit 3, four at bit 4). Its drains join the PMOS drains on Metal3, and its sources land on the off line (Metal5) through a via stack. A second vss tap rail, joined to the tie columns, runs above the clamps. The bleeds lie above it, drain under the off line and source down to the rail, and their gates reach a Metal1 vdd line fed from the vdd pin on Metal2. At 0.15 um the generator's joined gate bar on Metal1 comes within 0.12 um of the drain and source pads, so the bleeds' gate contacts are drawn unjoined and at half length.
- Substrate ties. Two tap columns 12.0 to 12.6 um from the axis, under the plates and 2 um clear of the spines, keep every N+ diffusion within 20 um of a tie.

## Two extracted netlists

Magic writes every finger of a switch as its own transistor. With those 155 single-finger switches the vco bench ran past its 6 minutes at tt, and the whole-loop runs would take several times their budget. layout/merge_fingers.py therefore reads signoff's own extraction (`signoff extract signoff/bank.toml pll_bank`) and merges the fingers of each switch back into one device with ng set to the finger count and the summed junction areas and perimeters of each side. The capacitors are copied unchanged. signoff checks that this netlist matches the schematic and holds at least half of Magic's capacitance, and both configurations simulate it.

The two netlists do not give the same capacitance. With the same total junction areas, PSP gives a single-finger instance about 0.3 fF more on each of drain and source than one finger of a multi-finger instance (a test deck of two 3 um fingers against one ng=2 device, ff, -40 C). The schematic's multi-finger switches are modelled the second way. We sign off on the merged netlist and quote the single-finger reading beside it, because it is the lower one.

## Figures

All from the extracted layout, capacitance only.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| bank ratio, merged netlist (limit 2.5) | 3.08 | 3.25 | 2.90 | `signoff run signoff/bank.toml` |
| bank ratio, signoff's single-finger netlist | 2.67 | 2.81 | 2.52 | `signoff sim signoff/bank.toml bank --corner C -D merged=` |
| differential capacitance, every bit on (fF) | 364.1 | 399.0 | 329.0 | as above |
| differential capacitance, every bit off, merged (fF) | 118.1 | 122.8 | 113.3 | as above |

The clamps cost about 4 fF of off capacitance against the bank with its off nodes at vdd (ratio 3.20 / 3.37 / 3.01 merged, 2.74 / 2.88 / 2.59 single-finger), because the junctions see about a threshold less reverse bias. The single-finger reading at fast stands 0.02 above the limit.

| Wiring capacitance (Magic, tt) | a0 | b0 | a4 | b4 | outp | outn |
|---|---|---|---|---|---|---|
| total on the node (fF) | 6.41 | 6.26 | 39.8 | 40.1 | 20.6 | 20.6 |

Of the 6.4 fF on a0, 3.6 fF is to vss, 1.3 fF to b0 (which counts twice), 0.5 fF to outp (parallel to the plate) and 0.4 fF to band0. Between a4 and b4 there is 21.4 fF.

## What was not run

Resistance was not extracted, so the straps, vias, spine and the spreading resistance of the partly contacted strips are not in any simulation. The ratio was not run with mismatch. Antenna and density rules were not run (signoff runs density only on a finished tile).
