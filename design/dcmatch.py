"""Linear mismatch of the halves from their own netlists: each kit MOS in turn gets its one-sigma threshold
shift as a source in series with its gate, and the change of iout is read from an operating point.

Sigma comes from the kit's delvto expression of each device type, evaluated for the device's w, l and mult,
so a device drawn with m=N mult=N counts as one draw of the whole area, as in the mismatch samples."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from design import gmid
from layout.netlist import number
from measure import wrdata

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
OUT = ROOT / "build" / "dcmatch"
TOP = "halves"
FULL_SCALE = 2e-6
CORNERS = {"tt": (1.8, 27, 16, "typical"), "ss": (1.62, -20, 23, "high"), "ff": (1.98, 85, 9, "low")}
POINTS = (-2.5, -2.0, -1.6, -1.2, -0.8, -0.4, 0.0, 0.4, 0.8, 1.2, 1.6, 2.0, 2.5)
MOS = re.compile(r"sky130_fd_pr__([np]fet_01v8(?:_lvt|_hvt)?)$")
SKIP = ()
MASTER_COPY = "@m.xdut.xlines.xsnmc.msky130_fd_pr__pfet_01v8_lvt[id]"
IREF_COPY = "@m.xdut.xcmp.xrcd.msky130_fd_pr__nfet_01v8[id]"


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def read_cells(folder=CELLS):
    """Subcircuit name -> list of element lines (continuations joined, comments dropped)."""
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        joined = []
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        current = None
        for line in joined:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                cells[current] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current:
                cells[current]["lines"].append(line)
    return cells


def model_of(words):
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1], plain[:-1]


class DcmatchError(RuntimeError):
    pass


def sigma_table(folder=None):
    """Device type -> function (w, l, mult) giving the one-sigma threshold shift in volts."""
    folder = Path(folder) if folder else gmid.kit() / "continuous"
    constants = {}
    for line in (folder / "models_global.spice").read_text().splitlines():
        found = re.match(r"\+\s*(sw_mm_vth0_\S+)\s*=\s*([-0-9.eE+]+)", line)
        if found:
            constants[found.group(1)] = float(found.group(2))
    text = (folder / "models_fet.spice").read_text()
    table = {}
    for device in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
        found = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s", text, re.M)
        if not found:
            raise DcmatchError(f"no subcircuit sky130_fd_pr__{device} in {folder}")
        end = text.find(".ends", found.start())
        body = text[found.start():end if end > 0 else None]
        swx = re.search(r"swx_vth\s*=\s*\{([^}]*)\}", body)
        delvto = re.search(r"^\+\s*delvto\s*=\s*\{([^}]*)\}", body, re.M)
        if not delvto:
            raise DcmatchError(f"no delvto in sky130_fd_pr__{device}")
        expression = delvto.group(1)
        if swx:
            expression = expression.replace("swx_vth", f"({swx.group(1)})")
        expression = expression.replace("AGAUSS(0,1.0,1)", "1")
        missing = [name for name in re.findall(r"\bsw_mm_vth0_\w+", expression) if name not in constants]
        if missing:
            raise DcmatchError(f"no matching constant {missing[0]} in models_global.spice")
        expression = re.sub(r"\bsw_mm_vth0_\w+", lambda m: repr(constants[m.group(0)]), expression)
        expression = re.sub(r"\bsw_\w+", "0", expression)
        expression = expression.replace("mismatch_factor", "1").replace("MC_MM_SWITCH", "1")
        table[device] = compile(expression, device, "eval")
    return lambda device, w, l, mult: abs(eval(table[device], {"sqrt": math.sqrt},
                                                {"w": w, "l": l, "mult": mult}))


def devices(cells, top=TOP, skip=SKIP, models=None):
    """Every kit MOS below top, numbered from 1, with the cell copy that holds its gate source."""
    sigma = sigma_table(models)
    found = []

    def walk(cell, path):
        for line in cells[cell]["lines"]:
            words = line.split()
            if not words[0].lower().startswith("x"):
                continue
            model, _ = model_of(words)
            kind = MOS.search(model)
            if kind:
                values = parameters(words)
                w, l = number(values["w"]), number(values["l"])
                mult = number(values.get("mult", "1"))
                found.append({"index": len(found) + 1, "copy": copy_name(cell, path), "name": words[0],
                              "path": ".".join(path + [words[0]]), "cell": cell, "type": kind.group(1),
                              "w": w, "l": l, "mult": mult, "sigma": sigma(kind.group(1), w, l, mult)})
            elif model in cells and model not in skip:
                walk(model, path + [words[0]])

    walk(top, ["xdut"])
    return found


def copy_name(cell, path):
    return "__".join([cell, *path])


def gate_sources(cells, found, top=TOP, skip=SKIP):
    """A copy of every cell instance below top, with a source in series with each MOS gate that steps to
    its device's sigma while the global node sel equals the device's number."""
    by_copy = {}
    for device in found:
        by_copy.setdefault(device["copy"], {})[device["name"]] = device
    lines = [".global sel"]

    def emit(cell, path):
        name = copy_name(cell, path)
        lines.append(f".subckt {name} {' '.join(cells[cell]['ports'])}")
        children = []
        for line in cells[cell]["lines"]:
            words = line.split()
            model, nodes = model_of(words)
            if words[0].lower().startswith("x") and MOS.search(model):
                device = by_copy[name][words[0]]
                gate = nodes[1]
                inner = f"{gate}__mm_{words[0]}"
                words[2] = inner
                lines.append(" ".join(words))
                lines.append(f"bmm_{words[0]} {inner} {gate} v = abs(v(sel) - {device['index']}) < 0.5 ? "
                             f"{device['sigma']:.6e} : 0")
            elif words[0].lower().startswith("x") and model in cells and model not in skip:
                position = len(words) - 1 - words[::-1].index(model)
                words[position] = copy_name(model, path + [words[0]])
                lines.append(" ".join(words))
                children.append((model, path + [words[0]]))
            else:
                lines.append(line)
        lines.append(f".ends {name}")
        for child in children:
            emit(*child)

    emit(top, ["xdut"])
    for cell in (name for name in skip if name in cells):
        lines.append(f".subckt {cell} {' '.join(cells[cell]['ports'])}")
        lines += cells[cell]["lines"]
        lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def header(corner):
    """The kit's section for the corner's process, with the resistors and capacitors of its own corner."""
    _, _, _, passives = CORNERS[corner]
    short = {"typical": "nom"}.get(passives, passives)
    params, includes = gmid.section(corner)
    files = [path.parent / path.name.replace("res_nom", f"res_{short}").replace("cap_nom", f"cap_{short}")
             for path in includes]
    files.append(gmid.kit() / "rescap" / f"res_{passives}__cap_{passives}.spice")
    return [*params, *[f".include {path}" for path in files]]


def deck(corner, netlist, count, points):
    """Three sweeps over the devices: with en high for the two currents that the calibration compares, and
    with en low for iout at each x, then iout and the master copy at the next code up."""
    vdd, temp, code, passives = CORNERS[corner]
    lines = [f"linear mismatch of {TOP} at {corner}", *header(corner)]
    lines += [
        f".include {netlist}",
        f".temp {temp}",
        ".option abstol=1e-15",
        f"vdd vdd 0 {vdd}",
        *[f"vt{bit} trim{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5)],
        f"ven en 0 {vdd}",
        "iref 0 iref 4u",
        "rref iref 0 100meg",
        "iin 0 iin 0",
        "rin iin 0 100meg",
        "vsel sel 0 0",
        "xdut vdd 0 iin iout iref trim4 trim3 trim2 trim1 trim0 en cmp " + copy_name(TOP, ["xdut"]),
        "vmo iout ld 0",
        "xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save i(vmo) {MASTER_COPY} {IREF_COPY}",
        f"dc vsel 0 {count} 1",
        f"let master = {MASTER_COPY}",
        f"let reference = {IREF_COPY}",
        "wrdata compared.dat master reference",
        "destroy all",
        "alter ven dc = 0",
    ]
    for index, x in enumerate(points):
        lines += [f"alter iin dc = {x * FULL_SCALE:.6e}", f"dc vsel 0 {count} 1",
                  "let iout = i(vmo)", f"let master = {MASTER_COPY}",
                  f"wrdata shift{index}.dat iout master", "destroy all"]
    up = code + 1
    lines += [f"alter vt{bit} dc = {vdd * ((up >> bit) & 1)}" for bit in range(5)]
    for index, x in enumerate(points):
        lines += [f"alter iin dc = {x * FULL_SCALE:.6e}", "dc vsel 0 0 1",
                  "let iout = i(vmo)", f"let master = {MASTER_COPY}",
                  f"wrdata step{index}.dat iout master", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, points=POINTS, out=OUT):
    """Per x and device, the change of iout in % of 2 uA at the fixed code and after the calibration,
    which moves the master by the device's change of the compared ratio."""
    cells = read_cells()
    found = devices(cells)
    work = Path(out) / corner
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "cells_gate_sources.spice"
    netlist.write_text(gate_sources(cells, found))
    path = work / "dcmatch.sp"
    path.write_text(deck(corner, netlist.resolve(), len(found), points))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    (work / "dcmatch.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise DcmatchError(f"ngspice failed on {path}")

    def columns(name, length):
        rows = wrdata.read(work / name)
        if any(len(values) != length for values in rows.values()):
            raise DcmatchError(f"{name}: expected {length} points")
        return rows

    compared = columns("compared.dat", len(found) + 1)
    shifts = [columns(f"shift{index}.dat", len(found) + 1) for index in range(len(points))]
    steps = [columns(f"step{index}.dat", 1) for index in range(len(points))]
    return (found, *combine(found, compared, shifts, steps, points))


def combine(found, compared, shifts, steps, points):
    """The calibration keeps master / reference at its nominal value, so each device's change of that ratio
    moves the master the other way, and iout with it by the gain that one code step shows."""
    ratio = [master / reference for master, reference in zip(compared["master"], compared["reference"])]
    calibration = {device["path"]: ratio[device["index"]] / ratio[0] - 1 for device in found}
    fixed, calibrated, nominal = {}, {}, {}
    for x, rows, step in zip(points, shifts, steps):
        iout, master = rows["iout"], rows["master"]
        nominal[x] = iout[0]
        change = step["master"][0] / master[0] - 1
        if abs(change) < 1e-4:
            raise DcmatchError(f"x = {x}: the code step moves the master copy by {change:.2e} only")
        gain = (step["iout"][0] - iout[0]) / change
        fixed[x] = {device["path"]: 100 * (iout[device["index"]] - iout[0]) / FULL_SCALE for device in found}
        calibrated[x] = {path: value - 100 * gain * calibration[path] / FULL_SCALE
                         for path, value in fixed[x].items()}
    return calibrated, fixed, nominal


def group_of(path):
    parts = path.split(".")
    return ".".join(parts[1:-1]) or parts[-1]


def report(found, table, nominal, points, top=12):
    print("x      nominal iout, uA   sigma, % of 2 uA   largest terms (% of 2 uA)")
    for x in points:
        terms = sorted(table[x].items(), key=lambda item: -abs(item[1]))
        total = math.sqrt(sum(value ** 2 for value in table[x].values()))
        largest = "  ".join(f"{path} {value:+.2f}" for path, value in terms[:4])
        print(f"{x:+5.1f}  {nominal[x] * 1e6:9.4f}   {total:6.2f}   {largest}")
    print()
    print("group sigma, % of 2 uA, at each x")
    groups = sorted({group_of(device["path"]) for device in found})
    print("group".ljust(16) + "".join(f"{x:+7.1f}" for x in points))
    for group in groups:
        row = [math.sqrt(sum(value ** 2 for path, value in table[x].items() if group_of(path) == group))
               for x in points]
        if max(row) >= 0.05:
            print(group.ljust(16) + "".join(f"{value:7.2f}" for value in row))
    print()
    print(f"largest {top} devices over all x (sigma of vt in mV, worst term in % of 2 uA)")
    worst = {device["path"]: max(abs(table[x][device["path"]]) for x in points) for device in found}
    by_path = {device["path"]: device for device in found}
    for path, value in sorted(worst.items(), key=lambda item: -item[1])[:top]:
        device = by_path[path]
        print(f"{path:28s} {device['type']:14s} w={device['w']:g} l={device['l']:g} mult={device['mult']:g}"
              f"  {device['sigma'] * 1e3:5.2f} mV  {value:5.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--fixed", action="store_true", help="at the fixed code, without the calibration")
    options = parser.parse_args(argv)
    found, calibrated, fixed, nominal = run(options.corner)
    report(found, fixed if options.fixed else calibrated, nominal, POINTS)


if __name__ == "__main__":
    sys.exit(main())
