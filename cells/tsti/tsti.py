"""Simple ternary inverter: an inverter and a transmission gate to VMID that is off in sleep."""

import sys

from tritbank import template
from tritbank.draw import (JOIN, LI_SPACE, LICON, LICON_DIFF_END, LICON_GATE, LI_LICON_END, MCON, PAD_HALF, STRIP_X0,
                           VIA, CellLayout, Gate, snap)
from tritbank.rules import rule

DIFF_SPACE = rule("difftap.3")
HVTP_SPACE = rule("hvtp.4")
HVTP_WIDTH = rule("hvtp.1")
ENDCAP = rule("poly.8")
M1_MCON = rule("m1.5")
MID_Y = template.GATE_CONTACT_Y
# SLEEP contact, in the free part of the nfet row just clear of the VGND band
SLEEP_Y = round(template.LI_BOTTOM + LI_LICON_END + LICON / 2, 3)
# Both sleep pins run along li1 to heights where a router's via keeps m1.2 from the rails and the VMID met1.
SLEEP_TOP = 0.905
SLEEP_B_TOP = 2.38


def tsti(name="tsti_1", pull_up=(0.55, 0.15), pull_down=(0.55, 0.6), gate=(0.42, 1.5)):
    """pull_up: pfet_01v8 (W, L), pull_down: nfet_01v8 (W, L),
    gate: (W, L) of both devices of the transmission gate to VMID."""
    wp, lp = pull_up
    wn, ln = pull_down
    wt, lt = gate
    # the hvtp left of the pull-up's window keeps its width rule
    x0 = snap(max(STRIP_X0, HVTP_WIDTH + HVTP_SPACE - LICON_DIFF_END - LICON - LICON_GATE))

    # INVERTER
    drawing = CellLayout(name, 0)
    up = drawing.strip("p", wp, x0, [("c", "VPWR"), ("g", Gate("A", lp, "pfet_01v8")), ("c", "Y")])
    down = drawing.strip("n", wn, x0, [("c", "VGND"), ("g", Gate("A", ln, "nfet_01v8")), ("c", "Y")])
    gate_p = up.gates[0]
    window = (snap(gate_p.x0 - HVTP_SPACE), snap(gate_p.x1 + HVTP_SPACE))
    window_top = snap(template.HEIGHT - HVTP_WIDTH)
    if up.y1 + HVTP_SPACE > window_top:
        raise ValueError(f"{name}: pull-up W={wp} reaches the hvtp along the top edge")

    # TRANSMISSION GATE
    pass_p = drawing.strip("p", wt, snap(max(up.x1, down.x1) + DIFF_SPACE),
                           [("c", "VMID"), ("g", Gate("SLEEP", lt, "pfet_01v8_hvt")), ("c", "Y")])
    pass_n = drawing.strip("n", wt, snap(pass_p.x1 + DIFF_SPACE),
                           [("c", "Y"), ("g", Gate("SLEEP_B", lt, "nfet_01v8")), ("c", "VMID")])
    drawing.width = template.width_for(max(pass_n.x1, pass_p.x1) + DIFF_SPACE / 2)
    drawing.draw_template(hvtp_cutouts=[window], hvtp_window_top=window_top)

    # INPUT A AND RAILS
    drawing.inverter_input(up, down)
    drawing.source_rails(up, down)

    # INPUT SLEEP
    # The poly runs under the Y bar to a contact in the empty part of the
    # nfet row, so that no li1 crosses the bar.
    gate_tp = pass_p.gates[0]
    sleep_x = snap(gate_tp.x0 + PAD_HALF)
    drawing.rect("poly", sleep_x - PAD_HALF, SLEEP_Y, sleep_x + PAD_HALF, pass_p.y0 - ENDCAP + JOIN)
    pad = drawing.poly_contact(sleep_x, SLEEP_Y)
    drawing.pin("SLEEP", "li1", *drawing.rect("li1", pad[0], pad[1], pad[2], SLEEP_TOP))

    # INPUT SLEEP_B
    gate_tn = pass_n.gates[0]
    # the pin's li1 keeps its spacing from the VMID contact beyond the gate
    sleep_x = snap(gate_tn.x1 - LICON_GATE - LI_SPACE - LICON / 2)
    drawing.rect("poly", sleep_x - PAD_HALF, pass_n.y1 + ENDCAP - JOIN, sleep_x + PAD_HALF, MID_Y)
    pad = drawing.poly_contact(sleep_x, MID_Y)
    drawing.pin("SLEEP_B", "li1", *drawing.rect("li1", pad[0], pad[1], pad[2], SLEEP_B_TOP))

    # OUTPUT Y
    drawing.bar("Y", [drawing.contact_li(up, 2), drawing.contact_li(down, 2),
                      drawing.contact_li(pass_p, 2), drawing.contact_li(pass_n, 0)])

    # VMID
    # Both VMID contacts meet on met1, and one via takes them to the strap.
    high = drawing.contact_li(pass_p, 0)
    low = drawing.contact_li(pass_n, 2)
    low_li = drawing.rect("li1", low[0], low[1], low[2], MID_Y + MCON / 2 + rule("li.5"))
    high_mcon = mcon(drawing, (high[0] + high[2]) / 2, (high[1] + high[3]) / 2)
    low_mcon = mcon(drawing, (low_li[0] + low_li[2]) / 2, MID_Y)
    half = MCON / 2 + M1_MCON
    drawing.rect("met1", high_mcon[0] - half, high_mcon[1] - half, low_mcon[0] + half, high_mcon[1] + half)
    drawing.rect("met1", low_mcon[0] - half, low_mcon[1] - half, low_mcon[0] + half, high_mcon[1] + half)
    via_y = template.VMID_Y
    drawing.rect("via", low_mcon[0] - VIA / 2, via_y - VIA / 2, low_mcon[0] + VIA / 2, via_y + VIA / 2)
    strap = template.VMID_MET2_WIDTH / 2
    drawing.rect("met2", 0, via_y - strap, drawing.width, via_y + strap)
    drawing.pin("VMID", "met2", 0, via_y - strap, drawing.width, via_y + strap)
    return drawing


def mcon(drawing, x, y):
    half = MCON / 2
    drawing.rect("mcon", x - half, y - half, x + half, y + half)
    return (snap(x), snap(y))


if __name__ == "__main__":
    out, name = sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "tsti_1"
    tsti(name).write(out)
