# Divider bench: drive below the oscillator's least swing

## Failure

benches/tb_div.sp drove pll_div2 with 0.6 V a side, and only at one rate a corner (6 GHz at slow, 5 GHz at tt, 4.3 GHz at fast). The oscillator gives 0.46 V a side at slow and 0.41 V at ss, -40 °C, 1.14 V, so the claim that the chain divides every band that the search can visit was not shown with the drive it gets.

## Fix

The deck now drives the chain with 0.4 V a side through 50 Ω, and runs one transient at each of 4.3, 5.0, 5.5 and 6.0 GHz at every corner. A second chain sees 1.0 V a side, the top of the swing. Every counting stage (pll_div2, the converter into pll_div16, each TSPC stage, fb, cnt_clk, and the 1.0 V chain's pll_div2 and fb) is timed over whole output periods, and the deck prints the worst slip in input periods as max_slip_cycles. clk_out is judged at 5.0 GHz only, the rate at which the fabric takes it.

The run is `python3 benches/crossings.py --divider benches/tb_div.sp` with SIGNOFF_CORNER set, which puts the corner's models, the leaf netlists, pll_div16 and the kit's standard cells in front of the deck. It is also the sign-off bench divider, with the rows divider_count at every corner and crossing_ss_cold_divider at ss, -40 °C, 1.14 V.

The oscillator's least swing is 0.37 V a side (band 31 at V_mid - 0.15 V, ss, -40 °C, 1.14 V), a little below the deck's drive, but there it runs at 4.3 GHz, where the divider has the most margin. The chain is also shown counting on the real tank: the crossing runs add a pll_tspc_div2 after the converter in the vco bench's deck and check both divided clocks in every band's window at every crossing (see the note on the oscillator crossings).
