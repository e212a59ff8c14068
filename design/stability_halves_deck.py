"""Writes benches/stability_halves.sp: loop gain, crossover and phase margin of every follower loop of the
halves, each loop broken at the gate line that its follower drives.

    python3 -m design.stability_halves_deck > benches/stability_halves.sp

The followers sit inside the pieces and output_halves, so the deck carries copies of those cells, read from
cells/ when the deck is written, in which each follower's source is a net of its own (LINE_drive) brought
out on two more ports with its gate line. Nothing else of a cell changes; a test checks that.
"""

import re
import sys
from pathlib import Path

from .piece_halves_deck import SEARCH

CELLS = Path(__file__).resolve().parent.parent / "cells"
TOP = "halves"

# follower instance and the gate line that its source drives, for each cell that holds loops
FOLLOWERS = {
    "piece_inner": [("xf4", "pg4"), ("xff3", "pf3"), ("xfr", "pg4r")],
    "piece_outer": [("xf4", "pg4"), ("xff3", "pf3"), ("xfr", "pg4r")],
    "output_halves": [("xfp", "gpp"), ("xfn", "gpn"), ("xff", "gf"), ("xfd", "gd")],
}

# operating points as x = Iin / 2 uA. a piece is judged at u = |x| on its own half over its fitted range, and
# at u near 0 while the other half carries the input; the reference squarer's loop sits at ix = 0 whatever
# the input, so it is judged once
POINTS = [-2.5, -1.9, -1.5, -1.3, -1.1, -0.65, 0.0, 0.65, 1.1, 1.3, 1.5, 1.9, 2.5]
INNER = [-2.5, 0.0, 0.65, 1.1, 1.3, 1.5]
OUTER = [1.1, 1.3, 1.5, 1.9, 2.5]
REFERENCE = [0.0]
OUTPUT = [-2.5, -1.3, -0.65, 0.0, 0.65, 1.3, 2.5]
REFERENCE_LINE = "pg4r"


def probed_cell(cell, cells=CELLS):
    """The cell's text as cell_loops, each follower's source renamed LINE_drive, and LINE_drive LINE added to
    its ports for every loop."""
    text = (Path(cells) / f"{cell}.spice").read_text()
    loops = FOLLOWERS[cell]
    lines = []
    renamed = set()
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            ports = [f"{net}{suffix}" for _, net in loops for suffix in ("_drive", "")]
            line = " ".join([".subckt", f"{cell}_loops"] + words[2:] + ports)
        elif words[:2] == [".ends", cell]:
            line = f".ends {cell}_loops"
        elif words and (words[0], words[3] if len(words) > 3 else None) in loops:
            # drain gate source body: only the follower's source leaves the line
            words[3] = f"{words[3]}_drive"
            renamed.add(words[0])
            line = " ".join(words)
        lines.append(line)
    missing = {name for name, _ in loops} - renamed
    if missing:
        raise ValueError(f"{cell}: no follower {', '.join(sorted(missing))} driving its line")
    return "\n".join(lines) + "\n"


def top_blocks(cells=CELLS):
    """(instance line, loops) of every block of the top cell, vss on ground and each cell with loops replaced
    by its probed copy; loops are (name, drive net, line net)."""
    text = (Path(cells) / f"{TOP}.spice").read_text()
    body = text.split(f".subckt {TOP}", 1)[1].split(f".ends {TOP}", 1)[0].splitlines()[1:]
    blocks = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        words = ["0" if word == "vss" else word for word in words]
        instance, cell = words[0], words[-1]
        loops = []
        if cell in FOLLOWERS:
            stem = instance[1:]
            for _, net in FOLLOWERS[cell]:
                loops.append((f"{stem}_{net}", f"{stem}_{net}_drive", f"{stem}_{net}"))
            words = words[:-1] + [port for _, drive, net in loops for port in (drive, net)] + [f"{cell}_loops"]
        blocks.append((" ".join(words), loops))
    return blocks


def piece_kind(cell):
    return "inner" if cell == "piece_inner" else "outer" if cell == "piece_outer" else None


def halves_of(cells=CELLS):
    """{instance: sign} of every piece: +1 on the positive half line hp, -1 on hn."""
    signs = {}
    for line, _ in top_blocks(cells):
        words = line.split()
        if piece_kind(words[-1].removesuffix("_loops")):
            signs[words[0]] = 1 if "hp" in words else -1 if "hn" in words else 0
    return signs


def judged_points(cells=CELLS):
    """{loop: the points of POINTS at which it is judged}, in x on the positive half and mirrored on the
    negative one."""
    signs = halves_of(cells)
    points = {}
    for line, loops in top_blocks(cells):
        words = line.split()
        kind = piece_kind(words[-1].removesuffix("_loops"))
        sign = signs.get(words[0], 1)
        for name, _, net in loops:
            if kind and name.endswith(f"_{REFERENCE_LINE}"):
                chosen = REFERENCE
            else:
                chosen = [sign * x for x in {"inner": INNER, "outer": OUTER}.get(kind, OUTPUT)]
            missing = set(chosen) - set(POINTS)
            if missing:
                raise ValueError(f"{name}: x = {sorted(missing)} is not among the operating points")
            points[name] = sorted(chosen)
    return points


def loops_at(x, cells=CELLS):
    return [name for name, chosen in judged_points(cells).items() if x in chosen]


HEADER = """\
copixeltanh halves stability: loop gain, crossover and phase margin of every follower loop, by double injection
* generated by python3 -m design.stability_halves_deck; edit that file, not this one
* the blocks of the halves are placed here as in the halves cell, with the pieces and the output as copies
* whose follower outputs (LOOP_drive) and gate lines (LOOP) are two nets with the probes of that loop between

vdd vdd 0 {vdd}
iin 0 isn dc 0
vsn isn iin 0
rin iin 0 100meg
cin iin 0 1p
iref 0 iref 4u
rref iref 0 100meg
cref iref 0 1p

* trim code on pins, found by the control section as the calibration would
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
ven en 0 {vdd}
"""

LOAD = """\
* output into a transmission gate and diode, as the next stage would take it
vmo iout tg 0
xtgn tg vdd ld 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp tg 0 ld vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcload ld 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
"""

MEASURE = """\
    * voltage injection: tv = -v(drive) / v(line)
    alter @vb_{$loop}[acmag] = 1
    alter @ib_{$loop}[acmag] = 0
    ac dec 40 1 10g
    let tv = -v({$loop}_drive) / v({$loop})
    set voltage_plot = $curplot

    * current injection: ti = -i(drive side) / i(line side), with 1 a injected
    alter @vb_{$loop}[acmag] = 0
    alter @ib_{$loop}[acmag] = 1
    ac dec 40 1 10g
    let ti = i(vb_{$loop}) / (1 - i(vb_{$loop}))
    alter @ib_{$loop}[acmag] = 0

    * loop gain, its crossover and margin
    let tv = {$voltage_plot}.tv
    let loop_gain = (tv * ti - 1) / (tv + ti + 2)
    let gain = mag(loop_gain)
    let phase = 180 / pi * cph(loop_gain)
    let t0_db = 20 * log10(gain[0])
    let p0 = phase[0]
    let fc = 0
    let pm = -1000

    * the first and the last fall through unity, the worse of the two; a loop that never falls through it is
    * measured by nothing and keeps its -1000
    if gain[0] gt 1 and vecmin(gain) lt 1
      meas ac fc_first when gain=1 fall=1
      meas ac pc_first find phase at=fc_first
      meas ac fc_last when gain=1 fall=last
      meas ac pc_last find phase at=fc_last
      let fc = fc_first
      let pm = 180 + pc_first
      if 180 + pc_last lt pm
        let fc = fc_last
        let pm = 180 + pc_last
      end
    end

    * a loop whose gain is not a positive real at low frequency is not negative feedback
    if abs(p0) gt 30
      echo "stability: the {$loop} loop starts at $&p0 degrees, not near 0"
      let pm = -1000
    end
    let fc_mhz = fc / 1e6
    echo "loop {$loop} x $x gain_db $&t0_db crossover_mhz $&fc_mhz margin_deg $&pm"
    let worst = pm_{$loop}_deg
    if pm lt worst
      let pm_{$loop}_deg = pm
      let fc_{$loop}_mhz = fc_mhz
    end
    let worst = gain_{$loop}_db
    if t0_db lt worst
      let gain_{$loop}_db = t0_db
    end
"""


def deck(cells=CELLS):
    blocks = top_blocks(cells)
    names = [name for _, loops in blocks for name, _, _ in loops]
    lines = [HEADER]
    lines.append("* blocks of the halves")
    lines += [line for line, _ in blocks]
    lines.append("")
    lines.append("* probes: a voltage in series and a current into the gate line, both silent until a run turns one on")
    for _, loops in blocks:
        for name, drive, net in loops:
            lines.append(f"vb_{name} {net} {drive} dc 0 ac 0")
            lines.append(f"ib_{name} 0 {net} dc 0 ac 0")
    lines.append("")
    lines.append(LOAD)
    lines += [probed_cell(cell, cells) for cell in FOLLOWERS]
    lines += [".control", "set num_threads=1", SEARCH]

    # worst figures live in the const plot, which every later plot reaches
    lines.append("setplot const")
    for name in names:
        lines += [f"let pm_{name}_deg = 1000", f"let fc_{name}_mhz = 0", f"let gain_{name}_db = 1000"]
    chosen = judged_points(cells)
    for name in names:
        flags = " ".join("1" if x in chosen[name] else "0" for x in POINTS)
        lines.append(f"compose judge_{name} values {flags}")
    lines.append("let point = 0")
    lines.append("foreach x " + " ".join(f"{x:g}" for x in POINTS))
    lines.append("  let level = 2e-6 * $x")
    lines.append("  alter iin dc = $&level")
    lines.append("  foreach loop " + " ".join(names))
    lines.append("  let judged = judge_{$loop}[point]")
    lines.append("  if judged gt 0")
    lines.append(MEASURE.rstrip("\n"))
    lines.append("  end")
    lines.append("  end")
    lines.append("  let point = point + 1")
    lines.append("end")
    lines.append("let phase_margin_deg = 1000")
    lines.append("let crossover_mhz = 0")
    for name in names:
        lines.append(f"if pm_{name}_deg lt phase_margin_deg")
        lines.append(f"  let phase_margin_deg = pm_{name}_deg")
        lines.append(f"  let crossover_mhz = fc_{name}_mhz")
        lines.append("end")
        lines.append(f"print pm_{name}_deg fc_{name}_mhz gain_{name}_db")
    lines += ["let code = $code", "print code", "print phase_margin_deg crossover_mhz", ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(deck())
