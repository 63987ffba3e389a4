import subprocess
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from noise_split import SplitError, read_sources, split  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def shares(text):
    total, devices = read_sources(text)
    return {group: 100 * power / total ** 2 for group, power in split(devices).items()}


def four_equal(*devices):
    """A listing of four devices of 1 uV each under the filter's body, 2 uV in all."""
    lines = ["inoise_total = 2.0e-06"]
    lines += [f"inoise_total_n.xdut.xbody.{device}.nsg13_hv_nmos = 1.0e-06" for device in devices]
    return "\n".join(lines)


def run_cli(name):
    return subprocess.run([sys.executable, "benches/noise_split.py", str(CASES / name)],
                          cwd=ROOT, capture_output=True, text=True)


class KnownAnswer(unittest.TestCase):

    def setUp(self):
        self.text = (CASES / "noise_known.txt").read_text()

    def test_shares_add_as_squares(self):
        result = shares(self.text)
        self.assertAlmostEqual(result["cells"], 36.0, places=6)
        self.assertAlmostEqual(result["sink_devices"], 16.0, places=6)
        self.assertAlmostEqual(result["sink_degeneration"], 16.0, places=6)
        self.assertAlmostEqual(result["ota1_pair"], 16.0, places=6)
        self.assertAlmostEqual(result["ota2_rest"], 16.0, places=6)
        self.assertEqual(result["replica"], 0.0)
        self.assertAlmostEqual(sum(result.values()), 100.0, places=6)

    def test_either_order(self):
        lines = self.text.splitlines()
        self.assertEqual(shares("\n".join(reversed(lines))), shares(self.text))

    def test_replica_cell_is_not_a_signal_cell(self):
        _, devices = read_sources(self.text)
        self.assertIn("n.xdut.xcore.xrcd.xf1.nsg13_hv_nmos", devices)
        self.assertEqual(shares(self.text)["replica"], 0.0)

    def test_series_sink_devices_and_long_stacks(self):
        result = shares(four_equal("xcore.xk1p1.xm1", "xcore.xk1p1.xm2", "xcore.xk1p1.xr1", "xcore.xk1p1.xr12"))
        self.assertAlmostEqual(result["sink_devices"], 50.0, places=6)
        self.assertAlmostEqual(result["sink_degeneration"], 50.0, places=6)
        self.assertEqual(result["other"], 0.0)

    def test_extracted_ota1_is_not_its_schematic(self):
        result = shares(four_equal("xota1.x12", "xota1.x130", "xota1.xmp1", "xota1.xmn3a"))
        self.assertAlmostEqual(result["ota1_extracted"], 50.0, places=6)
        self.assertAlmostEqual(result["ota1_pair"], 25.0, places=6)
        self.assertAlmostEqual(result["ota1_rest"], 25.0, places=6)

    def test_command_prints_percent(self):
        run = run_cli("noise_known.txt")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("noise_cells_pct = 36.00", run.stdout)


class BadInput(unittest.TestCase):

    def check_refused(self, name, words):
        with self.assertRaises(SplitError) as caught:
            read_sources((CASES / name).read_text())
        self.assertIn(words, str(caught.exception))
        run = run_cli(name)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("_pct =", run.stdout)

    def test_nan(self):
        self.check_refused("noise_bad_nan.txt", "negative or nan")

    def test_negative(self):
        self.check_refused("noise_bad_negative.txt", "negative or nan")

    def test_garbled(self):
        self.check_refused("noise_bad_garbled.txt", "not a noise figure")

    def test_no_total(self):
        self.check_refused("noise_bad_no_total.txt", "no inoise_total")

    def test_missing_device(self):
        self.check_refused("noise_bad_missing_device.txt", "add to")

    def test_missing_file(self):
        run = run_cli("no_such_file.txt")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("does not exist", run.stderr)


if __name__ == "__main__":
    unittest.main()
