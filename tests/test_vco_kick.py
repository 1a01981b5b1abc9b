import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vco_kick  # noqa: E402

FREQUENCY = 4.5e9


def tank_wave(growth, side=0.01, frequency=FREQUENCY):
    """Differential tank wave after the kick whose swing a side changes by `growth` each cycle."""
    time = np.arange(0, vco_kick.stop_time(), vco_kick.STEP)
    phase = np.clip(time - vco_kick.KICK_AT, 0, None) * frequency
    wave = 2 * side * (1 + growth) ** phase * np.sin(2 * np.pi * phase)
    return time, wave


def write_wave(path, time, wave):
    """A wrdata file of the kick deck's vectors: the tank wave, its sides about 0.5 V and the stressed nodes at vdd."""
    columns = [wave, 0.5 + wave / 2, 0.5 - wave / 2] + [np.full_like(wave, 1.2)] * (len(vco_kick.WAVES) - 3)
    header = " ".join(f"time {name}" for name in vco_kick.WAVES)
    rows = [" ".join(f"{moment:.9e} {column[index]:.9e}" for column in columns) for index, moment in enumerate(time)]
    path.write_text("\n".join([header] + rows) + "\n")
    return path


# ENVELOPE
@pytest.mark.parametrize("growth", [0.03, -0.02])
def test_envelope_reads_the_swing_and_its_growth(growth):
    time, wave = tank_wave(growth)
    swings, edges = vco_kick.envelope(time, wave, vco_kick.KICK_AT)
    assert len(swings) == vco_kick.CYCLES
    assert swings[0] == pytest.approx(0.01, rel=0.05)
    ratio, found = vco_kick.judge(swings)
    assert found == pytest.approx(growth, abs=0.002)
    assert (ratio > 1) == (growth > 0)
    assert vco_kick.CYCLES / (edges[-1] - edges[0]) == pytest.approx(FREQUENCY, rel=1e-3)


def test_growth_is_read_before_the_swing_levels_off():
    swings = np.minimum(0.01 * 1.5 ** np.arange(vco_kick.CYCLES), 0.5)
    ratio, growth = vco_kick.judge(swings)
    assert growth == pytest.approx(0.5, rel=1e-6)
    assert ratio > 10


# DEAD BANDS
@pytest.mark.parametrize("lo, hi", [(0.03, -0.02), (-0.02, 0.03)])
def test_a_band_dead_at_either_edge_counts_once(tmp_path, lo, hi):
    readings = []
    for band in (30, 31):
        for edge, growth in enumerate((lo, hi) if band == 31 else (0.03, 0.03)):
            path = write_wave(tmp_path / f"b{band}_{edge}.dat", *tank_wave(growth))
            readings.append(vco_kick.read_kick(path, band, edge))
    assert vco_kick.dead_bands(readings) == [31]
    assert vco_kick.dead_bands(readings[::-1]) == [31]
    assert readings[0].switch_peak == pytest.approx(1.2)
    assert readings[0].gate_peak == pytest.approx(1.2)


# BAD INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(vco_kick.KickError):
        vco_kick.read_kick(tmp_path / "kick.dat", 31, 0)


@pytest.mark.parametrize("text", ["", "time tank\n1e-12 0.1\n", "time tank\n0 0.1\n1e-12 0.2\n",
                                  "time tank\n0 0.1\n1e-12 oops\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "kick.dat"
    path.write_text(text)
    with pytest.raises(vco_kick.KickError):
        vco_kick.read_kick(path, 31, 0)


def test_short_wave_fails():
    time, wave = tank_wave(0.03)
    cut = time < vco_kick.KICK_AT + 10 / FREQUENCY
    with pytest.raises(vco_kick.KickError):
        vco_kick.envelope(time[cut], wave[cut], vco_kick.KICK_AT)


def test_wave_with_a_gap_fails():
    time, wave = tank_wave(0.03)
    wave[len(wave) // 2] = np.nan
    with pytest.raises(vco_kick.KickError):
        vco_kick.envelope(time, wave, vco_kick.KICK_AT)


@pytest.mark.parametrize("swings", [[0.01] * 4, [0.01, 0.0] * 8, [[0.01] * 16]])
def test_unusable_envelope_fails(swings):
    with pytest.raises(vco_kick.KickError):
        vco_kick.judge(swings)


# QUENCHED TRAIN
TRAIN_BANDS = (29, 30, 31)


def train_wave(plan, growth, side=0.01, frequency=FREQUENCY):
    """The held tank of a train: zero, then after each kick a wave whose swing a side grows by growth[band]."""
    time = np.arange(0, plan[-1].stop + vco_kick.TRAIN_STEP, vco_kick.TRAIN_STEP)
    wave = np.zeros_like(time)
    for entry in plan:
        start = entry.kick + vco_kick.KICK_WIDTH
        inside = (time >= start) & (time <= entry.stop)
        phase = (time[inside] - start) * frequency
        wave[inside] = 2 * side * (1 + growth[entry.band]) ** phase * np.sin(2 * np.pi * phase)
    return time, wave


def write_train(path, time, wave):
    rows = [f"{moment:.9e} {value:.9e}" for moment, value in zip(time, wave)]
    path.write_text("\n".join(["time tank"] + rows) + "\n")
    return path


def test_train_plan_visits_every_band_once_in_gray_order():
    plan = vco_kick.train_plan()
    assert [entry.band for entry in plan] == vco_kick.vco.gray(32)
    for earlier, later in zip(plan, plan[1:]):
        assert later.switch == pytest.approx(earlier.stop + vco_kick.HOLD)
        assert later.release == pytest.approx(later.switch + vco_kick.TRAIN_SETTLE)
    for entry in plan:
        room = (entry.stop - entry.kick - vco_kick.KICK_WIDTH) * vco_kick.train_floor(entry.band)
        assert entry.kick == pytest.approx(entry.release + vco_kick.KICK_DELAY)
        assert room == pytest.approx(vco_kick.TRAIN_COUNT + 1.5, rel=1e-4)


def test_train_reads_each_band_growth(tmp_path):
    plan = vco_kick.train_plan(TRAIN_BANDS)
    growth = {29: 0.2, 30: 0.05, 31: -0.03}
    starts = vco_kick.read_train(write_train(tmp_path / "train.dat", *train_wave(plan, growth)), plan, 1)
    assert [start.band for start in starts] == [entry.band for entry in plan]
    for start in starts:
        assert start.edge == 1
        assert start.growth == pytest.approx(growth[start.band], abs=0.01)
        assert start.first == pytest.approx(0.01 * (1 + growth[start.band]) ** 1.5, rel=0.02)
        assert start.frequency == pytest.approx(FREQUENCY / 1e9, rel=1e-3)
    assert vco_kick.dead_bands(starts) == [31]


@pytest.mark.parametrize("dead_edge", [0, 1])
def test_train_band_dead_at_either_edge_counts_once(tmp_path, dead_edge):
    plan = vco_kick.train_plan(TRAIN_BANDS)
    starts = []
    for edge in (0, 1):
        growth = {29: 0.1, 30: -0.02 if edge == dead_edge else 0.1, 31: 0.1}
        path = write_train(tmp_path / f"train{edge}.dat", *train_wave(plan, growth))
        starts += vco_kick.read_train(path, plan, edge)
    assert vco_kick.dead_bands(starts) == [30]
    assert vco_kick.dead_bands(starts[::-1]) == [30]


def test_train_alternating_beat_does_not_decide(tmp_path):
    # A 3 % swing that alternates cycle by cycle around a flat envelope is neither growth nor decay
    swings = 0.01 * np.array([1.03, 0.97] * (vco_kick.TRAIN_COUNT // 2) + [1.03] * (vco_kick.TRAIN_COUNT % 2))
    ratio, _ = vco_kick.judge(swings * np.linspace(1, 1.004, len(swings)), vco_kick.TRAIN_AVERAGE)
    assert ratio > 1
    ratio, _ = vco_kick.judge(swings * np.linspace(1, 0.996, len(swings)), vco_kick.TRAIN_AVERAGE)
    assert ratio < 1


def test_train_that_stops_early_fails(tmp_path):
    plan = vco_kick.train_plan(TRAIN_BANDS)
    time, wave = train_wave(plan, {29: 0.1, 30: 0.1, 31: 0.1})
    cut = time < plan[-1].kick
    with pytest.raises(vco_kick.KickError, match="before the last count"):
        vco_kick.read_train(write_train(tmp_path / "train.dat", time[cut], wave[cut]), plan, 0)


def test_train_with_a_slow_band_fails(tmp_path):
    plan = vco_kick.train_plan(TRAIN_BANDS)
    slow = vco_kick.train_floor(31) * 0.8
    time, wave = train_wave(plan, {29: 0.1, 30: 0.1, 31: 0.1}, frequency=slow)
    with pytest.raises(vco_kick.KickError, match="band"):
        vco_kick.read_train(write_train(tmp_path / "train.dat", time, wave), plan, 0)


@pytest.mark.parametrize("text", ["", "time tank\n0 0.1\n1e-12 oops\n", "time other\n0 0.1\n1e-12 0.2\n"])
def test_garbled_train_fails(tmp_path, text):
    path = tmp_path / "train.dat"
    path.write_text(text)
    with pytest.raises(vco_kick.KickError):
        vco_kick.read_train(path, vco_kick.train_plan(TRAIN_BANDS), 0)


def test_missing_train_fails(tmp_path):
    with pytest.raises(vco_kick.KickError):
        vco_kick.read_train(tmp_path / "train.dat", vco_kick.train_plan(TRAIN_BANDS), 0)
