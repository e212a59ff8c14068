"""The model bench: block benches on the transistors, the model's parameters fitted from them, and both sweeps."""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import wrdata
from measure.transfer import error
from measure.wrdata import DataError

from . import fit

BLOCK_BENCHES = ("trim", "piece", "comparator", "sweep")
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
"""
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)
MODEL_POINTS = 10001
FULL_SCALE = 5e-6
ANALYSIS_MINUTES = 30


class RunError(DataError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set (the model bench runs under signoff)")
    return value


def deck_text(bench, root, header, netlist):
    """A bench deck with the kit and the listed blocks in place of its own includes of them."""
    source = root / "benches" / f"{bench}.sp"
    lines = source.read_text().splitlines()
    listed = {name.lower() for name in SUBCIRCUIT.findall(Path(netlist).read_text())}
    body = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        found = INCLUDE.match(line)
        if found:
            target = (source.parent / found.group(1)).resolve()
            if not target.is_file():
                raise RunError(f"{source}: includes {found.group(1)}, which does not exist")
            defined = {name.lower() for name in SUBCIRCUIT.findall(target.read_text())}
            if defined and defined <= listed:
                continue
            line = f".include {target}"
        body.append(line)
    return "\n".join(body) + "\n"


def run_deck(folder, text, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=60 * ANALYSIS_MINUTES)
    except subprocess.TimeoutExpired:
        raise RunError(f"{deck}: ngspice ran past {ANALYSIS_MINUTES} minutes") from None
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    logged = log.read_text(errors="replace")
    if done.returncode != 0:
        raise RunError(f"{deck}: ngspice exited with {done.returncode}, see {log}")
    found = ERROR_LINE.search(logged)
    if found:
        line = logged[found.start():].splitlines()[0].strip()
        raise RunError(f"{deck}: {line} (see {log})")
    return fit.printed_figures(log)


def code_levels(variable, indent=""):
    """Control lines that put the code held in an ngspice variable on the trim pins."""
    lines = []
    for bit in reversed(range(fit.BITS)):
        weight = 2 ** bit
        lines.append(f"{indent}let level = {{vdd}} * (floor(${variable}/{weight}) - 2*floor(${variable}/{2 * weight}))")
        lines.append(f"{indent}alter vt{bit} dc = $&level")
    return "\n".join(lines)


SEARCH = f"""
* the search keeps the highest code at which the model's comparator still asks for more current
op
set code = 0
set k = 0
repeat 32
{code_levels("k", "  ")}
  op
  if v(cmp) gt {{vdd}}/2
    set code = $k
  end
  let next = $k + 1
  set k = "$&next"
end
{code_levels("code")}
let code = $code
print code
"""


def model_deck(osdi, header, code, card, vdd, search=False):
    """The model swept in dc at a given code, or at the code of a search on its own comparator."""
    levels = [vdd if (code >> bit) & 1 else 0 for bit in range(fit.BITS)]
    step = 2 * FULL_SCALE / (MODEL_POINTS - 1)
    search_lines = SEARCH.replace("{vdd}", f"{vdd}") if search else ""
    return f"""copixeltanh model: the behavioural model swept in dc
.include {header}

vdd vdd 0 {vdd}
* no source resistance: the pieces and breakpoints are fitted against the source current of benches that
* have 100 meg at the pin, so the model already holds that loss
iin 0 isn 0
vsn isn iin 0
iref 0 iref 4u
vt4 trim4 0 {levels[4]}
vt3 trim3 0 {levels[3]}
vt2 trim2 0 {levels[2]}
vt1 trim1 0 {levels[1]}
vt0 trim0 0 {levels[0]}
ven en 0 {vdd}
ndut vdd 0 iin iout iref trim4 trim3 trim2 trim1 trim0 en cmp tanhmodel
{card}
* load of the transfer bench
vmo iout tg 0
xtgn tg vdd ld 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp tg 0 ld vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl ld 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
pre_osdi {osdi}
.endc
.control
set wr_singlescale
set wr_vecnames
{search_lines}
dc iin {-FULL_SCALE} {FULL_SCALE} {step:.6g}
let isrc = i(vsn)
let iout = i(vmo)
wrdata model.dat isrc iout
.endc
.end
"""


def transfer_error(data, path):
    isrc = wrdata.column(data, "isrc", path)
    iout = wrdata.column(data, "iout", path)
    if isrc.min() > -0.99 * FULL_SCALE or isrc.max() < 0.99 * FULL_SCALE:
        raise DataError(f"{path}: the sweep does not reach full scale")
    transfer = error(isrc, iout)
    worst = int(np.argmax(np.abs(transfer)))
    return 100 * abs(transfer[worst]), isrc[worst] / fit.UNIT


def characterise(folder, root, header, netlist, design_path):
    """Runs the block benches and fits the model's parameters; returns them with what was measured."""
    design = fit.design_pieces(design_path)
    breakpoints = json.loads(Path(design_path).read_text())["breakpoints"]
    # the block benches are independent, one ngspice thread each
    texts = {bench: deck_text(bench, root, header, netlist) for bench in BLOCK_BENCHES}
    with ThreadPoolExecutor(max_workers=len(BLOCK_BENCHES)) as pool:
        running = {bench: pool.submit(run_deck, folder / bench, text, bench) for bench, text in texts.items()}
        logs = {bench: job.result() for bench, job in running.items()}

    trim_path = folder / "trim" / "trim.dat"
    trim_parameters, masters, trim_residual = fit.fit_trim(wrdata.read(trim_path), trim_path)
    code = int(fit.figure(logs["trim"], "code", "trim log"))
    for bench in ("piece", "sweep"):
        if int(fit.figure(logs[bench], "code", f"{bench} log")) != code:
            raise fit.FitError(f"the {bench} bench's search kept another code than the trim bench's {code}")

    piece_path = folder / "piece" / "piece.dat"
    piece_parameters, laws = fit.fit_pieces(wrdata.read(piece_path), masters[code], design, piece_path)
    parameters = {**trim_parameters, **fit.fit_gain(logs["trim"]), **piece_parameters,
                  **fit.fit_comparators(logs["comparator"], breakpoints)}
    measured = {"code": code, "master_ua": 1e6 * masters[code], "trim_residual_lsb": trim_residual,
                "law_max_pct": 100 * max(laws.values())}
    return parameters, measured


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("--osdi", default="build/model/copixeltanh.osdi", help="the compiled model")
    parser.add_argument("--fit", default="build/fit.json", help="the design's fitted pieces")
    options = parser.parse_args(argv)

    try:
        root = Path.cwd()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        vdd = float(environment("SIGNOFF_VDD"))
        osdi = (root / options.osdi).resolve()
        if not osdi.is_file():
            raise RunError(f"{options.osdi}: no such file (make model builds it)")

        parameters, measured = characterise(folder, root, header, netlist, root / options.fit)
        card = fit.model_card(parameters)
        (folder / "parameters.json").write_text(json.dumps({**measured, "vdd": vdd, "parameters": parameters},
                                                           indent=2) + "\n")

        run_deck(folder / "model", model_deck(osdi, header, measured["code"], card, vdd), "model")
        model_path = folder / "model" / "model.dat"
        model_data = wrdata.read(model_path)
        if len(wrdata.column(model_data, "isrc", model_path)) != MODEL_POINTS:
            raise DataError(f"{model_path}: not {MODEL_POINTS} points")
        model_error, model_x = transfer_error(model_data, model_path)
        sweep_path = folder / "sweep" / "sweep.dat"
        transistor_error, transistor_x = transfer_error(wrdata.read(sweep_path), sweep_path)
    except DataError as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    figures = {
        "agree_pct": abs(model_error - transistor_error),
        "err_model_pct": model_error,
        "err_model_x": model_x,
        "err_transistor_pct": transistor_error,
        "err_transistor_x": transistor_x,
        **measured,
        **{key: value for key, value in parameters.items() if not key.startswith("centre")},
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
