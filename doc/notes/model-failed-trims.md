# Loop model: gain counts that fail the trim

## Symptom

The model's loop rows read exactly as on a healthy band table when some bands' gain counts fell below DN_MIN. On the test table of tests/test_model.py (32 bands of 280 MHz/V, model only), four bands cut to 8/34.4 of that gain read Δn of 7 to 10 against DN_MIN = 13. The rows still read bw_min 1.94 MHz, bw_max 2.09 MHz and pm_min 56.6°, the healthy table's figures, also with the nominal band among the four.

## Cause

The trim returns no code where Δn fails its range check. bandwidth() listed such a reading in `failed` and went on to the next one, and lock_time() took only the trimmed outcomes of the search sweep. The logic does not drop such a band. It ends calibration in cal_fail and leaves the loop closed on that band at icp = ICP_DEFAULT (9), which is a much weaker loop where Δn is small.

## Fix

bandwidth() now closes a failing reading at ICP_DEFAULT and judges it with the others, so bw_min_mhz, bw_max_mhz and pm_min_deg take that case. The failed readings are still counted in trim_fail_readings, and search_trim_fails counts the outcomes of the search sweep whose trim fails. Two own rows in signoff/pll.toml hold both at 0 (trim_readings and search_trims).

A case whose trim fails never asserts lock, so it has no lock time. lock_time() keeps the trimmed outcomes, and the row on search_trim_fails is what holds the others at none.

| Test table (tests/test_model.py, model only) | bw_min | bw_max | pm_min | trim_fail_readings | search_trim_fails |
|---|---|---|---|---|---|
| healthy | 1.939 MHz | 2.089 MHz | 56.56° | 0 | 0 |
| bands 0 to 3 weak, failing readings dropped (before) | 1.939 MHz | 2.089 MHz | 56.56° | not held | 0 |
| bands 0 to 3 weak, closed at icp 9 (now) | 0.669 MHz | 2.089 MHz | 44.34° | 16 | 0 |
| bands 19 to 22 weak, nominal band 21 among them, dropped (before) | 1.935 MHz | 2.093 MHz | 56.56° | not held | 264 |
| bands 19 to 22 weak, closed at icp 9 (now) | 0.668 MHz | 2.093 MHz | 44.31° | 16 | 264 |

With the nominal band weak, the preset is icp 9 and trimmed reads 0. test_failed_trims_close_at_the_default_code checks that the lowest bandwidth and margin are exactly those of the weak bands at icp 9.

## Figures at the corners

No reading fails on the design's own tables, so the rows read as before apart from the change of C2 in the same edition (the note on the whole capacitance on vctrl). Model bench on the schematic blocks (`signoff sim signoff/pll.toml model --corner C`):

| Figure | tt | slow | fast |
|---|---|---|---|
| trim_fail_readings | 0 | 0 | 0 |
| search_trim_fails | 0 | 0 | 0 |
| nominal Δn / code | 33 / 8 | 44 / 5 | 27 / 11 |

The rows trim_readings and search_trims were judged at tt and fast and met. The slow run had read its configuration before the rows were added, so at slow the figures were printed and not judged by a row.
