# Gate types of a Liberty and the Yosys mapping onto them

from __future__ import annotations

import itertools
import json
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from kopath.cells import ExpressionError, Not, Variable, parse_function
from kopath.liberty.read import Library

# Yosys's internal gates that abc -g can make, with their ports and functions
GATE_TYPES = {
    "NOT": ("$_NOT_", ("A",), "!A"),
    "AND": ("$_AND_", ("A", "B"), "A&B"),
    "NAND": ("$_NAND_", ("A", "B"), "!(A&B)"),
    "OR": ("$_OR_", ("A", "B"), "A|B"),
    "NOR": ("$_NOR_", ("A", "B"), "!(A|B)"),
    "XOR": ("$_XOR_", ("A", "B"), "A^B"),
    "XNOR": ("$_XNOR_", ("A", "B"), "!(A^B)"),
    "ANDNOT": ("$_ANDNOT_", ("A", "B"), "A&!B"),
    "ORNOT": ("$_ORNOT_", ("A", "B"), "A|!B"),
    "MUX": ("$_MUX_", ("A", "B", "S"), "(A&!S)|(B&S)"),
    "NMUX": ("$_NMUX_", ("A", "B", "S"), "!((A&!S)|(B&S))"),
    "AOI3": ("$_AOI3_", ("A", "B", "C"), "!((A&B)|C)"),
    "OAI3": ("$_OAI3_", ("A", "B", "C"), "!((A|B)&C)"),
    "AOI4": ("$_AOI4_", ("A", "B", "C", "D"), "!((A&B)|(C&D))"),
    "OAI4": ("$_OAI4_", ("A", "B", "C", "D"), "!((A|B)&(C|D))"),
}

# A wider gate of these kinds stands in for the two-input one, its other inputs at the given level
_WIDENED = {"NAND": 1, "AND": 1, "NOR": 0, "OR": 0}


class MappingError(Exception):
    pass


@dataclass(frozen=True)
class GateCell:
    gate: str
    cell: str
    output: str
    pins: tuple[tuple[str, str], ...]
    area: float

    @property
    def tied(self) -> int:
        return sum(1 for _, net in self.pins if net in ("1'b0", "1'b1"))


@dataclass(frozen=True)
class ThreeStateCell:
    cell: str
    data: str
    output: str
    enable_pin: str
    enable_inverted: bool


@dataclass
class Mapping:
    gates: dict[str, GateCell]
    three_state: ThreeStateCell | None
    flip_flops: list[str]

    @property
    def gate_list(self) -> str:
        return ",".join(gate for gate in self.gates if gate != "NOT")

    @property
    def cells(self) -> set[str]:
        used = {gate.cell for gate in self.gates.values()} | set(self.flip_flops)
        if self.three_state is not None:
            used.add(self.three_state.cell)
        return used


def _truth(expression, names: list[str]) -> tuple[int, ...]:
    return tuple(expression.evaluate(dict(zip(names, bits))) for bits in itertools.product((0, 1), repeat=len(names)))


def _gate_matches(gate: str, cell, output: str, expression) -> list[GateCell]:
    _, ports, text = GATE_TYPES[gate]
    gate_truth = _truth(parse_function(text), list(ports))
    inputs = sorted(expression.variables())
    if len(inputs) < len(ports):
        return []
    matches = []

    # Every cell input on a gate port, or the widened gates with the rest tied
    for chosen in itertools.permutations(inputs, len(ports)):
        rest = [name for name in inputs if name not in chosen]
        if rest and gate not in _WIDENED:
            continue
        level = _WIDENED.get(gate, 0)
        values = []
        for bits in itertools.product((0, 1), repeat=len(ports)):
            assignment = dict(zip(chosen, bits))
            assignment.update({name: level for name in rest})
            values.append(expression.evaluate(assignment))
        if tuple(values) == gate_truth:
            pins = [(name, port) for name, port in zip(chosen, ports)]
            pins += [(name, f"1'b{level}") for name in rest]
            matches.append(GateCell(gate, cell.name, output, tuple(sorted(pins)), cell.area))
            break
    return matches


def _three_state(cell) -> ThreeStateCell | None:
    (output,) = cell.outputs
    pin = cell.pins[output]
    expression = parse_function(pin.function)
    if not isinstance(expression, Variable):
        return None
    condition = parse_function(pin.three_state)
    if isinstance(condition, Variable):
        return ThreeStateCell(cell.name, expression.name, output, condition.name, True)
    if isinstance(condition, Not) and isinstance(condition.operand, Variable):
        return ThreeStateCell(cell.name, expression.name, output, condition.operand.name, False)
    return None


def library_mapping(library: Library) -> Mapping:
    """The gate types, three-state buffer and flip-flops that the library's cells give."""
    choices: dict[str, list[GateCell]] = {}
    three_state, flip_flops = [], []
    for cell in library.cells.values():
        if cell.flip_flop is not None:
            flip_flops.append(cell.name)
            continue
        outputs = cell.outputs
        if len(outputs) != 1 or cell.pins[outputs[0]].function is None:
            continue
        pin = cell.pins[outputs[0]]
        try:
            if pin.three_state is not None:
                found = _three_state(cell)
                if found is not None:
                    three_state.append(found)
                continue
            expression = parse_function(pin.function)
        except ExpressionError as error:
            raise MappingError(f"{library.path}: {cell.name} {outputs[0]}: {error}") from None
        for gate in GATE_TYPES:
            for match in _gate_matches(gate, cell, outputs[0], expression):
                choices.setdefault(gate, []).append(match)

    # Fewest tied inputs first, then the smallest cell
    gates = {gate: min(found, key=lambda match: (match.tied, match.area, match.cell))
             for gate, found in choices.items()}
    return Mapping(gates, min(three_state, key=lambda found: found.cell) if three_state else None,
                   sorted(flip_flops))


def techmap_text(mapping: Mapping) -> str:
    """Yosys techmap modules from the internal gates onto the library's cells."""
    blocks = []
    for gate in mapping.gates.values():
        name, ports, _ = GATE_TYPES[gate.gate]
        connections = [f".{pin}({net})" for pin, net in gate.pins] + [f".{gate.output}(Y)"]
        declarations = ", ".join([f"input {port}" for port in ports] + ["output Y"])
        blocks.append(f"module \\{name} ({declarations});\n"
                      f"  {gate.cell} _TECHMAP_REPLACE_ ({', '.join(connections)});\n"
                      f"endmodule\n")
    return "\n".join(blocks)


def three_state_map_text(mapping: Mapping) -> str:
    """Yosys techmap of $_TBUF_ onto the library's three-state buffer."""
    buffer = mapping.three_state
    enable = "E_B" if buffer.enable_inverted else "E"
    inverter = "  wire E_B;\n  \\$_NOT_ invert (.A(E), .Y(E_B));\n" if buffer.enable_inverted else ""
    return (f"module \\$_TBUF_ (input A, input E, output Y);\n{inverter}"
            f"  {buffer.cell} _TECHMAP_REPLACE_ (.{buffer.data}(A), .{buffer.enable_pin}({enable}), "
            f".{buffer.output}(Y));\nendmodule\n")


def synthesis_script(verilog: Path, top: str, liberty: Path, mapping: Mapping, folder: Path) -> str:
    lines = [f"read_verilog -sv {verilog}", f"hierarchy -check -top {top}", "proc", "tribuf",
             f"synth -top {top} -flatten -noabc"]
    if mapping.flip_flops:
        lines.append(f"dfflibmap -liberty {liberty}")
    if mapping.three_state is not None:
        lines.append(f"techmap -map {folder / 'three_state_map.v'}")
    lines += [f"abc -g {mapping.gate_list}" if mapping.gate_list else "abc -g NAND",
              "opt_clean", f"techmap -map {folder / 'gate_map.v'}", "opt_clean",
              f"tee -q -o {folder / 'stat.json'} stat -json",
              f"write_verilog -noattr -noexpr {folder / f'{top}.v'}"]
    return "\n".join(lines) + "\n"


def mapped_cells(stat_path: Path, top: str) -> dict[str, int]:
    """Instances of each cell type in the mapped top module, from Yosys's stat -json."""
    try:
        data = json.loads(stat_path.read_text())
        return {name: int(count) for name, count in data["modules"][f"\\{top}"]["num_cells_by_type"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{stat_path}: no cell count of {top} ({error})") from None


def synthesize(verilog: Path, top: str, library: Library, folder: Path) -> dict[str, int]:
    """Map one design onto the library's cells with Yosys and ABC; returns its cell counts."""
    mapping = library_mapping(library)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gate_map.v").write_text(techmap_text(mapping))
    if mapping.three_state is not None:
        (folder / "three_state_map.v").write_text(three_state_map_text(mapping))
    script = folder / "synth.ys"
    script.write_text(synthesis_script(verilog.resolve(), top, library.path.resolve(), mapping, folder.resolve()))

    # abc hangs where TERM is unset or TMPDIR is long
    environment = dict(os.environ, TERM=os.environ.get("TERM") or "xterm", TMPDIR="/tmp")
    log = folder / "yosys.log"
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(log.resolve()), "-s", str(script.resolve())],
                                stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True, env=environment,
                                check=False)
    except OSError as error:
        raise MappingError(f"{top}: yosys does not start ({error})") from None
    if result.returncode != 0:
        last = result.stderr.strip().splitlines()[-1:] or ["no message"]
        raise MappingError(f"{top}: yosys exited {result.returncode}: {last[0]} (log {log})")

    # Every instance must be a cell of the library
    counts = mapped_cells(folder / "stat.json", top)
    foreign = {name: count for name, count in counts.items() if name not in library.cells}
    if foreign:
        listed = ", ".join(f"{count} {name}" for name, count in sorted(foreign.items()))
        raise MappingError(f"{top}: cannot be mapped onto the cells of {library.path.name}: {listed} left")
    return counts
