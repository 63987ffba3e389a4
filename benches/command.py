"""Shared steps of the command benches, which run ngspice themselves through signoff's header and netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CAP_LIB = re.compile(r"(cornerCAP\.lib\s+)cap_\w+")
INCLUDE = re.compile(r"(?m)^\.include\s+(\S+)\s*$")
ERROR = re.compile(r"(?im)^\s*error|timestep too small|simulation\(s\) aborted")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def signoff_inputs():
    """The run folder, the header text and the netlist path that signoff hands a command bench."""
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    return folder, header, netlist


def with_cap(header, cap):
    """The header with its cap_cmim corner replaced by cap (bcs or wcs)."""
    if not CAP_LIB.search(header):
        raise BenchError("the header holds no cornerCAP.lib section to replace")
    return CAP_LIB.sub(rf"\g<1>cap_{cap}", header)


def bench_deck(bench, header, netlist):
    """A bench deck of benches/ under signoff's header and netlist, with its includes made absolute."""
    path = BENCHES / bench
    if not path.is_file():
        raise BenchError(f"no bench deck {path}")
    lines = path.read_text().splitlines()
    body = INCLUDE.sub(lambda match: f".include {(path.parent / match[1]).resolve()}", "\n".join(lines[1:]))
    return "\n".join([lines[0], header, f".include {netlist}", body, ""])


def simulate(folder, name, text):
    """Run one deck in its own folder and return ngspice's output; any error fails the bench."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (folder / "run.log").write_text(output)
    if run.returncode != 0 or ERROR.search(output):
        raise BenchError(f"ngspice failed on {name}; see {folder / 'run.log'}")
    return output


def figure(output, name):
    """The one value printed as 'name = number' in a run's output."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", output)
    if len(found) != 1:
        raise BenchError(f"{len(found)} values of {name} printed, not one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[0]!r}") from None


def run(main):
    """Call main, turning a bench error into a non-zero exit."""
    try:
        main()
    except BenchError as error:
        sys.exit(f"{Path(sys.argv[0]).stem}: {error}")
