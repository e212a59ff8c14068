"""Plot of a transfer ramp against the ideal curve, with its error, for the datasheet."""

import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import transfer, wrdata


def ramp(path, start=None, stop=None):
    """x and Iout of the samples of a transfer file between start and stop."""
    data = wrdata.read(path)
    time = wrdata.column(data, "time", path)
    isrc = wrdata.column(data, "isrc", path)
    iout = wrdata.column(data, "iout", path)
    if (start is not None and start < time[0]) or (stop is not None and stop > time[-1]):
        raise wrdata.DataError(f"{path}: the data run from {time[0]:g} s to {time[-1]:g} s, short of the window")
    inside = np.ones(time.size, dtype=bool)
    if start is not None:
        inside &= time >= start
    if stop is not None:
        inside &= time <= stop
    if inside.sum() < 2:
        raise wrdata.DataError(f"{path}: fewer than two samples in the window")
    return isrc[inside] / transfer.UNIT, iout[inside]


def plot(path, run, out, start=None, stop=None):
    x, iout = ramp(path, start, stop)

    figure = Figure(figsize=(5, 4.5))
    curve, error = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    grid = np.linspace(-2.5, 2.5, 501)
    curve.plot(grid, 1e6 * transfer.ideal(grid * transfer.UNIT), color="0.6", linewidth=2.5, label="3 µA + 2 µA·tanh(x)")
    curve.plot(x, 1e6 * iout, color="tab:blue", linewidth=1, label="Iout")
    curve.set_ylabel("Iout (µA)")
    curve.legend(loc="upper left", fontsize=8)
    curve.grid(alpha=0.3)

    error.plot(x, 100 * transfer.error(x * transfer.UNIT, iout), color="tab:red", linewidth=1)
    error.axhline(0, color="0.6", linewidth=0.8)
    error.set_xlabel("x = Iin / 2 µA")
    error.set_ylabel("error (% of 2 µA)")
    error.grid(alpha=0.3)

    figure.suptitle(f"copixeltanh transfer, {run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=120)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/plot_transfer.py")
    parser.add_argument("data", type=Path, help="transfer.dat of one run")
    parser.add_argument("--run", required=True, help="the run named in the title")
    parser.add_argument("--out", type=Path, default=Path("transfer.png"))
    parser.add_argument("--start", type=float, help="start of the ramp window, s")
    parser.add_argument("--stop", type=float, help="end of the ramp window, s")
    options = parser.parse_args(argv)
    try:
        plot(options.data, options.run, options.out, options.start, options.stop)
    except wrdata.DataError as problem:
        print(f"plot_transfer: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
