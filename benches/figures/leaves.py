# ------------------------------------------------------------------
# leaves.py    Datasheet figures of the leaves beside kit gates
# ------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from tokring import liberty
from tokring.function import Expression

ROOT     = Path(__file__).resolve().parents[2]
CORNERS  = ("typ_1p20V_25C", "slow_1p08V_125C")
SLEW_NS  = 0.0186
LOAD_PF  = 0.010
KIT_LIB  = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

# C-element Y = A&B | Y&(A|B), as X = (A1&A2)|B1 of sg13g2_a21o_1 with
# A1 = Y, A2 = A|B from sg13g2_or2_1 and B1 = A&B from sg13g2_and2_1.
KIT_GATES = ("sg13g2_and2_1", "sg13g2_or2_1", "sg13g2_a21o_1")

# Last input A, the other input already in place: (gate, from, to, side state, edge) for each stage
KIT_PATHS = {
    "fall": [("sg13g2_or2_1", "A", "X", {"B": 0}, "fall"),
             ("sg13g2_a21o_1", "A2", "X", {"A1": 1, "B1": 0}, "fall")],
    "rise": [("sg13g2_and2_1", "A", "X", {"B": 1}, "rise"),
             ("sg13g2_a21o_1", "B1", "X", {"A1": 0, "A2": 1}, "rise")],
}
KIT_LOADS = {"sg13g2_or2_1": ("sg13g2_a21o_1", "A2"), "sg13g2_and2_1": ("sg13g2_a21o_1", "B1")}
FEEDBACK  = ("sg13g2_a21o_1", "A1")

# nclp_th12_1 has the function of sg13g2_and2_1, whose inputs each move X with the other high
KIT_AND = "sg13g2_and2_1"


class FigureError(Exception):
    pass


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

def interpolate(table, slew, load, where):
    """Bilinear value of a 2-D table inside its index range."""
    slews, loads = table.index_1, table.index_2
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise FigureError(f"{where}: slew {slew:g} ns, load {load:g} pF lies outside the table")

    def bracket(index, value):
        for at in range(len(index) - 1):
            if index[at] <= value <= index[at + 1]:
                return at, (value - index[at]) / (index[at + 1] - index[at])
        raise FigureError(f"{where}: the table's index does not rise")

    row, down = bracket(slews, slew)
    column, across = bracket(loads, load)
    values = table.values
    upper = values[row][column] + across * (values[row][column + 1] - values[row][column])
    lower = values[row + 1][column] + across * (values[row + 1][column + 1] - values[row + 1][column])
    return upper + down * (lower - upper)


# ------------------------------------------------------------------
# nclp_th22_1 from the project's Liberty
# ------------------------------------------------------------------

def leaf_figures(path, cell_name, slew=SLEW_NS, load=LOAD_PF):
    library = liberty.read(path)
    if cell_name not in library.cells:
        raise FigureError(f"{path}: no cell {cell_name}")
    cell = library.cells[cell_name]
    vdd = float(library.attributes["nom_voltage"])
    inputs = [name for name, pin in cell.pins.items() if pin.direction == "input"]
    where = f"{path}: {cell_name}"
    found = {"vdd": vdd, "area": cell.area}
    for edge, phase in (("fall", "data"), ("rise", "spacer")):
        delays = {pin: interpolate(cell.timing("Y", pin, edge), slew, load, where) for pin in inputs}
        last = max(delays, key=delays.get)
        found[f"{phase}_ns"] = delays[last]
        found[f"{phase}_input"] = last
        found[f"{phase}_slew_ns"] = interpolate(cell.transition("Y", last, edge), slew, load, where)
    last = found["data_input"]
    internal = sum(interpolate(cell.power("Y", last, edge), slew, load, where) for edge in ("fall", "rise"))
    found["internal_pj"] = internal
    found["cycle_pj"] = internal + load * vdd ** 2
    found["capacitance_pf"] = {pin: cell.pins[pin].capacitance for pin in inputs}
    found["leakage_pw"] = cell.cell_leakage_power
    found["leakage_range_pw"] = (min(value for _, value in cell.leakage), max(value for _, value in cell.leakage))
    return found


# ------------------------------------------------------------------
# C-element of kit gates from the kit's Liberty
# ------------------------------------------------------------------

def kit_cells(path):
    text = Path(path).read_text()
    top = liberty.Parser(text, str(path)).library()
    return top, {group.names[0]: group for group in top.children("cell")}


def kit_table(path, top, cells, gate, pin, related, side, kind):
    """The table of the timing group whose condition the side state meets, else the one with none."""
    reader = liberty.Reader(str(path))
    templates = {group.names[0]: group for group in top.groups if group.kind.endswith("_template")}
    output = next((group for group in cells[gate].children("pin") if group.names == [pin]), None)
    if output is None:
        raise FigureError(f"{path}: {gate} has no pin {pin}")
    plain, met = None, None
    for timing in output.children("timing"):
        if timing.attributes.get("related_pin") != related:
            continue
        when = timing.attributes.get("when")
        if when is None:
            plain = timing
        elif Expression(when.replace("*", "&").replace("+", "|")).value(side):
            met = timing
    chosen = met or plain
    tables = [group for group in (chosen.groups if chosen else []) if group.kind == kind]
    if not tables:
        raise FigureError(f"{path}: {gate} has no {kind} from {related} to {pin}")
    return reader.table(tables[0], templates)


def pin_capacitance(cells, path, gate, pin):
    group = next((group for group in cells[gate].children("pin") if group.names == [pin]), None)
    if group is None or "capacitance" not in group.attributes:
        raise FigureError(f"{path}: {gate} pin {pin} has no capacitance")
    return float(group.attributes["capacitance"])


def kit_celement(path, slew=SLEW_NS, load=LOAD_PF):
    """Area and delays of the C-element, stage by stage, each stage loaded by what it drives."""
    top, cells = kit_cells(path)
    missing = [gate for gate in KIT_GATES if gate not in cells]
    if missing:
        raise FigureError(f"{path}: no cell {missing[0]}")
    found = {"area": sum(float(cells[gate].attributes["area"]) for gate in KIT_GATES)}
    for edge, stages in KIT_PATHS.items():
        total, driving = 0.0, slew
        for gate, related, pin, side, stage_edge in stages:
            if gate in KIT_LOADS:
                stage_load = pin_capacitance(cells, path, *KIT_LOADS[gate])
            else:
                stage_load = load + pin_capacitance(cells, path, *FEEDBACK)
            where = f"{path}: {gate} {related} to {pin}"
            delay = kit_table(path, top, cells, gate, pin, related, side, f"cell_{stage_edge}")
            transition = kit_table(path, top, cells, gate, pin, related, side, f"{stage_edge}_transition")
            total += interpolate(delay, driving, stage_load, where)
            driving = interpolate(transition, driving, stage_load, where)
        found[f"{edge}_ns"] = total
        found[f"{edge}_slew_ns"] = driving
    return found


def kit_and(path, slew=SLEW_NS, load=LOAD_PF):
    """Area, input capacitance and the slower input's delays of the kit's AND2."""
    top, cells = kit_cells(path)
    if KIT_AND not in cells:
        raise FigureError(f"{path}: no cell {KIT_AND}")
    found = {"area": float(cells[KIT_AND].attributes["area"]),
             "capacitance_pf": {pin: pin_capacitance(cells, path, KIT_AND, pin) for pin in ("A", "B")}}
    for edge in ("fall", "rise"):
        delays = {}
        for pin, other in (("A", "B"), ("B", "A")):
            where = f"{path}: {KIT_AND} {pin} to X"
            delays[pin] = interpolate(kit_table(path, top, cells, KIT_AND, "X", pin, {other: 1}, f"cell_{edge}"),
                                      slew, load, where)
        last = max(delays, key=delays.get)
        found[f"{edge}_ns"], found[f"{edge}_input"] = delays[last], last
    return found


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def cell_lines(name, leaf):
    lines = [f"{name:<14}data_delay_ps     {leaf['data_ns'] * 1000:8.1f}   last input {leaf['data_input']}",
             f"{name:<14}spacer_delay_ps   {leaf['spacer_ns'] * 1000:8.1f}   last input {leaf['spacer_input']}",
             f"{name:<14}data_slew_ps      {leaf['data_slew_ns'] * 1000:8.1f}",
             f"{name:<14}spacer_slew_ps    {leaf['spacer_slew_ns'] * 1000:8.1f}"]
    lines += [f"{name:<14}capacitance_{pin}_fF  {value * 1000:8.3f}" for pin, value in leaf["capacitance_pf"].items()]
    lines += [f"{name:<14}internal_fJ       {leaf['internal_pj'] * 1000:8.2f}   one DATA and one spacer edge",
              f"{name:<14}cycle_fJ          {leaf['cycle_pj'] * 1000:8.2f}   with the load's C*VDD^2",
              f"{name:<14}leakage_pW        {leaf['leakage_pw']:8.1f}   states {leaf['leakage_range_pw'][0]:.1f} to {leaf['leakage_range_pw'][1]:.1f}",
              f"{name:<14}area_um2          {leaf['area']:8.3f}"]
    return lines

def report(libraries, kits):
    lines = ["# Generated by benches/figures/leaves.py; do not edit",
             f"# Leaves from lib/, kit gates from the kit's Liberty, at input slew {SLEW_NS * 1000:g} ps and load {LOAD_PF * 1000:g} fF",
             "# Values between grid points are interpolated linearly in slew and load", ""]
    for corner in CORNERS:
        names = sorted(liberty.read(libraries[corner]).cells)
        if "nclp_th12_1" not in names or "nclp_th22_1" not in names:
            raise FigureError(f"{libraries[corner]}: the kit comparisons need nclp_th12_1 and nclp_th22_1")
        lines.append(f"[{corner}]")
        for name in names:
            lines += cell_lines(name, leaf_figures(libraries[corner], name))
        kit, gate = kit_celement(kits[corner]), kit_and(kits[corner])
        lines += [f"kit_celement  data_delay_ps     {kit['fall_ns'] * 1000:8.1f}   estimate, or2_1 then a21o_1 A2",
                  f"kit_celement  spacer_delay_ps   {kit['rise_ns'] * 1000:8.1f}   estimate, and2_1 then a21o_1 B1",
                  f"kit_celement  area_um2          {kit['area']:8.3f}   and2_1 + or2_1 + a21o_1",
                  f"{KIT_AND} data_delay_ps     {gate['fall_ns'] * 1000:8.1f}   last input {gate['fall_input']}",
                  f"{KIT_AND} spacer_delay_ps   {gate['rise_ns'] * 1000:8.1f}   last input {gate['rise_input']}"]
        lines += [f"{KIT_AND} capacitance_{pin}_fF  {value * 1000:8.3f}" for pin, value in gate["capacitance_pf"].items()]
        lines += [f"{KIT_AND} area_um2          {gate['area']:8.3f}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet figures of the leaves beside kit gates")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    kit = Path(os.environ["PDK_ROOT"])
    libraries = {corner: ROOT / "lib" / f"tokring_nclp_{corner}.lib" for corner in CORNERS}
    kits = {corner: kit / KIT_LIB.format(corner=corner) for corner in CORNERS}
    try:
        text = report(libraries, kits)
    except (FigureError, liberty.LibertyError) as error:
        print(f"leaves: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
