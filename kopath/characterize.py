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
from kopath.csm.model import VOLTAGE_RANGE, ArcModel, BranchModel, Table, save_models
from kopath.netlist import DEVICE_MODELS, find_branches, find_stages, read_subckt
from kopath.ngspice import core_count, run_deck

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ["VPWR", "VGND", "VPB", "VNB"]
CHANNEL_STEP = 0.025
GATE_STEP = 0.05
GATE_ZONE = (0.2, 1.6)
CHARGE_GATE_STEP = 0.1
CHARGE_STEP = {"slice": 0.1, "cube": 0.05}
AC_FREQUENCY = 1e6
FORWARD_VOLTS = 0.001


class CharacterizeError(Exception):
    pass


def grid(step):
    low, high = VOLTAGE_RANGE
    count = int(round((high - low) / step)) + 1
    return np.round(low + step * np.arange(count), 6)


def anchored_axis(step):
    """Steps counted from 0 V, so both rails are grid lines, with the range ends added."""
    low, high = VOLTAGE_RANGE
    inner = np.arange(math.ceil(low / step - 1e-9), math.floor(high / step + 1e-9) + 1) * step
    return np.unique(np.round(np.concatenate([[low], inner, [high]]), 6))


def gate_axis():
    """25 mV where the devices turn on, 50 mV elsewhere."""
    zone = np.arange(GATE_ZONE[0], GATE_ZONE[1] + 1e-9, CHANNEL_STEP)
    return np.unique(np.round(np.concatenate([grid(GATE_STEP), zone]), 6))


def channel_axis():
    return grid(CHANNEL_STEP)


def charge_axes(kind):
    """Gate, then drain (and source for a cube) of a device's charge table."""
    channel = anchored_axis(CHARGE_STEP[kind])
    gate = anchored_axis(CHARGE_GATE_STEP)
    return [gate, channel, channel] if kind == "cube" else [gate, channel]


def current_axes(kind):
    return [gate_axis(), channel_axis(), channel_axis()] if kind == "cube" else [gate_axis(), channel_axis()]


def rail_volts(node, vdd):
    if node in ("VPWR", "VPB"):
        return vdd
    if node in ("VGND", "VNB"):
        return 0.0
    return None


@dataclass
class DeviceTable:
    """One distinct device of a cell (model, parameters, body rail) and how it is swept.

    A cube covers gate, drain and source; a slice has its source on one rail and
    covers gate and drain only.
    """

    name: str
    model: str
    params: tuple
    body: float
    rail: float = None
    users: list = field(default_factory=list)

    @property
    def kind(self):
        return "slice" if self.rail is not None else "cube"

    @property
    def terminals(self):
        return ["g", "d", "s"] if self.kind == "cube" else ["g", "d"]

    def instance(self, number):
        params = " ".join(f"{key}={value:g}" for key, value in self.params)
        return (f"x{self.name}_{number} {self.name}_d{number} {self.name}_g{number} {self.name}_s{number} "
                f"{self.name}_b {self.model} {params}")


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


def stage_chain(stages, related_pin, pin):
    """Stages from the input pin to the output pin, by the shortest gate path."""
    frontier = [(related_pin, [])]
    seen = {related_pin}
    while frontier:
        node, path = frontier.pop(0)
        for stage in stages:
            if node in stage.gates:
                for output in stage.outputs:
                    if output == pin:
                        return path + [(stage, output)]
                    if output not in seen:
                        seen.add(output)
                        frontier.append((output, path + [(stage, output)]))
    raise CharacterizeError(f"no stage path from {related_pin} to {pin}")


def plan_devices(plan):
    """One table a distinct device; a cube only where some use has both channel ends off the rails."""
    used = []
    for use in plan.uses:
        for device in use.branch.devices:
            if device not in used:
                used.append(device)

    groups = {}
    for device in used:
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


def plan_cell(name, cells_path=None, netlist_dir=None, header=None):
    cells_path = Path(cells_path or ROOT / "cells" / "cells.toml")
    netlist_dir = Path(netlist_dir or ROOT / "cells")
    cell = cellfile.load_cells(cells_path).get(name)
    if cell is None:
        raise CharacterizeError(f"{cells_path}: no cell {name}")
    header = header or kit.read_header(kit.kit_paths().liberty)
    netlist = netlist_dir / f"{name}.spice"
    subckt = read_subckt(netlist, name)
    stages = find_stages(subckt, SUPPLIES)
    branches = find_branches(stages, SUPPLIES)
    plan = CellPlan(name, netlist, header.nom_voltage, header.nom_temperature, stages, branches)

    for arc in cellfile.derive_arcs(cell):
        chain = stage_chain(stages, arc.related_pin, arc.pin)
        sides = []
        for sensitisation in arc.sensitisations:
            if sensitisation.side not in sides:
                sides.append(sensitisation.side)
        for side in sides:
            side_values = dict(side)
            model_index = len(plan.arcs)
            plan.arcs.append((arc, side))
            moving_nodes = [arc.related_pin]
            for stage, _ in chain:
                for branch in (item for item in branches if item.stage is stage):
                    moving = [gate for gate in branch.gates if gate in moving_nodes]
                    held = {}
                    for gate in branch.gates:
                        if gate in moving:
                            continue
                        if gate not in side_values:
                            raise CharacterizeError(
                                f"{name}: gate {gate} of {branch.name} is neither moving nor a side input")
                        held[gate] = plan.vdd * side_values[gate]
                    plan.uses.append(BranchUse(f"{arc.related_pin}-{arc.pin}-{side_label(side)}-{branch.name}",
                                               branch, moving, held, model_index))
                moving_nodes += stage.outputs + stage.internal
    plan_devices(plan)
    return plan


def side_label(side):
    return "".join(f"{name}{value}" for name, value in side) or "none"


# Decks

def _values(axis):
    return " ".join(f"{value:.4f}" for value in axis)


def fan(device, charge=False):
    """The device once a gate value, drains and sources on shared buses.

    A charge fan takes the charge grid's gate values, each gate in series with
    one AC source, so that every gate is excited at once.
    """
    gates = charge_axes(device.kind)[0] if charge else gate_axis()
    gate_return = f"{device.name}_gac" if charge else "0"
    excitation = " ac 0" if charge else ""
    lines = [f"* {device.name}: {device.model} {device.kind}, used by "
             + " ".join(item.name for item in device.users)]
    for number, value in enumerate(gates):
        lines.append(device.instance(number))
        lines.append(f"v{device.name}_g{number} {device.name}_g{number} {gate_return} dc {value:.4f}")
        lines.append(f"v{device.name}_d{number} {device.name}_d{number} {device.name}_dbus 0")
        lines.append(f"v{device.name}_s{number} {device.name}_s{number} {device.name}_sbus 0")
    if charge:
        lines.append(f"v{device.name}_gac {device.name}_gac 0 dc 0 ac 0")
    lines.append(f"v{device.name}_b {device.name}_b 0 dc {device.body:g}")
    if device.kind == "cube" and not charge:
        return "\n".join(lines + half_plane_buses(device))
    source = 0.0 if device.rail is None else device.rail
    lines += [f"v{device.name}_dbus {device.name}_dbus 0 dc 0{excitation}",
              f"v{device.name}_sbus {device.name}_sbus 0 dc {source:g}{excitation}"]
    return "\n".join(lines)


def half_plane_buses(device):
    """Drain and source buses as pwl functions of one swept index, along the half-plane path."""
    channel = channel_axis()
    lines = [f"v{device.name}_index {device.name}_index 0 dc 0"]
    for bus, indices in zip(("dbus", "sbus"), half_plane(channel)):
        pairs = [f"{number}, {channel[index]:.4f}" for number, index in enumerate(indices)]
        lines.append(f"b{device.name}_{bus} {device.name}_{bus} 0 v = pwl(v({device.name}_index),")
        for start in range(0, len(pairs), 8):
            last = start + 8 >= len(pairs)
            lines.append("+ " + ", ".join(pairs[start:start + 8]) + (")" if last else ","))
    return lines


def dc_block(device):
    """Drain currents of a slice over one .dc; a cube's drain and source currents over half its plane.

    The devices are symmetric in drain and source, so a cube is swept only with
    the drain at or above the source, and the other half is the mirror image.
    One .dc steps an index along a path through that half plane, so every point
    starts from its neighbour's solution (a .dc a source value started each
    one from scratch and cost a third more).
    """
    low, high = VOLTAGE_RANGE
    count = len(gate_axis())
    if device.kind == "slice":
        currents = " ".join(f"i(v{device.name}_d{number})" for number in range(count))
        return "\n".join([f"* {device.name}", f"dc v{device.name}_dbus {low} {high} {CHANNEL_STEP}",
                          f"wrdata dc_{device.name}.txt {currents}", "destroy all"])
    currents = " ".join(f"i(v{device.name}_d{number}) i(v{device.name}_s{number})" for number in range(count))
    points = half_plane(channel_axis()).shape[1]
    return "\n".join([f"* {device.name}", f"dc v{device.name}_index 0 {points - 1} 1",
                      f"wrdata dc_{device.name}.txt {currents}", "destroy all"])


def forward_pairs(device):
    """Drain and source indices of a cube's charge points, forward mode only, in sweep order.

    Forward mode has the drain at or above the source for an NMOS and at or
    below it for a PMOS. The other half is the mirror image, drain and source
    changing places.
    """
    channel = charge_axes("cube")[1]
    sign = 1.0 if DEVICE_MODELS[device.model] == "n" else -1.0
    return [(drain, source) for drain in range(len(channel)) for source in range(len(channel))
            if sign * (channel[drain] - channel[source]) >= -1e-9]


def ac_block(device):
    """Each terminal excited in turn at every charge point, every instance read from its own sources.

    Where drain and source would meet, they are set 1 mV apart in forward
    mode. At V_ds = 0 BSIM4 gives the channel charge to drain and source by
    its forward or reverse partition as the operating point's last digits fall,
    which moved pin capacitance by 0.6% when only the deck's line order changed.
    """
    axes = charge_axes(device.kind)
    count = len(axes[0])
    forward = FORWARD_VOLTS if DEVICE_MODELS[device.model] == "n" else -FORWARD_VOLTS
    buses = [f"v{device.name}_gac", f"v{device.name}_dbus", f"v{device.name}_sbus"][:len(device.terminals)]
    read = [f"v{device.name}_{terminal}" for terminal in device.terminals]
    currents = " ".join(f"i({source}{number})" for number in range(count) for source in read)
    excitations = []
    for excited, bus in enumerate(buses):
        excitations += [f"  alter {other} ac = {1 if other == bus else 0}" for other in buses]
        excitations += [f"  ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                        f"  wrdata ac_{device.name}_{excited}.txt {currents}", "  destroy all"]

    lines = [f"* {device.name}"]
    if device.kind == "slice":
        drains = [value + forward if abs(value - device.rail) < 1e-9 else value for value in axes[1]]
        lines += [f"foreach drain {_values(drains)}", f"  alter v{device.name}_dbus dc = $drain"]
        lines += excitations + ["end"]
    else:
        channel = axes[1]
        pairs = forward_pairs(device)
        for drain in dict.fromkeys(pair[0] for pair in pairs):
            sources = [channel[source] - forward if source == drain else channel[source]
                       for first, source in pairs if first == drain]
            lines += [f"alter v{device.name}_dbus dc = {channel[drain]:.4f}", f"foreach source {_values(sources)}",
                      f"  alter v{device.name}_sbus dc = $source"]
            lines += excitations + ["end"]
    lines += [f"alter {bus} ac = 0" for bus in buses]
    return "\n".join(lines)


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


def half_plane(axis):
    """Drain and source indices of the swept half of a cube, in sweep order.

    The drain runs up from the diagonal on one source value and back down on
    the next, so that no step of the path moves a bus by more than one grid step.
    """
    pairs = []
    for source in range(len(axis)):
        drains = range(source, len(axis)) if source % 2 == 0 else range(len(axis) - 1, source - 1, -1)
        pairs += [(drain, source) for drain in drains]
    return np.array(pairs).T


def dc_table(device, run_dir):
    """Current each instance delivers into the node at its drain (and source, for a cube)."""
    gates, drains = gate_axis(), channel_axis()
    path = Path(run_dir) / f"dc_{device.name}.txt"
    if device.kind == "slice":
        data = read_rows(path, 1 + len(gates), len(drains))
        if not np.allclose(data[:, 0], drains, atol=1e-6):
            raise CharacterizeError(f"{path}: the drain sweep is not the expected grid")

        # a series source's current flows into its + node, which is the device terminal
        return data[:, 1:].T[..., None].copy()

    drain, source = half_plane(drains)
    data = read_rows(path, 1 + 2 * len(gates), len(drain))
    if not np.array_equal(data[:, 0], np.arange(len(drain))):
        raise CharacterizeError(f"{path}: the index sweep is not the expected half-plane path")
    swept = data[:, 1:].reshape(len(drain), len(gates), 2)
    values = np.zeros((len(gates), len(drains), len(drains), 2))

    # mirror first, drain and source changing places, so the diagonal keeps its own run
    values[:, source, drain, :] = swept.transpose(1, 0, 2)[..., ::-1]
    values[:, drain, source, :] = swept.transpose(1, 0, 2)
    return values


def ac_table(device, run_dir):
    """Charge matrix dQ_i/dV_j over (gate, drain[, source]) on the charge grid."""
    axes = charge_axes(device.kind)
    count = len(device.terminals)
    shape = tuple(len(axis) for axis in axes)
    pairs = forward_pairs(device) if device.kind == "cube" else None
    rows = len(pairs) if pairs else shape[1]
    omega = 2 * math.pi * AC_FREQUENCY
    matrix = np.zeros((rows, shape[0], count, count))
    for excited in range(count):
        path = Path(run_dir) / f"ac_{device.name}_{excited}.txt"
        data = read_rows(path, 1 + 2 * count * shape[0], rows)
        if not np.allclose(data[:, 0], AC_FREQUENCY):
            raise CharacterizeError(f"{path}: the AC frequency column is wrong")
        imaginary = data[:, 2::2].reshape(rows, shape[0], count)
        matrix[:, :, :, excited] = -imaginary / omega
    if device.kind == "slice":
        return np.moveaxis(matrix, 1, 0).copy()

    # mirror first, drain and source changing places, so the diagonal keeps its own run
    drain, source = np.array(pairs).T
    swept = np.moveaxis(matrix, 1, 0)
    values = np.zeros(shape + (count, count))
    swap = [0, 2, 1]
    values[:, source, drain] = swept[..., swap, :][..., :, swap]
    values[:, drain, source] = swept
    return values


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


def _device_terminals(device, table, vdd):
    """Table terminals in order with the net at each: the gate, then drain and source.

    A slice's swept terminal is whichever end is off the rail, because the
    devices are symmetric in drain and source.
    """
    if table.kind == "cube":
        return [("g", device.gate), ("d", device.drain), ("s", device.source)]
    far = device.drain if rail_volts(device.drain, vdd) is None else device.source
    return [("g", device.gate), ("d", far)]


def branch_tables(use, plan, swept):
    """Current into each channel node and the charge matrix of one branch use.

    swept maps each device table's name to its measured current and charge arrays.
    """
    nodes = use.axes
    if len(nodes) > 3:
        raise CharacterizeError(f"{use.label}: {len(nodes)} axes, at most three are supported")
    current_grid = [gate_axis()] * len(use.moving) + [channel_axis()] * len(use.branch.channel)
    kinds = {plan.device_of[device.name].kind for device in use.branch.devices}
    charge_channel = charge_axes("cube" if "cube" in kinds else "slice")[1]
    charge_grid = [charge_axes("slice")[0]] * len(use.moving) + [charge_channel] * len(use.branch.channel)

    current = np.zeros(tuple(len(axis) for axis in current_grid) + (len(use.branch.channel),))
    charge = np.zeros(tuple(len(axis) for axis in charge_grid) + (len(nodes), len(nodes)))
    for device in use.branch.devices:
        table = plan.device_of[device.name]
        measured = swept[table.name]
        terminals = _device_terminals(device, table, plan.vdd)

        # each terminal is a branch axis, a held gate or a rail
        slots, fixed = [], []
        for _, net in terminals:
            if net in nodes:
                slots.append(nodes.index(net))
                fixed.append(None)
            else:
                value = use.held.get(net, rail_volts(net, plan.vdd))
                if value is None:
                    raise CharacterizeError(f"{plan.netlist}:{device.line}: net {net} of {device.name} "
                                            "is neither an axis, a held gate nor a supply")
                slots.append(None)
                fixed.append(value)
        kept = [slot for slot in slots if slot is not None]
        if sorted(kept) != list(range(len(nodes))):
            raise CharacterizeError(f"{plan.netlist}:{device.line}: {device.name} does not reach every "
                                    f"axis of {use.branch.name}")
        order = np.argsort(kept)
        what = f"{use.label} {device.name}"

        # currents: slice the table, then put its axes in branch order
        targets = [current_grid[slot] if slot is not None else value for slot, value in zip(slots, fixed)]
        values = sample(measured.current, current_axes(table.kind), targets, what)
        values = np.transpose(values, list(order) + [values.ndim - 1])
        for number, (_, net) in enumerate(terminals[1:]):
            if net in use.branch.channel:
                current[..., use.branch.channel.index(net)] += values[..., number]

        # charges: the same, then each terminal pair into its node pair
        targets = [charge_grid[slot] if slot is not None else value for slot, value in zip(slots, fixed)]
        values = sample(measured.charge, charge_axes(table.kind), targets, what)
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


@dataclass
class Session:
    """One ngspice session of a cell: every current fan, or every charge fan."""

    plan: CellPlan
    kind: str
    folder: Path
    seconds: float = None
    wall: float = None

    def points(self):
        """Device-points: sweep points times the instances of the swept fan."""
        total = 0
        for device in self.plan.devices:
            if self.kind == "dc" and device.kind == "cube":
                total += len(gate_axis()) * half_plane(channel_axis()).shape[1]
            elif self.kind == "dc":
                total += len(gate_axis()) * len(channel_axis())
            elif device.kind == "cube":
                total += len(device.terminals) * len(charge_axes("cube")[0]) * len(forward_pairs(device))
            else:
                axes = charge_axes(device.kind)
                total += len(device.terminals) * int(np.prod([len(axis) for axis in axes]))
        return total

    def run(self):
        started = time.time()
        if self.kind == "dc":
            fans = "\n\n".join(fan(device) for device in self.plan.devices)
            sweeps = "\n\n".join(dc_block(device) for device in self.plan.devices)
            outputs = [f"dc_{device.name}.txt" for device in self.plan.devices]
            template = "csm_dc.sp"
        else:
            fans = "\n\n".join(fan(device, charge=True) for device in self.plan.devices)
            sweeps = "\n\n".join(ac_block(device) for device in self.plan.devices)
            outputs = [f"ac_{device.name}_{number}.txt"
                       for device in self.plan.devices for number in range(len(device.terminals))]
            template = "csm_ac.sp"
        run_deck(render(template, self.plan, fans, sweeps), self.folder, f"csm_{self.kind}",
                 outputs + ["stamps.txt"])
        self.seconds = session_seconds(self.folder)
        self.wall = time.time() - started
        return self


def describe(plan):
    parts = [f"{device.name} {device.model} "
             + " ".join(f"{key}={value:g}" for key, value in device.params)
             + (" cube" if device.kind == "cube" else f" slice on {device.rail:g} V")
             + f" ({', '.join(item.name for item in device.users)})"
             for device in plan.devices]
    return f"{plan.cell}: {len(plan.devices)} distinct devices: " + "; ".join(parts)


def assemble(plan, swept):
    """Every arc model of a cell from its device tables."""
    models = []
    for model_index, (arc, side) in enumerate(plan.arcs):
        branches = []
        for use in (item for item in plan.uses if item.model_index == model_index):
            current, charge = branch_tables(use, plan, swept)
            branches.append(BranchModel(use.branch.name, use.branch.stage.name, use.branch.polarity,
                                        use.moving, list(use.branch.channel), current, charge, dict(use.held)))
        models.append(ArcModel(plan.cell, arc.related_pin, arc.pin, arc.timing_type, tuple(side),
                               branches, plan.vdd))
    return models


@dataclass
class Swept:
    current: np.ndarray
    charge: np.ndarray


def characterize_cells(names, build_dir=None, workers=None, log=print):
    """Characterise cells with every session in one pool, one thread a run."""
    build_dir = Path(build_dir or ROOT / "build")
    workers = workers or core_count()
    plans = [plan_cell(name) for name in names]
    sessions = []
    for plan in plans:
        log(describe(plan))
        for kind in ("dc", "ac"):
            sessions.append(Session(plan, kind, build_dir / "runs" / f"{plan.cell}-{kind}"))

    # longest sessions first, so the pool ends together
    order = sorted(sessions, key=lambda session: -session.points())
    started = time.time()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(session.run) for session in order]
        for future in as_completed(futures):
            session = future.result()
            points = session.points()
            log(f"{session.plan.cell}: {session.kind.upper()} session, {points} device-points in "
                f"{session.seconds:.1f} s of sweeps ({1e3 * session.seconds / points:.4f} ms a device-point), "
                f"{session.wall:.1f} s wall with model load")
    log(f"characterisation: {len(sessions)} ngspice sessions on {workers} workers, "
        f"{time.time() - started:.1f} s wall")

    results = {}
    costs = {}
    for plan in plans:
        mine = {session.kind: session for session in sessions if session.plan is plan}
        swept = {device.name: Swept(dc_table(device, mine["dc"].folder), ac_table(device, mine["ac"].folder))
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
                          "ms_per_point": 1e3 * session.seconds / session.points(), "wall_seconds": session.wall}
                         for session in mine.values()]}
    _merge_costs(build_dir / "csm" / "costs.json", costs)
    return results


def _merge_costs(path, costs):
    known = json.loads(path.read_text()) if path.is_file() else {}
    known.update(costs)
    path.write_text(json.dumps(known, indent=1) + "\n")


def characterize(name, build_dir=None, log=print):
    return characterize_cells([name], build_dir, log=log)[name]
