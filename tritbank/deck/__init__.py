"""Our own KLayout rule deck for the rule-table entries that neither kit deck flags."""

import argparse
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
DECK = HERE / "tritbank.drc"
LAYER_MAP = HERE / "layers.map"
RULES = ("hvtp.3", "hvtp.4", "licon.15", "lvtn.4b", "lvtn.10", "npc.4", "nsd.5a", "psd.5a")
OUT_DIR = Path("build/deck")
TOOL_TIMEOUT = 600  # s, only a guard against a hung tool


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    box: tuple  # nm in the top cell


def nm(value_um):
    return round(value_um * 1000)


# LAYOUT


def top_cell(gds):
    path = Path(gds)
    if not path.is_file():
        raise DeckError(f"layout {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DeckError(f"layout {path} cannot be read: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise DeckError(f"layout {path} has {len(tops)} top cells ({', '.join(tops)}), the deck checks one")
    return tops[0]


# RUN


def command(gds, report, top, deck=DECK, layer_map=LAYER_MAP):
    # KLayout takes a relative report path from the folder of the input, so every path goes in absolute.
    arguments = ["klayout", "-b", "-r", str(Path(deck).resolve())]
    for key, value in (
        ("input", Path(gds).resolve()),
        ("report", Path(report).resolve()),
        ("layers", Path(layer_map).resolve()),
        ("top_cell", top),
    ):
        arguments += ["-rd", f"{key}={value}"]
    return arguments


def run(gds, report, deck=DECK, layer_map=LAYER_MAP, top=None):
    """Run the deck on the top cell of gds and return its violations."""
    for name, path in (("deck", deck), ("layer map", layer_map)):
        if not Path(path).is_file():
            raise DeckError(f"{name} {path} not found")
    top = top or top_cell(gds)
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    log = report.with_suffix(".log")

    try:
        with open(log, "w") as output:
            process = subprocess.Popen(
                command(gds, report, top, deck, layer_map),
                stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
            )
    except OSError as error:
        raise DeckError(f"cannot start klayout: {error}") from None
    try:
        code = process.wait(timeout=TOOL_TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise DeckError(f"KLayout did not finish within {TOOL_TIMEOUT} s on {gds}") from None
    if code != 0:
        raise DeckError(f"KLayout exited with code {code} on {gds}, see {log}")
    return read_report(report, top)


# REPORT

VALUE_KINDS = ("polygon", "box", "edge", "edge-pair", "path")
NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


def value_box(text):
    kind, _, body = text.partition(":")
    if kind.strip() not in VALUE_KINDS:
        raise DeckError(f"report value of unknown kind: {text!r}")
    numbers = [nm(float(value)) for value in NUMBER.findall(body)]
    if len(numbers) < 4 or len(numbers) % 2:
        raise DeckError(f"report value without coordinates: {text!r}")
    xs, ys = numbers[0::2], numbers[1::2]
    return (min(xs), min(ys), max(xs), max(ys))


def read_report(path, top):
    """Violations from a report of this deck, in nm of the top cell."""
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise DeckError(f"report unreadable: {error}") from None
    if root.tag != "report-database" or root.findtext("top-cell") != top:
        raise DeckError(f"{path} is not a report for {top}")
    categories = root.find("categories")
    names = [] if categories is None else [element.findtext("name") for element in categories.findall("category")]
    if sorted(names) != sorted(RULES):
        raise DeckError(f"{path} has the rules {sorted(names)}, the deck has {sorted(RULES)}")

    # The deck runs flat, so every item lies in the top cell.
    items = root.find("items")
    if items is None:
        raise DeckError(f"{path} has no item list")
    violations = []
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        cell = item.findtext("cell")
        values = item.findall("values/value")
        if rule not in RULES or cell != top or not values:
            raise DeckError(f"{path}: item {rule!r} in cell {cell!r} cannot be read")
        violations += [Violation(rule, value_box(value.text or "")) for value in values]
    return violations


# COMMAND LINE


def report_name(gds):
    path = Path(gds)
    return f"{path.resolve().parent.name}-{path.stem}"


def summary(violations):
    counts = Counter(violation.rule for violation in violations)
    return ", ".join(f"{rule} {counts[rule]}" for rule in RULES if counts[rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tritbank.deck", description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--out-dir", type=Path, default=OUT_DIR)
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--layers", type=Path, default=LAYER_MAP)
    args = parser.parse_args(argv)

    names = Counter(report_name(gds) for gds in args.gds)
    twins = sorted(name for name, count in names.items() if count > 1)
    if twins:
        print(f"deck: two layouts would share the report {', '.join(twins)}", file=sys.stderr)
        return 1

    clean = 0
    for gds in args.gds:
        report = args.out_dir / f"{report_name(gds)}.lyrdb"
        try:
            violations = run(gds, report, args.deck, args.layers)
        except DeckError as error:
            print(f"{gds}: cannot run: {error}")
            continue
        if not violations:
            clean += 1
            print(f"{gds}: clean")
            continue
        noun = "error" if len(violations) == 1 else "errors"
        print(f"{gds}: {len(violations)} {noun} ({summary(violations)}), report {report}")
        for violation in violations:
            print(f"  {violation.rule} at {[value / 1000 for value in violation.box]} um")

    print(f"deck: {clean} of {len(args.gds)} layouts clean")
    return 0 if clean == len(args.gds) else 1
