#!/usr/bin/env python3
"""Trim bench: the production trim at 27 C and 3.3 V with cap_cmim at either end of its spread.

For each capacitor end, ngspice measures the 2 kHz gain of all 32 codes (two runs of sixteen
side by side), the product's procedure picks the code from that table, and a second run finds
the -3 dB corner there.
The benches' own in-deck search (benches/trim.inc) runs on the same chip beside it, and its
pick and every gain it measured must agree with the table. The figure corner_khz is the
corner furthest from 2.00 kHz over both ends.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from command import BENCHES, BenchError, figure, run, signoff_inputs, simulate, with_cap  # noqa: E402
from pearl_trim.trim import TrimError, choose_code, read_table  # noqa: E402

NOMINAL_KHZ = 2.0
GAIN_AGREEMENT_DB = 0.01


def set_code(code):
    """Control lines that set a code's bits, whose reset re-reads the nodeset for that code, then
    drive the pins at the deck's 3.3 V supply, whatever supply the header's vdd parameter holds."""
    bits = [code >> bit & 1 for bit in range(5)]
    return "\n".join([*(f"alterparam trim_b{bit} = {level}" for bit, level in enumerate(bits)), "reset",
                      *(f"alter vtrim{bit} {3.3 * level}" for bit, level in enumerate(bits))])


def deck(header, netlist, control, after=""):
    return "\n".join([
        "* trim bench",
        header,
        f".include {netlist}",
        ".param amp=0 freq=2k",
        f".include {BENCHES / 'fixture.inc'}",
        "xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf",
        "vdd vdd 0 3.3",
        ".control",
        control,
        ".endc",
        after,
        ".end",
        "",
    ])


def gain_run(folder, header, netlist, cap, codes):
    """The 2 kHz gains of some codes, in one ngspice run; each code costs a reset and an operating point."""
    steps = []
    for code in codes:
        steps += [
            set_code(code),
            "ac lin 1 2k 2k",
            "let gain = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))",
            f'echo "code_gain {code} $&gain"',
            "destroy",
        ]
    name = f"gains_{cap}_{codes[0]}_{codes[-1]}"
    output = simulate(folder, name, deck(header, netlist, "\n".join(steps)))
    rows = [(int(code), gain) for code, gain in re.findall(r"(?m)^code_gain (\d+) (\S+)$", output)]
    if [code for code, _ in rows] != list(codes):
        raise BenchError(f"{name}: codes {[code for code, _ in rows]} printed, not {list(codes)}")
    return rows


def gain_table(folder, header, netlist, cap):
    """All 32 codes, in two runs of sixteen side by side, written as the table that pearl_trim reads."""
    halves = (range(0, 16), range(16, 32))
    with ThreadPoolExecutor(max_workers=len(halves)) as pool:
        rows = [row for half in pool.map(lambda codes: gain_run(folder, header, netlist, cap, codes), halves)
                for row in half]
    table = Path(folder) / f"gains_{cap}.csv"
    table.write_text("code,gain_db\n" + "".join(f"{code},{gain}\n" for code, gain in rows))
    return table


def in_deck_search(folder, header, netlist, cap):
    """The code that benches/trim.inc picks, with the gains that it measured on the way."""
    after = f".include {BENCHES / 'trim.inc'}"
    output = simulate(folder, f"search_{cap}", deck(header, netlist, "", after))
    steps = {int(code): float(gain) for code, gain in re.findall(r"(?m)^trim_step: code (\d+) gain (\S+)$", output)}
    if not steps:
        raise BenchError(f"the in-deck search printed no step for cap {cap}")
    return int(figure(output, "trim_code")), steps


def corner_khz(folder, header, netlist, cap, code):
    after = f".include {BENCHES / 'corner.inc'}"
    output = simulate(folder, f"corner_{cap}", deck(header, netlist, set_code(code), after))
    return figure(output, "corner_khz")


def trim(folder, header, netlist, cap):
    own_header = with_cap(header, cap)
    with ThreadPoolExecutor(max_workers=2) as pool:
        table_run = pool.submit(gain_table, folder, own_header, netlist, cap)
        search_run = pool.submit(in_deck_search, folder, own_header, netlist, cap)
        table = table_run.result()
        deck_code, steps = search_run.result()
    try:
        pairs = read_table(table)
        code = choose_code(pairs)
    except TrimError as error:
        raise BenchError(str(error)) from None

    gains = [gain for _, gain in sorted(pairs)]
    # the in-deck search bisects, which is right only for a gain that rises with code
    falls = [code + 1 for code, (earlier, later) in enumerate(zip(gains, gains[1:])) if later <= earlier]
    if falls:
        raise BenchError(f"the 2 kHz gain does not rise at code {falls[0]} with cap {cap}; see {table}")
    for step, gain in steps.items():
        if abs(gain - gains[step]) > GAIN_AGREEMENT_DB:
            raise BenchError(f"cap {cap}: the in-deck search read {gain} dB at code {step}, the table {gains[step]} dB")
    if deck_code != code:
        raise BenchError(f"cap {cap}: the in-deck search picks code {deck_code}, the trim procedure code {code}")

    step = max(later - earlier for earlier, later in zip(gains, gains[1:]))
    return code, deck_code, step, corner_khz(folder, own_header, netlist, cap, code)


def furthest_corner(corners):
    """The corner frequency furthest from the nominal 2.00 kHz; the first listed on a tie."""
    if not corners:
        raise BenchError("no corner frequency to compare")
    return max(corners, key=lambda value: abs(value - NOMINAL_KHZ))


def main():
    folder, header, netlist = signoff_inputs()
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(("bcs", "wcs"), pool.map(lambda cap: trim(folder, header, netlist, cap), ("bcs", "wcs"))))

    for cap, (code, deck_code, step, corner) in results.items():
        print(f"code_{cap} = {code}")
        print(f"deck_code_{cap} = {deck_code}")
        print(f"corner_{cap}_khz = {corner:.5g}")
        print(f"largest_step_{cap}_db = {step:.4g}")
    worst = furthest_corner([corner for *_, corner in results.values()])
    print(f"corner_khz = {worst:.5g}")


if __name__ == "__main__":
    run(main)
