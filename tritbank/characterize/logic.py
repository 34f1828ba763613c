"""Liberty functions: evaluation, arc senses and sensitising side inputs."""

import itertools
import re
from dataclasses import dataclass

from .errors import CharacterizeError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


def tokens(text):
    found = []
    for match in TOKEN.finditer(text.strip()):
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!'&*|+^()":
            raise CharacterizeError(f"function {text!r}: unexpected {symbol!r}")
        found.append(name or constant or symbol)
    return found


class Function:
    """A parsed Liberty function. Operators bind as ! ' then & * (or a space), then ^, then | +."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise CharacterizeError(f"function {text!r}: cannot read past {' '.join(self.tokens[self.position:])!r}")
        self.names = sorted({token for token in self.tokens if re.match(r"[A-Za-z_]", token)})

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise CharacterizeError(f"function {self.text!r} ends too early")
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while self._peek() in ("&", "*") or (self._peek() not in (None, "|", "+", "^", ")", "'")):
            if self._peek() in ("&", "*"):
                self._take()
            node = ("and", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        token = self._take()
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise CharacterizeError(f"function {self.text!r}: unbalanced parentheses")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if re.match(r"[A-Za-z_]", token):
            return ("pin", token)
        raise CharacterizeError(f"function {self.text!r}: unexpected {token!r}")

    def __call__(self, levels):
        return self._value(self.tree, levels)

    def _value(self, node, levels):
        kind = node[0]
        if kind == "const":
            return node[1]
        if kind == "pin":
            if node[1] not in levels:
                raise CharacterizeError(f"function {self.text!r} uses {node[1]}, which is no input of the cell")
            return int(bool(levels[node[1]]))
        if kind == "not":
            return 1 - self._value(node[1], levels)
        left, right = self._value(node[1], levels), self._value(node[2], levels)
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


@dataclass(frozen=True)
class Arc:
    """One input to one output, with the other inputs held at side."""

    output: str
    input: str
    side: tuple  # ((pin, level), ...), each level while the input is 0
    rises_with: int  # the input level at which the output is 1
    together: tuple = ()  # side pins that flip with the input, where it may not move alone

    def levels(self, level):
        """Every input with this one at level."""
        found = {**dict(self.side), self.input: level}
        for pin in self.together:
            found[pin] ^= level
        return found


def vectors(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


# ALLOWED INPUT STATES
def legal_check(cell):
    """A test of a full input vector against the cell's allowed states; every vector passes without them."""
    if not cell.legal:
        return lambda levels: True
    function = Function(cell.legal)
    inputs = [pin.name for pin in cell.inputs]
    unknown = [name for name in function.names if name not in inputs]
    if unknown:
        raise CharacterizeError(f"{cell.name}: legal = {cell.legal} names {', '.join(unknown)}, which is no input")
    if not any(function(levels) for levels in vectors(inputs)):
        raise CharacterizeError(f"{cell.name}: legal = {cell.legal} allows no input state")
    return lambda levels: bool(function(levels))


def states(cell):
    """Every allowed vector of all inputs."""
    allowed = legal_check(cell)
    return [levels for levels in vectors([pin.name for pin in cell.inputs]) if allowed(levels)]


def moves(cell, pin):
    """(side, together) of each way the pin can switch between two allowed states: alone, or with one other pin
    where it may not move alone, as the sign-off tool drives such pairs."""
    allowed = legal_check(cell)
    others = [other.name for other in cell.inputs if other.name != pin]
    found = []
    for side in vectors(others):
        if not allowed({**side, pin: 0}):
            continue
        if allowed({**side, pin: 1}):
            found.append((side, ()))
            continue
        found += [(side, (other,)) for other in others if allowed({**side, pin: 1, other: 1 - side[other]})]
    return found


def when(levels):
    """A Liberty condition for a set of pin levels."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items()) or "1"


def check_combinational(cell):
    inputs = [pin.name for pin in cell.inputs]
    for output, text in cell.function.items():
        unknown = [name for name in Function(text).names if name not in inputs]
        if unknown:
            raise CharacterizeError(f"{cell.name}: {output} = {text} depends on {', '.join(unknown)}; "
                                    "only combinational cells are characterised")


def arcs(cell):
    """Every sensitised (output, input, side inputs) of a combinational cell."""
    check_combinational(cell)
    inputs = [pin.name for pin in cell.inputs]
    found = []
    for output, text in cell.function.items():
        function = Function(text)
        for pin in inputs:
            for side, together in moves(cell, pin):
                arc = Arc(output, pin, tuple(side.items()), 0, together)
                low, high = function(arc.levels(0)), function(arc.levels(1))
                if low != high:
                    found.append(Arc(output, pin, arc.side, high, together))
    return found


def sense(arcs_of_pair):
    """timing_sense of the arcs that join one input to one output."""
    directions = {arc.rises_with for arc in arcs_of_pair}
    if directions == {1}:
        return "positive_unate"
    if directions == {0}:
        return "negative_unate"
    return "non_unate"
