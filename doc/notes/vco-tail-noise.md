# pll_vco: noise of the tail current

## Failure

The first jitter estimate of the loop model at typical gave 1.93 ps at clk_out against the 1.5 ps of the specification. Almost all of it came through the oscillator's tail. pll_bias's noise through the tail gave 1767 fs and the oscillator's own devices 692 fs, of which the tail group (XMPT, XMPD, XCF) was the largest. The pump, the filter, the detector and the reference gave 369 fs together.

## Cause

MPT copied ib twenty times straight from the gate of the diode MPD. XCF (0.6 pF on that gate) saw only the diode's own low resistance, so its corner lay far above the offsets that matter. The flicker noise of pll_bias and of MPD therefore reached the tail current at full strength, and a DC current into the tail moves the oscillator by about -117 kHz/µA. A split of the tail group by device in the same bench put MPD at -94.7 dBc/Hz at 1 MHz and MPT's own flicker at -106.5 dBc/Hz.

## Fix

MPT's gate now sits on a node of its own, tailgate, which is fed from ib through a low-pass:

- RF is 0.5 × 145 µm of rppd (73.8 kohm) from ib to tailgate. No DC current flows in it, so the tail gate sits at the diode voltage as before and the resistor adds no flicker noise.
- CF is 115 × 115 µm of cap_cmim (19.9 pF) from tailgate to vdd, which puts the corner near 110 kHz.

For a given corner the thermal noise of RF above it falls as the plate grows, so the plate was made large and the resistor short. RF still gives -109.9 dBc/Hz at 1 MHz, close to MPT's own flicker. The phase noise bench counts RF in its tail group. A corner of 200 kHz would halve the settling time but double the filtered bias noise in amplitude.

Note that the tail now settles slowly after pd falls. The tail current is within 0.1 % of its final value 11.4 µs after pd falls, against 0.63 µs before, so the wait of 128 logic cycles (1.64 µs) before the oscillator is first counted must grow to cover it.

## Attempts

All figures are estimates from the phase noise bench (`oscillator_noise(here, 10, 0.686)` of benches/osc_noise.py) at tt, band 10, vctrl 0.686 V, on the schematic cells with the extracted pll_bank. The attempts ran from private netlists of the edited schematic. The operating point comes from a 20 ns transient of pll_bias and pll_osc loaded as in benches/vco.py, averaged over its last 5 ns.

| Figure | Before | 1: RF and CF | 2: as 1, mirror at L = 0.5 µm |
|---|---|---|---|
| L at 100 kHz / 1 MHz / 10 MHz (dBc/Hz) | -60.3 / -85.4 / -113.1 | -62.4 / -101.0 / -128.3 | -66.0 / -103.7 / -128.8 |
| L at 1 MHz, oscillator / bias source (dBc/Hz) | -94.3 / -86.0 | -103.0 / -105.5 | -105.6 / -108.1 |
| L at 1 MHz, MPD / MPT / RF (dBc/Hz) | -94.7 / -106.5 / - | -114.1 / -106.3 / -109.9 | -123.2 / -113.3 / -112.4 |
| L at 1 MHz, pairs (dBc/Hz) | -111.3 | -111.0 | -109.2 |
| jitter of the free-running S_phi, 2 to 20 MHz (fs) | 887 | 128 | 113 |
| tail current (mA) | 1.616 | 1.616 | 1.728 |
| tail node (V) | 1.020 | 1.019 | 1.044 |
| frequency (GHz) | 5.002 | 5.001 | 4.976 |

Attempt 2 also lengthened MPD and MPT from 0.2 to 0.5 µm, with 20 µm (5 fingers) and 400 µm (100 fingers), to keep W/L and the mirror ratio. MPT's flicker fell by 7 dB, near the 8 dB that the larger gate area predicts, but the threshold of the longer devices is lower, so the tail took 7 % more current, the swing grew by 3 % and the frequency fell by 25 MHz, half a band step. The pairs then became noisier, and the gain in the 2 to 20 MHz integral was only 15 fs. We kept attempt 1, which leaves the operating point where it was. The mirror of attempt 2 was taken up later with the longer cross-coupled NMOS (see the note on the start from a small kick on the extracted bank).

## Results

The before column of the model and of the oscillator bench comes from the same commands on the previous schematic.

| Figure | Before | After | Run |
|---|---|---|---|
| jitter_ps | 1.93 | 0.52 | model bench at tt with `--noise-plot`, estimate |
| jitter_bias_oscillator_fs | 1767 | 219 | same run |
| jitter_oscillator_fs | 692 | 295 | same run |
| fmin_ghz (at most 4.9) | 4.246 | 4.246 | `signoff sim signoff/pll.toml vco --corner tt`, schematic |
| fmax_ghz (at least 5.1) | 5.470 | 5.467 | same run |
| overlap_mhz (at least 10) | 24.0 | 24.0 | same run |
| tail settled to 0.1 % after pd falls | 0.63 µs | 11.4 µs | start-up runs below, schematic |

The model bench ran as `SIGNOFF_CORNER=tt python3 benches/model_bench.py --noise-plot pn.png`, and its other jitter lines after the change were pump 320 fs, filter 130 fs, detector 100 fs, reference 97 fs, output 29 fs and bias through the pump 7 fs. The bench's lock point was band 10 at 0.687 V, and its oscillator figures matched the attempt 1 column within 0.02 dB.

## Start-up

A transient of the whole start-up with the tank oscillating takes about 200 s of CPU per microsecond, so the settling time was found in two parts. The first is a transient of pll_bias and pll_osc, loaded as in benches/vco.py, that starts from the operating point with pd high and drops pd at 0.2 µs through 1 kohm with a 100 ps edge. Its tank stays balanced, so it runs in seconds and gives tailgate against time. The second gives the tail's transconductance while the tank oscillates: 20 nA into tailgate moved its DC level by 1.48 mV and the tail current by 8.7 µA, so 0.1 % of the 1.616 mA tail current is 0.275 mV on tailgate.

No DC current from the tank reaches tailgate, and the amplitude settles in nanoseconds against a filter time constant of 1.5 µs, so the tail current follows tailgate. tailgate reaches 0.275 mV of its final value 11.4 µs after pd falls. It is the slowest part, because ib itself is within 0.1 mV after 6.7 µs. The same criterion on the old mirror gate gives 0.63 µs. A run with the tank oscillating over the first 2.7 µs (kicked on outp every 250 ns so that it leaves its balanced point) agreed with the balanced run on tailgate within 0.5 mV. The difference is charge pulled through MPT as the tail node falls, and it decays with the filter's time constant. The tank starts 1.6 µs after pd falls, when the tail carries about 0.3 mA, and has reached 0.84 mA and 0.65 V of differential amplitude by 2.7 µs.
