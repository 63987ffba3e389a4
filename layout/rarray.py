import gdstk

from kit import (ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN, METAL2, METAL3, METAL3_PIN, NBULAY, NWELL,
                 PSD, THICKGATEOX, VIA1, VIA2, CONTACT, contact_boxes, grow, snap, write)

# cell device, replica cell and sink unit sizes (um), as in spice/rarray.spice
CELL_W = 3.8
CELL_L = 10.0
CELL_FINGERS = 13
HALF_W = 1.9
SINK_W = 40.0
SINK_L = 10.0
SINK_FINGERS = 4
DEGEN_W = 4.0
DEGEN_L = 10.0
DEGEN_FINGERS = 12
DEGEN_COLUMNS = 2

VIA = 0.19
END = 0.34
GAP = 0.38
TAP = 0.6
TAP_SPACE = 0.8
BAR = 0.36
BAR_SPACE = 0.18
PITCH_EXTRA = 2.6
STUB = 0.3
TRACK = 0.5
TRACK_PITCH = 1.2

# isolated p-well: margin of the well around its devices, then the n-well ring
WELL_MARGIN = 1.0
RING_WIDTH = 2.24
NBL_GROW = 1.9
NTAP_INNER = 0.62
NTAP_OUTER = 1.62
WELL_GAP = 3.0
ROW_GAP = 1.5


class Canvas:
    def __init__(self, cell):
        self.cell = cell
        self.origin = (0.0, 0.0)
        self.mirror = False

    def at(self, x, y, mirror=False):
        self.origin = (x, y)
        self.mirror = mirror

    def point(self, x, y):
        ox, oy = self.origin
        return (snap(ox - x if self.mirror else ox + x), snap(oy + y))

    def box(self, layer, x1, y1, x2, y2):
        (u1, v1), (u2, v2) = self.point(x1, y1), self.point(x2, y2)
        self.cell.add(gdstk.rectangle((min(u1, u2), min(v1, v2)), (max(u1, u2), max(v1, v2)),
                                      layer=layer[0], datatype=layer[1]))

    def ring(self, layer, outer, inner):
        for x1, y1, x2, y2 in ring_sides(outer, inner):
            self.box(layer, x1, y1, x2, y2)

    def contacts(self, x1, y1, x2, y2):
        for box in contact_boxes(x1, y1, x2, y2):
            self.box(CONT, *box)

    def via(self, layer, x, y):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def ring_sides(outer, inner):
    x1, y1, x2, y2 = outer
    u1, v1, u2, v2 = inner
    return [(x1, y1, x2, v1), (x1, v2, x2, y2), (x1, v1, u1, v2), (u2, v1, x2, v2)]


class Strip:
    """Geometry of a strip of series gates in local units; the strip's active starts at (0, 0)."""

    def __init__(self, width, length, gates, contacted):
        self.width = width
        self.gates = []
        self.rows = []
        y = END
        self.rows.append((0.07, 0.07 + CONTACT))
        for index in range(gates):
            self.gates.append((y, y + length))
            y += length
            if index < gates - 1:
                if contacted:
                    self.rows.append((y + 0.11, y + 0.11 + CONTACT))
                y += GAP
        self.rows.append((y + 0.11, y + 0.11 + CONTACT))
        self.top = y + END
        self.bar = (width + BAR_SPACE, width + BAR_SPACE + BAR)
        self.bar_contacts = (max(self.gates[0][0] + 0.1, self.top - 6.0), self.top - 1.5)

    def row_metal(self, index):
        y1, y2 = self.rows[index]
        return (y1 - 0.07, y2 + 0.07)

    @property
    def bar_centre(self):
        return (self.bar[0] + self.bar[1]) / 2

    @property
    def bar_via(self):
        return self.bar_contacts[1] - 0.25


def draw_strip(canvas, strip, x0, y0, tap=True):
    width = strip.width
    canvas.box(ACTIV, x0, y0, x0 + width, y0 + strip.top)
    for g1, g2 in strip.gates:
        canvas.box(GATPOLY, x0 - 0.18, y0 + g1, x0 + strip.bar[1], y0 + g2)
    canvas.box(GATPOLY, x0 + strip.bar[0], y0 + strip.gates[0][0], x0 + strip.bar[1], y0 + strip.gates[-1][1])
    for index, (r1, r2) in enumerate(strip.rows):
        canvas.contacts(x0, y0 + r1 - 0.07, x0 + width, y0 + r2 + 0.07)
        m1, m2 = strip.row_metal(index)
        canvas.box(METAL1, x0, y0 + m1, x0 + width, y0 + m2)
    b1, b2 = strip.bar_contacts
    canvas.contacts(x0 + strip.bar[0], y0 + b1, x0 + strip.bar[1], y0 + b2)
    canvas.box(METAL1, x0 + strip.bar[0], y0 + b1 - 0.05, x0 + strip.bar[1], y0 + b2 + 0.05)
    if tap:
        draw_tap(canvas, x0 - TAP_SPACE - TAP, y0, y0 + strip.top)


def draw_tap(canvas, x, y1, y2):
    canvas.box(ACTIV, x, y1, x + TAP, y2)
    canvas.box(PSD, x - 0.18, y1 - 0.18, x + TAP + 0.18, y2 + 0.18)
    canvas.contacts(x, y1, x + TAP, y2)
    canvas.box(METAL1, x, y1, x + TAP, y2)


def tie_dummy(canvas, strip, x0, y0):
    # every row of a dummy on one net, so it extracts as shorted fingers
    canvas.box(METAL1, x0 + 0.2, y0 + strip.row_metal(0)[0], x0 + 0.7, y0 + strip.row_metal(-1)[1])
    _, top = strip.row_metal(-1)
    canvas.box(METAL1, x0, y0 + strip.bar_contacts[0] - 0.05, x0 + strip.bar[1], y0 + top)
    bottom1, bottom2 = strip.row_metal(0)
    canvas.box(METAL1, x0 - TAP_SPACE - TAP, y0 + bottom1, x0 + 0.7, y0 + bottom2)


class Router:
    def __init__(self):
        self.stubs = []

    def stub(self, canvas, x, y, net, side, via=False):
        if via:
            canvas.via(VIA1, x, y)
        gx, gy = canvas.point(x, y)
        self.stubs.append((gx, gy, net, side))

    def draw(self, canvas, tracks, pins):
        canvas.at(0, 0)
        spans = {}
        wires = []
        for x, y, net, side in self.stubs:
            track = tracks[net]
            if side == "up":
                wire = (x - STUB / 2, y - VIA / 2 - 0.06, x + STUB / 2, track + TRACK / 2)
            else:
                wire = (x - STUB / 2, track - TRACK / 2, x + STUB / 2, y + VIA / 2 + 0.06)
            # a stub too close to one of its own net for a via of its own is merged into that stub
            near = [earlier for earlier, other in wires if other == net and abs(wire[0] - earlier[0]) < 0.6]
            if near:
                earlier = near[0]
                canvas.box(METAL2, min(wire[0], earlier[0]), max(wire[1], earlier[1]),
                           max(wire[2], earlier[2]), min(wire[3], earlier[3]))
            else:
                canvas.via(VIA2, x, track)
            wires.append((wire, net))
            canvas.box(METAL2, *wire)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        self.check(wires)
        for net, (low, high) in spans.items():
            y = tracks[net]
            canvas.box(METAL3, low - 0.5, y - TRACK / 2, high + 0.5, y + TRACK / 2)
            if net in pins:
                canvas.box(METAL3_PIN, low - 0.5, y - TRACK / 2, low + 1.5, y + TRACK / 2)
                canvas.cell.add(gdstk.Label(net, (snap(low + 0.5), snap(y)),
                                            layer=METAL3_PIN[0], texttype=METAL3_PIN[1]))

    @staticmethod
    def check(wires):
        # stubs of two nets must keep the metal 2 space
        ordered = sorted(wires, key=lambda wire: wire[0][0])
        for index, ((x1, y1, x2, y2), net) in enumerate(ordered):
            for (u1, v1, u2, v2), other in ordered[index + 1:]:
                if u1 > x2 + 0.3:
                    break
                if net != other and v1 < y2 + 0.3 and y1 < v2 + 0.3:
                    raise ValueError(f"stubs of {net} and {other} collide near x = {x1:.2f}")


class Well:
    """One isolated p-well: a row of strips, each with its body tap, on the well's own net."""

    def __init__(self, body, devices):
        self.body = body
        self.devices = devices
        self.strips = [Strip(width, CELL_L, CELL_FINGERS, name is None) for name, width, _, _ in devices]
        self.positions = []
        x = TAP + TAP_SPACE
        for strip in self.strips:
            self.positions.append(x)
            x += strip.width + PITCH_EXTRA
        self.content = (0.0, 0.0, self.positions[-1] + self.strips[-1].bar[1], max(s.top for s in self.strips))
        self.hole = grow(self.content, WELL_MARGIN)
        self.outer = grow(self.hole, RING_WIDTH)

    @property
    def outer_width(self):
        return self.outer[2] - self.outer[0]

    def draw(self, canvas, router, left, bottom, mirror=False, source_side=None):
        shift = -self.outer[0]
        ox = left + shift if not mirror else left + self.outer_width - shift
        canvas.at(ox, bottom - self.outer[1], mirror)

        # devices, source on the bottom row, drain on the top row
        for (name, width, drain, gate), strip, x0 in zip(self.devices, self.strips, self.positions):
            draw_strip(canvas, strip, x0, 0)
            s1, s2 = strip.row_metal(0)
            canvas.box(METAL1, x0 - TAP_SPACE - TAP, s1, x0 + width, s2)
            if name is None:
                tie_dummy(canvas, strip, x0, 0)
                continue
            d1, _ = strip.row_metal(-1)
            top = strip.top
            if gate == drain:
                canvas.box(METAL1, x0, d1, x0 + strip.bar[1], top + 0.7)
                canvas.box(METAL1, x0 + strip.bar[0], strip.bar_contacts[0] - 0.05, x0 + strip.bar[1], top + 0.7)
            else:
                canvas.box(METAL1, x0, d1, x0 + width, top + 0.7)
                canvas.via(VIA1, x0 + strip.bar_centre, strip.bar_via)
                router.stub(canvas, x0 + strip.bar_centre, strip.bar_via, gate, "up")
            canvas.via(VIA1, x0 + 0.7, top + 0.45)
            router.stub(canvas, x0 + 0.7, top + 0.45, drain, "up")

        # taps and sources joined by a bus under the strips
        x1, _, x2, _ = self.content
        canvas.box(METAL1, x1, -1.0, x2, -0.4)
        for strip, x0 in zip(self.strips, self.positions):
            canvas.box(METAL1, x0 - TAP_SPACE - TAP, -1.0, x0 - TAP_SPACE, strip.top)
        self.bus = (canvas.point(x1, -1.0), canvas.point(x2, -0.4))
        if source_side:
            router.stub(canvas, self.positions[1] - TAP_SPACE - TAP / 2, -0.7, self.body, source_side, via=True)

        # n-well ring on nbulay, its tap at vdd
        canvas.ring(NWELL, self.outer, self.hole)
        canvas.box(NBULAY, *grow(self.hole, NBL_GROW))
        outer_tap = grow(self.hole, NTAP_OUTER)
        inner_tap = grow(self.hole, NTAP_INNER)
        canvas.ring(ACTIV, outer_tap, inner_tap)
        canvas.ring(METAL1, outer_tap, inner_tap)
        for side in ring_sides(outer_tap, inner_tap):
            sx1, sy1, sx2, sy2 = side
            if (sx2 - sx1) < (sy2 - sy1):
                sy1, sy2 = sy1 + 0.3, sy2 - 0.3
            canvas.contacts(sx1, sy1, sx2, sy2)
        ring_y = (outer_tap[1] + inner_tap[1]) / 2
        ring_x = (outer_tap[0] + inner_tap[0]) / 2
        canvas.via(VIA1, ring_x, ring_y)
        router.stub(canvas, ring_x, ring_y, "VDD", "down")


class Sink:
    """A sink unit: two series devices in one strip over the folded degeneration, with a substrate tap at its side."""

    def __init__(self):
        # the row between the two devices is m1, and so is every second row from it
        self.main = Strip(SINK_W / SINK_FINGERS, SINK_L, 2 * SINK_FINGERS, True)
        self.nodes = []
        for row in range(len(self.main.rows)):
            if (row - SINK_FINGERS) % 2 == 0:
                self.nodes.append("m1")
            else:
                self.nodes.append("n1" if row < SINK_FINGERS else "d")
        self.columns = max(count for count in range(1, DEGEN_COLUMNS + 1) if DEGEN_FINGERS % count == 0)
        fingers = DEGEN_FINGERS // self.columns
        self.degen = Strip(DEGEN_W, DEGEN_L, fingers, False)
        self.dummy_degen = Strip(DEGEN_W, DEGEN_L, fingers, True)
        self.x0 = TAP + TAP_SPACE
        self.column_pitch = DEGEN_W + BAR_SPACE + BAR + 0.4
        self.main_y = self.degen.top + 1.2
        self.top = self.main_y + self.main.top
        degen_right = (self.columns - 1) * self.column_pitch + self.degen.bar[1]
        self.width = self.x0 + max(self.main.bar[1], degen_right)
        self.pitch = self.width + PITCH_EXTRA - BAR - BAR_SPACE - TAP - TAP_SPACE

    def row_centre(self, index):
        return self.main_y + sum(self.main.row_metal(index)) / 2

    def draw(self, canvas, router, centre, bottom, drain, mirror=False):
        ox = centre - self.width / 2 if not mirror else centre + self.width / 2
        canvas.at(ox, bottom, mirror)
        x0 = self.x0
        main, degen = self.main, self.degen if drain else self.dummy_degen
        columns = [x0 + index * self.column_pitch for index in range(self.columns)]
        for x in columns:
            draw_strip(canvas, degen, x, 0, tap=False)
        draw_strip(canvas, main, x0, self.main_y, tap=False)
        draw_tap(canvas, x0 - TAP_SPACE - TAP, 0, self.top)
        canvas.box(METAL1, x0 - TAP_SPACE - TAP, -1.0, x0 - TAP_SPACE, self.top)
        if drain is None:
            for x in columns:
                tie_dummy(canvas, degen, x, 0)
            tie_dummy(canvas, main, x0, self.main_y)
            return

        # degeneration from the rightmost column, down and up in turn, to vss at the tap
        for index in range(self.columns - 1):
            row = 0 if index % 2 == 0 else -1
            right, left = columns[-1 - index], columns[-2 - index]
            r1, r2 = degen.row_metal(row)
            canvas.box(METAL1, left, r1, right + degen.width, r2)
        r1, r2 = degen.row_metal(-1 if self.columns % 2 == 0 else 0)
        canvas.box(METAL1, x0 - TAP_SPACE - TAP, r1, x0 + degen.width, r2)

        # n1 rows down to the top of the degeneration
        link = x0 + main.width - 0.9
        t1, t2 = degen.row_metal(-1)
        canvas.box(METAL1, columns[-1], t1, max(link + 0.2, columns[-1] + degen.width), t2)
        canvas.via(VIA1, link, (t1 + t2) / 2)
        lower = [self.row_centre(index) for index, node in enumerate(self.nodes) if node == "n1"]
        canvas.box(METAL2, link - STUB / 2, (t1 + t2) / 2 - 0.15, link + STUB / 2, lower[-1] + 0.15)
        for y in lower:
            canvas.via(VIA1, link, y)

        # middle node between the two devices
        middle = [self.row_centre(index) for index, node in enumerate(self.nodes) if node == "m1"]
        shared = link - 1.1
        for y in middle:
            canvas.via(VIA1, shared, y)
        canvas.box(METAL2, shared - STUB / 2, middle[0] - 0.15, shared + STUB / 2, middle[-1] + 0.15)

        # drain rows to the summing node
        drains = [self.row_centre(index) for index, node in enumerate(self.nodes) if node == "d"]
        for y in drains:
            canvas.via(VIA1, x0 + 0.7, y)
        canvas.box(METAL2, x0 + 0.7 - STUB / 2, drains[0] - 0.15, x0 + 0.7 + STUB / 2, drains[-1] + 0.15)
        router.stub(canvas, x0 + 0.7, drains[-1], drain, "up")

        # gates
        gate_y = self.main_y + main.bar_via
        canvas.via(VIA1, x0 + main.bar_centre, gate_y)
        router.stub(canvas, x0 + main.bar_centre, gate_y, "NSG", "up")
        for x in columns:
            canvas.via(VIA1, x + degen.bar_centre, degen.bar_via)
        canvas.box(METAL2, columns[0] + degen.bar_centre - STUB / 2, degen.bar_via - 0.15,
                   columns[-1] + degen.bar_centre + STUB / 2, degen.bar_via + 0.15)
        router.stub(canvas, x0 + degen.bar_centre, degen.bar_via, "VDD", "up")


def cell_pairs(side):
    other = {"P": "N", "N": "P"}[side]
    inputs = {"P": "INP", "N": "INN"}[side]
    damping = "V1" + other
    feedback = "OUT" + other
    devices = [(None, CELL_W, None, None)]
    for name, drain in (("r1", inputs), ("rq", damping), ("r3", feedback)):
        devices.append((f"x{name}{side.lower()}d", CELL_W, drain, drain))
        devices.append((f"x{name}{side.lower()}t", CELL_W, drain, "VG"))
    devices.append((None, CELL_W, None, None))
    return devices


def second_pair(side):
    drain = "V1" + side
    return [(None, CELL_W, None, None),
            (f"xr2{side.lower()}d", CELL_W, drain, drain),
            (f"xr2{side.lower()}t", CELL_W, drain, "VG"),
            (None, CELL_W, None, None)]


def stack_top():
    return [(None, CELL_W, None, None),
            ("xst1", CELL_W, "VG", "VG"),
            ("xst2", CELL_W, "VG", "VG"),
            (None, CELL_W, None, None)]


def stack_bottom():
    # replica cell in the middle of the lower stack
    lower = [(f"xsb{index}", CELL_W, "VCM", "VCM") for index in range(1, 7)]
    return ([(None, CELL_W, None, None)] + lower[:3]
            + [("xrcd", HALF_W, "RT", "RT"), ("xrct", HALF_W, "RT", "VG")]
            + lower[3:] + [(None, CELL_W, None, None)])


# sink order from the left end to the middle, mirrored to the right so every node is centred
SINK_ORDER = ["S1P", "S1N", "S2P", "S2N", "S1P", "S1N", "S1P", "S1N"]
TOP_TRACKS = ["VG", "INP", "INN", "V1P", "V1N", "OUTP", "OUTN", "VCM", "RT"]
MIDDLE_TRACKS = ["VDD", "S1P", "S1N", "S2P", "S2N", "NSG"]


def build():
    library = gdstk.Library("rarray", unit=1e-6, precision=1e-9)
    cell = library.new_cell("rarray")
    canvas = Canvas(cell)
    router = Router()

    # wells, P halves mirrored into N halves about x = 0
    first = {side: Well("S1" + side, cell_pairs(side)) for side in "PN"}
    second = {side: Well("S2" + side, second_pair(side)) for side in "PN"}
    upper = Well("VCM", stack_top())
    lower = Well("VSREF", stack_bottom())
    middle = upper.outer_width + WELL_GAP + lower.outer_width
    height = max(w.outer[3] - w.outer[1] for w in (first["P"], second["P"], upper, lower))
    row_bottom = 0.0

    left = -middle / 2
    upper.draw(canvas, router, left, row_bottom, source_side="up")
    lower.draw(canvas, router, left + upper.outer_width + WELL_GAP, row_bottom)
    vsref_bus = lower.bus

    edge = -middle / 2 - WELL_GAP - first["P"].outer_width
    first["P"].draw(canvas, router, edge, row_bottom, source_side="down")
    edge -= WELL_GAP + second["P"].outer_width
    second["P"].draw(canvas, router, edge, row_bottom, source_side="down")
    core_left = edge
    edge = middle / 2 + WELL_GAP
    first["N"].draw(canvas, router, edge, row_bottom, mirror=True, source_side="down")
    edge += first["N"].outer_width + WELL_GAP
    second["N"].draw(canvas, router, edge, row_bottom, mirror=True, source_side="down")
    core_right = edge + second["N"].outer_width

    # channel tracks under the wells, then the sinks
    tracks = {}
    y = row_bottom - ROW_GAP
    for net in MIDDLE_TRACKS:
        tracks[net] = y
        y -= TRACK_PITCH
    sink = Sink()
    sink_top = y + TRACK_PITCH - ROW_GAP
    sink_bottom = sink_top - sink.top - 1.0
    order = [None] + SINK_ORDER
    for index, drain in enumerate(order):
        offset = (len(order) - index) * sink.pitch
        sink.draw(canvas, router, -offset, sink_bottom, drain)
        sink.draw(canvas, router, offset, sink_bottom, drain, mirror=True)
    sink.draw(canvas, router, 0.0, sink_bottom, "NSG")
    sink_span = (len(order) + 0.5) * sink.pitch
    canvas.at(0, 0)
    canvas.box(METAL1, -sink_span, sink_bottom - 1.0, sink_span, sink_bottom - 0.4)

    # tracks over the wells
    y = row_bottom + height + ROW_GAP
    for net in TOP_TRACKS:
        tracks[net] = y
        y += TRACK_PITCH
    pins = set(TOP_TRACKS) | set(MIDDLE_TRACKS)
    router.draw(canvas, tracks, pins)

    # bus pins
    (x1, y1), (x2, y2) = vsref_bus
    canvas.at(0, 0)
    canvas.box(METAL1_PIN, x1, y1, x1 + 2.0, y2)
    cell.add(gdstk.Label("VSREF", (snap(x1 + 1.0), snap((y1 + y2) / 2)), layer=METAL1_PIN[0], texttype=METAL1_PIN[1]))
    canvas.box(METAL1_PIN, -sink_span, sink_bottom - 1.0, -sink_span + 2.0, sink_bottom - 0.4)
    cell.add(gdstk.Label("VSS", (snap(-sink_span + 1.0), snap(sink_bottom - 0.7)),
                         layer=METAL1_PIN[0], texttype=METAL1_PIN[1]))

    # thick gate oxide over everything
    x1 = min(core_left, -sink_span) - 1.0
    x2 = max(core_right, sink_span) + 1.0
    canvas.box(THICKGATEOX, x1, sink_bottom - 2.0, x2, row_bottom + height + 1.0)
    return library


if __name__ == "__main__":
    write(build(), "build/layout/rarray.gds")
