import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from plots import (PlotError, code_records, read_codes, read_figure, read_limits, read_response,  # noqa: E402
                   read_spectrum, read_temperature, shape_runs, thd_runs)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
ORDER = ["tt", "ss", "ff", "sf", "fs"]


def run_cli(*arguments):
    return subprocess.run([sys.executable, "doc/plots.py", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def make_run(folder, temp, files):
    """A run folder as signoff sim leaves it, with the given files copied from tests/cases."""
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {temp:g} C\n.temp {temp:g}\n.param vdd=3.3\n")
    (folder / "cells.spice").write_text("* The cells of bench x\n* rarray, extracted by Magic\n")
    for name, case in files.items():
        shutil.copy(CASES / case, folder / name)


class KnownValues(unittest.TestCase):

    def test_response(self):
        frequency, relative, ideal = read_response(CASES / "plots_response.txt")
        self.assertEqual(frequency, [10.0, 2000.0, 1e6])
        self.assertEqual(relative[1], -3.01)
        self.assertEqual(ideal[2], -107.95)

    def test_spectrum(self):
        frequency, density = read_spectrum(CASES / "plots_noise_spectrum.txt")
        self.assertEqual(frequency, [10.0, 100.0, 2000.0])
        self.assertEqual(density, [2.5e-6, 8e-7, 6e-7])

    def test_codes_with_empty_fields(self):
        rows = read_codes(CASES / "plots_codes.csv")
        self.assertEqual([row[0] for row in rows], [0, 1, 2, 3])
        self.assertEqual(rows[1], (1, 1.24, None))
        self.assertEqual(rows[2], (2, None, 1.262))

    def test_printed_figure(self):
        self.assertEqual(read_figure(CASES / "plots_thd_run.log", "thd_db"), -51.234)

    def test_limits(self):
        corners, limit = read_limits()
        self.assertEqual(corners, ORDER)
        self.assertEqual(limit, -46)

    def test_thd_runs_by_corner_and_temperature(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder) / "spec" / "thd"
            for name, temp in (("ss_temp_85.0", 85), ("tt_temp_85.0", 85), ("tt_temp_-40.0", -40)):
                make_run(runs / name, temp, {"run.log": "plots_thd_run.log"})
            title, points = thd_runs(folder, ORDER)
        self.assertEqual(title, "thd --corner tt,ss --at temp=-40,85, extracted core")
        self.assertEqual(points, [("tt", [(-40.0, -51.234), (85.0, -51.234)]), ("ss", [(85.0, -51.234)])])

    def test_records(self):
        with tempfile.TemporaryDirectory() as folder:
            for corner in ("ss", "tt"):
                (Path(folder) / corner).mkdir()
                shutil.copy(CASES / "plots_codes.csv", Path(folder) / corner / "codes.csv")
            title, records = code_records(folder, ORDER)
        self.assertEqual(title, f"make records ({Path(folder).name}), corners tt,ss: model, transistors at the held code")
        self.assertEqual([corner for corner, _ in records], ["tt", "ss"])


class BadInput(unittest.TestCase):

    def check_refused(self, reader, name, words):
        with self.assertRaises(PlotError) as caught:
            reader(CASES / name)
        self.assertIn(words, str(caught.exception))

    def test_garbled_response_line(self):
        self.check_refused(read_response, "plots_response_garbled.txt", "line 3")

    def test_nan_in_spectrum(self):
        self.check_refused(read_spectrum, "plots_noise_nan.txt", "line 3")

    def test_wrong_header(self):
        self.check_refused(read_response, "plots_noise_spectrum.txt", "header")

    def test_garbled_codes_line(self):
        self.check_refused(read_codes, "plots_codes_garbled.csv", "line 3")

    def test_missing_files(self):
        for reader in (read_response, read_spectrum, read_codes, read_temperature):
            self.check_refused(reader, "plots_absent.txt", "no such file")

    def test_figure_printed_twice(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text("thd_db = -50\nthd_db = -51\n")
            with self.assertRaises(PlotError):
                read_figure(log, "thd_db")

    def test_run_without_its_output(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder) / "spec" / "shape"
            make_run(runs / "tt", 27, {"response.txt": "plots_response.txt"})
            make_run(runs / "ss", -40, {})
            with self.assertRaises(PlotError) as caught:
                shape_runs(folder, ORDER)
        self.assertIn("ss", str(caught.exception))

    def test_missing_folder_fails_the_command(self):
        run = run_cli("--records", "build/no_records", "--out", "doc")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("build/no_records: no such folder", run.stderr)

    def test_readers_need_no_matplotlib(self):
        run = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, 'doc'); import plots; "
                              "print('matplotlib' in sys.modules)"], cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(run.stdout.strip(), "False", run.stderr)


if __name__ == "__main__":
    unittest.main()
