#!/usr/bin/env python3
"""Write benches/nodeset.inc, the seeds of the filter's operating points on every process corner.

From zero, the filter's operating point needs dynamic gmin stepping, about 1700 Newton
iterations and 7 to 15 s of one core on every analysis. Seeded with the operating point of
its own process corner, conditions and code, Newton converges in 15 to 30 iterations
(1.5 s). The file therefore holds, at code 16:

- for each process corner, the operating point at 27 C and 3.3 V, where the trim search
  runs (benches/trim.inc sets nodeset_trim while it searches);
- for each sign-off corner of signoff/lpf.limits.toml with other conditions, the operating
  point at its own temperature, supply and passives, used when a run's supply is that
  corner's and no search is on (.temp is not visible to the netlist, so a run at that
  supply but another temperature gets it too, and steps gmin as before).

.if blocks pick the process corner by the kit's own corner parameter sg13g2_hv_nmos_dphibo,
whose value differs from corner to corner. The nodes of the trim DAC follow the trim bits
(trim_b0 to trim_b4 of benches/fixture.inc): a unit's drain sits at the level of bit 4's
(on at code 16) while its bit is set, and at bit 0's (off) while it is clear; the trim
search sets the bits with alterparam and reset, so every code starts from its own seed.

Given the drawn core's extracted netlist (make nodeset passes build/extracted/rarray.spice
from signoff extract), every point is also solved with that netlist in place of the core's
schematic, for the extracted core's own node names; without them Newton still fails from
the schematic's seed. Every value is a plain number, because ngspice takes a nodeset
expression on a node that the netlist lacks for a syntax error, while it skips a plain one
with a warning. A nodeset only seeds the solution, so a stale file slows the benches down
and changes no result.
"""

import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
LIMITS = BENCHES.parent / "signoff" / "lpf.limits.toml"
MODELS = "libs.tech/ngspice/models"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SELECTOR = "sg13g2_hv_nmos_dphibo"
TRIM = {"temp": 27, "vdd": 3.3, "res": "typ", "cap": "typ"}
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
    """The kit's value of SELECTOR in each process corner's section of cornerMOShv.lib."""
    text = (kit / MODELS / "cornerMOShv.lib").read_text()
    values = {}
    for process in PROCESSES:
        section = re.search(rf"(?ms)^\.LIB mos_{process}\s*$(.*?)^\.ENDL", text)
        if not section:
            sys.exit(f"nodeset: no section mos_{process} in cornerMOShv.lib")
        value = re.search(rf"(?m)^\s*\.param\s+{SELECTOR}\s*=\s*(\S+)", section.group(1))
        if not value:
            sys.exit(f"nodeset: mos_{process} in cornerMOShv.lib sets no {SELECTOR}")
        values[process] = float(value.group(1))
    if len(set(values.values())) != len(values):
        sys.exit(f"nodeset: {SELECTOR} does not tell the corners apart: {values}")
    return values


def own_conditions():
    """Each process corner's sign-off conditions where they differ from the trim's, from the lock's corners."""
    try:
        corners = tomllib.loads(LIMITS.read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"nodeset: cannot read the corners of {LIMITS}: {error}")
    own = {}
    for corner in corners:
        process = corner.get("process")
        if process not in PROCESSES:
            sys.exit(f"nodeset: corner {corner.get('name')} has process {process!r}, not one of {PROCESSES}")
        conditions = {"temp": corner["temp"], "vdd": corner["vdd"],
                      "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}
        if conditions["temp"] == TRIM["temp"] and conditions["vdd"] == TRIM["vdd"]:
            continue
        if process in own:
            sys.exit(f"nodeset: two sign-off corners on process {process}; the seeds keep one each")
        own[process] = conditions
    return own


def deck(kit, process, conditions, extracted):
    libs = [
        ("cornerMOSlv.lib", f"mos_{process}"),
        ("cornerMOShv.lib", f"mos_{process}"),
        ("cornerRES.lib", f"res_{conditions['res']}"),
        ("cornerCAP.lib", f"cap_{conditions['cap']}"),
        ("cornerDIO.lib", "dio_tt"),
    ]
    lines = [f"* operating point for the nodeset, {process}, {conditions['temp']} C, {conditions['vdd']} V"]
    lines += [f".lib {kit / MODELS / name} {section}" for name, section in libs]
    lines += [
        ".option method=gear reltol=1e-4",
        f".temp {conditions['temp']}",
        f".param vdd={conditions['vdd']} amp=0 freq=2k",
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


def operating_point(kit, process, conditions, extracted=None):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        init = [f"osdi {path}" for path in sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))]
        (folder / ".spiceinit").write_text("set num_threads=1\n" + "\n".join(init) + "\n")
        (folder / "op.sp").write_text(deck(kit, process, conditions, extracted))
        run = subprocess.run(
            ["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)},
        )
        result = folder / "operating_point.txt"
        where = f"{process}, {conditions['temp']} C, {conditions['vdd']} V, " + \
            ("extracted core" if extracted else "schematic")
        if run.returncode != 0 or not result.exists():
            sys.exit(f"nodeset: ngspice failed at {where}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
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


def block(point, extra):
    """The nodeset lines of one point: the schematic's nodes, the extracted core's own, and the DAC's by bit."""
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


def by_process(selectors, blocks):
    """An .if chain over the process corners that blocks holds, with tt (if there) as the fallback."""
    chain = [process for process in PROCESSES if process in blocks and process != "tt"]
    lines = []
    for index, process in enumerate(chain):
        keyword = ".if" if index == 0 else ".elseif"
        lines.append(f"{keyword} (abs({SELECTOR}-{selectors[process]})<1e-6)")
        lines += blocks[process]
    if "tt" in blocks:
        lines += [".else"] if chain else [".if (1)"]
        lines += blocks["tt"]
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
    own = own_conditions()
    target = BENCHES / "nodeset.inc"
    if not target.exists():
        target.write_text("")

    points = [("trim", process, TRIM) for process in PROCESSES]
    points += [("own", process, conditions) for process, conditions in own.items()]
    netlists = [None, extracted] if extracted else [None]
    jobs = [(point, netlist) for netlist in netlists for point in points]
    with ThreadPoolExecutor(max_workers=5) as pool:
        results = list(pool.map(lambda job: operating_point(kit, job[0][1], job[0][2], job[1]), jobs))
    solved = {}
    for (point, netlist), voltages in zip(jobs, results):
        solved[(point[0], point[1], netlist is not None)] = voltages

    def blocks(kind, processes):
        return {process: block(solved[(kind, process, False)], solved.get((kind, process, True), {}))
                for process in processes}

    own_test = " || ".join(
        f"(abs({SELECTOR}-{selectors[process]})<1e-6 && abs(vdd-{conditions['vdd']})<1e-6)"
        for process, conditions in own.items())
    lines = [
        "* generated by benches/nodeset.py: operating points at code 16 on each process corner, at 27 C and",
        "* 3.3 V for the trim search and at each sign-off corner's own conditions for the rest, picked by the",
        f"* kit's {SELECTOR} and the supply; the trim DAC's nodes follow trim_b0 to trim_b4. "
        + (f"The extracted core's nodes come from {extracted.name}." if extracted else "No extracted core was given."),
        "* It only seeds Newton, so regenerate it (make nodeset) after a netlist or layout change",
    ]
    if own:
        lines += [f".param nodeset_own={{!nodeset_trim && ({own_test})}}", ".if (nodeset_own)"]
        lines += by_process(selectors, blocks("own", own))
        lines.append(".else")
    lines += by_process(selectors, blocks("trim", PROCESSES))
    if own:
        lines.append(".endif")
    target.write_text("\n".join(lines) + "\n")
    schematic = solved[("trim", "tt", False)]
    extra = len(set(solved.get(("trim", "tt", True), {})) - set(schematic))
    print(f"nodeset: {len(schematic)} schematic and {extra} extracted-core nodes at {len(points)} points"
          f" written to {target}")


if __name__ == "__main__":
    main()
