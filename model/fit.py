"""Parameters of the behavioural model from the piece, comparator and trim benches."""

import math
import re
from pathlib import Path

import numpy as np

from measure import piece, wrdata
from measure.wrdata import DataError

UNIT = 2e-6
NOMINAL_MASTER = 1e-6
STANDING = 1.5

# piece, column of the piece bench, segment in x at a master of 1 ua
PIECES = piece.PIECES
COMPARATORS = [("low", "lo"), ("mid", "mid"), ("high", "hi")]
BITS = 5
LEAST_POINTS = 10

# a fitted coefficient must keep the design's sign and lie within this factor of it; mirror ratios and
# corners move them by a few tens of percent, a wrong fold or a lost copy by a factor of 2 or a sign
COEFFICIENT_FACTOR = 1.6
# the quadratic law of a piece within its segment, in units of 2 ua
LAW_LIMIT = 0.02
BREAKPOINT_LIMIT = 0.3
WIDTH_LIMIT = 0.3
TRIM_RESIDUAL_LIMIT = 0.25
GAIN_LIMITS = (0.9, 1.1)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)", re.IGNORECASE)


class FitError(DataError):
    pass


def printed_figures(path):
    """The 'name = number' lines of an ngspice log; the last value of a name counts."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            figures[found.group(1).lower()] = float(found.group(2))
    return figures


def figure(figures, name, path="log"):
    try:
        value = figures[name]
    except KeyError:
        raise DataError(f"{path}: {name} was not printed") from None
    if not math.isfinite(value):
        raise DataError(f"{path}: {name} is not finite")
    return value


def design_pieces(path):
    """Centre and A, B, C of each piece of the design's fit."""
    return {name: dict(zip(("m", "A", "B", "C"), values)) for name, values in piece.load_fit(path).items()}


def check_coefficient(label, fitted, wanted):
    if math.copysign(1, fitted) != math.copysign(1, wanted):
        raise FitError(f"{label} is {fitted:.4g}, of the opposite sign to the design's {wanted:.4g}")
    ratio = fitted / wanted
    if not 1 / COEFFICIENT_FACTOR <= ratio <= COEFFICIENT_FACTOR:
        raise FitError(f"{label} is {fitted:.4g}, {ratio:.2f} times the design's {wanted:.4g}")


def fit_trim(data, path="trim.dat"):
    """Fixed part and bit weights of the master, in A, from the master at every code."""
    codes = wrdata.column(data, "trim_code", path)
    master = wrdata.column(data, "master", path)
    if sorted(codes.astype(int).tolist()) != list(range(2 ** BITS)) or np.any(codes != np.round(codes)):
        raise DataError(f"{path}: the codes are not 0 to {2 ** BITS - 1}, each once")
    order = np.argsort(codes)
    codes, master = codes[order].astype(int), master[order]
    if np.any(master <= 0):
        raise FitError(f"{path}: a master current is not positive")
    bits = np.array([[(code >> bit) & 1 for bit in reversed(range(BITS))] for code in codes], dtype=float)
    design = np.column_stack([np.ones(len(codes)), bits])
    solution, *_ = np.linalg.lstsq(design, master, rcond=None)
    fixed, weights = solution[0], solution[1:]
    if fixed <= 0 or np.any(weights <= 0):
        raise FitError(f"{path}: a bit of the trim takes current away")
    residual = np.max(np.abs(design @ solution - master)) / weights[-1]
    if residual > TRIM_RESIDUAL_LIMIT:
        raise FitError(f"{path}: the master departs from its binary weights by {residual:.2f} of an lsb")
    parameters = {"master_fixed": fixed}
    for bit, weight in zip(reversed(range(BITS)), weights):
        parameters[f"master_bit{bit}"] = weight
    return parameters, dict(zip(codes.tolist(), master.tolist())), residual


def master_at(parameters, code, bias_scale=1.0):
    total = parameters["master_fixed"]
    for bit in range(BITS):
        total += parameters[f"master_bit{bit}"] * ((code >> bit) & 1)
    return bias_scale * total


def fit_pieces(data, master, design, path="piece.dat"):
    """A, B and C of each piece in units of 2 ua at a master of 1 ua, with u = x - centre."""
    if not master > 0:
        raise DataError("the master current of the piece run is not known")
    scale = master / NOMINAL_MASTER
    x = wrdata.column(data, "isrc", path) / UNIT / scale

    # the ramp starts after a hold at its first level
    rising = np.flatnonzero(np.diff(x) > 0)
    if rising.size == 0:
        raise DataError(f"{path}: isrc does not rise")
    start = rising[0]
    x = x[start:]
    if np.any(np.diff(x) <= 0):
        raise DataError(f"{path}: isrc does not rise through the sweep")
    parameters, laws = {}, {}
    for index, (name, column, (low, high)) in enumerate(PIECES):
        value = wrdata.column(data, column, path)[start:] / UNIT / scale - STANDING
        inside = (x >= low - 1e-9) & (x <= high + 1e-9)
        if np.count_nonzero(inside) < LEAST_POINTS:
            raise DataError(f"{path}: fewer than {LEAST_POINTS} points in the segment of {name}")
        centre = design[name]["m"]
        u = x[inside] - centre
        a, b, c = np.polyfit(u, value[inside], 2)
        law = np.max(np.abs(value[inside] - np.polyval((a, b, c), u)))
        if law > LAW_LIMIT:
            raise FitError(f"{path}: {name} departs from a quadratic by {100 * law:.2f}% of 2 ua")
        for key, fitted in (("A", a), ("B", b), ("C", c)):
            check_coefficient(f"{key} of {name}", fitted, design[name][key])
        parameters[f"centre{index}"] = centre
        parameters[f"a{index}"] = a
        parameters[f"b{index}"] = b
        parameters[f"c{index}"] = c
        laws[name] = law
    return parameters, laws


def fit_comparators(figures, design_breakpoints, path="comparator log"):
    """Breakpoint and handover width of each comparator, in x at a master of 1 ua."""
    if figure(figures, "missing_measurements", path) != 0:
        raise FitError(f"{path}: the comparator bench missed a measurement")
    parameters = {}
    for (name, label), wanted in zip(COMPARATORS, design_breakpoints):
        point = figure(figures, f"cmp_{label}_switch_x", path)
        width = figure(figures, f"cmp_{label}_width_x", path)
        if abs(point - wanted) > BREAKPOINT_LIMIT:
            raise FitError(f"{path}: comparator {label} switches at x = {point:.3f}, not near {wanted:g}")
        if not 0 < width <= WIDTH_LIMIT:
            raise FitError(f"{path}: comparator {label} hands over across {width:.3f} of x")
        parameters[f"break_{name}"] = point
        parameters[f"width_{name}"] = width
    return parameters


def fit_gain(figures, path="trim log"):
    gain = figure(figures, "mirror_gain", path)
    if not GAIN_LIMITS[0] <= gain <= GAIN_LIMITS[1]:
        raise FitError(f"{path}: output mirror gain {gain:.4f} is outside {GAIN_LIMITS[0]} to {GAIN_LIMITS[1]}")
    ratio = figure(figures, "cmp_ratio", path)
    if not 3 < ratio < 5:
        raise FitError(f"{path}: trim comparator trips at {ratio:.3f} masters, not near 4")
    return {"mirror_gain": gain, "cmp_ratio": ratio}


def model_card(parameters, name="tanhmodel"):
    """An ngspice .model line of the Verilog-A module with these parameters."""
    lines = [f".model {name} copixeltanh"]
    lines += [f"+ {key}={value:.8g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"
