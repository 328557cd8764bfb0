# ------------------------------------------------------------------------------
# test_ctrl.py  pyramp_ctrl checked against the behavioural model
# ------------------------------------------------------------------------------
import dataclasses
import json
import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, FallingEdge, ReadOnly, RisingEdge, Timer

from pyramp import model

# ------------------------------------------------------------------------------
# Timing, in simulator steps of 1 fs
# ------------------------------------------------------------------------------
NS           = 1_000_000
PERIOD       = 10 * NS
HALF         = PERIOD // 2
WINDOW       = (model.FRAME_LAST + 1 - model.RAMP_START) * PERIOD
FRAME        = (model.FRAME_LAST + 1) * PERIOD
COMP_RELEASE = 50 * NS
LAST_PAIR    = model.LAST_HALF - 1
RESTART_GAP  = (model.HOLD_PERIODS + model.RAMP_START) * PERIOD
CAL_LIMIT    = (4 * model.HOLD_PERIODS + model.FRAMES_LIMIT * (model.FRAME_LAST + 1)) * PERIOD

# ------------------------------------------------------------------------------
# Converter figures
# ------------------------------------------------------------------------------
# C_ramp of 11.7 pF puts the calibrated trim at 71, near the typical target.
TYPICAL = dataclasses.replace(model.Parameters.design(), c_ramp=11.7e-12)
RESET_VALUES = dict(sel_in=0, sel_lo=1, sel_hi=0, rst_x=1, rst_ramp=1, ped=0, trim=model.TRIM_START,
                    code=0, valid=0, cal_done=0, cal_fail=0, over=0, under=0)
NEVER = model.Frame(half=model.NO_TRIP, zero=False, notrip=True)


# ------------------------------------------------------------------------------
# Check tally
# ------------------------------------------------------------------------------
class Tally:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = 0
        self.failures = 0

    def check(self, label, got, expected):
        self.checks += 1
        if got != expected:
            self.failures += 1
            self.dut._log.error("FAIL %s: got %s, expected %s", label, got, expected)
        return got == expected

    def close(self):
        path = os.environ.get("LOGIC_TALLY")
        if path:
            with open(path, "a") as file:
                file.write(json.dumps(dict(test=self.name, checks=self.checks, failures=self.failures)) + "\n")
        self.dut._log.info("%s: %d checks, %d failed", self.name, self.checks, self.failures)
        assert self.failures == 0, f"{self.failures} of {self.checks} checks failed"


# ------------------------------------------------------------------------------
# Comparator from the model
# ------------------------------------------------------------------------------
class Bench:
    """Drives comp from the model at the controller's own frame kind and trim.

    override(kind, trim, index) returns a trip time in seconds, or None for a
    frame with no trip, in place of the model's, or False to keep the model's.
    """

    def __init__(self, dut, params=TYPICAL, noise=False, seed=1):
        self.dut = dut
        self.params = params
        self.seed = seed
        self.converter = model.Converter(params, noise=noise, seed=seed)
        self.inputs = []
        self.vin = 0.6
        self.override = None
        self.stuck = False
        self.frames = []
        self.outcomes = []
        self.starts = []
        self.ends = []
        self.converted = []
        dut.comp.value = 0
        self.task = cocotb.start_soon(self.comparator())

    def stop(self):
        self.task.cancel()

    def clear(self):
        self.frames.clear()
        self.outcomes.clear()
        self.starts.clear()
        self.ends.clear()

    def trip_time(self, kind, trim):
        level = self.converter.level(kind, self.vin)
        draw = self.converter.draw()
        if self.override is not None:
            forced = self.override(kind, trim, len(self.frames))
            if forced is not False:
                return math.inf if forced is None else forced
        return float(self.converter.trip_times([level], trim, draws=[draw])[0])

    async def comparator(self):
        dut = self.dut
        while True:
            # Frame kind from the gates while X is released
            await FallingEdge(dut.rst_x)
            kind = model.INPUT if dut.sel_in.value else model.HIGH if dut.sel_hi.value else model.LOW
            fired = await First(FallingEdge(dut.rst_ramp), RisingEdge(dut.rst_x))
            if fired is not FallingEdge(dut.rst_ramp):
                continue

            # Count 0
            start = get_sim_time()
            trim = int(dut.trim.value)
            if kind == model.INPUT:
                if self.inputs:
                    self.vin = self.inputs.pop(0)
                self.converted.append(self.vin)
            time = self.trip_time(kind, trim)
            expected = NEVER if time == math.inf else model.count_frame(time)
            held_before = int(dut.held_half.value)

            # A trip exactly on a sampling edge is moved 1 fs earlier so that
            # the edge sees it, as count_frame has it.
            ramp_reset = RisingEdge(dut.rst_ramp)
            if time == -math.inf:
                dut.comp.value = 1
                await ramp_reset
            elif time == math.inf:
                await ramp_reset
            else:
                delay = max(1, math.ceil(time * 1e15 - 0.005))
                if delay % HALF == 0:
                    delay -= 1
                if await First(Timer(delay, "step"), ramp_reset) is not ramp_reset:
                    dut.comp.value = 1
                    await ramp_reset

            # Count held by the controller
            end = get_sim_time()
            await ReadOnly()
            tripped = int(dut.tripped.value)
            held = model.Frame(half=int(dut.held_half.value), zero=bool(int(dut.held_zero.value)), notrip=False)
            if tripped or end - start == WINDOW:
                if not tripped and (held.half < LAST_PAIR or held.half == held_before):
                    held = NEVER
                self.frames.append((kind, trim))
                self.outcomes.append((expected, held))
                self.starts.append(start)
                self.ends.append(end)

            await Timer(COMP_RELEASE, "step")
            if not self.stuck:
                dut.comp.value = 0


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
async def start(dut, name):
    dut.rst_n.value = 0
    dut.cal.value = 0
    dut.comp.value = 0
    Clock(dut.clk, 10, unit="ns", impl="gpi").start()
    return Tally(dut, name)


async def reset(dut, tally, label, bench=None, **options):
    """Asserts rst_n for 3.5 periods and starts a new comparator."""
    if bench is not None:
        bench.stop()
    dut.rst_n.value = 0
    await Timer(1, "ns")
    check_outputs(dut, tally, label)
    await Timer(34, "ns")
    bench = Bench(dut, **options)
    dut.rst_n.value = 1
    return bench


def check_outputs(dut, tally, label):
    for name, value in RESET_VALUES.items():
        signal = getattr(dut, name).value
        tally.check(f"{label} {name}", int(signal) if signal.is_resolvable else str(signal), value)


def model_run(bench, override=None):
    """The transcription's calibration on the bench's figures, with its own draws."""
    converter = model.Converter(bench.params, noise=bench.converter.noise, seed=bench.seed)
    outcomes = []

    def frame(kind, trim):
        result = converter.frame(kind, trim)
        if override is not None:
            forced = override(kind, trim, len(outcomes))
            if forced is not False:
                result = NEVER if forced is None else model.count_frame(forced)
        outcomes.append(result)
        return result

    return model.calibrate(frame), converter, outcomes


async def calibration(bench, tally, label, override=None):
    """Waits for cal_done and holds the result to the transcription's."""
    dut = bench.dut
    bench.override = override
    done = RisingEdge(dut.cal_done)
    fired = await First(done, Timer(CAL_LIMIT, "step"))
    tally.check(f"{label} cal_done", fired is done, True)
    await ReadOnly()
    got = dict(trim=int(dut.trim.value), stored=int(dut.stored.value),
               done=int(dut.cal_done.value), fail=int(dut.cal_fail.value))
    await Timer(1, "ns")

    expected, converter, outcomes = model_run(bench, override)
    dut._log.info("%s: trim %d, stored %d, cal_fail %d, %d frames; model trim %d, stored %d, cal_fail %d, %d frames",
                  label, got["trim"], got["stored"], got["fail"], len(bench.frames),
                  expected.trim, expected.stored, expected.fail, len(expected.frames))
    for key in got:
        tally.check(f"{label} {key}", got[key], int(getattr(expected, key)))
    tally.check(f"{label} frames", bench.frames, expected.frames)
    tally.check(f"{label} outcomes", [frame for frame, _ in bench.outcomes], outcomes)
    for index, (frame, held) in enumerate(bench.outcomes):
        tally.check(f"{label} frame {index} count", held, frame)
    return expected, converter


async def conversions(bench, tally, label, inputs, expect):
    """Converts each input and holds the count, code and flags to expect(input)."""
    dut = bench.dut
    bench.inputs = list(inputs)
    bench.converted.clear()
    first = len(bench.outcomes)
    for index, vin in enumerate(inputs):
        valid = RisingEdge(dut.valid)
        fired = await First(valid, Timer(2 * FRAME, "step"))
        if not tally.check(f"{label} valid {vin:.6g}", fired is valid, True):
            return
        await ReadOnly()
        got = (int(dut.code.value), bool(int(dut.over.value)), bool(int(dut.under.value)))
        await Timer(1, "ns")
        tally.check(f"{label} input {vin:.6g}", bench.converted[index], vin)
        frame, held = bench.outcomes[first + index]
        tally.check(f"{label} count {vin:.6g}", held, frame)
        code, over, under = expect(vin)
        tally.check(f"{label} code {vin:.6g}", got[0], code)
        tally.check(f"{label} over {vin:.6g}", got[1], over)
        tally.check(f"{label} under {vin:.6g}", got[2], under)


def from_model(converter, calibrated):
    return lambda vin: model.convert_input(converter, calibrated, vin)


def from_frame(calibrated, frame_of):
    def expect(item):
        result = model.judge(frame_of(item), 0, calibrated.stored)
        return result.code, result.over, result.under
    return expect


async def count_zero(dut, frames=1):
    """Waits for the count-0 edge of the frame after next frames - 1 frames."""
    for _ in range(frames):
        await FallingEdge(dut.rst_ramp)
    return get_sim_time()


async def at(time):
    await Timer(time - get_sim_time(), "step")


def rising(dut, signal, times):
    async def watch():
        while True:
            await RisingEdge(getattr(dut, signal))
            times.append(get_sim_time())
    return cocotb.start_soon(watch())


# ------------------------------------------------------------------------------
# Calibration and input sweep
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=20, timeout_unit="ms")
async def logic_sweep(dut):
    tally = await start(dut, "logic_sweep")
    bench = await reset(dut, tally, "reset")
    calibrated, converter = await calibration(bench, tally, "typical")

    # Quarter-LSB steps over 10 LSB, 20 mV steps over the range, and the rails
    lsb = TYPICAL.lsb
    fine = [0.6 + lsb / 4 * step for step in range(40)]
    coarse = [round(0.14 + 0.02 * step, 3) for step in range(47)]
    rails = [0.0, 0.1, 0.11, 0.12, 0.15, 1.05, 1.06, 1.8]
    await conversions(bench, tally, "sweep", fine + coarse + rails, from_model(converter, calibrated))
    tally.close()


# ------------------------------------------------------------------------------
# Calibration noise at a bracket decision
# ------------------------------------------------------------------------------
def decision_c_ramp(params):
    """C_ramp at which the final trim steps from 71 to 72, by bisection on the noiseless model."""
    def trim(c_ramp):
        converter = model.Converter(dataclasses.replace(params, c_ramp=c_ramp))
        return model.calibrate(lambda kind, code: converter.frame(kind, code)).trim

    low, high = 11.7e-12, 11.8e-12
    for _ in range(40):
        middle = (low + high) / 2
        if trim(middle) <= 71:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def logic_cal_noise(dut):
    tally = await start(dut, "logic_cal_noise")
    params = dataclasses.replace(TYPICAL, c_ramp=decision_c_ramp(TYPICAL), noise_ramp_v=0.3e-3)
    dut._log.info("C_ramp %.6e F at the 71 to 72 decision", params.c_ramp)

    # Two seeds, one ending on each code of the pair
    bench = None
    trims = set()
    for seed in (2, 3):
        bench = await reset(dut, tally, f"seed {seed} reset", bench, params=params, noise=True, seed=seed)
        calibrated, converter = await calibration(bench, tally, f"seed {seed}")
        trims.add(calibrated.trim)
        await conversions(bench, tally, f"seed {seed}", [0.3, 0.9], from_model(converter, calibrated))
    tally.check("seeds end on both codes", trims, {71, 72})
    tally.close()


# ------------------------------------------------------------------------------
# Comparator high at count 0
# ------------------------------------------------------------------------------
async def toggle_before_count(dut, frames):
    """Toggles comp in periods 80 to 82 and leaves it high into the count."""
    for _ in range(frames):
        await FallingEdge(dut.rst_x)
        for delay, value in ((3, 1), (5, 0), (4, 1), (6, 0), (4, 1)):
            await Timer(delay, "ns")
            dut.comp.value = value


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def logic_comp_high_at_start(dut):
    tally = await start(dut, "logic_comp_high_at_start")
    bench = await reset(dut, tally, "reset")
    calibrated, converter = await calibration(bench, tally, "typical")

    # VIN at ground, comparator never released between frames
    bench.stuck = True
    await conversions(bench, tally, "held high", [0.0] * 3, from_model(converter, calibrated))

    # Toggling before the ramp, high from period 82
    toggler = cocotb.start_soon(toggle_before_count(dut, 3))
    await conversions(bench, tally, "toggled", [0.0] * 3, from_model(converter, calibrated))
    toggler.cancel()
    bench.stuck = False
    dut.comp.value = 0

    # Trips around the arming count: samples 6 to 12 read count 0, sample 13 reads 17
    bench.override = lambda kind, trim, index: bench.vin if kind == model.INPUT else False
    times = [30e-9, 50e-9, 55e-9, 55.001e-9, 60e-9, 60.001e-9, 65e-9, 65.001e-9, 70.001e-9]
    await conversions(bench, tally, "arming", times, from_frame(calibrated, model.count_frame))
    tally.close()


# ------------------------------------------------------------------------------
# Frames with no trip
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=40, timeout_unit="ms")
async def logic_no_trip_frames(dut):
    tally = await start(dut, "logic_no_trip_frames")

    # VREF with no trip at the first search step keeps bit 6. At 11.3 pF the
    # target is 62, so the bit would otherwise be cleared.
    low_target = dataclasses.replace(TYPICAL, c_ramp=11.3e-12)
    bench = await reset(dut, tally, "vref reset", params=low_target)
    unforced = model_run(bench)[0].frames
    first_high = unforced.index((model.HIGH, model.TRIM_START))
    tally.check("vref bit 6 cleared unforced", unforced[first_high + 1], (model.LOW, 32))
    override = lambda kind, trim, index: None if index == first_high else False
    calibrated, converter = await calibration(bench, tally, "vref", override)
    tally.check("vref bit 6 kept", bench.frames[first_high + 1], (model.LOW, 96))

    # V015 with no trip in the first settle frame, then in the stored-count
    # frame: cal_fail and a restart after the whole hold
    converter = model.Converter(TYPICAL)
    last = len(model.calibrate(lambda kind, trim: converter.frame(kind, trim)).frames) - 1
    for label, lost in (("v015 settle", 0), ("v015 store", last)):
        bench = await reset(dut, tally, f"{label} reset", bench)
        failed = []
        watcher = rising(dut, "cal_fail", failed)
        override = lambda kind, trim, index, lost=lost: None if index == lost else False
        calibrated, converter = await calibration(bench, tally, label, override)
        watcher.cancel()
        tally.check(f"{label} cal_fail raised", len(failed) > 0 and failed[0] == bench.ends[lost], True)
        tally.check(f"{label} restart hold", bench.starts[lost + 1] - bench.ends[lost], RESTART_GAP)
        await conversions(bench, tally, label, [0.3], from_model(converter, calibrated))

    # Trips in the last pair of the window, and just after it
    bench.override = lambda kind, trim, index: bench.vin if kind == model.INPUT else False
    times = [2226 * HALF * 1e-15, 2227 * HALF * 1e-15, 2228 * HALF * 1e-15, 2225.5 * HALF * 1e-15]
    await conversions(bench, tally, "window end", times, from_frame(calibrated, model.count_frame))

    # Bias absent: three restarts, then cal_done with cal_fail and no trip after
    bench = await reset(dut, tally, "no bias reset", bench)
    override = lambda kind, trim, index: None
    calibrated, converter = await calibration(bench, tally, "no bias", override)
    tally.check("no bias restarts", len(bench.frames), model.RESTART_LIMIT + 1)
    await conversions(bench, tally, "no bias", [0.6, 0.0], from_frame(calibrated, lambda vin: NEVER))

    # Bias restored and cal asserted: cal_fail clears with the stored count
    bench.override = None
    await recalibration(bench, tally, "bias restored", 8)
    tally.check("bias restored cal_fail", int(dut.cal_fail.value), 0)
    tally.close()


# ------------------------------------------------------------------------------
# High trim targets with comparator offset
# ------------------------------------------------------------------------------
def target_c_ramp(params, trim):
    """C_ramp at which the VREF and V015 frames differ by exactly 1023 periods at trim."""
    converter = model.Converter(params)
    span = converter.trip_level(params.vref) - converter.trip_level(params.v015)
    amps = 1e-6 * (model.UNITS_BASE + trim) / model.UNITS_DIODE
    return 1023 * model.PERIOD * amps / span


@cocotb.test(timeout_time=60, timeout_unit="ms")
async def logic_high_targets(dut):
    tally = await start(dut, "logic_high_targets")
    bench = None
    for target in (93, 127):
        for offset in (0.0, 5e-3, 10e-3, 12e-3, 15e-3):
            label = f"target {target} offset {offset * 1e3:.0f} mV"
            params = dataclasses.replace(TYPICAL, c_ramp=target_c_ramp(TYPICAL, target), v_os=offset)
            bench = await reset(dut, tally, f"{label} reset", bench, params=params)
            calibrated, converter = await calibration(bench, tally, label)
            tally.check(f"{label} trim within a code", abs(int(dut.trim.value) - target) <= 1, True)
            open_frames = [frame for frame, (outcome, _) in zip(bench.frames, bench.outcomes)
                           if frame[0] == model.HIGH and outcome.notrip]
            tally.check(f"{label} VREF frames with no trip", len(open_frames) > 0, True)
            await conversions(bench, tally, label, [0.3, 0.9], from_model(converter, calibrated))
    tally.close()


# ------------------------------------------------------------------------------
# cal asserted during conversion and calibration
# ------------------------------------------------------------------------------
async def recalibration(bench, tally, label, width):
    """Raises cal for width periods (None: until cal_done) and checks the new calibration."""
    dut = bench.dut
    bench.clear()
    valids = []
    watcher = rising(dut, "valid", valids)
    dut.cal.value = 1
    await Timer(5 * PERIOD, "step")
    tally.check(f"{label} cal_done cleared", int(dut.cal_done.value), 0)
    if width is not None:
        await Timer((width - 5) * PERIOD, "step")
        dut.cal.value = 0
    calibrated, converter = await calibration(bench, tally, label)
    watcher.cancel()
    tally.check(f"{label} valid while calibrating", len(valids), 0)
    dut.cal.value = 0
    await conversions(bench, tally, label, [0.45, 0.9], from_model(converter, calibrated))


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def logic_cal_restart(dut):
    tally = await start(dut, "logic_cal_restart")
    bench = await reset(dut, tally, "reset")
    calibrated, converter = await calibration(bench, tally, "typical")
    await conversions(bench, tally, "before", [0.45], from_model(converter, calibrated))

    # Pulse in period 500 of a conversion
    count = await count_zero(dut)
    await at(count + (500 - model.RAMP_START) * PERIOD + 3 * NS)
    await recalibration(bench, tally, "in conversion", 8)

    # Pulse in a conversion, then cal held high from period 300 of frame 8
    await count_zero(dut)
    await at(get_sim_time() + 200 * PERIOD + 7 * NS)
    dut.cal.value = 1
    await Timer(5 * PERIOD, "step")
    dut.cal.value = 0
    count = await count_zero(dut, 8)
    await at(count + (model.FRAME_LAST + 1 - model.RAMP_START + 300) * PERIOD + 3 * NS)
    await recalibration(bench, tally, "in calibration", None)
    tally.close()


# ------------------------------------------------------------------------------
# Reset released at any point
# ------------------------------------------------------------------------------
# Where rst_n is asserted: conversion or calibration frame (its index counted
# from the calibration's first frame) at a period, or the hold at a period
# after the release; then the phases of assertion and release after a rising
# clock edge, in ns.
RESETS = (
    ("conversion", 0, 0, 2.5, 0.0),
    ("conversion", 0, 600, 0.0, 5.0),
    ("conversion", 0, 1199, 7.5, 9.9),
    ("hold", 0, 10, 5.0, 2.5),
    ("hold", 0, 4093, 9.0, 1.0),
    ("calibration", 3, 81, 0.5, 7.5),
    ("calibration", 12, 84, 0.0, 0.1),
    ("calibration", 19, 700, 3.0, 6.0),
)


@cocotb.test(timeout_time=60, timeout_unit="ms")
async def logic_reset_release(dut):
    tally = await start(dut, "logic_reset_release")
    bench = await reset(dut, tally, "reset")
    calibrated, converter = await calibration(bench, tally, "typical")

    for where, frame, period, assert_phase, release_phase in RESETS:
        label = f"{where} {frame} period {period} at {assert_phase} ns, released at {release_phase} ns"
        next_frame = (model.FRAME_LAST + 1 - model.RAMP_START + period) * PERIOD
        if where == "conversion":
            edge = await count_zero(dut) + next_frame
        else:
            bench = await reset(dut, tally, f"{label} start", bench)
            if where == "hold":
                await RisingEdge(dut.clk)
                edge = get_sim_time() + period * PERIOD
            else:
                edge = await count_zero(dut, frame) + next_frame
        await at(edge + round(assert_phase * NS))
        bench.stop()
        dut.rst_n.value = 0
        await Timer(1, "ns")
        check_outputs(dut, tally, label)
        await at(edge + 3 * PERIOD + round(release_phase * NS))
        bench = Bench(dut)
        dut.rst_n.value = 1
        calibrated, converter = await calibration(bench, tally, label)
        await conversions(bench, tally, label, [0.45], from_model(converter, calibrated))
    tally.close()
