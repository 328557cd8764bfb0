# ------------------------------------------------------------------------------
# test_noise.py  ramp charge integral, noise terms and bench records
# ------------------------------------------------------------------------------
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from pyramp import model
from pyramp.measure import MeasurementError
from pyramp.noise import (SAMPLER_NODES, check_poly_noise, combination_rms, covariance, lsb_at_x,
                          lsb_on_ramp, ramp_charge_rms, read_devices, read_figures, read_ramp,
                          read_sampler, read_spectrum, release_weights, total, transition_terms)

CASES = Path(__file__).parent / "cases"
T_RAMP = 9e-6
FREQ = np.geomspace(0.1, 1e9, 101)


def cosine_integral(z):
    series, term = 0.0, 1.0
    for k in range(1, 60):
        term *= -z * z / ((2 * k - 1) * (2 * k))
        series += term / (2 * k)
    return 0.5772156649015329 + math.log(z) + series


# ------------------------------------------------------------------------------
# Ramp charge
# ------------------------------------------------------------------------------
def test_white_current():
    density = 1e-26
    expected = math.sqrt(density * T_RAMP / 2)
    assert ramp_charge_rms(FREQ, np.full_like(FREQ, density), T_RAMP) == pytest.approx(expected, rel=0.02)


def test_flicker_current():
    # K/f from f0 up: K T^2 times the integral of sin(x)^2 / x^3 from pi f0 T
    k = 1e-22
    x0 = math.pi * FREQ[0] * T_RAMP
    tail = 0.5 * ((1 - math.cos(2 * x0)) / (2 * x0 ** 2) + math.sin(2 * x0) / x0 - 2 * cosine_integral(2 * x0))
    expected = math.sqrt(k * T_RAMP ** 2 * tail)
    assert ramp_charge_rms(FREQ, k / FREQ, T_RAMP) == pytest.approx(expected, rel=0.01)


def test_charge_refuses_falling_frequencies():
    with pytest.raises(MeasurementError):
        ramp_charge_rms(FREQ[::-1], np.full_like(FREQ, 1e-26), T_RAMP)


# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------
# Unequal gains, so that a swap of g_s and g_c moves every term
PARAMS = replace(model.Parameters.design(c_ramp=11.3e-12), g_s=0.45, g_c=0.40, g_p=0.11)
LSB = 0.9 / 1023
G_TAIL = 0.45 * 77e-15 / 1e-12

# Independent sources behind the nodes on X: X follows the others through
# the gains and carries 42 uV of its own, which is what its release freezes.
SOURCES_UV = {"bottom": 90.0, "ramp": 20.0, "pedestal": 140.0, "tail": 350.0, "own": 42.0}
MIXING = np.array([
    # bottom  ramp  pedestal  tail    own
    [0.45,    0.40, 0.11,     G_TAIL, 1.0],
    [1.0,     0.0,  0.0,      0.0,    0.0],
    [0.0,     1.0,  0.0,      0.0,    0.0],
    [0.0,     0.0,  1.0,      0.0,    0.0],
    [0.0,     0.0,  0.0,      1.0,    0.0],
])


def sampler_figures(mixing=MIXING):
    """Node and pair noise (uV) of nodes mixed from independent sources."""
    matrix = mixing @ np.diag(np.array(list(SOURCES_UV.values())) ** 2) @ mixing.T
    figures = {"cs_pf": 1.0, "tail_cgs_ff": 77.0}
    for i, first in enumerate(SAMPLER_NODES):
        figures[f"noise_{first}_uv"] = math.sqrt(matrix[i, i])
        for j in range(i + 1, len(SAMPLER_NODES)):
            pair = matrix[i, i] + matrix[j, j] - 2 * matrix[i, j]
            figures[f"noise_{first}_{SAMPLER_NODES[j]}_uv"] = math.sqrt(pair)
    return figures


def all_figures():
    figures = sampler_figures()
    figures["x_covariance"] = covariance(figures, SAMPLER_NODES)
    figures.update({
        "comparator_x_uv": 60.0,
        "reference_x_uv": 40.0,
        "switches_x_uv": 3.0,
        "ramp_spectrum": (FREQ, np.full_like(FREQ, 2.5e-25)),
        "source_spectrum": (FREQ, np.full_like(FREQ, 1e-25)),
    })
    return figures


def test_lsb_conversions_by_hand():
    # 0.9 V / 1023 = 0.87977 mV of input, 0.39589 mV at X and 0.98974 mV on RAMP
    assert PARAMS.lsb == pytest.approx(0.87977e-3, rel=1e-4)
    assert lsb_at_x(PARAMS) == pytest.approx(0.39589e-3, rel=1e-4)
    assert lsb_on_ramp(PARAMS) == pytest.approx(0.98974e-3, rel=1e-4)


def test_lsb_on_ramp_is_the_trip_level_step():
    converter = model.Converter(PARAMS)
    step = converter.trip_level(0.6 + PARAMS.lsb) - converter.trip_level(0.6)
    assert step == pytest.approx(lsb_on_ramp(PARAMS), rel=1e-9)


def test_release_weights():
    weights = release_weights(sampler_figures(), 0.45, 0.40, 0.11)
    assert weights == pytest.approx([1.0, -0.45, -0.40, -0.11, -0.03465])


def test_release_freezes_only_the_own_noise():
    figures = sampler_figures()
    weights = release_weights(figures, 0.45, 0.40, 0.11)
    assert combination_rms(covariance(figures, SAMPLER_NODES), weights) == pytest.approx(42e-6, rel=1e-6)

    # X against the plate alone keeps the ramp, pedestal and tail parts
    plate_only = np.array([1.0, -0.45, 0.0, 0.0, 0.0])
    expected = math.hypot(42.0, 0.40 * 20.0, 0.11 * 140.0, G_TAIL * 350.0) * 1e-6
    assert combination_rms(covariance(figures, SAMPLER_NODES), plate_only) == pytest.approx(expected, rel=1e-6)


def test_terms_in_lsb():
    terms = transition_terms(all_figures(), PARAMS, T_RAMP)
    # X-referred terms over 0.45 x 0.87977 mV
    assert terms["comparator"] == pytest.approx(60 / 395.894, rel=1e-4)
    assert terms["reference"] == pytest.approx(40 / 395.894, rel=1e-4)
    assert terms["switches"] == pytest.approx(3 / 395.894, rel=1e-4)
    assert terms["x_release"] == pytest.approx(42 / 395.894, rel=1e-4)
    # Charge over 11.3 pF, then over 0.98974 mV on RAMP
    ramp_v = math.sqrt(1e-25 * T_RAMP / 2) / 11.3e-12
    bias_v = math.sqrt(1.5e-25 * T_RAMP / 2) / 11.3e-12
    assert terms["ramp_current"] == pytest.approx(ramp_v / 0.98974e-3, rel=0.02)
    assert terms["bias_current"] == pytest.approx(bias_v / 0.98974e-3, rel=0.02)


def test_terms_follow_the_gains():
    # Swapping g_s and g_c leaves the ramp terms' g_c / g_s against the X terms' 1 / g_s
    forward = transition_terms(all_figures(), PARAMS, T_RAMP)
    swapped = transition_terms(all_figures(), replace(PARAMS, g_s=0.40, g_c=0.45), T_RAMP)
    assert swapped["comparator"] / forward["comparator"] == pytest.approx(0.45 / 0.40)
    assert swapped["ramp_current"] / forward["ramp_current"] == pytest.approx((0.45 / 0.40) ** 2, rel=1e-6)


def test_sink_quieter_than_source_is_refused():
    figures = all_figures()
    figures["ramp_spectrum"] = (FREQ, np.full_like(FREQ, 0.5e-25))
    with pytest.raises(MeasurementError, match="below"):
        transition_terms(figures, PARAMS, T_RAMP)


def test_missing_capacitance_is_refused():
    figures = sampler_figures()
    figures["cs_pf"] = 0.0
    with pytest.raises(MeasurementError, match="C_s"):
        release_weights(figures, 0.45, 0.40, 0.11)


def test_impossible_pair_is_refused():
    figures = sampler_figures()
    figures["noise_x_bottom_uv"] = 500.0
    with pytest.raises(MeasurementError, match="correlate"):
        covariance(figures, SAMPLER_NODES)


def test_missing_pair_is_refused():
    figures = sampler_figures()
    del figures["noise_ramp_tail_uv"]
    with pytest.raises(MeasurementError, match="noise_ramp_tail_uv"):
        covariance(figures, SAMPLER_NODES)


def test_wrong_number_of_weights_is_refused():
    with pytest.raises(MeasurementError):
        combination_rms(covariance(sampler_figures(), SAMPLER_NODES), [1.0, -0.45])


def test_total_in_both_orders():
    terms = transition_terms(all_figures(), PARAMS, T_RAMP)
    forward = total(terms)
    backward = total(dict(reversed(list(terms.items()))))
    assert forward == backward
    assert forward == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())))


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def test_missing_records(tmp_path):
    with pytest.raises(MeasurementError):
        read_figures(tmp_path / "run.log", ["x_noise_uv"])
    with pytest.raises(MeasurementError):
        read_ramp(tmp_path)
    with pytest.raises(MeasurementError):
        read_sampler(tmp_path)


def test_garbled_records():
    with pytest.raises(MeasurementError):
        read_spectrum(CASES / "noise_spectrum_garbled.txt")
    with pytest.raises(MeasurementError):
        read_devices(CASES / "noise_devices_garbled.txt")
    with pytest.raises(MeasurementError):
        read_figures("noise_x_uv = 72.6\nnoise_bottom_uv = 9l.1\n", ["noise_x_uv", "noise_bottom_uv"])


def test_truncated_spectrum():
    with pytest.raises(MeasurementError):
        read_spectrum(CASES / "noise_spectrum_truncated.txt")


def test_error_line_refused():
    with pytest.raises(MeasurementError):
        read_figures("error: no integrated noise at xadc.x\nnoise_x_uv = 72.6\n", ["noise_x_uv"])


# ------------------------------------------------------------------------------
# Poly resistors
# ------------------------------------------------------------------------------
def test_silent_poly_resistor():
    _, devices = read_devices(CASES / "noise_poly_devices.txt")
    with pytest.raises(MeasurementError, match="B source"):
        check_poly_noise(CASES / "noise_poly_listing.txt", devices)


def test_divider_resistors_make_noise():
    _, devices = read_devices(CASES / "noise_poly_devices.txt")
    listing = (CASES / "noise_poly_listing.txt").read_text()
    divider = "\n".join(line for line in listing.splitlines() if "xx." not in line)
    noise = check_poly_noise(divider, devices)
    assert sorted(noise) == [f"xdiv.xr{k}" for k in range(1, 8)]
    assert all(value > 0 for value in noise.values())
