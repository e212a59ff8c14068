"""The datasheet's plots, drawn from the run folders of a whole sign-off run."""

import argparse
import io
import json
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import calibration, settle, transfer, wrdata
from measure.wrdata import DataError
from tools.plot_transfer import ramp

CORNERS = ("tt", "ss", "ff")
COLORS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
TEMPERATURE_COLORS = ("tab:blue", "tab:orange", "tab:purple", "tab:brown")
SAMPLE = re.compile(r"(?P<corner>[a-z]+)_sample_(?P<number>\d+)")
SLOW = re.compile(r"ss(_temp_(?P<temperature>-?\d+(\.\d+)?))?")
DECK_LINE = re.compile(r"\*\s*run at (?P<conditions>.+)")
SIGNALS = ("clk", "rst_n", "cmp", *calibration.BITS, "done")
MISMATCH_LIMIT_PCT = 5
SETTLE_LIMIT_US = 2
SIZE = (7.5, 4.1)
DPI = 120
PALETTE = 128


def folder(path):
    if not path.is_dir():
        raise DataError(f"{path}: no such run folder")
    return path


def conditions(path):
    """Corner, supply and temperature on the first line of the deck, such as ('ss', '1.62 V', '-20 C')."""
    deck = path / "run.sp"
    if not deck.is_file():
        raise DataError(f"{deck}: no such file")
    lines = deck.read_text().splitlines()
    match = DECK_LINE.fullmatch(lines[0].strip()) if lines else None
    words = [word.strip() for word in match["conditions"].split(",")] if match else []
    if len(words) < 3 or not words[1].endswith(" V") or not words[2].endswith(" C"):
        raise DataError(f"{deck}: the first line does not read '* run at CORNER, SUPPLY V, TEMPERATURE C'")
    return tuple(words[:3])


def label(words):
    corner, supply, temperature = words
    return f"{corner}, {supply}, {temperature[:-2].replace('-', '−')} °C"


def supply(words, path):
    try:
        return float(words[1][:-2])
    except ValueError:
        raise DataError(f"{path / 'run.sp'}: the supply {words[1]} is not a number") from None


def sample_order(corner):
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


# loading

def load_corners(run, start, stop):
    found = []
    for corner in CORNERS:
        path = folder(run / "spec" / "transfer" / corner)
        x, iout = ramp(path / "transfer.dat", start, stop)
        found.append({"corner": corner, "label": label(conditions(path)), "x": x, "iout": iout})
    return found


def load_samples(run, start, stop, bench="transfer"):
    bench = folder(run / "spec" / bench)
    named = [(SAMPLE.fullmatch(path.name), path) for path in bench.iterdir() if path.is_dir()]
    named = sorted(((sample_order(match["corner"]), match["corner"], int(match["number"])), path)
                   for match, path in named if match)
    if not named:
        raise DataError(f"{bench}: no mismatch samples (folders CORNER_sample_N)")
    found = []
    for (_, corner, _), path in named:
        x, iout = ramp(path / "transfer.dat", start, stop)
        found.append({"corner": corner, "x": x, "error": 100 * transfer.error(x * transfer.UNIT, iout)})
    return found


def load_steps(run):
    bench = folder(run / "spec" / "settle")
    slow = [(SLOW.fullmatch(path.name), path) for path in bench.iterdir() if path.is_dir()]
    slow = sorted((float(match["temperature"] or "inf"), path) for match, path in slow if match)
    if not slow:
        raise DataError(f"{bench}: no run folder at ss (ss or ss_temp_T)")
    found = []
    for _, path in slow:
        data_path = path / "settle.dat"
        data = wrdata.read(data_path)
        figures = settle.analyse(data, data_path)
        time = wrdata.column(data, "time", data_path)
        iout = wrdata.column(data, "iout", data_path)
        isrc = wrdata.column(data, "isrc", data_path)
        edges = settle.edges(time, isrc, data_path)
        steps = []
        for number, (start, first, end) in enumerate(edges):
            rising = bool(isrc[end] > isrc[first])
            # the final value is the one that measure.settle takes: the last sample before the next step
            last = edges[number + 1][1] if number + 1 < len(edges) else time.size - 1
            steps.append({"rising": rising, "start": start, "final": iout[last],
                          "settle_us": figures["settle_rise_us" if rising else "settle_fall_us"]})
        found.append({"label": label(conditions(path)), "time": time, "iout": iout, "steps": steps})
    return found


def load_search(run):
    path = folder(run / "spec" / "calibration" / "tt")
    words = conditions(path)
    vdd = supply(words, path)
    data_path = path / "calibration.dat"
    data = wrdata.read(data_path)
    time = wrdata.column(data, "time", data_path)
    levels = {name: wrdata.column(data, name, data_path) / vdd for name in SIGNALS}
    cycles, code, decisions = calibration.search(data, vdd, data_path)
    release = calibration.rising(data, "rst_n", vdd, data_path)[-1]
    done = calibration.rising(data, "done", vdd, data_path)
    done = done[done > release][0]
    bits = [levels[name] > 0.5 for name in calibration.BITS]
    codes = sum(bit.astype(int) << (len(bits) - 1 - index) for index, bit in enumerate(bits))
    return {"label": label(words), "time": time, "levels": levels, "codes": codes, "cycles": cycles, "code": code,
            "decisions": decisions, "release": release, "done": done}


def load_model(run):
    found = []
    for corner in CORNERS:
        path = folder(run / "spec" / "model" / corner)
        record_path = path / "parameters.json"
        if not record_path.is_file():
            raise DataError(f"{record_path}: no such file")
        try:
            record = json.loads(record_path.read_text())
            vdd, code = float(record["vdd"]), int(record["code"])
        except (ValueError, KeyError, TypeError) as problem:
            raise DataError(f"{record_path}: not a record of the model bench ({problem})") from None
        curves = {}
        for name, data_path in (("model", path / "model" / "model.dat"), ("transistors", path / "sweep" / "sweep.dat")):
            data = wrdata.read(data_path)
            isrc = wrdata.column(data, "isrc", data_path)
            curves[name] = (isrc / transfer.UNIT, 100 * transfer.error(isrc, wrdata.column(data, "iout", data_path)))
        found.append({"corner": corner, "label": f"{corner}, {vdd:g} V, code {code}", **curves})
    return found


# drawing

def draw_corners(corners):
    figure = Figure(figsize=SIZE)
    curve, error = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    grid = np.linspace(-2.5, 2.5, 501)
    curve.plot(grid, 1e6 * transfer.ideal(grid * transfer.UNIT), color="0.6", linewidth=2.5,
               label="3 µA + 2 µA·tanh(x)")
    for corner in corners:
        color = COLORS[corner["corner"]]
        percent = 100 * transfer.error(corner["x"] * transfer.UNIT, corner["iout"])
        curve.plot(corner["x"], 1e6 * corner["iout"], color=color, linewidth=1,
                   label=f"{corner['label']}, worst {np.abs(percent).max():.2f}%")
        error.plot(corner["x"], percent, color=color, linewidth=1)
    curve.set_ylabel("Iout (µA)")
    curve.legend(loc="upper left", fontsize=7)
    curve.grid(alpha=0.3)
    error.axhline(0, color="0.6", linewidth=0.8)
    error.set_xlabel("x = Iin / 2 µA")
    error.set_ylabel("error (% of 2 µA)")
    error.grid(alpha=0.3)
    return figure, "copixeltanh transfer after calibration, ramp up and down, at tt, ss and ff"


def draw_samples(samples, name="copixeltanh"):
    figure = Figure(figsize=SIZE)
    axis = figure.subplots()
    for corner in dict.fromkeys(sample["corner"] for sample in samples):
        own = [sample for sample in samples if sample["corner"] == corner]
        worst = max(np.abs(sample["error"]).max() for sample in own)
        color = COLORS.get(corner, "0.3")
        for number, sample in enumerate(own):
            axis.plot(sample["x"], sample["error"], color=color, linewidth=0.6,
                      label=f"{corner}, {len(own)} samples, worst {worst:.1f}%" if number == 0 else None)
    for side in (-1, 1):
        axis.axhline(side * MISMATCH_LIMIT_PCT, color="black", linestyle="--", linewidth=0.9,
                     label=f"limit ±{MISMATCH_LIMIT_PCT}%" if side > 0 else None)
    axis.axhline(0, color="0.6", linewidth=0.8)
    axis.set_xlabel("x = Iin / 2 µA")
    axis.set_ylabel("error (% of 2 µA)")
    axis.legend(loc="best", fontsize=7)
    axis.grid(alpha=0.3)
    return figure, f"{name} transfer error after calibration, {len(samples)} mismatch samples"


def draw_steps(runs):
    figure = Figure(figsize=SIZE)
    axes = figure.subplots(2, 2, sharex=True, sharey="row", gridspec_kw={"height_ratios": [3, 2]})
    for column, rising in enumerate((True, False)):
        curve, band = axes[0, column], axes[1, column]
        for number, run in enumerate(runs):
            color = TEMPERATURE_COLORS[number % len(TEMPERATURE_COLORS)]
            step = next(step for step in run["steps"] if step["rising"] == rising)
            moment = 1e6 * (run["time"] - step["start"])
            near = (moment >= -0.5) & (moment <= 4)
            deviation = 100 * (run["iout"] / step["final"] - 1)
            curve.plot(moment[near], 1e6 * run["iout"][near], color=color, linewidth=1,
                       label=f"{run['label']}, {step['settle_us']:.2f} µs")
            band.plot(moment[near], deviation[near], color=color, linewidth=1)
            for axis in (curve, band):
                axis.axvline(step["settle_us"], color=color, linestyle="--", linewidth=0.8)
        band.axhspan(-100 * settle.TOLERANCE, 100 * settle.TOLERANCE, color="0.85", label="±1% of final")
        for axis in (curve, band):
            axis.axvline(SETTLE_LIMIT_US, color="black", linestyle=":", linewidth=0.9)
            axis.grid(alpha=0.3)
        band.set_ylim(-5, 5)
        band.set_xlabel("time from the step (µs)")
        curve.set_title("step up, x = −2.5 to +2.5" if rising else "step down, x = +2.5 to −2.5", fontsize=9)
        curve.legend(loc="center right", fontsize=7)
    axes[0, 0].set_ylabel("Iout (µA)")
    axes[1, 0].set_ylabel("from final (%)")
    axes[1, 0].legend(loc="upper right", fontsize=7)
    return figure, f"copixeltanh full-scale step at ss, settling to 1% (dashed), limit {SETTLE_LIMIT_US} µs (dotted)"


def draw_search(search):
    figure = Figure(figsize=SIZE)
    code, traces = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [1, 3]})
    levels, time = search["levels"], search["time"]
    moment = 1e6 * time
    near = (time >= search["release"] - 2e-6) & (time <= search["done"] + 3e-6)
    marks = ((search["release"], "reset released"), (search["done"], "done"))
    code.plot(moment[near], search["codes"][near], color="tab:blue", linewidth=1, drawstyle="steps-post")
    code.axhline(search["code"], color="0.6", linestyle=":", linewidth=0.9)
    code.set_ylim(-1, calibration.CODES)
    code.set_yticks([0, 16, 31])
    code.set_ylabel("trim code")
    code.grid(alpha=0.3)
    names = list(reversed(SIGNALS))
    for row, name in enumerate(names):
        color = "tab:red" if name == "cmp" else "tab:blue" if name.startswith("trim") else "0.3"
        traces.plot(moment[near], row + 0.6 * levels[name][near], color=color, linewidth=0.9)
    traces.set_yticks([row + 0.3 for row in range(len(names))], names, fontsize=8)
    traces.set_ylim(-0.3, len(names))
    traces.set_xlabel("time (µs)")
    for axis in (code, traces):
        for seconds, _ in marks:
            axis.axvline(1e6 * seconds, color="black", linestyle="--", linewidth=0.8)
        axis.set_xlim(moment[near][0], moment[near][-1])
    for seconds, text in marks:
        code.annotate(text, (1e6 * seconds, calibration.CODES), xytext=(3, -10), textcoords="offset points",
                      fontsize=7)
    decisions = "".join(map(str, search["decisions"]))
    return figure, (f"copixeltanh calibration at {search['label']}: code {search['code']} after "
                    f"{search['cycles']} clocks, cmp at the edges {decisions}")


def draw_model(corners):
    figure = Figure(figsize=SIZE)
    axes = figure.subplots(1, len(corners), sharey=True)
    for axis, corner in zip(axes, corners):
        color = COLORS[corner["corner"]]
        x, error = corner["transistors"]
        axis.plot(x, error, color=color, linewidth=1, label=f"transistors, worst {np.abs(error).max():.2f}%")
        x, error = corner["model"]
        axis.plot(x, error, color="black", linewidth=0.8, linestyle="--", label=f"model, worst {np.abs(error).max():.2f}%")
        axis.axhline(0, color="0.6", linewidth=0.8)
        axis.set_title(corner["label"], fontsize=9)
        axis.set_xlabel("x = Iin / 2 µA")
        axis.legend(loc="lower right", fontsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("error (% of 2 µA)")
    return figure, "copixeltanh model against the transistors at the code of the search, bench model"


def finish(figure, title, run, out, source="transistor-level circuit"):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.012, f"{source}, {run}", fontsize=8, color="0.3")
    figure.tight_layout(rect=(0, 0.035, 1, 1))

    # a palette keeps a plot of many thin antialiased lines under 100 kB
    picture = io.BytesIO()
    figure.savefig(picture, format="png", dpi=DPI)
    Image.open(picture).convert("RGB").quantize(colors=PALETTE, dither=Image.Dither.NONE).save(out, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/plot_datasheet.py")
    parser.add_argument("folder", type=Path, help="folder of a whole sign-off run, holding spec/BENCH/CORNER")
    parser.add_argument("--run", required=True, help="the run named in the captions")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNG files")
    parser.add_argument("--start", type=float, required=True, help="start of the ramp after calibration, s")
    parser.add_argument("--stop", type=float, required=True, help="end of the ramp after calibration, s")
    options = parser.parse_args(argv)

    # everything is read before the first file is written, so a failing run leaves no plot of its own
    try:
        run = folder(options.folder)
        plots = {
            "transfer_corners.png": (draw_corners, load_corners(run, options.start, options.stop)),
            "transfer_mismatch.png": (draw_samples, load_samples(run, options.start, options.stop)),
            "step.png": (draw_steps, load_steps(run)),
            "calibration.png": (draw_search, load_search(run)),
            "model.png": (draw_model, load_model(run)),
        }
    except DataError as problem:
        print(f"plot_datasheet: {problem}", file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    for name, (draw, data) in plots.items():
        figure, title = draw(data)
        source = "behavioural model and transistor-level circuit" if name == "model.png" else "transistor-level circuit"
        finish(figure, title, options.run, options.out / name, source)
        print(options.out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
