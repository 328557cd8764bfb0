# ------------------------------------------------------------------------------
# adc_events.py  adc testbench frames against their analog trips
# ------------------------------------------------------------------------------
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pyramp import model
from pyramp.measure import MeasurementError, read_record
from pyramp.spice import figures

RECORD = "adc_events.txt"
COLUMNS = ("time", "v(comp)", "v(rst_x)", "v(rst_ramp)", "v(valid)", "v(done)", "v(over)", "v(under)", "code",
           "v(sel_hv)", "v(code_hv)", "v(hv)")

# ------------------------------------------------------------------------------
# Frame timing
# ------------------------------------------------------------------------------
FRAME         = (model.FRAME_LAST + 1) * model.PERIOD
X_AFTER       = model.X_RELEASE * model.PERIOD
FIRST_HALF    = 2 * model.ARM_COUNT

# The testbench prints output_lag_ns, the time from a clock edge to a control
# output's mid-supply crossing (d_cosim's output delay and half a bridge edge)
LAG_FIGURE    = "output_lag_ns"
GRID          = model.HALF_PERIOD

# Tolerances
TIMING        = 1e-9
ON_GRID       = 0.2e-9
VALID_WIDTH   = model.PERIOD

# A comparator edge is seen at the first analog time point past mid-supply, up
# to one step after the crossing read by interpolation, so a trip this close
# to a sample instant may be counted on either side of it.
AMBIGUITY     = 0.5e-9


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
@dataclass
class Waves:
    time: np.ndarray
    comp: np.ndarray
    rst_x: np.ndarray
    rst_ramp: np.ndarray
    valid: np.ndarray
    done: np.ndarray
    over: np.ndarray
    under: np.ndarray
    code: np.ndarray
    sel_hv: np.ndarray
    code_hv: np.ndarray
    hv: np.ndarray

    @property
    def level(self):
        return float(np.max(self.rst_x)) / 2


def read_waves(path):
    """The adc testbench's event record, refused unless every column is there and time rises."""
    record = read_record(path)
    missing = [name for name in COLUMNS if name not in record]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    arrays = [np.asarray(record[name], dtype=float) for name in COLUMNS]
    if len(arrays[0]) < 1000:
        raise MeasurementError(f"{path}: only {len(arrays[0])} time points")
    if np.any(np.diff(arrays[0]) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    waves = Waves(*arrays)
    if waves.level < 0.5:
        raise MeasurementError(f"{path}: RST_X never rises above {2 * waves.level:.3g} V")
    return waves


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
def crossings(time, values, level, rising=True):
    """Times at which values cross level, interpolated between time points."""
    above = values >= level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def between(times, start, stop):
    return times[(times > start) & (times <= stop)]


# ------------------------------------------------------------------------------
# Analog count
# ------------------------------------------------------------------------------
def analog_half(waves, count_zero, shift=0.0):
    """Half count that pyramp_ctrl takes for this frame from COMP as the analog side has it.

    Half count j is sampled at the count-0 edge plus (j - 4) half periods, and
    the first sample with COMP high is the trip, so the count is read off the
    same instants as the controller reads it.
    """
    halves = np.arange(FIRST_HALF, model.LAST_HALF + 1)
    instants = count_zero + (halves - model.LATENCY_HALF) * model.HALF_PERIOD + shift
    if instants[-1] > waves.time[-1]:
        raise MeasurementError(f"the record ends inside the frame released at {count_zero * 1e6:.3f} us")
    high = np.interp(instants, waves.time, waves.comp) > waves.level
    if not np.any(high):
        return model.Frame(half=model.NO_TRIP, zero=False, notrip=True)
    first = int(halves[np.argmax(high)])
    if first == FIRST_HALF:
        return model.Frame(half=0, zero=True, notrip=False)
    return model.Frame(half=first, zero=False, notrip=False)


def frame_choices(waves, count_zero):
    """Every count the controller may take, a trip within AMBIGUITY of a sample moving it by one."""
    frames = {}
    for shift in (-AMBIGUITY, 0.0, AMBIGUITY):
        frame = analog_half(waves, count_zero, shift)
        frames[(frame.half, frame.zero, frame.notrip)] = frame
    return list(frames.values())


def trip_time(comp_rises, count_zero):
    """Seconds from the count-0 edge to COMP's first rise inside the count window, or nan."""
    window = (model.LAST_HALF - model.LATENCY_HALF) * model.HALF_PERIOD
    rises = between(comp_rises, count_zero, count_zero + window)
    return float(rises[0] - count_zero) if len(rises) else math.nan


def sample_margin(trip):
    """Distance of a trip from the nearest sample instant, nan for no trip."""
    if math.isnan(trip):
        return math.nan
    return abs(trip - model.HALF_PERIOD * round(trip / model.HALF_PERIOD))


# ------------------------------------------------------------------------------
# Frames
# ------------------------------------------------------------------------------
@dataclass
class FrameCheck:
    start: float
    kind: str
    count_zero: float = math.nan
    trip: float = math.nan
    code: int = -1
    expected: tuple = ()
    faults: list = field(default_factory=list)

    def line(self):
        expected = "/".join(str(code) for code in self.expected) or "-"
        state = "; ".join(self.faults) if self.faults else "ok"
        return (f"frame at {self.start * 1e6:.4f} us, {self.kind}: trip {self.trip * 1e9:.3f} ns "
                f"({sample_margin(self.trip) * 1e9:.3f} ns from a sample), code {self.code}, "
                f"analog {expected}: {state}")


def release_of(ramp_falls, start, stop, lag, timing, check):
    """Count-0 edge of the frame from RST_RAMP's one fall inside it."""
    falls = between(ramp_falls, start, stop)
    if len(falls) != 1:
        check.faults.append(f"{len(falls)} ramp releases")
        return math.nan
    count_zero = float(falls[0]) - lag
    if abs(count_zero - (start - lag) - timing.ramp_start * model.PERIOD) > TIMING:
        check.faults.append(f"ramp released {(count_zero - start + lag) * 1e9:.3f} ns into the frame")
    elif abs(count_zero - GRID * round(count_zero / GRID)) > ON_GRID:
        check.faults.append(f"ramp released {count_zero * 1e9:.3f} ns, off the clock")
    return count_zero


def check_frames(waves, lag):
    """The stored-count frame and every whole conversion frame after calibration.

    Each frame must last its kind's length in the model's frame timing (300
    periods for the stored-count V015 frame, 1200 for VIN, 1420 for the
    rail). Each conversion frame must end in exactly one valid of one period
    that rises with the next frame, and give the code that the controller's
    transfer makes of COMP's trip against the stored-count frame's, both read
    in the analog domain. A frame samples
    the rail exactly when hv was high before it began, releases X and the
    ramp 220 periods later than a VIN frame, and flags its code with code_hv.
    """
    level = waves.level
    done = crossings(waves.time, waves.done, level)
    if not len(done):
        raise MeasurementError("calibration never ends (no cal_done)")
    starts = crossings(waves.time, waves.rst_x, level)
    valid_rises = crossings(waves.time, waves.valid, level)
    valid_falls = crossings(waves.time, waves.valid, level, rising=False)
    ramp_falls = crossings(waves.time, waves.rst_ramp, level, rising=False)
    x_falls = crossings(waves.time, waves.rst_x, level, rising=False)
    comp_rises = crossings(waves.time, waves.comp, level)
    t_done = float(done[0])

    # The stored-count frame is the one that ends as cal_done rises
    before = starts[starts < t_done - TIMING]
    after = starts[starts >= t_done - TIMING]
    if not len(before) or not len(after) or abs(after[0] - t_done) > TIMING:
        raise MeasurementError(f"no frame ends with cal_done at {t_done * 1e6:.4f} us")
    edges = [float(before[-1]), *after]
    checks = []
    stored_choices = []
    for index, (start, stop) in enumerate(zip(edges, edges[1:])):
        if stop + 2 * VALID_WIDTH > waves.time[-1]:
            break
        rail = float(np.interp(start + X_AFTER / 2, waves.time, waves.sel_hv)) > level
        requested = float(np.interp(start - X_AFTER, waves.time, waves.hv)) > level
        kind = "stored count" if index == 0 else "rail" if rail else "conversion"
        timing = model.frame_timing(model.LOW if index == 0 else model.RAIL if rail else model.INPUT)
        check = FrameCheck(start=start, kind=kind)
        checks.append(check)
        if index and rail != requested:
            check.faults.append("rail " + ("sampled without hv" if rail else "not sampled with hv"))
        if abs(stop - start - (timing.last + 1) * model.PERIOD) > TIMING:
            check.faults.append(f"lasted {(stop - start) / model.PERIOD:.3f} periods")
        releases = between(x_falls, start, stop)
        if len(releases) != 1 or abs(releases[0] - start - timing.release * model.PERIOD) > TIMING:
            check.faults.append(f"X not released once at period {timing.release}")
        check.count_zero = release_of(ramp_falls, start, stop, lag, timing, check)
        if math.isnan(check.count_zero):
            continue
        check.trip = trip_time(comp_rises, check.count_zero)
        choices = frame_choices(waves, check.count_zero)
        if index == 0:
            stored_choices = [frame.half - 1 for frame in choices if not (frame.notrip or frame.zero)]
            if not stored_choices:
                check.faults.append("no trip in the stored-count frame")
            continue

        # One valid of one period, rising with the next frame
        rises = between(valid_rises, start + VALID_WIDTH, stop + VALID_WIDTH)
        if len(rises) != 1:
            check.faults.append(f"{len(rises)} valid pulses")
            continue
        rise = float(rises[0])
        falls = between(valid_falls, rise, rise + FRAME)
        if abs(rise - stop) > TIMING:
            check.faults.append(f"valid {(rise - stop) * 1e9:.3f} ns from the frame's end")
        if not len(falls) or abs(falls[0] - rise - VALID_WIDTH) > TIMING:
            width = (falls[0] - rise) * 1e9 if len(falls) else math.inf
            check.faults.append(f"valid lasted {width:.3f} ns")

        # Code and flags at mid-pulse against the analog count
        middle = rise + VALID_WIDTH / 2
        check.code = int(round(float(np.interp(middle, waves.time, waves.code))))
        over = float(np.interp(middle, waves.time, waves.over)) > level
        under = float(np.interp(middle, waves.time, waves.under)) > level
        if (float(np.interp(middle, waves.time, waves.code_hv)) > level) != rail:
            check.faults.append("code_hv differs from the frame's input")
        results = {(result.code, result.over, result.under)
                   for frame in choices for stored in stored_choices
                   for result in [model.judge(frame, 0, stored)]}
        check.expected = tuple(sorted({code for code, _, _ in results}))
        if not stored_choices:
            check.faults.append("no analog stored count")
        elif (check.code, over, under) not in results:
            check.faults.append("code or flags differ from the analog count")
    return checks


# ------------------------------------------------------------------------------
# Post
# ------------------------------------------------------------------------------
def output_lag(log):
    """Seconds from a clock edge to a control's crossing, as the testbench prints it."""
    if not log.is_file():
        raise MeasurementError(f"{log}: no such log")
    values = figures(log.read_text(errors="replace"))
    if LAG_FIGURE not in values:
        raise MeasurementError(f"{log}: no figure {LAG_FIGURE}")
    lag = values[LAG_FIGURE] * 1e-9
    if not 0 < lag < model.PERIOD + GRID:
        raise MeasurementError(f"{log}: {LAG_FIGURE} = {values[LAG_FIGURE]} is outside 0 to 15 ns")
    return lag


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("adc_events: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        checks = check_frames(read_waves(Path(folder) / RECORD), output_lag(Path(folder) / "run.log"))
        conversions = sum(check.kind != "stored count" for check in checks)
        if conversions < 8:
            raise MeasurementError(f"only {conversions} whole conversion frames after calibration")
    except MeasurementError as error:
        print(f"adc_events: {error}", file=sys.stderr)
        return 1
    for check in checks:
        print(check.line())
    print(f"frames_checked = {len(checks)}")
    print(f"frame_errors = {sum(bool(check.faults) for check in checks)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
