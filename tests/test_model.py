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


def test_lost_time_delays_the_trip():
    # 2 ns lost by 1 us after the release. The 0.1725 V trip comes 0.6 us after
    # it without the loss, and s = 0.6 us + 2 ns (s - 0.2 us) / 0.8 us.
    params = replace(DESIGN, lost_times=(0.2e-6, 1e-6), lost_values=(0.0, 2e-9))
    plain = model.Converter(DESIGN).trip_times([0.1725, 0.9], 64)
    lossy = model.Converter(params).trip_times([0.1725, 0.9], 64)
    assert plain[0] - DESIGN.delay_values[0] - DESIGN.t_release == pytest.approx(0.6e-6, rel=1e-9)
    assert lossy - plain == pytest.approx([(0.6e-6 - 0.5e-9) / 0.9975 - 0.6e-6, 2e-9], rel=1e-6)


@pytest.mark.parametrize("trim, amps", [(64, 1e-6), (127, 317e-6 / 254)])
def test_x_lag_delays_the_trip_by_its_charge(trim, amps):
    # 1 mV of RAMP for X deeper than 0.1 V below VB and in proportion above,
    # through 10 pF. The 0.9 V input starts 0.3386 V below VB and the 0.15 V
    # input 0.0161 V.
    params = replace(DESIGN, x_depths=(0.0, 0.1, 1.0), x_lag=(0.0, 1e-3, 1e-3))
    plain = model.Converter(DESIGN).trip_times([0.15, 0.9], trim)
    lagged = model.Converter(params).trip_times([0.15, 0.9], trim)
    assert lagged - plain == pytest.approx(np.array([0.16125e-3, 1e-3]) * 10e-12 / amps, rel=1e-9)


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


def test_v015_window_ends_two_periods_before_its_last():
    # Sample 423 is the falling-edge sample of period 297, the window's last
    assert model.count_frame(2.115e-6, model.LOW) == model.Frame(half=427, zero=False, notrip=False)
    assert model.count_frame(2.116e-6, model.LOW).notrip
    assert model.count_frame(5e-6, model.LOW).notrip
    assert not model.count_frame(5e-6, model.HIGH).notrip
    assert not model.count_frame(5e-6).notrip


def test_judge_codes_and_flags():
    frame = model.Frame(half=301, zero=False, notrip=False)
    result = model.judge(frame, 0, 199)
    assert (result.store_half, result.code, result.over, result.under) == (300, 51, False, False)
    assert model.judge(frame, 0, 399).under
    assert model.judge(model.Frame(half=model.NO_TRIP, zero=False, notrip=True), 0, 199).over


@pytest.mark.parametrize("stored_half", [200, 201])
def test_code_rounds_the_half_count_difference(stored_half):
    # Half a count rounds up, for an even and an odd stored-count frame
    stored = model.judge(model.Frame(half=stored_half, zero=False, notrip=False), 0, model.EMPTY_STORE).store_half
    assert stored == stored_half - 1
    for half in range(stored_half - 4, stored_half + 2 * 1024 + 2):
        result = model.judge(model.Frame(half=half, zero=False, notrip=False), 0, stored)
        rounded = math.floor((half - stored_half) / 2 + 0.5)
        assert (result.code, result.over, result.under) == (min(max(rounded, 0), 1023), rounded >= 1024, rounded < 0)
    assert model.judge(model.Frame(half=0, zero=True, notrip=False), 0, stored).under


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
    assert calibration.stored == converter.frame(model.LOW, calibration.trim).half - 1
    assert calibration.stored == model.stored_count(converter, calibration.trim)


def v015_at(converter, time):
    """Frames of converter with every V015 trip at time."""
    def frame(kind, trim, ftrim=0):
        if kind == model.LOW:
            return model.count_frame(time, kind)
        return converter.frame(kind, trim, ftrim=ftrim)
    return frame


@pytest.mark.parametrize("time", [2.116e-6, 5e-6])
def test_v015_trip_after_the_window_abandons(time):
    calibration = model.calibrate(v015_at(model.Converter(DESIGN), time))
    assert calibration.done and calibration.fail
    assert calibration.frames == [(model.LOW, model.TRIM_START)] * (model.RESTART_LIMIT + 1)


def test_v015_trip_late_in_the_window_counts():
    # Two settle frames agree, so the search starts
    calibration = model.calibrate(v015_at(model.Converter(DESIGN), 2.115e-6))
    assert calibration.frames[:4] == [(model.LOW, model.TRIM_START)] * 3 + [(model.HIGH, model.TRIM_START)]


def test_calibration_periods():
    # 12 V015 and 9 VREF frames with the bracket, 16 and 13 with the fine search
    converter = model.Converter(replace(DESIGN, c_ramp=11.7e-12))
    assert model.frame_periods(model.calibrate(converter.frame).frames) == 12 * 300 + 9 * 1200
    assert model.frame_periods(model.calibrate(converter.frame, fine=True).frames) == 16 * 300 + 13 * 1200


@pytest.mark.parametrize("fine", [False, True])
def test_longest_calibration(fine):
    # The settle step agrees at its eighth frame and every stored-count frame
    # is 5 counts off, so each attempt runs whole
    length = model.SETTLE_FRAMES + 14 + (6 * model.FINE_PAIRS if fine else 4) + 1
    settle = [100, 104] * 3 + [100, 100]
    calls = []

    def frame(kind, trim, ftrim=0):
        index = len(calls) % length
        calls.append(index)
        if index < model.SETTLE_FRAMES:
            return model.Frame(half=settle[index], zero=False, notrip=False)
        if index == length - 1:
            return model.Frame(half=110, zero=False, notrip=False)
        if kind == model.LOW:
            return model.Frame(half=100, zero=False, notrip=False)
        return model.Frame(half=100 + model.SPAN + 4 * (71 - trim) + 2 - ftrim, zero=False, notrip=False)

    calibration = model.calibrate(frame, fine=fine)
    assert calibration.done and calibration.fail
    assert len(calibration.frames) == (model.RESTART_LIMIT + 1) * length
    periods = (model.RESTART_LIMIT + 1) * model.HOLD_PERIODS + model.frame_periods(calibration.frames)
    assert periods == model.longest_calibration(fine) == (105184 if fine else 81184)


def test_calibration_without_bias_fails():
    params = replace(DESIGN, ramp_amps=np.full_like(DESIGN.ramp_amps, 1e-12))
    calibration = model.calibrate(model.Converter(params).frame)
    assert calibration.done and calibration.fail


# ------------------------------------------------------------------------------
# Second input range and fine trim
# ------------------------------------------------------------------------------
def test_fine_legs_add_fractions_of_a_unit():
    amps = model.current_at_trim(DESIGN, 100, 5)
    assert amps[0] == pytest.approx(1e-6 * 290.625 / 254, rel=1e-12)


def test_fine_legs_above_the_last_swept_code():
    amps = model.current_at_trim(DESIGN, 127, 7)
    assert amps[0] == pytest.approx(1e-6 * 317.875 / 254, rel=1e-12)


def test_rail_frame_level_and_timing():
    assert model.Converter(DESIGN).level(model.RAIL, 3.3) == pytest.approx(0.99, rel=1e-12)
    rail = model.frame_timing(model.RAIL)
    assert (rail.release, rail.gate_close, rail.pedestal, rail.ramp_start, rail.last) == (300, 301, 302, 304, 1419)
    assert model.frame_timing(model.INPUT).last == model.FRAME_LAST


def test_v015_frame_is_short():
    low = model.frame_timing(model.LOW)
    assert (low.release, low.gate_close, low.pedestal, low.ramp_start, low.last) == (80, 81, 82, 84, 299)
    assert model.frame_timing(model.HIGH).last == 1199


def test_fine_search_keeps_the_nearest_code():
    # VREF is 4 half counts a trim code and 1 a fine code from SPAN, and
    # exactly on it at code 71 and fine code 2
    def frame(kind, trim, ftrim=0):
        if kind == model.LOW:
            return model.Frame(half=100, zero=False, notrip=False)
        return model.Frame(half=100 + model.SPAN + 4 * (71 - trim) + 2 - ftrim, zero=False, notrip=False)

    calibration = model.calibrate(frame, fine=True)
    assert (calibration.trim, calibration.ftrim, calibration.fail) == (71, 2, False)
    assert calibration.frames[-1] == (model.LOW, 71, 2)


@pytest.mark.parametrize("c_ramp", [10.3e-12, 11.7e-12, 12.9e-12])
def test_fine_calibration_ends_within_half_a_fine_step(c_ramp):
    # A noiseless search repeats each pair's rounding of up to one half count
    params = replace(DESIGN, c_ramp=c_ramp)
    converter = model.Converter(params)
    calibration = model.calibrate(converter.frame, fine=True)

    def span(ftrim):
        low, high = converter.trip_times([params.v015, params.vref], calibration.trim, ftrim=ftrim)
        return (high - low) / model.HALF_PERIOD

    lower = min(calibration.ftrim, 6)
    assert not calibration.fail
    assert len(calibration.frames) == 2 + 2 * 7 + 2 * 3 * model.FINE_PAIRS + 1
    assert abs(span(calibration.ftrim) - model.SPAN) <= (span(lower) - span(lower + 1)) / 2 + 1
