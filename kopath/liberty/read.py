# Liberty cells and pins

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from kopath.kit import KitError, library_units, read_library


class LibertyReadError(KitError):
    pass


@dataclass(frozen=True)
class LibertyPin:
    name: str
    direction: str

    # Capacitance in farads
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    three_state: str | None = None
    clock: bool = False


@dataclass
class LibertyCell:
    name: str
    area: float
    pins: dict[str, LibertyPin] = field(default_factory=dict)
    flip_flop: dict[str, str] | None = None

    @property
    def inputs(self) -> list[str]:
        return [name for name, pin in self.pins.items() if pin.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [name for name, pin in self.pins.items() if pin.direction == "output"]


@dataclass
class Library:
    path: Path
    name: str
    time_unit: float
    capacitance_unit: float
    cells: dict[str, LibertyCell]


def _single(group, name: str, path: Path, required: bool = True) -> str | None:
    entries = group.attributes.get(name)
    if not entries:
        if required:
            raise LibertyReadError(f"{path}:{group.line}: {group.name} {' '.join(group.args)} has no {name}")
        return None
    return entries[-1][0]


def _number(group, name: str, path: Path, required: bool = False) -> float | None:
    text = _single(group, name, path, required)
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        line = group.attributes[name][-1][1]
        raise LibertyReadError(f"{path}:{line}: {name} is not a number: {text!r}") from None


def _farads(group, name: str, path: Path, unit: float) -> float | None:
    value = _number(group, name, path)
    return None if value is None else value * unit


def _read_pin(group, path: Path, capacitance_unit: float) -> LibertyPin:
    if len(group.args) != 1:
        raise LibertyReadError(f"{path}:{group.line}: pin group needs one name")
    return LibertyPin(
        name=group.args[0],
        direction=_single(group, "direction", path),
        capacitance=_farads(group, "capacitance", path, capacitance_unit),
        rise_capacitance=_farads(group, "rise_capacitance", path, capacitance_unit),
        fall_capacitance=_farads(group, "fall_capacitance", path, capacitance_unit),
        function=_single(group, "function", path, required=False),
        three_state=_single(group, "three_state", path, required=False),
        clock=_single(group, "clock", path, required=False) == "true",
    )


def read_liberty(path) -> Library:
    """Cells, pins and units of a Liberty file."""
    path = Path(path)
    library = read_library(path)

    time_unit, capacitance_unit = library_units(path, library)

    # Cells
    cells = {}
    for group in library.subgroups("cell"):
        if len(group.args) != 1:
            raise LibertyReadError(f"{path}:{group.line}: cell group needs one name")
        cell = LibertyCell(group.args[0], _number(group, "area", path, required=True))
        for pin_group in group.subgroups("pin"):
            pin = _read_pin(pin_group, path, capacitance_unit)
            cell.pins[pin.name] = pin
        flops = group.subgroups("ff")
        if flops:
            cell.flip_flop = {name: entries[-1][0] for name, entries in flops[0].attributes.items()}
        cells[cell.name] = cell
    name = library.args[0] if library.args else path.stem
    return Library(path, name, time_unit, capacitance_unit, cells)


# Timing groups

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class LibertyTable:
    """An NLDM table in seconds and farads; a scalar table has empty indices."""

    slews: tuple
    loads: tuple
    values: tuple
    line: int

    def lookup(self, slew: float, load: float) -> float:
        if not self.slews:
            return self.values[0][0]
        from kopath.liberty.write import bilinear

        return float(bilinear(self.slews, self.loads, _array(self.values), slew, load))


def _array(values):
    import numpy as np

    return np.array(values, dtype=float)


@dataclass(frozen=True)
class TimingGroup:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str | None
    tables: dict
    line: int


def _numbers(text: str, path: Path, line: int) -> list[float]:
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyReadError(f"{path}:{line}: table holds a word that is not a number: {text!r}") from None


def _read_table(group, path: Path, time_unit: float, capacitance_unit: float) -> LibertyTable:
    values = group.complex.get("values")
    if not values:
        raise LibertyReadError(f"{path}:{group.line}: {group.name} has no values")
    args, line = values[-1]
    rows = [_numbers(text, path, line) for text in args]
    template = group.args[0] if group.args else ""
    if template == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyReadError(f"{path}:{line}: scalar {group.name} holds more than one value")
        return LibertyTable((), (), ((rows[0][0] * time_unit,),), group.line)
    axes = []
    for name in ("index_1", "index_2"):
        entries = group.complex.get(name)
        if not entries or len(entries[-1][0]) != 1:
            raise LibertyReadError(f"{path}:{group.line}: {group.name} has no single {name}")
        axes.append(_numbers(entries[-1][0][0], path, entries[-1][1]))
    slews, loads = axes
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyReadError(f"{path}:{line}: {group.name} values are not {len(slews)} x {len(loads)}")
    for axis, name in ((slews, "index_1"), (loads, "index_2")):
        if len(axis) < 2 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise LibertyReadError(f"{path}:{group.line}: {group.name} {name} is not rising with two points")
    return LibertyTable(tuple(value * time_unit for value in slews), tuple(value * capacitance_unit for value in loads),
                        tuple(tuple(value * time_unit for value in row) for row in rows), group.line)


def read_timing(path) -> dict[str, list[TimingGroup]]:
    """Every timing group of every output pin, by cell, in file order."""
    path = Path(path)
    library = read_library(path)
    time_unit, capacitance_unit = library_units(path, library)
    timing = {}
    for cell_group in library.subgroups("cell"):
        cell = cell_group.args[0] if cell_group.args else ""
        groups = timing.setdefault(cell, [])
        for pin_group in cell_group.subgroups("pin"):
            for group in pin_group.subgroups("timing"):
                tables = {table.name: _read_table(table, path, time_unit, capacitance_unit)
                          for table in group.groups if table.name in TABLE_NAMES}
                groups.append(TimingGroup(cell, pin_group.args[0], _single(group, "related_pin", path),
                                          _single(group, "timing_type", path, required=False) or "combinational",
                                          _single(group, "timing_sense", path, required=False) or "",
                                          _single(group, "when", path, required=False), tables, group.line))
    return timing
