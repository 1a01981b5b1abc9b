"""Lock transient plot from a settling run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the loop_settle folder of a loop bench run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    table = np.loadtxt(args.folder / "phase_error.csv", delimiter=",", skiprows=1, ndmin=2)
    t, wave = measure.read_wrdata(args.folder / "loop.dat", ["v(ref_in)", "v(xcore.fb)", "osc", "q", "icore",
                                                             "v(xcore.vctrl)", "v(xcore.xlf.c1)"])
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    upper.plot(table[:, 0] * 1e6, table[:, 1] * 1e12, ".-", markersize=3)
    upper.axhline(100, color="grey", linestyle=":")
    upper.axhline(-100, color="grey", linestyle=":")
    upper.set_ylabel("phase error (ps)")
    step = max(1, len(t) // 4000)
    lower.plot(t[::step] * 1e6, wave["v(xcore.vctrl)"][::step])
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    if args.title:
        upper.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
