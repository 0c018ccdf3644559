# ------------------------------------------------------------------
# test_hold.py    Unit tests of the hold bench deck writer
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tokring import function, hold, spice
from tokring.function import FunctionError
from tokring.hold import HoldError

ROOT    = Path(__file__).resolve().parent.parent
LEAVES  = ["nclp_th12_1", "nclp_th22_1", "nclp_th23_1", "nclp_th34w2_1", "nclp_th44_1"]
HOLDING = LEAVES[1:]
MEASURE = re.compile(r"^\.meas tran (\w+)\s+(.*)$", re.M)


def plans():
    cells = function.read()
    return {name: hold.plan(cells[name]) for name in HOLDING}


def table(tmp_path, *rows):
    path = tmp_path / "functions.txt"
    path.write_text("# cell inputs output falls rises otherwise\n" + "\n".join(rows) + "\n")
    return path


def evaluate(deck, values, vdd):
    """Every param measurement of deck, from values of the MIN and MAX measurements."""
    known = {"vdd": vdd, **values}
    for name, rest in MEASURE.findall(deck):
        if rest.startswith("param="):
            known[name] = eval(rest.split("'")[1], {"__builtins__": {}, "max": max}, dict(known))
    return known


def rails(deck, vdd, deviations):
    """MIN and MAX values that put each listed state off its rail by the given volts, and every other on it."""
    values = {}
    for name, rest in MEASURE.findall(deck):
        if rest.startswith(("MIN", "MAX")):
            state = name.rsplit("_", 1)[0]
            level = vdd if state.endswith("1") else 0.0
            low, high = deviations.get(state, (0.0, 0.0))
            values[name] = level - low if rest.startswith("MIN") else level + high
    return values


# ------------------------------------------------------------------
# Hold states of the leaves
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, count", [("nclp_th22_1", 4), ("nclp_th23_1", 6), ("nclp_th34w2_1", 14),
                                         ("nclp_th44_1", 28)])
def test_hold_state_counts(name, count):
    cell = function.cell(name)
    states = hold.hold_states(cell)
    assert len(states) == count
    holding = [vector for vector in cell.vectors() if cell.outputs[0].drive(cell.levels(vector)) is None]
    assert sorted(states) == sorted((0, vector, level) for vector in holding for level in (0, 1))


def test_cell_without_hold_is_left_out(tmp_path):
    out = tmp_path / "hold.spice"
    found, skipped = hold.write(out, ["nclp_th12_1", "nclp_th22_1"])
    assert skipped == ["nclp_th12_1"]
    assert [each.cell.name for each in found] == ["nclp_th22_1"]
    deck = out.read_text()
    assert "* nclp_th12_1 has no hold state and is left out" in deck
    assert not re.search(r"^X.*nclp_th12_1$", deck, re.M)


def test_only_cells_without_hold_are_refused(tmp_path):
    with pytest.raises(HoldError, match="none of nclp_th12_1 holds an output"):
        hold.write(tmp_path / "hold.spice", ["nclp_th12_1"])
    assert not (tmp_path / "hold.spice").exists()


def test_command_line_names_the_skipped_cell(tmp_path, capsys):
    assert hold.main([str(tmp_path / "hold.spice"), *LEAVES]) == 0
    printed = capsys.readouterr().out
    assert "nclp_th12_1 has no hold state" in printed
    assert "52 states in 4 cells" in printed


# ------------------------------------------------------------------
# Routes into the states
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", HOLDING)
def test_routes_never_drive_the_other_level(name):
    each = plans()[name]
    cell = each.cell
    output = cell.outputs[0]
    state = each.start
    for entry in each.holds:
        visited = [state]
        for edge in entry.edges:
            at = cell.inputs.index(edge.input)
            assert state[0][at] != edge.level
            vector = state[0][:at] + (edge.level,) + state[0][at + 1:]
            state = (vector, cell.step(state[1], vector))
            visited.append(state)
        assert visited[1:] == entry.route
        assert state == (tuple(level for _, level in entry.vector), (entry.level,))

        # the last vector that drives the output must drive it to the held level
        driven = [output.drive(cell.levels(vector)) for vector, _ in visited]
        anchors = [at for at, level in enumerate(driven) if level == entry.level]
        assert anchors, f"{entry.name} is not entered from a state that sets its level"
        for at in range(anchors[-1], len(visited)):
            assert driven[at] in (None, entry.level), entry.name
            assert visited[at][1] == (entry.level,), entry.name


def test_th22_routes():
    routes = {entry.label: [edge.input + str(edge.level) for edge in entry.edges] for entry in plans()["nclp_th22_1"].holds}
    assert routes == {"a1b0_y1": ["B0"], "a0b1_y1": ["B1", "A0"], "a1b0_y0": ["B0", "A1"], "a0b1_y0": ["A0", "B1"]}


def test_th44_enters_from_spacer_or_from_data():
    cell = function.cell("nclp_th44_1")
    each = plans()["nclp_th44_1"]
    state = each.start
    for entry in each.holds:
        vectors = [state[0]] + [vector for vector, _ in entry.route]
        driving = [at for at, vector in enumerate(vectors) if cell.outputs[0].drive(cell.levels(vector)) is not None]
        assert vectors[driving[-1]] == ((1, 1, 1, 1) if entry.level else (0, 0, 0, 0)), entry.name
        state = entry.route[-1]


# ------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", HOLDING)
def test_windows_are_20_us_and_apart(name):
    holds = plans()[name].holds
    for before, entry in zip([None] + holds, holds):
        settled = entry.edges[-1].start_ns + hold.RAMP_NS
        assert entry.closes_ns - settled == pytest.approx(20000.0)
        assert 1.0 <= entry.opens_ns - settled <= 20.0
        if before:
            assert entry.edges[0].start_ns >= before.closes_ns
            assert entry.opens_ns > before.closes_ns


def test_deck_windows_match_the_plan(tmp_path):
    out = tmp_path / "hold.spice"
    found, _ = hold.write(out, HOLDING)
    deck = out.read_text()
    windows = {name: rest for name, rest in MEASURE.findall(deck)}
    for each in found:
        for entry in each.holds:
            for side in ("low", "high"):
                match = re.search(r"from=([\d.]+)n to=([\d.]+)n", windows[f"{entry.name}_{side}"])
                assert float(match[1]) == pytest.approx(entry.opens_ns, abs=1e-3)
                assert float(match[2]) == pytest.approx(entry.closes_ns, abs=1e-3)
    stop = float(re.search(r"^\.tran \S+ ([\d.]+)n 0 ([\d.]+)n$", deck, re.M)[1])
    assert stop == pytest.approx(max(each.end_ns for each in found), abs=1e-3)


def test_deck_header_and_step_bound(tmp_path):
    out = tmp_path / "hold.spice"
    hold.write(out, ["nclp_th22_1"])
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* ")
    assert any("Generated by tokring.hold" in line for line in lines[:5])
    assert re.search(r"^\.tran 1n [\d.]+n 0 50n$", "\n".join(lines), re.M)
    assert "Xnclp_th22_1 nclp_th22_1_a nclp_th22_1_b nclp_th22_1_y VDD VSS nclp_th22_1" in lines


# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------

def test_missing_table_is_named(tmp_path):
    with pytest.raises(FunctionError, match=re.escape(f"{tmp_path / 'absent.txt'}: no such function table")):
        hold.write(tmp_path / "hold.spice", ["nclp_th22_1"], tmp_path / "absent.txt")


def test_garbled_row_names_file_and_line(tmp_path):
    path = table(tmp_path, "nclp_th22_1  A,B  Y  !A&!B  A&B  hold", "nclp_th23_1  A,B,C  Y  !A&!B  hold")
    with pytest.raises(FunctionError, match=re.escape(f"{path}:3: expected")):
        hold.write(tmp_path / "hold.spice", ["nclp_th22_1"], path)


def test_garbled_expression_names_file_and_line(tmp_path):
    path = table(tmp_path, "nclp_th22_1  A,B  Y  !A&&!B  A&B  hold")
    with pytest.raises(FunctionError, match=re.escape(f"{path}:2: ")):
        hold.write(tmp_path / "hold.spice", ["nclp_th22_1"], path)


def test_unknown_cell_is_named(tmp_path):
    with pytest.raises(HoldError, match="no row for nclp_th99_1"):
        hold.write(tmp_path / "hold.spice", ["nclp_th22_1", "nclp_th99_1"])
    assert not (tmp_path / "hold.spice").exists()


def test_cell_listed_twice_is_refused(tmp_path):
    with pytest.raises(HoldError, match="nclp_th22_1 is listed twice"):
        hold.write(tmp_path / "hold.spice", ["nclp_th22_1", "nclp_th22_1"])


def test_command_line_reports_errors(tmp_path, capsys):
    assert hold.main([str(tmp_path / "hold.spice"), "nclp_th99_1"]) == 1
    assert re.match(r"hold: .*functions.txt: no row for nclp_th99_1", capsys.readouterr().err)
    assert hold.main([str(tmp_path / "hold.spice"), "nclp_th22_1", "--functions", str(tmp_path / "absent.txt")]) == 1
    assert "absent.txt: no such function table" in capsys.readouterr().err


# ------------------------------------------------------------------
# Worst deviation
# ------------------------------------------------------------------

@pytest.mark.parametrize("state, low, high, pct", [
    ("nclp_th22_1_a1b0_y1", 0.06, 0.012, 5.0), ("nclp_th22_1_a1b0_y1", 0.012, 0.06, 5.0),
    ("nclp_th22_1_a1b0_y0", 0.06, 0.012, 5.0), ("nclp_th22_1_a1b0_y0", 0.012, 0.06, 5.0),
])
def test_state_deviation_takes_the_side_further_from_the_rail(tmp_path, state, low, high, pct):
    out = tmp_path / "hold.spice"
    hold.write(out, ["nclp_th22_1"])
    deck = out.read_text()
    known = evaluate(deck, rails(deck, 1.2, {state: (low, high)}), 1.2)
    assert known[f"{state}_pct"] == pytest.approx(pct)
    assert known["worst_pct"] == pytest.approx(pct)


@pytest.mark.parametrize("first, second", [(0.024, 0.12), (0.12, 0.024)])
def test_cell_worst_picks_the_larger_in_both_orders(tmp_path, first, second):
    out = tmp_path / "hold.spice"
    hold.write(out, ["nclp_th22_1"])
    deck = out.read_text()
    deviations = {"nclp_th22_1_a1b0_y1": (first, 0.0), "nclp_th22_1_a0b1_y0": (0.0, second)}
    known = evaluate(deck, rails(deck, 1.2, deviations), 1.2)
    assert known["nclp_th22_1_worst_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("first, second", [(0.024, 0.12), (0.12, 0.024)])
def test_overall_worst_picks_the_larger_cell_in_both_orders(tmp_path, first, second):
    out = tmp_path / "hold.spice"
    hold.write(out, ["nclp_th22_1", "nclp_th44_1"])
    deck = out.read_text()
    deviations = {"nclp_th22_1_a0b1_y1": (first, 0.0), "nclp_th44_1_a0b0c0d1_y0": (0.0, second)}
    known = evaluate(deck, rails(deck, 1.2, deviations), 1.2)
    assert known["nclp_th22_1_worst_pct"] == pytest.approx(first / 1.2 * 100)
    assert known["nclp_th44_1_worst_pct"] == pytest.approx(second / 1.2 * 100)
    assert known["worst_pct"] == pytest.approx(10.0)


# ------------------------------------------------------------------
# Second method: the waveform of Y against the deck's own figures
# ------------------------------------------------------------------

NETLIST = ROOT / "build" / "extracted" / "nclp_th22_1.spice"
ABSENT  = [reason for reason, missing in [("ngspice is not on the PATH", shutil.which("ngspice") is None),
                                          (f"{NETLIST} is absent (make extract)", not NETLIST.is_file())] if missing]


def read_printed(text, probe):
    """Time and probe from the .print table of a batch log, every computed point once."""
    points = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].isdigit():
            points[int(words[0])] = (float(words[1]), float(words[2]))
    assert points and sorted(points) == list(range(len(points))), f"no whole .print table of {probe}"
    return [points[at][0] for at in sorted(points)], [points[at][1] for at in sorted(points)]


def window_extremes(times, values, start, stop):
    """Least and greatest of the computed points in [start, stop], as ngspice's MIN and MAX take them."""
    times, values = np.array(times), np.array(values)
    inside = values[(times >= start) & (times <= stop)]
    return float(inside.min()), float(inside.max())


@pytest.mark.skipif(bool(ABSENT), reason="; ".join(ABSENT))
def test_waveform_agrees_with_the_deck(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the folder that holds ihp-sg13g2"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    deck_path = tmp_path / "hold.spice"
    (found,), _ = hold.write(deck_path, ["nclp_th22_1"])
    body = deck_path.read_text().splitlines()

    # A raw file stops ngspice's batch .meas, so Y is printed as a table at full precision instead
    at = body.index(".control")
    body[at:at + 1] = [".print tran v(nclp_th22_1_y)", ".control", "set numdgt=12"]
    run = ["* hold bench of nclp_th22_1 at the typical corner", ".lib cornerMOSlv.lib mos_tt",
           f".include {NETLIST}", ".temp 25", ".param vdd=1.2", *body[1:]]
    (tmp_path / "run.spice").write_text("\n".join(run) + "\n")
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(tmp_path / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.spice"], cwd=tmp_path, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = (tmp_path / "run.log").read_text()
    assert status == 0, f"ngspice failed, see {tmp_path / 'run.log'}"

    names = [f"{entry.name}_{side}" for entry in found.holds for side in ("low", "high", "pct")]
    printed = spice.parse_measures(text, tmp_path / "run.log", names + ["worst_pct"])
    times, values = read_printed(text, "v(nclp_th22_1_y)")
    print(f"\n{'state':<24} {'deck low V':>14} {'wave low V':>14} {'deck high V':>14} {'wave high V':>14} "
          f"{'deck %':>12} {'wave %':>12}")
    worst = 0.0
    for entry in found.holds:
        low, high = window_extremes(times, values, entry.opens_ns * 1e-9, entry.closes_ns * 1e-9)
        rail = 1.2 * entry.level
        pct = max(rail - low, high - rail) / 1.2 * 100
        worst = max(worst, pct)
        deck_low, deck_high, deck_pct = (printed[f"{entry.name}_{side}"] for side in ("low", "high", "pct"))
        print(f"{entry.label:<24} {deck_low:>14.6e} {low:>14.6e} {deck_high:>14.6e} {high:>14.6e} "
              f"{deck_pct:>12.4e} {pct:>12.4e}")
        assert abs(deck_low - low) < 0.5e-3 and abs(deck_high - high) < 0.5e-3, entry.name
        assert deck_pct == pytest.approx(pct, rel=0.02, abs=0.5e-3 / 1.2 * 100), entry.name
    assert printed["worst_pct"] == pytest.approx(worst, rel=0.02, abs=0.5e-3 / 1.2 * 100)
