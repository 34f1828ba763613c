import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .catalog import CELLS, MID_SUPPLY, SUPPLIES

KIT_PREFIX = "sky130_fd_sc_hd__"
RAILS = ("VPWR", "VGND")

# Words that open a statement the reader does not take, so that none of them is read as a cell name.
KEYWORDS = {
    "always", "and", "buf", "bufif0", "bufif1", "defparam", "function", "generate", "genvar", "initial",
    "integer", "localparam", "nand", "nor", "not", "or", "parameter", "real", "reg", "specify", "supply0",
    "supply1", "task", "tri", "tri0", "tri1", "wand", "wor", "xnor", "xor",
}
RESERVED = KEYWORDS | {"assign", "endmodule", "inout", "input", "module", "output", "wire"}


class BlockCheckError(Exception):
    pass


# TOKENS

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\];:,.=#{}])
""", re.X | re.S)
SIMPLE = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


def tokens(text, where):
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise BlockCheckError(f"{where}:{line}: cannot read {snippet!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            found.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


def constant(name):
    return not name.startswith("\\") and ("'" in name or name.isdigit())


def plain(name):
    """An escaped name that needs no escape is the same net as its plain spelling."""
    bare = name[1:]
    return bare if name.startswith("\\") and SIMPLE.fullmatch(bare) else name


# NETLIST

@dataclass
class Declaration:
    name: str
    kind: str  # input, output, inout, wire
    bits: tuple  # (msb, lsb) of a bus, () for one bit
    line: int


@dataclass(frozen=True)
class Reference:
    name: str
    bit: int  # None for a whole name
    line: int


@dataclass
class Instance:
    name: str
    master: str
    line: int
    pins: dict = field(default_factory=dict)  # pin -> Reference, None for an empty ()


@dataclass
class Module:
    name: str
    ports: list
    declarations: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)  # (Reference, Reference)


class Reader:
    def __init__(self, items, where):
        self.items = items
        self.where = where
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.items[min(self.position, len(self.items) - 1)].line
        raise BlockCheckError(f"{self.where}:{line}: {message}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        if self.position == len(self.items):
            self.fail("the netlist ends inside a statement")
        self.position += 1
        return self.items[self.position - 1]

    def expect(self, text):
        item = self.take()
        if item.text != text:
            self.fail(f"{text!r} expected, found {item.text!r}", item.line)
        return item

    def identifier(self, what):
        item = self.take()
        if item.kind not in ("name", "escaped") or item.text in RESERVED:
            self.fail(f"{what} expected, found {item.text!r}", item.line)
        return plain(item.text)

    def integer(self):
        item = self.take()
        if item.kind != "number" or not item.text.isdigit():
            self.fail(f"a bit index expected, found {item.text!r}", item.line)
        return int(item.text)

    def names(self, what):
        found = [self.identifier(what)]
        while self.peek() and self.peek().text == ",":
            self.take()
            found.append(self.identifier(what))
        self.expect(";")
        return found

    def reference(self):
        item = self.take()
        if item.kind == "number":
            return Reference(item.text, None, item.line)
        if item.text == "{":
            self.fail("concatenations are not read; the check takes one net per pin", item.line)
        if item.kind not in ("name", "escaped") or item.text in RESERVED:
            self.fail(f"a net expected, found {item.text!r}", item.line)
        bit = None
        if self.peek() and self.peek().text == "[":
            self.take()
            bit = self.integer()
            if self.peek() and self.peek().text == ":":
                self.fail(f"part-select of {item.text} is not read; the check takes one net per pin", item.line)
            self.expect("]")
        return Reference(plain(item.text), bit, item.line)

    def module(self):
        self.expect("module")
        module = Module(self.identifier("a module name"), [])
        if self.peek() and self.peek().text == "(":
            self.take()
            if self.peek() and self.peek().text in ("input", "output", "inout"):
                self.fail("port declarations in the module header are not read, only a list of port names")
            if self.peek() and self.peek().text != ")":
                module.ports = [self.identifier("a port name")]
                while self.peek() and self.peek().text == ",":
                    self.take()
                    module.ports.append(self.identifier("a port name"))
            self.expect(")")
        self.expect(";")

        # STATEMENTS
        while True:
            item = self.peek()
            if item is None:
                self.fail(f"module {module.name} has no endmodule")
            if item.text == "endmodule":
                self.take()
                return module
            if item.text in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif item.text == "assign":
                self.assign(module)
            elif item.kind in ("name", "escaped") and item.text not in RESERVED:
                self.instance(module)
            else:
                self.fail(f"a {item.text!r} statement is not read")

    def declaration(self, module):
        kind = self.take().text
        if kind != "wire" and self.peek() and self.peek().text == "wire":
            self.take()
        bits = ()
        if self.peek() and self.peek().text == "[":
            self.take()
            msb = self.integer()
            self.expect(":")
            lsb = self.integer()
            self.expect("]")
            bits = (msb, lsb)
        line = self.peek().line if self.peek() else None
        for name in self.names("a net name"):
            old = module.declarations.get(name)
            if old is None:
                module.declarations[name] = Declaration(name, kind, bits, line)
            elif kind == "wire" and old.kind != "wire" and old.bits == bits:
                continue  # a port may be declared again as a wire of the same width
            else:
                self.fail(f"{name} is declared again (first on line {old.line})", line)

    def assign(self, module):
        self.expect("assign")
        while True:
            left = self.reference()
            self.expect("=")
            right = self.reference()
            module.assigns.append((left, right))
            item = self.take()
            if item.text == ";":
                return
            if item.text != ",":
                self.fail(f"';' expected, found {item.text!r}", item.line)

    def instance(self, module):
        master = self.take()
        if self.peek() and self.peek().text == "#":
            self.fail(f"parameters on {master.text} are not read")
        instance = Instance(self.identifier("an instance name"), plain(master.text), master.line)
        if self.peek() and self.peek().text == "[":
            self.fail(f"instance arrays ({instance.name}) are not read")
        self.expect("(")
        while self.peek() and self.peek().text != ")":
            if instance.pins:
                self.expect(",")
            item = self.take()
            if item.text != ".":
                self.fail(f"{instance.name}: .PIN(net) expected, found {item.text!r} "
                          "(positional connections are not read)", item.line)
            pin = self.identifier("a pin name")
            if pin in instance.pins:
                self.fail(f"{instance.name}: pin {pin} is connected twice", item.line)
            self.expect("(")
            instance.pins[pin] = None if self.peek() and self.peek().text == ")" else self.reference()
            self.expect(")")
        self.expect(")")
        self.expect(";")
        module.instances.append(instance)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BlockCheckError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise BlockCheckError(f"{path}: not a text file") from None
    items = tokens(text, path)
    if not items:
        raise BlockCheckError(f"{path}: the netlist is empty")
    reader = Reader(items, path)
    module = reader.module()
    if reader.peek():
        item = reader.peek()
        if item.text == "module":
            reader.position += 1
            second = reader.peek().text if reader.peek() else "?"
            reader.fail(f"a second module ({second}); hierarchical netlists are not read, write the block flat")
        reader.fail(f"{item.text!r} after endmodule")
    check_names(module, path)
    return module


def check_names(module, where):
    declared = module.declarations
    for port in module.ports:
        if port not in declared or declared[port].kind == "wire":
            raise BlockCheckError(f"{where}: port {port} of {module.name} has no direction")
    for name, declaration in declared.items():
        if declaration.kind != "wire" and name not in module.ports:
            raise BlockCheckError(f"{where}:{declaration.line}: {name} is declared {declaration.kind} "
                                  f"but is not in the port list of {module.name}")
    seen = set()
    for instance in module.instances:
        if instance.name in seen:
            raise BlockCheckError(f"{where}:{instance.line}: instance {instance.name} appears twice")
        seen.add(instance.name)
    references = [ref for instance in module.instances for ref in instance.pins.values() if ref]
    references += [ref for pair in module.assigns for ref in pair]
    for ref in references:
        net(module, ref, where)


def net(module, ref, where):
    if constant(ref.name):
        return ref.name
    declaration = module.declarations.get(ref.name)
    if declaration is None:
        raise BlockCheckError(f"{where}:{ref.line}: net {ref.name} is not declared")
    if ref.bit is None:
        if declaration.bits:
            raise BlockCheckError(f"{where}:{ref.line}: bus {ref.name} is used whole where one net belongs")
        return ref.name
    if not declaration.bits:
        raise BlockCheckError(f"{where}:{ref.line}: {ref.name} is one net and has no bit {ref.bit}")
    if not min(declaration.bits) <= ref.bit <= max(declaration.bits):
        msb, lsb = declaration.bits
        raise BlockCheckError(f"{where}:{ref.line}: bit {ref.bit} is outside {ref.name}[{msb}:{lsb}]")
    # The space keeps bit 3 of an escaped bus apart from an escaped name ending in [3].
    return f"{ref.name} [{ref.bit}]" if ref.name.startswith("\\") else f"{ref.name}[{ref.bit}]"


# CONNECTIVITY

class Nets:
    """Nets joined by assign statements, as one electrical net each."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


@dataclass(frozen=True)
class Connection:
    instance: str
    master: str
    pin: str
    net: str  # as written, with its bit

    def __str__(self):
        return f"{self.master} {self.instance} pin {self.pin}"


@dataclass
class Result:
    module: str
    instances: int
    ours: int
    kit: int
    trit_nets: int
    mid_pins: int
    open_outputs: list
    problems: list


def check(module, where):
    nets = Nets()
    for left, right in module.assigns:
        nets.join(net(module, left, where), net(module, right, where))
    problems, open_outputs = [], []
    our_pins, kit_pins = [], []  # Connection of every connected pin
    our_cells = kit_cells = mid_pins = 0

    # CELLS AND PINS
    for instance in module.instances:
        connected = {pin: net(module, ref, where) for pin, ref in instance.pins.items() if ref is not None}
        found = [Connection(instance.name, instance.master, pin, name) for pin, name in connected.items()]
        cell = CELLS.get(instance.master)
        if cell is None:
            if instance.master.startswith(KIT_PREFIX):
                kit_cells += 1
                kit_pins += found
            else:
                problems.append(f"instance {instance.name}: master {instance.master} is neither a tritbank cell "
                                f"({', '.join(sorted(CELLS))}) nor a kit cell ({KIT_PREFIX}*)")
            continue
        our_cells += 1
        our_pins += found
        known = [pin.name for pin in cell.pins] + cell.supplies
        for pin in instance.pins:
            if pin not in known:
                problems.append(f"{cell.name} {instance.name}: no pin {pin} on this cell (pins: {', '.join(known)})")
        missing = [pin for pin in [pin.name for pin in cell.inputs] + SUPPLIES if pin not in connected]
        if missing:
            problems.append(f"{cell.name} {instance.name}: pins not connected: {', '.join(missing)}")
        open_outputs += [f"{instance.name}.{pin.name}" for pin in cell.outputs if pin.name not in connected]

        # VMID PIN
        if cell.mid_supply:
            mid_pins += 1
            if MID_SUPPLY not in connected:
                problems.append(f"{cell.name} {instance.name}: pin {MID_SUPPLY} is not connected")
            elif MID_SUPPLY not in module.declarations:
                problems.append(f"{cell.name} {instance.name}: pin {MID_SUPPLY} is on {connected[MID_SUPPLY]}, "
                                f"and the netlist has no net {MID_SUPPLY}")
            elif nets.find(connected[MID_SUPPLY]) != nets.find(MID_SUPPLY):
                problems.append(f"{cell.name} {instance.name}: pin {MID_SUPPLY} is on {connected[MID_SUPPLY]}, "
                                f"not on {MID_SUPPLY}")
    if not our_cells:
        problems.append(f"module {module.name} has no tritbank cell")

    # TRIT NETS
    # A pin tied to a constant is on a rail, not on a shared wire, so constants start no trit net.
    tied = {nets.find(name) for name in list(nets.parent) if constant(name)}
    trit = {}  # joined net -> first trit pin on it
    for connection in our_pins:
        pin = next((pin for pin in CELLS[connection.master].pins if pin.name == connection.pin), None)
        root = nets.find(connection.net)
        if pin is not None and pin.kind == "trit" and not constant(connection.net) and root not in tied:
            trit.setdefault(root, connection)
    for connection in kit_pins:
        reached = trit.get(nets.find(connection.net))
        if reached:
            joined = f", joined by assign to {reached.net}" if connection.net != reached.net else ""
            problems.append(f"trit net {connection.net} reaches kit cell {connection} "
                            f"(trit pin: {reached}{joined})")

    # VMID NET
    if MID_SUPPLY in module.declarations:
        mid = nets.find(MID_SUPPLY)
        for connection in kit_pins:
            if nets.find(connection.net) == mid:
                problems.append(f"{MID_SUPPLY} net touches kit cell {connection} (on {connection.net})")
        for rail in RAILS:
            if rail in module.declarations and nets.find(rail) == mid:
                problems.append(f"{MID_SUPPLY} is joined to {rail} by assign")
        for name in list(nets.parent):
            if constant(name) and nets.find(name) == mid:
                problems.append(f"{MID_SUPPLY} is tied to the constant {name} by assign")

    return Result(module.name, len(module.instances), our_cells, kit_cells, len(trit), mid_pins, open_outputs,
                  problems)


def check_file(path):
    return check(read(path), Path(path))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tritbank.blockcheck",
        description="Check a routed block netlist (OpenROAD write_verilog -include_pwr_gnd): "
                    "no kit cell on a trit net, and every VMID pin on the net VMID.")
    parser.add_argument("--netlist", required=True, help="flat structural Verilog with power pins")
    options = parser.parse_args(argv)

    try:
        result = check_file(options.netlist)
    except BlockCheckError as error:
        print(f"blockcheck: {error}", file=sys.stderr)
        print(f"blockcheck: FAIL, {options.netlist} could not be read", file=sys.stderr)
        return 1
    if result.problems:
        for problem in result.problems:
            print(f"blockcheck: {problem}", file=sys.stderr)
        print(f"blockcheck: FAIL, {result.module} in {options.netlist} (problems: {len(result.problems)})",
              file=sys.stderr)
        return 1

    print(f"blockcheck: {result.module} in {options.netlist}")
    print(f"blockcheck: instances {result.instances}, tritbank cells {result.ours}, kit cells {result.kit}, "
          f"trit nets {result.trit_nets}, {MID_SUPPLY} pins {result.mid_pins} (all on {MID_SUPPLY})")
    if result.open_outputs:
        print(f"blockcheck: open outputs: {', '.join(result.open_outputs)}")
    print("blockcheck: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
