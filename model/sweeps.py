"""Sweeps too long for CI, run on the model with the parameters that model bench runs fitted at each corner."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from measure import wrdata
from measure.wrdata import DataError

from . import fit
from .bench import model_deck, run_deck, transfer_error

CORNERS = ("tt", "ss", "ff")
NOMINAL_CODE = 16
BIAS_SCALES = np.round(np.linspace(0.75, 1.25, 21), 3)
CHANGE = 0.05


def load_run(folder):
    """Parameters of one model bench run: the one parameters.json under its output folder."""
    found = sorted(Path(folder).glob("spec/model/*/parameters.json"))
    if len(found) != 1:
        raise DataError(f"{folder}: {len(found)} parameters.json files, one wanted (signoff sim ... model --out)")
    record = json.loads(found[0].read_text())
    header = (found[0].parent / "header.spice").resolve()
    if not header.is_file():
        raise DataError(f"{header}: no such file")
    return record, header


def sweep(folder, osdi, header, parameters, code, vdd, search=False):
    figures = run_deck(folder, model_deck(osdi, header, code, fit.model_card(parameters), vdd, search), "model")
    path = folder / "model.dat"
    data = wrdata.read(path)
    if len(wrdata.column(data, "isrc", path)) != 10001:
        raise DataError(f"{path}: not 10001 points")
    worst, where = transfer_error(data, path)
    kept = int(fit.figure(figures, "code", folder / "model.log")) if search else code
    return worst, where, kept


def corner_sweeps(runs, work, osdi):
    results = {}
    for corner in CORNERS:
        record, header = load_run(runs / corner)
        parameters, code, vdd = record["parameters"], record["code"], record["vdd"]
        result = {"vdd": vdd, "code": code, "parameters": parameters}

        # full resolution at the code of the transistors' search
        result["transfer"] = sweep(work / corner / "transfer", osdi, header, parameters, code, vdd)

        # bias off by up to 25%: the reset code, and the code of a search on the model's comparator
        rows = []
        for scale in BIAS_SCALES:
            scaled = {**parameters, "bias_scale": float(scale)}
            label = f"bias_{scale:.3f}"
            before = sweep(work / corner / label / "before", osdi, header, scaled, NOMINAL_CODE, vdd)
            after = sweep(work / corner / label / "after", osdi, header, scaled, NOMINAL_CODE, vdd, search=True)
            rows.append((float(scale), before[0], after[2], after[0]))
        result["bias"] = rows

        # supply 50 mv off after calibration: the parameters fitted there, the code kept from the corner supply
        shifted = {}
        for name, sign in (("high", 1), ("low", -1)):
            other, other_header = load_run(runs / f"{corner}_{name}")
            if abs(other["vdd"] - (vdd + sign * CHANGE)) > 1e-6:
                raise DataError(f"{runs / f'{corner}_{name}'}: run at {other['vdd']} V, not {vdd + sign * CHANGE:g} V")
            shifted[name] = sweep(work / corner / f"supply_{name}", osdi, other_header, other["parameters"],
                                  code, other["vdd"])
        result["supply"] = shifted
        results[corner] = result
    return results


def report(results, command, commit=None):
    lines = [
        "# Model sweeps",
        "",
        "These figures come from the behavioural model (model/copixeltanh.va), whose parameters were fitted from",
        "the piece, comparator and trim benches on the transistors with the drawn leaves extracted, one model bench",
        f"run per corner and supply. They were made by `{command}`"
        + (f" on commit {commit}" if commit else "") + ", which writes this file.",
        "",
        "## Transfer at full resolution",
        "",
        "The model swept over 10,001 points from -5 uA to +5 uA at the code that the transistors' search keeps.",
        "",
        "| corner | supply, V | code | max error, % of 2 uA | at x |",
        "|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        worst, where, _ = result["transfer"]
        lines.append(f"| {corner} | {result['vdd']:.2f} | {result['code']} | {worst:.2f} | {where:+.3f} |")
    lines += [
        "",
        "## Error before and after calibration",
        "",
        "The raw bias is scaled from 0.75 to 1.25 of its value at the corner. Before calibration the trim holds its",
        "reset code 16; after it, the code is the one that an exhaustive search on the model's trim comparator keeps.",
        "Errors are in % of 2 uA, the worst of the 10,001 points.",
        "",
        "| bias | " + " | ".join(f"{corner} before | {corner} code | {corner} after" for corner in results) + " |",
        "|---|" + "---|---|---|" * len(results),
    ]
    for index, scale in enumerate(BIAS_SCALES):
        cells = []
        for result in results.values():
            _, before, code, after = result["bias"][index]
            cells += [f"{before:.1f}", f"{code}", f"{after:.2f}"]
        lines.append(f"| {scale:.3f} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "A code of 31 or 0 is the end of the trim. The trim scales the master from its fixed part alone (code 0) to",
        "the fixed part and all five bits (code 31), so from a corner's own calibrated master it restores a bias",
        "error only within the reach below, which the corner's own offset from nominal already uses in part.",
        "",
        "| corner | worst before | worst after | bias reach of the trim |",
        "|---|---|---|---|",
    ]
    for corner, result in results.items():
        before = max(row[1] for row in result["bias"])
        after = max(row[3] for row in result["bias"])
        parameters, code = result["parameters"], result["code"]
        low = fit.master_at(parameters, code) / fit.master_at(parameters, 2 ** fit.BITS - 1)
        high = fit.master_at(parameters, code) / fit.master_at(parameters, 0)
        lines.append(f"| {corner} | {before:.1f} | {after:.2f} | {low:.3f} to {high:.3f} |")
    lines += [
        "",
        "## Supply change after calibration",
        "",
        "The model's parameters fitted at 50 mV above and below the corner supply, with the code that the search kept",
        "at the corner supply.",
        "",
        "| corner | at the corner supply | 50 mV above | 50 mV below |",
        "|---|---|---|---|",
    ]
    for corner, result in results.items():
        lines.append(f"| {corner} | {result['transfer'][0]:.2f} | {result['supply']['high'][0]:.2f} | "
                     f"{result['supply']['low'][0]:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweeps")
    parser.add_argument("runs", help="folder of the model bench runs, one sub-folder per corner and supply")
    parser.add_argument("--osdi", default="build/model/copixeltanh.osdi")
    parser.add_argument("--work", default="build/model/sweeps")
    parser.add_argument("--out", default="doc/model_sweeps.md")
    parser.add_argument("--command", default="make model-sweeps")
    parser.add_argument("--commit", help="the commit the runs were made on, named in the text")
    options = parser.parse_args(argv)
    try:
        osdi = Path(options.osdi).resolve()
        if not osdi.is_file():
            raise DataError(f"{options.osdi}: no such file (make model builds it)")
        results = corner_sweeps(Path(options.runs), Path(options.work).resolve(), osdi)
    except DataError as problem:
        print(f"model.sweeps: {problem}", file=sys.stderr)
        return 1
    Path(options.out).write_text(report(results, options.command, options.commit))
    print(f"model.sweeps: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
