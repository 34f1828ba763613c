"""Router access to the li1 pins of a drawn cell: an mcon and its met1 pad on a horizontal met1 track."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from tritbank import template
from tritbank.rules import GRID, LAYERS, rule

TRACK_FIRST = 0.17  # um, the first met1 track above the cell's bottom edge
TRACK_PITCH = 0.34
MCON = rule("ct.1")
PAD_SIDE = rule("m1.4")  # met1 past the mcon on two opposite sides
PAD_END = rule("m1.5")  # and on the other two
MET1_SPACE = rule("m1.2")


class AccessError(Exception):
    pass


@dataclass(frozen=True)
class Spot:
    pin: str
    x: float
    y: float  # the track
    pad: tuple  # (x0, y0, x1, y1) of the met1 pad


def tracks(height=template.HEIGHT):
    found, k = [], 0
    while TRACK_FIRST + k * TRACK_PITCH < height:
        found.append(round(TRACK_FIRST + k * TRACK_PITCH, 3))
        k += 1
    return found


def gap(a, b):
    """Euclidean distance between two rectangles, 0 where they touch or overlap."""
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def pads(x, y):
    """The two met1 pads of an mcon at (x, y): wide across and wide along the track."""
    half = MCON / 2
    for ex, ey in ((PAD_END, PAD_SIDE), (PAD_SIDE, PAD_END)):
        yield (round(x - half - ex, 4), round(y - half - ey, 4), round(x + half + ex, 4), round(y + half + ey, 4))


def spot(pin, shapes, met1, height=template.HEIGHT):
    """The first place, left to right on the lowest track, where an mcon lies inside one of the pin's li1 shapes and
    a pad around it keeps MET1_SPACE from every met1 shape of the cell; None when there is none."""
    half = MCON / 2
    for y in tracks(height):
        for x0, y0, x1, y1 in sorted(shapes):
            if y - half < y0 - 1e-9 or y + half > y1 + 1e-9:
                continue
            steps = round((x1 - x0 - MCON) / GRID)
            for k in range(steps + 1):
                x = round(x0 + half + k * GRID, 4)
                for pad in pads(x, y):
                    if all(gap(pad, other) >= MET1_SPACE - 1e-9 for other in met1):
                        return Spot(pin, x, y, pad)
    return None


def boxes(cell, layer):
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if len(polygon.points) != 4 or not math.isclose(polygon.area(), (x1 - x0) * (y1 - y0), rel_tol=1e-9):
            raise AccessError(f"{cell.name}: a {layer} shape is not a rectangle")
        found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return found


def pin_shapes(cell):
    """{pin: [li1 pin rectangles]} from the li1 pin shapes and the labels inside them."""
    number, texttype = LAYERS["li1.label"]
    labels = [label for label in cell.get_labels() if (label.layer, label.texttype) == (number, texttype)]
    shapes = boxes(cell, "li1.pin")
    found = {}
    for label in labels:
        x, y = label.origin
        inside = [box for box in shapes if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        if not inside:
            raise AccessError(f"{cell.name}: label {label.text} lies on no li1 pin shape")
        found.setdefault(label.text, []).extend(inside)
    if not found:
        raise AccessError(f"{cell.name}: no labelled li1 pin")
    return found


def check(path, name):
    """One Spot for each li1 pin of the cell; AccessError names every pin without one."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: no layout")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise AccessError(f"{path}: unreadable GDS ({error})") from None
    cells = [cell for cell in library.cells if cell.name == name]
    if len(cells) != 1:
        raise AccessError(f"{path}: no cell {name}")
    cell = cells[0]
    met1 = boxes(cell, "met1")
    found, blocked = [], []
    for pin, shapes in sorted(pin_shapes(cell).items()):
        place = spot(pin, shapes, met1)
        (found if place else blocked).append(place or pin)
    if blocked:
        raise AccessError(f"{name}: no mcon and met1 pad on a track for {', '.join(blocked)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tritbank.access", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    options = parser.parse_args(argv)
    try:
        for place in check(options.gds, options.cell):
            print(f"{place.pin}: mcon at ({place.x:.3f}, {place.y:.3f})")
    except AccessError as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
