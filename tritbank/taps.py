"""Tap positions along placement rows: a tap at each row end, and none of a row farther than the limit from a tap centre."""

import argparse
import math
import sys
from dataclasses import dataclass

LIMIT_UM = 10.0  # inside the 15 um that sign-off allows
ORIENTS = ("R0", "MX", "MY", "R180")


class TapError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    x0: int  # database units
    x1: int
    y: int
    orient: str


def positions(x0, x1, site, tap_width, limit):
    """Left edges of the taps in one row, on the site grid from x0, all in database units."""
    if site <= 0 or tap_width <= 0 or limit <= 0:
        raise TapError("site, tap width and limit must be positive")
    if tap_width % site:
        raise TapError(f"tap width {tap_width} is not a whole number of sites of {site}")
    if (x1 - x0) % site:
        raise TapError(f"row from {x0} to {x1} is not a whole number of sites of {site}")
    if x1 - x0 < tap_width:
        raise TapError(f"row from {x0} to {x1} is narrower than a tap")
    if 2 * limit < tap_width:
        raise TapError(f"limit {limit} is less than half a tap")

    sites = (x1 - x0 - tap_width) // site  # sites between the first and the last tap's left edge
    if sites == 0:
        return [x0]
    gap_sites = (2 * limit) // site  # widest step between tap centres
    count = max(1, math.ceil(sites / gap_sites))
    while True:
        steps = [round(index * sites / count) for index in range(count + 1)]
        if all(later - earlier <= gap_sites for earlier, later in zip(steps, steps[1:])):
            break
        count += 1
    return [x0 + step * site for step in steps]


def farthest(x0, x1, taps, tap_width):
    """Greatest distance from a point of the row to the nearest tap centre."""
    if not taps:
        raise TapError(f"row from {x0} to {x1} has no tap")
    centres = sorted(left + tap_width / 2 for left in taps)
    worst = max(centres[0] - x0, x1 - centres[-1])
    for earlier, later in zip(centres, centres[1:]):
        worst = max(worst, (later - earlier) / 2)
    return worst


def read_rows(lines):
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 5:
            raise TapError(f"line {number}: expected name x0 x1 y orient, got {line.strip()!r}")
        name, x0, x1, y, orient = fields
        try:
            row = Row(name, int(x0), int(x1), int(y), orient)
        except ValueError:
            raise TapError(f"line {number}: coordinates must be whole database units, got {line.strip()!r}") from None
        if orient not in ORIENTS:
            raise TapError(f"line {number}: unknown orientation {orient!r}")
        if row.x1 <= row.x0:
            raise TapError(f"line {number}: row {name} ends before it starts")
        rows.append(row)
    if not rows:
        raise TapError("no rows")
    return rows


def place(rows, site, tap_width, limit):
    """(row, left edge) of every tap, each row checked against the limit."""
    taps = []
    for row in rows:
        lefts = positions(row.x0, row.x1, site, tap_width, limit)
        worst = farthest(row.x0, row.x1, lefts, tap_width)
        if worst > limit:
            raise TapError(f"row {row.name}: a point lies {worst} from a tap, over {limit}")
        taps.extend((row, left) for left in lefts)
    return taps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rows", required=True, help="one row a line: name x0 x1 y orient, in database units")
    parser.add_argument("--dbu", type=int, required=True, help="database units per micron")
    parser.add_argument("--site", type=float, required=True, help="site width in um")
    parser.add_argument("--tap-width", type=float, required=True, help="tap cell width in um")
    parser.add_argument("--out", required=True, help="one tap a line: row x y orient, in database units")
    args = parser.parse_args(argv)

    def units(microns):
        value = microns * args.dbu
        if abs(value - round(value)) > 1e-6:
            raise TapError(f"{microns} um is not a whole number of database units")
        return round(value)

    try:
        with open(args.rows) as handle:
            rows = read_rows(handle)
        taps = place(rows, units(args.site), units(args.tap_width), units(LIMIT_UM))
    except (OSError, TapError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1

    with open(args.out, "w") as handle:
        for row, left in taps:
            handle.write(f"{row.name} {left} {row.y} {row.orient}\n")
    print(f"taps: {len(taps)} taps in {len(rows)} rows, none of a row farther than {LIMIT_UM} um from a tap centre")
    return 0


if __name__ == "__main__":
    sys.exit(main())
