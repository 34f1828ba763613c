"""Drawing primitives for row cells: rectangles, contacts, transistor strips."""

from dataclasses import dataclass, field

import gdstk

from tritbank import template
from tritbank.rules import GRID, LAYERS, check_size, rule

# CONTACT GEOMETRY
LICON = rule("licon.1")
LICON_SPACE = rule("licon.2")
LICON_DIFF_END = rule("licon.5a")  # diff past a contact at a strip end
LICON_DIFF_SIDE = rule("licon.5c")  # diff past a contact across the strip
LICON_GATE = rule("licon.11")
POLY_LICON = rule("licon.8")
POLY_LICON_END = rule("licon.8a")
NPC_LICON = rule("licon.15")
LI_LICON_END = rule("li.5")
LI_WIDTH = rule("li.1")
LI_SPACE = rule("li.3")
MCON = rule("ct.1")
ENDCAP = rule("poly.8")
POLY_SPACE = rule("poly.2")
DIFF_EXTENSION = rule("poly.7")
VIA = rule("via.1a")
POLY_WIDTH = rule("poly.1a")
PAD_HALF = LICON / 2 + POLY_LICON  # poly pad, across its short side
PAD_HALF_LONG = LICON / 2 + POLY_LICON_END
JOIN = 2 * GRID  # overlap that merges two shapes of one layer
# left end of a strip that starts the cell: diff, and the input pad left of
# the first gate, keep half their spacing rule from the cell side
STRIP_X0 = round(max(rule("difftap.3") / 2,
                     POLY_SPACE / 2 + PAD_HALF_LONG - LICON_DIFF_END - LICON / 2), 3)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass
class Gate:
    net: str
    l: float
    model: str
    x0: float = 0.0

    @property
    def x1(self):
        return snap(self.x0 + self.l)


@dataclass
class Strip:
    """One diffusion strip of a row: contacts and gates from left to right.

    items: ("c", net) a contacted node, ("c", net, count) one with at most
    count licons from the low end of the column, ("g", Gate) a gate, ("s",
    length) an uncontacted node of at least `length` between two gates.
    """
    row: str  # "n" or "p"
    w: float
    x0: float
    items: list
    contacts: dict = field(default_factory=dict)  # item index -> (x0, x1)
    x1: float = 0.0

    @property
    def y0(self):
        return template.NDIFF_BOTTOM if self.row == "n" else template.PDIFF_BOTTOM

    @property
    def y1(self):
        return snap(self.y0 + self.w)

    @property
    def gates(self):
        return [item[1] for item in self.items if item[0] == "g"]


class CellLayout:
    def __init__(self, name, width):
        self.name = name
        self.width = width
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.devices = []  # (model, w, l) of each drawn gate

    # PRIMITIVES
    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"{self.name}: empty {layer} rectangle")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        layer_number, datatype = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=datatype))

    def pin(self, net, layer, x0, y0, x1, y1):
        """A pin shape on `layer` with its label at the centre."""
        self.rect(f"{layer}.pin", x0, y0, x1, y1)
        self.label(f"{layer}.label", net, (x0 + x1) / 2, (y0 + y1) / 2)

    # TEMPLATE
    def draw_template(self, hvtp_cutouts=(), hvtp_window_top=None, npc_cutouts=(), psdm_cutouts=(), psdm_window_bottom=None):
        """The row template; hvtp, npc and psdm lose the given x ranges.

        An hvtp window ends at hvtp_window_top, so that a strip of hvtp stays
        along the top edge where the next row's hvtp meets it. A psdm window
        ends at psdm_window_bottom, and the psdm above it stays.
        """
        for layer, x0, y0, x1, y1 in template.edges(self.width):
            if layer == "hvtp" and hvtp_cutouts:
                top = hvtp_window_top or y1
                self._band("hvtp", y0, top, hvtp_cutouts)
                if top < y1:
                    if round((y1 - top) / GRID) < round(rule("hvtp.1") / GRID):
                        raise ValueError(f"{self.name}: hvtp strip above the window is under hvtp.1")
                    self.rect("hvtp", x0, top, x1, y1)
            elif layer == "psdm" and psdm_cutouts:
                bottom = psdm_window_bottom or y0
                self._band("psdm", y0, bottom, psdm_cutouts)
                if bottom < y1:
                    self.rect("psdm", x0, bottom, x1, y1)
            elif layer == "npc" and npc_cutouts:
                self._band("npc", y0, y1, npc_cutouts)
            else:
                self.rect(layer, x0, y0, x1, y1)

        x = template.RAIL_MCON_OFFSET
        while x + MCON <= self.width:
            for y in (0.0, template.HEIGHT):
                self.rect("mcon", x, y - MCON / 2, x + MCON, y + MCON / 2)
            x = snap(x + template.RAIL_MCON_PITCH)

        top = template.HEIGHT
        self.pin("VGND", "met1", 0, -template.RAIL_MET1_HALF, self.width, template.RAIL_MET1_HALF)
        self.pin("VPWR", "met1", 0, top - template.RAIL_MET1_HALF, self.width, top + template.RAIL_MET1_HALF)
        x0, y0, x1, y1 = template.WELL_PIN
        self.label("nwell.label", "VPB", (x0 + x1) / 2, top - (y0 + y1) / 2)
        self.rect("nwell.pin", x0, top - y1, x1, top - y0)
        self.label("pwell.label", "VNB", (x0 + x1) / 2, (y0 + y1) / 2)
        self.rect("pwell.pin", x0, y0, x1, y1)

    def _band(self, layer, y0, y1, cutouts):
        """A full-width band less the given x ranges."""
        least = {"hvtp": rule("hvtp.1"), "npc": rule("npc.1"), "psdm": rule("psd.1")}[layer]
        edges = [0.0]
        for x0, x1 in sorted(cutouts):
            edges += [x0, x1]
        edges.append(self.width)
        for left, right in zip(edges[0::2], edges[1::2]):
            steps = round((right - left) / GRID)
            if steps >= round(least / GRID):
                self.rect(layer, left, y0, right, y1)
            elif steps > 0:
                raise ValueError(f"{self.name}: {layer} sliver {left}..{right}")

    # TRANSISTORS
    def strip(self, row, w, x0, items):
        """Draw a diffusion strip; returns the Strip with contact and gate positions."""
        return self.strip_from(Strip(row, w, x0, items))

    def strip_from(self, strip):
        x0, items = strip.x0, strip.items
        x = x0 + LICON_DIFF_END if items[0][0] == "c" else x0 + DIFF_EXTENSION
        previous = None
        for index, item in enumerate(items):
            kind = item[0]
            if kind == "c":
                if previous == "g":
                    x += LICON_GATE
                strip.contacts[index] = (snap(x), snap(x + LICON))
                self._contact_column(strip, x, item[2] if len(item) > 2 else None)
                x += LICON
            elif kind == "g":
                gate = item[1]
                if previous == "c":
                    x += LICON_GATE
                gate.x0 = snap(x)
                self._gate(strip, gate)
                x += gate.l
            elif kind == "s":
                x += max(item[1], POLY_SPACE)
            previous = kind
        x += LICON_DIFF_END if previous == "c" else DIFF_EXTENSION
        strip.x1 = snap(x)
        self.rect("diff", x0, strip.y0, strip.x1, strip.y1)
        return strip

    @staticmethod
    def _column(strip, limit=None):
        """Bottom and count of the licons in a contact column, centred unless limited."""
        low = max(strip.y0 + LICON_DIFF_SIDE, template.LI_BOTTOM + LI_LICON_END)
        high = min(strip.y1 - LICON_DIFF_SIDE, template.LI_TOP - LI_LICON_END)
        count = max(1, int((high - low + LICON_SPACE + 1e-9) // (LICON + LICON_SPACE)))
        if limit is not None and limit < count:
            count = limit
            height = count * LICON + (count - 1) * LICON_SPACE
            return snap(low), count, height
        height = count * LICON + (count - 1) * LICON_SPACE
        return snap((low + high - height) / 2), count, height

    def _contact_column(self, strip, x, limit=None):
        bottom, count, height = self._column(strip, limit)
        for k in range(count):
            y = bottom + k * (LICON + LICON_SPACE)
            self.rect("licon1", x, y, x + LICON, y + LICON)
        self.rect("li1", x, bottom - LI_LICON_END, x + LICON, bottom + height + LI_LICON_END)

    def _gate(self, strip, gate):
        check_size(gate.model, strip.w, gate.l)
        self.devices.append((gate.model, strip.w, gate.l))
        self.rect("poly", gate.x0, strip.y0 - ENDCAP, gate.x1, strip.y1 + ENDCAP)

    def contact_li(self, strip, index):
        """li1 column (x0, y0, x1, y1) over a strip's contact."""
        x0, x1 = strip.contacts[index]
        item = strip.items[index]
        bottom, count, height = self._column(strip, item[2] if len(item) > 2 else None)
        return (x0, snap(bottom - LI_LICON_END), x1, snap(bottom + height + LI_LICON_END))

    def poly_contact(self, xc, yc, vertical=True):
        """Licon on a poly pad with its npc; returns the li1 pad."""
        half = LICON / 2
        self.rect("licon1", xc - half, yc - half, xc + half, yc + half)
        ex, ey = (POLY_LICON, POLY_LICON_END) if vertical else (POLY_LICON_END, POLY_LICON)
        self.rect("poly", xc - half - ex, yc - half - ey, xc + half + ex, yc + half + ey)
        npc = half + NPC_LICON
        self.rect("npc", xc - npc, yc - npc, xc + npc, yc + npc)
        if vertical:
            return self.rect("li1", xc - half, yc - half - LI_LICON_END, xc + half, yc + half + LI_LICON_END)
        return self.rect("li1", xc - half - LI_LICON_END, yc - half, xc + half + LI_LICON_END, yc + half)

    def inverter_input(self, up, down, net="A"):
        """Join the first gates of a pfet and an nfet strip that start together,
        with the input contact in the npc band left of them."""
        gate_n, gate_p = down.gates[0], up.gates[0]
        self.rect("poly", gate_n.x0, down.y1, min(gate_n.x1, gate_p.x1), up.y0)
        contact_x = snap((up.contacts[0][0] + up.contacts[0][1]) / 2)
        y = template.GATE_CONTACT_Y
        pad = self.poly_contact(contact_x, y, vertical=False)
        self.rect("poly", contact_x, y - POLY_WIDTH / 2, gate_n.x0 + JOIN, y + POLY_WIDTH / 2)
        self.pin(net, "li1", *pad)

    def source_rails(self, up, down):
        """The first contact of each strip to its rail."""
        for strip, net in ((down, "VGND"), (up, "VPWR")):
            x0, y0, x1, y1 = self.contact_li(strip, 0)
            self.to_rail(x0, x1, y1 if net == "VPWR" else y0, net)

    def bar(self, net, columns, y0=None):
        """A horizontal li1 bar at y0 joining contact columns, drawn as the net's pin."""
        if y0 is None:
            y0 = snap(template.GATE_CONTACT_Y - LI_WIDTH / 2)
        for x0, low, x1, high in columns:
            self.rect("li1", x0, min(low, y0), x1, max(high, y0 + LI_WIDTH))
        shape = self.rect("li1", min(c[0] for c in columns), y0, max(c[2] for c in columns), y0 + LI_WIDTH)
        self.pin(net, "li1", *shape)
        return shape

    def to_rail(self, x0, x1, y, net):
        """li1 from height y to the rail band of `net`."""
        if net == "VPWR":
            return self.rect("li1", x0, y, x1, template.HEIGHT)
        if net == "VGND":
            return self.rect("li1", x0, 0, x1, y)
        raise ValueError(f"{net} is not a rail")

    # OUTPUT
    def write(self, path):
        self.library.write_gds(str(path))
