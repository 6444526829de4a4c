# Cell characterisation: device fans swept in ngspice

import json
import math
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kopath import cells as cellfile
from kopath import devicelib, kit
from kopath.chains import ChainError, find_chains
from kopath.csm.model import (CAPACITANCE, VOLTAGE_RANGE, ArcModel, BranchModel, CubeDevice, CubeUse, Table, inside_cells,
                              save_models)
from kopath.lint import lint_deck
from kopath.netlist import DEVICE_MODELS, find_branches, find_stages, read_subckt
from kopath.ngspice import NgspiceError, core_count, deck_digest, run_deck
from kopath.opcharge import (BODY_RESISTORS, QUANTITIES, OpChargeError, Resistors, check_against_ac, check_biases,
                             instance_name, read_resistors, terminal_matrix)

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ["VPWR", "VGND", "VPB", "VNB"]
AC_FREQUENCY = 1e6

# The architecture's grids (Device tables): the gate axis of the current
# tables, the source end of a cube, and V_ch as (zone top, step) zones
# counted up from 0 V, the last zone running to the width of the range.
GATE_STEP = 0.05
GATE_ZONE = (0.2, 1.6)
GATE_ZONE_STEP = 0.025
CHARGE_GATE_STEP = 0.1
SOURCE_STEP = {"current": 0.025, "charge": 0.1}
CHANNEL_ZONES = {"current": [(0.6, 0.025), (1.4, 0.05), (None, 0.1)],
                 "charge": [(0.001, 0.001), (0.3, 0.05), (1.0, 0.1), (None, 0.2)]}

# A slice's far end, a full axis over the range
SLICE_STEP = {"current": 0.025, "charge": 0.1}

# The charge line V_ch = 0 holds the forward-side values, swept with the ends
# this far apart: at V_ds = 0 BSIM4 gives the channel charge to drain and
# source by its forward or reverse partition as the operating point's last
# digits fall, which moved pin capacitance by 0.6% when only the deck's line
# order changed.
FORWARD_VOLTS = 0.001

# AC check points of every circuit: V_ch at two values on each source end,
# the gate at both ends of the charge axis and at half the supply, and one
# point in reverse mode with the far end this far past its rail
CHECK_CHANNELS = (0.001, 0.9)
REVERSE_VOLTS = 0.3

# Entry of a cache file holding the seconds of its sweeps, in stamp order
SWEEP_SECONDS = "sweep_seconds"
STAMP = "shell 'date +%s.%N >> stamps.txt'"

# The deck of a session's second circuit, which its control block loads
SECOND_DECK = "csm_slices.sp"


class CharacterizeError(Exception):
    pass


def anchored_axis(step):
    """Steps counted from 0 V, so both rails are grid lines, with the range ends added."""
    low, high = VOLTAGE_RANGE
    inner = np.arange(math.ceil(low / step - 1e-9), math.floor(high / step + 1e-9) + 1) * step
    return np.unique(np.round(np.concatenate([[low], inner, [high]]), 6))


def gate_axis():
    """25 mV where the devices turn on, 50 mV elsewhere."""
    zone = np.arange(GATE_ZONE[0], GATE_ZONE[1] + 1e-9, GATE_ZONE_STEP)
    return np.unique(np.round(np.concatenate([anchored_axis(GATE_STEP), zone]), 6))


def channel_axis(kind):
    """V_ch from 0 V over the range's width: each zone's multiples of its step, finer near 0 V."""
    low, high = VOLTAGE_RANGE
    values, start = [0.0], 0.0
    for top, step in CHANNEL_ZONES[kind]:
        top = high - low if top is None else top
        if abs(top / step - round(top / step)) > 1e-6:
            raise CharacterizeError(f"V_ch zone top {top:g} V is not a multiple of its {step:g} V step")
        first = math.floor(start / step + 1e-6) + 1
        values += list(step * np.arange(first, int(round(top / step)) + 1))
        start = top
    return np.round(np.array(values), 6)


def source_axis(kind):
    return anchored_axis(SOURCE_STEP[kind])


def slice_axis(kind):
    return anchored_axis(SLICE_STEP[kind])


def charge_gate_axis():
    return anchored_axis(CHARGE_GATE_STEP)


def cube_axes(kind):
    """Gate, source end and V_ch of a cube's current or charge table."""
    return [gate_axis() if kind == "current" else charge_gate_axis(), source_axis(kind), channel_axis(kind)]


def slice_axes(kind):
    """Gate and far end of a slice's current or charge table."""
    return [gate_axis() if kind == "current" else charge_gate_axis(), slice_axis(kind)]


def swept_cells(sources, channels, polarity):
    """Grid points of a cube to sweep: every corner of a cell that holds a point inside the range."""
    inside = inside_cells(sources, channels, polarity)
    swept = np.zeros((len(sources), len(channels)), dtype=bool)
    for source_step in (0, 1):
        for channel_step in (0, 1):
            swept[source_step:source_step + len(sources) - 1,
                  channel_step:channel_step + len(channels) - 1] |= inside
    return swept


def rail_volts(node, vdd):
    if node in ("VPWR", "VPB"):
        return vdd
    if node in ("VGND", "VNB"):
        return 0.0
    return None


@dataclass
class DeviceTable:
    """One distinct device of a cell (model, parameters, body rail) and how it is tabled.

    A cube covers the gate, the source end and V_ch; a slice has one end on a
    rail and covers the gate and the far end only. Both are swept as fans,
    the cubes along one shared path of channel points and the slices in a
    circuit of their own over their far end.
    """

    name: str
    model: str
    params: tuple
    body: float
    rail: float = None
    users: list = field(default_factory=list)
    polarity: str = None

    def __post_init__(self):
        self.polarity = self.polarity or DEVICE_MODELS[self.model]

    @property
    def kind(self):
        return "slice" if self.rail is not None else "cube"

    def instance(self, number):
        params = " ".join(f"{key}={value:g}" for key, value in self.params)
        return (f"x{self.name}_{number} {self.name}_d{number} {self.name}_g{number} {self.name}_s{number} "
                f"{self.name}_b {self.model} {params}")


# Drain and source geometry that the mirror image assumes equal
PAIRED_PARAMS = [("ad", "as"), ("pd", "ps"), ("nrd", "nrs")]


def check_symmetric(device, netlist):
    """Stop on a device whose drain and source differ, since its mirror image would be wrong."""
    params = dict(device.params)
    for drain, source in PAIRED_PARAMS:
        if params.get(drain) != params.get(source):
            raise CharacterizeError(
                f"{netlist}:{device.line}: {device.name} has {drain}={params.get(drain)} and "
                f"{source}={params.get(source)}; its tables take drain and source as equal")


@dataclass
class BranchUse:
    """One branch on one arc and side state: its moving gates and held gates.

    A channel node in held_channel (a storage node of a stage off the
    chain) is held too and is no state of the model.
    """

    label: str
    branch: object
    moving: list
    held: dict
    model_index: int
    held_channel: tuple = ()

    @property
    def channel(self):
        return [node for node in self.branch.channel if node not in self.held_channel]

    @property
    def axes(self):
        return self.moving + self.channel


@dataclass
class CellPlan:
    cell: str
    netlist: Path
    vdd: float
    temperature: float
    stages: list
    branches: list
    arcs: list = field(default_factory=list)
    uses: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    device_of: dict = field(default_factory=dict)
    starts: dict = field(default_factory=dict)


def plan_devices(plan):
    """One table a distinct device; a cube only where some use has both channel ends off the rails."""
    used = []
    for use in plan.uses:
        for device in use.branch.devices:
            if device not in used:
                used.append(device)

    # take devices in netlist order, so that the decks do not change with the order of the arcs' stages
    used.sort(key=lambda device: device.line)

    groups = {}
    for device in used:
        check_symmetric(device, plan.netlist)
        body = rail_volts(device.bulk, plan.vdd)
        if body is None:
            raise CharacterizeError(f"{plan.netlist}:{device.line}: body of {device.name} is not a supply")
        groups.setdefault((device.model, device.params, body), []).append(device)

    for (model, params, body), devices in groups.items():
        stacked = [device for device in devices
                   if rail_volts(device.drain, plan.vdd) is None and rail_volts(device.source, plan.vdd) is None]
        if stacked:
            table = DeviceTable(f"dev{len(plan.devices)}", model, params, body, None, list(devices))
            plan.devices.append(table)
            plan.device_of.update({device.name: table for device in devices})
            continue
        by_rail = {}
        for device in devices:
            ends = [rail_volts(node, plan.vdd) for node in (device.drain, device.source)]
            by_rail.setdefault(next(value for value in ends if value is not None), []).append(device)
        for rail, members in by_rail.items():
            table = DeviceTable(f"dev{len(plan.devices)}", model, params, body, rail, list(members))
            plan.devices.append(table)
            plan.device_of.update({device.name: table for device in members})


def plan_cell(name, cells_path=None, netlist_dir=None, header=None, build_dir=None, log=None):
    """Arcs, side states and branch uses of a cell, its chains from the moving-node transient."""
    cells_path = Path(cells_path or ROOT / "cells" / "cells.toml")
    netlist_dir = Path(netlist_dir or ROOT / "cells")
    build_dir = Path(build_dir or ROOT / "build")
    cell = cellfile.load_cells(cells_path).get(name)
    if cell is None:
        raise CharacterizeError(f"{cells_path}: no cell {name}")
    header = header or kit.read_header(kit.kit_paths().liberty)
    netlist = netlist_dir / f"{name}.spice"
    subckt = read_subckt(netlist, name)
    stages = find_stages(subckt, SUPPLIES)
    branches = find_branches(stages, SUPPLIES)
    plan = CellPlan(name, netlist, header.nom_voltage, header.nom_temperature, stages, branches)
    arcs = cellfile.derive_arcs(cell)
    try:
        chains = find_chains(cell, subckt, stages, arcs, plan.vdd, netlist, build_dir / "runs" / f"{name}-chains",
                             build_dir / "tables", log)
    except ChainError as error:
        raise CharacterizeError(str(error)) from None

    for arc in arcs:
        sides = []
        for sensitisation in arc.sensitisations:
            if sensitisation.side not in sides:
                sides.append(sensitisation.side)
        for side in sides:
            side_values = dict(side)
            chain = chains[(arc.related_pin, arc.pin, tuple(side))]
            model_index = len(plan.arcs)
            plan.arcs.append((arc, side))
            moving_nodes = [arc.related_pin]
            later = {node for stage in chain.stages for node in stage.outputs + stage.internal}
            for stage in side_stages(chain, stages, branches, side_values) + chain.stages:
                for branch in (item for item in branches if item.stage is stage):
                    # a gate driven by a later stage of the chain closes a latch's loop and moves with it
                    moving = [gate for gate in branch.gates if gate in moving_nodes or gate in later]
                    if any(gate not in moving_nodes for gate in moving):
                        plan.starts[model_index] = {node: chain.levels[node] for node in sorted(later)}
                    held = held_levels([gate for gate in branch.gates if gate not in moving], side_values,
                                       chain.levels, plan.vdd, f"{name} {branch.name}")
                    plan.uses.append(BranchUse(f"{arc.related_pin}-{arc.pin}-{side_label(side)}-{branch.name}",
                                               branch, moving, held, model_index))
                moving_nodes += stage.outputs + stage.internal
            plan.uses += held_stage_uses(plan, chain, side, model_index, moving_nodes, set(cell.storage or {}))
    for pin in capacitance_pins(cell, arcs):
        plan_capacitance(plan, cell, arcs, chains, pin)
    plan_devices(plan)
    return plan


def held_levels(nodes, side_values, levels, vdd, where):
    """Volts of each held node: a side input at its side value, any other node at its level."""
    held = {}
    for node in nodes:
        if node in side_values:
            held[node] = vdd * side_values[node]
        elif node in levels:
            held[node] = levels[node]
        else:
            raise CharacterizeError(f"{where}: node {node} is neither a side input nor a node with a level")
    return held


def capacitance_pins(cell, arcs):
    """Inputs that start no modelled arc (a flop's data and clear), which need a stage for their charge."""
    related = {arc.related_pin for arc in arcs}
    return [pin for pin in cell.inputs() if pin not in related]


def plan_capacitance(plan, cell, arcs, chains, pin):
    """Capacitance-only models of one input: the stages it gates, with the clock low and with it high.

    The held gates take the levels of the first clocked arc's chain
    transient, before its edge for the clock's level there and at the end of
    the window for the other level; the side inputs take that arc's side
    values. Each model's charge over a full swing gives the pin's
    capacitance, the larger of the two being written.
    """
    clocked = [arc for arc in arcs if arc.timing_type in cellfile.CLOCKED_TYPES]
    if cell.ff is None or not clocked:
        raise CharacterizeError(f"{cell.name}: input {pin} starts no arc and the cell has no clocked arc to "
                                "take its clock levels from")
    arc = clocked[0]
    sensitisation = arc.sensitisations[0]
    chain = chains[(arc.related_pin, arc.pin, tuple(sensitisation.side))]
    before = 0 if sensitisation.input_edge == "rise" else 1
    stages = [stage for stage in plan.stages if any(pin in branch.gates for branch in plan.branches
                                                    if branch.stage is stage)]
    states = [node for stage in stages for node in stage.outputs + stage.internal]
    for clock in (0, 1):
        levels = chain.levels if clock == before else chain.after
        side_values = {**dict(sensitisation.side), arc.related_pin: clock}
        side_values.pop(pin, None)
        side = tuple(sorted((name, value) for name, value in side_values.items() if name in cell.inputs()))
        model_index = len(plan.arcs)
        plan.arcs.append((cellfile.Arc(cell.name, pin, stages[0].outputs[0], CAPACITANCE, "", ()), side))
        for branch in (item for item in plan.branches if item.stage in stages):
            moving = [gate for gate in branch.gates if gate == pin or gate in states]
            held = held_levels([gate for gate in branch.gates if gate not in moving], side_values, levels,
                               plan.vdd, f"{cell.name} {branch.name}, capacitance of {pin}")
            plan.uses.append(BranchUse(f"{pin}-capacitance-{side_label(side)}-{branch.name}", branch, moving,
                                       held, model_index))


def side_stages(chain, stages, branches, side_values):
    """Stages off the chain whose outputs gate a chain branch and whose own gates are all side inputs.

    Such an output does not move on the arc, but the chain's edge kicks it
    through the gate charge of the branches it drives, and its own stage pulls
    it back. Each one is a state of the model with its stage, rather than a
    gate held at its level: with ebufn_2's a_27 held ideal on TE_B->Z, the
    Z-falling enable came out up to 5% fast against the transistor cell, in
    which Z's edge pulls a_27 down to 1.64 V.
    """
    gates = {gate for branch in branches if any(branch.stage is stage for stage in chain.stages)
             for gate in branch.gates}
    found = []
    for stage in stages:
        if any(stage is other for other in chain.stages) or not set(stage.outputs) & gates:
            continue
        own = {gate for branch in branches if branch.stage is stage for gate in branch.gates}
        if own <= set(side_values):
            found.append(stage)
    return found


def held_stage_uses(plan, chain, side, model_index, moving_nodes, storage):
    """The stages off the chain that the model's nodes gate, solved with the model around their storage nodes.

    A storage node of such a stage is held at its stored level and every
    other channel node is a state, so the gate charge that the chain's nodes
    see there moves with the stage as it does in the cell; the gates off the
    model are held at their levels before the edge. On dfrtp_1 CLK->Q the
    clock nodes a_27 and a_193 drive the master's transmission gate and
    keeper around a_543. Without those devices CLK->Q came out 8 ps (3.9%)
    fast at 53 ps into 3.5 fF, and with their channel nodes held as well the
    model's a_193 crossed 1.9 ps late on a 10 ps clock edge.
    """
    arc, _ = plan.arcs[model_index]
    side_values = dict(side)
    modelled = {use.branch.stage.index for use in plan.uses if use.model_index == model_index}
    uses = []
    for stage in plan.stages:
        branches = [branch for branch in plan.branches if branch.stage is stage]
        if stage.index in modelled or not any(gate in moving_nodes for branch in branches for gate in branch.gates):
            continue
        held_channel = tuple(node for node in stage.outputs + stage.internal if node in storage)
        states = [node for node in stage.outputs + stage.internal if node not in held_channel]
        plan.starts.setdefault(model_index, {}).update({node: chain.levels[node] for node in states})
        for branch in branches:
            moving = [gate for gate in branch.gates if gate in moving_nodes or gate in states]
            nodes = [gate for gate in branch.gates if gate not in moving] + [node for node in branch.channel
                                                                             if node in held_channel]
            held = held_levels(nodes, side_values, chain.levels, plan.vdd,
                               f"{plan.cell} {arc.related_pin}->{arc.pin} {branch.name}")
            uses.append(BranchUse(f"{arc.related_pin}-{arc.pin}-{side_label(side)}-{branch.name}", branch,
                                  moving, held, model_index, held_channel))
    return uses


def side_label(side):
    return "".join(f"{name}{value}" for name, value in side) or "none"


# The shared path of channel points

def _key(source, channel):
    return (round(float(source), 6), round(float(channel), 6))


def _frame(polarity, vdd, source):
    """A source end in the path's own terms: an NMOS's directly, a PMOS's mirrored about half the supply."""
    return source if polarity == "n" else vdd - source


def _charge_channel(kind, channel):
    """The V_ch a table point is swept at: the line V_ch = 0 of the charge tables on its forward side."""
    return FORWARD_VOLTS if kind == "charge" and abs(channel) < 1e-9 else channel


def slice_points(device, kind, vdd):
    """Source end (path terms), V_ch and far terminal (0 drain bus, 1 source bus) of each slice point.

    The far end runs over the slice axis; where it lies past the rail on the
    reverse side, the rail end is the drain and the far end sits on the
    source bus, the devices being equal in drain and source.
    """
    sign = 1.0 if device.polarity == "n" else -1.0
    points = []
    for far in slice_axis(kind):
        channel = abs(far - device.rail)
        forward = sign * (far - device.rail) >= -1e-9
        source = device.rail if forward else far
        points.append((_frame(device.polarity, vdd, source), _charge_channel(kind, channel), 0 if forward else 1))
    return points


def shared_path(plan, kind, devices=None):
    """Every channel point that some fan of a circuit needs, as (source end, V_ch) in NMOS terms, in sweep order.

    A PMOS rides the same path mirrored about half the supply, which maps the
    range onto itself, so both polarities' in-range cells are the same
    points. The path runs up V_ch on one source value and back down on the
    next, so that no step moves a bus far.
    """
    low, high = VOLTAGE_RANGE
    if abs(low + high - plan.vdd) > 1e-9:
        raise CharacterizeError(f"the range {low:g} to {high:g} V is not centred on half the supply "
                                f"{plan.vdd:g} V, so a PMOS cannot ride the NMOS path")
    points = set()
    sources, channels = source_axis(kind), channel_axis(kind)
    for device in plan.devices if devices is None else devices:
        if device.kind == "cube":
            for i, j in zip(*np.nonzero(swept_cells(sources, channels, device.polarity))):
                points.add(_key(_frame(device.polarity, plan.vdd, sources[i]), _charge_channel(kind, channels[j])))
        else:
            points.update(_key(source, channel) for source, channel, _ in slice_points(device, kind, plan.vdd))
    path = []
    for number, source in enumerate(sorted({source for source, _ in points})):
        column = sorted(channel for first, channel in points if first == source)
        path += [(source, channel) for channel in (column if number % 2 == 0 else column[::-1])]
    return np.array(path)


def check_points(plan, devices):
    """The AC check's bus points of a circuit, as (source end, V_ch) in path terms.

    A cube circuit takes the source end one charge step inside each rail, a
    slice circuit its devices' rails. The last point of each rail puts the
    drain bus 0.3 V past the rail on the far side, so that every instance
    runs in reverse mode there.
    """
    rails = sorted({0.0 if device.kind == "cube" else round(_frame(device.polarity, plan.vdd, device.rail), 6)
                    for device in devices})
    step = SOURCE_STEP["charge"]
    sources = [step, plan.vdd - step] if all(device.kind == "cube" for device in devices) else rails
    points = [(source, channel) for source in sources for channel in CHECK_CHANNELS]
    return np.array(points + [(rail, -REVERSE_VOLTS) for rail in rails])


def check_gates(plan):
    """Gate values of the AC check: both ends of the charge axis and half the supply."""
    axis = charge_gate_axis()
    return [float(axis[0]), round(plan.vdd / 2, 6), float(axis[-1])]


def path_index(path):
    return {_key(source, channel): number for number, (source, channel) in enumerate(path)}


def bus_volts(path, polarity, vdd):
    """Source and drain bus voltages of one polarity's fans at each path point."""
    source, channel = path[:, 0], path[:, 1]
    if polarity == "n":
        return source, source + channel
    return vdd - source, vdd - source - channel


def instance_numbers(values):
    """Numbers of the fan's instances at the given gate values, each of which the gate axis must hold."""
    axis = gate_axis()
    numbers = []
    for value in values:
        number = int(np.argmin(np.abs(axis - value)))
        if abs(axis[number] - value) > 1e-9:
            raise CharacterizeError(f"gate {value:g} V is not on the current gate axis")
        numbers.append(number)
    return numbers


# Decks

def polarities(devices):
    return [polarity for polarity in ("n", "p") if any(device.polarity == polarity for device in devices)]


def fan(device):
    """The device once a gate value, its drain and source in series with zero-volt sources on the buses.

    Every gate returns through the one AC source of the gates, so that the
    check's AC analyses excite every gate at once.
    """
    bus = device.polarity
    lines = [f"* {device.name}: {device.model} {device.kind}, used by "
             + " ".join(item.name for item in device.users)]
    for number, value in enumerate(gate_axis()):
        lines.append(device.instance(number))
        lines.append(f"v{device.name}_g{number} {device.name}_g{number} gac dc {value:.4f}")
        lines.append(f"v{device.name}_d{number} {device.name}_d{number} {bus}drn 0")
        lines.append(f"v{device.name}_s{number} {device.name}_s{number} {bus}src 0")
    lines.append(f"v{device.name}_b {device.name}_b 0 dc {device.body:g}")
    return "\n".join(lines)


def _pwl(name, node, index, values):
    pairs = [f"{number}, {value:.4f}" for number, value in enumerate(values)]
    lines = [f"b{name} {node} 0 v = pwl(v({index}),"]
    for start in range(0, len(pairs), 8):
        last = start + 8 >= len(pairs)
        lines.append("+ " + ", ".join(pairs[start:start + 8]) + (")" if last else ","))
    return lines


def buses(plan, devices, path):
    """Every polarity's source and drain buses as pwl functions of one swept index along the path.

    Each bus reaches its fans through a zero-volt source that carries the
    check's AC excitation, since a behavioural source takes none.
    """
    lines = ["* the buses: pwl functions of one index, each behind a source for the AC check",
             "vindex index 0 dc 0", "vgac gac 0 dc 0 ac 0"]
    for polarity in polarities(devices):
        source, drain = bus_volts(path, polarity, plan.vdd)
        for end, values in (("src", source), ("drn", drain)):
            lines += _pwl(f"{polarity}{end}", f"{polarity}{end}_path", "index", values)
            lines.append(f"v{polarity}{end} {polarity}{end} {polarity}{end}_path dc 0 ac 0")
    return "\n".join(lines)


def _save(vectors):
    """save cards of at most 40 vectors each, so that no control line grows long."""
    return [f"save {' '.join(vectors[start:start + 40])}" for start in range(0, len(vectors), 40)]


def op_vector(device, number, quantity):
    """The saved vector of one operating-point quantity, or of the drain or source current."""
    if quantity == "idrain":
        return f"i(v{device.name}_d{number})"
    if quantity == "isource":
        return f"i(v{device.name}_s{number})"
    return f"@{instance_name(f'x{device.name}_{number}', device.model)}[{quantity}]"


# Quantities of an operating-point file, the saved currents last
OP_COLUMNS = QUANTITIES + ["idrain", "isource"]


def circuit_commands(plan, circuit, offsets):
    """Control lines of one circuit: the current path, the listings, the charge path and the AC check.

    offsets gives the index of the first current, charge and check point
    along the circuit's buses. Each analysis saves only what is written, and
    every plot is destroyed once written.
    """
    first_current, first_charge, first_check = offsets
    devices = circuit.devices
    current_count, charge_count, check_count = (len(circuit.current_path()), len(circuit.charge_path()),
                                                len(circuit.checks()))
    gates = range(len(gate_axis()))
    charges = instance_numbers(charge_gate_axis())

    # current path
    currents = [f"i(v{device.name}_{end}{number})" for device in devices for number in gates for end in "ds"]
    lines = _save(currents) + [f"dc vindex {first_current} {first_current + current_count - 1} 1"]
    for device in devices:
        vectors = " ".join(f"i(v{device.name}_d{number}) i(v{device.name}_s{number})" for number in gates)
        lines.append(f"wrdata dc_{device.name}.txt {vectors}")
    lines += ["destroy all", "delete all", STAMP]

    # listings of one instance a device, for its resistors and model, which a solved circuit gives in full
    for device in devices:
        name = instance_name(f"x{device.name}_0", device.model)
        lines += [f"show {name} > show_{device.name}.txt", f"showmod {name} > showmod_{device.name}.txt"]

    # charge path and check points, the operating point of the charge grid's instances
    saved = [op_vector(device, number, quantity) for device in devices for number in charges
             for quantity in OP_COLUMNS]
    lines += _save(saved) + [f"dc vindex {first_charge} {first_check + check_count - 1} 1"]
    for device in devices:
        for quantity in OP_COLUMNS:
            vectors = " ".join(op_vector(device, number, quantity) for number in charges)
            lines.append(f"wrdata op_{device.name}_{quantity}.txt {vectors}")
    lines += ["destroy all", "delete all", STAMP]

    # AC check: gates, drains, then sources excited in turn
    checked = instance_numbers(check_gates(plan))
    sources = {"g": ["vgac"], "d": [f"v{polarity}drn" for polarity in polarities(devices)],
               "s": [f"v{polarity}src" for polarity in polarities(devices)]}
    every = [source for group in sources.values() for source in group]
    lines += _save([f"i(v{device.name}_{terminal}{number})" for device in devices for number in checked
                    for terminal in "gds"])
    for point in range(check_count):
        lines.append(f"alter vindex dc = {first_check + point}")
        for excited, terminal in enumerate("gds"):
            lines += [f"alter {source} ac = {1 if source in sources[terminal] else 0}" for source in every]
            lines.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
            for device in devices:
                vectors = " ".join(f"i(v{device.name}_{read_terminal}{number})" for number in checked
                                   for read_terminal in "gds")
                lines.append(f"wrdata check_{device.name}_{point}_{excited}.txt {vectors}")
            lines.append("destroy all")
    lines += [f"alter {source} ac = 0" for source in every] + ["delete all", STAMP]
    return lines


def render(plan, circuit, path, control):
    paths = kit.kit_paths()
    template = (ROOT / "decks" / "csm_dc.sp").read_text()
    fans = "\n\n".join(fan(device) for device in circuit.devices)
    return template.format(cell=plan.cell, circuit=circuit.kind, library=devicelib.library_line([fans], paths),
                           temperature=f"{plan.temperature:g}", fans=fans,
                           buses=buses(plan, circuit.devices, path), control=control)


# Sweep output

def read_rows(path, columns, rows):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacterizeError(f"{path}: unreadable sweep data ({error})") from None
    if data.shape != (rows, columns):
        raise CharacterizeError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                                f"expected {rows} of {columns}")
    return data


def read_dc(device, run_dir, path):
    """Current each instance delivers out of its drain and its source into the buses, at every path point."""
    count = len(gate_axis())
    file = Path(run_dir) / f"dc_{device.name}.txt"
    data = read_rows(file, 1 + 2 * count, len(path))
    if not np.array_equal(data[:, 0], np.arange(len(path))):
        raise CharacterizeError(f"{file}: the index sweep is not the expected path")

    # a series source's current flows into its + node, which is the device terminal
    return data[:, 1:].reshape(len(path), count, 2)


def read_op(device, run_dir, rows, first):
    """Operating-point quantities of the charge grid's instances at each point, as (point, gate, OP_COLUMNS)."""
    count = len(charge_gate_axis())
    values = np.zeros((rows, count, len(OP_COLUMNS)))
    for column, quantity in enumerate(OP_COLUMNS):
        file = Path(run_dir) / f"op_{device.name}_{quantity}.txt"
        data = read_rows(file, 1 + count, rows)
        if not np.array_equal(data[:, 0], np.arange(first, first + rows)):
            raise CharacterizeError(f"{file}: the index sweep is not the expected path")
        values[:, :, column] = data[:, 1:]
    return values


def read_check(device, run_dir, points):
    """AC matrix dQ_i/dV_j over (gate, drain, source) of the check instances, as (point, gate, i, j)."""
    count = 3
    omega = 2 * math.pi * AC_FREQUENCY
    matrix = np.zeros((points, count, 3, 3))
    for point in range(points):
        for excited in range(3):
            file = Path(run_dir) / f"check_{device.name}_{point}_{excited}.txt"
            data = read_rows(file, 1 + 2 * 3 * count, 1)
            if not np.allclose(data[:, 0], AC_FREQUENCY):
                raise CharacterizeError(f"{file}: the AC frequency column is wrong")
            matrix[point, :, :, excited] = -data[0, 2::2].reshape(count, 3) / omega
    return matrix


def read_listing(device, run_dir):
    """Series and body resistors of a device from its `show` and `showmod` files; a model not BSIM4 4.5 stops."""
    texts = []
    for kind in ("show", "showmod"):
        file = Path(run_dir) / f"{kind}_{device.name}.txt"
        try:
            texts.append(file.read_text(errors="replace"))
        except OSError as error:
            raise CharacterizeError(f"{file}: no {kind} listing of {device.name} ({error})") from None
    try:
        return read_resistors(f"{device.name} ({device.model})", *texts)
    except OpChargeError as error:
        raise CharacterizeError(str(error)) from None


def device_table(device, kind, path, swept, vdd):
    """A device's table from its fan's values along the path.

    A cube's current table holds the current into the drain and into the
    source over (gate, source end, V_ch), its charge table the matrix over
    (gate, drain, source), NaN where the sweep did not reach. A slice's
    current table holds the current into its far end over (gate, far end),
    its charge table the matrix over (gate, far end).
    """
    where = path_index(path)
    if device.kind == "cube":
        sources, channels = source_axis(kind), channel_axis(kind)
        mask = swept_cells(sources, channels, device.polarity)
        values = np.full((swept.shape[1], len(sources), len(channels)) + swept.shape[2:], np.nan)
        for i, j in zip(*np.nonzero(mask)):
            point = _key(_frame(device.polarity, vdd, sources[i]), _charge_channel(kind, channels[j]))
            values[:, i, j] = swept[where[point]]
        return values
    points = slice_points(device, kind, vdd)
    rows = [where[_key(source, channel)] for source, channel, _ in points]
    if kind == "current":
        return np.stack([swept[row, :, far] for row, (_, _, far) in zip(rows, points)], axis=1)[..., None]
    terminals = [[0, 1], [0, 2]]
    return np.stack([swept[row][:, terminals[far]][:, :, terminals[far]]
                     for row, (_, _, far) in zip(rows, points)], axis=1)


# Branch tables from device tables

def bracket(axis, points, what):
    """Cell index and fraction of each point along an axis; outside the axis is an error."""
    points = np.atleast_1d(np.asarray(points, dtype=float))
    if np.any(points < axis[0] - 1e-9) or np.any(points > axis[-1] + 1e-9):
        raise CharacterizeError(f"{what}: {points.min():.4f} to {points.max():.4f} V is outside "
                                f"{axis[0]:.3f} to {axis[-1]:.3f} V")
    index = np.clip(np.searchsorted(axis, points, side="right") - 1, 0, len(axis) - 2)
    fraction = (points - axis[index]) / (axis[index + 1] - axis[index])
    return index, fraction


def sample(values, axes, targets, what="device table"):
    """Values at a fixed voltage or on given points along each axis, linear along each in turn.

    A scalar target removes its axis, an array keeps it, so the result is the
    multilinear interpolation of the table on that tensor grid.
    """
    for number in reversed(range(len(axes))):
        target = targets[number]
        index, fraction = bracket(axes[number], target, what)
        shape = [1] * values.ndim
        shape[number] = len(index)
        fraction = fraction.reshape(shape)
        values = (np.take(values, index, axis=number) * (1.0 - fraction)
                  + np.take(values, index + 1, axis=number) * fraction)
        if np.ndim(target) == 0:
            values = np.take(values, 0, axis=number)
    return values


def _slice_terminals(device, vdd):
    """The gate and the far end of a slice device, with the net at each.

    The far end is whichever end is off the rail, the devices being equal in
    drain and source.
    """
    far = device.drain if rail_volts(device.drain, vdd) is None else device.source
    return [("g", device.gate), ("d", far)]


def _fixed_or_node(net, nodes, use, plan, device):
    """A branch axis by name, or the volts of a held gate or a rail."""
    if net in nodes:
        return net
    value = use.held.get(net, rail_volts(net, plan.vdd))
    if value is None:
        raise CharacterizeError(f"{plan.netlist}:{device.line}: net {net} of {device.name} "
                                "is neither an axis, a held gate nor a supply")
    return float(value)


def cube_uses(use, plan):
    """The branch's cube devices, those joined the same way counted once with their number."""
    found = {}
    for device in use.branch.devices:
        table = plan.device_of[device.name]
        if table.kind != "cube":
            continue
        gate = _fixed_or_node(device.gate, use.axes, use, plan, device)
        ends = tuple(_fixed_or_node(net, use.axes, use, plan, device) for net in (device.drain, device.source))
        key = (table.name, repr(gate), tuple(sorted(repr(end) for end in ends)))
        if key in found:
            found[key].count += 1
        else:
            found[key] = CubeUse(table.name, gate, ends)
    return list(found.values())


def branch_tables(use, plan, swept):
    """Current into each channel node and the charge matrix of the branch's slice devices.

    swept maps each device table's name to its current and charge arrays.
    Returns None for both when every device of the branch is a cube.
    """
    nodes = use.axes
    if len(nodes) > 3:
        raise CharacterizeError(f"{use.label}: {len(nodes)} axes, at most three are supported")
    devices = [device for device in use.branch.devices if plan.device_of[device.name].kind == "slice"]
    if not devices:
        return None, None
    if use.held_channel:
        raise CharacterizeError(f"{use.label}: slice devices on a branch with a held channel node, whose slice "
                                "table would drop its charge")
    if len(use.branch.channel) != 1:
        raise CharacterizeError(f"{use.label}: slice devices on a branch whose two ends are off the rails")
    current_axes, charge_axes = slice_axes("current"), slice_axes("charge")
    current_grid = [current_axes[0]] * len(use.moving) + [current_axes[1]]
    charge_grid = [charge_axes[0]] * len(use.moving) + [charge_axes[1]]

    current = np.zeros(tuple(len(axis) for axis in current_grid) + (1,))
    charge = np.zeros(tuple(len(axis) for axis in charge_grid) + (len(nodes), len(nodes)))
    for device in devices:
        measured = swept[plan.device_of[device.name].name]
        terminals = _slice_terminals(device, plan.vdd)

        # each terminal is a branch axis or a held gate
        slots, fixed = [], []
        for _, net in terminals:
            value = _fixed_or_node(net, nodes, use, plan, device)
            slots.append(nodes.index(value) if isinstance(value, str) else None)
            fixed.append(None if isinstance(value, str) else value)
        kept = [slot for slot in slots if slot is not None]
        if sorted(kept) != list(range(len(nodes))):
            raise CharacterizeError(f"{plan.netlist}:{device.line}: {device.name} does not reach every "
                                    f"axis of {use.branch.name}")
        order = np.argsort(kept)
        what = f"{use.label} {device.name}"

        # currents: slice the table, then put its axes in branch order
        targets = [current_grid[slot] if slot is not None else value for slot, value in zip(slots, fixed)]
        values = sample(measured.current, current_axes, targets, what)
        current += np.transpose(values, list(order) + [values.ndim - 1])

        # charges: the same, then each terminal pair into its node pair
        targets = [charge_grid[slot] if slot is not None else value for slot, value in zip(slots, fixed)]
        values = sample(measured.charge, charge_axes, targets, what)
        values = np.transpose(values, list(order) + [values.ndim - 2, values.ndim - 1])
        for row, row_slot in enumerate(slots):
            for column, column_slot in enumerate(slots):
                if row_slot is not None and column_slot is not None:
                    charge[..., row_slot, column_slot] += values[..., row, column]
    return Table(current_grid, current), Table(charge_grid, charge)


# Sessions

def session_stamps(run_dir, count):
    """The session's time stamps, which must be count in number."""
    try:
        stamps = [float(word) for word in (Path(run_dir) / "stamps.txt").read_text().split()]
    except (OSError, ValueError) as error:
        raise CharacterizeError(f"{run_dir}/stamps.txt: unreadable time stamps ({error})") from None
    if len(stamps) != count:
        raise CharacterizeError(f"{run_dir}/stamps.txt: {len(stamps)} time stamps, expected {count}")
    return np.array(stamps)


def read_cache(path, shapes):
    """Every named array of a cache file, which must read back whole with the given shapes."""
    try:
        with np.load(path) as data:
            values = {name: np.array(data[name]) for name in shapes}
    except Exception as error:
        raise CharacterizeError(f"{path}: the cached sweep does not read back whole ({error})") from None
    for name, shape in shapes.items():
        if values[name].shape != shape:
            raise CharacterizeError(f"{path}: the cached sweep of {name} has shape {values[name].shape}, "
                                    f"not {shape}")
        if not np.all(np.isfinite(values[name])):
            raise CharacterizeError(f"{path}: the cached sweep of {name} holds a value that is not a number")
    return values


def write_cache(path, arrays):
    """Write a cache file whole under a temporary name, then give it its own, leaving no older one of its kind."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        np.savez(handle, **arrays)
    for older in path.parent.glob(path.name.split("-")[0] + "-*.npz"):
        older.unlink()
    partial.rename(path)


# Stamps a circuit writes: after its current path, after its listings and charge path, after its AC check
CIRCUIT_STAMPS = 3


@dataclass
class Circuit:
    """One circuit of a cell's session: its fans, their paths and the figures of its run."""

    plan: CellPlan
    kind: str
    devices: list
    seconds: dict = field(default_factory=dict)
    worst: tuple = None

    def current_path(self):
        if getattr(self, "_current", None) is None:
            self._current = shared_path(self.plan, "current", self.devices)
        return self._current

    def charge_path(self):
        if getattr(self, "_charge", None) is None:
            self._charge = shared_path(self.plan, "charge", self.devices)
        return self._charge

    def checks(self):
        return check_points(self.plan, self.devices)

    def bus_path(self):
        """Current points, then charge points, then check points, along one index."""
        return np.concatenate([self.current_path(), self.charge_path(), self.checks()])

    def offsets(self):
        current, charge = len(self.current_path()), len(self.charge_path())
        return 0, current, current + charge

    def points(self):
        """Device-points of the two .dc analyses: path points times every instance of the circuit."""
        instances = len(gate_axis()) * len(self.devices)
        return (len(self.current_path()) * instances,
                (len(self.charge_path()) + len(self.checks())) * instances)

    def shapes(self):
        """Shape of each cached array of the circuit."""
        rows = len(self.charge_path()) + len(self.checks())
        shapes = {}
        for device in self.devices:
            shapes[f"{device.name}.current"] = (len(self.current_path()), len(gate_axis()), 2)
            shapes[f"{device.name}.op"] = (rows, len(charge_gate_axis()), len(OP_COLUMNS))
            shapes[f"{device.name}.resistors"] = (2 + len(BODY_RESISTORS),)
            shapes[f"{device.name}.check"] = (len(self.checks()), 3, 3, 3)
        return shapes

    def read(self, run_dir):
        """The circuit's sweep files as cache arrays."""
        rows = len(self.charge_path()) + len(self.checks())
        _, first_charge, _ = self.offsets()
        arrays = {}
        for device in self.devices:
            arrays[f"{device.name}.current"] = read_dc(device, run_dir, self.current_path())
            arrays[f"{device.name}.op"] = read_op(device, run_dir, rows, first_charge)
            resistors = read_listing(device, run_dir)
            arrays[f"{device.name}.resistors"] = np.array(
                [resistors.drain, resistors.source] + [resistors.body[name] for name in BODY_RESISTORS])
            arrays[f"{device.name}.check"] = read_check(device, run_dir, len(self.checks()))
        return arrays

    def outputs(self):
        files = []
        for device in self.devices:
            files += [f"dc_{device.name}.txt", f"show_{device.name}.txt", f"showmod_{device.name}.txt"]
            files += [f"op_{device.name}_{quantity}.txt" for quantity in OP_COLUMNS]
            files += [f"check_{device.name}_{point}_{excited}.txt" for point in range(len(self.checks()))
                      for excited in range(3)]
        return files

    def tables(self, arrays):
        """Each device's current and charge tables, after the stale-state guard and the AC check.

        The charge matrices are formed from the operating points, and at the
        check points they must agree with the AC analyses within 0.5% of the
        largest entry.
        """
        charge_path, checks = self.charge_path(), self.checks()
        points = np.concatenate([charge_path, checks])
        charges = charge_gate_axis()
        checked = [int(np.argmin(np.abs(charges - value))) for value in check_gates(self.plan)]
        swept, worst = {}, (0.0, None)
        for device in self.devices:
            op = arrays[f"{device.name}.op"]
            ohms = arrays[f"{device.name}.resistors"]
            resistors = Resistors(ohms[0], ohms[1], dict(zip(BODY_RESISTORS, ohms[2:])))
            quantities = {name: op[..., column] for column, name in enumerate(OP_COLUMNS)}

            # stale operating points, against the buses as the deck writes them
            source, drain = (np.round(bus, 4)[:, None] for bus in bus_volts(points, device.polarity, self.plan.vdd))

            def where(index, device=device):
                row, gate = index
                return (f"{self.plan.cell} {device.name} ({device.model}) at source end {points[row][0]:.4f} V, "
                        f"V_ch {points[row][1]:.4f} V (path terms), gate {charges[gate]:.4f} V")

            try:
                check_biases(quantities, charges[None, :], drain, source, device.body, -quantities["idrain"],
                             -quantities["isource"], resistors, device.polarity, where)
                matrices = terminal_matrix(quantities, resistors, AC_FREQUENCY)
            except OpChargeError as error:
                raise CharacterizeError(str(error)) from None

            # the AC check
            measured = arrays[f"{device.name}.check"]
            for point in range(len(checks)):
                for slot, gate in enumerate(checked):
                    built = matrices[len(charge_path) + point, gate]
                    what = where((len(charge_path) + point, gate)) + " in the AC check"
                    try:
                        share = check_against_ac(built, measured[point, slot], what)
                    except OpChargeError as error:
                        raise CharacterizeError(str(error)) from None
                    if share >= worst[0]:
                        worst = (share, what)
            swept[device.name] = Swept(
                device_table(device, "current", self.current_path(), arrays[f"{device.name}.current"],
                             self.plan.vdd),
                device_table(device, "charge", charge_path, matrices[:len(charge_path)], self.plan.vdd))
        self.worst = worst
        return swept


@dataclass
class Session:
    """One ngspice session of a cell: a circuit of cube fans, a circuit of slice fans, or both in turn."""

    plan: CellPlan
    folder: Path
    tables: Path
    circuits: list = None
    seconds: float = None
    wall: float = None
    cached: Path = None
    swept: dict = None

    def __post_init__(self):
        if self.circuits is None:
            self.circuits = [Circuit(self.plan, kind, [device for device in self.plan.devices if device.kind == kind])
                             for kind in ("cube", "slice")]
            self.circuits = [circuit for circuit in self.circuits if circuit.devices]

    def decks(self):
        """The session's deck, whose control block runs every circuit, and the deck of its second circuit.

        A second circuit is loaded by `source`, which reads the tt models once
        more, and then swept over its own path.
        """
        control = [".control", "set wr_singlescale", STAMP]
        for number, circuit in enumerate(self.circuits):
            if number:
                control += [f"source {SECOND_DECK}", STAMP]
            control += circuit_commands(self.plan, circuit, circuit.offsets())
        control += ["quit", ".endc"]
        texts = [render(self.plan, self.circuits[0], self.circuits[0].bus_path(), "\n".join(control))]
        for circuit in self.circuits[1:]:
            texts.append(render(self.plan, circuit, circuit.bus_path(), ""))
        return texts

    def stamp_count(self):
        return 1 + CIRCUIT_STAMPS * len(self.circuits) + (len(self.circuits) - 1)

    def cache_path(self, decks):
        """The sweep cache, keyed by the decks with the cut model library's folder left out, so that a copy of
        the project (as sign-off's fault copies are) finds the sweeps of the original."""
        return self.tables / self.plan.cell / f"sweep-{deck_digest(*map(devicelib.portable, decks))}.npz"

    def shapes(self):
        shapes = {SWEEP_SECONDS: (self.stamp_count() - 1,)}
        for circuit in self.circuits:
            shapes.update(circuit.shapes())
        return shapes

    def run(self):
        """Read the sweeps of unchanged decks from the cache, or run them and cache what they gave.

        The cache holds each fan's values along the path as ngspice gave them,
        so the tables are always made from them by the code of the run, and the
        stale-state guard and the AC check run on a cached sweep too.
        """
        started = time.time()
        decks = self.decks()
        cache = self.cache_path(decks)
        if cache.is_file():
            arrays = read_cache(cache, self.shapes())
            self.cached = cache
        else:
            self.folder.mkdir(parents=True, exist_ok=True)
            if len(decks) > 1:
                second = self.folder / SECOND_DECK
                lint_deck(decks[1], str(second))
                second.write_text(decks[1])
            outputs = [output for circuit in self.circuits for output in circuit.outputs()]
            (self.folder / "stamps.txt").unlink(missing_ok=True)
            try:
                run_deck(decks[0], self.folder, "csm", outputs + ["stamps.txt"])
            except NgspiceError:
                self._listed_models()
                raise
            arrays = {SWEEP_SECONDS: np.diff(session_stamps(self.folder, self.stamp_count()))}
            for circuit in self.circuits:
                arrays.update(circuit.read(self.folder))

            # the sweep's text files are read, so only the cache keeps their values
            for output in outputs:
                (self.folder / output).unlink()
            write_cache(cache, arrays)
        self._timings(arrays[SWEEP_SECONDS])
        self.swept = {}
        for circuit in self.circuits:
            self.swept.update(circuit.tables(arrays))
        self.wall = time.time() - started
        return self

    def _listed_models(self):
        """Stop with the device's name if a failed run listed a model that is not BSIM4 4.5.

        Such a model may not have the operating-point quantities that the
        charge path saves, so ngspice stops on them first.
        """
        for circuit in self.circuits:
            for device in circuit.devices:
                if (self.folder / f"show_{device.name}.txt").is_file():
                    read_listing(device, self.folder)

    def _timings(self, intervals):
        """Each circuit's current, charge and check seconds from the stamp intervals; a model load is left out."""
        position = 0
        for number, circuit in enumerate(self.circuits):
            if number:
                position += 1
            circuit.seconds = dict(zip(("current", "charge", "check"), intervals[position:position + 3]))
            position += 3
        self.seconds = float(sum(sum(circuit.seconds.values()) for circuit in self.circuits))

    def describe(self):
        lines = []
        for circuit in self.circuits:
            current, charge = circuit.points()
            share, _ = circuit.worst
            lines.append(f"{self.plan.cell}: {circuit.kind} circuit ({', '.join(d.name for d in circuit.devices)}), "
                         f"current {current} device-points in {circuit.seconds['current']:.1f} s, charge {charge} "
                         f"device-points in {circuit.seconds['charge']:.1f} s, AC check at "
                         f"{len(circuit.checks())} points in {circuit.seconds['check']:.1f} s, worst difference "
                         f"{100 * share:.2g}% of the largest entry")
        how = (f"deck unchanged, read from {self.cached} in {self.wall:.1f} s (figures of the run that swept it)"
               if self.cached is not None else f"{self.wall:.1f} s wall with model loads")
        lines.append(f"{self.plan.cell}: session of {len(self.circuits)} circuit"
                     f"{'s' if len(self.circuits) > 1 else ''}, {self.seconds:.1f} s of sweeps, {how}")
        return "\n".join(lines)


def describe(plan):
    parts = [f"{device.name} {device.model} "
             + " ".join(f"{key}={value:g}" for key, value in device.params)
             + (" cube" if device.kind == "cube" else f" slice on {device.rail:g} V")
             + f" ({', '.join(item.name for item in device.users)})"
             for device in plan.devices]
    return f"{plan.cell}: {len(plan.devices)} distinct devices: " + "; ".join(parts)


def cube_devices(plan, swept):
    """Each cube device's current and charge tables, shared by every branch that holds it."""
    current_axes, charge_axes = cube_axes("current"), cube_axes("charge")
    return {device.name: CubeDevice(device.name, device.polarity,
                                    Table(current_axes, swept[device.name].current),
                                    Table(charge_axes, swept[device.name].charge))
            for device in plan.devices if device.kind == "cube"}


def assemble(plan, swept):
    """Every arc model of a cell from its device tables."""
    devices = cube_devices(plan, swept)
    models = []
    for model_index, (arc, side) in enumerate(plan.arcs):
        branches = []
        uses = [item for item in plan.uses if item.model_index == model_index]
        for use in uses:
            current, charge = branch_tables(use, plan, swept)
            cubes = cube_uses(use, plan)
            branches.append(BranchModel(use.branch.name, use.branch.stage.name, use.branch.polarity,
                                        use.moving, use.channel, current, charge, dict(use.held),
                                        cubes, {item.device: devices[item.device] for item in cubes}))
        models.append(ArcModel(plan.cell, arc.related_pin, arc.pin, arc.timing_type, tuple(side),
                               branches, plan.vdd, dict(plan.starts.get(model_index, {}))))
    return models


@dataclass
class Swept:
    current: np.ndarray
    charge: np.ndarray


def characterize_cells(names, build_dir=None, workers=None, log=print, plans=None):
    """Characterise cells with one session a cell, the sessions in one pool, one thread a run."""
    build_dir = Path(build_dir or ROOT / "build")
    workers = workers or core_count()
    plans = plans or [plan_cell(name) for name in names]
    sessions = []
    for plan in plans:
        log(describe(plan))
        sessions.append(Session(plan, build_dir / "runs" / f"{plan.cell}-csm", build_dir / "tables"))

    # longest sessions first, so the pool ends together
    order = sorted(sessions, key=lambda session: -sum(sum(circuit.points()) for circuit in session.circuits))
    started = time.time()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(session.run) for session in order]
        for future in as_completed(futures):
            log(future.result().describe())
    log(f"characterisation: {len(sessions)} ngspice sessions on {workers} workers, "
        f"{time.time() - started:.1f} s wall")

    results = {}
    costs = {}
    for plan, session in zip(plans, sessions):
        models = assemble(plan, session.swept)
        path = build_dir / "csm" / f"{plan.cell}.npz"
        save_models(path, models)
        log(f"{plan.cell}: {len(models)} arc models from {len(plan.uses)} branch uses written to {path}")
        results[plan.cell] = models
        costs[plan.cell] = session_costs(plan, session)
    _merge_costs(build_dir / "csm" / "costs.json", costs)
    return results


def session_costs(plan, session):
    """A cell's entry of costs.json: its devices, and each circuit's analyses with their device-points."""
    rows = []
    for circuit in session.circuits:
        for analysis, points in zip(("current", "charge"), circuit.points()):
            seconds = float(circuit.seconds[analysis])
            rows.append({"kind": f"{circuit.kind} {analysis}", "points": points, "seconds": seconds,
                         "ms_per_point": 1e3 * seconds / points, "wall_seconds": session.wall,
                         "cached": session.cached is not None})
    return {
        "devices": [{"name": device.name, "model": device.model, "cube": device.kind == "cube"}
                    for device in plan.devices],
        "sessions": rows,
        "circuits": [{"kind": circuit.kind, "devices": [device.name for device in circuit.devices],
                      "current_points": circuit.points()[0], "charge_points": circuit.points()[1],
                      "seconds": {key: float(value) for key, value in circuit.seconds.items()},
                      "check_points": len(circuit.checks()), "check_worst_percent": 100 * circuit.worst[0]}
                     for circuit in session.circuits],
        "sweep_seconds": session.seconds, "wall_seconds": session.wall, "cached": session.cached is not None}


def _merge_costs(path, costs):
    known = json.loads(path.read_text()) if path.is_file() else {}
    known.update(costs)
    path.write_text(json.dumps(known, indent=1) + "\n")


def characterize(name, build_dir=None, log=print):
    return characterize_cells([name], build_dir, log=log)[name]
