"""Flow bench: pll_ctrl through the stock ORFS flow, judged by the flow's own final and routing reports."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow/run.sh"
DESIGN = Path("ihp-sg13g2/pll_ctrl/base")
CORNERS = ("slow", "fast")

RULE = re.compile(r"^={20,}$")
NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
WORST_SLACK = re.compile(rf"^worst slack (max|min) {NUMBER}$")
VIOLATIONS = re.compile(rf"^\[INFO DRT-0199\]\s+Number of violations = {NUMBER}\.$")
DRC_ENTRY = re.compile(r"^violation type:")

# A slack this large means that the corner timed no path at all.
NO_PATH_NS = 1e3
STOCK_ROUNDING_NS = 0.0051


class BenchError(RuntimeError):
    pass


def folder():
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/work"
    path = (base / "flow").resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def run_flow(work):
    log = work / "run.log"
    with log.open("w") as output:
        status = subprocess.run([str(SCRIPT), str(work)], stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
    if status.returncode != 0:
        raise BenchError(f"the flow stopped with status {status.returncode}, see {log}")


def read_report(path):
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise BenchError(f"empty report {path}")
    return text


def sections(text):
    """Bodies of the report's sections by title, as ORFS writes them: a rule, the title, a dashed line, the body."""
    lines = text.splitlines()
    found = {}
    for index, line in enumerate(lines):
        if not RULE.match(line.strip()) or index + 2 >= len(lines):
            continue
        if not lines[index + 2].strip().startswith("-----"):
            continue
        body = []
        for following in lines[index + 3:]:
            if RULE.match(following.strip()):
                break
            body.append(following)
        found[lines[index + 1].strip()] = body
    return found


def worst_slacks(body, title):
    """Setup and hold slack, in ns, from the two 'worst slack' lines of one section."""
    slacks = {}
    for line in body:
        line = line.strip()
        if not line:
            continue
        match = WORST_SLACK.match(line)
        if match is None:
            raise BenchError(f"garbled line in '{title}': {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise BenchError(f"'{title}' times no path ({line!r})")
        slacks[match.group(1)] = value
    for side in ("max", "min"):
        if side not in slacks:
            raise BenchError(f"'{title}' has no worst slack {side}")
    return slacks["max"], slacks["min"]


def stock_setup(found):
    """The flow's own worst setup slack over every corner, printed to 10 ps."""
    title = "finish report_worst_slack"
    if title not in found:
        raise BenchError(f"the final report has no section '{title}'")
    lines = [line.strip() for line in found[title] if line.strip()]
    match = WORST_SLACK.match(lines[0]) if len(lines) == 1 else None
    if match is None or match.group(1) != "max":
        raise BenchError(f"garbled section '{title}': {lines!r}")
    return float(match.group(2))


def corner_slacks(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, each read from its own section of the final report."""
    found = sections(text)
    setups, holds = [], []
    for corner in corners:
        title = f"finish report_worst_slack -corner {corner}"
        if title not in found:
            raise BenchError(f"the final report has no section '{title}'")
        setup, hold = worst_slacks(found[title], title)
        setups.append(setup)
        holds.append(hold)
    # The corner sections come from our own script, so they must agree with the flow's figure.
    stock = stock_setup(found)
    if abs(min(setups) - stock) > STOCK_ROUNDING_NS:
        raise BenchError(f"the corners' worst setup slack {min(setups):.4f} ns differs from the flow's {stock} ns")
    return min(setups), min(holds)


def route_violations(log_text, drc_text):
    """Violations after the last iteration of the detailed router, checked against its DRC report."""
    counts = [int(float(match.group(1))) for match in map(VIOLATIONS.match, log_text.splitlines()) if match]
    if not counts:
        raise BenchError("the routing log reports no violation count")
    if "Complete detail routing." not in log_text:
        raise BenchError("the routing log does not reach the end of detailed routing")
    entries = sum(1 for line in drc_text.splitlines() if DRC_ENTRY.match(line.strip()))
    if entries != counts[-1]:
        raise BenchError(f"the router's log counts {counts[-1]} violations and its DRC report {entries}")
    return counts[-1]


def figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    setup, hold = corner_slacks(read_report(reports / "6_finish.rpt"))
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise BenchError(f"missing report {drc}")
    violations = route_violations(read_report(logs / "5_2_route.log"), drc.read_text(errors="replace"))
    return setup, hold, violations


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, help="read a finished run's WORK_HOME instead of running the flow")
    args = parser.parse_args()

    try:
        if args.run is None:
            work = folder()
            start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
            run_flow(work)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
            print(f"flow: {time.monotonic() - start:.0f} s wall, {cpu:.0f} s CPU in {work}", file=sys.stderr)
        else:
            work = args.run.resolve()
        setup, hold, violations = figures(work)
    except BenchError as error:
        sys.exit(f"flow bench: {error}")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
