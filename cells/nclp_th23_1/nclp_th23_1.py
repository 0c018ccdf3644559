# ------------------------------------------------------------------
# nclp_th23_1.py    Layout of the NCL+ majority gate TH23
# ------------------------------------------------------------------

import sys

from tokring.layout import (ACTIV_SPACE, CONT, IMPLANT_HIGH, IMPLANT_LOW, METAL_END,
                            METAL_WIDTH, NMOS_EDGE, PAD, PMOS_EDGE, SIDE_MARGIN,
                            SITE_WIDTH, VIA1, W_HOLD, W_INV_N, W_INV_P, Cell, Gate,
                            Node, Strip, contacts_for, line_centre, metal2_path,
                            pmos_implant, poly_contact, snap, template, via1)

NAME = "nclp_th23_1"

# device widths, from the sizing sweep
W_RESET = 0.54
W_SET   = 0.90

# channel tracks: (bottom, top) of each horizontal Metal1 line
NH_LINE  = (0.84, 1.00)
PS2_LINE = (3.16, 3.32)
Y_LINE   = (2.505, 2.715)

# Input lines run high over the reset stack and low under the set network, so
# that their pads clear the widest reset and set devices. The pins take their
# access points on the high parts, which are wide enough for a landing.
HIGH_LINES = {"A": (1.335, 1.545), "B": (1.725, 1.935), "C": (2.115, 2.325)}
LOW_LINES  = {"A": (1.18, 1.34),   "B": (1.52, 1.68),   "C": (1.86, 2.02)}
STEP       = 0.34      # between the jogs of neighbouring lines

# Metal2 rows and the inverter gate contact
ZN_PAD_Y    = 1.44
ZN_PAD_SLIP = 0.04     # clears the Y drain column
Y_PAD_SLIP  = 0.04     # clears the ZN contacts of the set strip
ZN_LOW_Y    = 0.63     # on the NMOS ZN contact
ZN_HIGH_Y   = 3.00     # over the Y line
ZN_SET_Y    = 2.695    # on the shifted ZN contact of the set strip
PH_Y        = 3.15
NH2_Y       = 0.53

ZN_SET_SHIFT = 0.36
RAIL_SHIFT   = -0.12
HOLD_SHIFT   = -0.10   # hold1 contacts towards the rail, under the nh line

# Metal1 landings of Via1, each meeting M1.d on its own
SQUARE    = (0.31, 0.31)
FLAT      = (0.35, 0.26)
TALL      = (0.21, 0.43)
WIDE      = (0.32, 0.29)


def strips():
    """Two NMOS strips, reset and hold1, under one PMOS strip on shared gate columns."""
    reset = Strip("reset nmos", [
        Node("Y", contacts=2), Gate("ZN", W_INV_N),
        Node("VSS", contacts=2), Gate("A", W_RESET),
        Node("ns2", contacts=0), Gate("B", W_RESET),
        Node("ns1", contacts=0), Gate("C", W_RESET),
        Node("ZN")], NMOS_EDGE, +1)

    # MNHY has a drain of its own, joined to ZN by one Metal1 link.
    hold = Strip("hold1 nmos", [
        Node("ZN", shift=HOLD_SHIFT), Gate("Y", W_HOLD),
        Node("nh", shift=HOLD_SHIFT), Gate("B", W_HOLD),
        Node("nh1", contacts=0), Gate("A", W_HOLD),
        Node("VSS", shift=HOLD_SHIFT), Gate("C", W_HOLD),
        Node("nh2", shift=HOLD_SHIFT), Gate("A", W_HOLD),
        Node("nh", shift=HOLD_SHIFT), Gate("B", W_HOLD),
        Node("nh2", shift=HOLD_SHIFT)], NMOS_EDGE, +1)

    upper = Strip("pmos", [
        Node("Y", contacts=3), Gate("ZN", W_INV_P),
        Node("VDD", shift=RAIL_SHIFT), Gate("A", W_HOLD),
        Node("ph"), Gate("B", W_HOLD),
        Node("VDD", shift=RAIL_SHIFT), Gate("C", W_HOLD),
        Node("ph"), Gate("Y", W_HOLD),
        Node("ZN", contacts=contacts_for(W_SET)), Gate("B", W_SET),
        Node("ps1", contacts=0), Gate("A", W_SET),
        Node("VDD", contacts=contacts_for(W_SET)), Gate("C", W_SET),
        Node("ps2", contacts=contacts_for(W_SET)), Gate("A", W_SET),
        Node("ZN", shift=ZN_SET_SHIFT), Gate("B", W_SET),
        Node("ps2", contacts=contacts_for(W_SET))], PMOS_EDGE, -1)
    return reset, hold, upper


def place(x, reset, hold, upper):
    """Share gate columns; the NMOS breaks between the reset and hold1 ZN drains."""
    split = len(reset.nodes) - 1
    own = (reset.lengths(), hold.lengths(), upper.lengths())
    lower = own[0][:split] + [own[0][split] + ACTIV_SPACE + own[1][0]] + own[1][1:]
    lengths = [max(pair) for pair in zip(lower, own[2])]

    upper.place(x, lengths)
    reset.place(x, lengths[:split] + [own[0][split]])
    first = hold.gates[0]
    hold.place(upper.gates[split].left - own[1][0], [own[1][0]] + lengths[split + 1:])
    if abs(first.left - upper.gates[split].left) > 1e-6:
        raise ValueError(f"{NAME}: hold1 strip is off its gate column")
    return upper.right


def draw(path):
    reset, hold, upper = strips()
    end = place(SIDE_MARGIN, reset, hold, upper)
    sites = int(-(-(end + SIDE_MARGIN) // SITE_WIDTH))
    cell = Cell(NAME, sites)
    template(cell)

    for strip in (reset, hold, upper):
        strip.draw(cell)
    pmos_implant(cell, IMPLANT_LOW, IMPLANT_HIGH)

    # gate columns join the NMOS and PMOS gates
    for low, high in zip(reset.gates + hold.gates, upper.gates):
        cell.box("GatPoly", low.left, NMOS_EDGE + low.width, low.right, PMOS_EDGE - high.width)

    out_n, inv_vss, _, _, zn_reset = reset.nodes
    zn_hold, nh_left, _, hold_vss, nh2_left, nh_right, nh2_right = hold.nodes
    (out_p, inv_vdd, ph_left, hold_vdd, ph_right, zn_left,
     _, set_vdd, ps2_left, zn_right, ps2_right) = upper.nodes
    inverter, reset_a, reset_b, reset_c = reset.gates
    hold_y, hold_b, hold_a, hold_c, cross_a, cross_b = hold.gates
    half = METAL_WIDTH / 2
    reach = CONT / 2 + METAL_END

    # ------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------

    for node in (inv_vss, hold_vss):
        cell.box("Metal1", node.x - half, 0, node.x + half, node.centres[0])
    for node in (inv_vdd, hold_vdd, set_vdd):
        cell.box("Metal1", node.x - half, node.centres[-1], node.x + half, cell.height)

    # ------------------------------------------------------------------
    # Hold nodes: nh over the channel, nh2 and ph on Metal2
    # ------------------------------------------------------------------

    cell.box("Metal1", nh_left.x - half, NH_LINE[0], nh_right.x + half, NH_LINE[1])
    for node in (nh_left, nh_right):
        cell.box("Metal1", node.x - half, node.centres[0], node.x + half, NH_LINE[1])

    for node in (nh2_left, nh2_right):
        via1(cell, node.x, NH2_Y, FLAT)
    metal2_path(cell, [(nh2_left.x, NH2_Y), (nh2_right.x, NH2_Y)])

    for node in (ph_left, ph_right):
        via1(cell, node.x, PH_Y, SQUARE)
    metal2_path(cell, [(ph_left.x, PH_Y), (ph_right.x, PH_Y)])

    # ps2 over the shifted ZN contact
    cell.box("Metal1", ps2_left.x - half, PS2_LINE[0], ps2_right.x + half, PS2_LINE[1])

    # ------------------------------------------------------------------
    # ZN: MNHY drain link, inverter gate, set drains on Metal2
    # ------------------------------------------------------------------

    link_y = zn_hold.centres[0]
    cell.box("Metal1", zn_reset.x, link_y - half, zn_hold.x, link_y + half)

    zn_pad_x = snap(inverter.left + PAD / 2 + ZN_PAD_SLIP)
    poly_contact(cell, zn_pad_x, ZN_PAD_Y)
    via1(cell, zn_pad_x, ZN_PAD_Y, TALL, lift=(TALL[1] - VIA1) / 2 - METAL_END)
    via1(cell, zn_reset.x, ZN_LOW_Y, SQUARE)
    via1(cell, zn_left.x, ZN_HIGH_Y, SQUARE)
    via1(cell, zn_right.x, ZN_SET_Y, WIDE)

    # The Metal2 runs under the NMOS and rises right of the pins' high parts,
    # which keeps it off their access tracks.
    riser_x = hold_vss.x
    metal2_path(cell, [(zn_pad_x, ZN_PAD_Y), (zn_pad_x, ZN_LOW_Y), (riser_x, ZN_LOW_Y),
                       (riser_x, ZN_HIGH_Y), (zn_left.x, ZN_HIGH_Y)])
    metal2_path(cell, [(riser_x, ZN_HIGH_Y), (zn_right.x, ZN_HIGH_Y), (zn_right.x, ZN_SET_Y)])

    # ------------------------------------------------------------------
    # Output Y: inverter drains, hold gate
    # ------------------------------------------------------------------

    y_pad_x = snap(hold_y.right - PAD / 2 - Y_PAD_SLIP)
    poly_contact(cell, y_pad_x, line_centre(Y_LINE))
    cell.box("Metal1", out_n.x - half, out_n.centres[0], out_n.x + half, out_p.centres[-1])
    y_pin = cell.box("Metal1", out_n.x - half, Y_LINE[0], y_pad_x + reach, Y_LINE[1])

    # ------------------------------------------------------------------
    # Inputs: one line each across both networks
    # ------------------------------------------------------------------

    # The pads beside the close set columns B and A lean away from each other.
    high_pads = {"A": snap(reset_a.left + PAD / 2), "B": reset_b.centre, "C": reset_c.centre}
    low_pads = {"A": [snap(hold_a.left + PAD / 2), cross_a.centre],
                "B": [snap(hold_b.right - PAD / 2), cross_b.centre],
                "C": [hold_c.centre]}

    # jogs stepped from A to C, B's just left of its first low pad
    b_jog = snap(low_pads["B"][0] - reach + METAL_WIDTH)
    jogs = {"A": snap(b_jog - STEP), "B": b_jog, "C": snap(b_jog + STEP)}

    pins = {"Y": [y_pin]}
    for net in ("A", "B", "C"):
        high, low, jog = HIGH_LINES[net], LOW_LINES[net], jogs[net]
        poly_contact(cell, high_pads[net], line_centre(high))
        for x in low_pads[net]:
            poly_contact(cell, x, line_centre(low))
        pins[net] = [
            cell.box("Metal1", high_pads[net] - reach, high[0], jog, high[1]),
            cell.box("Metal1", jog - METAL_WIDTH, low[0], jog, high[1]),
            cell.box("Metal1", jog - METAL_WIDTH, low[0], max(low_pads[net]) + reach, low[1])]

    # ------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------

    for net, boxes in pins.items():
        for box in boxes:
            cell.box("Metal1.pin", *box)
        first = boxes[0]
        cell.label(net, (first[0] + first[2]) / 2, (first[1] + first[3]) / 2)

    cell.save(path)
    return cell


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUT.gds")
    draw(sys.argv[1])
