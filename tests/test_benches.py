import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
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


# LOCK POINT
def test_lock_point_known_answer():
    table = band_table()
    band, vctrl, gain = loop.lock_point(table, range(8, 25), 0.6)
    low = 5.9 - 0.045 * band
    assert gain == pytest.approx(0.084e9 / 0.3)
    assert vctrl == pytest.approx(0.45 + (5.0 - low) / 0.084 * 0.3)
    assert abs(vctrl - 0.6) <= 0.045e9 / gain / 2 + 1e-9


@pytest.mark.parametrize("above", [True, False])
def test_lock_point_takes_the_nearer_band_either_side(above):
    table = {}
    offsets = {10: 0.05, 11: -0.02} if above else {10: 0.02, 11: -0.05}
    for band, offset in offsets.items():
        table[band, 0] = 5.0 - 0.042 - offset * 0.28
        table[band, 1] = table[band, 0] + 0.084
    band, vctrl, _ = loop.lock_point(table, [10, 11], 0.6)
    assert band == (11 if above else 10)
    assert vctrl == pytest.approx(0.6 + offsets[band], abs=1e-6)


def test_lock_point_refuses_a_window_miss():
    table = {(5, 0): 5.2, (5, 1): 5.284}
    with pytest.raises(spice.SimulationError):
        loop.lock_point(table, [5], 0.6)


def test_lock_point_skips_a_band_with_wrong_gain():
    table = {(5, 0): 5.05, (5, 1): 4.95, (6, 0): 4.96, (6, 1): 5.044}
    assert loop.lock_point(table, [5, 6], 0.6)[0] == 6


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
