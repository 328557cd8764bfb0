# ------------------------------------------------------------------------------
# blocks.py  model parameters from the block benches at one corner
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from pyramp import ramp_dc
from pyramp.measure import read_record
from pyramp.model import Parameters
from pyramp.spice import SimulationError, need, run

LEVELS = 5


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


def top_figures(corner, folder):
    values = run(corner, "benches/model_top.sp", folder)
    names = [f"{kind}_{index}" for index in range(LEVELS)
             for kind in ("level", "x_start", "ramp_start", "ramp_cross", "delay")]
    need(values, *names, "anchor_delay", "ramp_time_030_060", "v015", "vref_pin", "x_start_no_pedestal",
         source="model_top")
    return values


def line(levels, values):
    """Straight-line fit of values against the input level, evaluated at each level."""
    slope, intercept = np.polyfit(levels, values, 1)
    return slope, intercept, intercept + slope * levels


def parameters(corner, folder):
    """Parameters of the model at the corner of the header, from ramp_dc and model_top."""
    folder = Path(folder)
    volts, amps = ramp_sweeps(corner, folder / "ramp_dc")
    top = top_figures(corner, folder / "model_top")

    def column(kind):
        return np.array([top[f"{kind}_{index}"] for index in range(LEVELS)])

    levels = column("level")
    v015 = top["v015"]

    # RAMP at X's crossing of VB is a line in the input, because X holds the
    # same charge at every trip. Its slope is g_s / g_c.
    slope, intercept, _ = line(levels, column("ramp_cross"))

    # The ramp gain into X as the mean chord from the anchor to the crossing
    _, _, anchors = line(levels, column("ramp_start"))
    chords = -column("x_start") / (column("ramp_cross") - column("ramp_start"))
    g_c = float(np.mean(chords))
    g_s = slope * g_c
    if not (g_c > 0 and g_s > 0):
        raise SimulationError(f"model_top: gains g_c {g_c:.4g} and g_s {g_s:.4g}")

    # The pedestal's share from the frame without it, and the rest as e_x
    at_090 = float(np.interp(0.90, levels, column("x_start")))
    g_p = (top["x_start_no_pedestal"] - at_090) / v015
    e_x = -intercept * g_c - g_s * v015 + g_p * v015

    # C_RAMP from the time between 0.3 and 0.6 V at trim 72, the integral of C / I
    trim72 = amps[list(ramp_dc.TRIMS).index(72)]
    inside = (volts >= 0.3 - 1e-9) & (volts <= 0.6 + 1e-9)
    c_ramp = top["ramp_time_030_060"] / (0.3 * np.mean(1 / trim72[inside]))

    return Parameters(vref=top["vref_pin"], v015=v015, ramp_trims=ramp_dc.TRIMS, ramp_volts=volts,
                      ramp_amps=amps, c_ramp=float(c_ramp), g_s=float(g_s), g_p=float(g_p), g_c=g_c,
                      levels=tuple(levels), ramp_anchor=tuple(anchors), t_anchor=top["anchor_delay"],
                      delay_values=tuple(column("delay")), e_x=float(e_x),
                      source=f"ramp_dc and model_top at {corner.name}")
