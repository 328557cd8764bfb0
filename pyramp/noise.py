# ------------------------------------------------------------------------------
# noise.py  transition noise terms from the .noise benches
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

from pyramp.measure import MeasurementError, read_record

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
DEVICE = re.compile(r"^onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$")
ELEMENT = re.compile(r"^\s*\d+\s*:\s*([rb]\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)")

COMPARATOR_FIGURES = ("preamp_gain", "x_gain_ramp", "stage1_noise_uv", "x_noise_uv")
RAMP_FIGURES = ("ramp_ua", "ramp_noise_na")
SAMPLER_FIGURES = ("x_reset_uv", "cs_sample_uv", "v015_bottom_uv")

# Blocks of the comparator bench by instance. The ramp source appears only
# through its IBCMP leg there, because RAMP is held by a source.
COMPARATOR_GROUPS = {
    "xc": "comparator",
    "xramp": "comparator",
    "xdiv": "reference",
    "rref": "reference",
    "xs": "switches",
}

SPAN_LOW = 0.1
SPAN_HIGH = 1e9


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def _text(source):
    if isinstance(source, Path) or "\n" not in str(source):
        path = Path(source)
        if not path.is_file():
            raise MeasurementError(f"{path}: no such record")
        return path.read_text(errors="replace")
    return source


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise MeasurementError(f"{where}: not a number: {word}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: not finite: {word}")
    return value


def read_figures(source, names):
    """The named figures of a bench log, printed as 'name = number'.

    A log with an error line, a missing or repeated name, or a value that is
    not a number is refused.
    """
    figures = {}
    for number, line in enumerate(_text(source).splitlines(), start=1):
        if line.startswith("error:"):
            raise MeasurementError(f"line {number}: {line.strip()}")
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in figures:
            raise MeasurementError(f"line {number}: {name} printed twice")
        figures[name] = _number(match.group(2), f"line {number}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"no figure {', '.join(missing)} in the log")
    return figures


def read_devices(source):
    """Integrated output noise of each device (rms), from ngspice's 'print all' of the noise summary.

    Returns the total and a dict of device totals. Sub-sources of a device
    (thermal, flicker, gate and body parts) are left out.
    """
    entries = {}
    total = None
    for number, line in enumerate(_text(source).splitlines(), start=1):
        if not line.strip() or not line.startswith("onoise_total"):
            continue
        match = DEVICE.match(line)
        if not match:
            raise MeasurementError(f"line {number}: not a noise summary line: {line.strip()}")
        value = _number(match.group(2), f"line {number}")
        if value < 0:
            raise MeasurementError(f"line {number}: negative noise: {line.strip()}")
        if match.group(1) is None:
            total = value
        else:
            entries[match.group(1)] = value
    if total is None:
        raise MeasurementError("no onoise_total in the noise summary")

    devices = {}
    for name, value in entries.items():
        parts = [name[:k] for k in range(1, len(name)) if name[k] in "._"]
        if not any(part in entries for part in parts):
            devices[name] = value
    if not devices:
        raise MeasurementError("no device in the noise summary")
    return total, devices


def _instance(device):
    """Instance path of a flattened device name, without its type letter."""
    return device.split(".", 1)[1] if "." in device else device


def poly_resistors(source):
    """Poly resistors of an expanded ngspice listing, each with its R and B elements.

    A poly resistor is a kit subcircuit that holds a resistor with a model of
    its own (the head and body models of res_high_po and res_xhigh_po).
    """
    elements = []
    for line in _text(source).splitlines():
        match = ELEMENT.match(line)
        if match:
            elements.append((match.group(1), match.group(4)))

    def parent(name):
        return _instance(name).rsplit(".", 1)[0]

    owners = {parent(name) for name, model in elements
              if name.startswith("r.") and model.startswith(parent(name) + ":")}
    found = {}
    for name, _ in elements:
        if parent(name) in owners:
            found.setdefault(parent(name), []).append(name)
    return found


def check_poly_noise(listing, devices):
    """Noise of every poly resistor in a bench, by instance; refuses a silent one.

    ngspice turns a resistor with a voltage-dependent value into a B source,
    which makes no noise, so such an element is refused as well as a resistor
    missing from the summary or at zero.
    """
    found = poly_resistors(listing)
    if not found:
        raise MeasurementError("no poly resistor in the listing")
    noise = {}
    silent = []
    for owner, names in sorted(found.items()):
        squares = 0.0
        for name in names:
            value = devices.get(name)
            if name.startswith("b."):
                silent.append(f"{name} (a B source)")
            elif value is None:
                silent.append(f"{name} (not in the noise summary)")
            elif value <= 0:
                silent.append(f"{name} (zero)")
            else:
                squares += value ** 2
        label = owner[:-3] if owner.endswith(".x0") else owner
        noise[label] = math.sqrt(squares)
    if silent:
        raise MeasurementError("poly resistor without noise: " + ", ".join(silent))
    return noise


def group_noise(devices, groups, prefix=""):
    """Root sum of squares of the device noise by block, the rest under 'bench'."""
    sums = {}
    for device, value in devices.items():
        path = _instance(device)
        if prefix and path.startswith(prefix):
            path = path[len(prefix):]
        group = groups.get(path.split(".")[0], "bench")
        sums[group] = sums.get(group, 0.0) + value ** 2
    return {group: math.sqrt(square) for group, square in sums.items()}


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def read_comparator(folder, log=None):
    """Comparator bench: figures, X-referred noise by group (uV) and poly resistor noise."""
    folder = Path(folder)
    figures = read_figures(log if log is not None else folder / "run.log", COMPARATOR_FIGURES)
    summary, devices = read_devices(folder / "noise_comparator_devices.txt")
    stage1_uv = figures["stage1_noise_uv"]
    if abs(summary * 1e6 - stage1_uv) > 1e-3 * stage1_uv:
        raise MeasurementError(f"device summary total {summary * 1e6:.4g} uV against {stage1_uv:.4g} uV printed")
    for group, value in group_noise(devices, COMPARATOR_GROUPS).items():
        figures[f"{group}_x_uv"] = value * 1e6 / figures["preamp_gain"]
    figures["poly"] = check_poly_noise(folder / "noise_comparator_listing.txt", devices)
    return figures


def read_ramp(folder, log=None):
    """Ramp bench: figures, the current spectrum in A^2/Hz and poly resistor noise."""
    folder = Path(folder)
    figures = read_figures(log if log is not None else folder / "run.log", RAMP_FIGURES)
    _, devices = read_devices(folder / "noise_ramp_devices.txt")
    figures["poly"] = check_poly_noise(folder / "noise_ramp_listing.txt", devices)

    figures["ramp_spectrum"] = read_spectrum(folder / "noise_ramp_spectrum.txt")
    return figures


def read_spectrum(path):
    """Ramp current spectrum written by wrdata, as frequencies and densities in A^2/Hz."""
    record = read_record(path)
    if set(record) != {"frequency", "density"}:
        raise MeasurementError(f"{path}: columns {sorted(record)}, not frequency and density")
    freq = np.array(record["frequency"])
    density = np.array(record["density"])
    if freq[0] > SPAN_LOW * 1.001 or freq[-1] < SPAN_HIGH * 0.999:
        raise MeasurementError(f"{path}: the spectrum does not cover {SPAN_LOW} Hz to {SPAN_HIGH:.0e} Hz")
    return freq, density ** 2


def read_sampler(folder, log=None):
    """Sampler bench: figures and poly resistor noise of each phase."""
    folder = Path(folder)
    figures = read_figures(log if log is not None else folder / "run.log", SAMPLER_FIGURES)
    listing = folder / "noise_sampler_listing.txt"
    poly = {}
    for phase in ("reset", "input", "tap"):
        _, devices = read_devices(folder / f"noise_sampler_{phase}_devices.txt")
        poly[phase] = check_poly_noise(listing, devices)
    figures["poly"] = poly
    return figures


# ------------------------------------------------------------------------------
# Ramp charge
# ------------------------------------------------------------------------------
def _density(freq, s_i, points):
    if np.all(s_i > 0):
        return np.exp(np.interp(np.log(points), np.log(freq), np.log(s_i)))
    return np.interp(points, freq, s_i)


def ramp_charge_rms(freq, s_i, t_ramp):
    """Rms charge (C) of the ramp current noise integrated over t_ramp.

    s_i is the one-sided current density in A^2/Hz at the frequencies freq,
    taken as a power law between points. The integral of
    s_i(f) |sin(pi f t_ramp) / (pi f)|^2 runs from the lowest to the highest
    point only. Below the lowest point nothing is counted, because that noise
    moves every conversion of a record alike, as an offset.
    """
    freq = np.asarray(freq, dtype=float)
    s_i = np.asarray(s_i, dtype=float)
    if freq.ndim != 1 or freq.shape != s_i.shape or len(freq) < 2:
        raise MeasurementError("the spectrum needs two or more points, as many densities as frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s_i))):
        raise MeasurementError("the spectrum holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("the frequencies must be positive and rising")
    if np.any(s_i < 0):
        raise MeasurementError("a negative noise density")
    if not t_ramp > 0:
        raise MeasurementError(f"ramp time {t_ramp} s")

    # The kernel oscillates with period 1/t_ramp. Up to 64 periods it is
    # sampled 32 times a period, and above that its mean 1/(2 pi^2 f^2) is used.
    corner = 64.0 / t_ramp
    top = min(freq[-1], corner)
    square = 0.0
    if top > freq[0]:
        grid = np.union1d(np.arange(freq[0], top, 1.0 / (32.0 * t_ramp)),
                          np.geomspace(freq[0], top, 4000))
        grid = grid[grid <= top]
        kernel = (np.sin(np.pi * grid * t_ramp) / (np.pi * grid)) ** 2
        square += np.trapezoid(_density(freq, s_i, grid) * kernel, grid)
    if freq[-1] > corner:
        grid = np.geomspace(max(corner, freq[0]), freq[-1], 4000)
        square += np.trapezoid(_density(freq, s_i, grid) / (2.0 * (np.pi * grid) ** 2), grid)
    return math.sqrt(square)


# ------------------------------------------------------------------------------
# Transition terms
# ------------------------------------------------------------------------------
def transition_terms(figures, g_s, g_c, c_ramp, t_ramp):
    """Rms terms of the trip, each as an error of the ramp voltage (V on RAMP).

    figures holds the X-referred comparator noise by group (comparator_x_uv,
    reference_x_uv, switches_x_uv), x_reset_uv at X, cs_sample_uv on the C_s
    bottom plate and ramp_spectrum as (frequency, A^2/Hz).
    """
    for name, value in (("g_s", g_s), ("g_c", g_c), ("c_ramp", c_ramp), ("t_ramp", t_ramp)):
        if not value > 0:
            raise MeasurementError(f"{name} = {value}")
    needed = ("comparator_x_uv", "reference_x_uv", "switches_x_uv", "x_reset_uv",
              "cs_sample_uv", "ramp_spectrum")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasurementError(f"no figure {', '.join(missing)}")

    freq, s_i = figures["ramp_spectrum"]
    return {
        "comparator":   figures["comparator_x_uv"] * 1e-6 / g_c,
        "reference":    figures["reference_x_uv"] * 1e-6 / g_c,
        "switches":     figures["switches_x_uv"] * 1e-6 / g_c,
        "x_reset":      figures["x_reset_uv"] * 1e-6 / g_c,
        "cs_sampling":  g_s * figures["cs_sample_uv"] * 1e-6 / g_c,
        "ramp_current": ramp_charge_rms(freq, s_i, t_ramp) / c_ramp,
    }


def total(terms):
    """Root sum of squares of the terms."""
    values = list(terms.values())
    if not values:
        raise MeasurementError("no noise terms")
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise MeasurementError("a noise term that is negative or not finite")
    return math.sqrt(math.fsum(value ** 2 for value in sorted(values)))
