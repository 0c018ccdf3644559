# ------------------------------------------------------------------
# test_characterise.py    Unit tests of the characteriser
# ------------------------------------------------------------------

import json
import re
from pathlib import Path

import numpy as np
import pytest

from tokring import characterise, function
from tokring.characterise import CharacterisationError, Corner

ROOT    = Path(__file__).resolve().parents[1]
LEAVES  = ROOT / "tests" / "cases" / "functions_leaves.txt"
NETLIST = ROOT / "build" / "extracted" / "nclp_th22_1.spice"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)

PROBES = ["v(a)", "v(b)", "v(y)", "i(va)", "i(vb)", "i(vvdd)"]


def th22():
    return function.cell("nclp_th22_1")


def th22_arc(cell, name="A_fall-Y_fall"):
    return next(arc for arc in cell.arcs() if arc.name == name)


def th22_point(cell, slew, load, name="A_fall-Y_fall"):
    arc = th22_arc(cell, name)
    return characterise.Point(arc, tuple(arc.side_states[0].items()), slew, load)


# ------------------------------------------------------------------
# Grid limits
# ------------------------------------------------------------------

@pytest.mark.parametrize("slew, load", [(0.0186, 0.001), (2.5074, 0.3), (0.5, 0.05)])
def test_points_on_the_grid_pass(slew, load):
    characterise.check_point(slew, load)


@pytest.mark.parametrize("slew, load, words", [
    (0.0185, 0.01,    "slew 0.0185 ns"),
    (2.5075, 0.01,    "slew 2.5075 ns"),
    (0.1,    0.00099, "load 0.00099 pF"),
    (0.1,    0.3001,  "load 0.3001 pF"),
])
def test_points_just_off_the_grid_are_refused(slew, load, words):
    with pytest.raises(CharacterisationError, match=words):
        characterise.check_point(slew, load)


def test_job_refuses_a_point_off_the_grid(tmp_path):
    cell = th22()
    job = characterise.Job(cell, TYPICAL, NETLIST, tmp_path, [th22_point(cell, 0.0186, 0.001), th22_point(cell, 0.0186, 0.31)], "off")
    with pytest.raises(CharacterisationError, match="load 0.31 pF"):
        job.run()


# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

def test_corners_of_the_limits_file():
    corners = characterise.read_corners(ROOT / "signoff" / "nclp.limits.toml")
    assert [corner.name for corner in corners] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert corners[1] == Corner("slow_1p08V_125C", "ss", 1.08, 125.0)


@pytest.mark.parametrize("text, words", [
    ("kind = 'cells'\n",                                          "no \\[\\[corner\\]\\]"),
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 1.2\n",       "needs name, process, vdd and temp"),
    ("[[corner]]\nname = 'x'\nprocess = 'xx'\nvdd = 1.2\ntemp = 25\n", "process 'xx'"),
    ("[[corner]\n",                                               "limits.toml"),
])
def test_bad_corner_files_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharacterisationError, match=words):
        characterise.read_corners(path)


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="absent.toml"):
        characterise.read_corners(tmp_path / "absent.toml")


# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------

def test_plan_moves_the_side_input_from_a_forced_state():
    cell = th22()
    stimulus = characterise.plan(cell, th22_arc(cell), {"B": 0}, 0.0966, 0.3)
    assert (stimulus.start, stimulus.outputs) == ((1, 1), (1,))
    walk, edge = stimulus.events
    assert (walk.moves, walk.outputs, walk.arc) == ((("B", 0),), (1,), None)
    assert walk.settle_ns == characterise.WALK_SETTLE_NS
    assert (edge.moves, edge.outputs, edge.arc.name) == ((("A", 0),), (0,), "A_fall-Y_fall")
    assert edge.start_ns == pytest.approx(characterise.LEAD_NS + characterise.ramp_ns(characterise.QUICK_SLEW_NS)
                                          + characterise.WALK_SETTLE_NS)
    assert edge.settle_ns == pytest.approx(characterise.pilot_settle_ns(0.3))
    assert stimulus.end_ns == pytest.approx(edge.start_ns + characterise.ramp_ns(0.0966) + edge.settle_ns)


def test_plan_takes_a_given_settling_time():
    cell = th22()
    stimulus = characterise.plan(cell, th22_arc(cell, "A_rise-Y_rise"), {"B": 1}, 0.0966, 0.3, 0.7)
    assert (stimulus.start, stimulus.outputs) == ((0, 0), (0,))
    assert [event.moves for event in stimulus.events] == [(("B", 1),), (("A", 1),)]
    assert stimulus.events[-1].settle_ns == 0.7


def test_split_walk_ends_a_lead_before_the_edge_and_the_edge_starts_where_it_ends():
    cell = th22()
    whole = characterise.plan(cell, th22_arc(cell), {"B": 0}, 0.0966, 0.3)
    walk, edge = characterise.split(cell, whole)
    assert (walk.start, walk.outputs) == ((1, 1), (1,))
    assert [event.moves for event in walk.events] == [(("B", 0),)]
    assert walk.end_ns == pytest.approx(whole.events[-1].start_ns - characterise.LEAD_NS)
    assert (edge.start, edge.outputs) == ((1, 0), (1,))
    measured, = edge.events
    assert (measured.moves, measured.arc.name) == ((("A", 0),), "A_fall-Y_fall")
    assert measured.start_ns == pytest.approx(characterise.LEAD_NS)
    # the side input's settling before the edge is the same as in the whole stimulus
    side_end = walk.events[-1].start_ns + characterise.ramp_ns(characterise.QUICK_SLEW_NS)
    assert walk.end_ns - side_end + measured.start_ns == pytest.approx(characterise.WALK_SETTLE_NS)
    assert edge.end_ns - measured.start_ns == pytest.approx(whole.end_ns - whole.events[-1].start_ns)


def test_split_without_side_moves_leaves_an_empty_walk():
    cell = function.cell("nclp_th12_1", LEAVES)
    arc = next(arc for arc in cell.arcs() if arc.name == "A_fall-Y_fall")
    whole = characterise.plan(cell, arc, dict(arc.side_states[0]), 0.0966, 0.01)
    walk, edge = characterise.split(cell, whole)
    assert walk.events == [] and (edge.start, edge.outputs) == (whole.start, whole.outputs)
    assert edge.events[0].start_ns == pytest.approx(whole.events[0].start_ns)


def test_deck_from_a_walked_state_holds_every_node_and_sets_no_nodeset(tmp_path):
    cell = th22()
    _, edge = characterise.split(cell, characterise.plan(cell, th22_arc(cell), {"B": 0}, 0.0966, 0.01))
    deck, _ = characterise.transient_deck(cell, TYPICAL, NETLIST, [edge], [0.01], "point", [{"y": 1.2, "xdut.zn": 1e-6}])
    assert ".param ic0=1e-06\n.param ic1=1.2\n.ic v(xdut.zn)={ic0}\n.ic v(y)={ic1}\n" in deck
    assert ".nodeset" not in deck and "state.txt" not in deck and "reset" not in deck
    deck, _ = characterise.transient_deck(cell, TYPICAL, NETLIST, [edge], [0.01], "point", state=True)
    assert "wrdata point.0.state.txt all\n" in deck and ".nodeset v(y)=1.2" in deck and ".ic" not in deck


def test_deck_resets_only_where_the_walked_state_changes(tmp_path):
    cell = th22()
    _, edge = characterise.split(cell, characterise.plan(cell, th22_arc(cell), {"B": 0}, 0.0966, 0.01))
    first, second = {"y": 1.2, "xdut.zn": 1e-6}, {"y": 1.2, "xdut.zn": 2e-6}
    deck, _ = characterise.transient_deck(cell, TYPICAL, NETLIST, [edge] * 3, [0.01] * 3, "point", [first, first, second])
    assert deck.count("reset\n") == 1 and deck.count("rusage tranpoints trantime") == 2
    assert deck.index("alterparam ic0=2e-06\nalterparam ic1=1.2\nreset\n") > deck.index("wrdata point.1.txt")
    assert deck.index("reset\n") < deck.index("alter @va[pwl]", deck.index("wrdata point.1.txt"))


def test_deck_refuses_walked_states_of_other_nodes(tmp_path):
    cell = th22()
    _, edge = characterise.split(cell, characterise.plan(cell, th22_arc(cell), {"B": 0}, 0.0966, 0.01))
    with pytest.raises(CharacterisationError, match="must hold the same nodes"):
        characterise.transient_deck(cell, TYPICAL, NETLIST, [edge] * 2, [0.01] * 2, "point", [{"y": 1.2}, {"y": 1.2, "xdut.zn": 0}])


def test_usage_adds_the_segments_between_resets():
    text = ("Transient timepoints = 10\nTransient analysis time = 0.5\n"
            "Transient timepoints = 7\nTransient analysis time = 0.25\n")
    assert characterise.ngspice_usage(text) == {"timepoints": 17, "analysis_s": 0.75}
    with pytest.raises(CharacterisationError, match="no transient usage"):
        characterise.ngspice_usage("Transient timepoints = 10\n")


STATE = "time a b y xdut.zn xdut.ns1 n.xdut.x0.nsg13_lv_nmos#GP vdd vss va#branch\n"


def test_state_keeps_the_cell_nodes_at_the_last_time_point(tmp_path):
    path = tmp_path / "walk.state.txt"
    path.write_text(STATE + "0 1.2 1.2 1.2 0 0.5 0 1.2 0 0\n1e-9 1.2 0 1.19 0.01 0.7 0.01 1.2 0 1e-12\n")
    assert characterise.read_state(path, th22()) == {"y": 1.19, "xdut.zn": 0.01, "xdut.ns1": 0.7}


@pytest.mark.parametrize("text, words", [
    (None, "ngspice wrote no state"),
    (STATE, "no time point"),
    (STATE + "0 1.2 1.2 1.2 0 0.5 0 1.2 0 nan\n", "walk.state.txt:2: unreadable row"),
    (STATE + "0 1.2 1.2 1.2 0 0.5 0 1.2 0\n", "walk.state.txt:2: unreadable row"),
    (STATE.replace(" y ", " q ") + "0 1.2 1.2 1.2 0 0.5 0 1.2 0 0\n", "walk.state.txt:1: no column for y"),
    ("time a b y vdd\n0 1.2 1.2 1.2 1.2\n", "no column for any node inside the cell"),
])
def test_missing_or_garbled_state_fails(tmp_path, text, words):
    path = tmp_path / "walk.state.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacterisationError, match=words):
        characterise.read_state(path, th22())


def test_side_inputs_that_move_no_output_ramp_together():
    cell = function.cell("nclp_th44_1", LEAVES)
    arc = next(arc for arc in cell.arcs() if arc.name == "A_fall-Y_fall")
    walk, edge = characterise.plan(cell, arc, {"B": 0, "C": 0, "D": 0}, 0.0966, 0.01).events
    assert sorted(walk.moves) == [("B", 0), ("C", 0), ("D", 0)] and edge.arc is arc


def test_side_inputs_that_would_move_the_output_stay_apart():
    cell = th22()
    # from A&B&Y, moving A and B together may take Y low, so two low moves are two events
    assert not characterise.still(cell, ((1, 1), (1,)), [("A", 0), ("B", 0)])
    assert characterise.still(cell, ((1, 1), (1,)), [("B", 0)])


def test_plan_refuses_a_side_state_that_moves_nothing():
    cell = th22()
    with pytest.raises(CharacterisationError, match="no way into the side state"):
        characterise.plan(cell, th22_arc(cell), {"B": 2}, 0.0966, 0.3)


def test_points_split_by_the_levels_they_start_from():
    cell = th22()
    points = [th22_point(cell, 0.0186, 0.001, name) for name in ("A_fall-Y_fall", "A_rise-Y_rise", "B_fall-Y_fall")]
    groups = characterise.by_start(cell, points)
    assert {outputs: [point.arc.name for point in group] for outputs, group in groups.items()} == {
        (1,): ["A_fall-Y_fall", "B_fall-Y_fall"], (0,): ["A_rise-Y_rise"]}


def test_deck_refuses_transients_from_unlike_levels(tmp_path):
    cell = th22()
    stimuli = [characterise.plan(cell, th22_arc(cell, name), side, 0.0186, 0.001)
               for name, side in (("A_fall-Y_fall", {"B": 0}), ("A_rise-Y_rise", {"B": 1}))]
    with pytest.raises(CharacterisationError, match="outputs alike"):
        characterise.transient_deck(cell, TYPICAL, NETLIST, stimuli, [0.001, 0.001], "point")


# ------------------------------------------------------------------
# Settling windows
# ------------------------------------------------------------------

def test_predicted_window_leaves_a_fifth_for_the_tail():
    settles = characterise.settle_model([{"settle_ns": 0.1}, {"settle_ns": 3.1}])
    # heavy point: 1.25 * (ramp/2 + 3.1) over 0.8, less the ramp
    ramp = characterise.ramp_ns(2.5074)
    assert settles(2.5074, 0.3) == pytest.approx(1.25 * (ramp / 2 + 3.1) / 0.8 - ramp)
    # halfway in load, halfway in settling time
    middle = (0.001 + 0.3) / 2
    ramp = characterise.ramp_ns(0.0186)
    assert settles(0.0186, middle) == pytest.approx(1.25 * (ramp / 2 + 1.6) / 0.8 - ramp)


def test_predicted_window_covers_a_slow_ramp():
    settles = characterise.settle_model([{"settle_ns": 0.05}, {"settle_ns": 0.06}])
    ramp = characterise.ramp_ns(2.5074)
    # the ramp and LEAST_SETTLE_NS must end before the tail
    assert settles(2.5074, 0.001) == pytest.approx((ramp + characterise.LEAST_SETTLE_NS) / 0.8 - ramp)


def test_settled_at_interpolates_the_entry_into_the_band():
    times = np.array([0, 1, 2, 3, 4], float)
    values = np.array([0.0, 0.5, 0.9, 0.99, 1.0])
    assert characterise.settled_at(times, values, 1.0, 0.05, 0, 4) == pytest.approx(2 + 0.05 / 0.09)
    assert characterise.settled_at(times, values, 1.0, 0.2, 0, 4) == pytest.approx(1 + 0.3 / 0.4)
    assert characterise.settled_at(times, values, 1.0, 2.0, 0, 4) == 0


def test_settled_at_is_none_outside_the_band_at_the_end():
    times = np.array([0, 1, 2], float)
    assert characterise.settled_at(times, np.array([0.0, 0.5, 0.94]), 1.0, 0.05, 0, 2) is None
    assert characterise.settled_at(times, np.array([0.0, 0.5, 0.96]), 1.0, 0.05, 0, 2) == pytest.approx(1 + 0.45 / 0.46)


def test_settled_at_needs_time_points():
    with pytest.raises(CharacterisationError, match="no time point inside the window"):
        characterise.settled_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 1.0, 0.05, 2, 3)


def edge_waves(cell, stimulus, settled_ns, drift_a=0.0, tail_points=400):
    """TH22 waveforms whose Y falls at the input's 50% and enters the band at settled_ns after it.

    The supply current is a pulse during the edge and a ramp of drift_a across the last fifth.
    """
    event = stimulus.events[-1]
    start, stop = event.start_ns * 1e-9, event.stop_ns * 1e-9
    times = np.linspace(0, stop, 20001)
    vdd, band = TYPICAL.vdd, characterise.BAND_SHARE * TYPICAL.vdd
    enter = (event.time_ns + settled_ns) * 1e-9
    output = np.where(times < event.time_ns * 1e-9, vdd, np.where(times < enter, 2 * band, 0.0))
    supply = np.full_like(times, -1e-10)
    supply[(times >= start) & (times < event.time_ns * 1e-9)] -= 1e-4
    tail = stop - characterise.STANDING_SHARE * (stop - start)
    supply += np.where(times > tail, -drift_a * (times - tail) / (stop - tail), 0.0)
    zero = np.zeros_like(times)
    return times, dict(zip(PROBES, [zero + vdd, zero, output, zero, zero, supply]))


@pytest.mark.parametrize("share, settled", [(0.999, True), (1.001, False)])
def test_output_entering_the_band_at_the_tail_start(share, settled):
    cell = th22()
    stimulus = characterise.plan(cell, th22_arc(cell), {"B": 0}, 0.0186, 0.001, 2.0)
    event = stimulus.events[-1]
    tail = event.stop_ns - characterise.STANDING_SHARE * (event.stop_ns - event.start_ns)
    times, waves = edge_waves(cell, stimulus, (tail - event.time_ns) * share)
    found = characterise.unsettled(cell, TYPICAL, stimulus, 0.001, times, waves)
    assert found == ([] if settled else [(1, "Y")])


def test_drifting_supply_just_past_its_limit_is_unsettled():
    cell = th22()
    stimulus = characterise.plan(cell, th22_arc(cell), {"B": 0}, 0.0186, 0.001, 2.0)
    event = stimulus.events[-1]
    times, waves = edge_waves(cell, stimulus, 0.05)
    start, stop = event.start_ns * 1e-9, event.stop_ns * 1e-9
    edge = characterise.charge(times, waves["i(vvdd)"], start, stop)
    allowed = max(characterise.CHARGE_SHARE * abs(edge), characterise.CHARGE_FLOOR_FC * 1e-15)
    # a straight drift across the tail moves the two halves' means apart by half its height
    limit = allowed / (stop - start) * 2
    for factor, settled in ((0.98, True), (1.02, False)):
        times, waves = edge_waves(cell, stimulus, 0.05, drift_a=limit * factor)
        found = characterise.unsettled(cell, TYPICAL, stimulus, 0.001, times, waves)
        assert found == ([] if settled else [(1, "the current of VDD")]), factor


# the side input's ramp and settling end here, where the measured ramp starts
WALKED = characterise.LEAD_NS + characterise.ramp_ns(characterise.QUICK_SLEW_NS) + characterise.WALK_SETTLE_NS


def test_output_that_never_settles_names_cell_arc_corner_and_point(monkeypatch, tmp_path):
    cell = th22()
    calls = []

    def never(folder, name, deck):
        calls.append(deck)
        stop = float(re.search(r"tran \S+ (\S+)n ", deck).group(1))
        times = np.linspace(0, stop * 1e-9, 2001)
        rows = [[moment, TYPICAL.vdd, 0, TYPICAL.vdd if moment < WALKED * 1e-9 + 0.05e-9 else 0.1, 0, 0, -1e-10]
                for moment in times]
        write_waves(folder / "point.0.txt", rows)
        return "Transient timepoints = 10\nTransient analysis time = 0.01\n", {"wall_s": 0, "user_s": 0, "system_s": 0}

    monkeypatch.setattr(characterise, "ngspice", never)
    job = characterise.Job(cell, TYPICAL, NETLIST, tmp_path, [th22_point(cell, 0.0966, 0.0234)], "never", lambda point: 0.2)
    with pytest.raises(CharacterisationError, match=r"nclp_th22_1 at typ_1p20V_25C, slew 0.0966 ns, load 0.0234 pF, "
                                                    r"A_fall-Y_fall: Y has not settled .* after 4 runs"):
        job.run()
    assert len(calls) == characterise.MOST_TRIES
    windows = [float(re.search(r"tran \S+ (\S+)n ", deck).group(1)) - WALKED for deck in calls]
    assert all(later == pytest.approx(2 * earlier) for earlier, later in zip(windows, windows[1:]))


def test_lost_held_state_at_the_start_fails():
    cell = th22()
    stimulus = characterise.plan(cell, th22_arc(cell), {"B": 0}, 0.0186, 0.001)
    times = np.linspace(0, 1e-9, 3)
    waves = dict(zip(PROBES, [times * 0] * 6))
    with pytest.raises(CharacterisationError, match=r"lost the held state: Y is 0 V where A&B&Y holds it at 1.2 V"):
        characterise.check_start(cell, TYPICAL, stimulus, waves)


def test_ramp_spans_the_whole_swing():
    assert characterise.ramp_ns(0.06) == pytest.approx(0.1)


# ------------------------------------------------------------------
# Slowest side state
# ------------------------------------------------------------------

def test_slowest_state_either_order():
    assert characterise.slowest(["s0", "s1"], [[0.10, 0.90], [0.12, 1.00]]) == 1
    assert characterise.slowest(["s0", "s1"], [[0.12, 1.00], [0.10, 0.90]]) == 0


def test_slowest_state_weighs_each_point_alike():
    # s0 is 50% slower at the light point and 5% faster at the heavy one
    assert characterise.slowest(["s0", "s1"], [[0.15, 0.95], [0.10, 1.00]]) == 0
    assert characterise.slowest(["s0", "s1"], [[0.10, 1.00], [0.15, 0.95]]) == 1


def test_slowest_needs_candidates():
    with pytest.raises(CharacterisationError):
        characterise.slowest([], [])


@pytest.mark.parametrize("slow", [0, 1])
def test_choice_of_side_state_for_th23(slow):
    cell = function.cell("nclp_th23_1", LEAVES)
    tried = {}
    for arc in cell.arcs():
        tried[arc.name] = [[{"delay_ns": (0.2 if index == slow else 0.1) * scale} for scale in (1, 10)]
                           for index, _ in enumerate(arc.side_states)]
    chosen = characterise.choose_states(cell, tried)
    falling = next(arc for arc in cell.arcs() if arc.name == "A_fall-Y_fall")
    assert len(falling.side_states) == 2
    assert chosen["A_fall-Y_fall"] == slow
    assert chosen["A_rise-Y_rise"] == 0


def pilot_results(cell, chosen_value, other_value):
    """Pilots of every side state at both extremes; the state chosen below is 1 where an arc has two."""
    tried = {}
    for arc in cell.arcs():
        states = []
        for index, _ in enumerate(arc.side_states):
            value = chosen_value if index == min(1, len(arc.side_states) - 1) else other_value
            states.append([{key: value * scale for key in characterise.KEYS} for scale in (1, 10)])
        tried[arc.name] = states
    return tried, {arc.name: min(1, len(arc.side_states) - 1) for arc in cell.arcs()}


def test_grid_leaves_out_the_extreme_points_that_the_pilots_ran():
    cell = function.cell("nclp_th23_1", LEAVES)
    _, chosen = pilot_results(cell, 1.0, 2.0)
    points = characterise.grid_points(cell, chosen)
    assert len(points) == len(cell.arcs()) * (len(characterise.SLEWS_NS) * len(characterise.LOADS_PF) - 2)
    assert not {(point.slew_ns, point.load_pf) for point in points} & set(characterise.EXTREMES)
    falling = next(point for point in points if point.arc.name == "A_fall-Y_fall")
    assert falling.side == tuple(falling.arc.side_states[1].items())


@pytest.mark.parametrize("chosen_value, other_value", [(1.0, 2.0), (2.0, 1.0)])
def test_extreme_entries_come_from_the_chosen_side_state(chosen_value, other_value):
    cell = function.cell("nclp_th23_1", LEAVES)
    tried, chosen = pilot_results(cell, chosen_value, other_value)
    tables = characterise.pilot_tables(cell, tried, chosen)
    for arc in cell.arcs():
        for key in characterise.KEYS:
            table = tables[arc.name][key]
            assert table[0, 0] == chosen_value
            assert table[-1, -1] == chosen_value * 10
            assert np.isnan(table).sum() == table.size - 2


def test_missing_pilot_leaves_its_entry_empty_for_the_grid_check():
    cell = function.cell("nclp_th23_1", LEAVES)
    tried, chosen = pilot_results(cell, 1.0, 2.0)
    arc = cell.arcs()[0].name
    tried[arc][chosen[arc]] = tried[arc][chosen[arc]][:1]
    tables = characterise.pilot_tables(cell, tried, chosen)
    assert np.isnan(tables[arc]["delay_ns"][-1, -1])


# ------------------------------------------------------------------
# Waveforms and measurements
# ------------------------------------------------------------------

def write_waves(path, rows, header="time " + " ".join(PROBES)):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_missing_waveform_names_the_file(tmp_path):
    with pytest.raises(CharacterisationError, match="point.0.txt: ngspice wrote no waveform"):
        characterise.read_waves(tmp_path / "point.0.txt", PROBES, 1.0)


def test_garbled_waveform_names_the_line(tmp_path):
    path = write_waves(tmp_path / "point.0.txt", [[0, 1, 1, 1, 0, 0, 0], [1e-9, 1, 1, 1, 0, 0, 0]])
    path.write_text(path.read_text() + "2e-9 1 1 nan 0 0 0\n")
    with pytest.raises(CharacterisationError, match=r"point.0.txt:4: unreadable row"):
        characterise.read_waves(path, PROBES, 2.0)


def test_short_row_names_the_line(tmp_path):
    path = write_waves(tmp_path / "point.0.txt", [[0, 1, 1, 1, 0, 0, 0]])
    path.write_text(path.read_text() + "1e-9 1 1\n")
    with pytest.raises(CharacterisationError, match=r"point.0.txt:3: unreadable row"):
        characterise.read_waves(path, PROBES, 1.0)


def test_wrong_columns_fail(tmp_path):
    path = write_waves(tmp_path / "point.0.txt", [[0, 1, 1, 1, 0, 0, 0]], header="time v(a) v(b) v(y) i(vb) i(va) i(vvdd)")
    with pytest.raises(CharacterisationError, match=r"point.0.txt:1: expected the columns"):
        characterise.read_waves(path, PROBES, 0.0)


def test_truncated_waveform_fails(tmp_path):
    path = write_waves(tmp_path / "point.0.txt", [[t * 1e-9, 1, 1, 1, 0, 0, 0] for t in range(5)])
    with pytest.raises(CharacterisationError, match=r"point.0.txt: the transient stopped at 4 ns of 10 ns"):
        characterise.read_waves(path, PROBES, 10.0)


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "point.0.txt"
    path.write_text("")
    with pytest.raises(CharacterisationError, match="point.0.txt: empty waveform"):
        characterise.read_waves(path, PROBES, 1.0)


def test_crossing_takes_the_last_in_its_sense():
    times = np.array([0, 1, 2, 3, 4, 5], float)
    values = np.array([0, 1, 0, 1, 1, 0], float)
    assert characterise.crossing(times, values, 0.5, True, 0, 5) == pytest.approx(2.5)
    assert characterise.crossing(times, values, 0.5, False, 0, 5) == pytest.approx(4.5)
    assert characterise.crossing(times, values, 0.5, True, 3, 5) is None


def test_charge_less_standing_current():
    times = np.linspace(0, 10e-9, 1001)
    current = np.full_like(times, -1e-9)
    current[(times >= 1e-9) & (times < 2e-9)] -= 1e-3     # 1 pC pulse, drawn from the source
    assert characterise.charge(times, current, 0, 10e-9) == pytest.approx(1e-12, rel=1e-2)


def test_charge_holds_the_last_point_before_the_window_end():
    # a time point 4 fs after the end already carries the next edge's current
    times = np.array([0, 5e-9, 10e-9 + 4e-15, 11e-9])
    current = np.array([-1e-9, -1e-9, -1e-3, -1e-3])
    assert characterise.charge(times, current, 0, 10e-9) == pytest.approx(0, abs=1e-20)


def test_standing_current_leaves_out_the_load():
    # a supply that charges a 10 fF load by 1 mV over 1 ns while 1 nA leaks
    times = np.linspace(0, 1e-9, 11)
    volts = np.linspace(1.199, 1.2, 11)
    current = -(1e-9 + 10e-15 * 1e-3 / 1e-9) * np.ones_like(times)
    assert characterise.standing(times, current, 0, 1e-9, (10e-15, volts)) == pytest.approx(1e-9)
    assert characterise.standing(times, current, 0, 1e-9) == pytest.approx(11e-9)


def synthetic(cell, load_pf, delay, transition, pulse, name="A_fall-Y_fall", side=None):
    """Waveforms of one TH22 edge with a straight output edge and a square supply pulse of known charge."""
    side = side or ({"B": 0} if name == "A_fall-Y_fall" else {"B": 1})
    stimulus = characterise.plan(cell, th22_arc(cell, name), side, 0.0186, load_pf, 1.0)
    event = stimulus.events[-1]
    times = np.linspace(0, stimulus.end_ns * 1e-9, 100001)
    vdd = TYPICAL.vdd
    rising = event.arc.output_edge == "rise"
    middle = (event.time_ns + delay) * 1e-9
    span = transition / 0.6 * 1e-9
    share = np.clip((times - middle + span / 2) / span, 0, 1)
    output = (share if rising else 1 - share) * vdd
    supply = np.full_like(times, -1e-10)
    window = (times >= middle - span / 2) & (times < middle + span / 2)
    supply[window] -= pulse / span
    pin = np.zeros_like(times)
    ramp = (times >= event.start_ns * 1e-9) & (times < (event.start_ns + characterise.ramp_ns(event.slew_ns)) * 1e-9)
    pin[ramp] = -4e-15 * vdd / (characterise.ramp_ns(event.slew_ns) * 1e-9)
    zero = np.zeros_like(times)
    return stimulus, times, dict(zip(PROBES, [zero, zero, output, pin, zero, supply]))


def test_measure_reads_known_edges():
    cell, load = th22(), 0.01
    stimulus, times, waves = synthetic(cell, load, 0.150, 0.060, 9e-15)
    [falling] = characterise.measure(cell, TYPICAL, stimulus, load, times, waves, "here")
    assert falling["delay_ns"] == pytest.approx(0.150, abs=1e-4)
    assert falling["transition_ns"] == pytest.approx(0.060, abs=1e-4)
    assert falling["energy_pj"] == pytest.approx(1.2 * 9e-3, rel=1e-2)
    assert falling["capacitance_pf"] == pytest.approx(0.004, rel=1e-2)
    stimulus, times, waves = synthetic(cell, load, 0.110, 0.080, 20e-15, "A_rise-Y_rise")
    [rising] = characterise.measure(cell, TYPICAL, stimulus, load, times, waves, "here")
    assert rising["delay_ns"] == pytest.approx(0.110, abs=1e-4)
    assert rising["transition_ns"] == pytest.approx(0.080, abs=1e-4)
    assert rising["energy_pj"] == pytest.approx(1.2 * 20e-3 - load * 1.2 ** 2, rel=1e-2)


def test_measure_names_the_point_when_the_output_stays():
    cell, load = th22(), 0.01
    stimulus, times, waves = synthetic(cell, load, 0.150, 0.060, 1e-15)
    waves["v(y)"] = np.full_like(times, TYPICAL.vdd)
    with pytest.raises(CharacterisationError, match="nclp_th22_1 at typ, slew 0.0186 ns, load 0.01 pF, A_fall-Y_fall"):
        characterise.measure(cell, TYPICAL, stimulus, load, times, waves, "nclp_th22_1 at typ, slew 0.0186 ns, load 0.01 pF")


# ------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------

def test_transient_past_its_step_count_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "MOST_STEPS", 40)
    cell = th22()
    job = characterise.Job(cell, TYPICAL, NETLIST, tmp_path, [th22_point(cell, 0.0966, 0.01)], "bounded")
    with pytest.raises(CharacterisationError, match="slew 0.0966 ns, load 0.01 pF, A_fall-Y_fall: .*within its bound of 40 steps"):
        job.run()


def test_missing_point_names_cell_corner_arc_and_point(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "ngspice", lambda folder, name, deck: (
        "Transient timepoints = 1\nTransient analysis time = 0\n", {"wall_s": 0, "user_s": 0, "system_s": 0}))
    cell = th22()
    job = characterise.Job(cell, TYPICAL, NETLIST, tmp_path, [th22_point(cell, 0.0966, 0.0234)], "missing")
    with pytest.raises(CharacterisationError, match=r"nclp_th22_1 at typ_1p20V_25C, slew 0.0966 ns, load 0.0234 pF, "
                                                    r"A_fall-Y_fall: .*point.0.txt: ngspice wrote no waveform"):
        job.run()


def test_session_without_usage_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "ngspice", lambda folder, name, deck: ("", {"wall_s": 0, "user_s": 0, "system_s": 0}))
    cell = th22()
    job = characterise.Job(cell, TYPICAL, NETLIST, tmp_path, [th22_point(cell, 0.0966, 0.0234)], "usage")
    with pytest.raises(CharacterisationError, match=r"A_fall-Y_fall: ngspice printed no transient usage"):
        job.run()


def test_missing_netlist_names_cell_corner_and_arcs(tmp_path):
    cell = th22()
    job = characterise.Job(cell, TYPICAL, tmp_path / "absent.spice", tmp_path, [th22_point(cell, 0.0966, 0.0234)], "failed")
    with pytest.raises(CharacterisationError, match=r"nclp_th22_1 at typ_1p20V_25C, A_fall-Y_fall: .*absent.spice: No such file"):
        job.run()


def test_failed_ngspice_names_cell_corner_and_arcs(tmp_path):
    cell = th22()
    netlist = tmp_path / "broken.spice"
    netlist.write_text(NETLIST.read_text().replace("sg13_lv_nmos", "no_such_model", 1))
    job = characterise.Job(cell, TYPICAL, netlist, tmp_path, [th22_point(cell, 0.0966, 0.0234)], "failed")
    with pytest.raises(CharacterisationError, match=r"nclp_th22_1 at typ_1p20V_25C, A_fall-Y_fall: ngspice failed in .*tran.log"):
        job.run()


def test_one_grid_row_runs(tmp_path):
    cell = th22()
    points = [th22_point(cell, 0.0186, load, name) for name in ("A_fall-Y_fall", "B_fall-Y_fall") for load in (0.001, 0.0234)]
    job = characterise.Job(cell, TYPICAL, NETLIST, tmp_path, points, "row")
    results, records = job.run()
    assert len(results) == 4
    for found in results:
        assert 0.02 < found["delay_ns"] < 1 and 0 < found["settle_ns"] < 2
    assert results[1]["delay_ns"] > results[0]["delay_ns"] and results[3]["delay_ns"] > results[2]["delay_ns"]
    # One thread: user time stays close to wall time
    assert records[0]["user_s"] <= 1.2 * records[0]["wall_s"]
    assert records[0]["timepoints"] > 100 and records[0]["points"] == 4


def test_edge_from_a_walked_state_agrees_with_the_whole_history(tmp_path):
    # Second simulation of the restart: the same point with its walk in its own transient
    cell = th22()
    point = th22_point(cell, 0.0966, 0.0234, "B_fall-Y_fall")
    whole, _ = characterise.Job(cell, TYPICAL, NETLIST, tmp_path / "whole", [point], "whole").run()
    records, walked = [], {}
    restarted = characterise.run_points(cell, TYPICAL, NETLIST, tmp_path / "split", [point], "grid", None, 1, records, walked)
    assert [record["job"] for record in records] == ["walks from Y", "grid from Y"]
    assert set(walked[point.arc.name, point.side]) >= {"y", "xdut.zn"}
    for key in ("delay_ns", "transition_ns"):
        assert restarted[0][key] == pytest.approx(whole[0][key], rel=0.002), key
    assert restarted[0]["energy_pj"] == pytest.approx(whole[0]["energy_pj"], rel=0.02)
    # a second call reuses the walk, and a session of two walked states gives each point its own
    other = th22_point(cell, 0.0966, 0.0234, "A_fall-Y_fall")
    both = characterise.run_points(cell, TYPICAL, NETLIST, tmp_path / "again", [point, other], "grid", None, 1, records, walked)
    assert [record["job"] for record in records[2:]] == ["walks from Y", "grid from Y"]
    assert both[0]["delay_ns"] == pytest.approx(restarted[0]["delay_ns"], rel=1e-4)
    alone = characterise.run_points(cell, TYPICAL, NETLIST, tmp_path / "alone", [other], "grid", None, 1, records, walked)
    assert both[1]["delay_ns"] == pytest.approx(alone[0]["delay_ns"], rel=1e-4)
    assert abs(both[1]["delay_ns"] / both[0]["delay_ns"] - 1) > 0.01


def test_session_of_walked_and_unwalked_side_states_is_refused(tmp_path):
    cell = th22()
    falling, other = th22_point(cell, 0.0966, 0.0234), th22_point(cell, 0.0966, 0.0234, "B_fall-Y_fall")
    walked = {(falling.arc.name, falling.side): None, (other.arc.name, other.side): {"y": 1.2, "xdut.zn": 0.0}}
    with pytest.raises(CharacterisationError, match="points from Y mix walked and unwalked side states"):
        characterise.run_points(cell, TYPICAL, NETLIST, tmp_path, [falling, other], "grid", None, 1, [], walked)


def test_ngspice_error_names_the_log(tmp_path):
    with pytest.raises(CharacterisationError, match=r"broken.log"):
        characterise.ngspice(tmp_path, "broken.spice", "* broken\nxdut a b nosuchcell\n.end\n")


def test_lost_operating_point_names_the_state(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "ngspice", lambda folder, name, deck: ("leak0 = 1e-10\n", {"wall_s": 0, "user_s": 0, "system_s": 0}))
    with pytest.raises(CharacterisationError, match=r"leakage in !A&!B&!Y: no operating point"):
        characterise.leakages(th22(), TYPICAL, NETLIST, tmp_path, [])


INVERTER = """\
.subckt nclp_th22_1 A B Y VDD VSS
X0 VDD zn Y VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y zn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 zn Y nh VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 Y zn 1e-16
.ends
"""


def test_inverter_input_is_found(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(INVERTER)
    assert characterise.inverter_inputs(th22(), netlist) == {"Y": "zn"}


def test_output_with_two_gate_nets_gets_no_inner_nodeset(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(INVERTER.replace("X1 Y zn VSS", "X1 Y ZN2 VSS"))
    assert characterise.inverter_inputs(th22(), netlist) == {}
    deck = characterise.leakage_deck(th22(), TYPICAL, netlist, [((1, 1), (1,))])
    assert ".nodeset v(x0.y)=1.2" in deck and "xdut." not in deck


def test_leakage_deck_sets_the_inner_node_opposite(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(INVERTER)
    deck = characterise.leakage_deck(th22(), TYPICAL, netlist, [((1, 0), (1,)), ((1, 0), (0,))])
    assert ".nodeset v(x0.y)=1.2\n.nodeset v(x0.xdut.zn)=0\n" in deck
    assert ".nodeset v(x1.y)=0\n.nodeset v(x1.xdut.zn)=1.2\n" in deck


def test_leakage_deck_needs_the_cell(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(INVERTER.replace("nclp_th22_1", "other"))
    with pytest.raises(CharacterisationError, match="no .subckt nclp_th22_1"):
        characterise.leakage_deck(th22(), TYPICAL, netlist, [((1, 1), (1,))])


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def test_bad_function_table_stops_before_any_run(tmp_path, capsys):
    table = tmp_path / "functions.txt"
    table.write_text("nclp_th22_1 A,B Y !A&!B\n")
    out = tmp_path / "char"
    out.mkdir()
    stale = out / "typ_1p20V_25C.json"
    stale.write_text(json.dumps({"stale": True}))
    code = characterise.main(["nclp_th22_1", "--netlist", str(NETLIST), "--limits", str(ROOT / "signoff" / "nclp.limits.toml"),
                              "--out", str(out), "--functions", str(table)])
    assert code == 1
    assert "functions.txt:1:" in capsys.readouterr().err
    assert not stale.exists()


def test_failed_run_leaves_no_results(monkeypatch, tmp_path, capsys):
    out = tmp_path / "char"
    out.mkdir()
    (out / "typ_1p20V_25C.json").write_text("{}")

    def failing(*arguments):
        raise CharacterisationError("nclp_th22_1 at typ_1p20V_25C, slew 0.0186 ns, load 0.001 pF, A_fall-Y_fall: made to fail")

    monkeypatch.setattr(characterise, "characterise", failing)
    code = characterise.main(["nclp_th22_1", "--netlist", str(NETLIST), "--limits", str(ROOT / "signoff" / "nclp.limits.toml"),
                              "--out", str(out)])
    assert code == 1
    assert "A_fall-Y_fall: made to fail" in capsys.readouterr().err
    assert not list(out.glob("*.json"))
