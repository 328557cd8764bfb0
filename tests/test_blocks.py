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
TRUTH = replace(DESIGN, g_s=0.45, g_c=0.40, g_p=0.11, levels=blocks.FIT_LEVELS,
                ramp_anchor=tuple(0.0176 - 0.02 * (np.array(blocks.FIT_LEVELS) - 0.15)),
                t_anchor=200e-9, delay_values=(45e-9,) * len(blocks.FIT_LEVELS))
RELEASE = 840e-9


def top_figures(params=TRUTH):
    """model_top's figures of a converter that is exactly the model with params."""
    converter = model.Converter(params)
    figures = {"anchor_delay": params.t_anchor, "v015": params.v015, "vref_pin": params.vref}
    trips = converter.trip_times(blocks.TOP_LEVELS, blocks.TOP_TRIM) + RELEASE
    for index, level in enumerate(blocks.TOP_LEVELS):
        cross = converter.trip_level(level)
        start = float(params.at_level(params.ramp_anchor, level))
        figures.update({f"level_{index}": level, f"ramp_cross_{index}": cross, f"ramp_start_{index}": start,
                        f"x_start_{index}": -params.g_c * (cross - start), f"delay_{index}": 45e-9,
                        f"trip_{index}": trips[index]})
    figures["x_start_no_pedestal"] = figures["x_start_5"] + params.g_p * params.v015

    ramp = model.Ramp(params, blocks.TOP_TRIM)
    figures["ramp_time_030_060"] = float(ramp.time_at(0.6) - ramp.time_at(0.3))
    for millivolts in blocks.RAMP_MILLIVOLTS:
        figures[f"ramp_at_{millivolts}"] = 3e-6 + float(ramp.time_at(millivolts / 1000))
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
    assert params.ramp_anchor == pytest.approx(TRUTH.ramp_anchor, abs=1e-12)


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
