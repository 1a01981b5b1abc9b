# Failed calibration judged against a near tie

## Symptom

After the oscillator tables were regenerated on the extracted bank, the logic bench reported one failed check out of 375: in gain_out_of_range, with the oscillator's gain forced to zero, calibration ended in FAILED as it must, but on band 10 where the check expected band 9 (`python3 benches/logic.py`).

## Cause

At tt on the new table, band 9 sits 24.0 MHz above 5.0 GHz at V_mid and band 10 24.7 MHz below it. The logic's nearest-of-two step compares counts whose resolution is about 10 MHz (one count of its 256-cycle window), so it cannot tell the two apart, and either is a correct end. The check for a failed calibration compared the band for equality with the nearest one, while the check for a successful calibration already allows any band within two counts of the nearest. The old table had no such tie.

## Fix

The failed-calibration check now uses the same rule as the successful one: the band left behind must be within two counts of the nearest band's distance from the target. A band farther from the target than the nearest one by more than two counts still fails it. The logic is unchanged.
