"""Calibration: clock cycles of the search, and its code against an exhaustive sweep on the same comparator."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import wrdata
from .transfer import crossings
from .wrdata import DataError

BITS = ("trim4", "trim3", "trim2", "trim1", "trim0")
CODES = 32
SAMPLE_BEFORE = 0.1e-6


def level(data, name, moment, path):
    return float(np.interp(moment, wrdata.column(data, "time", path), wrdata.column(data, name, path)))


def code_at(data, moment, vdd, path):
    return sum(1 << (4 - index) for index, name in enumerate(BITS) if level(data, name, moment, path) > vdd / 2)


def rising(data, name, vdd, path):
    time, value = wrdata.column(data, "time", path), wrdata.column(data, name, path)
    found = crossings(time, value, vdd / 2)
    return np.array([moment for moment in found if np.interp(moment + 1e-9, time, value) > vdd / 2])


def search(data, vdd, path):
    """(cycles, code, decisions): clock edges from reset release to done, the code then, cmp at each edge."""
    released = rising(data, "rst_n", vdd, path)
    if released.size == 0:
        raise DataError(f"{path}: rst_n never rises")
    release = released[-1]
    finished = rising(data, "done", vdd, path)
    finished = finished[finished > release]
    if finished.size == 0:
        raise DataError(f"{path}: done never rises after reset release")
    done = finished[0]
    edges = rising(data, "clk", vdd, path)
    counted = edges[(edges > release) & (edges <= done + 1e-9)]
    decisions = [int(level(data, "cmp", edge - 1e-9, path) > vdd / 2) for edge in counted]
    return len(counted), code_at(data, done + 0.5e-6, vdd, path), decisions


def sweep(data, vdd, start, step, path):
    """Code that the exhaustive sweep finds: the last code below the first one with cmp low, within 0 to 31."""
    time = wrdata.column(data, "time", path)
    if start + CODES * step > time[-1]:
        raise DataError(f"{path}: the data end before the sweep of {CODES} codes does")
    decisions = []
    for code in range(CODES):
        moment = start + (code + 1) * step - SAMPLE_BEFORE
        applied = code_at(data, moment, vdd, path)
        if applied != code:
            raise DataError(f"{path}: code {applied} on the pins where the sweep applies {code}")
        decisions.append(int(level(data, "cmp", moment, path) > vdd / 2))
    low = [code for code, decision in enumerate(decisions) if decision == 0]
    found = min(max(low[0] - 1, 0), CODES - 1) if low else CODES - 1
    monotonic = all(a >= b for a, b in zip(decisions, decisions[1:]))
    return found, decisions, monotonic


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.calibration")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--data", default="calibration.dat")
    parser.add_argument("--sweep-start", type=float, required=True, help="time at which code 0 is applied, s")
    parser.add_argument("--sweep-step", type=float, required=True, help="time each code is held, s")
    parser.add_argument("--vdd", type=float, help="supply voltage (default $SIGNOFF_VDD)")
    options = parser.parse_args(argv)
    try:
        folder = Path(options.dir or os.environ.get("SIGNOFF_DIR") or "")
        if not (options.dir or os.environ.get("SIGNOFF_DIR")):
            raise DataError("no run folder (--dir or SIGNOFF_DIR)")
        vdd = options.vdd if options.vdd is not None else float(os.environ.get("SIGNOFF_VDD") or "nan")
        if not vdd > 0:
            raise DataError("the supply voltage is not known (--vdd or SIGNOFF_VDD)")
        path = folder / options.data
        data = wrdata.read(path)
        cycles, code, decisions = search(data, vdd, path)
        found, swept, monotonic = sweep(data, vdd, options.sweep_start, options.sweep_step, path)
    except (DataError, ValueError) as problem:
        print(f"measure.calibration: {problem}", file=sys.stderr)
        return 1
    print(f"cycles = {cycles}")
    print(f"search_code = {code}")
    print(f"sweep_code = {found}")
    print(f"code_error = {abs(code - found)}")
    print(f"sweep_monotonic = {int(monotonic)}")
    print("search decisions, cmp at each clock edge: " + "".join(map(str, decisions)))
    print("sweep decisions, cmp at codes 0 to 31: " + "".join(map(str, swept)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
