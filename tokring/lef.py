# ------------------------------------------------------------------
# lef.py    LEF abstract of a leaf cell from its GDS
# ------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass, field
from decimal import Decimal

import klayout.db as db

from tokring import files
from tokring.layout import (GRID, LAYERS, METAL2_SPACE, METAL2_WIDTH, RAIL_WIDTH, ROW_HEIGHT,
                            SITE_WIDTH, VIA1, VIA1_END)


# ------------------------------------------------------------------
# Layers and template
# ------------------------------------------------------------------

SITE_NAME = "CoreSite"

# Metal1 and Metal2 enclosures of Via1, in both orientations (the platform's
# Via1_XX to Via1_YY). A Metal2 enclosure keeps METAL2_SPACE from the cell's own Metal2.
LANDINGS = ((0.29, 0.21), (0.21, 0.29))
PADS     = ((VIA1 + 2 * VIA1_END, METAL2_WIDTH), (METAL2_WIDTH, VIA1 + 2 * VIA1_END))

DIRECTIONS = {
    "A":    "INPUT",
    "B":    "INPUT",
    "C":    "INPUT",
    "D":    "INPUT",
    "DT":   "INPUT",
    "DF":   "INPUT",
    "KI":   "INPUT",
    "RST":  "INPUT",
    "INIT": "INPUT",
    "Y":    "OUTPUT",
    "QT":   "OUTPUT",
    "QF":   "OUTPUT",
    "VDD":  "INOUT",
    "VSS":  "INOUT",
}

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}

# conductors of the antenna walk, each pair joined where they overlap
LINKS = (
    ("Metal1", "Cont"),
    ("Cont", "GatPoly"),
    ("Cont", "Diffusion"),
    ("Metal1", "Via1"),
    ("Via1", "Metal2"),
)

GDS_HEADER = b"\x00\x06\x00\x02"


class LefError(Exception):
    """A leaf that cannot be abstracted, with the reason."""


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    metal: db.Region
    gate_area: int = 0
    diff_area: int = 0
    access: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    dbu: float
    width: int
    height: int
    pins: list
    obstructions: dict


# ------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------

def rectangles(region):
    """Split a Manhattan region into boxes whose union is the region."""
    boxes = []
    for polygon in region.merged().each():
        if not polygon.is_rectilinear():
            raise ValueError(f"polygon {polygon} is not Manhattan")
        # horizontal slabs, stacked where both sides run on
        boxes.extend(piece.bbox() for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple))

    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def fitting_rows(metal, left, right, bottom, top):
    """Closed y intervals over which metal covers the full span left..right."""
    strip = db.Region(db.Box(left, bottom, right, top))
    gaps = sorted((gap.bbox().bottom, gap.bbox().top) for gap in (strip - metal).each())

    rows = []
    start = bottom
    for gap_bottom, gap_top in gaps:
        if gap_bottom > start:
            rows.append((start, gap_bottom))
        start = max(start, gap_top)
    if start < top:
        rows.append((start, top))
    return rows


def access_points(metal, sites, site, grid, landings, blocking=None, pads=(), space=0):
    """Track positions (dbu) where a Via1 fits: its Metal1 landing inside metal and,
    where the cell has Metal2 of its own, one of its Metal2 pads at least space from it."""
    if metal.is_empty():
        return []
    frame = metal.bbox()
    blockers = rectangles(blocking) if blocking is not None and not blocking.is_empty() else []
    points = []
    for track in range(1, sites):
        x = track * site
        for width, height in landings:
            rows = fitting_rows(metal, x - width // 2, x + width // 2,
                                frame.bottom - height, frame.top + height)
            half = height // 2
            centres = [(low + half, high - half) for low, high in rows]
            if blockers:
                centres = [part for pad in pads for span in centres
                           for part in clear_spans(span, x, pad, blockers, space)]
            if any(holds_grid_point(low, high, grid) for low, high in centres):
                points.append(x)
                break
    return points


def clear_spans(span, x, pad, blockers, space):
    """Parts of a span of pad centres at x whose pad keeps space from every blocker."""
    width, height = pad
    spans = [span]
    for box in blockers:
        # a pad that only meets a blocker at the spacing is legal
        if x + width // 2 <= box.left - space or x - width // 2 >= box.right + space:
            continue
        below, above = box.bottom - space - height // 2, box.top + space + height // 2
        spans = [part for low, high in spans
                 for part in ((low, min(high, below)), (max(low, above), high)) if part[0] <= part[1]]
    return spans


def holds_grid_point(low, high, grid):
    """Whether a multiple of grid lies in low..high."""
    return low <= high and -(-low // grid) * grid <= high


# ------------------------------------------------------------------
# Antenna walk
# ------------------------------------------------------------------

def flat_region(cell, layer):
    """Own copy of the shapes on one layer."""
    # A Region made straight from a shape iterator reads the layout lazily
    # and turns empty once the layout is released, so the shapes are copied.
    region = db.Region()
    region.insert(cell.begin_shapes_rec(layer))
    return region


def conductors(cell, layer_index):
    """Regions of the conductors that the antenna walk follows."""
    region = {name: flat_region(cell, layer_index[name])
              for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
    region["Diffusion"] = region["Activ"] - region["GatPoly"]
    return region


def connected(seed, layers, links=LINKS):
    """Pieces of every conductor joined to seed, a region on Metal1."""
    net = {name: db.Region() for name in layers}
    net["Metal1"] = (layers["Metal1"].overlapping(seed) + seed).merged()

    grown = True
    while grown:
        grown = False
        for first, second in links:
            for source, target in ((first, second), (second, first)):
                reached = layers[target].overlapping(net[source])
                if not (reached - net[target]).is_empty():
                    net[target] = (net[target] + reached).merged()
                    grown = True
    return net


def antenna_areas(seed, layers, links=LINKS):
    """Gate area and diffusion area (dbu squared) joined to seed."""
    net = connected(seed, layers, links)
    gate = net["GatPoly"] & layers["Activ"]
    return gate.area(), net["Diffusion"].area()


# ------------------------------------------------------------------
# Reading and checks
# ------------------------------------------------------------------

def read_cell(gds, name):
    """Layout and flat top cell of the GDS, or LefError."""
    where = f"{gds}: cell {name}"
    if not os.path.isfile(gds):
        raise LefError(f"{where}: no such file")
    try:
        with open(gds, "rb") as stream:
            magic = stream.read(4)
    except OSError as error:
        raise LefError(f"{where}: cannot read ({error.strerror})") from None
    if magic != GDS_HEADER:
        raise LefError(f"{where}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as error:
        reason = str(error).split(" in Layout.read")[0]
        raise LefError(f"{where}: unreadable GDS ({reason})") from None

    cell = layout.cell(name) if layout.has_cell(name) else None
    if cell is None:
        raise LefError(f"{where}: no cell of that name")
    if cell.child_cells() > 0:
        raise LefError(f"{where}: has {cell.child_cells()} subcells, the leaf must be flat")
    return layout, cell


def to_dbu(value, dbu, where, what):
    """A length in microns as a whole number of database units."""
    units = round(value / dbu)
    if abs(units * dbu - value) > dbu * 1e-6:
        raise LefError(f"{where}: database unit {dbu} does not divide {what} ({value} um)")
    return units


def outline(cell, layer_index, dbu, where):
    """Width and height (dbu) of the prBoundary box."""
    boundary = flat_region(cell, layer_index["prBoundary"]).merged()
    if boundary.is_empty():
        raise LefError(f"{where}: no prBoundary (189/4)")
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"{where}: prBoundary is not one rectangle")

    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{where}: prBoundary starts at {box.left * dbu:.3f} {box.bottom * dbu:.3f}, not at 0 0")

    site = to_dbu(SITE_WIDTH, dbu, where, "the site width")
    height = to_dbu(ROW_HEIGHT, dbu, where, "the row height")
    if box.width() % site != 0:
        raise LefError(f"{where}: width {box.width() * dbu:.4f} um is not a whole number "
                       f"of {SITE_WIDTH} um sites")
    if box.height() != height:
        raise LefError(f"{where}: height {box.height() * dbu:.4f} um is not {ROW_HEIGHT} um")
    return box.width(), box.height()


def labels(cell, layer_index):
    """Metal1 texts as (name, point), in drawing order."""
    found = []
    for shape in cell.shapes(layer_index["Metal1.text"]).each():
        if shape.is_text():
            found.append((shape.text_string, shape.text_pos))
    return found


def pin_metal(metal1, found, dbu, where):
    """Merged Metal1 of every label name, with the label checks."""
    polygons = list(metal1.merged().each())
    owner = {}
    metal = {}
    for name, point in found:
        touched = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
        if not touched:
            raise LefError(f"{where}: label {name} at {point.x * dbu:.3f}, {point.y * dbu:.3f} um "
                           "is on no Metal1 shape")
        for index in touched:
            other = owner.setdefault(index, name)
            if other != name:
                raise LefError(f"{where}: labels {other} and {name} sit on one Metal1 shape")
            metal.setdefault(name, db.Region()).insert(polygons[index])
    return {name: region.merged() for name, region in metal.items()}


def check_supply(name, metal, width, height, rail, where):
    """The rail of a supply pin spans the cell on its edge."""
    centre, level = (0, "0") if name == "VSS" else (height, f"{ROW_HEIGHT}")
    rail_box = db.Region(db.Box(0, centre - rail, width, centre + rail))
    if not (rail_box - metal).is_empty():
        raise LefError(f"{where}: pin {name} does not cover the {RAIL_WIDTH} um rail "
                       f"across the cell at y = {level} um")


# ------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------

def build_macro(gds, name, ports=None, directions=None):
    """Read and check a leaf and collect its abstract."""
    where = f"{gds}: cell {name}"
    table = dict(DIRECTIONS)
    table.update(directions or {})

    layout, cell = read_cell(gds, name)
    dbu = layout.dbu
    layer_index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}
    grid = to_dbu(GRID, dbu, where, "the manufacturing grid")
    site = to_dbu(SITE_WIDTH, dbu, where, "the site width")
    rail = to_dbu(RAIL_WIDTH / 2, dbu, where, "half the rail width")
    landings = [(to_dbu(w, dbu, where, "the Via1 landing"), to_dbu(h, dbu, where, "the Via1 landing"))
                for w, h in LANDINGS]
    pads = [(to_dbu(w, dbu, where, "the Via1 pad"), to_dbu(h, dbu, where, "the Via1 pad")) for w, h in PADS]
    space = to_dbu(METAL2_SPACE, dbu, where, "the Metal2 space")
    width, height = outline(cell, layer_index, dbu, where)

    # ports against labels
    found = labels(cell, layer_index)
    names = sorted({label for label, _ in found})
    from_labels = ports is None
    if from_labels:
        ports = names
    missing = [port for port in ports if port not in names]
    if missing:
        raise LefError(f"{where}: no Metal1 label for port {' '.join(missing)}")
    extra = [label for label in names if label not in ports]
    if extra:
        raise LefError(f"{where}: label {' '.join(extra)} is not a port of the cell")
    unknown = [port for port in ports if port not in table]
    if unknown:
        raise LefError(f"{where}: no direction known for port {' '.join(unknown)}")
    if from_labels:
        order = ("INPUT", "OUTPUT", "INOUT")
        ports = sorted(names, key=lambda port: (order.index(table[port]), port))

    layers = conductors(cell, layer_index)
    metal = pin_metal(layers["Metal1"], found, dbu, where)

    # pins
    pins = []
    for port in ports:
        pin = Pin(port, table[port], SUPPLIES.get(port, "SIGNAL"), metal[port])
        if port in SUPPLIES:
            check_supply(port, pin.metal, width, height, rail, where)
        else:
            pin.access = access_points(pin.metal, width // site, site, grid, landings,
                                       layers["Metal2"], pads, space)
            if len(pin.access) < 2:
                raise LefError(f"{where}: pin {port} has {len(pin.access)} access points "
                               f"on the {SITE_WIDTH} um track grid, at least 2 are needed")
        if pin.direction in ("INPUT", "OUTPUT"):
            pin.gate_area, pin.diff_area = antenna_areas(pin.metal, layers)
        pins.append(pin)

    # obstructions
    pinned = db.Region()
    for pin in pins:
        pinned += pin.metal
    obstructions = {"Metal1": layers["Metal1"].merged() - pinned}
    if not layers["Metal2"].is_empty():
        obstructions["Metal2"] = layers["Metal2"].merged()

    return Macro(name, dbu, width, height, pins, obstructions)


# ------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------

def microns(units, dbu, grid, where):
    """A coordinate on the grid in microns with three decimals."""
    if units % grid != 0:
        raise LefError(f"{where}: coordinate {units * dbu:.4f} um is off the {GRID} um grid")
    return str((Decimal(units) * Decimal(repr(dbu))).quantize(Decimal("0.001")))


def square_microns(area, dbu):
    """An area in square microns without trailing zeros."""
    value = Decimal(area) * Decimal(repr(dbu)) ** 2
    text = f"{value:.6f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def source_name(gds):
    """The GDS path relative to the working folder, else its file name."""
    relative = os.path.relpath(gds)
    return os.path.basename(gds) if relative.startswith("..") else relative


def format_lef(macro, gds):
    """LEF text of one macro."""
    where = f"{gds}: cell {macro.name}"
    dbu = macro.dbu
    grid = to_dbu(GRID, dbu, where, "the manufacturing grid")

    def rect_lines(region, indent):
        try:
            boxes = rectangles(region)
        except ValueError as error:
            raise LefError(f"{where}: {error}") from None
        return [f"{indent}RECT {microns(box.left, dbu, grid, where)} {microns(box.bottom, dbu, grid, where)} "
                f"{microns(box.right, dbu, grid, where)} {microns(box.top, dbu, grid, where)} ;"
                for box in boxes]

    lines = [
        f"# Generated by tokring.lef from {source_name(gds)}, do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {macro.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {macro.name} 0 0 ;",
        f"  SIZE {microns(macro.width, dbu, grid, where)} BY {microns(macro.height, dbu, grid, where)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]

    for pin in macro.pins:
        lines += [
            f"  PIN {pin.name}",
            f"    DIRECTION {pin.direction} ;",
            f"    USE {pin.use} ;",
        ]
        if pin.use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        if pin.direction == "INPUT":
            lines.append(f"    ANTENNAGATEAREA {square_microns(pin.gate_area, dbu)} ;")
        if pin.direction == "OUTPUT":
            lines.append(f"    ANTENNADIFFAREA {square_microns(pin.diff_area, dbu)} ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += rect_lines(pin.metal, "        ")
        lines += ["    END", f"  END {pin.name}"]

    blocked = {layer: region for layer, region in macro.obstructions.items() if not region.is_empty()}
    if blocked:
        lines.append("  OBS")
        for layer, region in blocked.items():
            lines.append(f"    LAYER {layer} ;")
            lines += rect_lines(region, "      ")
        lines.append("  END")

    lines += [f"END {macro.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds, name, out, ports=None, directions=None):
    """Check the leaf and write its LEF in one replace."""
    text = format_lef(build_macro(gds, name, ports, directions), gds)

    files.replace(out, text)
    return text


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def parse_direction(item):
    name, _, direction = item.partition("=")
    direction = direction.upper()
    if not name or direction not in ("INPUT", "OUTPUT", "INOUT"):
        raise argparse.ArgumentTypeError(f"expected NAME=INPUT|OUTPUT|INOUT, got {item}")
    return name, direction


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tokring.lef",
                                     description="Write the LEF abstract of a leaf cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("ports", nargs="?", help='expected ports, e.g. "A B Y VDD VSS"')
    parser.add_argument("--direction", action="append", type=parse_direction, default=[],
                        metavar="NAME=DIR", help="direction of a port outside the default table")
    args = parser.parse_args(argv)

    ports = args.ports.split() if args.ports else None
    try:
        write_lef(args.gds, args.cell, args.out, ports, dict(args.direction))
    except LefError as error:
        print(f"tokring.lef: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"tokring.lef: {args.gds}: cell {args.cell}: cannot write {args.out} ({error.strerror})",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
