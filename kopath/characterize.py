# Cell characterisation: device fans swept in ngspice

import json
import math
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kopath import cells as cellfile
from kopath import kit
from kopath.chains import ChainError, find_chains
from kopath.csm.model import (VOLTAGE_RANGE, ArcModel, BranchModel, CubeDevice, CubeUse, Table, inside_cells,
                              save_models)
from kopath.netlist import DEVICE_MODELS, find_branches, find_stages, read_subckt
from kopath.ngspice import core_count, deck_digest, run_deck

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
SOURCE_STEP = {"dc": 0.025, "ac": 0.1}
CHANNEL_ZONES = {"dc": [(0.6, 0.025), (1.4, 0.05), (None, 0.1)],
                 "ac": [(0.001, 0.001), (0.3, 0.05), (1.0, 0.1), (None, 0.2)]}

# A slice's far end, a full axis over the range
SLICE_STEP = {"dc": 0.025, "ac": 0.1}

# The charge line V_ch = 0 holds the forward-side values, swept with the ends
# this far apart: at V_ds = 0 BSIM4 gives the channel charge to drain and
# source by its forward or reverse partition as the operating point's last
# digits fall, which moved pin capacitance by 0.6% when only the deck's line
# order changed.
FORWARD_VOLTS = 0.001

# Entry of a cache file holding the seconds its sweep took
SWEEP_SECONDS = "sweep_seconds"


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
    """Gate, source end and V_ch of a cube's current (dc) or charge (ac) table."""
    return [gate_axis() if kind == "dc" else charge_gate_axis(), source_axis(kind), channel_axis(kind)]


def slice_axes(kind):
    """Gate and far end of a slice's current (dc) or charge (ac) table."""
    return [gate_axis() if kind == "dc" else charge_gate_axis(), slice_axis(kind)]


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
    rail and covers the gate and the far end only. Both are swept as fans
    along the cell's one shared path of channel points.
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
    """One branch on one arc and side state: its moving gates and held gates."""

    label: str
    branch: object
    moving: list
    held: dict
    model_index: int

    @property
    def axes(self):
        return self.moving + list(self.branch.channel)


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
            for stage in side_stages(chain, stages, branches, side_values) + chain.stages:
                for branch in (item for item in branches if item.stage is stage):
                    moving = [gate for gate in branch.gates if gate in moving_nodes]
                    held = {}
                    for gate in branch.gates:
                        if gate in moving:
                            continue
                        if gate in side_values:
                            held[gate] = plan.vdd * side_values[gate]
                        elif gate in chain.levels:
                            held[gate] = chain.levels[gate]
                        else:
                            raise CharacterizeError(f"{name}: gate {gate} of {branch.name} is neither moving, "
                                                    "a side input nor a stage output")
                    plan.uses.append(BranchUse(f"{arc.related_pin}-{arc.pin}-{side_label(side)}-{branch.name}",
                                               branch, moving, held, model_index))
                moving_nodes += stage.outputs + stage.internal
    plan_devices(plan)
    return plan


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
    return FORWARD_VOLTS if kind == "ac" and abs(channel) < 1e-9 else channel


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


def shared_path(plan, kind):
    """Every channel point that some fan of the cell needs, as (source end, V_ch) in NMOS terms, in sweep order.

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
    for device in plan.devices:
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


def path_index(path):
    return {_key(source, channel): number for number, (source, channel) in enumerate(path)}


def bus_volts(path, polarity, vdd):
    """Source and drain bus voltages of one polarity's fans at each path point."""
    source, channel = path[:, 0], path[:, 1]
    if polarity == "n":
        return source, source + channel
    return vdd - source, vdd - source - channel


# Decks

def polarities(plan):
    return [polarity for polarity in ("n", "p") if any(device.polarity == polarity for device in plan.devices)]


def fan(device, kind):
    """The device once a gate value, its drain and source in series with zero-volt sources on the buses.

    A charge fan takes the charge grid's gate values, each gate in series with
    the one AC source of the gates, so that every gate is excited at once.
    """
    gates = gate_axis() if kind == "dc" else charge_gate_axis()
    gate_return = "0" if kind == "dc" else "gac"
    bus = device.polarity
    lines = [f"* {device.name}: {device.model} {device.kind}, used by "
             + " ".join(item.name for item in device.users)]
    for number, value in enumerate(gates):
        lines.append(device.instance(number))
        lines.append(f"v{device.name}_g{number} {device.name}_g{number} {gate_return} dc {value:.4f}")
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


def dc_buses(plan, path):
    """Every polarity's source and drain buses as pwl functions of one swept index along the path."""
    lines = ["* the shared path: one index, each polarity's buses as functions of it",
             "vindex index 0 dc 0"]
    for polarity in polarities(plan):
        source, drain = bus_volts(path, polarity, plan.vdd)
        lines += _pwl(f"{polarity}src", f"{polarity}src", "index", source)
        lines += _pwl(f"{polarity}drn", f"{polarity}drn", "index", drain)
    return "\n".join(lines)


def dc_sweep(plan, path):
    """One .dc along the path, which solves every fan at every point; each fan's currents to its own file.

    Stepping an index along the path starts every point from its neighbour's
    solution (a .dc a source value started each one from scratch and cost a
    third more).
    """
    count = len(gate_axis())
    lines = [f"dc vindex 0 {len(path) - 1} 1"]
    for device in plan.devices:
        currents = " ".join(f"i(v{device.name}_d{number}) i(v{device.name}_s{number})" for number in range(count))
        lines.append(f"wrdata dc_{device.name}.txt {currents}")
    return "\n".join(lines + ["destroy all"])


def ac_buses(plan):
    lines = ["* the shared path: buses set point by point, and one AC source for every gate",
             "vgac gac 0 dc 0 ac 0"]
    for polarity in polarities(plan):
        lines += [f"v{polarity}src {polarity}src 0 dc 0 ac 0", f"v{polarity}drn {polarity}drn 0 dc 0 ac 0"]
    return "\n".join(lines)


def ac_sweep(plan, path):
    """At every path point, the gates, then the drains, then the sources of every fan excited in turn.

    The bus voltages of the points are vectors of the const plot, and one
    loop steps through them, so the deck does not repeat the analyses.
    """
    count = len(charge_gate_axis())
    buses = {"g": ["vgac"], "d": [f"v{polarity}drn" for polarity in polarities(plan)],
             "s": [f"v{polarity}src" for polarity in polarities(plan)]}
    every = [bus for group in buses.values() for bus in group]
    lines = []
    volts = {polarity: bus_volts(path, polarity, plan.vdd) for polarity in polarities(plan)}
    for polarity, pair in volts.items():
        for end, values in zip(("src", "drn"), pair):
            lines.append(f"let path_{polarity}{end} = vector({len(path)})")
            lines += [f"let path_{polarity}{end}[{number}] = {value:.4f}" for number, value in enumerate(values)]
    lines += ["let point = 0", f"while point < {len(path)}"]
    for polarity in volts:
        for end in ("src", "drn"):
            lines += [f"  let bus = const.path_{polarity}{end}[const.point]",
                      f"  alter v{polarity}{end} dc = $&bus"]
    for excited, terminal in enumerate("gds"):
        lines += [f"  alter {bus} ac = {1 if bus in buses[terminal] else 0}" for bus in every]
        lines.append(f"  ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
        for device in plan.devices:
            currents = " ".join(f"i(v{device.name}_{read}{number})" for number in range(count) for read in "gds")
            lines.append(f"  wrdata ac_{device.name}_{excited}.txt {currents}")
        lines.append("  destroy all")
    lines += ["  let point = const.point + 1", "end"]
    return "\n".join(lines + [f"alter {bus} ac = 0" for bus in every])


def render(template_name, plan, fans, sweeps):
    paths = kit.kit_paths()
    template = (ROOT / "decks" / template_name).read_text()
    return template.format(cell=plan.cell, models=paths.models, section=paths.model_section,
                           temperature=f"{plan.temperature:g}", fans=fans, sweeps=sweeps)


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


def read_ac(device, run_dir, path):
    """Charge matrix dQ_i/dV_j over (gate, drain, source) of every instance at every path point."""
    count = len(charge_gate_axis())
    omega = 2 * math.pi * AC_FREQUENCY
    matrix = np.zeros((len(path), count, 3, 3))
    for excited in range(3):
        file = Path(run_dir) / f"ac_{device.name}_{excited}.txt"
        data = read_rows(file, 1 + 2 * 3 * count, len(path))
        if not np.allclose(data[:, 0], AC_FREQUENCY):
            raise CharacterizeError(f"{file}: the AC frequency column is wrong")
        imaginary = data[:, 2::2].reshape(len(path), count, 3)
        matrix[:, :, :, excited] = -imaginary / omega
    return matrix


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
    if kind == "dc":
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
    if len(use.branch.channel) != 1:
        raise CharacterizeError(f"{use.label}: slice devices on a branch whose two ends are off the rails")
    current_axes, charge_axes = slice_axes("dc"), slice_axes("ac")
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

def session_seconds(run_dir):
    stamps = (Path(run_dir) / "stamps.txt").read_text().split()
    if len(stamps) != 2:
        raise CharacterizeError(f"{run_dir}/stamps.txt: expected two time stamps")
    return float(stamps[1]) - float(stamps[0])


def read_cache(path, devices, shape):
    """Every fan's values along the path from a cache file, which must read back whole, and the sweep's seconds."""
    try:
        with np.load(path) as data:
            swept = {device.name: np.array(data[device.name]) for device in devices}
            seconds = float(data[SWEEP_SECONDS])
    except Exception as error:
        raise CharacterizeError(f"{path}: the cached sweep does not read back whole ({error})") from None
    for name, values in swept.items():
        if values.shape != shape:
            raise CharacterizeError(f"{path}: the cached sweep of {name} has shape {values.shape}, not {shape}")
    return swept, seconds


def write_cache(path, tables, seconds):
    """Write a cache file whole under a temporary name, then give it its own, leaving no older one of its kind."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        np.savez(handle, **tables, **{SWEEP_SECONDS: np.array(seconds)})
    for older in path.parent.glob(path.name.split("-")[0] + "-*.npz"):
        older.unlink()
    partial.rename(path)


@dataclass
class Session:
    """One ngspice session of a cell: every fan along the shared path, for currents or charges."""

    plan: CellPlan
    kind: str
    folder: Path
    tables: Path
    seconds: float = None
    wall: float = None
    cached: Path = None
    swept: dict = None

    def path(self):
        if getattr(self, "_path", None) is None:
            self._path = shared_path(self.plan, self.kind)
        return self._path

    def points(self):
        """Device-points: path points times every instance, times the three excitations of a charge point."""
        gates = len(gate_axis()) if self.kind == "dc" else 3 * len(charge_gate_axis())
        return len(self.path()) * gates * len(self.plan.devices)

    def deck(self):
        path = self.path()
        fans = "\n\n".join(fan(device, self.kind) for device in self.plan.devices)
        if self.kind == "dc":
            return render("csm_dc.sp", self.plan, dc_buses(self.plan, path) + "\n\n" + fans,
                          dc_sweep(self.plan, path))
        return render("csm_ac.sp", self.plan, ac_buses(self.plan) + "\n\n" + fans, ac_sweep(self.plan, path))

    def cache_path(self, deck):
        return self.tables / self.plan.cell / f"{self.kind}-{deck_digest(deck)}.npz"

    def run(self):
        """Read the sweep of an unchanged deck from the cache, or run the deck and cache its sweep.

        The cache holds each fan's values along the path as ngspice gave
        them, so the tables are always made from them by the code of the run.
        """
        started = time.time()
        deck = self.deck()
        cache = self.cache_path(deck)
        gates = len(gate_axis()) if self.kind == "dc" else len(charge_gate_axis())
        shape = (len(self.path()), gates) + ((2,) if self.kind == "dc" else (3, 3))
        if cache.is_file():
            swept, self.seconds = read_cache(cache, self.plan.devices, shape)
            self.cached = cache
        else:
            if self.kind == "dc":
                outputs = [f"dc_{device.name}.txt" for device in self.plan.devices]
            else:
                outputs = [f"ac_{device.name}_{number}.txt" for device in self.plan.devices for number in range(3)]
            run_deck(deck, self.folder, f"csm_{self.kind}", outputs + ["stamps.txt"])
            self.seconds = session_seconds(self.folder)
            read = read_dc if self.kind == "dc" else read_ac
            swept = {device.name: read(device, self.folder, self.path()) for device in self.plan.devices}

            # the sweep's text files are read, so only the cache keeps their values
            for output in outputs:
                (self.folder / output).unlink()
            write_cache(cache, swept, self.seconds)
        self.swept = {device.name: device_table(device, self.kind, self.path(), swept[device.name], self.plan.vdd)
                      for device in self.plan.devices}
        self.wall = time.time() - started
        return self

    def describe(self):
        points = self.points()
        if self.cached is not None:
            return (f"{self.plan.cell}: {self.kind.upper()} session, deck unchanged, {points} device-points "
                    f"read from {self.cached} in {self.wall:.1f} s (swept in {self.seconds:.1f} s when cached)")
        return (f"{self.plan.cell}: {self.kind.upper()} session, {len(self.path())} path points, {points} "
                f"device-points in {self.seconds:.1f} s of sweeps ({1e3 * self.seconds / points:.4f} ms a "
                f"device-point), {self.wall:.1f} s wall with model load")


def describe(plan):
    parts = [f"{device.name} {device.model} "
             + " ".join(f"{key}={value:g}" for key, value in device.params)
             + (" cube" if device.kind == "cube" else f" slice on {device.rail:g} V")
             + f" ({', '.join(item.name for item in device.users)})"
             for device in plan.devices]
    return f"{plan.cell}: {len(plan.devices)} distinct devices: " + "; ".join(parts)


def cube_devices(plan, swept):
    """Each cube device's current and charge tables, shared by every branch that holds it."""
    current_axes, charge_axes = cube_axes("dc"), cube_axes("ac")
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
        for use in (item for item in plan.uses if item.model_index == model_index):
            current, charge = branch_tables(use, plan, swept)
            cubes = cube_uses(use, plan)
            branches.append(BranchModel(use.branch.name, use.branch.stage.name, use.branch.polarity,
                                        use.moving, list(use.branch.channel), current, charge, dict(use.held),
                                        cubes, {item.device: devices[item.device] for item in cubes}))
        models.append(ArcModel(plan.cell, arc.related_pin, arc.pin, arc.timing_type, tuple(side),
                               branches, plan.vdd))
    return models


@dataclass
class Swept:
    current: np.ndarray
    charge: np.ndarray


def characterize_cells(names, build_dir=None, workers=None, log=print, plans=None):
    """Characterise cells with every session in one pool, one thread a run."""
    build_dir = Path(build_dir or ROOT / "build")
    workers = workers or core_count()
    plans = plans or [plan_cell(name) for name in names]
    sessions = []
    for plan in plans:
        log(describe(plan))
        for kind in ("dc", "ac"):
            sessions.append(Session(plan, kind, build_dir / "runs" / f"{plan.cell}-{kind}", build_dir / "tables"))

    # longest sessions first, a charge point costing about ten current points, so the pool ends together
    order = sorted(sessions, key=lambda session: -session.points() * (10 if session.kind == "ac" else 1))
    started = time.time()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(session.run) for session in order]
        for future in as_completed(futures):
            log(future.result().describe())
    log(f"characterisation: {len(sessions)} ngspice sessions on {workers} workers, "
        f"{time.time() - started:.1f} s wall")

    results = {}
    costs = {}
    for plan in plans:
        mine = {session.kind: session for session in sessions if session.plan is plan}
        swept = {device.name: Swept(mine["dc"].swept[device.name], mine["ac"].swept[device.name])
                 for device in plan.devices}
        models = assemble(plan, swept)
        path = build_dir / "csm" / f"{plan.cell}.npz"
        save_models(path, models)
        log(f"{plan.cell}: {len(models)} arc models from {len(plan.uses)} branch uses written to {path}")
        results[plan.cell] = models
        costs[plan.cell] = {
            "devices": [{"name": device.name, "model": device.model, "cube": device.kind == "cube"}
                        for device in plan.devices],
            "sessions": [{"kind": session.kind, "points": session.points(), "seconds": session.seconds,
                          "ms_per_point": 1e3 * session.seconds / session.points(),
                          "wall_seconds": session.wall, "cached": session.cached is not None}
                         for session in mine.values()]}
    _merge_costs(build_dir / "csm" / "costs.json", costs)
    return results


def _merge_costs(path, costs):
    known = json.loads(path.read_text()) if path.is_file() else {}
    known.update(costs)
    path.write_text(json.dumps(known, indent=1) + "\n")


def characterize(name, build_dir=None, log=print):
    return characterize_cells([name], build_dir, log=log)[name]
