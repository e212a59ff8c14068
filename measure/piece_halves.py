"""Coefficients, errors, handover step, headroom and supply current of the two pieces of a half, from the
slow ramp of one half line that benches/piece_halves.sp writes."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import wrdata
from .transfer import run_folder
from .wrdata import DataError

UNIT = 2e-6
HALF_UNIT = 0.8e-6
LEAST_POINTS = 10
HEADROOM = 0.05
FALL = 0.01
# piece, its record in the fit, fitted range of u
PIECES = [("inner", "inner_pos", (0.0, 1.5)), ("outer", "outer_pos", (1.1, 2.5))]
OVERLAP = (1.1, 1.5)
SUPPLY_POINTS = [(0.0, "u0"), (1.3, "u1p3"), (2.5, "u2p5")]


def load_fit(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file (python3 -m design.fit --ranges halves writes it)")
    try:
        listed = {row["piece"]: row for row in json.loads(path.read_text())["pieces"]}
        return {piece: tuple(float(listed[record][key]) for key in ("m", "A", "B", "C"))
                for piece, record, _ in PIECES}
    except (ValueError, KeyError, TypeError) as problem:
        raise DataError(f"{path}: not a fit record ({problem})") from None


def ramp(data, path):
    """u along the ramp, from the end of the hold before it. The half line wavers by about 0.001 of u as it
    leaves zero, so only a fall of more than 0.01 is refused."""
    u = wrdata.column(data, "ihalf", path) / HALF_UNIT
    rising = np.flatnonzero(np.diff(u) > 1e-6)
    if rising.size == 0:
        raise DataError(f"{path}: ihalf does not rise")
    start = rising[0]
    if np.any(np.diff(u[start:]) < -FALL):
        raise DataError(f"{path}: ihalf falls back during the ramp")
    return start, u[start:]


def at(u, values, where, path, name):
    if not u[0] - 1e-3 <= where <= u[-1]:
        raise DataError(f"{path}: the ramp does not reach u = {where:g} for {name}")
    return float(np.interp(where, u, values))


def analyse(data, fitted, path="piece_halves.dat"):
    start, u = ramp(data, path)
    figures = {}
    values = {}
    for piece, _, (low, high) in PIECES:
        centre, *wanted = fitted[piece]
        value = wrdata.column(data, f"value_{piece}", path)[start:] / UNIT
        values[piece] = value
        inside = (u >= low - 1e-9) & (u <= high + 1e-9)
        if np.count_nonzero(inside) < LEAST_POINTS or u[-1] < high:
            raise DataError(f"{path}: the ramp does not cover the range of the {piece} piece")
        offset = u[inside] - centre
        a, b, c = np.polyfit(offset, value[inside], 2)
        polynomial = np.polyval(wanted, offset)
        figures[f"{piece}_a"] = a
        figures[f"{piece}_b"] = b
        figures[f"{piece}_c"] = c
        figures[f"{piece}_fit_err_pct"] = 100 * np.max(np.abs(value[inside] - polynomial))
        figures[f"{piece}_tanh_err_pct"] = 100 * np.max(np.abs(value[inside] - np.tanh(u[inside])))

    figures["inner_zero_pct"] = 100 * at(u, values["inner"], 0.0, path, "the inner piece")
    figures["outer_at_1p1_pct"] = 100 * at(u, values["outer"], 1.1, path, "the outer piece")
    figures["outer_at_2p5_pct"] = 100 * at(u, values["outer"], 2.5, path, "the outer piece")
    overlap = (u >= OVERLAP[0]) & (u <= OVERLAP[1])
    step = values["outer"][overlap] - values["inner"][overlap]
    figures["handover_step_max_pct"] = 100 * np.max(np.abs(step))

    # headroom of every device over its own piece's range
    for piece, _, (low, high) in PIECES:
        inside = (u >= low - 1e-9) & (u <= high + 1e-9)
        stem = f"margin_{piece}_"
        names = [name for name in data if name.startswith(stem)]
        if not names:
            raise DataError(f"{path}: no margins of the {piece} piece")
        least = {name[len(stem):]: float(np.min(data[name][start:][inside])) for name in names}
        figures[f"{piece}_headroom_min_v"] = min(least.values())
        figures[f"{piece}_headroom_misses"] = sum(value < HEADROOM for value in least.values())
        for name, value in sorted(least.items()):
            figures[f"headroom_{piece}_{name}_v"] = value

    for piece, _, _ in PIECES:
        supply = wrdata.column(data, f"supply_{piece}", path)[start:]
        for where, label in SUPPLY_POINTS:
            figures[f"{piece}_supply_{label}_ua"] = 1e6 * at(u, supply, where, path, "the supply")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.piece_halves")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--data", default="piece_halves.dat", help="ramp data in the run folder")
    parser.add_argument("--fit", default="build/fit_halves.json", help="the fit of the halves")
    options = parser.parse_args(argv)

    def compute():
        path = run_folder(options.dir) / options.data
        return analyse(wrdata.read(path), load_fit(options.fit), path)

    return wrdata.report("measure.piece_halves", compute)


if __name__ == "__main__":
    sys.exit(main())
