"""Start-up time of a bias current from the supply ramps of benches/startup.sp (the raw bias current, iraw)
and benches/master_startup.sp (the master current of the whole circuit, imaster)."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import wrdata
from .settling import settle_time

RAMPS = {"fast": "startup_fast.txt", "slow": "startup_slow.txt"}
TOLERANCE = 0.01
SUPPLY_FINAL = 1e-4
TAIL = 0.2


def supply_final_time(time, supply, path):
    """First time at which the supply is within SUPPLY_FINAL (a fraction) of its last value."""
    final = supply[-1]
    if final <= 0:
        raise wrdata.DataError(f"{path}: the supply ends at {final:g} V")
    reached = np.flatnonzero(supply >= final * (1 - SUPPLY_FINAL))
    if reached.size == 0 or reached[0] == time.size - 1:
        raise wrdata.DataError(f"{path}: the supply reaches its final value only at the last sample")
    return time[reached[0]]


def ramp(path, name="iraw"):
    data = wrdata.read(path)
    time = wrdata.column(data, "time", path)
    supply = wrdata.column(data, "supply", path)
    current = wrdata.column(data, name, path)
    if current[-1] <= 0:
        raise wrdata.DataError(f"{path}: the current {name} ends at {current[-1]:g} A")
    start = supply_final_time(time, supply, path)

    # the last sample serves as the final value only if the record ends flat
    tail = time >= time[-1] - TAIL * (time[-1] - start)
    drift = np.max(np.abs(current[tail] - current[-1])) / current[-1]
    if drift > TOLERANCE / 10:
        raise wrdata.DataError(f"{path}: the current {name} still moves by {drift:.2%} in the last part of the record")
    settle = settle_time(time, current, start, TOLERANCE)
    at_start = np.interp(start, time, current)
    return {"settle_us": settle * 1e6, "final_ua": current[-1] * 1e6, "ramp_end_ua": at_start * 1e6}


def measure(directory, current="iraw"):
    """Start-up of the column current in both records; the figures name the column."""
    results = {name: ramp(Path(directory) / file, current) for name, file in RAMPS.items()}
    figures = {"startup_us": max(result["settle_us"] for result in results.values())}
    for name, result in results.items():
        figures[f"startup_{name}_us"] = result["settle_us"]
        figures[f"{current}_{name}_ramp_end_ua"] = result["ramp_end_ua"]
        figures[f"{current}_{name}_ua"] = result["final_ua"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.startup")
    parser.add_argument("--current", default="iraw", help="column of the current in both records (default iraw)")
    options = parser.parse_args(argv)
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("startup: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    return wrdata.report("startup", lambda: measure(directory, options.current))


if __name__ == "__main__":
    sys.exit(main())
