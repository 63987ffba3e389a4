import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from pearl_trim.trim import (GAIN_HIGH_DB, GAIN_LOW_DB, TARGET_DB, NotRising, OutsideWindow,
                              TrimError, check_code, choose_code, read_table)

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
        with self.assertRaises(TrimError):
            check_code(pairs, 32)

    def test_error_is_value_error(self):
        self.assertTrue(issubclass(TrimError, ValueError))


class Rejection(unittest.TestCase):
    """Dies that the procedure refuses, and those at the edges that it keeps."""

    # name, code, printed gain, exception, exit status, message
    rejected = [
        ("trim_dead.csv", 22, "-79.9100", OutsideWindow, 3,
         "code 22 gives -79.9100 dB at 2 kHz, outside -3.283 to -2.761 dB"),
        ("trim_out_of_range.csv", 31, "-4.4500", OutsideWindow, 3,
         "code 31 gives -4.4500 dB at 2 kHz, outside -3.283 to -2.761 dB"),
        ("trim_miss_low.csv", 31, "-3.3500", OutsideWindow, 3,
         "code 31 gives -3.3500 dB at 2 kHz, outside"),
        ("trim_miss_high.csv", 0, "-2.7000", OutsideWindow, 3,
         "code 0 gives -2.7000 dB at 2 kHz, outside"),
        ("trim_falling.csv", 15, "-3.0300", NotRising, 4,
         "does not rise from code 0 to code 1 (-1.2300 to -1.3500 dB)"),
        ("trim_stuck_bit.csv", 16, "-3.0300", NotRising, 4,
         "does not rise from code 0 to code 1 (-4.9500 to -4.9500 dB)"),
        ("trim_dip.csv", 18, "-2.9900", NotRising, 4,
         "does not rise from code 15 to code 16 (-3.1500 to -3.2300 dB)"),
    ]

    # name, code, printed gain
    kept = [
        ("trim_typical.csv", 16, "-3.0300"),
        ("trim_decimal_tie.csv", 16, "-3.0300"),
        ("trim_edge_low.csv", 31, "-3.2500"),
        ("trim_edge_high.csv", 0, "-2.8000"),
    ]

    def test_window(self):
        self.assertAlmostEqual(GAIN_LOW_DB, -3.283, places=3)
        self.assertAlmostEqual(GAIN_HIGH_DB, -2.761, places=3)
        self.assertLess(GAIN_LOW_DB, TARGET_DB)
        self.assertLess(TARGET_DB, GAIN_HIGH_DB)

    def test_rejected_library(self):
        for name, code, _, error, status, text in self.rejected:
            with self.subTest(name=name):
                pairs = read_table(case(name))
                self.assertEqual(choose_code(pairs), code)
                with self.assertRaises(error) as context:
                    check_code(pairs, code)
                self.assertEqual(context.exception.status, status)
                self.assertIn(text, str(context.exception))
                self.assertNotIn("\n", str(context.exception))

    def test_rejected_command_line(self):
        for name, code, gain, _, status, text in self.rejected:
            with self.subTest(name=name):
                result = run_cli(case(name))
                self.assertEqual(result.returncode, status, result.stderr)
                self.assertEqual(result.stdout,
                                 f"trim_code = {code}\ntrim_gain_db = {gain}\n")
                self.assertEqual(len(result.stderr.splitlines()), 1)
                self.assertTrue(result.stderr.startswith(f"reject: {case(name)}: "),
                                result.stderr)
                self.assertIn(text, result.stderr)

    def test_kept_library(self):
        for name, code, _ in self.kept:
            with self.subTest(name=name):
                pairs = read_table(case(name))
                self.assertEqual(choose_code(pairs), code)
                self.assertIsNone(check_code(pairs, code))

    def test_kept_command_line(self):
        for name, code, gain in self.kept:
            with self.subTest(name=name):
                result = run_cli(case(name))
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual(result.stdout,
                                 f"trim_code = {code}\ntrim_gain_db = {gain}\n")
                self.assertEqual(result.stderr, "")

    def test_statuses_of_their_own(self):
        statuses = {OutsideWindow.status, NotRising.status}
        self.assertEqual(len(statuses), 2)
        self.assertFalse(statuses & {0, 1, 2})

    def test_decimal_tie_takes_lower_code(self):
        pairs = read_table(case("trim_decimal_tie.csv"))
        gains = dict(pairs)
        self.assertEqual((gains[16], gains[17]), (-3.03, -2.99))

        # equally far in decimal, not in binary
        self.assertLess(abs(gains[17] - TARGET_DB), abs(gains[16] - TARGET_DB))
        self.assertEqual(nearest(pairs, lambda gain: abs(gain - TARGET_DB)), 17)
        self.assertEqual(choose_code(pairs), 16)
        self.assertEqual(choose_code(reversed(pairs)), 16)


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
                    self.assertEqual(result.returncode, 1)
                    self.assertNotIn("trim_code", result.stdout)
                    self.assertEqual(result.stdout, "")
                    self.assertEqual(len(result.stderr.splitlines()), 1)
                    self.assertIn(path, result.stderr)


if __name__ == "__main__":
    unittest.main()
