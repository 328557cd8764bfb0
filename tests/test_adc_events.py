# ------------------------------------------------------------------------------
# test_adc_events.py  frame checks of the adc testbench record
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pyramp import adc_events, model
from pyramp.adc_events import Waves, check_frames, read_waves
from pyramp.measure import MeasurementError

ROOT = Path(__file__).parent.parent

VDD    = 1.8
PERIOD = 10e-9
FRAME  = 1200 * PERIOD
EDGE   = 0.2e-9
LAG    = 1.0e-9
START  = 281e-6
RAIL_LEAD = 220
STORED_PERIODS = model.frame_timing(model.LOW).last + 1

# Stored-count trip 479.0 ns after count 0: sample 96, half 100, stored half
# count 99. 2178.6 ns: sample 436, half 440, code (440 - 99) // 2 = 170.
STORED_TRIP = 479.0e-9


class Signal:
    """A digital bridge output: 200 ps ramps between 0 and VDD."""

    def __init__(self, high=False):
        self.points = [(0.0, VDD if high else 0.0)]

    def set(self, time, high):
        last = self.points[-1][1]
        level = VDD if high else 0.0
        if level != last:
            self.points += [(time, last), (time + EDGE, level)]

    def sample(self, times):
        time, value = zip(*self.points)
        return np.interp(times, time, value)


def waves(trips, codes, lengths=None, drop_valid=(), code_slip=(), rails=(), requests=None, flag_slip=(),
          stored_trip=STORED_TRIP):
    """A record of the stored-count frame and one conversion frame a trip.

    trips are seconds from count 0 (None for no trip), codes the digital
    codes that the valid pulses carry, lengths the frames' periods. rails
    lists the conversions that sample the rail, and requests those for which
    hv is high before the frame (rails unless given).
    """
    requests = rails if requests is None else requests
    leads = [0] + [RAIL_LEAD if index in rails else 0 for index in range(len(trips))]
    lengths = lengths or [STORED_PERIODS] + [1200 + lead for lead in leads[1:]]
    rst_x, rst_ramp, comp = Signal(), Signal(True), Signal()
    valid, done, over, under = Signal(), Signal(), Signal(), Signal()
    sel_hv, code_hv, hv = Signal(), Signal(), Signal()
    code_points = [(0.0, 0.0)]
    start = START
    for index, trip in enumerate([stored_trip, *trips]):
        edge = start + LAG
        lead = leads[index] * PERIOD
        rst_x.set(edge, True)
        rst_ramp.set(edge, True)
        sel_hv.set(edge, bool(lead))
        hv.set(start + 20e-9, index in requests)
        comp.set(start + 100e-9, False)
        rst_x.set(edge + 80 * PERIOD + lead, False)
        sel_hv.set(edge + 81 * PERIOD + lead, False)
        count_zero = start + 84 * PERIOD + lead
        rst_ramp.set(count_zero + LAG, False)
        if trip is not None:
            comp.set(count_zero + trip - EDGE / 2, True)
            rst_ramp.set(count_zero + trip + 30e-9, True)
        start += lengths[index] * PERIOD

        # The frame's end: cal_done after the stored count, valid after a conversion
        end = start + LAG
        if index == 0:
            done.set(end, True)
            continue
        if index - 1 not in drop_valid:
            valid.set(end, True)
            valid.set(end + PERIOD, False)
        code = codes[index - 1] + (1 if index - 1 in code_slip else 0)
        code_points += [(end, code_points[-1][1]), (end + EDGE, code)]
        over.set(end, code == 1023)
        code_hv.set(end, (index - 1 in rails) != (index - 1 in flag_slip))
    rst_x.set(start + LAG, True)
    signals = (rst_x, rst_ramp, comp, valid, done, over, under, sel_hv, code_hv, hv)
    times = np.union1d(np.linspace(0.0, start + 2e-6, 2000),
                       [time for signal in signals for time, _ in signal.points])
    code_time, code_value = zip(*code_points)
    return Waves(time=times, comp=comp.sample(times), rst_x=rst_x.sample(times),
                 rst_ramp=rst_ramp.sample(times), valid=valid.sample(times), done=done.sample(times),
                 over=over.sample(times), under=under.sample(times),
                 code=np.interp(times, code_time, code_value), sel_hv=sel_hv.sample(times),
                 code_hv=code_hv.sample(times), hv=hv.sample(times))


TRIPS = [2178.6e-9, 5588.2e-9, 8999.1e-9, 8999.3e-9, 5588.4e-9, 2178.7e-9, None, 2178.6e-9]
CODES = [170, 511, 852, 852, 511, 170, 1023, 170]


def faults(checks):
    return [check for check in checks if check.faults]


def test_clean_run_has_no_frame_error():
    checks = check_frames(lag=LAG + EDGE / 2, waves=waves(TRIPS, CODES))
    assert [check.kind for check in checks] == ["stored count"] + ["conversion"] * 8
    assert faults(checks) == []
    assert [check.expected for check in checks[1:]] == [(code,) for code in CODES]
    assert checks[1].trip == pytest.approx(2178.6e-9, abs=1e-12)


def test_lost_valid_is_one_error():
    bad = faults(check_frames(lag=LAG + EDGE / 2, waves=waves(TRIPS, CODES, drop_valid=(3,))))
    assert len(bad) == 1
    assert bad[0].faults == ["0 valid pulses"]


def test_code_one_off_the_analog_count_is_an_error():
    bad = faults(check_frames(lag=LAG + EDGE / 2, waves=waves(TRIPS, CODES, code_slip=(1,))))
    assert len(bad) == 1
    assert bad[0].code == 512 and bad[0].expected == (511,)


def test_frames_of_1199_periods_are_errors():
    lengths = [STORED_PERIODS, 1200, 1200, 1199, 1199, 1199, 1200, 1200, 1200]
    bad = faults(check_frames(lag=LAG + EDGE / 2, waves=waves(TRIPS, CODES, lengths=lengths)))
    assert any("lasted 1199.000 periods" in fault for check in bad for fault in check.faults)
    assert len(bad) >= 3


def test_trip_one_period_late_against_the_same_code_is_an_error():
    late = list(TRIPS)
    late[2] += PERIOD
    bad = faults(check_frames(lag=LAG + EDGE / 2, waves=waves(late, CODES)))
    assert [check.code for check in bad] == [852]
    assert bad[0].expected == (853,)


def test_trip_at_a_sample_instant_may_take_either_count():
    # 2179.9 ns is 0.1 ns before the instant of sample 436, so samples 436
    # and 437 are both taken: half 440 or 441, code 170 or 171.
    near = list(TRIPS)
    near[0] = 2179.9e-9
    checks = check_frames(lag=LAG + EDGE / 2, waves=waves(near, [171] + CODES[1:]))
    assert checks[1].expected == (170, 171)
    assert faults(checks) == []


def test_stored_count_frame_moves_every_code():
    # The stored count rises by one period: every in-range code is one high
    checks = check_frames(lag=LAG + EDGE / 2, waves=waves(TRIPS, [code - 1 if code < 1023 else code for code in CODES]))
    assert len(faults(checks)) == 7


def test_run_without_calibration_is_refused():
    record = waves(TRIPS, CODES)
    record.done[:] = 0.0
    with pytest.raises(MeasurementError):
        check_frames(record, LAG + EDGE / 2)


def write_record(path, record, drop=None, garble=False):
    names = [name for name in adc_events.COLUMNS if name != drop]
    attributes = ["time", "comp", "rst_x", "rst_ramp", "valid", "done", "over", "under", "code",
                  "sel_hv", "code_hv", "hv"]
    columns = [getattr(record, attribute) for name, attribute in zip(adc_events.COLUMNS, attributes)
               if name != drop]
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    if garble:
        lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def test_record_round_trip(tmp_path):
    write_record(tmp_path / "record.txt", waves(TRIPS, CODES))
    assert faults(check_frames(read_waves(tmp_path / "record.txt"), LAG + EDGE / 2)) == []


def test_record_without_a_column_is_refused(tmp_path):
    write_record(tmp_path / "record.txt", waves(TRIPS, CODES), drop="v(valid)")
    with pytest.raises(MeasurementError):
        read_waves(tmp_path / "record.txt")


def test_garbled_record_is_refused(tmp_path):
    write_record(tmp_path / "record.txt", waves(TRIPS, CODES), garble=True)
    with pytest.raises(MeasurementError):
        read_waves(tmp_path / "record.txt")


def test_post_prints_the_errors(tmp_path):
    write_record(tmp_path / adc_events.RECORD, waves(TRIPS, CODES, drop_valid=(0, 5)))
    (tmp_path / "run.log").write_text("Circuit: adc\noutput_lag_ns = 1.1\n")
    result = subprocess.run([sys.executable, "-m", "pyramp.adc_events"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0
    assert "frame_errors = 2" in result.stdout.splitlines()
    assert "frames_checked = 9" in result.stdout.splitlines()


def test_record_read_with_the_wrong_lag_fails_every_frame():
    # A lag half a sample off puts every release between the clock's edges
    checks = check_frames(lag=LAG + EDGE / 2 + PERIOD / 4, waves=waves(TRIPS, CODES))
    assert len(faults(checks)) == len(checks)


def test_post_without_lag_fails(tmp_path):
    write_record(tmp_path / adc_events.RECORD, waves(TRIPS, CODES))
    (tmp_path / "run.log").write_text("Circuit: adc\n")
    result = subprocess.run([sys.executable, "-m", "pyramp.adc_events"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "output_lag_ns" in result.stderr


def test_post_without_record_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "pyramp.adc_events"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "frame_errors" not in result.stdout


# Three rail frames after the VIN frames: 1.0, 2.0 and 3.0 V give 0.30,
# 0.60 and 0.90 V at the tap and the VIN frames' codes.
RAIL_TRIPS = TRIPS + [2178.6e-9, 5588.2e-9, 8999.1e-9]
RAIL_CODES = CODES + [170, 511, 852]
RAILS = (8, 9, 10)


def test_rail_frames_take_1420_periods_and_flag_code_hv():
    checks = check_frames(lag=LAG + EDGE / 2, waves=waves(RAIL_TRIPS, RAIL_CODES, rails=RAILS))
    assert [check.kind for check in checks[-3:]] == ["rail"] * 3
    assert faults(checks) == []
    assert [check.expected for check in checks[-3:]] == [(170,), (511,), (852,)]


def test_rail_frame_of_1200_periods_is_an_error():
    lengths = [STORED_PERIODS] + [1200] * 8 + [1420, 1200, 1420]
    bad = faults(check_frames(lag=LAG + EDGE / 2, waves=waves(RAIL_TRIPS, RAIL_CODES, rails=RAILS,
                                                             lengths=lengths)))
    assert any("lasted 1200.000 periods" in fault for check in bad for fault in check.faults)


def test_rail_sampled_without_hv_is_an_error():
    bad = faults(check_frames(lag=LAG + EDGE / 2, waves=waves(RAIL_TRIPS, RAIL_CODES, rails=RAILS,
                                                             requests=(8, 10))))
    assert [check.faults for check in bad] == [["rail sampled without hv"]]


def test_wrong_code_hv_is_an_error():
    bad = faults(check_frames(lag=LAG + EDGE / 2, waves=waves(RAIL_TRIPS, RAIL_CODES, rails=RAILS,
                                                             flag_slip=(2, 9))))
    assert len(bad) == 2
    assert all(check.faults == ["code_hv differs from the frame's input"] for check in bad)


def test_stored_count_of_odd_half_rounds_half_up():
    # 474.0 ns: sample 95, half 99, stored half count 98, so 2178.6 ns reads
    # (440 - 98) // 2 = 171, every code one above the even case
    codes = [code + 1 if code < 1023 else code for code in CODES]
    checks = check_frames(lag=LAG + EDGE / 2, waves=waves(TRIPS, codes, stored_trip=474.0e-9))
    assert faults(checks) == []
    assert checks[1].expected == (171,)

