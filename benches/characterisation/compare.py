#!/usr/bin/env python3
# ------------------------------------------------------------------
# compare.py    Two Liberty files of the leaves, table by table
# ------------------------------------------------------------------
#
# usage: compare.py OLD.lib NEW.lib [--reference CORNER]
#
# Prints, for each cell, the largest relative change of its delay, slew and
# energy tables and of its pin capacitances, and the number of delay entries
# that moved by more than 1% or 0.5 ps. With --reference, the delay entry
# that moved most in each cell is simulated again with a 5 ps largest step and
# four times the pilot's settling time, and the line says which file it is
# nearer to.

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from tokring import characterise, function, liberty

KINDS     = ("delay", "slew", "energy")
MOVED_PCT = 1.0
MOVED_PS  = 0.5


class CompareError(Exception):
    pass


def tables(library):
    """{(cell, kind, output, related, edge): (index_1, index_2, values)} of every timing and power table."""
    found = {}
    for name, cell in library.cells.items():
        for pin in cell.pins.values():
            for group in pin.timings:
                for key, table in group.tables.items():
                    if key.startswith("cell_"):
                        found[name, "delay", pin.name, group.related_pin, key[len("cell_"):]] = table
                    elif key.endswith("_transition"):
                        found[name, "slew", pin.name, group.related_pin, key[:-len("_transition")]] = table
            for group in pin.powers:
                for key, table in group.tables.items():
                    found[name, "energy", pin.name, group.related_pin, key.split("_")[0]] = table
    return found


def capacitances(library):
    return {(name, pin.name, key): getattr(pin, key) for name, cell in library.cells.items() for pin in cell.pins.values()
            if pin.direction == "input" for key in ("rise_capacitance", "fall_capacitance")}


def changes(old, new):
    """{(cell, kind): (largest relative change, key, row, column, old, new)}, {cell: delays moved}, {cell: delays}."""
    if set(old) != set(new):
        missing = sorted(set(old) ^ set(new))[0]
        raise CompareError(f"table {'/'.join(missing)} is in one file only")
    largest, moved, entries = {}, {}, {}
    for key in sorted(old):
        a, b = old[key], new[key]
        if a.index_1 != b.index_1 or a.index_2 != b.index_2:
            raise CompareError(f"table {'/'.join(key)} has other indices")
        before, after = np.array(a.values, float), np.array(b.values, float)
        relative = np.abs(after - before) / np.abs(before)
        row, column = np.unravel_index(int(np.argmax(relative)), relative.shape)
        entry = (float(relative[row, column]), key, int(row), int(column), float(before[row, column]), float(after[row, column]))
        cell, kind = key[0], key[1]
        if (cell, kind) not in largest or entry[0] > largest[cell, kind][0]:
            largest[cell, kind] = entry
        if kind == "delay":
            beyond = (relative * 100 > MOVED_PCT) | (np.abs(after - before) * 1e3 > MOVED_PS)
            moved[cell] = moved.get(cell, 0) + int(beyond.sum())
            entries[cell] = entries.get(cell, 0) + beyond.size
    return largest, moved, entries


def capacitance_changes(old, new):
    if set(old) != set(new):
        raise CompareError(f"pin {'/'.join(sorted(set(old) ^ set(new))[0])} is in one file only")
    largest = {}
    for key in sorted(old):
        if old[key] is None or new[key] is None:
            raise CompareError(f"pin {'/'.join(key)} has no value")
        entry = (abs(new[key] / old[key] - 1), key, old[key], new[key])
        if key[0] not in largest or entry[0] > largest[key[0]][0]:
            largest[key[0]] = entry
    return largest


def reference(cell_name, corner_name, key, row, column, limits="signoff/nclp.limits.toml", out="build/compare"):
    """Delay of one entry with a 5 ps largest step and four times the pilot's settling time.

    The side state is the one that the characteriser chose, from build/char/CELL/CORNER.json.
    """
    cell = function.cell(cell_name)
    corner = next(corner for corner in characterise.read_corners(limits) if corner.name == corner_name)
    _, _, output, related, edge = key
    arc = next(arc for arc in cell.arcs() if arc.output == output and arc.input == related and arc.output_edge == edge)
    found = Path(f"build/char/{cell_name}/{corner_name}.json")
    try:
        written = json.loads(found.read_text())
        side = next(entry["side_state"] for entry in written["arcs"]
                    if entry["input"] == arc.input and entry["input_edge"] == arc.input_edge and entry["output"] == arc.output)
    except (OSError, ValueError, KeyError, StopIteration):
        raise CompareError(f"{found}: no side state of {arc.name}") from None
    point = characterise.Point(arc, tuple(side.items()), characterise.SLEWS_NS[row], characterise.LOADS_PF[column])
    job = characterise.Job(cell, corner, Path(f"build/extracted/{cell_name}.spice"), Path(out) / cell_name, [point],
                           "reference", lambda point: 4 * characterise.pilot_settle_ns(point.load_pf))
    steps = characterise.MAX_STEP_NS, characterise.MOST_STEPS
    characterise.MAX_STEP_NS, characterise.MOST_STEPS = 0.005, 400000
    try:
        results, _ = job.run()
    finally:
        characterise.MAX_STEP_NS, characterise.MOST_STEPS = steps
    return results[0]["delay_ns"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare two Liberty files of the leaves table by table")
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--reference", metavar="CORNER", help="simulate the entry that moved most in each cell again")
    args = parser.parse_args(argv)
    try:
        old, new = liberty.read(args.old), liberty.read(args.new)
        largest, moved, entries = changes(tables(old), tables(new))
        pins = capacitance_changes(capacitances(old), capacitances(new))
    except (liberty.LibertyError, CompareError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(f"# Generated by benches/characterisation/compare.py: {args.old} against {args.new}")
    for cell in sorted(old.cells):
        words = [f"{kind} {largest[cell, kind][0]:.2%} at {'/'.join(largest[cell, kind][1][2:])}"
                 f"[{largest[cell, kind][2]},{largest[cell, kind][3]}] {largest[cell, kind][4]:.5g} -> {largest[cell, kind][5]:.5g}"
                 for kind in KINDS]
        words.append(f"capacitance {pins[cell][0]:.2%} at {pins[cell][1][1]} {pins[cell][1][2]}")
        words.append(f"{moved[cell]} of {entries[cell]} delays moved by more than {MOVED_PCT:g}% or {MOVED_PS:g} ps")
        print(f"{cell}: " + "; ".join(words))
        if args.reference:
            _, key, row, column, before, after = largest[cell, "delay"]
            try:
                value = reference(cell, args.reference, key, row, column)
            except (CompareError, characterise.CharacterisationError) as error:
                print(f"compare: {error}", file=sys.stderr)
                return 1
            nearer = "new" if abs(value - after) < abs(value - before) else "old"
            print(f"{cell}: reference {value:.5g} ns at {'/'.join(key[2:])}[{row},{column}], "
                  f"{(value / before - 1):+.2%} from old, {(value / after - 1):+.2%} from new, nearer the {nearer}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
