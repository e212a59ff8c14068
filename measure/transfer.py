"""Transfer error, breakpoint steps and supply power of a ramp up and down."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import wrdata
from .wrdata import DataError

STANDING = 3e-6
UNIT = 2e-6
COMPARATORS = ("qlo", "qmid", "qhi")
# the error on each side of a handover is a line fitted over this span of x, clear of the handover itself
# (0.011 to 0.016 of x wide), and extrapolated to it
FIT_NEAR = 0.03
FIT_FAR = 0.18
LEAST_POINTS = 3


def ideal(isrc):
    return STANDING + UNIT * np.tanh(np.asarray(isrc) / UNIT)


def error(isrc, iout):
    """Transfer error in units of 2 uA."""
    return (np.asarray(iout) - ideal(isrc)) / UNIT


def check_time(time, path):
    if np.any(np.diff(time) < 0):
        where = int(np.flatnonzero(np.diff(time) < 0)[0]) + 1
        raise DataError(f"{path}: time runs backwards after {time[where - 1]:g} s")


def crossings(time, level, threshold):
    """Times where level passes threshold, linearly interpolated."""
    high = level >= threshold
    edges = np.flatnonzero(high[1:] != high[:-1])
    t0, t1 = time[edges], time[edges + 1]
    v0, v1 = level[edges] - threshold, level[edges + 1] - threshold
    return t0 + (t1 - t0) * v0 / (v0 - v1)


def analyse(data, vdd, start=None, stop=None, path="transfer.dat", comparators=COMPARATORS):
    if not comparators:
        raise DataError("no comparator output to find the breakpoints by")
    columns = {name: wrdata.column(data, name, path)
               for name in ("time", "isrc", "iout", *comparators, "idd")}
    time = columns["time"]
    check_time(time, path)
    if vdd is None or not vdd > 0:
        raise DataError("the supply voltage is not known (--vdd or SIGNOFF_VDD)")

    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise DataError(f"{path}: fewer than two samples between {start:g} s and {stop:g} s")
    t = time[inside]
    isrc = columns["isrc"][inside]
    transfer_error = error(isrc, columns["iout"][inside])

    # sweep halves split at the top of the ramp
    top = np.flatnonzero(isrc == isrc.max())
    turn = 0.5 * (t[top[0]] + t[top[-1]])
    halves = {"up": t <= turn, "down": t >= turn}
    figures = {}
    for direction, half in halves.items():
        if half.sum() < 2 or np.ptp(isrc[half]) == 0:
            raise DataError(f"{path}: the window holds no ramp {direction}")
        figures[f"err_{direction}_pct"] = 100 * np.abs(transfer_error[half]).max()
    worst = int(np.argmax(np.abs(transfer_error)))
    figures["err_max_pct"] = 100 * abs(transfer_error[worst])
    figures["err_worst_x"] = isrc[worst] / UNIT

    # the two sides of the error at each handover
    x = isrc / UNIT
    steps = []
    for name in comparators:
        # the outputs swing to the steering gate level, not to vdd, so each is cut at the middle of its swing
        level = columns[name][inside]
        found = crossings(t, level, 0.5 * (level.min() + level.max()))
        for direction in halves:
            side = found[found <= turn] if direction == "up" else found[found > turn]
            if side.size == 0:
                raise DataError(f"{path}: {name} never crosses the middle of its swing on the ramp {direction}")
        for moment in found:
            half = halves["up"] if moment <= turn else halves["down"]
            handover = np.interp(moment, t, x)
            distance = x - handover
            sides = []
            for sign in (-1, 1):
                near = half & (sign * distance >= FIT_NEAR) & (sign * distance <= FIT_FAR)
                if near.sum() < LEAST_POINTS:
                    raise DataError(f"{path}: {name} hands over at x = {handover:.3f} with fewer than "
                                    f"{LEAST_POINTS} samples from {FIT_NEAR} to {FIT_FAR} of x on a side")
                slope, offset = np.polyfit(distance[near], transfer_error[near], 1)
                sides.append(offset)
            steps.append(abs(sides[1] - sides[0]))
    figures["step_max_pct"] = 100 * max(steps)
    figures["crossings"] = len(steps)

    # time-weighted mean supply power
    power = vdd * columns["idd"][inside]
    figures["power_uw"] = 1e6 * np.trapezoid(power, t) / (t[-1] - t[0])
    return figures


def precal_error(data, path="precal.dat", window=None):
    """Max error of a run before calibration: a whole file, or a window of the ramp file."""
    isrc, iout = wrdata.column(data, "isrc", path), wrdata.column(data, "iout", path)
    if window is not None:
        time = wrdata.column(data, "time", path)
        inside = (time >= window[0]) & (time <= window[1])
        if inside.sum() < 2:
            raise DataError(f"{path}: fewer than two samples between {window[0]:g} s and {window[1]:g} s")
        isrc, iout = isrc[inside], iout[inside]
    return 100 * np.abs(error(isrc, iout)).max()


def run_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("no run folder (--dir or SIGNOFF_DIR)")
    return Path(folder)


def supply(given):
    if given is not None:
        return given
    text = os.environ.get("SIGNOFF_VDD")
    try:
        return float(text) if text else None
    except ValueError:
        raise DataError(f"SIGNOFF_VDD is not a number: {text}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.transfer")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--data", default="transfer.dat", help="ramp data in the run folder")
    parser.add_argument("--start", type=float, help="start of the ramp window, s")
    parser.add_argument("--stop", type=float, help="end of the ramp window, s")
    parser.add_argument("--precal", help="dc sweep before calibration, in the run folder")
    parser.add_argument("--precal-window", type=float, nargs=2, metavar=("START", "STOP"),
                        help="window of the ramp file run before calibration, s")
    parser.add_argument("--precal-steps", action="store_true",
                        help="also the breakpoint steps and power of the ramp before calibration, which must run "
                             "up and down inside the window of --precal-window")
    parser.add_argument("--vdd", type=float, help="supply voltage (default $SIGNOFF_VDD)")
    parser.add_argument("--comparators", nargs="+", default=list(COMPARATORS),
                        help="columns of the comparator outputs whose crossings mark the breakpoints")
    options = parser.parse_args(argv)

    if options.precal_steps and not options.precal_window:
        parser.error("--precal-steps needs --precal-window")

    def compute():
        folder = run_folder(options.dir)
        path = folder / options.data
        data = wrdata.read(path)
        vdd = supply(options.vdd)
        figures = analyse(data, vdd, options.start, options.stop, path, options.comparators)
        if options.precal:
            precal = folder / options.precal
            figures["err_precal_pct"] = precal_error(wrdata.read(precal), precal)
        elif options.precal_window:
            figures["err_precal_pct"] = precal_error(data, path, options.precal_window)
        if options.precal_steps:
            before = analyse(data, vdd, *options.precal_window, path, options.comparators)
            figures["step_precal_pct"] = before["step_max_pct"]
            figures["power_precal_uw"] = before["power_uw"]
        return figures

    return wrdata.report("measure.transfer", compute)


if __name__ == "__main__":
    sys.exit(main())
