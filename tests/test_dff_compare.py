from pathlib import Path

import pytest

from tritbank import dff_compare
from tritbank.characterize import runs, sequential
from tritbank.characterize.corners import CORNERS
from tritbank.characterize.errors import MeasurementError
from tritbank.characterize.ngspice import RunLimit, Session, values
from tritbank.dff_compare import DffCompareError

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "tests" / "dff_compare"
CLOCK_LOAD = ROOT / "tests" / "cases" / "dff_clock_load.spice"
CAPACITORS = {"clock_load_small": 50e-15, "clock_load_large": 150e-15}  # as in the case file
CELL = dff_compare.pair_cell(dff_compare.OURS, "")
TT = CORNERS["tt"]


# PICKERS

@pytest.mark.parametrize("figures", [{"a": 2.0, "b": 1.0}, {"b": 1.0, "a": 2.0}])
def test_worst_state_in_either_order(figures):
    assert dff_compare.worst(figures, 0.01) == ("a", [])


@pytest.mark.parametrize("other, tied", [(99.01, True), (98.99, False)])
def test_tie_at_the_resolution(other, tied):
    for figures in ({"a": 100.0, "b": other}, {"b": other, "a": 100.0}):
        assert dff_compare.worst(figures, 0.01) == ("a", ["b"] if tied else [])


def test_no_state_to_pick_raises():
    with pytest.raises(DffCompareError):
        dff_compare.worst({})


# NGSPICE OUTPUT

class Canned:
    """Ends every run at its stop time and answers every measurement with one text."""

    def __init__(self, measured):
        self.measured = measured

    def send(self, commands):
        tran = [command for command in commands if command.startswith("tran ")]
        if tran:
            return f"tend = {tran[0].split()[2]}\n"
        return self.measured if any(command.startswith("meas ") for command in commands) else ""


ENERGY = "q_vpwr = -2e-13\nq_vpb = -1e-15\nlow_q0 = 1.79\nhigh_q0 = 1.8\nlow_q1 = 0\nhigh_q1 = 0.01\n"


def cycle_energy(text):
    bench = runs.Bench(0, CELL, Path("unused.spice"))
    task = dff_compare.ClockEnergy(CELL.name, {"D0": 1, "D1": 0})
    return task.run(Canned(text), RunLimit({CELL.name: 10}), bench, 1.8)


def test_energy_is_read_per_cycle():
    assert cycle_energy(ENERGY) == pytest.approx(2.01e-13 * 1.8 / dff_compare.CYCLES)


@pytest.mark.parametrize("text", ["", ENERGY.replace("q_vpwr = -2e-13\n", ""), ENERGY.replace("-2e-13", "-2e-13x"),
                                  ENERGY.replace("-2e-13", "nan"), ENERGY + "q_vpb = -1e-15\n",
                                  ENERGY.replace("low_q0 = 1.79", "low_q0 = 0.9")])
def test_garbled_energy_output_raises(text):
    with pytest.raises(MeasurementError):
        cycle_energy(text)


STORED = {"D0": 0, "D1": 0}
LEVELS = [{"D0": 0, "D1": 0}, {"D0": 0, "D1": 1}]


def hold_output(current="-1.6e-11", q0=0.0, marks=2):
    lines = []
    for k in range(len(LEVELS)):
        lines += [f"i(vh_vpwr) = {current}", "i(vh_vpb) = -1e-13", "i(vh_clk) = 0", "i(vh_d0) = 0",
                  f"i(vh_d1) = {-2e-14 * LEVELS[k]['D1']}", f"v(h_q0) = {q0}", "v(h_q1) = 0"]
        if k < marks:
            lines.append(f"@@held{k}@@")
    return "\n".join(lines) + "\n"


def test_held_leakage_is_read():
    points = dff_compare.read_hold(hold_output(), CELL, STORED, LEVELS, 1.8, "canned")
    assert [point.current for point in points] == pytest.approx([1.61e-11] * 2)
    assert [point.levels for point in points] == [(0, 0), (0, 1)]
    assert points[1].power == pytest.approx(1.61e-11 * 1.8 - 2e-14 * 1.8)


@pytest.mark.parametrize("text", ["", hold_output(marks=1), hold_output().replace("i(vh_vpwr) = -1.6e-11\n", "", 1),
                                  hold_output(current="-1.6e-11pA"), hold_output(current="inf"),
                                  hold_output().replace("v(h_q1) = 0\n", "v(h_q1) = 0\nv(h_q1) = 0\n", 1),
                                  hold_output(q0=1.8)])
def test_garbled_or_lost_leakage_output_raises(text):
    with pytest.raises(MeasurementError):
        dff_compare.read_hold(text, CELL, STORED, LEVELS, 1.8, "canned")


# NETLISTS

def test_missing_netlist_is_named(tmp_path):
    missing = tmp_path / "tdff2_1.spice"
    with pytest.raises(DffCompareError, match=f"{missing}: no netlist for tdff2_1"):
        dff_compare.our_netlist(str(missing), tmp_path / "netlists")
    with pytest.raises(DffCompareError, match="no netlist for sky130_fd_sc_hd__dfxtp_1"):
        dff_compare.kit_netlist(str(missing), tmp_path / "netlists")


def test_command_stops_on_a_missing_netlist(tmp_path, capsys):
    out = tmp_path / "dff_compare.md"
    code = dff_compare.main(["--out", str(out), "--work", str(tmp_path / "work"),
                             "--netlist", f"tdff2_1={tmp_path / 'nowhere.spice'}"])
    assert code == 1
    assert "no netlist for tdff2_1" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("text", ["MMN1 y a VGND VNB nokit_fet w=0.42 l=0.15\n", "MMN1 y a VGND VNB nfet_01v8 w=0.42\n",
                                  "MMN1 y a VGND\n", "MMN1 y a VGND VNB nfet_01v8\n+ w=0.42 l=0.15\n"])
def test_garbled_schematic_raises(text):
    with pytest.raises(DffCompareError):
        dff_compare.schematic_subckt(text, "case")


def test_schematic_cards_become_kit_devices():
    text = dff_compare.schematic_subckt("MMN1 y a VGND VNB nfet_01v8 m=1 w=0.42 l=0.15\n", "case")
    assert text == "XMN1 y a VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15\n"


# SECOND CALCULATIONS

@pytest.mark.slow
def test_clock_energy_against_c_v_squared():
    """Two inverters on CLK drive 50 and 150 fF. Their energies per cycle differ by 100 fF x VPWR^2."""
    cells = [dff_compare.pair_cell(name, "") for name in CAPACITORS]
    benches = [runs.Bench(index, cell, CLOCK_LOAD) for index, cell in enumerate(cells)]
    session = Session(RUNS / "energy", runs.deck(benches, TT))
    try:
        limit = RunLimit(dict.fromkeys(CAPACITORS, 1))
        energy = [dff_compare.ClockEnergy(bench.cell.name, {"D0": 1, "D1": 0}).run(session, limit, bench, TT.vdd)
                  for bench in benches]
    finally:
        session.close()
    expected = (CAPACITORS["clock_load_large"] - CAPACITORS["clock_load_small"]) * TT.vdd**2
    assert energy[1] - energy[0] == pytest.approx(expected, rel=0.02)


@pytest.mark.slow
def test_leakage_against_a_long_transient():
    """One stored pair of the tdff2_1 schematic at tt, with D moved away from it: the operating point and the end of
    a 1 ms transient."""
    netlist = dff_compare.our_netlist(str(dff_compare.SCHEMATIC), RUNS / "netlists")
    bench = runs.Bench(0, CELL, netlist.path)
    stored, levels = {"D0": 1, "D1": 0}, {"D0": 0, "D1": 1}
    folder = RUNS / "leakage"
    session = Session(folder, runs.deck([bench], TT))
    limit = RunLimit({CELL.name: 6})
    try:
        sets = dff_compare.StoredStates(CELL.name, [stored]).run(session, limit, bench, TT.vdd)
        waves = sequential.stored_first(CELL, stored)
        for pin in levels:
            waves[pin] = (stored[pin], [(sequential.QUIET, levels[pin], sequential.FAST_RAMP)])
        sequential.simulate(session, limit, bench, TT.vdd, waves, dff_compare.LOAD, sequential.LEAKAGE_STOP, gmin=1e-15,
                            longest=sequential.LEAKAGE_STEP)
        found = values(session.send(["let vpwr = i(vc0_vpwr)[length(time)-1]", "let vpb = i(vc0_vpb)[length(time)-1]",
                                     "let q0 = v(c0_q0)[length(time)-1]", "print vpwr vpb q0"]), ["vpwr", "vpb", "q0"])
        session.send(["destroy all"])
    finally:
        session.close()
    points = dff_compare.hold(bench, TT, [stored], sets, folder, limit)
    point, = [point for point in points if point.levels == (0, 1)]
    assert found["q0"] > 0.9 * TT.vdd
    assert point.current == pytest.approx(-(found["vpwr"] + found["vpb"]), rel=0.02)
    assert 1e-12 < point.current < 1e-9
