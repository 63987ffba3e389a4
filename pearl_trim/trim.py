"""Trim code selection from the production gain table.

Every die is measured at 2 kHz for each of the 32 trim codes, and the code
whose gain is nearest the -3.01 dB corner point is selected. The die is
rejected when that code's gain lies outside the trim row's window or when the
gain does not rise with code.
"""

import argparse
import csv
import math
import sys

TARGET_DB = -3.01
CODES = range(32)
HEADER = ["code", "gain_db"]

# trim row: corner within 3 percent of 2.00 kHz
CORNER_HZ = 2000.0
CORNER_TOLERANCE = 0.03
MEASURE_HZ = 2000.0

# distances are compared at this many decimals of a dB
TIE_DIGITS = 6

EXIT_UNREADABLE = 1
EXIT_OUTSIDE_WINDOW = 3
EXIT_NOT_RISING = 4


def butterworth_gain_db(frequency, corner):
    """Gain of the second-order Butterworth low-pass, |H|^2 = 1 / (1 + (f/f0)^4)."""
    return -10 * math.log10(1 + (frequency / corner) ** 4)


GAIN_LOW_DB = butterworth_gain_db(MEASURE_HZ, CORNER_HZ * (1 - CORNER_TOLERANCE))
GAIN_HIGH_DB = butterworth_gain_db(MEASURE_HZ, CORNER_HZ * (1 + CORNER_TOLERANCE))


class TrimError(ValueError):
    pass


class Rejected(Exception):
    """The table was read, but the die must not be shipped with its code."""
    status = None


class OutsideWindow(Rejected):
    status = EXIT_OUTSIDE_WINDOW


class NotRising(Rejected):
    status = EXIT_NOT_RISING


def validated(pairs):
    pairs = list(pairs)
    if sorted(code for code, _ in pairs) != list(CODES):
        raise TrimError("trim table must hold codes 0..31 exactly once each")
    if not all(math.isfinite(gain) for _, gain in pairs):
        raise TrimError("trim table holds a gain that is not finite")
    return pairs


def distance_db(gain):
    # rounded, because -2.99 and -3.03 are not equally far from -3.01 in binary
    return round(abs(gain - TARGET_DB), TIE_DIGITS)


def choose_code(pairs):
    """Return the code whose gain is nearest TARGET_DB.

    The distance is taken in dB and rounded to TIE_DIGITS decimals, so two
    codes equally near in the table's decimal figures tie, and the lower code
    is returned. The result does not depend on the row order.
    """
    pairs = validated(pairs)
    code, _ = min(pairs, key=lambda pair: (distance_db(pair[1]), pair[0]))
    return code


def check_code(pairs, code):
    """Raise Rejected unless the die can be shipped with code.

    OutsideWindow: the code's gain lies outside GAIN_LOW_DB to GAIN_HIGH_DB,
    the 2 kHz gains of corners at the two ends of the trim row, so the
    trimmed corner would miss the row.

    NotRising: the gain does not rise strictly from each code to the next,
    from code 0 to code 31. Equal neighbours are refused too. An average DAC
    step moves the 2 kHz gain by about 0.1 dB, so equal neighbours point to a
    stuck DAC bit, which gives pairs of equal gains, rather than to a flat
    part of the curve.

    A die that misses the window is reported as such even when its table
    does not rise, because it is rejected either way.
    """
    gains = dict(validated(pairs))
    if code not in gains:
        raise TrimError(f"code {code!r} is not one of 0..31")

    gain = gains[code]
    if not GAIN_LOW_DB <= gain <= GAIN_HIGH_DB:
        raise OutsideWindow(
            f"code {code} gives {gain:.4f} dB at 2 kHz, outside "
            f"{GAIN_LOW_DB:.3f} to {GAIN_HIGH_DB:.3f} dB "
            f"(corner {CORNER_HZ * (1 - CORNER_TOLERANCE) / 1000:.2f} to "
            f"{CORNER_HZ * (1 + CORNER_TOLERANCE) / 1000:.2f} kHz), "
            "so the die cannot be trimmed")

    for lower in CODES[:-1]:
        if gains[lower + 1] <= gains[lower]:
            raise NotRising(
                f"the 2 kHz gain does not rise from code {lower} to code "
                f"{lower + 1} ({gains[lower]:.4f} to {gains[lower + 1]:.4f} dB), "
                "so the table cannot be trusted")


def read_table(path):
    """Read a code,gain_db CSV file and return its (code, gain_db) pairs."""
    try:
        with open(path, newline="", encoding="utf-8-sig") as file:
            reader = csv.reader(file)
            rows = [(reader.line_num, row) for row in reader]
    except OSError as err:
        raise TrimError(f"{path}: cannot read file ({err.strerror})") from None
    except UnicodeDecodeError:
        raise TrimError(f"{path}: not UTF-8 text") from None
    except csv.Error as err:
        raise TrimError(f"{path}:{reader.line_num}: {err}") from None

    # trailing blank lines
    while rows and is_blank(rows[-1][1]):
        rows.pop()
    if not rows:
        raise TrimError(f"{path}: empty file")

    line, header = rows[0]
    if [field.strip() for field in header] != HEADER:
        raise TrimError(f"{path}:{line}: header must be 'code,gain_db', "
                        f"found {','.join(header)!r}")
    if len(rows) == 1:
        raise TrimError(f"{path}: no data rows after the header")

    pairs = []
    first_line = {}
    for line, row in rows[1:]:
        if is_blank(row):
            raise TrimError(f"{path}:{line}: blank line inside the table")
        if len(row) != 2:
            raise TrimError(f"{path}:{line}: expected 2 fields, found {len(row)}")
        code_text, gain_text = row

        try:
            code = int(code_text)
        except ValueError:
            raise TrimError(f"{path}:{line}: code {code_text!r} "
                            "is not an integer") from None
        if code not in CODES:
            raise TrimError(f"{path}:{line}: code {code} is out of range 0..31")
        if code in first_line:
            raise TrimError(f"{path}:{line}: code {code} repeated "
                            f"(first on line {first_line[code]})")
        first_line[code] = line

        try:
            gain = float(gain_text)
        except ValueError:
            raise TrimError(f"{path}:{line}: gain {gain_text!r} "
                            "is not a number") from None
        if not math.isfinite(gain):
            raise TrimError(f"{path}:{line}: gain {gain_text!r} is not finite")

        pairs.append((code, gain))

    missing = [str(code) for code in CODES if code not in first_line]
    if missing:
        noun = "code" if len(missing) == 1 else "codes"
        raise TrimError(f"{path}: missing {noun} {', '.join(missing)}")
    return pairs


def is_blank(row):
    return len(row) < 2 and not "".join(row).strip()


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="pearl-trim-code",
        description="Pick the trim code nearest -3.01 dB at 2 kHz.",
        epilog=f"exit status: 0 trimmed, {EXIT_UNREADABLE} unreadable table, "
               f"{EXIT_OUTSIDE_WINDOW} gain outside the trim window, "
               f"{EXIT_NOT_RISING} gain not rising with code")
    parser.add_argument("file", help="CSV file with header code,gain_db")
    args = parser.parse_args(argv)

    try:
        pairs = read_table(args.file)
        code = choose_code(pairs)
    except TrimError as err:
        print(f"error: {err}", file=sys.stderr)
        return EXIT_UNREADABLE

    print(f"trim_code = {code}")
    print(f"trim_gain_db = {dict(pairs)[code]:.4f}")

    try:
        check_code(pairs, code)
    except Rejected as err:
        print(f"reject: {args.file}: {err}", file=sys.stderr)
        return err.status
    return 0


if __name__ == "__main__":
    sys.exit(main())
