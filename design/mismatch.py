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


# the fourth revision as planned: the input split into halves, two pieces a half with the overlapped fit,
# one handover a half, a static 3 ua beside the mirrors that add one half and take the other away. the
# devices below are the plan that the cells follow. the kit's models stop at l = 20, so a longer device is
# drawn as two in series; lengths past the gm/ID tables are read at 16 um with the same w/l

TABLE_LENGTHS = (0.5, 1, 2, 4, 8, 16)
POINTS = (-2.5, -1.2, 0.0, 1.2, 2.5)
HANDOVER = 1.3
HALF_LINE = 0.4 * SCALE
UNIT_CURRENT = HALF_LINE / 10
KEEP_ALIVE = 0.3e-6
QUIESCENT = 0.1e-6
OUTPUT_STATIC = 3e-6
MASTER = 1e-6
TRIM_FIXED = 0.75
TRIM_STEP = 1 / 64
LIMIT = 5.0

# codes that the transfer bench of the halves found at each corner (line_cmp ends on 8 at ff)
CODES = {"tt": 16, "ss": 23, "ff": 8}
# systematic error beside the residual that the plan allows, until the transfer bench of the halves runs
ALLOWANCE = {-2.5: 1.0, -1.2: 1.0, 0.0: 1.0, 1.2: 1.0, 2.5: 0.8}
# mismatch sigma that the plan allows at tt, % of 2 ua; breakpoint sigma in x; calibrated master sigma
TARGETS = {-2.5: 1.1, -1.2: 1.0, 0.0: 0.9, 1.2: 0.8, 2.5: 0.7}
BREAKPOINT_TARGET = 0.045
MASTER_TARGET = 0.15

UNIT = Device("nfet_01v8", 0.5, 24)
QUAD = Device("nfet_01v8_lvt", 0.42, 32, 16)
I4_UNIT = Device("pfet_01v8", 2, 16)


@dataclass(frozen=True)
class PiecePlan:
    """One piece of a half: its fitted range and centre in u, the half-line units of its squarer input and b
    copies, its squarer bias, and its static banks (centring source, squarer biases, constant sink)."""

    name: str
    ix_units: int
    b_units: int
    bias: float
    centring_bank: Device
    bias_bank: Device
    constant_bank: Device


PLAN = {
    "inner": PiecePlan("inner", 12, 15, 0.24e-6, Device("pfet_01v8", 1, 28, 8), Device("pfet_01v8", 1, 40, 4),
                       Device("nfet_01v8", 1, 48, 2)),
    "outer": PiecePlan("outer", 12, 3, 0.24e-6, Device("pfet_01v8", 2, 22, 8), Device("pfet_01v8", 1, 40, 4),
                       Device("nfet_01v8", 1, 48, 8)),
}
SPLITTER_POSITIVE = Device(UNIT.model, UNIT.w, UNIT.l, 25)
SPLITTER_NEGATIVE = Device("pfet_01v8_lvt", 1, 16, 25)
SPLITTER_FOLD_COPY = Device("pfet_01v8_lvt", 1, 16, 25)
SPLITTER_FOLD = Device(UNIT.model, UNIT.w, UNIT.l, 25)
OUTPUT_STATIC_BANK = Device("pfet_01v8", 1, 40, 50)
OUTPUT_ADD = Device("pfet_01v8", 2, 40, 8)
OUTPUT_FOLD = Device("nfet_01v8_lvt", 2, 40, 8)
KEEP_ALIVE_BANK = Device("nfet_01v8", 1, 40, 2)
COMPARE_COPY = Device(UNIT.model, UNIT.w, UNIT.l, 16)
COMPARE_THRESHOLD = Device("nfet_01v8", 1, 40, 8)


def fitted_halves():
    from design import fit
    return fit.fit(ranges=fit.HALVES, centres=fit.HALVES_CENTRES)


FIT = fitted_halves()


def tabulated(device):
    """The device as the gm/ID tables hold it: the nearest tabulated length at the same w/l."""
    nearest = min(TABLE_LENGTHS, key=lambda value: abs(math.log(value / device.l)))
    return Device(device.model, device.w * nearest / device.l, nearest, device.mult)


def own_sigma(device, current, corner, tables=gmid.OUT, models=None):
    """sigma(dI/I) of one bank at its current; a bank that carries nothing adds nothing."""
    if current <= 1e-12:
        return 0.0
    return gm_id(tabulated(device), current, corner, tables) * threshold_sigma(device, models)


def units(count):
    return Device(UNIT.model, UNIT.w, UNIT.l, count)


class Half:
    """The currents of one half at its u, by the ideal laws, in A."""

    def __init__(self, piece, u):
        self.piece = piece
        self.u = u
        coefficients = FIT[piece.name]
        self.centre = FIT["centres"][piece.name]
        self.square = -coefficients["A"] * SCALE
        self.slope = coefficients["B"] * SCALE
        self.kx = piece.ix_units * UNIT_CURRENT
        self.a = self.square * 8 * piece.bias / self.kx ** 2
        self.centring = self.kx * self.centre
        self.ix = self.kx * u - self.centring
        self.constant = (coefficients["C"] - coefficients["B"] * self.centre) * SCALE
        root = math.sqrt(piece.bias) + self.ix / (4 * math.sqrt(piece.bias))
        self.i3 = max(root, 0.0) ** 2
        self.i4 = self.i3 - self.ix
        # d(value)/d(ix): the square term is taken away
        self.gain_ix = -self.a * self.ix / (4 * piece.bias)

    @property
    def value(self):
        return self.constant + self.slope * self.u - self.a * self.ix ** 2 / (8 * self.piece.bias)


def piece_rows(half, corner, tables=gmid.OUT, models=None):
    """Each current of the active piece carried to its value, in A (sigma)."""
    piece, bias = half.piece, half.piece.bias

    def sigma(device, current):
        return own_sigma(device, current, corner, tables, models)

    quad_loop = half.a * bias * gm_id(tabulated(QUAD), bias, corner, tables) * 2 * threshold_sigma(QUAD, models)
    i4_diode = Device(I4_UNIT.model, I4_UNIT.w, I4_UNIT.l, 4)
    copies = max(1, round(4 * half.a))
    i4_copy = Device(I4_UNIT.model, I4_UNIT.w, I4_UNIT.l, copies)
    i3_copy = Device(QUAD.model, QUAD.w, QUAD.l, copies * QUAD.mult // 4)
    square_common = abs(2 - half.ix ** 2 / (8 * bias ** 2))
    return [
        ("squarer input copy", abs(half.gain_ix) * half.kx * half.u * sigma(units(piece.ix_units), half.kx * half.u)),
        ("centring source", abs(half.gain_ix) * half.centring * sigma(piece.centring_bank, half.centring)),
        ("squarer bias", half.a * square_common * bias * sigma(piece.bias_bank, bias)),
        ("quad loop", quad_loop),
        ("i3 copy", half.a * half.i3 * math.hypot(sigma(QUAD, half.i3), sigma(i3_copy, half.a * half.i3))),
        ("i4 copy", half.a * half.i4 * math.hypot(sigma(i4_diode, half.i4), sigma(i4_copy, half.a * half.i4))),
        ("fold of i3", half.a * half.i3 * math.sqrt(2) * sigma(i4_copy, half.a * half.i3)),
        ("reference bias", 2 * half.a * bias * sigma(piece.bias_bank, bias)),
        ("reference quad loop", quad_loop),
        ("reference copy", 2 * half.a * bias * math.hypot(sigma(QUAD, bias),
                                                           sigma(Device(QUAD.model, QUAD.w, QUAD.l, 2 * copies * QUAD.mult // 4),
                                                                 2 * half.a * bias))),
        ("b copy", half.slope * half.u * sigma(units(piece.b_units), half.slope * half.u)),
        ("constant sink", half.constant * sigma(piece.constant_bank, half.constant)),
    ]


def active_piece(u, handover=HANDOVER):
    return PLAN["inner"] if u <= handover else PLAN["outer"]


def half_gain_sigma(negative, u, corner, tables=gmid.OUT, models=None):
    """sigma(dI/I) of a half line against the input: the conveyor side, and for the negative half its fold."""
    current = SCALE * u
    first = own_sigma(SPLITTER_NEGATIVE if negative else SPLITTER_POSITIVE, current, corner, tables, models)
    if not negative:
        return first
    folded = SCALE * u
    return math.sqrt(first ** 2 + own_sigma(SPLITTER_FOLD_COPY, folded, corner, tables, models) ** 2
                     + own_sigma(SPLITTER_FOLD, folded, corner, tables, models) ** 2)


def trim_sigma(corner, tables=gmid.OUT, models=None):
    """sigma of the calibrated master against iref / 4: the trim comparator reads the trim DAC's own output, so
    only its iref stack against the quarter of it counts, as cells/trim_cmp.spice holds them."""
    from design import mismatch_segments as segments
    return segments.trim_reference(corner, tables, models)


def residual(code):
    """Half a step of the trim at a code, as a fraction of the calibrated master."""
    return TRIM_STEP / 2 / (TRIM_FIXED + code * TRIM_STEP)


def output_rows(value_on, negative, corner, tables=gmid.OUT, models=None):
    """The output's static source, the mirror of the active half and the keep-alive units, in A (sigma)."""
    carried = value_on + KEEP_ALIVE
    add = math.sqrt(2) * own_sigma(OUTPUT_ADD, carried, corner, tables, models)
    if negative:
        add = math.hypot(add, math.sqrt(2) * own_sigma(OUTPUT_FOLD, carried, corner, tables, models))
    keep = own_sigma(KEEP_ALIVE_BANK, KEEP_ALIVE, corner, tables, models) * KEEP_ALIVE
    return [
        ("output static 3 ua", OUTPUT_STATIC * own_sigma(OUTPUT_STATIC_BANK, OUTPUT_STATIC, corner, tables, models)),
        ("output mirror of the active half", carried * add),
        ("keep-alive units, three", math.sqrt(3) * keep),
    ]


def master_weight(x, handover=HANDOVER):
    """The output's part that scales with the master, in A: the static 3 ua and every static of the piece."""
    u = abs(x)
    half = Half(active_piece(u, handover), u)
    statics = (half.constant + half.gain_ix * -half.centring
               - half.a * (2 * half.piece.bias - half.ix ** 2 / (8 * half.piece.bias))
               + 2 * half.a * half.piece.bias)
    return OUTPUT_STATIC + math.copysign(1, x or 1) * statics


def evaluate(x, corner, tables=gmid.OUT, models=None, handover=HANDOVER):
    """The budget at x, in % of 2 uA: the half that x drives, and below the handover the other half's inner
    piece at u = 0, which stays on the output so that the splitter's quiescent current cancels."""
    u = abs(x)
    negative = x < 0
    half = Half(active_piece(u, handover), u)
    rows = [(f"piece: {name}", value)
            for name, value in piece_rows(half, corner, tables, models)]
    other = inner_zero(corner, tables, models) * SCALE / 100 if u <= handover else 0.0
    rows.append(("other half's inner piece at u = 0", other))
    derivative = half.gain_ix * half.kx + half.slope
    rows.append(("half-line gain", abs(derivative) * u * half_gain_sigma(negative, u, corner, tables, models)))
    rows += output_rows(half.value, negative, corner, tables, models)
    rows.append(("calibrated master", abs(master_weight(x, handover)) * trim_sigma(corner, tables, models)))
    return Budget(x, [Contribution(name, 100 * value / SCALE) for name, value in rows])


def inner_zero(corner, tables=gmid.OUT, models=None):
    """sigma of an inner piece's value at u = 0, % of 2 uA: what a half puts on the output when it is on at
    x = 0, or when it is left on while the other half works."""
    half = Half(PLAN["inner"], 0.0)
    return 100 * math.sqrt(sum(value ** 2 for _, value in piece_rows(half, corner, tables, models))) / SCALE


def comparator_terms(corner, tables=gmid.OUT, models=None):
    """sigma of the handover in x from each part: the comparator's half-line copy and its threshold at u = 1.3,
    and its input stage as the third revision's segment_cmp draws it."""
    from design import mismatch_segments as segments
    threshold = COMPARE_COPY.mult * UNIT_CURRENT * HANDOVER
    stage = segments.comparator_shift(corner, tables, models) * segments.CONTROL_RATIO * SCALE / segments.THRESHOLD
    return {"copy": HANDOVER * own_sigma(COMPARE_COPY, threshold, corner, tables, models),
            "threshold": HANDOVER * own_sigma(COMPARE_THRESHOLD, threshold, corner, tables, models),
            "input stage": HANDOVER * stage}


def comparator_offset(corner, tables=gmid.OUT, models=None):
    return math.sqrt(sum(value ** 2 for value in comparator_terms(corner, tables, models).values()))


def planned_devices():
    """Every bank of the plan with the current it carries at full scale (or at its one operating point)."""
    listed = [("half-line unit", UNIT, 2.5 * UNIT_CURRENT, 10),
              ("splitter, positive side", SPLITTER_POSITIVE, 2.5 * SCALE, 10),
              ("splitter, negative side", SPLITTER_NEGATIVE, 2.5 * SCALE, 10),
              ("splitter, fold copy", SPLITTER_FOLD_COPY, 2.5 * SCALE, 10),
              ("splitter, fold diode", SPLITTER_FOLD, 2.5 * SCALE, 10),
              ("quad device", QUAD, PLAN["inner"].bias, None),
              ("i4 unit", I4_UNIT, PLAN["inner"].bias, None)]
    for piece in PLAN.values():
        half = Half(piece, 0.0)
        listed += [(f"{piece.name}: centring source", piece.centring_bank, half.centring, 8),
                   (f"{piece.name}: squarer bias", piece.bias_bank, piece.bias, 8),
                   (f"{piece.name}: constant sink", piece.constant_bank, half.constant, 8)]
    listed += [("output static 3 ua", OUTPUT_STATIC_BANK, OUTPUT_STATIC, 8),
               ("output mirror, adding", OUTPUT_ADD, SCALE + KEEP_ALIVE, None),
               ("output fold, taking away", OUTPUT_FOLD, SCALE + KEEP_ALIVE, None),
               ("keep-alive unit", KEEP_ALIVE_BANK, KEEP_ALIVE, 8),
               ("comparator copy", COMPARE_COPY, COMPARE_COPY.mult * UNIT_CURRENT * 2.5, 10),
               ("comparator threshold", COMPARE_THRESHOLD, COMPARE_COPY.mult * UNIT_CURRENT * HANDOVER, 8)]
    return listed


def device_table(corner, tables=gmid.OUT):
    lines = [f"{'bank':<28} {'device':<34} {'current':>9} {'gm/ID':>6} {'rule':>5} {'area, um2':>10}"]
    for name, device, current, rule in planned_devices():
        value = gm_id(tabulated(device), current, corner, tables)
        shape = f"{device.model} {device.w:g}/{device.l:g} x{device.mult}"
        flag = "" if rule is None else f"{rule:5d}" + (" over" if value > rule else "")
        lines.append(f"{name:<28} {shape:<34} {current * 1e6:7.3f}ua {value:6.1f} {flag:>5} {device.area:10.0f}")
    return "\n".join(lines)


def handover_error(shift):
    """The fit's error, % of 2 uA, where a handover moved by shift reads a piece outside its range."""
    from design import fit
    worst = 0.0
    for x in (HANDOVER - shift, HANDOVER + shift):
        for name in ("inner", "outer"):
            worst = max(worst, abs(float(fit.value(name, x, FIT)) - math.tanh(x)))
    return 100 * worst


def report(corner, code=None, tables=gmid.OUT, models=None):
    from design import fit
    code = CODES[corner] if code is None else code
    budgets = [evaluate(x, corner, tables, models) for x in POINTS]
    shift = comparator_offset(corner, tables, models)
    moved = [evaluate(math.copysign(HANDOVER + step * 3 * shift, sign), corner, tables, models,
                      handover=HANDOVER + (3 * shift if step < 0 else -3 * shift))
             for sign in (-1, 1) for step in (-1, 1)]
    lines = [f"{corner} at code {code}, avt from {models or models_file()}, geometry factors from {fets_file(models)}",
             table(budgets), ""]
    lines.append(f"{'x':>8} {'residual':>9} {'systematic':>11} {'3 sigma':>8} {'sum':>6}  {'limit':>5}  "
                 f"{'sigma':>6} {'plan':>5}")
    worst = 0.0
    half_step = residual(code)
    for budget in budgets + moved:
        x = budget.x
        allowed = ALLOWANCE.get(round(x, 1), max(ALLOWANCE.values()))
        systematic = allowed if x in ALLOWANCE else max(allowed, handover_error(3 * shift))
        rest = 100 * half_step * abs(master_weight(x)) / SCALE
        total = rest + systematic + 3 * budget.total
        worst = max(worst, total)
        target = TARGETS.get(x)
        lines.append(f"{x:+8.3f} {rest:9.3f} {systematic:11.3f} {3 * budget.total:8.3f} {total:6.2f}  {LIMIT:5.1f}  "
                     f"{budget.total:6.3f} {'' if target is None else f'{target:5.2f}'}")
    lines.append("")
    lines.append(f"residual = +-{100 * half_step:.3f}% of the master at code {code}")
    lines.append(f"calibrated_master_sigma_pct = {100 * trim_sigma(corner, tables, models):.3f} (plan {MASTER_TARGET})")
    terms = ", ".join(f"{name} {value:.4f}" for name, value in comparator_terms(corner, tables, models).items())
    lines.append(f"handover_sigma_x = {shift:.4f} (plan {BREAKPOINT_TARGET}): {terms}")
    zero = inner_zero(corner, tables, models)
    quiescent = 100 * 2 * float(fit.value("inner", QUIESCENT / SCALE, FIT))
    lines.append(f"inner_zero_sigma_pct = {zero:.3f}")
    lines.append(f"both inner pieces on below the handover: {math.sqrt(2) * zero:.3f}% sigma at x = 0, and the "
                 f"quiescent current of both halves cancels")
    lines.append(f"one half on the output by the splitter's sign: {zero:.3f}% sigma at x = 0, and a step of "
                 f"{quiescent:.2f}% at x = 0 from a quiescent current of {QUIESCENT * 1e9:.0f} na a side")
    lines.append(f"worst_sum_pct = {worst:.2f}")
    lines += ["", device_table(corner, tables)]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m design.mismatch")
    parser.add_argument("--corner", choices=gmid.CORNERS, default="tt")
    parser.add_argument("--code", type=int, help="the trim code at that corner (default: the transfer bench's)")
    parser.add_argument("--tables", type=Path, default=gmid.OUT)
    parser.add_argument("--models", type=Path)
    options = parser.parse_args(argv)
    if options.code is not None and not 0 <= options.code <= 31:
        parser.error("the code is five bits")
    try:
        print(report(options.corner, options.code, options.tables, options.models))
    except (MismatchError, RuntimeError, ValueError) as problem:
        print(f"design.mismatch: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
