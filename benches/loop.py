"""Closed-loop settling run and ten-cycle check of the PLL core on transistors."""

import argparse
import math
import os
import re
import sys
import resource
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
import vco  # noqa: E402
from model import measure  # noqa: E402

CELLS = ["pll_bias", "pll_pfd", "pll_cp", "pll_lf", "pll_vforce", "pll_vco", "pll_bank", "pll_div2",
         "pll_cml2cmos", "pll_tspc_div2"]
LEVELS = ["spice/pll_osc.spice", "spice/pll_div16.spice", "spice/pll_core.spice", "build/spice/pll_coil.spice"]
STDCELLS = spice.PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

F_REF = 156.25e6
T_REF = 1 / F_REF
DIVIDE = 32
F_TARGET = DIVIDE * F_REF
ICP_CODE = 9
C1, C2 = 13.2e-12, 1.10e-12

PHASE_STEP = 1e-9
# 5.0 GHz lies near band 16 at typical and moves by up to five codes over the cap_cmim corners
PRESET_BANDS = range(8, 25)
LATE = 300e-12
T_START = 8e-9
SETTLE_CYCLES = 80
JUDGED_CYCLES = 10
PROBE_TIME = 20e-9
STEP_MAX = 5e-12

# The whole bench must fit in this, or the two-run substitute takes the transistor settling run's place
BUDGET_S = 30 * 60
MARGIN_S = 3 * 60


def code_bits(code, width=5):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


# DECK
def reference(vdd, pulses, edge=30e-12):
    """A PWL clock of (rise time, width) pulses. With no pulse the reference stays low."""
    points = ["0 0"]
    for rise, width in pulses:
        points += [f"{rise - edge / 2:.9e} 0", f"{rise + edge / 2:.9e} {vdd}",
                   f"{rise + width - edge / 2:.9e} {vdd}", f"{rise + width + edge / 2:.9e} 0"]
    return "vref ref_src 0 pwl(" + " ".join(points) + ")"


def behavioural_core(blocks, folder, vdd, vctrl, gain):
    """pll_core with the named blocks swapped for their behavioural stand-ins, for bringing the loop up."""
    text = (spice.ROOT / "spice/pll_core.spice").read_text().replace("pll_core", "pll_core_b")
    if "pfd" in blocks:
        text = re.sub(r"(?m) pll_pfd$", " pll_pfd_b", text)
    if "cp" in blocks:
        text = re.sub(r"(?m) pll_cp$", " pll_cp_b", text)
    if "osc" in blocks:
        text = re.sub(r"(?m)^x(osc|div2|buf_out|buf_fb|div16|cnt) .*\n", "", text)
        text = text.replace(".ends", f"xphase vdd vss vctrl fb cnt_clk pll_osc_phase f0={F_TARGET:.6e} v0={vctrl:.4f} "
                                     f"kvco={gain:.4e}\nrclk clk_out vss 1meg\n.ends")
    path = folder / "pll_core_b.spice"
    path.write_text(text)
    return f'.include "{spice.ROOT / "spice/behavioural.spice"}"\n.include "{path}"\n'


def deck(vdd, band, vctrl, pulses, enable_time, stop, core="pll_core", extra="", tank=True, c1=None):
    """The bench around pll_core. Digital inputs come through 1 kohm, the reference through a kit buffer."""
    bands = dict(zip(["band4", "band3", "band2", "band1", "band0"], code_bits(band)))
    icps = dict(zip(["icp4", "icp3", "icp2", "icp1", "icp0"], code_bits(ICP_CODE)))
    lines = ["* closed loop", spice.header(), spice.netlist(CELLS), spice.include(*LEVELS), f'.include "{STDCELLS}"', extra]

    lines += ["", "* SUPPLIES", f"vcore vdd 0 {vdd}", f"vbench vdd_bench 0 {vdd}"]

    # reference through a kit buffer, 30 ps edges at the source
    lines += ["", "* REFERENCE",
              reference(vdd, pulses),
              "xrefbuf ref_in ref_src vdd_bench 0 sg13g2_buf_2"]

    # static controls as the logic would hold them
    lines += ["", "* CONTROLS"]
    for name, level in [("pd", 0), ("frc_mid", 0), ("frc_lo", 0), ("frc_hi", 0), *bands.items(), *icps.items()]:
        lines += [f"v{name} {name}_src 0 {vdd * level}", f"r{name} {name}_src {name} 1k"]
    lines += [f"vcp_en cp_en_src 0 pwl(0 0 {enable_time:.9e} 0 {enable_time + 50e-12:.9e} {vdd})",
              "rcp_en cp_en_src cp_en 1k"]

    lines += ["", "* CORE",
              f"xcore vdd 0 ref_in clk_out cnt_clk logic_clk pd cp_en frc_mid frc_lo frc_hi "
              f"{' '.join(bands)} {' '.join(icps)} {core}"]

    # loads: clk_out wire and one buffer, the logic's two clock inputs
    lines += ["", "* LOADS", "cwire clk_out 0 100f", "xclkbuf clk_load clk_out vdd_bench 0 sg13g2_buf_4",
              "cclk_load clk_load 0 5f", "xcntbuf cnt_load cnt_clk vdd_bench 0 sg13g2_buf_1", "ccnt_load cnt_load 0 5f",
              "xlogbuf logic_load logic_clk vdd_bench 0 sg13g2_buf_1", "clog_load logic_load 0 5f"]

    # preset: the filter at its locked voltage and a kick to start the tank
    lines += ["", "* PRESET", f".ic v(xcore.vctrl)={vctrl:.4f} v(xcore.xlf.c1)={vctrl if c1 is None else c1:.4f}"]
    if tank:
        # A noiseless divider latch can sit balanced for ever, so its outputs start apart too
        lines += [f".ic v(xcore.outp)={vdd / 2 + 0.05:.4f} v(xcore.outn)={vdd / 2 - 0.05:.4f}",
                  f".ic v(xcore.d2p)={vdd - 0.1:.4f} v(xcore.d2n)={vdd - 0.5:.4f}"]
    else:
        lines += [".ic v(xcore.xphase.x)=1 v(xcore.xphase.y)=0"]

    lines += ["", ".option method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 minbreak=1e-15",
              f".tran 2p {stop:.6e} 0 {STEP_MAX:.3e}",
              ".control", "set wr_vecnames",
              # only what the analysis reads is kept, which saves memory and time on a long run
              "save v(ref_in) v(xcore.fb) v(xcore.vctrl) v(xcore.xlf.c1) i(vcore)"
              + (" v(xcore.outp) v(xcore.outn)" if tank else ""),
              "run", "rusage all",
              "let osc = " + ("v(xcore.outp) - v(xcore.outn)" if tank else "v(xcore.fb) - 0.5*v(vdd)"),
              "let q = " + f"{C1:.4e}*v(xcore.xlf.c1) + {C2:.4e}*v(xcore.vctrl)",
              "let icore = i(vcore)",
              "wrdata loop.dat v(ref_in) v(xcore.fb) osc q icore v(xcore.vctrl) v(xcore.xlf.c1)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def cpu(text):
    seconds = re.search(r"Transient analysis time\s*=\s*(\S+)", text)
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    if not seconds or not points:
        raise spice.SimulationError("ngspice printed no analysis time or time-point count")
    return float(seconds[1]), int(points[1])


def waveforms(folder):
    return measure.read_wrdata(folder / "loop.dat", ["v(ref_in)", "v(xcore.fb)", "osc", "q", "icore", "v(xcore.vctrl)",
                                                     "v(xcore.xlf.c1)"])


# PRESET
def lock_point(table, bands, v_mid):
    """The band whose straight line between the window's edges reaches 5.0 GHz nearest V_mid: (band, vctrl, gain)."""
    candidates = []
    for band in bands:
        low, high = table[band, 0] * 1e9, table[band, 1] * 1e9
        gain = (high - low) / (2 * vco.WINDOW)
        if gain <= 0:
            continue
        vctrl = v_mid - vco.WINDOW + (F_TARGET - low) / gain
        candidates.append((abs(vctrl - v_mid), band, vctrl, gain))
    if not candidates:
        raise spice.SimulationError("no band has a positive oscillator gain")
    _, band, vctrl, gain = min(candidates)
    if abs(vctrl - v_mid) > 0.15:
        raise spice.SimulationError(f"the preset vctrl {vctrl:.3f} V lies more than 0.15 V from V_mid {v_mid:.3f} V")
    return band, vctrl, gain


def preset(vdd):
    """Band nearest 5.0 GHz at V_mid, and the control voltage that puts it there, from the oscillator's band table."""
    text, segments = vco.deck(spice.corner(), PRESET_BANDS)
    table = vco.table(spice.measures(spice.run(text, spice.workdir("loop_preset"), "sweep")), segments)
    return lock_point(table, PRESET_BANDS, vdd / 2)


# PROBE
def probe(setup):
    """A short run of the whole deck with the pump off and no reference. It times the deck and finds the feedback phase."""
    folder = spice.workdir("loop_probe")
    text = spice.run(deck(pulses=[], enable_time=1.0, stop=PROBE_TIME, **setup), folder, "probe")
    seconds, points = cpu(text)
    t, wave = waveforms(folder)
    fb = measure.crossings(t, wave["v(xcore.fb)"], setup["vdd"] / 2)
    for previous, edge in zip(fb, fb[1:]):
        if edge > T_START and edge - previous > 4.5e-9:
            return seconds, points, previous, edge
    raise spice.SimulationError("the feedback divider gave no regular edges in the probe")


def reference_train(fb_previous, fb_first, step, stop, shift_at=None):
    """One pulse just after a feedback edge leaves the detector idle whatever state it woke in. Then the reference
    leads the feedback by step, and from shift_at on it arrives 300 ps later than that."""
    pulses = [(fb_previous + 0.5e-9, 1e-9)]
    rise = fb_first - step
    while rise < stop:
        late = shift_at is not None and rise > shift_at
        pulses.append((rise + LATE * late, T_REF / 2))
        rise += T_REF
    return pulses


def transient(setup, name, fb_previous, fb_first, step, cycles, shift_at=None):
    """One closed-loop run with the pump enabled just after fb_first. Returns the edges and waveforms."""
    stop = fb_first + (cycles + 1.5) * T_REF
    enable = fb_first + 0.5e-9
    pulses = reference_train(fb_previous, fb_first, step, stop, shift_at)
    folder = spice.workdir(name)
    seconds, points = cpu(spice.run(deck(pulses=pulses, enable_time=enable, stop=stop, **setup), folder, name))
    print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"{name}_points = {points}")
    t, wave = waveforms(folder)
    ref = measure.crossings(t, wave["v(ref_in)"], setup["vdd"] / 2)
    fb = measure.crossings(t, wave["v(xcore.fb)"], setup["vdd"] / 2)
    return folder, t, wave, ref[ref > enable], fb


def settling(folder, t, wave, ref, fb, vdd, power=True):
    """Largest error of the last ten cycles, and their mean as the static error."""
    errors = measure.phase_errors(ref, fb)
    static = float(sum(errors[-JUDGED_CYCLES:]) / JUDGED_CYCLES)
    write_errors(folder, ref, errors)
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"lock_error_ps = {measure.settled_error(errors, JUDGED_CYCLES) * 1e12:.2f}")
    print(f"static_error_ps = {static * 1e12:.2f}")
    if power:
        window = (ref[-JUDGED_CYCLES], ref[-1])
        print(f"power_mw = {measure.supply_power(t, wave['icore'], vdd, *window) * 1e3:.3f}")
    return static


def judge(t, wave, ref, fb, static, expected):
    ref = ref[:JUDGED_CYCLES + 1]
    osc = measure.crossings(t, wave["osc"], 0.0)
    charges = measure.net_charge(t, wave["q"], ref - T_REF / 2)
    count, verdicts = measure.judge_cycles(ref, fb, osc, charges, static, expected_count=expected)
    print(f"cycles_ok = {count}")
    for line in verdicts:
        print(line, file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--preset", default="", help="band,vctrl in place of the oscillator sweep, while designing")
    parser.add_argument("--probe-only", action="store_true")
    parser.add_argument("--substitute", action="store_true", help="take the two-run substitute whatever the probe says")
    parser.add_argument("--behavioural", default="", help="blocks to swap for stand-ins while bringing the loop up: pfd,cp,osc")
    args = parser.parse_args()
    blocks = [block for block in args.behavioural.split(",") if block]
    vdd = spice.corner()["vdd"]

    # preset
    if "osc" in blocks:
        band, vctrl, gain = 16, vdd / 2, 280e6
    elif args.preset:
        band, vctrl = int(args.preset.split(",")[0]), float(args.preset.split(",")[1])
        gain = 280e6
    else:
        band, vctrl, gain = preset(vdd)
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_kvco_mhz_per_v = {gain / 1e6:.1f}")
    transistors = {"vdd": vdd, "band": band, "vctrl": vctrl}
    setup = dict(transistors)
    if blocks:
        setup |= {"core": "pll_core_b", "tank": "osc" not in blocks,
                  "extra": behavioural_core(blocks, spice.workdir("loop_core"), vdd, vctrl, gain)}

    # probe and choice
    probe_s, probe_points, fb_previous, fb_first = probe(setup)
    per_point = probe_s / probe_points
    span = fb_first + (args.settle_cycles + JUDGED_CYCLES + 1.5) * T_REF
    predicted = per_point * span * probe_points / PROBE_TIME
    spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    full = spent + predicted + MARGIN_S < BUDGET_S and not args.substitute
    print(f"probe_ms_per_point = {per_point * 1e3:.3f}")
    print(f"probe_predicted_min = {predicted / 60:.2f}")
    print(f"probe_choice = {1 if full else 2}")
    print(f"choice: {'whole transistor settling run' if full else 'two-run substitute'}", file=sys.stderr)
    if args.probe_only:
        return

    if full:
        shift_at = fb_first + args.settle_cycles * T_REF
        folder, t, wave, ref, fb = transient(setup, "settle", fb_previous, fb_first, PHASE_STEP,
                                             args.settle_cycles + JUDGED_CYCLES, shift_at)
        static = settling(folder, t, wave, ref[ref < shift_at], fb, vdd)
        judge(t, wave, ref[ref > shift_at], fb, static, DIVIDE if setup.get("tank", True) else 1)
    else:
        # settling with the oscillator and dividers in the phase domain, fitted to the band table
        phase = dict(transistors) | {"core": "pll_core_b", "tank": False,
                                     "extra": behavioural_core(["osc"], spice.workdir("loop_core"), vdd, vctrl, gain)}
        _, _, phase_previous, phase_first = probe(phase)
        folder, t, wave, ref, fb = transient(phase, "settle", phase_previous, phase_first, PHASE_STEP,
                                             args.settle_cycles)
        static = settling(folder, t, wave, ref, fb, vdd, power=False)
        locked = {"vctrl": float(wave["v(xcore.vctrl)"][-1]), "c1": float(wave["v(xcore.xlf.c1)"][-1])}

        # ten cycles on transistors from the locked state, reference 300 ps late
        cycles = transistors | locked
        _, _, fb_previous, fb_first = probe(cycles)
        folder, t, wave, ref, fb = transient(cycles, "cycles", fb_previous, fb_first, static - LATE, JUDGED_CYCLES)
        window = (ref[0], ref[JUDGED_CYCLES])
        print(f"power_mw = {measure.supply_power(t, wave['icore'], vdd, *window) * 1e3:.3f}")
        judge(t, wave, ref, fb, static, DIVIDE)

    print(f"loop_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


def write_errors(folder, ref, errors):
    """Phase error against time, for the lock transient plot."""
    with open(folder / "phase_error.csv", "w") as out:
        out.write("time_s,error_s\n")
        for when, error in zip(ref, errors):
            out.write(f"{when:.6e},{error:.6e}\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        sys.exit(f"loop: {error}")
