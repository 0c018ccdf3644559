# ------------------------------------------------------------------
# test_verilog.py    Tests of the Verilog model writer
# ------------------------------------------------------------------

import itertools
import json
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tokring import function, liberty, verilog

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
TH22      = CASES / "nclp_th22_1.typ_1p20V_25C.json"
FUNCTIONS = CASES / "functions_probes.txt"
CELLS     = ["nclp_th22_1", "nclp_probe_2", "nclp_probe_3", "nclp_probe_4"]
PERIOD    = 10


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def characterisation(name):
    """The committed nclp_th22_1 data, or made-up numbers for a probe cell."""
    data = json.loads(TH22.read_text())
    if name == "nclp_th22_1":
        return data
    cell = function.cell(name, FUNCTIONS)

    def table(base):
        return [[round(base + 0.31 * slew + 2.6 * load, 3) for load in data["loads_pf"]] for slew in data["slews_ns"]]

    data["cell"] = name
    data["arcs"] = [{"input": arc.input, "output": arc.output, "input_edge": arc.input_edge,
                     "output_edge": arc.output_edge, "sense": arc.sense, "when": arc.when,
                     "delay_ns": table(0.011 + 0.007 * index), "transition_ns": table(0.02),
                     "energy_pj": table(0.002)}
                    for index, arc in enumerate(cell.arcs())]
    data["capacitance_pf"] = {pin: {"rise": 0.0021, "fall": 0.0019} for pin in cell.inputs}
    data["leakage_pw"] = [{"when": cell.state_when(state), "value": 50.0} for state in cell.stable_states()]
    return data


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """A typical library of every test cell."""
    folder = tmp_path_factory.mktemp("typical")
    paths = []
    for name in CELLS:
        path = folder / f"{name}.json"
        path.write_text(json.dumps(characterisation(name)))
        paths.append(str(path))
        layout = db.Layout()
        layout.create_cell(name).shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, 2.88, 3.78))
        layout.write(str(folder / f"{name}.gds"))
    out = folder / "tokring_nclp_typ_1p20V_25C.lib"
    liberty.write(str(out), "typ_1p20V_25C", str(folder / "{cell}.gds"), paths, table=FUNCTIONS)
    return out


def model(tmp_path, lib, name):
    out = tmp_path / f"{name}.v"
    verilog.write(name, str(lib), str(out), table=FUNCTIONS)
    return out


# ------------------------------------------------------------------
# Primitive semantics
# ------------------------------------------------------------------

def settle(cell, output, levels, state):
    """Next level of a level-sensitive sequential UDP that follows the function table."""
    outcomes = set()
    for vector in itertools.product(*[(0, 1) if level == "x" else (int(level),) for level in levels]):
        drive = output.drive(cell.levels(vector))
        if drive is not None:
            outcomes.add(str(drive))
        else:
            outcomes |= {"0", "1"} if state == "x" else {state}
    return outcomes.pop() if len(outcomes) == 1 else "x"


def primitives(text):
    """Rows of every primitive in the model: name -> [(input symbols, state symbol, next symbol)]."""
    found = {}
    for match in re.finditer(r"primitive (\w+) \(([^)]*)\);(.*?)endprimitive", text, re.S):
        table = match.group(3).split("  table", 1)[1].split("endtable")[0]
        rows = []
        for line in table.splitlines():
            line = line.split("//")[0].strip()
            if line:
                assert line.endswith(";"), line
                inputs, state, following = (part.split() for part in line[:-1].split(":"))
                rows.append((tuple(inputs), state[0], following[0]))
        found[match.group(1)] = ([port.strip() for port in match.group(2).split(",")], rows)
    return found


def lookup(rows, levels, state):
    """What a simulator makes of the table for these levels and state."""
    def fits(symbol, level):
        return symbol == level or symbol == "?" or (symbol == "b" and level in "01")

    matches = {following for inputs, current, following in rows
               if all(fits(symbol, level) for symbol, level in zip(inputs, levels)) and fits(current, state)}
    assert len(matches) <= 1, (levels, state, matches)
    if not matches:
        return "x"
    following = matches.pop()
    return state if following == "-" else following


@pytest.mark.parametrize("name", CELLS)
def test_primitive_follows_function_table(tmp_path, typical, name):
    cell = function.cell(name, FUNCTIONS)
    found = primitives(model(tmp_path, typical, name).read_text())
    assert sorted(found) == sorted(f"{name}_{output.name}_udp" for output in cell.outputs)

    for output in cell.outputs:
        ports, rows = found[f"{name}_{output.name}_udp"]
        assert ports == [output.name, *cell.inputs]
        keys = [(inputs, state) for inputs, state, _ in rows]
        assert len(keys) == len(set(keys))
        for levels in itertools.product("01x", repeat=len(cell.inputs)):
            for state in "01x":
                assert lookup(rows, levels, state) == settle(cell, output, levels, state), (output.name, levels, state)


def test_primitive_rows_of_th22(tmp_path, typical):
    _, rows = primitives(model(tmp_path, typical, "nclp_th22_1").read_text())["nclp_th22_1_Y_udp"]
    assert [("".join(inputs), state, following) for inputs, state, following in rows] == [
        ("00", "0", "0"), ("00", "1", "0"), ("00", "x", "0"),
        ("01", "0", "-"), ("01", "1", "-"),
        ("0x", "0", "0"),
        ("10", "0", "-"), ("10", "1", "-"),
        ("11", "0", "1"), ("11", "1", "1"), ("11", "x", "1"),
        ("1x", "1", "1"),
        ("x0", "0", "0"),
        ("x1", "1", "1"),
    ]


# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------

def bench(cell, steps):
    """Testbench that sets one input every PERIOD ns and prints the outputs halfway and at every change."""
    outputs = [output.name for output in cell.outputs]
    ports = ", ".join(f".{name}({name})" for name in [*outputs, *cell.inputs])
    lines = [
        "`timescale 1ns/1ps",
        "module bench;",
        f"  reg {', '.join(cell.inputs)};",
        f"  wire {', '.join(outputs)};",
        "",
        f"  {cell.name} dut ({ports});",
        "",
    ]
    for name in outputs:
        lines.append(f'  always @({name}) $display("change {name} %b %.3f", {name}, $realtime);')
    lines += ["", "  initial begin"]
    for index, (name, level) in enumerate(steps):
        lines.append(f"    #{PERIOD // 2} {name} = 1'b{level};" if index else f"    #{PERIOD} {name} = 1'b{level};")
        lines.append(f'    #{PERIOD // 2} $display("step {index} %b", {{{", ".join(outputs)}}});')
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def simulate(tmp_path, model_path, cell, steps, timing=False):
    """Sampled outputs after every step, and (output, level, time in ns) of every change."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    (tmp_path / "bench.v").write_text(bench(cell, steps))
    flags = ["-gspecify"] if timing else []
    compiled = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(tmp_path / "bench.vvp"),
                               str(tmp_path / "bench.v"), str(model_path)],
                              capture_output=True, text=True, timeout=120)
    assert (compiled.returncode, compiled.stdout, compiled.stderr) == (0, "", "")
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    samples, changes = [], []
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["step"]:
            assert int(words[1]) == len(samples)
            samples.append(words[2])
        elif words[:1] == ["change"]:
            changes.append((words[1], words[2], float(words[3])))
    assert len(samples) == len(steps)
    return samples, changes


def expected(cell, steps):
    """Outputs of the function table after every step, from all inputs at x."""
    levels = {name: "x" for name in cell.inputs}
    states = ["x"] * len(cell.outputs)
    found = []
    for name, level in steps:
        levels[name] = level
        states = [settle(cell, output, [levels[other] for other in cell.inputs], state)
                  for output, state in zip(cell.outputs, states)]
        found.append("".join(states))
    return found


def binary_walk(cell):
    """Steps that make every single-input move from every reachable state."""
    start = cell.forced()[0]
    steps = [(name, str(level)) for name, level in zip(cell.inputs, start[0])]
    current = start

    def go(route):
        nonlocal current
        for state in route:
            at = next(index for index, (old, new) in enumerate(zip(current[0], state[0])) if old != new)
            steps.append((cell.inputs[at], str(state[0][at])))
            current = state

    for state in cell.states():
        for _, after in cell.moves(state):
            go(cell.walk(current, lambda reached, goal=state: reached == goal))
            go([after])
    return steps


def random_walk(cell, count, seed):
    """Steps over 0, 1 and x, each one changing one input."""
    generator = random.Random(seed)
    levels = {name: "x" for name in cell.inputs}
    steps = []
    for _ in range(count):
        name = generator.choice(cell.inputs)
        level = generator.choice([level for level in "01x" if level != levels[name]])
        levels[name] = level
        steps.append((name, level))
    return steps


@pytest.mark.parametrize("name", CELLS)
def test_model_follows_function_table(tmp_path, typical, name):
    cell = function.cell(name, FUNCTIONS)
    steps = binary_walk(cell) + random_walk(cell, 300, seed=11)
    samples, _ = simulate(tmp_path, model(tmp_path, typical, name), cell, steps)
    assert samples == expected(cell, steps)
    assert all("x" not in sample for sample in samples[len(cell.inputs):len(binary_walk(cell))])


DATA_SPACER = [("A", "1"), ("B", "1"),
               ("A", "0"), ("B", "0"), ("A", "1"), ("B", "1"),
               ("B", "0"), ("A", "0"), ("B", "1"), ("A", "1")]


def test_data_spacer_sequence(tmp_path, typical):
    cell = function.cell("nclp_th22_1", FUNCTIONS)
    samples, changes = simulate(tmp_path, model(tmp_path, typical, "nclp_th22_1"), cell, DATA_SPACER)
    assert samples == ["x", "1", "1", "0", "0", "1", "1", "0", "0", "1"]
    assert samples == expected(cell, DATA_SPACER)
    assert [(level, time) for _, level, time in changes] == [("1", 20.0), ("0", 40.0), ("1", 60.0),
                                                            ("0", 80.0), ("1", 100.0)]


def test_specify_delays_in_simulation(tmp_path, typical):
    cell = function.cell("nclp_th22_1", FUNCTIONS)
    samples, changes = simulate(tmp_path, model(tmp_path, typical, "nclp_th22_1"), cell, DATA_SPACER, timing=True)
    assert samples == ["x", "1", "1", "0", "0", "1", "1", "0", "0", "1"]

    # B arrives last going to DATA (fall) and to spacer (rise), then A does
    delays = [(level, round(time - (PERIOD + PERIOD * step), 3))
              for (_, level, time), step in zip(changes[1:], (3, 5, 7, 9))]
    assert delays == [("0", 0.139), ("1", 0.101), ("0", 0.094), ("1", 0.127)]


@pytest.mark.parametrize("name", ["nclp_probe_2", "nclp_probe_3"])
def test_specify_delays_of_probe_cells(tmp_path, typical, name):
    cell = function.cell(name, FUNCTIONS)
    library_cell = liberty.read(typical).cells[name]
    steps = binary_walk(cell)
    samples, changes = simulate(tmp_path, model(tmp_path, typical, name), cell, steps, timing=True)
    assert samples == expected(cell, steps)

    checked = 0
    for output, level, time in changes:
        step = int(time // PERIOD) - 1
        before = samples[step - 1][[item.name for item in cell.outputs].index(output)] if step else "x"
        if before == "x":
            continue
        edge = "rise" if level == "1" else "fall"
        table = library_cell.timing(output, steps[step][0], edge)
        assert round(time - PERIOD * (step + 1), 3) == table.at(verilog.SLEW_INDEX, verilog.LOAD_INDEX)
        checked += 1
    assert checked > 10


# ------------------------------------------------------------------
# Path delays and header
# ------------------------------------------------------------------

def specify(text):
    return {(match.group(1), match.group(2)): [float(value) for value in match.group(3).split(",")]
            for match in re.finditer(r"^    \((\w+) => (\w+)\) = \(([^)]*)\);$", text, re.M)}


def test_grid_point():
    assert (verilog.SLEW_INDEX, verilog.LOAD_INDEX) == (1, 1)


def test_specify_text(tmp_path, typical):
    text = model(tmp_path, typical, "nclp_th22_1").read_text()
    cell = liberty.read(typical).cells["nclp_th22_1"]
    point = (verilog.SLEW_INDEX, verilog.LOAD_INDEX)
    paths = specify(text)
    assert paths == {
        ("A", "Y"): [cell.timing("Y", "A", "rise").at(*point), cell.timing("Y", "A", "fall").at(*point)],
        ("B", "Y"): [cell.timing("Y", "B", "rise").at(*point), cell.timing("Y", "B", "fall").at(*point)],
    }

    # rise above fall on A and below it on B, so that a swap shows
    assert paths == {("A", "Y"): [0.127, 0.094], ("B", "Y"): [0.101, 0.139]}
    assert "    (A => Y) = (0.127, 0.094);\n    (B => Y) = (0.101, 0.139);\n" in text


def test_specify_with_one_edge(tmp_path, typical):
    paths = specify(model(tmp_path, typical, "nclp_probe_2").read_text())
    cell = liberty.read(typical).cells["nclp_probe_2"]
    assert paths[("B", "QF")] == [cell.timing("QF", "B", "rise").at(1, 1)]
    assert sorted(paths) == sorted(itertools.product("AB", ["QT", "QF", "QN"]))


def test_delays_come_from_liberty(tmp_path, typical):
    data = characterisation("nclp_th22_1")
    row = next(arc for arc in data["arcs"] if arc["input"] == "A" and arc["output_edge"] == "rise")["delay_ns"][1]
    old = '"' + ", ".join(liberty.number(value) for value in row) + '"'
    new = old.replace(", 0.127,", ", 0.1315,")
    text = typical.read_text()
    assert text.count(old) == 1 and new != old
    edited = tmp_path / "edited.lib"
    edited.write_text(text.replace(old, new))
    out = tmp_path / "nclp_th22_1.v"
    verilog.write("nclp_th22_1", str(edited), str(out), table=FUNCTIONS)
    assert specify(out.read_text())[("A", "Y")] == [0.1315, 0.094]


def test_header(tmp_path, typical):
    text = model(tmp_path, typical, "nclp_th22_1").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("// Generated by tokring.verilog from ")
    assert lines[0].endswith(", do not edit")
    assert "slew index 1 (0.0966 ns) and load index 1 (0.0234 pF)" in lines[2]
    assert lines[4:6] == ["`timescale 1ns/1ps", "`celldefine"]
    assert lines[-1] == "`endcelldefine"
    assert "module nclp_th22_1 (Y, A, B);" in lines


def test_ports_of_several_outputs(tmp_path, typical):
    text = model(tmp_path, typical, "nclp_probe_2").read_text()
    assert "module nclp_probe_2 (QT, QF, QN, A, B);\n  output QT, QF, QN;\n  input A, B;\n" in text
    for output in ("QT", "QF", "QN"):
        assert f"  nclp_probe_2_{output}_udp state_{output} ({output}, A, B);" in text


def test_byte_identical(tmp_path, typical):
    first = model(tmp_path, typical, "nclp_probe_3").read_bytes()
    second = model(tmp_path, typical, "nclp_probe_3").read_bytes()
    assert first == second


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

def refused(tmp_path, lib, pattern, name="nclp_th22_1"):
    out = tmp_path / "verilog" / f"{name}.v"
    with pytest.raises(verilog.VerilogError, match=pattern) as caught:
        verilog.write(name, str(lib), str(out), table=FUNCTIONS)
    assert not out.exists()
    return str(caught.value)


def test_missing_liberty(tmp_path):
    message = refused(tmp_path, tmp_path / "absent.lib", "no such Liberty file")
    assert str(tmp_path / "absent.lib") in message


def test_garbled_liberty(tmp_path, typical):
    text = typical.read_text()
    number = text[:text.index("area :")].count("\n") + 1
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace("area : 10.8864;", "area 10.8864;", 1))
    message = refused(tmp_path, broken, "expected ':' or '\\(' after area, found '10.8864'")
    assert message.startswith(f"{broken}:{number}:")


def test_truncated_liberty(tmp_path, typical):
    text = typical.read_text()
    broken = tmp_path / "broken.lib"
    broken.write_text(text[: len(text) // 3])
    message = refused(tmp_path, broken, "string is not closed|file ends")
    assert message.startswith(f"{broken}:")


def test_cell_not_in_library(tmp_path, typical):
    other = tmp_path / "functions.txt"
    other.write_text(FUNCTIONS.read_text() + "nclp_probe_5  A,B  Y  !A&!B  A&B  hold\n")
    out = tmp_path / "nclp_probe_5.v"
    with pytest.raises(verilog.VerilogError, match=f"{typical}: no cell nclp_probe_5"):
        verilog.write("nclp_probe_5", str(typical), str(out), table=other)
    assert not out.exists()


def test_cell_not_in_function_table(tmp_path, typical):
    refused(tmp_path, typical, "no row for nclp_none_9", name="nclp_none_9")


def test_missing_timing(typical):
    library = liberty.read(typical)
    pin = library.cells["nclp_th22_1"].pins["Y"]
    pin.timings = [group for group in pin.timings if not (group.related_pin == "B" and "cell_rise" in group.tables)]
    cell = function.cell("nclp_th22_1", FUNCTIONS)
    with pytest.raises(verilog.VerilogError, match=f"{typical}: cell nclp_th22_1 has no cell_rise tables from B to Y"):
        verilog.model_text(cell, library, typical)


def test_missing_pin(typical):
    library = liberty.read(typical)
    del library.cells["nclp_th22_1"].pins["B"]
    cell = function.cell("nclp_th22_1", FUNCTIONS)
    with pytest.raises(verilog.VerilogError, match=f"{typical}: cell nclp_th22_1 has no pin B"):
        verilog.model_text(cell, library, typical)


def test_table_too_small(typical):
    library = liberty.read(typical)
    table = library.cells["nclp_th22_1"].timing("Y", "B", "fall")
    table.index_1 = table.index_1[:1]
    cell = function.cell("nclp_th22_1", FUNCTIONS)
    with pytest.raises(verilog.VerilogError, match="cell_fall from B to Y is 1x7, too small for slew index 1"):
        verilog.model_text(cell, library, typical)


def test_tables_on_other_grids(typical):
    library = liberty.read(typical)
    table = library.cells["nclp_th22_1"].timing("Y", "A", "rise")
    table.index_2 = [table.index_2[0], 0.025, *table.index_2[2:]]
    cell = function.cell("nclp_th22_1", FUNCTIONS)
    with pytest.raises(verilog.VerilogError, match="has no single grid point at slew index 1 and load index 1"):
        verilog.model_text(cell, library, typical)


# ------------------------------------------------------------------
# Other readers
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["nclp_th22_1", "nclp_probe_2"])
def test_yosys_reads_model(tmp_path, typical, name):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    out = model(tmp_path, typical, name)
    run = subprocess.run(["yosys", "-p", f"read_verilog {out}; hierarchy -check -top {name}"],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()] == []


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def test_command_line(tmp_path, typical):
    out = tmp_path / "verilog" / "nclp_th22_1.v"
    command = [sys.executable, "-m", "tokring.verilog", "nclp_th22_1", str(typical), str(out)]
    environment = {"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"}
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120, env=environment)
    assert (run.returncode, run.stderr) == (0, "")
    assert out.read_text() == verilog.model_text(function.cell("nclp_th22_1"), liberty.read(typical), str(typical))

    command[4] = str(tmp_path / "absent.lib")
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120, env=environment)
    assert run.returncode == 1
    assert run.stderr == f"tokring.verilog: {tmp_path / 'absent.lib'}: no such Liberty file\n"
