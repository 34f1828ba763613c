"""Writing the Liberty of a corner."""

from dataclasses import dataclass, field

from ..catalog import LIBRARY
from .corners import DELAY_THRESHOLD, SLEW_LOWER, SLEW_UPPER
from .errors import CharacterizeError
from .runs import supply_volts

NS, PF, PJ, NW = 1e9, 1e12, 1e12, 1e9
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
PG_TYPES = {"VGND": "primary_ground", "VMID": "primary_power", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
BIAS = {"VGND": "VNB", "VPWR": "VPB"}
WELLS = ("VNB", "VPB")


@dataclass
class CellModel:
    cell: object
    area: float  # um^2
    slews: list  # s
    loads: list  # F
    timing: dict = field(default_factory=dict)  # (output, input) -> {"sense": ..., table name: rows}
    capacitance: dict = field(default_factory=dict)  # input -> {"rise": F, "fall": F}
    leakage: list = field(default_factory=list)  # [(when, W)]
    cell_leakage: float = None  # W
    constraint_slews: list = field(default_factory=list)  # s, clock and data
    constraints: dict = field(default_factory=dict)  # (data pin, setup or hold) -> {"rise": rows, "fall": rows}
    pulse: dict = field(default_factory=dict)  # {"rise": high widths, "fall": low widths} by clock slew
    max_capacitance: dict = field(default_factory=dict)  # output -> F, from the drive corner


def max_load(loads, tables, limit):
    """Largest load at which every row of every transition table stays within limit, found by linear
    interpolation between the loads of the index. A table already past the limit at the lightest load fails."""
    if not tables:
        raise CharacterizeError("no transition table to take a load limit from")
    best = loads[-1]
    for rows in tables:
        for row in rows:
            if len(row) != len(loads):
                raise CharacterizeError(f"a transition row of {len(row)} entries for {len(loads)} loads")
            if row[0] > limit:
                raise CharacterizeError(f"the transition is {row[0] * NS:.4g} ns at the lightest load "
                                        f"({loads[0] * PF:g} pF), over the {limit * NS:g} ns limit")
            for k in range(1, len(loads)):
                if row[k] > limit:
                    share = (limit - row[k - 1]) / (row[k] - row[k - 1])
                    best = min(best, loads[k - 1] + share * (loads[k] - loads[k - 1]))
                    break
    return best


def drive_limits(model):
    """{output: max_capacitance} from the model's own transition tables and its max_transition."""
    limits = {}
    for pin in model.cell.outputs:
        tables = [arc[name] for (output, _), arc in model.timing.items() if output == pin.name
                  for name in ("rise_transition", "fall_transition")]
        limits[pin.name] = max_load(model.loads, tables, model.slews[-1])
    return limits


def read_drive(path, cells):
    """{cell: {output: max_capacitance in F}} from the transition tables of another corner's Liberty."""
    from ..verilog import LibertyError, read_liberty, read_table

    try:
        library = read_liberty(path)
        limit = float(library.attributes["default_max_transition"]) / NS
    except (LibertyError, KeyError, ValueError) as error:
        raise CharacterizeError(f"{path}: no drive limits to read ({error})") from None
    found = {}
    for cell in cells:
        group = library.child("cell", cell.name)
        if group is None:
            raise CharacterizeError(f"{path}: no cell {cell.name}")
        found[cell.name] = {}
        for pin in cell.outputs:
            where = f"{path}: {cell.name} pin {pin.name}"
            tables, loads = [], None
            pin_group = group.child("pin", pin.name)
            for timing in pin_group.children("timing") if pin_group else []:
                for name in ("rise_transition", "fall_transition"):
                    for table_group in timing.children(name):
                        try:
                            table = read_table(library, table_group, where)
                        except LibertyError as error:
                            raise CharacterizeError(str(error)) from None
                        loads = [load / PF for load in table.loads]
                        tables.append([[value / NS for value in row] for row in table.values])
            if not tables:
                raise CharacterizeError(f"{where}: no transition table")
            found[cell.name][pin.name] = max_load(loads, tables, limit)
    return found


def number(value):
    return f"{value:.7g}"


def row(values, scale):
    return ", ".join(number(value * scale) for value in values)


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("    " * self.depth + text if text else "")

    def attribute(self, name, value, quoted=False):
        self.line(f'{name} : "{value}";' if quoted else f"{name} : {value};")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, name, template, slews, loads, rows, scale, second=PF):
        self.open(f'{name} ("{template}")')
        self.line(f'index_1 ("{row(slews, NS)}");')
        self.line(f'index_2 ("{row(loads, second)}");')
        body = [f'"{row(values, scale)}"' for values in rows]
        self.line("values (" + ", \\\n".join(body[:1] + ["    " * (self.depth + 2) + text for text in body[1:]]) + ");")
        self.close()

    def vector(self, name, template, index, values, scale):
        self.open(f'{name} ("{template}")')
        self.line(f'index_1 ("{row(index, NS)}");')
        self.line(f'values ("{row(values, scale)}");')
        self.close()


def header(writer, corner, slews, loads, supplies, constraint_slews=None):
    writer.line('technology ("cmos");')
    writer.attribute("delay_model", "table_lookup")
    writer.attribute("bus_naming_style", "%s[%d]", quoted=True)
    writer.attribute("time_unit", "1ns", quoted=True)
    writer.attribute("voltage_unit", "1V", quoted=True)
    writer.attribute("current_unit", "1mA", quoted=True)
    writer.attribute("leakage_power_unit", "1nW", quoted=True)
    writer.attribute("pulling_resistance_unit", "1kohm", quoted=True)
    writer.line('capacitive_load_unit (1, "pf");')
    writer.attribute("default_cell_leakage_power", 0)
    writer.attribute("default_fanout_load", 1)
    writer.attribute("default_inout_pin_cap", 0)
    writer.attribute("default_input_pin_cap", 0)
    writer.attribute("default_output_pin_cap", 0)
    writer.attribute("default_max_transition", number(slews[-1] * NS))
    writer.attribute("default_operating_conditions", corner.label, quoted=True)
    writer.attribute("nom_process", 1)
    writer.attribute("nom_temperature", number(corner.temp))
    writer.attribute("nom_voltage", number(corner.vdd))
    writer.open(f'operating_conditions ("{corner.label}")')
    writer.attribute("process", 1)
    writer.attribute("temperature", number(corner.temp))
    writer.attribute("voltage", number(corner.vdd))
    writer.attribute("tree_type", "balanced_tree", quoted=True)
    writer.close()
    for port in supplies:
        writer.line(f'voltage_map ("{port}", {number(supply_volts(port, corner.vdd))});')

    # THRESHOLDS
    for edge in ("rise", "fall"):
        writer.attribute(f"input_threshold_pct_{edge}", number(DELAY_THRESHOLD * 100))
        writer.attribute(f"output_threshold_pct_{edge}", number(DELAY_THRESHOLD * 100))
        writer.attribute(f"slew_lower_threshold_pct_{edge}", number(SLEW_LOWER * 100))
        writer.attribute(f"slew_upper_threshold_pct_{edge}", number(SLEW_UPPER * 100))
    writer.attribute("slew_derate_from_library", 1)

    # TEMPLATES
    size = f"{len(slews)}x{len(loads)}"
    for kind, name, first in (("lu_table_template", f"delay_{size}", "input_net_transition"),
                              ("power_lut_template", f"energy_{size}", "input_transition_time")):
        writer.open(f'{kind} ("{name}")')
        writer.attribute("variable_1", first)
        writer.attribute("variable_2", "total_output_net_capacitance")
        writer.line(f'index_1 ("{row(slews, NS)}");')
        writer.line(f'index_2 ("{row(loads, PF)}");')
        writer.close()
    if constraint_slews:
        count = len(constraint_slews)
        writer.open(f'lu_table_template ("constraint_{count}x{count}")')
        writer.attribute("variable_1", "related_pin_transition")
        writer.attribute("variable_2", "constrained_pin_transition")
        writer.line(f'index_1 ("{row(constraint_slews, NS)}");')
        writer.line(f'index_2 ("{row(constraint_slews, NS)}");')
        writer.close()
        writer.open(f'lu_table_template ("pulse_{count}")')
        writer.attribute("variable_1", "related_pin_transition")
        writer.line(f'index_1 ("{row(constraint_slews, NS)}");')
        writer.close()


def missing(model):
    cell = model.cell
    found = ["leakage"] if model.cell_leakage is None or not model.leakage else []
    found += [f"capacitance of {pin.name}" for pin in cell.inputs if set(model.capacitance.get(pin.name, {})) != {"rise", "fall"}]
    found += [f"tables of {pin.name}" for pin in cell.outputs if not any(output == pin.name for output, _ in model.timing)]
    for flop in cell.flops:
        found += [f"{kind} of {flop.data}" for kind in ("setup", "hold")
                  if set(model.constraints.get((flop.data, kind), {})) != {"rise", "fall"}]
    if cell.flops and set(model.pulse) != {"rise", "fall"}:
        found.append(f"pulse width of {cell.clock}")
    return found


def constraint_groups(writer, model, pin):
    """Setup and hold of a data pin, and the pulse widths of the clock."""
    cell = model.cell
    count = len(model.constraint_slews)
    if pin == cell.clock:
        writer.open("timing ()")
        writer.attribute("related_pin", pin, quoted=True)
        writer.attribute("timing_type", "min_pulse_width")
        for word in ("rise", "fall"):
            writer.vector(f"{word}_constraint", f"pulse_{count}", model.constraint_slews, model.pulse[word], NS)
        writer.close()
    for kind in ("setup", "hold"):
        tables = model.constraints.get((pin, kind))
        if tables is None:
            continue
        writer.open("timing ()")
        writer.attribute("related_pin", cell.clock, quoted=True)
        writer.attribute("timing_type", f"{kind}_rising")
        for word in ("rise", "fall"):
            writer.table(f"{word}_constraint", f"constraint_{count}x{count}", model.constraint_slews,
                         model.constraint_slews, tables[word], NS, NS)
        writer.close()


def cell_group(writer, model):
    cell = model.cell
    if missing(model):
        raise CharacterizeError(f"{cell.name} has no {', '.join(missing(model))}")
    size = f"{len(model.slews)}x{len(model.loads)}"
    writer.open(f'cell ("{cell.name}")')
    writer.attribute("area", number(model.area))
    writer.attribute("cell_footprint", f"{LIBRARY}__{cell.family}", quoted=True)  # drives of one family swap
    writer.attribute("cell_leakage_power", number(model.cell_leakage * NW))
    for when, watts in model.leakage:
        writer.open("leakage_power ()")
        writer.attribute("value", number(watts * NW))
        writer.attribute("when", when, quoted=True)
        writer.close()
    for flop in cell.flops:
        writer.open(f'ff ("{flop.state}", "{flop.state}_N")')
        writer.attribute("clocked_on", cell.clock, quoted=True)
        writer.attribute("next_state", flop.data, quoted=True)
        writer.close()
    for port in sorted(cell.supplies):
        writer.open(f'pg_pin ("{port}")')
        writer.attribute("pg_type", PG_TYPES[port])
        writer.attribute("voltage_name", port, quoted=True)
        if port in BIAS:
            writer.attribute("related_bias_pin", BIAS[port], quoted=True)
        if port in WELLS:
            writer.attribute("physical_connection", "device_layer", quoted=True)
        writer.close()

    # INPUTS
    for pin in cell.inputs:
        farads = model.capacitance[pin.name]
        writer.open(f'pin ("{pin.name}")')
        writer.attribute("direction", "input")
        if pin.name == cell.clock:
            writer.attribute("clock", "true")
        writer.attribute("capacitance", number((farads["rise"] + farads["fall"]) / 2 * PF))
        writer.attribute("rise_capacitance", number(farads["rise"] * PF))
        writer.attribute("fall_capacitance", number(farads["fall"] * PF))
        writer.attribute("max_transition", number(model.slews[-1] * NS))
        writer.attribute("related_power_pin", "VPWR", quoted=True)
        writer.attribute("related_ground_pin", "VGND", quoted=True)
        constraint_groups(writer, model, pin.name)
        writer.close()

    # OUTPUTS
    for pin in cell.outputs:
        writer.open(f'pin ("{pin.name}")')
        writer.attribute("direction", "output")
        writer.attribute("function", f"({cell.function[pin.name]})", quoted=True)
        if pin.name not in model.max_capacitance:
            raise CharacterizeError(f"{cell.name}: no max_capacitance for {pin.name}")
        writer.attribute("max_capacitance", number(model.max_capacitance[pin.name] * PF))
        writer.attribute("power_down_function", "(!VPWR + VGND)", quoted=True)
        writer.attribute("related_power_pin", "VPWR", quoted=True)
        writer.attribute("related_ground_pin", "VGND", quoted=True)
        for (output, related), arc in model.timing.items():
            if output != pin.name:
                continue
            writer.open("timing ()")
            writer.attribute("related_pin", related, quoted=True)
            writer.attribute("timing_sense", arc["sense"])
            writer.attribute("timing_type", arc.get("type", "combinational"))
            for name in TABLES:
                writer.table(name, f"delay_{size}", model.slews, model.loads, arc[name], NS)
            writer.close()
        for (output, related), arc in model.timing.items():
            if output != pin.name:
                continue
            writer.open("internal_power ()")
            writer.attribute("related_pin", related, quoted=True)
            for name in ("rise_power", "fall_power"):
                writer.table(name, f"energy_{size}", model.slews, model.loads, arc[name], PJ)
            writer.close()
        writer.close()
    writer.close()


def write(path, corner, models):
    """The Liberty of these cells at a corner. The templates take the first cell's index."""
    writer = Writer()
    writer.line("/* Generated by tritbank/characterize from the netlists of signoff extract; do not edit */")
    writer.open(f'library ("{corner.library}")')
    supplies = sorted({port for model in models for port in model.cell.supplies})
    constraint_slews = next((model.constraint_slews for model in models if model.constraint_slews), None)
    header(writer, corner, models[0].slews, models[0].loads, supplies, constraint_slews)
    for model in models:
        writer.line("")
        cell_group(writer, model)
    writer.close()
    text = "\n".join(writer.lines) + "\n"
    with open(path, "w") as file:
        file.write(text)
    return text
