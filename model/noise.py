import math

import numpy as np
from scipy.integrate import trapezoid

from model import loop as phase_loop

OUTPUT_DIVIDE = 2            # clk_out is the oscillator over 2
BAND = (10e3, 20e6)          # Hz, integration band at clk_out
REFERENCE_FLOOR = -150.0     # dBc/Hz at 156.25 MHz, assumed for the reference source
GRID_POINTS = 2001


class NoiseError(ValueError):
    pass


def grid(low=1e3, high=1e8, points=101):
    return np.logspace(math.log10(low), math.log10(high), points)


def _spectrum(name, offsets, values):
    offsets, values = np.asarray(offsets, dtype=float), np.asarray(values, dtype=float)
    if offsets.ndim != 1 or offsets.shape != values.shape or offsets.size < 2:
        raise NoiseError(f"{name}: {values.shape} values against {offsets.shape} offsets")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise NoiseError(f"{name}: a density is negative or not finite")
    if not np.all(np.isfinite(offsets)) or np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise NoiseError(f"{name}: offsets must be positive and increasing")
    return offsets, values


def _on(offsets, values, frequency, name):
    """Density at frequency, straight in log-log between the points given, with no extrapolation."""
    if frequency[0] < offsets[0] * (1 - 1e-9) or frequency[-1] > offsets[-1] * (1 + 1e-9):
        raise NoiseError(f"{name}: given from {offsets[0]:.3g} to {offsets[-1]:.3g} Hz, needed "
                         f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(frequency), np.log(offsets), np.log(np.maximum(values, floor))))


# TRANSFERS
def transfers(loop, frequency):
    """|N G/(1+G)|^2 from the detector's phase to the oscillator's, |1/(1+G)|^2 for the oscillator's own phase,
    and |2 pi K_vco / s / (1+G)|^2 from vctrl, each at the oscillator."""
    gain = phase_loop.open_loop(loop, frequency)
    low = np.abs(loop.divide * gain / (1 + gain)) ** 2
    high = np.abs(1 / (1 + gain)) ** 2
    control = (loop.kvco / np.asarray(frequency, dtype=float)) ** 2 * high
    return {"detector": low, "oscillator": high, "control": control}


# SOURCES IN PHASE
def reference_phase(floor_dbc=REFERENCE_FLOOR):
    """One-sided S_phi of a flat L floor, rad^2/Hz."""
    return 2 * 10 ** (floor_dbc / 10)


def pump_phase(current_a2_hz, loop):
    """Pump current noise referred to the detector's phase: i = kd I_cp phi / 2 pi."""
    return np.asarray(current_a2_hz, dtype=float) * (2 * math.pi / (loop.kd * loop.icp)) ** 2


def timing_phase(timing_s2_hz, rate):
    return np.asarray(timing_s2_hz, dtype=float) * (2 * math.pi * rate) ** 2


def at_output(loop, frequency, sources):
    """One-sided S_phi at clk_out, rad^2/Hz, of each source. A source is (entry, offsets, density), with the
    density in rad^2/Hz of reference phase at the detector, V^2/Hz on vctrl, or rad^2/Hz at the oscillator or
    at clk_out."""
    shapes = transfers(loop, frequency)
    result = {}
    for name, (entry, offsets, density) in sources.items():
        offsets, density = _spectrum(name, offsets, density)
        values = _on(offsets, density, frequency, name)
        if entry == "output":
            result[name] = values
        elif entry in shapes:
            result[name] = values * shapes[entry] / OUTPUT_DIVIDE ** 2
        else:
            raise NoiseError(f"{name}: unknown entry {entry!r}")
    return result


# INTEGRATION
def integrated(frequency, density, band=BAND):
    """rms phase in rad from a one-sided S_phi over the band."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2 or frequency[inside][0] > band[0] * 1.001 or frequency[inside][-1] < band[1] * 0.999:
        raise NoiseError(f"the grid does not cover {band[0]:.3g} to {band[1]:.3g} Hz")
    return math.sqrt(trapezoid(np.asarray(density, dtype=float)[inside], frequency[inside]))


def jitter(loop, sources, band=BAND, points=GRID_POINTS):
    """rms jitter at clk_out in s, in all and by source, with each source's S_phi at clk_out on the grid."""
    frequency = grid(band[0], band[1], points)
    shaped = at_output(loop, frequency, sources)
    rate = loop.f_lock / OUTPUT_DIVIDE
    each = {name: integrated(frequency, density, band) / (2 * math.pi * rate) for name, density in shaped.items()}
    total = math.sqrt(sum(value ** 2 for value in each.values()))
    return total, each, frequency, shaped


# PLOT
LABELS = {"reference": "reference (-150 dBc/Hz assumed)", "detector": "detector and feedback dividers",
          "pump": "pump", "bias": "bias, through the pump", "filter": "loop filter (R1)",
          "oscillator": "oscillator", "bias_oscillator": "bias, through the oscillator tail",
          "output": "output divider and buffer"}


def plot(frequency, shaped, each, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, density in sorted(shaped.items(), key=lambda item: -each[item[0]]):
        label = f"{LABELS.get(name, name)}, {each[name] * 1e15:.0f} fs"
        axes.semilogx(frequency, 10 * np.log10(np.maximum(density, 1e-30) / 2), label=label, linewidth=1)
    total = sum(shaped.values())
    jitter_s = math.sqrt(sum(value ** 2 for value in each.values()))
    axes.semilogx(frequency, 10 * np.log10(total / 2), "k", linewidth=2, label=f"sum, {jitter_s * 1e15:.0f} fs rms")
    axes.set_xlabel("offset from 2.5 GHz (Hz)")
    axes.set_ylabel("L at clk_out (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {corner}, estimate from .noise and the ISF", fontsize=10)
    axes.set_ylim(bottom=max(-180, 10 * np.log10(total.min() / 2) - 40))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
