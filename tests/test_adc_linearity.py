# ------------------------------------------------------------------------------
# test_adc_linearity.py  endpoint INL from trip times
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from pyramp.adc_linearity import LEVELS, endpoint_inl
from pyramp.measure import MeasurementError

PERIOD = 10e-9


def trips_of(levels, bow_lsb=0.0):
    """Trip times of a transfer of 1023 periods over 0.9 V with a parabolic bow of bow_lsb at mid-scale."""
    levels = np.asarray(levels)
    share = (levels - 0.15) / 0.9
    return 500e-9 + PERIOD * (1023 * share + 4 * bow_lsb * share * (1 - share))


def test_sixteen_levels_from_015_to_105():
    assert len(LEVELS) == 16
    assert LEVELS[0] == 0.15 and LEVELS[-1] == 1.05


def test_straight_transfer_has_no_inl():
    assert np.max(np.abs(endpoint_inl(LEVELS, trips_of(LEVELS)))) < 1e-9


def test_bow_is_read_with_its_size_and_sign():
    inl = endpoint_inl(LEVELS, trips_of(LEVELS, bow_lsb=-0.58))
    assert np.min(inl) == pytest.approx(-0.58 * 4 * (0.45 / 0.9) * (1 - 0.45 / 0.9), abs=0.02)
    assert inl[0] == pytest.approx(0.0) and inl[-1] == pytest.approx(0.0)
    assert np.all(inl <= 1e-12)


def test_levels_in_either_order_give_the_same_inl():
    levels = np.array(LEVELS)
    forward = endpoint_inl(levels, trips_of(levels, bow_lsb=0.3))
    backward = endpoint_inl(levels[::-1], trips_of(levels[::-1], bow_lsb=0.3))
    assert np.allclose(forward, backward[::-1])


def test_gain_and_offset_are_taken_out():
    trips = 2.0 * trips_of(LEVELS, bow_lsb=0.2) + 30e-9
    assert np.max(endpoint_inl(LEVELS, trips)) == pytest.approx(0.2, abs=0.01)


def test_missing_trip_is_refused():
    trips = trips_of(LEVELS)
    trips[5] = np.nan
    with pytest.raises(MeasurementError):
        endpoint_inl(LEVELS, trips)


def test_short_record_is_refused():
    with pytest.raises(MeasurementError):
        endpoint_inl(LEVELS, trips_of(LEVELS)[:10])
