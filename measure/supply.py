"""Transfer error after a supply change without recalibration: one ramp 50 mV above the supply of the
calibration and one 50 mV below it, as the supply bench drives them."""

import argparse
import sys

from . import wrdata
from .transfer import analyse as analyse_ramp
from .transfer import run_folder, supply
from .wrdata import DataError

CHANGE = 0.05
# ramp windows of the supply bench, s: calibration ends at 70 us, the supply moves at 81 us and 4151 us
WINDOWS = {"high": (105e-6, 4100e-6), "low": (4205e-6, 8200e-6)}


def analyse(data, vdd, path="supply.dat", windows=WINDOWS):
    if vdd is None or not vdd > 0:
        raise DataError("the supply voltage is not known (--vdd or SIGNOFF_VDD)")
    figures = {}
    for name, (start, stop) in windows.items():
        shifted = vdd + CHANGE if name == "high" else vdd - CHANGE
        ramp = analyse_ramp(data, shifted, start, stop, path)
        figures[f"err_{name}_pct"] = ramp["err_max_pct"]
    figures["err_max_pct"] = max(figures[f"err_{name}_pct"] for name in windows)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.supply")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--data", default="supply.dat", help="ramp data in the run folder")
    parser.add_argument("--vdd", type=float, help="supply voltage of the calibration (default $SIGNOFF_VDD)")
    options = parser.parse_args(argv)
    def compute():
        path = run_folder(options.dir) / options.data
        return analyse(wrdata.read(path), supply(options.vdd), path)

    return wrdata.report("measure.supply", compute)


if __name__ == "__main__":
    sys.exit(main())
