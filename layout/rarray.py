import math
import pathlib
import sys

import gdstk

from kit import (ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN, METAL2, METAL3, METAL3_PIN, NBULAY, NWELL,
                 PSD, THICKGATEOX, VIA1, VIA2, CONTACT, contact_boxes, grow, snap, write)

# strip and sink unit sizes (um), as in spice/rarray.spice
# a cell or stack device is two strips in parallel, a replica cell device one strip
STRIP_W = 1.9
CELL_L = 10.0
CELL_FINGERS = 13
SINK_W = 40.0
SINK_L = 10.0
SINK_FINGERS = 4
DEGEN_W = 4.0
DEGEN_L = 10.0
DEGEN_FINGERS = 12
DEGEN_COLUMNS = 3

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

# substrate tie ring around the core, and its bar between the well row and the channel
TIE_GAP = 1.5
TIE_WIDTH = 1.2
TIE_BELOW = 1.0
STRAP_PITCH = 0.9

# the lower sink row's drain line runs up through a column that the unit above leaves free
SINK_ROW_GAP = 2.0
LOWER_DRAIN = 5.0

# summing-node pins sit on the centre line; typical metal 3 sheet resistance (ohm) for the printed figures
PIN_X = 0.0
METAL3_SHEET = 0.088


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
    """Vertical Metal2 stubs from the devices to horizontal Metal3 tracks."""

    def __init__(self, tracks):
        self.tracks = tracks
        self.stubs = []
        self.vias = []

    def stub(self, canvas, x, y, net, track=None, via=False, source=False):
        if via:
            canvas.via(VIA1, x, y)
        gx, gy = canvas.point(x, y)
        self.stubs.append((gx, gy, net, self.tracks[net] if track is None else track, source))

    def draw(self, canvas, pins):
        canvas.at(0, 0)
        spans = {}
        wires = []
        for x, y, net, track, source in self.stubs:
            if track > y:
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
                self.vias.append((net, track, x, source))
            wires.append((wire, net))
            canvas.box(METAL2, *wire)
            low, high = spans.get((net, track), (x, x))
            spans[(net, track)] = (min(low, x), max(high, x))
        self.check(wires)
        for (net, y), (low, high) in spans.items():
            canvas.box(METAL3, min(low, PIN_X) - 0.5, y - TRACK / 2, max(high, PIN_X) + 0.5, y + TRACK / 2)
            if pins.get(net) == y:
                canvas.box(METAL3_PIN, PIN_X - 1.0, y - TRACK / 2, PIN_X + 1.0, y + TRACK / 2)
                canvas.cell.add(gdstk.Label(net, (snap(PIN_X), snap(y)),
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

    def track_resistance(self, net):
        """Mean Metal3 resistance from the pin to the vias of the net's well sources (ohm)."""
        distances = [abs(x - PIN_X) for other, _, x, source in self.vias if other == net and source]
        return METAL3_SHEET * sum(distances) / len(distances) / TRACK


class Well:
    """One isolated p-well: a row of strips, each with its body tap, on the well's own net."""

    def __init__(self, body, left, right=None):
        # left holds device names from the left end, None for a dummy; right, for a well split by the
        # centre line, holds the partners of left's strips, drawn mirrored about that line
        self.body = body
        self.device = Strip(STRIP_W, CELL_L, CELL_FINGERS, False)
        self.dummy = Strip(STRIP_W, CELL_L, CELL_FINGERS, True)
        self.slots = []
        self.taps = []
        x = TAP + TAP_SPACE
        for name in left:
            self.slots.append((name, x, False))
            x += STRIP_W + PITCH_EXTRA
        end = self.slots[-1][1] + self.device.bar[1]
        if right:
            # one tap on the centre line serves both halves
            tap = end + PITCH_EXTRA - BAR - BAR_SPACE - TAP - TAP_SPACE
            self.taps.append(tap)
            centre = tap + TAP / 2
            for name, (_, x0, _) in zip(right, list(self.slots)):
                self.slots.append((name, 2 * centre - x0, True))
            end = 2 * centre
        self.content = (0.0, 0.0, end, self.device.top)
        self.hole = grow(self.content, WELL_MARGIN)
        self.outer = grow(self.hole, RING_WIDTH)
        self.buried = grow(self.hole, NBL_GROW)
        self.source_x = self.slots[len(left) // 2][1] - TAP_SPACE - TAP / 2

    @property
    def outer_width(self):
        return self.outer[2] - self.outer[0]

    @property
    def outer_height(self):
        return self.outer[3] - self.outer[1]

    def draw(self, canvas, router, left, bottom, mirror=False, source=False):
        shift = -self.outer[0]
        ox = left + shift if not mirror else left + self.outer_width - shift
        oy = bottom - self.outer[1]
        strips = []
        for name, x0, flipped in self.slots:
            canvas.at(ox - x0 if mirror else ox + x0, oy, mirror != flipped)
            self.draw_device(canvas, router, name)
            if name is not None:
                (u1, v1), (u2, v2) = canvas.point(0, 0), canvas.point(STRIP_W, self.device.top)
                strips.append((name, (u1 + u2) / 2, (v1 + v2) / 2))
        canvas.at(ox, oy, mirror)

        # taps and sources joined by a bus under the strips
        x1, _, x2, top = self.content
        canvas.box(METAL1, x1, -1.0, x2, -0.4)
        for x in self.taps:
            draw_tap(canvas, x, 0, top)
            canvas.box(METAL1, x, -1.0, x + TAP, top)
        self.bus = (canvas.point(x1, -1.0), canvas.point(x2, -0.4))
        if source:
            router.stub(canvas, self.source_x, -0.7, self.body, via=True, source=True)

        # n-well ring on nbulay, its tap at vdd
        canvas.ring(NWELL, self.outer, self.hole)
        canvas.box(NBULAY, *self.buried)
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
        router.stub(canvas, ring_x, ring_y, "VDD")
        (u1, v1), (u2, v2) = canvas.point(*self.buried[:2]), canvas.point(*self.buried[2:])
        return strips, (min(u1, u2), min(v1, v2), max(u1, u2), max(v1, v2))

    def draw_device(self, canvas, router, name):
        strip = self.dummy if name is None else self.device
        draw_strip(canvas, strip, 0, 0)
        s1, s2 = strip.row_metal(0)
        canvas.box(METAL1, -TAP_SPACE - TAP, s1, STRIP_W, s2)
        canvas.box(METAL1, -TAP_SPACE - TAP, -1.0, -TAP_SPACE, strip.top)
        if name is None:
            tie_dummy(canvas, strip, 0, 0)
            return

        # source on the bottom row, drain on the top row
        drain, gate = DEVICES[name]
        d1, _ = strip.row_metal(-1)
        top = strip.top
        if gate == drain:
            canvas.box(METAL1, 0, d1, strip.bar[1], top + 0.7)
            canvas.box(METAL1, strip.bar[0], strip.bar_contacts[0] - 0.05, strip.bar[1], top + 0.7)
        else:
            canvas.box(METAL1, 0, d1, STRIP_W, top + 0.7)
            canvas.via(VIA1, strip.bar_centre, strip.bar_via)
            router.stub(canvas, strip.bar_centre, strip.bar_via, gate)
        canvas.via(VIA1, 0.7, top + 0.45)
        router.stub(canvas, 0.7, top + 0.45, drain)


class Sink:
    """A sink unit: the degeneration's columns, a tap, then the lower and the upper sink device side by side."""

    def __init__(self):
        self.main = Strip(SINK_W / SINK_FINGERS, SINK_L, SINK_FINGERS, True)
        self.degen = Strip(DEGEN_W, DEGEN_L, DEGEN_FINGERS // DEGEN_COLUMNS, False)
        self.dummy_degen = Strip(DEGEN_W, DEGEN_L, DEGEN_FINGERS // DEGEN_COLUMNS, True)
        self.column_pitch = DEGEN_W + BAR_SPACE + BAR + 0.4
        self.columns = [TAP + TAP_SPACE + index * self.column_pitch for index in range(DEGEN_COLUMNS)]
        self.tap = self.columns[-1] + self.degen.bar[1] + PITCH_EXTRA - BAR - BAR_SPACE - TAP - TAP_SPACE
        self.lower_x = self.tap + TAP + TAP_SPACE
        self.upper_x = self.lower_x + self.main.bar[1] + 0.4
        self.width = self.upper_x + self.main.bar[1]
        self.pitch = self.width + PITCH_EXTRA - BAR - BAR_SPACE - TAP - TAP_SPACE
        self.top = max(self.main.top, self.degen.top)

    def draw(self, canvas, router, centre, bottom, drain, above=None):
        # above is the bottom of the unit over this one in the upper row, whose gate and vdd lines this joins
        canvas.at(centre - self.width / 2, bottom)
        main, columns = self.main, self.columns
        degen = self.degen if drain else self.dummy_degen
        for x in columns:
            draw_strip(canvas, degen, x, 0, tap=False)
        for x in (self.lower_x, self.upper_x):
            draw_strip(canvas, main, x, 0, tap=False)
        for x in (0.0, self.tap):
            draw_tap(canvas, x, 0, self.top)
            canvas.box(METAL1, x, -1.0, x + TAP, self.top)
        if drain is None:
            for x in columns:
                tie_dummy(canvas, degen, x, 0)
            for x in (self.lower_x, self.upper_x):
                tie_dummy(canvas, main, x, 0)
            return

        # degeneration from the column next to the inner tap, down and up in turn, to vss at the outer tap
        for index in range(len(columns) - 1):
            row = 0 if index % 2 == 0 else -1
            right, left = columns[-1 - index], columns[-2 - index]
            r1, r2 = degen.row_metal(row)
            canvas.box(METAL1, left, r1, right + degen.width, r2)
        r1, r2 = degen.row_metal(-1 if len(columns) % 2 == 0 else 0)
        canvas.box(METAL1, 0.0, r1, columns[0] + degen.width, r2)

        # the lower device's source rows, n1, across the inner tap to the degeneration's top
        rows = [sum(main.row_metal(index)) / 2 for index in range(len(main.rows))]
        link = self.lower_x + 0.7
        start = columns[-1] + 0.7
        end = sum(degen.row_metal(-1)) / 2
        for y in rows[0::2]:
            canvas.via(VIA1, link, y)
        canvas.via(VIA1, start, end)
        canvas.box(METAL2, link - STUB / 2, min(rows[0], end) - 0.15, link + STUB / 2, max(rows[-1], end) + 0.15)
        canvas.box(METAL2, start - STUB / 2, end - 0.15, link + STUB / 2, end + 0.15)

        # m1, the rows between the two devices, bridged in metal 1 and joined in metal 2
        shared = self.lower_x + main.width - 0.7
        middle = rows[1::2]
        for index in range(1, len(main.rows), 2):
            r1, r2 = main.row_metal(index)
            canvas.box(METAL1, self.lower_x, r1, self.upper_x + main.width, r2)
            canvas.via(VIA1, shared, rows[index])
        canvas.box(METAL2, shared - STUB / 2, middle[0] - 0.15, shared + STUB / 2, middle[-1] + 0.15)

        # drain rows to the summing node
        line = self.upper_x + (0.7 if above is None else LOWER_DRAIN)
        drains = rows[0::2]
        for y in drains:
            canvas.via(VIA1, line, y)
        canvas.box(METAL2, line - STUB / 2, drains[0] - 0.15, line + STUB / 2, drains[-1] + 0.15)
        router.stub(canvas, line, drains[-1], drain)

        # gate bars tied in metal 1, the devices' across the upper strip and the degeneration's across its columns
        for strip, first, last in ((main, self.lower_x, self.upper_x), (degen, columns[0], columns[-1])):
            middle = sum(strip.bar_contacts) / 2
            canvas.box(METAL1, first + strip.bar[0], middle - 0.5, last + strip.bar[1], middle + 0.5)
        gate = (self.upper_x + main.bar_centre, main.bar_via)
        supply = (columns[0] + degen.bar_centre, degen.bar_via)
        for (x, y), net in ((gate, "NSG"), (supply, "VDD")):
            canvas.via(VIA1, x, y)
            if above is None:
                router.stub(canvas, x, y, net)
            else:
                canvas.box(METAL2, x - STUB / 2, y - 0.15, x + STUB / 2, above - bottom + y + 0.15)


def first_cells(side):
    other = {"P": "N", "N": "P"}[side]
    devices = {}
    for name, drain in (("r1", "IN" + side), ("rq", "V1" + other), ("r3", "OUT" + other)):
        devices[f"x{name}{side.lower()}d"] = (drain, drain)
        devices[f"x{name}{side.lower()}t"] = (drain, "VG")
    return devices


def second_cells(side):
    drain = "V1" + side
    return {f"xr2{side.lower()}d": (drain, drain), f"xr2{side.lower()}t": (drain, "VG")}


def replica():
    devices = {"xst1": ("VG", "VG"), "xst2": ("VG", "VG")}
    devices.update({f"xsb{index}": ("VCM", "VCM") for index in range(1, 7)})
    devices.update({"xrcd": ("RT", "RT"), "xrct": ("RT", "VG")})
    return devices


# drain and gate of every drawn device; the source is the body of its well
DEVICES = {**first_cells("P"), **first_cells("N"), **second_cells("P"), **second_cells("N"), **replica()}

# wells of the left side from the centre outwards, each with its strips from the centre outwards;
# the right side is the mirror image, so every device has one strip on each side of the centre line
SIDE_WELLS = [
    ("VCM", ["xst1", "xst2"]),
    ("S1P", ["xr1pd", "xr1pt", "xrqpd"]),
    ("S1N", ["xr1nd", "xr1nt", "xrqnd"]),
    ("S1N", ["xrqnt", "xr3nd", "xr3nt"]),
    ("S1P", ["xrqpt", "xr3pd", "xr3pt"]),
    ("S2P", ["xr2pd"]),
    ("S2N", ["xr2nd"]),
    ("S2N", ["xr2nt"]),
    ("S2P", ["xr2pt"]),
]

# the vsref well straddles the centre line, the replica cell's two strips on either side of it
CENTRE_STACK = [f"xsb{index}" for index in range(1, 7)]
CENTRE_WELL = ("VSREF", ["xrcd"] + CENTRE_STACK, ["xrct"] + CENTRE_STACK)

# sink slots from -5 to +5 unit pitches, upper row first; the master is the upper row's middle unit
SINK_ROWS = [
    [None, "S2N", "S1P", "S1N", "S1N", "NSG", "S1P", "S1P", "S1N", "S2P", None],
    [None, "S2P", "S1P", "S1N", "S1N", None, "S1P", "S1P", "S1N", "S2N", None],
]

# metal 3 tracks, over the wells from the wells up and in the channel from the wells down
TOP_TRACKS = ["VSS", "INP", "INN", "VSS", "V1P", "V1N", "VSS", "OUTP", "OUTN", "VSS", "VG", "VCM", "RT"]
CHANNEL_TRACKS = ["VDD", "VSS", "S1P", "S1N", "VSS", "S2P", "S2N", "VSS", "NSG"]
SUMMING = ["S1P", "S1N", "S2P", "S2N"]


def outwards(names):
    # a side well's strips from its left end, with a dummy at each end
    return [None] + list(reversed(names)) + [None]


def build():
    library = gdstk.Library("rarray", unit=1e-6, precision=1e-9)
    cell = library.new_cell("rarray")
    canvas = Canvas(cell)

    body, inner_left, inner_right = CENTRE_WELL
    centre = Well(body, outwards(inner_left)[:-1], outwards(inner_right)[:-1])
    sides = [Well(net, outwards(names)) for net, names in SIDE_WELLS]
    height = centre.outer_height
    sink = Sink()

    # track heights, the tie ring's top side and cross bar, then the two sink rows
    tie_top = height + TIE_GAP
    top_tracks = [(net, tie_top + TIE_WIDTH + ROW_GAP + index * TRACK_PITCH) for index, net in enumerate(TOP_TRACKS)]
    bar_top = -TIE_GAP
    channel = [(net, bar_top - TIE_WIDTH - ROW_GAP - index * TRACK_PITCH) for index, net in enumerate(CHANNEL_TRACKS)]
    tracks = {net: y for net, y in top_tracks + channel if net != "VSS"}
    router = Router(tracks)
    upper = channel[-1][1] - ROW_GAP - sink.top - 1.0
    lower = upper - SINK_ROW_GAP - sink.top
    sink_bottoms = [upper, lower]

    # wells, the left side mirrored into the right about x = 0
    wells = []
    strips = []
    found, box = centre.draw(canvas, router, -centre.outer_width / 2, 0.0)
    wells.append((centre.body, box))
    strips += found
    edge = -centre.outer_width / 2
    for well in sides:
        edge -= WELL_GAP + well.outer_width
        for left, mirror in ((edge, False), (-edge - well.outer_width, True)):
            found, box = well.draw(canvas, router, left, 0.0, mirror, source=True)
            wells.append((well.body, box))
            strips += found
    wells.sort(key=lambda well: well[1][0])
    row_left, row_right = edge, -edge

    # sink rows
    moments = {}
    for row, (names, bottom) in enumerate(zip(SINK_ROWS, sink_bottoms)):
        for index, drain in enumerate(names):
            slot = index - len(names) // 2
            above = sink_bottoms[0] if row else None
            sink.draw(canvas, router, slot * sink.pitch, bottom, drain, above)
            if drain is not None:
                moments.setdefault(drain, []).append((slot * sink.pitch, bottom - upper))
        # a closing tap, so the last unit's far strip has a tie beside it
        canvas.at(slot * sink.pitch + sink.width / 2 + sink.pitch - sink.width, bottom)
        draw_tap(canvas, 0.0, 0.0, sink.top)
        canvas.box(METAL1, 0.0, -1.0, TAP, sink.top)

    # substrate tie ring around the core at vss, with a bar between the well row and the channel
    outer = (row_left - TIE_GAP - TIE_WIDTH, lower - 1.0 - TIE_BELOW - TIE_WIDTH,
             row_right + TIE_GAP + TIE_WIDTH, tie_top + TIE_WIDTH)
    inner = grow(outer, -TIE_WIDTH)
    bar = (inner[0], bar_top - TIE_WIDTH, inner[2], bar_top)
    canvas.at(0, 0)
    for x1, y1, x2, y2 in ring_sides(outer, inner) + [bar]:
        canvas.box(ACTIV, x1, y1, x2, y2)
        canvas.box(METAL1, x1, y1, x2, y2)
        if (x2 - x1) < (y2 - y1):
            y1, y2 = y1 + 0.3, y2 - 0.3
        elif y1 > outer[1] and y2 < outer[3]:
            x1, x2 = x1 + 0.3, x2 - 0.3
        canvas.contacts(x1, y1, x2, y2)
    canvas.ring(PSD, grow(outer, 0.18), grow(inner, -0.18))
    canvas.box(PSD, bar[0], bar[1] - 0.18, bar[2], bar[3] + 0.18)
    for bottom in sink_bottoms:
        canvas.box(METAL1, inner[0], bottom - 1.0, inner[2], bottom - 0.4)

    # shield tracks tied to the ring near both ends, one strap a track
    for side, y in ((top_tracks, tie_top + TIE_WIDTH / 2), (channel, bar_top - TIE_WIDTH / 2)):
        shields = [track for net, track in side if net == "VSS"]
        for mirror in (False, True):
            canvas.at(0, 0, mirror)
            for index, track in enumerate(shields):
                router.stub(canvas, outer[0] + 0.45 + index * STRAP_PITCH, y, "VSS", track, via=True)

    pins = {net: y for net, y in top_tracks + channel if net != "VSS"}
    router.draw(canvas, pins)

    # bus pins
    canvas.at(0, 0)
    (x1, y1), (x2, y2) = centre.bus
    canvas.box(METAL1_PIN, x1, y1, x1 + 2.0, y2)
    cell.add(gdstk.Label("VSREF", (snap(x1 + 1.0), snap((y1 + y2) / 2)), layer=METAL1_PIN[0], texttype=METAL1_PIN[1]))
    canvas.box(METAL1_PIN, outer[0], outer[1], outer[0] + 2.0, inner[1])
    cell.add(gdstk.Label("VSS", (snap(outer[0] + 1.0), snap(outer[1] + TIE_WIDTH / 2)),
                         layer=METAL1_PIN[0], texttype=METAL1_PIN[1]))

    # thick gate oxide over everything
    canvas.box(THICKGATEOX, *grow(outer, 1.0))

    return library, wells, strips, moments, router


def report(library, wells, strips, moments, router):
    cell = library.top_level()[0]
    (x1, y1), (x2, y2) = cell.bounding_box()
    centre = (x1 + x2) / 2
    print(f"core: {x2 - x1:.2f} um by {y2 - y1:.2f} um, centre line at x = {centre:.3f} um")
    for body, (u1, v1, u2, v2) in wells:
        print(f"well {body:5s} at x = {(u1 + u2) / 2:8.2f} um: {u2 - u1:.2f} um by {v2 - v1:.2f} um on nbulay")

    # gate centroids against the centre line
    places = {}
    for name, x, y in strips:
        places.setdefault(name, []).append((x, y))
    worst = 0.0
    for name, points in places.items():
        if len(points) == 2:
            worst = max(worst, abs(sum(x for x, _ in points) / 2 - centre))
    rows = {round(y, 3) for points in places.values() for _, y in points}
    print(f"largest device centroid offset from the centre line: {worst:.4f} um, strip rows: {len(rows)}")
    pair = [x for name in ("xrcd", "xrct") for x, _ in places[name]]
    print(f"replica cell pair centroid: {sum(pair) / 2 - centre:.4f} um")

    # sink moments about the master
    master_x, master_y = moments["NSG"][0]
    for net in SUMMING:
        offsets = [(x - master_x, y - master_y) for x, y in moments[net]]
        sum_x = sum(x for x, _ in offsets) / len(offsets)
        sum_y = sum(y for _, y in offsets) / len(offsets)
        distance = sum(math.hypot(x, y) for x, y in offsets)
        square = sum(x * x + y * y for x, y in offsets)
        print(f"sinks {net}: {len(offsets)} units, centroid ({sum_x:+.3f}, {sum_y:+.3f}) um, "
              f"sum of distances {distance:.3f} um, of squares {square:.1f} um2")

    for net in SUMMING:
        print(f"track {net}: {router.track_resistance(net):.3f} ohm from the pin to the well sources")


def write_wells(wells, path):
    lines = ["* isolated p-well junctions of rarray, generated by layout/rarray.py from its drawn wells"]
    for index, (body, (x1, y1, x2, y2)) in enumerate(wells, start=1):
        lines.append(f"xwell{index} {body} VDD dpwdnw w={x2 - x1:.2f}u l={y2 - y1:.2f}u")
    path.write_text("\n".join(lines) + "\n")
    print(path)


if __name__ == "__main__":
    default = "build/layout/rarray.gds"
    library, wells, strips, moments, router = build()
    write(library, default)
    output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else default)
    write_wells(wells, output.with_name(output.stem + "_wells.spice"))
    report(library, wells, strips, moments, router)
