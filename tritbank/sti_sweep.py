"""Schematic-level sizing sweep of tsti_1, the inverter with an always-on gate to VMID."""

import argparse
import csv
import itertools
import queue
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tritbank.sizes import BUILD, model_library

# name: (kit section, VDD, temperature), skew points named as in signoff/skew.toml
CORNERS = {"tt": ("tt", 1.8, 25), "ss": ("ss", 1.6, 100),
           "fast_nfet_slow_pfet_100C_1v60": ("sf", 1.6, 100), "fast_nfet_slow_pfet_025C_1v80": ("sf", 1.8, 25),
           "slow_nfet_fast_pfet_100C_1v60": ("fs", 1.6, 100), "slow_nfet_fast_pfet_025C_1v80": ("fs", 1.8, 25)}
SIGNED_OFF = ("tt", "ss")
INPUTS = {"low": 0.0, "mid": 0.5, "high": 1.0}  # input level as a share of VDD
RAIL_LIMIT = 0.1  # output within this share of VDD of its rail
MID_LIMIT = 0.1  # mid output within VMID +- this share of VDD
CHUNK = 240  # designs in one deck, which loads the model library in about 9 s
OUTPUT = BUILD / "sizing"

# CANDIDATES
PULL_UPS = ([("pfet_01v8", w, l) for w in (0.55, 0.65, 1.0) for l in (0.15, 0.2, 0.25, 0.35)]
            + [("pfet_01v8_lvt", w, l) for w in (0.42, 0.65) for l in (0.35, 0.5)])
PULL_DOWNS = [(w, l) for w in (0.42, 0.55, 0.65) for l in (0.15, 0.3, 0.4, 0.5, 0.6, 0.8)]
GATE_LENGTHS = (0.35, 0.7, 1.0, 1.5, 2.0)  # pfet_01v8_hvt at W = 0.42 fails at ss for L = 0.5 and 0.6

# HVT CANDIDATES
# The hvt pull-up is balanced against a long nfet, and the gate grows longer so that the weaker inverter still
# holds the rails against it.
HVT_PULL_UPS = [("pfet_01v8_hvt", w, l) for w in (0.42, 0.55, 0.65, 0.84, 1.0) for l in (0.15, 0.18, 0.25, 0.35)]
HVT_FINGERS = (1, 2, 3)
HVT_PULL_DOWNS = [(w, l) for w in (0.42, 0.55, 0.65, 0.84, 1.0) for l in (0.3, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0)]
HVT_GATE_LENGTHS = (1.0, 1.5, 2.0, 3.0, 4.0, 6.0)

# LIMITS
MAX_FINGER_W = 1.0
MAX_FINGERS = 3
MAX_PULL_DOWN_L = 3.0


@dataclass(frozen=True)
class Design:
    pull_up: tuple  # (model, W, L)
    pull_down: tuple  # nfet_01v8 (W, L)
    gate_l: float  # both devices of the gate, W = 0.42
    fingers: int = 1  # of the pull-up

    @property
    def label(self):
        model, wp, lp = self.pull_up
        wn, ln = self.pull_down
        count = f"{self.fingers} x " if self.fingers > 1 else ""
        return f"{count}{model} {wp:g}/{lp:g}, nfet_01v8 {wn:g}/{ln:g}, gate 0.42/{self.gate_l:g}"


def check(design):
    """The design itself, or ValueError when it lies outside the sizes the cell can take."""
    _, wp, _ = design.pull_up
    _, ln = design.pull_down
    if not 0 < wp <= MAX_FINGER_W:
        raise ValueError(f"{design.label}: pull-up finger of {wp:g} um, at most {MAX_FINGER_W:g}")
    if not (isinstance(design.fingers, int) and 1 <= design.fingers <= MAX_FINGERS):
        raise ValueError(f"{design.label}: {design.fingers!r} pull-up fingers, 1 to {MAX_FINGERS}")
    if not 0 < ln <= MAX_PULL_DOWN_L:
        raise ValueError(f"{design.label}: pull-down L of {ln:g} um, at most {MAX_PULL_DOWN_L:g}")
    return design


def designs():
    return [check(Design(up, down, gate)) for up, down, gate in itertools.product(PULL_UPS, PULL_DOWNS, GATE_LENGTHS)]


def hvt_designs():
    return [check(Design(up, down, gate, fingers)) for up, fingers, down, gate
            in itertools.product(HVT_PULL_UPS, HVT_FINGERS, HVT_PULL_DOWNS, HVT_GATE_LENGTHS)]


# DECK
def deck(candidates, corner, inputs, library):
    """One input level by name, or several that the deck runs in turn by altering A."""
    inputs = (inputs,) if isinstance(inputs, str) else tuple(inputs)
    section, vdd, temp = CORNERS[corner]
    lines = [f"* tsti sweep {corner} {' '.join(inputs)}", f".lib {library} {section}", f".temp {temp}",
             f"Vdd vdd 0 {vdd}", f"Vmid vmid 0 {vdd / 2}", f"Va a 0 {INPUTS[inputs[0]] * vdd}"]
    for k, design in enumerate(candidates):
        model, wp, lp = design.pull_up
        wn, ln = design.pull_down
        lines += [f"Vs{k} vdd s{k} 0",
                  f"Xp{k} y{k} a s{k} vdd sky130_fd_pr__{model} w={wp} l={lp} m={design.fingers}",
                  f"Xn{k} y{k} a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={ln}",
                  f"Xt{k} y{k} vdd vmid 0 sky130_fd_pr__nfet_01v8 w=0.42 l={design.gate_l}",
                  f"Xq{k} y{k} 0 vmid vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l={design.gate_l}"]
    lines += [".control", "set num_threads=1"]
    for level in inputs:
        if level != inputs[0]:
            lines.append(f"alter Va dc={INPUTS[level] * vdd}")
        lines += ["op", f'echo "L {level}"']
        lines += [f'echo "D {k} $&v(y{k}) $&i(vs{k})"' for k in range(len(candidates))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def refuse_errors(text):
    line = next((line for line in text.splitlines() if re.search(r"fatal|error", line, re.IGNORECASE)), None)
    if line is not None:
        raise ValueError("ngspice reported an error: " + line)


def parse(text, count):
    """{index: (Y in V, VPWR current in A)} of every design in one run."""
    refuse_errors(text)
    found = {}
    for match in re.finditer(r"^D (\d+) (\S+) (\S+)\s*$", text, re.MULTILINE):
        index = int(match.group(1))
        if index in found:
            raise ValueError(f"design {index} has two results")
        try:
            found[index] = (float(match.group(2)), float(match.group(3)))
        except ValueError:
            raise ValueError(f"unreadable result line: {match.group(0)!r}") from None
    missing = sorted(set(range(count)) - set(found))
    if missing:
        raise ValueError(f"{len(missing)} of {count} designs have no result, first {missing[0]}")
    return found


def parse_levels(text, count, inputs=tuple(INPUTS)):
    """{level: parse() of its block} of a deck that ran several input levels."""
    refuse_errors(text)
    marks = list(re.finditer(r"^L (\w+)\s*$", text, re.MULTILINE))
    names = [mark.group(1) for mark in marks]
    if sorted(names) != sorted(inputs):
        raise ValueError(f"level blocks {names}, expected {list(inputs)}")
    ends = [mark.start() for mark in marks[1:]] + [len(text)]
    return {mark.group(1): parse(text[mark.end():end], count) for mark, end in zip(marks, ends)}


# FIGURES
def levels(y_low, y_mid, y_high, vdd):
    """Outputs at the three inputs as shares of VDD: high, mid error, low."""
    return {"high": y_low / vdd, "mid": (y_mid - vdd / 2) / vdd, "low": y_high / vdd}


def slack(figures):
    """Least distance to the limits at one corner, as a share of VDD; negative when one is missed."""
    return min(figures["high"] - (1 - RAIL_LIMIT), RAIL_LIMIT - figures["low"], MID_LIMIT - abs(figures["mid"]))


def score(entry, corners=SIGNED_OFF):
    return min(slack(entry["corners"][corner]) for corner in corners)


def ranked(entries):
    """Best first: the largest least slack at tt and ss, then the smaller current with A at -1."""
    if not entries:
        raise ValueError("no designs to rank")
    return sorted(entries, key=lambda entry: (-score(entry), entry["corners"]["tt"]["current"]))


def skew_error(entry):
    """Worst mid error over the skew points, as a share of VDD."""
    skewed = [figures for corner, figures in entry["corners"].items() if corner not in SIGNED_OFF]
    if not skewed:
        raise ValueError(f"{entry['design'].label}: no skew point")
    return max(abs(figures["mid"]) for figures in skewed)


def skew_ranked(entries):
    """The designs that meet the limits at tt and ss, best first by the smaller worst mid error at the skew
    points, then by the smaller current with A at -1."""
    passing = [entry for entry in entries if score(entry) >= 0]
    if not passing:
        raise ValueError("no design meets the limits at tt and ss")
    return sorted(passing, key=lambda entry: (skew_error(entry), entry["corners"]["tt"]["current"]))


# RUN
def jobs_of(candidates, corners=tuple(CORNERS)):
    return [(corner, start) for corner in corners for start in range(0, len(candidates), CHUNK)]


def run(candidates, corners=tuple(CORNERS), workers=2, folder=OUTPUT / "tsti"):
    library = model_library()
    jobs = jobs_of(candidates, corners)
    places = queue.SimpleQueue()
    for number in range(workers):
        (folder / f"worker{number}").mkdir(parents=True, exist_ok=True)
        places.put(folder / f"worker{number}")

    def one(job):
        corner, start = job
        chunk = candidates[start:start + CHUNK]
        place = places.get()
        try:
            path = place / f"{corner}_{start}.sp"
            path.write_text(deck(chunk, corner, tuple(INPUTS), library))
            done = subprocess.run(["ngspice", "-b", path.name], cwd=place, capture_output=True, text=True)
        finally:
            places.put(place)
        if done.returncode:
            raise ValueError(f"{path}: ngspice exited with {done.returncode}")
        return job, parse_levels(done.stdout, len(chunk))

    results = {}
    with ThreadPoolExecutor(workers) as pool:
        for (corner, start), blocks in pool.map(one, jobs):
            for level, found in blocks.items():
                for k, value in found.items():
                    results[(corner, level, start + k)] = value

    entries = []
    for index, design in enumerate(candidates):
        entry = {"design": design, "corners": {}}
        for corner in corners:
            vdd = CORNERS[corner][1]
            (y_low, i_low), (y_mid, _), (y_high, _) = (results[(corner, level, index)] for level in INPUTS)
            figures = levels(y_low, y_mid, y_high, vdd)
            figures["current"] = i_low  # into VPWR's source from its + node, so into the cell
            entry["corners"][corner] = figures
        entries.append(entry)
    return entries


def row(entry, corners):
    cells = []
    for corner in corners:
        figures = entry["corners"].get(corner)
        cells.append(f"{figures['high']:.3f} / {figures['mid']:+.3f} / {figures['low']:.3f}" if figures else "not run")
    return " | ".join(cells)


def report(entries, count=10, title="Sizing sweep of tsti_1"):
    corners = [corner for corner in CORNERS if any(corner in entry["corners"] for entry in entries)]
    lines = [f"# {title}", "",
             f"{len(entries)} designs at {', '.join(corners)}, schematic level. Each cell gives the output with A "
             "at -1, the mid error with A at VMID and the output with A at +1, as shares of VDD. The slack is the "
             f"least distance to the limits (rails within {RAIL_LIMIT:g} VDD, mid within {MID_LIMIT:g} VDD) at "
             f"{' and '.join(SIGNED_OFF)}. The current is drawn from VPWR with A at -1, at tt. The skew points "
             f"run only for the designs that meet the limits at {' and '.join(SIGNED_OFF)}.", "",
             "| design | slack | " + " | ".join(corners) + " | current |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for entry in ranked(entries)[:count]:
        lines.append(f"| {entry['design'].label} | {score(entry):+.3f} | {row(entry, corners)} | "
                     f"{entry['corners']['tt']['current'] * 1e6:.2f} uA |")
    if any(corner not in SIGNED_OFF for corner in corners):
        passing = [entry for entry in entries if score(entry) >= 0]
        if not passing:
            return "\n".join(lines + ["", f"No design meets the limits at {' and '.join(SIGNED_OFF)}."]) + "\n"
        lines += ["", f"Of the {len(passing)} designs that meet the limits at {' and '.join(SIGNED_OFF)}, those with "
                  "the smallest worst mid error at the skew points:", "",
                  "| design | slack | worst skew mid error | " + " | ".join(corners) + " | current |",
                  "|---|---|---|" + "---|" * len(corners) + "---|"]
        for entry in skew_ranked(passing)[:count]:
            lines.append(f"| {entry['design'].label} | {score(entry):+.3f} | {skew_error(entry):.3f} | "
                         f"{row(entry, corners)} | {entry['corners']['tt']['current'] * 1e6:.2f} uA |")
    return "\n".join(lines) + "\n"


def write_table(entries, path):
    corners = [corner for corner in CORNERS if any(corner in entry["corners"] for entry in entries)]
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["pull_up", "fingers", "wp", "lp", "wn", "ln", "gate_l"]
                       + [f"{corner}_{figure}" for corner in corners for figure in ("high", "mid", "low", "current")])
        for entry in entries:
            design = entry["design"]
            model, wp, lp = design.pull_up
            table.writerow([model, design.fingers, wp, lp, *design.pull_down, design.gate_l]
                           + [entry["corners"].get(corner, {}).get(figure, "") for corner in corners
                              for figure in ("high", "mid", "low", "current")])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--hvt", action="store_true", help="only pfet_01v8_hvt pull-ups of 1 to 3 fingers")
    options = parser.parse_args(argv)
    candidates, name = (hvt_designs(), "tsti_hvt") if options.hvt else (designs(), "tsti")
    started = time.monotonic()
    entries = run(candidates, SIGNED_OFF, options.jobs, OUTPUT / name)
    passing = [entry for entry in entries if score(entry) >= 0]
    skewed = tuple(corner for corner in CORNERS if corner not in SIGNED_OFF)
    for entry, more in zip(passing, run([entry["design"] for entry in passing], skewed, options.jobs, OUTPUT / name)):
        entry["corners"].update(more["corners"])
    runs = len(jobs_of(candidates, SIGNED_OFF)) + len(jobs_of(passing, skewed))
    seconds = time.monotonic() - started
    OUTPUT.mkdir(parents=True, exist_ok=True)
    title = "Sizing sweep of tsti_1 with hvt pull-ups" if options.hvt else "Sizing sweep of tsti_1"
    (OUTPUT / f"{name}.md").write_text(report(entries, title=title))
    write_table(entries, OUTPUT / f"{name}.csv")
    print(f"{len(candidates)} designs, {len(passing)} at the skew points, {runs} ngspice runs on {options.jobs} "
          f"workers in {seconds:.0f} s; wrote {OUTPUT / name}.md and .csv")


if __name__ == "__main__":
    main()
