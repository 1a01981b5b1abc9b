# pll_cml2cmos: self-biased stage at the slow corner

## Failure

The first pll_cml2cmos was a Bazes complementary self-biased amplifier followed by inverters. DC-coupled, its PMOS pair had only 0.2 to 0.3 V of source-gate voltage, because the CML outputs of pll_div2 sit near 0.9 V. With the inputs AC-coupled and biased from the amplifier's own bias node it worked at typical (duty cycle 51 % after sizing the first inverter), but at ss, 105 °C and 1.14 V with a 6 GHz clock its output stayed low.

## Cause

At the slow corner the two threshold voltages add up to nearly the whole supply. The self-biased tails then run in triode at a small current, the amplifier's output becomes a slow triangle of 0.2 to 0.8 V, and the inverter chain cannot follow it at 3 GHz.

## Fix

The Bazes stage was replaced by a pair of AC-coupled inverters, each biased at its own trip point by 15 kΩ of rppd from output to input. These inverters have no tail, so the input devices see the whole supply. A second inverter on each side, a weak cross-coupled pair that keeps the two sides complementary, and the output driver follow. The b side drives a dummy inverter equal to the driver, so that both sides carry the same load. The PMOS of the second inverter (9 µm against 4 µm NMOS) sets the duty cycle. The first inverters were widened to 6 µm / 12 µm after a run at ss, -40 °C and 1.14 V, where the input devices are close to subthreshold at the trip point.

## Cold crossing

The case below was mended by raising the loads of pll_div2 to about 560 Ω (see the note on the count at ss, -40 °C). The table keeps the figures from before that change.

At ss, -40 °C, 1.14 V with res wcs, pll_bias delivers only 63 µA on ib_div, so pll_div2 runs at about 0.9 mA a latch and its output swing falls to 0.30 V. The self-biased inverters are close to subthreshold at their trip point there, and the converter does not keep up at the top of the range. From the schematic, copies of benches/tb_div.sp with the input frequency and temperature changed:

| Input | ratio_div2 | Divider chain (fb_in) | clk_out swing (V) |
|---|---|---|---|
| 4.3 GHz | 2.000 | counts correctly (ratio_div64 64.000) | 0.00 to 1.15 |
| 5 GHz | 2.000 | counts correctly (ratio_div64 64.011) | 0.11 to 0.96, duty 48.0 % |
| 5.5 GHz | 2.000 | counts correctly (ratio_div64 64.010) | 0.04 to 0.66, fails |
| 6 GHz | 2.000 | miscounts (ratio_tspc1 3.964, ratio_div32 31.91) | 0.04 to 0.53, fails |

pll_div2 itself divides at every point. Neither a larger coupling capacitor, a wider first inverter, a stronger driver nor 20 % larger loads in pll_div2 fixed the 6 GHz case at 0.6 V a side. Loads 33 % larger did, at 0.4 V a side, and more tail current did too but made pll_div2 run free at ff, 105 °C (see the note on the count at ss, -40 °C).

## Result

From the schematic, deck benches/tb_div_nominal.sp with pll_bias feeding ib, 5 GHz input, clk_out loaded by 100 fF and a sg13g2_buf_4. The crossings are copies of the deck with the temperature and supply changed.

| Corner | duty_clk_out | duty_fb_in | clk_out swing (V) |
|---|---|---|---|
| slow | 51.1 % | 51.1 % | -0.02 to 1.16 |
| tt | 50.7 % | 50.7 % | -0.02 to 1.23 |
| fast | 50.3 % | 50.2 % | -0.02 to 1.29 |
| ss, -40 °C, 1.14 V | 48.0 % | 54.7 % | 0.11 to 0.96 |
| ff, 105 °C, 1.14 V | 50.2 % | 50.1 % | -0.02 to 1.17 |
