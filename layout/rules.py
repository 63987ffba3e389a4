import argparse
import math
import sys
from collections import Counter, namedtuple

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
EXTBLOCK = (111, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}
VIA2 = (29, 0)

# contact up to topmetal1, conductors and cuts in turn
STACK = [(6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)]
LABEL_DATATYPES = (2, 25)

LATCHUP_DISTANCE = 20.0
CIRCLE_POINTS = 64
BISECTIONS = 24

# matching bounds (um, um2, ohm)
CENTROID_DISTANCE = 0.5
SINK_DISTANCE_PER_UNIT = 0.5
SINK_SQUARE_PER_UNIT = 50.0
TRACK_DIFFERENCE = 0.5

# typical metal3 sheet resistance (ohm per square), the RPSQ of the kit's typical interconnect
# technology file for parasitic extraction and the 88 mohm per square of its magic extraction rules
METAL3_SHEET = 0.088

# name, metal, width above which a line is wide, run above which the space counts, least space (um)
WIDE_RULES = [("M1.e", "M1", 0.3, 1.0, 0.22), ("M1.f", "M1", 10.0, 10.0, 0.6)]
for _metal in ("M2", "M3", "M4", "M5"):
    WIDE_RULES += [(f"{_metal}.e", _metal, 0.39, 1.0, 0.24), (f"{_metal}.f", _metal, 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TM2", 5.0, 50.0, 5.0))


# net names as in spice/rarray.spice
RARRAY_NETS = ["INP", "INN", "S1P", "S1N", "V1P", "V1N", "S2P", "S2N", "OUTP", "OUTN",
               "VG", "VCM", "VSREF", "RT", "NSG", "VDD", "VSS"]
CELL_ENDS = {"r1": (("INP", "S1P"), ("INN", "S1N")),
             "rq": (("V1N", "S1P"), ("V1P", "S1N")),
             "r3": (("OUTN", "S1P"), ("OUTP", "S1N")),
             "r2": (("V1P", "S2P"), ("V1N", "S2N"))}
SUMMING_PAIRS = {"S1": ("S1P", "S1N"), "S2": ("S2P", "S2N")}
OTA1_NETS = ["INP", "INN", "CMI", "VCM", "VSS"]

Finger = namedtuple("Finger", "source gate drain weight x y")
Chain = namedtuple("Chain", "ends gates fingers")


class RuleError(Exception):
    pass


def load(path, top):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise RuleError(f"{path} has no cell {top}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def disc(radius):
    # inscribed polygon, so a reach is never overstated
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup_reach(layout, cell):
    """Largest distance from any point of N+ active outside n-well to the nearest substrate tie (um)."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf

    def covered(reach):
        return (nplus - ties.minkowski_sum(disc(reach))).is_empty()

    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    if covered(low):
        return 0.0
    for _ in range(BISECTIONS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


def wide_space(layout, cell, metal, width, run, least):
    """Smallest space beside a line wider than width over a run above run (um), inf if none is that close."""
    shapes = region(layout, cell, METALS[metal])
    half = round(width / 2 / layout.dbu)
    wide = shapes.sized(-half).sized(half)
    if wide.is_empty():
        return math.inf
    window = round(max(2 * least, least + 2.0) / layout.dbu)
    # unshielded, because the wide part lies on its own line and would shield its own edges
    pairs = shapes.separation_check(wide, window, False, db.Region.Euclidian, None,
                                    round(run / layout.dbu) + 1, None, False)
    if pairs.is_empty():
        return math.inf
    return min(pair.distance() for pair in pairs.each()) * layout.dbu


def top_labels(layout, cell, layers):
    """Texts drawn in the top cell itself, by layer."""
    found = {}
    for layer in layers:
        index = layout.find_layer(*layer)
        shapes = [] if index is None else cell.shapes(index).each(db.Shapes.STexts)
        found[layer] = [shape.text for shape in shapes]
    return found


def extract(layout, cell):
    """MOS fingers of a cell, flat, with net names from the top cell's metal labels."""
    extraction = db.LayoutToNetlist(cell.name, layout.dbu)

    def register(shapes, name):
        extraction.register(shapes, name)
        return shapes

    # poly under a resistor block is resistor body, so it is cut from the wiring
    gatpoly = region(layout, cell, GATPOLY)
    activ = region(layout, cell, ACTIV)
    poly = register(gatpoly - region(layout, cell, SALBLOCK) - region(layout, cell, EXTBLOCK), "poly")
    gate = register(poly & activ, "gate")
    diffusion = register(activ - gatpoly, "diffusion")
    extractor = db.DeviceExtractorMOS3Transistor("MOS")
    extraction.extract_devices(extractor, {"SD": diffusion, "G": gate, "P": poly})
    errors = [entry.message for entry in extractor.each_error()]
    if errors:
        raise RuleError(f"device extraction in {cell.name}: {errors[0]} ({len(errors)} in all)")

    # wiring
    conductors = [register(region(layout, cell, layer), f"layer{layer[0]}") for layer in STACK]
    extraction.connect(diffusion)
    extraction.connect(poly)
    extraction.connect(diffusion, conductors[0])
    extraction.connect(poly, conductors[0])
    for lower, upper in zip(conductors, conductors[1:]):
        extraction.connect(lower)
        extraction.connect(lower, upper)
    extraction.connect(conductors[-1])

    # labels of the top cell only
    labels = top_labels(layout, cell, [(layer, datatype) for layer, _ in STACK[1::2] for datatype in LABEL_DATATYPES])
    for metal, (layer, _) in zip(conductors[1::2], STACK[1::2]):
        for datatype in LABEL_DATATYPES:
            texts = db.Texts()
            for text in labels[(layer, datatype)]:
                texts.insert(text)
            extraction.connect(metal, register(texts, f"text{layer}_{datatype}"))
    extraction.extract_netlist()

    circuit = extraction.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise RuleError(f"no devices extracted in {cell.name}")
    shorts = sorted(net.name for net in circuit.each_net() if net.name and "," in net.name)
    if shorts:
        raise RuleError(f"labels {shorts[0]} on one net in {cell.name}")
    names = {text.string for texts in labels.values() for text in texts}
    fingers = []
    for device in circuit.each_device():
        # unlabelled nets go by klayout's own $n names
        source, gate, drain = (device.net_for_terminal(terminal).expanded_name() for terminal in range(3))
        weight = device.parameter("W") * device.parameter("L")
        # the device sits at its gate's bounding-box centre, the centroid for a rectangular gate
        fingers.append(Finger(source, gate, drain, weight, device.trans.disp.x, device.trans.disp.y))
    return fingers, names


def chains(fingers, labelled):
    """Series chains of fingers, parallel fingers taken together, dummies left out."""
    groups = {}
    for finger in fingers:
        if not finger.source == finger.gate == finger.drain:
            groups.setdefault((finger.gate, frozenset((finger.source, finger.drain))), []).append(finger)

    # an inner node is unlabelled and touches the sides of exactly two groups and nothing else
    sides = Counter()
    others = Counter(finger.gate for finger in fingers if finger.source == finger.gate == finger.drain)
    for gate, ends in groups:
        others[gate] += 1
        for net in ends:
            if len(ends) == 2:
                sides[net] += 1
            else:
                others[net] += 1
    inner = {net for net, count in sides.items() if count == 2 and net not in labelled and not others[net]}

    keys = list(groups)
    parent = list(range(len(keys)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    by_node = {}
    for index, (_, ends) in enumerate(keys):
        for net in ends & inner:
            if net in by_node:
                parent[root(index)] = root(by_node[net])
            else:
                by_node[net] = index

    members = {}
    for index in range(len(keys)):
        members.setdefault(root(index), []).append(keys[index])
    result = []
    for group in members.values():
        ends = frozenset(net for _, pair in group for net in pair if net not in inner)
        gates = frozenset(gate for gate, _ in group)
        result.append(Chain(ends, gates, [finger for key in group for finger in groups[key]]))
    return result


def centroid(fingers):
    total = sum(finger.weight for finger in fingers)
    return (sum(finger.weight * finger.x for finger in fingers) / total,
            sum(finger.weight * finger.y for finger in fingers) / total)


def distance(first, second):
    return math.hypot(first[0] - second[0], first[1] - second[1])


def between(found, first, second, gates=None):
    ends = frozenset((first, second))
    picked = [chain for chain in found if chain.ends == ends and (gates is None or chain.gates == frozenset(gates))]
    if not picked:
        kind = f" with gates on {', '.join(sorted(gates))}" if gates else ""
        raise RuleError(f"no device between {first} and {second}{kind}")
    return picked


def gated(found, gate):
    picked = [chain for chain in found if chain.gates == {gate}]
    if not picked:
        raise RuleError(f"no device with its gate on {gate}")
    return picked


def fingers_of(picked):
    return [finger for chain in picked for finger in chain.fingers]


def require_labels(names, wanted, top):
    missing = [name for name in wanted if name not in names]
    if missing:
        raise RuleError(f"{top} has no label for {', '.join(missing)}")


def rarray_matching(layout, cell):
    fingers, names = extract(layout, cell)
    require_labels(names, RARRAY_NETS, cell.name)
    found = chains(fingers, names)
    figures = []

    # p and n devices of each cell
    cells = []
    for name, (positive, negative) in CELL_ENDS.items():
        p_fingers = fingers_of(between(found, *positive))
        n_fingers = fingers_of(between(found, *negative))
        figures.append((f"centroid.{name}", distance(centroid(p_fingers), centroid(n_fingers)),
                        CENTROID_DISTANCE, "max"))
        cells += p_fingers + n_fingers

    # replica stack and replica cell against the cells
    core = centroid(cells)
    stack = fingers_of(between(found, "VG", "VCM") + between(found, "VCM", "VSREF"))
    replica = fingers_of(between(found, "RT", "VSREF"))
    figures.append(("centroid.stack", distance(centroid(stack), core), CENTROID_DISTANCE, "max"))
    figures.append(("centroid.replica", distance(centroid(replica), core), CENTROID_DISTANCE, "max"))

    # sink units about the master, each placed by its gates on nsg
    masters = between(found, "NSG", "VSS", ("NSG", "VDD"))
    if len(masters) != 1:
        raise RuleError(f"expected one sink master, found {len(masters)}")
    master = centroid([finger for finger in masters[0].fingers if finger.gate == "NSG"])
    sums = {}
    for node in [node for nodes in SUMMING_PAIRS.values() for node in nodes]:
        offsets = []
        for unit in between(found, node, "VSS", ("NSG", "VDD")):
            x, y = centroid([finger for finger in unit.fingers if finger.gate == "NSG"])
            offsets.append((x - master[0], y - master[1]))
        count = len(offsets)
        sums[node] = (count,
                      sum(x for x, _ in offsets) / count,
                      sum(y for _, y in offsets) / count,
                      sum(math.hypot(x, y) for x, y in offsets),
                      sum(x * x + y * y for x, y in offsets))
        for suffix, value in zip(("units", "x", "y", "distance", "square"), sums[node]):
            figures.append((f"sink.{node}.{suffix}", value, None, None))
    for pair, (positive, negative) in SUMMING_PAIRS.items():
        difference = [p - n for p, n in zip(sums[positive], sums[negative])]
        units = max(sums[positive][0], sums[negative][0])
        figures.append((f"sink.{pair}.units", difference[0], 0, "abs"))
        figures.append((f"sink.{pair}.x", difference[1], None, None))
        figures.append((f"sink.{pair}.y", difference[2], None, None))
        figures.append((f"sink.{pair}.centroid", math.hypot(difference[1], difference[2]), CENTROID_DISTANCE, "max"))
        figures.append((f"sink.{pair}.distance", difference[3], SINK_DISTANCE_PER_UNIT * units, "abs"))
        figures.append((f"sink.{pair}.square", difference[4], SINK_SQUARE_PER_UNIT * units, "abs"))
    return figures


def track_resistance(net, labels, metal3, metal2, via2, nbulay):
    """Metal3 resistance from a net's pin to its vias down into the isolated p-wells (ohm)."""
    points = [text.trans.disp.to_p() for texts in labels.values() for text in texts if text.string == net]
    if not points:
        raise RuleError(f"no Metal3 label {net}")
    tracks = [polygon for polygon in metal3.each() if any(polygon.inside(point) for point in points)]
    if not tracks:
        raise RuleError(f"no Metal3 under the {net} label")
    if len(tracks) > 1:
        raise RuleError(f"{net} is labelled on {len(tracks)} Metal3 shapes")
    track = tracks[0]
    box = track.bbox()
    if not track.is_box() or box.width() <= box.height():
        raise RuleError(f"the Metal3 under the {net} label is not a straight horizontal rectangle")

    pin = points[0].x
    lengths = []
    for via in via2.overlapping(db.Region(box)).each():
        below = metal2.interacting(db.Region(via))
        if not below.overlapping(nbulay).is_empty():
            lengths.append(abs(via.bbox().center().x - pin))
    if not lengths:
        raise RuleError(f"no Via2 on the {net} track reaches an isolated p-well")
    return METAL3_SHEET * sum(lengths) / len(lengths) / box.height()


def rarray_tracks(layout, cell):
    metal3 = METALS["M3"]
    labels = top_labels(layout, cell, [(metal3[0], datatype) for datatype in LABEL_DATATYPES])
    shapes = (region(layout, cell, metal3), region(layout, cell, METALS["M2"]),
              region(layout, cell, VIA2), region(layout, cell, NBULAY))
    figures = []
    for pair, (positive, negative) in SUMMING_PAIRS.items():
        p_value = track_resistance(positive, labels, *shapes)
        n_value = track_resistance(negative, labels, *shapes)
        figures.append((f"track.{positive}", p_value, None, None))
        figures.append((f"track.{negative}", n_value, None, None))
        figures.append((f"track.{pair}", p_value - n_value, TRACK_DIFFERENCE, "abs"))
    return figures


def single(nets, what):
    if len(nets) != 1:
        raise RuleError(f"cannot identify {what}: {len(nets)} candidates")
    return next(iter(nets))


def ota1_matching(layout, cell):
    fingers, names = extract(layout, cell)
    require_labels(names, OTA1_NETS, cell.name)
    found = chains(fingers, names)
    figures = []

    # input pair, then its tail and first-stage nodes from their shared and own ends
    positive, negative = gated(found, "INP"), gated(found, "INN")
    p_ends = set().union(*(chain.ends for chain in positive))
    n_ends = set().union(*(chain.ends for chain in negative))
    tail = single(p_ends & n_ends, "the input pair's tail")
    first_p = single(p_ends - {tail}, "the first-stage node on INP")
    first_n = single(n_ends - {tail}, "the first-stage node on INN")
    figures.append(("centroid.input", distance(centroid(fingers_of(positive)), centroid(fingers_of(negative))),
                    CENTROID_DISTANCE, "max"))

    # loads from the first-stage nodes to vss, with the cmfb output on their gates
    p_loads, n_loads = between(found, first_p, "VSS"), between(found, first_n, "VSS")
    control = single(set().union(*(chain.gates for chain in p_loads + n_loads)), "the loads' common gate")
    figures.append(("centroid.load", distance(centroid(fingers_of(p_loads)), centroid(fingers_of(n_loads))),
                    CENTROID_DISTANCE, "max"))

    # cmfb pair, and the diodes on its two outputs
    sense, reference = gated(found, "CMI"), gated(found, "VCM")
    figures.append(("centroid.cmfb", distance(centroid(fingers_of(sense)), centroid(fingers_of(reference))),
                    CENTROID_DISTANCE, "max"))
    sense_ends = set().union(*(chain.ends for chain in sense))
    reference_ends = set().union(*(chain.ends for chain in reference))
    cmfb_tail = single(sense_ends & reference_ends, "the cmfb tail")
    cmref = single(reference_ends - {cmfb_tail}, "the cmfb reference output")
    sense_diode = between(found, control, "VSS", (control,))
    reference_diode = between(found, cmref, "VSS", (cmref,))
    figures.append(("centroid.diode", distance(centroid(fingers_of(sense_diode)),
                                               centroid(fingers_of(reference_diode))), CENTROID_DISTANCE, "max"))
    return figures


def measure(path, top):
    layout, cell = load(path, top)
    figures = [("LU.b", latchup_reach(layout, cell), LATCHUP_DISTANCE, "max")]
    for name, metal, width, run, least in WIDE_RULES:
        figures.append((name, wide_space(layout, cell, metal, width, run, least), least, "min"))
    if top == "rarray":
        figures += rarray_matching(layout, cell) + rarray_tracks(layout, cell)
    elif top == "ota1":
        figures += ota1_matching(layout, cell)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="latch-up tie reach, wide-metal spacing and device matching of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    failed = []
    for name, value, limit, kind in figures:
        # no negative zero
        print(f"{name} = {round(value, 3) + 0.0:.3f}")
        if ((kind == "max" and value > limit) or (kind == "min" and value < limit - 1e-9)
                or (kind == "abs" and abs(value) > limit + 1e-9)):
            failed.append(name)
    for name in failed:
        print(f"violation: {name}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
