# Logic: a slowly slipping loop kept lock

## Failure

The last design review calibrated the oscillator's deck at -40 C and warmed it to 105 C. Band 10 at V_mid moves by
about -0.82 MHz/C, and band 11, chosen cold, tops out 26 MHz short of 5.0 GHz even at vctrl 1.15 V (schematic blocks
with the extracted bank). The loop then slips cycles, and each 128-cycle lock window reads 1 to 3 counts low. Loss of
lock needed two windows in a row at least 3 counts off, so lock stayed asserted over a loop that had lost its phase.

## Cause

One count of a 128-cycle window is about 19.5 MHz at the oscillator. A loop that falls a few tens of MHz short of its
target sits inside the per-window tolerance, and nothing compared the windows with each other.

## Fix

In lock every window reads the same count as the one that closed the lock, because the counters see a whole number
of cnt_clk edges that does not change while the phase holds. pll_ctrl now adds up each lock window's count less that
of the closing window, and a sum of 3 or more either way (LOL_SLIP) sets lol. The sum is the phase slipped since lock,
in half cnt_clk periods, so slow phase drift over temperature moves it by at most one count.

The logic bench's case slow_slip_in_lock moves the plant's lock point by 1.5 counts a window with relock off. It
expects lol within six windows, COUNT at 1 or 2 and the state LOST; on the logic without the sum it fails twice. The
stock flow on the new logic gave 0.422 ns of setup and 0.090 ns of hold slack (`signoff sim signoff/pll.toml flow`).

The loop's own range over temperature is unchanged. The datasheet states the drift it can follow after calibration
(an estimate), beyond which the loop recalibrates when relock is enabled.
