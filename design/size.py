"""Counts and lengths of the four pieces from the fit and the gm/ID tables, set beside those in the cells.

Counts are of 40 nA static units or of 1/60 of the input mirror; a unit of another length carries its
count times the unit length over its own. A signed current is positive when the piece sinks it from its
output node and negative when it sources it. Each piece subtracts the constant 2 a ib of its square term
with a reference squarer, so the c term carries only 3 uA + 2 uA C less the b term."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from design import fit, gmid

ROOT = Path(__file__).resolve().parent.parent
FIT = ROOT / "build" / "fit.json"
CELLS = ROOT / "cells"
OUT = ROOT / "build" / "size.json"

SCALE = 2e-6
UNIT = 40e-9
OFFSET = 3e-6
STANDING = 6e-6
INPUT_UNITS = 60
COPY_UNITS = 24
GAIN = COPY_UNITS / INPUT_UNITS * SCALE
QUAD_FINGERS = 4
SQUARER = {"device": "nfet_01v8_lvt", "length": 16.0, "width": 0.42 * QUAD_FINGERS}
UNIT_LENGTH = {"pfet": 8.0, "nfet": 16.0}
SEGMENTS = {"inner": (0.0, fit.BREAKPOINT), "outer": (fit.BREAKPOINT, fit.END)}
CORNERS = ("tt", "ss")
SIZING_CORNER = "tt"
STEP = 0.01
BIAS_RANGE = (0.05e-6, 1.0e-6)


class SizingError(RuntimeError):
    pass


class Curve:
    """Gate voltage against drain current of one device, interpolated in log current."""

    def __init__(self, vgs, current):
        vgs = np.asarray(vgs, dtype=float)
        current = np.asarray(current, dtype=float)
        keep = current > 0
        vgs, current = vgs[keep], current[keep]
        if current.size < 4 or np.any(np.diff(current) <= 0):
            raise SizingError("the drain current does not rise monotonically with vgs")
        self.low, self.high = current[0], current[-1]
        self.spline = PchipInterpolator(np.log(current), vgs, extrapolate=False)

    def vgs(self, current):
        if not self.low <= current <= self.high:
            raise SizingError(f"{current:.3g} A is outside the curve, {self.low:.3g} to {self.high:.3g} A")
        return float(self.spline(np.log(current)))


def quad(curve, bias, ix):
    """i3 + i4 - 2 ib of the translinear quad for each ix, from vgs(i3) + vgs(i4) = 2 vgs(ib) and i3 - i4 = ix."""
    target = 2 * curve.vgs(bias)
    square = []
    for step in np.abs(np.atleast_1d(np.asarray(ix, dtype=float))):
        # the smaller of i3 and i4 lies between the foot of the curve and ib
        def balance(small):
            return curve.vgs(small) + curve.vgs(small + step) - target

        if balance(curve.low) > 0:
            raise SizingError(f"ix = {step:.3g} A turns the quad off below the foot of the curve")
        small = brentq(balance, curve.low, bias, xtol=1e-12 * bias, rtol=1e-12)
        square.append(2 * small + step - 2 * bias)
    return np.array(square)


def reach(segment):
    """Largest |u| over the segment."""
    start, stop = SEGMENTS[segment]
    return max(stop - fit.CENTRES[segment], fit.CENTRES[segment] - start)


def coefficient(curve, segment, centre, bias, gain=GAIN, step=STEP):
    """Least-squares k of i3 + i4 - 2 ib = k u^2 over one segment, and the largest residual, both in A."""
    start, stop = segment
    x = np.linspace(start, stop, round((stop - start) / step) + 1)
    u = x - centre
    square = quad(curve, bias, -gain * u)
    k = float(np.dot(square, u ** 2) / np.dot(u ** 2, u ** 2))
    return k, float(np.abs(square - k * u ** 2).max())


def squarer_curve(corner, folder=gmid.OUT):
    # the tables are swept at vds = 0.9 v and the quad's devices sit lower, so k leaves out the drain effect
    table = gmid.load(SQUARER["device"], corner, Path(folder))
    lengths = sorted(set(table["L"].tolist()))
    length = min(lengths, key=lambda value: abs(value - SQUARER["length"]))
    rows = np.isclose(table["L"], length)
    current = table["id_per_w"][rows] * SQUARER["width"]
    return Curve(table["vgs"][rows], current), length


def bias_for(curve, segment, centre, wanted):
    """The ib at which the quad's coefficient k equals wanted, in A."""
    def miss(bias):
        return coefficient(curve, segment, centre, bias)[0] - wanted

    # below a quarter of the largest ix the quad turns off
    start, stop = segment
    largest = GAIN * max(abs(start - centre), abs(stop - centre))
    low, high = max(BIAS_RANGE[0], 1.05 * largest / 4), BIAS_RANGE[1]
    try:
        if miss(low) * miss(high) > 0:
            raise SizingError(f"no ib from {low:.3g} to {high:.3g} A gives k = {wanted:.3g} A")
    except SizingError as problem:
        raise SizingError(f"segment centred at {centre:g}: {problem}") from None
    return brentq(miss, low, high, xtol=1e-12)


def exact(piece, a, curve):
    """Exact signed counts of one piece for its a (copies of i3 + i4) and the squarer curve."""
    m = piece["m"]
    name = piece["piece"].split("_")[0]
    wanted = SCALE * abs(piece["A"]) / a
    b = abs(piece["B"]) * INPUT_UNITS
    constant = OFFSET + SCALE * piece["C"] - b / INPUT_UNITS * (STANDING + SCALE * m)
    return {
        "copy": float(COPY_UNITS),
        "centring": -(COPY_UNITS / INPUT_UNITS * STANDING + GAIN * m) / UNIT,
        "ib": -bias_for(curve, SEGMENTS[name], fit.CENTRES[name], wanted) / UNIT,
        "b": b,
        "c": constant / UNIT,
    }


def error_pct(term, difference, piece, reach, wanted):
    """Peak error over the segment, in % of 2 uA, of a count that is off by difference from wanted."""
    if term == "b":
        current = abs(difference) / INPUT_UNITS * SCALE * reach
    elif term == "c":
        current = abs(difference) * UNIT
    elif term == "ib":
        # the square term goes as 1 / ib in the square-law limit
        current = SCALE * abs(piece["A"]) * reach ** 2 * abs(difference / wanted)
    else:
        return None
    return 100 * current / SCALE


def units(parameters, kind):
    """Static or input units of one device line: its count, scaled by its length against the unit's."""
    count = float(parameters.get("m", 1))
    return count * kind / float(parameters["l"])


def netlist(path):
    """Signed counts of one piece cell: the input copy, centring, ib, b and c, and its a."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no cell")
    found = {}
    for line in path.read_text().splitlines():
        body = line.partition("$")[0]
        words = body.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None or "fet" not in model:
            continue
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        sign = 1 if "nfet" in model else -1
        name = words[0].lower()
        static = UNIT_LENGTH["nfet" if sign > 0 else "pfet"]
        if name == "xic1":
            found["copy"] = units(parameters, 1.0)
        elif name == "xce1":
            found["centring"] = sign * units(parameters, static)
        elif name == "xib1":
            found["ib"] = sign * units(parameters, static)
        elif name == "xbc1":
            found["b"] = sign * units(parameters, 1.0)
        elif name == "xk1":
            found["c"] = sign * units(parameters, static)
        elif name == "xa3":
            found["a"] = float(parameters.get("m", 1)) / QUAD_FINGERS

    missing = [key for key in ("copy", "centring", "ib", "b", "c", "a") if key not in found]
    if missing:
        raise SizingError(f"{path}: no device for {', '.join(missing)}")
    return found


def size(fit_path=FIT, gmid_folder=gmid.OUT, cells=CELLS):
    fit_path = Path(fit_path)
    if not fit_path.is_file():
        raise SizingError(f"{fit_path}: no fit (make fit)")
    pieces = json.loads(fit_path.read_text())["pieces"]

    curves = {}
    for corner in CORNERS:
        try:
            curves[corner] = squarer_curve(corner, gmid_folder)
        except FileNotFoundError as problem:
            raise SizingError(str(problem)) from None

    rows = []
    for piece in pieces:
        cell = netlist(Path(cells) / f"piece_{piece['piece']}.spice")
        name = piece["piece"].split("_")[0]
        row = {"piece": piece, "a": cell["a"], "reach": reach(name), "cell": cell, "exact": {}}
        for corner in CORNERS:
            row["exact"][corner] = exact(piece, cell["a"], curves[corner][0])
        rows.append(row)
    return {corner: {"length": curves[corner][1]} for corner in CORNERS}, rows


TERMS = ("copy", "centring", "ib", "b", "c")


def report(squarer, rows):
    lines = [f"squarer {SQUARER['device']} W = {SQUARER['width']:g} um, L = {SQUARER['length']:g} um"]
    for corner in CORNERS:
        if squarer[corner]["length"] != SQUARER["length"]:
            lines.append(f"{corner}: no table at L = {SQUARER['length']:g} um, "
                         f"using the nearest, L = {squarer[corner]['length']:g} um")
    lines.append("units: + sunk from the node (nmos), - sourced into it (pmos); ib, centring and c in 40 na units, "
                 "copy and b in 1/60 of the input")
    lines.append(f"{'piece':<10} {'a':>5} {'term':<9} " + " ".join(f"{'exact ' + corner:>9}" for corner in CORNERS)
                 + f" {'cell':>9} {'cell %':>7}")
    for row in rows:
        label, a = row["piece"]["piece"], f"{row['a']:.3g}"
        for term in TERMS:
            values = [row["exact"][corner][term] for corner in CORNERS]
            cell = row["cell"][term]
            wanted = row["exact"][SIZING_CORNER][term]
            error = error_pct(term, cell - wanted, row["piece"], row["reach"], wanted)
            lines.append(f"{label:<10} {a:>5} {term:<9} " + " ".join(signed(value, 9) for value in values)
                         + f" {signed(cell, 9)} {percent(error):>7}")
            label, a = "", ""
    lines.append(f"cell %: peak error over the segment of the cell's count against the exact one at {SIZING_CORNER}, "
                 "in % of 2 uA; ib is set by the quad's own curve, so it departs from the square law")
    return "\n".join(lines)


def signed(value, width):
    return f"{round(value, 6) + 0.0:>+{width}.2f}"


def percent(value):
    return "-" if value is None else f"{value:.3f}"


def record(squarer, rows):
    return {
        "unit_na": UNIT * 1e9,
        "sign": "+ sunk from the piece node, - sourced into it",
        "sizing_corner": SIZING_CORNER,
        "squarer": {"device": SQUARER["device"], "width_um": SQUARER["width"],
                    "length_um": {corner: entry["length"] for corner, entry in squarer.items()}},
        "pieces": [{"piece": row["piece"]["piece"], "m": row["piece"]["m"], "a": row["a"],
                    "exact": row["exact"], "cell": row["cell"]} for row in rows],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m design.size")
    parser.add_argument("--fit", type=Path, default=FIT)
    parser.add_argument("--gmid", type=Path, default=gmid.OUT)
    parser.add_argument("--cells", type=Path, default=CELLS)
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)

    try:
        squarer, rows = size(options.fit, options.gmid, options.cells)
    except SizingError as problem:
        print(f"design.size: {problem}", file=sys.stderr)
        return 1
    print(report(squarer, rows))

    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(json.dumps(record(squarer, rows), indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
