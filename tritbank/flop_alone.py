import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import catalog
from .characterize import runs, sequential
from .characterize.constraints import search
from .characterize.corners import CORNERS
from .characterize.errors import CharacterizeError
from .characterize.netlist import read_subckt
from .characterize.ngspice import RunLimit
from .verilog import CLOCK_SLEW, DATA_SLEW, LibertyError, _cell_pin, _one, _timing, read_grid, read_liberty

ROOT = Path(__file__).resolve().parents[1]
CELL = "tdff2_1"
HELD = 0  # level that the other data pins store and keep, as in a trit change into or out of 0 on the bit pair
CHECKED_SLEW = 0.1225  # ns, the data slew of the column of each table that is checked, at every clock slew
SHARE = 0.05  # of the Liberty figure
FLOOR = 2e-12  # s, where it is more than the share
RUN_FACTOR = 6  # cap on runs, as a multiple of the planned; a miss takes a search of its own
KINDS = ("setup", "hold")
TABLES = {1: "rise_constraint", 0: "fall_constraint"}
OPTIONS = ".option klu method=gear reltol=1e-4 chgtol=1e-16 noinit"


class AloneError(CharacterizeError):
    pass


def tolerance(value):
    """How far a constraint may lie above its Liberty figure: 5 % of it or 2 ps, whichever is more."""
    return max(SHARE * abs(value), FLOOR)


@dataclass(frozen=True)
class Case:
    kind: str  # setup, hold
    edge: int  # 1 when the constrained data edge rises
    flop: object
    held: tuple  # (data pin, level) of the other bits
    clock: float  # s
    data: float  # s
    liberty: float  # s

    @property
    def allowed(self):
        return self.liberty + tolerance(self.liberty)

    @property
    def captured(self):
        return self.edge if self.kind == "setup" else 1 - self.edge

    @property
    def point(self):
        """Cases of one point store the same level and share a reference run."""
        return self.flop.data, self.held, self.clock, self.data, self.captured

    def __str__(self):
        held = ", ".join(f"{pin} held at {level}" for pin, level in self.held)
        return (f"{self.kind} of {self.flop.data} {'rising' if self.edge else 'falling'} with {held}, "
                f"clock {self.clock * 1e9:g} ns, data {self.data * 1e9:g} ns")


@dataclass(frozen=True)
class Result:
    case: Case
    needed: float = None  # s, found only where the case fails at its allowed figure

    @property
    def short(self):
        """How far the need lies past the allowed figure, s; 0 for a case that works there."""
        return 0.0 if self.needed is None else self.needed - self.case.allowed

    def line(self):
        case = self.case
        if self.needed is None:
            return f"{case}: works at {case.allowed * 1e12:.1f} ps (Liberty {case.liberty * 1e12:.1f} ps)"
        return (f"{case}: MISS, needs {self.needed * 1e12:.1f} ps against {case.liberty * 1e12:.1f} ps in Liberty, "
                f"{(self.needed - case.liberty) * 1e12:.1f} ps short, {self.short * 1e12:.1f} ps past the tolerance")


def worst(results):
    """The result furthest past its tolerance; the first of equals."""
    if not results:
        raise AloneError("no case was checked")
    top = results[0]
    for result in results[1:]:
        if result.short > top.short:
            top = result
    return top


# LIBERTY

def cases(library, cell):
    """The entries of the setup and hold tables of each bit at CHECKED_SLEW, with the other data pins at HELD."""
    found = []
    for kind in KINDS:
        for flop in cell.flops:
            where = f"cell {cell.name} {kind} of {flop.data} on {cell.clock}"
            timing = _timing(_cell_pin(library, cell.name, flop.data), cell.clock, f"{kind}_rising", where)
            for edge, table in TABLES.items():
                clocks, datas, rows = read_grid(library, _one(timing, table, where), f"{where} {table}",
                                                (CLOCK_SLEW, DATA_SLEW))
                held = tuple((other.data, HELD) for other in cell.flops if other is not flop)
                if not held:
                    continue
                columns = [j for j, data in enumerate(datas) if abs(data - CHECKED_SLEW) < 1e-9]
                if len(columns) != 1:
                    raise AloneError(f"{where} {table}: no data slew of {CHECKED_SLEW:g} ns in {list(datas)}")
                j = columns[0]
                for i, clock in enumerate(clocks):
                    found.append(Case(kind, edge, flop, held, clock * 1e-9, datas[j] * 1e-9, rows[i][j] * 1e-9))
    if not found:
        raise AloneError(f"{cell.name}: no bit can move alone, so there is nothing to check")
    return found


# RUNS

def groups(todo):
    """The cases in lists that share a point, in the order of their first case."""
    found = {}
    for case in todo:
        found.setdefault(case.point, []).append(case)
    return list(found.values())


def check(session, limit, bench, vdd, case, reference=None):
    """Result of one case: the bit alone must work at the Liberty figure plus the tolerance. Where it does not, the
    least figure at which it works is searched from there."""
    works = sequential.alone_trials(session, limit, bench, vdd, case.kind, case.edge, case.flop, dict(case.held),
                                    case.clock, case.data, sequential.CONSTRAINT_LOAD, reference=reference)
    if works(case.allowed):
        return Result(case)
    low, high = case.allowed, sequential.CONSTRAINT_RANGE[1]
    return Result(case, search(works, low + sequential.SPAN, low, high, sequential.SPAN, sequential.STEPS))


def check_point(session, limit, bench, vdd, cases):
    """Results of the cases of one point, judged against one reference run with ample setup and hold."""
    first = cases[0]
    reference = sequential.alone_reference(session, limit, bench, vdd, first.captured, first.flop, dict(first.held),
                                           first.clock, first.data, sequential.CONSTRAINT_LOAD)
    return [check(session, limit, bench, vdd, case, reference) for case in cases]


def deck(header, netlist, bench, vdd):
    lines = [f"* {bench.cell.name} with one bit moving alone", f".include {header}", f".include {netlist}", OPTIONS]
    return "\n".join(lines + bench.lines(vdd) + [".end"]) + "\n"


@dataclass(frozen=True)
class Point:
    """The cases of one point as a task of the characteriser's workers."""

    cell: str
    cases: tuple

    def run(self, session, limit, bench, vdd):
        return check_point(session, limit, bench, vdd, self.cases)


def run_cases(todo, text, bench, corner, work, jobs, limit):
    """Results in the order of todo. Each worker keeps one ngspice process in a folder of its own."""
    points = [Point(bench.cell.name, tuple(point)) for point in groups(todo)]
    found = runs.run_all(points, [bench], corner, work, jobs, limit, text)
    results = {id(result.case): result for point in found for result in point}
    return [results[id(case)] for case in todo]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise AloneError(f"{name} is not set: run this bench from signoff, or give the option")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tritbank.flop_alone",
                                     description="Setup and hold of each bit of tdff2_1 moving alone, against Liberty.")
    parser.add_argument("--corner", help="tt or ss (default: $SIGNOFF_CORNER)")
    parser.add_argument("--header", help="models and temperature (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="netlist holding the cell (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--lib", help="Liberty to check (default: the committed one of the corner)")
    parser.add_argument("--work", help="run folders (default: $SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(argv)

    try:
        name = options.corner or environment("SIGNOFF_CORNER")
        if name not in CORNERS:
            raise AloneError(f"corner {name!r} has no Liberty; known: {', '.join(sorted(CORNERS))}")
        corner = CORNERS[name]
        header = Path(options.header or environment("SIGNOFF_HEADER"))
        netlist = Path(options.netlist or environment("SIGNOFF_NETLIST"))
        lib = Path(options.lib or ROOT / "lib" / f"{corner.library}.lib")
        work = Path(options.work or environment("SIGNOFF_DIR"))
        if not header.is_file():
            raise AloneError(f"{header}: no model header")
        cell = catalog.cell(CELL)
        bench = runs.Bench(0, cell, read_subckt(netlist, cell.name, cell.ports))
        todo = cases(read_liberty(lib), cell)
        limit = RunLimit({cell.name: RUN_FACTOR * (len(groups(todo)) + len(todo))})
        results = run_cases(todo, deck(header.resolve(), netlist.resolve(), bench, corner.vdd), bench, corner,
                            work, options.jobs, limit)
        top = worst(results)
    except (CharacterizeError, LibertyError, KeyError) as error:
        print(f"flop_alone: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(result.line())
    print(f"worst: {top.line()}")
    print(f"ngspice runs: {limit.counts[cell.name]}")
    print(f"alone_cases = {len(results)}")
    print(f"alone_misses = {sum(result.needed is not None for result in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
