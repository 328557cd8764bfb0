# ------------------------------------------------------------------------------
# test_cosim_log.py  d_cosim message counts of the adc log
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from pyramp.cosim_log import count_messages
from pyramp.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_steps_behind_and_no_past_event():
    assert count_messages((CASES / "cosim_clean.log").read_text()) == (2, 0)


def test_both_kinds_of_past_event_are_counted():
    assert count_messages((CASES / "cosim_past.log").read_text()) == (2, 2)


def test_log_without_transient_is_refused():
    with pytest.raises(MeasurementError):
        count_messages((CASES / "cosim_no_transient.log").read_text())


def test_missing_log_fails_the_post(tmp_path):
    result = subprocess.run([sys.executable, "-m", "pyramp.cosim_log"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "cosim_past_events" not in result.stdout


def test_post_prints_both_figures(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "cosim_past.log").read_text())
    result = subprocess.run([sys.executable, "-m", "pyramp.cosim_log"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["cosim_behind_steps = 2", "cosim_past_events = 2"]
