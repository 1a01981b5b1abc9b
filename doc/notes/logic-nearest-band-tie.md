# Failed calibration judged against a near tie

## Symptom

After the oscillator tables were regenerated on the extracted bank, the logic bench reported one failed check out of 375: in gain_out_of_range, with the oscillator's gain forced to zero, calibration ended in FAILED as it must, but on band 10 where the check expected band 9 (`python3 benches/logic.py`).

## Cause

At tt on the new table, band 9 sits 24.0 MHz above 5.0 GHz at V_mid and band 10 24.7 MHz below it. The logic's nearest-of-two step compares counts whose resolution is about 10 MHz (one count of its 256-cycle window), so it cannot tell the two apart, and either is a correct end. The check for a failed calibration compared the band for equality with the nearest one, while the check for a successful calibration already allows any band within two counts of the nearest. The old table had no such tie.

## Fix

The failed-calibration check now uses the same rule as the successful one: the band left behind must be within two counts of the nearest band's distance from the target. A band farther from the target than the nearest one by more than two counts still fails it. The logic is unchanged.

## Second tie, in the hold-open check

With the bank's clamps drawn, the oscillator tables were regenerated (`make osc-tables`), and the logic bench (`signoff sim signoff/pll.toml logic`) failed one check of 386: in register_overrides, calibration under HOLD_OPEN ended on band 7 where the check expected band 8. On the new tt table band 7 sits 27.2 MHz above 5.0 GHz at V_mid and band 8 24.2 MHz below it, again closer than one count (9.8 MHz). The hold-open check compared the band for equality, so it now uses the same two-count rule as the other two checks. The same run then passed all 386 checks. The logic is unchanged.
