#!/usr/bin/env python3
"""Join the tables that signoff sim left for the named benches into one results table."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows_of(bench):
    table = ROOT / "build" / "signoff" / f"lpf.sim.{bench}" / "spec" / "table.md"
    if not table.exists():
        sys.exit(f"results: bench {bench} left no {table.relative_to(ROOT)}; run signoff sim first")
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        sys.exit(f"results: {table.relative_to(ROOT)} holds no row")
    return lines[:2], lines[2:]


def main(benches):
    if not benches:
        sys.exit("results: name the benches to tabulate")
    header = None
    body = []
    for bench in benches:
        head, rows = rows_of(bench)
        if header is None:
            header = head
        elif head[0] != header[0]:
            sys.exit(f"results: the table of bench {bench} has other columns")
        body += rows
    print("\n".join(header + body))


if __name__ == "__main__":
    main(sys.argv[1:])
