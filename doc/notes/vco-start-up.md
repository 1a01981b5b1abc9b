# Oscillator core that did not start

## Symptom

The first pll_vco had cross-coupled pairs of 8 um (NMOS) and 16 um (PMOS) and a 20:1 tail mirror of 0.5 um length. At typical, band 16, it did not oscillate. The tank sat at its balanced point with 0.42 mA drawn from the supply (bias branches included) and 1.16 V on the tail node, so the tail PMOS had 40 mV across it.

## Cause

The thresholds of sg13_lv_nmos and sg13_lv_pmos are near 0.5 V at the currents of interest, and a 10 um NMOS carries only about 0.2 mA at V_GS = 0.6 V. With both pairs in series with the tail, a 1.2 V supply leaves no room for a tail in saturation unless the pairs run at low overdrive, which takes width. The small pairs also gave too little transconductance against the coil loss.

## Fix

- The pairs went to 32 um (NMOS) and 50 um (PMOS), and the PMOS wells were tied to the tail node to lower their threshold.
- The mirror went to 0.2 um length with 4 um fingers (diode 8 um, tail 160 um), which keeps it near saturation with about 0.15 V across it.

The core now starts on every band at the three corners (benches/vco.py). At typical the tank runs voltage-limited with about 1.0 V peak differential swing, and the tail carries about 1.5 mA rather than the 2 mA that the mirror ratio sets, because it has only about 0.15 V across it. Wider pairs would raise the current but add tank capacitance beyond what the band plan leaves.
