# ------------------------------------------------------------------
# test_balance.py    Unit tests of the balance deck writer
# ------------------------------------------------------------------

import re

import pytest

from tokring import balance, function

TABLE = function.read()
COUNTS = {"nclp_th12_1": 4, "nclp_th22_1": 4, "nclp_th23_1": 9, "nclp_th34w2_1": 16, "nclp_th44_1": 8}


def replay(cell, start, edges):
    """Y after each edge, by the function table, from the start vector's forced output."""
    vector = list(start)
    state = cell.step((None,), tuple(vector))
    levels = []
    for edge in edges:
        vector[cell.inputs.index(edge.pin)] = edge.level
        state = cell.step(state, tuple(vector))
        levels.append((tuple(vector), state[0]))
    return levels


# ------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, count", sorted(COUNTS.items()))
def test_every_arc_and_side_state_is_measured(name, count):
    cell = TABLE[name]
    _, edges, _ = balance.schedule(cell)
    measured = [(edge.pin, edge.level, tuple(sorted(edge.state.items()))) for edge in edges if edge.output]
    assert len(measured) == len(set(measured)) == count
    wanted = {(arc.input, int(arc.input_edge == "rise"), tuple(sorted(state.items())))
              for arc in cell.arcs() for state in arc.side_states}
    assert set(measured) == wanted


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_measured_edges_move_y_from_their_side_state(name):
    cell = TABLE[name]
    start, edges, end_ns = balance.schedule(cell)
    assert cell.step((None,), start)[0] is not None
    before = cell.step((None,), start)[0]
    for edge, (vector, level) in zip(edges, replay(cell, start, edges)):
        if edge.output:
            assert level == int(edge.output == "rise") != before
            side = {name: value for name, value in zip(cell.inputs, vector) if name != edge.pin}
            assert side == edge.state
        before = level
    assert end_ns > edges[-1].start_ns + balance.RAMP_NS


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_edges_are_apart_and_in_order(name):
    _, edges, _ = balance.schedule(TABLE[name])
    gaps = [later.start_ns - earlier.start_ns for earlier, later in zip(edges, edges[1:])]
    assert min(gaps) == pytest.approx(balance.RAMP_NS + balance.SETTLE_NS)


def test_data_edges_come_first():
    _, edges, _ = balance.schedule(TABLE["nclp_th23_1"])
    outputs = [edge.output for edge in edges if edge.output]
    assert outputs == sorted(outputs, key=lambda output: output != "fall")


def test_two_outputs_refused(tmp_path):
    table = tmp_path / "functions.txt"
    table.write_text("twin A,B Y !A&!B A&B hold\ntwin A,B Z !A|!B A&B none\n")
    with pytest.raises(balance.BalanceError, match="twin: the balance bench takes cells with one output"):
        balance.schedule(function.cell("twin", table))


def test_cell_without_spacer_edge_refused(tmp_path):
    table = tmp_path / "functions.txt"
    table.write_text("stuck A,B Y !A&!B 0 hold\n")
    with pytest.raises(balance.BalanceError, match="stuck: the function table gives no DATA or no spacer edge"):
        balance.schedule(function.cell("stuck", table))


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def meas_lines(text, prefix):
    return {match.group(1): match.group(2) for match in re.finditer(rf"^\.meas tran ({prefix}_\w+) (.*)$", text, re.M)}


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_figures_take_the_worst_of_every_edge(name):
    cell = TABLE[name]
    prefix = balance.short(name)
    lines = meas_lines(balance.deck([cell], "title"), prefix)
    data = [key for key in lines if key.startswith(f"{prefix}_data_") and key != f"{prefix}_data_ps"]
    spacer = [key for key in lines if key.startswith(f"{prefix}_spacer_") and key != f"{prefix}_spacer_ps"]
    assert len(data) + len(spacer) == COUNTS[name]
    for names, figure in ((data, "data_ps"), (spacer, "spacer_ps")):
        formula = re.fullmatch(r"param='(.*) \* 1e12'", lines[f"{prefix}_{figure}"]).group(1)
        assert sorted(re.findall(rf"{prefix}_\w+", formula)) == sorted(names)


def test_mismatch_formula_is_relative_to_the_faster_edge():
    text = balance.deck([TABLE["nclp_th22_1"]], "title")
    formula = re.search(r"th22_mismatch_pct param='(.*)'", text).group(1)
    for data, spacer in ((100.0, 125.0), (125.0, 100.0)):
        value = eval(formula.replace("th22_data_ps", str(data)).replace("th22_spacer_ps", str(spacer)),
                     {"abs": abs, "min": min})
        assert value == pytest.approx(25.0)


def test_trigger_windows_open_just_before_each_edge():
    cell = TABLE["nclp_th23_1"]
    _, edges, _ = balance.schedule(cell)
    text = balance.deck([cell], "title")
    windows = [float(value) for value in re.findall(r"trig v\(th23_\w\) val=half \w+=1 td=([0-9.]+)n", text)]
    starts = [edge.start_ns for edge in edges if edge.output]
    assert windows == pytest.approx([start - 0.001 for start in starts])


def test_deck_leaves_models_and_cells_to_signoff():
    text = balance.deck([TABLE[name] for name in sorted(COUNTS)], "tokring_nclp balance")
    assert text.startswith("* tokring_nclp balance\n")
    assert "Generated by tokring.balance" in text
    assert not re.search(r"^\.(lib|include|subckt|temp)\b", text, re.M | re.I)
    assert re.search(r"^\.tran 1p [0-9.]+n 0 5p$", text, re.M)
    for name in COUNTS:
        assert re.search(rf"^X\w+ .* VDD VSS {name}$", text, re.M)


def test_no_cell_refused():
    with pytest.raises(balance.BalanceError, match="no cell"):
        balance.deck([], "title")


@pytest.mark.parametrize("name", ["th22", "nclp_th22", "tokring_th22_1"])
def test_name_outside_the_leaf_pattern_refused(name):
    with pytest.raises(balance.BalanceError, match="not a leaf name"):
        balance.short(name)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def test_command_writes_the_deck(tmp_path):
    out = tmp_path / "balance.spice"
    assert balance.main([str(out), "nclp_th22_1", "nclp_th44_1"]) == 0
    assert "Xth44 " in out.read_text()


def test_unknown_cell_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "balance.spice"
    assert balance.main([str(out), "nclp_th22_1", "nclp_th99_1"]) == 1
    assert "no row for nclp_th99_1" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_table_names_file_and_line(tmp_path, capsys):
    table = tmp_path / "functions.txt"
    table.write_text("# cell inputs output falls rises otherwise\nnclp_th22_1 A,B Y !A&&!B A&B hold\n")
    assert balance.main([str(tmp_path / "out.spice"), "nclp_th22_1", "--functions", str(table)]) == 1
    assert f"{table}:2:" in capsys.readouterr().err


def test_missing_table_fails(tmp_path, capsys):
    assert balance.main([str(tmp_path / "out.spice"), "nclp_th22_1", "--functions", str(tmp_path / "none.txt")]) == 1
    assert "no such function table" in capsys.readouterr().err
