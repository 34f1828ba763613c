import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tritbank.catalog import Cell, Flop, Pin
from tritbank import catalog
from tritbank.characterize import CharacterizeError, RunLimitError, logic, runs, sequential, write
from tritbank.characterize.constraints import ConstraintError, search, search_together, start
from tritbank.characterize.errors import MeasurementError
from tritbank.characterize.corners import CORNERS
from tritbank.characterize.kit import KIT_FLOP, kit_area
from tritbank.characterize.liberty import CellModel, drive_limits
from tritbank.characterize.netlist import read_subckt
from tritbank.characterize.ngspice import RunLimit, Session

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12


class Flip:
    """Works at and above edge, and counts its calls."""

    def __init__(self, edge):
        self.edge = edge
        self.calls = []

    def __call__(self, value):
        self.calls.append(value)
        return value >= self.edge


# SEARCH

@pytest.mark.parametrize("begin", [-400 * PS, 0.0, 37 * PS, 900 * PS])
def test_search_finds_the_flip_from_either_side(begin):
    works = Flip(123 * PS)
    found = search(works, begin, -1e-9, 3e-9, 20 * PS, 6)
    assert works(found)
    assert 123 * PS <= found < 123 * PS + 10 * PS


@pytest.mark.parametrize("edges", [(37 * PS, 123 * PS), (123 * PS, 37 * PS)])
def test_searches_side_by_side_share_their_runs(edges):
    flips = {"D0": Flip(edges[0]), "D1": Flip(edges[1])}
    runs = []

    def works(values):
        runs.append(dict(values))
        return {key: flips[key](value) for key, value in values.items()}

    found = search_together(works, {"D0": 0.0, "D1": 0.0}, -1e-9, 3e-9, 20 * PS, 6)
    for key, edge in zip(("D0", "D1"), edges):
        assert edge <= found[key] < edge + 10 * PS
        assert found[key] == search(Flip(edge), 0.0, -1e-9, 3e-9, 20 * PS, 6)
    assert len(runs) == max(len(flip.calls) for flip in flips.values()) < sum(len(flip.calls) for flip in flips.values())


def test_one_search_that_never_flips_fails_the_others():
    def works(values):
        return {key: key == "D1" or value >= 50 * PS for key, value in values.items()}

    with pytest.raises(ConstraintError, match="still works at the bound"):
        search_together(works, {"D0": 0.0, "D1": 0.0}, -1e-9, 3e-9, 20 * PS, 6)


def test_a_trial_without_every_result_fails():
    with pytest.raises(ConstraintError, match="no result"):
        search_together(lambda values: {"D0": True}, {"D0": 0.0, "D1": 0.0}, -1e-9, 3e-9, 20 * PS, 6)


class FakeFlops:
    """capture_each of two flops whose setup flips at one value with both bits moving and at another with one bit
    moving alone, which may depend on the level that the other bit holds."""

    def __init__(self, together, alone, references=(300 * PS, 300 * PS)):
        self.together, self.alone = together, alone
        self.reference = dict(zip(("Q0", "Q1"), references))
        self.afters, self.helds, self.runs = [], [], []

    def edge(self, output, held):
        if not held:
            return self.together[output]
        level = next(iter(held.values()))
        found = self.alone[output]
        return found[level] if isinstance(found, tuple) else found

    def __call__(self, session, limit, bench, vdd, trials, captured, clock, data, load, quiet=None, after=None,
                 held=None):
        if held:
            self.helds.append((next(iter(trials)).data, dict(held)))
        if after is None:
            return {flop.output: self.reference[flop.output] for flop in trials}, 0.0
        if not held:
            self.afters.append(after)
        self.runs.append(bool(held))
        return {flop.output: self.reference[flop.output]
                if (setup if hold is None else hold) >= self.edge(flop.output, held) else None
                for flop, (setup, hold) in trials.items()}, after


def setup_tables(monkeypatch, fake, slews=(1e-11, 1e-10), kind="setup"):
    monkeypatch.setattr(sequential, "capture_each", fake)
    held = {flop.data: sequential.held_levels(TWO, flop) for flop in TWO.flops}
    task = sequential.Constraint("tdff2_test", kind, TWO.flops, 1, list(slews), 7e-15, held)
    return task.run(None, None, runs.Bench(0, TWO, Path("two.spice")), 1.8)


@pytest.mark.parametrize("references", [(300 * PS, 500 * PS), (500 * PS, 300 * PS)])
def test_constraint_tables_of_two_flops_side_by_side(monkeypatch, references):
    """Each flop gets its own table from shared runs, and every trial runs long enough for the slower flop."""
    edges = {"Q0": 37 * PS, "Q1": 123 * PS}
    fake = FakeFlops(edges, {"Q0": 0.0, "Q1": 0.0}, references)
    tables = setup_tables(monkeypatch, fake)
    for data, output in (("D0", "Q0"), ("D1", "Q1")):
        assert all(edges[output] <= value < edges[output] + 1 * PS for row in tables[data] for value in row)
    assert min(fake.afters) == pytest.approx(2 * (1 + sequential.DEGRADE) * 500 * PS)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("together, alone", [
    ({"Q0": 37 * PS, "Q1": 123 * PS}, {"Q0": 80 * PS, "Q1": 100 * PS}),
    ({"Q0": 123 * PS, "Q1": 37 * PS}, {"Q0": 100 * PS, "Q1": 80 * PS}),
])
def test_each_entry_is_the_greater_of_together_and_alone(monkeypatch, together, alone, kind):
    tables = setup_tables(monkeypatch, FakeFlops(together, alone), kind=kind)
    for data, output in (("D0", "Q0"), ("D1", "Q1")):
        need = max(together[output], alone[output])
        assert all(need <= value < need + 1 * PS for row in tables[data] for value in row), (data, tables[data])


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("levels", [(60 * PS, 90 * PS), (90 * PS, 60 * PS)])
def test_alone_takes_the_worse_level_of_the_other_bit(monkeypatch, levels, kind):
    fake = FakeFlops({"Q0": 37 * PS, "Q1": 37 * PS}, {"Q0": levels, "Q1": 0.0})
    tables = setup_tables(monkeypatch, fake, slews=(1e-11,), kind=kind)
    assert 90 * PS <= tables["D0"][0][0] < 91 * PS
    assert 37 * PS <= tables["D1"][0][0] < 38 * PS
    assert {(pin, tuple(held.items())) for pin, held in fake.helds} == {
        ("D0", (("D1", 0),)), ("D0", (("D1", 1),)), ("D1", (("D0", 0),)), ("D1", (("D0", 1),))}


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_one_need_just_above_the_other_is_found(monkeypatch, kind):
    fake = FakeFlops({"Q0": 50 * PS, "Q1": 50 * PS + 1 * PS}, {"Q0": 50 * PS + 1 * PS, "Q1": 50 * PS})
    tables = setup_tables(monkeypatch, fake, slews=(1e-11,), kind=kind)
    assert 51 * PS <= tables["D0"][0][0] < 52 * PS
    assert 51 * PS <= tables["D1"][0][0] < 52 * PS


def test_climb_within_the_tie_takes_one_more_trial():
    least = 50 * PS
    inside, past = Flip(least + 0.3 * PS), Flip(least + sequential.TIE + 0.1 * PS)
    assert sequential.climb(inside, least) == pytest.approx(least + sequential.TIE)
    assert inside.calls == pytest.approx([least, least + sequential.TIE])
    found = sequential.climb(past, least)
    assert least + sequential.TIE + 0.1 * PS <= found < least + sequential.TIE + 0.5 * PS
    assert len(past.calls) > 3


def test_climb_from_a_working_value_stays():
    works = Flip(40 * PS)
    assert sequential.climb(works, 50 * PS) == 50 * PS and works.calls == [50 * PS]


def test_hold_tries_both_bits_once_where_alone_needs_more(monkeypatch):
    fake = FakeFlops({"Q0": 10 * PS, "Q1": 10 * PS}, {"Q0": 60 * PS, "Q1": 70 * PS})
    tables = setup_tables(monkeypatch, fake, slews=(1e-11,), kind="hold")
    assert 60 * PS <= tables["D0"][0][0] < 62 * PS and 70 * PS <= tables["D1"][0][0] < 72 * PS
    assert fake.runs.count(False) == 1


def test_held_levels_of_one_flop_and_of_two():
    assert sequential.held_levels(KIT_FLOP, KIT_FLOP.flops[0]) == []
    assert sequential.held_levels(TWO, TWO.flops[1]) == [{"D0": 0}, {"D0": 1}]


def test_trit_pair_holds_the_levels_of_a_trit_change():
    flop = catalog.cell("tdff2_1")
    assert [sequential.held_levels(flop, bit) for bit in flop.flops] == [[{"D1": 0}], [{"D0": 1}]]
    tasks = [task for task in sequential.plan(flop, [1e-11], [1e-15])[0] if isinstance(task, sequential.Constraint)]
    assert all(task.held == {"D0": [{"D1": 0}], "D1": [{"D0": 1}]} for task in tasks)


def test_two_flops_without_held_levels_fail():
    with pytest.raises(CharacterizeError, match="no levels"):
        sequential.Constraint("tdff2_test", "setup", TWO.flops, 1, [1e-11], 7e-15)


def test_one_flop_has_no_alone_runs(monkeypatch):
    flop = KIT_FLOP.flops[0]
    helds = []

    def capture_each(session, limit, bench, vdd, trials, captured, clock, data, load, quiet=None, after=None,
                     held=None):
        helds.append(held)
        if after is None:
            return {"Q": 300 * PS}, 0.0
        return {"Q": 300 * PS if trials[flop][0] >= 37 * PS else None}, after

    monkeypatch.setattr(sequential, "capture_each", capture_each)
    task = sequential.Constraint("flop_test", "setup", KIT_FLOP.flops, 1, [1e-11], 7e-15)
    tables = task.run(None, None, runs.Bench(0, KIT_FLOP, Path("flop.spice")), 1.8)
    assert 37 * PS <= tables["D"][0][0] < 38 * PS
    assert helds and all(held is None for held in helds)


def test_search_never_flipping_fails():
    for always in (True, False):
        calls = []

        def works(value):
            calls.append(value)
            return always

        with pytest.raises(ConstraintError):
            search(works, 0.0, -1e-9, 3e-9, 20 * PS, 6)
        assert len(calls) < 20


@pytest.mark.parametrize("edge", [3e-9 + 0.01 * PS, 3e-9 + 1 * PS])
def test_flip_just_past_the_upper_bound_fails(edge):
    with pytest.raises(ConstraintError, match="fails everywhere"):
        search(Flip(edge), 0.0, -1e-9, 3e-9, 20 * PS, 6)


def test_flip_just_inside_the_upper_bound_is_found():
    found = search(Flip(3e-9 - 1 * PS), 0.0, -1e-9, 3e-9, 20 * PS, 6)
    assert 3e-9 - 1 * PS <= found <= 3e-9


def test_flip_just_past_the_lower_bound_fails():
    with pytest.raises(ConstraintError, match="still works"):
        search(Flip(-1e-9 - 0.01 * PS), 0.0, -1e-9, 3e-9, 20 * PS, 6)


def test_floor_gives_the_lower_bound_only_when_asked():
    assert search(Flip(-1e-9 - 0.01 * PS), 0.0, -1e-9, 3e-9, 20 * PS, 6, floor=True) == -1e-9
    with pytest.raises(ConstraintError):
        search(Flip(3e-9 + 1 * PS), 0.0, -1e-9, 3e-9, 20 * PS, 6, floor=True)


@pytest.mark.parametrize("steps", [0, 1, 6, 10])
def test_fixed_step_count(steps):
    """From 100 ps with the flip at 70 ps, the walk tries 80 ps (works) and 40 ps (fails), then halves 40 ps."""
    works = Flip(70 * PS)
    found = search(works, 100 * PS, -1e-9, 3e-9, 20 * PS, steps)
    assert works.calls[:3] == pytest.approx([100 * PS, 80 * PS, 40 * PS])
    assert len(works.calls) == 3 + steps
    assert 70 * PS <= found <= 70 * PS + 40 * PS / 2**steps + 1e-20


@pytest.mark.parametrize("low, high, span, steps", [(1e-9, 1e-9, 20 * PS, 6), (2e-9, 1e-9, 20 * PS, 6),
                                                    (0.0, 1e-9, 0.0, 6), (0.0, 1e-9, 20 * PS, -1)])
def test_garbled_search_range_fails(low, high, span, steps):
    with pytest.raises(ConstraintError):
        search(Flip(0.5e-9), 0.5e-9, low, high, span, steps)


# WARM START

@pytest.mark.parametrize("neighbours", [[40 * PS, 90 * PS], [90 * PS, 40 * PS], [None, 90 * PS], [90 * PS, None]])
def test_start_is_the_greatest_neighbour_in_either_order(neighbours):
    assert start(neighbours, 0.0) == 90 * PS


def test_start_without_neighbours_is_the_default():
    assert start([None, None], 5 * PS) == 5 * PS


def test_warm_start_next_to_the_flip_saves_runs():
    cold, warm = Flip(250 * PS), Flip(250 * PS)
    assert search(cold, 0.0, -1e-9, 3e-9, 20 * PS, 6) == pytest.approx(search(warm, 255 * PS, -1e-9, 3e-9, 20 * PS, 6),
                                                                      abs=3 * PS)
    assert len(warm.calls) < len(cold.calls)


# CRITERION

def test_delay_just_past_the_degrade_fails():
    reference = 300 * PS
    assert sequential.met((reference * (1 + sequential.DEGRADE) - 0.01 * PS, 0), reference)
    assert not sequential.met((reference * (1 + sequential.DEGRADE) + 0.01 * PS, 0), reference)
    assert not sequential.met(None, reference)


# WAVES

def test_wave_orders_its_edges():
    points = sequential.wave(0, [(2e-9, 0, 0.2e-9), (1e-9, 1, 0.2e-9)])
    assert [level for _, level in points] == [0, 0, 1, 1, 0]
    assert [time for time, _ in points] == pytest.approx([0.0, 0.9e-9, 1.1e-9, 1.9e-9, 2.1e-9])


def test_overlapping_edges_fail():
    with pytest.raises(CharacterizeError, match="overlap"):
        sequential.wave(0, [(1e-9, 1, 0.2e-9), (1.15e-9, 0, 0.2e-9)])


# CELL DESCRIPTIONS

PINS = (Pin("CLK", "input"), Pin("D", "input"), Pin("Q", "output"))


@pytest.mark.parametrize("cell", [
    Cell("f", "test", PINS, {"Q": "IQ"}, "", clock="CK", flops=(Flop("IQ", "D", "Q"),)),
    Cell("f", "test", PINS, {"Q": "D"}, "", clock="CLK", flops=(Flop("IQ", "D", "Q"),)),
    Cell("f", "test", PINS, {"Q": "IQ"}, "", clock="CLK", flops=(Flop("IQ", "DX", "Q"),)),
    Cell("f", "test", PINS + (Pin("SET", "input"),), {"Q": "IQ"}, "", clock="CLK", flops=(Flop("IQ", "D", "Q"),)),
    Cell("f", "test", PINS, {"Q": "IQ"}, "", clock="CLK"),
])
def test_garbled_flop_description_fails(cell):
    with pytest.raises(CharacterizeError):
        sequential.plan(cell, [1e-11], [1e-15])


def test_kit_flop_keeps_its_port_order():
    assert KIT_FLOP.ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert KIT_FLOP.sequential


def test_kit_area_of_an_unknown_cell_fails():
    with pytest.raises(CharacterizeError, match="no SIZE"):
        kit_area("sky130_fd_sc_hd__nocell_1")


# OBSERVING AN EDGE

class Scripted:
    """Answers each send with the next reply, as ngspice would print it."""

    def __init__(self, *replies):
        self.replies = list(replies)

    def send(self, commands):
        return self.replies.pop(0)


CROSSINGS = "low0 = 1.1e-09\nmid0 = 1.2e-09\nhigh0 = 1.3e-09\n"


def test_edge_from_the_stored_level_is_timed():
    bench = runs.Bench(0, KIT_FLOP, Path("flop.spice"))
    session = Scripted("end0 = 1.79\n", "before0 = 0.02\n", CROSSINGS)
    seen = sequential.observe(session, bench, 1.8, {"Q": 1}, 1.0e-9, 0.9e-9)
    assert seen["Q"][0] == pytest.approx(0.2e-9) and seen["Q"][1] == pytest.approx(0.2e-9)


@pytest.mark.parametrize("level, before", [(1, 0.2), (1, 1.79), (0, 1.6), (0, 0.01)])
def test_output_not_at_the_stored_level_before_the_edge_fails(level, before):
    bench = runs.Bench(0, KIT_FLOP, Path("flop.spice"))
    final = 1.79 if level else 0.01
    session = Scripted(f"end0 = {final}\n", f"before0 = {before}\n", CROSSINGS)
    with pytest.raises(MeasurementError, match="when the clock edge begins"):
        sequential.observe(session, bench, 1.8, {"Q": level}, 1.0e-9, 0.9e-9)


def test_output_that_misses_its_level_is_no_capture():
    bench = runs.Bench(0, KIT_FLOP, Path("flop.spice"))
    assert sequential.observe(Scripted("end0 = 0.5\n", "before0 = 0.02\n"), bench, 1.8, {"Q": 1}, 1.0e-9,
                              0.9e-9) == {"Q": None}


def test_garbled_crossing_fails():
    bench = runs.Bench(0, KIT_FLOP, Path("flop.spice"))
    session = Scripted("end0 = 1.79\n", "before0 = 0.02\n", "low0 = 1.1e-09\nmid0 = nan\nhigh0 = 1.3e-09\n")
    with pytest.raises(MeasurementError):
        sequential.observe(session, bench, 1.8, {"Q": 1}, 1.0e-9, 0.9e-9)


# ASSEMBLY AND LIBERTY

def fake_results(cell, slews, loads, wide_first):
    """Tasks of a flop cell and results in which the two captured levels need different pulse widths."""
    tasks = sequential.plan(cell, slews, loads)[0]
    results = []
    for task in tasks:
        if isinstance(task, sequential.ClockRow):
            results.append([(300 * PS, 50 * PS, 5e-15)] * len(loads))
        elif isinstance(task, sequential.Constraint):
            results.append({flop.data: [[(10 + i + j) * PS for j in range(len(task.slews))] for i in range(len(task.slews))]
                            for flop in task.flops})
        elif isinstance(task, sequential.PulseWidth):
            wide = (task.captured == 1) == wide_first
            results.append([(400 if wide else 150) * PS] * len(task.slews))
        elif isinstance(task, sequential.PinCharge):
            results.append(2e-15 if task.side else 1.5e-15)
        else:
            low = {pin.name: 0 for pin in cell.pins}
            high = {pin.name: int(pin.name != cell.clock) for pin in cell.pins}
            results.append([(logic.when(low), 1e-11), (logic.when(high), 3e-11)])
    return tasks, results


@pytest.mark.parametrize("wide_first", [True, False])
def test_pulse_width_is_the_widest_captured_level(wide_first):
    slews, loads = [1e-11, 1e-10], [1e-15]
    tasks, results = fake_results(KIT_FLOP, slews, loads, wide_first)
    model = CellModel(KIT_FLOP, 20.0, slews, loads)
    sequential.fill(model, list(zip(tasks, results)))
    assert model.pulse == {"rise": [400 * PS] * 3, "fall": [400 * PS] * 3}
    assert model.capacitance["D"] == {"rise": 2e-15, "fall": 2e-15}
    assert model.cell_leakage == 3e-11


def test_missing_clock_row_fails():
    slews, loads = [1e-11, 1e-10], [1e-15]
    tasks, results = fake_results(KIT_FLOP, slews, loads, True)
    done = [(task, result) for task, result in zip(tasks, results)
            if not (isinstance(task, sequential.ClockRow) and task.slew == slews[1] and task.edge == 0)]
    with pytest.raises(CharacterizeError, match="no fall of Q"):
        sequential.fill(CellModel(KIT_FLOP, 20.0, slews, loads), done)


def flop_model(cell=KIT_FLOP, slews=(1e-11, 1e-10), loads=(1e-15, 1e-14), leave_out=None):
    tasks, results = fake_results(cell, list(slews), list(loads), True)
    done = [(task, result) for task, result in zip(tasks, results) if not (leave_out and leave_out(task))]
    model = CellModel(cell, 20.0, list(slews), list(loads))
    sequential.fill(model, done)
    if not leave_out:
        model.max_capacitance = drive_limits(model)
    return model


def sta_reads(folder, lib):
    if not shutil.which("sta"):
        pytest.fail("OpenSTA (sta) must be on the path")
    script = folder / "read.tcl"
    script.write_text(f'read_liberty {lib}\nputs "CELLS [llength [get_lib_cells */*]]"\nexit\n')
    said = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert not re.findall(r"(?im)^\[?(warning|error)", said.stdout + said.stderr), said.stdout + said.stderr
    assert "CELLS 1" in said.stdout


def test_flop_liberty_has_the_ff_group_and_every_constraint(tmp_path):
    text = write(tmp_path / "flop.lib", CORNERS["tt"], [flop_model()])
    assert re.search(r'ff \("IQ", "IQ_N"\) \{\s*clocked_on : "CLK";\s*next_state : "D";', text)
    for kind in ("setup_rising", "hold_rising", "min_pulse_width", "rising_edge"):
        assert text.count(f"timing_type : {kind};") == 1, kind
    assert 'lu_table_template ("constraint_3x3")' in text and 'lu_table_template ("pulse_3")' in text
    assert "clock : true;" in text
    constraint = re.search(r'rise_constraint \("constraint_3x3"\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);', text)
    assert constraint[1] == constraint[2] == "0.01, 0.1225, 1.5"
    sta_reads(tmp_path, tmp_path / "flop.lib")


TWO = Cell("tdff2_test", "test", (Pin("CLK", "input"), Pin("D0", "input"), Pin("D1", "input"), Pin("Q0", "output"),
                                  Pin("Q1", "output")), {"Q0": "IQ0", "Q1": "IQ1"}, "two flops on one clock",
           clock="CLK", flops=(Flop("IQ0", "D0", "Q0"), Flop("IQ1", "D1", "Q1")))


def test_two_flops_on_one_clock(tmp_path):
    tasks, planned = sequential.plan(TWO, [1e-11], [1e-15])
    constraints = [task for task in tasks if isinstance(task, sequential.Constraint)]
    assert len(constraints) == 4 and all(task.flops == TWO.flops for task in constraints)
    assert next(task for task in tasks if isinstance(task, sequential.StateLeakage)).runs == 16
    text = write(tmp_path / "two.lib", CORNERS["tt"], [flop_model(TWO)])
    assert text.count("ff (") == 2 and text.count("timing_type : setup_rising;") == 2
    sta_reads(tmp_path, tmp_path / "two.lib")


def test_only_the_flip_flop_cells_are_clocked():
    for cell in catalog.CELLS.values():
        assert cell.sequential == (cell.family == "tdff2")
        assert cell.ports == sorted([pin.name for pin in cell.pins] + cell.supplies)
    flop = catalog.cell("tdff2_1")
    sequential.check(flop)
    assert flop.ports == "CLK D0 D1 Q0 Q1 VGND VNB VPB VPWR".split()


@pytest.mark.parametrize("leave_out, problem", [
    (lambda task: isinstance(task, sequential.Constraint) and task.kind == "hold" and task.edge == 0, "hold of D"),
    (lambda task: isinstance(task, sequential.PulseWidth) and task.level == 0, "pulse width of CLK"),
])
def test_flop_without_a_constraint_is_not_written(tmp_path, leave_out, problem):
    with pytest.raises(CharacterizeError, match=problem):
        write(tmp_path / "flop.lib", CORNERS["tt"], [flop_model(leave_out=leave_out)])
    assert not (tmp_path / "flop.lib").exists()


def test_flop_plan_fits_its_run_cap():
    tasks, planned = sequential.plan(KIT_FLOP, [1e-11] * 7, [1e-15] * 7)
    assert planned == sum(task.runs for task in tasks)
    assert isinstance(tasks[0], sequential.Constraint)


# ONE SETUP AGAINST A FINER SEARCH

def kit_flop_netlist():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set"
    assert shutil.which("signoff"), "signoff must be on the path"
    scratch = ROOT / "build" / "scratch" / "dff"
    scratch.mkdir(parents=True, exist_ok=True)
    library = f"{root}/sky130A/libs.ref/sky130_fd_sc_hd"
    (scratch / "extract.toml").write_text(
        f'kind = "cells"\nkit = "sky130"\n[library]\ncells = ["{KIT_FLOP.name}"]\n'
        f'layout = "{library}/gds/sky130_fd_sc_hd.gds"\nschematic = "{library}/spice/sky130_fd_sc_hd.spice"\n')
    subprocess.run(["signoff", "extract", "build/scratch/dff/extract.toml", KIT_FLOP.name], cwd=ROOT, check=True,
                   capture_output=True)
    return read_subckt(ROOT / "build" / "extracted" / f"{KIT_FLOP.name}.spice", KIT_FLOP.name, KIT_FLOP.ports)


def tdff2_netlist():
    cell = catalog.cell("tdff2_1")
    return read_subckt(ROOT / "build" / "extracted" / "tdff2_1.spice", cell.name, cell.ports)


@pytest.mark.slow
@pytest.mark.parametrize("flop", ["sky130_fd_sc_hd__dfxtp_1", "tdff2_1"])
def test_setup_against_a_finer_search(tmp_path, monkeypatch, flop):
    """Setup of the first D rising at 0.1225 ns clock and data slews, at tt, as the table finds it and again with a
    1 ps time step and 4 more halvings. The table's value must work, lie at most 1 ps above the finer one, and fail
    30 % short. tdff2_1 is read from the extraction that make runs before the tests."""
    cell = KIT_FLOP if flop == KIT_FLOP.name else catalog.cell(flop)
    bench = runs.Bench(0, cell, kit_flop_netlist() if cell is KIT_FLOP else tdff2_netlist())
    slew = sequential.CONSTRAINT_SLEWS_NS[1] * 1e-9
    task = sequential.Constraint(cell.name, "setup", cell.flops[:1], 1, [slew], sequential.CONSTRAINT_LOAD)
    session = Session(tmp_path / "worker0", runs.deck([bench], CORNERS["tt"]))
    try:
        limit = RunLimit({cell.name: 200})
        (coarse,), = task.run(session, limit, bench, 1.8)[cell.flops[0].data]
        assert limit.counts[cell.name] <= task.runs * 2

        monkeypatch.setattr(sequential, "MAX_STEP", 1e-12)
        monkeypatch.setattr(sequential, "STEPS", sequential.STEPS + 4)
        (fine,), = task.run(session, limit, bench, 1.8)[cell.flops[0].data]

        ample = sequential.AMPLE + 1.5 * sequential.ramp_of(slew)
        flops = cell.flops[:1]
        reference, lasted = sequential.capture(session, limit, bench, 1.8, flops, 1, slew, slew,
                                               sequential.CONSTRAINT_LOAD, ample)
        after = sequential.tail(reference, lasted)

        def met(setup):
            return sequential.met(sequential.capture(session, limit, bench, 1.8, flops, 1, slew, slew,
                                                     sequential.CONSTRAINT_LOAD, setup, after=after), reference)

        short = coarse - 0.3 * abs(coarse)
        assert (met(coarse), met(short)) == (True, False), (coarse, fine)
    finally:
        session.close()
    assert -0.5 * PS <= coarse - fine <= 1 * PS, (coarse, fine)


def test_flop_run_past_the_cap_fails(tmp_path):
    class Quiet:
        def send(self, commands):
            return "tend = 1e-09\n"

    bench = runs.Bench(0, KIT_FLOP, tmp_path / "flop.spice")
    limit = RunLimit({KIT_FLOP.name: 1})
    sequential.simulate(Quiet(), limit, bench, 1.8, {}, 1e-15, 1e-9)
    with pytest.raises(RunLimitError):
        sequential.simulate(Quiet(), limit, bench, 1.8, {}, 1e-15, 1e-9)
