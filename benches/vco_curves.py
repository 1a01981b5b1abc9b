"""Tuning curves of pll_osc at typical: every band over vctrl 0.2 to 1.0 V, in one transient."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import spice
import vco

BANDS = list(range(vco.BANDS))
LABELLED = (0, 8, 16, 24, 31)
LOW, HIGH = 0.2, 1.0
START = 8e-9
SETTLE = 5e-9
RAMP = 60e-9           # the varactor gate bias trails a ramp this slow by about 10 mV
CYCLES = 8             # cycles averaged into one point of a curve
PLOT = spice.ROOT / "doc/plots/vco_tuning.png"


def segments():
    """(band, band switch time, ramp start, ramp end, vctrl at start, vctrl at end), sweeping up and down in turn."""
    result = []
    time = 0.0
    for index, band in enumerate(BANDS):
        first, last = (LOW, HIGH) if index % 2 == 0 else (HIGH, LOW)
        begin = time + (START if index == 0 else SETTLE)
        result.append((band, time, begin, begin + RAMP, first, last))
        time = begin + RAMP
    return result


def deck(here):
    vdd = here["vdd"]
    plan = segments()
    band_points = [(switch, band) for band, switch, _, _, _, _ in plan]
    control = [(0.0, plan[0][4])]
    for _, _, begin, end, first, last in plan:
        control += [(begin, first), (end, last)]
    lines = []
    for bit in range(5):
        points = [(time, vdd * ((band >> bit) & 1)) for time, band in band_points]
        lines.append(f"vband{bit} drive{bit} 0 {vco.pwl(points)}")
        lines.append(f"rband{bit} drive{bit} band{bit} 1k")
    ramp = " ".join(f"{time:.4e} {value:.4f}" for time, value in control)
    lines.append(vco.control(f"pwl({ramp})", vdd))
    stop = plan[-1][3]
    text = "\n".join([
        *vco.head("pll_osc tuning curves"),
        "\n".join(lines),
        "xosc vdd 0 ib_osc vctrl outp outn band4 band3 band2 band1 band0 pll_osc",
        vco.loads(),
        f".ic v(outp)={0.55 * vdd:.3f} v(outn)={0.25 * vdd:.3f}",
        ".option method=trap",
        ".save v(outp) v(outn) v(vctrl)",
        f".tran {vco.STEP:.3e} {stop:.4e} 0 {vco.STEP:.3e}",
        ".control",
        "run",
        "wrdata curves.txt v(outp) v(outn) v(vctrl)",
        ".endc",
        ".end",
        "",
    ])
    return text, plan


def curves(data, plan):
    """Frequency against vctrl for each band, one point per CYCLES cycles inside each ramp."""
    time, difference, control = data[:, 0], data[:, 1] - data[:, 3], data[:, 5]
    rising = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
    crossings = time[rising] - difference[rising] * (time[rising + 1] - time[rising]) / (
        difference[rising + 1] - difference[rising])
    result = {}
    for band, _, begin, end, _, _ in plan:
        edges = crossings[(crossings > begin) & (crossings < end)]
        if len(edges) < 2 * CYCLES:
            raise spice.SimulationError(f"band {band} shows {len(edges)} cycles in its ramp")
        edges = edges[: len(edges) - (len(edges) - 1) % CYCLES]
        starts, stops = edges[:-CYCLES:CYCLES], edges[CYCLES::CYCLES]
        frequency = CYCLES / (stops - starts) / 1e9
        level = np.array([control[(time >= a) & (time <= b)].mean() for a, b in zip(starts, stops)])
        order = np.argsort(level)
        result[band] = (level[order], frequency[order])
    return result


def plot(result, vdd):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    middle = vdd / 2
    axes.axvspan(middle - vco.WINDOW, middle + vco.WINDOW, color="0.9", label="lock window")
    colours = plt.get_cmap("viridis")
    for band, (level, frequency) in result.items():
        label = f"band {band}" if band in LABELLED else None
        axes.plot(level, frequency, lw=0.9, color=colours(band / (vco.BANDS - 1)), label=label)
    axes.axhspan(4.9, 5.1, color="tab:green", alpha=0.12)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("pll_osc tuning at typical (schematic blocks, extracted bank)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=100)


def main():
    try:
        here = spice.corner()
        text, plan = deck(here)
        folder = spice.workdir("vco_curves")
        spice.run(text, folder, "vco_curves")
        result = curves(np.loadtxt(Path(folder) / "curves.txt"), plan)
    except (spice.SimulationError, OSError) as error:
        sys.exit(str(error))
    plot(result, here["vdd"])
    middle = here["vdd"] / 2
    for band, (level, frequency) in result.items():
        gain = np.polyfit(level[abs(level - middle) <= vco.WINDOW], frequency[abs(level - middle) <= vco.WINDOW], 1)[0]
        print(f"kvco_b{band:02d}_mhz_per_v = {gain * 1e3:.1f}")


if __name__ == "__main__":
    main()
