"""Positive ternary inverter: lvt pull-up against a long pull-down, and a long always-on pfet off in sleep."""

import sys

from tritbank import template
from tritbank.draw import (JOIN, LI_LICON_END, LI_SPACE, LI_WIDTH, LICON, LICON_DIFF_END, LICON_GATE, PAD_HALF_LONG,
                           POLY_WIDTH, CellLayout, Gate, Strip, snap)
from tritbank.rules import ALLOWED_SIZES, rule

LVT_ENCLOSURE = rule("lvtn.4b")
LVT_HVTP = rule("lvtn.9")
LVT_NWELL = rule("lvtn.10")
HVTP_GATE = rule("hvtp.3")
HVTP_SPACE = rule("hvtp.4")
HVTP_WIDTH = rule("hvtp.1")
DIFF_SPACE = rule("difftap.3")
NWELL_PDIFF = rule("difftap.8")
PSDM_PDIFF = rule("psd.5a")
MID_Y = template.GATE_CONTACT_Y
CONTACT_TO_GATE = LICON_DIFF_END + LICON + LICON_GATE  # strip edge to first gate

# The lvt gate must keep lvtn.9 from the hvtp that stays along the top of the
# cell, which is where the next row's hvtp meets ours. That leaves no room in
# the normal pfet row, so the lvt strip sits lower, in a local step of nwell
# and psdm. Its fingers have the narrowest pfet width.
LVT_W = min(size.w for size in ALLOWED_SIZES if size.model == "pfet_01v8_lvt")
LVT_TOP = template.HEIGHT - HVTP_WIDTH - LVT_HVTP - LVT_ENCLOSURE
LVT_BOTTOM = snap(LVT_TOP - LVT_W)
# Y bar, one li1 space below the contacts of the lvt strip
BAR_Y = snap(LVT_BOTTOM + (LVT_W - LICON) / 2 - LI_LICON_END - LI_SPACE - LI_WIDTH)


class LowStrip(Strip):
    @property
    def y0(self):
        return LVT_BOTTOM


def tpti(name="tpti_1", fingers=2, pull_up_l=0.35, pull_down=(0.42, 3.0), always_on=(0.42, 5.0),
         always_on_model="pfet_01v8_hvt"):
    """fingers x pfet_01v8_lvt 0.42/pull_up_l in parallel, nfet_01v8 pull_down (W, L), and an always-on pfet
    always_on (W, L) from VPWR to Y with its gate on SLEEP."""
    wn, ln = pull_down
    wa, la = always_on
    drawing = CellLayout(name, 0)

    # LVT PULL-UP
    contact_x = snap(template.SITE_WIDTH)
    # the nwell step starts at the window, and the step of a flipped neighbour
    # mirrors it across the cell side
    window_left = snap(max(contact_x + PAD_HALF_LONG, rule("nwell.2a") / 2))
    lvt_x0 = snap(window_left + LVT_HVTP + LVT_ENCLOSURE - CONTACT_TO_GATE)
    items = [("c", "VPWR")]
    for finger in range(fingers):
        items += [("g", Gate("A", pull_up_l, "pfet_01v8_lvt")), ("c", "Y" if finger % 2 == 0 else "VPWR")]
    switch = drawing.strip_from(LowStrip("p", LVT_W, lvt_x0, items))
    gates = switch.gates
    lvt = (snap(gates[0].x0 - LVT_ENCLOSURE), snap(gates[-1].x1 + LVT_ENCLOSURE))
    window = (snap(lvt[0] - LVT_HVTP), snap(lvt[1] + LVT_HVTP))

    # ALWAYS-ON PULL-UP
    # It sits in the pfet row beyond the window, where the hvtp band covers its gate, unless it is drawn in
    # another flavour, which then takes a window of its own.
    holder_x0 = snap(max(switch.x1 + DIFF_SPACE, window[1] + HVTP_GATE - CONTACT_TO_GATE))
    holder = drawing.strip("p", wa, holder_x0, [("c", "Y"), ("g", Gate("SLEEP", la, always_on_model)), ("c", "VPWR")])
    cutouts = [window]
    if always_on_model != "pfet_01v8_hvt":
        gate = holder.gates[0]
        cutouts.append((snap(gate.x0 - HVTP_SPACE), snap(gate.x1 + HVTP_SPACE)))

    # PULL-DOWN
    down_x0 = snap(gates[0].x0 - CONTACT_TO_GATE)
    down = drawing.strip("n", wn, down_x0, [("c", "VGND"), ("g", Gate("A", ln, "nfet_01v8")), ("c", "Y")])

    # SLEEP CONTACT
    # under the always-on gate, beyond the end of the Y bar and the pull-down's Y contact
    sleep_gate = holder.gates[0]
    y_end = drawing.contact_li(down, 2)[2]
    sleep_x = snap(max(sleep_gate.x0 + PAD_HALF_LONG, y_end + LI_SPACE + LICON / 2 + LI_LICON_END))
    if sleep_x + PAD_HALF_LONG > sleep_gate.x1:
        raise ValueError(f"{name}: the always-on gate is too short to take its contact beyond the Y bar")
    drawing.width = template.width_for(max(down.x1, holder.x1, sleep_x + PAD_HALF_LONG) + DIFF_SPACE / 2)

    # TEMPLATE WITH THE LVT WINDOW
    # A window that would leave a piece of hvtp narrower than hvtp.1 takes that piece in.
    merged = [list(cutouts[0])]
    for left, right in cutouts[1:]:
        if left - merged[-1][1] < HVTP_WIDTH:
            merged[-1][1] = right
        else:
            merged.append([left, right])
    if drawing.width - merged[-1][1] < HVTP_WIDTH:
        merged[-1][1] = drawing.width
    cutouts = [tuple(window) for window in merged]
    nwell_step = (snap(lvt[0] - LVT_NWELL), snap(lvt[1] + LVT_NWELL))
    drawing.draw_template(hvtp_cutouts=cutouts, hvtp_window_top=template.HEIGHT - HVTP_WIDTH,
                          npc_cutouts=[(switch.x0, switch.x1)])
    drawing.rect("lvtn", lvt[0], switch.y0 - LVT_ENCLOSURE, lvt[1], switch.y1 + LVT_ENCLOSURE)
    drawing.rect("nwell", nwell_step[0], switch.y0 - NWELL_PDIFF, nwell_step[1], template.NWELL_Y[0] + JOIN)
    drawing.rect("psdm", switch.x0 - PSDM_PDIFF, switch.y0 - PSDM_PDIFF, switch.x1 + PSDM_PDIFF,
                 template.PSDM_Y[0] + JOIN)
    if switch.y0 - NWELL_PDIFF - down.y1 < rule("difftap.9"):
        raise ValueError(f"{name}: nwell step too close to the pull-down")

    # INPUT A
    bar_y = snap(switch.y1 + rule("poly.4"))
    for left, right in zip(gates, gates[1:]):
        drawing.rect("poly", left.x0, bar_y, right.x1, bar_y + rule("poly.1a"))
    drawing.rect("poly", gates[0].x0, down.y1, gates[0].x1, switch.y0)
    pad = drawing.poly_contact(contact_x, MID_Y, vertical=False)
    drawing.rect("poly", contact_x, MID_Y - POLY_WIDTH / 2, gates[0].x0 + JOIN, MID_Y + POLY_WIDTH / 2)
    drawing.pin("A", "li1", *pad)

    # INPUT SLEEP
    drawing.rect("poly", sleep_x - PAD_HALF_LONG, MID_Y, sleep_x + PAD_HALF_LONG, holder.y0)
    pad = drawing.poly_contact(sleep_x, MID_Y, vertical=False)
    drawing.pin("SLEEP", "li1", *pad)

    # RAILS
    rails = [(down, 0, "VGND"), (holder, 2, "VPWR")]
    rails += [(switch, index, "VPWR") for index, item in enumerate(items) if item == ("c", "VPWR")]
    for strip, index, net in rails:
        x_0, y_0, x_1, y_1 = drawing.contact_li(strip, index)
        drawing.to_rail(x_0, x_1, y_1 if net == "VPWR" else y_0, net)

    # OUTPUT Y
    columns = [drawing.contact_li(switch, index) for index, item in enumerate(items) if item == ("c", "Y")]
    columns += [drawing.contact_li(holder, 0), drawing.contact_li(down, 2)]
    drawing.bar("Y", columns, BAR_Y)
    return drawing


if __name__ == "__main__":
    out, name = sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "tpti_1"
    tpti(name).write(out)
