# ------------------------------------------------------------------
# nclp_th34w2_1.py    Layout of the NCL+ weighted gate TH34W2
# ------------------------------------------------------------------

import math
import sys

from tokring.layout import (CONT, IMPLANT_HIGH, IMPLANT_LOW, METAL2_SPACE,
                            METAL2_WIDTH, METAL_END, METAL_SPACE, METAL_WIDTH,
                            NMOS_EDGE, PAD, PMOS_EDGE, SIDE_MARGIN, SITE_WIDTH,
                            STRIP_SPACE, VIA1, VIA1_END, W_HOLD, W_INV_N, W_INV_P,
                            Cell, Gate, Node, Strip, contacts_for, line_centre,
                            metal2_path, place_together, pmos_implant, poly_contact,
                            snap, template, via1)

NAME = "nclp_th34w2_1"

# device widths, from the sizing sweep
W_RESET = 0.48
W_SET   = 0.90

# Metal1 channel tracks: (bottom, top)
D_LINE = (0.92, 1.08)
C_LINE = (1.26, 1.42)
B_LINE = (1.60, 1.76)
A_LINE = (1.94, 2.10)
Y_LINE = (2.28, 2.50)

# widened pin stretches
D_WIDE = (0.87, 1.08)
C_WIDE = (1.21, 1.42)
B_WIDE = (1.60, 1.81)
A_WIDE = (1.94, 2.22)

# Metal2 tracks, by centre
M_TRACK  = 0.57
NH_TRACK = 0.98
ZN_TRACK = 1.70

D_PAD_Y  = 1.34
ZN_PAD_Y = 1.70

POLY_CONT_ACTIV_SPACE = 0.14    # Cnt.e

PAD_SPACE    = 0.17      # extra length between side strip gates, for their pads
ZN_VIA_SHIFT = 0.07
HOLD_SHIFT   = -0.06

# Metal1 landing of Via1, which meets M1.d on its own
LANDING = (0.28, 0.34)


# ------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------

def strips():
    """Main strips: inverter, reset against set, hold Y, holds; side strips: series B C D."""
    hold = dict(shift=HOLD_SHIFT)
    main_n = Strip("main nmos", [
        Node("Y", contacts=2), Gate("ZN", W_INV_N),
        Node("VSS", contacts=2), Gate("D", W_RESET),
        Node("ns3", contacts=0), Gate("C", W_RESET),
        Node("ns2", contacts=0), Gate("B", W_RESET),
        Node("ns1", contacts=0), Gate("A", W_RESET),
        Node("ZN", **hold), Gate("Y", W_HOLD),
        Node("nh1", **hold), Gate("A", W_HOLD),
        Node("nh2", **hold), Gate("B", W_HOLD),
        Node("VSS", **hold), Gate("C", W_HOLD),
        Node("nh2", **hold), Gate("D", W_HOLD),
        Node("VSS", **hold)], NMOS_EDGE, +1)
    main_p = Strip("main pmos", [
        Node("Y", contacts=3), Gate("ZN", W_INV_P),
        Node("VDD", contacts=2), Gate("D", W_SET),
        Node("ps1", contacts=contacts_for(W_SET)), Gate("C", W_SET),
        Node("VDD", contacts=contacts_for(W_SET)), Gate("B", W_SET),
        Node("ps1", contacts=contacts_for(W_SET)), Gate("A", W_SET),
        Node("ZN", contacts=contacts_for(W_SET)), Gate("Y", W_HOLD),
        Node("ph"), Gate("A", W_HOLD),
        Node("VDD"), Gate("B", W_HOLD),
        Node("ph"), Gate("C", W_HOLD),
        Node("VDD"), Gate("D", W_HOLD),
        Node("ph")], PMOS_EDGE, -1)
    side_n = Strip("side nmos", [
        Node("nh2", **hold), Gate("D", W_HOLD),
        Node("nh4", contacts=0, extra=PAD_SPACE), Gate("C", W_HOLD),
        Node("nh3", contacts=0, extra=PAD_SPACE), Gate("B", W_HOLD),
        Node("nh1", **hold)], NMOS_EDGE, +1)
    side_p = Strip("side pmos", [
        Node("ZN", contacts=contacts_for(W_SET)), Gate("D", W_SET),
        Node("ps3", contacts=0, extra=PAD_SPACE), Gate("C", W_SET),
        Node("ps2", contacts=0, extra=PAD_SPACE), Gate("B", W_SET),
        Node("VDD", contacts=contacts_for(W_SET))], PMOS_EDGE, -1)
    return main_n, main_p, side_n, side_p


def grid_span(left, right, landing=0.29):
    """Extend right so that two Via1 landings on the 0.48 um grid fit from left."""
    first = -(-(left + landing / 2) // SITE_WIDTH)
    return snap(max(right, (first + 1) * SITE_WIDTH + landing / 2 + 0.005))


def check_widths():
    """Refuse stack widths whose Activ would reach the lowest or highest input pad."""
    reset_top = NMOS_EDGE + W_RESET
    set_bottom = PMOS_EDGE - W_SET
    if D_PAD_Y - CONT / 2 - reset_top < POLY_CONT_ACTIV_SPACE - 1e-9:
        raise ValueError(f"{NAME}: W_RESET {W_RESET} leaves the D pad too near the reset Activ")
    if set_bottom - (line_centre(A_LINE) + CONT / 2) < POLY_CONT_ACTIV_SPACE - 1e-9:
        raise ValueError(f"{NAME}: W_SET {W_SET} leaves the A pad too near the set Activ")


def draw(path):
    check_widths()
    main_n, main_p, side_n, side_p = strips()
    x = place_together(SIDE_MARGIN, main_n, main_p)
    end = place_together(x + STRIP_SPACE, side_n, side_p)

    half = METAL_WIDTH / 2
    reach = CONT / 2 + METAL_END
    gates = main_n.gates
    inverter, stack_d, stack_c, stack_b, stack_a, hold_y, hold_a, hold_b, hold_c, hold_d = gates
    side_d, side_c, side_b = side_n.gates

    # pads on the stack and the hold Y gate overhang towards the right
    overhung = [id(gate) for gate in (stack_d, stack_c, stack_b, stack_a, hold_y)]

    def pad_at(gate):
        return snap(gate.left + PAD / 2) if id(gate) in overhung else gate.centre

    y_end = pad_at(hold_y) + reach
    a_start = snap(y_end + METAL_SPACE)
    a_end = grid_span(a_start, pad_at(hold_a) + reach)
    # The B pin stretch starts past the ZN riser, clear of Metal2.
    b_start = snap(max(a_end + METAL_SPACE, side_p.nodes[0].x + METAL2_WIDTH / 2 + METAL2_SPACE))
    d_end = pad_at(side_d) + reach
    c_start = snap(d_end + METAL_SPACE)
    right_metal = max(grid_span(b_start, pad_at(side_b) + reach),
                      grid_span(c_start, pad_at(side_c) + reach), end)
    sites = math.ceil(round((right_metal + SIDE_MARGIN) / SITE_WIDTH, 6))
    cell = Cell(NAME, sites)
    template(cell)

    for strip in (main_n, main_p, side_n, side_p):
        strip.draw(cell)
    pmos_implant(cell, IMPLANT_LOW, IMPLANT_HIGH)

    # gate columns join the NMOS and PMOS gates
    for lower, upper in zip(main_n.gates + side_n.gates, main_p.gates + side_p.gates):
        cell.box("GatPoly", lower.left, NMOS_EDGE + lower.width, lower.right, PMOS_EDGE - upper.width)

    (out_n, inv_vss, _, _, _, zn_n, nh_left, m_left, hold_vss1, m_right, hold_vss2) = main_n.nodes
    (out_p, inv_vdd, ps_left, stack_vdd, ps_right, zn_p, ph_left, hold_vdd1, ph_mid,
     hold_vdd2, ph_right) = main_p.nodes
    m_side, _, _, nh_side = side_n.nodes
    zn_side, _, _, side_vdd = side_p.nodes

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    for node in (inv_vss, hold_vss1, hold_vss2):
        cell.box("Metal1", node.x - half, 0, node.x + half, node.centres[0])
    for node in (inv_vdd, stack_vdd, hold_vdd1, hold_vdd2, side_vdd):
        cell.box("Metal1", node.x - half, node.centres[-1], node.x + half, cell.height)

    # ------------------------------------------------------------------
    # Internal nodes on Metal2
    # ------------------------------------------------------------------

    # ps1 and ph along the PMOS contacts
    top = ps_left.centres[-1]
    for node in (ps_left, ps_right):
        via1(cell, node.x, top, LANDING)
    metal2_path(cell, [(ps_left.x, top), (ps_right.x, top)])
    top = ph_left.centres[-1]
    for node in (ph_left, ph_mid, ph_right):
        via1(cell, node.x, top, LANDING)
    metal2_path(cell, [(ph_left.x, top), (ph_right.x, top)])

    # nh2 along the NMOS contacts
    for node in (m_left, m_right, m_side):
        via1(cell, node.x, node.centres[0], LANDING)
    metal2_path(cell, [(m_left.x, M_TRACK), (m_side.x, M_TRACK)])

    # nh1 rises on the left, runs above nh2 and drops back once past it.
    # The low run keeps the Metal2 under the C pin stretch clear for a Via1.
    for node in (nh_left, nh_side):
        via1(cell, node.x, node.centres[0], LANDING)
    metal2_path(cell, [(nh_left.x, nh_left.centres[0]), (nh_left.x, NH_TRACK)])
    drop_x = snap(m_side.x + VIA1 / 2 + VIA1_END + METAL2_SPACE + METAL2_WIDTH / 2)
    wire = METAL2_WIDTH / 2
    cell.box("Metal2", nh_left.x - wire, NH_TRACK - wire, drop_x + wire, NH_TRACK + wire)
    cell.box("Metal2", drop_x - wire, M_TRACK - wire, drop_x + wire, NH_TRACK + wire)
    cell.box("Metal2", drop_x - wire, M_TRACK - wire, nh_side.x + VIA1 / 2 + VIA1_END, M_TRACK + wire)

    # ZN: inverter gate, both drains of the main strips, side PMOS drain.
    # The gate's via sits right of its contact to keep the landing off the Y drain.
    zn_pad_x = snap(inverter.left + PAD / 2)
    zn_via_x = snap(zn_pad_x + ZN_VIA_SHIFT)
    poly_contact(cell, zn_pad_x, ZN_PAD_Y)
    cell.box("Metal1", zn_pad_x - half, ZN_PAD_Y - reach, zn_via_x, ZN_PAD_Y + reach)
    via1(cell, zn_via_x, ZN_PAD_Y, LANDING)
    via1(cell, zn_n.x, zn_n.centres[0], LANDING)
    via1(cell, zn_p.x, zn_p.centres[-1], LANDING)
    via1(cell, zn_side.x, zn_side.centres[-1], LANDING)
    metal2_path(cell, [(zn_n.x, zn_n.centres[0]), (zn_n.x, ZN_TRACK)])
    metal2_path(cell, [(zn_p.x, ZN_TRACK), (zn_p.x, zn_p.centres[-1])])
    metal2_path(cell, [(zn_side.x, ZN_TRACK), (zn_side.x, zn_side.centres[-1])])
    metal2_path(cell, [(zn_via_x, ZN_TRACK), (zn_side.x, ZN_TRACK)])

    # ------------------------------------------------------------------
    # Output Y: inverter drains, hold gate
    # ------------------------------------------------------------------

    cell.box("Metal1", out_n.x - half, out_n.centres[0] - METAL_END,
             out_n.x + half, out_p.centres[-1] + METAL_END)
    poly_contact(cell, pad_at(hold_y), line_centre(Y_LINE))
    y_pin = cell.box("Metal1", out_n.x - half, Y_LINE[0], y_end, Y_LINE[1])

    # ------------------------------------------------------------------
    # Inputs
    # ------------------------------------------------------------------

    def pad(gate, y):
        poly_contact(cell, pad_at(gate), y)

    # D: jog up to its stack pad, which clears the reset Activ
    pad(stack_d, D_PAD_Y)
    cell.box("Metal1", pad_at(stack_d) - half, D_LINE[0], pad_at(stack_d) + half, D_PAD_Y + reach)
    for gate in (hold_d, side_d):
        pad(gate, line_centre(D_LINE))
    cell.box("Metal1", pad_at(stack_d) - half, D_LINE[0], d_end, D_LINE[1])
    d_end_wide = snap(zn_n.x - LANDING[0] / 2 - METAL_SPACE)
    d_pin = cell.box("Metal1", pad_at(stack_d) - half, D_WIDE[0], d_end_wide, D_WIDE[1])

    for gate in (stack_c, hold_c, side_c):
        pad(gate, line_centre(C_LINE))
    cell.box("Metal1", pad_at(stack_c) - reach, C_LINE[0], right_metal, C_LINE[1])
    c_pin = cell.box("Metal1", c_start, C_WIDE[0], right_metal, C_WIDE[1])

    for gate in (stack_b, hold_b, side_b):
        pad(gate, line_centre(B_LINE))
    cell.box("Metal1", pad_at(stack_b) - reach, B_LINE[0], right_metal, B_LINE[1])
    b_pin = cell.box("Metal1", b_start, B_WIDE[0], right_metal, B_WIDE[1])

    for gate in (stack_a, hold_a):
        pad(gate, line_centre(A_LINE))
    cell.box("Metal1", pad_at(stack_a) - reach, A_LINE[0], a_end, A_LINE[1])
    a_pin = cell.box("Metal1", a_start, A_WIDE[0], a_end, A_WIDE[1])

    # ------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------

    for net, box in (("A", a_pin), ("B", b_pin), ("C", c_pin), ("D", d_pin), ("Y", y_pin)):
        cell.box("Metal1.pin", *box)
        cell.label(net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    cell.save(path)
    return cell


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUT.gds")
    draw(sys.argv[1])
