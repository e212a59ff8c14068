"""Settling and overshoot of the output after each step of the input."""

import argparse
import sys

import numpy as np

from . import wrdata
from .settling import settle_time
from .transfer import check_time, run_folder
from .wrdata import DataError

TOLERANCE = 0.01
MOVING = 1e-4
STEPS = ("rise", "fall")


def edges(time, isrc, path="settle.dat"):
    """(start time, start index, end index) of every step of isrc.

    A step is a run of samples that each move by more than MOVING of the input's whole span. It starts at
    the last sample on the old level and ends at the first sample on the new one."""
    span = isrc.max() - isrc.min()
    if span <= 0:
        raise DataError(f"{path}: isrc has no step")
    moving = np.abs(np.diff(isrc)) > MOVING * span
    found = []
    index = 0
    while index < moving.size:
        if not moving[index]:
            index += 1
            continue
        first = index
        while index < moving.size and moving[index]:
            index += 1
        found.append((time[first], first, index))
    return found


def analyse(data, path="settle.dat", names=STEPS):
    time = wrdata.column(data, "time", path)
    isrc = wrdata.column(data, "isrc", path)
    iout = wrdata.column(data, "iout", path)
    check_time(time, path)

    steps = edges(time, isrc, path)
    if len(steps) != len(names):
        raise DataError(f"{path}: expected {len(names)} steps, found {len(steps)} edges")

    figures = {}
    for number, ((start, first, end), name) in enumerate(zip(steps, names)):
        last = steps[number + 1][1] if number + 1 < len(steps) else time.size - 1
        window = slice(first, last + 1)
        direction = 1 if isrc[end] > isrc[first] else -1
        initial, final = iout[first], iout[last]
        band = TOLERANCE * abs(final)

        # an output that does not follow its input would otherwise read as settled at once
        change = (final - initial) * direction
        if change < 3 * band:
            raise DataError(f"{path}: the output does not follow the step at {start:g} s")
        try:
            seconds = settle_time(time[window], iout[window], start, TOLERANCE, final=final)
        except DataError as problem:
            raise DataError(f"{path}: step at {start:g} s: {problem}") from None

        # a window that ends soon after the band is entered cannot tell settling from a slow drift
        if time[last] - start < 2 * seconds:
            raise DataError(f"{path}: step at {start:g} s settles {seconds:g} s after its start, "
                            f"too near the end of its window at {time[last]:g} s")
        beyond = max(0.0, float(np.max((iout[window] - final) * direction)))
        figures[f"settle_{name}_us"] = 1e6 * seconds
        figures[f"overshoot_{name}_pct"] = 100 * beyond / change

    figures["settle_us"] = max(figures[f"settle_{name}_us"] for name in names)
    figures["overshoot_pct"] = max(figures[f"overshoot_{name}_pct"] for name in names)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.settle")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--data", default="settle.dat", help="step data in the run folder")
    parser.add_argument("--steps", nargs="+", default=list(STEPS), metavar="NAME",
                        help="a name for each step of the input, in order (default: rise fall)")
    options = parser.parse_args(argv)
    if len(set(options.steps)) != len(options.steps):
        parser.error("step names must differ")

    def compute():
        path = run_folder(options.dir) / options.data
        return analyse(wrdata.read(path), path, options.steps)

    return wrdata.report("measure.settle", compute)


if __name__ == "__main__":
    sys.exit(main())
