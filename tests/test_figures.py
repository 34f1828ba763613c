import os
import re
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import pytest

from tritbank import catalog, compare
from tritbank.characterize.corners import CORNERS, DELAY_THRESHOLD, SLEW_LOWER, SLEW_UPPER
from tritbank.characterize.ngspice import errors
from tritbank.compare import CompareError, Figures

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "figures"
TT = CORNERS["tt"]
CELLS = ("tpti_1", "tnti_1")
SLEW_INDEX, LOAD_INDEX = 1, 5  # away from the middle of the grid, which signoff simulates
EPSILON_0 = 8.8541878e-12  # F/m
AC_HERTZ = 1e4
AC_POINTS = 72
SLEEP_STATES = ("awake", "asleep")
OUTPUTS = ("out_rise", "out_fall", "out_rise_slew", "out_fall_slew", "out_first", "out_second")
VALUE = re.compile(r"^\s*([@\w().\[\]]+)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


def liberty(corner):
    return ROOT / "lib" / f"{corner.library}.lib"


def agrees(value, reference, share):
    return abs(value - reference) <= share * abs(reference)


def within_factor(value, reference, factor):
    return reference > 0 and 1 / factor <= value / reference <= factor


# NGSPICE

@dataclass
class Run:
    process: subprocess.Popen
    output: Path


def start(deck, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    with open(folder / "ngspice.out", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=output,
                                   stderr=subprocess.STDOUT)
    return Run(process, folder / "ngspice.out")


def read_values(text, names):
    """{name: number} for each wanted name printed exactly once as 'name = number'."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = match[1].lower()
        if name in found:
            raise FigureError(f"{name} was printed twice")
        try:
            found[name] = float(match[2])
        except ValueError:
            raise FigureError(f"{name} = {match[2]!r} is no number") from None
    missing = sorted(wanted - set(found))
    if missing:
        raise FigureError(f"ngspice printed no {', '.join(missing)}")
    return found


def finish(run, names):
    run.process.wait()
    output = run.output.read_text(errors="replace")
    problems = errors(output)
    if run.process.returncode or problems:
        raise FigureError(f"ngspice exited with {run.process.returncode}: {'; '.join(problems[:3]) or output[-300:]}")
    return read_values(output, names)


def run_ngspice(deck, folder, names):
    return finish(start(deck, folder), names)


# EXTRACTED NETLIST AND KIT MODELS

@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple  # drain, gate, source, bulk
    model: str
    parameters: str

    def value(self, key):
        match = re.search(rf"\b{key}=([\d.eE+-]+)", self.parameters)
        if not match:
            raise FigureError(f"{self.name} has no {key}")
        return float(match[1])

    @property
    def channel(self):
        if "nfet" in self.model:
            return "n"
        if "pfet" in self.model:
            return "p"
        raise FigureError(f"{self.name}: {self.model} is neither an nfet nor a pfet")


def read_netlist(path, cell):
    """(devices, capacitors as (a, b, F)) of one .subckt of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no netlist (run make extract)")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FigureError(f"{path} starts with a continuation line")
            lines[-1] += line[1:].split()
        else:
            lines.append(line.split())
    heads = [k for k, words in enumerate(lines) if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell]
    if len(heads) != 1:
        raise FigureError(f"{path}: expected one .subckt {cell}, found {len(heads)}")
    devices, capacitors = [], []
    for words in lines[heads[0] + 1:]:
        if words[0].lower() == ".ends":
            break
        if words[0][0] in "xXmM" and len(words) >= 6:
            devices.append(Device(words[0], tuple(words[1:5]), words[5], " ".join(words[6:])))
        elif words[0][0] in "cC" and len(words) == 4:
            try:
                capacitors.append((words[1], words[2], float(words[3])))
            except ValueError:
                raise FigureError(f"{path}: {' '.join(words)} has no value") from None
        else:
            raise FigureError(f"{path}: cannot read {' '.join(words)!r}")
    else:
        raise FigureError(f"{path}: .subckt {cell} has no .ends")
    if not devices:
        raise FigureError(f"{path}: .subckt {cell} holds no transistor")
    return devices, capacitors


def models_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FigureError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"


@lru_cache
def model_text(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such model file")
    return path.read_text(errors="replace")


def kit_model(device, path=None):
    """(epsrox, toxe in m, cgso in F/m) of the first bin of a kit device. Every bin of the three devices used here
    holds the same three values. cgso is written over sw_func_tox_lv_ratio, which is 1 at tt."""
    text = model_text(path or models_file())
    subckt = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not subckt:
        raise FigureError(f"no .subckt {device} in the kit's models")
    base = re.search(r"^M\S*\s+d\s+g\s+s\s+b\s+(\S+)", subckt[0], re.M | re.I)
    if not base:
        raise FigureError(f"{device}: no transistor card in its .subckt")
    card = re.search(rf"^\.model\s+{re.escape(base[1])}\.1\s.*?(?=^\.model|^\.ends|\Z)", text, re.M | re.S | re.I)
    if not card:
        raise FigureError(f"no .model {base[1]}.1 in the kit's models")
    found = []
    for key in ("epsrox", "toxe", "cgso"):
        match = re.search(rf"\b{key}\s*=\s*\{{?\s*([\d.eE+-]+)", card[0], re.I)
        if not match:
            raise FigureError(f"{base[1]}.1 has no {key}")
        found.append(float(match[1]))
    return tuple(found)


# HAND CALCULATIONS

def sleep_pin(name):
    """The sleep input of a decoder and its level when awake (0 or 1)."""
    pins = [pin.name for pin in catalog.cell(name).inputs if pin.name in ("SLEEP", "SLEEP_B")]
    if len(pins) != 1:
        raise FigureError(f"{name}: expected one sleep input, found {pins}")
    return pins[0], 0 if pins[0] == "SLEEP" else 1


def states(name):
    """(when, A level, sleep level) of each leakage state, as the Liberty names them."""
    pin, _ = sleep_pin(name)
    return [(f"{'' if level else '!'}A&{'' if sleep else '!'}{pin}", level, sleep) for level in (0, 1) for sleep in (0, 1)]


def port_volts(name, level, sleep, vdd):
    """Port voltages of one state. Y sits at the rail the inverter drives, also where the always-on device fights."""
    pin, _ = sleep_pin(name)
    return {"VGND": 0.0, "VNB": 0.0, "VPB": vdd, "VPWR": vdd, "A": level * vdd, "Y": (1 - level) * vdd,
            pin: sleep * vdd}


def hand_capacitance(devices, capacitors, thresholds, vdd):
    """Gate capacitance over the share of the swing that inverts each channel, plus overlap and wiring (F).

    Below threshold the channel is depleted and its capacitance falls to a fraction of Cox. Counting W L Cox over
    the whole swing would put tnti_1 about 60 % above its measured figure.
    """
    total = 0.0
    for device, threshold in zip(devices, thresholds):
        if device.nodes[1].upper() != "A":
            continue
        epsrox, toxe, cgso = kit_model(device.model)
        width, length = device.value("w") * 1e-6, device.value("l") * 1e-6
        inverted = max(0.0, vdd - abs(threshold)) / vdd
        total += epsrox * EPSILON_0 / toxe * width * length * inverted + 2 * cgso * width
    for a, b, farads in capacitors:
        if "A" in (a.upper(), b.upper()):
            total += 2 * farads if "Y" in (a.upper(), b.upper()) else farads
    return total


# BENCH OF ONE CELL

@dataclass
class Plan:
    cell: str
    devices: list
    capacitors: list
    slew: float  # s
    load: float  # F
    half: float  # s, time from one input edge to the next
    names: list


def plan(name, corner=TT):
    lib = compare.read_cell(liberty(corner), name)
    slews, loads, _ = compare.table(lib, "Y", "A", "cell_rise")
    slew, load = slews[SLEW_INDEX] * 1e-9, loads[LOAD_INDEX] * 1e-12
    slowest = max(compare.table(lib, "Y", "A", table)[2][SLEW_INDEX][LOAD_INDEX]
                  for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")) * 1e-9
    devices, capacitors = read_netlist(EXTRACTED / f"{name}.spice", name)
    names = [f"@m.xv{k}.m{device.model}[vth]" for k, device in enumerate(devices)]
    for state, _ in enumerate(states(name)):
        names += [f"i(vl{state}_{k}_{t})" for k, _ in enumerate(devices) for t in "dgsb"]
    names += [f"{output}_{state}" for state in SLEEP_STATES for output in OUTPUTS]
    names += [f"cap{k}" for k in range(AC_POINTS + 1)]
    return Plan(name, devices, capacitors, slew, load, slew / (SLEW_UPPER - SLEW_LOWER) + 8 * slowest + 1e-9, names)


def deck(plan, corner=TT):
    vdd = corner.vdd
    cell = catalog.cell(plan.cell)
    lines = [f"* figures of {plan.cell} at {corner.label}", corner.models(),
             f'.include "{(EXTRACTED / f"{plan.cell}.spice").resolve()}"', f".temp {corner.temp}",
             f"vsupply vdd 0 {vdd}", f"vhalf half 0 {vdd / 2}"]

    # THRESHOLD OF EACH DEVICE AT HALF SWING
    for k, device in enumerate(plan.devices):
        rail = "0" if device.channel == "n" else "vdd"
        lines.append(f"xv{k} half half {rail} {rail} {device.model} {device.parameters}")

    # EVERY DEVICE IN EACH STATE, EVERY TERMINAL ON ITS OWN SOURCE
    # A device that is on with its drain and source at one rail carries nothing, so what remains is the leakage of
    # the devices that are off, plus the always-on device where it fights the inverter.
    for state, (_, level, sleep) in enumerate(states(plan.cell)):
        volts = port_volts(plan.cell, level, sleep, vdd)
        for k, device in enumerate(plan.devices):
            terminals = [f"l{state}_{k}_{t}" for t in "dgsb"]
            lines.append(f"xl{state}_{k} {' '.join(terminals)} {device.model} {device.parameters}")
            lines += [f"v{terminal} {terminal} 0 {volts[port.upper()]}" for terminal, port in zip(terminals, device.nodes)]

    # TRANSIENT, INPUT UP THEN DOWN, AWAKE AND ASLEEP
    # The Liberty takes the slower of the two sleep states for each table, so both run on the one input.
    ramp = plan.slew / (SLEW_UPPER - SLEW_LOWER)
    first, second = 1e-10, 1e-10 + plan.half
    pin, awake = sleep_pin(plan.cell)
    ports = {"A": "t_a", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    lines.append(f"vt_a t_a 0 pwl(0 0 {first:.6g} 0 {first + ramp:.6g} {vdd} {second:.6g} {vdd} {second + ramp:.6g} 0)")
    for state, level in zip(SLEEP_STATES, (awake, 1 - awake)):
        ports.update({"Y": f"{state}_y", pin: "vdd" if level else "0"})
        lines += [f"x{state} {' '.join(ports[port] for port in cell.ports)} {plan.cell}",
                  f"c{state} {state}_y 0 {plan.load:.6g}"]

    # SMALL-SIGNAL INPUT
    ports.update(A="s_a", Y="s_y")
    lines += [f"xs {' '.join(ports[port] for port in cell.ports)} {plan.cell}", "vs_a s_a 0 dc 0 ac 1"]

    low, middle, high = (share * vdd for share in (SLEW_LOWER, DELAY_THRESHOLD, SLEW_UPPER))
    stop = second + plan.half
    points = [name for name in plan.names if not name.startswith(("out", "cap"))]

    # At the default gmin of 1e-12 S the junction shunts carry more than the long devices leak, so the operating
    # points are taken at 1e-15 S.
    control = ["option gmin=1e-15", "op", f"print {' '.join(points)}",
               "option gmin=1e-12", f"tran {ramp / 20:.6g} {stop:.6g} 0 {ramp / 5:.6g}",
               f"meas tran a_up when v(t_a)={middle:.6g} rise=1",
               f"meas tran a_down when v(t_a)={middle:.6g} fall=1"]
    for state in SLEEP_STATES:
        control += [f"meas tran {state}_down when v({state}_y)={middle:.6g} fall=1",
                    f"meas tran {state}_down_high when v({state}_y)={high:.6g} fall=1",
                    f"meas tran {state}_down_low when v({state}_y)={low:.6g} fall=1",
                    f"meas tran {state}_up when v({state}_y)={middle:.6g} rise=1",
                    f"meas tran {state}_up_low when v({state}_y)={low:.6g} rise=1",
                    f"meas tran {state}_up_high when v({state}_y)={high:.6g} rise=1",
                    f"meas tran {state}_first find v({state}_y) at={second:.6g}",
                    f"meas tran {state}_second find v({state}_y) at={stop * 0.9999:.6g}",
                    f"let out_fall_{state} = {state}_down - a_up", f"let out_rise_{state} = {state}_up - a_down",
                    f"let out_fall_slew_{state} = {state}_down_low - {state}_down_high",
                    f"let out_rise_slew_{state} = {state}_up_high - {state}_up_low",
                    f"let out_first_{state} = {state}_first", f"let out_second_{state} = {state}_second",
                    f"print {' '.join(f'{name}_{state}' for name in OUTPUTS)}"]
    control += ["destroy all",
               "let point = 0", f"while point le {AC_POINTS}", f"alter vs_a dc = point * {vdd / AC_POINTS:.9g}",
               f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}", f"let farads = -imag(i(vs_a)) / (2 * pi * {AC_HERTZ:g})",
               'echo "cap$&point = $&farads"', "destroy", "let point = point + 1", "end"]
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


@dataclass
class Measured:
    plan: Plan
    thresholds: list  # V
    leakage: dict  # when -> W
    rise: float  # s
    fall: float
    rise_slew: float
    fall_slew: float
    capacitance: float  # F, mean over the swing


def measured(plan, found, vdd):
    # Awake, the always-on device holds one output level off its rail (1.68 V for tnti_1 at tt), so the ends are
    # held to the 0.1 VDD of the level rule.
    for state in SLEEP_STATES:
        first, second = found[f"out_first_{state}"], found[f"out_second_{state}"]
        if not (first < 0.1 * vdd and second > 0.9 * vdd):
            raise FigureError(f"{plan.cell} {state}: Y ends its halves at {first:.3g} V and {second:.3g} V, "
                              "not within 0.1 VDD of the rails")
    slower = {output: max(found[f"{output}_{state}"] for state in SLEEP_STATES) for output in OUTPUTS[:4]}
    thresholds = [found[f"@m.xv{k}.m{device.model}[vth]".lower()] for k, device in enumerate(plan.devices)]
    leakage = {}
    for state, (when, level, sleep) in enumerate(states(plan.cell)):
        volts = port_volts(plan.cell, level, sleep, vdd)
        leakage[when] = sum(-volts[port.upper()] * found[f"i(vl{state}_{k}_{t})"]
                            for k, device in enumerate(plan.devices) for t, port in zip("dgsb", device.nodes))
    farads = [found[f"cap{k}"] for k in range(AC_POINTS + 1)]
    mean = (sum(farads) - (farads[0] + farads[-1]) / 2) / AC_POINTS
    return Measured(plan, thresholds, leakage, slower["out_rise"], slower["out_fall"], slower["out_rise_slew"],
                    slower["out_fall_slew"], mean)


@pytest.fixture(scope="module")
def runs():
    """One ngspice run of each cell at tt, both at once."""
    plans = [plan(name) for name in CELLS]
    started = [start(deck(each), WORK / each.cell) for each in plans]
    found = [finish(run, each.names) for run, each in zip(started, plans)]
    return {each.cell: measured(each, values, TT.vdd) for each, values in zip(plans, found)}


# LEAKAGE

@pytest.mark.slow
@pytest.mark.parametrize("name", CELLS)
def test_leakage_against_the_devices_alone(runs, name):
    lib = compare.leakage(compare.read_cell(liberty(TT), name))
    hand = {when: watts * 1e9 for when, watts in runs[name].leakage.items()}
    assert set(lib) == set(hand) == {when for when, _, _ in states(name)}
    for when in hand:
        assert within_factor(lib[when], hand[when], 1.3), (name, when, lib[when], hand[when])
    assert compare.worst(lib)[0] == compare.worst(hand)[0]


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", CELLS)
def test_cell_leakage_is_the_worst_state(corner, name):
    cell = compare.read_cell(liberty(CORNERS[corner]), name)
    assert cell.value("cell_leakage_power") == compare.worst(compare.leakage(cell))[1]


# DELAY AND SLEW OFF THE MIDDLE OF THE GRID

@pytest.mark.slow
@pytest.mark.parametrize("name", CELLS)
def test_delay_and_slew_against_a_plain_transient(runs, name):
    cell = compare.read_cell(liberty(TT), name)
    lib = {table: compare.table(cell, "Y", "A", table)[2][SLEW_INDEX][LOAD_INDEX] * 1e-9
           for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    run = runs[name]
    ours = {"cell_rise": run.rise, "cell_fall": run.fall, "rise_transition": run.rise_slew, "fall_transition": run.fall_slew}
    for table in lib:
        assert agrees(ours[table], lib[table], 0.05), (name, table, ours[table], lib[table])

    # These cells are skewed far enough that a table with rise and fall swapped would fail.
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        assert not agrees(ours[fall], lib[rise], 0.05) and not agrees(ours[rise], lib[fall], 0.05)


# INPUT CAPACITANCE

@pytest.mark.slow
@pytest.mark.parametrize("name", CELLS)
def test_capacitance_against_the_hand_calculation(runs, name):
    run = runs[name]
    hand = hand_capacitance(run.plan.devices, run.plan.capacitors, run.thresholds, TT.vdd)
    lib = compare.read_cell(liberty(TT), name).child("pin", "A").value("capacitance") * 1e-12
    assert within_factor(lib, hand, 1.5), (name, lib, hand)


@pytest.mark.slow
@pytest.mark.parametrize("name", CELLS)
def test_capacitance_against_small_signal(runs, name):
    """The mean small-signal capacitance over the swing is the charge the input takes over the swing."""
    lib = compare.read_cell(liberty(TT), name).child("pin", "A").value("capacitance") * 1e-12
    assert agrees(runs[name].capacitance, lib, 0.1), (name, runs[name].capacitance, lib)


def test_oxide_of_the_kit_devices():
    assert kit_model("sky130_fd_pr__nfet_01v8") == (3.9, 4.148e-9, 2.449068e-10)
    assert kit_model("sky130_fd_pr__pfet_01v8_lvt") == (3.9, 4.23e-9, 2e-11)
    assert kit_model("sky130_fd_pr__pfet_01v8_hvt") == (3.9, 4.23e-9, 5.932020000000001e-11)


def test_hand_capacitance_of_one_device():
    device = Device("X0", ("Y", "A", "VGND", "VNB"), "sky130_fd_pr__nfet_01v8", "w=1 l=2")
    cox = 3.9 * EPSILON_0 / 4.148e-9
    wires = [("A", "VGND", 1e-15), ("A", "Y", 1e-15), ("VPWR", "Y", 5e-15)]
    expected = cox * 1e-6 * 2e-6 * 0.75 + 2 * 2.449068e-10 * 1e-6 + 3e-15
    assert hand_capacitance([device], wires, [0.45], 1.8) == pytest.approx(expected)

    always_on = Device("X1", ("Y", "SLEEP", "VPWR", "VPB"), "sky130_fd_pr__pfet_01v8_hvt", "w=0.42 l=5")
    assert hand_capacitance([device, always_on], wires, [0.45, -0.9], 1.8) == pytest.approx(expected)


def test_leakage_states_follow_the_sleep_pin():
    assert states("tpti_1") == [("!A&!SLEEP", 0, 0), ("!A&SLEEP", 0, 1), ("A&!SLEEP", 1, 0), ("A&SLEEP", 1, 1)]
    assert sleep_pin("tpti_1") == ("SLEEP", 0) and sleep_pin("tnti_1") == ("SLEEP_B", 1)
    assert port_volts("tnti_1", 0, 1, 1.8) == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8, "A": 0.0, "Y": 1.8,
                                               "SLEEP_B": 1.8}


@pytest.mark.parametrize("name", ["tsti_1", "tdff2_1"])
def test_a_cell_without_one_sleep_input_has_no_leakage_states(name):
    with pytest.raises(FigureError, match="one sleep input"):
        states(name)


# AREA

@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", CELLS)
def test_area_is_the_lef_size(corner, name):
    cell = catalog.cell(name)
    size = compare.lef_area(ROOT / cell.folder / f"{name}.lef", name)
    assert compare.read_cell(liberty(CORNERS[corner]), name).value("area") == pytest.approx(size, rel=1e-6)


# TOLERANCES

def test_tolerances_just_past_their_limits():
    assert agrees(1.05, 1.0, 0.0501) and not agrees(1.0502, 1.0, 0.05)
    assert agrees(-1.05, -1.0, 0.0501) and not agrees(-1.0502, -1.0, 0.05)
    assert within_factor(1.5, 1.0, 1.5) and within_factor(1 / 1.5, 1.0, 1.5)
    assert not within_factor(1.501, 1.0, 1.5) and not within_factor(1 / 1.501, 1.0, 1.5)
    assert not within_factor(1.0, 0.0, 1.5)


# HELPERS ON GARBLED INPUT

def test_ngspice_values_are_read(tmp_path):
    deck = "* rc\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet current = -i(v1)\nprint current\n.endc\n.end\n"
    assert run_ngspice(deck, tmp_path, ["current"]) == {"current": pytest.approx(1e-3)}


@pytest.mark.parametrize("deck, problem", [
    ("* rc\nr1 a 0 1k\nv1 a 0 pwl(0 0 1n 1)\n.control\ntran 10p 2n\nmeas tran t when v(a)=2 rise=1\nprint t\n.endc\n.end\n",
     "exited"),
    ("* rc\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n", "printed no"),
    ('* rc\n.include "/nonexistent/cell.spice"\nx1 a b cell\n.control\nop\nprint v(a)\n.endc\n.end\n', "exited"),
    ("\x00\x17 garbled\n.control\nfrobnicate\n.endc\n", "exited"),
])
def test_ngspice_failures_raise(tmp_path, deck, problem):
    with pytest.raises(FigureError, match=problem):
        run_ngspice(deck, tmp_path, ["t"] if "meas" in deck else ["volts"])


@pytest.mark.parametrize("text", ["", "volts = \n", "volts = abc\n", "volts = 1\nvolts = 2\n", "volt = 1\n"])
def test_garbled_values_raise(text):
    with pytest.raises(FigureError):
        read_values(text, ["volts"])


def figures_found(**changes):
    found = {f"{output}_{state}": 1e-10 for state in SLEEP_STATES for output in OUTPUTS}
    found.update({f"out_first_{state}": 0.01 for state in SLEEP_STATES})
    found.update({f"out_second_{state}": 1.79 for state in SLEEP_STATES})
    found.update({f"cap{k}": 1e-15 for k in range(AC_POINTS + 1)})
    found.update(changes)
    return found


@pytest.mark.parametrize("state", SLEEP_STATES)
@pytest.mark.parametrize("end, volts", [("first", 0.181), ("second", 1.619)])
def test_settling_is_checked(state, end, volts):
    bench = Plan("tpti_1", [], [], 1e-11, 1e-15, 1e-9, [])
    with pytest.raises(FigureError, match=f"{state}: .*not within 0.1 VDD"):
        measured(bench, figures_found(**{f"out_{end}_{state}": volts}), 1.8)


def test_settling_just_inside_the_level_rule():
    bench = Plan("tpti_1", [], [], 1e-11, 1e-15, 1e-9, [])
    assert measured(bench, figures_found(out_first_awake=0.179, out_second_asleep=1.621), 1.8).rise == 1e-10


@pytest.mark.parametrize("slow, fast", [("awake", "asleep"), ("asleep", "awake")])
def test_the_slower_sleep_state_is_taken(slow, fast):
    bench = Plan("tpti_1", [], [], 1e-11, 1e-15, 1e-9, [])
    figures = measured(bench, figures_found(**{f"out_fall_{slow}": 3e-10, f"out_fall_{fast}": 2e-10,
                                               f"out_rise_slew_{slow}": 5e-10}), 1.8)
    assert figures.fall == 3e-10 and figures.rise_slew == 5e-10 and figures.rise == 1e-10


NETLIST = ".subckt inv A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=6\nCw0 A VGND 1e-16\n.ends inv\n"


def test_netlist_is_read(tmp_path):
    path = tmp_path / "inv.spice"
    path.write_text(NETLIST)
    devices, capacitors = read_netlist(path, "inv")
    assert [(device.nodes, device.value("l"), device.channel) for device in devices] == [(("Y", "A", "VGND", "VNB"), 6.0, "n")]
    assert capacitors == [("A", "VGND", 1e-16)]


@pytest.mark.parametrize("text, problem", [
    (None, "no netlist"),
    (NETLIST.replace("inv A", "other A"), "expected one"),
    (NETLIST.replace(".ends inv\n", ""), "no .ends"),
    (NETLIST.replace("1e-16", "lots"), "no value"),
    (NETLIST.replace("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=6\n", ""), "no transistor"),
    (NETLIST.replace("Cw0 A VGND 1e-16", "R0 A Y"), "cannot read"),
    ("\x00\x99\x17\n", "expected one"),
])
def test_garbled_netlist_raises(tmp_path, text, problem):
    path = tmp_path / "inv.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FigureError, match=problem):
        read_netlist(path, "inv")


def test_device_without_a_width_raises():
    device = Device("X0", ("Y", "A", "VGND", "VNB"), "sky130_fd_pr__nfet_01v8", "l=6")
    with pytest.raises(FigureError, match="no w"):
        device.value("w")
    with pytest.raises(FigureError, match="neither"):
        Device("X1", ("Y", "A", "VGND", "VNB"), "sky130_fd_pr__res_generic_po", "").channel


def test_unknown_kit_device_raises(tmp_path):
    with pytest.raises(FigureError, match="no .subckt"):
        kit_model("sky130_fd_pr__nfet_nokit")
    with pytest.raises(FigureError, match="no such model file"):
        kit_model("sky130_fd_pr__nfet_01v8", tmp_path / "absent.spice")
    path = tmp_path / "models.spice"
    path.write_text(".subckt dev d g s b\nMdev d g s b base l=1 w=1\n.ends\n.model base.1 nmos\n+ toxe = 4e-9\n")
    with pytest.raises(FigureError, match="no epsrox"):
        kit_model("dev", path)


# LIBERTY READER

HEADER = 'library ("x") {\n  time_unit : "1ns";\n  leakage_power_unit : "1nW";\n  capacitive_load_unit (1, "pf");\n'
CELL = """  cell ("inv") {
    area : 3.75;
    leakage_power () { value : 0.01; when : "A"; }
    leakage_power () { value : 0.0002; when : "!A"; }
    pin ("A") { direction : input; capacitance : 0.0023; }
    pin ("Y") {
      direction : output; function : "(!A)";
      timing () {
        related_pin : "A";
        cell_rise ("t") { index_1 ("0.1, 0.2"); index_2 ("0.001, 0.003"); values ("1, 2", \\
          "3, 5"); }
      }
    }
  }
}
"""


def write_liberty(tmp_path, text):
    path = tmp_path / "x.lib"
    path.write_text(text)
    return path


def test_liberty_cell_is_read(tmp_path):
    cell = compare.read_cell(write_liberty(tmp_path, HEADER + CELL), "inv")
    assert cell.value("area") == 3.75
    assert compare.leakage(cell) == {"A": 0.01, "!A": 0.0002}
    assert cell.child("pin", "A").value("capacitance") == 0.0023
    assert compare.table(cell, "Y", "A", "cell_rise") == ([0.1, 0.2], [0.001, 0.003], [[1, 2], [3, 5]])


@pytest.mark.parametrize("text, problem", [
    (None, "no such Liberty"),
    (HEADER + CELL.replace('"inv"', '"buf"'), "found 0"),
    (HEADER + CELL + CELL, "found 2"),
    (HEADER + CELL[:CELL.rindex("  }")], "not closed"),
    (HEADER.replace("1ns", "1ps") + CELL, "time_unit"),
    (HEADER.replace('(1, "pf")', '(1, "ff")') + CELL, "capacitive_load_unit"),
    (HEADER + CELL.replace("area : 3.75;", "area : 3.75"), "in the value"),
    (HEADER + CELL.replace("area : 3.75;", "area ; 3.75;"), "after area"),
    (HEADER + CELL.replace('value : 0.01; when : "A";', 'value : 0.01; when : "!A";'), "two leakage_power"),
    (HEADER + re.sub(r".*leakage_power.*\n", "", CELL), "no leakage_power"),
    (HEADER + CELL.replace("area : 3.75;", "area : lots;"), "no number"),
    (HEADER + CELL.replace("area : 3.75;", ""), "no area"),
    (HEADER + CELL.replace('pin ("A")', 'pin ("B")'), "0 pin A groups"),
    (HEADER + CELL.replace('related_pin : "A";', 'related_pin : "B";'), "0 timing groups"),
    (HEADER + CELL.replace("cell_rise", "cell_fall"), "0 cell_rise groups"),
    (HEADER + CELL.replace('"3, 5"', '"3"'), "not 2 by 2"),
    (HEADER + CELL.replace('"3, 5"', '"3, x"'), "no numbers"),
    (HEADER + "\x00\x17\x99 cell (inv) { ) ( } }", "name belongs"),
])
def test_garbled_liberty_raises(tmp_path, text, problem):
    path = tmp_path / "x.lib" if text is None else write_liberty(tmp_path, text)
    with pytest.raises(CompareError, match=problem):
        cell = compare.read_cell(path, "inv")
        cell.value("area")
        compare.leakage(cell)
        cell.child("pin", "A").value("capacitance")
        compare.table(cell, "Y", "A", "cell_rise")


def test_lookup_at_and_between_points():
    found = ([0.1, 0.2], [0.001, 0.003], [[1, 2], [3, 5]])
    assert compare.lookup(found, 0.1, 0.001) == 1
    assert compare.lookup(found, 0.2, 0.003) == 5
    assert compare.lookup(found, 0.15, 0.002) == pytest.approx(2.75)
    assert compare.lookup(([0.1], [0.001], [[7]]), 0.1, 0.001) == 7


@pytest.mark.parametrize("slew, load", [(0.2002, 0.002), (0.0998, 0.002), (0.15, 0.003003), (0.15, 0.000998)])
def test_lookup_just_past_the_table_raises(slew, load):
    with pytest.raises(CompareError, match="outside"):
        compare.lookup(([0.1, 0.2], [0.001, 0.003], [[1, 2], [3, 5]]), slew, load)


@pytest.mark.parametrize("states", [{"!A": 2e-4, "A": 1e-2}, {"A": 1e-2, "!A": 2e-4}])
def test_worst_state_in_either_order(states):
    assert compare.worst(states) == ("A", 1e-2)


def test_worst_of_nothing_raises():
    with pytest.raises(CompareError):
        compare.worst({})


def test_lef_area_of_one_macro(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text("MACRO big\n  SIZE 9.0 BY 2.72 ;\nEND big\nMACRO inv\n  CLASS CORE ;\n  SIZE 1.38 BY 2.72 ;\nEND inv\n")
    assert compare.lef_area(path, "inv") == pytest.approx(3.7536)
    with pytest.raises(CompareError, match="no MACRO"):
        compare.lef_area(path, "buf")
    path.write_text("MACRO inv\n  CLASS CORE ;\nEND inv\n")
    with pytest.raises(CompareError, match="no SIZE"):
        compare.lef_area(path, "inv")
    with pytest.raises(CompareError, match="no such LEF"):
        compare.lef_area(tmp_path / "absent.lef", "inv")


# MARKDOWN

def made_up(name, leakage_a, source="x.lib"):
    return Figures(name, source, 3.75, 0.1, 0.08, 0.0023, {"!A": 2e-4, "A": leakage_a})


@pytest.mark.parametrize("leakage_a, flagged", [(0.05, False), (0.0501, True), (0.002, False), (0.001999, True)])
def test_markdown_flags_leakage_just_past_its_factor(leakage_a, flagged):
    kit = made_up(compare.KIT_CELL, 0.01, "kit.lib")
    text = compare.markdown([(TT, [made_up("tpti_1", 11.0), made_up(compare.KIT_CELL, leakage_a)], kit)], ["a.lib"])
    assert text.splitlines()[0] == "<!-- Generated by tritbank/compare.py from a.lib; do not edit -->"
    assert ("no check of ours" in text) == flagged
    ratio_row = next(line for line in text.splitlines() if line.startswith("| our run over"))
    assert f"| {leakage_a / 0.01:.3g} |" in ratio_row


@pytest.mark.slow
def test_compare_end_to_end(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "cells.md"
    assert compare.main(["--corners", "tt", "--work", str(tmp_path / "work"), "--out", str(out), "--jobs", "2"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("<!-- Generated by tritbank/compare.py from lib/tritbank__tt_025C_1v80.lib")
    rows = {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in lines if line.startswith("| ")}
    assert {"tpti_1", "tnti_1", compare.KIT_CELL, f"{compare.KIT_CELL}, kit's Liberty"} <= set(rows)
    cell = compare.read_cell(liberty(TT), "tpti_1")
    assert float(rows["tpti_1"][4]) == pytest.approx(cell.child("pin", "A").value("capacitance") * 1e3, rel=1e-3)
    assert float(rows[compare.KIT_CELL][1]) == pytest.approx(3.7536, rel=1e-3)


def test_compare_fails_on_a_missing_liberty(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "inv.spice"
    netlist.write_text(NETLIST)
    code = compare.main(["--corners", "tt", "--libs", str(tmp_path), "--netlist", str(netlist),
                         "--work", str(tmp_path / "work"), "--out", str(tmp_path / "cells.md")])
    assert code == 1
    assert "compare:" in capsys.readouterr().err
    assert not (tmp_path / "cells.md").exists()
