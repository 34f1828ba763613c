"""Bit pair to trit: stacked rail devices whose inner nodes reach VMID through gates on the inverted bits."""

import sys

from tritbank import template
from tritbank.draw import (JOIN, LI_LICON_END, LI_SPACE, LI_WIDTH, LICON, LICON_DIFF_END, LICON_GATE, MCON,
                           PAD_HALF_LONG, POLY_SPACE, POLY_WIDTH, STRIP_X0, VIA, CellLayout, Gate, snap)
from tritbank.rules import rule

HVT, NFET = "pfet_01v8_hvt", "nfet_01v8"
L = 0.15  # every gate but those of the illegal-pair path
DIFF_SPACE = rule("difftap.3")
POLY_DIFF = rule("poly.4")
M1_WIDTH = rule("m1.1")
M1_SPACE = rule("m1.2")
M1_SIDE = rule("m1.4")
M1_END = rule("m1.5")
VIA_SIDE = rule("via.4a")
VIA_END = rule("via.5a")
MID_Y = template.GATE_CONTACT_Y

# TRACKS
# Inner met1 keeps to tracks of the router's grid, so that each li1 pin keeps a free track.
DOWN_Y = 0.51  # inner node of the pull-down stack
P_JUMP_Y = 0.85  # P to the gate of the illegal-pair path
ACCESS_Y = 1.19  # pins
Y_JUMP_Y = 1.53  # Y to the illegal-pair path
UP_JUMP_Y = 2.21  # inner node of the pull-up stack, between its two strips

# LI1 LEVELS
# A pfet contact column that stops at one licon leaves li1 free above it for the bar that joins the inner node of
# the pull-up stack along the top of the row, and below it for the Y bar between the rows.
SHORT_LI = snap(template.PDIFF_BOTTOM + rule("licon.5c") - LI_LICON_END)  # bottom of a one-licon pfet column
UP_BAR = (snap(template.LI_TOP - LI_WIDTH), template.LI_TOP)
Y_BAR = (snap(ACCESS_Y - MCON / 2), snap(SHORT_LI - LI_SPACE))
POLY_BAR = (snap(template.PDIFF_BOTTOM - POLY_DIFF - POLY_WIDTH), snap(template.PDIFF_BOTTOM - POLY_DIFF))
PAD_LI = (snap(MID_Y - LICON / 2), snap(ACCESS_Y + MCON / 2))  # input pads, tall enough for an mcon on ACCESS_Y
P_GAP = 0.6  # room beside the pad of P for its li1 to reach the track of the jumper


def pad(drawing, x, y):
    """mcon at (x, y) with its met1 pad, wide across the track."""
    half = MCON / 2
    drawing.rect("mcon", x - half, y - half, x + half, y + half)
    return drawing.rect("met1", x - half - M1_END, y - half - M1_SIDE, x + half + M1_END, y + half + M1_SIDE)


def track(drawing, x0, x1, y):
    """A narrow met1 wire along a track."""
    return drawing.rect("met1", x0, y - M1_WIDTH / 2, x1, y + M1_WIDTH / 2)


def vmid_drop(drawing, x):
    """mcon and via stacked on one met1 pad at the strap."""
    y = template.VMID_Y
    half = VIA / 2
    drawing.rect("mcon", x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
    drawing.rect("via", x - half, y - half, x + half, y + half)
    drawing.rect("met1", x - half - VIA_END, y - half - VIA_SIDE, x + half + VIA_END, y + half + VIA_SIDE)


def centre(column):
    return snap((column[0] + column[2]) / 2)


def tdrv(name="tdrv_1", up=(1.0, 4), mid=(1.0, 3), down=0.65, outer=0.42, inverter=0.42, guard=(0.42, 1.0)):
    """up: (W, fingers) of MP2, which MP1 shares as one strip; mid: (W, fingers) of MP3; down: W of MN2 and MN3;
    outer: W of MN1; inverter: W of both input inverters; guard: (W, L) of MP6 and MP7."""
    wu, fu = up
    wm, fm = mid
    wg, lg = guard
    if fu % 2:
        raise ValueError(f"{name}: MP2 takes an even count of fingers, so that its strip ends on the inner node")
    drawing = CellLayout(name, 0)
    short = 1  # licons of a pfet column that the li1 bars pass above and below

    # MID GATE OF THE PULL-UP: MP3 FINGERS
    items = []
    for finger in range(fm):
        items += [("c", "VMID" if finger % 2 == 0 else "up", short if finger % 2 == 0 else None),
                  ("g", Gate("not_p", L, HVT))]
    items.append(("c", "up" if fm % 2 else "VMID", None if fm % 2 else short))
    mid_strip = drawing.strip("p", wm, STRIP_X0, items)

    # INVERTER OF P
    x = snap(mid_strip.x1 + DIFF_SPACE)
    inv_p_up = drawing.strip("p", inverter, x, [("c", "not_p", short), ("g", Gate("P", L, HVT)), ("c", "VPWR")])
    inv_p_down = drawing.strip("n", inverter, x, [("c", "not_p"), ("g", Gate("P", L, NFET)), ("c", "VGND")])

    # PULL-UP STACK: MP1, THEN MP2 FINGERS
    x = snap(inv_p_up.x1 + DIFF_SPACE + P_GAP)
    items = [("c", "VPWR"), ("g", Gate("P", L, HVT))]
    for finger in range(fu):
        items += [("c", "up" if finger % 2 == 0 else "Y", None if finger % 2 == 0 else short),
                  ("g", Gate("N", L, HVT))]
    items.append(("c", "up"))
    stack = drawing.strip("p", wu, x, items)
    gate_p = stack.gates[0]
    fingers = stack.gates[1:]

    # PULL-DOWN STACK
    # MN2 shares the gate of MP1. MN1 shares the third finger of MP2, the nearest that keeps difftap.3 from MN2.
    to_gate = LICON_DIFF_END + LICON + LICON_GATE
    mn2 = drawing.strip("n", down, snap(gate_p.x0 - to_gate), [("c", "down"), ("g", Gate("P", L, NFET)), ("c", "Y")])
    anchor = fingers[2]
    mn1 = drawing.strip("n", outer, snap(anchor.x0 - to_gate),
                        [("c", "down"), ("g", Gate("N", L, NFET)), ("c", "VGND")])
    if mn1.x0 - mn2.x1 < DIFF_SPACE - 1e-9:
        raise ValueError(f"{name}: MN1 comes too close to MN2")

    # INVERTER OF N
    x = snap(stack.x1 + DIFF_SPACE)
    inv_n_up = drawing.strip("p", inverter, x, [("c", "VPWR"), ("g", Gate("N", L, HVT)), ("c", "not_n")])
    inv_n_down = drawing.strip("n", inverter, x, [("c", "VGND"), ("g", Gate("N", L, NFET)), ("c", "not_n")])

    # ILLEGAL-PAIR PATH AND MN3
    x = snap(inv_n_up.x1 + DIFF_SPACE)
    guard_strip = drawing.strip("p", wg, x, [("c", "Y"), ("g", Gate("not_n", lg, HVT)), ("s", POLY_SPACE),
                                             ("g", Gate("P", lg, HVT)), ("c", "VMID")])
    guard_n, guard_p = guard_strip.gates
    # MN3's gate lies under the gate of MP6, and its VMID drop keeps clear of the met1 pad that takes Y over.
    jump_pad = guard_strip.x0 + LICON_DIFF_END + LICON / 2 + MCON / 2 + M1_END
    to_vmid = 2 * to_gate + L - LICON_DIFF_END - LICON / 2
    x = snap(max(inv_n_down.x1 + DIFF_SPACE, guard_n.x0 - to_gate, jump_pad + M1_SPACE + VIA / 2 + VIA_END - to_vmid))
    mn3 = drawing.strip("n", down, x, [("c", "down"), ("g", Gate("not_n", L, NFET)), ("c", "VMID")])
    if not (guard_n.x0 <= mn3.gates[0].x0 and mn3.gates[0].x1 <= guard_n.x1):
        raise ValueError(f"{name}: the gate of MN3 leaves the gate of MP6")
    drawing.width = template.width_for(max(guard_strip.x1, mn3.x1) + DIFF_SPACE / 2)
    drawing.draw_template()

    # RAILS
    rails = [(inv_p_down, 2, "VGND"), (mn1, 2, "VGND"), (inv_n_down, 0, "VGND"), (inv_p_up, 2, "VPWR"), (stack, 0, "VPWR"),
             (inv_n_up, 0, "VPWR")]
    for strip, index, net in rails:
        low, bottom, high, top = drawing.contact_li(strip, index)
        drawing.to_rail(low, high, top if net == "VPWR" else bottom, net)

    # INNER NODE OF THE PULL-UP STACK
    # A li1 bar along the top of the row joins the contacts of each strip. The two bars meet on met1 over the
    # inverter of P, whose VPWR contact goes up between them.
    groups = []
    for strip in (mid_strip, stack):
        ups = [drawing.contact_li(strip, index) for index, item in enumerate(strip.items) if item[:2] == ("c", "up")]
        for column in ups:
            drawing.rect("li1", column[0], column[3] - JOIN, column[2], UP_BAR[1])
        drawing.rect("li1", ups[0][0], UP_BAR[0], ups[-1][2], UP_BAR[1])
        groups.append(ups)
    for column in (groups[0][-1], groups[1][0]):
        pad(drawing, centre(column), UP_JUMP_Y)
    track(drawing, centre(groups[0][-1]), centre(groups[1][0]), UP_JUMP_Y)

    # INNER NODE OF THE PULL-DOWN STACK
    downs = [drawing.contact_li(mn2, 0), drawing.contact_li(mn1, 0), drawing.contact_li(mn3, 0)]
    for column in downs:
        pad(drawing, centre(column), DOWN_Y)
    track(drawing, centre(downs[0]), centre(downs[-1]), DOWN_Y)

    # VMID
    vmids = [drawing.contact_li(mid_strip, index) for index, item in enumerate(mid_strip.items) if item[:2] == ("c", "VMID")]
    vmids.append(drawing.contact_li(guard_strip, 4))
    for column in vmids:
        drawing.rect("li1", column[0], snap(template.VMID_Y - MCON / 2), column[2], column[1] + JOIN)
        vmid_drop(drawing, centre(column))
    column = drawing.contact_li(mn3, 2)
    drawing.rect("li1", column[0], column[3] - JOIN, column[2], snap(template.VMID_Y + MCON / 2))
    vmid_drop(drawing, centre(column))
    strap = template.VMID_MET2_WIDTH / 2
    drawing.rect("met2", 0, template.VMID_Y - strap, drawing.width, template.VMID_Y + strap)
    drawing.pin("VMID", "met2", 0, template.VMID_Y - strap, drawing.width, template.VMID_Y + strap)

    # INPUT P
    # One poly run joins the gate of the inverter and the gate of MP1 and MN2, with the pad in the gap between.
    drawing.rect("poly", inv_p_down.gates[0].x0, inv_p_down.y1, inv_p_down.gates[0].x1, inv_p_up.y0)
    drawing.rect("poly", gate_p.x0, mn2.y1, gate_p.x1, stack.y0)
    drawing.rect("poly", inv_p_up.gates[0].x0, MID_Y - POLY_WIDTH / 2, gate_p.x1, MID_Y + POLY_WIDTH / 2)
    left = snap(drawing.contact_li(inv_p_down, 2)[2] + LI_SPACE)
    right = snap(drawing.contact_li(mn2, 0)[0] - LI_SPACE)
    drawing.poly_contact(snap(right - PAD_HALF_LONG), MID_Y, vertical=False)
    drawing.pin("P", "li1", *drawing.rect("li1", left, PAD_LI[0], right, PAD_LI[1]))
    drawing.rect("li1", left, snap(P_JUMP_Y - MCON / 2), left + LI_WIDTH, PAD_LI[0] + JOIN)
    p_from = snap(left + LI_WIDTH / 2)
    pad(drawing, p_from, P_JUMP_Y)

    # MID GATE OF THE PULL-UP: NOT_P
    not_p = drawing.contact_li(inv_p_down, 0)
    drawing.rect("li1", not_p[0], not_p[1], not_p[2], drawing.contact_li(inv_p_up, 0)[3])
    pad_x = snap(inv_p_up.gates[0].x0 - POLY_SPACE - PAD_HALF_LONG)
    li = drawing.poly_contact(pad_x, MID_Y, vertical=False)
    drawing.rect("li1", li[0], li[1], not_p[2], li[3])
    drawing.rect("poly", mid_strip.gates[0].x0, POLY_BAR[0], pad_x, POLY_BAR[1])
    drawing.rect("poly", pad_x - PAD_HALF_LONG, MID_Y, pad_x + PAD_HALF_LONG, POLY_BAR[1])

    # INPUT N
    # The fingers of MP2 meet on a poly bar under their strip, which runs on to the inverter's gate.
    inv_n_gate = inv_n_up.gates[0]
    drawing.rect("poly", inv_n_gate.x0, inv_n_down.y1, inv_n_gate.x1, inv_n_up.y0)
    drawing.rect("poly", fingers[0].x0, POLY_BAR[0], inv_n_gate.x1, POLY_BAR[1])
    drawing.rect("poly", anchor.x0, mn1.y1, anchor.x1, POLY_BAR[1])
    left = snap(drawing.contact_li(stack, len(stack.items) - 1)[2] + LI_SPACE)
    right = snap(drawing.contact_li(inv_n_up, 0)[0] - LI_SPACE)
    n_x = snap((left + right) / 2)
    drawing.poly_contact(n_x, MID_Y, vertical=False)
    drawing.rect("poly", n_x - PAD_HALF_LONG, MID_Y, n_x + PAD_HALF_LONG, POLY_BAR[1])
    drawing.pin("N", "li1", *drawing.rect("li1", snap(n_x - PAD_HALF_LONG), PAD_LI[0], snap(n_x + PAD_HALF_LONG), PAD_LI[1]))

    # NOT_N TO MN3 AND THE ILLEGAL-PAIR PATH
    not_n = drawing.contact_li(inv_n_down, 2)
    drawing.rect("li1", not_n[0], not_n[1], not_n[2], drawing.contact_li(inv_n_up, 2)[3])
    gate = mn3.gates[0]
    # over the inner-node contact of MN3, clear of its VMID column
    pad_x = snap(gate.x1 + LICON_GATE - LI_SPACE - PAD_HALF_LONG)
    li = drawing.poly_contact(pad_x, MID_Y, vertical=False)
    drawing.rect("li1", not_n[0], li[1], li[2], li[3])
    drawing.rect("poly", gate.x0, mn3.y1, gate.x1, guard_strip.y0)
    drawing.rect("poly", max(pad_x - PAD_HALF_LONG, guard_n.x0), MID_Y, gate.x1, guard_strip.y0)

    # P TO THE ILLEGAL-PAIR PATH
    column = drawing.contact_li(mn3, 2)
    pad_x = snap(max(guard_p.x0 + PAD_HALF_LONG, column[2] + LI_SPACE + PAD_HALF_LONG))
    if pad_x + PAD_HALF_LONG > guard_p.x1:
        raise ValueError(f"{name}: the gate of MP7 is too short for its contact beyond the VMID column of MN3")
    li = drawing.poly_contact(pad_x, MID_Y, vertical=False)
    drawing.rect("poly", pad_x - PAD_HALF_LONG, MID_Y, pad_x + PAD_HALF_LONG, guard_strip.y0)
    drawing.rect("li1", li[2] - LI_WIDTH, snap(P_JUMP_Y - MCON / 2), li[2], li[3])
    p_to = snap(li[2] - LI_WIDTH / 2)
    pad(drawing, p_to, P_JUMP_Y)
    track(drawing, p_from, p_to, P_JUMP_Y)

    # OUTPUT Y
    # MN2 and the Y fingers of MP2 meet on a li1 bar between the rows, which is the pin. The illegal-pair path
    # reaches it on met1 over the inverter of N.
    ys = [drawing.contact_li(stack, index) for index, item in enumerate(stack.items) if item[:2] == ("c", "Y")]
    low = drawing.contact_li(mn2, 2)
    drawing.rect("li1", low[0], low[1], low[2], Y_BAR[1])
    for column in ys:
        drawing.rect("li1", column[0], Y_BAR[0], column[2], column[1] + JOIN)
    drawing.pin("Y", "li1", *drawing.rect("li1", low[0], Y_BAR[0], ys[-1][2], Y_BAR[1]))
    far = drawing.contact_li(guard_strip, 0)
    drawing.rect("li1", far[0], snap(Y_JUMP_Y - MCON / 2), far[2], far[1] + JOIN)
    drawing.rect("li1", ys[-1][0], snap(Y_JUMP_Y - MCON / 2), ys[-1][2], ys[-1][3])
    pad(drawing, centre(ys[-1]), Y_JUMP_Y)
    pad(drawing, centre(far), Y_JUMP_Y)
    track(drawing, centre(ys[-1]), centre(far), Y_JUMP_Y)
    return drawing


if __name__ == "__main__":
    out, name = sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "tdrv_1"
    tdrv(name).write(out)
