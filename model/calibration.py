import math
from dataclasses import dataclass
from itertools import product

import numpy as np
from scipy.optimize import brentq, least_squares

from model import constants

F_REF = 156.25e6
T_LOGIC = 2 / F_REF        # logic_clk is the reference halved
F_TARGET = 5.0e9
COUNT_DIVIDE = 32          # cnt_clk is f/64 and both of its edges count
BANKS = 31                 # units of bit 0 in the whole bank
BANK_RATIO = 3.0           # C_on / C_off of pll_bank
PHASES = 16                # cnt_clk phases tried at each window start


class CalibrationError(ValueError):
    pass


# BAND TABLE
@dataclass
class BandTable:
    """Oscillator frequency (Hz) of every band (0 highest) at increasing control voltages."""

    levels: np.ndarray
    frequencies: np.ndarray

    def __post_init__(self):
        self.levels = np.asarray(self.levels, dtype=float)
        self.frequencies = np.asarray(self.frequencies, dtype=float)
        if self.levels.ndim != 1 or self.levels.size < 2 or np.any(np.diff(self.levels) <= 0):
            raise CalibrationError("a band table needs at least two increasing control voltages")
        if self.frequencies.ndim != 2 or self.frequencies.shape[1] != self.levels.size:
            raise CalibrationError(f"frequencies of shape {self.frequencies.shape} do not match "
                                   f"{self.levels.size} levels")
        if not np.all(np.isfinite(self.frequencies)) or np.any(self.frequencies <= 0):
            raise CalibrationError("a band table holds a missing or non-positive frequency")
        self._centre = float(np.mean(self.levels))
        self.shape = self._fit_shape()
        self._curves = [self._curve(row, self.shape) for row in self.frequencies]

    # One varactor sets the gain's shape in vctrl for every band, while a reading carries a few MHz of timing
    # resolution. The shape K(band, v) = K_band (1 + a x + b x**2), x = v - centre, is therefore fitted once
    # over all bands, and each band gets only its own offset and mean gain.
    def _basis(self, shape):
        x = self.levels - self._centre
        a, b = shape
        return np.column_stack([np.ones_like(x), x + a * x ** 2 / 2 + b * x ** 3 / 3])

    def _residuals(self, shape):
        basis = self._basis(shape)
        coefficients = np.linalg.lstsq(basis, self.frequencies.T, rcond=None)[0]
        return (basis @ coefficients - self.frequencies.T).ravel()

    def _fit_shape(self):
        terms = min(2, self.levels.size - 2)
        if terms == 0:
            return (0.0, 0.0)
        fit = least_squares(lambda shape: self._residuals(tuple(shape) + (0.0,) * (2 - terms)),
                            np.zeros(terms), x_scale=1.0, xtol=1e-12, ftol=1e-12)
        if not fit.success:
            raise CalibrationError(f"the shape of the band table's gain does not converge: {fit.message}")
        return tuple(float(value) for value in fit.x) + (0.0,) * (2 - terms)

    def _curve(self, row, shape):
        offset, gain = np.linalg.lstsq(self._basis(shape), row, rcond=None)[0]
        a, b = shape
        return np.polynomial.Polynomial([offset, gain, gain * a / 2, gain * b / 3])

    @classmethod
    def from_dict(cls, table, levels):
        """From {(band, level index): GHz}, as the oscillator bench reads it."""
        bands = sorted({band for band, _ in table})
        if bands != list(range(len(bands))):
            raise CalibrationError(f"the band table skips a band: {bands}")
        try:
            rows = [[table[band, index] * 1e9 for index in range(len(levels))] for band in bands]
        except KeyError as missing:
            raise CalibrationError(f"the band table has no entry {missing}") from None
        return cls(levels, rows)

    @property
    def bands(self):
        return self.frequencies.shape[0]

    def frequency(self, band, vctrl):
        """Hz, straight on beyond the outer levels with the end slopes."""
        low, high = self.levels[0], self.levels[-1]
        curve = self._curves[band]
        edge = min(max(vctrl, low), high)
        return float(curve(edge - self._centre) + curve.deriv()(edge - self._centre) * (vctrl - edge))

    def gain(self, band, vctrl):
        """Local K_vco (Hz/V)."""
        vctrl = min(max(vctrl, self.levels[0]), self.levels[-1])
        return float(self._curves[band].deriv()(vctrl - self._centre))

    def lock_voltage(self, band, target=F_TARGET, reach=1.0):
        """Control voltage at which the band reaches target, within reach of the outer levels."""
        low, high = self.levels[0] - reach, self.levels[-1] + reach

        def excess(vctrl):
            return self.frequency(band, vctrl) - target

        if excess(low) * excess(high) > 0:
            raise CalibrationError(f"band {band} does not reach {target / 1e9:.3f} GHz")
        return brentq(excess, low, high, xtol=1e-7)

    def bank_share(self, vctrl):
        """Share of the tank capacitance in the bank at each band, from the straight line of 1/f**2
        against code: the slope is one unit's step, and the off state of all units adds
        BANKS / (BANK_RATIO - 1) of them."""
        codes = np.arange(self.bands)
        inverse = np.array([self.frequency(band, vctrl) ** -2 for band in codes])
        slope = np.polyfit(codes, inverse, 1)[0]
        if slope <= 0:
            raise CalibrationError("the band table does not fall in frequency with the band code")
        return slope * (codes + BANKS / (BANK_RATIO - 1)) / inverse

    def moved(self, factor=1.0, bank=0.0, vctrl=None):
        """The table scaled by factor, with the bank's capacitance changed by the share bank (0.1 is +10 %)."""
        vctrl = float(np.mean(self.levels)) if vctrl is None else vctrl
        scale = factor / np.sqrt(1 + bank * self.bank_share(vctrl))
        return BandTable(self.levels, self.frequencies * scale[:, None])


# COUNTS
def exact_count(frequency, window):
    """cnt_clk edges in a window of `window` logic cycles, as a real number."""
    return window * T_LOGIC * frequency / COUNT_DIVIDE


def count(frequency, window, phase):
    """Edges counted in a window whose start finds cnt_clk at `phase` (0 to 1) of a half cycle."""
    if not 0 <= phase < 1:
        raise CalibrationError(f"count phase {phase} is outside 0 to 1")
    return math.floor(exact_count(frequency, window) + phase + 1e-9)


def readings(frequency, window, phases=PHASES):
    """Every count that the window can read over the cnt_clk phases given, or over that many evenly spaced."""
    if isinstance(phases, int):
        phases = [index / phases for index in range(phases)]
    return sorted({count(frequency, window, phase) for phase in phases})


# SEQUENCE
def search(frequencies, logic, phases=PHASES):
    """Every band that the binary search and the nearest-band step can end on, given the frequencies (Hz) of
    the bands at V_mid, over every combination of count phases. A bit is kept when its trial band counts above
    the target. The nearest-band step then counts the result and its neighbour across the target (the inner one at
    either end) and keeps the neighbour only if it counts strictly nearer the target."""
    bands = len(frequencies)
    bits = int(math.log2(bands))
    steps = [logic["COARSE_WINDOW"]] * logic["COARSE_STEPS"] + [logic["FINE_WINDOW"]] * logic["FINE_STEPS"]
    if len(steps) != bits:
        raise CalibrationError(f"{len(steps)} search steps for {bits} band bits")
    per_cycle = logic["COUNTS_PER_CYCLE"]

    codes = {0}
    for bit, window in zip(reversed(range(bits)), steps):
        target = per_cycle * window
        following = set()
        for code in codes:
            trial = code | (1 << bit)
            for reading in readings(frequencies[trial], window, phases):
                following.add(trial if reading > target else code)
        codes = following

    window = logic["FINE_WINDOW"]
    target = per_cycle * window
    ends = set()
    for code in codes:
        for first in readings(frequencies[code], window, phases):
            if first > target:
                other = code - 1 if code == bands - 1 else code + 1
            else:
                other = code + 1 if code == 0 else code - 1
            for second in readings(frequencies[other], window, phases):
                ends.add(other if abs(second - target) < abs(first - target) else code)
    return sorted(ends)


def gain_counts(table, band, v_lo, v_hi, logic, phases=PHASES):
    """Every dn = n_hi - n_lo that the gain step can read for the band."""
    window = logic["GAIN_WINDOW"]
    return sorted({high - low for low in readings(table.frequency(band, v_lo), window, phases)
                   for high in readings(table.frequency(band, v_hi), window, phases)})


def worst_gain_counts(table, band, v_lo, v_hi, logic):
    """Every integer dn within two counts of the exact difference, each gain count being read up to one off."""
    window = logic["GAIN_WINDOW"]
    exact = exact_count(table.frequency(band, v_hi), window) - exact_count(table.frequency(band, v_lo), window)
    return list(range(math.floor(exact - 2) + 1, math.ceil(exact + 2)))


def trim(dn, logic):
    """Pump code for the gain count, or None where the range check fails."""
    if not logic["DN_MIN"] <= dn <= logic["DN_MAX"]:
        return None
    code = (2 * logic["K_T"] + dn) // (2 * dn) - logic["ICP_OFFSET"]
    if not 0 <= code <= 31:
        raise CalibrationError(f"dn = {dn} passes the range check but gives code {code}")
    return code


def with_gain_constant(logic, k_t):
    """The logic's constants with K_T changed, and DN_MIN and DN_MAX the least and largest dn whose code still
    lies in 0 to 31."""
    if not isinstance(k_t, int) or k_t <= 0:
        raise CalibrationError(f"K_T must be a positive integer, got {k_t!r}")

    def code(dn):
        return (2 * k_t + dn) // (2 * dn) - logic["ICP_OFFSET"]

    passing = [dn for dn in range(1, 2 * k_t + 1) if 0 <= code(dn) <= 31]
    if not passing:
        raise CalibrationError(f"no gain count gives a code in 0 to 31 at K_T = {k_t}")
    return logic | {"K_T": k_t, "DN_MIN": min(passing), "DN_MAX": max(passing)}


def sequence_cycles(logic):
    """Logic cycles from reset to the closed loop: power-up, search, nearest band, gain, trim and close."""
    search_cycles = sum(logic["BAND_SETTLE"] + window for window in
                        [logic["COARSE_WINDOW"]] * logic["COARSE_STEPS"] + [logic["FINE_WINDOW"]] * logic["FINE_STEPS"])
    nearest = 2 * (logic["BAND_SETTLE"] + logic["FINE_WINDOW"])
    gain = 2 * (logic["GAIN_SETTLE"] + logic["GAIN_WINDOW"])
    return logic["POWERUP_CYCLES"] + search_cycles + nearest + gain + logic["TRIM_CYCLES"] + logic["CLOSE_CYCLES"]


def calibrate(table, v_lo, v_mid, v_hi, logic=None, phases=PHASES):
    """Every outcome of the calibration on this table: a list of (band, vctrl_lock, dn, icp or None)."""
    logic = constants.read() if logic is None else logic
    mid = [table.frequency(band, v_mid) for band in range(table.bands)]
    outcomes = []
    for band in search(mid, logic, phases):
        vctrl = table.lock_voltage(band)
        for dn in gain_counts(table, band, v_lo, v_hi, logic, phases):
            outcomes.append((band, vctrl, dn, trim(dn, logic)))
    return outcomes


def window_sweep(table, v_lo, v_mid, v_hi, logic=None, steps=61, span=0.015, banks=(-0.1, 0.0, 0.1)):
    """Calibration with the table moved through +-span in steps and its bank by each share in banks.
    Returns the outcomes as dicts, each with its move."""
    logic = constants.read() if logic is None else logic
    cases = []
    for bank in banks:
        for factor in np.linspace(1 - span, 1 + span, steps):
            moved = table.moved(factor, bank, v_mid)
            for band, vctrl, dn, code in calibrate(moved, v_lo, v_mid, v_hi, logic):
                cases.append({"bank": bank, "factor": float(factor), "band": band, "vctrl": vctrl, "dn": dn,
                              "icp": code, "table": moved})
    return cases


def worst_window(cases, v_mid):
    """The case that leaves vctrl furthest from V_mid, and that distance."""
    if not cases:
        raise CalibrationError("no calibration case to judge")
    worst = max(cases, key=lambda case: abs(case["vctrl"] - v_mid))
    return abs(worst["vctrl"] - v_mid), worst
