from pathlib import Path

import numpy as np
import pytest

from model.measure import (MeasureError, count_edges, crossings, frequency, judge_cycles, net_charge,
                           phase_errors, read_wrdata, settled_error, supply_power)

CASES = Path(__file__).parent / "cases"

REF_PERIOD = 6.4e-9
OSC_PERIOD = 200e-12


def uneven_sine(frequency_hz, cycles, points_per_cycle=50, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, cycles * points_per_cycle) / (frequency_hz * points_per_cycle)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t, np.sin(2 * np.pi * frequency_hz * t + 0.3)


def ten_cycle_run(fb_lead=300e-12, pump_sign=-1, pump_current=40e-6, dropped_osc_edge=None,
                  osc_period=OSC_PERIOD):
    """Divided oscillator edges, a reference fb_lead late, and the pump on between the two edges."""
    osc = 1e-9 + osc_period * np.arange(32 * 13)
    fb = osc[::32] + 150e-12
    ref = fb[1] + fb_lead + REF_PERIOD * np.arange(11)
    if dropped_osc_edge is not None:
        osc = np.delete(osc, dropped_osc_edge)

    t = np.arange(0.0, fb[-1] + 1e-9, 1e-12)
    current = np.zeros_like(t)
    for early, late in zip(np.minimum(fb[1:12], ref), np.maximum(fb[1:12], ref)):
        current[(t >= early) & (t < late)] = pump_sign * pump_current
    q = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))
    return ref, fb, osc, net_charge(t, q, ref)


# WRDATA FILES

@pytest.mark.parametrize("case", ["measure_pulse_plain.txt", "measure_pulse_named.txt"])
def test_read_wrdata_with_and_without_header(case):
    t, vectors = read_wrdata(CASES / case, ["v(a)", "v(b)"])
    assert t.size == 32
    assert t[0] == 0.0 and t[-1] == pytest.approx(1e-9, rel=1e-12)
    assert vectors["v(a)"][11] == pytest.approx(1.2, rel=1e-12)
    assert vectors["v(b)"][-1] == pytest.approx(1.19283944e-02, rel=1e-9)


def test_read_wrdata_single_vector_from_pair():
    t, vectors = read_wrdata(CASES / "measure_supply.txt", ["v(vdd)", "i(vdd)"])
    assert t.size == 7
    assert np.all(vectors["v(vdd)"] == 1.2)


@pytest.mark.parametrize("case, names, message", [
    ("measure_absent.txt", ["v(a)", "v(b)"], "cannot read"),
    ("measure_empty.txt", ["v(a)", "v(b)"], "empty"),
    ("measure_one_row.txt", ["v(a)", "v(b)"], "1 data rows"),
    ("measure_garbled_text.txt", ["v(a)", "v(b)"], "non-numeric"),
    ("measure_missing_column.txt", ["v(a)", "v(b)"], "3 columns"),
    ("measure_truncated.txt", ["v(a)", "v(b)"], "2 columns"),
    ("measure_time_reversed.txt", ["v(a)", "v(b)"], "does not increase"),
    ("measure_header_mismatch.txt", ["v(a)", "v(b)"], "header names"),
    ("measure_nan.txt", ["v(a)", "v(b)"], "not finite"),
    ("measure_time_columns_differ.txt", ["v(a)", "v(b)"], "time column"),
    ("measure_pulse_single_scale.txt", ["v(a)", "v(b)"], "wr_singlescale"),
    ("measure_pulse_plain.txt", ["v(a)"], "4 columns, 2 expected"),
    ("measure_pulse_plain.txt", ["v(a)", "v(b)", "v(c)"], "4 columns, 6 expected"),
    ("measure_pulse_named.txt", ["v(b)", "v(a)"], "header names"),
    ("measure_pulse_named.txt", [], "no vector names"),
    ("measure_pulse_named.txt", ["v(a)", "V(A)"], "repeat"),
])
def test_read_wrdata_refuses_bad_files(case, names, message):
    with pytest.raises(MeasureError, match=message.replace("(", r"\(").replace(")", r"\)")):
        read_wrdata(CASES / case, names)


def test_read_wrdata_refuses_binary(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(a)"])


# CROSSINGS AND FREQUENCY

def test_crossings_of_ngspice_pulse():
    t, vectors = read_wrdata(CASES / "measure_pulse_named.txt", ["v(a)", "v(b)"])
    assert crossings(t, vectors["v(a)"], 0.6) == pytest.approx([50e-12], abs=1e-16)
    assert crossings(t, vectors["v(a)"], 0.6, rising=False) == pytest.approx([550e-12], abs=1e-16)


def test_crossings_direction_and_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 4.0, 0.0])
    assert crossings(t, v, 0.25) == pytest.approx([0.25, 2.0625])
    assert crossings(t, v, 0.25, rising=False) == pytest.approx([1.75, 3.9375])
    assert crossings(t, v, 5.0).size == 0


def test_frequency_of_uneven_sine():
    t, v = uneven_sine(5.0e9, cycles=40)
    assert frequency(t, v, 0.0, 1e-9, 7e-9) == pytest.approx(5.0e9, rel=1e-4)
    assert frequency(t, 0.4 * v + 0.6, 0.6, 0.5e-9, 7.9e-9) == pytest.approx(5.0e9, rel=1e-4)


def test_frequency_counts_only_the_window():
    t = np.linspace(0.0, 20e-9, 20001)
    slow = t > 10e-9
    phase = 2 * np.pi * np.where(slow, 5.0e9 * 10e-9 + 4.0e9 * (t - 10e-9), 5.0e9 * t)
    v = np.sin(phase)
    assert frequency(t, v, 0.0, 0.0, 9.9e-9) == pytest.approx(5.0e9, rel=1e-4)
    assert frequency(t, v, 0.0, 10.1e-9, 20e-9) == pytest.approx(4.0e9, rel=1e-4)


def test_frequency_needs_three_crossings():
    t, v = uneven_sine(5.0e9, cycles=40)
    with pytest.raises(MeasureError, match="2 rising crossings"):
        frequency(t, v, 0.0, 1e-9, 1.5e-9)
    with pytest.raises(MeasureError, match="outside the waveform"):
        frequency(t, v, 0.0, 1e-9, 9e-9)
    with pytest.raises(MeasureError, match="empty window"):
        frequency(t, v, 0.0, 3e-9, 2e-9)


def test_count_edges_half_open():
    edges = np.array([1.0, 2.0, 3.0, 4.0])
    assert count_edges(edges, 2.0, 4.0) == 2
    assert count_edges(edges, 0.5, 4.5) == 4
    assert count_edges(edges, 4.5, 5.0) == 0


# PHASE ERROR

@pytest.mark.parametrize("offset", [40e-12, -40e-12])
def test_phase_errors_sign(offset):
    ref = 1e-9 + REF_PERIOD * np.arange(12)
    fb = ref + offset
    assert phase_errors(ref, fb) == pytest.approx(np.full(12, offset), abs=1e-18)


def test_phase_errors_picks_nearest_feedback_edge():
    ref = REF_PERIOD * np.arange(1, 6)
    fb = np.sort(np.concatenate((ref + 40e-12, ref[1:] - 2.5e-9)))
    assert phase_errors(ref, fb) == pytest.approx(np.full(5, 40e-12), abs=1e-18)


def test_phase_errors_refuses_reference_edge_without_feedback():
    ref = REF_PERIOD * np.arange(1, 6)
    fb = np.delete(ref + 40e-12, 2)
    with pytest.raises(MeasureError, match="reference edge 2"):
        phase_errors(ref, fb)
    with pytest.raises(MeasureError, match="at least 2"):
        phase_errors(ref[:1], fb)
    with pytest.raises(MeasureError, match="feedback edges has 0"):
        phase_errors(ref, [])


@pytest.mark.parametrize("errors", [
    [1e-9, 5e-12, -30e-12, 2e-12, 1e-12, 0.0, 3e-12, -2e-12, 4e-12, 1e-12, 2e-12],
    [1e-9, 5e-12, 2e-12, 2e-12, 1e-12, 0.0, 3e-12, -2e-12, 4e-12, 1e-12, -30e-12],
    [1e-9, -30e-12, 2e-12, 2e-12, 1e-12, 0.0, 3e-12, -2e-12, 4e-12, 1e-12, 2e-12],
])
def test_settled_error_picks_largest_in_any_position(errors):
    assert settled_error(errors) == pytest.approx(30e-12)


def test_settled_error_window():
    errors = [50e-12, 1e-12, 2e-12, 3e-12]
    assert settled_error(errors, cycles=3) == pytest.approx(3e-12)
    assert settled_error(errors[::-1], cycles=3) == pytest.approx(50e-12)
    with pytest.raises(MeasureError, match="last 10 cycles"):
        settled_error(errors)
    with pytest.raises(MeasureError, match="positive whole"):
        settled_error(errors, cycles=0)


# CHARGE AND THE TEN-CYCLE JUDGE

def test_net_charge_of_known_ramp():
    t = np.linspace(0.0, 10e-9, 1001)
    q = 2e-15 * t / 1e-9 - 1e-15 * np.maximum(t - 5e-9, 0.0) / 1e-9 * 3
    charges = net_charge(t, q, [1e-9, 3e-9, 5e-9, 7.5e-9])
    assert charges == pytest.approx([4e-15, 4e-15, -2.5e-15], abs=1e-24)


def test_net_charge_refuses_edges_outside_waveform():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError, match="outside the waveform"):
        net_charge(t, t, [1e-9, 11e-9])
    with pytest.raises(MeasureError, match="at least 2"):
        net_charge(t, t, [1e-9])


def test_judge_scores_ten_on_late_reference():
    ref, fb, osc, charges = ten_cycle_run()
    assert phase_errors(ref, fb) == pytest.approx(np.full(11, -300e-12), abs=1e-18)
    assert charges == pytest.approx(np.full(10, -12e-15), rel=1e-3)
    score, verdicts = judge_cycles(ref, fb, osc, charges, static_error=20e-12)
    assert score == 10
    assert [ok for ok, _ in verdicts] == [True] * 10


def test_judge_scores_ten_on_early_reference_with_up_charge():
    ref, fb, osc, charges = ten_cycle_run(fb_lead=-300e-12, pump_sign=+1)
    assert judge_cycles(ref, fb, osc, charges, static_error=-20e-12)[0] == 10


def test_judge_counts_over_the_feedback_period():
    # a 0.5 % fast oscillator slips 32 ps a cycle, so some reference intervals hold 33 of its edges
    ref, fb, osc, charges = ten_cycle_run(osc_period=0.995 * OSC_PERIOD)
    assert max(count_edges(osc, start, stop) for start, stop in zip(ref[:-1], ref[1:])) == 33
    assert judge_cycles(ref, fb, osc, charges, static_error=20e-12)[0] == 10


def test_judge_scores_zero_with_up_and_dn_swapped():
    ref, fb, osc, charges = ten_cycle_run(pump_sign=+1)
    score, verdicts = judge_cycles(ref, fb, osc, charges, static_error=20e-12)
    assert score == 0
    assert all("opposes" in reason for _, reason in verdicts)


def test_judge_counts_short_oscillator_cycle_as_bad():
    ref, fb, osc, charges = ten_cycle_run(dropped_osc_edge=32 * 4 + 10)
    score, verdicts = judge_cycles(ref, fb, osc, charges, static_error=20e-12)
    assert score == 9
    assert not verdicts[3][0] and "31 oscillator edges" in verdicts[3][1]


def test_judge_never_counts_zero_charge_or_zero_error():
    ref, fb, osc, charges = ten_cycle_run()
    assert judge_cycles(ref, fb, osc, np.zeros(10), static_error=0.0)[0] == 0
    static_error = phase_errors(ref, fb)[0]
    verdicts = judge_cycles(ref, fb, osc, charges, static_error=static_error)[1]
    assert not verdicts[0][0] and "a zero" in verdicts[0][1]


def test_judge_corrects_by_static_error():
    ref, fb, osc, charges = ten_cycle_run(fb_lead=30e-12, pump_sign=+1, pump_current=1e-6)
    assert judge_cycles(ref, fb, osc, charges, static_error=-60e-12)[0] == 10
    assert judge_cycles(ref, fb, osc, charges, static_error=0.0)[0] == 0


def test_judge_refuses_mismatched_inputs():
    ref, fb, osc, charges = ten_cycle_run()
    with pytest.raises(MeasureError, match="9 charges for 10"):
        judge_cycles(ref, fb, osc, charges[:9], static_error=0.0)
    with pytest.raises(MeasureError, match="oscillator edges has 0"):
        judge_cycles(ref, fb, [], charges, static_error=0.0)
    with pytest.raises(MeasureError, match="static error is not finite"):
        judge_cycles(ref, fb, osc, charges, static_error=np.nan)
    with pytest.raises(MeasureError, match="no feedback edge"):
        judge_cycles(ref, fb[:8], osc, charges, static_error=0.0)


# SUPPLY POWER

def test_supply_power_sign_from_ngspice():
    # 1.2 V source loaded by 120 ohm: ngspice reports i(vdd) = -10 mA, and 12 mW is drawn
    t, vectors = read_wrdata(CASES / "measure_supply.txt", ["v(vdd)", "i(vdd)"])
    assert vectors["i(vdd)"][0] == pytest.approx(-10e-3)
    power = supply_power(t, vectors["i(vdd)"], 1.2, t[1], t[-1])
    assert power == pytest.approx(12e-3, rel=1e-9)
    assert supply_power(t, vectors["i(vdd)"], vectors["v(vdd)"], 0.5 * t[2], t[-2]) == pytest.approx(12e-3)


def test_supply_power_trapezoid_over_window():
    t = np.sort(np.concatenate(([0.0, 2e-9], np.random.default_rng(3).uniform(0.0, 2e-9, 37))))
    i_vdd = -(1e-3 + 1e-3 * t / 1e-9)
    assert supply_power(t, i_vdd, 1.2, 0.25e-9, 1.25e-9) == pytest.approx(1.2 * 1.75e-3, rel=1e-12)
    vdd = 1.2 + 0.1 * t / 1e-9
    expected = 1e-3 * (1.2 + (1.2 * 1.0 + 0.1 * 1.0) * 1.0 / 2 + 0.1 * 1.0 / 3) / 1.0
    assert supply_power(t, i_vdd, vdd, 0.0, 1e-9) == pytest.approx(expected, rel=1e-3)


# IN-MEMORY GARBAGE

GOOD_T = np.linspace(0.0, 1e-9, 11)
GOOD_V = np.sin(2 * np.pi * 5e9 * GOOD_T)


@pytest.mark.parametrize("t, v, message", [
    ([], [], "at least 2"),
    ([0.0], [1.0], "at least 2"),
    (GOOD_T, GOOD_V[:-1], "10 samples"),
    (GOOD_T[::-1], GOOD_V, "does not increase"),
    (np.r_[GOOD_T[:5], GOOD_T[4:]], np.r_[GOOD_V[:5], GOOD_V[4:]], "does not increase"),
    (GOOD_T, np.r_[GOOD_V[:3], np.nan, GOOD_V[4:]], "not finite at index 3"),
    (np.r_[GOOD_T[:-1], np.inf], GOOD_V, "not finite"),
    (GOOD_T, ["a"] * 11, "not numeric"),
    (GOOD_T, np.vstack((GOOD_V, GOOD_V)), "one-dimensional"),
    (None, GOOD_V, "one-dimensional"),
])
def test_waveform_functions_refuse_bad_arrays(t, v, message):
    with pytest.raises(MeasureError, match=message):
        crossings(t, v, 0.0)
    with pytest.raises(MeasureError, match=message):
        frequency(t, v, 0.0, 0.0, 1e-9)
    with pytest.raises(MeasureError, match=message):
        net_charge(t, v, [0.0, 1e-9])
    with pytest.raises(MeasureError, match=message):
        supply_power(t, v, 1.2, 0.0, 1e-9)


@pytest.mark.parametrize("edges", [[], [1.0, np.nan], [2.0, 1.0], [1.0, 1.0], "x"])
def test_edge_functions_refuse_bad_edges(edges):
    with pytest.raises(MeasureError):
        count_edges(edges, 0.0, 3.0)
    with pytest.raises(MeasureError):
        phase_errors(edges, [1.0, 2.0])
    with pytest.raises(MeasureError):
        phase_errors([1.0, 2.0], edges)


@pytest.mark.parametrize("errors", [[], [np.nan] * 12, [[1e-12] * 12]])
def test_settled_error_refuses_bad_errors(errors):
    with pytest.raises(MeasureError):
        settled_error(errors)


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)
