# Mapped gate-level netlists

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class VerilogError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]
    line: int


@dataclass
class Netlist:
    path: Path
    top: str
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    instances: dict[str, Instance] = field(default_factory=dict)

    def receivers(self, net: str) -> list[tuple[str, str]]:
        """Instance pins on a net, in instance order."""
        return [(instance.name, pin) for instance in self.instances.values()
                for pin, connected in instance.pins.items() if connected == net]


# Constants that a pin may be tied to
CONSTANTS = {"1'h1": 1, "1'b1": 1, "1'h0": 0, "1'b0": 0}

_NAME = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
_INDEX = r"(?:\s*\[\d+(?::\d+)?\])?"
_INSTANCE = re.compile(rf"^\s*({_NAME})\s+({_NAME})\s*\((.*?)\);", re.DOTALL | re.MULTILINE)
_CONNECTION = re.compile(rf"\.({_NAME})\s*\(\s*([^()]*?)\s*\)")
_DECLARATION = re.compile(rf"^\s*(input|output)\s*(\[\d+:\d+\])?\s*({_NAME})\s*;", re.MULTILINE)
_KEYWORDS = {"module", "input", "output", "wire", "assign", "endmodule", "inout", "reg"}


def _bits(width: str | None, name: str) -> list[str]:
    if not width:
        return [name]
    high, low = (int(value) for value in width.strip("[]").split(":"))
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def _unescape(name: str) -> str:
    return name[1:] if name.startswith("\\") else name


def read_netlist(path, top: str) -> Netlist:
    """The top module of a netlist that Yosys wrote with write_verilog -noattr -noexpr."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise VerilogError(f"{path}: netlist cannot be read ({error.strerror})") from None
    start = re.search(rf"^\s*module\s+{re.escape(top)}\s*\(", text, re.MULTILINE)
    if start is None:
        raise VerilogError(f"{path}: no module {top}")
    end = text.find("endmodule", start.end())
    if end < 0:
        raise VerilogError(f"{path}:{text.count(chr(10), 0, start.start()) + 1}: module {top} has no endmodule")
    body_start = text.find(";", start.end()) + 1
    body = text[body_start:end]
    netlist = Netlist(path, top)
    for match in _DECLARATION.finditer(body):
        direction, width, name = match.groups()
        target = netlist.inputs if direction == "input" else netlist.outputs
        target.extend(_bits(width, _unescape(name)))
    for match in _INSTANCE.finditer(body):
        cell, name, connections = match.groups()
        if cell in _KEYWORDS:
            continue
        line = text.count("\n", 0, body_start + match.start()) + 1
        pins = {}
        for pin, net in _CONNECTION.findall(connections):
            if not net:
                raise VerilogError(f"{path}:{line}: pin {pin} of {name} is unconnected")
            pins[_unescape(pin)] = _unescape(re.sub(r"\s+", "", net))
        leftover = _CONNECTION.sub("", connections).replace(",", "").strip()
        if leftover or not pins:
            raise VerilogError(f"{path}:{line}: unparsed connections of {name}: {leftover or connections.strip()!r}")
        name = _unescape(name)
        if name in netlist.instances:
            raise VerilogError(f"{path}:{line}: second instance {name}")
        netlist.instances[name] = Instance(name, cell, pins, line)
    if not netlist.instances:
        raise VerilogError(f"{path}: module {top} has no instances")
    return netlist
