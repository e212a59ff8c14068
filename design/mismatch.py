"""Pelgrom budget of the currents in the signal path: python3 -m design.mismatch [--corner tt].

A device's current error is sigma(dI/I) = (gm/ID) * Avt / sqrt(W L mult), with gm/ID from the gm/ID
tables of design/gmid.py at the device's current density and Avt from the vth0 matching constants of the
kit's combined models. Each contribution is given in % of 2 uA at one x, before any propagation through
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
    threshold = constant(device.model, models) / math.sqrt(device.area)
    return gm_id(device, current, corner, tables) * threshold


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
    parser.add_argument("--x", type=float, nargs="+", default=list(POINTS))
    options = parser.parse_args(argv)
    try:
        budgets = [budget(x, options.corner, CIRCUIT, options.tables, options.models) for x in options.x]
        print(f"{options.corner}, avt from {options.models or models_file()}")
        print(table(budgets))
    except (MismatchError, RuntimeError) as problem:
        print(f"design.mismatch: {problem}", file=sys.stderr)
        return 1
    return 0


# the circuit as drawn today: currents after calibration, master 1 ua, 40 na static units

POINTS = (-2.5, -1.2, 0.0, 1.2, 2.5)
STANDING = 6e-6
MASTER = 1e-6


def input_current(x):
    return STANDING + SCALE * x


def output_current(x):
    return 3e-6 + SCALE * math.tanh(x)


INPUT_UNIT = Device("nfet_01v8_lvt", 0.5, 1, 60)
CIRCUIT = [
    Mirror("standing 6 ua, pmos master to 150 units",
           Device("pfet_01v8_lvt", 0.5, 8, 25), Device("pfet_01v8_lvt", 0.5, 8, 150),
           lambda x: MASTER, lambda x: STANDING),
    Mirror("input to a piece copy, 60 to 24 units",
           INPUT_UNIT, Device("nfet_01v8_lvt", 0.5, 1, 24),
           input_current, lambda x: 0.4 * input_current(x)),
    Mirror("input to a controller copy, 60 to 6 units",
           INPUT_UNIT, Device("nfet_01v8_lvt", 0.5, 1, 6),
           input_current, lambda x: 0.1 * input_current(x)),
    Mirror("output mirror 1:1, 8 x 2 um",
           Device("pfet_01v8_lvt", 8, 2), Device("pfet_01v8_lvt", 8, 2),
           output_current, output_current),
]


if __name__ == "__main__":
    sys.exit(main())
