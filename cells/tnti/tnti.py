"""Negative ternary inverter: strong pull-down against an hvt pull-up, and a long always-on nfet off in sleep."""

import sys

from tritbank import template
from tritbank.draw import (LI_LICON_END, LI_SPACE, LICON, PAD_HALF_LONG, STRIP_X0, CellLayout, Gate, Strip, snap)
from tritbank.rules import rule

DIFF_SPACE = rule("difftap.3")
DIFF_EXTENSION = rule("poly.7")
LICON_GATE = rule("licon.11")
MID_Y = template.GATE_CONTACT_Y


def tnti(name="tnti_1", pull_down=(0.65, 0.5), fingers=1, pull_up=(0.65, 0.35), always_on=(0.42, 6.0)):
    """fingers x nfet_01v8 pull_down (W, L) in parallel, pfet_01v8_hvt pull_up (W, L), and an always-on nfet
    always_on (W, L) from Y to VGND with its gate on SLEEP_B."""
    wn, ln = pull_down
    wp, lp = pull_up
    wa, la = always_on
    x0 = STRIP_X0

    # PULL-DOWN FINGERS
    # The fingers end on a Y contact, which the always-on nfet shares.
    drawing = CellLayout(name, 0)
    nets = ["Y", "VGND"] if fingers % 2 == 0 else ["VGND", "Y"]
    items = [("c", nets[0])]
    for finger in range(fingers):
        items += [("g", Gate("A", ln, "nfet_01v8")), ("c", nets[(finger + 1) % 2])]
    down = drawing.strip("n", wn, x0, items)
    up = drawing.strip("p", wp, x0, [("c", "VPWR"), ("g", Gate("A", lp, "pfet_01v8_hvt")), ("c", "Y")])

    # ALWAYS-ON PULL-DOWN
    # Its diffusion starts inside the last contact of the fingers, so that the two share it. Its gate keeps
    # poly.4 from the wider diffusion of the fingers, which ends licon.5a past that contact.
    last = down.contacts[len(items) - 1]
    offset = max(LICON_GATE, rule("licon.5a") + rule("poly.4")) if wa < wn else LICON_GATE
    holder = drawing.strip_from(Strip("n", wa, snap(last[1] + offset - DIFF_EXTENSION),
                                      [("g", Gate("SLEEP_B", la, "nfet_01v8")), ("c", "VGND")]))

    # SLEEP_B CONTACT
    # over the always-on gate, beyond the Y bar
    gate = holder.gates[0]
    sleep_x = snap(max(gate.x0 + PAD_HALF_LONG, last[1] + LI_LICON_END + LI_SPACE + LICON / 2 + LI_LICON_END))
    if sleep_x + PAD_HALF_LONG > gate.x1:
        raise ValueError(f"{name}: the always-on gate is too short to take its contact beyond the Y bar")
    drawing.width = template.width_for(max(holder.x1, up.x1) + DIFF_SPACE / 2)
    drawing.draw_template()

    # INPUT A AND RAILS
    drawing.inverter_input(up, down)
    bar_y = snap(down.y1 + rule("poly.4"))
    fingers_at = down.gates
    drawing.rect("poly", fingers_at[0].x0, bar_y, fingers_at[-1].x1, bar_y + rule("poly.1a"))
    for strip, index, net in [(up, 0, "VPWR"), (holder, 1, "VGND")] + [
            (down, index, "VGND") for index, item in enumerate(items) if item == ("c", "VGND")]:
        low, bottom, high, top = drawing.contact_li(strip, index)
        drawing.to_rail(low, high, top if net == "VPWR" else bottom, net)

    # INPUT SLEEP_B
    drawing.rect("poly", sleep_x - PAD_HALF_LONG, holder.y1, sleep_x + PAD_HALF_LONG, MID_Y)
    pad = drawing.poly_contact(sleep_x, MID_Y, vertical=False)
    drawing.pin("SLEEP_B", "li1", *pad)

    # OUTPUT Y
    columns = [drawing.contact_li(up, 2)]
    columns += [drawing.contact_li(down, index) for index, item in enumerate(items) if item == ("c", "Y")]
    drawing.bar("Y", columns)
    return drawing


if __name__ == "__main__":
    out, name = sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "tnti_1"
    tnti(name).write(out)
