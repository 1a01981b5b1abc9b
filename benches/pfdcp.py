"""Detector and pump at one corner: pump currents at every code, net charge against offset, static phase error, spur."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
import vco  # noqa: E402
from model import measure  # noqa: E402

CELLS = ["pll_bias", "pll_pfd", "pll_cp", "pll_lf", "pll_vforce"]
OSC_CELLS = ["pll_bias", "pll_vco", "pll_bank", "pll_div2", "pll_cml2cmos"]
STDCELLS = spice.PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

F_REF = 156.25e6
T_REF = 1 / F_REF
F_TARGET = 5.0e9
CODES = 32
WINDOW = 0.15               # lock window, V either side of V_mid
EDGE = 30e-12
SLOPE_SPAN = 20e-12         # slope fitted within this of the lock point
AGREE = 0.01e-15            # C, two windows at one offset
AGREE_OFFSET = 0.25e-12
AGREE_SHARE = 0.025
SCATTER = 1.5e-12           # largest distance of a cycle's offset reading from its step's
STEP_DRIFT = 5e-12          # largest distance of a step's offset from the one set, less the mean skew
BIAS_LINES = ("v(xcp.vcp)", "v(xcp.vcn)")
LOCK_OFFSETS = (-30e-12, -15e-12, 0.0, 15e-12, 30e-12)
END_OFFSETS = (-30e-12, -10e-12, 10e-12, 30e-12)   # at the ends of the lock window
BRACKET = (-15e-12, 0.0, 15e-12)                     # around a lock point found outside them
RECENTRE = 4
BRACKET_SPACING = 2e-12     # least distance of a bracket offset from one already run, beyond SCATTER
CURVE_OFFSETS = tuple(sign * step * 1e-12 for step in (1200, 1000, 700, 400, 200, 100, 50, 20, 10, 5)
                      for sign in (-1, 1)) + (0.0,)
FIRST_EDGE = 3e-9           # first reference edge after the operating point
HOLD = 3                    # reference cycles at each offset: one to settle, two measured
# Holds for an offset whose two windows did not agree, tried in turn. Far from the window's middle a lock point
# can sit where each cycle's one-sided charge moves dump, and the windows then close in over tens of cycles.
HOLD_LONGER = (8, 16, 32, 64)
LEAD = 4                    # more cycles before the first offset, while the divider and buffers settle
OSC_DELTA = 0.05            # V either side of V_mid for K_vco

# Sign convention: a positive offset means the reference edge leads the feedback edge at the detector's
# inputs, so UP is the wider pulse and the net charge into the filter is positive.


def code_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"pump code {code} is outside 0 to {CODES - 1}")
    return {f"icp{bit}": (code >> bit) & 1 for bit in range(5)}


def window_levels(vdd):
    middle = vdd / 2
    return [middle - WINDOW, middle, middle + WINDOW]


def _cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# COMMON DECK PARTS
def _controls(vdd, code, cp_en=1):
    """Static logic levels through 1 kohm, as pll_ctrl would hold them."""
    levels = {"pd": 0, "cp_en": cp_en, "frc_mid": 0, "frc_lo": 0, "frc_hi": 0, **code_bits(code)}
    lines = []
    for name, level in levels.items():
        lines += [f"v{name} {name}_src 0 {vdd * level}", f"r{name} {name}_src {name} 1k"]
    return lines


def _core():
    """pll_bias and pll_cp come first in every deck. ngspice draws the mismatch of each device in netlist
    order, so the DC sweep and the transients then see the same bias and pump."""
    return ["xbias vdd 0 pd ib_cp ib_vf ib_div ib_osc pll_bias",
            "xcp vdd 0 ib_cp cp_en up upb dn dnb icp4 icp3 icp2 icp1 icp0 out pll_cp"]


def _loads():
    """The oscillator and divider outputs of pll_bias into stand-in diodes near their own voltages."""
    return ["xdiv_load ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1",
            "xosc_load ib_osc ib_osc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5 m=1",
            "xvf_load ib_vf ib_vf 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1"]


# CHARGE AGAINST OFFSET
def _pwl(points):
    return "pwl(" + " ".join(f"{time:.9e} {value:.4f}" for time, value in points) + ")"


def _pulses(rises, width, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (rise + width - EDGE / 2, vdd),
                   (rise + width + EDGE / 2, 0.0)]
    return _pwl(points)


def _schedule(offsets, hold=HOLD):
    """Reference edges and the requested offset of each cycle: every offset held for hold cycles."""
    steps = [offsets[0]] * LEAD + [offset for offset in offsets for _ in range(hold)]
    rises = FIRST_EDGE + T_REF * np.arange(len(steps))
    return rises, np.array(steps)


def transient_deck(here, code, level, offsets, skew=0.0, hold=HOLD):
    """The reference and the feedback each through kit buffers, with a tap buffer on each as pll_core has. The
    feedback's edges are moved by the offset less the path skew."""
    vdd = here["vdd"]
    rises, steps = _schedule(offsets, hold)
    stop = rises[-1] + T_REF - 2.3e-9
    clock = [rise + step - skew for rise, step in zip(rises, steps)]
    lines = ["* pfdcp charge against offset", spice.header(), spice.netlist(CELLS), f'.include "{STDCELLS}"',
             "", "* BIAS AND PUMP", *_core(),
             "", "* SUPPLIES", f"vsupply vdd 0 {vdd}", f"vbench vdd_bench 0 {vdd}",
             "", "* CONTROLS", *_controls(vdd, code),
             "", "* DETECTOR, FILTER AND FORCING",
             "xpfd vdd 0 ref fb up upb dn dnb pll_pfd",
             "xvf vdd 0 ib_vf frc_mid frc_lo frc_hi out pll_vforce",
             "vfilter out filter 0",
             "xlf filter 0 pll_lf",
             "xdiv_load ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1",
             "xosc_load ib_osc ib_osc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5 m=1",
             "", "* REFERENCE",
             f"vref ref_src 0 {_pulses(rises, T_REF / 2, vdd)}",
             "xrefbuf ref ref_src vdd_bench 0 sg13g2_buf_2",
             "xreftap ref_tap ref vdd_bench 0 sg13g2_buf_1",
             "", "* FEEDBACK",
             f"vfbclk fbclk_src 0 {_pulses(clock, T_REF / 2, vdd)}",
             "xfbclk fbclk fbclk_src vdd_bench 0 sg13g2_buf_1",
             "xfbdrv fb fbclk vdd 0 sg13g2_buf_2",
             "xfbtap fb_tap fb vdd_bench 0 sg13g2_buf_1",
             "", "* OPERATING POINT",
             # the detector's dynamic nodes have no DC state, so they start idle
             f".ic v(out)={level:.4f} v(filter)={level:.4f} v(xlf.c1)={level:.4f}",
             f".ic v(xpfd.qu)={vdd} v(xpfd.qd)={vdd} v(xpfd.xu)={vdd} v(xpfd.xd)={vdd}",
             "", ".option method=trap reltol=1e-4 klu",
             f".tran 1p {stop:.6e} 0 50p",
             ".control", "set wr_vecnames", "run", "rusage all",
             "wrdata charge.dat v(ref) v(fb) v(up) v(dn) i(vfilter) v(out) v(xcp.vcp) v(xcp.vcn)",
             ".endc", ".end", ""]
    return "\n".join(lines), rises, steps


def _integral(time, value, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid))


def cycle_windows(ref_edges, start=2.4e-9):
    """Cycle k runs from start before reference edge k to the same point before edge k + 1."""
    return [(edge - start, edge - start + T_REF) for edge in ref_edges]


def step_offsets(readings, requested, hold=HOLD):
    """The offset of each step (s), the mean of its cycles' readings after the LEAD cycles.

    The detector's input edges move with its state, by 1.5 ps at +400 ps against the run's mean path skew (model
    bench at slow with the pump's bias diode at four fingers), so each step takes its own reading. Its cycles must agree within SCATTER, and the step must lie within
    STEP_DRIFT of the requested offset plus the run's mean skew, which catches an edge paired with the wrong one."""
    readings = np.asarray(readings, dtype=float)
    count = len(requested)
    if readings.size != LEAD + count * hold or not np.all(np.isfinite(readings)):
        raise measure.MeasureError(f"{readings.size} offset readings, {LEAD + count * hold} finite ones expected")
    steps = readings[LEAD:].reshape(count, hold)
    offsets = steps.mean(axis=1)
    scatter = np.abs(steps - offsets[:, None])
    if scatter.max() > SCATTER:
        step, cycle = np.unravel_index(int(np.argmax(scatter)), scatter.shape)
        raise measure.MeasureError(f"cycle {LEAD + step * hold + cycle}: offset {steps[step, cycle] * 1e12:+.2f} ps, "
                                   f"its step reads {offsets[step] * 1e12:+.2f} ps")
    drift = offsets - np.asarray(requested, dtype=float)
    drift = np.abs(drift - drift.mean())
    if drift.max() > STEP_DRIFT:
        step = int(np.argmax(drift))
        raise measure.MeasureError(f"step {step}: offset {offsets[step] * 1e12:+.2f} ps, "
                                   f"{requested[step] * 1e12:+.2f} ps requested, {drift[step] * 1e12:.2f} ps off")
    return offsets


def analyse(time, wave, vdd, requested, hold=HOLD):
    """Per offset step, in the order run: its offset, the net charges of its two measured windows, the overlap,
    the vctrl ripple's fundamental (complex, V) in the last window with the filter's drift taken out, and the
    kick on the cascode bias lines.

    An offset is the mean of its step's readings at the detector's inputs (see step_offsets)."""
    half = vdd / 2
    count = len(requested)
    ref = measure.crossings(time, wave["v(ref)"], half)
    fb = measure.crossings(time, wave["v(fb)"], half)
    if ref.size != LEAD + count * hold:
        raise measure.MeasureError(f"{ref.size} reference edges, {LEAD + count * hold} expected")
    offsets = step_offsets(measure.phase_errors(ref, fb), requested, hold)
    up_rise, up_fall = (measure.crossings(time, wave["v(up)"], half, rising) for rising in (True, False))
    dn_rise, dn_fall = (measure.crossings(time, wave["v(dn)"], half, rising) for rising in (True, False))
    steps = []
    for step in range(count):
        cycles = [LEAD + step * hold + hold - 2, LEAD + step * hold + hold - 1]
        windows = [cycle_windows([ref[cycle]])[0] for cycle in cycles]
        if windows[-1][1] > time[-1]:
            raise measure.MeasureError(f"window of cycle {cycles[-1]} ends after the run")
        start, stop = windows[-1]
        series = [_integral(time, wave["i(vfilter)"], *cycle_windows([ref[cycle]])[0])
                  for cycle in range(LEAD + step * hold + 1, LEAD + step * hold + hold)]
        steps.append({"offset": float(offsets[step]),
                      "charges": series[-2:],
                      "series": series,
                      "overlap": pulse_overlap(up_rise, up_fall, dn_rise, dn_fall, start, stop),
                      "ripple": fundamental(time, wave["v(out)"], start, stop),
                      "kick": tuple(max(pair) for pair in zip(*(bias_kick(time, wave[name], start, ref[cycles[-1]])
                                                                for name in BIAS_LINES if name in wave)))})
    return steps


def bias_kick(time, value, start, edge, settle=1e-9):
    """(largest swing, largest swing from settle after the edge on) of a bias line in a cycle, against its
    level just before the edge. A line that rings is still off by the second figure."""
    time, value = measure._waveform(time, value)
    level = float(np.interp(edge - 0.5e-9, time, value))
    inside = (time >= start) & (time < start + T_REF)
    late = inside & (time >= edge + settle)
    if not np.any(late):
        raise measure.MeasureError("no bias samples after the settling time")
    return float(np.max(np.abs(value[inside] - level))), float(np.max(np.abs(value[late] - level)))


def window_spread(steps):
    """Per step, how far its two windows differ (C) and how far they may: AGREE, plus the charge of AGREE_OFFSET
    of offset at the curve's local slope, plus AGREE_SHARE of the charge. The second term is the simulator's own
    scatter on the large UP and DN charges that cancel at high codes. The third is real: a net charge moves vctrl
    between the windows, C2 hands it on to C1 over about 22 ns, and the pump's charge follows vctrl by about
    20 fC/V at code 31."""
    if len(steps) < 2:
        raise measure.MeasureError(f"{len(steps)} offset steps, at least 2 needed")
    offsets = np.array([measure._scalar("offset", step["offset"]) for step in steps])
    pairs = np.array([[measure._scalar("charge", charge) for charge in step["charges"]] for step in steps])
    if pairs.shape != (len(steps), 2):
        raise measure.MeasureError("each offset step needs exactly two windows")
    if np.unique(offsets).size != offsets.size:
        raise measure.MeasureError("two offset steps landed on the same offset")
    slopes = local_slopes(offsets, pairs.mean(axis=1))
    return [(abs(second - first), tolerance(first, second, slope)) for (first, second), slope in zip(pairs, slopes)]


def local_slopes(offsets, charges):
    """|dQ/dt| at each point of a curve given in any order."""
    order = np.argsort(offsets)
    slopes = np.empty(len(offsets))
    slopes[order] = np.abs(np.gradient(np.asarray(charges, dtype=float)[order], np.asarray(offsets)[order]))
    return slopes


def tolerance(first, second, slope):
    """How far two windows may differ, with slope the curve's local slope (C/s)."""
    return AGREE + AGREE_OFFSET * abs(slope) + AGREE_SHARE * max(abs(first), abs(second))


def latest_agreeing(series, slope):
    """The latest two successive windows of a long hold that agree, else its last two.

    Where no two single cycles agree, windows of two cycles are tried from the end of the hold. The feedback
    comes from a divide-by-2 stage, so a pattern that repeats every second cycle is steady over two.
    """
    for index in range(len(series) - 1, 0, -1):
        first, second = series[index - 1], series[index]
        if abs(second - first) <= tolerance(first, second, slope):
            return [first, second]
    pairs = [(series[index] + series[index + 1]) / 2 for index in range(len(series) % 2, len(series) - 1, 2)]
    for index in range(len(pairs) - 1, 0, -1):
        first, second = pairs[index - 1], pairs[index]
        if abs(second - first) <= tolerance(first, second, slope):
            return [first, second]
    return list(series[-2:])


def settled(steps):
    """Offsets and charges of the steps, each charge the mean of its two windows, once every pair agrees."""
    for step, (difference, tolerance) in zip(steps, window_spread(steps)):
        if difference > tolerance:
            first, second = step["charges"]
            raise measure.MeasureError(f"offset {step['offset'] * 1e12:+.1f} ps: windows give {first:.4e} and "
                                       f"{second:.4e} C, more than {tolerance:.1e} C apart")
    return (np.array([step["offset"] for step in steps]),
            np.array([np.mean(step["charges"]) for step in steps]))


def zero_crossing(offsets, charges, reach=30e-12):
    """Offset of zero net charge: inside the points by linear interpolation, else by the straight line through the
    two nearest points, up to reach beyond them."""
    offsets, charges = _curve(offsets, charges)
    sign = np.sign(charges)
    change = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
    if change.size:
        index = int(change[0])
        if charges[index] == charges[index + 1]:
            return float(offsets[index])
        share = charges[index] / (charges[index] - charges[index + 1])
        return float(offsets[index] + share * (offsets[index + 1] - offsets[index]))
    pair = [0, 1] if abs(charges[0]) < abs(charges[-1]) else [-2, -1]
    slope = (charges[pair[1]] - charges[pair[0]]) / (offsets[pair[1]] - offsets[pair[0]])
    if slope == 0:
        raise measure.MeasureError("the charge does not change with the offset")
    crossing = offsets[pair[0]] - charges[pair[0]] / slope
    if not offsets[0] - reach <= crossing <= offsets[-1] + reach:
        raise measure.MeasureError(f"zero charge at {crossing * 1e12:.1f} ps lies more than {reach * 1e12:.0f} ps "
                                   f"outside the offsets run ({offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps)")
    return float(crossing)


def slope_at(offsets, charges, centre, span=SLOPE_SPAN):
    """Least-squares slope (C/s) of the points within span of centre; at least two are needed."""
    offsets, charges = _curve(offsets, charges)
    inside = np.abs(offsets - centre) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"{np.count_nonzero(inside)} points within {span * 1e12:.0f} ps of "
                                   f"{centre * 1e12:.1f} ps, at least 2 needed")
    return float(np.polyfit(offsets[inside], charges[inside], 1)[0])


def _curve(offsets, charges):
    offsets = measure._series("offsets", offsets, least=2)
    charges = measure._series("charges", charges, least=2)
    if offsets.size != charges.size:
        raise measure.MeasureError(f"{offsets.size} offsets but {charges.size} charges")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise measure.MeasureError("offsets repeat")
    return offsets, charges


def pulse_overlap(up_rise, up_fall, dn_rise, dn_fall, start, stop):
    """Time both UP and DN are above half the supply in [start, stop), from their one pulse each."""
    found = []
    for name, edges in (("UP rise", up_rise), ("UP fall", up_fall), ("DN rise", dn_rise), ("DN fall", dn_fall)):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} {name} edges between {start:.4e} and {stop:.4e} s, one expected")
        found.append(float(inside[0]))
    return min(found[1], found[3]) - max(found[0], found[2])


def fundamental(time, value, start, stop, period=T_REF, points=1024):
    """Complex amplitude of the component at 1/period over [start, start + period], after the straight line
    through the window's ends is taken out."""
    time, value = measure._waveform(time, value)
    start, stop = measure._window(time, start, stop)
    if abs((stop - start) - period) > 1e-3 * period:
        raise measure.MeasureError(f"window of {stop - start:.4e} s is not one period ({period:.4e} s)")
    grid = start + period * np.arange(points) / points
    sample = np.interp(grid, time, value)
    end = float(np.interp(stop, time, value))
    sample = sample - (sample[0] + (end - sample[0]) * np.arange(points) / points)
    return complex(2 * np.mean(sample * np.exp(-2j * np.pi * np.arange(points) / points)))


_SKEWS = {}


def _skew(here):
    """Delay of the feedback path (its two buffers) less that of the reference buffer,
    from a short run of the input paths with the detector as their load. Kept for the life of the process."""
    key = _key(here)
    if key not in _SKEWS:
        vdd = here["vdd"]
        rises = FIRST_EDGE + T_REF * np.arange(2)
        lines = ["* pfdcp input paths", spice.header(), spice.netlist(CELLS), f'.include "{STDCELLS}"',
                 f"vsupply vdd 0 {vdd}", f"vbench vdd_bench 0 {vdd}",
                 "xpfd vdd 0 ref fb up upb dn dnb pll_pfd",
                 *(f"c{name} {name} 0 10f" for name in ("up", "upb", "dn", "dnb")),
                 f"vref ref_src 0 {_pulses(rises, T_REF / 2, vdd)}",
                 "xrefbuf ref ref_src vdd_bench 0 sg13g2_buf_2", "xreftap ref_tap ref vdd_bench 0 sg13g2_buf_1",
                 f"vfbclk fbclk_src 0 {_pulses(rises, T_REF / 2, vdd)}",
                 "xfbclk fbclk fbclk_src vdd_bench 0 sg13g2_buf_1", "xfbdrv fb fbclk vdd 0 sg13g2_buf_2",
                 "xfbtap fb_tap fb vdd_bench 0 sg13g2_buf_1",
                 f".ic v(xpfd.qu)={vdd} v(xpfd.qd)={vdd} v(xpfd.xu)={vdd} v(xpfd.xd)={vdd}",
                 ".option method=trap", f".tran 1p {rises[-1] + 2e-9:.6e} 0 20p",
                 ".control", "set wr_vecnames", "run", "wrdata paths.dat v(ref) v(fb)", ".endc", ".end", ""]
        folder = spice.workdir("pfdcp_paths")
        spice.run("\n".join(lines), folder, "paths")
        time, wave = measure.read_wrdata(folder / "paths.dat", ["v(ref)", "v(fb)"])
        ref = measure.crossings(time, wave["v(ref)"], vdd / 2)
        fb = measure.crossings(time, wave["v(fb)"], vdd / 2)
        _SKEWS[key] = float(np.mean(measure.phase_errors(ref, fb)))
    return _SKEWS[key]


def _key(here):
    return tuple(sorted((name, str(value)) for name, value in here.items()))


_STEPS = {}


def _steps(here, code, level, offsets, hold=HOLD):
    """One transient of the loaded detector and pump, kept for the life of the process."""
    key = (_key(here), code, round(level, 6), tuple(offsets), hold)
    if key not in _STEPS:
        name = f"pfdcp_c{code:02d}_v{level * 1000:04.0f}_{len(_STEPS):02d}"
        folder = spice.workdir(name)
        text, _, _ = transient_deck(here, code, level, offsets, _skew(here), hold)
        spice.run(text, folder, "charge")
        names = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vfilter)", "v(out)", "v(xcp.vcp)", "v(xcp.vcn)"]
        time, wave = measure.read_wrdata(folder / "charge.dat", names)
        _STEPS[key] = analyse(time, wave, here["vdd"], list(offsets), hold)
    return _STEPS[key]


def _order(offsets):
    """Run order: ascending, so that no cycle moves the divider's clock by more than the largest gap between
    offsets. A jump from -1.2 ns to +1.2 ns would put two clock edges of the divider stage 1.6 ns apart."""
    return sorted(range(len(offsets)), key=lambda index: offsets[index])


# INTERFACE FOR THE LOOP MODEL
def charge_curve(here, code, offsets=CURVE_OFFSETS, level=None):
    """Measured offsets (s, reference ahead of feedback positive) and the net charge per reference cycle into
    the filter (C, UP positive) at pump code `code`, with vctrl started at `level` (V_mid by default)."""
    steps = _settled_steps(here, code, offsets, level)
    return settled(steps)


def _settled_steps(here, code, offsets, level=None):
    """The steps of a run in the caller's order, each with windows that agree."""
    level = here["vdd"] / 2 if level is None else level
    requested = [float(offset) for offset in offsets]
    if len(set(requested)) != len(requested):
        raise ValueError("offsets repeat")
    order = _order(requested)
    ordered = [requested[index] for index in order]
    steps = _held_longer(here, code, level, list(_steps(here, code, level, ordered)), ordered)
    settled(steps)
    return [steps[index] for index in np.argsort(order)]


def _held_longer(here, code, level, steps, requested):
    """The steps with each offset whose windows still differ run again and held longer, requested[i] being the
    offset asked for step i. The curve's slope before the longer holds sets the allowance, and the latest pair of
    a longer hold that agrees counts."""
    steps = list(steps)
    spread = window_spread(steps)
    late = [index for index, (difference, allowed) in enumerate(spread) if difference > allowed]
    if late:
        slopes = local_slopes([step["offset"] for step in steps], [np.mean(step["charges"]) for step in steps])
        for hold in HOLD_LONGER:
            again = _steps(here, code, level, sorted(requested[index] for index in late), hold)
            by_offset = dict(zip(sorted(requested[index] for index in late), again))
            for index in late:
                step = by_offset[requested[index]]
                steps[index] = dict(step, charges=latest_agreeing(step["series"], slopes[index]))
            # the longer holds change the curve's local slope, and with it the allowance of every other offset
            spread = window_spread(steps)
            late = [index for index, (difference, allowed) in enumerate(spread) if difference > allowed]
            if not late:
                break
    return steps


def lock_point(here, code, level=None, offsets=LOCK_OFFSETS):
    """(lock offset in s, slope there in C/s, the steps run). Where fewer than two of the offsets lie within
    SLOPE_SPAN of the lock point, a further run brackets the lock point found so far."""
    level = here["vdd"] / 2 if level is None else level
    runs = [tuple(offsets)]
    steps = _settled_steps(here, code, offsets, level)
    asked = [float(offset) for offset in offsets]
    found, charges = settled(steps)
    residual = float(np.mean(found) - np.mean(offsets))       # path skew left after its compensation
    for attempt in range(RECENTRE + 1):
        lock = zero_crossing(found, charges, reach=np.inf)
        if np.count_nonzero(np.abs(found - lock) <= SLOPE_SPAN) >= 2 and found.min() <= lock <= found.max():
            return lock, slope_at(found, charges, lock), steps
        if attempt == RECENTRE:
            break
        # the bracket widens with the distance still to go, so that a far lock point is caught in one run
        centre = round((lock - residual) / 0.5e-12) * 0.5e-12
        scale = max(1.0, np.min(np.abs(found - lock)) / (2 * BRACKET[-1]))
        done = np.concatenate(runs)
        # an offset next to one already run gives the curve no slope there, only scatter, and the windows'
        # allowance follows that slope
        run = tuple(centre + scale * step for step in BRACKET
                    if np.min(np.abs(done - centre - scale * step)) > BRACKET_SPACING)
        if len(run) < 2:
            run = tuple(centre + scale * step / 2 for step in BRACKET)
        runs.append(run)
        # the bracket's points change the curve's local slope, and with it the allowance of the offsets run before
        asked += [float(offset) for offset in run]
        steps = _held_longer(here, code, level, steps + _settled_steps(here, code, run, level), asked)
        found, charges = settled(steps)
    raise measure.MeasureError(f"code {code} at {level:.3f} V: no lock point bracketed after {RECENTRE} more runs")


def lock_slope(here, code, level=None):
    """Slope of net charge against offset within SLOPE_SPAN of the lock point, over I_cp of the code there."""
    level = here["vdd"] / 2 if level is None else level
    _, slope, _ = lock_point(here, code, level)
    up, down = pump_currents(here, [code], [level])[code, level]
    return slope / ((up + down) / 2)


def overlap(here):
    """UP/DN overlap at the detector's outputs (s), at zero offset, code 31 and V_mid."""
    level = here["vdd"] / 2
    steps = _steps(here, 31, level, [LOCK_OFFSETS[index] for index in _order(list(LOCK_OFFSETS))])
    nearest = min(steps, key=lambda step: abs(step["offset"]))
    return nearest["overlap"]


# PUMP CURRENTS AT EVERY CODE
_CURRENTS = {}


def pump_currents(here, codes=range(CODES), levels=None, idle=False):
    """{(code, level): (I_up, I_dn)} in A with out held at each level, UP alone then DN alone; with idle=True the
    out current with both off is added as a third value (positive into the filter)."""
    levels = window_levels(here["vdd"]) if levels is None else [float(level) for level in levels]
    codes = [int(code) for code in codes]
    missing = [code for code in codes if (_key(here), code) not in _CURRENTS
               or any(round(level, 6) not in _CURRENTS[_key(here), code] for level in levels)]
    if missing:
        _dc_run(here, missing, levels)
    found = {}
    for code in codes:
        for level in levels:
            up, down, leak = _CURRENTS[_key(here), code][round(level, 6)]
            found[code, level] = (up, down, leak) if idle else (up, down)
    return found


def _dc_run(here, codes, levels):
    """One copy of pll_bias and pll_cp, instantiated first as in the transients so that both draw the same
    mismatch, in one DC sweep: the level inside, and outside it the code and the state (UP alone, DN alone,
    both off). Code and state reach the pump as logic levels through 1 kohm, so the sweep continues."""
    vdd = here["vdd"]
    if len(levels) > 1 and not np.allclose(np.diff(levels), levels[1] - levels[0], rtol=0, atol=1e-9):
        return [_dc_run(here, codes, [level]) for level in levels]
    step = levels[1] - levels[0] if len(levels) > 1 else 1.0
    span = list(range(min(codes), max(codes) + 1))
    state = "(v(select) - 3 * floor(v(select) / 3 + 0.01))"
    code = f"floor(v(select) / 3 + 0.01)"
    inputs = {"up": f"u({state} - 0.5)", "upb": f"1 - u({state} - 0.5)",
              "dn": f"1 - u({state} - 0.5) + u({state} - 1.5)", "dnb": f"u({state} - 0.5) - u({state} - 1.5)"}
    lines = ["* pfdcp pump currents", spice.header(), spice.netlist(CELLS), f'.include "{STDCELLS}"',
             *_core(), f"vsupply vdd 0 {vdd}", f"vbench vdd_bench 0 {vdd}",
             f"vselect select 0 {3 * span[0]}", "vlevel out 0 0",
             "vpd pd_src 0 0", "rpd pd_src pd 1k", f"ven cp_en_src 0 {vdd}", "ren cp_en_src cp_en 1k"]
    for bit in range(5):
        lines += [f"bicp{bit} icp{bit}_src 0 v = {vdd} * (floor({code} / {2 ** bit} + 0.01) "
                  f"- 2 * floor({code} / {2 ** (bit + 1)} + 0.01))", f"ricp{bit} icp{bit}_src icp{bit} 1k"]
    # the detector's outputs held by kit inverters, as its own output stages would hold them
    for name, expression in inputs.items():
        lines += [f"b{name} {name}_in 0 v = {vdd} * ({expression})",
                  f"xdrive_{name} {name} {name}_in vdd_bench 0 sg13g2_inv_2"]
    lines += [*_loads(), ".option reltol=1e-4",
              f".dc vlevel {levels[0]:.6f} {levels[-1] + step / 2:.6f} {step:.6f} vselect {3 * span[0]} "
              f"{3 * span[-1] + 2} 1",
              ".control", "run", "wrdata currents.dat i(vlevel)", ".endc", ".end", ""]
    folder = spice.workdir("pfdcp_dc")
    spice.run("\n".join(lines), folder, "currents")
    try:
        table = np.loadtxt(folder / "currents.dat", ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"pump currents unreadable: {error}") from None
    if table.shape != (len(span) * 3 * len(levels), 2):
        raise spice.SimulationError(f"pump currents: {table.shape[0]} rows, {len(span) * 3 * len(levels)} expected")
    rows = iter(table)
    for code_value in span:
        found = {}
        for state in ("up", "dn", "idle"):
            for level in levels:
                sweep, current = next(rows)
                if abs(sweep - level) > 1e-6:
                    raise spice.SimulationError(f"pump currents: a row at {sweep} V, {level} V expected")
                found[state, level] = current
        for level in levels:
            # ngspice gives the current into the held node's source, so UP sourcing into out reads positive
            up, down, idle = found["up", level], -found["dn", level], found["idle", level]
            if not up > 0 or not down > 0:
                raise spice.SimulationError(f"code {code_value} at {level:.3f} V: UP {up:.3e} A, DN {down:.3e} A")
            _CURRENTS.setdefault((_key(here), code_value), {})[round(level, 6)] = (up, down, idle)


# OSCILLATOR GAIN
GUESS_BAND = 10             # first guess of the band nearest 5.0 GHz
PROBE_BAND = 14             # gives the band step
RETUNE = 8e-9               # vctrl step of 2 OSC_DELTA through the vco bench's choke
BAND_RUNS = 4


def _osc_segments(vdd, runs):
    """Segments in the form of the vco bench, (band, vctrl, switch time, start of the measure window, end)."""
    segments, time = [], vco.START
    for index, (band, level) in enumerate(runs):
        switch = 0.0 if index == 0 else time
        if index:
            previous_band, previous_level = runs[index - 1]
            time += RETUNE if level != previous_level else 0.0
            if band != previous_band:
                time += vco.SETTLE + vco.SETTLE_BIT * ((band ^ previous_band).bit_length() - 1)
        time = round(time, 12)
        span = round(vco.span_of(band), 12)
        segments.append((band, level, switch, time, time + span))
        time += span
    return segments


def _osc_run(here, runs, name):
    vdd = here["vdd"]
    segments = _osc_segments(vdd, runs)
    body = ["* pfdcp oscillator gain", spice.header(), spice.netlist(OSC_CELLS + vco.LOAD_CELLS),
            spice.include("spice/pll_osc.spice", "build/spice/pll_coil.spice"),
            "vsupply vdd 0 {vdd}", vco.bias(), vco.stimulus(segments, vdd),
            "xosc vdd 0 ib_osc vctrl outp outn band4 band3 band2 band1 band0 pll_osc", vco.loads(),
            f".ic v(outp)={0.55 * vdd:.3f} v(outn)={0.25 * vdd:.3f}",
            ".option method=trap", ".save v(outp) v(outn)",
            f".tran {vco.STEP:.3e} {segments[-1][4]:.4e} 0 {vco.STEP:.3e}", vco.measure_cards(segments), ".end", ""]
    found = spice.measures(spice.run("\n".join(body), spice.workdir(name), "osc"))
    frequencies = {}
    for index, (band, level, _, start, stop) in enumerate(segments):
        first, last = found.get(f"first{index:02d}"), found.get(f"last{index:02d}")
        swing = found.get(f"swing{index:02d}")
        if swing is None or not swing >= vco.MIN_SWING:
            raise spice.SimulationError(f"oscillator segment {index} (band {band}) swings {swing} V")
        if first is None or last is None or not stop >= last > first > start - vco.RESOLUTION:
            raise spice.SimulationError(f"oscillator segment {index} (band {band}) has no frequency")
        frequencies[band, round(level, 6)] = vco.CYCLES / (last - first)
    return frequencies


def oscillator_gain(here):
    """(band nearest 5.0 GHz at V_mid, its frequency there in Hz, K_vco in Hz/V from V_mid -/+ OSC_DELTA).

    The first run gives the guessed band at both points and a second band at the upper one, hence the band step.
    Each later run moves to the band that the measured step predicts, until the band is the nearest."""
    middle = here["vdd"] / 2
    low, high = round(middle - OSC_DELTA, 6), round(middle + OSC_DELTA, 6)
    band, runs = GUESS_BAND, [(GUESS_BAND, low), (GUESS_BAND, high), (PROBE_BAND, high)]
    centres, gains = {}, {}
    for attempt in range(BAND_RUNS):
        found = _osc_run(here, runs, f"pfdcp_osc{attempt}")
        centres[band] = (found[band, low] + found[band, high]) / 2
        gains[band] = (found[band, high] - found[band, low]) / (high - low)
        if (PROBE_BAND, high) in found and attempt == 0:
            step = (found[band, high] - found[PROBE_BAND, high]) / (PROBE_BAND - band)
        else:
            near = sorted(centres, key=lambda key: abs(centres[key] - F_TARGET))[:2]
            step = (centres[min(near)] - centres[max(near)]) / (max(near) - min(near))
        if not step > 0:
            raise spice.SimulationError("the oscillator frequency does not fall with the band code")
        move = round((centres[band] - F_TARGET) / step)
        if move == 0:
            return band, centres[band], gains[band]
        band = min(max(band + move, 0), CODES - 1)
        if band in centres:
            # the prediction points back at a band already run, so the nearest is among those run
            best = min(centres, key=lambda key: abs(centres[key] - F_TARGET))
            return best, centres[best], gains[best]
        runs = [(band, low), (band, high)]
    raise spice.SimulationError(f"no band settles nearest 5.0 GHz after {BAND_RUNS} oscillator runs "
                                f"({', '.join(f'{key}: {value / 1e9:.4f} GHz' for key, value in sorted(centres.items()))})")


def spur_dbc(gain, ripple):
    """Narrowband FM sideband at the reference, relative to the carrier: 20 log10(K_vco |V_ref1| / (2 f_ref))."""
    gain, amplitude = measure._scalar("K_vco", gain), abs(complex(ripple))
    if not gain > 0:
        raise measure.MeasureError(f"K_vco of {gain:.3e} Hz/V is not positive")
    if not amplitude > 0:
        raise measure.MeasureError("the ripple has no component at the reference")
    return float(20 * np.log10(gain * amplitude / (2 * F_REF)))


def ripple_at(steps, lock):
    """Fundamental of the vctrl ripple at the lock point, interpolated between the two steps around it."""
    offsets = np.array([step["offset"] for step in steps])
    order = np.argsort(offsets)
    offsets = offsets[order]
    ripples = np.array([steps[index]["ripple"] for index in order])
    index = int(np.clip(np.searchsorted(offsets, lock), 1, offsets.size - 1))
    share = (lock - offsets[index - 1]) / (offsets[index] - offsets[index - 1])
    return complex(ripples[index - 1] + share * (ripples[index] - ripples[index - 1]))


# STATIC PHASE ERROR OVER EVERY CODE
def phase_errors(currents, measured, overlap_s):
    """Zero-charge offset (s) for every (code, level) of currents, framed as mismatch, injection and leakage.

    currents: {(code, level): (I_up, I_dn, I_leak)} from the DC sweep at every code.
    measured: {(code, level): (lock offset, slope in C/s)} from the transients at the extreme codes.
    At a measured code the net charge at zero offset is Q0 = -lock * slope. Of it, (I_up - I_dn) * overlap is
    the DC mismatch over the overlap and I_leak * T_REF the leakage; the rest is charge injection, which is taken
    linear in the code between the measured codes, as is the slope over I_cp. At every code then
    lock = -((I_up - I_dn) * overlap + injection + I_leak * T_REF) / (gain * I_cp)."""
    overlap_s = measure._scalar("overlap", overlap_s)
    levels = sorted({level for _, level in measured})
    if not levels:
        raise measure.MeasureError("no measured codes")
    errors = {}
    for level in levels:
        codes = sorted(code for code, at in measured if at == level)
        if len(codes) < 2:
            raise measure.MeasureError(f"at {level:.3f} V only code(s) {codes} were measured, two needed")
        injection, gains = [], []
        for code in codes:
            if (code, level) not in currents:
                raise measure.MeasureError(f"no DC currents for code {code} at {level:.3f} V")
            up, down, leak = currents[code, level]
            lock, slope = measured[code, level]
            injection.append(-lock * slope - (up - down) * overlap_s - leak * T_REF)
            gains.append(slope / ((up + down) / 2))
        for (code, at), (up, down, leak) in currents.items():
            if at != level:
                continue
            charge = (up - down) * overlap_s + np.interp(code, codes, injection) + leak * T_REF
            errors[code, level] = -charge / (np.interp(code, codes, gains) * (up + down) / 2)
    return errors


def worst(values):
    """Key and value of the largest magnitude in a dict."""
    if not values:
        raise measure.MeasureError("nothing to pick a worst from")
    key = max(values, key=lambda name: abs(measure._scalar(str(name), values[name])))
    return key, values[key]


# BENCH
# Every pump code is covered in two parts. A DC sweep gives I_up, I_dn and the idle leakage at all 32 codes at the
# window's ends and middle. Transients at codes 0 and 31, the extremes of current and so of charge injection and
# leakage, give the net charge against offset at the same three levels, hence the lock point and its slope. The
# architecture's static phase error budget (mismatch, charge injection, leakage) then gives the zero-charge offset
# of every code: phase_errors above.
def main():
    start = _cpu()
    try:
        here = spice.corner()
        levels = window_levels(here["vdd"])
        currents = pump_currents(here, range(CODES), levels, idle=True)
        overlap_s = overlap(here)
        # The spur row is judged on the nominal runs alone, so a mismatch sample spends no oscillator runs on it.
        sample = spice.mismatch_sample()
        band, centre, gain = oscillator_gain(here) if sample is None else (None, None, None)
        measured, figures, spurs = {}, {}, {}
        for code in (0, 31):
            for name, level in zip(("low", "mid", "high"), levels):
                run = LOCK_OFFSETS if name == "mid" else END_OFFSETS
                lock, slope, steps = lock_point(here, code, level, run)
                up, down, _ = currents[code, level]
                measured[code, level] = (lock, slope)
                figures[f"lock_c{code}_{name}_ps"] = lock * 1e12
                figures[f"slope_c{code}_{name}"] = slope / ((up + down) / 2)
                if gain is not None:
                    spurs[code, name] = spur_dbc(gain, ripple_at(steps, lock))
                    figures[f"spur_c{code}_{name}_dbc"] = spurs[code, name]
        errors = phase_errors(currents, measured, overlap_s)
        (code, level), error = worst(errors)
        mismatch = {key: abs(up - down) / min(up, down) for key, (up, down, _) in currents.items()}
        leak = worst({key: value[2] for key, value in currents.items()})[1]
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"pfdcp: {error}")

    # The spur is referred to the oscillator. After the divide-by-2 it is 6 dB lower at clk_out, so this is the
    # conservative figure.
    print(f"spe_ps = {abs(error) * 1e12:.3f}")
    print(f"spe_code = {code}")
    print(f"spe_level_v = {level:.3f}")
    if spurs:
        print(f"spur_dbc = {max(spurs.values()):.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    kicks = [step["kick"] for run in _STEPS.values() for step in run]
    print(f"overlap_ps = {overlap_s * 1e12:.2f}")
    print(f"bias_kick_mv = {1e3 * max(kick[0] for kick in kicks):.3f}")
    print(f"bias_tail_mv = {1e3 * max(kick[1] for kick in kicks):.3f}")
    print(f"mismatch_pct = {100 * max(mismatch.values()):.3f}")
    print(f"leak_na = {abs(leak) * 1e9:.4f}")
    if gain is not None:
        print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
        print(f"osc_band = {band}")
        print(f"osc_ghz = {centre / 1e9:.4f}")
    else:
        print(f"# mismatch sample {sample}: no oscillator runs, so no spur or K_vco figures")
    for level in levels:
        print(f"icp_c9_ua_{level * 1000:.0f}mv = {1e6 * sum(currents[9, level][:2]) / 2:.3f}")
    print(f"cpu_s = {_cpu() - start:.1f}")


if __name__ == "__main__":
    main()
