"""Closed-loop settling run of the PLL core, ten transistor cycles, and the comparison with the loop model."""

import argparse
import importlib
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
from model import measure  # noqa: E402

CELLS = ["pll_bias", "pll_pfd", "pll_cp", "pll_lf", "pll_vforce", "pll_vco", "pll_bank", "pll_div2",
         "pll_cml2cmos", "pll_cmldiv2", "pll_cmldiv2_low", "pll_cml2cmos_slow", "pll_toggle"]
LEVELS = ["spice/pll_osc.spice", "spice/pll_div16.spice", "spice/pll_core.spice", "build/spice/pll_coil.spice"]
STDCELLS = spice.PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODEL_BENCH = "model_bench"

F_REF = 156.25e6
T_REF = 1 / F_REF
DIVIDE = 32
F_TARGET = DIVIDE * F_REF
C1, C2 = 13.2e-12, 1.10e-12

PHASE_STEP = 1e-9
WINDOW = 0.15           # V either side of V_mid that the preset may use
COMPLIANCE = 0.35       # V from either rail, the pump's compliance range
TOLERANCE = 0.01        # of the step, for the model's settling length
LATE = 300e-12
T_START = 8e-9
JUDGED_CYCLES = 10
DRIFT_WINDOW = 10
ALTERNATION_CYCLES = 20
PROBE_TIME = 20e-9
PROBE_PULSE = 2e-9
PROBE_FIT = 10e-9       # the tank's amplitude has settled by then
AVERAGE = 1e-9          # five oscillator periods, over which vctrl's ripple at the tank's harmonics cancels
HOLD_CYCLES = 20
# 33 steps an oscillator cycle. Against 5 ps it takes a sixth off the whole run's CPU and reads the tank about
# 4 MHz lower (probe at tt), which the probe's own frequency carries into the lock level.
STEP_MAX = 6e-12
# No node of the phase-domain deck moves faster than a detector edge, and the reference's breakpoints pin those
PHASE_STEP_MAX = 100e-12


WAVES = ["v(xcore.ref_det)", "v(xcore.fb_det)", "v(ref_in)", "v(xcore.fb)", "osc", "icore", "v(xcore.vctrl)",
         "v(xcore.xlf.c1)"]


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


def behavioural_core(blocks, folder, vdd, vctrl, gain, frequency=F_TARGET):
    """pll_core with the named blocks swapped for their behavioural stand-ins. The stand-in oscillator runs at
    frequency at vctrl with slope gain."""
    text = (spice.ROOT / "spice/pll_core.spice").read_text().replace("pll_core", "pll_core_b")
    if "pfd" in blocks:
        text = re.sub(r"(?m) pll_pfd$", " pll_pfd_b", text)
    if "cp" in blocks:
        text = re.sub(r"(?m) pll_cp$", " pll_cp_b", text)
    if "osc" in blocks:
        text = re.sub(r"(?m)^x(osc|div2|buf_out|div16|cnt) .*\n", "", text)
        text = text.replace(".ends", f"xphase vdd vss vctrl fb cnt_clk pll_osc_phase f0={frequency:.6e} v0={vctrl:.5f} "
                                     f"kvco={gain:.4e}\nrclk clk_out vss 1meg\n.ends")
    path = folder / "pll_core_b.spice"
    path.write_text(text)
    return f'.include "{spice.ROOT / "spice/behavioural.spice"}"\n.include "{path.resolve()}"\n'


def deck(vdd, band, icp, vctrl, pulses, enable_time, stop, core="pll_core", extra="", tank=True, c1=None):
    """The bench around pll_core. Digital inputs come through 1 kohm, the reference through a kit buffer."""
    bands = dict(zip(["band4", "band3", "band2", "band1", "band0"], code_bits(band)))
    icps = dict(zip(["icp4", "icp3", "icp2", "icp1", "icp0"], code_bits(icp)))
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

    # preset: the filter at its locked voltages and a kick to start the tank
    lines += ["", "* PRESET", f".ic v(xcore.vctrl)={vctrl:.4f} v(xcore.xlf.c1)={vctrl if c1 is None else c1:.4f}"]
    if tank:
        # A noiseless divider latch can sit balanced for ever, so the outputs of pll_div2 and of every stage of
        # pll_div16 start apart too
        lines += [f".ic v(xcore.outp)={vdd / 2 + 0.05:.4f} v(xcore.outn)={vdd / 2 - 0.05:.4f}",
                  f".ic v(xcore.d2p)={vdd - 0.1:.4f} v(xcore.d2n)={vdd - 0.5:.4f}",
                  ".ic " + " ".join(f"v(xcore.xdiv16.{stage}p)={vdd - 0.1:.4f} v(xcore.xdiv16.{stage}n)={vdd - 0.5:.4f}"
                                    for stage in ("div2", "div4", "div8", "div16"))]
    else:
        lines += [".ic v(xcore.xphase.x)=1 v(xcore.xphase.y)=0"]

    # KLU takes about a tenth off the whole deck's CPU
    lines += ["", ".option klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 minbreak=1e-15",
              f".tran 2p {stop:.6e} 0 {STEP_MAX if tank else PHASE_STEP_MAX:.3e}",
              ".control", "set wr_vecnames",
              # only what the analysis reads is kept, which saves memory and time on a long run
              "save v(xcore.ref_det) v(xcore.fb_det) v(ref_in) v(xcore.fb) v(xcore.vctrl) v(xcore.xlf.c1) i(vcore)"
              + (" v(xcore.outp) v(xcore.outn)" if tank else ""),
              "run", "rusage all",
              "let osc = " + ("v(xcore.outp) - v(xcore.outn)" if tank else f"v(xcore.fb) - {vdd / 2:.4f}"),
              "let icore = i(vcore)",
              "wrdata loop.dat " + " ".join(WAVES),
              ".endc", ".end", ""]
    return "\n".join(lines)


def cpu(text):
    seconds = re.search(r"Transient analysis time\s*=\s*(\S+)", text)
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    if not seconds or not points:
        raise spice.SimulationError("ngspice printed no analysis time or time-point count")
    return float(seconds[1]), int(points[1])


def waveforms(folder):
    return measure.read_wrdata(folder / "loop.dat", WAVES)


def spent_cpu():
    """CPU of this bench so far, its own and its simulators'."""
    return sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


# PRESET
def check_preset(preset, vdd):
    """Band, pump code and voltages of the model's calibration, refused outside the lock window."""
    try:
        band, icp = int(preset["band"]), int(preset["icp"])
        vctrl, c1, gain = float(preset["vctrl"]), float(preset["c1"]), float(preset["kvco"])
    except (KeyError, TypeError, ValueError) as error:
        raise spice.SimulationError(f"the model's preset is incomplete or garbled: {error!r}") from None
    if not (0 <= band <= 31 and 0 <= icp <= 31):
        raise spice.SimulationError(f"the model's preset codes band {band}, icp {icp} are out of range")
    if not np.isfinite([vctrl, c1, gain]).all() or not 50e6 < gain < 2e9:
        raise spice.SimulationError(f"the model's preset has vctrl {vctrl}, c1 {c1}, K_vco {gain} Hz/V")
    v_mid = vdd / 2
    for name, level in (("vctrl", vctrl), ("C1 voltage", c1)):
        if abs(level - v_mid) > WINDOW:
            raise spice.SimulationError(f"the preset {name} {level:.3f} V lies more than {WINDOW} V "
                                        f"from V_mid {v_mid:.3f} V")
    return {"band": band, "icp": icp, "vctrl": vctrl, "c1": c1, "kvco": gain}


def model_figures(here):
    """Every block run of the model bench at this corner and every figure of its model. Returns its preset."""
    bench = importlib.import_module(MODEL_BENCH)
    blocks = bench.measure_blocks(here)
    result = bench.evaluate(blocks)
    bench.print_figures(result)
    return result["preset"]


def calibrate(here):
    """The model's calibration and loop at this corner, from the block runs that they need. Returns its preset and
    loop parameters."""
    bench = importlib.import_module(MODEL_BENCH)
    blocks = bench.loop_blocks(here)
    preset = bench.loop_preset(blocks)
    params = preset["params"]
    for name, seconds in blocks["cpu_s"].items():
        print(f"cpu_blocks_{name}_s = {seconds:.1f}")
    levels = blocks["levels"]
    print(f"model_v_mid = {levels['v_mid']:.4f}")
    print(f"model_dn = {preset['dn']}")
    print(f"model_trimmed = {int(preset['trimmed'])}")
    print(f"model_icp_ua = {params.icp * 1e6:.3f}")
    print(f"model_kd = {params.kd:.4f}")
    print(f"model_c2_pf = {params.c2 * 1e12:.4f}")
    print(f"model_divider_delay_ps = {params.delay * 1e12:.1f}")
    return preset


def settle_length(loop_model, params):
    """Cycles after which the model's own error stays within TOLERANCE of the step."""
    cycles = loop_model.settle_cycles(params, PHASE_STEP, tolerance=TOLERANCE)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise spice.SimulationError(f"the model gave no settling length ({cycles!r})")
    return int(cycles)


# PROBE
def probe(setup, name="probe"):
    """A short run of the whole deck with the pump off and one reference pulse. It times the deck, finds the
    feedback's phase and the reference's delay from its source to the detector."""
    folder = spice.workdir(f"loop_{name}")
    text = spice.run(deck(pulses=[(PROBE_PULSE, 1e-9)], enable_time=1.0, stop=PROBE_TIME, **setup), folder, name)
    seconds, points = cpu(text)
    t, wave = waveforms(folder)
    half = setup["vdd"] / 2
    ref = measure.crossings(t, wave["v(xcore.ref_det)"], half)
    fb = measure.crossings(t, wave["v(xcore.fb_det)"], half)
    if ref.size != 1 or not 0 < ref[0] - PROBE_PULSE < 1e-9:
        raise spice.SimulationError(f"the probe's reference pulse reached the detector {ref.size} times")
    found = {"seconds": seconds, "points": points, "delay": ref[0] - PROBE_PULSE}
    if setup.get("tank", True):
        found["frequency"] = measure.frequency(t, wave["osc"], 0.0, PROBE_FIT, PROBE_TIME)
        found["vctrl"] = window_mean(t, wave["v(xcore.vctrl)"], [(PROBE_FIT + PROBE_TIME) / 2],
                                     PROBE_TIME - PROBE_FIT)[0]
    for previous, edge in zip(fb, fb[1:]):
        if edge > T_START and edge - previous > 4.5e-9:
            return found | {"previous": previous, "first": edge}
    raise spice.SimulationError("the feedback divider gave no regular edges in the probe")


def lock_level(found, gain, vdd):
    """vctrl at which the whole deck runs at 5.0 GHz, from the probe's frequency and vctrl and the model's K_vco.
    The model's table comes from the oscillator bench, whose loads differ slightly from pll_core's, so the
    settling run starts here rather than at the table's lock point. The model's own preset is held to the lock
    window; this level is held to the pump's compliance range, where the loop can still lock."""
    level = found["vctrl"] + (F_TARGET - found["frequency"]) / gain
    if not COMPLIANCE < level < vdd - COMPLIANCE:
        raise spice.SimulationError(f"the whole deck reaches 5.0 GHz at vctrl {level:.3f} V, outside the pump's "
                                    f"compliance range {COMPLIANCE} V to vdd - {COMPLIANCE} V")
    return level


def predicted_cpu(seconds, span):
    """CPU of a run of span seconds from a probe's CPU over PROBE_TIME."""
    return seconds * span / PROBE_TIME


def reference_train(fb_previous, fb_first, step, stop, shift_at=None, delay=0.0):
    """One pulse just after a feedback edge leaves the detector idle whatever state it woke in. Then the reference
    leads the feedback by step at the detector, and from shift_at on it arrives 300 ps later than that."""
    pulses = [(fb_previous + 0.5e-9, 1e-9)]
    rise = fb_first - step - delay
    while rise < stop:
        late = shift_at is not None and rise > shift_at
        pulses.append((rise + LATE * late, T_REF / 2))
        rise += T_REF
    return pulses


def transient(setup, name, found, step, cycles, shift_at=None):
    """One closed-loop run with the pump enabled just after the probe's first feedback edge. Returns the edges at
    the detector's inputs."""
    stop = found["first"] + (cycles + 1.5) * T_REF
    enable = found["first"] + 0.5e-9
    pulses = reference_train(found["previous"], found["first"], step, stop, shift_at, found["delay"])
    folder = spice.workdir(f"loop_{name}")
    seconds, points = cpu(spice.run(deck(pulses=pulses, enable_time=enable, stop=stop, **setup), folder, name))
    print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"{name}_points = {points}")
    t, wave = waveforms(folder)
    half = setup["vdd"] / 2
    ref = measure.crossings(t, wave["v(xcore.ref_det)"], half)
    fb = measure.crossings(t, wave["v(xcore.fb_det)"], half)
    return folder, t, wave, ref[ref > enable], fb, seconds


# SETTLED FIGURES
def window_mean(t, v, centres, width):
    """Mean of v over a window of width around each centre, by the trapezoidal integral of the waveform."""
    time, value = measure._waveform(t, v)
    centres = measure._series("centres", centres)
    width = measure._scalar("width", width)
    if width <= 0:
        raise measure.MeasureError(f"the window width must be positive, got {width}")
    if centres.min() - width / 2 < time[0] or centres.max() + width / 2 > time[-1]:
        raise measure.MeasureError(f"a window of {width:.3e} s around {centres.min():.6e} to {centres.max():.6e} "
                                   f"leaves the waveform ({time[0]:.6e} to {time[-1]:.6e})")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))

    def at(when):
        index = np.clip(np.searchsorted(time, when) - 1, 0, time.size - 2)
        step = when - time[index]
        slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
        return integral[index] + step * (value[index] + slope * step / 2)

    return (at(centres + width / 2) - at(centres - width / 2)) / width


def _errors(errors, least):
    try:
        return measure._series("phase errors", errors, least=least)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{error} ({least} cycles needed)") from None


def window_drift(errors, window=DRIFT_WINDOW):
    """Mean error of the last window of cycles less that of the window before it."""
    errors = _errors(errors, 2 * window)
    return float(errors[-window:].mean() - errors[-2 * window:-window].mean())


def alternation(errors, cycles=ALTERNATION_CYCLES):
    """Difference between the mean errors of odd and even cycles over the last cycles, with a straight-line
    drift taken out first so that the tail of the settling does not read as alternation."""
    errors = _errors(errors, cycles)[-cycles:]
    index = np.arange(cycles)
    basis = np.column_stack([np.ones(cycles), index, (-1.0) ** index])
    coefficients = np.linalg.lstsq(basis, errors, rcond=None)[0]
    return float(abs(2 * coefficients[2]))


def agreement(model_errors, run_errors):
    """Largest difference between the model's and the run's error at the same reference edges, in percent of the
    run's initial error."""
    run = _errors(run_errors, 2)
    model = _errors(model_errors, 2)
    if model.size != run.size:
        raise measure.MeasureError(f"the model gave {model.size} errors for the run's {run.size} reference edges")
    if abs(run[0]) < 1e-12:
        raise measure.MeasureError("the run starts with no phase error")
    return float(np.max(np.abs(model - run)) / abs(run[0]) * 100)


def settling(folder, ref, fb):
    """Figures of the settling run at the detector's inputs. Returns the errors and the static error."""
    errors = measure.phase_errors(ref, fb)
    static = float(errors[-JUDGED_CYCLES:].mean())
    write_errors(folder, ref, errors)
    print(f"settle_cycles_run = {errors.size}")
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"lock_error_ps = {measure.settled_error(errors, JUDGED_CYCLES) * 1e12:.2f}")
    print(f"settle_drift_ps = {window_drift(errors) * 1e12:.2f}")
    print(f"static_error_ps = {static * 1e12:.2f}")
    return errors, static


def held(ref, fb, ref_pins, fb_pins, prefix=""):
    """Alternation and static error over locked cycles with transistor dividers, and the skew that the
    detector's buffers add between the core's pins."""
    errors = measure.phase_errors(ref, fb)
    print(f"alternation_ps = {alternation(errors) * 1e12:.2f}")
    if prefix:
        print(f"{prefix}static_error_ps = {errors[-JUDGED_CYCLES:].mean() * 1e12:.2f}")
        print(f"{prefix}drift_ps = {window_drift(errors) * 1e12:.2f}")
    pins = measure.phase_errors(ref_pins, fb_pins)
    print(f"pin_skew_ps = {(pins[-JUDGED_CYCLES:] - errors[-JUDGED_CYCLES:]).mean() * 1e12:.2f}")


def model_errors(loop_model, params, errors):
    """The model's errors at the run's reference edges, from a step that gives its first edge the run's first error."""
    locked = float(loop_model.step_errors(params, 0.0, 1)[0])
    found = np.asarray(loop_model.step_errors(params, float(errors[0]) - locked, int(errors.size)), dtype=float)
    return found, locked


def compare(folder, loop_model, params, errors):
    """agreement_pct against the model's response to the same step, and the model's errors beside the run's."""
    found, locked = model_errors(loop_model, params, errors)
    print(f"model_lock_error_ps = {locked * 1e12:.2f}")
    print(f"agreement_pct = {agreement(found, errors):.2f}")
    table = np.loadtxt(folder / "phase_error.csv", delimiter=",", skiprows=1, ndmin=2)
    with open(folder / "phase_error.csv", "w") as out:
        out.write("time_s,error_s,model_s\n")
        for (when, error), model in zip(table, found):
            out.write(f"{when:.6e},{error:.6e},{model:.6e}\n")


def judge(t, wave, ref, fb, static, expected, capacitors=(C1, C2)):
    ref = ref[:JUDGED_CYCLES + 1]
    osc = measure.crossings(t, wave["osc"], 0.0)
    # the filter's charge is read as its mean over AVERAGE around each point, half a cycle before each edge
    charge = capacitors[0] * wave["v(xcore.xlf.c1)"] + capacitors[1] * wave["v(xcore.vctrl)"]
    charges = np.diff(window_mean(t, charge, ref - T_REF / 2, AVERAGE))
    count, verdicts = measure.judge_cycles(ref, fb, osc, charges, static, expected_count=expected)
    print(f"cycles_ok = {count}")
    for _, line in verdicts:
        print(line, file=sys.stderr)


def power(t, wave, vdd, start, stop):
    print(f"power_mw = {measure.supply_power(t, wave['icore'], vdd, start, stop) * 1e3:.3f}")


def pins(t, wave, vdd, start, stop):
    """Reference and feedback edges at the core's pins, before the detector's buffers."""
    ref = measure.crossings(t, wave["v(ref_in)"], vdd / 2)
    return ref[(ref > start) & (ref < stop)], measure.crossings(t, wave["v(xcore.fb)"], vdd / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle-cycles", type=int, help="settling cycles in place of the model's length")
    parser.add_argument("--preset", default="", help="band,icp,vctrl[,kvco MHz/V] in place of the model, while designing")
    parser.add_argument("--probe-only", action="store_true")
    parser.add_argument("--model-only", action="store_true", help="stop after the model's block runs and figures "
                        "(bench model)")
    parser.add_argument("--substitute", action="store_true", help="the two-run substitute in place of the whole "
                        "transistor settling run, as for a mode whose whole run would take over 30 minutes")
    parser.add_argument("--behavioural", default="", help="blocks to swap for stand-ins while bringing the loop up: pfd,cp,osc")
    args = parser.parse_args()
    blocks = [block for block in args.behavioural.split(",") if block]
    here = spice.corner()
    vdd = here["vdd"]

    # preset from the model's calibration
    loop_model, params = None, None
    if args.preset:
        fields = [float(field) for field in args.preset.split(",")]
        preset = {"band": fields[0], "icp": fields[1], "vctrl": fields[2], "c1": fields[2],
                  "kvco": (fields[3] if len(fields) > 3 else 280) * 1e6}
    else:
        from model import loop as loop_model
        if args.model_only:
            preset = model_figures(here)
            # the jitter row is judged at typical alone, so its noise runs are spent there only
            if spice.corner_name() == "tt":
                importlib.import_module(MODEL_BENCH).jitter_figures(here, preset)
            print(f"cpu_total_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
            return
        preset = calibrate(here)
        params = preset["params"]
    preset = check_preset(preset, vdd)
    print(f"preset_band = {preset['band']}")
    print(f"preset_icp = {preset['icp']}")
    print(f"preset_vctrl_v = {preset['vctrl']:.4f}")
    print(f"preset_c1_v = {preset['c1']:.4f}")
    print(f"preset_kvco_mhz_per_v = {preset['kvco'] / 1e6:.1f}")

    if args.settle_cycles:
        settle = args.settle_cycles
    elif loop_model is not None:
        settle = settle_length(loop_model, params)
    else:
        raise spice.SimulationError("with --preset the settling length must be given by --settle-cycles")
    print(f"model_settle_cycles = {settle}")
    # the figures' windows lie wholly beyond the model's settling point
    run_cycles = settle + max(JUDGED_CYCLES, ALTERNATION_CYCLES)

    transistors = {"vdd": vdd, "band": preset["band"], "icp": preset["icp"], "vctrl": preset["vctrl"],
                   "c1": preset["c1"]}
    setup = dict(transistors)
    if blocks:
        setup |= {"core": "pll_core_b", "tank": "osc" not in blocks,
                  "extra": behavioural_core(blocks, spice.workdir("loop_core"), vdd, preset["vctrl"], preset["kvco"])}

    # probe and choice
    found = probe(setup)
    if "frequency" in found:
        # the stand-in oscillator takes the whole deck's own frequency at the probe's vctrl and the model's slope
        table = F_TARGET + preset["kvco"] * (found["vctrl"] - preset["vctrl"])
        print(f"probe_fvco_ghz = {found['frequency'] / 1e9:.5f}")
        print(f"probe_vctrl_v = {found['vctrl']:.4f}")
        print(f"probe_model_offset_mhz = {(found['frequency'] - table) / 1e6:.2f}")
        anchor = found["vctrl"], found["frequency"]
        level = lock_level(found, preset["kvco"], vdd)
        print(f"lock_vctrl_v = {level:.4f}")
        print(f"lock_offset_from_mid_v = {level - vdd / 2:.4f}")
        for each in (transistors, setup):
            each |= {"vctrl": level, "c1": level}
    else:
        anchor = preset["vctrl"], F_TARGET
    # the integer mode's settling run is the whole transistor deck, whose CPU the probe predicts for the record
    whole = predicted_cpu(found["seconds"], found["first"] + (run_cycles + JUDGED_CYCLES + 1.5) * T_REF)
    full = not args.substitute
    print(f"probe_ms_per_point = {found['seconds'] / found['points'] * 1e3:.3f}")
    print(f"probe_predicted_min = {whole / 60:.2f}")
    print(f"spent_before_probe_min = {spent_cpu() / 60:.2f}")
    if not full:
        phase = dict(transistors) | {"core": "pll_core_b", "tank": False,
                                     "extra": behavioural_core(blocks + ["osc"], spice.workdir("loop_phase_core"),
                                                               vdd, anchor[0], preset["kvco"], anchor[1])}
        phase_found = probe(phase, "phase_probe")
        substitute = (predicted_cpu(phase_found["seconds"], phase_found["first"] + (run_cycles + 1.5) * T_REF)
                      + found["seconds"]
                      + predicted_cpu(found["seconds"], found["first"] + (HOLD_CYCLES + JUDGED_CYCLES + 1.5) * T_REF))
        print(f"substitute_predicted_min = {substitute / 60:.2f}")
    print(f"probe_choice = {1 if full else 2}")
    print(f"choice: {'whole transistor settling run' if full else 'two-run substitute'}", file=sys.stderr)
    if args.probe_only:
        return
    expected = DIVIDE if setup.get("tank", True) else 1
    capacitors = (params.c1, params.c2) if params is not None else (C1, C2)

    # the reference moves half a cycle after the last edge held in place, so no edge sits near the shift
    if full:
        shift_at = found["first"] + (run_cycles + 0.5) * T_REF
        folder, t, wave, ref, fb, seconds = transient(setup, "settle", found, PHASE_STEP, run_cycles + JUDGED_CYCLES,
                                                      shift_at)
        print(f"settle_over_probe = {seconds / whole:.3f}")
        settled = ref[ref < shift_at]
        errors, static = settling(folder, settled, fb)
        last = settled[-HOLD_CYCLES:]
        held(last, fb, *pins(t, wave, vdd, last[0] - T_REF / 2, shift_at))
        power(t, wave, vdd, settled[-JUDGED_CYCLES], settled[-1])
        judge(t, wave, ref[ref > shift_at], fb, static, expected, capacitors)
    else:
        # settling with the oscillator and dividers in the phase domain, fitted to the model's oscillator table
        folder, t, wave, ref, fb, _ = transient(phase, "settle", phase_found, PHASE_STEP, run_cycles)
        errors, static = settling(folder, ref, fb)
        locked = {"vctrl": float(wave["v(xcore.vctrl)"][-1]), "c1": float(wave["v(xcore.xlf.c1)"][-1])}

        # on transistors from the locked state: cycles held in lock, then ten with the reference 300 ps late
        cycles = setup | locked
        cycles_found = probe(cycles, "cycles_probe")
        shift_at = cycles_found["first"] + (HOLD_CYCLES + 0.5) * T_REF
        _, t, wave, ref, fb, _ = transient(cycles, "cycles", cycles_found, static, HOLD_CYCLES + JUDGED_CYCLES, shift_at)
        hold = ref[ref < shift_at]
        held(hold, fb, *pins(t, wave, vdd, hold[0] - T_REF / 2, shift_at), prefix="hold_")
        power(t, wave, vdd, hold[-JUDGED_CYCLES], hold[-1])
        judge(t, wave, ref[ref > shift_at], fb, static, expected, capacitors)

    if loop_model is not None:
        compare(folder, loop_model, params, errors)
    print(f"loop_cpu_s = {spent_cpu():.1f}")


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
