# ------------------------------------------------------------------
# nclp_th12_1.py    Layout of the NCL+ TH12, a NAND2 and inverter
# ------------------------------------------------------------------

import sys

from tokring.layout import (CONT, CONT_GATE_SPACE, GATE_LENGTH, IMPLANT_HIGH,
                            IMPLANT_LOW, METAL_END, METAL_SPACE, METAL_WIDTH,
                            NMOS_EDGE, PAD, PMOS_EDGE, SIDE_MARGIN, SITE_WIDTH,
                            W_INV_N, W_INV_P, Cell, Gate, Node, Strip, contacts_for,
                            pmos_implant, poly_contact, snap, template)

NAME = "nclp_th12_1"

# device widths, from the sizing sweep
W_RESET = 0.72
W_SET   = 0.72

# horizontal Metal1: (bottom, top)
B_LINE  = (0.44, 0.73)
Y_LINE  = (1.30, 1.59)
A_LINE  = (1.77, 2.06)
ZN_LINE = (2.34, 2.50)

B_PAD_Y  = 1.45
ZN_PAD_Y = 1.96

# first and last Via1 landing of each pin line, so that every pin holds two
# tracks both at k * 0.48 um and at 0.24 + k * 0.48 um
A_TRACKS = (0.72, 1.44)
B_TRACKS = (0.72, 1.44)
Y_TRACKS = (1.68, 2.40)
LANDING  = 0.21


def strips():
    """Set and reset devices, then the inverter, on one NMOS and one PMOS strip."""
    nmos = Strip("nmos", [
        Node("ZN", contacts=contacts_for(W_RESET)), Gate("A", W_RESET),
        Node("ns1", contacts=0), Gate("B", W_RESET),
        Node("VSS", contacts=2), Gate("ZN", W_INV_N),
        Node("Y", contacts=2)], NMOS_EDGE, +1)
    pmos = Strip("pmos", [
        Node("VDD", contacts=contacts_for(W_SET)), Gate("A", W_SET),
        Node("ZN", contacts=contacts_for(W_SET)), Gate("B", W_SET),
        Node("VDD", contacts=2), Gate("ZN", W_INV_P),
        Node("Y", contacts=3)], PMOS_EDGE, -1)
    return nmos, pmos


def place(nmos, pmos):
    """Place both strips on the same node lengths."""
    # The B line runs over the reset stack, so the VSS contacts move next to
    # the inverter gate and the reset source reaches them through diffusion.
    lengths = [max(values) for values in zip(nmos.lengths(), pmos.lengths())]
    vss_x = B_TRACKS[-1] + LANDING / 2 + METAL_SPACE + CONT / 2
    gate_b_right = SIDE_MARGIN + lengths[0] + lengths[1] + 2 * GATE_LENGTH
    gate_z_left = vss_x + CONT / 2 + CONT_GATE_SPACE
    lengths[2] = max(lengths[2], snap(gate_z_left - gate_b_right))

    vss = nmos.nodes[2]
    vss.before = snap(lengths[2] - nmos.clearance(vss, nmos.gates[1]) - CONT - CONT_GATE_SPACE)
    for strip in (nmos, pmos):
        strip.place(SIDE_MARGIN, lengths)
    return pmos.right


def draw(path):
    nmos, pmos = strips()
    end = place(nmos, pmos)
    sites = int(-(-(end + SIDE_MARGIN) // SITE_WIDTH))
    cell = Cell(NAME, sites)
    template(cell)

    for strip in (nmos, pmos):
        strip.draw(cell)
    pmos_implant(cell, IMPLANT_LOW, IMPLANT_HIGH)

    # gate columns join the NMOS and PMOS gates
    for lower, upper in zip(nmos.gates, pmos.gates):
        cell.box("GatPoly", lower.left, NMOS_EDGE + lower.width, lower.right, PMOS_EDGE - upper.width)

    half = METAL_WIDTH / 2

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    vss = nmos.nodes[2]
    cell.box("Metal1", vss.x - half, 0, vss.x + half, vss.centres[0])
    for node in (pmos.nodes[0], pmos.nodes[2]):
        cell.box("Metal1", node.x - half, node.centres[-1], node.x + half, cell.height)

    # ------------------------------------------------------------------
    # ZN: left edge, line under the PMOS contacts, inverter gate
    # ------------------------------------------------------------------

    # ZN climbs the left edge and crosses under the PMOS contacts, so that the
    # A, B and Y lines below it are free to reach their tracks.
    zn_n, zn_p = nmos.nodes[0], pmos.nodes[1]
    inverter = pmos.gates[2]
    zn_pad_x = snap(inverter.right - PAD / 2)
    poly_contact(cell, zn_pad_x, ZN_PAD_Y)

    cell.box("Metal1", zn_n.x - half, zn_n.centres[0], zn_n.x + half, ZN_LINE[1])
    cell.box("Metal1", zn_n.x - half, ZN_LINE[0], zn_pad_x + half, ZN_LINE[1])
    cell.box("Metal1", zn_p.x - half, ZN_LINE[0], zn_p.x + half, zn_p.centres[0])
    cell.box("Metal1", zn_pad_x - half, ZN_PAD_Y - CONT / 2 - METAL_END, zn_pad_x + half, ZN_LINE[1])

    # ------------------------------------------------------------------
    # Input A: pad right of its gate, line under the ZN line
    # ------------------------------------------------------------------

    gate_a = pmos.gates[0]
    a_x = snap(gate_a.left + PAD / 2)
    a_y = snap((A_LINE[0] + A_LINE[1]) / 2)
    poly_contact(cell, a_x, a_y)
    a_pin = cell.box("Metal1", min(A_TRACKS[0] - LANDING / 2, a_x - CONT / 2), A_LINE[0],
                     A_TRACKS[-1] + LANDING / 2, A_LINE[1])

    # ------------------------------------------------------------------
    # Input B: pad in the channel, line over the reset stack
    # ------------------------------------------------------------------

    gate_b = pmos.gates[1]
    b_x = snap(gate_b.left + PAD / 2)
    poly_contact(cell, b_x, B_PAD_Y)
    b_pin = cell.box("Metal1", B_TRACKS[0] - LANDING / 2, B_LINE[0], B_TRACKS[-1] + LANDING / 2, B_LINE[1])
    cell.box("Metal1", b_x - half, B_LINE[0], b_x + half, B_PAD_Y + CONT / 2 + METAL_END)

    # ------------------------------------------------------------------
    # Output Y: inverter drains, line under the ZN pad
    # ------------------------------------------------------------------

    out_n, out_p = nmos.nodes[3], pmos.nodes[3]
    cell.box("Metal1", out_n.x - half, out_n.centres[0], out_n.x + half, out_p.centres[-1])
    y_pin = cell.box("Metal1", Y_TRACKS[0] - LANDING / 2, Y_LINE[0], Y_TRACKS[-1] + LANDING / 2, Y_LINE[1])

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
