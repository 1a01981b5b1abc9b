# PFD overlap too long

## Symptom

The first pll_pfd took its reset from a NAND of the buffered UP and DN nodes, followed by an inverter. At the typical corner the UP/DN overlap came out at 213 to 278 ps, while the slow corner, where it is longest, must give 150 ps.

## Cause

Gates in this kit take 40 to 65 ps a stage at the typical corner with realistic fanout. The reset loop ran through five of them (first output inverter, NAND, inverter, x, q), and the q node also carried the output stage's gate load.

## Fix

The reset now comes from a NOR of the two q nodes, which is the same AND in the other polarity, and drives x directly. The loop is three stages (NOR, x, q). The NOR's PMOS width is the delay element. With pll_cp as the load, 2 µm gives 150.1 ps at the slow corner, 107.7 ps at typical and 76.9 ps at fast (benches/tb_pfd.sp, schematic).

The overlap was later lengthened on purpose by a delay stage after the NOR, so that the late pulse passes the output stages with its width unchanged (see the note "Detector and pump gain at the lock point").
