import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from pearl_trim.trim import TARGET_DB, TrimError, choose_code, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return str(CASES / name)


def nearest(pairs, distance):
    return min(pairs, key=lambda pair: (distance(pair[1]), pair[0]))[0]


def run_cli(path):
    return subprocess.run([sys.executable, "-m", "pearl_trim.trim", path],
                          cwd=ROOT, capture_output=True, text=True)


class KnownAnswers(unittest.TestCase):

    def test_typical(self):
        pairs = read_table(case("trim_typical.csv"))
        self.assertEqual(choose_code(pairs), 16)
        self.assertEqual(dict(pairs)[16], -3.03)

    def test_lowest_code(self):
        self.assertEqual(choose_code(read_table(case("trim_lowest.csv"))), 0)

    def test_highest_code(self):
        self.assertEqual(choose_code(read_table(case("trim_highest.csv"))), 31)

    def test_target_sign_and_scale(self):
        pairs = read_table(case("trim_typical.csv"))

        # each slip must land on another code for the case to count
        for target in (-TARGET_DB, 2 * TARGET_DB, TARGET_DB / 2):
            with self.subTest(target=target):
                slipped = nearest(pairs, lambda gain: abs(gain - target))
                self.assertNotEqual(slipped, 16)
        self.assertEqual(choose_code(pairs), 16)

    def test_distance_in_db(self):
        pairs = read_table(case("trim_magnitude.csv"))
        linear = 10 ** (TARGET_DB / 20)
        power = 10 ** (TARGET_DB / 10)

        self.assertEqual(
            nearest(pairs, lambda gain: abs(10 ** (gain / 20) - linear)), 11)
        self.assertEqual(
            nearest(pairs, lambda gain: abs(10 ** (gain / 10) - power)), 11)
        self.assertEqual(choose_code(pairs), 12)

    def test_tie_takes_lower_code(self):
        pairs = dict(read_table(case("trim_tie.csv")))
        self.assertEqual(abs(pairs[12] - TARGET_DB), abs(pairs[13] - TARGET_DB))
        self.assertEqual(choose_code(pairs.items()), 12)

    def test_row_order(self):
        ascending = read_table(case("trim_tie.csv"))
        descending = read_table(case("trim_tie_descending.csv"))
        self.assertEqual(sorted(ascending), sorted(descending))
        self.assertEqual(choose_code(ascending), 12)
        self.assertEqual(choose_code(descending), 12)

        typical = read_table(case("trim_typical.csv"))
        self.assertEqual(choose_code(reversed(typical)), 16)

    def test_blank_tail_accepted(self):
        self.assertEqual(choose_code(read_table(case("trim_blank_tail.csv"))), 16)


class BadInput(unittest.TestCase):

    def assert_rejected(self, path, line, text):
        with self.assertRaises(TrimError) as context:
            read_table(path)
        message = str(context.exception)
        prefix = f"{path}:{line}: " if line else f"{path}: "
        self.assertTrue(message.startswith(prefix), message)
        self.assertIn(text, message)
        self.assertNotIn("\n", message)

    def test_bad_files(self):
        cases = [
            ("bad_empty.csv", None, "empty file"),
            ("bad_header_only.csv", None, "no data rows"),
            ("bad_missing_code.csv", None, "missing code 7"),
            ("bad_repeated_code.csv", 34, "code 7 repeated"),
            ("bad_code_32.csv", 33, "code 32 is out of range"),
            ("bad_code_negative.csv", 2, "code -1 is out of range"),
            ("bad_code_fraction.csv", 3, "'1.5' is not an integer"),
            ("bad_gain_text.csv", 7, "'abc' is not a number"),
            ("bad_gain_nan.csv", 8, "'nan' is not finite"),
            ("bad_gain_infinite.csv", 11, "'-inf' is not finite"),
            ("bad_header_wrong.csv", 1, "header must be"),
            ("bad_three_fields.csv", 12, "expected 2 fields, found 3"),
        ]
        for name, line, text in cases:
            with self.subTest(name=name):
                self.assert_rejected(case(name), line, text)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_rejected(str(Path(folder) / "absent.csv"), None,
                                 "cannot read file")

    def test_incomplete_pairs(self):
        pairs = read_table(case("trim_typical.csv"))
        with self.assertRaises(TrimError):
            choose_code(pairs[1:])
        with self.assertRaises(TrimError):
            choose_code(pairs + [(0, -3.01)])
        with self.assertRaises(TrimError):
            choose_code([(code, math.nan) for code, _ in pairs])

    def test_error_is_value_error(self):
        self.assertTrue(issubclass(TrimError, ValueError))


class CommandLine(unittest.TestCase):

    def test_good_file(self):
        result = run_cli(case("trim_typical.csv"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "trim_code = 16\ntrim_gain_db = -3.0300\n")
        self.assertEqual(result.stderr, "")

    def test_bad_files(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = [case("bad_gain_text.csv"), case("bad_empty.csv"),
                     str(Path(folder) / "absent.csv")]
            for path in paths:
                with self.subTest(path=path):
                    result = run_cli(path)
                    self.assertNotEqual(result.returncode, 0)
                    self.assertNotIn("trim_code", result.stdout)
                    self.assertEqual(result.stdout, "")
                    self.assertEqual(len(result.stderr.splitlines()), 1)
                    self.assertIn(path, result.stderr)


if __name__ == "__main__":
    unittest.main()
