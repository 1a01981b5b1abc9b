# Dividers: extra counts at 4.3 GHz at ff, 105 C, 1.14 V

## Failure

The crossing ff at 105 C and 1.14 V with res, cap and hbt bcs was added to benches/crossings.py with the pump's DN
compliance repair. There the divider deck (benches/tb_div.sp, driven at 0.4 V a side) counted 27.7 input periods per
divided period at 4.3 GHz instead of 32, a slip of 12.9 input periods, while 5.0, 5.5 and 6.0 GHz divided correctly
(`python3 benches/crossings.py --blocks dividers --crossings ff_bcs_hot_low --no-half-rs`, schematic). The
oscillator reaches 4.29 GHz at that crossing (band 31 at V_mid + 0.15 V) and swings at least 0.48 V a side there.

## Cause

Not traced yet. Fewer input periods per divided period means extra toggles, which points at pll_div2 running on its
own at the slow edges of a low input rate, where the fast, hot devices give its latches the most gain.

## Fix

Not mended yet. The case stands in signoff/pending as crossing_ff_hot_divider.
