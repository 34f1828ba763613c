"""Negative ternary inverter: strong pull-down against an hvt pull-up, and a long always-on nfet off in sleep."""

import sys

from tritbank import template
from tritbank.draw import (LI_LICON_END, LI_SPACE, LICON, PAD_HALF_LONG, POLY_SPACE, STRIP_X0, CellLayout, Gate,
                           Strip, snap)
from tritbank.rules import rule

DIFF_SPACE = rule("difftap.3")
DIFF_EXTENSION = rule("poly.7")
LICON_GATE = rule("licon.11")
MID_Y = template.GATE_CONTACT_Y


def tnti(name="tnti_1", pull_down=(0.65, 1.0), fingers=1, pull_up=(1.0, 1.5), always_on=(0.42, 12.0),
         pull_up_fingers=2):
    """fingers x nfet_01v8 pull_down (W, L) in parallel, pull_up_fingers x pfet_01v8_hvt pull_up (W, L) in
    parallel, and an always-on nfet always_on (W, L) from Y to VGND with its gate on SLEEP_B."""
    wn, ln = pull_down
    wp, lp = pull_up
    wa, la = always_on
    x0 = STRIP_X0
    if fingers % 2 == 0:
        # An even count starts the strip on a Y contact, whose li column would cross the A pad.
        raise ValueError(f"{name}: {fingers} pull-down fingers; only an odd count is drawn")

    # PULL-DOWN FINGERS
    # The fingers end on a Y contact, which the always-on nfet shares.
    drawing = CellLayout(name, 0)
    nets = ["Y", "VGND"] if fingers % 2 == 0 else ["VGND", "Y"]
    items = [("c", nets[0])]
    for finger in range(fingers):
        items += [("g", Gate("A", ln, "nfet_01v8")), ("c", nets[(finger + 1) % 2])]
    down = drawing.strip("n", wn, x0, items)

    # PULL-UP FINGERS
    up_items = [("c", "VPWR")]
    for finger in range(pull_up_fingers):
        up_items += [("g", Gate("A", lp, "pfet_01v8_hvt")), ("c", "Y" if finger % 2 == 0 else "VPWR")]
    up = drawing.strip("p", wp, x0, up_items)

    # ALWAYS-ON PULL-DOWN
    # Its diffusion starts inside the last contact of the fingers, so that the two share it. Its gate keeps
    # poly.4 from the wider diffusion of the fingers, which ends licon.5a past that contact.
    last = down.contacts[len(items) - 1]
    offset = max(LICON_GATE, rule("licon.5a") + rule("poly.4")) if wa < wn else LICON_GATE
    holder = drawing.strip_from(Strip("n", wa, snap(last[1] + offset - DIFF_EXTENSION),
                                      [("g", Gate("SLEEP_B", la, "nfet_01v8")), ("c", "VGND")]))

    # SLEEP_B CONTACT
    # over the always-on gate, beyond the Y bar and the pull-up gates
    gate = holder.gates[0]
    y_contacts = [strip.contacts[index] for strip, strip_items in ((up, up_items), (down, items))
                  for index, item in enumerate(strip_items) if item == ("c", "Y")]
    y_end = max(right for left, right in y_contacts)
    sleep_x = snap(max(gate.x0 + PAD_HALF_LONG, y_end + LI_LICON_END + LI_SPACE + LICON / 2 + LI_LICON_END,
                       up.gates[-1].x1 + POLY_SPACE + PAD_HALF_LONG))
    if sleep_x + PAD_HALF_LONG > gate.x1:
        raise ValueError(f"{name}: the always-on gate is too short to take its contact beyond the Y bar")
    drawing.width = template.width_for(max(holder.x1, up.x1) + DIFF_SPACE / 2)
    drawing.draw_template()

    # INPUT A AND RAILS
    drawing.inverter_input(up, down)
    bar_y = snap(down.y1 + rule("poly.4"))
    fingers_at = down.gates
    drawing.rect("poly", fingers_at[0].x0, bar_y, fingers_at[-1].x1, bar_y + rule("poly.1a"))
    if pull_up_fingers > 1:
        # The pull-up fingers are joined below their strip, because a wide strip leaves no room for poly above it.
        up_top = snap(up.y0 - rule("poly.4"))
        drawing.rect("poly", up.gates[0].x0, snap(up_top - rule("poly.1a")), up.gates[-1].x1, up_top)
        if fingers > 1:
            # Fill between the two bars over the pull-down fingers only. Their gap is under poly.2, and a fill
            # any wider would come too close to the always-on gate.
            drawing.rect("poly", fingers_at[0].x0, bar_y, min(fingers_at[-1].x1, up.gates[-1].x1), up_top)
    rails = [(up, index, "VPWR") for index, item in enumerate(up_items) if item == ("c", "VPWR")]
    rails += [(holder, 1, "VGND")]
    rails += [(down, index, "VGND") for index, item in enumerate(items) if item == ("c", "VGND")]
    for strip, index, net in rails:
        low, bottom, high, top = drawing.contact_li(strip, index)
        drawing.to_rail(low, high, top if net == "VPWR" else bottom, net)

    # INPUT SLEEP_B
    drawing.rect("poly", sleep_x - PAD_HALF_LONG, holder.y1, sleep_x + PAD_HALF_LONG, MID_Y)
    pad = drawing.poly_contact(sleep_x, MID_Y, vertical=False)
    drawing.pin("SLEEP_B", "li1", *pad)

    # OUTPUT Y
    columns = [drawing.contact_li(up, index) for index, item in enumerate(up_items) if item == ("c", "Y")]
    columns += [drawing.contact_li(down, index) for index, item in enumerate(items) if item == ("c", "Y")]
    drawing.bar("Y", columns)
    return drawing


if __name__ == "__main__":
    out, name = sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "tnti_1"
    tnti(name).write(out)
