# ------------------------------------------------------------------------------
# linearity.py  transition levels, DNL and INL of a transfer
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
# Bisection
# ------------------------------------------------------------------------------
def bisect_transitions(code_of, low, high, resolution):
    """Input at which each code 1 to 1023 is first reached, by bisection of a transfer.

    code_of maps an array of inputs to their codes and must not fall as the
    input rises. Each level is the lowest input found with a code of at least
    k, within resolution above the true one. A code never reached by high
    gets the level high, and a code that is skipped gets the level of the
    next, so that both read as missing.
    """
    if not (math.isfinite(low) and math.isfinite(high) and high > low):
        raise MeasurementError(f"the range {low} to {high} V is empty")
    if not resolution > 0:
        raise MeasurementError(f"resolution {resolution} V")

    def checked(inputs):
        codes = np.asarray(code_of(inputs))
        if codes.shape != inputs.shape:
            raise MeasurementError(f"{codes.shape} codes for {inputs.shape} inputs")
        if np.any(codes < 0) or np.any(codes > CODES - 1):
            raise MeasurementError("a code lies outside 0 to 1023")
        return codes

    wanted = np.arange(1, CODES)
    first = checked(np.array([low]))[0]
    if first >= 1:
        raise MeasurementError(f"code {first} at {low:.4g} V, so the first transition lies below the range")

    below = np.full(wanted.shape, float(low))
    above = np.full(wanted.shape, float(high))
    for _ in range(math.ceil(math.log2((high - low) / resolution))):
        middle = (below + above) / 2
        reached = checked(middle) >= wanted
        above = np.where(reached, middle, above)
        below = np.where(reached, below, middle)
    return above


def check_record(record_levels, levels, step, resolution, high):
    """Largest difference of a stepped sweep's transition levels from the bisected ones.

    A sweep finds each transition at its first point at or above it, so its
    level may lie up to one step above the bisected level and never more than
    the resolution below. A code that the bisection does not reach by high
    must lie at or past high in the record too.
    """
    record_levels = np.asarray(record_levels, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if record_levels.shape != levels.shape or levels.shape != (CODES - 1,):
        raise MeasurementError("the record and the bisection do not hold 1023 levels each")
    margin = 1e-12
    inside = levels < high
    early = np.flatnonzero(~inside & (record_levels < high - margin))
    if len(early):
        raise MeasurementError(f"code {early[0] + 1} is reached in the record at {record_levels[early[0]]:.6g} V "
                               f"and never by the bisection")
    difference = record_levels[inside] - levels[inside]
    wrong = np.flatnonzero((difference < -resolution - margin) | (difference > step + margin))
    if len(wrong):
        code = np.flatnonzero(inside)[wrong[0]] + 1
        raise MeasurementError(f"transition {code} of the record is {difference[wrong[0]]:.4g} V from the "
                               f"bisection, outside -{resolution:.3g} to {step:.3g} V")
    return float(np.max(np.abs(difference))) if len(difference) else 0.0


# ------------------------------------------------------------------------------
# DNL and INL
# ------------------------------------------------------------------------------
def from_levels(levels):
    """DNL of codes 1 to 1022 and endpoint-corrected INL of transitions 1 to 1023, in LSB."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,):
        raise MeasurementError(f"{levels.shape} transition levels where 1023 are expected")
    if np.any(np.diff(levels) < 0):
        raise MeasurementError("the transition levels fall")
    width = (levels[-1] - levels[0]) / (CODES - 2)
    if width <= 0:
        raise MeasurementError("the first and last transitions coincide")
    dnl = np.diff(levels) / width - 1
    inl = (levels - levels[0]) / width - np.arange(CODES - 1)
    return Linearity(transitions=levels, dnl=dnl, inl=inl, width=width)


def linearity(inputs, codes, step, low, high):
    """DNL and INL from the transition levels of a stepped sweep."""
    return from_levels(transition_levels(inputs, codes, step, low, high))
