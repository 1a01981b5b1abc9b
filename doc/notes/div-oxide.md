# Dividers: thin-oxide stress at the oscillator's largest swing

## Failure

pll_div2 biased its clock switch gates at vdd through 10 kΩ, and the tank reached them through 80 fF. Each gate
therefore sat at vdd plus the coupled clock. The divider bench (benches/tb_div.sp) now drives a second chain with
the oscillator's largest swing, 0.54 V a side, and scans every sg13_lv device of the divider for the largest voltage
across any two of its terminals after the 8 ns settling time. The kit's process specification rates the thin-oxide
gate at 1.65 V from gate to source at 125 °C and the other terminals only by breakdown, so every such device is held
to 1.32 V across any two terminals, the nominal 1.2 V plus 10 % and the stricter figure. At fast the clock switches of pll_div2
reached 1.644 V from gate to bulk, in the chain at the largest swing.

The largest swing comes from the oscillator bench at fast (`signoff sim signoff/pll.toml vco --corner fast`,
schematic of the oscillator, extracted bank). Half the peak-to-peak swing of outp in its log is 0.537 V a side on
band 0 at V_mid + 0.15 V (vctrl 0.78 V) and 0.529 V at V_mid - 0.15 V. The least at fast is 0.491 V (band 31).

## Cause

The gate bias did its job at the least swing. With the gate at vdd the switch on the high side ran in triode with
little drop, which left the tail its headroom (see the note on latch headroom). Nothing bounded the gate from above,
and at the top of the swing the gate rose by the whole coupled amplitude, 0.38 V above vdd at fast.

## Fix

The gates are now biased from ckb, a tap at 0.75 vdd on an rppd divider (R7 of 25 µm and R8 of 75 µm, both
0.5 µm wide, about 23 µA at typical). Both resistors are rppd, so the ratio holds over the res corners.

A lower gate leaves the switch less overdrive, and with 8 µm switches the tails fell into deep triode at slow and at
ss, -40 °C, so the divider lost current and swing. The four clock switches (M3, M4, M10, M11) went from 8 µm to
20 µm, which passes the tail current with the gate at 0.75 vdd plus the clock. The wider gates also divide the
coupled clock further. At fast with the largest drive the gates peak at 1.233 V, 0.29 V above the tap (the run at
fast in Result).

The wider switches load the tank more. The clock input capacitance of one side rose from 26.4 to 42.5 fF small
signal and from 26.1 to 40.7 fF large signal at typical (`python3 benches/run_deck.py benches/tb_div_cin.sp --corner
tt --cells pll_bias pll_div2 pll_cml2cmos`, before and after), so the oscillator's bands move down a little (see
Result).

The lower bias turns the switch on the low side fully off, so the clock now steers the whole tail. At ff, 105 °C,
1.14 V with bcs passives this mends the count at the least swing as well (see the note on the divider bench's
drive).

## Attempts

Every figure is from the schematic, with benches/tb_div.sp through `python3 benches/crossings.py --divider
benches/tb_div.sp`. Attempts 1 and 2 were run with SIGNOFF_NETLIST set to a netlist of pll_bias, pll_cml2cmos,
pll_tspc_div2 and the attempt's pll_div2 (the committed cell with R5 and R6 moved to the tap and the divider added),
with SIGNOFF_CORNER=fast, or with SIGNOFF_PROCESS=ss SIGNOFF_VDD=1.14 SIGNOFF_TEMP=-40 SIGNOFF_RES=wcs
SIGNOFF_CAP=wcs SIGNOFF_HBT=wcs for the cold crossing. oxide_div2_v is the largest stress over the devices of
pll_div2 alone. The current is that of pll_div2 at 5 GHz.

| Attempt | Tap, switch width | fast: oxide_div2_v | fast: pll_div2 current | ss, -40 °C, 1.14 V, wcs: max_slip_cycles, least swing |
|---|---|---|---|---|
| before | vdd, 8 µm | 1.644 V (M4, gate to bulk) | 2.84 mA | pll_div16 stops at 6 GHz, 0.29 V at 6 GHz |
| 1 | 0.60 vdd, 8 µm | 1.339 V (M6, drain to bulk) | 1.92 mA | 5.9 at 4.3 GHz, 0.11 V at 6 GHz, pll_div16 stops above 4.3 GHz |
| 2 | 0.70 vdd, 8 µm | 1.299 V (M6, drain to bulk) | 2.47 mA | 4.7 at 5.5 GHz, 0.25 V at 6 GHz, clk_out stops at 5 GHz |
| 3, kept | 0.75 vdd, 20 µm | 1.255 V (M5, drain to bulk) | 2.81 mA | 0.079, 0.32 V |

With the tap at 0.60 vdd the gates stay low, but the master outputs (mp, mn) overshoot vdd by about 80 mV as the
clock fully steers the tails, and the current falls by a third. At the cold crossing pll_div2 then swings too little
for pll_cml2cmos. At 0.70 vdd the overshoot fits, but the tails still starve at the cold crossing (1.26 mA at
5 GHz). The wider switches of attempt 3 restore the current at every corner.

## Result

From the schematic, benches/tb_div.sp with 0.30 and 0.54 V a side. The sign-off figures come from `signoff sim
signoff/pll.toml divider --corner C` (and `--corner slow --at temp=-40 --at vdd=1.14 --samples 0` for the cold
crossing), the ff, 105 °C, 1.14 V figures from `python3 benches/crossings.py --blocks dividers --crossings
ff_bcs_hot_low --no-half-rs`.

| Case | max_slip_cycles | oxide_div2_v | oxide_cml2cmos_v | oxide_tspc_v | pll_div2 current at 5 GHz | pll_div2 swing at 6 GHz |
|---|---|---|---|---|---|---|
| tt | 0.018 | 1.205 V | 1.261 V | 1.552 V | 2.78 mA | 0.41 V |
| slow | 0.022 | 1.175 V | 1.200 V | 1.463 V | 2.36 mA | 0.37 V |
| fast | 0.014 | 1.255 V | 1.311 V | 1.622 V | 2.81 mA | 0.39 V |
| ss, -40 °C, 1.14 V, wcs | 0.079 | 1.180 V | 1.213 V | 1.499 V | 1.71 mA | 0.32 V |
| ff, 105 °C, 1.14 V, bcs | 0.018 | 1.137 V | 1.186 V | 1.432 V | 3.42 mA | 0.45 V |

The other crossings were run with `python3 benches/crossings.py --blocks dividers --no-half-rs --jobs 2`, whose
table now also judges oxide_v. Every one counts, and every one fails on the TSPC stages alone.

| Crossing | max_slip_cycles | oxide_div2_v | oxide_cml2cmos_v | oxide_tspc_v | pll_div2 current at 5 GHz | pll_div2 swing at 6 GHz |
|---|---|---|---|---|---|---|
| ss_cold | 0.042 | 1.172 V | 1.213 V | 1.502 V | 1.90 mA | 0.34 V |
| ff_hot_low | 0.017 | 1.152 V | 1.184 V | 1.430 V | 3.16 mA | 0.43 V |
| ss_bcs_hot | 0.022 | 1.145 V | 1.200 V | 1.465 V | 2.71 mA | 0.39 V |
| ss_bcs_cold | 0.031 | 1.165 V | 1.213 V | 1.504 V | 2.12 mA | 0.36 V |
| ff_wcs_cold | 0.014 | 1.280 V | 1.305 V | 1.614 V | 2.15 mA | 0.32 V |
| ff_wcs_hot | 0.015 | 1.257 V | 1.304 V | 1.562 V | 3.38 mA | 0.47 V |
| ss_hot_res_bcs | 0.022 | 1.159 V | 1.201 V | 1.464 V | 2.71 mA | 0.39 V |
| ff_cold_res_wcs | 0.014 | 1.278 V | 1.305 V | 1.614 V | 2.15 mA | 0.33 V |
| ff_bcs_hot_low | 0.018 | 1.137 V | 1.186 V | 1.432 V | 3.42 mA | 0.45 V |

pll_div2 now stays within 1.32 V everywhere it was run, with at least 40 mV to spare (1.280 V at ff, -40 °C,
1.26 V, wcs, from drain to bulk of a track device as the master output overshoots vdd). At typical the chain
(pll_div2, both converters and pll_div16) draws 4.89 mA at 5 GHz against 4.96 mA before. The divider tap adds about
23 µA. At ff, 105 °C, 1.14 V with bcs passives pll_div2 draws 3.42 mA against 3.32 mA before at the same drive.

The oscillator bench loads the tank with pll_div2, so its bands moved down by about 1 % with the larger input
capacitance (`signoff sim signoff/pll.toml vco --corner C`, extracted bank, and `python3 benches/crossings.py
--blocks pll_vco --crossings ff_wcs_hot --no-half-rs`). The rows still hold, and the largest swing at fast is
unchanged at 0.537 V a side. The oscillator's tables that are fitted to the band table were not regenerated.

| Case | fmin before / after | fmax before / after | overlap before / after |
|---|---|---|---|
| tt | 4.240 / 4.214 GHz | 5.482 / 5.423 GHz | 24.6 / 24.6 MHz |
| slow | 4.173 / 4.147 GHz | 5.584 / 5.519 GHz | 21.1 / 21.4 MHz |
| fast | 4.299 / 4.272 GHz | 5.358 / 5.306 GHz | 29.8 / 29.4 MHz |
| ff, 105 °C, 1.26 V, wcs | 4.018 / 3.994 GHz | 5.263 / 5.207 GHz | 17.3 / 18.1 MHz |

The figures before are those of the note on the cold start on the extracted bank, and at fast the run of the
failure above. fmax at ff, 105 °C, 1.26 V with wcs passives, the case nearest its limit, now has 107 MHz above
5.1 GHz instead of 163 MHz.

Note that `signoff sim signoff/pll.toml divider --corner tt` also runs the cold crossing's row at tt, -40 °C,
1.14 V, which is no corner of that row. Its operating point failed there, as it did with the former cell (see the
note on the count at ff, 105 °C, 1.14 V), so it gave no figure. At fast the same extra run (ff, -40 °C, 1.14 V)
gave 0.015, with oxide_div2_v 1.141 V and oxide_tspc_v 1.488 V.

## The TSPC stages as first drawn

pll_cml2cmos stays within 1.32 V, but only just at fast (1.311 V from drain to source of the dummy driver, whose
output carries no load). pll_tspc_div2, and so pll_div16 and the cnt_clk flop, does not. Its dynamic nodes float for
one clock phase, and the clock and output edges kick them past the rails through the gate overlap and the channel
charge of the devices around them. In the run at fast above, n1 (the drains of the clocked PMOS M2 and of M3) falls
to -0.36 V as the clock falls, while M2's bulk sits at vdd, so M2 sees 1.62 V from drain to bulk and 1.47 V from
gate to drain. n1 also rises to 1.48 V and q to 1.42 V, and the stack nodes x1 and x2 move the same way. The
stress does not depend on the drive of pll_div2, because every stage is clocked rail to rail.

Three changes of pll_tspc_div2 were tried with the chain as above at fast (`SIGNOFF_CORNER=fast
SIGNOFF_NETLIST=NETLIST python3 benches/crossings.py --divider benches/tb_div.sp`, with NETLIST holding the committed
pll_bias, pll_div2 and pll_cml2cmos and the attempt's pll_tspc_div2). None reaches 1.32 V, so none was kept.

| Attempt | oxide_tspc_v at fast | Worst device | pll_div16 current at 5 GHz | max_slip_cycles |
|---|---|---|---|---|
| as drawn | 1.622 V | M2, drain to bulk | 0.14 mA | 0.014 |
| 1: a 2 µm / 0.5 µm PMOS capacitor on n1 | 1.522 V | M5, drain to source | 0.18 mA | 0.014 |
| 2: NMOS and PMOS capacitors of 2 µm / 0.5 µm on n1, n2 and q | 1.521 V | M5, drain to source | 0.33 mA | 0.019 |
| 3: clocked devices at half width (M2 1 µm, M4 0.75 µm, M6 0.5 µm, M8 0.75 µm) | 1.569 V | M2, drain to bulk | 0.11 mA | 0.007 |

Loading one node moves the worst stress to the next floating node, and even with every storage node loaded the
stack nodes remain. A flop whose every node is driven in both phases would be needed. Note that a driven static
node also passes the rail briefly at fast. In an early scan that still held the bench's sg13g2_buf_4, whose output
carries no load, that output reached 1.334 V (`SIGNOFF_CORNER=fast python3 benches/crossings.py --divider
benches/tb_div.sp` before the scan was limited to the divider's cells, scanned over the whole run). The limit of
1.32 V across any two terminals leaves 60 mV above the 1.26 V supply of the fast corner for every overshoot, so a
replacement for the TSPC stages should be judged against the kit's own rating once it can be read.

## The TSPC stages replaced by a static flop

### Fix

pll_tspc_div2 is now a static master-slave toggle flop of transmission gates (cells/pll_tspc_div2.sch). It keeps
its name and its ports (vdd vss clk out), so pll_div16, the cnt_clk and logic_clk flops of pll_core and the benches
that use it are unchanged. Every node has a driver in both clock phases:

- The clock enters through R1 (rppd, 0.5 µm by 4 µm, about 2 kΩ), which slows the sharp edge of pll_cml2cmos
  before it reaches any gate.
- A clock inverter (2 µm / 1 µm) makes clkb, and a second inverter makes ck from clkb.
- The master and the slave each have an input transmission gate (1 µm on each side), an inverter and a keeper
  inverter that closes its loop through a 0.3 µm transmission gate while the input gate is off.
- The slave's keeper inverter (1.5 µm / 0.75 µm) also drives d, the toggle input of the master.

The gates are wired so that, on the edges where a node could float, its keeper gate conducts before its input gate
stops. A high m is held by the P side of the input gate until ck rises, one inverter after clkb has turned on the
P side of the keeper gate. A low s is held by the N side of the slave's input gate until ck falls, after clkb has
turned on the N side of the keeper gate.

### Attempts

Every figure is from the schematic. The node figures are the largest and least voltage of the first pll_div16
stage of the chain at 0.54 V a side, 4.3 GHz, after 8 ns at fast (ff, -40 °C, 1.26 V, bcs passives), the chain of
benches/tb_div.sp at its largest swing. For the kept cell that deck is benches/tb_div_nodes.sp (`python3
benches/run_deck.py benches/tb_div_nodes.sp --corner fast --cells pll_bias pll_div2 pll_cml2cmos pll_tspc_div2
--include spice/pll_div16.spice`); the attempts used the same chain with the nodes written out by wrdata, because
their node names differ. The 3 GHz check and the current are those of benches/tb_div_tspc.sp (`python3
benches/run_deck.py benches/tb_div_tspc.sp --corner C --cells pll_tspc_div2 --include
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`), two stages at 3 GHz.

| Attempt | Highest node at fast | Lowest node at fast | Divides at 3 GHz at slow | Two stages at 3 GHz |
|---|---|---|---|---|
| 1: transmission gates, clocked keepers, clk straight to the gates, no capacitors | 1.419 V (m) | -0.112 V (clkb) | yes | 96 µA at tt |
| 2: as 1 with 5.2 kΩ of rppd at the clock input | 1.349 V (mk) | -0.093 V (s) | not run | not run |
| 3: weak keepers always on (0.15 µm / 0.5 µm), 5.2 kΩ, 2.2 to 2.9 fF on ci, clkb, m and s | 1.311 V (clkb) | -0.052 V (m) | no, nor at tt | not measured |
| 4, kept: as 1 with ck for the late gate sides, 2.1 kΩ, wider devices | 1.383 V (mk) | -0.084 V (m) | yes | 175 µA at slow |
| 5: as 4 with 2.9, 2.2, 1.5 and 1.5 fF on clkb, ck, mb and mk | 1.343 V (d) | -0.075 V (m) | yes | 214 µA at slow, 230 µA at tt |

Attempt 1 was also run through the divider bench (`signoff sim signoff/pll.toml divider --corner tt`): oxide_tspc_v
was 1.290 V at tt and 1.347 V at tt, -40 °C, 1.14 V. In attempt 1 every node tied to a clocked gate rose with the
clock, because the clock inverter's output first rose by 0.14 V through its gate-drain capacitance before it fell,
and a high m floated between the two clock phases. The input resistor of attempt 2 halved the inverter's kick. The
always-on keepers of attempt 3 gave the lowest stress, but to be overwritten they had to be so weak that m could
not be written within half a period at 3 GHz, and the capacitors slowed it further. Attempts 4 and 5 order the gate
sides instead (see Fix). Capacitors of 1.5 to 2.2 fF on m and s as well stopped the division at 3 GHz at slow (same
runs).

Attempt 5 was run through the divider bench at tt and fast and through `python3 benches/crossings.py --blocks
dividers pll_tspc_div2 --no-half-rs --jobs 2`. oxide_tspc_v was 1.298 V at tt, 1.347 V at fast and 1.219 to
1.346 V at the crossings, and pll_div16 drew 0.248 mA at 5 GHz at tt against 0.13 mA before. But in the chain the
first stage lost count at 6 GHz at ss, -40 °C, 1.14 V (max_slip_cycles 46.5 with typical passives, 13.2 with bcs),
where pll_cml2cmos no longer swings to the rails and the capacitors on clkb and ck slowed the clock phases further.
The first stage alone at that crossing (benches/tb_div_first.sp, the least-swing chain of tb_div.sp at 6 GHz, five periods of xdiv16.div2 in input periods, 4 being right, `SIGNOFF_PROCESS=ss SIGNOFF_VDD=1.14 SIGNOFF_TEMP=-40 SIGNOFF_RES=R SIGNOFF_CAP=R SIGNOFF_HBT=R python3 benches/run_deck.py benches/tb_div_first.sp --cells pll_bias pll_div2 pll_cml2cmos pll_tspc_div2 --include spice/pll_div16.spice`) did not give five periods within the run with the capacitors, and read 5.54 with them and R1 cut to about 0.8 kΩ. Without the capacitors it read 3.99 with typical passives and 4.03 with wcs. Attempt 4 is therefore kept, and divider_count and crossing_ss_cold_divider stay met.

### Result

From the schematic, kept cell (attempt 4), benches/tb_div.sp through `signoff sim signoff/pll.toml divider --corner
fast` (which also runs ff, -40 °C, 1.14 V), `signoff sim signoff/pll.toml divider --corner slow`, `SIGNOFF_CORNER=tt
python3 benches/crossings.py --divider benches/tb_div.sp` (tt) and `signoff sim signoff/pll.toml divider --corner slow --at temp=-40
--at vdd=1.14 --samples 0` (ss, -40 °C, 1.14 V, wcs passives). The TSPC figures are those of Result above.

| Case | max_slip_cycles | oxide_tspc_v (TSPC before) | Worst device | pll_div16 at 5 GHz (TSPC before) | clk_out duty |
|---|---|---|---|---|---|
| tt | 0.0014 (0.018) | 1.326 V (1.552 V) | M8 of the first stage, drain to source | 0.206 mA (0.13 mA) | 50.8 % |
| fast | 0.0010 | 1.384 V (1.622 V) | M8 of the first stage, drain to source | 0.221 mA (0.14 mA) | 50.8 % |
| ff, -40 °C, 1.14 V | 0.0013 | 1.264 V | M8 of the third stage, drain to source | 0.199 mA | 50.9 % |
| ss, -40 °C, 1.14 V, wcs | 0.125 (0.079) | 1.332 V (1.499 V) | M22 of the first stage, drain to source | 0.192 mA | 52.9 % |
| slow | 0.0025 (0.022) | 1.301 V (1.463 V) | M22 of the first stage, drain to source | 0.192 mA | 50.8 % |

The rows divider_count and crossing_ss_cold_divider are met in every run above. oxide_div2_v and oxide_cml2cmos_v
do not change with the cell (1.255 and 1.311 V at fast).

pll_tspc_div2 alone divides by 2.000 at 3 GHz and at 156.25 MHz at every crossing (`python3 benches/crossings.py
--blocks pll_tspc_div2 --no-half-rs --jobs 1`) and at slow (benches/tb_div_tspc.sp as above).

The divider deck was run at four crossings for the kept cell, the two cold ones where the count is tightest and the
two fast cold ones where the stress was highest with attempt 5 (`python3 benches/crossings.py --blocks dividers
--crossings ss_cold ss_bcs_cold ff_wcs_cold ff_cold_res_wcs --no-half-rs --jobs 1`). ff_hot_low, ss_bcs_hot,
ff_wcs_hot, ss_hot_res_bcs and ff_bcs_hot_low were not rerun for it. With attempt 5 they gave 1.219 to 1.329 V.

| Crossing | max_slip_cycles | oxide_tspc_v | pll_div16 at 5 GHz |
|---|---|---|---|
| ss_cold | 0.099 | 1.337 V | 0.192 mA |
| ss_bcs_cold | 0.027 | 1.341 V | 0.192 mA |
| ff_wcs_cold | 0.0008 | 1.383 V | 0.222 mA |
| ff_cold_res_wcs | 0.0008 | 1.383 V | 0.221 mA |

Every one counts, and every one fails on the thin-oxide limit alone.

### Not met

oxide_tspc_v stays above 1.32 V at tt (1.326 V), at fast (1.384 V), at the cold crossing (1.332 V) and at the four
crossings that were run (1.337 to 1.383 V), where it was 1.552, 1.622 and 1.499 V at the first three with the TSPC
flop. It is within the limit at slow (1.301 V). The worst device is now a keeper or clock inverter whose output overshoots the rail
when its input switches faster than the output can follow, and not a floating node. Damping those nodes with
capacitors (attempt 5) brought fast to 1.347 V but stopped the count at ss, -40 °C, so the limit is missed after
five recorded attempts and the best figure that keeps the count is 1.384 V at fast.

The static flop also draws more than the TSPC flop, about 1.6 times (0.206 against 0.13 mA for pll_div16 at 5 GHz
at tt, 0.221 against 0.14 mA at fast), about 0.1 mW more. It is also slower: the loop model's divider latency at typical is 875 ps against
545 to 560 ps with the TSPC flop (`divider_delay` of benches/model_bench.py run alone at tt, `cd benches && python3
-c "import spice, model_bench; print(model_bench.divider_delay(spice.corner()))"`). The model
bench, which reads the latency on every run, was not rerun.

## The static flop taken back out

The static flop above divided correctly in every divider run, but in the clean clone's CI run of the edition that
held it, pfdcp, the model and the loop bench all stopped at their first reference edge at every corner: "reference
edge 0 at 3.058 ns has no feedback edge within half a period (3.200 ns); nearest is +3.363 ns away" (tt; the same at
slow, fast and the cold crossing). Those benches take fb from a pll_tspc_div2 stage and pair each reference edge with
the nearest feedback edge, and the static flop's longer latency and its start-up state put the first feedback edge
more than half a reference period late. pll_tspc_div2 went back to the TSPC flop, whose stages reach 1.43 to 1.62 V,
and the row oxide_divider stays open. The static flop's schematic and its node deck (benches/tb_div_nodes.sp) remain
in the project's history at commit 3cb60e9. Taking it up again needs those benches to align their first edges with
the flop's latency, or the flop's start-up state preset, and the whole CI run after that.

## pll_div16 as a current-mode chain

### Design

The four TSPC stages of pll_div16 are replaced by four current-mode divide-by-2 stages and a converter to CMOS
at the end. No node of the chain moves rail to rail except the converter's last two, which switch at 156.25 MHz
with slow edges. pll_div16 now takes pll_div2's outputs directly, so the second pll_cml2cmos (xbuf_fb, d2cmos) of
pll_core is gone.

| Instance | Cell | Clock | Tail a latch at typical |
|---|---|---|---|
| x1 | pll_cmldiv2 | d2p, d2n (2.15 to 3 GHz) | 200 µA |
| x2, x3, x4 | pll_cmldiv2_low | the stage before (1.5 GHz at most) | 100 µA |
| xcmos | pll_cml2cmos_slow | div16p, div16n (156.25 MHz) | 50 µA tail, 25 µA pull-down |

Each stage is the latch pair of pll_div2 without its coupling capacitors and gate bias. The clock switch gates sit
on the outputs of the stage before, so the clock and the data share the common mode of vdd less half the swing. The
clock switches are twice as wide as the track pairs, so that the 0.34 V swing at ss, -40 °C, 1.14 V still steers
the whole tail. The tails mirror ib, the node of the mirror diode in pll_div2 (ib_div in pll_core). The loads
(rppd, about 2.3 kΩ in pll_cmldiv2 and 4.6 kΩ in pll_cmldiv2_low) give about 0.47 V single ended at typical.

pll_cml2cmos_slow is a differential pair with a PMOS mirror load, then a PMOS gain stage with a 25 µA pull-down,
then an inverter that drives fb. The mirror output falls only to the tail node, so the PMOS stage makes the full
swing. The pull-down keeps the inverter's input edge slow, and fb passes vdd by at most 24 mV (fb_high at 5 GHz
in the divider bench, 1.224 V at tt and 1.279 V at fast).

A noiseless simulation can leave a current-mode latch balanced for ever, and a stage whose clock stands still
while it settles returns to that state. Every deck therefore starts pll_div2 and each stage of pll_div16 with their
outputs apart (.ic), and tb_div.sp no longer kicks pll_div2 with a current pulse.

### Attempts

From the schematic, benches/tb_div.sp at tt. Attempt 1 was run with SIGNOFF_NETLIST set to a netlist of the
committed cells with the attempt's sizes in pll_cmldiv2 and pll_cmldiv2_low (`SIGNOFF_CORNER=tt
SIGNOFF_NETLIST=NETLIST python3 benches/crossings.py --divider benches/tb_div.sp`).

| Attempt | pll_cmldiv2: switch, track, hold, load | pll_cmldiv2_low: switch, track, hold, load | max_slip_cycles | Last stage swing at 5 GHz |
|---|---|---|---|---|
| 1 | 4, 3, 4 µm, 1 µm by 7 µm (1.65 kΩ) | 2, 1.5, 2 µm, 0.5 µm by 7 µm | 62.0 | 1.3 mV |
| 2, kept | 6, 4, 5 µm, 1 µm by 10 µm (2.3 kΩ) | 4, 2, 3 µm, 0.5 µm by 10 µm | 0.027 | 0.52 V |

In attempt 1 the first stage divided, but it swung only 0.33 V, and with the clock switches as wide as the hold
pair a 0.33 V clock left both switches of the second stage partly on. The second stage's swing decayed within a few
nanoseconds after the preset and the later stages sat balanced. Longer loads for 0.47 V and switches twice the
track pair mended it.

### Result

From the schematic. The corners come from `signoff sim signoff/pll.toml divider --corner C`, which at tt and fast
also runs the corner at -40 °C, 1.14 V, and the cold crossing from `signoff sim signoff/pll.toml divider --corner
slow --at temp=-40 --at vdd=1.14 --samples 0` (wcs passives). oxide_div16_v covers every device of pll_div16. The
currents are at 5 GHz from the chain at 0.30 V a side, and the swings are single ended.

| Case | max_slip_cycles | oxide_v | oxide_div2_v | oxide_cml2cmos_v | oxide_div16_v | pll_div16 current | pll_div2 / last stage swing at 6 GHz |
|---|---|---|---|---|---|---|---|
| tt | 0.027 | 1.264 V | 1.202 V | 1.264 V | 1.239 V | 0.99 mA | 0.46 / 0.52 V |
| slow | 0.025 | 1.204 V | 1.173 V | 1.204 V | 1.176 V | 1.01 mA | 0.41 / 0.62 V |
| fast | 0.029 | 1.315 V | 1.258 V | 1.315 V | 1.294 V | 0.95 mA | 0.43 / 0.44 V |
| ss, -40 °C, 1.14 V, wcs | 0.031 | 1.221 V | 1.180 V | 1.221 V | 1.182 V | 0.60 mA | 0.35 / 0.34 V |
| tt, -40 °C, 1.14 V | 0.030 | 1.205 V | 1.164 V | 1.205 V | 1.172 V | 0.72 mA | 0.37 / 0.37 V |
| ff, -40 °C, 1.14 V | 0.029 | 1.199 V | 1.141 V | 1.199 V | 1.170 V | 0.88 mA | 0.40 / 0.41 V |

divider_count, crossing_ss_cold_divider and oxide_divider are met in every run. The worst device of pll_div16 is
the track device M5 of the first stage (drain to bulk, its master output passing vdd) except at the cold cases,
where it is the converter's driver M8 (drain to source). oxide_v at fast, 1.315 V, is that of the clk_out
converter's dummy driver (M15 of pll_cml2cmos, drain to source) in the chain at 0.54 V a side, 1.311 V with the
former load. pll_div2 swings more than before (0.43 against 0.39 V at 6 GHz at fast) now that the second
pll_cml2cmos and its 75 fF coupling capacitors are off its outputs.

The other crossings from `python3 benches/crossings.py --blocks dividers --no-half-rs --jobs 2`. Every one passes.

| Crossing | max_slip_cycles | oxide_div2_v | oxide_cml2cmos_v | oxide_div16_v | pll_div16 current | pll_div2 / last stage swing at 6 GHz |
|---|---|---|---|---|---|---|
| ss_cold | 0.028 | 1.175 V | 1.222 V | 1.185 V | 0.69 mA | 0.37 / 0.35 V |
| ff_hot_low | 0.023 | 1.150 V | 1.186 V | 1.178 V | 1.24 mA | 0.48 / 0.67 V |
| ss_bcs_hot | 0.023 | 1.145 V | 1.204 V | 1.171 V | 1.25 mA | 0.42 / 0.64 V |
| ss_bcs_cold | 0.026 | 1.170 V | 1.220 V | 1.188 V | 0.79 mA | 0.38 / 0.37 V |
| ff_wcs_cold | 0.035 | 1.283 V | 1.310 V | 1.287 V | 0.73 mA | 0.37 / 0.41 V |
| ff_wcs_hot | 0.026 | 1.254 V | 1.306 V | 1.297 V | 1.21 mA | 0.52 / 0.70 V |
| ss_hot_res_bcs | 0.023 | 1.159 V | 1.205 V | 1.172 V | 1.25 mA | 0.42 / 0.64 V |
| ff_cold_res_wcs | 0.035 | 1.280 V | 1.309 V | 1.287 V | 0.73 mA | 0.38 / 0.41 V |
| ff_bcs_hot_low | 0.021 | 1.135 V | 1.187 V | 1.179 V | 1.40 mA | 0.49 / 0.68 V |

The least margin to 1.32 V is now that of pll_cml2cmos at fast (5 mV), a cell this change leaves as it was. The
chain itself keeps at least 23 mV (1.297 V at ff_wcs_hot).

At typical the chain (pll_div2, the clk_out converter and pll_div16) draws 4.92 mA at 5 GHz (2.79, 1.13 and
0.99 mA), against 4.89 mA with the second converter and the TSPC stages (0.84 and 0.13 mA of that). The tails of
the stages follow ib_div, so pll_div16 draws from 0.60 mA at the cold crossing to 1.40 mA at ff_bcs_hot_low.

The cnt_clk flop that fb clocks in tb_div.sp was a pll_tspc_div2 in these runs and was left out of the scan. It is
now pll_toggle (next section), and the scan covers it again (DIVIDER_BLOCKS in benches/crossings.py names
pll_div2, pll_cml2cmos, pll_div16 and pll_toggle, with oxide_toggle_v for the flop).

### Loop

`signoff sim signoff/pll.toml model --corner tt` (schematic blocks, extracted bank) meets every model row. The
divider latency that the model reads is 902 ps (545 to 560 ps with the TSPC stages), bw 1.63 to 2.38 MHz, phase
margin 54.8°, search window 0.110 V, lock time 70.9 µs. The jitter estimate rose from 0.47 to 0.548 ps. Its
detector and feedback part is 291 fs, and the worst single stage is 589 fs rms an edge, because the stages of the
chain run on 100 µA and the converter on 50 µA where the TSPC stages switched rail to rail.

`signoff sim signoff/pll.toml loop --corner tt` (schematic blocks, extracted bank) meets every row it met before:
lock_typical and lock_corners 10.17 ps, 10 cycles, agreement 4.34 %, lock_point +0.051 V from V_mid and power
9.295 mW (9.26 mW in the last CI run). whole_lock_corners stays open as before, since the run took the two-run
substitute (probe_choice 2).

### Not run

- The model and loop benches at slow and fast, and the pfdcp bench, whose feedback comes from a pll_tspc_div2 stage
  of its own and does not hold pll_div16.
- The extracted layout of the new cells, which have none.
- The oscillator bench, whose tank load (pll_div2 and one pll_cml2cmos) this change does not touch. pll_div2's
  outputs are lighter now, which moves the tank by far less than its clock input does.
- tb_div_nominal.sp, tb_div_first.sp, tb_div_cin.sp and tb_div2_rate.sp at any corner but tt for tb_div_nominal.sp
  (ratio 32.008, clk_out duty 51.1 %, fb duty 49.8 %, pll_div16 0.99 mA with `python3 benches/run_deck.py
  benches/tb_div_nominal.sp --corner tt --cells pll_bias pll_div2 pll_cml2cmos pll_cmldiv2 pll_cmldiv2_low
  pll_cml2cmos_slow pll_tspc_div2 --include spice/pll_div16.spice STDCELLS`). The last two now load pll_div2 with
  the first stage of pll_div16 in place of the second pll_cml2cmos; tb_div_cin.sp then read 40.5 fF large signal at
  tt (`python3 benches/run_deck.py benches/tb_div_cin.sp --corner tt --cells pll_bias pll_div2 pll_cml2cmos
  pll_cmldiv2`).

## The low-rate flops: pll_toggle

### Design

The flops that run at the reference rate no longer use pll_tspc_div2. The logic_clk and cnt_clk flops of pll_core
(156.25 MHz from ref_tap and fb_tap) and the feedback stage of the pfdcp bench and of block_noise (312.5 MHz) are
now pll_toggle (cells/pll_toggle.sch), a static master-slave toggle flop with the same ports (vdd vss clk out).
pll_div16 keeps pll_tspc_div2 for its four stages, so the row oxide_divider stays open on those.

At these rates the flop can afford slow internal edges, and every edge is slowed until the kick it gives its
neighbours stays within a few tens of mV of the rails at fast:

- The clock enters through R1, 30 µm of 0.5 µm rppd (about 15 kΩ), which with the gates on ci slows the buffer's
  edge and filters its 0.11 V overshoot (the kit buffer's own output, which is not part of the cell).
- Two clock inverters (1 µm / 0.5 µm) make clkb and ck, each loaded with 5 fF of cap_cmim.
- The master and the slave each have an input transmission gate (0.5 µm a side), an inverter (1 µm / 0.5 µm) and a
  keeper inverter whose loop closes through a 0.3 µm transmission gate while the input gate is off. Every
  storage node carries 3 to 8 fF of cap_cmim.
- The slave's keeper inverter drives d, the toggle input of the master.
- out is buffered from qb by a 0.6 µm / 0.3 µm and a 1.75 µm / 0.875 µm inverter.

Every node is driven in both clock phases, by a gate output, an open input gate or an open keeper gate. On the
edges where a node holds its value, the keeper gate turns on before the input gate turns off: the N side of the
master's keeper gate and the P side of the slave's are driven from ci, ahead of clkb and ck.

The flop has no DC state of its own. q is the slave's storage node, and out is its inverse. A deck that needs a
known start presets `.ic v(xNAME.q)={vdd}`, so that the first rising clock edge raises out, as the TSPC flop's q
did. The pfdcp bench and block_noise keep that preset for xfbdiv. Without it the operating point converges to one
of the two states (q low at tt, slow and the cold crossing, q high at fast), checked with the deck's rshunt=1e12
and no .ic.

The output stage is sized for the detector. In the pfdcp bench fb drives pll_pfd directly, and a slower rising
edge there moves the lock point. With a 0.3 µm / 0.15 µm first stage, 3 fF on ob and a 1.5 µm / 0.75 µm driver
(attempt 5 below) fb rose in 58 ps (20 to 80 %) against 43 ps from the TSPC flop, the detector's delay from fb to
dn grew by 3.7 ps and spe_ps at tt went from 7.95 to 11.85 ps. The kept output stage rises in 44.0 ps and gives
148.2 ps from fb to dn against 148.4 ps with the TSPC flop (tt, the edge deck described under Attempts).

### Attempts

Attempts 1 to 6 were run in a scratch deck that is not kept: each flop clocked from an sg13g2_buf_1 fed by a
30 ps pulse, at 312.5 and 156.25 MHz, out loaded by an sg13g2_buf_1, an sg13g2_buf_2 and 5 fF, and the scan of
benches/oxide.py over the devices of pll_toggle after 2 ns (ff, -40 °C, 1.26 V, bcs passives). The edge deck is the
same flop driving pll_pfd and an sg13g2_buf_1, as in the pfdcp bench, with the first rising edge of fb timed at
tt. Every netlist was written as SPICE with the cell's devices, and the kept one is the netlist of the schematic.

| Attempt | Change | Largest voltage at fast | Worst device | Node furthest past a rail |
|---|---|---|---|---|
| 1 | transmission gates, clocked keepers of 0.15 µm, about 10 kΩ at the clock input, no capacitors | 1.355 V | M10, keeper NMOS, drain to source | mk, 95 mV above vdd |
| 2 | as 1 with 10 kΩ of rppd after every inverter | 1.339 V | M6, drain to bulk | m, 78 mV below ground |
| 3 | as 1 with 20 kΩ at the clock input and 3 to 5 fF on every internal node | 1.294 V | M6, drain to bulk | m, 34 mV below ground |
| 4 | as 3 with 30 kΩ and 5 to 8 fF | 1.284 V | M6, drain to bulk | m, 24 mV below ground |
| 5 | keeper sides from ci, 0.3 µm keeper gates, 15 kΩ, 5 and 8 fF, two-stage output with 3 fF on ob | 1.291 V | M5, gate to source | d, 28 mV above vdd |
| 6, kept | as 5 with the faster output stage and no capacitor on ob | 1.300 V | M24, drain to source | out, 40 mV above vdd |

The series resistors of attempt 2 slowed the edges but left the gate nodes behind them at high impedance, where
the transmission gates' channel charge and overlap kicked them further. Capacitance on the nodes both slows the
edges and divides the kicks, and it took the largest stress from 1.355 to 1.284 V (attempt 4). It also costs
latency: from the clock to out, attempt 4 took about 640 ps at tt and attempts 5 and 6 took 540 and 500 ps, against
90 ps for the TSPC flop. Attempt 5 missed the static phase error of the pfdcp bench (see Design), so the kept cell
trades 9 mV of stress for the TSPC flop's edge at the detector. Its worst node is out itself, which the loads'
buffers kick back through their input capacitance.

### Result

From the schematic, benches/tb_div_toggle.sp through `SIGNOFF_CORNER=C python3 benches/crossings.py --toggle
benches/tb_div_toggle.sp` (C = tt, slow, fast), and with SIGNOFF_PROCESS=ss SIGNOFF_VDD=1.14 SIGNOFF_TEMP=-40
SIGNOFF_RES=wcs SIGNOFF_CAP=wcs SIGNOFF_HBT=wcs for the cold crossing. The deck clocks one flop at 312.5 MHz and one
at 156.25 MHz, each from an sg13g2_buf_1 behind an sg13g2_buf_2 as in pll_core, with no .ic, and scans every
device of both flops after 2 ns. The latency is from the clock pin to out, both at vdd/2.

| Case | Ratio at 312.5 / 156.25 MHz | Largest voltage at 312.5 MHz | Largest voltage at 156.25 MHz | Worst device | Latency | Supply at 312.5 / 156.25 MHz |
|---|---|---|---|---|---|---|
| tt | 2.000 / 2.000 | 1.239 V | 1.239 V | M24, drain to source | 506 ps | 23.4 / 11.7 µA |
| fast | 2.000 / 2.000 | 1.300 V | 1.300 V | M24, drain to source | 397 ps | 23.8 / 11.9 µA |
| slow | 2.000 / 2.000 | 1.177 V | 1.177 V | M24, drain to source | 715 ps | 23.1 / 11.5 µA |
| ss, -40 °C, 1.14 V, wcs | 2.000 / 2.000 | 1.193 V | 1.193 V | M24, drain to source | 716 ps | 23.1 / 11.6 µA |

Every case stays within 1.32 V, with 20 mV to spare at fast. The scratch deck of the attempts also divided
correctly at 350 and 800 MHz at slow, tt, fast and the cold crossing (the detector run of block_noise clocks the
feedback stage at 800 MHz for three edges).

At every crossing the deck was run with `python3 benches/crossings.py --blocks pll_toggle --no-half-rs --jobs 1`
(schematic). Both flops divide by exactly 2 and stay within 1.32 V at all nine.

| Crossing | Largest voltage | Crossing | Largest voltage |
|---|---|---|---|
| ss_cold | 1.194 V | ff_wcs_hot | 1.287 V |
| ff_hot_low | 1.167 V | ss_hot_res_bcs | 1.177 V |
| ss_bcs_hot | 1.178 V | ff_cold_res_wcs | 1.299 V |
| ss_bcs_cold | 1.195 V | ff_bcs_hot_low | 1.168 V |
| ff_wcs_cold | 1.298 V | | |

The pfdcp bench with pll_toggle as its feedback stage (`signoff sim signoff/pll.toml pfdcp --corner tt --samples
0` and `--corner slow --at temp=-40 --at vdd=1.14 --samples 0`, schematic blocks, extracted bank) found every
feedback edge. Its figures stay close to those with the TSPC flop.

| Figure | tt | ss, -40 °C, 1.14 V |
|---|---|---|
| spe_ps, nominal, TSPC flop | 7.95 ps | 15.4 ps |
| spe_ps, nominal, pll_toggle | 7.13 ps | 14.20 ps |
| spur_dbc, pll_toggle | -82.69 dBc | -83.01 dBc |
| UP/DN overlap, pll_toggle | 247.4 ps | 316.8 ps |

The TSPC figures are the nominal spe_ps of the runs before this change. The overlap at tt was 246 ps in the CI run
of the datasheet. The spur rows are met in both runs.

### Not run

- The mismatch samples of static_phase and static_phase_cold, and pfdcp at slow and fast.
- The model and loop benches, which now take the pll_toggle flops of pll_core and, through the pfdcp functions,
  its feedback stage. block_noise's detector run was not rerun either. Its feedback edge is now about 400 ps later
  against the reference than with the TSPC flop, because FB_LEAD (100 ps) was set for the TSPC latency, so
  noise_detector_offset_ps will move by that much.
- The divider bench, whose cnt_clk load (xcnt of benches/tb_div.sp) and the latency of model_bench's divider_delay
  still use pll_tspc_div2.
- benches/loop.py outside sign-off. Its own cell list, which it uses when signoff supplies no netlist, does not
  name pll_toggle yet, so a local run of the loop bench stops at pll_core until it does. Under signoff the bench's
  cell list in signoff/pll.toml names it.
- Any extracted layout of pll_toggle, which is not drawn. Its capacitors are counted at their drawn value with no
  plate parasitics.

## The chain and the flop together

With pll_div16 as the current-mode chain, the cnt_clk flop of tb_div.sp as pll_toggle (clocked straight from fb)
and the dummy driver of pll_cml2cmos loaded, the divider bench at fast (`signoff sim signoff/pll.toml divider
--corner fast`, schematic) read max_slip_cycles 0.00066 and oxide_v 1.3143 V, set by pll_toggle's M24 from drain to
source (oxide_toggle_v). The other figures were oxide_div2_v 1.2575 V, oxide_cml2cmos_v 1.3063 V and oxide_div16_v
1.2941 V, and its extra run at ff, -40 °C, 1.14 V met every row. In tb_div_toggle.sp, where an sg13g2_buf_1 drives
the flop as in pll_core, M24 read 1.300 V at fast. The other corners of the merged chain come from the CI run.
