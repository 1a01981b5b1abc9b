# Logic: relock passed through power-down

## Failure

In the first version of pll_ctrl a loss of lock with relock enabled sent the sequencer back to IDLE, and the start condition moved it on to POWERUP in the next cycle. pd is decoded from IDLE, so the bias and oscillator were switched off for one logic cycle (12.8 ns) on every relock. This was found by reading the RTL before its first simulation.

## Cause

Relock reused the path of a software start (run written 1 in IDLE) instead of starting the calibration directly.

## Fix

A relock, a stalled logic_clk during calibration and a start from IDLE now share one restart branch that loads POWERUP directly. pd stays low through a relock, which the bench's frequency-step and stopped-reference cases exercise.
