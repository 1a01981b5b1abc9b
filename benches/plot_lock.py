"""Lock transient plot from a settling run folder, or the run against the loop model's step response."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
from model import measure  # noqa: E402


def errors(folder, model=False):
    """Columns of the run's phase_error.csv: time, error and, where asked, the model's error."""
    path = folder / "phase_error.csv"
    try:
        header = path.read_text().splitlines()[0].split(",")
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, IndexError, ValueError) as error:
        raise measure.MeasureError(f"{path} cannot be read: {error}") from None
    wanted = ["time_s", "error_s"] + (["model_s"] if model else [])
    if header[:len(wanted)] != wanted or table.shape[1] < len(wanted) or table.shape[0] < 2:
        raise measure.MeasureError(f"{path} holds {header} over {table.shape[0]} rows, {wanted} needed")
    if not np.isfinite(table[:, :len(wanted)]).all():
        raise measure.MeasureError(f"{path} holds a value that is not finite")
    return table


def transient(folder, out, title):
    table = errors(folder)
    t, wave = measure.read_wrdata(folder / "loop.dat", loop.WAVES)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    upper.plot(table[:, 0] * 1e6, table[:, 1] * 1e12, ".-", markersize=3)
    upper.axhline(100, color="grey", linestyle=":")
    upper.axhline(-100, color="grey", linestyle=":")
    upper.set_ylabel("phase error (ps)")
    step = max(1, len(t) // 4000)
    lower.plot(t[::step] * 1e6, wave["v(xcore.vctrl)"][::step])
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    if title:
        upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def comparison(folder, out, title):
    table = errors(folder, model=True)
    cycles = np.arange(len(table))
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(cycles, table[:, 1] * 1e12, ".", markersize=3, label="transistors")
    axes.plot(cycles, table[:, 2] * 1e12, "-", linewidth=1, label="model")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (ps)")
    axes.legend(fontsize=8)
    if title:
        axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the loop_settle folder of a loop bench run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--title", default="")
    parser.add_argument("--compare", action="store_true", help="the run's phase error against the model's")
    args = parser.parse_args()
    (comparison if args.compare else transient)(args.folder, args.out, args.title)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"plot_lock: {error}")
