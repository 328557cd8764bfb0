# ------------------------------------------------------------------------------
# test_measure.py  flatness measurement on records of known answer
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from pyramp.measure import MeasurementError, flatness_pct, read_record, worst
from pyramp import ramp_dc

CASES = Path(__file__).parent / "cases"


def sweep(bow, slope=0.0, current=1.0e-6, points=101):
    volts = [k / (points - 1) for k in range(points)]
    amps = [current * (1 + slope * v + bow * (v - 0.5) ** 2) for v in volts]
    return volts, amps


def write(path, volts, amps):
    rows = ["v-sweep i(vramp)", *(f"{v:.9e} {i:.12e}" for v, i in zip(volts, amps))]
    path.write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bow", [0.008, -0.008])
def test_quadratic_bow(bow):
    # peak-to-peak bow * 0.25, mean 1 + bow / 12 (the discrete mean of 101 points differs by 1e-5)
    expected = 100 * abs(bow) * 0.25 / (1 + bow / 12)
    assert flatness_pct(*sweep(bow)) == pytest.approx(expected, rel=2e-3)


def test_slope_counts_whole_range():
    expected = 100 * 0.004 / (1 + 0.002)
    assert flatness_pct(*sweep(0.0, slope=0.004)) == pytest.approx(expected, rel=1e-3)


def test_sign_of_current_does_not_matter():
    volts, amps = sweep(0.008)
    assert flatness_pct(volts, [-i for i in amps]) == pytest.approx(flatness_pct(volts, amps), rel=1e-12)


# ------------------------------------------------------------------------------
# Both orders
# ------------------------------------------------------------------------------
def test_record_in_both_orders():
    volts, amps = sweep(0.006, slope=0.001)
    assert flatness_pct(volts[::-1], amps[::-1]) == pytest.approx(flatness_pct(volts, amps), rel=1e-12)


def test_worst_trim_in_both_orders(tmp_path):
    bows = {0: 0.002, 72: 0.009, 127: 0.004}
    for trim, bow in bows.items():
        volts, amps = sweep(bow)
        write(tmp_path / f"ramp_dc_trim{trim}.txt", volts[::-1] if trim == 72 else volts, amps[::-1] if trim == 72 else amps)
    per_trim = ramp_dc.figures(tmp_path)
    assert worst(per_trim)[0] == 72
    assert worst(dict(reversed(list(per_trim.items()))))[0] == 72
    assert per_trim[72] == pytest.approx(100 * 0.009 * 0.25 / (1 + 0.009 / 12), rel=2e-3)


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------
def test_truncated_record_fails():
    record = read_record(CASES / "ramp_truncated.txt")
    with pytest.raises(MeasurementError, match="gap"):
        flatness_pct(*record.values())


def test_sparse_record_fails():
    volts, amps = sweep(0.004, points=11)
    with pytest.raises(MeasurementError, match="gap"):
        flatness_pct(volts, amps)


def test_garbled_record_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        read_record(CASES / "ramp_garbled.txt")


def test_missing_trim_fails(tmp_path):
    volts, amps = sweep(0.004)
    write(tmp_path / "ramp_dc_trim0.txt", volts, amps)
    with pytest.raises(MeasurementError, match="no such record"):
        ramp_dc.figures(tmp_path)


def test_post_script_fails_without_records(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp_dc.main() != 0
    assert "flatness_pct" not in capsys.readouterr().out
