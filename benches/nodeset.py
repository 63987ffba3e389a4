#!/usr/bin/env python3
"""Write benches/nodeset.inc, the filter's operating points at 27 C and 3.3 V, one for each process corner.

From zero, the filter's operating point needs dynamic gmin stepping, about 1700 Newton
iterations and 7 to 15 s of one core on every analysis. Seeded with the operating point of
its own process corner and code, Newton converges in 15 to 30 iterations (1.5 s). The file
therefore holds the operating point at code 16 on each of the five process corners, in
.if blocks that pick the run's corner by the kit's own corner parameter
sg13g2_hv_nmos_dphibo, whose value differs from corner to corner. The nodes of the trim DAC
follow the trim bits (parameters trim_b0 to trim_b4 of benches/fixture.inc): a unit's drain
sits at the level of bit 4's (on at code 16) while its bit is set, and at bit 0's (off)
while it is clear. benches/trim.inc sets the bits with alterparam and reset, so every code
of the trim search starts from its own seed.

Given the drawn core's extracted netlist (make nodeset passes build/extracted/rarray.spice
from signoff extract), the file also holds the operating points with that netlist in place
of the core's schematic, for the extracted core's own node names; without them Newton still
fails from the schematic's seed. Every value is a plain number, because ngspice takes a
nodeset expression on a node that the netlist lacks for a syntax error, while it skips a
plain one with a warning. A nodeset only seeds the solution, so a stale file slows the
benches down and changes no result.
"""

import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
MODELS = "libs.tech/ngspice/models"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SELECTOR = "sg13g2_hv_nmos_dphibo"
TOP_NETS = {"inp", "inn", "outp", "outn", "vcm", "iref"}
# a trim bit's own nodes: the dac units' drain, the switch's inverted gate and the units' inner nodes
DAC_NODE = re.compile(r"^xdut\.xbody\.xtune\.(?:d(?P<drain>\d)|xs(?P<switch>\d)\.tb|xu(?P<unit>\d)[a-z]\.(?P<inner>n\d))$")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("nodeset: PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        sys.exit(f"nodeset: no ihp-sg13g2 kit under {root}")
    return kit


def corner_selectors(kit):
    """The kit's value of SELECTOR in each corner's section of cornerMOShv.lib."""
    text = (kit / MODELS / "cornerMOShv.lib").read_text()
    values = {}
    for corner in CORNERS:
        section = re.search(rf"(?ms)^\.LIB mos_{corner}\s*$(.*?)^\.ENDL", text)
        if not section:
            sys.exit(f"nodeset: no section mos_{corner} in cornerMOShv.lib")
        value = re.search(rf"(?m)^\s*\.param\s+{SELECTOR}\s*=\s*(\S+)", section.group(1))
        if not value:
            sys.exit(f"nodeset: mos_{corner} in cornerMOShv.lib sets no {SELECTOR}")
        values[corner] = float(value.group(1))
    if len(set(values.values())) != len(values):
        sys.exit(f"nodeset: {SELECTOR} does not tell the corners apart: {values}")
    return values


def deck(kit, corner, extracted):
    libs = [
        ("cornerMOSlv.lib", f"mos_{corner}"),
        ("cornerMOShv.lib", f"mos_{corner}"),
        ("cornerRES.lib", "res_typ"),
        ("cornerCAP.lib", "cap_typ"),
        ("cornerDIO.lib", "dio_tt"),
    ]
    lines = [f"* operating point for the nodeset, {corner}"]
    lines += [f".lib {kit / MODELS / name} {section}" for name, section in libs]
    lines += [
        ".option method=gear reltol=1e-4",
        ".temp 27",
        ".param vdd=3.3 amp=0 freq=2k",
    ]
    if extracted:
        # the first definition of a subcircuit stands, so this core replaces the schematic's
        lines.append(f".include {extracted}")
    lines += [
        f".include {BENCHES / 'fixture.inc'}",
        "xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf",
        "vdd vdd 0 {vdd}",
        ".control",
        "alterparam trim_b4=1",
        "reset",
        "op",
        "print all > operating_point.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def node_voltages(text):
    voltages = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or "#" in name:
            continue
        if name.startswith("xdut.") or name in TOP_NETS:
            voltages[name] = float(value)
    if len(voltages) < 100:
        sys.exit(f"nodeset: the operating point printed only {len(voltages)} filter nodes")
    return voltages


def operating_point(kit, corner, extracted=None):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        init = [f"osdi {path}" for path in sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))]
        (folder / ".spiceinit").write_text("set num_threads=1\n" + "\n".join(init) + "\n")
        (folder / "op.sp").write_text(deck(kit, corner, extracted))
        run = subprocess.run(
            ["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)},
        )
        result = folder / "operating_point.txt"
        netlist = "extracted core" if extracted else "schematic"
        if run.returncode != 0 or not result.exists():
            sys.exit(f"nodeset: ngspice failed at {corner} ({netlist})\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        return node_voltages(result.read_text())


def dac_template(name):
    """For a trim DAC node: its bit, and the names of the code-16 nodes that hold its on and off levels."""
    match = DAC_NODE.match(name)
    if not match:
        return None
    prefix = "xdut.xbody.xtune."
    if match["drain"] is not None:
        return int(match["drain"]), prefix + "d4", prefix + "d0"
    if match["switch"] is not None:
        return int(match["switch"]), prefix + "xs4.tb", prefix + "xs0.tb"
    inner = match["inner"]
    return int(match["unit"]), f"{prefix}xu4a.{inner}", f"{prefix}xu0a.{inner}"


def corner_block(point, extra):
    """The nodeset lines of one corner: the schematic's nodes, the extracted core's own, and the DAC's by bit."""
    lines = []
    by_bit = {bit: [] for bit in range(5)}
    for name in sorted(point):
        template = dac_template(name)
        if template is None:
            lines.append(f".nodeset v({name})={point[name]:.6g}")
            continue
        bit, on, off = template
        if on not in point or off not in point:
            sys.exit(f"nodeset: {name} has no code-16 template node ({on}, {off})")
        by_bit[bit].append((name, point[on], point[off]))
    for name in sorted(set(extra) - set(point)):
        lines.append(f".nodeset v({name})={extra[name]:.6g}")
    for bit, nodes in by_bit.items():
        lines.append(f".if (trim_b{bit})")
        lines += [f".nodeset v({name})={on:.6g}" for name, on, _ in nodes]
        lines.append(".else")
        lines += [f".nodeset v({name})={off:.6g}" for name, _, off in nodes]
        lines.append(".endif")
    return lines


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: nodeset.py [EXTRACTED_RARRAY_SPICE]")
    extracted = Path(sys.argv[1]).resolve() if len(sys.argv) == 2 else None
    if extracted and not extracted.is_file():
        sys.exit(f"nodeset: no extracted netlist {extracted}")
    kit = kit_root()
    selectors = corner_selectors(kit)
    target = BENCHES / "nodeset.inc"
    if not target.exists():
        target.write_text("")
    jobs = [(corner, None) for corner in CORNERS]
    if extracted:
        jobs += [(corner, extracted) for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        results = list(pool.map(lambda job: operating_point(kit, *job), jobs))
    schematic = dict(zip(CORNERS, results[:len(CORNERS)]))
    drawn = dict(zip(CORNERS, results[len(CORNERS):])) if extracted else {corner: {} for corner in CORNERS}

    lines = [
        "* generated by benches/nodeset.py from the operating points at 27 C, 3.3 V and code 16, one",
        f"* for each of {', '.join(CORNERS)}, picked by the kit's {SELECTOR}; the trim DAC's nodes follow",
        "* trim_b0 to trim_b4. " + (f"The extracted core's nodes come from {extracted.name}. " if extracted else
                                     "No extracted core was given. ")
        + "It only seeds Newton, so regenerate it (make nodeset) after a netlist or layout change",
    ]
    for index, corner in enumerate(CORNERS[1:] + ["tt"]):
        if corner == "tt":
            lines.append(".else")
        else:
            keyword = ".if" if index == 0 else ".elseif"
            lines.append(f"{keyword} (abs({SELECTOR}-{selectors[corner]})<1e-6)")
        lines += corner_block(schematic[corner], drawn[corner])
    lines.append(".endif")
    target.write_text("\n".join(lines) + "\n")
    extra = len(set(drawn["tt"]) - set(schematic["tt"]))
    print(f"nodeset: {len(schematic['tt'])} schematic and {extra} extracted-core nodes at {len(CORNERS)} corners"
          f" written to {target}")


if __name__ == "__main__":
    main()
