# pll_bias: false slow start at ss, -40 C

## Failure

At the ss, -40 C, 1.14 V crossing, tb_bias first reported a start-up time of 30 us after pd fell, and the output current after the restart settled 3.7% away from its value before power-down.

## Cause

The circuit was not at fault. With trap integration at the default reltol the core current drifted in the transient, by an amount that depended on the maximum time step. A short transient of the bias cell alone at that crossing settled at 6.37 uA with 20 ns steps and 6.22 uA with 5 ns, while Gear gave 6.12 uA, the operating-point value. The core's loop gain there is about 0.6 (a DC sweep of the NMOS half with the PMOS mirror replaced by a current source), so the operating point itself is well defined. The drift was integration error on slow, high-impedance gate nodes, and it crossed the 1% band used for the start-up figure.

## Fix

tb_bias runs with Gear integration and reltol 1e-4, and it reads the final current as a 4 us average. The restart then lands on the operating-point current at every corner, and the start-up time at that crossing is 393 ns. tb_vforce_settle was checked against the same change at the slow corner, and its figures moved by less than 1 ns, so it keeps trap.
