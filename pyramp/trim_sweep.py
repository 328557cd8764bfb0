# ------------------------------------------------------------------------------
# trim_sweep.py  code error over ramp slope and start phase
# ------------------------------------------------------------------------------
from dataclasses import replace

import numpy as np

from pyramp import model

LEVELS = (0.30, 0.60, 0.90)


def ideal_codes(params, levels=LEVELS):
    v015 = params.vref / 7
    return 1023 * (np.asarray(levels) - v015) / (6 * params.vref / 7)


def code_error(params, levels=LEVELS):
    """Worst code error of the levels after the model's own calibration with fine high, and its trim."""
    converter = model.Converter(params)
    calibration = model.calibrate(converter.frame, fine=True)
    if calibration.fail:
        return float("inf"), calibration.trim
    codes = model.codes_at(converter, calibration.trim, calibration.stored, np.array(levels),
                           ftrim=calibration.ftrim)
    return float(np.max(np.abs(codes - ideal_codes(params, levels)))), calibration.trim


def sweep(params, slopes=16, phases=10):
    """Errors with C_RAMP stepped across one trim step and the ramp start across one period.

    Returns a dict of (slope index, phase index) to (error, trim).
    """
    _, trim = code_error(params)
    step = 1 / (model.UNITS_BASE + trim)
    result = {}
    for slope in range(slopes):
        scale = 1 + step * slope / slopes
        for phase in range(phases):
            shifted = replace(params, c_ramp=params.c_ramp * scale,
                              t_release=params.t_release + model.PERIOD * phase / phases)
            result[(slope, phase)] = code_error(shifted)
    return result
