import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from area_bench import NETLISTS, TOP, core_size, devices, mim_drawn, read_subcircuits, total  # noqa: E402
from command import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# a 10 by 5 box and, at (20, 30), a cell holding a 2 by 2 box
DRAW = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
part = layout.create_cell("part")
layer = layout.layer(8, 0)
top.shapes(layer).insert(db.DBox(0, 0, 10, 5))
part.shapes(layer).insert(db.DBox(0, 0, 2, 2))
top.insert(db.DCellInstArray(part.cell_index(), db.DTrans(db.DVector(20, 30))))
layout.write(sys.argv[1])
"""


def known():
    return devices(read_subcircuits([CASES / "area_known.spice"]), "top", drawn=("core",))


class KnownAnswer(unittest.TestCase):

    # 40 um2 in four fingers, 3 um2, and five units of 10 um2 (three placed once and one with m=2)
    def test_gate_area_counts_every_placement(self):
        self.assertAlmostEqual(total(known(), {"mos"}), 93.0, places=9)

    # two segments of 0.5 um by 10 um
    def test_resistor_counts_its_bends(self):
        self.assertAlmostEqual(total(known(), {"resistor"}), 10.0, places=9)

    def test_mim_plate_and_edge(self):
        found = known()
        self.assertAlmostEqual(total(found, {"mim"}), 200.0, places=9)
        self.assertAlmostEqual(mim_drawn(found, edge=1.0), 22.0 * 12.0, places=9)

    def test_wells_drawn_cells_and_wire_loads_are_left_out(self):
        placed = {}
        for part in known():
            placed[part.kind] = placed.get(part.kind, 0) + part.count
        self.assertEqual(placed, {"mos": 7, "resistor": 1, "mim": 1})

    # five pnps at the kit's default collector area
    def test_bipolar_counts_every_placement(self):
        found = devices(read_subcircuits([CASES / "area_bipolar.spice"]), "top")
        self.assertAlmostEqual(total(found, {"bipolar"}), 5 * 13.33, places=9)

    def test_width_from_the_subcircuit_parameter(self):
        found = devices(read_subcircuits([CASES / "area_parameters.spice"]), "top")
        self.assertAlmostEqual(total(found, {"mos"}), 30.0, places=9)

    def test_expression_fails(self):
        with self.assertRaisesRegex(BenchError, "does not evaluate"):
            devices(read_subcircuits([CASES / "area_parameters.spice"]), "expression")

    def test_sized_bipolar_fails(self):
        with self.assertRaisesRegex(BenchError, "only at the kit's default size"):
            devices(read_subcircuits([CASES / "area_bipolar.spice"]), "sized")

    def test_undeclared_drawn_cell_fails(self):
        with self.assertRaisesRegex(BenchError, "unknown device or subcircuit core"):
            devices(read_subcircuits([CASES / "area_known.spice"]), "top", drawn=())


class BadInput(unittest.TestCase):

    def check(self, name, message):
        with self.assertRaisesRegex(BenchError, message):
            devices(read_subcircuits([CASES / name]), "top")

    def test_garbled_number(self):
        self.check("area_bad_number.spice", r"area_bad_number.spice:4: '4uu' is not a number")

    def test_parameter_apart_from_its_value(self):
        self.check("area_bad_parameter.spice", "garbled parameter 'w='")

    def test_unknown_model(self):
        self.check("area_bad_unknown.spice", "unknown device or subcircuit sg13_hv_nfet")

    def test_subcircuit_without_end(self):
        self.check("area_bad_open.spice", "subcircuit top has no .ends")

    def test_missing_netlist(self):
        self.check("area_missing.spice", "no netlist .*area_missing.spice")

    def test_missing_top(self):
        with self.assertRaisesRegex(BenchError, "no subcircuit lpf"):
            devices(read_subcircuits([CASES / "area_known.spice"]), "lpf")

    def test_missing_layout(self):
        with self.assertRaisesRegex(BenchError, "no layout .*; run make layout"):
            core_size(CASES / "area_missing.gds", "rarray")


class CoreSize(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.layout = Path(folder.name) / "core.gds"
        done = subprocess.run([PYTHON, "-c", DRAW, str(self.layout)], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, f"klayout.db under {PYTHON} cannot draw: {done.stderr}")

    def test_bounding_box_takes_in_placed_cells(self):
        width, height = core_size(self.layout, "core")
        self.assertAlmostEqual(width, 22.0, places=6)
        self.assertAlmostEqual(height, 32.0, places=6)

    def test_missing_cell(self):
        with self.assertRaisesRegex(BenchError, "has no cell rarray"):
            core_size(self.layout, "rarray")


class ProjectNetlists(unittest.TestCase):

    def test_every_card_is_read(self):
        found = devices(read_subcircuits(NETLISTS), TOP)
        self.assertGreater(total(found, {"mos"}), 0)
        self.assertGreater(total(found, {"mim"}), 0)


if __name__ == "__main__":
    unittest.main()
