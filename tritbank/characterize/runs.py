"""The simulations behind each table, and the workers that share them out."""

import queue
import threading
from dataclasses import dataclass, field
from pathlib import Path

from ..catalog import MID_SUPPLY
from . import logic
from .corners import DELAY_THRESHOLD, SLEW_LOWER, SLEW_UPPER
from .errors import CharacterizeError, MeasurementError
from .ngspice import Session, values

POWERED = ("VPWR", "VPB")
START = 50e-12  # input edges begin here, after the operating point
FIRST_GUESS = 0.5e-9  # time allowed after an edge when nothing better is known
SETTLE_SLEWS = 3  # a run lasts this many output slews past the last threshold
MAX_TRIES = 6  # runs of one point, each four times longer than the last
STEPS = 400  # the longest time step is the run's length over this
CAPACITANCE_SLEW = 50e-12
LEVEL_MARGIN = 0.1  # a settled output lies within this share of the swing from its rail


def greatest(candidates):
    """The (key, value) with the largest value; the first of equals."""
    if not candidates:
        raise CharacterizeError("nothing to choose from")
    return max(candidates, key=lambda candidate: candidate[1])


def supply_volts(port, vdd):
    if port == MID_SUPPLY:
        return vdd / 2
    return vdd if port in POWERED else 0.0


def fed(cell):
    """Supplies above ground, whose charge counts in energy and leakage."""
    return [port for port in cell.supplies if supply_volts(port, 1.0) > 0]


# BENCH IN THE WORKER DECK

@dataclass
class Bench:
    index: int
    cell: object
    netlist: Path

    def node(self, port):
        return f"c{self.index}_{port.lower()}"

    def source(self, port):
        return f"v{self.node(port)}"

    def load(self, pin):
        return f"cl{self.index}_{pin.lower()}"

    @property
    def inputs(self):
        return [pin.name for pin in self.cell.inputs]

    @property
    def outputs(self):
        return [pin.name for pin in self.cell.outputs]

    def lines(self, vdd):
        ports = " ".join(self.node(port) for port in self.cell.ports)
        lines = [f"x{self.index} {ports} {self.cell.name}"]
        lines += [f"{self.source(port)} {self.node(port)} 0 {supply_volts(port, vdd):.6g}" for port in self.cell.supplies]
        lines += [f"{self.source(pin)} {self.node(pin)} 0 pwl(0 0 1 0)" for pin in self.inputs]
        lines += [f"{self.load(pin)} {self.node(pin)} 0 1f" for pin in self.outputs]
        return lines


def deck(benches, corner):
    """One circuit with every cell of the run, each with its own sources, so that one model load serves all."""
    lines = [f"* tritbank characterisation at {corner.label}", corner.models()]
    lines += [f'.include "{Path(bench.netlist).resolve()}"' for bench in benches]
    lines += [f".temp {corner.temp}", ".option klu method=gear reltol=1e-4 chgtol=1e-16 noinit"]
    for bench in benches:
        lines += bench.lines(corner.vdd)
    return "\n".join(lines + [".end"]) + "\n"


# ONE TRANSIENT RUN

@dataclass
class Edge:
    delays: dict = field(default_factory=dict)  # output -> s from the input's 50 %
    transitions: dict = field(default_factory=dict)  # output -> s between 20 % and 80 %
    energy: float = 0.0  # J from VPWR, VPB and VMID, less leakage and the loads' CV^2/2
    charges: dict = field(default_factory=dict)  # moving input -> C its source delivered


def pwl(points):
    return "[ " + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + " ]"


def transient(session, limit, bench, vdd, before, after, slew, load, guess=FIRST_GUESS):
    """Move the inputs from before to after in one straight ramp and measure what follows."""
    cell = bench.cell
    function = {output: logic.Function(text) for output, text in cell.function.items()}
    switching = {}
    for output in bench.outputs:
        old, new = function[output](before), function[output](after)
        if old != new:
            switching[output] = new
    moving = [pin for pin in bench.inputs if before[pin] != after[pin]]
    ramp = slew / (SLEW_UPPER - SLEW_LOWER)
    middle, ramp_end = START + ramp / 2, START + ramp

    # A reset before every run drops what earlier runs left in the circuit, so that results don't depend on which
    # worker ran what before.
    setup = ["reset"]
    for pin in bench.inputs:
        old, new = before[pin] * vdd, after[pin] * vdd
        points = [(0, old), (START, old), (ramp_end, new)] if pin in moving else [(0, old), (1, old)]
        setup.append(f"alter @{bench.source(pin)}[pwl] = {pwl(points)}")
    setup += [f"alter {bench.load(pin)} = {load:.6g}" for pin in bench.outputs]

    stop = ramp_end + guess
    for _ in range(MAX_TRIES):
        limit.take(cell.name)
        tried = stop
        step = stop / STEPS
        probes, names = ["let tend = time[length(time)-1]"], ["tend"]
        for k, pin in enumerate(switching):
            probes += [f"let vstart{k} = v({bench.node(pin)})[0]", f"let vend{k} = v({bench.node(pin)})[length(time)-1]"]
            names += [f"vstart{k}", f"vend{k}"]
        text = session.send([*setup, f"tran {step:.6g} {stop:.9g} 0 {step:.6g}", *probes, f"print {' '.join(names)}"])
        ends = values(text, names)
        if abs(ends["tend"] - stop) > 1e-3 * stop:
            raise MeasurementError(f"{cell.name}: the run stopped at {ends['tend']:.4g} s, short of {stop:.4g} s")
        for k, pin in enumerate(switching):
            if not past(ends[f"vstart{k}"], 1 - switching[pin], vdd):
                raise MeasurementError(f"{cell.name}: {pin} starts at {ends[f'vstart{k}']:.3g} V at {logic.when(before)}, "
                                       f"which does not fit {pin} = {cell.function[pin]}")
        unfinished = [pin for k, pin in enumerate(switching) if not past(ends[f"vend{k}"], switching[pin], vdd)]
        if unfinished:
            session.send(["destroy all"])
            stop = ramp_end + 4 * (stop - ramp_end)
            continue

        edge, latest = measure(session, bench, vdd, switching, moving, middle, ends["tend"], load)
        session.send(["destroy all"])
        if stop >= latest:
            return edge
        stop = ramp_end + 1.5 * (latest - ramp_end)
    raise MeasurementError(f"{cell.name}: the outputs did not settle within {MAX_TRIES} runs (the last lasted {tried * 1e9:.3g} ns)")


def past(volts, edge, vdd):
    return volts >= SLEW_UPPER * vdd if edge else volts <= SLEW_LOWER * vdd


def measure(session, bench, vdd, switching, moving, middle, stop, load):
    """(Edge, the least stop time that leaves every output settled)."""
    commands, names, totals = [], [], []
    for k, (pin, edge) in enumerate(switching.items()):
        direction = "rise" if edge else "fall"
        for name, share in (("low", SLEW_LOWER), ("mid", DELAY_THRESHOLD), ("high", SLEW_UPPER)):
            commands.append(f"meas tran {name}{k} when v({bench.node(pin)})={share * vdd:.6g} {direction}=1")
            names.append(f"{name}{k}")
    supplies = fed(bench.cell)
    sources = [*supplies, *moving]
    for k, port in enumerate(sources):
        current = f"i({bench.source(port)})"
        commands += [f"let q{k} = integ({current})[length(time)-1]", f"let ia{k} = {current}[0]",
                     f"let ib{k} = {current}[length(time)-1]"]
        totals += [f"q{k}", f"ia{k}", f"ib{k}"]
    found = values(session.send([*commands, f"print {' '.join(totals)}"]), names + totals)

    # CROSSINGS
    edge, latest, crossings = Edge(), 0.0, []
    for k, pin in enumerate(switching):
        low, mid, high = (found[f"{name}{k}"] for name in ("low", "mid", "high"))
        edge.delays[pin] = mid - middle
        edge.transitions[pin] = abs(high - low)
        latest = max(latest, max(low, high) + SETTLE_SLEWS * abs(high - low))
        crossings.append(mid)

    # CHARGE LESS THE STANDING CURRENT OF EACH STATE
    # VMID is charged at vdd/2 like any other supply, so the energy is that from VPWR, VPB and VMID less leakage.
    # A supply's standing current is taken to switch when the outputs cross 50 %, not the input, because in tsti_1
    # it is tens of microamps between a rail and VMID and would otherwise swamp the switching energy.
    turn = sum(crossings) / len(crossings) if crossings else middle
    delivered = {}
    for k, port in enumerate(sources):
        total, before, after = (-found[f"{name}{k}"] for name in ("q", "ia", "ib"))
        at = turn if port in supplies else middle
        delivered[port] = total - before * at - after * (stop - at)
    edge.energy = sum(supply_volts(port, vdd) * delivered[port] for port in supplies)
    edge.energy -= len(switching) * load * vdd**2 / 2
    edge.charges = {pin: delivered[pin] for pin in moving}
    return edge, latest


# TASKS

@dataclass
class Row:
    """One arc and output edge at one input slew, over every load."""

    cell: str
    arc: logic.Arc
    edge: int  # 1 when the output rises
    slew: float
    loads: list

    def run(self, session, limit, bench, vdd):
        level = self.arc.rises_with if self.edge else 1 - self.arc.rises_with
        before, after = self.arc.levels(1 - level), self.arc.levels(level)
        found, guess = [], FIRST_GUESS
        for load, heavier in zip(self.loads, self.loads[1:] + [None]):
            edge = transient(session, limit, bench, vdd, before, after, self.slew, load, guess)
            delay, transition = edge.delays[self.arc.output], edge.transitions[self.arc.output]
            found.append((delay, transition, edge.energy))

            # The next load takes about as much longer to settle as it is heavier.
            if heavier is not None:
                guess = max(FIRST_GUESS / 5, (abs(delay) + (SETTLE_SLEWS + 2) * transition) * heavier / load)
        return found

    @property
    def runs(self):
        return len(self.loads)


@dataclass
class Capacitance:
    """One input edge with the other inputs held, at a quick slew and the lightest load."""

    cell: str
    pin: str
    edge: int  # 1 when the input rises
    side: tuple
    load: float
    together: tuple = ()  # pins that flip with this one, whose charge is not counted

    def run(self, session, limit, bench, vdd):
        arc = logic.Arc("", self.pin, self.side, 0, self.together)
        before, after = arc.levels(1 - self.edge), arc.levels(self.edge)
        edge = transient(session, limit, bench, vdd, before, after, CAPACITANCE_SLEW, self.load)
        return abs(edge.charges[self.pin]) / vdd

    @property
    def runs(self):
        return 1


@dataclass
class Leakage:
    """The DC power of every input state."""

    cell: str
    states: int

    def run(self, session, limit, bench, vdd):
        cell = bench.cell
        functions = {output: logic.Function(text) for output, text in cell.function.items()}
        supplies = fed(cell)
        sources = supplies + bench.inputs
        found = []
        for levels in logic.states(cell):
            limit.take(cell.name)
            commands = ["reset"]
            for pin, level in levels.items():
                commands.append(f"alter @{bench.source(pin)}[pwl] = {pwl([(0, level * vdd), (1, level * vdd)])}")
            names = [f"i({bench.source(port)})" for port in sources] + [f"v({bench.node(pin)})" for pin in bench.outputs]

            # At the default gmin of 1e-12 S the junction shunts carry more than an off inverter leaks, so the
            # operating point is taken at 1e-15 S and the default put back for the transient runs.
            commands += ["option gmin=1e-15", "op", f"print {' '.join(names)}", "option gmin=1e-12"]
            printed = values(session.send(commands), names)
            session.send(["destroy all"])
            for pin in bench.outputs:
                volts, wanted = printed[f"v({bench.node(pin)})"], functions[pin](levels)
                if abs(volts - wanted * vdd) > LEVEL_MARGIN * vdd:
                    raise MeasurementError(f"{cell.name} at {logic.when(levels)}: {pin} is {volts:.3g} V, expected {wanted * vdd:g} V")
            volts = {port: supply_volts(port, vdd) for port in supplies} | {pin: level * vdd for pin, level in levels.items()}
            watts = sum(-printed[f"i({bench.source(port)})"] * volts[port] for port in sources)
            found.append((logic.when(levels), watts))
        return found

    @property
    def runs(self):
        return self.states


def plan(cell, slews, loads):
    """Every task of a cell, and how many ngspice analyses they take when nothing is run again."""
    tasks = []
    for arc in logic.arcs(cell):
        for edge in (1, 0):
            tasks += [Row(cell.name, arc, edge, slew, list(loads)) for slew in slews]
    for pin in cell.inputs:
        for side, together in logic.moves(cell, pin.name):
            tasks += [Capacitance(cell.name, pin.name, edge, tuple(side.items()), loads[0], together) for edge in (1, 0)]
    tasks.append(Leakage(cell.name, len(logic.states(cell))))
    return tasks, sum(task.runs for task in tasks)


# WORKERS

def run_all(tasks, benches, corner, folder, jobs, limit, text=None):
    """Results of the tasks, in order. Each worker keeps one ngspice process for all its tasks, on text, else the
    deck of the benches at the corner."""
    by_cell = {bench.cell.name: bench for bench in benches}
    text = text or deck(benches, corner)
    work = queue.Queue()
    for index, task in enumerate(tasks):
        work.put((index, task))
    results, failures, stop = [None] * len(tasks), [], threading.Event()

    def worker(number):
        session = None
        try:
            while not stop.is_set():
                try:
                    index, task = work.get_nowait()
                except queue.Empty:
                    return
                if session is None:
                    session = Session(Path(folder) / f"worker{number}", text)
                results[index] = task.run(session, limit, by_cell[task.cell], corner.vdd)
        except Exception as error:
            failures.append(error)
            stop.set()
        finally:
            if session is not None:
                session.close()

    threads = [threading.Thread(target=worker, args=(number,)) for number in range(max(1, min(jobs, len(tasks))))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]
    return results
