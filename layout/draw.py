"""Draw the core's leaves into build/gds/{cell}.gds."""

import argparse
import pathlib

import gdstk

from kit import Canvas, Router, Strip, alternate, island, row, tap_ring, CONTACT, CONTACT_PITCH, DNWELL_RING, \
    IMPLANT, SPINE, SPINE_PITCH, TAP, spread, um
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


def quad(canvas, router, x0, y0, nets, copies=(None, None)):
    """The translinear quad in two rows of p-well holes, each device a pair of fingers in each row, placed so
    that every device's two pairs sit point-symmetric about the centre. m2 and m4 have holes of their own on
    their sources; m1, m3, their cascodes and the i3 copies of a piece share the hole on vss. copies gives for
    each row the copies' drain and their number of finger pairs, which flank m3's pair. nets maps the squarer's
    nets to the drawing's. Returns the holes and the top of the last channel."""
    n = lambda net: nets.get(net, net)
    holes = []
    y = y0
    for index, order in enumerate((["m2", "vss", "m4"], ["m4", "vss", "m2"])):
        x = x0
        terminals = []
        top = y
        for group in order:
            if group in QUAD:
                drain, gate, source, body = (n(net) for net in QUAD[group])
                strips = [Strip("n", True, QUAD_W, [QUAD_L] * 2, [source, drain, source], gate, dummies=0)]
            else:
                # m1 and m3 differ in gate, so each is its own strip; the copies of m3 join its strip
                body = "vss"
                strips = []
                for name in ("m1", "m3"):
                    drain, gate, source, _ = (n(net) for net in QUAD[name])
                    columns = [source, drain, source]
                    if name == "m3" and copies[index]:
                        copy, count = copies[index]
                        columns = [source] + [copy, source] * (count // 2) + columns[1:] + \
                            [copy, source] * (count - count // 2)
                    strips.append(Strip("n", True, QUAD_W, [QUAD_L] * (len(columns) - 1), columns, gate, dummies=0))
                for drain, gate, source in CASCODES.values():
                    strips.append(Strip("n", True, CASCODE_W, [CASCODE_L] * 2, [n(source), n(drain), n(source)],
                                        n(gate), dummies=0))
                if index == 1:
                    strips.reverse()
            found, hole = island(canvas, x, y, strips, body)
            terminals += found
            holes.append(hole)
            x = hole[2] + ISLAND_GAP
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
    """Ports and devices of cells/CELL.spice, sizes in nm: {name: (drain, gate, source, model, w, l, m)}."""
    _, ports, devices, _ = subcircuit(pathlib.Path(f"cells/{cell}.spice").read_text(), cell)
    table = {}
    for name, nodes, model, params in devices:
        if model.startswith("sky130_fd_pr__"):
            size = [round(float(params[key]) * 1000) for key in ("w", "l")]
            table[name] = (nodes[0], nodes[1], nodes[2], model, *size, int(params.get("m", 1)))
    return ports, table


def bank_strips(devices, table, source, width):
    """Mirror devices on one gate and one rail as strips of finger pairs around their drains, the pairs of all
    devices spread evenly among each other. A device with an odd count has one lone finger, at the start or the
    end of the bank, beside a dummy on its drain. Strips are cut to fit width."""
    slots, lones = [], []
    for name in devices:
        pairs = table[name][6] // 2
        slots += [((j + 0.5) / pairs, name) for j in range(pairs)]
        if table[name][6] % 2:
            lones.append(name)
    if len(lones) > 2:
        raise ValueError(f"more than two odd devices in one bank: {lones}")
    units = [(1, lones[0])] if lones else []
    units += [(2, name) for _, name in sorted(slots)]
    units += [(1, lones[1])] if len(lones) > 1 else []

    drain, gate, _, model, w, _, _ = table[devices[0]]
    polarity = "n" if "nfet" in model else "p"
    strips = []
    columns, lengths = [], []
    for fingers, name in units:
        d, l = table[name][0], table[name][5]
        if fingers == 2:
            more_columns, more_lengths = [d, source], [l, l]
        else:
            more_columns, more_lengths = ([d, source], [l]) if not columns else ([d], [l])
        if columns:
            trial = Strip(polarity, True, w, lengths + more_lengths, columns + more_columns, gate)
            if trial.size()[0] > width:
                strips.append(Strip(polarity, True, w, lengths, columns, gate))
                columns, lengths = [], []
                more_columns, more_lengths = ([d, source], [l]) if fingers == 1 else (more_columns, more_lengths)
        if not columns:
            columns = [] if fingers == 1 else [source]
        columns += more_columns
        lengths += more_lengths
    strips.append(Strip(polarity, True, w, lengths, columns, gate))
    return strips


def cascode_strips(name, table, width):
    """A cascode as strips of alternating source and drain columns, sources at both ends where the count is even."""
    drain, gate, source, model, w, l, count = table[name]
    polarity = "n" if "nfet" in model else "p"
    pieces = 1
    while True:
        per_strip = -(-count // pieces)
        per_strip += per_strip % 2 if pieces > 1 else 0
        if Strip(polarity, True, w, [l] * per_strip, alternate(drain, source, per_strip), gate).size()[0] <= width:
            break
        pieces += 1
    strips = []
    left = count
    while left:
        fingers = min(per_strip, left)
        strips.append(Strip(polarity, True, w, [l] * fingers, alternate(drain, source, fingers), gate))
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
    ports, table = schematic(cell)
    canvas = Canvas(cell)
    router = Router(canvas)
    rails = {"vss", "vdd"}

    # copies of m3 go into the quad; mirrors share a bank by gate, cascodes stand alone
    copies = [name for name, device in table.items() if device[1] == "s" and device[2] == "vss"]
    banks = {}
    cascodes = []
    for name, (drain, gate, source, model, w, l, count) in table.items():
        if name in copies:
            continue
        if source in rails:
            banks.setdefault((model, gate, w), []).append(name)
        else:
            cascodes.append(name)

    # quad first, since its rows set the width
    content_x = WELL_EDGE
    pairs = sum(table[name][6] for name in copies) // 2
    drain = table[copies[0]][0] if copies else None
    scratch = Canvas("scratch")
    holes, _ = quad(scratch, Router(scratch), 0, 0, {}, ((drain, pairs - pairs // 2), (drain, pairs // 2)))
    width = max(ROW_WIDTH, max(h[2] for h in holes))

    groups = {"n": [], "p": []}
    for (model, gate, w), names in banks.items():
        polarity = "n" if "nfet" in model else "p"
        groups[polarity] += bank_strips(names, table, "vss" if polarity == "n" else "vdd", width)
    for name in cascodes:
        groups["n" if "nfet" in table[name][3] else "p"] += cascode_strips(name, table, width)

    # nfets in the substrate, in a ring of p-taps
    n_top, n_taps = stack(canvas, router, content_x, TAP + RING_INSET, pack(groups["n"], width), False)
    n_ring_top = n_top + RING_INSET + TAP

    # quad and pfets in one deep n-well on vdd; the substrate ring of the well shares the ring of the nfets
    quad_y = n_ring_top - TAP + WELL_EDGE
    nets = {"m": "xsq_m", "n1": "xsq_n1", "n3": "xsq_n3"}
    holes, quad_top = quad(canvas, router, content_x, quad_y, nets,
                           ((drain, pairs - pairs // 2), (drain, pairs // 2)))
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


LEAVES = ("piece_outer_neg", "piece_inner_neg", "piece_inner_pos", "piece_outer_pos")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(LEAVES))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(piece(name))
        library.write_gds(out / f"{name}.gds")


if __name__ == "__main__":
    main()
