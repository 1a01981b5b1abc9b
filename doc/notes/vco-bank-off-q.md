# Bank losses with the switches off

## Symptom

The first pll_bank biased its switch nodes through rppd resistors of 8 kohm at bit 0, shorter in proportion for the higher bits. With every bit off (band 0), the small-signal Q of the bank at 5 GHz was 5 (benches/tb_vco_caps.sp, typical). The bank then holds about 0.23 pF of a 0.62 pF side, so it alone would bring the tank Q from about 9 (the coil) down to about 5 at the top band.

## Cause

With a switch off, each plate node sees its junction capacitance in parallel with its bias resistor. The Q of that node is ωRC, about 3 with 8 kohm against 12 fF, and the series plate passes most of that loss to the tank. The resistors had been kept short so that a band change would settle in well under a nanosecond, which only the bench needs. In the loop, the band search holds each band for 16 logic cycles (205 ns).

## Fix

The bias resistors are 2.5 times longer (21 kohm at bit 0, 1/weight of that above). The off bank Q rose to 11 and the on bank stays at 85, while C_off (0.23 pF) and C_on (0.70 pF) barely moved. The node time constant grew to about 0.7 ns, so benches/vco.py waits longer after each band change (see the note on band settling). A further factor of 3 would make the off bank nearly lossless, but it would also triple the wait after each band change in the bench, which the CPU budget of the bench cannot take.
