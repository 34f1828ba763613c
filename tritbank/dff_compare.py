import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .catalog import TRIT_PAIR_ALONE, Cell, Flop, Pin
from .compare import CompareError, lef_area
from .characterize import logic, runs, sequential
from .characterize.corners import CORNERS, LOADS_PF, SLEWS_NS
from .characterize.errors import CharacterizeError, MeasurementError, SpiceError
from .characterize.kit import KIT_FLOP, kit_area
from .characterize.netlist import read_subckt
from .characterize.ngspice import INIT, RunLimit, errors, values
from .sizes import SchematicError, kit_devices
from .sizing import read_raw

ROOT = Path(__file__).resolve().parents[1]
OURS = "tdff2_1"
KIT_PAIR = "dfxtp_1_pair"
KIT_LABEL = f"2 x {KIT_FLOP.name}"
PORTS = ("CLK", "D0", "D1", "Q0", "Q1", "VGND", "VNB", "VPB", "VPWR")
SCHEMATIC = ROOT / "cells" / "tdff2" / "tdff2_1.cdl"
EXTRACTED = ROOT / "build" / "extracted" / "tdff2_1.spice"
LEF = ROOT / "cells" / "tdff2" / "tdff2_1.lef"
WORK = ROOT / "build" / "dff_compare"
JOBS = 2

SLEW = SLEWS_NS[3] * 1e-9  # 0.1225 ns, middle of the delay grid
LOAD = LOADS_PF[3] * 1e-12  # 7.07 fF on each Q
RUN_FACTOR = 2  # cap on analyses, as a multiple of the planned count
RESOLUTION = 0.01  # states closer than this share of the worst tie with it

# CLOCK ENERGY
PERIOD = 4e-9
CYCLES = 4  # measured after one settling cycle
STEPS_PER_PERIOD = 800
FIRST_RISE = 0.5e-9

# HELD STATES
HOLD_OPTIONS = ".option klu gmin=1e-15 abstol=1e-15 reltol=1e-6 noinit"
HELD = "xh"  # the instance of a hold deck

TRITS = {(1, 1): "-1", (1, 0): "0", (0, 0): "+1", (0, 1): "illegal"}  # (P, N) as (Q0, Q1)


class DffCompareError(CharacterizeError):
    pass


def pair_cell(name, description):
    return Cell(
        name=name,
        family="bench",
        pins=(Pin("CLK", "input"), Pin("D0", "input"), Pin("D1", "input"), Pin("Q0", "output"), Pin("Q1", "output")),
        function={"Q0": "IQ0", "Q1": "IQ1"},
        description=description,
        clock="CLK",
        flops=(Flop("IQ0", "D0", "Q0"), Flop("IQ1", "D1", "Q1")),
        order=PORTS,
        alone=TRIT_PAIR_ALONE,
    )


# PICKERS

def worst(figures, resolution=RESOLUTION):
    """(key of the largest value, other keys within resolution times that value of it). The first of equals wins."""
    if not figures:
        raise DffCompareError("no state to choose from")
    key, top = max(figures.items(), key=lambda item: item[1])
    ties = [other for other, value in figures.items() if other != key and top - value <= resolution * abs(top)]
    return key, ties


# NETLISTS

@dataclass
class Netlist:
    design: str
    path: Path  # what the bench includes
    source: Path  # where it came from
    kind: str  # extracted, schematic or SPICE

    @property
    def described(self):
        return f"{self.kind} (`{shown(self.source)}`)"


def shown(path):
    path = Path(path)
    root = os.environ.get("PDK_ROOT")
    if root and path.is_absolute() and path.is_relative_to(root):
        return f"$PDK_ROOT/{path.relative_to(root)}"
    return str(path.relative_to(ROOT)) if path.is_absolute() and path.is_relative_to(ROOT) else str(path)


def schematic_subckt(text, where):
    """The CDL with each M card made an instance of the kit's device subcircuit."""
    try:
        return kit_devices(text, where)
    except SchematicError as error:
        raise DffCompareError(str(error)) from None


def kind_of(path):
    if path.suffix.lower() == ".cdl":
        return "schematic"
    first = path.read_text(errors="replace").split("\n", 1)[0]
    return "extracted" if "extracted" in first.lower() else "SPICE"


def our_netlist(given, work):
    """tdff2_1 as the bench includes it: the given file, else the extraction, else the schematic."""
    source = Path(given) if given else (EXTRACTED if EXTRACTED.is_file() else SCHEMATIC)
    if not source.is_file():
        raise DffCompareError(f"{source}: no netlist for {OURS}")
    kind = kind_of(source)
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{OURS}.spice"
    if kind == "schematic":
        path.write_text(f"* {OURS} from {shown(source)}\n" + schematic_subckt(source.read_text(), shown(source)))
    else:
        shutil.copyfile(source, path)
    read_subckt(path, OURS, PORTS)
    return Netlist(OURS, path, source, kind)


def extract_kit(work):
    """The kit flop's Magic extraction through signoff, as build/extracted/CELL.spice."""
    if not shutil.which("signoff"):
        raise DffCompareError("signoff is not on the path, so the kit flop can't be extracted")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DffCompareError("PDK_ROOT is not set, so the kit's layout can't be found")
    library = f"{root}/sky130A/libs.ref/sky130_fd_sc_hd"
    config = work / "dff_compare.toml"
    config.write_text(f'kind = "cells"\nkit = "sky130"\n[library]\ncells = ["{KIT_FLOP.name}"]\n'
                      f'layout = "{library}/gds/sky130_fd_sc_hd.gds"\nschematic = "{library}/spice/sky130_fd_sc_hd.spice"\n')
    done = subprocess.run(["signoff", "extract", str(config), KIT_FLOP.name], cwd=ROOT, capture_output=True, text=True)
    extracted = ROOT / "build" / "extracted" / f"{KIT_FLOP.name}.spice"
    if done.returncode or not extracted.is_file():
        raise DffCompareError(f"signoff extract {KIT_FLOP.name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return extracted


def kit_netlist(given, work):
    """Two kit flops on one clock, in a subcircuit with the ports of tdff2_1."""
    work.mkdir(parents=True, exist_ok=True)
    source = Path(given) if given else extract_kit(work)
    if not source.is_file():
        raise DffCompareError(f"{source}: no netlist for {KIT_FLOP.name}")
    read_subckt(source, KIT_FLOP.name, KIT_FLOP.ports)
    path = work / f"{KIT_PAIR}.spice"
    flops = "".join(f"X{bit} CLK D{bit} VGND VNB VPB VPWR Q{bit} {KIT_FLOP.name}\n" for bit in (0, 1))
    path.write_text(f"* {KIT_LABEL} on one clock, from {shown(source)}\n{source.read_text()}\n"
                    f".subckt {KIT_PAIR} {' '.join(PORTS)}\n{flops}.ends\n")
    read_subckt(path, KIT_PAIR, PORTS)
    return Netlist(KIT_LABEL, path, source, kind_of(source))


# RUN COUNTS

class Tally:
    """Counts the analyses of one kind of run and passes each on to the cap."""

    def __init__(self, limit, key, counts, lock):
        self.limit, self.key, self.counts, self.lock = limit, key, counts, lock

    def take(self, cell):
        with self.lock:
            self.counts[self.key] = self.counts.get(self.key, 0) + 1
        self.limit.take(cell)


@dataclass
class Counted:
    task: object
    kind: str
    counts: dict
    lock: object

    @property
    def cell(self):
        return self.task.cell

    @property
    def runs(self):
        return self.task.runs

    def run(self, session, limit, bench, vdd):
        return self.task.run(session, Tally(limit, (self.task.cell, self.kind), self.counts, self.lock), bench, vdd)


# CLOCK ENERGY

def clock_waves(cell, stored, cycles, period, ramp):
    edges = []
    for k in range(cycles + 1):
        rise = FIRST_RISE + k * period
        edges += [(rise, 1, ramp), (rise + period / 2, 0, ramp)]
    return {cell.clock: (0, edges)} | {pin: (level, []) for pin, level in stored.items()}


def still_held(found, cell, stored, vdd, where):
    """Raise unless every Q stayed within the settled band of its stored level."""
    for flop in cell.flops:
        level = stored[flop.data]
        for bound in ("low", "high"):
            volts = found[f"{bound}_{flop.output.lower()}"]
            if not sequential.settled(volts, level, vdd):
                raise MeasurementError(f"{cell.name}: {flop.output} reached {volts:.3g} V {where} while holding {level}")


@dataclass
class ClockEnergy:
    """Energy from VPWR and VPB per clock cycle with D held at the stored pair."""

    cell: str
    stored: dict  # data pin -> level
    cycles: int = CYCLES
    period: float = PERIOD

    def run(self, session, limit, bench, vdd):
        cell = bench.cell
        waves = clock_waves(cell, self.stored, self.cycles, self.period, sequential.ramp_of(SLEW))
        begin = FIRST_RISE + 0.75 * self.period
        stop = begin + self.cycles * self.period
        sequential.simulate(session, limit, bench, vdd, waves, LOAD, stop, longest=self.period / STEPS_PER_PERIOD)
        supplies = runs.fed(cell)
        commands = [f"meas tran q_{port.lower()} integ i({bench.source(port)}) from={begin:.9g} to={stop:.9g}"
                    for port in supplies]
        for flop in cell.flops:
            node = f"v({bench.node(flop.output)})"
            commands += [f"meas tran low_{flop.output.lower()} min {node} from={begin:.9g} to={stop:.9g}",
                         f"meas tran high_{flop.output.lower()} max {node} from={begin:.9g} to={stop:.9g}"]
        names = [f"q_{port.lower()}" for port in supplies]
        names += [f"{bound}_{flop.output.lower()}" for flop in cell.flops for bound in ("low", "high")]
        try:
            found = values(session.send(commands), names)
        finally:
            session.send(["destroy all"])
        still_held(found, cell, self.stored, vdd, "during the measured cycles")
        return -sum(found[f"q_{port.lower()}"] * runs.supply_volts(port, vdd) for port in supplies) / self.cycles

    @property
    def runs(self):
        return 1


# LEAKAGE OF HELD STATES

@dataclass
class Point:
    stored: tuple  # Q0, Q1
    levels: tuple  # D0, D1
    current: float  # A from VPWR and VPB
    power: float  # W from every source


def nodesets(raw, bench, where):
    """Last value of every net of the bench's instance, named as in the hold deck."""
    prefix, outputs = f"v(x{bench.index}.", {f"v({bench.node(pin)})": pin for pin in bench.outputs}
    found = {}
    for name, wave in raw.items():
        if name.startswith(prefix) and "#" not in name:
            found[f"{HELD}.{name[len(prefix):-1]}"] = float(wave[-1])
        elif name in outputs:
            found[net(outputs[name])] = float(wave[-1])
    if len(found) <= len(outputs):
        raise DffCompareError(f"{where}: the stored state holds no inner net of x{bench.index}")
    return found


def net(port):
    return f"h_{port.lower()}"


def hold_names(cell):
    sources = runs.fed(cell) + [pin.name for pin in cell.inputs]
    return [f"i(v{net(port)})" for port in sources] + [f"v({net(pin.name)})" for pin in cell.outputs]


def hold_deck(bench, corner, stored, found, levels):
    """One instance holding stored with CLK low, and an operating point for each D level in turn."""
    cell = bench.cell
    lines = [f"* {cell.name} holding {pair_text(stored.values())} at {corner.label}", corner.models(),
             f'.include "{Path(bench.netlist).resolve()}"', f".temp {corner.temp}", HOLD_OPTIONS,
             f"{HELD} {' '.join(net(port) for port in cell.ports)} {cell.name}"]
    volts = {port: runs.supply_volts(port, corner.vdd) for port in cell.supplies} | {cell.clock: 0.0}
    volts |= {pin: level * corner.vdd for pin, level in stored.items()}
    lines += [f"v{net(port)} {net(port)} 0 {value:.6g}" for port, value in volts.items()]
    lines += [f".nodeset v({node})={value:.6g}" for node, value in sorted(found.items())]
    lines += [".control", "set num_threads=1"]
    for k, level in enumerate(levels):
        lines += [f"alter v{net(pin)} = {value * corner.vdd:.6g}" for pin, value in level.items()]
        lines += ["op", f"print {' '.join(hold_names(cell))}", f"echo @@held{k}@@"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_hold(text, cell, stored, levels, vdd, where):
    """A Point for each D level from the operating points printed in turn. A lost state or a missing value raises."""
    points, begin = [], 0
    for k, level in enumerate(levels):
        end = text.find(f"@@held{k}@@", begin)
        if end < 0:
            raise MeasurementError(f"{where}: no operating point with D {pair_text(level.values())}")
        found = values(text[begin:end], hold_names(cell))
        begin = end + len(f"@@held{k}@@")
        for flop in cell.flops:
            volts = found[f"v({net(flop.output)})"]
            if not sequential.settled(volts, stored[flop.data], vdd):
                raise MeasurementError(f"{where}: {flop.output} is {volts:.3g} V with D {pair_text(level.values())}, "
                                       f"which should hold {stored[flop.data]}")
        volts = {port: runs.supply_volts(port, vdd) for port in runs.fed(cell)}
        volts |= {cell.clock: 0.0} | {pin: value * vdd for pin, value in level.items()}
        currents = {port: -found[f"i(v{net(port)})"] for port in volts}
        points.append(Point(tuple(stored[flop.data] for flop in cell.flops), tuple(level[flop.data] for flop in cell.flops),
                            sum(currents[port] for port in runs.fed(cell)),
                            sum(currents[port] * volts[port] for port in volts)))
    return points


def data_levels(cell):
    return logic.vectors([flop.data for flop in cell.flops])


@dataclass
class StoredStates:
    """Net voltages that a transient leaves 1 ms after storing each pair, with D held at it."""

    cell: str
    pairs: list  # data pin -> level

    def run(self, session, limit, bench, vdd):
        cell = bench.cell
        raw = session.folder / "store.raw"
        sets = []
        for stored in self.pairs:
            raw.unlink(missing_ok=True)
            sequential.simulate(session, limit, bench, vdd, sequential.stored_first(cell, stored), LOAD,
                                sequential.LEAKAGE_STOP, gmin=1e-15, longest=sequential.LEAKAGE_STEP)
            try:
                session.send([f"write {raw.name}"])
            finally:
                session.send(["destroy all"])
            if not raw.is_file():
                raise DffCompareError(f"{raw}: ngspice wrote no raw file")
            found = read_raw(raw)
            for flop in cell.flops:
                volts = float(found[f"v({bench.node(flop.output)})"][-1])
                if not sequential.settled(volts, stored[flop.data], vdd):
                    raise MeasurementError(f"{cell.name}: {flop.output} is {volts:.3g} V after storing {stored[flop.data]}")
            sets.append(nodesets(found, bench, raw))
        return sets

    @property
    def runs(self):
        return len(self.pairs)


def hold(bench, corner, pairs, sets, folder, limit):
    """Points of every stored pair and D level, from one batch ngspice per pair in folder, which no other ngspice
    may use meanwhile.

    The nodesets must be in the deck, and a deck sourced into a running session makes every later reset and source
    slower, so these run on their own once the sessions are closed. Each deck holds one instance, seeded from a
    state settled for 1 ms. With several instances in one matrix, or with seeds taken a few nanoseconds after the
    clock, the operating point of the tdff2_1 schematic at tt left the stored state.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    levels = data_levels(bench.cell)
    points = []
    for stored, found in zip(pairs, sets):
        name = f"hold_{bench.cell.name}_{''.join(str(level) for level in stored.values())}"
        (folder / f"{name}.sp").write_text(hold_deck(bench, corner, stored, found, levels))
        for _ in levels:
            limit.take(bench.cell.name)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True, text=True)
        text = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(text)
        bad = errors(text)
        if done.returncode or bad:
            raise SpiceError(f"{folder / name}.sp: {'; '.join(bad[:3]) or f'exit status {done.returncode}'}")
        if re.search(r"non-?existent", text, re.I):
            raise DffCompareError(f"{folder / name}.sp: a nodeset names no node")
        points += read_hold(text, bench.cell, stored, levels, corner.vdd, f"{folder / name}.sp")
    return points


# TASKS AND RESULTS

@dataclass
class Figures:
    design: str
    delays: dict = field(default_factory=dict)  # (output, edge) -> s
    constraints: dict = field(default_factory=dict)  # (kind, edge) -> {data pin: s}
    energy: dict = field(default_factory=dict)  # stored pair -> J per cycle
    leakage: list = field(default_factory=list)  # Point of each state


def plan(cell, counts, lock):
    tasks = []
    for kind in ("setup", "hold"):
        held = {flop.data: sequential.held_levels(cell, flop) for flop in cell.flops}
        tasks += [Counted(sequential.Constraint(cell.name, kind, cell.flops, edge, [SLEW], LOAD, held), "constraint",
                          counts, lock)
                  for edge in (1, 0)]
    tasks.append(Counted(StoredStates(cell.name, data_levels(cell)), "leakage", counts, lock))
    tasks += [Counted(ClockEnergy(cell.name, stored), "energy", counts, lock) for stored in data_levels(cell)]
    for flop in cell.flops:
        tasks += [Counted(sequential.ClockRow(cell.name, flop, edge, SLEW, [LOAD]), "clock", counts, lock) for edge in (1, 0)]
    return tasks


def collect(cell, design, tasks, results):
    found = Figures(design)
    for counted, result in zip(tasks, results):
        task = counted.task
        if task.cell != cell.name:
            continue
        if isinstance(task, sequential.ClockRow):
            found.delays[task.flop.output, task.edge] = result[0][0]
        elif isinstance(task, sequential.Constraint):
            found.constraints[task.kind, task.edge] = {pin: table[0][0] for pin, table in result.items()}
        elif isinstance(task, ClockEnergy):
            found.energy[tuple(task.stored[flop.data] for flop in cell.flops)] = result
    return found


@dataclass
class CornerRun:
    corner: object
    figures: dict  # design -> Figures
    counts: dict  # (cell, kind) -> analyses
    caps: dict  # cell -> cap
    seconds: float
    folder: Path


def run_corner(corner, netlists, work, jobs):
    cells = [pair_cell(OURS, "tdff2_1"), pair_cell(KIT_PAIR, KIT_LABEL)]
    benches = [runs.Bench(index, cell, netlist.path) for index, (cell, netlist) in enumerate(zip(cells, netlists))]
    counts, lock = {}, threading.Lock()
    tasks, caps = [], {}
    for cell in cells:
        planned = plan(cell, counts, lock)
        tasks += planned
        caps[cell.name] = RUN_FACTOR * (sum(task.runs for task in planned) + len(data_levels(cell)) ** 2)  # with the operating points
    limit = RunLimit(caps)
    folder = work / corner.name
    started = time.monotonic()
    results = runs.run_all(tasks, benches, corner, folder, jobs, limit)
    figures = {cell.name: collect(cell, netlist.design, tasks, results) for cell, netlist in zip(cells, netlists)}

    # OPERATING POINTS, ONCE THE SESSIONS ARE CLOSED
    sets = {counted.cell: result for counted, result in zip(tasks, results) if isinstance(counted.task, StoredStates)}
    with ThreadPoolExecutor(max_workers=min(jobs, len(benches))) as pool:
        held = {bench.cell.name: pool.submit(hold, bench, corner, data_levels(bench.cell), sets[bench.cell.name],
                                             folder / f"worker{bench.index % jobs}",
                                             Tally(limit, (bench.cell.name, "leakage"), counts, lock))
                for bench in benches}
        for name, job in held.items():
            figures[name].leakage = job.result()
    seconds = time.monotonic() - started
    return CornerRun(corner, {found.design: found for found in figures.values()}, counts, caps, seconds, folder)


# REPORT

SAME_BIT = 1e-12  # constraints of the two bits closer than this are one value


def ps(value):
    return f"{value * 1e12:.1f}"


def ratio(ours, theirs):
    return f"{ours / theirs:.2f}" if ours is not None and theirs else "-"


def row(cells):
    return "| " + " | ".join(cells) + " |"


def pair_text(levels):
    return " ".join(str(level) for level in levels)


def state_text(point):
    return f"Q {pair_text(point.stored)}, D {pair_text(point.levels)}"


def chosen(key, ties, text):
    return text(key) + (f" (within {RESOLUTION:.0%}: {'; '.join(text(tie) for tie in ties)})" if ties else "")


def run_name(corner, kind):
    return f"{corner.name}-{kind}"


def worst_bit(values):
    """(largest constraint, the data pins that reach it)."""
    top = max(values.values())
    return top, [pin for pin, value in values.items() if top - value < SAME_BIT]


BENCHES = {
    "clock": "clock-to-Q (`sequential.ClockRow`), D moved long before the edge",
    "constraint": "setup and hold search (`sequential.Constraint`), both bits side by side and each bit alone, D0 "
                  "with D1 at 0 and D1 with D0 at 1",
    "energy": f"CLK toggled every {PERIOD * 1e9:g} ns with D held",
    "leakage": "1 ms transient per stored pair, then operating points with CLK low",
}


def markdown(corner_runs, netlists, areas, jobs, seconds):
    ours, kit = netlists
    lines = [f"<!-- Generated by python3 -m tritbank.dff_compare from {shown(ours.source)} and {shown(kit.source)}; "
             "do not edit -->",
             f"# {OURS} against {KIT_LABEL}", "",
             f"{OURS} stores a trit as its bit pair (P on Q0, N on Q1) in two rising-edge flip-flops that share one "
             f"clock driver. We set it beside two of the kit's {KIT_FLOP.name} on one clock, wrapped in a subcircuit "
             f"with the ports of {OURS}, so that both designs sit in one deck and see the same sources, loads and "
             "measurements. The benches are those of our characteriser (`tritbank/characterize/sequential.py`), run "
             "on the kit's combined models.", "",
             f"Every edge has a slew of {SLEW * 1e9:g} ns (20 to 80 %) and each Q carries {LOAD * 1e15:.2f} fF, the "
             "middle point of the Liberty grid.", "",
             "- Clock-to-Q is taken at 50 % of VPWR for each bit and edge.",
             "- Setup and hold are the least values at which Q takes the new level and clock-to-Q stays within 1.1 "
             "times its value with ample setup and hold, the definition of the characteriser. Each is the greater of "
             "the value with both bits moving and that of the bit moving alone, D0 with D1 at 0 and D1 with D0 at 1. The "
             "worse bit is given.",
             f"- The clock energy is drawn from VPWR and VPB over {CYCLES} cycles that follow one settling cycle, "
             f"divided by {CYCLES}, with D held at the stored pair.",
             "- Leakage is an operating point with CLK low (gmin 1e-15 S, abstol 1e-15 A, reltol 1e-6), seeded with "
             "nodesets from a 1 ms transient that stored the pair. Its current is that of VPWR and VPB, and its power "
             "also counts the D and CLK sources.",
             f"- The worst state has the largest energy or leakage power. A state within {RESOLUTION:.0%} of it is "
             "named with it as a tie.", "",
             "## Netlists", "",
             "| design | netlist | bench copy |", "|---|---|---|",
             row([OURS, ours.described, f"`{shown(ours.path)}`"]),
             row([KIT_LABEL, kit.described, f"`{shown(kit.path)}`"]), ""]
    if ours.kind == "schematic":
        lines += [f"The schematic of {OURS} has no diffusion areas and no wiring capacitance, while the kit flop is "
                  f"extracted. The delays, energy and junction leakage of {OURS} are therefore optimistic until the "
                  "comparison is run on its extraction.", ""]

    # RUNS
    lines += ["## Runs", "",
              f"Each corner ran on {jobs} workers, each with one ngspice process and its own run folder. The operating "
              "points ran afterwards as batch ngspice runs in the same folders, one per stored pair, once the "
              "workers had closed. An analysis below is one transient or one operating point. The cap on the analyses "
              f"of each design at a corner is {RUN_FACTOR} times the planned count. The whole comparison took "
              f"{seconds / 60:.1f} min.", "",
              f"| run | bench | corner | netlists | analyses, {OURS} | analyses, {KIT_LABEL} | folder |",
              "|---|---|---|---|---|---|---|"]
    used = f"{OURS} {ours.kind}, {KIT_FLOP.name.removeprefix('sky130_fd_sc_hd__')} {kit.kind}"
    for corner_run in corner_runs:
        corner = corner_run.corner
        for kind, bench in BENCHES.items():
            lines.append(row([run_name(corner, kind), bench, corner.label, used,
                              str(corner_run.counts.get((OURS, kind), 0)), str(corner_run.counts.get((KIT_PAIR, kind), 0)),
                              f"`{shown(corner_run.folder)}`"]))
    lines += ["", f"| corner | analyses, {OURS} | analyses, {KIT_LABEL} | cap each | time |", "|---|---|---|---|---|"]
    for corner_run in corner_runs:
        counts = totals(corner_run)
        lines.append(row([corner_run.corner.label, str(counts[OURS]), str(counts[KIT_PAIR]),
                          str(max(corner_run.caps.values())), f"{corner_run.seconds:.0f} s"]))

    # AREA
    area = f"{areas[OURS]:.2f}" if areas[OURS] is not None else "no LEF yet"
    lines += ["", "## Area", "", "| design | area (um2) | from |", "|---|---|---|",
              row([OURS, area, f"SIZE in `{shown(LEF)}`"]),
              row([KIT_LABEL, f"{areas[KIT_LABEL]:.2f}", "2 x SIZE in the kit's `sky130_fd_sc_hd.lef`"]),
              row(["ratio", ratio(areas[OURS], areas[KIT_LABEL]), ""]), ""]
    for corner_run in corner_runs:
        lines += corner_section(corner_run)
    return "\n".join(lines)


def corner_section(corner_run):
    corner = corner_run.corner
    ours, kit = corner_run.figures[OURS], corner_run.figures[KIT_LABEL]
    lines = [f"## {corner.label}", "",
             f"| figure | {OURS} | {KIT_LABEL} | ratio | run |", "|---|---|---|---|---|"]
    for output in ("Q0", "Q1"):
        for edge, word in ((1, "rise"), (0, "fall")):
            a, b = ours.delays[output, edge], kit.delays[output, edge]
            lines.append(row([f"clock-to-{output} {word} (ps)", ps(a), ps(b), ratio(a, b), run_name(corner, "clock")]))
    for kind in ("setup", "hold"):
        for edge, word in ((1, "rising"), (0, "falling")):
            cells = [f"{kind}, D {word} (ps)"]
            for found in (ours, kit):
                value, pins = worst_bit(found.constraints[kind, edge])
                cells.append(f"{ps(value)} ({', '.join(pins)})")
            lines.append(row(cells + ["-", run_name(corner, "constraint")]))
    energy = [worst(found.energy) for found in (ours, kit)]
    values = [found.energy[key] for found, (key, _) in zip((ours, kit), energy)]
    lines.append(row(["clock energy per cycle, worst state (fJ)", *(f"{value * 1e15:.2f}" for value in values),
                      ratio(*values), run_name(corner, "energy")]))
    leakage = [worst({k: point.power for k, point in enumerate(found.leakage)}) for found in (ours, kit)]
    values = [found.leakage[key].power for found, (key, _) in zip((ours, kit), leakage)]
    lines.append(row(["leakage power, worst state (pW)", *(f"{value * 1e12:.2f}" for value in values),
                      ratio(*values), run_name(corner, "leakage")]))

    # ENERGY BY STATE
    lines += ["", f"Clock energy per cycle at {corner.label} (run {run_name(corner, 'energy')}):", "",
              f"| stored Q0 Q1 | trit | {OURS} (fJ) | {KIT_LABEL} (fJ) |", "|---|---|---|---|"]
    for stored in ours.energy:
        lines.append(row([pair_text(stored), TRITS[stored], f"{ours.energy[stored] * 1e15:.2f}",
                          f"{kit.energy[stored] * 1e15:.2f}"]))
    lines.append("")
    for found, (key, ties) in zip((ours, kit), energy):
        lines.append(f"- Worst state of {found.design}: "
                     + chosen(key, ties, lambda stored: f"Q {pair_text(stored)} at {found.energy[stored] * 1e15:.2f} fJ") + ".")

    # LEAKAGE BY STATE
    lines += ["", f"Leakage with CLK low at {corner.label} (run {run_name(corner, 'leakage')}):", "",
              f"| stored Q0 Q1 | trit | D0 D1 | {OURS} (pA) | {OURS} (pW) | {KIT_LABEL} (pA) | {KIT_LABEL} (pW) |",
              "|---|---|---|---|---|---|---|"]
    for a, b in zip(ours.leakage, kit.leakage):
        if (a.stored, a.levels) != (b.stored, b.levels):
            raise DffCompareError("the two designs' leakage states are not in one order")
        lines.append(row([pair_text(a.stored), TRITS[a.stored], pair_text(a.levels), f"{a.current * 1e12:.3f}",
                          f"{a.power * 1e12:.3f}", f"{b.current * 1e12:.3f}", f"{b.power * 1e12:.3f}"]))
    lines.append("")
    for found, (key, ties) in zip((ours, kit), leakage):
        lines.append(f"- Worst state of {found.design}: "
                     + chosen(key, ties, lambda k: f"{state_text(found.leakage[k])} at {found.leakage[k].power * 1e12:.3f} pW")
                     + ".")
    return lines + [""]


# COMMAND

def pairs(items):
    found = {}
    for item in items or []:
        name, equals, value = item.partition("=")
        if not equals or name not in (OURS, KIT_FLOP.name) or not value:
            raise DffCompareError(f"--netlist takes {OURS}=PATH or {KIT_FLOP.name}=PATH, not {item!r}")
        found[name] = value
    return found


def areas_of(lef):
    kit = 2 * kit_area(KIT_FLOP.name)
    return {OURS: lef_area(lef, OURS) if Path(lef).is_file() else None, KIT_LABEL: kit}


def totals(corner_run):
    """Analyses of each design at one corner."""
    found = dict.fromkeys((OURS, KIT_PAIR), 0)
    for (cell, _), count in corner_run.counts.items():
        found[cell] += count
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tritbank.dff_compare",
                                     description=f"{OURS} beside {KIT_LABEL}, at tt and ss.")
    parser.add_argument("--out", default="doc/dff_compare.md", help="default: %(default)s")
    parser.add_argument("--netlist", action="append", metavar="CELL=PATH",
                        help=f"{OURS} (default: {shown(EXTRACTED)}, else {shown(SCHEMATIC)}) or {KIT_FLOP.name} "
                             "(default: extracted by signoff)")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=sorted(CORNERS))
    parser.add_argument("--work", default=str(WORK), help="run folders (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="workers, one ngspice each (default: %(default)s)")
    options = parser.parse_args(argv)

    started = time.monotonic()
    try:
        if options.jobs < 1:
            raise DffCompareError("--jobs must be at least 1")
        given, work = pairs(options.netlist), Path(options.work)
        netlists = [our_netlist(given.get(OURS), work / "netlists"), kit_netlist(given.get(KIT_FLOP.name), work / "netlists")]
        areas = areas_of(LEF)
        corner_runs = []
        for name in options.corners:
            corner_runs.append(run_corner(CORNERS[name], netlists, work, options.jobs))
            print(f"{name}: " + ", ".join(f"{cell} {count} analyses" for cell, count in totals(corner_runs[-1]).items())
                  + f" in {corner_runs[-1].seconds:.0f} s")
        seconds = time.monotonic() - started
        text = markdown(corner_runs, netlists, areas, options.jobs, seconds)
        out = Path(options.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (CharacterizeError, CompareError, OSError, ValueError) as error:
        print(f"dff_compare: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out} in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
