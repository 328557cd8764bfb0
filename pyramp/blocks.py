# ------------------------------------------------------------------------------
# blocks.py  model parameters from the block benches at one corner
# ------------------------------------------------------------------------------
from dataclasses import dataclass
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


@dataclass
class Top:
    """model_top figures by kind, each an array over TOP_LEVELS."""
    columns: dict
    figures: dict

    def at(self, kind, levels):
        indices = [TOP_LEVELS.index(level) for level in levels]
        return self.columns[kind][indices]


def ramp_sweeps(corner, folder):
    """Ramp current against RAMP voltage at trims 0, 72 and 127 from the ramp_dc bench."""
    run(corner, "benches/ramp_dc.sp", folder)
    volts = None
    amps = []
    for trim in ramp_dc.TRIMS:
        record = read_record(Path(folder) / f"ramp_dc_trim{trim}.txt")
        if len(record) != 2:
            raise SimulationError(f"ramp_dc trim {trim}: expected the sweep and one current")
        sweep, current = (np.array(column) for column in record.values())
        if volts is None:
            volts = sweep
        elif len(sweep) != len(volts) or np.max(np.abs(sweep - volts)) > 1e-6:
            raise SimulationError(f"ramp_dc trim {trim}: the sweep points differ between trims")
        amps.append(current)
    amps = np.array(amps)
    if np.any(amps <= 0):
        raise SimulationError("ramp_dc: a ramp current is not positive")
    return volts, amps


def read_top(values):
    """model_top figures, refused unless every level is there in the order of TOP_LEVELS."""
    names = [f"{kind}_{index}" for index in range(len(TOP_LEVELS)) for kind in KINDS]
    ramp_names = [f"ramp_at_{millivolts}" for millivolts in RAMP_MILLIVOLTS]
    need(values, *names, *ramp_names, "anchor_delay", "ramp_time_030_060", "v015", "vref_pin",
         "x_start_no_pedestal", source="model_top")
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
    volts, amps = ramp_sweeps(corner, folder / "ramp_dc")
    top = read_top(run(corner, "benches/model_top.sp", folder / "model_top"))
    return fit(top, volts, amps, f"ramp_dc and model_top at {corner.name}"), top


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

    return Parameters(vref=top.figures["vref_pin"], v015=v015, ramp_trims=ramp_dc.TRIMS, ramp_volts=volts,
                      ramp_amps=amps, c_ramp=float(c_ramp), g_s=float(g_s), g_p=float(g_p), g_c=g_c,
                      levels=tuple(levels), ramp_anchor=tuple(anchors), t_anchor=top.figures["anchor_delay"],
                      delay_values=tuple(top.at("delay", FIT_LEVELS)), e_x=float(e_x), source=source)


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
