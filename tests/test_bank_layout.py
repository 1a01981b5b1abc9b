import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "layout"))

import finish_gds  # noqa: E402
import merge_fingers  # noqa: E402


# FINGER MERGING
def merged_lines():
    lines = (CASES / "bank_fingers.spice").read_text().splitlines()
    out, count = merge_fingers.merge(lines)
    return out, count


def test_fingers_merge_with_areas_on_their_own_net():
    out, count = merged_lines()
    assert count == 2
    switch = next(line for line in out if line.startswith("X0 "))
    fields = dict(field.split("=") for field in switch.split()[6:])
    assert switch.split()[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert float(fields["w"]) == pytest.approx(9e-6)
    assert fields["ng"] == "3"
    # X1 is written from b to a, so its source area belongs to a
    assert float(fields["ad"]) == pytest.approx(1.75e-12)
    assert float(fields["as"]) == pytest.approx(1.5e-12)
    assert float(fields["pd"]) == pytest.approx(11e-6)
    assert float(fields["ps"]) == pytest.approx(9e-6)


def test_other_lines_pass_unchanged():
    out, _ = merged_lines()
    assert "X4 a off vss rppd l=5u w=0.5u" in out
    assert "C0 a b 1.5f" in out
    assert not any(line.startswith(("X1 ", "X2 ")) for line in out)


def test_clamp_and_bleed_stay_apart_from_the_inverter():
    # the bleed shares both channel nets and the bulk with the inverter's NMOS, the clamp's fingers face both ways
    lines = [
        "X3 off g vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u",
        "X5 off vdd vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.12p ps=1.5u w=0.15u l=2u",
        "X6 up vdd off vss sg13_lv_nmos ad=0.4p pd=4u as=0.6p ps=5u w=2u l=0.13u",
        "X7 off vdd up vss sg13_lv_nmos ad=0.4p pd=4u as=0.3p ps=3u w=2u l=0.13u",
    ]
    out, count = merge_fingers.merge(lines)
    assert count == 3
    bleed = next(line for line in out if line.startswith("X5 "))
    assert bleed.split()[1:6] == ["off", "vdd", "vss", "vss", "sg13_lv_nmos"]
    assert "l=2u" in bleed.split() and "ng=1" in bleed.split()
    clamp = next(line for line in out if line.startswith("X6 "))
    fields = dict(field.split("=") for field in clamp.split()[6:])
    assert float(fields["w"]) == pytest.approx(4e-6)
    assert fields["ng"] == "2"
    assert float(fields["ad"]) == pytest.approx(0.7e-12)
    assert float(fields["as"]) == pytest.approx(1.0e-12)
    assert float(fields["pd"]) == pytest.approx(7e-6)
    assert float(fields["ps"]) == pytest.approx(9e-6)


@pytest.mark.parametrize("line", [
    "X0 a g b vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=0.13u ng=2",
    "X0 a g b vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=six l=0.13u",
    "X0 a g b vss sg13_lv_nmos pd=6u as=1p ps=6u w=3u l=0.13u",
])
def test_garbled_fingers_fail(line):
    with pytest.raises((ValueError, KeyError)):
        merge_fingers.merge([line])


def test_netlist_without_fingers_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell a b\nC0 a b 1f\n.ends\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(source, tmp_path / "out.spice")


# EXTBLOCK
def resistor_gds(path, with_body=True):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(14, 0)).insert(db.Box(0, 0, 860, 6000))
    top.shapes(layout.layer(14, 0)).insert(db.Box(5000, 0, 5860, 600))
    if with_body:
        top.shapes(layout.layer(128, 0)).insert(db.Box(180, 600, 680, 5400))
    layout.write(str(path))


def test_extblock_covers_resistor_psd_only(tmp_path):
    import klayout.db as db

    resistor_gds(tmp_path / "in.gds")
    finish_gds.main(str(tmp_path / "in.gds"), str(tmp_path / "out.gds"))
    layout = db.Layout()
    layout.read(str(tmp_path / "out.gds"))
    block = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(111, 0)))
    assert block.count() == 1
    assert block.bbox() == db.Box(0, 0, 860, 6000)


def test_gds_without_resistor_fails(tmp_path):
    resistor_gds(tmp_path / "in.gds", with_body=False)
    with pytest.raises(SystemExit):
        finish_gds.main(str(tmp_path / "in.gds"), str(tmp_path / "out.gds"))
