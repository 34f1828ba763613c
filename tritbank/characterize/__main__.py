import argparse
import re
import sys
import time
from pathlib import Path

from .. import catalog
from . import characterize, read_drive, write
from .corners import CORNERS, LOADS_PF, SLEWS_NS
from .errors import CharacterizeError


def pairs(items, what):
    found = {}
    for item in items or []:
        name, equals, value = item.partition("=")
        if not equals or not name or not value:
            raise CharacterizeError(f"{what} takes CELL=VALUE, not {item!r}")
        found[name] = value
    return found


def lef_area(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterizeError(f"{path}: no LEF, so no area (give --area CELL=UM2)")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharacterizeError(f"{path}: no SIZE line")
    return round(float(match[1]) * float(match[2]), 6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tritbank.characterize", description="Liberty of the tritbank cells at one corner.")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--cells", nargs="+", default=sorted(catalog.CELLS))
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice (default: %(default)s)")
    parser.add_argument("--netlist", action="append", metavar="CELL=PATH", help="one cell's netlist from elsewhere")
    parser.add_argument("--lef-dir", help="folder of CELL.lef whose SIZE gives the area (default: cells/FAMILY)")
    parser.add_argument("--area", action="append", metavar="CELL=UM2", help="area in place of the LEF's SIZE")
    parser.add_argument("--out", help="default: lib/LIBRARY.lib")
    parser.add_argument("--work", default="build/characterize", help="run folders (default: %(default)s)")
    parser.add_argument("--jobs", type=int, help="workers, one ngspice each (default: every CPU)")
    parser.add_argument("--max-runs", type=int, help="ngspice runs allowed for each cell (default: twice the planned)")
    parser.add_argument("--drive-from", help="Liberty of the corner whose transitions set max_capacitance "
                                             "(default: this corner's own)")
    options = parser.parse_args(argv)

    try:
        corner = CORNERS[options.corner]
        cells = [catalog.cell(name) for name in options.cells]
        given = pairs(options.netlist, "--netlist")
        netlists = {cell.name: Path(given.get(cell.name, Path(options.netlists) / f"{cell.name}.spice")) for cell in cells}
        areas = {name: float(value) for name, value in pairs(options.area, "--area").items()}
        for cell in cells:
            if cell.name not in areas:
                areas[cell.name] = lef_area(Path(options.lef_dir or cell.folder) / f"{cell.name}.lef")
        out = Path(options.out or f"lib/{corner.library}.lib")

        drive = read_drive(options.drive_from, cells) if options.drive_from else None
        started = time.monotonic()
        models, counts = characterize(cells, corner, netlists, areas, [slew * 1e-9 for slew in SLEWS_NS],
                                      [load * 1e-12 for load in LOADS_PF], options.work, options.jobs, options.max_runs,
                                      drive)
        out.parent.mkdir(parents=True, exist_ok=True)
        write(out, corner, models)
    except (CharacterizeError, KeyError, ValueError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name}: {count} ngspice runs")
    print(f"wrote {out} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
