# ------------------------------------------------------------------------------
# blocks.py  model parameters from the block benches at one corner
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from pyramp import ramp_dc
from pyramp.measure import read_record
from pyramp.model import PERIOD, Parameters, Ramp
from pyramp.spice import SimulationError, need, run

# model_top converts every level below at trim 72. The line of trip levels is
# fitted through FIT_LEVELS only, so that CHECK_LEVELS test it.
TOP_LEVELS   = (0.15, 0.30, 0.45, 0.60, 0.75, 0.90, 1.05)
FIT_LEVELS   = (0.15, 0.30, 0.60, 0.90, 1.05)
CHECK_LEVELS = (0.45, 0.75)
TOP_TRIM     = 72
KINDS        = ("level", "x_start", "ramp_start", "ramp_cross", "delay", "trip")

# RAMP's crossing times on the 1.05 V frame, all below its trip
RAMP_MILLIVOLTS = tuple(range(200, 901, 100))

# Short frames that give the anchor between the levels, the check levels left out
ANCHOR_MILLIVOLTS = (200, 250, 350, 400, 500, 550, 650, 700, 800, 850, 950, 1000)

# RAMP on the 0.30 V frame, and RAMP and X less VB on the 1.05 V frame, at
# these times after the ramp's release. Samples closer than SAMPLE_MARGIN to
# the frame's crossing of VB are left out, because the comparator kicks RAMP.
SAMPLE_NS      = tuple(range(200, 1000, 50)) + tuple(range(1000, 12001, 250))
SAMPLE_MARGIN  = 100e-9
SAMPLES_NEEDED = 10

# The rail divider's ratio is taken at 3.0 V against its pin, with its
# current at 3.6 V, and referred to a rail source of 100 Ohm, as the adc
# testbench drives VIN33
RAIL_RATIO       = 0.3
RAIL_LEVEL_VOLTS = 3.0
RAIL_TEST_VOLTS  = 3.6
RAIL_SOURCE_OHMS = 100


@dataclass
class Top:
    """model_top figures by kind, each an array over TOP_LEVELS."""
    columns: dict
    figures: dict

    def at(self, kind, levels):
        indices = [TOP_LEVELS.index(level) for level in levels]
        return self.columns[kind][indices]


def ramp_sweeps(corner, folder):
    """Ramp current against RAMP voltage at trims 0, 72 and 127 from the ramp_dc bench.

    Also returns the current that each fine leg adds at trim 72.
    """
    run(corner, "benches/ramp_dc.sp", folder)
    names = [f"trim{trim}" for trim in ramp_dc.TRIMS] + [f"fine{leg}" for leg in range(3)]
    volts = None
    sweeps = {}
    for name in names:
        record = read_record(Path(folder) / f"ramp_dc_{name}.txt")
        if len(record) != 2:
            raise SimulationError(f"ramp_dc {name}: expected the sweep and one current")
        sweep, current = (np.array(column) for column in record.values())
        if volts is None:
            volts = sweep
        elif len(sweep) != len(volts) or np.max(np.abs(sweep - volts)) > 1e-6:
            raise SimulationError(f"ramp_dc {name}: the sweep points differ between runs")
        sweeps[name] = current
    amps = np.array([sweeps[f"trim{trim}"] for trim in ramp_dc.TRIMS])
    if np.any(amps <= 0):
        raise SimulationError("ramp_dc: a ramp current is not positive")
    base = sweeps[f"trim{TOP_TRIM}"]
    fine = tuple(sweeps[f"fine{leg}"] - base for leg in range(3))
    if any(np.any(added <= 0) for added in fine):
        raise SimulationError("ramp_dc: a fine leg adds no current")
    return volts, amps, fine


def rail_ratio(corner, folder):
    """Tap of the rail divider against the rail source ahead of RAIL_SOURCE_OHMS, from rail_match."""
    values = run(corner, "benches/rail_match.sp", folder)
    error_mv, current_ua = need(values, "v33t_error_mv", "rail_current_ua", source="rail_match")
    divider = RAIL_TEST_VOLTS / (current_ua * 1e-6) - RAIL_SOURCE_OHMS
    return (RAIL_RATIO + error_mv * 1e-3 / RAIL_LEVEL_VOLTS) * divider / (divider + RAIL_SOURCE_OHMS)


def read_top(values):
    """model_top figures, refused unless every level is there in the order of TOP_LEVELS."""
    names = [f"{kind}_{index}" for index in range(len(TOP_LEVELS)) for kind in KINDS]
    ramp_names = [f"ramp_at_{millivolts}" for millivolts in RAMP_MILLIVOLTS]
    anchor_names = [f"anchor_{millivolts}" for millivolts in ANCHOR_MILLIVOLTS]
    sample_names = [f"{name}_{nanoseconds}" for name in ("ramp_030", "ramp_105", "x_105")
                    for nanoseconds in SAMPLE_NS]
    need(values, *names, *ramp_names, *anchor_names, *sample_names, "release", "anchor_delay",
         "ramp_time_030_060", "v015", "vref_pin", "x_start_no_pedestal", source="model_top")
    unread = [name for name in anchor_names + sample_names if not math.isfinite(values[name])]
    if unread:
        raise SimulationError(f"model_top: {unread[0]} is {values[unread[0]]}")
    columns = {kind: np.array([values[f"{kind}_{index}"] for index in range(len(TOP_LEVELS))])
               for kind in KINDS}
    if not np.allclose(columns["level"], TOP_LEVELS, atol=1e-9, rtol=0):
        raise SimulationError(f"model_top: levels {columns['level']}, not {TOP_LEVELS}")
    return Top(columns=columns, figures=values)


def line(levels, values):
    """Straight-line fit of values against the input level, evaluated at each level."""
    slope, intercept = np.polyfit(levels, values, 1)
    return slope, intercept, intercept + slope * np.asarray(levels)


def parameters(corner, folder):
    """Parameters of the model at the corner of the header, and the model_top figures."""
    folder = Path(folder)
    volts, amps, fine = ramp_sweeps(corner, folder / "ramp_dc")
    top = read_top(run(corner, "benches/model_top.sp", folder / "model_top"))
    ratio = rail_ratio(corner, folder / "rail_match")
    params = fit(top, volts, amps, f"ramp_dc, model_top and rail_match at {corner.name}")
    return replace(params, fine_amps=fine, rail_ratio=ratio), top


def fit(top, volts, amps, source=""):
    """Model parameters from the model_top figures of the fit levels and the ramp_dc sweeps."""
    levels = np.array(FIT_LEVELS)
    v015 = top.figures["v015"]

    # RAMP at X's crossing of VB is a line in the input, because X holds the
    # same charge at every trip. Its slope is g_s / g_c.
    slope, intercept, _ = line(levels, top.at("ramp_cross", FIT_LEVELS))

    # The ramp gain into X as the mean chord from the anchor to the crossing.
    # The anchors are kept as measured, not fitted, because V015 is still
    # recovering when the ramp is released, and the pull that it leaves on
    # RAMP through C_c bows with the input (about 0.09 mV at mid-scale, 1 ns).
    anchors = top.at("ramp_start", FIT_LEVELS)
    x_start = top.at("x_start", FIT_LEVELS)
    chords = -x_start / (top.at("ramp_cross", FIT_LEVELS) - anchors)
    g_c = float(np.mean(chords))
    g_s = slope * g_c
    if not (g_c > 0 and g_s > 0):
        raise SimulationError(f"model_top: gains g_c {g_c:.4g} and g_s {g_s:.4g}")

    # The pedestal's share from the frame without it, and the rest as e_x
    at_090 = float(np.interp(0.90, levels, x_start))
    g_p = (top.figures["x_start_no_pedestal"] - at_090) / v015
    e_x = -intercept * g_c - g_s * v015 + g_p * v015

    # C_RAMP from the time between 0.3 and 0.6 V at trim 72, the integral of C / I
    trim72 = amps[list(ramp_dc.TRIMS).index(TOP_TRIM)]
    inside = (volts >= 0.3 - 1e-9) & (volts <= 0.6 + 1e-9)
    c_ramp = top.figures["ramp_time_030_060"] / (0.3 * np.mean(1 / trim72[inside]))

    # Anchors of the fit levels and of the short frames between them
    anchor_levels = FIT_LEVELS + tuple(millivolts / 1000 for millivolts in ANCHOR_MILLIVOLTS)
    anchor_values = tuple(anchors) + tuple(top.figures[f"anchor_{millivolts}"] for millivolts in ANCHOR_MILLIVOLTS)
    order = np.argsort(anchor_levels)

    params = Parameters(vref=top.figures["vref_pin"], v015=v015, ramp_trims=ramp_dc.TRIMS, ramp_volts=volts,
                        ramp_amps=amps, c_ramp=float(c_ramp), g_s=float(g_s), g_p=float(g_p), g_c=g_c,
                        levels=tuple(levels), anchor_levels=tuple(np.array(anchor_levels)[order]),
                        ramp_anchor=tuple(np.array(anchor_values)[order]), t_anchor=top.figures["anchor_delay"],
                        delay_values=tuple(top.at("delay", FIT_LEVELS)), e_x=float(e_x), source=source)

    ramp = Ramp(params, TOP_TRIM)
    lost_times, lost_values = lost_time(top, ramp)
    x_depths, x_lag = lag_of_x(top, ramp, lost_times, lost_values)
    return replace(params, lost_times=tuple(lost_times), lost_values=tuple(lost_values),
                   x_depths=tuple(x_depths), x_lag=tuple(x_lag))


# ------------------------------------------------------------------------------
# Departures of the ramp from the integral of C / I
# ------------------------------------------------------------------------------
def samples(top, name, level):
    """Times after the release and values of one sampled frame, up to its crossing of VB."""
    seconds = np.array(SAMPLE_NS) * 1e-9
    values = np.array([top.figures[f"{name}_{nanoseconds}"] for nanoseconds in SAMPLE_NS])
    crossing = (top.at("trip", [level]) - top.at("delay", [level]))[0] - top.figures["release"]
    kept = seconds < crossing - SAMPLE_MARGIN
    if abs(seconds[0] - top.figures["anchor_delay"]) > 1e-12:
        raise SimulationError(f"model_top: the first {name} sample is not at the anchor")
    if np.count_nonzero(kept) < SAMPLES_NEEDED:
        raise SimulationError(f"model_top: {np.count_nonzero(kept)} {name} samples before the crossing, "
                              f"not {SAMPLES_NEEDED}")
    return seconds[kept], values[kept]


def time_lost(ramp, seconds, volts):
    """Time by which RAMP trails the integral of C / I from its first sample."""
    if np.any(np.diff(volts) <= 0):
        raise SimulationError("model_top: RAMP does not rise from one sample to the next")
    return seconds - seconds[0] - (ramp.time_at(volts) - ramp.time_at(volts[0]))


def lost_time(top, ramp):
    """Time lost after the release on the 0.30 V frame, whose X stays within 0.1 V of VB."""
    seconds, volts = samples(top, "ramp_030", 0.30)
    return seconds, time_lost(ramp, seconds, volts)


def lag_of_x(top, ramp, lost_times, lost_values):
    """RAMP volts lost to X's capacitance as X climbs to VB, against X's depth below VB.

    On the 1.05 V frame RAMP trails by the common lost time and by the charge
    that X takes on its way up. The depth at the last sample counts as no lag.
    """
    seconds, volts = samples(top, "ramp_105", 1.05)
    _, x_less_vb = samples(top, "x_105", 1.05)
    depths = -x_less_vb
    if np.any(np.diff(depths) >= 0):
        raise SimulationError("model_top: X does not rise towards VB from one sample to the next")
    extra = time_lost(ramp, seconds, volts) - np.interp(seconds, lost_times, lost_values)
    lag = (extra[-1] - extra) / np.interp(volts[0], ramp.volts, ramp.seconds_per_volt)
    return depths[::-1], lag[::-1]


# ------------------------------------------------------------------------------
# Checks of the fit
# ------------------------------------------------------------------------------
def fit_residual_lsb(top, params):
    """Largest departure of the five trip levels from the fitted line, in LSB of input."""
    levels = np.array(FIT_LEVELS)
    crossings = top.at("ramp_cross", FIT_LEVELS)
    slope, _, fitted = line(levels, crossings)
    return float(np.max(np.abs(crossings - fitted)) / (slope * params.lsb))


def ramp_shape_lsb(top, params):
    """Largest difference of RAMP's crossing times from the model's integral of C / I, in LSB.

    Both are taken from the 0.2 V crossing at trim 72, and one count period
    is one LSB.
    """
    volts = np.array(RAMP_MILLIVOLTS) / 1000
    measured = np.array([top.figures[f"ramp_at_{millivolts}"] for millivolts in RAMP_MILLIVOLTS])
    if np.any(np.diff(measured) <= 0):
        raise SimulationError("model_top: RAMP's crossing times do not rise with the level")
    modelled = Ramp(params, TOP_TRIM).time_at(volts)
    difference = (measured - measured[0]) - (modelled - modelled[0])
    return float(np.max(np.abs(difference)) / PERIOD)


def fractional_codes(times, low, high):
    """Codes of trip times on the line through the trip times of V015 (low) and VREF (high)."""
    if not high > low:
        raise SimulationError(f"the VREF trip at {high:.6g} s is not after the V015 trip at {low:.6g} s")
    return 1023 * (np.asarray(times, dtype=float) - low) / (high - low)
