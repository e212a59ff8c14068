"""Pelgrom budget of the third revision's signal path as its cells hold it: python3 -m design.mismatch_segments.

The third revision copies the whole input with its 6 uA standing current into four pieces, each steered by a
comparator. Its budget is kept beside the cells that are still built, and the fourth revision's plan is in
design/mismatch.py."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from design import gmid
from design.mismatch import (SCALE, Budget, Contribution, Device, MismatchError, gm_id, models_file, fets_file,
                             sigma_ratio, table, threshold_sigma)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m design.mismatch_segments")
    parser.add_argument("--corner", choices=gmid.CORNERS, default="tt")
    parser.add_argument("--tables", type=Path, default=gmid.OUT)
    parser.add_argument("--models", type=Path)
    options = parser.parse_args(argv)
    try:
        print(report(options.corner, options.tables, options.models))
    except (MismatchError, RuntimeError) as problem:
        print(f"design.mismatch_segments: {problem}", file=sys.stderr)
        return 1
    return 0


# the circuit as the cells hold it: currents after calibration, master 1 ua, 40 na static units. lengths
# off the gm/ID tables are read at the nearest tabulated length

POINTS = (-2.5, -1.2, 0.0, 1.2, 2.5)
STANDING = 6e-6
MASTER = 1e-6
COPY_RATIO = 0.4
CONTROL_RATIO = 0.1
THRESHOLD = 0.6e-6
BREAKPOINTS = (-1.2, 0.0, 1.2)


def input_current(x):
    return STANDING + SCALE * x


def output_current(x):
    return 3e-6 + SCALE * math.tanh(x)


def derivative(x):
    return 1 - math.tanh(x) ** 2


def cell_device(cell, name, cells=None):
    """One device line of cells/CELL.spice as a Device, its length read at the nearest tabulated one."""
    return device_line(Path(cells or CELLS_FOLDER) / f"{cell}.spice", name)


def device_line(path, name):
    """The device NAME of the cell file at PATH as a Device; a length off the tables is read at the nearest
    tabulated one, at the same w/l."""
    for line in Path(path).read_text().splitlines():
        words = line.partition("$")[0].split()
        if words and words[0].lower() == name:
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            length = float(parameters["l"])
            nearest = min(TABLE_LENGTHS, key=lambda value: abs(value - length))
            return Device(gmid.short_name(model), float(parameters["w"]) * nearest / length, nearest,
                          int(float(parameters.get("m", 1))))
    raise MismatchError(f"{path}: no device {name}")


CELLS_FOLDER = Path(__file__).resolve().parent.parent / "cells"
TABLE_LENGTHS = (0.5, 1, 2, 4, 8, 16)
# every unit on the input gate line is the input device's unit; the comparator's input stage as drawn
INPUT_UNIT = cell_device("input_mirror", "xmi")
CMP_DIODE = cell_device("segment_cmp", "xdc")
CMP_PAIR = cell_device("segment_cmp", "xm1")
CMP_LOAD = cell_device("segment_cmp", "xl1")
CMP_TAIL = 40e-9 * cell_device("segment_cmp", "xs1").mult   # static units of 40 na


def gate_line_copy(units):
    return Device(INPUT_UNIT.model, INPUT_UNIT.w, INPUT_UNIT.l, units)

PMOS_MASTER = Device("pfet_01v8_lvt", 0.5, 8, 25)
NMOS_MASTER = Device("nfet_01v8_lvt", 0.5, 16, 25)
QUAD = Device("nfet_01v8_lvt", 0.42, 16, 4)
FOLD_PMOS = cell_device("piece_inner_pos", "xf3")
OUTPUT = Device("pfet_01v8", 5, 10, 4)


@dataclass(frozen=True)
class Piece:
    """One piece as drawn: its centre, segment, counts and the sign of its a term (+1 sinks the square)."""

    name: str
    centre: float
    segment: tuple
    sign: int
    centring_units: int
    bias: float
    copies: int
    b_units: int
    constant: float
    constant_device: Device


CELLS = CELLS_FOLDER
SHAPES = {"outer_neg": (-1.85, (-2.5, -1.2), +1), "inner_neg": (-0.6, (-1.2, 0.0), +1),
          "inner_pos": (0.6, (0.0, 1.2), -1), "outer_pos": (1.85, (1.2, 2.5), -1)}


def constant_device(path):
    """The c-term bank of a piece cell as one matched device (its line xk1)."""
    return device_line(path, "xk1")


def pieces(cells=CELLS):
    """The four pieces as their cells hold them; the counts come from the same reader as the sizing."""
    from design import size
    listed = []
    for name, (centre, segment, sign) in SHAPES.items():
        path = Path(cells) / f"piece_{name}.spice"
        try:
            found = size.netlist(path)
        except size.SizingError as problem:
            raise MismatchError(str(problem)) from None
        listed.append(Piece(name, centre, segment, sign, round(-found["centring"]), -found["ib"] * size.UNIT,
                            round(2 * found["a"]), round(found["b"]), abs(found["c"]) * size.UNIT,
                            constant_device(path)))
    return listed


PIECES = pieces()


def active(x):
    for piece in PIECES:
        low, high = piece.segment
        if low <= x <= high:
            return piece
    raise MismatchError(f"x = {x:g} lies in no segment")


def squarer_currents(piece, x):
    """Ix into the squarer and its i3 and i4 by the square law."""
    ix = COPY_RATIO * SCALE * (piece.centre - x)
    root = math.sqrt(piece.bias) + ix / (4 * math.sqrt(piece.bias))
    i3 = max(root, 0.0) ** 2
    return ix, i3, i3 - ix


def propagated(x, corner, tables=gmid.OUT, models=None):
    """Each current's sigma carried to the output at x, in % of 2 uA, for the piece that owns x."""
    piece = active(x)
    a = piece.copies / 2
    ix, i3, i4 = squarer_currents(piece, x)
    slope = a * abs(ix) / (4 * piece.bias)
    inflow = input_current(x)
    centring = COPY_RATIO * (STANDING + SCALE * piece.centre)

    def ratio(reference, copy, reference_current, copy_current):
        return sigma_ratio(reference, copy, reference_current, copy_current, corner, tables, models)

    copy3 = Device("nfet_01v8_lvt", 0.42, 16, 2 * piece.copies)
    diode4 = cell_device(f"piece_{piece.name}", "xp4")
    copy4 = Device(diode4.model, diode4.w, diode4.l, piece.copies)
    fold4 = Device(FOLD_PMOS.model, FOLD_PMOS.w, FOLD_PMOS.l, piece.copies)
    quad_threshold = threshold_sigma(QUAD, models)
    quad_gm_id = gm_id(QUAD, piece.bias, corner, tables)
    rows = [
        ("standing 6 ua, 25 to 150 master units",
         ratio(PMOS_MASTER, Device("pfet_01v8_lvt", 0.5, 8, 150), MASTER, STANDING) * STANDING * derivative(x)),
        ("input to the squarer copy, 60 to 24",
         ratio(INPUT_UNIT, gate_line_copy(24), inflow, COPY_RATIO * inflow) * COPY_RATIO * inflow * slope),
        ("input to the b copy",
         ratio(INPUT_UNIT, gate_line_copy(piece.b_units), inflow, inflow * piece.b_units / 60)
         * inflow * piece.b_units / 60),
        ("centring source",
         ratio(PMOS_MASTER, Device("pfet_01v8_lvt", 0.5, 8, piece.centring_units), MASTER, centring) * centring * slope),
        ("squarer bias ib",
         ratio(PMOS_MASTER, Device("pfet_01v8_lvt", 0.5, 8, 5), MASTER, piece.bias)
         * piece.bias * a * abs(2 - ix ** 2 / (8 * piece.bias ** 2))),
        ("quad loop offset", a * piece.bias * quad_gm_id * 2 * quad_threshold),
        ("i3 copy", ratio(QUAD, copy3, max(i3, 1e-9), max(a * i3, 1e-9)) * a * i3),
        ("i4 copy", ratio(diode4, copy4, max(i4, 1e-9), max(a * i4, 1e-9)) * a * i4),
        # convex pieces fold i4 through nfet banks like the i3 copy, concave ones fold i3 through pfet
        # banks like the i4 copy
        ("fold of the other term",
         ratio(copy3, copy3, max(a * i4, 1e-9), max(a * i4, 1e-9)) * a * i4 if piece.sign > 0
         else ratio(fold4, fold4, max(a * i3, 1e-9), max(a * i3, 1e-9)) * a * i3),
        ("reference quad loop offset", a * piece.bias * quad_gm_id * 2 * quad_threshold),
        ("reference copy 2 a i4", ratio(diode4, Device(diode4.model, diode4.w, diode4.l, 2 * piece.copies), piece.bias,
                                        2 * a * piece.bias) * 2 * a * piece.bias if piece.sign > 0
         else ratio(QUAD, Device("nfet_01v8_lvt", 0.42, 16, 4 * piece.copies), piece.bias, 2 * a * piece.bias)
         * 2 * a * piece.bias),
        ("c term static units",
         ratio(PMOS_MASTER if piece.constant_device.model.startswith("pfet") else NMOS_MASTER,
               piece.constant_device, MASTER, piece.constant) * piece.constant),
        ("output mirror 1:1", ratio(OUTPUT, OUTPUT, output_current(x), output_current(x)) * output_current(x)),
    ]
    return Budget(x, [Contribution(name, 100 * value / SCALE) for name, value in rows])


def comparator_shift(corner, tables=gmid.OUT, models=None):
    """sigma of a breakpoint in x from the comparator's input stage: the offsets of its two matched diodes, of its
    input pair and of the pair's mirror load (referred to the pair's gates by gm load / gm pair), as a current
    through the diodes' gm at the threshold."""
    diodes = math.sqrt(2) * threshold_sigma(CMP_DIODE, models)
    pair = math.sqrt(2) * threshold_sigma(CMP_PAIR, models)
    half = CMP_TAIL / 2
    load = (math.sqrt(2) * threshold_sigma(CMP_LOAD, models)
            * gm_id(CMP_LOAD, half, corner, tables) / gm_id(CMP_PAIR, half, corner, tables))
    offset = math.sqrt(diodes ** 2 + pair ** 2 + load ** 2) * gm_id(CMP_DIODE, THRESHOLD, corner, tables) * THRESHOLD
    return offset / (CONTROL_RATIO * SCALE)


def breakpoint_shift(where, corner, tables=gmid.OUT, models=None):
    """sigma of a breakpoint in x from its controller copy and its threshold, before the comparator pair."""
    inflow = input_current(where)
    copy = sigma_ratio(INPUT_UNIT, gate_line_copy(6), inflow, CONTROL_RATIO * inflow,
                                     corner, tables, models) * CONTROL_RATIO * inflow
    threshold = sigma_ratio(NMOS_MASTER, Device("nfet_01v8_lvt", 0.5, 16, 15), MASTER, THRESHOLD,
                            corner, tables, models) * THRESHOLD
    return math.hypot(copy, threshold) / (CONTROL_RATIO * SCALE)


def fitted_piece(piece, x):
    """The fitted polynomial of a piece at x, in units of 2 uA; the fit record is read from build/fit.json."""
    from design import fit
    coefficients = fit.fit()
    side = "inner" if "inner" in piece.name else "outer"
    mirror = 1 if piece.centre > 0 else -1
    a, b, c = (coefficients[side][key] for key in "ABC")
    u = mirror * x - abs(piece.centre)
    return mirror * (a * u * u + b * u + c)


def breakpoint_error(where, shift):
    """Error in % of 2 uA while the wrong neighbour is steered, at the breakpoint moved by shift."""
    left = next(piece for piece in PIECES if abs(piece.segment[1] - where) < 1e-9)
    right = next(piece for piece in PIECES if abs(piece.segment[0] - where) < 1e-9)
    worst = 0.0
    for x in (where - shift, where + shift):
        worst = max(worst, abs(fitted_piece(left, x) - fitted_piece(right, x)))
    return 100 * worst


def stack_sigma(unit, count, current, corner, tables=gmid.OUT, models=None):
    """sigma(dI/I) of count equal devices in series, each mismatching on its own: gm/ID at count times the
    density of one, and the threshold sigma of one over sqrt(count)."""
    if count < 1:
        raise MismatchError(f"a stack of {count} devices")
    return (gm_id(unit, current * count, corner, tables) * threshold_sigma(unit, models)
            / math.sqrt(count))


def trim_reference(corner, tables=gmid.OUT, models=None, cells=None):
    """sigma of the trim comparator's iref / 4 as a fraction: the iref stack against its quarter."""
    path = Path(cells or CELLS_FOLDER) / "trim_cmp.spice"
    names = [line.split()[0].lower() for line in path.read_text().splitlines() if line.strip()]
    count = sum(1 for name in names if re.fullmatch(r"xmr_\d+", name))
    if count != sum(1 for name in names if re.fullmatch(r"xmq_\d+", name)):
        raise MismatchError(f"{path}: the iref stack and its quarter differ in length")
    diode = device_line(path, "xmr_1")
    copy = device_line(path, "xmq_1")
    return math.hypot(stack_sigma(diode, count, TRIM_REFERENCE, corner, tables, models),
                      stack_sigma(copy, count, TRIM_REFERENCE / 4, corner, tables, models))


TRIM_REFERENCE = 4e-6


def report(corner, tables=gmid.OUT, models=None):
    budgets = [propagated(x, corner, tables, models) for x in POINTS]
    lines = [f"{corner}, avt from {models or models_file()}, geometry factors from {fets_file(models)}",
             table(budgets), "",
             "breakpoint   sigma of x: copies and threshold   comparator   total   error at 3 sigma, % of 2 uA"]
    comparator = comparator_shift(corner, tables, models)
    for where in BREAKPOINTS:
        shift = breakpoint_shift(where, corner, tables, models)
        total = math.hypot(shift, comparator)
        lines.append(f"{where:+10.1f} {shift:32.4f} {comparator:12.4f} {total:7.4f} {breakpoint_error(where, 3 * total):14.3f}")
    lines += ["", f"trim comparator, iref against its quarter: sigma {100 * trim_reference(corner, tables, models):.3f}%"]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
