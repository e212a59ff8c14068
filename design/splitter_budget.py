"""Pelgrom budget of the splitter's half-line gains at full scale: python3 -m design.splitter_budget."""

import argparse
import math
import sys
from pathlib import Path

from design import gmid
from design.mismatch import Device, MismatchError, device_line, sigma_ratio

CELL = Path(__file__).resolve().parent.parent / "cells" / "splitter.spice"
FULL_SCALE = 5e-6
HALF_LINE_UNITS = 10


def devices(cell=CELL):
    found = {name: device_line(cell, name) for name in ("xmn", "xmp", "xmf", "xhn")}
    unit = found["xmn"]
    if found["xhn"] != unit:
        raise MismatchError(f"{cell}: the two half-line diodes differ")
    found["copy"] = Device(unit.model, unit.w, unit.l, HALF_LINE_UNITS)
    return found


def gains(corner, cell=CELL, tables=gmid.OUT, models=None):
    """sigma of each half line's gain at full scale, as fractions, with the terms of the negative one."""
    found = devices(cell)
    copy_current = FULL_SCALE * HALF_LINE_UNITS / found["xmn"].mult

    def ratio(reference, copy, reference_current, current):
        return sigma_ratio(reference, copy, reference_current, current, corner, tables, models)

    plus = ratio(found["xmn"], found["copy"], FULL_SCALE, copy_current)
    fold_current = FULL_SCALE * found["xmf"].mult / found["xmp"].mult
    fold = ratio(found["xmp"], found["xmf"], FULL_SCALE, fold_current)
    minus_line = ratio(found["xhn"], found["copy"], fold_current, copy_current)
    return {"plus": plus, "fold": fold, "minus_line": minus_line, "minus": math.hypot(fold, minus_line)}


def report(cell=CELL, tables=gmid.OUT, models=None):
    found = devices(cell)
    lines = ["corner  sigma plus %  sigma minus %  (pmos fold %, nmos line %)"]
    for corner in gmid.CORNERS:
        result = gains(corner, cell, tables, models)
        lines.append(f"{corner:<6}  {100 * result['plus']:11.3f}  {100 * result['minus']:13.3f}"
                     f"  ({100 * result['fold']:.3f}, {100 * result['minus_line']:.3f})")
    lines.append("gate areas, um2: " + ", ".join(f"{name} {device.area:g}" for name, device in found.items()))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m design.splitter_budget")
    parser.add_argument("--cell", type=Path, default=CELL)
    options = parser.parse_args(argv)
    try:
        print(report(options.cell))
    except (MismatchError, RuntimeError) as problem:
        print(f"design.splitter_budget: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
