# ------------------------------------------------------------------------------
# test_blocks.py  model fit and its checks on a made-up analog top
# ------------------------------------------------------------------------------
from dataclasses import replace

import numpy as np
import pytest

from pyramp import bench_agree, blocks, model
from pyramp.spice import SimulationError

# Unequal gains, so that a swap of g_s and g_c shows
DESIGN = model.Parameters.design(c_ramp=11.3e-12)
TRUTH = replace(DESIGN, g_s=0.45, g_c=0.40, g_p=0.11, levels=blocks.FIT_LEVELS, anchor_levels=blocks.FIT_LEVELS,
                ramp_anchor=tuple(0.0176 - 0.02 * (np.array(blocks.FIT_LEVELS) - 0.15)),
                t_anchor=200e-9, delay_values=(45e-9,) * len(blocks.FIT_LEVELS))
RELEASE = 840e-9

# A converter whose ramp loses 3 ns by 0.7 us and 4 ns by 1.5 us after its
# release, and whose X takes 4 mV of RAMP for every volt that it starts more
# than 0.1 V below VB. The 0.30 V frame starts 0.078 V below VB, so it sees no lag.
BOWED = replace(TRUTH, lost_times=(200e-9, 700e-9, 1500e-9), lost_values=(0.0, 3e-9, 4e-9),
                x_depths=(0.0, 0.10, 1.0), x_lag=(0.0, 0.0, 3.6e-3))


def ramp_path(params, level, seconds):
    """RAMP at each time after the release on a frame of the model with params."""
    converter = model.Converter(params)
    target = converter.trip_level(level)
    anchor = float(params.anchor_at(level))
    volts_per_second = 1 / model.Ramp(params, blocks.TOP_TRIM).seconds_per_volt[0]
    lag_at_anchor = params.lag_at(params.g_c * (target - anchor))
    lossless = seconds - params.lost_at(seconds) - params.t_anchor
    volts = anchor + lossless * volts_per_second
    for _ in range(20):
        volts = anchor - lag_at_anchor + params.lag_at(params.g_c * (target - volts)) + lossless * volts_per_second
    return volts, params.g_c * (volts - target)


def top_figures(params=TRUTH):
    """model_top's figures of a converter that is exactly the model with params."""
    converter = model.Converter(params)
    figures = {"release": RELEASE, "anchor_delay": params.t_anchor, "v015": params.v015, "vref_pin": params.vref}
    trips = converter.trip_times(blocks.TOP_LEVELS, blocks.TOP_TRIM) + RELEASE
    for index, level in enumerate(blocks.TOP_LEVELS):
        cross = converter.trip_level(level)
        start = float(params.anchor_at(level))
        figures.update({f"level_{index}": level, f"ramp_cross_{index}": cross, f"ramp_start_{index}": start,
                        f"x_start_{index}": -params.g_c * (cross - start), f"delay_{index}": 45e-9,
                        f"trip_{index}": trips[index]})
    figures["x_start_no_pedestal"] = figures["x_start_5"] + params.g_p * params.v015
    for millivolts in blocks.ANCHOR_MILLIVOLTS:
        figures[f"anchor_{millivolts}"] = float(params.anchor_at(millivolts / 1000))

    ramp = model.Ramp(params, blocks.TOP_TRIM)
    figures["ramp_time_030_060"] = float(ramp.time_at(0.6) - ramp.time_at(0.3))
    for millivolts in blocks.RAMP_MILLIVOLTS:
        figures[f"ramp_at_{millivolts}"] = 3e-6 + float(ramp.time_at(millivolts / 1000))

    seconds = np.array(blocks.SAMPLE_NS) * 1e-9
    low, _ = ramp_path(params, 0.30, seconds)
    high, x_less_vb = ramp_path(params, 1.05, seconds)
    for nanoseconds, low_volts, high_volts, x_volts in zip(blocks.SAMPLE_NS, low, high, x_less_vb):
        figures.update({f"ramp_030_{nanoseconds}": low_volts, f"ramp_105_{nanoseconds}": high_volts,
                        f"x_105_{nanoseconds}": x_volts})
    return figures


def fitted(figures):
    top = blocks.read_top(figures)
    return blocks.fit(top, TRUTH.ramp_volts, TRUTH.ramp_amps), top


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def test_fit_recovers_the_gains():
    params, _ = fitted(top_figures())
    assert params.g_s == pytest.approx(0.45, rel=1e-6)
    assert params.g_c == pytest.approx(0.40, rel=1e-6)
    assert params.g_p == pytest.approx(0.11, rel=1e-6)
    assert params.e_x == pytest.approx(0.0, abs=1e-9)
    assert params.c_ramp == pytest.approx(11.3e-12, rel=1e-6)
    assert len(params.anchor_levels) == len(blocks.FIT_LEVELS) + len(blocks.ANCHOR_MILLIVOLTS)
    assert params.ramp_anchor == pytest.approx(TRUTH.anchor_at(params.anchor_levels), abs=1e-12)
    assert params.lost_values == pytest.approx(np.zeros(len(params.lost_values)), abs=1e-15)
    assert params.x_lag == pytest.approx(np.zeros(len(params.x_lag)), abs=1e-12)


def test_anchors_between_the_levels():
    # A bump at 0.70 V moves the anchor there, half of it at 0.675 and 0.75 V, and none at 0.80 V
    figures = top_figures()
    figures["anchor_700"] += 1e-3
    params, _ = fitted(figures)
    moved = params.anchor_at(np.array([0.70, 0.675, 0.75, 0.80])) - TRUTH.anchor_at(np.array([0.70, 0.675, 0.75, 0.80]))
    assert moved == pytest.approx([1e-3, 0.5e-3, 0.5e-3, 0.0], abs=1e-12)


# ------------------------------------------------------------------------------
# Lost time after the release and X's lag
# ------------------------------------------------------------------------------
def test_fit_recovers_the_lost_time_and_the_lag():
    params, _ = fitted(top_figures(BOWED))
    assert params.lost_at(np.array([450e-9, 700e-9, 1100e-9, 5e-6])) == pytest.approx(
        [1.5e-9, 3e-9, 3.5e-9, 4e-9], abs=1e-14)
    assert params.lag_at(np.array([0.05, 0.20, 0.40])) == pytest.approx([0.0, 0.4e-3, 1.2e-3], abs=2e-8)


def test_lost_time_of_a_slow_ramp():
    # 1 mV less RAMP at 600 ns is 1 mV over 1.0315 uA into 11.3 pF of lost time, 10.955 ns
    figures = top_figures()
    figures["ramp_030_600"] -= 1e-3
    params, _ = fitted(figures)
    assert params.lost_at(600e-9) == pytest.approx(1e-3 * 11.3e-12 * 254 / 262e-6, rel=1e-6)
    assert params.lost_at(550e-9) == pytest.approx(0.0, abs=1e-15)


def test_lag_of_a_slow_high_frame():
    # The 1.05 V frame trails the 0.30 V one from 2 us on, which is X's lag at every depth below it
    figures = top_figures()
    seconds = np.array(blocks.SAMPLE_NS) * 1e-9
    for nanoseconds in (nanoseconds for nanoseconds, second in zip(blocks.SAMPLE_NS, seconds) if second < 2e-6):
        figures[f"ramp_105_{nanoseconds}"] += 0.5e-3
    params, top = fitted(figures)
    depth_at_2us = -figures["x_105_2000"]
    assert params.lag_at(depth_at_2us + 0.01) == pytest.approx(0.5e-3, abs=1e-9)
    assert params.lag_at(depth_at_2us - 0.01) == pytest.approx(0.0, abs=1e-9)


def test_model_with_the_bow_against_itself():
    params, top = fitted(top_figures(BOWED))
    on_transistors, in_model = bench_agree.fractions(params, top)
    assert np.max(np.abs(in_model - on_transistors)) < 1e-6


@pytest.mark.parametrize("bow, sign", [(replace(BOWED, lost_times=(0.0,), lost_values=(0.0,)), 1),
                                       (replace(BOWED, x_depths=(0.0,), x_lag=(0.0,)), -1)])
def test_model_without_the_bow_misses_it(bow, sign):
    # X's lag delays the 1.05 V trip most, so the check levels read low against
    # the line through the ends. The time lost after the 0.15 V trip delays
    # every later trip alike, so they read high.
    plain, _ = fitted(top_figures())
    _, top = fitted(top_figures(bow))
    on_transistors, in_model = bench_agree.fractions(plain, top)
    assert np.all(sign * (in_model - on_transistors) > 0.05)


@pytest.mark.parametrize("name", ["ramp_030_450", "x_105_3000", "anchor_550", "release"])
def test_missing_sample_is_refused(name):
    figures = top_figures(BOWED)
    del figures[name]
    with pytest.raises(SimulationError, match=name):
        blocks.read_top(figures)


def test_sample_not_a_number_is_refused():
    figures = top_figures(BOWED)
    figures["x_105_1250"] = float("nan")
    with pytest.raises(SimulationError, match="x_105_1250"):
        blocks.read_top(figures)


@pytest.mark.parametrize("first, second, message", [("ramp_030_400", "ramp_030_450", "RAMP does not rise"),
                                                    ("x_105_2000", "x_105_2250", "X does not rise")])
def test_samples_out_of_order_are_refused(first, second, message):
    figures = top_figures(BOWED)
    figures[first], figures[second] = figures[second], figures[first]
    with pytest.raises(SimulationError, match=message):
        fitted(figures)


def test_early_crossing_leaves_too_few_samples():
    figures = top_figures(BOWED)
    figures["trip_1"] = RELEASE + 0.6e-6
    with pytest.raises(SimulationError, match="ramp_030 samples"):
        fitted(figures)


def test_samples_off_the_anchor_are_refused():
    figures = top_figures(BOWED)
    figures["anchor_delay"] = 250e-9
    with pytest.raises(SimulationError, match="not at the anchor"):
        fitted(figures)


def test_fit_residual_of_a_bump():
    # 0.5 mV at the mean level of the fit leaves 0.8 of it, over 1.125 x 0.87977 mV
    figures = top_figures()
    assert blocks.fit_residual_lsb(*reversed(fitted(figures))) < 1e-6
    figures["ramp_cross_3"] += 0.5e-3
    params, top = fitted(figures)
    assert blocks.fit_residual_lsb(top, params) == pytest.approx(0.40415, rel=1e-4)


def test_fit_never_sees_the_check_levels():
    figures = top_figures()
    figures["ramp_cross_2"] += 0.5e-3
    figures["ramp_start_4"] += 0.5e-3
    params, top = fitted(figures)
    assert blocks.fit_residual_lsb(top, params) < 1e-6
    assert params.g_s == pytest.approx(0.45, rel=1e-6)


# ------------------------------------------------------------------------------
# RAMP against the model's integral
# ------------------------------------------------------------------------------
def test_ramp_shape_of_the_model_itself():
    params, top = fitted(top_figures())
    assert blocks.ramp_shape_lsb(top, params) < 1e-6


@pytest.mark.parametrize("millivolts, shift, expected", [(900, 2e-9, 0.2), (500, -3e-9, 0.3)])
def test_ramp_shape_of_a_late_or_early_crossing(millivolts, shift, expected):
    figures = top_figures()
    figures[f"ramp_at_{millivolts}"] += shift
    params, top = fitted(figures)
    assert blocks.ramp_shape_lsb(top, params) == pytest.approx(expected, rel=1e-4)


def test_ramp_crossings_out_of_order_are_refused():
    figures = top_figures()
    figures["ramp_at_400"], figures["ramp_at_500"] = figures["ramp_at_500"], figures["ramp_at_400"]
    params, top = fitted(figures)
    with pytest.raises(SimulationError, match="do not rise"):
        blocks.ramp_shape_lsb(top, params)


# ------------------------------------------------------------------------------
# Fractional codes
# ------------------------------------------------------------------------------
def test_fractional_codes_on_the_line():
    assert blocks.fractional_codes([2e-6, 7e-6], 1e-6, 11e-6) == pytest.approx([102.3, 613.8])


def test_fractional_codes_refuse_swapped_ends():
    with pytest.raises(SimulationError, match="not after"):
        blocks.fractional_codes([5e-6], 11e-6, 1e-6)


def test_model_against_itself_agrees():
    params, top = fitted(top_figures())
    on_transistors, in_model = bench_agree.fractions(params, top)
    assert np.max(np.abs(in_model - on_transistors)) < 1e-6


@pytest.mark.parametrize("index, shift", [(2, 5e-9), (4, -3e-9)])
def test_transistors_late_or_early_at_a_check_level(index, shift):
    # 1023 codes over the span of the 0.15 and 1.05 V trips
    figures = top_figures()
    span = figures["trip_6"] - figures["trip_0"]
    figures[f"trip_{index}"] += shift
    params, top = fitted(figures)
    on_transistors, in_model = bench_agree.fractions(params, top)
    difference = on_transistors - in_model
    which = blocks.CHECK_LEVELS.index(blocks.TOP_LEVELS[index])
    assert difference[which] == pytest.approx(1023 * shift / span, rel=1e-6)
    assert difference[1 - which] == pytest.approx(0.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def test_missing_figure_is_refused():
    figures = top_figures()
    del figures["trip_3"]
    with pytest.raises(SimulationError, match="trip_3"):
        blocks.read_top(figures)


def test_levels_out_of_order_are_refused():
    figures = top_figures()
    figures["level_2"], figures["level_3"] = figures["level_3"], figures["level_2"]
    with pytest.raises(SimulationError, match="levels"):
        blocks.read_top(figures)
