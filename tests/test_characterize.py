import collections
import copy
import dataclasses
import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tritbank import catalog
from tritbank.catalog import Cell, Pin
from tritbank.characterize import (
    CharacterizeError, MeasurementError, NetlistError, RunLimitError, SpiceError, assemble, characterize, fill_timing,
    logic, runs, write,
)
from tritbank.characterize.__main__ import lef_area, main
from tritbank.characterize.corners import CORNERS, Corner
from tritbank.characterize.liberty import CellModel, drive_limits, max_load, read_drive
from tritbank.characterize.netlist import read_subckt
from tritbank.characterize.ngspice import RunLimit, Session, errors, values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LEVEL1 = Cell("inv_level1", "test", (Pin("A", "input"), Pin("Y", "output")), {"Y": "!A"}, "level-1 inverter")
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


class BareCorner(Corner):
    def models(self):
        return "* the level-1 models come with the netlist"


BARE = BareCorner("tt", "tt", 1.8, 25)


def write_file(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# RUN LIMIT

def test_run_limit_allows_exactly_the_limit():
    limit = RunLimit({"a": 3, "b": 1})
    for _ in range(3):
        limit.take("a")
    limit.take("b")
    assert limit.counts == {"a": 3, "b": 1}


def test_run_limit_fails_one_past_the_limit():
    limit = RunLimit({"a": 3})
    for _ in range(3):
        limit.take("a")
    with pytest.raises(RunLimitError):
        limit.take("a")


# NETLISTS

def test_netlist_with_the_expected_subckt_is_read(tmp_path):
    path = write_file(tmp_path, "* x\n.subckt cell A VGND VNB\n+ VPB VPWR Y\nX0 Y A VGND VNB n w=1 l=1\n.ends\n")
    assert read_subckt(path, "cell", PORTS) == path


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        read_subckt(tmp_path / "absent.spice", "cell", PORTS)


@pytest.mark.parametrize("text, problem", [
    ("", "expected one .subckt"),
    ("X0 Y A VGND VNB n\n", "expected one .subckt"),
    (".subckt other A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB n\n.ends\n", "expected one .subckt"),
    (".subckt cell A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB n\n.ends\n.subckt cell A VGND VNB VPB VPWR Y\n.ends\n", "found 2"),
    (".subckt cell Y VGND VNB VPB VPWR A\nX0 Y A VGND VNB n\n.ends\n", "has ports"),
    (".subckt cell A VGND VNB VPB VPWR\nX0 Y A VGND VNB n\n.ends\n", "has ports"),
    (".subckt cell A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB n\n", "no .ends"),
    (".subckt cell A VGND VNB VPB VPWR Y\nC0 Y VGND 1f\n.ends\n", "no transistor"),
    ("+ A VGND\n", "continuation"),
    ("\x00\x17\x99garbled\n.sub", "expected one .subckt"),
])
def test_garbled_netlist_fails(tmp_path, text, problem):
    with pytest.raises(NetlistError, match=problem):
        read_subckt(write_file(tmp_path, text), "cell", PORTS)


def test_netlist_without_vmid_fails(tmp_path):
    path = write_file(tmp_path, ".subckt tsti_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB n w=1 l=1\n.ends\n")
    with pytest.raises(NetlistError, match="expected A SLEEP SLEEP_B VGND VMID VNB VPB VPWR Y"):
        read_subckt(path, "tsti_1", catalog.cell("tsti_1").ports)


def test_cli_fails_on_a_netlist_without_vmid(tmp_path, capsys):
    path = write_file(tmp_path, ".subckt tsti_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB n w=1 l=1\n.ends\n")
    code = main(["--corner", "tt", "--cells", "tsti_1", "--netlist", f"tsti_1={path}", "--area", "tsti_1=17.5",
                 "--out", str(tmp_path / "out.lib"), "--work", str(tmp_path)])
    assert code == 1
    assert "has ports" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


def test_cli_fails_on_a_missing_write_file(tmp_path, capsys):
    code = main(["--corner", "tt", "--cells", "tpti_1", "--netlist", f"tpti_1={tmp_path / 'absent.spice'}",
                 "--area", "tpti_1=4.6", "--out", str(tmp_path / "out.lib"), "--work", str(tmp_path)])
    assert code == 1
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


def test_cli_fails_on_a_garbled_write_file(tmp_path, capsys):
    path = write_file(tmp_path, ".subckt tpti_1 A VGND VNB VPB VPWR\nX0 Y A VGND VNB n\n.ends\n")
    code = main(["--corner", "tt", "--cells", "tpti_1", "--netlist", f"tpti_1={path}", "--area", "tpti_1=4.6",
                 "--out", str(tmp_path / "out.lib"), "--work", str(tmp_path)])
    assert code == 1
    assert "has ports" in capsys.readouterr().err


# AREA FROM THE LEF

def test_area_from_lef(tmp_path):
    path = write_file(tmp_path, "MACRO tpti_1\n  CLASS CORE ;\n  SIZE 0.920 BY 2.720 ;\nEND tpti_1\n", "tpti_1.lef")
    assert lef_area(path) == pytest.approx(2.5024)


def test_area_without_lef_or_size_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="no LEF"):
        lef_area(tmp_path / "absent.lef")
    with pytest.raises(CharacterizeError, match="no SIZE"):
        lef_area(write_file(tmp_path, "MACRO tpti_1\nEND tpti_1\n", "tpti_1.lef"))


# NGSPICE OUTPUT

def test_values_are_read_from_meas_and_print_lines():
    text = ("ngspice 3 -> meas tran d when v(y)=0.9 fall=1\n"
            "d                   =  3.462868e-11 targ=  1.084629e-09\n"
            "i(vc0_vpwr) = -2.30972e-06\n")
    assert values(text, ["d", "i(vc0_vpwr)"]) == {"d": 3.462868e-11, "i(vc0_vpwr)": -2.30972e-06}


@pytest.mark.parametrize("text", [
    "",
    "d = \n",
    "d = nan\n",
    "d = inf\n",
    "d = 1.2.3e-9\n",
    "d = 3.4e-11\nd = 3.5e-11\n",
    "dd = 3.4e-11\n",
    "Binary file matches\n\x00\x00",
])
def test_garbled_measurement_fails(text):
    with pytest.raises(MeasurementError):
        values(text, ["d"])


@pytest.mark.parametrize("line", [
    "Error: measure  d2  when(WHEN) : out of interval",
    " meas tran d2 when v(y)=0.9 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 3.5e-17",
    "tran simulation(s) aborted",
    "foo: no such command available in ngspice",
    "Error: unknown subckt: xdut.x1 y a vgnd vnb",
    "Warning from checkvalid: vector nonode is not available or has zero length.",
    "Error: there aren't any circuits loaded.",
])
def test_ngspice_errors_are_found(line):
    assert errors(f"Circuit: * test\n{line}\nd = 1e-9\n") == [line.strip()]


def test_plain_output_has_no_errors():
    assert errors("Circuit: * test\nNo. of Data Rows : 414\nd = 1e-9\noption SCALE: Scale is set to 1e-06\n") == []


# PICKING THE GREATEST

@pytest.mark.parametrize("candidates", [[("!A", 1e-12), ("A", 4e-6)], [("A", 4e-6), ("!A", 1e-12)]])
def test_greatest_in_either_order(candidates):
    assert runs.greatest(candidates) == ("A", 4e-6)


def test_greatest_of_nothing_fails():
    with pytest.raises(CharacterizeError):
        runs.greatest([])


XOR = Cell("xor_test", "test", (Pin("A", "input"), Pin("B", "input"), Pin("Y", "output")), {"Y": "A^B"}, "xor")


def xor_results(first_slower):
    """Tasks and results of a two-input cell whose side states differ in every figure."""
    slews, loads = [1e-10], [1e-15]
    tasks = runs.plan(XOR, slews, loads)[0]
    results = []
    for task in tasks:
        if isinstance(task, runs.Row):
            slow = (task.arc.side[0][1] == 0) == first_slower
            results.append([(2e-11, 3e-11, 4e-15)] if slow else [(1e-11, 1e-11, 1e-15)])
        elif isinstance(task, runs.Capacitance):
            slow = (task.side[0][1] == 0) == first_slower
            results.append(2e-15 if slow else 1e-15)
        else:
            states = [("!A&!B", 1e-12), ("!A&B", 7e-12), ("A&!B", 2e-12), ("A&B", 3e-12)]
            results.append(states if first_slower else states[::-1])
    return slews, loads, tasks, results


@pytest.mark.parametrize("first_slower", [True, False])
def test_tables_take_the_slowest_side_state(first_slower):
    slews, loads, tasks, results = xor_results(first_slower)
    model, = assemble([XOR], {"xor_test": 1.0}, slews, loads, tasks, results)
    for pin in ("A", "B"):
        arc = model.timing["Y", pin]
        assert arc["sense"] == "non_unate"
        for word in ("rise", "fall"):
            assert arc[f"cell_{word}"] == [[2e-11]]
            assert arc[f"{word}_transition"] == [[3e-11]]
            assert arc[f"{word}_power"] == [[4e-15]]
        assert model.capacitance[pin] == {"rise": 2e-15, "fall": 2e-15}
    assert model.cell_leakage == 7e-12


def test_missing_row_fails():
    model = CellModel(XOR, 1.0, [1e-11], [1e-15])
    with pytest.raises(CharacterizeError, match="no rise"):
        fill_timing(model, collections.defaultdict(list), [1e-11])


def test_model_without_leakage_is_not_written(tmp_path):
    slews, loads, tasks, results = xor_results(True)
    model, = assemble([XOR], {"xor_test": 1.0}, slews, loads, tasks, results)
    model.leakage, model.cell_leakage = [], None
    with pytest.raises(CharacterizeError, match="no leakage"):
        write(tmp_path / "out.lib", CORNERS["tt"], [model])
    assert not (tmp_path / "out.lib").exists()


def test_each_family_has_its_own_footprint(tmp_path):
    slews, loads, tasks, results = xor_results(True)
    model, = assemble([XOR], {"xor_test": 1.0}, slews, loads, tasks, results)
    other = copy.copy(model)
    other.cell = dataclasses.replace(XOR, name="xnor_test", family="other")
    text = write(tmp_path / "out.lib", CORNERS["tt"], [model, other])
    assert re.findall(r'cell_footprint : "([^"]+)";', text) == ["tritbank__test", "tritbank__other"]


def test_the_committed_cells_keep_apart():
    """The resizer may swap only cells of one footprint, so no two families of the library share one."""
    for path in (ROOT / "lib").glob("*.lib"):
        found = dict(re.findall(r'cell \("([^"]+)"\) \{\s*area : [^;]+;\s*cell_footprint : "([^"]+)";', path.read_text()))
        assert set(found) == {name for name in catalog.CELLS if name in path.read_text()}, path
        families = {catalog.cell(name).family: footprint for name, footprint in found.items()}
        assert len(set(families.values())) == len(families), path


# DRIVE LIMIT

LOADS = [1e-15, 1e-14, 1e-13]
LIMIT = 1.5e-9


def test_load_limit_is_interpolated_where_the_transition_crosses():
    assert max_load(LOADS, [[[0.5e-9, 1.0e-9, 2.0e-9]]], LIMIT) == pytest.approx(1e-14 + 0.5 * 9e-14)


@pytest.mark.parametrize("rows", [[[0.5e-9, 1.0e-9, 2.0e-9], [0.5e-9, 1.9e-9, 3.0e-9]],
                                  [[0.5e-9, 1.9e-9, 3.0e-9], [0.5e-9, 1.0e-9, 2.0e-9]]])
def test_load_limit_takes_the_least_row_in_either_order(rows):
    assert max_load(LOADS, [rows], LIMIT) == pytest.approx(1e-15 + (1.0 / 1.4) * 9e-15)


def test_load_limit_of_a_table_that_stays_within_is_its_last_load():
    assert max_load(LOADS, [[[0.1e-9, 0.2e-9, LIMIT]]], LIMIT) == 1e-13


def test_transition_just_past_the_limit_at_the_lightest_load_fails():
    with pytest.raises(CharacterizeError, match="at the lightest load"):
        max_load(LOADS, [[[LIMIT + 1e-12, 2e-9, 3e-9]]], LIMIT)


@pytest.mark.parametrize("tables", [[], [[[0.1e-9, 0.2e-9]]]])
def test_missing_or_short_transition_tables_fail(tables):
    with pytest.raises(CharacterizeError):
        max_load(LOADS, tables, LIMIT)


def test_drive_limits_read_back_from_another_corner(tmp_path):
    slews, loads, tasks, results = xor_results(True)
    model, = assemble([XOR], {"xor_test": 1.0}, slews, loads, tasks, results)
    write(tmp_path / "ss.lib", CORNERS["ss"], [model])
    assert read_drive(tmp_path / "ss.lib", [XOR]) == {"xor_test": pytest.approx(drive_limits(model))}
    with pytest.raises(CharacterizeError, match="no cell"):
        read_drive(tmp_path / "ss.lib", [dataclasses.replace(XOR, name="other_test")])
    (tmp_path / "garbled.lib").write_text("library (x) { cell (")
    with pytest.raises(CharacterizeError):
        read_drive(tmp_path / "garbled.lib", [XOR])


# FUNCTIONS

@pytest.mark.parametrize("text, sense", [("!A", "negative_unate"), ("A", "positive_unate"), ("(A)'", "negative_unate"),
                                         ("A&B", "positive_unate"), ("!(A B)", "negative_unate"), ("A^B", "non_unate")])
def test_sense_from_function(text, sense):
    cell = Cell("c", "test", (Pin("A", "input"), Pin("B", "input"), Pin("Y", "output")), {"Y": text}, "")
    found = [arc for arc in logic.arcs(cell) if arc.input == "A"]
    assert logic.sense(found) == sense


def test_side_states_sensitise_the_arc():
    cell = Cell("c", "test", (Pin("A", "input"), Pin("B", "input"), Pin("Y", "output")), {"Y": "!(A&B)"}, "")
    assert [arc.side for arc in logic.arcs(cell) if arc.input == "A"] == [(("B", 1),)]


@pytest.mark.parametrize("text", ["A &", "(A", "A $ B", "A B)"])
def test_garbled_function_fails(text):
    with pytest.raises(CharacterizeError):
        logic.Function(text)


def test_sequential_function_is_refused():
    cell = Cell("c", "test", (Pin("D", "input"), Pin("Q", "output")), {"Q": "IQ"}, "")
    with pytest.raises(CharacterizeError, match="combinational"):
        logic.arcs(cell)


def test_catalog_cells_invert():
    """The sleep pins enter no arc, only the side states of A's arcs."""
    for name in ("tpti_1", "tnti_1", "tsti_1"):
        arcs = logic.arcs(catalog.cell(name))
        assert {(arc.input, arc.output) for arc in arcs} == {("A", "Y")}
        assert logic.sense(arcs) == "negative_unate"
        assert len(arcs) == 2


# ALLOWED STATES

def paired(legal):
    return Cell(name="tcase_1", family="tcase", pins=(Pin("A", "input"), Pin("S", "input"), Pin("S_B", "input"),
                                                       Pin("Y", "output")), function={"Y": "!A"}, description="",
                legal=legal)


def test_arcs_keep_only_allowed_side_states():
    assert [arc.side for arc in logic.arcs(catalog.cell("tsti_1"))] == [
        (("SLEEP", 0), ("SLEEP_B", 1)), (("SLEEP", 1), ("SLEEP_B", 0))]


def test_leakage_runs_only_allowed_states():
    assert logic.states(paired("S ^ S_B")) == [
        {"A": 0, "S": 0, "S_B": 1}, {"A": 0, "S": 1, "S_B": 0}, {"A": 1, "S": 0, "S_B": 1}, {"A": 1, "S": 1, "S_B": 0}]
    assert len(logic.states(paired(None))) == 8
    tasks, _ = runs.plan(paired("S ^ S_B"), [1e-10], [1e-15])
    assert [task.states for task in tasks if isinstance(task, runs.Leakage)] == [4]


def test_a_paired_pin_moves_with_its_partner():
    cell = paired("S ^ S_B")
    assert logic.moves(cell, "S") == [({"A": 0, "S_B": 1}, ("S_B",)), ({"A": 1, "S_B": 1}, ("S_B",))]
    assert logic.moves(cell, "A") == [({"S": 0, "S_B": 1}, ()), ({"S": 1, "S_B": 0}, ())]


@pytest.mark.parametrize("legal, message", [
    ("S ^ EN", "names EN, which is no input"),
    ("S & !S", "allows no input state"),
    ("S ^ ^ S_B", "cannot read|unexpected"),
    ("S $ S_B", "unexpected"),
])
def test_bad_legal_expression_fails(legal, message):
    with pytest.raises(CharacterizeError, match=message):
        logic.arcs(paired(legal))


# ALLOWED INPUT STATES

PAIR = Cell("pair_test", "test", (Pin("N", "input"), Pin("P", "input"), Pin("Y", "output", "trit")), {"Y": "!P"},
            "bit pair to trit", mid_supply=True, legal="!(P ^ N)")
SLEEPY = Cell("sleepy_test", "test", (Pin("A", "input"), Pin("SLEEP", "input"), Pin("SLEEP_B", "input"),
                                      Pin("Y", "output")), {"Y": "!A"}, "inverter with a sleep pair", legal="SLEEP ^ SLEEP_B")


def test_a_pair_that_may_not_move_alone_switches_together():
    arcs = logic.arcs(PAIR)
    assert [(arc.input, arc.side, arc.together, arc.rises_with) for arc in arcs] == [
        ("N", (("P", 0),), ("P",), 0), ("P", (("N", 0),), ("N",), 0)]
    assert [arc.levels(1) for arc in arcs] == [{"N": 1, "P": 1}, {"N": 1, "P": 1}]
    assert logic.sense(arcs) == "negative_unate"


def test_side_states_keep_to_the_allowed_set():
    arcs = logic.arcs(SLEEPY)
    assert [(arc.input, arc.side, arc.together) for arc in arcs] == [
        ("A", (("SLEEP", 0), ("SLEEP_B", 1)), ()), ("A", (("SLEEP", 1), ("SLEEP_B", 0)), ())]
    assert [logic.when(levels) for levels in logic.states(SLEEPY)] == ["!A&!SLEEP&SLEEP_B", "!A&SLEEP&!SLEEP_B",
                                                                       "A&!SLEEP&SLEEP_B", "A&SLEEP&!SLEEP_B"]


def test_plan_keeps_to_the_allowed_set():
    tasks, planned = runs.plan(PAIR, [1e-10], [1e-15])
    capacitance = [(task.pin, task.edge, task.together) for task in tasks if isinstance(task, runs.Capacitance)]
    assert capacitance == [("N", 1, ("P",)), ("N", 0, ("P",)), ("P", 1, ("N",)), ("P", 0, ("N",))]
    leakage, = [task for task in tasks if isinstance(task, runs.Leakage)]
    assert leakage.states == 2
    assert planned == 4 + 4 + 2


@pytest.mark.parametrize("legal, problem", [("P ^", "ends too early"), ("P & Q", "no input"), ("P & !P", "no input state")])
def test_garbled_or_empty_allowed_set_fails(legal, problem):
    with pytest.raises(CharacterizeError, match=problem):
        logic.arcs(dataclasses.replace(PAIR, legal=legal))


def test_pair_level1_end_to_end(tmp_path):
    cell = dataclasses.replace(PAIR, name="pair_level1")
    (model,), counts = characterize([cell], BARE, {"pair_level1": CASES / "pair_level1.spice"}, {"pair_level1": 1.5},
                                    [2e-11], [2e-15], tmp_path / "work", jobs=1)
    assert counts == {"pair_level1": runs.plan(cell, [2e-11], [2e-15])[1]}
    for pin in ("P", "N"):
        arc = model.timing["Y", pin]
        assert arc["sense"] == "negative_unate"
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert 1e-12 < arc[name][0][0] < 1e-9
    assert [when for when, _ in model.leakage] == ["!N&!P", "N&P"]

    # Each pin counts only its own gates, though its partner moves with it: P drives 2u + 1u of gate and N the same.
    capacitance = model.capacitance
    for pin in ("P", "N"):
        assert 0 < capacitance[pin]["rise"] < 1e-13
    assert capacitance["P"]["rise"] == pytest.approx(capacitance["N"]["rise"], rel=0.5)


# SUPPLIES IN THE DECK

@pytest.mark.parametrize("corner, volts", [("tt", "0.9"), ("ss", "0.8")])
def test_vmid_source_at_half_vdd(tmp_path, monkeypatch, corner, volts):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = write_file(tmp_path, "* tsti_1\n")
    text = runs.deck([runs.Bench(0, catalog.cell("tsti_1"), netlist)], CORNERS[corner])
    vdd = f"{CORNERS[corner].vdd:g}"
    assert "x0 c0_a c0_sleep c0_sleep_b c0_vgnd c0_vmid c0_vnb c0_vpb c0_vpwr c0_y tsti_1" in text.splitlines()
    sources = [line for line in text.splitlines() if line.startswith("vc0_v")]
    assert sorted(sources) == ["vc0_vgnd c0_vgnd 0 0", f"vc0_vmid c0_vmid 0 {volts}", "vc0_vnb c0_vnb 0 0",
                               f"vc0_vpb c0_vpb 0 {vdd}", f"vc0_vpwr c0_vpwr 0 {vdd}"]


def test_no_vmid_source_without_a_mid_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = runs.deck([runs.Bench(0, catalog.cell("tpti_1"), write_file(tmp_path, "* tpti_1\n"))], CORNERS["tt"])
    assert "c0_vmid" not in text


def test_fed_supplies():
    assert runs.fed(catalog.cell("tpti_1")) == ["VPB", "VPWR"]
    assert runs.fed(catalog.cell("tsti_1")) == ["VPB", "VPWR", "VMID"]


# ENERGY BOOKKEEPING

class Printed:
    """Stands in for a session and prints the same values whatever it is sent."""

    def __init__(self, found):
        self.text = "".join(f"{name} = {value!r}\n" for name, value in found.items())

    def send(self, commands):
        return self.text


def test_energy_counts_vmid_and_turns_at_the_output_crossing(tmp_path):
    """VPWR gives 5 fC and VMID 2 fC beyond their standing currents, which change when Y crosses 50 % at 100 ps.

    Sources in order: VPB, VPWR, VMID, then A. A source's current is negative while it delivers.
    """
    middle, crossing, stop, load = 60e-12, 100e-12, 1e-9, 1e-15
    standing = {1: (0.0, -10e-6), 2: (-20e-6, 10e-6)}
    beyond = {1: 5e-15, 2: 2e-15}
    found = {"low0": 90e-12, "mid0": crossing, "high0": 110e-12}
    for k in range(4):
        before, after = standing.get(k, (0.0, 0.0))
        found |= {f"q{k}": before * crossing + after * (stop - crossing) - beyond.get(k, 0.0), f"ia{k}": before,
                  f"ib{k}": after}
    bench = runs.Bench(0, catalog.cell("tsti_1"), tmp_path / "tsti_1.spice")
    edge, _ = runs.measure(Printed(found), bench, 1.8, {"Y": 1}, ["A"], middle, stop, load)
    assert edge.energy == pytest.approx(1.8 * 5e-15 + 0.9 * 2e-15 - load * 1.8**2 / 2, rel=1e-9, abs=0)
    assert edge.delays == {"Y": pytest.approx(crossing - middle, rel=1e-9, abs=0)}


# NGSPICE SESSIONS ON LEVEL-1 MODELS

def level1_run(tmp_path, path=CASES / "inverter_level1.spice", max_runs=None):
    return characterize([LEVEL1], BARE, {"inv_level1": path}, {"inv_level1": 1.5}, [2e-11], [2e-15],
                        tmp_path / "work", jobs=1, max_runs=max_runs)


def test_level1_inverter_end_to_end(tmp_path):
    (model,), counts = level1_run(tmp_path)
    planned = runs.plan(LEVEL1, [2e-11], [2e-15])[1]
    assert counts == {"inv_level1": planned}
    arc = model.timing["Y", "A"]
    assert arc["sense"] == "negative_unate"
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert 1e-12 < arc[name][0][0] < 1e-9
    assert 0 < model.capacitance["A"]["rise"] < 1e-13
    assert [when for when, _ in model.leakage] == ["!A", "A"]

    # OPENSTA READS IT WITHOUT A WORD
    lib = tmp_path / "level1.lib"
    write(lib, CORNERS["tt"], [model])
    assert "CELLS 1" in sta_read(tmp_path, lib)


def sta_read(folder, lib):
    """What OpenSTA prints on reading lib, which must hold no warning or error."""
    script = folder / "read.tcl"
    script.write_text(f'read_liberty {lib}\nputs "CELLS [llength [get_lib_cells */*]]"\nexit\n')
    said = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert not re.findall(r"(?im)^\[?(warning|error)", said.stdout + said.stderr), said.stdout + said.stderr
    return said.stdout


MID_LEVEL1 = Cell("inv_mid_level1", "test", (Pin("A", "input"), Pin("Y", "output")), {"Y": "!A"},
                  "level-1 inverter pulled towards VMID", mid_supply=True)
MID_RESISTOR = 15e3


def test_level1_output_short_of_the_rails(tmp_path):
    (model,), _ = characterize([MID_LEVEL1], BARE, {"inv_mid_level1": CASES / "inverter_mid_level1.spice"},
                               {"inv_mid_level1": 1.5}, [2e-11], [2e-15], tmp_path / "work", jobs=1)
    arc = model.timing["Y", "A"]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert 1e-12 < arc[name][0][0] < 1e-9

    # With A low the resistor carries (VY - VMID) / R from Y into VMID. VMID takes back half of what VPWR gives,
    # so the power lies between those of VY = 1.7 V and VY = 1.8 V at 0.9 V across; counting VPWR alone doubles it.
    leakage = dict(model.leakage)
    low, high = (0.9 * (volts - 0.9) / MID_RESISTOR for volts in (1.7, 1.8))
    assert low < leakage["!A"] < high

    lib = tmp_path / "mid.lib"
    text = write(lib, CORNERS["tt"], [model])
    assert 'voltage_map ("VMID", 0.9);' in text
    pin = re.search(r'pg_pin \("VMID"\) \{(.*?)\}', text, re.S)[1]
    assert "pg_type : primary_power;" in pin and 'voltage_name : "VMID";' in pin
    said = sta_read(tmp_path, lib)
    assert "CELLS 1" in said


def test_liberty_without_a_mid_supply_has_no_vmid(tmp_path):
    slews, loads, tasks, results = xor_results(True)
    model, = assemble([XOR], {"xor_test": 1.0}, slews, loads, tasks, results)
    assert "VMID" not in write(tmp_path / "out.lib", CORNERS["tt"], [model])


def test_level1_run_just_past_its_limit_fails(tmp_path):
    planned = runs.plan(LEVEL1, [2e-11], [2e-15])[1]
    with pytest.raises(RunLimitError):
        level1_run(tmp_path, max_runs=planned - 1)


def test_output_that_never_rises_fails(tmp_path):
    text = (CASES / "inverter_level1.spice").read_text().replace("M1 Y A VPWR VPB", "M1 Y VPWR VPWR VPB")
    with pytest.raises(MeasurementError, match="did not settle"):
        level1_run(tmp_path, write_file(tmp_path, text, "stuck.spice"))


def test_netlist_against_its_function_fails(tmp_path):
    buffer = Cell("inv_level1", "test", LEVEL1.pins, {"Y": "A"}, "an inverter called a buffer")
    with pytest.raises(MeasurementError, match="starts at"):
        characterize([buffer], BARE, {"inv_level1": CASES / "inverter_level1.spice"}, {"inv_level1": 1.5}, [2e-11],
                     [2e-15], tmp_path, jobs=1)


def test_ngspice_error_in_the_netlist_fails(tmp_path):
    text = (CASES / "inverter_level1.spice").read_text().replace("nch w=1u", "nbogus w=1u")
    with pytest.raises(SpiceError):
        level1_run(tmp_path, write_file(tmp_path, text, "bogus.spice"))


def test_session_rejects_an_unknown_command(tmp_path):
    session = Session(tmp_path / "worker0", "* rc\nr1 a 0 1k\nv1 a 0 1\n.end\n")
    try:
        assert "1" in session.send(["op", "print v(a)"])
        with pytest.raises(SpiceError, match="no such command"):
            session.send(["frobnicate"])
    finally:
        session.close()


# CROSS-CHECK AGAINST THE KIT'S OWN INVERTER

KIT_CELL = "sky130_fd_sc_hd__inv_1"


def kit_cell_text(path, name):
    text = Path(path).read_text()
    start = text.index(f'cell ("{name}")')
    depth, at = 0, text.index("{", start)
    for at in range(at, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[start:at + 1]
    raise ValueError(f"{name} is not closed in {path}")


def kit_table(text, name):
    match = re.search(rf'{name}\s*\("[^"]*"\)\s*\{{\s*index_1\s*\("([^"]*)"\);\s*index_2\s*\("([^"]*)"\);\s*values\s*\((.*?)\);', text, re.S)
    index_1, index_2 = ([float(value) for value in match[k].split(",")] for k in (1, 2))
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', match[3])]
    return index_1, index_2, rows


@pytest.mark.slow
def test_kit_inverter_against_the_kit_liberty(tmp_path):
    """Our numbers for the kit's inv_1, from its Magic extraction at tt, against the kit's own Liberty.

    The kit's tables come from another extraction and older device models. With the combined models the pull-up
    (pfet_01v8_hvt) is 20 to 30 % slower than the kit states, the pull-down within 5 % and the input capacitance within
    10 %, and the leakage of the state A (pfet off) is about 4 times lower. So delays and slews must be within a factor
    of 1.4 and capacitance within 1.25, which still catches a doubled value, and leakage within a factor of 5, which
    catches a swapped state or a unit (the two states are 50 times apart). A swap of rise and fall is caught by the
    order of each pair wherever the kit's rise and fall differ by more than 25 %.
    """
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set"
    assert shutil.which("signoff"), "signoff must be on the path"
    scratch = ROOT / "build" / "scratch"
    scratch.mkdir(parents=True, exist_ok=True)
    library = f"{root}/sky130A/libs.ref/sky130_fd_sc_hd"
    (scratch / "x.toml").write_text(
        f'kind = "cells"\nkit = "sky130"\n[library]\ncells = ["{KIT_CELL}"]\n'
        f'layout = "{library}/gds/sky130_fd_sc_hd.gds"\nschematic = "{library}/spice/sky130_fd_sc_hd.spice"\n')
    subprocess.run(["signoff", "extract", "build/scratch/x.toml", KIT_CELL], cwd=ROOT, check=True, capture_output=True)
    extracted = ROOT / "build" / "extracted" / f"{KIT_CELL}.spice"

    kit = kit_cell_text(f"{library}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", KIT_CELL)
    slews, loads, _ = kit_table(kit, "cell_rise")
    picks = [2, 4]
    cell = Cell(KIT_CELL, "kit", (Pin("A", "input"), Pin("Y", "output")), {"Y": "!A"}, "kit inverter")
    (model,), _ = characterize([cell], CORNERS["tt"], {KIT_CELL: extracted}, {KIT_CELL: 3.7536},
                               [slews[i] * 1e-9 for i in picks], [loads[j] * 1e-12 for j in picks], tmp_path, jobs=1)
    arc = model.timing["Y", "A"]

    for pair in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        theirs = {name: kit_table(kit, name)[2] for name in pair}
        for (a, i), (b, j) in itertools.product(enumerate(picks), repeat=2):
            ours = {name: arc[name][a][b] * 1e9 for name in pair}
            for name in pair:
                assert 1 / 1.4 < ours[name] / theirs[name][i][j] < 1.4, (name, i, j, ours[name], theirs[name][i][j])
            rise, fall = (theirs[name][i][j] for name in pair)
            if max(rise, fall) > 1.25 * min(rise, fall):
                assert (ours[pair[0]] > ours[pair[1]]) == (rise > fall), (pair, i, j, ours)

    pin = re.search(r'pin \("A"\) \{(.*?)\}', kit, re.S)[1]
    for word in ("rise", "fall"):
        stated = float(re.search(rf"{word}_capacitance : ([\d.e+-]+);", pin)[1])
        assert 1 / 1.25 < model.capacitance["A"][word] * 1e12 / stated < 1.25, (word, model.capacitance["A"][word], stated)

    stated = dict((when, float(value)) for value, when in re.findall(r'leakage_power \(\) \{\s*value : ([\d.e+-]+);\s*when : "([^"]+)";', kit))
    ours = {when: watts * 1e9 for when, watts in model.leakage}
    assert set(ours) == set(stated) == {"A", "!A"}
    for when in stated:
        assert 1 / 5 < ours[when] / stated[when] < 5, (when, ours[when], stated[when])
    assert (ours["A"] > ours["!A"]) == (stated["A"] > stated["!A"])
