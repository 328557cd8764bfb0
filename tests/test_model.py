# ------------------------------------------------------------------------------
# test_model.py  model frames, ramp and calibration on known answers
# ------------------------------------------------------------------------------
import math
from dataclasses import replace

import numpy as np
import pytest

from pyramp import model

DESIGN = model.Parameters.design(c_ramp=10e-12)


# ------------------------------------------------------------------------------
# Ramp and trip
# ------------------------------------------------------------------------------
def test_flat_ramp_time():
    # 1.0 uA at code 64 into 10 pF: 0.5 V in 5 us
    ramp = model.Ramp(DESIGN, 64)
    assert ramp.time_at(0.5) - ramp.time_at(0.0) == pytest.approx(5e-6, rel=1e-9)


def test_ramp_current_interpolated_by_units():
    amps = model.current_at_trim(DESIGN, 100)
    assert amps[0] == pytest.approx(1e-6 * 290 / 254, rel=1e-12)


def test_trip_level_carries_the_pedestal():
    # g_s = g_c and g_p = g_c / 4: V_sel - V015 plus V015 / 4
    converter = model.Converter(DESIGN)
    assert converter.trip_level(0.60) == pytest.approx(0.45 + 0.0375, rel=1e-9)


def test_higher_input_trips_later():
    converter = model.Converter(DESIGN)
    early, late = converter.trip_times([0.3, 0.9], 64)
    assert late - early == pytest.approx(0.6 * 10e-12 / 1e-6, rel=1e-6)


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------
def test_count_latency():
    # First sample at or after 102 ns is sample 21, judged as half count 25
    assert model.count_frame(102e-9) == model.Frame(half=25, zero=False, notrip=False)


def test_comparator_high_before_arming_reads_zero():
    assert model.count_frame(-math.inf) == model.Frame(half=0, zero=True, notrip=False)
    assert model.count_frame(60e-9).zero
    assert not model.count_frame(61e-9).zero


def test_late_trip_is_no_trip():
    assert model.count_frame(11.2e-6).notrip
    assert not model.count_frame(11.1e-6).notrip


def test_judge_codes_and_flags():
    frame = model.Frame(half=301, zero=False, notrip=False)
    result = model.judge(frame, 0, 100)
    assert (result.periods, result.code, result.over, result.under) == (151, 51, False, False)
    assert model.judge(frame, 0, 200).under
    assert model.judge(model.Frame(half=model.NO_TRIP, zero=False, notrip=True), 0, 100).over


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("c_ramp", [10.3e-12, 11.7e-12, 12.9e-12])
def test_calibration_keeps_the_closest_span(c_ramp):
    params = replace(DESIGN, c_ramp=c_ramp)
    converter = model.Converter(params)
    calibration = model.calibrate(converter.frame)

    def distance(trim):
        low, high = converter.frame(model.LOW, trim), converter.frame(model.HIGH, trim)
        return abs(high.half - low.half - model.SPAN)

    assert not calibration.fail
    assert distance(calibration.trim) == min(distance(trim) for trim in range(128))
    assert calibration.stored == (converter.frame(model.LOW, calibration.trim).half + 1) >> 1


def test_calibration_without_bias_fails():
    params = replace(DESIGN, ramp_amps=np.full_like(DESIGN.ramp_amps, 1e-12))
    calibration = model.calibrate(model.Converter(params).frame)
    assert calibration.done and calibration.fail
