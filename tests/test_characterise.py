# ------------------------------------------------------------------
# test_characterise.py    Unit tests of the characteriser
# ------------------------------------------------------------------

import json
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


def th22_pairs(cell):
    arcs = {arc.name: arc for arc in cell.arcs()}
    return [(arcs[name], arcs[name].side_states[0]) for name in ("A_fall-Y_fall", "A_rise-Y_rise")]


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
    job = characterise.Job(cell, TYPICAL, NETLIST, tmp_path, th22_pairs(cell), 0.0186, [0.001, 0.31], "off")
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

def test_plan_moves_the_side_input_first():
    cell = th22()
    stimulus = characterise.plan(cell, th22_pairs(cell), 0.0966, 0.3)
    assert stimulus.start == (1, 1)
    moves = [(event.pin, event.level, event.arc.name if event.arc else None) for event in stimulus.events]
    assert moves == [("B", 0, None), ("A", 0, "A_fall-Y_fall"), ("B", 1, None), ("A", 1, "A_rise-Y_rise")]
    times = [event.time_ns for event in stimulus.events]
    settle = characterise.SETTLE_NS + characterise.SETTLE_NS_PER_PF * 0.3
    assert all(later - earlier > settle for earlier, later in zip(times, times[1:]))
    assert stimulus.end_ns > times[-1] + settle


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
def test_choice_of_side_state_for_th23(monkeypatch, tmp_path, slow):
    cell = function.cell("nclp_th23_1", LEAVES)
    falling = next(arc for arc in cell.arcs() if arc.name == "A_fall-Y_fall")
    slower = falling.side_states[slow]

    def fake_pool(jobs, workers):
        results = []
        for job in jobs:
            point = []
            for arc, state in job.pairs:
                delay = 0.2 if state == slower else 0.1
                point.append({"arc": arc.name, "delay_ns": delay * (1 + 9 * (job.slew_ns > 1))})
            results.append(([point], {"points": 1, "job": job.tag, "wall_s": 0, "user_s": 0, "system_s": 0}))
        return results

    monkeypatch.setattr(characterise, "pool", fake_pool)
    chosen = characterise.choose_states(cell, TYPICAL, NETLIST, tmp_path, 1, [])
    assert chosen["A_fall-Y_fall"] == slower
    assert chosen["A_rise-Y_rise"] == {"B": 1, "C": 1}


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


def synthetic(cell, load_pf, delays, transitions, charges):
    """Waveforms of a TH22 run with straight output edges and square supply pulses of known charge."""
    stimulus = characterise.plan(cell, th22_pairs(cell), 0.0966, load_pf)
    times = np.linspace(0, stimulus.end_ns * 1e-9, 200001)
    vdd = TYPICAL.vdd
    output = np.full_like(times, vdd)
    supply = np.full_like(times, -1e-10)
    inputs = {name: np.full_like(times, vdd) for name in cell.inputs}
    measured = [event for event in stimulus.events if event.arc]
    for event in stimulus.events:
        half = characterise.ramp_ns(event.slew_ns) / 2 * 1e-9
        start, stop = event.time_ns * 1e-9 - half, event.time_ns * 1e-9 + half
        share = np.clip((times - start) / (stop - start), 0, 1)
        inputs[event.pin] = np.where(times < start, inputs[event.pin], inputs[event.pin] + (event.level * vdd - inputs[event.pin]) * share)
    for event, delay, transition, pulse in zip(measured, delays, transitions, charges):
        rising = event.arc.output_edge == "rise"
        middle = (event.time_ns + delay) * 1e-9
        span = transition / 0.6 * 1e-9
        share = np.clip((times - middle + span / 2) / span, 0, 1)
        edge = share if rising else 1 - share
        output = np.where(times < middle - span / 2, output, edge * vdd)
        window = (times >= middle - span / 2) & (times < middle + span / 2)
        supply[window] -= pulse / span
    columns = [inputs["A"], inputs["B"], output, np.zeros_like(times), np.zeros_like(times), supply]
    return stimulus, times, dict(zip(PROBES, columns))


def test_measure_reads_known_edges():
    cell, load = th22(), 0.01
    charges = (9e-15, 20e-15)
    stimulus, times, waves = synthetic(cell, load, (0.150, 0.110), (0.060, 0.080), charges)
    found = {entry["arc"]: entry for entry in characterise.measure(cell, TYPICAL, stimulus, load, times, waves, "here")}
    falling, rising = found["A_fall-Y_fall"], found["A_rise-Y_rise"]
    assert falling["delay_ns"] == pytest.approx(0.150, abs=1e-4)
    assert rising["delay_ns"] == pytest.approx(0.110, abs=1e-4)
    assert falling["transition_ns"] == pytest.approx(0.060, abs=1e-4)
    assert rising["transition_ns"] == pytest.approx(0.080, abs=1e-4)
    assert falling["energy_pj"] == pytest.approx(1.2 * 9e-3, rel=1e-2)
    assert rising["energy_pj"] == pytest.approx(1.2 * 20e-3 - load * 1.2 ** 2, rel=1e-2)


def test_measure_names_the_point_when_the_output_stays():
    cell, load = th22(), 0.01
    stimulus, times, waves = synthetic(cell, load, (0.150, 0.110), (0.060, 0.080), (1e-15, 1e-15))
    waves["v(y)"] = np.full_like(times, TYPICAL.vdd)
    with pytest.raises(CharacterisationError, match="nclp_th22_1 at typ, slew 0.0966 ns, load 0.01 pF, A_fall-Y_fall"):
        characterise.measure(cell, TYPICAL, stimulus, load, times, waves, "nclp_th22_1 at typ, slew 0.0966 ns, load 0.01 pF")


# ------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------

def test_transient_past_its_step_count_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "MOST_STEPS", 40)
    cell = th22()
    job = characterise.Job(cell, TYPICAL, NETLIST, tmp_path, th22_pairs(cell), 0.0966, [0.01], "bounded")
    with pytest.raises(CharacterisationError, match="load 0.01 pF, A_fall-Y_fall and A_rise-Y_rise: .*within its bound of 40 steps"):
        job.run()


def test_missing_point_names_cell_corner_arc_and_point(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "ngspice", lambda folder, name, deck: ("", {"wall_s": 0, "user_s": 0, "system_s": 0}))
    cell = th22()
    job = characterise.Job(cell, TYPICAL, NETLIST, tmp_path, th22_pairs(cell), 0.0966, [0.0234], "missing")
    with pytest.raises(CharacterisationError, match=r"nclp_th22_1 at typ_1p20V_25C, slew 0.0966 ns, load 0.0234 pF, "
                                                    r"A_fall-Y_fall and A_rise-Y_rise: .*point.0.txt: ngspice wrote no waveform"):
        job.run()


def test_failed_ngspice_names_cell_corner_and_arcs(tmp_path):
    cell = th22()
    job = characterise.Job(cell, TYPICAL, tmp_path / "absent.spice", tmp_path, th22_pairs(cell), 0.0966, [0.0234], "failed")
    with pytest.raises(CharacterisationError, match=r"nclp_th22_1 at typ_1p20V_25C, slew 0.0966 ns, A_fall-Y_fall and "
                                                    r"A_rise-Y_rise: ngspice failed in .*tran.log"):
        job.run()


def test_one_grid_row_runs(tmp_path):
    cell = th22()
    job = characterise.Job(cell, TYPICAL, NETLIST, tmp_path, th22_pairs(cell), 0.0186, [0.001, 0.0234], "row")
    results, timing = job.run()
    assert len(results) == 2
    for point in results:
        delays = {entry["arc"]: entry["delay_ns"] for entry in point}
        assert 0.02 < delays["A_fall-Y_fall"] < 1 and 0.02 < delays["A_rise-Y_rise"] < 1
    heavier = {entry["arc"]: entry["delay_ns"] for entry in results[1]}
    lighter = {entry["arc"]: entry["delay_ns"] for entry in results[0]}
    assert all(heavier[name] > lighter[name] for name in heavier)
    # One thread: user time stays close to wall time
    assert timing["user_s"] <= 1.2 * timing["wall_s"]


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
