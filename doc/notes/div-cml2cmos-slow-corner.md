# pll_cml2cmos: self-biased stage at the slow corner

## Failure

The first pll_cml2cmos was a Bazes complementary self-biased amplifier followed by inverters. DC-coupled, its PMOS pair had only 0.2 to 0.3 V of source-gate voltage, because the CML outputs of pll_div2 sit near 0.9 V. With the inputs AC-coupled and biased from the amplifier's own bias node it worked at typical (duty cycle 51 % after sizing the first inverter), but at ss, 105 °C and 1.14 V with a 6 GHz clock its output stayed low.

## Cause

At the slow corner the two threshold voltages add up to nearly the whole supply. The self-biased tails then run in triode at a small current, the amplifier's output becomes a slow triangle of 0.2 to 0.8 V, and the inverter chain cannot follow it at 3 GHz.

## Fix

The Bazes stage was replaced by a pair of AC-coupled inverters, each biased at its own trip point by 15 kΩ of rppd from output to input. These inverters have no tail, so the input devices see the whole supply. A second inverter on each side, a weak cross-coupled pair that keeps the two sides complementary, and the output driver follow. The b side drives a dummy inverter equal to the driver, so that both sides carry the same load. The PMOS of the second inverter (9 µm against 4 µm NMOS) sets the duty cycle. The first inverters were widened to 6 µm / 12 µm after a run at ss, -40 °C and 1.14 V, where the input devices are close to subthreshold at the trip point.

## Open point

At ss, -40 °C, 1.14 V and 6 GHz input, the instance that drives clk_out (100 fF of wire and a sg13g2_buf_4) swings only 0.06 to 0.72 V with a duty cycle of 29 %. The instance that drives pll_div16 still counts correctly there (ratio_div32 32.008, ratio_div64 64.006). At the nominal 5 GHz the clk_out instance is rail to rail at that crossing, with a duty cycle of 52.9 %. Only the band search visits 6 GHz, and it counts through the divider chain, so this has been left as it is.

## Result

From the schematic, deck benches/tb_div_nominal.sp, 5 GHz input, clk_out loaded by 100 fF and a sg13g2_buf_4:

| Corner | duty_clk_out | duty_fb_in | clk_out swing (V) |
|---|---|---|---|
| slow | 51.3 % | 51.5 % | -0.01 to 1.15 |
| tt | 50.7 % | 50.7 % | -0.02 to 1.23 |
| fast | 50.3 % | 50.2 % | -0.02 to 1.30 |
| ss, -40 °C, 1.14 V | 52.9 % | 52.8 % | 0.02 to 1.14 |
| ff, 105 °C, 1.14 V | 50.2 % | 49.9 % | -0.02 to 1.16 |
