#!/usr/bin/env python3
# ------------------------------------------------------------------
# th22_sizing.py    Stack width sweep of nclp_th22_1
# ------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import re
import shutil
import sys
from pathlib import Path

from tokring import spice

ROOT     = Path(__file__).resolve().parents[2]
CELL     = "nclp_th22_1"
DECK     = ROOT / "benches" / "balance" / "th22_balance.spice"
NETLIST  = ROOT / "build" / "netlist" / f"{CELL}.spice"
RUNS     = ROOT / "build" / "sizing"
REPORT   = ROOT / "benches" / "sizing" / "th22_sizing.txt"
COMMAND  = "make sizing"

VDD            = 1.2
PREAMBLE       = (f".lib cornerMOSlv.lib mos_tt\n.include {CELL}.spice\n"
                  f".param vdd = {VDD}\n.temp 25\n")
WSET_NM        = range(480, 961, 60)
WRESET_NM      = range(300, 961, 60)
MISMATCH_LIMIT = 0.30
TIE_MARGIN     = 0.02
CHECK_LIMIT    = 0.02
CHECK_STEP_PS  = 0.1

SET_DEVICES   = ("MP1", "MP2")
RESET_DEVICES = ("MN1", "MN2")
DELAYS        = ("data_b", "data_a", "spacer_b", "spacer_a")

# level of Y while only the first input has moved (1 = VDD, 0 = VSS)
HOLDS = {
    "hold_b_data":   1,
    "hold_b_spacer": 0,
    "hold_a_data":   1,
    "hold_a_spacer": 0,
}


class SizingError(Exception):
    pass


# ------------------------------------------------------------------
# Netlist copies
# ------------------------------------------------------------------

def device_key(name):
    match = re.fullmatch(r"X?M?(M[NP]\d+)", name, re.IGNORECASE)
    return match.group(1).upper() if match else None


def sized_netlist(text, source, wset=None, reset=None):
    """Copy of the schematic netlist for ngspice, with the stack widths set."""
    if not re.search(rf"^\.subckt\s+{CELL}\s", text, re.MULTILINE | re.IGNORECASE):
        raise SizingError(f"{source}: no .subckt {CELL}")

    widths = {}
    if wset is not None:
        widths.update({key: wset for key in SET_DEVICES})
    if reset is not None:
        widths.update({key: reset for key in RESET_DEVICES})

    found = set()
    lines = []
    for line in text.splitlines():
        fields = line.split()
        key = device_key(fields[0]) if fields else None
        if key is not None:
            found.add(key)
            if key in widths:
                line, count = re.subn(r"\bw=\S+", f"w={widths[key]:.2f}u", line)
                if count != 1:
                    raise SizingError(f"{source}: device {fields[0]} has no single w=")
            # The kit's MOS models are subcircuits, so LVS's M lines are called as X.
            if line[0] in "Mm":
                line = "X" + line
        lines.append(line)

    missing = sorted(set(SET_DEVICES + RESET_DEVICES) - found)
    if missing:
        raise SizingError(f"{source}: devices {' '.join(missing)} not found")
    return "\n".join(lines) + "\n"


def drawn_widths(text, source):
    """(Wset, Wreset) in um as drawn in the schematic netlist."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        key = device_key(fields[0]) if fields else None
        if key in SET_DEVICES + RESET_DEVICES:
            match = re.search(r"\bw=([0-9.]+)u\b", line)
            if not match:
                raise SizingError(f"{source}: device {fields[0]} has no width in um")
            found[key] = float(match.group(1))

    result = []
    for group in (SET_DEVICES, RESET_DEVICES):
        values = {found.get(key) for key in group}
        if None in values:
            raise SizingError(f"{source}: devices {' '.join(group)} not found")
        if len(values) != 1:
            raise SizingError(f"{source}: devices {' '.join(group)} differ in width")
        result.append(values.pop())
    return tuple(result)


# ------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------

def parse_measures(text, source, names):
    return spice.parse_measures(text, source, names, SizingError)


def edge_delays(values, source):
    """Slower of the A-last and B-last delays for each output edge, in s."""
    for name, level in HOLDS.items():
        if abs(values[name] - level * VDD) > 0.1 * VDD:
            raise SizingError(f"{source}: measurement {name} = {values[name]:.3g} V, "
                              f"Y did not hold at {level * VDD:.1f} V")
    for name in DELAYS:
        if not values[name] > 0:
            raise SizingError(f"{source}: measurement {name} = {values[name]:.3g} s "
                              f"is not a delay")
    data = max(values["data_b"], values["data_a"])
    spacer = max(values["spacer_b"], values["spacer_a"])
    return data, spacer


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

def printed_wave(text, source):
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
    for name in ("v(a)", "v(b)", "v(y)"):
        if name not in columns:
            raise SizingError(f"{source}: printed waveform has no {name}")
    return columns


def crossing(times, values, level, falling, count, source):
    """Time of the count-th crossing of level in one direction, interpolated."""
    seen = 0
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if falling and before > level >= after or not falling and before < level <= after:
            seen += 1
            if seen == count:
                fraction = (level - before) / (after - before)
                return times[index - 1] + fraction * (times[index] - times[index - 1])
    edge = "falling" if falling else "rising"
    raise SizingError(f"{source}: {edge} crossing {count} of {level} V not found")


def wave_data_delay(columns, source):
    """DATA delay (slower of B last and A last) from a waveform, in s."""
    half = VDD / 2
    times = columns["time"]
    b_last = (crossing(times, columns["v(y)"], half, True, 1, source)
              - crossing(times, columns["v(b)"], half, True, 1, source))
    a_last = (crossing(times, columns["v(y)"], half, True, 2, source)
              - crossing(times, columns["v(a)"], half, True, 2, source))
    return max(b_last, a_last)


def agreement(first, second):
    return abs(first - second) / min(first, second)


def confirm(first, second, label):
    if agreement(first, second) > CHECK_LIMIT:
        raise SizingError(f"{label}: DATA delays of the two methods differ by "
                          f"{agreement(first, second):.2%}")


# ------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------

def run_deck(folder, netlist_text, label, step=None):
    """Run the deck in its own folder and return its log text and path.

    With a step, the deck runs on that finer fixed step and prints Y and its inputs.
    """
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / f"{CELL}.spice").write_text(netlist_text)

    # The balance deck leaves models, cells and supply to signoff, so they are
    # added here after its title line.
    title, _, body = DECK.read_text().partition("\n")
    deck = "\n".join([title, PREAMBLE, body])
    if step is not None:
        deck, count = re.subn(r"^\.tran\s+\S+\s+(\S+)\s+(\S+)\s+\S+",
                              rf".tran {step} \1 \2 {step}", deck, flags=re.MULTILINE)
        deck, ends = re.subn(r"^\.end\s*$", ".print tran v(A) v(B) v(Y)\n.end",
                             deck, flags=re.MULTILINE)
        if count != 1 or ends != 1:
            raise SizingError(f"{DECK}: no single .tran and .end line")
    (folder / DECK.name).write_text(deck)

    log = folder / "ngspice.log"
    status, _, _ = spice.run(folder, DECK.name, log)
    if status != 0:
        raise SizingError(f"{label}: ngspice exited with {status}, see {log}")
    return log.read_text(), log


def measure(folder, netlist_text, label, step=None):
    text, log = run_deck(folder, netlist_text, label, step)
    try:
        values = parse_measures(text, log, tuple(DELAYS) + tuple(HOLDS))
        return edge_delays(values, log)
    except SizingError as error:
        raise SizingError(f"{label}: {error}") from None


def sweep(netlist_text, source, jobs):
    pairs = [(wset / 1000, reset / 1000) for wset in WSET_NM for reset in WRESET_NM]

    def one(pair):
        wset, reset = pair
        label = f"Wset {wset:.2f} um, Wreset {reset:.2f} um"
        folder = RUNS / f"set{wset:.2f}_reset{reset:.2f}"
        return (wset, reset) + measure(folder, sized_netlist(netlist_text, source, wset, reset), label)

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


def write_report(points, chosen, drawn, drawn_delays, check):
    ps = 1e12
    worst = [max(point[2], point[3]) * ps for point in points]
    lines = [
        "# ------------------------------------------------------------------",
        f"# {REPORT.name}    Generated by {Path(__file__).relative_to(ROOT)} ({COMMAND})",
        "# ------------------------------------------------------------------",
        "",
        f"{CELL} at tt, {VDD} V, 25 C, 10 fF on Y, 60 ps input ramps.",
        "Delays in ps from the last input's 50% to Y's 50%, slower of A last and B last.",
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
        f"Check at the pick: DATA delay {check[1] * ps:.2f} ps from the waveform on a "
        f"{CHECK_STEP_PS} ps step against {check[0] * ps:.2f} ps from .meas, "
        f"{agreement(check[0], check[1]):.2%} apart (limit {CHECK_LIMIT:.0%}).",
    ]
    REPORT.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=f"Stack width sweep of {CELL}")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        raise SizingError("PDK_ROOT is not set")
    try:
        netlist_text = NETLIST.read_text()
    except OSError as error:
        raise SizingError(f"{NETLIST}: {error.strerror}") from None
    source = NETLIST.relative_to(ROOT)

    points = sweep(netlist_text, source, arguments.jobs)
    chosen = pick(points)

    drawn = drawn_widths(netlist_text, source)
    drawn_delays = measure(RUNS / "drawn", sized_netlist(netlist_text, source),
                           f"schematic as drawn ({source})")

    # second method: Python interpolation of a finer-step waveform
    label = f"check at Wset {chosen[0]:.2f} um, Wreset {chosen[1]:.2f} um"
    folder = RUNS / "check"
    text, log = run_deck(folder, sized_netlist(netlist_text, source, chosen[0], chosen[1]),
                         label, f"{CHECK_STEP_PS}p")
    check = (chosen[2], wave_data_delay(printed_wave(text, log), log))

    write_report(points, chosen, drawn, drawn_delays, check)

    ps = 1e12
    print(f"pick: Wset {chosen[0]:.2f} um, Wreset {chosen[1]:.2f} um, "
          f"DATA {chosen[2] * ps:.1f} ps, spacer {chosen[3] * ps:.1f} ps, "
          f"mismatch {mismatch(chosen[2], chosen[3]):.1%}")
    print(f"drawn: Wset {drawn[0]:.2f} um, Wreset {drawn[1]:.2f} um, "
          f"DATA {drawn_delays[0] * ps:.1f} ps, spacer {drawn_delays[1] * ps:.1f} ps")
    print(f"check: DATA {check[1] * ps:.2f} ps (waveform) against {check[0] * ps:.2f} ps (.meas)")
    print(f"wrote {REPORT.relative_to(ROOT)}")

    confirm(*check, label)
    if abs(drawn[0] - chosen[0]) > 1e-6 or abs(drawn[1] - chosen[1]) > 1e-6:
        raise SizingError(f"cells/{CELL}/{CELL}.sch draws Wset {drawn[0]:.2f} um, "
                          f"Wreset {drawn[1]:.2f} um, but the sweep picks "
                          f"{chosen[0]:.2f} um, {chosen[1]:.2f} um")


if __name__ == "__main__":
    try:
        main()
    except SizingError as error:
        print(f"th22_sizing: {error}", file=sys.stderr)
        sys.exit(1)
