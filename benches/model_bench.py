"""Block runs at one corner and the phase-domain model of the loop that they feed: bandwidth, phase margin,
the band search's window and the lock time."""

import argparse
import math
import resource
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402
import vco  # noqa: E402
from model import calibration, constants, measure, noise  # noqa: E402
from model import loop as phase_loop  # noqa: E402

WINDOW = 0.15              # lock window, V either side of V_mid
CODES = 32
PHASE_STEP = 1e-9
# Lock points this far beyond V_lo or V_hi take the end slope; further out, the window's edges are read too.
EDGE_MARGIN = 0.05         # V
TANK_SWING = 0.4           # V a side into the divider, the low end of the oscillator's swing
DIVIDER_SETTLE = 8e-9
DIVIDER_STOP = 30e-9
STARTUP_STOP = 40e-6       # the tail filter's time constant is about 1.5 us at tt
# 0.1 % of the tail current moves the oscillator by about 0.2 MHz, a tenth of a gain count
TAIL_SETTLE_LEVEL = 0.001
PD_FALL = 50e-9
SETTLE_LEVEL = 0.01
ACQUIRE_PHASES = (-0.4, -0.15, 0.15, 0.4)   # of a reference period between the edges at closing
# Logic cycles that the window engine spends on each window beyond its settle time and length, for the
# counters' synchronisers and the handshake, as the logic bench logs them.
WINDOW_OVERHEAD = 8
RESET_CYCLES = 2           # reset synchroniser
# The band sweep was the model's longest run (676 s of CPU at tt in one transient), so it is split in two. Four
# runs starved the vco bench past its time-out in CI, where three corners of this bench run side by side.
SWEEP_RUNS = 2
# The loop bench's sweep comes before its long settling run, so it takes more cores for a shorter while.
LOOP_SWEEP_RUNS = 4
VCTRL_FREQUENCY = 2e6      # near the loop's crossover
PROBE_NAMES = ("current_re", "current_im", "inner_re", "inner_im")
STDCELLS = spice.PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

DIVIDER_CELLS = ["pll_cmldiv2", "pll_cmldiv2_low", "pll_cml2cmos_slow"]
CELLS = ["pll_bias", "pll_pfd", "pll_cp", "pll_lf", "pll_vforce", "pll_vco", "pll_bank", "pll_div2",
         "pll_cml2cmos", *DIVIDER_CELLS, "pll_toggle"]


class BenchError(RuntimeError):
    pass


def _cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def _bias_lines():
    """pll_bias with pd low and its divider and oscillator outputs into diodes sized as their input devices."""
    return ["xbias vdd 0 pd ib_cp ib_vf ib_div ib_osc pll_bias",
            "xcp_load ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=2u ng=2 m=1",
            "xosc_load ib_osc ib_osc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5 m=1"]


# FORCED LEVELS
def force_levels(here):
    """V_lo, V_mid and V_hi on vctrl, each forcing gate on in turn, with the loop filter on the node."""
    vdd = here["vdd"]
    lines = ["* forced control voltages", spice.header(), spice.netlist(["pll_bias", "pll_vforce", "pll_lf"]),
             ".param mid_on=0 lo_on=0 hi_on=0",
             f"vsupply vdd 0 {vdd}",
             "vpd pd_src 0 0", "rpd pd_src pd 1k",
             *(f"v{name} {name}_src 0 {{vdd*{name[4:]}_on}}\nr{name} {name}_src {name} 1k"
               for name in ("frc_mid", "frc_lo", "frc_hi")),
             *_bias_lines(),
             "xdiv_load ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1",
             "xvf vdd 0 ib_vf frc_mid frc_lo frc_hi vctrl pll_vforce",
             "xlf vctrl 0 pll_lf",
             ".control"]
    for level in ("mid", "lo", "hi"):
        lines += ["alterparam mid_on = 0", "alterparam lo_on = 0", "alterparam hi_on = 0",
                  f"alterparam {level}_on = 1", "reset", "op", "let forced = v(vctrl)", f'echo "v_{level} = $&forced"']
    lines += [".endc", ".end", ""]
    found = spice.measures(spice.run("\n".join(lines), spice.workdir("model_levels"), "levels"))
    levels = {}
    for name in ("v_lo", "v_mid", "v_hi"):
        if name not in found:
            raise BenchError(f"the forcing run printed no {name}")
        levels[name] = found[name]
    if not 0 < levels["v_lo"] < levels["v_mid"] < levels["v_hi"] < vdd:
        raise BenchError(f"forced levels out of order: {levels}")
    return levels


# BAND TABLE
def band_table(here, levels, runs=SWEEP_RUNS):
    """Every band at five control voltages evenly spaced from V_lo to V_hi, in `runs` transients side by side,
    with the lock window's edges added where they lie more than EDGE_MARGIN beyond those."""
    v_lo, v_mid, v_hi = levels["v_lo"], levels["v_mid"], levels["v_hi"]
    points = [v_lo, (v_lo + v_mid) / 2, v_mid, (v_mid + v_hi) / 2, v_hi]
    edges = [level for level in (v_mid - WINDOW, v_mid + WINDOW)
             if level < v_lo - EDGE_MARGIN or level > v_hi + EDGE_MARGIN]
    points = sorted(points + edges)

    # runs side by side, each a stretch of the Gray order, so a band change still moves one bit
    order = vco.gray(vco.BANDS)
    size = -(-len(order) // runs)

    def sweep(index):
        text, segments = vco.deck(here, order[index * size:(index + 1) * size], points)
        found = spice.measures(spice.run(text, spice.workdir(f"model_vco_{index}"), "sweep"))
        return vco.table(found, segments)

    frequencies = {}
    with ThreadPoolExecutor(max_workers=runs) as pool:
        for part in pool.map(sweep, range(runs)):
            frequencies |= part
    return calibration.BandTable.from_dict(frequencies, points), {"edges": edges}


# LOOP FILTER
def filter_values(here):
    """R1, C1 and C2 of pll_lf from its admittance at 100 kHz, with the inner node splitting the current."""
    lines = ["* pll_lf element values", spice.header(), spice.netlist(["pll_lf"]),
             f"vin vctrl 0 dc {here['vdd'] / 2} ac 1", "xlf vctrl 0 pll_lf",
             ".control", "ac dec 10 10k 1meg",
             "let omega = 2*pi*frequency", "let current = -i(vin)", "let inner = v(xlf.c1)",
             "let c1_all = -real(current)/(omega*imag(inner))",
             "let c2_all = (imag(current) - omega*c1_all*real(inner))/omega",
             "let r1_all = real((1 - inner)/(current - j(omega*c2_all)))",
             "meas ac r1 find r1_all at=100k", "meas ac c1 find c1_all at=100k", "meas ac c2 find c2_all at=100k",
             ".endc", ".end", ""]
    found = spice.measures(spice.run("\n".join(lines), spice.workdir("model_filter"), "filter"))
    values = {}
    for name, low, high in (("r1", 1e3, 1e6), ("c1", 1e-12, 1e-10), ("c2", 1e-14, 1e-11)):
        if name not in found or not low < found[name] < high:
            raise BenchError(f"the filter run gave {name} = {found.get(name)}")
        values[name] = found[name]
    return values


# WHOLE CAPACITANCE ON VCTRL
def capacitance_probe(v_lock):
    """Cards that hold vctrl at v_lock with 1 V of AC on it and print, at VCTRL_FREQUENCY, the current into the
    node and the voltage of pll_lf's inner node (xlf.c1)."""
    frequency = f"{VCTRL_FREQUENCY:.6e}"
    return [f"vprobe vctrl 0 dc {v_lock:.4f} ac 1",
            ".control", f"ac lin 1 {frequency} {frequency}",
            "let current = -i(vprobe)", "let inner = v(xlf.c1)",
            "let current_re = real(current)", "let current_im = imag(current)",
            "let inner_re = real(inner)", "let inner_im = imag(inner)",
            *(f'echo "{name} = $&{name}"' for name in PROBE_NAMES),
            ".endc", ".end", ""]


def rest_capacitance(found, c1, frequency=VCTRL_FREQUENCY):
    """Capacitance on vctrl less C1's branch, from the printed probe: the node's susceptance less that of the
    current which reaches C1 through R1 (j omega C1 times the inner node's voltage)."""
    values = []
    for name in PROBE_NAMES:
        value = found.get(name)
        if not isinstance(value, float) or not math.isfinite(value):
            raise BenchError(f"the vctrl capacitance run gave {name} = {value}")
        values.append(value)
    if not isinstance(c1, float) or not 1e-12 < c1 < 1e-10:
        raise BenchError(f"C1 of {c1} F cannot split the vctrl current")
    current_re, current_im, inner_re, inner_im = values
    if not 0 < abs(complex(inner_re, inner_im)) < 1:
        raise BenchError(f"pll_lf's inner node reads {inner_re:+.4g}{inner_im:+.4g}j of the 1 V on vctrl")
    omega = 2 * math.pi * frequency
    rest = (current_im - omega * c1 * inner_re) / omega
    if not 1e-14 < rest < 1e-11:
        raise BenchError(f"the capacitance on vctrl less C1's branch reads {rest:.4g} F")
    return rest


def vctrl_capacitance(here, levels, preset, c1):
    """Whole capacitance on vctrl less C1's branch, small signal at V_mid: pll_lf, pll_cp enabled with no UP or
    DN pulse, pll_vforce with every forcing gate off, and pll_osc at the nominal band."""
    vdd = here["vdd"]
    band, code = preset["band"], preset["icp"]
    controls = {"pd": 0, "cp_en": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1, "frc_mid": 0, "frc_lo": 0, "frc_hi": 0}
    controls |= {f"icp{bit}": (code >> bit) & 1 for bit in range(5)}
    controls |= {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
    lines = ["* whole capacitance on vctrl", spice.header(),
             spice.netlist(["pll_bias", "pll_cp", "pll_lf", "pll_vforce", "pll_vco", "pll_bank"]),
             spice.include("spice/pll_osc.spice", "build/spice/pll_coil.spice"),
             f"vsupply vdd 0 {vdd}",
             *(f"v{name} {name}_src 0 {vdd * level}\nr{name} {name}_src {name} 1k" for name, level in controls.items()),
             "xbias vdd 0 pd ib_cp ib_vf ib_div ib_osc pll_bias",
             "xdiv_load ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1",
             "xcp vdd 0 ib_cp cp_en up upb dn dnb icp4 icp3 icp2 icp1 icp0 vctrl pll_cp",
             "xvf vdd 0 ib_vf frc_mid frc_lo frc_hi vctrl pll_vforce",
             "xlf vctrl 0 pll_lf",
             "xosc vdd 0 ib_osc vctrl outp outn band4 band3 band2 band1 band0 pll_osc",
             *capacitance_probe(levels["v_mid"])]
    found = spice.measures(spice.run("\n".join(lines), spice.workdir("model_vctrl"), "vctrl"))
    return rest_capacitance(found, c1)


def whole_c2(blocks):
    """The model's C2: the whole capacitance on vctrl less C1's branch."""
    value = blocks.get("vctrl_c2")
    if not isinstance(value, float) or not 1e-14 < value < 1e-11:
        raise BenchError(f"the blocks hold no capacitance on vctrl (vctrl_c2 = {value!r})")
    return value


# DIVIDER DELAY
def divider_delay(here):
    """Latency from a tank crossing to the feedback edge at the detector's buffer, traced back edge by edge
    through pll_div2, the four current-mode stages of pll_div16, its converter and the detector's input buffer."""
    vdd = here["vdd"]
    frequency = calibration.F_TARGET
    stages = ["div2", "div4", "div8", "div16"]
    lines = ["* divider chain latency", spice.header(), spice.netlist(["pll_bias", "pll_div2", "pll_cml2cmos",
                                                                        *DIVIDER_CELLS, "pll_toggle"]),
             spice.include("spice/pll_div16.spice"), f'.include "{STDCELLS}"',
             f"vsupply vdd 0 {vdd}", "vpd pd 0 0", *_bias_lines(),
             f"vtankp tankp_src 0 sin({vdd / 2} {TANK_SWING} {frequency})",
             f"vtankn tankn_src 0 sin({vdd / 2} {-TANK_SWING} {frequency})",
             "rtankp tankp_src outp 50", "rtankn tankn_src outn 50",
             "xdiv2 vdd 0 ib_div outp outn d2p d2n pll_div2",
             "xbuf_out vdd 0 d2p d2n clk_out pll_cml2cmos", "cwire clk_out 0 100f",
             "xclk_load clk_load clk_out vdd 0 sg13g2_buf_4",
             "xdiv16 vdd 0 ib_div d2p d2n fb pll_div16",
             "xfb_det fb_det fb vdd 0 sg13g2_buf_2", "cfb_wire fb_det 0 3f",
             "xfb_tap fb_tap fb vdd 0 sg13g2_buf_1", "xcnt vdd 0 fb_tap cnt_clk pll_toggle",
             # a noiseless current-mode latch can sit balanced, so every stage starts with its outputs apart
             divider_presets(vdd),
             ".option method=trap rshunt=1e12",
             f".tran {0.02 / frequency:.3e} {DIVIDER_STOP:.3e}",
             ".control", "set wr_vecnames", "run",
             "let tank = v(outp) - v(outn)", "let half = v(d2p) - v(d2n)",
             *(f"let {stage} = v(xdiv16.{stage}p) - v(xdiv16.{stage}n)" for stage in stages),
             f"wrdata chain.dat tank half {' '.join(stages)} v(fb) v(fb_det)",
             ".endc", ".end", ""]
    folder = spice.workdir("model_divider")
    spice.run("\n".join(lines), folder, "divider")
    names = ["tank", "half", *stages, "v(fb)", "v(fb_det)"]
    time, wave = measure.read_wrdata(folder / "chain.dat", names)
    return chain_latency(time, wave, names, [], vdd, DIVIDER_SETTLE, differential=6)


def divider_presets(vdd):
    """An .ic card that starts pll_div2 and every stage of pll_div16 with its outputs apart."""
    pairs = [("d2p", "d2n")] + [(f"xdiv16.{stage}p", f"xdiv16.{stage}n") for stage in ("div2", "div4", "div8", "div16")]
    return ".ic " + " ".join(f"v({high})={vdd - 0.1:.4f} v({low})={vdd - 0.5:.4f}" for high, low in pairs)


def chain_latency(time, wave, names, clocks, vdd, settle, differential=2):
    """Mean latency from the first named signal to the last over the last signal's rising edges after settle.
    The first `differential` signals cross zero, the rest are logic levels. Each edge is traced back to the
    latest edge of the signal before it in the list: a rising edge of a signal in clocks, which clock a TSPC
    stage, and a crossing either way of any other, whose stage must follow it within half its period."""
    def edges(name, rising):
        return measure.crossings(time, wave[name], 0.0 if name in names[:differential] else vdd / 2, rising)

    sources = [edges(name, True) if name in clocks else np.sort(np.concatenate([edges(name, True),
                                                                                 edges(name, False)]))
               for name in names[:-1]]
    last = edges(names[-1], True)
    last = last[last > settle]
    if last.size < 2:
        raise BenchError(f"the divider chain gave {last.size} feedback edges after {settle:.1e} s")
    latencies = []
    for edge in last:
        moment = edge
        for stage in range(len(names) - 1, 0, -1):
            earlier = sources[stage - 1][sources[stage - 1] < moment]
            if earlier.size == 0:
                raise BenchError(f"no {names[stage - 1]} edge before {names[stage]} at {moment:.4e} s")
            moment = earlier[-1]
        latencies.append(edge - moment)
    latency = float(np.mean(latencies))
    if not 0 < latency < 2e-9 or np.ptp(latencies) > 20e-12:
        raise BenchError(f"divider latencies {np.array(latencies) * 1e12} ps are not consistent")
    return latency


# BIAS START-UP
def bias_startup(here):
    """Time from pd falling until every pll_bias output stays within SETTLE_LEVEL of its final current and the
    oscillator's tail, behind its gate filter, within TAIL_SETTLE_LEVEL."""
    vdd = here["vdd"]
    lines = ["* pll_bias start-up", spice.header(), spice.netlist(["pll_bias", "pll_vco"]),
             # Gear at a tight reltol, because trap lets the core current drift by a few percent at ss, -40 C.
             ".option method=gear reltol=1e-4",
             f"vsupply vdd 0 {vdd}",
             f"vpd pd_src 0 pwl(0 {vdd} {PD_FALL:.3e} {vdd} {PD_FALL + 30e-12:.4e} 0)", "rpd pd_src pd 1k",
             "xbias vdd 0 pd ib_cp ib_vf ib_div ib_osc pll_bias",
             "vmcp ib_cp cp_in 0", "xcp_load cp_in cp_in 0 0 sg13_lv_nmos w=2u l=2u ng=2 m=1",
             "vmvf ib_vf vf_in 0", "xvf_load vf_in vf_in 0 0 sg13_lv_nmos w=2u l=2u ng=2 m=1",
             "vmdiv ib_div div_in 0", "xdiv_load div_in div_in 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1",
             # pll_vco with its tank held at mid-rail, so its supply current is the tail's and the mirror's
             "vmosc osc_in ib_osc 0", f"vvco vdd_vco 0 {vdd}",
             f"vtankp tankp 0 {vdd / 2:.4f}", f"vtankn tankn 0 {vdd / 2:.4f}", f"vvctrl vctrl 0 {vdd / 2:.4f}",
             "xvco vdd_vco 0 osc_in vctrl tankp tankn pll_vco",
             f".tran 5n {STARTUP_STOP:.3e} 0 5n",
             ".control", "set wr_vecnames", "run",
             "wrdata bias.dat i(vmcp) i(vmvf) i(vmdiv) i(vmosc) i(vvco) v(pd)", ".endc", ".end", ""]
    folder = spice.workdir("model_bias")
    spice.run("\n".join(lines), folder, "bias")
    names = ["i(vmcp)", "i(vmvf)", "i(vmdiv)", "i(vmosc)", "i(vvco)", "v(pd)"]
    time, wave = measure.read_wrdata(folder / "bias.dat", names)
    falling = measure.crossings(time, wave["v(pd)"], vdd / 2, rising=False)
    if falling.size != 1:
        raise BenchError(f"pd fell {falling.size} times in the start-up run")
    bias = max(settling_time(time, wave[name], falling[0], SETTLE_LEVEL) for name in names[:4])
    return max(bias, settling_time(time, wave["i(vvco)"], falling[0], TAIL_SETTLE_LEVEL))


def settling_time(time, value, start, level, final_share=0.25):
    """Time after start until value stays within level of its mean over the last final_share of the run."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 10 or time.size != value.size or not np.all(np.isfinite(value)):
        raise BenchError("a start-up waveform is missing or garbled")
    tail = time >= time[-1] - final_share * (time[-1] - start)
    final = float(np.mean(value[tail]))
    if final == 0:
        raise BenchError("a bias output carries no current at the end of the run")
    outside = np.flatnonzero((time > start) & (np.abs(value / final - 1) > level))
    if outside.size == 0:
        return 0.0
    if time[outside[-1]] >= time[-1] - final_share * (time[-1] - start):
        raise BenchError("a bias output is still moving at the end of the run")
    return float(time[outside[-1] + 1] - start)


# DETECTOR AND PUMP
def pump_blocks(here, levels, code, every_code=True):
    """Currents at every code across the lock window, the nominal code's charge against offset out to 1.2 ns,
    and the slopes at the lock point over I_cp, all from the PFD and pump bench. The nominal code's slope comes
    from its own curve, which holds points within 20 ps of the lock point, so it needs no run of its own. With
    every_code false only the nominal code is run."""
    import pfdcp
    v_mid = levels["v_mid"]
    window = [v_mid - WINDOW, v_mid, v_mid + WINDOW]
    currents = pfdcp.pump_currents(here, range(CODES) if every_code else [code], window)
    offsets, charges = pfdcp.charge_curve(here, code, pfdcp.CURVE_OFFSETS, v_mid)
    offsets, unique = np.unique(np.asarray(offsets, dtype=float), return_index=True)
    charges = np.asarray(charges, dtype=float)[unique]
    others = sorted({0, CODES - 1} - {code}) if every_code else []
    slopes = {each: pfdcp.lock_slope(here, each, v_mid) for each in others}
    lock = pfdcp.zero_crossing(offsets, charges)
    slopes[code] = pfdcp.slope_at(offsets, charges, lock) / (sum(currents[code, v_mid]) / 2)
    return {"levels": window, "currents": currents, "curve_code": code, "offsets": offsets.tolist(),
            "charges": charges.tolist(), "slopes": slopes}


# BLOCKS
def measure_blocks(here):
    """Every block run of the model at the corner, with the CPU seconds of each."""
    blocks = {"corner": here, "cpu_s": {}}

    def timed(name, function, *arguments):
        before = _cpu()
        value = function(*arguments)
        blocks["cpu_s"][name] = _cpu() - before
        return value

    levels = timed("levels", force_levels, here)
    blocks["levels"] = levels
    blocks["table"], blocks["table_extra"] = timed("vco", band_table, here, levels)
    preset = nominal(blocks["table"], levels, constants.read())
    blocks["pump"] = timed("pfdcp", pump_blocks, here, levels, preset["icp"])
    blocks["filter"] = timed("filter", filter_values, here)
    blocks["vctrl_c2"] = timed("vctrl", vctrl_capacitance, here, levels, preset, blocks["filter"]["c1"])
    blocks["delay"] = timed("divider", divider_delay, here)
    blocks["startup"] = timed("bias", bias_startup, here)
    return blocks


def loop_blocks(here):
    """The block runs that the settling run's preset and the model's step response need: no other pump code, no
    start-up run."""
    blocks = {"corner": here, "cpu_s": {}}
    before = _cpu()
    blocks["levels"] = force_levels(here)
    blocks["table"], blocks["table_extra"] = band_table(here, blocks["levels"], LOOP_SWEEP_RUNS)
    blocks["cpu_s"]["vco"] = _cpu() - before
    preset = nominal(blocks["table"], blocks["levels"], constants.read())
    before = _cpu()
    blocks["pump"] = pump_blocks(here, blocks["levels"], preset["icp"], every_code=False)
    blocks["filter"] = filter_values(here)
    blocks["vctrl_c2"] = vctrl_capacitance(here, blocks["levels"], preset, blocks["filter"]["c1"])
    blocks["delay"] = divider_delay(here)
    blocks["cpu_s"]["others"] = _cpu() - before
    return blocks


def loop_preset(blocks):
    """The nominal calibration's band and code, locked where its band reaches 5.0 GHz, and the loop there."""
    preset = nominal(blocks["table"], blocks["levels"], constants.read())
    params = loop_at(blocks, preset["band"], preset["icp"], preset["vctrl"], curve=True)
    return {"band": preset["band"], "icp": preset["icp"], "vctrl": preset["vctrl"], "c1": preset["vctrl"],
            "kvco": params.kvco, "trimmed": preset["trimmed"], "dn": preset["dn"], "params": params}


# MODEL
def nominal(table, levels, logic):
    """The calibration at the corner's own table with every count at mid-phase: band, vctrl, dn and code."""
    outcomes = calibration.calibrate(table, levels["v_lo"], levels["v_mid"], levels["v_hi"], logic, phases=[0.5])
    band, vctrl, dn, code = outcomes[0]
    return {"band": band, "vctrl": vctrl, "dn": dn, "icp": logic["ICP_DEFAULT"] if code is None else code,
            "trimmed": code is not None}


def pump_current(pump, code, vctrl):
    """Mean of up and down currents of the code at vctrl, straight between the levels read."""
    levels = pump["levels"]
    try:
        means = [sum(pump["currents"][code, level]) / 2 for level in levels]
    except KeyError as missing:
        raise BenchError(f"the pump run has no current at {missing}") from None
    if min(means) <= 0:
        raise BenchError(f"the pump's code {code} gives no current")
    return float(np.interp(vctrl, levels, means))


def detector_gain(pump, code):
    """Detector and pump slope at the lock point over I_cp, straight between the codes measured."""
    slopes = pump["slopes"]
    codes = sorted(slopes)
    relative = [slopes[each] for each in codes]
    if not codes or not np.all(np.isfinite(relative)) or min(relative) <= 0:
        raise BenchError(f"a detector slope is not positive: {slopes}")
    return float(np.interp(code, codes, relative))


def loop_at(blocks, band, code, vctrl, curve=False):
    """Loop parameters of a band locked at vctrl on pump code `code`."""
    pump, values = blocks["pump"], blocks["filter"]
    arguments = {"kvco": blocks["table"].gain(band, vctrl), "icp": pump_current(pump, code, vctrl),
                 "kd": detector_gain(pump, code), "r1": values["r1"], "c1": values["c1"], "c2": whole_c2(blocks),
                 "delay": blocks["delay"], "v_lock": vctrl}
    if curve:
        arguments |= {"offsets": tuple(pump["offsets"]), "charges": tuple(pump["charges"])}
    return phase_loop.Loop(**arguments)


def bandwidth(blocks, logic, window_v):
    """Unity-gain frequency and phase margin over every band, every gain reading within two counts of the exact
    difference, and lock points at V_mid and V_mid +- window_v. K_vco is the band's local gain there. A reading
    that fails the trim's range check is judged as the logic leaves it, closed at ICP_DEFAULT with cal_fail, and
    is listed in failed as well."""
    table, levels = blocks["table"], blocks["levels"]
    v_mid = levels["v_mid"]
    cases, failed = [], []
    for band in range(table.bands):
        for dn in calibration.worst_gain_counts(table, band, levels["v_lo"], levels["v_hi"], logic):
            code = calibration.trim(dn, logic)
            if code is None:
                failed.append((band, dn))
                code = logic["ICP_DEFAULT"]
            for vctrl in (v_mid - window_v, v_mid, v_mid + window_v):
                frequency, margin = phase_loop.crossover(loop_at(blocks, band, code, vctrl))
                cases.append((frequency, margin, band, dn, code, vctrl))
    if not cases:
        raise BenchError("the band table holds no band")
    return cases, failed


def lock_time(blocks, logic, cases):
    """Worst time from reset to lock over the sweep's cases with the largest residual on each side of V_mid."""
    v_mid = blocks["levels"]["v_mid"]
    logic_period = calibration.T_LOGIC
    windows = logic["COARSE_STEPS"] + logic["FINE_STEPS"] + 2 + 2
    before = (RESET_CYCLES + calibration.sequence_cycles(logic) + WINDOW_OVERHEAD * windows) * logic_period
    before += max(0.0, blocks["startup"] - logic["POWERUP_CYCLES"] * logic_period)

    # A case whose trim fails ends in cal_fail and never asserts lock, so it has no lock time and only the
    # trimmed cases are timed. The own row on search_trim_fails holds the others at 0.
    trimmed = [case for case in cases if case["icp"] is not None]
    if not trimmed:
        raise BenchError("no case of the sweep passes the trim")
    low = min(trimmed, key=lambda case: case["vctrl"] - v_mid)
    high = max(trimmed, key=lambda case: case["vctrl"] - v_mid)
    worst = 0.0
    for case in (low, high):
        params = phase_loop.Loop(kvco=case["table"].gain(case["band"], case["vctrl"]),
                                 icp=pump_current(blocks["pump"], case["icp"], case["vctrl"]),
                                 kd=detector_gain(blocks["pump"], case["icp"]), r1=blocks["filter"]["r1"],
                                 c1=blocks["filter"]["c1"], c2=whole_c2(blocks), delay=blocks["delay"],
                                 v_lock=case["vctrl"])
        for phase in ACQUIRE_PHASES:
            count = phase_loop.lock_windows(params, v_mid, phase * params.t_ref, 2 * logic["LOCK_WINDOW"],
                                            logic["LOCK_TARGET"], logic["LOCK_TOLERANCE"], logic["LOCK_WINDOWS"],
                                            gap_cycles=2 * WINDOW_OVERHEAD)
            worst = max(worst, count)
    acquire = worst * (logic["LOCK_WINDOW"] + WINDOW_OVERHEAD) * logic_period
    return before + acquire, before, worst


def evaluate(blocks, k_t=None):
    """Figures of the corner from its block runs, and the preset of the nominal target for the settling run.
    k_t evaluates a gain constant other than the logic's own."""
    logic = constants.read()
    if k_t is not None:
        logic = calibration.with_gain_constant(logic, k_t)
    table, levels = blocks["table"], blocks["levels"]
    v_lo, v_mid, v_hi = levels["v_lo"], levels["v_mid"], levels["v_hi"]
    result = {}

    preset = nominal(table, levels, logic)
    params = loop_at(blocks, preset["band"], preset["icp"], preset["vctrl"], curve=True)
    result |= {"band": preset["band"], "icp": preset["icp"], "dn": preset["dn"], "vctrl_lock": preset["vctrl"],
               "trimmed": int(preset["trimmed"]), "kd": params.kd, "icp_ua": params.icp * 1e6,
               "kvco_mhz_per_v": params.kvco / 1e6, "r1_kohm": params.r1 / 1e3, "c1_pf": params.c1 * 1e12,
               "c2_pf": blocks["filter"]["c2"] * 1e12, "vctrl_c2_pf": params.c2 * 1e12,
               "vctrl_others_pf": (params.c2 - blocks["filter"]["c2"]) * 1e12,
               "c1_over_vctrl_c2": params.c1 / params.c2,
               "v_lo": v_lo, "v_mid": v_mid, "v_hi": v_hi,
               "divider_delay_ps": blocks["delay"] * 1e12, "bias_startup_ns": blocks["startup"] * 1e9}
    frequency, margin = phase_loop.crossover(params)
    result |= {"bw_nominal_mhz": frequency / 1e6, "pm_nominal_deg": margin,
               "static_error_ps": phase_loop.static_error(params) * 1e12,
               "settle_cycles": phase_loop.settle_cycles(params, PHASE_STEP)}

    # search window over target positions, count phases and the bank's spread
    cases = calibration.window_sweep(table, v_lo, v_mid, v_hi, logic)
    distance, worst = calibration.worst_window(cases, v_mid)
    result |= {"window_v": distance, "window_band": worst["band"],
               "search_bands": len({case["band"] for case in cases}),
               "search_trim_fails": sum(case["icp"] is None for case in cases)}

    # bandwidth over every band as the logic leaves it
    loops, failed = bandwidth(blocks, logic, result["window_v"])
    result |= {"bw_min_mhz": min(case[0] for case in loops) / 1e6, "bw_max_mhz": max(case[0] for case in loops) / 1e6,
               "pm_min_deg": min(case[1] for case in loops), "trim_fail_readings": len(failed)}

    total, before, windows = lock_time(blocks, logic, cases)
    result |= {"lock_time_us": total * 1e6, "sequence_us": before * 1e6, "lock_windows": windows}
    result["cpu_s"] = sum(blocks["cpu_s"].values())    # block runs only
    result["preset"] = {"band": preset["band"], "icp": preset["icp"], "vctrl": preset["vctrl"],
                        "c1": preset["vctrl"], "kvco": params.kvco, "params": params}
    return result


# JITTER
def jitter_sources(here, preset):
    """Every noise source of the loop at the preset's lock point, in the form model.noise shapes."""
    import block_noise
    import osc_noise

    params = preset["params"]
    oscillator = osc_noise.oscillator_noise(here, preset["band"], preset["vctrl"])
    blocks = block_noise.loop_sources(here, {"band": preset["band"], "icp": preset["icp"], "vctrl": preset["vctrl"],
                                             "f_vco": params.f_lock})
    grid = np.asarray(blocks["offset_hz"], dtype=float)
    own = np.asarray(oscillator["offset_hz"], dtype=float)
    reference = np.full(grid.size, noise.reference_phase())
    sources = {
        "reference": ("detector", grid, reference),
        "detector": ("detector", grid, noise.timing_phase(blocks["detector_s2_hz"], 1 / params.t_ref)),
        "pump": ("detector", grid, noise.pump_phase(blocks["pump_a2_hz"], params)),
        "bias": ("detector", grid, noise.pump_phase(blocks["bias_pump_a2_hz"], params)),
        "filter": ("control", grid, blocks["filter_v2_hz"]),
        "oscillator": ("oscillator", own, oscillator["sources"]["oscillator"]),
        "bias_oscillator": ("oscillator", own, oscillator["sources"]["bias"]),
        "output": ("output", grid, noise.timing_phase(blocks["output_s2_hz"], params.f_lock / noise.OUTPUT_DIVIDE)),
    }
    return sources, blocks["figures"] | oscillator["figures"]


def jitter_figures(here, preset):
    """Integrated jitter at clk_out, an estimate from .noise and the oscillator's impulse sensitivity."""
    sources, figures = jitter_sources(here, preset)
    total, each, frequency, shaped = noise.jitter(preset["params"], sources)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in each.items():
        print(f"jitter_{name}_fs = {value * 1e15:.2f}")
    print(f"jitter_ps = {total * 1e12:.4f}")
    return total, each, frequency, shaped


def print_figures(result):
    for name, value in result.items():
        if name == "preset":
            continue
        if isinstance(value, (bool, int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--noise-plot", metavar="PNG", help="also estimate the jitter and plot phase noise by source")
    args = parser.parse_args()
    try:
        here = spice.corner()
        blocks = measure_blocks(here)
        for name, seconds in blocks["cpu_s"].items():
            print(f"cpu_{name}_s = {seconds:.1f}")
        result = evaluate(blocks)
        print_figures(result)
        if args.noise_plot:
            _, each, frequency, shaped = jitter_figures(here, result["preset"])
            noise.plot(frequency, shaped, each, args.noise_plot, here["name"])
    except (spice.SimulationError, measure.MeasureError, calibration.CalibrationError, phase_loop.ModelError,
            constants.ConstantError, noise.NoiseError, BenchError) as error:
        sys.exit(f"model: {error}")
    print(f"cpu_total_s = {_cpu() + resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f}")


if __name__ == "__main__":
    main()
