"""cocotb cases of the logic bench: the controller RTL in a loop with the time-domain model."""

import dataclasses
import json
import os
from collections import namedtuple
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from benches import logic
from loupe_lock import model

PERIOD_PS = 4000
BIAS_CYCLES = logic.sequencer_count("BIAS_CYCLES")
TIMEOUT_CYCLES = logic.sequencer_count("TIMEOUT_CYCLES")
LEAD_CYCLES = logic.sequencer_count("LEAD_CYCLES")
LOCK_BUDGET_US = 3.0
# fb_clk transitions are placed at least this far after the reference edge that planned them
EARLIEST_PS = 1

CONTROL, RATIO, BAND_OVERRIDE, PUMP_OVERRIDE, STATUS, BAND_FOUND, LAST_COUNT, LOCK_SETTINGS = range(8)
ENABLE, RELOCK, MANUAL_BAND, MANUAL_PUMP = 1, 2, 4, 8
IDLE, BIAS, SEARCH, LOAD, ACQUIRE, LOCK_WAIT, LOCKED, FAILED = range(8)
OUTPUTS = ("bias_en", "vco_en", "cp_en", "pre", "fast", "div_hold", "band", "icp", "msel", "locked", "cal_fail")

Sample = namedtuple("Sample", ("time_ps", "state") + OUTPUTS + ("vctrl", "edges", "wide", "error_ps"))


def case_parameters(name):
    return model.Parameters.load(logic.CASES / f"logic_{name}.json")


def msel_of(ratio):
    return ratio // 2 - 6


class Record:
    """Checks and figures of one case, written out before the case passes or fails."""

    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}

    def check(self, what, ok, detail=""):
        self.checks.append({"check": what, "ok": bool(ok), "detail": detail})
        cocotb.log.info("%s: %s %s", "pass" if ok else "MISS", what, detail)
        return bool(ok)

    def finish(self):
        folder = Path(os.environ["LOGIC_RESULTS"])
        folder.mkdir(parents=True, exist_ok=True)
        passed = all(check["ok"] for check in self.checks) and bool(self.checks)
        result = {"case": self.name, "passed": passed, "checks": self.checks, "figures": self.figures}
        (folder / f"{self.name}.json").write_text(json.dumps(result, indent=1))
        missed = [check["check"] for check in self.checks if not check["ok"]]
        assert passed, f"{self.name}: missed {', '.join(missed) or 'every check (none ran)'}"


class Bench:
    """Reference clock, reset, bus and the loop model that makes fb_clk from the controller's outputs."""

    def __init__(self, dut):
        self.dut = dut
        self.loop = None
        self.trace = []
        self.pending_fall = None
        self.last_rise = None
        self.fb_period = None
        self.window_flag = True

    async def start(self, parameters, ratio=16):
        """Reset asserted, the clock running and a fresh model at the ratio the controller will ask for."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb_clk.value = 0
        dut.wide.value = 0
        dut.bus_we.value = 0
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0
        self.new_model(parameters, ratio)
        Clock(dut.ref_clk, PERIOD_PS, unit="ps").start()
        cocotb.start_soon(self.drive())
        await self.cycles(4)

    def new_model(self, parameters, ratio):
        self.parameters = parameters
        self.loop = model.Loop(parameters, ratio)
        self.pending_fall = self.last_rise = self.fb_period = None

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def reset(self, cycles=8):
        """Assert rst_n between clock edges, hold it, release it mid-cycle; the release time in ps."""
        await RisingEdge(self.dut.ref_clk)
        await Timer(1300, unit="ps")
        self.dut.rst_n.value = 0
        await self.cycles(cycles)
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 1
        return now_ps()

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.bus_addr.value = address
        dut.bus_wdata.value = value
        dut.bus_we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.bus_we.value = 0
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0
        return now_ps()

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.bus_addr.value = address
        await ReadOnly()
        return int(dut.bus_rdata.value)

    async def wait_for(self, condition, limit_cycles):
        """First sample after now that meets condition, or None after limit_cycles."""
        start = len(self.trace)
        for _ in range(limit_cycles):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            for sample in self.trace[start:]:
                if condition(sample):
                    return sample
            start = len(self.trace)
        return None

    async def wait_rise(self, name, after_ps, limit_cycles):
        """First sample after after_ps at which the output name goes high, or None after limit_cycles."""
        index = next((i for i, sample in enumerate(self.trace) if sample.time_ps > after_ps), len(self.trace))
        for _ in range(limit_cycles + 1):
            for index in range(max(index, 1), len(self.trace)):
                sample, before = self.trace[index], self.trace[index - 1]
                if sample.time_ps > after_ps and getattr(sample, name) and not getattr(before, name):
                    return sample
            index = len(self.trace)
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
        return None

    def since(self, time_ps):
        return [sample for sample in self.trace if sample.time_ps >= time_ps]

    async def drive(self):
        """Each reference edge: the outputs go into one model period, its feedback edges onto fb_clk."""
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            edge_ps = now_ps()
            await ReadOnly()
            values = {name: int(getattr(dut, name).value) for name in OUTPUTS}
            state = int(dut.start_up.state.value)
            self.loop.ratio = 2 * (6 + values["msel"])
            controls = {name: values[name] for name in ("vco_en", "cp_en", "pre", "fast", "div_hold", "band", "icp")}
            edges = self.loop.period(controls)
            if self.loop.wide is None:
                raise RuntimeError("the model's parameters hold no lock window margin")
            self.trace.append(Sample(edge_ps, state, *values.values(), self.loop.vctrl, len(edges), self.loop.wide,
                                     phase_error_ps(edges)))
            if self.loop.wide and self.window_flag:
                cocotb.start_soon(self.toggle_wide())
            transitions = self.transitions(edge_ps, [edge_ps + round(edge * 1e12) for edge in edges])
            await Timer(EARLIEST_PS, unit="ps")
            for time_ps, level in transitions:
                wait = time_ps - now_ps()
                if wait > 0:
                    await Timer(wait, unit="ps")
                dut.fb_clk.value = level

    async def toggle_wide(self):
        """The lock window's toggle, half a period after the reference edge of its wide pulse."""
        await Timer(PERIOD_PS // 2, unit="ps")
        self.dut.wide.value = 1 - int(self.dut.wide.value)

    def transitions(self, edge_ps, rises):
        """fb_clk levels for this period: each rise, and a fall half a feedback period after it.

        Rises are kept inside the period, so one that rounds onto the next reference edge
        lands a picosecond before it. A fall still due from an earlier period is moved before
        the next rise if the ring has sped up since."""
        end = edge_ps + PERIOD_PS
        earliest = edge_ps + EARLIEST_PS
        events = []
        for rise in sorted(min(max(rise, earliest + 1), end - 1) for rise in rises):
            if self.last_rise is not None and rise - self.last_rise < 2:
                raise RuntimeError(f"feedback edges {rise - self.last_rise} ps apart at {rise} ps")
            if self.pending_fall is not None:
                events.append((max(min(self.pending_fall, (self.last_rise + rise) // 2), earliest), 0))
            if self.last_rise is not None:
                self.fb_period = rise - self.last_rise
            events.append((rise, 1))
            self.last_rise = rise
            self.pending_fall = rise + (self.fb_period // 2 if self.fb_period else PERIOD_PS // 2)
        if self.pending_fall is not None and self.pending_fall < end:
            events.append((max(self.pending_fall, earliest), 0))
            self.pending_fall = None
        return events


def phase_error_ps(edges):
    """The feedback edge nearest this period's reference edge, after it (late) or before the
    next (early), in ps; None for a period without one."""
    if not edges:
        return None
    period = PERIOD_PS * 1e-12
    return min((edge if edge < period / 2 else edge - period) * 1e12 for edge in edges)


def now_ps():
    return round(get_sim_time("ps"))


def lock_us(bench, release_ps):
    """Reset or restart to locked rising, from the trace."""
    samples = bench.trace
    return logic.lock_rise_us([sample.time_ps for sample in samples], [sample.locked for sample in samples],
                              release_ps)


async def start_at(bench, parameters, ratio, control=None):
    """Reset with a fresh model, then the ratio (and control) written straight after the release."""
    bench.new_model(parameters, ratio)
    release = await bench.reset()
    await bench.cycles(3)
    if control is not None:
        await bench.write(CONTROL, control)
    await bench.write(RATIO, msel_of(ratio))
    return release


async def lock_from(bench, record, label, release_ps, ratio, scale=1.0):
    """Wait for lock after release_ps and check the time, the band and its pump code."""
    limit = int((LOCK_BUDGET_US + 1.0) * 1e6 / PERIOD_PS)
    sample = await bench.wait_rise("locked", release_ps, limit)
    if not record.check(f"{label}: locks", sample is not None, f"within {LOCK_BUDGET_US + 1:.0f} us"):
        return None
    time_us = lock_us(bench, release_ps)
    record.figures[f"{label} lock_us"] = round(time_us, 3)
    record.check(f"{label}: lock within {LOCK_BUDGET_US} us", time_us <= LOCK_BUDGET_US, f"{time_us:.3f} us")
    outcomes = model.search_outcomes(bench.parameters, ratio, scale)
    record.check(f"{label}: band is a search outcome", sample.band in outcomes,
                 f"band {sample.band}, model {outcomes}")
    record.check(f"{label}: icp equals pump_code(band)", sample.icp == model.pump_code(sample.band),
                 f"icp {sample.icp}, table {model.pump_code(sample.band)}")
    found = await bench.read(BAND_FOUND)
    record.check(f"{label}: band found register", found == sample.band, f"read {found}")
    record.figures[f"{label} band"] = sample.band
    return sample


async def holds_lock(bench, record, label, cycles):
    start = now_ps()
    await bench.cycles(cycles)
    samples = bench.since(start)
    dropped = [sample for sample in samples if not sample.locked]
    record.check(f"{label}: stays locked {cycles} cycles", not dropped,
                 f"unlocked at {dropped[0].time_ps / 1e6:.3f} us" if dropped else "")
    vctrl = samples[-1].vctrl
    low, high = model.CONTROL_RANGE
    record.check(f"{label}: vctrl inside {low} to {high} V", low <= vctrl <= high, f"{vctrl:.3f} V")


async def loss_sticky(bench):
    return bool(await bench.read(STATUS) & 2)


RAMP_CYCLES = 16384


async def ramp_to_loss(bench, record, scale_at, slip):
    """The ring's frequency scale stepped each cycle by scale_at(step) until lock drops, and the
    loss checked: at the rail, with the last window under four (the check named slip) and the
    loss flag set. False if lock held through the ramp."""
    lost = None
    for step in range(1, RAMP_CYCLES + 1):
        bench.loop.frequency_scale = scale_at(step)
        await bench.cycles(1)
        if not bench.trace[-1].locked:
            # vctrl from the cycle before, since the relock's preset starts at once
            lost = bench.trace[-2]
            break
    if not record.check("past the control range: lock lost", lost is not None, f"within {RAMP_CYCLES} cycles"):
        return False
    difference = await bench.read(LAST_COUNT)
    difference -= 256 if difference > 127 else 0
    record.figures["frequency scale at the loss"] = round(bench.loop.frequency_scale, 4)
    record.figures["vctrl at the loss"] = round(lost.vctrl, 3)
    record.figures["last window difference at the loss"] = difference
    record.check("past the control range: vctrl at the rail", lost.vctrl > model.CONTROL_RANGE[1],
                 f"{lost.vctrl:.3f} V")
    record.check(f"past the control range: {slip}", abs(difference) < 4, f"last window {difference}")
    record.check("past the control range: loss flag set", await loss_sticky(bench))
    return True


def first(samples, condition):
    return next((sample for sample in samples if condition(sample)), None)


# Cases

@cocotb.test()
async def every_ratio_locks(dut):
    """Each ratio from reset, on the nominal ring."""
    record = Record("every_ratio_locks")
    bench = Bench(dut)
    parameters = case_parameters("nominal")
    await bench.start(parameters)
    for ratio in model.RATIOS:
        release = await start_at(bench, parameters, ratio)
        label = f"ratio {ratio}"
        if await lock_from(bench, record, label, release, ratio):
            await holds_lock(bench, record, label, 256)
            record.check(f"{label}: no loss", not await loss_sticky(bench))
    record.finish()


@cocotb.test()
async def calibration_fails(dut):
    """Rings too fast in band 0 and too slow in band 15 end in cal_fail with the pump off and vctrl preset."""
    record = Record("calibration_fails")
    bench = Bench(dut)
    for name in ("too_fast", "too_slow"):
        parameters = case_parameters(name)
        ratio = parameters.notes["ratios"][0]
        if bench.loop is None:
            await bench.start(parameters, ratio)
        release = await start_at(bench, parameters, ratio)
        limit = BIAS_CYCLES + 4 * 72 + LEAD_CYCLES + TIMEOUT_CYCLES + 50
        failed = await bench.wait_rise("cal_fail", release, limit)
        if not record.check(f"{name}: cal_fail", failed is not None, f"within {limit} cycles"):
            continue
        samples = bench.since(release)
        acquire = first(samples, lambda s: s.cp_en)
        waited = (failed.time_ps - acquire.time_ps) // PERIOD_PS if acquire else None
        record.figures[f"{name} cycles to cal_fail"] = waited
        record.check(f"{name}: time-out after acquire", waited is not None and abs(waited - TIMEOUT_CYCLES) <= 1,
                     f"{waited} cycles")
        record.check(f"{name}: never locked", not any(sample.locked for sample in samples))
        record.check(f"{name}: band {parameters.notes['band']}", failed.band == parameters.notes["band"],
                     f"band {failed.band}")
        await bench.cycles(100)
        after = bench.since(failed.time_ps)
        record.check(f"{name}: cp_en low, pre high, cal_fail held",
                     all(not s.cp_en and s.pre and s.cal_fail and s.state == FAILED for s in after))
        record.check(f"{name}: status reads cal_fail", bool(await bench.read(STATUS) & 4))
    record.finish()


@cocotb.test()
async def end_band_locks(dut):
    """Rings whose lock lies in band 0 and in band 15."""
    record = Record("end_band_locks")
    bench = Bench(dut)
    for name in ("band_0", "band_15"):
        parameters = case_parameters(name)
        ratio = parameters.notes["ratios"][0]
        if bench.loop is None:
            await bench.start(parameters, ratio)
        release = await start_at(bench, parameters, ratio)
        sample = await lock_from(bench, record, name, release, ratio)
        if sample:
            record.check(f"{name}: band {parameters.notes['band']}", sample.band == parameters.notes["band"],
                         f"band {sample.band}")
            await holds_lock(bench, record, name, 256)
    record.finish()


@cocotb.test()
async def loss_of_lock(dut):
    """A 1 % drift stays locked; a ring pushed past the control range slips and is flagged."""
    record = Record("loss_of_lock")
    bench = Bench(dut)
    parameters = case_parameters("nominal")
    await bench.start(parameters)
    release = await start_at(bench, parameters, 16)
    if await lock_from(bench, record, "ratio 16", release, 16):
        # drift over 256 cycles, then held
        for step in range(1, 257):
            bench.loop.frequency_scale = 1 - 0.01 * step / 256
            await bench.cycles(1)
        await holds_lock(bench, record, "1 % slower", 768)
        record.check("1 % slower: no loss", not await loss_sticky(bench))

        # On down to 20 % slower over 16384 cycles. The loop follows until vctrl nears the
        # supply, where the pump's up current fades, and then slips a little more each window.
        # Over 4096 cycles the loop's lag behind the ramp passed the lock window at about 7 %
        # and read as a loss there, well inside the control range.
        if await ramp_to_loss(bench, record, lambda step: 0.99 - 0.19 * step / RAMP_CYCLES,
                              "flagged before a window is off by four"):
            await bench.write(STATUS, 0x02)
            record.check("loss flag clears on a write of 1", not await loss_sticky(bench))
    record.finish()


@cocotb.test()
async def count_backstop(dut):
    """With the window's flag stuck low, a slow slip at the rail is still flagged by the count."""
    record = Record("count_backstop")
    bench = Bench(dut)
    bench.window_flag = False
    parameters = case_parameters("nominal")
    await bench.start(parameters)
    release = await start_at(bench, parameters, 16)
    if await lock_from(bench, record, "ratio 16", release, 16):
        # as loss_of_lock, down to 20 % slower
        await ramp_to_loss(bench, record, lambda step: 1 - 0.2 * step / RAMP_CYCLES, "caught by the running sum")
    record.finish()


@cocotb.test()
async def ratio_write_relocks(dut):
    """A ratio write while locked restarts from bias wait and relocks at the new ratio."""
    record = Record("ratio_write_relocks")
    bench = Bench(dut)
    parameters = case_parameters("nominal")
    await bench.start(parameters)
    release = await start_at(bench, parameters, 16)
    if await lock_from(bench, record, "ratio 16", release, 16):
        await bench.cycles(64)
        written = await bench.write(RATIO, msel_of(18))
        sample = await lock_from(bench, record, "ratio 18 after the write", written, 18)
        samples = bench.since(written)
        dropped = first(samples, lambda s: not s.locked)
        record.check("locked falls at the write", dropped is not None and dropped.time_ps - written <= 2 * PERIOD_PS)
        states = {s.state for s in samples if sample is None or s.time_ps < sample.time_ps}
        record.check("restart goes through bias wait and search", {BIAS, SEARCH} <= states,
                     f"states {sorted(states)}")
        record.check("msel follows the write", samples[-1].msel == msel_of(18), f"msel {samples[-1].msel}")
        if sample:
            await holds_lock(bench, record, "ratio 18", 128)
    record.finish()


@cocotb.test()
async def relock_on_loss(dut):
    """After a loss the search restarts with relock set, and lock wait times out without it."""
    record = Record("relock_on_loss")
    bench = Bench(dut)
    parameters = case_parameters("nominal")
    await bench.start(parameters)
    for relock in (True, False):
        label = "relock" if relock else "no relock"
        release = await start_at(bench, parameters, 16, ENABLE | (RELOCK if relock else 0))
        locked = await lock_from(bench, record, label, release, 16)
        if not locked:
            continue
        await bench.cycles(64)
        bench.loop.frequency_scale = 0.8
        lost = await bench.wait_for(lambda s: not s.locked, 512)
        if not record.check(f"{label}: lock lost", lost is not None):
            continue
        record.check(f"{label}: loss flag set", await loss_sticky(bench))
        if relock:
            sample = await lock_from(bench, record, f"{label}: again", lost.time_ps, 16, scale=0.8)
            states = {s.state for s in bench.since(lost.time_ps) if sample is None or s.time_ps < sample.time_ps}
            record.check(f"{label}: search restarted", SEARCH in states, f"states {sorted(states)}")
            if sample:
                record.check(f"{label}: a faster band", sample.band > locked.band,
                             f"band {locked.band} then {sample.band}")
        else:
            failed = await bench.wait_rise("cal_fail", lost.time_ps, TIMEOUT_CYCLES + 50)
            if record.check(f"{label}: cal_fail", failed is not None):
                waited = (failed.time_ps - lost.time_ps) // PERIOD_PS
                record.figures["no relock: cycles from loss to cal_fail"] = waited
                record.check(f"{label}: time-out from the loss", abs(waited - TIMEOUT_CYCLES) <= 2, f"{waited} cycles")
                between = [s for s in bench.since(lost.time_ps) if s.time_ps < failed.time_ps]
                record.check(f"{label}: no search, pump on until the time-out",
                             all(s.state == LOCK_WAIT and s.cp_en and not s.pre for s in between))
                record.check(f"{label}: band kept", failed.band == locked.band, f"band {failed.band}")
                record.check(f"{label}: cp_en low and pre high", not failed.cp_en and failed.pre)
    record.finish()


@cocotb.test()
async def manual_codes(dut):
    """Manual band with the table's code for every band, both overrides, and overrides held to 4 to 12."""
    record = Record("manual_codes")
    bench = Bench(dut)
    parameters = case_parameters("nominal")
    await bench.start(parameters)
    await bench.reset()
    await bench.cycles(3)

    async def acquire(band, pump, control):
        await bench.write(BAND_OVERRIDE, band)
        await bench.write(PUMP_OVERRIDE, pump)
        await bench.write(CONTROL, control)
        written = await bench.write(RATIO, msel_of(16))
        sample = await bench.wait_rise("cp_en", written, BIAS_CYCLES + LEAD_CYCLES + 20)
        states = {s.state for s in bench.since(written)}
        return written, sample, states

    mismatched = []
    for band in range(16):
        _, sample, states = await acquire(band, 0, ENABLE | RELOCK | MANUAL_BAND)
        if sample is None or sample.band != band or sample.icp != model.pump_code(band) or SEARCH in states:
            mismatched.append(band)
    record.check("table code of every manual band equals pump_code", not mismatched, f"bands {mismatched}")

    for pump, held in ((15, 12), (1, 4), (9, 9)):
        _, sample, _ = await acquire(6, pump, ENABLE | RELOCK | MANUAL_BAND | MANUAL_PUMP)
        record.check(f"pump override {pump} gives icp {held}", sample is not None and sample.icp == held,
                     f"icp {sample.icp if sample else None}")

    # both overrides at the band the search would find, as the loop bench starts
    band = model.search_outcomes(parameters, 16)[0]
    written, sample, states = await acquire(band, 12, ENABLE | RELOCK | MANUAL_BAND | MANUAL_PUMP)
    if record.check("both overrides: acquire", sample is not None):
        waited = (sample.time_ps - written) // PERIOD_PS
        record.check("both overrides: straight from bias wait",
                     SEARCH not in states and waited <= BIAS_CYCLES + LEAD_CYCLES + 4,
                     f"{waited} cycles, states {sorted(states)}")
        record.check("both overrides: band and icp", sample.band == band and sample.icp == 12,
                     f"band {sample.band}, icp {sample.icp}")
        locked = await bench.wait_rise("locked", written, TIMEOUT_CYCLES)
        record.check("both overrides: locks", locked is not None)
    record.finish()


@cocotb.test()
async def first_window(dut):
    """The first lock window counts from the held count: with the preset at the manual band's own
    frequency, the window read after acquire is within one edge of its 32."""
    record = Record("first_window")
    bench = Bench(dut)
    nominal = case_parameters("nominal")
    band = model.search_outcomes(nominal, 16)[0]
    preset = nominal.search.lock_point(band, 16 * 1e12 / PERIOD_PS)
    parameters = dataclasses.replace(nominal, preset_v=float(preset))
    await bench.start(parameters)
    await bench.reset()
    await bench.cycles(3)
    await bench.write(BAND_OVERRIDE, band)
    await bench.write(CONTROL, ENABLE | RELOCK | MANUAL_BAND)
    written = await bench.write(RATIO, msel_of(16))
    sample = await bench.wait_rise("cp_en", written, BIAS_CYCLES + LEAD_CYCLES + 20)
    if record.check("acquire", sample is not None):
        record.check("counter released on the edge that enables the pump", not sample.div_hold)
        # the window closes 3 + 32 cycles after that edge, and the register takes it one later
        await bench.cycles(3 + 32 + 2 - (now_ps() - sample.time_ps) // PERIOD_PS)
        difference = await bench.read(LAST_COUNT)
        difference -= 256 if difference > 127 else 0
        record.figures["first window difference"] = difference
        record.check("first window within one edge", abs(difference) <= 1, f"difference {difference}")
    record.finish()


FAIL_WITHIN_US = 25.0
NOISE_CYCLES = 100_000


@cocotb.test()
async def rail_short_fails(dut):
    """A top band short of 4.5 GHz at the rail ends in cal_fail, with relock on and off: 0.5 %
    short never holds the phase inside the window, and 0.02 % short slips so slowly that it
    locks and loses lock again, which the count of short locks ends."""
    record = Record("rail_short_fails")
    bench = Bench(dut)
    parameters = case_parameters("nominal")
    await bench.start(parameters, 18)
    top = float(parameters.lock.frequency(15, parameters.vdd))
    for shortfall, relock in ((0.005, True), (0.005, False), (0.0002, True), (0.0002, False)):
        label = f"{100 * shortfall:g} % short, relock {'on' if relock else 'off'}"
        bench.new_model(parameters, 18)
        bench.loop.frequency_scale = (1 - shortfall) * 18 * parameters.reference_hz / top
        await bench.reset()
        await bench.cycles(3)
        await bench.write(CONTROL, ENABLE | (RELOCK if relock else 0))
        written = await bench.write(RATIO, msel_of(18))
        sample = await bench.wait_rise("cal_fail", written, int(FAIL_WITHIN_US * 1e6 / PERIOD_PS))
        if record.check(f"{label}: cal_fail within {FAIL_WITHIN_US:g} us", sample is not None):
            record.figures[f"{label} cal_fail_us"] = round((sample.time_ps - written) / 1e6, 3)
            record.check(f"{label}: failed state", sample.state == FAILED, f"state {sample.state}")
            samples = bench.since(written)
            rises = sum(1 for before, after in zip(samples, samples[1:]) if after.locked and not before.locked)
            record.figures[f"{label} locks before cal_fail"] = rises
    record.finish()


@cocotb.test()
async def short_locks_fail(dut):
    """Three short locks in a row end in cal_fail, with relock on and off: after each lock the ring
    runs 3 % slow for a while, which loses the lock well inside SHORT_CYCLES."""
    record = Record("short_locks_fail")
    bench = Bench(dut)
    parameters = case_parameters("nominal")
    await bench.start(parameters, 16)
    for relock in (True, False):
        label = f"relock {'on' if relock else 'off'}"
        bench.new_model(parameters, 16)
        release = await bench.reset()
        await bench.cycles(3)
        await bench.write(CONTROL, ENABLE | (RELOCK if relock else 0))
        written = await bench.write(RATIO, msel_of(16))
        first_lock = None
        losses = 0
        after = written
        for _ in range(3):
            sample = await bench.wait_rise("locked", after, int(2 * LOCK_BUDGET_US * 1e6 / PERIOD_PS))
            if sample is None:
                break
            first_lock = first_lock or sample.time_ps
            await bench.cycles(100)
            bench.loop.frequency_scale = 0.97
            lost = await bench.wait_for(lambda s: not s.locked, 2000)
            bench.loop.frequency_scale = 1.0
            if lost is None:
                break
            losses += 1
            after = lost.time_ps
        record.figures[f"{label} short losses"] = losses
        failed = bench.trace[-1].cal_fail
        if record.check(f"{label}: cal_fail after the third short lock", losses == 3 and failed,
                        f"{losses} losses, cal_fail {failed}"):
            record.figures[f"{label} first lock to cal_fail (us)"] = round((bench.trace[-1].time_ps - first_lock) / 1e6, 3)
            record.check(f"{label}: failed state", bench.trace[-1].state == FAILED, f"state {bench.trace[-1].state}")
    record.finish()


def half_pump(parameters):
    pump = parameters.pump
    half = model.Pump(volts=list(pump.volts), codes=list(pump.codes), up=[[0.5 * i for i in row] for row in pump.up],
                      down=[[0.5 * i for i in row] for row in pump.down])
    return dataclasses.replace(parameters, pump=half)


@cocotb.test()
async def lock_in_window(dut):
    """Lock is declared only with the model's phase error inside the window, and half the pump
    current locks later."""
    record = Record("lock_in_window")
    bench = Bench(dut)
    nominal = case_parameters("nominal")
    await bench.start(nominal, 16)
    margin_ps = nominal.window_margin_s * 1e12
    times = {}
    for label, parameters in (("nominal", nominal), ("half pump current", half_pump(nominal))):
        release = await start_at(bench, parameters, 16)
        sample = await lock_from(bench, record, label, release, 16)
        if sample is None:
            continue
        times[label] = lock_us(bench, release)
        before = [s for s in bench.trace if s.time_ps <= sample.time_ps][-8:]
        errors = [abs(s.error_ps) for s in before if s.error_ps is not None]
        worst = max(errors) if errors else None
        record.figures[f"{label} worst error of the last 8 cycles before lock (ps)"] = round(worst, 2) if errors else None
        record.check(f"{label}: phase error inside the window at lock", errors and worst < margin_ps,
                     f"{worst} ps against {margin_ps:.1f} ps")
    if len(times) == 2:
        record.check("half pump current locks later", times["half pump current"] > times["nominal"],
                     f"{times['half pump current']:.3f} against {times['nominal']:.3f} us")
    record.finish()


@cocotb.test()
async def noisy_lock_holds(dut):
    """A 15 ps static phase error with 5 ps rms of seeded edge jitter locks and stays locked."""
    record = Record("noisy_lock_holds")
    bench = Bench(dut)
    parameters = case_parameters("nominal")
    await bench.start(parameters, 16)
    bench.new_model(parameters, 16)
    bench.loop.static_error_s, bench.loop.jitter_s = 15e-12, 5e-12
    bench.loop.random = np.random.default_rng(2026)
    release = await bench.reset()
    await bench.cycles(3)
    await bench.write(RATIO, msel_of(16))
    if await lock_from(bench, record, "noisy", release, 16):
        start = now_ps()
        await holds_lock(bench, record, "noisy", NOISE_CYCLES)
        samples = bench.since(start)
        record.figures["wide pulses while locked"] = sum(1 for s in samples if s.wide)
        errors = [s.error_ps for s in samples if s.error_ps is not None]
        record.figures["mean phase error (ps)"] = round(float(np.mean(errors)), 2)
        record.figures["rms phase error about the mean (ps)"] = round(float(np.std(errors)), 2)
        record.check("noisy: no loss", not await loss_sticky(bench))
    record.finish()


@cocotb.test()
async def release_window_ends(dut):
    """Both ends of the counter's release window at N = 12 lock within the budget: the earliest
    release, whose first edge leads the next reference edge, and a full count, which lags it."""
    record = Record("release_window_ends")
    bench = Bench(dut)
    parameters = case_parameters("nominal")
    await bench.start(parameters, 12)
    for label, phase in (("earliest release", model.Loop.earliest_release(12)), ("full count", 0.0)):
        release = await start_at(bench, parameters, 12)
        bench.loop.release_phase = phase
        acquire = await bench.wait_rise("cp_en", release, int(LOCK_BUDGET_US * 1e6 / PERIOD_PS))
        if record.check(f"{label}: acquire", acquire is not None):
            after = [s for s in bench.since(acquire.time_ps) if s.error_ps is not None]
            if after:
                record.figures[f"{label} first edge (ps from the next reference edge)"] = round(after[0].error_ps, 1)
            await lock_from(bench, record, label, release, 12)
    record.finish()


@cocotb.test()
async def code_leads_enable(dut):
    """Band and pump code loaded LEAD_CYCLES before cp_en rises and held while it is high, on every way into acquire.

    The counter is held through load and released on the edge that raises cp_en."""
    record = Record("code_leads_enable")
    bench = Bench(dut)
    parameters = case_parameters("nominal")
    await bench.start(parameters)
    record.check("lead of at least one cycle", LEAD_CYCLES >= 1, f"LEAD_CYCLES = {LEAD_CYCLES}")
    limit = int((LOCK_BUDGET_US + 1.0) * 1e6 / PERIOD_PS)
    starts = 0

    async def restart(control, ratio=16):
        await bench.write(CONTROL, control)
        written = await bench.write(RATIO, msel_of(ratio))
        bench.new_model(parameters, ratio)
        return written

    # search from reset, then a relock after a loss
    release = await start_at(bench, parameters, 16)
    locked = await lock_from(bench, record, "search", release, 16)
    if locked:
        starts += 1
        await bench.cycles(64)
        bench.loop.frequency_scale = 0.8
        lost = await bench.wait_for(lambda s: not s.locked, 512)
        if record.check("relock: lock lost", lost is not None):
            locked = await lock_from(bench, record, "relock", lost.time_ps, 16, scale=0.8)
            starts += locked is not None

    # pump override written with the pump running, taken at the next start only
    if locked:
        await bench.write(PUMP_OVERRIDE, 12)
        await bench.write(CONTROL, ENABLE | RELOCK | MANUAL_PUMP)
        await bench.cycles(64)
        now = bench.trace[-1]
        record.check("override written while locked: icp kept", now.locked and now.icp == locked.icp,
                     f"icp {locked.icp} then {now.icp}, locked {now.locked}")
    written = await restart(ENABLE | RELOCK | MANUAL_PUMP)
    sample = await bench.wait_rise("locked", written, limit)
    if record.check("pump override: locks", sample is not None):
        starts += 1
        record.figures["pump override lock_us"] = round(lock_us(bench, written), 3)
        record.check("pump override: icp 12", sample.icp == 12, f"icp {sample.icp}")

    # manual band, straight from bias wait
    band = model.search_outcomes(parameters, 16)[0]
    await bench.write(BAND_OVERRIDE, band)
    written = await restart(ENABLE | RELOCK | MANUAL_BAND)
    sample = await lock_from(bench, record, "manual band", written, 16)
    if sample:
        starts += 1
        record.check("manual band: band override", sample.band == band, f"band {sample.band}")

    rises = logic.enable_rises(bench.since(release), LEAD_CYCLES, LOAD)
    record.check("a cp_en rise for every start", len(rises) == starts, f"{len(rises)} rises, {starts} starts")
    held = logic.held_in_search(bench.since(release), SEARCH)
    record.check("counter running through the search", held == 0, f"{held} cycles held")
    for time_ps, _, misses in rises:
        record.check(f"cp_en rise at {time_ps / 1e6:.3f} us: code loaded ahead and held", not misses,
                     "; ".join(misses))
    if rises:
        record.figures["code_lead_ns"] = logic.shortest_lead_ns(rises)
    record.finish()


@cocotb.test()
async def reset_mid_search(dut):
    """rst_n asserted in the middle of the search clears everything at once, and the next start locks."""
    record = Record("reset_mid_search")
    bench = Bench(dut)
    parameters = case_parameters("nominal")
    await bench.start(parameters)
    await start_at(bench, parameters, 18)
    searching = await bench.wait_for(lambda s: s.state == SEARCH, BIAS_CYCLES + 20)
    if record.check("search reached", searching is not None):
        await bench.cycles(100)
        await RisingEdge(dut.ref_clk)
        await Timer(1300, unit="ps")
        dut.rst_n.value = 0
        await Timer(10, unit="ps")
        values = {name: int(getattr(dut, name).value) for name in OUTPUTS}
        expected = {"bias_en": 0, "vco_en": 0, "cp_en": 0, "pre": 0, "fast": 0, "div_hold": 1, "band": 0, "icp": 4,
                    "msel": 2, "locked": 0, "cal_fail": 0}
        wrong = {name: value for name, value in values.items() if value != expected[name]}
        record.check("outputs at reset values before the next edge", not wrong, f"{wrong}")
        await bench.cycles(6)
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        release = now_ps()
        bench.new_model(parameters, 16)
        if await lock_from(bench, record, "after the reset", release, 16):
            await holds_lock(bench, record, "after the reset", 128)
    record.finish()


@cocotb.test()
async def unused_address_write(dut):
    """Writes to addresses 8 to 15 and to the read-only registers change nothing while locked."""
    record = Record("unused_address_write")
    bench = Bench(dut)
    parameters = case_parameters("nominal")
    await bench.start(parameters)
    release = await start_at(bench, parameters, 16)
    if await lock_from(bench, record, "ratio 16", release, 16):
        before = [await bench.read(address) for address in range(16)]
        start = now_ps()
        for address in (*range(8, 16), BAND_FOUND, LAST_COUNT):
            await bench.write(address, 0xFF)
        after = [await bench.read(address) for address in range(16)]
        await bench.cycles(128)
        kept = (CONTROL, RATIO, BAND_OVERRIDE, PUMP_OVERRIDE, STATUS, BAND_FOUND, LOCK_SETTINGS)
        changed = [address for address in kept if before[address] != after[address]]
        record.check("registers unchanged", not changed,
                     ", ".join(f"{a}: {before[a]:#04x} to {after[a]:#04x}" for a in changed))
        record.check("unused addresses read zero", not any(after[8:]), f"{after[8:]}")
        samples = bench.since(start)
        record.check("stays locked, no restart", all(s.locked and s.state == LOCKED for s in samples))
        record.check("outputs unchanged", len({tuple(getattr(s, name) for name in OUTPUTS) for s in samples}) == 1)
    record.finish()


@cocotb.test()
async def model_lock_time(dut):
    """Lock time from reset at one ratio, for the model bench; not one of the bench's cases."""
    bench = Bench(dut)
    parameters = model.Parameters.load(os.environ["LOGIC_PARAMETERS"])
    ratio = int(os.environ["LOGIC_RATIO"])
    await bench.start(parameters, ratio)
    release = await start_at(bench, parameters, ratio)
    if "LOGIC_RELEASE_PHASE" in os.environ:
        bench.loop.release_phase = float(os.environ["LOGIC_RELEASE_PHASE"])
    limit = int(2 * LOCK_BUDGET_US * 1e6 / PERIOD_PS)
    sample = await bench.wait_rise("locked", release, limit)
    result = {"ratio": ratio, "lock_us": lock_us(bench, release) if sample else None,
              "band": sample.band if sample else None, "limit_us": limit * PERIOD_PS / 1e6}
    Path(os.environ["LOGIC_RESULT"]).write_text(json.dumps(result))
