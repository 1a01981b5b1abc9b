import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import osc_noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases/osc_noise"
FREQUENCY = 5e9
PERIOD = 1 / FREQUENCY


# SYNTHETIC KICKS
def kicked_pair(sensitivity, kicks=16, spacing=5, charge=1e-15, settle=0.0):
    """Differential waves sin(w t + phi) of a reference and of a run whose phase steps by
    sensitivity(theta) * charge at each kick; settle > 0 spreads part of each step over later cycles."""
    step = PERIOD / 200
    plan = [("outp", (2 + index * spacing + (index + 0.5) / kicks) * PERIOD) for index in range(kicks)]
    time = np.arange(0, (kicks * spacing + 6) * PERIOD, step)
    phase = np.zeros_like(time)
    for _, moment in plan:
        theta = 2 * math.pi * ((moment / PERIOD) % 1)
        jump = sensitivity(theta) * charge
        after = time > moment
        slow = settle * jump * np.exp(-(time[after] - moment) / PERIOD)
        phase[after] += jump - slow
    reference = osc_noise.edges(time, np.sin(2 * math.pi * FREQUENCY * time), np.zeros_like(time))
    kicked = osc_noise.edges(time, np.sin(2 * math.pi * FREQUENCY * time + phase), np.zeros_like(time))
    return reference, kicked, plan


def recovered(sensitivity, charge=1e-15, **options):
    reference, kicked, plan = kicked_pair(sensitivity, charge=charge, **options)
    delays, phases = osc_noise.shifts(reference, kicked, plan)
    values = osc_noise.sensitivity(delays, phases, charge, FREQUENCY)
    return osc_noise.fourier(phases, values, harmonics=4)


def test_tank_sensitivity_is_read_with_its_sign():
    # A kick at the rising crossing advances the phase: Gamma = cos(theta) with theta = 0 there.
    gain = 2e12
    found = recovered(lambda theta: gain * math.cos(theta))
    assert abs(found[0]) < 0.01 * gain
    assert found[1].real == pytest.approx(gain / 2, rel=0.02)
    assert abs(found[1].imag) < 0.02 * gain


def test_mean_and_second_harmonic_are_kept():
    gain = 1e12
    found = recovered(lambda theta: gain * (0.3 + math.sin(2 * theta)))
    assert found[0].real == pytest.approx(0.3 * gain, rel=0.02)
    # sin(2 theta) = (exp(2j theta) - exp(-2j theta)) / 2j
    assert found[2].imag == pytest.approx(-gain / 2, rel=0.02)
    assert abs(found[1]) < 0.02 * gain


def test_slow_settling_moves_weight_to_the_next_phase_only():
    gain = 1e12
    found = recovered(lambda theta: gain * (0.2 + math.cos(theta)), settle=0.3)
    assert found[0].real == pytest.approx(0.2 * gain, rel=0.05)
    assert abs(found[1]) == pytest.approx(gain / 2, rel=0.05)


def test_crossing_counts_that_disagree_fail():
    reference, kicked, plan = kicked_pair(lambda theta: 1e12)
    short = (kicked[0][:-5], kicked[1][:-5])
    with pytest.raises(osc_noise.NoiseBenchError):
        osc_noise.shifts(reference, short, plan)


def test_run_that_ends_at_its_last_kick_fails():
    reference, kicked, plan = kicked_pair(lambda theta: 1e12)
    late = plan + [("outp", reference[0][-1] - 0.2 * PERIOD)]
    with pytest.raises(osc_noise.NoiseBenchError):
        osc_noise.shifts(reference, kicked, late)


def test_fourier_needs_enough_finite_samples():
    with pytest.raises(osc_noise.NoiseBenchError):
        osc_noise.fourier([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], harmonics=2)
    with pytest.raises(osc_noise.NoiseBenchError):
        osc_noise.fourier(np.linspace(0, 6, 9), [1.0] * 8 + [math.nan], harmonics=2)


# PHASE DENSITY
POINTS = 16
PHASES = 2 * math.pi * np.arange(POINTS) / POINTS
LOW = np.logspace(3, 8, 21)


def stacks(outp, tail, low, harmonic):
    """Densities into outp, outn and tail of one device that injects outp(theta) and tail(theta) times one source."""
    shape = (POINTS, LOW.size)
    densities_low = np.array([np.outer(outp ** 2, low), np.zeros(shape), np.outer(tail ** 2, low)])
    densities_harmonic = np.array([np.outer(outp ** 2, harmonic), np.zeros((POINTS, 3)),
                                   np.outer(tail ** 2, harmonic)])
    return densities_low, densities_harmonic


def test_white_source_on_a_tank_node():
    gain, white = 1e12, 4e-24
    weights = np.array([gain * np.cos(PHASES), gain * np.cos(PHASES - math.pi), np.zeros(POINTS)])
    low, harmonic = stacks(np.ones(POINTS), np.zeros(POINTS), np.full(LOW.size, white), np.full(3, white))
    weighted = np.outer((weights[0]) ** 2, np.full(LOW.size, white))
    found = osc_noise.phase_density(weights, low, harmonic, weighted, LOW)
    expected = gain ** 2 / 2 * white / (2 * math.pi * osc_noise.OFFSETS) ** 2
    assert found == pytest.approx(expected, rel=1e-6)


def test_flicker_goes_through_the_mean_only():
    mean, gain, corner = 0.2e12, 1e12, 4e-20
    weights = np.array([mean + gain * np.cos(PHASES), np.zeros(POINTS), np.zeros(POINTS)])
    low, harmonic = stacks(np.ones(POINTS), np.zeros(POINTS), corner / LOW, np.zeros(3))
    weighted = np.outer(weights[0] ** 2, corner / LOW)
    found = osc_noise.phase_density(weights, low, harmonic, weighted, LOW)
    expected = mean ** 2 * corner / osc_noise.OFFSETS / (2 * math.pi * osc_noise.OFFSETS) ** 2
    assert found == pytest.approx(expected, rel=1e-3)


def test_current_between_two_held_nodes_takes_their_difference():
    # A channel from outp to tail: +i into outp, -i into tail, so the weights subtract.
    white = 1e-23
    outp_weight = 1e12 * np.cos(PHASES)
    tail_weight = 0.5e12 * np.cos(2 * PHASES) + 0.3e12
    weights = np.array([outp_weight, np.zeros(POINTS), tail_weight])
    conduction = 1 + 0.5 * np.sin(PHASES)
    low, harmonic = stacks(conduction, conduction, np.full(LOW.size, white), np.full(3, white))
    weighted = np.outer(((outp_weight - tail_weight) * conduction) ** 2, np.full(LOW.size, white))
    found = osc_noise.phase_density(weights, low, harmonic, weighted, LOW)
    effective = (outp_weight - tail_weight) * conduction
    expected = np.mean(effective ** 2) * white / (2 * math.pi * osc_noise.OFFSETS) ** 2
    assert found == pytest.approx(expected, rel=1e-6)


def test_negative_density_fails():
    weights = np.ones((3, POINTS))
    low, harmonic = stacks(np.ones(POINTS), np.ones(POINTS), np.full(LOW.size, -1e-24), np.full(3, 1e-24))
    with pytest.raises(osc_noise.NoiseBenchError):
        osc_noise.phase_density(weights, low, harmonic, np.zeros((POINTS, LOW.size)), LOW)


def test_short_low_grid_fails():
    weights = np.ones((3, POINTS))
    low, harmonic = stacks(np.ones(POINTS), np.ones(POINTS), np.full(LOW.size, 1e-24), np.full(3, 1e-24))
    with pytest.raises(osc_noise.NoiseBenchError):
        osc_noise.phase_density(weights, low, harmonic, np.zeros((POINTS, LOW.size)), LOW * 10)


def test_leeson_matches_the_sensitivity_route_for_a_bare_tank():
    # A sinusoidal tank has Gamma_rms^2 = 1/2 and q_max = C A; its loss 4kT/R then gives Leeson's figure at F = 1.
    frequency, inductance, resistance, amplitude, offset = 5e9, 2.4e-9, 650.0, 1.0, 1e6
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
    quality = resistance * 2 * math.pi * frequency * capacitance
    white = 4 * osc_noise.BOLTZMANN * 300.15 / resistance
    density = 0.5 * white / (capacitance * amplitude) ** 2 / (2 * math.pi * offset) ** 2
    assert osc_noise.leeson(offset, frequency, quality, resistance, amplitude, 27.0) == \
        pytest.approx(osc_noise.dbc(density), abs=0.01)


# RAWFILES
def test_rawfile_densities_by_device():
    frequency, vectors = osc_noise.read_raw(CASES / "two_devices_raw.txt")
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    devices = osc_noise.device_densities(vectors)
    assert set(devices) == {"xc.xm", "xc.xr", "xc.rs"}
    total = vectors["onoise_spectrum"] ** 2
    assert sum(devices.values()) == pytest.approx(total, rel=1e-6)
    # the 10 kohm resistor alone: 4kT/R through a CCVS of 1 ohm
    assert devices["xc.rs"] == pytest.approx(np.full(3, 4 * osc_noise.BOLTZMANN * 300.15 / 1e4), rel=1e-3)


@pytest.mark.parametrize("name", ["truncated_raw.txt", "garbled_raw.txt", "not_raw.txt", "missing_raw.txt"])
def test_bad_rawfile_fails(name):
    with pytest.raises(osc_noise.NoiseBenchError):
        osc_noise.read_raw(CASES / name)


def test_noise_run_without_devices_fails():
    with pytest.raises(osc_noise.NoiseBenchError):
        osc_noise.device_densities({"onoise_spectrum": np.ones(3)})


@pytest.mark.parametrize("name, path", [("n.xosc.xvco.xmp1.nsg13_lv_pmos", "xosc.xvco.xmp1"),
                                        ("r.xosc.xcoil.r1", "xosc.xcoil.r1"),
                                        ("n.xbias.xr1.nr1", "xbias.xr1")])
def test_device_paths_and_groups(name, path):
    assert osc_noise.device_path(name) == path
    assert osc_noise.group_of(path) in ("pairs", "coil", "bias")


# NETLISTS
OSC = "\n".join([".subckt pll_osc vdd vss ib vctrl outp outn b4 b3 b2 b1 b0",
                 "xvco vdd vss ib vctrl outp outn pll_vco", ".ends pll_osc", ""])


def test_probe_cells_bring_out_the_internal_nodes():
    text = osc_noise.probe_cells((CASES / "vco_small.spice").read_text(), OSC)
    exposed = " ".join(osc_noise.EXPOSED)
    assert f".subckt osc_noise_vco vdd vss ib vctrl outp outn {exposed}\n" in text
    assert f"xvco vdd vss ib vctrl outp outn {exposed} osc_noise_vco" in text
    assert "XMP1 outp outn tail tail sg13_lv_pmos" in text


def test_netlist_without_a_tail_fails():
    with pytest.raises(osc_noise.NoiseBenchError):
        osc_noise.probe_cells((CASES / "vco_no_tail.spice").read_text(), OSC)


def test_coil_values_from_the_pi_model():
    inductance, series = osc_noise.coil_values(CASES.parent / "coil_pi_model.spice")
    assert inductance == pytest.approx(1.19869e-9)
    assert series == pytest.approx(4.16278)


def test_coil_without_series_resistance_fails():
    with pytest.raises(osc_noise.NoiseBenchError):
        osc_noise.coil_values(CASES / "coil_no_r1.spice")


def test_kicks_go_in_order_of_phase_node_by_node():
    plan = osc_noise.plan_kicks(1e-9, PERIOD, nodes=("tail", "outp"), kicks=4, spacing=5, gap=10)
    assert [node for node, _ in plan] == ["tail"] * 4 + ["outp"] * 4
    cycles = [(moment - 1e-9) / PERIOD for _, moment in plan]
    assert cycles[:4] == pytest.approx([1.125, 6.375, 11.625, 16.875])
    assert cycles[4] == pytest.approx(1 + 4 * 5 + 10 + 0.125)
    assert osc_noise.cycles_needed(("tail", "outp"), 4, 5, 10) > cycles[-1] + 2


def test_kick_pulse_carries_its_charge():
    plan = [("outp", 2e-9), ("outp", 3e-9)]
    line = osc_noise.kick_sources(plan, {"outp": 5e-15})[0]
    assert line.startswith("ikick_outp 0 outp pwl(")
    values = [float(token) for token in line[line.index("(") + 1:-1].split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    area = np.sum((current[1:] + current[:-1]) / 2 * np.diff(time))
    assert area == pytest.approx(2 * 5e-15, rel=1e-4)
