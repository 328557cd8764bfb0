# ------------------------------------------------------------------------------
# model.py  behavioural model of the converter's frames and calibration
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field, replace

import numpy as np

# ------------------------------------------------------------------------------
# Controller constants, as in pyramp_ctrl
# ------------------------------------------------------------------------------
PERIOD        = 10e-9
HALF_PERIOD   = PERIOD / 2
X_RELEASE     = 80
GATE_CLOSE    = 81
PEDESTAL      = 82
RAMP_START    = 84
FRAME_LAST    = 1199
LOW_LAST      = 299
ARM_COUNT     = 8
RAIL_LEAD     = 220
NO_TRIP       = 2232
SPAN          = 2046
AGREE         = 2
TOLERANCE     = 8
HOLD_PERIODS  = 4096
KICK_PERIODS  = 200
SETTLE_FRAMES = 8
TRIM_START    = 64
RESTART_LIMIT = 3

# An empty store of 1116 periods, as a stored half count
EMPTY_STORE   = 2 * 1116 - 1

# Fine search: FINE_BIAS is in half counts a pair
FINE_PAIRS    = 2
FINE_BIAS     = 3 / 4


def fine_floor(pairs):
    """Sum of excesses, in half counts, at or below which a fine bit is dropped."""
    return -math.ceil(FINE_BIAS * pairs)


def fine_band(pairs):
    """Largest last fine sum, in half counts, that does not fail wide."""
    return TOLERANCE * pairs


FINE_FLOOR    = fine_floor(FINE_PAIRS)
FINE_BAND     = fine_band(FINE_PAIRS)

# Longest calibration: four attempts, each with its whole settle step,
# search, bracket pairs or fine pairs, and store frame
def frames_limit(pairs):
    return (RESTART_LIMIT + 1) * (SETTLE_FRAMES + 2 * 7 + max(4, 2 * 3 * pairs) + 1)


FRAMES_LIMIT  = frames_limit(FINE_PAIRS)


# The same in periods, each attempt with its wait and a stored-count frame
# that fails, with fine or with the bracket
def longest_calibration(fine, pairs=FINE_PAIRS):
    paired = 3 * pairs if fine else 2
    lows = SETTLE_FRAMES + 7 + paired + 1
    highs = 7 + paired
    return (RESTART_LIMIT + 1) * (HOLD_PERIODS + lows * (LOW_LAST + 1) + highs * (FRAME_LAST + 1))


# Each comparator sample passes two synchroniser stages and the retiming
# register, so a trip first seen in half-period sample m is judged as count m + 4.
# The frame's last two periods take no trip, so the last pair judged is count
# 1113, or 213 in a V015 frame.
LATENCY_HALF  = 4
LAST_HALF     = 2 * (FRAME_LAST - 2 - RAMP_START) + 1
LOW_LAST_HALF = 2 * (LOW_LAST - 2 - RAMP_START) + 1

UNITS_BASE    = 190
UNITS_DIODE   = 254

LOST_PASSES   = 4

LOW, HIGH, INPUT, RAIL = "V015", "VREF", "VIN", "VIN33"


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
@dataclass
class Parameters:
    """Block figures of one corner.

    ramp_volts and ramp_amps hold the ramp_dc sweep, the current into RAMP
    against the RAMP voltage at each code of ramp_trims. The ramp is followed
    from an anchor t_anchor after its release, once V015 has recovered from
    the charge of C_s (which pulls X and, through C_c, RAMP until then), with
    RAMP at the anchor given at the inputs of anchor_levels and the comparator
    delay at the inputs of levels.

    Two departures from the integral of C / I follow the anchor. The ramp
    runs slow for some microseconds after its release at every input, and
    lost_values is the time that it has lost by each time since release of
    lost_times. X's own capacitance rises as X goes below VB, so the ramp
    must also carry the extra charge that X takes as it climbs back, x_lag
    in volts of RAMP against X's depth below VB at the anchor (x_depths).

    fine_amps holds the current that each fine leg FTRIM0 to FTRIM2 adds at
    each point of ramp_volts, and fine_units, used without it, each leg as a
    fraction of a trim unit. rail_ratio is the divider from the rail source
    onto the VIN33 leg.
    """
    vref: float
    v015: float
    ramp_trims: tuple
    ramp_volts: np.ndarray
    ramp_amps: np.ndarray
    c_ramp: float
    g_s: float
    g_p: float
    g_c: float
    levels: tuple
    anchor_levels: tuple
    ramp_anchor: tuple
    delay_values: tuple
    t_anchor: float = 200e-9
    lost_times: tuple = (0.0,)
    lost_values: tuple = (0.0,)
    x_depths: tuple = (0.0,)
    x_lag: tuple = (0.0,)
    e_x: float = 0.0
    v_os: float = 0.0
    t_release: float = 0.1e-9
    noise_ramp_v: float = 0.0
    fine_units: tuple = (0.125, 0.25, 0.5)
    fine_amps: tuple = ()
    rail_ratio: float = 0.3
    source: str = ""

    def at_level(self, values, level):
        return np.interp(level, self.levels, values)

    def anchor_at(self, level):
        return np.interp(level, self.anchor_levels, self.ramp_anchor)

    def lost_at(self, since_release):
        return np.interp(since_release, self.lost_times, self.lost_values)

    def lag_at(self, depth):
        return np.interp(depth, self.x_depths, self.x_lag)

    @property
    def lsb(self):
        return (self.vref - self.v015) / 1023

    def fine_leg_units(self):
        """Each fine leg as a fraction of a trim unit.

        With fine_amps, the leg's added current over the sweep's mean unit
        between the first and last swept codes; without, fine_units.
        """
        if not self.fine_amps:
            return tuple(self.fine_units)
        amps = np.asarray(self.ramp_amps, dtype=float)
        unit = (amps[-1] - amps[0]) / (self.ramp_trims[-1] - self.ramp_trims[0])
        return tuple(float(np.mean(np.asarray(added, dtype=float) / unit)) for added in self.fine_amps)

    def fine_fraction(self, ftrim):
        """Trim units added by the fine legs at ftrim."""
        if not 0 <= ftrim <= 7:
            raise ValueError(f"ftrim {ftrim} is outside 0 to 7")
        return sum(units for bit, units in enumerate(self.fine_leg_units()) if ftrim >> bit & 1)

    @classmethod
    def design(cls, vref=1.05, c_ramp=11.3e-12):
        """The plan's design values: a flat ramp of 1.0 uA at code 64, gains of 0.43."""
        volts = np.linspace(0.0, 1.3, 131)
        trims = (0, 72, 127)
        amps = np.array([np.full_like(volts, 1e-6 * (UNITS_BASE + trim) / UNITS_DIODE) for trim in trims])
        levels = (0.15, 1.05)
        return cls(vref=vref, v015=vref / 7, ramp_trims=trims, ramp_volts=volts, ramp_amps=amps,
                   c_ramp=c_ramp, g_s=0.43, g_p=0.43 / 4, g_c=0.43, levels=levels, anchor_levels=levels,
                   ramp_anchor=(0.0, 0.0), delay_values=(45e-9, 45e-9), t_anchor=0.0,
                   source="design values")


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------
class Ramp:
    """V_RAMP(t) at one trim and fine trim, the integral of I(V_RAMP, trim) / C_RAMP."""

    def __init__(self, params, trim, ftrim=0):
        if not 0 <= trim <= 127:
            raise ValueError(f"trim {trim} is outside 0 to 127")
        volts = np.asarray(params.ramp_volts, dtype=float)
        amps = current_at_trim(params, trim, ftrim)
        if np.any(amps <= 0):
            raise ValueError(f"the ramp current at trim {trim}, ftrim {ftrim} is not positive everywhere")

        # Time to each voltage of the sweep, by the trapezoidal rule on C / I
        self.volts = volts
        self.seconds_per_volt = params.c_ramp / amps
        steps = np.diff(volts) * (self.seconds_per_volt[1:] + self.seconds_per_volt[:-1]) / 2
        self.times = np.concatenate(([0.0], np.cumsum(steps)))

    def time_at(self, level):
        """Seconds from the sweep's first voltage to level, past its ends at the end currents."""
        level = np.asarray(level, dtype=float)
        inside = np.interp(level, self.volts, self.times)
        above = self.times[-1] + (level - self.volts[-1]) * self.seconds_per_volt[-1]
        below = (level - self.volts[0]) * self.seconds_per_volt[0]
        return np.where(level > self.volts[-1], above, np.where(level < self.volts[0], below, inside))


def current_at_trim(params, trim, ftrim=0):
    """I(V) at a trim code, interpolated between the swept codes by the unit count 190 + trim.

    The fine legs add their own swept currents (fine_amps), or without them
    their fractions of a unit (fine_units). Above the last swept code the
    current follows the line through the last two, for less than a unit.
    """
    trims = list(params.ramp_trims)
    amps = np.asarray(params.ramp_amps, dtype=float)
    if params.fine_amps:
        if not 0 <= ftrim <= 7:
            raise ValueError(f"ftrim {ftrim} is outside 0 to 7")
        added = sum(np.asarray(params.fine_amps[bit], dtype=float) for bit in range(3) if ftrim >> bit & 1)
        return current_at_trim(replace(params, fine_amps=()), trim) + added
    units = trim + params.fine_fraction(ftrim)
    if units in trims:
        return amps[trims.index(units)]
    if not trims[0] <= units < trims[-1] + 1:
        raise ValueError(f"trim {trim}, ftrim {ftrim} is outside the swept codes {trims}")
    upper = next((index for index, code in enumerate(trims) if code > units), len(trims) - 1)
    lower = upper - 1
    share = (units - trims[lower]) / (trims[upper] - trims[lower])
    return amps[lower] + share * (amps[upper] - amps[lower])


# ------------------------------------------------------------------------------
# One frame
# ------------------------------------------------------------------------------
@dataclass
class Frame:
    half: int
    zero: bool
    notrip: bool


class Converter:
    """Frames of the model as pyramp_ctrl counts them.

    Noise is one Gaussian draw a frame of the trip level on RAMP, with the
    sigma estimated from .noise, from a generator with a fixed seed.
    """

    def __init__(self, params, noise=False, seed=1):
        self.params = params
        self.noise = noise
        self.random = np.random.default_rng(seed)
        self.ramps = {}

    def ramp(self, trim, ftrim=0):
        if (trim, ftrim) not in self.ramps:
            self.ramps[trim, ftrim] = Ramp(self.params, trim, ftrim)
        return self.ramps[trim, ftrim]

    def level(self, kind, vin=None):
        """Level sampled in a frame of kind, with vin the input, or the rail in a VIN33 frame."""
        if kind == LOW:
            return self.params.v015
        if kind == HIGH:
            return self.params.vref
        if kind == RAIL:
            return self.params.rail_ratio * vin
        return vin

    def trip_level(self, level):
        """RAMP voltage at which X crosses VB plus the comparator offset."""
        p = self.params
        return (p.g_s * (level - p.v015) + p.g_p * p.v015 - p.e_x + p.v_os) / p.g_c

    def trip_times(self, levels, trim, draws=None, ftrim=0):
        """Seconds from the count-0 clock edge to the comparator output rising."""
        p = self.params
        levels = np.atleast_1d(np.asarray(levels, dtype=float))
        targets = np.array([self.trip_level(level) for level in levels])
        if draws is not None:
            targets = targets + np.asarray(draws, dtype=float)
        anchors = p.anchor_at(levels)
        ramp = self.ramp(trim, ftrim)

        # X's extra charge, carried as a start below the anchor
        starts = anchors - p.lag_at(p.g_c * (targets - anchors))

        # The lost time is a function of the time since release, which it
        # moves by less than 1%, so a few passes settle it
        lossless = p.t_anchor + ramp.time_at(targets) - ramp.time_at(starts)
        since_release = lossless
        for _ in range(LOST_PASSES):
            since_release = lossless + p.lost_at(since_release)
        times = p.t_release + since_release + p.at_level(p.delay_values, levels)

        # A trip level at or below the anchor means X is above VB from the start
        return np.where(targets <= anchors, -math.inf, times)

    def draw(self):
        if not self.noise:
            return 0.0
        return float(self.random.normal(0.0, self.params.noise_ramp_v))

    def frame(self, kind, trim, vin=None, ftrim=0):
        level = self.level(kind, vin)
        time = float(self.trip_times([level], trim, draws=[self.draw()], ftrim=ftrim)[0])
        return count_frame(time, kind)


def last_half(kind):
    """Last half count that a frame of kind takes as a trip."""
    return LOW_LAST_HALF if kind == LOW else LAST_HALF


def count_frame(time, kind=INPUT):
    """Half-period count that pyramp_ctrl holds for a comparator rising at time after count 0.

    A V015 frame ends at LOW_LAST, so a later trip in it reads as no trip.
    """
    first_sample = ARM_COUNT * 2 - LATENCY_HALF
    if time == -math.inf:
        sample = 0
    else:
        sample = math.ceil(time / HALF_PERIOD - 1e-9)
    if sample <= first_sample:
        return Frame(half=0, zero=True, notrip=False)
    half = sample + LATENCY_HALF
    if half > last_half(kind):
        return Frame(half=NO_TRIP, zero=False, notrip=True)
    return Frame(half=half, zero=False, notrip=False)


@dataclass(frozen=True)
class FrameTiming:
    release: int
    gate_close: int
    pedestal: int
    ramp_start: int
    last: int


def frame_timing(kind):
    """Periods of a frame's events from its period 0.

    A VIN33 frame samples RAIL_LEAD periods longer and every later event
    moves with it, so count_frame holds for it as for a VIN frame. A V015
    frame ends at LOW_LAST.
    """
    lead = RAIL_LEAD if kind == RAIL else 0
    last = LOW_LAST if kind == LOW else FRAME_LAST + lead
    return FrameTiming(release=X_RELEASE + lead, gate_close=GATE_CLOSE + lead, pedestal=PEDESTAL + lead,
                       ramp_start=RAMP_START + lead, last=last)


def frame_periods(frames):
    """Periods of a list of frames, each given by its kind first as in Calibration.frames."""
    return sum(frame_timing(frame[0]).last + 1 for frame in frames)


# ------------------------------------------------------------------------------
# Judge, as pyramp_ctrl's judge function
# ------------------------------------------------------------------------------
@dataclass
class Result:
    notrip: bool
    zero: bool
    missing: bool
    half: int
    spanned: int
    excess: int
    distance: int
    above: bool
    agree: bool
    in_band: bool
    store_half: int
    code: int
    over: bool
    under: bool


def judge(frame, target, stored):
    """Figures of one frame against target and stored, both in half counts.

    stored is the stored half count, the stored-count frame's half count
    less one (store_half), so that the code is the difference of the half
    counts rounded half up, (half - stored) >> 1.
    """
    half = NO_TRIP if frame.notrip else frame.half
    offset = half - target
    difference = (half - stored) >> 1
    under = difference < 0 or frame.zero
    over = (difference >= 1024) or frame.notrip
    code = 1023 if over else 0 if under else difference
    distance = abs(offset)
    return Result(notrip=frame.notrip, zero=frame.zero, missing=frame.notrip or frame.zero, half=half,
                  spanned=half + SPAN, excess=offset, distance=distance,
                  above=offset > 0, agree=distance <= AGREE, in_band=distance <= TOLERANCE,
                  store_half=half - 1, code=code, over=over, under=under)


# ------------------------------------------------------------------------------
# Calibration, a transcription of pyramp_ctrl's sequence
# ------------------------------------------------------------------------------
@dataclass
class Calibration:
    """Result of a calibration. stored is the stored half count, as in judge."""
    trim: int
    stored: int
    done: bool
    fail: bool
    frames: list = field(default_factory=list)
    ftrim: int = 0


class CalibrationStuck(Exception):
    pass


def calibrate(frame, fine=False, pairs=FINE_PAIRS):
    """Trim search of pyramp_ctrl. frame(kind, trim) returns a Frame.

    With fine, the fine search follows the coarse one and frame is called
    as frame(kind, trim, ftrim=ftrim). Returns the final trim and fine trim,
    the stored half count and the flags, with the list of frames in the
    order in which they were converted: (kind, trim), or (kind, trim, ftrim)
    with fine.
    """
    frames = []
    limit = frames_limit(pairs)

    def convert(kind, trim, ftrim=0):
        if len(frames) >= limit:
            raise CalibrationStuck(f"no result after {limit} frames")
        if fine:
            frames.append((kind, trim, ftrim))
            return frame(kind, trim, ftrim=ftrim)
        frames.append((kind, trim))
        return frame(kind, trim)

    restarts = 0
    while True:
        stored = EMPTY_STORE
        outcome = _attempt(convert, stored, fine, pairs)
        if outcome[0] == "abandon":
            _, trim, ftrim = outcome
        else:
            _, trim, ftrim, wide, low_half = outcome
            if not wide or restarts == RESTART_LIMIT:
                # V015 at the kept code, held to the bracket frame or the last fine pair
                result = judge(convert(LOW, trim, ftrim), low_half, stored)
                if not result.missing and result.agree:
                    return Calibration(trim=trim, ftrim=ftrim, stored=result.store_half, done=True, fail=wide,
                                       frames=frames)
        if restarts == RESTART_LIMIT:
            return Calibration(trim=trim, ftrim=ftrim, stored=stored, done=True, fail=True, frames=frames)
        restarts += 1


def _attempt(convert, stored, fine, pairs=FINE_PAIRS):
    """One attempt from the settle frames to the bracket choice or the last fine bit.

    Returns ("abandon", trim, ftrim), or ("bracketed", trim, ftrim, wide,
    half) with the V015 half count that the stored-count frame must agree with.
    """
    trim = TRIM_START

    # V015 until two counts agree, SETTLE_FRAMES at most
    target = 0
    for settles in range(SETTLE_FRAMES):
        result = judge(convert(LOW, trim), target, stored)
        if result.missing:
            return ("abandon", trim, 0)
        if settles and result.agree:
            break
        target = result.half
    else:
        return ("abandon", trim, 0)

    # One bit a V015 and VREF pair, from bit 6 down
    base = 0
    for bit in range(6, -1, -1):
        result = judge(convert(LOW, trim), target, stored)
        if result.missing:
            return ("abandon", trim, 0)
        target = result.spanned
        result = judge(convert(HIGH, trim), target, stored)
        code = trim if (result.notrip or result.above) else base
        if bit == 0:
            trim = code
        else:
            base = code
            trim = code | (1 << (bit - 1))

    if fine:
        return _fine_search(convert, trim, stored, pairs)

    # The found code and the code above it
    result = judge(convert(LOW, trim), target, stored)
    if result.missing:
        return ("abandon", trim, 0)
    low_found = result.half
    target = result.spanned
    result = judge(convert(HIGH, trim), target, stored)
    best = result.distance
    first_in_band = result.in_band
    if trim == 127:
        return ("bracketed", trim, 0, not result.in_band, low_found)
    trim += 1
    result = judge(convert(LOW, trim), target, stored)
    if result.missing:
        return ("abandon", trim, 0)
    low_above = result.half
    target = result.spanned
    result = judge(convert(HIGH, trim), target, stored)
    wide = not (first_in_band or result.in_band)
    if result.distance < best:
        return ("bracketed", trim, 0, wide, low_above)
    return ("bracketed", trim - 1, 0, wide, low_found)


def _fine_search(convert, trim, stored, pairs=FINE_PAIRS):
    """Fine bits from ftrim[2] down, each on pairs V015 and VREF pairs at the tried code.

    The excess of each VREF count over its V015 count plus SPAN is summed,
    and the bit is kept when the sum is above FINE_FLOOR (FINE_BIAS a pair)
    or a VREF frame had no trip. The last decision's sum must lie within
    FINE_BAND (TOLERANCE a pair). pairs other than FINE_PAIRS serve the
    model's study of the averaging, not the controller.
    """
    base = 0
    for bit in (2, 1, 0):
        ftrim = base | (1 << bit)
        total = 0
        opened = False
        for _ in range(pairs):
            result = judge(convert(LOW, trim, ftrim), 0, stored)
            if result.missing:
                return ("abandon", trim, ftrim)
            low_half = result.half
            result = judge(convert(HIGH, trim, ftrim), result.spanned, stored)
            if result.zero:
                return ("abandon", trim, ftrim)
            total += result.excess
            opened = opened or result.notrip
        if opened or total > fine_floor(pairs):
            base = ftrim
    return ("bracketed", trim, base, abs(total) > fine_band(pairs), low_half)


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------
def convert_input(converter, calibration, vin, kind=INPUT):
    """Code, over and under of one input frame, or of a VIN33 frame of rail vin, after calibration."""
    result = judge(converter.frame(kind, calibration.trim, vin, ftrim=calibration.ftrim), 0, calibration.stored)
    return result.code, result.over, result.under


def codes_at(converter, trim, stored, levels, ftrim=0):
    """Noiseless codes of many inputs at one trim, fine trim and stored half count."""
    times = converter.trip_times(levels, trim, ftrim=ftrim)
    return np.array([judge(count_frame(time, INPUT), 0, stored).code for time in times])


def stored_count(converter, trim, ftrim=0):
    """Stored half count of a calibration ending at trim: the V015 half count less one."""
    frame = converter.frame(LOW, trim, ftrim=ftrim)
    if frame.notrip:
        raise ValueError(f"V015 does not trip at trim {trim}, ftrim {ftrim}")
    return frame.half - 1
