"""Two rising-edge flip-flops on one clock driver, each a pass-gate master and slave with clocked keepers."""

import sys
from dataclasses import dataclass

from tritbank import template
from tritbank.draw import LICON, LI_LICON_END, MCON, POLY_LICON, POLY_LICON_END, CellLayout, snap
from tritbank.rules import ALLOWED_SIZES, rule

# DEVICES
LENGTH = rule("poly.1a")
WIDTH = min(size.w for size in ALLOWED_SIZES if size.model == "nfet_01v8" and size.l == LENGTH)
NFET, PFET = "nfet_01v8", "pfet_01v8_hvt"

# ROWS
# The pfet row sits as high as the rail contacts allow, so that the channel between the rows holds three
# levels of gate contacts: L just above the nfets, H just below the pfets, and MID between them.
N_Y = (template.NDIFF_BOTTOM, snap(template.NDIFF_BOTTOM + WIDTH))
P_Y = (snap(template.PDIFF_TOP_MAX - WIDTH), template.PDIFF_TOP_MAX)
PSDM_BOTTOM = snap(P_Y[0] - rule("psd.5a"))
ENDCAP = rule("poly.8")
HALF = LICON / 2
LEVEL_L = snap(N_Y[1] + rule("licon.14") + HALF)
LEVEL_H = snap(min(P_Y[0] - rule("licon.14"), PSDM_BOTTOM - rule("licon.9")) - HALF)
LEVEL_MID = snap((LEVEL_L + LEVEL_H) / 2)
NPC_Y = (snap(LEVEL_L - HALF - rule("licon.15")), snap(LEVEL_H + HALF + rule("licon.15")))
LEVELS = {"L": LEVEL_L, "MID": LEVEL_MID, "H": LEVEL_H}

# ROW CONTACTS
# The mcon of a strap keeps m1.2 from the rail's met1, with its m1.4 enclosure.
N_LICON = snap(template.LI_BOTTOM + LI_LICON_END)  # as low as the VGND li allows
P_LICON = snap((P_Y[0] + P_Y[1] - LICON) / 2)
N_MCON = snap(template.RAIL_MET1_HALF + rule("m1.2") + rule("m1.4"))
P_MCON = snap(template.HEIGHT - template.RAIL_MET1_HALF - rule("m1.2") - rule("m1.4") - MCON)
assert N_MCON + MCON <= N_LICON + LICON + LI_LICON_END
assert P_MCON >= P_LICON - LI_LICON_END

# PITCHES (centre to centre)
CONTACT_GATE = snap(HALF + rule("licon.11") + LENGTH / 2)
GATE_GATE = snap(LENGTH + rule("poly.2"))
PAD_WIDTH = snap(LICON + 2 * POLY_LICON)
PAD_HEIGHT = snap(LICON + 2 * POLY_LICON_END)
PAD_PAD = snap(PAD_WIDTH + rule("poly.2"))  # two pads whose heights overlap
PAD_LINE = snap(PAD_WIDTH / 2 + rule("poly.2") + LENGTH / 2)  # a pad beside a gate that passes it
LI_PAD = snap(LICON + 2 * LI_LICON_END)  # li of a pad on its own, along its long side
LI_COLUMN = snap(HALF + rule("li.3") + HALF)  # two li columns over licons
LI_PAIR = snap(LI_PAD + rule("li.3"))  # two pads long across, side by side
PAD_MET1 = snap(MCON / 2 + rule("m1.4"))  # met1 of an mcon, across a line through it
STRAP = rule("m1.1")
PAD_STRAP = snap(PAD_MET1 + rule("m1.2") + STRAP / 2)
M_SHIFT = LI_LICON_END  # the inverter's mcon moves off the strap beside it, inside the pad's li
BREAK = snap(HALF + rule("licon.5a") + rule("difftap.3") + rule("licon.5a") + HALF)
EDGE = snap(HALF + rule("licon.5a") + rule("difftap.3") / 2)


@dataclass
class Contact:
    n: str = None  # net of the nfet row contact, or None where the diffusion runs on
    p: str = None
    tag: str = ""


@dataclass
class Gate:
    n: str = None  # gate net over the nfet row, or None where that row has no device here
    p: str = None
    pad: str = None  # L, MID, H, or None for a gate fed by a poly bridge
    tag: str = ""

    @property
    def net(self):
        return self.n or self.p

    def reach(self, level):
        """The y range of the gate's poly from its devices to its pad."""
        pad = LEVELS[level] if level else None
        low = N_Y[0] - ENDCAP if self.n else pad - PAD_HEIGHT / 2
        high = P_Y[1] + ENDCAP if self.p else pad + PAD_HEIGHT / 2
        return snap(low), snap(high)


@dataclass
class Break:
    pad: str = None  # a bridge pad in the gap, at this level
    tag: str = ""


# ONE BIT
# The nfet row reads D [clkneg] M [clkpos] dn [Mb] G [M] Mb [clkpos] Sb [clkneg] dn2 [S] G [Sb] S, and the pfet
# row D [clkpos] M [clkneg] up [Mb] V [M] Mb [clkneg] Sb [clkpos] up2 [S] V [Sb] S. Each clocked pair is
# staggered by one column, so that no column carries both clock phases. The output inverter stands apart.
def bit_columns():
    return [
        Contact("D", "D", tag="d"),
        Gate(n="clkneg", pad="H", tag="pass"),
        Contact(n="M", tag="m_n"),
        Gate("clkpos", "clkpos", "L", tag="keep"),
        Contact(p="M", tag="m_p"),
        Gate(p="clkneg", pad="H", tag="keep_p"),
        Contact(tag="up"),
        Gate("Mb", "Mb", "MID", tag="keep_data"),
        Contact("VGND", "VPWR", tag="rail_m"),
        Gate("M", "M", "MID", tag="invert_m"),
        Contact("Mb", "Mb", tag="mb"),
        Gate(n="clkpos", pad="L", tag="pass_s"),
        Contact(n="Sb", tag="sb_n"),
        Gate("clkneg", "clkneg", "H", tag="keep_s"),
        Contact(p="Sb", tag="sb_p"),
        Gate(p="clkpos", pad="L", tag="keep_s_p"),
        Contact(tag="up_s"),
        Gate("S", "S", "H", tag="keep_data_s"),
        Contact("VGND", "VPWR", tag="rail_s"),
        Gate("Sb", "Sb", tag="invert_s"),
        Contact("S", "S", tag="s"),
        Break(pad="MID", tag="bridge"),
        Contact("VGND", "VPWR", tag="rail_q"),
        Gate("Sb", "Sb", tag="out"),
        Contact("Q", "Q", tag="q"),
    ]


BIT_GAPS = {("keep_data", "invert_m"): LI_PAIR, ("invert_m", "mb"): snap(PAD_STRAP - M_SHIFT),
            ("s", "bridge"): LI_COLUMN, ("s", "rail_q"): BREAK}


def driver_columns():
    return [
        Contact("clkneg", "clkneg", tag="neg"),
        Gate("CLK", "CLK", "MID", tag="clock"),
        Contact("VGND", "VPWR", tag="rail"),
        Gate("clkneg", "clkneg", "H", tag="second"),
        Contact("clkpos", "clkpos", tag="pos"),
    ]


def pitch(left, right):
    """Least centre distance between neighbouring columns."""
    kinds = (type(left), type(right))
    if kinds == (Contact, Contact):
        return BREAK
    if Break in kinds:
        return 0.0
    contact = left if isinstance(left, Contact) else right
    if isinstance(contact, Contact) and not (contact.n or contact.p):
        return GATE_GATE / 2
    if Contact in kinds:
        return CONTACT_GATE
    return GATE_GATE


def gate_gap(left, right):
    """Least centre distance between two gates with the columns between them."""
    low = {"L": 0, "MID": 1, "H": 2}
    if left.pad and right.pad:
        if left.pad == right.pad or abs(low[left.pad] - low[right.pad]) == 1:
            return PAD_PAD
    for pad, other in ((left.pad, right), (right.pad, left)):
        if pad:
            y0, y1 = other.reach(other.pad)
            if y0 - PAD_HEIGHT / 2 < LEVELS[pad] < y1 + PAD_HEIGHT / 2:
                return PAD_LINE
    return 0


def positions(columns, gaps=None):
    """x of each column from the first, each at the least distance that every rule and every gap in gaps
    ({(left tag, right tag): distance}) allows."""
    gaps = gaps or {}
    xs = []
    for k, column in enumerate(columns):
        x = 0.0
        if k:
            x = xs[-1] + pitch(columns[k - 1], column)
        for j in range(k):
            other = columns[j]
            if isinstance(column, Gate) and isinstance(other, Gate) and all(
                    not isinstance(between, Gate) for between in columns[j + 1:k]):
                x = max(x, xs[j] + gate_gap(other, column))
            if (other.tag, column.tag) in gaps:
                x = max(x, xs[j] + gaps[other.tag, column.tag])
        xs.append(snap(x))
    return xs


# DRAWING
class Block:
    """A run of columns placed in the cell, mirrored or not, with its nets given a suffix."""

    def __init__(self, drawing, columns, xs, origin, mirrored=False, suffix=""):
        self.drawing = drawing
        self.columns = columns
        self.xs = xs
        self.origin = origin
        self.mirrored = mirrored
        self.suffix = suffix
        self.tags = {column.tag: k for k, column in enumerate(columns)}

    def x(self, local):
        return snap(self.origin - local if self.mirrored else self.origin + local)

    def at(self, tag, offset=0.0):
        """Cell x of a tagged column, moved by offset towards the block's far end."""
        return self.x(self.xs[self.tags[tag]] + offset)

    def net(self, name):
        shared = (None, "VGND", "VPWR", "clkpos", "clkneg", "CLK")
        return name if name in shared else f"{name}{self.suffix}"

    def rect(self, layer, x0, y0, x1, y1):
        """A rectangle given in the block's own x."""
        return self.drawing.rect(layer, self.x(x0), y0, self.x(x1), y1)


def contact_li(row):
    licon = N_LICON if row == "n" else P_LICON
    return snap(licon - LI_LICON_END), snap(licon + LICON + LI_LICON_END)


def draw_rows(block):
    """Diffusion, gates and row contacts of a block; returns the drawn devices."""
    drawing = block.drawing
    columns, xs = block.columns, block.xs
    for row, (y0, y1) in (("n", N_Y), ("p", P_Y)):
        start = None
        for k, column in enumerate(columns):
            if isinstance(column, Contact) and getattr(column, row) and start is None:
                start = k
            ends = k + 1 == len(columns) or isinstance(columns[k + 1], Break) or (
                isinstance(column, Contact) and isinstance(columns[k + 1], Contact))
            if start is not None and ends:
                if not (isinstance(column, Contact) and getattr(column, row)):
                    raise ValueError(f"{drawing.name}: a {row} strip ends at {column}")
                block.rect("diff", xs[start] - HALF - rule("licon.5a"), y0, xs[k] + HALF + rule("licon.5a"), y1)
                start = None

    # GATES
    for k, column in enumerate(columns):
        if not isinstance(column, Gate):
            continue
        low, high = column.reach(column.pad)
        if column.pad is None:
            low, high = snap(N_Y[0] - ENDCAP), snap(P_Y[1] + ENDCAP)
        block.rect("poly", xs[k] - LENGTH / 2, low, xs[k] + LENGTH / 2, high)
        for row, model in (("n", NFET), ("p", PFET)):
            if getattr(column, row):
                drawing.devices.append((model, WIDTH, LENGTH))
        if column.pad:
            pad(block, xs[k], LEVELS[column.pad])

    # ROW CONTACTS
    for k, column in enumerate(columns):
        if not isinstance(column, Contact):
            continue
        for row, licon in (("n", N_LICON), ("p", P_LICON)):
            net = getattr(column, row)
            if not net:
                continue
            block.rect("licon1", xs[k] - HALF, licon, xs[k] + HALF, licon + LICON)
            low, high = contact_li(row)
            if net == "VGND":
                low = 0.0
            if net == "VPWR":
                high = template.HEIGHT
            block.rect("li1", xs[k] - HALF, low, xs[k] + HALF, high)


def pad(block, x, y):
    """Poly pad and its licon; the li that meets the licon is drawn with the net's wiring."""
    block.rect("poly", x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2, x + PAD_WIDTH / 2, y + PAD_HEIGHT / 2)
    block.rect("licon1", x - HALF, y - HALF, x + HALF, y + HALF)


def mcon(block, x, y, across=True):
    """An mcon centred on (x, y) and its met1; across puts the wider enclosure on the sides."""
    block.rect("mcon", x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
    wide, narrow = MCON / 2 + rule("m1.5"), MCON / 2 + rule("m1.4")
    half_x, half_y = (wide, narrow) if across else (narrow, wide)
    return block.rect("met1", x - half_x, y - half_y, x + half_x, y + half_y)


def met1_line(block, x0, y0, x1, y1):
    """A met1 line of the least width from (x0, y0) to (x1, y1), horizontal or vertical."""
    half = STRAP / 2
    if x0 == x1:
        return block.rect("met1", x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    if y0 == y1:
        return block.rect("met1", min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    raise ValueError("met1 lines run horizontally or vertically")


N_MCON_Y = snap(N_MCON + MCON / 2)
P_MCON_Y = snap(P_MCON + MCON / 2)
LOW_RUN = snap(LEVEL_L - HALF + STRAP / 2)  # a met1 run above the nfet contacts, under the MID pads
HIGH_RUN = snap(LEVEL_MID + MCON / 2 + rule("m1.5") + rule("m1.2") + STRAP / 2)  # a met1 run over the MID pads


def strap(block, x, low=N_MCON_Y, high=P_MCON_Y):
    """Both row contacts of a column joined on met1."""
    mcon(block, x, low)
    mcon(block, x, high)
    return met1_line(block, x, low, x, high)


def li_upright(block, x, y):
    """li over a pad licon, long upwards."""
    return block.rect("li1", x - HALF, y - HALF - LI_LICON_END, x + HALF, y + HALF + LI_LICON_END)


def li_pad(block, x, y, extra=(0.0, 0.0)):
    """li over a pad licon, long across, reaching extra further left and right in the block's x."""
    left, right = extra
    return block.rect("li1", x - HALF - LI_LICON_END - left, y - HALF, x + HALF + LI_LICON_END + right, y + HALF)


def route_bit(block):
    drawing = block.drawing
    xs = {tag: block.xs[k] for tag, k in block.tags.items()}

    # D: both row contacts on met1; the pfet contact's li reaches into the cell for the router
    # The strap is a pin as well, because the li pocket beside it leaves no room for a via to met2.
    drawing.pin(block.net("D"), "met1", *strap(block, xs["d"]))
    low, high = contact_li("n")
    n_pin = block.rect("li1", xs["d"] - HALF, low, xs["d"] + HALF, high)
    low, high = contact_li("p")
    reach = snap(xs["m_p"] - HALF - rule("li.3"))
    p_pin = block.rect("li1", xs["d"] - HALF, low, reach, high)
    for shape in (n_pin, p_pin):
        drawing.pin(block.net("D"), "li1", *shape)

    # M: the nfet contact, the pfet contact one column on, and the inverter's MID pad
    gate = xs["invert_m"]
    via = snap(gate - M_SHIFT)
    for tag, y in (("m_n", N_MCON_Y), ("m_p", P_MCON_Y)):
        mcon(block, xs[tag], y)
        met1_line(block, xs[tag], y, xs[tag], LOW_RUN)
    met1_line(block, xs["m_n"], LOW_RUN, via, LOW_RUN)
    li_pad(block, gate, LEVEL_MID)
    mcon(block, via, LEVEL_MID, across=False)
    met1_line(block, via, LOW_RUN, via, LEVEL_MID)

    # MB: the keeper's MID pad, over the inverter's pad, to the strap
    gate = xs["keep_data"]
    li_pad(block, gate, LEVEL_MID)
    mcon(block, gate, LEVEL_MID, across=False)
    strap(block, xs["mb"])
    met1_line(block, gate, LEVEL_MID, gate, HIGH_RUN)
    met1_line(block, gate, HIGH_RUN, xs["mb"], HIGH_RUN)

    # SB: the nfet contact, the pfet contact, and the bridge pad in the break
    bridge = xs["bridge"]
    for tag, y in (("sb_n", N_MCON_Y), ("sb_p", P_MCON_Y)):
        mcon(block, xs[tag], y)
        met1_line(block, xs[tag], y, xs[tag], LOW_RUN)
    level = LEVELS[block.columns[block.tags["bridge"]].pad]
    met1_line(block, xs["sb_n"], LOW_RUN, bridge, LOW_RUN)
    pad(block, bridge, level)
    li_upright(block, bridge, level)
    mcon(block, bridge, level, across=False)
    met1_line(block, bridge, LOW_RUN, bridge, level)
    block.rect("poly", xs["invert_s"] - LENGTH / 2, level - LENGTH / 2, xs["out"] + LENGTH / 2, level + LENGTH / 2)
    if xs["out"] - bridge < PAD_LINE:  # fill the notch between the pad and the output gate
        block.rect("poly", bridge, level - PAD_HEIGHT / 2, xs["out"], level + PAD_HEIGHT / 2)

    # S: the keeper's H pad to the column of the inverter's contacts
    li_pad(block, xs["keep_data_s"], LEVEL_H, (0.0, xs["s"] - xs["keep_data_s"]))
    block.rect("li1", xs["s"] - HALF, contact_li("n")[0], xs["s"] + HALF, contact_li("p")[1])

    # Q: both row contacts on li
    shape = block.rect("li1", xs["q"] - HALF, contact_li("n")[0], xs["q"] + HALF, contact_li("p")[1])
    drawing.pin(block.net("Q"), "li1", *shape)


def route_driver(block):
    drawing = block.drawing
    xs = {tag: block.xs[k] for tag, k in block.tags.items()}
    strap(block, xs["neg"])
    strap(block, xs["pos"])
    block.rect("li1", xs["neg"] - HALF, LEVEL_H - HALF, xs["neg"] + HALF, contact_li("p")[0] + LI_LICON_END)
    block.rect("li1", xs["pos"] - HALF, contact_li("n")[1] - LI_LICON_END, xs["pos"] + HALF, LEVEL_L + HALF)
    shape = li_pad(block, xs["clock"], LEVEL_MID, (0.0, xs["rail"] - xs["clock"]))
    drawing.pin("CLK", "li1", *shape)


def tdff2(name="tdff2_1"):
    bit, driver = bit_columns(), driver_columns()
    bit_xs, driver_xs = positions(bit, BIT_GAPS), positions(driver)
    span = bit_xs[-1]
    drawing = CellLayout(name, 0)
    first = snap(EDGE)
    blocks = [Block(drawing, bit, bit_xs, snap(first + span), mirrored=True, suffix="0")]
    driver_origin = snap(first + span + BREAK)
    blocks.append(Block(drawing, driver, driver_xs, driver_origin))
    blocks.append(Block(drawing, bit, bit_xs, snap(driver_origin + driver_xs[-1] + BREAK), suffix="1"))
    drawing.width = template.width_for(blocks[-1].origin + span + EDGE)

    # CENTRE THE COLUMNS ON THE SITES
    slack = snap((drawing.width - blocks[-1].origin - span - EDGE) / 2)
    for block in blocks:
        block.origin = snap(block.origin + slack)

    for block in blocks:
        draw_rows(block)
    route_bit(blocks[0])
    route_driver(blocks[1])
    route_bit(blocks[2])

    # CLOCK TRACKS ON LI
    for net, level in (("clkpos", "L"), ("clkneg", "H")):
        xs = [block.x(x) for block in blocks for column, x in zip(block.columns, block.xs)
              if isinstance(column, Gate) and column.net == net and column.pad == level]
        y = LEVELS[level]
        drawing.rect("li1", min(xs) - HALF - LI_LICON_END, y - HALF, max(xs) + HALF + LI_LICON_END, y + HALF)

    # TEMPLATE
    pads = [block.x(x) for block in blocks for column, x in zip(block.columns, block.xs) if column_pad(column)]
    # The psdm band keeps its template height at the cell sides and rises over the H pads.
    high = [block.x(x) for block in blocks for column, x in zip(block.columns, block.xs) if column_pad(column) == "H"]
    keep = HALF + rule("licon.9")
    drawing.draw_template(psdm_cutouts=[(snap(min(high) - keep), snap(max(high) + keep))], psdm_window_bottom=PSDM_BOTTOM)
    reach = HALF + rule("licon.15")
    drawing.rect("npc", min(pads) - reach, NPC_Y[0], max(pads) + reach, NPC_Y[1])
    return drawing


def column_pad(column):
    return getattr(column, "pad", None)


if __name__ == "__main__":
    out, name = sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "tdff2_1"
    tdff2(name).write(out)
