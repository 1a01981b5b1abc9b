import math

import numpy as np
import pytest

from model import noise
from model.loop import Loop

LOOP = Loop(kvco=260e6, icp=68.6e-6, kd=1.14, r1=21.8e3, c1=13.2e-12, c2=1.12e-12, delay=562e-12)
GRID = noise.grid()


def flat(value, entry):
    return (entry, GRID, np.full(GRID.size, value))


# KNOWN ANSWERS
def test_flat_output_noise_integrates_to_its_known_jitter():
    total, each, _, _ = noise.jitter(LOOP, {"output": flat(1e-14, "output")})
    expected = math.sqrt(1e-14 * (20e6 - 10e3)) / (2 * math.pi * 2.5e9)
    assert total == pytest.approx(expected, rel=1e-3)
    assert each["output"] == pytest.approx(expected, rel=1e-3)


def test_sources_add_as_powers():
    total, each, _, _ = noise.jitter(LOOP, {"a": flat(1e-14, "output"), "b": flat(3e-14, "output")})
    assert total == pytest.approx(math.hypot(each["a"], each["b"]), rel=1e-9)
    assert each["b"] / each["a"] == pytest.approx(math.sqrt(3), rel=1e-6)


def test_reference_floor_is_multiplied_by_n_squared_in_band():
    frequency = np.array([1e3, 1e4])
    shaped = noise.at_output(LOOP, frequency, {"ref": flat(noise.reference_phase(), "detector")})
    # 32 squared up to the oscillator, a quarter to clk_out, and a little peaking left at 10 kHz
    assert shaped["ref"][0] == pytest.approx(32 ** 2 / 4 * 2e-15, rel=0.01)
    assert noise.reference_phase(-150) == pytest.approx(2e-15)


def test_oscillator_noise_is_high_passed():
    frequency = np.array([1e4, 1e8])
    shaped = noise.at_output(LOOP, frequency, {"osc": flat(1e-12, "oscillator")})
    assert shaped["osc"][1] == pytest.approx(1e-12 / 4, rel=0.01)
    assert shaped["osc"][0] < 1e-12 / 4 * 1e-3


def test_control_noise_follows_the_oscillator_gain_beyond_the_loop():
    frequency = np.array([1e8])
    shaped = noise.at_output(LOOP, frequency, {"r1": flat(1e-16, "control")})
    assert shaped["r1"][0] == pytest.approx((260e6 / 1e8) ** 2 * 1e-16 / 4, rel=0.01)


def test_pump_current_referred_to_phase():
    phase = noise.pump_phase(1e-24, LOOP)
    assert phase == pytest.approx(1e-24 * (2 * math.pi / (1.14 * 68.6e-6)) ** 2, rel=1e-12)
    assert noise.timing_phase(1e-30, 156.25e6) == pytest.approx(1e-30 * (2 * math.pi * 156.25e6) ** 2)


def test_larger_pump_current_lowers_its_phase_noise():
    low = noise.pump_phase(1e-24, LOOP)
    high = noise.pump_phase(1e-24, Loop(kvco=260e6, icp=2 * 68.6e-6, kd=1.14, r1=21.8e3, c1=13.2e-12,
                                        c2=1.12e-12))
    assert low / high == pytest.approx(4, rel=1e-9)


def test_a_spectrum_is_interpolated_in_log_log():
    offsets = np.array([1e3, 1e5])
    values = np.array([1e-10, 1e-14])
    shaped = noise.at_output(LOOP, np.array([1e4]), {"o": ("output", offsets, values)})
    assert shaped["o"][0] == pytest.approx(1e-12, rel=1e-6)


# REFUSALS
@pytest.mark.parametrize("values", [np.full(GRID.size, np.nan), np.full(GRID.size, -1e-15), np.ones(5)])
def test_garbled_spectra_fail(values):
    with pytest.raises(noise.NoiseError):
        noise.jitter(LOOP, {"bad": ("output", GRID, values)})


def test_a_spectrum_short_of_the_band_fails():
    offsets = noise.grid(1e3, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.jitter(LOOP, {"short": ("oscillator", offsets, np.full(offsets.size, 1e-12))})


def test_an_unknown_entry_fails():
    with pytest.raises(noise.NoiseError):
        noise.jitter(LOOP, {"x": flat(1e-12, "nowhere")})


def test_offsets_out_of_order_fail():
    with pytest.raises(noise.NoiseError):
        noise.jitter(LOOP, {"x": ("output", GRID[::-1], np.full(GRID.size, 1e-12))})
