#!/usr/bin/env python3
# ------------------------------------------------------------------
# sizing.py    Set and reset width sweep of one leaf
# ------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import re
import shutil
import sys
from pathlib import Path

from tokring import balance, function, spice

ROOT     = Path(__file__).resolve().parents[2]
RUNS     = ROOT / "build" / "sizing"
REPORTS  = ROOT / "benches" / "sizing"

VDD            = 1.2
WSET_NM        = range(480, 961, 60)
WRESET_NM      = range(300, 721, 60)
MISMATCH_LIMIT = 0.30
TIE_MARGIN     = 0.02
CHECK_LIMIT    = 0.02
CHECK_ROWS     = 100000      # most time points of the waveform check
SUPPLIES       = ("VDD", "VSS")


class SizingError(Exception):
    pass


# ------------------------------------------------------------------
# Netlist: devices, networks and sized copies
# ------------------------------------------------------------------

DEVICE = re.compile(r"^X?(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)


def subckt(text, cell, source):
    """(ports, {device: (drain, gate, source, kind, width um)}) of the cell's .subckt."""
    lines = text.splitlines()
    start = next((at for at, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise SizingError(f"{source}: no .subckt {cell}")
    ports = lines[start].split()[2:]
    devices = {}
    for number, line in enumerate(lines[start + 1:], start + 2):
        if re.match(r"\.ends", line, re.IGNORECASE):
            return ports, devices
        if not line.strip() or line[0] in "*+":
            continue
        match = DEVICE.match(line)
        if not match:
            raise SizingError(f"{source}:{number}: not a device of the kit's sg13_lv models: {line.strip()!r}")
        name, drain, gate, channel, _, kind, rest = match.groups()
        width = re.search(r"\bw=([0-9.]+)u\b", rest)
        if not width:
            raise SizingError(f"{source}:{number}: device {name} has no width in um")
        devices[name.upper()] = (drain, gate, channel, kind.lower()[-4:], float(width.group(1)))
    raise SizingError(f"{source}: .subckt {cell} has no .ends")


def networks(ports, devices, inputs, source):
    """(set devices, reset devices): the input-gated PMOS and NMOS that reach ZN without a hold device."""
    driving = [name for name, device in devices.items() if device[0] == "Y" or device[2] == "Y"]
    gates = {devices[name][1] for name in driving}
    if len(gates) != 1 or len(driving) != 2:
        raise SizingError(f"{source}: the output Y is not driven by one inverter")
    inner = gates.pop()

    found = []
    for kind, rail in (("pmos", "VDD"), ("nmos", "VSS")):
        members = [name for name, device in devices.items() if device[3] == kind and device[1] in inputs]
        reached, nets = set(), {inner}
        while True:
            grown = {name for name in members if {devices[name][0], devices[name][2]} & nets}
            if grown == reached:
                break
            reached = grown
            nets = {inner} | {net for name in reached for net in (devices[name][0], devices[name][2]) if net != rail}
        if not any(rail in (devices[name][0], devices[name][2]) for name in reached):
            raise SizingError(f"{source}: no {kind} network of the inputs joins {inner} to {rail}")
        found.append(sorted(reached))
    return tuple(found)


def sized_netlist(text, cell, source, inputs, wset=None, reset=None):
    """Copy of the schematic netlist for ngspice, with the set and reset widths given."""
    ports, devices = subckt(text, cell, source)
    set_devices, reset_devices = networks(ports, devices, inputs, source)
    widths = {}
    if wset is not None:
        widths.update(dict.fromkeys(set_devices, wset))
    if reset is not None:
        widths.update(dict.fromkeys(reset_devices, reset))

    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            name = match.group(1).upper()
            if name in widths:
                line = re.sub(r"\bw=\S+", f"w={widths[name]:.2f}u", line, count=1)
            # The kit's MOS models are subcircuits, so the schematic's M lines are called as X.
            if line[0] in "Mm":
                line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def drawn_widths(text, cell, source, inputs):
    """(Wset, Wreset) in um as drawn in the schematic netlist."""
    ports, devices = subckt(text, cell, source)
    result = []
    for group in networks(ports, devices, inputs, source):
        values = {devices[name][4] for name in group}
        if len(values) != 1:
            raise SizingError(f"{source}: devices {' '.join(group)} differ in width")
        result.append(values.pop())
    return tuple(result)


# ------------------------------------------------------------------
# Pick rule
# ------------------------------------------------------------------

def mismatch(data, spacer):
    return abs(data - spacer) / min(data, spacer)


def pick(points):
    """Fastest point within the mismatch limit, ties to the smaller widths.

    points holds (wset, wreset, data, spacer) tuples.
    """
    candidates = [point for point in points if mismatch(point[2], point[3]) < MISMATCH_LIMIT]
    if not candidates:
        raise SizingError(f"no point has a mismatch under {MISMATCH_LIMIT:.0%}")

    best = min(max(point[2], point[3]) for point in candidates)
    tied = [point for point in candidates
            if max(point[2], point[3]) <= best * (1 + TIE_MARGIN)]
    return min(tied, key=lambda point: (round(point[0] + point[1], 6),
                                        max(point[2], point[3]), point[0]))


# ------------------------------------------------------------------
# Waveform check
# ------------------------------------------------------------------

def printed_wave(text, source, wanted):
    """Columns of the .print tran table in an ngspice log."""
    names = None
    columns = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if fields[:2] == ["Index", "time"]:
            if names is None:
                names = [name.lower() for name in fields[1:]]
                columns = {name: [] for name in names}
            elif [name.lower() for name in fields[1:]] != names:
                raise SizingError(f"{source}:{number}: printed columns change")
            continue
        if names is None or not fields or not fields[0].isdigit():
            continue
        if len(fields) != len(names) + 1:
            raise SizingError(f"{source}:{number}: expected {len(names) + 1} columns")
        try:
            for name, field in zip(names, fields[1:]):
                columns[name].append(float(field))
        except ValueError:
            raise SizingError(f"{source}:{number}: garbled sample {line.strip()!r}") from None

    if names is None or not columns["time"]:
        raise SizingError(f"{source}: no printed waveform")
    for name in wanted:
        if name not in columns:
            raise SizingError(f"{source}: printed waveform has no {name}")
    return columns


def crossing(times, values, level, falling, after, source, what):
    """Time of the first crossing of level in one direction after a time, interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if falling and before > level >= now or not falling and before < level <= now:
            fraction = (level - before) / (now - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    edge = "falling" if falling else "rising"
    raise SizingError(f"{source}: no {edge} crossing of {level} V by {what} after {after * 1e9:.3f} ns")


def wave_data_delay(columns, edges, prefix, source):
    """Worst DATA delay of the schedule's measured edges, from a waveform, in s."""
    half = VDD / 2
    times = columns["time"]
    worst = None
    for edge in edges:
        if edge.output != "fall":
            continue
        start = edge.start_ns * 1e-9
        pin = f"v({prefix}_{edge.pin.lower()})"
        delay = (crossing(times, columns[f"v({prefix}_y)"], half, True, start, source, f"v({prefix}_y)")
                 - crossing(times, columns[pin], half, edge.level == 0, start, source, pin))
        worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise SizingError(f"{source}: the schedule measures no DATA edge")
    return worst


def agreement(first, second):
    return abs(first - second) / min(first, second)


def confirm(first, second, label):
    if agreement(first, second) > CHECK_LIMIT:
        raise SizingError(f"{label}: DATA delays of the two methods differ by "
                          f"{agreement(first, second):.2%}")


# ------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------

def run_deck(folder, cell, netlist_text, label, check=False):
    """Run the cell's balance deck at tt in its own folder; return its log text and path.

    With check, the deck runs on a fine fixed step and prints the inputs and Y.
    """
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / f"{cell.name}.spice").write_text(netlist_text)

    # The balance deck leaves models, cells and supply to signoff, so they are
    # added here after its title line.
    title, _, body = balance.deck([cell], f"{cell.name} sizing").partition("\n")
    preamble = (f".lib cornerMOSlv.lib mos_tt\n.include {cell.name}.spice\n"
                f".param vdd = {VDD}\n.temp 25\n")
    deck = "\n".join([title, preamble, body])
    if check:
        _, _, end_ns = balance.schedule(cell)
        step_ps = max(0.1, round(end_ns * 1000 / CHECK_ROWS, 1))
        prefix = balance.short(cell.name)
        probes = " ".join(f"v({prefix}_{pin.lower()})" for pin in cell.inputs)
        deck, count = re.subn(r"^\.tran\s+\S+\s+(\S+)\s+(\S+)\s+\S+",
                              rf".tran {step_ps}p \1 \2 {step_ps}p", deck, flags=re.MULTILINE)
        # A wide page keeps every column of the table in one block.
        deck, ends = re.subn(r"^\.end\s*$", f".width out=256\n.print tran {probes} v({prefix}_y)\n.end",
                             deck, flags=re.MULTILINE)
        if count != 1 or ends != 1:
            raise SizingError(f"{cell.name}: the balance deck has no single .tran and .end line")
    (folder / "balance.spice").write_text(deck)

    log = folder / "ngspice.log"
    status, _, _ = spice.run(folder, "balance.spice", log)
    if status != 0:
        raise SizingError(f"{label}: ngspice exited with {status}, see {log}")
    return log.read_text(), log


def measure(folder, cell, netlist_text, label):
    """(DATA, spacer) worst delays in s."""
    text, log = run_deck(folder, cell, netlist_text, label)
    prefix = balance.short(cell.name)
    names = (f"{prefix}_data_ps", f"{prefix}_spacer_ps")
    try:
        values = spice.parse_measures(text, log, names, SizingError)
    except SizingError as error:
        raise SizingError(f"{label}: {error}") from None
    for name in names:
        if not values[name] > 0:
            raise SizingError(f"{label}: {log}: measurement {name} = {values[name]:.4g} ps is not a delay")
    return values[names[0]] * 1e-12, values[names[1]] * 1e-12


def sweep(cell, netlist_text, source, jobs):
    pairs = [(wset / 1000, reset / 1000) for wset in WSET_NM for reset in WRESET_NM]

    def one(pair):
        wset, reset = pair
        label = f"{cell.name} at Wset {wset:.2f} um, Wreset {reset:.2f} um"
        folder = RUNS / cell.name / f"set{wset:.2f}_reset{reset:.2f}"
        text = sized_netlist(netlist_text, cell.name, source, cell.inputs, wset, reset)
        return (wset, reset) + measure(folder, cell, text, label)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, pairs))


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def table(points, title, value):
    resets = sorted({point[1] for point in points})
    lookup = {(point[0], point[1]): point for point in points}
    lines = [title, "", "Wset \\ Wreset" + "".join(f"{reset:>8.2f}" for reset in resets)]
    for wset in sorted({point[0] for point in points}):
        cells = "".join(f"{value(lookup[(wset, reset)]):>8.1f}" for reset in resets)
        lines.append(f"{wset:>13.2f}{cells}")
    return lines + [""]


def same_as_sweep(points, drawn, drawn_delays):
    for point in points:
        if abs(point[0] - drawn[0]) < 1e-6 and abs(point[1] - drawn[1]) < 1e-6:
            difference = max(abs(point[2] - drawn_delays[0]), abs(point[3] - drawn_delays[1]))
            return f"{difference * 1e12:.2f} ps from the sweep's point"
    return "off the sweep's grid"


def report(cell, points, chosen, drawn, drawn_delays, check, sets, resets):
    ps = 1e12
    name = f"{cell.name}_sizing.txt"
    worst = [max(point[2], point[3]) * ps for point in points]
    lines = [
        "# ------------------------------------------------------------------",
        f"# {name}    Generated by benches/sizing/sizing.py (make sizing)",
        "# ------------------------------------------------------------------",
        "",
        f"{cell.name} at tt, {VDD} V, 25 C, {balance.LOAD_FF} fF on Y, "
        f"{balance.RAMP_NS * 1000:.0f} ps input ramps, schematic netlist.",
        f"Set devices {' '.join(sets)}; reset devices {' '.join(resets)}.",
        "Delays in ps from the last input's 50% to Y's 50%, the worst over every",
        "input and side state that completes the edge.",
        f"Widths in um. Pick: mismatch under {MISMATCH_LIMIT:.0%}, least worst delay,",
        f"ties within {TIE_MARGIN:.0%} to the least Wset + Wreset.",
        "",
    ]
    lines += table(points, "DATA delay (Y falls)", lambda point: point[2] * ps)
    lines += table(points, "Spacer delay (Y rises)", lambda point: point[3] * ps)
    lines += table(points, "Mismatch (%)", lambda point: mismatch(point[2], point[3]) * 100)
    lines += [
        f"Worst delay over the grid: {min(worst):.1f} ps to {max(worst):.1f} ps.",
        "",
        f"Pick: Wset {chosen[0]:.2f}, Wreset {chosen[1]:.2f}, DATA {chosen[2] * ps:.1f} ps, "
        f"spacer {chosen[3] * ps:.1f} ps, mismatch {mismatch(chosen[2], chosen[3]):.1%}.",
        f"Schematic as drawn: Wset {drawn[0]:.2f}, Wreset {drawn[1]:.2f}, "
        f"DATA {drawn_delays[0] * ps:.1f} ps, spacer {drawn_delays[1] * ps:.1f} ps, "
        f"{same_as_sweep(points, drawn, drawn_delays)}.",
        f"Check at the pick: worst DATA delay {check[1] * ps:.2f} ps from the printed waveform against "
        f"{check[0] * ps:.2f} ps from .meas, {agreement(check[0], check[1]):.2%} apart (limit {CHECK_LIMIT:.0%}).",
    ]
    return name, "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def size(name, jobs, functions=function.TABLE):
    cell = function.cell(name, functions)
    netlist = ROOT / "build" / "netlist" / f"{name}.spice"
    try:
        netlist_text = netlist.read_text()
    except OSError as error:
        raise SizingError(f"{netlist}: {error.strerror}") from None
    source = netlist.relative_to(ROOT)
    sets, resets = networks(*subckt(netlist_text, name, source), cell.inputs, source)

    points = sweep(cell, netlist_text, source, jobs)
    chosen = pick(points)
    drawn = drawn_widths(netlist_text, name, source, cell.inputs)
    drawn_delays = measure(RUNS / name / "drawn", cell, sized_netlist(netlist_text, name, source, cell.inputs),
                           f"{name} as drawn ({source})")

    # second method: crossings of a finer-step waveform, read in Python
    label = f"{name} check at Wset {chosen[0]:.2f} um, Wreset {chosen[1]:.2f} um"
    text, log = run_deck(RUNS / name / "check", cell,
                         sized_netlist(netlist_text, name, source, cell.inputs, chosen[0], chosen[1]), label, check=True)
    prefix = balance.short(name)
    wanted = ["time", f"v({prefix}_y)"] + [f"v({prefix}_{pin.lower()})" for pin in cell.inputs]
    _, edges, _ = balance.schedule(cell)
    check = (chosen[2], wave_data_delay(printed_wave(text, log, wanted), edges, prefix, log))

    report_name, report_text = report(cell, points, chosen, drawn, drawn_delays, check, sets, resets)
    (REPORTS / report_name).write_text(report_text)

    ps = 1e12
    print(f"{name} pick: Wset {chosen[0]:.2f} um, Wreset {chosen[1]:.2f} um, "
          f"DATA {chosen[2] * ps:.1f} ps, spacer {chosen[3] * ps:.1f} ps, "
          f"mismatch {mismatch(chosen[2], chosen[3]):.1%}")
    print(f"{name} drawn: Wset {drawn[0]:.2f} um, Wreset {drawn[1]:.2f} um, "
          f"DATA {drawn_delays[0] * ps:.1f} ps, spacer {drawn_delays[1] * ps:.1f} ps")
    print(f"{name} check: DATA {check[1] * ps:.2f} ps (waveform) against {check[0] * ps:.2f} ps (.meas)")
    print(f"wrote {(REPORTS / report_name).relative_to(ROOT)}")

    confirm(*check, label)
    if abs(drawn[0] - chosen[0]) > 1e-6 or abs(drawn[1] - chosen[1]) > 1e-6:
        raise SizingError(f"cells/{name}/{name}.sch draws Wset {drawn[0]:.2f} um, "
                          f"Wreset {drawn[1]:.2f} um, but the sweep picks "
                          f"{chosen[0]:.2f} um, {chosen[1]:.2f} um")


def main():
    parser = argparse.ArgumentParser(description="Set and reset width sweep of leaves")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        raise SizingError("PDK_ROOT is not set")
    for name in arguments.cells:
        size(name, arguments.jobs)


if __name__ == "__main__":
    try:
        main()
    except (SizingError, balance.BalanceError, function.FunctionError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        sys.exit(1)
