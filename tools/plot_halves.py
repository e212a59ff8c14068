"""The fourth revision's mismatch plot, drawn from the run folders of signoff sim transfer_halves --samples N."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.wrdata import DataError
from tools.plot_datasheet import draw_samples, finish, folder, load_samples


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/plot_halves.py")
    parser.add_argument("folders", type=Path, nargs="+", help="run folders holding spec/transfer_halves/CORNER_sample_N")
    parser.add_argument("--run", required=True, help="the run named in the caption")
    parser.add_argument("--out", type=Path, default=Path("doc/halves_mismatch.png"))
    parser.add_argument("--start", type=float, required=True, help="start of the ramp after calibration, s")
    parser.add_argument("--stop", type=float, required=True, help="end of the ramp after calibration, s")
    options = parser.parse_args(argv)

    try:
        samples = []
        for run in options.folders:
            samples += load_samples(folder(run), options.start, options.stop, bench="transfer_halves")
    except DataError as problem:
        print(f"plot_halves: {problem}", file=sys.stderr)
        return 1

    figure, title = draw_samples(samples, name="copixeltanh halves (fourth revision, schematic)")
    finish(figure, title, options.run, options.out)
    print(options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
