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


def test_reference_without_the_characteriser_output_fails(tmp_path, monkeypatch):
    limits = Path(__file__).resolve().parents[1] / "signoff" / "nclp.limits.toml"
    monkeypatch.chdir(tmp_path)
    with pytest.raises(compare.CompareError, match="nclp_th22_1/typ_1p20V_25C.json: no side state of B_fall-Y_fall"):
        compare.reference("nclp_th22_1", "typ_1p20V_25C", ("nclp_th22_1", "delay", "Y", "B", "fall"), 1, 0, limits=limits)
