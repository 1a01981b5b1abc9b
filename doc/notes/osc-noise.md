# Oscillator phase noise

benches/osc_noise.py estimates the free-running phase noise of pll_osc at the lock point that the model passes it, on the offset grid of the loop model (1 kHz to 100 MHz, 20 points a decade). ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure here is an estimate. We follow "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee, IEEE JSSC 1998): the impulse sensitivity function (ISF) comes from charge kicks in noiseless transients, and the noise currents come from .noise with the tank frozen at points of the settled cycle.

The deck is that of the vco bench: pll_vco, the extracted pll_bank and the coil model, fed by pll_bias and loaded by pll_div2 and a pll_cml2cmos, with the band bits driven through 1 kohm and vctrl loaded and held as in the vco bench. The noise of pll_lf on vctrl is left out here, because the loop's own sources carry it. The bench renames pll_vco and pll_osc in its own deck and brings out the tail, the three varactor taps and the six varactor gates as ports. It builds them from the netlists of the run, so they cannot drift from the cells.

`oscillator_noise(here, band, vctrl)` returns:

| Key | Unit | Content |
|---|---|---|
| offset_hz | Hz | the grid |
| f0_hz | Hz | oscillation frequency of the reference run |
| sources["oscillator"] | rad²/Hz | one-sided S_phi at the oscillator from pll_vco, pll_bank, the coil and the loads on the tank |
| sources["bias"] | rad²/Hz | one-sided S_phi at the oscillator from pll_bias, through ib_osc and the tail mirror |
| figures | | printed figures |
| groups | rad²/Hz | S_phi by device group |

Both sources are free-running phase noise at the oscillator, so the loop model shapes both by 1/(1+G), not by the detector's transfer.

## Impulse sensitivity

All transients use trap at a fixed 1 ps step (211 points a cycle at 4.73 GHz) and start the tank off balance. Three short runs first raise one varactor tap at a time by 20 mV through `.ic` (see below). The first of them also gives the period, the swing and the last crossing from which the kicks are timed.

A kicked run and a reference run then go on for 183 cycles beyond that. The tail gets 16 kicks, then the tank node outp gets 16, every 5 cycles, with 10 more cycles between the two sets. Each kick is a 4 ps triangular current pulse, placed at (j + 1/2)/16 of a cycle after a rising differential crossing. The kicks go in order of phase, so the little that a kick still owes when the next one comes lands on a neighbouring phase, and the sum over a set is kept exactly. The reference run has the same pulses at 1e-4 of the charge, which keeps its time steps those of the kicked run.

We define q_max as C·A for each node. For outp, C is the capacitance that resonates with one spiral at f0 and A is the single-ended amplitude. For the tail, C comes from an AC analysis at the operating point with the tank held at 0.4 vdd, and A is the tail's own swing. The kicks carry 1 % of q_max on outp and 10 % on the tail, whose swing is small.

Time shifts come from the differential zero crossings, rising and falling, interpolated linearly, kicked run less reference. A kick's shift is the mean over the last two cycles before the next kick, less that before its own. The phase is read from the kicked run's own crossing before the kick. Gamma = −2π·Δt/T·q_max/Δq, a late edge being a phase delay, and the samples are fitted with harmonics up to 7. outn is taken as outp half a cycle later.

## Noise at the bias points

One deck holds outp, outn and the tail at their values at 16 evenly spaced phases of the last cycle of the reference run. At each point, .noise (default solver) gives every device's short-circuit noise current into each held node, read through a noiseless CCVS of 1 ohm, at 21 offsets from 1 kHz to 100 MHz and at f0, 2 f0 and 3 f0. A fourth output weights the three currents by the phase sensitivity at that point. Only its fit matters: for each device it picks the signs with which its currents into outp, outn and tail add (a channel between outp and the tail gives opposite signs, the coil gives opposite signs on outp and outn).

For each device the effective sensitivity is Y(φ, f) = Σ ± g_node(φ)·√S_node(φ, f), with g = Gamma/q_max in rad/C, taken as one noise source modulated by the cycle. Then

S_phi(f) = [ |Y_0(f)|² + 2 Σ_k |Y_k(k f0)|² + rest ] / (2π f)²,

where Y_k is the k-th Fourier coefficient over the cycle, k = 1 to 3, and "rest" is the power of the harmonics above 3 at 3 f0. The mean Y_0 carries flicker and white noise at the offset itself (the 1/f³ and 1/f² regions), and the harmonics carry the white noise at f0 and above. For white noise from a device tied straight to held nodes this is exactly Gamma_eff,rms² S/q_max², and for flicker it is Gamma_eff,dc² S/q_max².

## Varactor bias as frequency modulation

A slow voltage on a varactor gate moves the capacitance, which a frozen bias point cannot see, since the coupling capacitor blocks it. We therefore treat the varactor gates as FM. The three tap runs give df/dV for each tap over 8 cycles against the reference run, and each gate takes half of its tap's gain. One more .noise run reads the sum Σ (K_tap/2)·v(gate) through noiseless VCVS, in Hz, and adds S_f/f² for every device that reaches a gate (the gate resistors, the ladder and its capacitors). These devices' currents into the tank at f0 and above still go through the ISF. At the offset they reach the held nodes only through the coupling capacitors, so they are not counted twice.

## Approximations

- Noise at k f0 ± f is taken as the frozen density at k f0, and the cyclostationary noise as one source whose density follows the cycle. Correlation between different devices is left out.
- A kick's shift is read after 5 cycles, so slower settling through the varactor gates' bias resistors (τ about 10 ns) is mostly left out. The DC check below agrees with Gamma_dc within 5 % on outp and 1.5 % on the tail.
- outn is taken as outp shifted by half a cycle, and the loads' state at a frozen bias point is their DC operating point.
- The bench's own drive resistors on vctrl and the band bits are left out. In the loop, vctrl noise is the filter's, which the loop model adds on its own.
- The coil is the project's pi model with the 5 GHz R_s, whose Q is likely pessimistic (pll5g datasheet, Coil).

## Results

The tables below are of the oscillator before its tail gate got its filter. The note on the tail's noise gives the figures since, and the datasheet those of the CI run.

All figures below are estimates at tt from `python3 benches/osc_noise.py --check`, repeated exactly without the option, on the schematic cells with the extracted pll_bank. The model's log at tt was not at hand, so the bench took its default lock point, band 16 at vctrl 0.6 V, where the oscillator runs at 4.730 GHz rather than 5.0 GHz. The model passes its own lock point when it calls the bench.

| Figure | Value |
|---|---|
| f0 | 4.730 GHz |
| differential swing (amplitude) | 0.969 V |
| q_max, outp / tail | 462 fC / 8.06 fC |
| Gamma_rms, Gamma_dc of outp | 0.464, −0.155 |
| Gamma_rms, Gamma_dc of the tail | 0.0069, −0.0052 |
| frequency per DC current into outp / tail, from Gamma_dc | −53.5 / −101.8 kHz/µA |
| df/dV of tap1, tap2, tap3 | −97.1, −125.8, −81.4 MHz/V |
| L at 100 kHz, 1 MHz, 10 MHz | −61.2, −86.3, −113.9 dBc/Hz |
| L at 1 MHz, oscillator source / bias source | −95.1 / −86.9 dBc/Hz |
| jitter of the free-running S_phi from 2 to 20 MHz, all / oscillator / bias | 852 / 297 / 799 fs |
| CPU of the bench, one core | 194 to 271 s over four runs, with the machine's load |

L at 1 MHz by group:

| Group | Devices | dBc/Hz |
|---|---|---|
| bias | pll_bias | −86.9 |
| tail | XMPT, XMPD, XCF (and XRF since the tail filter) | −95.3 |
| pairs | XMP1, XMP2, XMN1, XMN2 | −113.0 |
| varactor | gate resistors, ladder, varactors, coupling and tap capacitors | −115.2 |
| coil | pi model | −119.4 |
| bank | extracted pll_bank | −126.7 |
| loads | pll_div2 and pll_cml2cmos | −135.2 |

The result is set by low-frequency noise in the tail current. The tail's Gamma_dc means that a DC current into the tail moves the oscillator by about −102 kHz/µA, and XMPT copies ib_osc twenty times. The flicker noise of pll_bias and of the diode XMPD therefore reaches the tail, and XCF is far too small to filter it at these offsets. A per-device split of the same run's noise files puts the bias core (XM1 to XM4, XM8, XM9 and the rppd XR1) and XMPD first. The total falls by 25 dB from 100 kHz to 1 MHz and by 28 dB from 1 to 10 MHz, so flicker noise dominates up to about 10 MHz. A low-pass on the tail's gate well below 1 MHz should remove the bias and XMPD parts, though not XMPT's own flicker. We have not tried it. The other oscillator devices give −110.2 dBc/Hz at 1 MHz together.

## Checks

The `--check` option adds three short runs with a DC current and two more kicked runs (229 s of CPU):

| Check | Result |
|---|---|
| 20 µA DC into the tail, frequency shift against no current | −103.3 kHz/µA, against −101.8 from Gamma_dc |
| 20 µA DC into outp | −56.4 kHz/µA, against −53.5 from Gamma_dc |
| every kick at twice its charge, worst departure from twice the shift, as a share of the largest shift | 1.8 % (tail), 4.3 % (outp) |
| outn kicked at outp's kick times, rms difference from outp's ISF half a cycle later | 1.9 %, Gamma_dc −0.158 |

For a sanity check against Leeson, the coil group alone gives −119.4 dBc/Hz at 1 MHz. Leeson's formula with F = 1, the coil's own Q (8.56 at 4.73 GHz from the pi model) and the measured swing gives −120.8 dBc/Hz, so the coil's share through the ISF agrees within 1.5 dB. The oscillator devices other than the tail path sit 10.6 dB above that figure.

The PLL architecture (Budgets) gives the oscillator 300 fs of the 1.5 ps jitter budget. The oscillator source alone, every device but pll_bias, integrates to 297 fs from 2 to 20 MHz, a crude stand-in for the loop's high-pass at its 2 MHz bandwidth. With the bias path the figure is 852 fs, so the oscillator's share will not hold unless the tail current is filtered. The loop model's own figure, with the closed-loop transfer, is the one that counts.
