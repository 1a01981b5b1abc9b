"""Static phase error of the detector and pump at code 0, split into dump buffer, switch charge and UP/DN mismatch."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pfdcp  # noqa: E402
import spice  # noqa: E402
from model import measure  # noqa: E402

# The slow corner's process and passives at -40 C and 1.14 V is where static_phase_cold is judged.
CASES = {
    "tt": {},
    "slow_cold": {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "-40", "SIGNOFF_RES": "wcs",
                  "SIGNOFF_CAP": "wcs", "SIGNOFF_HBT": "typ"},
}
CODE = 0
HOLD = 8
BUFFER_DEVICES = ["XM54", "XM55", "XM56", "XM57", "XM58", "XM60", "XM61", "XM62", "XM63", "XM64", "XM65", "XM66",
                  "XM67", "XM68", "XM69", "XM70", "XM71", "XM72", "XM73", "XM74", "XC12", "XR1"]


def ideal_buffer(text):
    """pll_cp with its dump buffer replaced by a voltage source that holds dump exactly at out."""
    body = re.search(r"(?ms)^\.subckt pll_cp .*?^\.ends", text)
    if body is None:
        raise spice.SimulationError("no subcircuit pll_cp in the netlist")
    lines = body.group(0).splitlines()
    names = {line.split()[0] for line in lines[1:-1] if line.strip() and not line.startswith("*")}
    missing = [name for name in BUFFER_DEVICES if name not in names]
    if missing:
        raise spice.SimulationError(f"pll_cp has no {', '.join(missing)}; the buffer's device list is out of date")
    kept = [line for line in lines if not line.strip() or line.split()[0] not in BUFFER_DEVICES]
    kept.insert(-1, "Eideal dump vss out vss 1")
    return text[:body.start()] + "\n".join(kept) + text[body.end():]


def netlist_file(folder, ideal):
    """The leaf cells that pfdcp's charge deck uses, in one file, with the ideal buffer if asked."""
    parts = []
    for cell in pfdcp.CELLS:
        path = spice.ROOT / f"build/cells/{cell}.spice"
        if not path.exists():
            raise spice.SimulationError(f"{path} is missing; run make netlists")
        text = path.read_text()
        parts.append(ideal_buffer(text) if ideal and cell == "pll_cp" else text)
    path = folder / ("cells_ideal.spice" if ideal else "cells.spice")
    path.write_text("\n".join(parts))
    return path


def charge_at_zero(here, level, ideal, current):
    """Net charge per reference cycle into the filter at code 0 with the reference and feedback aligned (C), and
    the UP/DN overlap (s). The measured offset's charge at I_cp is taken out."""
    folder = spice.workdir(f"cp_terms_{'ideal' if ideal else 'pump'}_v{level * 1000:04.0f}")
    os.environ["SIGNOFF_NETLIST"] = str(netlist_file(folder, ideal).resolve())
    try:
        text, _, _ = pfdcp.transient_deck(here, CODE, level, [0.0], pfdcp._skew(here), HOLD)
        spice.run(text, folder, "charge")
    finally:
        del os.environ["SIGNOFF_NETLIST"]
    names = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vfilter)", "v(out)", "v(xcp.vcp)", "v(xcp.vcn)"]
    time, wave = measure.read_wrdata(folder / "charge.dat", names)
    (step,) = pfdcp.analyse(time, wave, here["vdd"], [0.0], HOLD)
    first, second = pfdcp.latest_agreeing(step["series"], current)
    if abs(second - first) > pfdcp.tolerance(first, second, current):
        raise measure.MeasureError(f"{level:.3f} V: windows give {first:.4e} and {second:.4e} C after {HOLD} cycles")
    return (first + second) / 2 - current * step["offset"], step["overlap"]


def split(pump, ideal, up, down, overlap):
    """Static error (s) by term from the net charge at zero offset with the pump's own buffer and with an ideal
    one (C), the DC currents (A) and the overlap (s). A net charge Q moves the lock point by -Q / I_cp."""
    values = [measure._scalar(name, value) for name, value in
              (("pump charge", pump), ("ideal charge", ideal), ("I_up", up), ("I_dn", down), ("overlap", overlap))]
    pump, ideal, up, down, overlap = values
    if not up > 0 or not down > 0 or not overlap > 0:
        raise measure.MeasureError(f"I_up {up:.3e} A, I_dn {down:.3e} A and overlap {overlap:.3e} s must be positive")
    current = (up + down) / 2
    mismatch = (up - down) * overlap
    charges = {"buffer": pump - ideal, "switch": ideal - mismatch, "mismatch": mismatch, "total": pump}
    return {term: -charge / current for term, charge in charges.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case", choices=sorted(CASES))
    args = parser.parse_args()
    os.environ.update(CASES[args.case])
    os.environ["SIGNOFF_CORNER"] = "tt" if args.case == "tt" else args.case
    try:
        here = spice.corner()
        levels = pfdcp.window_levels(here["vdd"])
        currents = pfdcp.pump_currents(here, [CODE], levels)
        for name, level in zip(("low", "mid", "high"), levels):
            up, down = currents[CODE, level]
            current = (up + down) / 2
            pump, overlap = charge_at_zero(here, level, False, current)
            ideal, _ = charge_at_zero(here, level, True, current)
            for term, error in split(pump, ideal, up, down, overlap).items():
                print(f"{term}_{name}_ps = {error * 1e12:.2f}")
            print(f"icp_{name}_ua = {current * 1e6:.3f}")
            print(f"mismatch_{name}_pct = {100 * (up - down) / current:.3f}")
            print(f"overlap_{name}_ps = {overlap * 1e12:.1f}")
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"cp_terms: {error}")


if __name__ == "__main__":
    main()
