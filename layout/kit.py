import pathlib
import sys

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
NWELL = (31, 0)
NBULAY = (32, 0)
THICKGATEOX = (44, 0)

GRID = 0.005
CONTACT = 0.16
CONTACT_PITCH = 0.36


def snap(value):
    return round(value / GRID) * GRID


def grow(rect, amount):
    x1, y1, x2, y2 = rect
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


def write(library, default):
    """Write a library to the path given on the command line, or to default."""
    output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else default)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(output)


def contact_boxes(x1, y1, x2, y2):
    """A row of contacts centred along the longer side of a strip, 0.07 um from its ends."""
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length - 2 * 0.07 - CONTACT) / CONTACT_PITCH + 1e-9) + 1
    span = (count - 1) * CONTACT_PITCH + CONTACT
    start = snap((x1 if horizontal else y1) + (length - span) / 2)
    middle = snap(((y1 + y2) if horizontal else (x1 + x2)) / 2 - CONTACT / 2)
    boxes = []
    for index in range(count):
        along = start + index * CONTACT_PITCH
        if horizontal:
            boxes.append((along, middle, along + CONTACT, middle + CONTACT))
        else:
            boxes.append((middle, along, middle + CONTACT, along + CONTACT))
    return boxes


NSD = (7, 0)
SALBLOCK = (28, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)
