"""Recovery and full-scale settling of the splitter's half lines."""

import argparse
import sys

import numpy as np

from . import wrdata
from .settling import settle_time
from .transfer import check_time, run_folder
from .wrdata import DataError

TOLERANCE = 0.01
EDGE_LEVEL = 1e-3
QUIET = 2e-6

# the bench's input in order of its edges: the level after each edge, and the half whose settling is taken
# after it (None where the edge only sets up the next one)
SCHEDULE = (
    (7.5e-6, None),
    (2.5e-6, ("recover_plus_us", "iplus")),
    (-2.5e-6, None),
    (-7.5e-6, None),
    (-2.5e-6, ("recover_minus_us", "iminus")),
    (-5e-6, None),
    (5e-6, ("step_up_us", "iplus")),
    (-5e-6, ("step_down_us", "iminus")),
)


def edges(time, isrc, path="splitter.dat"):
    """(index of the last sample before the edge, level after it) for every step of isrc."""
    step = np.abs(np.diff(isrc))
    span = isrc.max() - isrc.min()
    if span <= 0:
        raise DataError(f"{path}: isrc has no step")
    moving = step > EDGE_LEVEL * span
    found = []
    index = 0
    while index < moving.size:
        if not moving[index]:
            index += 1
            continue
        first = index
        while index < moving.size and moving[index]:
            index += 1
        found.append((first, isrc[min(index, isrc.size - 1)]))
    return found


def analyse(data, path="splitter.dat"):
    time = wrdata.column(data, "time", path)
    isrc = wrdata.column(data, "isrc", path)
    halves = {name: wrdata.column(data, name, path) for name in ("iplus", "iminus")}
    check_time(time, path)

    found = edges(time, isrc, path)
    if len(found) != len(SCHEDULE):
        raise DataError(f"{path}: {len(found)} edges of the input, expected {len(SCHEDULE)}")
    for (first, level), (expected, _) in zip(found, SCHEDULE):
        if abs(level - expected) > 0.05e-6:
            raise DataError(f"{path}: the input steps to {level:g} A at {time[first]:g} s, expected {expected:g} A")

    figures = {}
    for number, ((first, _), (_, taken)) in enumerate(zip(found, SCHEDULE)):
        if taken is None:
            continue
        name, half = taken
        last = found[number + 1][0] if number + 1 < len(found) else time.size - 1
        window = slice(first, last + 1)
        current = halves[half]

        # a half that does not follow the input would otherwise read as settled at once
        if abs(current[last] - current[first]) < 10 * TOLERANCE * abs(current[last]):
            raise DataError(f"{path}: {half} does not follow the edge at {time[first]:g} s")

        # the final value is the last sample before the next edge, so it must have stopped moving
        quiet = time[window] >= time[last] - QUIET
        if np.ptp(current[window][quiet]) > TOLERANCE / 4 * abs(current[last]):
            raise DataError(f"{path}: {half} has not settled by {time[last]:g} s")
        try:
            seconds = settle_time(time[window], current[window], time[first], TOLERANCE, final=current[last])
        except DataError as problem:
            raise DataError(f"{path}: edge at {time[first]:g} s: {problem}") from None
        figures[name] = 1e6 * seconds
    figures["recover_us"] = max(figures.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.splitter")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    try:
        path = run_folder(options.dir) / "splitter.dat"
        figures = analyse(wrdata.read(path), path)
    except DataError as problem:
        print(f"measure.splitter: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
