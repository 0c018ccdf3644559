# ------------------------------------------------------------------
# nclp_th22_1.py    Layout of the NCL+ C-element TH22
# ------------------------------------------------------------------

import sys

from tokring.layout import (CONT, CONT_GATE_SPACE, GATE_LENGTH, IMPLANT_HIGH,
                            IMPLANT_LOW, JUMPER_WIDTH, METAL_END, METAL_WIDTH,
                            NARROW_CONT_SPACE, NMOS_EDGE, PAD, PMOS_EDGE, POLY_SPACE,
                            SIDE_MARGIN, SITE_WIDTH, STRIP_SPACE, W_HOLD, W_INV_N,
                            W_INV_P, Cell, Gate, Node, Strip, line_centre,
                            place_together, pmos_implant, poly_contact, snap, template)

NAME = "nclp_th22_1"

# device widths, from the sizing sweep
W_RESET = 0.48
W_SET   = 0.96

# channel tracks: (bottom, top) of each horizontal Metal1 line
NH_LINE = (0.94, 1.10)
ZN_LINE = (1.28, 1.44)
A_LINE  = (1.62, 1.83)
B_LINE  = (2.01, 2.22)
Y_LINE  = (2.40, 2.61)
PH_LINE = (2.79, 2.95)

ZN_PAD_Y  = 1.44       # inverter gate contact, clear of the NMOS
JUMP_LOW  = 1.36       # ZN poly jumper, on the ZN line
JUMP_HIGH = 2.60       # ZN poly jumper, clear of the B line


def strips():
    """Left strip: inverter and hold pair; right strip: hold Y, set and reset."""
    # The ZN node holds the poly jumper over its contact, a poly space from the
    # hold gate and from the A pad, which overhangs the stack's A gate.
    jumper_offset = POLY_SPACE + PAD / 2
    zn_length = 2 * POLY_SPACE + PAD + (PAD - GATE_LENGTH)
    jumper_before = jumper_offset - CONT / 2 - NARROW_CONT_SPACE
    jumper_after = zn_length - (jumper_offset + CONT / 2) - CONT_GATE_SPACE

    left_n = Strip("left nmos", [
        Node("Y", contacts=2), Gate("ZN", W_INV_N),
        Node("VSS", contacts=2), Gate("B", W_HOLD),
        Node("nh"), Gate("A", W_HOLD),
        Node("VSS")], NMOS_EDGE, +1)
    left_p = Strip("left pmos", [
        Node("Y", contacts=3), Gate("ZN", W_INV_P),
        Node("VDD", contacts=2, shift=-0.12), Gate("B", W_HOLD),
        Node("ph"), Gate("A", W_HOLD),
        Node("VDD", shift=-0.12)], PMOS_EDGE, -1)
    right_n = Strip("right nmos", [
        Node("nh"), Gate("Y", W_HOLD),
        Node("ZN", before=jumper_before, extra=jumper_after), Gate("A", W_RESET),
        Node("ns", contacts=0), Gate("B", W_RESET),
        Node("VSS", contacts=1 if W_RESET < 0.64 else 2)], NMOS_EDGE, +1)
    right_p = Strip("right pmos", [
        Node("ph"), Gate("Y", W_HOLD),
        Node("ZN", before=jumper_before, extra=jumper_after), Gate("A", W_SET),
        Node("ps", contacts=0), Gate("B", W_SET),
        Node("VDD", contacts=1 if W_SET < 0.64 else 2)], PMOS_EDGE, -1)
    return left_n, left_p, right_n, right_p


def draw(path):
    left_n, left_p, right_n, right_p = strips()
    x = place_together(SIDE_MARGIN, left_n, left_p)
    end = place_together(x + STRIP_SPACE, right_n, right_p)
    sites = int(-(-(end + SIDE_MARGIN) // SITE_WIDTH))
    cell = Cell(NAME, sites)
    template(cell)

    for strip in (left_n, left_p, right_n, right_p):
        strip.draw(cell)
    pmos_implant(cell, IMPLANT_LOW, IMPLANT_HIGH)

    # gate columns join the NMOS and PMOS gates
    for lower, upper in zip(left_n.gates + right_n.gates, left_p.gates + right_p.gates):
        cell.box("GatPoly", lower.left, NMOS_EDGE + lower.width, lower.right, PMOS_EDGE - upper.width)

    half = METAL_WIDTH / 2

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    for node in (left_n.nodes[1], left_n.nodes[3], right_n.nodes[3]):
        cell.box("Metal1", node.x - half, 0, node.x + half, node.centres[0])
    for node in (left_p.nodes[1], left_p.nodes[3], right_p.nodes[3]):
        cell.box("Metal1", node.x - half, node.centres[-1], node.x + half, cell.height)

    # ------------------------------------------------------------------
    # Hold nodes nh and ph
    # ------------------------------------------------------------------

    for lower, upper, line in ((left_n.nodes[2], right_n.nodes[0], NH_LINE),
                               (left_p.nodes[2], right_p.nodes[0], PH_LINE)):
        cell.box("Metal1", lower.x - half, line[0], upper.x + half, line[1])
        for node in (lower, upper):
            ends = (node.centres[0], node.centres[-1], *line)
            cell.box("Metal1", node.x - half, min(ends), node.x + half, max(ends))

    # ------------------------------------------------------------------
    # ZN: drains, poly jumper across the channel, inverter gate
    # ------------------------------------------------------------------

    zn_n, zn_p = right_n.nodes[1], right_p.nodes[1]
    jumper_x = zn_n.x
    poly_contact(cell, jumper_x, JUMP_LOW)
    poly_contact(cell, jumper_x, JUMP_HIGH)
    cell.box("GatPoly", jumper_x - JUMPER_WIDTH / 2, JUMP_LOW, jumper_x + JUMPER_WIDTH / 2, JUMP_HIGH)
    cell.box("Metal1", jumper_x - half, zn_n.centres[0], jumper_x + half, ZN_LINE[1])
    cell.box("Metal1", jumper_x - half, JUMP_HIGH - CONT / 2 - METAL_END, jumper_x + half, zn_p.centres[0])

    inverter = left_n.gates[0]
    zn_pad_x = snap(inverter.left + PAD / 2)
    poly_contact(cell, zn_pad_x, ZN_PAD_Y)
    cell.box("Metal1", zn_pad_x - half, ZN_PAD_Y - CONT / 2 - METAL_END,
             zn_pad_x + half, ZN_PAD_Y + CONT / 2 + METAL_END)
    cell.box("Metal1", zn_pad_x - half, ZN_LINE[0], jumper_x + half + METAL_END, ZN_LINE[1])

    # ------------------------------------------------------------------
    # Inputs A and B
    # ------------------------------------------------------------------

    hold_a, hold_b = left_n.gates[2], left_n.gates[1]
    stack_a, stack_b = right_n.gates[1], right_n.gates[2]
    a_y, b_y = line_centre(A_LINE), line_centre(B_LINE)

    poly_contact(cell, hold_a.centre, a_y)
    poly_contact(cell, hold_b.centre, b_y)
    stack_a_x = snap(stack_a.right - PAD / 2)
    stack_b_x = snap(stack_b.left + PAD / 2)
    poly_contact(cell, stack_a_x, a_y)
    poly_contact(cell, stack_b_x, b_y)

    a_left, a_right = hold_a.centre - CONT / 2 - METAL_END, stack_a_x + CONT / 2 + METAL_END
    b_left, b_right = hold_b.centre - CONT / 2 - METAL_END, stack_b_x + CONT / 2 + METAL_END
    a_pin = cell.box("Metal1", a_left, A_LINE[0], a_right, A_LINE[1])
    b_pin = cell.box("Metal1", b_left, B_LINE[0], b_right, B_LINE[1])

    # ------------------------------------------------------------------
    # Output Y: inverter drains, hold gate
    # ------------------------------------------------------------------

    out_n, out_p = left_n.nodes[0], left_p.nodes[0]
    hold_y = right_n.gates[0]
    y_pad_x = snap(hold_y.right - PAD / 2)
    poly_contact(cell, y_pad_x, line_centre(Y_LINE))
    cell.box("Metal1", out_n.x - half, out_n.centres[0], out_n.x + half, out_p.centres[-1])
    y_pin = cell.box("Metal1", out_n.x - half, Y_LINE[0], y_pad_x + CONT / 2 + METAL_END, Y_LINE[1])

    # ------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------

    for net, box in (("A", a_pin), ("B", b_pin), ("Y", y_pin)):
        cell.box("Metal1.pin", *box)
        cell.label(net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    cell.save(path)
    return cell


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUT.gds")
    draw(sys.argv[1])
