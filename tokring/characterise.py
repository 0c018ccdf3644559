# ------------------------------------------------------------------
# characterise.py    Timing, power and pin capacitance from ngspice
# ------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import os
import re
import shutil
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from tokring import files, function, spice

# ------------------------------------------------------------------
# Grid, thresholds and run limits
# ------------------------------------------------------------------

SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

DELAY_SHARE      = 0.5
SLEW_LOW_SHARE   = 0.2
SLEW_HIGH_SHARE  = 0.8
LEAD_NS          = 0.1       # quiet time before the first edge
QUICK_SLEW_NS    = 0.05      # side inputs, which are never measured
WALK_SETTLE_NS   = 1.0       # from the side inputs' ramp to the measured ramp
PILOT_SETTLE_NS  = 1.0       # after each ramp of a pilot, plus the load's share below
PILOT_SETTLE_NS_PER_PF = 30.0
LEAST_SETTLE_NS  = 0.3       # from a measured ramp's end to its window's last fifth
SETTLE_MARGIN    = 1.25      # a predicted window is this much longer than the pilots need
SETTLED_SHARE    = 0.05      # an output this close to its rail has left it or reached it
BAND_SHARE       = 0.0005    # an output this close to its level for the rest of a window has settled
STANDING_SHARE   = 0.2       # tail of a window that gives the standing current, in which it must have settled
CHARGE_SHARE     = 0.01      # a source's current has settled once its drift moves the edge's charge by less,
CHARGE_FLOOR_FC  = 0.01      # or by less than this
MOST_TRIES       = 4         # runs of one point, its window doubled after each that has not settled
MOST_STEPS       = 40000     # time points of one transient
MAX_STEP_NS      = 0.05
FIRST_STEP_NS    = 0.02      # the transient's step argument; ngspice starts at a hundredth of it
CAPACITANCE_SLEW_NS = SLEWS_NS[0]   # pin capacitance comes from the fastest edges alone
OPTIONS          = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12"

MODEL_LIBRARY = "cornerMOSlv.lib"
MODEL_SECTION = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class CharacterisationError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


def read_corners(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacterisationError(f"{path}: {error.strerror}") from None
    try:
        entries = tomllib.loads(text).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    corners = []
    for entry in entries:
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise CharacterisationError(f"{path}: corner {entry.get('name', '?')} needs name, process, vdd and temp") from None
        if corners[-1].process not in MODEL_SECTION:
            raise CharacterisationError(f"{path}: corner {corners[-1].name} has process {corners[-1].process!r}, which the kit's MOS library lacks")
    if not corners:
        raise CharacterisationError(f"{path}: no [[corner]]")
    return corners


def check_point(slew_ns, load_pf):
    """Refuse a point off the grid's range, where a table would be extrapolated."""
    if not SLEWS_NS[0] <= slew_ns <= SLEWS_NS[-1]:
        raise CharacterisationError(f"input slew {slew_ns:g} ns lies outside the grid, {SLEWS_NS[0]:g} to {SLEWS_NS[-1]:g} ns")
    if not LOADS_PF[0] <= load_pf <= LOADS_PF[-1]:
        raise CharacterisationError(f"load {load_pf:g} pF lies outside the grid, {LOADS_PF[0]:g} to {LOADS_PF[-1]:g} pF")


def ramp_ns(slew_ns):
    """Rail-to-rail time of a straight ramp whose 20% to 80% time is the slew."""
    return slew_ns / (SLEW_HIGH_SHARE - SLEW_LOW_SHARE)


# ------------------------------------------------------------------
# Stimulus: one input's DATA and spacer edges in one transient
# ------------------------------------------------------------------

@dataclasses.dataclass
class Event:
    moves:     tuple             # ((pin, level), ...), ramping together
    slew_ns:   float
    settle_ns: float             # from the end of the ramp to the start of the next
    outputs:   tuple             # output levels once the event has settled
    arc:       object = None     # the measured arc, or None for side inputs
    time_ns:   float = 0.0       # 50% crossing

    def describe(self):
        if self.arc:
            return self.arc.name
        return "side inputs " + ", ".join(f"{pin} to {level}" for pin, level in self.moves)

    @property
    def start_ns(self):
        return self.time_ns - ramp_ns(self.slew_ns) / 2

    @property
    def stop_ns(self):
        return self.time_ns + ramp_ns(self.slew_ns) / 2 + self.settle_ns


@dataclasses.dataclass
class Stimulus:
    start:   tuple               # input vector at the operating point
    outputs: tuple               # output levels held at the operating point
    events:  list

    @property
    def end_ns(self):
        return self.events[-1].stop_ns

    def retime(self):
        """Place each event after the one before has had its settling time."""
        now = LEAD_NS
        for event in self.events:
            event.time_ns = now + ramp_ns(event.slew_ns) / 2
            now = event.stop_ns
        return self


def pilot_settle_ns(load_pf):
    return PILOT_SETTLE_NS + PILOT_SETTLE_NS_PER_PF * load_pf


def side_vector(cell, arc, side_state):
    levels = dict(side_state)
    levels[arc.input] = int(arc.input_edge == "fall")
    return tuple(levels[name] for name in cell.inputs)


def route_into(cell, arc, side):
    """(forced state, [states after each single-input move]) that reaches the arc's side state.

    The transient starts at the forced state, whose operating point is unambiguous, and the side
    inputs then move, so that the cell has just reached its side state when the arc's input moves.
    """
    vector, at = side_vector(cell, arc, side), [output.name for output in cell.outputs].index(arc.output)
    before = int(arc.output_edge == "fall")
    entry = cell.enter(None, lambda state: state[0] == vector and state[1][at] == before, keep=(arc.input,))
    if entry is None:
        raise CharacterisationError(f"{cell.name}: no way into the side state {side} of {arc.name}")
    route, start = entry
    return start, route


def still(cell, state, moves):
    """True when moving the inputs of moves in any order, or together, leaves every output of state alone."""
    vector, outputs = state
    for count in range(1, len(moves) + 1):
        for subset in itertools.combinations(moves, count):
            changed = dict(subset)
            after = tuple(changed.get(name, level) for name, level in zip(cell.inputs, vector))
            if cell.step(outputs, after) != outputs:
                return False
    return True


def side_events(cell, state, route, load_pf):
    """Events for a route of single-input moves; each run of moves that moves no output ramps together."""
    groups = []
    for after in route:
        before = groups[-1][2] if groups else state
        moved = [(name, new) for name, old, new in zip(cell.inputs, before[0], after[0]) if old != new]
        if groups and groups[-1][0][1] == after[1] and still(cell, groups[-1][0], groups[-1][1] + moved):
            groups[-1] = (groups[-1][0], groups[-1][1] + moved, after)
        else:
            groups.append((before, moved, after))
    return [Event(tuple(moves), QUICK_SLEW_NS, WALK_SETTLE_NS if after[1] == before[1] else pilot_settle_ns(load_pf), after[1])
            for before, moves, after in groups]


def plan(cell, arc, side, slew_ns, load_pf, settle_ns=None):
    """Side inputs into the arc's side state from a forced state's operating point, then the arc's edge.

    settle_ns is the time left after the measured ramp; without it the edge gets a pilot's.
    """
    start, route = route_into(cell, arc, side)
    state = route[-1] if route else start
    flipped = tuple(1 - level if name == arc.input else level for name, level in zip(cell.inputs, state[0]))
    after = cell.step(state[1], flipped)
    at = [output.name for output in cell.outputs].index(arc.output)
    if after[at] != int(arc.output_edge == "rise"):
        raise CharacterisationError(f"{cell.name}: the function table does not move {arc.output} on {arc.name}")
    settle = pilot_settle_ns(load_pf) if settle_ns is None else settle_ns
    event = Event(((arc.input, flipped[cell.inputs.index(arc.input)]),), slew_ns, settle, after, arc)
    return Stimulus(start[0], start[1], side_events(cell, start, route, load_pf) + [event]).retime()


def split(cell, stimulus):
    """(walk, edge) of a stimulus from plan, for an edge that starts from the state at the end of a walk run once.

    The walk holds the side inputs' moves and ends LEAD_NS before the measured ramp would start; the edge starts
    from the inputs and outputs that the walk leaves, and its own LEAD_NS completes the side inputs' settling time.
    """
    *side, measured = stimulus.events
    levels = dict(zip(cell.inputs, stimulus.start))
    for event in side:
        levels.update(event.moves)
    walk = Stimulus(stimulus.start, stimulus.outputs, [dataclasses.replace(event) for event in side]).retime()
    if side:
        walk.events[-1].settle_ns -= LEAD_NS
        walk.retime()
    outputs = side[-1].outputs if side else stimulus.outputs
    edge = Stimulus(tuple(levels[name] for name in cell.inputs), outputs, [dataclasses.replace(measured)]).retime()
    return walk, edge


def pwl_points(cell, stimulus, vdd):
    """{input: PWL points as 'time value' text}."""
    found = {}
    for at, name in enumerate(cell.inputs):
        level = stimulus.start[at]
        points = [(0.0, level * vdd)]
        for event in stimulus.events:
            for pin, after in event.moves:
                if pin == name:
                    points += [(event.start_ns, level * vdd), (event.start_ns + ramp_ns(event.slew_ns), after * vdd)]
                    level = after
        found[name] = " ".join(f"{moment:.6f}n {volts:.6g}" for moment, volts in points)
    return found


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def header(title, corner, netlist):
    return [f"* {title}",
            f".lib {MODEL_LIBRARY} {MODEL_SECTION[corner.process]}",
            f".include {Path(netlist).resolve()}",
            f".temp {corner.temp:g}",
            f".option {OPTIONS}"]


def transient_deck(cell, corner, netlist, stimuli, loads_pf, stem, volts=None, state=False):
    """One transient for each point, each with its own stimulus, in one ngspice session.

    Every stimulus starts with the outputs at the same levels, which are nodeset with the nets that
    drive their inverters, as in the leakage deck. With volts, a {node: volts} of a walked state for
    each stimulus, every node of the cell is held at its value by .ic for the operating point instead;
    the values are parameters, which alterparam and reset change where a transient's state differs
    from the one before, and rusage is printed before each reset, which clears it. With state, each
    transient also writes every vector to STEM.N.state.txt.
    """
    if len({stimulus.outputs for stimulus in stimuli}) != 1:
        raise CharacterisationError(f"{cell.name}: the transients of one session must start with the outputs alike")
    ports = " ".join(name.lower() for name in [*cell.inputs, *(output.name for output in cell.outputs)])
    first = pwl_points(cell, stimuli[0], corner.vdd)
    inner = inverter_inputs(cell, netlist)
    lines = header(f"{cell.name} at {corner.name}", corner, netlist)
    lines += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    lines += [f"v{name.lower()} {name.lower()} 0 pwl({points})" for name, points in first.items()]
    lines += [f"cload_{output.name.lower()} {output.name.lower()} 0 {loads_pf[0]:g}p" for output in cell.outputs]
    lines += [f"xdut {ports} vdd vss {cell.name}"]
    if volts is None:
        lines += [f".nodeset v({output.name.lower()})={level * corner.vdd:g}" for output, level in zip(cell.outputs, stimuli[0].outputs)]
        lines += [f".nodeset v(xdut.{inner[output.name].lower()})={(1 - level) * corner.vdd:g}"
                  for output, level in zip(cell.outputs, stimuli[0].outputs) if output.name in inner]
    else:
        if len(volts) != len(stimuli) or len({tuple(sorted(state)) for state in volts}) != 1:
            raise CharacterisationError(f"{cell.name}: the walked states of one session must hold the same nodes")
        nodes = sorted(volts[0])
        lines += [f".param ic{at}={volts[0][node]:.9g}" for at, node in enumerate(nodes)]
        lines += [f".ic v({node})={{ic{at}}}" for at, node in enumerate(nodes)]
    probes = [f"v({name.lower()})" for name in cell.inputs] + [f"v({output.name.lower()})" for output in cell.outputs]
    probes += [f"i(v{name.lower()})" for name in cell.inputs] + ["i(vvdd)"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for at, (stimulus, load) in enumerate(zip(stimuli, loads_pf)):
        if volts is not None and at and volts[at] != volts[at - 1]:
            lines += ["rusage tranpoints trantime"]
            lines += [f"alterparam ic{k}={volts[at][node]:.9g}" for k, node in enumerate(nodes)] + ["reset"]
        lines += [f"alter @v{name.lower()}[pwl] = [ {points.replace('n ', 'e-9 ')} ]"
                  for name, points in pwl_points(cell, stimulus, corner.vdd).items()]
        lines += [f"alter cload_{output.name.lower()} = {load:g}p" for output in cell.outputs]
        lines += ["delete all", f"stop after {MOST_STEPS}",
                  f"tran {FIRST_STEP_NS:g}n {stimulus.end_ns:.6f}n 0 {MAX_STEP_NS:g}n",
                  f"wrdata {stem}.{at}.txt {' '.join(probes)}"]
        lines += [f"wrdata {stem}.{at}.state.txt all"] if state else []
        lines += ["destroy all"]
    lines += ["rusage tranpoints trantime", "quit", ".endc", ".end", ""]
    return "\n".join(lines), probes


def inverter_inputs(cell, netlist):
    """{output: the net that drives its inverter}, for outputs driven by exactly one gate net."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharacterisationError(f"{netlist}: {error.strerror}") from None
    body = re.search(rf"^\.subckt\s+{cell.name}\s.*?^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise CharacterisationError(f"{netlist}: no .subckt {cell.name}")
    found = {}
    for output in cell.outputs:
        gates = set()
        for line in body.group(0).splitlines():
            words = line.split()
            if len(words) > 5 and words[0][0] in "XxMm" and words[5].startswith("sg13_lv_") and output.name in (words[1], words[3]):
                gates.add(words[2])
        if len(gates) == 1:
            found[output.name] = gates.pop()
    return found


def leakage_deck(cell, corner, netlist, states):
    """One operating point of every stable state.

    The output and the net that drives its inverter are both nodeset, because a
    cell with wide hold networks can otherwise settle in the other held state.
    """
    ports = " ".join(name.lower() for name in [*cell.inputs, *(output.name for output in cell.outputs)])
    inner = inverter_inputs(cell, netlist)
    lines = header(f"{cell.name} leakage at {corner.name}", corner, netlist)
    prints = []
    for at, (vector, outputs) in enumerate(states):
        lines += [f".subckt state{at}", f"xdut {ports} vdd vss {cell.name}", f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
        lines += [f"v{name.lower()} {name.lower()} 0 {level * corner.vdd:g}" for name, level in zip(cell.inputs, vector)]
        lines += [".ends", f"x{at} state{at}"]
        lines += [f".nodeset v(x{at}.{output.name.lower()})={level * corner.vdd:g}" for output, level in zip(cell.outputs, outputs)]
        lines += [f".nodeset v(x{at}.xdut.{inner[output.name].lower()})={(1 - level) * corner.vdd:g}"
                  for output, level in zip(cell.outputs, outputs) if output.name in inner]
        prints += [f"let leak{at} = -{corner.vdd:g} * i(v.x{at}.vvdd)", f"print leak{at}"]
        prints += [f"let out{at}_{k} = v(x{at}.{output.name.lower()})" for k, output in enumerate(cell.outputs)]
        prints += [f"print out{at}_{k}" for k in range(len(cell.outputs))]
    lines += [".control", "set num_threads=1", "op", *prints, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------

def ngspice(folder, deck_name, deck):
    """Run one ngspice process with one thread; return its log and its wall and user time."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(deck)
    log = folder / (Path(deck_name).stem + ".log")
    status, wall, usage = spice.run(folder, deck_name, log)
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*Error|fatal", text, re.M | re.I):
        lines = [line for line in text.splitlines() if re.search("error|fatal", line, re.I)]
        raise CharacterisationError(f"ngspice failed in {log}: {(lines or ['exit status ' + str(status)])[0].strip()}")
    return text, {"wall_s": wall, "user_s": usage.ru_utime, "system_s": usage.ru_stime}


def row_values(path, number, line, width):
    """The width finite numbers of line number of a wrdata file; anything else raises, naming the line."""
    try:
        values = [float(word) for word in line.split()]
    except ValueError:
        values = []
    if len(values) != width or not np.isfinite(values).all():
        raise CharacterisationError(f"{path}:{number}: unreadable row {line.strip()[:60]!r}")
    return values


def read_waves(path, probes, end_ns):
    """{probe: values} and time from a wrdata file, which must reach the transient's end."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: ngspice wrote no waveform")
    lines = path.read_text().splitlines()
    if not lines:
        raise CharacterisationError(f"{path}: empty waveform")
    names = lines[0].split()
    if names != ["time", *probes]:
        raise CharacterisationError(f"{path}:1: expected the columns time {' '.join(probes)}, found {lines[0].strip()!r}")
    rows = [row_values(path, number, line, len(names)) for number, line in enumerate(lines[1:], 2)]
    data = np.array(rows).T
    if data.shape[1] < 2 or np.any(np.diff(data[0]) <= 0):
        raise CharacterisationError(f"{path}: time does not rise")
    if data[0, -1] < end_ns * 1e-9 * (1 - 1e-6):
        raise CharacterisationError(f"{path}: the transient stopped at {data[0, -1] * 1e9:.4g} ns of {end_ns:.4g} ns, "
                                    f"within its bound of {MOST_STEPS} steps")
    return data[0], dict(zip(probes, data[1:]))


def read_state(path, cell):
    """{node: volts} at the last time point of a wrdata file of every vector, for the cell's own nodes.

    Kept: the outputs and the nodes inside the cell. Left out: time, the inputs, the supplies, branch
    currents and the devices' internal nodes (names with #), which the operating point sets from the rest.
    """
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: ngspice wrote no state")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise CharacterisationError(f"{path}: no time point")
    names = lines[0].split()
    values = row_values(path, len(lines), lines[-1], len(names))
    outputs = {output.name.lower() for output in cell.outputs}
    found = {name: value for name, value in zip(names, values)
             if name in outputs or (name.startswith("xdut.") and "#" not in name)}
    missing = outputs - set(found)
    if missing or len(found) == len(outputs):
        raise CharacterisationError(f"{path}:1: no column for {', '.join(sorted(missing)) or 'any node inside the cell'}")
    return found


# ------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------

def crossing(times, values, level, rising, start, stop):
    """The last time in [start, stop] at which values cross level in the given sense, or None."""
    inside = (times >= start) & (times <= stop)
    at = np.flatnonzero(inside[:-1] & inside[1:])
    if not at.size:
        return None
    before, after = values[at] - level, values[at + 1] - level
    hits = at[(before < 0) & (after >= 0)] if rising else at[(before > 0) & (after <= 0)]
    if not hits.size:
        return None
    k = hits[-1]
    share = (level - values[k]) / (values[k + 1] - values[k])
    return float(times[k] + share * (times[k + 1] - times[k]))


def integral(times, flowing, start, stop):
    """Integral of a sampled quantity over [start, stop], straight between time points.

    Only time points before stop count, and the last of them holds to stop, because a time point
    at or just after stop may already carry the next edge.
    """
    earlier = times < stop
    if not earlier.any() or start >= stop:
        raise CharacterisationError("no time point before the window's end")
    known, values = times[earlier], flowing[earlier]
    grid = np.concatenate(([start], known[known > start], [stop]))
    return float(np.trapezoid(np.interp(grid, known, values), grid))


def standing(times, current, start, stop, load=None):
    """Mean current that the source delivers over [start, stop], less the load's own current.

    load is (capacitance in F, output voltage samples) for a supply that charges the load; the load
    draws C times the output's rise over the span.
    """
    flowing = integral(times, -current, start, stop)
    if load is not None:
        capacitance, volts = load
        flowing -= capacitance * float(np.interp(stop, times, volts) - np.interp(start, times, volts))
    return flowing / (stop - start)


def charge(times, current, start, stop, load=None):
    """Charge that the source delivers in [start, stop], less its standing current.

    The standing current is the mean over the last fifth of the window, where the cell has settled,
    without the load's own current there (see standing).
    """
    tail = stop - STANDING_SHARE * (stop - start)
    return integral(times, -current, start, stop) - standing(times, current, tail, stop, load) * (stop - start)


def drifting(times, current, start, stop, load=None):
    """Charge by which the standing current of the tail's two halves differ over the whole window."""
    tail = stop - STANDING_SHARE * (stop - start)
    middle = (tail + stop) / 2
    return abs(standing(times, current, tail, middle, load) - standing(times, current, middle, stop, load)) * (stop - start)


def settled_at(times, values, level, band, start, stop):
    """Time from which values stay within band of level up to stop, or None if they are outside it at stop.

    The time is interpolated between the last time point outside the band and the next.
    """
    inside = np.flatnonzero((times >= start) & (times <= stop))
    if not inside.size:
        raise CharacterisationError("no time point inside the window")
    away = np.abs(values[inside] - level) - band
    if away[-1] > 0:
        return None
    outside = np.flatnonzero(away > 0)
    if not outside.size:
        return float(times[inside[0]])
    k = inside[outside[-1]]
    share = away[outside[-1]] / (away[outside[-1]] - away[outside[-1] + 1])
    return float(times[k] + share * (times[k + 1] - times[k]))


def sources(cell, corner, event, load_pf, waves):
    """[(name, current samples, load or None)] of the supply, and of the moving input where its charge is measured."""
    rising = event.arc.output_edge == "rise"
    load = (load_pf * 1e-12, waves[f"v({event.arc.output.lower()})"]) if rising else None
    found = [("VDD", waves["i(vvdd)"], load)]
    if event.slew_ns == CAPACITANCE_SLEW_NS:
        found.append((event.arc.input, waves[f"i(v{event.arc.input.lower()})"], None))
    return found


def unsettled(cell, corner, stimulus, load_pf, times, waves):
    """[(event index, what has not settled)] for events whose window may not end yet.

    A window may end once, over its last fifth, every output stays within BAND_SHARE of VDD of its
    level, and the standing current of each measured source differs between the two halves of that
    fifth by less than CHARGE_SHARE of the edge's charge over the whole window, or CHARGE_FLOOR_FC.
    """
    found = []
    for at, event in enumerate(stimulus.events):
        start, stop = event.start_ns * 1e-9, event.stop_ns * 1e-9
        tail = stop - STANDING_SHARE * (stop - start)
        for output, level in zip(cell.outputs, event.outputs):
            reached = settled_at(times, waves[f"v({output.name.lower()})"], level * corner.vdd,
                                 BAND_SHARE * corner.vdd, start, stop)
            if reached is None or reached > tail:
                found.append((at, output.name))
                break
        else:
            for name, current, load in sources(cell, corner, event, load_pf, waves) if event.arc else []:
                allowed = max(CHARGE_SHARE * abs(charge(times, current, start, stop, load)), CHARGE_FLOOR_FC * 1e-15)
                if drifting(times, current, start, stop, load) > allowed:
                    found.append((at, f"the current of {name}"))
                    break
    return found


def measure(cell, corner, stimulus, load_pf, times, waves, where):
    """Delay, transition, energy, input charge and settling time of every measured event."""
    vdd, found = corner.vdd, []
    for event in stimulus.events:
        if event.arc is None:
            continue
        arc = event.arc
        rising = arc.output_edge == "rise"
        start, stop = event.start_ns * 1e-9, event.stop_ns * 1e-9
        output = waves[f"v({arc.output.lower()})"]
        name = f"{where}, {arc.name}"
        if abs(np.interp(start, times, output) - (0 if rising else vdd)) > SETTLED_SHARE * vdd:
            raise CharacterisationError(f"{name}: {arc.output} is not at its starting rail when {arc.input} moves")
        try:
            reached = settled_at(times, output, vdd if rising else 0.0, BAND_SHARE * vdd, start, stop)
        except CharacterisationError as error:
            raise CharacterisationError(f"{name}: {error}") from None
        if reached is None:
            raise CharacterisationError(f"{name}: {arc.output} does not settle before the next edge")
        middle = crossing(times, output, DELAY_SHARE * vdd, rising, start, stop)
        low = crossing(times, output, SLEW_LOW_SHARE * vdd, rising, start, stop)
        high = crossing(times, output, SLEW_HIGH_SHARE * vdd, rising, start, stop)
        if None in (middle, low, high):
            raise CharacterisationError(f"{name}: {arc.output} never crosses its thresholds")
        try:
            (_, supply, load), *pin = sources(cell, corner, event, load_pf, waves)
            supplied = vdd * charge(times, supply, start, stop, load)
            pin_charge = charge(times, pin[0][1], start, stop) if pin else float("nan")
        except CharacterisationError as error:
            raise CharacterisationError(f"{name}: {error}") from None
        energy = supplied - (load_pf * 1e-12 * vdd ** 2 if rising else 0.0)
        found.append({"arc": arc.name, "delay_ns": (middle - event.time_ns * 1e-9) * 1e9,
                      "transition_ns": abs(high - low) * 1e9, "energy_pj": energy * 1e12,
                      "capacitance_pf": abs(pin_charge) / vdd * 1e12, "input_edge": arc.input_edge,
                      "settle_ns": reached * 1e9 - event.time_ns})
    return found


def ngspice_usage(text):
    """Time points and analysis seconds of a session's transients, from ngspice's rusage, summed over its prints.

    A session that changes its walked state prints rusage before each reset, which clears it.

    ngspice's analysis time is elapsed time, so it exceeds the process's CPU time when cores are shared.
    """
    points = re.findall(r"^Transient timepoints\s*=\s*(\d+)", text, re.M)
    seconds = re.findall(r"^Transient analysis time\s*=\s*(\S+)", text, re.M)
    try:
        if not points or len(points) != len(seconds):
            raise ValueError
        return {"timepoints": sum(int(value) for value in points), "analysis_s": sum(float(value) for value in seconds)}
    except ValueError:
        raise CharacterisationError("ngspice printed no transient usage") from None


# ------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------

@dataclasses.dataclass
class Point:
    arc:     object
    side:    tuple         # the side inputs' levels, as (name, level) pairs
    slew_ns: float
    load_pf: float


@dataclasses.dataclass
class Job:
    cell:    object
    corner:  Corner
    netlist: Path
    folder:  Path
    points:  list          # [Point], all starting with the outputs at the same levels
    tag:     str
    settles: object = None # settles(point) after the ramp, or None for a pilot's
    volts:   object = None # {(arc name, side): {node: volts}} at the end of each walk, from which the
                           # points' edges start; None runs the walk in each point's own transient
    walk:    bool = False  # run only each point's walk, and give {node: volts} at its end

    def where(self, point):
        if self.walk:
            return f"{self.cell.name} at {self.corner.name}, the side inputs' moves of {point.arc.name}"
        return (f"{self.cell.name} at {self.corner.name}, slew {point.slew_ns:g} ns, load {point.load_pf:g} pF, "
                f"{point.arc.name}")

    def run(self):
        """[measurement of each point], [one record per ngspice run].

        A point whose output has not settled before the tail of its window is run again with the
        window doubled, at most MOST_TRIES times in all.
        """
        for point in self.points:
            check_point(point.slew_ns, point.load_pf)
        stimuli = [plan(self.cell, point.arc, dict(point.side), point.slew_ns, point.load_pf,
                        None if self.settles is None else self.settles(point)) for point in self.points]
        if self.walk or self.volts is not None:
            stimuli = [split(self.cell, stimulus)[0 if self.walk else 1] for stimulus in stimuli]
        results, records, waiting = [None] * len(self.points), [], list(range(len(self.points)))
        for attempt in range(MOST_TRIES):
            started = time.thread_time()
            try:
                volts = None if self.volts is None else [self.volts[self.points[k].arc.name, self.points[k].side]
                                                          for k in waiting]
                deck, probes = transient_deck(self.cell, self.corner, self.netlist, [stimuli[k] for k in waiting],
                                              [self.points[k].load_pf for k in waiting], "point", volts, self.walk)
                log, timing = ngspice(self.folder, "tran.spice", deck)
                timing |= ngspice_usage(log)
            except CharacterisationError as error:
                arcs = sorted({self.points[k].arc.name for k in waiting})
                raise CharacterisationError(f"{self.cell.name} at {self.corner.name}, {' and '.join(arcs)}: {error}") from None
            again = []
            for at, k in enumerate(waiting):
                point, stimulus, where = self.points[k], stimuli[k], self.where(self.points[k])
                try:
                    times, waves = read_waves(self.folder / f"point.{at}.txt", probes, stimulus.end_ns)
                    check_start(self.cell, self.corner, stimulus, waves)
                    late = unsettled(self.cell, self.corner, stimulus, point.load_pf, times, waves)
                    state = read_state(self.folder / f"point.{at}.state.txt", self.cell) if self.walk and not late else None
                except CharacterisationError as error:
                    raise CharacterisationError(f"{where}: {error}") from None
                if not late:
                    results[k] = state if self.walk else measure(self.cell, self.corner, stimulus, point.load_pf, times,
                                                                 waves, where)[0]
                    continue
                event = stimulus.events[late[0][0]]
                if attempt + 1 == MOST_TRIES:
                    raise CharacterisationError(f"{where}: {late[0][1]} has not settled after {event.describe()} before the last "
                                                f"{STANDING_SHARE:.0%} of a {event.stop_ns - event.start_ns:.4g} ns window, "
                                                f"after {MOST_TRIES} runs")
                event.settle_ns += event.stop_ns - event.start_ns
                stimulus.retime()
                again.append(k)
            records.append(timing | {"points": len(waiting), "job": self.tag if not attempt else f"{self.tag} again {attempt}",
                                     "span_ns": sum(stimuli[k].end_ns for k in waiting),
                                     "python_s": time.thread_time() - started})
            waiting = again
            if not waiting:
                break
        return results, records


def levels(cell, outputs):
    return "&".join(output.name if level else f"!{output.name}" for output, level in zip(cell.outputs, outputs))


def by_start(cell, points):
    """{output levels held at the start: [points]}, since one ngspice session holds one set of nodesets."""
    groups = {}
    for point in points:
        start, _ = route_into(cell, point.arc, dict(point.side))
        groups.setdefault(start[1], []).append(point)
    return groups


def check_start(cell, corner, stimulus, waves):
    """The operating point must hold the starting state's outputs."""
    for output, level in zip(cell.outputs, stimulus.outputs):
        volts = waves[f"v({output.name.lower()})"][0]
        if abs(volts - level * corner.vdd) > SETTLED_SHARE * corner.vdd:
            raise CharacterisationError(f"the operating point lost the held state: {output.name} is {volts:.3g} V "
                                        f"where {cell.state_when((stimulus.start, stimulus.outputs))} holds it at {level * corner.vdd:g} V")


def pool(jobs, workers):
    """Run every job; the first failure stops the whole run, naming its point."""
    results = [None] * len(jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as executor:
        futures = {executor.submit(job.run): at for at, job in enumerate(jobs)}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except CharacterisationError:
                for other in futures:
                    other.cancel()
                raise
    return results


def slowest(candidates, delays):
    """Index of the side state with the greatest delay, each point's delays scaled by that point's greatest.

    delays[k] lists the delays of candidate k at the extreme grid points.
    """
    if not candidates or len(delays) != len(candidates):
        raise CharacterisationError("no side state to choose from")
    columns = np.array(delays, float)
    scores = (columns / columns.max(axis=0)).sum(axis=1)
    return int(np.argmax(scores))


EXTREMES = ((SLEWS_NS[0], LOADS_PF[0]), (SLEWS_NS[-1], LOADS_PF[-1]))


def run_points(cell, corner, netlist, folder, points, name, settles, workers, records, walked):
    """[measurement of each point], each edge starting from the end of its arc's walk into its side state.

    The side inputs' moves into each (arc, side state) run once, and walked keeps {(arc name, side): {node: volts}}
    of their ends for later calls, or None where no side input moves. The points then run in one ngspice session
    for each level that the outputs start from, ordered by (arc, side state), so that the session changes its .ic
    values only where the walk changes; where no side input moves, they start from the forced state's operating
    point. The walks share sessions in the same way.
    """
    arcs = {arc.name: arc for arc in cell.arcs()}
    keys = list(dict.fromkeys((point.arc.name, point.side) for point in points if (point.arc.name, point.side) not in walked))
    moving = []
    for arc_name, side in keys:
        walker = Point(arcs[arc_name], side, SLEWS_NS[0], LOADS_PF[0])
        if split(cell, plan(cell, walker.arc, dict(side), walker.slew_ns, walker.load_pf))[0].events:
            moving.append(walker)
        else:
            walked[arc_name, side] = None
    jobs = [Job(cell, corner, netlist, folder / f"walks_{at}", group, f"walks from {levels(cell, outputs)}", walk=True)
            for at, (outputs, group) in enumerate(by_start(cell, moving).items())]
    for job, (states, runs) in zip(jobs, pool(jobs, workers)):
        records.extend(runs)
        walked.update(((point.arc.name, point.side), state) for point, state in zip(job.points, states))
    order = {key: at for at, key in enumerate(dict.fromkeys((point.arc.name, point.side) for point in points))}
    jobs = []
    for at, (outputs, group) in enumerate(by_start(cell, points).items()):
        group = sorted(group, key=lambda point: order[point.arc.name, point.side])
        states = {walked[point.arc.name, point.side] is None for point in group}
        if len(states) != 1:
            raise CharacterisationError(f"{cell.name}: points from {levels(cell, outputs)} mix walked and unwalked side states")
        jobs.append(Job(cell, corner, netlist, folder / f"{name}_{at}", group, f"{name} from {levels(cell, outputs)}", settles,
                        None if states == {True} else walked))
    measured = {}
    for job, (results, runs) in zip(jobs, pool(jobs, workers)):
        records.extend(runs)
        measured.update(((point.arc.name, point.side, point.slew_ns, point.load_pf), found)
                        for point, found in zip(job.points, results))
    return [measured[point.arc.name, point.side, point.slew_ns, point.load_pf] for point in points]


def pilots(cell, corner, netlist, folder, workers, records, walked):
    """{arc name: [[measurement at each extreme grid point] for each side state]}, with a pilot's windows.

    Every side state of every arc is run at the two extreme grid points (18.6 ps with 1 fF, and
    2507.4 ps with 300 fF).
    """
    points = [Point(arc, tuple(side.items()), slew, load)
              for arc in cell.arcs() for side in arc.side_states for slew, load in EXTREMES]
    results = run_points(cell, corner, netlist, folder, points, "pilots", None, workers, records, walked)
    measured = {(point.arc.name, point.side, point.slew_ns, point.load_pf): found for point, found in zip(points, results)}
    return {arc.name: [[measured[arc.name, tuple(side.items()), slew, load] for slew, load in EXTREMES]
                       for side in arc.side_states] for arc in cell.arcs()}


def choose_states(cell, tried):
    """{arc name: index of its slowest side state}, from the pilots' delays."""
    chosen = {}
    for arc in cell.arcs():
        delays = [[entry["delay_ns"] for entry in points] for points in tried[arc.name]]
        chosen[arc.name] = slowest(arc.side_states, delays)
    return chosen


def settle_model(pilot):
    """settles(slew, load) after a measured ramp, from an arc's settling times at the two extreme points.

    The time from the input's 50% crossing to the settled output is taken as straight in the load between the
    pilots, and the window is made long enough for it, with a margin, and for the ramp, with LEAST_SETTLE_NS, to end
    before the window's last fifth.
    """
    (_, light_load), (_, heavy_load) = EXTREMES
    light, heavy = (entry["settle_ns"] for entry in pilot)

    def settles(slew_ns, load_pf):
        share = (load_pf - light_load) / (heavy_load - light_load)
        after_middle = max(0.0, light + (heavy - light) * share)
        ramp = ramp_ns(slew_ns)
        window = max(ramp + LEAST_SETTLE_NS, SETTLE_MARGIN * (ramp / 2 + after_middle)) / (1 - STANDING_SHARE)
        return window - ramp
    return settles


KEYS = ("delay_ns", "transition_ns", "energy_pj", "capacitance_pf")


def grid_points(cell, chosen):
    """[Point] of every table entry that the pilots have not run: each arc in its chosen side state."""
    return [Point(arc, tuple(arc.side_states[chosen[arc.name]].items()), slew, load)
            for arc in cell.arcs() for slew in SLEWS_NS for load in LOADS_PF if (slew, load) not in EXTREMES]


def pilot_tables(cell, tried, chosen):
    """{arc name: {key: table}} holding the chosen side state's pilots at the extreme points, the rest NaN.

    A pilot is the same edge from the same history as the grid's point, in a longer window; the window
    ends once the output and the currents have settled either way, so the grid does not run it again.
    """
    tables = {arc.name: {key: np.full((len(SLEWS_NS), len(LOADS_PF)), np.nan) for key in KEYS} for arc in cell.arcs()}
    for arc in cell.arcs():
        for (slew, load), found in zip(EXTREMES, tried[arc.name][chosen[arc.name]]):
            for key in KEYS:
                tables[arc.name][key][SLEWS_NS.index(slew), LOADS_PF.index(load)] = found[key]
    return tables


def characterise(cell, corner, netlist, folder, workers):
    records, started, walked = [], time.monotonic(), {}
    tried = pilots(cell, corner, netlist, folder, workers, records, walked)
    chosen = choose_states(cell, tried)
    models = {arc.name: settle_model(tried[arc.name][chosen[arc.name]]) for arc in cell.arcs()}
    points = grid_points(cell, chosen)
    results = run_points(cell, corner, netlist, folder, points, "grid",
                         lambda point: models[point.arc.name](point.slew_ns, point.load_pf), workers, records, walked)
    tables = pilot_tables(cell, tried, chosen)
    for point, found in zip(points, results):
        for key in KEYS:
            tables[point.arc.name][key][SLEWS_NS.index(point.slew_ns), LOADS_PF.index(point.load_pf)] = found[key]
    arcs = []
    capacitance = {}
    for arc in cell.arcs():
        entry = tables[arc.name]
        if any(np.isnan(entry[key]).any() for key in KEYS[:3]) \
                or np.isnan(entry["capacitance_pf"][SLEWS_NS.index(CAPACITANCE_SLEW_NS)]).any():
            raise CharacterisationError(f"{cell.name} at {corner.name}: {arc.name} lacks grid points")
        arcs.append({"input": arc.input, "output": arc.output, "input_edge": arc.input_edge, "output_edge": arc.output_edge,
                     "sense": arc.sense, "when": arc.when, "side_state": arc.side_states[chosen[arc.name]],
                     "side_states_tried": len(arc.side_states),
                     **{key: rounded(entry[key]) for key in KEYS[:3]}})
        # Charge over swing with the fastest edge, as a driver sees it, over every load
        capacitance.setdefault(arc.input, {})[arc.input_edge] = \
            float(np.mean(entry["capacitance_pf"][SLEWS_NS.index(CAPACITANCE_SLEW_NS)]))
    leakage = leakages(cell, corner, netlist, folder / "leakage", records)
    return {"generator": "tokring.characterise", "cell": cell.name, "corner": dataclasses.asdict(corner),
            "netlist": str(netlist), "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF), "arcs": arcs,
            "capacitance_pf": {pin: {edge: round(value, 9) for edge, value in edges.items()} for pin, edges in capacitance.items()},
            "leakage_pw": leakage}, records, time.monotonic() - started


def rounded(table):
    return [[float(f"{value:.6g}") for value in row] for row in table]


def leakages(cell, corner, netlist, folder, records):
    states = cell.stable_states()
    text, timing = ngspice(folder, "leakage.spice", leakage_deck(cell, corner, netlist, states))
    records.append(timing | {"points": len(states), "job": "leakage"})
    values = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    found = []
    for at, state in enumerate(states):
        where = f"{cell.name} at {corner.name}, leakage in {cell.state_when(state)}"
        try:
            watts = float(values[f"leak{at}"])
            levels = [float(values[f"out{at}_{k}"]) for k in range(len(cell.outputs))]
        except (KeyError, ValueError):
            raise CharacterisationError(f"{where}: no operating point in {folder / 'leakage.log'}") from None
        if any(abs(volts - level * corner.vdd) > SETTLED_SHARE * corner.vdd for volts, level in zip(levels, state[1])):
            raise CharacterisationError(f"{where}: the operating point lost the held state")
        found.append({"when": cell.state_when(state), "value": float(f"{watts * 1e12:.6g}")})
    return found


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def cores():
    return len(os.sched_getaffinity(0))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise one leaf at every corner with ngspice")
    parser.add_argument("cell")
    parser.add_argument("--netlist", required=True, help="netlist that signoff extract wrote")
    parser.add_argument("--limits", required=True, help="TOML file with the [[corner]] entries")
    parser.add_argument("--out", required=True, help="folder for CORNER.json and the run folders")
    parser.add_argument("--functions", default=function.TABLE)
    parser.add_argument("--jobs", type=int, default=cores())
    args = parser.parse_args(argv)
    out = Path(args.out)
    for stale in out.glob("*.json"):
        stale.unlink()
    try:
        cell = function.cell(args.cell, args.functions)
        corners = read_corners(args.limits)
        if not Path(args.netlist).is_file():
            raise CharacterisationError(f"{args.netlist}: no such netlist")
        for corner in corners:
            folder = out / corner.name
            shutil.rmtree(folder, ignore_errors=True)
            result, records, wall = characterise(cell, corner, Path(args.netlist), folder, args.jobs)
            files.replace(out / f"{corner.name}.json", json.dumps(result, indent=1) + "\n")
            files.replace(out / f"{corner.name}.runs.txt", runs_text(cell, corner, records, wall, args.jobs))
            print(summary(cell, corner, records, wall))
    except (CharacterisationError, function.FunctionError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


def summary(cell, corner, records, wall):
    table = len(cell.arcs()) * len(SLEWS_NS) * len(LOADS_PF)
    pilot = sum(record["points"] for record in records if record["job"].startswith("pilot") and " again " not in record["job"])
    again = sum(record["points"] for record in records if " again " in record["job"])
    core = sum(record["user_s"] + record["system_s"] for record in records)
    return (f"{cell.name} {corner.name}: {len(records)} ngspice runs, {table} table points, {pilot} pilot points, "
            f"{again} points run again, {core:.1f} core-s ({core / max(table, 1):.3f} a table point), wall {wall:.1f} s")


def runs_text(cell, corner, records, wall, workers):
    """One line per ngspice run: its points, times, time points and simulated span, and the Python time of its job."""
    columns = ("points", "wall_s", "user_s", "system_s", "analysis_s", "timepoints", "span_ns", "python_s")
    lines = [f"# Generated by tokring.characterise: ngspice runs of {cell.name} at {corner.name}",
             f"# {workers} workers; {summary(cell, corner, records, wall)}",
             f"# {'job':<36} " + " ".join(f"{name:>10}" for name in columns)]
    for record in records:
        values = []
        for name in columns:
            value = record.get(name)
            values.append(f"{'-':>10}" if value is None else f"{value:>10}" if isinstance(value, int) else f"{value:>10.3f}")
        lines.append(f"{record['job']:<38} " + " ".join(values))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
