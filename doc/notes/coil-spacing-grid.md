# Coil optimum on the edge of the spacing grid

The first enumeration limited the spacing to 20 um. Its best coil in the L_s window had a spacing of 19.5 um, one step from that limit (2 turns, 214 um, 11.5 um wide, L_s 1.200 nH, Q 8.64, L_tank² g_tank² 14.5 ps²). The grid had picked the coil, not the model.

Cause: the proximity term dominates R_s at 5 GHz on TopMetal2. The field that a turn sees from its neighbour falls with distance, so the model rewards wide spacing until the turns lose mutual inductance. No layout rule sets an upper limit on spacing.

Fix: the spacing grid now runs to 50 um. The optimum moved inside it to 42 um (2 turns, 270 um, 14 um wide, L_s 1.199 nH, Q 9.05, 13.7 ps², 6% lower). The script now prints a warning when the chosen spacing lies on the upper edge of its grid.

Both runs used `python3 -m model.coil` on the PDK's TopMetal2 data, and their figures come from the model.
