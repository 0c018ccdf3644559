# ------------------------------------------------------------------
# hold.py    Hold bench deck for the leaves with hysteresis
# ------------------------------------------------------------------

import argparse
import collections
import dataclasses
import sys

from tokring import files, function, spice

# ------------------------------------------------------------------
# Timing and run limits
# ------------------------------------------------------------------

HOLD_NS     = 20000.0     # each state, from the end of its last input ramp
RAMP_NS     = 0.05
EDGE_NS     = 2.0         # from one input edge to the next
SETTLE_NS   = 5.0         # after the last ramp, before the window opens
LEAD_NS     = 5.0
MAX_STEP_NS = 50.0        # sets the step count; a drift over 2 us still spans 40 steps
PRINT_NS    = 1.0


class HoldError(Exception):
    pass


@dataclasses.dataclass
class Edge:
    input:    str
    level:    int
    start_ns: float


@dataclasses.dataclass
class Hold:
    cell:      str
    output:    str
    vector:    tuple
    level:     int
    route:     list          # states after each move, from the state before
    edges:     list
    opens_ns:  float = 0.0
    closes_ns: float = 0.0

    @property
    def label(self):
        return "".join(f"{name.lower()}{level}" for name, level in self.vector) + f"_{self.output.lower()}{self.level}"

    @property
    def name(self):
        return f"{self.cell}_{self.label}"


@dataclasses.dataclass
class Plan:
    cell:  object
    start: tuple
    holds: list

    @property
    def end_ns(self):
        return self.holds[-1].closes_ns


# ------------------------------------------------------------------
# Hold states and the routes into them
# ------------------------------------------------------------------

def hold_states(cell):
    """[(output index, input vector, held level)] of every reachable state in which an output holds."""
    found = set()
    for vector, outputs in cell.states():
        levels = cell.levels(vector)
        for at, output in enumerate(cell.outputs):
            if output.holds and output.drive(levels) is None:
                found.add((at, vector, outputs[at]))
    return sorted(found, key=lambda state: (state[0], -state[2], [-level for level in state[1]]))


def route(cell, start, at, vector, level):
    """Shortest run of states from start into the hold state, whose last stretch leaves a vector that drives
    the output to level and then passes only vectors that hold it or drive it to level."""
    output = cell.outputs[at]

    def drive(state):
        return output.drive(cell.levels(state[0]))

    first = (start, drive(start) == level)
    routes = {first: []}
    queue = collections.deque([first])
    while queue:
        node = queue.popleft()
        state, entered = node
        if entered and state[0] == vector and state[1][at] == level:
            return routes[node]
        for _, after in cell.moves(state):
            driven = drive(after)
            following = (after, driven == level or (entered and driven is None))
            if following not in routes:
                routes[following] = routes[node] + [after]
                queue.append(following)
    return None


def spacer(cell):
    """The forced state with every input high, or else the first forced state."""
    forced = cell.forced()
    if not forced:
        raise HoldError(f"{cell.where}: {cell.name} has no input vector that sets every output")
    return next((state for state in forced if all(state[0])), forced[0])


def plan(cell):
    """The hold states of cell, one after another, each with its input edges and measurement window."""
    start = spacer(cell)
    state, now, holds = start, LEAD_NS, []
    for at, vector, level in hold_states(cell):
        output = cell.outputs[at].name
        text = function.vector_text(cell.levels(vector))
        moves = route(cell, state, at, vector, level)
        if moves is None:
            raise HoldError(f"{cell.where}: no way into {cell.name} {text} with {output}={level}")

        edges = []
        for after in moves:
            moved = [name for name, old, new in zip(cell.inputs, state[0], after[0]) if old != new]
            edges.append(Edge(moved[0], after[0][cell.inputs.index(moved[0])], now))
            state, now = after, now + EDGE_NS

        settled = edges[-1].start_ns + RAMP_NS
        hold = Hold(cell.name, output, tuple(zip(cell.inputs, vector)), level, moves, edges,
                    settled + SETTLE_NS, settled + HOLD_NS)
        holds.append(hold)
        now = hold.closes_ns
    return Plan(cell, start, holds)


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def node(cell, pin):
    return f"{cell.name}_{pin}".lower()


def pwl(cell, start, holds, name):
    at = cell.inputs.index(name)
    steps = [(edge.start_ns, edge.level) for hold in holds for edge in hold.edges if edge.input == name]
    points = spice.pwl_points(start[0][at], steps, RAMP_NS)
    lines = [f"V{node(cell, name)} {node(cell, name)} 0 PWL({' '.join(points[:4])}"]
    lines += [f"+ {' '.join(points[k:k + 4])}" for k in range(4, len(points), 4)]
    lines[-1] += ")"
    return lines


def measures(plans):
    """[(name, the rest of its .meas line)], each state's deviation, then each cell's worst and the overall."""
    found, cells = [], []
    for each in plans:
        worsts = []
        for hold in each.holds:
            probe = f"v({node(each.cell, hold.output)})"
            window = f"from={hold.opens_ns:.3f}n to={hold.closes_ns:.3f}n"
            level = "vdd" if hold.level else "0"
            found += [(f"{hold.name}_low", f"MIN {probe} {window}"),
                      (f"{hold.name}_high", f"MAX {probe} {window}"),
                      (f"{hold.name}_pct",
                       f"param='max({level} - {hold.name}_low, {hold.name}_high - {level}) / vdd * 100'")]
            worsts.append(f"{hold.name}_pct")
        found.append((f"{each.cell.name}_worst_pct", f"param='{spice.greatest(worsts)}'"))
        cells.append(f"{each.cell.name}_worst_pct")
    found.append(("worst_pct", f"param='{spice.greatest(cells)}'"))
    return found


def deck(plans, table, skipped=()):
    end_ns = max(each.end_ns for each in plans)
    lines = [f"* tokring_nclp hold bench: every hold state held for {HOLD_NS / 1000:g} us",
             "* " + "-" * 66,
             f"* Generated by tokring.hold from {table}",
             f"* Cells: {' '.join(each.cell.name for each in plans)}",
             "* " + "-" * 66,
             ""]
    lines += [f"* {name} has no hold state and is left out" for name in skipped]
    lines += ["",
              "* supplies",
              "Vvdd VDD 0 {vdd}",
              "Vvss VSS 0 0"]

    for each in plans:
        cell = each.cell
        lines += ["", f"* {cell.name}: {len(each.holds)} hold states, {each.end_ns / 1000:.3f} us"]
        for name in cell.inputs:
            lines += pwl(cell, each.start, each.holds, name)
        ports = " ".join(node(cell, pin) for pin in [*cell.inputs, *(output.name for output in cell.outputs)])
        lines.append(f"X{cell.name} {ports} VDD VSS {cell.name}")

    lines += ["",
              "* Trapezoidal integration rings by about 0.5 mV for microseconds after an edge",
              "* at these steps, far above the leakage offset being measured, so gear is used.",
              ".option method=gear",
              "",
              "* the maximum step bounds the run by step count",
              f".tran {PRINT_NS:g}n {end_ns:.3f}n 0 {MAX_STEP_NS:g}n",
              "",
              "* deviation of each output from its rail while held, in % of VDD"]
    found = measures(plans)
    width = max(len(name) for name, _ in found)
    lines += [f".meas tran {name:<{width}} {rest}" for name, rest in found]
    lines += ["",
              ".control",
              "set num_threads=1",
              ".endc",
              "",
              ".end",
              ""]
    return "\n".join(lines)


def write(out, names, table=function.TABLE):
    """Write the deck for the named cells; return the plans and the cells left out."""
    cells = function.read(table)
    plans, skipped = [], []
    for name in names:
        if name not in cells:
            raise HoldError(f"{table}: no row for {name}")
        if names.count(name) > 1:
            raise HoldError(f"{name} is listed twice")
        if not cells[name].holds:
            skipped.append(name)
            continue
        plans.append(plan(cells[name]))
    if not plans:
        raise HoldError(f"none of {' '.join(names) or 'the listed cells'} holds an output, so the deck would measure nothing")
    files.replace(out, deck(plans, table, skipped))
    return plans, skipped


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the hold bench deck for signoff")
    parser.add_argument("out")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--functions", default=function.TABLE)
    args = parser.parse_args(argv)
    try:
        plans, skipped = write(args.out, args.cells, args.functions)
    except (HoldError, function.FunctionError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    for name in skipped:
        print(f"hold: {name} has no hold state and is left out")
    states = sum(len(each.holds) for each in plans)
    print(f"hold: wrote {args.out}, {states} states in {len(plans)} cell{'s' * (len(plans) > 1)}, "
          f"{max(each.end_ns for each in plans) / 1000:.3f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
