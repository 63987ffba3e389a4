"""The command benches' own picks and readers: worst of unequal values in both orders, and bad input."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from command import BenchError, figure, with_cap  # noqa: E402
from nodeset import by_conditions, by_process, dac_template  # noqa: E402
from noise_bench import worse_end  # noqa: E402
from trim_bench import furthest_corner  # noqa: E402


class WorstPicks(unittest.TestCase):

    def test_noise_takes_the_larger_end_in_either_order(self):
        self.assertEqual(worse_end({"bcs": 40.9, "wcs": 39.8}), "bcs")
        self.assertEqual(worse_end({"wcs": 39.8, "bcs": 40.9}), "bcs")
        self.assertEqual(worse_end({"bcs": 34.4, "wcs": 38.4}), "wcs")
        self.assertEqual(worse_end({"wcs": 38.4, "bcs": 34.4}), "wcs")

    def test_noise_without_figures_fails(self):
        with self.assertRaises(BenchError):
            worse_end({})

    def test_trim_takes_the_corner_furthest_from_nominal_on_either_side(self):
        self.assertEqual(furthest_corner([1.9884, 2.0053]), 1.9884)
        self.assertEqual(furthest_corner([2.0053, 1.9884]), 1.9884)
        self.assertEqual(furthest_corner([1.9994, 2.0100]), 2.0100)
        self.assertEqual(furthest_corner([2.0100, 1.9994]), 2.0100)

    def test_trim_without_corners_fails(self):
        with self.assertRaises(BenchError):
            furthest_corner([])


class Readers(unittest.TestCase):

    def test_figure_reads_one_value(self):
        self.assertEqual(figure("x\ninput_uvrms = 39.615\ny", "input_uvrms"), 39.615)

    def test_missing_figure_fails(self):
        with self.assertRaises(BenchError):
            figure("input_bcs_uvrms = 39.6", "input_uvrms")

    def test_repeated_figure_fails(self):
        with self.assertRaises(BenchError):
            figure("trim_code = 10\ntrim_code = 11", "trim_code")

    def test_garbled_figure_fails(self):
        with self.assertRaises(BenchError):
            figure("input_uvrms = 3..9e-5", "input_uvrms")

    def test_cap_corner_is_replaced(self):
        header = ".lib /kit/cornerCAP.lib cap_typ\n.temp 27"
        self.assertEqual(with_cap(header, "bcs"), ".lib /kit/cornerCAP.lib cap_bcs\n.temp 27")

    def test_header_without_cap_corner_fails(self):
        with self.assertRaises(BenchError):
            with_cap(".temp 27", "bcs")


class NodesetTemplates(unittest.TestCase):

    def test_dac_nodes_follow_their_own_bit(self):
        self.assertEqual(dac_template("xdut.xbody.xtune.d2"),
                         (2, "xdut.xbody.xtune.d4", "xdut.xbody.xtune.d0"))
        self.assertEqual(dac_template("xdut.xbody.xtune.xs3.tb"),
                         (3, "xdut.xbody.xtune.xs4.tb", "xdut.xbody.xtune.xs0.tb"))
        self.assertEqual(dac_template("xdut.xbody.xtune.xu1b.n2"),
                         (1, "xdut.xbody.xtune.xu4a.n2", "xdut.xbody.xtune.xu0a.n2"))

    def test_other_nodes_are_not_dac_nodes(self):
        for name in ("xdut.vg", "xdut.xbody.xtune.ad", "xdut.xbody.xtune.xu4a", "xdut.xbody.xcore.xr1pd.n1"):
            self.assertIsNone(dac_template(name))

    def test_process_chain_falls_back_to_tt(self):
        selectors = {"tt": 1.4, "ss": 1.0, "ff": 1.9, "sf": 1.2, "fs": 1.6}
        lines = by_process(selectors, {"tt": ["T"], "ss": ["S"], "ff": ["F"]})
        self.assertEqual(lines, [
            ".if (abs(sg13g2_hv_nmos_dphibo-1.0)<1e-6)", "S",
            ".elseif (abs(sg13g2_hv_nmos_dphibo-1.9)<1e-6)", "F",
            ".else", "T", ".endif",
        ])

    def test_process_chain_without_tt_has_no_fallback(self):
        selectors = {"tt": 1.4, "ss": 1.0, "ff": 1.9, "sf": 1.2, "fs": 1.6}
        lines = by_process(selectors, {"sf": ["M"]})
        self.assertEqual(lines, [".if (abs(sg13g2_hv_nmos_dphibo-1.2)<1e-6)", "M", ".endif"])

    def test_conditions_chain_keys_process_supply_and_temperature(self):
        selectors = {"tt": 1.4, "ss": 1.0}
        blocks = [(("ss", {"temp": -40, "vdd": 3.0}), ["A"]), (("tt", {"temp": 85, "vdd": 3.6}), ["B"])]
        self.assertEqual(by_conditions(selectors, blocks), [
            ".if (abs(sg13g2_hv_nmos_dphibo-1.0)<1e-6 && abs(vdd-3.0)<1e-6 && abs(nodeset_temp-(-40))<0.5)", "A",
            ".elseif (abs(sg13g2_hv_nmos_dphibo-1.4)<1e-6 && abs(vdd-3.6)<1e-6 && abs(nodeset_temp-(85))<0.5)", "B",
            ".endif",
        ])


if __name__ == "__main__":
    unittest.main()
