#!/usr/bin/env python3
"""Trim bench: the production trim at 27 C and 3.3 V with cap_cmim at either end of its spread.

Run by signoff once a corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
For each capacitor end, ngspice measures the 2 kHz gain of all 32 codes, the product's
procedure picks the code from that table, and a second run finds the -3 dB corner there.
The figure corner_khz is the corner furthest from 2.00 kHz over both ends.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pearl_trim.trim import TrimError, choose_code, read_table  # noqa: E402

CAP_LIB = re.compile(r"(cornerCAP\.lib\s+)cap_\w+")
NOMINAL_KHZ = 2.0


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"trim bench: {name} is not set; run it through signoff")
    return value


def trim_levels(code, supply):
    return "\n".join(f"alter vtrim{bit} {supply if code >> bit & 1 else 0}" for bit in range(5))


def deck(header, netlist, control, after=""):
    return "\n".join([
        "* trim bench",
        header,
        f".include {netlist}",
        ".param amp=0 freq=2k",
        f".include {ROOT / 'benches' / 'fixture.inc'}",
        "xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf",
        "vdd vdd 0 3.3",
        ".control",
        "option noopiter",
        control,
        ".endc",
        after,
        ".end",
        "",
    ])


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^\s*error", run.stdout + run.stderr):
        sys.exit(f"trim bench: ngspice failed on {name}; see {folder / (name + '.log')}")
    return run.stdout


def gain_table(folder, header, netlist, cap):
    steps = []
    for code in range(32):
        steps += [
            trim_levels(code, 3.3),
            "ac lin 1 2k 2k",
            "let gain = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))",
            f'echo "code_gain {code} $&gain"',
            "destroy",
        ]
    output = simulate(folder, f"gains_{cap}", deck(header, netlist, "\n".join(steps)))
    rows = re.findall(r"(?m)^code_gain (\d+) (\S+)$", output)
    if len(rows) != 32:
        sys.exit(f"trim bench: {len(rows)} of 32 code gains printed for cap {cap}")
    table = folder / f"gains_{cap}.csv"
    table.write_text("code,gain_db\n" + "".join(f"{code},{gain}\n" for code, gain in rows))
    return table


def corner_khz(folder, header, netlist, cap, code):
    after = f".include {ROOT / 'benches' / 'corner.inc'}"
    output = simulate(folder, f"corner_{cap}", deck(header, netlist, trim_levels(code, 3.3), after))
    found = re.findall(r"(?m)^corner_khz = (\S+)$", output)
    if len(found) != 1:
        sys.exit(f"trim bench: no corner found for cap {cap} at code {code}")
    return float(found[0])


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    if not CAP_LIB.search(header):
        sys.exit("trim bench: the header holds no cornerCAP.lib section to replace")

    corners = {}
    for cap in ("bcs", "wcs"):
        own_header = CAP_LIB.sub(rf"\g<1>cap_{cap}", header)
        table = gain_table(folder, own_header, netlist, cap)
        try:
            pairs = read_table(table)
            code = choose_code(pairs)
        except TrimError as error:
            sys.exit(f"trim bench: {error}")
        gains = [gain for _, gain in sorted(pairs)]
        # the benches' in-deck search bisects, which is right only for a gain that rises with code
        falls = [code + 1 for code, (earlier, later) in enumerate(zip(gains, gains[1:])) if later <= earlier]
        if falls:
            sys.exit(f"trim bench: the 2 kHz gain does not rise at code {falls[0]} with cap {cap}; see {table}")
        step = max(later - earlier for earlier, later in zip(gains, gains[1:]))
        corners[cap] = corner_khz(folder, own_header, netlist, cap, code)
        print(f"code_{cap} = {code}")
        print(f"corner_{cap}_khz = {corners[cap]:.5g}")
        print(f"largest_step_{cap}_db = {step:.4g}")

    worst = max(corners.values(), key=lambda value: abs(value - NOMINAL_KHZ))
    print(f"corner_khz = {worst:.5g}")


if __name__ == "__main__":
    main()
