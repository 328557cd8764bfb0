# ------------------------------------------------------------------------------
# cosim_log.py  d_cosim ordering messages of the adc testbench log
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from pyramp.measure import MeasurementError

BEHIND = "XSPICE time is behind vtime"
PAST = ("simulated event is in the past", "requested output in the past")
STARTED = "Initial Transient Solution"


def count_messages(text):
    """Steps that d_cosim ran behind the digital time, and events it took in the past.

    A log in which the transient never started is refused, so that a run that
    stopped early cannot read as clean.
    """
    if STARTED not in text:
        raise MeasurementError("the log holds no transient")
    lines = text.splitlines()
    behind = sum(BEHIND in line for line in lines)
    past = sum(any(message in line for message in PAST) for line in lines)
    return behind, past


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cosim_log: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(folder) / "run.log"
    try:
        if not log.is_file():
            raise MeasurementError(f"{log}: no such log")
        behind, past = count_messages(log.read_text(errors="replace"))
    except MeasurementError as error:
        print(f"cosim_log: {error}", file=sys.stderr)
        return 1
    print(f"cosim_behind_steps = {behind}")
    print(f"cosim_past_events = {past}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
