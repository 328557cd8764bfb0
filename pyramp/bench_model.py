# ------------------------------------------------------------------------------
# bench_model.py  model bench: full-code linearity and transition noise
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from pyramp import blocks, fine_pairs, model, noise, trim_sweep
from pyramp.linearity import (bisect_transitions, check_record, from_levels, read_sweep,
                              transition_levels, write_sweep)
from pyramp.measure import MeasurementError
from pyramp.spice import Corner, SimulationError, run

SWEEP_LOW  = 0.14
SWEEP_HIGH = 1.06
STEPS_LSB  = 16
BISECT_LSB = 1000


def sweep(converter, calibration):
    """Noiseless codes from 0.14 to 1.06 V in 1/16 LSB steps."""
    step = converter.params.lsb / STEPS_LSB
    inputs = SWEEP_LOW + step * np.arange(int(np.ceil((SWEEP_HIGH - SWEEP_LOW) / step)) + 1)
    codes = model.codes_at(converter, calibration.trim, calibration.stored, inputs, ftrim=calibration.ftrim)
    return inputs, codes, step


def bisection(converter, calibration):
    """Transition levels of the noiseless model to 1/1000 LSB."""
    resolution = converter.params.lsb / BISECT_LSB

    def code_of(inputs):
        return model.codes_at(converter, calibration.trim, calibration.stored, inputs, ftrim=calibration.ftrim)

    return bisect_transitions(code_of, SWEEP_LOW, SWEEP_HIGH, resolution), resolution


def noise_terms(corner, folder, converter, calibration):
    """Transition noise terms from the .noise benches, in LSB of input.

    The ramp time is that of the longest conversion, VREF at the calibrated trim.
    """
    for bench in ("noise_comparator", "noise_ramp", "noise_sampler"):
        run(corner, f"benches/{bench}.sp", folder / bench)
    figures = {**noise.read_comparator(folder / "noise_comparator"),
               **noise.read_ramp(folder / "noise_ramp"),
               **noise.read_sampler(folder / "noise_sampler")}
    params = converter.params
    t_ramp = float(converter.trip_times([params.vref], calibration.trim, ftrim=calibration.ftrim)[0])
    return noise.transition_terms(figures, params, t_ramp)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corner = Corner()
        params, top = blocks.parameters(corner, folder)
        fit_residual = blocks.fit_residual_lsb(top, params)
        ramp_shape = blocks.ramp_shape_lsb(top, params)
        converter = model.Converter(params)
        calibration = model.calibrate(converter.frame, fine=True)
        if calibration.fail:
            raise SimulationError(f"the model's calibration failed at trim {calibration.trim}, "
                                  f"ftrim {calibration.ftrim}")

        terms = noise_terms(corner, folder, converter, calibration)
        errors = trim_sweep.sweep(params)
        worst_error = max(error for error, _ in errors.values())

        # The calibration's span under transition noise against the pairs a fine decision
        spans = fine_pairs.study(params, noise.total(terms))

        # Linearity from the bisection, with the stepped sweep as a check of it
        levels, resolution = bisection(converter, calibration)
        result = from_levels(levels)
        inputs, codes, step = sweep(converter, calibration)
        write_sweep(folder / "sweep.txt", inputs, codes)
        record = transition_levels(*read_sweep(folder / "sweep.txt"), step, SWEEP_LOW, SWEEP_HIGH)
        record_difference = check_record(record, levels, step, resolution, SWEEP_HIGH)
    except (SimulationError, MeasurementError, model.CalibrationStuck, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    table = ["code transition_v dnl_lsb inl_lsb"]
    for code in range(1, 1024):
        dnl = result.dnl[code - 1] if code < 1023 else 0.0
        table.append(f"{code} {result.transitions[code - 1]:.9f} {dnl:.5f} {result.inl[code - 1]:.5f}")
    (folder / "linearity.txt").write_text("\n".join(table) + "\n")

    print(f"model parameters: {params.source}")
    print(f"c_ramp_pf = {params.c_ramp * 1e12:.4f}")
    print(f"g_s = {params.g_s:.5f}")
    print(f"g_p = {params.g_p:.5f}")
    print(f"g_c = {params.g_c:.5f}")
    print(f"delay_ns = {np.mean(params.delay_values) * 1e9:.3f}")
    print(f"delay_spread_ns = {(max(params.delay_values) - min(params.delay_values)) * 1e9:.3f}")
    print(f"fit_residual_lsb = {fit_residual:.4f}")
    print(f"ramp_shape_lsb = {ramp_shape:.4f}")
    print(f"lost_ns = {params.lost_values[-1] * 1e9:.3f}")
    print(f"x_lag_uv = {params.x_lag[-1] * 1e6:.2f}")
    print(f"trim = {calibration.trim}")
    print(f"ftrim = {calibration.ftrim}")
    print(f"stored = {calibration.stored}")
    print(f"span_error_lsb = {fine_pairs.span_error(converter, calibration):.4f}")
    for leg, units in enumerate(params.fine_leg_units()):
        print(f"fine_leg{leg}_units = {units:.4f}")
    print(f"rail_ratio = {params.rail_ratio:.6f}")
    print(f"sweep_trim_low = {min(trim for _, trim in errors.values())}")
    print(f"sweep_trim_high = {max(trim for _, trim in errors.values())}")
    print(f"sweep_error_lsb = {worst_error:.2f}")
    print("transition noise: an estimate from .noise, each term as LSB of input at the trip, "
          "IBIAS sunk by the bench's NMOS mirror")
    for name, value in terms.items():
        print(f"noise_{name}_lsb = {value:.4f}")
    print(f"noise_lsb = {noise.total(terms):.4f}")
    print(f"span under that noise after the calibration, {fine_pairs.SEEDS} seeds, by pairs a fine decision "
          f"(the controller takes {model.FINE_PAIRS})")
    for pairs, values in spans.items():
        print(f"fine_span_mean_lsb_{pairs} = {np.mean(values):.3f}")
        print(f"fine_span_p90_lsb_{pairs} = {np.percentile(values, 90):.3f}")
    print(f"missing_codes = {len(result.missing)}")
    print(f"record_difference_lsb = {record_difference / params.lsb:.4f}")
    print(f"inl_lsb = {result.inl_peak:.4f}")
    print(f"dnl_lsb = {result.dnl_peak:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
