import math
import subprocess
from dataclasses import dataclass

import pytest

from test_figures import ROOT, TT, Device, FigureError, agrees, read_netlist, run_ngspice

CONFIG = "signoff/tritbank.toml"
BENCH = "cell_leakage"
RUN = ROOT / "build" / "signoff" / f"tritbank.sim.{BENCH}" / "spec" / BENCH / "tt"
WORK = ROOT / "build" / "leakage_bench"
FIGURES = ["tpti_low_pa", "tpti_mid_pa", "tpti_high_pa", "tpti_sleep_low_pa", "tpti_sleep_high_pa",
           "tnti_low_pa", "tnti_mid_pa", "tnti_high_pa", "tnti_sleep_low_pa", "tnti_sleep_high_pa",
           "tpti_fight_ua", "tnti_fight_ua", "tpti_fight_y_v", "tnti_fight_y_v",
           "tsti_sleep_high_vmid_pa", "tsti_fight_low_ua", "tsti_fight_high_ua", "tsti_fight_low_y_v",
           "tsti_fight_high_y_v"]
ASLEEP = {"tpti_sleep_high_pa": ("tpti_1", 1), "tnti_sleep_low_pa": ("tnti_1", 0)}  # figure: (cell, input level)
FIGHTS = {"tpti_fight_ua": ("tpti_1", 1, "tpti_fight_y_v"), "tnti_fight_ua": ("tnti_1", 0, "tnti_fight_y_v")}
# tsti_1's gate to VMID: figure: (input level, mode, Y figure or None for the rail, ports that count)
GATE_CHECKS = {"tsti_sleep_high_vmid_pa": (1, "asleep", None, {"VMID"}),
               "tsti_fight_low_ua": (0, "awake", "tsti_fight_low_y_v", {"VPWR", "VPB", "Y"}),
               "tsti_fight_high_ua": (1, "awake", "tsti_fight_high_y_v", {"VMID"})}
SLEEP_PINS = {"SLEEP": (0.0, 1.0), "SLEEP_B": (1.0, 0.0)}  # pin: (awake, asleep) as a share of VDD
SHARE = 0.3
FIGHT_SHARE = 0.05


def bench_figures(text, names, bench=BENCH, corner="tt"):
    """{name: number} from the one 'BENCH CORNER: name=value, ...' line that signoff sim prints."""
    head = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise FigureError(f"expected one line starting {head!r}, found {len(lines)}")
    found = {}
    for pair in lines[0][len(head):].split(","):
        name, equals, value = pair.strip().partition("=")
        if name not in names:
            continue
        if not equals:
            raise FigureError(f"{pair.strip()!r} has no value")
        if name in found:
            raise FigureError(f"{name} was printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FigureError(f"{name} = {value!r} is no number") from None
        if not math.isfinite(found[name]):
            raise FigureError(f"{name} = {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"signoff printed no {', '.join(missing)}")
    return found


# HAND CALCULATION

@dataclass
class Check:
    devices: list
    volts: dict  # port: V
    supplied: set  # ports whose current the bench's VPWR source delivers


def supplied(level):
    """Ports whose current the cell draws from VPWR. Y counts when it is high, because the on pull-up feeds it."""
    return {"VPWR", "VPB"} | ({"Y"} if level == 0 else set())


def port_volts(level, vdd):
    return {"VGND": 0.0, "VNB": 0.0, "VPB": vdd, "VPWR": vdd, "A": level * vdd, "Y": (1 - level) * vdd}


def off_devices(devices, level):
    """The transistors an inverter holds off with its input at level."""
    return [device for device in devices if device.channel == ("n" if level == 0 else "p")]


def sleep_volts(mode, vdd):
    return {pin: levels[mode == "asleep"] * vdd for pin, levels in SLEEP_PINS.items()}


def always_on(devices):
    """The one device whose gate is a sleep pin."""
    found = [device for device in devices if device.nodes[1].upper() in SLEEP_PINS]
    if len(found) != 1:
        raise FigureError(f"expected one device gated by a sleep pin, found {len(found)}")
    return found[0]


def asleep_check(devices, level, vdd):
    """Every off device of a decoder asleep with its input at a rail."""
    return Check(off_devices(devices, level), port_volts(level, vdd) | sleep_volts("asleep", vdd), supplied(level))


def fight_check(devices, level, output, vdd):
    """The always-on device of a decoder awake at its fighting rail, with Y at the bench's level."""
    volts = port_volts(level, vdd) | sleep_volts("awake", vdd) | {"Y": output}
    return Check([always_on(devices)], volts, supplied(level))


def gate_devices(devices):
    """Every device whose gate is a sleep pin."""
    return [device for device in devices if device.nodes[1].upper() in SLEEP_PINS]


def gate_check(devices, level, mode, output, ports, vdd):
    """The transmission gate to VMID of tsti_1 alone, with Y at the bench's level or at the rail."""
    found = gate_devices(devices)
    if len(found) != 2:
        raise FigureError(f"expected two devices gated by the sleep pins, found {len(found)}")
    volts = port_volts(level, vdd) | sleep_volts(mode, vdd) | {"VMID": vdd / 2}
    if output is not None:
        volts["Y"] = output
    return Check(found, volts, set(ports))


def hand_deck(checks, corner=TT):
    """One operating point of the devices of each check, each terminal on its own source."""
    lines = [f"* devices of cell_leakage alone at {corner.name}", corner.models(), f".temp {corner.temp}",
             ".option gmin=1e-15 abstol=1e-15 reltol=1e-6"]
    names = []
    for figure, check in checks.items():
        for k, device in enumerate(check.devices):
            terminals = [f"{figure}_{k}_{t}" for t in "dgsb"]
            lines.append(f"x{figure}_{k} {' '.join(terminals)} {device.model} {device.parameters}")
            lines += [f"v{terminal} {terminal} 0 {check.volts[port.upper()]}"
                      for terminal, port in zip(terminals, device.nodes)]
            names += [f"i(v{terminal})" for terminal in terminals]
    return "\n".join(lines + [".control", "op", f"print {' '.join(names)}", ".endc", ".end"]) + "\n", names


def hand_currents(checks, found):
    """VPWR current of each check in A, from the printed terminal currents."""
    currents = {}
    for figure, check in checks.items():
        total = 0.0
        for k, device in enumerate(check.devices):
            for t, port in zip("dgsb", device.nodes):
                if port.upper() in check.supplied:
                    total -= found[f"i(v{figure}_{k}_{t})"]
        currents[figure] = total
    return currents


def run_bench(corner="tt"):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # signoff sim judges every row at the corner it runs, the ss windows too, and exits with 1 when one is missed.
    # The figures come from its first line, which a failed run does not print.
    if result.returncode not in (0, 1):
        raise FigureError(f"{' '.join(command)} exited with {result.returncode}: {result.stderr[-300:]}")
    return bench_figures(result.stdout, FIGURES, corner=corner)


@pytest.fixture(scope="module")
def leakage_run():
    figures = run_bench()

    # The hand calculation reads the netlist that the bench ran on, not build/extracted.
    netlists = {cell: read_netlist(RUN / "cells.spice", cell)[0] for cell in ("tpti_1", "tnti_1", "tsti_1")}
    checks = {figure: asleep_check(netlists[cell], level, TT.vdd) for figure, (cell, level) in ASLEEP.items()}
    checks |= {figure: fight_check(netlists[cell], level, figures[output], TT.vdd)
               for figure, (cell, level, output) in FIGHTS.items()}
    checks |= {figure: gate_check(netlists["tsti_1"], level, mode, output and figures[output], ports, TT.vdd)
               for figure, (level, mode, output, ports) in GATE_CHECKS.items()}
    deck, names = hand_deck(checks)
    hand = hand_currents(checks, run_ngspice(deck, WORK, names))
    return figures, hand


@pytest.mark.slow
@pytest.mark.parametrize("figure", sorted(ASLEEP))
def test_bench_sleep_leakage_against_the_off_devices(leakage_run, figure):
    figures, hand = leakage_run
    picoamps = hand[figure] * 1e12
    assert picoamps > 0 and figures[figure] > 0, (figure, figures[figure], picoamps)
    assert agrees(figures[figure], picoamps, SHARE), (figure, figures[figure], picoamps)


@pytest.mark.slow
@pytest.mark.parametrize("figure", sorted(FIGHTS))
def test_bench_fight_against_the_always_on_device_alone(leakage_run, figure):
    figures, hand = leakage_run
    microamps = hand[figure] * 1e6
    assert microamps > 0 and figures[figure] > 0, (figure, figures[figure], microamps)
    assert agrees(figures[figure], microamps, FIGHT_SHARE), (figure, figures[figure], microamps)


@pytest.mark.slow
@pytest.mark.parametrize("figure", sorted(GATE_CHECKS))
def test_bench_tsti_currents_against_the_gate_alone(leakage_run, figure):
    figures, hand = leakage_run
    scale, share = (1e12, SHARE) if figure.endswith("_pa") else (1e6, FIGHT_SHARE)
    alone = hand[figure] * scale
    assert alone > 0 and figures[figure] > 0, (figure, figures[figure], alone)
    assert agrees(figures[figure], alone, share), (figure, figures[figure], alone)


# READING THE PRINTED FIGURES

LINE = "cell_leakage tt: tpti_low_pa=0.025941, tpti_high_pa=6216.3, tnti_low_pa=0.10963"
NAMES = ["tpti_high_pa", "tnti_low_pa"]


def test_figures_are_read():
    text = f"{LINE}\nrow tpti_sleep_high_tt, met: 6216.26 pA (at most 9400) at tt\n"
    assert bench_figures(text, NAMES) == {"tpti_high_pa": 6216.3, "tnti_low_pa": 0.10963}


@pytest.mark.parametrize("text, problem", [
    ("", "found 0"),
    (f"{LINE}\n{LINE}\n", "found 2"),
    (LINE.replace("cell_leakage tt", "cell_leakage ss"), "found 0"),
    (LINE.replace(", tnti_low_pa=0.10963", ""), "printed no tnti_low_pa"),
    (LINE.replace("6216.3", "lots"), "no number"),
    (LINE.replace("6216.3", "nan"), "nan"),
    (LINE.replace("tpti_high_pa=6216.3", "tpti_high_pa"), "no value"),
    (LINE + ", tnti_low_pa=0.2", "printed twice"),
    ("cell_leakage tt: \x00\x17\x99", "printed no"),
])
def test_garbled_figures_raise(text, problem):
    with pytest.raises(FigureError, match=problem):
        bench_figures(text, NAMES)


# SUPPLY CURRENT OF THE OFF DEVICES

NFET = Device("X1", ("Y", "A", "VGND", "VNB"), "sky130_fd_pr__nfet_01v8", "w=0.65 l=0.35")
PFET = Device("X0", ("VPWR", "A", "Y", "VPB"), "sky130_fd_pr__pfet_01v8_lvt", "w=0.42 l=0.35")
HOLDER_P = Device("X2", ("VPWR", "SLEEP", "Y", "VPB"), "sky130_fd_pr__pfet_01v8_hvt", "w=0.42 l=3")
HOLDER_N = Device("X3", ("VGND", "SLEEP_B", "Y", "VNB"), "sky130_fd_pr__nfet_01v8", "w=0.42 l=6")


def test_y_counts_only_when_high():
    found = {f"i(v{figure}_0_{t})": current for figure in ("low", "high")
             for t, current in zip("dgsb", (-1e-13, 0.0, 2e-13, 5e-15))}
    checks = {"low": asleep_check([NFET, PFET], 0, 1.8), "high": asleep_check([NFET, PFET], 1, 1.8)}
    hand = hand_currents(checks, found)
    # low: the nfet drain (Y, high) counts. high: the pfet drain (VPWR) and body (VPB) count.
    assert hand["low"] == pytest.approx(1e-13)
    assert hand["high"] == pytest.approx(1e-13 - 5e-15)


def test_asleep_check_holds_the_sleep_pins_off():
    check = asleep_check([NFET, PFET, HOLDER_P], 1, 1.8)
    assert check.devices == [PFET, HOLDER_P]
    assert (check.volts["SLEEP"], check.volts["SLEEP_B"], check.volts["A"], check.volts["Y"]) == (1.8, 0.0, 1.8, 0.0)


@pytest.mark.parametrize("devices, level, output, supplied_terminals", [
    ([PFET, HOLDER_P, NFET], 1, 0.096, "sb"),  # tpti_1: source at VPWR, body at VPB
    ([NFET, PFET, HOLDER_N], 0, 1.68, "s"),  # tnti_1: Y, which the pull-up feeds from VPWR
])
def test_fight_check_takes_the_always_on_device_awake(devices, level, output, supplied_terminals):
    check = fight_check(devices, level, output, 1.8)
    assert check.devices == [devices[1] if level else devices[2]]
    assert (check.volts["SLEEP"], check.volts["SLEEP_B"], check.volts["Y"]) == (0.0, 1.8, output)
    found = {f"i(vfight_0_{t})": -1e-6 for t in "dgsb"}
    assert hand_currents({"fight": check}, found)["fight"] == pytest.approx(1e-6 * len(supplied_terminals))


@pytest.mark.parametrize("devices", [[NFET, PFET], [NFET, HOLDER_P, HOLDER_N]])
def test_fight_check_needs_exactly_one_always_on_device(devices):
    with pytest.raises(FigureError, match="one device gated by a sleep pin"):
        fight_check(devices, 1, 0.1, 1.8)


GATE_P = Device("X4", ("VMID", "SLEEP", "Y", "VPB"), "sky130_fd_pr__pfet_01v8_hvt", "w=0.42 l=1.5")
GATE_N = Device("X5", ("Y", "SLEEP_B", "VMID", "VNB"), "sky130_fd_pr__nfet_01v8", "w=0.42 l=1.5")


def test_gate_check_counts_only_the_vmid_terminals():
    check = gate_check([PFET, GATE_P, NFET, GATE_N], 1, "asleep", None, {"VMID"}, 1.8)
    assert check.devices == [GATE_P, GATE_N]
    assert (check.volts["SLEEP"], check.volts["SLEEP_B"], check.volts["Y"], check.volts["VMID"]) == (1.8, 0.0, 0.0, 0.9)
    # the pfet's drain and the nfet's source are at VMID; the current out of VMID counts positive
    found = {f"i(vgate_{k}_{t})": current for k in (0, 1) for t, current in zip("dgsb", (-2e-13, 0.0, 5e-13, 1e-15))}
    assert hand_currents({"gate": check}, found)["gate"] == pytest.approx(2e-13 - 5e-13)


def test_gate_check_awake_puts_y_at_the_bench_level():
    check = gate_check([GATE_P, GATE_N, PFET], 0, "awake", 1.75, {"VPWR", "VPB", "Y"}, 1.8)
    assert (check.volts["SLEEP"], check.volts["SLEEP_B"], check.volts["Y"]) == (0.0, 1.8, 1.75)


@pytest.mark.parametrize("devices", [[PFET, NFET, GATE_P], [GATE_P, GATE_N, HOLDER_N]])
def test_gate_check_needs_both_gate_devices(devices):
    with pytest.raises(FigureError, match="two devices gated by the sleep pins"):
        gate_check(devices, 1, "asleep", None, {"VMID"}, 1.8)


def test_factor_of_two_is_caught():
    assert agrees(1.29, 1.0, SHARE) and agrees(0.71, 1.0, SHARE)
    assert not agrees(2.0, 1.0, SHARE) and not agrees(0.5, 1.0, SHARE)
    assert agrees(1.049, 1.0, FIGHT_SHARE) and agrees(0.951, 1.0, FIGHT_SHARE)
    assert not agrees(2.0, 1.0, FIGHT_SHARE) and not agrees(0.5, 1.0, FIGHT_SHARE)
