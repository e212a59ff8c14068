"""gm/ID tables of the low-threshold SKY130 devices, made by DC sweeps in ngspice, and a lookup on them.

Voltages are magnitudes, so the PMOS tables read like the NMOS ones. id_per_w is in A/um and
cgg_per_w in F/um."""

import argparse
import csv
import os
import subprocess
import sys
import time
from functools import lru_cache
from pathlib import Path

import numpy as np

from measure import wrdata

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gmid"
DEVICES = {
    "nfet_01v8_lvt": {"polarity": 1, "lengths": [0.5, 1, 2, 4, 8, 16]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.5, 1, 2, 4, 8, 16]},
    "pfet_01v8": {"polarity": -1, "lengths": [1, 2, 4, 8, 10, 16]},
    "nfet_01v8": {"polarity": 1, "lengths": [1, 2, 4, 8, 16]},
}
CORNERS = {"tt": 27, "ss": -20, "ff": 85}
WIDTH = 2.0
VDS = 0.9
VGS_MAX = 1.8
VGS_STEP = 0.005
QUANTITIES = ("id", "gm", "gds", "vdsat", "vth", "cgg")
COLUMNS = ("L", "vgs", "id_per_w", "gm_id", "vdsat", "vth", "gds_id", "cgg_per_w")


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "combined"


def section(corner):
    """The .param lines and the continuous model files of one section of sky130.lib.spice.

    The files are included directly because a .lib call on the whole library takes about 12 s."""
    library = kit() / "sky130.lib.spice"
    params, includes, inside = [], [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", corner]:
            inside = True
        elif words[:2] == [".endl", corner]:
            break
        elif inside and words and words[0] == ".param":
            params.append(line.strip())
        elif inside and words[:1] == [".include"] and words[1].startswith("continuous/"):
            includes.append(kit() / words[1])
    if not includes:
        raise RuntimeError(f"{library}: no section {corner} with continuous model files")
    return params, includes


def deck(device, corner, data):
    polarity = DEVICES[device]["polarity"]
    model = f"sky130_fd_pr__{device}"
    params, includes = section(corner)
    lines = [f"gm/ID sweep of {device} at {corner}", *params]
    lines += [f".include {path}" for path in includes]
    lines += [
        f".temp {CORNERS[corner]}",
        f"vd drain 0 {polarity * VDS}",
        "vg gate 0 0",
    ]
    junction = f"ad={0.29 * WIDTH:g} as={0.29 * WIDTH:g} pd={2 * WIDTH + 0.58:g} ps={2 * WIDTH + 0.58:g}"
    for index, length in enumerate(DEVICES[device]["lengths"]):
        lines.append(f"x{index} drain gate 0 0 {model} w={WIDTH:g} l={length:g} {junction}")

    probes = [f"@m.x{index}.m{model}[{name}]"
              for index in range(len(DEVICES[device]["lengths"])) for name in QUANTITIES]
    lets = [f"let l{index}_{name} = @m.x{index}.m{model}[{name}]"
            for index in range(len(DEVICES[device]["lengths"])) for name in QUANTITIES]
    names = " ".join(line.split()[1] for line in lets)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save gate " + " ".join(probes),
        f"dc vg 0 {polarity * VGS_MAX} {polarity * VGS_STEP}",
        *lets,
        "let vgs = abs(v(gate))",
        f"wrdata {data} vgs {names}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep(device, corner, out=OUT):
    work = out / "work"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\n")
    name = f"{device}_{corner}"
    data = work / f"{name}.dat"
    data.unlink(missing_ok=True)
    (work / f"{name}.sp").write_text(deck(device, corner, data.name))

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, env=environment,
                            capture_output=True, text=True, timeout=600)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    failures = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or failures:
        raise RuntimeError(f"ngspice failed on {name}: {failures[0] if failures else result.returncode}")

    columns = wrdata.read(data)
    rows = []
    for index, length in enumerate(DEVICES[device]["lengths"]):
        quantity = {key: np.abs(columns[f"l{index}_{key}"]) for key in QUANTITIES}
        conducting = quantity["id"] > 0
        current = quantity["id"][conducting]
        table = np.column_stack([
            np.full(current.size, length),
            columns["vgs"][conducting],
            current / WIDTH,
            quantity["gm"][conducting] / current,
            quantity["vdsat"][conducting],
            quantity["vth"][conducting],
            quantity["gds"][conducting] / current,
            quantity["cgg"][conducting] / WIDTH,
        ])
        rows.append(table)
    table = np.vstack(rows)
    if not np.all(np.isfinite(table)):
        raise RuntimeError(f"{name}: a value is not finite")

    path = out / f"{name}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows([f"{value:.6g}" for value in row] for row in table)
    return path


def short_name(device):
    return device.removeprefix("sky130_fd_pr__")


@lru_cache(maxsize=None)
def load(device, corner, folder=OUT):
    path = Path(folder) / f"{short_name(device)}_{corner}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no table (make gmid)")
    table = np.loadtxt(path, delimiter=",", skiprows=1)
    return {name: table[:, column] for column, name in enumerate(COLUMNS)}


def lookup(device, corner, length, gm_id=None, current_density=None, folder=OUT):
    """Operating point at one tabulated length, for a gm/ID in 1/V or a current density in A/um."""
    if (gm_id is None) == (current_density is None):
        raise ValueError("give exactly one of gm_id and current_density")
    table = load(device, corner, Path(folder))
    rows = np.isclose(table["L"], length)
    if not rows.any():
        raise ValueError(f"no table at L = {length} um; there are {sorted(set(table['L']))}")
    curve = {name: values[rows] for name, values in table.items()}

    if current_density is not None:
        given, key = current_density, "id_per_w"
        branch = np.arange(curve["vgs"].size)
    else:
        # gm/ID falls monotonically only above its weak-inversion peak
        given, key = gm_id, "gm_id"
        peak = int(np.argmax(curve["gm_id"]))
        falling = np.diff(curve["gm_id"][peak:]) < 0
        end = peak + 1 + (int(np.argmin(falling)) if not falling.all() else falling.size)
        branch = np.arange(peak, end)
    values = curve[key][branch]
    order = np.argsort(values)
    values, branch = values[order], branch[order]
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{key} is not monotonic in the {device} {corner} table at L = {length} um")
    if not values[0] <= given <= values[-1]:
        raise ValueError(f"{key} = {given:g} is outside {values[0]:g} to {values[-1]:g} at L = {length} um")

    vgs = np.interp(given, values, curve["vgs"][branch])
    result = {name: float(np.interp(vgs, curve["vgs"], curve[name])) for name in COLUMNS[2:]}
    result["vgs"] = float(vgs)
    result[key] = float(given)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m design.gmid")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--device", choices=DEVICES, action="append")
    parser.add_argument("--corner", choices=CORNERS, action="append")
    options = parser.parse_args(argv)

    began = time.monotonic()
    try:
        for device in options.device or DEVICES:
            for corner in options.corner or CORNERS:
                print(sweep(device, corner, options.out))
    except RuntimeError as problem:
        print(f"design.gmid: {problem}", file=sys.stderr)
        return 1
    print(f"tables made in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
