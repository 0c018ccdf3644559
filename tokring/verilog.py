# ------------------------------------------------------------------
# verilog.py    Verilog model of a leaf with its path delays
# ------------------------------------------------------------------

import argparse
import itertools
import sys

from tokring import files, function, liberty


# ------------------------------------------------------------------
# Model settings
# ------------------------------------------------------------------

GENERATOR  = "tokring.verilog"

# second slew and second load of the grid (0.0966 ns, 0.0234 pF)
SLEW_INDEX = 1
LOAD_INDEX = 1

LEVELS = ("0", "1", "x")


class VerilogError(Exception):
    """A cell or library that cannot be modelled, with the reason."""


# ------------------------------------------------------------------
# Primitive table
# ------------------------------------------------------------------

def resolutions(levels):
    """Every 0/1 reading of a row of 0, 1 and x."""
    choices = [(0, 1) if level == "x" else (int(level),) for level in levels]
    return list(itertools.product(*choices))


def udp_rows(cell, output):
    """(input levels, current state, next state) for every row whose next state is known."""
    rows = []
    for levels in itertools.product(LEVELS, repeat=len(cell.inputs)):
        driven = [output.drive(cell.levels(vector)) for vector in resolutions(levels)]
        for state in LEVELS:
            before = (0, 1) if state == "x" else (int(state),)
            following = {level if drive is None else drive for drive in driven for level in before}
            if len(following) != 1:
                continue
            if all(drive is None for drive in driven):
                rows.append((levels, state, "-"))
            else:
                rows.append((levels, state, str(following.pop())))
    return rows


def udp_name(cell, output):
    return f"{cell.name}_{output.name}_udp"


def udp_text(cell, output):
    ports = ", ".join([output.name, *cell.inputs])
    lines = [
        f"primitive {udp_name(cell, output)} ({ports});",
        f"  output {output.name};",
        f"  reg {output.name};",
        f"  input {', '.join(cell.inputs)};",
        "",
        "  table",
        f"    // {' '.join(cell.inputs)} : {output.name} : {output.name}+",
    ]
    for levels, state, following in udp_rows(cell, output):
        lines.append(f"    {' '.join(levels)} : {state} : {following};")
    lines += ["  endtable", "endprimitive"]
    return lines


def blackbox_text(cell, output):
    ports = ", ".join([output.name, *cell.inputs])
    return [
        "(* blackbox *)",
        f"module {udp_name(cell, output)} ({ports});",
        f"  output {output.name};",
        f"  input {', '.join(cell.inputs)};",
        "endmodule",
    ]


# ------------------------------------------------------------------
# Path delays
# ------------------------------------------------------------------

def path_delays(cell, library_cell):
    """Path delays in ns by input and output, each {edge: delay}, and the grid point."""
    for name in [*cell.inputs, *(output.name for output in cell.outputs)]:
        if name not in library_cell.pins:
            raise VerilogError(f"{library_cell.path}: cell {cell.name} has no pin {name}")

    edges = {}
    for arc in cell.arcs():
        edges.setdefault((arc.input, arc.output), set()).add(arc.output_edge)
    paths, points = {}, set()
    for output in cell.outputs:
        for name in cell.inputs:
            for edge in ("rise", "fall"):
                if edge not in edges.get((name, output.name), ()):
                    continue
                try:
                    table = library_cell.timing(output.name, name, edge)
                except liberty.LibertyError as error:
                    raise VerilogError(str(error)) from None
                if SLEW_INDEX >= len(table.index_1) or LOAD_INDEX >= len(table.index_2):
                    raise VerilogError(f"{library_cell.path}: cell {cell.name} cell_{edge} from {name} to "
                                       f"{output.name} is {len(table.index_1)}x{len(table.index_2)}, too small "
                                       f"for slew index {SLEW_INDEX} and load index {LOAD_INDEX}")
                paths.setdefault((name, output.name), {})[edge] = table.at(SLEW_INDEX, LOAD_INDEX)
                points.add((table.index_1[SLEW_INDEX], table.index_2[LOAD_INDEX]))
    if len(points) != 1:
        raise VerilogError(f"{library_cell.path}: cell {cell.name} has no single grid point "
                           f"at slew index {SLEW_INDEX} and load index {LOAD_INDEX}")
    return paths, points.pop()


def path_text(name, output, delays):
    """One specify path. An input that moves the output one way only gets that one delay."""
    values = [liberty.number(delays[edge]) for edge in ("rise", "fall") if edge in delays]
    return f"    ({name} => {output}) = ({', '.join(values)});"


# ------------------------------------------------------------------
# Model
# ------------------------------------------------------------------

def model_text(cell, library, source):
    """Text of the model of one cell, with delays from a read library."""
    if cell.name not in library.cells:
        raise VerilogError(f"{library.path}: no cell {cell.name}")
    library_cell = library.cells[cell.name]
    paths, (slew, load) = path_delays(cell, library_cell)
    number = liberty.number

    lines = [
        f"// Generated by {GENERATOR} from {liberty.source_name(source)}, do not edit",
        f"// Path delays are cell_rise and cell_fall of {library.name}",
        f"// at slew index {SLEW_INDEX} ({number(slew)} ns) and load index {LOAD_INDEX} ({number(load)} pF)",
        "",
        "`timescale 1ns/1ps",
        "`celldefine",
        "",
        "// Yosys reads no primitives, so it is given each one as a black box.",
        "`ifdef YOSYS",
    ]
    for index, output in enumerate(cell.outputs):
        lines += ([""] if index else []) + blackbox_text(cell, output)
    lines.append("`else")
    for index, output in enumerate(cell.outputs):
        lines += ([""] if index else []) + udp_text(cell, output)
    lines += ["`endif", ""]

    outputs = [output.name for output in cell.outputs]
    lines += [
        f"module {cell.name} ({', '.join([*outputs, *cell.inputs])});",
        f"  output {', '.join(outputs)};",
        f"  input {', '.join(cell.inputs)};",
        "",
    ]
    for output in cell.outputs:
        lines.append(f"  {udp_name(cell, output)} state_{output.name} ({', '.join([output.name, *cell.inputs])});")
    lines += ["", "  specify"]
    for (name, output), delays in paths.items():
        lines.append(path_text(name, output, delays))
    lines += ["  endspecify", "endmodule", "", "`endcelldefine", ""]
    return "\n".join(lines)


def write(name, lib_path, out, table=function.TABLE):
    """Read the cell and the library and write the model in one replace."""
    try:
        cell = function.cell(name, table)
    except function.FunctionError as error:
        raise VerilogError(str(error)) from None
    try:
        library = liberty.read(lib_path)
    except liberty.LibertyError as error:
        raise VerilogError(str(error)) from None
    text = model_text(cell, library, lib_path)
    files.replace(out, text)
    return text


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tokring.verilog",
                                     description="Write the Verilog model of a leaf cell.")
    parser.add_argument("cell")
    parser.add_argument("lib", help="typical Liberty library that holds the cell")
    parser.add_argument("out")
    args = parser.parse_args(argv)

    try:
        write(args.cell, args.lib, args.out)
    except VerilogError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{GENERATOR}: cannot write {args.out} ({error.strerror})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
