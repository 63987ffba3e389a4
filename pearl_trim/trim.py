"""Trim code selection from the production gain table.

Every die is measured at 2 kHz for each of the 32 trim codes, and the code
whose gain is nearest the -3.01 dB corner point is selected.
"""

import argparse
import csv
import math
import sys

TARGET_DB = -3.01
CODES = range(32)
HEADER = ["code", "gain_db"]


class TrimError(ValueError):
    pass


def choose_code(pairs):
    """Return the code whose gain is nearest TARGET_DB.

    The distance is taken in dB. When two codes are equally near, the lower
    code is returned. The result does not depend on the row order.
    """
    pairs = list(pairs)
    if sorted(code for code, _ in pairs) != list(CODES):
        raise TrimError("trim table must hold codes 0..31 exactly once each")
    if not all(math.isfinite(gain) for _, gain in pairs):
        raise TrimError("trim table holds a gain that is not finite")

    code, _ = min(pairs, key=lambda pair: (abs(pair[1] - TARGET_DB), pair[0]))
    return code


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
        description="Pick the trim code nearest -3.01 dB at 2 kHz.")
    parser.add_argument("file", help="CSV file with header code,gain_db")
    args = parser.parse_args(argv)

    try:
        pairs = read_table(args.file)
        code = choose_code(pairs)
    except TrimError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"trim_gain_db = {dict(pairs)[code]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
