import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pfdcp  # noqa: E402
from model.measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"
I_CP = 100e-6


def line(offsets, lock=-7e-12, slope=I_CP):
    offsets = np.asarray(offsets, dtype=float)
    return offsets, slope * (offsets - lock)


# ZERO-CHARGE OFFSET
def test_zero_crossing_inside():
    offsets, charges = line(np.array([-20, -10, 0, 10, 20]) * 1e-12)
    assert pfdcp.zero_crossing(offsets, charges) == pytest.approx(-7e-12, abs=1e-15)


def test_zero_crossing_sign():
    offsets, charges = line(np.array([-20, -10, 0, 10, 20]) * 1e-12, lock=12e-12)
    assert pfdcp.zero_crossing(offsets, charges) == pytest.approx(12e-12, abs=1e-15)


def test_zero_crossing_order_free():
    offsets, charges = line(np.array([10, -20, 20, 0, -10]) * 1e-12)
    assert pfdcp.zero_crossing(offsets, charges) == pytest.approx(-7e-12, abs=1e-15)


def test_zero_crossing_just_outside():
    offsets, charges = line(np.array([-20, -10, 0, 10, 20]) * 1e-12, lock=35e-12)
    assert pfdcp.zero_crossing(offsets, charges) == pytest.approx(35e-12, abs=1e-15)


def test_zero_crossing_far_outside_fails():
    offsets, charges = line(np.array([-20, -10, 0, 10, 20]) * 1e-12, lock=80e-12)
    with pytest.raises(MeasureError, match="outside"):
        pfdcp.zero_crossing(offsets, charges)


@pytest.mark.parametrize("offsets, charges", [
    ([0.0], [1e-15]),
    ([0.0, 1e-12], [1e-15]),
    ([0.0, 0.0], [1e-15, 2e-15]),
    ([0.0, float("nan")], [1e-15, 2e-15]),
    (["a", 1e-12], [1e-15, 2e-15]),
])
def test_zero_crossing_garbled(offsets, charges):
    with pytest.raises(MeasureError):
        pfdcp.zero_crossing(offsets, charges)


def test_zero_crossing_flat_fails():
    with pytest.raises(MeasureError):
        pfdcp.zero_crossing([-10e-12, 10e-12], [1e-15, 1e-15])


# SLOPE AT THE LOCK POINT
def test_slope_known():
    offsets, charges = line(np.array([-20, -10, 0, 10, 20]) * 1e-12, slope=2 * I_CP)
    assert pfdcp.slope_at(offsets, charges, -7e-12) == pytest.approx(2 * I_CP, rel=1e-9)


def test_slope_uses_only_the_span():
    # a bend beyond 20 ps of the lock point must not enter
    offsets = np.array([-100, -20, -10, 0, 10, 100]) * 1e-12
    charges = I_CP * offsets
    charges[[0, -1]] *= 3
    assert pfdcp.slope_at(offsets, charges, 0.0) == pytest.approx(I_CP, rel=1e-9)


def test_slope_too_few_points_fails():
    with pytest.raises(MeasureError, match="at least 2"):
        pfdcp.slope_at([-100e-12, 0.0, 100e-12], [0.0, 1e-15, 2e-15], 0.0)


# RIPPLE AND SPUR
def ripple_wave(amplitude=200e-6, phase=0.4, drift=3e-3, points=4000, seed=2):
    rng = np.random.default_rng(seed)
    time = np.sort(rng.uniform(0, 2 * pfdcp.T_REF, points))
    time[0], time[-1] = 0.0, 2 * pfdcp.T_REF
    value = 0.6 + drift * time / pfdcp.T_REF + amplitude * np.cos(2 * np.pi * pfdcp.F_REF * time + phase)
    value += 0.3 * amplitude * np.cos(4 * np.pi * pfdcp.F_REF * time)
    return time, value


def test_fundamental_amplitude_and_phase():
    time, value = ripple_wave()
    found = pfdcp.fundamental(time, value, 0.5 * pfdcp.T_REF, 1.5 * pfdcp.T_REF)
    assert abs(found) == pytest.approx(200e-6, rel=2e-3)
    assert found / abs(found) == pytest.approx(np.exp(1j * (0.4 + np.pi)), abs=5e-3)


def test_fundamental_wrong_window_fails():
    time, value = ripple_wave()
    with pytest.raises(MeasureError, match="not one period"):
        pfdcp.fundamental(time, value, 0.0, 0.5 * pfdcp.T_REF)


def test_fundamental_outside_fails():
    time, value = ripple_wave()
    with pytest.raises(MeasureError):
        pfdcp.fundamental(time, value, 1.5 * pfdcp.T_REF, 2.5 * pfdcp.T_REF)


def test_fundamental_garbled_fails():
    time, value = ripple_wave()
    value[100] = np.nan
    with pytest.raises(MeasureError):
        pfdcp.fundamental(time, value, 0.5 * pfdcp.T_REF, 1.5 * pfdcp.T_REF)


def test_spur_known():
    # 300 MHz/V and 100 uV: 20 log10(300e6 * 1e-4 / 312.5e6) = -80.35 dB
    assert pfdcp.spur_dbc(300e6, 100e-6) == pytest.approx(-80.355, abs=1e-3)
    assert pfdcp.spur_dbc(300e6, 200e-6 * 1j) == pytest.approx(-80.355 + 6.021, abs=1e-3)


@pytest.mark.parametrize("gain, ripple", [(0.0, 1e-4), (-3e8, 1e-4), (3e8, 0.0), ("x", 1e-4)])
def test_spur_garbled(gain, ripple):
    with pytest.raises(MeasureError):
        pfdcp.spur_dbc(gain, ripple)


def test_ripple_at_interpolates():
    steps = [{"offset": offset, "ripple": complex(offset * 1e7, 1e-5)}
             for offset in (10e-12, -10e-12, 0.0)]
    assert pfdcp.ripple_at(steps, 5e-12) == pytest.approx(complex(5e-5, 1e-5))


# WINDOWS THAT AGREE
def steps_for(offsets, slope=I_CP, lock=0.0, spread=0.0, share=0.0):
    """Two windows a step, the second off by spread plus share of the charge."""
    steps = []
    for offset in offsets:
        first = slope * (offset - lock)
        steps.append({"offset": offset, "ripple": 0j, "overlap": 100e-12,
                      "charges": [first, first + spread + share * abs(first)]})
    return steps


def test_settled_means():
    offsets, charges = pfdcp.settled(steps_for(np.array([-20, 0, 20]) * 1e-12, spread=0.004e-15))
    assert offsets == pytest.approx(np.array([-20, 0, 20]) * 1e-12)
    assert charges == pytest.approx(I_CP * offsets + 0.002e-15, abs=1e-21)


def test_settled_disagreeing_windows_fail():
    # 0.01 fC plus a quarter picosecond at 100 uA is 0.035 fC
    with pytest.raises(MeasureError, match="apart"):
        pfdcp.settled(steps_for(np.array([-20, 0, 20]) * 1e-12, spread=0.04e-15))


def test_settled_scatter_within_a_quarter_picosecond_passes():
    pfdcp.settled(steps_for(np.array([-20, 0, 20]) * 1e-12, spread=0.03e-15))


def test_settled_low_slope_keeps_the_tight_limit():
    with pytest.raises(MeasureError, match="apart"):
        pfdcp.settled(steps_for(np.array([-20, 0, 20]) * 1e-12, slope=1e-6, spread=0.02e-15))


def test_settled_share_of_a_large_charge_passes():
    pfdcp.settled(steps_for(np.array([-1000, 0, 1000]) * 1e-12, share=0.005))


def test_settled_large_spread_at_a_large_charge_fails():
    with pytest.raises(MeasureError, match="apart"):
        pfdcp.settled(steps_for(np.array([-1000, 0, 1000]) * 1e-12, share=0.04))


def test_settled_one_step_fails():
    with pytest.raises(MeasureError):
        pfdcp.settled(steps_for([0.0]))


def test_settled_garbled_charge_fails():
    steps = steps_for([0.0, 1e-11])
    steps[1]["charges"][0] = float("nan")
    with pytest.raises(MeasureError):
        pfdcp.settled(steps)


def test_latest_agreeing_skips_a_glitch():
    series = [-0.0582e-15, -0.0585e-15, -0.0587e-15, -0.0989e-15, -0.0588e-15, -0.0595e-15, -0.0991e-15]
    assert pfdcp.latest_agreeing(series, 40e-6) == [-0.0588e-15, -0.0595e-15]


def test_latest_agreeing_falls_back_to_the_last_pair():
    series = [0.0, 1e-15, 0.3e-15, 2e-15]
    assert pfdcp.latest_agreeing(series, 40e-6) == [0.3e-15, 2e-15]


def test_local_slopes_any_order():
    assert pfdcp.local_slopes([10e-12, -10e-12, 0.0], [1e-15, -1e-15, 0.0]) == pytest.approx([1e-4] * 3)


# OVERLAP
def test_overlap_known():
    up_rise, up_fall = np.array([1.00e-9, 7.40e-9]), np.array([1.15e-9, 7.55e-9])
    dn_rise, dn_fall = np.array([1.02e-9, 7.42e-9]), np.array([1.16e-9, 7.56e-9])
    assert pfdcp.pulse_overlap(up_rise, up_fall, dn_rise, dn_fall, 0.5e-9, 6.9e-9) == pytest.approx(130e-12)


def test_overlap_missing_edge_fails():
    edges = np.array([1.0e-9])
    with pytest.raises(MeasureError, match="DN fall"):
        pfdcp.pulse_overlap(edges, edges + 1e-10, edges, np.array([]), 0.5e-9, 6.9e-9)


# CASCODE BIAS
def kicked_line(peak=3e-3, tail=0.0, ring=False):
    time = np.linspace(0, pfdcp.T_REF, 3000)
    edge = 2.4e-9
    after = np.clip(time - edge, 0, None)
    value = 0.44 + peak * np.exp(-after / 100e-12) * (time > edge)
    if ring:
        value += 0.5e-3 * np.sin(2 * np.pi * after / 400e-12) * (time > edge)
    value += tail * (time > edge)
    return time, value, edge


def test_bias_kick_known():
    time, value, edge = kicked_line()
    swing, late = pfdcp.bias_kick(time, value, 0.0, edge)
    assert swing == pytest.approx(3e-3, rel=1e-2)
    assert late == pytest.approx(3e-3 * np.exp(-10), abs=1e-6)


def test_bias_kick_sees_ringing_and_steps():
    assert pfdcp.bias_kick(*kicked_line(ring=True)[:2], 0.0, 2.4e-9)[1] > 0.4e-3
    assert pfdcp.bias_kick(*kicked_line(tail=-1e-3)[:2], 0.0, 2.4e-9)[1] == pytest.approx(1e-3, rel=1e-3)


def test_bias_kick_garbled():
    time, value, edge = kicked_line()
    value[10] = np.nan
    with pytest.raises(MeasureError):
        pfdcp.bias_kick(time, value, 0.0, edge)


# EVERY CODE
def test_phase_errors_known():
    # 1 uA more DN at every code, 100 ps overlap, no injection, no leakage, gain 1: -(-1 uA * 100 ps) / I_cp
    level = 0.6
    currents = {(code, level): ((5 + code) * 5e-6, (5 + code) * 5e-6 + 1e-6, 0.0) for code in range(32)}
    measured = {}
    for code in (0, 31):
        up, down, _ = currents[code, level]
        cp = (up + down) / 2
        lock = 1e-6 * 100e-12 / cp
        measured[code, level] = (lock, cp)
    errors = pfdcp.phase_errors(currents, measured, 100e-12)
    for code in range(32):
        cp = (5 + code) * 5e-6 + 0.5e-6
        assert errors[code, level] == pytest.approx(1e-6 * 100e-12 / cp, rel=1e-9)


def test_phase_errors_injection_and_gain_interpolate():
    # injection of +2 fC at code 0 and -4 fC at code 31, gain 2 at both ends
    level = 0.45
    currents = {(code, level): ((5 + code) * 5e-6,) * 2 + (0.0,) for code in range(32)}
    measured = {(0, level): (-2e-15 / (2 * 25e-6), 2 * 25e-6), (31, level): (4e-15 / (2 * 180e-6), 2 * 180e-6)}
    errors = pfdcp.phase_errors(currents, measured, 150e-12)
    injection = 2e-15 + (-6e-15) * 15 / 31
    assert errors[15, level] == pytest.approx(-injection / (2 * 100e-6), rel=1e-9)
    assert errors[0, level] == pytest.approx(-2e-15 / 50e-6, rel=1e-9)


def test_phase_errors_leakage():
    level = 0.6
    currents = {(code, level): (50e-6, 50e-6, 1e-9) for code in (0, 31)}
    measured = {(code, level): (0.0, 50e-6) for code in (0, 31)}
    errors = pfdcp.phase_errors(currents, measured, 100e-12)
    assert errors[0, level] == pytest.approx(0.0, abs=1e-18)
    currents[5, level] = (50e-6, 50e-6, 2e-9)
    assert pfdcp.phase_errors(currents, measured, 100e-12)[5, level] == pytest.approx(-1e-9 * pfdcp.T_REF / 50e-6)


def test_phase_errors_one_code_fails():
    with pytest.raises(MeasureError, match="two needed"):
        pfdcp.phase_errors({(0, 0.6): (1e-5, 1e-5, 0.0)}, {(0, 0.6): (0.0, 1e-5)}, 1e-10)


def test_phase_errors_missing_currents_fails():
    with pytest.raises(MeasureError, match="no DC currents"):
        pfdcp.phase_errors({(0, 0.6): (1e-5, 1e-5, 0.0)}, {(0, 0.6): (0.0, 1e-5), (31, 0.6): (0.0, 1e-4)}, 1e-10)


@pytest.mark.parametrize("values, key", [({"a": 3.0, "b": -5.0}, "b"), ({"a": -5.0, "b": 3.0}, "a"),
                                         ({"a": 2.0, "b": 1.0}, "a"), ({"a": 1.0, "b": 2.0}, "b")])
def test_worst_either_order(values, key):
    assert pfdcp.worst(values) == (key, values[key])


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": "x"}])
def test_worst_garbled(values):
    with pytest.raises(MeasureError):
        pfdcp.worst(values)


# STIMULUS
def test_schedule_holds_each_offset():
    rises, steps = pfdcp._schedule([0.0, 5e-12])
    assert len(rises) == pfdcp.LEAD + 2 * pfdcp.HOLD
    assert np.allclose(np.diff(rises), pfdcp.T_REF)
    assert list(steps) == [0.0] * (pfdcp.LEAD + pfdcp.HOLD) + [5e-12] * pfdcp.HOLD


def test_order_ascending():
    offsets = [-1e-9, 5e-12, 0.0, 2e-10, -5e-12, 1e-9, -2e-10, 4e-11]
    assert [offsets[index] for index in pfdcp._order(offsets)] == sorted(offsets)


def test_code_bits():
    assert pfdcp.code_bits(9) == {"icp0": 1, "icp1": 0, "icp2": 0, "icp3": 1, "icp4": 0}
    with pytest.raises(ValueError):
        pfdcp.code_bits(32)


def test_latest_agreeing_takes_two_cycle_windows_of_a_steady_alternation():
    series = [0.5e-15] + [0.010e-15, -0.011e-15] * 8
    first, second = pfdcp.latest_agreeing(series, 25e-6)
    assert first == pytest.approx(-0.0005e-15) and second == pytest.approx(-0.0005e-15)


def test_latest_agreeing_refuses_a_growing_alternation():
    series = [0.1e-15 * 1.5 ** index * (-1) ** index for index in range(16)]
    assert pfdcp.latest_agreeing(series, 25e-6) == series[-2:]


# LOCK-POINT BRACKET

def fake_runs(monkeypatch, lock):
    """pfdcp's runs replaced by a straight charge line through lock; returns the offsets each run asked for."""
    asked = []

    def settled_steps(here, code, offsets, level=None):
        asked.append(tuple(offsets))
        return steps_for(np.asarray(offsets, dtype=float), lock=lock)

    monkeypatch.setattr(pfdcp, "_settled_steps", settled_steps)
    return asked


def test_bracket_keeps_clear_of_offsets_already_run(monkeypatch):
    # a lock point 0.8 ps beyond the window's last offset: the bracket's centre would land 1 ps from it
    asked = fake_runs(monkeypatch, 30.8e-12)
    lock, slope, _ = pfdcp.lock_point({"vdd": 1.14}, 31, 0.72, pfdcp.END_OFFSETS)
    assert lock == pytest.approx(30.8e-12, abs=1e-15)
    assert slope == pytest.approx(I_CP, rel=1e-6)
    offsets = np.sort(np.concatenate(asked))
    assert len(asked) == 2
    assert np.min(np.diff(offsets)) > pfdcp.BRACKET_SPACING


def test_bracket_finds_a_far_lock_point_on_the_other_side(monkeypatch):
    asked = fake_runs(monkeypatch, -80e-12)
    lock, _, _ = pfdcp.lock_point({"vdd": 1.14}, 0, 0.42, pfdcp.END_OFFSETS)
    assert lock == pytest.approx(-80e-12, abs=1e-15)
    assert np.min(np.diff(np.sort(np.concatenate(asked)))) > pfdcp.BRACKET_SPACING


def test_bracket_rejudges_and_holds_an_earlier_offset_longer(monkeypatch):
    # A convex curve through zero at -37 ps: the first run's slope at -30 ps is the chord to -10 ps, and the
    # bracket's points next to it lower that slope, so windows 0.017 fC apart agree at first and not afterwards.
    def charge(offset):
        return 0.2e-15 * (np.exp((offset + 37e-12) / 20e-12) - 1)

    holds = []

    def steps(here, code, level, offsets, hold=pfdcp.HOLD):
        holds.append((tuple(round(offset * 1e12, 3) for offset in offsets), hold))
        made = []
        for offset in offsets:
            spread = 0.017e-15 if abs(offset + 30e-12) < 1e-15 and hold == pfdcp.HOLD else 0.0
            series = [charge(offset) - spread / 2, charge(offset) + spread / 2] * hold
            made.append({"offset": offset, "charges": series[-2:], "series": series[: hold - 1]})
        return made

    monkeypatch.setattr(pfdcp, "_steps", steps)
    lock, _, found = pfdcp.lock_point({"vdd": 1.2}, 0, 0.45, pfdcp.END_OFFSETS)
    assert lock == pytest.approx(-37e-12, abs=1.5e-12)     # straight lines between points of a convex curve
    assert ((-30.0,), pfdcp.HOLD_LONGER[0]) in holds
    pfdcp.settled(found)


# FAR LOCK POINTS
def drifting_runs(monkeypatch, lock, cycles=6.0, drift=2e-15, slope=17e-6):
    """pfdcp's transients replaced by a straight charge line through lock, each offset's cycles closing in on it
    over `cycles` with a start that grows with the offset's distance from zero. Returns the holds asked for."""
    holds = []

    def steps(here, code, level, offsets, hold=pfdcp.HOLD):
        holds.append(hold)
        made = []
        for offset in offsets:
            start = drift * abs(offset) / 80e-12
            series = [slope * (offset - lock) + start * np.exp(-index / cycles) for index in range(1, hold)]
            made.append({"offset": offset, "charges": series[-2:], "series": series})
        return made

    monkeypatch.setattr(pfdcp, "_steps", steps)
    return holds


@pytest.mark.parametrize("lock", [79e-12, -79e-12])
def test_far_lock_point_settles_on_longer_holds(monkeypatch, lock):
    holds = drifting_runs(monkeypatch, lock)
    found, slope, steps = pfdcp.lock_point({"vdd": 1.14}, 0, 0.72, pfdcp.END_OFFSETS)
    assert found == pytest.approx(lock, abs=1.5e-12)
    assert slope == pytest.approx(17e-6, rel=0.05)
    assert max(holds) > 16
    pfdcp.settled(steps)


def test_far_lock_point_failed_on_the_first_holds(monkeypatch):
    drifting_runs(monkeypatch, 79e-12)
    monkeypatch.setattr(pfdcp, "HOLD_LONGER", (8, 16))
    with pytest.raises(MeasureError, match="apart"):
        pfdcp.lock_point({"vdd": 1.14}, 0, 0.72, pfdcp.END_OFFSETS)


def test_far_lock_point_that_never_settles_fails(monkeypatch):
    def steps(here, code, level, offsets, hold=pfdcp.HOLD):
        made = []
        for offset in offsets:
            series = [17e-6 * (offset - 79e-12) + 0.1e-15 * 1.5 ** index * (-1) ** index for index in range(1, hold)]
            made.append({"offset": offset, "charges": series[-2:], "series": series})
        return made

    monkeypatch.setattr(pfdcp, "_steps", steps)
    with pytest.raises(MeasureError):
        pfdcp.lock_point({"vdd": 1.14}, 0, 0.72, pfdcp.END_OFFSETS)


def test_longer_hold_rejudges_the_other_offsets(monkeypatch):
    # The first run's window pair at +10 ps is off by 0.4 fC, which steepens the curve at +30 ps and widens that
    # offset's allowance. Once +10 ps is held longer, the windows at +30 ps, 0.0375 fC apart, no longer agree.
    slope = 25e-6
    holds = []

    def steps(here, code, level, offsets, hold=pfdcp.HOLD):
        holds.append((tuple(round(offset * 1e12, 3) for offset in offsets), hold))
        made = []
        for offset in offsets:
            charge = slope * offset
            if hold == pfdcp.HOLD and abs(offset - 10e-12) < 1e-15:
                pair = [charge - 0.6e-15, charge - 0.2e-15]
            elif hold == pfdcp.HOLD and abs(offset - 30e-12) < 1e-15:
                pair = [charge, charge + 0.0375e-15]
            else:
                pair = [charge, charge]
            series = ([charge] * hold)[: hold - 3] + pair
            made.append({"offset": offset, "charges": pair, "series": series})
        return made

    monkeypatch.setattr(pfdcp, "_steps", steps)
    lock, found_slope, found = pfdcp.lock_point({"vdd": 1.2}, 0, 0.45, pfdcp.END_OFFSETS)
    assert lock == pytest.approx(0.0, abs=1e-15)
    assert found_slope == pytest.approx(slope, rel=1e-6)
    assert ((30.0,), pfdcp.HOLD_LONGER[1]) in holds or ((30.0,), pfdcp.HOLD_LONGER[0]) in holds
    pfdcp.settled(found)


# STEP OFFSETS

def readings_for(requested, skew=3e-12, moves=None, hold=pfdcp.HOLD):
    moves = np.zeros(len(requested)) if moves is None else np.asarray(moves)
    steps = [offset + skew + move for offset, move in zip(requested, moves) for _ in range(hold)]
    return np.array([requested[0] + skew] * pfdcp.LEAD + steps)


def test_step_offsets_known_answer():
    requested = np.array([-400, -20, 0, 20, 400]) * 1e-12
    moves = np.array([0, 0, 0, 0, 2e-12])
    offsets = pfdcp.step_offsets(readings_for(requested, moves=moves), requested)
    assert offsets == pytest.approx(requested + 3e-12 + moves, abs=1e-16)


def test_step_offsets_cycle_scatter_fails():
    requested = np.array([-20, 0, 20]) * 1e-12
    readings = readings_for(requested)
    readings[pfdcp.LEAD + 1] += 2.5e-12
    with pytest.raises(MeasureError, match="its step reads"):
        pfdcp.step_offsets(readings, requested)


@pytest.mark.parametrize("order", [1, -1])
def test_step_offsets_wrong_pairing_fails_either_way(order):
    requested = np.array([-20, 0, 20]) * 1e-12
    moves = np.array([0, 0, 12e-12])[::order]
    with pytest.raises(MeasureError, match="requested"):
        pfdcp.step_offsets(readings_for(requested, moves=moves), requested)


def test_step_offsets_missing_or_garbled_readings_fail():
    requested = np.array([-20, 0, 20]) * 1e-12
    readings = readings_for(requested)
    with pytest.raises(MeasureError, match="readings"):
        pfdcp.step_offsets(readings[:-1], requested)
    readings[5] = np.nan
    with pytest.raises(MeasureError, match="readings"):
        pfdcp.step_offsets(readings, requested)


# RUNS OF A MISMATCH SAMPLE
def _stub_bench(monkeypatch, seed):
    """The bench's main with its simulations stubbed: every code's currents equal, a lock point of +2 ps with
    I_cp of slope at code 0 and -1 ps at code 31. Returns the list of oscillator-gain calls."""
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setattr(pfdcp.spice, "corner", lambda: {"name": "tt", "vdd": 1.2, "temp": 27})
    levels = pfdcp.window_levels(1.2)
    monkeypatch.setattr(pfdcp, "pump_currents", lambda here, codes, levels, idle: {
        (code, level): (I_CP, I_CP, 0.0) for code in codes for level in levels})
    monkeypatch.setattr(pfdcp, "overlap", lambda here: 100e-12)
    calls = []
    monkeypatch.setattr(pfdcp, "oscillator_gain", lambda here: calls.append(here) or (6, 5.0e9, 250e6))
    monkeypatch.setattr(pfdcp, "lock_point",
                        lambda here, code, level, run: ((2e-12 if code == 0 else -1e-12), I_CP, []))
    monkeypatch.setattr(pfdcp, "ripple_at", lambda steps, lock: 1e-6)
    monkeypatch.setattr(pfdcp, "spur_dbc", lambda gain, ripple: -80.0)
    monkeypatch.setattr(pfdcp, "_STEPS", {"run": [{"kick": (1e-3, 1e-4)}]})
    assert len(levels) == 3
    return calls


def test_a_mismatch_sample_runs_no_oscillator_and_prints_no_spur(monkeypatch, capsys):
    calls = _stub_bench(monkeypatch, "3")
    pfdcp.main()
    out = capsys.readouterr().out
    assert calls == []
    assert "spe_ps = 2.000" in out
    assert "spur_dbc" not in out and "kvco_mhz_per_v" not in out


def test_a_nominal_run_measures_the_oscillator_and_prints_the_spur(monkeypatch, capsys):
    calls = _stub_bench(monkeypatch, "")
    pfdcp.main()
    out = capsys.readouterr().out
    assert len(calls) == 1
    assert "spur_dbc = -80.00" in out and "kvco_mhz_per_v = 250.00" in out
    assert "spe_ps = 2.000" in out


def test_a_garbled_seed_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "three")
    with pytest.raises(ValueError):
        pfdcp.spice.mismatch_sample()
