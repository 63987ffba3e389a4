import gdstk

from kit import (ACTIV, CONT, EXTBLOCK, GATPOLY, METAL1, METAL2, METAL3, METAL3_PIN, METAL4, METAL5, MIM, NSD,
                 NWELL, POLYRES, PSD, SALBLOCK, THICKGATEOX, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, VMIM,
                 contact_boxes, snap, write)
from rarray import ring_sides

METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}

# device rows: column centres, gate gaps and bars (um)
GAP = 0.38
END = 0.15
ISLAND_GAP = 0.6
LEVEL_PITCH = 0.8
BUS = 0.3
VIA = 0.19
PAD = 0.5
ROW_GAP = 0.5
QUAD_PITCH = 12.0

# taps, wells and blocks
TAP = 0.6
TAP_GAP = 0.5
RING_MARGIN = 0.8
WELL_MARGIN = 0.62
BLOCK_GAP = 3.0
WELL_GAP = 2.0

# routing
SPINE = 0.5
TRACK = 0.5
TRACK_PITCH = 1.2
STUB = 0.5

# miller capacitor units: six per capacitor, because one MIM shape may hold at most 5625 um2 (MIM.g)
UNIT_W = 81.5
UNIT_L = 54.335
UNIT_COLUMNS = 2
UNIT_ROWS = 3
MIM_GAP = 0.6
VMIM_SIZE = 0.42
VMIM_PITCH = 1.26

# resistors, as the kit's PCells draw them
RZ_LENGTH = 150.0
RZ_WIDTH = 1.0
RS_SEGMENTS = 10
RS_WIDTH = 0.5
RS_PITCH = 0.68
RS_TOP = 67.555

PORTS = ["INP", "INN", "OUTP", "OUTN", "VCM", "CMS", "CMI", "IBIAS", "ILOAD", "VDD", "VSS"]
TRACKS = ["OUTP", "OUTN", "CMS", "firstp", "firstn", "INP", "INN", "tail", "VDD", "IBIAS", "ILOAD", "ctail",
          "cmfb", "cmref", "CMI", "VCM", "VSS"]


class Layout:
    def __init__(self, cell):
        self.cell = cell
        self.tracks = {}
        self.spans = {}
        self.stubs = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, x1, y1, x2, y2):
        (x1, x2), (y1, y2) = sorted((x1, x2)), sorted((y1, y2))
        for contact in contact_boxes(x1, y1, x2, y2):
            self.box(CONT, *contact)

    def ring(self, layer, outer, inner):
        for side in ring_sides(outer, inner):
            self.box(layer, *side)

    def stack(self, x, y, low, high):
        for level in range(low, high + 1):
            self.square(METALS[level], x, y, PAD)
        for level in range(low, high):
            self.square(VIAS[level], x, y, VIA)

    def drop(self, x, y, net, low):
        """A via stack up to metal 4 and a metal 4 stub from it to the net's channel track."""
        self.stack(x, y, low, 4)
        track = self.tracks[net]
        y1, y2 = sorted((y, track))
        self.box(METAL4, x - STUB / 2, y1 - PAD / 2, x + STUB / 2, y2 + PAD / 2)
        self.square(VIA3, x, track, VIA)
        for other_x, other_y1, other_y2, other in self.stubs:
            if other != net and abs(other_x - x) < 1.0 and y1 < other_y2 + 1.0 and other_y1 < y2 + 1.0:
                raise ValueError(f"stubs of {net} and {other} collide near x = {x:.2f}")
        self.stubs.append((x, y1, y2, net))
        low_x, high_x = self.spans.get(net, (x, x))
        self.spans[net] = (min(low_x, x), max(high_x, x))

    def taken(self, x):
        return any(abs(x - other_x) < 1.5 for other_x, _, _, _ in self.stubs)

    def channel(self):
        for net, y in self.tracks.items():
            low, high = self.spans[net]
            self.box(METAL3, low - 0.5, y - TRACK / 2, max(high + 0.5, low + 2.0), y + TRACK / 2)
            if net in PORTS:
                self.box(METAL3_PIN, low - 0.5, y - TRACK / 2, low + 1.5, y + TRACK / 2)
                self.cell.add(gdstk.Label(net, (snap(low + 0.5), snap(y)), layer=METAL3_PIN[0],
                                          texttype=METAL3_PIN[1]))


class Island:
    """One active island: a diffusion column between every two fingers, None where it is not contacted."""

    def __init__(self, width, length, columns, gates):
        assert len(gates) == len(columns) - 1
        self.width = width
        self.length = length
        self.columns = columns
        self.gates = gates
        self.pitch = length + GAP
        self.span = 2 * END + (len(columns) - 1) * self.pitch

    def column(self, index):
        return END + index * self.pitch

    def gate(self, index):
        return self.column(index) + GAP / 2, self.column(index + 1) - GAP / 2

    def bars(self):
        runs = []
        for index, net in enumerate(self.gates):
            if runs and runs[-1][0] == net:
                runs[-1][2] = index
            else:
                runs.append([net, index, index])
        return [(net, self.gate(first)[0], self.gate(last)[1]) for net, first, last in runs]


class Row:
    """Islands side by side, gates joined by poly bars over the active; buses on metal 2 at fixed levels.

    below lists the diffusion nets whose buses lie under the active (or inside it, for wide rows),
    above the gate nets whose buses lie over the bars; a gate net left out of above is tapped on its bar.
    """

    def __init__(self, islands, below, above=(), inside=None, bus=BUS):
        self.islands = islands
        self.bus = bus
        self.positions = []
        x = 0.0
        for island in islands:
            self.positions.append(x)
            x += island.span + ISLAND_GAP
        self.length = x - ISLAND_GAP
        self.width = max(island.width for island in islands)
        self.levels = dict(inside or {})
        for index, net in enumerate(below):
            self.levels[net] = -0.7 - index * LEVEL_PITCH
        self.gate_levels = {net: self.width + 1.1 + index * LEVEL_PITCH for index, net in enumerate(above)}
        self.bottom = min([-0.4] + [level - 0.3 for level in self.levels.values()])
        self.top = max([self.width + 0.6] + [level + 0.3 for level in self.gate_levels.values()])

    def draw(self, layout, x0, y0, spines, ptype, flip=False):
        """Draw with the local origin at (x0, y0); returns (net, spine x, y) of every via onto a spine."""

        def gy(y):
            return y0 - y if flip else y0 + y

        def box(layer, x1, y1, x2, y2):
            layout.box(layer, x0 + x1, gy(y1), x0 + x2, gy(y2))

        def via(layer, x, y):
            layout.square(layer, x0 + x, gy(y), VIA)

        taps = []
        buses = {}
        for island, left in zip(self.islands, self.positions):
            width = island.width
            box(ACTIV, left, 0, left + island.span, width)

            # diffusion columns, each down to its net's bus
            for index, net in enumerate(island.columns):
                if net is None:
                    continue
                centre = left + island.column(index)
                for contact in contact_boxes(centre - 0.08, 0, centre + 0.08, width):
                    box(CONT, *contact)
                if net not in spines:
                    box(METAL1, centre - 0.13, 0, centre + 0.13, width)
                    continue
                level = self.levels[net]
                low = 0 if 0.3 < level < width - 0.3 else min(0, level - 0.2)
                box(METAL1, centre - 0.13, low, centre + 0.13, width)
                via(VIA1, centre, level)
                buses.setdefault((net, level), []).append(centre)

            # fingers, and a contacted bar over each run of one gate net
            for index in range(len(island.gates)):
                g1, g2 = island.gate(index)
                box(GATPOLY, left + g1, -0.18, left + g2, width + 0.58)
            for net, g1, g2 in island.bars():
                g1, g2 = left + g1, left + g2
                box(GATPOLY, g1, width + 0.18, g2, width + 0.58)
                for contact in contact_boxes(g1, width + 0.30, g2, width + 0.46):
                    box(CONT, *contact)
                box(METAL1, g1, width + 0.25, g2, width + 0.51)
                if net in self.gate_levels:
                    level = self.gate_levels[net]
                    riser = snap((g1 + g2) / 2)
                    box(METAL1, riser - 0.13, width + 0.25, riser + 0.13, level + 0.2)
                    via(VIA1, riser, level)
                    buses.setdefault((net, level), []).append(riser)
                elif net in spines:
                    spine = spines[net] - x0
                    assert g1 + 0.3 < spine < g2 - 0.3, f"the {net} spine misses its bar"
                    via(VIA1, spine, width + 0.38)
                    box(METAL2, spine - PAD / 2, width + 0.13, spine + PAD / 2, width + 0.63)
                    via(VIA2, spine, width + 0.38)
                    taps.append((net, spines[net], gy(width + 0.38)))

        if ptype:
            box(PSD, -0.18, -0.4, self.length + 0.18, self.width + 0.4)

        # buses, each reaching its spine
        for (net, level), xs in buses.items():
            spine = spines[net] - x0
            low, high = min(xs + [spine]), max(xs + [spine])
            box(METAL2, low - 0.2, level - self.bus / 2, high + 0.2, level + self.bus / 2)
            via(VIA2, spine, level)
            taps.append((net, spines[net], gy(level)))
        return taps


def tap_strip(layout, x1, y1, x2, y2, ptype):
    layout.box(ACTIV, x1, y1, x2, y2)
    if ptype:
        layout.box(PSD, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    layout.box(METAL1, x1, y1, x2, y2)
    horizontal = (x2 - x1) >= (y2 - y1)
    if horizontal:
        layout.contacts(x1 + 0.3, y1, x2 - 0.3, y2)
    else:
        layout.contacts(x1, y1 + 0.3, x2, y2 - 0.3)


def spread(layout, nets, low, high):
    """Spine positions for nets, evenly over low..high, clear of other blocks' stubs."""
    step = (high - low) / (len(nets) + 1)
    places = {}
    x = low + step
    for net in nets:
        while layout.taken(x):
            x += 0.5
        places[net] = snap(x)
        x += step
    return places


def draw_block(layout, rows, left, top, ptype, body, spine_nets, channel_nets, stripes_after=()):
    """Rows stacked down from top inside a tap ring on body; returns the ring's outer box."""
    length = max(row.length for row in rows)
    spines = spread(layout, spine_nets, left + 1.0, left + length - 1.0)

    taps = []
    stripes = []
    y = top - RING_MARGIN
    for index, row in enumerate(rows):
        origin = y - row.top
        taps += row.draw(layout, left, origin, spines, ptype)
        y = origin + row.bottom
        if index in stripes_after:
            stripes.append((y - TAP_GAP - TAP, y - TAP_GAP))
            y -= 2 * TAP_GAP + TAP
        elif index < len(rows) - 1:
            y -= ROW_GAP
    inner = (left - RING_MARGIN, y - RING_MARGIN, left + length + RING_MARGIN, top)
    outer = (inner[0] - TAP, inner[1] - TAP, inner[2] + TAP, inner[3] + TAP)

    # tap ring and stripes on the body net
    for side in ring_sides(outer, inner):
        tap_strip(layout, *side, ptype=not ptype)
    ties = [(y1 + y2) / 2 for y1, y2 in stripes] + [outer[1] + TAP / 2, outer[3] - TAP / 2]
    for y1, y2 in stripes:
        tap_strip(layout, inner[0], y1, inner[2], y2, ptype=not ptype)
    for tie in ties:
        layout.stack(spines[body], tie, 1, 2)
        layout.square(VIA2, spines[body], tie, VIA)
        taps.append((body, spines[body], tie))
    if ptype:
        layout.box(NWELL, outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN,
                   outer[3] + WELL_MARGIN)

    # spines, and stubs up to the channel
    exit_y = outer[3] + 1.0
    for net, x in spines.items():
        ys = [y for name, _, y in taps if name == net]
        if net in channel_nets:
            ys.append(exit_y)
        layout.box(METAL3, x - SPINE / 2, min(ys) - PAD / 2, x + SPINE / 2, max(ys) + PAD / 2)
        if net in channel_nets:
            layout.drop(x, exit_y, net, 3)
    return outer


def quad_row(first, second):
    """One row of the input pair: a dummy, 32 fingers of one half, 32 of the other, a dummy."""
    fingers = 32
    columns = ["tail" if index % 2 == 0 else first[0] for index in range(fingers + 1)]
    columns += ["tail" if index % 2 == 0 else second[0] for index in range(1, fingers + 1)]
    gates = [first[1]] * fingers + [second[1]] * fingers
    dummy = Island(10.0, 5.0, ["VDD", "VDD"], ["VDD"])
    pair = Island(10.0, 5.0, columns, gates)
    return Row([dummy, pair, dummy], below=(), inside={"tail": 2.5, first[0]: 7.5, second[0]: 7.5}, bus=1.0)


def draw_quad(layout):
    """The input pair about (0, 0): xmp1 (A) top left and bottom right, xmp2 (B) top right and bottom left."""
    device_a = ("firstp", "INP")
    device_b = ("firstn", "INN")
    upper = quad_row(device_a, device_b)
    lower = quad_row(device_b, device_a)
    left = -upper.length / 2
    pair_right = upper.islands[1].span / 2
    dummy_span = upper.islands[0].span

    # spines of each half, mirrored so that both devices see the same wiring
    halves = {False: {"tail": -30.0, "INP": -110.0, "firstp": -100.0, "INN": 110.0, "firstn": 100.0},
              True: {"tail": -30.0, "INN": -70.0, "firstn": -60.0, "INP": 70.0, "firstp": 60.0}}
    taps = []
    stripes = [(-0.3, 0.3)]
    for index in range(4):
        offset = 0.9 + index * QUAD_PITCH
        for row, flip in ((upper, False), (lower, True)):
            sign = -1 if flip else 1
            taps += row.draw(layout, left, sign * offset, halves[flip], ptype=True, flip=flip)
            tail = sign * (offset + 2.5)
            layout.square(VIA2, 30.0, tail, VIA)
            taps.append(("tail", 30.0, tail))

            # dummies tied to the ring
            for side in (1, -1):
                layout.box(METAL1, side * (pair_right + ISLAND_GAP), sign * offset,
                           side * (pair_right + ISLAND_GAP + dummy_span + ISLAND_GAP), sign * (offset + 10.51))
        stripes.append((offset + 10.8, offset + 11.4))

    # tap stripes and the ring, all on vdd
    inner_x = pair_right + ISLAND_GAP + dummy_span + ISLAND_GAP
    top = stripes[-1][1]
    outer = (-inner_x - TAP, -top, inner_x + TAP, top)
    inner = (-inner_x, -top + TAP, inner_x, top - TAP)
    for side in ring_sides(outer, inner):
        tap_strip(layout, *side, ptype=False)
    for y1, y2 in stripes[:-1]:
        for sign in (1, -1) if y1 > 0 else (1,):
            tap_strip(layout, inner[0], min(sign * y1, sign * y2), inner[2], max(sign * y1, sign * y2),
                      ptype=False)
    well = (outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)
    layout.box(NWELL, *well)
    layout.box(THICKGATEOX, well[0] - 0.5, well[1] - 0.5, well[2] + 0.5, well[3] + 0.5)

    # spines down to the channel below the quad
    exit_y = well[1] - 0.6
    for net, x in sorted({(net, x) for net, x, _ in taps}):
        ys = [y for name, spine, y in taps if (name, spine) == (net, x)] + [exit_y]
        layout.box(METAL3, x - SPINE / 2, min(ys) - PAD / 2, x + SPINE / 2, max(ys) + PAD / 2)
        layout.drop(x, exit_y, net, 3)
    for x in (-150.0, 150.0):
        layout.drop(x, outer[1] + TAP / 2, "VDD", 1)
    return well


def draw_rppd(layout, x, y):
    """rppd w = 1u l = 150u as the kit's PCell draws it; returns the centres of its bottom and top heads."""
    top = y + RZ_LENGTH
    layout.box(POLYRES, x, y, x + RZ_WIDTH, top)
    for head_y, sign in ((y, -1), (top, 1)):
        layout.box(GATPOLY, x, head_y, x + RZ_WIDTH, head_y + sign * 0.43)
        layout.contacts(x, head_y + sign * 0.2, x + RZ_WIDTH, head_y + sign * 0.36)
        layout.box(METAL1, x + 0.02, head_y + sign * 0.13, x + RZ_WIDTH - 0.02, head_y + sign * 0.43)
    for layer in (PSD, EXTBLOCK):
        layout.box(layer, x - 0.2, y - 0.61, x + RZ_WIDTH + 0.2, top + 0.61)
    layout.box(SALBLOCK, x - 0.2, y, x + RZ_WIDTH + 0.2, top)
    middle = x + RZ_WIDTH / 2
    return (middle, y - 0.28), (middle, top + 0.28)


def draw_rhigh(layout, x, y, sign):
    """rhigh w = 0.5u, ten stripes with both heads at the bottom; returns the inner and outer head centres."""

    def box(layer, u1, v1, u2, v2):
        layout.box(layer, x + sign * u1, y + v1, x + sign * u2, y + v2)

    last = (RS_SEGMENTS - 1) * RS_PITCH
    for index in range(RS_SEGMENTS):
        u = index * RS_PITCH
        bottom = 0.0 if index in (0, RS_SEGMENTS - 1) else 0.7
        box(POLYRES, u, bottom, u + RS_WIDTH, RS_TOP)
        if index < RS_SEGMENTS - 1:
            if index % 2 == 0:
                box(POLYRES, u, RS_TOP, u + RS_PITCH + RS_WIDTH, RS_TOP + RS_WIDTH)
            else:
                box(POLYRES, u, 0.2, u + RS_PITCH + RS_WIDTH, 0.7)
    for u in (0.0, last):
        box(GATPOLY, u, -0.43, u + RS_WIDTH, 0)
        for contact in contact_boxes(min(x + sign * u, x + sign * (u + RS_WIDTH)), y - 0.36,
                                     max(x + sign * u, x + sign * (u + RS_WIDTH)), y - 0.2):
            layout.box(CONT, *contact)
        box(METAL1, u + 0.02, -0.41, u + RS_WIDTH - 0.02, -0.15)
    for layer in (PSD, NSD, EXTBLOCK):
        box(layer, -0.2, -0.61, last + RS_WIDTH + 0.2, RS_TOP + RS_WIDTH + 0.2)
    box(SALBLOCK, -0.2, 0, last + RS_WIDTH + 0.2, RS_TOP + RS_WIDTH + 0.2)
    return (x + sign * RS_WIDTH / 2, y - 0.28), (x + sign * (last + RS_WIDTH / 2), y - 0.28)


def draw_cap(layout, x1, y1):
    """Six MIM units on one metal 5 bottom plate under one top metal 1 plate; returns the MIM's box."""
    for column in range(UNIT_COLUMNS):
        for row in range(UNIT_ROWS):
            ux = x1 + column * (UNIT_W + MIM_GAP)
            uy = y1 + row * (UNIT_L + MIM_GAP)
            layout.box(MIM, ux, uy, ux + UNIT_W, uy + UNIT_L)
            count_x = int((UNIT_W - 1.3 - VMIM_SIZE) / VMIM_PITCH) + 1
            count_y = int((UNIT_L - 1.3 - VMIM_SIZE) / VMIM_PITCH) + 1
            start_x = snap(ux + (UNIT_W - (count_x - 1) * VMIM_PITCH - VMIM_SIZE) / 2)
            start_y = snap(uy + (UNIT_L - (count_y - 1) * VMIM_PITCH - VMIM_SIZE) / 2)
            for i in range(count_x):
                for j in range(count_y):
                    vx = start_x + i * VMIM_PITCH
                    vy = start_y + j * VMIM_PITCH
                    layout.box(VMIM, vx, vy, vx + VMIM_SIZE, vy + VMIM_SIZE)
    x2 = x1 + UNIT_COLUMNS * UNIT_W + (UNIT_COLUMNS - 1) * MIM_GAP
    y2 = y1 + UNIT_ROWS * UNIT_L + (UNIT_ROWS - 1) * MIM_GAP
    layout.box(METAL5, x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)
    layout.box(TOPMETAL1, x1 + 0.23, y1 + 0.23, x2 - 0.23, y2 - 0.23)
    return x1, y1, x2, y2


def top_plate_tap(layout, x, y, plate_edge):
    """From the head at (x, y) up to a top metal 1 tab that reaches the top plate at plate_edge."""
    layout.stack(x, y, 4, 5)
    layout.square(METAL5, x, y, 0.8)
    layout.square(TOPVIA1, x, y, 0.42)
    layout.box(TOPMETAL1, x - 1.0 if plate_edge > x else x + 1.0, y - 1.0, plate_edge, y + 1.0)


def draw_sides(layout, cap_bottom):
    """Both Miller capacitors, zero resistors and sense resistors, mirrored about x = 0."""
    rhigh_x = 1.0
    rppd_x = 9.5
    cap_x = 12.5
    resistor_y = cap_bottom + 4.0
    sides = {1: ("OUTN", "firstn"), -1: ("OUTP", "firstp")}
    heads = {}
    for sign, (output, first) in sides.items():
        inner, outer = draw_rhigh(layout, sign * rhigh_x, resistor_y, sign)
        heads[sign] = inner
        x1 = cap_x if sign > 0 else -cap_x - UNIT_COLUMNS * UNIT_W - (UNIT_COLUMNS - 1) * MIM_GAP
        box = draw_cap(layout, x1, cap_bottom)
        plate_edge = box[0] + 0.23 if sign > 0 else box[2] - 0.23
        layout.drop(outer[0], outer[1], output, 1)
        top_plate_tap(layout, outer[0], outer[1], plate_edge)

        left = rppd_x if sign > 0 else -rppd_x - RZ_WIDTH
        bottom_head, top_head = draw_rppd(layout, left, resistor_y)
        layout.drop(bottom_head[0], bottom_head[1], first, 1)
        layout.stack(top_head[0], top_head[1], 1, 5)
        bottom_edge = box[0] - 0.6 if sign > 0 else box[2] + 0.6
        layout.box(METAL5, top_head[0], top_head[1] - 0.4, bottom_edge, top_head[1] + 0.4)

    # the sense resistors meet at CMS between their heads
    (xl, y), (xr, _) = heads[-1], heads[1]
    layout.box(METAL1, xl - 0.23, y - 0.13, xr + 0.23, y + 0.13)
    layout.drop(0.0, y, "CMS", 1)
    return cap_bottom + UNIT_ROWS * UNIT_L + (UNIT_ROWS - 1) * MIM_GAP + 0.6


def load_row(device):
    drain, source = {
        "3a": ("firstp", "load3a"), "3b": ("load3a", "load3b"), "3c": ("load3b", "load3c"), "3d": ("load3c", "VSS"),
        "4a": ("firstn", "load4a"), "4b": ("load4a", "load4b"), "4c": ("load4b", "load4c"), "4d": ("load4c", "VSS"),
    }[device]
    columns = [drain if index % 2 == 0 else source for index in range(13)]
    return Row([Island(0.835, 10.0, columns, ["cmfb"] * 12)], below=(drain, source), above=("cmfb",))


def build():
    library = gdstk.Library("ota1", unit=1e-6, precision=1e-9)
    cell = library.new_cell("ota1")
    layout = Layout(cell)

    # channel under the quad
    quad_bottom = -49.0
    first_track = quad_bottom - 2.5
    for index, net in enumerate(TRACKS):
        layout.tracks[net] = first_track - index * TRACK_PITCH
    channel_bottom = layout.tracks[TRACKS[-1]] - 3.5

    # capacitors and resistors above the quad, then the quad
    well = draw_quad(layout)
    assert well[1] > quad_bottom
    draw_sides(layout, well[3] + 3.0 + 0.6)

    # nmos block: output devices, loads in abba order, cmfb diodes
    output_n = Row([Island(5.0, 1.0, ["OUTN", "VSS", "OUTP", "VSS", "OUTN"],
                           ["firstn", "firstp", "firstp", "firstn"])],
                   below=("OUTN", "VSS", "OUTP"), above=("firstn", "firstp"))
    loads = [load_row(device) for device in ("3a", "4a", "4b", "3b", "3c", "4c", "4d", "3d")]
    diodes = Row([Island(0.835, 10.0, ["cmfb", None, "diode1b"], ["cmfb", "cmfb"]),
                  Island(0.835, 10.0, ["cmref", None, "diode2b"], ["cmref", "cmref"]),
                  Island(0.835, 10.0, ["VSS", None, "diode2b"], ["cmref", "cmref"]),
                  Island(0.835, 10.0, ["VSS", None, "diode1b"], ["cmfb", "cmfb"])],
                 below=("cmfb", "cmref", "diode1b", "diode2b", "VSS"), above=("cmfb", "cmref"))
    nmos_rows = [output_n] + loads + [diodes]
    nmos_nets = ["OUTN", "firstn", "load4a", "load4b", "load4c", "cmfb", "diode1b", "VSS", "diode2b", "cmref",
                 "load3c", "load3b", "load3a", "firstp", "OUTP"]
    nmos_left = -151.0
    nmos = draw_block(layout, nmos_rows, nmos_left, channel_bottom, False, "VSS", nmos_nets,
                      {"OUTN", "OUTP", "firstn", "firstp", "cmfb", "cmref", "VSS"}, stripes_after=(0, 4, 8))

    # pmos block: output pmos with the iload diode, then the bias mirrors
    output_p = Row([Island(10.0, 5.0, ["OUTN", "VDD", "OUTP", "VDD", "OUTN"], ["ILOAD"] * 4),
                    Island(2.5, 5.0, ["VDD", "ILOAD"], ["ILOAD"])],
                   below=("OUTN", "VDD", "OUTP", "ILOAD"), above=("ILOAD",))
    mirror = ["VDD", "tail", "VDD", "tail", "VDD", "IBIAS", "VDD", "tail", "VDD", "tail", "VDD"]
    bias_upper = Row([Island(2.0, 10.0, mirror, ["IBIAS"] * 10)], below=("VDD", "tail", "IBIAS"), above=("IBIAS",))
    bias_lower = Row([Island(2.0, 10.0, mirror, ["IBIAS"] * 10), Island(2.67, 10.0, ["VDD", "ctail"], ["IBIAS"])],
                     below=("VDD", "tail", "IBIAS", "ctail"), above=("IBIAS",))
    pmos_left = nmos[2] + BLOCK_GAP + WELL_MARGIN + TAP + RING_MARGIN
    pmos = draw_block(layout, [output_p, bias_upper, bias_lower], pmos_left, channel_bottom, True, "VDD",
                      ["OUTN", "ILOAD", "VDD", "tail", "IBIAS", "ctail", "OUTP"],
                      {"OUTN", "ILOAD", "VDD", "tail", "IBIAS", "ctail", "OUTP"}, stripes_after=(0, 1))

    # cmfb pair in its own well on ctail, abba
    pair = Row([Island(0.5, 10.0, ["cmfb", "cmid1"], ["CMI"]), Island(0.5, 10.0, ["cmref", "cmid2"], ["VCM"]),
                Island(0.5, 10.0, ["cmid2", "ctail"], ["VCM"]), Island(0.5, 10.0, ["cmid1", "ctail"], ["CMI"])],
               below=("cmfb", "cmref", "cmid1", "cmid2", "ctail"), above=("CMI", "VCM"))
    # the ctail well keeps 2 um from the vdd well, over the 1.8 um that NW.b1 asks between nets
    cmfb_left = pmos[2] + WELL_MARGIN + WELL_GAP + WELL_MARGIN + TAP + RING_MARGIN
    cmfb = draw_block(layout, [pair], cmfb_left, channel_bottom, True, "ctail",
                      ["cmfb", "cmid1", "CMI", "ctail", "VCM", "cmid2", "cmref"],
                      {"cmfb", "CMI", "ctail", "VCM", "cmref"})

    bottom = min(nmos[1], pmos[1], cmfb[1]) - WELL_MARGIN
    layout.box(THICKGATEOX, nmos[0] - 1.0, bottom - 1.0, cmfb[2] + WELL_MARGIN + 1.0, channel_bottom + 1.0)
    layout.channel()
    return library


if __name__ == "__main__":
    write(build(), "build/layout/ota1.gds")
