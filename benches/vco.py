"""Band table of pll_osc at one corner: every band at both edges of the lock window, in one transient."""

import resource
import sys

import oxide
import spice

BANDS = 32
WINDOW = 0.15          # V either side of V_mid
CYCLES = 16
START = 5e-9           # start-up, vctrl already at its first value
RETUNE = 18e-9         # vctrl step through the forcing resistance
SETTLE = 1.1e-9        # after a change of band bit 0
SETTLE_BIT = 1.0e-9    # more for each higher bit
FLOOR = 5.1e9          # Hz, band 0 at the bottom of the window, 7 % below the slow corner
FLOOR_SLOPE = 0.0285   # growth of 1/f**2 per band, as a share of band 0
EDGE = 30e-12
RESOLUTION = 2e-12     # of the times that .meas prints
STEP = 4e-12
MIN_SWING = 0.2       # V peak to peak on outp in a measure window
PUSH_SUPPLY = 0.03     # V either side of the corner's vdd
PUSH_START = 8e-9
PUSH_CYCLES = 64
PUSH_STOP = 22.5e-9    # room for 64 periods down to 4.5 GHz
PUSH_STEP_TIME = 4e-12

CELLS = ["pll_bias", "pll_vco", "pll_bank", "pll_div2", "pll_cml2cmos"]
LOAD_CELLS = ["pll_lf"]
LOADS = ("xlf",)       # its instance on vctrl
INCLUDES = ["spice/pll_osc.spice", "build/spice/pll_coil.spice"]
CHOKE = 0.5e-6         # H from the forcing source to vctrl
DAMPING = 300          # ohm across the choke


def gray(count):
    return [index ^ (index >> 1) for index in range(count)]


def span_of(band):
    """Room for CYCLES + 1 rising edges at a floor frequency of the band, so a window can wait one period for its first edge."""
    floor = FLOOR / (1 + FLOOR_SLOPE * band) ** 0.5
    return (CYCLES + 1.2) / floor


def schedule(vdd, bands=range(BANDS), levels=None):
    """Segments (band, vctrl, switch time, start of the measure window, end): every band at the first level,
    then every band at the next, by default the lock window's edges.

    Bands go in Gray order, forward and back at alternate levels, so one bit moves at a time. A higher bit gets
    a longer wait because its wider switch gate settles more slowly behind the 1 kohm drive.
    """
    middle = vdd / 2
    if levels is None:
        levels = (middle - WINDOW, middle + WINDOW)
    order = [band for band in gray(BANDS) if band in bands]
    segments = []
    time = START
    for index, level in enumerate(levels):
        for band in (order if index % 2 == 0 else order[::-1]):
            switch = time
            if not segments:
                switch = 0.0
            elif segments[-1][1] != level:
                time += RETUNE
            else:
                bit = (segments[-1][0] ^ band).bit_length() - 1
                time += SETTLE + SETTLE_BIT * bit
            time = round(time, 12)
            span = round(span_of(band), 12)
            segments.append((band, level, switch, time, time + span))
            time += span
    return segments


def pwl(points):
    """PWL text with EDGE transitions at the listed (time, value) steps."""
    text = [f"0 {points[0][1]:.4f}"]
    for (time, value), (_, previous) in zip(points[1:], points):
        if value != previous:
            text += [f"{time:.6e} {previous:.4f}", f"{time + EDGE:.6e} {value:.4f}"]
    return "pwl(" + " ".join(text) + ")"


def stimulus(segments, vdd):
    """Band bits through 1 kohm, and vctrl through the choke with pll_core's blocks on it."""
    lines = []
    for bit in range(5):
        points = [(switch, vdd * ((band >> bit) & 1)) for band, _, switch, _, _ in segments]
        lines.append(f"vband{bit} drive{bit} 0 {pwl(points)}")
        lines.append(f"rband{bit} drive{bit} band{bit} 1k")
    points = [(switch, level) for _, level, switch, _, _ in segments]
    lines.append(control(pwl(points), vdd))
    return "\n".join(lines)


def control(source, supply):
    """vctrl loaded by the loop filter as in pll_core, set by a source through a choke.

    The filter's C1 hangs behind R1 (288 ns), so a forcing resistor of any size leaves the level short of its
    value for microseconds after a step. The choke carries C1's charging current with no drop, and at the
    tank's frequencies it and its damping resistor stand far above the impedance of C2. The disabled pump and
    pll_vforce with its gates off are left off: together they move band 10 at tt by 0.15 MHz and doubled the
    bench's CPU.
    """
    return "\n".join([f"vforce force 0 {source}", f"lforce force vctrl {CHOKE:g}", f"rforce force vctrl {DAMPING:g}",
                      "xlf vctrl 0 pll_lf"])


def loads():
    """The real next stages: one CML divider on the tank and one CML-to-CMOS buffer after it."""
    return "\n".join([
        "xdiv vdd 0 ib_div outp outn divp divn pll_div2",
        "xbuffer vdd 0 divp divn clock pll_cml2cmos",
        "xwire clock 0 cparasitic C=20f",   # estimate: wire to the next TSPC stage
    ])


def bias():
    """The bias cell, with its unused outputs run into resistors near their diode voltage."""
    return "\n".join([
        "vpd pd 0 0",
        "xbias vdd 0 pd ib_cp ib_vf ib_div ib_osc pll_bias",
        "rcp ib_cp 0 45k",
        "rvf ib_vf 0 45k",
    ])


def measure_cards(segments):
    lines = []
    for index, (_, _, _, start, stop) in enumerate(segments):
        for name, edge in (("first", 1), ("last", CYCLES + 1)):
            lines.append(f".meas tran {name}{index:02d} when v(outp)=v(outn) td={start:.6e} rise={edge}")
        lines.append(f".meas tran swing{index:02d} pp v(outp) from={start:.6e} to={stop:.6e}")
    return "\n".join(lines)


def head(title):
    """Title, corner, cells, supply and bias: the opening of every pll_osc deck."""
    return [f"* {title}", spice.header(), spice.netlist(CELLS + LOAD_CELLS), spice.include(*INCLUDES),
            "vsupply vdd 0 {vdd}", bias()]


def deck(here, bands=range(BANDS), levels=None):
    vdd = here["vdd"]
    segments = schedule(vdd, bands, levels)
    stop = segments[-1][4]
    body = [
        *head("pll_osc band table"),
        stimulus(segments, vdd),
        "xosc vdd 0 ib_osc vctrl outp outn band4 band3 band2 band1 band0 pll_osc",
        loads(),
        # Start the tank off balance, because a symmetric tank sits at its metastable point.
        f".ic v(outp)={0.55 * vdd:.3f} v(outn)={0.25 * vdd:.3f}",
        ".option method=trap",
        ".save v(outp) v(outn)",
        f".tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
        measure_cards(segments),
        ".end",
        "",
    ]
    return "\n".join(body), segments


def table(found, segments):
    """Frequencies in GHz by (band, level index); every window must end inside its own segment."""
    frequencies = {}
    levels = sorted({level for _, level, _, _, _ in segments})
    for index, (band, level, _, start, stop) in enumerate(segments):
        first, last = found.get(f"first{index:02d}"), found.get(f"last{index:02d}")
        swing = found.get(f"swing{index:02d}")
        # A stopped tank still crosses itself on numerical noise, at a rate that can pass for a band.
        if swing is None or not swing >= MIN_SWING:
            raise spice.SimulationError(f"segment {index} (band {band}) swings {swing} V, under {MIN_SWING} V")
        if first is None or last is None or not last > first > start - RESOLUTION:
            raise spice.SimulationError(f"segment {index} (band {band}) has no frequency")
        if last > stop:
            raise spice.SimulationError(f"segment {index} (band {band}) ran past its end at {last:.4e} s")
        frequencies[band, levels.index(level)] = CYCLES / (last - first) / 1e9
    return frequencies


def figures(frequencies):
    """fmin at the top of the window on the last band, fmax at the bottom on band 0, least overlap."""
    overlap = min(frequencies[band + 1, 1] - frequencies[band, 0] for band in range(BANDS - 1))
    return {"fmin_ghz": frequencies[BANDS - 1, 1], "fmax_ghz": frequencies[0, 0], "overlap_mhz": overlap * 1e3}


def swings(found, segments):
    """Least and largest swing a side (V) over the segments, from the peak-to-peak of v(outp)."""
    values = []
    for index, (band, _, _, _, _) in enumerate(segments):
        swing = found.get(f"swing{index:02d}")
        if swing is None or not swing > 0:
            raise spice.SimulationError(f"segment {index} (band {band}) has no swing")
        values.append(swing / 2)
    return min(values), max(values)


# THIN-OXIDE STRESS
# The band table and both kick trains carry one measure a node pair of their sg13_lv devices. The band table is
# read from the end of its start-up, because the off-balance initial condition that starts it throws every node far
# past anything the circuit can reach. The pushing runs are left out, since they hold the supply 30 mV outside the
# corner's. The blocks that load vctrl are left out too, as their own benches judge them.
OSCILLATOR = "xosc."
DIVIDER = "xdiv."


class Stress:
    """The node pairs of a deck's thin-oxide devices, and the worst of them over the runs read so far."""

    def __init__(self, text):
        self.found = [device for device in oxide.devices(text, spice.ROOT) if device.path.split(".")[0] not in LOADS]
        self.spans = oxide.pairs(self.found)
        self.worst = {}

    def cards(self, text, start=None):
        """The deck with its node pairs saved and printed after the run.

        A deck's own .meas cards move into the control section as well, because a deck that holds both .meas cards
        and a control section runs its transient twice.
        """
        if text.count("\n.end\n") != 1:
            raise spice.SimulationError("deck has no single .end")
        saves, lines = oxide.control(self.spans, start)
        body = text.replace("\n.end\n", "\n")
        measures = [line[1:] for line in body.splitlines() if line.lower().startswith(".meas")]
        body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".meas"))
        if "\n.control\n" in body:
            if body.count("\n.endc") != 1:
                raise spice.SimulationError("deck has no single .endc")
            head, tail = body.split("\n.control\n")
            tail = tail.replace("\n.endc", "\n" + "\n".join(measures + [lines]) + "\n.endc")
            return f"{head}\n{saves}\n.control\n{tail}\n.end\n"
        return "\n".join([body, saves, ".control", "run", *measures, lines, ".endc", ".end", ""])

    def read(self, values):
        """Fold one run's measures into the worst of the whole deck, the oscillator and the divider."""
        try:
            for name, prefix in (("all", ""), ("oscillator", OSCILLATOR), ("divider", DIVIDER)):
                value, where = block_worst(values, self.spans, self.found, prefix)
                if name not in self.worst or value > self.worst[name][0]:
                    self.worst[name] = (value, where)
        except oxide.OxideError as error:
            raise spice.SimulationError(f"oxide scan: {error}") from None


def block_worst(values, spans, found, prefix):
    """Largest stress and its device over the devices whose path starts with prefix, from measures of spans."""
    inside = oxide.pairs([device for device in found if device.path.startswith(prefix)])
    if not inside:
        raise oxide.OxideError(f"no sg13_lv device under {prefix!r}")
    index = {key: number for number, key in enumerate(spans)}
    renamed = {}
    for number, key in enumerate(inside):
        if key not in index:
            raise oxide.OxideError(f"node pair {' '.join(key)} has no measure")
        renamed[f"{oxide.PREFIX}{number:04d}"] = values.get(f"{oxide.PREFIX}{index[key]:04d}")
    return oxide.worst({name: value for name, value in renamed.items() if value is not None}, inside)


# KICK START

def kick_starts(here, stress, bands=range(BANDS)):
    """Every band released and kicked at both edges of the lock window, one transient an edge."""
    import vco_kick

    middle = here["vdd"] / 2
    starts = []
    for edge, sign in enumerate((-1, 1)):
        text, plan = vco_kick.train_deck(here, middle + sign * WINDOW, bands)
        name = f"train_{('lo', 'hi')[edge]}"
        folder = spice.workdir(f"vco/{name}")
        stress.read(spice.measures(spice.run(stress.cards(text), folder, name)))
        try:
            starts += vco_kick.read_train(folder / "train.dat", plan, edge)
        except vco_kick.KickError as error:
            raise spice.SimulationError(f"kick train at edge {edge}: {error}") from None
    return starts


def pushing_band(frequencies, target=5.0):
    """The band whose mean over the vctrl levels read lies nearest the target (GHz)."""
    bands = {}
    for (band, _), value in frequencies.items():
        bands.setdefault(band, []).append(value)
    if not bands:
        raise spice.SimulationError("no band table to pick the pushing band from")
    return min(sorted(bands), key=lambda band: abs(sum(bands[band]) / len(bands[band]) - target))


def pushing_deck(here, band, supply):
    """One band at the corner's V_mid with the supply moved; the operating point settles the varactor taps."""
    lines = [
        "* pll_osc supply pushing",
        spice.header(),
        spice.netlist(CELLS + LOAD_CELLS),
        spice.include(*INCLUDES),
        f"vsupply vdd 0 {supply:.4f}",
        bias(),
    ]
    for bit in range(5):
        lines.append(f"vband{bit} drive{bit} 0 {supply * ((band >> bit) & 1):.4f}")
        lines.append(f"rband{bit} drive{bit} band{bit} 1k")
    lines += [
        control(f"{here['vdd'] / 2:.4f}", supply),
        "xosc vdd 0 ib_osc vctrl outp outn band4 band3 band2 band1 band0 pll_osc",
        loads(),
        f".ic v(outp)={0.55 * supply:.3f} v(outn)={0.25 * supply:.3f}",
        ".option method=trap",
        ".save v(outp) v(outn)",
        f".tran {PUSH_STEP_TIME:.3e} {PUSH_STOP:.4e} 0 {PUSH_STEP_TIME:.3e}",
        f".meas tran first when v(outp)=v(outn) td={PUSH_START:.4e} rise=1",
        f".meas tran last when v(outp)=v(outn) td={PUSH_START:.4e} rise={PUSH_CYCLES + 1}",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pushing_frequency(found):
    """GHz over the PUSH_CYCLES periods of one pushing run; a missing or reversed window fails."""
    first, last = found.get("first"), found.get("last")
    if first is None or last is None or not last > first >= PUSH_START - RESOLUTION:
        raise spice.SimulationError("pushing run has no frequency")
    if last > PUSH_STOP:
        raise spice.SimulationError("pushing run window ran past its end")
    return PUSH_CYCLES / (last - first) / 1e9


def pushing_figure(low, high, step=PUSH_SUPPLY):
    """MHz/V from the frequencies (GHz) at the supply step below and above the corner's vdd."""
    return (high - low) * 1e3 / (2 * step)


def pushing(here, frequencies):
    """Supply pushing on the band nearest 5.0 GHz, vctrl held at the corner's V_mid."""
    band = pushing_band(frequencies)
    folder = spice.workdir("vco")
    readings = []
    for name, supply in (("push_low", here["vdd"] - PUSH_SUPPLY), ("push_high", here["vdd"] + PUSH_SUPPLY)):
        log = spice.run(pushing_deck(here, band, supply), folder, name)
        readings.append(pushing_frequency(spice.measures(log)))
    return band, sum(readings) / 2, pushing_figure(*readings)


def main():
    try:
        here = spice.corner()
        text, segments = deck(here)
        stress = Stress(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        found = spice.measures(spice.run(stress.cards(text, START), spice.workdir("vco"), "vco"))
        stress.read(found)
        frequencies = table(found, segments)
        swing_min, swing_max = swings(found, segments)
        starts = kick_starts(here, stress)
        push_band, push_ghz, push = pushing(here, frequencies)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    except spice.SimulationError as error:
        sys.exit(str(error))

    import vco_kick
    dead = vco_kick.dead_bands(starts)
    slowest = min(starts, key=lambda start: start.growth)
    for name, (value, where) in stress.worst.items():
        print(f"oxide {name}: {value:.4f} V across {where}", file=sys.stderr)
    if dead:
        print(f"dead bands: {', '.join(map(str, dead))}", file=sys.stderr)

    for name, value in figures(frequencies).items():
        print(f"{name} = {value:.4f}")
    for (band, level), value in sorted(frequencies.items()):
        print(f"f_b{band:02d}_{('lo', 'hi')[level]}_ghz = {value:.4f}")
    print(f"swing_min_v = {swing_min:.4f}")
    print(f"swing_max_v = {swing_max:.4f}")
    print(f"dead_bands = {len(dead)}")
    print(f"kick_least_growth_pct = {100 * slowest.growth:.2f}")
    print(f"kick_least_growth_band = {slowest.band}")
    print(f"kick_least_growth_edge = {slowest.edge}")
    print(f"oxide_v = {stress.worst['all'][0]:.4f}")
    print(f"oxide_oscillator_v = {stress.worst['oscillator'][0]:.4f}")
    print(f"oxide_divider_v = {stress.worst['divider'][0]:.4f}")
    print(f"pushing_band = {push_band}")
    print(f"pushing_f_ghz = {push_ghz:.4f}")
    print(f"pushing_mhz_per_v = {push:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
