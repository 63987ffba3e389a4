import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from command import BenchError  # noqa: E402
from model_bench import filter_deck, fit_amplifier, nodesets, operating_point, read_columns  # noqa: E402
from pearl_trim import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class Benches(unittest.TestCase):

    def written(self, name, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / name
        path.write_text(text)
        return path

    def test_columns_by_name(self):
        path = self.written("cells.txt", " v-sweep  drop  level  current\n 1  0.5  2.0  1e-6\n 2  0.6  2.0  2e-6\n")
        columns = read_columns(path, ["current", "drop"])
        self.assertEqual(list(columns["drop"]), [0.5, 0.6])
        self.assertEqual(list(columns["current"]), [1e-6, 2e-6])

    def test_garbled_or_missing_columns_fail(self):
        for text in (" drop  current\n 0.5  x\n", " drop  current\n 0.5\n", " drop  level\n 0.5  2.0\n",
                     " drop  current\n 0.5  nan\n"):
            with self.subTest(text=text), self.assertRaises(BenchError):
                read_columns(self.written("cells.txt", text), ["drop", "current"])
        with self.assertRaises(BenchError):
            read_columns(CASES / "no_such_file.txt", ["drop"])

    def test_two_pole_gain_is_recovered(self):
        amplifier = model.Amplifier(gain=2e4, unity_hz=200e3, pole2_hz=60e3)
        frequency = np.logspace(0, 8, 81)
        gain = amplifier(2j * np.pi * frequency)
        lines = "".join(f" {f:.10e}  {g.real:.10e}  {g.imag:.10e}\n" for f, g in zip(frequency, gain))
        fitted, misfit = fit_amplifier(self.written("gain.txt", " frequency  gain_re  gain_im\n" + lines))
        self.assertAlmostEqual(fitted.gain / 2e4, 1, places=3)
        self.assertAlmostEqual(fitted.unity_hz / 200e3, 1, places=3)
        self.assertAlmostEqual(fitted.pole2_hz / 60e3, 1, places=2)
        self.assertLess(misfit, 1e-4)

    def test_operating_point_and_its_seeds(self):
        path = self.written("operating_point.txt", "xdut.xbody.xtune.ad = 2.5\nxdut.vg = 2.7\n"
                                                   "n.xdut.x1.nsg13_hv_nmos#bi = 0.0\nvdd#branch = -1e-5\n")
        voltages = operating_point(path)
        self.assertEqual(voltages["xdut.vg"], 2.7)
        self.assertNotIn("vdd#branch", voltages)
        lines = nodesets(voltages, {"xdut.xbody.xtune.": "xtune.", "xdut.vg": "vg"}).splitlines()
        self.assertEqual(sorted(lines), [".nodeset v(vg)=2.7", ".nodeset v(xtune.ad)=2.5"])

    def test_unreadable_operating_point_fails(self):
        with self.assertRaises(BenchError):
            operating_point(self.written("operating_point.txt", "xdut.vg 2.7\n"))
        with self.assertRaises(BenchError):
            nodesets({"other": 1.0}, {"xdut.vg": "vg"})


class FilterDeck(unittest.TestCase):

    # the seeds must be printed at the corner's conditions, before the dac's run at 27 C and 3.3 V
    def test_print_comes_before_the_dac_run(self):
        deck = filter_deck("* drift\n.include /b/levels.inc\n.include /b/dac_trim.inc\n\n.end\n")
        self.assertLess(deck.index("print all > operating_point.txt"), deck.index("dac_trim.inc"))
        self.assertGreater(deck.index("print all"), deck.index("levels.inc"))

    def test_deck_without_the_dac_run_fails(self):
        with self.assertRaisesRegex(BenchError, "dac_trim.inc exactly once"):
            filter_deck("* drift\n.include /b/levels.inc\n.end\n")


if __name__ == "__main__":
    unittest.main()
