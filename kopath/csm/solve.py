# Stage-chain solver

import math
import time
from collections import namedtuple
from dataclasses import dataclass, field

from pathlib import Path

import numpy as np
from numba import njit
from numba.core.caching import CacheImpl, InTreeCacheLocator

from kopath.csm.model import VOLTAGE_RANGE, ArcModel, BranchModel, RangeExit, Table
from kopath.tristate import PULL_OHMS

# Project checkout whose build folder holds the compiled core
CHECKOUT = Path(__file__).resolve().parent.parent.parent


class BuildCacheLocator(InTreeCacheLocator):
    """numba's cache of the compiled core under the checkout's build/numba instead of __pycache__.

    Sign-off's fault copies of the project carry build/ but no __pycache__,
    and numba keys its cache by the source's text, not its path, so a copy
    finds the core its original compiled instead of spending about 20 s on
    it in every command. An installed package has no checkout and keeps
    numba's own places.
    """

    def __init__(self, py_func, py_file):
        super().__init__(py_func, py_file)
        self._cache_path = str(CHECKOUT / "build" / "numba")

    @classmethod
    def from_function(cls, py_func, py_file):
        if not (CHECKOUT / "pyproject.toml").is_file() or Path(py_file).resolve() != Path(__file__).resolve():
            return None
        return super().from_function(py_func, py_file)


CacheImpl._locator_classes.insert(0, BuildCacheLocator)

# Faults the compiled core hands back instead of raising, as [code, branch, axis, volts]
NO_FAULT = 0
TABLE_EDGE = 1
NO_SETTLED_STATE = 2
SETTLED_ON_EDGE = 3

# Failures a waveform's result carries
NO_FAILURE = 0
RANGE_FAILURE = 1
STEP_LIMIT_FAILURE = 2

DC_STEP_LIMIT = 400
DC_NEWTON_LIMIT = 20
MAX_AXES = 3

# Capacitance of every node in the settling pseudo-transient, in farads
DC_CAPACITANCE = 1e-15


@dataclass
class Waveform:
    """Piecewise-linear voltage at the input pin."""

    times: np.ndarray
    volts: np.ndarray

    def __post_init__(self):
        self.times = np.asarray(self.times, dtype=float)
        self.volts = np.asarray(self.volts, dtype=float)
        if self.times.ndim != 1 or self.times.shape != self.volts.shape or len(self.times) < 2:
            raise ValueError("a waveform needs matching time and voltage points")
        if np.any(np.diff(self.times) <= 0):
            raise ValueError("waveform times must increase")


def ramp(start, full_swing_time, v_from, v_to):
    return Waveform([0.0, start, start + full_swing_time], [v_from, v_from, v_to])


@dataclass(frozen=True)
class PiLoad:
    """C_near at the output pin, a resistor to the far node, and C_far at the far node."""

    near: float
    resistance: float
    far: float

    def __post_init__(self):
        for name in ("near", "resistance", "far"):
            value = getattr(self, name)
            try:
                number = float(value)
            except (TypeError, ValueError):
                raise ValueError(f"pi load {name} {value!r} is not a number") from None
            if not (math.isfinite(number) and number > 0):
                raise ValueError(f"pi load {name} must be positive and finite, not {value!r}")
            object.__setattr__(self, name, number)


@dataclass
class Options:
    lte_volts: float = 5e-5
    max_step_volts: float = 0.02
    min_step: float = 1e-16
    max_step: float = 2e-11
    first_step: float = 1e-14
    newton_volts: float = 1e-7
    newton_limit: int = 30
    step_limit: int = 60000
    exit_step: float = 1e-15
    settle_fraction: float = 0.002


@dataclass
class Result:
    times: np.ndarray
    nodes: dict
    input: np.ndarray
    failure: dict = None
    steps: int = 0
    far: np.ndarray = None

    @property
    def ok(self):
        return self.failure is None


# Columns of a packed branch; the last four hold one entry an axis
AXIS_COUNT = 0
CHANNEL_START = 1
CHANNEL_COUNT = 2
VALUE_START = 3
VALUE_WIDTH = 4
AXIS_SLOT = 5
AXIS_START = AXIS_SLOT + MAX_AXES
AXIS_LENGTH = AXIS_START + MAX_AXES
AXIS_STRIDE = AXIS_LENGTH + MAX_AXES
COLUMNS = AXIS_STRIDE + MAX_AXES

# Rows of the lookup's position array: where a point lies in its cell
FRACTION = 0
SLOPE = 1

# Columns of a packed cube device: the slots of its gate and its two channel
# ends (a state, PIN_SLOT for the input pin, FIXED_SLOT for held or rail
# volts), its polarity's sign, and its current and charge tables
CUBE_SLOT = 0
CUBE_SIGN = 3
CUBE_TABLE = 4
CUBE_COLUMNS = 6
PIN_SLOT = -1
FIXED_SLOT = -2

# Columns of a packed cube table: three axes, then where its values start and how many a point
TABLE_START = 0
TABLE_LENGTH = 3
TABLE_STRIDE = 6
TABLE_VALUES = 9
TABLE_WIDTH = 10
TABLE_COLUMNS = 11

# Flat form of a model's branches, as the compiled core reads it
Packed = namedtuple("Packed", [
    "branches",       # one row a branch, in the columns above; an axis slot is -1 for the input pin
    "channel_slots",  # state index of every channel node, branch after branch
    "axes",           # every table axis, one after another
    "values",         # every merged table, flattened in C order
    "size",           # solver states
    "output_slot",    # state index of the output pin
    "cubes",          # one row a cube device use, in the cube columns above
    "cube_volts",     # fixed volts of its gate and ends where the slot says so, then its device count
    "cube_tables",    # one row a cube table, in the table columns above
    "cube_axes",      # every cube table axis, one after another
    "cube_values",    # every cube table, flattened in C order
])

Settings = namedtuple("Settings", [
    "lte_volts", "max_step_volts", "min_step", "max_step", "first_step", "newton_volts",
    "newton_limit", "step_limit", "exit_step", "settle_volts", "low", "high", "vdd",
])


@dataclass
class _Packing:
    """A model's packed tables, its state names, what each packed row stands for, and its settled states."""

    nodes: list
    packed: Packed
    merged: list = field(default_factory=list)
    cubes: list = field(default_factory=list)
    settled: dict = field(default_factory=dict)


def _slot(item, model, nodes):
    """A cube terminal's slot: a state, the input pin, or fixed volts."""
    if not isinstance(item, str):
        return FIXED_SLOT
    if item == model.related_pin:
        return PIN_SLOT
    if item in nodes:
        return nodes.index(item)
    raise ValueError(f"{model.key}: cube terminal {item} is neither the pin, a state nor fixed volts")


def _pack_cubes(model, nodes):
    """Every cube device use as rows, each distinct table packed once."""
    uses = [(branch, use) for branch in model.branches for use in branch.cubes]
    rows = np.zeros((len(uses), CUBE_COLUMNS), dtype=np.int64)
    volts = np.zeros((len(uses), 4))
    tables, table_rows, axes, values = {}, [], [], []
    axis_total, value_total = 0, 0
    for row, (branch, use) in enumerate(uses):
        device = branch.devices[use.device]
        for number, item in enumerate([use.gate] + list(use.ends)):
            rows[row, CUBE_SLOT + number] = _slot(item, model, nodes)
            volts[row, number] = 0.0 if isinstance(item, str) else float(item)
        volts[row, 3] = use.count
        rows[row, CUBE_SIGN] = 1 if device.polarity == "n" else -1
        for which, table in enumerate((device.current, device.cap)):
            if id(table) not in tables:
                if table.ndim != 3:
                    raise ValueError(f"{device.name}: a cube table needs three axes, not {table.ndim}")
                entry = np.zeros(TABLE_COLUMNS, dtype=np.int64)
                sizes = [len(axis) for axis in table.axes]
                for number, axis in enumerate(table.axes):
                    entry[TABLE_START + number] = axis_total
                    entry[TABLE_LENGTH + number] = len(axis)
                    entry[TABLE_STRIDE + number] = int(np.prod(sizes[number + 1:]))
                    axes.append(axis)
                    axis_total += len(axis)
                entry[TABLE_VALUES] = value_total
                entry[TABLE_WIDTH] = int(np.prod(table.values.shape[3:]))
                values.append(table.values.reshape(-1))
                value_total += table.values.size
                tables[id(table)] = len(table_rows)
                table_rows.append(entry)
            rows[row, CUBE_TABLE + which] = tables[id(table)]
    table_array = np.array(table_rows, dtype=np.int64).reshape(-1, TABLE_COLUMNS)
    flat_axes = np.concatenate(axes) if axes else np.zeros(0)
    flat_values = np.concatenate(values) if values else np.zeros(0)
    return (rows, volts, table_array, np.ascontiguousarray(flat_axes, dtype=np.float64),
            np.ascontiguousarray(flat_values, dtype=np.float64), [f"{branch.name} {use.device}"
                                                                  for branch, use in uses])


def _pack(model):
    """The model's tables as flat arrays, kept on the model after the first call."""
    cached = getattr(model, "_packing", None)
    if cached is not None:
        return cached
    nodes = model.nodes
    if model.pin not in nodes:
        raise ValueError(f"{model.key}: no branch drives the output pin {model.pin}")
    merged = [branch for branch in model.branches if branch.current is not None]
    branches = np.zeros((len(merged), COLUMNS), dtype=np.int64)
    channel_slots, axes, values = [], [], []
    axis_total, value_total = 0, 0

    for row, branch in zip(branches, merged):
        table = branch.merged()
        if not 1 <= table.ndim <= MAX_AXES or table.ndim != len(branch.nodes):
            raise ValueError(f"{branch.name}: {table.ndim} table axes for {len(branch.nodes)} nodes")
        row[AXIS_COUNT] = table.ndim

        # place each axis: the input pin or a solver state
        sizes = [len(axis) for axis in table.axes]
        for number, (name, axis) in enumerate(zip(branch.nodes, table.axes)):
            if name == model.related_pin:
                row[AXIS_SLOT + number] = -1
            elif name in nodes:
                row[AXIS_SLOT + number] = nodes.index(name)
            else:
                raise ValueError(f"{branch.name} axis {name} is neither the pin nor a state")
            row[AXIS_START + number] = axis_total
            row[AXIS_LENGTH + number] = len(axis)
            row[AXIS_STRIDE + number] = int(np.prod(sizes[number + 1:]))
            axes.append(axis)
            axis_total += len(axis)

        # channel nodes and merged values
        row[CHANNEL_START] = len(channel_slots)
        row[CHANNEL_COUNT] = len(branch.channel)
        channel_slots += [nodes.index(name) for name in branch.channel]
        width = len(branch.channel) + table.ndim ** 2
        if table.values.size != int(np.prod(sizes)) * width:
            raise ValueError(f"{branch.name}: merged table is not {width} values a point")
        row[VALUE_START] = value_total
        row[VALUE_WIDTH] = width
        values.append(table.values.reshape(-1))
        value_total += table.values.size

    cubes, cube_volts, cube_tables, cube_axes, cube_values, cube_names = _pack_cubes(model, nodes)
    packed = Packed(branches, np.array(channel_slots, dtype=np.int64),
                    np.ascontiguousarray(np.concatenate(axes) if axes else np.zeros(0), dtype=np.float64),
                    np.ascontiguousarray(np.concatenate(values) if values else np.zeros(0), dtype=np.float64),
                    len(nodes), nodes.index(model.pin), cubes, cube_volts, cube_tables, cube_axes, cube_values)

    # drop the merged copies, which every worker would otherwise keep
    for branch in merged:
        branch._merged = None
    model._packing = _Packing(nodes, packed, [branch.name for branch in merged], cube_names)
    return model._packing


@njit(cache=True)
def _cell(axes, start, length, value, guess):
    """Lowest grid index of the cell holding value: the guess if it holds, else by binary search."""
    if ((guess == 0 or axes[start + guess] <= value)
            and (guess == length - 2 or value < axes[start + guess + 1])):
        return guess
    low = 0
    high = length - 1
    while high - low > 1:
        middle = (low + high) // 2
        if axes[start + middle] <= value:
            low = middle
        else:
            high = middle
    return low


@njit(cache=True)
def _assemble(packed, voltages, pin, current, matrix, coupling, jacobian, last_cells, position, reading,
              cube_last, cube_reading, fault):
    """Net current F, charge matrix M, input coupling B and dF/dV at one state.

    Each branch's merged table is read by multilinear interpolation: values
    land in reading[0] and the current's gradient along each state axis in the
    rows below it.  The last cell found along each axis, kept in last_cells, is
    tried first, since Newton iterates rarely leave it.  The lookup is written
    out here rather than called: numba counts references to every array a call
    passes, which made a called lookup markedly slower.

    Each cube device is then read from its own tables over the gate, the
    source end and V_ch, its ends taken either way round by their voltages,
    the current table with its gradient and the charge table without.
    """
    branches = packed.branches
    channel_slots = packed.channel_slots
    axes = packed.axes
    table = packed.values
    current[:] = 0.0
    matrix[:, :] = 0.0
    coupling[:] = 0.0
    jacobian[:, :] = 0.0

    for branch in range(len(branches)):
        axis_count = branches[branch, AXIS_COUNT]
        channels = branches[branch, CHANNEL_COUNT]
        width = branches[branch, VALUE_WIDTH]
        first = branches[branch, CHANNEL_START]

        # locate the cell along every axis
        origin = branches[branch, VALUE_START]
        for axis in range(axis_count):
            slot = branches[branch, AXIS_SLOT + axis]
            value = pin if slot < 0 else voltages[slot]
            start = branches[branch, AXIS_START + axis]
            length = branches[branch, AXIS_LENGTH + axis]
            if not (axes[start] - 1e-12 <= value <= axes[start + length - 1] + 1e-12):
                fault[0] = TABLE_EDGE
                fault[1] = branch
                fault[2] = axis
                fault[3] = value
                return False
            index = _cell(axes, start, length, value, last_cells[branch, axis])
            last_cells[branch, axis] = index
            lower = axes[start + index]
            span = axes[start + index + 1] - lower
            position[FRACTION, axis] = (value - lower) / span
            position[SLOPE, axis] = 1.0 / span
            origin += index * branches[branch, AXIS_STRIDE + axis] * width

        # weigh the cell's corners
        for row in range(axis_count + 1):
            for entry in range(width):
                reading[row, entry] = 0.0
        for corner in range(1 << axis_count):
            offset = origin
            weight = 1.0
            for axis in range(axis_count):
                if (corner >> axis) & 1:
                    offset += branches[branch, AXIS_STRIDE + axis] * width
                    weight *= position[FRACTION, axis]
                else:
                    weight *= 1.0 - position[FRACTION, axis]

            # index the table unsigned: numba's wraparound of a negative index
            # would make LLVM gather the row element by element, slow on x86
            row = np.uint64(offset)
            for entry in range(width):
                reading[0, entry] += weight * table[row + np.uint64(entry)]
            for axis in range(axis_count):
                if branches[branch, AXIS_SLOT + axis] < 0:
                    continue
                slope = position[SLOPE, axis] if (corner >> axis) & 1 else -position[SLOPE, axis]
                for other in range(axis_count):
                    if other != axis:
                        fraction = position[FRACTION, other]
                        slope *= fraction if (corner >> other) & 1 else 1.0 - fraction
                for entry in range(channels):
                    reading[1 + axis, entry] += slope * table[row + np.uint64(entry)]

        # add currents into the channel nodes
        for number in range(channels):
            slot = channel_slots[first + number]
            current[slot] += reading[0, number]
            for axis in range(axis_count):
                axis_slot = branches[branch, AXIS_SLOT + axis]
                if axis_slot >= 0:
                    jacobian[slot, axis_slot] += reading[1 + axis, number]

        # add charges, the input pin's column apart
        for row in range(axis_count):
            row_slot = branches[branch, AXIS_SLOT + row]
            if row_slot < 0:
                continue
            for column in range(axis_count):
                column_slot = branches[branch, AXIS_SLOT + column]
                cap = reading[0, channels + row * axis_count + column]
                if column_slot < 0:
                    coupling[row_slot] += cap
                else:
                    matrix[row_slot, column_slot] += cap

    cubes = packed.cubes
    cube_tables = packed.cube_tables
    cube_axes = packed.cube_axes
    cube_values = packed.cube_values
    for element in range(len(cubes)):
        sign = float(cubes[element, CUBE_SIGN])
        count = packed.cube_volts[element, 3]

        # volts at the gate and both ends, then which end is the source
        for terminal in range(3):
            slot = cubes[element, CUBE_SLOT + terminal]
            if slot >= 0:
                position[FRACTION, terminal] = voltages[slot]
            elif slot == PIN_SLOT:
                position[FRACTION, terminal] = pin
            else:
                position[FRACTION, terminal] = packed.cube_volts[element, terminal]
        gate_volts = position[FRACTION, 0]
        first_volts = position[FRACTION, 1]
        second_volts = position[FRACTION, 2]
        source = 1 if sign * (first_volts - second_volts) <= 0.0 else 2
        drain = 3 - source
        coordinates = (gate_volts, first_volts if source == 1 else second_volts, abs(first_volts - second_volts))

        # the current table with its gradient, then the charge table
        for which in range(2):
            table_row = cubes[element, CUBE_TABLE + which]
            width = cube_tables[table_row, TABLE_WIDTH]
            origin = cube_tables[table_row, TABLE_VALUES]
            for axis in range(3):
                value = coordinates[axis]
                start = cube_tables[table_row, TABLE_START + axis]
                length = cube_tables[table_row, TABLE_LENGTH + axis]
                if not (cube_axes[start] - 1e-12 <= value <= cube_axes[start + length - 1] + 1e-12):
                    fault[0] = TABLE_EDGE
                    fault[1] = len(branches) + element
                    fault[2] = axis
                    fault[3] = value
                    return False
                index = _cell(cube_axes, start, length, value, cube_last[element, which, axis])
                cube_last[element, which, axis] = index
                lower = cube_axes[start + index]
                span = cube_axes[start + index + 1] - lower
                position[FRACTION, axis] = (value - lower) / span
                position[SLOPE, axis] = 1.0 / span
                origin += index * cube_tables[table_row, TABLE_STRIDE + axis] * width
            base = 4 * which
            for row in range(4):
                for entry in range(width):
                    cube_reading[base + row, entry] = 0.0
            for corner in range(8):
                offset = origin
                weight = 1.0
                for axis in range(3):
                    if (corner >> axis) & 1:
                        offset += cube_tables[table_row, TABLE_STRIDE + axis] * width
                        weight *= position[FRACTION, axis]
                    else:
                        weight *= 1.0 - position[FRACTION, axis]
                row = np.uint64(offset)
                for entry in range(width):
                    cube_reading[base, entry] += weight * cube_values[row + np.uint64(entry)]
                if which == 1:
                    continue
                for axis in range(3):
                    slope = position[SLOPE, axis] if (corner >> axis) & 1 else -position[SLOPE, axis]
                    for other in range(3):
                        if other != axis:
                            fraction = position[FRACTION, other]
                            slope *= fraction if (corner >> other) & 1 else 1.0 - fraction
                    for entry in range(width):
                        cube_reading[1 + axis, entry] += slope * cube_values[row + np.uint64(entry)]

            # a corner the sweeps never reached holds NaN
            if not np.isfinite(cube_reading[base, 0]):
                fault[0] = TABLE_EDGE
                fault[1] = len(branches) + element
                fault[2] = 2
                fault[3] = coordinates[2]
                return False

        # currents into the drain and the source, with their gradients along the terminals
        gate_slot = cubes[element, CUBE_SLOT]
        drain_slot = cubes[element, CUBE_SLOT + drain]
        source_slot = cubes[element, CUBE_SLOT + source]
        for entry in range(2):
            slot = drain_slot if entry == 0 else source_slot
            if slot < 0:
                continue
            current[slot] += count * cube_reading[0, entry]
            if gate_slot >= 0:
                jacobian[slot, gate_slot] += count * cube_reading[1, entry]
            if source_slot >= 0:
                jacobian[slot, source_slot] += count * (cube_reading[2, entry] - sign * cube_reading[3, entry])
            if drain_slot >= 0:
                jacobian[slot, drain_slot] += count * sign * cube_reading[3, entry]

        # charges over (gate, drain, source), the input pin's column apart
        for row in range(3):
            row_slot = cubes[element, CUBE_SLOT + (0 if row == 0 else (drain if row == 1 else source))]
            if row_slot < 0:
                continue
            for column in range(3):
                column_slot = cubes[element, CUBE_SLOT + (0 if column == 0 else (drain if column == 1 else source))]
                cap = count * cube_reading[4, 3 * row + column]
                if column_slot >= 0:
                    matrix[row_slot, column_slot] += cap
                elif column_slot == PIN_SLOT:
                    coupling[row_slot] += cap
    return True


@njit(cache=True)
def _linear_solve(system, right, answer):
    """Dense LU with partial pivoting; system and right are overwritten."""
    size = len(right)
    for column in range(size):
        # swap in the largest pivot
        pivot = column
        for row in range(column + 1, size):
            if abs(system[row, column]) > abs(system[pivot, column]):
                pivot = row
        if pivot != column:
            for k in range(size):
                system[column, k], system[pivot, k] = system[pivot, k], system[column, k]
            right[column], right[pivot] = right[pivot], right[column]

        # eliminate below the pivot
        for row in range(column + 1, size):
            factor = system[row, column] / system[column, column]
            for k in range(column + 1, size):
                system[row, k] -= factor * system[column, k]
            right[row] -= factor * right[column]

    # substitute back
    for row in range(size - 1, -1, -1):
        total = right[row]
        for k in range(row + 1, size):
            total -= system[row, k] * answer[k]
        answer[row] = total / system[row, row]


@njit(cache=True)
def _copy(target, source):
    """Element by element: a slice assignment makes numba compile its shape error text, seconds more."""
    for i in range(len(source)):
        target[i] = source[i]


@njit(cache=True)
def _work(packed):
    """The lookup's work arrays: last cells, fractions and inverse widths, values and gradients.

    A cube's reading takes rows 0 to 3 for its current and gradients, row 4 for its charges.
    """
    width = 0
    for branch in range(len(packed.branches)):
        width = max(width, packed.branches[branch, VALUE_WIDTH])
    last_cells = np.zeros((len(packed.branches), MAX_AXES), dtype=np.int64)
    cube_last = np.zeros((len(packed.cubes), 2, 3), dtype=np.int64)
    return (last_cells, np.empty((2, MAX_AXES)), np.empty((1 + MAX_AXES, max(width, 1))), cube_last,
            np.empty((8, 9)))


@njit(cache=True)
def _newton_arrays(size):
    """Current, charge matrix, input coupling, Jacobian, system, right side and update of one state."""
    return (np.empty(size), np.empty((size, size)), np.empty(size), np.empty((size, size)),
            np.empty((size, size)), np.empty(size), np.empty(size))


@njit(cache=True)
def _add_pull(voltages, current, jacobian, output, conductance, rail):
    """Current of a pull resistor from the output pin to a rail, with its gradient."""
    current[output] -= conductance * (voltages[output] - rail)
    jacobian[output, output] -= conductance


@njit(cache=True)
def _dc_state(packed, pin, settings, hold, pull_conductance, pull_volts, start):
    """Settled state for a fixed input, by backward Euler with growing steps.

    A stack has several unknowns and a node between two off devices is set
    only by leakage, so a pseudo-transient is used rather than a root search.
    Every node gets the same fixed capacitance there instead of the model's
    charge matrix, which does not move the settled state and keeps a model
    whose matrix is far from diagonal from throwing the settling off.
    A hold that is not NaN keeps the output pin at those volts while every
    other state settles; a pull conductance joins the output to pull volts.
    Each state starts at its start volts, or at half the supply where they
    are NaN, so that a latch settles on the side it is stored on.
    Returns the state and a fault that stops the solve.
    """
    size = packed.size
    output = packed.output_slot
    held = not np.isnan(hold)
    fault = np.zeros(4)
    last_cells, position, reading, cube_last, cube_reading = _work(packed)
    voltages = np.full(size, 0.5 * settings.vdd)
    for i in range(size):
        if not np.isnan(start[i]):
            voltages[i] = start[i]
    if held:
        voltages[output] = hold
    current, matrix, coupling, jacobian, system, right, delta = _newton_arrays(size)
    old = np.empty(size)
    step = 1e-13
    settled = False

    for _ in range(DC_STEP_LIMIT):
        _copy(old, voltages)
        for _ in range(DC_NEWTON_LIMIT):
            if not _assemble(packed, voltages, pin, current, matrix, coupling, jacobian, last_cells, position,
                             reading, cube_last, cube_reading, fault):
                return voltages, fault
            if pull_conductance > 0.0:
                _add_pull(voltages, current, jacobian, output, pull_conductance, pull_volts)

            # solve C (V - V_old) - h F = 0 for the update
            for i in range(size):
                right[i] = step * current[i] - DC_CAPACITANCE * (voltages[i] - old[i])
                for j in range(size):
                    system[i, j] = -step * jacobian[i, j]
                system[i, i] += DC_CAPACITANCE

            # a held output does not move
            if held:
                for j in range(size):
                    system[output, j] = 0.0
                system[output, output] = 1.0
                right[output] = 0.0
            _linear_solve(system, right, delta)

            # keep the iterate inside the tables; a smaller step follows if it had to be held
            small = True
            for i in range(size):
                voltages[i] = min(max(voltages[i] + delta[i], settings.low), settings.high)
                small = small and abs(delta[i]) < 1e-9
            if small:
                break

        moved = 0.0
        for i in range(size):
            moved = max(moved, abs(voltages[i] - old[i]))
        if moved < 1e-7 and step >= 1e-3:
            settled = True
            break
        step = min(step * 3.0, 1.0) if moved < 0.1 else step * 0.5

    if not settled:
        fault[0] = NO_SETTLED_STATE
        fault[3] = pin
        return voltages, fault
    for i in range(size):
        if voltages[i] <= settings.low + 1e-6 or voltages[i] >= settings.high - 1e-6:
            fault[0] = SETTLED_ON_EDGE
            fault[3] = pin
    return voltages, fault


@njit(cache=True)
def _input_at(times, volts, moment):
    """Input voltage of the piecewise-linear waveform at one moment."""
    last = len(times) - 1
    index = -1
    for k in range(len(times)):
        if times[k] <= moment:
            index += 1
    index = min(max(index, 0), last)
    following = min(index + 1, last)
    t0, t1 = times[index], times[following]
    if t1 <= t0:
        return volts[index]
    share = min(max((moment - t0) / (t1 - t0), 0.0), 1.0)
    return volts[index] + share * (volts[following] - volts[index])


@njit(cache=True)
def _next_breakpoint(times, moment):
    following = np.inf
    for k in range(len(times)):
        if times[k] > moment * (1 + 1e-12) + 1e-21:
            following = min(following, times[k])
    return following


@njit(cache=True)
def _add_resistor(voltages, current, jacobian, output, far_node, conductance):
    """Current of the pi load's resistor into the output pin and the far node, with its gradient."""
    flow = conductance * (voltages[output] - voltages[far_node])
    current[output] -= flow
    current[far_node] += flow
    jacobian[output, output] -= conductance
    jacobian[output, far_node] += conductance
    jacobian[far_node, output] += conductance
    jacobian[far_node, far_node] -= conductance


@njit(cache=True)
def _transient(packed, times, volts, load, conductance, far_load, stop_time, settings, start_state,
               final_state, pull_conductance, pull_volts):
    """One waveform into its load, from its start state until the output pin settles.

    A lumped load is load at the output pin.  A pi load has one more state
    after the model's, the far node, with far_load on it and the conductance
    between it and the output pin.  A pull conductance joins the output pin
    to pull volts.  Returns the accepted times, states and
    input voltages, the step count, the failure with its node, time and volts,
    and a fault that stops the solve outright.
    """
    size = len(start_state)
    tabled = packed.size
    output = packed.output_slot
    far_node = tabled if size > tabled else -1
    fault = np.zeros(4)
    last_cells, position, reading, cube_last, cube_reading = _work(packed)
    moment = times[0]
    pin = _input_at(times, volts, moment)
    voltages = start_state.copy()

    # accepted points, grown by doubling
    capacity = 1024
    kept_times = np.empty(capacity)
    kept_states = np.empty((capacity, size))
    kept_pins = np.empty(capacity)
    kept = 1
    kept_times[0] = moment
    _copy(kept_states[0], voltages)
    kept_pins[0] = pin

    # history for the truncation error
    past_times = np.full(3, moment)
    past_states = np.empty((3, size))
    for k in range(3):
        _copy(past_states[k], voltages)
    filled = 1

    current, matrix, coupling, jacobian, system, right, delta = _newton_arrays(size)
    current_next = np.empty(size)
    matrix_next = np.empty((size, size))
    coupling_next = np.empty(size)
    new = np.empty(size)
    if not _assemble(packed, voltages, pin, current, matrix, coupling, jacobian, last_cells, position,
                     reading, cube_last, cube_reading, fault):
        return kept_times[:1], kept_states[:1], kept_pins[:1], 0, 0, 0, 0.0, 0.0, fault
    if far_node >= 0:
        _add_resistor(voltages, current, jacobian, output, far_node, conductance)
    if pull_conductance > 0.0:
        _add_pull(voltages, current, jacobian, output, pull_conductance, pull_volts)

    step = settings.first_step
    steps = 0
    failure = NO_FAILURE
    exit_node = 0
    exit_time = 0.0
    exit_volts = 0.0
    while True:
        # land exactly on input breakpoints
        breakpoint = _next_breakpoint(times, moment)
        trial = max(min(step, breakpoint - moment), settings.min_step)
        target = moment + trial
        pin_next = _input_at(times, volts, target)

        # Newton on the trapezoidal step
        _copy(new, voltages)
        converged = False
        left = False
        leaving_node = 0
        leaving_volts = 0.0
        for _ in range(settings.newton_limit):
            # hold an iterate that leaves the tables; a smaller step decides
            for i in range(tabled):
                if not (settings.low <= new[i] <= settings.high):
                    left = True
                    leaving_node = i
                    leaving_volts = new[i]
                    break
            if left:
                _copy(new, voltages)
                break
            if not _assemble(packed, new, pin_next, current_next, matrix_next, coupling_next, jacobian,
                             last_cells, position, reading, cube_last, cube_reading, fault):
                return (kept_times[:kept], kept_states[:kept], kept_pins[:kept], steps, failure,
                        exit_node, exit_time, exit_volts, fault)
            if far_node >= 0:
                _add_resistor(new, current_next, jacobian, output, far_node, conductance)
            if pull_conductance > 0.0:
                _add_pull(new, current_next, jacobian, output, pull_conductance, pull_volts)
            converged = True
            for i in range(size):
                total = (0.5 * (coupling[i] + coupling_next[i]) * (pin_next - pin)
                         - 0.5 * trial * (current[i] + current_next[i]))
                for j in range(size):
                    charge = 0.5 * (matrix[i, j] + matrix_next[i, j])
                    if i == output and j == output:
                        charge += load
                    elif i == far_node and j == far_node:
                        charge += far_load
                    total += charge * (new[j] - voltages[j])
                    system[i, j] = charge - 0.5 * trial * jacobian[i, j]
                right[i] = -total
            _linear_solve(system, right, delta)
            for i in range(size):
                new[i] += delta[i]
                converged = converged and abs(delta[i]) < settings.newton_volts
            if converged:
                break
        exited = left and trial <= settings.exit_step

        # truncation error from the third divided difference
        error = 0.0
        if filled >= 3:
            t0, t1, t2 = past_times[0], past_times[1], past_times[2]
            largest = 0.0
            for i in range(size):
                d01 = (past_states[1, i] - past_states[0, i]) / (t1 - t0)
                d12 = (past_states[2, i] - past_states[1, i]) / (t2 - t1)
                d23 = (new[i] - past_states[2, i]) / (target - t2)
                d012 = (d12 - d01) / (t2 - t0)
                d123 = (d23 - d12) / (target - t1)
                d0123 = abs((d123 - d012) / (target - t0))
                largest = max(largest, d0123) if np.isfinite(d0123) else np.inf
            error = largest * trial ** 3 / 2.0

            # count an estimate that is not finite as none
            if not np.isfinite(error):
                error = 0.0
        swing = 0.0
        for i in range(size):
            swing = max(swing, abs(new[i] - voltages[i]))
        accept = converged and error <= settings.lte_volts and swing <= settings.max_step_volts
        accept = accept or (converged and trial <= settings.min_step * 1.0001)

        # record a range exit as a failed result
        if exited:
            failure = RANGE_FAILURE
            exit_node = leaving_node
            exit_time = target
            exit_volts = leaving_volts
        steps += 1

        # take an accepted step
        if accept and not exited:
            moment = target
            _copy(voltages, new)
            pin = pin_next
            past_times[0], past_times[1], past_times[2] = past_times[1], past_times[2], moment
            _copy(past_states[0], past_states[1])
            _copy(past_states[1], past_states[2])
            _copy(past_states[2], voltages)
            filled += 1
            if kept == capacity:
                capacity *= 2
                grown_times = np.empty(capacity)
                grown_states = np.empty((capacity, size))
                grown_pins = np.empty(capacity)
                for k in range(kept):
                    grown_times[k] = kept_times[k]
                    _copy(grown_states[k], kept_states[k])
                    grown_pins[k] = kept_pins[k]
                kept_times, kept_states, kept_pins = grown_times, grown_states, grown_pins
            kept_times[kept] = moment
            _copy(kept_states[kept], voltages)
            kept_pins[kept] = pin
            kept += 1

        # next step from the error estimate
        grow = 0.9 * (settings.lte_volts / max(error, 1e-300)) ** (1 / 3) if error > 0 else 2.0
        grow = min(max(grow, 0.3), 2.0)

        # keep the next swing under its limit too, so that a step is not taken twice
        if swing > 0.0:
            grow = min(grow, 0.8 * settings.max_step_volts / swing)
        if not converged:
            grow = 0.25
        step = min(max(trial * grow, settings.min_step), settings.max_step)

        # a node between two off devices creeps on leakage for microseconds, so only the pin counts
        done = moment >= stop_time and abs(voltages[output] - final_state[output]) < settings.settle_volts

        # wait for a pi load's far node too, which can lag well behind the pin
        if done and far_node >= 0:
            done = abs(voltages[far_node] - final_state[far_node]) < settings.settle_volts

        limit = steps >= settings.step_limit
        if limit and not done and not exited:
            failure = STEP_LIMIT_FAILURE
            exit_time = moment
        if done or limit or exited:
            break

        # carry the last Newton evaluation, within newton_volts of the accepted state
        if accept:
            _copy(current, current_next)
            _copy(coupling, coupling_next)
            for i in range(size):
                _copy(matrix[i], matrix_next[i])

    return (kept_times[:kept].copy(), kept_states[:kept].copy(), kept_pins[:kept].copy(), steps, failure,
            exit_node, exit_time, exit_volts, fault)


def _settings(options, vdd):
    low, high = VOLTAGE_RANGE
    return Settings(float(options.lte_volts), float(options.max_step_volts), float(options.min_step),
                    float(options.max_step), float(options.first_step), float(options.newton_volts),
                    int(options.newton_limit), int(options.step_limit), float(options.exit_step),
                    float(options.settle_fraction * vdd), float(low), float(high), float(vdd))


def _settled(model, packing, settings, pin_volts, hold=None, pull=None):
    """Settled state at a fixed input, solved once a model, input level, held output and pull.

    hold is the output's volts while the rest settle, or None; pull is the
    pull resistor's (conductance, rail volts), or None.
    """
    key = (float(pin_volts), hold, pull)
    if key not in packing.settled:
        conductance, rail = pull or (0.0, 0.0)
        start = np.array([float(model.start.get(node, math.nan)) for node in packing.nodes])
        state, fault = _dc_state(packing.packed, float(pin_volts), settings,
                                 math.nan if hold is None else float(hold), float(conductance), float(rail), start)
        if fault[0] != NO_FAULT:
            _raise_fault(model, fault)
        packing.settled[key] = state
    return packing.settled[key]


def _raise_fault(model, fault):
    """The exception the solve would have raised outside the compiled core."""
    code = int(fault[0])
    if code == TABLE_EDGE:
        packing = _pack(model)
        element = int(fault[1])
        if element < len(packing.merged):
            branch = next(item for item in model.branches if item.name == packing.merged[element])
            axis = branch.current.axes[int(fault[2])]
        else:
            name = packing.cubes[element - len(packing.merged)].split()[-1]
            device = next(item.devices[name] for item in model.branches if name in item.devices)
            axis = device.current.axes[int(fault[2])]
        raise RangeExit(int(fault[2]), float(fault[3]), axis[0], axis[-1])
    if code == NO_SETTLED_STATE:
        raise ValueError(f"{model.key}: no settled state within {DC_STEP_LIMIT} steps")
    raise ValueError(f"{model.key}: settled state lies on the table edge at input {fault[3]:.3f} V")


def _load_list(loads, count):
    """One load a waveform, each a float in farads or a PiLoad; a single load serves them all."""
    if isinstance(loads, PiLoad) or np.ndim(loads) == 0:
        return [loads] * count
    loads = list(loads)
    if len(loads) == 1:
        return loads * count
    if len(loads) != count:
        raise ValueError(f"{len(loads)} loads for {count} waveforms")
    return loads


def settled(model, pin_volts, hold=None, pull=None, options=None):
    """The settled state at a fixed input in the order of model.nodes.

    hold is the output's volts while the rest settle, or None; pull is the
    pull resistor's (conductance, rail volts), or None.
    """
    packing = _pack(model)
    return _settled(model, packing, _settings(options or Options(), model.vdd), pin_volts, hold, pull)


def rule_terms(rule):
    """A three-state rule's held output volts and its pull as (conductance, rail volts), each None if absent."""
    if rule is None:
        return None, None
    pull = (1.0 / PULL_OHMS, float(rule.pull)) if rule.pull is not None else None
    return rule.hold, pull


def solve(model, waveforms, loads, stop_times, options=None, rule=None):
    """Integrate every waveform into its load at the arc's output pin.

    A load is a lumped capacitance in farads or a PiLoad.  Each waveform runs
    on its own until it is past its stop time and the output pin, and a pi
    load's far node, have settled at their final DC value, or until the step
    limit, which is a failure, so a result does not depend on the other
    waveforms of the call.  A three-state rule (kopath.tristate) starts an
    enable arc with its output held at the opposite rail while the other
    states settle, and gives a disable arc its pull resistor throughout.
    """
    options = options or Options()
    packing = _pack(model)
    settings = _settings(options, model.vdd)
    count = len(waveforms)
    loads = _load_list(loads, count)
    stop_times = np.broadcast_to(np.asarray(stop_times, dtype=float), (count,))
    output = packing.packed.output_slot
    hold, pull = rule_terms(rule)
    pull_conductance, pull_volts = pull or (0.0, 0.0)

    results = []
    for waveform, load, stop_time in zip(waveforms, loads, stop_times):
        times = np.ascontiguousarray(waveform.times, dtype=np.float64)
        volts = np.ascontiguousarray(waveform.volts, dtype=np.float64)
        final_state = _settled(model, packing, settings, volts[-1], pull=pull)
        start_state = _settled(model, packing, settings, volts[0], hold, pull)

        # give a pi load's far node the output pin's settled voltage
        if isinstance(load, PiLoad):
            near, conductance, far_load = load.near, 1.0 / load.resistance, load.far
            start_state = np.append(start_state, start_state[output])
            final_state = np.append(final_state, final_state[output])
        else:
            near, conductance, far_load = float(load), 0.0, 0.0

        (kept_times, states, pins, steps, failure_code, exit_node, exit_time, exit_volts,
         fault) = _transient(packing.packed, times, volts, near, conductance, far_load, float(stop_time),
                             settings, start_state, final_state, pull_conductance, pull_volts)
        if fault[0] != NO_FAULT:
            _raise_fault(model, fault)

        # name the failure
        failure = None
        if failure_code == RANGE_FAILURE:
            failure = {"reason": "range", "node": packing.nodes[exit_node], "time": float(exit_time),
                       "volts": float(exit_volts)}
        elif failure_code == STEP_LIMIT_FAILURE:
            failure = {"reason": "step limit", "node": None, "time": float(exit_time), "volts": None}
        nodes = {name: states[:, slot] for slot, name in enumerate(packing.nodes)}
        far = states[:, len(packing.nodes)] if isinstance(load, PiLoad) else None
        results.append(Result(kept_times, nodes, pins, failure, int(steps), far))
    return results


def warm_up():
    """Compile the solver core, or load it from numba's cache, and return the seconds taken.

    Call it once before forking workers, so that they find the core in the
    cache instead of each compiling it.
    """
    began = time.perf_counter()
    grid = np.linspace(*VOLTAGE_RANGE, 8)
    gate, output = np.meshgrid(grid, grid, indexing="ij")
    currents = (1e-4 * (gate - output))[..., None]
    caps = np.zeros(gate.shape + (2, 2))
    caps[..., 1, 1] = 1e-15
    branch = BranchModel("warm_up", "stage0", "n", ["A"], ["Y"], Table([grid, grid], currents),
                         Table([grid, grid], caps))
    model = ArcModel("warm_up", "A", "Y", "combinational", (), [branch], 1.8)
    solve(model, [ramp(1e-11, 1e-11, 0.0, 1.8)] * 2, [1e-15, PiLoad(1e-15, 100.0, 1e-15)], [2e-11] * 2)
    return time.perf_counter() - began
