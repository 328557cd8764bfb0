# ------------------------------------------------------------------------------
# measure.py  ramp flatness and simulator record reading
# ------------------------------------------------------------------------------
import math
from pathlib import Path


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def read_record(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data")
    names, rows = lines[0], lines[1:]
    columns = [[] for _ in names]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(row)} fields where the header has {len(names)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {' '.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: not finite: {' '.join(row)}")
        for column, value in zip(columns, values):
            column.append(value)
    return dict(zip(names, columns))


# ------------------------------------------------------------------------------
# Flatness
# ------------------------------------------------------------------------------
def flatness_pct(volts, amps, low=0.0, high=1.0, step=0.05):
    """Peak-to-peak change of the ramp current from low to high volts, in % of its mean.

    The record must cover the whole range with no gap wider than step, because a
    truncated sweep would hide the bow at the end that it misses.
    """
    if len(volts) != len(amps):
        raise MeasurementError(f"{len(volts)} voltages against {len(amps)} currents")
    points = sorted(zip(volts, amps))
    if not all(math.isfinite(v) and math.isfinite(i) for v, i in points):
        raise MeasurementError("the record holds a value that is not finite")
    inside = [(v, i) for v, i in points if low - 1e-9 <= v <= high + 1e-9]
    if len(inside) < 3:
        raise MeasurementError(f"fewer than three points between {low} and {high} V")
    covered = [low, *(v for v, _ in inside), high]
    widest = max(b - a for a, b in zip(covered, covered[1:]))
    if widest > step + 1e-9:
        raise MeasurementError(f"the record leaves a gap of {widest:.3g} V between {low} and {high} V")

    currents = [i for _, i in inside]
    mean = sum(currents) / len(currents)
    if mean == 0 or any(i * mean <= 0 for i in currents):
        raise MeasurementError("the current changes sign or is zero inside the range")
    return 100.0 * (max(currents) - min(currents)) / abs(mean)


def worst(figures):
    """The largest figure and its name, the first name where two are equal."""
    if not figures:
        raise MeasurementError("no figures to choose from")
    name = max(sorted(figures), key=lambda key: figures[key])
    return name, figures[name]
