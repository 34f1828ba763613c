"""Cells of the library: pins, functions and where their views live."""

from dataclasses import dataclass, field

LIBRARY = "tritbank"

SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]
MID_SUPPLY = "VMID"  # held at VPWR/2 at every corner


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str  # input, output
    kind: str = "binary"  # binary, trit


@dataclass(frozen=True)
class Flop:
    """One rising-edge flip-flop: its state variable, the pin it takes on the clock, and the pin that shows it."""

    state: str  # IQ
    data: str  # D
    output: str  # Q


@dataclass(frozen=True)
class Cell:
    name: str
    family: str
    pins: tuple
    function: dict  # output pin -> Liberty function at the rails
    description: str
    # trit functions of the bit pair: output -> expression over the P and N bits
    trit_model: dict = field(default_factory=dict)
    mid_supply: bool = False  # the cell has a VMID pin
    clock: str = None  # rising-edge clock pin of a sequential cell
    flops: tuple = ()  # Flop of each bit on the clock
    order: tuple = ()  # port order where it is not the sorted one (kit cells)
    legal: str = None  # Liberty expression of the allowed input states, where some are not
    alone: dict = field(default_factory=dict)  # data pin -> levels of the other data pins while it moves alone

    @property
    def inputs(self):
        return [p for p in self.pins if p.direction == "input"]

    @property
    def outputs(self):
        return [p for p in self.pins if p.direction == "output"]

    @property
    def supplies(self):
        return SUPPLIES + ([MID_SUPPLY] if self.mid_supply else [])

    @property
    def ports(self):
        """Port order of the schematic, the extracted netlist and the LEF."""
        if self.order:
            return list(self.order)
        return sorted([p.name for p in self.pins] + self.supplies)

    @property
    def sequential(self):
        return bool(self.flops)

    @property
    def folder(self):
        return f"cells/{self.family}"


# A trit change that moves one bit of the pair moves P with N at 0 (between 0 and +1) or N with P at 1 (between -1
# and 0), so a flop pair is characterised with each bit alone at those levels.
TRIT_PAIR_ALONE = {"D0": {"D1": 0}, "D1": {"D0": 1}}

CELLS = {
    "tpti_1": Cell(
        name="tpti_1",
        family="tpti",
        pins=(Pin("A", "input", "trit"), Pin("SLEEP", "input"), Pin("Y", "output")),
        function={"Y": "!A"},
        description="positive ternary inverter, Y = 1 unless A = +1",
        trit_model={"Y": "A_P"},
    ),
    "tnti_1": Cell(
        name="tnti_1",
        family="tnti",
        pins=(Pin("A", "input", "trit"), Pin("SLEEP_B", "input"), Pin("Y", "output")),
        function={"Y": "!A"},
        description="negative ternary inverter, Y = 1 only when A = -1",
        trit_model={"Y": "A_N"},
    ),
    "tsti_1": Cell(
        name="tsti_1",
        family="tsti",
        pins=(Pin("A", "input", "trit"), Pin("SLEEP", "input"), Pin("SLEEP_B", "input"), Pin("Y", "output", "trit")),
        function={"Y": "!A"},
        description="simple ternary inverter, Y = -A, with its mid level from VMID",
        trit_model={"Y_P": "!A_N", "Y_N": "!A_P"},
        mid_supply=True,
        legal="SLEEP ^ SLEEP_B",
    ),
    "tdrv_1": Cell(
        name="tdrv_1",
        family="tdrv",
        pins=(Pin("N", "input"), Pin("P", "input"), Pin("Y", "output", "trit")),
        function={"Y": "!P"},
        description="bit pair to trit, Y at VPWR for (P, N) = (0, 0), at VGND for (1, 1) and at VMID otherwise",
        trit_model={"Y_P": "P", "Y_N": "N"},
        mid_supply=True,
        legal="!(P ^ N)",
    ),
    "tdff2_1": Cell(
        name="tdff2_1",
        family="tdff2",
        pins=(Pin("CLK", "input"), Pin("D0", "input"), Pin("D1", "input"), Pin("Q0", "output"), Pin("Q1", "output")),
        function={"Q0": "IQ0", "Q1": "IQ1"},
        description="two rising-edge D flip-flops on one clock driver, storing a trit as its bit pair",
        clock="CLK",
        flops=(Flop("IQ0", "D0", "Q0"), Flop("IQ1", "D1", "Q1")),
        alone=TRIT_PAIR_ALONE,
    ),
}


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; known: {', '.join(sorted(CELLS))}") from None
