"""Kit paths, Liberty header and LEF sizes."""

from __future__ import annotations

import bisect
import itertools
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Iterator


class KitError(Exception):
    pass


class HeaderError(KitError):
    pass


# Kit table

_KITS = {
    "sky130hd": {
        "pdk": "sky130A",
        "library": "sky130_fd_sc_hd",
        "corners": {"tt": ("sky130_fd_sc_hd__tt_025C_1v80.lib", "tt")},
    },
}


@dataclass(frozen=True)
class KitPaths:
    liberty: Path
    lef: Path
    models: Path
    model_section: str


def kit_paths(kit: str = "sky130hd", corner: str = "tt") -> KitPaths:
    if kit not in _KITS:
        raise KitError(f"unknown kit '{kit}' (known: {', '.join(sorted(_KITS))})")
    entry = _KITS[kit]
    if corner not in entry["corners"]:
        known = ", ".join(sorted(entry["corners"]))
        raise KitError(f"kit '{kit}' has no corner '{corner}' (known: {known})")
    liberty_name, section = entry["corners"][corner]

    # Locate the PDK tree
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / (os.environ.get("PDK") or entry["pdk"])
    reference = root / "libs.ref" / entry["library"]
    paths = KitPaths(
        liberty=reference / "lib" / liberty_name,
        lef=reference / "lef" / f"{entry['library']}.lef",
        models=root / "libs.tech" / "combined" / "sky130.lib.spice",
        model_section=section,
    )
    for path in (paths.liberty, paths.lef, paths.models):
        if not path.is_file():
            raise KitError(f"kit '{kit}' file does not exist: {path}")

    # Check the model section
    section_line = re.compile(r"\s*\.lib\s+" + re.escape(section) + r"\s*$", re.IGNORECASE)
    with paths.models.open(errors="replace") as stream:
        if not any(section_line.match(line) for line in stream):
            raise KitError(f"{paths.models}: no '.lib {section}' section")
    return paths


# Liberty tokens

_TOKEN = re.compile(
    r"""(?P<space>\s+)
      | (?P<comment>/\*)
      | (?P<string>"(?:[^"\\]|\\.)*")
      | (?P<open>")
      | (?P<punct>[(){}:;,])
      | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)""",
    re.VERBOSE,
)

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass(frozen=True)
class _Token:
    kind: str
    text: str
    line: int


def _logical_lines(lines: Iterable[tuple[int, str]]) -> Iterator[tuple[int, str]]:
    # Join backslash continuations, keeping the first physical line number
    start, pending = None, []
    for number, line in lines:
        text = line.rstrip("\r\n")
        stripped = text.rstrip()
        if start is None:
            start = number
        if stripped.endswith("\\"):
            pending.append(stripped[:-1])
            continue
        pending.append(text)
        yield start, " ".join(pending)
        start, pending = None, []
    if pending:
        yield start, " ".join(pending)


def _tokens(lines: Iterable[tuple[int, str]], path: Path) -> Iterator[_Token]:
    comment_line = None
    for number, text in _logical_lines(lines):
        position = 0
        while position < len(text):
            if comment_line is not None:
                end = text.find("*/", position)
                if end < 0:
                    break
                position, comment_line = end + 2, None
                continue
            match = _TOKEN.match(text, position)
            if match is None:
                raise HeaderError(f"{path}:{number}: unexpected character {text[position]!r}")
            position = match.end()
            kind = match.lastgroup
            if kind == "space":
                continue
            if kind == "comment":
                comment_line = number
            elif kind == "open":
                raise HeaderError(f"{path}:{number}: unterminated string")
            elif kind == "string":
                yield _Token("string", match.group()[1:-1], number)
            elif kind == "punct":
                yield _Token(match.group(), match.group(), number)
            else:
                yield _Token("word", match.group(), number)
    if comment_line is not None:
        raise HeaderError(f"{path}:{comment_line}: comment is never closed")


# Liberty groups


@dataclass
class _Group:
    name: str
    args: list[str]
    line: int
    attributes: dict[str, list[tuple[str, int]]] = field(default_factory=dict)
    complex: dict[str, list[tuple[list[str], int]]] = field(default_factory=dict)
    groups: list[_Group] = field(default_factory=list)

    def subgroups(self, name: str) -> list[_Group]:
        return [group for group in self.groups if group.name == name]


class _Parser:
    def __init__(self, tokens: Iterator[_Token], path: Path, whole: bool = False):
        self.tokens = tokens
        self.path = path
        self.whole = whole
        self.ahead: _Token | None = None
        self.last_line = 0

    def peek(self) -> _Token | None:
        if self.ahead is None:
            self.ahead = next(self.tokens, None)
        return self.ahead

    def take(self) -> _Token | None:
        token = self.peek()
        self.ahead = None
        if token is not None:
            self.last_line = token.line
        return token

    def fail(self, line: int, message: str) -> HeaderError:
        return HeaderError(f"{self.path}:{line}: {message}")

    def library(self) -> _Group:
        token = self.take()
        if token is None:
            raise HeaderError(f"{self.path}: file is empty")
        if token.kind != "word" or token.text != "library" or self.take_kind("(") is None:
            raise self.fail(token.line, "file does not start with a library group")
        args = self.arguments(token)
        opening = self.take()
        if opening is None or opening.kind != "{":
            raise self.fail(token.line, "library group has no body")
        group = _Group("library", args, token.line)
        stopped = self.body(group, depth=1)
        if not stopped:
            extra = self.peek()
            if extra is not None:
                raise self.fail(extra.line, f"unexpected text after the library group: {extra.text!r}")
        return group

    def take_kind(self, kind: str) -> _Token | None:
        token = self.peek()
        if token is not None and token.kind == kind:
            return self.take()
        return None

    def arguments(self, owner: _Token) -> list[str]:
        args: list[str] = []
        while True:
            token = self.take()
            if token is None:
                raise self.fail(owner.line, f"{owner.text}: argument list is never closed")
            if token.kind == ")":
                return args
            if token.kind not in ("word", "string"):
                raise self.fail(token.line, f"{owner.text}: unexpected {token.text!r} in argument list")
            args.append(token.text)
            separator = self.take()
            if separator is None:
                raise self.fail(owner.line, f"{owner.text}: argument list is never closed")
            if separator.kind == ")":
                return args
            if separator.kind != ",":
                found = separator.text
                raise self.fail(separator.line, f"{owner.text}: expected ',' or ')' but found {found!r}")

    def end_statement(self, owner: _Token, after_line: int) -> None:
        # Accept a missing semicolon at the end of a line, as Liberty readers do
        token = self.peek()
        if token is not None and token.kind == ";":
            self.take()
        elif token is not None and token.line == after_line and token.kind != "}":
            raise self.fail(token.line, f"{owner.text}: expected ';' but found {token.text!r}")

    def body(self, group: _Group, depth: int) -> bool:
        while True:
            token = self.take()
            if token is None:
                raise self.fail(group.line, f"{group.name} group is never closed")
            if token.kind == "}":
                return False
            if token.kind == ";":
                continue
            if token.kind != "word":
                raise self.fail(token.line, f"unexpected {token.text!r} in {group.name} group")

            # Stop at the first cell
            follow = self.peek()
            if token.text == "cell" and follow is not None and follow.kind == "(" and not self.whole:
                if depth == 1:
                    return True
                raise self.fail(
                    group.line,
                    f"{group.name} group is not closed before the cell group at line {token.line}",
                )

            # Store a simple attribute
            if follow is not None and follow.kind == ":":
                self.take()
                value = self.take()
                if value is None or value.kind not in ("word", "string"):
                    raise self.fail(token.line, f"{token.text}: missing value")
                group.attributes.setdefault(token.text, []).append((value.text, token.line))
                self.end_statement(token, value.line)
                continue

            # Store a complex attribute or descend into a group
            if follow is not None and follow.kind == "(":
                self.take()
                args = self.arguments(token)
                if self.take_kind("{") is not None:
                    child = _Group(token.text, args, token.line)
                    if self.body(child, depth + 1):
                        return True
                    group.groups.append(child)
                else:
                    group.complex.setdefault(token.text, []).append((args, token.line))
                    self.end_statement(token, self.last_line)
                continue
            raise self.fail(token.line, f"{token.text}: expected ':' or '('")


def _read_library_head(path: Path) -> _Group:
    if not path.is_file():
        raise HeaderError(f"{path}: Liberty file does not exist")
    with path.open(errors="replace") as stream:
        return _Parser(_tokens(enumerate(stream, 1), path), path).library()


def read_library(path) -> _Group:
    """The whole library group, cells included."""
    path = Path(path)
    if not path.is_file():
        raise HeaderError(f"{path}: Liberty file does not exist")
    with path.open(errors="replace") as stream:
        return _Parser(_tokens(enumerate(stream, 1), path), path, whole=True).library()


# Header values

_PREFIX = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

_THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    voltage: float
    process: float
    temperature: float
    tree_type: str


@dataclass(frozen=True)
class DriverWaveform:
    name: str
    template: str
    slews: tuple[float, ...]
    voltages: tuple[float, ...]
    times: tuple[tuple[float, ...], ...]
    path: Path
    line: int

    @property
    def is_ramp(self) -> bool:
        # Compare every row, divided by its slew, with one straight line
        reference = [time / self.slews[0] for time in self.times[0]]
        span = max(abs(value) for value in reference) or 1.0
        tolerance = 1e-4 * span
        low, high = self.voltages[0], self.voltages[-1]
        for voltage, value in zip(self.voltages, reference):
            line = reference[0] + (reference[-1] - reference[0]) * (voltage - low) / (high - low)
            if abs(value - line) > tolerance:
                return False
        for slew, row in zip(self.slews, self.times):
            if any(abs(time / slew - value) > tolerance for time, value in zip(row, reference)):
                return False
        return True

    def times_at(self, slew: float) -> tuple[float, ...]:
        if not math.isfinite(slew) or slew <= 0:
            where = f"{self.path}:{self.line}"
            raise KitError(f"{where}: driver waveform '{self.name}' needs a positive slew, not {slew}")
        first, last = self.slews[0], self.slews[-1]

        # Scale a straight ramp beyond the table
        if slew < first or slew > last:
            if not self.is_ramp:
                raise KitError(
                    f"{self.path}:{self.line}: slew {slew} is outside driver waveform "
                    f"'{self.name}' range {first} to {last}"
                )
            reference, row = (first, self.times[0]) if slew < first else (last, self.times[-1])
            return tuple(time * slew / reference for time in row)

        # Interpolate between neighbouring slews
        if len(self.slews) == 1:
            return self.times[0]
        index = min(bisect.bisect_right(self.slews, slew) - 1, len(self.slews) - 2)
        fraction = (slew - self.slews[index]) / (self.slews[index + 1] - self.slews[index])
        below, above = self.times[index], self.times[index + 1]
        return tuple(low + fraction * (high - low) for low, high in zip(below, above))


@dataclass(frozen=True)
class Header:
    path: Path
    name: str
    time_unit: str
    time_scale: float
    voltage_unit: str
    voltage_scale: float
    current_unit: str
    current_scale: float
    leakage_power_unit: str
    leakage_power_scale: float
    pulling_resistance_unit: str
    pulling_resistance_scale: float
    capacitive_load_unit: tuple[float, str]
    capacitive_load_scale: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    default_operating_conditions: str
    operating_conditions: OperatingConditions
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    voltage_map: dict[str, float]
    delay_model: str
    in_place_swap_mode: str
    default_max_transition: float
    driver_waveform: DriverWaveform
    driver_model: str

    def ramp_time(self, slew: float, edge: str = "rise") -> float:
        if edge not in ("rise", "fall"):
            raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
        lower = getattr(self, f"slew_lower_threshold_pct_{edge}")
        upper = getattr(self, f"slew_upper_threshold_pct_{edge}")
        return slew * self.slew_derate_from_library / ((upper - lower) / 100.0)

    def driver_times(self, slew: float) -> tuple[float, ...]:
        return self.driver_waveform.times_at(slew)

    def thresholds(self, input_edge: str, output_edge: str) -> tuple[float, float, float, float]:
        """Input and output delay thresholds and the output's slew thresholds, in volts."""
        for edge in (input_edge, output_edge):
            if edge not in ("rise", "fall"):
                raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
        share = self.nom_voltage / 100
        return (share * getattr(self, f"input_threshold_pct_{input_edge}"),
                share * getattr(self, f"output_threshold_pct_{output_edge}"),
                share * getattr(self, f"slew_lower_threshold_pct_{output_edge}"),
                share * getattr(self, f"slew_upper_threshold_pct_{output_edge}"))


class _Reader:
    def __init__(self, path: Path, group: _Group):
        self.path = path
        self.group = group

    def fail(self, name: str, line: int, message: str) -> HeaderError:
        return HeaderError(f"{self.path}:{line}: {name}: {message}")

    def entry(self, name: str, group: _Group | None = None) -> tuple[str, int]:
        group = group or self.group
        entries = group.attributes.get(name)
        if not entries:
            where = "library" if group is self.group else f"{group.name} group at line {group.line}"
            raise HeaderError(f"{self.path}: missing attribute {name} in {where}")
        value, line = entries[0]
        for other, other_line in entries[1:]:
            if other != value:
                raise self.fail(name, other_line, f"repeated with a different value (first at line {line})")
        return value, line

    def reject(self, name: str, message: str, group: _Group | None = None) -> HeaderError:
        return self.fail(name, self.entry(name, group)[1], message)

    def text(self, name: str, group: _Group | None = None) -> str:
        return self.entry(name, group)[0]

    def number(self, name: str, group: _Group | None = None) -> float:
        value, line = self.entry(name, group)
        return _parse_number(value, name, self.path, line)

    def unit(self, name: str, base: str) -> tuple[str, float]:
        value, line = self.entry(name)
        match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([kmunpf]?)" + base, value.strip())
        if match is None or float(match.group(1)) <= 0:
            raise self.fail(name, line, f"cannot parse unit {value!r}")
        return value, float(match.group(1)) * _PREFIX[match.group(2)]

    def complex(self, name: str, group: _Group | None = None) -> list[tuple[list[str], int]]:
        group = group or self.group
        entries = group.complex.get(name)
        if not entries:
            where = "library" if group is self.group else f"{group.name} group at line {group.line}"
            raise HeaderError(f"{self.path}: missing attribute {name} in {where}")
        return entries


def _parse_number(text: str, name: str, path: Path, line: int) -> float:
    if _NUMBER.fullmatch(text.strip()) is None:
        raise HeaderError(f"{path}:{line}: {name}: cannot parse {text!r} as a number")
    return float(text)


def _parse_list(args: list[str], name: str, path: Path, line: int) -> tuple[float, ...]:
    if len(args) != 1:
        raise HeaderError(f"{path}:{line}: {name}: expected one quoted list, found {len(args)} arguments")
    items = [item for item in re.split(r"[\s,]+", args[0]) if item]
    if not items:
        raise HeaderError(f"{path}:{line}: {name}: list is empty")
    return tuple(_parse_number(item, name, path, line) for item in items)


def _check_increasing(values: tuple[float, ...], name: str, path: Path, line: int) -> None:
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise HeaderError(f"{path}:{line}: {name}: entries must increase strictly")


def _read_capacitance(reader: _Reader) -> tuple[tuple[float, str], float]:
    entries = reader.complex("capacitive_load_unit")
    args, line = entries[0]
    if len(args) != 2:
        raise reader.fail("capacitive_load_unit", line, "expected a number and a unit")
    amount = _parse_number(args[0], "capacitive_load_unit", reader.path, line)
    unit = args[1].strip()
    scales = {"ff": 1e-15, "pf": 1e-12}
    if unit.lower() not in scales or amount <= 0:
        raise reader.fail("capacitive_load_unit", line, f"cannot parse unit ({args[0]}, {args[1]})")
    return (amount, unit), amount * scales[unit.lower()]


def _read_conditions(reader: _Reader, name: str) -> OperatingConditions:
    matches = [group for group in reader.group.subgroups("operating_conditions") if group.args[:1] == [name]]
    if not matches:
        raise HeaderError(
            f"{reader.path}: missing attribute operating_conditions ({name}) named by default_operating_conditions"
        )
    group = matches[0]
    conditions = OperatingConditions(
        name=name,
        voltage=reader.number("voltage", group),
        process=reader.number("process", group),
        temperature=reader.number("temperature", group),
        tree_type=reader.text("tree_type", group),
    )
    if conditions.voltage <= 0:
        raise reader.reject("voltage", f"operating voltage must be positive, not {conditions.voltage}", group)
    return conditions


def _read_voltage_map(reader: _Reader) -> dict[str, float]:
    voltages: dict[str, float] = {}
    for args, line in reader.complex("voltage_map"):
        if len(args) != 2:
            raise reader.fail("voltage_map", line, "expected a supply name and a voltage")
        supply = args[0]
        volts = _parse_number(args[1], "voltage_map", reader.path, line)
        if supply in voltages and voltages[supply] != volts:
            raise reader.fail("voltage_map", line, f"supply {supply} is given two voltages")
        voltages[supply] = volts
    return voltages


def _read_waveform(reader: _Reader, driver_model: str) -> DriverWaveform:
    groups = reader.group.subgroups("normalized_driver_waveform")
    if not groups:
        raise HeaderError(f"{reader.path}: missing attribute normalized_driver_waveform in library")

    # Pick the waveform the driver model names when there are several
    if len(groups) > 1:
        named = [
            group for group in groups
            if group.attributes.get("driver_waveform_name", [("", 0)])[0][0] == driver_model
        ]
        if len(named) != 1:
            raise reader.fail(
                "normalized_driver_waveform", groups[1].line,
                f"{len(groups)} waveforms and {len(named)} named by driver_model '{driver_model}'",
            )
        groups = named
    group = groups[0]
    path = reader.path

    name = reader.text("driver_waveform_name", group)
    (slew_args, slew_line), = reader.complex("index_1", group)[:1]
    (voltage_args, voltage_line), = reader.complex("index_2", group)[:1]
    (value_args, value_line), = reader.complex("values", group)[:1]
    slews = _parse_list(slew_args, "index_1", path, slew_line)
    voltages = _parse_list(voltage_args, "index_2", path, voltage_line)

    # Check the axes
    _check_increasing(slews, "index_1", path, slew_line)
    _check_increasing(voltages, "index_2", path, voltage_line)
    if slews[0] <= 0:
        raise HeaderError(f"{path}:{slew_line}: index_1: slews must be positive")
    if voltages[0] < 0 or voltages[-1] > 1 or len(voltages) < 2:
        raise HeaderError(f"{path}:{voltage_line}: index_2: needs two or more voltages within 0 to 1")

    # Check the table shape
    if len(value_args) != len(slews):
        raise HeaderError(f"{path}:{value_line}: values: {len(value_args)} rows for {len(slews)} slews")
    times = []
    for number, row_text in enumerate(value_args, 1):
        row = _parse_list([row_text], "values", path, value_line)
        if len(row) != len(voltages):
            count = f"{len(row)} entries for {len(voltages)} voltages"
            raise HeaderError(f"{path}:{value_line}: values: row {number} has {count}")
        if any(later < earlier for earlier, later in zip(row, row[1:])):
            raise HeaderError(f"{path}:{value_line}: values: times decrease along row {number}")
        times.append(row)
    return DriverWaveform(
        name=name,
        template=group.args[0] if group.args else "",
        slews=slews,
        voltages=voltages,
        times=tuple(times),
        path=path,
        line=group.line,
    )


def library_units(path, library: _Group | None = None) -> tuple[float, float]:
    """The time and capacitive load units of a Liberty file in seconds and farads."""
    path = Path(path)
    reader = _Reader(path, library if library is not None else _read_library_head(path))
    return reader.unit("time_unit", "s")[1], _read_capacitance(reader)[1]


def read_header(path) -> Header:
    path = Path(path)
    reader = _Reader(path, _read_library_head(path))

    # Read the units
    time_unit, time_scale = reader.unit("time_unit", "s")
    voltage_unit, voltage_scale = reader.unit("voltage_unit", "V")
    current_unit, current_scale = reader.unit("current_unit", "A")
    leakage_unit, leakage_scale = reader.unit("leakage_power_unit", "W")
    resistance_unit, resistance_scale = reader.unit("pulling_resistance_unit", "ohm")
    capacitive_load_unit, capacitive_load_scale = _read_capacitance(reader)

    # Read the nominal and operating conditions
    nominal = {name: reader.number(name) for name in ("nom_voltage", "nom_temperature", "nom_process")}
    if nominal["nom_voltage"] <= 0:
        raise reader.reject("nom_voltage", "must be positive")
    default_conditions = reader.text("default_operating_conditions")
    conditions = _read_conditions(reader, default_conditions)

    # Check the thresholds
    thresholds = {name: reader.number(name) for name in _THRESHOLDS}
    for name, value in thresholds.items():
        if not 0.0 <= value <= 100.0:
            raise reader.reject(name, f"{value} is outside 0 to 100")
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if upper <= lower:
            name = f"slew_upper_threshold_pct_{edge}"
            raise reader.reject(name, f"{upper} is not above the lower threshold {lower}")
    derate = reader.number("slew_derate_from_library")
    if not 0.0 < derate <= 1.0:
        raise reader.reject("slew_derate_from_library", f"{derate} is outside (0, 1]")

    # Read the remaining attributes
    max_transition = reader.number("default_max_transition")
    if max_transition <= 0:
        raise reader.reject("default_max_transition", "must be positive")
    driver_model = reader.text("driver_model")

    return Header(
        path=path,
        name=reader.group.args[0] if reader.group.args else "",
        time_unit=time_unit,
        time_scale=time_scale,
        voltage_unit=voltage_unit,
        voltage_scale=voltage_scale,
        current_unit=current_unit,
        current_scale=current_scale,
        leakage_power_unit=leakage_unit,
        leakage_power_scale=leakage_scale,
        pulling_resistance_unit=resistance_unit,
        pulling_resistance_scale=resistance_scale,
        capacitive_load_unit=capacitive_load_unit,
        capacitive_load_scale=capacitive_load_scale,
        **nominal,
        default_operating_conditions=default_conditions,
        operating_conditions=conditions,
        **thresholds,
        slew_derate_from_library=derate,
        voltage_map=_read_voltage_map(reader),
        delay_model=reader.text("delay_model"),
        in_place_swap_mode=reader.text("in_place_swap_mode"),
        default_max_transition=max_transition,
        driver_waveform=_read_waveform(reader, driver_model),
        driver_model=driver_model,
    )


# LEF sizes

_SIZE = re.compile(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;")


def cell_size(lef_path, cell: str) -> tuple[float, float]:
    path = Path(lef_path)
    if not path.is_file():
        raise KitError(f"{path}: LEF file does not exist")
    macro_line = None
    with path.open(errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if macro_line is None:
                if words[:2] == ["MACRO", cell]:
                    macro_line = number
                continue
            if words[:2] == ["END", cell] or words[0] == "MACRO":
                break
            if words[0] == "SIZE":
                match = _SIZE.fullmatch(" ".join(words))
                values = [match.group(1), match.group(2)] if match else []
                if not values or not all(_NUMBER.fullmatch(value) for value in values):
                    raise KitError(f"{path}:{number}: SIZE of macro {cell} cannot be parsed: {line.strip()}")
                width, height = (float(value) for value in values)
                if width <= 0 or height <= 0:
                    raise KitError(f"{path}:{number}: SIZE of macro {cell} must be positive")
                return width, height
    if macro_line is None:
        raise KitError(f"{path}: no MACRO {cell}")
    raise KitError(f"{path}:{macro_line}: MACRO {cell} has no SIZE")


def cell_area(lef_path, cell: str) -> float:
    width, height = cell_size(lef_path, cell)
    return width * height


# Liberty table index

_AXES = ("input_net_transition", "total_output_net_capacitance")


def _template_axes(head: _Group, template: str, path: Path, line: int) -> tuple[str, str]:
    for group in head.subgroups("lu_table_template"):
        if group.args[:1] == [template]:
            first = group.attributes.get("variable_1", [("", 0)])[0][0]
            second = group.attributes.get("variable_2", [("", 0)])[0][0]
            return first, second
    raise KitError(f"{path}:{line}: table template '{template}' is not defined in the library header")


def kit_cell_index(liberty_path, cell: str) -> tuple[list[float], list[float]]:
    path = Path(liberty_path)
    head = _read_library_head(path)
    start = re.compile(r"\s*cell\s*\(\s*(\"?)" + re.escape(cell) + r"\1\s*\)")

    with path.open(errors="replace") as stream:
        lines = enumerate(stream, 1)

        # Skip ahead to the cell as plain text
        for number, line in lines:
            if "cell" in line and start.match(line):
                break
        else:
            raise KitError(f"{path}: no cell {cell}")
        tokens = _tokens(itertools.chain([(number, line)], lines), path)
        cell_line = number

        # Walk the cell group until the first cell_rise table gives both indexes
        depth, table_depth, table_line, template = 0, None, 0, ""
        indexes: dict[str, tuple[float, ...]] = {}
        previous: list[_Token] = []
        for token in tokens:
            if token.kind == "{":
                depth += 1
                opens_table = len(previous) == 4 and previous[0].text == "cell_rise" and previous[3].kind == ")"
                if opens_table and table_depth is None:
                    table_depth, table_line = depth, previous[-4].line
                    template = previous[-2].text if previous[-2].kind in ("word", "string") else ""
            elif token.kind == "}":
                if table_depth is not None and depth == table_depth:
                    missing = [name for name in ("index_1", "index_2") if name not in indexes]
                    missing_text = " or ".join(missing)
                    raise KitError(f"{path}:{table_line}: cell_rise table of {cell} has no {missing_text}")
                depth -= 1
                if depth == 0:
                    break
            elif (
                table_depth is not None and depth == table_depth and token.kind == "string"
                and len(previous) >= 2 and previous[-1].kind == "("
                and previous[-2].text in ("index_1", "index_2")
            ):
                name = previous[-2].text
                values = _parse_list([token.text], name, path, token.line)
                _check_increasing(values, name, path, token.line)
                indexes[name] = values
                if len(indexes) == 2:
                    break
            previous = (previous + [token])[-4:]
        else:
            raise KitError(f"{path}:{cell_line}: cell {cell} is never closed")

    if len(indexes) < 2:
        raise KitError(f"{path}:{cell_line}: cell {cell} has no cell_rise table")

    # Order the axes by the template variables
    axes = _template_axes(head, template, path, table_line)
    if axes == _AXES:
        return list(indexes["index_1"]), list(indexes["index_2"])
    if axes == _AXES[::-1]:
        return list(indexes["index_2"]), list(indexes["index_1"])
    expected = ", ".join(_AXES)
    raise KitError(f"{path}:{table_line}: template '{template}' has axes {', '.join(axes)}, not {expected}")
