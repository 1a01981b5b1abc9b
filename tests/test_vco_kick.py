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
