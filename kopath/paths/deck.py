# Path decks: write_path_spice's deck read back, kopath's own deck, and the deck ngspice runs

from __future__ import annotations

import re
from dataclasses import dataclass, field

from kopath.checks.common import GROUND_KINDS, POWER_KINDS
from kopath.designs.verilog import CONSTANTS
from kopath.paths.sensitise import ARC_TYPES
from kopath.transient import Delay, Slew
from kopath.tristate import output_rule

# A resistor this small is a join of two nodes, written as a 0 V source instead
JOIN_OHMS = 1e-3

# Largest share a stage's load in the deck may differ from the capacitance report_checks printed
LOAD_SHARE = 0.01


class DeckError(Exception):
    pass


@dataclass
class CellUse:
    name: str
    cell: str
    nodes: dict[str, str]
    levels: dict[str, float] = field(default_factory=dict)


@dataclass
class NetElement:
    kind: str
    first: str
    second: str
    value: float


@dataclass
class DeckStage:
    number: int
    gate: CellUse
    from_pin: str
    to_pin: str
    input_node: str
    output_node: str
    next_node: str
    loads: list[CellUse] = field(default_factory=list)
    net: list[NetElement] = field(default_factory=list)

    # Loads kopath added to a write_path_spice deck
    added: list[str] = field(default_factory=list)

    def net_nodes(self) -> set[str]:
        nodes = {self.output_node, self.next_node}
        for element in self.net:
            nodes.update(node for node in (element.first, element.second) if node != "0")
        return nodes


@dataclass
class PathDeck:
    title: str
    stages: list[DeckStage]
    end_node: str
    writer: str


def _local(number: int, node: str) -> str:
    return f"s{number}:{node}"


# write_path_spice's deck

def _float(text: str, source: str, number: int) -> float:
    try:
        return float(text)
    except ValueError:
        raise DeckError(f"{source}:{number}: not a number: {text!r}") from None


def read_path_spice(text: str, source: str, cell_ports: dict[str, list[str]]) -> PathDeck:
    """The stages of a write_path_spice deck; each stage subcircuit's own nodes are made local to it."""
    lines = text.splitlines()
    title = lines[0].lstrip("* ").strip() if lines else ""
    calls = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0].lower().startswith("xstage"):
            if len(words) < 3:
                raise DeckError(f"{source}:{number}: unparsed stage instance {line.strip()!r}")
            calls[words[-1]] = (words[1:-1], number)
    if not calls:
        raise DeckError(f"{source}: no stage instances")

    stages = []
    number = 0
    while number < len(lines):
        words = lines[number].split()
        number += 1
        if not words or words[0].lower() != ".subckt":
            continue
        name, ports, head = words[1], words[2:], number
        if name not in calls:
            raise DeckError(f"{source}:{head}: subcircuit {name} is never instanced")
        nodes, _ = calls[name]
        if len(nodes) != len(ports):
            raise DeckError(f"{source}:{head}: {name} has {len(ports)} ports and its instance {len(nodes)} nodes")
        stage_number = int(re.sub(r"\D", "", name) or 0)
        outer = dict(zip(ports, nodes))

        def node_of(node, stage_number=stage_number, outer=outer):
            if node == "0":
                return "0"
            return outer.get(node, _local(stage_number, node))

        gate, section, uses, sources, net, arc = None, None, [], {}, [], None
        while number < len(lines):
            line = lines[number].strip()
            number += 1
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".ends":
                break
            if line.startswith("*"):
                comment = line.lstrip("* ")
                if comment.startswith("Gate "):
                    section = "gate"
                    parts = comment.split()
                    if len(parts) != 5 or parts[3] != "->":
                        raise DeckError(f"{source}:{number}: unparsed gate comment {line!r}")
                    arc = (parts[2], parts[4])
                elif comment.startswith("Load pins"):
                    section = "loads"
                elif comment.startswith("Net "):
                    section = "net"
                continue
            kind = words[0][0].lower()
            if kind == "x":
                cell = words[-1]
                if cell not in cell_ports:
                    raise DeckError(f"{source}:{number}: {words[0]} is a {cell}, which is no written cell")
                if len(words) - 2 != len(cell_ports[cell]):
                    raise DeckError(f"{source}:{number}: {words[0]} has {len(words) - 2} nodes, {cell} has "
                                    f"{len(cell_ports[cell])} ports")
                use = CellUse(words[0][1:], cell, {port: node_of(node) for port, node
                                                   in zip(cell_ports[cell], words[1:-1])})
                if section == "gate" and gate is None:
                    gate = use
                else:
                    uses.append(use)
            elif kind == "v":
                if len(words) != 4 or words[2] != "0":
                    raise DeckError(f"{source}:{number}: unparsed source {line!r}")
                sources[node_of(words[1])] = _float(words[3], source, number)
            elif kind in ("r", "c"):
                if len(words) != 4:
                    raise DeckError(f"{source}:{number}: unparsed {kind.upper()} line {line!r}")
                net.append(NetElement(kind.upper(), node_of(words[1]), node_of(words[2]),
                                      _float(words[3], source, number)))
            else:
                raise DeckError(f"{source}:{number}: unparsed line {line!r}")
        else:
            raise DeckError(f"{source}:{head}: subcircuit {name} has no .ends")

        # The input port's net has no gate and is not kept, since the ramp drives the first cell pin
        if gate is None:
            continue
        if len(nodes) != 3:
            raise DeckError(f"{source}:{head}: gate stage {name} has {len(nodes)} ports, not 3")
        for use in [gate, *uses]:
            use.levels = {port: sources[node] for port, node in use.nodes.items() if node in sources}
        from_pin, to_pin = arc
        if gate.nodes.get(from_pin) != nodes[0] or gate.nodes.get(to_pin) != nodes[1]:
            raise DeckError(f"{source}:{head}: gate {gate.name} {from_pin} -> {to_pin} is not on the stage's ports")
        stages.append(DeckStage(stage_number, gate, from_pin, to_pin, nodes[0], nodes[1], nodes[2], uses, net))
    if not stages:
        raise DeckError(f"{source}: no gate stages")
    stages.sort(key=lambda stage: stage.number)
    return PathDeck(title, stages, stages[-1].next_node, "write_path_spice")


# kopath's own deck

def _supply_levels(cell, vdd: float) -> dict[str, float]:
    levels = {}
    for port, kind in cell.supplies.items():
        if kind in POWER_KINDS:
            levels[port] = vdd
        elif kind in GROUND_KINDS:
            levels[port] = 0.0
    return levels


def _use(instance, cell, cell_ports, connected: dict[str, str], number: int, vdd: float) -> CellUse:
    """A cell instance with its supplies and unconnected inputs tied, constants at their level and the rest low."""
    nodes, levels = {}, {}
    supplies = _supply_levels(cell, vdd)
    for port in cell_ports[instance.cell]:
        if port in connected:
            nodes[port] = connected[port]
            continue
        nodes[port] = _local(number, f"{instance.name}/{port}")
        if port in supplies:
            levels[port] = supplies[port]
        elif port in cell.inputs():
            levels[port] = vdd * CONSTANTS.get(instance.pins.get(port, ""), 0)
    return CellUse(instance.name, instance.cell, nodes, levels)


def own_deck(record, netlist, spef, cells: dict, cell_ports: dict[str, list[str]], vdd: float) -> PathDeck:
    """A path deck from the mapped netlist, the SPEF and the path, in the form write_path_spice writes."""
    stages = []
    end_pin = record.pins[-1][0]
    for index, stage in enumerate(record.stages):
        number = index + 2
        instance = netlist.instances.get(stage.instance)
        if instance is None:
            raise DeckError(f"{netlist.path}: no instance {stage.instance}")
        net_name = instance.pins.get(stage.to_pin)
        if net_name is None:
            raise DeckError(f"{netlist.path}:{instance.line}: {stage.instance} has no pin {stage.to_pin}")
        if net_name not in spef.nets:
            raise DeckError(f"{spef.path}: no net {net_name}, which {stage.instance}/{stage.to_pin} drives")
        net = spef.nets[net_name]
        input_node = f"{stage.instance}/{stage.from_pin}"
        output_node = f"{stage.instance}/{stage.to_pin}"
        following = record.stages[index + 1] if index + 1 < len(record.stages) else None
        next_node = f"{following.instance}/{following.from_pin}" if following else end_pin
        pins = {pin for pin, _ in net.connections}
        ports = {pin for pin in pins if "/" not in pin}
        if next_node not in pins:
            raise DeckError(f"{spef.path}:{net.line}: net {net_name} does not reach {next_node}")

        def node_of(name, number=number, net_name=net_name, pins=pins, ports=ports, net=net,
                    keep=(input_node, output_node, next_node)):
            head, _, tail = name.rpartition(":")
            if name in ports:
                return name if name in keep else _local(number, name)
            if head and f"{head}/{tail}" in pins:
                pin = f"{head}/{tail}"
                return pin if pin in keep else _local(number, pin)
            if head == net_name:
                return _local(number, name)
            raise DeckError(f"{spef.path}:{net.line}: node {name} of net {net_name} is no pin, port or node of it")

        elements = []
        for first, second, ohms in net.resistors:
            elements.append(NetElement("R", node_of(first), node_of(second), ohms))
        for node, other, farads in net.capacitors:
            if other is not None:
                raise DeckError(f"{spef.path}:{net.line}: net {net_name} has a coupling capacitor, which a path "
                                "deck does not hold")
            elements.append(NetElement("C", node_of(node), "0", farads))

        # Every other receiver of the net is a load with its own copy of the cell
        loads = []
        for load_name in dict.fromkeys(pin.rpartition("/")[0] for pin in pins if "/" in pin):
            if load_name == stage.instance:
                continue
            load = netlist.instances.get(load_name)
            if load is None:
                raise DeckError(f"{netlist.path}: no instance {load_name}, which net {net_name} reaches")
            cell = cells[load.cell]
            connected = {pin: node_of(f"{load_name}:{pin}") for pin, connected_net in load.pins.items()
                         if connected_net == net_name and f"{load_name}/{pin}" != next_node}
            # the next stage's own copy takes its pin, and a cell at the path's end is a load on it
            if following is None and next_node.startswith(f"{load_name}/"):
                connected[next_node.rpartition("/")[2]] = next_node
            if not connected:
                continue
            loads.append(_use(load, cell, cell_ports, connected, number, vdd))

        gate = _use(instance, cells[instance.cell], cell_ports,
                    {stage.from_pin: input_node, stage.to_pin: output_node}, number, vdd)
        stages.append(DeckStage(number, gate, stage.from_pin, stage.to_pin, input_node, output_node, next_node,
                                loads, elements))
    if not stages:
        raise DeckError(f"{record.startpoint} -> {record.endpoint}: path has no stages")
    title = f"Path from {record.pins[0][0]} to {end_pin}"
    return PathDeck(title, stages, end_pin, "kopath")


def complete_receivers(deck: PathDeck, netlist, cells: dict, cell_ports: dict[str, list[str]], vdd: float) -> int:
    """Give every receiver pin of a stage's net a cell, since write_path_spice writes a load instance once a
    deck and leaves that instance's pin on a later net bare."""
    added = 0
    for deck_stage in deck.stages:
        nodes = deck_stage.net_nodes()
        attached = {node for use in deck_stage.loads for node in use.nodes.values()}
        attached.update(deck_stage.gate.nodes.values())
        if deck_stage is not deck.stages[-1]:
            attached.add(deck_stage.next_node)
        bare = {}
        for node in sorted(nodes - attached):
            name = re.sub(r"^s\d+:", "", node)
            instance_name, _, pin = name.rpartition("/")
            instance = netlist.instances.get(instance_name)
            if instance is None or pin not in cells[instance.cell].inputs():
                continue
            bare.setdefault(instance_name, {})[pin] = node
        for instance_name, connected in bare.items():
            instance = netlist.instances[instance_name]
            if instance.cell not in cell_ports:
                raise DeckError(f"{deck.title}: receiver {instance_name} is a {instance.cell}, which is no written "
                                "cell")
            deck_stage.loads.append(_use(instance, cells[instance.cell], cell_ports, connected, deck_stage.number, vdd))
            deck_stage.added.append(instance_name)
            added += 1
    return added


# The deck ngspice runs

def _safe(text: str) -> str:
    return re.sub(r"[^a-z0-9_]", "_", text.lower())


def safe_names(nodes) -> dict[str, str]:
    """ngspice node names for deck nodes, unique without regard to case."""
    names, taken = {"0": "0"}, {"0"}
    for node in nodes:
        if node in names:
            continue
        base = _safe(node)
        if not base[0].isalpha():
            base = f"n{base}"
        name, count = base, 1
        while name in taken:
            count += 1
            name = f"{base}_{count}"
        names[node] = name
        taken.add(name)
    return names


@dataclass
class StageLoad:
    printed: float
    deck: float
    wire: float
    receivers: list

    @property
    def error(self) -> float:
        return (self.deck - self.printed) / self.printed if self.printed else float("inf")


def pin_capacitance(liberty_cell, pin: str, edge: str) -> float:
    found = liberty_cell.pins.get(pin)
    if found is None:
        raise DeckError(f"{liberty_cell.name} has no pin {pin} in the Liberty")
    value = found.rise_capacitance if edge == "rise" else found.fall_capacitance
    value = found.capacitance if value is None else value
    if value is None:
        raise DeckError(f"{liberty_cell.name}/{pin} has no capacitance in the Liberty")
    return value


def stage_load(deck_stage: DeckStage, following: DeckStage | None, edge: str, liberty, port_loads: dict,
               printed: float) -> StageLoad:
    """The deck's load of a stage: its net's capacitors, its ports' loads and its receivers' pin capacitance."""
    nodes = deck_stage.net_nodes()
    wire = sum(element.value for element in deck_stage.net if element.kind == "C")
    receivers = []
    if following is not None:
        receivers.append((following.gate.name, following.from_pin, following.gate.cell))
    for load in deck_stage.loads:
        cell = liberty.cells.get(load.cell)
        if cell is None:
            raise DeckError(f"{load.name} is a {load.cell}, which the Liberty does not hold")
        for port, node in load.nodes.items():
            if node in nodes and port in cell.inputs:
                receivers.append((load.name, port, load.cell))
    total = wire + sum(port_loads.get(node, 0.0) for node in nodes)
    for name, port, cell in receivers:
        total += pin_capacitance(liberty.cells[cell], port, edge)

    # OpenSTA counts a driver pin's own capacitance, which a three-state output has, in its net's load
    driver = liberty.cells.get(deck_stage.gate.cell)
    if driver is None:
        raise DeckError(f"{deck_stage.gate.name} is a {deck_stage.gate.cell}, which the Liberty does not hold")
    pin = driver.pins.get(deck_stage.to_pin)
    if pin is not None and (pin.capacitance is not None or pin.rise_capacitance is not None):
        total += pin_capacitance(driver, deck_stage.to_pin, edge)
        receivers.append((deck_stage.gate.name, deck_stage.to_pin, deck_stage.gate.cell))
    return StageLoad(printed, total, wire, receivers)


@dataclass
class Mended:
    """The circuit of a path deck as ngspice runs it, with its measures and the names it used."""

    circuit: str
    names: dict
    measures: list
    ramp: tuple
    joins: int
    loops: int


def _volts(value: float) -> str:
    return f"{value:.6g}"


def mend(deck: PathDeck, record, timed: list, cells: dict, header, port_loads: dict, ramp_start: float,
         first_slew: float) -> Mended:
    """The deck of a path as OpenSTA timed it: side inputs at the timed state, joins as 0 V sources, port
    loads, storage and three-state nodes set, safe names, and a ramp at the first cell pin."""
    vdd = header.nom_voltage
    if len(deck.stages) != len(record.stages) or len(timed) != len(record.stages):
        raise DeckError(f"{deck.title}: {len(deck.stages)} deck stages, {len(record.stages)} in the path")
    all_nodes = []
    for deck_stage in deck.stages:
        for use in [deck_stage.gate, *deck_stage.loads]:
            all_nodes += list(use.nodes.values())
        for element in deck_stage.net:
            all_nodes += [element.first, element.second]
    names = safe_names(all_nodes)
    lines, initial = [], []
    joins = loops = 0

    for index, (deck_stage, stage, state) in enumerate(zip(deck.stages, record.stages, timed)):
        if deck_stage.gate.name != stage.instance or deck_stage.from_pin != stage.from_pin \
                or deck_stage.to_pin != stage.to_pin:
            raise DeckError(f"{deck.title}: deck stage {deck_stage.number} is {deck_stage.gate.name} "
                            f"{deck_stage.from_pin} -> {deck_stage.to_pin}, the path has {stage.instance} "
                            f"{stage.from_pin} -> {stage.to_pin}")
        cell = cells[stage.cell]
        tag = f"s{deck_stage.number}"

        # Side inputs at the state OpenSTA timed
        for pin, value in state.levels().items():
            if pin not in deck_stage.gate.nodes:
                raise DeckError(f"{stage.instance}: side pin {pin} is no port of {stage.cell}")
            deck_stage.gate.levels[pin] = vdd * value
        lines.append(f"* stage {deck_stage.number}: {stage.instance} {stage.from_pin} -> {stage.to_pin}, "
                     f"side {state.text()}")
        for use, prefix in [(deck_stage.gate, "x"), *[(load, f"x{tag}_") for load in deck_stage.loads]]:
            instance = prefix + _safe(use.name)
            lines.append(f"{instance} " + " ".join(names[node] for node in use.nodes.values()) + f" {use.cell}")
            for port, volts in use.levels.items():
                lines.append(f"v{instance[1:]}_{port.lower()} {names[use.nodes[port]]} 0 {_volts(volts)}")

        # Storage nodes of a flop from the stored state of the timed side
        stored = cell.stored_levels(state.side, vdd) if state.stored() else {}
        for node, volts in stored.items():
            initial.append(f".ic v(x{_safe(deck_stage.gate.name)}.{node.lower()})={_volts(volts)}")

        # The net, joins as 0 V sources
        for position, element in enumerate(deck_stage.net, 1):
            first, second = names[element.first], names[element.second]
            if element.kind == "R" and first == second:
                loops += 1
                continue
            if element.kind == "R" and element.value <= JOIN_OHMS:
                joins += 1
                lines.append(f"vjoin{tag}_{position} {first} {second} 0")
                continue
            lines.append(f"{element.kind.lower()}{tag}_{position} {first} {second} {element.value:.6g}")
        for node in sorted(deck_stage.net_nodes()):
            if node in port_loads:
                lines.append(f"cport_{names[node]} {names[node]} 0 {port_loads[node]:.6g}")

        # A three-state output starts at the rail opposite its edge, as the enable rule holds it
        rule = output_rule(ARC_TYPES.get(stage.arc_type, stage.arc_type), stage.to_edge, vdd)
        if rule.disable:
            raise DeckError(f"{deck.title}: {stage.instance} {stage.from_pin} -> {stage.to_pin} is a disable arc, "
                            "which leaves the path's net floating")
        if rule.hold is not None:
            for node in sorted(deck_stage.net_nodes()):
                initial.append(f".ic v({names[node]})={_volts(rule.hold)}")
        lines.append("")

    # The ramp at the first cell pin, from OpenSTA's slew there
    first = deck.stages[0]
    edge = record.stages[0].from_edge
    lower = header.slew_lower_threshold_pct_rise if edge == "rise" else header.slew_lower_threshold_pct_fall
    upper = header.slew_upper_threshold_pct_rise if edge == "rise" else header.slew_upper_threshold_pct_fall
    full = first_slew * header.slew_derate_from_library * 100 / (upper - lower)
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    ramp = (ramp_start, ramp_start + full)
    lines.append(f"vramp {names[first.input_node]} 0 pwl(0 {_volts(start)} {ramp[0]:.6g} {_volts(start)} "
                 f"{ramp[1]:.6g} {_volts(end)})")

    # Measures: each stage's delay and output slew, each wire, and the path
    measures = []
    for index, (deck_stage, stage) in enumerate(zip(deck.stages, record.stages)):
        in_level, out_level, low, high = header.thresholds(stage.from_edge, stage.to_edge)
        number = index + 1
        measures.append(Delay(f"stage{number}_delay", names[deck_stage.input_node], in_level, stage.from_edge,
                              names[deck_stage.output_node], out_level, stage.to_edge))
        measures.append(Slew(f"stage{number}_slew", names[deck_stage.output_node], low, high, stage.to_edge))
        following_edge = record.pins[-1][1] if index + 1 == len(record.stages) else \
            record.stages[index + 1].from_edge
        if following_edge != stage.to_edge:
            raise DeckError(f"{deck.title}: the net of {stage.instance}/{stage.to_pin} is {stage.to_edge} at the "
                            f"driver and {following_edge} at its receiver")
        next_level = header.thresholds(stage.to_edge, stage.to_edge)[0]
        measures.append(Delay(f"wire{number}_delay", names[deck_stage.output_node], out_level, stage.to_edge,
                              names[deck_stage.next_node], next_level, stage.to_edge))
    last_edge = record.pins[-1][1]
    in_level = header.thresholds(edge, last_edge)[0]
    end_level = header.thresholds(edge, last_edge)[1]
    measures.append(Delay("path_delay", names[first.input_node], in_level, edge, names[deck.end_node], end_level,
                          last_edge))
    circuit = "\n".join(lines + initial) + "\n"
    return Mended(circuit, names, measures, ramp, joins, loops)

