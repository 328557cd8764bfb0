# ------------------------------------------------------------------------------
# test_noise.py  ramp charge integral, noise terms and bench records
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from pyramp.measure import MeasurementError
from pyramp.noise import (check_poly_noise, ramp_charge_rms, read_devices, read_figures,
                          read_ramp, read_spectrum, total, transition_terms)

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
FIGURES = {
    "comparator_x_uv": 60.0,
    "reference_x_uv": 40.0,
    "switches_x_uv": 3.0,
    "x_reset_uv": 74.0,
    "cs_sample_uv": 90.0,
    "ramp_spectrum": (FREQ, np.full_like(FREQ, 4e-27)),
}


def test_terms_in_ramp_volts():
    terms = transition_terms(FIGURES, 0.43, 0.43, 11.3e-12, T_RAMP)
    assert terms["comparator"] == pytest.approx(60e-6 / 0.43)
    assert terms["cs_sampling"] == pytest.approx(90e-6)
    assert terms["ramp_current"] == pytest.approx(math.sqrt(4e-27 * T_RAMP / 2) / 11.3e-12, rel=0.02)


def test_total_in_both_orders():
    terms = transition_terms(FIGURES, 0.43, 0.40, 11.3e-12, T_RAMP)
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


def test_garbled_records():
    with pytest.raises(MeasurementError):
        read_spectrum(CASES / "noise_spectrum_garbled.txt")
    with pytest.raises(MeasurementError):
        read_devices(CASES / "noise_devices_garbled.txt")
    with pytest.raises(MeasurementError):
        read_figures("x_reset_uv = 74.1\ncs_sample_uv = 9l.6\n", ["x_reset_uv", "cs_sample_uv"])


def test_truncated_spectrum():
    with pytest.raises(MeasurementError):
        read_spectrum(CASES / "noise_spectrum_truncated.txt")


def test_error_line_refused():
    with pytest.raises(MeasurementError):
        read_figures("error: no integrated noise at X in reset\nx_reset_uv = 74.1\n", ["x_reset_uv"])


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
