# ------------------------------------------------------------------
# test_function.py    Unit tests of the function table reader
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from tokring import function
from tokring.function import Expression, FunctionError

LEAVES = Path(__file__).resolve().parent / "cases" / "functions_leaves.txt"


def table(tmp_path, *rows):
    path = tmp_path / "functions.txt"
    path.write_text("# cell inputs output falls rises otherwise\n" + "\n".join(rows) + "\n")
    return path


# ------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------

@pytest.mark.parametrize("text, levels, value", [
    ("!A&!B",        {"A": 0, "B": 0}, 1),
    ("!A&!B",        {"A": 1, "B": 0}, 0),
    ("A|B&C",        {"A": 0, "B": 1, "C": 0}, 0),
    ("A|B&C",        {"A": 1, "B": 0, "C": 0}, 1),
    ("(A|B)&C",      {"A": 1, "B": 0, "C": 0}, 0),
    ("A^B",          {"A": 1, "B": 1}, 0),
    ("!(A&B)",       {"A": 1, "B": 0}, 1),
    ("1",            {}, 1),
])
def test_expression_value(text, levels, value):
    assert Expression(text).value(levels) == value


@pytest.mark.parametrize("text", ["", "A&", "(A|B", "A+B", "A B", "&A", "A)"])
def test_bad_expression_fails(text):
    with pytest.raises(ValueError):
        Expression(text)


# ------------------------------------------------------------------
# The library's table
# ------------------------------------------------------------------

def test_library_table_reads():
    cell = function.cell("nclp_th22_1")
    assert cell.inputs == ["A", "B"]
    assert [output.name for output in cell.outputs] == ["Y"]
    assert cell.holds


def test_th22_arcs():
    arcs = {arc.name: arc for arc in function.cell("nclp_th22_1").arcs()}
    assert set(arcs) == {"A_fall-Y_fall", "A_rise-Y_rise", "B_fall-Y_fall", "B_rise-Y_rise"}
    assert arcs["A_fall-Y_fall"].when == "!B"
    assert arcs["A_rise-Y_rise"].when == "B"
    assert arcs["B_fall-Y_fall"].side_states == [{"A": 0}]
    assert all(arc.sense == "positive_unate" for arc in arcs.values())


def test_th22_stable_states():
    states = function.cell("nclp_th22_1").stable_states()
    assert len(states) == 6
    assert ((0, 1), (0,)) in states and ((0, 1), (1,)) in states
    assert ((0, 0), (1,)) not in states


# Arc and side-state counts of the plan's leaves (th12 4, th22 4, th23 9, th34w2 16, th44 8)
@pytest.mark.parametrize("name, arcs, combinations", [
    ("nclp_th12_1", 4, 4), ("nclp_th22_1", 4, 4), ("nclp_th23_1", 6, 9),
    ("nclp_th34w2_1", 8, 16), ("nclp_th44_1", 8, 8),
])
def test_arc_counts(name, arcs, combinations):
    found = function.cell(name, LEAVES).arcs()
    assert len(found) == arcs
    assert sum(len(arc.side_states) for arc in found) == combinations


def test_th23_side_states_and_when():
    arcs = {arc.name: arc for arc in function.cell("nclp_th23_1", LEAVES).arcs()}
    falling = arcs["A_fall-Y_fall"]
    assert sorted(map(sorted, (state.items() for state in falling.side_states))) == [[("B", 0), ("C", 1)], [("B", 1), ("C", 0)]]
    assert falling.when == "(!B&C)|(B&!C)"
    assert arcs["A_rise-Y_rise"].when == "B&C"


def test_when_leaves_out_inputs_that_decide_nothing(tmp_path):
    path = table(tmp_path, "nclp_x A,B,C Y !A&!C A&B&C hold")
    arcs = {arc.name: arc for arc in function.cell("nclp_x", path).arcs()}
    assert len(arcs["A_fall-Y_fall"].side_states) == 2
    assert arcs["A_fall-Y_fall"].when == "!C"
    assert arcs["A_rise-Y_rise"].when == "B&C"
    assert arcs["B_rise-Y_rise"].when == "A&C"


def test_th34w2_weight():
    arcs = {arc.name: arc for arc in function.cell("nclp_th34w2_1", LEAVES).arcs()}
    assert len(arcs["A_fall-Y_fall"].side_states) == 6
    assert len(arcs["B_fall-Y_fall"].side_states) == 2


def test_walk_holds_the_output():
    cell = function.cell("nclp_th22_1")
    route = cell.walk(((1, 1), (1,)), lambda state: state == ((1, 0), (1,)))
    assert route == [((1, 0), (1,))]
    assert cell.walk(((1, 1), (1,)), lambda state: state == ((0, 0), (1,))) is None


# ------------------------------------------------------------------
# Bad tables fail and name the line
# ------------------------------------------------------------------

@pytest.mark.parametrize("row, words", [
    ("nclp_x A,B Y !A&!B A&B",                "found 5 fields"),
    ("nclp_x A,B Y !A&!B A&B maybe",         "hold or none"),
    ("nclp_x A,B Y !A&&B A&B hold",          "unexpected"),
    ("nclp_x A,B Y !A&!C A&B hold",          "C, which is not an input"),
    ("nclp_x A,B Y !A !A&B hold",            "both falls and rises"),
    ("nclp_x A,B Y !A&!B A&B none",          "neither driven nor held"),
    ("nclp_x A,A Y !A A hold",               "listed twice"),
    ("nclp_x A,B A !A&!B A&B hold",          "also an input"),
    ("nclp_x A,2B Y !A A hold",              "not a name"),
])
def test_bad_row_names_its_line(tmp_path, row, words):
    path = table(tmp_path, "nclp_ok A,B Y !A&!B A&B hold", row)
    with pytest.raises(FunctionError, match=rf"{path.name}:3: .*{words}"):
        function.read(path)


def test_repeated_output_fails(tmp_path):
    path = table(tmp_path, "nclp_x A,B Y !A&!B A&B hold", "nclp_x A,B Y !A&!B A&B hold")
    with pytest.raises(FunctionError, match=r":3: output Y of nclp_x is listed twice"):
        function.read(path)


def test_missing_and_empty_tables_fail(tmp_path):
    with pytest.raises(FunctionError, match="no such function table"):
        function.read(tmp_path / "absent.txt")
    with pytest.raises(FunctionError, match="holds no cell"):
        function.read(table(tmp_path))
    with pytest.raises(FunctionError, match="no row for nclp_y"):
        function.cell("nclp_y", table(tmp_path, "nclp_x A,B Y !A&!B A&B hold"))


# ------------------------------------------------------------------
# Routes into a state
# ------------------------------------------------------------------

def test_enter_from_nothing_starts_at_the_nearest_forced_state():
    cell = function.cell("nclp_th22_1")
    route, start = cell.enter(None, lambda state: state == ((0, 1), (0,)))
    assert start == ((0, 0), (0,)) and route == [((0, 1), (0,))]


def test_enter_keeps_an_input_where_it_can():
    cell = function.cell("nclp_th23_1")
    goal = lambda state: state[0][1:] == (0, 1) and state[1] == (1,)
    route, start = cell.enter(((1, 1, 1), (1,)), goal, keep=("A",))
    assert start == ((1, 1, 1), (1,)) and all(state[0][0] == 1 for state in route)


def test_enter_moves_a_kept_input_when_it_must():
    cell = function.cell("nclp_th22_1")
    route, _ = cell.enter(((1, 1), (1,)), lambda state: state[0] == (0, 1), keep=("A",))
    assert route[-1][0] == (0, 1)


def test_enter_finds_no_route_to_an_unreachable_state():
    cell = function.cell("nclp_th22_1")
    # Y high with both inputs low is never reached
    assert cell.enter(None, lambda state: state == ((0, 0), (1,))) is None
    assert cell.enter(((1, 1), (1,)), lambda state: state == ((0, 0), (1,))) is None
