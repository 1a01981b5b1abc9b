from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _series(name, values, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < least:
        raise MeasureError(f"{name} has {array.size} values, at least {least} needed")
    if not np.all(np.isfinite(array)):
        index = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasureError(f"{name} is not finite at index {index} ({array[index]})")
    return array


def _increasing(name, array):
    steps = np.diff(array)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(f"{name} does not increase at index {index + 1} "
                           f"({array[index]:.6e} then {array[index + 1]:.6e})")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite: {number}")
    return number


def _waveform(t, v, t_name="time", v_name="signal"):
    time = _increasing(t_name, _series(t_name, t, least=2))
    value = _series(v_name, v, least=2)
    if value.size != time.size:
        raise MeasureError(f"{v_name} has {value.size} samples but {t_name} has {time.size}")
    return time, value


def _window(time, start, stop):
    start, stop = _scalar("start", start), _scalar("stop", stop)
    if not start < stop:
        raise MeasureError(f"empty window: start {start:.6e} is not before stop {stop:.6e}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.6e} to {stop:.6e} lies outside the waveform "
                           f"({time[0]:.6e} to {time[-1]:.6e})")
    return start, stop


def _edges(name, edges, least=1):
    return _increasing(name, _series(name, edges, least=least))


# NGSPICE WRDATA FILES

def read_wrdata(path, names):
    """Time and named vectors from `wrdata FILE v1 v2 ...`, one time and one value column per vector.

    The header line written under `set wr_vecnames` is optional; where present it must name the
    requested vectors in order. Files written under `set wr_singlescale` are refused.
    """
    names = [str(name) for name in ([names] if isinstance(names, str) else names)]
    if not names:
        raise MeasureError("no vector names given")
    if len(set(name.lower() for name in names)) != len(names):
        raise MeasureError(f"vector names repeat: {names}")
    columns = 2 * len(names)

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not text") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # optional header
    first_number, first_line = lines[0]
    tokens = first_line.split()
    if not any(_is_number(token) for token in tokens):
        if len(tokens) != columns:
            raise MeasureError(f"{path} line {first_number}: header has {len(tokens)} columns, "
                               f"{columns} expected for {len(names)} vectors")
        scales, found = tokens[0::2], tokens[1::2]
        if len(set(scale.lower() for scale in scales)) != 1:
            raise MeasureError(f"{path} line {first_number}: scale columns differ: {scales}")
        if [name.lower() for name in found] != [name.lower() for name in names]:
            raise MeasureError(f"{path} line {first_number}: header names {found}, expected {names}")
        lines = lines[1:]

    # numeric body
    if len(lines) < 2:
        raise MeasureError(f"{path} has {len(lines)} data rows, at least 2 needed")
    for number, line in lines:
        count = len(line.split())
        if count != columns:
            hint = " (written under wr_singlescale?)" if count == len(names) + 1 else ""
            raise MeasureError(f"{path} line {number}: {count} columns, {columns} expected "
                               f"for {len(names)} vectors{hint}")
    try:
        table = np.loadtxt([line for _, line in lines], dtype=float, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: non-numeric data: {error}") from None
    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise MeasureError(f"{path} line {lines[row][0]}: value in column {column + 1} is not finite")

    time = table[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(table[:, 2 * index], time):
            raise MeasureError(f"{path}: time column of {names[index]} differs from that of {names[0]}")
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasureError(f"{path} line {lines[row][0]}: time does not increase "
                           f"({time[row - 1]:.6e} then {time[row]:.6e})")
    return time.copy(), {name: table[:, 2 * index + 1].copy() for index, name in enumerate(names)}


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# EDGES AND FREQUENCY

def crossings(t, v, level, rising=True):
    """Linearly interpolated times where v crosses level in the given direction."""
    time, value = _waveform(t, v)
    level = _scalar("level", level)
    before, after = value[:-1], value[1:]
    if rising:
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(t, v, level, start, stop):
    """Frequency over the whole cycles between the first and last rising crossing in [start, stop]."""
    time, value = _waveform(t, v)
    start, stop = _window(time, start, stop)
    edges = crossings(time, value, level, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings of {level} between {start:.6e} and "
                           f"{stop:.6e}, at least 3 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def count_edges(edges, start, stop):
    """Number of edges in [start, stop)."""
    edges = _edges("edges", edges)
    start, stop = _scalar("start", start), _scalar("stop", stop)
    if not start < stop:
        raise MeasureError(f"empty window: start {start:.6e} is not before stop {stop:.6e}")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


# PHASE ERROR

def _match(ref_edges, fb_edges):
    reference = _edges("reference edges", ref_edges, least=2)
    feedback = _edges("feedback edges", fb_edges)
    half_period = 0.5 * float(np.median(np.diff(reference)))

    # nearest feedback edge on either side
    after = np.clip(np.searchsorted(feedback, reference), 1, max(feedback.size - 1, 1))
    before = after - 1
    if feedback.size == 1:
        nearest = np.zeros(reference.size, dtype=int)
    else:
        nearest = np.where(np.abs(feedback[after] - reference) < np.abs(feedback[before] - reference),
                           after, before)
    errors = feedback[nearest] - reference

    far = np.flatnonzero(np.abs(errors) >= half_period)
    if far.size:
        index = int(far[0])
        raise MeasureError(f"reference edge {index} at {reference[index]:.6e} has no feedback edge "
                           f"within half a period ({half_period:.6e}); nearest is {errors[index]:+.6e} away")
    return reference, feedback, nearest, errors


def phase_errors(ref_edges, fb_edges):
    """t_fb - t_ref at each reference edge, positive when feedback lags and UP charge is due."""
    return _match(ref_edges, fb_edges)[3]


def settled_error(errors, cycles=10):
    """Largest |error| over the last `cycles` reference cycles."""
    errors = _series("phase errors", errors)
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, got {cycles!r}")
    cycles = int(cycles)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} phase errors, the last {cycles} cycles needed")
    return float(np.max(np.abs(errors[-cycles:])))


# LOOP FILTER CHARGE

def net_charge(t, q, edges):
    """Change of filter charge q between successive edges, positive for UP charge."""
    time, charge = _waveform(t, q, v_name="charge")
    edges = _edges("edges", edges, least=2)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError(f"edges {edges[0]:.6e} to {edges[-1]:.6e} lie outside the waveform "
                           f"({time[0]:.6e} to {time[-1]:.6e})")
    return np.diff(np.interp(edges, time, charge))


# TEN-CYCLE JUDGE

def judge_cycles(ref_edges, fb_edges, osc_edges, charges, static_error, expected_count=32):
    """Score up to ten reference cycles on oscillator count and the sign of the pump charge.

    Cycle k runs from reference edge k to k + 1. Its oscillator edges are counted over the feedback
    period matched to it, and its charge must have the sign of e_k - static_error. Note that a
    leading feedback edge starts its DN pulse before reference edge k + 1, inside cycle k, so the
    score assumes the error keeps its sign from one cycle to the next, as it does 300 ps off lock.
    """
    reference, feedback, nearest, errors = _match(ref_edges, fb_edges)
    oscillator = _edges("oscillator edges", osc_edges)
    charges = _series("charges", charges)
    static_error = _scalar("static error", static_error)
    if charges.size != reference.size - 1:
        raise MeasureError(f"{charges.size} charges for {reference.size - 1} reference intervals")
    if len(set(nearest.tolist())) != nearest.size:
        raise MeasureError("two reference edges share one feedback edge")

    verdicts = []
    for cycle in range(min(10, charges.size)):
        start, stop = feedback[nearest[cycle]], feedback[nearest[cycle + 1]]
        count = count_edges(oscillator, start, stop)
        corrected = errors[cycle] - static_error
        charge = charges[cycle]
        if count != expected_count:
            verdicts.append((False, f"cycle {cycle}: {count} oscillator edges, {expected_count} expected"))
        elif corrected == 0 or charge == 0:
            verdicts.append((False, f"cycle {cycle}: corrected error {corrected:+.3e} s, "
                                    f"charge {charge:+.3e} C, a zero shows no correction"))
        elif np.sign(charge) != np.sign(corrected):
            verdicts.append((False, f"cycle {cycle}: charge {charge:+.3e} C opposes corrected "
                                    f"error {corrected:+.3e} s"))
        else:
            verdicts.append((True, f"cycle {cycle}: {count} edges, charge {charge:+.3e} C for "
                                   f"corrected error {corrected:+.3e} s"))
    return sum(ok for ok, _ in verdicts), verdicts


# SUPPLY POWER

def supply_power(t, i_vdd, vdd, start, stop):
    """Average power drawn from the supply over [start, stop].

    ngspice gives a voltage source's current as flowing into its + node, so a supply that delivers
    power shows a negative current; the sign is turned here so that drawn power is positive.
    """
    time, current = _waveform(t, i_vdd, v_name="supply current")
    if np.ndim(vdd) == 0:
        voltage = np.full(time.size, _scalar("vdd", vdd))
    else:
        voltage = _waveform(time, vdd, v_name="vdd")[1]
    start, stop = _window(time, start, stop)

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = -np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(power, grid) / (stop - start))
