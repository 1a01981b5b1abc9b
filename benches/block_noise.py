import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pfdcp  # noqa: E402
import spice  # noqa: E402
from model import measure  # noqa: E402

OFFSET_HZ = np.logspace(3, 8, 101)
STAGE_SWEEP = "dec 20 1k 10g"          # the offset grid, then on to 10 GHz for the white floor
STAGE_POINTS = 141
PUMP_SWEEP = "dec 20 1k 100meg"
F_REF = pfdcp.F_REF
BOLTZMANN = 1.380649e-23
STDCELLS = pfdcp.STDCELLS
DEFAULT_LOCK = {"band": 16, "icp": 8, "vctrl": 0.6, "f_vco": 5.0e9}

PUMP_WHITE_BAND = (10e6, 100e6)         # Hz, where the pump's white floor is read
STAGE_WHITE_BAND = (100e6, 10e9)
SWING_START = 0.1                       # share of the swing where an edge leaves its rail
INDUCTOR = 1e9                          # H, ties a DC level to a node and is open over the sweep
CAPACITOR = 1.0                         # F

# DETECTOR RUN
DETECTOR_EDGES = (1.0e-9, 3.5e-9)       # reference rising edges; the second one is measured
DETECTOR_STOP = 4.8e-9
FB_LEAD = 100e-12                       # first guess of the feedback clock's lead, for its longer path
EDGE = 30e-12

# DIVIDER RUN
TANK_SWING = 0.4                        # V a side, the low end of the oscillator's swing
DIVIDER_SETTLE = 2.5e-9
DIVIDER_STOP = 4.6e-9
DIVIDER_PRESET = 6                      # count of the ripple divider at the start, so fb rises after it

SELECT = ["pll_bias", "pll_pfd", "pll_cp", "pll_lf", "pll_vforce", "pll_vco", "pll_div2", "pll_cml2cmos",
          "pll_cmldiv2", "pll_cmldiv2_low", "pll_cml2cmos_slow", "pll_toggle"]


def _cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# RAW FILES
def read_raw(path):
    """Names and a (points, names) array from an ASCII rawfile of real vectors."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise spice.SimulationError(f"cannot read {path}: {error}") from None
    fields = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise spice.SimulationError(f"{path} is not an ASCII rawfile") from None
    if "complex" in fields.get("Flags", ""):
        raise spice.SimulationError(f"{path} holds complex vectors")
    names = []
    for line in lines[start:start + count]:
        parts = line.strip("\t ").split("\t")
        if len(parts) < 2:
            raise spice.SimulationError(f"{path}: garbled variable line {line!r}")
        names.append(parts[1])
    numbers = []
    for line in lines[values_at:]:
        tokens = line.split()
        if tokens:
            numbers.append(tokens[-1])
    try:
        table = np.array(numbers, dtype=float)
    except ValueError:
        raise spice.SimulationError(f"{path}: a value is not a number") from None
    if table.size != count * points or points == 0:
        raise spice.SimulationError(f"{path}: {table.size} values, {count * points} expected")
    table = table.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path}: values are not finite")
    return names, table


def device_totals(names):
    """The per-device totals among the onoise_ vectors, without the parts of each device."""
    noise = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = set(noise)
    totals = []
    for name in noise:
        stem = name
        part_of = False
        while "_" in stem[len("onoise_"):]:
            stem = stem.rsplit("_", 1)[0]
            if stem in present:
                part_of = True
                break
        if not part_of:
            totals.append(name)
    return totals


def instance_of(name):
    """Top-level instance of a device total such as onoise_n.xcp.xm24.nsg13_lv_nmos."""
    parts = name[len("onoise_"):].split(".")
    if not parts[-1]:
        raise spice.SimulationError(f"cannot place device {name}")
    return parts[1] if len(parts) > 2 else parts[-1]


def grouped(names, table, frequency=OFFSET_HZ):
    """Output noise (units^2/Hz) of each top-level instance on the frequency grid. The groups must add up to
    the total."""
    column = {name: index for index, name in enumerate(names)}
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in column:
            raise spice.SimulationError(f"the noise run has no {needed}")
    if table.shape[0] != len(frequency) or not np.allclose(table[:, column["frequency"]], frequency, rtol=1e-6):
        raise spice.SimulationError("the noise run is not on the agreed frequency grid")
    groups = {}
    for name in device_totals(names):
        key = instance_of(name)
        groups[key] = groups.get(key, 0.0) + table[:, column[name]]
    total = table[:, column["onoise_spectrum"]]
    if not groups or not np.allclose(sum(groups.values()), total, rtol=1e-3, atol=0):
        raise spice.SimulationError("the per-device noise does not add up to the total")
    return groups, total


# SPECTRA
def white_floor(frequency, spectrum, band):
    """The white floor of a spectrum, its least value inside band, and the rest as its flicker part."""
    frequency = measure._series("frequency", frequency, least=2)
    spectrum = measure._series("spectrum", spectrum, least=2)
    if frequency.size != spectrum.size:
        raise measure.MeasureError(f"{frequency.size} frequencies but {spectrum.size} values")
    if np.any(spectrum < 0):
        raise measure.MeasureError("a noise density is negative")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if not np.any(inside):
        raise measure.MeasureError(f"no point between {band[0]:.3g} and {band[1]:.3g} Hz")
    floor = float(np.min(spectrum[inside]))
    if not floor > 0:
        raise measure.MeasureError("the white floor is zero")
    return floor, np.clip(spectrum - floor, 0.0, None)


def switched(frequency, spectrum, fraction, band=PUMP_WHITE_BAND):
    """Time-averaged density of a source that is on for a share `fraction` of each period. The white part
    folds and scales by the share, while the flicker part, slow against the period, scales by its square."""
    fraction = measure._scalar("on fraction", fraction)
    if not 0 < fraction <= 1:
        raise measure.MeasureError(f"on fraction {fraction} outside (0, 1]")
    floor, flicker = white_floor(frequency, spectrum, band)
    return fraction * floor + fraction ** 2 * flicker


# EDGES
def transition(time, value, rising, before=None, after=None, window=(0.6e-9, 0.3e-9)):
    """The latest crossing of the given direction in (after, before) of a waveform at the middle of its own
    swing, with its slew (V/s, signed), its swing and the time from SWING_START of the swing to the crossing."""
    time, value = measure._waveform(time, value)
    before = time[-1] if before is None else before
    after = time[0] if after is None else after
    guess = 0.5 * (np.min(value) + np.max(value))
    for _ in range(2):
        found = measure.crossings(time, value, guess, rising)
        found = found[(found > after) & (found < before)]
        if found.size == 0:
            raise measure.MeasureError(f"no {'rising' if rising else 'falling'} crossing of {guess:.3f} "
                                       f"between {after:.4e} and {before:.4e} s")
        moment = float(found[-1])
        near = (time >= moment - window[0]) & (time <= moment + window[1])
        low, high = float(np.min(value[near])), float(np.max(value[near]))
        guess = 0.5 * (low + high)
    swing = high - low
    if not swing > 0:
        raise measure.MeasureError("the waveform does not swing")
    step = 0.5e-12
    slew = float(np.interp(moment + step, time, value) - np.interp(moment - step, time, value)) / (2 * step)
    if rising != (slew > 0):
        raise measure.MeasureError(f"slew {slew:.3e} V/s has the wrong sign for the edge")
    start_level = low + SWING_START * swing if rising else high - SWING_START * swing
    starts = measure.crossings(time, value, start_level, rising)
    starts = starts[starts < moment]
    if starts.size == 0:
        raise measure.MeasureError("the edge has no start inside the run")
    return {"time": moment, "level": guess, "slew": slew, "swing": swing, "width": moment - float(starts[-1])}


def edge_variance(white, width, current, slew, nodes, temperature):
    """Per-edge timing variance (s^2) of a stage whose output node is charged by `current` (A, signed like the
    slew) with one-sided white current noise `white` (A^2/Hz) over `width` (s), after starting from rest with
    kT/C on each of its `nodes` output nodes, C being current over slew."""
    white, width, current, slew = (measure._scalar(name, value) for name, value in
                                   (("white noise", white), ("width", width), ("current", current),
                                    ("slew", slew)))
    if white < 0 or not width > 0 or current == 0 or slew == 0:
        raise measure.MeasureError(f"edge inputs out of range: S={white}, width={width}, I={current}, "
                                   f"slew={slew}")
    if (current > 0) != (slew > 0):
        raise measure.MeasureError(f"the stage current {current:.3e} A does not drive the edge "
                                   f"(slew {slew:.3e} V/s)")
    kelvin = temperature + 273.15
    return white / 2 * width / current ** 2 + nodes * BOLTZMANN * kelvin / abs(current * slew)


def flicker_timing(flicker, width, current):
    """Timing density (s^2/Hz) from a slow current density: a current error moves the edge by width times
    its share of the current."""
    flicker = measure._series("flicker", flicker)
    width, current = measure._scalar("width", width), measure._scalar("current", current)
    if not width > 0 or current == 0:
        raise measure.MeasureError("the edge has no width or no current")
    return flicker * (width / current) ** 2


def sampled(variance, rate, frequency=OFFSET_HZ):
    """One-sided density of independent per-edge errors sampled at `rate`, flat up to rate / 2."""
    variance, rate = measure._scalar("variance", variance), measure._scalar("rate", rate)
    if variance < 0 or not rate > 0:
        raise measure.MeasureError(f"variance {variance} or rate {rate} out of range")
    return np.full(len(frequency), 2 * variance / rate)


# NETLIST TEXT
def _netlist_files(cells):
    return re.findall(r'\.include "([^"]+)"', spice.netlist(cells)) + [str(STDCELLS)]


def subcircuits(paths):
    """{name: (ports, [(device, nodes, rest)])} of every .subckt in the files, continuation lines joined."""
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise spice.SimulationError(f"cannot read {path}: {error}") from None
        text = re.sub(r"\n\+", " ", text)
        current = None
        for line in text.splitlines():
            tokens = line.split("*")[0].split(";")[0].split()
            if not tokens:
                continue
            head = tokens[0].lower()
            if head == ".subckt":
                current = tokens[1]
                found[current] = ([token for token in tokens[2:] if "=" not in token], [])
            elif head == ".ends":
                current = None
            elif current and head[0] == "x":
                nodes = [token for token in tokens[1:] if "=" not in token]
                rest = " ".join([nodes[-1]] + [token for token in tokens[1:] if "=" in token])
                found[current][1].append((tokens[0], nodes[:-1], rest))
    return found


class Stage:
    """A switching stage: some devices of one instance, the output node(s) it drives and the edge."""

    def __init__(self, label, instance, cell, devices, outputs, rising):
        self.label, self.instance, self.cell = label, instance, cell
        self.devices, self.outputs, self.rising = list(devices), list(outputs), rising


def stage_nodes(stage, cells, ports):
    """Each node of the stage's devices sorted as supply, output, internal (free in the noise deck) or input
    (held), with the transient's name for every output and input. ports maps the cell's ports to the nets
    of the instance."""
    cell_ports, devices = cells[stage.cell]
    chosen = [device for device in devices if device[0] in stage.devices]
    if len(chosen) != len(stage.devices):
        missing = set(stage.devices) - {device[0] for device in chosen}
        raise spice.SimulationError(f"{stage.label}: no device {', '.join(sorted(missing))} in {stage.cell}")
    kinds = {}
    for _, nodes, _ in chosen:
        for node in nodes:
            if node.lower() in ("vdd", "vss"):
                kinds[node] = "supply"
            elif node in stage.outputs:
                kinds[node] = "output"
            elif node not in cell_ports and all(device[0] in stage.devices for device in devices
                                                if node in device[1]):
                kinds[node] = "internal"
            else:
                kinds[node] = "input"
    probes = {}
    for node, kind in kinds.items():
        if kind in ("output", "input"):
            probes[node] = f"v({ports[node]})" if node in cell_ports else f"v({stage.instance}.{node})"
    return chosen, kinds, probes


def stage_deck(here, stages, biases):
    """Every stage copied to the top level with its inputs held at their values at its crossing and its
    outputs held there too; one noise run per stage on the current into the held outputs."""
    vdd = here["vdd"]
    lines = ["* block_noise switching stages", spice.header(), f"vsupply vdd 0 {vdd} ac 1"]
    control = [".control", "set sqrnoise", "op"]
    for index, (stage, (chosen, kinds, _), held) in enumerate(zip(stages, biases[0], biases[1])):
        name = {node: ("vdd" if node.lower() == "vdd" else "0") if kind == "supply" else f"s{index}_{node}"
                for node, kind in kinds.items()}
        lines.append(f"* {stage.label}")
        for device, nodes, rest in chosen:
            lines.append(f"x{index}_{device} {' '.join(name[node] for node in nodes)} {rest}")
        for node, kind in kinds.items():
            if kind == "input":
                lines.append(f"vi{index}_{node} {name[node]} 0 {held[node]:.6f}")
        for node in stage.outputs:
            lines.append(f"vo{index}_{node} {name[node]} 0 {held[node]:.6f}")
        # the charging current into the held outputs, differential where there are two
        first = stage.outputs[0]
        if len(stage.outputs) == 1:
            lines.append(f"hs{index} sense{index} 0 vo{index}_{first} 1")
            current = f"i(vo{index}_{first})"
        else:
            second = stage.outputs[1]
            lines.append(f"hs{index}a sense{index}a 0 vo{index}_{first} 1")
            lines.append(f"hs{index}b sense{index} sense{index}a vo{index}_{second} -1")
            current = f"i(vo{index}_{first}) - i(vo{index}_{second})"
        control += [f"let current{index} = {current}", f'echo "current{index} = $&current{index}"']
    for index in range(len(stages)):
        control += [f"noise v(sense{index}) vsupply {STAGE_SWEEP}", f"setplot noise{2 * index + 1}",
                    f"wrdata stage{index:02d}.dat onoise_spectrum"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def _read_spectrum(path, points):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"cannot read {path}: {error}") from None
    if table.shape != (points, 2) or not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path}: shape {table.shape}, ({points}, 2) expected")
    return table[:, 0], table[:, 1]


def stage_timing(here, stages, edges, waves, rate, folder_name):
    """Timing density (s^2/Hz) of a chain of stages at one edge each, sampled at `rate`, and the details of
    each stage."""
    cells = subcircuits(_netlist_files(SELECT))
    layouts, held = [], []
    for stage in stages:
        ports = dict(zip(cells[stage.cell][0], waves["ports"][stage.instance]))
        chosen, kinds, probes = stage_nodes(stage, cells, ports)
        edge = edges[stage.label]
        values = {node: float(np.interp(edge["time"], waves["time"], waves[probe]))
                  for node, probe in probes.items()}
        layouts.append((chosen, kinds, probes))
        held.append(values)
    folder = spice.workdir(folder_name)
    log = spice.run(stage_deck(here, stages, (layouts, held)), folder, "stages")
    found = spice.measures(log)
    total = np.zeros(len(OFFSET_HZ))
    variance_sum, details = 0.0, {}
    for index, stage in enumerate(stages):
        if f"current{index}" not in found:
            raise spice.SimulationError(f"{stage.label}: the stage run printed no current")
        frequency, spectrum = _read_spectrum(folder / f"stage{index:02d}.dat", STAGE_POINTS)
        if not np.allclose(frequency[:len(OFFSET_HZ)], OFFSET_HZ, rtol=1e-6):
            raise spice.SimulationError(f"{stage.label}: the noise run is not on the agreed grid")
        edge = edges[stage.label]
        current = found[f"current{index}"]
        floor, flicker = white_floor(frequency, spectrum, STAGE_WHITE_BAND)
        variance = edge_variance(floor, edge["width"], current, edge["slew"], len(stage.outputs), here["temp"])
        variance_sum += variance
        total += sampled(variance, rate) + flicker_timing(flicker[:len(OFFSET_HZ)], edge["width"], current)
        details[stage.label] = {"sigma_s": variance ** 0.5, "current_a": current, "slew_v_s": edge["slew"],
                                "width_s": edge["width"], "white_a2_hz": floor}
    return total, variance_sum, details


# STAGE LISTS
def _buffer(label, instance, cell):
    """A kit buffer passing a rising edge: its first inverter falls, its second rises."""
    return [Stage(f"{label}.1", instance, cell, ["XN0", "XP0"], ["net1"], False),
            Stage(f"{label}.2", instance, cell, ["XN1", "XP1"], ["X"], True)]


def detector_stages():
    """Both paths from the detector's input buffers to the pump's out switches on a rising input edge."""
    return (_buffer("ref_det", "xref_det", "sg13g2_buf_2") + _buffer("fb_det", "xfb_det", "sg13g2_buf_2") + [
        Stage("pfd.qu", "xpfd", "pll_pfd", ["XMP3u", "XMN2u", "XMN3u"], ["qu"], False),
        Stage("pfd.yu", "xpfd", "pll_pfd", ["XMPAu", "XMNAu"], ["yu"], True),
        Stage("pfd.zu", "xpfd", "pll_pfd", ["XMPDu", "XMNDu"], ["zu"], False),
        Stage("pfd.up", "xpfd", "pll_pfd", ["XMPCu", "XMNCu", "XMX3u", "XMX4u"], ["up"], True),
        Stage("cp.upon", "xcp", "pll_cp", ["XM38", "XM39", "XM40", "XM41"], ["upon"], False),
        Stage("pfd.qd", "xpfd", "pll_pfd", ["XMP3d", "XMN2d", "XMN3d"], ["qd"], False),
        Stage("pfd.wd", "xpfd", "pll_pfd", ["XMPEd", "XMNEd"], ["wd"], True),
        Stage("pfd.dnb", "xpfd", "pll_pfd", ["XMPBd", "XMNBd", "XMX1d", "XMX2d"], ["dnb"], False),
        Stage("cp.dnon", "xcp", "pll_cp", ["XM46", "XM47", "XM48", "XM49"], ["dnon"], True)])


LATCH = ["XM9", "XM10", "XM11", "XM12", "XM13", "XM14", "XM15", "XR3", "XR4"]
STAGE_LATCH = ["XM8", "XM9", "XM10", "XM11", "XM12", "XM13", "XM14", "XR3", "XR4"]
STAGE_CELLS = ["pll_cmldiv2", "pll_cmldiv2_low", "pll_cmldiv2_low", "pll_cmldiv2_low"]


def _converter(label, instance):
    """pll_cml2cmos passing the edge that raises its output."""
    return [Stage(f"{label}.a1", instance, "pll_cml2cmos", ["XM1", "XM2", "XR1"], ["a1"], True),
            Stage(f"{label}.a2", instance, "pll_cml2cmos", ["XM5", "XM6", "XM11", "XM12"], ["a2"], False),
            Stage(f"{label}.out", instance, "pll_cml2cmos", ["XM13", "XM14"], ["out"], True)]


def feedback_stages():
    """The divider chain from the tank to fb, in order. Every stage of pll_div16 moves its slave as its clock
    input falls, and the converter raises fb as its input falls, so each stage passes a falling edge."""
    stages = [Stage("div2.fb", "xdiv2", "pll_div2", LATCH, ["outp", "outn"], False)]
    for index, cell in enumerate(STAGE_CELLS, 1):
        stages.append(Stage(f"cml{index}.out", f"xs{index}", cell, STAGE_LATCH, ["outp", "outn"], False))
    return stages + [
        Stage("cmos.a", "xcmos", "pll_cml2cmos_slow", ["XM1", "XM2", "XM3", "XM4", "XM5"], ["a"], True),
        Stage("cmos.b", "xcmos", "pll_cml2cmos_slow", ["XM6", "XM7"], ["b"], False),
        Stage("cmos.out", "xcmos", "pll_cml2cmos_slow", ["XM8", "XM9"], ["out"], True)]


def output_stages():
    """pll_div2 and the converter to clk_out, in order: d2p falls into the output converter."""
    return [Stage("div2.out", "xdiv2", "pll_div2", LATCH, ["outp", "outn"], False)] + _converter("buf_out",
                                                                                               "xbuf_out")


# TRANSIENTS
def _instances(lines):
    """{instance: nets} of the x lines of a deck."""
    found = {}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x"):
            nets = [token for token in tokens[1:] if "=" not in token]
            found[tokens[0]] = nets[:-1]
    return found


def _probe_names(stages, instances):
    cells = subcircuits(_netlist_files(SELECT))
    probes = set()
    for stage in stages:
        ports = dict(zip(cells[stage.cell][0], instances[stage.instance]))
        probes |= set(stage_nodes(stage, cells, ports)[2].values())
    return probes


def _edge_run(name, body, start, tran, probes):
    """A transient of the listed instances that writes the probes, read back by name."""
    lines = [f"* block_noise {name} edges", spice.header(), spice.netlist(SELECT), f'.include "{STDCELLS}"',
             *body, start, ".option method=trap", tran,
             ".control", "set wr_vecnames", "run", f"wrdata waves.dat {' '.join(sorted(probes))}", ".endc",
             ".end", ""]
    folder = spice.workdir(f"block_noise_{name}")
    spice.run("\n".join(lines), folder, name)
    return measure.read_wrdata(folder / "waves.dat", sorted(probes))


def detector_run(here, lock):
    """The detector with its input buffers and the pump, two reference edges with the feedback edge aligned.
    Returns the waveforms, the instances, the UP/DN overlap of the second edge and the edges' offset."""
    # The feedback flop's delay changes with the corner, so a first run measures the offset and a second run
    # moves the feedback clock by it.
    _, _, first = _detector_edges(here, lock, FB_LEAD)
    return _detector_edges(here, lock, FB_LEAD + first)


def _detector_edges(here, lock, lead):
    vdd = here["vdd"]
    period = DETECTOR_EDGES[1] - DETECTOR_EDGES[0]
    clock = [edge - lead for edge in DETECTOR_EDGES]
    bits = pfdcp.code_bits(lock["icp"])
    body = [
        f"vsupply vdd 0 {vdd}",
        "vpd pd 0 0", f"ven cp_en 0 {vdd}",
        *(f"v{name} {name} 0 {vdd * level}" for name, level in bits.items()),
        "xbias vdd 0 pd ib_cp ib_vf ib_div ib_osc pll_bias",
        "xcp vdd 0 ib_cp cp_en up upb dn dnb icp4 icp3 icp2 icp1 icp0 out pll_cp",
        *pfdcp._loads(),
        f"vout out 0 {lock['vctrl']:.4f}",
        f"vref ref_src 0 {pfdcp._pulses(DETECTOR_EDGES, period / 2, vdd)}",
        "xref_drv ref_in ref_src vdd 0 sg13g2_buf_2",
        "xref_det ref_det ref_in vdd 0 sg13g2_buf_2",
        "xref_tap ref_tap ref_in vdd 0 sg13g2_buf_1",
        f"vfbclk fbclk_src 0 {pfdcp._pulses(clock, period / 2, vdd)}",
        "xfb_clk fbclk fbclk_src vdd 0 sg13g2_buf_1",
        "xfb_drv fb fbclk vdd 0 sg13g2_buf_2",
        "xfb_det fb_det fb vdd 0 sg13g2_buf_2",
        "xfb_tap fb_tap fb vdd 0 sg13g2_buf_1",
        "xref_wire ref_det 0 cparasitic C=3f", "xfb_wire fb_det 0 cparasitic C=3f",
        "xpfd vdd 0 ref_det fb_det up upb dn dnb pll_pfd"]
    instances = _instances(body)
    probes = _probe_names(detector_stages(), instances) | {"v(up)", "v(dn)", "v(ref_det)", "v(fb_det)"}
    # the detector's dynamic nodes start idle
    start = f".ic v(xpfd.qu)={vdd} v(xpfd.qd)={vdd} v(xpfd.xu)={vdd} v(xpfd.xd)={vdd}"
    time, wave = _edge_run("detector", body, start, f".tran 1p {DETECTOR_STOP:.4e} 0 2p", probes)
    start, stop = DETECTOR_EDGES[1] - 0.5e-9, DETECTOR_STOP
    half = vdd / 2
    edges = [measure.crossings(time, wave[f"v({name})"], half, rising) for name, rising in
             (("up", True), ("up", False), ("dn", True), ("dn", False))]
    overlap = pfdcp.pulse_overlap(*edges, start, stop)
    offset = float(measure.crossings(time, wave["v(fb_det)"], half)[-1]
                   - measure.crossings(time, wave["v(ref_det)"], half)[-1])
    return {"time": time, **wave, "ports": instances}, overlap, offset


def divider_run(here, lock):
    """The divider chain from a tank of TANK_SWING a side at f_vco to fb, with the output converter, its
    clk_out load and the fb loads of pll_core."""
    vdd = here["vdd"]
    frequency = lock["f_vco"]
    presets = [(DIVIDER_PRESET >> bit) & 1 for bit in range(4)]
    body = [
        f"vsupply vdd 0 {vdd}", "vpd pd 0 0",
        "xbias vdd 0 pd ib_cp ib_vf ib_div ib_osc pll_bias",
        "xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=2u ng=2 m=1",
        "xvf_load ib_vf ib_vf 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1",
        "xosc_load ib_osc ib_osc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5 m=1",
        f"vtankp tankp 0 sin({vdd / 2} {TANK_SWING} {frequency})",
        f"vtankn tankn 0 sin({vdd / 2} {-TANK_SWING} {frequency})",
        "rtankp tankp outp 50", "rtankn tankn outn 50",
        "xdiv2 vdd 0 ib_div outp outn d2p d2n pll_div2",
        "xbuf_out vdd 0 d2p d2n clk_out pll_cml2cmos", "cwire clk_out 0 100f",
        "xclk_load clk_load clk_out vdd 0 sg13g2_buf_4",
        # pll_div16 at the top level, so that each stage is an instance of its own
        *(f"xs{index} vdd 0 ib_div {clock}p {clock}n {out}p {out}n {cell}" for index, (clock, out, cell) in
          enumerate(zip(["d2", "div2", "div4", "div8"], ["div2", "div4", "div8", "div16"], STAGE_CELLS), 1)),
        "xcmos vdd 0 ib_div div16p div16n fb pll_cml2cmos_slow",
        "xfb_det fb_det fb vdd 0 sg13g2_buf_2", "xfb_wire fb_det 0 cparasitic C=3f",
        "xfb_tap fb_tap fb vdd 0 sg13g2_buf_1"]
    instances = _instances(body)
    stages = feedback_stages() + output_stages()
    probes = _probe_names(stages, instances) | {"v(fb)", "v(clk_out)"}
    # A noiseless current-mode latch can sit balanced, so pll_div2 and every stage start with their outputs
    # apart, in the count that puts the first rise of fb after DIVIDER_SETTLE.
    preset = f"v(d2p)={vdd - 0.1:.4f} v(d2n)={vdd - 0.5:.4f} " + " ".join(
        f"v({out}p)={vdd - (0.1 if high else 0.5):.4f} v({out}n)={vdd - (0.5 if high else 0.1):.4f}"
        for out, high in zip(["div2", "div4", "div8", "div16"], presets))
    step = 0.005 / frequency
    time, wave = _edge_run("divider", body, f".ic {preset}", f".tran {step:.3e} {DIVIDER_STOP:.4e} 0 {step:.3e}",
                           probes)
    return {"time": time, **wave, "ports": instances}


def _signal(waves, stage, cells):
    ports = dict(zip(cells[stage.cell][0], waves["ports"][stage.instance]))
    probes = stage_nodes(stage, cells, ports)[2]
    values = [waves[probes[node]] for node in stage.outputs]
    return values[0] if len(values) == 1 else values[0] - values[1]


def chain_edges(waves, stages, after, last=None):
    """One edge of each stage, traced back from the last stage's latest edge after `after`: each stage's
    latest edge of its own direction before the edge of the stage after it."""
    cells = subcircuits(_netlist_files(SELECT))
    edges = {}
    before = last
    for stage in reversed(stages):
        edge = transition(waves["time"], _signal(waves, stage, cells), stage.rising, before, after)
        edges[stage.label] = edge
        before = edge["time"]
    return edges


def detector_edges(waves):
    """Every detector stage's edge after the second reference edge."""
    cells = subcircuits(_netlist_files(SELECT))
    after = DETECTOR_EDGES[1] - 0.2e-9
    return {stage.label: transition(waves["time"], _signal(waves, stage, cells), stage.rising,
                                    after + 1.2e-9, after) for stage in detector_stages()}


# PUMP AND FILTER
def pump_noise(here, lock):
    """Current noise into out held at vctrl, both switches on, then both off, by top-level instance."""
    vdd = here["vdd"]
    bits = pfdcp.code_bits(lock["icp"])
    lines = ["* block_noise pump", spice.header(), spice.netlist(["pll_bias", "pll_cp"]),
             f"vsupply vdd 0 {vdd} ac 1", "vpd pd 0 0", f"ven cp_en 0 {vdd}",
             *(f"v{name} {name} 0 {vdd * level}" for name, level in bits.items()),
             f"vup up 0 {vdd}", "vupb upb 0 0", f"vdn dn 0 {vdd}", "vdnb dnb 0 0",
             *pfdcp._core(), *pfdcp._loads(),
             f"vout out 0 {lock['vctrl']:.4f}", "hsense sense 0 vout 1",
             ".control", "set sqrnoise", "set filetype=ascii",
             f"noise v(sense) vsupply {PUMP_SWEEP} 1", "setplot noise1", "write pump_on.raw",
             "alter vup dc = 0", f"alter vupb dc = {vdd}", "alter vdn dc = 0", f"alter vdnb dc = {vdd}",
             f"noise v(sense) vsupply {PUMP_SWEEP} 1", "setplot noise3", "write pump_off.raw",
             ".endc", ".end", ""]
    folder = spice.workdir("block_noise_pump")
    spice.run("\n".join(lines), folder, "pump")
    return {state: grouped(*read_raw(folder / f"pump_{state}.raw"))[0] for state in ("on", "off")}


def filter_noise(here, lock):
    """Voltage noise at vctrl with the pump off and the forcing switches off, loaded by the oscillator's
    varactors, by top-level instance. vctrl gets its DC level through a large inductor, which is open over
    the sweep."""
    vdd = here["vdd"]
    bits = pfdcp.code_bits(lock["icp"])
    lines = ["* block_noise filter", spice.header(), spice.netlist(["pll_bias", "pll_cp", "pll_lf", "pll_vforce",
                                                                    "pll_vco"]),
             f"vsupply vdd 0 {vdd} ac 1", "vpd pd 0 0", f"ven cp_en 0 {vdd}",
             *(f"v{name} {name} 0 {vdd * level}" for name, level in bits.items()),
             "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
             "vfrc_mid frc_mid 0 0", "vfrc_lo frc_lo 0 0", "vfrc_hi frc_hi 0 0",
             *pfdcp._core(),
             "xdiv_load ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1",
             "xvf vdd 0 ib_vf frc_mid frc_lo frc_hi out pll_vforce",
             "xlf out 0 pll_lf",
             # the tank nodes sit at mid-rail, an AC ground for the varactor couplers
             "xvco vdd 0 ib_osc out outp outn pll_vco",
             f"vtankp outp 0 {vdd / 2}", f"vtankn outn 0 {vdd / 2}",
             f"vlock lock 0 {lock['vctrl']:.4f}", f"lhold lock out {INDUCTOR:g}",
             ".control", "set sqrnoise", "set filetype=ascii",
             f"noise v(out) vsupply {PUMP_SWEEP} 1", "setplot noise1", "write filter.raw",
             ".endc", ".end", ""]
    folder = spice.workdir("block_noise_filter")
    spice.run("\n".join(lines), folder, "filter")
    return grouped(*read_raw(folder / "filter.raw"))


# INTERFACE FOR THE LOOP MODEL
def loop_sources(here, lock):
    """Noise spectra of the loop's blocks other than the oscillator at a lock point, each an estimate from
    .noise at bias points and short noiseless transients, on OFFSET_HZ."""
    start = _cpu()
    for key in ("band", "icp", "vctrl", "f_vco"):
        if key not in lock:
            raise spice.SimulationError(f"the lock point has no {key}")
    figures = {}

    # detector edges and the pump's on-time
    waves, overlap, offset = detector_run(here, lock)
    if not 0 < overlap < 1e-9:
        raise measure.MeasureError(f"UP/DN overlap of {overlap:.3e} s")
    fraction = overlap * F_REF

    # pump
    pump = pump_noise(here, lock)
    for state in ("on", "off"):
        if "xcp" not in pump[state] or "xbias" not in pump[state]:
            raise spice.SimulationError(f"the pump run ({state}) lacks the pump's or the bias's devices")
    pump_a2 = switched(OFFSET_HZ, pump["on"]["xcp"], fraction)
    bias_a2 = switched(OFFSET_HZ, pump["on"]["xbias"], fraction)

    # filter, off pump and forcing switches at vctrl
    parts, _ = filter_noise(here, lock)
    for needed in ("xlf", "xcp", "xvf", "xbias", "xvco"):
        if needed not in parts:
            raise spice.SimulationError(f"the filter run lacks {needed}")
    filter_v2 = parts["xlf"] + parts["xcp"] + parts["xvf"] + parts["xbias"]

    # switching stages
    edges = in_order(detector_edges(waves))
    detector_s2, detector_var, detector_details = stage_timing(here, detector_stages(), edges, waves, F_REF,
                                                               "block_noise_detector_stages")
    divider = divider_run(here, lock)
    fb_time = measure.crossings(divider["time"], divider["v(fb)"], here["vdd"] / 2)
    fb_time = fb_time[fb_time > DIVIDER_SETTLE]
    if fb_time.size == 0:
        raise measure.MeasureError(f"fb does not rise after {DIVIDER_SETTLE:.2e} s")
    # fb takes about 0.14 ns from 10 to 90 %, so its crossing at the middle of its own swing can come a little
    # after the one at vdd / 2
    feedback = chain_edges(divider, feedback_stages(), DIVIDER_SETTLE, fb_time[0] + 0.1e-9)
    feedback_s2, feedback_var, feedback_details = stage_timing(here, feedback_stages(), feedback, divider, F_REF,
                                                               "block_noise_feedback_stages")
    output = chain_edges(divider, output_stages(), DIVIDER_SETTLE)
    output_rate = lock["f_vco"] / 2
    output_s2, output_var, output_details = stage_timing(here, output_stages(), output, divider, output_rate,
                                                         "block_noise_output_stages")

    at_1mhz = int(np.argmin(np.abs(OFFSET_HZ - 1e6)))
    at_10khz = int(np.argmin(np.abs(OFFSET_HZ - 1e4)))
    figures.update({
        "noise_pump_on_fraction": fraction,
        "noise_pump_overlap_ps": overlap * 1e12,
        "noise_detector_offset_ps": offset * 1e12,
        "noise_pump_on_a2_hz_1mhz": pump["on"]["xcp"][at_1mhz],
        "noise_pump_a2_hz_1mhz": pump_a2[at_1mhz],
        "noise_pump_a2_hz_10khz": pump_a2[at_10khz],
        "noise_pump_linear_a2_hz_10khz": fraction * pump["on"]["xcp"][at_10khz],
        "noise_bias_pump_a2_hz_1mhz": bias_a2[at_1mhz],
        "noise_bias_pump_a2_hz_10khz": bias_a2[at_10khz],
        "noise_pump_off_a2_hz_1mhz": pump["off"]["xcp"][at_1mhz] + pump["off"]["xbias"][at_1mhz],
        "noise_filter_nv_rthz_1mhz": 1e9 * filter_v2[at_1mhz] ** 0.5,
        "noise_filter_nv_rthz_10khz": 1e9 * filter_v2[at_10khz] ** 0.5,
        "noise_filter_lf_nv_rthz_1mhz": 1e9 * parts["xlf"][at_1mhz] ** 0.5,
        "noise_filter_lf_nv_rthz_10khz": 1e9 * parts["xlf"][at_10khz] ** 0.5,
        "noise_filter_cp_nv_rthz_1mhz": 1e9 * (parts["xcp"][at_1mhz] + parts["xbias"][at_1mhz]) ** 0.5,
        "noise_filter_vf_nv_rthz_1mhz": 1e9 * parts["xvf"][at_1mhz] ** 0.5,
        "noise_filter_vco_nv_rthz_1mhz": 1e9 * parts["xvco"][at_1mhz] ** 0.5,
        "noise_detector_fs_rms_edge": 1e15 * (detector_var + feedback_var) ** 0.5,
        "noise_detector_front_fs_rms_edge": 1e15 * detector_var ** 0.5,
        "noise_divider_fs_rms_edge": 1e15 * feedback_var ** 0.5,
        "noise_output_fs_rms_edge": 1e15 * output_var ** 0.5,
        "noise_detector_s2_hz_10khz": (detector_s2 + feedback_s2)[at_10khz],
        "noise_detector_s2_hz_1mhz": (detector_s2 + feedback_s2)[at_1mhz],
        "noise_output_s2_hz_1mhz": output_s2[at_1mhz],
    })
    details = {**detector_details, **feedback_details, **output_details}
    worst = max(details, key=lambda label: details[label]["sigma_s"])
    figures["noise_worst_stage_fs_rms_edge"] = details[worst]["sigma_s"] * 1e15
    figures["noise_blocks_cpu_s"] = _cpu() - start
    return {"offset_hz": OFFSET_HZ.copy(), "pump_a2_hz": pump_a2, "bias_pump_a2_hz": bias_a2,
            "filter_v2_hz": filter_v2, "detector_s2_hz": detector_s2 + feedback_s2, "output_s2_hz": output_s2,
            "figures": figures, "stages": details}


def in_order(edges):
    """The detector's edges must follow in order along each path."""
    for path in (["ref_det.1", "ref_det.2", "pfd.qu", "pfd.yu", "pfd.zu", "pfd.up", "cp.upon"],
                 ["fb_det.1", "fb_det.2", "pfd.qd", "pfd.wd", "pfd.dnb", "cp.dnon"]):
        times = [edges[label]["time"] for label in path]
        if np.any(np.diff(times) <= 0):
            raise measure.MeasureError(f"edges out of order along {' '.join(path)}")
    return edges


def lock_point():
    """The lock point of the model's last run at this corner, else the default."""
    log = spice.ROOT / "build/signoff/pll/spec/model" / spice.corner_name() / "command.log"
    lock = dict(DEFAULT_LOCK)
    if log.exists():
        found = spice.measures(log.read_text(errors="replace"))
        if all(key in found for key in ("band", "icp", "vctrl_lock")):
            lock.update(band=int(found["band"]), icp=int(found["icp"]), vctrl=found["vctrl_lock"])
    return lock


def main():
    try:
        here = spice.corner()
        lock = lock_point()
        result = loop_sources(here, lock)
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"block_noise: {error}")
    print(f"noise_lock_band = {lock['band']}")
    print(f"noise_lock_icp = {lock['icp']}")
    print(f"noise_lock_vctrl = {lock['vctrl']:.4f}")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    for label, detail in result["stages"].items():
        print(f"noise_stage_{label.replace('.', '_')}_fs = {detail['sigma_s'] * 1e15:.4g}")


if __name__ == "__main__":
    main()
