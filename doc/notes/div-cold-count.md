# Divider chain: count at 6 GHz at ss, -40 °C, 1.14 V

## Failure

At ss, -40 °C and 1.14 V, pll_bias gives only 63 to 72 µA on ib_div (res wcs and typ), so each pll_div2 latch runs at about 1 mA and its output swing falls to 0.29 V. pll_cml2cmos then stopped following above about 5.5 GHz input. With 0.4 V a side at 6 GHz the chain read 3.97 input periods a TSPC period at res typ and 4.26 at res wcs, where 4 is right, so the count was wrong (benches/tb_div.sp, schematic).

## Cause

The first two inverters of pll_cml2cmos sit at their trip points, where both devices are close to threshold at ss and -40 °C. With 0.21 V peak to peak at its gate the first inverter gave a gain of about 1.9 at 2.5 to 3 GHz and the second about 1.3, which is not enough to reach the rails at 3 GHz.

## Fix

The loads of pll_div2 went from 3 µm to 4 µm of rppd (about 420 Ω to 560 Ω), which raises the swing into the converter by a third at the same current.

A first attempt raised the tails from 17 to 22 times the ib diode instead. It mended the cold case, but at ff, 105 °C and 1.14 V, where ib_div is 137 µA, the extra current pulled the output common mode down until the latches ran free near 3.3 GHz and ignored a 4.4 GHz clock (ratio 1.2 instead of 2). The tails stay at 17.

Note that pll_cml2cmos driving clk_out does not reach the rails with a 6 GHz input at ss, -40 °C (0.00 to 0.41 V). clk_out is only used in lock at 5.0 GHz, where it swings fully. The converter that feeds pll_div16 reaches the rails at every rate.

## Result

From the schematic, benches/tb_div.sp at 0.4 V a side through 50 Ω, run with `python3 benches/crossings.py --divider benches/tb_div.sp` at each corner. max_slip_cycles is the worst slip of any counting stage, in input periods, over 4.3, 5.0, 5.5 and 6.0 GHz; one lost edge gives at least 1.

| Corner | max_slip_cycles | pll_div2 swing at 6 GHz | clk_out duty at 5 GHz | pll_div2 current at 5 GHz |
|---|---|---|---|---|
| tt | 0.018 | 0.40 V | 50.6 % | 2.83 mA |
| slow | 0.022 | 0.36 V | 50.6 % | 2.43 mA |
| fast | 0.014 | 0.37 V | 50.6 % | 2.84 mA |
| ss, -40 °C, 1.14 V, typ passives | 0.047 | 0.32 V | 51.2 % | 2.03 mA |

A run of the deck took 160 to 179 s of CPU at the crossings.

Before the change the same deck at ss, -40 °C, 1.14 V failed its clk_out measure at 6 GHz and the converter into pll_div16 lost edges. At typical pll_div2 now draws 2.83 mA against 2.94 mA before, because the larger loads leave the tails a little less headroom, so its power fell from 3.53 to 3.40 mW. The other crossings are in the note on the oscillator crossings, and the sign-off row crossing_ss_cold_divider holds the slow corner's process and passives at -40 °C and 1.14 V.
