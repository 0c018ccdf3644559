# ------------------------------------------------------------------
# test_compare.py    Unit tests of the table-by-table Liberty comparison
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from tokring.liberty import Table

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "characterisation" / "compare.py"
spec = importlib.util.spec_from_file_location("compare", SCRIPT)
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)

INDEX = [0.1, 0.2]
KEY = ("cell", "delay", "Y", "A", "rise")


def table(values):
    return Table(INDEX, INDEX, values)


def test_largest_change_either_order():
    old = {KEY: table([[1.0, 1.0], [1.0, 1.0]]), KEY[:1] + ("delay", "Y", "B", "rise"): table([[1.0, 1.0], [1.0, 1.0]])}
    new = {KEY: table([[1.0, 1.02], [1.0, 1.0]]), KEY[:1] + ("delay", "Y", "B", "rise"): table([[1.0, 1.0], [1.05, 1.0]])}
    largest, _, _ = compare.changes(old, new)
    assert largest["cell", "delay"][1][3] == "B" and largest["cell", "delay"][2:4] == (1, 0)
    swapped = {key: new[key] for key in new}
    swapped[KEY], swapped[KEY[:1] + ("delay", "Y", "B", "rise")] = table([[1.0, 1.05], [1.0, 1.0]]), table([[1.0, 1.0], [1.02, 1.0]])
    largest, _, _ = compare.changes(old, swapped)
    assert largest["cell", "delay"][1][3] == "A" and largest["cell", "delay"][2:4] == (0, 1)


@pytest.mark.parametrize("after, moved", [(0.010099, 0), (0.010101, 1), (1.0004, 0), (1.0006, 1)])
def test_delay_just_past_one_percent_or_half_a_picosecond(after, moved):
    before = 0.01 if after < 0.5 else 1.0
    old = {KEY: table([[before, 1.0], [1.0, 1.0]])}
    new = {KEY: table([[after, 1.0], [1.0, 1.0]])}
    _, count, entries = compare.changes(old, new)
    assert (count["cell"], entries["cell"]) == (moved, 4)


def test_table_in_one_file_only_fails():
    with pytest.raises(compare.CompareError, match="cell/delay/Y/A/rise is in one file only"):
        compare.changes({KEY: table([[1.0, 1.0], [1.0, 1.0]])}, {})


def test_other_indices_fail():
    with pytest.raises(compare.CompareError, match="has other indices"):
        compare.changes({KEY: table([[1.0, 1.0], [1.0, 1.0]])}, {KEY: Table(INDEX, [0.1, 0.3], [[1.0, 1.0], [1.0, 1.0]])})


def test_missing_capacitance_fails():
    with pytest.raises(compare.CompareError, match="cell/A/rise_capacitance has no value"):
        compare.capacitance_changes({("cell", "A", "rise_capacitance"): 0.003}, {("cell", "A", "rise_capacitance"): None})


def test_garbled_liberty_fails(tmp_path, capsys):
    broken = tmp_path / "broken.lib"
    broken.write_text("library (x) {\n  cell (y) {\n")
    assert compare.main([str(broken), str(broken)]) == 1
    assert "broken.lib" in capsys.readouterr().err


@pytest.mark.parametrize("after, listed", [(0.010099, 0), (0.010101, 1), (0.009899, 1), (0.009901, 0),
                                           (1.0004, 0), (1.0006, 1), (0.9994, 1), (0.9996, 0)])
def test_moved_entries_just_past_each_limit_in_both_senses(after, listed):
    before = 0.01 if after < 0.5 else 1.0
    old = {KEY: table([[1.0, 1.0], [before, 1.0]])}
    new = {KEY: table([[1.0, 1.0], [after, 1.0]])}
    found = compare.moved_entries(old, new)
    assert len(found) == listed
    if listed:
        assert found[0] == (KEY, 1, 0, before, after)


def test_moved_entries_leave_out_slews_and_energies():
    slew = ("cell", "slew", "Y", "A", "rise")
    assert compare.moved_entries({slew: table([[1.0, 1.0], [1.0, 1.0]])}, {slew: table([[2.0, 1.0], [1.0, 1.0]])}) == []


def test_moved_entries_need_the_table_in_both_files():
    with pytest.raises(compare.CompareError, match="cell/delay/Y/A/rise is in one file only"):
        compare.moved_entries({KEY: table([[1.0, 1.0], [1.0, 1.0]])}, {})


@pytest.mark.parametrize("value, side", [(1.375, "new"), (1.125, "old"), (1.25, "neither"), (0.9, "old"), (2.0, "new")])
def test_reference_is_nearer_one_file_either_way(value, side):
    assert compare.nearer(value, 1.0, 1.5) == side
    swapped = {"new": "old", "old": "new", "neither": "neither"}[side]
    assert compare.nearer(value, 1.5, 1.0) == swapped


ENTRY = (("nclp_th22_1", "delay", "Y", "B", "fall"), 1, 0, 0.1, 0.11)


def written(folder, text):
    """A characteriser output of nclp_th22_1 at the typical corner holding text."""
    (folder / "nclp_th22_1").mkdir()
    (folder / "nclp_th22_1" / "typ_1p20V_25C.json").write_text(text)


def test_reference_without_the_characteriser_output_fails(tmp_path):
    cell = compare.function.cell("nclp_th22_1")
    with pytest.raises(compare.CompareError, match="nclp_th22_1/typ_1p20V_25C.json: missing or unreadable"):
        compare.reference_points(cell, "typ_1p20V_25C", [ENTRY], char=tmp_path)


def test_reference_with_garbled_characteriser_output_fails(tmp_path):
    cell = compare.function.cell("nclp_th22_1")
    written(tmp_path, '{"arcs": [')
    with pytest.raises(compare.CompareError, match="missing or unreadable"):
        compare.reference_points(cell, "typ_1p20V_25C", [ENTRY], char=tmp_path)


def test_reference_without_the_arc_fails(tmp_path):
    cell = compare.function.cell("nclp_th22_1")
    written(tmp_path, '{"arcs": [{"input": "A", "input_edge": "fall", "output": "Y", "side_state": {"B": 0}}]}')
    with pytest.raises(compare.CompareError, match="no side state of nclp_th22_1 B to Y fall"):
        compare.reference_points(cell, "typ_1p20V_25C", [ENTRY], char=tmp_path)


def test_reference_point_takes_the_chosen_side_state_and_grid_point(tmp_path):
    cell = compare.function.cell("nclp_th22_1")
    written(tmp_path, '{"arcs": [{"input": "B", "input_edge": "fall", "output": "Y", "side_state": {"A": 0}}]}')
    point, = compare.reference_points(cell, "typ_1p20V_25C", [ENTRY], char=tmp_path)
    assert (point.arc.name, point.side, point.slew_ns, point.load_pf) == ("B_fall-Y_fall", (("A", 0),), 0.0966, 0.001)
