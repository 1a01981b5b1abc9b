# Loop model: divider latency read one buffer half-period long

## Symptom

The first trace of the divider chain read 760 ps from a tank crossing to the feedback edge at the detector's buffer at typical. Stage by stage, the CML-to-CMOS buffer alone took 322 ps, while each TSPC stage took 78 to 92 ps.

## Cause

The trace took each stage's output edge back to the latest rising edge of its input. That is right for the TSPC stages, which are clocked by a rising edge, but pll_cml2cmos inverts with respect to the pair order it is wired with in pll_core (d2n, d2p). Its rising output follows the falling crossing of d2n − d2p by 122 ps, and the previous rising crossing lies 200 ps before that.

## Fix

Only the signals that clock a TSPC stage are traced through their rising edges. Every other stage is traced to the latest crossing of its input in either direction, which holds as long as the stage follows its input within half of the input's period, as it must to pass the signal at all. The latency at typical is now 545 to 560 ps (the spread is between two versions of pll_div2), and a test with a clock whose falling edge lies nearer than its rising edge checks the rule.
