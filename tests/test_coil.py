import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import coil
from model.coil import CoilError, Stack

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# Test spiral of the paper's Section II (three turns, 300/20/10 um)
TURNS, OUTER, WIDTH, SPACING = 3, 300e-6, 20e-6, 10e-6
THIN_METAL = Stack(sheet=0.020, thickness=1.2e-6, height=5e-6, underpass_gap=1.0e-6, resistivity=0.10)


def close(expected, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, which would swallow fF and nH values."""
    return pytest.approx(expected, rel=rel, abs=0)


def resistance(frequency, eddy):
    return float(coil.series_resistance(TURNS, OUTER, WIDTH, SPACING, THIN_METAL, frequency, eddy=eddy))


def slope(f_low, f_high, eddy):
    return math.log(resistance(f_high, eddy) / resistance(f_low, eddy)) / math.log(f_high / f_low)


def fake_kit(tmp_path, stack_file=None, extract=True):
    """Kit tree under tmp_path with a chosen 2.5D stack file and the real extraction rules."""
    if stack_file is not None:
        target = tmp_path / coil.KIT_STACK_FILE
        target.parent.mkdir(parents=True)
        shutil.copy(stack_file, target)
    if extract:
        target = tmp_path / coil.KIT_EXTRACT_FILE
        target.parent.mkdir(parents=True)
        shutil.copy(PDK_ROOT / coil.KIT_EXTRACT_FILE, target)
    return tmp_path


# INDUCTANCE

def test_wheeler_reproduces_test_spiral():
    assert coil.wheeler_inductance(TURNS, OUTER, WIDTH, SPACING) == close(2.91e-9, rel=0.01)


def test_inductance_grows_with_turns():
    values = [coil.wheeler_inductance(n, 200e-6, 8e-6, 4e-6) for n in (1, 2, 3, 4)]
    assert all(later > earlier for earlier, later in zip(values, values[1:]))


# FIELD AT EACH TURN

def brute_force_field(turns, outer, width, spacing, turn, points=4000):
    """Biot-Savart sum over short elements of every concentric square, own side of `turn` left out."""
    halves = 0.5 * (outer - width - 2 * (width + spacing) * np.arange(turns))
    x0 = halves[turn]
    total = 0.0
    t = (np.arange(points) + 0.5) / points
    for j, a in enumerate(halves):
        corners = [(a, -a), (a, a), (-a, a), (-a, -a), (a, -a)]     # counter-clockwise
        for side, ((xa, ya), (xb, yb)) in enumerate(zip(corners, corners[1:])):
            if j == turn and side == 0:
                continue
            xs, ys = xa + (xb - xa) * t, ya + (yb - ya) * t
            dx, dy = (xb - xa) / points, (yb - ya) / points
            rx, ry = x0 - xs, 0.0 - ys
            total += np.sum((dx * ry - dy * rx) / (rx ** 2 + ry ** 2) ** 1.5)
    return coil.MU0 / (4 * math.pi) * abs(total)


def test_turn_fields_match_biot_savart():
    fields = coil.turn_fields(TURNS, OUTER, WIDTH, SPACING)
    for turn in range(TURNS):
        assert fields[turn] == close(brute_force_field(TURNS, OUTER, WIDTH, SPACING, turn), rel=2e-3)


def test_innermost_turn_sees_the_strongest_field():
    fields = coil.turn_fields(4, 250e-6, 10e-6, 5e-6)
    assert np.argmax(fields) == 3


# SERIES RESISTANCE

def test_resistance_tends_to_dc_value():
    length = 4 * coil.turn_sides(TURNS, OUTER, WIDTH, SPACING).sum()
    dc = THIN_METAL.sheet * length / WIDTH
    assert resistance(1e3, eddy=True) == close(dc, rel=1e-3)


def test_skin_term_at_many_skin_depths():
    frequency = 200e9
    sigma = 1 / (THIN_METAL.sheet * THIN_METAL.thickness)
    depth = math.sqrt(2 / (2 * math.pi * frequency * coil.MU0 * sigma))
    assert THIN_METAL.thickness / depth > 5
    length = 4 * coil.turn_sides(TURNS, OUTER, WIDTH, SPACING).sum()
    assert resistance(frequency, eddy=False) == close(length / (sigma * WIDTH * depth), rel=0.01)


def test_eddy_term_matches_filament_sum():
    frequency, strips = 5e9, 2000
    omega = 2 * math.pi * frequency
    sigma = 1 / (THIN_METAL.sheet * THIN_METAL.thickness)
    x = (np.arange(strips) + 0.5) / strips * WIDTH - 0.5 * WIDTH
    dx = WIDTH / strips
    lengths = 4 * coil.turn_sides(TURNS, OUTER, WIDTH, SPACING)
    power = 0.0
    for turn, length in enumerate(lengths):
        field = brute_force_field(TURNS, OUTER, WIDTH, SPACING, turn)
        current = sigma * omega * field * x * THIN_METAL.thickness * dx
        power += np.sum(THIN_METAL.sheet * length / dx * current ** 2)
    eddy = resistance(frequency, eddy=True) - resistance(frequency, eddy=False)
    assert eddy == close(power, rel=5e-3)


def test_slope_is_half_without_eddy_term():
    # 50 to 100 GHz puts 3.4 to 4.9 skin depths in the 1.2 um metal
    assert 0.45 < slope(50e9, 100e9, eddy=False) < 0.55


def test_slope_rises_toward_two_with_eddy_term():
    low = slope(1e9, 2e9, eddy=True)
    high = slope(50e9, 100e9, eddy=True)
    assert low < 1.2
    assert 1.9 < high <= 2.0
    assert resistance(5e9, eddy=True) > 2 * resistance(5e9, eddy=False)


# SUBSTRATE AND TANK

def test_parallel_form_matches_series_network():
    c_ox, r_si, c_si, frequency = 40e-15, 3e3, 20e-15, 5e9
    omega = 2 * math.pi * frequency
    substrate = 1 / (1 / r_si + 1j * omega * c_si)
    admittance = 1 / (1 / (1j * omega * c_ox) + substrate)
    r_p, c_p = coil.parallel_substrate(c_ox, r_si, c_si, frequency)
    assert r_p == close(1 / admittance.real, rel=1e-9)
    assert c_p == close(admittance.imag / omega, rel=1e-9)


def test_substrate_network_shares_the_footprint():
    stack = coil.kit_stack(PDK_ROOT)
    c_s, c_ox, r_si, c_si = coil.substrate_network(TURNS, OUTER, WIDTH, SPACING, stack)
    area = 4 * coil.turn_sides(TURNS, OUTER, WIDTH, SPACING).sum() * WIDTH
    assert 2 * c_ox == close(coil.EPS_OXIDE * area / stack.height)
    assert r_si / 2 == close(stack.resistivity * coil.SUBSTRATE_DEPTH / area)
    assert 2 * c_si == close(coil.EPS_SILICON * area / coil.SUBSTRATE_DEPTH)
    assert c_s == close(coil.EPS_OXIDE * TURNS * WIDTH ** 2 / stack.underpass_gap)


def test_tank_figures_match_admittance():
    inductance, series, r_p, frequency = 1.2e-9, 4.0, 7e3, 5e9
    omega = 2 * math.pi * frequency
    admittance = 1 / (2 * series + 2j * omega * inductance) + 1 / (2 * r_p)
    l_tank, g_tank = coil.tank_figures(inductance, series, r_p, frequency)
    assert g_tank == close(admittance.real, rel=1e-9)
    assert l_tank == close(-1 / (omega * admittance.imag), rel=1e-9)


def test_optimiser_picks_least_merit_inside_window():
    stack = coil.kit_stack(PDK_ROOT)
    centres, merits, chosen = coil.optimise(stack)
    assert coil.LS_WINDOW[0] <= chosen.inductance <= coil.LS_WINDOW[1]
    inside = (centres > coil.LS_WINDOW[0]) & (centres < coil.LS_WINDOW[1])
    assert chosen.merit == close(merits[inside].min(), rel=1e-12)
    assert 2 * chosen.turns * chosen.width + 2 * (chosen.turns - 1) * chosen.spacing < chosen.outer <= 300e-6
    assert chosen.width >= coil.MIN_WIDTH and chosen.spacing >= coil.MIN_SPACING


# TANK RANGE

def test_budget_tank_spans_band_at_every_corner():
    tank = coil.load_tank(ROOT / "model" / "tank.toml")
    ranges = coil.check_range(tank, 1.15e-9, 15e-15)
    for low, high in ranges.values():
        assert low < 4.9e9 and high > 5.1e9
    assert ranges["bcs"][0] > ranges["typ"][0] > ranges["wcs"][0]


def test_range_check_fails_for_small_bank():
    tank = coil.load_tank(CASES / "coil_tank_narrow.toml")
    with pytest.raises(CoilError, match="cannot span"):
        coil.check_range(tank, 1.15e-9, 15e-15)


def test_range_check_fails_at_wcs_alone():
    tank = coil.load_tank(CASES / "coil_tank_high_band_wcs.toml")
    low, high = coil.tank_range(tank, 1.15e-9, 15e-15, "typ")
    assert low < 4.9e9 and high > 5.1e9
    with pytest.raises(CoilError, match="wcs") as failure:
        coil.check_range(tank, 1.15e-9, 15e-15)
    assert "bcs" not in str(failure.value)


@pytest.mark.parametrize("name", ["coil_tank_garbled.toml", "coil_tank_missing_key.toml"])
def test_bad_tank_file_fails(name):
    with pytest.raises(CoilError, match=name):
        coil.load_tank(CASES / name)


# KIT DATA

def test_kit_stack_values():
    stack = coil.kit_stack(PDK_ROOT)
    assert stack.thickness == close(3.0e-6)
    assert stack.height == close(11.23e-6)
    assert stack.sheet == close(0.011)
    assert stack.underpass_gap == close(11.23e-6 - 6.43e-6 - 2.0e-6)


def test_missing_stack_file_fails(tmp_path):
    with pytest.raises(CoilError, match="sg13g2_beol.lyd25"):
        coil.kit_stack(fake_kit(tmp_path))


def test_missing_extraction_file_fails(tmp_path):
    kit = fake_kit(tmp_path, PDK_ROOT / coil.KIT_STACK_FILE, extract=False)
    with pytest.raises(CoilError, match="ihp-sg13g2-extract.tech"):
        coil.kit_stack(kit)


@pytest.mark.parametrize("name", ["coil_beol_garbled.lyd25", "coil_beol_no_topmetal2.lyd25"])
def test_garbled_stack_file_fails(tmp_path, name):
    with pytest.raises(CoilError, match="TopMetal2"):
        coil.kit_stack(fake_kit(tmp_path, CASES / name))


def test_command_stops_on_missing_kit(tmp_path):
    out = tmp_path / "pll_coil.spice"
    result = subprocess.run([sys.executable, "-m", "model.coil", "--out", str(out), "--pdk-root", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "sg13g2_beol.lyd25" in result.stderr
    assert not out.exists()


# SPICE MODEL

def test_spice_model_layout():
    stack = coil.kit_stack(PDK_ROOT)
    figures = coil.evaluate(2, 270e-6, 14e-6, 42e-6, stack)
    chosen = coil.Coil(turns=2, outer=270e-6, width=14e-6, spacing=42e-6,
                       **{key: float(value) for key, value in figures.items()})
    lines = coil.spice_model(chosen).splitlines()
    assert "generated by model/coil.py" in lines[0].lower() and "do not edit" in lines[0].lower()
    assert ".subckt pll_coil p n sub" in lines
    assert lines[-1] == ".ends pll_coil"
    elements = [line.split() for line in lines if line and line[0] in "lrc"]
    assert len(elements) == 18
    assert [e[1:3] for e in elements if e[0].startswith("l")] == [["p", "s1"], ["mid", "s2"]]
    assert all(float(e[-1].removeprefix("r=")) > 0 for e in elements)


# SERIES RESISTANCE AT TEMPERATURE
def coil_resistance_at(model, temperature, folder):
    """Resistance from p to n of the written pi model at DC, from ngspice at one temperature."""
    deck = "\n".join([
        "* coil series resistance",
        f'.include "{model}"',
        "xcoil p 0 0 pll_coil",
        "vtest p 0 dc 1",
        f".temp {temperature}",
        ".control",
        "op",
        'echo "rcoil = $&@vtest[i]"',
        ".endc",
        ".end",
        "",
    ])
    path = folder / f"coil_{temperature}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=60)
    found = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("rcoil =")]
    assert result.returncode == 0 and len(found) == 1, result.stdout + result.stderr
    return -1 / float(found[0])


@pytest.fixture(scope="module")
def written_model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coil")
    out = folder / "pll_coil.spice"
    subprocess.run([sys.executable, "-m", "model.coil", "--out", str(out), "--pdk-root", str(PDK_ROOT)],
                   cwd=ROOT, check=True, capture_output=True, timeout=120)
    return out


def test_written_model_refers_its_resistors_to_27_c(written_model):
    text = written_model.read_text()
    assert ".model pll_coil_metal r tc1=0.0039 tnom=27" in text
    series = [line.split() for line in text.splitlines() if line[:2] in ("r1", "r2")]
    assert [words[3] for words in series] == ["pll_coil_metal"] * 2


@pytest.mark.parametrize("temperature, ratio", [(27, 1.0), (105, 1.3042), (-40, 0.7387)])
def test_written_model_resistance_follows_temperature(written_model, tmp_path, temperature, ratio):
    nominal = float(re.search(r"R_s ([0-9.]+) ohm", written_model.read_text())[1])
    measured = coil_resistance_at(written_model, temperature, tmp_path)
    assert measured == close(2 * nominal * ratio, rel=1e-3)
