# Dividers

## Design

pll_div2 is a CML master-slave divide-by-2 clocked by the tank. Each latch has a clock switch pair, a track pair, a hold pair and rppd loads of about 420 Ω, over a tail that mirrors the 100 µA on ib by 17, which gives 1.5 mA a latch at typical. The clock reaches the switches through 80 fF of cap_cmim, and the switch gates are biased at vdd through 10 kΩ. The switch on the high side therefore runs in triode with little drop, which leaves the tail the headroom that the stack would otherwise take (see the note on latch headroom). The tank common mode does not matter to the divider.

pll_cml2cmos takes the CML pair through 75 fF coupling capacitors into two inverters, each biased at its own trip point by 15 kΩ from output to input. A second inverter on each side, a weak cross-coupled pair and an 8 µm / 16 µm driver follow. The b side drives a dummy copy of the driver so that both sides see the same load. Two instances are used, one for clk_out and one for pll_div16.

pll_tspc_div2 is a positive-edge TSPC flop whose inverted output feeds its input, followed by an inverter that buffers the dynamic node. It has no reset, because a toggle flop toggles from any state. pll_div16 is four of them in a chain.

| Cell | Ports, in order | Devices |
|---|---|---|
| pll_div2 | vdd vss ib clkp clkn outp outn | 15 MOS, 6 rppd, 2 cap_cmim, 4 estimated wire loads |
| pll_cml2cmos | vdd vss inp inn out | 16 MOS, 2 rppd, 2 cap_cmim, 1 estimated wire load |
| pll_tspc_div2 | vdd vss clk out | 11 MOS, 1 estimated wire load |
| pll_div16 | vdd vss in out | 4 pll_tspc_div2 |

Note that a noiseless simulation can leave pll_div2 in its balanced state for ever. The divider benches kick one output with a 1 mA, 100 ps current pulse at 0.3 ns, and any deck that contains pll_div2 needs the same or an asymmetric start.

## Benches

Every figure below comes from the schematic. The decks are run as

```
python3 benches/run_deck.py benches/DECK --corner C --cells pll_bias pll_div2 pll_cml2cmos pll_tspc_div2 \
    --include spice/pll_div16.spice $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
```

The tank is a differential sine of 0.6 V a side around vdd/2 through 50 Ω, and pll_bias feeds ib. clk_out drives 100 fF and a sg13g2_buf_4, and fb drives the cnt_clk flop.

| Deck | What it shows | CPU per corner |
|---|---|---|
| tb_div.sp | every stage's ratio at the corner's highest input (6 GHz slow, 5 GHz tt, 4.3 GHz fast), also at 1.0 V a side, and the supply current of each block | 41 to 46 s |
| tb_div_nominal.sp | the same chain at 5 GHz, for the duty cycle of clk_out | 23 to 27 s |
| tb_div_cin.sp | clock input capacitance of one side of pll_div2 at 5 GHz | 15 to 22 s |
| tb_div_tspc.sp | pll_tspc_div2 alone at 3 GHz and at 156.25 MHz | 8 s |

## Results

| Figure | slow | tt | fast |
|---|---|---|---|
| pll_div2, ratio at 6 / 5 / 4.3 GHz (tb_div.sp) | 2.000 | 2.000 | 2.000 |
| pll_div16 and cnt_clk, ratio to the input (tb_div.sp) | 32.007, 64.000 | 32.005, 64.000 | 32.003, 64.000 |
| pll_div2 output swing, single ended (tb_div.sp) | 0.35 V | 0.40 V | 0.38 V |
| clk_out duty cycle at 5 GHz (tb_div_nominal.sp) | 51.1 % | 50.7 % | 50.3 % |
| clock input capacitance, one side, small signal and large signal (tb_div_cin.sp) | 26.7, 26.2 fF | 26.4, 26.1 fF | 26.1, 25.9 fF |
| pll_tspc_div2 at 3 GHz, ratio (tb_div_tspc.sp) | 2.000 | 2.000 | 2.000 |

The ratio is the mean output period over the input period, taken over 20 output periods for pll_div2 and the converters, 10 to 3 for the flops and 1 for cnt_clk. A lost or extra input edge moves the mean by at least one input period divided by that count, far above the 0.01 seen here. The large-signal capacitance is the quadrature part of the fundamental of the pin current at 0.6 V a side.

Supply at typical, from tb_div.sp at 5 GHz:

| Block | Current | Power |
|---|---|---|
| pll_div2 | 2.94 mA | 3.53 mW |
| pll_cml2cmos driving clk_out | 1.14 mA | 1.37 mW |
| pll_cml2cmos driving pll_div16 | 0.84 mA | 1.01 mW |
| pll_div16 | 0.13 mA | 0.16 mW |
| two pll_tspc_div2 at 3 GHz (tb_div_tspc.sp) | 0.12 mA | 0.14 mW |

## Crossings

Copies of tb_div.sp and tb_div_nominal.sp were run at ss, -40 °C, 1.14 V (res and cap wcs) and at ff, 105 °C, 1.14 V (res and cap bcs), at 4.3, 5 and 6 GHz. At ff, 105 °C every stage divides at both ends of the range. At ss, -40 °C pll_div2 divides everywhere, but pll_cml2cmos fails above about 5.5 GHz and the divider chain miscounts at 6 GHz (see the note on the self-biased stage at the slow corner). The benches set `.option rshunt=1e12` so that the operating point converges at -40 °C (see the note on the operating point at -40 °C).

The clock switch gates of pll_div2 swing above vdd by the coupled tank amplitude, up to about vdd + 0.85 V with a 1.0 V swing a side. Gate-oxide reliability has not been checked.
