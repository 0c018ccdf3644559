# ------------------------------------------------------------------
# test_figures.py    Unit tests of the datasheet figures of the leaves
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from tokring.liberty import Table

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "figures" / "leaves.py"
spec = importlib.util.spec_from_file_location("leaves", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

SLEWS = [0.0186, 0.0966]
LOADS = [0.001, 0.0234]


def flat(value):
    return Table(SLEWS, LOADS, [[value, value], [value, value]])


# ------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------

def test_grid_point_gives_its_entry():
    table = Table(SLEWS, LOADS, [[1.0, 2.0], [3.0, 4.0]])
    assert figures.interpolate(table, 0.0966, 0.001, "here") == 3.0
    assert figures.interpolate(table, 0.0186, 0.0234, "here") == 2.0


def test_between_points_is_linear():
    table = Table(SLEWS, LOADS, [[1.0, 2.0], [3.0, 4.0]])
    assert figures.interpolate(table, (SLEWS[0] + SLEWS[1]) / 2, (LOADS[0] + LOADS[1]) / 2, "here") == pytest.approx(2.5)


@pytest.mark.parametrize("slew, load", [(0.0185, 0.01), (0.0967, 0.01), (0.05, 0.00099), (0.05, 0.0235)])
def test_points_just_outside_are_refused(slew, load):
    with pytest.raises(figures.FigureError, match="outside the table"):
        figures.interpolate(flat(1.0), slew, load, "here")


# ------------------------------------------------------------------
# Leaf figures pick the last input of each edge
# ------------------------------------------------------------------

def stub_library(delays, vdd=1.2):
    """delays[(pin, edge)] in ns; every other table is flat."""
    def table(kind):
        def pick(pin, related, edge):
            return flat(delays[(related, edge)] if kind == "delay" else {"slew": 0.05, "power": 0.004}[kind])
        return pick

    cell = SimpleNamespace(area=18.144, cell_leakage_power=90.0, leakage=[("!A&!B&!Y", 60.0), ("A&B&Y", 120.0)],
                           timing=table("delay"), transition=table("slew"), power=table("power"),
                           pins={"A": SimpleNamespace(direction="input", capacitance=0.004),
                                 "B": SimpleNamespace(direction="input", capacitance=0.003),
                                 "Y": SimpleNamespace(direction="output", capacitance=None)})
    return SimpleNamespace(cells={"nclp_th22_1": cell}, attributes={"nom_voltage": str(vdd)})


@pytest.mark.parametrize("slower_fall, slower_rise", [("A", "B"), ("B", "A")])
def test_last_input_is_the_slower_each_way(monkeypatch, slower_fall, slower_rise):
    delays = {("A", "fall"): 0.10, ("B", "fall"): 0.10, ("A", "rise"): 0.20, ("B", "rise"): 0.20}
    delays[(slower_fall, "fall")] = 0.15
    delays[(slower_rise, "rise")] = 0.25
    monkeypatch.setattr(figures.liberty, "read", lambda path: stub_library(delays))
    found = figures.leaf_figures("stub.lib", "nclp_th22_1")
    assert (found["data_input"], found["data_ns"]) == (slower_fall, pytest.approx(0.15))
    assert (found["spacer_input"], found["spacer_ns"]) == (slower_rise, pytest.approx(0.25))
    assert found["internal_pj"] == pytest.approx(0.008)
    assert found["cycle_pj"] == pytest.approx(0.008 + 0.010 * 1.2 ** 2)
    assert found["leakage_range_pw"] == (60.0, 120.0)


def test_missing_cell_fails(monkeypatch):
    monkeypatch.setattr(figures.liberty, "read", lambda path: SimpleNamespace(cells={}, attributes={}))
    with pytest.raises(figures.FigureError, match="stub.lib: no cell nclp_th22_1"):
        figures.leaf_figures("stub.lib", "nclp_th22_1")


# ------------------------------------------------------------------
# Kit tables: the timing group whose condition holds
# ------------------------------------------------------------------

KIT = """library (kit) {
  lu_table_template (t2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (sg13g2_a21o_1) {
    area : 12.7;
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A2";
        when : "!B1";
        cell_fall (t2) { values ("0.1, 0.1", "0.1, 0.1"); }
      }
      timing () {
        related_pin : "A2";
        cell_fall (t2) { values ("0.3, 0.3", "0.3, 0.3"); }
      }
    }
  }
}
"""


@pytest.mark.parametrize("side, value", [({"A1": 1, "B1": 0}, 0.1), ({"A1": 1, "B1": 1}, 0.3)])
def test_kit_condition_picks_its_group(tmp_path, side, value):
    path = tmp_path / "kit.lib"
    path.write_text(KIT)
    top, cells = figures.kit_cells(path)
    table = figures.kit_table(path, top, cells, "sg13g2_a21o_1", "X", "A2", side, "cell_fall")
    assert figures.interpolate(table, 0.05, 0.01, "here") == pytest.approx(value)


def test_kit_missing_table_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(KIT)
    top, cells = figures.kit_cells(path)
    with pytest.raises(figures.FigureError, match="kit.lib: sg13g2_a21o_1 has no cell_rise from A2 to X"):
        figures.kit_table(path, top, cells, "sg13g2_a21o_1", "X", "A2", {"A1": 1, "B1": 0}, "cell_rise")


def test_kit_missing_gate_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(KIT)
    with pytest.raises(figures.FigureError, match="kit.lib: no cell sg13g2_and2_1"):
        figures.kit_celement(path)


def and2_library(a_fall, b_fall):
    def group(pin, fall):
        return f"""      timing () {{
        related_pin : "{pin}";
        cell_fall (t2) {{ values ("{fall}, {fall}", "{fall}, {fall}"); }}
        cell_rise (t2) {{ values ("0.2, 0.2", "0.2, 0.2"); }}
      }}
"""
    return KIT.replace("  cell (sg13g2_a21o_1) {", f"""  cell (sg13g2_and2_1) {{
    area : 9.07;
    pin (A) {{ direction : input; capacitance : 0.0031; }}
    pin (B) {{ direction : input; capacitance : 0.0029; }}
    pin (X) {{
      direction : output;
{group("A", a_fall)}{group("B", b_fall)}    }}
  }}
  cell (sg13g2_a21o_1) {{""")


@pytest.mark.parametrize("a_fall, b_fall, last", [(0.1, 0.15, "B"), (0.15, 0.1, "A")])
def test_kit_and_takes_the_slower_input(tmp_path, a_fall, b_fall, last):
    path = tmp_path / "kit.lib"
    path.write_text(and2_library(a_fall, b_fall))
    found = figures.kit_and(path)
    assert (found["fall_input"], found["fall_ns"]) == (last, pytest.approx(0.15))
    assert found["rise_ns"] == pytest.approx(0.2)
    assert found["area"] == pytest.approx(9.07)
    assert found["capacitance_pf"] == {"A": pytest.approx(0.0031), "B": pytest.approx(0.0029)}


def test_kit_and_missing_fails(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(KIT)
    with pytest.raises(figures.FigureError, match="kit.lib: no cell sg13g2_and2_1"):
        figures.kit_and(path)


# ------------------------------------------------------------------
# The committed figures are those of the committed Liberty
# ------------------------------------------------------------------

def test_committed_figures_are_current(tmp_path):
    out = tmp_path / "leaves.txt"
    assert figures.main([str(out)]) == 0
    assert out.read_text() == (ROOT / "benches" / "figures" / "leaves.txt").read_text()
