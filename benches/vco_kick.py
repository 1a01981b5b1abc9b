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


def judge(swings, average=AVERAGE):
    """Ratio of the swing at the end of the count to that at its start, and the growth per cycle while small."""
    swings = np.asarray(swings, dtype=float)
    if swings.ndim != 1 or len(swings) < 2 * average or not np.all(swings > 0):
        raise KickError(f"envelope unusable: {swings!r}")
    first = swings[:average].mean()
    last = swings[-average:].mean()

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
    lines = vco.head("pll_osc kick start")
    for bit in range(5):
        lines.append(f"vband{bit} drive{bit} 0 {vdd * ((band >> bit) & 1):.4f}")
        lines.append(f"rband{bit} drive{bit} band{bit} 1k")
    lines += [
        vco.control(f"{level:.4f}", vdd),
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


# QUENCHED TRAIN
# The vco bench starts every band in one transient a window edge. A conductance across the tank holds it still
# while the band settles, then lets go, and the kick follows. Six cycles at 6 ps steps keep the two trains near a
# third of the bench's CPU. Two cycles are averaged at each end, which cancels the divider's beat. At 8 ps the
# time step collapses on band 0 at fast.
TRAIN_COUNT = 5
TRAIN_AVERAGE = 2
TRAIN_STEP = 6e-12
FIRST_RELEASE = 0.2e-9
KICK_DELAY = 60e-12         # after the release, so the conductance has let go
HOLD = 0.1e-9               # from the end of a count to the band change, so the bank switches on a still tank
# The bank's bias nodes settle with about 0.7 ns, so two time constants leave every switch set for a small-signal
# start. The band table waits longer because it reads the frequency to a few MHz.
TRAIN_SETTLE = 1.5e-9
QUENCH_EDGE = 50e-12
# 25 ohm outweighs the core's negative resistance (about -60 ohm at fast) and empties the tank within about 0.1 ns.
# Its time constant with the tank stays above two time steps, since a stiffer hold rings under trap and stops the
# run as the hold closes on a full swing.
QUENCH_RESISTANCE = 25


class Release(typing.NamedTuple):
    band: int
    switch: float      # band change, with the tank held
    release: float
    kick: float
    stop: float        # end of the count, where the tank is held again


class Start(typing.NamedTuple):
    band: int
    edge: int
    first: float
    last: float
    ratio: float
    growth: float
    frequency: float


def train_floor(band):
    """Floor frequency of a band, that of the band table's segments."""
    return vco.FLOOR / (1 + vco.FLOOR_SLOPE * band) ** 0.5


def train_plan(bands=range(vco.BANDS)):
    """Releases in Gray order, so one bit moves at a time, each TRAIN_SETTLE after its band change."""
    order = [band for band in vco.gray(vco.BANDS) if band in bands]
    plan = []
    time = 0.0
    for band in order:
        if plan:
            switch = time + HOLD
            release = switch + TRAIN_SETTLE
        else:
            switch, release = time, FIRST_RELEASE
        kick = release + KICK_DELAY
        stop = kick + KICK_WIDTH + (TRAIN_COUNT + 1.5) / train_floor(band)
        plan.append(Release(band, *(round(value, 13) for value in (switch, release, kick, stop))))
        time = plan[-1].stop
    return plan


def quench_wave(plan):
    """Control of the quench switch: 1 (held) from each stop to the next release."""
    points = ["0 1"]
    for entry in plan:
        points += [f"{entry.release:.6e} 1", f"{entry.release + QUENCH_EDGE:.6e} 0",
                   f"{entry.stop:.6e} 0", f"{entry.stop + QUENCH_EDGE:.6e} 1"]
    return "pwl(" + " ".join(points) + ")"


def kick_wave(plan):
    """One KICK_WIDTH current pulse after each release, sized for its band."""
    points = ["0 0"]
    for entry in plan:
        current = kick_charge(entry.band) / KICK_WIDTH
        points += [f"{entry.kick:.6e} 0", f"{entry.kick + 1e-12:.6e} {current:.6e}",
                   f"{entry.kick + KICK_WIDTH:.6e} {current:.6e}", f"{entry.kick + KICK_WIDTH + 1e-12:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def train_deck(here, level, bands=range(vco.BANDS)):
    """Every band at one vctrl level, held, released and kicked in turn; the tank wave goes to train.dat."""
    vdd = here["vdd"]
    plan = train_plan(bands)
    band_points = [(entry.switch, entry.band) for entry in plan]
    lines = vco.head("pll_osc kick train")
    for bit in range(5):
        points = [(time, vdd * ((band >> bit) & 1)) for time, band in band_points]
        lines.append(f"vband{bit} drive{bit} 0 {vco.pwl(points)}")
        lines.append(f"rband{bit} drive{bit} band{bit} 1k")
    lines += [
        vco.control(f"{level:.4f}", vdd),
        "xosc vdd 0 ib_osc vctrl outp outn band4 band3 band2 band1 band0 pll_osc",
        vco.loads(),
        # A conductance ramped by the control, since an ideal switch's step stops the time step at some corners
        f"vquench quench 0 {quench_wave(plan)}",
        f"bquench outp outn i=v(outp,outn)*v(quench)/{QUENCH_RESISTANCE}",
        f"ikick outn outp {kick_wave(plan)}",
        ".option method=trap",
        ".save v(outp) v(outn)",
        f".tran {TRAIN_STEP:.3e} {plan[-1].stop:.4e} 0 {TRAIN_STEP:.3e}",
        ".control",
        "set wr_vecnames",
        "run",
        "let tank = v(outp) - v(outn)",
        "wrdata train.dat tank",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), plan


def read_train(path, plan, edge):
    """One Start for each release of the plan, from the train's differential tank wave."""
    try:
        time, waves = measure.read_wrdata(path, ["tank"])
    except measure.MeasureError as error:
        raise KickError(str(error)) from None
    wave = waves["tank"]
    if len(time) < 2 or time[-1] < plan[-1].stop - 2 * TRAIN_STEP:
        raise KickError(f"{path} ends at {time[-1] if len(time) else 0:.4e} s, before the last count")
    starts = []
    for entry in plan:
        inside = (time >= entry.kick) & (time <= entry.stop)
        try:
            swings, edges = envelope(time[inside], wave[inside], entry.kick + KICK_WIDTH, TRAIN_COUNT)
        except KickError as error:
            raise KickError(f"band {entry.band}: {error}") from None
        ratio, growth = judge(swings, TRAIN_AVERAGE)
        frequency = TRAIN_COUNT / (edges[-1] - edges[0]) / 1e9
        starts.append(Start(entry.band, edge, swings[0], swings[-1], ratio, growth, frequency))
    return starts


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
