# ------------------------------------------------------------------
# balance.py    DATA against spacer delay deck for the leaves
# ------------------------------------------------------------------

import argparse
import dataclasses
import sys
from pathlib import Path

from tokring import files, function, spice

LOAD_FF    = 10
RAMP_NS    = 0.06       # rail to rail, every input edge
SETTLE_NS  = 1.2        # after each edge
LEAD_NS    = 0.5
MAX_STEP_PS = 5         # bounds the run by its step count
GENERATOR  = "tokring.balance"


class BalanceError(Exception):
    pass


@dataclasses.dataclass
class Edge:
    """One input ramp; measured edges carry the output edge that they move."""
    pin:      str
    level:    int
    start_ns: float
    output:   str = None        # "fall" (DATA) or "rise" (spacer) where measured
    state:    dict = None       # side state of a measured edge


def short(name):
    """nclp_th23_1 -> th23, the prefix of a cell's figures."""
    parts = name.split("_")
    if len(parts) != 3 or parts[0] != "nclp":
        raise BalanceError(f"{name}: not a leaf name of the form nclp_KIND_DRIVE")
    return parts[1]


def measured_pairs(cell):
    """Every input edge that moves Y, in each side state that lets it, DATA edges first."""
    if len(cell.outputs) != 1:
        raise BalanceError(f"{cell.name}: the balance bench takes cells with one output")
    pairs = [(arc, state) for arc in cell.arcs() for state in arc.side_states]
    if not any(arc.output_edge == "fall" for arc, _ in pairs) or not any(arc.output_edge == "rise" for arc, _ in pairs):
        raise BalanceError(f"{cell.name}: the function table gives no DATA or no spacer edge")
    return sorted(pairs, key=lambda pair: pair[0].output_edge != "fall")


def schedule(cell):
    """(starting input vector, edges): a walk into each side state, then the measured edge."""
    state, edges, now = None, [], LEAD_NS
    for arc, side in measured_pairs(cell):
        vector = tuple(side.get(name, int(arc.input_edge == "fall")) for name in cell.inputs)
        before = int(arc.output_edge == "fall")

        def goal(candidate, vector=vector, before=before):
            return candidate[0] == vector and candidate[1][0] == before

        entry = cell.enter(state, goal, keep=(arc.input,))
        if entry is None:
            raise BalanceError(f"{cell.name}: no way into the side state of {arc.name}")
        route, before = entry
        if state is None:
            start = before[0]
        state = before
        for after in route:
            moved = next(at for at, (old, new) in enumerate(zip(state[0], after[0])) if old != new)
            edges.append(Edge(cell.inputs[moved], after[0][moved], now))
            now += RAMP_NS + SETTLE_NS
            state = after
        at = cell.inputs.index(arc.input)
        flipped = state[0][:at] + (1 - state[0][at],) + state[0][at + 1:]
        state = (flipped, cell.step(state[1], flipped))
        if state[1][0] != int(arc.output_edge == "rise"):
            raise BalanceError(f"{cell.name}: the function table does not move Y on {arc.name}")
        edges.append(Edge(arc.input, flipped[at], now, arc.output_edge, side))
        now += RAMP_NS + SETTLE_NS
    return start, edges, now


def cell_lines(cell):
    """Sources, instance, load and measurements of one cell; returns (lines, end time in ns)."""
    prefix = short(cell.name)
    start, edges, end_ns = schedule(cell)
    net = {pin: f"{prefix}_{pin.lower()}" for pin in cell.inputs}
    out = f"{prefix}_y"
    lines = [f"* {cell.name}"]
    for at, pin in enumerate(cell.inputs):
        own = [edge for edge in edges if edge.pin == pin]
        points = spice.pwl_points(start[at], [(edge.start_ns, edge.level) for edge in own], RAMP_NS)
        lines.append(f"V{prefix}_{pin.lower()} {net[pin]} 0 PWL({' '.join(points)})")
    lines.append(f"X{prefix} {' '.join(net[pin] for pin in cell.inputs)} {out} VDD VSS {cell.name}")
    lines.append(f"C{prefix} {out} 0 {LOAD_FF}f")

    names = {"fall": [], "rise": []}
    for edge in edges:
        if edge.output is None:
            continue
        sense = "fall" if edge.level == 0 else "rise"
        side = "".join(f"{name.lower()}{level}" for name, level in edge.state.items())
        name = f"{prefix}_{'data' if edge.output == 'fall' else 'spacer'}_{edge.pin.lower()}_{side}"
        names[edge.output].append(name)
        lines.append(f".meas tran {name} trig v({net[edge.pin]}) val=half {sense}=1 td={edge.start_ns - 0.001:.3f}n"
                     f" targ v({out}) val=half {edge.output}=1 td={edge.start_ns - 0.001:.3f}n")
    lines.append(f".meas tran {prefix}_data_ps param='{spice.greatest(names['fall'])} * 1e12'")
    lines.append(f".meas tran {prefix}_spacer_ps param='{spice.greatest(names['rise'])} * 1e12'")
    lines.append(f".meas tran {prefix}_mismatch_pct param='abs({prefix}_data_ps - {prefix}_spacer_ps)"
                 f" / min({prefix}_data_ps, {prefix}_spacer_ps) * 100'")
    return lines, end_ns


def deck(cells, title):
    """The deck for signoff: models, temperature, supply value and cells are signoff's."""
    if not cells:
        raise BalanceError("no cell to balance")
    body, end_ns = [], 0.0
    for cell in cells:
        lines, cell_end = cell_lines(cell)
        body += lines + [""]
        end_ns = max(end_ns, cell_end)
    head = [f"* {title}",
            "* ------------------------------------------------------------------",
            f"* Generated by {GENERATOR} from cells/functions.txt; do not edit",
            "* ------------------------------------------------------------------",
            "",
            ".param half = {vdd/2}",
            "",
            "Vvdd VDD 0 {vdd}",
            "Vvss VSS 0 0",
            ""]
    tail = [f".tran 1p {end_ns:.3f}n 0 {MAX_STEP_PS}p",
            "",
            ".control",
            "set num_threads=1",
            ".endc",
            "",
            ".end",
            ""]
    return "\n".join(head + body + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the DATA against spacer delay deck of the leaves")
    parser.add_argument("out")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--functions", default=function.TABLE)
    args = parser.parse_args(argv)
    try:
        cells = [function.cell(name, args.functions) for name in args.cells]
        text = deck(cells, f"tokring_nclp balance: DATA against spacer delay at {LOAD_FF} fF")
    except (BalanceError, function.FunctionError) as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    files.replace(Path(args.out), text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
