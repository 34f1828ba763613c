import subprocess

import numpy as np
import pytest

from test_figures import ROOT, TT, FigureError, finish, start, within_factor
from test_leakage_bench import bench_figures
from tritbank.levels import read_vectors

CONFIG = "signoff/tritbank.toml"
BENCH = "mid_timing"
RUN = ROOT / "build" / "signoff" / f"tritbank.sim.{BENCH}" / "spec" / BENCH / "tt"
WORK = ROOT / "build" / "mid_timing_hand"
LOAD = 50e-15  # F, the maximum load on Q, as in the bench
BAND = 0.1  # of VDD
FACTOR = 1.5


def gate_deck(corner=TT):
    """tdrv_1 at (P, N) = (1, 0) with Y forced from VPWR down to the top of the mid bin."""
    vdd = corner.vdd
    top = vdd / 2 + BAND * vdd
    return "\n".join([
        "* tdrv_1 current into VMID against Y", corner.models(), f".temp {corner.temp}", ".include cells.spice",
        f"Vdd vpwr 0 {vdd}", f"Vmid vmid 0 {vdd / 2}", f"Vp p 0 {vdd}", "Vn n 0 0", f"Vy y 0 {vdd}",
        "Xdrive n p 0 vmid 0 vpwr vpwr y tdrv_1",
        f".dc Vy {top:.4f} {vdd} 0.002",
        ".control", "set wr_vecnames", "set wr_singlescale", "run", "wrdata gate.txt i(vy)", ".endc", ".end", ""])


def rc_entry(volts, amps, load):
    """Time for the load to fall from the first to the last of volts, drawn by the current at each voltage."""
    if np.any(amps <= 0):
        raise FigureError("the gate does not draw Y towards VMID at every voltage")
    integrate = getattr(np, "trapezoid", None) or np.trapz
    return float(integrate(load / amps, volts))


@pytest.mark.slow
def test_entry_from_the_high_rail_against_the_gate_current():
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise FigureError(f"{' '.join(command)} exited with {result.returncode}: {result.stderr[-300:]}")
    bench = bench_figures(result.stdout, ["tdrv_high_to_mid_entry_ns"], bench=BENCH)["tdrv_high_to_mid_entry_ns"]

    # The deck reads the netlist that the bench ran on.
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "cells.spice").write_text((RUN / "cells.spice").read_text())
    finish(start(gate_deck(), WORK), [])
    volts, vectors = read_vectors(WORK / "gate.txt")
    amps = -vectors["i(vy)"]  # out of Vy into Y, which the cell sends on to VMID
    hand = rc_entry(volts, amps, LOAD) * 1e9
    assert within_factor(bench, hand, FACTOR), (bench, hand)


# THE INTEGRAL

def test_rc_entry_of_a_resistor():
    volts = np.linspace(1.08, 1.8, 721)
    amps = (volts - 0.9) / 10e3  # 10 kohm to VMID
    assert rc_entry(volts, amps, 50e-15) == pytest.approx(10e3 * 50e-15 * np.log(0.9 / 0.18), rel=1e-4)


def test_current_away_from_vmid_fails():
    volts = np.linspace(1.08, 1.8, 11)
    with pytest.raises(FigureError, match="does not draw"):
        rc_entry(volts, -np.ones_like(volts), 50e-15)


def test_factor_of_two_is_caught():
    assert within_factor(1.45, 1.0, FACTOR) and within_factor(0.7, 1.0, FACTOR)
    assert not within_factor(2.0, 1.0, FACTOR) and not within_factor(0.5, 1.0, FACTOR)
