import gdstk

from kit import (ACTIV, CONT, CONTACT, GATPOLY, METAL1, METAL1_PIN, NBULAY, NWELL, PSD, THICKGATEOX,
                 contact_boxes, grow, write)


def box(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def ring(cell, layer, outer, inner):
    outside = gdstk.rectangle(outer[:2], outer[2:])
    hole = gdstk.rectangle(inner[:2], inner[2:])
    for polygon in gdstk.boolean(outside, hole, "not", layer=layer[0], datatype=layer[1]):
        cell.add(polygon)


def contact_row(cell, x1, y1, x2, y2):
    for contact in contact_boxes(x1, y1, x2, y2):
        box(cell, CONT, *contact)


def pin(cell, name, x1, y1, x2, y2):
    box(cell, METAL1_PIN, x1, y1, x2, y2)
    cell.add(gdstk.Label(name, ((x1 + x2) / 2, (y1 + y2) / 2), layer=METAL1_PIN[0], texttype=METAL1_PIN[1]))


def build():
    library = gdstk.Library("pwell_nmos", unit=1e-6, precision=1e-9)
    cell = library.new_cell("pwell_nmos")

    # sg13_hv_nmos w=2u l=10u, geometry of the kit's nmosHV pcell
    box(cell, ACTIV, 0, 0, 10.68, 2.0)
    box(cell, GATPOLY, 0.34, -0.18, 10.34, 2.62)
    for x in (0.07, 10.45):
        contact_row(cell, x, 0, x + CONTACT, 2.0)
    box(cell, METAL1, 10.45, 0, 10.61, 2.0)
    pin(cell, "D", 10.45, 0, 10.61, 2.0)

    # gate contacts on the poly extension
    contact_row(cell, 0.5, 2.39, 10.18, 2.55)
    box(cell, METAL1, 0.43, 2.34, 10.25, 2.6)
    pin(cell, "G", 0.43, 2.34, 10.25, 2.6)

    # body tap of the isolated p-well, strapped to the source
    box(cell, ACTIV, -1.1, 0, -0.5, 2.0)
    box(cell, PSD, -1.28, -0.18, -0.32, 2.18)
    contact_row(cell, -0.88, 0, -0.72, 2.0)
    box(cell, METAL1, -0.95, 0, 0.23, 2.0)
    pin(cell, "S", -0.95, 0, 0.23, 2.0)

    # n-well ring over the buried layer
    hole = (-2.1, -1.0, 11.68, 3.62)
    ring(cell, NWELL, grow(hole, 2.24), hole)
    box(cell, NBULAY, *grow(hole, 1.9))
    tap_outer = grow(hole, 1.62)
    tap_inner = grow(hole, 0.62)
    ring(cell, ACTIV, tap_outer, tap_inner)
    ring(cell, METAL1, tap_outer, tap_inner)
    x1, y1, x2, y2 = tap_outer
    u1, v1, u2, v2 = tap_inner
    contact_row(cell, u1, y1, u2, v1)
    contact_row(cell, u1, v2, u2, y2)
    contact_row(cell, x1, y1 + 0.3, u1, y2 - 0.3)
    contact_row(cell, u2, y1 + 0.3, x2, y2 - 0.3)
    pin(cell, "VDD", x1, y1, u1, y2)

    # substrate tie below the ring
    well = grow(hole, 2.24)
    tie = (well[0], well[1] - 2.0, well[2], well[1] - 1.0)
    box(cell, ACTIV, *tie)
    box(cell, PSD, *grow(tie, 0.18))
    contact_row(cell, *tie)
    box(cell, METAL1, *tie)
    pin(cell, "VSS", *tie)

    box(cell, THICKGATEOX, *grow((well[0], tie[1], well[2], well[3]), 0.5))
    return library


if __name__ == "__main__":
    write(build(), "build/layout/pwell_nmos.gds")
