"""Output bins of the trit cells and their comparison with the Verilog models."""

import itertools
import math
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import catalog
from .vtc import analyse

ROOT = Path(__file__).resolve().parents[1]
MARGIN_FRACTION = 0.1  # of VDD, beyond the worst decoder threshold and around VMID
STATES = {"low": -1, "mid": 0, "high": 1}  # trit input state in node names -> trit
RAIL_STATES = ("low", "high")
SLEEP_PINS = {"SLEEP": 1, "SLEEP_B": 0}  # binary level of each sleep pin asleep, the other one awake
MODES = ("awake", "asleep")  # state of a sleep pin in node names
BITS = ("0", "1")  # state of a data bit of a bit-pair cell
VERILOG_INPUTS = {-1: "1'b0", 0: "1'bx", 1: "1'b1"}
VERILOG_OUTPUTS = {"0": -1, "x": 0, "1": 1}  # z is no level
MODEL_WAIT_NS = 100  # Icarus time before the outputs are printed, well past every specify delay


class LevelsError(ValueError):
    pass


def trit_name(level):
    return {-1: "-1", 0: "0", 1: "+1", None: "no level"}[level]


# BINS

@dataclass(frozen=True)
class Bins:
    vdd: float
    low_top: float  # highest voltage read as -1
    high_bottom: float  # lowest voltage read as +1

    def __post_init__(self):
        if not all(math.isfinite(value) for value in (self.vdd, self.low_top, self.high_bottom)):
            raise LevelsError(f"bins from non-finite values: {self}")
        if self.vdd <= 0:
            raise LevelsError(f"VDD of {self.vdd} V")
        if not self.low_top < self.mid_low:
            raise LevelsError(f"the -1 bin reaches {self.low_top:.4f} V, into the 0 bin from {self.mid_low:.4f} V")
        if not self.high_bottom > self.mid_high:
            raise LevelsError(f"the +1 bin starts at {self.high_bottom:.4f} V, "
                              f"inside the 0 bin up to {self.mid_high:.4f} V")

    @property
    def vmid(self):
        return self.vdd / 2

    @property
    def mid_low(self):
        return self.vmid - MARGIN_FRACTION * self.vdd

    @property
    def mid_high(self):
        return self.vmid + MARGIN_FRACTION * self.vdd

    def level(self, volts):
        """-1, 0 or +1 for a voltage inside a bin, None between bins. Edges belong to their bin."""
        volts = float(volts)
        if not math.isfinite(volts):
            raise LevelsError(f"cannot bin {volts}")
        if volts <= self.low_top:
            return -1
        if self.mid_low <= volts <= self.mid_high:
            return 0
        if volts >= self.high_bottom:
            return 1
        return None


def _pick(transfers, field, choose):
    transfers = list(transfers)
    if not transfers:
        raise LevelsError(f"no transfer curves to take the {field} from")
    label, transfer = choose(transfers, key=lambda item: getattr(item[1], field))
    return getattr(transfer, field), label


def highest_vih(transfers):
    """(VIH, label) of the latest-switching curve among labelled transfers."""
    return _pick(transfers, "vih", max)


def lowest_vil(transfers):
    """(VIL, label) of the earliest-switching curve among labelled transfers."""
    return _pick(transfers, "vil", min)


def bins_from(tpti, tnti, vdd):
    """Bins from labelled tpti and tnti transfers at one corner."""
    vih, _ = highest_vih(tpti)
    vil, _ = lowest_vil(tnti)
    return Bins(vdd, vil - MARGIN_FRACTION * vdd, vih + MARGIN_FRACTION * vdd)


def mid_bin_margin(tpti, tnti, bins):
    """Distance in volts from the edges of the 0 bin to the nearest decoder threshold.

    A mid level at the top of the bin must stay below VIL of every tpti, and one at
    the bottom must stay above VIH of every tnti.
    """
    vil, _ = lowest_vil(tpti)
    vih, _ = highest_vih(tnti)
    return min(vil - bins.mid_high, bins.mid_low - vih)


# NGSPICE VECTORS

def read_vectors(path):
    """(scale, {name: column}) of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise LevelsError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise LevelsError(f"{path}: no vector names and values")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise LevelsError(f"{path}: a vector name appears twice in {' '.join(names)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise LevelsError(f"{path}:{number}: {len(fields)} values under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LevelsError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise LevelsError(f"{path}: non-finite values")
    return table[:, 0], {name: table[:, k] for k, name in enumerate(names) if k}


def read_operating_point(path):
    """{vector name: value} of a wrdata file written after an operating point."""
    _, vectors = read_vectors(path)
    lengths = {len(column) for column in vectors.values()}
    if lengths != {1}:
        raise LevelsError(f"{path}: expected one row of an operating point, found {sorted(lengths)}")
    return {name: float(column[0]) for name, column in vectors.items()}


# CASES

@dataclass(frozen=True)
class Case:
    cell: str
    states: tuple  # input state names, in pin order
    output: str
    volts: float
    binned: int | None
    expected: int | None  # from the Verilog model

    @property
    def name(self):
        return f"{self.cell}_{'_'.join(case_parts(catalog.cell(self.cell), self.states))}_{self.output.lower()}"

    @property
    def mismatch(self):
        return self.binned is None or self.binned != self.expected

    def describe(self):
        pins = catalog.cell(self.cell).inputs
        inputs = ", ".join(state_text(pin, state) for pin, state in zip(pins, self.states))
        return (f"{self.cell} with {inputs}: {self.output} at {self.volts:.4f} V reads "
                f"{trit_name(self.binned)}, the model gives {trit_name(self.expected)}")


def trit_cells():
    """Catalog cells with a trit input or a trit output, in name order."""
    return sorted((c for c in catalog.CELLS.values() if any(p.kind == "trit" for p in c.pins)), key=lambda c: c.name)


def data_bit(cell, pin):
    """A binary input that is no sleep pin is a data bit, which only a cell without trit inputs may have."""
    return pin.kind != "trit" and pin.name not in SLEEP_PINS and not any(p.kind == "trit" for p in cell.inputs)


def sleep_pins(cell):
    """Binary inputs of a trit cell that are not data bits, each of which must be a sleep pin."""
    pins = [pin for pin in cell.inputs if pin.kind != "trit" and not data_bit(cell, pin)]
    for pin in pins:
        if pin.name not in SLEEP_PINS:
            raise LevelsError(f"{cell.name}: the binary input {pin.name} is no sleep pin ({', '.join(SLEEP_PINS)})")
    return pins


def sleep_level(pin, mode):
    """Binary level of a sleep pin in a mode."""
    if mode not in MODES:
        raise LevelsError(f"{pin.name}: no mode {mode!r}")
    return SLEEP_PINS[pin.name] if mode == "asleep" else 1 - SLEEP_PINS[pin.name]


def combinations(cell):
    """Input states of every case of a cell, in pin order.

    A cell without a sleep pin runs at every level of its trit inputs and data bits. A cell with one runs awake at
    every level, and asleep with every trit input at a rail.
    """
    modes = {"awake": list(STATES), "asleep": list(RAIL_STATES)} if sleep_pins(cell) else {None: list(STATES)}
    found = []
    for mode, states in modes.items():
        choices = [states if pin.kind == "trit" else BITS if data_bit(cell, pin) else [mode] for pin in cell.inputs]
        found += list(itertools.product(*choices))
    return found


def state_text(pin, state):
    if pin.kind == "trit":
        return f"{pin.name} at {trit_name(STATES[state])}"
    if state in BITS:
        return f"{pin.name} at {state}"
    return f"{state} ({pin.name} at {sleep_level(pin, state)})"


def verilog_input(pin, state):
    if pin.kind == "trit":
        return VERILOG_INPUTS[STATES[state]]
    if state in BITS:
        return f"1'b{state}"
    return f"1'b{sleep_level(pin, state)}"


def case_parts(cell, states):
    """The state of each trit input and data bit, then the mode once, since a cell with two sleep pins has one mode."""
    parts = [state if pin.kind == "trit" else f"{pin.name.lower()}{state}"
             for pin, state in zip(cell.inputs, states) if pin.kind == "trit" or data_bit(cell, pin)]
    modes = [state for pin, state in zip(cell.inputs, states) if pin.kind != "trit" and not data_bit(cell, pin)]
    return parts + list(dict.fromkeys(modes))


def node(cell, states, output):
    """Output node of one case in the bench deck."""
    return f"{output.lower()}_{cell.name}_{'_'.join(case_parts(cell, states))}"


def committed_models(cells, root=ROOT):
    """{cell name: path} of the cells whose Verilog model is committed."""
    paths = {}
    for cell in cells:
        path = Path(root) / cell.folder / f"{cell.name}.v"
        if path.is_file():
            paths[cell.name] = path
    return paths


def model_levels(cells, sources, folder):
    """{(cell, states, output): trit or None} from one Icarus run of the given models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = [(cell, states, pin.name) for cell in cells for states in combinations(cell) for pin in cell.outputs]

    # BENCH
    lines = ["`timescale 1ns / 1ps", "module levels_bench;"]
    instances = {}
    for cell in cells:
        for states in combinations(cell):
            index = len(instances)
            instances[cell.name, states] = index
            ports = [f".{pin.name}({verilog_input(pin, state)})" for pin, state in zip(cell.inputs, states)]
            for pin in cell.outputs:
                lines.append(f"    wire out_{index}_{pin.name};")
                ports.append(f".{pin.name}(out_{index}_{pin.name})")
            lines.append(f"    {cell.name} dut_{index} ({', '.join(ports)});")
    lines += ["    initial begin", f"        #{MODEL_WAIT_NS};"]
    for k, (cell, states, output) in enumerate(cases):
        lines.append(f"        $display(\"@{k} %b\", out_{instances[cell.name, states]}_{output});")
    lines += ["        $finish;", "    end", "endmodule", ""]
    (folder / "levels_bench.v").write_text("\n".join(lines))

    # RUN
    tools = {}
    for tool in ("iverilog", "vvp"):
        tools[tool] = shutil.which(tool)
        if not tools[tool]:
            raise LevelsError(f"{tool} is not installed")
    sources = [str(Path(path).resolve()) for path in sources]
    compiled = subprocess.run([tools["iverilog"], "-g2012", "-o", "levels_bench.vvp", *sources, "levels_bench.v"],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode:
        raise LevelsError(f"iverilog exited with {compiled.returncode}: {compiled.stderr.strip()[-400:]}")
    ran = subprocess.run([tools["vvp"], "-n", "levels_bench.vvp"], cwd=folder, capture_output=True, text=True)
    if ran.returncode:
        raise LevelsError(f"vvp exited with {ran.returncode}: {ran.stderr.strip()[-400:]}")

    # READ
    printed = {}
    for line in ran.stdout.splitlines():
        if not line.startswith("@"):
            continue
        fields = line[1:].split()
        if len(fields) != 2 or not fields[0].isdigit() or fields[1] not in ("0", "1", "x", "z"):
            raise LevelsError(f"cannot read the Icarus line {line!r}")
        if fields[0] in printed:
            raise LevelsError(f"Icarus printed case {fields[0]} twice")
        printed[fields[0]] = fields[1]
    if set(printed) != {str(k) for k in range(len(cases))}:
        raise LevelsError(f"Icarus printed {len(printed)} of {len(cases)} cases")
    return {(cell.name, states, output): VERILOG_OUTPUTS.get(printed[str(k)])
            for k, (cell, states, output) in enumerate(cases)}


def compare(cells, volts, bins, models):
    """One Case per output of every input combination of every cell.

    volts maps each case's node (see node()) to its operating point. A node that is
    missing, or one that belongs to no case, is an error.
    """
    wanted = {node(cell, states, pin.name): (cell, states, pin.name)
              for cell in cells for states in combinations(cell) for pin in cell.outputs}
    found = {name.lower().removeprefix("v(").removesuffix(")"): value for name, value in volts.items()}
    missing = sorted(set(wanted) - set(found))
    if missing:
        raise LevelsError(f"no operating point of {', '.join(missing)}")
    extra = sorted(set(found) - set(wanted))
    if extra:
        raise LevelsError(f"operating points of nodes that belong to no case: {', '.join(extra)}")
    cases = []
    for name, (cell, states, output) in wanted.items():
        key = (cell.name, states, output)
        if key not in models:
            raise LevelsError(f"no model level for {cell.name} {' '.join(states)} {output}")
        cases.append(Case(cell.name, states, output, found[name], bins.level(found[name]), models[key]))
    return cases


# BENCH

def bench(folder, vdd, root=ROOT):
    """Cases, bins, decoder transfers and notes of one run of benches/levels.sp in folder.

    Every trit cell with a committed Verilog model must be in the deck. One without
    a model is left out, with a note.
    """
    folder = Path(folder)
    scale, vectors = read_vectors(folder / "levels_sweep.txt")
    curves = {}
    for name, column in vectors.items():
        if not (name.startswith("v(sweep_") and name.endswith(")")):
            raise LevelsError(f"levels_sweep.txt: {name} is no decoder sweep")
        curves[name[len("v(sweep_"):-1]] = column
    transfers = analyse(scale, curves, vdd)
    tpti = [(name, t) for name, t in transfers.items() if catalog.cell(name).family == "tpti"]
    tnti = [(name, t) for name, t in transfers.items() if catalog.cell(name).family == "tnti"]
    bins = bins_from(tpti, tnti, vdd)

    sources = committed_models(trit_cells(), root)
    if not sources:
        raise LevelsError(f"no trit cell has a committed Verilog model under {root}")
    cells = [catalog.cell(name) for name in sources]
    notes = [f"{c.name} has no committed Verilog model and is left out" for c in trit_cells() if c.name not in sources]
    models = model_levels(cells, sources.values(), folder / "verilog")
    cases = compare(cells, read_operating_point(folder / "levels_op.txt"), bins, models)
    notes += [f"mismatch: {case.describe()}" for case in cases if case.mismatch]
    return cases, bins, tpti, tnti, notes


def report(cases, bins, tpti, tnti):
    """Figure lines of the levels bench."""
    vih, _ = highest_vih(tpti)
    vil, _ = lowest_vil(tnti)
    lines = [
        f"levels_mismatches = {sum(case.mismatch for case in cases)}",
        f"tpti_vih_worst_v = {vih:.5f}",
        f"tnti_vil_worst_v = {vil:.5f}",
        f"bin_high_from_v = {bins.high_bottom:.5f}",
        f"bin_low_to_v = {bins.low_top:.5f}",
        f"mid_bin_margin_vdd = {mid_bin_margin(tpti, tnti, bins) / bins.vdd:.5f}",
    ]
    for case in cases:
        lines.append(f"{case.name}_v = {case.volts:.5f}")
        if case.binned is not None:
            lines.append(f"{case.name}_level = {case.binned}")
    return "\n".join(lines) + "\n"
