"""Draw the core's leaves into build/gds/{cell}.gds."""

import argparse
import pathlib

import gdstk

from kit import Canvas, Router, Strip, alternate, island, tap_ring, DNWELL_RING, TAP, um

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


def pairs(units, drain_of, source, gate_of, w, l, lvt=True):
    """One strip of finger pairs around their drains, sources between them: units lists a device a pair."""
    columns = [source]
    for unit in units:
        columns += [drain_of[unit], source]
    return Strip("n", lvt, w, [l] * (2 * len(units)), columns, gate_of(units), dummies=0)


def quad(canvas, router, x0, y0, nets, copies=((), ())):
    """The translinear quad in two rows of p-well holes, each device a pair of fingers in each row, placed so
    that every device's two pairs sit point-symmetric about the centre. m2 and m4 have holes of their own on
    their sources; m1, m3, their cascodes and the i3 copies of a piece (copies, one list a row, given as
    (drain, fingers)) share the hole on vss. nets maps the squarer's nets to the drawing's. Returns the holes
    and the top of the last channel."""
    n = lambda net: nets.get(net, net)
    holes = []
    y = y0
    for index, order in enumerate((["m2", "m1", "m3", "m4"], ["m4", "m3", "m1", "m2"])):
        x = x0
        terminals = []
        top = y
        for group in (order[:1], order[1:3], order[3:]):
            body = n(QUAD[group[0]][3])
            drains = {name: n(QUAD[name][0]) for name in group}
            gates = {n(QUAD[name][1]) for name in group}
            strips = []
            if len(gates) == 1:
                strips.append(pairs(group, drains, n(QUAD[group[0]][2]), lambda _: gates.pop(), QUAD_W, QUAD_L))
            else:
                # m1 and m3 differ in gate, so each is its own strip; the copies of m3 join its strip
                for name in ("m1", "m3"):
                    columns = [body, drains[name], body]
                    lengths = [QUAD_L, QUAD_L]
                    if name == "m3":
                        for drain, fingers in copies[index]:
                            columns += [drain, body] * (fingers // 2)
                            lengths += [QUAD_L, QUAD_L] * (fingers // 2)
                    strips.append(Strip("n", True, QUAD_W, lengths, columns, n(QUAD[name][1]), dummies=0))
                strips += [Strip("n", True, CASCODE_W, [CASCODE_L] * 2, [n(source), n(drain), n(source)], n(gate),
                                 dummies=0) for drain, gate, source in CASCODES.values()]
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


def squarer():
    canvas = Canvas("squarer")
    router = Router(canvas)
    holes, top = quad(canvas, router, 0, 0, {})

    # the squarer has no supply port, so its deep n-well sits on g, the highest node of the quad
    content = canvas.cell.bounding_box()
    right = max(round(content[1][0] * 1000), router.plan(0, ring_nets=("g", "vss")))
    left = min([round(content[0][0] * 1000)] + [h[0] for h in holes])
    bottom = min([round(content[0][1] * 1000)] + [h[1] for h in holes])
    deep_well(canvas, router, holes, (left, bottom, right, top), "g")
    router.draw(["vss", "vcn", "s", "g", "d4"])
    return canvas.cell


LEAVES = {"squarer": squarer}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(LEAVES))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(LEAVES[name]())
        library.write_gds(out / f"{name}.gds")


if __name__ == "__main__":
    main()
