import argparse
import bisect
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .catalog import LIBRARY, Cell, Pin
from .characterize import characterize, write
from .characterize.corners import CORNERS, LOADS_PF, SLEWS_NS
from .characterize.errors import CharacterizeError

KIT_CELL = "sky130_fd_sc_hd__inv_1"
KIT_FOLDER = "sky130A/libs.ref/sky130_fd_sc_hd"
CELLS = ("tpti_1", "tnti_1", "tsti_1")
INPUT, OUTPUT = "A", "Y"
SLEW_NS = 0.1225  # on our grid; the kit's index holds 0.122474
LOAD_PF = 0.007071  # on our grid; the kit's neighbours are 0.003565 and 0.009521
LEAKAGE_FACTOR = 5  # beyond this the kit's leakage is flagged in the text
UNITS = (("time_unit", r'"1ns"'), ("leakage_power_unit", r'"1nW"'), ("capacitive_load_unit", r'\(\s*1(\.0*)?\s*,\s*"pf"\s*\)'))


class CompareError(Exception):
    pass


# LIBERTY READER

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)  # simple: str, complex: list of str
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def __str__(self):
        return f'{self.kind} ("{self.name}")'

    def text(self, name):
        if name not in self.attributes:
            raise CompareError(f"{self} has no {name}")
        return self.attributes[name]

    def value(self, name):
        text = self.text(name)
        try:
            return float(text)
        except (TypeError, ValueError):
            raise CompareError(f"{self}: {name} = {text!r} is no number") from None

    def children(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def child(self, kind, name=None):
        found = self.children(kind, name)
        if len(found) != 1:
            raise CompareError(f"{self} has {len(found)} {kind} {name or ''} groups, expected one".replace("  ", " "))
        return found[0]


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text, group, where):
    """Fill group with the statements of a Liberty group body."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = TOKEN.findall(text)
    position = 0

    def take():
        nonlocal position
        if position == len(tokens):
            raise CompareError(f"{where}: {group} ends too early")
        position += 1
        return tokens[position - 1]

    def body(parent, closed):
        while position < len(tokens):
            name = take()
            if name == "}":
                if not closed:
                    raise CompareError(f"{where}: an unmatched }} in {group}")
                return
            if name in "{}();:,":
                raise CompareError(f"{where}: {name!r} where a name belongs in {parent}")
            mark = take()
            if mark == ":":
                words = []
                while (word := take()) != ";":
                    if word in "{}():,":
                        raise CompareError(f"{where}: {word!r} in the value of {name} in {parent}")
                    words.append(unquote(word))
                parent.attributes[name] = " ".join(words)
            elif mark == "(":
                arguments = []
                while (word := take()) != ")":
                    if word in "{}(;:":
                        raise CompareError(f"{where}: {word!r} in the arguments of {name} in {parent}")
                    if word != ",":
                        arguments.append(unquote(word))
                after = take()
                if after == "{":
                    child = Group(name, arguments)
                    body(child, True)
                    parent.groups.append(child)
                elif after == ";":
                    parent.attributes[name] = arguments
                else:
                    raise CompareError(f"{where}: {after!r} after {name} (...) in {parent}")
            else:
                raise CompareError(f"{where}: {mark!r} after {name} in {parent}")
        if closed:
            raise CompareError(f"{where}: {parent} is not closed")

    body(group, False)
    return group


def read_cell(path, name):
    """The cell group of one cell of a Liberty file, after a check of its units."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such Liberty file")
    text = path.read_text(errors="replace")
    heads = list(re.finditer(rf'\bcell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text))
    if len(heads) != 1:
        raise CompareError(f"{path}: expected one cell {name}, found {len(heads)}")
    first = re.search(r"\bcell\s*\(", text).start()
    for unit, pattern in UNITS:
        if not re.search(rf"\b{unit}\s*:?\s*{pattern}\s*;", text[:first]):
            raise CompareError(f"{path}: {unit} is missing or not the one read here ({pattern})")

    # BRACES OF THE CELL
    start, depth = heads[0].end(), 1
    for end in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    else:
        raise CompareError(f"{path}: cell {name} is not closed")
    return parse(text[start:end], Group("cell", [name]), path)


def numbers(arguments, where):
    try:
        found = [float(word) for word in ",".join(arguments).split(",") if word.strip()]
    except (TypeError, ValueError):
        raise CompareError(f"{where}: {arguments!r} are no numbers") from None
    if not found:
        raise CompareError(f"{where}: no numbers")
    return found


# FIGURES OF A CELL

def table(cell, pin, related, name):
    """(slews in ns, loads in pF, rows) of one timing table."""
    output = cell.child("pin", pin)
    arcs = [timing for timing in output.children("timing") if timing.attributes.get("related_pin") == related]
    if len(arcs) != 1:
        raise CompareError(f"{cell}: {len(arcs)} timing groups of {pin} from {related}, expected one")
    group = arcs[0].child(name)
    where = f"{cell} {pin} {name}"
    slews, loads = numbers(group.text("index_1"), where), numbers(group.text("index_2"), where)
    values = group.text("values")
    rows = [numbers([row], where) for row in (values if isinstance(values, list) else [values])]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CompareError(f"{where}: values are not {len(slews)} by {len(loads)}")
    return slews, loads, rows


def between(index, value, where):
    """(k, share) so that value = index[k] + share * (index[k + 1] - index[k])."""
    if len(index) == 1:
        if abs(value - index[0]) > 1e-6 * abs(index[0]):
            raise CompareError(f"{where}: {value:g} is not the only point {index[0]:g}")
        return 0, 0.0
    slack = 1e-6 * (index[-1] - index[0])
    if not index[0] - slack <= value <= index[-1] + slack:
        raise CompareError(f"{where}: {value:g} lies outside {index[0]:g} to {index[-1]:g}")
    k = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    return k, (value - index[k]) / (index[k + 1] - index[k])


def lookup(found, slew, load, where="table"):
    """Linear in slew and in load between the neighbouring points, as an STA tool reads a table."""
    slews, loads, rows = found
    i, s = between(slews, slew, f"{where} slew")
    j, t = between(loads, load, f"{where} load")
    total = 0.0
    for a, weight_a in ((0, 1 - s), (1, s)):
        for b, weight_b in ((0, 1 - t), (1, t)):
            if weight_a and weight_b:
                total += weight_a * weight_b * rows[i + a][j + b]
    return total


def leakage(cell):
    """{when: nW} of the leakage_power groups."""
    states = {}
    for group in cell.children("leakage_power"):
        when = group.text("when")
        if when in states:
            raise CompareError(f"{cell}: two leakage_power groups when {when}")
        states[when] = group.value("value")
    if not states:
        raise CompareError(f"{cell} has no leakage_power")
    return states


def worst(states):
    """(when, nW) of the state that leaks most; the first of equals."""
    if not states:
        raise CompareError("no leakage state to choose from")
    return max(states.items(), key=lambda item: item[1])


def lef_area(path, macro):
    """SIZE product of one macro of a LEF file, in um2."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such LEF file")
    block = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", path.read_text(), re.M | re.S)
    if not block:
        raise CompareError(f"{path}: no MACRO {macro}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block[1], re.M)
    if not size:
        raise CompareError(f"{path}: MACRO {macro} has no SIZE")
    return float(size[1]) * float(size[2])


@dataclass
class Figures:
    cell: str
    source: str
    area: float  # um2
    rise: float  # ns
    fall: float  # ns
    capacitance: float  # pF
    leakage: dict  # when -> nW


def figures(path, name, source, area=None, pins=(INPUT, OUTPUT)):
    cell = read_cell(path, name)
    source_pin, output = pins
    timing = {word: lookup(table(cell, output, source_pin, f"cell_{word}"), SLEW_NS, LOAD_PF,
                           f"{path} {name} cell_{word}") for word in ("rise", "fall")}
    return Figures(name, source, cell.value("area") if area is None else area, timing["rise"], timing["fall"],
                   cell.child("pin", source_pin).value("capacitance"), leakage(cell))


# RUNS OF THE KIT CELL

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set, so the kit's files can't be found")
    return Path(root)


def extract(work, kit_name=KIT_CELL):
    """The kit cell's Magic extraction, copied into work."""
    if not shutil.which("signoff"):
        raise CompareError("signoff is not on the path")
    config = work / "kit.toml"
    library = f"$PDK_ROOT/{KIT_FOLDER}"
    config.write_text(f'kind = "cells"\nkit = "sky130"\n[library]\ncells = ["{kit_name}"]\n'
                      f'layout = "{library}/gds/sky130_fd_sc_hd.gds"\nschematic = "{library}/spice/sky130_fd_sc_hd.spice"\n')
    done = subprocess.run(["signoff", "extract", str(config), kit_name], capture_output=True, text=True)
    extracted = Path("build/extracted") / f"{kit_name}.spice"
    if done.returncode or not extracted.is_file():
        raise CompareError(f"signoff extract {kit_name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    netlist = work / extracted.name
    shutil.copyfile(extracted, netlist)
    return netlist


def kit_cell(corner, kit_name=KIT_CELL):
    """The kit cell as the characteriser sees it, with pins and function from the kit's Liberty."""
    cell = read_cell(pdk_root() / KIT_FOLDER / "lib" / f"sky130_fd_sc_hd__{corner.label}.lib", kit_name)
    pins = [Pin(pin.name, pin.text("direction")) for pin in cell.children("pin")]
    function = {pin.name: cell.child("pin", pin.name).text("function") for pin in pins if pin.direction == "output"}
    return Cell(kit_name, "kit", tuple(pins), function, "kit cell")


def characterize_kit(netlist, corner, area, work, jobs, kit_name=KIT_CELL):
    """Liberty of the kit cell on our full grid, written into work."""
    cell = kit_cell(corner, kit_name)
    models, _ = characterize([cell], corner, {kit_name: netlist}, {kit_name: area}, [slew * 1e-9 for slew in SLEWS_NS],
                             [load * 1e-12 for load in LOADS_PF], work / "runs", jobs)
    out = work / f"{kit_name}__{corner.label}.lib"
    write(out, corner, models)
    return out


# MARKDOWN

def number(value):
    return f"{value:.4g}"


def ratio(ours, theirs):
    return f"{ours / theirs:.3g}" if theirs else "-"


def shared_states(ours, theirs):
    return [when for when in ours.leakage if when in theirs.leakage and theirs.leakage[when]]


def section(corner, rows, kit_row, input_pin=INPUT):
    """Our cells, our run of the kit cell last, then the kit's own figures and our run over them."""
    states = sorted({when for row in rows + [kit_row] for when in row.leakage},
                    key=lambda when: (when.lstrip("!"), not when.startswith("!")))
    heads = ["cell", "area (um2)", "cell_rise (ns)", "cell_fall (ns)", f"C({input_pin}) (fF)"]
    heads += [f"leakage {when} (nW)" for when in states] + ["worst state", "from"]
    lines = [f"## {corner.label}", "", "| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for row, label in [(row, row.cell) for row in rows] + [(kit_row, f"{kit_row.cell}, kit's Liberty")]:
        cells = [label, number(row.area), number(row.rise), number(row.fall), number(row.capacitance * 1e3)]
        cells += [number(row.leakage[when]) if when in row.leakage else "-" for when in states]
        cells += [worst(row.leakage)[0], f"`{row.source}`"]
        lines.append("| " + " | ".join(cells) + " |")
    ours = rows[-1]
    cells = ["our run over the kit's", ratio(ours.area, kit_row.area), ratio(ours.rise, kit_row.rise),
             ratio(ours.fall, kit_row.fall), ratio(ours.capacitance, kit_row.capacitance)]
    cells += [ratio(ours.leakage[when], kit_row.leakage[when]) if when in shared_states(ours, kit_row) else "-"
              for when in states]
    cells += ["same" if worst(ours.leakage)[0] == worst(kit_row.leakage)[0] else "differs", ""]
    lines.append("| " + " | ".join(cells) + " |")
    return lines


INTRODUCTIONS = {
    "sky130_fd_sc_hd__inv_1": "The ternary inverters are set here beside the kit's smallest inverter.",
    "sky130_fd_sc_hd__buf_1": "tdrv_1 is set here beside the kit's smallest buffer, rail to rail, from P with N moving "
                              "with it. Its transitions into and out of the mid level are in the mid_timing bench.",
}


def markdown(sections, sources, kit_name=KIT_CELL, input_pin=INPUT):
    """sections: [(corner, figures of our cells and our run of the kit cell, figures from the kit's Liberty)]."""
    lines = [f"<!-- Generated by tritbank/compare.py from {', '.join(sources)}; do not edit -->",
             f"# {LIBRARY} cells against {kit_name}", "",
             f"{INTRODUCTIONS.get(kit_name, '')} The figures of {kit_name} "
             "come from our characteriser, run on the Magic extraction of the kit's layout (`signoff extract`) "
             "with the same models, grid and thresholds as our cells. The next row gives the kit's own Liberty values "
             "for the same cell as a check, and the last row of each table divides our run by the kit's values.", "",
             f"Delays are read at an input slew of {SLEW_NS:g} ns and a load of {LOAD_PF:g} pF, which is a point of "
             "our grid. The kit's tables share our slews but not our loads, so the kit's delays are interpolated "
             f"linearly in slew and in load between the neighbouring points. The capacitance of pin {input_pin} is the average "
             "of its rise and fall capacitance. Leakage is given for each input state, and the worst state is the one "
             f"that sets cell_leakage_power. The area of {kit_name} in our run is the SIZE of its macro in the kit's LEF.",
             ""]
    for corner, rows, kit_row in sections:
        lines += section(corner, rows, kit_row, input_pin) + [""]
        ours = rows[-1]
        shares = [ours.leakage[when] / kit_row.leakage[when] for when in shared_states(ours, kit_row)]
        if shares and not all(1 / LEAKAGE_FACTOR <= share <= LEAKAGE_FACTOR for share in shares):
            lines += [f"At {corner.label} our leakage of {kit_name} is between {min(shares):.2g} and {max(shares):.2g} "
                      "times the kit's, so the kit's leakage is no check of ours at this corner.", ""]
    return "\n".join(lines)


def shown(path):
    """A path as the table gives it: the kit's under $PDK_ROOT, ours relative to the repository."""
    path = Path(path)
    root = os.environ.get("PDK_ROOT")
    if root and path.is_absolute() and path.is_relative_to(root):
        return f"$PDK_ROOT/{path.relative_to(root)}"
    return str(path.relative_to(Path.cwd())) if path.is_absolute() and path.is_relative_to(Path.cwd()) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tritbank.compare",
                                     description="Markdown table of our cells beside a kit cell.")
    parser.add_argument("--out", default="doc/cells.md", help="default: %(default)s")
    parser.add_argument("--kit-cell", default=KIT_CELL, help="default: %(default)s")
    parser.add_argument("--kit-pins", nargs=2, default=[INPUT, OUTPUT], metavar=("INPUT", "OUTPUT"),
                        help="input and output of the kit cell (default: A Y)")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help="our cells (default: %(default)s)")
    parser.add_argument("--pins", nargs=2, default=[INPUT, OUTPUT], metavar=("INPUT", "OUTPUT"),
                        help="input and output of our cells (default: A Y)")
    parser.add_argument("--libs", default="lib", help="folder of our Liberty files (default: %(default)s)")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=sorted(CORNERS))
    parser.add_argument("--work", default="build/compare", help="run folder of the kit cell (default: %(default)s)")
    parser.add_argument("--netlist", help=f"extracted netlist of {KIT_CELL} (default: extract it with signoff)")
    parser.add_argument("--jobs", type=int, help="workers, one ngspice each (default: every CPU)")
    options = parser.parse_args(argv)

    try:
        work = Path(options.work)
        work.mkdir(parents=True, exist_ok=True)
        kit = pdk_root() / KIT_FOLDER
        kit_name, kit_pins, pins = options.kit_cell, tuple(options.kit_pins), tuple(options.pins)
        area = lef_area(kit / "lef" / "sky130_fd_sc_hd.lef", kit_name)
        # FIGURES READ FROM LIBERTY
        pairs = []
        for name in options.corners:
            corner = CORNERS[name]
            ours = Path(options.libs) / f"{corner.library}.lib"
            theirs = kit / "lib" / f"sky130_fd_sc_hd__{corner.label}.lib"
            pairs.append((corner, ours, [figures(ours, cell, shown(ours), pins=pins) for cell in options.cells],
                          figures(theirs, kit_name, shown(theirs), pins=kit_pins)))

        # OUR RUNS OF THE KIT CELL
        netlist = Path(options.netlist) if options.netlist else extract(work, kit_name)
        sections, sources = [], []
        for corner, ours, rows, kit_row in pairs:
            run = characterize_kit(netlist, corner, area, work, options.jobs, kit_name)
            sections.append((corner, rows + [figures(run, kit_name, shown(run), pins=kit_pins)], kit_row))
            sources += [shown(ours), shown(run)]
        sources.append(f"{shown(netlist)} and the kit's sky130_fd_sc_hd Liberty and LEF")
        text = markdown(sections, sources, kit_name, pins[0])
        out = Path(options.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (CompareError, CharacterizeError, KeyError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
