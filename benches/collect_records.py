#!/usr/bin/env python3
"""Gather the records bench's tables from its signoff sim folders and print one summary line a run."""

import re
import shutil
import sys
from pathlib import Path

TABLES = ["codes.csv", "stack.csv", "thd.csv", "noise.csv"]
FIGURES = ["code", "code0_khz", "code31_khz", "largest_step_pct", "dac_lsb_na", "stack_error_mv", "thd_row_db",
           "noise_uvrms"]
CORNER = re.compile(r"^(tt|ss|ff|sf|fs)(?:_|$)")


def collect(runs, target):
    """Copy each run's tables to target/SET/CORNER/ and return the summary rows."""
    rows = []
    sets = sorted(path for path in Path(runs).iterdir() if path.is_dir()) if Path(runs).is_dir() else []
    if not sets:
        raise SystemExit(f"collect_records: no record runs under {runs}")
    for records in sets:
        folders = sorted((records / "spec" / "records").glob("*"))
        if not folders:
            raise SystemExit(f"collect_records: {records} holds no run of the records bench")
        for folder in folders:
            match = CORNER.match(folder.name)
            if not match:
                raise SystemExit(f"collect_records: no corner in the run folder name {folder.name}")
            log = folder / "command.log"
            text = log.read_text() if log.is_file() else ""
            values = {}
            for name in FIGURES:
                found = re.findall(rf"(?m)^{name} = (\S+)$", text)
                if len(found) != 1:
                    raise SystemExit(f"collect_records: {log} gives {len(found)} values of {name}, not one")
                values[name] = found[0]
            destination = Path(target) / records.name / match[1]
            destination.mkdir(parents=True, exist_ok=True)
            for table in TABLES:
                if not (folder / table).is_file():
                    raise SystemExit(f"collect_records: {folder} wrote no {table}")
                shutil.copy(folder / table, destination / table)
            rows.append((records.name, folder.name, values))
    return rows


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: collect_records.py RUNS TARGET")
    print("set    run                       " + "  ".join(FIGURES))
    for name, folder, values in collect(*argv):
        print(f"{name:6} {folder:25} " + "  ".join(values[figure] for figure in FIGURES))


if __name__ == "__main__":
    main(sys.argv[1:])
