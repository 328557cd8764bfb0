# ------------------------------------------------------------------------------
# fine_pairs.py  span left by the calibration under transition noise
# ------------------------------------------------------------------------------
from dataclasses import replace

import numpy as np

from pyramp import model

PAIRS = (1, 2, 4, 8)
SEEDS = 100


def span_error(converter, calibration):
    """Span of the calibrated code less 1023 periods, in LSB, from noiseless trip times."""
    params = converter.params
    times = converter.trip_times([params.v015, params.vref], calibration.trim, ftrim=calibration.ftrim)
    return float((times[1] - times[0]) / model.PERIOD - 1023)


def study(params, noise_lsb, pairs=PAIRS, seeds=SEEDS):
    """Span errors after a calibration with fine high, for each number of pairs a fine decision.

    Each frame's trip level on RAMP draws noise of noise_lsb, referred from
    the input through g_s / g_c, from a generator with a fixed seed.
    Returns a dict of pairs to the array of absolute span errors over seeds.
    """
    noisy = replace(params, noise_ramp_v=noise_lsb * params.lsb * params.g_s / params.g_c)
    quiet = model.Converter(params)
    result = {}
    for count in pairs:
        errors = []
        for seed in range(1, seeds + 1):
            converter = model.Converter(noisy, noise=True, seed=seed)
            calibration = model.calibrate(converter.frame, fine=True, pairs=count)
            errors.append(abs(span_error(quiet, calibration)))
        result[count] = np.array(errors)
    return result
