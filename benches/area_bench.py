#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from command import ROOT, BenchError, run  # noqa: E402

# the drawn blocks, each placed once under the top
DRAWN = {name: ROOT / "build" / "layout" / f"{name}.gds" for name in ("rarray", "ota1")}
TOP = "lpf"
NETLISTS = [ROOT / "spice" / f"{name}.spice" for name in ("lpf", "ota1", "ota", "tune", "bias", "shaper")]

# the drawn core spends 2.7 um2 per um2 of gate, and the blocks' many small devices pay more for their guard rings
DRAWN_PER_DEVICE = 3.0
# each side adds the metal5 plate's 0.6 um past the mim (MIM.c), half the space to the next plate and the top
# plate's feed, and nothing else is placed under the plates
MIM_EDGE_UM = 1.5

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rhigh", "rppd", "rsil"}
MIM = {"cap_cmim"}
# the kit's pnp at its default size, counted by its collector area (the model's ac of 13.33 um2)
BIPOLAR_UM2 = {"pnpmpa": 13.33}
# the well diodes stand for the drawn core's own wells
WELLS = {"dpwdnw"}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}

BOUNDS = """
import sys
import gdstk
path, name = sys.argv[1:]
cells = {cell.name: cell for cell in gdstk.read_gds(path, unit=1e-6).cells}
if name not in cells:
    sys.exit(f"{path} has no cell {name}")
box = cells[name].bounding_box()
if box is None:
    sys.exit(f"cell {name} in {path} is empty")
(left, bottom), (right, top) = box
print(right - left, top - bottom)
"""


@dataclass
class Device:
    kind: str
    width_um: float
    length_um: float
    area_um2: float
    count: int


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise BenchError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SCALE[match[2] and match[2].lower()]


def cards(path):
    """A netlist's cards with continuations joined, each with its file and line for messages."""
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    result = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not result:
                raise BenchError(f"{path}:{number}: continuation with no card before it")
            result[-1] = (result[-1][0] + " " + line[1:], result[-1][1])
        else:
            result.append((line, f"{path}:{number}"))
    return result


class Subcircuits(dict):
    """Element cards by lower-case subcircuit name, and each subcircuit's default parameters in defaults."""

    def __init__(self):
        super().__init__()
        self.defaults = {}


def read_subcircuits(paths):
    """Every subcircuit's element cards, by lower-case name, from the netlists given."""
    subcircuits = Subcircuits()
    for path in paths:
        inside = None
        for card, where in cards(Path(path)):
            words = card.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if inside is not None or len(words) < 2:
                    raise BenchError(f"{where}: misplaced .subckt")
                inside = words[1].lower()
                if inside in subcircuits:
                    raise BenchError(f"{where}: subcircuit {inside} defined twice")
                subcircuits[inside] = []
                subcircuits.defaults[inside] = {}
                for word in words[2:]:
                    name, equals, text = word.partition("=")
                    if equals:
                        if not name or not text:
                            raise BenchError(f"{where}: garbled parameter {word!r}")
                        subcircuits.defaults[inside][name.lower()] = text
            elif keyword == ".ends":
                if inside is None:
                    raise BenchError(f"{where}: .ends outside a subcircuit")
                inside = None
            # only the netlists listed are read, so an include adds nothing
            elif keyword in (".include", ".end"):
                continue
            elif keyword.startswith("."):
                raise BenchError(f"{where}: {words[0]} is not read by the area bench")
            elif inside is None:
                raise BenchError(f"{where}: element outside a subcircuit")
            else:
                subcircuits[inside].append((words, where))
        if inside is not None:
            raise BenchError(f"{path}: subcircuit {inside} has no .ends")
    return subcircuits


def instance(words, where):
    """The model or subcircuit of an x card and its parameters."""
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if split < 2:
        raise BenchError(f"{where}: garbled instance {' '.join(words)!r}")
    parameters = {}
    for word in words[split:]:
        name, equals, text = word.partition("=")
        if not name or not equals or not text:
            raise BenchError(f"{where}: garbled parameter {word!r}")
        parameters[name.lower()] = text
    return words[split - 1].lower(), parameters


def size(parameters, name, where):
    if name not in parameters:
        raise BenchError(f"{where}: no {name}")
    result = value(parameters[name], where)
    if result <= 0:
        raise BenchError(f"{where}: {name} = {parameters[name]} is not positive")
    return result


def whole(parameters, name, where, least=1):
    result = value(parameters.get(name, str(least)), where)
    if result < least or result != int(result):
        raise BenchError(f"{where}: {name} = {parameters[name]} is not a whole count")
    return int(result)


def device(model, parameters, where, count):
    width = size(parameters, "w", where) * 1e6
    length = size(parameters, "l", where) * 1e6
    count *= whole(parameters, "m", where)
    if model in MOS:
        # w is the total width over every finger, so ng does not multiply the area
        whole(parameters, "ng", where)
        return Device("mos", width, length, width * length, count)
    if model in RESISTORS:
        # the kit's body is b + 1 segments of length l, joined by b bends
        segments = whole(parameters, "b", where, least=0) + 1
        return Device("resistor", width, length * segments, width * length * segments, count)
    return Device("mim", width, length, width * length, count)


# the sizes that the bench reads; a value {name} takes the enclosing subcircuit's parameter
SIZES = ("w", "l", "m", "ng", "b")
REFERENCE = re.compile(r"^\{\s*([A-Za-z_]\w*)\s*\}$")


def resolve(parameters, context, where):
    resolved = dict(parameters)
    for name in SIZES:
        text = parameters.get(name)
        if text is None or not text.startswith("{"):
            continue
        match = REFERENCE.match(text)
        if not match:
            raise BenchError(f"{where}: {name} = {text} is an expression that the area bench does not evaluate")
        reference = match.group(1).lower()
        if reference not in context:
            raise BenchError(f"{where}: {name} = {text} names no parameter of its subcircuit")
        resolved[name] = context[reference]
    return resolved


def devices(subcircuits, top, drawn=tuple(DRAWN)):
    """Every device under top, each with the number of times it is placed; drawn subcircuits are left out."""
    drawn = {name.lower() for name in drawn}
    if top.lower() not in subcircuits:
        raise BenchError(f"no subcircuit {top} in the netlists")
    found = []

    defaults = getattr(subcircuits, "defaults", {})

    def walk(name, count, path, context):
        for words, where in subcircuits[name]:
            letter = words[0][0].lower()
            # plain capacitors are estimated wire loads
            if letter == "c":
                continue
            if letter != "x":
                raise BenchError(f"{where}: element {words[0]} is not a kit device or subcircuit")
            model, parameters = instance(words, where)
            parameters = resolve(parameters, context, where)
            if model in WELLS or model in drawn:
                continue
            if model in MOS | RESISTORS | MIM:
                found.append(device(model, parameters, where, count))
            elif model in BIPOLAR_UM2:
                if set(parameters) - {"m"}:
                    raise BenchError(f"{where}: {model} is counted only at the kit's default size")
                area = BIPOLAR_UM2[model]
                found.append(Device("bipolar", 0.0, 0.0, area, count * whole(parameters, "m", where)))
            elif model in subcircuits:
                if model in path:
                    raise BenchError(f"{where}: subcircuit {model} holds itself")
                inner = {**defaults.get(model, {}), **{key: text for key, text in parameters.items() if key != "m"}}
                walk(model, count * whole(parameters, "m", where), path | {model}, inner)
            else:
                raise BenchError(f"{where}: unknown device or subcircuit {model}")

    walk(top.lower(), 1, {top.lower()}, defaults.get(top.lower(), {}))
    return found


def total(found, kinds):
    return sum(part.area_um2 * part.count for part in found if part.kind in kinds)


def mim_drawn(found, edge=MIM_EDGE_UM):
    return sum((part.width_um + 2 * edge) * (part.length_um + 2 * edge) * part.count
               for part in found if part.kind == "mim")


def core_size(layout, cell):
    """Width and height of a cell's bounding box in um, read by the kit's Python."""
    if not Path(layout).is_file():
        raise BenchError(f"no layout {layout}; run make layout")
    python = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    try:
        reader = subprocess.run([python, "-c", BOUNDS, str(layout), cell], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {python}: {error}") from None
    if reader.returncode != 0:
        message = (reader.stderr.strip().splitlines() or ["no message"])[-1]
        raise BenchError(f"cannot read cell {cell} of {layout}: {message}")
    try:
        width, height = (float(word) for word in reader.stdout.split())
    except ValueError:
        raise BenchError(f"unreadable size of {cell}: {reader.stdout!r}") from None
    if width <= 0 or height <= 0:
        raise BenchError(f"cell {cell} of {layout} has no area")
    return width, height


def main():
    sizes = {name: core_size(layout, name) for name, layout in DRAWN.items()}
    found = devices(read_subcircuits(NETLISTS), TOP)
    if not found:
        raise BenchError(f"no device found under {TOP}")

    drawn = sum(width * height for width, height in sizes.values())
    gates = total(found, {"mos", "resistor", "bipolar"})
    estimated = DRAWN_PER_DEVICE * gates + mim_drawn(found)
    blocks = ", ".join(f"{name} ({width:.2f} um by {height:.2f} um)" for name, (width, height) in sizes.items())
    print(f"drawn: {blocks}. The second integrator's OTA, the tuning block, the shaping generator, the bias "
          f"and the integrating capacitors are estimated from their schematics.")
    for name, (width, height) in sizes.items():
        print(f"{name}_mm2 = {width * height * 1e-6:.6f}")
    print(f"drawn_mm2 = {drawn * 1e-6:.6f}")
    print(f"devices_mm2 = {gates * 1e-6:.6f}")
    print(f"mim_mm2 = {total(found, {'mim'}) * 1e-6:.6f}")
    print(f"estimated_mm2 = {estimated * 1e-6:.6f}")
    print(f"macro_mm2 = {(drawn + estimated) * 1e-6:.6f}")


if __name__ == "__main__":
    run(main)
