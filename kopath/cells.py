# Cell functions and timing arcs

from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class CellsError(Exception):
    pass


class ExpressionError(CellsError):
    def __init__(self, message: str, position: int | None = None):
        super().__init__(message)
        self.position = position


# Boolean expressions

class Expr:
    def evaluate(self, values: dict) -> int:
        raise NotImplementedError

    def variables(self) -> frozenset:
        raise NotImplementedError


@dataclass(frozen=True)
class Constant(Expr):
    value: int

    def evaluate(self, values: dict) -> int:
        return self.value

    def variables(self) -> frozenset:
        return frozenset()

    def __str__(self) -> str:
        return str(self.value)


@dataclass(frozen=True)
class Variable(Expr):
    name: str

    def evaluate(self, values: dict) -> int:
        try:
            value = values[self.name]
        except KeyError:
            raise ExpressionError(f"no value given for '{self.name}'") from None
        return 1 if value else 0

    def variables(self) -> frozenset:
        return frozenset({self.name})

    def __str__(self) -> str:
        return self.name


@dataclass(frozen=True)
class Not(Expr):
    operand: Expr

    def evaluate(self, values: dict) -> int:
        return 1 - self.operand.evaluate(values)

    def variables(self) -> frozenset:
        return self.operand.variables()

    def __str__(self) -> str:
        if isinstance(self.operand, Binary):
            return f"!({self.operand})"
        return f"!{self.operand}"


@dataclass(frozen=True)
class Binary(Expr):
    operator: str
    left: Expr
    right: Expr

    def evaluate(self, values: dict) -> int:
        left = self.left.evaluate(values)
        right = self.right.evaluate(values)
        if self.operator == "&":
            return left & right
        if self.operator == "|":
            return left | right
        return left ^ right

    def variables(self) -> frozenset:
        return self.left.variables() | self.right.variables()

    def __str__(self) -> str:
        def side(operand: Expr) -> str:
            if isinstance(operand, Binary) and operand.operator != self.operator:
                return f"({operand})"
            return str(operand)

        return f"{side(self.left)}{self.operator}{side(self.right)}"


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)|([0-9]+)|(\S))")

_BINARY_LEVELS = (
    {"|": "|", "+": "|"},
    {"&": "&", "*": "&"},
    {"^": "^"},
)


def _tokenize(text: str) -> list[tuple[str, str, int]]:
    tokens = []
    index = 0
    while index < len(text):
        match = _TOKEN.match(text, index)
        if match is None:
            break
        position = match.start(match.lastindex) + 1
        if match.group(1):
            tokens.append(("name", match.group(1), position))
        elif match.group(2):
            if match.group(2) not in ("0", "1"):
                raise ExpressionError(
                    f"constant '{match.group(2)}' at character {position} is not 0 or 1", position)
            tokens.append(("constant", match.group(2), position))
        else:
            symbol = match.group(3)
            if symbol not in "!'&*|+^()":
                raise ExpressionError(f"unexpected '{symbol}' at character {position}", position)
            tokens.append(("symbol", symbol, position))
        index = match.end()
    return tokens


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokenize(text)
        self.index = 0

    def peek(self) -> tuple[str, str, int] | None:
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return None

    def fail(self, expected: str, prefix: str = "") -> ExpressionError:
        token = self.peek()
        if token is None:
            position = len(self.text) + 1
            found = "end of expression"
        else:
            position = token[2]
            found = f"'{token[1]}'"
        return ExpressionError(
            f"{prefix}expected {expected} at character {position}, found {found}", position)

    def parse(self) -> Expr:
        if not self.tokens:
            raise ExpressionError("empty expression", 1)
        expr = self.binary(0)
        if self.peek() is not None:
            raise self.fail("operator")
        return expr

    def binary(self, level: int) -> Expr:
        if level == len(_BINARY_LEVELS):
            return self.unary()
        operators = _BINARY_LEVELS[level]
        expr = self.binary(level + 1)
        while True:
            token = self.peek()
            if token is None or token[0] != "symbol" or token[1] not in operators:
                return expr
            self.index += 1
            expr = Binary(operators[token[1]], expr, self.binary(level + 1))

    def unary(self) -> Expr:
        token = self.peek()
        if token is not None and token[:2] == ("symbol", "!"):
            self.index += 1
            return Not(self.unary())
        expr = self.primary()
        while (token := self.peek()) is not None and token[:2] == ("symbol", "'"):
            self.index += 1
            expr = Not(expr)
        return expr

    def primary(self) -> Expr:
        token = self.peek()
        if token is None:
            raise self.fail("operand")
        kind, value, position = token
        if kind == "name":
            self.index += 1
            return Variable(value)
        if kind == "constant":
            self.index += 1
            return Constant(int(value))
        if value == "(":
            self.index += 1
            expr = self.binary(0)
            closing = self.peek()
            if closing is None or closing[:2] != ("symbol", ")"):
                raise self.fail("')'", f"unbalanced '(' at character {position}: ")
            self.index += 1
            return expr
        raise self.fail("operand")


def parse_function(text: str) -> Expr:
    """Parse a Liberty function; '!' and "'" bind tightest, then '^', '&' or '*', '|' or '+'."""
    if not isinstance(text, str):
        raise ExpressionError(f"expression must be a string, not {type(text).__name__}")
    return _Parser(text).parse()


# Cell records

DIRECTIONS = ("input", "output")
PG_TYPES = ("primary_power", "primary_ground", "nwell", "pwell",
            "backup_power", "backup_ground", "internal_power", "internal_ground")

_TOP_KEYS = {"supplies", "cell"}
_CELL_KEYS = {"name", "pins", "ff", "storage"}
_PIN_KEYS = {"direction", "function", "three_state", "clock"}
_FF_KEYS = {"state", "clocked_on", "next_state", "clear", "preset"}
_PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?$")
_CELL_HEADER = re.compile(r"^[ \t]*\[\[cell\]\]", re.MULTILINE)


@dataclass(frozen=True)
class Pin:
    direction: str
    function: Expr | None = None
    three_state: Expr | None = None
    clock: bool = False


@dataclass(frozen=True)
class FlipFlop:
    state: tuple[str, str]
    clocked_on: Expr
    next_state: Expr
    clear: Expr | None = None
    preset: Expr | None = None


@dataclass(frozen=True)
class Cell:
    name: str
    pins: dict
    ff: FlipFlop | None
    supplies: dict
    storage: dict = None

    def inputs(self) -> list[str]:
        return [name for name, pin in self.pins.items() if pin.direction == "input"]

    def outputs(self) -> list[str]:
        return [name for name, pin in self.pins.items() if pin.direction == "output"]

    def states(self) -> tuple[str, ...]:
        return self.ff.state if self.ff is not None else ()

    def stored_levels(self, side, vdd: float) -> dict:
        """Volts of each storage node under a side state that gives the stored state; none without one."""
        values = dict(side)
        if not self.storage or not set(values) & set(self.states()):
            return {}
        stored, inverse = self.ff.state
        values.setdefault(inverse, 1 - values.get(stored, 0))
        return {node: vdd * expr.evaluate(values) for node, expr in self.storage.items()}


class _Context:
    def __init__(self, path: Path, text: str):
        self.path = path
        self.text = text

    def line_of(self, cell_name: str | None, key: str | None = None) -> int | None:
        if not cell_name:
            return None
        quoted = '"' + re.escape(cell_name) + '"'
        pattern = re.compile(r"^[ \t]*name[ \t]*=[ \t]*" + quoted, re.MULTILINE)
        match = pattern.search(self.text)
        if match is None:
            return None
        start = match.start()

        # Look for the key inside this cell only
        if key:
            following = _CELL_HEADER.search(self.text, match.end())
            end = following.start() if following else len(self.text)
            key_pattern = re.compile(r'^[ \t]*"?' + re.escape(key) + r'"?[ \t]*=', re.MULTILINE)
            key_match = key_pattern.search(self.text, match.end(), end)
            if key_match is not None:
                start = key_match.start()
        return self.text.count("\n", 0, start) + 1

    def header_line(self, index: int) -> int | None:
        headers = list(_CELL_HEADER.finditer(self.text))
        if index >= len(headers):
            return None
        return self.text.count("\n", 0, headers[index].start()) + 1

    def error(self, message: str, cell: str | None = None, pin: str | None = None,
              label: str | None = None, key: str | None = None,
              index: int | None = None) -> CellsError:
        where = str(self.path)
        line = self.line_of(cell, pin or key)
        if line is None and index is not None:
            line = self.header_line(index)
        if line is not None:
            where += f":{line}"
        parts = [where]
        if cell:
            parts.append(f"cell '{cell}'")
        elif label:
            parts.append(label)
        if pin:
            parts.append(f"pin '{pin}'")
        return CellsError(": ".join(parts) + ": " + message)


def _check_keys(context: _Context, table: dict, allowed: set, what: str,
                cell: str | None = None, pin: str | None = None, label: str | None = None,
                line_key: str | None = None):
    for key in table:
        if key not in allowed:
            known = ", ".join(sorted(allowed))
            raise context.error(f"unknown key '{key}' in {what} (known keys: {known})",
                                cell, pin, label, line_key or (None if pin else key))


def _parse(context: _Context, text, what: str, cell: str, pin: str | None = None,
           key: str | None = None) -> Expr:
    if not isinstance(text, str):
        raise context.error(f"{what} must be a string", cell, pin, key=key)
    try:
        return parse_function(text)
    except ExpressionError as error:
        raise context.error(f"{what} '{text}': {error}", cell, pin, key=key) from None


def _check_names(context: _Context, expr: Expr, known: set, what: str, text: str,
                 cell: str, pin: str | None = None, key: str | None = None):
    unknown = sorted(expr.variables() - known)
    if unknown:
        names = ", ".join(f"'{name}'" for name in unknown)
        raise context.error(f"{what} '{text}' names unknown pin or state {names}", cell, pin,
                            key=key)


def _load_supplies(context: _Context, table) -> dict:
    if table is None:
        raise context.error("missing [supplies] table")
    if not isinstance(table, dict):
        raise context.error("[supplies] must be a table")
    supplies = {}
    for name, pg_type in table.items():
        if pg_type not in PG_TYPES:
            known = ", ".join(PG_TYPES)
            raise context.error(
                f"supply '{name}' has unknown type {pg_type!r} (known types: {known})")
        supplies[name] = pg_type
    return supplies


def _load_ff(context: _Context, table, cell: str, inputs: set, pins: set) -> FlipFlop:
    if not isinstance(table, dict):
        raise context.error("ff must be a table", cell, key="ff")
    _check_keys(context, table, _FF_KEYS, "ff", cell, line_key="ff")

    # Check the state pair
    state = table.get("state")
    if (not isinstance(state, list) or len(state) != 2
            or not all(isinstance(name, str) and _PIN_NAME.match(name) for name in state)
            or state[0] == state[1]):
        raise context.error("ff state must be two distinct names, such as [\"IQ\", \"IQ_N\"]",
                            cell, key="ff")
    for name in state:
        if name in pins:
            raise context.error(f"ff state '{name}' has the name of a pin", cell, key="ff")

    # Parse the control functions
    parsed = {}
    for key in ("clocked_on", "next_state", "clear", "preset"):
        if key not in table:
            if key in ("clocked_on", "next_state"):
                raise context.error(f"ff has no {key}", cell, key="ff")
            parsed[key] = None
            continue
        expr = _parse(context, table[key], f"ff {key}", cell, key="ff")
        _check_names(context, expr, inputs, f"ff {key}", table[key], cell, key="ff")
        parsed[key] = expr

    # Accept a clock pin or its inverse only
    clock = parsed["clocked_on"]
    if isinstance(clock, Not):
        clock = clock.operand
    if not isinstance(clock, Variable):
        raise context.error(
            f"ff clocked_on '{table['clocked_on']}' must name one pin or its inverse",
            cell, key="ff")

    return FlipFlop(tuple(state), parsed["clocked_on"], parsed["next_state"],
                    parsed["clear"], parsed["preset"])


def _load_pin(context: _Context, name: str, table, cell: str) -> Pin:
    if not _PIN_NAME.match(name):
        raise context.error("pin name is not a valid identifier", cell, name)
    if not isinstance(table, dict):
        raise context.error("pin must be a table such as { direction = \"input\" }", cell, name)
    _check_keys(context, table, _PIN_KEYS, "pin", cell, name)

    direction = table.get("direction")
    if direction is None:
        raise context.error("pin has no direction", cell, name)
    if direction not in DIRECTIONS:
        raise context.error(
            f"unknown direction {direction!r} (known directions: {', '.join(DIRECTIONS)})",
            cell, name)

    clock = table.get("clock", False)
    if not isinstance(clock, bool):
        raise context.error("clock must be true or false", cell, name)
    if direction == "input":
        for key in ("function", "three_state"):
            if key in table:
                raise context.error(f"{key} is given on an input pin", cell, name)
        return Pin(direction, clock=clock)

    if clock:
        raise context.error("clock is given on an output pin", cell, name)
    if "function" not in table:
        raise context.error("output pin has no function", cell, name)
    return Pin(direction, table["function"], table.get("three_state"))


def _load_cell(context: _Context, index: int, table, supplies: dict) -> Cell:
    label = f"cell {index + 1}"
    if not isinstance(table, dict):
        raise context.error("[[cell]] entry must be a table", label=label, index=index)
    name = table.get("name")
    if name is None:
        raise context.error("cell has no name", label=label, index=index)
    if not isinstance(name, str) or not name:
        raise context.error("cell name must be a non-empty string", label=label, index=index)
    _check_keys(context, table, _CELL_KEYS, "cell", name)

    # Load pins in file order
    pin_tables = table.get("pins")
    if not isinstance(pin_tables, dict) or not pin_tables:
        raise context.error("cell has no [cell.pins] table", name)
    raw = {pin: _load_pin(context, pin, pin_table, name) for pin, pin_table in pin_tables.items()}
    for pin in raw:
        if pin in supplies:
            raise context.error("pin has the name of a supply", name, pin)
    inputs = {pin for pin, record in raw.items() if record.direction == "input"}

    flip_flop = None
    if "ff" in table:
        flip_flop = _load_ff(context, table["ff"], name, inputs, set(raw))
    states = set(flip_flop.state) if flip_flop else set()

    # Parse output functions against the pin and state names
    pins = {}
    for pin, record in raw.items():
        if record.direction == "input":
            pins[pin] = record
            continue
        function = _parse(context, record.function, "function", name, pin)
        _check_names(context, function, inputs | states, "function", record.function, name, pin)
        three_state = None
        if record.three_state is not None:
            three_state = _parse(context, record.three_state, "three_state", name, pin)
            _check_names(context, three_state, inputs, "three_state", record.three_state, name, pin)
        pins[pin] = Pin("output", function, three_state)

    if not any(record.direction == "output" for record in pins.values()):
        raise context.error("cell has no output pin", name)
    storage = _load_storage(context, table.get("storage"), name, inputs, states, set(raw))
    return Cell(name, pins, flip_flop, dict(supplies), storage)


def _load_storage(context: _Context, table, cell: str, inputs: set, states: set, pins: set) -> dict:
    """Netlist nodes that hold a flip-flop's state, each with its level as a function of inputs and state."""
    if table is None:
        return {}
    if not states:
        raise context.error("storage is given on a cell without an ff group", cell, key="storage")
    if not isinstance(table, dict) or not table:
        raise context.error("storage must be a table of node names and functions", cell, key="storage")
    storage = {}
    for node, text in table.items():
        if node in pins or not _PIN_NAME.match(node):
            raise context.error(f"storage node '{node}' is a pin or not a node name", cell, key="storage")
        expr = _parse(context, text, f"storage of {node}", cell, key="storage")
        _check_names(context, expr, inputs | states, f"storage of {node}", text, cell, key="storage")
        storage[node] = expr
    return storage


def load_cells(path) -> dict[str, Cell]:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CellsError(f"{path}: cells file not found") from None
    except OSError as error:
        raise CellsError(f"{path}: cannot read cells file ({error.strerror})") from None

    # Report the parser's line for TOML syntax errors
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        message = str(error)
        match = re.search(r"\(at line (\d+), column (\d+)\)", message)
        if match:
            reason = message[:match.start()].strip()
            raise CellsError(
                f"{path}:{match.group(1)}: TOML syntax error at column {match.group(2)}: {reason}"
            ) from None
        raise CellsError(f"{path}: TOML syntax error: {message}") from None

    context = _Context(path, text)
    _check_keys(context, document, _TOP_KEYS, "the top level")
    supplies = _load_supplies(context, document.get("supplies"))

    entries = document.get("cell")
    if not isinstance(entries, list) or not entries:
        raise context.error("no [[cell]] entries")
    cells = {}
    for index, entry in enumerate(entries):
        cell = _load_cell(context, index, entry, supplies)
        if cell.name in cells:
            raise context.error("cell is defined twice", cell.name)
        cells[cell.name] = cell
    return cells


# Timing arcs

@dataclass(frozen=True)
class Sensitisation:
    side: tuple
    input_edge: str
    output_edge: str
    states: tuple = ()

    def when(self) -> str:
        """Liberty when condition over the side pins, in pin-name order (A1&!A2)."""
        return "&".join(name if value else f"!{name}"
                        for name, value in self.side if name not in self.states)

    def sdf_cond(self) -> str:
        return " && ".join(f"{name} == 1'b{value}"
                           for name, value in self.side if name not in self.states)


@dataclass(frozen=True)
class Arc:
    cell: str
    related_pin: str
    pin: str
    timing_type: str
    timing_sense: str
    sensitisations: tuple


def _edge(before: int, after: int) -> str:
    return "rise" if after > before else "fall"


def _sense_of(edges: set) -> str:
    if edges == {True}:
        return "positive_unate"
    if edges == {False}:
        return "negative_unate"
    return "non_unate"


def _assignments(names: list[str]):
    for values in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, values))


def _side(values: dict) -> tuple:
    return tuple(sorted(values.items()))


def _make_arc(cell: Cell, related: str, pin: str, timing_type: str,
              sensitisations: list, same_edges: set) -> Arc:
    order = sorted(set(sensitisations), key=lambda item: (item.side, item.input_edge != "rise"))
    return Arc(cell.name, related, pin, timing_type, _sense_of(same_edges), tuple(order))


def _data_arcs(cell: Cell, pin: str) -> list[Arc]:
    output = cell.pins[pin]
    function = output.function
    three_state = output.three_state
    states = sorted(function.variables() & set(cell.states()))
    arcs = []
    for related in cell.inputs():
        others = [name for name in cell.inputs() if name != related] + states
        by_sense = {}
        for values in _assignments(others):
            low = function.evaluate({**values, related: 0})
            high = function.evaluate({**values, related: 1})
            if low == high:
                continue

            # Keep the output driven on both sides of the input edge
            if three_state is not None and (three_state.evaluate({**values, related: 0})
                                            or three_state.evaluate({**values, related: 1})):
                continue

            # each side state is unate, so the pin gets one arc a sense, as a mux's select does
            side = _side(values)
            positive = high > low
            sensitisations = by_sense.setdefault(positive, [])
            for before, after in ((0, 1), (1, 0)):
                out_before = function.evaluate({**values, related: before})
                out_after = function.evaluate({**values, related: after})
                sensitisations.append(Sensitisation(side, _edge(before, after),
                                                    _edge(out_before, out_after), tuple(states)))
        for positive in sorted(by_sense, reverse=True):
            arcs.append(_make_arc(cell, related, pin, "combinational", by_sense[positive], {positive}))
    return arcs


def _three_state_arcs(cell: Cell, pin: str) -> list[Arc]:
    """Enable and disable arcs from the pins of the three_state expression.

    A disable arc leaving driven 0 has output_edge "rise" and one leaving
    driven 1 has "fall". The Liberty Reference Manual (timing group, timing_type
    for combinational arcs) pairs 0Z with three_state_disable_rise and 1Z with
    three_state_disable_fall, and OpenSTA reads cell_rise of a disable arc as 0Z
    and cell_fall as 1Z, so the edge names the table the sensitisation fills.
    An enable arc takes the level the output is driven to (Z1 rise, Z0 fall).
    """
    output = cell.pins[pin]
    function = output.function
    three_state = output.three_state
    arcs = []
    for related in sorted(three_state.variables()):
        others = [name for name in cell.inputs() if name != related]
        enables, disables = [], []
        enable_edges, disable_edges = set(), set()
        for values in _assignments(others):
            if three_state.evaluate({**values, related: 0}) == three_state.evaluate(
                    {**values, related: 1}):
                continue
            enabled = 0 if three_state.evaluate({**values, related: 1}) else 1
            disabled = 1 - enabled
            level = function.evaluate({**values, related: enabled})
            side = _side(values)

            enables.append(Sensitisation(side, _edge(disabled, enabled),
                                         "rise" if level else "fall"))
            enable_edges.add(enabled > disabled)
            disables.append(Sensitisation(side, _edge(enabled, disabled),
                                          "fall" if level else "rise"))
            disable_edges.add(disabled > enabled)
        if enables:
            arcs.append(_make_arc(cell, related, pin, "three_state_enable", enables, enable_edges))
            arcs.append(_make_arc(cell, related, pin, "three_state_disable", disables,
                                  disable_edges))
    return arcs


# Timing types of a flop's clock-to-output arcs
CLOCKED_TYPES = ("rising_edge", "falling_edge")


def _clock_pin(flip_flop: FlipFlop) -> tuple[str, str]:
    clock = flip_flop.clocked_on
    if isinstance(clock, Not):
        return clock.operand.name, "falling_edge"
    return clock.name, "rising_edge"


def _register_arcs(cell: Cell, pin: str) -> list[Arc]:
    flip_flop = cell.ff
    function = cell.pins[pin].function
    stored, inverse = flip_flop.state
    if not function.variables() & {stored, inverse}:
        return []
    clock, timing_type = _clock_pin(flip_flop)
    clock_edge = timing_type == "rising_edge"

    others = [name for name in cell.inputs() if name != clock]
    sensitisations = []
    same_edges = set()
    for values in _assignments(others + [stored]):
        # Hold clear and preset at their inactive values
        if flip_flop.clear is not None and flip_flop.clear.evaluate(values):
            continue
        if flip_flop.preset is not None and flip_flop.preset.evaluate(values):
            continue

        state = values[stored]
        following = flip_flop.next_state.evaluate(values)
        before = function.evaluate({**values, inverse: 1 - state})
        after = function.evaluate({**values, stored: following, inverse: 1 - following})
        if before == after:
            continue
        sensitisations.append(Sensitisation(_side(values), "rise" if clock_edge else "fall",
                                            _edge(before, after), (stored,)))
        same_edges.add(clock_edge == (after > before))
    if not sensitisations:
        return []
    return [_make_arc(cell, clock, pin, timing_type, sensitisations, same_edges)]


def derive_arcs(cell: Cell) -> list[Arc]:
    arcs = []
    for pin in cell.outputs():
        arcs.extend(_data_arcs(cell, pin))
        if cell.pins[pin].three_state is not None:
            arcs.extend(_three_state_arcs(cell, pin))
        if cell.ff is not None:
            arcs.extend(_register_arcs(cell, pin))
    return sorted(arcs, key=lambda arc: (arc.pin, arc.related_pin, arc.timing_type,
                                         [item.side for item in arc.sensitisations]))


def unmodelled_arcs(cell: Cell) -> list[tuple[str, str, str]]:
    """Clear and preset arcs of a flip-flop, which are listed but not built."""
    if cell.ff is None:
        return []
    states = set(cell.ff.state)
    listed = set()
    for pin in cell.outputs():
        if not cell.pins[pin].function.variables() & states:
            continue
        for timing_type, expr in (("clear", cell.ff.clear), ("preset", cell.ff.preset)):
            if expr is not None:
                listed.update((related, pin, timing_type) for related in expr.variables())
    return sorted(listed, key=lambda item: (item[1], item[0], item[2]))
