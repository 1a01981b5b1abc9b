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


def test_devices_under_chosen_cells():
    text = (CASES / "deck.spice").read_text() + "x2 na nb 0 0 sg13_lv_nmos\nx3 nc stressed\n"
    found = {device.path for device in oxide.devices(text, CASES, cells=["stressed"])}
    assert found == {"x3.xm1"}
    assert len(oxide.devices(text, CASES)) == 5
    with pytest.raises(oxide.OxideError, match="no subcircuit nocell"):
        oxide.devices(text, CASES, cells=["pair", "nocell"])


def test_pairs_skip_shorted_terminals_and_repeats():
    spans = oxide.pairs(scan("deck.spice"))
    assert ("nc", "nc") not in spans and ("0", "0") not in spans
    assert len(spans) == len(set(spans)) == 9
    assert spans[("na", "nb")] == "x1.xp1 dg"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    spans = dict(list({("a", "b"): "x1 dg", ("c", "d"): "x2 gs"}.items())[::order])
    values = {f"oxide{index:04d}": (1.0 if key == ("a", "b") else 1.4) for index, key in enumerate(spans)}
    assert oxide.worst(values, spans) == (1.4, "x2 gs")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_within_a_block(order):
    spans = dict(list({("a", "b"): "x1.m1 dg", ("c", "d"): "x2.m1 gs", ("e", "f"): "x1.m2 ds"}.items())[::order])
    stress = {("a", "b"): 1.0, ("c", "d"): 1.4, ("e", "f"): 1.2}
    values = {f"oxide{index:04d}": stress[key] for index, key in enumerate(spans)}
    assert oxide.worst(values, spans, within={("a", "b"), ("e", "f")}) == (1.2, "x1.m2 ds")
    assert oxide.worst(values, spans, within={("c", "d")}) == (1.4, "x2.m1 gs")
    with pytest.raises(oxide.OxideError, match="no node pair"):
        oxide.worst(values, spans, within={("g", "h")})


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


# SCAN OVER SEVERAL TRANSIENTS

def test_control_blocks_are_not_read_as_circuit():
    # loop.spice includes oxide.inc inside its control block, and no such file is in the cases
    assert scan("loop.spice") == scan("deck.spice")


def test_commands_leave_out_ground():
    text = oxide.commands({("0", "na"): "x1 sb", ("na", "x1.inner"): "x1 dg"}, "stress.txt")
    assert "let oxide0000 = vecmax(abs(v(na)))" in text
    assert "vecmax(abs(v(na)) * (time ge 8e-09))" in oxide.commands({("0", "na"): "x1 sb"}, "stress.txt", 8e-9)
    assert "vecmax(abs(v(na)) * (time ge settle))" in oxide.commands({("0", "na"): "x1 sb"}, "stress.txt", "settle")
    assert "let oxide0001 = vecmax(abs(v(na) - v(x1.inner)))" in text
    assert 'echo "oxide0001 = $&oxide0001" >> stress.txt' in text


def loop_deck(tmp_path, amplitudes, spans, start=None, late_supply=False):
    (tmp_path / "oxide.inc").write_text(oxide.commands(spans, "oxide.txt", start) + "\n")
    (tmp_path / "oxide.txt").unlink(missing_ok=True)
    text = (CASES / "loop.spice").read_text().replace('"stub.spice"', f'"{CASES / "stub.spice"}"')
    text = text.replace('"cells.spice"', f'"{CASES / "cells.spice"}"')
    text = text.replace(".control\n", f".control\nset amplitudes = ( {amplitudes} )\n")
    if late_supply:
        text = text.replace("vc nc 0 dc 0.7", "vc nc 0 pwl(0 2.5 0.5n 2.5 0.6n 0.7)")
    spice.run(text + ".end\n", tmp_path)
    return oxide.worst(oxide.peaks((tmp_path / "oxide.txt").read_text(), len(amplitudes.split())), spans)


@pytest.mark.parametrize("amplitudes", ["0.5 0.2", "0.2 0.5"])
def test_known_stress_over_runs_from_ngspice(tmp_path, amplitudes):
    # a - b = -0.2 + (amp + 0.4) sin, so the 0.5 V run sets the worst, 1.1 V across xp1's drain and gate,
    # whichever order the runs come in; the 0.2 V run alone would give 0.8 V
    value, where = loop_deck(tmp_path, amplitudes, oxide.pairs(scan("loop.spice")))
    assert value == pytest.approx(1.1, abs=0.005)
    assert where == "x1.xp1 dg"


def test_stress_before_the_window_is_left_out(tmp_path):
    # nc starts at 2.5 V, 2.5 V from the grounded source of xright's device, and falls to 0.7 V by 0.6 ns
    spans = oxide.pairs(scan("loop.spice"))
    value, where = loop_deck(tmp_path, "0.5", spans, late_supply=True)
    assert value == pytest.approx(2.5, abs=0.005)
    value, where = loop_deck(tmp_path, "0.5", spans, start=1e-9, late_supply=True)
    assert value == pytest.approx(1.1, abs=0.005)
    assert where == "x1.xp1 dg"


@pytest.mark.parametrize("order", [1, -1])
def test_peaks_take_the_largest_run_in_either_order(order):
    runs = ["oxide0000 = 0.9\noxide0001 = 1.2\n", "oxide0000 = 1.3\noxide0001 = 0.4\n"][::order]
    assert oxide.peaks("noise\n".join(runs), 2) == {"oxide0000": 1.3, "oxide0001": 1.2}


@pytest.mark.parametrize("log, runs, message", [
    ("oxide0000 = 0.9\noxide0001 = 1.2\noxide0000 = 1.0\n", 2, "once in each of 2 runs"),
    ("oxide0000 = 0.9\noxide0000 = 1.0\n", 1, "once in each of 1 runs"),
    ("oxide0000 = \noxide0001 = 1.2\n", 1, "printed ''"),
    ("oxide0000 = 1.2V\n", 1, "printed '1.2V'"),
    ("max_slip_cycles = 0.01\n", 1, "no oxide measure"),
])
def test_peaks_refuse_missing_or_garbled_runs(log, runs, message):
    with pytest.raises(oxide.OxideError, match=message):
        oxide.peaks(log, runs)


def test_known_stress_from_the_control_section(tmp_path):
    spans = oxide.pairs(scan("deck.spice"))
    text = (CASES / "deck.spice").read_text().replace('"stub.spice"', f'"{CASES / "stub.spice"}"')
    text = text.replace('"cells.spice"', f'"{CASES / "cells.spice"}"')
    saves, lines = oxide.control(spans)
    deck = "\n".join([text, saves, ".control", "run", lines, ".endc", ".end", ""])
    value, where = oxide.worst(spice.measures(spice.run(deck, tmp_path)), spans)
    assert value == pytest.approx(1.1, abs=0.005)
    assert where == "x1.xp1 dg"
