# ------------------------------------------------------------------------------
# bench_agree.py  model against transistors on codes and trip times
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from pyramp import blocks, model
from pyramp.spice import Corner, SimulationError, need, run

LEVELS = (0.30, 0.60, 0.90)
READINGS = ("code_030_up", "code_060_up", "code_090_up", "code_030_down", "code_060_down", "code_090_down")
RAILS = (1.0, 2.0, 3.0)
RAIL_READINGS = ("code_hv_1v0", "code_hv_2v0", "code_hv_3v0")


def fractions(params, top):
    """Fractional codes of the check levels on the transistors and in the model, trim 72.

    Each side's codes lie on the line through its own trip times of 0.15 and
    1.05 V, so that gain and offset are taken out and only the shape is left.
    """
    ends = (blocks.TOP_LEVELS[0], blocks.TOP_LEVELS[-1])
    levels = (ends[0], *blocks.CHECK_LEVELS, ends[1])
    transistors = top.at("trip", levels)
    modelled = model.Converter(params).trip_times(levels, blocks.TOP_TRIM)
    if not np.all(np.isfinite(modelled)):
        raise SimulationError("the model does not trip at every check level")
    return (blocks.fractional_codes(transistors[1:-1], transistors[0], transistors[-1]),
            blocks.fractional_codes(modelled[1:-1], modelled[0], modelled[-1]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/agree"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corner = Corner()
        params, top = blocks.parameters(corner, folder)
        on_transistors, in_model = fractions(params, top)

        adc = run(corner, "benches/adc.sp", folder / "adc")
        trim, ftrim, cal_fail, *readings = need(adc, "trim", "ftrim", "cal_fail", *READINGS, *RAIL_READINGS,
                                                source="adc")
        if cal_fail:
            raise SimulationError("the transistors' calibration failed")
        trim, ftrim = int(round(trim)), int(round(ftrim))

        # The model at the transistors' own trim, with its own stored count.
        # The rail's levels are its tap, the divider's ratio from rail_match.
        converter = model.Converter(params)
        stored = model.stored_count(converter, trim, ftrim)
        levels = LEVELS + LEVELS + tuple(params.rail_ratio * rail for rail in RAILS)
        codes = model.codes_at(converter, trim, stored, np.array(levels), ftrim=ftrim)
        differences = np.abs(codes - np.array(readings))

        # The model's own calibration
        calibration = model.calibrate(converter.frame, fine=True)
    except (SimulationError, model.CalibrationStuck, ValueError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    for name, code, reading in zip(READINGS + RAIL_READINGS, codes, readings):
        print(f"{name}: model {code}, transistors {reading:.0f}")
    for level, transistor, modelled in zip(blocks.CHECK_LEVELS, on_transistors, in_model):
        print(f"fraction at {level:.2f} V: model {modelled:.3f}, transistors {transistor:.3f}")
    print(f"trim = {trim}")
    print(f"ftrim = {ftrim}")
    print(f"model_stored = {stored}")
    print(f"model_trim = {calibration.trim}")
    print(f"model_ftrim = {calibration.ftrim}")
    print(f"model_cal_fail = {int(calibration.fail)}")
    # Both trims in unit legs, the fine legs at the shares that they add at trim 72
    difference = (calibration.trim + params.fine_fraction(calibration.ftrim)) - (trim + params.fine_fraction(ftrim))
    print(f"trim_difference = {abs(difference):.3f}")
    print(f"fraction_diff_lsb = {np.max(np.abs(in_model - on_transistors)):.4f}")
    print(f"diff_lsb = {np.max(differences):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
