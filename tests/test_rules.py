import json
import math
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
FIGURE = re.compile(r"(\S+) = (\S+)")

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
VIA2 = (29, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
LAYERS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}
METAL1_PIN = (8, 2)
METAL3_PIN = (30, 2)

DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(sys.argv[4])
for layer, datatype, x1, y1, x2, y2 in json.loads(sys.argv[2]):
    index = layout.layer(layer, datatype)
    top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
for layer, datatype, x, y, string in json.loads(sys.argv[3]):
    top.shapes(layout.layer(layer, datatype)).insert(db.DText(string, db.DTrans(x, y)))
layout.write(sys.argv[1])
"""

# strips of series fingers: active width, end length, space between gates, gate contact past the active
STRIP_WIDTH = 2.0
STRIP_END = 1.0
STRIP_GAP = 1.0
GATE_REACH = 1.0
METAL3_SHEET = 0.088


def strip(x, y, gates, bottom, top, length=1.0):
    """Vertical series fingers with the first gate centred at (x, y), gates listed upward.

    Every gate and both ends get a metal1 pad, labelled with its net unless the net is None.
    """
    left, right = x - STRIP_WIDTH / 2, x + STRIP_WIDTH / 2
    pitch = length + STRIP_GAP
    low = y - length / 2 - STRIP_END
    high = y + (len(gates) - 1) * pitch + length / 2 + STRIP_END
    boxes = [(ACTIV, left, low, right, high)]
    labels = []

    def pad(px, py, net):
        boxes.append((CONT, px - 0.08, py - 0.08, px + 0.08, py + 0.08))
        boxes.append((LAYERS["M1"], px - 0.2, py - 0.2, px + 0.2, py + 0.2))
        if net is not None:
            labels.append((METAL1_PIN, px, py, net))

    for index, net in enumerate(gates):
        centre = y + index * pitch
        boxes.append((GATPOLY, left - 0.2, centre - length / 2, right + GATE_REACH + 0.3, centre + length / 2))
        pad(right + GATE_REACH, centre, net)
    pad(x, low + STRIP_END / 2, bottom)
    pad(x, high - STRIP_END / 2, top)
    return boxes, labels


def merge(*parts):
    boxes, labels = [], []
    for more_boxes, more_labels in parts:
        boxes += more_boxes
        labels += more_labels
    return boxes, labels


def cell_quad(x, y, driven, summing):
    """One cell's p and n sides, diode and triode, crossed about (x, y) 3 um out."""
    positive, negative = driven
    p_node, n_node = summing
    return merge(strip(x - 3, y - 3, [positive], p_node, positive),
                 strip(x + 3, y + 3, ["VG"], p_node, positive),
                 strip(x + 3, y - 3, [negative], n_node, negative),
                 strip(x - 3, y + 3, ["VG"], n_node, negative))


def sink_unit(x, y, node):
    """A sink unit with its nsg gate centred at (x, y), vdd gate below and vss at the bottom."""
    return strip(x, y - 1.0 - STRIP_GAP, ["VDD", "NSG"], "VSS", node)


# summing-node tracks: net, track centre y, pin x, via x and whether its metal2 reaches an isolated well
TRACKS = [("S1P", 20.0, -50.0, [(-10.0, True)]),
          ("S1N", 22.0, -50.0, [(-20.0, True), (0.0, True)]),
          ("S2P", 24.0, -50.0, [(-5.0, True)]),
          ("S2N", 26.0, -50.0, [(-5.4, True), (40.0, False)])]
TRACK_WIDTH = 0.5


def tracks(rows):
    boxes = [(NBULAY, -60, 9, 60, 13)]
    labels = []
    for net, y, pin, vias in rows:
        half = TRACK_WIDTH / 2
        boxes.append((LAYERS["M3"], -60, y - half, 60, y + half))
        boxes.append((METAL3_PIN, pin - 1, y - half, pin + 1, y + half))
        labels.append((METAL3_PIN, pin, y, net))
        for x, well in vias:
            boxes.append((VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095))
            if well:
                boxes.append((LAYERS["M2"], x - 0.15, 11, x + 0.15, y + 0.2))
            else:
                boxes.append((LAYERS["M2"], x - 0.15, y - 0.2, x + 0.15, y + 1.0))
    return boxes, labels


def rarray_case(sinks=None, track_rows=None, replace=None):
    """A small rarray with every matched group, common-centroid unless told otherwise."""
    cells = {"r1": (-30, ("INP", "INN"), ("S1P", "S1N")),
             "rq": (-15, ("V1N", "V1P"), ("S1P", "S1N")),
             "r3": (15, ("OUTN", "OUTP"), ("S1P", "S1N")),
             "r2": (30, ("V1P", "V1N"), ("S2P", "S2N"))}
    parts = []
    for name, (x, driven, summing) in cells.items():
        parts.append(replace[name] if replace and name in replace else cell_quad(x, 0, driven, summing))

    # stack and replica cell about the origin
    parts += [strip(-4, -3, ["VG"], "VCM", "VG"), strip(4, 3, ["VG"], "VCM", "VG"),
              strip(-4, 3, ["VCM"], "VSREF", "VCM"), strip(4, -3, ["VCM"], "VSREF", "VCM"),
              strip(0, 3, ["RT"], "VSREF", "RT"), strip(0, -3, ["VG"], "VSREF", "RT")]

    # sinks about the master at (0, -50)
    units = sinks or {"S1P": [(-20, -50), (20, -50)], "S1N": [(0, -30), (0, -70)],
                      "S2P": [(-30, -50), (30, -50)], "S2N": [(0, -20), (0, -80)]}
    parts.append(sink_unit(0, -50, "NSG"))
    for node, places in units.items():
        parts += [sink_unit(x, y, node) for x, y in places]

    parts.append(tracks(track_rows or TRACKS))
    boxes, labels = merge(*parts)
    boxes.append((NWELL, -40, -90, 40, 5))
    return boxes, labels


def ota1_case(inp=((0, 0), (4, 0)), inn=((12, 0), (16, 0))):
    """Input pair, loads, output devices, cmfb pair and diodes of ota1, the first-stage nodes unlabelled.

    The positive half is wired above the pair and the negative half below it.
    """
    parts = []
    for gate, fingers, side in (("INP", inp, 1), ("INN", inn, -1)):
        xs = [x for x, _ in fingers]
        y = fingers[0][1]
        wire = y + 2.5 * side
        if side > 0:
            parts += [strip(x, y, [gate], "tail", None) for x, _ in fingers]
            parts.append(strip(xs[0], y + 5, ["cmfb", "cmfb"], None, "VSS"))
        else:
            parts += [strip(x, y, [gate], None, "tail") for x, _ in fingers]
            parts.append(strip(xs[0], y - 7, ["cmfb", "cmfb"], "VSS", None))
        parts.append(strip(-6, wire, [None], "VSS", "OUT" + gate[-1]))

        # first-stage node: finger pads, load pad and output gate
        metal = [(LAYERS["M1"], -4.2, wire - 0.2, max(xs) + 0.2, wire + 0.2)]
        for x in xs:
            metal.append((LAYERS["M1"], x - 0.2, min(y + side, wire), x + 0.2, max(y + side, wire)))
        metal.append((LAYERS["M1"], xs[0] - 0.2, min(wire, y + 4 * side), xs[0] + 0.2, max(wire, y + 4 * side)))
        parts.append((metal, []))

    parts += [strip(30, 0, ["CMI"], "ctail", "cmfb"), strip(34, 0, ["VCM"], "ctail", "cmref"),
              strip(30, 8, ["cmfb"], "VSS", "cmfb"), strip(34, 8, ["cmref"], "VSS", "cmref")]
    boxes, labels = merge(*parts)
    boxes.append((NWELL, -10, -12, 40, 12))
    return boxes, labels


def pair(metal, width, run, space):
    layer = LAYERS[metal]
    return [(layer, 0, 0, width, run), (layer, width + space, 0, width + space + 0.3, run)]


class RulesCase(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def draw(self, boxes, name="case.gds", labels=(), cell="top"):
        path = Path(self.folder.name) / name
        shapes = [[layer[0], layer[1], *corners] for layer, *corners in boxes]
        texts = [[layer[0], layer[1], x, y, string] for layer, x, y, string in labels]
        done = subprocess.run([PYTHON, "-c", DRAW, str(path), json.dumps(shapes), json.dumps(texts), cell],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, f"klayout.db under {PYTHON} cannot draw: {done.stderr}")
        return path

    def run_rules(self, path, cell="top"):
        done = subprocess.run([PYTHON, str(RULES), str(path), cell], capture_output=True, text=True)
        self.errors = done.stderr
        figures = {}
        for line in done.stdout.splitlines():
            match = FIGURE.fullmatch(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return done.returncode, figures


class Latchup(RulesCase):

    def tie_at(self, reach):
        # a 1 um n+ active whose far edge is reach um from a substrate tie
        return [(ACTIV, 0, 0, 1, 1), (ACTIV, reach, 0, reach + 1, 1), (PSD, reach - 0.2, -0.2, reach + 1.2, 1.2)]

    def test_tie_at_19_passes(self):
        code, figures = self.run_rules(self.draw(self.tie_at(19)))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["LU.b"], 19.0, delta=0.03)

    def test_tie_at_21_fails(self):
        code, figures = self.run_rules(self.draw(self.tie_at(21)))
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["LU.b"], 21.0, delta=0.03)

    def test_far_end_of_a_long_strip_fails(self):
        # the tie touches the strip's near end, but its far end is 30.5 um away
        code, figures = self.run_rules(self.draw([(ACTIV, 0, 0, 30, 1), (ACTIV, 30.5, 0, 31.5, 1),
                                                  (PSD, 30.3, -0.2, 31.7, 1.2)]))
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["LU.b"], 30.5, delta=0.05)

    def test_nwell_active_needs_no_tie(self):
        code, figures = self.run_rules(self.draw([(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2)]))
        self.assertEqual(code, 0)
        self.assertEqual(figures["LU.b"], 0.0)

    def test_no_tie_fails(self):
        code, _ = self.run_rules(self.draw([(ACTIV, 0, 0, 1, 1)]))
        self.assertEqual(code, 1)


class WideMetal(RulesCase):

    # rule, metal, width of the wide line, run, least space
    CASES = [("M1.e", "M1", 0.4, 2.0, 0.22), ("M1.f", "M1", 11.0, 12.0, 0.6)]
    for metal in ("M2", "M3", "M4", "M5"):
        CASES += [(f"{metal}.e", metal, 0.5, 2.0, 0.24), (f"{metal}.f", metal, 11.0, 12.0, 0.6)]
    CASES.append(("TM2.bR", "TM2", 6.0, 55.0, 5.0))

    def test_space_just_above_passes(self):
        for name, metal, width, run, least in self.CASES:
            with self.subTest(rule=name):
                code, figures = self.run_rules(self.draw(pair(metal, width, run, least + 0.01)))
                self.assertEqual(code, 0)
                self.assertAlmostEqual(figures[name], least + 0.01, places=3)

    def test_space_just_below_fails(self):
        for name, metal, width, run, least in self.CASES:
            with self.subTest(rule=name):
                code, figures = self.run_rules(self.draw(pair(metal, width, run, least - 0.01)))
                self.assertEqual(code, 1)
                self.assertAlmostEqual(figures[name], least - 0.01, places=3)

    def test_two_wide_lines_fail(self):
        # the kit's deck shields this pair and reports nothing
        for metal, least in (("M1", 0.22), ("M2", 0.24)):
            with self.subTest(metal=metal):
                layer = LAYERS[metal]
                space = least - 0.02
                code, figures = self.run_rules(self.draw([(layer, 0, 0, 0.5, 5), (layer, 0.5 + space, 0, 1.0 + space, 5)]))
                self.assertEqual(code, 1)
                self.assertAlmostEqual(figures[f"{metal}.e"], space, places=3)

    def test_short_run_is_not_counted(self):
        code, figures = self.run_rules(self.draw(pair("M2", 0.5, 0.9, 0.21)))
        self.assertEqual(code, 0)
        self.assertEqual(figures["M2.e"], float("inf"))

    def test_narrow_lines_are_not_counted(self):
        code, figures = self.run_rules(self.draw(pair("M1", 0.3, 5.0, 0.2)))
        self.assertEqual(code, 0)
        self.assertEqual(figures["M1.e"], float("inf"))


class Matching(RulesCase):

    def run_case(self, case, cell="rarray"):
        boxes, labels = case
        return self.run_rules(self.draw(boxes, labels=labels, cell=cell), cell)

    def violations(self):
        return {line.split(": ", 1)[1] for line in self.errors.splitlines() if line.startswith("violation: ")}

    def test_common_centroid_quads_pass(self):
        code, figures = self.run_case(rarray_case())
        self.assertEqual(code, 0, self.errors)
        for name in ("r1", "rq", "r3", "r2", "stack", "replica"):
            self.assertAlmostEqual(figures[f"centroid.{name}"], 0.0, places=3)

    def test_side_by_side_cell_fails(self):
        # p on the left column, n on the right, 6 um apart
        side = merge(strip(-33, -3, ["INP"], "S1P", "INP"), strip(-33, 3, ["VG"], "S1P", "INP"),
                     strip(-27, -3, ["INN"], "S1N", "INN"), strip(-27, 3, ["VG"], "S1N", "INN"))
        code, figures = self.run_case(rarray_case(replace={"r1": side}))
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["centroid.r1"], 6.0, places=3)
        self.assertEqual(self.violations(), {"centroid.r1"})

    def test_input_pair_distance(self):
        # two fingers each, centroids at x = 2 and x = 14
        code, figures = self.run_case(ota1_case(), cell="ota1")
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["centroid.input"], 12.0, places=3)
        self.assertAlmostEqual(figures["centroid.load"], math.hypot(12, 12), places=3)
        self.assertAlmostEqual(figures["centroid.cmfb"], 4.0, places=3)
        self.assertAlmostEqual(figures["centroid.diode"], 4.0, places=3)
        self.assertEqual(self.violations(), {"centroid.input", "centroid.load", "centroid.cmfb", "centroid.diode"})

    def test_interleaved_input_pair_meets_its_bound(self):
        # the case's loads, cmfb pair and diodes stay apart, so only they are flagged
        code, figures = self.run_case(ota1_case(inp=((0, 0), (12, 0)), inn=((4, 0), (8, 0))), cell="ota1")
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["centroid.input"], 0.0, places=3)
        self.assertEqual(self.violations(), {"centroid.load", "centroid.cmfb", "centroid.diode"})

    def test_series_chain_is_one_device(self):
        # the p diode as two half-length fingers in series about the single finger's centre
        chain = strip(-33, -3.75, ["INP", "INP"], "S1P", "INP", length=0.5)
        quad = merge(chain, strip(-27, 3, ["VG"], "S1P", "INP"),
                     strip(-27, -3, ["INN"], "S1N", "INN"), strip(-33, 3, ["VG"], "S1N", "INN"))
        code, figures = self.run_case(rarray_case(replace={"r1": quad}))
        self.assertEqual(code, 0, self.errors)
        self.assertAlmostEqual(figures["centroid.r1"], 0.0, places=3)

    def test_sink_sums(self):
        code, figures = self.run_case(rarray_case())
        self.assertEqual(code, 0, self.errors)
        for node, distance, square in (("S1P", 40, 800), ("S1N", 40, 800), ("S2P", 60, 1800), ("S2N", 60, 1800)):
            with self.subTest(node=node):
                self.assertEqual(figures[f"sink.{node}.units"], 2)
                self.assertAlmostEqual(figures[f"sink.{node}.x"], 0.0, places=3)
                self.assertAlmostEqual(figures[f"sink.{node}.y"], 0.0, places=3)
                self.assertAlmostEqual(figures[f"sink.{node}.distance"], distance, places=3)
                self.assertAlmostEqual(figures[f"sink.{node}.square"], square, places=3)

    def test_uneven_sinks_fail(self):
        # one s1n unit 2 um further down: centroid 1 um low, 2 um more distance, 84 um2 more square
        sinks = {"S1P": [(-20, -50), (20, -50)], "S1N": [(0, -30), (0, -72)],
                 "S2P": [(-30, -50), (30, -50)], "S2N": [(0, -20), (0, -80)]}
        code, figures = self.run_case(rarray_case(sinks=sinks))
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["sink.S1N.y"], -1.0, places=3)
        self.assertAlmostEqual(figures["sink.S1N.distance"], 42.0, places=3)
        self.assertAlmostEqual(figures["sink.S1N.square"], 884.0, places=3)
        self.assertAlmostEqual(figures["sink.S1.centroid"], 1.0, places=3)
        self.assertAlmostEqual(figures["sink.S1.distance"], -2.0, places=3)
        self.assertAlmostEqual(figures["sink.S1.square"], -84.0, places=3)
        self.assertEqual(self.violations(), {"sink.S1.centroid", "sink.S1.distance"})

    def test_track_resistance(self):
        code, figures = self.run_case(rarray_case())
        self.assertEqual(code, 0, self.errors)
        self.assertAlmostEqual(figures["track.S1P"], METAL3_SHEET * 40 / TRACK_WIDTH, places=3)
        self.assertAlmostEqual(figures["track.S1N"], METAL3_SHEET * 40 / TRACK_WIDTH, places=3)
        self.assertAlmostEqual(figures["track.S1"], 0.0, places=3)
        # the via at x = 40 stays out, as its metal2 reaches no isolated well
        self.assertAlmostEqual(figures["track.S2N"], METAL3_SHEET * 44.6 / TRACK_WIDTH, places=3)
        self.assertAlmostEqual(figures["track.S2"], METAL3_SHEET * 0.4 / TRACK_WIDTH, places=3)

    def test_track_difference_over_bound_fails(self):
        rows = [row if row[0] != "S1N" else ("S1N", 22.0, -50.0, [(-20.0, True), (6.0, True)]) for row in TRACKS]
        code, figures = self.run_case(rarray_case(track_rows=rows))
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["track.S1N"], METAL3_SHEET * 43 / TRACK_WIDTH, places=3)
        self.assertAlmostEqual(figures["track.S1"], -METAL3_SHEET * 3 / TRACK_WIDTH, places=3)
        self.assertEqual(self.violations(), {"track.S1"})

    def test_bent_track_is_an_error(self):
        boxes, labels = rarray_case()
        boxes.append((LAYERS["M3"], 50, 20, 50.5, 21.5))
        code, figures = self.run_case((boxes, labels))
        self.assertEqual(code, 2)
        self.assertIn("S1P", self.errors)
        self.assertEqual(figures, {})

    def test_missing_label_is_an_error(self):
        boxes, labels = rarray_case()
        cases = {"pin": [label for label in labels if not (label[0] == METAL3_PIN and label[3] == "S2N")],
                 "device net": [label for label in labels if label[3] != "RT"]}
        for what, kept in cases.items():
            with self.subTest(label=what):
                code, figures = self.run_case((boxes, kept))
                self.assertEqual(code, 2)
                self.assertEqual(figures, {})

    def test_missing_group_is_an_error(self):
        boxes, labels = ota1_case()
        kept = [label for label in labels if label[3] != "CMI"]
        code, figures = self.run_case((boxes, kept), cell="ota1")
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})

    def test_other_cells_are_not_matched(self):
        boxes, labels = rarray_case()
        code, figures = self.run_case((boxes, labels), cell="top")
        self.assertEqual(code, 0, self.errors)
        self.assertNotIn("centroid.r1", figures)


class BadInput(RulesCase):

    def test_missing_file_fails(self):
        code, figures = self.run_rules(Path(self.folder.name) / "absent.gds")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_garbled_file_fails(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
        code, figures = self.run_rules(path)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_truncated_file_fails(self):
        good = self.draw(pair("M1", 0.4, 2.0, 0.3))
        path = Path(self.folder.name) / "truncated.gds"
        path.write_bytes(good.read_bytes()[:60])
        code, figures = self.run_rules(path)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_cell_fails(self):
        code, figures = self.run_rules(self.draw(pair("M1", 0.4, 2.0, 0.3)), cell="other")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
