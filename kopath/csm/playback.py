# Model playback in ngspice

import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kopath.csm.model import VOLTAGE_RANGE, inside_cells
from kopath.csm.solve import rule_terms, settled
from kopath.ngspice import run_deck

# The charge tables come out of their code models in fF as volts, so that
# ngspice's voltage tolerance of 1 uV is a fine one for them.
CAP_GAIN = 1e15

# Each node's slope is read as the current of a 1 fF capacitor, so that a
# charge term is the plain product of a cap node and a slope current.
SLOPE_CAP = 1e-15

# The code models read values by multilinear interpolation, the solver's own,
# and take the derivatives that steer Newton from an ENO fit. Order 2 keeps
# that fit linear; a higher order crashes ngspice 45 on the two-line dummy axis.
ENO_ORDER = 2

# A one-axis table gets this second axis, wired to ground
DUMMY_AXIS = (-1.0, 1.0)

# The cube currents come out of their code models in uA as volts, so that
# ngspice's voltage tolerance of 1 uV is its current tolerance of 1 pA.
CURRENT_GAIN = 1e6

# Terminals of a cube device in the order of its charge table
TERMINALS = ("gate", "drain", "source")

# Inner element and node names; a model node must not begin with one of them
INNER_PREFIXES = ("copy_", "sense_", "cap_", "cube_")

# Complaints about a code model or its parameters that do not stop ngspice
CODE_MODEL_MESSAGES = [re.compile(r"Instance:\s*\S+\s+Message:"),
                       re.compile(r"for parameter '\w+' of model")]


class PlaybackError(Exception):
    pass


@dataclass
class Playback:
    """A written subcircuit and its tables.

    The ports are the input pin, then the output pin, and ground is node 0
    inside. The .subckt file names its tables by absolute path, so that any
    run folder can include it, and each table's SHA-256 is kept so that a run
    can refuse a table that was cut short or changed after writing: ngspice
    reads a table that ends early as zeros without a word.
    """

    subckt: str
    path: Path
    ports: list
    states: list
    tables: dict = field(default_factory=dict)
    written: list = field(default_factory=list)

    def instance(self, name, input_node, output_node):
        return f"{name} {input_node} {output_node} {self.subckt}"

    def node(self, instance, name):
        """ngspice's name for an inner state of an instance."""
        if name not in self.states:
            raise PlaybackError(f"{self.subckt} has no inner state {name}")
        return f"{instance}.{name}".lower()

    def nodeset(self, instance, output_node, state):
        """A .nodeset card that starts the operating point at a state, given by node name."""
        missing = [name for name in [self.ports[1]] + self.states if name not in state]
        if missing:
            raise PlaybackError(f"{self.subckt}: no start value for {', '.join(missing)}")
        values = [f"v({output_node})={float(state[self.ports[1]])!r}"]
        values += [f"v({self.node(instance, name)})={float(state[name])!r}" for name in self.states]
        return ".nodeset " + " ".join(values)

    def written_exit(self, times, volts):
        """The first sample at which a table's coordinates leave the range it was written over.

        volts holds every state and the input pin by name. The code models
        hold their edge value past the written grid as they do past the full
        one, so a run must look for the exit itself. Returns None when every
        table stays inside.
        """
        times = np.asarray(times, dtype=float)
        first = None
        for table in self.written:
            points = coordinates(table.terminals, table.polarity, volts, len(times))
            outside = (points < np.array(table.low) - 1e-12) | (points > np.array(table.high) + 1e-12)
            outside |= ~np.isfinite(points)
            rows = np.flatnonzero(outside.any(axis=1))
            if len(rows) and (first is None or times[rows[0]] < first["time"]):
                row = rows[0]
                axis = int(np.flatnonzero(outside[row])[0])
                first = {"reason": "written range", "table": table.title,
                         "node": table.axis_node(axis, volts, row), "time": float(times[row]),
                         "volts": float(points[row, axis])}
        return first

    def verify(self):
        """Every table is present and unchanged since it was written."""
        for path, digest in self.tables.items():
            if not path.is_file():
                raise PlaybackError(f"{path}: table of {self.subckt} is missing")
            if _digest(path) != digest:
                raise PlaybackError(f"{path}: table of {self.subckt} changed after it was written")


@dataclass
class Written:
    """One table as written: whose it is, the terminals its coordinates come from and the volts it spans.

    A slice table's coordinates are its branch's nodes; a cube table's are
    the gate, the source end and V_ch of its device use (polarity n or p).
    """

    title: str
    terminals: list
    polarity: str
    low: list
    high: list

    def axis_node(self, axis, volts, row):
        """The node that sets one coordinate at one sample, by name."""
        if self.polarity is None or axis == 0:
            return _terminal_name(self.terminals[axis])
        first, second = self.terminals[1:]
        if axis == 2:
            return f"{_terminal_name(first)} to {_terminal_name(second)}"
        values = [float(volts[item][row]) if isinstance(item, str) else float(item) for item in (first, second)]
        first_is_source = values[0] <= values[1] if self.polarity == "n" else values[0] >= values[1]
        return _terminal_name(first if first_is_source else second)


def _terminal_name(item):
    return item if isinstance(item, str) else f"{float(item):g} V"


def coordinates(terminals, polarity, volts, count):
    """A table's coordinates at every sample: a slice's nodes, or a cube use's gate, source end and V_ch.

    The source end is the lower channel end of an NMOS and the upper one of
    a PMOS, taken by voltage as the solver takes it.
    """
    values = []
    for item in terminals:
        if isinstance(item, str):
            if item not in volts:
                raise PlaybackError(f"no samples of node {item}")
            column = np.asarray(volts[item], dtype=float)
            if column.shape != (count,):
                raise PlaybackError(f"node {item} has {column.shape} samples for {count} times")
            values.append(column)
        else:
            values.append(np.full(count, float(item)))
    if polarity is None:
        return np.stack(values, axis=1)
    gate, first, second = values
    source = np.minimum(first, second) if polarity == "n" else np.maximum(first, second)
    return np.stack([gate, source, np.abs(first - second)], axis=1)


def table_reads(model):
    """Every table a playback of the model reads, in writing order, as (key, terminals, polarity, table).

    A key names a branch's slice tables or one cube device use, and its
    current or its charge table.
    """
    uses = 0
    for number, branch in enumerate(model.branches):
        for use in branch.cubes:
            device = branch.devices.get(use.device)
            if device is not None:
                terminals = [use.gate] + list(use.ends)
                for kind, table in (("current", device.current), ("cap", device.cap)):
                    yield ("cube", uses, kind), terminals, device.polarity, table
            uses += 1
        if branch.current is not None:
            for kind, table in (("current", branch.current), ("cap", branch.cap)):
                yield ("slice", number, kind), list(branch.nodes), None, table


def visited_ranges(model, results, margin=1):
    """Grid lines of every table around the cells that solver results visit, margin cells more on every side.

    Each result's samples are read at its times, with the input pin's volts
    among them. A straight move between two samples stays inside the box
    of cells its ends lie in, so the box over all samples holds every cell
    the solver passes through. Returns (first, last) grid indices an axis
    by table key.
    """
    if not results:
        raise PlaybackError(f"{model.key}: no solver results to take the visited cells from")
    ranges = {}
    for key, terminals, polarity, table in table_reads(model):
        lowest = [None] * table.ndim
        highest = [None] * table.ndim
        for result in results:
            volts = dict(result.nodes)
            volts[model.related_pin] = result.input
            points = coordinates(terminals, polarity, volts, len(result.times))
            for axis, grid in enumerate(table.axes):
                cells = np.clip(np.searchsorted(grid, points[:, axis], side="right") - 1, 0, len(grid) - 2)
                low, high = int(cells.min()), int(cells.max())
                lowest[axis] = low if lowest[axis] is None else min(lowest[axis], low)
                highest[axis] = high if highest[axis] is None else max(highest[axis], high)

        # a cell spans grid lines i and i + 1
        ranges[key] = tuple((max(low - margin, 0), min(high + 1 + margin, len(grid) - 1))
                            for low, high, grid in zip(lowest, highest, table.axes))
    return ranges


def _cut(axes, values, span, title):
    """Axes and values cut to (first, last) grid indices an axis; the whole table without a span."""
    if span is None:
        return list(axes), values
    if len(span) != len(axes):
        raise PlaybackError(f"{title}: a written range of {len(span)} axes for a table of {len(axes)}")
    for (first, last), grid in zip(span, axes):
        if not 0 <= first < last < len(grid):
            raise PlaybackError(f"{title}: written range {first} to {last} does not fit an axis of "
                                f"{len(grid)} lines")
    index = tuple(slice(first, last + 1) for first, last in span)
    return [grid[part] for grid, part in zip(axes, index)], values[index]


def _written(title, terminals, polarity, axes):
    return Written(title, list(terminals), polarity, [float(grid[0]) for grid in axes],
                   [float(grid[-1]) for grid in axes])


def _digest(path):
    hasher = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            hasher.update(block)
    return hasher.hexdigest()


def subckt_name(model):
    return re.sub(r"[^a-z0-9_]", "_", f"playback_{model.cell}_{model.key}".lower())


def _spice_name(model, name):
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise PlaybackError(f"{model.key}: node name {name!r} is not a plain SPICE name")
    if name.lower().startswith(INNER_PREFIXES):
        raise PlaybackError(f"{model.key}: node {name} could meet an inner node of the playback")
    return name.lower()


def _write_table(path, axes, values, title):
    """Write a table2D or table3D data file; return the code model and the array axis of each input.

    ngspice reads x along a line, y down the lines and z from block to block,
    so x is the array's last axis. A one-axis table repeats its line over a
    dummy y axis, whose input is ground, shown as None in the returned order.
    """
    values = np.asarray(values, dtype=float)
    axes = [np.asarray(axis, dtype=float) for axis in axes]
    if values.shape != tuple(len(axis) for axis in axes):
        raise PlaybackError(f"{title}: values of shape {values.shape} for axes of "
                            f"{[len(axis) for axis in axes]} points")
    if not np.all(np.isfinite(values)):
        raise PlaybackError(f"{title}: a value is not finite")

    # place the axes
    if len(axes) == 1:
        kind, order = "table2d", [0, None]
        columns = [axes[0], np.array(DUMMY_AXIS)]
        rows = np.stack([values, values])
    elif len(axes) == 2:
        kind, order = "table2d", [1, 0]
        columns = [axes[1], axes[0]]
        rows = values
    elif len(axes) == 3:
        kind, order = "table3d", [2, 1, 0]
        columns = [axes[2], axes[1], axes[0]]
        rows = values.reshape(-1, values.shape[-1])
    else:
        raise PlaybackError(f"{title}: {len(axes)} axes, where a table code model takes 1 to 3")

    # sizes, grid lines, then values; repr gives the shortest text that reads back to the same double
    lines = [f"* {title}"]
    lines += [str(len(column)) for column in columns]
    lines += [" ".join(map(repr, column.tolist())) for column in columns]
    lines += [" ".join(map(repr, row)) for row in rows.tolist()]
    Path(path).write_text("\n".join(lines) + "\n")
    return kind, order


def _model_card(model_name, kind, path, gain=None):
    settings = f"order={ENO_ORDER}" + ("" if gain is None else f" gain={gain!r}")
    return f".model {model_name} {kind} ({settings} file=\"{path}\")"


def _table_lines(element, kind, inputs, output, path, gain=None):
    """A table code model instance and its .model card, which shares its name."""
    model_name = element[1:]
    return [f"{element} {' '.join(inputs)} {output} {model_name}", _model_card(model_name, kind, path, gain)]


# Filled tables by the table they come from, since every session of a worker plays the same devices
_FILLED = {}


def _filled(device, table, title):
    """A cube table's values with its unswept points filled, refusing a NaN that a run inside the range reads.

    The filled values are kept for the table, which stays referenced with them.
    """
    kept = _FILLED.get(id(table))
    if kept is not None and kept[0] is table and kept[1] is device:
        return kept[2]
    filled = _fill(device, table, title)
    _FILLED[id(table)] = (table, device, filled)
    return filled


def _fill(device, table, title):
    values = table.values
    unswept = np.isnan(values).reshape(values.shape[:3] + (-1,)).any(axis=-1)
    cells = np.zeros(tuple(size - 1 for size in unswept.shape), dtype=bool)
    for corner in range(8):
        gate, source, channel = ((corner >> axis) & 1 for axis in range(3))
        cells |= unswept[gate:gate + cells.shape[0], source:source + cells.shape[1],
                         channel:channel + cells.shape[2]]
    reached = cells & inside_cells(table.axes[1], table.axes[2], device.polarity)[None]
    if np.any(reached):
        gate, source, channel = np.argwhere(reached)[0]
        raise PlaybackError(f"{title}: unswept point in the cell at gate {table.axes[0][gate]:.4f} V, "
                            f"source {table.axes[1][source]:.4f} V, V_ch {table.axes[2][channel]:.4f} V, "
                            "which holds points inside the table range")

    # An unswept point now lies only in cells with a channel end outside the
    # table range, where range_exit fails the run anyway. Holding the last
    # swept value along V_ch keeps a Newton iterate that strays there on a
    # smooth surface.
    filled = values.copy()
    for index in range(1, filled.shape[2]):
        gap = np.isnan(filled[:, :, index])
        filled[:, :, index][gap] = filled[:, :, index - 1][gap]

    # zero a line that starts unswept
    filled[np.isnan(filled)] = 0.0
    return filled


def _write_device(device, number, folder, name, title, tables, lines, spans=None):
    """Write a cube device's tables and .model cards, and name the model of each entry and the input order.

    spans cuts the current and the charge table to their written ranges by
    kind; without it both are written whole. Returns the models, the input
    order and the axes written of each kind.
    """
    if device.polarity not in ("n", "p"):
        raise PlaybackError(f"{title}: polarity {device.polarity!r} is neither n nor p")
    for table in (device.current, device.cap):
        if table.ndim != 3:
            raise PlaybackError(f"{title}: a cube table needs three axes, not {table.ndim}")
    if device.current.shape_extra != (2,) or device.cap.shape_extra != (3, 3):
        raise PlaybackError(f"{title}: values of {device.current.shape_extra} currents and "
                            f"{device.cap.shape_extra} charges a point, not (2,) and (3, 3)")
    models = {}
    spans = spans or {}

    # currents into the drain and the source
    current_axes, current = _cut(device.current.axes, _filled(device, device.current, f"{title} current"),
                                 spans.get("current"), f"{title} current")
    for entry, terminal in enumerate(TERMINALS[1:]):
        key = f"current_{terminal}"
        path = folder / f"{name}_cube_{number}_{key}.table"
        kind, order = _write_table(path, current_axes, current[..., entry],
                                   f"{title} current into the {terminal}")
        models[key] = f"cubetable_{number}_{key}"
        lines.append(_model_card(models[key], kind, path, CURRENT_GAIN))
        tables[path] = _digest(path)

    # charge entries over (gate, drain, source)
    cap_axes, cap = _cut(device.cap.axes, _filled(device, device.cap, f"{title} charge"), spans.get("cap"),
                         f"{title} charge")
    for row, row_terminal in enumerate(TERMINALS):
        for column, column_terminal in enumerate(TERMINALS):
            values = cap[..., row, column]
            if not np.any(values):
                continue
            key = f"cap_{row_terminal}_{column_terminal}"
            path = folder / f"{name}_cube_{number}_{key}.table"
            kind, _ = _write_table(path, cap_axes, values, f"{title} dQ({row_terminal})/dV({column_terminal})")
            models[key] = f"cubetable_{number}_{key}"
            lines.append(_model_card(models[key], kind, path, CAP_GAIN))
            tables[path] = _digest(path)
    return models, order, {"current": current_axes, "cap": cap_axes}


def _cube_lines(model, branch, use, tag, written, spice, number, charges, slopes):
    """The lines of one cube device use, and its charge terms added to charges.

    The end that is the source by its voltage takes the source's values, and
    on a tie the first end is the source, as in CubeDevice.lookup.
    """
    device = branch.devices[use.device]
    models, order, _ = written
    terminals = [use.gate] + list(use.ends)
    if len(terminals) != 3:
        raise PlaybackError(f"{model.key} {branch.name}: cube {use.device} has {len(use.ends)} ends, not 2")
    for position, item in enumerate(terminals):
        if isinstance(item, str) and item not in (number if position == 0 else charges):
            kind = "the input pin nor a state" if position == 0 else "a state"
            raise PlaybackError(f"{model.key} {branch.name}: cube {use.device} "
                                f"{'gate' if position == 0 else 'end'} {item} is neither {kind} nor fixed volts")
    volts = [f"v({spice[item]})" if isinstance(item, str) else f"({float(item)!r})" for item in terminals]
    first, second = volts[1:]
    first_is_source = f"{first} <= {second}" if device.polarity == "n" else f"{first} >= {second}"
    lines = [f"* cube {use.device} x{use.count}, gate {use.gate}, ends {use.ends[0]} {use.ends[1]}"]

    # table coordinates: gate, source end and V_ch
    if isinstance(use.gate, str):
        gate = spice[use.gate]
    else:
        gate = f"cube_{tag}_gate"
        lines.append(f"vcube_{tag}_gate {gate} 0 dc {float(use.gate)!r}")
    pick = "min" if device.polarity == "n" else "max"
    lines += [f"bcube_{tag}_source cube_{tag}_source 0 v={pick}({first}, {second})",
              f"bcube_{tag}_channel cube_{tag}_channel 0 v=abs({first} - {second})"]
    inputs = [gate, f"cube_{tag}_source", f"cube_{tag}_channel"]
    wired = " ".join(inputs[axis] for axis in order)

    # currents into the ends that are states
    for key in ("current_drain", "current_source"):
        lines.append(f"acube_{tag}_{key} {wired} %v(cube_{tag}_{key}) {models[key]}")
    scale = use.count / CURRENT_GAIN
    for end, item in enumerate(use.ends):
        if not isinstance(item, str):
            continue
        when_source, otherwise = ("source", "drain") if end == 0 else ("drain", "source")
        lines.append(f"bcube_{tag}_into_{end} 0 {spice[item]} i={scale!r}*(({first_is_source}) ? "
                     f"v(cube_{tag}_current_{when_source}) : v(cube_{tag}_current_{otherwise}))")

    # charge terms of the state rows, each entry picked by orientation
    layouts = [(0, 2, 1), (0, 1, 2)]
    needed = set()
    for row, row_item in enumerate(terminals):
        if not isinstance(row_item, str) or row_item not in charges:
            continue
        for column, column_item in enumerate(terminals):
            if not isinstance(column_item, str):
                continue
            picks = []
            for layout in layouts:
                key = f"cap_{TERMINALS[layout[row]]}_{TERMINALS[layout[column]]}"
                if key in models:
                    needed.add(key)
                    picks.append(f"v(cube_{tag}_{key})")
                else:
                    picks.append("0")
            if picks == ["0", "0"]:
                continue
            entry = picks[0] if picks[0] == picks[1] else f"(({first_is_source}) ? {picks[0]} : {picks[1]})"
            factor = "" if use.count == 1 else f"{use.count}*"
            charges[row_item].append(f"{factor}{entry}*i(vslope_{number[column_item]})")
            slopes.add(column_item)
    for key in sorted(needed):
        lines.append(f"acube_{tag}_{key} {wired} %v(cube_{tag}_{key}) {models[key]}")
    return lines


def write_playback(model, folder, ranges=None):
    """Write the arc's tables and a .subckt that plays them back into folder.

    Each branch current is a table code model injecting into its channel node.
    Each charge entry dQ_i/dV_j of a state row is a table read out as a node
    voltage, and one behavioural source for each state draws the sum of those
    entries times the slopes of their nodes j. A cube device is read device by
    device from its own tables over its gate, its source end and V_ch, which
    behavioural sources work out from its terminals.

    ranges, from visited_ranges, cuts every table to its written range, and
    each cube device use then gets tables of its own; without it every table
    is written whole and a cube device's tables serve all its uses.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = subckt_name(model)
    pin, related = model.pin, model.related_pin
    states = model.nodes
    if pin not in states:
        raise PlaybackError(f"{model.key}: no branch drives the output pin {pin}")

    # number the nodes, input pin first, for the inner names
    ordered = [related] + states
    spice = {node: _spice_name(model, node) for node in ordered}
    if len(set(spice.values())) != len(spice):
        raise PlaybackError(f"{model.key}: node names {', '.join(ordered)} meet in lower case")
    number = {node: index for index, node in enumerate(ordered)}

    lines = [f"* Playback of {model.cell} arc {model.key}, tables in {folder}",
             f".subckt {name} {spice[related]} {spice[pin]}"]
    tables = {}
    slopes = set()
    charges = {node: [] for node in states}
    devices = {}
    named = {}
    written = []
    uses = 0

    for branch_number, branch in enumerate(model.branches):
        for node in branch.nodes:
            if node not in number:
                raise PlaybackError(f"{model.key} {branch.name}: axis {node} is neither the input pin "
                                    "nor a state")
        inputs = [spice[node] for node in branch.nodes]
        lines.append(f"* {branch.name}, {branch.polarity} on {' '.join(branch.nodes)}")

        # cube devices, each table written once
        for use in branch.cubes:
            device = branch.devices.get(use.device)
            if device is None:
                raise PlaybackError(f"{model.key} {branch.name}: no cube table {use.device}")
            if named.setdefault(device.name, device) is not device:
                raise PlaybackError(f"{model.key}: two cube tables named {device.name}")
            key = device.name if ranges is None else (device.name, uses)
            if key not in devices:
                title = f"{model.cell} {model.key} cube {device.name}"
                spans = None if ranges is None else {kind: _range(ranges, ("cube", uses, kind), title)
                                                     for kind in ("current", "cap")}
                devices[key] = _write_device(device, len(devices), folder, name, title, tables, lines, spans)
            terminals = [use.gate] + list(use.ends)
            for kind in ("current", "cap"):
                written.append(_written(f"{model.key} {branch.name} cube {use.device} use {uses} {kind}",
                                        terminals, device.polarity, devices[key][2][kind]))
            lines += _cube_lines(model, branch, use, uses, devices[key], spice, number, charges, slopes)
            uses += 1
        if branch.current is None:
            continue

        # channel currents into their nodes
        title = f"{model.cell} {model.key} {branch.name}"
        current_axes, current = _cut(branch.current.axes, branch.current.values,
                                     None if ranges is None else _range(ranges, ("slice", branch_number, "current"),
                                                                        title), f"{title} current")
        cap_axes, cap = _cut(branch.cap.axes, branch.cap.values,
                             None if ranges is None else _range(ranges, ("slice", branch_number, "cap"), title),
                             f"{title} charge")
        written += [_written(f"{model.key} {branch.name} current", branch.nodes, None, current_axes),
                    _written(f"{model.key} {branch.name} cap", branch.nodes, None, cap_axes)]
        for slot, node in enumerate(branch.channel):
            tag = f"{branch_number}_{number[node]}"
            path = folder / f"{name}_current_{tag}.table"
            kind, order = _write_table(path, current_axes, current[..., slot],
                                       f"{model.cell} {model.key} {branch.name} current into {node}")
            wired = ["0" if axis is None else inputs[axis] for axis in order]
            lines += _table_lines(f"acurrent_{tag}", kind, wired, f"%id(0 {spice[node]})", path)
            tables[path] = _digest(path)

        # charge entries of the state rows
        for row, row_node in enumerate(branch.nodes):
            if row_node not in charges:
                continue
            for column, column_node in enumerate(branch.nodes):
                values = cap[..., row, column]
                if not np.any(values):
                    continue
                tag = f"{branch_number}_{number[row_node]}_{number[column_node]}"
                path = folder / f"{name}_cap_{tag}.table"
                kind, order = _write_table(path, cap_axes, values,
                                           f"{model.cell} {model.key} {branch.name} "
                                           f"dQ({row_node})/dV({column_node})")
                wired = ["0" if axis is None else inputs[axis] for axis in order]
                lines += _table_lines(f"acap_{tag}", kind, wired, f"%v(cap_{tag})", path, CAP_GAIN)
                tables[path] = _digest(path)
                charges[row_node].append(f"v(cap_{tag})*i(vslope_{number[column_node]})")
                slopes.add(column_node)

    # slopes, from a copy of each node driving a capacitor into a sensing source
    lines.append("* node slopes")
    for node in sorted(slopes, key=number.get):
        index = number[node]
        lines += [f"eslope_{index} copy_{index} 0 {spice[node]} 0 1",
                  f"cslope_{index} copy_{index} sense_{index} {SLOPE_CAP!r}",
                  f"vslope_{index} sense_{index} 0 0"]

    # charge currents drawn from each state
    lines.append("* charge currents")
    for node in states:
        if charges[node]:
            lines.append(f"bcharge_{number[node]} {spice[node]} 0 i={' + '.join(charges[node])}")
    lines.append(f".ends {name}")

    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return Playback(name, path, [related, pin], [node for node in states if node != pin], tables, written)


def _range(ranges, key, title):
    if key not in ranges:
        raise PlaybackError(f"{title}: no written range for its {key[-1]} table")
    return ranges[key]


def settled_state(model, volts, options=None, rule=None):
    """The solver's settled state at a fixed input, by node name, with a three-state rule's hold and pull."""
    state = settled(model, volts, *rule_terms(rule), options=options)
    return {node: float(value) for node, value in zip(model.nodes, state)}


def range_exit(times, nodes):
    """The first sample at which a node leaves the table range, as the solver names a failure.

    The code models hold their edge value outside the grid instead of
    stopping, so a playback run must look for the exit itself. Returns None
    when every node stays inside.
    """
    low, high = VOLTAGE_RANGE
    times = np.asarray(times, dtype=float)
    first = None
    for name, values in nodes.items():
        values = np.asarray(values, dtype=float)
        if values.shape != times.shape:
            raise PlaybackError(f"node {name} has {values.shape} samples for {times.shape} times")
        outside = np.flatnonzero((values < low - 1e-12) | (values > high + 1e-12) | ~np.isfinite(values))
        if len(outside) and (first is None or times[outside[0]] < first["time"]):
            index = outside[0]
            first = {"reason": "range", "node": name, "time": float(times[index]),
                     "volts": float(values[index])}
    return first


def run_playback(deck, run_dir, name, playbacks, outputs=()):
    """Run a deck that includes playbacks, after checking their tables.

    Fails as run_deck does, and also on any message from a code model.
    """
    for playback in playbacks:
        playback.verify()
    log = run_deck(deck, run_dir, name, outputs)
    for line_number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if any(pattern.search(line) for pattern in CODE_MODEL_MESSAGES):
            raise PlaybackError(f"{log}:{line_number}: code model reported '{line.strip()}'")
    return log
