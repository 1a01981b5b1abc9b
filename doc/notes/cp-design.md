# Charge pump

pll_cp sources an UP current and sinks a DN current of I_cp = (5 + icp) · I_u, with I_u = 5 µA, so 25 µA at code 0, 70 µA at code 9 and 180 µA at code 31. Both currents flow all the time. Current-steering switches send each one either to out or to a dump node, and a unity-gain buffer holds the dump node at the voltage of out, so the cascode nodes barely move when a current is steered.

## Design

The reference starts at ib, where pll_bias delivers 10 µA (2 I_u) into the NMOS diode M1. The trim array M2 to M7 mirrors it in unit fingers of 1u/2u, five fixed units plus binary bits of 1 to 16 units. Each bit is steered either into vbp (M8 to M12, gated by its icp bit) or to vdd (M13 to M17), so the mirror sources always see a drain voltage and the code can change without a glitch at the mirror gate. The sum flows through the cascoded PMOS diode M18/M19, which sets vbp for the UP source.

- UP: M24 (240u/0.5u) with the cascode M25, then the switch pair M26 (to out) and M27 (to dump). M24, its reference M18 and the DN copy M20 are three times their first width (M32 follows at 1/8), so M24 stays near its knee with 0.15 V at the top of the range at ss, 105 °C and the fast resistors (see the note "pll_cp: UP compliance at ss, 105 °C, 1.14 V with the fast resistors").
- DN: M20/M21 copy the reference into the cascoded NMOS diode M22/M23, which sets vbn for M28 (80u/1.25u) with the cascode M29 and the switch pair M30 (from out) and M31 (from dump). M28 and M22 are long so that the drain of M28, which follows out through the cascode in triode, barely moves its current, and M34 and M58 share their length. M21 is 55u against M25's 80u, which trims I_dn at code 0 to where the lock points sat before (see the DN part of the note "pll_cp: UP compliance at ss, 105 °C, 1.14 V with the fast resistors").
- The PMOS and NMOS diodes are cascoded like the outputs, so each output source sees the drain voltage of its diode.
- vcp comes from the weak PMOS diode M35, fed with 1/8 of the pump current by M34. vcn comes from M33 on top of M59: M33 runs at the current density of the DN cascodes and M59 sits in triode below it, so vcn is one cascode Vgs plus the drop across M59. That drop is the headroom of the DN sources and follows both the code and the temperature (see the note on DN headroom).
- The buffer (M54 to M74) is a two-stage amplifier connected as a follower from out to dump. Its input stage has an NMOS pair (M54, M55) and a PMOS pair (M60, M61), each with a tail of I_cp/4, so one pair or both work from 0.35 V to vdd − 0.35 V. The NMOS pair folds into the sources M56 and M57 through the cascodes M63 and M64, and both pairs meet at the cascoded NMOS mirror M65 to M68. The output stage, M73 against the source M74 (I_cp), can carry a whole pump current either way. M73 has about the density of the mirror M67, so o1 sits at the mirror's gate voltage and both halves of the input stage see the same drains. M69 to M72 bias the two cascode pairs. C12 (1.5 pF cap_cmim) and R1 (about 1 kΩ of rppd) compensate the loop, and C1 (0.94 pF cap_cmim) holds dump through the switching edges (see the note "pll_cp: static phase error at ss, −40 °C, 1.14 V").
- cp_en gates the switch drivers. The out switches are driven by NAND(up, cp_en) and NOR(dnb, not cp_en), the dump switches by NOR(upb, not cp_en) and NAND(dn, cp_en). Each switch is therefore one gate delay after its PFD output, and with cp_en low both currents go to dump while out sees only off switches.
- The drivers swing every switch gate in 22 to 40 ps (10 to 90 %, tt). Each gate's dynamic device is 4 µm (8 µm in the UP dump NOR's PMOS stack) and its static enable device is twice as wide or more, so the stack acts as the dynamic device alone.
- upb and dnb lead up and dn by about 25 ps. To steer each pair at one instant the UP dump's NOR has a 2 µm pull-up (M43), so the dump stays on until the UP switch is on, and the DN switch's NOR has a 1.5 µm pull-down (M48) with a 6 µm pull-up in the dump's NAND (M50), so the DN switch turns off about as the dump turns on. The DN switch's NOR pull-up M47 is 4 µm, which turns the DN switch on slowly enough that its gate barely kicks xd at the top of the window at ss, −40 °C, where the switch works in saturation.
- vcp and vcn each carry 1 pF of cap_cmim to their rail (C10, C11). Without it a steering edge moved vcn by up to 73 mV at code 31.

Estimated wire loads (cap_cpara) are 5 fF on out, dump, xu and xd and 2 fF on each switch gate.

| Port | Dir | Meaning |
|---|---|---|
| vdd, vss | inout | 1.2 V supply |
| ib | in | 10 µA from pll_bias (ib_cp) into the diode M1 |
| cp_en | in | high enables the pump, low steers both currents to dump |
| up, upb | in | UP and its complement from pll_pfd |
| dn, dnb | in | DN and its complement from pll_pfd |
| icp4 ... icp0 | in | pump code, I_cp = (5 + icp) · 5 µA |
| out | inout | drives vctrl |

The cell has 79 devices (74 transistors, C1, C10, C11, C12 and R1) plus 8 estimated wire loads.

## Testbenches

Each bench feeds ib from pll_bias, whose other outputs drive stand-in diodes, and drives every digital input through kit inverters.

- benches/tb_cp.sp holds out with a voltage source through the measurement and sweeps it at codes 0, 9 and 31. It runs UP alone, DN alone and both together. Compliance is the largest deviation from the mid-rail current between 0.35 V and vdd − 0.35 V. Mismatch is |I_up − I_dn| over the smaller current, worst over V_mid ± 0.15 V.
- benches/tb_cp_charge.sp drives UP and DN with equal 150 ps pulses every 6.4 ns into the loop filter (R1 21.8 kΩ rppd, C1 13.2 pF and C2 1.10 pF cap_cmim), with vctrl and the C1 node started at V_mid and at V_mid ± 0.15 V. The net charge is the integral of the output current over the seventh cycle, and the equivalent static phase offset is that charge over the pump current. The current is measured in the same setting, from a first cycle with UP 0.5 ns longer. The ripple on vctrl at its reference fundamental gives a spur figure for an oscillator gain of 400 MHz/V.
- benches/tb_cp_leak.sp holds out across the compliance range with cp_en low, and across the lock window with cp_en high and both pulses low (the state between pulses in lock).
- benches/tb_cp_buffer.sp holds out from 0.35 V to vdd − 0.35 V at codes 0, 9 and 31 and prints dump − out with both currents in dump (between pulses) and with both in out (the overlap).
- benches/cp_terms.py runs pfdcp's charge deck at code 0 with the reference and feedback aligned, once with the pump and once with the buffer replaced by an ideal follower, and splits the static error into buffer, switch charge and UP/DN mismatch (the DC currents over the overlap) at the three levels. `make cp-terms` runs both at tt and at ss, −40 °C, 1.14 V with the slow passives. Neither is a sign-off bench.
- benches/pfdcp.py, the sign-off bench, loads the pump with pll_lf and pll_vforce (forcing off) and drives it from pll_pfd, whose reference and feedback each come through kit buffers, the feedback's last a sg13g2_buf_2 on the core supply as the detector's input buffers in pll_core are. It starts from the operating point. A DC sweep gives I_up, I_dn and the idle out current at all 32 codes at V_mid and at V_mid ± 0.15 V. Transients at codes 0 and 31 at the same three levels hold each offset for three reference cycles and measure the net charge into the filter in the last two. From them come the lock point (zero net charge), the slope within ±20 ps of it over I_cp, and the vctrl ripple at the reference rate. The static phase error of every code combines the two (mismatch over the overlap, charge injection taken linear in the code, leakage). The spur uses K_vco from a short pll_osc run at the band nearest 5.0 GHz and is referred to the oscillator.

```
python3 benches/run_deck.py benches/tb_cp.sp --corner slow --cells pll_cp pll_bias \
    --include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
```

The other two benches run the same way. The crossings were run from copies of the decks with a `.temp` line added and `--param vdd=1.14`.

## Results

All figures come from the schematic. The DC currents are at mid-rail. "slow −40 °C" is ss at 1.14 V and −40 °C with the slow resistors and capacitors, and "fast 105 °C" is ff at 1.14 V and 105 °C with the fast ones.

benches/tb_cp.sp, rerun with the two-stage buffer (the currents, compliance and mismatch moved by at most 0.03 %, the supply current grew by the buffer's):

| Figure | tt | slow | fast | slow −40 °C | fast 105 °C |
|---|---|---|---|---|---|
| ib, µA | 10.11 | 11.71 | 9.10 | 6.32 | 16.17 |
| I_up at codes 0, 9, 31, µA | 27.1, 73.4, 186.4 | 30.4, 82.4, 207.8 | 25.4, 68.7, 174.5 | 16.8, 45.0, 113.9 | 42.7, 116.2, 294.2 |
| I_dn at codes 0, 9, 31, µA | 28.3, 74.2, 186.6 | 31.5, 83.0, 207.6 | 26.7, 69.7, 175.1 | 17.5, 45.3, 113.5 | 45.1, 119.4, 299.0 |
| compliance, worse of UP and DN, codes 0, 9, 31, % | 2.58, 1.11, 1.02 | 1.88, 0.89, 2.74 | 3.06, 1.29, 0.82 | 3.46, 1.12, 0.43 | 1.49, 1.11, 4.10 |
| UP/DN mismatch over the lock window, codes 0, 9, 31, % | 4.88, 1.32, 0.42 | 3.82, 0.96, 1.61 | 5.80, 1.71, 0.60 | 4.64, 0.81, 0.61 | 6.24, 3.16, 3.44 |
| pump supply current between pulses, code 9, µA | 543 | 602 | 515 | 340 | 845 |

benches/pfdcp.py with the pump driven by pll_pfd and loaded by pll_lf and pll_vforce, no mismatch, from `signoff sim signoff/pll.toml pfdcp --corner C --samples 0` on the schematic with the two-stage buffer and the slower DN switch drive. The static phase error is the worst over every code and the three levels; lock points and slopes are at V_mid. The figures in parentheses are those before the change (the DN mirror lengthened, the first buffer). The last column is ss, −40 °C, 1.14 V with the slow corner's passives (`--corner slow --at temp=-40 --at vdd=1.14`).

| Figure | tt | slow | fast | slow −40 °C |
|---|---|---|---|---|
| static phase error, ps | 7.98 (32.5) | 14.64 (34.9) | 7.86 (37.2) | 15.36 (65.5) |
| lock point, codes 0 and 31, ps | 4.3, −5.7 (−8.2, 6.1) | 0.0, −7.5 (2.1, 12.4) | 5.4, −3.8 (−20.9, 3.6) | −3.2, −13.5 (15.6, 4.0) |
| slope at the lock point over I_cp, codes 0 and 31 | 1.11, 1.08 (1.07, 1.01) | 1.07, 0.96 (1.00, 0.98) | 1.14, 1.01 (0.99, 1.05) | 1.00, 0.98 (1.03, 1.00) |
| reference spur at the oscillator, worst, dBc | −82.1 (−81.6) | −80.9 (−71.0) | −83.0 (−83.8) | −81.5 (−79.6) |
| K_vco at the band nearest 5.0 GHz, MHz/V (band) | 274 (10) | 288 (10) | 258 (9) | 270 (11) |
| UP/DN overlap, ps | 246.4 | 356.7 | 174.6 | 316.8 |
| largest kick on vcp or vcn, and what is left 1 ns after the edge, mV | 1.91, 0.10 | 2.68, 0.20 | 1.53, 0.08 | 1.25, 0.03 |
| CPU, s | 284 (146) | 233 (133) | 366 (160) | 271 |

With the ten mismatch samples of each corner (the kit's mismatch sections, seeds 1 to 10, as signoff runs the row), the static phase error was at most 30.5 ps at tt, 36.8 ps at slow and 37.5 ps at fast, and the spur at most −81.2, −74.9 and −82.7 dBc, with the detector's first reset delay. With the longer reset delay of the lock-point fix (the note on the lock-point gain, attempt 3) the CI run of `signoff run signoff/pll.toml` gives at most 41.1, 47.8 and 44.7 ps and −77.2, −67.1 and −82.0 dBc. With the widened UP source `signoff sim` gives at most 39.2 ps and −76.9 dBc at tt and 47.0 ps and −67.6 dBc at slow; the fast samples were not rerun. With the longer DN mirror it gives at most 45.3 ps and −66.7 dBc at slow over nine samples, and sample 9 gives no figure (see the DN part of the note "pll_cp: UP compliance at ss, 105 °C, 1.14 V with the fast resistors"); tt and fast were not rerun. A sample run took 90 to 216 s of CPU. With the two-stage buffer and the slower DN switch drive `signoff sim signoff/pll.toml pfdcp --corner C --samples 10` gives at most 17.94 ps and −77.0 dBc at tt over nine samples (sample 7 stopped on a bench rule that is mended since, and the mended bench alone on its header and netlist gives 9.44 ps), 27.82 ps and −73.1 dBc at slow, and 31.80 ps and −76.7 dBc at ss, −40 °C, 1.14 V. The fast samples were not rerun. A sample run now takes 215 to 330 s of CPU.

benches/tb_cp_charge.sp drives the pump from kit inverters with equal pulses. Its figures in earlier versions of this note were taken with the first switch drivers and are superseded by pfdcp.

benches/tb_cp_leak.sp, rerun with the two-stage buffer. The leakage grew with it and stays far inside the 1 ps of the budget:

| Figure | tt | slow | fast | slow −40 °C | fast 105 °C |
|---|---|---|---|---|---|
| out current with cp_en low, worst, nA | 0.045 | 0.170 | 0.077 | 0.011 | 0.349 |
| out current between pulses, codes 0 and 31, nA | 0.016, 0.037 | 0.144, 0.155 | 0.030, 0.058 | 0.004, 0.009 | 0.228, 0.311 |
| offset from that current, codes 0 and 31, ps | 0.004, 0.001 | 0.030, 0.005 | 0.007, 0.002 | 0.001, 0.0005 | 0.034, 0.007 |

A supply ramp of 1 µs from zero brings every bias node to its DC value at tt, slow and fast. The sign-off bench starts from the operating point instead (see the note "Detector and pump benches: charge measured during start-up").

## Limits and open points

- Compliance stays within 5 % at every corner and case run (worst 4.45 % at code 31, UP, at ss_bcs_hot and ss_hot_res_bcs with the two-stage buffer, 4.20 % before). At the fast 105 °C case, where pll_bias gives 16.2 µA and the pump runs at 300 µA, 1.6 times its design current, DN moves by at most 4.10 % and UP by 2.64 % over all 32 codes.
- The static phase error is 7.9 to 15.4 ps nominal at the three corners and at ss, −40 °C, 1.14 V. With the first buffer it was 32.5 to 65.5 ps, mostly the buffer's offset (dump up to 22 mV from out) acting on the capacitance of xu and xd, and the DN switch's charge, which changed sign across the window at ss, −40 °C (see the note "pll_cp: static phase error at ss, −40 °C, 1.14 V"). The two-stage buffer holds dump within 0.33 mV of out from 0.35 V to vdd − 0.35 V at the three corners and the nine crossings (benches/tb_cp_buffer.sp). At code 0 the switch charge that is left is −5 to −6 ps at tt and −10 to −20 ps at the cold crossing, and the DN surplus below cancels part of it.
- I_dn runs about 1 µA above I_up at every code, which gives most of the mismatch at code 0 (4.3 % at V_mid at tt and at the cold crossing). That surplus centres the lock window at code 0, so M21 is sized to hold it where it was before the DN mirror was lengthened. With the kit's mismatch it reaches 8.67 % at code 0 at the top of the window at the cold crossing (three of ten samples above 8 %).
- Unused trim bits are steered to vdd, so the trim draws 36 I_u whatever the code. That is 110 µA at code 9 and most of the difference between the codes' supply currents.
- The detector and pump gain at the lock point is 0.87 to 1.14 times I_cp over the corners, codes 0 and 31 and the three levels (0.91 to 1.07 before the slower DN switch drive). That is not within the architecture's ±3 % (see the note "Detector and pump gain at the lock point").
- The buffer adds 76 µA at code 9 at tt and about 255 µm² of PMOS gate on vbp (now about 630 µm²). Code steps and the start-up from a supply ramp were not rerun. A pfdcp run now takes 215 to 366 s of CPU (130 to 170 s before).

## Feedback path of the pfdcp bench

The pfdcp bench took fb from a TSPC divide-by-2 stage, the last stage of pll_div16 at the time. With pll_div16 now a
current-mode chain whose fb comes from pll_cml2cmos_slow, and the reference-rate flops now the static pll_toggle,
that stage was first replaced by pll_toggle. The model bench's charge curve (`signoff sim signoff/pll.toml model
--corner tt`) then stopped at its offset check: "cycle 53: offset +197.77 ps, +199.63 ps expected", 1.9 ps from the
offset set against a guard of 1.5 ps, because pll_toggle's clock-to-out delay of about 500 ps moves with the timing
of the clock edges before. Moving the detector behind buffers of its own did not change it (+196.04 against
+198.07 ps). The feedback now comes straight from a kit buffer pair at the reference rate (sg13g2_buf_1 on the bench
supply, then sg13g2_buf_2 on the core supply, as the detector's input buffers of pll_core), so that no divider sits
in the measured path. At tt the static error at code 0 rose from 7.13 to 14.66 ps (`signoff sim signoff/pll.toml
pfdcp --corner tt --samples 0`, schematic), because the feedback edge that the detector sees is now a buf_2's, as
in pll_core, where it was the flop's output inverter's.

The clean clone's CI run of commit 41a49b4 then met every pfdcp and model row, but under two planted faults (the
pump's bias diode at four fingers, the filter's R1 at twice its length) the model bench at slow stopped at the same
check: 1.53 and 1.66 ps from the set offset at +400 ps. The detector's input edges move with its state, so the
reading at a large offset differs from the run's mean path skew by more than the 1.5 ps that the check allowed. Each
offset step now takes its own reading at the detector's inputs (step_offsets in benches/pfdcp.py): its cycles must
agree within 1.5 ps, and the step must lie within 5 ps of the set offset plus the mean skew, which still catches an
edge paired with the wrong one. tests/test_pfdcp.py gives it a known answer, a scattered cycle, a step off in
either direction and missing or garbled readings.
