#!/usr/bin/env python3
# ------------------------------------------------------------------
# compare.py    Two Liberty files of the leaves, table by table
# ------------------------------------------------------------------
#
# usage: compare.py OLD.lib NEW.lib [--reference CORNER [--jobs N] [--report FILE]]
#
# Prints, for each cell, the largest relative change of its delay, slew and
# energy tables and of its pin capacitances, and the number of delay entries
# that moved by more than 1% or 0.5 ps. With --reference, every delay entry
# that moved so is simulated again with a 5 ps largest step and four times the
# pilot's settling time, with the side inputs' moves in the same transient,
# and each cell's line says how many are nearer each file; --report lists
# every such entry.

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from tokring import characterise, files, function, liberty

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
            moved[cell] = moved.get(cell, 0) + int(beyond(before, after).sum())
            entries[cell] = entries.get(cell, 0) + before.size
    return largest, moved, entries


def beyond(before, after):
    """True where a delay moved by more than MOVED_PCT per cent or MOVED_PS picoseconds."""
    return (np.abs(after - before) / np.abs(before) * 100 > MOVED_PCT) | (np.abs(after - before) * 1e3 > MOVED_PS)


def moved_entries(old, new):
    """[(key, row, column, old delay, new delay)] of every delay entry that moved beyond the limits."""
    found = []
    for key in sorted(old):
        if key[1] != "delay":
            continue
        if key not in new:
            raise CompareError(f"table {'/'.join(key)} is in one file only")
        before, after = np.array(old[key].values, float), np.array(new[key].values, float)
        if before.shape != after.shape:
            raise CompareError(f"table {'/'.join(key)} has other indices")
        for row, column in zip(*np.nonzero(beyond(before, after))):
            found.append((key, int(row), int(column), float(before[row, column]), float(after[row, column])))
    return found


def nearer(value, before, after):
    """'new' or 'old', whichever file the reference value is nearer to, or 'neither' midway."""
    if abs(value - after) < abs(value - before):
        return "new"
    if abs(value - before) < abs(value - after):
        return "old"
    return "neither"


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


def reference_points(cell, corner_name, entries, char="build/char"):
    """[Point] of each entry, in the side state that the characteriser chose (build/char/CELL/CORNER.json)."""
    found = Path(char) / cell.name / f"{corner_name}.json"
    try:
        written = json.loads(found.read_text())
    except (OSError, ValueError):
        raise CompareError(f"{found}: missing or unreadable") from None
    points = []
    for key, row, column, _, _ in entries:
        _, _, output, related, edge = key
        arc = next((arc for arc in cell.arcs() if arc.output == output and arc.input == related and arc.output_edge == edge), None)
        side = next((entry.get("side_state") for entry in written.get("arcs", []) if arc is not None
                     and entry.get("input") == arc.input and entry.get("input_edge") == arc.input_edge
                     and entry.get("output") == arc.output), None)
        if arc is None or not isinstance(side, dict):
            raise CompareError(f"{found}: no side state of {cell.name} {related} to {output} {edge}")
        points.append(characterise.Point(arc, tuple(side.items()), characterise.SLEWS_NS[row], characterise.LOADS_PF[column]))
    return points


def references(cell_name, corner_name, entries, jobs=1, limits="signoff/nclp.limits.toml", out="build/compare"):
    """Delay of each entry with a 5 ps largest step and four times the pilot's settling time.

    Each transient holds the side inputs' moves before the edge, where the characteriser starts the edge
    from the end of a walk run once, so the reference checks that restart as well. One ngspice session
    for each level that the outputs start from.
    """
    cell = function.cell(cell_name)
    corner = next((corner for corner in characterise.read_corners(limits) if corner.name == corner_name), None)
    if corner is None:
        raise CompareError(f"{limits}: no corner {corner_name}")
    points = reference_points(cell, corner_name, entries)
    groups = characterise.by_start(cell, points)
    work = [characterise.Job(cell, corner, Path(f"build/extracted/{cell_name}.spice"), Path(out) / corner_name / f"{cell_name}_{at}",
                             group, "reference", lambda point: 4 * characterise.pilot_settle_ns(point.load_pf))
            for at, group in enumerate(groups.values())]
    steps = characterise.MAX_STEP_NS, characterise.MOST_STEPS
    characterise.MAX_STEP_NS, characterise.MOST_STEPS = 0.005, 400000
    try:
        done = characterise.pool(work, jobs)
    finally:
        characterise.MAX_STEP_NS, characterise.MOST_STEPS = steps
    delays = {}
    for job, (results, _) in zip(work, done):
        for point, result in zip(job.points, results):
            delays[id(point)] = result["delay_ns"]
    return [delays[id(point)] for point in points]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare two Liberty files of the leaves table by table")
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--reference", metavar="CORNER", help="simulate every delay entry that moved beyond the limits again")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once for --reference")
    parser.add_argument("--report", help="file that lists every entry simulated again")
    args = parser.parse_args(argv)
    try:
        old, new = liberty.read(args.old), liberty.read(args.new)
        before, after = tables(old), tables(new)
        largest, moved, entries = changes(before, after)
        pins = capacitance_changes(capacitances(old), capacitances(new))
        shifted = moved_entries(before, after)
    except (liberty.LibertyError, CompareError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(f"# Generated by benches/characterisation/compare.py: {args.old} against {args.new}")
    report = [f"# Generated by benches/characterisation/compare.py: {args.old} against {args.new}, "
              f"references at {args.reference}",
              "# cell output related edge row column old_ns new_ns reference_ns nearer"]
    for cell in sorted(old.cells):
        words = [f"{kind} {largest[cell, kind][0]:.2%} at {'/'.join(largest[cell, kind][1][2:])}"
                 f"[{largest[cell, kind][2]},{largest[cell, kind][3]}] {largest[cell, kind][4]:.5g} -> {largest[cell, kind][5]:.5g}"
                 for kind in KINDS]
        words.append(f"capacitance {pins[cell][0]:.2%} at {pins[cell][1][1]} {pins[cell][1][2]}")
        words.append(f"{moved[cell]} of {entries[cell]} delays moved by more than {MOVED_PCT:g}% or {MOVED_PS:g} ps")
        print(f"{cell}: " + "; ".join(words))
        mine = [entry for entry in shifted if entry[0][0] == cell]
        if not args.reference or not mine:
            continue
        try:
            values = references(cell, args.reference, mine, args.jobs)
        except (CompareError, characterise.CharacterisationError) as error:
            print(f"compare: {error}", file=sys.stderr)
            return 1
        sides = [nearer(value, before, after) for value, (_, _, _, before, after) in zip(values, mine)]
        spread = max(abs(value / after - 1) for value, (_, _, _, _, after) in zip(values, mine))
        print(f"{cell}: {len(mine)} moved delays simulated again: {sides.count('new')} nearer the new, "
              f"{sides.count('old')} nearer the old, {sides.count('neither')} midway; the reference is within "
              f"{spread:.2%} of the new")
        report += [f"{cell} {key[2]} {key[3]} {key[4]} {row} {column} {before:.6g} {after:.6g} {value:.6g} {side}"
                   for (key, row, column, before, after), value, side in zip(mine, values, sides)]
    if args.report:
        files.replace(args.report, "\n".join(report) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
