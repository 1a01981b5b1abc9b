"""Logic bench: pll_ctrl in Icarus under cocotb, its loops closed by the oscillator plant."""

import argparse
import json
import os
import resource
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/pll_ctrl_pkg.sv", ROOT / "rtl/pll_ctrl.sv"]
BENCH = ROOT / "tests/logic"
SEED = 2061


class BenchError(RuntimeError):
    pass


def folder():
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/work"
    path = (base / "logic").resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def simulate(work, cases):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None

    records = work / "records.jsonl"
    results = work / "results.xml"
    for stale in (records, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="pll_ctrl", build_dir=work / "sim_build", always=True,
                     timescale=("1ns", "1fs"), log_file=work / "build.log")
    except Exception as error:
        raise BenchError(f"the RTL does not compile, see {work / 'build.log'}: {error}") from None
    # The runner hands our own sys.path to the simulator's Python as PYTHONPATH.
    sys.path.insert(0, str(BENCH))
    environment = {"LOGIC_RECORDS": str(records)}
    try:
        runner.test(test_module="test_pll_ctrl", hdl_toplevel="pll_ctrl", build_dir=work / "sim_build",
                    test_dir=work, results_xml=str(results), seed=SEED, testcase=cases, extra_env=environment,
                    log_file=work / "sim.log")
    except Exception as error:
        raise BenchError(f"the simulation did not finish, see {work / 'sim.log'}: {error}") from None
    return records, results


def tally(records, results):
    """Checks, failed checks and unknown outputs over every case that ran; a case that ran without a record fails."""
    if not results.exists():
        raise BenchError(f"no results file {results}")
    try:
        testcases = list(ElementTree.parse(results).getroot().iter("testcase"))
    except ElementTree.ParseError as error:
        raise BenchError(f"garbled results file {results}: {error}") from None
    cases = [case.get("name") for case in testcases]
    verdicts = {case.get("name"): next(case.iter("failure"), next(case.iter("error"), None)) for case in testcases}
    if not cases:
        raise BenchError(f"{results} lists no case")
    entries = {}
    if records.exists():
        for line in records.read_text().splitlines():
            try:
                entry = json.loads(line)
                entries[entry["case"]] = entry
                int(entry["checks"]), len(entry["failed"]), int(entry["unknown"])
            except (ValueError, KeyError, TypeError) as error:
                raise BenchError(f"garbled record in {records}: {error}") from None

    checks, failures, unknown, misses = 0, 0, 0, []
    for case in cases:
        entry = entries.get(case)
        if entry is None:
            failures += 1
            misses.append(f"{case}: no record, the case did not run to its end")
            continue
        checks += entry["checks"]
        failures += len(entry["failed"])
        unknown += entry["unknown"]
        misses += [f"{case}: {what}" for what in entry["failed"]]
        if entry["crash"]:
            failures += 1
            misses.append(f"{case}: stopped by {entry['crash']}")
        elif not entry["failed"] and verdicts[case] is not None:
            # cocotb can fail a case after its record was written, for instance on a task left running.
            failures += 1
            misses.append(f"{case}: failed in cocotb after its checks: {verdicts[case].get('message')}")
    return checks, failures, unknown, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", help="comma-separated cases, all when absent")
    args = parser.parse_args()

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        checks, failures, unknown, misses = tally(*simulate(folder(), args.case))
    except BenchError as error:
        sys.exit(str(error))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu:.1f}")
    for miss in misses:
        print(f"failed: {miss}", file=sys.stderr)


if __name__ == "__main__":
    main()
