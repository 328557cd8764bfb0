# ------------------------------------------------------------------------------
# ramp_dc.py  flatness figures of the ramp_dc testbench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from pyramp.measure import MeasurementError, flatness_pct, read_record, worst

TRIMS = (0, 72, 127)


def figures(folder):
    result = {}
    for trim in TRIMS:
        record = read_record(Path(folder) / f"ramp_dc_trim{trim}.txt")
        if len(record) != 2:
            raise MeasurementError(f"trim {trim}: expected the sweep and one current, got {list(record)}")
        volts, amps = record.values()
        result[trim] = flatness_pct(volts, amps)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ramp_dc: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        per_trim = figures(folder)
    except MeasurementError as error:
        print(f"ramp_dc: {error}", file=sys.stderr)
        return 1
    for trim, value in per_trim.items():
        print(f"flatness_trim{trim}_pct = {value:.5f}")
    trim, value = worst(per_trim)
    print(f"flatness_worst_trim = {trim}")
    print(f"flatness_pct = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
