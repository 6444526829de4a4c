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
