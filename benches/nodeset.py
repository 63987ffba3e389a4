#!/usr/bin/env python3
"""Write benches/nodeset.inc, the seeds of the filter's operating points on every process corner.

From zero, the filter's operating point needs dynamic gmin stepping, about 1700 Newton
iterations and 7 to 15 s of one core at 27 C (16 s with the shaping generator), and at ss,
-40 C, 3.0 V it had not converged after ten minutes, with or without the generator. Seeded with the operating point of its own process
corner, conditions and code, Newton converges in 15 to 30 iterations (1.5 s). The file
therefore holds, at code 16:

- for each process corner, the operating point at 27 C and 3.3 V, where the trim search
  runs (benches/trim.inc sets nodeset_trim while it searches);
- for each process corner, the operating points at -40 and 85 C, at 3.0 and 3.6 V and at the
  corner's own supply (tt's 3.3 V, for the start-up bench at both temperature ends), with that
  corner's passives from signoff/lpf.limits.toml, picked by the supply and by nodeset_temp,
  which benches/trim.inc sets to the run's temperature before it hands over.

.if blocks pick the process corner by the kit's own corner parameter sg13g2_hv_nmos_dphibo,
whose value differs from corner to corner. The nodes of the trim DAC follow the trim bits
(trim_b0 to trim_b4 of benches/fixture.inc): a unit's drain sits at the level of bit 4's
(on at code 16) while its bit is set, and at bit 0's (off) while it is clear; the trim
search sets the bits with alterparam and reset, so every code starts from its own seed.

The 27 C points are solved from zero, and every other point of a process corner starts
from its 27 C solution. Given the drawn core's extracted netlist (make nodeset passes
build/extracted/rarray.spice from signoff extract), every point is also solved with that
netlist in place of the core's schematic, for the extracted core's own node names; without
them Newton still fails from the schematic's seed. The drawn OTA1's extraction
(build/extracted/ota1.spice), given after the core's, joins the core's in those runs.
Every value is a plain number, because ngspice takes a nodeset expression on a node that
the netlist lacks for a syntax error, while it skips a plain one with a warning. A nodeset only seeds the solution, so a stale file slows
the benches down and changes no result.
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
TRIM = {"temp": 27, "vdd": 3.3, "res": "typ", "cap": "typ", "hbt": "typ"}
TEMPS = (-40, 85)
SUPPLIES = (3.0, 3.6)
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


def corner_passives():
    """Each process corner's passives and own supply in signoff/lpf.limits.toml, typical where it names none."""
    try:
        corners = tomllib.loads(LIMITS.read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"nodeset: cannot read the corners of {LIMITS}: {error}")
    passives = {}
    for corner in corners:
        process = corner.get("process")
        if process not in PROCESSES:
            sys.exit(f"nodeset: corner {corner.get('name')} has process {process!r}, not one of {PROCESSES}")
        if process in passives:
            sys.exit(f"nodeset: two sign-off corners on process {process}; the seeds keep one each")
        passives[process] = {kind: corner.get(kind, "typ") for kind in ("res", "cap", "hbt")}
        if not isinstance(corner.get("vdd"), (int, float)):
            sys.exit(f"nodeset: corner {corner.get('name')} has no supply")
        passives[process]["own_vdd"] = float(corner["vdd"])
    missing = [process for process in PROCESSES if process not in passives]
    if missing:
        sys.exit(f"nodeset: no sign-off corner on process {', '.join(missing)}")
    return passives


def deck(kit, process, conditions, extracted, seeds):
    libs = [
        ("cornerMOSlv.lib", f"mos_{process}"),
        ("cornerMOShv.lib", f"mos_{process}"),
        ("cornerRES.lib", f"res_{conditions['res']}"),
        ("cornerCAP.lib", f"cap_{conditions['cap']}"),
        ("cornerHBT.lib", f"hbt_{conditions['hbt']}"),
        ("cornerDIO.lib", "dio_tt"),
    ]
    lines = [f"* operating point for the nodeset, {process}, {conditions['temp']} C, {conditions['vdd']} V"]
    lines += [f".lib {kit / MODELS / name} {section}" for name, section in libs]
    lines += [
        ".option method=gear reltol=1e-4",
        f".temp {conditions['temp']}",
        f".param vdd={conditions['vdd']} amp=0 freq=2k",
    ]
    # the first definition of a subcircuit stands, so these blocks replace their schematics
    lines += [f".include {path}" for path in extracted or []]
    lines += [
        f".include {BENCHES / 'fixture.inc'}",
        "xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf",
        "vdd vdd 0 {vdd}",
    ]
    # the 27 C solution of the same process corner starts every other point
    lines += [f".nodeset v({name})={value:.6g}" for name, value in sorted(seeds.items())]
    lines += [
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


def operating_point(kit, process, conditions, extracted=None, seeds=None):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        init = [f"osdi {path}" for path in sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))]
        (folder / ".spiceinit").write_text("set num_threads=1\n" + "\n".join(init) + "\n")
        (folder / "op.sp").write_text(deck(kit, process, conditions, extracted, seeds or {}))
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


def condition_test(selectors, process, conditions):
    return (f"abs({SELECTOR}-{selectors[process]})<1e-6 && abs(vdd-{conditions['vdd']})<1e-6"
            f" && abs(nodeset_temp-({conditions['temp']}))<0.5")


def by_conditions(selectors, blocks):
    """An .if chain over the (process, conditions) keys that blocks holds, with no fallback."""
    lines = []
    for index, ((process, conditions), block_lines) in enumerate(blocks):
        keyword = ".if" if index == 0 else ".elseif"
        lines.append(f"{keyword} ({condition_test(selectors, process, conditions)})")
        lines += block_lines
    lines.append(".endif")
    return lines


def main():
    if any(name.startswith("-") for name in sys.argv[1:]):
        sys.exit("usage: nodeset.py [EXTRACTED_SPICE ...]")
    extracted = [Path(name).resolve() for name in sys.argv[1:]] or None
    for path in extracted or []:
        if not path.is_file():
            sys.exit(f"nodeset: no extracted netlist {path}")
    kit = kit_root()
    selectors = corner_selectors(kit)
    passives = corner_passives()
    target = BENCHES / "nodeset.inc"
    if not target.exists():
        target.write_text("")
    netlists = [None, extracted] if extracted else [None]

    # the trim points from zero, then every other point from its process corner's trim point
    trim_jobs = [(process, netlist) for netlist in netlists for process in PROCESSES]
    with ThreadPoolExecutor(max_workers=5) as pool:
        trim_results = list(pool.map(lambda job: operating_point(kit, job[0], TRIM, job[1]), trim_jobs))
    trimmed = {(process, netlist is not None): voltages
               for (process, netlist), voltages in zip(trim_jobs, trim_results)}
    # both supply ends, and the corner's own supply where it lies between them (tt's 3.3 V), for the
    # start-up bench's runs at both temperature ends
    points = []
    for process in PROCESSES:
        own = {kind: value for kind, value in passives[process].items() if kind != "own_vdd"}
        supplies = sorted(set(SUPPLIES) | {passives[process]["own_vdd"]})
        points += [(process, {"temp": temp, "vdd": vdd, **own}) for temp in TEMPS for vdd in supplies]
    jobs = [(point, netlist) for netlist in netlists for point in points]
    with ThreadPoolExecutor(max_workers=5) as pool:
        results = list(pool.map(
            lambda job: operating_point(kit, job[0][0], job[0][1], job[1],
                                        trimmed[(job[0][0], job[1] is not None)]), jobs))
    solved = {}
    for ((process, conditions), netlist), voltages in zip(jobs, results):
        solved[(process, conditions["temp"], conditions["vdd"], netlist is not None)] = voltages

    trim_blocks = {process: block(trimmed[(process, False)], trimmed.get((process, True), {}))
                   for process in PROCESSES}
    point_blocks = [((process, conditions),
                     block(solved[(process, conditions["temp"], conditions["vdd"], False)],
                           solved.get((process, conditions["temp"], conditions["vdd"], True), {})))
                    for process, conditions in points]
    any_point = " || ".join(f"({condition_test(selectors, process, conditions)})" for process, conditions in points)
    lines = [
        "* generated by benches/nodeset.py: operating points at code 16 on each process corner, at 27 C and",
        "* 3.3 V for the trim search and at -40 and 85 C at 3.0 and 3.6 V and the corner's own supply for the",
        "* rest, picked by the kit's",
        f"* {SELECTOR}, the supply and nodeset_temp; the trim DAC's nodes follow trim_b0 to trim_b4. "
        + (f"The extracted blocks' nodes come from {', '.join(path.name for path in extracted)}." if extracted
           else "No extracted block was given."),
        "* It only seeds Newton, so regenerate it (make nodeset) after a netlist or layout change",
        f".param nodeset_point={{!nodeset_trim && ({any_point})}}",
        ".if (nodeset_point)",
    ]
    lines += by_conditions(selectors, point_blocks)
    lines.append(".else")
    lines += by_process(selectors, trim_blocks)
    lines.append(".endif")
    target.write_text("\n".join(lines) + "\n")
    schematic = trimmed[("tt", False)]
    extra = len(set(trimmed.get(("tt", True), {})) - set(schematic))
    print(f"nodeset: {len(schematic)} schematic and {extra} extracted-core nodes at {len(PROCESSES) + len(points)}"
          f" points written to {target}")


if __name__ == "__main__":
    main()
