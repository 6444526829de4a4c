# Current-source model tables

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

VOLTAGE_RANGE = (-0.8, 2.6)

# Timing type of a model that only gives an input that starts no arc its capacitance
CAPACITANCE = "capacitance"


class RangeExit(Exception):
    def __init__(self, axis, value, low, high):
        super().__init__(f"axis {axis} at {value:.4f} V is outside {low:.3f} to {high:.3f} V")
        self.axis = axis
        self.value = value


class Table:
    """Values on a rectangular grid, read by multilinear interpolation."""

    def __init__(self, axes, values):
        self.axes = [np.asarray(axis, dtype=float) for axis in axes]
        self.values = np.asarray(values, dtype=float)
        if self.values.ndim < len(self.axes):
            raise ValueError(f"values have {self.values.ndim} dimensions for {len(self.axes)} axes")
        for number, axis in enumerate(self.axes):
            if axis.ndim != 1 or len(axis) < 2:
                raise ValueError(f"axis {number} needs at least two points")
            if np.any(np.diff(axis) <= 0):
                raise ValueError(f"axis {number} is not increasing")
            if self.values.shape[number] != len(axis):
                raise ValueError(
                    f"axis {number} has {len(axis)} points, values have {self.values.shape[number]}"
                )
        self.shape_extra = self.values.shape[len(self.axes):]

    @property
    def ndim(self):
        return len(self.axes)

    def _prepare(self):
        if getattr(self, "_ready", False):
            return
        dims = self.ndim
        self._bits = np.array([[(corner >> k) & 1 for k in range(dims)] for corner in range(1 << dims)])
        sizes = [len(axis) for axis in self.axes]
        self._strides = np.array([int(np.prod(sizes[k + 1:])) for k in range(dims)])
        self._offsets = self._bits @ self._strides
        self._low = np.array([axis[0] for axis in self.axes])
        self._high = np.array([axis[-1] for axis in self.axes])
        self._last = np.array(sizes) - 2
        steps = [np.diff(axis) for axis in self.axes]
        self._uniform = all(np.allclose(step, step[0], rtol=1e-9, atol=1e-12) for step in steps)
        self._step = np.array([step[0] for step in steps])
        self._flat = self.values.reshape((int(np.prod(sizes)), -1))
        self._sign = np.where(self._bits == 1, 1.0, -1.0)
        self._ready = True

    def _locate(self, points):
        """Cell index, fraction and width along every axis; outside the grid is an error."""
        self._prepare()
        outside = (points < self._low - 1e-12) | (points > self._high + 1e-12) | ~np.isfinite(points)
        if np.any(outside):
            row, axis = np.argwhere(outside)[0]
            raise RangeExit(int(axis), float(points[row, axis]), self._low[axis], self._high[axis])
        if self._uniform:
            index = np.clip(np.floor((points - self._low) / self._step).astype(int), 0, self._last)
            width = np.broadcast_to(self._step, points.shape)
            fraction = (points - (self._low + index * self._step)) / self._step
        else:
            columns = [np.clip(np.searchsorted(axis, points[:, k], side="right") - 1, 0, len(axis) - 2)
                       for k, axis in enumerate(self.axes)]
            index = np.stack(columns, axis=1)
            lower = np.stack([axis[index[:, k]] for k, axis in enumerate(self.axes)], axis=1)
            upper = np.stack([axis[index[:, k] + 1] for k, axis in enumerate(self.axes)], axis=1)
            width = upper - lower
            fraction = (points - lower) / width
        return index, fraction, width

    def __call__(self, points):
        value, _ = self.evaluate(points, gradient=False)
        return value

    def evaluate(self, points, gradient=True):
        """Interpolated values and, if asked, the gradient along every axis."""
        points = np.asarray(points, dtype=float)
        if points.shape[-1] != self.ndim:
            raise ValueError(f"points have {points.shape[-1]} coordinates, table has {self.ndim} axes")
        batch = points.shape[:-1]
        flat_points = points.reshape(-1, self.ndim)
        index, fraction, width = self._locate(flat_points)

        # gather the 2^n corners of each cell at once
        corners = self._flat[(index @ self._strides)[:, None] + self._offsets]
        factors = np.where(self._bits == 1, fraction[:, None, :], 1.0 - fraction[:, None, :])
        weights = np.prod(factors, axis=2)
        value = np.einsum("wc,wce->we", weights, corners).reshape(batch + self.shape_extra)
        if not gradient:
            return value, None
        grads = []
        for axis in range(self.ndim):
            others = np.ones_like(weights)
            for other in range(self.ndim):
                if other != axis:
                    others = others * factors[:, :, other]
            slope = self._sign[:, axis] / width[:, axis:axis + 1]
            grad = np.einsum("wc,wce->we", slope * others, corners)
            grads.append(grad.reshape(batch + self.shape_extra))
        return value, grads

    def resampled(self, axes):
        """The same multilinear function on a finer grid that holds every line of this one."""
        for mine, theirs in zip(self.axes, axes):
            for value in mine:
                if np.min(np.abs(np.asarray(theirs) - value)) > 1e-9:
                    raise ValueError("the finer grid does not hold every grid line of the table")
        mesh = np.stack(np.meshgrid(*axes, indexing="ij"), axis=-1)
        return Table(axes, self(mesh))


def inside_cells(sources, channels, polarity):
    """Cells of a cube grid over (source end, V_ch) that hold a point with both channel ends inside the range.

    The drain of an NMOS lies V_ch above its source end, that of a PMOS V_ch
    below, so a cell holds such a point when some drain it spans lies inside.
    """
    low, high = VOLTAGE_RANGE[0] - 1e-9, VOLTAGE_RANGE[1] + 1e-9
    sources, channels = np.asarray(sources, dtype=float), np.asarray(channels, dtype=float)
    source_low = np.maximum(sources[:-1], low)[:, None]
    source_high = np.minimum(sources[1:], high)[:, None]
    channel_low = np.maximum(channels[:-1], 0.0)[None, :]
    channel_high = channels[1:][None, :]
    if polarity == "n":
        drain_low, drain_high = source_low + channel_low, source_high + channel_high
    else:
        drain_low, drain_high = source_low - channel_high, source_high - channel_low
    return (source_low <= source_high) & (channel_low <= channel_high) & (drain_low <= high) & (drain_high >= low)


@dataclass
class CubeDevice:
    """One device's tables over its gate, its source end and its channel voltage, forward mode.

    The source end is the lower channel end of an NMOS and the upper one of a
    PMOS, and V_ch = |V_d - V_s|, so the gate-to-source voltage runs along an
    axis and the jump of BSIM4's charge partition where drain and source cross
    lies on the grid line V_ch = 0. The current table gives the current into
    the drain and into the source; the charge table dQ_i/dV_j over the gate,
    the drain and the source. A point the sweeps never reached holds NaN.
    """

    name: str
    polarity: str
    current: Table
    cap: Table

    @property
    def sign(self):
        return 1.0 if self.polarity == "n" else -1.0

    def lookup(self, gate, first, second, gradient=True):
        """Currents into the two channel ends, their gradients along (gate, first, second), charges.

        The ends may come either way round: the one that is the source end by
        its voltage takes the source's values, and on V_ch = 0 the first end
        is the source.
        """
        gate, first, second = np.broadcast_arrays(*(np.asarray(item, dtype=float) for item in
                                                     (gate, first, second)))
        first_is_source = self.sign * (first - second) <= 0
        source = np.where(first_is_source, first, second)
        points = np.stack([gate, source, np.abs(first - second)], axis=-1)
        values, grads = self.current.evaluate(points, gradient)
        caps = self.cap(points)
        if not (np.all(np.isfinite(values)) and np.all(np.isfinite(caps))):
            raise RangeExit(1, float(np.max(np.abs(points[..., 1]))), self.current.axes[1][0],
                            self.current.axes[1][-1])

        # terminal order (gate, drain, source) against end order (gate, first, second)
        swapped = first_is_source[..., None]
        currents = np.where(swapped, values[..., ::-1], values)
        swap = [0, 2, 1]
        caps = np.where(swapped[..., None], caps[..., swap, :][..., :, swap], caps)
        if not gradient:
            return currents, None, caps

        # along the terminals: V_ch = sign (V_d - V_s), and the source axis is V_s
        by_gate = grads[0]
        by_drain = self.sign * grads[2]
        by_source = grads[1] - self.sign * grads[2]
        by_first = np.where(swapped, by_source, by_drain)
        by_second = np.where(swapped, by_drain, by_source)
        ends = [np.where(swapped, grad[..., ::-1], grad) for grad in (by_gate, by_first, by_second)]
        return currents, ends, caps


@dataclass
class CubeUse:
    """Devices of one cube table in a branch: the gate (a node, or held volts) and the two ends.

    An end is a channel node of the branch or a rail in volts. count devices
    of the same table joined the same way add up.
    """

    device: str
    gate: object
    ends: tuple
    count: int = 1


@dataclass
class BranchModel:
    """One branch on one arc: the currents it delivers into its channel nodes, and its charges.

    current and cap hold the devices swept as slices, summed on one grid over
    the branch's nodes (None when every device is a cube); cubes holds the
    devices read from cube tables, one lookup a device in the solver too.
    """

    name: str
    stage: str
    polarity: str
    inputs: list
    channel: list
    current: Table
    cap: Table
    held: dict = field(default_factory=dict)
    cubes: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)

    @property
    def nodes(self):
        return list(self.inputs) + list(self.channel)

    def merged(self):
        """Currents and charges of the slice devices on the current grid, so one lookup serves both."""
        if self.current is None:
            return None
        if getattr(self, "_merged", None) is None:
            cap = self.cap.resampled(self.current.axes)
            count = len(self.nodes)
            values = np.concatenate(
                [self.current.values, cap.values.reshape(cap.values.shape[:count] + (count * count,))],
                axis=-1)
            self._merged = Table(self.current.axes, values)
        return self._merged

    def evaluate(self, points, gradient=True):
        """Channel currents, their gradients and the charge matrix at each point."""
        points = np.asarray(points, dtype=float)
        channel = len(self.channel)
        count = len(self.nodes)
        batch = points.shape[:-1]
        currents = np.zeros(batch + (channel,))
        caps = np.zeros(batch + (count, count))
        grads = [np.zeros(batch + (channel,)) for _ in range(count)] if gradient else None
        merged = self.merged()
        if merged is not None:
            values, merged_grads = merged.evaluate(points, gradient)
            currents += values[..., :channel]
            caps += values[..., channel:].reshape(batch + (count, count))
            if gradient:
                for number, grad in enumerate(merged_grads):
                    grads[number] += grad[..., :channel]
        for use in self.cubes:
            self._add_cube(use, points, currents, grads, caps)
        return currents, grads, caps

    def charges(self, points):
        """The charge matrix alone at each point."""
        return self.evaluate(points, gradient=False)[2]

    def _add_cube(self, use, points, currents, grads, caps):
        nodes = self.nodes
        terminals = [use.gate] + list(use.ends)
        volts = [points[..., nodes.index(item)] if isinstance(item, str) else float(item) for item in terminals]
        values, ends, matrix = self.devices[use.device].lookup(*volts, gradient=grads is not None)
        slots = [nodes.index(item) if isinstance(item, str) else None for item in terminals]
        for end in range(2):
            if slots[1 + end] is None:
                continue
            row = self.channel.index(terminals[1 + end])
            currents[..., row] += use.count * values[..., end]
            if grads is not None:
                for terminal, slot in enumerate(slots):
                    if slot is not None:
                        grads[slot][..., row] += use.count * ends[terminal][..., end]
        for row, row_slot in enumerate(slots):
            for column, column_slot in enumerate(slots):
                if row_slot is not None and column_slot is not None:
                    caps[..., row_slot, column_slot] += use.count * matrix[..., row, column]


@dataclass
class ArcModel:
    """A cell arc under one side state: the branches of its stage chain.

    start gives the volts a settled state is searched from, node by node,
    where the chain holds a latch whose loop the model closes; the other
    nodes start at half the supply.
    """

    cell: str
    related_pin: str
    pin: str
    timing_type: str
    side: tuple
    branches: list
    vdd: float
    start: dict = field(default_factory=dict)

    @property
    def key(self):
        side = "".join(f"{name}{value}" for name, value in self.side) or "none"
        return f"{self.related_pin}-{self.pin}-{side}"

    @property
    def nodes(self):
        """Solver states in chain order, the input pin excluded."""
        nodes = []
        for branch in self.branches:
            for node in branch.channel:
                if node not in nodes:
                    nodes.append(node)
        return nodes


def _save_table(arrays, prefix, table):
    for axis_number, axis in enumerate(table.axes):
        arrays[f"{prefix}_axis{axis_number}"] = axis
    arrays[prefix] = table.values


def _load_table(data, prefix):
    axes = []
    while f"{prefix}_axis{len(axes)}" in data:
        axes.append(data[f"{prefix}_axis{len(axes)}"])
    return Table(axes, data[prefix])


def save_models(path, models):
    """Store a cell's arc models in one .npz file, each cube table once."""
    arrays = {}
    index = []
    devices = {}
    for arc_number, model in enumerate(models):
        branches = []
        for branch_number, branch in enumerate(model.branches):
            prefix = f"a{arc_number}b{branch_number}"
            if branch.current is not None:
                _save_table(arrays, f"{prefix}_current", branch.current)
                _save_table(arrays, f"{prefix}_cap", branch.cap)
            for use in branch.cubes:
                device = branch.devices[use.device]
                if devices.setdefault(device.name, device) is not device:
                    raise ValueError(f"{model.key}: two cube tables named {device.name}")
            branches.append({"name": branch.name, "stage": branch.stage, "polarity": branch.polarity,
                             "inputs": list(branch.inputs), "channel": list(branch.channel),
                             "held": dict(branch.held),
                             "cubes": [{"device": use.device, "gate": use.gate, "ends": list(use.ends),
                                        "count": use.count} for use in branch.cubes]})
        index.append({"cell": model.cell, "related_pin": model.related_pin, "pin": model.pin,
                      "timing_type": model.timing_type, "side": [list(pair) for pair in model.side],
                      "vdd": model.vdd, "start": dict(model.start), "branches": branches})
    for name, device in devices.items():
        _save_table(arrays, f"cube_{name}_current", device.current)
        _save_table(arrays, f"cube_{name}_cap", device.cap)
    arrays["index"] = np.array(json.dumps({"models": index, "cubes": {name: device.polarity
                                                                       for name, device in devices.items()}}))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **arrays)


def load_models(path):
    with np.load(path) as data:
        index = json.loads(str(data["index"]))
        if not isinstance(index, dict) or "cubes" not in index:
            raise ValueError(f"{path}: models in an older layout, without cube tables; characterise the cell again")
        devices = {name: CubeDevice(name, polarity, _load_table(data, f"cube_{name}_current"),
                                    _load_table(data, f"cube_{name}_cap"))
                   for name, polarity in index["cubes"].items()}
        models = []
        for arc_number, entry in enumerate(index["models"]):
            branches = []
            for branch_number, branch in enumerate(entry["branches"]):
                prefix = f"a{arc_number}b{branch_number}"
                merged = f"{prefix}_current" in data
                cubes = [CubeUse(item["device"], item["gate"], tuple(item["ends"]), item["count"])
                         for item in branch["cubes"]]
                branches.append(BranchModel(branch["name"], branch["stage"], branch["polarity"],
                                            branch["inputs"], branch["channel"],
                                            _load_table(data, f"{prefix}_current") if merged else None,
                                            _load_table(data, f"{prefix}_cap") if merged else None,
                                            branch["held"], cubes,
                                            {use.device: devices[use.device] for use in cubes}))
            models.append(ArcModel(entry["cell"], entry["related_pin"], entry["pin"],
                                   entry["timing_type"], tuple(tuple(pair) for pair in entry["side"]),
                                   branches, entry["vdd"], entry.get("start", {})))
    return models
