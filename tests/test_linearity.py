# ------------------------------------------------------------------------------
# test_linearity.py  DNL and INL on transfers of known answer
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from pyramp.linearity import (bisect_transitions, check_record, from_levels, linearity, read_sweep,
                              transition_levels, write_sweep)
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


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------
RESOLUTION = LSB / 1000
OFFSET = 0.123456 * LSB


def code_of(bow=0.0, missing=None):
    """The transfer of transfer() as a function, shifted by OFFSET."""
    def codes(inputs):
        position = (np.asarray(inputs) - OFFSET) / LSB
        share = np.clip(position / 1023, 0, 1)
        result = np.clip(np.floor(position + 0.5 + 4 * bow * share * (1 - share)), 0, 1023).astype(int)
        if missing is not None:
            result[result == missing] = missing + 1
        return result
    return codes


def test_bisection_finds_known_levels():
    # Code k is first reached at OFFSET + (k - 0.5) LSB
    levels = bisect_transitions(code_of(), LOW, HIGH, RESOLUTION)
    exact = OFFSET + (np.arange(1, 1024) - 0.5) * LSB
    assert np.all(levels >= exact)
    assert np.all(levels - exact <= RESOLUTION)


@pytest.mark.parametrize("bow", [0.8, -0.8])
def test_bisection_bow(bow):
    # The sweep's tolerance of a step shrinks to the bisection's resolution
    result = from_levels(bisect_transitions(code_of(bow), LOW, HIGH, RESOLUTION))
    assert result.inl[511] == pytest.approx(-bow, abs=0.01)
    assert result.inl_peak == pytest.approx(abs(bow), abs=0.01)
    assert result.dnl_peak < 0.01


def test_bisection_missing_code():
    result = from_levels(bisect_transitions(code_of(missing=300), LOW, HIGH, RESOLUTION))
    assert result.dnl[299] == -1.0
    assert result.dnl[300] == pytest.approx(1.0, abs=0.002)
    assert result.missing == [300]


def test_bisection_codes_never_reached():
    levels = bisect_transitions(lambda inputs: np.minimum(code_of()(inputs), 1020), LOW, HIGH, RESOLUTION)
    assert np.all(levels[1020:] == HIGH)
    assert from_levels(levels).missing == [1021, 1022]


def test_bisection_refuses_a_range_above_the_first_transition():
    with pytest.raises(MeasurementError, match="below the range"):
        bisect_transitions(code_of(), 10 * LSB, HIGH, RESOLUTION)


def test_bisection_refuses_codes_out_of_range():
    with pytest.raises(MeasurementError, match="outside"):
        bisect_transitions(lambda inputs: code_of()(inputs) * 2, LOW, HIGH, RESOLUTION)


def test_bisection_refuses_a_short_answer():
    with pytest.raises(MeasurementError, match="codes for"):
        bisect_transitions(lambda inputs: code_of()(inputs)[:1], LOW, HIGH, RESOLUTION)


def test_worst_of_levels_in_both_orders():
    # The larger error first at transition 400 (late), then at 600 (early)
    for late, early in ((0.5, 0.25), (0.25, 0.5)):
        levels = (np.arange(1, 1024) - 0.5) * LSB
        levels[399] += late * LSB
        levels[599] -= early * LSB
        result = from_levels(levels)
        assert result.inl_peak == pytest.approx(max(late, early), abs=1e-3)
        assert result.inl[399] == pytest.approx(late, abs=1e-3)
        assert result.inl[599] == pytest.approx(-early, abs=1e-3)
        assert result.dnl_peak == pytest.approx(max(late, early), abs=1e-3)


def test_falling_levels_are_refused():
    levels = (np.arange(1, 1024) - 0.5) * LSB
    levels[[400, 401]] = levels[[401, 400]]
    with pytest.raises(MeasurementError, match="fall"):
        from_levels(levels)


# ------------------------------------------------------------------------------
# Record check
# ------------------------------------------------------------------------------
def sweep_and_bisection(bow=0.3):
    inputs = np.arange(LOW, HIGH + STEP / 2, STEP)
    record = transition_levels(inputs, code_of(bow)(inputs), STEP, LOW, HIGH)
    return record, bisect_transitions(code_of(bow), LOW, HIGH, RESOLUTION)


def test_record_agrees_within_its_step():
    record, levels = sweep_and_bisection()
    difference = check_record(record, levels, STEP, RESOLUTION, HIGH)
    assert 0.5 * STEP < difference <= STEP


def test_record_a_step_early_is_refused():
    # Levels taken at the last point below each transition
    record, levels = sweep_and_bisection()
    with pytest.raises(MeasurementError, match="outside"):
        check_record(record - STEP, levels, STEP, RESOLUTION, HIGH)


def test_record_a_step_late_is_refused():
    record, levels = sweep_and_bisection()
    record[700] += STEP
    with pytest.raises(MeasurementError, match="transition 701"):
        check_record(record, levels, STEP, RESOLUTION, HIGH)


def test_record_reaching_a_code_the_bisection_misses_is_refused():
    record, levels = sweep_and_bisection()
    levels[1022] = HIGH
    with pytest.raises(MeasurementError, match="never by the bisection"):
        check_record(record, levels, STEP, RESOLUTION, HIGH)


def test_record_of_the_wrong_length_is_refused():
    record, levels = sweep_and_bisection()
    with pytest.raises(MeasurementError, match="1023"):
        check_record(record[:-1], levels, STEP, RESOLUTION, HIGH)
