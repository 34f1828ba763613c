import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

# Run as a script, this checkout must come before any installed copy of tritbank.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tritbank.sizes import BUILD, CORNERS, PREFIX, SchematicError, kit_devices, model_library, run_ngspice  # noqa: E402
from tritbank.sizing import read_raw  # noqa: E402

SCHEMATIC = ROOT / "cells" / "tdff2" / "tdff2_1.cdl"
RUNS = BUILD / "tests" / "tdff2_schematic"
PORTS = "CLK D0 D1 Q0 Q1 VGND VNB VPB VPWR"
KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
KIT_PAIR = "dfxtp_1_pair"
BENCH_CORNERS = ["tt", "ss"]

RAIL_SHARE = 0.1  # of VPWR, how far Q may sit from its rail
PUSH_OUT = 1.1  # clock-to-Q over its nominal value at the setup limit
SETTLE = 2e-9  # after a rising edge, before Q is judged
PERIOD = 10e-9
EDGE = 100e-12  # 0 to 100 % of every source edge
LOAD = 5e-15
STEP = 5e-12

# Bit values captured on the rising edges, chosen so that each bit sees
# 0 to 1, 1 to 0, 1 to 1 and 0 to 0, and the pair takes all four values.
CAPTURES = {"Q0": [1, 0, 1, 0, 1, 1, 0, 0], "Q1": [0, 0, 1, 1, 0, 1, 1, 0]}

OFFSETS = np.round(np.arange(-400, 301, 20) * 1e-12, 15)  # D edge minus CLK edge
REFERENCE_OFFSET = -2e-9
FIRST_EDGE, TEST_EDGE, TEST_END = 1e-9, 5e-9, 9e-9

STATES = [(q0, q1, clock) for clock in (0, 1) for q0 in (0, 1) for q1 in (0, 1)]
QUIET = ".option gmin=1e-15 abstol=1e-15 reltol=1e-6"


class BenchError(Exception):
    pass


# NETLISTS
def schematic_subckt(text, source="<cdl>"):
    """The CDL with every M card made an instance of the kit's device subcircuit."""
    try:
        return kit_devices(text, source)
    except SchematicError as error:
        raise BenchError(str(error)) from None


def kit_netlist():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return pdk_root / os.environ.get("PDK", "sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def kit_subckt(text, name=KIT_CELL):
    found = re.findall(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"expected one .subckt {name} in the kit netlist, found {len(found)}")
    return found[0] + "\n"


def kit_pair():
    path = kit_netlist()
    if not path.is_file():
        raise BenchError(f"kit netlist not found at {path}")
    return kit_subckt(path.read_text()) + "\n".join(
        [
            f".subckt {KIT_PAIR} {PORTS}",
            f"X0 CLK D0 VGND VNB VPB VPWR Q0 {KIT_CELL}",
            f"X1 CLK D1 VGND VNB VPB VPWR Q1 {KIT_CELL}",
            ".ends",
            "",
        ]
    )


def designs():
    """(subcircuit name, netlist text) of the two flip-flop pairs on the bench."""
    return {
        "tdff2_1": ("tdff2_1", schematic_subckt(SCHEMATIC.read_text(), str(SCHEMATIC))),
        "2 x dfxtp_1": (KIT_PAIR, kit_pair()),
    }


def transistor_count(text):
    count = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and PREFIX in line:
            multiplier = [word for word in words if word.lower().startswith("m=")]
            count += int(multiplier[0][2:]) if multiplier else 1
    return count


# STIMULUS
def pwl(name, node, start, changes, vdd):
    """PWL source from level start (0 or 1), each change centred on its time."""
    points = [(0.0, start)]
    level = start
    for time, new in changes:
        if new == level:
            continue
        if time - EDGE / 2 <= points[-1][0]:
            raise BenchError(f"{name}: change at {time:g} s comes too soon after the one before")
        points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
        level = new
    return f"{name} {node} 0 PWL(" + " ".join(f"{t:.4e} {v * vdd:g}" for t, v in points) + ")"


def rising_edges(count):
    return [k * PERIOD + PERIOD / 2 for k in range(count)]


def clock_changes(count):
    changes = []
    for k in range(count):
        changes += [(k * PERIOD + PERIOD / 2, 1), ((k + 1) * PERIOD, 0)]
    return changes


def data_changes(values):
    """D toggles early in every low phase, takes its value 2.5 ns before the edge and toggles again in the high phase."""
    changes = []
    level = 1 - values[0]
    for k, value in enumerate(values):
        start = k * PERIOD
        changes += [(start + 0.1 * PERIOD, 1 - level), (start + 0.25 * PERIOD, value), (start + 0.75 * PERIOD, 1 - value)]
        level = 1 - value
    return 1 - values[0], changes


def header(corner, library, title):
    return [f"* {title} at {corner.name}", f".lib {library} {corner.name}", f".temp {corner.temp:g}"]


def functional_deck(subckt, netlist, corner, library):
    vdd = corner.vdd
    count = len(CAPTURES["Q0"])
    lines = header(corner, library, f"{subckt} captures") + [netlist]
    lines.append(f"VP vpwr 0 {vdd:g}")
    lines.append(pwl("VCLK", "clk", 0, clock_changes(count), vdd))
    for bit in (0, 1):
        start, changes = data_changes(CAPTURES[f"Q{bit}"])
        lines.append(pwl(f"VD{bit}", f"d{bit}", start, changes, vdd))
        lines.append(f"C{bit} q{bit} 0 {LOAD:g}")
    lines.append(f"X1 clk d0 d1 q0 q1 0 0 vpwr vpwr {subckt}")
    lines += [
        ".save v(clk) v(q0) v(q1)",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {count * PERIOD + PERIOD / 2:g}",
        "write captures.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def window_deck(subckt, netlist, corner, library):
    """One pair per offset of the D edges from the test edge, D0 rising and D1 falling."""
    vdd = corner.vdd
    lines = header(corner, library, f"{subckt} setup and hold") + [netlist]
    lines.append(f"VP vpwr 0 {vdd:g}")
    lines.append(pwl("VCLK", "clk", 0, [(FIRST_EDGE, 1), (FIRST_EDGE + 2e-9, 0), (TEST_EDGE, 1)], vdd))
    saved = []
    for j, offset in enumerate([REFERENCE_OFFSET, *OFFSETS]):
        lines.append(pwl(f"VR{j}", f"r{j}", 0, [(TEST_EDGE + offset, 1)], vdd))
        lines.append(pwl(f"VF{j}", f"f{j}", 1, [(TEST_EDGE + offset, 0)], vdd))
        lines += [f"CR{j} qr{j} 0 {LOAD:g}", f"CF{j} qf{j} 0 {LOAD:g}"]
        lines.append(f"X{j} clk r{j} f{j} qr{j} qf{j} 0 0 vpwr vpwr {subckt}")
        saved += [f"v(qr{j})", f"v(qf{j})"]
    lines += [
        ".save " + " ".join(saved),
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {TEST_END:g}",
        "write window.raw",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def leakage_decks(subckt, netlist, corner, library, nodeset=None):
    """Transient that writes every state, or with nodeset the operating point that holds it."""
    vdd = corner.vdd
    lines = header(corner, library, f"{subckt} leakage") + [netlist, QUIET]
    for i, (q0, q1, clock) in enumerate(STATES):
        lines.append(f"VP{i} vpwr{i} 0 {vdd:g}")
        lines.append(f"VD0_{i} d0_{i} 0 {q0 * vdd:g}")
        lines.append(f"VD1_{i} d1_{i} 0 {q1 * vdd:g}")
        if nodeset is None:
            changes = [(FIRST_EDGE, 1)] + ([] if clock else [(FIRST_EDGE + 2e-9, 0)])
            lines.append(pwl(f"VC{i}", f"c{i}", 0, changes, vdd))
        else:
            lines.append(f"VC{i} c{i} 0 {clock * vdd:g}")
        lines.append(f"X{i} c{i} d0_{i} d1_{i} q0_{i} q1_{i} 0 0 vpwr{i} vpwr{i} {subckt}")
    if nodeset is None:
        control = [f"tran {STEP:g} {FIRST_EDGE + 5e-9:g}", "write leakage.raw"]
    else:
        lines += [f".nodeset v({node})={value:.6g}" for node, value in nodeset.items()]
        control = ["op"]
        for i in range(len(STATES)):
            control += [f"print i(vp{i})", f"print v(q0_{i})", f"print v(q1_{i})"]
    lines += [".control", "set num_threads=1", *control, ".endc", ".end", ""]
    return "\n".join(lines)


# READING
def vectors(raw, names):
    found = {}
    for name in ["time", *names]:
        if name not in raw:
            raise BenchError(f"no vector {name} in the run")
        values = np.asarray(raw[name], dtype=float)
        if not np.all(np.isfinite(values)):
            raise BenchError(f"{name} holds a value that is not finite")
        found[name] = values
    time = found["time"]
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise BenchError("time does not run forward")
    if any(found[name].size != time.size for name in names):
        raise BenchError("vectors of unequal length")
    return found


def crossing(time, wave, level, start, end):
    """First time after start at which wave passes level, or None before end."""
    inside = np.nonzero((time >= start) & (time <= end))[0]
    if inside.size < 2:
        raise BenchError(f"no samples between {start:g} and {end:g} s")
    above = wave[inside] > level
    flips = np.nonzero(above[1:] != above[:-1])[0]
    if flips.size == 0:
        return None
    a, b = inside[flips[0]], inside[flips[0] + 1]
    return time[a] + (level - wave[a]) * (time[b] - time[a]) / (wave[b] - wave[a])


def rail_error(wave, value, vdd):
    """Largest distance of wave from the rail of value, as a share of vdd."""
    if wave.size == 0:
        raise BenchError("empty window")
    return float(np.max(wave) / vdd) if value == 0 else float(1 - np.min(wave) / vdd)


def judge_captures(time, waves, captures, edges, end, vdd):
    """Messages for every window from SETTLE after an edge to the next edge where Q leaves its rail."""
    if time[-1] < end:
        raise BenchError(f"run stops at {time[-1]:g} s, before {end:g} s")
    problems = []
    for pin, values in captures.items():
        if len(values) != len(edges):
            raise BenchError(f"{pin}: {len(values)} values for {len(edges)} edges")
        wave = waves[pin]
        for k, (edge, value) in enumerate(zip(edges, values)):
            stop = edges[k + 1] if k + 1 < len(edges) else end
            inside = (time >= edge + SETTLE) & (time < stop)
            error = rail_error(wave[inside], value, vdd)
            if error > RAIL_SHARE:
                problems.append(f"{pin} after edge {k} ({edge * 1e9:.1f} ns): {error:.3f} VPWR from the {value} rail")
    return problems


def clock_to_q(time, wave, values, edges, vdd):
    """Worst delay from an edge to Q at VPWR/2, for each direction of Q."""
    worst = {"rise": None, "fall": None}
    for k in range(1, len(edges)):
        if values[k] == values[k - 1]:
            continue
        stop = edges[k + 1] if k + 1 < len(edges) else time[-1]
        when = crossing(time, wave, vdd / 2, edges[k], stop)
        if when is None:
            raise BenchError(f"Q never reaches VPWR/2 after edge {k}")
        direction = "rise" if values[k] else "fall"
        delay = when - edges[k]
        worst[direction] = delay if worst[direction] is None else max(worst[direction], delay)
    return worst


def window_outcome(time, wave, old, vdd):
    """(new value captured, clock-to-Q or None, largest excursion from the old rail) of one instance."""
    after = time >= TEST_EDGE
    new = 1 - old
    captured = rail_error(wave[time >= TEST_END - 0.1e-9], new, vdd) <= RAIL_SHARE
    when = crossing(time, wave, vdd / 2, TEST_EDGE, TEST_END)
    return captured, None if when is None else when - TEST_EDGE, rail_error(wave[after], old, vdd)


def setup_and_hold(offsets, outcomes, nominal):
    """Setup is the least lead of D whose capture keeps clock-to-Q within PUSH_OUT of nominal, hold the least
    delay after which Q stays within RAIL_SHARE of its old rail, each taken from the end of the sweep inward."""
    if len(offsets) != len(outcomes) or len(offsets) < 2 or list(offsets) != sorted(offsets):
        raise BenchError("offsets and outcomes do not match")
    good = [captured and delay is not None and delay <= PUSH_OUT * nominal for captured, delay, _ in outcomes]
    if not good[0]:
        raise BenchError("earliest D edge is not captured in time, widen the sweep")
    last = 0
    while last + 1 < len(good) and good[last + 1]:
        last += 1
    setup = -offsets[last]
    quiet = [excursion <= RAIL_SHARE for _, _, excursion in outcomes]
    if not quiet[-1]:
        raise BenchError("latest D edge still disturbs Q, widen the sweep")
    first = len(quiet) - 1
    while first > 0 and quiet[first - 1]:
        first -= 1
    hold = offsets[first]
    return setup, hold


def worst_window(results):
    """Largest setup and largest hold over the directions of D."""
    if not results:
        raise BenchError("no setup and hold results")
    return max(s for s, _ in results.values()), max(h for _, h in results.values())


# RUNS
def run(deck, folder, name, raw_name):
    raw = Path(folder) / (raw_name or "none.raw")
    raw.unlink(missing_ok=True)
    returncode, output = run_ngspice(deck, folder, name)
    bad = [line.strip() for line in output.splitlines() if re.search(r"fatal|\berror\b", line, re.IGNORECASE)]
    if returncode != 0 or bad or (raw_name and not raw.exists()):
        raise BenchError(f"{name} in {folder} failed: {'; '.join(bad[:3]) or f'exit status {returncode}'}")
    return output, (read_raw(raw) if raw_name else None)


def folder_of(label, corner_name):
    return RUNS / re.sub(r"\W+", "_", label).strip("_") / corner_name


def captures_run(label, corner_name, library=None, netlist=None):
    subckt, text = designs()[label]
    corner = CORNERS[corner_name]
    deck = functional_deck(subckt, netlist or text, corner, library or model_library())
    _, raw = run(deck, folder_of(label if netlist is None else f"{label} changed", corner_name), "captures", "captures.raw")
    found = vectors(raw, ["v(clk)", "v(q0)", "v(q1)"])
    edges = rising_edges(len(CAPTURES["Q0"]))
    end = len(edges) * PERIOD + PERIOD / 2
    waves = {"Q0": found["v(q0)"], "Q1": found["v(q1)"]}
    problems = judge_captures(found["time"], waves, CAPTURES, edges, end, corner.vdd)
    if problems:
        return problems, None
    delays = {pin: clock_to_q(found["time"], waves[pin], CAPTURES[pin], edges, corner.vdd) for pin in waves}
    return problems, delays


def window_run(label, corner_name, library=None):
    subckt, netlist = designs()[label]
    corner = CORNERS[corner_name]
    _, raw = run(window_deck(subckt, netlist, corner, library or model_library()), folder_of(label, corner_name), "window", "window.raw")
    count = len(OFFSETS) + 1
    found = vectors(raw, [f"v(q{side}{j})" for j in range(count) for side in "rf"])
    time = found["time"]
    results = {}
    for side, old in (("r", 0), ("f", 1)):
        reference = window_outcome(time, found[f"v(q{side}0)"], old, corner.vdd)
        if not reference[0] or reference[1] is None:
            raise BenchError(f"reference instance did not capture at {corner_name}")
        outcomes = [window_outcome(time, found[f"v(q{side}{j})"], old, corner.vdd) for j in range(1, count)]
        results["D rising" if side == "r" else "D falling"] = setup_and_hold(list(OFFSETS), outcomes, reference[1])
    return results


def leakage_run(label, corner_name, library=None):
    """VPWR current in A of each state in STATES."""
    subckt, netlist = designs()[label]
    corner = CORNERS[corner_name]
    library = library or model_library()
    folder = folder_of(label, corner_name)
    _, raw = run(leakage_decks(subckt, netlist, corner, library), folder, "leakage_write", "leakage.raw")
    # Device-internal nodes of the kit models cannot take a nodeset, so only the nets of the netlist are set.
    nodeset = {}
    for name, values in raw.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and not match.group(1).startswith("m."):
            nodeset[match.group(1)] = float(values[-1])
    output, _ = run(leakage_decks(subckt, netlist, corner, library, nodeset), folder, "leakage_hold", None)
    if "non-existent" in output:
        raise BenchError(f"a nodeset of {folder} names no node")
    return read_leakage(output, corner.vdd, str(folder))


def read_leakage(output, vdd, where="<output>"):
    """VPWR currents of the hold run, after checking that every instance still holds its state."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(i\(vp\d+\)|v\(q[01]_\d+\))\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{where}: unreadable line {line.strip()!r}") from None
    currents = []
    for i, (q0, q1, _) in enumerate(STATES):
        names = [f"i(vp{i})", f"v(q0_{i})", f"v(q1_{i})"]
        if any(name not in found or not math.isfinite(found[name]) for name in names):
            raise BenchError(f"{where}: no operating point for state {i}")
        for name, value in zip(names[1:], (q0, q1)):
            if rail_error(np.array([found[name]]), value, vdd) > RAIL_SHARE:
                raise BenchError(f"{where}: {name} = {found[name]:g} V does not hold {value}")
        currents.append(-found[f"i(vp{i})"])
    return currents


# CHECKS OF THE BENCH
def test_cdl_cards_become_kit_devices():
    text = schematic_subckt("* a\nMMN1 y a VGND VNB nfet_01v8 m=1 w=0.42 l=0.15\n")
    assert "XMN1 y a VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15" in text


@pytest.mark.parametrize(
    "text",
    [
        "MMN1 y a VGND VNB nokit_fet w=0.42 l=0.15\n",
        "MMN1 y a VGND VNB nfet_01v8 w=0.42\n",
        "MMN1 y a VGND\n",
        "MMN1 y a VGND VNB nfet_01v8\n+ w=0.42 l=0.15\n",
    ],
)
def test_garbled_cdl_raises(text):
    with pytest.raises(BenchError):
        schematic_subckt(text)


def test_kit_cell_must_be_found_once():
    body = f".subckt {KIT_CELL} CLK D VGND VNB VPB VPWR Q\nX0 a b c d e f\n.ends\n"
    assert kit_subckt(body).startswith(".subckt")
    for text in ("", body + body):
        with pytest.raises(BenchError):
            kit_subckt(text)


def test_sources_refuse_overlapping_edges():
    with pytest.raises(BenchError):
        pwl("V1", "a", 0, [(1e-9, 1), (1.05e-9, 0)], 1.8)


def test_data_changes_in_both_clock_phases():
    start, changes = data_changes([1, 1])
    assert start == 0
    assert [time for time, _ in changes] == pytest.approx([1e-9, 2.5e-9, 7.5e-9, 11e-9, 12.5e-9, 17.5e-9])


def flat(values, vdd=1.8, per_edge=100):
    time = np.linspace(0, len(values) * PERIOD + PERIOD / 2, per_edge * len(values) + 1)
    edges = rising_edges(len(values))
    index = np.searchsorted(edges, time, side="right") - 1
    wave = np.where(index >= 0, np.array(values)[np.clip(index, 0, None)] * vdd, 0.0)
    return time, wave, edges


@pytest.mark.parametrize("share, failing", [(0.099, False), (0.101, True)])
def test_capture_limit(share, failing):
    values = [1, 0, 1]
    time, wave, edges = flat(values)
    wave = np.where(wave > 0, wave - share * 1.8, wave + share * 1.8 * (time > edges[0]))
    problems = judge_captures(time, {"Q0": wave}, {"Q0": values}, edges, time[-1], 1.8)
    assert bool(problems) == failing


def test_capture_glitch_fails():
    values = [1, 1]
    time, wave, edges = flat(values)
    wave[np.argmin(abs(time - 12e-9))] = 0.9
    assert judge_captures(time, {"Q0": wave}, {"Q0": values}, edges, time[-1], 1.8)


@pytest.mark.parametrize("case", ["short", "nan", "missing", "backwards", "length", "count"])
def test_garbled_waveform_raises(case):
    values = [1, 0]
    time, wave, edges = flat(values)
    raw = {"time": time, "v(q0)": wave}
    with pytest.raises(BenchError):
        if case == "short":
            judge_captures(time[:50], {"Q0": wave[:50]}, {"Q0": values}, edges, time[-1], 1.8)
        elif case == "nan":
            raw["v(q0)"] = np.where(time > 3e-9, np.nan, wave)
            vectors(raw, ["v(q0)"])
        elif case == "missing":
            vectors(raw, ["v(q1)"])
        elif case == "backwards":
            raw["time"] = time[::-1]
            vectors(raw, ["v(q0)"])
        elif case == "length":
            raw["v(q0)"] = wave[:-1]
            vectors(raw, ["v(q0)"])
        else:
            judge_captures(time, {"Q0": wave}, {"Q0": values + [1]}, edges, time[-1], 1.8)


def ramp_after(edges, delays, values, vdd=1.8):
    time = np.linspace(0, len(values) * PERIOD, 20001)
    wave = np.full(time.shape, values[0] * vdd)
    for k in range(1, len(values)):
        mid = edges[k] + delays[k]
        part = np.clip((time - mid) / 100e-12 + 0.5, 0, 1)
        step = (values[k] - values[k - 1]) * vdd
        wave = wave + step * part
    return time, wave


@pytest.mark.parametrize("delays", [[0, 300e-12, 50e-12, 200e-12, 40e-12], [0, 200e-12, 40e-12, 300e-12, 50e-12]])
def test_clock_to_q_takes_the_slower_edge(delays):
    values = [0, 1, 0, 1, 0]
    edges = rising_edges(len(values))
    time, wave = ramp_after(edges, delays, values)
    worst = clock_to_q(time, wave, values, edges, 1.8)
    assert worst["rise"] == pytest.approx(300e-12, abs=2e-12)
    assert worst["fall"] == pytest.approx(50e-12, abs=2e-12)


def test_clock_to_q_without_crossing_raises():
    values = [0, 1]
    time, wave, edges = flat([0, 0])
    with pytest.raises(BenchError):
        clock_to_q(time, wave, values, edges, 1.8)


def sweep(setup_edge, hold_edge, nominal=100e-12):
    offsets = [k * 10e-12 for k in range(-20, 21)]
    outcomes = []
    for offset in offsets:
        captured = offset < setup_edge
        delay = nominal if offset < setup_edge - 30e-12 else (1.5 * nominal if captured else None)
        excursion = 0.0 if offset >= hold_edge else 1.0
        outcomes.append((captured, delay, excursion))
    return offsets, outcomes


def test_setup_and_hold_from_a_sweep():
    offsets, outcomes = sweep(setup_edge=-55e-12, hold_edge=75e-12)
    setup, hold = setup_and_hold(offsets, outcomes, 100e-12)
    assert setup == pytest.approx(90e-12)
    assert hold == pytest.approx(80e-12)


@pytest.mark.parametrize("delay, setup", [(109.9e-12, 10e-12), (110.1e-12, 20e-12)])
def test_setup_at_push_out_limit(delay, setup):
    offsets = [-20e-12, -10e-12, 0.0]
    outcomes = [(True, 100e-12, 0.0), (True, delay, 0.0), (False, None, 0.0)]
    assert setup_and_hold(offsets, outcomes, 100e-12)[0] == pytest.approx(setup)


@pytest.mark.parametrize("excursion, hold", [(0.099, -10e-12), (0.101, 0.0)])
def test_hold_at_rail_limit(excursion, hold):
    offsets = [-20e-12, -10e-12, 0.0]
    outcomes = [(True, 100e-12, 1.0), (False, None, excursion), (False, None, 0.0)]
    assert setup_and_hold(offsets, outcomes, 100e-12)[1] == pytest.approx(hold)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_window_in_both_orders(order):
    results = dict(list({"D rising": (50e-12, -20e-12), "D falling": (80e-12, -40e-12)}.items())[::order])
    assert worst_window(results) == (80e-12, -20e-12)


@pytest.mark.parametrize("end", ["first", "last"])
def test_sweep_too_narrow_raises(end):
    offsets, outcomes = sweep(setup_edge=-55e-12, hold_edge=75e-12)
    if end == "first":
        outcomes[0] = (False, None, 0.0)
    else:
        outcomes[-1] = (False, None, 1.0)
    with pytest.raises(BenchError):
        setup_and_hold(offsets, outcomes, 100e-12)


def test_sweep_mismatch_raises():
    with pytest.raises(BenchError):
        setup_and_hold([0.0, 1e-12], [(True, 1e-10, 0.0)], 1e-10)


def hold_output(flip=None, drop=None, garble=None):
    lines = []
    for i, (q0, q1, _) in enumerate(STATES):
        lines.append(f"i(vp{i}) = -1.6e-11")
        lines.append(f"v(q0_{i}) = {(1 - q0 if i == flip else q0) * 1.8:g}")
        if i != drop:
            lines.append(f"v(q1_{i}) = {garble if garble and i == 0 else q1 * 1.8}")
    return "\n".join(lines)


def test_leakage_of_held_states():
    assert read_leakage(hold_output(), 1.8) == pytest.approx([1.6e-11] * len(STATES))


@pytest.mark.parametrize("case", [dict(flip=3), dict(drop=5), dict(garble="1.8x"), dict(garble="nan")])
def test_leakage_with_lost_or_garbled_state_raises(case):
    with pytest.raises(BenchError):
        read_leakage(hold_output(**case), 1.8)


# SCHEMATIC RUNS
@pytest.mark.slow
@pytest.mark.parametrize("label", ["tdff2_1", "2 x dfxtp_1"])
@pytest.mark.parametrize("corner", BENCH_CORNERS)
def test_pair_captures_and_holds(label, corner):
    problems, delays = captures_run(label, corner)
    assert problems == []
    for pin in delays.values():
        assert pin["rise"] is not None and pin["fall"] is not None


@pytest.mark.slow
def test_pair_keeps_every_state_at_rest():
    currents = leakage_run("tdff2_1", "tt")
    assert all(0 < current < 1e-9 for current in currents)


@pytest.mark.slow
def test_bench_fails_a_transparent_slave():
    text = SCHEMATIC.read_text()
    swapped = text.replace("MMN7 slave0_b clkpos", "MMN7 slave0_b clkneg").replace("MMP7 slave0_b clkneg", "MMP7 slave0_b clkpos")
    assert swapped != text
    problems, _ = captures_run("tdff2_1", "tt", netlist=schematic_subckt(swapped))
    assert problems and all(problem.startswith("Q0") for problem in problems)


# FIGURES
def figures(labels=("tdff2_1", "2 x dfxtp_1"), workers=2):
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for label in labels:
            for corner in BENCH_CORNERS:
                jobs[label, corner, "captures"] = pool.submit(captures_run, label, corner)
                jobs[label, corner, "window"] = pool.submit(window_run, label, corner)
                jobs[label, corner, "leakage"] = pool.submit(leakage_run, label, corner)
        results = {key: job.result() for key, job in jobs.items()}

    print("| design | corner | clock-to-Q rise (ps) | clock-to-Q fall (ps) | setup (ps) | hold (ps) | capture problems |")
    print("|---|---|---|---|---|---|---|")
    for label in labels:
        for corner in BENCH_CORNERS:
            problems, delays = results[label, corner, "captures"]
            rise = max(d["rise"] for d in delays.values())
            fall = max(d["fall"] for d in delays.values())
            setup, hold = worst_window(results[label, corner, "window"])
            print(f"| {label} | {corner} | {rise * 1e12:.0f} | {fall * 1e12:.0f} | {setup * 1e12:.0f} | {hold * 1e12:.0f} | {len(problems)} |")
    print()
    for label in labels:
        for corner in BENCH_CORNERS:
            print(f"{label} {corner} window: " + ", ".join(f"{side} setup {s * 1e12:.0f} ps hold {h * 1e12:.0f} ps" for side, (s, h) in results[label, corner, "window"].items()))
    print()
    print("| design | corner | " + " | ".join(f"Q={q0}{q1} CLK={c}" for q0, q1, c in STATES) + " |")
    print("|---|---|" + "---|" * len(STATES))
    for label in labels:
        for corner in BENCH_CORNERS:
            currents = results[label, corner, "leakage"]
            print(f"| {label} | {corner} | " + " | ".join(f"{i * 1e12:.1f} pA" for i in currents) + " |")
    print()
    print(f"tdff2_1: {transistor_count(designs()['tdff2_1'][1])} transistors")
    print(f"2 x dfxtp_1: {2 * transistor_count(kit_subckt(kit_netlist().read_text()))} transistors")


if __name__ == "__main__":
    figures()
