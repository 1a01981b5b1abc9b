import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CASES = ROOT / "tests/cases"


def test_tally_counts_checks_misses_and_unknowns():
    checks, failures, unknown, misses = logic.tally(CASES / "logic_records_two.jsonl", CASES / "logic_results_two.xml")
    assert (checks, unknown) == (85, 5)
    # two failed checks in corner_tables, and stopped_reference left no record
    assert failures == 3
    assert any(miss.startswith("stopped_reference: no record") for miss in misses)
    assert "corner_tables: slow table: band 3" in misses


def test_tally_counts_a_crash_as_a_failure():
    _, failures, _, misses = logic.tally(CASES / "logic_records_crash.jsonl", CASES / "logic_results_two.xml")
    # the crash, and the two cases without a record
    assert failures == 3
    assert "phase_sweep: stopped by KeyError('GAIN')" in misses


def test_tally_counts_a_case_failed_after_its_record():
    _, failures, _, misses = logic.tally(CASES / "logic_records_two.jsonl", CASES / "logic_results_late_failure.xml")
    # phase_sweep's record is clean but cocotb failed it; corner_tables' failure is its two failed checks
    assert failures == 3
    assert "phase_sweep: failed in cocotb after its checks: Task was cancelled, but continued running." in misses


def test_tally_without_records_fails_every_case():
    checks, failures, _, _ = logic.tally(CASES / "logic_records_absent.jsonl", CASES / "logic_results_two.xml")
    assert (checks, failures) == (0, 3)


@pytest.mark.parametrize("records, results", [
    ("logic_records_two.jsonl", "logic_results_absent.xml"),
    ("logic_records_two.jsonl", "logic_results_truncated.xml"),
    ("logic_records_two.jsonl", "logic_results_empty.xml"),
    ("logic_records_garbled.jsonl", "logic_results_two.xml"),
])
def test_tally_refuses_missing_or_garbled_files(records, results):
    with pytest.raises(logic.BenchError):
        logic.tally(CASES / records, CASES / results)


def test_simulate_refuses_rtl_that_does_not_compile(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "SOURCES", [CASES / "logic_broken.sv"])
    with pytest.raises(logic.BenchError, match="does not compile"):
        logic.simulate(tmp_path, None)
