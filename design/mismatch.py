"""Pelgrom budget of the currents in the signal path: python3 -m design.mismatch [--corner tt].

A device's current error is sigma(dI/I) = (gm/ID) * k * Avt / sqrt(W L mult), with gm/ID from the gm/ID
tables of design/gmid.py at the device's current density, Avt from the vth0 matching constants of the
kit's combined models, and k the geometry factor that the kit's device subcircuit applies to the random
part of its threshold (1 where the random part is added outside that factor; 1.71 for nfet_01v8 of
w = 0.5, l = 1). Each contribution is given in % of 2 uA at one x, before any propagation through
the pieces."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from design import gmid

SCALE = 2e-6
MODELS = Path("continuous") / "models_global.spice"
FETS = "models_fet.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MismatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    """A kit device of mult units of w x l um, drawn as one matched area (m=mult mult=mult)."""

    model: str
    w: float
    l: float
    mult: int = 1

    @property
    def area(self):
        return self.w * self.l * self.mult

    @property
    def width(self):
        return self.w * self.mult


def models_file():
    return gmid.kit() / MODELS


def constant(model, path=None):
    """The vth0 matching constant of a model in V um, read from the models' own file."""
    path = Path(path) if path else models_file()
    if not path.is_file():
        raise MismatchError(f"{path}: no such file")
    name = "sw_mm_vth0_sky130_fd_pr__" + gmid.short_name(model)
    found = re.findall(rf"\b{re.escape(name)}\s*=\s*(\S+)", path.read_text())
    if not found:
        raise MismatchError(f"{path}: no {name}")
    if len(found) > 1:
        raise MismatchError(f"{path}: {name} is set {len(found)} times")
    text = found[0].rstrip(";")
    if not re.fullmatch(NUMBER, text):
        raise MismatchError(f"{path}: {name} = {found[0]} is not a number")
    value = float(text)
    if not 0 < value < 0.1:
        raise MismatchError(f"{path}: {name} = {value:g} V um is not a matching constant")
    return value


def fets_file(models=None):
    """The kit's device subcircuits, beside the matching constants."""
    return (Path(models) if models else models_file()).parent / FETS


FACTOR = re.compile(rf"swx_vth\*\(({NUMBER})\*8/l\+({NUMBER})\)\*\(({NUMBER})\*7/w\+({NUMBER})\)"
                    rf"\*\(({NUMBER})\*56/\(w\*l\)\+({NUMBER})\)")


def geometry_factor(model, w, l, models=None):
    """The factor by which the kit's subcircuit of model scales the random part of vth0 at w x l um: the
    product in its delvto where the random term sits inside swx_vth, and 1 where delvto adds it outside."""
    path = fets_file(models)
    if not path.is_file():
        raise MismatchError(f"{path}: no such file")
    short = gmid.short_name(model)
    blocks = re.split(r"(?m)^\.subckt\s+", path.read_text())
    block = next((b for b in blocks if re.match(rf"sky130_fd_pr__{re.escape(short)}\s", b)), None)
    if block is None:
        raise MismatchError(f"{path}: no subcircuit sky130_fd_pr__{short}")
    block = block.split(".ends")[0].replace("\n+", " ")
    random = "sw_mm_vth0_sky130_fd_pr__" + short
    delvto = re.search(r"delvto\s*=\s*\{([^}]*)\}", block)
    if not delvto:
        raise MismatchError(f"{path}: sky130_fd_pr__{short} has no delvto")
    expression = delvto.group(1).replace(" ", "")
    swx = re.search(r"swx_vth\s*=\s*\{([^}]*)\}", block)
    if swx and random in swx.group(1) and expression.startswith("swx_vth*"):
        found = FACTOR.match(expression)
        if not found:
            raise MismatchError(f"{path}: delvto of sky130_fd_pr__{short} is not read: {expression}")
        a, b, c, d, e, f = (float(v) for v in found.groups())
        return (a * 8 / l + b) * (c * 7 / w + d) * (e * 56 / (w * l) + f)
    if random in expression:
        return 1.0
    raise MismatchError(f"{path}: sky130_fd_pr__{short} has no {random} in its threshold")


def threshold_sigma(device, models=None):
    """sigma of one device's threshold in V."""
    return (constant(device.model, models) * geometry_factor(device.model, device.w, device.l, models)
            / math.sqrt(device.area))


def gm_id(device, current, corner, tables=gmid.OUT):
    """gm/ID in 1/V at the device's current density, from the table of its length at the corner."""
    try:
        point = gmid.lookup(gmid.short_name(device.model), corner, device.l,
                            current_density=current / device.width, folder=tables)
    except (ValueError, FileNotFoundError) as problem:
        raise MismatchError(f"{device.model} w={device.w:g} l={device.l:g} at {current:.3g} A, {corner}: {problem}")
    return point["gm_id"]


def sigma_device(device, current, corner, tables=gmid.OUT, models=None):
    """sigma(dI/I) of one device as a fraction."""
    return gm_id(device, current, corner, tables) * threshold_sigma(device, models)


def sigma_ratio(reference, copy, reference_current, copy_current, corner, tables=gmid.OUT, models=None):
    """sigma of a mirror's ratio as a fraction: the two devices mismatch independently."""
    first = sigma_device(reference, reference_current, corner, tables, models)
    second = sigma_device(copy, copy_current, corner, tables, models)
    return math.hypot(first, second)


@dataclass(frozen=True)
class Contribution:
    name: str
    sigma_pct: float


class Budget:
    """Named contributions at one x, in % of 2 uA, and their root-sum-square total."""

    def __init__(self, x, contributions=()):
        self.x = x
        self.rows = []
        for row in contributions:
            self.add(row.name, row.sigma_pct)

    def add(self, name, sigma_pct):
        if any(row.name == name for row in self.rows):
            raise MismatchError(f"{name} is in the budget twice")
        if not math.isfinite(sigma_pct) or sigma_pct < 0:
            raise MismatchError(f"{name}: sigma {sigma_pct} is not a positive figure")
        self.rows.append(Contribution(name, sigma_pct))

    @property
    def total(self):
        return math.sqrt(sum(row.sigma_pct ** 2 for row in self.rows))


def table(budgets):
    """Budgets at several x side by side, one contribution a line and the total last."""
    if not budgets:
        raise MismatchError("no budget to print")
    names = [row.name for row in budgets[0].rows]
    if any([row.name for row in budget.rows] != names for budget in budgets):
        raise MismatchError("the budgets do not hold the same contributions")
    width = max(len(name) for name in names + ["total (rss)"])
    lines = [f"{'sigma, % of 2 uA':<{width}}" + "".join(f"{f'x = {budget.x:+g}':>12}" for budget in budgets)]
    for index, name in enumerate(names):
        lines.append(f"{name:<{width}}" + "".join(f"{budget.rows[index].sigma_pct:12.3f}" for budget in budgets))
    lines.append(f"{'total (rss)':<{width}}" + "".join(f"{budget.total:12.3f}" for budget in budgets))
    return "\n".join(lines)


@dataclass(frozen=True)
class Mirror:
    """A current copied from a reference device: currents in A as functions of x."""

    name: str
    reference: Device
    copy: Device
    reference_current: object
    copy_current: object

    def sigma_pct(self, x, corner, tables=gmid.OUT, models=None):
        copy_current = self.copy_current(x)
        ratio = sigma_ratio(self.reference, self.copy, self.reference_current(x), copy_current, corner, tables, models)
        return 100 * ratio * copy_current / SCALE


def budget(x, corner, mirrors, tables=gmid.OUT, models=None):
    return Budget(x, [Contribution(mirror.name, mirror.sigma_pct(x, corner, tables, models)) for mirror in mirrors])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m design.mismatch")
    parser.add_argument("--corner", choices=gmid.CORNERS, default="tt")
    parser.add_argument("--tables", type=Path, default=gmid.OUT)
    parser.add_argument("--models", type=Path)
    options = parser.parse_args(argv)
    try:
        print(report(options.corner, options.tables, options.models))
    except (MismatchError, RuntimeError) as problem:
        print(f"design.mismatch: {problem}", file=sys.stderr)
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
