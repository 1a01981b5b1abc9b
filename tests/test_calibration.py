from pathlib import Path

import numpy as np
import pytest

from model import calibration, constants
from model.calibration import BandTable, CalibrationError

CASES = Path(__file__).parent / "cases"
LOGIC = constants.read()
T_LOGIC = 12.8e-9


def even_table(top=5.9e9, step=45e6, span=84e6, levels=(0.45, 0.75)):
    """Evenly spaced straight bands, band 0 highest, each rising by span across the levels."""
    rows = []
    for band in range(32):
        low = top - step * band
        rows.append(np.linspace(low, low + span, len(levels)))
    return BandTable(levels, rows)


def frequency_for(exact, window):
    return exact * 32 / (window * T_LOGIC)


# CONSTANTS
def test_constants_come_from_the_package():
    assert LOGIC["K_T"] == 440
    assert LOGIC["LOCK_TARGET"] == LOGIC["COUNTS_PER_CYCLE"] * LOGIC["LOCK_WINDOW"]
    assert calibration.sequence_cycles(LOGIC) == 1280 + 3 * 144 + 2 * 272 + 2 * 272 + 2 * 1056 + 16 + 128


def test_a_package_without_a_constant_fails():
    with pytest.raises(constants.ConstantError, match="K_T"):
        constants.read(CASES / "model_pkg_missing_kt.sv")


def test_a_garbled_constant_fails():
    with pytest.raises(constants.ConstantError, match="K_T"):
        constants.read(CASES / "model_pkg_garbled_kt.sv")


def test_a_missing_package_fails():
    with pytest.raises(constants.ConstantError, match="missing"):
        constants.read(CASES / "model_no_such_package.sv")


# COUNTS
def test_window_reads_two_counts_a_cycle_at_the_target():
    assert calibration.exact_count(5.0e9, 128) == pytest.approx(256)
    assert calibration.readings(5.0e9, 128) == [256]


def test_a_window_of_63_5_cnt_clk_cycles_reads_127_at_every_phase():
    window = 64
    frequency = 63.5 * 64 / (window * T_LOGIC)
    assert calibration.readings(frequency, window) == [127]


def test_phase_sweep_gives_both_neighbours():
    frequency = frequency_for(127.25, 64)
    assert calibration.count(frequency, 64, 0.0) == 127
    assert calibration.count(frequency, 64, 0.7) == 127
    assert calibration.count(frequency, 64, 0.8) == 128
    assert calibration.readings(frequency, 64) == [127, 128]
    assert calibration.readings(frequency, 64, phases=[0.5]) == [127]


def test_a_phase_outside_one_count_fails():
    with pytest.raises(CalibrationError):
        calibration.count(5e9, 128, 1.0)


# SEARCH
def test_search_ends_on_the_band_nearest_the_target():
    table = even_table()
    mid = [table.frequency(band, 0.6) for band in range(32)]
    nearest = int(np.argmin(np.abs(np.array(mid) - 5.0e9)))
    assert calibration.search(mid, LOGIC) == [nearest]


@pytest.mark.parametrize("shift", [-0.2, 0.2])
def test_nearest_step_keeps_the_nearer_band_on_either_side(shift):
    """Band 16 sits a fifth of a step above or below 5.0 GHz, so band 16 must win against 15 and 17."""
    step = 45e6
    mid = [5.0e9 + (16 - band) * step + shift * step for band in range(32)]
    assert calibration.search(mid, LOGIC) == [16]


def test_a_trial_band_exactly_on_target_is_cleared():
    """Band 16 counts exactly 256 in a coarse window: its bit is cleared, and the nearest-band step brings the
    search back to 16 only because 15 counts further off."""
    mid = [5.0e9 + (16 - band) * 200e6 for band in range(32)]
    mid[16] = 5.0e9
    assert calibration.search(mid, LOGIC) == [16]
    steps = [LOGIC["COARSE_WINDOW"]] * 3
    assert calibration.readings(mid[16], steps[0]) == [256]


def test_ambiguous_counts_give_every_possible_band():
    step = 45e6
    window = LOGIC["FINE_WINDOW"]
    # the midpoint between bands 15 and 16 sits a quarter count off the target in the nearest-band windows
    middle = 5.0e9 + 0.25 * 5.0e9 / (2 * window)
    mid = [middle + (15.5 - band) * step for band in range(32)]
    assert calibration.search(mid, LOGIC) == [15, 16]


def test_search_refuses_a_table_of_the_wrong_size():
    with pytest.raises(CalibrationError):
        calibration.search([5e9] * 16, LOGIC)


# GAIN AND TRIM
@pytest.mark.parametrize("dn, code", [(12, None), (13, 29), (33, 8), (35, 8), (36, 7), (50, 4), (97, 0), (98, None),
                                      (0, None), (-4, None)])
def test_trim_range_check_and_rounding(dn, code):
    assert calibration.trim(dn, LOGIC) == code


def test_gain_counts_of_a_known_band():
    table = even_table(span=84e6)
    exact = 1024 * T_LOGIC * 84e6 / 32
    found = calibration.gain_counts(table, 16, 0.45, 0.75, LOGIC)
    assert min(found) >= exact - 2 and max(found) <= exact + 2
    assert round(exact) in found
    assert calibration.worst_gain_counts(table, 16, 0.45, 0.75, LOGIC) == [33, 34, 35, 36]


# BAND TABLE
def test_lock_voltage_of_a_straight_band():
    table = even_table()
    low = 5.9e9 - 45e6 * 20
    assert table.lock_voltage(20) == pytest.approx(0.45 + (5.0e9 - low) / 84e6 * 0.3, abs=1e-6)
    assert table.gain(20, 0.6) == pytest.approx(84e6 / 0.3)


def test_band_table_extends_with_the_end_slope():
    table = even_table()
    assert table.frequency(0, 0.35) == pytest.approx(5.9e9 - 28e6)


def test_a_band_out_of_reach_fails():
    with pytest.raises(CalibrationError):
        even_table().lock_voltage(0, target=10e9)


def test_bank_spread_moves_the_lower_bands_further():
    table = even_table()
    up = table.moved(1.0, -0.1, 0.6)
    down = table.moved(1.0, 0.1, 0.6)
    assert up.frequency(16, 0.6) > table.frequency(16, 0.6) > down.frequency(16, 0.6)
    share = table.bank_share(0.6)
    assert 0 < share[0] < share[31] < 1
    assert down.frequency(31, 0.6) / table.frequency(31, 0.6) < down.frequency(0, 0.6) / table.frequency(0, 0.6)
    assert table.moved(1.01).frequency(5, 0.5) == pytest.approx(1.01 * table.frequency(5, 0.5))


def test_stored_typical_table_search_window():
    data = np.loadtxt(CASES / "model_band_table_tt.csv", delimiter=",", skiprows=1)
    table = BandTable([0.45, 0.75], data[:, 1:] * 1e9)
    cases = calibration.window_sweep(table, 0.45, 0.6, 0.75, LOGIC, steps=21)
    distance, worst = calibration.worst_window(cases, 0.6)
    assert 0.06 < distance < 0.15
    assert {case["band"] for case in cases} >= {15, 16, 17}


@pytest.mark.parametrize("below", [True, False])
def test_worst_window_either_side(below):
    cases = [{"vctrl": 0.55}, {"vctrl": 0.48 if below else 0.72}, {"vctrl": 0.67}]
    distance, worst = calibration.worst_window(cases, 0.6)
    assert distance == pytest.approx(0.12)
    assert worst["vctrl"] == (0.48 if below else 0.72)


@pytest.mark.parametrize("rows, levels", [
    ([[5e9, np.nan]] * 32, [0.45, 0.75]),
    ([[5e9, 5.1e9]] * 32, [0.75, 0.45]),
    ([[5e9, 5.1e9, 5.2e9]] * 32, [0.45, 0.75]),
    ([[5e9, -1.0]] * 32, [0.45, 0.75]),
])
def test_a_garbled_band_table_fails(rows, levels):
    with pytest.raises(CalibrationError):
        BandTable(levels, rows)


def test_a_band_table_missing_an_entry_fails():
    table = {(band, level): 5.0 for band in range(32) for level in range(2)}
    del table[7, 1]
    with pytest.raises(CalibrationError):
        BandTable.from_dict(table, [0.45, 0.75])


def test_gain_of_noisy_readings_follows_the_curve():
    """A band whose gain falls from 350 to 250 MHz/V across 0.45 to 0.75 V, read with +-1 MHz of alternating
    error at five levels: the local gain must stay within 10 % of the true one at the middle and both ends."""
    levels = np.linspace(0.45, 0.75, 5)
    true = 5.0e9 + 300e6 * (levels - 0.6) - 0.5 * (100e6 / 0.3) * (levels - 0.6) ** 2
    noisy = true + 1e6 * np.array([1, -1, 1, -1, 1])
    table = BandTable(levels, [noisy] * 32)
    for vctrl, gain in ((0.45, 350e6), (0.6, 300e6), (0.75, 250e6)):
        assert table.gain(0, vctrl) == pytest.approx(gain, rel=0.1)


def curved_table(noise=0.0, seed=1):
    """Bands whose gain runs K_band (1 - 1.2 x + 4 x**2) about 0.6 V, K_band from 340 to 180 MHz/V, read at
    five levels with an independent timing error of up to noise (Hz) on every reading."""
    levels = np.linspace(0.45, 0.75, 5)
    x = levels - 0.6
    gains = np.linspace(340e6, 180e6, 32)
    rows = [5.9e9 - 45e6 * band + gains[band] * (x - 0.6 * x ** 2 + 4 / 3 * x ** 3) for band in range(32)]
    rows = np.array(rows) + noise * np.random.default_rng(seed).uniform(-1, 1, (32, 5))
    return BandTable(levels, rows), gains


def test_shared_gain_shape_of_exact_readings():
    table, gains = curved_table()
    assert table.shape == pytest.approx((-1.2, 4.0), rel=1e-6)
    for band in (0, 16, 31):
        for vctrl in (0.45, 0.6, 0.75):
            x = vctrl - 0.6
            assert table.gain(band, vctrl) == pytest.approx(gains[band] * (1 - 1.2 * x + 4 * x ** 2), rel=1e-6)


def test_shared_gain_shape_averages_the_timing_error():
    """With 3 MHz of error on each reading, a quadratic of its own would miss a band's gain at the outer levels
    by up to about 25 %. Fitted over all bands, every band stays within 12 % there."""
    table, gains = curved_table(noise=3e6)
    for band in range(32):
        for vctrl in (0.45, 0.75):
            x = vctrl - 0.6
            assert table.gain(band, vctrl) == pytest.approx(gains[band] * (1 - 1.2 * x + 4 * x ** 2), rel=0.12)


def test_gain_constant_gives_the_package_range():
    assert calibration.with_gain_constant(LOGIC, 440) == LOGIC
    assert (LOGIC["DN_MIN"], LOGIC["DN_MAX"]) == (13, 97)
    # 880 + dn over 2 dn, less 5: 32 at dn = 12, 29 at 13, 0 at 97 and -1 at 98
    assert calibration.trim(13, LOGIC) == 29 and calibration.trim(97, LOGIC) == 0
    other = calibration.with_gain_constant(LOGIC, 500)
    # 1000 + dn over 2 dn, less 5: 31 at dn = 14, 0 at 111
    assert (other["DN_MIN"], other["DN_MAX"]) == (14, 111)
    assert calibration.trim(14, other) == 31 and calibration.trim(111, other) == 0


@pytest.mark.parametrize("k_t", [0, -500, 500.0, "500"])
def test_a_garbled_gain_constant_fails(k_t):
    with pytest.raises(CalibrationError):
        calibration.with_gain_constant(LOGIC, k_t)
