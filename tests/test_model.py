import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import loop as phase_loop
from model.calibration import BandTable
from model.loop import Loop, ModelError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_bench  # noqa: E402

# Nominal loop of the architecture's budget
NOMINAL = Loop(kvco=280e6, icp=71e-6, r1=21.8e3, c1=13.2e-12, c2=1.10e-12)


def curve_loop(shift=0.0, slope=1.0):
    """NOMINAL with a measured-style charge curve: slope times icp, through zero at shift, flattening to the
    plain pump current beyond 100 ps."""
    offsets = np.array([-1.2e-9, -0.4e-9, -0.1e-9, -0.02e-9, 0.0, 0.02e-9, 0.1e-9, 0.4e-9, 1.2e-9]) + shift
    charges = []
    for offset in offsets - shift:
        inner = slope * 71e-6 * np.clip(offset, -20e-12, 20e-12)
        charges.append(inner + 71e-6 * (offset - np.clip(offset, -20e-12, 20e-12)))
    return replace(NOMINAL, offsets=tuple(offsets), charges=tuple(charges))


# OPEN LOOP
def test_nominal_loop_crosses_at_2_mhz_with_56_7_degrees():
    frequency, margin = phase_loop.crossover(NOMINAL)
    # the budget's element values are rounded to three figures, which leaves the crossover at 1.990 MHz
    assert frequency == pytest.approx(1.990e6, abs=5e3)
    assert frequency == pytest.approx(2.0e6, rel=0.01)
    assert margin == pytest.approx(56.7, abs=0.05)


def test_detector_gain_and_pump_current_act_alike():
    doubled = phase_loop.crossover(replace(NOMINAL, icp=142e-6))
    assert phase_loop.crossover(replace(NOMINAL, kd=2.0)) == pytest.approx(doubled)
    assert 1.6 < doubled[0] / phase_loop.crossover(NOMINAL)[0] < 2.0


def test_delay_costs_phase():
    frequency, margin = phase_loop.crossover(replace(NOMINAL, delay=0.5e-9))
    assert frequency == pytest.approx(phase_loop.crossover(NOMINAL)[0], rel=1e-3)
    assert margin == pytest.approx(56.7 - 360 * frequency * 0.5e-9, abs=0.05)


def test_phase_is_unwrapped_past_minus_180_degrees():
    """C1 and C2 swapped put the zero far above the crossover, so the margin goes negative, not near 360."""
    swapped = replace(NOMINAL, c1=1.10e-12, c2=13.2e-12)
    frequency, margin = phase_loop.crossover(swapped)
    assert margin < 0
    assert np.angle(phase_loop.open_loop(swapped, frequency), deg=True) == pytest.approx(
        phase_loop.phase(swapped, frequency) + 360, abs=1e-6)


def test_a_loop_without_crossing_fails():
    with pytest.raises(ModelError):
        phase_loop.crossover(replace(NOMINAL, kvco=1.0))


@pytest.mark.parametrize("change", [{"icp": -71e-6}, {"c1": 0.0}, {"kvco": float("nan")}, {"delay": 4e-9},
                                    {"offsets": (0.0, 1e-9), "charges": (0.0,)},
                                    {"offsets": (1e-9, 0.0, -1e-9), "charges": (-1e-13, 0.0, 1e-13)},
                                    {"offsets": (-1e-9, 0.0, 1e-9), "charges": (1e-13, 2e-13, 3e-13)}])
def test_garbled_loop_parameters_fail(change):
    with pytest.raises(ModelError):
        replace(NOMINAL, **change)


# SAMPLED STEP RESPONSE
def test_small_step_follows_the_linear_loop():
    step, cycles = 10e-12, 800
    sampled = phase_loop.step_errors(NOMINAL, step, cycles)
    linear = phase_loop.linear_step_errors(NOMINAL, step, cycles)
    assert sampled[0] == pytest.approx(step, rel=0.01)
    assert np.max(np.abs(sampled - linear)) < 0.07 * step


def test_sampled_and_linear_converge_as_the_loop_slows():
    """The sampled loop differs from the continuous one by about f_c T_ref, so a ten times slower loop must
    agree ten times better."""
    step = 10e-12
    gaps = []
    for scale in (1.0, 0.1):
        slow = replace(NOMINAL, kvco=280e6 * scale, r1=21.8e3 / np.sqrt(scale))
        cycles = int(800 / np.sqrt(scale))
        gap = phase_loop.step_errors(slow, step, cycles) - phase_loop.linear_step_errors(slow, step, cycles)
        gaps.append(np.max(np.abs(gap)) / step)
    assert gaps[1] < 0.025
    assert gaps[1] < gaps[0] / 2


@pytest.mark.parametrize("step", [1e-9, -1e-9])
def test_step_sign_and_settling(step):
    errors = phase_loop.step_errors(NOMINAL, step, 600)
    assert errors[0] == pytest.approx(step, rel=0.01)
    assert np.sign(errors[1] - errors[0]) == -np.sign(step)
    assert abs(errors[-1]) < 1e-3 * abs(step)


def test_settle_cycles_matches_the_linear_loop():
    linear = phase_loop.linear_step_errors(NOMINAL, 1e-12, 1000)
    outside = np.flatnonzero(np.abs(linear) > 0.01e-12)
    expected = outside[-1] + 1
    found = phase_loop.settle_cycles(NOMINAL, 1e-12)
    assert abs(found - expected) <= 0.1 * expected


def test_static_error_of_a_shifted_curve():
    shifted = curve_loop(shift=5e-12)
    assert phase_loop.static_error(shifted) == pytest.approx(5e-12, abs=1e-15)
    errors = phase_loop.step_errors(shifted, 1e-9, 800)
    assert errors[0] == pytest.approx(1e-9 + 5e-12, rel=0.01)
    assert errors[-1] == pytest.approx(5e-12, abs=0.5e-12)


def test_steep_curve_near_zero_only_speeds_small_errors():
    """A slope of 2 within 20 ps must hardly change a 1 ns step's first cycles but must change a 10 ps one."""
    plain, steep = curve_loop(slope=1.0), curve_loop(slope=2.0)
    large = [phase_loop.step_errors(loop, 1e-9, 5) for loop in (plain, steep)]
    small = [phase_loop.step_errors(loop, 10e-12, 5) for loop in (plain, steep)]
    assert abs(large[1][4] - large[0][4]) < 0.01 * 1e-9
    assert (small[0][0] - small[0][4]) * 1.7 < small[1][0] - small[1][4]


def test_charge_beyond_the_curve_adds_pump_current():
    loop = curve_loop()
    assert phase_loop.charge(loop, 2.2e-9) == pytest.approx(phase_loop.charge(loop, 1.2e-9) + 71e-6 * 1e-9)
    assert phase_loop.charge(loop, 1.0) == pytest.approx(phase_loop.charge(loop, 0.9 * loop.t_ref))


def test_settling_of_a_zero_step_fails():
    with pytest.raises(ModelError):
        phase_loop.settle_cycles(NOMINAL, 0.0)


# ACQUISITION
def test_lock_windows_in_lock_and_off_frequency():
    locked = phase_loop.lock_windows(NOMINAL, 0.6, 0.0, 256, 256, 1, 3)
    assert locked == 3
    # the nominal loop pulls 84 MHz in within a third of a period, so no window misses
    assert phase_loop.lock_windows(NOMINAL, 0.3, 0.0, 256, 256, 1, 3) == 3
    # a loop fifty times weaker slips about three cycles in the first window, which then misses
    weak = replace(NOMINAL, icp=71e-6 / 50, r1=21.8e3 * 7)
    errors, _ = phase_loop.simulate(weak, 256, 0.0, 0.3, 0.3)
    assert errors[255] > 2 * weak.t_ref
    assert phase_loop.lock_windows(weak, 0.3, 0.0, 256, 256, 1, 3) == 4


# BENCH HELPERS
def test_chain_latency_traces_each_stage():
    """A tank at 5 GHz, a divide-by-2 30 ps behind either tank crossing, a buffer 80 ps behind, a divide-by-2
    toggling 100 ps after the buffer's rising edge, and a last buffer 50 ps behind that: 260 ps in all."""
    time = np.arange(0.0, 20e-9, 1e-12)
    tank = np.sin(2 * np.pi * 5e9 * time)
    half = np.sign(np.sin(2 * np.pi * 2.5e9 * (time - 30e-12)))
    buffered = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 2.5e9 * (time - 110e-12)))
    divided = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 1.25e9 * (time - 210e-12)))
    last = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 1.25e9 * (time - 260e-12)))
    names = ["tank", "half", "buffered", "divided", "last"]
    wave = dict(zip(names, [tank, half, buffered, divided, last]))
    assert model_bench.chain_latency(time, wave, names, ["buffered"], 1.2, 5e-9) == pytest.approx(260e-12, abs=2e-12)


def test_chain_latency_takes_only_rising_clock_edges():
    """A divide-by-2 toggling 250 ps after a rising clock edge is 50 ps after the clock's falling edge; taking
    either clock edge would read 200 ps less. The tank leads the clock by 10 + 20 ps."""
    time = np.arange(0.0, 20e-9, 1e-12)
    wave = {"tank": np.sin(2 * np.pi * 5e9 * (time + 30e-12)),
            "half": np.sign(np.sin(2 * np.pi * 2.5e9 * (time + 20e-12))),
            "clock": 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 2.5e9 * time)),
            "divided": 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 1.25e9 * (time - 250e-12)))}
    names = ["tank", "half", "clock", "divided"]
    assert model_bench.chain_latency(time, wave, names, ["clock"], 1.2, 5e-9) == pytest.approx(280e-12, abs=2e-12)


def test_chain_latency_through_differential_stages():
    """A tank at 5 GHz, a divide-by-2 30 ps behind either tank crossing, a current-mode divide-by-2 toggling
    50 ps after every other crossing of it, and a converter rising 100 ps after that stage's crossing: 180 ps.
    Read as a logic level, the middle stage would never cross vdd / 2."""
    time = np.arange(0.0, 20e-9, 1e-12)
    wave = {"tank": np.sin(2 * np.pi * 5e9 * time),
            "half": np.sign(np.sin(2 * np.pi * 2.5e9 * (time - 30e-12))),
            "stage": 0.2 * np.sign(np.sin(2 * np.pi * 1.25e9 * (time - 80e-12))),
            "out": 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 1.25e9 * (time - 180e-12)))}
    names = ["tank", "half", "stage", "out"]
    found = model_bench.chain_latency(time, wave, names, [], 1.2, 5e-9, differential=3)
    assert found == pytest.approx(180e-12, abs=2e-12)
    with pytest.raises(model_bench.BenchError):
        model_bench.chain_latency(time, wave, names, [], 1.2, 5e-9)


def test_chain_latency_without_edges_fails():
    time = np.arange(0.0, 20e-9, 1e-12)
    names = ["tank", "half", "last"]
    wave = {"tank": np.sin(2 * np.pi * 5e9 * time), "half": np.sin(2 * np.pi * 2.5e9 * time),
            "last": np.zeros_like(time)}
    with pytest.raises(model_bench.BenchError):
        model_bench.chain_latency(time, wave, names, [], 1.2, 5e-9)


def test_settling_time_known_answer():
    time = np.linspace(0, 4e-6, 4001)
    value = 10e-6 * (1 - np.exp(-np.clip(time - 50e-9, 0, None) / 100e-9))
    found = model_bench.settling_time(time, value, 50e-9, 0.01)
    assert found == pytest.approx(100e-9 * np.log(100), rel=0.01)


@pytest.mark.parametrize("value", [np.zeros(4001), np.full(4001, np.nan), np.linspace(0, 1e-5, 4001)])
def test_settling_time_refuses_a_bad_waveform(value):
    with pytest.raises(model_bench.BenchError):
        model_bench.settling_time(np.linspace(0, 4e-6, 4001), value, 50e-9, 0.01)


def pump_blocks():
    levels = [0.45, 0.6, 0.75]
    currents = {(code, level): ((5 + code) * 5e-6 * (1 + 0.1 * (level - 0.6)), (5 + code) * 5e-6)
                for code in range(32) for level in levels}
    return {"levels": levels, "currents": currents, "slopes": {0: 1.2, 31: 1.0}}


def test_pump_current_and_detector_gain_interpolate():
    pump = pump_blocks()
    assert model_bench.pump_current(pump, 9, 0.6) == pytest.approx(70e-6)
    assert model_bench.pump_current(pump, 9, 0.75) == pytest.approx(70e-6 * (1 + 0.0075))
    assert model_bench.detector_gain(pump, 0) == pytest.approx(1.2)
    assert model_bench.detector_gain(pump, 31) == pytest.approx(1.0)
    assert model_bench.detector_gain(pump, 15.5) == pytest.approx(1.1)


def test_pump_without_a_code_fails():
    pump = pump_blocks()
    del pump["currents"][9, 0.75]
    with pytest.raises(model_bench.BenchError):
        model_bench.pump_current(pump, 9, 0.7)


def blocks_for_bandwidth():
    levels = {"v_lo": 0.45, "v_mid": 0.6, "v_hi": 0.75}
    rows = [[5.9e9 - 45e6 * band + 84e6 * share for share in (0.0, 0.5, 1.0)] for band in range(32)]
    return {"levels": levels, "table": BandTable([0.45, 0.6, 0.75], rows), "pump": pump_blocks(),
            "filter": {"r1": 21.8e3, "c1": 13.2e-12, "c2": 0.7e-12}, "vctrl_c2": 1.1e-12, "delay": 0.0}


def test_bandwidth_extremes_come_from_the_worst_readings():
    cases, failed = model_bench.bandwidth(blocks_for_bandwidth(), model_bench.constants.read(), 0.1)
    frequencies = [case[0] for case in cases]
    low = min(cases, key=lambda case: case[0])
    high = max(cases, key=lambda case: case[0])
    assert not failed
    # more counts read means a smaller code and less bandwidth, so the extremes sit at opposite readings
    assert low[3] > high[3]
    assert min(frequencies) == low[0] and max(frequencies) == high[0]
    blocks = blocks_for_bandwidth()
    for frequency, margin, band, dn, code, vctrl in (low, high):
        expected = phase_loop.crossover(Loop(kvco=84e6 / 0.3, icp=(5 + code) * 5e-6 * (1 + 0.05 * (vctrl - 0.6)),
                                             kd=1.2 - 0.2 * code / 31, r1=21.8e3, c1=13.2e-12, c2=1.1e-12))
        assert (frequency, margin) == pytest.approx(expected, rel=1e-6)
    assert blocks["table"].gain(16, 0.6) == pytest.approx(84e6 / 0.3)


def test_evaluate_gives_every_figure_and_the_preset():
    blocks = blocks_for_bandwidth()
    offsets = [-1.2e-9, -0.1e-9, 0.0, 0.1e-9, 1.2e-9]
    blocks["pump"] |= {"offsets": offsets, "charges": [70e-6 * offset for offset in offsets]}
    blocks |= {"startup": 500e-9, "cpu_s": {"vco": 1.0}}
    result = model_bench.evaluate(blocks)
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "window_v", "lock_time_us", "band", "icp", "dn",
                 "vctrl_lock", "kd", "icp_ua", "kvco_mhz_per_v", "r1_kohm", "c1_pf", "c2_pf", "v_lo", "v_mid", "v_hi",
                 "bias_startup_ns", "settle_cycles", "cpu_s", "vctrl_c2_pf", "vctrl_others_pf", "c1_over_vctrl_c2",
                 "trim_fail_readings", "search_trim_fails"):
        assert np.isfinite(result[name]), name
    preset = result["preset"]
    assert set(preset) == {"band", "icp", "vctrl", "c1", "kvco", "params"}
    assert abs(preset["vctrl"] - 0.6) <= result["window_v"] + 1e-9
    assert blocks["table"].frequency(preset["band"], preset["vctrl"]) == pytest.approx(5.0e9)
    # reset, the sequence with 8 cycles of handshake on each of its nine windows, and three lock windows
    assert result["lock_time_us"] == pytest.approx((2 + 5056 + 72 + 3 * 136) * 12.8e-3)
    assert phase_loop.settle_cycles(preset["params"], 1e-9) == result["settle_cycles"]


def test_evaluate_refuses_blocks_without_a_detector_slope():
    blocks = blocks_for_bandwidth()
    blocks["pump"]["slopes"] = {}
    blocks |= {"startup": 500e-9, "cpu_s": {}}
    blocks["pump"] |= {"offsets": [-1e-9, 0.0, 1e-9], "charges": [-7e-14, 0.0, 7e-14]}
    with pytest.raises(model_bench.BenchError):
        model_bench.evaluate(blocks)


def test_a_smaller_gain_constant_lowers_every_bandwidth():
    results = []
    for k_t in (None, 400):
        blocks = blocks_for_bandwidth()
        offsets = [-1.2e-9, 0.0, 1.2e-9]
        blocks["pump"] |= {"offsets": offsets, "charges": [70e-6 * offset for offset in offsets]}
        blocks |= {"startup": 500e-9, "cpu_s": {}}
        results.append(model_bench.evaluate(blocks, k_t))
    own, smaller = results
    assert smaller["bw_max_mhz"] < own["bw_max_mhz"] and smaller["bw_min_mhz"] < own["bw_min_mhz"]
    assert smaller["icp"] < own["icp"]


# BANDS AS THE LOGIC LEAVES THEM
def blocks_with_weak_bands(weak=()):
    """blocks_for_bandwidth with the bands in weak at 8/34.4 of the gain, so that their gain count reads about 8,
    below DN_MIN. Every band keeps its frequency at V_mid."""
    blocks = blocks_for_bandwidth()
    rows = []
    for band in range(32):
        slope = 84e6 / 0.3 * (8 / 34.4 if band in weak else 1.0)
        rows.append([5.942e9 - 45e6 * band + slope * (level - 0.6) for level in (0.45, 0.6, 0.75)])
    blocks["table"] = BandTable([0.45, 0.6, 0.75], rows)
    offsets = [-1.2e-9, -0.1e-9, 0.0, 0.1e-9, 1.2e-9]
    blocks["pump"] |= {"offsets": offsets, "charges": [70e-6 * offset for offset in offsets]}
    blocks |= {"startup": 500e-9, "cpu_s": {}}
    return blocks


@pytest.mark.parametrize("weak", [(0, 1, 2, 3), (19, 20, 21, 22)])
def test_failed_trims_close_at_the_default_code(weak):
    logic = model_bench.constants.read()
    healthy = model_bench.evaluate(blocks_with_weak_bands())
    blocks = blocks_with_weak_bands(weak)
    result = model_bench.evaluate(blocks)
    assert healthy["trim_fail_readings"] == 0 and healthy["search_trim_fails"] == 0
    assert result["trim_fail_readings"] == 4 * 4
    for band in weak:
        counts = model_bench.calibration.worst_gain_counts(blocks["table"], band, 0.45, 0.75, logic)
        assert max(counts) < logic["DN_MIN"]

    # the weakest loops are the weak bands closed at ICP_DEFAULT
    v_mid, window = 0.6, result["window_v"]
    weakest = [phase_loop.crossover(model_bench.loop_at(blocks, band, logic["ICP_DEFAULT"], vctrl))
               for band in weak for vctrl in (v_mid - window, v_mid, v_mid + window)]
    assert result["bw_min_mhz"] == pytest.approx(min(case[0] for case in weakest) / 1e6, rel=1e-9)
    assert result["pm_min_deg"] == pytest.approx(min(case[1] for case in weakest), rel=1e-9)
    assert result["bw_min_mhz"] < 0.5 * healthy["bw_min_mhz"]
    assert result["pm_min_deg"] < healthy["pm_min_deg"] - 5

    # with the nominal band among them, the preset is the untrimmed default too
    if healthy["band"] in weak:
        assert (result["trimmed"], result["icp"]) == (0, logic["ICP_DEFAULT"])
        assert result["search_trim_fails"] > 0
    else:
        assert (result["trimmed"], result["search_trim_fails"]) == (1, 0)


# WHOLE CAPACITANCE ON VCTRL
def probe_reading(c2, extra, conductance=0.0, r1=21.8e3, c1=13.2e-12, frequency=model_bench.VCTRL_FREQUENCY):
    """What the probe prints for pll_lf's R1, C1 and C2 with a capacitance and a conductance beside them."""
    s = 2j * np.pi * frequency
    inner = 1 / (1 + s * r1 * c1)
    current = s * c1 * inner + s * (c2 + extra) + conductance
    return {"current_re": current.real, "current_im": current.imag, "inner_re": inner.real, "inner_im": inner.imag}


@pytest.mark.parametrize("extra, conductance", [(0.0, 0.0), (0.4e-12, 0.0), (0.25e-12, 2e-6)])
def test_rest_capacitance_known_answer(extra, conductance):
    found = probe_reading(0.7e-12, extra, conductance)
    assert model_bench.rest_capacitance(found, 13.2e-12) == pytest.approx(0.7e-12 + extra, rel=1e-6)


def test_capacitance_probe_reads_an_ideal_capacitor(tmp_path):
    """The probe's cards in ngspice on an ideal stand-in of pll_lf with 0.4 pF more on the node."""
    lines = ["* ideal filter", ".subckt pll_lf vctrl vss", "r1 vctrl c1 21.8k", "c1 c1 vss 13.2p",
             "c2 vctrl vss 0.7p", ".ends", "xlf vctrl 0 pll_lf", "cextra vctrl 0 0.4p", "gleak vctrl 0 vctrl 0 2u",
             *model_bench.capacitance_probe(0.6)]
    found = model_bench.spice.measures(model_bench.spice.run("\n".join(lines), tmp_path, "probe"))
    assert model_bench.rest_capacitance(found, 13.2e-12) == pytest.approx(1.1e-12, rel=0.01)


@pytest.mark.parametrize("change", [{"current_im": None}, {"inner_re": float("nan")},
                                    {"inner_re": 0.0, "inner_im": 0.0}, {"current_im": -1e-6}, {"c1": None},
                                    {"c1": 1e-9}])
def test_rest_capacitance_refuses_a_garbled_reading(change):
    found = probe_reading(0.7e-12, 0.4e-12)
    c1 = change.pop("c1", 13.2e-12)
    for name, value in change.items():
        if value is None:
            del found[name]
        else:
            found[name] = value
    with pytest.raises(model_bench.BenchError):
        model_bench.rest_capacitance(found, c1)


def test_loop_without_the_vctrl_capacitance_fails():
    blocks = blocks_for_bandwidth()
    assert model_bench.loop_at(blocks, 16, 9, 0.6).c2 == 1.1e-12
    del blocks["vctrl_c2"]
    with pytest.raises(model_bench.BenchError):
        model_bench.loop_at(blocks, 16, 9, 0.6)
    blocks["vctrl_c2"] = float("nan")
    with pytest.raises(model_bench.BenchError):
        model_bench.loop_at(blocks, 16, 9, 0.6)


def test_the_loop_preset_is_the_model_preset():
    blocks = blocks_for_bandwidth()
    offsets = [-1.2e-9, -0.1e-9, 0.0, 0.1e-9, 1.2e-9]
    blocks["pump"] |= {"offsets": offsets, "charges": [70e-6 * offset for offset in offsets]}
    blocks |= {"startup": 500e-9, "cpu_s": {}}
    model = model_bench.evaluate(blocks)["preset"]
    preset = model_bench.loop_preset(blocks)
    for name in ("band", "icp", "vctrl", "c1", "kvco"):
        assert preset[name] == pytest.approx(model[name]), name
    assert preset["params"] == model["params"]
