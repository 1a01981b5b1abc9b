"""Each block's shortest bench at the crossings of process, supply, temperature and passives, outside sign-off."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import oxide
import spice
import vco

ROOT = spice.ROOT
STDCELLS = str(spice.PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
COIL = "build/spice/pll_coil.spice"
HALF_COIL = "build/spice/pll_coil_half_rs.spice"
TABLE = ROOT / "build/crossings.md"
RUNS = ROOT / "build/crossings"

CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.14, "temp": -40},
    "ff_hot_low": {"process": "ff", "vdd": 1.14, "temp": 105},
    "ss_bcs_hot": {"process": "ss", "vdd": 1.14, "temp": 105, "res": "bcs", "cap": "bcs"},
    "ss_bcs_cold": {"process": "ss", "vdd": 1.14, "temp": -40, "res": "bcs", "cap": "bcs"},
    "ff_wcs_cold": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs"},
    "ff_wcs_hot": {"process": "ff", "vdd": 1.26, "temp": 105, "res": "wcs", "cap": "wcs"},
    "ss_hot_res_bcs": {"process": "ss", "vdd": 1.14, "temp": 105, "res": "bcs"},
    "ff_cold_res_wcs": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs"},
    "ff_bcs_hot_low": {"process": "ff", "vdd": 1.14, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}
HALF_RS_CORNERS = ["tt", "slow", "fast"]

# Gain trim: icp = round(K_t / dn) - 5 must lie in 0 to 31, with dn = COUNTS_PER_MHZ * K_vco * (V_hi - V_lo).
# The span must keep that true from the flattest band to the steepest.
K_T = 500
COUNTS_PER_MHZ = 2 * 1024 / 78.125e6 / 64 * 1e6
GAIN_RANGE = (182, 336)          # MHz/V, band 31 and band 0 at typical
SPAN_RANGE = (K_T / 36.5 / COUNTS_PER_MHZ / GAIN_RANGE[0], K_T / 5.5 / COUNTS_PER_MHZ / GAIN_RANGE[1])

POWER_UP = 1600                  # ns, the sequencer's power-up step
FORCE_RESISTANCE = 5000          # ohm
LEAKAGE = 1000                   # pA into vctrl with every gate off
MID_ERROR = 15                   # mV
OSCILLATING = 0.1                # V a side; a stopped tank still crosses itself on numerical noise

PUMP_COMPLIANCE = 5              # % current change from 0.35 V to vdd - 0.35 V
PUMP_MISMATCH = 20               # % of the smaller current in the lock window
FREQUENCY_SHARE = 0.9            # share of the time the detector drives the right way with fb off rate

# Windows of the real oscillator's divided clock inside each band's segment, in oscillator periods
CLOCK_PERIODS = 6                # of pll_cml2cmos, 12 oscillator periods
QUARTER_PERIODS = 2              # of the first pll_div16 stage, 8 oscillator periods


# FIGURES AND JUDGEMENT

class CrossingError(RuntimeError):
    pass


def parse(text):
    """Figures printed as 'name = number', one a line."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({spice.NUMBER})\s*$", text):
        found[name.lower()] = float(value)
    if not found:
        raise CrossingError("the run printed no figures")
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossingError(f"missing {', '.join(missing)}")
    return [found[name] for name in names]


def judge_bias(found):
    startup_cp, startup_osc, icp, idiv = need(found, "startup_cp_ns", "startup_osc_ns", "bias_icp_ua", "bias_idiv_ua")
    ok = 0 < startup_cp <= POWER_UP and 0 < startup_osc <= POWER_UP and icp > 0 and idiv > 0
    return ok, f"ib_cp {icp:.2f} uA, ib_div {idiv:.1f} uA, start-up {startup_cp:.0f} / {startup_osc:.0f} ns"


def judge_vforce(found):
    span, mid_error, leak = need(found, "v_span", "mid_error_mv", "leak_window_pa")
    resistances = need(found, "r_out_mid", "r_out_lo", "r_out_hi")
    ok = (SPAN_RANGE[0] <= span <= SPAN_RANGE[1] and abs(mid_error) <= MID_ERROR and 0 <= leak <= LEAKAGE
          and all(0 < value <= FORCE_RESISTANCE for value in resistances))
    return ok, (f"V_hi - V_lo {span:.3f} V, V_mid error {mid_error:+.1f} mV, "
                f"r_out {max(resistances) / 1e3:.2f} kohm, leakage {leak:.0f} pA")


def judge_vco(found):
    fmin, fmax, overlap, slip, swing, push = need(found, "fmin_ghz", "fmax_ghz", "overlap_mhz", "count_slip",
                                                  "swing_min_v", "pushing_mhz_per_v")
    ok = fmin <= 4.9 and fmax >= 5.1 and overlap >= 10 and 0 <= slip < 0.5 and swing >= OSCILLATING
    return ok, (f"{fmin:.3f} to {fmax:.3f} GHz, overlap {overlap:.1f} MHz, least swing {swing:.2f} V a side, "
                f"count slip {slip:.2f}, pushing {push:.0f} MHz/V")


def judge_div(found):
    slip, stress = need(found, "max_slip_cycles", "oxide_v")
    swings = [value for name, value in found.items() if name.startswith("div2_swing_")]
    if not swings:
        raise CrossingError("missing div2_swing_*")
    ok = 0 <= slip < 0.5 and 0 < stress <= oxide.RATING
    return ok, (f"slip {slip:.3f} input periods over 4.3 to 6 GHz, least div2 swing {min(swings):.2f} V, "
                f"thin oxide {stress:.3f} V")


def judge_toggle(found):
    fast, slow, stress = need(found, "ratio_312", "ratio_156", "oxide_v")
    ok = abs(fast - 2) < 0.01 and abs(slow - 2) < 0.01 and 0 < stress <= oxide.RATING
    return ok, f"ratio {fast:.3f} at 312.5 MHz, {slow:.3f} at 156.25 MHz, thin oxide {stress:.3f} V"


def judge_cp(found):
    compliance = [value for name, value in found.items() if name.endswith("_compliance_pct")]
    mismatch = [value for name, value in found.items() if name.endswith("_mismatch_pct")]
    if not compliance or not mismatch:
        raise CrossingError("missing code_*_compliance_pct or code_*_mismatch_pct")
    ok = max(compliance) <= PUMP_COMPLIANCE and max(mismatch) <= PUMP_MISMATCH
    return ok, f"compliance {max(compliance):.2f} %, up/down mismatch {max(mismatch):.2f} % over every code"


def judge_pfd(found):
    overlap, full_on, up_share, dn_share = need(found, "overlap", "full_on", "up_share_slow", "dn_share_fast")
    ok = full_on > 0 and overlap > 0 and up_share >= FREQUENCY_SHARE and dn_share >= FREQUENCY_SHARE
    return ok, (f"overlap {overlap * 1e12:.0f} ps, all switches fully on for {full_on * 1e12:.0f} ps, "
                f"{up_share:.2f} / {dn_share:.2f} of the time on the right side at 0.8 / 1.2 times the rate")


# COIL WITH HALF ITS SERIES RESISTANCE

def half_series_resistance(text):
    """The coil's pi model with the series resistors r1 and r2 halved; anything else in it stays."""
    lines, halved = [], 0
    for line in text.splitlines():
        match = re.match(rf"^(r[12]\s+\S+\s+\S+\s+(?:\S+\s+r=)?)({spice.NUMBER})\s*$", line, re.I)
        if match:
            start, value = match.groups()
            line = f"{start}{float(value) / 2:.6g}"
            halved += 1
        lines.append(line)
    if halved != 2 or not re.search(r"(?m)^\.subckt pll_coil\b", text):
        raise CrossingError(f"coil model not recognised: {halved} series resistors found")
    return "\n".join(lines).replace("* Generated by model/coil.py", "* R_s halved from the model of model/coil.py", 1) + "\n"


def write_half_coil():
    source = ROOT / COIL
    if not source.exists():
        raise CrossingError(f"{source} is missing; run make coil")
    (ROOT / HALF_COIL).write_text(half_series_resistance(source.read_text()))


# OSCILLATOR WITH ITS SWING AND THE DIVIDED COUNT

def oscillator_cards(segments, vdd):
    """Swing at pll_div2's input and the divided clocks' edges in each band's segment."""
    # the first stage of pll_div16 on pll_div2's outputs, started apart as a noiseless latch needs
    lines = ["xcount vdd 0 ib_div divp divn quarterp quartern pll_cmldiv2",
             f".ic v(quarterp)={vdd:.4f} v(quartern)={vdd - 0.4:.4f}",
             "bquarter quarter 0 v=v(quarterp)-v(quartern)+" + f"{vdd / 2:.4f}",
             ".save v(clock) v(quarter)"]
    for index, (_, _, _, start, stop) in enumerate(segments):
        lines += [f".meas tran top{index:02d} max v(outp) from={start:.6e} to={stop:.6e}",
                  f".meas tran bottom{index:02d} min v(outp) from={start:.6e} to={stop:.6e}"]
        for name, node, count in (("clock", "clock", CLOCK_PERIODS), ("quarter", "quarter", QUARTER_PERIODS)):
            lines += [f".meas tran {name}a{index:02d} when v({node})={vdd / 2:.4f} td={start:.6e} rise=1",
                      f".meas tran {name}b{index:02d} when v({node})={vdd / 2:.4f} td={start:.6e} rise={count + 1}"]
    return "\n".join(lines)


def swing_and_slip(found, segments):
    """Least swing a side (V) and the worst slip of the divided clocks in oscillator periods, over every segment."""
    swings, slips = [], []
    for index, (band, _, _, _, stop) in enumerate(segments):
        tag = f"{index:02d}"
        top, bottom, first, last = need(found, f"top{tag}", f"bottom{tag}", f"first{tag}", f"last{tag}")
        period = (last - first) / vco.CYCLES
        if not period > 0:
            raise CrossingError(f"segment {index} has no period")
        swings.append((top - bottom) / 2)
        for name, periods in (("clock", 2 * CLOCK_PERIODS), ("quarter", 4 * QUARTER_PERIODS)):
            start, end = need(found, f"{name}a{tag}", f"{name}b{tag}")
            if end > stop:
                raise CrossingError(f"segment {index} (band {band}): {name} window ran past its end")
            slips.append(abs((end - start) / period - periods))
    return min(swings), max(slips)


def oscillator_run(coil):
    """The vco bench's deck at this corner with the counting stage and swing measures added."""
    vco.INCLUDES = ["spice/pll_osc.spice", coil]
    here = spice.corner()
    text, segments = vco.deck(here)
    extra = spice.netlist(["pll_cmldiv2"]) + oscillator_cards(segments, here["vdd"])
    if text.count("\n.end\n") != 1:
        raise CrossingError("vco deck has no single .end")
    text = text.replace("\n.end\n", "\n" + extra + "\n.end\n")
    stress = vco.Stress(text)
    found = spice.measures(spice.run(stress.cards(text, vco.START), spice.workdir("vco"), "vco"))
    stress.read(found)
    frequencies = vco.table(found, segments)
    swing, slip = swing_and_slip(found, segments)
    band, frequency, push = vco.pushing(here, frequencies)
    for name, (value, where) in stress.worst.items():
        print(f"oxide {name}: {value:.4f} V across {where}", file=sys.stderr)
    for name, value in vco.figures(frequencies).items():
        print(f"{name} = {value:.4f}")
    print(f"swing_min_v = {swing:.4f}")
    print(f"oxide_v = {stress.worst['all'][0]:.4f}")
    print(f"oxide_oscillator_v = {stress.worst['oscillator'][0]:.4f}")
    print(f"oxide_divider_v = {stress.worst['divider'][0]:.4f}")
    print(f"count_slip = {slip:.4f}")
    print(f"pushing_band = {band}")
    print(f"pushing_mhz_per_v = {push:.1f}")


# DIVIDER DECK FOR SIGN-OFF

DIVIDER_CELLS = ["pll_bias", "pll_div2", "pll_cml2cmos", "pll_cmldiv2", "pll_cmldiv2_low", "pll_cml2cmos_slow",
                 "pll_toggle"]
DIVIDER_INCLUDES = ["spice/pll_div16.spice", STDCELLS]
# The bias cell, the stand-in diodes and the kit's buffer are the bench's surroundings, not the divider.
DIVIDER_BLOCKS = ["pll_div2", "pll_cml2cmos", "pll_div16", "pll_toggle"]
OXIDE_FIGURES = {"oxide_div2_v": ["pll_div2"], "oxide_cml2cmos_v": ["pll_cml2cmos"], "oxide_div16_v": ["pll_div16"],
                 "oxide_toggle_v": ["pll_toggle"]}


def divider_run(deck):
    """A divider deck with the corner's models, the leaf cells, pll_div16 and the kit's standard cells. The deck
    includes oxide.inc after each transient, which appends the largest voltage across each pair of terminals of
    every sg13_lv device of the divider's blocks to oxide.txt. The scan starts at the deck's own settle time,
    after the kick that starts pll_div2."""
    body = (ROOT / deck).read_text()
    title = body.split("\n", 1)[0]
    folder = spice.workdir(Path(deck).stem)
    cells = "\n".join([spice.netlist(DIVIDER_CELLS), spice.include(*DIVIDER_INCLUDES), body])
    spans = oxide.pairs(oxide.devices(cells, folder, DIVIDER_BLOCKS))
    (folder / "oxide.inc").write_text(oxide.commands(spans, "oxide.txt", "settle") + "\n")
    (folder / "oxide.txt").unlink(missing_ok=True)
    found = spice.measures(spice.run("\n".join([title, spice.header(), cells, ".end", ""]), folder, Path(deck).stem))

    # one slip figure a rate, so the oxide scan must have run that many times
    runs = len([name for name in found if re.fullmatch(r"slip_\d+", name)])
    if not runs:
        raise CrossingError("the divider deck printed no slip_* figure")
    if not (folder / "oxide.txt").exists():
        raise CrossingError("the divider deck wrote no oxide.txt")
    values = oxide.peaks((folder / "oxide.txt").read_text(), runs)
    stress, where = oxide.worst(values, spans)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"oxide_v = {stress:.4f}")
    print(f"oxide: {stress:.4f} V across {where}, {len(spans)} node pairs over {runs} rates", file=sys.stderr)

    # the same by block, each over the node pairs that its own devices span
    for figure, blocks in OXIDE_FIGURES.items():
        within = set(oxide.pairs(oxide.devices(cells, folder, blocks)))
        stress, where = oxide.worst(values, spans, within)
        print(f"{figure} = {stress:.4f}")
        print(f"{figure}: {stress:.4f} V across {where}", file=sys.stderr)


# TOGGLE DECK

TOGGLE_CELLS = ["pll_toggle"]


def toggle_run(deck):
    """A deck of pll_toggle stages with the corner's models and the kit's standard cells. As in divider_run, the
    deck includes oxide.inc after its one transient, and the scan covers the devices of pll_toggle alone."""
    body = (ROOT / deck).read_text()
    title = body.split("\n", 1)[0]
    folder = spice.workdir(Path(deck).stem)
    cells = "\n".join([spice.netlist(TOGGLE_CELLS), spice.include(STDCELLS), body])
    devices = oxide.devices(cells, folder, TOGGLE_CELLS)
    spans = oxide.pairs(devices)
    (folder / "oxide.inc").write_text(oxide.commands(spans, "oxide.txt", "settle") + "\n")
    (folder / "oxide.txt").unlink(missing_ok=True)
    found = spice.measures(spice.run("\n".join([title, spice.header(), cells, ".end", ""]), folder, Path(deck).stem))
    if not (folder / "oxide.txt").exists():
        raise CrossingError("the toggle deck wrote no oxide.txt")
    values = oxide.peaks((folder / "oxide.txt").read_text(), 1)
    stress, where = oxide.worst(values, spans)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"oxide_v = {stress:.4f}")
    print(f"oxide: {stress:.4f} V across {where}, {len(spans)} node pairs", file=sys.stderr)

    # the same for each flop of the deck
    for instance in sorted({device.path.split(".")[0] for device in devices}):
        within = set(oxide.pairs([device for device in devices if device.path.split(".")[0] == instance]))
        stress, where = oxide.worst(values, spans, within)
        print(f"oxide_{instance}_v = {stress:.4f}")
        print(f"oxide_{instance}_v: {stress:.4f} V across {where}", file=sys.stderr)


# RUNS

def deck_command(deck, cells, includes=()):
    command = [sys.executable, "benches/run_deck.py", deck, "--cells", *cells]
    return command + (["--include", *includes] if includes else [])


BLOCKS = {
    "pll_bias": (deck_command("benches/tb_bias.sp", ["pll_bias", "pll_vforce"]), judge_bias),
    "pll_vforce": (deck_command("benches/tb_vforce.sp", ["pll_bias", "pll_vforce"]), judge_vforce),
    "pll_vco": ([sys.executable, "benches/crossings.py", "--oscillator", COIL], judge_vco),
    "dividers": ([sys.executable, "benches/crossings.py", "--divider", "benches/tb_div.sp"], judge_div),
    "pll_toggle": ([sys.executable, "benches/crossings.py", "--toggle", "benches/tb_div_toggle.sp"], judge_toggle),
}
LATE_BLOCKS = {
    "pll_cp": (deck_command("benches/tb_cp.sp", ["pll_cp", "pll_bias"], [STDCELLS]), judge_cp),
    "pll_pfd": (deck_command("benches/tb_pfd.sp", ["pll_pfd", "pll_cp", "pll_bias"], [STDCELLS]), judge_pfd),
}


def environment(corner, settings):
    env = dict(os.environ)
    for key in [key for key in env if key.startswith("SIGNOFF_")]:
        del env[key]
    env["SIGNOFF_CORNER"] = corner
    if settings:
        env.update({"SIGNOFF_PROCESS": settings["process"], "SIGNOFF_VDD": str(settings["vdd"]),
                    "SIGNOFF_TEMP": str(settings["temp"]), "SIGNOFF_RES": settings.get("res", "typ"),
                    "SIGNOFF_CAP": settings.get("cap", "typ"), "SIGNOFF_HBT": settings.get("hbt", "typ")})
    return env


def run_case(block, corner, command, judge, settings):
    """One bench at one crossing: (block, corner, pass, summary, CPU seconds)."""
    folder = RUNS / f"{block}_{corner}"
    env = environment(corner, settings)
    env["SIGNOFF_DIR"] = str(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "output.txt", "w") as out:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "output.txt").read_text(errors="replace")
    if process.returncode != 0:
        reason = text.strip().splitlines()[-1] if text.strip() else f"exit code {process.returncode}"
        return block, corner, False, f"run failed: {reason}", cpu
    try:
        ok, summary = judge(parse(text))
    except CrossingError as error:
        return block, corner, False, f"cannot judge: {error}", cpu
    return block, corner, ok, summary, cpu


def table(results):
    lines = ["| Block | Crossing | Figures | Result | CPU s |", "|---|---|---|---|---|"]
    for block, corner, ok, summary, cpu in results:
        lines.append(f"| {block} | {corner} | {summary} | {'pass' if ok else 'FAIL'} | {cpu:.0f} |")
    return "\n".join(lines) + "\n"


def cases(blocks, crossings, half_rs, late):
    chosen = []
    for block in blocks:
        command, judge = BLOCKS[block]
        chosen += [(block, name, command, judge, CROSSINGS[name]) for name in crossings]
    if half_rs:
        command = [sys.executable, "benches/crossings.py", "--oscillator", HALF_COIL]
        chosen += [("pll_vco_half_rs", corner, command, judge_vco, None) for corner in HALF_RS_CORNERS]
    if late:
        for block, (command, judge) in LATE_BLOCKS.items():
            chosen += [(block, name, command, judge, CROSSINGS[name]) for name in crossings]
    return chosen


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", nargs="*", default=list(BLOCKS), choices=list(BLOCKS))
    parser.add_argument("--crossings", nargs="*", default=list(CROSSINGS), choices=list(CROSSINGS))
    parser.add_argument("--no-half-rs", action="store_true", help="skip the oscillator with half the coil's R_s")
    parser.add_argument("--late", action="store_true", help="also the pump and detector decks")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--oscillator", metavar="COIL", help="run the oscillator alone with this coil model")
    parser.add_argument("--divider", metavar="DECK", help="run this divider deck alone")
    parser.add_argument("--toggle", metavar="DECK", help="run this pll_toggle deck alone")
    args = parser.parse_args()

    if args.divider:
        try:
            divider_run(args.divider)
        except (spice.SimulationError, oxide.OxideError, CrossingError) as error:
            sys.exit(str(error))
        return

    if args.toggle:
        try:
            toggle_run(args.toggle)
        except (spice.SimulationError, oxide.OxideError, CrossingError) as error:
            sys.exit(str(error))
        return

    if args.oscillator:
        try:
            oscillator_run(args.oscillator)
        except (spice.SimulationError, CrossingError) as error:
            sys.exit(str(error))
        return

    if not args.no_half_rs:
        write_half_coil()
    chosen = cases(args.blocks, args.crossings, not args.no_half_rs, args.late)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda case: run_case(*case), chosen))
    text = table(results)
    TABLE.write_text(text)
    print(text, end="")
    if not all(ok for _, _, ok, _, _ in results):
        sys.exit("some crossings failed; see build/crossings.md")


if __name__ == "__main__":
    main()
