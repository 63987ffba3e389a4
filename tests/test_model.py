import copy
import json
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from pearl_trim import model

CASES = Path(__file__).resolve().parent / "cases"

# a cell and levels that give g = 3 uS: K (Ub - 2 VT) with n = 1 and the drop on the diode's knee
IDEAL_CELL = model.Cell(k=3e-6, vt=0.6, n=1.0)
IDEAL_LEVELS = model.Levels(vg=2.6, vcm=1.4, inputs=1.4, summing1=0.4, summing2=0.4)


def butterworth_db(frequency, corner):
    return -10 * np.log10(1 + (frequency / corner) ** 4)


def ideal_biquad(c1=170e-12, c2=340e-12, cell=IDEAL_CELL):
    return model.Biquad(cell=cell, levels=IDEAL_LEVELS, c1=c1, c2=c2)


class Cells(unittest.TestCase):

    def test_unit_slope_cell_is_k_times_ub_minus_two_vt(self):
        level = IDEAL_LEVELS.vg - IDEAL_LEVELS.summing1
        for drop in (0.8, 1.0, 1.2):
            self.assertAlmostEqual(IDEAL_CELL.conductance(drop, level), 3e-6 * (level - 1.2), delta=1e-15)

    def test_fit_returns_the_cell_it_was_given(self):
        cell = model.Cell(k=4.1e-6, vt=0.656, n=1.26)
        drop, level = np.meshgrid(np.linspace(0.9, 1.1, 11), [2.3, 2.35, 2.4])
        fitted, residual = model.fit_cell(drop.ravel(), level.ravel(), cell.current(drop, level).ravel())
        self.assertAlmostEqual(fitted.k / cell.k, 1, places=6)
        self.assertAlmostEqual(fitted.vt, cell.vt, places=5)
        self.assertAlmostEqual(fitted.n, cell.n, places=5)
        self.assertLess(residual, 1e-6)

    def test_fit_refuses_a_single_level(self):
        drop = np.linspace(0.9, 1.1, 11)
        with self.assertRaises(model.ModelError):
            model.fit_cell(drop, np.full(11, 2.4), IDEAL_CELL.current(drop, 2.4))

    def test_fit_refuses_a_value_that_is_not_finite(self):
        drop, level = np.meshgrid(np.linspace(0.9, 1.1, 5), [2.3, 2.4])
        current = IDEAL_CELL.current(drop, level).ravel()
        current[3] = math.nan
        with self.assertRaises(model.ModelError):
            model.fit_cell(drop.ravel(), level.ravel(), current)

    def test_stack_of_one_over_one_adds_two_overdrives(self):
        # one device each, n = 1: I = K/2 (VGS - VT)^2, so each level is VT + sqrt(2 I / K)
        level = model.stack_level(IDEAL_CELL, 1.5e-6, top=1, bottom=1)
        self.assertAlmostEqual(float(level), 2 * (0.6 + 1.0), places=9)


class Biquads(unittest.TestCase):

    def test_ideal_parts_give_a_butterworth(self):
        biquad = ideal_biquad()
        f0, q, gain = biquad.ideal()
        self.assertAlmostEqual(f0, 3e-6 / (2 * math.pi * math.sqrt(170e-12 * 340e-12)), delta=1e-6)
        self.assertAlmostEqual(q, 1 / math.sqrt(2), places=9)
        self.assertAlmostEqual(gain, 1, places=12)
        # the benches' -3.01 dB point lies a hair below f0, where 10 log(2) = 3.0103 dB would be
        self.assertAlmostEqual(biquad.corner_hz() / f0, (10 ** (3.01 / 10) - 1) ** 0.25, places=7)
        frequency = np.array([100, 1000, 2000, 5000, 20000.0])
        self.assertTrue(np.allclose(biquad.gain_db(frequency), butterworth_db(frequency, f0), atol=1e-6))

    def test_twice_c2_halves_the_corner_and_twice_c1_keeps_it(self):
        # the -3 dB point of this biquad is insensitive to C1 to first order, and C2 sets it
        base = ideal_biquad().corner_hz()
        # Q falls to 1/2, where the -3 dB point is sqrt(sqrt(2) - 1) of an f0 that falls by sqrt(2)
        self.assertAlmostEqual(ideal_biquad(c2=680e-12).corner_hz() / base, math.sqrt(math.sqrt(2) - 1) / math.sqrt(2),
                               places=4)
        self.assertAlmostEqual(ideal_biquad(c1=340e-12, c2=680e-12).corner_hz() / base, 0.5, places=6)

    def test_twice_k_doubles_the_corner(self):
        base = ideal_biquad().corner_hz()
        doubled = ideal_biquad(cell=model.Cell(k=6e-6, vt=0.6, n=1.0)).corner_hz()
        self.assertAlmostEqual(doubled / base, 2, places=6)

    def test_slow_ota_lowers_the_corner(self):
        base = ideal_biquad().corner_hz()
        slow = model.Biquad(cell=IDEAL_CELL, levels=IDEAL_LEVELS, c1=170e-12, c2=340e-12,
                            ota1=model.Amplifier(gain=1e4, unity_hz=200e3, pole2_hz=1e6),
                            ota2=model.Amplifier(gain=1e4, unity_hz=200e3, pole2_hz=1e6)).corner_hz()
        self.assertLess(slow, base)
        self.assertGreater(slow, 0.9 * base)

    def test_node_noise_is_referred_through_r1(self):
        # a differential current i at node 1 stands for 2 i / g at the differential input
        biquad = ideal_biquad()
        frequency = np.array([10.0, 100.0, 1000.0])
        current = math.sqrt(4 * 1.380649e-23 * 300 * 3e-6)
        density, shares = biquad.input_noise(frequency, np.full(3, current), np.zeros(3), np.zeros(3),
                                             np.zeros(3))
        self.assertTrue(np.allclose(density, 2 * current / 3e-6, rtol=1e-9))
        self.assertAlmostEqual(shares["node1"][0], 1, places=12)

    def test_ota_offset_gains_of_an_ideal_biquad(self):
        # OTA1's error shows at the output times the node's conductance over R3's, OTA2's through R2 and R3
        gains = ideal_biquad().offset_gains()
        node1 = ideal_biquad().conductances()["node1"]
        self.assertAlmostEqual(gains["ota1"], node1 / 3e-6, places=6)
        self.assertAlmostEqual(gains["node1"], 1 / 3e-6, delta=1)


def parameters():
    return {
        "code": 12,
        "cell": {"k": 3e-6, "vt": 0.6, "n": 1.0},
        "levels": {"vg": 2.6, "vcm": 1.4, "inputs": 1.4, "summing1": 0.4, "summing2": 0.4},
        "capacitors": {"c1": 170e-12, "c2": 340e-12},
        "sinks": {"node1": 0.0, "node2": 0.0},
        "ota1": {"gain": 1e9, "unity_hz": 1e12, "pole2_hz": 1e15},
        "ota2": {"gain": 1e9, "unity_hz": 1e12, "pole2_hz": 1e15},
        "noise": {"frequency": [10.0, 100.0, 1000.0, 2500.0], "node1": [1e-13] * 4, "node2": [0.0] * 4,
                  "ota1": [0.0] * 4, "ota2": [0.0] * 4},
    }


class ParameterFiles(unittest.TestCase):

    def written(self, values):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "model_parameters.json"
        path.write_text(json.dumps(values))
        return path

    def test_round_trip_gives_the_ideal_corner(self):
        path = self.written(parameters())
        biquad = model.biquad(model.read_parameters(path))
        self.assertAlmostEqual(biquad.corner_hz() / biquad.ideal()[0], (10 ** (3.01 / 10) - 1) ** 0.25, places=6)

    def test_white_node_noise_integrates_to_its_band(self):
        total, shares = model.input_noise_rms(parameters())
        self.assertAlmostEqual(total, 2e-13 / 3e-6 * math.sqrt(1990), delta=1e-9)
        self.assertAlmostEqual(shares["node1"], 1, places=6)

    def test_garbled_file_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_parameters(CASES / "model_bad_garbled.json")

    def test_missing_file_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_parameters(CASES / "model_no_such_file.json")

    def test_each_fault_fails(self):
        faults = {
            "missing section": lambda values: values.pop("cell"),
            "text for a number": lambda values: values["levels"].update(vg="2.6"),
            "negative capacitor": lambda values: values["capacitors"].update(c2=-340e-12),
            "infinite gain": lambda values: values["ota1"].update(gain=math.inf),
            "code out of range": lambda values: values.update(code=32),
            "code as a fraction": lambda values: values.update(code=12.5),
            "short noise list": lambda values: values["noise"]["ota2"].pop(),
            "falling frequencies": lambda values: values["noise"].update(frequency=[10.0, 1000.0, 100.0, 2500.0]),
        }
        for name, fault in faults.items():
            with self.subTest(fault=name):
                values = copy.deepcopy(parameters())
                fault(values)
                with self.assertRaises(model.ModelError):
                    model.read_parameters(self.written(values))


if __name__ == "__main__":
    unittest.main()


class Distortion(unittest.TestCase):

    def curve(self, cubic=0.0):
        drop = np.linspace(0.6, 1.4, 161)
        current = IDEAL_CELL.current(drop, 2.2) - cubic * (drop - 1.0) ** 3
        return model.PairCurve(drop, current, 1.0)

    def test_square_law_pair_is_linear(self):
        curve = self.curve()
        self.assertLess(model.thd_db(curve, curve, 170e-12, 340e-12, 0.8, 500), -150)

    def test_cubic_third_harmonic_rises_12_db_for_twice_the_amplitude(self):
        curve = self.curve(cubic=1e-6)
        low = model.thd_db(curve, curve, 170e-12, 340e-12, 0.4, 500)
        high = model.thd_db(curve, curve, 170e-12, 340e-12, 0.8, 500)
        self.assertAlmostEqual(high - low, 20 * math.log10(4), delta=0.3)

    def test_swing_beyond_the_sweep_fails(self):
        curve = self.curve(cubic=1e-6)
        with self.assertRaises(model.ModelError):
            model.thd_db(curve, curve, 170e-12, 340e-12, 2.0, 500)
