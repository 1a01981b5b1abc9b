# Detector and pump benches: charge measured during start-up

## Failure

benches/tb_pfd.sp ramped the supply in 0.3 ns, started the transient from uic and integrated the pump's net charge from 19 ns on. It reported −6.0 fC per cycle at zero offset at tt and −23 fC at ss, 1.14 V and −40 °C, which a pump bench built the same way would have read as about 95 ps and 600 ps of static phase error.

## Cause

With uic every node of the pump starts at zero. The dump node is held by the buffer and 0.94 pF, and the cascode bias lines by weak diodes, so they come up slowly: the dump node settles by about 50 ns at tt and only by about 300 ns at ss, −40 °C. Until then the dump voltage differs from out, and each steering edge moves charge between the cascode nodes and out. Settled, the same pump gives a fraction of a femtocoulomb.

## Fix

- Every pump deck starts from the operating point. The flops' dynamic nodes (q and x of both flops, q of the feedback divider stage) have no DC state, so they are set idle with `.ic`, which ngspice applies only while it solves the operating point. vctrl and the C1 node start at the level under test the same way.
- A figure stands only where two successive windows agree. tb_pfd.sp prints pump_settle, the change of the net charge per cycle from its first two to its last two cycles. benches/pfdcp.py holds each offset for three reference cycles, measures the last two, and fails when they differ by more than 0.01 fC plus the charge of 0.25 ps of offset plus 2.5 % of the charge. The last term is real and not start-up: a net charge moves vctrl between the windows, C2 hands it to C1 with a time constant of about 22 ns, and the pump's charge follows vctrl by about 20 fC/V at code 31.
- pfdcp waits four reference cycles before its first offset, because the feedback divider stage and the kit buffers need them before their edges repeat within 0.5 ps.

At tt, tb_pfd.sp now gives −0.29 fC per cycle at zero offset (code 6), and its two windows agree within 0.003 fC.
