# ------------------------------------------------------------------
# blockreport.py    Floorplan, cell and timing summary of nclp_demo
# ------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from tokring import files
from tokring.handshake import PERIOD_NS

SINGLE = {
    "die_um":          [float] * 4,
    "core_um":         [float] * 4,
    "rows":            [int],
    "clock_buffers":   [int],
    "period_ns":       [float],
    "setup_slack_ns":  [float],
    "hold_slack_ns":   [float],
    "setup_tns_ns":    [float],
    "slew_violations": [int],
    "cap_violations":  [int],
    "loop_cuts":       [int],
    "handshake_paths": [int],
    "adder_paths":     [int],
    "unconstrained_endpoints": [int],
}

# The flow prints its slack with two decimals
FLOW_AGREEMENT_NS = 0.01
CORE_MIN_UM       = 100.0
FINITE_NS         = 1e6

# Inputs of the first synchroniser flops, whose paths are false
ASYNCHRONOUS = {"ack_sync1/D", "rin_sync1/D", "done_sync1/D"}

# The acknowledge arcs on which OpenSTA may cut a loop, each of which the SDC
# disables: a TH22's B input and the A input of the NOR that inverts an inner
# acknowledge
ACKNOWLEDGE = {"nclp_th22_1": ("B", "Y"), "sg13g2_nor2_1": ("A", "Y")}

KINDS = ("NCL+ leaves", "flip-flops", "clock buffers", "buffers and inverters",
         "logic gates", "tie cells", "fill cells")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def parse(text, source):
    """Values of the summary that summary.tcl writes; a line it can't read raises."""
    values = {"cell": {}, "loop_cut": [], "unconstrained": []}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        key, rest = fields[0], fields[1:]
        where = f"{source}:{number}"

        if key == "loop_cut":
            if len(rest) != 5 or rest[4] not in ("disabled", "enabled"):
                raise ReportError(f"{where}: loop_cut needs a master, an instance, two pins "
                                  f"and disabled or enabled")
            values["loop_cut"].append(tuple(rest))
            continue

        if key == "unconstrained":
            if len(rest) != 1:
                raise ReportError(f"{where}: unconstrained needs one pin")
            values["unconstrained"].append(rest[0])
            continue

        if key == "cell":
            if len(rest) != 3:
                raise ReportError(f"{where}: a cell line needs a master, a count and an area")
            master = rest[0]
            if master in values["cell"]:
                raise ReportError(f"{where}: cell {master} is listed twice")
            values["cell"][master] = (convert(int, rest[1], where), convert(float, rest[2], where))
            continue

        if key not in SINGLE:
            raise ReportError(f"{where}: unknown key {key!r}")
        if key in values:
            raise ReportError(f"{where}: {key} is given twice")
        kinds = SINGLE[key]
        if len(rest) != len(kinds):
            raise ReportError(f"{where}: {key} needs {len(kinds)} values, not {len(rest)}")
        converted = [convert(kind, field, where) for kind, field in zip(kinds, rest)]
        values[key] = converted if len(kinds) > 1 else converted[0]

    missing = [key for key in SINGLE if key not in values]
    if missing:
        raise ReportError(f"{source}: no {', '.join(missing)}")
    if not values["cell"]:
        raise ReportError(f"{source}: no cell lines")
    if len(values["loop_cut"]) != values["loop_cuts"]:
        raise ReportError(f"{source}: loop_cuts is {values['loop_cuts']} but "
                          f"{len(values['loop_cut'])} cuts are listed")
    if len(values["unconstrained"]) != values["unconstrained_endpoints"]:
        raise ReportError(f"{source}: unconstrained_endpoints is {values['unconstrained_endpoints']} "
                          f"but {len(values['unconstrained'])} pins are listed")
    return values


def convert(kind, field, where):
    try:
        return kind(field)
    except ValueError:
        raise ReportError(f"{where}: {field!r} is not a number") from None


def flow_slack(text, source):
    """Worst setup slack that the flow's final report gives, in ns."""
    found = re.findall(r"^worst slack max (\S+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{source}: expected one 'worst slack max' line, found {len(found)}")
    return convert(float, found[0], source)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def kind(master):
    if master.startswith("nclp_"):
        return "NCL+ leaves"
    if re.match(r"sg13g2_(dfr|dll|dlh|sdf)", master):
        return "flip-flops"
    if re.match(r"sg13g2_(buf|inv)_", master):
        return "buffers and inverters"
    if master.startswith("sg13g2_tie"):
        return "tie cells"
    if master.startswith(("sg13g2_fill_", "sg13g2_decap_")):
        return "fill cells"
    return "logic gates"


def figures(values):
    """Cell counts by kind, placed area and utilisation of the core."""
    counts = dict.fromkeys(KINDS, 0)
    placed = 0.0
    for master, (count, area) in values["cell"].items():
        group = kind(master)
        counts[group] += count
        if group != "fill cells":
            placed += count * area

    # Clock buffers are counted by name, among the buffers
    clock = values["clock_buffers"]
    if clock > counts["buffers and inverters"]:
        raise ReportError(f"{clock} clock buffers but only "
                          f"{counts['buffers and inverters']} buffers and inverters")
    counts["clock buffers"] = clock
    counts["buffers and inverters"] -= clock

    x0, y0, x1, y1 = values["core_um"]
    core = (x1 - x0) * (y1 - y0)
    if core <= 0:
        raise ReportError(f"the core {values['core_um']} has no area")
    return counts, placed, core, placed / core


def check(values, flow):
    """Problems with the block's floorplan and typical timing, as a list of sentences."""
    problems = []
    x0, y0, x1, y1 = values["core_um"]
    if min(x1 - x0, y1 - y0) < CORE_MIN_UM:
        problems.append(f"the core is {x1 - x0:.2f} um by {y1 - y0:.2f} um, under {CORE_MIN_UM:.0f} um")
    if abs(values["period_ns"] - PERIOD_NS) > 1e-6:
        problems.append(f"the clock period is {values['period_ns']} ns, not the {PERIOD_NS} ns "
                        f"of the testbench")
    for key in ("setup_slack_ns", "hold_slack_ns", "setup_tns_ns"):
        if abs(values[key]) >= FINITE_NS:
            problems.append(f"{key.replace('_', ' ')} is {values[key]}, so nothing is timed")
    if values["setup_slack_ns"] < 0:
        problems.append(f"setup slack is {values['setup_slack_ns']} ns")
    if values["hold_slack_ns"] < 0:
        problems.append(f"hold slack is {values['hold_slack_ns']} ns")
    if values["setup_tns_ns"] < 0:
        problems.append(f"total negative setup slack is {values['setup_tns_ns']} ns")
    for key in ("slew_violations", "cap_violations"):
        if values[key] != 0:
            problems.append(f"{values[key]} {key.replace('_', ' ')}")
    if abs(values["setup_slack_ns"] - flow) > FLOW_AGREEMENT_NS:
        problems.append(f"setup slack is {values['setup_slack_ns']} ns here but "
                        f"{flow} ns in the flow's report")
    if values["handshake_paths"] != 0:
        problems.append(f"{values['handshake_paths']} timed paths run through the handshake")
    if values["adder_paths"] == 0:
        problems.append("no timed path runs through the adder")
    for master, instance, start, end, kind in values["loop_cut"]:
        if master not in ACKNOWLEDGE:
            problems.append(f"OpenSTA cut a loop outside the handshake, at {instance} "
                            f"({master}) {start} to {end}")
        elif kind != "disabled":
            problems.append(f"OpenSTA cut a loop at {instance} {start} to {end}, an arc that "
                            f"the constraints leave enabled")
        elif (start, end) != ACKNOWLEDGE[master]:
            problems.append(f"OpenSTA cut a loop at {instance} {start} to {end}, which is not "
                            f"the acknowledge arc {' to '.join(ACKNOWLEDGE[master])}")
    for pin in values["unconstrained"]:
        if pin not in ASYNCHRONOUS:
            problems.append(f"{pin} is not constrained")
    return problems


def write(out, values, flow, source):
    counts, placed, core, utilisation = figures(values)
    x0, y0, x1, y1 = values["core_um"]
    lines = [f"# Generated by tokring.blockreport from {source}",
             f"core_um          {x1 - x0:.2f} x {y1 - y0:.2f}",
             f"die_um           {values['die_um'][2]:.2f} x {values['die_um'][3]:.2f}",
             f"rows             {values['rows']}",
             f"placed_um2       {placed:.1f}",
             f"utilisation_pct  {100 * utilisation:.1f}",
             f"period_ns        {values['period_ns']:.3f}",
             f"setup_slack_ns   {values['setup_slack_ns']:.3f}",
             f"flow_slack_ns    {flow:.2f}",
             f"hold_slack_ns    {values['hold_slack_ns']:.3f}",
             f"loop_cuts        {values['loop_cuts']}",
             f"handshake_paths  {values['handshake_paths']}",
             f"adder_paths      {values['adder_paths']}"]
    lines += [f"cells            {count:5d}  {group}" for group, count in counts.items()]
    lines += [f"loop_cut         {' '.join(cut)}" for cut in values["loop_cut"]]
    lines += [f"unconstrained    {pin}" for pin in values["unconstrained"]]
    files.replace(out, "\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summary and timing check of the routed nclp_demo")
    parser.add_argument("summary", help="file written by block/nclp_demo/summary.tcl")
    parser.add_argument("flow_report", help="the flow's 6_finish.rpt")
    parser.add_argument("out")
    args = parser.parse_args(argv)

    Path(args.out).unlink(missing_ok=True)
    try:
        for path in (args.summary, args.flow_report):
            if not Path(path).is_file():
                raise ReportError(f"{path}: no such file")
        values = parse(Path(args.summary).read_text(), args.summary)
        flow = flow_slack(Path(args.flow_report).read_text(), args.flow_report)
        problems = check(values, flow)
        if problems:
            raise ReportError("; ".join(problems))
        write(args.out, values, flow, args.summary)
    except ReportError as error:
        print(f"tokring.blockreport: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
