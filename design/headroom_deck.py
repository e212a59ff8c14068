"""Writes benches/headroom.sp: Vds - Vdsat of the devices that run out of room first, at five inputs, and of
every device of the pieces over its own segment.

    python3 -m design.headroom_deck > benches/headroom.sp

The deck is generated because it repeats one pair of lines for every device and input; this file is its
source. Margins are in volts; a negative one is a device out of saturation.
"""

import re
import sys
from pathlib import Path

# inputs as x = Iin / 2 uA, and the names the figures carry
INPUTS = [(-2.5, "xm2p5"), (-1.2, "xm1p2"), (0.0, "x0"), (1.2, "xp1p2"), (2.5, "xp2p5")]
NFET = "msky130_fd_pr__nfet_01v8_lvt"
NFET_STANDARD = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8_lvt"
PFET_STANDARD = "msky130_fd_pr__pfet_01v8"

# (figure stem, device path, model): M4 of each squarer, and in each segment comparator the tail and both
# devices of the input pair
SATURATED = []
for piece in range(4):
    SATURATED.append((f"m4_p{piece}", f"xdut.xp{piece}.xsq.xm4", NFET))
    SATURATED.append((f"m4_reference_p{piece}", f"xdut.xp{piece}.xsr.xm4", NFET))
    SATURATED.append((f"b_copy_p{piece}", f"xdut.xp{piece}.xbc2", NFET))
    SATURATED.append((f"b_source_p{piece}", f"xdut.xp{piece}.xbc1", NFET_STANDARD))
    SATURATED.append((f"ib_cascode_p{piece}", f"xdut.xp{piece}.xib2", PFET))
    SATURATED.append((f"ib_source_p{piece}", f"xdut.xp{piece}.xib1", PFET))
    SATURATED.append((f"ib_cascode_reference_p{piece}", f"xdut.xp{piece}.xrb2", PFET))
for piece in (2, 3):
    SATURATED.append((f"fold_diode_p{piece}", f"xdut.xp{piece}.xf3", PFET))
    SATURATED.append((f"fold_copy_p{piece}", f"xdut.xp{piece}.xb3", PFET))
COMPARATORS = [("xcl", -1.2), ("xcm", 0.0), ("xch", 1.2)]
for name, _ in COMPARATORS:
    SATURATED.append((f"cmp_{name[2]}_tail", f"xdut.{name}.xs1", NFET))
    SATURATED.append((f"cmp_{name[2]}_input_c", f"xdut.{name}.xm1", NFET))
    SATURATED.append((f"cmp_{name[2]}_input_t", f"xdut.{name}.xm2", NFET))
SATURATED.append(("steer_dump_neg", "xdut.xst.xcl", NFET))
SATURATED.append(("steer_dump_pos", "xdut.xst.xcr", NFET))

# output mirror: the summing device, its copy and the sink under the follower
SATURATED.append(("out_sum", "xdut.xout.xd1", PFET_STANDARD))
SATURATED.append(("out_copy", "xdut.xout.xo1", PFET_STANDARD))
SATURATED.append(("out_follower_sink", "xdut.xout.xfb1", NFET))

# every device of each piece and of its two squarers, judged over the piece's own segment only, since a
# piece outside its segment is clamped and steered to the dump
PIECE_CELLS = ["piece_outer_neg", "piece_inner_neg", "piece_inner_pos", "piece_outer_pos"]
CELLS_FOLDER = Path(__file__).resolve().parent.parent / "cells"
DEVICE_LINE = re.compile(r"^(x\w+)\s.*?\b(sky130_fd_pr__[np]fet_01v8(?:_lvt)?)\b")
SQUARER_LINE = re.compile(r"^(x\w+)\s.*\bsquarer\s*$")


def kit_devices(cell, cells=CELLS_FOLDER):
    """(instance, model) of every kit MOS line of cells/CELL.spice, and the instances of the squarer in it."""
    path = Path(cells) / f"{cell}.spice"
    devices, squarers = [], []
    for line in path.read_text().splitlines():
        text = line.split("$")[0].strip()
        found = DEVICE_LINE.match(text)
        if found:
            devices.append((found[1], "m" + found[2]))
        elif SQUARER_LINE.match(text):
            squarers.append(text.split()[0])
    return devices, squarers


def piece_devices(cells=CELLS_FOLDER):
    """(figure stem, device path, model, indices of the inputs of its segment) of every device of the pieces."""
    squarer, _ = kit_devices("squarer", cells)
    found = []
    for index, cell in enumerate(PIECE_CELLS):
        inside = [index, index + 1]
        devices, squarers = kit_devices(cell, cells)
        if not devices or not squarers:
            raise ValueError(f"{cell}: no devices or no squarer read")
        for name, model in devices:
            found.append((f"p{index}_{name[1:]}", f"xdut.xp{index}.{name}", model, inside))
        for instance in squarers:
            for name, model in squarer:
                found.append((f"p{index}_{instance[1:]}_{name[1:]}", f"xdut.xp{index}.{instance}.{name}", model, inside))
    return found


PIECE_DEVICES = piece_devices()

# steering pairs: (figure stem, one switch, its gate, the other switch, its gate); the pair is judged by the
# switch whose gate is higher, which carries the piece
PAIRS = [
    ("steer_p0", "xa0", "qlb", "xb0", "ql"),
    ("steer_p1", "xa1", "ql", "xb1", "qlb"),
    ("steer_neg", "xal", "qmb", "xbl", "qm"),
    ("steer_p2", "xa2", "qhb", "xb2", "qh"),
    ("steer_p3", "xa3", "qh", "xb3", "qhb"),
    ("steer_pos", "xar", "qm", "xbr", "qmb"),
]

BENCH = """\
.param ibias=0

vdd vdd 0 {vdd}
iin 0 isn dc {ibias}
vsn isn iin 0
rin iin 0 100meg
cin iin 0 1p
iref 0 iref 4u
rref iref 0 100meg
cref iref 0 1p

* trim code on pins; the control section finds it by an exhaustive sweep on the trim comparator, as the
* calibration would, then disables the comparator
.param b4=1 b3=0 b2=0 b1=0 b0=0 enable=1
vt4 trim4 0 {b4*vdd}
vt3 trim3 0 {b3*vdd}
vt2 trim2 0 {b2*vdd}
vt1 trim1 0 {b1*vdd}
vt0 trim0 0 {b0*vdd}
ven en 0 {enable*vdd}

xdut vdd 0 iin iout iref trim4 trim3 trim2 trim1 trim0 en cmp TOP

vmo iout tg 0
xtgn tg vdd ld 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp tg 0 ld vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld ld ld 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcl ld 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
"""

HEADER = """\
copixeltanh headroom: vds - vdsat of the pieces, comparator input pairs and steering switches
* generated by python3 -m design.headroom_deck; edit that file, not this one
* an own bench with no row of the specification: it prints margins at x = -2.5, -1.2, 0, +1.2 and +2.5 at
* the calibrated code, and the raw bias current. A steering pair is judged by the switch that carries its
* piece.
.include ../cells/copixeltanh.spice
""" + BENCH.replace("TOP", "copixeltanh")


def margin(path, model):
    """|Vds| - |Vdsat|: the lvt pmos model gives both negative, the standard one both positive."""
    device = f"@m.{path}.{model}"
    return f"(abs({device}[vds]) - abs({device}[vdsat]))"


def set_code(variable):
    """Lines that put the code held in the ngspice variable on the five trim pins."""
    lines = []
    for bit in range(4, -1, -1):
        lines.append(f"let bit = floor(${variable}/{2 ** bit}) - 2*floor(${variable}/{2 ** (bit + 1)})")
        lines.append(f"alterparam b{bit} = $&bit")
    return lines


def code_search(tail=("setplot const", "let code = $code", "print code")):
    """The highest code at which the trim comparator still asks for more current, found at x = 0 by trying
    all 32; ngspice starts a new plot at every op, so the search keeps its state in variables."""
    lines = ["set code = 0", "set k = 0", "repeat 32"]
    lines += ["  " + line for line in set_code("k")]
    lines += [
        "  reset",
        "  op",
        "  if v(cmp) gt v(vdd)/2",
        "    set code = $k",
        "  end",
        "  let next = $k + 1",
        '  set k = "$&next"',
        "end",
    ]
    lines += set_code("code")
    # by default the vectors of the sweep go in the constant plot, which every later op plot still sees
    lines += ["alterparam enable = 0", *tail]
    return lines


def deck():
    lines = [HEADER, ".control", "set num_threads=1"]
    lines += code_search()
    stems = [stem for stem, _, _ in SATURATED] + [stem for stem, *_ in PAIRS]
    for stem in stems + [stem for stem, *_ in PIECE_DEVICES]:
        lines.append(f"let {stem} = vector({len(INPUTS)})")
    lines.append("let index = 0")
    lines.append("foreach bias " + " ".join(f"{2e-6 * x:.3g}" for x, _ in INPUTS))
    lines.append("  alterparam ibias=$bias")
    lines.append("  reset")
    lines.append("  op")
    for stem, path, model in SATURATED:
        lines.append(f"  let {stem}[index] = {margin(path, model)}")
    for stem, first, first_gate, second, second_gate in PAIRS:
        lines.append(f"  if v(xdut.{first_gate}) gt v(xdut.{second_gate})")
        lines.append(f"    let {stem}[index] = {margin('xdut.xst.' + first, NFET)}")
        lines.append("  else")
        lines.append(f"    let {stem}[index] = {margin('xdut.xst.' + second, NFET)}")
        lines.append("  end")
    for stem, path, model, _ in PIECE_DEVICES:
        lines.append(f"  let {stem}[index] = {margin(path, model)}")
    lines.append("  let index = index + 1")
    lines.append("end")
    for stem in stems:
        for number, (_, name) in enumerate(INPUTS):
            lines.append(f"let {stem}_{name}_v = {stem}[{number}]")
            lines.append(f"print {stem}_{name}_v")

    # the pieces' devices print their least margin over their own segment
    for stem, _, _, inside in PIECE_DEVICES:
        first, *others = inside
        lines.append(f"let {stem}_v = {stem}[{first}]")
        for number in others:
            lines.append(f"if {stem}[{number}] lt {stem}_v")
            lines.append(f"  let {stem}_v = {stem}[{number}]")
            lines.append("end")
        lines.append(f"print {stem}_v")
    # an input pair leaves saturation by design once its comparator has decided (the first stage's output goes
    # to a rail, and above x = -1.8 the net current at chi turns, which lifts c to vdd), so each pair counts
    # at its own breakpoint only; every other device counts at every input
    lines.append("let margin_min_v = 10")
    own_input = {f"cmp_{name[2]}": [x for x, _ in INPUTS].index(breakpoint) for name, breakpoint in COMPARATORS}
    for stem in stems:
        comparator = stem.split("_input_")[0]
        value = f"{stem}[{own_input[comparator]}]" if comparator in own_input else f"vecmin({stem})"
        lines.append(f"if {value} lt margin_min_v")
        lines.append(f"  let margin_min_v = {value}")
        lines.append("end")
    for stem, *_ in PIECE_DEVICES:
        lines.append(f"if {stem}_v lt margin_min_v")
        lines.append(f"  let margin_min_v = {stem}_v")
        lines.append("end")
    lines.append("print margin_min_v")
    lines += [
        "* raw bias at x = 0, which the code does not move: twice the current of the series output diode",
        "alterparam ibias=0",
        "reset",
        "op",
        "let iraw_ua = 2e6 * @m.xdut.xbias.xmo1.msky130_fd_pr__pfet_01v8_lvt[id]",
        "print iraw_ua",
        ".endc",
        "",
        "* the master current and the supply current of each block, at x = 0",
        ".include include/supply_currents.spice",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(deck())
