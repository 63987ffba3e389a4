import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}

LATCHUP_DISTANCE = 20.0
CIRCLE_POINTS = 64
BISECTIONS = 24

# name, metal, width above which a line is wide, run above which the space counts, least space (um)
WIDE_RULES = [("M1.e", "M1", 0.3, 1.0, 0.22), ("M1.f", "M1", 10.0, 10.0, 0.6)]
for _metal in ("M2", "M3", "M4", "M5"):
    WIDE_RULES += [(f"{_metal}.e", _metal, 0.39, 1.0, 0.24), (f"{_metal}.f", _metal, 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TM2", 5.0, 50.0, 5.0))


class RuleError(Exception):
    pass


def load(path, top):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise RuleError(f"{path} has no cell {top}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def disc(radius):
    # inscribed polygon, so a reach is never overstated
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup_reach(layout, cell):
    """Largest distance from any point of N+ active outside n-well to the nearest substrate tie (um)."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf

    def covered(reach):
        return (nplus - ties.minkowski_sum(disc(reach))).is_empty()

    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    if covered(low):
        return 0.0
    for _ in range(BISECTIONS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


def wide_space(layout, cell, metal, width, run, least):
    """Smallest space beside a line wider than width over a run above run (um), inf if none is that close."""
    shapes = region(layout, cell, METALS[metal])
    half = round(width / 2 / layout.dbu)
    wide = shapes.sized(-half).sized(half)
    if wide.is_empty():
        return math.inf
    window = round(max(2 * least, least + 2.0) / layout.dbu)
    # unshielded, because the wide part lies on its own line and would shield its own edges
    pairs = shapes.separation_check(wide, window, False, db.Region.Euclidian, None,
                                    round(run / layout.dbu) + 1, None, False)
    if pairs.is_empty():
        return math.inf
    return min(pair.distance() for pair in pairs.each()) * layout.dbu


def measure(path, top):
    layout, cell = load(path, top)
    figures = [("LU.b", latchup_reach(layout, cell), LATCHUP_DISTANCE, "max")]
    for name, metal, width, run, least in WIDE_RULES:
        figures.append((name, wide_space(layout, cell, metal, width, run, least), least, "min"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="latch-up tie reach and wide-metal spacing of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    failed = []
    for name, value, limit, kind in figures:
        print(f"{name} = {value:.3f}")
        if (kind == "max" and value > limit) or (kind == "min" and value < limit - 1e-9):
            failed.append(name)
    for name in failed:
        print(f"violation: {name}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
