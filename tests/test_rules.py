import json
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
PSD = (14, 0)
NWELL = (31, 0)
LAYERS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}

DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for layer, datatype, x1, y1, x2, y2 in json.loads(sys.argv[2]):
    index = layout.layer(layer, datatype)
    top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""


def pair(metal, width, run, space):
    layer = LAYERS[metal]
    return [(layer, 0, 0, width, run), (layer, width + space, 0, width + space + 0.3, run)]


class RulesCase(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def draw(self, boxes, name="case.gds"):
        path = Path(self.folder.name) / name
        shapes = [[layer[0], layer[1], *corners] for layer, *corners in boxes]
        done = subprocess.run([PYTHON, "-c", DRAW, str(path), json.dumps(shapes)],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, f"klayout.db under {PYTHON} cannot draw: {done.stderr}")
        return path

    def run_rules(self, path, cell="top"):
        done = subprocess.run([PYTHON, str(RULES), str(path), cell], capture_output=True, text=True)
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
