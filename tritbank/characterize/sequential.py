"""The simulations behind the tables of a rising-edge flip-flop cell."""

import itertools
from dataclasses import dataclass

from . import logic
from .constraints import search, search_together, start
from .corners import DELAY_THRESHOLD, LOADS_PF, SLEW_LOWER, SLEW_UPPER, SLEWS_NS
from .errors import CharacterizeError, MeasurementError
from .ngspice import values
from .runs import CAPACITANCE_SLEW, FIRST_GUESS, LEVEL_MARGIN, MAX_TRIES, SETTLE_SLEWS, fed, greatest, pwl, supply_volts

CONSTRAINT_SLEWS_NS = (SLEWS_NS[0], SLEWS_NS[3], SLEWS_NS[6])  # ends and middle of the delay grid
CONSTRAINT_LOAD = LOADS_PF[3] * 1e-12

# A constraint is met when Q takes the new level and its clock-to-Q delay is at most 10 % above the delay with
# ample setup and hold at the same slews. The table holds the least value that meets it, found to better than a
# picosecond, so the cell works at the table's value and is pushed out or loses the data well before 30 % short.
DEGRADE = 0.1
SPAN = 20e-12  # first move of a search
STEPS = 6  # halvings of the bracket
# A second need found above an entry that fails by less than this takes the entry plus TIE without a search of its
# own, which would cost a walk and six halvings for a difference inside the resolution of the first search.
TIE = 0.5e-12
CONSTRAINT_RANGE = (-1e-9, 3e-9)  # setup and hold, s
AMPLE = 1e-9  # setup and hold of the reference run beyond both edges

# STIMULUS TIMES (s)
FAST_RAMP = 20e-12  # 0 to 100 % of the edges that only set the state
LOAD_AT = 0.1e-9  # a clock pulse here stores the old state
LOAD_WIDTH = 1.0e-9  # long enough for the slowest slave at ss to take the state
# The inner clock phases of tdff2_1 take about half a nanosecond at ss to settle after the load pulse falls, and a
# master that is not yet open then reads as a setup failure, so the measured events wait a full nanosecond.
CLOCK_SETTLE = 1.0e-9
QUIET = LOAD_AT + LOAD_WIDTH + CLOCK_SETTLE  # unless the outputs need longer
MAX_STEP = 20e-12
RUN_STEPS = 1000  # a run takes steps no longer than its length over this

# Nodes held only by off transistors take a tenth of a millisecond to settle after the state is stored, and at 10 ns
# the supply current is still a hundred times the leakage. The leakage run lasts 1 ms with long steps once the edges
# are over, which comes within a few percent of an operating point of the same state.
LEAKAGE_STOP = 1e-3
LEAKAGE_STEP = LEAKAGE_STOP / 20


def ramp_of(slew):
    return slew / (SLEW_UPPER - SLEW_LOWER)


def check(cell):
    inputs, outputs = [pin.name for pin in cell.inputs], [pin.name for pin in cell.outputs]
    if not cell.flops or cell.clock not in inputs:
        raise CharacterizeError(f"{cell.name}: a flip-flop cell needs flops and a clock input")
    for flop in cell.flops:
        if flop.data not in inputs or flop.output not in outputs or cell.function.get(flop.output) != flop.state:
            raise CharacterizeError(f"{cell.name}: {flop.output} = {cell.function.get(flop.output)!r} does not show "
                                    f"{flop.state}, or {flop.data} is no input")
    plain = set(inputs) - {cell.clock} - {flop.data for flop in cell.flops}
    if plain or set(outputs) != {flop.output for flop in cell.flops}:
        raise CharacterizeError(f"{cell.name}: pins beyond clock, data and outputs are not characterised")


# WAVES

def wave(initial, edges):
    """PWL points of a pin at level initial with edges (50 % time, new level, 0 to 100 % ramp)."""
    points, level, last = [(0.0, initial)], initial, 0.0
    for middle, new, ramp in sorted(edges):
        begin, end = middle - ramp / 2, middle + ramp / 2
        if begin <= last:
            raise CharacterizeError(f"edges at {middle * 1e9:.4g} ns and before overlap")
        points += [(begin, level), (end, new)]
        level, last = new, end
    if len(points) == 1:
        points.append((1.0, initial))
    return points


def simulate(session, limit, bench, vdd, waves, load, stop, gmin=None, longest=None):
    """One transient with each input given as (initial level, edges); the vectors stay for measurement."""
    limit.take(bench.cell.name)
    commands = ["reset"]
    for pin in bench.inputs:
        initial, edges = waves.get(pin, (0, []))
        points = [(time, level * vdd) for time, level in wave(initial, edges)]
        commands.append(f"alter @{bench.source(pin)}[pwl] = {pwl(points)}")
    commands += [f"alter {bench.load(pin)} = {load:.6g}" for pin in bench.outputs]
    if gmin:
        commands.append(f"option gmin={gmin:g}")
    step = longest or min(stop / RUN_STEPS, MAX_STEP)
    commands += [f"tran {min(step, MAX_STEP):.6g} {stop:.9g} 0 {step:.6g}", "let tend = time[length(time)-1]", "print tend"]
    if gmin:
        commands.append("option gmin=1e-12")
    tend = values(session.send(commands), ["tend"])["tend"]
    if abs(tend - stop) > 1e-3 * stop:
        raise MeasurementError(f"{bench.cell.name}: the run stopped at {tend:.4g} s, short of {stop:.4g} s")
    return tend


def ends(session, bench, pins):
    names = [f"end{k}" for k in range(len(pins))]
    commands = [f"let end{k} = v({bench.node(pin)})[length(time)-1]" for k, pin in enumerate(pins)]
    found = values(session.send([*commands, f"print {' '.join(names)}"]), names)
    return {pin: found[f"end{k}"] for k, pin in enumerate(pins)}


def settled(volts, level, vdd):
    return abs(volts - level * vdd) <= LEVEL_MARGIN * vdd


class Unstored(MeasurementError):
    """An output had not reached its stored level when the measured clock edge began."""


def observe(session, bench, vdd, wanted, clock_middle, begin):
    """{output: (delay from clock_middle, transition, 50 % time)}, with None for an output that did not end at its
    level. The last crossing towards the wanted level is taken, so that a glitch before it does not count."""
    final = ends(session, bench, list(wanted))

    # Every output must still hold the old level when the edge begins, or it has not settled since it was stored.
    names = [f"before{k}" for k in range(len(wanted))]
    commands = [f"meas tran before{k} find v({bench.node(pin)}) at={begin:.9g}" for k, pin in enumerate(wanted)]
    before = values(session.send(commands), names)
    for k, (pin, level) in enumerate(wanted.items()):
        if not settled(before[f"before{k}"], 1 - level, vdd):
            raise Unstored(f"{bench.cell.name}: {pin} is {before[f'before{k}']:.3g} V when the clock edge begins, "
                           f"not the stored {1 - level}")

    moved = {pin: level for pin, level in wanted.items() if settled(final[pin], level, vdd)}
    commands, names = [], []
    for k, (pin, level) in enumerate(moved.items()):
        direction = "rise" if level else "fall"
        for name, share in (("low", SLEW_LOWER), ("mid", DELAY_THRESHOLD), ("high", SLEW_UPPER)):
            commands.append(f"meas tran {name}{k} when v({bench.node(pin)})={share * vdd:.6g} {direction}=last "
                            f"from={begin:.9g}")
            names.append(f"{name}{k}")
    found = values(session.send(commands), names) if commands else {}
    seen = dict.fromkeys(wanted)
    for k, pin in enumerate(moved):
        seen[pin] = (found[f"mid{k}"] - clock_middle, abs(found[f"high{k}"] - found[f"low{k}"]), found[f"mid{k}"])
    return seen


def switching_energy(session, bench, vdd, begin, turn, stop):
    """J from the fed supplies between begin and stop, less their standing current before and after turn."""
    commands, names = [], []
    supplies = fed(bench.cell)
    for k, port in enumerate(supplies):
        current = f"i({bench.source(port)})"
        commands += [f"meas tran q{k} integ {current} from={begin:.9g} to={stop:.9g}",
                     f"meas tran ia{k} find {current} at={begin:.9g}", f"let ib{k} = {current}[length(time)-1]"]
        names += [f"q{k}", f"ia{k}", f"ib{k}"]
    found = values(session.send([*commands, f"print {' '.join(f'ib{k}' for k in range(len(supplies)))}"]), names)
    energy = 0.0
    for k, port in enumerate(supplies):
        delivered = -(found[f"q{k}"] - found[f"ia{k}"] * (turn - begin) - found[f"ib{k}"] * (stop - turn))
        energy += supply_volts(port, vdd) * delivered
    return energy


def stored_first(cell, levels, clock_edges=None):
    """Waves that store levels (data pin -> 0 or 1) with a clock pulse at LOAD_AT."""
    waves = {pin: (level, []) for pin, level in levels.items()}
    waves[cell.clock] = (0, clock_edges if clock_edges is not None else
                         [(LOAD_AT, 1, FAST_RAMP), (LOAD_AT + LOAD_WIDTH, 0, FAST_RAMP)])
    return waves


def clocked(session, limit, bench, vdd, waves, wanted, clock_middle, begin, load, stop):
    """(observe() of the last run, its stop), running longer while some output has not settled."""
    for _ in range(MAX_TRIES):
        simulate(session, limit, bench, vdd, waves, load, stop)
        seen = observe(session, bench, vdd, wanted, clock_middle, begin)
        if all(found is not None for found in seen.values()):
            return seen, stop
        session.send(["destroy all"])
        stop = begin + 4 * (stop - begin)
    raise MeasurementError(f"{bench.cell.name}: {', '.join(wanted)} did not settle within {MAX_TRIES} runs")


def settling(attempt, quiet=QUIET):
    """(attempt(quiet), quiet), with the quiet time after the load pulse doubled while an output is unsettled."""
    for _ in range(MAX_TRIES):
        try:
            return attempt(quiet), quiet
        except Unstored:
            quiet = LOAD_AT + LOAD_WIDTH + 2 * (quiet - LOAD_AT - LOAD_WIDTH)
    raise MeasurementError(f"an output did not settle after the load pulse within {MAX_TRIES} runs")


def capture_each(session, limit, bench, vdd, trials, captured, clock_slew, data_slew, load, quiet=QUIET, after=None,
                 held=None):
    """({output: clock-to-Q, or None where Q did not take the data}, how long the run went on after the last edge).

    trials gives each flop under test its (setup, hold): the data moves setup before the clock's 50 % and, unless
    hold is None, back again hold after it. The other flops store and keep the level that held gives their data
    pin, else 0.
    """
    clock_ramp, data_ramp = ramp_of(clock_slew), ramp_of(data_slew)
    old = 1 - captured
    lead = max(setup for setup, _ in trials.values())
    clock_middle = quiet + max(clock_ramp / 2, lead + data_ramp / 2) + FAST_RAMP
    waves = stored_first(bench.cell, {**(held or {}), **{flop.data: old for flop in trials}})
    waves[bench.cell.clock][1].append((clock_middle, 1, clock_ramp))
    last_edge = clock_ramp / 2
    for flop, (setup, hold) in trials.items():
        edges = [(clock_middle - setup, captured, data_ramp)]
        if hold is not None:
            edges.append((clock_middle + hold, old, data_ramp))
            last_edge = max(last_edge, hold + data_ramp / 2)
        waves[flop.data] = (old, edges)
    wanted = {flop.output: captured for flop in trials}
    begin = clock_middle - clock_ramp / 2
    return run_edge(session, limit, bench, vdd, waves, wanted, clock_middle, begin, last_edge, load, after)


def capture(session, limit, bench, vdd, flops, captured, clock_slew, data_slew, load, setup, hold=None, after=None,
            quiet=QUIET):
    """(worst clock-to-Q of the flops, how long the run went on after the last edge), or None when some Q did not
    take the data, with every flop's data moving alike."""
    seen, lasted = capture_each(session, limit, bench, vdd, {flop: (setup, hold) for flop in flops}, captured,
                                clock_slew, data_slew, load, quiet, after)
    if any(delay is None for delay in seen.values()):
        return None
    return max(seen.values()), lasted


def pulse(session, limit, bench, vdd, flops, captured, level, clock_slew, width, load, after=None, quiet=QUIET):
    """As capture(), for a clock pulse of width (50 % to 50 %): high (level 1) from the capturing edge, or low
    (level 0) before it. The data is ample on both sides."""
    ramp = ramp_of(clock_slew)
    old = 1 - captured
    first = quiet + AMPLE + ramp / 2
    if level:
        edges = [(LOAD_AT, 1, FAST_RAMP), (LOAD_AT + LOAD_WIDTH, 0, FAST_RAMP), (first, 1, ramp), (first + width, 0, ramp)]
        clock_middle = first
    else:
        edges = [(LOAD_AT, 1, FAST_RAMP), (first, 0, ramp), (first + width, 1, ramp)]
        clock_middle = first + width
    waves = stored_first(bench.cell, {flop.data: old for flop in flops}, edges)
    for flop in flops:
        waves[flop.data] = (old, [(quiet, captured, FAST_RAMP)])
    wanted = {flop.output: captured for flop in flops}
    begin = clock_middle - ramp / 2
    last_edge = (width if level else 0) + ramp / 2
    seen, lasted = run_edge(session, limit, bench, vdd, waves, wanted, clock_middle, begin, last_edge, load, after)
    if any(delay is None for delay in seen.values()):
        return None
    return max(seen.values()), lasted


def run_edge(session, limit, bench, vdd, waves, wanted, clock_middle, begin, last_edge, load, after):
    """({output: clock-to-Q or None}, time allowed after the last edge) of one run. With no time given, the run
    goes on until every output has settled."""
    try:
        if after is None:
            seen, stop = clocked(session, limit, bench, vdd, waves, wanted, clock_middle, begin, load,
                                 clock_middle + last_edge + FIRST_GUESS)
        else:
            stop = clock_middle + last_edge + after
            simulate(session, limit, bench, vdd, waves, load, stop)
            seen = observe(session, bench, vdd, wanted, clock_middle, begin)
    finally:
        session.send(["destroy all"])
    delays = {pin: None if found is None else found[0] for pin, found in seen.items()}
    return delays, stop - clock_middle - last_edge


def met(found, reference):
    return found is not None and found[0] <= (1 + DEGRADE) * reference


def tail(reference, lasted):
    """How long a trial runs after its last edge: long enough to see the delay limit and a settled output."""
    return max(lasted, 2 * (1 + DEGRADE) * reference)


# TASKS

@dataclass
class ClockRow:
    """Clock to one Q edge at one clock slew, over every load."""

    cell: str
    flop: object
    edge: int  # 1 when Q rises
    slew: float
    loads: list

    def run(self, session, limit, bench, vdd):
        ramp = ramp_of(self.slew)
        wanted = {self.flop.output: self.edge}
        found, guess, quiet = [], FIRST_GUESS, QUIET
        for load, heavier in zip(self.loads, self.loads[1:] + [None]):
            (delay, transition, energy), quiet = settling(
                lambda quiet: self.one(session, limit, bench, vdd, ramp, wanted, load, quiet, guess), quiet)
            found.append((delay, transition, energy - load * vdd**2 / 2))

            # The next load takes about as much longer to settle as it is heavier, after the load pulse too.
            if heavier is not None:
                guess = max(FIRST_GUESS / 5, (delay + (SETTLE_SLEWS + 2) * transition) * heavier / load)
                quiet = max(quiet, LOAD_AT + LOAD_WIDTH + guess)
        return found

    def one(self, session, limit, bench, vdd, ramp, wanted, load, quiet, guess):
        """(delay, transition, energy) at one load."""
        clock_middle = quiet + AMPLE + ramp / 2
        begin = clock_middle - ramp / 2
        waves = stored_first(bench.cell, {flop.data: 0 for flop in bench.cell.flops})
        waves[bench.cell.clock][1].append((clock_middle, 1, ramp))
        waves[self.flop.data] = (1 - self.edge, [(quiet, self.edge, FAST_RAMP)])
        stop = begin + ramp + guess
        for _ in range(MAX_TRIES):
            try:
                seen, stop = clocked(session, limit, bench, vdd, waves, wanted, clock_middle, begin, load, stop)
                delay, transition, crossing = seen[self.flop.output]
                latest = crossing + transition + SETTLE_SLEWS * transition
                if stop >= latest:
                    return delay, transition, switching_energy(session, bench, vdd, begin, crossing, stop)
            finally:
                session.send(["destroy all"])
            stop = begin + 1.5 * (latest - begin)
        raise MeasurementError(f"{self.cell}: {self.flop.output} did not settle within {MAX_TRIES} runs")

    @property
    def runs(self):
        return len(self.loads)


def held_levels(cell, flop):
    """Each set of levels that the other data pins hold while flop moves alone: the cell's own where it names them,
    else every set."""
    if flop.data in cell.alone:
        return [dict(cell.alone[flop.data])]
    others = [other.data for other in cell.flops if other is not flop]
    if not others:
        return []
    return [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


@dataclass(frozen=True)
class Reference:
    """Clock-to-Q of one flop with ample setup and hold, and the run times that its trials take from it."""

    captured: int
    clock_to_q: float
    after: float
    quiet: float


def alone_reference(session, limit, bench, vdd, captured, flop, held, clock, data, load, hold=True, quiet=QUIET):
    """Reference of flop storing captured with its data moving alone, ample setup before the clock and, with hold,
    ample hold after it."""
    ample = AMPLE + ramp_of(clock) / 2 + ramp_of(data)
    trial = {flop: (ample, ample if hold else None)}
    (references, lasted), quiet = settling(
        lambda quiet: capture_each(session, limit, bench, vdd, trial, captured, clock, data, load, quiet, held=held),
        quiet)
    clock_to_q = references[flop.output]
    return Reference(captured, clock_to_q, tail(clock_to_q, lasted), quiet)


def alone_trials(session, limit, bench, vdd, kind, edge, flop, held, clock, data, load, quiet=QUIET, reference=None):
    """works(value) of a setup or hold of flop with its data moving alone and the other data pins holding the levels
    of held, judged against a reference run (its own, unless one storing the same level is given). Each value is
    simulated once."""
    captured = edge if kind == "setup" else 1 - edge
    ample = AMPLE + ramp_of(clock) / 2 + ramp_of(data)
    if reference is None:
        reference = alone_reference(session, limit, bench, vdd, captured, flop, held, clock, data, load,
                                    hold=kind == "hold", quiet=quiet)
    elif reference.captured != captured:
        raise CharacterizeError(f"a reference storing {reference.captured} can't judge a {kind} storing {captured}")
    known = {}

    def works(value):
        if value not in known:
            trial = {flop: (value, None) if kind == "setup" else (ample, value)}
            seen, _ = capture_each(session, limit, bench, vdd, trial, captured, clock, data, load, reference.quiet,
                                   reference.after, held=held)
            known[value] = met((seen[flop.output],) if seen[flop.output] is not None else None,
                               reference.clock_to_q)
        return known[value]

    return works


def climb(works, least):
    """The least value not below least at which works holds: least itself, least + TIE, or a search upwards from
    there."""
    if works(least):
        return least
    if works(least + TIE):
        return least + TIE
    return search(works, least + TIE + SPAN, least + TIE, CONSTRAINT_RANGE[1], SPAN, STEPS)


@dataclass
class Constraint:
    """Setup or hold tables of every data pin for one data edge: clock slew by data slew. Each entry is the greater
    of two values: with every bit moving, each on its own edge in the same runs, and with its bit moving alone while
    the other data pins hold the levels of held. A flip-flop pair needs more hold with one bit moving alone."""

    cell: str
    kind: str  # setup, hold
    flops: tuple
    edge: int  # 1 for the rise_constraint, where the constrained data edge rises
    slews: list
    load: float
    held: dict = None  # data pin -> level sets of the other data pins while it moves alone, from held_levels()

    @property
    def captured(self):
        return self.edge if self.kind == "setup" else 1 - self.edge

    def trial(self, value, ample):
        return (value, None) if self.kind == "setup" else (ample, value)

    def run(self, session, limit, bench, vdd):
        """{data pin: table}."""
        tables = {flop.data: [] for flop in self.flops}
        quiet = QUIET
        for i, clock in enumerate(self.slews):
            for table in tables.values():
                table.append([])
            for j, data in enumerate(self.slews):
                begins = {flop: start([tables[flop.data][i][j - 1] if j else None,
                                       tables[flop.data][i - 1][j] if i else None], 0.0) for flop in self.flops}
                try:
                    if self.alone_first:
                        found, quiet = self.alone_then_together(session, limit, bench, vdd, clock, data, begins, quiet)
                    else:
                        found, quiet = self.together(session, limit, bench, vdd, clock, data, begins, quiet)
                        for flop in self.flops:
                            for held in self.held_sets(flop):
                                found[flop] = self.alone(session, limit, bench, vdd, flop, held, clock, data,
                                                         found[flop], quiet)
                except CharacterizeError as error:
                    raise CharacterizeError(f"{self.cell}: {self.kind} of {', '.join(tables)} "
                                            f"{'rising' if self.edge else 'falling'} at clock slew {clock * 1e9:g} ns "
                                            f"and data slew {data * 1e9:g} ns: {error}") from None
                for flop in self.flops:
                    tables[flop.data][i].append(found[flop])
        return tables

    def __post_init__(self):
        if self.held is None and len(self.flops) > 1:
            raise CharacterizeError(f"{self.cell}: no levels are given for the other data pins")

    def held_sets(self, flop):
        return (self.held or {}).get(flop.data, [])

    @property
    def alone_first(self):
        """Hold is searched with each bit alone first, because that is where a flop pair needs more of it, so the
        tries with both bits moving then mostly pass at once. Setup goes the other way. Both orders give the same
        entry, the greater of the two."""
        return self.kind == "hold" and len(self.flops) > 1 and all(self.held_sets(flop) for flop in self.flops)

    def both(self, session, limit, bench, vdd, clock, data, quiet):
        """(works({flop: value}) with every bit moving, each on its own edge, the quiet time of its reference)."""
        ample = AMPLE + ramp_of(clock) / 2 + ramp_of(data)
        trials = {flop: self.trial(ample, ample) for flop in self.flops}
        (references, lasted), quiet = settling(
            lambda quiet: capture_each(session, limit, bench, vdd, trials, self.captured, clock, data, self.load,
                                       quiet), quiet)
        after = tail(max(references.values()), lasted)

        def works(values):
            tried = {flop: self.trial(value, ample) for flop, value in values.items()}
            seen, _ = capture_each(session, limit, bench, vdd, tried, self.captured, clock, data, self.load, quiet,
                                   after)
            return {flop: met((seen[flop.output],) if seen[flop.output] is not None else None,
                              references[flop.output]) for flop in values}

        return works, quiet

    def together(self, session, limit, bench, vdd, clock, data, begins, quiet):
        """({flop: least value} with every bit moving, the quiet time that its runs needed)."""
        works, quiet = self.both(session, limit, bench, vdd, clock, data, quiet)
        return search_together(works, begins, *CONSTRAINT_RANGE, SPAN, STEPS), quiet

    def alone_then_together(self, session, limit, bench, vdd, clock, data, begins, quiet):
        """({flop: least value}, quiet): each bit searched alone, then both bits tried together at those values, and
        searched upwards from there where they fail."""
        found = {}
        for flop in self.flops:
            first, *others = self.held_sets(flop)
            works = alone_trials(session, limit, bench, vdd, self.kind, self.edge, flop, first, clock, data, self.load,
                                 quiet)
            found[flop] = search(works, begins[flop], *CONSTRAINT_RANGE, SPAN, STEPS)
            for held in others:
                found[flop] = self.alone(session, limit, bench, vdd, flop, held, clock, data, found[flop], quiet)

        # BOTH BITS
        works, quiet = self.both(session, limit, bench, vdd, clock, data, quiet)
        passed = works(found)
        for flop in self.flops:
            if passed[flop]:
                continue
            known = {found[flop]: False}

            def moved(value, flop=flop, known=known):
                if value not in known:
                    known[value] = works({**found, flop: value})[flop]
                return known[value]

            found[flop] = climb(moved, found[flop])
        return found, quiet

    def alone(self, session, limit, bench, vdd, flop, held, clock, data, least, quiet):
        """The least value, not below least, at which flop works when its data moves alone and the other data pins
        hold the levels of held."""
        works = alone_trials(session, limit, bench, vdd, self.kind, self.edge, flop, held, clock, data, self.load, quiet)
        return climb(works, least)

    @property
    def runs(self):
        """Planned runs of each entry. Setup: the search with every bit moving, and for each bit alone a reference
        and a trial at that value, with a search of its own for half of them. Hold: a search for each bit alone,
        the other held sets as for setup, and a reference and a trial with every bit moving."""
        sets = sum(len(self.held_sets(flop)) for flop in self.flops)
        checked = 2 + (STEPS + 4) / 2
        if self.alone_first:
            entry = len(self.flops) * (STEPS + 4) + (sets - len(self.flops)) * checked + 2
        else:
            entry = STEPS + 4 + sets * checked
        return round(len(self.slews) ** 2 * entry)


@dataclass
class PulseWidth:
    """The least clock pulse (level 1 high, 0 low) at each clock slew that still stores captured in every flop."""

    cell: str
    level: int
    captured: int
    flops: tuple
    slews: list
    load: float

    def run(self, session, limit, bench, vdd):
        found, quiet = [], QUIET
        for clock in self.slews:
            floor = ramp_of(clock) + 1e-12
            ample = AMPLE + ramp_of(clock)
            (reference, lasted), quiet = settling(
                lambda quiet: pulse(session, limit, bench, vdd, self.flops, self.captured, self.level, clock, ample,
                                    self.load, quiet=quiet), quiet)
            after = tail(reference, lasted)

            def works(width, clock=clock, after=after, reference=reference, quiet=quiet):
                return met(pulse(session, limit, bench, vdd, self.flops, self.captured, self.level, clock, width,
                                 self.load, after, quiet), reference)

            begin = start([found[-1] if found else None], floor)
            try:
                found.append(search(works, max(begin, floor), floor, CONSTRAINT_RANGE[1] + ample, SPAN, STEPS, floor=True))
            except CharacterizeError as error:
                raise CharacterizeError(f"{self.cell}: {'high' if self.level else 'low'} pulse at clock slew "
                                        f"{clock * 1e9:g} ns: {error}") from None
        return found

    @property
    def runs(self):
        return len(self.slews) * (STEPS + 4)


@dataclass
class PinCharge:
    """Charge into one input over one edge, with the clock (for data pins) or the data (for the clock) at side."""

    cell: str
    pin: str
    edge: int  # 1 when the pin rises
    side: int

    def run(self, session, limit, bench, vdd):
        cell = bench.cell
        middle = QUIET + 0.2e-9
        ramp = ramp_of(CAPACITANCE_SLEW)
        if self.pin == cell.clock:
            waves = stored_first(cell, {flop.data: self.side for flop in cell.flops},
                                 [(LOAD_AT, 1, FAST_RAMP)] + ([] if self.edge else [(middle, 0, ramp)]))
            if self.edge:
                waves[cell.clock][1].extend([(LOAD_AT + LOAD_WIDTH, 0, FAST_RAMP), (middle, 1, ramp)])
        else:
            clock = [(LOAD_AT, 1, FAST_RAMP)] + ([] if self.side else [(LOAD_AT + LOAD_WIDTH, 0, FAST_RAMP)])
            waves = stored_first(cell, {flop.data: 0 for flop in cell.flops}, clock)
            waves[self.pin] = (1 - self.edge, [(middle, self.edge, ramp)])
        begin, stop = middle - ramp / 2, middle + ramp / 2 + 0.5e-9
        simulate(session, limit, bench, vdd, waves, CONSTRAINT_LOAD, stop)
        try:
            found = values(session.send([f"meas tran q integ i({bench.source(self.pin)}) from={begin:.9g} to={stop:.9g}"]), ["q"])
        finally:
            session.send(["destroy all"])
        return abs(found["q"]) / vdd

    @property
    def runs(self):
        return 1


@dataclass
class StateLeakage:
    """Supply power with the clock low, for each stored state and data level, after the state has settled."""

    cell: str
    states: int

    def run(self, session, limit, bench, vdd):
        cell = bench.cell
        datas = [flop.data for flop in cell.flops]
        sources = fed(cell) + bench.inputs
        found = []
        for stored in logic.vectors(datas):
            for levels in logic.vectors(datas):
                waves = stored_first(cell, stored)
                for pin in datas:
                    waves[pin] = (stored[pin], [(QUIET, levels[pin], FAST_RAMP)] if levels[pin] != stored[pin] else [])
                simulate(session, limit, bench, vdd, waves, CONSTRAINT_LOAD, LEAKAGE_STOP, gmin=1e-15, longest=LEAKAGE_STEP)
                try:
                    names = [f"i({bench.source(port)})" for port in sources]
                    commands = [f"let leak{k} = {name}[length(time)-1]" for k, name in enumerate(names)]
                    printed = values(session.send([*commands, f"print {' '.join(f'leak{k}' for k in range(len(names)))}"]),
                                     [f"leak{k}" for k in range(len(names))])
                    outputs = ends(session, bench, [flop.output for flop in cell.flops])
                finally:
                    session.send(["destroy all"])
                for flop in cell.flops:
                    if not settled(outputs[flop.output], stored[flop.data], vdd):
                        raise MeasurementError(f"{cell.name}: {flop.output} is {outputs[flop.output]:.3g} V after "
                                               f"storing {stored[flop.data]}")
                volts = {port: supply_volts(port, vdd) for port in fed(cell)}
                volts |= {pin: levels.get(pin, 0) * vdd for pin in bench.inputs}
                watts = sum(-printed[f"leak{k}"] * volts[port] for k, port in enumerate(sources))
                when = {cell.clock: 0} | levels | {flop.output: stored[flop.data] for flop in cell.flops}
                found.append((logic.when(when), watts))
        return found

    @property
    def runs(self):
        return self.states


TASKS = (ClockRow, Constraint, PulseWidth, PinCharge, StateLeakage)


def plan(cell, slews, loads):
    """Every task of a flip-flop cell, longest first, and the analyses they take when nothing is run again."""
    check(cell)
    constraint_slews = [slew * 1e-9 for slew in CONSTRAINT_SLEWS_NS]
    tasks = []
    for kind in ("setup", "hold"):
        held = {flop.data: held_levels(cell, flop) for flop in cell.flops}
        tasks += [Constraint(cell.name, kind, cell.flops, edge, constraint_slews, CONSTRAINT_LOAD, held)
                  for edge in (1, 0)]
    for level in (1, 0):
        tasks += [PulseWidth(cell.name, level, captured, cell.flops, constraint_slews, CONSTRAINT_LOAD) for captured in (1, 0)]
    for flop in cell.flops:
        for edge in (1, 0):
            tasks += [ClockRow(cell.name, flop, edge, slew, list(loads)) for slew in slews]
    for pin in cell.inputs:
        tasks += [PinCharge(cell.name, pin.name, edge, side) for edge in (1, 0) for side in (0, 1)]
    tasks.append(StateLeakage(cell.name, 4 ** len(cell.flops)))
    return tasks, sum(task.runs for task in tasks)


def fill(model, done):
    """Tables of a flip-flop's CellModel from (task, result) pairs."""
    cell = model.cell
    rows, pulses, charges = {}, {}, {}
    for task, result in done:
        if isinstance(task, ClockRow):
            rows[task.flop.output, task.edge, task.slew] = result
        elif isinstance(task, Constraint):
            model.constraint_slews = list(task.slews)
            for data, table in result.items():
                model.constraints.setdefault((data, task.kind), {})["rise" if task.edge else "fall"] = table
        elif isinstance(task, PulseWidth):
            pulses.setdefault(task.level, []).append((task.captured, result))
        elif isinstance(task, PinCharge):
            charges.setdefault((task.pin, task.edge), []).append((task.side, result))
        else:
            model.leakage = result
            model.cell_leakage = greatest(result)[1]

    # WIDEST PULSE OVER THE CAPTURED LEVELS
    for level, found in pulses.items():
        model.pulse["rise" if level else "fall"] = [greatest([(captured, widths[k]) for captured, widths in found])[1]
                                                    for k in range(len(found[0][1]))]
    for (pin, edge), found in charges.items():
        model.capacitance.setdefault(pin, {})["rise" if edge else "fall"] = greatest(found)[1]

    # CLOCK TO Q
    for flop in cell.flops:
        tables = {"sense": "non_unate", "type": "rising_edge"}
        for edge, word in ((1, "rise"), (0, "fall")):
            names = (f"cell_{word}", f"{word}_transition", f"{word}_power")
            for name in names:
                tables[name] = []
            for slew in model.slews:
                found = rows.get((flop.output, edge, slew))
                if found is None:
                    raise CharacterizeError(f"{cell.name}: no {word} of {flop.output} from {cell.clock} at slew {slew * 1e9:g} ns")
                for k, name in enumerate(names):
                    tables[name].append([point[k] for point in found])
        model.timing[flop.output, cell.clock] = tables
