"""Start of pll_osc from a small differential kick on every band at both edges of the lock window."""

import argparse
import concurrent.futures
import math
import resource
import sys
import typing
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
import vco  # noqa: E402
from model import measure  # noqa: E402

KICK = 0.01                 # V a side
KICK_AT = 0.2e-9
KICK_WIDTH = 10e-12
SIDE_CAPACITANCE = 0.70e-12  # F, one tank side at band 0, for the kick's charge
CYCLES = 32                 # counted after the kick
AVERAGE = 4                 # cycles averaged at each end of the count, even against the divider's beat
SMALL = 5                   # growth rate read until the swing passes this many kicks
FLOOR = 3.9e9               # Hz, 5 % below the lowest band read (4.11 GHz, band 31 at ss, 105 C)
STEP = 4e-12

# Thin-oxide stress: the plate nodes of the bank's off switches and pll_div2's clock gates sit near vdd with the
# tank swing on top, against a grounded gate or source.
SWITCH_NODES = {f"{side}{bit}": f"xosc.xbank.{side}{bit}" for bit in range(5) for side in "ab"}
GATE_NODES = {"ckp": "xdiv.ckp", "ckn": "xdiv.ckn"}
WAVES = ["tank", "outp", "outn", *SWITCH_NODES, *GATE_NODES]


class KickError(RuntimeError):
    pass


# ENVELOPE

def rising_crossings(time, wave):
    """Times where the wave passes zero going up, interpolated between samples."""
    below = (wave[:-1] < 0) & (wave[1:] >= 0)
    index = np.flatnonzero(below)
    share = -wave[index] / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def envelope(time, wave, start, cycles=CYCLES):
    """Swing a side in each of the first `cycles` periods of the differential wave after `start`."""
    try:
        time, wave = measure._waveform(time, wave, "time", "differential wave")
    except measure.MeasureError as error:
        raise KickError(str(error)) from None
    edges = rising_crossings(time, wave)
    edges = edges[edges > start]
    if len(edges) < cycles + 1:
        raise KickError(f"{len(edges) - 1 if len(edges) else 0} whole cycles after the kick, {cycles} needed")
    swings = []
    for first, last in zip(edges[:cycles], edges[1:cycles + 1]):
        inside = (time >= first) & (time <= last)
        swings.append((wave[inside].max() - wave[inside].min()) / 4)
    return np.array(swings), edges[:cycles + 1]


def judge(swings):
    """Ratio of the swing at the end of the count to that at its start, and the growth per cycle while small."""
    swings = np.asarray(swings, dtype=float)
    if swings.ndim != 1 or len(swings) < 2 * AVERAGE or not np.all(swings > 0):
        raise KickError(f"envelope unusable: {swings!r}")
    first = swings[:AVERAGE].mean()
    last = swings[-AVERAGE:].mean()

    # Fit the log of the swing only while it is small, since a started tank levels off.
    above = np.flatnonzero(swings > SMALL * KICK)
    end = max(above[0] + 1 if len(above) else len(swings), 2)
    slope = np.polyfit(np.arange(end), np.log(swings[:end]), 1)[0]
    return last / first, math.expm1(slope)


# DECK

def kick_charge(band):
    """Charge that moves each side by KICK, from the band's capacitance at the bench's floor slope."""
    return KICK * SIDE_CAPACITANCE * (1 + vco.FLOOR_SLOPE * band)


def stop_time(cycles=CYCLES):
    return KICK_AT + (cycles + 2) / FLOOR


def deck(here, band, level):
    """One band at one vctrl level: operating point, then a differential current pulse into the tank."""
    vdd = here["vdd"]
    current = kick_charge(band) / KICK_WIDTH
    lines = [
        "* pll_osc kick start",
        spice.header(),
        spice.netlist(vco.CELLS),
        spice.include(*vco.INCLUDES),
        "vsupply vdd 0 {vdd}",
        vco.bias(),
    ]
    for bit in range(5):
        lines.append(f"vband{bit} drive{bit} 0 {vdd * ((band >> bit) & 1):.4f}")
        lines.append(f"rband{bit} drive{bit} band{bit} 1k")
    lines += [
        f"vforce force 0 {level:.4f}",
        "rforce force vctrl 5k",
        "xosc vdd 0 ib_osc vctrl outp outn band4 band3 band2 band1 band0 pll_osc",
        vco.loads(),
        f"ikick outn outp pulse(0 {current:.6e} {KICK_AT:.4e} 1e-12 1e-12 {KICK_WIDTH - 1e-12:.4e} 1)",
        ".option method=trap",
        f".tran {STEP:.3e} {stop_time():.4e} 0 {STEP:.3e}",
        ".control",
        "set wr_vecnames",
        "save v(outp) v(outn) " + " ".join(f"v({path})" for path in (SWITCH_NODES | GATE_NODES).values()),
        "run",
        "let tank = v(outp) - v(outn)",
        *(f"let {name} = v({path})" for name, path in (SWITCH_NODES | GATE_NODES).items()),
        "wrdata kick.dat " + " ".join(WAVES),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


class Reading(typing.NamedTuple):
    band: int
    edge: int          # 0 at V_mid - WINDOW, 1 at V_mid + WINDOW
    first: float       # V a side, the first counted cycle
    last: float        # V a side, the last counted cycle
    ratio: float
    growth: float      # per cycle while small
    frequency: float   # GHz over the count
    tank_peak: float   # V, highest tank node
    switch_peak: float  # V, highest bank switch node
    gate_peak: float   # V, highest divider clock gate


def read_kick(path, band, edge):
    """One run's reading from its differential tank wave."""
    try:
        time, waves = measure.read_wrdata(path, WAVES)
    except measure.MeasureError as error:
        raise KickError(str(error)) from None
    # The kick itself can cross zero, so cycles are counted from the end of its pulse.
    swings, edges = envelope(time, waves["tank"], KICK_AT + KICK_WIDTH)
    ratio, growth = judge(swings)
    frequency = CYCLES / (edges[-1] - edges[0]) / 1e9
    tank_peak = max(waves["outp"].max(), waves["outn"].max())
    switch_peak = max(waves[node].max() for node in SWITCH_NODES)
    gate_peak = max(waves[node].max() for node in GATE_NODES)
    return Reading(band, edge, swings[0], swings[-1], ratio, growth, frequency, tank_peak, switch_peak, gate_peak)


def dead_bands(readings):
    """Bands whose swing did not grow over the count at either edge."""
    return sorted({reading.band for reading in readings if not reading.ratio > 1})


def run_one(here, band, edge, level):
    folder = spice.workdir(f"vco_kick/b{band:02d}_{('lo', 'hi')[edge]}")
    spice.run(deck(here, band, level), folder, "kick")
    return read_kick(folder / "kick.dat", band, edge)


def band_list(text):
    """Bands as '24-31' or '0,5,31'."""
    bands = set()
    for part in text.split(","):
        low, _, high = part.partition("-")
        bands.update(range(int(low), int(high or low) + 1))
    if not bands or min(bands) < 0 or max(bands) >= vco.BANDS:
        raise argparse.ArgumentTypeError(f"bands must lie in 0 to {vco.BANDS - 1}")
    return sorted(bands)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bands", type=band_list, default=list(range(vco.BANDS)))
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()

    try:
        here = spice.corner()
        middle = here["vdd"] / 2
        cases = [(here, band, edge, middle + sign * vco.WINDOW)
                 for band in args.bands for edge, sign in enumerate((-1, 1))]
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda case: run_one(*case), cases))
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    except (spice.SimulationError, KickError) as error:
        sys.exit(str(error))

    dead = dead_bands(results)
    worst = min(results, key=lambda reading: reading.growth)
    print(f"dead_bands = {len(dead)}")
    print(f"bands_run = {len(args.bands)}")
    print(f"least_growth_pct = {100 * worst.growth:.3f}")
    print(f"least_growth_band = {worst.band}")
    print(f"peak_tank_v = {max(reading.tank_peak for reading in results):.4f}")
    print(f"peak_switch_v = {max(reading.switch_peak for reading in results):.4f}")
    print(f"peak_divider_gate_v = {max(reading.gate_peak for reading in results):.4f}")
    for reading in results:
        tag = f"b{reading.band:02d}_{('lo', 'hi')[reading.edge]}"
        print(f"kick_{tag}_first_v = {reading.first:.5f}")
        print(f"kick_{tag}_last_v = {reading.last:.5f}")
        print(f"kick_{tag}_ratio = {reading.ratio:.4f}")
        print(f"kick_{tag}_growth_pct = {100 * reading.growth:.3f}")
        print(f"kick_{tag}_ghz = {reading.frequency:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
