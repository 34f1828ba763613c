"""Schematic-level sizing study of tdrv_1, the driver from a stored bit pair back to a trit."""

import argparse
import itertools
import json
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from tritbank.rules import MODELS, Size
from tritbank.sizes import BUILD, PREFIX, check_sizes, failures, model_library, prepare_folder
from tritbank.sizing import Part, area, read_raw

CORNERS = {"tt": (1.80, 25.0), "ss": (1.60, 100.0)}
HVT = "pfet_01v8_hvt"
DRIVE_CORNER = "ss"  # entry and drive limits hold here
PAIRS = {"minus": (1, 1), "zero": (1, 0), "plus": (0, 0), "illegal": (0, 1)}  # trit: (P, N)
LEGAL = ("minus", "zero", "plus")
TARGETS = {"minus": 0.0, "zero": 0.5, "plus": 1.0, "illegal": 0.5}  # share of VDD

# LIMITS
LEVEL_LIMIT = 0.1  # of VDD, DC level of every pair and the mid level under SWING_LOAD
Q_LOAD = 50e-15  # proposed maximum load on Q
SWING_LOAD = 5e-15
LOAD = 7.07e-15
ENTRY_LIMIT = 2.5e-9  # into VMID +- LEVEL_LIMIT VDD from either rail, at Q_LOAD
MAX_TRANSITION = 1.5e-9  # rail to rail, at Q_LOAD and so at LOAD too

# EDGES
INPUT_SLEW = 0.1225e-9  # 20 to 80 %
EDGE_AT = 1e-9
SETTLE = 10e-9  # the mid level under SWING_LOAD is read this long after the edge
STOP = 30e-9
STEP = 10e-12
CHUNK = 24  # designs in one deck
OUTPUT = BUILD / "tdrv_sizing"
LEAKAGE_OPTIONS = ".option gmin=1e-15 abstol=1e-15 reltol=1e-6"

# CANDIDATES
# An hvt pfet finger may fill the row. A pfet_01v8 finger sits in an hvtp window that stops hvtp.1 under the top
# edge and keeps hvtp.4 from the gate, which leaves it 0.65 um.
PFET_W = {HVT: 1.0, "pfet_01v8": 0.65}
NFET_W = 0.65  # widest nfet finger in the row
UP_CHOICES = [(HVT, fingers) for fingers in (2, 3, 4)] + [("pfet_01v8", fingers) for fingers in (3, 4, 5)]
MID_FINGERS = (2, 3)
DOWN_FINGERS = (1, 2)
OUTER_PFETS = (0.42, 1.0)
OUTER_NFETS = (0.42,)
INVERTER_LENGTHS = (0.15, 1.0)
GUARD = 1.0  # L of both pfets of the path that holds the illegal pair at VMID


@dataclass(frozen=True)
class Design:
    path_model: str  # MP2, the pull-up next to Y, which the mid path shares
    up_fingers: int  # MP2, each as wide as its model allows
    mid_fingers: int  # MP3, hvt fingers of 1.0 um
    down_fingers: int  # MN2 and MN3, each of NFET_W
    outer_pfet: float  # W of MP1
    outer_nfet: float  # W of MN1
    inverter_l: float  # both devices of both inverters, W = 0.42

    @property
    def label(self):
        return (f"MP2 {self.path_model} {self.up_fingers} x {PFET_W[self.path_model]:g}, "
                f"MP3 {self.mid_fingers} x {PFET_W[HVT]:g}, "
                f"MN2 and MN3 {self.down_fingers} x {NFET_W:g}, "
                f"MP1 {self.outer_pfet:g}, MN1 {self.outer_nfet:g}, inverters L {self.inverter_l:g}")

    @property
    def parts(self):
        hvt, nfet = HVT, "nfet_01v8"
        return (
            Part("MP1", hvt, self.outer_pfet, 0.15, "up", "P", "VPWR"),
            Part("MP2", self.path_model, PFET_W[self.path_model], 0.15, "Y", "N", "up", mult=self.up_fingers),
            Part("MP3", hvt, PFET_W[hvt], 0.15, "up", "not_p", "VMID", mult=self.mid_fingers),
            Part("MN1", nfet, self.outer_nfet, 0.15, "down", "N", "VGND"),
            Part("MN2", nfet, NFET_W, 0.15, "Y", "P", "down", mult=self.down_fingers),
            Part("MN3", nfet, NFET_W, 0.15, "down", "not_n", "VMID", mult=self.down_fingers),
            Part("MP4", hvt, 0.42, self.inverter_l, "not_p", "P", "VPWR"),
            Part("MN4", nfet, 0.42, self.inverter_l, "not_p", "P", "VGND"),
            Part("MP5", hvt, 0.42, self.inverter_l, "not_n", "N", "VPWR"),
            Part("MN5", nfet, 0.42, self.inverter_l, "not_n", "N", "VGND"),
            Part("MP6", hvt, 0.42, GUARD, "Y", "not_n", "guard"),
            Part("MP7", hvt, 0.42, GUARD, "guard", "P", "VMID"),
        )

    @property
    def sizes(self):
        return sorted({Size(part.model, part.w, part.l) for part in self.parts}, key=lambda s: (s.model, s.w, s.l))


def designs():
    return [Design(*up, *rest) for up, rest in itertools.product(UP_CHOICES, itertools.product(
        MID_FINGERS, DOWN_FINGERS, OUTER_PFETS, OUTER_NFETS, INVERTER_LENGTHS))]


def schematic(design, name="tdrv_1"):
    """Device cards of the design as the cell's CDL writes them, in the order of its parts."""
    return [f"M{part.name} {part.drain} {part.gate} {part.source} {'VPB' if MODELS[part.model] == 'p' else 'VNB'} "
            f"{part.model} m={part.mult} w={part.w:g} l={part.l:g}" for part in design.parts]


# DECKS
def subckt(design, name):
    lines = [f".subckt {name} N P VGND VMID VNB VPB VPWR Y"]
    for part in design.parts:
        body = "VPB" if MODELS[part.model] == "p" else "VNB"
        lines.append(f"X{part.name} {part.drain} {part.gate} {part.source} {body} {PREFIX}{part.model} "
                     f"w={part.w:g} l={part.l:g} m={part.mult}")
    return lines + [".ends"]


# Transient instances of each design: (tag, P source, N source, load). Each input edge is at EDGE_AT.
RUNS = (
    ("from_plus", "rising", "low", Q_LOAD),  # (0, 0) to (1, 0)
    ("from_minus", "high", "falling", Q_LOAD),  # (1, 1) to (1, 0)
    ("swing_plus", "rising", "low", SWING_LOAD),
    ("swing_minus", "high", "falling", SWING_LOAD),
    ("rise", "falling", "falling", LOAD),  # (1, 1) to (0, 0)
    ("fall", "rising", "rising", LOAD),  # (0, 0) to (1, 1)
    ("rise_q", "falling", "falling", Q_LOAD),
    ("fall_q", "rising", "rising", Q_LOAD),
)


def ramp():
    return INPUT_SLEW / 0.6


def tran_deck(chunk, corner, library):
    vdd, temp = CORNERS[corner]
    edge = f"{EDGE_AT:g} {{a}} {EDGE_AT + ramp():.6g} {{b}}"
    lines = [f"* tdrv sizing, transient at {corner}", f".lib {library} {corner}", f".temp {temp:g}",
             f"Vdd vpwr 0 {vdd:g}", f"Vmid vmid 0 {vdd / 2:g}", f"Vhigh high 0 {vdd:g}", "Vlow low 0 0",
             f"Vrising rising 0 PWL(0 0 {edge.format(a=0, b=f'{vdd:g}')})",
             f"Vfalling falling 0 PWL(0 {vdd:g} {edge.format(a=f'{vdd:g}', b=0)})"]
    saved = []
    for k, design in enumerate(chunk):
        lines += subckt(design, f"d{k}")
        for tag, p, n, load in RUNS:
            lines += [f"X{tag}{k} {n} {p} 0 vmid 0 vpwr vpwr y_{tag}{k} d{k}", f"C{tag}{k} y_{tag}{k} 0 {load:g}"]
            saved.append(f"v(y_{tag}{k})")
    lines += [".save " + " ".join(saved), ".control", "set num_threads=1",
              f"tran {STEP:g} {STOP:g}", "write tran.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_deck(chunk, corner, library):
    vdd, temp = CORNERS[corner]
    lines = [f"* tdrv sizing, operating points at {corner}", f".lib {library} {corner}", f".temp {temp:g}",
             LEAKAGE_OPTIONS, f"Vhigh high 0 {vdd:g}", "Vlow low 0 0"]
    echoes = []
    for k, design in enumerate(chunk):
        lines += subckt(design, f"d{k}")
        for pair, (p, n) in PAIRS.items():
            tag = f"{pair}{k}"
            nets = {1: "high", 0: "low"}
            lines += [f"Vp_{tag} vp_{tag} 0 {vdd:g}", f"Vm_{tag} vm_{tag} 0 {vdd / 2:g}",
                      f"X{tag} {nets[n]} {nets[p]} 0 vm_{tag} 0 vp_{tag} vp_{tag} y_{tag} d{k}"]
            echoes.append(f'echo "OP {k} {pair} $&v(y_{tag}) $&i(vp_{tag}) $&i(vm_{tag})"')
    lines += [".control", "set num_threads=1", "op", *echoes, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_op(text, count):
    """{(index, pair): (Y in V, VPWR current into the cell, VMID current into the cell)}."""
    found = {}
    for match in re.finditer(r"^OP (\d+) (\w+) (\S+) (\S+) (\S+)\s*$", text, re.MULTILINE):
        try:
            y, vpwr, vmid = (float(value) for value in match.groups()[2:])
        except ValueError:
            raise ValueError(f"unreadable operating point: {match.group(0)!r}") from None
        found[int(match.group(1)), match.group(2)] = (y, -vpwr, -vmid)
    missing = [(k, pair) for k in range(count) for pair in PAIRS if (k, pair) not in found]
    if missing:
        raise ValueError(f"{len(missing)} operating points missing, first design {missing[0][0]} at {missing[0][1]}")
    return found


# MEASUREMENTS
def crossing(time, wave, level, after):
    """First time after `after` at which the wave crosses level, or None."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(wave)):
        raise ValueError("a waveform needs finite values on its time axis")
    above = wave >= level
    for k in np.flatnonzero((above[1:] != above[:-1]) & (time[1:] > after)):
        t = time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])
        if t >= after:
            return float(t)
    return None


def entry(time, wave, vdd, after):
    """Time from `after` until the wave enters VMID +- LEVEL_LIMIT VDD; None when it ends outside the band."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    low, high = vdd / 2 - LEVEL_LIMIT * vdd, vdd / 2 + LEVEL_LIMIT * vdd
    if not low <= wave[-1] <= high:
        return None
    start = wave[np.searchsorted(time, after)]
    edge = high if start > high else low if start < low else None
    if edge is None:
        return 0.0
    return None if (found := crossing(time, wave, edge, after)) is None else found - after


def edge_figures(time, wave, vdd, after, rising):
    """(50 % delay, 20 to 80 % transition) of a rail edge, None for either that is never reached."""
    marks = [crossing(time, wave, share * vdd, after) for share in (0.2, 0.5, 0.8)]
    if rising:
        low, mid, high = marks
    else:
        high, mid, low = marks
    delay = None if mid is None else mid - after
    transition = None if low is None or high is None else abs(high - low)
    return delay, transition


def measure_tran(vectors, count, vdd):
    time = vectors["time"]
    middle = EDGE_AT + ramp() / 2
    found = {}
    for k in range(count):
        wave = {tag: vectors[f"v(y_{tag}{k})"] for tag, *_ in RUNS}
        figures = {"entry_plus": entry(time, wave["from_plus"], vdd, middle),
                   "entry_minus": entry(time, wave["from_minus"], vdd, middle)}
        for tag in ("swing_plus", "swing_minus"):
            figures[f"{tag}_error"] = abs(float(np.interp(middle + SETTLE, time, wave[tag])) - vdd / 2) / vdd
        for tag, rising in (("rise", True), ("fall", False), ("rise_q", True), ("fall_q", False)):
            figures[f"{tag}_delay"], figures[f"{tag}_transition"] = edge_figures(time, wave[tag], vdd, middle, rising)
        found[k] = figures
    return found


# RUNS
def run_deck(text, folder, name):
    folder = prepare_folder(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    bad = [line.strip() for line in output.splitlines() if re.search(r"fatal|\berror\b", line, re.IGNORECASE)]
    if done.returncode or bad:
        raise RuntimeError(f"{folder / name}.sp: {'; '.join(bad[:3]) or f'exit status {done.returncode}'}")
    return output


def run_chunk(chunk, corner, library, folder):
    vdd = CORNERS[corner][0]
    points = parse_op(run_deck(op_deck(chunk, corner, library), folder, "op"), len(chunk))
    run_deck(tran_deck(chunk, corner, library), folder, "tran")
    vectors = read_raw(folder / "tran.raw")
    (folder / "tran.raw").unlink()
    figures = measure_tran(vectors, len(chunk), vdd)
    for k in range(len(chunk)):
        for pair in PAIRS:
            y, vpwr, vmid = points[k, pair]
            figures[k][f"{pair}_level"] = y / vdd
            figures[k][f"{pair}_vpwr"] = vpwr
            figures[k][f"{pair}_vmid"] = vmid
            figures[k][f"{pair}_power"] = vdd * vpwr + vdd / 2 * vmid
    return figures


def study(candidates, corners=tuple(CORNERS), workers=3):
    library = model_library()
    sizes = sorted({size for design in candidates for size in design.sizes}, key=lambda s: (s.model, s.w, s.l))
    outcomes = check_sizes(sizes, workers=workers, folder=OUTPUT / "sizes", library=library)
    rejected = {outcome.size for outcome in outcomes if not outcome.ok}
    usable = [design for design in candidates if not rejected.intersection(design.sizes)]
    chunks = [usable[start:start + CHUNK] for start in range(0, len(usable), CHUNK)]
    jobs = [(n, corner) for n in range(len(chunks)) for corner in corners]
    entries = {design.label: {"design": design, "corners": {}} for design in usable}
    with ThreadPoolExecutor(workers) as pool:
        futures = {job: pool.submit(run_chunk, chunks[job[0]], job[1], library, OUTPUT / f"{job[1]}_{job[0]:02d}")
                   for job in jobs}
        for (n, corner), future in futures.items():
            for k, figures in future.result().items():
                entries[chunks[n][k].label]["corners"][corner] = figures
    return list(entries.values()), failures(outcomes)


# SELECTION
def misses(figures, corner):
    """Limits a design misses at one corner, in words."""
    found = []
    for pair, target in TARGETS.items():
        if abs(figures[f"{pair}_level"] - target) > LEVEL_LIMIT:
            found.append(f"{pair} level {figures[f'{pair}_level']:.3f} VDD")
    for tag in ("swing_plus", "swing_minus"):
        if figures[f"{tag}_error"] > LEVEL_LIMIT:
            found.append(f"{tag} error {figures[f'{tag}_error']:.3f} VDD")
    for name in ("rise_transition", "fall_transition", "rise_q_transition", "fall_q_transition"):
        if figures[name] is None or figures[name] > MAX_TRANSITION:
            found.append(f"{name} {_ns(figures[name])}")
    if corner == DRIVE_CORNER:
        for name in ("entry_plus", "entry_minus"):
            if figures[name] is None or figures[name] > ENTRY_LIMIT:
                found.append(f"{name} {_ns(figures[name])}")
    return found


def leakage(entry, corner=DRIVE_CORNER):
    """Power of the worst stored legal pair."""
    return max(entry["corners"][corner][f"{pair}_power"] for pair in LEGAL)


def ranked(entries):
    """Designs that meet every limit at every corner: hvt pull-ups first, then the least worst leakage at the drive
    corner to two significant figures, then the least estimated area."""
    if not entries:
        raise ValueError("no designs to rank")
    passing = [entry for entry in entries if not any(misses(figures, corner) for corner, figures in entry["corners"].items())]
    return sorted(passing, key=lambda entry: (entry["design"].path_model != HVT, float(f"{leakage(entry):.2g}"),
                                              area(entry["design"])))


# REPORT
def _ns(value):
    return "never" if value is None else f"{value * 1e9:.3f} ns"


def _pa(value):
    return f"{value * 1e12:.3g}"


def figures_table(entry):
    lines = ["| figure | " + " | ".join(entry["corners"]) + " |", "|---|" + "---|" * len(entry["corners"])]
    rows = [(f"Y at {pair} (VDD)", lambda f, pair=pair: f"{f[f'{pair}_level']:.3f}") for pair in PAIRS]
    rows += [(f"mid error after {SETTLE * 1e9:g} ns at {SWING_LOAD * 1e15:g} fF from {side} (VDD)",
              lambda f, side=side: f"{f[f'swing_{side}_error']:.4f}") for side in ("plus", "minus")]
    rows += [(f"entry into the mid band from {side} at {Q_LOAD * 1e15:g} fF", lambda f, side=side: _ns(f[f"entry_{side}"]))
             for side in ("plus", "minus")]
    rows += [(f"{edge} delay at {load}", lambda f, key=f"{tag}_delay": _ns(f[key]))
             for tag, edge, load in (("rise", "rise", "7.07 fF"), ("fall", "fall", "7.07 fF"),
                                     ("rise_q", "rise", f"{Q_LOAD * 1e15:g} fF"), ("fall_q", "fall", f"{Q_LOAD * 1e15:g} fF"))]
    rows += [(f"{edge} transition at {load}", lambda f, key=f"{tag}_transition": _ns(f[key]))
             for tag, edge, load in (("rise", "rise", "7.07 fF"), ("fall", "fall", "7.07 fF"),
                                     ("rise_q", "rise", f"{Q_LOAD * 1e15:g} fF"), ("fall_q", "fall", f"{Q_LOAD * 1e15:g} fF"))]
    for pair in PAIRS:
        rows.append((f"VPWR current at {pair} (pA)", lambda f, pair=pair: _pa(f[f"{pair}_vpwr"])))
        rows.append((f"VMID current at {pair} (pA)", lambda f, pair=pair: _pa(f[f"{pair}_vmid"])))
    for name, cell in rows:
        lines.append(f"| {name} | " + " | ".join(cell(figures) for figures in entry["corners"].values()) + " |")
    return "\n".join(lines)


def report(entries, rejected, count=8):
    order = ranked(entries)
    corners = list(entries[0]["corners"])
    lines = ["<!-- Generated by python3 -m tritbank.tdrv_sizing; do not edit -->", "# Sizing study of tdrv_1", "",
             f"{len(entries)} designs at {', '.join(corners)}, schematic level, each run by "
             "`python3 -m tritbank.tdrv_sizing`. The limits are every DC level within "
             f"{LEVEL_LIMIT:g} VDD of its target, the mid level within {LEVEL_LIMIT:g} VDD of VMID {SETTLE * 1e9:g} ns "
             f"after the edge under {SWING_LOAD * 1e15:g} fF, every rail transition within {MAX_TRANSITION * 1e9:g} ns "
             f"at {Q_LOAD * 1e15:g} fF, and at {DRIVE_CORNER} entry into VMID +- {LEVEL_LIMIT:g} VDD within "
             f"{ENTRY_LIMIT * 1e9:g} ns from either rail at {Q_LOAD * 1e15:g} fF, the proposed maximum load on Q. "
             "Inputs move with a 0.1225 ns slew, P and N together for the rail edges. Designs that meet every limit "
             "are ranked with hvt pull-ups first, because a pull-up takes another flavour only where a threshold "
             f"needs it, then by the power of their worst stored legal pair at {DRIVE_CORNER} to two significant "
             "figures, then by estimated area.", "",
             f"{len(order)} designs meet every limit.", ""]
    if order:
        pick = order[0]
        lines += ["## First design", "", pick["design"].label, "",
                  f"Estimated area {area(pick['design']):.2f} um2.", "", figures_table(pick), ""]
        lines += ["## Ranking", "", f"| rank | design | worst legal leakage at {DRIVE_CORNER} (pW) | area (um2) | "
                  f"entry from plus / minus at {DRIVE_CORNER} |", "|---|---|---|---|---|"]
        for rank, entry in enumerate(order[:count], 1):
            ss = entry["corners"][DRIVE_CORNER]
            lines.append(f"| {rank} | {entry['design'].label} | {leakage(entry) * 1e12:.3g} | "
                         f"{area(entry['design']):.2f} | {_ns(ss['entry_plus'])} / {_ns(ss['entry_minus'])} |")
        lines.append("")
    failing = [entry for entry in entries if entry not in order]
    lines += ["## Designs that miss a limit", "", f"{len(failing)} designs; the first misses of each:", ""]
    for entry in failing[:count]:
        found = [f"{corner}: {miss}" for corner, figures in entry["corners"].items() for miss in misses(figures, corner)]
        lines.append(f"- {entry['design'].label}: {'; '.join(found[:3])}")
    lines += ["", "## Sizes rejected by the five-corner operating point", ""]
    lines += [f"- {line}" for line in rejected] or ["- none"]
    return "\n".join(lines) + "\n"


def dump(entries):
    return [{"design": asdict(entry["design"]), "corners": entry["corners"]} for entry in entries]


def load(path):
    return [{"design": Design(**plain["design"]), "corners": plain["corners"]} for plain in json.loads(Path(path).read_text())]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--report-only", action="store_true", help="rewrite the report from the saved results")
    parser.add_argument("--out", default="doc/tdrv_sizing.md")
    options = parser.parse_args(argv)
    results = OUTPUT / "results.json"
    if options.report_only:
        entries, rejected = load(results), json.loads((OUTPUT / "rejected.json").read_text())
    else:
        entries, rejected = study(designs(), workers=options.jobs)
        OUTPUT.mkdir(parents=True, exist_ok=True)
        results.write_text(json.dumps(dump(entries), indent=1))
        (OUTPUT / "rejected.json").write_text(json.dumps(rejected, indent=1))
    text = report(entries, rejected)
    Path(options.out).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
