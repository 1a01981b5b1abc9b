import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

CASES = Path(__file__).parent / "cases"


# SUPPLY PUSHING
def test_pushing_known_answer_and_sign():
    assert vco.pushing_figure(5.000, 5.006, 0.03) == pytest.approx(100.0)
    assert vco.pushing_figure(5.006, 5.000, 0.03) == pytest.approx(-100.0)


@pytest.mark.parametrize("low, high, expected", [(4.99, 5.02, 3), (5.02, 4.99, 4)])
def test_pushing_band_is_the_one_nearest_5ghz(low, high, expected):
    table = {(2, 0): 5.05, (2, 1): 5.09, (3, 0): low - 0.01, (3, 1): low + 0.01,
             (4, 0): high - 0.01, (4, 1): high + 0.01, (5, 0): 4.90, (5, 1): 4.94}
    assert vco.pushing_band(table) == expected


def test_pushing_band_needs_a_table():
    with pytest.raises(spice.SimulationError):
        vco.pushing_band({})


def test_pushing_frequency_from_its_window():
    first = vco.PUSH_START + 1e-11
    found = {"first": first, "last": first + vco.PUSH_CYCLES / 5e9}
    assert vco.pushing_frequency(found) == pytest.approx(5.0)


@pytest.mark.parametrize("found", [
    {"first": 9e-9},
    {"first": 12e-9, "last": 10e-9},
    {"first": 1e-9, "last": 14e-9},
    {"first": 9e-9, "last": 30e-9},
])
def test_pushing_frequency_refuses_a_bad_window(found):
    with pytest.raises(spice.SimulationError):
        vco.pushing_frequency(found)


# FIGURES
def test_parse_reads_figures():
    found = crossings.parse("noise\nfmin_ghz = 4.4818\nOverlap_MHz = -2.5e1\n")
    assert found == {"fmin_ghz": 4.4818, "overlap_mhz": -25.0}


def test_parse_refuses_garbled_output():
    with pytest.raises(crossings.CrossingError):
        crossings.parse("fmin_ghz: 4.48\nngspice failed\n")


def test_span_range_of_the_trim():
    low, high = crossings.SPAN_RANGE
    assert low == pytest.approx(500 / 36.5 / (0.4096 * 182), rel=1e-3)
    assert high == pytest.approx(500 / 5.5 / (0.4096 * 336), rel=1e-3)


# JUDGEMENT
GOOD_VCO = {"fmin_ghz": 4.48, "fmax_ghz": 5.88, "overlap_mhz": 29.0, "count_slip": 0.02, "swing_min_v": 0.45,
            "pushing_mhz_per_v": -499.0}


def test_vco_passes_a_good_table():
    assert crossings.judge_vco(GOOD_VCO)[0]


@pytest.mark.parametrize("name, value", [("fmin_ghz", 4.95), ("fmax_ghz", 5.05), ("overlap_mhz", 9.0),
                                         ("count_slip", 1.0), ("swing_min_v", 0.002)])
def test_vco_fails_each_miss(name, value):
    assert not crossings.judge_vco(GOOD_VCO | {name: value})[0]


def test_vco_refuses_a_missing_figure():
    found = dict(GOOD_VCO)
    del found["count_slip"]
    with pytest.raises(crossings.CrossingError):
        crossings.judge_vco(found)


@pytest.mark.parametrize("slip, expected", [(0.02, True), (1.0, False), (-1.0, False)])
def test_divider_slip(slip, expected):
    found = {"max_slip_cycles": slip, "div2_swing_5000": 0.4, "oxide_v": 1.2}
    assert crossings.judge_div(found)[0] is expected


@pytest.mark.parametrize("stress, expected", [(1.31, True), (1.33, False), (0.0, False)])
def test_divider_thin_oxide(stress, expected):
    found = {"max_slip_cycles": 0.02, "div2_swing_5000": 0.4, "oxide_v": stress}
    assert crossings.judge_div(found)[0] is expected


@pytest.mark.parametrize("found", [{"max_slip_cycles": 0.0, "oxide_v": 1.2},
                                   {"max_slip_cycles": 0.0, "div2_swing_5000": 0.4}])
def test_divider_refuses_missing_figures(found):
    with pytest.raises(crossings.CrossingError):
        crossings.judge_div(found)


GOOD_TOGGLE = {"ratio_312": 2.0, "ratio_156": 2.0, "oxide_v": 1.29}


def test_toggle_passes_a_good_run():
    ok, summary = crossings.judge_toggle(GOOD_TOGGLE)
    assert ok
    assert "thin oxide 1.290 V" in summary


@pytest.mark.parametrize("name, value", [("ratio_312", 1.0), ("ratio_156", 2.5), ("oxide_v", 1.33),
                                         ("oxide_v", 0.0)])
def test_toggle_fails_each_miss(name, value):
    assert not crossings.judge_toggle(GOOD_TOGGLE | {name: value})[0]


@pytest.mark.parametrize("name", list(GOOD_TOGGLE))
def test_toggle_refuses_a_missing_figure(name):
    found = {key: value for key, value in GOOD_TOGGLE.items() if key != name}
    with pytest.raises(crossings.CrossingError):
        crossings.judge_toggle(found)


def test_toggle_block_runs_its_own_deck():
    command, judge = crossings.BLOCKS["pll_toggle"]
    assert judge is crossings.judge_toggle
    assert command[-2:] == ["--toggle", "benches/tb_div_toggle.sp"]
    assert (crossings.ROOT / command[-1]).exists()


GOOD_VFORCE = {"v_span": 0.30, "mid_error_mv": 2.0, "leak_window_pa": 100.0, "r_out_mid": 3000.0,
               "r_out_lo": 3500.0, "r_out_hi": 3900.0}


@pytest.mark.parametrize("change, expected", [({}, True), ({"v_span": 0.17}, False), ({"v_span": 0.67}, False),
                                              ({"r_out_lo": 6000.0}, False), ({"mid_error_mv": -20.0}, False)])
def test_vforce(change, expected):
    assert crossings.judge_vforce(GOOD_VFORCE | change)[0] is expected


def test_bias_start_up_must_fit_the_power_up_step():
    found = {"startup_cp_ns": 500.0, "startup_osc_ns": 520.0, "bias_icp_ua": 10.0, "bias_idiv_ua": 100.0}
    assert crossings.judge_bias(found)[0]
    assert not crossings.judge_bias(found | {"startup_osc_ns": 1700.0})[0]


# COIL WITH HALF R_S
def test_half_series_resistance_halves_both_and_nothing_else():
    text = (CASES / "coil_pi_model.spice").read_text()
    halved = crossings.half_series_resistance(text)
    assert "r1 s1 mid pll_coil_metal r=2.08139" in halved
    assert "r2 s2 n pll_coil_metal r=2.08139" in halved
    assert "l1 p s1 1.19869e-09" in halved
    assert "rsi1a x1a sub 2901.79" in halved
    assert len(halved.splitlines()) == len(text.splitlines())


def test_half_series_resistance_refuses_a_model_without_r2():
    with pytest.raises(crossings.CrossingError):
        crossings.half_series_resistance((CASES / "coil_pi_model_no_r2.spice").read_text())


# OSCILLATOR SWING AND COUNT
def segment_found(frequency, lost=0, top=1.1, bottom=0.2):
    start, stop = 10e-9, 14e-9
    period = 1 / frequency
    found = {"first00": start + 0.1 * period, "last00": start + (0.1 + vco.CYCLES) * period,
             "top00": top, "bottom00": bottom,
             "clocka00": start + 0.3 * period, "clockb00": start + (0.3 + 12 + lost) * period,
             "quartera00": start + 0.5 * period, "quarterb00": start + (0.5 + 8) * period}
    return found, [(16, 0.45, 0.0, start, stop)]


def test_swing_and_slip_known_answer():
    found, segments = segment_found(5e9)
    swing, slip = crossings.swing_and_slip(found, segments)
    assert swing == pytest.approx(0.45)
    assert slip == pytest.approx(0.0, abs=1e-6)


def test_a_lost_edge_shows_as_a_slip():
    found, segments = segment_found(5e9, lost=2)
    assert crossings.swing_and_slip(found, segments)[1] == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [(0.30, 0.40), (0.40, 0.30)])
def test_least_swing_over_segments(first, second):
    one, segments = segment_found(5e9, top=0.6 + first, bottom=0.6 - first)
    two, _ = segment_found(5e9, top=0.6 + second, bottom=0.6 - second)
    found = one | {key.replace("00", "01"): value + 5e-9 for key, value in two.items()}
    found["top01"], found["bottom01"] = two["top00"], two["bottom00"]
    segments = segments + [(17, 0.45, 5e-9, 15e-9, 19e-9)]
    assert crossings.swing_and_slip(found, segments)[0] == pytest.approx(min(first, second))


def test_swing_and_slip_refuses_a_missing_edge():
    found, segments = segment_found(5e9)
    del found["quarterb00"]
    with pytest.raises(crossings.CrossingError):
        crossings.swing_and_slip(found, segments)


def test_table_marks_failures():
    text = crossings.table([("dividers", "ss_cold", False, "slip 1.000", 40.0),
                            ("pll_bias", "ss_cold", True, "ok", 12.0)])
    assert "| dividers | ss_cold | slip 1.000 | FAIL | 40 |" in text
    assert "| pll_bias | ss_cold | ok | pass | 12 |" in text


# PUMP AND DETECTOR
GOOD_CP = {"code_0_up_compliance_pct": 0.2, "code_0_dn_compliance_pct": 2.8, "code_0_mismatch_pct": 2.9,
           "code_31_up_compliance_pct": 0.5, "code_31_dn_compliance_pct": 0.5, "code_31_mismatch_pct": 0.5}


@pytest.mark.parametrize("change, expected", [({}, True), ({"code_31_dn_compliance_pct": 7.6}, False),
                                              ({"code_0_mismatch_pct": 25.0}, False)])
def test_pump_compliance_and_mismatch(change, expected):
    ok, summary = crossings.judge_cp(GOOD_CP | change)
    assert ok is expected
    assert "%" in summary


def test_pump_refuses_output_without_codes():
    with pytest.raises(crossings.CrossingError):
        crossings.judge_cp({"up_mid": 1e-4})


GOOD_PFD = {"overlap": 1.49e-10, "full_on": 2.8e-11, "up_share_slow": 0.96, "dn_share_fast": 0.96}


@pytest.mark.parametrize("change, expected", [({}, True), ({"full_on": 0.0}, False),
                                              ({"up_share_slow": 0.4}, False), ({"dn_share_fast": 0.4}, False)])
def test_detector(change, expected):
    assert crossings.judge_pfd(GOOD_PFD | change)[0] is expected


def test_detector_summary_in_picoseconds():
    assert "overlap 149 ps" in crossings.judge_pfd(GOOD_PFD)[1]


# TOGGLE DECK WITH ITS SCAN
TOGGLE_NETLIST = """.subckt pll_toggle vdd vss clk out
XM1 out clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""
TOGGLE_DECK = "* two flops\nxfirst vdd 0 c1 o1 pll_toggle\nxsecond vdd 0 c2 o2 pll_toggle\n"


def _toggle_run(tmp_path, monkeypatch, stress, write=True, value=None):
    """toggle_run on a stand-in netlist, with ngspice replaced by a writer of the scan's file. stress gives each
    flop's largest figure by the node names of its devices."""
    (tmp_path / "cells.spice").write_text(TOGGLE_NETLIST)
    (tmp_path / "deck.sp").write_text(TOGGLE_DECK)
    (tmp_path / "header.lib").write_text("")
    for name, path in (("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_HEADER", "header.lib"), ("SIGNOFF_DIR", "")):
        monkeypatch.setenv(name, str(tmp_path / path))

    def run(deck, folder, name):
        lines = []
        for line in (folder / "oxide.inc").read_text().splitlines():
            if line.startswith("let "):
                figure = line.split()[1]
                owner = "first" if "o1" in line or "c1" in line else "second"
                lines.append(f"{figure} = {stress[owner] if value is None else value}")
        if write:
            (folder / "oxide.txt").write_text("\n".join(lines) + "\n")
        return "ratio_312 = 2.0\nratio_156 = 2.0\n"

    monkeypatch.setattr(crossings.spice, "run", run)
    crossings.toggle_run(str(tmp_path / "deck.sp"))


@pytest.mark.parametrize("first, second", [(1.25, 1.30), (1.30, 1.25)])
def test_toggle_scan_by_flop(tmp_path, monkeypatch, capsys, first, second):
    _toggle_run(tmp_path, monkeypatch, {"first": first, "second": second})
    found = crossings.parse(capsys.readouterr().out)
    assert found["oxide_xfirst_v"] == first
    assert found["oxide_xsecond_v"] == second
    assert found["oxide_v"] == max(first, second)
    assert found["ratio_312"] == 2.0


def test_toggle_scan_must_be_written(tmp_path, monkeypatch):
    with pytest.raises(crossings.CrossingError):
        _toggle_run(tmp_path, monkeypatch, {"first": 1.2, "second": 1.2}, write=False)


def test_toggle_scan_refuses_a_garbled_figure(tmp_path, monkeypatch):
    with pytest.raises(crossings.oxide.OxideError):
        _toggle_run(tmp_path, monkeypatch, {}, value="nan(x)")
