# ------------------------------------------------------------------
# function.py    Function table of the leaves and their arcs
# ------------------------------------------------------------------

import collections
import dataclasses
import itertools
import re
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "cells" / "functions.txt"
EDGES = ("fall", "rise")
NAME  = re.compile(r"[A-Za-z_]\w*$")


class FunctionError(Exception):
    pass


# ------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


class Expression:
    """A Boolean expression with ! & | ^ and parentheses, '!' binding tightest."""

    def __init__(self, text):
        self.text = text
        self.tokens = []
        for name, constant, other in TOKEN.findall(text):
            if other and other not in "!&|^()":
                raise ValueError(f"unexpected character {other!r} in {text!r}")
            self.tokens.append(name or constant or other)
        self.tokens = [token for token in self.tokens if token.strip()]
        if not self.tokens:
            raise ValueError("empty expression")
        self.at = 0
        self.tree = self._either()
        if self.at != len(self.tokens):
            raise ValueError(f"unexpected {self.tokens[self.at]!r} in {text!r}")
        del self.tokens, self.at

    def _next(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def _take(self):
        self.at += 1
        return self.tokens[self.at - 1]

    def _either(self):
        tree = self._exclusive()
        while self._next() == "|":
            self._take()
            tree = ("|", tree, self._exclusive())
        return tree

    def _exclusive(self):
        tree = self._both()
        while self._next() == "^":
            self._take()
            tree = ("^", tree, self._both())
        return tree

    def _both(self):
        tree = self._unary()
        while self._next() == "&":
            self._take()
            tree = ("&", tree, self._unary())
        return tree

    def _unary(self):
        token = self._next()
        if token is None:
            raise ValueError(f"expression {self.text!r} ends early")
        self._take()
        if token == "!":
            return ("!", self._unary())
        if token == "(":
            tree = self._either()
            if self._next() != ")":
                raise ValueError(f"unbalanced parenthesis in {self.text!r}")
            self._take()
            return tree
        if token in "01":
            return int(token)
        if NAME.match(token):
            return token
        raise ValueError(f"unexpected {token!r} in {self.text!r}")

    @property
    def names(self):
        found, stack = set(), [self.tree]
        while stack:
            node = stack.pop()
            if isinstance(node, str):
                found.add(node)
            elif isinstance(node, tuple):
                stack.extend(node[1:])
        return found

    def value(self, levels):
        def evaluate(node):
            if isinstance(node, int):
                return node
            if isinstance(node, str):
                return levels[node]
            if node[0] == "!":
                return 1 - evaluate(node[1])
            left, right = evaluate(node[1]), evaluate(node[2])
            return {"&": left & right, "|": left | right, "^": left ^ right}[node[0]]

        return evaluate(self.tree)


# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------

@dataclasses.dataclass
class Output:
    name:  str
    falls: Expression
    rises: Expression
    holds: bool

    def drive(self, levels):
        """0 or 1 where the inputs drive the output, None where it holds."""
        if self.falls.value(levels):
            return 0
        if self.rises.value(levels):
            return 1
        return None


@dataclasses.dataclass
class Arc:
    """An input edge that moves an output, with every side state that lets it."""

    output:      str
    input:       str
    input_edge:  str
    output_edge: str
    side_states: list

    @property
    def sense(self):
        return "positive_unate" if self.input_edge == self.output_edge else "negative_unate"

    @property
    def when(self):
        """The side states as a sum of products over the inputs that decide them."""
        states = {tuple(sorted(state.items())) for state in self.side_states}
        names = sorted({name for state in self.side_states for name in state})

        def flipped(state, name):
            return tuple((other, 1 - level if other == name else level) for other, level in state)

        deciding = [name for name in names if any(flipped(state, name) not in states for state in states)]
        terms = sorted({"&".join(name if level else f"!{name}" for name, level in state if name in deciding) for state in states})
        terms = [term for term in terms if term]
        if not terms:
            return "1"
        return terms[0] if len(terms) == 1 else "|".join(f"({term})" for term in terms)

    @property
    def name(self):
        return f"{self.input}_{self.input_edge}-{self.output}_{self.output_edge}"


@dataclasses.dataclass
class Cell:
    name:    str
    inputs:  list
    outputs: list
    where:   str

    def levels(self, vector):
        return dict(zip(self.inputs, vector))

    def vectors(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    @property
    def holds(self):
        return any(output.holds for output in self.outputs)

    def step(self, outputs, vector):
        """The outputs after the inputs settle at vector, from outputs (None: unknown)."""
        levels = self.levels(vector)
        return tuple(driven if (driven := output.drive(levels)) is not None else before
                     for output, before in zip(self.outputs, outputs))

    def forced(self):
        """The states whose outputs every input drives, so that a DC operating point finds them."""
        found = []
        for vector in self.vectors():
            outputs = self.step((None,) * len(self.outputs), vector)
            if None not in outputs:
                found.append((vector, outputs))
        return found

    def moves(self, state, frozen=()):
        vector, outputs = state
        for at, name in enumerate(self.inputs):
            if name not in frozen:
                flipped = vector[:at] + (1 - vector[at],) + vector[at + 1:]
                yield name, (flipped, self.step(outputs, flipped))

    def states(self):
        """Every state that single-input moves reach from the forced ones."""
        seen = dict.fromkeys(self.forced())
        queue = collections.deque(seen)
        while queue:
            for _, state in self.moves(queue.popleft()):
                if state not in seen:
                    seen[state] = None
                    queue.append(state)
        return list(seen)

    def walk(self, start, goal, frozen=()):
        """The shortest run of vectors from start to a state that goal accepts, moving one input at a time."""
        routes = {start: []}
        queue = collections.deque([start])
        while queue:
            state = queue.popleft()
            if goal(state):
                return routes[state]
            for _, after in self.moves(state, frozen):
                if after not in routes:
                    routes[after] = routes[state] + [after]
                    queue.append(after)
        return None

    def enter(self, state, goal, keep=()):
        """(route, state it starts from) into a state that goal accepts, or None.

        With no state, the route starts from the nearest forced state. Otherwise
        it starts from state and leaves the inputs in keep alone where it can.
        """
        if state is None:
            routes = [(route, forced) for forced in self.forced() if (route := self.walk(forced, goal)) is not None]
            return min(routes, key=lambda pair: len(pair[0])) if routes else None
        route = self.walk(state, goal, frozen=keep) or self.walk(state, goal)
        return None if route is None else (route, state)

    def arcs(self):
        reached = set(self.states())
        found = []
        for index, output in enumerate(self.outputs):
            for name, input_edge, output_edge in itertools.product(self.inputs, EDGES, EDGES):
                at, before_level = self.inputs.index(name), int(input_edge == "fall")
                target = int(output_edge == "rise")
                sides = []
                for vector in self.vectors():
                    if vector[at] != before_level:
                        continue
                    after = vector[:at] + (1 - before_level,) + vector[at + 1:]
                    starts = [state for state in reached if state[0] == vector and state[1][index] == 1 - target]
                    if starts and self.step(starts[0][1], after)[index] == target:
                        sides.append({other: level for other, level in zip(self.inputs, vector) if other != name})
                if sides:
                    found.append(Arc(output.name, name, input_edge, output_edge, sides))
        return found

    def stable_states(self):
        return sorted(self.states())

    def state_when(self, state):
        vector, outputs = state
        words = [name if level else f"!{name}" for name, level in zip(self.inputs, vector)]
        words += [output.name if level else f"!{output.name}" for output, level in zip(self.outputs, outputs)]
        return "&".join(words)


# ------------------------------------------------------------------
# Reading the table
# ------------------------------------------------------------------

def read(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise FunctionError(f"{path}: no such function table")
    cells = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 6:
            raise FunctionError(f"{where}: expected cell, inputs, output, falls, rises and otherwise; found {len(words)} fields")
        name, inputs, output, falls, rises, otherwise = words
        inputs = inputs.split(",")
        for word in [name, output, *inputs]:
            if not NAME.match(word):
                raise FunctionError(f"{where}: {word!r} is not a name")
        if len(set(inputs)) != len(inputs):
            raise FunctionError(f"{where}: an input is listed twice")
        if output in inputs:
            raise FunctionError(f"{where}: output {output} is also an input")
        if otherwise not in ("hold", "none"):
            raise FunctionError(f"{where}: the last field is hold or none, not {otherwise!r}")
        try:
            falls, rises = Expression(falls), Expression(rises)
        except ValueError as error:
            raise FunctionError(f"{where}: {error}") from None
        for expression in (falls, rises):
            if strangers := sorted(expression.names - set(inputs)):
                raise FunctionError(f"{where}: {expression.text!r} names {strangers[0]}, which is not an input")
        cell = cells.setdefault(name, Cell(name, inputs, [], where))
        if cell.inputs != inputs:
            raise FunctionError(f"{where}: {name} was given other inputs at {cell.where}")
        if output in [other.name for other in cell.outputs]:
            raise FunctionError(f"{where}: output {output} of {name} is listed twice")
        row = Output(output, falls, rises, otherwise == "hold")
        for vector in cell.vectors():
            levels = cell.levels(vector)
            if falls.value(levels) and rises.value(levels):
                raise FunctionError(f"{where}: {output} both falls and rises at {vector_text(levels)}")
            if not row.holds and not (falls.value(levels) or rises.value(levels)):
                raise FunctionError(f"{where}: {output} is neither driven nor held at {vector_text(levels)}")
        cell.outputs.append(row)
    if not cells:
        raise FunctionError(f"{path}: the table holds no cell")
    return cells


def cell(name, path=TABLE):
    cells = read(path)
    if name not in cells:
        raise FunctionError(f"{path}: no row for {name}")
    return cells[name]


def vector_text(levels):
    return " ".join(f"{name}={level}" for name, level in levels.items())
