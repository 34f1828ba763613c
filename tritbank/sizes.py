"""Device sizes of the schematics and their operating-point check in the kit models."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tritbank.catalog import CELLS
from tritbank.rules import ALLOWED_SIZES, MODELS, Size

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
PREFIX = "sky130_fd_pr__"
TOLERANCE = 1e-6
GRID = 0.01


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", 1.80, 25.0),
    "ss": Corner("ss", 1.60, 100.0),
    "ff": Corner("ff", 1.80, 25.0),
    "sf": Corner("sf", 1.60, 100.0),
    "fs": Corner("fs", 1.80, 25.0),
}
OP_CORNERS = ["tt", "ss", "ff", "sf", "fs"]
OP_VOLTAGE = 1.8


def model_library():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    pdk = os.environ.get("PDK", "sky130A")
    path = pdk_root / pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise FileNotFoundError(f"combined model library not found at {path}")
    return path


# The kit's spinit also sets ng_nomodcheck, which hides the BSIM4 parameter
# checks. It is left out so that a size the models reject fails here.
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"


def prepare_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def run_ngspice(deck, folder, name):
    folder = prepare_folder(folder)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"],
        cwd=folder,
        capture_output=True,
        text=True,
    )
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    return done.returncode, output


# CDL READER
@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    where: str


NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(u|um)?$", re.IGNORECASE)


def _micrometres(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{where}: cannot read {text!r} as a size in um")
    return float(match.group(1))


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation without a first line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse_cdl(text, source="<cdl>"):
    """Transistors of a CDL netlist. Instances of the library's own cells are left to their own schematics."""
    lines = _logical_lines(text)
    subcircuits = set(CELLS)
    for _, line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            subcircuits.add(words[1])

    devices = []
    for number, line in lines:
        where = f"{source}:{number}"
        words = []
        for word in line.split():
            if word in ("$", ";"):
                break
            if not word.startswith("$"):
                words.append(word)
        if not words or words[0][0].upper() not in "MX":
            continue
        params = {}
        positional = []
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                params[key.lower()] = value
            else:
                positional.append(word)
        if not positional:
            raise ValueError(f"{where}: device line without a model: {line}")
        model = positional[-1]
        if words[0][0].upper() == "X" and model in subcircuits:
            continue
        if "w" not in params or "l" not in params:
            raise ValueError(f"{where}: {words[0]} has no W or L")
        nf = params.get("nf", "1")
        if not NUMBER.match(nf) or float(nf) != 1:
            raise ValueError(f"{where}: {words[0]} has nf={nf}, only single-finger devices are checked")
        if model.startswith(PREFIX):
            model = model[len(PREFIX):]
        devices.append(
            Device(
                name=words[0],
                model=model,
                w=_micrometres(params["w"], where),
                l=_micrometres(params["l"], where),
                where=where,
            )
        )
    return devices


class SchematicError(ValueError):
    pass


def kit_devices(text, where="<cdl>"):
    """The CDL with each M card made an instance of the kit's device subcircuit, as ngspice needs it."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0].startswith("+"):
            raise SchematicError(f"{where}:{number}: continuation lines are not read")
        if not words or words[0][0] not in "Mm":
            lines.append(line)
            continue
        if len(words) < 6:
            raise SchematicError(f"{where}:{number}: device card too short: {line}")
        name, drain, gate, source, body, model, *parameters = words
        if model not in MODELS:
            raise SchematicError(f"{where}:{number}: unknown device model {model!r}")
        given = {parameter.split("=")[0].lower() for parameter in parameters}
        if not {"w", "l"} <= given:
            raise SchematicError(f"{where}:{number}: {name} has no W or L")
        lines.append(f"X{name[1:]} {drain} {gate} {source} {body} {PREFIX}{model} {' '.join(parameters)}")
    return "\n".join(lines) + "\n"


def cell_netlists(root=ROOT):
    return sorted(Path(root).glob("cells/*/*.cdl"))


def collect(paths):
    """Every size used by the netlists, with the places that use it."""
    used = {}
    for path in paths:
        path = Path(path)
        for device in parse_cdl(path.read_text(), source=str(path)):
            size = Size(device.model, round(device.w, 4), round(device.l, 4))
            used.setdefault(size, []).append(device.where)
    return used


def _same(a, b):
    return a.model == b.model and abs(a.w - b.w) < TOLERANCE and abs(a.l - b.l) < TOLERANCE


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < TOLERANCE / GRID


def size_problems(used, allowed=ALLOWED_SIZES):
    """Why each used size may not be drawn, as messages."""
    problems = []
    for size, places in sorted(used.items(), key=lambda item: (item[0].model, item[0].w, item[0].l)):
        label = f"{size.model} W={size.w:g} L={size.l:g} ({', '.join(places)})"
        if size.model not in MODELS:
            problems.append(f"unknown device model: {label}")
        elif not any(_same(size, other) for other in allowed):
            problems.append(f"size not in ALLOWED_SIZES: {label}")
    return problems


# OPERATING POINT
FAILURE = re.compile(r"fatal|\berror\b|could not find a valid modelname", re.IGNORECASE)
INSTANCE = re.compile(r"xdev(\d+)", re.IGNORECASE)
CURRENT = re.compile(r"^\s*i\(vd(\d+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


@dataclass
class Outcome:
    size: Size
    corner: str
    current: float = math.nan  # drain supply current, A
    problems: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.problems


def op_deck(indexed, corner, library=None):
    """One deck holding every (index, size), each biased on with OP_VOLTAGE."""
    library = library or model_library()
    lines = [
        f"* device size check at {corner.name}",
        f".lib {library} {corner.name}",
        f".temp {corner.temp:g}",
        f"VG gate 0 {OP_VOLTAGE:g}",
    ]
    for index, size in indexed:
        model = PREFIX + size.model
        if MODELS[size.model] == "n":
            lines.append(f"VD{index} d{index} 0 {OP_VOLTAGE:g}")
            lines.append(f"Xdev{index} d{index} gate 0 0 {model} w={size.w:g} l={size.l:g}")
        else:
            lines.append(f"VD{index} d{index} 0 0")
            lines.append(f"Xdev{index} d{index} 0 gate gate {model} w={size.w:g} l={size.l:g}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vd{index})" for index, _ in indexed]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_op(output, indexed):
    """Currents and problems by index from the output of op_deck.

    Returns (currents, problems, general), where general holds failure
    lines that name no device.
    """
    lines = output.splitlines()
    kinds = {index: MODELS[size.model] for index, size in indexed}
    problems = {index: [] for index in kinds}
    general = []

    checking = None
    for number, line in enumerate(lines):
        if not line.strip():
            checking = None
        if line.startswith("Checking parameters"):
            found = INSTANCE.search(line)
            checking = int(found.group(1)) if found else None
        if not FAILURE.search(line):
            continue
        nearby = lines[max(number - 1, 0) : number + 2]
        named = {int(m.group(1)) for text in nearby for m in INSTANCE.finditer(text)}
        if not named and checking is not None:
            named = {checking}
        named &= set(kinds)
        if named:
            for index in named:
                problems[index].append(line.strip())
        else:
            general.append(line.strip())

    currents = {}
    for line in lines:
        match = CURRENT.match(line)
        if not match:
            continue
        index = int(match.group(1))
        if index not in kinds:
            general.append(f"unexpected output line: {line.strip()}")
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            problems[index].append(f"unreadable current: {line.strip()}")
            continue
        # An nfet draws current out of its drain source, a pfet pushes it in.
        flowing = value < 0 if kinds[index] == "n" else value > 0
        if not math.isfinite(value) or not flowing:
            problems[index].append(f"device not conducting as biased: {line.strip()}")
            continue
        currents[index] = value
    return currents, problems, general


def run_corner(sizes, corner, folder, library=None, runner=run_ngspice):
    """Outcomes of one corner. A deck that stops on a named device is run
    again without it, so that the other sizes still get a result."""
    outcomes = {size: Outcome(size, corner.name) for size in sizes}
    pending = [(index, size) for index, size in enumerate(sizes) if size.model in MODELS]
    for size in sizes:
        if size.model not in MODELS:
            outcomes[size].problems.append(f"unknown device model {size.model!r}")

    attempt = 0
    while pending:
        deck = op_deck(pending, corner, library)
        returncode, output = runner(deck, folder, f"op_{corner.name}_{attempt}")
        currents, problems, general = read_op(output, pending)
        blamed = [index for index, _ in pending if problems[index]]
        for index, size in pending:
            outcomes[size].problems += problems[index]

        # Lines that name no device usually follow from the named failure
        # (the op is aborted), so they are judged again on the rerun.
        if blamed:
            pending = [(index, size) for index, size in pending if index not in blamed]
            attempt += 1
            continue

        for index, size in pending:
            if general:
                outcomes[size].problems += general
            if returncode != 0:
                outcomes[size].problems.append(f"ngspice exit status {returncode}")
            if index in currents:
                outcomes[size].current = currents[index]
            elif not problems[index]:
                outcomes[size].problems.append("no operating-point current in the output")
        break
    return [outcomes[size] for size in sizes]


def check_sizes(sizes, corners=OP_CORNERS, workers=2, folder=BUILD / "sizes", library=None):
    """Operating point of every size at every corner, one ngspice run per corner."""
    unique = []
    for size in sizes:
        if not any(_same(size, other) for other in unique):
            unique.append(size)
    library = library or model_library()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [
            pool.submit(run_corner, unique, CORNERS[name], Path(folder) / name, library)
            for name in corners
        ]
        return [outcome for job in jobs for outcome in job.result()]


def failures(outcomes):
    return [
        f"{o.size.model} W={o.size.w:g} L={o.size.l:g} at {o.corner}: {'; '.join(o.problems)}"
        for o in outcomes
        if not o.ok
    ]


if __name__ == "__main__":
    import sys

    missing = size_problems(collect(cell_netlists()))
    broken = failures(check_sizes(ALLOWED_SIZES))
    for line in missing + broken:
        print(line)
    sys.exit(1 if missing or broken else 0)
