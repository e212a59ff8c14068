"""Coefficients of each piece from a dc sweep of the pieces held at the steering level, and their errors."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import wrdata
from .transfer import run_folder
from .wrdata import DataError

UNIT = 2e-6
STANDING = 3e-6

# piece, column, segment in x
PIECES = [
    ("outer_neg", "ip0", (-2.5, -1.2)),
    ("inner_neg", "ip1", (-1.2, 0.0)),
    ("inner_pos", "ip2", (0.0, 1.2)),
    ("outer_pos", "ip3", (1.2, 2.5)),
]
BREAKPOINTS = [("lo", 0, 1, -1.2), ("mid", 1, 2, 0.0), ("hi", 2, 3, 1.2)]
LEAST_POINTS = 10


def load_fit(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file (make fit writes it)")
    try:
        record = json.loads(path.read_text())
        listed = {row["piece"]: row for row in record["pieces"]}
        return {name: (float(listed[name]["m"]), float(listed[name]["A"]), float(listed[name]["B"]),
                       float(listed[name]["C"])) for name, _, _ in PIECES}
    except (ValueError, KeyError, TypeError) as problem:
        raise DataError(f"{path}: not a fit record ({problem})") from None


def quadratic(u, coefficients):
    a, b, c = coefficients
    return a * u * u + b * u + c


def analyse(data, fitted, path="piece.dat"):
    x = wrdata.column(data, "isrc", path) / UNIT

    # a ramp may start after a hold at its first level
    rising = np.flatnonzero(np.diff(x) > 0)
    if rising.size == 0:
        raise DataError(f"{path}: isrc does not rise")
    start = rising[0]
    x = x[start:]
    if np.any(np.diff(x) <= 0):
        raise DataError(f"{path}: isrc does not rise through the sweep")
    figures = {}
    worst = 0.0
    values = []
    for name, column, (low, high) in PIECES:
        centre, *wanted = fitted[name]
        value = (wrdata.column(data, column, path)[start:] - STANDING) / UNIT
        values.append(value)
        inside = (x >= low - 1e-9) & (x <= high + 1e-9)
        if np.count_nonzero(inside) < LEAST_POINTS:
            raise DataError(f"{path}: fewer than {LEAST_POINTS} points in the segment of {name}")
        u = x[inside] - centre
        measured = np.polyfit(u, value[inside], 2)
        error = 100 * np.max(np.abs(value[inside] - quadratic(u, wanted)))
        residual = 100 * np.max(np.abs(value[inside] - np.polyval(measured, u)))
        figures[f"{name}_a"] = measured[0]
        figures[f"{name}_b"] = measured[1]
        figures[f"{name}_c"] = measured[2]
        figures[f"{name}_err_pct"] = error
        figures[f"{name}_law_pct"] = residual
        worst = max(worst, error)
    figures["err_max_pct"] = worst

    # adjacent pieces at their shared breakpoint
    for label, left, right, where in BREAKPOINTS:
        if not x[0] <= where <= x[-1]:
            raise DataError(f"{path}: the sweep does not reach x = {where:g}")
        step = np.interp(where, x, values[right]) - np.interp(where, x, values[left])
        figures[f"step_{label}_pct"] = 100 * abs(step)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.piece")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--data", default="piece.dat", help="sweep data in the run folder")
    parser.add_argument("--fit", default="build/fit.json", help="the fitted pieces")
    options = parser.parse_args(argv)

    def compute():
        path = run_folder(options.dir) / options.data
        return analyse(wrdata.read(path), load_fit(options.fit), path)

    return wrdata.report("measure.piece", compute)


if __name__ == "__main__":
    sys.exit(main())
