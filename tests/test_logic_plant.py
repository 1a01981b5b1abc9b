import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests/logic"))
sys.path.insert(0, str(ROOT / "benches"))

import osc_table  # noqa: E402
import plant  # noqa: E402

CASES = ROOT / "tests/cases"


@pytest.fixture
def linear():
    return plant.load_table(CASES / "logic_plant_linear.csv")


# COUNTS
def test_counts_at_the_target():
    assert plant.counts(5.0e9, 128) == pytest.approx(256)
    assert plant.counts(5.0e9, 1024) == pytest.approx(2048)


def test_counts_of_63_5_cycles():
    frequency = 63.5 * plant.DIVIDE * plant.LOGIC_CLOCK_HZ / 128
    assert plant.counts(frequency, 128) == pytest.approx(127)
    assert plant.frequency_for_counts(127, 128) == pytest.approx(frequency)


def test_gain_counts_known_line(linear):
    # 300 MHz/V over 0.3 V is 90 MHz, 36.864 counts in 1024 cycles
    assert plant.gain_counts(linear, 7, 1024) == pytest.approx(36.864)


def test_gain_counts_sign_follows_the_slope(linear):
    assert plant.gain_counts(plant.with_gain(linear, -250e6), 7, 1024) == pytest.approx(-30.72)
    assert plant.gain_counts(plant.with_gain(linear, 0.0), 7, 1024) == 0


@pytest.mark.parametrize("dn, code", [(36, 9), (40, 8), (14, 31), (111, 0), (50, 5)])
def test_trim_code(dn, code):
    assert plant.trim_code(dn) == code


# TABLE
def test_table_reads_levels_and_corner(linear):
    assert (linear.corner, linear.v_lo, linear.v_mid, linear.v_hi) == ("tt", 0.45, 0.6, 0.75)


def test_interpolation_and_extrapolation(linear):
    assert linear.frequency(16, 0.6) == pytest.approx(5.0e9)
    assert linear.frequency(3, 0.5) == pytest.approx(5.64e9 - 120e6 - 30e6)
    assert linear.frequency(3, 0.95) == pytest.approx(5.64e9 - 120e6 + 105e6)


def test_vctrl_for_inverts_frequency(linear):
    assert linear.vctrl_for(15, 5.0e9) == pytest.approx(0.6 - 40e6 / 300e6)
    assert linear.vctrl_for(17, 5.0e9) == pytest.approx(0.6 + 40e6 / 300e6)


def test_locked_vctrl_rails_on_both_sides(linear):
    assert plant.locked_vctrl(linear, 16) == pytest.approx(0.6)
    assert plant.locked_vctrl(linear, 0) == pytest.approx(0.6 - plant.REACH)
    assert plant.locked_vctrl(linear, 31) == pytest.approx(0.6 + plant.REACH)


@pytest.mark.parametrize("target, band", [(5.015e9, 16), (5.025e9, 15), (4.985e9, 16), (4.975e9, 17)])
def test_nearest_band_either_side(linear, target, band):
    assert plant.nearest_band(linear, target) == band


def test_capacitance_scaling(linear):
    higher = plant.capacitance_scaled(linear, 1.1)
    assert higher.frequency(16, 0.6) == pytest.approx(5.0e9 / 1.1 ** 0.5)
    # More capacitance lowers every band, so fewer bank bits are needed.
    assert plant.nearest_band(higher) < plant.nearest_band(linear) < plant.nearest_band(
        plant.capacitance_scaled(linear, 0.9))


@pytest.mark.parametrize("name", ["logic_plant_garbled.csv", "logic_plant_no_levels.csv", "logic_plant_short.csv",
                                  "logic_plant_columns.csv", "logic_plant_absent.csv"])
def test_bad_tables_fail(name):
    with pytest.raises(plant.TableError):
        plant.load_table(CASES / name)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_committed_tables(corner):
    table = plant.load_table(CASES / f"osc_table_{corner}.csv")
    assert table.corner == corner
    middles = [table.frequency(band, table.v_mid) for band in range(plant.BANDS)]
    assert middles == sorted(middles, reverse=True)
    assert middles[-1] < plant.TARGET_HZ < middles[0]


# TABLE WRITER
def test_writer_round_trip(tmp_path, linear):
    rows = [(band, vctrl, linear.frequency(band, vctrl)) for band in range(plant.BANDS) for vctrl in (0.45, 0.75)]
    path = tmp_path / "osc_table_tt.csv"
    osc_table.write(path, "tt", (0.45, 0.6, 0.75), rows)
    again = plant.load_table(path)
    assert again.v_mid == pytest.approx(0.6)
    assert again.frequency(16, 0.6) == pytest.approx(5.0e9, rel=1e-6)
    assert again.lines[9][0] == pytest.approx(300e6, rel=1e-4)
