# Current-source model tables

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

VOLTAGE_RANGE = (-0.8, 2.6)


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


@dataclass
class BranchModel:
    """One branch on one arc: the currents it delivers into its channel nodes, and its charges."""

    name: str
    stage: str
    polarity: str
    inputs: list
    channel: list
    current: Table
    cap: Table
    held: dict = field(default_factory=dict)

    @property
    def nodes(self):
        return list(self.inputs) + list(self.channel)

    def merged(self):
        """Currents and charges on the current grid, so one lookup serves both."""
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
        values, grads = self.merged().evaluate(points, gradient)
        channel = len(self.channel)
        count = len(self.nodes)
        currents = values[..., :channel]
        caps = values[..., channel:].reshape(values.shape[:-1] + (count, count))
        if grads is not None:
            grads = [grad[..., :channel] for grad in grads]
        return currents, grads, caps


@dataclass
class ArcModel:
    """A cell arc under one side state: the branches of its stage chain."""

    cell: str
    related_pin: str
    pin: str
    timing_type: str
    side: tuple
    branches: list
    vdd: float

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


def save_models(path, models):
    """Store a cell's arc models in one .npz file."""
    arrays = {}
    index = []
    for arc_number, model in enumerate(models):
        branches = []
        for branch_number, branch in enumerate(model.branches):
            prefix = f"a{arc_number}b{branch_number}"
            for name in ("current", "cap"):
                table = getattr(branch, name)
                for axis_number, axis in enumerate(table.axes):
                    arrays[f"{prefix}_{name}_axis{axis_number}"] = axis
                arrays[f"{prefix}_{name}"] = table.values
            branches.append({"name": branch.name, "stage": branch.stage, "polarity": branch.polarity,
                             "inputs": list(branch.inputs), "channel": list(branch.channel),
                             "held": dict(branch.held)})
        index.append({"cell": model.cell, "related_pin": model.related_pin, "pin": model.pin,
                      "timing_type": model.timing_type, "side": [list(pair) for pair in model.side],
                      "vdd": model.vdd, "branches": branches})
    arrays["index"] = np.array(json.dumps(index))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **arrays)


def load_models(path):
    with np.load(path) as data:
        index = json.loads(str(data["index"]))
        models = []
        for arc_number, entry in enumerate(index):
            branches = []
            for branch_number, branch in enumerate(entry["branches"]):
                prefix = f"a{arc_number}b{branch_number}"
                tables = {}
                for name in ("current", "cap"):
                    axes = []
                    while f"{prefix}_{name}_axis{len(axes)}" in data:
                        axes.append(data[f"{prefix}_{name}_axis{len(axes)}"])
                    tables[name] = Table(axes, data[f"{prefix}_{name}"])
                branches.append(BranchModel(branch["name"], branch["stage"], branch["polarity"],
                                            branch["inputs"], branch["channel"], tables["current"],
                                            tables["cap"], branch["held"]))
            models.append(ArcModel(entry["cell"], entry["related_pin"], entry["pin"],
                                   entry["timing_type"], tuple(tuple(pair) for pair in entry["side"]),
                                   branches, entry["vdd"]))
    return models
