"""Phase noise of pll_osc at a lock point, from its impulse sensitivity and .noise at the cycle's bias points."""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
import vco  # noqa: E402
from model import measure  # noqa: E402

OFFSETS = np.logspace(3, 8, 101)
STEP = 1e-12               # trap at a fixed step, about 200 a cycle
START = 2.5e-9             # amplitude within 1 % of its final value
KICKS = 16                 # per kicked node, in order of phase
SPACING = 5                # cycles from one kick to the next
GAP = 10                   # more cycles before the next node's first kick
KICK_WIDTH = 4e-12         # triangle, base to base
CHARGE_SHARE = {"tail": 0.1, "outp": 0.01}   # kick charge over q_max
FAINT = 1e-4               # reference kicks, for the same time steps
BIAS_POINTS = 16
HARMONICS = 3
TAP_STEP = 0.02            # V, on one varactor tap at a time
FM_CYCLES = 8
# The tail goes first, because each tank kick leaves a slow drift through the varactor gates that would
# swamp the tail's much smaller shifts.
KICKED = ("tail", "outp")
EXPOSED = ("tail", "tap1", "tap2", "tap3", "g1p", "g1n", "g2p", "g2n", "g3p", "g3n")
TAPS = ("tap1", "tap2", "tap3")
BOLTZMANN = 1.380649e-23

# Oscillator devices by group, from their instance path. pll_bias goes through the tail on its own.
GROUPS = (("pairs", r"^xosc\.xvco\.xm[pn][12]\b"), ("tail", r"^xosc\.xvco\.x(mpt|mpd|cf|rf)\b"),
          ("varactor", r"^xosc\.xvco\.x(rv|rt|mv|cv|ct)"), ("bank", r"^xosc\.xbank\."), ("coil", r"^xosc\.xcoil\."),
          ("loads", r"^x(div|buffer)\."), ("bias", r"^xbias\."))


class NoiseBenchError(spice.SimulationError):
    pass


# NETLIST
def _cell_text(cell):
    path = Path(os.environ["SIGNOFF_NETLIST"]) if "SIGNOFF_NETLIST" in os.environ \
        else spice.ROOT / "build/cells" / f"{cell}.spice"
    if not path.exists():
        raise NoiseBenchError(f"{path} is missing; run make netlists")
    return path.read_text()


def probe_cells(vco_text, osc_text):
    """pll_vco and pll_osc again under other names, with the tail, the varactor taps and gates brought out.
    They are made from the netlists of this run, so they cannot drift from the cells."""
    found = re.search(r"(?ims)^\.subckt\s+pll_vco\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", vco_text)
    if not found:
        raise NoiseBenchError("no pll_vco subcircuit in the netlist")
    ports, body = found[1].split(), found[2]
    for node in EXPOSED:
        if not re.search(rf"(?im)\s{node}(\s|$)", body):
            raise NoiseBenchError(f"pll_vco has no node {node}")
    vco_lines = [f".subckt osc_noise_vco {' '.join(ports + list(EXPOSED))}", body.rstrip(), ".ends osc_noise_vco"]

    found = re.search(r"(?ims)^\.subckt\s+pll_osc\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", osc_text)
    if not found:
        raise NoiseBenchError("no pll_osc subcircuit in spice/pll_osc.spice")
    osc_ports, body = found[1].split(), found[2]
    body, count = re.subn(r"(?im)\bpll_vco\s*$", " ".join(EXPOSED) + " osc_noise_vco", body)
    if count != 1:
        raise NoiseBenchError(f"pll_osc holds {count} instances of pll_vco, one expected")
    osc_lines = [f".subckt osc_noise_osc {' '.join(osc_ports + list(EXPOSED))}", body.rstrip(), ".ends osc_noise_osc"]
    return "\n".join(vco_lines + osc_lines) + "\n"


def base(here, band, vctrl):
    """pll_osc with its bias and loads, band bits through 1 kohm and vctrl loaded as in pll_core."""
    vdd = here["vdd"]
    if not 0 <= band < vco.BANDS or not 0 < vctrl < vdd:
        raise NoiseBenchError(f"no lock point at band {band}, vctrl {vctrl} V")
    lines = [spice.header(), spice.netlist(vco.CELLS + vco.LOAD_CELLS), spice.include(*vco.INCLUDES),
             probe_cells(_cell_text("pll_vco"), (spice.ROOT / "spice/pll_osc.spice").read_text()),
             f"vsupply vdd 0 {vdd}", vco.bias()]
    for bit in range(5):
        lines += [f"vband{bit} drive{bit} 0 {vdd * ((band >> bit) & 1):.4f}", f"rband{bit} drive{bit} band{bit} 1k"]
    lines += [vco.control(f"{vctrl:.5f}", vdd),
              f"xosc vdd 0 ib_osc vctrl outp outn band4 band3 band2 band1 band0 {' '.join(EXPOSED)} osc_noise_osc",
              vco.loads()]
    return lines


def transient(here, band, vctrl, stop, step, extra=(), initial=(), vectors=("v(outp)", "v(outn)", "v(tail)")):
    """A deck that starts the tank off balance and writes the named vectors at every step to wave.dat."""
    vdd = here["vdd"]
    conditions = [f"v(outp)={0.55 * vdd:.3f}", f"v(outn)={0.25 * vdd:.3f}", *initial]
    lines = ["* pll_osc phase noise transient", *base(here, band, vctrl), *extra,
             # Start the tank off balance, because a symmetric tank sits at its metastable point.
             f".ic {' '.join(conditions)}",
             ".option method=trap",
             f".save {' '.join(vectors)}",
             f".tran {step:.4e} {stop:.5e} 0 {step:.4e}",
             ".control", "run", "set wr_vecnames", f"wrdata wave.dat {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(deck, name, vectors=("v(outp)", "v(outn)", "v(tail)")):
    folder = spice.workdir(f"osc_noise_{name}")
    spice.run(deck, folder, name)
    try:
        return measure.read_wrdata(folder / "wave.dat", list(vectors))
    except measure.MeasureError as error:
        raise NoiseBenchError(f"{name}: {error}") from None


# TIMING
def edges(time, outp, outn):
    """Rising and falling differential zero crossings, interpolated."""
    difference = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    return measure.crossings(time, difference, 0.0, True), measure.crossings(time, difference, 0.0, False)


def period(rising, start, stop):
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size < 3:
        raise NoiseBenchError(f"{inside.size} rising crossings between {start:.4e} and {stop:.4e} s")
    return (inside[-1] - inside[0]) / (inside.size - 1)


def cycles_needed(nodes=KICKED, kicks=KICKS, spacing=SPACING, gap=GAP):
    return len(nodes) * (kicks * spacing + gap) + 2


def plan_kicks(last, length, nodes=KICKED, kicks=KICKS, spacing=SPACING, gap=GAP):
    """(node, time) of every kick, counted in cycles of `length` from the rising crossing at `last`: node by
    node, kick j at (j + 1/2)/kicks of its cycle, one every `spacing` cycles. Kicks go in order of phase,
    because the little that a kick still owes at the next one then lands on a neighbouring phase."""
    plan = []
    for index in range(len(nodes) * kicks):
        node, j = nodes[index // kicks], index % kicks
        cycle = 1 + index * spacing + (index // kicks) * gap
        plan.append((node, last + (cycle + (j + 0.5) / kicks) * length))
    return plan


def kick_sources(plan, charges, width=KICK_WIDTH):
    """Triangular current pulses of the given charge into each kicked node."""
    lines = []
    for node in dict.fromkeys(node for node, _ in plan):
        peak = 2 * charges[node] / width
        points = ["0 0"]
        for each, moment in plan:
            if each == node:
                points += [f"{moment - width / 2:.6e} 0", f"{moment:.6e} {peak:.6e}", f"{moment + width / 2:.6e} 0"]
        lines.append(f"ikick_{node} 0 {node} pwl({' '.join(points)})")
    return lines


def shifts(reference, kicked, plan, settle=2):
    """Time shift of the kicked run against the reference caused by each kick, s (positive is late), and the
    phase of each kick, rad, from the rising crossing before it. Rising and falling crossings are matched by
    index; each kick's shift is the mean shift over the last `settle` cycles before the next kick, less that
    before its own."""
    (rising_ref, falling_ref), (rising, falling) = reference, kicked
    count = min(rising_ref.size, rising.size)
    if count < 4 or abs(count - max(rising_ref.size, rising.size)) > 1:
        raise NoiseBenchError(f"{rising_ref.size} reference and {rising.size} kicked rising crossings")
    late = np.abs(rising[:count] - rising_ref[:count])
    spacing = np.median(np.diff(rising_ref))
    if late.max() > 0.25 * spacing:
        raise NoiseBenchError(f"the kicked run slipped {late.max() * 1e12:.1f} ps against the reference")
    falls = min(falling_ref.size, falling.size)
    times = np.concatenate([rising_ref[:count], falling_ref[:falls]])
    delay = np.concatenate([rising[:count] - rising_ref[:count], falling[:falls] - falling_ref[:falls]])
    order = np.argsort(times)
    times, delay = times[order], delay[order]

    def level(moment):
        before = np.flatnonzero(times < moment - 2e-12)
        if before.size < 2 * settle:
            raise NoiseBenchError(f"no settled crossings before {moment:.4e} s")
        return float(np.mean(delay[before[-2 * settle:]]))

    moments = [moment for _, moment in plan]
    ends = moments[1:] + [times[-1] + 1e-12]
    if times[-1] - moments[-1] < 2 * spacing:
        raise NoiseBenchError("the runs end before the last kick has settled")
    result, phases = [], []
    for moment, end in zip(moments, ends):
        result.append(level(end) - level(moment))
        last = rising[rising < moment]
        if last.size < 2:
            raise NoiseBenchError(f"no cycle before the kick at {moment:.4e} s")
        phases.append(2 * math.pi * (moment - last[-1]) / (last[-1] - last[-2]))
    return np.array(result), np.array(phases)


# IMPULSE SENSITIVITY
def fourier(phases, values, harmonics):
    """Complex Fourier coefficients c_k, k = 0..harmonics, of a periodic function sampled at the phases, by least
    squares, so that f = sum over k of c_k exp(j k phi) with c_-k the conjugate of c_k."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or phases.size < 2 * harmonics + 1:
        raise NoiseBenchError(f"{values.size} samples cannot give {harmonics} harmonics")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(phases)):
        raise NoiseBenchError("a sample of the impulse sensitivity is not finite")
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    solution = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    coefficients = [complex(solution[0])]
    for k in range(1, harmonics + 1):
        coefficients.append(complex(solution[2 * k - 1], -solution[2 * k]) / 2)
    return np.array(coefficients)


def evaluate(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full(phases.shape, coefficients[0].real)
    for k in range(1, len(coefficients)):
        result += 2 * np.real(coefficients[k] * np.exp(1j * k * phases))
    return result


def sensitivity(delays, phases, charge, frequency):
    """Phase per charge, rad/C, at each kick: a late edge is a phase delay."""
    return -2 * math.pi * frequency * np.asarray(delays, dtype=float) / charge


# NOISE AT THE BIAS POINTS
def bias_points(time, wave, rising, count=BIAS_POINTS):
    """Voltages of outp, outn and tail at count phases of the last whole cycle."""
    if rising.size < 2:
        raise NoiseBenchError("no whole cycle to take the bias points from")
    begin, end = rising[-2], rising[-1]
    phases = 2 * math.pi * np.arange(count) / count
    moments = begin + phases / (2 * math.pi) * (end - begin)
    return phases, {node: np.interp(moments, time, wave[f"v({node})"]) for node in ("outp", "outn", "tail")}


def noise_deck(here, band, vctrl, held, weights, gains, frequency):
    """.noise at every bias point: the current into each held node read by a CCVS of 1 ohm, the same currents
    weighted by the phase sensitivities, and the frequency deviation from the varactor gates."""
    lines = ["* pll_osc noise at the cycle's bias points", *base(here, band, vctrl),
             f"vholdp outp 0 dc {held['outp'][0]:.6f}", f"vholdn outn 0 dc {held['outn'][0]:.6f}",
             f"vholdt tail 0 dc {held['tail'][0]:.6f} ac 1",
             # CCVS and VCVS are noiseless, so they read the currents without adding their own
             "hp yp 0 vholdp 1", "hn yn 0 vholdn 1", "ht yt 0 vholdt 1",
             "hcp yc c1 vholdp 1", "hcn c1 c2 vholdn 1", "hct c2 0 vholdt 1"]
    previous = "fm"
    for index, tap in enumerate(TAPS, 1):
        for side in "pn":
            following = "0" if (index, side) == (len(TAPS), "n") else f"fm{index}{side}"
            lines.append(f"efm{index}{side} {previous} {following} g{index}{side} 0 {gains[tap] / 2:.6e}")
            previous = following
    low = "dec 4 1k 100meg 1"
    harmonics = f"lin {HARMONICS} {frequency:.6e} {HARMONICS * frequency:.6e} 1"
    control = [".control", "set filetype=ascii"]
    plots = 0

    def noise(output, sweep, name):
        nonlocal plots
        plots += 2
        return [f"noise v({output}) vholdt {sweep}", f"setplot noise{plots - 1}", f"write {name}.raw all"]

    for point in range(len(held["outp"])):
        control += [f"alter vholdp dc = {held['outp'][point]:.6f}", f"alter vholdn dc = {held['outn'][point]:.6f}",
                    f"alter vholdt dc = {held['tail'][point]:.6f}",
                    f"alter hcp gain = {weights['outp'][point]:.6e}", f"alter hcn gain = {weights['outn'][point]:.6e}",
                    f"alter hct gain = {weights['tail'][point]:.6e}"]
        for node, output in (("outp", "yp"), ("outn", "yn"), ("tail", "yt")):
            control += noise(output, low, f"{node}_low_{point:02d}")
            control += noise(output, harmonics, f"{node}_harm_{point:02d}")
        control += noise("yc", low, f"weighted_low_{point:02d}")
        if point == 0:
            control += noise("fm", low, "fm_low")
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def read_raw(path):
    """Scale and vectors of the first plot of an ascii rawfile, by name. Vectors that repeat a name are summed in
    power, as ngspice names two of PSP's flicker sources alike."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseBenchError(f"cannot read {path}: {error.strerror or error}") from None
    head, separator, body = text.partition("Values:\n")
    counts = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", head)
    if not separator or not counts or "Variables:\n" not in head:
        raise NoiseBenchError(f"{path} is not an ascii rawfile")
    variables, points = int(counts[1]), int(counts[2])
    names = [line.split("\t")[2] for line in head.split("Variables:\n", 1)[1].splitlines() if line.startswith("\t")]
    tokens = body.split()
    if len(names) != variables or points < 1 or len(tokens) != points * (variables + 1):
        raise NoiseBenchError(f"{path} holds {len(tokens)} numbers for {variables} variables at {points} points")
    try:
        table = np.array(tokens, dtype=float).reshape(points, variables + 1)[:, 1:]
    except ValueError:
        raise NoiseBenchError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseBenchError(f"{path} holds a value that is not finite")
    vectors = {}
    for index, name in enumerate(names[1:], 1):
        vectors[name] = np.sqrt(vectors.get(name, 0) ** 2 + table[:, index] ** 2)
    return table[:, 0], vectors


def device_densities(vectors):
    """Power density of each device, V^2/Hz at the output, from the onoise_ vectors of a noise run: the vector of a
    device is one whose name no other vector extends by a '_' and source name."""
    names = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not names:
        raise NoiseBenchError("a noise run holds no device contributions")
    known = set(names)
    devices = {}
    for name in names:
        parts = name.split("_")
        if any("_".join(parts[:cut]) in known for cut in range(1, len(parts))):
            continue
        devices[device_path(name)] = devices.get(device_path(name), 0) + vectors["onoise_" + name] ** 2
    return devices


def device_path(name):
    """Instance path of a noise contribution: 'n.xosc.xvco.xmp1.nsg13_lv_pmos' is xosc.xvco.xmp1, 'r.xosc.xcoil.r1'
    is xosc.xcoil.r1."""
    parts = name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1 and parts[-1].startswith("n") and parts[-2].startswith("x"):
        parts = parts[:-1]
    return ".".join(parts)


def group_of(path):
    """Group of an oscillator device; None for the testbench's own sources and resistors, and for the blocks on
    vctrl, whose noise the loop's own sources carry."""
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    if "." not in path or path.split(".")[0] in vco.LOADS:
        return None
    raise NoiseBenchError(f"device {path} belongs to no group")


# OPERATING POINT
def operating_deck(here, band, vctrl, frequency=5e9):
    """Varactor taps at the operating point, and the tail's capacitance with the tank held at its middle."""
    middle = 0.4 * here["vdd"]
    lines = ["* pll_osc taps and tail capacitance", *base(here, band, vctrl),
             f"vholdp outp 0 dc {middle:.4f}", f"vholdn outn 0 dc {middle:.4f}", "itest 0 tail dc 0 ac 1",
             ".control", "op"]
    lines += [f'echo "{tap} = $&v({tap})"' for tap in TAPS]
    lines += [f"ac lin 1 {frequency:.4e} {frequency:.4e}",
              f"let ctail = imag(1/v(tail))/(2*pi*{frequency:.4e})", 'echo "c_tail = $&ctail"', ".endc", ".end", ""]
    return "\n".join(lines)


def coil_values(path=spice.ROOT / "build/spice/pll_coil.spice"):
    """L_s and R_s of one spiral, from the first inductor and resistor of the coil model."""
    path = Path(path)
    if not path.exists():
        raise NoiseBenchError(f"{path} is missing; run make coil")
    text = path.read_text()
    values = []
    for name, low, high in (("l1", 0.1e-9, 10e-9), ("r1", 0.01, 100.0)):
        found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(?:\S+\s+r=)?({spice.NUMBER})\s*$", text)
        if not found or not low < float(found[1]) < high:
            raise NoiseBenchError(f"{path} gives no {name}")
        values.append(float(found[1]))
    return tuple(values)


# COMPOSITION
def sign_pattern(weights, amplitudes, weighted):
    """Signs of a device's currents into outp, outn and tail (the first fixed positive), chosen so that the
    weighted sum of its per-node amplitudes best matches the weighted noise run at every bias point and offset."""
    best, error = None, None
    for pattern in ((1, 1, 1), (1, 1, -1), (1, -1, 1), (1, -1, -1)):
        total = sum(sign * weights[index][:, None] * amplitudes[index] for index, sign in enumerate(pattern))
        miss = float(np.sum((np.abs(total) - np.sqrt(weighted)) ** 2))
        if error is None or miss < error:
            best, error = pattern, miss
    return best


def phase_density(weights, low, harmonic, weighted, offsets_low, offsets=OFFSETS):
    """S_phi (rad^2/Hz) of one device from its current densities into each held node at each bias point.

    weights: (3, M) phase per charge of outp, outn and tail at the M bias points, rad/C.
    low: (3, M, F) A^2/Hz on the low grid offsets_low; harmonic: (3, M, H) at f0, 2 f0 ... H f0.
    weighted: (M, F) density of the weighted noise run, which fixes the signs.
    The effective sensitivity Y(phi, f) = sum over nodes of sign w(phi) sqrt(S(phi, f)) is taken as a noise
    modulated by the cycle. Its mean over the cycle carries the density at the offset itself, each harmonic k the
    density at k f0, and the harmonics above H the density at H f0."""
    weights = np.asarray(weights, dtype=float)
    low, harmonic = np.asarray(low, dtype=float), np.asarray(harmonic, dtype=float)
    points = weights.shape[1]
    if low.shape[:2] != weights.shape or harmonic.shape[:2] != weights.shape:
        raise NoiseBenchError("noise densities and sensitivities do not match in nodes or bias points")
    if np.any(low < 0) or np.any(harmonic < 0) or not np.all(np.isfinite(low)) or not np.all(np.isfinite(harmonic)):
        raise NoiseBenchError("a noise density is negative or not finite")
    pattern = sign_pattern(weights, np.sqrt(low), weighted)
    signed = np.array(pattern, dtype=float)[:, None]
    y_low = np.sum(signed[..., None] * weights[..., None] * np.sqrt(low), axis=0)           # (M, F)
    y_harm = np.sum(signed[..., None] * weights[..., None] * np.sqrt(harmonic), axis=0)     # (M, H)
    phases = 2 * np.pi * np.arange(points) / points
    count = harmonic.shape[2]
    rate_low = np.abs(np.mean(y_low, axis=0)) ** 2
    rate_high = 0.0
    for k in range(1, count + 1):
        rate_high += 2 * np.abs(np.mean(y_harm[:, k - 1] * np.exp(-1j * k * phases))) ** 2
    top = y_harm[:, count - 1]
    rest = np.mean(top ** 2) - np.abs(np.mean(top)) ** 2 \
        - sum(2 * np.abs(np.mean(top * np.exp(-1j * k * phases))) ** 2 for k in range(1, count + 1))
    rate = loglog(offsets_low, rate_low, offsets) + rate_high + max(rest, 0.0)
    return rate / (2 * np.pi * offsets) ** 2


def loglog(x, y, at):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if at[0] < x[0] * (1 - 1e-6) or at[-1] > x[-1] * (1 + 1e-6):
        raise NoiseBenchError(f"densities given from {x[0]:.3g} to {x[-1]:.3g} Hz, needed {at[0]:.3g} to {at[-1]:.3g}")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(at), np.log(x), np.log(np.maximum(y, floor))))


def dbc(density):
    """L in dBc/Hz from a one-sided S_phi."""
    return 10 * math.log10(density / 2)


def leeson(offset, frequency, quality, resistance, amplitude, temperature):
    """L (dBc/Hz) of a tank of parallel resistance `resistance` and differential amplitude `amplitude` with
    noiseless active devices (F = 1)."""
    power = amplitude ** 2 / (2 * resistance)
    kelvin = temperature + 273.15
    return 10 * math.log10(2 * BOLTZMANN * kelvin / power * (frequency / (2 * quality * offset)) ** 2)


# BENCH
def _cpu():
    """CPU seconds of this process and of the ngspice runs it waited for."""
    return sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def _noise_runs(folder, name, points):
    """Device densities of every bias point of one output and grid: (scale, {device: (M, F)})."""
    scale, table = None, {}
    for point in range(points):
        frequency, vectors = read_raw(folder / f"{name}_{point:02d}.raw")
        if scale is not None and (frequency.shape != scale.shape or not np.allclose(frequency, scale)):
            raise NoiseBenchError(f"{name}: the frequency grid changed between bias points")
        scale = frequency
        for device, density in device_densities(vectors).items():
            table.setdefault(device, np.zeros((points, frequency.size)))[point] = density
    return scale, table


def oscillator_noise(here, band, vctrl):
    """Free-running S_phi of pll_osc at the lock point (band, vctrl V), at the oscillator, on OFFSETS."""
    before = _cpu()

    # taps and tail capacitance
    found = spice.measures(spice.run(operating_deck(here, band, vctrl), spice.workdir("osc_noise_op"), "op"))
    missing = [name for name in (*TAPS, "c_tail") if name not in found]
    if missing or not 1e-15 < found["c_tail"] < 1e-11:
        raise NoiseBenchError(f"the operating point gave no {', '.join(missing) or 'tail capacitance'}")

    # frequency against each tap, the first run also sizing and timing the kicks
    window = START + FM_CYCLES * 0.25e-9
    tuned = {}
    for tap in TAPS:
        initial = (f"v({tap})={found[tap] + TAP_STEP:.5f}",)
        time, wave = simulate(transient(here, band, vctrl, window, STEP, initial=initial), f"fm_{tap}")
        rising, _ = edges(time, wave["v(outp)"], wave["v(outn)"])
        tuned[tap] = period(rising, START, window)
        if tap == TAPS[0]:
            length, last, settled = tuned[tap], rising[-1], time >= START
            amplitude = {node: float(np.ptp(wave[f"v({node})"][settled])) / 2 for node in KICKED}
            swing = float(np.ptp(wave["v(outp)"][settled] - wave["v(outn)"][settled])) / 2
    inductance, series = coil_values()
    capacitance = {"outp": 1 / ((2 * math.pi / length) ** 2 * inductance), "tail": found["c_tail"]}
    q_max = {node: capacitance[node] * amplitude[node] for node in KICKED}
    charges = {node: CHARGE_SHARE[node] * q_max[node] for node in KICKED}

    # Faint kicks in the reference run keep its time steps those of the kicked run.
    plan = plan_kicks(last, length)
    stop = last + (cycles_needed() + 1) * length
    faint = {node: FAINT * charge for node, charge in charges.items()}
    time, wave = simulate(transient(here, band, vctrl, stop, STEP, extra=kick_sources(plan, faint)), "reference")
    reference = edges(time, wave["v(outp)"], wave["v(outn)"])
    phases_bias, held = bias_points(time, wave, reference[0])
    frequency = 1 / period(reference[0], START, window)
    gains = {tap: (1 / tuned[tap] - frequency) / TAP_STEP for tap in TAPS}
    frequency = 1 / period(reference[0], reference[0][-KICKS], reference[0][-1])
    time, wave = simulate(transient(here, band, vctrl, stop, STEP, extra=kick_sources(plan, charges)), "kicked")
    kicked = edges(time, wave["v(outp)"], wave["v(outn)"])
    delays, phases = shifts(reference, kicked, plan)

    # impulse sensitivity in rad/C, outn being outp half a cycle on
    isf = {}
    for node in KICKED:
        chosen = np.array([each == node for each, _ in plan])
        values = sensitivity(delays[chosen] / (1 - FAINT), phases[chosen], charges[node], frequency)
        isf[node] = fourier(phases[chosen], values, harmonics=(KICKS - 1) // 2)
    weights = np.array([evaluate(isf["outp"], phases_bias), evaluate(isf["outp"], phases_bias - math.pi),
                        evaluate(isf["tail"], phases_bias)])

    # noise at the bias points
    folder = spice.workdir("osc_noise_noise")
    deck = noise_deck(here, band, vctrl, held, dict(zip(("outp", "outn", "tail"), weights)), gains, frequency)
    spice.run(deck, folder, "noise")
    low, harmonic = {}, {}
    for node in ("outp", "outn", "tail"):
        offsets_low, low[node] = _noise_runs(folder, f"{node}_low", BIAS_POINTS)
        offsets_harm, harmonic[node] = _noise_runs(folder, f"{node}_harm", BIAS_POINTS)
    _, weighted = _noise_runs(folder, "weighted_low", BIAS_POINTS)
    expected = frequency * np.arange(1, HARMONICS + 1)
    if offsets_harm.size != HARMONICS or not np.allclose(offsets_harm, expected, rtol=1e-6):
        raise NoiseBenchError("the harmonic noise runs are not at the harmonics")
    offsets_fm, vectors_fm = read_raw(folder / "fm_low.raw")
    fm = device_densities(vectors_fm)

    devices = sorted(set().union(*(low[node] for node in low)) | set(fm))
    groups = {}
    for device in devices:
        group = group_of(device)
        if group is None:
            continue
        shape_low = (BIAS_POINTS, offsets_low.size)
        stack_low = np.array([low[node].get(device, np.zeros(shape_low)) for node in ("outp", "outn", "tail")])
        stack_harm = np.array([harmonic[node].get(device, np.zeros((BIAS_POINTS, HARMONICS)))
                               for node in ("outp", "outn", "tail")])
        density = phase_density(weights, stack_low, stack_harm, weighted.get(device, np.zeros(shape_low)),
                                offsets_low)
        if device in fm:
            density = density + loglog(offsets_fm, fm[device], OFFSETS) / OFFSETS ** 2
        groups[group] = groups.get(group, 0) + density
    for name, _ in GROUPS:
        if name not in groups:
            raise NoiseBenchError(f"no device of group {name} gave noise")
    sources = {"oscillator": sum(density for name, density in groups.items() if name != "bias"),
               "bias": groups["bias"]}

    # figures
    def at(density, offset):
        return float(loglog(OFFSETS, density, np.array([offset]))[0])

    total = sources["oscillator"] + sources["bias"]
    figures = {"osc_f0_ghz": frequency / 1e9, "osc_swing_diff_v": swing}
    for node in KICKED:
        gamma = isf[node] * q_max[node]
        figures[f"osc_gamma_rms_{node}"] = math.sqrt(abs(gamma[0]) ** 2 + 2 * np.sum(np.abs(gamma[1:]) ** 2))
        figures[f"osc_gamma_dc_{node}"] = gamma[0].real
        figures[f"osc_q_max_{node}_fc"] = q_max[node] * 1e15
        figures[f"osc_dc_{node}_khz_per_ua"] = isf[node][0].real / (2 * math.pi) * 1e-9
    for tap in TAPS:
        figures[f"osc_kfm_{tap}_mhz_per_v"] = gains[tap] / 1e6
    for offset, label in ((1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz")):
        figures[f"osc_pn_{label}_dbc_hz"] = dbc(at(total, offset))
    for name, density in {**sources, **groups}.items():
        figures[f"osc_pn_1mhz_{name}_dbc_hz"] = dbc(at(density, 1e6))
    quality = 2 * math.pi * frequency * inductance / series
    resistance = quality * 2 * math.pi * frequency * 2 * inductance
    figures["osc_coil_q"] = quality
    figures["osc_leeson_coil_1mhz_dbc_hz"] = leeson(1e6, frequency, quality, resistance, swing, here["temp"])
    inside = (OFFSETS >= 2e6) & (OFFSETS <= 20e6)
    for name, density in (("", total), ("_oscillator", sources["oscillator"]), ("_bias", sources["bias"])):
        figures[f"osc_jitter_2_20mhz{name}_fs"] = math.sqrt(np.trapezoid(density[inside], OFFSETS[inside])) \
            / (2 * math.pi * frequency) * 1e15
    figures["osc_noise_cpu_s"] = _cpu() - before
    runs = {"plan": plan, "charges": charges, "stop": stop, "delays": delays, "phases": phases, "isf": isf,
            "q_max": q_max, "reference": reference}
    return {"offset_hz": OFFSETS.copy(), "f0_hz": frequency, "sources": sources, "figures": figures,
            "groups": groups, "runs": runs}


# DESIGN CHECKS
def check(here, band, vctrl, result, current=20e-6):
    """Three checks of the impulse sensitivity, run on request: a DC current into the tail and into outp against
    Gamma_dc, the kicks at twice their charge, and outn kicked at the times of outp's kicks."""
    runs, frequency = result["runs"], result["f0_hz"]
    figures = {}

    stop = START + 4e-9
    measured = {}
    for node in (None, *KICKED):
        extra = [] if node is None else [f"idc 0 {node} dc {current:.4e}"]
        time, wave = simulate(transient(here, band, vctrl, stop, STEP, extra=extra), f"dc_{node or 'none'}")
        rising, _ = edges(time, wave["v(outp)"], wave["v(outn)"])
        measured[node] = 1 / period(rising, START + 1e-9, stop)
    for node in KICKED:
        figures[f"osc_check_dc_{node}_khz_per_ua"] = (measured[node] - measured[None]) / current * 1e-9
        figures[f"osc_check_isf_{node}_khz_per_ua"] = runs["isf"][node][0].real / (2 * math.pi) * 1e-9

    reference = runs["reference"]
    time, wave = simulate(transient(here, band, vctrl, runs["stop"], STEP, extra=kick_sources(
        runs["plan"], {node: 2 * charge for node, charge in runs["charges"].items()})), "double")
    doubled, _ = shifts(reference, edges(time, wave["v(outp)"], wave["v(outn)"]), runs["plan"])
    for node in KICKED:
        chosen = np.array([each == node for each, _ in runs["plan"]])
        single = runs["delays"][chosen]
        departure = np.max(np.abs(doubled[chosen] / 2 - single))
        figures[f"osc_check_double_{node}"] = float(departure / np.max(np.abs(single)))

    plan = [("outn" if node == "outp" else node, moment) for node, moment in runs["plan"]]
    charges = {"outn" if node == "outp" else node: charge for node, charge in runs["charges"].items()}
    time, wave = simulate(transient(here, band, vctrl, runs["stop"], STEP, extra=kick_sources(plan, charges)), "outn")
    delays, phases = shifts(reference, edges(time, wave["v(outp)"], wave["v(outn)"]), plan)
    chosen = np.array([node == "outn" for node, _ in plan])
    values = sensitivity(delays[chosen] / (1 - FAINT), phases[chosen], charges["outn"], frequency)
    grid = 2 * np.pi * np.arange(64) / 64
    outn = evaluate(fourier(phases[chosen], values, harmonics=(KICKS - 1) // 2), grid)
    shifted = evaluate(runs["isf"]["outp"], grid - math.pi)
    figures["osc_check_outn_rms_error"] = float(np.sqrt(np.mean((outn - shifted) ** 2) / np.mean(shifted ** 2)))
    figures["osc_check_outn_gamma_dc"] = float(np.mean(outn)) * runs["q_max"]["outp"]
    return figures


def lock_point():
    """Band and vctrl of the model at tt where its log is at hand, else band 16 at 0.6 V."""
    log = spice.ROOT / "build/signoff/pll/spec/model/tt/command.log"
    if log.exists():
        found = spice.measures(log.read_text())
        if "band" in found and "vctrl_lock" in found:
            return int(found["band"]), found["vctrl_lock"]
    return 16, 0.6


def main():
    try:
        here = spice.corner()
        band, vctrl = lock_point()
        result = oscillator_noise(here, band, vctrl)
        figures = dict(result["figures"])
        if "--check" in sys.argv[1:]:
            before = _cpu()
            figures |= check(here, band, vctrl, result)
            figures["osc_check_cpu_s"] = _cpu() - before
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"osc_noise: {error}")
    print(f"osc_band = {band}")
    print(f"osc_vctrl_v = {vctrl:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
