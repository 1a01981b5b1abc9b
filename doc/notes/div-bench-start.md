# Divider benches: operating point at -40 °C

## Failure

benches/tb_div.sp stopped before the transient at ss, -40 °C and 1.14 V. The operating point failed with gmin stepping and source stepping, and ngspice reported a time step too small.

## Cause

The TSPC flops in pll_div16 and the cnt_clk flop leave nodes with no DC path (the output latch node while its clock is low, and the nodes between stacked devices). At -40 °C the leakage that normally ties them down is too small for the Newton solver.

## Fix

The divider decks set `.option rshunt=1e12`, which puts 1 TΩ from every node to ground. That is 1 pA at 1 V, and the typical run of benches/tb_div_nominal.sp gives the same figures with and without it. The cells themselves are unchanged.
