# Band table read before the bank had settled

## Symptom

The first version of benches/vco.py stepped the bands in counting order and waited 1.5 ns after each change. Reading a few bands again with a 5 ns wait moved band 15 at the top of the lock window by 13 MHz, which changes the overlap between bands 15 and 16 by the same amount.

## Cause

The step from band 15 to 16 moves every bit. The band bits reach the switches through the 1 kohm source impedance of the bench, and the gate of the band 4 switch is about 0.7 pF, so that gate settles with a time constant near 1 ns. Until it does, the switch resistance is higher and the bank capacitance lower. The frequency error decays with about the same time constant. A change of bit 0 alone settles within 1.5 ns.

## Fix

The bench now visits the bands in Gray order, so only one bit changes at a time, and the wait after a change is 1.1 ns plus 1.0 ns for each bit position above bit 0 (5.1 ns for bit 4). Readings taken this way agree with readings after an 8 ns wait within about 1 MHz, except just after the vctrl step. There the varactor gate bias (21 kohm with the 0.34 pF coupling capacitor) takes a share of the step and releases it over about 8 ns. The bench waits 18 ns after that step, which leaves an error of 1 to 2 MHz on the first bands read at the top of the window. Both errors are small against the overlap, and longer waits would take the bench past its CPU budget.

ngspice allows only 99 `par()` expressions in a deck, so the 128 measures cannot use `par('v(outp)-v(outn)')`. They use `when v(outp)=v(outn)` instead.
