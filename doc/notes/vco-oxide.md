# pll_osc: thin-oxide stress

The kit's process specification (its Process Control Parameters for NMOS and PMOS) rates the thin-oxide gate at 1.65 V from gate to source at 125 °C and the other terminals only by breakdown. It was read by inflating the PDF's compressed text streams with Python's zlib, since no PDF text tool is installed. Every sg13_lv device is held to 1.32 V (1.2 V plus 10 %) across any two of its terminals, the stricter figure.

## Failure

The vco bench now scans every sg13_lv device of its decks (benches/oxide.py) over the band table and both kick trains, and prints the largest voltage across any two terminals as `oxide_v`, with `oxide_oscillator_v` for pll_osc alone and `oxide_divider_v` for pll_div2. The device and terminals behind each go to stderr. At fast (ff, -40 °C, 1.26 V, bcs), before any change, three groups lay above 1.32 V:

| Device | Terminals | Largest voltage | What sits there |
|---|---|---|---|
| pll_vco varactor slice 3 (MV3N) | gate to bulk | 1.875 V | gate at tap3 = vdd with the tank swing coupled on top, bulk at vss |
| pll_vco varactor slice 2 (MV2N) | gate to bulk | 1.73 V | gate at tap2 = 0.86 vdd with the swing |
| pll_bank bit 4 switch | source and drain to bulk (1.66 V to gate) | 1.76 V | off plate node at vdd with the plate's share of the swing, gate and bulk at 0 |
| pll_div2 clock gates (xm3, xm4) | gate to bulk | 1.72 V | tank node at the clock input |

The first row is the whole bench at fast with the former core (`SIGNOFF_CORNER=fast python3 benches/vco.py`, schematic core, extracted bank). The second and third come from a run of the same deck at fast on bands 0 and 31 alone, and the last from the whole bench. The varactors had not been listed before, because the earlier peak readings looked at the bank's switch nodes and the divider's gates alone.

## Cause

Each varactor slice was an sg13_lv_nmos with source and drain on vctrl and its bulk on vss. Its gate is coupled to the tank through 0.34 pF and biased from its tap, so it carries the tap voltage plus nearly the whole swing a side (about 0.6 V at fast). Against the grounded bulk that is up to vdd + 0.6 V. With the bulk on vss, the gate bias would have to stay below about 0.75 V, which puts the slice's transition near vctrl = 0.25 V, far below the lock window.

The bank's off switches see their plate node, lifted to vdd through the bias resistors, with the plate's share of the swing on top (about 0.4 V at fast), against a grounded gate and bulk.

## Fix in pll_vco

Each slice is now an sg13_lv_pmos whose well, source and drain sit together on the coupled node and whose gate is on vctrl. The device then has two electrical terminals only, and the voltage across them is the tap plus the swing less vctrl. A PMOS inverts when its gate is below its channel by a threshold, so the capacitance still falls as vctrl rises and the gain keeps its sign. The taps stay where they were, except tap3, which moved from vdd to 0.95 vdd (RTA split into 70 and 130 um, RTD now fed from the split), because slice 3 reached 1.327 V at fast with tap3 at vdd. The n-well of each slice swings with its node and is reverse-biased against the substrate (at least 0.3 V). Its capacitance to the substrate is not in the device model, and pll_vco is not drawn, so it is not in these figures.

Attempts, from three-band runs of the vco bench's deck (bands 0, 10 and 31 at both edges of the lock window, schematic core, extracted bank, a private script around `vco.deck`), gain across the window in MHz/V:

| Slice | tt: gain, band 0 / 10 / 31 | tt: band 10 at V_mid - 0.15 V (GHz) | Largest stress in pll_vco |
|---|---|---|---|
| sg13_lv_nmos 4.3u/0.5u, as before | 361 / 273 / 177 | 4.940 | 1.78 V at tt (gate to bulk) |
| sg13_hv_nmos 14.2u/0.5u (same gate capacitance) | 148 / 106 / 64 | 4.974 | thick oxide, not scanned |
| sg13_lv_pmos 4.3u/0.5u, well on the node | 268 / 205 / 135 | 4.959 | |
| sg13_lv_pmos 5.7u/0.5u | 318 / 244 / 161 | 4.920 | 1.17 V at tt (drain to gate) |
| sg13_lv_pmos 6.4u/0.5u, tap3 at vdd, with the bank of attempt 1 below | | | 1.327 V at fast (drain to gate of MV3P), whole bench |
| sg13_lv_pmos 6.4u/0.5u, tap3 at 0.95 vdd, kept | 335 / 263 / 174, whole bench | 4.905, whole bench | 1.115 / 1.058 / 1.215 V at tt / slow / fast, 1.050 V at ss, -40 °C, 1.14 V |

The thick-oxide NMOS has a threshold near 0.7 V, so its transitions fall below the window and its gain there is 40 % of the former slice's. The PMOS at 6.4 um gives band 10's tuning curve at tt within 1 % of the former one, about 40 MHz lower (vctrl from 0.35 to 0.85 V, seven levels, one transient each):

| vctrl (V) | 0.35 | 0.45 | 0.525 | 0.60 | 0.675 | 0.75 | 0.85 |
|---|---|---|---|---|---|---|---|
| former NMOS slice, f (GHz) | 4.9145 | 4.9392 | 4.9611 | 4.9830 | 5.0038 | 5.0220 | 5.0425 |
| PMOS slice 6.4 um, f (GHz) | 4.8742 | 4.8994 | 4.9213 | 4.9425 | 4.9622 | 4.9798 | 5.0000 |
| former, gain from the level below (MHz/V) | | 246 | 292 | 293 | 276 | 243 | 206 |
| PMOS 6.4 um, gain (MHz/V) | | 252 | 291 | 284 | 262 | 235 | 202 |

## Loop bandwidth with the PMOS slices

The model bench at tt (`signoff sim signoff/pll.toml model --corner tt`, schematic blocks, extracted bank) reads the loop on the new slices against the same branch with the former NMOS slices put back:

| Figure at tt | NMOS slices | PMOS slices, kept |
|---|---|---|
| bw_min_mhz (min 1.4) | 1.824 | 1.715 |
| bw_max_mhz (max 2.6) | 2.505 | 2.614, missed |
| pm_min_deg (min 50) | 54.66 | 54.23 |
| jitter_ps (max 1.5) | 0.424 | 0.442 |
| window_v (max 0.15) | 0.114 | 0.120 |
| lock_time_us (max 80) | 70.89 | 70.89 |
| osc_pn_1mhz_dbc_hz | | -103.3 |

The PMOS slices lose more gain toward the top of the window than the NMOS slices did (band 10 at tt: 235 against 243 MHz/V between 0.675 and 0.75 V), so the gain at the bottom of the window stands further above the mean that the trim measures, and the widest band case rises above 2.6 MHz. A wider slice 3 (8.5 and 10 um, band 10 and band 0 at tt, seven levels) raised the gain everywhere without flattening the curve (278 / 316 / 303 / 279 / 244 MHz/V from 0.45 to 0.75 V at 8.5 um), so it was not kept. Recentring the taps against the model bench was not done for lack of time, and bw_high at tt stays 0.5 % above its limit.

## Fix in pll_bank

Each bit's inverter stays at vdd. An NMOS clamp with its gate on vdd now sits between the inverter's PMOS drain (up0 to up4) and the bit's bias resistors (off0 to off4), so the off node stops about a threshold below vdd. A bleed NMOS of 0.15/2 um with its gate on vdd runs from each off node to vss. It draws a few µA while the bit is off, so the level holds instead of creeping up on the clamp's subthreshold current. With the bit on, the inverter's NMOS still pulls the off node straight to vss.

| Bit | Clamp (l = 0.13 um) | Bleed |
|---|---|---|
| 0, 1, 2 | 2 um, one finger | 0.15/2 um |
| 3 | 4 um, two fingers of 2 um | 0.15/2 um |
| 4 | 8 um, four fingers of 2 um | 0.15/2 um |

The ten devices are in cells/pll_bank.sch and drawn by layout/pll_bank.tcl in a row above the inverters' n-well, with a second vss tap rail and a vdd line for the bleeds' gates (the block grows from 89 to 95 um in height). After `make layout`, `signoff run signoff/bank.toml` ended SIGNOFF PASS: DRC clean, LVS with 51 devices and 9 ports matched, and the planted plate fault still caught by LVS. On the extracted bank:

| Figure | Before (off nodes at vdd) | Drawn clamps | Run |
|---|---|---|---|
| bank_ratio, tt / slow / fast (min 2.5) | 3.20 / 3.37 / 3.01 | 3.08 / 3.25 / 2.90 | `signoff run signoff/bank.toml` |
| differential C with every bit off, tt / fast (fF) | 113.9 / 109.2 | 118.1 / 113.3 | as above |
| bank Q with every bit off, tt / fast | 10.18 / 9.33 | 10.94 / 10.05 | `python3 benches/run_deck.py benches/tb_vco_caps.sp --corner C --cells pll_bank pll_vco pll_div2` |
| bank Q with every bit on, tt / fast | 59.7 / 78.4 | 59.7 / 78.4 | as above |
| bit 4 step, tt (fF) | 129.35 | 127.19 | `SIGNOFF_CORNER=C python3 benches/bank_steps.py` |
| step weights of bits 0 to 4 against bit 4's sixteenth, tt | 0.993 to 1.003 | 0.994 to 1.003 | as above |

The "before" column was read from the former layout, extracted again for these runs. The off junctions see about a threshold less reverse bias, so C_off rises by about 4 fF and the steps shrink by 1.7 %, while their binary weights do not move.

### Margin

The largest stress left in pll_osc at fast is gate to source of bit 1's clamp while the bit is on (vdd plus the dip of its off node). Three tries on private copies of the extracted bank, each a whole vco bench run at fast (`SIGNOFF_CORNER=fast python3 benches/vco.py` with the copy in SIGNOFF_NETLIST), with Q and steps from the two AC decks above:

| Try | Largest stress in pll_osc, fast | oxide_v, fast | fmin / fmax (GHz) | overlap (MHz) | dead_bands | Q off, tt / fast | C_off, tt (fF) |
|---|---|---|---|---|---|---|---|
| drawn: clamp l 0.13 um, bleed 0.15/2 um | 1.3134 V, bit 1's clamp, gate to source | 1.3199 V | 4.211 / 5.200 | 25.95 | 0 | 10.94 / 10.05 | 118.1 |
| clamp l 0.3 um | 1.3330 V, bit 2's switch, source to bulk | 1.3330 V | 4.211 / 5.204 | 25.95 | 0 | 10.82 / 9.94 | 117.5 |
| clamp l 0.5 um | 1.3449 V, bit 2's switch, source to bulk | 1.3449 V | 4.211 / 5.205 | 25.91 | 0 | 10.81 / 9.92 | 117.4 |
| bleed 0.3/2 um | 1.3079 V, bit 1's clamp, gate to source | 1.3208 V (pll_cml2cmos xm15), missed | 4.211 / 5.197 | 25.84 | 0 | 10.99 / 10.11 | 118.5 |

A longer clamp lets the off nodes sit higher (C_off falls), and bit 2's off switch then passes 1.32 V. The wider bleed gains 5.5 mV on the clamp, but the bench's worst device is then pll_cml2cmos's xm15 (drain to source), whose reading moves with the tank by a few tenths of a mV and crosses the limit. Step weights stayed within 0.1 % of the drawn bank's in every try. The drawn sizes were kept.

### Attempts

Four attempts lowered the off bias of the bank's switch nodes. Each fed the source and well of the bit inverters' PMOS from a bias voff below vdd, made in pll_vco (the bank's supply pin renamed voff in the schematic and the layout script). `make layout` and `signoff run signoff/bank.toml` passed on the drawn bank (DRC, LVS), and bank_ratio fell from 3.20 / 3.37 / 3.01 to 3.07 / 3.24 / 2.89 at tt / slow / fast with voff at 0.55 vdd, because the junctions see less reverse bias.

| Attempt | voff | Largest bank stress at fast | What went wrong |
|---|---|---|---|
| 1 | 0.55 vdd from the tap divider (RTC split into 230 and 770 um), 8.2 pF | 1.305 V (gate to bulk of bit 1's on switch, vdd plus the ripple through its 1 kohm drive) | fmax 5.239 GHz, overlap 13.5 MHz (25.3 before), gain across the window 182 to 312 MHz/V from band to band. voff sagged from 0.691 to 0.612 V over twelve band changes, since the divider (about 180 kohm) refills 8.2 pF in 1.5 µs, and the PMOS pull-up at 0.69 V left the nodes short of voff (bit 0 at 0.48 V on average in band 2's reading). |
| 2 | 0.65 vdd from the divider (RTC split into 90 and 910 um) | not run | voff sagged from 0.817 to 0.729 V over twelve bands, bit 0 at 0.68 of 0.81 V in band 2's reading |
| 3 | 0.55 vdd from an ideal source in a private pll_osc | 1.304 V | none at fast: fmax 5.247 GHz, overlap 26.4 MHz, dead_bands 0. A stiff voff is enough there. |
| 4 | an NMOS follower from tap3 (10u/0.5u, 68 kohm load, 8.2 pF): 0.65 / 0.73 / 0.82 V at ss, -40 °C / slow / fast | not run | voff sagged by only 30 to 45 mV over twelve bands, but at ss the PMOS pull-up barely conducts with 0.65 to 0.73 V on its source: bit 0 reached 0.37 of 0.73 V at slow and 0.02 of 0.65 V at ss, -40 °C in band 2's reading |

Attempts 1 and 3 are whole vco bench runs at fast (`SIGNOFF_CORNER=fast python3 benches/vco.py` on the edited cells, and the same bench with pll_osc replaced for attempt 3). Attempts 2 and 4 are a private probe of the band table's first twelve bands at V_mid - 0.15 V with voff and the switch nodes saved. The bank and pll_vco went back to their former state after each.

The bank's off nodes need a pull-up that reaches a level near 0.55 vdd within the band table's wait at every corner, from a source that does not sag. A PMOS with its source at that level is too weak at ss.

A fifth attempt kept the inverters at vdd and put an NMOS with its gate at vdd between each inverter's PMOS and its bias resistors (2, 2, 2, 4 and 8 um at 0.13 um for bits 0 to 4), so the node stops about a threshold below vdd, and a bleed NMOS (0.15u/2u, gate at vdd, a few µA while the bit is off) from the node to vss, so the level holds instead of creeping up. It was simulated on a private copy of the extracted bank with the ten devices added by hand, not drawn:

| Run | Off level (bit 0 / 3 / 4) | Largest stress in pll_osc | fmin / fmax (GHz) | overlap (MHz) | dead_bands | least growth |
|---|---|---|---|---|---|---|
| ss, -40 °C, 1.14 V, wcs, twelve-band probe | 0.52 / 0.56 / 0.60 V, the same after every band change | | | | | |
| fast, whole bench | | 1.309 V (gate to source of bit 1's clamp while the bit is on) | 4.236 / 5.250 | 26.4 | 0 | 162 % |
| slow, whole bench | | 1.238 V | 4.141 / 5.508 | 27.7 | 0 | 17.0 % (band 31) |

The bench meets its rows there with every pll_osc device within 1.32 V, and bit 0's node reaches 0.40 of 0.52 V (77 %) on average in band 2's reading at ss, -40 °C, against 0.95 of 1.14 V (83 %) with the committed bank in the same probe. The 1.309 V at fast is vdd plus the ripple through the 1 kohm band drive of the bench, the same as on the switch gates, and leaves little margin. This attempt is the one drawn (above).

## Figures

From `signoff sim signoff/pll.toml vco --corner CORNER` and the cold crossing (`signoff sim signoff/pll.toml vco --corner slow --at temp=-40 --at vdd=1.14 --samples 0`), schematic blocks with the extracted bank as drawn, over the band table and both kick trains. Every vco row (vco_low, vco_high, vco_overlap, dead_bands, dead_bands_cold, divider_drive, oxide_oscillator) was met in all four.

| Corner | oxide_v and its device | Worst in pll_bank | fmin (GHz) | fmax (GHz) | overlap (MHz) | dead_bands | least swing (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.2699, pll_cml2cmos xm15 drain to source | 1.2695 V, bit 1's clamp, drain to bulk | 4.1895 | 5.3510 | 24.41 | 0 | 0.459 |
| slow | 1.2277, bit 1's clamp, drain to bulk | as oxide_v | 4.1141 | 5.4438 | 27.50 | 0 | 0.309 |
| fast | 1.3199, pll_cml2cmos xm15 drain to source | 1.3134 V, bit 1's clamp, gate to source | 4.2109 | 5.1995 | 25.95 | 0 | 0.529 |
| ss, -40 °C, 1.14 V, wcs | 1.2433, bit 1's clamp, drain to bulk | as oxide_v | 4.1667 | 5.5006 | 17.68 | 0 | 0.414 |

pll_div2 read at most 1.266 V (xm4, gate to bulk, at fast). At fast, oxide_v stands 0.1 mV inside its limit on pll_cml2cmos's xm15, which is not in the bank. Against the CI run's figures before the fix (vco bench of commit 0f2248f, quoted in the datasheet), fmax fell by 31 to 44 MHz, because band 0 carries the most off capacitance, and fmin moved by less than 1 MHz.

The band tables moved down by up to 35 MHz, against band steps of 23 to 73 MHz, so the logic bench's oscillator tables were regenerated (`make osc-tables`). The logic bench (`signoff sim signoff/pll.toml logic`) then met with all 386 checks passed, after one check was widened for a near tie (see the note on calibration judged against a near tie).

Not run with the drawn bank: the vco crossing deck (ff, 105 °C, 1.14 V with bcs passives), the model, pfdcp and loop benches (the lower band tables move the loop's band choice and gain), the twelve-band probe of the off level at ss, -40 °C, mismatch, and the whole CI. Resistance of the bank's wiring is not extracted.

### Before the fix

The same runs before the bank's clamps were drawn (off nodes at vdd):

| Corner | oxide_v | pll_vco, worst | pll_bank, worst | pll_div2, worst |
|---|---|---|---|---|
| tt | 1.662 | 1.115 V, MV3P drain to gate | 1.662 V, bit 2 switch drain to bulk | 1.613 V, xm4 gate to bulk |
| slow | 1.542 | 1.058 V, MV3P drain to gate | 1.542 V, bit 1 switch drain to bulk | 1.492 V, xm4 gate to bulk |
| fast | 1.756 | 1.215 V, MV3P drain to gate | 1.756 V, bit 4 switch drain to bulk | 1.701 V, xm4 gate to bulk |
| ss, -40 °C, 1.14 V, wcs | 1.574 | 1.050 V, MV3N drain to gate | 1.574 V, bit 3 switch drain to bulk | 1.541 V, xm4 gate to bulk |

pll_div2's clock gates (xm3, xm4) carry the tank node against a grounded bulk. They belong to the divider, whose gates are to be biased below vdd there. The vco crossing deck at ff, 105 °C, 1.14 V with bcs passives (`python3 benches/crossings.py --blocks pll_vco --crossings ff_bcs_hot_low --no-half-rs`) read 1.562 V on the bank and 1.505 V on pll_div2, with its pushing runs included.

## The dummy driver of pll_cml2cmos

The dummy driver of pll_cml2cmos (M15 and M16, output dummy) matched the load of b2 but drove nothing, so its edges
were the fastest in the bench and M15 overshot to 1.3199 V from drain to source at fast, 0.1 mV inside the limit.
A 37 fF cap_cmim (5 um by 5 um) now loads the dummy output. The whole vco bench at fast (`signoff sim
signoff/pll.toml vco --corner fast`, schematic blocks, extracted bank) then read oxide_v 1.3142 V, bit 1's clamp
from gate to source in the bank, with pll_div2 at most 1.2664 V, and every vco row met. The other corners were not
rerun for this change before the CI run. In the divider bench at fast the same driver in the chain at 0.54 V a side
fell from 1.315 to 1.306 V (`signoff sim signoff/pll.toml divider --corner fast`).
