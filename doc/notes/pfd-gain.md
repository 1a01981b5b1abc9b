# PFD gain above 1 near zero offset

## Symptom

The first working version of pll_pfd met the overlap (150 ps at the slow corner) but its UP − DN width grew 1.6 times faster than the phase offset near zero, at every corner, with kit transistor gates of about 10 fF standing in for the pump. A loop gain that high pushes the bandwidth well past its ±30 % window, and the trim does not see it because it only measures the oscillator gain.

That version made upb from the same first inverter as up, through an always-on pass gate that stood in for one inverter delay.

## Cause

With 150 ps of overlap at the slow corner, the set edge of the late flop has had only about three gate delays to settle when the reset edge arrives behind it. Any node that is still moving then starts its reset transition from a different level than the same node in the early flop, so the early output falls later than it should. The widths then differ by more than the offset.

The pass gate made this much worse. Its output settles as an RC tail (about 100 ps at the slow corner), and it pulled the shared first inverter's output along with it, so every later stage inherited the tail. With the pass gate taken out and nothing else changed, the slope fell to about 1.1, at a longer overlap.

## Fix

- upb has its own first inverter on q, so no node carries the pass gate's tail.
- The evaluate pair (MN2, MN3) and the reset devices (MN1, MP3) are several times larger, so q falls and recovers faster than the reset loop around it.
- The reset NOR was widened to bring the overlap back to 150 ps at the slow corner.

With pll_cp as the load, the slope was then 1.19 to 1.20 within ±5 ps, 1.18 to 1.20 within ±20 ps and 1.05 to 1.07 within ±100 ps at the slow, typical and fast corners (benches/tb_pfd.sp, schematic). With the wider output stages and keepers of the present cell, which drive the pump's faster switch drivers, it is 1.26 within ±20 ps and 1.08 within ±100 ps at tt and slow (benches/tb_pfd.sp, schematic). The excess builds up within the first 20 ps of offset on either side.

## What is left

At the q nodes the width difference follows the offset within 4 %. The three output stages added the rest, because the late pulse, about 110 ps at tt, was only about three stage delays long, so each stage's falling edge depended on how far its rising edge got. The excess shrinks as the overlap grows (1.14 at 134 ps and about 1.0 at 240 ps, with the pump and filter as the load at tt).

A delay stage after the reset NOR now gives 174 ps of overlap at fast and 362 ps at slow. The width slope within ±20 ps is then 1.07 at slow (benches/tb_pfd.sp, schematic), and the first inverter of each complementary path is narrower, so upb and dnb switch within 8 ps of up and dn. The note "Detector and pump gain at the lock point" gives the gain with the pump and filter as the load and what the longer overlap costs in static phase error.
