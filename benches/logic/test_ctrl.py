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
from cocotb.triggers import First, FallingEdge, ReadOnly, RisingEdge, Timer, ValueChange

from pyramp import model

# ------------------------------------------------------------------------------
# Timing, in simulator steps of 1 fs
# ------------------------------------------------------------------------------
NS           = 1_000_000
PERIOD       = 10 * NS
HALF         = PERIOD // 2
WINDOW       = (model.FRAME_LAST + 1 - model.RAMP_START) * PERIOD
FRAME        = (model.FRAME_LAST + 1) * PERIOD
RAIL_FRAME   = (model.frame_timing(model.RAIL).last + 1) * PERIOD
COMP_RELEASE = 50 * NS
RESTART_GAP  = (model.HOLD_PERIODS + model.RAMP_START) * PERIOD
KICK_LEAD    = (model.HOLD_PERIODS + model.RAMP_START - model.KICK_PERIODS) * PERIOD
SYNC         = 2 * PERIOD

# Datasheet figures: the frame lengths and the last counted period of each,
# the latency of a count in half periods, the shortest cal pulse, the
# typical calibrations with fine low and high and the longest calibration,
# each from the start of its wait, in periods
FRAME_PERIODS = 1200
V015_PERIODS  = 300
LAST_COUNTED  = 1197
V015_COUNTED  = 297
LATENCY_HALF  = 4
CAL_WIDTH     = 12 * NS
TYPICAL_CAL   = {False: 18496, True: 24496}
LONGEST_CAL   = 105184

# The longest calibration, counted from rst_n through its two-stage
# synchroniser, with one period to spare
CAL_LIMIT    = LONGEST_CAL * PERIOD + SYNC + PERIOD

# ------------------------------------------------------------------------------
# Converter figures
# ------------------------------------------------------------------------------
# C_ramp of 11.7 pF puts the calibrated trim at 71, near the typical target.
TYPICAL = dataclasses.replace(model.Parameters.design(), c_ramp=11.7e-12)
RESET_VALUES = dict(sel_in=0, sel_lo=1, sel_hi=0, sel_hv=0, rst_x=1, rst_ramp=1, ped=0, kick=1,
                    trim=model.TRIM_START, ftrim=0, code=0, code_hv=0, valid=0, cal_done=0, cal_fail=0,
                    over=0, under=0)
NEVER = model.Frame(half=model.NO_TRIP, zero=False, notrip=True)

# A fine search's span is held to half a fine step plus an allowance: one
# half count for the rounding of a pair's two counts, which a noiseless
# search repeats in every pair, and three sigma of the pairs' average excess.
ROUNDING_HALF = 1.0


def window(kind):
    """Count 0 to the end of a frame of kind."""
    timing = model.frame_timing(kind)
    return (timing.last + 1 - timing.ramp_start) * PERIOD


def frame_end(bench, index):
    """End of the bench's frame index."""
    return bench.starts[index] + window(bench.frames[index][0])


# ------------------------------------------------------------------------------
# Check tally
# ------------------------------------------------------------------------------
class Tally:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = 0
        self.failures = 0
        self.edges = 0
        self.fine_raised = False
        self.ftrim_moved = []
        self.watcher = cocotb.start_soon(self.steady_results())

    def check(self, label, got, expected):
        self.checks += 1
        if got != expected:
            self.failures += 1
            self.dut._log.error("FAIL %s: got %s, expected %s", label, got, expected)
        return got == expected

    async def steady_results(self):
        """Checks on every rising clock edge out of reset that code, code_hv, over and under move
        only with valid, and that ftrim stays 0 until fine is first raised."""
        dut = self.dut
        last = None
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            if str(dut.rst_n.value) != "1":
                last = None
                continue
            self.edges += 1
            results = (str(dut.code.value), str(dut.code_hv.value), str(dut.over.value), str(dut.under.value))
            if last is not None and results != last:
                self.check(f"valid as the results moved at {get_sim_time()} fs", str(dut.valid.value), "1")
            last = results
            self.fine_raised = self.fine_raised or str(dut.fine.value) == "1"
            if not self.fine_raised and str(dut.ftrim.value) != "000":
                self.ftrim_moved.append(get_sim_time())

    def close(self):
        self.watcher.cancel()
        self.check("clock edges watched for results without valid", self.edges > 0, True)
        self.check("edges with ftrim off 0 before fine was raised", self.ftrim_moved[:3], [])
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
    """Drives comp from the model at the controller's own frame kind, trim and fine trim.

    override(kind, trim, index) returns a trip time in seconds, or None for a
    frame with no trip, in place of the model's, or False to keep the model's.
    Inputs are VIN levels, or (model.RAIL, volts) for the rail. The bench
    drives hv for the input at the head of its queue, and a conversion frame
    of the other kind takes no input.
    """

    def __init__(self, dut, params=TYPICAL, noise=False, seed=1, fine=False):
        self.dut = dut
        self.params = params
        self.seed = seed
        self.fine = fine
        self.converter = model.Converter(params, noise=noise, seed=seed)
        self.inputs = []
        self.vin = 0.6
        self.rail = 3.3
        self.override = None
        self.stuck = False
        self.frames = []
        self.outcomes = []
        self.starts = []
        self.ends = []
        self.taken = []
        self.finished = None
        dut.comp.value = 0
        dut.fine.value = int(fine)
        self.task = cocotb.start_soon(self.comparator())

    def stop(self):
        self.task.cancel()

    def clear(self):
        self.frames.clear()
        self.outcomes.clear()
        self.starts.clear()
        self.ends.clear()
        self.taken.clear()

    def queue(self, inputs):
        self.inputs = [entry(item) for item in inputs]
        if self.inputs:
            self.dut.hv.value = int(self.inputs[0][0] == model.RAIL)

    def take(self, kind):
        """The input of a conversion frame of kind, from the queue when its head is of that kind."""
        taken = None
        if self.inputs and entry(self.inputs[0])[0] == kind:
            taken = entry(self.inputs.pop(0))
            if kind == model.INPUT:
                self.vin = taken[1]
            else:
                self.rail = taken[1]
        if self.inputs:
            self.dut.hv.value = int(entry(self.inputs[0])[0] == model.RAIL)
        return taken

    def trip_time(self, kind, trim, ftrim):
        level = self.converter.level(kind, self.rail if kind == model.RAIL else self.vin)
        draw = self.converter.draw()
        if self.override is not None:
            forced = self.override(kind, trim, len(self.frames))
            if forced is not False:
                return math.inf if forced is None else forced
        return float(self.converter.trip_times([level], trim, draws=[draw], ftrim=ftrim)[0])

    async def comparator(self):
        dut = self.dut
        while True:
            # Frame kind from the gates while X is released
            await FallingEdge(dut.rst_x)
            kind = (model.INPUT if dut.sel_in.value else model.RAIL if dut.sel_hv.value else
                    model.HIGH if dut.sel_hi.value else model.LOW)
            fired = await First(FallingEdge(dut.rst_ramp), RisingEdge(dut.rst_x))
            if fired is not FallingEdge(dut.rst_ramp):
                continue

            # Count 0
            start = get_sim_time()
            trim = int(dut.trim.value)
            ftrim = int(dut.ftrim.value)
            taken = self.take(kind) if kind in (model.INPUT, model.RAIL) else None
            time = self.trip_time(kind, trim, ftrim)
            expected = NEVER if time == math.inf else model.count_frame(time, kind)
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
            if tripped or end - start == window(kind):
                if not tripped and (held.half < model.last_half(kind) - 1 or held.half == held_before):
                    held = NEVER
                self.frames.append((kind, trim, ftrim) if self.fine else (kind, trim))
                self.outcomes.append((expected, held))
                self.starts.append(start)
                self.ends.append(end)
                self.taken.append(taken)

            await Timer(COMP_RELEASE, "step")
            if not self.stuck:
                dut.comp.value = 0


def entry(item):
    """(kind, volts) of an input given as a VIN level or as (kind, volts)."""
    return tuple(item) if isinstance(item, tuple) else (model.INPUT, item)


def named(item):
    kind, volts = entry(item)
    return f"{volts:.6g}" if kind == model.INPUT else f"{kind} {volts:.6g}"


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
async def start(dut, name):
    dut.rst_n.value = 0
    dut.cal.value = 0
    dut.hv.value = 0
    dut.fine.value = 0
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
        if not hasattr(dut, name):
            tally.check(f"{label} {name}", "no such port", value)
            continue
        signal = getattr(dut, name).value
        tally.check(f"{label} {name}", int(signal) if signal.is_resolvable else str(signal), value)


def model_run(bench, override=None):
    """The transcription's calibration on the bench's figures, with its own draws."""
    converter = model.Converter(bench.params, noise=bench.converter.noise, seed=bench.seed)
    outcomes = []

    def frame(kind, trim, ftrim=0):
        result = converter.frame(kind, trim, ftrim=ftrim)
        if override is not None:
            forced = override(kind, trim, len(outcomes))
            if forced is not False:
                result = NEVER if forced is None else model.count_frame(forced, kind)
        outcomes.append(result)
        return result

    return model.calibrate(frame, fine=bench.fine), converter, outcomes


async def calibration(bench, tally, label, override=None, specified=True):
    """Waits for cal_done and holds the result to the transcription's, and a good one to the specification."""
    dut = bench.dut
    bench.override = override
    done = RisingEdge(dut.cal_done)
    fired = await First(done, Timer(CAL_LIMIT, "step"))
    tally.check(f"{label} cal_done", fired is done, True)
    bench.finished = get_sim_time()
    await ReadOnly()
    got = dict(trim=int(dut.trim.value), ftrim=int(dut.ftrim.value), stored=int(dut.stored_half.value),
               done=int(dut.cal_done.value), fail=int(dut.cal_fail.value))
    await Timer(1, "ns")

    expected, converter, outcomes = model_run(bench, override)
    dut._log.info("%s: trim %d, ftrim %d, stored %d, cal_fail %d, %d frames; "
                  "model trim %d, ftrim %d, stored %d, cal_fail %d, %d frames",
                  label, got["trim"], got["ftrim"], got["stored"], got["fail"], len(bench.frames),
                  expected.trim, expected.ftrim, expected.stored, expected.fail, len(expected.frames))
    for key in got:
        tally.check(f"{label} {key}", got[key], int(getattr(expected, key)))
    tally.check(f"{label} frames", bench.frames, expected.frames)
    tally.check(f"{label} outcomes", [frame for frame, _ in bench.outcomes], outcomes)
    for index, (frame, held) in enumerate(bench.outcomes):
        tally.check(f"{label} frame {index} count", held, frame)
    if specified and not got["fail"] and bench.fine:
        specified_fine(bench, tally, label, got)
    elif specified and not got["fail"]:
        specified_calibration(bench, tally, label, got)
    return expected, converter


def specified_calibration(bench, tally, label, got):
    """Holds a good calibration to the specification, from the comparator's own counts."""
    trim = got["trim"]
    frames = bench.frames
    pair = next((index for index in range(len(frames) - 2, 0, -1)
                 if frames[index] == (model.HIGH, trim) and frames[index - 1] == (model.LOW, trim)), None)
    if not tally.check(f"{label} final pair found", pair is not None, True):
        return

    # VREF 1023 counts above V015 within the tolerance, in half counts
    low, high = bench.outcomes[pair - 1][0], bench.outcomes[pair][0]
    tally.check(f"{label} final pair tripped", low.notrip or low.zero or high.notrip, False)
    tally.check(f"{label} final pair span {high.half - low.half}",
                abs(high.half - low.half - 2 * 1023) <= model.TOLERANCE, True)

    # Stored half count, the last V015 frame's half count less one
    store = bench.outcomes[-1][0]
    tally.check(f"{label} stored-count frame", frames[-1], (model.LOW, trim))
    tally.check(f"{label} stored half count", got["stored"], store.half - 1)


def span_half(params, trim, ftrim):
    """VREF count less V015 count of the noiseless model, in half counts, unrounded."""
    low, high = model.Converter(params).trip_times([params.v015, params.vref], trim, ftrim=ftrim)
    return (high - low) / model.HALF_PERIOD


def specified_fine(bench, tally, label, got):
    """Holds a good fine calibration to the specification, from the comparator's own counts.

    The last attempt's fine search is the 6 FINE_PAIRS frames before the
    stored-count frame. Each bit is kept when a VREF frame of its pairs had
    no trip, or when the excess of VREF over V015 plus SPAN, summed over the
    pairs, is above minus FINE_BIAS a pair.
    """
    params = bench.params
    trim, ftrim = got["trim"], got["ftrim"]
    pairs = model.FINE_PAIRS
    first = len(bench.frames) - 1 - 6 * pairs
    if not tally.check(f"{label} fine frames present", first > 0, True):
        return

    # Bits from ftrim[2] down
    base = 0
    total = 0
    for decision, bit in enumerate((4, 2, 1)):
        tried = base | bit
        block = range(first + 2 * pairs * decision, first + 2 * pairs * (decision + 1))
        tally.check(f"{label} fine decision {decision} frames", [bench.frames[index] for index in block],
                    [(model.LOW, trim, tried), (model.HIGH, trim, tried)] * pairs)
        counts = [bench.outcomes[index][0] for index in block]
        total = sum(high.half - low.half - model.SPAN for low, high in zip(counts[::2], counts[1::2]))
        if any(high.notrip for high in counts[1::2]) or total > -model.FINE_BIAS * pairs:
            base = tried
    tally.check(f"{label} ftrim from the counts", ftrim, base)
    tally.check(f"{label} last fine sum {total} within the tolerance", abs(total) <= model.TOLERANCE * pairs, True)

    # Span within half a fine step of SPAN, plus the allowance
    lower = min(ftrim, 6)
    step = span_half(params, trim, lower) - span_half(params, trim, lower + 1)
    amps = 1e-6 * (model.UNITS_BASE + trim) / model.UNITS_DIODE
    sigma = params.noise_ramp_v * params.c_ramp / amps / model.HALF_PERIOD if bench.converter.noise else 0.0
    allowance = ROUNDING_HALF + 3 * sigma * math.sqrt(2 / pairs)
    span = span_half(params, trim, ftrim)
    tally.check(f"{label} span {span:.3f} within {step / 2:.3f} + {allowance:.3f} of {model.SPAN}",
                abs(span - model.SPAN) <= step / 2 + allowance, True)

    # Stored half count, the half count of the last V015 frame at the final codes less one
    store = bench.outcomes[-1][0]
    tally.check(f"{label} stored-count frame", bench.frames[-1], (model.LOW, trim, ftrim))
    tally.check(f"{label} stored half count", got["stored"], store.half - 1)


async def conversions(bench, tally, label, inputs, expect, ideal=None):
    """Converts each input and holds the count, code, flags and code_hv to expect(input).

    A conversion frame of the other kind, already started when an input
    changes hv, takes no input and is passed over. ideal(input), where given,
    is the code of the datasheet's transfer function, which the code must
    meet within one code. Returns the code, over and under of each input.
    """
    dut = bench.dut
    bench.queue(inputs)
    results = []
    for item in inputs:
        name = named(item)
        for _ in range(2):
            valid = RisingEdge(dut.valid)
            fired = await First(valid, Timer(2 * RAIL_FRAME, "step"))
            if not tally.check(f"{label} valid {name}", fired is valid, True):
                return results
            await ReadOnly()
            got = (int(dut.code.value), bool(int(dut.over.value)), bool(int(dut.under.value)))
            rail = bool(int(dut.code_hv.value))
            await Timer(1, "ns")
            if bench.taken[-1] is not None:
                break
        tally.check(f"{label} input {name}", bench.taken[-1], entry(item))
        frame, held = bench.outcomes[-1]
        tally.check(f"{label} count {name}", held, frame)
        code, over, under = expect(item)
        tally.check(f"{label} code {name}", got[0], code)
        tally.check(f"{label} over {name}", got[1], over)
        tally.check(f"{label} under {name}", got[2], under)
        tally.check(f"{label} code_hv {name}", rail, entry(item)[0] == model.RAIL)
        if ideal is not None:
            specified_code(tally, f"{label} {name}", got, ideal(item))
        results.append(got)
    return results


def transfer(converter, trim, ftrim=0):
    """Datasheet transfer function at the span of the model's ramp at trim, in codes.

    A rail is taken through the divider, so its code is 1023 (0.3 V_IN33 -
    0.15) / 0.9 at a span of 1023.
    """
    params = converter.params
    low, high = converter.trip_times([params.v015, params.vref], trim, ftrim=ftrim)
    span = (high - low) / model.PERIOD

    def ideal(item):
        kind, volts = entry(item)
        level = params.rail_ratio * volts if kind == model.RAIL else volts
        return span * (level - params.v015) / (params.vref - params.v015)
    return ideal


def specified_code(tally, label, got, ideal):
    code, over, under = got
    tally.check(f"{label} code {code} within a code of {ideal:.3f}", abs(code - min(max(ideal, 0.0), 1023.0)) <= 1, True)

    # Flags are checked only more than a code from either end
    if ideal < -1:
        tally.check(f"{label} flags below the range", (over, under), (False, True))
    elif ideal > 1024:
        tally.check(f"{label} flags above the range", (over, under), (True, False))
    elif 1 <= ideal <= 1022:
        tally.check(f"{label} flags in range", (over, under), (False, False))


def from_model(converter, calibrated):
    return lambda item: model.convert_input(converter, calibrated, entry(item)[1], entry(item)[0])


def from_driven(bench, calibrated):
    """The judge of the frame that the bench drove last. A noisy converter draws
    anew at every frame, so a second conversion in the model would not repeat it."""
    def expect(item):
        result = model.judge(bench.outcomes[-1][0], 0, calibrated.stored)
        return result.code, result.over, result.under
    return expect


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
    released = get_sim_time()
    record = []
    watchers = frame_edges(dut, record)
    calibrated, converter = await calibration(bench, tally, "typical")
    for watcher in watchers:
        watcher.cancel()
    specified_frames(tally, "typical", bench, record, released)

    # Quarter-LSB steps over 10 LSB, 20 mV steps over the range, and the rails
    lsb = TYPICAL.lsb
    fine = [0.6 + lsb / 4 * step for step in range(40)]
    coarse = [round(0.14 + 0.02 * step, 3) for step in range(47)]
    rails = [0.0, 0.1, 0.11, 0.12, 0.15, 1.05, 1.06, 1.8]
    ideal = transfer(converter, int(dut.trim.value))
    await conversions(bench, tally, "sweep", fine + coarse + rails, from_model(converter, calibrated), ideal)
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
        await conversions(bench, tally, f"seed {seed}", [0.3, 0.9], from_driven(bench, calibrated))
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
    frames = model.calibrate(lambda kind, trim: converter.frame(kind, trim)).frames
    last = len(frames) - 1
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

    # V015 trips on the two samples of period 297, the last counted period of
    # a V015 frame, are taken. The first instant after them, and 5 us, which
    # a VIN frame would count, read as no trip and end the attempt.
    search = frames.index((model.HIGH, model.TRIM_START)) - 1
    last_low = 2 * (V015_COUNTED - model.RAMP_START) + 1 - LATENCY_HALF
    cases = (("v015 half 426", 0, last_low - 1), ("v015 half 427", 0, last_low),
             ("v015 half 428", 0, last_low + 0.5), ("v015 search at 5 us", search, 5e-6 / (HALF * 1e-15)))
    for label, lost, sample in cases:
        bench = await reset(dut, tally, f"{label} reset", bench)
        failed = []
        watcher = rising(dut, "cal_fail", failed)
        time = sample * HALF * 1e-15
        override = lambda kind, trim, index, lost=lost, time=time: time if index == lost else False
        calibrated, converter = await calibration(bench, tally, label, override)
        watcher.cancel()
        tally.check(f"{label} frame is V015", bench.frames[lost][0], model.LOW)
        held = bench.outcomes[lost][1]
        if math.ceil(sample) <= last_low:
            tally.check(f"{label} held", (held.half, held.notrip), (sample + LATENCY_HALF, False))
            tally.check(f"{label} next count 0", bench.starts[lost + 1] - bench.starts[lost], V015_PERIODS * PERIOD)
            tally.check(f"{label} cal_fail never raised", failed, [])
        else:
            end = bench.starts[lost] + (V015_PERIODS - model.RAMP_START) * PERIOD
            tally.check(f"{label} held", (held.half, held.notrip), (model.NO_TRIP, True))
            tally.check(f"{label} cal_fail raised at the frame's end", failed[:1], [end])
            tally.check(f"{label} restart hold", bench.starts[lost + 1] - end, RESTART_GAP)
        tally.check(f"{label} cal_fail", int(dut.cal_fail.value), 0)

    # Trips on the two samples of the last counted period, then on the first
    # samples after it, which the window refuses
    last_sample = 2 * (LAST_COUNTED - model.RAMP_START) + 1 - LATENCY_HALF
    samples = [last_sample - 1, last_sample, last_sample + 0.5, last_sample + 1, last_sample + 2]
    bench.override = lambda kind, trim, index: bench.vin if kind == model.INPUT else False
    times = [sample * HALF * 1e-15 for sample in samples]
    await conversions(bench, tally, "window end", times, from_frame(calibrated, model.count_frame))
    for sample, (_, held) in zip(samples, bench.outcomes[-len(samples):]):
        accepted = math.ceil(sample) <= last_sample
        expected = sample + LATENCY_HALF if accepted else model.NO_TRIP
        tally.check(f"window end sample {sample} held", (held.half, held.notrip), (expected, not accepted))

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
            await conversions(bench, tally, label, [0.3, 0.9], from_driven(bench, calibrated))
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

    # Pulse in a conversion, then cal held high from period 200 of frame 8,
    # a V015 frame, after its trip
    frames = model.calibrate(lambda kind, trim: converter.frame(kind, trim)).frames
    tally.check("in calibration frame 8 is V015", frames[8][0], model.LOW)
    await count_zero(dut)
    await at(get_sim_time() + 200 * PERIOD + 7 * NS)
    dut.cal.value = 1
    await Timer(5 * PERIOD, "step")
    dut.cal.value = 0
    count = await count_zero(dut, 8)
    await at(count + window(frames[7][0]) + 200 * PERIOD + 3 * NS)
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
    ("calibration", 4, 299, 9.0, 4.0),
    ("calibration", 12, 84, 0.0, 0.1),
    ("calibration", 19, 700, 3.0, 6.0),
)


@cocotb.test(timeout_time=60, timeout_unit="ms")
async def logic_reset_release(dut):
    tally = await start(dut, "logic_reset_release")
    bench = await reset(dut, tally, "reset")
    calibrated, converter = await calibration(bench, tally, "typical")
    kinds = [kind for kind, _ in bench.frames]

    for where, frame, period, assert_phase, release_phase in RESETS:
        label = f"{where} {frame} period {period} at {assert_phase} ns, released at {release_phase} ns"
        if where == "calibration":
            tally.check(f"{label} within the frame", period <= model.frame_timing(kinds[frame]).last, True)
            next_frame = window(kinds[frame - 1]) + period * PERIOD
        else:
            next_frame = WINDOW + period * PERIOD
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


# ------------------------------------------------------------------------------
# V015 counts that never agree
# ------------------------------------------------------------------------------
def v015_time(trim):
    return float(model.Converter(TYPICAL).trip_times([TYPICAL.v015], trim)[0])


def alternating(frames):
    """V015 two periods late in every odd frame below index frames, as a disturbance at half the frame rate."""
    def override(kind, trim, index):
        if kind != model.LOW or index >= frames:
            return False
        return v015_time(trim) + (2 * model.PERIOD if index % 2 else 0.0)
    return override


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def logic_settle_alternating(dut):
    tally = await start(dut, "logic_settle_alternating")
    settle = model.SETTLE_FRAMES
    attempts = model.RESTART_LIMIT + 1

    # Alternating for ever: every attempt ends after its last settle frame
    bench = await reset(dut, tally, "reset")
    released = get_sim_time()
    done = []
    watcher = rising(dut, "cal_done", done)
    calibrated, converter = await calibration(bench, tally, "alternating", alternating(10 ** 6))
    watcher.cancel()
    bound = attempts * (model.HOLD_PERIODS + settle * V015_PERIODS) * PERIOD + SYNC
    tally.check("alternating cal_done at the bound", len(done) == 1 and bound - PERIOD < done[0] - released <= bound,
                True)
    tally.check("alternating cal_fail", int(dut.cal_fail.value), 1)
    tally.check("alternating frames", bench.frames, [(model.LOW, model.TRIM_START)] * (attempts * settle))
    await conversions(bench, tally, "alternating", [0.6], from_model(converter, calibrated))

    # The last settle frame agrees with the one before: no restart
    bench = await reset(dut, tally, "last agrees reset", bench)
    failed = []
    watcher = rising(dut, "cal_fail", failed)
    calibrated, converter = await calibration(bench, tally, "last agrees", alternating(settle - 1))
    watcher.cancel()
    tally.check("last agrees search starts", bench.frames[settle + 1], (model.HIGH, model.TRIM_START))
    tally.check("last agrees cal_fail never raised", failed, [])

    # One alternation more: the first attempt ends, the second calibrates
    bench = await reset(dut, tally, "one more reset", bench)
    failed = []
    watcher = rising(dut, "cal_fail", failed)
    calibrated, converter = await calibration(bench, tally, "one more", alternating(settle))
    watcher.cancel()
    ended = frame_end(bench, settle - 1)
    restarted = len(bench.starts) > settle and bench.starts[settle] - ended == RESTART_GAP
    tally.check("one more restart hold", restarted, True)
    tally.check("one more cal_fail raised", failed[:1], [ended])
    tally.check("one more cal_fail", int(dut.cal_fail.value), 0)
    await conversions(bench, tally, "one more", [0.3, 0.9], from_model(converter, calibrated))
    tally.close()


# ------------------------------------------------------------------------------
# Glitch in the stored-count frame
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=20, timeout_unit="ms")
async def logic_store_glitch(dut):
    tally = await start(dut, "logic_store_glitch")
    converter = model.Converter(TYPICAL)
    unforced = model.calibrate(lambda kind, trim: converter.frame(kind, trim))
    last = len(unforced.frames) - 1

    # A trip at 236 ns is held as count 26 against a true count of 50
    glitch = 236e-9
    tally.check("glitch count", (model.count_frame(glitch).half + 1) // 2, 26)
    bench = await reset(dut, tally, "reset")
    failed = []
    watcher = rising(dut, "cal_fail", failed)
    override = lambda kind, trim, index: glitch if index == last else False
    calibrated, converter = await calibration(bench, tally, "glitch", override)
    watcher.cancel()

    # The attempt is abandoned at the frame's end and the next one stores the true count
    ended = frame_end(bench, last)
    tally.check("glitch cal_fail raised", failed[:1], [ended])
    restarted = len(bench.starts) > last + 1 and bench.starts[last + 1] - ended == RESTART_GAP
    tally.check("glitch restart hold", restarted, True)
    tally.check("glitch stored count", int(dut.stored_half.value), unforced.stored)
    tally.check("glitch cal_fail", int(dut.cal_fail.value), 0)
    ideal = transfer(converter, int(dut.trim.value))
    await conversions(bench, tally, "glitch", [0.3, 0.6, 0.9], from_model(converter, calibrated), ideal)
    tally.close()


# ------------------------------------------------------------------------------
# V015 frames reading count 0
# ------------------------------------------------------------------------------
@cocotb.test(timeout_time=40, timeout_unit="ms")
async def logic_v015_zero(dut):
    tally = await start(dut, "logic_v015_zero")
    converter = model.Converter(TYPICAL)
    unforced = model.calibrate(lambda kind, trim: converter.frame(kind, trim))
    attempts = model.RESTART_LIMIT + 1

    # Comparator high at arming in every V015 frame, as with the pedestal open
    bench = await reset(dut, tally, "reset")
    override = lambda kind, trim, index: -math.inf if kind == model.LOW else False
    calibrated, converter = await calibration(bench, tally, "every v015", override)
    tally.check("every v015 cal_fail", int(dut.cal_fail.value), 1)
    tally.check("every v015 frames", bench.frames, [(model.LOW, model.TRIM_START)] * attempts)
    holds = [bench.starts[index + 1] - frame_end(bench, index) for index in range(len(bench.starts) - 1)]
    tally.check("every v015 restart holds", holds, [RESTART_GAP] * (attempts - 1))
    await conversions(bench, tally, "every v015", [0.6], from_model(converter, calibrated))

    # Count 0 in one V015 frame of each step: the attempt ends there
    frames = unforced.frames
    search = frames.index((model.HIGH, model.TRIM_START)) - 1
    steps = (("settle", 0), ("search", search), ("bracket found", len(frames) - 5),
             ("bracket above", len(frames) - 3), ("store", len(frames) - 1))
    for label, lost in steps:
        tally.check(f"{label} frame is V015", frames[lost][0], model.LOW)
        bench = await reset(dut, tally, f"{label} reset", bench)
        failed = []
        watcher = rising(dut, "cal_fail", failed)
        override = lambda kind, trim, index, lost=lost: -math.inf if index == lost else False
        calibrated, converter = await calibration(bench, tally, f"{label} zero", override)
        watcher.cancel()
        ended = frame_end(bench, lost)
        tally.check(f"{label} zero cal_fail raised", failed[:1], [ended])
        restarted = len(bench.starts) > lost + 1 and bench.starts[lost + 1] - ended == RESTART_GAP
        tally.check(f"{label} zero restart hold", restarted, True)
        tally.check(f"{label} zero stored count", int(dut.stored_half.value), unforced.stored)
        tally.check(f"{label} zero cal_fail", int(dut.cal_fail.value), 0)
    tally.close()


# ------------------------------------------------------------------------------
# KICK
# ------------------------------------------------------------------------------
def changes(dut, signal, record):
    async def watch():
        while True:
            await ValueChange(getattr(dut, signal))
            record.append((get_sim_time(), str(getattr(dut, signal).value)))
    return cocotb.start_soon(watch())


def kicked(start):
    """KICK's edges for a wait that ends at the count-0 edge start of the attempt's first frame."""
    return [(start - RESTART_GAP, "1"), (start - KICK_LEAD, "0")]


async def cal_pulse(dut, raised, width=CAL_WIDTH):
    await at(raised)
    dut.cal.value = 1
    await Timer(width, "step")
    dut.cal.value = 0


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def logic_kick(dut):
    tally = await start(dut, "logic_kick")
    edges = []
    watcher = changes(dut, "kick", edges)

    # After reset, then after an attempt abandoned in its first frame
    bench = await reset(dut, tally, "reset")
    released = get_sim_time()
    tally.check("kick high through the reset", [value for _, value in edges if value != "1"], [])
    edges.clear()
    override = lambda kind, trim, index: None if index == 0 else False
    calibrated, converter = await calibration(bench, tally, "abandoned", override)
    first, second = bench.starts[0], bench.starts[1]
    tally.check("release kick edges", edges, kicked(first)[1:] + kicked(second))
    tally.check("release kick length", 201 * PERIOD < first - KICK_LEAD - released <= 202 * PERIOD, True)
    tally.check("abandon kick rise at the frame end", second - RESTART_GAP, bench.ends[0])
    tally.check("abandoned V015 frame ends after 300 periods", bench.ends[0] - first,
                (V015_PERIODS - model.RAMP_START) * PERIOD)

    # Low while converting
    edges.clear()
    await conversions(bench, tally, "converting", [0.3, 0.9], from_model(converter, calibrated))
    tally.check("converting kick edges", edges, [])

    # cal in a conversion
    edges.clear()
    bench.clear()
    raised = await count_zero(dut) + 400 * PERIOD + 3 * NS
    await cal_pulse(dut, raised)
    calibrated, converter = await calibration(bench, tally, "in conversion")
    tally.check("in conversion kick edges", edges, kicked(bench.starts[0]))
    rises = [time - raised for time, _ in edges[:1]]
    tally.check("in conversion kick rise after cal", [2 * PERIOD < rise <= 3 * PERIOD for rise in rises], [True])

    # cal again in the wait, after the kick has ended
    edges.clear()
    bench.clear()
    first = await count_zero(dut) + 400 * PERIOD + 3 * NS
    await cal_pulse(dut, first)
    second = first + (model.KICK_PERIODS + 100) * PERIOD
    await cal_pulse(dut, second)
    calibrated, converter = await calibration(bench, tally, "in the wait")
    waits = [(edges[0][0], "1"), (edges[0][0] + model.KICK_PERIODS * PERIOD, "0")] if edges else []
    tally.check("in the wait kick edges", edges, waits + kicked(bench.starts[0]))
    rises = [time - raised for (time, _), raised in zip(edges[::2], (first, second))]
    tally.check("in the wait kick rises after cal", [2 * PERIOD < rise <= 3 * PERIOD for rise in rises], [True, True])

    # rst_n during a conversion raises KICK at once and holds it
    edges.clear()
    asserted = await count_zero(dut) + 300 * PERIOD + 4 * NS
    await at(asserted)
    bench = await reset(dut, tally, "in conversion reset", bench)
    tally.check("in conversion reset kick edges", edges, [(asserted, "1")])
    watcher.cancel()
    tally.close()


# ------------------------------------------------------------------------------
# cal pulses of the shortest width
# ------------------------------------------------------------------------------
async def requested(bench, tally, label, raised):
    """Pulses cal at raised for the datasheet's shortest width and checks the calibration it starts."""
    dut = bench.dut
    await at(raised)
    bench.clear()
    valids = []
    watcher = rising(dut, "valid", valids)
    dut.cal.value = 1
    await Timer(CAL_WIDTH, "step")
    dut.cal.value = 0
    await Timer(4 * PERIOD, "step")
    tally.check(f"{label} cal_done cleared", int(dut.cal_done.value), 0)
    calibrated, converter = await calibration(bench, tally, label)
    watcher.cancel()
    tally.check(f"{label} valid while calibrating", valids, [])
    return calibrated, converter


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def logic_cal_pulse(dut):
    tally = await start(dut, "logic_cal_pulse")
    bench = await reset(dut, tally, "reset")
    calibrated, converter = await calibration(bench, tally, "typical")
    await conversions(bench, tally, "before", [0.45], from_model(converter, calibrated))
    before = (int(dut.code.value), int(dut.over.value), int(dut.under.value))

    # The pulse's one sampling edge starts period 1198 of a conversion of
    # 0.90 V, so the request meets the frame's end: no valid, and the result
    # of 0.45 V stays
    bench.inputs = [0.9]
    sampled = await count_zero(dut) + (model.FRAME_LAST - 1 - model.RAMP_START) * PERIOD
    calibrated, converter = await requested(bench, tally, "frame end", sampled - 3 * NS)
    results = (int(dut.code.value), int(dut.over.value), int(dut.under.value))
    tally.check("frame end results held", results, before)
    await conversions(bench, tally, "frame end", [0.45, 0.9], from_model(converter, calibrated))

    # One sampling edge at other phases of the pulse
    for phase in (5.0, 9.5):
        label = f"sampled {phase} ns after the rise"
        sampled = await count_zero(dut) + 500 * PERIOD
        calibrated, converter = await requested(bench, tally, label, sampled - round(phase * NS))
        await conversions(bench, tally, label, [0.3, 0.9], from_driven(bench, calibrated))
    tally.close()


# ------------------------------------------------------------------------------
# Second input range
# ------------------------------------------------------------------------------
# Rails in quarter-LSB steps over 3 LSB at 3.3 V, steps over the range, and
# both ends, in volts of the 3.3 V rail
RAIL_LSB   = TYPICAL.lsb / TYPICAL.rail_ratio
RAIL_SWEEP = ([3.3 + RAIL_LSB / 4 * step for step in range(12)] +
              [0.0, 0.3, 0.48, 0.5, 0.52, 0.6, 1.0, 1.5, 2.0, 2.5, 3.0, 3.48, 3.5, 3.52, 3.6, 4.0, 5.0])


def frame_edges(dut, record):
    """Watches the controls that mark a frame's events, as (time, name, value)."""
    async def watch(name):
        while True:
            await ValueChange(getattr(dut, name))
            record.append((get_sim_time(), name, str(getattr(dut, name).value)))
    names = ("rst_x", "sel_in", "sel_hv", "sel_hi", "sel_lo", "ped", "rst_ramp")
    return [cocotb.start_soon(watch(name)) for name in names]


# Gate of each frame kind
GATES = ((model.RAIL, "sel_hv"), (model.INPUT, "sel_in"), (model.HIGH, "sel_hi"), (model.LOW, "sel_lo"))


def frame_events(record):
    """Kind and event periods of every whole frame in record, each from its rst_x rise.

    The kind is that of the first of GATES to fall in the frame. SEL_LO
    falls at period 0 of every frame but a V015 frame, so it comes last.
    """
    rises = [time for time, name, value in record if name == "rst_x" and value == "1"]
    frames = []
    for start, stop in zip(rises, rises[1:]):
        inside = [(time, name, value) for time, name, value in record if start <= time < stop]

        def first(name, value):
            return next(((time - start) // PERIOD for time, signal, level in inside
                         if signal == name and level == value), None)
        kind, gate = next((kind, gate) for kind, gate in GATES if first(gate, "0") is not None)
        frames.append((kind, model.FrameTiming(release=first("rst_x", "0"), gate_close=first(gate, "0"),
                                               pedestal=first("ped", "1"), ramp_start=first("rst_ramp", "0"),
                                               last=(stop - start) // PERIOD - 1)))
    return frames


def specified_frames(tally, label, bench, record, released):
    """Holds a calibration from reset to the datasheet's frame timing and typical duration.

    The first frame follows the wait, with RST_X high, so the frames are
    read from the second on.
    """
    frames = frame_events(record)
    tally.check(f"{label} frame kinds", [kind for kind, _ in frames], [frame[0] for frame in bench.frames[1:]])
    for index, (kind, timing) in enumerate(frames, 1):
        tally.check(f"{label} frame {index} {kind} events", timing, model.frame_timing(kind))
        periods = V015_PERIODS if kind == model.LOW else FRAME_PERIODS
        tally.check(f"{label} frame {index} {kind} periods", timing.last + 1, periods)
    expected = SYNC + TYPICAL_CAL[bench.fine] * PERIOD
    duration = bench.finished - released
    tally.check(f"{label} duration {duration / PERIOD} periods from rst_n", expected - PERIOD < duration <= expected,
                True)


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def logic_rail(dut):
    tally = await start(dut, "logic_rail")

    # hv high from reset: calibration never takes the rail, the first conversion does
    dut.hv.value = 1
    bench = await reset(dut, tally, "reset")
    raised = []
    done = []
    watchers = [rising(dut, "sel_hv", raised), rising(dut, "cal_done", done)]
    calibrated, converter = await calibration(bench, tally, "hv high")
    tally.check("hv high sel_hv in calibration", [time for time in raised if time < done[0]], [])
    tally.check("hv high sel_hv with the first conversion", raised, done)
    for watcher in watchers:
        watcher.cancel()
    counted = len(bench.frames)
    await conversions(bench, tally, "hv high", [(model.RAIL, 3.3)], from_model(converter, calibrated))
    tally.check("hv high first conversion", bench.frames[counted:], [(model.RAIL, calibrated.trim)])

    # Rail sweep, with its ends
    ideal = transfer(converter, calibrated.trim)
    inputs = [(model.RAIL, volts) for volts in RAIL_SWEEP]
    results = await conversions(bench, tally, "rail", inputs, from_model(converter, calibrated), ideal)
    for (_, volts), got in zip(inputs, results):
        if volts > 3.5:
            tally.check(f"rail {volts:.6g} above 3.5 V", got, (1023, True, False))
        elif volts < 0.5:
            tally.check(f"rail {volts:.6g} below 0.5 V", got, (0, False, True))

    # VIN and VIN33 frames alternating, each frame's events from its own start
    record = []
    watchers = frame_edges(dut, record)
    inputs = [0.3, (model.RAIL, 2.0), 0.9, (model.RAIL, 3.3), (model.RAIL, 1.0), 0.6, 0.45, (model.RAIL, 0.6)]
    await conversions(bench, tally, "alternating", inputs, from_model(converter, calibrated), ideal)
    for watcher in watchers:
        watcher.cancel()
    frames = frame_events(record)
    for index, (kind, timing) in enumerate(frames):
        tally.check(f"alternating frame {index} {kind} events", timing, model.frame_timing(kind))
    kinds = [kind for kind, _ in frames]
    tally.check("alternating frames of each kind", min(kinds.count(model.RAIL), kinds.count(model.INPUT)) >= 3, True)

    # hv is read only at period 0, through its synchroniser
    dut.hv.value = 0
    first = len(bench.frames)
    start_vin = await count_zero(dut, 2)
    await at(start_vin + 500 * PERIOD)
    dut.hv.value = 1
    start_rail = await count_zero(dut)
    await at(start_rail + 500 * PERIOD)
    dut.hv.value = 0
    pulsed = await count_zero(dut)
    await at(pulsed + 500 * PERIOD)
    dut.hv.value = 1
    await Timer(3 * PERIOD, "step")
    dut.hv.value = 0
    early = await count_zero(dut)
    await at(early + WINDOW - 5 * HALF)
    dut.hv.value = 1
    late = await count_zero(dut)
    await at(late + WINDOW - 3 * HALF)
    dut.hv.value = 0
    held = await count_zero(dut)
    last = await count_zero(dut)
    vin_start = model.frame_timing(model.INPUT).ramp_start * PERIOD
    rail_start = model.frame_timing(model.RAIL).ramp_start * PERIOD
    tally.check("hv raised in a VIN frame, its length", start_rail - start_vin, WINDOW + rail_start)
    tally.check("hv lowered in a VIN33 frame, its length", pulsed - start_rail, WINDOW + vin_start)
    tally.check("hv pulse of 3 periods, no VIN33 frame", early - pulsed, WINDOW + vin_start)
    tally.check("hv raised 2.5 periods ahead, taken", late - early, WINDOW + rail_start)
    tally.check("hv lowered 1.5 periods ahead, not taken", held - late, WINDOW + rail_start)
    tally.check("hv lowered, next frame VIN", last - held, WINDOW + vin_start)
    await Timer(WINDOW + PERIOD, "step")
    tally.check("hv frame kinds", [kind for kind, _ in bench.frames[first + 1:first + 8]],
                [model.INPUT, model.RAIL, model.INPUT, model.INPUT, model.RAIL, model.RAIL, model.INPUT])
    tally.close()


# ------------------------------------------------------------------------------
# Fine search
# ------------------------------------------------------------------------------
def attempt_frames(frames):
    """Frames of an attempt after its settle frames: the search, the fine pairs and the store."""
    first_high = next(index for index, frame in enumerate(frames) if frame[0] == model.HIGH)
    return len(frames) - first_high + 1


@cocotb.test(timeout_time=40, timeout_unit="ms")
async def logic_fine(dut):
    tally = await start(dut, "logic_fine")

    # Typical, then a low and a high trim
    bench = None
    for c_ramp in (11.7e-12, 10.8e-12, 12.6e-12):
        label = f"fine {c_ramp * 1e12:.1f} pF"
        params = dataclasses.replace(TYPICAL, c_ramp=c_ramp)
        bench = await reset(dut, tally, f"{label} reset", bench, params=params, fine=True)
        released = get_sim_time()
        record = []
        watchers = frame_edges(dut, record)
        calibrated, converter = await calibration(bench, tally, label)
        for watcher in watchers:
            watcher.cancel()
        tally.check(f"{label} frames after settling", attempt_frames(bench.frames),
                    2 * 7 + 2 * 3 * model.FINE_PAIRS + 1)
        specified_frames(tally, label, bench, record, released)
        ideal = transfer(converter, calibrated.trim, calibrated.ftrim)
        inputs = [0.15, 0.3, 0.6, 0.9, 1.05, (model.RAIL, 0.5), (model.RAIL, 2.0), (model.RAIL, 3.3),
                  (model.RAIL, 3.5)]
        await conversions(bench, tally, label, inputs, from_model(converter, calibrated), ideal)

        # fine lowered and cal: the bracket search, with the fine legs off
        if c_ramp == TYPICAL.c_ramp:
            bench.fine = False
            dut.fine.value = 0
            bench.clear()
            moved = []
            watcher = changes(dut, "ftrim", moved)
            dut.cal.value = 1
            await Timer(5 * PERIOD, "step")
            dut.cal.value = 0
            calibrated, converter = await calibration(bench, tally, "fine lowered")
            watcher.cancel()
            tally.check("fine lowered ftrim changes", [value for _, value in moved], ["000"])
            tally.check("fine lowered ftrim", int(dut.ftrim.value), 0)
            await conversions(bench, tally, "fine lowered", [0.3, (model.RAIL, 3.3)],
                              from_model(converter, calibrated), transfer(converter, calibrated.trim))

    # Noise: no hang, no cal_fail, and the transcription's result with its own draws
    params = dataclasses.replace(TYPICAL, noise_ramp_v=0.3e-3)
    for seed in (2, 3, 4):
        label = f"fine noise seed {seed}"
        bench = await reset(dut, tally, f"{label} reset", bench, params=params, noise=True, seed=seed, fine=True)
        calibrated, converter = await calibration(bench, tally, label)
        tally.check(f"{label} cal_fail", int(dut.cal_fail.value), 0)
        await conversions(bench, tally, label, [0.3, 0.9], from_driven(bench, calibrated))
    tally.close()


# ------------------------------------------------------------------------------
# Fine search faults
# ------------------------------------------------------------------------------
def fine_start(frames):
    """Index of the first fine frame of the first attempt."""
    first_high = next(index for index, frame in enumerate(frames) if frame[0] == model.HIGH)
    return first_high - 1 + 2 * 7


def fine_time(frame, late_half=0):
    """The noiseless trip time of a (kind, trim, ftrim) frame, late_half half periods late."""
    kind, trim, ftrim = frame
    converter = model.Converter(TYPICAL)
    level = converter.level(kind)
    return float(converter.trip_times([level], trim, ftrim=ftrim)[0]) + late_half * model.HALF_PERIOD


def half_time(half):
    """A trip time that count_frame holds as half."""
    return (half - model.LATENCY_HALF - 0.5) * model.HALF_PERIOD


async def restarted_once(bench, tally, label, lost, override):
    """A fine calibration whose first attempt ends at frame lost, then calibrates."""
    dut = bench.dut
    failed = []
    watcher = rising(dut, "cal_fail", failed)
    await calibration(bench, tally, label, override)
    watcher.cancel()
    ended = frame_end(bench, lost)
    tally.check(f"{label} cal_fail raised", failed[:1], [ended])
    restarted = len(bench.starts) > lost + 1 and bench.starts[lost + 1] - ended == RESTART_GAP
    tally.check(f"{label} restart hold", restarted, True)
    tally.check(f"{label} cal_fail", int(dut.cal_fail.value), 0)


@cocotb.test(timeout_time=60, timeout_unit="ms")
async def logic_fine_faults(dut):
    tally = await start(dut, "logic_fine_faults")
    converter = model.Converter(TYPICAL)
    unforced = model.calibrate(lambda kind, trim, ftrim: converter.frame(kind, trim, ftrim=ftrim), fine=True)
    frames = unforced.frames
    first = fine_start(frames)
    pairs = model.FINE_PAIRS
    length = len(frames)
    tally.check("unforced first fine frame", frames[first], (model.LOW, unforced.trim, 4))

    # A missing frame in the fine pairs ends the attempt
    bench = None
    cases = (("v015 no trip", first + 2, None), ("v015 zero", first + 4 * pairs + 2, -math.inf),
             ("vref zero", first + 2 * pairs + 1, -math.inf), ("v015 at 5 us", first + 2 * pairs + 4, 5e-6))
    for label, lost, forced in cases:
        bench = await reset(dut, tally, f"{label} reset", bench, fine=True)
        override = lambda kind, trim, index, lost=lost, forced=forced: forced if index == lost else False
        await restarted_once(bench, tally, label, lost, override)

    # A glitch in the stored-count frame against the last fine pair's V015
    glitch = 236e-9
    bench = await reset(dut, tally, "store glitch reset", bench, fine=True)
    override = lambda kind, trim, index: glitch if index == length - 1 else False
    await restarted_once(bench, tally, "store glitch", length - 1, override)
    tally.check("store glitch stored count", int(dut.stored_half.value), unforced.stored)

    # A VREF frame with no trip keeps a bit that the counts clear
    cleared = [decision for decision in range(3) if not unforced.ftrim & (4 >> decision)]
    if tally.check("unforced clears a bit", len(cleared) > 0, True):
        bit = 4 >> cleared[0]
        vref = first + 2 * pairs * cleared[0] + 1
        bench = await reset(dut, tally, "vref no trip reset", bench, fine=True)
        override = lambda kind, trim, index: None if index == vref else False
        await calibration(bench, tally, "vref no trip", override, specified=False)
        tally.check("vref no trip frame", bench.frames[vref], (model.HIGH, unforced.trim, frames[vref][2]))
        tally.check("vref no trip bit kept", int(dut.ftrim.value) & bit, bit)

    # The bias: the first decision's sum at FINE_FLOOR clears bit 2, one above keeps it
    for total in (model.FINE_FLOOR, model.FINE_FLOOR + 1):
        label = f"fine sum {total}"
        low_half = converter.frame(model.LOW, unforced.trim, ftrim=4).half
        wanted = [low_half + model.SPAN + (total if pair == 0 else 0) for pair in range(pairs)]
        times = {first + 2 * pair + 1: half_time(half) for pair, half in enumerate(wanted)}
        tally.check(f"{label} counts", [model.count_frame(time, model.HIGH).half for time in times.values()], wanted)
        bench = await reset(dut, tally, f"{label} reset", bench, fine=True)
        override = lambda kind, trim, index, times=times: times.get(index, False)
        await calibration(bench, tally, label, override, specified=False)
        kept = total > -model.FINE_BIAS * pairs
        tally.check(f"{label} bit 2", bench.frames[first + 2 * pairs][2] & 4, 4 if kept else 0)

    # The last decision wide in every attempt: the last attempt stores with cal_fail.
    # A wide attempt ends without its stored-count frame.
    last_vref = {index for index in range(length - 1 - 2 * pairs, length - 1) if frames[index][0] == model.HIGH}
    late = 10
    wide_length = length - 1
    bench = await reset(dut, tally, "wide reset", bench, fine=True)
    failed = []
    watcher = rising(dut, "cal_fail", failed)
    override = lambda kind, trim, index: (fine_time(frames[index % wide_length], late)
                                          if index % wide_length in last_vref else False)
    calibrated, converter_wide = await calibration(bench, tally, "wide", override)
    watcher.cancel()
    attempts = model.RESTART_LIMIT + 1
    tally.check("wide frames", len(bench.frames), attempts * wide_length + 1)
    tally.check("wide cal_fail raised", failed[:1], [frame_end(bench, wide_length - 1)])
    holds = [bench.starts[wide_length * attempt] - frame_end(bench, wide_length * attempt - 1)
             for attempt in range(1, attempts)]
    tally.check("wide restart holds", holds, [RESTART_GAP] * (attempts - 1))
    tally.check("wide cal_fail", int(dut.cal_fail.value), 1)
    tally.check("wide stored-count frame", bench.frames[-1], (model.LOW, unforced.trim, frames[length - 2][2]))
    await conversions(bench, tally, "wide", [0.3, 0.9], from_model(converter_wide, calibrated))

    # Wide in the first attempt only: the second calibrates
    bench = await reset(dut, tally, "wide once reset", bench, fine=True)
    override = lambda kind, trim, index: fine_time(frames[index], late) if index in last_vref else False
    await restarted_once(bench, tally, "wide once", length - 2, override)
    tally.close()
