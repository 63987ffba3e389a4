#!/usr/bin/env python3
"""Input-referred noise of the filter, split by block, from an ngspice noise2 listing.

The noise bench writes every integrated contribution (``print all`` in the noise2 plot
of a ``.noise`` run with one point per summary) to noise_sources.txt in its run folder.
Each device's total is an rms voltage over the band, so the shares add as squares.
Run by signoff after the noise deck, or by hand: python3 benches/noise_split.py FILE.
"""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^inoise_total(?:_(?P<name>.+?))? = (?P<value>\S+)$")

# a device's own sources carry one of these endings after its name
SOURCE_ENDING = re.compile(
    r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell"
    r"|1overf|thermal)$|_body |_end "
)

# first match wins, so the replica cell comes before the signal cells
GROUPS = [
    ("replica", re.compile(r"\.xcore\.x(st|sb|rc)")),
    ("cells", re.compile(r"\.xcore\.xr")),
    ("sink_devices", re.compile(r"\.xcore\.xk\w*\.xm\d+\.")),
    ("sink_degeneration", re.compile(r"\.xcore\.xk\w*\.xr\d")),
    # the extracted core's devices are renumbered, so they are only known as the core's
    ("core_extracted", re.compile(r"\.xcore\.")),
    # so are the drawn ota1's, whose extracted devices are numbered x0, x1 and on
    ("ota1_extracted", re.compile(r"\.xota1\.x\d+\.")),
    ("ota1_pair", re.compile(r"\.xota1\.xmp[12]\.")),
    ("ota1_rest", re.compile(r"\.xota1\.")),
    ("ota2_pair", re.compile(r"\.xota2\.xmp[12]\.")),
    ("ota2_rest", re.compile(r"\.xota2\.")),
    ("tuning", re.compile(r"\.xtune\.")),
    ("shaping", re.compile(r"\.xshape\.")),
    ("bias", re.compile(r"\.xbias\.")),
]


class SplitError(Exception):
    pass


def read_sources(text):
    """Return (total, {device: rms}) from a noise2 listing; refuse anything that does not add up."""
    total = None
    devices = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("inoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise SplitError(f"line {number} is not a noise figure: {line!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise SplitError(f"line {number} has no number: {line!r}") from None
        if math.isnan(value) or value < 0:
            raise SplitError(f"line {number} reads negative or nan noise: {line!r}")
        name = match["name"]
        if name is None:
            total = value
        elif not SOURCE_ENDING.search(name):
            devices[name] = value
    if total is None or not devices:
        raise SplitError("no inoise_total or no device contributions in the listing")
    summed = math.sqrt(sum(value * value for value in devices.values()))
    if not math.isclose(summed, total, rel_tol=1e-3):
        raise SplitError(f"device contributions add to {summed:.4g} V, not the total {total:.4g} V")
    return total, devices


def group_of(device):
    for group, pattern in GROUPS:
        if pattern.search(device):
            return group
    return "other"


def split(devices):
    """Noise power of each group, in V^2."""
    power = {group: 0.0 for group, _ in GROUPS}
    power["other"] = 0.0
    for device, rms in devices.items():
        power[group_of(device)] += rms * rms
    return power


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: noise_split.py [FILE]")
    if len(argv) == 2:
        path = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            sys.exit("noise_split: give a file, or run it through signoff with SIGNOFF_DIR set")
        path = Path(folder) / "noise_sources.txt"
    if not path.is_file():
        sys.exit(f"noise_split: {path} does not exist")
    try:
        total, devices = read_sources(path.read_text())
    except SplitError as error:
        sys.exit(f"noise_split: {path}: {error}")
    for group, value in split(devices).items():
        print(f"noise_{group}_pct = {100 * value / total ** 2:.2f}")


if __name__ == "__main__":
    main(sys.argv)
