# ------------------------------------------------------------------
# liberty.py    Liberty library of the leaves, and its reader
# ------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal

from tokring import files, function, lef
from tokring.layout import LAYERS


# ------------------------------------------------------------------
# Library settings
# ------------------------------------------------------------------

GENERATOR = "tokring.liberty"
LIBRARY   = "tokring_nclp"
DIGITS    = 6

UNITS = (
    ("time_unit",               "1ns"),
    ("voltage_unit",            "1V"),
    ("current_unit",            "1uA"),
    ("pulling_resistance_unit", "1kohm"),
    ("leakage_power_unit",      "1pW"),
)
LOAD_UNIT = ("1", "pf")

THRESHOLDS = (
    ("input_threshold_pct_rise",       50),
    ("input_threshold_pct_fall",       50),
    ("output_threshold_pct_rise",      50),
    ("output_threshold_pct_fall",      50),
    ("slew_lower_threshold_pct_rise",  20),
    ("slew_lower_threshold_pct_fall",  20),
    ("slew_upper_threshold_pct_rise",  80),
    ("slew_upper_threshold_pct_fall",  80),
)

# Liberty's process is a derating factor. The tables are measured at the
# corner itself, so it stays 1, as in the kit's own libraries.
PROCESS_FACTOR = 1

TABLES = ("delay_ns", "transition_ns", "energy_pj")


class LibertyError(Exception):
    """A characterisation, layout or Liberty file that cannot be used, with the reason."""


# ------------------------------------------------------------------
# Characterisation files
# ------------------------------------------------------------------

@dataclass
class Characterisation:
    path:        str
    cell:        function.Cell
    corner:      dict
    slews:       list
    loads:       list
    arcs:        dict
    capacitance: dict
    leakage:     list


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def entry(data, key, kind, where):
    if not isinstance(data, dict) or key not in data:
        raise LibertyError(f"{where}: no {key}")
    value = data[key]
    if kind == "number":
        if not is_number(value):
            raise LibertyError(f"{where}: {key} is not a number")
    elif not isinstance(value, kind):
        raise LibertyError(f"{where}: {key} is not a {kind.__name__}")
    return value


def axis(data, key, where):
    values = entry(data, key, list, where)
    if len(values) < 2 or not all(is_number(value) for value in values):
        raise LibertyError(f"{where}: {key} must hold two numbers or more")
    if values[0] <= 0 or any(high <= low for low, high in zip(values, values[1:])):
        raise LibertyError(f"{where}: {key} must be positive and rising")
    return [float(value) for value in values]


def grid(values, rows, columns, where):
    if not isinstance(values, list) or len(values) != rows:
        count = len(values) if isinstance(values, list) else "no"
        raise LibertyError(f"{where} has {count} rows, expected {rows} (one per slew)")
    for index, row in enumerate(values, 1):
        if not isinstance(row, list) or len(row) != columns:
            count = len(row) if isinstance(row, list) else "no"
            raise LibertyError(f"{where} row {index} has {count} values, expected {columns} (one per load)")
        if not all(is_number(value) for value in row):
            raise LibertyError(f"{where} row {index} holds a value that is not a number")
    return [[float(value) for value in row] for row in values]


def arc_name(key):
    name, input_edge, output, output_edge = key
    return f"{name}_{input_edge}-{output}_{output_edge}"


def text_of(path, what):
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None


def load(path, table=function.TABLE):
    """One cell at one corner, checked against the function table."""
    path = str(path)
    text = text_of(path, "characterisation file")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}:{error.lineno}: not JSON ({error.msg})") from None
    if not isinstance(data, dict):
        raise LibertyError(f"{path}: the top level is not an object")

    # cell and corner
    name = entry(data, "cell", str, path)
    try:
        cell = function.cell(name, table)
    except function.FunctionError as error:
        raise LibertyError(f"{path}: {error}") from None
    corner = entry(data, "corner", dict, path)
    entry(corner, "name", str, f"{path}: corner")
    entry(corner, "process", str, f"{path}: corner")
    entry(corner, "vdd", "number", f"{path}: corner")
    entry(corner, "temp", "number", f"{path}: corner")
    if corner["vdd"] <= 0:
        raise LibertyError(f"{path}: corner vdd must be positive")

    slews = axis(data, "slews_ns", path)
    loads = axis(data, "loads_pf", path)

    # arcs against the function table
    expected = {(arc.input, arc.input_edge, arc.output, arc.output_edge): arc for arc in cell.arcs()}
    arcs = {}
    for index, item in enumerate(entry(data, "arcs", list, path)):
        where = f"{path}: arcs[{index}]"
        key = tuple(entry(item, word, str, where) for word in ("input", "input_edge", "output", "output_edge"))
        where = f"{path}: arc {arc_name(key)}"
        if key not in expected:
            raise LibertyError(f"{where} is not an arc of {name} in the function table")
        if key in arcs:
            raise LibertyError(f"{where} is given twice")
        arc = expected[key]
        for word, wanted in (("sense", arc.sense), ("when", arc.when)):
            if entry(item, word, str, where) != wanted:
                raise LibertyError(f"{where}: {word} is {item[word]!r}, the function table gives {wanted!r}")
        arcs[key] = {"arc": arc}
        for word in TABLES:
            arcs[key][word] = grid(item.get(word), len(slews), len(loads), f"{where}: {word}")
    missing = [arc_name(key) for key in expected if key not in arcs]
    if missing:
        raise LibertyError(f"{path}: no arc {', '.join(missing)}")
    edges = [(key[0], key[2], key[3]) for key in arcs]
    for twice in sorted({edge for edge in edges if edges.count(edge) > 1}):
        raise LibertyError(f"{path}: both edges of {twice[0]} move {twice[1]} {twice[2]}, "
                           "and one internal_power group per input cannot hold both")

    # pins and leakage
    capacitance = {}
    found = entry(data, "capacitance_pf", dict, path)
    for pin in cell.inputs:
        where = f"{path}: capacitance_pf"
        pair = entry(found, pin, dict, where)
        rise, fall = (entry(pair, edge, "number", f"{where}: {pin}") for edge in ("rise", "fall"))
        if rise <= 0 or fall <= 0:
            raise LibertyError(f"{where}: {pin} must be positive")
        capacitance[pin] = (float(rise), float(fall))
    if strangers := sorted(set(found) - set(cell.inputs)):
        raise LibertyError(f"{path}: capacitance_pf names {strangers[0]}, which is not an input of {name}")

    states = [cell.state_when(state) for state in cell.stable_states()]
    values = {}
    for index, item in enumerate(entry(data, "leakage_pw", list, path)):
        where = f"{path}: leakage_pw[{index}]"
        when = entry(item, "when", str, where)
        value = entry(item, "value", "number", where)
        if when not in states:
            raise LibertyError(f"{where}: {when} is not a stable state of {name}")
        if when in values:
            raise LibertyError(f"{where}: {when} is given twice")
        values[when] = float(value)
    missing = [when for when in states if when not in values]
    if missing:
        raise LibertyError(f"{path}: no leakage for {', '.join(missing)}")
    leakage = [(when, values[when]) for when in states]

    return Characterisation(path, cell, corner, slews, loads, arcs, capacitance, leakage)


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

def boundary_area(gds, name):
    """Area of the prBoundary of the cell, in square microns, as the LEF writer reads it."""
    try:
        layout, cell = lef.read_cell(gds, name)
        layers = {key: layout.layer(*pair) for key, pair in LAYERS.items()}
        width, height = lef.outline(cell, layers, layout.dbu, f"{gds}: cell {name}")
    except lef.LefError as error:
        raise LibertyError(str(error)) from None
    return float(Decimal(width * height) * Decimal(repr(layout.dbu)) ** 2)


# ------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------

def number(value):
    """A number with six significant digits, the same text on every run."""
    text = f"{value:.{DIGITS}g}"
    return "0" if text == "-0" else text


def numbers(values):
    return ", ".join(number(value) for value in values)


def source_name(path):
    """The path relative to the working folder, else its file name."""
    relative = os.path.relpath(path)
    return os.path.basename(path) if relative.startswith("..") else relative


def node_names(cell):
    """Internal node of every output that holds."""
    held = [output.name for output in cell.outputs if output.holds]
    if len(cell.outputs) == 1:
        return {name: "ZN" for name in held}
    return {name: f"ZN_{name}" for name in held}


def statetable_rows(cell):
    """(input levels, next level of each node) for every input vector, in L H N."""
    held = [output for output in cell.outputs if output.holds]
    rows = []
    for vector in cell.vectors():
        levels = cell.levels(vector)
        states = []
        for output in held:
            driven = output.drive(levels)
            states.append("N" if driven is None else ("L" if driven else "H"))
        rows.append((["H" if level else "L" for level in vector], states))
    return rows


def template_names(slews, loads):
    size = f"{len(slews)}x{len(loads)}"
    return f"tokring_delay_{size}", f"tokring_power_{size}"


class Writer:
    """Lines of a library, indented two spaces a level."""

    def __init__(self, slews, loads):
        self.slews, self.loads = slews, loads
        self.delay_template, self.power_template = template_names(slews, loads)
        self.lines = []

    def add(self, depth, text):
        self.lines.append("  " * depth + text)

    def table(self, depth, kind, template, values):
        self.add(depth, f"{kind} ({template}) {{")
        self.add(depth + 1, f'index_1 ("{numbers(self.slews)}");')
        self.add(depth + 1, f'index_2 ("{numbers(self.loads)}");')
        self.add(depth + 1, "values ( \\")
        for index, row in enumerate(values, 1):
            self.add(depth + 2, f'"{numbers(row)}"' + (", \\" if index < len(values) else " \\"))
        self.add(depth + 1, ");")
        self.add(depth, "}")

    def header(self, corner_name, corner, sources):
        self.lines.append(f"/* Generated by {GENERATOR}, do not edit")
        self.lines.append(f"   corner  {corner_name} (process {corner['process']}, {number(corner['vdd'])} V, "
                          f"{number(corner['temp'])} C)")
        for source in sources:
            self.lines.append(f"   source  {source_name(source)}")
        self.lines[-1] += " */"
        self.lines.append("")

        self.add(0, f"library ({LIBRARY}_{corner_name}) {{")
        self.add(1, f'comment : "Generated by {GENERATOR}, do not edit";')
        self.add(1, "delay_model : table_lookup;")
        for key, unit in UNITS:
            self.add(1, f'{key} : "{unit}";')
        self.add(1, f"capacitive_load_unit ({LOAD_UNIT[0]}, {LOAD_UNIT[1]});")
        for key, value in THRESHOLDS:
            self.add(1, f"{key} : {value};")
        self.add(1, "slew_derate_from_library : 1;")
        self.add(1, f"nom_process : {PROCESS_FACTOR};")
        self.add(1, f"nom_voltage : {number(corner['vdd'])};")
        self.add(1, f"nom_temperature : {number(corner['temp'])};")
        self.add(1, f"default_max_transition : {number(self.slews[-1])};")
        self.add(1, f"operating_conditions ({corner_name}) {{")
        self.add(2, f"process : {PROCESS_FACTOR};")
        self.add(2, f"voltage : {number(corner['vdd'])};")
        self.add(2, f"temperature : {number(corner['temp'])};")
        self.add(1, "}")
        self.add(1, f"default_operating_conditions : {corner_name};")

        for kind, name, first_variable in (
                ("lu_table_template", self.delay_template, "input_net_transition"),
                ("power_lut_template", self.power_template, "input_transition_time")):
            self.add(1, f"{kind} ({name}) {{")
            self.add(2, f"variable_1 : {first_variable};")
            self.add(2, "variable_2 : total_output_net_capacitance;")
            self.add(2, f'index_1 ("{numbers(self.slews)}");')
            self.add(2, f'index_2 ("{numbers(self.loads)}");')
            self.add(1, "}")

    def state(self, cell, nodes):
        self.add(2, f'statetable ("{" ".join(cell.inputs)}", "{" ".join(nodes.values())}") {{')
        rows = statetable_rows(cell)
        for index, (levels, states) in enumerate(rows):
            current = " ".join("-" for _ in states)
            text = f'{" ".join(levels)} : {current} : {" ".join(states)}'
            lead = 'table : "' if index == 0 else " " * len('table : "')
            tail = " ,\\" if index < len(rows) - 1 else ' ";'
            self.add(3, lead + text + tail)
        self.add(2, "}")
        for node in nodes.values():
            self.add(2, f"pin ({node}) {{")
            self.add(3, "direction : internal;")
            self.add(3, f'internal_node : "{node}";')
            self.add(2, "}")

    def output(self, item, output, node):
        self.add(2, f"pin ({output.name}) {{")
        self.add(3, "direction : output;")
        if node:
            self.add(3, f'state_function : "!{node}";')
        else:
            self.add(3, f'function : "{output.rises.text}";')
        self.add(3, f"max_capacitance : {number(self.loads[-1])};")
        self.add(3, f"min_capacitance : {number(self.loads[0])};")

        measured = [value for key, value in item.arcs.items() if key[2] == output.name]
        for tables in measured:
            arc = tables["arc"]
            self.add(3, "timing () {")
            self.add(4, f'related_pin : "{arc.input}";')
            self.add(4, f"timing_sense : {arc.sense};")
            self.add(4, "timing_type : combinational;")
            if arc.when != "1":
                self.add(4, f'when : "{arc.when}";')
            self.table(4, f"cell_{arc.output_edge}", self.delay_template, tables["delay_ns"])
            self.table(4, f"{arc.output_edge}_transition", self.delay_template, tables["transition_ns"])
            self.add(3, "}")

        for name in item.cell.inputs:
            energy = {tables["arc"].output_edge: tables["energy_pj"]
                      for tables in measured if tables["arc"].input == name}
            if not energy:
                continue
            self.add(3, "internal_power () {")
            self.add(4, f'related_pin : "{name}";')
            for edge in ("rise", "fall"):
                if edge in energy:
                    self.table(4, f"{edge}_power", self.power_template, energy[edge])
            self.add(3, "}")
        self.add(2, "}")

    def cell(self, item, area):
        cell = item.cell
        nodes = node_names(cell)
        self.add(1, f"cell ({cell.name}) {{")
        self.add(2, f"area : {number(area)};")

        mean = sum(value for _, value in item.leakage) / len(item.leakage)
        self.add(2, f"cell_leakage_power : {number(mean)};")
        for when, value in item.leakage:
            self.add(2, "leakage_power () {")
            self.add(3, f"value : {number(value)};")
            self.add(3, f'when : "{when}";')
            self.add(2, "}")

        if nodes:
            self.state(cell, nodes)
        for output in cell.outputs:
            self.output(item, output, nodes.get(output.name))

        for name in cell.inputs:
            rise, fall = item.capacitance[name]
            self.add(2, f"pin ({name}) {{")
            self.add(3, "direction : input;")
            self.add(3, f"capacitance : {number((rise + fall) / 2)};")
            self.add(3, f"rise_capacitance : {number(rise)};")
            self.add(3, f"fall_capacitance : {number(fall)};")
            self.add(3, f"max_transition : {number(self.slews[-1])};")
            self.add(2, "}")
        self.add(1, "}")


def library_text(corner_name, characterisations, areas):
    """Text of the whole library from checked characterisations and cell areas."""
    first = characterisations[0]
    writer = Writer(first.slews, first.loads)
    writer.header(corner_name, first.corner, [item.path for item in characterisations])
    for item in characterisations:
        writer.cell(item, areas[item.cell.name])
    writer.add(0, "}")
    writer.lines.append("")
    return "\n".join(writer.lines)


def check_together(corner_name, characterisations):
    """Every file is of the named corner and shares the first one's grid."""
    if not characterisations:
        raise LibertyError("no characterisation file given")
    first = characterisations[0]
    seen = {}
    for item in characterisations:
        if item.corner["name"] != corner_name:
            raise LibertyError(f"{item.path}: corner is {item.corner['name']}, not {corner_name}")
        if item.corner != first.corner:
            raise LibertyError(f"{item.path}: corner differs from the one in {first.path}")
        if (item.slews, item.loads) != (first.slews, first.loads):
            raise LibertyError(f"{item.path}: slews or loads differ from those in {first.path}")
        if item.cell.name in seen:
            raise LibertyError(f"{item.path}: {item.cell.name} is also given by {seen[item.cell.name]}")
        seen[item.cell.name] = item.path


def write(out, corner_name, gds_pattern, paths, table=function.TABLE):
    """Check the inputs and write the library in one replace."""
    if "{cell}" not in gds_pattern:
        raise LibertyError(f"GDS pattern {gds_pattern} holds no {{cell}}")
    characterisations = sorted((load(path, table) for path in paths), key=lambda item: item.cell.name)
    check_together(corner_name, characterisations)
    areas = {item.cell.name: boundary_area(gds_pattern.format(cell=item.cell.name), item.cell.name)
             for item in characterisations}
    text = library_text(corner_name, characterisations, areas)
    files.replace(out, text)
    return text


# ------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------

@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Group:
    kind:       str
    names:      list
    line:       int
    attributes: dict = field(default_factory=dict)
    lines:      dict = field(default_factory=dict)
    complex:    list = field(default_factory=list)
    groups:     list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def complex_values(self, name):
        """Value tokens and line of the first complex attribute of that name."""
        found = [(values, line) for key, values, line in self.complex if key == name]
        return found[0] if found else (None, self.line)


WORD   = re.compile(r'[^\s(){}:;,"\\]+')
SPACE  = re.compile(r"[ \t\r\f]+")
STRING = re.compile(r'"((?:[^"\\\n]|\\.|\\\n)*)"', re.S)


def tokens(text, path):
    at, line = 0, 1
    found = []
    while at < len(text):
        character = text[at]
        if character == "\n":
            line += 1
            at += 1
        elif match := SPACE.match(text, at):
            at = match.end()
        elif text.startswith("\\\n", at) or text.startswith("\\\r\n", at):
            line += 1
            at = text.index("\n", at) + 1
        elif text.startswith("/*", at):
            end = text.find("*/", at + 2)
            if end < 0:
                raise LibertyError(f"{path}:{line}: comment is not closed")
            line += text.count("\n", at, end)
            at = end + 2
        elif text.startswith("//", at):
            end = text.find("\n", at)
            at = len(text) if end < 0 else end
        elif character == '"':
            match = STRING.match(text, at)
            if match is None:
                raise LibertyError(f"{path}:{line}: string is not closed")
            body = re.sub(r"\\\r?\n", "", match.group(1))
            found.append(Token("string", body, line))
            line += match.group(0).count("\n")
            at = match.end()
        elif character in "(){}:;,":
            found.append(Token(character, character, line))
            at += 1
        elif match := WORD.match(text, at):
            found.append(Token("word", match.group(0), line))
            at = match.end()
        else:
            raise LibertyError(f"{path}:{line}: unexpected character {character!r}")
    return found, max(1, text.count("\n") + (not text.endswith("\n")))


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens, self.last_line = tokens(text, path)
        self.at = 0

    def fail(self, line, message):
        raise LibertyError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self, kinds, what, group):
        token = self.peek()
        if token is None:
            if group is None:
                self.fail(self.last_line, f"file ends, expected {what}")
            self.fail(self.last_line, f"file ends inside {group.kind} ({', '.join(group.names)}) "
                                      f"opened at line {group.line}, expected {what}")
        if token.kind not in kinds:
            self.fail(token.line, f"expected {what}, found {token.text!r}")
        self.at += 1
        return token

    def library(self):
        top = self.statement(None)
        if not isinstance(top, Group) or top.kind != "library":
            self.fail(1, "the file does not begin with a library group")
        if (token := self.peek()) is not None:
            self.fail(token.line, f"{token.text!r} after the end of library {top.names[0] if top.names else ''}")
        return top

    def statement(self, group):
        name = self.take(("word",), "a name", group)
        token = self.take((":", "("), f"':' or '(' after {name.text}", group)
        if token.kind == ":":
            value = self.take(("word", "string"), f"a value of {name.text}", group)
            self.take((";",), f"';' after {name.text}", group)
            return (name.text, value.text, name.line)

        values = []
        while True:
            token = self.take(("word", "string", ")"), f"a value or ')' in {name.text}", group)
            if token.kind == ")":
                break
            values.append(token)
            token = self.take((",", ")"), f"',' or ')' in {name.text}", group)
            if token.kind == ")":
                break
        token = self.take((";", "{"), f"';' or '{{' after {name.text} (...)", group)
        if token.kind == ";":
            return (name.text, values, name.line)

        inner = Group(name.text, [value.text for value in values], name.line)
        while (token := self.peek()) is None or token.kind != "}":
            if token is None:
                self.take(("}",), "'}'", inner)
            item = self.statement(inner)
            if isinstance(item, Group):
                inner.groups.append(item)
            elif isinstance(item[1], list):
                inner.complex.append(item)
            else:
                key, value, line = item
                if key in inner.attributes:
                    self.fail(line, f"{key} is given twice in {inner.kind} ({', '.join(inner.names)}), "
                                    f"first at line {inner.lines[key]}")
                inner.attributes[key] = value
                inner.lines[key] = line
        self.at += 1
        return inner


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

@dataclass
class Table:
    index_1: list
    index_2: list
    values:  list

    def at(self, slew, load):
        return self.values[slew][load]


@dataclass
class Timing:
    related_pin: str
    sense:       str
    timing_type: str
    when:        str
    tables:      dict


@dataclass
class Power:
    related_pin: str
    tables:      dict


@dataclass
class Pin:
    name:             str
    direction:        str
    capacitance:      float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    max_transition:   float = None
    max_capacitance:  float = None
    min_capacitance:  float = None
    function:         str = None
    state_function:   str = None
    internal_node:    str = None
    timings:          list = field(default_factory=list)
    powers:           list = field(default_factory=list)


@dataclass
class Statetable:
    inputs: list
    nodes:  list
    rows:   list


@dataclass
class LibraryCell:
    name:               str
    path:               str
    area:               float
    pins:               dict
    leakage:            list
    cell_leakage_power: float
    statetable:         Statetable = None

    def pin(self, name):
        if name not in self.pins:
            raise LibertyError(f"{self.path}: cell {self.name} has no pin {name}")
        return self.pins[name]

    def table(self, groups, pin, related, kind):
        found = [group.tables[kind] for group in groups if group.related_pin == related and kind in group.tables]
        if len(found) != 1:
            raise LibertyError(f"{self.path}: cell {self.name} has {len(found) or 'no'} {kind} tables "
                               f"from {related} to {pin}")
        return found[0]

    def timing(self, pin, related, output_edge):
        return self.table(self.pin(pin).timings, pin, related, f"cell_{output_edge}")

    def transition(self, pin, related, output_edge):
        return self.table(self.pin(pin).timings, pin, related, f"{output_edge}_transition")

    def power(self, pin, related, output_edge):
        return self.table(self.pin(pin).powers, pin, related, f"{output_edge}_power")


@dataclass
class Library:
    name:       str
    path:       str
    attributes: dict
    cells:      dict


class Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, line, message):
        raise LibertyError(f"{self.path}:{line}: {message}")

    def value(self, group, key, required=True):
        if key not in group.attributes:
            if required:
                self.fail(group.line, f"{group.kind} ({', '.join(group.names)}) has no {key}")
            return None
        return group.attributes[key]

    def number(self, group, key, required=True):
        text = self.value(group, key, required)
        if text is None:
            return None
        return self.to_number(text, group.lines[key], key)

    def to_number(self, text, line, what):
        try:
            value = float(text)
        except ValueError:
            self.fail(line, f"{what} {text!r} is not a number")
        if not math.isfinite(value):
            self.fail(line, f"{what} {text!r} is not a finite number")
        return value

    def number_list(self, token, what):
        return [self.to_number(word.strip(), token.line, what) for word in token.text.split(",")]

    def table(self, group, templates):
        template = templates.get(group.names[0]) if group.names else None
        indices = []
        for key in ("index_1", "index_2"):
            values, _ = group.complex_values(key)
            if values is None and template is not None:
                values, _ = template.complex_values(key)
            if values is None or len(values) != 1:
                self.fail(group.line, f"{group.kind} has no {key} with one list")
            indices.append(self.number_list(values[0], key))
        values, line = group.complex_values("values")
        if values is None:
            self.fail(group.line, f"{group.kind} has no values")
        rows = [self.number_list(row, "values") for row in values]
        if len(rows) != len(indices[0]):
            self.fail(line, f"{group.kind} has {len(rows)} rows, index_1 gives {len(indices[0])}")
        for token, row in zip(values, rows):
            if len(row) != len(indices[1]):
                self.fail(token.line, f"{group.kind} row has {len(row)} values, index_2 gives {len(indices[1])}")
        return Table(indices[0], indices[1], rows)

    def statetable(self, group):
        if len(group.names) != 2:
            self.fail(group.line, "statetable needs input and internal node names")
        inputs, nodes = group.names[0].split(), group.names[1].split()
        text = self.value(group, "table")
        line = group.lines["table"]
        rows = []
        for row in text.split(","):
            fields = [part.split() for part in row.split(":")]
            if len(fields) != 3 or [len(part) for part in fields] != [len(inputs), len(nodes), len(nodes)]:
                self.fail(line, f"statetable row {row.strip()!r} does not fit {len(inputs)} inputs "
                                f"and {len(nodes)} nodes")
            rows.append(tuple(tuple(part) for part in fields))
        return Statetable(inputs, nodes, rows)

    def tables(self, group, templates):
        found = {}
        for child in group.groups:
            if child.kind in found:
                self.fail(child.line, f"a second {child.kind} in {group.kind}")
            found[child.kind] = self.table(child, templates)
        return found

    def pin(self, group, templates):
        if len(group.names) != 1:
            self.fail(group.line, "a pin group names exactly one pin")
        pin = Pin(group.names[0], self.value(group, "direction"))
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
                    "max_capacitance", "min_capacitance"):
            setattr(pin, key, self.number(group, key, required=False))
        for key in ("function", "state_function", "internal_node"):
            setattr(pin, key, self.value(group, key, required=False))
        for timing in group.children("timing"):
            tables = self.tables(timing, templates)
            pin.timings.append(Timing(self.value(timing, "related_pin"), self.value(timing, "timing_sense"),
                                      self.value(timing, "timing_type", required=False) or "combinational",
                                      self.value(timing, "when", required=False) or "1", tables))
        for power in group.children("internal_power"):
            tables = self.tables(power, templates)
            pin.powers.append(Power(self.value(power, "related_pin"), tables))
        return pin

    def cell(self, group, templates):
        if len(group.names) != 1:
            self.fail(group.line, "a cell group names exactly one cell")
        pins = {}
        for child in group.children("pin"):
            pin = self.pin(child, templates)
            if pin.name in pins:
                self.fail(child.line, f"pin {pin.name} is given twice")
            pins[pin.name] = pin
        leakage = [(self.value(child, "when", required=False) or "1", self.number(child, "value"))
                   for child in group.children("leakage_power")]
        tables = group.children("statetable")
        if len(tables) > 1:
            self.fail(tables[1].line, "a second statetable")
        return LibraryCell(group.names[0], self.path, self.number(group, "area"), pins, leakage,
                           self.number(group, "cell_leakage_power", required=False),
                           self.statetable(tables[0]) if tables else None)

    def check_units(self, top):
        for key, unit in UNITS:
            found = self.value(top, key)
            if found != unit:
                self.fail(top.lines[key], f"{key} is {found}, the reader takes {unit}")
        values, line = top.complex_values("capacitive_load_unit")
        if values is None:
            self.fail(top.line, "library has no capacitive_load_unit")
        words = [value.text.strip().lower() for value in values]
        if words != list(LOAD_UNIT):
            self.fail(line, f"capacitive_load_unit is ({', '.join(words)}), the reader takes (1, pf)")

    def library(self, top):
        if len(top.names) != 1:
            self.fail(top.line, "the library group names exactly one library")
        self.check_units(top)
        attributes = dict(top.attributes)
        for key, values, _ in top.complex:
            attributes.setdefault(key, tuple(value.text for value in values))
        templates = {group.names[0]: group for group in top.groups
                     if group.kind in ("lu_table_template", "power_lut_template") and group.names}
        cells = {}
        for group in top.children("cell"):
            cell = self.cell(group, templates)
            if cell.name in cells:
                self.fail(group.line, f"cell {cell.name} is given twice")
            cells[cell.name] = cell
        return Library(top.names[0], self.path, attributes, cells)


def read(path):
    """Library, cells, pins and tables of a Liberty file as the writer writes it."""
    path = str(path)
    text = text_of(path, "Liberty file")
    top = Parser(text, path).library()
    return Reader(path).library(top)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tokring.liberty",
                                     description="Write the Liberty library of one corner.")
    parser.add_argument("out")
    parser.add_argument("corner", help="corner name, e.g. typ_1p20V_25C")
    parser.add_argument("gds", help="layout of each cell, e.g. 'build/gds/{cell}.gds'")
    parser.add_argument("json", nargs="+", help="characterisation of each cell at that corner")
    args = parser.parse_args(argv)

    try:
        write(args.out, args.corner, args.gds, args.json)
    except LibertyError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{GENERATOR}: cannot write {args.out} ({error.strerror})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
