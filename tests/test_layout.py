# ------------------------------------------------------------------
# test_layout.py    Tests of the row-cell drawing helpers
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from tokring.layout import (Cell, Gate, Node, Strip, contact_column, contacts_for,
                            line_centre, metal2_path, place_together, poly_contact,
                            template, via1)

# Every expected value below follows from the kit's rules as the helpers use them:
#   Cont 0.16, Cont space 0.18, Activ and GatPoly enclosure of Cont 0.07 (Cnt.c, Cnt.d)
#   Cont to gate 0.11 (Cnt.f), GatPoly to Activ 0.07 (Gat.d), source reach 0.23 (Act.c)
#   gate length 0.13, end cap 0.18 (Gat.c), poly space 0.18 (Gat.b), Activ notch 0.21 (Act.b)
# A single-contact zone is 0.07 + 0.16 + 0.07 = 0.30 high, a two-contact zone 0.64.

DBU = 0.001


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def boxes(cell, layer):
    """Boxes of one layer in microns, sorted."""
    found = []
    for shape in cell.top.shapes(cell.layers[layer]).each():
        box = shape.dbox
        found.append((round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)))
    return sorted(found)


def region(*corners):
    """Region of boxes given in microns."""
    result = db.Region()
    for x1, y1, x2, y2 in corners:
        result.insert(db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU)))
    return result.merged()


def same(actual, expected):
    return (actual ^ expected).is_empty()


def microns(box):
    return (round(box.left * DBU, 4), round(box.bottom * DBU, 4),
            round(box.right * DBU, 4), round(box.top * DBU, 4))


def drawn(items, edge=0.0, sense=+1, x=0.0, name="probe"):
    """Place and draw one strip in a fresh cell."""
    strip = Strip("test strip", items, edge, sense)
    strip.place(x)
    cell = Cell(name, 6)
    strip.draw(cell)
    return strip, cell


# ------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------

@pytest.mark.parametrize("sites, width", [
    (1, 0.48),
    (6, 2.88),
    (6.0, 2.88),
    (7, 3.36),          # 7 x 0.48 is 3.3599999999999994 before snapping
])
def test_cell_width_is_whole_sites(sites, width):
    cell = Cell("nclp_probe_1", sites)
    assert cell.sites == int(sites)
    assert cell.width == width
    assert cell.height == 3.78


@pytest.mark.parametrize("sites", [0, 9.5, -1, 0.5])
def test_cell_rejects_partial_or_missing_sites(sites):
    with pytest.raises(ValueError, match="nclp_probe_1.*whole number of sites"):
        Cell("nclp_probe_1", sites)


def test_save_is_atomic(tmp_path):
    cell = Cell("nclp_probe_1", 2)
    template(cell)
    target = tmp_path / "gds" / "nclp_probe_1.gds"
    cell.save(target)

    # a stale file is replaced in one step
    target.write_text("stale")
    cell.save(target)

    assert sorted(path.name for path in target.parent.iterdir()) == ["nclp_probe_1.gds"]
    layout = db.Layout()
    layout.read(str(target))
    tops = list(layout.top_cells())
    assert [top.name for top in tops] == ["nclp_probe_1"]
    assert layout.cells() == 1
    assert tops[0].child_cells() == 0
    metal = layout.layer(8, 0)
    assert tops[0].shapes(metal).size() == 2


# ------------------------------------------------------------------
# Boxes
# ------------------------------------------------------------------

def test_box_snaps_to_grid():
    cell = Cell("nclp_probe_1", 2)

    # 0.1234 / 0.005 = 24.68 -> 0.125, 0.0012 -> 0.0, 0.3021 -> 0.300
    assert cell.box("Activ", 0.1234, 0.0012, 0.5, 0.3021) == (0.125, 0.0, 0.5, 0.3)
    assert [shape.box for shape in cell.top.shapes(cell.layers["Activ"]).each()] == [db.Box(125, 0, 500, 300)]


def test_box_ignores_corner_order():
    cell = Cell("nclp_probe_1", 2)
    expected = (0.1, 0.2, 0.5, 0.7)
    assert cell.box("Metal1", 0.1, 0.2, 0.5, 0.7) == expected
    assert cell.box("Metal1", 0.5, 0.7, 0.1, 0.2) == expected
    assert cell.box("Metal1", 0.1, 0.7, 0.5, 0.2) == expected
    assert cell.box("Metal1", 0.5, 0.2, 0.1, 0.7) == expected
    assert boxes(cell, "Metal1") == [expected] * 4


@pytest.mark.parametrize("corners", [
    (0.1, 0.2, 0.1, 0.7),       # no width
    (0.1, 0.2, 0.5, 0.2),       # no height
    (0.1, 0.2, 0.102, 0.7),     # 0.002 wide, snaps to nothing
    (0.1, 0.2, 0.5, 0.198),     # 0.002 high, snaps to nothing
])
def test_box_rejects_empty(corners):
    cell = Cell("nclp_probe_1", 2)
    with pytest.raises(ValueError, match="nclp_probe_1: empty GatPoly box"):
        cell.box("GatPoly", *corners)
    assert boxes(cell, "GatPoly") == []


# ------------------------------------------------------------------
# Template
# ------------------------------------------------------------------

@pytest.mark.parametrize("sites", [1, 3])
def test_template(sites):
    cell = Cell("nclp_probe_1", sites)
    template(cell)
    width = cell.width

    # rails 0.44 wide on y = 0 and y = 3.78
    rails = [(0.0, -0.22, width, 0.22), (0.0, 3.56, width, 4.0)]
    assert boxes(cell, "Metal1") == rails
    assert boxes(cell, "Metal1.pin") == rails

    # taps 0.30 high, under the rails
    taps = [(0.0, -0.15, width, 0.15), (0.0, 3.63, width, 3.93)]
    assert boxes(cell, "Activ") == taps
    assert (cell.region("Activ") - cell.region("Metal1")).is_empty()

    # one Cont per site on each rail, centred on the site (0.24, 0.72, 1.20)
    centres = [round((site + 0.5) * 0.48, 4) for site in range(sites)]
    expected = sorted((round(x - 0.08, 4), round(y - 0.08, 4), round(x + 0.08, 4), round(y + 0.08, 4))
                      for x in centres for y in (0.0, 3.78))
    assert boxes(cell, "Cont") == expected

    # NWell 1.75 .. 4.17 and 0.24 past each side
    assert boxes(cell, "NWell") == [(-0.24, 1.75, round(width + 0.24, 4), 4.17)]

    # pSD 0.03 past the substrate tap: -0.15 - 0.03 = -0.18
    assert boxes(cell, "pSD") == [(-0.03, -0.18, round(width + 0.03, 4), 0.18)]

    assert boxes(cell, "prBoundary") == [(0.0, 0.0, width, 3.78)]

    # one label per rail, on its pin
    labels = {}
    for shape in cell.top.shapes(cell.layers["Metal1.text"]).each():
        labels[shape.text_string] = (round(shape.text_dpos.x, 4), round(shape.text_dpos.y, 4))
    assert labels == {"VSS": (round(width / 2, 4), 0.0), "VDD": (round(width / 2, 4), 3.78)}
    for net, (x, y) in labels.items():
        rail = rails[0] if net == "VSS" else rails[1]
        assert rail[0] <= x <= rail[2] and rail[1] <= y <= rail[3]


# ------------------------------------------------------------------
# Poly contacts
# ------------------------------------------------------------------

def test_poly_contact_at_least_enclosure():
    cell = Cell("nclp_probe_1", 4)

    # 1.00 +- (0.08 + 0.07), 2.00 +- (0.08 + 0.07)
    assert poly_contact(cell, 1.0, 2.0, left=0.07, right=0.07, below=0.07, above=0.07) == (0.92, 1.92, 1.08, 2.08)
    assert boxes(cell, "GatPoly") == [(0.85, 1.85, 1.15, 2.15)]


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
def test_poly_contact_rejects_thin_enclosure(side):
    cell = Cell("nclp_probe_1", 4)
    with pytest.raises(ValueError, match="nclp_probe_1: GatPoly enclosure 0.065"):
        poly_contact(cell, 1.0, 2.0, **{side: 0.065})
    assert boxes(cell, "GatPoly") == []
    assert boxes(cell, "Cont") == []


def test_poly_contact_asymmetric_pad():
    cell = Cell("nclp_probe_1", 4)
    poly_contact(cell, 1.0, 2.0, left=0.09, right=0.15, below=0.10, above=0.20)

    # x 1.00 - 0.08 - 0.09 = 0.83 .. 1.00 + 0.08 + 0.15 = 1.23
    # y 2.00 - 0.08 - 0.10 = 1.82 .. 2.00 + 0.08 + 0.20 = 2.28
    assert boxes(cell, "GatPoly") == [(0.83, 1.82, 1.23, 2.28)]
    assert boxes(cell, "Cont") == [(0.92, 1.92, 1.08, 2.08)]


# ------------------------------------------------------------------
# Contact columns
# ------------------------------------------------------------------

def test_contact_column_pitch_and_metal():
    cell = Cell("nclp_probe_1", 4)
    centres = contact_column(cell, 1.0, 0.5, 3)

    # pitch 0.16 + 0.18 = 0.34 from 0.50 + 0.08
    assert centres == pytest.approx([0.58, 0.92, 1.26], abs=1e-9)
    assert boxes(cell, "Cont") == [(0.92, 0.5, 1.08, 0.66), (0.92, 0.84, 1.08, 1.0), (0.92, 1.18, 1.08, 1.34)]

    # Metal1 as wide as the Cont, 0.05 end caps: 0.50 - 0.05 .. 1.34 + 0.05
    assert boxes(cell, "Metal1") == [(0.92, 0.45, 1.08, 1.39)]


def test_contact_column_single():
    cell = Cell("nclp_probe_1", 4)
    assert contact_column(cell, 1.0, 0.5, 1) == pytest.approx([0.58], abs=1e-9)
    assert boxes(cell, "Metal1") == [(0.92, 0.45, 1.08, 0.71)]


# ------------------------------------------------------------------
# Strip checks
# ------------------------------------------------------------------

@pytest.mark.parametrize("items", [
    [Node("S"), Gate("A", 0.3)],
    [Node("S"), Gate("A", 0.3), Node("D"), Gate("B", 0.3)],
    [Node("S")],
], ids=["two", "four", "one"])
def test_strip_rejects_count(items):
    with pytest.raises(ValueError, match="test strip: a strip alternates"):
        Strip("test strip", items, 0.0, +1)


@pytest.mark.parametrize("items, message", [
    ([Gate("A", 0.3), Node("S"), Gate("B", 0.3)], "item 0 must be a Node"),
    ([Node("S"), Node("D"), Node("T")], "item 1 must be a Gate"),
    ([Node("S"), Gate("A", 0.3), Gate("B", 0.3)], "item 2 must be a Node"),
])
def test_strip_rejects_order(items, message):
    with pytest.raises(ValueError, match=f"test strip: {message}"):
        Strip("test strip", items, 0.0, +1)


def test_strip_gate_width_limit():
    Strip("test strip", [Node("S"), Gate("A", 0.15), Node("D")], 0.0, +1)
    with pytest.raises(ValueError, match="test strip: gate A width 0.145 under 0.15"):
        Strip("test strip", [Node("S"), Gate("A", 0.145), Node("D")], 0.0, +1)


@pytest.mark.parametrize("sense", [0, 2, -2, 0.5])
def test_strip_rejects_sense(sense):
    with pytest.raises(ValueError, match="test strip: sense"):
        Strip("test strip", [Node("S"), Gate("A", 0.3), Node("D")], 0.0, sense)


@pytest.mark.parametrize("items", [
    [Node("S", contacts=0), Gate("A", 0.3), Node("D")],
    [Node("S"), Gate("A", 0.3), Node("D", contacts=0)],
])
def test_strip_rejects_uncontacted_end(items):
    with pytest.raises(ValueError, match="test strip: end node"):
        Strip("test strip", items, 0.0, +1)


# ------------------------------------------------------------------
# Clearances
# ------------------------------------------------------------------

@pytest.mark.parametrize("node, width, expected", [
    (Node("S"), 0.30, 0.11),                        # zone 0 .. 0.30 within 0.30, exactly
    (Node("S"), 0.60, 0.11),
    (Node("S"), 0.15, 0.14),                        # zone 0.30 past a 0.15 gate
    (Node("S"), 0.295, 0.14),
    (Node("S", contacts=2), 0.64, 0.11),            # zone 0 .. 0.64
    (Node("S", contacts=2), 0.635, 0.14),
    (Node("S", shift=0.10), 0.40, 0.11),            # zone 0.10 .. 0.40
    (Node("S", shift=0.105), 0.40, 0.14),           # zone 0.105 .. 0.405
    (Node("S", shift=-0.12), 1.12, 0.14),           # zone -0.12 .. 0.18 past the strip's edge
    (Node("S", shift=-0.005), 1.12, 0.14),
], ids=["equal", "inside", "past", "just-past", "two-equal", "two-past",
        "shifted-inside", "shifted-past", "outward", "outward-grid"])
def test_clearance(node, width, expected):
    gate = Gate("A", width)
    strip = Strip("test strip", [node, gate, Node("D")], 0.0, +1)
    assert strip.clearance(node, gate) == pytest.approx(expected, abs=1e-9)


def test_clearance_at_ends():
    node = Node("S")
    strip = Strip("test strip", [node, Gate("A", 0.15), Node("D")], 0.0, +1)
    assert strip.clearance(node, None) == pytest.approx(0.07, abs=1e-9)


# ------------------------------------------------------------------
# Node lengths
# ------------------------------------------------------------------

@pytest.mark.parametrize("left, right, expected", [
    (0.60, 0.60, 0.18),         # Gat.b only
    (0.60, 0.15, 0.30),         # 0.23 reach + 0.07 to the narrow gate
    (0.15, 0.60, 0.30),
    (0.155, 0.15, 0.30),
])
def test_uncontacted_length(left, right, expected):
    strip = Strip("test strip", [Node("S"), Gate("A", left), Node("m", contacts=0), Gate("B", right),
                                 Node("D")], 0.0, +1)
    assert strip.lengths()[1] == expected


def test_lengths_with_before_and_extra():
    strip = Strip("test strip", [
        Node("S", before=0.05, extra=0.02), Gate("A", 0.60),
        Node("m", contacts=0, extra=0.10), Gate("B", 0.60),
        Node("D", contacts=2, before=0.03)], 0.0, +1)

    # S  0.07 + 0.05 + 0.16 + 0.11 + 0.02 = 0.41
    # m  0.18 + 0.10                      = 0.28
    # D  0.14 + 0.03 + 0.16 + 0.07        = 0.40 (0.64 zone past 0.60)
    assert strip.lengths() == [0.41, 0.28, 0.40]


# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------

def test_place_equal_gates():
    strip = Strip("test strip", [Node("S"), Gate("A", 0.40), Node("m", contacts=0), Gate("B", 0.40),
                                 Node("D")], 0.50, +1)

    # lengths 0.07 + 0.16 + 0.11 = 0.34, 0.18, 0.34
    assert strip.place(1.00) == 2.12
    assert strip.lengths() == [0.34, 0.18, 0.34]
    assert [(node.left, node.right, node.x) for node in strip.nodes] == [
        (1.00, 1.34, 1.15),         # 1.00 + 0.07 + 0.08
        (1.47, 1.65, 1.56),         # middle of the node
        (1.78, 2.12, 1.97),         # 1.78 + 0.11 + 0.08
    ]
    assert [(gate.left, gate.right, gate.centre) for gate in strip.gates] == [
        (1.34, 1.47, 1.405),
        (1.65, 1.78, 1.715),
    ]
    assert (strip.left, strip.right) == (1.00, 2.12)


def test_place_unequal_gates():
    strip = Strip("test strip", [Node("S"), Gate("A", 0.60), Node("m", contacts=0), Gate("B", 0.15),
                                 Node("D")], 0.0, +1)

    # lengths 0.34, 0.30 (unequal), 0.14 + 0.16 + 0.07 = 0.37 (zone past B)
    assert strip.place(0.20) == 1.47
    assert [(node.left, node.right, node.x) for node in strip.nodes] == [
        (0.20, 0.54, 0.35),
        (0.67, 0.97, 0.82),
        (1.10, 1.47, 1.32),         # 1.10 + 0.14 + 0.08
    ]
    assert [gate.left for gate in strip.gates] == [0.54, 0.97]


def nmos_pair():
    return Strip("nmos", [
        Node("S"), Gate("A", 0.40),
        Node("m", contacts=0), Gate("B", 0.40),
        Node("D", extra=0.05)], 0.48, +1)


def pmos_pair():
    return Strip("pmos", [
        Node("S"), Gate("A", 0.15),
        Node("m", contacts=0), Gate("B", 0.60),
        Node("D")], 3.30, -1)


@pytest.mark.parametrize("order", ["nmos-first", "pmos-first"])
def test_place_together_takes_longest(order):
    nmos, pmos = nmos_pair(), pmos_pair()

    # nmos 0.34, 0.18, 0.34 + 0.05 = 0.39
    # pmos 0.37, 0.30, 0.34
    # both 0.37, 0.30, 0.39: A at 0.18 + 0.37 = 0.55, B at 0.55 + 0.13 + 0.30 = 0.98, end 1.50
    assert nmos.lengths() == [0.34, 0.18, 0.39]
    assert pmos.lengths() == [0.37, 0.30, 0.34]
    strips = (nmos, pmos) if order == "nmos-first" else (pmos, nmos)
    assert place_together(0.18, *strips) == 1.50

    for strip in (nmos, pmos):
        assert [gate.left for gate in strip.gates] == [0.55, 0.98]
        assert [(node.left, node.right) for node in strip.nodes] == [(0.18, 0.55), (0.68, 0.98), (1.11, 1.50)]
        assert strip.right == 1.50
    assert [node.x for node in nmos.nodes] == [0.33, 0.83, 1.30]     # 1.11 + 0.11 + 0.08
    assert [node.x for node in pmos.nodes] == [0.33, 0.83, 1.30]


def test_place_together_rejects_node_counts():
    short = Strip("short", [Node("S"), Gate("A", 0.40), Node("D")], 0.48, +1)
    with pytest.raises(ValueError, match="as many nodes"):
        place_together(0.18, nmos_pair(), short)
    with pytest.raises(ValueError, match="as many nodes"):
        place_together(0.18, short, pmos_pair())


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

@pytest.mark.parametrize("edge, sense", [(0.0, +1), (3.30, -1)], ids=["nmos", "pmos"])
def test_draw_merged_activ(edge, sense):
    strip, cell = drawn([Node("S"), Gate("A", 0.60), Node("m", contacts=0), Gate("B", 0.15),
                         Node("D")], edge, sense)

    # S 0 .. 0.34, A 0.34 .. 0.47, m 0.47 .. 0.77, B 0.77 .. 0.90, D 0.90 .. 1.27
    # A piece   0 .. 0.47 + 0.23 = 0.70, 0.60 high         0.70 x 0.60 = 0.4200
    # B piece   0.47 .. 1.27, 0.15 high, past A's piece    0.57 x 0.15 = 0.0855
    # D zone    1.12 +- 0.15 = 0.97 .. 1.27, above B       0.30 x 0.15 = 0.0450
    # total                                                              0.5505
    activ = cell.region("Activ")
    assert activ.count() == 1
    assert activ.area() == 550500
    if sense > 0:
        expected = region((0, 0, 0.70, 0.60), (0.47, 0, 1.27, 0.15), (0.97, 0, 1.27, 0.30))
    else:
        expected = region((0, 2.70, 0.70, 3.30), (0.47, 3.15, 1.27, 3.30), (0.97, 3.00, 1.27, 3.30))
    assert same(activ, expected)

    # end caps 0.18 past both Activ edges
    if sense > 0:
        assert boxes(cell, "GatPoly") == [(0.34, -0.18, 0.47, 0.78), (0.77, -0.18, 0.9, 0.33)]
    else:
        assert boxes(cell, "GatPoly") == [(0.34, 2.52, 0.47, 3.48), (0.77, 2.97, 0.9, 3.48)]

    # Cont at S 0.15 and D 1.12, 0.15 off the edge
    row = 0.15 if sense > 0 else 3.15
    assert boxes(cell, "Cont") == [(0.07, round(row - 0.08, 4), 0.23, round(row + 0.08, 4)),
                                   (1.04, round(row - 0.08, 4), 1.2, round(row + 0.08, 4))]
    assert strip.node("S").centres == pytest.approx([row], abs=1e-9)
    assert strip.node("D").centres == pytest.approx([row], abs=1e-9)


@pytest.mark.parametrize("edge, sense, activ, poly, zone, centre", [
    (0.48, +1, (0.48, 0.88), (0.30, 1.06), (0.48, 0.78), 0.63),
    (3.30, -1, (2.90, 3.30), (2.72, 3.48), (3.00, 3.30), 3.15),
], ids=["nmos-up", "pmos-down"])
def test_draw_orientation(edge, sense, activ, poly, zone, centre):
    strip, cell = drawn([Node("S"), Gate("A", 0.40), Node("D")], edge, sense)

    # gate 0.40 wide from the edge, end caps 0.18, zones 0.30 from the edge
    assert strip.span(0, 0.40) == activ
    bbox = microns(cell.region("Activ").bbox())
    assert (bbox[1], bbox[3]) == activ
    assert [(box[1], box[3]) for box in boxes(cell, "GatPoly")] == [poly]
    assert (strip.nodes[0].centres, strip.nodes[1].centres) == (pytest.approx([centre]), pytest.approx([centre]))
    assert strip.span(0, 0.30) == zone


@pytest.mark.parametrize("edge, sense, zone, centre", [
    (0.48, +1, (0.36, 0.66), 0.51),
    (3.30, -1, (3.12, 3.42), 3.27),
], ids=["nmos", "pmos"])
def test_draw_outward_zone(edge, sense, zone, centre):
    strip, cell = drawn([Node("S", shift=-0.12), Gate("A", 0.40), Node("D", shift=-0.12)], edge, sense)

    # zones 0.12 past the edge towards the rail, 0.14 from the gate
    assert strip.lengths() == [0.37, 0.37]
    zones = [box for box in boxes(cell, "Activ") if (box[1], box[3]) == zone]
    assert zones == [(0.0, zone[0], 0.30, zone[1]), (0.57, zone[0], 0.87, zone[1])]
    assert strip.nodes[0].centres == pytest.approx([centre], abs=1e-9)


# Gap beside B (right) or A (left) for an NMOS strip placed at x:
#   right  S 0.37, D 0.14 + 0.16 + 0.11 + extra, zone x + 0.57 .. x + 0.87, B piece from x + 0.68 + extra
#   left   A piece to x + 0.47 + 0.23 = x + 0.70, zone from x + 0.47 + 0.11 + before + 0.08 - 0.15
# so the gap is extra - 0.19 or before - 0.19, and 0.395 gives 0.205, 0.40 gives 0.21.
# The origin is swept because the helper's float comparison turns on the placement.

ORIGINS = [round(0.005 * step, 3) for step in range(40)]


def notch(side, length, x):
    """The strip, its cell, the zone box and the gap box of one notch case."""
    if side == "right":
        items = [Node("S"), Gate("A", 0.15), Node("D", extra=length), Gate("B", 0.60), Node("T")]
        zone_left, zone_right = x + 0.57, x + 0.87
        gap = (x + 0.87, 0.15, x + 0.68 + length, 0.30)
    else:
        items = [Node("S"), Gate("A", 0.60), Node("D", before=length), Gate("B", 0.15), Node("T")]
        zone_left, zone_right = x + 0.51 + length, x + 0.81 + length
        gap = (x + 0.70, 0.15, x + 0.51 + length, 0.30)
    strip, cell = drawn(items, x=x)
    zone = [box for box in boxes(cell, "Activ")
            if box[3] == 0.30 and strip.node("D").left <= box[0] and box[2] <= strip.node("D").right]
    assert len(zone) == 1
    return cell, zone[0], (round(zone_left, 4), 0.0, round(zone_right, 4), 0.30), gap


@pytest.mark.parametrize("side", ["right", "left"])
def test_notch_closed_under_limit(side):
    for x in ORIGINS:
        cell, zone, open_zone, gap = notch(side, 0.395, x)

        # zone stretched over the 0.205 gap to the wider gate's piece
        if side == "right":
            assert zone == (open_zone[0], 0.0, round(gap[2], 4), 0.30), x
        else:
            assert zone == (round(gap[0], 4), 0.0, open_zone[2], 0.30), x
        area = region(gap).area()
        assert (cell.region("Activ") & region(gap)).area() == area, x


@pytest.mark.parametrize("side", ["right", "left"])
def test_notch_left_at_limit(side):
    for x in ORIGINS:
        cell, zone, open_zone, gap = notch(side, 0.40, x)
        assert zone == open_zone, x
        assert (cell.region("Activ") & region(gap)).is_empty(), x


# ------------------------------------------------------------------
# Guards added after the first review of the helpers
# ------------------------------------------------------------------

def test_zone_off_every_gate_rejected():
    # a 0.30 zone shifted 0.20 beside a 0.15 gate starts 0.05 above its Activ
    cell = Cell("guard", 4)
    strip = Strip("guard strip", [Node("S", shift=0.20), Gate("A", 0.15), Node("D")], 0.0, +1)
    strip.place(0.5)
    with pytest.raises(ValueError, match="guard strip: contacts of node S"):
        strip.draw(cell)


def test_zone_touching_gate_accepted():
    # shifted 0.15, the zone's lower edge meets the gate's Activ
    cell = Cell("guard", 4)
    strip = Strip("guard strip", [Node("S", shift=0.15), Gate("A", 0.15), Node("D")], 0.0, +1)
    strip.place(0.5)
    strip.draw(cell)
    assert cell.region("Activ").count() == 1


def test_draw_before_place_rejected():
    strip = Strip("guard strip", [Node("S"), Gate("A", 0.3), Node("D")], 0.0, +1)
    with pytest.raises(ValueError, match="guard strip: must be placed"):
        strip.draw(Cell("guard", 4))


def test_contact_column_needs_a_contact():
    with pytest.raises(ValueError, match="guard: a contact column"):
        contact_column(Cell("guard", 4), 1.0, 0.5, 0)


def test_place_together_names_strips():
    first = Strip("first", [Node("S"), Gate("A", 0.3), Node("D")], 0.0, +1)
    second = Strip("second", [Node("S"), Gate("A", 0.3), Node("M"), Gate("B", 0.3), Node("D")], 0.0, +1)
    with pytest.raises(ValueError, match="first, second"):
        place_together(0.5, first, second)


# ------------------------------------------------------------------
# Via1, Metal2 and the small helpers
# ------------------------------------------------------------------

def outlines(cell, layer):
    """Bounding boxes (dbu) of the merged shapes of a layer."""
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (polygon.bbox() for polygon in cell.region(layer).each()))


def test_via1_cut_and_landing():
    cell = Cell("nclp_probe_1", 4)
    via1(cell, 0.96, 1.0, (0.28, 0.34))
    assert outlines(cell, "Via1") == [(865, 905, 1055, 1095)]
    assert outlines(cell, "Metal1") == [(820, 830, 1100, 1170)]


def test_via1_landing_lifted_off_the_cut():
    cell = Cell("nclp_probe_1", 4)
    via1(cell, 0.96, 1.0, (0.21, 0.43), lift=0.10)
    assert outlines(cell, "Via1") == [(865, 905, 1055, 1095)]
    assert outlines(cell, "Metal1") == [(855, 885, 1065, 1315)]


def test_metal2_path_runs_past_each_end_cut():
    # 0.095 um of half cut and 0.05 um of V1.c1 past each end of every run,
    # so the vertical run also reaches 0.145 um below the corner
    cell = Cell("nclp_probe_1", 4)
    metal2_path(cell, [(0.48, 1.0), (1.44, 1.0), (1.44, 2.0)])
    assert outlines(cell, "Metal2") == [(335, 855, 1585, 2145)]
    assert cell.region("Metal2").area() == 1250 * 200 + 200 * 1290 - 200 * 200


@pytest.mark.parametrize("points", [[(0.48, 1.0), (0.96, 1.48)], [(0.96, 1.48), (0.48, 1.0)]])
def test_metal2_path_refuses_a_diagonal(points):
    with pytest.raises(ValueError, match="nclp_probe_1: Metal2 step .* is not Manhattan"):
        metal2_path(Cell("nclp_probe_1", 4), points)


def test_line_centre_on_the_grid():
    assert line_centre((1.62, 1.83)) == 1.725
    assert line_centre((0.94, 1.10)) == 1.02


@pytest.mark.parametrize("width, count", [(0.635, 1), (0.64, 2), (0.15, 1), (1.12, 2)])
def test_contacts_change_at_two_contact_width(width, count):
    assert contacts_for(width) == count
