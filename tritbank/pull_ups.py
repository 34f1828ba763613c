import argparse
import sys
from pathlib import Path

from .catalog import cell as catalog_cell
from .sizes import parse_cdl

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("tpti_1", "tnti_1", "tsti_1", "tdff2_1", "tdrv_1")
PULL_UP = "pfet_01v8_hvt"


class PullUpError(ValueError):
    pass


def pull_ups(path):
    """The pfets of a schematic or an extracted netlist. Every pfet of a cell pulls towards VPWR or VMID."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PullUpError(f"{path}: {error.strerror}") from None
    try:
        devices = parse_cdl(text, source=str(path))
    except ValueError as error:
        raise PullUpError(str(error)) from None
    found = [device for device in devices if device.model.startswith("pfet")]
    if not found:
        raise PullUpError(f"{path}: no pfet, so no pull-up to check")
    return found


def misses(path):
    """Pull-ups of another flavour than PULL_UP."""
    return [device for device in pull_ups(path) if device.model != PULL_UP]


def views(name, extracted):
    cell = catalog_cell(name)
    found = [ROOT / cell.folder / f"{name}.cdl"]
    if extracted:
        found.append(Path(extracted) / f"{name}.spice")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tritbank.pull_ups",
                                     description=f"Every pull-up of the cells is {PULL_UP}.")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--extracted", help="folder of CELL.spice from signoff extract, checked beside the schematic")
    options = parser.parse_args(argv)

    failed = False
    for name in options.cells:
        try:
            paths = views(name, options.extracted)
            for path in paths:
                found = misses(path)
                for device in found:
                    print(f"{name}: {device.name} is {device.model} {device.w:g}/{device.l:g} ({device.where})")
                failed = failed or bool(found)
        except (PullUpError, KeyError) as error:
            print(f"pull_ups: {error}", file=sys.stderr)
            return 1
        if not any(misses(path) for path in paths):
            print(f"{name}: every pull-up is {PULL_UP}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
