# OpenSTA reports: units, text and JSON paths, delay calculation, and the path records

from __future__ import annotations

import json
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"-?\d+\.\d+(?:[eE][-+]?\d+)?|-?\d+(?:[eE][-+]?\d+)?")
_PIN_ROW = re.compile(r"^(?P<pin>\S+) \((?P<cell>[^)]+)\)$")
_EDGES = {"^": "rise", "v": "fall"}

# Output transitions of report_dcalc against the edge the path text gives the pin
_DCALC_EDGES = {"^": "rise", "v": "fall", "Z1": "rise", "0Z": "rise", "Z0": "fall", "1Z": "fall"}

UNCONSTRAINED = "ends at a register input with no check arc in the Liberty"


class ReportError(Exception):
    pass


def _fail(path: Path, line: int | None, message: str) -> ReportError:
    place = f"{path}:{line}" if line is not None else f"{path}"
    return ReportError(f"{place}: {message}")


def _read(path: Path) -> list[str]:
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: report cannot be read ({error.strerror})") from None


def _number(text: str, path: Path, line: int) -> float:
    try:
        return float(text)
    except ValueError:
        raise _fail(path, line, f"not a number: {text!r}") from None


# Units

def read_units(path) -> dict[str, float]:
    """report_units: the scale to SI of each quantity the text reports print."""
    path = Path(path)
    units = {}
    for number, line in enumerate(_read(path), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) (\d*\.?\d*)([a-zA-Z]*)", line)
        if match is None:
            raise _fail(path, number, f"unparsed unit line {line.strip()!r}")
        quantity, scale, unit = match.groups()
        base = {"time": "s", "capacitance": "F", "resistance": "ohm", "voltage": "v", "current": "A",
                "power": "W", "distance": "m"}.get(quantity)
        if base is None or not unit.lower().endswith(base.lower()):
            raise _fail(path, number, f"unknown unit {unit!r} of {quantity}")
        prefix = unit[:len(unit) - len(base)]
        if prefix.lower() == "k":
            factor = 1e3
        elif prefix in _PREFIX:
            factor = _PREFIX[prefix]
        else:
            raise _fail(path, number, f"unknown prefix in {unit!r}")
        units[quantity] = (float(scale) if scale else 1.0) * factor
    for quantity in ("time", "capacitance"):
        if quantity not in units:
            raise _fail(path, None, f"no {quantity} unit")
    return units


# Text paths

@dataclass
class Point:
    pin: str
    cell: str
    edge: str
    time: float
    delay: float
    slew: float | None
    load: float | None
    line: int


@dataclass
class TextPath:
    startpoint: str
    endpoint: str
    group: str
    path_type: str
    points: list[Point]
    arrival: float
    required: float | None
    slack: float | None
    constrained: bool
    line: int
    input_delay_time: float | None = None


def _columns(header: str, path: Path, line: int) -> dict[str, int]:
    ends = {}
    for name in ("Cap", "Slew", "Delay", "Time"):
        match = re.search(rf"\b{name}\b", header)
        if match is None:
            raise _fail(path, line, f"path header has no {name} column")
        ends[name] = match.end()
    start = header.find("Description")
    if start < 0:
        raise _fail(path, line, "path header has no Description column")
    ends["Description"] = start
    return ends


def _row(text: str, columns: dict[str, int], path: Path, line: int) -> tuple[dict[str, float], str]:
    values = {}
    description_start = columns["Description"] - 2
    for match in _NUMBER.finditer(text[:description_start]):
        column = [name for name in ("Cap", "Slew", "Delay", "Time") if columns[name] == match.end()]
        if not column:
            raise _fail(path, line, f"number {match.group()!r} is in no column")
        values[column[0]] = _number(match.group(), path, line)
    rest = text[:description_start]
    leftover = _NUMBER.sub("", rest).strip()
    if leftover:
        raise _fail(path, line, f"unparsed text {leftover!r} before the description")
    return values, text[description_start:].rstrip()


def read_text_paths(path, units: dict[str, float]) -> list[TextPath]:
    """Paths of report_checks -fields {slew cap input_pin} in text, times in seconds and loads in farads."""
    path = Path(path)
    lines = _read(path)
    time_unit, load_unit = units["time"], units["capacitance"]
    paths: list[TextPath] = []
    index = 0
    while index < len(lines):
        text = lines[index]
        if not text.startswith("Startpoint: "):
            if text.strip() and not text.startswith(("max_delay", "min_delay", "No paths")):
                raise _fail(path, index + 1, f"unparsed line {text.strip()!r}")
            index += 1
            continue
        first = index + 1
        head = {}
        for key in ("Startpoint", "Endpoint", "Path Group", "Path Type"):
            if index >= len(lines) or not lines[index].startswith(f"{key}: "):
                raise _fail(path, index + 1, f"path has no {key} line")
            head[key] = lines[index][len(key) + 2:].split(" (")[0].strip()
            index += 1

        # Column header and the dashed line
        while index < len(lines) and not lines[index].strip():
            index += 1
        if index >= len(lines) or "Description" not in lines[index]:
            raise _fail(path, index + 1, "path has no column header")
        columns = _columns(lines[index], path, index + 1)
        index += 1
        if index >= len(lines) or not lines[index].startswith("---"):
            raise _fail(path, index + 1, "column header is not followed by a dashed line")
        index += 1

        # Points up to the data arrival time
        points, arrival, input_delay_time = [], None, None
        while index < len(lines):
            text = lines[index]
            number = index + 1
            index += 1
            if not text.strip():
                raise _fail(path, number, "path is cut short before its data arrival time")
            values, description = _row(text, columns, path, number)
            if description.strip() == "data arrival time":
                if "Time" not in values:
                    raise _fail(path, number, "data arrival time has no value")
                arrival = values["Time"] * time_unit
                break
            edge, _, name = description.partition(" ")
            if edge not in _EDGES:
                continue
            match = _PIN_ROW.match(name.strip())
            if match is None:
                if name.strip() == "input external delay":
                    input_delay_time = values.get("Time", 0.0) * time_unit
                    continue
                raise _fail(path, number, f"unparsed path point {description.strip()!r}")
            if "Time" not in values or "Delay" not in values:
                raise _fail(path, number, f"path point {match['pin']} has no delay or time")
            points.append(Point(match["pin"], match["cell"], _EDGES[edge], values["Time"] * time_unit,
                                values["Delay"] * time_unit,
                                values["Slew"] * time_unit if "Slew" in values else None,
                                values["Cap"] * load_unit if "Cap" in values else None, number))
        if arrival is None:
            raise _fail(path, first, "path is cut short before its data arrival time")

        # Required time and slack, or the unconstrained note
        required = slack = None
        constrained = True
        while index < len(lines):
            text = lines[index].strip()
            number = index + 1
            if text.startswith("Startpoint: "):
                break
            index += 1
            if text == "(Path is unconstrained)":
                constrained = False
                break
            if text.endswith("data required time") and required is None:
                found = _NUMBER.findall(text)
                required = _number(found[-1], path, number) * time_unit if found else None
            if "slack" in text:
                found = _NUMBER.findall(text.split("slack")[0])
                if not found:
                    raise _fail(path, number, f"unparsed slack line {text!r}")
                slack = _number(found[-1], path, number) * time_unit
                break
        if constrained and slack is None:
            raise _fail(path, first, "path has no slack line")
        if not points:
            raise _fail(path, first, "path has no pins")
        paths.append(TextPath(head["Startpoint"], head["Endpoint"], head["Path Group"], head["Path Type"],
                              points, arrival, required, slack, constrained, first, input_delay_time))
    return paths


# JSON paths

def read_json_paths(path) -> list[dict]:
    """Checks of report_checks -format json, one or more documents in a file, in seconds and farads."""
    path = Path(path)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: report cannot be read ({error.strerror})") from None
    decoder = json.JSONDecoder()
    checks, position = [], 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            break
        try:
            document, position = decoder.raw_decode(text, position)
        except ValueError as error:
            line = text.count("\n", 0, getattr(error, "pos", position)) + 1
            raise _fail(path, line, f"garbled JSON ({error.msg if hasattr(error, 'msg') else error})") from None
        if not isinstance(document, dict) or not isinstance(document.get("checks"), list):
            raise _fail(path, text.count("\n", 0, position) + 1, "JSON document has no checks list")
        for check in document["checks"]:
            for key in ("startpoint", "endpoint", "source_path"):
                if key not in check:
                    raise _fail(path, None, f"check of {check.get('endpoint', '?')} has no {key}")
            checks.append(check)
    return checks


# Delay calculation

@dataclass
class DcalcArc:
    cell: str
    arc_type: str
    sense: str
    from_pin: str
    from_edge: str
    to_pin: str
    to_transition: str
    delay: float
    slew: float
    driver_slew: float | None
    input_slew: float | None
    load: float | None
    line: int

    @property
    def to_edge(self) -> str:
        return _DCALC_EDGES[self.to_transition]


def read_dcalc(path, time_unit: float, load_unit: float) -> dict[tuple[str, str], list[DcalcArc]]:
    """report_dcalc -digits 5 blocks after kopath's 'kopath stage FROM TO' lines, in the library's units."""
    path = Path(path)
    lines = _read(path)
    stages: dict[tuple[str, str], list[DcalcArc]] = {}
    stage = None
    cell = arc_type = sense = ""
    arc = None
    for number, raw in enumerate(lines, 1):
        text = raw.strip()
        if text.startswith("kopath stage "):
            words = text.split()
            if len(words) != 4:
                raise _fail(path, number, f"unparsed stage line {text!r}")
            if arc is not None:
                raise _fail(path, arc.line, "arc has no slew")
            stage = (words[2], words[3])
            stages[stage] = []
            continue
        if stage is None:
            if text:
                raise _fail(path, number, f"line before the first stage: {text!r}")
            continue
        # The load line of a table stands in its left border
        if text.startswith("|") and "total_output_net_capacitance = " in text:
            if arc is not None and arc.load is None:
                arc.load = _number(text.split("=")[1], path, number) * load_unit
            continue
        if not text or set(text) == {"."} or text.startswith(("Library:", "P = ", "PVT scale", "|", "v ")):
            continue
        if text.startswith("Cell: "):
            cell = text[6:].strip()
        elif text.startswith("Arc sense: "):
            sense = text[11:].strip()
        elif text.startswith("Arc type: "):
            arc_type = text[10:].strip()
        elif " -> " in text and not text.startswith(("-", "Pi model")):
            left, right = text.split(" -> ")
            left_words, right_words = left.split(), right.split()
            if len(left_words) != 2 or len(right_words) != 2 or left_words[1] not in _EDGES \
                    or right_words[1] not in _DCALC_EDGES:
                raise _fail(path, number, f"unparsed arc line {text!r}")
            if arc is not None:
                raise _fail(path, arc.line, "arc has no slew")
            arc = DcalcArc(cell, arc_type, sense, left_words[0], _EDGES[left_words[1]], right_words[0],
                           right_words[1], None, None, None, None, None, number)
        elif text.startswith("Pi model") or text.startswith("Ceff"):
            continue
        elif text.startswith("------- input_net_transition = "):
            if arc is not None and arc.input_slew is None:
                arc.input_slew = _number(text.split("=")[1], path, number) * time_unit
        elif re.match(r"^-?\d", text):
            continue
        elif text.startswith(("Table value = ", "Table value constant = ")):
            continue
        elif text.startswith("Delay = "):
            if arc is None:
                raise _fail(path, number, "delay before any arc line")
            arc.delay = _number(text.split("=")[1], path, number) * time_unit
        elif text.startswith("Slew = "):
            if arc is None or arc.delay is None:
                raise _fail(path, number, "slew before the arc's delay")
            arc.slew = _number(text.split("=")[1], path, number) * time_unit
        elif text.startswith("Driver waveform slew = "):
            if arc is None or arc.slew is None:
                raise _fail(path, number, "driver waveform slew before the arc's slew")
            arc.driver_slew = _number(text.split("=")[1], path, number) * time_unit
        else:
            raise _fail(path, number, f"unparsed line {text!r}")

        # An arc ends with its slew, or with the driver waveform's slew after it
        if arc is not None and arc.slew is not None and (arc.driver_slew is not None
                                                           or not _driver_slew_follows(lines, number)):
            stages[stage].append(arc)
            arc = None
    if arc is not None:
        raise _fail(path, arc.line, "arc is cut short before its slew")
    for key, arcs in stages.items():
        if not arcs:
            raise _fail(path, None, f"stage {key[0]} -> {key[1]} has no arc")
    return stages


def _driver_slew_follows(lines: list[str], number: int) -> bool:
    return number < len(lines) and lines[number].strip().startswith("Driver waveform slew = ")


# Path records

@dataclass
class Stage:
    instance: str
    cell: str
    from_pin: str
    to_pin: str
    from_edge: str
    to_edge: str
    arc_type: str
    delay: float
    slew: float
    load: float
    input_slew: float
    wire_delay: float
    dcalc_delays: list[float] = field(default_factory=list)

    # The sense, input slew and load of the arc report_dcalc printed the stage's delay for
    arc_sense: str = ""
    timed_slew: float | None = None
    timed_load: float | None = None
    timed_delay: float | None = None


@dataclass
class PathRecord:
    design: str
    startpoint: str
    endpoint: str
    end_edge: str
    group: str
    constrained: bool
    reason: str | None
    slack: float | None
    arrival: float
    required: float | None
    stages: list[Stage]
    pins: list[tuple[str, str]]

    # The text's arrival time and delay at each pin, in seconds
    times: list[float] = field(default_factory=list)
    delays: list[float] = field(default_factory=list)

    def to_json(self) -> dict:
        return asdict(self)


def _instance(pin: str) -> str:
    return pin.rpartition("/")[0]


def _matching_arcs(arcs: list[DcalcArc], from_edge: str, to_edge: str) -> list[DcalcArc]:
    return [arc for arc in arcs if arc.from_edge == from_edge and arc.to_edge == to_edge]


def build_records(design: str, text_paths: list[TextPath], json_checks: list[dict],
                  dcalc: dict[tuple[str, str], list[DcalcArc]], sources: tuple[Path, Path, Path],
                  time_resolution: float) -> list[PathRecord]:
    """One record a path: the text gives edges, loads and the times, the JSON the same arrivals in seconds,
    and report_dcalc the arc of each stage, which must give the delay the text printed."""
    text_file, json_file, dcalc_file = sources
    if len(text_paths) != len(json_checks):
        raise ReportError(f"{text_file}: {len(text_paths)} paths against {len(json_checks)} in {json_file}")
    records = []
    for text_path, check in zip(text_paths, json_checks):
        # The text names a register startpoint by its instance, the JSON by its pin
        start = check["startpoint"]
        if check["endpoint"] != text_path.endpoint or text_path.startpoint not in (start, _instance(start)):
            raise _fail(text_file, text_path.line, f"path {text_path.startpoint} -> {text_path.endpoint} is "
                        f"{check['startpoint']} -> {check['endpoint']} in {json_file}")

        # The JSON's arrival at every pin, in seconds, against the text's
        points = check.get("source_clock_path", []) + check["source_path"]
        arrivals = {point["pin"]: float(point["arrival"]) for point in points if "arrival" in point}
        for position, point in enumerate(text_path.points):
            if point.pin not in arrivals:
                raise _fail(text_file, point.line, f"pin {point.pin} is not on the path in {json_file}")
            seconds = arrivals[point.pin]

            # The JSON gives an input port its external delay's time, before the driving cell
            expected = point.time
            if position == 0 and not _instance(point.pin) and text_path.input_delay_time is not None:
                expected = text_path.input_delay_time
            if abs(seconds - expected) > 5e-4 * abs(seconds) + time_resolution:
                raise _fail(text_file, point.line, f"arrival at {point.pin} is {expected:.5e} s in the text "
                            f"and {seconds:.5e} s in {json_file}")

        # Stages: an input pin and the output pin of the same instance after it
        stages = []
        for before, after in zip(text_path.points, text_path.points[1:]):
            instance = _instance(after.pin)
            if not instance or _instance(before.pin) != instance or after.load is None:
                continue
            key = (before.pin, after.pin)
            if key not in dcalc:
                raise _fail(dcalc_file, None, f"no delay calculation of stage {before.pin} -> {after.pin}")
            arcs = _matching_arcs(dcalc[key], before.edge, after.edge)
            matched = [arc for arc in arcs if abs(arc.delay - after.delay) <= time_resolution]
            if not matched:
                printed = ", ".join(f"{arc.delay:.5e}" for arc in arcs) or "no arc of those edges"
                raise _fail(text_file, after.line, f"stage {before.pin} -> {after.pin} ({before.edge} to "
                            f"{after.edge}) has delay {after.delay:.5e} s, delay calculation gives {printed}")
            stages.append(Stage(instance, after.cell, before.pin.rpartition("/")[2], after.pin.rpartition("/")[2],
                                before.edge, after.edge, matched[0].arc_type, after.delay, after.slew,
                                after.load, before.slew, before.delay, [arc.delay for arc in arcs],
                                matched[0].sense, matched[0].input_slew, matched[0].load, matched[0].delay))
        end = text_path.points[-1]
        records.append(PathRecord(design, start, text_path.endpoint, end.edge, text_path.group,
                                  text_path.constrained, None if text_path.constrained else UNCONSTRAINED,
                                  text_path.slack, text_path.arrival, text_path.required, stages,
                                  [(point.pin, point.edge) for point in text_path.points],
                                  [point.time for point in text_path.points],
                                  [point.delay for point in text_path.points]))
    return records


def worst_paths(records: list[PathRecord], count: int) -> list[PathRecord]:
    """The constrained paths of least slack, ties in endpoint and startpoint order."""
    constrained = [record for record in records if record.constrained]
    ordered = sorted(constrained, key=lambda record: (record.slack, record.endpoint, record.startpoint,
                                                      record.end_edge))
    return ordered[:count]
