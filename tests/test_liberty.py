# ------------------------------------------------------------------
# test_liberty.py    Tests of the Liberty writer and reader
# ------------------------------------------------------------------

import copy
import itertools
import json
import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tokring import function, liberty

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
TH22      = CASES / "nclp_th22_1.typ_1p20V_25C.json"
FUNCTIONS = CASES / "functions_probes.txt"

TYPICAL = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
SLOW    = {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temp": 125}
HEIGHT  = 3.78
WIDTHS  = {"nclp_th22_1": 2.88, "nclp_probe_2": 3.36, "nclp_probe_3": 3.84, "nclp_probe_4": 1.92}
PROBES  = ["nclp_probe_2", "nclp_probe_3", "nclp_probe_4"]


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def th22():
    return json.loads(TH22.read_text())


def characterisation(name, corner=TYPICAL):
    """Made-up but plausible numbers for a probe cell, different in every arc and entry."""
    cell = function.cell(name, FUNCTIONS)
    grid = th22()
    slews, loads = grid["slews_ns"], grid["loads_pf"]

    def table(base, per_slew, per_load):
        return [[float(f"{base + per_slew * slew + per_load * load + 0.1 * slew * load:.4g}") for load in loads]
                for slew in slews]

    arcs = []
    for index, arc in enumerate(cell.arcs()):
        arcs.append({
            "input": arc.input, "output": arc.output,
            "input_edge": arc.input_edge, "output_edge": arc.output_edge,
            "sense": arc.sense, "when": arc.when,
            "delay_ns":      table(0.012 + 0.003 * index, 0.31, 2.6),
            "transition_ns": table(0.009 + 0.002 * index, 0.42, 5.3),
            "energy_pj":     table(0.0021 + 0.0001 * index, 0.0018, -0.002),
        })
    return {
        "generator": "tokring.characterise",
        "cell": name,
        "corner": dict(corner),
        "slews_ns": slews,
        "loads_pf": loads,
        "arcs": arcs,
        "capacitance_pf": {pin: {"rise": 0.0021 + 0.0002 * index, "fall": 0.0018 + 0.0002 * index}
                           for index, pin in enumerate(cell.inputs)},
        "leakage_pw": [{"when": cell.state_when(state), "value": round(40.0 + 3.7 * index, 3)}
                       for index, state in enumerate(cell.stable_states())],
    }


def draw(path, name, width, boundary=True, second=False, dbu=0.001):
    """A GDS whose top cell has a prBoundary box and a rail beside it."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, -0.22, width, 0.22))
    if boundary:
        top.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, width, HEIGHT))
    if second:
        top.shapes(layout.layer(189, 4)).insert(db.DBox(width + 1, 0, width + 2, HEIGHT))
    layout.write(str(path))
    return path


def place(tmp_path, datasets):
    """JSON and GDS files of the datasets; returns the JSON paths and the GDS pattern."""
    (tmp_path / "char").mkdir(exist_ok=True)
    (tmp_path / "gds").mkdir(exist_ok=True)
    paths = []
    for data in datasets:
        path = tmp_path / "char" / f"{data['cell']}.json"
        path.write_text(json.dumps(data, indent=1))
        paths.append(str(path))
        gds = tmp_path / "gds" / f"{data['cell']}.gds"
        if not gds.exists():
            draw(gds, data["cell"], WIDTHS.get(data["cell"], 2.88))
    return paths, str(tmp_path / "gds" / "{cell}.gds")


def build(tmp_path, datasets, corner="typ_1p20V_25C", name="out.lib"):
    paths, pattern = place(tmp_path, datasets)
    out = tmp_path / name
    liberty.write(str(out), corner, pattern, paths, table=FUNCTIONS)
    return out


def refused(tmp_path, datasets, pattern, corner="typ_1p20V_25C", gds=None, paths=None):
    """The writer refuses with a message that matches and leaves no library."""
    placed, placed_gds = place(tmp_path, datasets)
    out = tmp_path / "lib" / "out.lib"
    with pytest.raises(liberty.LibertyError, match=pattern) as caught:
        liberty.write(str(out), corner, gds or placed_gds, paths or placed, table=FUNCTIONS)
    assert not out.exists()
    if out.parent.exists():
        assert list(out.parent.iterdir()) == []
    return str(caught.value)


# ------------------------------------------------------------------
# Round trip
# ------------------------------------------------------------------

def six(value):
    return float(f"{value:.6g}")


def check_cell(library, data):
    """Every number of the dataset comes back from the library."""
    cell = library.cells[data["cell"]]
    slews, loads = data["slews_ns"], data["loads_pf"]
    assert cell.area == six(WIDTHS[data["cell"]] * HEIGHT)

    for arc in data["arcs"]:
        output, related, edge = arc["output"], arc["input"], arc["output_edge"]
        tables = ((cell.timing(output, related, edge), "delay_ns"),
                  (cell.transition(output, related, edge), "transition_ns"),
                  (cell.power(output, related, edge), "energy_pj"))
        for table, key in tables:
            assert table.index_1 == slews
            assert table.index_2 == loads
            assert table.values == arc[key]
            for row, column in itertools.product(range(len(slews)), range(len(loads))):
                assert table.at(row, column) == arc[key][row][column]

        timing = [group for group in cell.pins[output].timings
                  if group.related_pin == related and f"cell_{edge}" in group.tables]
        assert len(timing) == 1
        assert sorted(timing[0].tables) == sorted([f"cell_{edge}", f"{edge}_transition"])
        assert (timing[0].sense, timing[0].timing_type) == (arc["sense"], "combinational")
        assert timing[0].when == arc["when"]

    for output in {arc["output"] for arc in data["arcs"]}:
        pin = cell.pins[output]
        assert pin.direction == "output"
        assert (pin.max_capacitance, pin.min_capacitance) == (loads[-1], loads[0])
        related = [group.related_pin for group in pin.powers]
        assert len(related) == len(set(related))

    for name, pair in data["capacitance_pf"].items():
        pin = cell.pins[name]
        assert pin.direction == "input"
        assert (pin.rise_capacitance, pin.fall_capacitance) == (pair["rise"], pair["fall"])
        assert pin.capacitance == six((pair["rise"] + pair["fall"]) / 2)
        assert pin.max_transition == slews[-1]

    leakage = [(item["when"], item["value"]) for item in data["leakage_pw"]]
    assert sorted(cell.leakage) == sorted(leakage)
    assert len(cell.leakage) == len(leakage)
    assert cell.cell_leakage_power == six(sum(value for _, value in leakage) / len(leakage))


def test_round_trip(tmp_path):
    data = th22()
    library = liberty.read(build(tmp_path, [data]))
    assert library.name == "tokring_nclp_typ_1p20V_25C"
    assert list(library.cells) == ["nclp_th22_1"]
    check_cell(library, data)


def test_round_trip_of_several_cells(tmp_path):
    datasets = [characterisation(name) for name in reversed(PROBES)] + [th22()]
    library = liberty.read(build(tmp_path, datasets))
    assert list(library.cells) == sorted(WIDTHS)
    for data in datasets:
        check_cell(library, data)


def test_arcs_of_th22(tmp_path):
    cell = liberty.read(build(tmp_path, [th22()])).cells["nclp_th22_1"]
    found = sorted((group.related_pin, group.when, *sorted(group.tables)) for group in cell.pins["Y"].timings)
    assert found == [
        ("A", "!B", "cell_fall", "fall_transition"),
        ("A", "B", "cell_rise", "rise_transition"),
        ("B", "!A", "cell_fall", "fall_transition"),
        ("B", "A", "cell_rise", "rise_transition"),
    ]
    assert [(group.related_pin, sorted(group.tables)) for group in cell.pins["Y"].powers] == [
        ("A", ["fall_power", "rise_power"]), ("B", ["fall_power", "rise_power"])]


def test_area_from_boundary(tmp_path):
    fine = draw(tmp_path / "fine.gds", "nclp_th22_1", 2.88, dbu=0.0005)
    assert liberty.boundary_area(str(fine), "nclp_th22_1") == 10.8864
    wide = draw(tmp_path / "wide.gds", "nclp_th22_1", 4.80)
    assert liberty.boundary_area(str(wide), "nclp_th22_1") == 18.144


def test_leakage_mean_both_orders(tmp_path):
    data = th22()
    values = [item["value"] for item in data["leakage_pw"]]
    for order in (values, values[::-1]):
        for item, value in zip(data["leakage_pw"], order):
            item["value"] = value
        cell = liberty.read(build(tmp_path, [data])).cells["nclp_th22_1"]
        assert cell.cell_leakage_power == six(sum(values) / len(values))
        assert dict(cell.leakage) == {item["when"]: item["value"] for item in data["leakage_pw"]}


def test_byte_identical(tmp_path):
    first = build(tmp_path, [th22(), characterisation("nclp_probe_2")], name="first.lib").read_bytes()
    second = build(tmp_path, [characterisation("nclp_probe_2"), th22()], name="second.lib").read_bytes()
    assert first == second
    assert str(tmp_path).encode() not in first


# ------------------------------------------------------------------
# Header
# ------------------------------------------------------------------

def test_header(tmp_path):
    out = build(tmp_path, [th22()])
    text = out.read_text()
    assert text.startswith("/* Generated by tokring.liberty, do not edit")
    library = liberty.read(out)
    expected = {
        "delay_model": "table_lookup",
        "time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1uA",
        "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1pW",
        "capacitive_load_unit": ("1", "pf"),
        "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
        "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
        "slew_lower_threshold_pct_rise": "20", "slew_lower_threshold_pct_fall": "20",
        "slew_upper_threshold_pct_rise": "80", "slew_upper_threshold_pct_fall": "80",
        "slew_derate_from_library": "1",
        "nom_process": "1", "nom_voltage": "1.2", "nom_temperature": "25",
        "default_max_transition": "2.5074",
        "default_operating_conditions": "typ_1p20V_25C",
    }
    for key, value in expected.items():
        assert library.attributes[key] == value, key
    assert "tokring.liberty" in library.attributes["comment"]
    assert "operating_conditions (typ_1p20V_25C) {\n    process : 1;\n    voltage : 1.2;\n" \
           "    temperature : 25;\n  }" in text
    assert "lu_table_template (tokring_delay_7x7)" in text
    assert "power_lut_template (tokring_power_7x7)" in text


def test_slow_corner(tmp_path):
    out = build(tmp_path, [characterisation("nclp_probe_3", SLOW)], corner="slow_1p08V_125C")
    library = liberty.read(out)
    assert library.name == "tokring_nclp_slow_1p08V_125C"
    assert (library.attributes["nom_voltage"], library.attributes["nom_temperature"]) == ("1.08", "125")
    assert "operating_conditions (slow_1p08V_125C) {\n    process : 1;\n    voltage : 1.08;\n" \
           "    temperature : 125;" in out.read_text()
    assert "process ss, 1.08 V, 125 C" in out.read_text()


# ------------------------------------------------------------------
# Function
# ------------------------------------------------------------------

def statetable_next(table, vector, nodes):
    """Next level of every node from the rows that match, exactly one of them."""
    def fits(symbols, levels):
        return all(symbol == "-" or symbol == "LH"[level] for symbol, level in zip(symbols, levels))

    rows = [row for row in table.rows if fits(row[0], vector) and fits(row[1], nodes)]
    assert len(rows) == 1, (vector, nodes, rows)
    return tuple(level if symbol == "N" else int(symbol == "H") for symbol, level in zip(rows[0][2], nodes))


@pytest.mark.parametrize("name", ["nclp_th22_1", *PROBES])
def test_state_follows_function_table(tmp_path, name):
    cell = function.cell(name, FUNCTIONS)
    data = th22() if name == "nclp_th22_1" else characterisation(name)
    modelled = liberty.read(build(tmp_path, [data])).cells[name]
    held = [output for output in cell.outputs if output.holds]
    nodes = [("ZN" if len(cell.outputs) == 1 else f"ZN_{output.name}") for output in held]

    if not held:
        assert modelled.statetable is None
    else:
        assert modelled.statetable.inputs == cell.inputs
        assert modelled.statetable.nodes == nodes
        for node in nodes:
            assert (modelled.pins[node].direction, modelled.pins[node].internal_node) == ("internal", node)

    for output in cell.outputs:
        pin = modelled.pins[output.name]
        if output.holds:
            node = nodes[held.index(output)]
            assert (pin.state_function, pin.function) == (f"!{node}", None)
        else:
            assert pin.state_function is None
            expression = function.Expression(pin.function)
            for vector in cell.vectors():
                assert expression.value(cell.levels(vector)) == output.drive(cell.levels(vector))

    for vector in cell.vectors():
        for before in itertools.product((0, 1), repeat=len(held)):
            outputs = [None] * len(cell.outputs)
            for output, level in zip(held, before):
                outputs[cell.outputs.index(output)] = level
            after = cell.step(tuple(outputs), vector)
            expected = tuple(1 - after[cell.outputs.index(output)] for output in held)
            if held:
                assert statetable_next(modelled.statetable, vector, tuple(1 - level for level in before)) == expected


def test_statetable_text(tmp_path):
    text = build(tmp_path, [th22()]).read_text()
    assert ('    statetable ("A B", "ZN") {\n'
            '      table : "L L : - : H ,\\\n'
            '               L H : - : N ,\\\n'
            '               H L : - : N ,\\\n'
            '               H H : - : L ";\n'
            '    }\n') in text


def test_combinational_cell(tmp_path):
    text = build(tmp_path, [characterisation("nclp_probe_4")]).read_text()
    cell = liberty.read(tmp_path / "out.lib").cells["nclp_probe_4"]
    assert "statetable" not in text and "direction : internal" not in text
    assert cell.pins["Y"].function == "A&B"
    assert sorted(cell.pins) == ["A", "B", "Y"]


# ------------------------------------------------------------------
# Characterisation files
# ------------------------------------------------------------------

def test_missing_json(tmp_path):
    absent = str(tmp_path / "char" / "absent.json")
    message = refused(tmp_path, [], "no such characterisation file", paths=[absent])
    assert absent in message


def test_garbled_json(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{\n  "cell": "nclp_th22_1",\n  "corner": {"name": \n')
    message = refused(tmp_path, [], "not JSON", paths=[str(path)])
    assert f"{path}:4:" in message


def test_too_few_rows(tmp_path):
    data = th22()
    del data["arcs"][0]["delay_ns"][-1]
    message = refused(tmp_path, [data], r"arc A_fall-Y_fall: delay_ns has 6 rows, expected 7 \(one per slew\)")
    assert str(tmp_path / "char" / "nclp_th22_1.json") in message


def test_too_many_rows(tmp_path):
    data = th22()
    data["arcs"][1]["transition_ns"].append(list(data["arcs"][1]["transition_ns"][-1]))
    refused(tmp_path, [data], "arc A_rise-Y_rise: transition_ns has 8 rows, expected 7")


@pytest.mark.parametrize("change", [-1, 1])
def test_row_of_wrong_length(tmp_path, change):
    data = th22()
    row = data["arcs"][2]["energy_pj"][3]
    if change < 0:
        row.pop()
    else:
        row.append(row[-1] + 0.001)
    refused(tmp_path, [data], f"arc B_fall-Y_fall: energy_pj row 4 has {7 + change} values, expected 7")


def test_value_not_a_number(tmp_path):
    data = th22()
    data["arcs"][3]["delay_ns"][0][0] = "0.02"
    refused(tmp_path, [data], "arc B_rise-Y_rise: delay_ns row 1 holds a value that is not a number")


def test_missing_table(tmp_path):
    data = th22()
    del data["arcs"][3]["energy_pj"]
    refused(tmp_path, [data], "arc B_rise-Y_rise: energy_pj has no rows")


def test_missing_arc(tmp_path):
    data = th22()
    del data["arcs"][3]
    message = refused(tmp_path, [data], "no arc B_rise-Y_rise")
    assert str(tmp_path / "char" / "nclp_th22_1.json") in message


def test_stranger_arc(tmp_path):
    data = th22()
    data["arcs"].append(dict(data["arcs"][0], input_edge="rise"))
    refused(tmp_path, [data], "arc A_rise-Y_fall is not an arc of nclp_th22_1")


def test_arc_given_twice(tmp_path):
    data = th22()
    data["arcs"].append(copy.deepcopy(data["arcs"][1]))
    refused(tmp_path, [data], "arc A_rise-Y_rise is given twice")


def test_when_against_function_table(tmp_path):
    data = th22()
    data["arcs"][0]["when"] = "B"
    refused(tmp_path, [data], "arc A_fall-Y_fall: when is 'B', the function table gives '!B'")


def test_missing_capacitance(tmp_path):
    data = th22()
    del data["capacitance_pf"]["B"]
    refused(tmp_path, [data], "capacitance_pf: no B")


def test_missing_leakage_state(tmp_path):
    data = th22()
    del data["leakage_pw"][2]
    refused(tmp_path, [data], r"no leakage for !A&B&Y")


def test_stranger_leakage_state(tmp_path):
    data = th22()
    data["leakage_pw"].append({"when": "A&B&!Y", "value": 50.0})
    refused(tmp_path, [data], r"leakage_pw\[6\]: A&B&!Y is not a stable state of nclp_th22_1")


@pytest.mark.parametrize("slews", [
    [0.0186, 0.0966, 0.0966, 0.3294, 0.6408, 1.263, 2.5074],
    [0.0966, 0.0186, 0.174, 0.3294, 0.6408, 1.263, 2.5074],
    [0.0, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074],
])
def test_slews_not_rising(tmp_path, slews):
    data = th22()
    data["slews_ns"] = slews
    refused(tmp_path, [data], "slews_ns must be positive and rising")


def test_one_slew_and_two(tmp_path):
    data = th22()
    data["slews_ns"] = [0.0186]
    refused(tmp_path, [data], "slews_ns must hold two numbers or more")

    data["slews_ns"] = [0.0186, 0.0966]
    data["loads_pf"] = [0.001, 0.0234]
    for arc in data["arcs"]:
        for key in liberty.TABLES:
            arc[key] = [row[:2] for row in arc[key][:2]]
    library = liberty.read(build(tmp_path, [data]))
    check_cell(library, data)
    assert "lu_table_template (tokring_delay_2x2)" in (tmp_path / "out.lib").read_text()


@pytest.mark.parametrize("vdd", [0, -1.2, "1.2"])
def test_supply_not_positive(tmp_path, vdd):
    data = th22()
    data["corner"]["vdd"] = vdd
    refused(tmp_path, [data], "corner: vdd is not a number" if isinstance(vdd, str) else "corner vdd must be positive")


def test_input_with_both_edges_alike(tmp_path):
    table = tmp_path / "functions.txt"
    table.write_text("nclp_probe_5  A,B  Y  (A&B)|(!A&!B)  (A&!B)|(!A&B)  none\n")
    cell = function.cell("nclp_probe_5", table)
    data = th22()
    data["cell"] = "nclp_probe_5"
    data["arcs"] = [dict(data["arcs"][0], input=arc.input, output=arc.output, input_edge=arc.input_edge,
                         output_edge=arc.output_edge, sense=arc.sense, when=arc.when) for arc in cell.arcs()]
    data["leakage_pw"] = [{"when": cell.state_when(state), "value": 50.0} for state in cell.stable_states()]
    path = tmp_path / "probe.json"
    path.write_text(json.dumps(data))
    with pytest.raises(liberty.LibertyError, match="both edges of A move Y fall") as caught:
        liberty.load(path, table)
    assert str(path) in str(caught.value)


def test_unknown_cell(tmp_path):
    data = th22()
    data["cell"] = "nclp_none_9"
    message = refused(tmp_path, [data], "no row for nclp_none_9")
    assert str(tmp_path / "char" / "nclp_none_9.json") in message


def test_corner_other_than_named(tmp_path):
    refused(tmp_path, [th22()], "corner is typ_1p20V_25C, not slow_1p08V_125C", corner="slow_1p08V_125C")


def test_corners_differ(tmp_path):
    refused(tmp_path, [th22(), characterisation("nclp_probe_2", dict(TYPICAL, vdd=1.25))],
            "corner differs from the one in")


def test_grids_differ(tmp_path):
    data = characterisation("nclp_probe_2")
    data["loads_pf"] = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.31]
    refused(tmp_path, [th22(), data], "slews or loads differ from those in")


def test_cell_given_twice(tmp_path):
    paths, pattern = place(tmp_path, [th22()])
    refused(tmp_path, [], "nclp_th22_1 is also given by", paths=[paths[0], str(TH22)], gds=pattern)


# ------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------

def test_missing_gds(tmp_path):
    paths, _ = place(tmp_path, [th22()])
    message = refused(tmp_path, [], "no such file", paths=paths, gds=str(tmp_path / "none" / "{cell}.gds"))
    assert str(tmp_path / "none" / "nclp_th22_1.gds") in message


def test_missing_boundary(tmp_path):
    (tmp_path / "gds").mkdir()
    draw(tmp_path / "gds" / "nclp_th22_1.gds", "nclp_th22_1", 2.88, boundary=False)
    message = refused(tmp_path, [th22()], r"no prBoundary \(189/4\)")
    assert str(tmp_path / "gds" / "nclp_th22_1.gds") in message


def test_two_boundaries(tmp_path):
    (tmp_path / "gds").mkdir()
    draw(tmp_path / "gds" / "nclp_th22_1.gds", "nclp_th22_1", 2.88, second=True)
    refused(tmp_path, [th22()], "prBoundary is not one rectangle")


def test_gds_without_the_cell(tmp_path):
    (tmp_path / "gds").mkdir()
    draw(tmp_path / "gds" / "nclp_th22_1.gds", "nclp_other_1", 2.88)
    refused(tmp_path, [th22()], "cell nclp_th22_1: no cell of that name")


def test_garbled_gds(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "nclp_th22_1.gds").write_bytes(random.Random(7).randbytes(4096))
    refused(tmp_path, [th22()], "not a GDS file")


def test_pattern_without_cell(tmp_path):
    refused(tmp_path, [th22()], "holds no {cell}", gds=str(tmp_path / "gds" / "all.gds"))


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

@pytest.fixture
def written(tmp_path):
    return build(tmp_path, [th22()]).read_text()


def line_of(text, needle, after=0):
    lines = text.splitlines()
    return next(number for number, line in enumerate(lines, 1) if number > after and needle in line)


def unreadable(tmp_path, text, pattern):
    path = tmp_path / "broken.lib"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match=pattern) as caught:
        liberty.read(path)
    return str(caught.value)


def test_empty_or_missing_liberty(tmp_path):
    message = unreadable(tmp_path, "", "file ends, expected a name")
    assert message.startswith(f"{tmp_path / 'broken.lib'}:1: file ends")
    with pytest.raises(liberty.LibertyError, match="no such Liberty file"):
        liberty.read(tmp_path / "absent.lib")


@pytest.mark.parametrize("fraction", [0.1, 0.5, 0.9, 0.999])
def test_truncated_liberty(tmp_path, written, fraction):
    cut = written[: int(len(written) * fraction)]
    message = unreadable(tmp_path, cut, "file ends inside|string is not closed")
    last = cut.count("\n") + (not cut.endswith("\n"))
    assert message.startswith(f"{tmp_path / 'broken.lib'}:{last}: ")


def test_missing_semicolon(tmp_path, written):
    number = line_of(written, "area :")
    text = written.replace("area : 10.8864;", "area : 10.8864")
    message = unreadable(tmp_path, text, r"expected ';' after area, found 'cell_leakage_power'")
    assert message.startswith(f"{tmp_path / 'broken.lib'}:{number + 1}:")


def test_garbled_number(tmp_path, written):
    number = line_of(written, '"0.04321, 0.094,')
    text = written.replace('"0.04321, 0.094,', '"0.04321, 0.0q4,')
    message = unreadable(tmp_path, text, "values '0.0q4' is not a number")
    assert message.startswith(f"{tmp_path / 'broken.lib'}:{number}:")


def test_short_row(tmp_path, written):
    number = line_of(written, '"0.04321, 0.094,')
    text = written.replace('"0.04321, 0.094,', '"0.094,')
    message = unreadable(tmp_path, text, "cell_fall row has 6 values, index_2 gives 7")
    assert message.startswith(f"{tmp_path / 'broken.lib'}:{number}:")


def test_missing_row(tmp_path, written):
    lines = written.splitlines(keepends=True)
    number = line_of(written, '"0.04321, 0.094,')
    del lines[number - 1]
    message = unreadable(tmp_path, "".join(lines), "cell_fall has 6 rows, index_1 gives 7")
    assert message.startswith(f"{tmp_path / 'broken.lib'}:{number - 2}:")


def test_string_not_closed(tmp_path, written):
    number = line_of(written, 'related_pin : "B"')
    text = written.replace('related_pin : "B";', 'related_pin : "B;', 1)
    message = unreadable(tmp_path, text, "string is not closed")
    assert message.startswith(f"{tmp_path / 'broken.lib'}:{number}:")


def test_comment_not_closed(tmp_path, written):
    text = written.replace(" */", "", 1)
    message = unreadable(tmp_path, text, "comment is not closed")
    assert message.startswith(f"{tmp_path / 'broken.lib'}:1:")


def test_brace_after_end(tmp_path, written):
    number = written.count("\n") + 1
    message = unreadable(tmp_path, written + "}\n", "'}' after the end of library")
    assert message.startswith(f"{tmp_path / 'broken.lib'}:{number}:")


def test_attribute_given_twice(tmp_path, written):
    number = line_of(written, "area :")
    text = written.replace("area : 10.8864;", "area : 10.8864;\n    area : 11;")
    message = unreadable(tmp_path, text, f"area is given twice in cell \\(nclp_th22_1\\), first at line {number}")
    assert message.startswith(f"{tmp_path / 'broken.lib'}:{number + 1}:")


def test_other_time_unit(tmp_path, written):
    number = line_of(written, "time_unit")
    message = unreadable(tmp_path, written.replace('"1ns"', '"1ps"'), "time_unit is 1ps, the reader takes 1ns")
    assert message.startswith(f"{tmp_path / 'broken.lib'}:{number}:")


def test_random_bytes(tmp_path):
    path = tmp_path / "random.lib"
    path.write_bytes(random.Random(3).randbytes(2048))
    with pytest.raises(liberty.LibertyError) as caught:
        liberty.read(path)
    assert str(path) in str(caught.value)


def test_lookup_of_absent_table(tmp_path):
    cell = liberty.read(build(tmp_path, [characterisation("nclp_probe_2")])).cells["nclp_probe_2"]
    with pytest.raises(liberty.LibertyError, match="has no cell_fall tables from B to QF"):
        cell.timing("QF", "B", "fall")
    with pytest.raises(liberty.LibertyError, match="has no pin Z"):
        cell.power("Z", "A", "rise")


# ------------------------------------------------------------------
# Other readers
# ------------------------------------------------------------------

def complaints(output):
    return [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()]


def test_opensta_reads_library(tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    out = build(tmp_path, [th22(), *(characterisation(name) for name in PROBES)])
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {out}\n"
                      + "".join(f"report_lib_cell tokring_nclp_typ_1p20V_25C/{name}\n" for name in sorted(WIDTHS))
                      + "exit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert complaints(output) == []
    for name in sorted(WIDTHS):
        assert f"Cell {name}" in output
    assert output.count("combinational") == sum(len(function.cell(name, FUNCTIONS).arcs()) for name in WIDTHS)


def test_yosys_reads_library(tmp_path):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    out = build(tmp_path, [th22(), *(characterisation(name) for name in PROBES)])
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {out}"], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert complaints(output) == []
    assert "Imported 4 cell types" in output


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def test_command_line(tmp_path):
    draw(tmp_path / "nclp_th22_1.gds", "nclp_th22_1", 2.88)
    out = tmp_path / "lib" / "tokring_nclp_typ_1p20V_25C.lib"
    command = [sys.executable, "-m", "tokring.liberty", str(out), "typ_1p20V_25C",
               str(tmp_path / "{cell}.gds"), str(TH22)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120,
                         env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert (run.returncode, run.stderr) == (0, "")
    assert liberty.read(out).cells["nclp_th22_1"].area == 10.8864

    command[-1] = str(tmp_path / "absent.json")
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120,
                         env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 1
    assert run.stderr == f"tokring.liberty: {tmp_path / 'absent.json'}: no such characterisation file\n"
