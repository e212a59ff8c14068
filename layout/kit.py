"""sky130 drawing primitives for the drawn leaves: devices, taps, rings, wells, vias and the track router.

Every coordinate is an integer in nanometres on the 5 nm grid; gdstk gets micrometres.
"""

import gdstk

LAYER = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "rpm": (86, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
}
TEXT_TYPE = 5
PIN_TYPE = 16

# rules used below (nm)
CONTACT = 170
CONTACT_PITCH = 340
SD = 290                 # source or drain region: contact and its spacing to the gate on both sides
DIFF_CONTACT_END = 40    # diffusion enclosure of a contact across the device
POLY_END = 130
GATE_CONTACT_UP = 250    # diffusion edge to the gate contact; keeps gate li clear of source-drain li
POLY_HEAD = GATE_CONTACT_UP + CONTACT + 80
GATE_CONTACT_DOWN = GATE_CONTACT_UP + CONTACT + 170    # second gate net below, clear of the dummies' heads
POLY_FOOT = GATE_CONTACT_DOWN + CONTACT + 80
STUB_PITCH = 500
LI_END = 80
IMPLANT = 125
LVT_ENCLOSURE = 180
NPC_ENCLOSURE = 100
TAP = 290
STRIP = 260              # met1 strip: holds mcon and via1 with their enclosures
VIA1 = 150
VIA1_END = 85
TRACK = 300
TRACK_PITCH = 500
VIA2 = 200
SPINE = 400
SPINE_PITCH = 800
MCON_PITCH = 380
PTAP_NWELL = 200
DNWELL_RING = 400        # nwell beyond the deep n-well edge


def um(value):
    return value / 1000


class Canvas:
    """A gdstk cell drawn in nanometres, with labels on metal and a record of the nets' tracks."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.name = name

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYER[layer]
        assert x0 % 5 == 0 and y0 % 5 == 0 and x1 % 5 == 0 and y1 % 5 == 0, (layer, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((um(min(x0, x1)), um(min(y0, y1))), (um(max(x0, x1)), um(max(y0, y1))),
                                      layer=layer_number, datatype=datatype))

    def polygons(self, layer, polygons):
        layer_number, datatype = LAYER[layer]
        for polygon in polygons:
            polygon.layer = layer_number
            polygon.datatype = datatype
            self.cell.add(polygon)

    def port(self, layer, net, x0, y0, x1, y1):
        """Pin shape and label of a port, on metal in the top cell."""
        layer_number = LAYER[layer][0]
        self.cell.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=layer_number, datatype=PIN_TYPE))
        centre = (um((x0 + x1) // 2), um((y0 + y1) // 2))
        self.cell.add(gdstk.Label(net, centre, layer=layer_number, texttype=PIN_TYPE))
        self.cell.add(gdstk.Label(net, centre, layer=layer_number, texttype=TEXT_TYPE))

    def label(self, layer, net, x0, y0, x1, y1):
        """Label of an inner net, so that the extracted netlist keeps the schematic's name."""
        centre = (um((x0 + x1) // 2), um((y0 + y1) // 2))
        self.cell.add(gdstk.Label(net, centre, layer=LAYER[layer][0], texttype=TEXT_TYPE))


def snap(value):
    return (value // 5) * 5


def spread(start, stop, size, pitch):
    """Lower edges of as many cuts of size at pitch as fit in [start, stop], centred."""
    count = (stop - start - size) // pitch + 1
    if count < 1:
        raise ValueError(f"no room for a {size} nm cut in {stop - start} nm")
    span = size + (count - 1) * pitch
    first = start + snap((stop - start - span) // 2)
    return [first + i * pitch for i in range(count)]


def contact_column(canvas, cx, y0, y1, with_li=True):
    """Contacts centred on x = cx between y0 and y1 (the diffusion or tap already there), li over them."""
    cuts = spread(y0 + DIFF_CONTACT_END, y1 - DIFF_CONTACT_END, CONTACT, CONTACT_PITCH)
    for cut in cuts:
        canvas.rect("licon", cx - 85, cut, cx + 85, cut + CONTACT)
    if with_li:
        canvas.rect("li", cx - 85, cuts[0] - LI_END, cx + 85, cuts[-1] + CONTACT + LI_END)
    return cuts


class Terminal:
    """A point where a net leaves a device upwards on met1: x of the strip and the bottom of its first mcon."""

    def __init__(self, net, x, y):
        self.net = net
        self.x = x
        self.y = y


class Strip:
    """One diffusion of vertical gates: columns[i] is the net of column i, lengths[j] the l of the gate between
    columns j and j + 1, and gate its net, or a list of one net a gate on at most two nets. A dummy at each end
    copies the l of its neighbour, has its gate contacted below and tied in li to its outer column, which carries
    the net of the column beside it, so every dummy is shorted. Gates on the first net are contacted above and
    joined in li, which runs right to a met1 stub; gates on the second net are contacted further below and joined
    in li to a second stub."""

    def __init__(self, polarity, lvt, w, lengths, columns, gate, dummies=1, upper=None):
        assert len(columns) == len(lengths) + 1
        self.polarity = polarity
        self.lvt = lvt
        self.w = w
        self.lengths = list(lengths)
        self.columns = list(columns)
        self.gate_nets = [gate] * len(self.lengths) if isinstance(gate, str) else list(gate)
        assert len(self.gate_nets) == len(self.lengths)
        self.nets_of_gates = sorted(dict.fromkeys(self.gate_nets), key=lambda net: net != upper)
        assert len(self.nets_of_gates) <= 2, self.nets_of_gates
        self.gate = self.nets_of_gates[0]
        self.dummies = dummies

    def lower(self):
        return self.nets_of_gates[1] if len(self.nets_of_gates) > 1 else None

    def gates(self):
        """(l, dummy, net) of every gate from the left."""
        ends = ([(self.lengths[0], True, None)] * self.dummies, [(self.lengths[-1], True, None)] * self.dummies)
        return ends[0] + [(l, False, net) for l, net in zip(self.lengths, self.gate_nets)] + ends[1]

    def nets(self):
        return [self.columns[0]] * self.dummies + self.columns + [self.columns[-1]] * self.dummies

    def diffusion_width(self):
        return SD * (len(self.gates()) + 1) + sum(l for l, _, _ in self.gates())

    def below(self):
        if self.lower():
            return POLY_FOOT
        return POLY_HEAD if self.dummies else POLY_END

    def size(self):
        """Width and height of the box, and the offset of the diffusion corner from the box corner."""
        stubs = STUB_PITCH if self.lower() else 0
        return (self.diffusion_width() + 300 + stubs + STRIP // 2 + LVT_ENCLOSURE,
                self.below() + self.w + POLY_HEAD, (LVT_ENCLOSURE, self.below()))

    def draw(self, canvas, x0, y0):
        """Draw with the diffusion's lower left corner at (x0, y0); returns the terminals and the box."""
        w = self.w
        gates = self.gates()
        nets = self.nets()
        right = x0 + self.diffusion_width()
        top = y0 + w
        canvas.rect("diff", x0, y0, right, top)

        # column centres and gate edges
        centres, edges = [], []
        x = x0
        for i, net in enumerate(nets):
            centres.append(x + SD // 2)
            if i < len(gates):
                edges.append((x + SD, x + SD + gates[i][0]))
                x += SD + gates[i][0]

        terminals = []
        for cx, net in zip(centres, nets):
            cuts = contact_column(canvas, cx, y0, top)
            mcuts = spread(cuts[0], cuts[-1] + CONTACT, CONTACT, MCON_PITCH)
            for cut in mcuts:
                canvas.rect("mcon", cx - 85, cut, cx + 85, cut + CONTACT)
            terminals.append(Terminal(net, cx, mcuts[0]))

        # gates
        gate_cuts_x = {net: [] for net in self.nets_of_gates}
        lower = self.lower()
        above = (top + GATE_CONTACT_UP, top + GATE_CONTACT_UP + CONTACT)
        beneath = (y0 - GATE_CONTACT_DOWN - CONTACT, y0 - GATE_CONTACT_DOWN)
        npc = []
        for j, ((gx0, gx1), (l, dummy, net)) in enumerate(zip(edges, gates)):
            if dummy:
                canvas.rect("poly", gx0, y0 - POLY_HEAD, gx1, top + POLY_END)
                head = (y0 - GATE_CONTACT_UP - CONTACT, y0 - GATE_CONTACT_UP)
            elif net == lower:
                canvas.rect("poly", gx0, y0 - POLY_FOOT, gx1, top + POLY_END)
                head = beneath
            else:
                canvas.rect("poly", gx0, y0 - POLY_END, gx1, top + POLY_HEAD)
                head = above
            cuts = spread(gx0 + 50, gx1 - 50, CONTACT, CONTACT_PITCH)
            for cut in cuts:
                canvas.rect("licon", cut, head[0], cut + CONTACT, head[1])
            npc.append((cuts[0] - NPC_ENCLOSURE, head[0] - NPC_ENCLOSURE, cuts[-1] + CONTACT + NPC_ENCLOSURE,
                        head[1] + NPC_ENCLOSURE))
            if dummy:
                # tie the dummy gate to its outer column in li
                outer = centres[j] if j < self.dummies else centres[j + 1]
                xa, xb = min(outer - 85, cuts[0] - LI_END), max(outer + 85, cuts[-1] + CONTACT + LI_END)
                canvas.rect("li", xa, head[0], xb, head[1])
                canvas.rect("li", outer - 85, head[0], outer + 85, y0 + w // 2)
            else:
                gate_cuts_x[net].append((cuts[0], cuts[-1] + CONTACT))

        # one npc over the heads on each side, since narrow gaps between npc are illegal
        for upper in (True, False):
            heads = [box for box in npc if (box[1] > y0) == upper]
            runs = []
            for box in sorted(heads):
                if runs and box[0] - runs[-1][2] < 270:
                    last = runs[-1]
                    runs[-1] = (last[0], min(last[1], box[1]), max(last[2], box[2]), max(last[3], box[3]))
                else:
                    runs.append(box)
            for run in runs:
                canvas.rect("npc", *run)

        # gate li to a stub right of the device, a second stub beyond it for the lower net
        stub = right + 300
        for net, head in ((self.gate, above), (lower, beneath)):
            if net is None:
                continue
            canvas.rect("li", gate_cuts_x[net][0][0] - LI_END, head[0], stub + 85, head[1])
            canvas.rect("mcon", stub - 85, head[0], stub + 85, head[1])
            terminals.append(Terminal(net, stub, head[0]))
            last_stub = stub
            stub += STUB_PITCH

        # implants and threshold
        implant = "nsdm" if self.polarity == "n" else "psdm"
        canvas.rect(implant, x0 - IMPLANT, y0 - IMPLANT, right + IMPLANT, top + IMPLANT)
        if self.lvt:
            canvas.rect("lvtn", x0 - LVT_ENCLOSURE, y0 - LVT_ENCLOSURE, right + LVT_ENCLOSURE,
                        top + LVT_ENCLOSURE)

        box = (x0 - LVT_ENCLOSURE, y0 - self.below(), last_stub + STRIP // 2, top + POLY_HEAD)
        return terminals, box


def alternate(drain, source, fingers):
    """Column nets of a plain fingered device, a source on the left."""
    return [source if i % 2 == 0 else drain for i in range(fingers + 1)]


STRIP_GAP = 400         # box to box inside a row; keeps lvtn and npc of neighbours apart


def row(canvas, x0, y0, strips):
    """Strips side by side from (x0, y0), the lower left corner of the row, with their diffusions on one line.
    Returns the terminals and the row's box."""
    below = max(strip.size()[2][1] for strip in strips)
    terminals = []
    x = x0
    top = y0
    for strip in strips:
        width, _, (ox, _) = strip.size()
        found, box = strip.draw(canvas, x + ox, y0 + below)
        terminals += found
        top = max(top, box[3])
        x = box[2] + STRIP_GAP
    return terminals, (x0, y0, x - STRIP_GAP, top)


def tap_ring(canvas, x0, y0, x1, y1, kind, metal=False):
    """A tap ring whose outer edge is the box; p taps for the p-well or substrate, n taps for the n-well."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1), (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        canvas.rect("tap", sx0, sy0, sx1, sy1)
        canvas.rect("li", sx0 + 60, sy0 + 60, sx1 - 60, sy1 - 60)
        if metal:
            canvas.rect("met1", sx0 + 15, sy0 + 15, sx1 - 15, sy1 - 15)
    inner = (x0 + TAP + IMPLANT, y0 + TAP + IMPLANT, x1 - TAP - IMPLANT, y1 - TAP - IMPLANT)
    outer = gdstk.rectangle((um(x0 - IMPLANT), um(y0 - IMPLANT)), (um(x1 + IMPLANT), um(y1 + IMPLANT)))
    hole = gdstk.rectangle((um(inner[0]), um(inner[1])), (um(inner[2]), um(inner[3])))
    canvas.polygons(implant, gdstk.boolean(outer, hole, "not"))

    # contacts along the sides, clear of the corners
    for horizontal in (True, False):
        if horizontal:
            cuts = spread(x0 + TAP + 120, x1 - TAP - 120, CONTACT, CONTACT_PITCH)
            for y in (y0 + 60, y1 - TAP + 60):
                for cut in cuts:
                    canvas.rect("licon", cut, y, cut + CONTACT, y + CONTACT)
            if metal:
                mcuts = spread(x0 + TAP + 120, x1 - TAP - 120, CONTACT, MCON_PITCH)
                for y in (y0 + 60, y1 - TAP + 60):
                    for cut in mcuts:
                        canvas.rect("mcon", cut, y, cut + CONTACT, y + CONTACT)
        else:
            cuts = spread(y0 + TAP + 120, y1 - TAP - 120, CONTACT, CONTACT_PITCH)
            for x in (x0 + 60, x1 - TAP + 60):
                for cut in cuts:
                    canvas.rect("licon", x, cut, x + CONTACT, cut + CONTACT)
            if metal:
                mcuts = spread(y0 + TAP + 120, y1 - TAP - 120, CONTACT, MCON_PITCH)
                for x in (x0 + 60, x1 - TAP + 60):
                    for cut in mcuts:
                        canvas.rect("mcon", x, cut, x + CONTACT, cut + CONTACT)


class Channel:
    """Horizontal met2 tracks, one a net, above a row of devices."""

    def __init__(self, nets, y0):
        self.nets = list(nets)
        self.y0 = y0
        self.y = {net: y0 + TRACK // 2 + i * TRACK_PITCH for i, net in enumerate(self.nets)}
        self.top = y0 + (len(self.nets) - 1) * TRACK_PITCH + TRACK


class Router:
    """Fixed wiring: each terminal rises on met1 to its net's track in the channel above its row, with a via1
    there; a net in more than one channel, or tied to a ring, gets a met3 spine right of the rows with a via2
    on each of its tracks."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.channels = []          # (channel, terminals)
        self.spines = {}
        self.ring_taps = {}         # net: y of a ring side where the spine lands

    def channel(self, terminals, y0, order=None):
        nets = []
        for terminal in terminals:
            if terminal.net not in nets:
                nets.append(terminal.net)
        if order:
            nets = [net for net in order if net in nets] + [net for net in nets if net not in order]
        channel = Channel(nets, y0)
        self.channels.append((channel, terminals))
        return channel

    def plan(self, spine_x0, ring_nets=()):
        """Give a met3 spine to every net in more than one channel or tied to a ring, just right of the net's
        last terminal and clear of the other spines; returns the right edge of the spines."""
        count = {}
        reach = {}
        for channel, terminals in self.channels:
            for net in channel.nets:
                count[net] = count.get(net, 0) + 1
            for terminal in terminals:
                reach[terminal.net] = max(reach.get(terminal.net, spine_x0), terminal.x + 600)
        spine_nets = [net for net in count if count[net] > 1 or net in ring_nets]
        spine_nets += [net for net in ring_nets if net not in spine_nets]
        placed = spine_x0
        for net in sorted(spine_nets, key=lambda net: (reach.get(net, spine_x0), net)):
            x = max(snap(reach.get(net, spine_x0)), placed)
            self.spines[net] = x + SPINE // 2
            placed = x + SPINE_PITCH
        return placed

    def draw(self, ports):
        canvas = self.canvas

        for channel, terminals in self.channels:
            for terminal in terminals:
                y = channel.y[terminal.net]
                canvas.rect("met1", terminal.x - STRIP // 2, terminal.y - 60, terminal.x + STRIP // 2,
                            y + VIA1 // 2 + VIA1_END)
                canvas.rect("via1", terminal.x - VIA1 // 2, y - VIA1 // 2, terminal.x + VIA1 // 2, y + VIA1 // 2)
            for net in channel.nets:
                xs = [t.x for t in terminals if t.net == net]
                x0, x1 = min(xs) - VIA1 // 2 - VIA1_END, max(xs) + VIA1 // 2 + VIA1_END
                if net in self.spines:
                    x1 = max(x1, self.spines[net] + SPINE // 2)
                y = channel.y[net]
                canvas.rect("met2", x0, y - TRACK // 2, x1, y + TRACK // 2)
                if net in self.spines:
                    xs = self.spines[net]
                    canvas.rect("via2", xs - VIA2 // 2, y - VIA2 // 2, xs + VIA2 // 2, y + VIA2 // 2)
                elif net in ports:
                    canvas.port("met2", net, x0, y - TRACK // 2, x1, y + TRACK // 2)
                else:
                    canvas.label("met2", net, x0, y - TRACK // 2, x1, y + TRACK // 2)

        for net, xs in self.spines.items():
            ys = [channel.y[net] for channel, _ in self.channels if net in channel.y]
            ys += self.ring_taps.get(net, [])
            y0, y1 = min(ys) - 200, max(ys) + 200
            canvas.rect("met3", xs - SPINE // 2, y0, xs + SPINE // 2, y1)
            for y in self.ring_taps.get(net, []):
                via_stack(canvas, xs, y)
            if net in ports:
                canvas.port("met3", net, xs - SPINE // 2, y0, xs + SPINE // 2, y1)
            else:
                canvas.label("met3", net, xs - SPINE // 2, y0, xs + SPINE // 2, y1)
        return self.spines


def via_stack(canvas, x, y):
    """Vias from met1 up to met3, both already drawn, at one point with a met2 pad between."""
    canvas.rect("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
    canvas.rect("met2", x - 200, y - 150, x + 200, y + 150)
    canvas.rect("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)


def island(canvas, x0, y0, strips, body):
    """Strips of nfets in their own p-well hole with a p-tap ring on the body; (x0, y0) is the hole's lower left
    corner. Columns on the body net are tied to the ring in li. Returns the terminals and the hole."""
    ring_x0, ring_y0 = x0 + PTAP_NWELL, y0 + PTAP_NWELL
    below = max(strip.size()[2][1] for strip in strips)
    dx, dy = ring_x0 + TAP + 300 - LVT_ENCLOSURE, ring_y0 + TAP + 300 - POLY_END
    terminals, box = row(canvas, dx, dy, strips)
    ring_x1 = box[2] + 300 + TAP
    ring_y1 = box[3] + 250 + TAP
    tap_ring(canvas, ring_x0, ring_y0, ring_x1, ring_y1, "p")
    diffusion = dy + below
    for terminal in terminals:
        if terminal.net == body and terminal.y < diffusion + max(strip.w for strip in strips):
            canvas.rect("li", terminal.x - 85, ring_y0 + 60, terminal.x + 85, diffusion + strips[0].w // 2)
    return terminals, (x0, y0, ring_x1 + PTAP_NWELL, ring_y1 + PTAP_NWELL)


# res_high_po_0p35 as the kit's cell draws it (nm)
RES_W = 350
RES_PITCH = 830          # leg to leg: poly resistor to its own unmarked head at 480 nm
RES_HEAD = 2080          # end of the body to the end of the poly: the 0.19 x 2 um contact slot and its 80 nm
RES_SLOT = (190, 2000)
RES_PSDM = 110
RES_NPC = 95
RES_RPM = (460, 200)
RES_BEND = 350           # length that Magic takes off for every bend
RES_MARGIN = 220         # beyond the rpm on both sides, so that with STRIP_GAP marker to marker is 840 nm


class Meander:
    """A res_high_po_0p35 bent into legs of equal height, both heads at the top, so both terminals rise to the
    channel above. Legs and bends are set so that Magic's length of the body is l; lower the leg count to make
    it taller."""

    def __init__(self, ends, l, legs):
        assert legs % 2 == 0 and legs >= 2, legs
        self.ends = ends
        self.l = l
        self.legs = legs
        bends = legs - 1
        # body along its centre: the two end legs run from the head to the middle of a bend, the inner ones from
        # bend to bend, and every bend is one pitch across
        straight = l + RES_BEND * bends - RES_PITCH * bends
        inner = legs - 2
        # 2 (h - RES_HEAD - RES_W / 2) + inner (h - RES_W) = straight
        height = (straight + 2 * RES_HEAD + RES_W + inner * RES_W) / legs
        self.height = snap(round(height))
        self.w = RES_W

    def size(self):
        width = (self.legs - 1) * RES_PITCH + RES_W
        side = RES_RPM[0] + RES_MARGIN
        return width + 2 * side, self.height + 2 * RES_RPM[1], (side, RES_RPM[1])

    def draw(self, canvas, x0, y0):
        top = y0 + self.height
        lefts = [x0 + i * RES_PITCH for i in range(self.legs)]
        right = lefts[-1] + RES_W
        for x in lefts:
            canvas.rect("poly", x, y0, x + RES_W, top)
        body = []
        for i in range(self.legs - 1):
            y = y0 if i % 2 == 0 else top - RES_W
            canvas.rect("poly", lefts[i], y, lefts[i + 1] + RES_W, y + RES_W)
            body.append((lefts[i], y, lefts[i + 1] + RES_W, y + RES_W))
        for i, x in enumerate(lefts):
            end = top - RES_HEAD if i in (0, self.legs - 1) else top
            body.append((x, y0, x + RES_W, end))
        for box in body:
            canvas.rect("polyres", *box)

        terminals = []
        for net, x in zip(self.ends, (lefts[0], lefts[-1])):
            cx = x + RES_W // 2
            slot = (top - 80 - RES_SLOT[1], top - 80)
            canvas.rect("licon", cx - RES_SLOT[0] // 2, slot[0], cx + RES_SLOT[0] // 2, slot[1])
            canvas.rect("li", x, slot[0] - 80, x + RES_W, top)
            cuts = spread(slot[0], slot[1], CONTACT, 360)
            for cut in cuts:
                canvas.rect("mcon", cx - 85, cut, cx + 85, cut + CONTACT)
            terminals.append(Terminal(net, cx, cuts[0]))

        canvas.rect("psdm", x0 - RES_PSDM, y0 - RES_PSDM, right + RES_PSDM, top + RES_PSDM)
        canvas.rect("npc", x0 - RES_NPC, y0 - RES_NPC, right + RES_NPC, top + RES_NPC)
        canvas.rect("rpm", x0 - RES_RPM[0], y0 - RES_RPM[1], right + RES_RPM[0], top + RES_RPM[1])
        side = RES_RPM[0] + RES_MARGIN
        return terminals, (x0 - side, y0 - RES_RPM[1], right + side, top + RES_RPM[1])
