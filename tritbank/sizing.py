"""Transistor sizing sweep of the ternary inverters tpti_1 and tnti_1."""

import argparse
import itertools
import json
import math
import queue
import threading
import time
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tritbank.draw import LICON, LICON_DIFF_END, LICON_GATE, STRIP_X0
from tritbank.rules import MODELS, Size, rule
from tritbank.sizes import (BUILD, CORNERS, OP_CORNERS, PREFIX, check_sizes, failures, model_library, run_corner,
                            run_ngspice)
from tritbank.template import HEIGHT, SITE_WIDTH, on_site
from tritbank.vtc import MARGIN_FRACTION, margin_misses, noise_margins

STUDY_CORNERS = ["tt", "ss", "sf", "fs"]
SIGNED_OFF = ["tt", "ss"]  # margins and output levels must hold here
STEP = 0.001
MAX_W = 2.0
MAX_L = 6.0
MAX_DEVICES = 4
CHUNK = 50
OUTPUT = BUILD / "sizing"


@dataclass(frozen=True)
class Part:
    name: str
    model: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    always_on: bool = False
    mult: int = 1  # parallel copies, as m= in the schematic

    @property
    def size(self):
        return Size(self.model, self.w, self.l)


@dataclass(frozen=True)
class Design:
    cell: str  # tpti, tnti
    label: str
    parts: tuple
    always_on: str  # none, or how the always-on device is made

    @property
    def sizes(self):
        return [part.size for part in self.parts]

    @property
    def count(self):
        return sum(part.mult for part in self.parts)


def _short(model):
    return {"nfet_01v8": "n", "pfet_01v8": "p", "pfet_01v8_hvt": "p_hvt", "pfet_01v8_lvt": "p_lvt"}[model]


def _describe(parts):
    words = []
    for p in parts:
        words.append(f"{p.name} {_short(p.model)} {p.w:g}/{p.l:g}" + (f" m={p.mult}" if p.mult > 1 else ""))
    return ", ".join(words)


# CANDIDATES
def tpti_designs():
    designs = []
    pull_up = [(w, l, 1) for w in (0.42, 0.55, 0.65, 0.84) for l in (0.35, 0.4, 0.5, 0.65)]
    pull_up += [(0.42, l, 2) for l in (0.35, 0.4, 0.5)]
    pull_down = [(length,) for length in (2.0, 3.0, 4.0, 5.0, 6.0)]
    pull_down += [(length, length) for length in (3.0, 4.0, 6.0)]
    holders = [None, 2.0, 4.0, 6.0]
    for (wp, lp, mp), stack, lh in itertools.product(pull_up, pull_down, holders):
        parts = [Part("MP1", "pfet_01v8_lvt", wp, lp, "Y", "A", "VPWR", mult=mp)]
        if len(stack) == 1:
            parts.append(Part("MN1", "nfet_01v8", 0.42, stack[0], "Y", "A", "VGND"))
        else:
            parts.append(Part("MN1", "nfet_01v8", 0.42, stack[0], "Y", "A", "n1"))
            parts.append(Part("MN2", "nfet_01v8", 0.42, stack[1], "n1", "A", "VGND"))
        always_on = "none"
        if lh is not None:
            parts.append(Part("MP2", "pfet_01v8_hvt", 0.42, lh, "Y", "VGND", "VPWR", True))
            always_on = "pfet gate VGND"
        designs.append(Design("tpti", _describe(parts), tuple(parts), always_on))
    return designs


def tnti_designs():
    designs = []
    pull_down = [(w, l) for w in (0.42, 0.55, 0.65, 0.84) for l in (0.15, 0.25, 0.35, 0.5)]
    pull_up = [1.0, 2.0, 4.0, 6.0]
    holders = [("none", ())]
    for length in (4.0, 6.0):
        holders.append(("nfet gate VMID", (Part("MN2", "nfet_01v8", 0.42, length, "Y", "VMID", "VGND", True),)))
        holders.append(
            (
                "2 nfets gate VPWR",
                (
                    Part("MN2", "nfet_01v8", 0.42, length, "Y", "VPWR", "n2", True),
                    Part("MN3", "nfet_01v8", 0.42, length, "n2", "VPWR", "VGND", True),
                ),
            )
        )
    for (wn, ln), lp, (always_on, extra) in itertools.product(pull_down, pull_up, holders):
        parts = [
            Part("MN1", "nfet_01v8", wn, ln, "Y", "A", "VGND"),
            Part("MP1", "pfet_01v8_hvt", 0.42, lp, "Y", "A", "VPWR"),
        ] + list(extra)
        designs.append(Design("tnti", _describe(parts), tuple(parts), always_on))
    return designs


def core(design):
    """Label of the design without its always-on devices."""
    return _describe([p for p in design.parts if not p.always_on])


def levels(cell, vdd):
    """Nominal input levels (low, high) on the two sides of the transition."""
    return (vdd / 2, vdd) if cell == "tpti" else (0.0, vdd / 2)


# DECK
def sweep_deck(designs, corner, library):
    vdd = corner.vdd
    lines = [
        f"* {designs[0].cell} sizing sweep at {corner.name}",
        f".lib {library} {corner.name}",
        f".temp {corner.temp:g}",
        "VA a 0 0",
        f"VM vmid 0 {vdd / 2:g}",
    ]
    saved = []
    for k, design in enumerate(designs):
        nets = {"A": "a", "VGND": "0", "VMID": "vmid", "VPWR": f"vpwr{k}", "Y": f"y{k}"}
        lines.append(f"VP{k} vpwr{k} 0 {vdd:g}")
        for j, part in enumerate(design.parts):
            drain, gate, source = (nets.get(net, f"{net}_{k}") for net in (part.drain, part.gate, part.source))
            body = f"vpwr{k}" if MODELS[part.model] == "p" else "0"
            lines.append(
                f"X{k}_{j} {drain} {gate} {source} {body} {PREFIX}{part.model} w={part.w:g} l={part.l:g} m={part.mult}"
            )
        saved += [f"v(y{k})", f"i(vp{k})"]
    lines.append(".save v(a) " + " ".join(saved))
    lines += [
        ".control",
        "set num_threads=1",
        f"dc VA 0 {vdd:g} {STEP:g}",
        "write sweep.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_raw(path):
    """Vectors of a binary ngspice raw file, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    count = points = None
    names = []
    reading = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise ValueError(f"{path}: unreadable header")
    values = np.frombuffer(data[marker + len(b"Binary:\n") :], dtype="<f8")
    if values.size != count * points:
        raise ValueError(f"{path}: {values.size} values for {count} vectors of {points} points")
    values = values.reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def run_sweep(designs, corner, library, folder):
    raw = Path(folder) / "sweep.raw"
    raw.unlink(missing_ok=True)
    returncode, output = run_ngspice(sweep_deck(designs, corner, library), folder, "sweep")
    bad = [line.strip() for line in output.splitlines() if "fatal" in line.lower() or "error" in line.lower()]
    if returncode != 0 or bad or not raw.exists():
        raise RuntimeError(f"sweep in {folder} failed: {'; '.join(bad) or f'exit status {returncode}'}")
    vectors = read_raw(raw)
    raw.unlink()
    return vectors["v(a)"], vectors


# FIGURES
def transfer_figures(cell, vin, vout, vdd):
    """Outputs at the three input levels, and the margins and misses of one transfer curve."""
    at = {name: int(np.argmin(np.abs(vin - level))) for name, level in (("0", 0.0), ("mid", vdd / 2), ("1", vdd))}
    figures = {f"y_at_{name}": float(vout[index]) for name, index in at.items()}
    if cell == "tpti":
        out_high, out_low = figures["y_at_mid"], figures["y_at_1"]
    else:
        out_high, out_low = figures["y_at_0"], figures["y_at_mid"]
    low, high = levels(cell, vdd)
    try:
        transfer = noise_margins(vin, vout, vdd, low, high)
    except ValueError as error:
        figures["misses"] = [f"no transfer: {error}"]
        return figures
    figures.update(
        switch=transfer.switch,
        vil=transfer.vil,
        vih=transfer.vih,
        voh=transfer.voh,
        vol=transfer.vol,
        nm_low=transfer.nm_low,
        nm_high=transfer.nm_high,
        misses=margin_misses(transfer, out_high, out_low),
    )
    return figures


def measure(design, k, corner, vin, vectors):
    vdd = corner.vdd
    supply = -vectors[f"i(vp{k})"]
    figures = transfer_figures(design.cell, vin, vectors[f"v(y{k})"], vdd)
    for name, level in (("0", 0.0), ("mid", vdd / 2), ("1", vdd)):
        figures[f"i_at_{name}"] = float(supply[int(np.argmin(np.abs(vin - level)))])
    figures["fight"] = figures["i_at_1"] if design.cell == "tpti" else figures["i_at_0"]
    return figures


def fits(design):
    return design.count <= MAX_DEVICES and all(p.w <= MAX_W and p.l <= MAX_L for p in design.parts)


def study(designs, corners=STUDY_CORNERS, workers=2):
    library = model_library()
    sizes = sorted({s for d in designs for s in d.sizes}, key=lambda s: (s.model, s.w, s.l))
    outcomes = check_sizes(sizes, workers=workers, folder=OUTPUT / "sizes", library=library)
    rejected = {o.size for o in outcomes if not o.ok}
    usable = [d for d in designs if fits(d) and not rejected.intersection(d.sizes)]

    # A deck with several hundred designs runs slower per design, so the
    # sweep is split into chunks.
    chunks = []
    for cell in ("tpti", "tnti"):
        group = [d for d in usable if d.cell == cell]
        chunks += [group[i : i + CHUNK] for i in range(0, len(group), CHUNK)]
    jobs = [(n, name) for n in range(len(chunks)) for name in corners]

    results = {d.label: {"design": d, "corners": {}} for d in usable}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {
            (n, name): pool.submit(
                run_sweep, chunks[n], CORNERS[name], library, OUTPUT / f"{chunks[n][0].cell}_{name}_{n:02d}"
            )
            for n, name in jobs
        }
        for (n, name), future in futures.items():
            vin, vectors = future.result()
            for k, design in enumerate(chunks[n]):
                results[design.label]["corners"][name] = measure(design, k, CORNERS[name], vin, vectors)
    return results, outcomes


# SELECTION
def passing(entry):
    return all(not entry["corners"][name]["misses"] for name in SIGNED_OFF)


def worst(entry, corners=SIGNED_OFF):
    return min(min(entry["corners"][n]["nm_low"], entry["corners"][n]["nm_high"]) for n in corners)


def ranking_key(entry):
    # Fight currents are compared to two significant figures. Leakage-only
    # designs differ in the fA range, and that should not decide the choice
    # over a margin.
    fight = entry["corners"]["tt"]["fight"]
    return (float(f"{fight:.2g}"), -worst(entry))


def ranked(results, cell, always_on=None):
    candidates = [
        e
        for e in results.values()
        if e["design"].cell == cell and (always_on is None or e["design"].always_on == always_on)
    ]
    if not candidates:
        raise ValueError(f"no {cell} design was swept" + (f" with always-on {always_on!r}" if always_on else ""))
    return sorted([e for e in candidates if passing(e)], key=ranking_key)


def all_corners(entry, corners=STUDY_CORNERS):
    return all(name in entry["corners"] and not entry["corners"][name]["misses"] for name in corners)


# REPORT
COLUMNS = ["vil", "vih", "voh", "vol", "nm_low", "nm_high", "y_at_0", "y_at_mid", "y_at_1"]
CURRENTS = ["i_at_0", "i_at_mid", "i_at_1"]
HEAD = (
    "| corner | VIL | VIH | VOH | VOL | NM low | NM high | Y(A=0) | Y(A=VMID) | Y(A=VDD) "
    "| I(A=0) nA | I(A=VMID) nA | I(A=VDD) nA | limits |"
)


def _number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def row(entry, name):
    figures = entry["corners"][name]
    cells = [f"{figures[key]:.3f}" if key in figures else "-" for key in COLUMNS]
    cells += [_number(figures[key] * 1e9) for key in CURRENTS]
    state = "met" if not figures["misses"] else "; ".join(figures["misses"])
    return f"| {name} | " + " | ".join(cells) + f" | {state} |"


def table(entry, corners):
    rule = "|" + "---|" * (len(COLUMNS) + len(CURRENTS) + 2)
    return "\n".join([HEAD, rule] + [row(entry, name) for name in corners if name in entry["corners"]])


def devices(entry):
    lines = [
        "| device | model | W (um) | L (um) | m | drain | gate | source | always on |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for p in entry["design"].parts:
        lines.append(
            f"| {p.name} | {p.model} | {p.w:g} | {p.l:g} | {p.mult} | {p.drain} | {p.gate} | {p.source} "
            f"| {'yes' if p.always_on else 'no'} |"
        )
    return "\n".join(lines)


def outputs(entry, name):
    """Output at the input that must give a high level, then at the one that must give a low level."""
    figures = entry["corners"][name]
    if entry["design"].cell == "tpti":
        return figures["y_at_mid"], figures["y_at_1"]
    return figures["y_at_0"], figures["y_at_mid"]


def _margin(figures, key):
    return f"{figures[key]:.3f}" if key in figures else "-"


def holder_table(results, entry):
    """Figures of the same switching devices with each always-on choice."""
    base = core(entry["design"])
    twins = [e for e in results.values() if e["design"].cell == entry["design"].cell and core(e["design"]) == base]
    lines = [
        "| always-on device | tt NM low | tt NM high | ss NM low | ss NM high | tt Y high | tt Y low "
        "| tt fight nA | ss fight nA | tt and ss limits |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for twin in sorted(twins, key=lambda e: e["design"].label):
        tt, ss = twin["corners"]["tt"], twin["corners"]["ss"]
        extra = ", ".join(f"{p.name} {p.w:g}/{p.l:g}" for p in twin["design"].parts if p.always_on)
        label = twin["design"].always_on + (f" ({extra})" if extra else "")
        high, low = outputs(twin, "tt")
        misses = tt["misses"] + [f"ss {miss}" for miss in ss["misses"]]
        cells = [
            _margin(tt, "nm_low"),
            _margin(tt, "nm_high"),
            _margin(ss, "nm_low"),
            _margin(ss, "nm_high"),
            f"{high:.3f}",
            f"{low:.3f}",
            _number(tt["fight"] * 1e9),
            _number(ss["fight"] * 1e9),
            "met" if not misses else "; ".join(misses),
        ]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def report(results, rejected, corners):
    if not results:
        raise ValueError("no sweep results to report")
    lines = ["# Sizing sweep of tpti_1 and tnti_1", ""]
    lines.append(
        f"The sweep covered {len(results)} designs at {', '.join(corners)} with a {STEP * 1000:g} mV input step. "
        "Voltages are in V and VPWR currents in nA. The limits are both noise margins and both output levels "
        f"within {MARGIN_FRACTION:g} VDD of their rail, and they must be met at {' and '.join(SIGNED_OFF)}. "
        "The fight current is the VPWR current at A = +1 for tpti and at A = -1 for tnti, at tt. "
        "Fight currents are ranked to two significant figures and ties go to the larger worst margin."
    )
    lines.append("")
    for cell in [c for c in ("tpti", "tnti") if any(e["design"].cell == c for e in results.values())]:
        order = ranked(results, cell)
        lines += [f"## {cell}", ""]
        lines.append(f"{len(order)} designs meet the limits at {' and '.join(SIGNED_OFF)}.")
        lines.append("")
        if not order:
            continue
        pick = order[0]
        lines += ["### Least fight current", "", pick["design"].label, "", devices(pick), "", table(pick, corners), ""]
        lines += ["### Always-on device on the same switching devices", "", holder_table(results, pick), ""]
        robust = [e for e in order if all_corners(e)]
        if robust and robust[0] is not pick:
            lines += ["### Least fight current meeting the limits at every swept corner", ""]
            lines += [robust[0]["design"].label, "", table(robust[0], corners), ""]
        elif not robust:
            lines += ["No design meets the limits at every swept corner.", ""]
        for always_on in sorted({e["design"].always_on for e in results.values() if e["design"].cell == cell}):
            top = ranked(results, cell, always_on)
            lines += [f"### Best design with always-on device: {always_on}", ""]
            if not top:
                lines += ["No design of this kind meets the limits.", ""]
                continue
            lines += [top[0]["design"].label, "", table(top[0], corners), ""]
    lines += ["## Sizes rejected by the five-corner operating point", ""]
    lines += [f"- {line}" for line in rejected] or ["- none"]
    lines.append("")
    return "\n".join(lines)


def dump(results):
    plain = {}
    for label, entry in results.items():
        design = entry["design"]
        plain[label] = {
            "cell": design.cell,
            "always_on": design.always_on,
            "parts": [part.__dict__ for part in design.parts],
            "corners": entry["corners"],
        }
    return plain


def load(path):
    """Results as written by dump, for a report without a new sweep."""
    results = {}
    for label, plain in json.loads(Path(path).read_text()).items():
        parts = tuple(Part(**part) for part in plain["parts"])
        design = Design(plain["cell"], label, parts, plain["always_on"])
        results[label] = {"design": design, "corners": plain["corners"]}
    return results


# SLEEP-GATED DESIGNS
# Each decoder is a skewed inverter with a long always-on device from Y to
# its rail, switched off in sleep by its own pin.
SLEEP_PINS = {"tpti": "SLEEP", "tnti": "SLEEP_B"}
LOAD = 7.07e-15
INPUT_SLEW = 0.1225e-9  # 20 to 80 %
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
MAX_TRANSITION = 1.5e-9
DRIVE_POINT = "ss"
EDGE_START = 0.5e-9
EDGE_WINDOW = 8e-9  # each output edge must finish inside this
TRAN_STEP = 5e-12
SLEEP_CHUNK = 80  # each run spends about 7 s reading the model library
SLEEP_OUTPUT = OUTPUT / "sleep"
REPORT = OUTPUT / "report.md"
LEAKAGE_OPTIONS = ".option gmin=1e-15 abstol=1e-15 reltol=1e-6"


@dataclass(frozen=True)
class Point:
    name: str
    section: str  # of the combined model library
    vdd: float
    temp: float


POINTS = {
    point.name: point
    for point in (
        Point("tt", "tt", 1.80, 25.0),
        Point("ss", "ss", 1.60, 100.0),
        Point("sf_1v60", "sf", 1.60, 100.0),
        Point("sf_1v80", "sf", 1.80, 25.0),
        Point("fs_1v60", "fs", 1.60, 100.0),
        Point("fs_1v80", "fs", 1.80, 25.0),
    )
}
SKEW_POINTS = [name for name in POINTS if name not in SIGNED_OFF]

# Per-finger widths stop at the rows: 0.65 um for an nfet, 1.0 um for a pfet,
# and 0.42 um for the lvt pfet, which sits under the closed hvtp window.
ROW_WIDTHS = {"nfet_01v8": 0.65, "pfet_01v8": 1.0, "pfet_01v8_hvt": 1.0, "pfet_01v8_lvt": 0.42}
TPTI_PULL_UPS = [(0.42, length, fingers) for fingers in (1, 2, 3) for length in (0.35, 0.5)]
TPTI_PULL_DOWNS = [(0.42, length, 1) for length in (1.5, 2.0, 3.0, 4.0, 5.0, 6.0)]
TPTI_PULL_DOWNS += [(0.42, length, 2) for length in (3.0, 4.0, 5.0, 6.0)]
TPTI_HOLDERS = [(0.42, length) for length in (1.5, 2.0, 3.0, 4.0, 5.0, 6.0)]
TNTI_PULL_DOWNS = [(0.65, length, fingers) for fingers in (1, 2, 3) for length in (0.35, 0.5, 0.65, 0.8, 1.0, 1.5)]
TNTI_PULL_DOWNS += [(0.5, 0.35, 4)]
TNTI_PULL_UPS = [(width, length, 1) for width in (0.65, 0.84, 1.0) for length in (0.35, 0.5, 0.65, 0.8, 1.0)]
TNTI_PULL_UPS += [(0.42, 0.35, 1)] + [(1.0, length, 2) for length in (1.0, 1.5, 2.0)]
TNTI_HOLDERS = [(0.42, length) for length in (4.0, 6.0, 8.0, 10.0, 12.0, 16.0)]

# With no high-threshold nfet, an hvt tpti lifts its switch point above VMID
# with many wide fingers of a short hvt pull-up against a long pull-down.
TPTI_HVT_PULL_UPS = [(1.0, 0.15, fingers) for fingers in (2, 4, 6, 8, 10, 12, 16, 20, 24, 28, 32)]
TPTI_HVT_PULL_DOWNS = [(0.42, length, 1) for length in (1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0)]
MAX_CELL_WIDTH = 20.0
PULL_UP_MODELS = {
    "tpti": {"lvt": "pfet_01v8_lvt", "hvt": "pfet_01v8_hvt"},
    "tnti": {"hvt": "pfet_01v8_hvt"},
}
FLAVOURS = {"tpti": "lvt", "tnti": "hvt"}


def sleep_design(cell, pull_up, pull_down, holder, flavour=None):
    """pull_up and pull_down as (W, L, fingers), holder as (W, L) of the always-on device."""
    if cell == "tpti":
        holder_part = Part("MP2", "pfet_01v8_hvt", *holder, "Y", "SLEEP", "VPWR", True)
    elif cell == "tnti":
        holder_part = Part("MN2", "nfet_01v8", *holder, "Y", "SLEEP_B", "VGND", True)
    else:
        raise ValueError(f"no sleep-gated design for {cell!r}")
    flavour = flavour or FLAVOURS[cell]
    if flavour not in PULL_UP_MODELS[cell]:
        raise ValueError(f"no {cell} design with a {flavour!r} pull-up")
    up_model = PULL_UP_MODELS[cell][flavour]
    (wp, lp, mp), (wn, ln, mn) = pull_up, pull_down
    parts = (
        Part("MP1", up_model, wp, lp, "Y", "A", "VPWR", mult=mp),
        Part("MN1", "nfet_01v8", wn, ln, "Y", "A", "VGND", mult=mn),
        holder_part,
    )
    return Design(cell, _describe(parts), parts, f"sleep-gated on {SLEEP_PINS[cell]}")


def sleep_designs(cells=("tpti", "tnti")):
    grids = {
        "tpti": (TPTI_PULL_UPS, TPTI_PULL_DOWNS, TPTI_HOLDERS),
        "tnti": (TNTI_PULL_UPS, TNTI_PULL_DOWNS, TNTI_HOLDERS),
    }
    return [sleep_design(cell, *choice) for cell in cells for choice in itertools.product(*grids[cell])]


def tpti_hvt_grid():
    grid = itertools.product(TPTI_HVT_PULL_UPS, TPTI_HVT_PULL_DOWNS, TPTI_HOLDERS)
    return [sleep_design("tpti", *choice, flavour="hvt") for choice in grid]


def tpti_hvt_designs():
    """The hvt grid less the designs wider than the cell may be."""
    return [design for design in tpti_hvt_grid() if cell_width(design) <= MAX_CELL_WIDTH]


def fits_rows(design):
    return all(part.w <= ROW_WIDTHS[part.model] for part in design.parts)


def sleep_gate(design, asleep, vdd_node):
    """Node that drives the always-on gate: off in sleep, on when awake."""
    if design.cell == "tpti":
        return vdd_node if asleep else "0"
    return "0" if asleep else vdd_node


# AREA ESTIMATE
END_COLUMN = LICON_DIFF_END + LICON + LICON_GATE  # contact at a strip end
INNER_COLUMN = LICON + 2 * LICON_GATE  # contact between two fingers
DIFF_SPACE = rule("difftap.3")
# The lvt pull-up keeps its window and nwell step clear of the cell side, so
# tpti_1 starts both rows this far in (its generator gives 0.93 um).
LVT_OFFSET = 0.93
LVT_WINDOW_END = rule("lvtn.4b") + rule("lvtn.9") + rule("hvtp.1")


def strip_length(part):
    return 2 * END_COLUMN + (part.mult - 1) * INNER_COLUMN + part.mult * part.l


def row_edge(parts, start):
    """Least cell edge for one row that holds each part as its own strip, left to right."""
    x = start
    edge = 0.0
    for index, part in enumerate(parts):
        if index:
            x += DIFF_SPACE
        x += strip_length(part)
        if part.model == "pfet_01v8_lvt":
            edge = max(edge, x - END_COLUMN + LVT_WINDOW_END)
    return max(edge, x + DIFF_SPACE / 2)


def cell_width(design):
    lvt = any(part.model == "pfet_01v8_lvt" for part in design.parts)
    start = LVT_OFFSET if lvt else STRIP_X0
    edges = []
    for kind in ("n", "p"):
        row = [part for part in design.parts if MODELS[part.model] == kind]
        row.sort(key=lambda part: part.model != "pfet_01v8_lvt")
        if row:
            edges.append(row_edge(row, start))
    return on_site(max(edges))


def area(design):
    return round(cell_width(design) * HEIGHT, 4)


# SLEEP DECKS
def _instance(design, tag, a, gate, vdd, load=False):
    nets = {"A": a, "VGND": "0", "VPWR": f"vp{tag}", "Y": f"y{tag}", SLEEP_PINS[design.cell]: gate}
    lines = [f"VP{tag} vp{tag} 0 {vdd:g}"]
    for j, part in enumerate(design.parts):
        drain, gate_net, source = (nets.get(net, f"{net.lower()}{tag}") for net in (part.drain, part.gate, part.source))
        body = f"vp{tag}" if MODELS[part.model] == "p" else "0"
        lines.append(
            f"X{tag}_{j} {drain} {gate_net} {source} {body} {PREFIX}{part.model} w={part.w:g} l={part.l:g} m={part.mult}"
        )
    if load:
        lines.append(f"C{tag} y{tag} 0 {LOAD:g}")
    return lines


# Instances of each design in each deck: (tag suffix, asleep, A at VPWR).
# A DC sweep holds the awake cell, a transient the awake and asleep cells on
# one input edge, an operating point the four rail states.
STATES = {
    "dc": [("w", False, None)],
    "tran": [("w", False, None), ("s", True, None)],
    "op": [("w0", False, False), ("w1", False, True), ("s0", True, False), ("s1", True, True)],
}


def input_wave(vdd):
    ramp = INPUT_SLEW / (SLEW_UPPER - SLEW_LOWER)
    down = EDGE_START + EDGE_WINDOW
    times = [0.0, EDGE_START, EDGE_START + ramp, down, down + ramp]
    levels = [0.0, 0.0, vdd, vdd, 0.0]
    return "PWL(" + " ".join(f"{t:.6g} {v:g}" for t, v in zip(times, levels)) + ")"


def tran_stop():
    return EDGE_START + 2 * EDGE_WINDOW


def sleep_deck(kind, designs, point, library, raw):
    vdd = point.vdd
    lines = [
        f"* sleep-gated decoders, {kind} at {point.name}",
        f".lib {library} {point.section}",
        f".temp {point.temp:g}",
        f"VG vg 0 {vdd:g}",
    ]
    if kind == "dc":
        lines.append("VA a 0 0")
    elif kind == "tran":
        lines.append(f"VA a 0 {input_wave(vdd)}")
    elif kind == "op":
        lines.append(LEAKAGE_OPTIONS)
    else:
        raise ValueError(f"unknown deck kind {kind!r}")
    saved = ["v(a)"] if kind != "op" else []
    for k, design in enumerate(designs):
        for suffix, asleep, high in STATES[kind]:
            tag = f"{k}{suffix}"
            a = "a" if high is None else ("vg" if high else "0")
            lines += _instance(design, tag, a, sleep_gate(design, asleep, "vg"), vdd, load=kind == "tran")
            saved += [f"v(y{tag})", f"i(vp{tag})"] if kind == "op" else [f"v(y{tag})"]
    lines.append(".save " + " ".join(saved))
    analysis = {
        "dc": f"dc VA 0 {vdd:g} {STEP:g}",
        "op": "op",
        "tran": f"tran {TRAN_STEP:g} {tran_stop():g} 0 {TRAN_STEP:g}",
    }[kind]
    lines += [".control", "set num_threads=1", analysis, f"write {raw}", ".endc", ".end", ""]
    return "\n".join(lines)


def expected_vectors(kind, count):
    names = {"dc": ["v(a)"], "tran": ["time", "v(a)"], "op": []}[kind]
    for k in range(count):
        for suffix, _, _ in STATES[kind]:
            names.append(f"v(y{k}{suffix})")
            if kind == "op":
                names.append(f"i(vp{k}{suffix})")
    return names


def run_sleep(kind, designs, point, library, folder, name, runner=run_ngspice):
    """Vectors of one deck. A fatal or error line, a bad exit, or a missing raw file or vector fails the run."""
    raw = Path(folder) / f"{name}.raw"
    raw.unlink(missing_ok=True)
    returncode, output = runner(sleep_deck(kind, designs, point, library, raw.name), folder, name)
    bad = [line.strip() for line in output.splitlines() if "fatal" in line.lower() or "error" in line.lower()]
    if returncode != 0 or bad or not raw.exists():
        problem = "; ".join(bad) or (f"exit status {returncode}" if returncode else "no raw file")
        raise RuntimeError(f"{kind} run {name} in {folder} failed: {problem}")
    vectors = read_raw(raw)
    raw.unlink()
    missing = [vector for vector in expected_vectors(kind, len(designs)) if vector not in vectors]
    if missing:
        raise RuntimeError(f"{kind} run {name}: no vector {', '.join(missing[:3])} in the raw file")
    for vector, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise RuntimeError(f"{kind} run {name}: non-finite values in {vector}")
    if kind == "op" and any(len(values) != 1 for values in vectors.values()):
        raise RuntimeError(f"op run {name}: more than one point")
    if kind == "dc" and (abs(vectors["v(a)"][0]) > 1e-9 or abs(vectors["v(a)"][-1] - point.vdd) > 1e-6):
        raise RuntimeError(f"dc run {name}: the sweep does not run from 0 to {point.vdd:g} V")
    if kind == "tran" and vectors["time"][-1] < tran_stop() * (1 - 1e-9):
        raise RuntimeError(f"tran run {name}: stops at {vectors['time'][-1]:.4g} s")
    return vectors


# SLEEP FIGURES
def awake_figures(design, k, point, vectors):
    return transfer_figures(design.cell, vectors["v(a)"], vectors[f"v(y{k}w)"], point.vdd)


def op_figures(design, k, point, vectors):
    """Currents and outputs at the rails, awake and asleep. Currents are drawn from VPWR, in A."""
    vdd = point.vdd
    figures = {}
    for suffix in ("w0", "w1", "s0", "s1"):
        figures[f"y_{suffix}"] = float(vectors[f"v(y{k}{suffix})"][0])
        figures[f"i_{suffix}"] = -float(vectors[f"i(vp{k}{suffix})"][0])
    figures["leak"] = figures["i_s0"]  # parked at A = -1
    figures["fight"] = figures["i_w1"] if design.cell == "tpti" else figures["i_w0"]
    figures["sleep_misses"] = sleep_misses(figures["y_s0"], figures["y_s1"], vdd)
    return figures


def sleep_misses(high, low, vdd, fraction=MARGIN_FRACTION):
    """Asleep output levels outside their rail band: high with A = -1, low with A = +1."""
    limit = fraction * vdd
    misses = []
    if not high >= vdd - limit:
        misses.append(f"asleep high output {high:.3f} V below {vdd - limit:.3f} V")
    if not low <= limit:
        misses.append(f"asleep low output {low:.3f} V above {limit:.3f} V")
    return misses


def _crossing_time(times, wave, level, start, falling):
    """First time at or after start where the wave passes level in its direction."""
    begin = int(np.searchsorted(times, start))
    for i in range(max(begin, 1), len(times)):
        before, after = wave[i - 1], wave[i]
        if (before > level >= after) if falling else (before < level <= after):
            return times[i - 1] + (level - before) * (times[i] - times[i - 1]) / (after - before)
    return None


def transition(times, wave, vdd, start, stop, falling):
    """20 to 80 % transition of one output edge inside [start, stop], or inf when it does not complete there."""
    low, high = SLEW_LOWER * vdd, SLEW_UPPER * vdd
    begin = int(np.searchsorted(times, start))
    first = wave[min(begin, len(wave) - 1)]
    if (first < high) if falling else (first > low):
        return math.inf
    one = _crossing_time(times, wave, high if falling else low, start, falling)
    if one is None:
        return math.inf
    two = _crossing_time(times, wave, low if falling else high, one, falling)
    if two is None or two > stop:
        return math.inf
    return float(two - one)


def tran_figures(design, k, point, vectors):
    times, vdd = vectors["time"], point.vdd
    down = EDGE_START + EDGE_WINDOW
    figures = {}
    for suffix, state in (("w", "awake"), ("s", "asleep")):
        wave = vectors[f"v(y{k}{suffix})"]
        figures[f"fall_{state}"] = transition(times, wave, vdd, EDGE_START, down, falling=True)
        figures[f"rise_{state}"] = transition(times, wave, vdd, down, tran_stop(), falling=False)
    figures["fall"] = max(figures["fall_awake"], figures["fall_asleep"])
    figures["rise"] = max(figures["rise_awake"], figures["rise_asleep"])
    figures["drive"] = max(figures["fall"], figures["rise"])
    figures["drive_misses"] = drive_misses(figures["rise"], figures["fall"])
    return figures


def drive_misses(rise, fall, limit=MAX_TRANSITION):
    misses = []
    for edge, value in (("rise", rise), ("fall", fall)):
        if not value <= limit:
            misses.append(f"{edge} transition {_ns(value)} over {limit * 1e9:g} ns")
    return misses


def _ns(seconds):
    return "over the window" if math.isinf(seconds) else f"{seconds * 1e9:.3f} ns"


FIGURES = {"dc": awake_figures, "op": op_figures, "tran": tran_figures}


# SLEEP STUDY
class Runs:
    """Run folders, one per worker, and a count of the ngspice runs."""

    def __init__(self, folder, workers, runner=run_ngspice):
        if not 1 <= workers <= 2:
            raise ValueError(f"{workers} workers asked for, at most 2 may run ngspice at once")
        self.workers = workers
        self.runner = runner
        self.folders = queue.Queue()
        for index in range(workers):
            self.folders.put(Path(folder) / f"worker{index}")
        self.count = 0
        self.lock = threading.Lock()

    @contextmanager
    def folder(self):
        folder = self.folders.get()
        try:
            yield folder
        finally:
            self.folders.put(folder)

    def ngspice(self, deck, folder, name):
        with self.lock:
            self.count += 1
        return self.runner(deck, folder, name)

    def sleep(self, kind, designs, point, library, name):
        with self.folder() as folder:
            return run_sleep(kind, designs, point, library, folder, name, self.ngspice)

    def sizes(self, sizes, corner, library):
        with self.folder() as folder:
            return run_corner(sizes, corner, folder, library, self.ngspice)


def check_sleep_sizes(sizes, runs, library):
    """Operating point of every size at the five corners, on the study's own workers."""
    with ThreadPoolExecutor(max_workers=runs.workers) as pool:
        jobs = [pool.submit(runs.sizes, sizes, CORNERS[name], library) for name in OP_CORNERS]
        return [outcome for job in jobs for outcome in job.result()]


def sleep_study(designs, jobs, runs, library, label):
    """Figures of every design for each (kind, point) in jobs, keyed by design label."""
    chunks = [designs[i : i + SLEEP_CHUNK] for i in range(0, len(designs), SLEEP_CHUNK)]
    results = {d.label: {"design": d, "corners": {}} for d in designs}
    with ThreadPoolExecutor(max_workers=runs.workers) as pool:
        futures = {
            (n, kind, name): pool.submit(runs.sleep, kind, chunk, POINTS[name], library, f"{label}_{kind}_{name}_{n:02d}")
            for n, chunk in enumerate(chunks)
            for kind, name in jobs
        }
        for (n, kind, name), future in futures.items():
            vectors = future.result()
            for k, design in enumerate(chunks[n]):
                figures = FIGURES[kind](design, k, POINTS[name], vectors)
                results[design.label]["corners"].setdefault(name, {}).update(figures)
    return results


def merge(results, more):
    for label, entry in more.items():
        for name, figures in entry["corners"].items():
            results[label]["corners"].setdefault(name, {}).update(figures)
    return results


SWEEP_JOBS = [("dc", name) for name in SIGNED_OFF] + [("op", name) for name in SIGNED_OFF] + [("tran", DRIVE_POINT)]
SKEW_JOBS = [("dc", name) for name in SKEW_POINTS]
DETAIL_JOBS = [(kind, name) for kind in ("dc", "op", "tran") for name in POINTS]


# SLEEP SELECTION
def two_figures(value):
    return float(f"{value:.2g}")


def margins_met(entry, points=SIGNED_OFF):
    return all(not entry["corners"][name]["misses"] for name in points)


def asleep_met(entry):
    return all(not entry["corners"][name]["sleep_misses"] for name in SIGNED_OFF)


def drive_met(entry):
    return not entry["corners"][DRIVE_POINT]["drive_misses"]


def eligible(entry):
    return margins_met(entry) and asleep_met(entry) and drive_met(entry)


def parked_leakage(entry):
    return max(entry["corners"][name]["leak"] for name in SIGNED_OFF)


def fight_current(entry):
    return max(entry["corners"][name]["fight"] for name in SIGNED_OFF)


def sleep_key(entry):
    return (
        two_figures(parked_leakage(entry)),
        area(entry["design"]),
        two_figures(fight_current(entry)),
        -worst(entry),
        entry["design"].label,
    )


def sleep_ranked(results, cell):
    candidates = [e for e in results.values() if e["design"].cell == cell]
    if not candidates:
        raise ValueError(f"no sleep-gated {cell} design was swept")
    return sorted([e for e in candidates if eligible(e)], key=sleep_key)


def skew_weakness(entry):
    """Misses at the skew points, which are reported but not required."""
    return [f"{name} {miss}" for name in SKEW_POINTS for miss in entry["corners"][name]["misses"]]


def skew_margin(entry):
    """Least margin over the skew points, as a share of VPWR; a curve with no transfer counts as -1."""
    return least_share(entry, SKEW_POINTS)


def least_share(entry, points):
    shares = []
    for name in points:
        figures = entry["corners"][name]
        if "nm_low" not in figures:
            return -1.0
        shares.append(min(figures["nm_low"], figures["nm_high"]) / POINTS[name].vdd)
    return min(shares)


def choices(order):
    """The first design, and a second when the first misses at a skew point.

    The second is the best ranked design with no skew miss, or when there is
    none, the one with the greatest least skew margin (the better rank on a tie).
    """
    if not order:
        return None, None
    first = order[0]
    if not skew_weakness(first):
        return first, None
    clean = [entry for entry in order if not skew_weakness(entry)]
    if clean:
        return first, clean[0]
    second = max(order, key=lambda entry: (skew_margin(entry), -order.index(entry)))
    return first, (None if second is first else second)


# Starting points of the plan, run beside the picks. Its tnti pull-down of
# 2 x 1.0/0.35 does not fit the 0.65 um nfet row, so it is also run as
# 4 x 0.5/0.35, which is in the sweep.
PLAN_STARTS = [
    ("tpti", (0.42, 0.35, 2), (0.42, 3.0, 1), (0.42, 3.0)),
    ("tnti", (0.65, 0.35, 1), (1.0, 0.35, 2), (0.42, 6.0)),
    ("tnti", (0.84, 1.0, 1), (1.0, 0.35, 2), (0.42, 10.0)),
    ("tnti", (0.65, 0.35, 1), (0.5, 0.35, 4), (0.42, 6.0)),
    ("tnti", (0.84, 1.0, 1), (0.5, 0.35, 4), (0.42, 10.0)),
]


def plan_starts():
    return [sleep_design(*start) for start in PLAN_STARTS]


# SLEEP REPORT
def _current(amps):
    for scale, unit in ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if abs(amps) >= scale:
            return f"{amps / scale:.3g} {unit}"
    return f"{amps * 1e15:.3g} fA"


def _volts(figures, key):
    return f"{figures[key]:.3f}" if key in figures else "-"


def _share(figures, key, vdd):
    return f"{figures[key]:.3f} ({figures[key] / vdd:.3f})" if key in figures else "-"


def _transition(seconds):
    return "no edge" if math.isinf(seconds) else f"{seconds * 1e9:.3f}"


def point_misses(figures):
    return figures.get("misses", []) + figures.get("sleep_misses", []) + figures.get("drive_misses", [])


def part_table(design):
    lines = [
        "| device | model | W (um) | L (um) | fingers | drain | gate | source | role |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for part in design.parts:
        if part.always_on:
            role = "always-on, off in sleep"
        else:
            role = "pull-up" if part.source == "VPWR" else "pull-down"
        lines.append(
            f"| {part.name} | {part.model} | {part.w:g} | {part.l:g} | {part.mult} | {part.drain} | {part.gate} "
            f"| {part.source} | {role} |"
        )
    return "\n".join(lines)


def level_table(entry):
    lines = [
        "| point | NM low, V (VPWR) | NM high, V (VPWR) | awake Y at -1 / 0 / +1 | asleep Y at -1 / +1 | limits |",
        "|---|---|---|---|---|---|",
    ]
    for name, point in POINTS.items():
        figures = entry["corners"].get(name)
        if figures is None:
            continue
        awake = " / ".join(_volts(figures, f"y_at_{level}") for level in ("0", "mid", "1"))
        asleep = f"{_volts(figures, 'y_s0')} / {_volts(figures, 'y_s1')}"
        misses = point_misses(figures)
        lines.append(
            f"| {name} | {_share(figures, 'nm_low', point.vdd)} | {_share(figures, 'nm_high', point.vdd)} | {awake} "
            f"| {asleep} | {'met' if not misses else '; '.join(misses)} |"
        )
    return "\n".join(lines)


def current_table(entry):
    lines = [
        "| point | asleep, A = -1 | asleep, A = +1 | awake, A = -1 | awake, A = +1 | rise awake / asleep, ns "
        "| fall awake / asleep, ns |",
        "|---|---|---|---|---|---|---|",
    ]
    for name in POINTS:
        figures = entry["corners"].get(name)
        if figures is None or "leak" not in figures:
            continue
        rise = fall = "-"
        if "rise" in figures:
            rise = f"{_transition(figures['rise_awake'])} / {_transition(figures['rise_asleep'])}"
            fall = f"{_transition(figures['fall_awake'])} / {_transition(figures['fall_asleep'])}"
        currents = " | ".join(_current(figures[key]) for key in ("i_s0", "i_s1", "i_w0", "i_w1"))
        lines.append(f"| {name} | {currents} | {rise} | {fall} |")
    return "\n".join(lines)


def rank_table(order, count=10):
    lines = [
        "| rank | design | least margin, tt and ss (V) | least margin, skew points (VPWR) "
        "| leakage asleep, A = -1, tt / ss | worst transition at ss (ns) | area (um2) | fight, tt / ss |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for rank, entry in enumerate(order[:count], 1):
        tt, ss = entry["corners"]["tt"], entry["corners"]["ss"]
        skewed = all(name in entry["corners"] for name in SKEW_POINTS)
        lines.append(
            f"| {rank} | {entry['design'].label} | {worst(entry):.3f} "
            f"| {f'{skew_margin(entry):.3f}' if skewed else '-'} "
            f"| {_current(tt['leak'])} / {_current(ss['leak'])} | {_transition(ss['drive'])} "
            f"| {area(entry['design']):.2f} | {_current(tt['fight'])} / {_current(ss['fight'])} |"
        )
    return "\n".join(lines)


def design_section(title, entry, text):
    width = cell_width(entry["design"])
    lines = [f"### {title}", "", text, "", part_table(entry["design"]), ""]
    lines += [f"Estimated cell: {width:.2f} um wide ({round(width / SITE_WIDTH)} sites), {area(entry['design']):.2f} um2.", ""]
    lines += [level_table(entry), "", current_table(entry), ""]
    return lines


def counts_table(results, cell, rejected_designs):
    entries = [e for e in results.values() if e["design"].cell == cell]
    steps = [
        ("swept", len(entries) + rejected_designs.get(cell, 0)),
        ("dropped for a size the five-corner operating point rejects", rejected_designs.get(cell, 0)),
        ("run", len(entries)),
        ("margins and awake levels met at tt and ss", sum(margins_met(e) for e in entries)),
        ("and asleep levels met at tt and ss", sum(margins_met(e) and asleep_met(e) for e in entries)),
        ("and the drive rule met at ss (ranked)", sum(eligible(e) for e in entries)),
        ("ranked and meeting the margins at every skew point", sum(eligible(e) and not skew_weakness(e) for e in entries)),
    ]
    lines = ["| designs | count |", "|---|---|"]
    lines += [f"| {text} | {count} |" for text, count in steps]
    return "\n".join(lines)


def summary_table(results, detail):
    lines = [
        "| cell | choice | design | least margin, tt and ss (V) | least margin, skew points (VPWR) "
        "| leakage asleep, A = -1, ss | worst transition at ss (ns) | area (um2) | fight, tt |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for cell in ("tpti", "tnti"):
        if not any(e["design"].cell == cell for e in results.values()):
            continue
        for title, entry in zip(("first", "second"), choices(sleep_ranked(results, cell))):
            if entry is None:
                continue
            entry = detail.get(entry["design"].label, entry)
            ss = entry["corners"]["ss"]
            lines.append(
                f"| {cell} | {title} | {entry['design'].label} | {worst(entry):.3f} | {skew_margin(entry):.3f} "
                f"| {_current(ss['leak'])} | {_transition(ss['drive'])} | {area(entry['design']):.2f} "
                f"| {_current(entry['corners']['tt']['fight'])} |"
            )
    return "\n".join(lines)


def sleep_report(results, detail, meta):
    if not results:
        raise ValueError("no sweep results to report")
    runs_total = sum(phase["runs"] for phase in meta["phases"])
    seconds_total = sum(phase["seconds"] for phase in meta["phases"])
    lines = ["# Sizing of the sleep-gated tpti_1 and tnti_1", ""]
    lines += [
        "Each decoder is a skewed inverter with a long always-on device from Y to one rail. "
        "In tpti a pfet_01v8_hvt pulls Y to VPWR with its gate on SLEEP, and in tnti an nfet_01v8 pulls Y to VGND "
        "with its gate on SLEEP_B. Awake (SLEEP = 0 V, SLEEP_B = VPWR) the cell is the reference circuit of the "
        "full-adder paper. Asleep the always-on device is off and the skewed inverter alone must hold Y at the rails.",
        "",
        "| cell | pull-up | pull-down | always-on device |",
        "|---|---|---|---|",
        "| tpti | pfet_01v8_lvt, gate A | nfet_01v8, gate A | pfet_01v8_hvt, Y to VPWR, gate SLEEP |",
        "| tnti | pfet_01v8_hvt, gate A | nfet_01v8, gate A | nfet_01v8, Y to VGND, gate SLEEP_B |",
        "",
        "All figures are at schematic level with the kit's combined models. They come from "
        f"`python3 -m tritbank.sizing --sleep`, which made {runs_total} ngspice runs in {seconds_total:.0f} s "
        f"with {meta['workers']} workers, one thread each.",
        "",
        "## Recommendations",
        "",
        summary_table(results, detail),
        "",
        "A design is named by its devices, each with its flavour (n for nfet_01v8, p_hvt for pfet_01v8_hvt, p_lvt "
        "for pfet_01v8_lvt), W/L in um and, when there is more than one, its fingers as m. The sections per cell "
        "give every figure at every point.",
        "",
        "## Method",
        "",
        "| point | models | VPWR | temperature | use |",
        "|---|---|---|---|---|",
    ]
    for name, point in POINTS.items():
        use = "signed off" if name in SIGNED_OFF else "reported"
        if name == DRIVE_POINT:
            use += ", drive rule"
        lines.append(f"| {name} | {point.section} | {point.vdd:.2f} V | {point.temp:g} C | {use} |")
    lines += [
        "",
        "We take these figures for every design:",
        "",
        f"- Noise margins awake from a DC sweep of A in {STEP * 1000:g} mV steps, with VIL and VIH at the unity-gain "
        f"points, each at least {MARGIN_FRACTION:g} VPWR, together with the awake outputs at the nominal inputs "
        f"within {MARGIN_FRACTION:g} VPWR of their rail.",
        f"- Outputs asleep with A at each rail, within {MARGIN_FRACTION:g} VPWR of the rail.",
        "- VPWR current at the rails, awake and asleep, from an operating point with gmin 1e-15 S, abstol 1e-15 A "
        "and reltol 1e-6. The sleep leakage is the current asleep with A at -1, where every input is parked. "
        "The fight current is the current awake at the rail where the always-on device fights "
        "(A = +1 in tpti, A = -1 in tnti).",
        f"- Rise and fall transition of Y (20 to 80 % of VPWR) at {LOAD * 1e15:g} fF with a "
        f"{INPUT_SLEW * 1e9:g} ns input slew, rail to rail, awake and asleep on one input edge. The drive rule asks "
        f"that the worse of awake and asleep be at most {MAX_TRANSITION * 1e9:g} ns for both edges at {DRIVE_POINT}. "
        f"An edge that does not complete within {EDGE_WINDOW * 1e9:g} ns counts as a miss.",
        "",
        "The area is estimated from the device sizes in the way tpti_1 and tnti_1 are drawn. Each device is a "
        "diffusion strip in its row, its fingers sharing contacts, with 0.265 um for a contact at a strip end, "
        "0.28 um between two fingers and 0.27 um between strips. A long gate is drawn along the row, so its L "
        "adds to the row length. Rows start 0.145 um from the cell side, or 0.93 um in a cell with an lvt "
        "pull-up, whose window and nwell step need the room, and the lvt window keeps 0.94 um past its last gate. "
        "The longer row plus half a diffusion space, rounded up to the 0.46 um site, times the 2.72 um row "
        "height, is the area. The estimate gives the drawn 7.82 um of tpti_1 and 6.90 um of tnti_1. "
        "It does not share a contact between two devices of one row, and it assumes that the SLEEP contact "
        "fits beside its long gate.",
        "",
        "A design is ranked when it meets the margins and awake levels at tt and ss, the asleep levels at tt and ss "
        "and the drive rule. Ranked designs are ordered by the sleep leakage at A = -1 (the greater of tt and ss, "
        "to two significant figures), then by area, then by the fight current (the greater of tt and ss, to two "
        "significant figures). Remaining ties go to the larger least margin at tt and ss, and then to the label in "
        "alphabetical order. A faster edge earns nothing once the drive rule is met. The skew points are swept for "
        "the ranked designs only. When the first design misses a margin at a skew point, the best ranked design "
        "that meets every skew margin is given as the second choice, or when there is none, the ranked design "
        "with the greatest least margin at the skew points, as a share of VPWR.",
        "",
        "### Sweep",
        "",
        "| cell | device | W (um) x fingers | L (um) |",
        "|---|---|---|---|",
    ]
    grids = {
        "tpti": [("MP1 pfet_01v8_lvt", TPTI_PULL_UPS), ("MN1 nfet_01v8", TPTI_PULL_DOWNS),
                 ("MP2 pfet_01v8_hvt", [(w, l, 1) for w, l in TPTI_HOLDERS])],
        "tnti": [("MP1 pfet_01v8_hvt", TNTI_PULL_UPS), ("MN1 nfet_01v8", TNTI_PULL_DOWNS),
                 ("MN2 nfet_01v8", [(w, l, 1) for w, l in TNTI_HOLDERS])],
    }
    for cell, devices_swept in grids.items():
        for name, grid in devices_swept:
            widths = sorted({(w, m) for w, _, m in grid})
            lengths = sorted({l for _, l, _ in grid})
            width_text = ", ".join(f"{w:g}" + (f" x {m}" if m > 1 else "") for w, m in widths)
            paired = len(grid) != len(widths) * len(lengths)
            length_text = ", ".join(f"{l:g}" for l in lengths) + (" (not every pair)" if paired else "")
            lines.append(f"| {cell} | {name} | {width_text} | {length_text} |")
    lines += [
        "",
        "Every combination of the three devices is a design. Decks hold "
        f"{SLEEP_CHUNK} designs side by side on one input source. Each run reads the model library afresh, which "
        "takes about 7 s, so larger decks are cheaper. The run count is fixed by the design counts: "
        f"{len(OP_CORNERS)} for the size check (more only when a size fails), {len(SWEEP_JOBS)} per deck of the "
        f"sweep, {len(SKEW_JOBS)} per deck of ranked designs, and {len(DETAIL_JOBS)} for the picks and the plan's "
        "starting points.",
        "",
        "| phase | designs | jobs | ngspice runs | time (s) |",
        "|---|---|---|---|---|",
    ]
    for phase in meta["phases"]:
        lines.append(f"| {phase['name']} | {phase['designs']} | {phase['jobs']} | {phase['runs']} | {phase['seconds']:.0f} |")
    lines += [f"| total | | | {runs_total} | {seconds_total:.0f} |", ""]

    for cell in ("tpti", "tnti"):
        if not any(e["design"].cell == cell for e in results.values()):
            continue
        order = sleep_ranked(results, cell)
        first, second = choices(order)
        lines += [f"## {cell}", "", counts_table(results, cell, meta.get("rejected_designs", {})), ""]
        if first is None:
            lines += ["No design meets the limits, so there is no recommendation.", ""]
        else:
            weakness = skew_weakness(first)
            text = "The first-ranked design."
            if weakness:
                text += f" At the skew points it misses: {'; '.join(weakness)}."
            else:
                text += " It meets the margins at every skew point too."
            lines += design_section("Recommendation", detail.get(first["design"].label, first), text)
            if second is not None:
                rank = order.index(second) + 1
                if skew_weakness(second):
                    text = (
                        f"Rank {rank}. No ranked design meets the margins at every skew point, and this one has the "
                        f"greatest least skew margin, {skew_margin(second):.3f} VPWR against "
                        f"{skew_margin(first):.3f} VPWR for the first. It misses: {'; '.join(skew_weakness(second))}."
                    )
                else:
                    text = f"Rank {rank}, the best ranked design that meets the margins at every skew point."
                lines += design_section("Second choice", detail.get(second["design"].label, second), text)
            elif weakness:
                lines += ["No other ranked design has a greater least margin at the skew points.", ""]
            lines += ["### Ranking", "", rank_table(order), ""]
        starts = [detail[d.label] for d in plan_starts() if d.cell == cell and d.label in detail]
        for entry in starts:
            lines += ["### Plan starting point: " + entry["design"].label, ""]
            if not fits_rows(entry["design"]):
                lines += ["Its fingers are wider than the rows hold, so it is run for comparison only.", ""]
            lines += [level_table(entry), "", current_table(entry), ""]

    lines += ["## Sizes rejected by the five-corner operating point", ""]
    lines += [f"- {line}" for line in meta["rejected"]] or ["- none"]
    lines.append("")
    return "\n".join(lines)


def phase_timer(runs, phases):
    """Runs one phase of a study and records its designs, jobs, ngspice runs and time."""

    def phase(name, count, jobs, work):
        before, started = runs.count, time.monotonic()
        found = work()
        phases.append(
            dict(name=name, designs=count, jobs=jobs, runs=runs.count - before, seconds=time.monotonic() - started)
        )
        return found

    return phase


def unique_sizes(designs):
    sizes = []
    for size in (s for d in designs for s in d.sizes):
        if size not in sizes:
            sizes.append(size)
    return sizes


def sleep_main(cells, workers):
    library = model_library()
    SLEEP_OUTPUT.mkdir(parents=True, exist_ok=True)
    designs = sleep_designs(cells)
    extra = [d for d in plan_starts() if d.cell in cells]
    runs = Runs(SLEEP_OUTPUT, workers)
    phases = []
    phase = phase_timer(runs, phases)

    sizes = unique_sizes(designs + extra)
    outcomes = phase("size check", len(sizes), len(OP_CORNERS), lambda: check_sleep_sizes(sizes, runs, library))
    rejected = {o.size for o in outcomes if not o.ok}
    usable = [d for d in designs if not rejected.intersection(d.sizes)]
    dropped = {cell: sum(d.cell == cell for d in designs) - sum(d.cell == cell for d in usable) for cell in cells}

    results = phase("tt and ss", len(usable), len(SWEEP_JOBS), lambda: sleep_study(usable, SWEEP_JOBS, runs, library, "sweep"))
    ranked_designs = [e["design"] for e in results.values() if eligible(e)]
    merge(results, phase("skew points", len(ranked_designs), len(SKEW_JOBS),
                         lambda: sleep_study(ranked_designs, SKEW_JOBS, runs, library, "skew")))

    picked = []
    for cell in cells:
        picked += [e["design"] for e in choices(sleep_ranked(results, cell)) if e is not None]
    picked += [d for d in extra if not rejected.intersection(d.sizes) and d.label not in {p.label for p in picked}]
    detail = phase("picks at every point", len(picked), len(DETAIL_JOBS),
                   lambda: sleep_study(picked, DETAIL_JOBS, runs, library, "detail"))

    meta = {"workers": workers, "phases": phases, "rejected": failures(outcomes), "rejected_designs": dropped}
    (SLEEP_OUTPUT / "results.json").write_text(json.dumps(dump(results), indent=1))
    (SLEEP_OUTPUT / "detail.json").write_text(json.dumps(dump(detail), indent=1))
    (SLEEP_OUTPUT / "meta.json").write_text(json.dumps(meta, indent=1))
    return sleep_report(results, detail, meta)


def sleep_report_only():
    results = load(SLEEP_OUTPUT / "results.json")
    detail = load(SLEEP_OUTPUT / "detail.json")
    meta = json.loads((SLEEP_OUTPUT / "meta.json").read_text())
    return sleep_report(results, detail, meta)


# HVT PULL-UP STUDY
HVT_OUTPUT = BUILD / "sizing_hvt"
COMMITTED_TPTI = ((0.42, 0.35, 2), (0.42, 3.0, 1), (0.42, 5.0))
# Spec rows of VPWR current in A, each with the rail state that gives it.
TPTI_BUDGETS = {
    "tpti_sleep_low": ("i_s0", {"tt": 0.075e-12, "ss": 3.7e-12}),
    "tpti_leakage_low": ("i_w0", {"tt": 0.074e-12, "ss": 3.7e-12}),
    "tpti_sleep_high": ("i_s1", {"tt": 9400e-12, "ss": 15000e-12}),
}
# Listed misses of tpti_1 that a new design may worsen by a tenth at most.
# The mid-bin figure is what VIL leaves above the mid bin, in V; the skew
# figures are margins as a share of VPWR.
LISTED_MISSES = [
    ("own:mid_bin_rule", "tt", "mid_bin"),
    ("own:mid_bin_rule", "ss", "mid_bin"),
    ("skew:spec:tpti_margin_low", "sf_1v60", "nm_low"),
    ("skew:spec:tpti_margin_low", "sf_1v80", "nm_low"),
    ("skew:spec:tpti_margin_high", "fs_1v60", "nm_high"),
]


def committed_tpti():
    return sleep_design("tpti", *COMMITTED_TPTI)


def budget_misses(entry):
    misses = []
    for name in SIGNED_OFF:
        figures = entry["corners"][name]
        for row, (key, limits) in TPTI_BUDGETS.items():
            if not figures[key] <= limits[name]:
                misses.append(f"{row} at {name}: {_current(figures[key])} over {_current(limits[name])}")
    return misses


def margins_held(entry):
    for name in SIGNED_OFF:
        figures = entry["corners"][name]
        if "nm_low" not in figures:
            return False
        if not min(figures["nm_low"], figures["nm_high"]) >= MARGIN_FRACTION * POINTS[name].vdd:
            return False
    return True


def awake_levels_held(entry):
    for name in SIGNED_OFF:
        limit = MARGIN_FRACTION * POINTS[name].vdd
        high, low = outputs(entry, name)
        if not (high >= POINTS[name].vdd - limit and low <= limit):
            return False
    return True


def hvt_checks(entry):
    return {
        "margins": margins_held(entry),
        "awake levels": awake_levels_held(entry),
        "asleep levels": asleep_met(entry),
        "drive": drive_met(entry),
        "budgets": not budget_misses(entry),
        "width": cell_width(entry["design"]) <= MAX_CELL_WIDTH,
    }


def met_but(entry, skipped=()):
    return all(ok for name, ok in hvt_checks(entry).items() if name not in skipped)


def hvt_ranked(results):
    return sorted([e for e in results.values() if met_but(e)], key=sleep_key)


def margin_leader(entries):
    """Greatest least margin at tt and ss among designs that meet every limit but the margins."""
    found = [e for e in entries if met_but(e, ("margins",))]
    found.sort(key=lambda e: (-least_share(e, SIGNED_OFF), e["design"].label))
    return found[0] if found else None


def drive_leader(entries):
    """Fastest worst transition at ss among designs that meet every limit but the drive rule."""
    found = [e for e in entries if met_but(e, ("drive",))]
    found.sort(key=lambda e: (e["corners"][DRIVE_POINT]["drive"], e["design"].label))
    return found[0] if found else None


def frontier(entries):
    """Designs that no other beats on both the least margin at tt and ss and the drive at ss.

    Only the margins, the awake levels and the drive are let go here. Of two
    designs with the same two figures the first label stands. A design whose
    edge does not complete still stands when it has the greatest margin.
    """
    pool = [e for e in entries if met_but(e, ("margins", "awake levels", "drive"))]
    pool.sort(key=lambda e: (-least_share(e, SIGNED_OFF), e["corners"][DRIVE_POINT]["drive"], e["design"].label))
    front, fastest = [], math.inf
    for entry in pool:
        drive = entry["corners"][DRIVE_POINT]["drive"]
        if not front or drive < fastest:
            front.append(entry)
            fastest = drive
    return front


def listed_figures(entry):
    values = []
    for _, name, key in LISTED_MISSES:
        figures, vdd = entry["corners"][name], POINTS[name].vdd
        if "nm_low" not in figures:
            values.append(-math.inf)
        elif key == "mid_bin":
            values.append(figures["nm_low"] - MARGIN_FRACTION * vdd)
        else:
            values.append(figures[key] / vdd)
    return values


def worsened(entry, reference):
    """Listed misses that the design leaves worse than the reference by more than a tenth."""
    found = []
    for (item, name, _), value, base in zip(LISTED_MISSES, listed_figures(entry), listed_figures(reference)):
        if not value >= base - abs(base) / 10:
            found.append(f"{item} at {name}")
    return found


def gate_area(design, pin="A"):
    return sum(part.w * part.l * part.mult for part in design.parts if part.gate == pin)


# HVT REPORT
def check_counts(results, meta):
    entries = list(results.values())
    steps = [
        ("in the grid", meta["grid"]),
        (f"dropped as wider than {MAX_CELL_WIDTH:g} um", meta["wide"]),
        ("dropped for a size the five-corner operating point rejects", meta["rejected_designs"]),
        ("run at tt and ss", len(entries)),
    ]
    names = {
        "margins": "meeting both margins at tt and ss",
        "awake levels": "meeting the awake levels at tt and ss",
        "asleep levels": "meeting the asleep levels at tt and ss",
        "drive": "meeting the drive rule at ss",
        "budgets": "meeting the three leakage budgets at tt and ss",
    }
    steps += [(text, sum(hvt_checks(e)[name] for e in entries)) for name, text in names.items()]
    steps += [
        ("meeting both margins and the drive rule", sum(met_but(e, ("awake levels", "asleep levels", "budgets"))
                                                         for e in entries)),
        ("meeting every limit", sum(met_but(e) for e in entries)),
    ]
    lines = ["| designs | count |", "|---|---|"]
    lines += [f"| {text} | {count} |" for text, count in steps]
    return "\n".join(lines)


def front_table(front, detail):
    lines = [
        "| design | least margin, tt and ss (VPWR) | NM low tt / ss (V) | NM high tt / ss (V) "
        "| worst transition at ss (ns) | width (um) | gate area on A (um2) | fight tt / ss |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry in front:
        entry = detail.get(entry["design"].label, entry)
        tt, ss = entry["corners"]["tt"], entry["corners"]["ss"]
        lines.append(
            f"| {entry['design'].label} | {least_share(entry, SIGNED_OFF):.3f} "
            f"| {_volts(tt, 'nm_low')} / {_volts(ss, 'nm_low')} | {_volts(tt, 'nm_high')} / {_volts(ss, 'nm_high')} "
            f"| {_transition(ss['drive'])} | {cell_width(entry['design']):.2f} | {gate_area(entry['design']):.2f} "
            f"| {_current(tt['fight'])} / {_current(ss['fight'])} |"
        )
    return "\n".join(lines)


def listed_table(entries, reference):
    lines = [
        "| design | mid-bin room tt / ss (V) | NM low sf_1v60 / sf_1v80 (VPWR) | NM high fs_1v60 (VPWR) "
        "| worse than tpti_1 by more than a tenth |",
        "|---|---|---|---|---|",
    ]
    for entry in entries:
        values = [f"{value:.3f}" if math.isfinite(value) else "no transfer" for value in listed_figures(entry)]
        verdict = "; ".join(worsened(entry, reference)) or "none"
        lines.append(
            f"| {entry['design'].label} | {values[0]} / {values[1]} | {values[2]} / {values[3]} | {values[4]} "
            f"| {verdict} |"
        )
    return "\n".join(lines)


def hvt_report(results, detail, meta):
    if not results:
        raise ValueError("no sweep results to report")
    reference = detail[committed_tpti().label]
    runs_total = sum(phase["runs"] for phase in meta["phases"])
    seconds_total = sum(phase["seconds"] for phase in meta["phases"])
    entries = list(results.values())
    lines = [
        "# tpti_1 with a pfet_01v8_hvt pull-up",
        "",
        "The brief asks for pfet_01v8_hvt pull-ups in the central cells, and tpti_1 has a pfet_01v8_lvt pull-up "
        "(2 x 0.42/0.35) because its switch point must sit between VMID and VPWR. We swept hvt pull-ups of many "
        "1.0 um fingers against long pull-downs, with the always-on pfet_01v8_hvt of the lvt study, to see whether "
        "any such design meets the tpti rows. All figures are at schematic level. They come from "
        f"`python3 -m tritbank.sizing --sleep --pull-up hvt`, which made {runs_total} ngspice runs in "
        f"{seconds_total:.0f} s with {meta['workers']} workers, one thread each. The committed tpti_1 "
        f"({reference['design'].label}) was run beside the picks as the reference.",
        "",
        "| limit | taken as |",
        "|---|---|",
        f"| margins | VIL - VMID and VPWR - VIH at the unity-gain points, awake, at least {MARGIN_FRACTION:g} VPWR at "
        "tt and ss |",
        f"| awake levels | Y at A = VMID and at A = +1 within {MARGIN_FRACTION:g} VPWR of its rail at tt and ss |",
        f"| asleep levels | Y at A = -1 and at A = +1 within {MARGIN_FRACTION:g} VPWR of its rail at tt and ss |",
        f"| drive | rise and fall, awake and asleep, at most {MAX_TRANSITION * 1e9:g} ns at {LOAD * 1e15:g} fF and "
        f"{INPUT_SLEW * 1e9:g} ns input slew at {DRIVE_POINT} |",
    ]
    for row, (key, limits) in TPTI_BUDGETS.items():
        lines.append(f"| {row} | {key} at most {_current(limits['tt'])} at tt and {_current(limits['ss'])} at ss |")
    lines += [
        f"| width | estimated cell width at most {MAX_CELL_WIDTH:g} um |",
        "",
        "The fight current (awake, A = +1) is reported and not judged, since its window would be restated for "
        f"a new design. An edge that does not complete within {EDGE_WINDOW * 1e9:g} ns is a miss, and a fall that "
        "does not complete leaves the rise after it without an edge too. Ranking follows the lvt study.",
        "",
        "## Sweep",
        "",
        "| device | W (um) x fingers | L (um) |",
        "|---|---|---|",
    ]
    for name, grid in (("MP1 pfet_01v8_hvt", TPTI_HVT_PULL_UPS), ("MN1 nfet_01v8", TPTI_HVT_PULL_DOWNS),
                       ("MP2 pfet_01v8_hvt", [(w, l, 1) for w, l in TPTI_HOLDERS])):
        widths = ", ".join(f"{w:g}" + (f" x {m}" if m > 1 else "") for w, m in sorted({(w, m) for w, _, m in grid}))
        lines.append(f"| {name} | {widths} | {', '.join(f'{l:g}' for l in sorted({l for _, l, _ in grid}))} |")
    lines += [
        "",
        "| phase | designs | jobs | ngspice runs | time (s) |",
        "|---|---|---|---|---|",
    ]
    for phase in meta["phases"]:
        lines.append(f"| {phase['name']} | {phase['designs']} | {phase['jobs']} | {phase['runs']} | {phase['seconds']:.0f} |")
    lines += [f"| total | | | {runs_total} | {seconds_total:.0f} |", "", check_counts(results, meta), ""]

    order = hvt_ranked(results)
    lines += ["## Designs meeting every limit", ""]
    if order:
        lines += [rank_table(order), ""]
        first, second = choices(order)
        lines += design_section("Recommendation", detail.get(first["design"].label, first), "The first-ranked design.")
        if second is not None:
            lines += design_section("Second choice", detail.get(second["design"].label, second),
                                    "The best ranked design by its margins at the skew points.")
    else:
        lines += ["No hvt design meets every limit at tt and ss.", ""]

    leaders = [
        ("Best margins within the drive rule", margin_leader(entries),
         "The greatest least margin at tt and ss among designs that meet every limit but the margins."),
        ("Best drive with both margins", drive_leader(entries),
         "The fastest worst transition at ss among designs that meet every limit but the drive rule."),
    ]
    for title, entry, text in leaders:
        if entry is None:
            lines += [f"### {title}", "", "No design qualifies.", ""]
            continue
        entry = detail.get(entry["design"].label, entry)
        misses = point_misses(entry["corners"]["tt"]) + [f"ss {m}" for m in point_misses(entry["corners"]["ss"])]
        misses = "; ".join(misses)
        lines += design_section(title, entry, text + (f" It misses: {misses}." if misses else ""))

    front = frontier(entries)
    lines += [
        "## Margin against drive",
        "",
        "Designs that meet the asleep levels, the budgets and the width, and that no other such design beats on "
        "both the least margin at tt and ss and the worst transition at ss.",
        "",
        front_table(front, detail),
        "",
        "## Listed misses",
        "",
        "The committed tpti_1 at the same benches first. The mid-bin room is VIL - VMID - 0.1 VPWR.",
        "",
    ]
    others = [label for label in meta["listed"] if label in detail and label != reference["design"].label]
    listed = [reference] + [detail[label] for label in others]
    lines += [listed_table(listed, reference), ""]
    lines += design_section("Committed tpti_1", reference, "The reference, with its lvt pull-up.")
    lines += ["## Sizes rejected by the five-corner operating point", ""]
    lines += [f"- {line}" for line in meta["rejected"]] or ["- none"]
    lines.append("")
    return "\n".join(lines)


def hvt_main(workers, folder=HVT_OUTPUT):
    library = model_library()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    grid = tpti_hvt_grid()
    designs = tpti_hvt_designs()
    reference = committed_tpti()
    runs = Runs(folder, workers)
    phases = []
    phase = phase_timer(runs, phases)

    sizes = unique_sizes(designs + [reference])
    outcomes = phase("size check", len(sizes), len(OP_CORNERS), lambda: check_sleep_sizes(sizes, runs, library))
    rejected = {o.size for o in outcomes if not o.ok}
    if rejected.intersection(reference.sizes):
        raise RuntimeError("the five-corner operating point rejects a size of the committed tpti_1")
    usable = [d for d in designs if not rejected.intersection(d.sizes)]

    results = phase("tt and ss", len(usable), len(SWEEP_JOBS),
                    lambda: sleep_study(usable, SWEEP_JOBS, runs, library, "sweep"))
    passed = [e["design"] for e in results.values() if met_but(e)]
    if passed:
        merge(results, phase("skew points", len(passed), len(SKEW_JOBS),
                             lambda: sleep_study(passed, SKEW_JOBS, runs, library, "skew")))

    entries = list(results.values())
    picked = [e for e in choices(hvt_ranked(results)) if e is not None]
    picked += [e for e in (margin_leader(entries), drive_leader(entries)) if e is not None]
    picked += frontier(entries)
    listed = []
    for entry in picked:
        if entry["design"].label not in listed:
            listed.append(entry["design"].label)
    chosen = [results[label]["design"] for label in listed] + [reference]
    detail = phase("picks at every point", len(chosen), len(DETAIL_JOBS),
                   lambda: sleep_study(chosen, DETAIL_JOBS, runs, library, "detail"))

    meta = {
        "workers": workers, "phases": phases, "rejected": failures(outcomes), "grid": len(grid),
        "wide": len(grid) - len(designs), "rejected_designs": len(designs) - len(usable), "listed": listed,
    }
    (folder / "results.json").write_text(json.dumps(dump(results), indent=1))
    (folder / "detail.json").write_text(json.dumps(dump(detail), indent=1))
    (folder / "meta.json").write_text(json.dumps(meta, indent=1))
    return hvt_report(results, detail, meta)


def hvt_report_only(folder=HVT_OUTPUT):
    folder = Path(folder)
    meta = json.loads((folder / "meta.json").read_text())
    return hvt_report(load(folder / "results.json"), load(folder / "detail.json"), meta)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", choices=["tpti", "tnti"], action="append")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--sleep", action="store_true", help="study the sleep-gated designs")
    parser.add_argument("--report-only", action="store_true", help="rewrite the report from the saved results")
    parser.add_argument("--pull-up", choices=["lvt", "hvt"], default="lvt",
                        help="flavour of the tpti pull-up in the sleep-gated study")
    args = parser.parse_args()
    cells = args.cell or (["tpti"] if args.pull_up == "hvt" else ["tpti", "tnti"])

    if args.pull_up == "hvt":
        if not args.sleep or "tnti" in cells:
            parser.error("--pull-up hvt is a study of the sleep-gated tpti: give --sleep, and no tnti")
        text = hvt_report_only() if args.report_only else hvt_main(args.workers)
        (HVT_OUTPUT / "report.md").write_text(text)
        print(text)
        return

    if args.sleep:
        text = sleep_report_only() if args.report_only else sleep_main(cells, args.workers)
        REPORT.write_text(text)
        print(text)
        return

    # The study of the plan's always-on devices keeps its own report beside
    # the sleep-gated one.
    holders = OUTPUT / "holders.md"
    if args.report_only:
        rejected = json.loads((OUTPUT / "rejected.json").read_text())
        text = report(load(OUTPUT / "results.json"), rejected, STUDY_CORNERS)
        holders.write_text(text)
        print(text)
        return

    designs = []
    if "tpti" in cells:
        designs += tpti_designs()
    if "tnti" in cells:
        designs += tnti_designs()

    results, outcomes = study(designs, workers=args.workers)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    rejected = failures(outcomes)
    (OUTPUT / "results.json").write_text(json.dumps(dump(results), indent=1))
    (OUTPUT / "rejected.json").write_text(json.dumps(rejected, indent=1))
    text = report(results, rejected, STUDY_CORNERS)
    holders.write_text(text)
    print(text)


if __name__ == "__main__":
    main()
