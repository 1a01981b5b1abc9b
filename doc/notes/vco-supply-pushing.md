# pll_vco: supply pushing and noise of the varactor taps

## Failure

The varactor gates of pll_vco were biased from bare fractions of vdd. tap1 (0.71 vdd) and tap2 (0.86 vdd) came from a 16 µA rppd divider with 15 kΩ and 9 kΩ of source resistance, and slice 3 took vdd itself through its 21 kΩ gate resistors. Any supply ripple and the thermal noise of the divider went straight onto the varactors.

With vctrl held at V_mid, band 16 at typical moved by -493 MHz/V of supply (two runs of the pushing deck at vdd ± 30 mV, schematic, 16 s of CPU).

## Cause

Two runs with the divider fed from a source of its own split that figure at typical:

| Supply step reaches | Pushing (MHz/V) |
|---|---|
| the taps alone | -198 |
| everything but the taps | -261 |
| everything | -493 |

The taps were less than half of it. The rest comes from the core, because the tank is voltage-limited and its swing, the common mode of the cross-coupled pairs and the reverse bias of the bank's off switches all follow vdd.

## Fix

Each tap now has its own cap_cmim to vss, and the divider is ten times longer so that a plate of sensible size makes a low corner.

- RTA and RTB are 200 µm and RTC 1000 µm of 0.5 µm rppd, so the divider draws 1.6 µA and the taps sit at the same fractions of vdd as before.
- Slice 3 takes a new tap3, fed from vdd through RTD (150 kΩ) with no DC current.
- CT1, CT2 and CT3 are 74 × 74 µm (8.2 pF each), which puts the tap corners near 90 kHz (tap1 and tap3) and 150 kHz (tap2).

The cost is 16,400 µm² of MIM and about 1.7 mm of narrow rppd. A step of the supply reaches the taps within 1 mV after 13 µs (tap1, the slowest), so the supply must be up for that long before pll_ctrl leaves reset. The benches start from the operating point and do not see this.

A filter does not change the static pushing. Referring the taps to a supply-independent voltage was not done, because the core alone pushes by -261 to -286 MHz/V and the taps must follow V_mid = vdd/2 for the slices to stay centred in the lock window over the supply range.

## Result

From the schematic at typical, band 16 with vctrl at V_mid:

| Figure | Before | After | Run |
|---|---|---|---|
| static pushing, vdd ± 30 mV | -493 MHz/V | -499 MHz/V | benches/vco.py (pushing_mhz_per_v) |
| pushing above the tap corners, supply stepped while the taps hold | not filtered | -286 MHz/V | pushing deck with the supply stepped 1 ns into the run |
| tap noise at the varactors above 1 MHz | 15 kΩ of divider, flat to 19 MHz | falls by 20 dB a decade above 90 kHz | hand estimate |

The six 21 kΩ gate resistors are now the larger source of bias noise. Each slice sees them as about 10.5 kΩ, flat to about 19 MHz, where the gate capacitance takes over. Lowering them would load the tank, and raising them only moves their noise below 2 MHz, where it is at its largest, so they stay as they are. The jitter estimate takes its oscillator sources from .noise of this cell.

The band table at typical hardly moved: 4.482 to 5.879 GHz with 29.1 MHz of least overlap, against 4.482 to 5.878 GHz and 28.6 MHz before.

The cross-coupled NMOS was doubled afterwards for start-up at ss, -40 °C (see the note on start-up at ss, -40 °C), which moved 5.0 GHz to band 10 and raised the core's share. The vco bench now reads -635 MHz/V at tt, -605 MHz/V at slow and -582 MHz/V at fast on band 10, and -462 to -711 MHz/V at the crossings. Only the taps' share of it, about -200 MHz/V, is filtered.
