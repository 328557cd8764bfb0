# ------------------------------------------------------------------------------
# test_linearity.py  DNL and INL on transfers of known answer
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from pyramp.linearity import linearity, read_sweep, write_sweep
from pyramp.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
LSB = 1e-3
STEP = LSB / 16
LOW = -2 * LSB
HIGH = 1025 * LSB


def transfer(bow=0.0, missing=None):
    """Codes of a sweep in 1/16 LSB steps, with a quadratic bow peaking at bow LSB mid-scale."""
    inputs = np.arange(LOW, HIGH + STEP / 2, STEP)
    position = inputs / LSB
    share = np.clip(position / 1023, 0, 1)
    codes = np.clip(np.floor(position + 0.5 + 4 * bow * share * (1 - share)), 0, 1023).astype(int)
    if missing is not None:
        codes[codes == missing] = missing + 1
    return inputs, codes


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_straight_transfer():
    result = linearity(*transfer(), STEP, LOW, HIGH)
    assert result.inl_peak < 1 / 16 + 1e-9
    assert result.dnl_peak < 1 / 16 + 1e-9
    assert result.width == pytest.approx(LSB, rel=1e-3)


@pytest.mark.parametrize("bow", [0.8, -0.8, 0.4])
def test_quadratic_bow(bow):
    # A code reached early sits below the endpoint line, so the INL is -bow mid-scale
    result = linearity(*transfer(bow), STEP, LOW, HIGH)
    assert result.inl_peak == pytest.approx(abs(bow), abs=1 / 16)
    assert result.inl[511] == pytest.approx(-bow, abs=1 / 16)
    assert result.dnl_peak < 0.1


def test_missing_code_reads_minus_one():
    result = linearity(*transfer(missing=300), STEP, LOW, HIGH)
    assert result.dnl[299] == pytest.approx(-1.0)
    assert result.dnl[300] == pytest.approx(1.0, abs=0.01)
    assert result.missing == [300]
    assert result.dnl_peak == pytest.approx(1.0, abs=0.01)


# ------------------------------------------------------------------------------
# Order
# ------------------------------------------------------------------------------
def test_both_orders():
    inputs, codes = transfer(0.6, missing=700)
    rising = linearity(inputs, codes, STEP, LOW, HIGH)
    falling = linearity(inputs[::-1], codes[::-1], STEP, LOW, HIGH)
    assert np.array_equal(rising.transitions, falling.transitions)
    assert falling.inl_peak == rising.inl_peak
    assert falling.dnl_peak == rising.dnl_peak


def test_worst_is_largest_magnitude_in_both_orders():
    # Transition 400 late by 1/2 LSB and transition 600 early by 1/4 LSB
    levels = (np.arange(1, 1024) - 0.5) * LSB
    levels[399] += 0.5 * LSB
    levels[599] -= 0.25 * LSB
    inputs = np.arange(LOW, HIGH + STEP / 2, STEP)
    codes = np.searchsorted(levels, inputs, side="right")
    for order in (slice(None), slice(None, None, -1)):
        result = linearity(inputs[order], codes[order], STEP, LOW, HIGH)
        assert result.inl_peak == pytest.approx(0.5, abs=1 / 16)
        assert result.inl[399] == pytest.approx(0.5, abs=1 / 16)
        assert result.dnl_peak == pytest.approx(0.5, abs=1 / 16)
        assert result.dnl[398] == pytest.approx(0.5, abs=1 / 16)
        assert result.dnl[399] == pytest.approx(-0.5, abs=1 / 16)


# ------------------------------------------------------------------------------
# Refused records
# ------------------------------------------------------------------------------
def test_truncated_sweep_is_refused():
    inputs, codes = transfer()
    end = np.searchsorted(inputs, 900 * LSB)
    with pytest.raises(MeasurementError, match="covers"):
        linearity(inputs[:end], codes[:end], STEP, LOW, HIGH)


def test_codes_never_reached_read_as_missing():
    # A transfer short of full scale: the top codes are missing, not refused
    inputs, codes = transfer()
    codes = np.minimum(codes, 1020)
    result = linearity(inputs, codes, STEP, LOW, HIGH)
    assert result.missing == [1021, 1022]
    assert result.dnl[1020] == -1.0
    # Code 1020 holds every input from its transition to the sweep's end
    assert result.dnl[1019] == pytest.approx(1025.0625 - 1019.5 - 1, abs=0.1)


def test_gap_is_refused():
    inputs, codes = transfer()
    keep = np.ones(len(inputs), dtype=bool)
    keep[5000:5040] = False
    with pytest.raises(MeasurementError, match="gap"):
        linearity(inputs[keep], codes[keep], STEP, LOW, HIGH)


def test_code_out_of_range_is_refused():
    inputs, codes = transfer()
    codes[100] = 1024
    with pytest.raises(MeasurementError, match="outside"):
        linearity(inputs, codes, STEP, LOW, HIGH)


def test_record_round_trip(tmp_path):
    inputs, codes = transfer(0.3)
    write_sweep(tmp_path / "sweep.txt", inputs, codes)
    read_inputs, read_codes = read_sweep(tmp_path / "sweep.txt")
    assert np.array_equal(read_codes, codes)
    assert linearity(read_inputs, read_codes, STEP, LOW, HIGH).inl_peak == pytest.approx(0.3, abs=1 / 16)


def test_truncated_record_is_refused():
    inputs, codes = read_sweep(CASES / "sweep_truncated.txt")
    with pytest.raises(MeasurementError):
        linearity(inputs, codes, STEP, LOW, HIGH)


def test_garbled_record_is_refused():
    with pytest.raises(MeasurementError, match="not an input and a code"):
        read_sweep(CASES / "sweep_garbled.txt")


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no such record"):
        read_sweep(tmp_path / "none.txt")
