"""Oscillator plant that closes the logic bench's loops: band table, forced levels, counts and the locked control voltage."""

import csv
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

LOGIC_CLOCK_HZ = 78.125e6
DIVIDE = 64                  # f_vco to cnt_clk
TARGET_HZ = 5.0e9
BANDS = 32
REACH = 0.4                  # V either side of V_mid that the closed loop can reach before it rails
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TableError(ValueError):
    pass


@dataclass
class Table:
    corner: str
    v_lo: float
    v_mid: float
    v_hi: float
    lines: dict = field(default_factory=dict)    # band: (slope Hz/V, frequency Hz at V_mid)

    def frequency(self, band, vctrl):
        slope, middle = self.lines[band]
        return middle + slope * (vctrl - self.v_mid)

    def vctrl_for(self, band, frequency):
        """Control voltage that puts the band at the frequency, or None where the band's line is flat."""
        slope, middle = self.lines[band]
        if slope == 0:
            return None
        return self.v_mid + (frequency - middle) / slope


def load_table(path):
    """Read an oscillator table written by benches/osc_table.py. Anything short or garbled raises TableError."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    text = path.read_text().splitlines()
    comments = [line for line in text if line.startswith("#")]
    corner = re.search(r"corner (\w+)", comments[0]) if comments else None
    levels = {name: re.search(rf"{name} = ({NUMBER})", " ".join(comments)) for name in ("v_lo", "v_mid", "v_hi")}
    if corner is None or not all(levels.values()):
        raise TableError(f"{path}: the comment lines give no corner or no forced levels")
    v_lo, v_mid, v_hi = (float(levels[name][1]) for name in ("v_lo", "v_mid", "v_hi"))
    if not v_lo < v_mid < v_hi:
        raise TableError(f"{path}: forced levels out of order")

    rows = [line for line in text if line and not line.startswith("#")]
    reader = csv.DictReader(rows)
    if reader.fieldnames != ["band", "vctrl_v", "freq_hz"]:
        raise TableError(f"{path}: columns {reader.fieldnames} are not band, vctrl_v, freq_hz")
    points = {}
    for row in reader:
        try:
            band, vctrl, frequency = int(row["band"]), float(row["vctrl_v"]), float(row["freq_hz"])
        except (TypeError, ValueError):
            raise TableError(f"{path}: garbled row {row}") from None
        if not 0 <= band < BANDS or not math.isfinite(vctrl) or not 1e9 < frequency < 20e9:
            raise TableError(f"{path}: row out of range {row}")
        points.setdefault(band, {})[vctrl] = frequency

    table = Table(corner[1], v_lo, v_mid, v_hi)
    for band in range(BANDS):
        found = sorted(points.get(band, {}).items())
        if len(found) < 2:
            raise TableError(f"{path}: band {band} has {len(found)} points, two are needed")
        table.lines[band] = line_through(found, v_mid)
    return table


def line_through(points, v_mid):
    """Slope and value at V_mid of the two points that bracket V_mid, or of the nearest two beyond it."""
    below = [point for point in points if point[0] <= v_mid]
    above = [point for point in points if point[0] > v_mid]
    if below and above:
        (v0, f0), (v1, f1) = below[-1], above[0]
    elif above:
        (v0, f0), (v1, f1) = above[0], above[1]
    else:
        (v0, f0), (v1, f1) = below[-2], below[-1]
    slope = (f1 - f0) / (v1 - v0)
    return slope, f0 + slope * (v_mid - v0)


def scaled(table, factor):
    """The table with every frequency multiplied by factor."""
    lines = {band: (slope * factor, middle * factor) for band, (slope, middle) in table.lines.items()}
    return Table(table.corner, table.v_lo, table.v_mid, table.v_hi, lines)


def with_gain(table, slope):
    """The table with every band's gain replaced by slope (Hz/V), keeping each band's frequency at V_mid."""
    lines = {band: (slope, middle) for band, (_, middle) in table.lines.items()}
    return Table(table.corner, table.v_lo, table.v_mid, table.v_hi, lines)


def capacitance_scaled(table, factor):
    """The table with every tank capacitance multiplied by factor, so every frequency by 1 / sqrt(factor)."""
    return scaled(table, 1 / math.sqrt(factor))


def counts(frequency, window_cycles):
    """Exact count of both cnt_clk edges over a window of logic cycles."""
    return 2 * window_cycles * (frequency / DIVIDE) / LOGIC_CLOCK_HZ


def frequency_for_counts(value, window_cycles):
    return value * DIVIDE * LOGIC_CLOCK_HZ / (2 * window_cycles)


def gain_counts(table, band, window_cycles):
    """Exact count difference between V_hi and V_lo on one band."""
    return counts(table.frequency(band, table.v_hi), window_cycles) - counts(table.frequency(band, table.v_lo),
                                                                             window_cycles)


def nearest_band(table, target=TARGET_HZ):
    return min(range(BANDS), key=lambda band: abs(table.frequency(band, table.v_mid) - target))


def locked_vctrl(table, band, target=TARGET_HZ):
    """Where a closed loop settles: the control voltage for the target, clamped to the loop's reach."""
    low, high = table.v_mid - REACH, table.v_mid + REACH
    wanted = table.vctrl_for(band, target)
    if wanted is None:
        return high if table.frequency(band, low) < target else low
    return min(max(wanted, low), high)


def trim_code(dn, k_t=500, offset=5):
    """Pump code of the trim: round(k_t / dn) - offset, with halves rounded up."""
    return (2 * k_t + dn) // (2 * dn) - offset
