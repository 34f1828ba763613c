"""Which device each skew section of the kit makes fast or slow, from operating points against tt."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .characterize.corners import Corner
from .characterize.errors import CharacterizeError
from .rules import MODELS

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/skew.toml"
FOLDER = ROOT / "build" / "skew"
REFERENCE = "tt"
SECTIONS = ("sf", "fs")  # the kit's skew sections
KINDS = {"n": "nfet", "p": "pfet"}
WIDTH = 1.0  # um
LENGTHS = {"nfet_01v8": 0.15, "pfet_01v8": 0.15, "pfet_01v8_hvt": 0.15, "pfet_01v8_lvt": 0.35}  # um, shortest of each flavour
SPICEINIT = "set num_threads=1\n"

# A device is fast or slow when every flavour of it moves at least this far from tt.
# The kit's skew sections move each flavour by 8 % or more at both points.
LIMIT = 0.03

CURRENT = re.compile(r"^\s*i\(v(\w+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
FAILURE = re.compile(r"\berror\b|fatal|not found|could not|unable to|singular|aborted|failed", re.IGNORECASE)


class SkewError(Exception):
    pass


@dataclass(frozen=True)
class Skew:
    kind: str  # nfet or pfet
    speed: str  # fast or slow
    flavour: str  # the flavour nearest to tt, which decides
    change: float  # its current against tt, as a share


# CONFIGURATION

def read_config(config=CONFIG, seen=()):
    """(own corners, corners of the included files) of a sign-off configuration."""
    path = ROOT / config
    if path in seen:
        raise SkewError(f"{config} includes itself")
    try:
        data = tomllib.loads(path.read_text())
        includes = data.get("include", [])
        included = []
        for include in [includes] if isinstance(includes, str) else includes:
            own, further = read_config(include, seen + (path,))
            included += further + own
        corners = [Corner(str(corner["name"]), str(corner["process"]), float(corner["vdd"]), float(corner["temp"]))
                   for corner in data.get("corner", [])]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SkewError(f"{config}: no corners ({error!r})") from None
    return corners, included


def coverage(corners, signed_off):
    """Every skew section must run at the voltage and temperature of every signed-off corner."""
    problems = []
    points = {(corner.vdd, corner.temp): corner.point for corner in signed_off}
    if not points:
        problems.append("no signed-off corners to take the points from")
    for section in SECTIONS:
        for (vdd, temp), point in points.items():
            if not any(corner.process == section and (corner.vdd, corner.temp) == (vdd, temp) for corner in corners):
                problems.append(f"no skew corner runs section {section} at {point}")
    return problems


# OPERATING POINTS

def deck(corner):
    """Every flavour at W/L 1/LENGTH with gate and drain at VPWR, a sense source in each drain."""
    try:
        models = corner.models()
    except CharacterizeError as error:
        raise SkewError(str(error)) from None
    lines = [f"* drain currents of section {corner.process} at {corner.point}", models, f".temp {corner.temp:g}",
             f"Vdd vdd 0 {corner.vdd:g}"]
    for index, (flavour, length) in enumerate(LENGTHS.items()):
        device = f"sky130_fd_pr__{flavour} w={WIDTH:g} l={length:g}"
        if MODELS[flavour] == "n":
            lines += [f"V{flavour} vdd d{index} 0", f"X{index} d{index} vdd 0 0 {device}"]
        else:
            lines += [f"V{flavour} d{index} 0 0", f"X{index} d{index} 0 vdd vdd {device}"]
    lines += [".control", "op"] + [f"print i(v{flavour})" for flavour in LENGTHS] + [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(text, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "op.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise SkewError(f"ngspice did not start in {folder}: {error}") from None
    output = done.stdout + done.stderr
    (folder / "op.log").write_text(output)
    if done.returncode:
        lines = [line.strip() for line in output.splitlines() if line.strip()]
        said = [line for line in lines if FAILURE.search(line)][:2] or lines[-2:] or ["no output"]
        raise SkewError(f"ngspice in {folder} exited with {done.returncode}: {' / '.join(said)}")
    return output


def read_currents(output, where="ngspice"):
    """{flavour: drain current in A} from the printed sense currents."""
    failed = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if failed:
        raise SkewError(f"{where}: {'; '.join(failed[:3])}")
    currents = {}
    for line in output.splitlines():
        match = CURRENT.match(line)
        if not match:
            continue
        flavour = match.group(1).lower()
        if flavour not in LENGTHS:
            raise SkewError(f"{where}: current of an unknown source: {line.strip()}")
        if flavour in currents:
            raise SkewError(f"{where}: {flavour} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SkewError(f"{where}: unreadable current: {line.strip()}") from None
        if not (math.isfinite(value) and value > 0):
            raise SkewError(f"{where}: {flavour} does not conduct as biased: {line.strip()}")
        currents[flavour] = value
    missing = [flavour for flavour in LENGTHS if flavour not in currents]
    if missing:
        raise SkewError(f"{where}: no current of {', '.join(missing)}")
    return currents


def measure(corner, folder, runner):
    return read_currents(runner(deck(corner), folder), f"section {corner.process} at {corner.point}")


# JUDGEMENT

def speeds(section, reference):
    """{kind: Skew} of a section against tt, from {flavour: current} at one point."""
    found = {}
    for letter, kind in KINDS.items():
        changes = {}
        for flavour in (flavour for flavour in LENGTHS if MODELS[flavour] == letter):
            if flavour not in section or flavour not in reference:
                raise SkewError(f"no current of {flavour}")
            if not reference[flavour] > 0:
                raise SkewError(f"{flavour} carries no current at tt")
            changes[flavour] = section[flavour] / reference[flavour] - 1
        nearest = min(changes, key=lambda flavour: (abs(changes[flavour]), flavour))
        change = changes[nearest]
        if all(value >= LIMIT for value in changes.values()):
            found[kind] = Skew(kind, "fast", nearest, change)
        elif all(value <= -LIMIT for value in changes.values()):
            found[kind] = Skew(kind, "slow", nearest, change)
        elif abs(change) < LIMIT:
            raise SkewError(f"the {kind} is not skewed: {nearest} moves {change:+.1%} against tt, "
                            f"less than {LIMIT:.0%}")
        else:
            words = ", ".join(f"{flavour} {value:+.1%}" for flavour, value in changes.items())
            raise SkewError(f"the {kind} flavours move apart against tt: {words}")
    return found


def expected_name(found, corner):
    return f"{found['nfet'].speed}_nfet_{found['pfet'].speed}_pfet_{corner.point}"


def judge(corner, section, reference):
    """Problems of one skew corner whose name must say what its section does at its point."""
    try:
        found = speeds(section, reference)
    except SkewError as error:
        return [f"{corner.name} (section {corner.process} at {corner.point}): {error}"]
    name = expected_name(found, corner)
    if corner.name != name:
        return [f"{corner.name} runs section {corner.process}, which gives a {found['nfet'].speed} nfet and a "
                f"{found['pfet'].speed} pfet at {corner.point}, so it must be named {name}"]
    return []


# STUDY

def study(config=CONFIG, folder=FOLDER, workers=2, runner=None):
    """(rows, problems) of every skew corner of the configuration; one ngspice run per section and point."""
    runner = runner or run_ngspice
    corners, included = read_config(config)
    if not corners:
        raise SkewError(f"{config} has no skew corners")
    problems = coverage(corners, included)

    runs = {}
    for corner in corners:
        for process in (corner.process, REFERENCE):
            run = Corner(process, process, corner.vdd, corner.temp)
            runs.setdefault(run.label, run)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {label: pool.submit(measure, run, Path(folder) / label, runner) for label, run in runs.items()}
    currents = {}
    for label, job in jobs.items():
        try:
            currents[label] = job.result()
        except SkewError as error:
            problems.append(str(error))

    rows = []
    for corner in corners:
        section = currents.get(f"{corner.process}_{corner.point}")
        reference = currents.get(f"{REFERENCE}_{corner.point}")
        if section is None or reference is None:
            problems.append(f"{corner.name}: not judged, its operating points did not run")
            continue
        problems += judge(corner, section, reference)
        for flavour in LENGTHS:
            rows.append((corner.name, corner.process, flavour, reference[flavour], section[flavour]))
    return rows, problems


def table(rows):
    lines = ["| corner | section | device | W/L (um) | tt (uA) | section (uA) | against tt |",
             "|---|---|---|---|---|---|---|"]
    for name, process, flavour, reference, section in rows:
        lines.append(f"| {name} | {process} | {flavour} | {WIDTH:g}/{LENGTHS[flavour]:g} | {reference * 1e6:.1f} "
                     f"| {section * 1e6:.1f} | {section / reference - 1:+.1%} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tritbank.skew", description=__doc__)
    parser.add_argument("--config", default=CONFIG, help="default: %(default)s")
    parser.add_argument("--work", default=str(FOLDER), help="run folders, one per section and point (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=2, help="default: %(default)s")
    options = parser.parse_args(argv)

    try:
        rows, problems = study(options.config, options.work, options.jobs)
    except SkewError as error:
        print(f"skew: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(rows)))
    for problem in problems:
        print(f"skew: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
