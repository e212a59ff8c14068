"""Draw the core's leaves into build/gds/{cell}.gds."""

import argparse
import pathlib

import gdstk

from kit import Canvas, Meander, Router, Strip, alternate, island, row, snap, tap_ring, CONTACT, CONTACT_PITCH, \
    DNWELL_RING, IMPLANT, SPINE, SPINE_PITCH, TAP, spread, um
from netlist import subcircuit

# quad devices, as in cells/squarer.spice: drain, gate, source and body; every one is four fingers of 0.42/16
QUAD = {
    "m1": ("n1", "m", "vss", "vss"),
    "m2": ("g", "g", "m", "m"),
    "m3": ("n3", "s", "vss", "vss"),
    "m4": ("d4", "g", "s", "s"),
}
QUAD_W = 420
QUAD_L = 16000
CASCODES = {"m1c": ("m", "vcn", "n1"), "m3c": ("s", "vcn", "n3")}
CASCODE_W = 500
CASCODE_L = 1000

ISLAND_GAP = 1300       # n-well between two p-well holes
ROW_GAP = 400           # channel top to the next row
CHANNEL_GAP = 300       # row top to its channel
INTERIOR = 700          # content to the n-tap ring; keeps every p-well hole 1.03 um inside the deep n-well
SUBSTRATE_RING_GAP = 1000


def quad_hole(canvas, x, y, group, nets, copies, reverse):
    """One hole of a quad (m2, m4 or the shared one on vss) at (x, y); returns its terminals and the hole."""
    n = lambda net: nets.get(net, net)
    if group in QUAD:
        drain, gate, source, body = (n(net) for net in QUAD[group])
        strips = [Strip("n", True, QUAD_W, [QUAD_L] * 2, [source, drain, source], gate, dummies=0)]
        return island(canvas, x, y, strips, body)

    # m1 and m3 differ in gate, so each is its own strip; the copies of m3 join its strip
    strips = []
    for name in ("m1", "m3"):
        drain, gate, source, _ = (n(net) for net in QUAD[name])
        columns = [source, drain, source]
        if name == "m3" and copies:
            copy, count = copies
            columns = [source] + [copy, source] * (count // 2) + columns[1:] + [copy, source] * (count - count // 2)
        strips.append(Strip("n", True, QUAD_W, [QUAD_L] * (len(columns) - 1), columns, gate, dummies=0))
    for drain, gate, source in CASCODES.values():
        strips.append(Strip("n", True, CASCODE_W, [CASCODE_L] * 2, [n(source), n(drain), n(source)], n(gate),
                            dummies=0))
    if reverse:
        strips.reverse()
    return island(canvas, x, y, strips, "vss")


def quad(canvas, router, x0, y0, squarers):
    """Translinear quads in rows of p-well holes, each device a pair of fingers in two rows. Every quad has a row
    going up and a row coming down in the reverse order of holes, and the rows of the quads nest (ABBA). Every
    row is as wide as the widest, with its end holes at the row's ends and its middle hole centred, so the two
    pairs of every device of every quad sit point-symmetric about one centre even where a row holds more
    copies than its partner. m2 and m4 have holes of their own on their sources; m1, m3, their cascodes and the
    i3 copies share the hole on vss. squarers holds for each quad the map of the squarer's nets to the drawing's,
    and for each of its rows the copies' drain and their number of finger pairs, which flank m3's pair. Returns
    the holes and the top of the last channel."""
    rows = [(index, 0) for index in range(len(squarers))] + [(index, 1) for index in reversed(range(len(squarers)))]
    orders = [("m2", "vss", "m4"), ("m4", "vss", "m2")]

    # hole widths first, drawn aside
    scratch = Canvas("scratch")
    widths = {}
    for index, row_index in rows:
        nets, copies = squarers[index]
        for group in orders[row_index]:
            _, hole = quad_hole(scratch, 0, 0, group, nets, copies[row_index], row_index == 1)
            widths[index, row_index, group] = hole[2]
    span = max(sum(widths[index, row_index, group] for group in orders[row_index]) + 2 * ISLAND_GAP
               for index, row_index in rows)

    holes = []
    y = y0
    for index, row_index in rows:
        nets, copies = squarers[index]
        first, middle, last = orders[row_index]
        places = {first: x0, middle: x0 + snap((span - widths[index, row_index, middle]) // 2),
                  last: x0 + span - widths[index, row_index, last]}
        terminals = []
        top = y
        for group in orders[row_index]:
            found, hole = quad_hole(canvas, places[group], y, group, nets, copies[row_index], row_index == 1)
            terminals += found
            holes.append(hole)
            top = max(top, hole[3])
        channel = router.channel(terminals, top + CHANNEL_GAP)
        y = channel.top + ROW_GAP
    return holes, y - ROW_GAP


def deep_well(canvas, router, holes, content, well_net):
    """Deep n-well around content (left, bottom, right, top) with an n-tap ring on well_net inside it, the
    n-well cut for the holes, and a substrate ring on vss outside. Returns the substrate ring."""
    left, bottom, right, top = content
    inner = (left - INTERIOR, bottom - INTERIOR, right + INTERIOR, top + INTERIOR)
    ntap = (inner[0] - TAP, inner[1] - TAP, inner[2] + TAP, inner[3] + TAP)
    tap_ring(canvas, *ntap, "n", metal=True)
    dnwell = (ntap[0] - 100, ntap[1] - 100, ntap[2] + 100, ntap[3] + 100)
    canvas.rect("dnwell", *dnwell)
    nwell = (dnwell[0] - DNWELL_RING, dnwell[1] - DNWELL_RING, dnwell[2] + DNWELL_RING, dnwell[3] + DNWELL_RING)
    well = gdstk.rectangle((um(nwell[0]), um(nwell[1])), (um(nwell[2]), um(nwell[3])))
    cut = [gdstk.rectangle((um(h[0]), um(h[1])), (um(h[2]), um(h[3]))) for h in holes]
    canvas.polygons("nwell", gdstk.boolean(well, cut, "not"))
    g = SUBSTRATE_RING_GAP
    ptap = (nwell[0] - g - TAP, nwell[1] - g - TAP, nwell[2] + g + TAP, nwell[3] + g + TAP)
    tap_ring(canvas, *ptap, "p", metal=True)
    router.ring_taps.setdefault(well_net, []).append(ntap[1] + TAP // 2)
    router.ring_taps.setdefault("vss", []).append(ptap[1] + TAP // 2)
    return ptap


ROW_WIDTH = 100000      # least width of a row of banks; the quad's rows set it when wider
RING_INSET = 600        # ring to the rows inside it
TAP_ROWS = 2            # device rows between tap strips, so every diffusion is well within 15 um of a tap
WELL_EDGE = INTERIOR + TAP + 100 + DNWELL_RING + SUBSTRATE_RING_GAP + TAP   # quad content to the substrate ring


def schematic(cell):
    """Ports, devices, subcircuit instances and resistors of cells/CELL.spice: devices as {name: (drain, gate,
    source, model, w, l, m)} with sizes in nm, instances as {name: (master, nodes)} in the order of the file,
    resistors as {name: (a, b, body, model, l)}."""
    _, ports, devices, _ = subcircuit(pathlib.Path(f"cells/{cell}.spice").read_text(), cell)
    table, instances, resistors = {}, {}, {}
    for name, nodes, model, params in devices:
        if model.startswith("sky130_fd_pr__res_"):
            resistors[name] = (*nodes, model, round(float(params["l"]) * 1000))
        elif model.startswith("sky130_fd_pr__"):
            size = [round(float(params[key]) * 1000) for key in ("w", "l")]
            table[name] = (nodes[0], nodes[1], nodes[2], model, *size, int(params.get("m", 1)))
        else:
            instances[name] = (model, nodes)
    return ports, table, instances, resistors


def twins(table, alias):
    """Pairs of devices alike in model, size, count, source and gate, once the reference squarer's nets are read
    as the signal squarer's (alias); each maps to the first of its pair."""
    found = {}
    for name, (drain, gate, source, model, w, l, count) in table.items():
        found.setdefault((model, alias.get(gate, gate), source, w, l, count), []).append(name)
    pairs = {}
    for names in found.values():
        if len(names) == 2:
            pairs[names[0]] = pairs[names[1]] = names[0]
    return pairs


def lvt(model):
    """Whether a kit model is a low-threshold device, drawn under lvtn."""
    return model.endswith("_lvt")


def twin_strip(first, second, table, w, polarity):
    """Two twins of one odd count n on one gate as one strip of n + 1 drain columns between sources, the twins'
    drains taking turns, so each has a lone finger at one end, beside a dummy on its drain."""
    count, l, gate = table[first][6], table[first][5], table[first][1]
    drains = [table[name][0] for name in (first, second)]
    columns = [drains[0]]
    for i in range(1, count + 1):
        columns += [table[first][2], drains[i % 2]]
    return Strip(polarity, lvt(table[first][3]), w, [l] * (len(columns) - 1), columns, gate)


def bank_strips(devices, table, source, width, twin=None, upper=None):
    """Mirror devices on one rail as strips of finger pairs around their drains, the pairs of all devices spread
    evenly among each other and a device's twin beside it. A device with an odd count has one lone finger, at
    the start or the end of the bank, beside a dummy on its drain; odd twins get a strip of their own in the
    middle of the bank. Strips are cut to fit width. Gates are on at most two nets, upper the one contacted
    above."""
    twin = twin or {}
    _, _, _, model, w, _, _ = table[devices[0]]
    polarity = "n" if "nfet" in model else "p"
    devices = list(devices)
    odd_twins = []
    for name in list(devices):
        other = next((o for o in devices if o != name and twin.get(o) == twin.get(name, "")), None)
        if other and name < other and table[name][6] % 2:
            odd_twins.append(twin_strip(name, other, table, w, polarity))
            devices.remove(name)
            devices.remove(other)

    slots, lones = [], []
    for name in devices:
        pairs = table[name][6] // 2
        slots += [((j + 0.5) / pairs, twin.get(name, name), name) for j in range(pairs)]
        if table[name][6] % 2:
            lones.append(name)
    if len(lones) > 2:
        raise ValueError(f"more than two odd devices in one bank: {lones}")
    units = [(1, lones[0])] if lones else []
    units += [(2, name) for *_, name in sorted(slots)]
    units += [(1, lones[1])] if len(lones) > 1 else []

    def strip(lengths, columns, gates):
        return Strip(polarity, lvt(model), w, lengths, columns, gates, upper=upper)

    strips = []
    columns, lengths, gates = [], [], []
    for fingers, name in units:
        d, g, l = table[name][0], table[name][1], table[name][5]
        if fingers == 2:
            more = [d, source], [l, l], [g, g]
        else:
            more = ([d, source], [l], [g]) if not columns else ([d], [l], [g])
        if columns:
            if strip(lengths + more[1], columns + more[0], gates + more[2]).size()[0] > width:
                strips.append(strip(lengths, columns, gates))
                columns, lengths, gates = [], [], []
                more = ([d, source], [l], [g]) if fingers == 1 else more
        if not columns:
            columns = [] if fingers == 1 else [source]
        columns += more[0]
        lengths += more[1]
        gates += more[2]
    if columns:
        strips.append(strip(lengths, columns, gates))
    for found in odd_twins:
        if found.size()[0] > width:
            raise ValueError(f"the twins' strip on {found.gate} is wider than {width} nm")
        strips.insert(len(strips) // 2, found)
    return strips


def cascode_strips(name, table, width):
    """A cascode as strips of alternating source and drain columns, sources at both ends where the count is even."""
    drain, gate, source, model, w, l, count = table[name]
    polarity = "n" if "nfet" in model else "p"
    pieces = 1
    while True:
        per_strip = -(-count // pieces)
        per_strip += per_strip % 2 if pieces > 1 else 0
        if Strip(polarity, lvt(model), w, [l] * per_strip, alternate(drain, source, per_strip), gate).size()[0] <= width:
            break
        pieces += 1
    strips = []
    left = count
    while left:
        fingers = min(per_strip, left)
        strips.append(Strip(polarity, lvt(model), w, [l] * fingers, alternate(drain, source, fingers), gate))
        left -= fingers
    return strips


def pack(strips, width):
    """Strips into rows no wider than width, in order."""
    rows = [[]]
    used = 0
    for strip in strips:
        size = strip.size()[0] + 400
        if rows[-1] and used + size > width:
            rows.append([])
            used = 0
        rows[-1].append(strip)
        used += size
    return rows


def stack(canvas, router, x0, y0, rows, first_tap):
    """Rows upwards from y0, each with its channel above, and a tap strip before every TAP_ROWS rows, the first
    row too if first_tap; returns the top of the last channel and the y of every tap strip."""
    y = y0
    strips = []
    for index, strips_of_row in enumerate(rows):
        if index % TAP_ROWS == 0 and (index or first_tap):
            strips.append(y)
            y += TAP + 400
        terminals, box = row(canvas, x0, y, strips_of_row)
        channel = router.channel(terminals, box[3] + CHANNEL_GAP)
        y = channel.top + ROW_GAP
    return y - ROW_GAP, strips


def tap_strip(canvas, x0, x1, y, kind):
    """A contacted tap across a ring, from one side to the other, with li over it."""
    canvas.rect("tap", x0, y, x1, y + TAP)
    canvas.rect("li", x0 + 60, y + 60, x1 - 60, y + TAP - 60)
    canvas.rect("psdm" if kind == "p" else "nsdm", x0, y - IMPLANT, x1, y + TAP + IMPLANT)
    for cut in spread(x0 + TAP + 120, x1 - TAP - 120, CONTACT, CONTACT_PITCH):
        canvas.rect("licon", cut, y + 60, cut + CONTACT, y + 60 + CONTACT)


def piece(cell):
    ports, table, instances, _ = schematic(cell)
    canvas = Canvas(cell)
    router = Router(canvas)
    rails = {"vss", "vdd"}

    # the signal squarer comes first, the reference one at ix = 0 after it; the reference's nets are read as the
    # signal's when devices are set beside their twins
    _, squarer_ports, _, _ = subcircuit(pathlib.Path("cells/squarer.spice").read_text(), "squarer")
    squarers = [(name, dict(zip(squarer_ports, nodes))) for name, (master, nodes) in instances.items()
                if master == "squarer"]
    signal = squarers[0][1]
    alias = {net: signal[port] for _, ports_of in squarers[1:] for port, net in ports_of.items()}
    twin = twins(table, alias)

    # copies of each m3 go into its quad; mirrors share a bank by gate, cascodes stand alone
    quads = []
    copies = set()
    for name, ports_of in squarers:
        found = [device for device, row in table.items() if row[1] == ports_of["s"] and row[2] == "vss"]
        copies.update(found)
        pairs = sum(table[device][6] for device in found) // 2
        if any(table[device][6] % 2 for device in found) or len({table[device][0] for device in found}) > 1:
            raise ValueError(f"copies of {name}'s m3 are not one drain in finger pairs: {found}")
        drain = table[found[0]][0] if found else None
        nets = dict(ports_of, **{net: f"{name}_{net}" for net in ("m", "n1", "n3")})
        rows = ((drain, pairs - pairs // 2), (drain, pairs // 2)) if pairs else (None, None)
        quads.append((nets, rows))
    banks = {}
    cascodes = []
    for name, (drain, gate, source, model, w, l, count) in table.items():
        if name in copies:
            continue
        if source in rails:
            banks.setdefault((model, alias.get(gate, gate), w), []).append(name)
        else:
            cascodes.append(name)

    # quads first, since their rows set the width
    content_x = WELL_EDGE
    scratch = Canvas("scratch")
    holes, _ = quad(scratch, Router(scratch), 0, 0, quads)
    width = max(ROW_WIDTH, max(h[2] for h in holes))

    groups = {"n": [], "p": []}
    for (model, gate, w), names in banks.items():
        polarity = "n" if "nfet" in model else "p"
        groups[polarity] += bank_strips(names, table, "vss" if polarity == "n" else "vdd", width, twin, gate)
    for name in cascodes:
        groups["n" if "nfet" in table[name][3] else "p"] += cascode_strips(name, table, width)

    # nfets in the substrate, in a ring of p-taps
    n_top, n_taps = stack(canvas, router, content_x, TAP + RING_INSET, pack(groups["n"], width), False)
    n_ring_top = n_top + RING_INSET + TAP

    # quad and pfets in one deep n-well on vdd; the substrate ring of the well shares the ring of the nfets
    quad_y = n_ring_top - TAP + WELL_EDGE
    holes, quad_top = quad(canvas, router, content_x, quad_y, quads)
    p_top, p_taps = stack(canvas, router, content_x, quad_top + ROW_GAP, pack(groups["p"], width), True)

    # spines right of everything, then the rings around them
    content = canvas.cell.bounding_box()
    right = max(round(content[1][0] * 1000), content_x + width)
    right = router.plan(right + 1000, ring_nets=("vdd", "vss"))
    x0, x1 = 0, right + WELL_EDGE
    ptap = deep_well(canvas, router, holes, (content_x, quad_y, right, p_top), "vdd")
    assert ptap[0] == x0 and ptap[2] == x1, (ptap, x1)
    tap_ring(canvas, x0, 0, x1, n_ring_top, "p", metal=True)
    for y in n_taps:
        tap_strip(canvas, x0, x1, y, "p")
    nx0, nx1 = content_x - INTERIOR - TAP, right + INTERIOR + TAP
    for y in p_taps:
        tap_strip(canvas, nx0, nx1, y, "n")
    router.ring_taps["vss"] = [TAP // 2]
    router.draw(ports)

    # a port that no device of this piece uses (vbn of the inner pieces) still gets its pin
    used = {net for channel, _ in router.channels for net in channel.nets}
    for index, net in enumerate(port for port in ports if port not in used):
        x = right + 400 + index * SPINE_PITCH
        canvas.rect("met3", x, p_top - 2000, x + SPINE, p_top)
        canvas.port("met3", net, x, p_top - 2000, x + SPINE, p_top)
    return canvas.cell


def chain(table, start, fingers, dummies=1):
    """One strip of the named fingers from the left, each sharing its left column with the finger before it;
    start is the net of the first column."""
    columns, lengths, gates = [start], [], []
    widths, models = set(), set()
    for name in fingers:
        drain, gate, source, model, w, l, _ = table[name]
        models.add(model)
        if columns[-1] not in (drain, source):
            raise ValueError(f"{name} does not reach column {columns[-1]}")
        columns.append(source if columns[-1] == drain else drain)
        lengths.append(l)
        gates.append(gate)
        widths.add(w)
    if len(widths) > 1:
        raise ValueError(f"fingers of more than one width in one strip: {fingers}")
    if len(models) > 1:
        raise ValueError(f"fingers of more than one model in one strip: {fingers}")
    model = models.pop()
    polarity = "n" if "nfet" in model else "p"
    return Strip(polarity, lvt(model), widths.pop(), lengths, columns, gates, dummies)


# leaves of plain devices: resistors, then nfets, in the substrate, and pfets in an n-well above them. Each group
# is a list of rows, each packed to the leaf's width; a chain is one strip of fingers from the net of its first
# column, a bank the mirror devices on one rail, a meander a resistor in that many legs. The comparator's
# signal path sits next to the n-well with its loads above it, so that its high-impedance nets stay short; the
# loads and the output mirrors go without dummies, which would load those nets with their gates
SEGMENT_CMP = {
    "width": 70000,
    "r": [[("meander", "xqr", 40), ("meander", "xbr", 40)]],
    "n": [
        [("bank", "xt1 xs1 xs2")],
        [("cascode", "xt2")],
        [("chain", "d1", "xm1 xm2"), ("chain", "e3", "xm3 xm4"), ("chain", "rq", "xqd xqd"),
         ("chain", "rb", "xbd xbd")],
    ],
    "p": [[
        ("chain", "d1", "xl1 xl2", 0),
        ("chain", "q", "xmq xe4", 0),
        ("chain", "e3", "xe3 xmb", 0),
        ("chain", "q", "xqs xbs", 0),
    ], [
        ("chain", "vdd", "xdc xdc xdt xdt xdt xdt xdc xdc"),
    ]],
}

# the lower pairs of a side share the drain column on nl or nr, the upper pairs of both sides the one on sum
STEER = {
    "width": 100000,
    "r": [[("meander", "xhr", 72), ("meander", "xlift", 20), ("meander", "xbase", 10)]],
    "n": [[
        ("chain", "ndl", "xb0 xa0 xa1 xb1"),
        ("chain", "dump", "xbl xal xar xbr"),
        ("chain", "ndr", "xb2 xa2 xa3 xb3"),
        ("chain", "ndl", "xcl xcr"),
        ("chain", "rh", "xhd"),
    ]],
    "p": [[("bank", "xhs")]],
}

WELL_GAP = 1000         # substrate rows to the n-well, and the n-well to the substrate ring
NWELL_TAP = 200         # n-well beyond its n-tap ring


def leaf(cell, plan):
    ports, table, _, resistors = schematic(cell)
    canvas = Canvas(cell)
    router = Router(canvas)
    width = plan["width"]

    def strips_of(spec, rail):
        kind, *args = spec
        if kind == "chain":
            return [chain(table, args[0], args[1].split(), *args[2:])]
        if kind == "bank":
            return bank_strips(args[0].split(), table, rail, width)
        if kind == "cascode":
            return cascode_strips(args[0], table, width)
        a, b, _, _, l = resistors[args[0]]
        return [Meander((a, b), l, args[1])]

    def rows_of(kind):
        rail = "vdd" if kind == "p" else "vss"
        return [found for group in plan[kind]
                for found in pack([strip for spec in group for strip in strips_of(spec, rail)], width)]

    # resistors, then nfets with a tap strip below their first row, in the substrate
    content_x = TAP + WELL_GAP + NWELL_TAP + TAP + INTERIOR
    y = TAP + RING_INSET
    for strips in rows_of("r"):
        terminals, box = row(canvas, content_x, y, strips)
        y = router.channel(terminals, box[3] + CHANNEL_GAP).top + ROW_GAP
    n_top, n_taps = stack(canvas, router, content_x, y, rows_of("n"), y > TAP + RING_INSET)

    # pfets in an n-well with its n-tap ring on vdd
    well_y = n_top + WELL_GAP
    ntap_y = well_y + NWELL_TAP
    p_top, p_taps = stack(canvas, router, content_x, ntap_y + TAP + INTERIOR, rows_of("p"), False)

    # each spine just right of its net's last terminal, so that the short rows keep short tracks; then the rings
    content = canvas.cell.bounding_box()
    right = max(router.plan(content_x, ring_nets=("vdd", "vss")), round(content[1][0] * 1000) + 1000)
    ntap = (content_x - INTERIOR - TAP, ntap_y, right + INTERIOR + TAP, p_top + INTERIOR + TAP)
    tap_ring(canvas, *ntap, "n", metal=True)
    for y in p_taps:
        tap_strip(canvas, ntap[0], ntap[2], y, "n")
    well = (ntap[0] - NWELL_TAP, well_y, ntap[2] + NWELL_TAP, ntap[3] + NWELL_TAP)
    canvas.rect("nwell", *well)
    x1, y1 = well[2] + WELL_GAP + TAP, well[3] + WELL_GAP + TAP
    tap_ring(canvas, 0, 0, x1, y1, "p", metal=True)
    for y in n_taps:
        tap_strip(canvas, 0, x1, y, "p")
    router.ring_taps["vss"] = [TAP // 2]
    router.ring_taps["vdd"] = [ntap_y + TAP // 2]
    router.draw(ports)
    return canvas.cell


LEAVES = ("piece_outer_neg", "piece_inner_neg", "piece_inner_pos", "piece_outer_pos", "segment_cmp", "steer")
PLANS = {"segment_cmp": SEGMENT_CMP, "steer": STEER}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(LEAVES))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(leaf(name, PLANS[name]) if name in PLANS else piece(name))
        library.write_gds(out / f"{name}.gds")


if __name__ == "__main__":
    main()
