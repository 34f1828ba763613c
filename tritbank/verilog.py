import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tritbank.catalog import CELLS, MID_SUPPLY, cell as catalog_cell

SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
CLOCK_SLEW = "related_pin_transition"
DATA_SLEW = "constrained_pin_transition"
AXES = {SLEW: "slew", LOAD: "load", CLOCK_SLEW: "clock slew", DATA_SLEW: "data slew"}
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")  # the kit's order


class LibertyError(Exception):
    pass


# LIBERTY READER

TOKEN = re.compile(
    r"""
    (?P<space>\s+|\\[ \t]*\r?\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"[^"\n]*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+)
  """,
    re.S | re.X,
)


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict  # simple attributes, quotes removed
    complex: dict  # complex attributes: name -> list of argument lists
    groups: list

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def children(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def child(self, kind, name):
        found = [g for g in self.groups if g.kind == kind and g.name == name]
        return found[0] if found else None


def _tokens(text, source):
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind in ("word", "string", "punct"):
            yield kind, value, line
        line += value.count("\n")
        position = match.end()


class _Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = list(_tokens(text, source))
        self.index = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.tokens[min(self.index, len(self.tokens) - 1)][2] if self.tokens else 1
        raise LibertyError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None, None)

    def take(self, expected=None):
        kind, value, line = self.peek()
        if kind is None:
            self.fail("unexpected end of file")
        if expected is not None and value != expected:
            self.fail(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value, line

    def value(self):
        kind, value, _ = self.take()
        if kind == "punct":
            self.fail(f"expected a value, found {value!r}")
        return value[1:-1] if kind == "string" else value

    def arguments(self):
        self.take("(")
        args = []
        while self.peek()[1] != ")":
            args.append(self.value())
            if self.peek()[1] == ",":
                self.take(",")
            elif self.peek()[1] != ")":
                self.fail(f"expected ',' or ')', found {self.peek()[1]!r}")
        self.take(")")
        return args

    def statement(self, parent):
        kind, name, line = self.take()
        if kind != "word":
            self.fail(f"expected a name, found {name!r}", line)

        if self.peek()[1] == ":":
            self.take(":")
            parts = []
            while self.peek()[1] != ";":
                parts.append(self.value())
            self.take(";")
            parent.attributes[name] = " ".join(parts)
            return

        args = self.arguments()
        if self.peek()[1] == "{":
            self.take("{")
            group = Group(name, args, {}, {}, [])
            while self.peek()[1] != "}":
                self.statement(group)
            self.take("}")
            parent.groups.append(group)
        else:
            if self.peek()[1] == ";":
                self.take(";")
            parent.complex.setdefault(name, []).append(args)

    def library(self):
        top = Group("", [], {}, {}, [])
        while self.peek()[0] is not None:
            self.statement(top)
        libraries = top.children("library")
        if len(libraries) != 1:
            self.fail(f"expected one library group, found {len(libraries)}", 1)
        return libraries[0]


def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    return _Parser(text, str(path)).library()


# TABLES

def _numbers(text, where):
    try:
        numbers = [float(item) for item in text.split(",")]
    except ValueError:
        numbers = None
    if numbers is None or not all(math.isfinite(number) for number in numbers):
        raise LibertyError(f"{where}: not a list of numbers: {text!r}")
    return numbers


def _middle(count):
    """Middle index, the lower one of an even count."""
    return (count - 1) // 2


@dataclass(frozen=True)
class Table:
    slews: tuple  # ns
    loads: tuple  # pF
    values: tuple  # values[slew index][load index]

    def middle(self):
        """Entry at the middle slew and load index."""
        slew = _middle(len(self.slews))
        load = _middle(len(self.loads))
        return self.values[slew][load], self.slews[slew], self.loads[load]


def read_grid(library, group, where, axes):
    """Both indices and the rows of a table, turned if needed so that axes[0] is index_1."""
    template = library.child("lu_table_template", group.name)
    if template is None:
        raise LibertyError(f"{where}: no lu_table_template {group.name!r}")
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if sorted(variables, key=str) != sorted(axes):
        shape = " by ".join(AXES[axis] for axis in axes)
        raise LibertyError(f"{where}: template {group.name!r} is not a {shape} table: {variables}")

    indices = []
    for key in ("index_1", "index_2"):
        found = group.complex.get(key) or template.complex.get(key)
        if not found or len(found[0]) != 1:
            raise LibertyError(f"{where}: no {key}")
        indices.append(_numbers(found[0][0], f"{where} {key}"))

    values = group.complex.get("values")
    if not values:
        raise LibertyError(f"{where}: no values")
    rows = [_numbers(row, f"{where} values") for row in values[0]]
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        shape = "x".join(str(len(row)) for row in rows)
        raise LibertyError(
            f"{where}: values do not fit a {len(indices[0])}x{len(indices[1])} table (rows of {shape})")

    if variables[0] != axes[0]:
        indices.reverse()
        rows = [list(column) for column in zip(*rows)]
    return tuple(indices[0]), tuple(indices[1]), tuple(tuple(row) for row in rows)


def read_table(library, group, where):
    """Delay table, always indexed [slew][load]."""
    return Table(*read_grid(library, group, where, (SLEW, LOAD)))


# ARCS

@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    rise: float  # ns
    fall: float
    rise_at: tuple  # (slew ns, load pF) of the entry
    fall_at: tuple


def _cell_pin(library, cell_name, pin_name):
    where = f"cell {cell_name}"
    group = library.child("cell", cell_name)
    if group is None:
        raise LibertyError(f"{where}: not in the Liberty")
    pin = group.child("pin", pin_name)
    if pin is None:
        raise LibertyError(f"{where}: no pin {pin_name}")
    return pin


def _timing(pin, related, timing_type, where):
    timings = [t for t in pin.children("timing") if related in t.attributes.get("related_pin", "").split()]
    if timing_type != "combinational":
        timings = [t for t in timings if t.attributes.get("timing_type") == timing_type]
        if not timings:
            raise LibertyError(f"{where}: no {timing_type} timing group")
    if not timings:
        raise LibertyError(f"{where}: no timing group")
    if len(timings) > 1:
        raise LibertyError(f"{where}: {len(timings)} timing groups, state-dependent paths are not written")
    kind = timings[0].attributes.get("timing_type", "combinational")
    if kind != timing_type:
        raise LibertyError(f"{where}: timing_type {kind} is not written")
    return timings[0]


def _one(timing, kind, where):
    found = timing.children(kind)
    if len(found) != 1:
        raise LibertyError(f"{where}: expected one {kind}, found {len(found)}")
    return found[0]


def liberty_arc(library, cell_name, related, output, timing_type="combinational"):
    pin = _cell_pin(library, cell_name, output)
    where = f"cell {cell_name} arc {related} -> {output}"
    timing = _timing(pin, related, timing_type, where)

    entries = {}
    for table in ("cell_rise", "cell_fall"):
        value, slew, load = read_table(library, _one(timing, table, where), f"{where} {table}").middle()
        entries[table] = (value, (slew, load))
    return Arc(related, output, entries["cell_rise"][0], entries["cell_fall"][0],
               entries["cell_rise"][1], entries["cell_fall"][1])


# FLIP-FLOPS

@dataclass(frozen=True)
class Check:
    kind: str  # setup, hold
    data: str
    clock: str
    value: float  # ns
    table: str  # rise_constraint or fall_constraint, whichever is greater
    at: tuple  # (clock slew ns, data slew ns) of the entry


def liberty_check(library, cell_name, data, clock, kind):
    """Setup or hold of a data pin on the rising clock, the greater of its two constraint tables."""
    pin = _cell_pin(library, cell_name, data)
    where = f"cell {cell_name} {kind} of {data} on {clock}"
    timing = _timing(pin, clock, f"{kind}_rising", where)

    entries = []
    for table in ("rise_constraint", "fall_constraint"):
        clock_slews, data_slews, rows = read_grid(library, _one(timing, table, where), f"{where} {table}",
                                                  (CLOCK_SLEW, DATA_SLEW))
        row, column = _middle(len(clock_slews)), _middle(len(data_slews))
        entries.append((rows[row][column], table, (clock_slews[row], data_slews[column])))
    value, table, at = max(entries, key=lambda entry: entry[0])
    return Check(kind, data, clock, value, table, at)


def _positive(value, where):
    # $setup and $hold take no negative limit, and a zero would drop the check.
    if value <= 0:
        raise LibertyError(f"{where}: {value:g} ns at the middle entry, a flip-flop model needs a positive figure")


def flop_arcs(library, cell):
    arcs = []
    for flop in cell.flops:
        arc = liberty_arc(library, cell.name, cell.clock, flop.output, "rising_edge")
        where = f"cell {cell.name} arc {cell.clock} -> {flop.output}"
        _positive(arc.rise, f"{where} cell_rise")
        _positive(arc.fall, f"{where} cell_fall")
        arcs.append(arc)
    return arcs


def flop_checks(library, cell):
    checks = []
    for flop in cell.flops:
        for kind in ("setup", "hold"):
            check = liberty_check(library, cell.name, flop.data, cell.clock, kind)
            _positive(check.value, f"cell {cell.name} {kind} of {flop.data} on {cell.clock} {check.table}")
            checks.append(check)
    return checks


def liberty_flops(library, cell):
    """Fails unless the Liberty stores each flop of the catalog as an ff group on the same clock and data."""
    group = library.child("cell", cell.name)
    if group is None:
        raise LibertyError(f"cell {cell.name}: not in the Liberty")
    for flop in cell.flops:
        ff = group.child("ff", flop.state)
        found = (ff.attributes.get("clocked_on"), ff.attributes.get("next_state")) if ff else None
        if found != (cell.clock, flop.data):
            raise LibertyError(f"cell {cell.name}: no ff {flop.state} clocked on {cell.clock} taking {flop.data}")


# FUNCTIONS

EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^*+()]))")


def verilog_expression(text, names):
    """Liberty-style expression to Verilog, with the names it uses."""
    out = []
    used = []
    position = 0
    previous_operand = False
    text = text.strip()
    while position < len(text):
        match = EXPRESSION_TOKEN.match(text, position)
        if not match:
            raise ValueError(f"cannot read {text[position:]!r} in {text!r}")
        position = match.end()
        name, constant, symbol = match.groups()
        starts_operand = name or constant or symbol in ("!", "(")
        if previous_operand and starts_operand:
            out.append("&")  # juxtaposition is AND in Liberty
        if name:
            if name not in names:
                raise ValueError(f"unknown signal {name!r} in {text!r}")
            out.append(name)
            if name not in used:
                used.append(name)
        elif constant:
            out.append(f"1'b{constant}")
        else:
            out.append({"!": "~", "*": "&", "+": "|"}.get(symbol, symbol))
        previous_operand = bool(name or constant or symbol == ")")
    if not out:
        raise ValueError("empty expression")
    return " ".join(out).replace("( ", "(").replace(" )", ")").replace("~ ", "~"), used


def bit_names(cell):
    """Signals an output expression may use: binary inputs as they are, trit inputs as P and N bits."""
    names = {}
    for pin in cell.inputs:
        if pin.kind == "trit":
            names[f"{pin.name}_P"] = pin.name
            names[f"{pin.name}_N"] = pin.name
        else:
            names[pin.name] = pin.name
    bits = {f"{p.name}_{bit}" for p in cell.pins if p.kind == "trit" for bit in "PN"}
    clash = bits & {p.name for p in cell.pins}
    if clash:
        raise ValueError(f"{cell.name}: pin names clash with trit bits: {sorted(clash)}")
    return names


def output_expressions(cell):
    """Output pin -> {part: expression}, where part is "" for a binary output and P, N for a trit."""
    result = {}
    for pin in cell.outputs:
        if pin.kind == "trit":
            parts = {}
            for bit in "PN":
                key = f"{pin.name}_{bit}"
                if key not in cell.trit_model:
                    raise ValueError(f"{cell.name}: trit output {pin.name} needs trit_model[{key!r}]")
                parts[bit] = cell.trit_model[key]
            result[pin.name] = parts
        else:
            text = cell.trit_model.get(pin.name, cell.function.get(pin.name))
            if text is None:
                raise ValueError(f"{cell.name}: no function for {pin.name}")
            result[pin.name] = {"": text}
    return result


def related_inputs(cell):
    """Output pin -> input pins its function reads, in pin order."""
    names = bit_names(cell)
    result = {}
    for output, parts in output_expressions(cell).items():
        used = set()
        for text in parts.values():
            used.update(names[name] for name in verilog_expression(text, names)[1])
        result[output] = [p.name for p in cell.inputs if p.name in used]
    return result


def cell_arcs(library, cell):
    return [liberty_arc(library, cell.name, related, output)
            for output, inputs in related_inputs(cell).items()
            for related in inputs]


# VERILOG PIECES

def trit_split(pin, bits="PN"):
    """P and N bits of a trit input. An x or z reads as the mid level."""
    lines = {
        "P": f"    wire {pin}_P = ({pin} !== 1'b1);  // {pin} is not +1",
        "N": f"    wire {pin}_N = ({pin} === 1'b0);  // {pin} is -1",
    }
    return [lines[bit] for bit in bits]


def trit_assembly(target, bit_p, bit_n):
    """Trit from its bit pair: (0,0) is +1, (1,1) is -1, (1,0) is mid and leaves as x."""
    return (f"    wire {target} = ({bit_p} === 1'b0 && {bit_n} === 1'b0) ? 1'b1 :\n"
            f"        ({bit_p} === 1'b1 && {bit_n} === 1'b1) ? 1'b0 : 1'bx;")


def _number(value):
    return repr(float(value))


def _point(at):
    return f"slew {at[0]:g} ns and load {at[1]:g} pF"


def power_pins(cell):
    return list(POWER_PINS) + ([MID_SUPPLY] if cell.mid_supply else [])


def function_lines(cell):
    """TRIT INPUTS and FUNCTION sections of a combinational cell, each output ending in OUTPUT_logic."""
    names = bit_names(cell)
    expressions = output_expressions(cell)
    used_bits = []
    for parts in expressions.values():
        for text in parts.values():
            used_bits += [n for n in verilog_expression(text, names)[1] if n not in used_bits]

    lines = []
    splits = []
    for pin in cell.inputs:
        if pin.kind == "trit":
            splits += trit_split(pin.name, [bit for bit in "PN" if f"{pin.name}_{bit}" in used_bits])
    if splits:
        lines += ["", "    // TRIT INPUTS", "    // An x or z on a trit pin reads as the mid level.", *splits]

    lines += ["", "    // FUNCTION"]
    read = {names[name] for name in used_bits}
    unread = [pin.name for pin in cell.inputs if pin.name not in read]
    if unread:
        lines.append(f"    // {' and '.join(unread)} {'does' if len(unread) == 1 else 'do'} not enter the function.")
    for output, parts in expressions.items():
        if "" in parts:
            lines.append(f"    wire {output}_logic = {verilog_expression(parts[''], names)[0]};")
        else:
            lines.append(f"    // {output} leaves the mid level as x because Verilog has no third level.")
            for bit in "PN":
                lines.append(f"    wire {output}_{bit} = {verilog_expression(parts[bit], names)[0]};")
            lines.append(trit_assembly(f"{output}_logic", f"{output}_P", f"{output}_N"))
    return lines


def notifier(data):
    return f"notifier_{data}"


def flop_lines(cell):
    """FLIP-FLOPS section: one state register per flop, each output showing its own state."""
    if {p.name for p in cell.inputs} != {cell.clock} | {flop.data for flop in cell.flops}:
        raise ValueError(f"{cell.name}: the inputs must be the clock and the data pins")
    shown = sorted((flop.output, flop.state) for flop in cell.flops)
    if sorted((p.name, cell.function.get(p.name)) for p in cell.outputs) != shown:
        raise ValueError(f"{cell.name}: every output must show exactly one flop state")
    if any(p.kind == "trit" for p in cell.pins):
        raise ValueError(f"{cell.name}: a flip-flop cell with trit pins is not written")

    lines = ["", "    // FLIP-FLOPS", "    // Each state starts as x because the cell has no reset."]
    for number, flop in enumerate(cell.flops):
        if number:
            lines.append("")
        lines += [
            f"    reg {flop.state};",
            f"    reg {notifier(flop.data)};  // toggled by the timing checks of {flop.data}",
            f"    always @(posedge {cell.clock}) {flop.state} <= {flop.data};",
            f"    always @({notifier(flop.data)}) {flop.state} <= 1'bx;",
        ]
    return lines


def specify_lines(cell, arcs, checks):
    if cell.sequential:
        lines = [
            "    // Clock-to-Q delays are cell_rise and cell_fall at the middle slew and load index of each table.",
            "    // Setup and hold are the greater of rise_constraint and fall_constraint at the middle index.",
            "    // Yosys takes no notifier in a timing check, so it reads this model only without -specify.",
        ]
    else:
        lines = [
            "    // Delays are cell_rise and cell_fall at the middle slew and load index of each table.",
            "    // Unate polarity (-=>) is left out because Yosys reads it only with -specify.",
        ]
    lines.append("    specify")

    data = {flop.output: flop.data for flop in cell.flops}
    for arc in arcs:
        if arc.rise_at == arc.fall_at:
            at = _point(arc.rise_at)
        else:
            at = f"rise at {_point(arc.rise_at)}, fall at {_point(arc.fall_at)}"
        if cell.sequential:
            path = f"(posedge {arc.related} => ({arc.output} +: {data[arc.output]}))"
        else:
            path = f"({arc.related} => {arc.output})"
        lines.append(f"        {path} = ({_number(arc.rise)}, {_number(arc.fall)});  // {at}")

    for check in checks:
        limit = f"{_number(check.value)}, {notifier(check.data)}"
        if check.kind == "setup":
            task = f"$setup({check.data}, posedge {check.clock}, {limit})"
        else:
            task = f"$hold(posedge {check.clock}, {check.data}, {limit})"
        lines.append(f"        {task};  // {check.table} at clock slew {check.at[0]:g} ns "
                     f"and data slew {check.at[1]:g} ns")
    lines.append("    endspecify")
    return lines


def module_text(cell, arcs, source, checks=()):
    guard = f"TRITBANK_{cell.name.upper()}_V"
    description = cell.description[0].upper() + cell.description[1:]
    outputs = [p.name for p in cell.outputs]
    inputs = [p.name for p in cell.inputs]
    ports = [f"    output wire {name}" for name in outputs] + [f"    input  wire {name}" for name in inputs]

    lines = [
        f"// Generated by tritbank/verilog.py from {source}; do not edit.",
        f"// {description}.",
        "",
        f"`ifndef {guard}",
        f"`define {guard}",
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        "`celldefine",
        f"module {cell.name} (",
        ",\n".join(ports),
        "`ifdef USE_POWER_PINS",
        *[f"  , input  wire {name}" for name in power_pins(cell)],
        "`endif",
        ");",
        "",
        "`ifndef USE_POWER_PINS",
        "    supply1 VPWR;",
        "    supply0 VGND;",
        "    supply1 VPB;",
        "    supply0 VNB;",
        "`endif",
    ]

    if cell.sequential:
        lines += flop_lines(cell)
        sources = {flop.output: flop.state for flop in cell.flops}
    else:
        lines += function_lines(cell)
        sources = {output: f"{output}_logic" for output in outputs}

    lines += ["", "    // OUTPUT DRIVERS"]
    if cell.mid_supply:
        lines += [f"    // {MID_SUPPLY} is left out of power_good. It only sets the mid level, which leaves as x,",
                  "    // and a gate-level bench that rounds VPWR/2 drives it as 0."]
    lines.append("    wire power_good = (VPWR === 1'b1) && (VGND === 1'b0);")
    for output in outputs:
        lines.append(f"    wire {output}_powered = power_good ? {sources[output]} : 1'bx;")
    for number, output in enumerate(outputs):
        lines.append(f"    buf buf{number} ({output}, {output}_powered);")

    if cell.sequential:
        lines += ["", "    // SUPPLY LOSS",
                  "    // A supply drop clears every state, which then reads x until the next clock edge.",
                  "    always @(negedge power_good) begin",
                  *[f"        {flop.state} <= 1'bx;" for flop in cell.flops],
                  "    end"]

    if arcs or checks:
        lines += ["", "    // TIMING", *specify_lines(cell, arcs, checks)]

    lines += [
        "",
        "endmodule",
        "`endcelldefine",
        "",
        "`default_nettype wire",
        f"`endif  // {guard}",
        "",
    ]
    return "\n".join(lines)


# COMMAND LINE

def _shown(path):
    path = Path(path)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.name


def cell_text(cell, library, lib_path):
    source = f"tritbank/catalog.py and {_shown(lib_path)}"
    if cell.sequential:
        liberty_flops(library, cell)
        return module_text(cell, flop_arcs(library, cell), source, flop_checks(library, cell))
    return module_text(cell, cell_arcs(library, cell), source)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tritbank.verilog",
        description="Write a Verilog model of each cell from the catalog and a Liberty file.")
    parser.add_argument("--lib", required=True, help="typical-corner Liberty")
    parser.add_argument("--out-dir", default="cells", help="models go to OUT_DIR/FAMILY/CELL.v")
    parser.add_argument("--cells", nargs="+", default=[], help="cells to write (default: every catalog cell)")
    args = parser.parse_args(argv)

    try:
        cells = [catalog_cell(name) for name in args.cells] or list(CELLS.values())
        library = read_liberty(args.lib)
        texts = [(cell, cell_text(cell, library, args.lib)) for cell in cells]
    except (LibertyError, KeyError, ValueError) as error:
        message = error.args[0] if isinstance(error, KeyError) else error
        print(f"verilog: {message}", file=sys.stderr)
        return 1

    # Nothing is written until every cell has its model, to avoid a half-updated set.
    for cell, text in texts:
        target = Path(args.out_dir) / cell.family / f"{cell.name}.v"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
