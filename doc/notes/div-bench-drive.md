# Divider bench: drive below the oscillator's least swing

## Failure

benches/tb_div.sp drove pll_div2 with 0.6 V a side, and only at one rate a corner (6 GHz at slow, 5 GHz at tt, 4.3 GHz at fast). The oscillator gives 0.46 V a side at slow and 0.41 V at ss, -40 °C, 1.14 V, so the claim that the chain divides every band that the search can visit was not shown with the drive it gets.

## Fix

The deck now drives the chain with 0.4 V a side through 50 Ω, and runs one transient at each of 4.3, 5.0, 5.5 and 6.0 GHz at every corner. A second chain sees 1.0 V a side, the top of the swing. Every counting stage (pll_div2, the converter into pll_div16, each TSPC stage, fb, cnt_clk, and the 1.0 V chain's pll_div2 and fb) is timed over whole output periods, and the deck prints the worst slip in input periods as max_slip_cycles. clk_out is judged at 5.0 GHz only, the rate at which the fabric takes it.

The run is `python3 benches/crossings.py --divider benches/tb_div.sp` with SIGNOFF_CORNER set, which puts the corner's models, the leaf netlists, pll_div16 and the kit's standard cells in front of the deck. It is also the sign-off bench divider, with the rows divider_count at every corner and crossing_ss_cold_divider at ss, -40 °C, 1.14 V.

The oscillator's least swing is 0.37 V a side (band 31 at V_mid - 0.15 V, ss, -40 °C, 1.14 V), a little below the deck's drive, but there it runs at 4.3 GHz, where the divider has the most margin. The chain is also shown counting on the real tank: the crossing runs add a pll_tspc_div2 after the converter in the vco bench's deck and check both divided clocks in every band's window at every crossing (see the note on the oscillator crossings).

## Least and largest swing

Once the coil's R_s follows temperature (1.30 times at 105 °C, 0.74 times at -40 °C), band 31 swings about 0.33 V a
side at slow, below the 0.4 V at which the chain was shown to count. The deck's two drives are now the parameters
swing_min and swing_max. swing_min is 0.30 V a side, below that figure. It is to be checked against the oscillator
bench's swing_min_v once that bench runs with the temperature-dependent R_s, and it was not checked here. swing_max
is 0.54 V a side, the largest swing that the oscillator bench gives (0.537 V on band 0 at V_mid + 0.15 V at fast,
`signoff sim signoff/pll.toml vco --corner fast`, half the peak-to-peak swing of outp in its log). It replaces the
1.0 V of the second chain, which no band reaches, and sets the thin-oxide stress (see the note on the thin-oxide
stress).

With pll_div2 as it was (clock gates at vdd, 8 µm clock switches), 0.30 V a side failed at ff, 105 °C, 1.14 V with
bcs passives. pll_div2 slipped 10.6 input periods at 4.3 GHz, while 5.0 to 6.0 GHz counted (schematic,
`SIGNOFF_CORNER=ff_bcs_hot_low SIGNOFF_PROCESS=ff SIGNOFF_VDD=1.14 SIGNOFF_TEMP=105 SIGNOFF_RES=bcs SIGNOFF_CAP=bcs
SIGNOFF_HBT=bcs python3 benches/crossings.py --divider benches/tb_div.sp` on the former cell). This is the failure of
the note on the count at ff, 105 °C, 1.14 V again. A smaller clock steers less of the tail away from the track pair
during hold. At ss, -40 °C, 1.14 V with wcs passives the former cell swung 0.29 V a side at 6 GHz, and pll_div16
stopped there (the same command with SIGNOFF_PROCESS=ss SIGNOFF_VDD=1.14 SIGNOFF_TEMP=-40 and wcs passives).

The clock gates of pll_div2 are now biased at 0.75 vdd with 20 µm switches, for the oxide stress. The switch on the
low side then turns fully off, and the count holds at 0.30 V a side everywhere it was run. The figures are in the
note on the thin-oxide stress.
