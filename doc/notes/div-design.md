# Dividers

## Design

pll_div2 is a CML master-slave divide-by-2 clocked by the tank. Each latch has a clock switch pair, a track pair, a hold pair and rppd loads of about 560 Ω, over a tail that mirrors the 100 µA on ib by 17, which gives 1.4 mA a latch at typical. The loads were raised from 420 Ω for the swing that pll_cml2cmos needs at ss and -40 °C (see the note on the count at ss, -40 °C). The clock reaches the switches through 80 fF of cap_cmim, and the switch gates are biased through 10 kΩ from ckb, a tap at 0.75 vdd on an rppd divider. The 20 µm switch on the high side runs in triode with little drop, which leaves the tail the headroom that the stack would otherwise take (see the note on latch headroom), and the gate stays below 1.32 V at the oscillator's largest swing (see the note on the thin-oxide stress). The tank common mode does not matter to the divider. The hold pairs are 24 µm and the track pairs 20 µm. At ff, 105 °C and 1.14 V the tails sit in deep triode and the clock never steers the whole tail, so the hold pair must be the stronger one or the latch follows its neighbour through the track pair at 4.3 GHz (see the note on the count at ff, 105 °C, 1.14 V).

pll_cml2cmos takes the CML pair through 75 fF coupling capacitors into two inverters, each biased at its own trip point by 15 kΩ from output to input. A second inverter on each side, a weak cross-coupled pair and an 8 µm / 16 µm driver follow. The b side drives a dummy copy of the driver so that both sides see the same load. One instance drives clk_out.

pll_div16 takes d2p and d2n straight from pll_div2 and divides them by 16 in four current-mode stages, each the latch pair of pll_div2 without its coupling capacitors and gate bias. The clock switches sit on the outputs of the stage before, so clock and data share one common mode, and they are twice as wide as the track pairs so that the 0.34 V swing at ss, -40 °C still steers the whole tail. The tails mirror ib, the bias of the mirror diode in pll_div2. pll_cmldiv2, the first stage, runs 200 µA a latch for a clock of up to 3 GHz, and the three later stages, pll_cmldiv2_low, 100 µA. Their rppd loads (2.3 and 4.6 kΩ) give about 0.47 V at typical. pll_cml2cmos_slow turns the last stage's 156.25 MHz pair into fb: a differential pair with a PMOS mirror load over a 50 µA tail, a PMOS gain stage with a 25 µA pull-down and an inverter. No node of pll_div16 but the converter's last two moves rail to rail, and those switch slowly, so every device stays within 1.32 V (see the note on the thin-oxide stress).

The logic_clk and cnt_clk flops of pll_core run at 156.25 MHz and are pll_toggle, a static master-slave toggle flop of transmission gates with clocked keepers. Its clock enters through about 15 kΩ of rppd, and 3 to 8 fF of cap_cmim on every internal node slow its edges, so that no node passes a rail by more than about 40 mV at fast and every device stays within 1.32 V (see the note on the thin-oxide stress). It is static, so it has no floating node, and a bench that needs a known start presets its node q high, which makes the first rising clock edge raise out. Its latency from clock to out is 400 to 720 ps over the corners, against about 90 ps for the TSPC flop it replaced at tt. The pfdcp bench measures its feedback path's delay and moves the clock by it, and block_noise's detector run measures the offset of its edges and runs again with the feedback clock moved by it. The TSPC flop (pll_tspc_div2) is no longer in the design, and its schematic stays in the project's history.

| Cell | Ports, in order | Devices |
|---|---|---|
| pll_div2 | vdd vss ib clkp clkn outp outn | 15 MOS, 8 rppd, 2 cap_cmim, 4 estimated wire loads |
| pll_cml2cmos | vdd vss inp inn out | 16 MOS, 2 rppd, 2 cap_cmim, 1 estimated wire load |
| pll_cmldiv2 | vdd vss ib clkp clkn outp outn | 14 MOS, 4 rppd, 2 estimated wire loads |
| pll_cmldiv2_low | vdd vss ib clkp clkn outp outn | 14 MOS, 4 rppd, 2 estimated wire loads |
| pll_cml2cmos_slow | vdd vss ib inp inn out | 9 MOS, 1 estimated wire load |
| pll_div16 | vdd vss ib inp inn out | 1 pll_cmldiv2, 3 pll_cmldiv2_low, 1 pll_cml2cmos_slow |
| pll_toggle | vdd vss clk out | 24 MOS, 1 rppd, 8 cap_cmim, 1 estimated wire load |

Note that a noiseless simulation can leave a current-mode divider in its balanced state for ever, and a stage whose clock stands still while it settles goes back to it. Every deck that contains pll_div16 therefore starts pll_div2 and each of its stages with their outputs apart (.ic), as the loop bench does. The decks that hold pll_div2 alone kick one output with a 1 mA, 100 ps current pulse at 0.3 ns.

## Benches

Every figure below comes from the schematic. The tb_div.sp figures at slow, tt and fast come from `signoff sim signoff/pll.toml divider --corner C`. tb_div.sp runs through `python3 benches/crossings.py --divider benches/tb_div.sp` with SIGNOFF_CORNER set, which is also the sign-off bench divider. The other decks are run as

```
python3 benches/run_deck.py benches/DECK --corner C --cells pll_bias pll_div2 pll_cml2cmos pll_cmldiv2 \
    pll_cmldiv2_low pll_cml2cmos_slow pll_toggle \
    --include spice/pll_div16.spice $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
```

tb_div_toggle.sp runs through `SIGNOFF_CORNER=C python3 benches/crossings.py --toggle benches/tb_div_toggle.sp`, which adds the thin-oxide scan of every pll_toggle device.

In tb_div.sp the tank is a differential sine of 0.30 V a side (swing_min) around vdd/2 through 50 Ω, below the least swing of pll_osc, and a second chain sees 0.54 V a side (swing_max), the largest. pll_bias feeds ib, clk_out drives 100 fF and a sg13g2_buf_4, and fb drives a pll_toggle as the cnt_clk flop. One transient runs at each of 4.3, 5.0, 5.5 and 6.0 GHz (see the note on the divider bench's drive).

| Deck | What it shows | CPU per corner |
|---|---|---|
| tb_div.sp | slip of every counting stage at 4.3 to 6 GHz, clk_out at 5 GHz, swings, supply currents and the thin-oxide stress | about 2.5 to 3 min |
| tb_div_nominal.sp | the same chain at 5 GHz and 0.6 V a side, for the duty cycle of clk_out | 23 to 27 s |
| tb_div_cin.sp | clock input capacitance of one side of pll_div2 at 5 GHz | 15 to 22 s |
| tb_div_toggle.sp | pll_toggle at 312.5 and 156.25 MHz from kit buffers, with the thin-oxide stress of its devices | about 20 s |

## Results

| Figure | slow | tt | fast |
|---|---|---|---|
| max_slip_cycles, 4.3 to 6 GHz (tb_div.sp) | 0.025 | 0.027 | 0.029 |
| pll_div16, ratio to the input at 6 GHz (tb_div.sp) | 32.009 | 32.009 | 32.010 |
| pll_div2 output swing at 4.3 / 6 GHz, single ended (tb_div.sp) | 0.49 / 0.41 V | 0.53 / 0.46 V | 0.50 / 0.43 V |
| clk_out duty cycle at 5 GHz (tb_div.sp) | 50.8 % | 50.7 % | 50.8 % |
| largest voltage across two terminals of a device of pll_div2 / pll_cml2cmos / pll_div16 (tb_div.sp) | 1.173 / 1.204 / 1.176 V | 1.202 / 1.264 / 1.239 V | 1.258 / 1.315 / 1.294 V |
| clock input capacitance, one side, small signal and large signal (tb_div_cin.sp) | 43.3, 41.3 fF | 42.5, 40.7 fF | 41.3, 39.6 fF |
| pll_toggle at 312.5 and 156.25 MHz, ratio (tb_div_toggle.sp) | 2.000 | 2.000 | 2.000 |
| largest voltage across two terminals of a device of pll_toggle (tb_div_toggle.sp) | 1.177 V | 1.239 V | 1.300 V |

The thin-oxide figures (oxide_div2_v, oxide_cml2cmos_v, oxide_div16_v, and oxide_v over all three) are the largest voltage across any two terminals of any sg13_lv device of those cells after 8 ns, over both chains and all four rates. The cnt_clk flop that fb drives is a load of the bench and is not scanned. A stage's slip is the time between the first and last edges of its window, in input periods, less the whole number that the window should hold, taken over 20 output periods for pll_div2 and clk_out, 10, 8 and 4 for the first three stages of pll_div16, 3 for fb and 1 for cnt_clk. A lost or extra input edge gives at least 1. The input capacitance rose from 26.4 to 42.5 fF at typical when the clock switches went from 8 to 20 µm. The large-signal capacitance is the quadrature part of the fundamental of the pin current at 0.6 V a side. tb_div_cin.sp and tb_div2_rate.sp still load pll_div2 with the second pll_cml2cmos that pll_core had before pll_div16 took d2p and d2n directly, and were not rerun.

Supply at typical, from tb_div.sp at 5 GHz:

| Block | Current | Power |
|---|---|---|
| pll_div2 | 2.79 mA | 3.35 mW |
| pll_cml2cmos driving clk_out | 1.13 mA | 1.36 mW |
| pll_div16 | 0.99 mA | 1.19 mW |
| pll_toggle at 312.5 MHz (tb_div_toggle.sp) | 23.4 µA | 28 µW |

## Crossings

benches/crossings.py runs tb_div.sp and tb_div_toggle.sp at each crossing of process, supply, temperature and passives (see the note on the oscillator crossings for the list and the table). At ss, -40 °C and 1.14 V the converter used to fail above 5.5 GHz. Larger loads in pll_div2 mended it, and the sign-off row crossing_ss_cold_divider keeps that case (see the note on the count at ss, -40 °C). The benches set `.option rshunt=1e12` so that the operating point converges at -40 °C (see the note on the operating point at -40 °C).

The clock switch gates of pll_div2 are biased at 0.75 vdd, so that with the oscillator's largest swing (0.54 V a side) they stay below 1.32 V. The crossings' thin-oxide figures are in the note on the thin-oxide stress.
