# ------------------------------------------------------------------
# handshake.py    Handshake model of nclp_demo and its Icarus run
# ------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from tokring import files

STAGES       = 8
COUNT_BITS   = 16
PACE_BITS    = 7
PERIOD_NS    = 5.0
CYCLES       = 270000
RESET_CYCLES = 4
BAND         = 0
TOP          = "nclp_demo_tb"
CHANGE       = re.compile(r"^change (\d+) (\d+) (\d+)$")
RESULT       = re.compile(r"^nclp_demo count=(\d+) issued=(\d+) cycles=(\d+) reset=(\d+)$")


class HandshakeError(Exception):
    pass


# ------------------------------------------------------------------
# Model
# ------------------------------------------------------------------

def settle(stages, req, ack, hold):
    """Stage outputs once the Muller pipeline has settled, from the outputs given."""
    c = list(stages)
    count = len(c)

    # A persistent pipeline settles in at most count sweeps of count firings
    for _ in range(count * count + 1):
        changed = False
        for i in range(count):
            a = req if i == 0 else c[i - 1]
            following = ack if i == count - 1 else c[i + 1]
            b = 0 if hold else 1 - following
            if a == b and c[i] != a:
                c[i] = a
                changed = True
        if not changed:
            return c
    raise HandshakeError(f"the pipeline of {count} stages did not settle")


def trace(cycles, reset_cycles, stages=STAGES):
    """Count and issued requests after each of cycles clock edges that follow reset_cycles edges in reset."""
    if reset_cycles < 1 or cycles < 0:
        raise HandshakeError(f"cycles {cycles} and reset cycles {reset_cycles} give no run")

    wrap = (1 << COUNT_BITS) - 1
    reset_meta = run = 0
    req = ack_meta = ack_seen = 0
    rin_meta = rin_seen = ack = 0
    pace = 1
    handshakes = requests = 0
    c = [0] * stages
    values = []

    for edge in range(1, reset_cycles + cycles + 1):
        rst_n = edge > reset_cycles
        c = settle(c, req, ack, hold=not run)

        # Flip-flops, all sampled on one edge
        if run:
            accept = pace & 1 and rin_seen != ack
            step = (1 - ack_seen, c[0], ack_meta, c[-1], rin_meta,
                    rin_seen if accept else ack,
                    ((pace << 1) | ((pace >> 6) ^ (pace >> 5)) & 1) & ((1 << PACE_BITS) - 1),
                    (requests + (ack_seen == req)) & wrap,
                    (handshakes + bool(accept)) & wrap)
        else:
            step = (0, 0, 0, 0, 0, 0, 1, 0, 0)
        reset_meta, run = (1, reset_meta) if rst_n else (0, 0)
        req, ack_meta, ack_seen, rin_meta, rin_seen, ack, pace, requests, handshakes = step
        if edge > reset_cycles:
            values.append((handshakes, requests))

    return values


def changes(values):
    """(cycle, count, issued) at each cycle where either output moves, counted from 1."""
    found = []
    last = (0, 0)
    for cycle, value in enumerate(values, start=1):
        if value != last:
            found.append((cycle, *value))
            last = value
    return found


def compare(simulated, predicted):
    """Raise at the first cycle where the netlist and the model part."""
    for got, expected in zip(simulated, predicted):
        if got != expected:
            cycle = min(got[0], expected[0])
            raise HandshakeError(f"from cycle {cycle} the routed netlist gives count and issued "
                                 f"{got[1:]} at cycle {got[0]}, the model {expected[1:]} at "
                                 f"cycle {expected[0]}")
    if len(simulated) != len(predicted):
        extra = simulated[len(predicted)] if len(simulated) > len(predicted) else predicted[len(simulated)]
        raise HandshakeError(f"the routed netlist moves its outputs {len(simulated)} times, the "
                             f"model {len(predicted)} times; the first unmatched move is at cycle "
                             f"{extra[0]}")


def check(count, predicted, band=BAND):
    """Raise unless the simulated count lies within band of the predicted one."""
    if abs(count - predicted) > band:
        raise HandshakeError(f"the routed netlist counted {count} handshakes, the model "
                             f"predicts {predicted}, beyond the band of {band}")


# ------------------------------------------------------------------
# Icarus run
# ------------------------------------------------------------------

def kit_models(folder):
    """Copy of the kit's cell models that Icarus reads, and the kit's primitives."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    cells, primitives = kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"
    for path in (cells, primitives):
        if not path.is_file():
            raise HandshakeError(f"{path}: no such file")

    # The kit puts ifnone before edge-sensitive paths, which the language
    # forbids and Icarus refuses. Each such path is kept without its ifnone,
    # and every path delay of the kit's models is zero.
    text = cells.read_text()
    kept = [line for line in text.splitlines(keepends=True) if line.strip() != "ifnone"]
    copy = Path(folder) / "sg13g2_stdcell.v"
    files.replace(copy, f"// Generated by tokring.handshake from {cells} without its ifnone lines\n"
                  + "".join(kept))
    return [copy, primitives]


def parse(text, source, cycles, reset_cycles):
    """Changes and final count from the testbench's output; anything else raises."""
    moves = []
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("change "):
            match = CHANGE.match(stripped)
            if not match:
                raise HandshakeError(f"{source}:{number}: garbled change: {stripped!r}")
            move = tuple(int(group) for group in match.groups())
            if moves and move[0] <= moves[-1][0]:
                raise HandshakeError(f"{source}:{number}: cycle {move[0]} comes after {moves[-1][0]}")
            moves.append(move)
        elif stripped.startswith("nclp_demo "):
            match = RESULT.match(stripped)
            if not match:
                raise HandshakeError(f"{source}:{number}: garbled result: {stripped!r}")
            found.append((number, match))
    if not found:
        raise HandshakeError(f"{source}: the testbench printed no result")
    if len(found) > 1:
        raise HandshakeError(f"{source}:{found[1][0]}: the testbench printed a second result")

    number, match = found[0]
    count, issued, ran, reset = (int(group) for group in match.groups())
    if (ran, reset) != (cycles, reset_cycles):
        raise HandshakeError(f"{source}:{number}: the run took {ran} cycles after {reset} in "
                             f"reset, not {cycles} after {reset_cycles}")
    last = moves[-1][1:] if moves else (0, 0)
    if (count, issued) != last:
        raise HandshakeError(f"{source}:{number}: the result {count}, {issued} is not the last "
                             f"change {last}")
    return moves, count


def simulate(netlist, models, testbench, folder, cycles=CYCLES, reset_cycles=RESET_CYCLES):
    """Output changes and final count of the netlist in Icarus, with the kit's models and the given ones."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in [netlist, testbench, *models]:
        if not Path(path).is_file():
            raise HandshakeError(f"{path}: no such file")
    if not models:
        raise HandshakeError("no model of the project's cells is given")

    compiled = folder / "nclp_demo.vvp"
    log = folder / "nclp_demo.out"
    for stale in (compiled, log):
        stale.unlink(missing_ok=True)

    sources = [str(path) for path in [testbench, netlist, *models, *kit_models(folder)]]
    compile_run = subprocess.run(["iverilog", "-gspecify", "-s", TOP, "-o", str(compiled), *sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise HandshakeError(f"iverilog failed on {netlist}:\n{compile_run.stderr.strip()}")

    simulation = subprocess.run(["vvp", "-n", str(compiled), f"+cycles={cycles}",
                                 f"+reset={reset_cycles}", f"+period_ps={round(PERIOD_NS * 1000)}"],
                                capture_output=True, text=True)
    files.replace(log, simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise HandshakeError(f"{log}: vvp exited with status {simulation.returncode}")
    return parse(simulation.stdout, log, cycles, reset_cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus run of the routed nclp_demo against its model")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--testbench", required=True)
    parser.add_argument("--models", nargs="+", required=True)
    parser.add_argument("--out", required=True, help="report file")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.unlink(missing_ok=True)
    try:
        moves, count = simulate(args.netlist, args.models, args.testbench, out.parent / "run",
                                args.cycles, RESET_CYCLES)
        expected = trace(args.cycles, RESET_CYCLES)
        predicted = expected[-1][0] if expected else 0
        compare(moves, changes(expected))
        check(count, predicted)
    except HandshakeError as error:
        print(f"tokring.handshake: {error}", file=sys.stderr)
        return 1

    files.replace(out, f"# Generated by tokring.handshake\n"
                  f"netlist    {args.netlist}\n"
                  f"cycles     {args.cycles} after {RESET_CYCLES} in reset, {PERIOD_NS} ns each\n"
                  f"changes    {len(moves)}, each at the model's cycle\n"
                  f"count      {count}\n"
                  f"predicted  {predicted}\n"
                  f"band       {BAND}\n")
    print(f"nclp_demo: {count} handshakes in {args.cycles} cycles, model {predicted}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
