"""Unit counts of the four pieces from the fit and the gm/ID tables, set beside the counts in the cells.

Counts are of 40 nA static units, of 1/60 of the input mirror, or of 1/8 of the square diode. A signed
current is positive when the piece sinks it from its output node and negative when it sources it."""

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
BIAS = 0.4e-6
IDEAL = GAIN ** 2 / (8 * BIAS)
SPARE = 0.08e-6
DIODE_UNITS = 8
SQUARER = {"device": "nfet_01v8_lvt", "length": 4.0, "width": 1.0}
SEGMENTS = {"inner": (0.0, fit.BREAKPOINT), "outer": (fit.BREAKPOINT, fit.END)}
CORNERS = ("tt", "ss")
SIZING_CORNER = "tt"
STEP = 0.01
TERM = re.compile(r"\b([abc]) term\b")
SERIES = re.compile(r"\b(\d+) static units in series\b")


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


def coefficient(curve, segment, centre, bias=BIAS, gain=GAIN, step=STEP):
    """Least-squares k of i3 + i4 - 2 ib = k u^2 over one segment, and the largest residual, both in A."""
    start, stop = segment
    x = np.linspace(start, stop, round((stop - start) / step) + 1)
    u = x - centre
    square = quad(curve, bias, -gain * u)
    k = float(np.dot(square, u ** 2) / np.dot(u ** 2, u ** 2))
    return k, float(np.abs(square - k * u ** 2).max())


def squarer_curve(corner, folder=gmid.OUT):
    # the tables are swept at vds = 0.9 v and the quad's diodes sit at their own vgs, so k leaves out the
    # drain effect
    table = gmid.load(SQUARER["device"], corner, Path(folder))
    lengths = sorted(set(table["L"].tolist()))
    length = min(lengths, key=lambda value: abs(value - SQUARER["length"]))
    rows = np.isclose(table["L"], length)
    current = table["id_per_w"][rows] * SQUARER["width"]
    return Curve(table["vgs"][rows], current), length


def constant(piece, n_a, n_b):
    """Signed static units left for the constant once the a and b terms are in place."""
    wanted = OFFSET + SCALE * piece["C"]

    # the a term is an nmos copy of the square for A > 0 and a pmos one for A < 0
    a_part = np.sign(piece["A"]) * n_a / DIODE_UNITS * SPARE
    b_part = np.sign(piece["B"]) * n_b / INPUT_UNITS * SCALE * (piece["m"] + STANDING / SCALE)
    return float((wanted - a_part - b_part) / UNIT)


def counts(piece, k):
    """Exact and used counts of one piece for a squarer coefficient k in A."""
    m = piece["m"]
    exact = {
        "copy": float(COPY_UNITS),
        "centring": (COPY_UNITS / INPUT_UNITS * STANDING + GAIN * m) / UNIT,
        "a": abs(piece["A"]) * SCALE * DIODE_UNITS / k,
        "b": abs(piece["B"]) * INPUT_UNITS,
    }
    used = {name: round(value) for name, value in exact.items()}
    remaining = constant(piece, used["a"], used["b"])
    exact["c"] = abs(remaining)
    used["c"] = int(exact["c"])
    signs = {"copy": 1, "centring": -1, "a": int(np.sign(piece["A"])), "b": int(np.sign(piece["B"])),
             "c": int(np.sign(remaining)) or 1}
    return exact, used, signs


def error_pct(term, difference, k, reach):
    """Peak error over the segment, in % of 2 uA, of a count that is off by difference."""
    if term == "a":
        current = abs(difference) / DIODE_UNITS * k * reach ** 2
    elif term == "b":
        current = abs(difference) / INPUT_UNITS * SCALE * reach
    elif term == "c":
        current = abs(difference) * UNIT
    else:
        return None
    return 100 * current / SCALE


def netlist(path):
    """Signed counts of the a, b and c terms, the centring source and the input copy in one piece cell."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no cell")
    found = {}
    for line in path.read_text().splitlines():
        body, _, note = line.partition("$")
        words = body.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None or "fet" not in model:
            continue
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        units = float(parameters.get("m", 1))
        sign = 1 if "nfet" in model else -1
        note = note.strip().lower()
        name = words[0].lower()

        term = TERM.search(note)
        series = SERIES.search(note)
        if term:
            key = term.group(1)
            found[key] = found.get(key, 0.0) + sign * units
        elif series:
            # a stack of n static units passes 1/n of a unit, and its other members point back to the first
            found["c"] = found.get("c", 0.0) + sign * units / int(series.group(1))
        elif name == "xce1":
            found["centring"] = sign * units
        elif name == "xic1":
            found["copy"] = sign * units

    missing = [key for key in ("copy", "centring", "a", "b", "c") if key not in found]
    if missing:
        raise SizingError(f"{path}: no device for {', '.join(missing)}")
    return found


def size(fit_path=FIT, gmid_folder=gmid.OUT, cells=CELLS):
    fit_path = Path(fit_path)
    if not fit_path.is_file():
        raise SizingError(f"{fit_path}: no fit (make fit)")
    pieces = json.loads(fit_path.read_text())["pieces"]

    # squarer coefficient per segment and corner
    squarer = {}
    for corner in CORNERS:
        try:
            curve, length = squarer_curve(corner, gmid_folder)
        except FileNotFoundError as problem:
            raise SizingError(str(problem)) from None
        squarer[corner] = {"length": length}
        for name, segment in SEGMENTS.items():
            k, residual = coefficient(curve, segment, fit.CENTRES[name])
            squarer[corner][name] = {"k": k, "residual": residual}

    # counts per piece
    rows = []
    for piece in pieces:
        name = piece["piece"].split("_")[0]
        k = squarer[SIZING_CORNER][name]["k"]
        exact, used, signs = counts(piece, k)
        cell = netlist(Path(cells) / f"piece_{piece['piece']}.spice")
        needed = constant(piece, abs(cell["a"]), abs(cell["b"]))
        rows.append({"piece": piece, "k": k, "reach": reach(name), "exact": exact, "used": used,
                     "signs": signs, "cell": cell, "needed_c": needed})
    return squarer, rows


def report(squarer, rows):
    lines = [f"squarer {SQUARER['device']} W = {SQUARER['width']:g} um, ib = {BIAS * 1e6:.2f} uA, "
             f"ideal k = {IDEAL * 1e6:.3f} uA"]
    for corner in CORNERS:
        if squarer[corner]["length"] != SQUARER["length"]:
            lines.append(f"{corner}: no table at L = {SQUARER['length']:g} um, "
                         f"using the nearest, L = {squarer[corner]['length']:g} um")
    lines.append(f"{'segment':<8} {'corner':<6} {'L':>4} {'k (uA)':>8} {'k/ideal':>8} {'residual %':>10}")
    for name in SEGMENTS:
        for corner in CORNERS:
            entry = squarer[corner][name]
            peak = entry["k"] * reach(name) ** 2
            lines.append(f"{name:<8} {corner:<6} {squarer[corner]['length']:>4g} {entry['k'] * 1e6:>8.4f} "
                         f"{entry['k'] / IDEAL:>8.3f} {100 * entry['residual'] / peak:>10.2f}")
    lines.append("residual: largest departure from k u^2, in % of k u^2 at the segment end")
    lines.append("")
    lines.append(f"counts at {SIZING_CORNER}; + sunk from the node (nmos), - sourced into it (pmos); "
                 "errors are peak, in % of 2 uA")
    lines.append("the a term is sunk by an nmos copy of the square for A > 0 (negative pieces) "
                 "and sourced by a pmos copy for A < 0 (positive pieces)")
    lines.append(f"{'piece':<10} {'term':<9} {'exact':>8} {'count':>6} {'rest':>6} {'netlist':>8} {'diff':>7} "
                 f"{'count %':>8} {'netlist %':>9}")
    for row in rows:
        label = row["piece"]["piece"]
        for term in ("copy", "centring", "a", "b", "c", "c|cell"):
            if term == "c|cell":
                exact, count, cell = row["needed_c"], None, row["cell"]["c"]
            else:
                sign = row["signs"][term]
                exact, count, cell = sign * row["exact"][term], sign * row["used"][term], row["cell"][term]
            base = term.split("|")[0]
            flag = " sign" if count is not None and count * cell < 0 else ""
            count_text = f"{count:>+6d}" if count is not None else f"{'':>6}"
            rest_text = signed(exact - count, 6) if count is not None else f"{'':>6}"
            count_error = error_pct(base, exact - count, row["k"], row["reach"]) if count is not None else None
            cell_error = error_pct(base, cell - exact, row["k"], row["reach"])
            lines.append(f"{label:<10} {term:<9} {signed(exact, 8)} {count_text} {rest_text} {signed(cell, 8)} "
                         f"{signed(cell - exact, 7)} {percent(count_error):>8} {percent(cell_error):>9}{flag}")
            label = ""
    lines.append("copy and centring act on the squarer input; c|cell is the constant that the cell's own a and b "
                 "counts call for")
    return "\n".join(lines)


def signed(value, width):
    return f"{round(value, 6) + 0.0:>+{width}.2f}"


def percent(value):
    return "-" if value is None else f"{value:.3f}"


def record(squarer, rows):
    listed = []
    for row in rows:
        signs = row["signs"]
        listed.append({
            "piece": row["piece"]["piece"],
            "m": row["piece"]["m"],
            "k_ua": row["k"] * 1e6,
            "exact": {term: signs[term] * value for term, value in row["exact"].items()},
            "count": {term: signs[term] * value for term, value in row["used"].items()},
            "c_rest": row["exact"]["c"] - row["used"]["c"],
            "netlist": row["cell"],
            "c_for_netlist_a_b": row["needed_c"],
            "a_rounding_pct": error_pct("a", row["exact"]["a"] - row["used"]["a"], row["k"], row["reach"]),
        })
    return {
        "unit_na": UNIT * 1e9,
        "sign": "+ sunk from the piece node, - sourced into it",
        "sizing_corner": SIZING_CORNER,
        "squarer": {
            "device": SQUARER["device"],
            "width_um": SQUARER["width"],
            "bias_ua": BIAS * 1e6,
            "ideal_k_ua": IDEAL * 1e6,
            "corners": {corner: {"length_um": entry["length"],
                                 **{name: {"k_ua": entry[name]["k"] * 1e6, "residual_ua": entry[name]["residual"] * 1e6}
                                    for name in SEGMENTS}}
                        for corner, entry in squarer.items()},
        },
        "pieces": listed,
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
