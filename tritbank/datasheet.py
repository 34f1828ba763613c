import argparse
import csv
import itertools
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .catalog import CELLS, MID_SUPPLY, cell as catalog_cell
from .characterize.logic import legal_check
from .verilog import CLOCK_SLEW, DATA_SLEW, LibertyError, output_expressions, bit_names, liberty_flops, read_grid, \
    read_liberty, read_table, related_inputs, verilog_expression

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/tritbank.toml"
PENDING = "signoff/pending"
RUNS = "build/datasheets/runs"
OUT_DIR = "doc/datasheets"
CORNERS = ("tt", "ss")
SITE_UM = 0.46  # unithd
SLEW_NS = 0.1225  # middle of the 7x7 grid, as in the Verilog models and doc/cells.md
LOAD_PF = 0.007071
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1nW"}

FLAVOURS = {
    "nfet_01v8": "standard",
    "pfet_01v8": "standard",
    "nfet_01v8_lvt": "lvt",
    "pfet_01v8_lvt": "lvt",
    "pfet_01v8_hvt": "hvt",
}
USUAL_MODELS = ("nfet_01v8", "pfet_01v8_hvt")  # what sky130_fd_sc_hd draws

REASONS = {
    ("tpti_1", "MP1"): (
        "A miss of the brief's pfet_01v8_hvt pull-up, listed as own:pull_up_flavour. With no high-threshold "
        "nfet, no hvt design of the sizing study met both noise margins within max_transition. The lvt device "
        "sits in an hvtp window that closes 0.38 um below the top edge, in a local step of nwell and psdm."),
    ("tsti_1", "MP1"): (
        "A miss of the brief's pfet_01v8_hvt pull-up, listed as own:pull_up_flavour. hvt designs of the sizing "
        "study met the tt and ss rows but worsened listed skew misses by more than a tenth. The device sits in an "
        "hvtp window that closes 0.38 um below the top edge, without the nwell step of tpti_1 because hvtp.4 asks "
        "only 0.18 um."),
}


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    label: str
    unit: str


def _decoder_figures(prefix, low, high):
    return [
        Figure("vtc", f"{prefix}_switch_v", "switch point", "V"),
        Figure("vtc", f"{prefix}_vil_v", "VIL", "V"),
        Figure("vtc", f"{prefix}_vih_v", "VIH", "V"),
        Figure("vtc", f"{prefix}_nm_low_v", f"low margin ({low})", "V"),
        Figure("vtc", f"{prefix}_nm_high_v", f"high margin ({high})", "V"),
        Figure("vtc", f"{prefix}_nm_low_vdd", "low margin", "VDD"),
        Figure("vtc", f"{prefix}_nm_high_vdd", "high margin", "VDD"),
        Figure("cell_leakage", f"{prefix}_low_pa", "VPWR current awake, A at -1", "pA"),
        Figure("cell_leakage", f"{prefix}_mid_pa", "VPWR current awake, A at VMID", "pA"),
        Figure("cell_leakage", f"{prefix}_high_pa", "VPWR current awake, A at +1", "pA"),
        Figure("cell_leakage", f"{prefix}_sleep_low_pa", "VPWR current asleep, A at -1", "pA"),
        Figure("cell_leakage", f"{prefix}_sleep_high_pa", "VPWR current asleep, A at +1", "pA"),
        Figure("cell_leakage", f"{prefix}_fight_ua", "always-on device's current awake at its fighting rail", "uA"),
        Figure("cell_leakage", f"{prefix}_fight_y_v", "Y awake at the fighting rail", "V"),
    ]


FIGURES = {
    "tpti_1": _decoder_figures("tpti", "VIL - VMID", "VPWR - VIH"),
    "tnti_1": _decoder_figures("tnti", "VIL", "VMID - VIH"),
    "tsti_1": [
        Figure("vtc", "tsti_switch_v", "switch point", "V"),
        Figure("vtc", "tsti_vil_v", "VIL", "V"),
        Figure("vtc", "tsti_vih_v", "VIH", "V"),
        Figure("vtc", "tsti_nm_low_v", "low margin (VIL)", "V"),
        Figure("vtc", "tsti_nm_high_v", "high margin (VPWR - VIH)", "V"),
        Figure("vtc", "tsti_nm_low_vdd", "low margin", "VDD"),
        Figure("vtc", "tsti_nm_high_vdd", "high margin", "VDD"),
        Figure("vtc", "tsti_nm_mid_vdd", "mid margin", "VDD"),
        Figure("vtc", "tsti_mid_out_v", "Y with A at VMID", "V"),
        Figure("vtc", "tsti_mid_gain", "gain at VMID", ""),
        Figure("swing", "tsti_high_to_mid_error_vdd", "mid error 10 ns after a step from +1", "VDD"),
        Figure("swing", "tsti_low_to_mid_error_vdd", "mid error 10 ns after a step from -1", "VDD"),
        Figure("swing", "tsti_mid_error_vdd", "mid error, worse step", "VDD"),
        Figure("swing", "tsti_mid_settle_ns", "time to enter VMID +- 0.1 VDD, slower step", "ns"),
        Figure("cell_leakage", "tsti_mid_pa", "VPWR current awake, A at VMID", "pA"),
        Figure("cell_leakage", "tsti_fight_low_ua", "VPWR current awake, A at -1, the gate against the pull-up", "uA"),
        Figure("cell_leakage", "tsti_fight_low_y_v", "Y awake, A at -1", "V"),
        Figure("cell_leakage", "tsti_fight_high_ua", "VMID current awake, A at +1, the gate against the pull-down",
               "uA"),
        Figure("cell_leakage", "tsti_fight_high_y_v", "Y awake, A at +1", "V"),
        Figure("cell_leakage", "tsti_sleep_low_pa", "VPWR current asleep, A at -1", "pA"),
        Figure("cell_leakage", "tsti_sleep_high_pa", "VPWR current asleep, A at +1", "pA"),
        Figure("cell_leakage", "tsti_sleep_high_vmid_pa", "VMID current asleep, A at +1", "pA"),
    ],
    "tdff2_1": [],  # no bench reports it yet
    "tdrv_1": [
        Figure("mid_timing", "tdrv_high_to_mid_entry_ns", "entry into VMID +- 0.1 VDD from +1, 50 fF", "ns"),
        Figure("mid_timing", "tdrv_low_to_mid_entry_ns", "entry into VMID +- 0.1 VDD from -1, 50 fF", "ns"),
        Figure("mid_timing", "tdrv_mid_settle_ns", "settling in VMID +- 0.1 VDD, slower step, 50 fF", "ns"),
        Figure("mid_timing", "hold_path_ns", "hold path, CLK of tdff2_1 to the decoded bits, slowest change", "ns"),
        Figure("swing", "tdrv_mid_error_vdd", "mid error 10 ns after the step, worse step, 50 fF", "VDD"),
        Figure("cell_leakage", "tdrv_low_pa", "VPWR current at -1, (P, N) = (1, 1)", "pA"),
        Figure("cell_leakage", "tdrv_mid_pa", "VPWR current at 0, (1, 0)", "pA"),
        Figure("cell_leakage", "tdrv_high_pa", "VPWR current at +1, (0, 0)", "pA"),
        Figure("cell_leakage", "tdrv_illegal_pa", "VPWR current at the illegal pair (0, 1)", "pA"),
        Figure("cell_leakage", "tdrv_low_vmid_pa", "size of the VMID current at -1", "pA"),
        Figure("cell_leakage", "tdrv_mid_vmid_pa", "size of the VMID current at 0", "pA"),
        Figure("cell_leakage", "tdrv_high_vmid_pa", "size of the VMID current at +1", "pA"),
        Figure("cell_leakage", "tdrv_illegal_vmid_pa", "size of the VMID current at the illegal pair", "pA"),
    ],
}

BENCH_TITLES = {
    "vtc": "Transfer curve (vtc bench, 1 mV steps)",
    "cell_leakage": "Rail leakage (cell_leakage bench, operating points)",
    "swing": "Mid level (swing bench, 5 fF on tsti_1, 50 fF on tdrv_1)",
    "mid_timing": "Mid-level timing (mid_timing bench, 50 fF on Y)",
}
MID_LOADS = {"tdrv_1": 50}  # fF, the maximum load for the mid level, which the mid_timing bench times


class DatasheetError(Exception):
    pass


# CONFIGURATION

@dataclass(frozen=True)
class Limit:
    row: str
    low: float  # None where the row has no min
    high: float
    corners: tuple  # empty for every corner

    def applies(self, corner):
        return not self.corners or corner in self.corners

    def met(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def text(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return " and ".join(parts)


@dataclass(frozen=True)
class Config:
    path: str  # as given, for the run commands
    corners: dict  # name -> (VPWR, Liberty path)
    cells: dict  # name -> {"schematic": path, "lef": path}
    limits: dict  # bench figure (BENCH.NAME) -> [Limit]


def _resolve(path):
    path = Path(path)
    return path if path.is_absolute() else ROOT / path


def read_config(path):
    try:
        data = tomllib.loads(_resolve(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None

    corners = {}
    for corner in data.get("corner", []):
        libs = corner.get("lib", [])
        if len(libs) != 1:
            raise DatasheetError(f"{path}: corner {corner.get('name')} needs exactly one Liberty, has {libs}")
        corners[corner["name"]] = (float(corner["vdd"]), libs[0])
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise DatasheetError(f"{path}: no corner {', '.join(missing)}")

    cells = {}
    for entry in data.get("cell", []):
        lefs = entry.get("lef", [])
        if "schematic" not in entry or len(lefs) != 1:
            raise DatasheetError(f"{path}: cell {entry.get('name')} needs a schematic and one LEF")
        cells[entry["name"]] = {"schematic": entry["schematic"], "lef": lefs[0]}

    limits = {}
    for row in data.get("spec", []):
        if "figure" not in row or "name" not in row:
            raise DatasheetError(f"{path}: a spec row without name or figure")
        limits.setdefault(row["figure"], []).append(
            Limit(row["name"], row.get("min"), row.get("max"), tuple(row.get("corners", ()))))
    return Config(str(path), {name: corners[name] for name in CORNERS}, cells, limits)


# LIBERTY

def read_library(path):
    try:
        library = read_liberty(_resolve(path))
    except LibertyError as error:
        raise DatasheetError(str(error)) from None

    for key, wanted in UNITS.items():
        if library.attributes.get(key) != wanted:
            raise DatasheetError(f"{path}: {key} is {library.attributes.get(key)!r}, not {wanted!r}")
    load_unit = library.complex.get("capacitive_load_unit", [[]])[0]
    if len(load_unit) != 2 or _float(load_unit[0], path) != 1 or load_unit[1].lower() != "pf":
        raise DatasheetError(f"{path}: capacitive_load_unit is {load_unit}, not (1, pf)")
    return library


def _float(text, where):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: not a number: {text!r}") from None


def voltages(library, where):
    found = {}
    for args in library.complex.get("voltage_map", []):
        if len(args) != 2:
            raise DatasheetError(f"{where}: voltage_map {args}")
        found[args[0]] = _float(args[1], f"{where} voltage_map {args[0]}")
    return found


def liberty_cell(library, name, where):
    group = library.child("cell", name)
    if group is None:
        raise DatasheetError(f"{where}: no cell {name}")
    return group


def worst_state(states):
    """(when, value) of the leakiest state; a tie goes to the state listed first."""
    if not states:
        raise DatasheetError("no leakage states")
    best = states[0]
    for state in states[1:]:
        if state[1] > best[1]:
            best = state
    return best


def leakage_states(group, where):
    states = []
    for item in group.children("leakage_power"):
        when = item.attributes.get("when")
        if when is None:
            raise DatasheetError(f"{where}: leakage_power without when")
        states.append((when, _float(item.attributes.get("value"), f"{where} leakage {when}")))
    if not states:
        raise DatasheetError(f"{where}: no leakage_power states")
    total = _float(group.attributes.get("cell_leakage_power"), f"{where} cell_leakage_power")
    worst = worst_state(states)
    if not math.isclose(total, worst[1], rel_tol=1e-6):
        raise DatasheetError(f"{where}: cell_leakage_power {total:g} is not the worst state {worst[0]} ({worst[1]:g})")
    return states, worst


def _grid_index(values, wanted, where):
    for index, value in enumerate(values):
        if math.isclose(value, wanted, rel_tol=1e-6):
            return index
    raise DatasheetError(f"{where}: {wanted:g} is not on the table index {list(values)}")


def timing_group(group, pin_name, related, timing_type, where):
    """The one timing group of a pin towards a related pin, of the given timing_type unless that is None."""
    pin = group.child("pin", pin_name)
    if pin is None:
        raise DatasheetError(f"{where}: no pin {pin_name}")
    timings = [t for t in pin.children("timing") if related in t.attributes.get("related_pin", "").split()]
    if timing_type is None:
        if len(timings) != 1:
            raise DatasheetError(f"{where}: {len(timings)} timing groups from {related} to {pin_name}")
        return timings[0]
    timings = [t for t in timings if t.attributes.get("timing_type") == timing_type]
    if len(timings) != 1:
        raise DatasheetError(f"{where}: pin {pin_name} has {len(timings) or 'no'} {timing_type} timing "
                             f"group{'s' if timings else ''} related to {related}, expected one")
    return timings[0]


def _one_table(timing, kind, label):
    tables = timing.children(kind)
    if len(tables) != 1:
        raise DatasheetError(f"{label}: expected one table, found {len(tables)}")
    return tables[0]


def arc_figures(library, group, related, output, where, timing_type=None):
    """cell_rise, cell_fall, rise_transition and fall_transition at SLEW_NS and LOAD_PF."""
    timing = timing_group(group, output, related, timing_type, where)
    found = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        label = f"{where} {related} -> {output} {kind}"
        try:
            table = read_table(library, _one_table(timing, kind, label), label)
        except LibertyError as error:
            raise DatasheetError(str(error)) from None
        found[kind] = table.values[_grid_index(table.slews, SLEW_NS, label)][_grid_index(table.loads, LOAD_PF, label)]
    return found


# FLIP-FLOPS

CONSTRAINTS = ("rise_constraint", "fall_constraint")


def constraint_figures(library, group, data, clock, timing_type, where):
    """rise_constraint and fall_constraint of a setup or hold check at SLEW_NS on both the clock and the data."""
    timing = timing_group(group, data, clock, timing_type, where)
    found = {}
    for kind in CONSTRAINTS:
        label = f"{where} {timing_type} of {data} on {clock} {kind}"
        try:
            clock_slews, data_slews, rows = read_grid(library, _one_table(timing, kind, label), label,
                                                      (CLOCK_SLEW, DATA_SLEW))
        except LibertyError as error:
            raise DatasheetError(str(error)) from None
        found[kind] = rows[_grid_index(clock_slews, SLEW_NS, label)][_grid_index(data_slews, SLEW_NS, label)]
    return found


def _numbers(text, where):
    numbers = [_float(item, where) for item in text.split(",")]
    if not all(math.isfinite(number) for number in numbers):
        raise DatasheetError(f"{where}: not a list of finite numbers: {text!r}")
    return numbers


def read_vector(library, table, where):
    """(clock slews, values) of a table over the clock slew alone."""
    template = library.child("lu_table_template", table.name)
    if template is None:
        raise DatasheetError(f"{where}: no lu_table_template {table.name!r}")
    variables = [template.attributes.get(key) for key in ("variable_1", "variable_2")]
    if variables != [CLOCK_SLEW, None]:
        raise DatasheetError(f"{where}: template {table.name!r} is not a table over the clock slew: {variables}")
    found = table.complex.get("index_1") or template.complex.get("index_1")
    if not found or len(found[0]) != 1:
        raise DatasheetError(f"{where}: no index_1")
    slews = _numbers(found[0][0], f"{where} index_1")
    rows = table.complex.get("values")
    if not rows or len(rows[0]) != 1:
        raise DatasheetError(f"{where}: expected one row of values")
    values = _numbers(rows[0][0], f"{where} values")
    if len(values) != len(slews):
        raise DatasheetError(f"{where}: {len(values)} values for {len(slews)} clock slews")
    return slews, values


def pulse_figures(library, group, clock, where):
    """Least high (rise_constraint) and low (fall_constraint) pulse on the clock at SLEW_NS."""
    timing = timing_group(group, clock, clock, "min_pulse_width", where)
    found = {}
    for kind in CONSTRAINTS:
        label = f"{where} min_pulse_width of {clock} {kind}"
        slews, values = read_vector(library, _one_table(timing, kind, label), label)
        found[kind] = values[_grid_index(slews, SLEW_NS, label)]
    return found


def check_flops(library, group, cell, where):
    clock = group.child("pin", cell.clock)
    if clock is None or clock.attributes.get("clock") != "true":
        raise DatasheetError(f"{where}: pin {cell.clock} is not marked as a clock")
    try:
        liberty_flops(library, cell)
    except LibertyError as error:
        raise DatasheetError(f"{where}: {error}") from None


@dataclass(frozen=True)
class CornerView:
    vpwr: float
    supplies: dict  # pg pin -> (pg_type, V)
    area: float
    capacitance: dict  # pin -> pF
    max_capacitance: dict  # output pin -> pF
    functions: dict  # output pin -> Liberty function
    arcs: dict  # (related, output) -> figures
    states: list  # (when, nW)
    worst: tuple
    checks: dict = None  # (setup or hold, data pin) -> {rise_constraint, fall_constraint}, flip-flops only
    pulse: dict = None  # {rise_constraint: high, fall_constraint: low}, flip-flops only


def corner_view(library, cell, vpwr, where):
    group = liberty_cell(library, cell.name, where)
    where = f"{where} cell {cell.name}"
    voltage = voltages(library, where)

    supplies = {}
    for pg in group.children("pg_pin"):
        name = pg.attributes.get("voltage_name", pg.name)
        if name not in voltage:
            raise DatasheetError(f"{where}: no voltage_map for {name}")
        supplies[pg.name] = (pg.attributes.get("pg_type", ""), voltage[name])
    missing = [name for name in cell.supplies if name not in supplies]
    if missing:
        raise DatasheetError(f"{where}: no pg_pin {', '.join(missing)}")
    if not math.isclose(supplies["VPWR"][1], vpwr, rel_tol=1e-6):
        raise DatasheetError(f"{where}: VPWR is {supplies['VPWR'][1]:g} V, the configuration says {vpwr:g} V")
    if cell.mid_supply and not math.isclose(supplies[MID_SUPPLY][1], vpwr / 2, rel_tol=1e-6):
        raise DatasheetError(f"{where}: {MID_SUPPLY} is {supplies[MID_SUPPLY][1]:g} V, not VPWR/2")

    capacitance, max_capacitance, functions = {}, {}, {}
    for pin in cell.pins:
        found = group.child("pin", pin.name)
        if found is None:
            raise DatasheetError(f"{where}: no pin {pin.name}")
        if found.attributes.get("direction") != pin.direction:
            raise DatasheetError(f"{where}: pin {pin.name} is {found.attributes.get('direction')}, "
                                 f"the catalog says {pin.direction}")
        if pin.direction == "input":
            capacitance[pin.name] = _float(found.attributes.get("capacitance"), f"{where} pin {pin.name} capacitance")
        else:
            max_capacitance[pin.name] = _float(found.attributes.get("max_capacitance"),
                                               f"{where} pin {pin.name} max_capacitance")
            functions[pin.name] = found.attributes.get("function", "")

    states, worst = leakage_states(group, where)
    area = _float(group.attributes.get("area"), f"{where} area")

    arcs = {}
    if cell.sequential:
        check_flops(library, group, cell, where)
        checks = {}
        for flop in cell.flops:
            arcs[(cell.clock, flop.output)] = arc_figures(library, group, cell.clock, flop.output, where,
                                                          "rising_edge")
            for kind in ("setup", "hold"):
                checks[(kind, flop.data)] = constraint_figures(library, group, flop.data, cell.clock,
                                                               f"{kind}_rising", where)
        pulse = pulse_figures(library, group, cell.clock, where)
        return CornerView(vpwr, supplies, area, capacitance, max_capacitance, functions, arcs, states, worst,
                          checks, pulse)

    for output, inputs in related_inputs(cell).items():
        for related in inputs:
            arcs[(related, output)] = arc_figures(library, group, related, output, where)
    return CornerView(vpwr, supplies, area, capacitance, max_capacitance, functions, arcs, states, worst)


# CDL AND LEF

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    fingers: int
    width: float  # um per finger
    length: float
    role: str


def read_devices(path, name):
    """MOSFETs of one subcircuit, each with the comment line above it as its role."""
    try:
        lines = _resolve(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None

    devices, inside, role = [], False, ""
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT":
            inside = len(words) > 1 and words[1] == name
            continue
        if not inside:
            continue
        if words[0].upper() == ".ENDS":
            break
        if words[0].startswith("*."):
            continue
        if words[0].startswith("*"):
            role = line.lstrip("* ").strip()
            continue
        if not words[0].upper().startswith("M") or len(words) < 6:
            raise DatasheetError(f"{path}:{number}: not a MOSFET line: {line!r}")
        options = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            options[key.lower()] = value
        try:
            device = Device(words[0][1:], *words[1:6], int(options.get("m", "1")),
                            float(options["w"]), float(options["l"]), role)
        except (KeyError, ValueError):
            raise DatasheetError(f"{path}:{number}: no m, w or l in {line!r}") from None
        if device.model not in FLAVOURS:
            raise DatasheetError(f"{path}:{number}: unknown model {device.model}")
        devices.append(device)

    if not devices:
        raise DatasheetError(f"{path}: no devices of {name}")
    return devices


def device_reasons(cell_name, devices):
    """Reason of every device whose model is not one that sky130_fd_sc_hd draws."""
    found = {}
    for device in devices:
        key = (cell_name, device.name)
        if device.model in USUAL_MODELS:
            if key in REASONS:
                raise DatasheetError(f"{cell_name} {device.name}: {device.model} is usual, but a reason is written")
        elif key not in REASONS:
            raise DatasheetError(f"{cell_name} {device.name}: no written reason for {device.model}")
        else:
            found[device.name] = REASONS[key]
    names = {device.name for device in devices}
    stale = [device for cell, device in REASONS if cell == cell_name and device not in names]
    if stale:
        raise DatasheetError(f"{cell_name}: reasons for devices that are not drawn: {', '.join(stale)}")
    return found


def read_lef_size(path, name):
    try:
        text = _resolve(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not macro:
        raise DatasheetError(f"{path}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise DatasheetError(f"{path}: MACRO {name} has no SIZE")
    return _float(size.group(1), f"{path} SIZE"), _float(size.group(2), f"{path} SIZE")


# BENCH RUNS

def run_command(config, bench, corner):
    return ["signoff", "sim", config, bench, "--corner", corner]


def parse_printed(text, bench, corner, where):
    """Figures of the 'BENCH CORNER: name=value, ...' line that signoff sim prints."""
    start = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(start)]
    if len(lines) != 1:
        raise DatasheetError(f"{where}: expected one line starting {start!r}, found {len(lines)}")
    body = lines[0][len(start):]
    more = re.search(r" and (\d+) more$", body)
    if more:
        body = body[:more.start()]

    figures = {}
    for item in body.split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise DatasheetError(f"{where}: cannot read {item!r}")
        if name in figures:
            raise DatasheetError(f"{where}: {name} printed twice")
        figures[name] = _float(value, f"{where} {name}")
    return figures, int(more.group(1)) if more else 0


def read_values(path):
    """Rows of spec/values.csv: (row, where) -> value."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    rows = list(csv.reader(text.splitlines()))
    header = ["row", "where", "value", "unit", "netlist"]
    if not rows or rows[0] != header:
        raise DatasheetError(f"{path}: the header is not {','.join(header)}")
    values = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        values[(row[0], row[1])] = _float(row[2], f"{path}:{number}")
    return values


@dataclass(frozen=True)
class Run:
    command: str
    figures: dict


def kept_folder(runs, bench, corner):
    return Path(runs) / bench / corner


def run_bench(config, bench, corner, runs):
    """Run one bench at one corner and keep what it printed and its values.csv."""
    command = run_command(config.path, bench, corner)
    words = " ".join(command)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    printed = result.stdout + result.stderr
    lines = printed.strip().splitlines()

    # signoff sim exits with 1 when a spec row is missed, which tsti_margin_mid always is.
    known = all(line.startswith((f"{bench} {corner}: ", "row ", "Not a sign-off")) for line in lines)
    missed = any(line.startswith("row ") and ", missed: " in line for line in lines)
    if result.returncode and not (result.returncode == 1 and known and missed):
        raise DatasheetError(f"{words} exited with {result.returncode}: {' / '.join(lines[-3:])}")

    # Every signoff sim empties its folder, so the values are copied out before the next run.
    name = tomllib.loads(_resolve(config.path).read_text()).get("name", Path(config.path).stem)
    values = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / "values.csv"
    if not values.is_file():
        raise DatasheetError(f"{words} left no {values}")
    folder = kept_folder(runs, bench, corner)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(values, folder / "values.csv")
    (folder / "printed.txt").write_text(printed)
    (folder / "command.txt").write_text(words + "\n")


def load_run(config, bench, corner, runs):
    """Figures of one kept run, each spec row checked against values.csv of the same run."""
    folder = kept_folder(runs, bench, corner)
    try:
        command = (folder / "command.txt").read_text().strip()
        printed = (folder / "printed.txt").read_text()
    except OSError as error:
        raise DatasheetError(f"{folder}: no kept run ({error.strerror}); run with --run") from None
    if command != " ".join(run_command(config.path, bench, corner)):
        raise DatasheetError(f"{folder}: kept from {command!r}, not from {config.path}")

    figures, more = parse_printed(printed, bench, corner, folder / "printed.txt")
    values = read_values(folder / "values.csv")
    for key, limits in config.limits.items():
        if not key.startswith(f"{bench}."):
            continue
        name = key.split(".", 1)[1]
        for limit in limits:
            if (limit.row, corner) not in values:
                if limit.applies(corner):
                    raise DatasheetError(f"{folder / 'values.csv'}: no row {limit.row} at {corner}")
                continue
            judged = values[(limit.row, corner)]
            # signoff prints five significant digits and keeps more in values.csv.
            if name in figures and not math.isclose(figures[name], judged, rel_tol=1e-4, abs_tol=1e-12):
                raise DatasheetError(f"{folder}: {name} printed as {figures[name]:g} but {limit.row} "
                                     f"holds {judged:g} in values.csv")
    return Run(command, figures), more


def bench_figures(config, cell_name, runs):
    """{bench: {corner: Run}} of every bench a cell's datasheet reads."""
    if cell_name not in FIGURES:
        raise DatasheetError(f"{cell_name}: no bench figures are listed for this cell")
    found = {}
    for bench in dict.fromkeys(figure.bench for figure in FIGURES[cell_name]):
        found[bench] = {}
        for corner in CORNERS:
            run, more = load_run(config, bench, corner, runs)
            for figure in FIGURES[cell_name]:
                if figure.bench == bench and figure.name not in run.figures:
                    hidden = f" ({more} figures were not printed)" if more else ""
                    raise DatasheetError(f"{run.command}: no figure {figure.name}{hidden}")
            found[bench][corner] = run
    return found


# PENDING LIST

def read_pending(path):
    try:
        text = _resolve(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows.append((key, reason.strip()))
    return rows


def pending_for(rows, cell_name, spec_rows):
    """Rows that name the cell, or whose key is one of the cell's own spec rows."""
    word = re.compile(rf"(?<![A-Za-z0-9_]){re.escape(cell_name)}(?![A-Za-z0-9_])")
    found = []
    for key, reason in rows:
        parts = key.split(":")
        own_row = len(parts) >= 3 and parts[1] == "spec" and parts[2] in spec_rows
        if own_row or word.search(key) or word.search(reason):
            found.append((key, reason))
    return found


# FUNCTION

TRIT_LEVELS = ((-1, "VGND", "0"), (0, "VMID", "x"), (1, "VPWR", "1"))


def _evaluate(text, names, bits):
    verilog, _ = verilog_expression(text, names)
    python = verilog.replace("1'b0", "0").replace("1'b1", "1")
    return eval(python, {"__builtins__": {}}, dict(bits)) & 1  # noqa: S307, text comes from the catalog


def trit_rows(cell):
    """(input levels, output levels) for every combination of input levels.

    Outside the cell's allowed input states an output may carry the illegal pair (0, 1), which the model drives
    as x and the datasheet shows as the mid level.
    """
    names = bit_names(cell)
    expressions = output_expressions(cell)
    allowed = legal_check(cell)
    choices = []
    for pin in cell.inputs:
        if pin.kind == "trit":
            choices.append([(pin, level) for level in TRIT_LEVELS])
        else:
            choices.append([(pin, (0, "VGND", "0")), (pin, (1, "VPWR", "1"))])

    # A cell with trit inputs shows only the allowed levels of its paired sleep pins, and a bit-pair cell every pair.
    rows = []
    for combination in itertools.product(*choices):
        sleep = {pin.name: level[0] for pin, level in combination if pin.kind != "trit"}
        trits = {pin.name: 0 for pin, level in combination if pin.kind == "trit"}
        if trits and not allowed(sleep | trits):
            continue
        bits = {}
        for pin, level in combination:
            if pin.kind == "trit":
                bits[f"{pin.name}_P"] = int(level[0] != 1)
                bits[f"{pin.name}_N"] = int(level[0] == -1)
            else:
                bits[pin.name] = level[0]
        outputs = []
        for pin in cell.outputs:
            parts = expressions[pin.name]
            if "" in parts:
                value = _evaluate(parts[""], names, bits)
                outputs.append((pin, (1, "VPWR", "1") if value else (0, "VGND", "0")))
            else:
                pair = (_evaluate(parts["P"], names, bits), _evaluate(parts["N"], names, bits))
                trit = {(0, 0): 1, (1, 0): 0, (1, 1): -1}.get(pair)
                if trit is None and not allowed({pin.name: bits[pin.name] for pin in cell.inputs if pin.kind != "trit"}):
                    trit = 0
                if trit is None:
                    raise DatasheetError(f"{cell.name}: illegal bit pair {pair} on {pin.name}")
                outputs.append((pin, next(level for level in TRIT_LEVELS if level[0] == trit)))
        rows.append((combination, outputs))
    return rows


def _same_function(liberty, catalog):
    def plain(text):
        text = text.replace(" ", "")
        while text.startswith("(") and text.endswith(")"):
            text = text[1:-1]
        return text
    return plain(liberty) == plain(catalog)


# MARKDOWN

def number(value, digits=4):
    return f"{value:.{digits}g}"


def _level(pin, level):
    value, supply, _ = level
    if pin.kind == "trit":
        return f"{value:+d} ({supply})" if value else f"0 ({supply})"
    return f"{value} ({supply})"


def _state_text(cell, when):
    """Liberty when of a one-input cell as trit levels of its input."""
    inputs = [pin.name for pin in cell.inputs]
    if len(inputs) == 1 and when in (inputs[0], f"!{inputs[0]}"):
        pin = cell.inputs[0]
        high = when == pin.name
        if pin.kind == "trit":
            return f"{pin.name} at {'+1' if high else '-1'}"
        return f"{pin.name} at {int(high)}"
    return when


def _flop_state_text(cell, when):
    """Liberty when of a flip-flop cell with CLK low as its stored bits and data."""
    levels = {}
    for literal in when.split("&"):
        literal = literal.strip()
        levels[literal.lstrip("!")] = int(not literal.startswith("!"))
    outputs = [flop.output for flop in cell.flops]
    data = [flop.data for flop in cell.flops]
    if set(levels) != {cell.clock, *outputs, *data} or levels[cell.clock]:
        return when
    return (f"{' '.join(outputs)} at {' '.join(str(levels[name]) for name in outputs)}, "
            f"{' '.join(data)} at {' '.join(str(levels[name]) for name in data)}")


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(field) for field in row) + " |" for row in rows]
    return lines


@dataclass(frozen=True)
class Sources:
    config: Config
    views: dict  # corner -> CornerView
    devices: list
    reasons: dict
    size: tuple  # um
    runs: dict  # bench -> corner -> Run
    pending: list


def gather(cell, config, libraries, runs, pending_rows):
    if cell.name not in config.cells:
        raise DatasheetError(f"{config.path}: no [[cell]] {cell.name}")
    views = {}
    for corner, (vpwr, lib) in config.corners.items():
        views[corner] = corner_view(libraries[corner], cell, vpwr, lib)
        for output, function in views[corner].functions.items():
            if not _same_function(function, cell.function[output]):
                raise DatasheetError(f"{lib}: {cell.name} {output} is {function!r}, "
                                     f"the catalog says {cell.function[output]!r}")

    paths = config.cells[cell.name]
    devices = read_devices(paths["schematic"], cell.name)
    size = read_lef_size(paths["lef"], cell.name)
    area = views[CORNERS[0]].area
    if not math.isclose(size[0] * size[1], area, rel_tol=1e-3):
        raise DatasheetError(f"{cell.name}: LEF size {size[0]} x {size[1]} um is not the Liberty area {area}")

    spec_rows = {limit.row for figure in FIGURES.get(cell.name, [])
                 for limit in config.limits.get(f"{figure.bench}.{figure.name}", [])}
    return Sources(config, views, devices, device_reasons(cell.name, devices), size,
                   bench_figures(config, cell.name, runs), pending_for(pending_rows, cell.name, spec_rows))


def _figure_cell(figure, corner, run, limits):
    value = run.figures[figure.name]
    text = number(value, 5)
    judged = [limit for limit in limits if limit.applies(corner)]
    if any(not limit.met(value) for limit in judged):
        text += " (missed)"
    return text


def _limit_text(limits):
    if not limits:
        return ""
    texts = []
    for limit in limits:
        where = f" ({', '.join(limit.corners)})" if limit.corners else ""
        texts.append(limit.text() + where)
    return ", ".join(texts)


def sources_line(cell, config, runs):
    files = [lib for _, lib in config.corners.values()]
    files += [config.cells[cell.name]["schematic"], config.cells[cell.name]["lef"], "tritbank/catalog.py", PENDING]
    commands = [run.command for bench in runs.values() for run in bench.values()]
    if not commands:
        return f"<!-- Generated by tritbank/datasheet.py from {', '.join(files)}; do not edit -->"
    return (f"<!-- Generated by tritbank/datasheet.py from {', '.join(files)} and the runs "
            f"{', '.join(commands)}; do not edit -->")


def datasheet(cell, sources):
    views, config = sources.views, sources.config
    tt, ss = CORNERS
    verb = "contains" if cell.sequential else "is a"
    lines = [sources_line(cell, config, sources.runs),
             f"# {cell.name}", "",
             f"{cell.name} {verb} {cell.description}. It is drawn on the unithd row of sky130A and abuts "
             "sky130_fd_sc_hd.", ""]

    # FUNCTION
    lines += ["## Function", ""]
    if cell.sequential:
        lines += _flop_function(cell, views[tt])
    else:
        lines += _trit_function(cell, views[tt])

    # PINS AND SUPPLIES
    lines += ["## Pins", ""]
    roles = _flop_roles(cell) if cell.sequential else {}
    rows = []
    for pin in cell.pins:
        role = [roles[pin.name]] if roles else []
        if pin.direction == "input":
            load = [number(views[corner].capacitance[pin.name] * 1000) for corner in CORNERS]
            rows.append([pin.name, pin.direction, pin.kind, *role, *load, ""])
        else:
            rows.append([pin.name, pin.direction, pin.kind, *role, "", "",
                         number(views[tt].max_capacitance[pin.name] * 1000)])
    header = ["pin", "direction", "kind", *(["role"] if roles else []),
              f"capacitance {tt} (fF)", f"capacitance {ss} (fF)", "max load (fF)"]
    lines += _table(header, rows) + [""]
    if cell.name in MID_LOADS:
        lines += [f"The maximum load on Y for its mid level is {MID_LOADS[cell.name]} fF in all, below the "
                  "max_capacitance of the rail edges. The mid_timing figures below are taken at that load.", ""]

    lines += ["## Supplies", ""]
    rows = [[name, views[tt].supplies[name][0], number(views[tt].supplies[name][1]),
             number(views[ss].supplies[name][1])] for name in cell.supplies]
    lines += _table(["supply", "Liberty pg_type", f"{tt} (V)", f"{ss} (V)"], rows) + [""]
    if cell.mid_supply:
        lines += [f"{MID_SUPPLY} is an external supply held at VPWR/2 at every corner. It enters on a met2 strap "
                  "across the cell.", ""]

    # AREA AND DEVICES
    width, height = sources.size
    lines += ["## Area", "",
              *_table(["width (um)", "height (um)", "sites", "area (um2)"],
                      [[f"{width:.3f}", f"{height:.3f}", number(width / SITE_UM),
                        number(views[tt].area)]]), ""]

    lines += ["## Devices", "",
              "The kit's standard cells use nfet_01v8 and pfet_01v8_hvt. Any other flavour is listed with its "
              "reason below the table.", ""]
    rows = [[device.name, device.model, FLAVOURS[device.model], str(device.fingers),
             f"{device.width:g}", f"{device.length:g}", f"{device.drain} {device.gate} {device.source}",
             device.role] for device in sources.devices]
    lines += _table(["device", "model", "flavour", "fingers", "W (um)", "L (um)", "D G S", "role"], rows) + [""]
    for name, reason in sources.reasons.items():
        lines += [f"- {name} ({next(d.model for d in sources.devices if d.name == name)}): {reason}"]
    if sources.reasons:
        lines.append("")

    # TIMING AND LEAKAGE
    if cell.sequential:
        lines += _flop_timing(cell, views, config)
    else:
        lines += _arc_timing(cell, views)
    lines += _leakage(cell, views)
    if cell.sequential:
        lines += _flop_notes(cell)

    # BENCH FIGURES
    lines += ["## Bench figures", ""]
    if not sources.runs:
        lines += [f"No bench of `{config.path}` reports a figure of {cell.name} yet, so every figure of this "
                  "datasheet comes from the Liberty.", ""]
    else:
        lines += ["The benches run on the extracted netlist. Each figure is printed by the run named above its "
                  "table, and a limit is the spec row of the sign-off configuration that judges it.", ""]
    for bench, by_corner in sources.runs.items():
        lines += [f"### {BENCH_TITLES.get(bench, bench)}", ""]
        lines += [f"- `{by_corner[corner].command}`" for corner in CORNERS] + [""]
        rows = []
        for figure in FIGURES[cell.name]:
            if figure.bench != bench:
                continue
            limits = config.limits.get(f"{bench}.{figure.name}", [])
            rows.append([figure.label, figure.name, figure.unit,
                         *[_figure_cell(figure, corner, by_corner[corner], limits) for corner in CORNERS],
                         _limit_text(limits)])
        lines += _table(["figure", "name", "unit", tt, ss, "limit"], rows) + [""]

    # KNOWN MISSES
    lines += ["## Known misses", ""]
    if sources.pending:
        lines += [f"These rows of `{PENDING}` name {cell.name} or one of its spec rows.", ""]
        lines += _table(["key", "reason"], [[f"`{key}`", reason.replace("|", "/")]
                                            for key, reason in sources.pending]) + [""]
    else:
        lines += [f"No row of `{PENDING}` names {cell.name}.", ""]
    return "\n".join(lines)


def _trit_function(cell, view):
    lines = [f"At the rails the Liberty function of {output} is `{function}`."
             for output, function in view.functions.items()]
    lines += ["The table gives the function at the three trit levels. Verilog has no third level, so the "
              "models carry the mid level as x. An x or z on a trit input therefore reads as mid, and a mid "
              "output is driven as x.", ""]
    header = [f"{pin.name}" for pin in cell.inputs] + [f"{pin.name} in Verilog" for pin in cell.inputs]
    header += [f"{pin.name}" for pin in cell.outputs] + [f"{pin.name} in Verilog" for pin in cell.outputs]
    rows = []
    for combination, outputs in trit_rows(cell):
        rows.append([_level(pin, level) for pin, level in combination]
                    + [level[2] for _, level in combination]
                    + [_level(pin, level) for pin, level in outputs]
                    + [level[2] for _, level in outputs])
    return lines + _table(header, rows) + [""]


def _flop_function(cell, view):
    lines = [f"Each output shows the state of its own flip-flop, which takes its data pin on the rising edge of "
             f"{cell.clock}. The Liberty describes each bit as an ff group:", ""]
    rows = [[flop.state, cell.clock, flop.data, flop.output, f"`{view.functions[flop.output]}`"]
            for flop in cell.flops]
    lines += _table(["state", "clocked_on", "next_state", "output", "function"], rows) + [""]
    lines += ["Every pin is binary, so the table of trit levels of the decoders has no counterpart here. A trit "
              f"enters on {' and '.join(flop.data for flop in cell.flops)} and leaves on "
              f"{' and '.join(flop.output for flop in cell.flops)} as its bit pair.", ""]
    return lines


def _flop_roles(cell):
    roles = {cell.clock: "clock, rising edge"}
    for flop in cell.flops:
        roles[flop.data] = f"data of {flop.state}"
        roles[flop.output] = f"shows {flop.state}"
    return roles


def _arc_timing(cell, views):
    tt, ss = CORNERS
    lines = ["## Timing", "",
             f"Delay and transition are read from the Liberty tables at an input slew of {SLEW_NS:g} ns and a "
             f"load of {LOAD_PF:g} pF, with 50 % delay and 20 to 80 % slew thresholds. Trit pins are "
             "characterised rail to rail only.", ""]
    rows = []
    for (related, output) in views[tt].arcs:
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            rows.append([f"{related} to {output}", kind,
                         *[number(views[corner].arcs[(related, output)][kind]) for corner in CORNERS]])
    return lines + _table(["arc", "table", f"{tt} (ns)", f"{ss} (ns)"], rows) + [""]


def _flop_timing(cell, views, config):
    tt, ss = CORNERS
    libs = " and ".join(f"`{lib}`" for _, lib in config.corners.values())
    lines = ["## Timing", "",
             f"Every figure of this section is read from the Liberty of its corner ({libs}). Clock-to-Q delay "
             f"and output transition are taken at a {cell.clock} slew of {SLEW_NS:g} ns and a load of "
             f"{LOAD_PF:g} pF, with 50 % delay and 20 to 80 % slew thresholds.", ""]
    rows = []
    for flop in cell.flops:
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            rows.append([f"{cell.clock} rising to {flop.output}", kind,
                         *[number(views[corner].arcs[(cell.clock, flop.output)][kind]) for corner in CORNERS]])
    lines += _table(["arc", "table", f"{tt} (ns)", f"{ss} (ns)"], rows) + [""]

    lines += ["### Setup and hold", "",
              f"Setup and hold are the middle entries of the 3 by 3 constraint tables, at a {cell.clock} slew "
              f"and a data slew of {SLEW_NS:g} ns. rise_constraint applies to a rising data pin and "
              "fall_constraint to a falling one. A negative setup lets the data change after the clock edge, and "
              "a negative hold lets it change before the edge.", ""]
    rows = []
    for flop in cell.flops:
        for check in ("setup", "hold"):
            for kind in CONSTRAINTS:
                rows.append([flop.data, f"{check}_rising", kind,
                             *[number(views[corner].checks[(check, flop.data)][kind]) for corner in CORNERS]])
    lines += _table(["pin", "timing_type", "table", f"{tt} (ns)", f"{ss} (ns)"], rows) + [""]

    lines += ["### Minimum pulse width", "",
              f"The least pulse of {cell.clock} that still stores the data is taken at a {cell.clock} slew of "
              f"{SLEW_NS:g} ns.", ""]
    rows = [[f"{cell.clock} {level}", kind, *[number(views[corner].pulse[kind]) for corner in CORNERS]]
            for level, kind in zip(("high", "low"), CONSTRAINTS)]
    lines += _table(["pulse", "table", f"{tt} (ns)", f"{ss} (ns)"], rows) + [""]
    return lines


def _leakage(cell, views):
    tt, ss = CORNERS
    if cell.sequential:
        data = " and ".join(flop.data for flop in cell.flops)
        lines = ["## Leakage", "",
                 f"Leakage is the Liberty value per state, in nW, taken with {cell.clock} low for each stored pair "
                 f"and each level of {data}. cell_leakage_power is the worst state."]
        state_text = _flop_state_text
    else:
        lines = ["## Leakage", "",
                 "Leakage is the Liberty value per input state, in nW, and cell_leakage_power is the worst state. "
                 "Liberty has no state for a mid input."]
        state_text = _state_text
    if cell.mid_supply:
        lines.append(f"The value is the net power of VPWR and {MID_SUPPLY}, which includes the static current "
                     "of any always-on path to the mid supply.")
    lines.append("")
    rows = []
    for when, _ in views[tt].states:
        values = [dict(views[corner].states).get(when) for corner in CORNERS]
        if None in values:
            raise DatasheetError(f"{cell.name}: leakage state {when} is missing at a corner")
        rows.append([state_text(cell, when), f"`{when}`", *[number(value) for value in values]])
    rows.append(["worst state", "", *[f"{number(views[c].worst[1])} (`{views[c].worst[0]}`)" for c in CORNERS]])
    return lines + _table(["state", "when", f"{tt} (nW)", f"{ss} (nW)"], rows) + [""]


def _flop_notes(cell):
    data = " and ".join(flop.data for flop in cell.flops)
    outputs = " and ".join(flop.output for flop in cell.flops)
    return ["## Notes for use", "",
            f"- {data} drive the diffusion of a pass gate, because the cell has no input inverter. Each must "
            "come from a gate output.",
            f"- There is no reset. A {cell.family} powers up holding any pair, including the illegal pair "
            "(P, N) = (0, 1), which turns on both rail devices of a plain tdrv (design review, finding 6). "
            f"{outputs} are undefined until the first rising edge of {cell.clock}, and the Verilog model shows "
            "them as x until then.",
            "- Every pin is binary and is characterised rail to rail. A trit must reach the cell as its bit pair.",
            ""]


# COMMAND LINE

def datasheet_cells(names, libraries):
    """Catalog cells that the Liberty of every corner holds, or the named ones, which must be there."""
    if names:
        cells = [catalog_cell(name) for name in names]
    else:
        cells = [cell for cell in CELLS.values()
                 if any(library.child("cell", cell.name) for library in libraries.values())]
    for cell in cells:
        for corner, library in libraries.items():
            if library.child("cell", cell.name) is None:
                raise DatasheetError(f"{cell.name}: not in the {corner} Liberty")
    if not cells:
        raise DatasheetError("no catalog cell is in the Liberty")
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tritbank.datasheet",
                                     description="Write doc/datasheets/CELL.md for each characterised cell.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--runs", default=RUNS, help="kept bench runs, one folder per bench and corner")
    parser.add_argument("--run", action="store_true", help="run the benches with signoff sim first")
    parser.add_argument("--out-dir", default=OUT_DIR)
    parser.add_argument("--cells", nargs="+", default=[])
    args = parser.parse_args(argv)

    try:
        config = read_config(args.config)
        libraries = {corner: read_library(lib) for corner, (_, lib) in config.corners.items()}
        cells = datasheet_cells(args.cells, libraries)
        runs = _resolve(args.runs)
        if args.run:
            benches = dict.fromkeys(f.bench for cell in cells for f in FIGURES.get(cell.name, []))
            for bench in benches:
                for corner in CORNERS:
                    run_bench(config, bench, corner, runs)
        pending = read_pending(args.pending)
        texts = [(cell, datasheet(cell, gather(cell, config, libraries, runs, pending))) for cell in cells]
    except (DatasheetError, KeyError, ValueError) as error:
        message = error.args[0] if isinstance(error, KeyError) else error
        print(f"datasheet: {message}", file=sys.stderr)
        return 1

    left_out = [name for name in CELLS if name not in {cell.name for cell in cells}]
    if left_out and not args.cells:
        print(f"datasheet: not in the Liberty, no datasheet: {', '.join(left_out)}", file=sys.stderr)

    # Nothing is written until every datasheet is complete, to avoid a half-updated set.
    out = _resolve(args.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in texts:
        target = out / f"{cell.name}.md"
        target.write_text(text)
        print(target.relative_to(ROOT) if target.is_relative_to(ROOT) else target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
