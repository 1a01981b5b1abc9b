import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/block_noise"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import block_noise  # noqa: E402
import spice  # noqa: E402
from model import measure  # noqa: E402

GRID = block_noise.OFFSET_HZ


# RAW FILES AND GROUPS
def test_raw_file_keeps_names_with_spaces():
    names, table = block_noise.read_raw(CASES / "noise_raw.txt")
    assert names[6] == "onoise_n.xlf.xr1a.nr1_body 1/f noise"
    assert table.shape == (101, 8)
    assert table[0, 0] == pytest.approx(1e3)
    assert table[0, 2] == pytest.approx(1e-22 + 1e-20)


def test_device_totals_leave_out_their_parts():
    names, _ = block_noise.read_raw(CASES / "noise_raw.txt")
    assert block_noise.device_totals(names) == ["onoise_n.xcp.xm24.nsg13_lv_pmos",
                                                "onoise_n.xbias.xm5.nsg13_lv_pmos", "onoise_n.xlf.xr1a.nr1"]


def test_groups_by_top_instance():
    groups, total = block_noise.grouped(*block_noise.read_raw(CASES / "noise_raw.txt"))
    assert sorted(groups) == ["xbias", "xcp", "xlf"]
    assert groups["xbias"] == pytest.approx(np.full(101, 2e-24))
    assert groups["xcp"][-1] == pytest.approx(1e-22 + 1e-25)
    assert total == pytest.approx(groups["xbias"] + groups["xcp"] + groups["xlf"])


def test_short_raw_file_fails():
    with pytest.raises(spice.SimulationError):
        block_noise.read_raw(CASES / "short_raw.txt")


def test_missing_raw_file_fails():
    with pytest.raises(spice.SimulationError):
        block_noise.read_raw(CASES / "absent_raw.txt")


def test_groups_that_miss_the_total_fail():
    with pytest.raises(spice.SimulationError):
        block_noise.grouped(*block_noise.read_raw(CASES / "unbalanced_raw.txt"))


def test_other_frequency_grid_fails():
    names, table = block_noise.read_raw(CASES / "noise_raw.txt")
    with pytest.raises(spice.SimulationError):
        block_noise.grouped(names, table, GRID * 2)


# SPECTRA
def test_white_floor_and_flicker():
    floor, flicker = block_noise.white_floor(GRID, 1e-23 + 1e-18 / GRID, (10e6, 100e6))
    assert floor == pytest.approx(1e-23 + 1e-26)
    assert flicker[0] == pytest.approx(1e-21 - 1e-26)
    assert flicker[-1] == 0


def test_switched_source_scales_white_by_share_and_flicker_by_square():
    spectrum = 1e-22 + 1e-17 / GRID
    averaged = block_noise.switched(GRID, spectrum, 0.04, (10e6, 100e6))
    floor = 1e-22 + 1e-25
    assert averaged[-1] == pytest.approx(0.04 * floor)
    assert averaged[0] == pytest.approx(0.04 * floor + 0.04 ** 2 * (1e-14 - 1e-25))


@pytest.mark.parametrize("fraction", [0.0, -0.1, 1.5, "x"])
def test_switched_share_out_of_range_fails(fraction):
    with pytest.raises(measure.MeasureError):
        block_noise.switched(GRID, np.ones(101), fraction)


def test_garbled_spectrum_fails():
    with pytest.raises(measure.MeasureError):
        block_noise.white_floor(GRID, np.full(100, 1e-22), (10e6, 100e6))
    spectrum = np.full(101, 1e-22)
    spectrum[3] = np.nan
    with pytest.raises(measure.MeasureError):
        block_noise.white_floor(GRID, spectrum, (10e6, 100e6))


# EDGES
def _trapezoid(rise_slew, fall_slew, vdd=1.2):
    """Low until 100 ps, a rise at rise_slew, high, then a fall at fall_slew from 500 ps."""
    points = [(0.0, 0.0), (100e-12, 0.0), (100e-12 + vdd / rise_slew, vdd), (500e-12, vdd),
              (500e-12 + vdd / fall_slew, 0.0), (1e-9, 0.0)]
    time = np.arange(0, 1e-9, 0.1e-12)
    return time, np.interp(time, *zip(*points))


def test_rising_edge_of_a_ramp():
    time, value = _trapezoid(1e10, 2e10)
    edge = block_noise.transition(time, value, True)
    assert edge["time"] == pytest.approx(160e-12, abs=0.1e-12)
    assert edge["slew"] == pytest.approx(1e10, rel=1e-3)
    assert edge["level"] == pytest.approx(0.6)
    assert edge["swing"] == pytest.approx(1.2)
    assert edge["width"] == pytest.approx(0.4 * 1.2 / 1e10, rel=1e-3)


def test_falling_edge_is_the_falling_one():
    time, value = _trapezoid(1e10, 2e10)
    edge = block_noise.transition(time, value, False)
    assert edge["time"] == pytest.approx(530e-12, abs=0.1e-12)
    assert edge["slew"] == pytest.approx(-2e10, rel=1e-3)


def test_edge_outside_the_window_fails():
    time, value = _trapezoid(1e10, 2e10)
    with pytest.raises(measure.MeasureError):
        block_noise.transition(time, value, False, before=400e-12)


def test_flat_waveform_fails():
    with pytest.raises(measure.MeasureError):
        block_noise.transition(np.linspace(0, 1e-9, 100), np.full(100, 0.6), True)


def test_edge_variance_known_answer():
    kelvin = 300.15
    expected = 1e-23 * 2e-11 / 4e-8 + 1.380649e-23 * kelvin / 4e6
    assert block_noise.edge_variance(2e-23, 20e-12, 2e-4, 2e10, 1, 27.0) == pytest.approx(expected)
    # falling edge, two output nodes
    expected = 1e-23 * 2e-11 / 4e-8 + 2 * 1.380649e-23 * kelvin / 4e6
    assert block_noise.edge_variance(2e-23, 20e-12, -2e-4, -2e10, 2, 27.0) == pytest.approx(expected)


def test_current_against_the_edge_fails():
    with pytest.raises(measure.MeasureError):
        block_noise.edge_variance(2e-23, 20e-12, 2e-4, -2e10, 1, 27.0)
    with pytest.raises(measure.MeasureError):
        block_noise.edge_variance(2e-23, 0.0, 2e-4, 2e10, 1, 27.0)


def test_flicker_timing_and_sampling():
    density = block_noise.flicker_timing(np.array([1e-20, 1e-22]), 20e-12, -2e-4)
    assert density == pytest.approx([1e-20 * 1e-14, 1e-22 * 1e-14])
    flat = block_noise.sampled(1e-26, 156.25e6)
    assert flat.shape == GRID.shape
    assert flat[0] == pytest.approx(2e-26 / 156.25e6)
    with pytest.raises(measure.MeasureError):
        block_noise.sampled(-1e-26, 156.25e6)


# STAGES
def test_stage_nodes_are_sorted():
    cells = block_noise.subcircuits([CASES / "cells.spice"])
    ports, devices = cells["flop"]
    assert ports == ["vdd", "vss", "clk", "out"]
    assert devices[0] == ("XM7", ["q", "n2", "vdd", "vdd"], "sg13_lv_pmos w=2u l=0.13u ng=1 m=1")
    stage = block_noise.Stage("q", "xt1", "flop", ["XM7", "XM8", "XM9"], ["q"], False)
    chosen, kinds, probes = block_noise.stage_nodes(stage, cells, {"clk": "d2cmos", "out": "div2"})
    assert len(chosen) == 3
    assert kinds == {"q": "output", "n2": "input", "vdd": "supply", "clk": "input", "x3": "internal",
                     "vss": "supply"}
    assert probes == {"q": "v(xt1.q)", "n2": "v(xt1.n2)", "clk": "v(d2cmos)"}


def test_port_output_probes_the_net():
    cells = block_noise.subcircuits([CASES / "cells.spice"])
    stage = block_noise.Stage("out", "xt1", "flop", ["XM10", "XM11", "XR1"], ["out"], True)
    _, kinds, probes = block_noise.stage_nodes(stage, cells, {"clk": "d2cmos", "out": "div2"})
    assert kinds["out"] == "output"
    assert probes["out"] == "v(div2)"


def test_stage_with_an_unknown_device_fails():
    cells = block_noise.subcircuits([CASES / "cells.spice"])
    stage = block_noise.Stage("q", "xt1", "flop", ["XM7", "XM99"], ["q"], False)
    with pytest.raises(spice.SimulationError):
        block_noise.stage_nodes(stage, cells, {})


def test_lock_point_without_a_key_fails():
    with pytest.raises(spice.SimulationError):
        block_noise.loop_sources({"vdd": 1.2, "temp": 27.0}, {"band": 16, "icp": 8, "vctrl": 0.6})
