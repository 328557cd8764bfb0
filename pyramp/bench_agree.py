# ------------------------------------------------------------------------------
# bench_agree.py  model against transistors on the three codes
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from pyramp import blocks, model
from pyramp.spice import Corner, SimulationError, need, run

LEVELS = (0.30, 0.60, 0.90)
READINGS = ("code_030_up", "code_060_up", "code_090_up", "code_030_down", "code_060_down", "code_090_down")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/agree"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corner = Corner()
        params = blocks.parameters(corner, folder)
        adc = run(corner, "benches/adc.sp", folder / "adc")
        trim, cal_fail, *readings = need(adc, "trim", "cal_fail", *READINGS, source="adc")
        if cal_fail:
            raise SimulationError("the transistors' calibration failed")
        trim = int(round(trim))

        # The model at the transistors' own trim, with its own stored count
        converter = model.Converter(params)
        stored = model.stored_count(converter, trim)
        codes = model.codes_at(converter, trim, stored, np.array(LEVELS + LEVELS))
        differences = np.abs(codes - np.array(readings))

        # The model's own calibration
        calibration = model.calibrate(converter.frame)
    except (SimulationError, model.CalibrationStuck, ValueError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    for name, code, reading in zip(READINGS, codes, readings):
        print(f"{name}: model {code}, transistors {reading:.0f}")
    print(f"trim = {trim}")
    print(f"model_stored = {stored}")
    print(f"model_trim = {calibration.trim}")
    print(f"model_cal_fail = {int(calibration.fail)}")
    print(f"trim_difference = {abs(calibration.trim - trim)}")
    print(f"diff_lsb = {np.max(differences):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
