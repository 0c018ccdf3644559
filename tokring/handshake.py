# ------------------------------------------------------------------
# handshake.py    Handshake model of nclp_demo and its Icarus run
# ------------------------------------------------------------------

import argparse
import functools
import os
import re
import subprocess
import sys
from pathlib import Path

from tokring import files, function

STAGES       = 8
ADD_BITS     = 3
COUNT_BITS   = 16
ERROR_BITS   = 8
PACE_BITS    = 7
OPERAND_BITS = 8
SEED         = 0x01
PERIOD_NS    = 5.0
CYCLES       = 80000
RESET_CYCLES = 4
BAND         = 0
TOP          = "nclp_demo_tb"
COUNTERS     = ("count", "issued", "adds", "add_errors")
CHANGE       = re.compile(r"^change (\d+) (\d+) (\d+) (\d+) (\d+)$")
RESULT       = re.compile(r"^nclp_demo count=(\d+) issued=(\d+) adds=(\d+) add_errors=(\d+) "
                          r"cycles=(\d+) reset=(\d+)$")

# Leaves in the block, whose Verilog models the Icarus run reads
LEAVES = ("nclp_th12_1", "nclp_th22_1", "nclp_th23_1", "nclp_th34w2_1", "nclp_th44_1")


class HandshakeError(Exception):
    pass


# ------------------------------------------------------------------
# Muller pipeline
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


# ------------------------------------------------------------------
# Dual-rail adder
# ------------------------------------------------------------------

@functools.cache
def row(name):
    """A leaf's row of the function table."""
    try:
        return function.cell(name)
    except function.FunctionError as error:
        raise HandshakeError(str(error)) from None


def leaf(name, inputs, before):
    """Output of a leaf once its inputs have settled, from its output before (None while unknown)."""
    cell = row(name)
    if len(inputs) != len(cell.inputs):
        raise HandshakeError(f"{name} has {len(cell.inputs)} inputs, not {len(inputs)}")
    return cell.step((before,), tuple(inputs))[0]


def adder(bits=ADD_BITS):
    """(instance, cell, input nets from pin A on, output net) of each leaf of the adder, in an order
    that settles them in one pass."""
    leaves = []
    for bit in range(bits):
        a_t, a_f, b_t, b_f = (f"{rail}[{bit}]" for rail in ("a_t", "a_f", "b_t", "b_f"))
        in_t, in_f = ("cin_t", "cin_f") if bit == 0 else (f"carry_t[{bit}]", f"carry_f[{bit}]")
        out_t, out_f = f"carry_t[{bit + 1}]", f"carry_f[{bit + 1}]"
        leaves += [
            (f"adder[{bit}].carry_true",  "nclp_th23_1",   (a_t, b_t, in_t),        out_t),
            (f"adder[{bit}].carry_false", "nclp_th23_1",   (a_f, b_f, in_f),        out_f),
            (f"adder[{bit}].sum_true",    "nclp_th34w2_1", (out_f, a_t, b_t, in_t), f"sum_t[{bit}]"),
            (f"adder[{bit}].sum_false",   "nclp_th34w2_1", (out_t, a_f, b_f, in_f), f"sum_f[{bit}]"),
            (f"adder[{bit}].sum_done",    "nclp_th12_1",   (f"sum_t[{bit}]", f"sum_f[{bit}]"),
             f"result_done[{bit}]"),
        ]
    leaves += [
        ("carry_done", "nclp_th12_1", (f"carry_t[{bits}]", f"carry_f[{bits}]"), f"result_done[{bits}]"),
        ("completion", "nclp_th44_1", tuple(f"result_done[{bit}]" for bit in range(bits + 1)), "done"),
    ]
    return leaves


def operands(value, bits=ADD_BITS):
    """Operands a, b and carry in that the source takes from its LFSR."""
    mask = (1 << bits) - 1
    return value & mask, (value >> bits) & mask, (value >> 2 * bits) & 1


def advance(value):
    """Next state of the operand LFSR, x^8 + x^6 + x^5 + x^4 + 1 shifted right."""
    feedback = (value ^ (value >> 2) ^ (value >> 3) ^ (value >> 4)) & 1
    return (value >> 1) | (feedback << (OPERAND_BITS - 1))


def rails(values, bits=ADD_BITS):
    """Rails that the source drives: DATA of the operands (a, b, carry in), or spacer for None."""
    a, b, carry_in = (0, 0, 0) if values is None else values
    levels = [("cin_{}", carry_in)]
    levels += [(f"a_{{}}[{bit}]", (a >> bit) & 1) for bit in range(bits)]
    levels += [(f"b_{{}}[{bit}]", (b >> bit) & 1) for bit in range(bits)]
    nets = {}
    for pattern, level in levels:
        nets[pattern.format("t")] = 1 if values is None else 1 - level
        nets[pattern.format("f")] = 1 if values is None else level
    return nets


def settle_adder(sources, before, leaves):
    """Every net of the adder once it has settled on the source's rails, from the nets before."""
    nets = dict(sources)
    for instance, cell, inputs, output in leaves:
        undriven = [name for name in inputs if name not in nets]
        if undriven:
            raise HandshakeError(f"{instance} reads {undriven[0]}, which nothing drives before it")
        nets[output] = leaf(cell, [nets[name] for name in inputs], before.get(output))
    return nets


def wrong(nets, values, bits=ADD_BITS):
    """True unless every result bit holds DATA and the sum is a + b + carry in."""
    results = [(nets[f"sum_t[{bit}]"], nets[f"sum_f[{bit}]"]) for bit in range(bits)]
    results.append((nets[f"carry_t[{bits}]"], nets[f"carry_f[{bits}]"]))
    if any(true == false for true, false in results):
        return True
    return sum(false << bit for bit, (_, false) in enumerate(results)) != sum(values)


# ------------------------------------------------------------------
# Block
# ------------------------------------------------------------------

def trace(cycles, reset_cycles, stages=STAGES, leaves=None):
    """(count, issued, adds, add_errors) after each of cycles clock edges that follow reset_cycles
    edges in reset, with leaves in place of the adder's when given."""
    if reset_cycles < 1 or cycles < 0:
        raise HandshakeError(f"cycles {cycles} and reset cycles {reset_cycles} give no run")
    leaves = adder() if leaves is None else leaves

    wrap = (1 << COUNT_BITS) - 1
    most = (1 << ERROR_BITS) - 1
    reset_meta = run = 0
    req = ack_meta = ack_seen = 0
    rin_meta = rin_seen = ack = 0
    pace = 1
    handshakes = requests = 0
    c = [0] * stages
    lfsr, data = SEED, 0
    done_meta = done_seen = done_last = 0
    additions = failures = 0
    driven, nets, settled = None, {}, {}
    values = []

    for edge in range(1, reset_cycles + cycles + 1):
        rst_n = edge > reset_cycles
        c = settle(c, req, ack, hold=not run)

        # The adder settles again only when its rails move. Its few states
        # are kept, each under the operands and the outputs it settled from.
        if (data, lfsr) != driven:
            wavefront = operands(lfsr) if data else None
            key = (wavefront, tuple(nets.get(output) for *_, output in leaves))
            if key not in settled:
                settled[key] = settle_adder(rails(wavefront), nets, leaves)
            nets = settled[key]
            driven = (data, lfsr)

        # Flip-flops, all sampled on one edge
        if run:
            accept = pace & 1 and rin_seen != ack
            step = (1 - ack_seen, c[0], ack_meta, c[-1], rin_meta,
                    rin_seen if accept else ack,
                    ((pace << 1) | ((pace >> 6) ^ (pace >> 5)) & 1) & ((1 << PACE_BITS) - 1),
                    (requests + (ack_seen == req)) & wrap,
                    (handshakes + bool(accept)) & wrap)
            launch = not data and done_seen
            retire = data and not done_seen
            reading = done_last and not done_seen
            failed = reading and wrong(nets, operands(lfsr))
            adding = (advance(lfsr) if retire else lfsr,
                      1 if launch else 0 if retire else data,
                      nets["done"], done_meta, done_seen,
                      (additions + bool(reading)) & wrap,
                      min(failures + bool(failed), most))
        else:
            step = (0, 0, 0, 0, 0, 0, 1, 0, 0)
            adding = (SEED, 0, 0, 0, 0, 0, 0)
        reset_meta, run = (1, reset_meta) if rst_n else (0, 0)
        req, ack_meta, ack_seen, rin_meta, rin_seen, ack, pace, requests, handshakes = step
        lfsr, data, done_meta, done_seen, done_last, additions, failures = adding
        if edge > reset_cycles:
            values.append((handshakes, requests, additions, failures))

    return values


def changes(values):
    """(cycle, count, issued, adds, add_errors) at each cycle where a counter moves, counted from 1."""
    found = []
    last = (0,) * len(COUNTERS)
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
            raise HandshakeError(f"from cycle {cycle} the routed netlist gives counters "
                                 f"{got[1:]} at cycle {got[0]}, the model {expected[1:]} at "
                                 f"cycle {expected[0]}")
    if len(simulated) != len(predicted):
        extra = simulated[len(predicted)] if len(simulated) > len(predicted) else predicted[len(simulated)]
        raise HandshakeError(f"the routed netlist moves its outputs {len(simulated)} times, the "
                             f"model {len(predicted)} times; the first unmatched move is at cycle "
                             f"{extra[0]}")


def check(final, predicted, band=BAND):
    """Raise on a failed addition, or unless handshakes and additions lie within band of the model."""
    count, _, adds, errors = final
    if errors:
        raise HandshakeError(f"the routed netlist counted {errors} wrong or illegal sums")
    for name, got, expected in (("handshakes", count, predicted[0]), ("additions", adds, predicted[2])):
        if abs(got - expected) > band:
            raise HandshakeError(f"the routed netlist counted {got} {name}, the model predicts "
                                 f"{expected}, beyond the band of {band}")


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
    """Changes and final counters from the testbench's output; anything else raises."""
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
    *final, ran, reset = (int(group) for group in match.groups())
    final = tuple(final)
    if (ran, reset) != (cycles, reset_cycles):
        raise HandshakeError(f"{source}:{number}: the run took {ran} cycles after {reset} in "
                             f"reset, not {cycles} after {reset_cycles}")
    last = moves[-1][1:] if moves else (0,) * len(COUNTERS)
    if final != last:
        raise HandshakeError(f"{source}:{number}: the result {final} is not the last change {last}")
    return moves, final


def simulate(netlist, models, testbench, folder, cycles=CYCLES, reset_cycles=RESET_CYCLES):
    """Output changes and final counters of the netlist in Icarus, with the kit's models and the given ones."""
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
        moves, final = simulate(args.netlist, args.models, args.testbench, out.parent / "run",
                                args.cycles, RESET_CYCLES)
        expected = trace(args.cycles, RESET_CYCLES)
        predicted = expected[-1] if expected else (0,) * len(COUNTERS)
        compare(moves, changes(expected))
        check(final, predicted)
    except HandshakeError as error:
        print(f"tokring.handshake: {error}", file=sys.stderr)
        return 1

    count, issued, adds, errors = final
    files.replace(out, f"# Generated by tokring.handshake\n"
                  f"netlist     {args.netlist}\n"
                  f"cycles      {args.cycles} after {RESET_CYCLES} in reset, {PERIOD_NS} ns each\n"
                  f"changes     {len(moves)}, each at the model's cycle\n"
                  f"count       {count}\n"
                  f"predicted   {predicted[0]}\n"
                  f"issued      {issued}\n"
                  f"adds        {adds}\n"
                  f"add_errors  {errors}\n"
                  f"band        {BAND}\n")
    print(f"nclp_demo: {count} handshakes and {adds} additions with {errors} errors in "
          f"{args.cycles} cycles, model {predicted[0]} and {predicted[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
