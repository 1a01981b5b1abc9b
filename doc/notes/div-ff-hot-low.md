# Dividers: extra counts at 4.3 GHz at ff, 105 C, 1.14 V

## Failure

The crossing ff at 105 C and 1.14 V with res, cap and hbt bcs was added to benches/crossings.py with the pump's DN
compliance repair. There the divider deck (benches/tb_div.sp, driven at 0.4 V a side) counted 27.7 input periods per
divided period at 4.3 GHz instead of 32, a slip of 12.9 input periods, while 5.0, 5.5 and 6.0 GHz divided correctly
(`python3 benches/crossings.py --blocks dividers --crossings ff_bcs_hot_low --no-half-rs`, schematic). The
oscillator reaches 4.29 GHz at that crossing (band 31 at V_mid + 0.15 V) and swings at least 0.48 V a side there.

## Cause

pll_div2 miscounts on its own. With the deck cut down to pll_bias, pll_div2 and its two converters
(benches/tb_div2_rate.sp), its output spans 28.2 input periods over 20 output periods at 4.3 GHz instead of 40, and
it divides wrongly at 3.8 GHz too, while it divides at 5 GHz. The converters and pll_div16 only pass the wrong count
on.

At this crossing pll_bias gives 161 µA on ib_div, against about 100 µA at typical, so each tail is asked for far more
than the stack can pass. The tails sit at 0.13 to 0.15 V in deep triode and each latch draws about 1.55 mA. With the
clock gates biased at vdd and 0.27 V of clock a side at the gates, the switch on the low side still has about 0.7 V
of Vgs, so the clock never steers the whole tail into the hold pair. During hold the track pair keeps part of the
current and follows the other latch, which is itself tracking. In a waveform dump of a copy of that deck, the
master's differential output changed sign inside
42 of 60 hold phases at 4.3 GHz. At 5 GHz and above the hold phase is too short for the leak to flip the latch, which
is why only the bottom of the range fails.

## Fix

The track pairs went from 24 µm to 20 µm and the hold pairs from 20 µm to 24 µm in both latches (M5, M6, M12, M13
and M7, M8, M14, M15). With the hold pair the stronger of the two, a half-steered clock leaves the latch holding.
Each latch output still carries 44 µm of drain and 44 µm of gate, as before, so its capacitance and the swing into
pll_cml2cmos at ss and -40 C are unchanged. The clock switches, their coupling capacitors and gate bias are
untouched, so the clock input capacitance and the band table stay as they were.

## Attempts

Every figure below is from the schematic. The rate sweep is
`SIGNOFF_PROCESS=ff SIGNOFF_VDD=1.14 SIGNOFF_TEMP=105 SIGNOFF_RES=bcs SIGNOFF_CAP=bcs SIGNOFF_HBT=bcs
python3 benches/run_deck.py benches/tb_div2_rate.sp --corner ff_bcs_hot_low --param fin=F --cells pll_bias
pll_cml2cmos --include NETLIST`, where NETLIST is build/cells/pll_div2.spice with the pair widths of the row. It
prints slip_div2, the slip of pll_div2 over 20 output periods in input periods.

| Hold / track pair | 3.0 GHz | 3.5 GHz | 3.8 GHz | 4.0 GHz | 4.3 GHz | 5.0 GHz |
|---|---|---|---|---|---|---|
| 20 / 24 µm (before) | | | 16.6 | | 11.8 | 0.000 |
| 22 / 22 µm | | | 10.0 | | 0.000 | |
| 24 / 24 µm | | | 0.000 | 0.000 | 0.000 | |
| 24 / 20 µm (kept) | 14.8 | 6.2 | | 0.000 | 0.000 | |
| 28 / 24 µm | 4.9 | 0.000 | | | 0.000 | |
| 28 / 20 µm | 0.000 | 0.000 | | | 0.000 | |

Two changes that keep the pair ratio were tried in the same deck at 4.3 GHz and failed. Track pairs of 16 µm with
20 µm hold pairs slipped 3.1 periods. Tails of 15 times the diode instead of 17 slipped 11.2 periods, so less tail
current does not help while the tail stays in triode.

Attempt 1 took 28 µm hold pairs and 20 µm track pairs, the widest margin in rate. At the crossing tb_div.sp divided
with a worst slip of 0.018 periods and a least pll_div2 swing of 0.42 V
(`python3 benches/crossings.py --blocks dividers --crossings ff_bcs_hot_low --no-half-rs`), and divider_count at tt
was 0.0175 (`signoff sim signoff/pll.toml divider --corner tt`). At ss, -40 C, 1.14 V with wcs passives it failed
(`signoff sim signoff/pll.toml divider --corner slow --at temp=-40 --at vdd=1.14 --samples 0`): pll_div2 divided with
a 0.30 V swing at 6 GHz, but the converter into pll_div16 dropped edges and cnt_clk slipped 2.18 periods. The 8 µm
of extra width on each latch output slows its edges, and that converter has little margin there. The same deck with
the previous widths gave 0.082 at that point (`SIGNOFF_PROCESS=ss SIGNOFF_VDD=1.14 SIGNOFF_TEMP=-40 SIGNOFF_RES=wcs
SIGNOFF_CAP=wcs SIGNOFF_HBT=wcs python3 benches/run_deck.py benches/tb_div.sp --corner sscw --cells pll_bias
pll_cml2cmos pll_tspc_div2 --include NETLIST spice/pll_div16.spice STDCELLS`, with the kit's standard cells as
STDCELLS), and with 24 µm / 20 µm it gave 0.085.

Attempt 2 is the fix above, 24 µm hold pairs and 20 µm track pairs. It divides down to 4.0 GHz at the crossing,
7 % below the oscillator's lowest rate there.

## Result

From the schematic, benches/tb_div.sp at 0.4 V a side. max_slip_cycles is the worst slip of any counting stage over
4.3, 5.0, 5.5 and 6.0 GHz, and the chain current is the sum of pll_div2, both converters and pll_div16 at 5 GHz.

| Case | Command | max_slip_cycles | pll_div2 current | Chain current |
|---|---|---|---|---|
| ff, 105 C, 1.14 V, bcs, before | `python3 benches/crossings.py --blocks dividers --crossings ff_bcs_hot_low --no-half-rs` | 12.9 | 3.26 mA | 5.72 mA |
| ff, 105 C, 1.14 V, bcs | the same | 0.018 | 3.33 mA | 5.76 mA |
| tt | `signoff sim signoff/pll.toml divider --corner tt` | 0.018 | 2.84 mA | 4.96 mA |
| fast | `SIGNOFF_CORNER=fast python3 benches/crossings.py --divider benches/tb_div.sp`, the same bench | 0.014 | 2.85 mA | 5.45 mA |
| slow | `SIGNOFF_CORNER=slow python3 benches/crossings.py --divider benches/tb_div.sp`, the same bench | 0.022 | 2.44 mA | 4.21 mA |
| ss, -40 C, 1.14 V, wcs | `signoff sim signoff/pll.toml divider --corner slow --at temp=-40 --at vdd=1.14 --samples 0` | 0.085 | not kept | not kept |

The least pll_div2 swing at the crossing is 0.43 V, at 6 GHz. At typical the chain draws 0.3 % more than before. After the change the dividers were run at all nine crossings (`python3 benches/crossings.py --blocks dividers
--no-half-rs`): the worst slip is 0.034 input periods (ss with bcs passives, -40 C) and the least pll_div2 swing
0.30 V a side (ff with wcs passives, 1.26 V).

Note that `signoff sim ... --corner tt` also runs the crossing row at tt, -40 C, 1.14 V, which is no corner of that
row. With the previous widths that run failed its operating point, and with the new widths it was stopped before it
finished, so it gave no figure.
