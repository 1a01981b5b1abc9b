# Charge pump

pll_cp sources an UP current and sinks a DN current of I_cp = (5 + icp) · I_u, with I_u = 5 µA, so 25 µA at code 0, 70 µA at code 9 and 180 µA at code 31. Both currents flow all the time. Current-steering switches send each one either to out or to a dump node, and a unity-gain buffer holds the dump node at the voltage of out, so the cascode nodes barely move when a current is steered.

## Design

The reference starts at ib, where pll_bias delivers 10 µA (2 I_u) into the NMOS diode M1. The trim array M2 to M7 mirrors it in unit fingers of 1u/2u, five fixed units plus binary bits of 1 to 16 units. Each bit is steered either into vbp (M8 to M12, gated by its icp bit) or to vdd (M13 to M17), so the mirror sources always see a drain voltage and the code can change without a glitch at the mirror gate. The sum flows through the cascoded PMOS diode M18/M19, which sets vbp for the UP source.

- UP: M24 (240u/0.5u) with the cascode M25, then the switch pair M26 (to out) and M27 (to dump). M24, its reference M18 and the DN copy M20 are three times their first width (M32 follows at 1/8), so M24 stays near its knee with 0.15 V at the top of the range at ss, 105 °C and the fast resistors (see the note "pll_cp: UP compliance at ss, 105 °C, 1.14 V with the fast resistors").
- DN: M20/M21 copy the reference into the cascoded NMOS diode M22/M23, which sets vbn for M28 (80u/1.25u) with the cascode M29 and the switch pair M30 (from out) and M31 (from dump). M28 and M22 are long so that the drain of M28, which follows out through the cascode in triode, barely moves its current, and M34 and M58 share their length. M21 is 55u against M25's 80u, which trims I_dn at code 0 to where the lock points sat before (see the DN part of the note "pll_cp: UP compliance at ss, 105 °C, 1.14 V with the fast resistors").
- The PMOS and NMOS diodes are cascoded like the outputs, so each output source sees the drain voltage of its diode.
- vcp comes from the weak PMOS diode M35, fed with 1/8 of the pump current by M34. vcn comes from M33 on top of M59: M33 runs at the current density of the DN cascodes and M59 sits in triode below it, so vcn is one cascode Vgs plus the drop across M59. That drop is the headroom of the DN sources and follows both the code and the temperature (see the note on DN headroom).
- The buffer is a five-transistor OTA (M54 to M58) with an NMOS input pair, connected as a follower from out to dump. Its tail is 1.25 I_cp, so it can supply a whole pump current while one side is on. C1 (0.94 pF cap_cmim) holds dump through the switching edges.
- cp_en gates the switch drivers. The out switches are driven by NAND(up, cp_en) and NOR(dnb, not cp_en), the dump switches by NOR(upb, not cp_en) and NAND(dn, cp_en). Each switch is therefore one gate delay after its PFD output, and with cp_en low both currents go to dump while out sees only off switches.
- The drivers swing every switch gate in 22 to 40 ps (10 to 90 %). Each gate's dynamic device is 4 µm (8 µm in the NOR's PMOS stack) and its static enable device is twice as wide, so the stack acts as the dynamic device alone.
- upb and dnb lead up and dn by about 25 ps. To steer each pair at one instant the UP dump's NOR has a 2 µm pull-up (M43), so the dump stays on until the UP switch is on, and the DN switch's NOR has a 1 µm pull-down (M48) with a 6 µm pull-up in the dump's NAND (M50), so the dump is back on before the DN switch turns off.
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

The cell has 62 devices (59 transistors, C1, C10 and C11) plus 8 estimated wire loads.

## Testbenches

Each bench feeds ib from pll_bias, whose other outputs drive stand-in diodes, and drives every digital input through kit inverters.

- benches/tb_cp.sp holds out with a voltage source through the measurement and sweeps it at codes 0, 9 and 31. It runs UP alone, DN alone and both together. Compliance is the largest deviation from the mid-rail current between 0.35 V and vdd − 0.35 V. Mismatch is |I_up − I_dn| over the smaller current, worst over V_mid ± 0.15 V.
- benches/tb_cp_charge.sp drives UP and DN with equal 150 ps pulses every 6.4 ns into the loop filter (R1 21.8 kΩ rppd, C1 13.2 pF and C2 1.10 pF cap_cmim), with vctrl and the C1 node started at V_mid and at V_mid ± 0.15 V. The net charge is the integral of the output current over the seventh cycle, and the equivalent static phase offset is that charge over the pump current. The current is measured in the same setting, from a first cycle with UP 0.5 ns longer. The ripple on vctrl at its reference fundamental gives a spur figure for an oscillator gain of 400 MHz/V.
- benches/tb_cp_leak.sp holds out across the compliance range with cp_en low, and across the lock window with cp_en high and both pulses low (the state between pulses in lock).
- benches/pfdcp.py, the sign-off bench, loads the pump with pll_lf and pll_vforce (forcing off) and drives it from pll_pfd, whose reference comes through a kit buffer and whose feedback comes from a pll_tspc_div2 stage. It starts from the operating point. A DC sweep gives I_up, I_dn and the idle out current at all 32 codes at V_mid and at V_mid ± 0.15 V. Transients at codes 0 and 31 at the same three levels hold each offset for three reference cycles and measure the net charge into the filter in the last two. From them come the lock point (zero net charge), the slope within ±20 ps of it over I_cp, and the vctrl ripple at the reference rate. The static phase error of every code combines the two (mismatch over the overlap, charge injection taken linear in the code, leakage). The spur uses K_vco from a short pll_osc run at the band nearest 5.0 GHz and is referred to the oscillator.

```
python3 benches/run_deck.py benches/tb_cp.sp --corner slow --cells pll_cp pll_bias \
    --include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
```

The other two benches run the same way. The crossings were run from copies of the decks with a `.temp` line added and `--param vdd=1.14`.

## Results

All figures come from the schematic. The DC currents are at mid-rail. "slow −40 °C" is ss at 1.14 V and −40 °C with the slow resistors and capacitors, and "fast 105 °C" is ff at 1.14 V and 105 °C with the fast ones.

benches/tb_cp.sp:

| Figure | tt | slow | fast | slow −40 °C | fast 105 °C |
|---|---|---|---|---|---|
| ib, µA | 10.11 | 11.71 | 9.10 | 6.32 | 16.17 |
| I_up at codes 0, 9, 31, µA | 27.1, 73.4, 186.4 | 30.4, 82.4, 207.8 | 25.4, 68.7, 174.5 | 16.8, 45.0, 113.9 | 42.7, 116.2, 294.2 |
| I_dn at codes 0, 9, 31, µA | 28.3, 74.2, 186.6 | 31.5, 83.0, 207.6 | 26.7, 69.7, 175.1 | 17.5, 45.3, 113.5 | 45.1, 119.4, 299.0 |
| compliance, worse of UP and DN, codes 0, 9, 31, % | 2.58, 1.11, 0.99 | 1.88, 0.89, 2.74 | 3.06, 1.29, 0.82 | 3.46, 1.12, 0.43 | 1.49, 1.11, 4.10 |
| UP/DN mismatch over the lock window, codes 0, 9, 31, % | 4.88, 1.32, 0.42 | 3.82, 0.96, 1.61 | 5.80, 1.71, 0.60 | 4.64, 0.81, 0.61 | 6.24, 3.16, 3.44 |
| pump supply current between pulses, code 9, µA | 467 | 515 | 446 | 290 | 729 |

benches/pfdcp.py with the pump driven by pll_pfd and loaded by pll_lf and pll_vforce, no mismatch, from `signoff sim signoff/pll.toml pfdcp --corner C` on the schematic after the DN mirror was lengthened. The static phase error is the worst over every code and the three levels; lock points and slopes are at V_mid.

| Figure | tt | slow | fast |
|---|---|---|---|
| static phase error, ps | 32.5 | 34.9 | 37.2 |
| lock point, codes 0 and 31, ps | −8.2, 6.1 | 2.1, 12.4 | −20.9, 3.6 |
| slope at the lock point over I_cp, codes 0 and 31 | 1.07, 1.01 | 1.00, 0.98 | 0.99, 1.05 |
| reference spur at the oscillator, worst, dBc | −81.6 | −71.0 | −83.8 |
| K_vco at the band nearest 5.0 GHz, MHz/V (band) | 254 (10) | 264 (10) | 251 (9) |
| UP/DN overlap, ps | 245.9 | 357.1 | 173.9 |
| largest kick on vcp or vcn, and what is left 1 ns after the edge, mV | 1.45, 0.07 | 2.05, 0.22 | 1.21, 0.09 |
| CPU, s | 146 | 133 | 160 |

With the ten mismatch samples of each corner (the kit's mismatch sections, seeds 1 to 10, as signoff runs the row), the static phase error was at most 30.5 ps at tt, 36.8 ps at slow and 37.5 ps at fast, and the spur at most −81.2, −74.9 and −82.7 dBc, with the detector's first reset delay. With the longer reset delay of the lock-point fix (the note on the lock-point gain, attempt 3) the CI run of `signoff run signoff/pll.toml` gives at most 41.1, 47.8 and 44.7 ps and −77.2, −67.1 and −82.0 dBc. With the widened UP source `signoff sim` gives at most 39.2 ps and −76.9 dBc at tt and 47.0 ps and −67.6 dBc at slow; the fast samples were not rerun. With the longer DN mirror it gives at most 45.3 ps and −66.7 dBc at slow over nine samples, and sample 9 gives no figure (see the DN part of the note "pll_cp: UP compliance at ss, 105 °C, 1.14 V with the fast resistors"); tt and fast were not rerun. A sample run takes 90 to 216 s of CPU.

benches/tb_cp_charge.sp drives the pump from kit inverters with equal pulses. Its figures in earlier versions of this note were taken with the first switch drivers and are superseded by pfdcp.

benches/tb_cp_leak.sp:

| Figure | tt | slow | fast | slow −40 °C | fast 105 °C |
|---|---|---|---|---|---|
| out current with cp_en low, worst, nA | 0.009 | 0.151 | 0.022 | 0.003 | 0.187 |
| out current between pulses, codes 0 and 31, nA | 0.003, 0.007 | 0.138, 0.137 | 0.006, 0.015 | 0.001, 0.002 | 0.183, 0.164 |
| offset from that current, codes 0 and 31, ps | 0.001, 0.0002 | 0.029, 0.004 | 0.002, 0.0005 | 0.0002, 0.0001 | 0.028, 0.004 |

A supply ramp of 1 µs from zero brings every bias node to its DC value at tt, slow and fast. The sign-off bench starts from the operating point instead (see the note "Detector and pump benches: charge measured during start-up").

## Limits and open points

- Compliance stays within 5 % at every corner and case run (worst 4.20 % at code 31, UP, at ss_bcs_hot). At the fast 105 °C case, where pll_bias gives 16.2 µA and the pump runs at 300 µA, 1.6 times its design current, DN moves by at most 4.10 % and UP by 2.64 % over all 32 codes.
- The largest static phase error lies at code 0 at one end of the lock window at every corner, 32.5 ps at tt, 34.9 ps at slow and 37.2 ps at fast. Before the overlap was lengthened the worst point was code 0 at the top of the window at fast, 28.4 ps. In the first landing's charge deck that point read 27.8 ps, and with the buffer replaced by an ideal follower in a scratch run it fell to 2.6 ps, so most of it came from the buffer offset acting on the capacitance of xu and xd. The longer overlap adds the recovery of xd after the DN switch's gate edge (see the note "Detector and pump gain at the lock point"). In a DC sweep at code 0 and the fast corner, dump sits 17 mV above out at the bottom of the lock window and 10 mV above it at V_mid. The offset comes from the unequal drain voltages of the two OTA halves, and longer devices in the OTA reduced it by only a fifth. A buffer with more gain would remove it but needs more devices.
- I_dn runs about 1 µA above I_up at every code, which gives most of the mismatch at code 0. That surplus centres the lock window at code 0, so M21 is sized to hold it where it was before the DN mirror was lengthened.
- Unused trim bits are steered to vdd, so the trim draws 36 I_u whatever the code. That is 110 µA at code 9 and most of the difference between the codes' supply currents.
- The detector and pump gain at the lock point is 0.91 to 1.07 times I_cp. That is not within the architecture's ±3 %, but its spread is about ±8 % around a fixed ratio (see the note "Detector and pump gain at the lock point").
