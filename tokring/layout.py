# ------------------------------------------------------------------
# layout.py    Drawing helpers for the row-cell template
# ------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


# ------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "prBoundary":  (189, 4),
}

GRID = 0.005

SITE_WIDTH  = 0.48
ROW_HEIGHT  = 3.78
RAIL_WIDTH  = 0.44
NWELL_LOW   = 1.75
NWELL_HIGH  = 4.17
NWELL_SIDE  = 0.24
TAP_HEIGHT  = 0.30
PSD_TAP_ENCLOSURE = 0.03

GATE_LENGTH     = 0.13
MIN_WIDTH       = 0.15
CONT            = 0.16
CONT_SPACE      = 0.18
CONT_ENCLOSURE  = 0.07      # Activ and GatPoly around Cont
CONT_GATE_SPACE = 0.11      # Cnt.f
JOG_GATE_SPACE  = 0.07      # Gat.d, a wider Activ piece beside a narrow gate
NARROW_CONT_SPACE = CONT_ENCLOSURE + JOG_GATE_SPACE   # Cont beside a gate narrower than its zone
SOURCE_REACH    = 0.23      # Act.c
ACTIV_SPACE     = 0.21      # Act.b
END_CAP         = 0.18      # Gat.c
POLY_SPACE      = 0.18      # Gat.b
METAL_END       = 0.05      # M1.c1
METAL_WIDTH     = 0.16


# Device rows of every leaf
NMOS_EDGE     = 0.48     # NMOS gates grow up from here, 0.30 um from the tap's pSD
PMOS_EDGE     = 3.30     # PMOS gates grow down from here, 0.30 um inside the implant
IMPLANT_LOW   = 1.80
IMPLANT_HIGH  = 3.60
SIDE_MARGIN   = 0.18
STRIP_SPACE   = 0.21
METAL_SPACE   = 0.18
PAD           = 0.30     # GatPoly contact pad
JUMPER_WIDTH  = 0.16
W_HOLD        = 0.15
W_INV_N       = 0.74     # output inverter, the drive of sg13g2_inv_1
W_INV_P       = 1.12
TWO_CONTACTS  = 0.64     # least device width that takes two contacts a node

# Via1 and Metal2, for nets that Metal1 alone can't carry
VIA1          = 0.19
VIA1_END      = 0.05     # V1.c1, Metal2 past the cut at a run's end
METAL2_WIDTH  = 0.20
METAL2_SPACE  = 0.21


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def line_centre(line):
    """Centre of a channel line given as (bottom, top)."""
    return snap((line[0] + line[1]) / 2)


def contacts_for(width):
    """Contacts of a node beside a device of this width."""
    return 1 if width < TWO_CONTACTS else 2


# ------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------

class Cell:
    """A flat cell on the CoreSite template, drawn in microns."""

    def __init__(self, name, sites):
        if sites < 1 or int(sites) != sites:
            raise ValueError(f"{name}: width must be a whole number of sites, got {sites}")
        self.name = name
        self.sites = int(sites)
        self.width = snap(self.sites * SITE_WIDTH)
        self.height = ROW_HEIGHT
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        """Draw a rectangle given by two corners in microns."""
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        if right - left <= 0 or top - bottom <= 0:
            raise ValueError(f"{self.name}: empty {layer} box {x1} {y1} {x2} {y2}")
        self.top.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))
        return (left, bottom, right, top)

    def region(self, layer):
        """Merged shapes of one layer, in database units."""
        return db.Region(self.top.begin_shapes_rec(self.layers[layer])).merged()

    def label(self, net, x, y):
        """Put a port's text on Metal1 at a point inside its pin shape."""
        text = db.DText(net, db.DTrans(db.DVector(snap(x), snap(y))))
        self.top.shapes(self.layers["Metal1.text"]).insert(text)

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(".partial" + path.suffix)
        self.layout.write(str(partial))
        partial.replace(path)


# ------------------------------------------------------------------
# Template
# ------------------------------------------------------------------

def template(cell):
    """Rails, taps, NWell and boundary of a row cell."""
    width, height = cell.width, cell.height
    half = RAIL_WIDTH / 2

    cell.box("prBoundary", 0, 0, width, height)
    cell.box("NWell", -NWELL_SIDE, NWELL_LOW, width + NWELL_SIDE, NWELL_HIGH)

    # rails and the taps under them
    for rail_y in (0.0, height):
        cell.box("Metal1", 0, rail_y - half, width, rail_y + half)
        cell.box("Activ", 0, rail_y - TAP_HEIGHT / 2, width, rail_y + TAP_HEIGHT / 2)
        for site in range(cell.sites):
            contact(cell, (site + 0.5) * SITE_WIDTH, rail_y)

    # substrate tap implant, past each side so that a lone cell keeps pSD.c1
    edge = PSD_TAP_ENCLOSURE
    cell.box("pSD", -edge, -TAP_HEIGHT / 2 - edge, width + edge, TAP_HEIGHT / 2 + edge)

    # rail pins
    for net, rail_y in (("VSS", 0.0), ("VDD", height)):
        cell.box("Metal1.pin", 0, rail_y - half, width, rail_y + half)
        cell.label(net, width / 2, rail_y)


def pmos_implant(cell, bottom, top):
    """pSD over the PMOS half of the cell, edge to edge."""
    cell.box("pSD", 0, bottom, cell.width, top)


# ------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------

def contact(cell, x, y):
    """One Cont centred on a point; returns its box."""
    half = CONT / 2
    return cell.box("Cont", x - half, y - half, x + half, y + half)


def contact_column(cell, x, y_low, count):
    """A column of Cont from y_low upward, with the Metal1 that covers it."""
    if count < 1:
        raise ValueError(f"{cell.name}: a contact column at {x} {y_low} needs a contact")
    centres = [y_low + CONT / 2 + index * (CONT + CONT_SPACE) for index in range(count)]
    for y in centres:
        contact(cell, x, y)
    top = centres[-1] + CONT / 2
    cell.box("Metal1", x - CONT / 2, y_low - METAL_END, x + CONT / 2, top + METAL_END)
    return centres


def poly_contact(cell, x, y, left=CONT_ENCLOSURE, right=CONT_ENCLOSURE,
                 below=CONT_ENCLOSURE, above=CONT_ENCLOSURE):
    """Cont on a GatPoly pad; enclosures may grow on any side."""
    for side in (left, right, below, above):
        if side < CONT_ENCLOSURE - 1e-9:
            raise ValueError(f"{cell.name}: GatPoly enclosure {side} under {CONT_ENCLOSURE} at {x} {y}")
    half = CONT / 2
    cell.box("GatPoly", x - half - left, y - half - below, x + half + right, y + half + above)
    return contact(cell, x, y)


# ------------------------------------------------------------------
# Via1 and Metal2
# ------------------------------------------------------------------

def via1(cell, x, y, landing, lift=0.0):
    """Via1 on a Metal1 landing (width, height), whose centre may be lifted off the cut."""
    width, height = landing
    middle = y + lift
    cell.box("Metal1", x - width / 2, middle - height / 2, x + width / 2, middle + height / 2)
    cell.box("Via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)


def metal2_path(cell, points):
    """Manhattan Metal2 through via centres, each end running past its cut."""
    half, reach = METAL2_WIDTH / 2, VIA1 / 2 + VIA1_END
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 == x2:
            low, high = sorted((y1, y2))
            cell.box("Metal2", x1 - half, low - reach, x1 + half, high + reach)
        elif y1 == y2:
            low, high = sorted((x1, x2))
            cell.box("Metal2", low - reach, y1 - half, high + reach, y1 + half)
        else:
            raise ValueError(f"{cell.name}: Metal2 step {x1} {y1} to {x2} {y2} is not Manhattan")


# ------------------------------------------------------------------
# Transistor strips
# ------------------------------------------------------------------

@dataclass
class Node:
    """A source or drain between gates of a strip."""
    net: str
    contacts: int = 1
    shift: float = 0.0       # contacts moved from the strip's edge towards the channel
    before: float = 0.0      # length added before the contacts
    extra: float = 0.0       # length added after the contacts
    x: float = 0.0
    left: float = 0.0
    right: float = 0.0
    centres: list = field(default_factory=list)


@dataclass
class Gate:
    """A transistor gate of a strip."""
    net: str
    width: float
    left: float = 0.0

    @property
    def right(self):
        return snap(self.left + GATE_LENGTH)

    @property
    def centre(self):
        return snap(self.left + GATE_LENGTH / 2)


class Strip:
    """A row of transistors sharing Activ, laid from left to right.

    The strip's edge is the Activ edge nearest the rail: the bottom of an
    NMOS strip (sense +1) or the top of a PMOS strip (sense -1). Each gate
    is drawn at its own width from that edge.
    """

    def __init__(self, name, items, edge, sense):
        if len(items) < 3 or len(items) % 2 == 0:
            raise ValueError(f"{name}: a strip alternates nodes and gates and ends on nodes")
        for index, item in enumerate(items):
            wanted = Node if index % 2 == 0 else Gate
            if not isinstance(item, wanted):
                raise ValueError(f"{name}: item {index} must be a {wanted.__name__}")
        for gate in items[1::2]:
            if gate.width < MIN_WIDTH - 1e-9:
                raise ValueError(f"{name}: gate {gate.net} width {gate.width} under {MIN_WIDTH}")
        if sense not in (1, -1):
            raise ValueError(f"{name}: sense must be +1 or -1")
        for end in (items[0], items[-1]):
            if not end.contacts:
                raise ValueError(f"{name}: end node {end.net} must be contacted")
        self.name = name
        self.items = items
        self.nodes = items[0::2]
        self.gates = items[1::2]
        self.edge = edge
        self.sense = sense
        self.placed = False

    # --------------------------------------------------------------
    # Geometry along y
    # --------------------------------------------------------------

    def span(self, near, far):
        """y range from a distance near to a distance far off the edge."""
        return tuple(sorted((snap(self.edge + self.sense * near), snap(self.edge + self.sense * far))))

    def zone_height(self, node):
        return 2 * CONT_ENCLOSURE + node.contacts * CONT + (node.contacts - 1) * CONT_SPACE

    def clearance(self, node, gate):
        """Cont to gate: Cnt.f, or more where the contact zone juts past the gate's width."""
        if gate is None:
            return CONT_ENCLOSURE
        if node.shift >= -1e-9 and node.shift + self.zone_height(node) <= gate.width + 1e-9:
            return CONT_GATE_SPACE
        return NARROW_CONT_SPACE

    # --------------------------------------------------------------
    # Placement along x
    # --------------------------------------------------------------

    def lengths(self):
        """Least length of each node along x."""
        result = []
        for index, node in enumerate(self.nodes):
            left_gate = self.gates[index - 1] if index > 0 else None
            right_gate = self.gates[index] if index < len(self.gates) else None
            if node.contacts:
                length = (self.clearance(node, left_gate) + node.before + CONT
                          + self.clearance(node, right_gate))
            else:
                unequal = abs(left_gate.width - right_gate.width) > 1e-9
                length = JOG_GATE_SPACE + SOURCE_REACH if unequal else POLY_SPACE
            result.append(snap(length + node.extra))
        return result

    def place(self, x, lengths=None):
        """Fix every x from the strip's left Activ edge."""
        lengths = lengths or self.lengths()
        cursor = x
        for index, node in enumerate(self.nodes):
            left_gate = self.gates[index - 1] if index > 0 else None
            right_gate = self.gates[index] if index < len(self.gates) else None
            node.left = snap(cursor)
            node.right = snap(cursor + lengths[index])
            if node.contacts:
                node.x = snap(cursor + self.clearance(node, left_gate) + node.before + CONT / 2)
            else:
                node.x = snap((node.left + node.right) / 2)
            cursor = node.right
            if right_gate is not None:
                right_gate.left = snap(cursor)
                cursor += GATE_LENGTH
        self.left = snap(x)
        self.right = snap(cursor)
        self.placed = True
        return self.right

    # --------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------

    def draw(self, cell):
        """Activ, gates and contacts; gates end in plain end caps."""
        if not self.placed:
            raise ValueError(f"{self.name}: must be placed before it is drawn")
        pieces = []
        for index, gate in enumerate(self.gates):
            before, after = self.nodes[index], self.nodes[index + 1]
            left = gate.left - self.reach(before, gate, index - 1)
            right = gate.right + self.reach(after, gate, index + 1)
            low, high = self.span(0, gate.width)
            pieces.append(cell.box("Activ", left, low, right, high))
            low, high = self.span(-END_CAP, gate.width + END_CAP)
            cell.box("GatPoly", gate.left, low, gate.right, high)

        for node in self.nodes:
            if not node.contacts:
                continue
            low, high = self.span(node.shift, node.shift + self.zone_height(node))
            left = node.x - CONT / 2 - CONT_ENCLOSURE
            right = node.x + CONT / 2 + CONT_ENCLOSURE

            # close a notch between the contact zone and a wider gate's Activ
            touching = [piece for piece in pieces if piece[1] <= high and piece[3] >= low]
            if not touching:
                raise ValueError(f"{self.name}: contacts of node {node.net} lie off every gate's Activ")
            for piece in touching:
                if 0 < snap(piece[0] - right) < ACTIV_SPACE - GRID / 2 and piece[0] <= node.right:
                    right = piece[0]
                if 0 < snap(left - piece[2]) < ACTIV_SPACE - GRID / 2 and piece[2] >= node.left:
                    left = piece[2]
            cell.box("Activ", left, low, right, high)
            node.centres = contact_column(cell, node.x, low + CONT_ENCLOSURE, node.contacts)

    def reach(self, node, gate, other_index):
        """How far a gate's Activ runs into a neighbouring node."""
        length = node.right - node.left
        if not 0 <= other_index < len(self.gates):
            return length
        if self.gates[other_index].width >= gate.width - 1e-9:
            return length
        return min(length - JOG_GATE_SPACE, SOURCE_REACH)

    def gate(self, net, occurrence=0):
        found = [gate for gate in self.gates if gate.net == net]
        return found[occurrence]

    def node(self, net, occurrence=0):
        found = [node for node in self.nodes if node.net == net]
        return found[occurrence]


def place_together(x, *strips):
    """Place strips that share gate columns, each node as long as the longest."""
    counts = {len(strip.nodes) for strip in strips}
    if len(counts) != 1:
        names = ", ".join(strip.name for strip in strips)
        raise ValueError(f"{names}: strips placed together must have as many nodes")
    lengths = [max(values) for values in zip(*(strip.lengths() for strip in strips))]
    for strip in strips:
        strip.place(x, lengths)
    return strips[0].right
