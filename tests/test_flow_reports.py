import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests/cases/flow"


def slacks(name):
    return flow.corner_slacks(flow.read_report(CASES / name))


def violations(log, drc):
    return flow.route_violations((CASES / log).read_text(), (CASES / drc).read_text())


def finished_run(work, finish="finish_known.rpt", log="route_clean.log", drc="route_drc_clean.rpt"):
    reports = work / "reports" / flow.DESIGN
    logs = work / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for source, target in ((finish, reports / "6_finish.rpt"), (log, logs / "5_2_route.log"),
                           (drc, reports / "5_route_drc.rpt")):
        if source is not None:
            shutil.copy(CASES / source, target)
    return work


# SLACK
def test_known_answer_takes_the_worse_corner_for_each_check():
    assert slacks("finish_known.rpt") == (-0.123, 0.097)


@pytest.mark.parametrize("name", ["finish_slow_worse.rpt", "finish_fast_worse.rpt"])
def test_worst_is_picked_whichever_corner_holds_it(name):
    assert slacks(name) == (1.25, 0.042)


def test_negative_slack_keeps_its_sign():
    setup, hold = slacks("finish_negative_hold.rpt")
    assert setup == 3.31
    assert hold == -0.035
    setup, _ = slacks("finish_known.rpt")
    assert setup < 0


@pytest.mark.parametrize("name, message", [
    ("finish_garbled.rpt", "garbled line"),
    ("finish_no_fast.rpt", "-corner fast"),
    ("finish_empty.rpt", "empty report"),
    ("finish_stock_differs.rpt", "differs from the flow's"),
    ("finish_no_path.rpt", "times no path"),
    ("finish_absent.rpt", "missing report"),
])
def test_unreadable_final_report_fails(name, message):
    with pytest.raises(flow.BenchError, match=message):
        slacks(name)


# ROUTING
def test_clean_route_reads_zero():
    assert violations("route_clean.log", "route_drc_clean.rpt") == 0


def test_violations_come_from_the_last_iteration():
    assert violations("route_two.log", "route_drc_two.rpt") == 2


@pytest.mark.parametrize("log, drc, message", [
    ("route_two.log", "route_drc_clean.rpt", "DRC report 0"),
    ("route_clean.log", "route_drc_two.rpt", "DRC report 2"),
    ("route_unfinished.log", "route_drc_two.rpt", "does not reach the end"),
    ("route_no_count.log", "route_drc_clean.rpt", "no violation count"),
])
def test_unreadable_or_inconsistent_routing_fails(log, drc, message):
    with pytest.raises(flow.BenchError, match=message):
        violations(log, drc)


# WHOLE RUN
def test_finished_run_gives_all_three_figures(tmp_path):
    assert flow.figures(finished_run(tmp_path)) == (-0.123, 0.097, 0)


@pytest.mark.parametrize("missing", ["finish", "log", "drc"])
def test_run_with_a_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.BenchError, match="missing report"):
        flow.figures(finished_run(tmp_path, **{missing: None}))


def test_bench_exits_non_zero_without_printing_a_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["flow.py", "--run", str(finished_run(tmp_path, finish="finish_no_fast.rpt"))])
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code not in (0, None)
    assert capsys.readouterr().out == ""
