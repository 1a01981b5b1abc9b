# Tank coil

The tank inductor is two identical square spirals in series between outp and outn, so each side of the tank sees one spiral (L_s) to the virtual ground. The spirals are drawn on TopMetal2 with the underpass on TopMetal1, and they sit outside every drawn cell. `model/coil.py` picks the spiral by phase noise and writes its pi model to `build/spice/pll_coil.spice` (`make build/spice/pll_coil.spice`).

## Model

The spiral model is that of "On the Selection of On-Chip Inductors for the Optimal VCO Design" (Zhan, Harjani, Sapatnekar), Sections II and III:

- L_s from the modified Wheeler expression of "Simple Accurate Expressions for Planar Spiral Inductances" (Mohan et al.). It gives 2.91 nH for the paper's test spiral (3 turns, 300 um, 20 um, 10 um).
- R_s from the skin term and the proximity (eddy) term. The field at each turn, K(i), is computed by Biot-Savart with each turn as a closed square on its centre line.
- C_s, C_ox, R_Si and C_Si after "Physical Modeling of Spiral Inductors on Silicon" (Yue and Wong), and their parallel form R_p, C_p at 5 GHz.
- L_tank and g_tank of the differential tank, and the figure of merit L_tank² g_tank², which is proportional to phase noise in the current-limited regime.

The TopMetal2 and TopMetal1 thickness and height are read from the PDK's KLayout 2.5D stack, and the TopMetal2 sheet resistance from Magic's extraction rules, every time the script runs. A missing file or layer stops the script with the file named. The substrate is 50 ohm cm (SG13G2 Process Specification, Substrate Resistivity).

We depart from the paper in two places:

- C_ox is split between the two ends of the spiral, as R_Si and C_Si are. The paper's eq. (3) gives the whole footprint to each end.
- The PDK has no substrate network, so G_sub and C_sub come from a 65 um slab of the nominal resistivity. The depth sets R_p, which adds about 5% to g_tank of the chosen coil. One-off runs of the optimiser with the depth at 20 and 200 um, and with 37.5 and 62.5 ohm cm, moved the chosen coil by at most 4 um in outer length and 0.5 um in width and spacing.

## Optimisation

Every turn count from 1 to 8, outer length from 40 to 300 um in 2 um steps, width from 2 to 30 um and spacing from 2 to 50 um, both in 0.5 um steps, is evaluated. The TopMetal2 rules are kept (width and spacing at least 2 um, spacing at least 5 um for width above 5 um, width at most 30 um). The least L_tank² g_tank² is kept in 0.025 nH bins of L_s, and the coil is the lowest point with L_s from 1.10 to 1.20 nH, the window of the tank budget in the PLL architecture, Budgets. The run takes about 2 s.

![least figure of merit against L_s](../plots/coil_fom.png)

On this substrate the curve falls from 0.8 to 1.9 nH. One-turn spirals (below 0.8 nH) score better but cannot be reached inside the window.

## Chosen coil

Figures from the model (`make build/spice/pll_coil.spice`), at 5 GHz:

| Item | Value |
|---|---|
| turns, outer length, width, spacing | 2, 270 um, 14.0 um, 42.0 um |
| L_s | 1.199 nH |
| R_s | 4.16 ohm |
| Q (ωL_s/R_s) | 9.05 |
| C_s | 5.1 fF |
| C_ox, R_Si, C_Si at each end | 36.2 fF, 2.90 kohm, 17.9 fF |
| coil capacitance a side (C_s + C_p) | 18.0 fF |
| L_tank² g_tank² | 13.7 ps² |

## Tank range

`model/tank.toml` holds the tank capacitance of one side at typical. It holds budget values until the oscillator benches measure them: 0.25 pF fixed, 0.08 pF varactor, 0.31 to 0.77 pF bank. A share of 0.9 of the bank is cap_cmim and moves by -10% at bcs and +10% at wcs. The coil capacitance is added to every band. Before the pi model is written, the script checks that the lowest band lies below 4.9 GHz and the highest above 5.1 GHz at bcs, typical and wcs, and it stops if either fails.

| cap corner | lowest band (GHz) | highest band (GHz) |
|---|---|---|
| bcs | 4.462 | 5.756 |
| typical | 4.321 | 5.633 |
| wcs | 4.193 | 5.517 |

These figures come from the model with the budget capacitances, not from a schematic.
