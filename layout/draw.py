"""Draw the core's leaves into build/gds/{cell}.gds."""

import argparse
import pathlib

import gdstk

from kit import Canvas, Router, island, mos, mos_size, tap_ring, DNWELL_RING, TAP, um

# squarer: sizes and device list, as in cells/squarer.spice
SQUARER = {
    # a finger's w and l; fingers is each quad device's m in the schematic
    "quad": {"w": 1000, "l": 4000, "fingers": 1},
    # translinear loop m1 + m2 = m3 + m4: each side's centroid is the centre, rows listed from the bottom
    "pattern": [["m4", "m2"], ["m1", "m3"]],
    "devices": {
        "m1": ("m", "m", "vss", "vss"),
        "m2": ("g", "g", "m", "m"),
        "m3": ("s", "s", "vss", "vss"),
        "m4": ("d4", "g", "s", "s"),
    },
    # bias units split over rows, each row with a dummy at both ends
    "cascode": {"w": 500, "l": 1000, "units": 10, "rows": 1, "nets": ("g", "vcp", "pb")},
    "bias": {"w": 500, "l": 8000, "units": 10, "rows": 5, "nets": ("pb", "vbp", "vdd")},
    "ports": ["vdd", "vss", "vbp", "vcp", "s", "g", "d4"],
}

ISLAND_GAP = 1300       # n-well between two p-well holes
ROW_GAP = 400           # channel top to the next row
CHANNEL_GAP = 300       # row top to its channel
INTERIOR = 700          # content to the n-tap ring; keeps every p-well hole 1.03 um inside the deep n-well
SUBSTRATE_RING_GAP = 1000


def pfet_block(canvas, router, x0, y0, banks, lvt=True):
    """Rows of fingered pfets in an n-tap ring, each row with its own channel above; returns the ring's top."""
    inset = TAP + 500
    width = 0
    y = y0 + inset
    for bank in banks:
        drain, gate, source = bank["nets"]
        per_row = bank["units"] // bank["rows"]
        assert per_row * bank["rows"] == bank["units"]
        for _ in range(bank["rows"]):
            size, height, (ox, oy) = mos_size(bank["w"], bank["l"], per_row, dummies=1)
            terminals, box = mos(canvas, x0 + inset + ox, y + oy, "p", lvt, bank["w"], bank["l"], drain, gate,
                                 source, fingers=per_row, dummies=1)
            channel = router.channel(terminals, box[3] + CHANNEL_GAP)
            y = channel.top + ROW_GAP
            width = max(width, size)
    top = y - ROW_GAP + inset
    tap_ring(canvas, x0, y0, x0 + inset + width + 500 + TAP, top, "n")
    return top


def squarer(table):
    canvas = Canvas("squarer")
    router = Router(canvas)
    quad = table["quad"]
    holes = []

    # quad, one p-well hole a device
    y = 0
    for names in table["pattern"]:
        x = 0
        terminals = []
        top = y
        for name in names:
            drain, gate, source, body = table["devices"][name]
            found, hole = island(canvas, x, y, quad["w"], quad["l"], drain, gate, source, body, quad["fingers"])
            terminals += found
            holes.append(hole)
            x = hole[2] + ISLAND_GAP
            top = max(top, hole[3])
        channel = router.channel(terminals, top + CHANNEL_GAP)
        y = channel.top + ROW_GAP

    # bias source and cascode
    y = pfet_block(canvas, router, 0, y, [table["cascode"], table["bias"]])

    content = canvas.cell.bounding_box()
    right = max(round(content[1][0] * 1000), router.plan(0, ring_nets=("vdd", "vss")))
    left = min([round(content[0][0] * 1000)] + [h[0] for h in holes])
    bottom = min([round(content[0][1] * 1000)] + [h[1] for h in holes])
    top = y

    # n-tap ring inside the deep n-well, substrate ring outside its n-well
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

    router.ring_taps = {"vdd": [ntap[1] + TAP // 2], "vss": [ptap[1] + TAP // 2]}
    router.draw(table["ports"])
    return canvas.cell


LEAVES = {"squarer": (squarer, SQUARER)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(LEAVES))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        draw, table = LEAVES[name]
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(draw(table))
        library.write_gds(out / f"{name}.gds")


if __name__ == "__main__":
    main()
