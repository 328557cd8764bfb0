# ------------------------------------------------------------------------------
# adc_linearity.py  transistors' endpoint INL from adc trip times
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

from pyramp.adc_events import RECORD, check_frames, output_lag, read_waves
from pyramp.blocks import fractional_codes
from pyramp.measure import MeasurementError

# The inputs of the adc testbench with sequence = 1, in frame order
LEVELS = tuple(round(0.15 + 0.06 * step, 2) for step in range(16))


def endpoint_inl(levels, trips):
    """INL in LSB of each level, its trip time placed on the line through the end levels' trips."""
    levels = np.asarray(levels, dtype=float)
    trips = np.asarray(trips, dtype=float)
    if len(levels) != len(trips) or len(levels) < 3:
        raise MeasurementError(f"{len(trips)} trip times for {len(levels)} levels")
    if not np.all(np.isfinite(trips)):
        raise MeasurementError("a level has no trip")
    low, high = int(np.argmin(levels)), int(np.argmax(levels))
    codes = fractional_codes(trips, trips[low], trips[high])
    ideal = 1023 * (levels - levels[low]) / (levels[high] - levels[low])
    return codes - ideal


def run_trips(folder):
    """Trip times of the conversion frames of one run, the first len(LEVELS) of them."""
    checks = check_frames(read_waves(Path(folder) / RECORD), output_lag(Path(folder) / "run.log"))
    conversions = [check for check in checks if check.kind == "conversion"]
    if len(conversions) < len(LEVELS):
        raise MeasurementError(f"{folder}: {len(conversions)} conversion frames for {len(LEVELS)} levels")
    broken = [check.line() for check in checks if check.faults]
    if broken:
        raise MeasurementError(f"{folder}: frame errors: {broken[0]}")
    return [check.trip for check in conversions[:len(LEVELS)]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="endpoint INL of adc runs with sequence = 1")
    parser.add_argument("runs", nargs="+", help="run folders holding the adc event record")
    arguments = parser.parse_args(argv)
    failed = False
    for folder in arguments.runs:
        name = Path(folder).name
        try:
            inl = endpoint_inl(LEVELS, run_trips(folder))
        except MeasurementError as error:
            print(f"adc_linearity: {error}", file=sys.stderr)
            failed = True
            continue
        worst = int(np.argmax(np.abs(inl)))
        cells = " ".join(f"{value:+.3f}" for value in inl)
        print(f"{name}: INL at {', '.join(f'{level:.2f}' for level in LEVELS)} V: {cells}")
        print(f"{name}: inl_lsb = {abs(inl[worst]):.3f} at {LEVELS[worst]:.2f} V")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
