import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import oxide  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "oxide"


def scan(name):
    return oxide.devices((CASES / name).read_text(), CASES)


def test_devices_are_named_as_in_the_flat_circuit():
    found = {device.path: device for device in scan("deck.spice")}
    assert set(found) == {"x1.xleft.xm1", "x1.xright.xm1", "x1.xp1"}
    assert found["x1.xleft.xm1"].nodes == ("x1.xleft.inner", "na", "0", "0")
    assert found["x1.xright.xm1"].nodes == ("x1.xright.inner", "nc", "0", "0")
    assert found["x1.xp1"].nodes == ("na", "nb", "nc", "nc")
    assert found["x1.xp1"].model == "sg13_lv_pmos"


def test_pairs_skip_shorted_terminals_and_repeats():
    spans = oxide.pairs(scan("deck.spice"))
    assert ("nc", "nc") not in spans and ("0", "0") not in spans
    assert len(spans) == len(set(spans)) == 9
    assert spans[("na", "nb")] == "x1.xp1 dg"


def test_known_stress_from_ngspice(tmp_path):
    # a - b = -0.2 + 0.9 sin, so the worst is the negative peak, 1.1 V, across xp1's drain and gate
    spans = oxide.pairs(scan("deck.spice"))
    text = (CASES / "deck.spice").read_text().replace('"stub.spice"', f'"{CASES / "stub.spice"}"')
    text = text.replace('"cells.spice"', f'"{CASES / "cells.spice"}"')
    deck = text + oxide.cards(spans) + "\n.end\n"
    value, where = oxide.worst(spice.measures(spice.run(deck, tmp_path)), spans)
    assert value == pytest.approx(1.1, abs=0.005)
    assert where == "x1.xp1 dg"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    spans = dict(list({("a", "b"): "x1 dg", ("c", "d"): "x2 gs"}.items())[::order])
    values = {f"oxide{index:04d}": (1.0 if key == ("a", "b") else 1.4) for index, key in enumerate(spans)}
    assert oxide.worst(values, spans) == (1.4, "x2 gs")


def test_missing_or_garbled_measure_fails():
    spans = {("a", "b"): "x1 dg", ("c", "d"): "x2 gs"}
    with pytest.raises(oxide.OxideError, match="oxide0001"):
        oxide.worst({"oxide0000": 1.0}, spans)
    with pytest.raises(oxide.OxideError, match="oxide0000"):
        oxide.worst({"oxide0000": float("nan"), "oxide0001": 1.0}, spans)
    with pytest.raises(oxide.OxideError):
        oxide.worst({}, {})


@pytest.mark.parametrize("name, message", [
    ("unclosed.spice", "never closed"),
    ("ports.spice", "2 nodes to cell, which has 3 ports"),
    ("none.spice", "no sg13_lv device"),
])
def test_broken_netlists_fail(name, message):
    with pytest.raises(oxide.OxideError, match=message):
        scan(name)


def test_missing_include_fails():
    with pytest.raises(oxide.OxideError, match="missing"):
        oxide.devices('.include "nowhere.spice"\nx1 a b c d sg13_lv_nmos\n', CASES)


def test_known_stress_from_the_control_section(tmp_path):
    spans = oxide.pairs(scan("deck.spice"))
    text = (CASES / "deck.spice").read_text().replace('"stub.spice"', f'"{CASES / "stub.spice"}"')
    text = text.replace('"cells.spice"', f'"{CASES / "cells.spice"}"')
    saves, lines = oxide.control(spans)
    deck = "\n".join([text, saves, ".control", "run", lines, ".endc", ".end", ""])
    value, where = oxide.worst(spice.measures(spice.run(deck, tmp_path)), spans)
    assert value == pytest.approx(1.1, abs=0.005)
    assert where == "x1.xp1 dg"
