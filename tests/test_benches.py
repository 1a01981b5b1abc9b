import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from model import measure  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402


# BAND TABLE FIGURES
def band_table(step_ghz=0.045, span_ghz=0.084, top=5.9):
    """Evenly spaced bands, each spanning span_ghz across the window."""
    table = {}
    for band in range(vco.BANDS):
        low = top - step_ghz * band
        table[band, 0], table[band, 1] = low, low + span_ghz
    return table


def test_figures_known_table():
    found = vco.figures(band_table())
    assert found["fmax_ghz"] == pytest.approx(5.9)
    assert found["fmin_ghz"] == pytest.approx(5.9 - 0.045 * 31 + 0.084)
    assert found["overlap_mhz"] == pytest.approx(39.0)


@pytest.mark.parametrize("narrow", [3, 27])
def test_overlap_takes_the_least_pair_wherever_it_is(narrow):
    table = band_table()
    table[narrow + 1, 1] -= 0.030
    assert vco.figures(table)["overlap_mhz"] == pytest.approx(9.0)


def test_overlap_goes_negative_on_a_gap():
    table = band_table(step_ghz=0.100)
    assert vco.figures(table)["overlap_mhz"] == pytest.approx(-16.0)


def segments_for(bands):
    return vco.schedule(1.2, bands)


def test_table_reads_frequency_from_the_window():
    segments = segments_for(range(vco.BANDS))
    expected = band_table()
    found = {}
    for index, (band, level, _, start, _) in enumerate(segments):
        frequency = expected[band, int(level > 0.6)] * 1e9
        found[f"first{index:02d}"] = start + 10e-12
        found[f"last{index:02d}"] = start + 10e-12 + vco.CYCLES / frequency
        found[f"swing{index:02d}"] = 1.9
    table = vco.table(found, segments)
    assert table[0, 0] == pytest.approx(5.9)
    assert table[31, 1] == pytest.approx(5.9 - 0.045 * 31 + 0.084)
    assert table[16, 1] > table[16, 0]


def test_table_refuses_a_missing_measure():
    segments = segments_for(range(vco.BANDS))
    found = {f"first{index:02d}": start + 1e-11 for index, (_, _, _, start, _) in enumerate(segments)}
    with pytest.raises(spice.SimulationError):
        vco.table(found, segments)


def test_table_refuses_a_window_past_its_segment():
    segments = segments_for(range(vco.BANDS))
    found = {}
    for index, (_, _, _, start, stop) in enumerate(segments):
        found[f"first{index:02d}"] = start + 1e-11
        found[f"last{index:02d}"] = stop + 1e-9
    with pytest.raises(spice.SimulationError):
        vco.table(found, segments)


@pytest.mark.parametrize("swing", [0.05, None])
def test_table_refuses_a_stopped_tank(swing):
    segments = segments_for(range(vco.BANDS))
    found = {}
    for index, (_, _, _, start, _) in enumerate(segments):
        found[f"first{index:02d}"] = start + 1e-11
        found[f"last{index:02d}"] = start + 1e-11 + vco.CYCLES / 8.6e9
        found[f"swing{index:02d}"] = 1.9
    if swing is None:
        del found["swing05"]
    else:
        found["swing05"] = swing
    with pytest.raises(spice.SimulationError):
        vco.table(found, segments)


# SWING AND THIN-OXIDE STRESS
SEGMENTS = [(0, 0.45, 0.0, 5e-9, 9e-9), (31, 0.45, 9e-9, 11e-9, 15e-9), (31, 0.75, 15e-9, 35e-9, 39e-9)]


@pytest.mark.parametrize("order", [1, -1])
def test_swings_take_half_the_least_and_largest_peak_to_peak(order):
    values = [0.9, 1.1, 0.7][::order]
    found = {f"swing{index:02d}": value for index, value in enumerate(values)}
    assert vco.swings(found, SEGMENTS) == (pytest.approx(0.35), pytest.approx(0.55))


@pytest.mark.parametrize("found", [{"swing00": 0.9, "swing01": 1.1}, {"swing00": 0.9, "swing01": 1.1, "swing02": 0.0}])
def test_swings_refuse_a_missing_or_empty_segment(found):
    with pytest.raises(spice.SimulationError):
        vco.swings(found, SEGMENTS)


BLOCKS_DECK = """* two blocks
.subckt cell a b
xm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
.ends cell
xosc.xbank p q cell
xosc n1 n2 cell
xdiv n3 n4 cell
.end
"""


def stress_values(spans, osc, div):
    """Measures of every pair: osc on the pairs of the oscillator's devices, div on the divider's, 0.1 elsewhere."""
    values = {}
    for index, (pair, where) in enumerate(spans.items()):
        values[f"oxide{index:04d}"] = osc if where.startswith("xosc.") else div if where.startswith("xdiv.") else 0.1
    return values


@pytest.mark.parametrize("osc, div", [(1.4, 1.1), (1.1, 1.4)])
def test_block_worst_keeps_each_block_apart(osc, div):
    found = vco.oxide.devices(BLOCKS_DECK, ".")
    spans = vco.oxide.pairs(found)
    values = stress_values(spans, osc, div)
    assert vco.block_worst(values, spans, found, "xosc.")[0] == pytest.approx(osc)
    assert vco.block_worst(values, spans, found, "xdiv.") == (pytest.approx(div), "xdiv.xm1 dg")
    assert vco.block_worst(values, spans, found, "")[0] == pytest.approx(max(osc, div))


def test_block_worst_refuses_a_missing_measure_or_block():
    found = vco.oxide.devices(BLOCKS_DECK, ".")
    spans = vco.oxide.pairs(found)
    values = stress_values(spans, 1.0, 1.0)
    values.pop(next(iter(values)))
    with pytest.raises(vco.oxide.OxideError):
        vco.block_worst(values, spans, found, "")
    with pytest.raises(vco.oxide.OxideError):
        vco.block_worst(stress_values(spans, 1.0, 1.0), spans, found, "xbias.")


def test_stress_cards_move_measures_after_the_run():
    stress = vco.Stress(BLOCKS_DECK)
    text = stress.cards(BLOCKS_DECK.replace("\n.end\n", "\n.tran 1p 1n\n.meas tran top max v(p)\n.end\n"), 1e-10)
    lines = text.splitlines()
    assert not any(line.startswith(".meas") for line in lines)
    assert lines.index(".control") < lines.index("run") < lines.index("meas tran top max v(p)") < lines.index(".endc")
    assert "let oxide_late = time ge 1.000000e-10" in lines
    assert sum(line.startswith("echo \"oxide") for line in lines) == len(stress.spans)
    assert lines[-1] == ".end"


def test_stress_cards_join_an_existing_control_section():
    stress = vco.Stress(BLOCKS_DECK)
    deck = BLOCKS_DECK.replace("\n.end\n", "\n.tran 1p 1n\n.control\nrun\nwrdata x.dat v(p)\n.endc\n.end\n")
    lines = stress.cards(deck).splitlines()
    assert lines.count("run") == 1 and lines.count(".control") == 1
    first = next(index for index, line in enumerate(lines) if line.startswith("let oxide0000 ="))
    assert lines.index("run") < lines.index("wrdata x.dat v(p)") < first < lines.index(".endc")


def test_stress_leaves_out_the_blocks_on_vctrl():
    deck = BLOCKS_DECK.replace("xdiv n3 n4 cell", "xdiv n3 n4 cell\nxlf vctrl n5 cell")
    stress = vco.Stress(deck)
    assert {device.path.split(".")[0] for device in stress.found} == {"xosc", "xdiv"}
    assert not any("vctrl" in pair for pair in stress.spans)


# CONTROL VOLTAGE
def test_control_puts_the_loop_filter_on_vctrl():
    lines = vco.control("pwl(0 0.45 1e-8 0.75)", 1.2).splitlines()
    instances = {line.split()[0]: line.split() for line in lines if line.startswith("x")}
    assert instances == {"xlf": ["xlf", "vctrl", "0", "pll_lf"]}
    assert "vforce force 0 pwl(0 0.45 1e-8 0.75)" in lines


def test_control_holds_vctrl_through_a_choke_and_its_damping_alone():
    lines = vco.control("0.6", 1.2).splitlines()
    paths = [line.split() for line in lines if line[0] in "lr"]
    assert sorted(path[0][0] for path in paths) == ["l", "r"]
    assert all(path[1:3] == ["force", "vctrl"] for path in paths)


# PRESET FROM THE MODEL
PRESET = {"band": 15, "icp": 9, "vctrl": 0.62, "c1": 0.621, "kvco": 290e6, "params": {}}


def test_preset_is_taken_from_the_model():
    preset = loop.check_preset(PRESET, 1.2)
    assert (preset["band"], preset["icp"]) == (15, 9)
    assert preset["vctrl"] == pytest.approx(0.62)
    assert preset["c1"] == pytest.approx(0.621)


@pytest.mark.parametrize("name, level", [("vctrl", 0.7501), ("vctrl", 0.4499), ("c1", 0.76)])
def test_preset_outside_the_lock_window_is_refused(name, level):
    with pytest.raises(spice.SimulationError, match="more than 0.15 V"):
        loop.check_preset(PRESET | {name: level}, 1.2)


@pytest.mark.parametrize("change", [{"icp": 32}, {"band": -1}, {"kvco": 0.29}, {"vctrl": "high"}, {"c1": None}])
def test_garbled_preset_is_refused(change):
    with pytest.raises(spice.SimulationError):
        loop.check_preset(PRESET | change, 1.2)


def test_preset_without_a_pump_code_is_refused():
    with pytest.raises(spice.SimulationError, match="incomplete"):
        loop.check_preset({key: value for key, value in PRESET.items() if key != "icp"}, 1.2)


class StandInModel:
    """A loop model of known answers in place of the project's model."""

    def __init__(self, cycles=137, errors=None):
        self.cycles, self.errors, self.asked = cycles, errors, []

    def settle_cycles(self, params, step_s, tolerance=0.01):
        self.asked.append((step_s, tolerance))
        return self.cycles

    def step_errors(self, params, step_s, cycles):
        return self.errors[:cycles] if self.errors is not None else step_s * 0.9 ** np.arange(cycles)


def test_settling_length_is_the_model_s_at_one_percent_of_the_step():
    model = StandInModel(137)
    assert loop.settle_length(model, {}) == 137
    assert model.asked == [(loop.PHASE_STEP, 0.01)]


@pytest.mark.parametrize("cycles", [0, -5, 12.5, None, True])
def test_settling_length_refuses_a_bad_answer(cycles):
    with pytest.raises(spice.SimulationError):
        loop.settle_length(StandInModel(cycles), {})


def test_model_figures_run_the_model_bench_in_order(monkeypatch):
    calls = []

    class Bench:
        @staticmethod
        def measure_blocks(here):
            calls.append(("blocks", here["name"]))
            return {"table": 1}

        @staticmethod
        def evaluate(blocks):
            calls.append(("evaluate", blocks))
            return {"preset": PRESET}

        @staticmethod
        def print_figures(result):
            calls.append(("print", result["preset"]["band"]))

    monkeypatch.setattr(loop.importlib, "import_module", lambda name: Bench)
    assert loop.model_figures({"name": "slow"}) is PRESET
    assert calls == [("blocks", "slow"), ("evaluate", {"table": 1}), ("print", 15)]



def test_calibrate_runs_only_the_loop_blocks(monkeypatch, capsys):
    calls = []

    class Params:
        icp, kd, c2, delay = 70e-6, 1.1, 1.1e-12, 900e-12

    class Bench:
        @staticmethod
        def loop_blocks(here):
            calls.append(("blocks", here["name"]))
            return {"levels": {"v_mid": 0.6}, "cpu_s": {"vco": 2.0}}

        @staticmethod
        def loop_preset(blocks):
            calls.append(("preset", blocks["levels"]["v_mid"]))
            return PRESET | {"params": Params, "dn": 24, "trimmed": True}

        @staticmethod
        def measure_blocks(here):
            raise AssertionError("the settling run needs no other block run")

    monkeypatch.setattr(loop.importlib, "import_module", lambda name: Bench)
    preset = loop.calibrate({"name": "fast"})
    assert preset["band"] == 15 and preset["params"] is Params
    assert calls == [("blocks", "fast"), ("preset", 0.6)]
    printed = capsys.readouterr().out
    assert "cpu_blocks_vco_s = 2.0" in printed and "model_icp_ua = 70.000" in printed
    assert "model_divider_delay_ps = 900.0" in printed

# SETTLED FIGURES
def test_drift_is_the_change_of_the_mean_between_the_last_two_windows():
    errors = np.concatenate([np.full(5, 99e-12), np.full(10, -40e-12), np.full(10, -34e-12)])
    assert loop.window_drift(errors) == pytest.approx(6e-12)
    assert loop.window_drift(np.concatenate([np.full(10, -34e-12), np.full(10, -40e-12)])) == pytest.approx(-6e-12)


@pytest.mark.parametrize("errors", [np.zeros(19), [1e-12] * 15 + [float("nan")] * 5, ["a"] * 20, np.zeros((4, 5))])
def test_drift_refuses_short_or_garbled_errors(errors):
    with pytest.raises(measure.MeasureError):
        loop.window_drift(errors)


@pytest.mark.parametrize("first", [+1, -1])
def test_alternation_of_a_known_square_wave_on_a_ramp(first):
    index = np.arange(30)
    errors = -20e-12 + 0.4e-12 * index + first * 3e-12 * (-1.0) ** index
    assert loop.alternation(errors) == pytest.approx(6e-12, rel=1e-9)


def test_alternation_ignores_a_straight_tail():
    assert loop.alternation(-30e-12 + 0.8e-12 * np.arange(20)) == pytest.approx(0.0, abs=1e-18)


def test_alternation_reads_only_the_last_cycles():
    index = np.arange(40)
    errors = np.where(index < 20, 5e-12 * (-1.0) ** index, 0.5e-12 * (-1.0) ** index)
    assert loop.alternation(errors) == pytest.approx(1e-12)


@pytest.mark.parametrize("errors", [np.zeros(19), [0.0] * 19 + [float("inf")], "garbled"])
def test_alternation_refuses_short_or_garbled_errors(errors):
    with pytest.raises(measure.MeasureError):
        loop.alternation(errors)


class StaticModel(StandInModel):
    """Settles to a static error of -12 ps."""

    def step_errors(self, params, step_s, cycles):
        return -12e-12 + step_s * 0.9 ** np.arange(cycles)


def test_model_starts_from_the_run_s_first_error():
    run = np.array([950e-12, 800e-12, 700e-12])
    found, locked = loop.model_errors(StaticModel(), {}, run)
    assert locked == pytest.approx(-12e-12)
    assert found == pytest.approx([950e-12, -12e-12 + 962e-12 * 0.9, -12e-12 + 962e-12 * 0.81])


def test_agreement_is_the_largest_difference_over_the_initial_error():
    run = np.array([1000e-12, 400e-12, -150e-12, -60e-12])
    model = np.array([1000e-12, 350e-12, -200e-12, -20e-12])
    assert loop.agreement(model, run) == pytest.approx(5.0)


@pytest.mark.parametrize("worst", [1, 3])
def test_agreement_finds_the_worst_edge_wherever_it_is(worst):
    run = np.array([-800e-12, -300e-12, 100e-12, 40e-12, 0.0])
    model = run.copy()
    model[worst] += 120e-12
    model[4 - worst] -= 40e-12
    assert loop.agreement(model, run) == pytest.approx(15.0)


def test_agreement_of_a_model_twice_as_fast_is_large():
    cycles = np.arange(60)
    run = 1e-9 * np.exp(-cycles / 20)
    assert loop.agreement(1e-9 * np.exp(-cycles / 10), run) > 20


@pytest.mark.parametrize("model, run", [
    (np.zeros(5), np.zeros(5)),
    (np.ones(4) * 1e-9, np.ones(5) * 1e-9),
    ([1e-9, float("nan"), 0.0], [1e-9, 0.0, 0.0]),
    ([1e-9], [1e-9]),
    ("garbled", [1e-9, 0.0]),
])
def test_agreement_refuses_a_missing_or_garbled_input(model, run):
    with pytest.raises(measure.MeasureError):
        loop.agreement(model, run)


# REFERENCE
def test_reference_train_leads_then_arrives_late():
    period = loop.T_REF
    pulses = loop.reference_train(10e-9, 16.4e-9, 1e-9, 16.4e-9 + 5 * period, shift_at=16.4e-9 + 2.5 * period)
    sync, *train = pulses
    assert sync[0] == pytest.approx(10.5e-9)
    assert sync[0] + sync[1] < train[0][0]
    assert train[0][0] == pytest.approx(15.4e-9)
    assert train[2][0] == pytest.approx(15.4e-9 + 2 * period)
    assert train[3][0] == pytest.approx(15.4e-9 + 3 * period + 300e-12)


def test_reference_train_leaves_early_by_the_path_delay():
    pulses = loop.reference_train(10e-9, 16.4e-9, 1e-9, 30e-9, delay=120e-12)
    assert pulses[1][0] == pytest.approx(15.4e-9 - 120e-12)


# FILTER CHARGE
def test_window_mean_removes_a_whole_number_of_ripple_periods():
    t = np.unique(np.concatenate([np.linspace(0.0, 20e-9, 20001), np.random.default_rng(3).uniform(0.0, 20e-9, 777)]))
    ramp = 1e-6 * t
    q = ramp + 5e-3 * np.sin(2 * np.pi * 5e9 * t + 0.7)
    centres = np.array([3e-9, 9.1e-9, 15.55e-9])
    found = loop.window_mean(t, q, centres, 1e-9)
    assert found == pytest.approx(1e-6 * centres, abs=2e-8)
    assert np.abs(q[np.searchsorted(t, centres)] - 1e-6 * centres).max() > 1e-3


def test_window_mean_of_a_step_is_its_share_of_the_window():
    t = np.array([0.0, 1e-9, 1e-9 + 1e-15, 4e-9])
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert loop.window_mean(t, v, [1.25e-9, 0.75e-9], 1e-9) == pytest.approx([0.75, 0.25], abs=1e-5)


@pytest.mark.parametrize("centres, width", [([0.3e-9], 1e-9), ([3.8e-9], 1e-9), ([2e-9], 0.0), ([float("nan")], 1e-9),
                                            ([], 1e-9)])
def test_window_mean_refuses_a_window_off_the_waveform(centres, width):
    t = np.linspace(0.0, 4e-9, 50)
    with pytest.raises(measure.MeasureError):
        loop.window_mean(t, np.ones(50), centres, width)


def test_window_mean_refuses_a_garbled_waveform():
    with pytest.raises(measure.MeasureError):
        loop.window_mean([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0], [1e-9], 0.5e-9)


# LOCK POINT OF THE WHOLE DECK
@pytest.mark.parametrize("frequency, expected", [(4.98e9, 0.62 + 20e6 / 250e6), (5.02e9, 0.62 - 20e6 / 250e6)])
def test_lock_level_moves_vctrl_by_the_frequency_error_over_the_gain(frequency, expected):
    found = {"vctrl": 0.62, "frequency": frequency}
    assert loop.lock_level(found, 250e6, 1.2) == pytest.approx(expected)


@pytest.mark.parametrize("frequency", [4.75e9, 5.3e9])
def test_lock_level_outside_the_pump_s_range_is_refused(frequency):
    with pytest.raises(spice.SimulationError, match="compliance"):
        loop.lock_level({"vctrl": 0.60, "frequency": frequency}, 300e6, 1.2)


def test_lock_level_just_outside_the_lock_window_is_kept():
    assert loop.lock_level({"vctrl": 0.70, "frequency": 4.97e9}, 300e6, 1.2) == pytest.approx(0.80)
