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
RAMP_FIGURES = ("ramp_ua", "source_ua", "ramp_noise_na", "source_noise_na")

# Nodes that share X's charge at its release, in the order of the weights
SAMPLER_NODES = ("x", "bottom", "ramp", "pedestal", "tail")
SAMPLER_FIGURES = ("cs_pf", "tail_cgs_ff",
                   *(f"noise_{node}_uv" for node in SAMPLER_NODES),
                   *(f"noise_{first}_{second}_uv" for index, first in enumerate(SAMPLER_NODES)
                     for second in SAMPLER_NODES[index + 1:]))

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
    """Ramp bench: figures, the current spectra in A^2/Hz and poly resistor noise.

    ramp_spectrum is taken with the bench's NMOS mirror sinking IBIAS and
    source_spectrum with an ideal bias source, so that their difference is
    the bias current's noise.
    """
    folder = Path(folder)
    figures = read_figures(log if log is not None else folder / "run.log", RAMP_FIGURES)
    listing = folder / "noise_ramp_listing.txt"
    figures["poly"] = {}
    for run in ("noise_ramp", "noise_ramp_source"):
        _, devices = read_devices(folder / f"{run}_devices.txt")
        figures["poly"][run] = check_poly_noise(listing, devices)

    figures["ramp_spectrum"] = read_spectrum(folder / "noise_ramp_spectrum.txt")
    figures["source_spectrum"] = read_spectrum(folder / "noise_ramp_source_spectrum.txt")
    if not np.array_equal(figures["ramp_spectrum"][0], figures["source_spectrum"][0]):
        raise MeasurementError("the two ramp spectra are not at the same frequencies")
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
    """Sampler bench: figures, the covariance of the nodes on X (V^2) and poly resistor noise."""
    folder = Path(folder)
    figures = read_figures(log if log is not None else folder / "run.log", SAMPLER_FIGURES)
    _, devices = read_devices(folder / "noise_sampler_devices.txt")
    figures["poly"] = check_poly_noise(folder / "noise_sampler_listing.txt", devices)
    figures["x_covariance"] = covariance(figures, SAMPLER_NODES)
    return figures


# ------------------------------------------------------------------------------
# Charge on X at its release
# ------------------------------------------------------------------------------
def covariance(figures, nodes):
    """Covariance (V^2) of the node voltages, from the rms noise of each node and of each pair difference (uV).

    The noise of v(a) - v(b) is var(a) + var(b) - 2 cov(a, b). A pair whose
    correlation comes out beyond 1 cannot come from one circuit and is refused.
    """
    try:
        rms = np.array([figures[f"noise_{node}_uv"] for node in nodes]) * 1e-6
        matrix = np.diag(rms ** 2)
        for i, first in enumerate(nodes):
            for j in range(i + 1, len(nodes)):
                pair = (figures[f"noise_{first}_{nodes[j]}_uv"] * 1e-6) ** 2
                matrix[i, j] = matrix[j, i] = (matrix[i, i] + matrix[j, j] - pair) / 2
    except KeyError as missing:
        raise MeasurementError(f"no figure {missing.args[0]}") from None
    if np.any(rms <= 0) or not np.all(np.isfinite(matrix)):
        raise MeasurementError("a node noise that is not positive and finite")
    correlation = matrix / np.outer(rms, rms)
    if np.any(np.abs(correlation) > 1 + 1e-4):
        i, j = np.unravel_index(np.argmax(np.abs(correlation)), correlation.shape)
        raise MeasurementError(f"nodes {nodes[i]} and {nodes[j]} correlate by {correlation[i, j]:.4f}")
    return matrix


def combination_rms(matrix, weights):
    """Rms of the weighted sum of the nodes whose covariance is matrix."""
    weights = np.asarray(weights, dtype=float)
    matrix = np.asarray(matrix, dtype=float)
    if matrix.shape != (len(weights), len(weights)):
        raise MeasurementError(f"{len(weights)} weights for a covariance of shape {matrix.shape}")
    variance = float(weights @ matrix @ weights)
    scale = float(np.abs(weights) @ np.abs(matrix) @ np.abs(weights))
    if variance < -1e-9 * scale:
        raise MeasurementError(f"negative variance {variance:.4g} V^2 of the combination")
    return math.sqrt(max(variance, 0.0))


def release_weights(figures, g_s, g_c, g_p):
    """Weights of the SAMPLER_NODES in X's charge over its whole capacitance.

    X's charge is C_total v(X) less each coupling capacitance times the
    voltage of its far node. The comparator's tail couples through the input
    device's gate-source capacitance, whose share of C_total is g_s times its
    ratio to C_s.
    """
    if not (figures["cs_pf"] > 0 and figures["tail_cgs_ff"] >= 0):
        raise MeasurementError(f"C_s of {figures['cs_pf']} pF and a tail coupling of {figures['tail_cgs_ff']} fF")
    g_tail = g_s * figures["tail_cgs_ff"] * 1e-15 / (figures["cs_pf"] * 1e-12)
    return np.array([1.0, -g_s, -g_c, -g_p, -g_tail])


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
def lsb_at_x(params):
    """Move of X for one LSB of input."""
    return params.g_s * params.lsb


def lsb_on_ramp(params):
    """Move of the trip level on RAMP for one LSB of input, g_s / g_c of the LSB."""
    return params.lsb * params.g_s / params.g_c


def transition_terms(figures, params, t_ramp):
    """Rms terms of the trip in LSB of input.

    figures holds the X-referred comparator noise by group (comparator_x_uv,
    reference_x_uv, switches_x_uv), the covariance of the nodes on X at its
    release (x_covariance, with cs_pf and tail_cgs_ff), and the ramp current
    spectra with the bench's bias sink and with an ideal bias (ramp_spectrum,
    source_spectrum, each as frequency and A^2/Hz). A noise voltage at X moves
    the trip by its ratio to lsb_at_x, and a charge on RAMP by its voltage's
    ratio to lsb_on_ramp.
    """
    for name in ("g_s", "g_c", "g_p", "c_ramp", "lsb"):
        if not getattr(params, name) > 0:
            raise MeasurementError(f"{name} = {getattr(params, name)}")
    if not t_ramp > 0:
        raise MeasurementError(f"ramp time {t_ramp} s")
    needed = ("comparator_x_uv", "reference_x_uv", "switches_x_uv", "x_covariance", "cs_pf",
              "tail_cgs_ff", "ramp_spectrum", "source_spectrum")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasurementError(f"no figure {', '.join(missing)}")

    at_x = lsb_at_x(params)
    on_ramp = lsb_on_ramp(params)
    weights = release_weights(figures, params.g_s, params.g_c, params.g_p)
    release = combination_rms(figures["x_covariance"], weights)

    with_sink = ramp_charge_rms(*figures["ramp_spectrum"], t_ramp)
    source = ramp_charge_rms(*figures["source_spectrum"], t_ramp)
    if with_sink < source * (1 - 1e-6):
        raise MeasurementError(f"the ramp charge with the bias sink ({with_sink:.4g} C) is below "
                               f"the ramp source's alone ({source:.4g} C)")
    bias = math.sqrt(max(with_sink ** 2 - source ** 2, 0.0))

    return {
        "comparator":   figures["comparator_x_uv"] * 1e-6 / at_x,
        "reference":    figures["reference_x_uv"] * 1e-6 / at_x,
        "switches":     figures["switches_x_uv"] * 1e-6 / at_x,
        "x_release":    release / at_x,
        "ramp_current": source / params.c_ramp / on_ramp,
        "bias_current": bias / params.c_ramp / on_ramp,
    }


def total(terms):
    """Root sum of squares of the terms."""
    values = list(terms.values())
    if not values:
        raise MeasurementError("no noise terms")
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise MeasurementError("a noise term that is negative or not finite")
    return math.sqrt(math.fsum(value ** 2 for value in sorted(values)))
