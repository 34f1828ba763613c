import re
from pathlib import Path

import pytest

from tritbank import catalog, flop_alone
from tritbank.characterize import sequential
from tritbank.characterize.constraints import search
from tritbank.characterize.corners import CORNERS
from tritbank.verilog import LibertyError, read_liberty

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
CELL = catalog.cell("tdff2_1")
TT_LIB = ROOT / "lib" / f"{CORNERS['tt'].library}.lib"


def case(liberty, kind="hold", data="D1"):
    flop = next(flop for flop in CELL.flops if flop.data == data)
    return flop_alone.Case(kind, 0, flop, (("D0", 0),), 0.1225e-9, 0.1225e-9, liberty)


# TOLERANCE

@pytest.mark.parametrize("liberty, allowed", [(40 * PS, 2 * PS), (41 * PS, 2.05 * PS), (39 * PS, 2 * PS),
                                              (-100 * PS, 5 * PS), (0.0, 2 * PS)])
def test_tolerance_is_five_percent_or_two_ps(liberty, allowed):
    assert flop_alone.tolerance(liberty) == pytest.approx(allowed)


# ONE CASE

def flipping_at(edge, calls):
    def alone_trials(session, limit, bench, vdd, kind, edge_, flop, held, clock, data, load, quiet=None,
                     reference=None):
        def works(value):
            calls.append(value)
            return value >= edge
        return works
    return alone_trials


@pytest.mark.parametrize("liberty", [-24.7 * PS, 134.4 * PS])
def test_case_that_works_at_its_tolerance_passes(monkeypatch, liberty):
    calls = []
    flip = liberty + flop_alone.tolerance(liberty)
    monkeypatch.setattr(sequential, "alone_trials", flipping_at(flip, calls))
    result = flop_alone.check(None, None, None, 1.8, case(liberty))
    assert result.needed is None and result.short == 0.0
    assert calls == [pytest.approx(flip)]


@pytest.mark.parametrize("liberty", [-24.7 * PS, 134.4 * PS])
def test_case_just_past_its_tolerance_misses(monkeypatch, liberty):
    flip = liberty + flop_alone.tolerance(liberty) + 0.05 * PS
    monkeypatch.setattr(sequential, "alone_trials", flipping_at(flip, []))
    result = flop_alone.check(None, None, None, 1.8, case(liberty))
    assert flip <= result.needed < flip + 1 * PS
    assert 0 < result.short < 1 * PS
    assert "MISS" in result.line()


# POINTS

def test_setup_and_hold_storing_one_level_share_a_point():
    found = flop_alone.groups(flop_alone.cases(read_liberty(TT_LIB), CELL))
    assert len(found) == 12 and all(len(point) == 2 for point in found)
    for first, second in found:
        assert {first.kind, second.kind} == {"setup", "hold"} and first.captured == second.captured
        assert (first.flop, first.held, first.clock, first.data) == (second.flop, second.held, second.clock, second.data)


def test_one_reference_judges_every_case_of_a_point(monkeypatch):
    references, judged = [], []

    def alone_reference(session, limit, bench, vdd, captured, flop, held, clock, data, load, hold=True, quiet=None):
        references.append(captured)
        return sequential.Reference(captured, 300 * PS, 1e-9, 2e-9)

    def alone_trials(session, limit, bench, vdd, kind, edge, flop, held, clock, data, load, quiet=None,
                     reference=None):
        judged.append(reference)
        return lambda value: True

    monkeypatch.setattr(sequential, "alone_reference", alone_reference)
    monkeypatch.setattr(sequential, "alone_trials", alone_trials)
    point = [case(-24.7 * PS), flop_alone.Case("setup", 1, CELL.flops[1], (("D0", 0),), 0.1225e-9, 0.1225e-9, 70 * PS)]
    results = flop_alone.check_point(None, None, None, 1.8, point)
    assert references == [1] and len(judged) == 2 and judged[0] is judged[1]
    assert [result.needed for result in results] == [None, None]


def test_reference_of_the_other_level_fails():
    reference = sequential.Reference(0, 300 * PS, 1e-9, 2e-9)
    with pytest.raises(flop_alone.CharacterizeError, match="storing 0"):
        sequential.alone_trials(None, None, None, 1.8, "setup", 1, CELL.flops[0], {"D1": 0}, 1e-10, 1e-10, 7e-15,
                                reference=reference)


# WORST

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_furthest_past_its_tolerance(order):
    results = [flop_alone.Result(case(-24.7 * PS), -9.7 * PS), flop_alone.Result(case(203.8 * PS), 215.7 * PS)]
    results = [results[k] for k in order]
    assert flop_alone.worst(results).needed == pytest.approx(-9.7 * PS)


def test_worst_of_nothing_fails():
    with pytest.raises(flop_alone.AloneError):
        flop_alone.worst([])


# LIBERTY

def test_cases_cover_every_clock_slew_of_each_bit():
    found = flop_alone.cases(read_liberty(TT_LIB), CELL)
    assert len(found) == 2 * 2 * 2 * 3
    assert sorted({round(item.clock * 1e9, 6) for item in found}) == [0.01, 0.1225, 1.5]
    assert {round(item.data * 1e9, 6) for item in found} == {0.1225}
    assert all(dict(item.held) == {other.data: 0 for other in CELL.flops if other is not item.flop} for item in found)
    text = TT_LIB.read_text()
    cell = text[text.index("cell (\"tdff2_1\")"):]
    pin = cell[cell.index('pin ("D1")'):]
    hold = pin[pin.index("timing_type : hold_rising;"):]
    table = hold[hold.index("fall_constraint"):]
    rows = re.findall(r'"([^"]*)"', table[table.index("values"):table.index(")", table.index("values"))])
    middle = float(rows[1].split(",")[1])
    chosen = [item for item in found if (item.kind, item.edge, item.flop.data) == ("hold", 0, "D1")
              and item.clock == pytest.approx(0.1225e-9) and item.data == pytest.approx(0.1225e-9)]
    assert len(chosen) == 1 and chosen[0].liberty == pytest.approx(middle * 1e-9)


def test_liberty_without_a_hold_table_fails(tmp_path):
    text = TT_LIB.read_text()
    start = text.index('cell ("tdff2_1")')
    hold = text.index("timing_type : hold_rising;", start)
    broken = text[:hold] + "timing_type : hold_falling;" + text[hold + len("timing_type : hold_rising;"):]
    path = tmp_path / "broken.lib"
    path.write_text(broken)
    with pytest.raises(LibertyError, match="hold_rising"):
        flop_alone.cases(read_liberty(path), CELL)


def test_liberty_without_the_checked_data_slew_fails(tmp_path):
    text = TT_LIB.read_text().replace('index_2 ("0.01, 0.1225, 1.5");', 'index_2 ("0.01, 0.125, 1.5");')
    path = tmp_path / "moved.lib"
    path.write_text(text)
    with pytest.raises(flop_alone.AloneError, match="no data slew of 0.1225 ns"):
        flop_alone.cases(read_liberty(path), CELL)


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(TT_LIB.read_text()[:5000])
    with pytest.raises(LibertyError):
        read_liberty(path)


# COMMAND LINE

@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = ROOT / "build" / "extracted" / "tdff2_1.spice"
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_figures_are_printed(monkeypatch, capsys, signoff_env):
    if not (ROOT / "build" / "extracted" / "tdff2_1.spice").is_file():
        pytest.fail("make extract must run before the tests")

    def run_cases(todo, text, bench, corner, work, jobs, limit):
        limit.counts[CELL.name] = 2 * len(todo)
        return [flop_alone.Result(item, item.allowed + 3 * PS if k < 4 else None) for k, item in enumerate(todo)]

    monkeypatch.setattr(flop_alone, "run_cases", run_cases)
    assert flop_alone.main([]) == 0
    printed = capsys.readouterr().out
    assert "alone_cases = 24\n" in printed and "alone_misses = 4\n" in printed


@pytest.mark.parametrize("variable", ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_setting_fails(monkeypatch, capsys, signoff_env, variable):
    monkeypatch.delenv(variable)
    assert flop_alone.main([]) == 1
    assert variable in capsys.readouterr().err


@pytest.mark.parametrize("option, value, said", [
    ("--corner", "nokit", "no Liberty"),
    ("--header", "missing.spice", "no model header"),
    ("--netlist", "missing.spice", "no netlist"),
    ("--lib", "missing.lib", "missing.lib"),
])
def test_bad_input_fails(capsys, signoff_env, option, value, said):
    given = value if option == "--corner" else str(signoff_env / value)
    assert flop_alone.main([option, given]) == 1
    assert said in capsys.readouterr().err


# AGAINST A FINER SEARCH

@pytest.mark.slow
def test_alone_hold_against_a_finer_search(tmp_path, monkeypatch):
    """Hold of D1 falling with D0 held at 0, at 0.1225 ns clock and data slews at tt, as the bench searches it and
    again with a 1 ps time step and 4 more halvings, which starts its walk at the first answer. The two must agree
    within 1 ps."""
    from tritbank.characterize import runs
    from tritbank.characterize.netlist import read_subckt
    from tritbank.characterize.ngspice import RunLimit, Session

    netlist = read_subckt(ROOT / "build" / "extracted" / "tdff2_1.spice", CELL.name, CELL.ports)
    bench = runs.Bench(0, CELL, netlist)
    flop = CELL.flops[1]
    slew = sequential.CONSTRAINT_SLEWS_NS[1] * 1e-9
    session = Session(tmp_path / "worker0", runs.deck([bench], CORNERS["tt"]))
    try:
        limit = RunLimit({CELL.name: 200})

        def least(begin):
            works = sequential.alone_trials(session, limit, bench, 1.8, "hold", 0, flop, {"D0": 0}, slew, slew,
                                            sequential.CONSTRAINT_LOAD)
            return search(works, begin, *sequential.CONSTRAINT_RANGE, sequential.SPAN, sequential.STEPS)

        coarse = least(0.0)
        monkeypatch.setattr(sequential, "MAX_STEP", 1e-12)
        monkeypatch.setattr(sequential, "STEPS", sequential.STEPS + 4)
        fine = least(coarse)
    finally:
        session.close()
    assert abs(coarse - fine) <= 1 * PS, (coarse, fine)
