import math
import shutil
import subprocess

import numpy as np
import pytest

from test_figures import ROOT, TT, FigureError, liberty, run_ngspice
from test_leakage_bench import bench_figures
from tritbank import catalog, levels, verilog
from tritbank.catalog import Cell, Pin
from tritbank.levels import Bins, LevelsError, bins_from, compare, highest_vih, lowest_vil, mid_bin_margin
from tritbank.vtc import Transfer

VDD = 1.8
EPSILON = 1e-6  # V
BINS = Bins(VDD, low_top=0.326, high_bottom=1.676)
DECODERS = [catalog.cell("tpti_1"), catalog.cell("tnti_1")]
CONFIG = "signoff/tritbank.toml"
BENCH = "levels"
WORK = ROOT / "build" / "levels_hand"


def transfer(vil, vih, vdd=VDD):
    return Transfer(vdd=vdd, switch=(vil + vih) / 2, vil=vil, vih=vih, voh=vdd, vol=0.0, nm_low=0.0, nm_high=0.0)


# BIN EDGES

@pytest.mark.parametrize("volts, level", [
    (BINS.low_top - EPSILON, -1),
    (BINS.low_top, -1),
    (BINS.low_top + EPSILON, None),
    (0.72 - EPSILON, None),
    (0.72, 0),
    (0.72 + EPSILON, 0),
    (1.08 - EPSILON, 0),
    (1.08, 0),
    (1.08 + EPSILON, None),
    (BINS.high_bottom - EPSILON, None),
    (BINS.high_bottom, 1),
    (BINS.high_bottom + EPSILON, 1),
])
def test_values_on_both_sides_of_each_edge(volts, level):
    assert BINS.level(volts) == level


def test_mid_bin_follows_the_supply():
    bins = Bins(1.6, low_top=0.29, high_bottom=1.49)
    assert (bins.mid_low, bins.mid_high) == pytest.approx((0.64, 0.96))
    assert bins.level(0.97) is None and bins.level(0.95) == 0


@pytest.mark.parametrize("volts", [math.nan, math.inf, -math.inf])
def test_non_finite_voltage_raises(volts):
    with pytest.raises(LevelsError):
        BINS.level(volts)


@pytest.mark.parametrize("low_top, high_bottom", [(0.72, 1.676), (0.326, 1.08), (math.nan, 1.676)])
def test_touching_or_unreadable_bins_raise(low_top, high_bottom):
    with pytest.raises(LevelsError):
        Bins(VDD, low_top, high_bottom)


# WORST DECODERS

def test_bins_from_the_worst_decoders():
    tpti = [("early", transfer(1.15, 1.45)), ("late", transfer(1.20, 1.52))]
    tnti = [("early", transfer(0.47, 0.58)), ("late", transfer(0.52, 0.61))]
    bins = bins_from(tpti, tnti, VDD)
    assert bins.high_bottom == pytest.approx(1.52 + 0.18)
    assert bins.low_top == pytest.approx(0.47 - 0.18)


@pytest.mark.parametrize("pick, field, expected", [(highest_vih, "vih", "late"), (lowest_vil, "vil", "early")])
def test_worst_pick_in_both_orders(pick, field, expected):
    curves = [("early", transfer(1.15, 1.45)), ("late", transfer(1.20, 1.52)), ("middle", transfer(1.17, 1.50))]
    forward, backward = pick(curves), pick(curves[::-1])
    assert forward == backward
    assert forward[1] == expected
    assert forward[0] == getattr(dict(curves)[expected], field)


def test_worst_pick_of_nothing_raises():
    with pytest.raises(LevelsError):
        highest_vih([])
    with pytest.raises(LevelsError):
        bins_from([], [("tnti_1", transfer(0.5, 0.6))], VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_mid_bin_margin_takes_the_nearer_decoder(order):
    tpti = [("a", transfer(1.18, 1.50)), ("b", transfer(1.16, 1.45))][::order]
    tnti = [("a", transfer(0.50, 0.60)), ("b", transfer(0.49, 0.63))][::order]
    bins = bins_from(tpti, tnti, VDD)
    # tpti b: 1.16 - 1.08 = 0.08. tnti b: 0.72 - 0.63 = 0.09.
    assert mid_bin_margin(tpti, tnti, bins) == pytest.approx(0.08)
    tnti = [("c", transfer(0.49, 0.65))] + tnti
    assert mid_bin_margin(tpti, tnti, bins) == pytest.approx(0.07)


# NGSPICE VECTORS

def write_vectors(path, names, rows):
    path.write_text("".join(" ".join(f"{value:<18}" for value in row) + "\n" for row in [names, *rows]))
    return path


def test_vectors_are_read_by_name(tmp_path):
    path = write_vectors(tmp_path / "sweep.txt", ["v-sweep", "v(b)", "V(C)"], [[0.0, 1.8, 0.1], [0.5, 1.2, 0.2]])
    scale, vectors = levels.read_vectors(path)
    assert list(scale) == [0.0, 0.5]
    assert set(vectors) == {"v(b)", "v(c)"}
    assert list(vectors["v(c)"]) == [0.1, 0.2]


@pytest.mark.parametrize("text", [
    "",
    " v-sweep v(b)\n",
    " v-sweep v(b)\n 0.0 1.8 0.3\n",
    " v-sweep v(b)\n 0.0\n",
    " v-sweep v(b)\n 0.0 1.8e\n",
    " v-sweep v(b)\n 0.0 nan\n",
    " v-sweep v(b) v(b)\n 0.0 1.8 1.8\n",
    "\x00\x17\x99\n\x01\n",
])
def test_garbled_vectors_raise(tmp_path, text):
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(LevelsError):
        levels.read_vectors(tmp_path / "garbled.txt")


def test_missing_vector_file_raises(tmp_path):
    with pytest.raises(LevelsError):
        levels.read_vectors(tmp_path / "absent.txt")


def test_operating_point_has_one_row(tmp_path):
    path = write_vectors(tmp_path / "op.txt", ["vpwr", "v(y)"], [[1.8, 0.9]])
    assert levels.read_operating_point(path) == {"v(y)": 0.9}
    write_vectors(path, ["vpwr", "v(y)"], [[1.8, 0.9], [1.8, 0.8]])
    with pytest.raises(LevelsError):
        levels.read_operating_point(path)


# CASES OF A CELL

SLEEP_CELL = Cell(name="tcase_1", family="tcase", pins=(Pin("A", "input", "trit"), Pin("SLEEP", "input"),
                                                         Pin("Y", "output")), function={"Y": "!A"}, description="")


def test_cell_with_a_sleep_pin_runs_awake_everywhere_and_asleep_at_the_rails():
    assert levels.combinations(SLEEP_CELL) == [
        ("low", "awake"), ("mid", "awake"), ("high", "awake"), ("low", "asleep"), ("high", "asleep")]
    plain = Cell(name="tcase_1", family="tcase", pins=(Pin("A", "input", "trit"), Pin("Y", "output", "trit")),
                 function={"Y": "!A"}, description="")
    assert levels.combinations(plain) == [("low",), ("mid",), ("high",)]


def test_two_sleep_pins_name_the_mode_once():
    cell = catalog.cell("tsti_1")
    assert levels.combinations(cell)[0] == ("low", "awake", "awake")
    assert levels.combinations(cell)[-1] == ("high", "asleep", "asleep")
    assert levels.node(cell, ("low", "asleep", "asleep"), "Y") == "y_tsti_1_low_asleep"
    case = levels.Case("tsti_1", ("high", "awake", "awake"), "Y", 0.1, -1, -1)
    assert case.name == "tsti_1_high_awake_y"


PAIR_CELL = Cell(name="tcase_1", family="tcase", pins=(Pin("P", "input"), Pin("N", "input"),
                                                        Pin("Y", "output", "trit")), function={"Y": "!P"}, description="")


def test_bit_pair_cell_runs_every_pair():
    assert levels.combinations(PAIR_CELL) == [("0", "0"), ("0", "1"), ("1", "0"), ("1", "1")]
    assert levels.node(PAIR_CELL, ("0", "1"), "Y") == "y_tcase_1_p0_n1"
    assert levels.state_text(Pin("P", "input"), "1") == "P at 1"
    assert levels.verilog_input(Pin("N", "input"), "0") == "1'b0"


def test_data_bit_beside_a_trit_input_is_still_refused():
    cell = Cell(name="tcase_1", family="tcase", pins=(Pin("A", "input", "trit"), Pin("P", "input"),
                                                       Pin("Y", "output")), function={"Y": "!A"}, description="")
    with pytest.raises(LevelsError, match="P is no sleep pin"):
        levels.combinations(cell)


def test_equal_trit_states_are_all_named():
    cell = Cell(name="tcase_1", family="tcase", pins=(Pin("A", "input", "trit"), Pin("B", "input", "trit"),
                                                       Pin("SLEEP", "input"), Pin("Y", "output")),
                function={"Y": "!A"}, description="")
    assert levels.node(cell, ("low", "low", "awake"), "Y") == "y_tcase_1_low_low_awake"


@pytest.mark.parametrize("pin, awake, asleep", [("SLEEP", 0, 1), ("SLEEP_B", 1, 0)])
def test_sleep_pin_levels(pin, awake, asleep):
    assert levels.sleep_level(Pin(pin, "input"), "awake") == awake
    assert levels.sleep_level(Pin(pin, "input"), "asleep") == asleep
    with pytest.raises(LevelsError):
        levels.sleep_level(Pin(pin, "input"), "mid")


def test_binary_input_that_is_no_sleep_pin_raises():
    cell = Cell(name="tcase_1", family="tcase", pins=(Pin("A", "input", "trit"), Pin("EN", "input"),
                                                       Pin("Y", "output")), function={"Y": "!A"}, description="")
    with pytest.raises(LevelsError, match="EN is no sleep pin"):
        levels.combinations(cell)


# VERILOG MODELS

TRIT_MODEL = """`timescale 1ns / 1ps
module tcase_1 (output wire Y, input wire A);
    assign Y = (A === 1'b0) ? 1'b1 : (A === 1'b1) ? 1'b0 : ZERO;
endmodule
"""
TRIT_CELL = Cell(name="tcase_1", family="tcase", pins=(Pin("A", "input", "trit"), Pin("Y", "output", "trit")),
                 function={"Y": "!A"}, description="trit inverter for the tests")


def write_models(root, cells=DECODERS):
    """Models of the catalog cells as tritbank.verilog writes them from the committed tt Liberty."""
    lib = liberty(TT)
    library = verilog.read_liberty(lib)
    paths = []
    for cell in cells:
        path = root / cell.folder / f"{cell.name}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(verilog.cell_text(cell, library, lib))
        paths.append(path)
    return paths


def test_decoder_models_give_the_truth_tables_awake_and_asleep(tmp_path):
    found = levels.model_levels(DECODERS, write_models(tmp_path / "root"), tmp_path / "run")
    assert found == {
        ("tpti_1", ("low", "awake"), "Y"): 1, ("tpti_1", ("mid", "awake"), "Y"): 1,
        ("tpti_1", ("high", "awake"), "Y"): -1, ("tpti_1", ("low", "asleep"), "Y"): 1,
        ("tpti_1", ("high", "asleep"), "Y"): -1,
        ("tnti_1", ("low", "awake"), "Y"): 1, ("tnti_1", ("mid", "awake"), "Y"): -1,
        ("tnti_1", ("high", "awake"), "Y"): -1, ("tnti_1", ("low", "asleep"), "Y"): 1,
        ("tnti_1", ("high", "asleep"), "Y"): -1,
    }


SLEEP_MODEL = """`timescale 1ns / 1ps
module tcase_1 (output wire Y, input wire A, input wire PIN);
    assign Y = PIN;
endmodule
"""


@pytest.mark.parametrize("pin, awake, asleep", [("SLEEP", -1, 1), ("SLEEP_B", 1, -1)])
def test_models_see_the_sleep_pin_driven(tmp_path, pin, awake, asleep):
    cell = Cell(name="tcase_1", family="tcase", pins=(Pin("A", "input", "trit"), Pin(pin, "input"),
                                                       Pin("Y", "output")), function={"Y": pin}, description="")
    (tmp_path / "tcase_1.v").write_text(SLEEP_MODEL.replace("PIN", pin))
    found = levels.model_levels([cell], [tmp_path / "tcase_1.v"], tmp_path / "run")
    assert found == {("tcase_1", (state, "awake"), "Y"): awake for state in ("low", "mid", "high")} | {
        ("tcase_1", (state, "asleep"), "Y"): asleep for state in ("low", "high")}


@pytest.mark.parametrize("mid, level", [("1'bx", 0), ("1'bz", None)])
def test_trit_output_mid_is_x(tmp_path, mid, level):
    (tmp_path / "tcase_1.v").write_text(TRIT_MODEL.replace("ZERO", mid))
    found = levels.model_levels([TRIT_CELL], [tmp_path / "tcase_1.v"], tmp_path / "run")
    assert found == {("tcase_1", ("low",), "Y"): 1, ("tcase_1", ("mid",), "Y"): level,
                     ("tcase_1", ("high",), "Y"): -1}


@pytest.mark.parametrize("garble", ["syntax", "early_finish", "missing_module"])
def test_broken_model_raises(tmp_path, garble):
    text = {
        "syntax": TRIT_MODEL.replace("assign", "asign"),
        "early_finish": TRIT_MODEL.replace("endmodule", "initial $finish;\nendmodule"),
        "missing_module": TRIT_MODEL.replace("tcase_1", "tother_1"),
    }[garble].replace("ZERO", "1'bx")
    (tmp_path / "tcase_1.v").write_text(text)
    with pytest.raises(LevelsError):
        levels.model_levels([TRIT_CELL], [tmp_path / "tcase_1.v"], tmp_path / "run")


def test_model_without_a_file_is_not_committed(tmp_path):
    assert levels.committed_models([TRIT_CELL], tmp_path) == {}


# COMPARISON

MODELS = {("tpti_1", (s, mode), "Y"): level for s, mode, level in (
    ("low", "awake", 1), ("mid", "awake", 1), ("high", "awake", -1), ("low", "asleep", 1), ("high", "asleep", -1))}
TPTI = [catalog.cell("tpti_1")]


def op(mid=1.78, high_asleep=0.0002):
    return {"v(y_tpti_1_low_awake)": 1.8, "v(y_tpti_1_mid_awake)": mid, "v(y_tpti_1_high_awake)": 0.096,
            "v(y_tpti_1_low_asleep)": 1.8, "v(y_tpti_1_high_asleep)": high_asleep}


def test_matching_cases():
    cases = compare(TPTI, op(), BINS, MODELS)
    assert [(case.name, case.binned, case.mismatch) for case in cases] == [
        ("tpti_1_low_awake_y", 1, False), ("tpti_1_mid_awake_y", 1, False), ("tpti_1_high_awake_y", -1, False),
        ("tpti_1_low_asleep_y", 1, False), ("tpti_1_high_asleep_y", -1, False)]


@pytest.mark.parametrize("mid, binned", [(0.95, 0), (1.30, None), (BINS.high_bottom - EPSILON, None)])
def test_wrong_or_no_level_is_a_mismatch(mid, binned):
    cases = compare(TPTI, op(mid), BINS, MODELS)
    case = cases[1]
    assert (case.binned, case.mismatch) == (binned, True)
    text = levels.report(cases, BINS, [("t", transfer(1.2, 1.5))], [("t", transfer(0.5, 0.6))])
    assert text.startswith("levels_mismatches = 1\n")
    assert f"reads {levels.trit_name(binned)}, the model gives +1" in case.describe()


@pytest.mark.parametrize("volts, binned", [(BINS.low_top + EPSILON, None), (0.9, 0)])
def test_asleep_output_off_its_rail_is_a_mismatch(volts, binned):
    case = compare(TPTI, op(high_asleep=volts), BINS, MODELS)[4]
    assert (case.name, case.binned, case.mismatch) == ("tpti_1_high_asleep_y", binned, True)
    assert case.describe().startswith("tpti_1 with A at +1, asleep (SLEEP at 1): Y at ")


def test_model_without_a_level_is_a_mismatch():
    cases = compare(TPTI, op(), BINS, MODELS | {("tpti_1", ("mid", "awake"), "Y"): None})
    assert [case.mismatch for case in cases] == [False, True, False, False, False]


@pytest.mark.parametrize("change", ["missing", "missing_asleep", "extra", "nan"])
def test_garbled_operating_points_raise(change):
    volts = op()
    if change == "missing":
        del volts["v(y_tpti_1_mid_awake)"]
    elif change == "missing_asleep":
        del volts["v(y_tpti_1_high_asleep)"]
    elif change == "extra":
        volts["v(y_tpti_1_mid_asleep)"] = 1.8
    else:
        volts["v(y_tpti_1_mid_awake)"] = math.nan
    with pytest.raises(LevelsError):
        compare(TPTI, volts, BINS, MODELS)


# BENCH FILES

def tanh_curve(sweep, centre):
    return VDD / 2 * (1 - np.tanh((sweep - centre) / 0.03))


def bench_folder(tmp_path, mid=1.785, sweep_stop=VDD):
    root = tmp_path / "root"
    write_models(root)
    folder = tmp_path / "run"
    folder.mkdir()
    sweep = np.round(np.arange(0, sweep_stop + 5e-4, 1e-3), 6)
    rows = np.column_stack([sweep, tanh_curve(sweep, 0.72 * VDD), tanh_curve(sweep, 0.3 * VDD)])
    write_vectors(folder / "levels_sweep.txt", ["v-sweep", "v(sweep_tpti_1)", "v(sweep_tnti_1)"], rows)
    states = ["low_awake", "mid_awake", "high_awake", "low_asleep", "high_asleep"]
    names = ["vpwr"] + [f"v(y_{c}_{s})" for c in ("tpti_1", "tnti_1") for s in states]
    write_vectors(folder / "levels_op.txt", names, [[VDD, 1.8, mid, 0.096, 1.8, 0.0002, 1.68, 2e-5, 0.0, 1.8, 0.0]])
    return folder, root


def left_out():
    return [f"{c.name} has no committed Verilog model and is left out"
            for c in levels.trit_cells() if c.name not in ("tpti_1", "tnti_1")]


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_bench_files_give_the_figures(tmp_path):
    folder, root = bench_folder(tmp_path)
    cases, bins, tpti, tnti, notes = levels.bench(folder, VDD, root)
    found = figures(levels.report(cases, bins, tpti, tnti))
    vih = 0.72 * VDD + 0.03 * math.acosh(math.sqrt(VDD / 0.06))
    vil = 0.3 * VDD - 0.03 * math.acosh(math.sqrt(VDD / 0.06))
    assert found["levels_mismatches"] == 0
    assert found["tpti_vih_worst_v"] == pytest.approx(vih, abs=1e-3)
    assert found["bin_high_from_v"] == pytest.approx(vih + 0.18, abs=1e-3)
    assert found["bin_low_to_v"] == pytest.approx(vil - 0.18, abs=1e-3)
    assert found["tpti_1_mid_awake_y_v"] == 1.785 and found["tpti_1_mid_awake_y_level"] == 1
    assert found["tnti_1_low_asleep_y_level"] == 1 and found["tpti_1_high_asleep_y_level"] == -1
    assert len(cases) == 10 and notes == left_out()


def test_value_between_bins_is_counted_and_noted(tmp_path):
    folder, root = bench_folder(tmp_path, mid=1.30)
    cases, bins, tpti, tnti, notes = levels.bench(folder, VDD, root)
    found = figures(levels.report(cases, bins, tpti, tnti))
    assert found["levels_mismatches"] == 1
    assert "tpti_1_mid_awake_y_level" not in found
    assert notes == left_out() + [
        "mismatch: tpti_1 with A at 0, awake (SLEEP at 0): Y at 1.3000 V reads no level, the model gives +1"]


def test_cell_in_the_deck_without_a_model_raises(tmp_path):
    folder, root = bench_folder(tmp_path)
    (root / "cells" / "tnti" / "tnti_1.v").unlink()
    with pytest.raises(LevelsError, match="belong to no case"):
        levels.bench(folder, VDD, root)


@pytest.mark.parametrize("garble", ["no_op", "no_sweep", "short_sweep", "no_models", "stranger_sweep"])
def test_garbled_bench_files_raise(tmp_path, garble):
    folder, root = bench_folder(tmp_path, sweep_stop=1.5 if garble == "short_sweep" else VDD)
    if garble == "no_op":
        (folder / "levels_op.txt").unlink()
    elif garble == "no_sweep":
        (folder / "levels_sweep.txt").unlink()
    elif garble == "no_models":
        shutil.rmtree(root / "cells")
    elif garble == "stranger_sweep":
        text = (folder / "levels_sweep.txt").read_text()
        (folder / "levels_sweep.txt").write_text(text.replace("v(sweep_tnti_1)", "v(y_tnti_1)"))
    with pytest.raises(ValueError):
        levels.bench(folder, VDD, root)


# HAND READING OF ONE OPERATING POINT

def hand_deck(netlist, corner=TT):
    return "\n".join([
        f"* tpti_1 awake with A at VMID, {corner.name}",
        corner.models(),
        f".temp {corner.temp}",
        f".include {netlist}",
        f"Vdd vpwr 0 {corner.vdd}",
        f"Va a 0 {corner.vdd / 2}",
        "X1 a 0 0 0 vpwr vpwr y tpti_1",
        ".control",
        "op",
        "print v(y)",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.slow
def test_bench_bins_tpti_mid_as_a_hand_operating_point():
    netlist = ROOT / "build" / "extracted" / "tpti_1.spice"
    if not netlist.is_file():
        raise FigureError(f"{netlist}: no netlist (run make extract)")
    hand = run_ngspice(hand_deck(netlist), WORK, ["v(y)"])["v(y)"]

    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise FigureError(f"{' '.join(command)} exited with {result.returncode}: {result.stderr[-300:]}")
    names = ["tpti_1_mid_awake_y_v", "tpti_1_mid_awake_y_level", "bin_low_to_v", "bin_high_from_v"]
    printed = bench_figures(result.stdout, names, bench=BENCH)

    bins = Bins(TT.vdd, printed["bin_low_to_v"], printed["bin_high_from_v"])
    assert printed["tpti_1_mid_awake_y_v"] == pytest.approx(hand, abs=1e-3)
    assert bins.level(hand) == printed["tpti_1_mid_awake_y_level"] == 1
