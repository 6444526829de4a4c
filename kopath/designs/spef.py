# SPEF nets: total capacitance, connections, node capacitors and resistors

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

_PREFIX = {"": 1.0, "K": 1e3, "M": 1e-3, "U": 1e-6, "N": 1e-9, "P": 1e-12, "F": 1e-15}


class SpefError(Exception):
    pass


@dataclass
class Net:
    name: str
    total: float
    connections: list[tuple[str, str]] = field(default_factory=list)
    capacitors: list[tuple[str, str | None, float]] = field(default_factory=list)
    resistors: list[tuple[str, str, float]] = field(default_factory=list)
    line: int = 0

    @property
    def wire_capacitance(self) -> float:
        return sum(value for _, _, value in self.capacitors)


@dataclass
class Spef:
    path: Path
    capacitance_unit: float
    resistance_unit: float
    nets: dict[str, Net]


def _unit(words: list[str], base: str, path: Path, line: int) -> float:
    if len(words) != 3:
        raise SpefError(f"{path}:{line}: unparsed unit line {' '.join(words)!r}")
    unit = words[2].upper()
    if not unit.endswith(base) or unit[:-len(base)] not in _PREFIX:
        raise SpefError(f"{path}:{line}: unknown unit {words[2]!r}")
    try:
        return float(words[1]) * _PREFIX[unit[:-len(base)]]
    except ValueError:
        raise SpefError(f"{path}:{line}: unit scale is not a number: {words[1]!r}") from None


def _value(text: str, path: Path, line: int) -> float:
    try:
        return float(text)
    except ValueError:
        raise SpefError(f"{path}:{line}: not a number: {text!r}") from None


def _unescape(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path) -> Spef:
    """Nets of a SPEF file, capacitance in farads and resistance in ohms."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpefError(f"{path}: SPEF cannot be read ({error.strerror})") from None
    capacitance_unit = resistance_unit = None
    nets: dict[str, Net] = {}
    net, section = None, None
    for number, raw in enumerate(lines, 1):
        text = raw.split("//")[0].strip()
        if not text:
            continue
        words = text.split()
        keyword = words[0]
        if keyword == "*C_UNIT":
            capacitance_unit = _unit(words, "F", path, number)
        elif keyword == "*R_UNIT":
            resistance_unit = _unit(words, "OHM", path, number)
        elif keyword == "*D_NET":
            if net is not None:
                raise SpefError(f"{path}:{net.line}: net {net.name} has no *END")
            if capacitance_unit is None or resistance_unit is None:
                raise SpefError(f"{path}:{number}: *D_NET before *C_UNIT and *R_UNIT")
            if len(words) != 3:
                raise SpefError(f"{path}:{number}: unparsed *D_NET line {text!r}")
            net = Net(_unescape(words[1]), _value(words[2], path, number) * capacitance_unit, line=number)
            section = None
        elif keyword in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise SpefError(f"{path}:{number}: {keyword} outside a net")
            section = keyword
        elif keyword == "*END":
            if net is None:
                raise SpefError(f"{path}:{number}: *END outside a net")
            nets[net.name] = net
            net, section = None, None
        elif net is not None:
            if section == "*CONN" and keyword in ("*P", "*I") and len(words) >= 3:
                net.connections.append((_unescape(words[1]).replace(":", "/"), words[2]))
            elif section == "*CAP" and len(words) in (3, 4):
                value = _value(words[-1], path, number) * capacitance_unit
                other = _unescape(words[2]) if len(words) == 4 else None
                net.capacitors.append((_unescape(words[1]), other, value))
            elif section == "*RES" and len(words) == 4:
                net.resistors.append((_unescape(words[1]), _unescape(words[2]),
                                      _value(words[3], path, number) * resistance_unit))
            else:
                raise SpefError(f"{path}:{number}: unparsed line {text!r} in net {net.name}")
    if net is not None:
        raise SpefError(f"{path}:{net.line}: net {net.name} has no *END")
    if capacitance_unit is None:
        raise SpefError(f"{path}: no *C_UNIT")
    return Spef(path, capacitance_unit, resistance_unit, nets)


def stage_load(spef: Spef, net_name: str, receivers: list[tuple[str, float]]) -> float:
    """A stage's load: the net's wire capacitance from the SPEF plus its receivers' pin capacitance."""
    if net_name not in spef.nets:
        raise SpefError(f"{spef.path}: no net {net_name}")
    return spef.nets[net_name].wire_capacitance + sum(value for _, value in receivers)
