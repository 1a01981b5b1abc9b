import math
from dataclasses import dataclass

import control
import numpy as np
from scipy.optimize import brentq

F_REF = 156.25e6
T_REF = 1 / F_REF
DIVIDE = 32


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """Phase-domain loop at one lock point. Voltages in V, currents in A, times in s, kvco in Hz/V."""

    kvco: float
    icp: float             # mean of up and down at the lock point
    r1: float
    c1: float
    c2: float
    kd: float = 1.0        # detector and pump slope at the lock point, over icp
    delay: float = 0.0     # dividers, on top of the half-period sampling delay
    v_lock: float = 0.6
    divide: int = DIVIDE
    t_ref: float = T_REF
    offsets: tuple = ()    # charge against offset, positive when the reference leads
    charges: tuple = ()

    def __post_init__(self):
        for name in ("kvco", "icp", "r1", "c1", "c2", "kd", "t_ref"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be a positive number, got {value!r}")
        if not math.isfinite(self.delay) or not 0 <= self.delay < self.t_ref / 2:
            raise ModelError(f"delay {self.delay!r} must lie in 0 to half a reference period")
        if len(self.offsets) != len(self.charges):
            raise ModelError(f"{len(self.offsets)} offsets but {len(self.charges)} charges")
        if self.offsets:
            offsets, charges = np.asarray(self.offsets, float), np.asarray(self.charges, float)
            if offsets.size < 3 or not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(charges)):
                raise ModelError("the charge curve needs at least three finite points")
            if np.any(np.diff(offsets) <= 0):
                raise ModelError("the charge curve's offsets must increase")
            if not charges[0] < 0 < charges[-1]:
                raise ModelError("the charge curve must cross zero with a positive slope")

    @property
    def f_lock(self):
        return self.divide / self.t_ref

    @property
    def tau(self):
        return self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)


# OPEN LOOP
def impedance(loop, s):
    total = loop.c1 + loop.c2
    return (1 + s * loop.r1 * loop.c1) / (s * total * (1 + s * loop.tau))


def open_loop(loop, frequency):
    """G(j 2 pi f), with the half-period sampling delay and the dividers' delay."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    detector = loop.kd * loop.icp / (2 * np.pi)
    oscillator = 2 * np.pi * loop.kvco / s
    return detector * impedance(loop, s) * oscillator / loop.divide * np.exp(-s * (loop.t_ref / 2 + loop.delay))


def crossover(loop):
    """Unity-gain frequency of the open loop (Hz) and the phase margin there (degrees)."""
    def excess(frequency):
        return math.log(abs(open_loop(loop, frequency)))

    low, high = 1e3, 0.5 / loop.t_ref
    if excess(low) <= 0 or excess(high) >= 0:
        raise ModelError("the open-loop gain does not cross unity between 1 kHz and half the reference")
    frequency = brentq(excess, low, high, xtol=1e-3, rtol=1e-12)
    return frequency, 180 + phase(loop, frequency)


def phase(loop, frequency):
    """Phase of G in degrees, unwrapped: two integrators, the zero, the pole and the delays."""
    omega = 2 * math.pi * frequency
    delay = loop.t_ref / 2 + loop.delay
    radians = -math.pi + math.atan(omega * loop.r1 * loop.c1) - math.atan(omega * loop.tau) - omega * delay
    return math.degrees(radians)


def transfer(loop, pade_order=6):
    """G as a control transfer function of s * T_ref, the delays by Pade approximation. Time is counted in
    reference periods because the coefficients in seconds overflow the state-space solution."""
    period = loop.t_ref
    s = control.tf("s")
    gain = loop.kd * loop.icp * loop.kvco / loop.divide * period ** 2 / (loop.c1 + loop.c2)
    filter_ = (1 + s * loop.r1 * loop.c1 / period) / (1 + s * loop.tau / period)
    numerator, denominator = control.pade(0.5 + loop.delay / period, pade_order)
    return gain * filter_ / s ** 2 * control.tf(numerator, denominator)


def linear_step_errors(loop, step_s, cycles):
    """Error of the continuous linear loop at the reference edges after the reference steps step_s early."""
    error = control.feedback(1, transfer(loop))
    _, response = control.step_response(error, np.arange(cycles, dtype=float))
    return step_s * np.asarray(response).ravel()


# PUMP CHARGE
def charge(loop, error):
    """Net pump charge of one cycle at the detector error (s): the measured curve where there is one, else
    kd * icp * error. Beyond the curve the pump adds icp per second, up to most of a reference period. An error
    beyond a whole period slips a cycle, and the detector keeps its sign."""
    limit = 0.9 * loop.t_ref
    error = math.fmod(error, loop.t_ref)
    error = min(max(error, -limit), limit)
    if not loop.offsets:
        return loop.kd * loop.icp * error
    offsets, charges = loop.offsets, loop.charges
    if error < offsets[0]:
        return charges[0] + loop.icp * (error - offsets[0])
    if error > offsets[-1]:
        return charges[-1] + loop.icp * (error - offsets[-1])
    return float(np.interp(error, offsets, charges))


def static_error(loop):
    """Error at which a cycle's net charge is zero."""
    if not loop.offsets:
        return 0.0
    return brentq(lambda error: charge(loop, error), loop.offsets[0], loop.offsets[-1], xtol=1e-18)


# SAMPLED LOOP
class _State:
    """Filter charge q = C1 v1 + C2 v2, difference d = v2 - v1, and oscillator phase in cycles to the next edge."""

    def __init__(self, loop, time, v1, v2, phase):
        self.loop, self.time, self.phase = loop, time, phase
        self.q = loop.c1 * v1 + loop.c2 * v2
        self.d = v2 - v1

    @property
    def vctrl(self):
        loop = self.loop
        return (self.q + loop.c1 * self.d) / (loop.c1 + loop.c2)

    def copy(self):
        other = object.__new__(_State)
        other.__dict__.update(self.__dict__)
        return other

    def _after(self, current, span):
        loop = self.loop
        total = loop.c1 + loop.c2
        d_end = current * loop.tau / loop.c2
        decay = math.exp(-span / loop.tau)
        q = self.q + current * span
        d = d_end + (self.d - d_end) * decay
        area = (self.q * span + current * span ** 2 / 2
                + loop.c1 * (d_end * span + (self.d - d_end) * loop.tau * (1 - decay))) / total
        phase = self.phase + loop.f_lock * span + loop.kvco * (area - loop.v_lock * span)
        return q, d, phase

    def advance(self, current, span):
        if span > 0:
            self.q, self.d, self.phase = self._after(current, span)
            self.time += span

    def run(self, pulses, until):
        """Advance to `until` through pulses of (start, end, current)."""
        for start, end, current in pulses:
            if end <= self.time:
                continue
            self.advance(0.0, min(start, until) - self.time)
            if self.time >= until:
                return
            self.advance(current, min(end, until) - self.time)
        self.advance(0.0, until - self.time)

    def edge(self, pulses, target=0.0):
        """Time at which the phase reaches target, through pulses of (start, end, current)."""
        probe = self.copy()
        pieces = []
        for start, end, current in pulses:
            if end > probe.time:
                pieces += [(max(start, probe.time), 0.0), (end, current)]
        pieces.append((probe.time + 4 * self.loop.t_ref, 0.0))
        for until, current in pieces:
            span = until - probe.time
            if span <= 0:
                continue
            if probe._after(current, span)[2] >= target:
                offset = brentq(lambda t: probe._after(current, t)[2] - target, 0.0, span, xtol=1e-20, rtol=1e-15)
                return probe.time + offset
            probe.advance(current, span)
        raise ModelError("the oscillator gave no edge within four reference periods")


def _pulse(loop, start, error):
    amount = charge(loop, error)
    length = min(abs(amount) / loop.icp, 0.9 * loop.t_ref)
    return [(start, start + length, math.copysign(loop.icp, amount))]


def simulate(loop, cycles, first_error, v1=None, v2=None):
    """Errors t_fb - t_ref at the detector at reference edges k T_ref, k = 0 .. cycles - 1, starting with the
    feedback edge first_error after the first reference edge (the pump's own edits of that edge aside). Returns
    the errors and the control voltage just after each cycle's pulse."""
    if cycles < 1:
        raise ModelError("at least one cycle is needed")
    v1 = loop.v_lock if v1 is None else v1
    v2 = loop.v_lock if v2 is None else v2
    period = loop.t_ref
    start = min(0.0, first_error - loop.delay) - period / 2
    state = _State(loop, start, v1, v2, 0.0)
    free = state.copy()
    free.advance(0.0, first_error - loop.delay - start)
    state.phase = -free.phase

    errors, voltages = np.empty(cycles), np.empty(cycles)
    for cycle in range(cycles):
        reference = cycle * period
        edge = state.edge([])
        error = edge + loop.delay - reference
        if error > 0:
            # reference first: its pulse starts before this feedback edge and moves it. Beyond a period the
            # detector pairs the edge with a later reference edge.
            for _ in range(6):
                pulses = _pulse(loop, reference + error - math.fmod(error, period), error)
                edge = state.edge(pulses)
                moved = edge + loop.delay - reference
                if abs(moved - error) < 1e-16:
                    break
                error = moved
        else:
            pulses = _pulse(loop, edge + loop.delay, error)
        state.run(pulses, max(edge, pulses[0][1]))
        state.phase -= loop.divide
        errors[cycle], voltages[cycle] = error, state.vctrl
    return errors, voltages


def step_errors(loop, step_s, cycles):
    """Error at each reference edge after the reference steps step_s early from lock. The first error is
    step_s plus the static error, less the few picoseconds by which the first pulse already moves that edge."""
    return simulate(loop, cycles, static_error(loop) + step_s)[0]


def settle_cycles(loop, step_s, tolerance=0.01, longest=16384):
    """Cycles after which the error stays within tolerance * step_s of its final value, the static error."""
    if step_s == 0:
        raise ModelError("a step of zero has no settling")
    final = static_error(loop)
    band = tolerance * abs(step_s)
    cycles = 512
    while cycles <= longest:
        errors = step_errors(loop, step_s, cycles)
        outside = np.flatnonzero(np.abs(errors - final) > band)
        tail = np.abs(errors[-cycles // 4:] - final)
        if tail.max() < band / 4:
            return int(outside[-1]) + 1 if outside.size else 0
        cycles *= 2
    raise ModelError(f"the error has not settled within {longest} cycles")


# ACQUISITION
def lock_windows(loop, v_start, first_error, window_cycles, target, tolerance, needed, gap_cycles=0, longest=16):
    """Windows of window_cycles reference cycles, each gap_cycles after the last, from the loop's closing at
    v_start until the lock detector has seen `needed` windows in a row whose feedback edge count lies within
    tolerance of target."""
    pitch = window_cycles + gap_cycles
    errors, _ = simulate(loop, pitch * longest + 1, first_error, v_start, v_start)
    edges = loop.t_ref * np.arange(errors.size) + errors
    good = 0
    for window in range(longest):
        start = window * pitch * loop.t_ref
        count = np.count_nonzero((edges >= start) & (edges < start + window_cycles * loop.t_ref))
        good = good + 1 if abs(count - target) <= tolerance else 0
        if good == needed:
            return window + 1
    raise ModelError(f"no lock within {longest} windows")
