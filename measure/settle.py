"""Settling of the output after a full-scale input step up and a step down."""

import argparse
import sys

import numpy as np

from . import wrdata
from .settling import settle_time
from .transfer import check_time, run_folder
from .wrdata import DataError

TOLERANCE = 0.01
EDGE_LEVEL = 1e-3


def edges(time, isrc, path="settle.dat"):
    """(start time, start index, rising) for every large edge of isrc."""
    low, high = isrc.min(), isrc.max()
    span = high - low
    if span <= 0:
        raise DataError(f"{path}: isrc has no step")
    middle = low + span / 2
    above = isrc >= middle
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        rising = bool(above[index + 1])
        level = low if rising else high

        # the step starts at the last sample still on the old level
        first = index
        while first > 0 and abs(isrc[first] - level) > EDGE_LEVEL * span:
            first -= 1
        found.append((time[first], first, rising))
    return found


def analyse(data, path="settle.dat"):
    time = wrdata.column(data, "time", path)
    isrc = wrdata.column(data, "isrc", path)
    iout = wrdata.column(data, "iout", path)
    check_time(time, path)

    steps = edges(time, isrc, path)
    if len(steps) != 2 or steps[0][2] == steps[1][2]:
        raise DataError(f"{path}: expected one step up and one step down, found {len(steps)} edges")

    figures = {}
    for number, (start, first, rising) in enumerate(steps):
        last = steps[number + 1][1] if number + 1 < len(steps) else time.size - 1
        window = slice(first, last + 1)

        # an output that does not follow its input would otherwise read as settled at once
        change = (iout[last] - iout[first]) * (1 if rising else -1)
        if change < 10 * TOLERANCE * abs(iout[last]):
            raise DataError(f"{path}: the output does not follow the step at {start:g} s")
        try:
            seconds = settle_time(time[window], iout[window], start, TOLERANCE, final=iout[last])
        except DataError as problem:
            raise DataError(f"{path}: step at {start:g} s: {problem}") from None

        # a window that ends soon after the band is entered cannot tell settling from a slow drift
        if time[last] - start < 2 * seconds:
            raise DataError(f"{path}: step at {start:g} s settles {seconds:g} s after its start, "
                            f"too near the end of its window at {time[last]:g} s")
        figures["settle_rise_us" if rising else "settle_fall_us"] = 1e6 * seconds
    figures["settle_us"] = max(figures["settle_rise_us"], figures["settle_fall_us"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.settle")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--data", default="settle.dat", help="step data in the run folder")
    options = parser.parse_args(argv)

    def compute():
        path = run_folder(options.dir) / options.data
        return analyse(wrdata.read(path), path)

    return wrdata.report("measure.settle", compute)


if __name__ == "__main__":
    sys.exit(main())
