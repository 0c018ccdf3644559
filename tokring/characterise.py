# ------------------------------------------------------------------
# characterise.py    Timing, power and pin capacitance from ngspice
# ------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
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
QUICK_SLEW_NS    = 0.05      # side inputs, which are never measured
LEAD_NS          = 0.2       # quiet time before the first edge
SETTLE_NS        = 1.0       # after each ramp, plus the load's share below
SETTLE_NS_PER_PF = 30.0
SETTLED_SHARE    = 0.05      # an output this close to its rail has settled
STANDING_SHARE   = 0.2       # tail of a window that gives the standing current
MOST_STEPS       = 40000     # time points of one transient
MAX_STEP_NS      = 0.05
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
    pin:      str
    level:    int
    slew_ns:  float
    arc:      object = None      # the measured arc, or None for a side input
    time_ns:  float = 0.0        # 50% crossing


@dataclasses.dataclass
class Stimulus:
    start:  tuple                # input vector at the operating point
    events: list
    end_ns: float


def side_vector(cell, arc, side_state):
    levels = dict(side_state)
    levels[arc.input] = int(arc.input_edge == "fall")
    return tuple(levels[name] for name in cell.inputs)


def plan(cell, arcs_and_states, slew_ns, load_pf):
    """Events that take the cell into each arc's side state and then move its input, in order."""
    index = {output.name: at for at, output in enumerate(cell.outputs)}
    state, events = None, []
    for arc, side_state in arcs_and_states:
        vector, at = side_vector(cell, arc, side_state), index[arc.output]
        before = int(arc.output_edge == "fall")

        def goal(candidate, vector=vector, at=at, before=before):
            return candidate[0] == vector and candidate[1][at] == before

        entry = cell.enter(state, goal, keep=(arc.input,))
        if entry is None:
            raise CharacterisationError(f"{cell.name}: no way {'from the last edge ' if state else ''}"
                                        f"into the side state of {arc.name}")
        route, before = entry
        if state is None:
            start = before[0]
        state = before
        for after in route:
            moved = [name for name, old, new in zip(cell.inputs, state[0], after[0]) if old != new]
            events.append(Event(moved[0], after[0][cell.inputs.index(moved[0])], QUICK_SLEW_NS))
            state = after
        flipped = tuple(1 - level if name == arc.input else level for name, level in zip(cell.inputs, state[0]))
        events.append(Event(arc.input, flipped[cell.inputs.index(arc.input)], slew_ns, arc))
        state = (flipped, cell.step(state[1], flipped))
        if state[1][at] != int(arc.output_edge == "rise"):
            raise CharacterisationError(f"{cell.name}: the function table does not move {arc.output} on {arc.name}")

    settle = SETTLE_NS + SETTLE_NS_PER_PF * load_pf
    now = LEAD_NS
    for event in events:
        now += ramp_ns(event.slew_ns) / 2
        event.time_ns = now
        now += ramp_ns(event.slew_ns) / 2 + settle
    return Stimulus(start, events, now)


def pwl_points(cell, stimulus, vdd):
    """{input: PWL points as 'time value' text}."""
    found = {}
    for at, name in enumerate(cell.inputs):
        level = stimulus.start[at]
        points = [(0.0, level * vdd)]
        for event in (event for event in stimulus.events if event.pin == name):
            half = ramp_ns(event.slew_ns) / 2
            points += [(event.time_ns - half, level * vdd), (event.time_ns + half, event.level * vdd)]
            level = event.level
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


def transient_deck(cell, corner, netlist, stimuli, loads_pf, stem):
    """One transient for each load, each with its own stimulus, in one ngspice session."""
    ports = " ".join(name.lower() for name in [*cell.inputs, *(output.name for output in cell.outputs)])
    first = pwl_points(cell, stimuli[0], corner.vdd)
    lines = header(f"{cell.name} at {corner.name}", corner, netlist)
    lines += [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    lines += [f"v{name.lower()} {name.lower()} 0 pwl({points})" for name, points in first.items()]
    lines += [f"cload_{output.name.lower()} {output.name.lower()} 0 {loads_pf[0]:g}p" for output in cell.outputs]
    lines += [f"xdut {ports} vdd vss {cell.name}"]
    probes = [f"v({name.lower()})" for name in cell.inputs] + [f"v({output.name.lower()})" for output in cell.outputs]
    probes += [f"i(v{name.lower()})" for name in cell.inputs] + ["i(vvdd)"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for at, (stimulus, load) in enumerate(zip(stimuli, loads_pf)):
        lines += [f"alter @v{name.lower()}[pwl] = [ {points.replace('n ', 'e-9 ')} ]"
                  for name, points in pwl_points(cell, stimulus, corner.vdd).items()]
        lines += [f"alter cload_{output.name.lower()} = {load:g}p" for output in cell.outputs]
        lines += ["delete all", f"stop after {MOST_STEPS}",
                  f"tran 1p {stimulus.end_ns:.6f}n 0 {MAX_STEP_NS:g}n",
                  f"wrdata {stem}.{at}.txt {' '.join(probes)}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), probes


def inverter_inputs(cell, netlist):
    """{output: the net that drives its inverter}, for outputs driven by exactly one gate net."""
    text = Path(netlist).read_text()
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
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(names) or not np.isfinite(values).all():
            raise CharacterisationError(f"{path}:{number}: unreadable row {line.strip()[:60]!r}")
        rows.append(values)
    data = np.array(rows).T
    if data.shape[1] < 2 or np.any(np.diff(data[0]) <= 0):
        raise CharacterisationError(f"{path}: time does not rise")
    if data[0, -1] < end_ns * 1e-9 * (1 - 1e-6):
        raise CharacterisationError(f"{path}: the transient stopped at {data[0, -1] * 1e9:.4g} ns of {end_ns:.4g} ns, "
                                    f"within its bound of {MOST_STEPS} steps")
    return data[0], dict(zip(probes, data[1:]))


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


def charge(times, current, start, stop):
    """Charge that the source delivers in [start, stop], less its standing current.

    The standing current is the mean over the last fifth of the window, where the cell has settled. The sample at
    stop itself is left out, since it may already carry the next edge.
    """
    grid = np.union1d(times[(times > start) & (times < stop)], [start, stop])
    flowing = -np.interp(grid, times, current)
    tail = (grid >= stop - STANDING_SHARE * (stop - start)) & (grid < stop)
    if tail.sum() < 2:
        raise CharacterisationError("too few time points to find the standing current")
    standing = float(np.trapezoid(flowing[tail], grid[tail]) / np.ptp(grid[tail]))
    return float(np.trapezoid(flowing - standing, grid))


def measure(cell, corner, stimulus, load_pf, times, waves, where):
    """Delay, transition, energy and input charge of every measured event."""
    vdd, found = corner.vdd, []
    events = stimulus.events
    for at, event in enumerate(events):
        if event.arc is None:
            continue
        arc = event.arc
        rising = arc.output_edge == "rise"
        half = ramp_ns(event.slew_ns) / 2
        start = (event.time_ns - half) * 1e-9
        stop = ((events[at + 1].time_ns - ramp_ns(events[at + 1].slew_ns) / 2) if at + 1 < len(events) else stimulus.end_ns) * 1e-9
        output = waves[f"v({arc.output.lower()})"]
        name = f"{where}, {arc.name}"
        if abs(np.interp(start, times, output) - (0 if rising else vdd)) > SETTLED_SHARE * vdd:
            raise CharacterisationError(f"{name}: {arc.output} is not at its starting rail when {arc.input} moves")
        if abs(np.interp(stop, times, output) - (vdd if rising else 0)) > SETTLED_SHARE * vdd:
            raise CharacterisationError(f"{name}: {arc.output} does not settle before the next edge")
        middle = crossing(times, output, DELAY_SHARE * vdd, rising, start, stop)
        low = crossing(times, output, SLEW_LOW_SHARE * vdd, rising, start, stop)
        high = crossing(times, output, SLEW_HIGH_SHARE * vdd, rising, start, stop)
        if None in (middle, low, high):
            raise CharacterisationError(f"{name}: {arc.output} never crosses its thresholds")
        try:
            supplied = vdd * charge(times, waves["i(vvdd)"], start, stop)
            pin_charge = charge(times, waves[f"i(v{arc.input.lower()})"], start, stop)
        except CharacterisationError as error:
            raise CharacterisationError(f"{name}: {error}") from None
        energy = supplied - (load_pf * 1e-12 * vdd ** 2 if rising else 0.0)
        found.append({"arc": arc.name, "delay_ns": (middle - event.time_ns * 1e-9) * 1e9,
                      "transition_ns": abs(high - low) * 1e9, "energy_pj": energy * 1e12,
                      "capacitance_pf": abs(pin_charge) / vdd * 1e12, "input_edge": arc.input_edge})
    return found


# ------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------

@dataclasses.dataclass
class Job:
    cell:    object
    corner:  Corner
    netlist: Path
    folder:  Path
    pairs:   list          # [(arc, side state)], measured in this order
    slew_ns: float
    loads:   list          # pF
    tag:     str

    def run(self):
        for load in self.loads:
            check_point(self.slew_ns, load)
        stimuli = [plan(self.cell, self.pairs, self.slew_ns, load) for load in self.loads]
        deck, probes = transient_deck(self.cell, self.corner, self.netlist, stimuli, self.loads, "point")
        arcs = " and ".join(arc.name for arc, _ in self.pairs)
        try:
            log, timing = ngspice(self.folder, "tran.spice", deck)
        except CharacterisationError as error:
            raise CharacterisationError(f"{self.cell.name} at {self.corner.name}, slew {self.slew_ns:g} ns, {arcs}: {error}") from None
        results = []
        for at, (stimulus, load) in enumerate(zip(stimuli, self.loads)):
            where = f"{self.cell.name} at {self.corner.name}, slew {self.slew_ns:g} ns, load {load:g} pF"
            try:
                times, waves = read_waves(self.folder / f"point.{at}.txt", probes, stimulus.end_ns)
            except CharacterisationError as error:
                raise CharacterisationError(f"{where}, {arcs}: {error}") from None
            results.append(measure(self.cell, self.corner, stimulus, load, times, waves, where))
        return results, timing | {"points": len(self.loads), "job": self.tag}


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


def arc_groups(cell):
    """[(input, output, arc whose input falls or None, arc whose input rises or None)]."""
    groups = {}
    for arc in cell.arcs():
        groups.setdefault((arc.input, arc.output), {})[arc.input_edge] = arc
    return [(key[0], key[1], edges.get("fall"), edges.get("rise")) for key, edges in groups.items()]


def choose_states(cell, corner, netlist, folder, workers, records):
    """{arc name: its slowest side state}, from the two extreme grid points where an arc has several."""
    chosen, jobs, asked = {}, [], []
    extremes = ((SLEWS_NS[0], LOADS_PF[0]), (SLEWS_NS[-1], LOADS_PF[-1]))
    for name, output, falling, rising in arc_groups(cell):
        arcs = [arc for arc in (falling, rising) if arc]
        for arc in arcs:
            if len(arc.side_states) == 1:
                chosen[arc.name] = arc.side_states[0]
        if all(len(arc.side_states) == 1 for arc in arcs):
            continue
        for trial in range(max(len(arc.side_states) for arc in arcs)):
            pairs = [(arc, arc.side_states[trial % len(arc.side_states)]) for arc in arcs]
            for point, (slew, load) in enumerate(extremes):
                jobs.append(Job(cell, corner, netlist, folder / f"search_{name}_{output}_{trial}_{point}", pairs, slew, [load],
                                f"search {name} trial {trial} point {point}"))
                asked.append((arcs, trial, point))
    delays = {}
    for (arcs, trial, point), (results, timing) in zip(asked, pool(jobs, workers)):
        records.append(timing)
        for found in results[0]:
            delays.setdefault(found["arc"], {}).setdefault(trial, [None, None])[point] = found["delay_ns"]
    for name, output, falling, rising in arc_groups(cell):
        for arc in (falling, rising):
            if arc and arc.name not in chosen:
                states = arc.side_states
                tried = [delays[arc.name][trial] for trial in range(len(states))]
                chosen[arc.name] = states[slowest(states, tried)]
    return chosen


def characterise(cell, corner, netlist, folder, workers):
    records, started = [], time.monotonic()
    chosen = choose_states(cell, corner, netlist, folder, workers, records)
    jobs, groups = [], arc_groups(cell)
    for name, output, falling, rising in groups:
        pairs = [(arc, chosen[arc.name]) for arc in (falling, rising) if arc]
        for row, slew in enumerate(SLEWS_NS):
            jobs.append(Job(cell, corner, netlist, folder / f"grid_{name}_{output}_{row}", pairs, slew, list(LOADS_PF),
                            f"grid {name} {output} slew {row}"))
    tables = {}
    for job, (results, timing) in zip(jobs, pool(jobs, workers)):
        records.append(timing)
        row = SLEWS_NS.index(job.slew_ns)
        for column, point in enumerate(results):
            for found in point:
                entry = tables.setdefault(found["arc"], {key: np.full((len(SLEWS_NS), len(LOADS_PF)), np.nan)
                                                         for key in ("delay_ns", "transition_ns", "energy_pj", "capacitance_pf")})
                for key in entry:
                    entry[key][row, column] = found[key]
    arcs = []
    capacitance = {}
    for arc in cell.arcs():
        entry = tables.get(arc.name)
        if entry is None or any(np.isnan(values).any() for values in entry.values()):
            raise CharacterisationError(f"{cell.name} at {corner.name}: {arc.name} lacks grid points")
        arcs.append({"input": arc.input, "output": arc.output, "input_edge": arc.input_edge, "output_edge": arc.output_edge,
                     "sense": arc.sense, "when": arc.when, "side_state": chosen[arc.name],
                     "side_states_tried": len(arc.side_states),
                     **{key: rounded(entry[key]) for key in ("delay_ns", "transition_ns", "energy_pj")}})
        # Charge over swing with the fastest edge, as a driver sees it, over every load
        capacitance.setdefault(arc.input, {})[arc.input_edge] = float(np.mean(entry["capacitance_pf"][0]))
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
    points = sum(record["points"] for record in records if record["job"] != "leakage")
    core = sum(record["user_s"] + record["system_s"] for record in records)
    return (f"{cell.name} {corner.name}: {len(records)} ngspice runs, {points} table points, "
            f"{core:.1f} core-s ({core / max(points, 1):.3f} a point), wall {wall:.1f} s")


def runs_text(cell, corner, records, wall, workers):
    lines = [f"# Generated by tokring.characterise: ngspice runs of {cell.name} at {corner.name}",
             f"# {workers} workers; {summary(cell, corner, records, wall)}",
             f"# {'job':<36} {'points':>6} {'wall_s':>8} {'user_s':>8} {'system_s':>8}"]
    lines += [f"{record['job']:<38} {record['points']:>6} {record['wall_s']:>8.3f} {record['user_s']:>8.3f} {record['system_s']:>8.3f}"
              for record in records]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
