import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cp_terms  # noqa: E402
from spice import SimulationError  # noqa: E402
from model.measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"


# IDEAL BUFFER
def test_ideal_buffer_replaces_the_buffer_alone():
    text = cp_terms.ideal_buffer((CASES / "cp_terms_netlist.spice").read_text())
    names = [line.split()[0] for line in text.splitlines() if line.strip()]
    assert not set(cp_terms.BUFFER_DEVICES) & set(names)
    assert {"XM1", "XM26", "XC1"} <= set(names)
    pump = text[text.index(".subckt pll_cp"):]
    assert "Eideal dump vss out vss 1" in pump.splitlines()
    assert pump.splitlines().index("Eideal dump vss out vss 1") < pump.splitlines().index(".ends")


def test_ideal_buffer_missing_device_fails():
    text = (CASES / "cp_terms_netlist.spice").read_text().replace("XM73 ", "XM99 ")
    with pytest.raises(SimulationError, match="XM73"):
        cp_terms.ideal_buffer(text)


def test_ideal_buffer_without_the_pump_fails():
    with pytest.raises(SimulationError, match="pll_cp"):
        cp_terms.ideal_buffer(".subckt pll_bias vdd vss ib\n.ends\n")


# TERMS
def test_split_known():
    # 25 uA and 24 uA over 300 ps: 0.3 fC of mismatch; buffer -0.5 fC, switch charge +0.2 fC
    errors = cp_terms.split(pump=0.0, ideal=0.5e-15, up=25.5e-6, down=24.5e-6, overlap=300e-12)
    assert errors["mismatch"] == pytest.approx(-12e-12, rel=1e-9)
    assert errors["buffer"] == pytest.approx(20e-12, rel=1e-9)
    assert errors["switch"] == pytest.approx(-8e-12, rel=1e-9)
    assert errors["total"] == pytest.approx(0.0, abs=1e-18)
    assert errors["buffer"] + errors["switch"] + errors["mismatch"] == pytest.approx(errors["total"], abs=1e-18)


def test_split_sign_follows_the_currents():
    first = cp_terms.split(0.0, 0.0, 26e-6, 24e-6, 300e-12)
    second = cp_terms.split(0.0, 0.0, 24e-6, 26e-6, 300e-12)
    assert first["mismatch"] == pytest.approx(-second["mismatch"], rel=1e-9)
    assert first["mismatch"] < 0


@pytest.mark.parametrize("values", [
    (0.0, 0.0, 0.0, 25e-6, 300e-12),
    (0.0, 0.0, 25e-6, 25e-6, -1e-12),
    (float("nan"), 0.0, 25e-6, 25e-6, 300e-12),
    ("a", 0.0, 25e-6, 25e-6, 300e-12),
])
def test_split_garbled_fails(values):
    with pytest.raises(MeasureError):
        cp_terms.split(*values)
