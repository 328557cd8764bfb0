# ------------------------------------------------------------------------------
# linearity.py  transition levels, DNL and INL of a code sweep
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pyramp.measure import MeasurementError

CODES = 1024


@dataclass
class Linearity:
    transitions: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    width: float

    @property
    def dnl_peak(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_peak(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def missing(self):
        return [code for code, value in zip(range(1, CODES - 1), self.dnl) if value <= -1]


# ------------------------------------------------------------------------------
# Sweep records
# ------------------------------------------------------------------------------
def write_sweep(path, inputs, codes):
    lines = ["input_v code"] + [f"{value:.12f} {int(code)}" for value, code in zip(inputs, codes)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_sweep(path):
    """Inputs and codes of a sweep record, refusing anything that is not two numbers a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["input_v", "code"]:
        raise MeasurementError(f"{path}: the header is not 'input_v code'")
    inputs, codes = [], []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where two are expected")
        try:
            value = float(fields[0])
            code = int(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not an input and a code: {' '.join(fields)}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: input not finite")
        inputs.append(value)
        codes.append(code)
    return np.array(inputs), np.array(codes)


# ------------------------------------------------------------------------------
# Transition levels
# ------------------------------------------------------------------------------
def transition_levels(inputs, codes, step, low, high):
    """Input at which each code 1 to 1023 is first reached, the sweep taken in rising input.

    The sweep must run from low to high with no gap wider than step, or it is
    refused as truncated. A code that is never output gets the level of the
    next code reached, so its width is zero, and codes above the last one
    reached get the level just past the sweep's end.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.shape != codes.shape or inputs.ndim != 1:
        raise MeasurementError("inputs and codes differ in shape")
    if len(inputs) < 2:
        raise MeasurementError("fewer than two points")
    if not np.all(np.isfinite(inputs)):
        raise MeasurementError("an input is not finite")
    if np.any(codes < 0) or np.any(codes > CODES - 1):
        raise MeasurementError("a code lies outside 0 to 1023")
    if len(np.unique(inputs)) != len(inputs):
        raise MeasurementError("an input appears twice")

    order = np.argsort(inputs)
    inputs, codes = inputs[order], codes[order]
    if inputs[0] > low + step * 0.01 or inputs[-1] < high - step * 0.01:
        raise MeasurementError(f"the sweep covers {inputs[0]:.4g} to {inputs[-1]:.4g} V, "
                               f"not {low:.4g} to {high:.4g} V")
    widest = float(np.max(np.diff(inputs)))
    if widest > step * 1.01:
        raise MeasurementError(f"the sweep has a gap of {widest:.4g} V, wider than its step {step:.4g} V")

    # First input whose code is at least k, for k = 1 .. 1023
    reached = np.maximum.accumulate(codes)
    padded = np.append(inputs, inputs[-1] + step)
    return padded[np.searchsorted(reached, np.arange(1, CODES), side="left")]


# ------------------------------------------------------------------------------
# DNL and INL
# ------------------------------------------------------------------------------
def linearity(inputs, codes, step, low, high):
    """DNL of codes 1 to 1022 and endpoint-corrected INL of transitions 1 to 1023, in LSB."""
    levels = transition_levels(inputs, codes, step, low, high)
    width = (levels[-1] - levels[0]) / (CODES - 2)
    if width <= 0:
        raise MeasurementError("the first and last transitions coincide")
    dnl = np.diff(levels) / width - 1
    inl = (levels - levels[0]) / width - np.arange(CODES - 1)
    return Linearity(transitions=levels, dnl=dnl, inl=inl, width=width)
