# ------------------------------------------------------------------
# nclp_th44_1.py    Layout of the NCL+ four-input C-element TH44
# ------------------------------------------------------------------

import sys

from tokring.layout import (CONT, CONT_ENCLOSURE, IMPLANT_HIGH, IMPLANT_LOW,
                            JUMPER_WIDTH, METAL_END, METAL_SPACE, METAL_WIDTH,
                            NARROW_CONT_SPACE, NMOS_EDGE, PAD, PMOS_EDGE, POLY_SPACE,
                            SIDE_MARGIN, SITE_WIDTH, W_HOLD, W_INV_N, W_INV_P, Cell,
                            Gate, Node, Strip, contacts_for, line_centre, pmos_implant,
                            poly_contact, snap, template)

NAME = "nclp_th44_1"

# device widths, from the sizing sweep
W_RESET = 0.42
W_SET   = 0.96

# channel tracks: (bottom, top) of each horizontal Metal1 line
NH_UNDER = (0.44, 0.60)
NH_LINE  = (0.82, 0.98)
C_LINE   = (1.16, 1.37)
ZN_LINE  = (1.36, 1.52)
B_LINE   = (1.55, 1.76)
A_LINE   = (1.70, 1.91)
B_STACK  = (1.84, 2.00)
D_LINE   = (1.94, 2.15)
Y_LINE   = (2.16, 2.37)
ZN_HIGH  = (2.22, 2.38)
PH_LINE  = (2.33, 2.49)
PH_OVER  = (3.18, 3.34)

# gate contacts on the stack, staggered so that the B and C pads clear each other
ZN_PAD_Y = 1.44
B_PAD_Y  = 1.92
C_PAD_Y  = 1.44
BRIDGE   = (1.95, 2.11)

# ZN node, supply contacts and stack spacing
ZN_SHIFT    = 0.28
RAIL_SHIFT  = -0.12
ZN_INDEX    = 3
ZN_LENGTH   = 0.83
ZN_CONTACT  = 0.22
JUMPER_BACK = 0.50
STACK_GAP   = 0.35


def strips():
    """One strip per device type: inverter, hold A, hold Y, the series stack, holds D, C and B."""
    # The ZN contacts stand ZN_SHIFT off the strip edges so that nh passes
    # under the NMOS one and ph over the PMOS one, and sit ZN_CONTACT left of
    # the A gates with the poly jumper between them and the hold Y gate.
    zn_before = ZN_LENGTH - ZN_CONTACT - NARROW_CONT_SPACE - CONT / 2
    extra = STACK_GAP - POLY_SPACE

    # The stack's VSS node keeps one contact at every width, since nh, C, B
    # and ph must all pass above it.
    lower = Strip("nmos", [
        Node("Y", contacts=2), Gate("ZN", W_INV_N),
        Node("VSS", contacts=2), Gate("A", W_HOLD),
        Node("nh"), Gate("Y", W_HOLD),
        Node("ZN", shift=ZN_SHIFT, before=zn_before), Gate("A", W_RESET),
        Node("ns1", contacts=0), Gate("B", W_RESET),
        Node("ns2", contacts=0, extra=extra), Gate("C", W_RESET),
        Node("ns3", contacts=0), Gate("D", W_RESET),
        Node("VSS", shift=RAIL_SHIFT), Gate("D", W_HOLD),
        Node("nh"), Gate("C", W_HOLD),
        Node("VSS", shift=RAIL_SHIFT), Gate("B", W_HOLD),
        Node("nh")], NMOS_EDGE, +1)
    upper = Strip("pmos", [
        Node("Y", contacts=3), Gate("ZN", W_INV_P),
        Node("VDD", contacts=2), Gate("A", W_HOLD),
        Node("ph"), Gate("Y", W_HOLD),
        Node("ZN", shift=ZN_SHIFT, before=zn_before), Gate("A", W_SET),
        Node("ps1", contacts=0), Gate("B", W_SET),
        Node("ps2", contacts=0, extra=extra), Gate("C", W_SET),
        Node("ps3", contacts=0), Gate("D", W_SET),
        Node("VDD", contacts=contacts_for(W_SET)), Gate("D", W_HOLD),
        Node("ph"), Gate("C", W_HOLD),
        Node("VDD"), Gate("B", W_HOLD),
        Node("ph")], PMOS_EDGE, -1)
    return lower, upper


def place(x, lower, upper):
    """Place both strips on shared gate columns, with the ZN node held at ZN_LENGTH."""
    lengths = [max(pair) for pair in zip(lower.lengths(), upper.lengths())]
    if lengths[ZN_INDEX] > ZN_LENGTH + 1e-9:
        raise ValueError(f"{NAME}: ZN node needs {lengths[ZN_INDEX]}, more than {ZN_LENGTH}")
    lengths[ZN_INDEX] = ZN_LENGTH
    for strip in (lower, upper):
        strip.place(x, lengths)
    return lower.right


def draw(path):
    lower, upper = strips()
    end = place(SIDE_MARGIN, lower, upper)
    sites = int(-(-(end + SIDE_MARGIN) // SITE_WIDTH))
    cell = Cell(NAME, sites)
    template(cell)

    for strip in (lower, upper):
        strip.draw(cell)
    pmos_implant(cell, IMPLANT_LOW, IMPLANT_HIGH)

    # gate columns join the NMOS and PMOS gates
    for low, high in zip(lower.gates, upper.gates):
        cell.box("GatPoly", low.left, NMOS_EDGE + low.width, low.right, PMOS_EDGE - high.width)

    out_n, inv_vss, nh_left, zn_n, _, _, _, stack_vss, nh_mid, hold_vss, nh_end = lower.nodes
    out_p, inv_vdd, ph_left, zn_p, _, _, _, stack_vdd, ph_mid, hold_vdd, ph_end = upper.nodes
    (inverter, hold_a, hold_y, stack_a, stack_b, stack_c, stack_d,
     hold_d, hold_c, hold_b) = lower.gates
    half = METAL_WIDTH / 2
    reach = CONT / 2 + METAL_END

    # Activ joins the ZN contacts, which stand off the strip edges, to the hold Y drains
    for strip, node in ((lower, zn_n), (upper, zn_p)):
        low, high = strip.span(0, ZN_SHIFT)
        side = CONT / 2 + CONT_ENCLOSURE
        cell.box("Activ", node.x - side, low, node.x + side, high)

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    for node in (inv_vss, stack_vss, hold_vss):
        cell.box("Metal1", node.x - half, 0, node.x + half, node.centres[0])
    for node in (inv_vdd, stack_vdd, hold_vdd):
        cell.box("Metal1", node.x - half, node.centres[-1], node.x + half, cell.height)

    # ------------------------------------------------------------------
    # Hold nodes nh and ph, outside the ZN contacts and then in the channel
    # ------------------------------------------------------------------

    riser_x = snap(zn_n.x + METAL_WIDTH + METAL_SPACE)

    cell.box("Metal1", nh_left.x - half, NH_UNDER[0], riser_x + half, NH_UNDER[1])
    cell.box("Metal1", riser_x - half, NH_UNDER[0], riser_x + half, NH_LINE[1])
    cell.box("Metal1", riser_x - half, NH_LINE[0], nh_end.x + half, NH_LINE[1])
    for node in (nh_mid, nh_end):
        cell.box("Metal1", node.x - half, node.centres[0], node.x + half, NH_LINE[1])

    cell.box("Metal1", ph_left.x - half, PH_OVER[0], riser_x + half, PH_OVER[1])
    cell.box("Metal1", riser_x - half, PH_LINE[0], riser_x + half, PH_OVER[1])
    cell.box("Metal1", riser_x - half, PH_LINE[0], ph_end.x + half, PH_LINE[1])
    for node in (ph_mid, ph_end):
        cell.box("Metal1", node.x - half, PH_LINE[0], node.x + half, node.centres[-1])

    # ------------------------------------------------------------------
    # ZN: drains, poly jumper across the A line, inverter gate
    # ------------------------------------------------------------------

    jumper_x = snap(stack_a.left - JUMPER_BACK)
    jump_low, jump_high = line_centre(ZN_LINE), line_centre(ZN_HIGH)
    poly_contact(cell, jumper_x, jump_low)
    poly_contact(cell, jumper_x, jump_high)
    cell.box("GatPoly", jumper_x - JUMPER_WIDTH / 2, jump_low, jumper_x + JUMPER_WIDTH / 2, jump_high)

    zn_pad_x = snap(inverter.left + PAD / 2)
    poly_contact(cell, zn_pad_x, ZN_PAD_Y)
    cell.box("Metal1", zn_pad_x - half, ZN_PAD_Y - reach, zn_pad_x + half, ZN_PAD_Y + reach)
    cell.box("Metal1", zn_pad_x - half, ZN_LINE[0], zn_n.x + half, ZN_LINE[1])
    cell.box("Metal1", zn_n.x - half, zn_n.centres[0], zn_n.x + half, ZN_LINE[1])
    cell.box("Metal1", jumper_x - reach, ZN_HIGH[0], zn_p.x + half, ZN_HIGH[1])
    cell.box("Metal1", zn_p.x - half, ZN_HIGH[0], zn_p.x + half, zn_p.centres[-1])

    # ------------------------------------------------------------------
    # Output Y: inverter drains, hold gate
    # ------------------------------------------------------------------

    y_pad_x = snap(hold_y.right - PAD / 2)
    poly_contact(cell, y_pad_x, line_centre(Y_LINE))
    cell.box("Metal1", out_n.x - half, out_n.centres[0], out_n.x + half, out_p.centres[-1])
    y_pin = cell.box("Metal1", out_n.x - half, Y_LINE[0], y_pad_x + reach, Y_LINE[1])

    # ------------------------------------------------------------------
    # Inputs: A over the ZN node, B and C from the stack to the holds
    # ------------------------------------------------------------------

    a_hold_x = snap(hold_a.left + PAD / 2)
    a_stack_x = snap(stack_a.right - PAD / 2)
    poly_contact(cell, a_hold_x, line_centre(A_LINE))
    poly_contact(cell, a_stack_x, line_centre(A_LINE))
    a_pin = cell.box("Metal1", a_hold_x - reach, A_LINE[0], a_stack_x + reach, A_LINE[1])

    b_stack_x = snap(stack_b.left + PAD / 2)
    c_stack_x = snap(stack_c.right - PAD / 2)
    b_hold_x, c_hold_x = hold_b.centre, hold_c.centre
    drop_x = snap(c_stack_x + METAL_WIDTH + METAL_SPACE)
    poly_contact(cell, b_stack_x, B_PAD_Y)
    poly_contact(cell, c_stack_x, C_PAD_Y)
    poly_contact(cell, b_hold_x, line_centre(B_LINE))
    poly_contact(cell, c_hold_x, line_centre(C_LINE))

    cell.box("Metal1", b_stack_x - reach, B_STACK[0], drop_x + half, B_STACK[1])
    cell.box("Metal1", drop_x - half, B_LINE[0], drop_x + half, B_STACK[1])
    b_pin = cell.box("Metal1", drop_x - half, B_LINE[0], b_hold_x + reach, B_LINE[1])

    cell.box("Metal1", c_stack_x - half, C_LINE[0], c_stack_x + half, C_PAD_Y + reach)
    c_pin = cell.box("Metal1", c_stack_x - half, C_LINE[0], c_hold_x + reach, C_LINE[1])

    # ------------------------------------------------------------------
    # Input D: poly bridge over the stack's VSS node, pin over the holds
    # ------------------------------------------------------------------

    d_hold_x = snap(hold_d.left + PAD / 2)
    cell.box("GatPoly", stack_d.left, BRIDGE[0], hold_d.right, BRIDGE[1])
    poly_contact(cell, d_hold_x, line_centre(D_LINE))
    d_pin = cell.box("Metal1", d_hold_x - reach, D_LINE[0], nh_end.x + half, D_LINE[1])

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
