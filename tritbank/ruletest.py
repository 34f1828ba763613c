"""Test structures for every design rule, checked with Magic, the kit's KLayout deck and our own deck."""

import json
import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import gdstk

from tritbank import deck as own_deck
from tritbank import rules

KIT = "sky130A"
KIT_DECKS = ("magic", "klayout")
OWN_DECK = "tritbank"
DECKS = KIT_DECKS + (OWN_DECK,)
CASES = ("min", "under")
TOP_CELL = "RULETEST"

STEP = 5  # nm, the manufacturing grid
PITCH = 10000  # nm between structure origins
HALO = 1000  # nm around a structure that still counts as inside it
TOOL_TIMEOUT = 600  # s, only a guard against a hung tool

PROJECT = Path(__file__).resolve().parents[1]


class RuleTestError(Exception):
    pass


def nm(value_um):
    return round(value_um * 1000)


# ENTRIES


def entry_id(rule):
    twins = [other for other in rules.RULES if other.name == rule.name]
    return rule.name if len(twins) == 1 else f"{rule.name}-{rule.layer}"


def entries():
    table = {}
    for rule in rules.RULES:
        key = entry_id(rule)
        if key in table:
            raise RuleTestError(f"two entries share the id {key}")
        table[key] = rule
    return table


def cell_name(entry, case):
    return "rt_" + re.sub(r"[^A-Za-z0-9]", "_", entry) + "_" + case


# DRAWING


class Sketch:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if value % STEP:
                raise RuleTestError(f"{self.cell.name}: {layer} edge at {value} nm is off the grid")
        if x1 <= x0 or y1 <= y0:
            raise RuleTestError(f"{self.cell.name}: empty {layer} box")
        number, datatype = rules.LAYERS[layer]
        self.cell.add(
            gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype)
        )


def licon_pad(sketch, x, y):
    sketch.box("licon1", x, y, x + 170, y + 170)
    sketch.box("li1", x - 80, y - 80, x + 250, y + 250)


def tap(sketch, x, y, implant):
    sketch.box("tap", x, y, x + 410, y + 410)
    sketch.box(implant, x - 125, y - 125, x + 535, y + 535)
    licon_pad(sketch, x + 120, y + 120)


def ptap(sketch, x=0, y=0):
    tap(sketch, x, y, "psdm")


def nwell(sketch, x0, y0, x1, y1, tap_x, tap_y):
    sketch.box("nwell", x0, y0, x1, y1)
    tap(sketch, tap_x, tap_y, "nsdm")


def mos(sketch, x, y, implant="nsdm", length=150, width=420, left=250, right=250, endcap=130):
    # (x, y) is the lower-left corner of the gate
    sketch.box("diff", x - left, y, x + length + right, y + width)
    sketch.box("poly", x, y - 130, x + length, y + width + endcap)
    sketch.box(implant, x - left - 125, y - 125, x + length + right + 125, y + width + 125)


def poly_contact(sketch, x, y, left=50, top=80, npc_left=100):
    # (x, y) is the lower-left corner of the licon
    sketch.box("poly", x - left, y - 80, x + 220, y + 170 + top)
    sketch.box("npc", x - npc_left, y - 100, x + 270, y + 270)
    licon_pad(sketch, x, y)


def stripes(sketch, layer, gap, width):
    sketch.box(layer, 1500, 1500, 1500 + width, 2500)
    sketch.box(layer, 1500 + width + gap, 1500, 1500 + 2 * width + gap, 2500)


# STRUCTURES
# Each builder draws one structure with the value under test set to d (nm).


def nwell_width(sketch, d):
    nwell(sketch, 0, 0, d, 2000, 180, 795)


def nwell_spacing(sketch, d):
    nwell(sketch, 0, 0, 1000, 2000, 295, 795)
    nwell(sketch, 1000 + d, 0, 2000 + d, 2000, 1295 + d, 795)


def nwell_pdiff_enclosure(sketch, d):
    nwell(sketch, 0, 0, 2800, 2000, 2200, 795)
    sketch.box("diff", d, 790, d + 420, 1210)
    sketch.box("psdm", d - 125, 665, d + 545, 1335)


def nwell_ndiff_spacing(sketch, d):
    ptap(sketch)
    sketch.box("diff", 1500, 1500, 1920, 1920)
    sketch.box("nsdm", 1375, 1375, 2045, 2045)
    x = 1920 + d
    nwell(sketch, x, 1000, x + 1500, 2500, x + 600, 1545)


def diff_width(sketch, d):
    ptap(sketch)
    sketch.box("diff", 1500, 1500, 1500 + d, 2500)
    sketch.box("nsdm", 1375, 1375, 1625 + d, 2625)


def diff_spacing(sketch, d):
    ptap(sketch)
    sketch.box("diff", 1500, 1500, 1920, 2500)
    sketch.box("diff", 1920 + d, 1500, 2340 + d, 2500)
    sketch.box("nsdm", 1375, 1375, 2465 + d, 2625)


def tap_width(sketch, d):
    # The narrow arm hangs off a contacted tap, because every tap needs a licon.
    sketch.box("tap", 1500, 1500, 1910, 1910)
    sketch.box("tap", 1500, 1910, 1500 + d, 2910)
    sketch.box("psdm", 1375, 1375, 2035, 3035)
    licon_pad(sketch, 1620, 1620)


def tap_spacing(sketch, d):
    sketch.box("psdm", 1375, 1375, 2445 + d, 2035)
    for x in (1500, 1910 + d):
        sketch.box("tap", x, 1500, x + 410, 1910)
        licon_pad(sketch, x + 120, 1620)


def poly_width(sketch, d):
    sketch.box("poly", 1500, 1500, 1500 + d, 2500)


def poly_spacing(sketch, d):
    stripes(sketch, "poly", d, 300)


def poly_diff_spacing(sketch, d):
    ptap(sketch)
    sketch.box("diff", 1500, 1500, 1920, 2500)
    sketch.box("nsdm", 1375, 1375, 2045, 2625)
    sketch.box("poly", 1920 + d, 1500, 2070 + d, 2500)


def diff_extension(sketch, d):
    ptap(sketch)
    mos(sketch, 1750, 1500, right=d)


def poly_endcap(sketch, d):
    ptap(sketch)
    mos(sketch, 1750, 1500, endcap=d)


def licon_size(sketch, d):
    ptap(sketch)
    sketch.box("diff", 1500, 1500, 1790, 1790)
    sketch.box("nsdm", 1375, 1375, 1915, 1915)
    sketch.box("licon1", 1560, 1560, 1560 + d, 1730)
    sketch.box("li1", 1480, 1480, 1810, 1810)


def licon_spacing(sketch, d):
    ptap(sketch)
    right = 1900 + d
    sketch.box("diff", 1500, 1500, right + 60, 1790)
    sketch.box("nsdm", 1375, 1375, right + 185, 1915)
    sketch.box("licon1", 1560, 1560, 1730, 1730)
    sketch.box("licon1", 1730 + d, 1560, right, 1730)
    sketch.box("li1", 1480, 1480, right + 80, 1810)


def diff_licon_enclosure(sketch, d):
    ptap(sketch)
    sketch.box("diff", 1600 - d, 1540, 1810, 1830)
    sketch.box("nsdm", 1475 - d, 1415, 1935, 1955)
    licon_pad(sketch, 1600, 1600)


def diff_licon_enclosure_one_side(sketch, d):
    ptap(sketch)
    sketch.box("diff", 1560, 1540, 1810, 1770 + d)
    sketch.box("nsdm", 1435, 1415, 1935, 1895 + d)
    licon_pad(sketch, 1600, 1600)


def poly_licon_enclosure(sketch, d):
    poly_contact(sketch, 1600, 1600, left=d)


def poly_licon_enclosure_one_side(sketch, d):
    poly_contact(sketch, 1600, 1600, top=d)


def licon_gate_spacing(sketch, d):
    ptap(sketch)
    gate = 2000
    mos(sketch, gate, 1500, left=285)
    licon_pad(sketch, gate - d - 170, 1625)


def poly_licon_diff_spacing(sketch, d):
    ptap(sketch)
    poly_contact(sketch, 1600, 1600)
    x = 1770 + d
    sketch.box("diff", x, 1500, x + 420, 1920)
    sketch.box("nsdm", x - 125, 1375, x + 545, 2045)


def npc_licon_enclosure(sketch, d):
    poly_contact(sketch, 1600, 1600, npc_left=d)


def poly_licon_psdm_spacing(sketch, d):
    # Magic only sees psdm through the pdiff it covers, so a pdiff sits at the usual 0.125 um inside it.
    nwell(sketch, 1000, 1000, 3800, 2800, 3000, 1780)
    poly_contact(sketch, 1600, 1600)
    x = 1770 + d
    sketch.box("psdm", x, 1475, x + 670, 1895)
    sketch.box("diff", x + 125, 1600, x + 545, 1770)


def layer_width(layer):
    def build(sketch, d):
        sketch.box(layer, 1500, 1500, 1500 + d, 2500)

    return build


def layer_spacing(layer, width=500):
    def build(sketch, d):
        stripes(sketch, layer, d, width)

    return build


def npc_gate_spacing(sketch, d):
    # The poly contact above the gate keeps licon.14 at its value, so only the npc edge moves.
    ptap(sketch)
    mos(sketch, 2000, 1500, endcap=530)
    sketch.box("poly", 1940, 2030, 2210, 2360)
    sketch.box("npc", 1890, 1920 + d, 2260, 2380)
    licon_pad(sketch, 1990, 2110)


def nsdm_diff_enclosure(sketch, d):
    ptap(sketch)
    sketch.box("diff", 1500, 1500, 1920, 1920)
    sketch.box("nsdm", 1500 - d, 1375, 2045, 2045)


def psdm_diff_enclosure(sketch, d):
    nwell(sketch, 1000, 1000, 3500, 2500, 2700, 1555)
    sketch.box("diff", 1500, 1550, 1920, 1970)
    sketch.box("psdm", 1500 - d, 1425, 2045, 2095)


def hvtp_gate_enclosure(sketch, d):
    nwell(sketch, 1000, 1000, 3300, 2700, 2600, 2100)
    mos(sketch, 1750, 1500, implant="psdm")
    sketch.box("hvtp", 1750 - d, 1320, 2080, 2100)


def vt_gate_spacing(vt, implant):
    # Two gates on one poly line, the lower one inside the vt layer and the upper one plain.
    def build(sketch, d):
        if implant == "psdm":
            nwell(sketch, 1000, 1000, 3300, 3500, 2600, 2200)
        else:
            ptap(sketch)
        upper = 2100 + d
        sketch.box("diff", 1500, 1500, 2150, 1920)
        sketch.box("diff", 1500, upper, 2150, upper + 420)
        sketch.box("poly", 1750, 1370, 1900, upper + 550)
        sketch.box(implant, 1375, 1375, 2275, upper + 545)
        sketch.box(vt, 1570, 1320, 2080, 2100)

    return build


def lvtn_gate_enclosure(sketch, d):
    ptap(sketch)
    mos(sketch, 1750, 1500)
    sketch.box("lvtn", 1750 - d, 1320, 2080, 2100)


def lvtn_hvtp_spacing(sketch, d):
    # Low-Vt pfets need L >= 0.35 um (poly.1b), the high-Vt pfet above uses the 0.15 um gate.
    # The nwell reaches 0.38 um below the lvtn (lvtn.10).
    nwell(sketch, 1000, 940, 3500, 4000, 2900, 2400)
    mos(sketch, 1750, 1500, implant="psdm", length=350)
    sketch.box("lvtn", 1570, 1320, 2280, 2100)
    gate = 2100 + d + 180
    mos(sketch, 1750, gate, implant="psdm")
    sketch.box("hvtp", 1570, 2100 + d, 2080, gate + 600)


def nwell_lvtn_enclosure(sketch, d):
    # The lvt pfet sits well inside its lvtn, so only the nwell edge can fire.
    mos(sketch, 1750, 1500, implant="psdm", length=350)
    sketch.box("lvtn", 1400, 1150, 2450, 2270)
    nwell(sketch, 1400 - d, 1150 - d, 3600, 2270 + d, 3000, 1500)


def li_licon_enclosure(sketch, d):
    ptap(sketch)
    sketch.box("diff", 1500, 1500, 1790, 1790)
    sketch.box("nsdm", 1375, 1375, 1915, 1915)
    sketch.box("licon1", 1560, 1560, 1730, 1730)
    sketch.box("li1", 1545, 1480, 1745, 1730 + d)


def mcon_size(sketch, d):
    sketch.box("li1", 1420, 1420, 1750, 1750)
    sketch.box("mcon", 1500, 1500, 1500 + d, 1670)
    sketch.box("met1", 1440, 1440, 1730, 1730)


def mcon_spacing(sketch, d):
    right = 1840 + d
    sketch.box("li1", 1420, 1420, right + 80, 1750)
    sketch.box("mcon", 1500, 1500, 1670, 1670)
    sketch.box("mcon", 1670 + d, 1500, right, 1670)
    sketch.box("met1", 1440, 1440, right + 60, 1730)


def met1_mcon_enclosure(sketch, d):
    sketch.box("li1", 1420, 1420, 1750, 1750)
    sketch.box("mcon", 1500, 1500, 1670, 1670)
    sketch.box("met1", 1500 - d, 1440, 1700, 1840)


def met1_mcon_enclosure_one_side(sketch, d):
    sketch.box("li1", 1420, 1420, 1750, 1750)
    sketch.box("mcon", 1500, 1500, 1670, 1670)
    sketch.box("met1", 1470, 1500 - d, 1700, 1840)


def via_size(sketch, d):
    sketch.box("via", 1500, 1500, 1500 + d, 1650)
    sketch.box("met1", 1415, 1415, 1735, 1735)
    sketch.box("met2", 1415, 1415, 1735, 1735)


def via_spacing(sketch, d):
    right = 1800 + d
    sketch.box("via", 1500, 1500, 1650, 1650)
    sketch.box("via", 1650 + d, 1500, right, 1650)
    sketch.box("met1", 1415, 1415, right + 85, 1735)
    sketch.box("met2", 1415, 1415, right + 85, 1735)


def via_enclosure(layer, one_side):
    other = "met2" if layer == "met1" else "met1"

    def build(sketch, d):
        sketch.box("via", 1500, 1500, 1650, 1650)
        sketch.box(other, 1415, 1415, 1735, 1735)
        if one_side:
            sketch.box(layer, 1445, 1500 - d, 1705, 1850)
        else:
            sketch.box(layer, 1500 - d, 1415, 1705, 1850)

    return build


def area_block(layer):
    def build(sketch, size):
        width, height = size
        sketch.box(layer, 1500, 1500, 1500 + width, 1500 + height)

    return build


BUILDERS = {
    "nwell.1": nwell_width,
    "nwell.2a": nwell_spacing,
    "difftap.8": nwell_pdiff_enclosure,
    "difftap.9": nwell_ndiff_spacing,
    "difftap.1-diff": diff_width,
    "difftap.3-diff": diff_spacing,
    "difftap.1-tap": tap_width,
    "difftap.3-tap": tap_spacing,
    "poly.1a": poly_width,
    "poly.2": poly_spacing,
    "poly.4": poly_diff_spacing,
    "poly.7": diff_extension,
    "poly.8": poly_endcap,
    "licon.1": licon_size,
    "licon.2": licon_spacing,
    "licon.5a": diff_licon_enclosure,
    "licon.5c": diff_licon_enclosure_one_side,
    "licon.8": poly_licon_enclosure,
    "licon.8a": poly_licon_enclosure_one_side,
    "licon.11": licon_gate_spacing,
    "licon.14": poly_licon_diff_spacing,
    "licon.15": npc_licon_enclosure,
    "licon.9": poly_licon_psdm_spacing,
    "npc.1": layer_width("npc"),
    "npc.2": layer_spacing("npc"),
    "npc.4": npc_gate_spacing,
    "nsd.1": layer_width("nsdm"),
    "nsd.2": layer_spacing("nsdm"),
    "nsd.5a": nsdm_diff_enclosure,
    "psd.1": layer_width("psdm"),
    "psd.2": layer_spacing("psdm"),
    "psd.5a": psdm_diff_enclosure,
    "hvtp.1": layer_width("hvtp"),
    "hvtp.2": layer_spacing("hvtp"),
    "hvtp.3": hvtp_gate_enclosure,
    "hvtp.4": vt_gate_spacing("hvtp", "psdm"),
    "lvtn.1a": layer_width("lvtn"),
    "lvtn.2": layer_spacing("lvtn"),
    "lvtn.4b": lvtn_gate_enclosure,
    "lvtn.3a": vt_gate_spacing("lvtn", "nsdm"),
    "lvtn.9": lvtn_hvtp_spacing,
    "lvtn.10": nwell_lvtn_enclosure,
    "li.1": layer_width("li1"),
    "li.3": layer_spacing("li1"),
    "li.5": li_licon_enclosure,
    "li.6": area_block("li1"),
    "ct.1": mcon_size,
    "ct.2": mcon_spacing,
    "m1.1": layer_width("met1"),
    "m1.2": layer_spacing("met1"),
    "m1.4": met1_mcon_enclosure,
    "m1.5": met1_mcon_enclosure_one_side,
    "m1.6": area_block("met1"),
    "via.1a": via_size,
    "via.2": via_spacing,
    "via.4a": via_enclosure("met1", one_side=False),
    "via.5a": via_enclosure("met1", one_side=True),
    "m2.1": layer_width("met2"),
    "m2.2": layer_spacing("met2"),
    "m2.4": via_enclosure("met2", one_side=False),
    "m2.5": via_enclosure("met2", one_side=True),
}


def area_size(rule, under):
    """Rectangle (w, h) in nm at the area limit, or the largest one just under it."""
    widths = [other for other in rules.RULES if other.layer == rule.layer and other.kind == "width"]
    if len(widths) != 1:
        raise RuleTestError(f"{rule.name}: no single width rule for {rule.layer}")
    side = nm(widths[0].value)
    target = round(rule.value * 1e6)
    best = None
    for width in range(side, 4 * side, STEP):
        if under:
            height = (target - 1) // (width * STEP) * STEP
        else:
            height = -(-target // (width * STEP)) * STEP
        if height < side:
            continue
        area = width * height
        if best is None or (area > best[0] if under else area < best[0]):
            best = (area, width, height)
    if best is None:
        raise RuleTestError(f"{rule.name}: no rectangle on the grid fits the area")
    return best[1], best[2]


def drawn_value(rule, case):
    if case not in CASES:
        raise RuleTestError(f"unknown case {case!r}")
    if rule.kind == "area":
        return area_size(rule, case == "under")
    return nm(rule.value) - (STEP if case == "under" else 0)


# LAYOUT


@dataclass(frozen=True)
class Structure:
    name: str
    entry: str
    case: str
    origin: tuple  # nm in the top cell
    bbox: tuple  # nm in the top cell

    def holds(self, box):
        x0, y0, x1, y1 = self.bbox
        return (
            box[0] >= x0 - HALO and box[1] >= y0 - HALO and box[2] <= x1 + HALO and box[3] <= y1 + HALO
        )


def build_layout(gds_path):
    table = entries()
    stale = set(BUILDERS) - set(table)
    if stale:
        raise RuleTestError(f"structures without a rule: {', '.join(sorted(stale))}")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(TOP_CELL)
    structures = {}
    for row, (entry, rule) in enumerate(table.items()):
        if entry not in BUILDERS:
            raise RuleTestError(f"no test structure for {entry}")
        for column, case in enumerate(CASES):
            sketch = Sketch(cell_name(entry, case))
            BUILDERS[entry](sketch, drawn_value(rule, case))
            library.add(sketch.cell)

            origin = (column * PITCH, row * PITCH)
            top.add(gdstk.Reference(sketch.cell, (origin[0] / 1000, origin[1] / 1000)))
            (x0, y0), (x1, y1) = sketch.cell.bounding_box()
            bbox = (origin[0] + nm(x0), origin[1] + nm(y0), origin[0] + nm(x1), origin[1] + nm(y1))
            if bbox[2] - bbox[0] > PITCH - 2 * HALO or bbox[3] - bbox[1] > PITCH - 2 * HALO:
                raise RuleTestError(f"{sketch.cell.name} does not fit its {PITCH} nm slot")
            structures[sketch.cell.name] = Structure(sketch.cell.name, entry, case, origin, bbox)

    library.write_gds(str(gds_path))
    return structures


def write_map(structures, path):
    table = {
        structure.name: {
            "entry": structure.entry,
            "case": structure.case,
            "bbox_um": [value / 1000 for value in structure.bbox],
        }
        for structure in structures.values()
    }
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


# TOOLS


def kit_files(pdk_root, kit=KIT):
    tech = Path(pdk_root) / kit / "libs.tech"
    files = {
        "magicrc": tech / "magic" / f"{kit}.magicrc",
        "deck": tech / "klayout" / "drc" / f"{kit}_mr.drc",
    }
    for path in files.values():
        if not path.is_file():
            raise RuleTestError(f"kit file {path} not found")
    return files


MAGIC_SCRIPT = """\
crashbackups stop
drc euclidean on
drc style drc(full)
gds read {gds}
load {top}
set report [open {report} w]
puts $report "style\\t[drc list style]"
set scale [cif scale out]
set cells [cellname list children {top}]
foreach cell $cells {{
    load $cell
    select top cell
    box grow c 1um
    drc check
    drc catchup
    puts $report "cell\\t$cell"
    foreach {{why boxes}} [drc listall why] {{
        foreach rect $boxes {{
            set corners {{}}
            foreach value $rect {{
                lappend corners [format %.4f [expr {{$value * $scale}}]]
            }}
            puts $report "error\\t$cell\\t$corners\\t$why"
        }}
    }}
}}
puts $report "end\\t[llength $cells]"
close $report
quit -noprompt
"""


def launch(command, run_dir, name):
    try:
        with open(run_dir / f"{name}.log", "w") as log:
            return subprocess.Popen(
                command, cwd=run_dir, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT
            )
    except OSError as error:
        raise RuleTestError(f"cannot start {name}: {error}") from None


def start_magic(run_dir, gds, files):
    script = run_dir / "magic.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.name, top=TOP_CELL, report="magic.txt"))
    (run_dir / "magic.txt").unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(files["magicrc"]), script.name]
    return launch(command, run_dir, "magic")


def start_klayout(run_dir, gds, files):
    (run_dir / "klayout.lyrdb").unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(files["deck"])]
    for key, value in (
        ("input", gds.name),
        ("report", "klayout.lyrdb"),
        ("top_cell", TOP_CELL),
        ("feol", "true"),
        ("beol", "true"),
        ("thr", "1"),
    ):
        command += ["-rd", f"{key}={value}"]
    return launch(command, run_dir, "klayout")


def finish(process, name):
    try:
        code = process.wait(timeout=TOOL_TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise RuleTestError(f"{name} did not finish within {TOOL_TIMEOUT} s") from None
    if code != 0:
        raise RuleTestError(f"{name} exited with code {code}, see its log")


# REPORTS


@dataclass(frozen=True)
class Violation:
    rule: str
    box: tuple  # nm in the top cell


def parse_magic(path):
    """Violations per cell from the Magic report, in the cell's own nm coordinates."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RuleTestError(f"Magic report unreadable: {error}") from None
    if not lines or lines[0] != "style\tdrc(full)":
        raise RuleTestError("Magic report does not start with the drc(full) style line")
    if not lines[-1].startswith("end\t"):
        raise RuleTestError("Magic report has no end line, so the run stopped early")

    found = {}
    for number, line in enumerate(lines[1:-1], start=2):
        fields = line.split("\t")
        if fields[0] == "cell" and len(fields) == 2 and fields[1] not in found:
            found[fields[1]] = []
        elif fields[0] == "error" and len(fields) == 4 and fields[1] in found and fields[3]:
            try:
                corners = [nm(float(value)) for value in fields[2].split()]
            except ValueError:
                corners = []
            if len(corners) != 4 or corners[0] > corners[2] or corners[1] > corners[3]:
                raise RuleTestError(f"Magic report line {number}: bad box {fields[2]!r}")
            found[fields[1]].append(Violation(fields[3], tuple(corners)))
        else:
            raise RuleTestError(f"Magic report line {number} cannot be read: {line!r}")
    if lines[-1] != f"end\t{len(found)}":
        raise RuleTestError(f"Magic report lists {len(found)} cells but ends with {lines[-1]!r}")
    return found


VALUE_KINDS = ("polygon", "box", "edge", "edge-pair", "path")
NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


def value_box(text):
    kind, _, body = text.partition(":")
    if kind.strip() not in VALUE_KINDS:
        raise RuleTestError(f"KLayout report value of unknown kind: {text!r}")
    numbers = [nm(float(value)) for value in NUMBER.findall(body)]
    if len(numbers) < 4 or len(numbers) % 2:
        raise RuleTestError(f"KLayout report value without coordinates: {text!r}")
    xs, ys = numbers[0::2], numbers[1::2]
    return (min(xs), min(ys), max(xs), max(ys))


TRANS = re.compile(r"^r0 \*1 (-?[\d.eE+-]+),(-?[\d.eE+-]+)$")


def parse_klayout(path):
    """Violations from the KLayout report, in top-cell nm coordinates."""
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise RuleTestError(f"KLayout report unreadable: {error}") from None
    if root.tag != "report-database" or root.findtext("top-cell") != TOP_CELL:
        raise RuleTestError(f"KLayout report is not a report for {TOP_CELL}")
    categories = {element.findtext("name") for element in root.iter("category")}
    for marker in ("nwell.1", "li.1"):
        if marker not in categories:
            raise RuleTestError(f"KLayout report has no {marker} category, so a rule group was off")

    parents = {}
    cells = root.find("cells")
    if cells is None:
        raise RuleTestError("KLayout report has no cell list")
    for cell in cells.findall("cell"):
        key = (cell.findtext("name"), cell.findtext("variant") or "")
        refs = cell.findall("references/ref")
        if not refs:
            if key[0] != TOP_CELL:
                raise RuleTestError(f"KLayout report cell {key[0]} has no placement")
            parents[key] = None
            continue
        if len(refs) != 1:
            raise RuleTestError(f"KLayout report cell {key[0]} is placed {len(refs)} times")
        match = TRANS.match((refs[0].findtext("trans") or "").strip())
        if not match or refs[0].findtext("parent") != TOP_CELL:
            raise RuleTestError(f"KLayout report cell {key[0]} has a placement we cannot read")
        parents[key] = (nm(float(match.group(1))), nm(float(match.group(2))))

    violations = []
    items = root.find("items")
    if items is None:
        raise RuleTestError("KLayout report has no item list")
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        key = (item.findtext("cell"), item.findtext("variant") or "")
        if key not in parents:
            raise RuleTestError(f"KLayout item {rule!r} lies in unknown cell {key[0]!r}")
        values = item.findall("values/value")
        if not rule or not values:
            raise RuleTestError(f"KLayout item without rule or geometry in {key[0]}")
        dx, dy = parents[key] or (0, 0)
        for value in values:
            x0, y0, x1, y1 = value_box(value.text or "")
            violations.append(Violation(rule, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)))
    return violations


def assign(violations, structures):
    """Sort top-cell violations into the structures they lie in."""
    found = {name: [] for name in structures}
    for violation in violations:
        owners = [structure.name for structure in structures.values() if structure.holds(violation.box)]
        where = f"{violation.rule} at {[value / 1000 for value in violation.box]} um"
        if not owners:
            raise RuleTestError(f"{where} lies outside every structure")
        if len(owners) > 1:
            raise RuleTestError(f"{where} lies in {', '.join(owners)}")
        found[owners[0]].append(violation)
    return found


def magic_results(cells, structures):
    missing = set(structures) - set(cells)
    extra = set(cells) - set(structures)
    if missing or extra:
        raise RuleTestError(
            f"Magic checked other cells than drawn: missing {sorted(missing)}, extra {sorted(extra)}"
        )
    violations = []
    for name, found in cells.items():
        dx, dy = structures[name].origin
        for violation in found:
            x0, y0, x1, y1 = violation.box
            violations.append(Violation(violation.rule, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)))
    return assign(violations, structures)


# RUN


def run(run_dir, pdk_root=None):
    """Draw every structure, run every deck once and return the violations per deck and structure."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleTestError("PDK_ROOT is not set")
    files = kit_files(pdk_root)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)

    gds = run_dir / "ruletest.gds"
    structures = build_layout(gds)
    write_map(structures, run_dir / "structures.json")

    # Both tools run side by side, one thread each.
    magic = start_magic(run_dir, gds, files)
    try:
        klayout = start_klayout(run_dir, gds, files)
    except RuleTestError:
        magic.kill()
        magic.wait()
        raise
    errors = []
    for process, name in ((magic, "Magic"), (klayout, "KLayout")):
        try:
            finish(process, name)
        except RuleTestError as error:
            errors.append(str(error))
    if errors:
        raise RuleTestError("; ".join(errors))

    results = {
        "magic": magic_results(parse_magic(run_dir / "magic.txt"), structures),
        "klayout": assign(parse_klayout(run_dir / "klayout.lyrdb"), structures),
    }

    # Our deck runs after the kit's tools, so that no more than two tools run at once.
    try:
        own = own_deck.run(gds, run_dir / f"{OWN_DECK}.lyrdb", top=TOP_CELL)
    except own_deck.DeckError as error:
        raise RuleTestError(f"our deck: {error}") from None
    results[OWN_DECK] = assign([Violation(violation.rule, violation.box) for violation in own], structures)

    summary = {
        deck: {
            name: [[violation.rule, [value / 1000 for value in violation.box]] for violation in found]
            for name, found in per_cell.items()
        }
        for deck, per_cell in results.items()
    }
    (run_dir / "results.json").write_text(json.dumps(summary, indent=1) + "\n")
    return structures, results


def outcome(results, deck, entry):
    """Violations at the rule value and one step under it."""
    if deck not in results:
        raise RuleTestError(f"no results for deck {deck!r}")
    found = []
    for case in CASES:
        name = cell_name(entry, case)
        if name not in results[deck]:
            raise RuleTestError(f"{deck} has no result for structure {name}")
        found.append(results[deck][name])
    return tuple(found)


def read_misses(path):
    """Known gaps of the decks as {(deck, entry): reason}."""
    table = entries()
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(maxsplit=2)
        if len(fields) < 3:
            raise RuleTestError(f"{path}:{number}: a miss needs a deck, an entry and a reason")
        deck, entry, reason = fields
        if deck == OWN_DECK:
            raise RuleTestError(f"{path}:{number}: our own deck must flag every entry it covers")
        if deck not in KIT_DECKS:
            raise RuleTestError(f"{path}:{number}: unknown deck {deck!r}")
        if entry not in table:
            raise RuleTestError(f"{path}:{number}: unknown entry {entry!r}")
        if (deck, entry) in misses:
            raise RuleTestError(f"{path}:{number}: {deck} {entry} is listed twice")
        misses[(deck, entry)] = reason
    return misses
