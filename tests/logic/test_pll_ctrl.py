"""Self-checking bench of pll_ctrl in Icarus, with the oscillator plant closing its loops."""

import functools
import json
import math
import os
import random
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

import plant

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases"
PACKAGE = ROOT / "rtl/pll_ctrl_pkg.sv"
SEED = 2061
CLOCK_FS = 12_800_000
FS = 1e-15
TAU = 0.5e-6                 # closed-loop settling of the plant's vctrl
WINDOW_V = 0.15              # lock window either side of V_mid
LOCK_TIME_LIMIT = 80e-6

OUTPUTS = ["pd", "cp_en", "frc_mid", "frc_lo", "frc_hi", "band", "icp", "lock", "lol", "cal_fail", "reg_rdata"]
STATES = {"IDLE": 0, "POWERUP": 1, "SEARCH": 2, "NEAREST": 3, "GAIN": 4, "TRIM": 5, "CLOSE": 6, "ACQUIRE": 7,
          "LOCKED": 8, "FAILED": 9, "HOLD": 10, "LOST": 11}
CTRL, BAND_OVR, ICP_OVR, STATUS, BAND, ICP, GAIN, COUNT = range(8)
RUN, RELOCK, BAND_OVERRIDE, PUMP_OVERRIDE, HOLD_OPEN = (1 << bit for bit in range(5))


def constants():
    text = PACKAGE.read_text()
    return {name: int(value) for name, value in re.findall(r"localparam int (\w+) = (-?\d+);", text)}


K = constants()


def table(corner):
    return plant.load_table(CASES / f"osc_table_{corner}.csv")


def shifted(source, hertz):
    lines = {band: (slope, middle + hertz) for band, (slope, middle) in source.lines.items()}
    return plant.Table(source.corner, source.v_lo, source.v_mid, source.v_hi, lines)


def now():
    return get_sim_time("fs") * FS


def signed8(value):
    return value - 256 if value >= 128 else value


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.rng = random.Random(f"{SEED}-{name}")
        self.checks = 0
        self.failed = []
        self.unknown = 0
        self.crash = None
        self.table = table("tt")
        self.phase = 0.0
        self.vctrl = self.table.v_mid
        self.lock_shift = 0.0        # closed loop settles at the target times (1 + lock_shift)
        self.forced_hz = None        # oscillator frequency whatever the codes
        self.cnt_stopped = False
        self.cnt_delay = 0.0         # s added once to the next cnt_clk half period
        self.tau = TAU
        self.clock = Clock(dut.clk, CLOCK_FS, unit="fs")
        self.tasks = []

    # CHECKS
    def check(self, condition, what):
        self.checks += 1
        if not condition:
            self.failed.append(what)
            self.dut._log.error("check failed: %s", what)

    def record(self):
        path = Path(os.environ.get("LOGIC_RECORDS", "logic_records.jsonl"))
        entry = {"case": self.name, "checks": self.checks, "failed": self.failed, "unknown": self.unknown,
                 "crash": self.crash}
        with open(path, "a") as out:
            out.write(json.dumps(entry) + "\n")

    # SIGNALS
    @staticmethod
    def level(handle):
        value = handle.value
        return int(value) if value.is_resolvable else None

    def out(self, name):
        return self.level(getattr(self.dut, name))

    def state(self):
        return self.level(self.dut.state)

    def sample_outputs(self):
        for name in OUTPUTS:
            if not getattr(self.dut, name).value.is_resolvable:
                self.unknown += 1

    async def watch_outputs(self):
        await RisingEdge(self.dut.clk)
        while True:
            await FallingEdge(self.dut.clk)
            self.sample_outputs()

    # OSCILLATOR PLANT
    def codes(self):
        names = ("pd", "frc_mid", "frc_lo", "frc_hi", "cp_en", "band")
        values = tuple(self.out(name) for name in names)
        return None if None in values or values[0] == 1 else values[1:]

    def frequency(self, codes, step):
        mid, low, high, closed, band = codes
        if mid:
            self.vctrl = self.table.v_mid
        elif low:
            self.vctrl = self.table.v_lo
        elif high:
            self.vctrl = self.table.v_hi
        elif closed:
            settled = plant.locked_vctrl(self.table, band, plant.TARGET_HZ * (1 + self.lock_shift))
            self.vctrl += (settled - self.vctrl) * (1 - math.exp(-step / self.tau))
        if self.forced_hz is not None:
            return self.forced_hz
        return self.table.frequency(band, self.vctrl)

    async def drive_cnt_clk(self):
        dut = self.dut
        dut.cnt_clk.value = 0
        level = 0
        previous = None
        step = 0.0
        while True:
            codes = self.codes()
            if self.cnt_stopped:
                await Timer(100, "ns")
                continue
            if codes is None:
                previous = None
                if self.out("pd") == 1:
                    await FallingEdge(dut.pd)
                else:
                    await Timer(10, "ns")
                continue
            half = plant.DIVIDE / self.frequency(codes, step) / 2
            wait = half
            if previous is None:
                wait = 2 * half * self.phase + 1e-12
            elif codes != previous:
                # A new band or forcing starts the divider at an arbitrary phase.
                wait += 2 * half * self.rng.random()
            previous = codes
            wait += self.cnt_delay
            self.cnt_delay = 0.0
            await Timer(round(wait / FS), "fs")
            step = wait
            if not self.cnt_stopped:
                level ^= 1
                dut.cnt_clk.value = level

    # REGISTER PORT
    async def write(self, address, data):
        await FallingEdge(self.dut.clk)
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = 1
        await FallingEdge(self.dut.clk)
        self.dut.reg_we.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.clk)
        self.dut.reg_addr.value = address
        await Timer(1, "ns")
        return self.level(self.dut.reg_rdata)

    # SEQUENCES
    async def begin(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        self.clock.start(start_high=False)
        self.tasks = [cocotb.start_soon(self.watch_outputs()), cocotb.start_soon(self.drive_cnt_clk())]
        await Timer(40, "ns")

    async def restart(self, source=None, phase=None, hold_cycles=3):
        """Reset with a given table and count phase, released between clock edges."""
        if source is not None:
            self.table = source
        if phase is not None:
            self.phase = phase
        self.dut.rst_n.value = 0
        self.vctrl = self.table.v_mid
        for _ in range(hold_cycles):
            await FallingEdge(self.dut.clk)
        await Timer(3, "ns")
        self.dut.rst_n.value = 1
        return now()

    async def wait_for(self, predicate, cycles):
        for _ in range(cycles):
            await RisingEdge(self.dut.clk)
            await Timer(1, "ns")
            if predicate():
                return True
        return False

    async def wait_state(self, name, cycles=20000):
        """Wait for a state, then two cycles more so that the registered outputs follow it."""
        reached = await self.wait_for(lambda: self.state() == STATES[name], cycles)
        await self.wait_for(lambda: False, 2)
        return reached

    async def lock_from(self, released, limit=12000):
        entered = {}

        def locked():
            entered.setdefault(self.state(), round((now() - released) * 1e9 / 12.8))
            return self.out("lock") == 1
        found = await self.wait_for(locked, limit)
        elapsed = now() - released
        steps = ", ".join(f"{name} {entered[code]}" for name, code in STATES.items() if code in entered)
        self.dut._log.info("cycles from release to each step: %s", steps)
        return found, elapsed

    async def check_calibration(self, label, elapsed=None):
        """Lock, band, gain and pump code against the plant's exact values."""
        source = self.table
        band, icp = self.out("band"), self.out("icp")
        self.check(self.out("lock") == 1 and self.out("cal_fail") == 0, f"{label}: locked without cal_fail")
        self.check(self.out("cp_en") == 1 and not (self.out("frc_mid") or self.out("frc_lo") or self.out("frc_hi")),
                   f"{label}: loop closed, nothing forced")
        if elapsed is not None:
            self.check(elapsed <= LOCK_TIME_LIMIT, f"{label}: lock {elapsed * 1e6:.1f} us after reset")
        if band is None or icp is None:
            self.check(False, f"{label}: band and icp known")
            return
        gain = await self.read(GAIN)
        exact = plant.gain_counts(source, band, K["GAIN_WINDOW"])
        self.check(gain is not None and abs(gain - exact) <= 2, f"{label}: GAIN {gain} against exact {exact:.2f}")
        if gain:
            self.check(icp == plant.trim_code(gain, K["K_T"], K["ICP_OFFSET"]), f"{label}: icp {icp} for GAIN {gain}")
        self.check(abs(self.vctrl - source.v_mid) <= WINDOW_V,
                   f"{label}: locked vctrl {self.vctrl:.3f} V, V_mid {source.v_mid:.3f} V")
        nearest = plant.nearest_band(source)
        self.dut._log.info("%s: band %s icp %s GAIN %s (exact %.2f) vctrl %.3f V lock %s us", label, band, icp, gain,
                           exact, self.vctrl, "-" if elapsed is None else f"{elapsed * 1e6:.1f}")
        count_hz = plant.frequency_for_counts(1, K["FINE_WINDOW"])
        error = abs(source.frequency(band, source.v_mid) - plant.TARGET_HZ)
        best = abs(source.frequency(nearest, source.v_mid) - plant.TARGET_HZ)
        self.check(error <= best + 2 * count_hz, f"{label}: band {band} ({error / 1e6:.1f} MHz off), "
                                                 f"nearest {nearest} ({best / 1e6:.1f} MHz off)")

    async def check_failed(self, label, band=None):
        """cal_fail, no lock, loop closed at the default pump code."""
        self.check(self.out("cal_fail") == 1 and self.out("lock") == 0, f"{label}: cal_fail without lock")
        self.check(self.out("cp_en") == 1 and not (self.out("frc_mid") or self.out("frc_lo") or self.out("frc_hi")),
                   f"{label}: loop left closed")
        self.check(self.out("icp") == K["ICP_DEFAULT"], f"{label}: icp {self.out('icp')} is the default")
        if band is not None:
            # Two bands equally far from the target are told apart only to the count's resolution, as in
            # check_calibration.
            actual = self.out("band")
            count_hz = plant.frequency_for_counts(1, K["FINE_WINDOW"])
            best = abs(self.table.frequency(band, self.table.v_mid) - plant.TARGET_HZ)
            error = None if actual is None else abs(self.table.frequency(actual, self.table.v_mid) - plant.TARGET_HZ)
            self.check(error is not None and error <= best + 2 * count_hz,
                       f"{label}: band {actual}, expected {band} or one within two counts as near")

    # LOGIC_CLK GAPS
    async def cnt_phase(self):
        """Delay from a clk rising edge to the next cnt_clk rising edge, as a fraction of the clk period."""
        await RisingEdge(self.dut.clk)
        edge = now()
        await RisingEdge(self.dut.cnt_clk)
        return round((now() - edge) / (CLOCK_FS * FS), 4) % 1.0

    async def window_closed(self):
        """Wait for the end of the next count window. The counters then idle for a few cycles, so a move of cnt_clk
        or a gap in clk leaves every count whole."""
        await self.wait_for(lambda: self.level(self.dut.window_run) == 1, 4 * K["LOCK_WINDOW"])
        await self.wait_for(lambda: self.level(self.dut.window_run) == 0, 4 * K["LOCK_WINDOW"])

    async def set_cnt_phase(self, phase):
        await self.window_closed()
        self.cnt_delay = (phase - await self.cnt_phase()) % 1.0 * CLOCK_FS * FS
        await self.wait_for(lambda: False, 2)
        return await self.cnt_phase()

    async def logic_clk_gap(self, missing):
        """Hold clk low over missing rising edges from the next falling edge. Returns the time between the rising
        edges either side of the gap."""
        await RisingEdge(self.dut.clk)
        before = now()
        await FallingEdge(self.dut.clk)
        self.clock.stop()
        self.dut.clk.value = 0
        await Timer(missing * CLOCK_FS, "fs")
        self.clock.start(start_high=False)
        await RisingEdge(self.dut.clk)
        return now() - before

    async def watch_loss(self, events, cycles):
        """Record every rise of lol and fall of lock over the next cycles clk periods, clk running or not."""
        end = get_sim_time("fs") + cycles * CLOCK_FS
        while get_sim_time("fs") < end:
            await First(RisingEdge(self.dut.lol), FallingEdge(self.dut.lock), Timer(end - get_sim_time("fs"), "fs"))
            if get_sim_time("fs") < end:
                events.append((now(), self.out("lock"), self.out("lol")))

    async def calibrate(self, label, source=None, phase=None):
        released = await self.restart(source, phase)
        locked, elapsed = await self.lock_from(released)
        self.check(locked, f"{label}: lock reached")
        if locked:
            await self.check_calibration(label, elapsed)
        return locked


def case(function):
    @functools.wraps(function)
    async def run(dut):
        bench = Bench(dut, function.__name__)
        try:
            await bench.begin()
            await function(bench)
            bench.sample_outputs()
        except Exception as error:
            bench.crash = repr(error)
            raise
        finally:
            for task in bench.tasks:
                task.cancel()
            bench.clock.stop()
            bench.record()
        assert not bench.failed, f"{len(bench.failed)} of {bench.checks} checks failed"
    return cocotb.test()(run)


# CASES
@case
async def phase_sweep(bench):
    for step in range(8):
        await bench.calibrate(f"phase {step}/8", table("tt"), step / 8 + 0.013)


@case
async def capacitance_corners(bench):
    for factor in (0.9, 1.1):
        for phase in (0.1, 0.6):
            await bench.calibrate(f"cap x{factor} phase {phase}", plant.capacitance_scaled(table("tt"), factor), phase)


@case
async def half_count_decision(bench):
    # Band 16 at V_mid reads 256.5 counts in the first coarse window, so the decision goes either way.
    source = table("tt")
    middle = source.frequency(16, source.v_mid)
    source = shifted(source, plant.frequency_for_counts(256.5, K["COARSE_WINDOW"]) - middle)
    for phase in (0.0, 0.25, 0.5, 0.75):
        if await bench.calibrate(f"half count phase {phase}", source, phase):
            bench.check(bench.out("band") == 16, f"half count phase {phase}: band {bench.out('band')} is 16")


@case
async def count_of_63_5_cycles(bench):
    bench.forced_hz = plant.frequency_for_counts(127, K["COARSE_WINDOW"])
    for phase in (0.0, 0.3, 0.55, 0.8):
        await bench.restart(table("tt"), phase)
        for window in range(K["COARSE_STEPS"]):
            done = await bench.wait_for(lambda: bench.level(bench.dut.window_done) == 1, 2000)
            value = bench.level(bench.dut.window_count)
            bench.check(done and value == 127, f"phase {phase} window {window}: {value} counts, expected 127")


@case
async def target_outside_bank(bench):
    source = table("tt")
    top = source.frequency(0, source.v_mid)
    bottom = source.frequency(31, source.v_mid)
    for label, factor, band in (("all bands high", 1.02 * plant.TARGET_HZ / bottom, 31),
                                ("all bands low", 0.98 * plant.TARGET_HZ / top, 0)):
        await bench.restart(plant.scaled(source, factor), 0.2)
        failed = await bench.wait_state("FAILED", 4000)
        bench.check(failed, f"{label}: calibration ends in FAILED")
        await bench.check_failed(label, band)
        status = await bench.read(STATUS)
        bench.check(status == (STATES["FAILED"] << 4 | 0b0100), f"{label}: STATUS {status}")

    # Half a band step beyond band 0 the search must still succeed.
    step = source.frequency(0, source.v_mid) - source.frequency(1, source.v_mid)
    inside = plant.scaled(source, (plant.TARGET_HZ - 0.5 * step) / top)
    if await bench.calibrate("half a step beyond band 0", inside, 0.4):
        bench.check(bench.out("band") == 0, f"half a step beyond band 0: band {bench.out('band')}")


@case
async def stopped_reference(bench):
    await bench.calibrate("before the stop", table("tt"), 0.3)
    bench.clock.stop()
    bench.dut.clk.value = 0
    await Timer(200, "ns")
    bench.check(bench.out("lock") == 0, "lock cleared 200 ns after logic_clk stopped")
    bench.check(bench.out("lol") == 1, "lol set 200 ns after logic_clk stopped")
    await Timer(1800, "ns")
    bench.check(bench.out("lock") == 0 and bench.out("lol") == 1, "lock low, lol high at the end of the 2 us stop")
    bench.clock.start(start_high=False)
    released = now()
    await Timer(100, "ns")
    bench.check(bench.out("lol") == 1, "lol sticky after logic_clk returns")
    locked, _ = await bench.lock_from(released)
    bench.check(locked, "relock after logic_clk returns")
    bench.check(bench.out("lol") == 1, "lol still set after relock")
    await bench.write(STATUS, 0b10)
    await Timer(20, "ns")
    bench.check(bench.out("lol") == 0, "lol cleared by writing 1")


# A gap of 8 missing logic_clk cycles is where the watchdog decides, so 7 and 9 must each give one answer at every
# phase of cnt_clk against the stop.
@case
async def logic_clk_seven_missing(bench):
    await bench.calibrate("before the gaps", table("tt"), 0.25)
    for step in range(8):
        label = f"7 missing, phase {step}/8"
        phase = await bench.set_cnt_phase(step / 8)
        bench.check(abs((phase - step / 8 + 0.5) % 1.0 - 0.5) < 1e-3, f"{label}: cnt_clk phase {phase:.4f}")
        await bench.window_closed()
        events = []
        watcher = cocotb.start_soon(bench.watch_loss(events, K["LOCK_WINDOW"] + 48))
        gap = await bench.logic_clk_gap(7)
        bench.check(round(gap / FS) == 8 * CLOCK_FS, f"{label}: {gap * 1e9:.1f} ns between rising edges")
        await watcher
        lock, lol = bench.out("lock"), bench.out("lol")
        bench.check(not events and lock == 1 and lol == 0, f"{label}: lock held and lol low through the gap and the "
                                                           f"next window, saw {len(events)} changes, lock {lock} lol {lol}")
        if events or lock != 1:
            # Relock before the next phase, so each phase is judged on its own.
            await bench.lock_from(now())
            await bench.write(STATUS, 0b10)


@case
async def logic_clk_nine_missing(bench):
    await bench.calibrate("before the gaps", table("tt"), 0.25)
    for step in range(4):
        label = f"9 missing, phase {step}/4"
        phase = await bench.set_cnt_phase(step / 4)
        bench.check(abs((phase - step / 4 + 0.5) % 1.0 - 0.5) < 1e-3, f"{label}: cnt_clk phase {phase:.4f}")
        await bench.window_closed()
        events = []
        watcher = cocotb.start_soon(bench.watch_loss(events, 40))
        gap = await bench.logic_clk_gap(9)
        returned = now()
        bench.check(round(gap / FS) == 10 * CLOCK_FS, f"{label}: {gap * 1e9:.1f} ns between rising edges")
        await watcher
        after = [f"{(time - returned) / (CLOCK_FS * FS):+.2f}" for time, _, _ in events]
        bench.dut._log.info("%s: lock or lol changed %s cycles after clk returned", label, ", ".join(after))
        bench.check(bench.out("lock") == 0 and bench.out("lol") == 1, f"{label}: lock cleared, lol set")
        locked, _ = await bench.lock_from(now())
        bench.check(locked and bench.out("lol") == 1, f"{label}: relock, lol still set")
        await bench.write(STATUS, 0b10)


@case
async def cnt_clk_stopped_in_calibration(bench):
    for step, extra in (("SEARCH", 40), ("GAIN", 300)):
        await bench.restart(table("tt"), 0.7)
        bench.cnt_stopped = False
        reached = await bench.wait_state(step, 4000)
        await bench.wait_for(lambda: False, extra)
        bench.cnt_stopped = True
        window = K["GAIN_WINDOW"] if step == "GAIN" else K["FINE_WINDOW"]
        limit = 2 * window + K["GAIN_SETTLE"] + K["CLOSE_CYCLES"] + 16
        failed = await bench.wait_state("FAILED", limit)
        bench.check(reached and failed, f"cnt_clk stopped in {step}: FAILED within {limit} cycles")
        await bench.check_failed(f"cnt_clk stopped in {step}")
    bench.cnt_stopped = False


@case
async def cnt_clk_stopped_in_lock(bench):
    await bench.calibrate("before the stop", table("tt"), 0.45)
    bench.cnt_stopped = True
    limit = 3 * K["LOCK_WINDOW"] + 16
    cleared = await bench.wait_for(lambda: bench.out("lock") == 0, limit)
    bench.check(cleared, f"lock cleared within {limit} cycles of cnt_clk stopping")
    bench.check(bench.out("lol") == 1, "lol set when cnt_clk stopped")
    failed = await bench.wait_state("FAILED", 4000)
    bench.check(failed and bench.out("cal_fail") == 1, "the relock attempt without cnt_clk ends in cal_fail")
    bench.cnt_stopped = False


@case
async def gain_out_of_range(bench):
    # The last gain overflows GAIN, which must hold 255.
    for label, slope in (("K_vco 0", 0.0), ("K_vco -250 MHz/V", -250e6), ("K_vco 2.5 GHz/V", 2.5e9)):
        source = plant.with_gain(table("tt"), slope)
        await bench.restart(source, 0.15)
        failed = await bench.wait_state("FAILED", 8000)
        bench.check(failed, f"{label}: calibration ends in FAILED")
        await bench.check_failed(label, plant.nearest_band(source))
        gain = await bench.read(GAIN)
        exact = min(max(plant.gain_counts(source, plant.nearest_band(source), K["GAIN_WINDOW"]), 0), 255)
        bench.check(gain is not None and abs(gain - exact) <= 2, f"{label}: GAIN {gain}, exact {exact:.1f}")


@case
async def trim_range(bench):
    # Gains that put dn near both ends of its range; the wide span is V_hi - V_lo at ss, 105 C, res bcs.
    source = table("tt")
    for label, slope, span in (("118 MHz/V", 118e6, None), ("465 MHz/V, 0.41 V span", 465e6, 0.41),
                               ("860 MHz/V", 860e6, None), ("1 GHz/V", 1000e6, None)):
        varied = plant.with_gain(source, slope)
        if span is not None:
            varied.v_lo, varied.v_hi = varied.v_mid - span / 2, varied.v_mid + span / 2
        await bench.restart(varied, 0.65)
        ended = await bench.wait_for(lambda: bench.out("lock") == 1 or bench.out("cal_fail") == 1, 12000)
        gain = await bench.read(GAIN)
        exact = plant.gain_counts(varied, bench.out("band"), K["GAIN_WINDOW"])
        bench.check(ended and gain is not None and abs(gain - exact) <= 2, f"{label}: GAIN {gain}, exact {exact:.1f}")
        bench.dut._log.info("%s: GAIN %s (exact %.1f) icp %s cal_fail %s", label, gain, exact, bench.out("icp"),
                            bench.out("cal_fail"))
        if gain is None:
            continue
        if K["DN_MIN"] <= gain <= K["DN_MAX"]:
            bench.check(bench.out("lock") == 1 and bench.out("cal_fail") == 0, f"{label}: GAIN {gain} in range locks")
            expected = plant.trim_code(gain, K["K_T"], K["ICP_OFFSET"])
            bench.check(bench.out("icp") == expected, f"{label}: icp {bench.out('icp')}, expected {expected}")
        else:
            failed = await bench.wait_state("FAILED", K["CLOSE_CYCLES"] + 8)
            bench.check(failed, f"{label}: FAILED after closing")
            await bench.check_failed(f"{label}: GAIN {gain} out of range")


@case
async def frequency_step_in_lock(bench):
    source = table("tt")
    await bench.calibrate("before the step", source, 0.6)
    first = bench.out("band")
    bench.table = shifted(source, 250e6)
    lost = await bench.wait_for(lambda: bench.out("lol") == 1, 6 * K["LOCK_WINDOW"])
    bench.check(lost and bench.out("lock") == 0, "250 MHz step: lol set, lock cleared")
    powered = set()

    def relock():
        powered.add(bench.out("pd"))
        return bench.out("lock") == 1
    relocked = await bench.wait_for(relock, 12000)
    bench.check(relocked, "250 MHz step: relock with relock enabled")
    bench.check(powered == {0}, f"250 MHz step: pd held low through the relock, saw {sorted(powered)}")
    if relocked:
        await bench.check_calibration("after the step")
        bench.check(bench.out("band") != first, f"after the step: band moved from {first}")

    await bench.write(CTRL, RUN)
    await bench.write(STATUS, 0b10)
    bench.table = source
    lost = await bench.wait_for(lambda: bench.out("lol") == 1, 6 * K["LOCK_WINDOW"])
    bench.check(lost and bench.out("lock") == 0, "step back: lol set, lock cleared")
    stays = await bench.wait_for(lambda: bench.out("lock") == 1 or bench.state() != STATES["LOST"], 2000)
    bench.check(not stays, "relock disabled: no new lock, the loop waits in LOST")


@case
async def slow_slip_in_lock(bench):
    # A loop at the end of its tuning range slips a count and a half a window, under the per-window loss check.
    source = table("tt")
    lock_counts = K["COUNTS_PER_CYCLE"] * K["LOCK_WINDOW"]
    await bench.calibrate("before the slip", source, 0.6)
    await bench.write(CTRL, RUN)
    bench.lock_shift = 1.5 / lock_counts
    lost = await bench.wait_for(lambda: bench.out("lol") == 1, 6 * K["LOCK_WINDOW"])
    await bench.wait_for(lambda: False, 2)
    bench.check(lost and bench.out("lock") == 0, "1.5 counts a window slipped in lock: lol set, lock cleared")
    count = await bench.read(COUNT)
    bench.check(count is not None and 1 <= signed8(count) <= 2,
                f"COUNT {count} within the per-window loss check when the slip is caught")
    bench.check(bench.state() == STATES["LOST"], "slip caught, relock disabled: LOST")
    await bench.write(STATUS, 0b10)
    bench.lock_shift = 0.0


@case
async def reset_in_every_step(bench):
    source = table("tt")
    expected = {"pd": 1, "cp_en": 0, "frc_mid": 0, "frc_lo": 0, "frc_hi": 0, "band": K["BAND_DEFAULT"],
                "icp": K["ICP_DEFAULT"], "lock": 0, "lol": 0, "cal_fail": 0}
    await bench.restart(source, 0.35)
    for step, into in (("POWERUP", 50), ("SEARCH", 70), ("NEAREST", 150), ("GAIN", 600), ("TRIM", 5),
                       ("CLOSE", 60), ("ACQUIRE", 90), ("LOCKED", 200)):
        reached = await bench.wait_state(step, 20000)
        bench.check(reached, f"reached {step}")
        await bench.wait_for(lambda: False, into)
        await Timer(4, "ns")
        bench.dut.rst_n.value = 0
        await Timer(1, "ns")
        wrong = {name: bench.out(name) for name, value in expected.items() if bench.out(name) != value}
        bench.check(not wrong, f"reset in {step}: outputs {wrong} at once")
        control = await bench.read(CTRL)
        bench.check(control == RUN | RELOCK, f"reset in {step}: CTRL {control}")
        await bench.restart()
    locked, elapsed = await bench.lock_from(now())
    bench.check(locked, "lock after the last reset")
    if locked:
        await bench.check_calibration("after the last reset", elapsed)


@case
async def register_overrides(bench):
    source = table("tt")
    nearest = plant.nearest_band(source)
    other = nearest + 1
    await bench.restart(source, 0.05)
    await bench.wait_state("GAIN", 4000)
    await bench.write(BAND_OVR, other)
    await bench.write(ICP_OVR, 3)
    await bench.write(CTRL, RUN | RELOCK | BAND_OVERRIDE | PUMP_OVERRIDE)
    locked, _ = await bench.lock_from(0.0)
    bench.check(locked, "overrides written in GAIN: this calibration still locks")
    if locked:
        await bench.check_calibration("overrides written in GAIN")
    readback = [await bench.read(address) for address in (CTRL, BAND_OVR, ICP_OVR)]
    bench.check(readback == [RUN | RELOCK | BAND_OVERRIDE | PUMP_OVERRIDE, other, 3], f"readback {readback}")

    await bench.write(CTRL, RELOCK | BAND_OVERRIDE | PUMP_OVERRIDE)
    await bench.wait_for(lambda: False, 2)
    bench.check(bench.out("pd") == 1 and bench.out("lock") == 0, "run cleared: powered down")
    await bench.write(CTRL, RUN | RELOCK | BAND_OVERRIDE | PUMP_OVERRIDE)
    visited = set()
    bands = set()

    def watch():
        visited.add(bench.state())
        if bench.state() not in (STATES["IDLE"], STATES["POWERUP"]):
            bands.add(bench.out("band"))
        return bench.out("lock") == 1
    locked = await bench.wait_for(watch, 12000)
    bench.check(locked, "next start with overrides locks")
    bench.check(STATES["SEARCH"] not in visited and bands == {other}, f"band held at {other}: {sorted(bands)}")
    bench.check(bench.out("icp") == 3, f"pump override: icp {bench.out('icp')}")
    gain = await bench.read(GAIN)
    exact = plant.gain_counts(source, other, K["GAIN_WINDOW"])
    bench.check(gain is not None and abs(gain - exact) <= 2, f"override run: GAIN {gain}, exact {exact:.1f}")

    await bench.write(CTRL, RUN | RELOCK | HOLD_OPEN)
    held = await bench.wait_for(lambda: bench.out("lock") == 0 or bench.out("frc_mid") == 1, 600)
    bench.check(not held, "hold written in lock: nothing changes")
    await bench.write(CTRL, RELOCK | HOLD_OPEN)
    await bench.write(CTRL, RUN | RELOCK | HOLD_OPEN)
    reached = await bench.wait_state("HOLD", 8000)
    bench.check(reached, "hold open: calibration ends in HOLD")
    closed = await bench.wait_for(lambda: bench.out("cp_en") == 1 or bench.out("frc_mid") != 1 or
                                  bench.out("lock") != 0, 1000)
    bench.check(not closed, "hold open: vctrl forced to V_mid, pump off, no lock")
    # a near tie is told apart only to the count's resolution, as in check_calibration
    held_band = bench.out("band")
    count_hz = plant.frequency_for_counts(1, K["FINE_WINDOW"])
    best = abs(source.frequency(nearest, source.v_mid) - plant.TARGET_HZ)
    error = None if held_band is None else abs(source.frequency(held_band, source.v_mid) - plant.TARGET_HZ)
    bench.check(error is not None and error <= best + 2 * count_hz,
                f"hold open: band {held_band} calibrated, nearest {nearest} or one within two counts as near")


@case
async def count_register(bench):
    source = table("tt")
    lock_counts = K["COUNTS_PER_CYCLE"] * K["LOCK_WINDOW"]
    # The slip sum can end the lock on the first window after the shift, so the loop settles within a small part of
    # a window and that window holds the whole shift.
    bench.tau = 0.01e-6
    for shift in (4, -4):
        await bench.calibrate(f"before {shift:+d} counts", source, 0.85)
        await bench.write(CTRL, RUN)
        count = await bench.read(COUNT)
        bench.check(count is not None and abs(signed8(count)) <= 1, f"COUNT {count} in lock")
        # The shift lands as a lock window opens. Landing inside a window leaves that window a part of the shift,
        # and the slip sum can end the lock on it.
        await bench.wait_for(lambda: bench.level(bench.dut.window_run) == 0, 4 * K["LOCK_WINDOW"])
        await bench.wait_for(lambda: bench.level(bench.dut.window_run) == 1, 4 * K["LOCK_WINDOW"])
        bench.lock_shift = shift / lock_counts
        lost = await bench.wait_for(lambda: bench.out("lol") == 1, 6 * K["LOCK_WINDOW"])
        await bench.wait_for(lambda: False, 2)
        bench.check(lost and bench.out("lock") == 0, f"{shift:+d} counts off in lock: lol set, lock cleared")
        bench.check(bench.state() == STATES["LOST"], f"{shift:+d} counts off, relock disabled: LOST")
        count = await bench.read(COUNT)
        bench.check(count is not None and signed8(count) == shift, f"COUNT {count} at {shift:+d} counts")
        await bench.write(STATUS, 0b10)
        bench.check(bench.out("lol") == 0, "lol cleared by writing 1")
        bench.lock_shift = 0.0

    # Four counts low from the start: no lock within the time-out.
    bench.lock_shift = -4 / lock_counts
    await bench.restart(source, 0.85)
    closed = await bench.wait_state("ACQUIRE", 8000)
    failed = await bench.wait_state("FAILED", K["LOCK_TIMEOUT"] + 8)
    bench.check(closed and failed, f"-4 counts from closing: FAILED within {K['LOCK_TIMEOUT']} cycles")
    await bench.check_failed("-4 counts from closing")
    count = await bench.read(COUNT)
    bench.check(count is not None and signed8(count) == -4, f"COUNT {count} at -4 counts while acquiring")
    bench.lock_shift = 0.0

    for factor, expected in ((1.6, 127), (0.4, -128)):
        await bench.calibrate(f"before the x{factor} step", source, 0.2)
        bench.forced_hz = factor * plant.TARGET_HZ
        await bench.wait_for(lambda: bench.out("lol") == 1, 6 * K["LOCK_WINDOW"])
        count = await bench.read(COUNT)
        bench.check(count is not None and signed8(count) == expected, f"COUNT {count} saturates at {expected}")
        bench.forced_hz = None


@case
async def corner_tables(bench):
    for corner, phase in (("tt", 0.3), ("slow", 0.5), ("fast", 0.7)):
        await bench.calibrate(f"{corner} table", table(corner), phase)
