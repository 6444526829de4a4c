# Stage-chain solver

from dataclasses import dataclass, field

import numpy as np

from kopath.csm.model import VOLTAGE_RANGE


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


@dataclass
class Options:
    lte_volts: float = 2e-4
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

    @property
    def ok(self):
        return self.failure is None


@dataclass
class _Layout:
    nodes: list
    axis_slots: list = field(default_factory=list)
    channel_slots: list = field(default_factory=list)


def _layout(model):
    """Where each branch's axes sit: the input pin (-1) or a solver state."""
    nodes = model.nodes
    if model.pin not in nodes:
        raise ValueError(f"{model.key}: no branch drives the output pin {model.pin}")
    layout = _Layout(nodes)
    for branch in model.branches:
        slots = []
        for name in branch.nodes:
            if name == model.related_pin:
                slots.append(-1)
            elif name in nodes:
                slots.append(nodes.index(name))
            else:
                raise ValueError(f"{branch.name} axis {name} is neither the pin nor a state")
        layout.axis_slots.append(slots)
        layout.channel_slots.append([nodes.index(name) for name in branch.channel])
    return layout


def _points(slots, voltages, pin):
    columns = [pin if slot < 0 else voltages[:, slot] for slot in slots]
    return np.stack(columns, axis=-1)


def assemble(model, layout, voltages, pin, gradient=True):
    """Net current F, charge matrix M, input coupling B and dF/dV at each waveform's state."""
    count, size = voltages.shape
    current = np.zeros((count, size))
    matrix = np.zeros((count, size, size))
    coupling = np.zeros((count, size))
    jacobian = np.zeros((count, size, size)) if gradient else None

    for branch, slots, channel in zip(model.branches, layout.axis_slots, layout.channel_slots):
        points = _points(slots, voltages, pin)
        values, grads, caps = branch.evaluate(points, gradient)
        for number, slot in enumerate(channel):
            current[:, slot] += values[:, number]
            if gradient:
                for axis, axis_slot in enumerate(slots):
                    if axis_slot >= 0:
                        jacobian[:, slot, axis_slot] += grads[axis][:, number]
        for row, row_slot in enumerate(slots):
            if row_slot < 0:
                continue
            for column, column_slot in enumerate(slots):
                if column_slot < 0:
                    coupling[:, row_slot] += caps[:, row, column]
                else:
                    matrix[:, row_slot, column_slot] += caps[:, row, column]
    return current, matrix, coupling, jacobian


class _Inputs:
    """Every waveform's points padded to one array, read without a Python loop."""

    def __init__(self, waveforms):
        size = max(len(waveform.times) for waveform in waveforms)
        self.times = np.full((len(waveforms), size), np.inf)
        self.volts = np.zeros((len(waveforms), size))
        for number, waveform in enumerate(waveforms):
            count = len(waveform.times)
            self.times[number, :count] = waveform.times
            self.volts[number, :count] = waveform.volts
            self.volts[number, count:] = waveform.volts[-1]
        self.last = np.array([len(waveform.times) - 1 for waveform in waveforms])

    def at(self, rows, moments):
        times = self.times[rows]
        volts = self.volts[rows]
        index = np.clip(np.sum(times <= moments[:, None], axis=1) - 1, 0, self.last[rows])
        following = np.minimum(index + 1, self.last[rows])
        t0 = np.take_along_axis(times, index[:, None], 1)[:, 0]
        t1 = np.take_along_axis(times, following[:, None], 1)[:, 0]
        v0 = np.take_along_axis(volts, index[:, None], 1)[:, 0]
        v1 = np.take_along_axis(volts, following[:, None], 1)[:, 0]
        span = np.where(t1 > t0, t1 - t0, 1.0)
        share = np.where(t1 > t0, np.clip((moments - t0) / span, 0.0, 1.0), 0.0)
        return v0 + share * (v1 - v0)

    def next_breakpoint(self, rows, moments):
        times = self.times[rows]
        later = np.where(times > moments[:, None] * (1 + 1e-12) + 1e-21, times, np.inf)
        return np.min(later, axis=1)


def dc_state(model, layout, pin_volts, step_limit=400):
    """Settled states for a fixed input, by backward Euler with growing steps.

    A stack has several unknowns and a node between two off devices is set
    only by leakage, so a pseudo-transient is used rather than a root search.
    """
    count = len(pin_volts)
    size = len(layout.nodes)
    voltages = np.full((count, size), 0.5 * model.vdd)
    step = np.full(count, 1e-13)
    low, high = VOLTAGE_RANGE
    for _ in range(step_limit):
        old = voltages.copy()
        new = old.copy()
        for _ in range(20):
            current, matrix, _, jacobian = assemble(model, layout, new, pin_volts)
            residual = np.einsum("wij,wj->wi", matrix, new - old) - step[:, None] * current
            system = matrix - step[:, None, None] * jacobian
            delta = np.linalg.solve(system, -residual[..., None])[..., 0]
            # keep the iterate inside the tables; a smaller step follows if it had to be held
            new = np.clip(new + delta, low, high)
            if np.all(np.abs(delta) < 1e-9):
                break
        moved = np.max(np.abs(new - old), axis=1)
        voltages = new
        if np.all((moved < 1e-7) & (step >= 1e-3)):
            break
        step = np.where(moved < 0.1, np.minimum(step * 3.0, 1.0), step * 0.5)
    else:
        raise ValueError(f"{model.key}: no settled state within {step_limit} steps")
    pinned = np.any((voltages <= low + 1e-6) | (voltages >= high - 1e-6), axis=1)
    if np.any(pinned):
        raise ValueError(f"{model.key}: settled state lies on the table edge at input "
                         f"{pin_volts[np.flatnonzero(pinned)[0]]:.3f} V")
    return voltages


def solve(model, waveforms, loads, stop_times, options=None):
    """Integrate every waveform into its lumped load at the arc's output pin.

    Each waveform runs until it is past its stop time and the output pin has
    settled at its final DC value, or until the step limit, which is a failure.
    """
    options = options or Options()
    layout = _layout(model)
    count = len(waveforms)
    size = len(layout.nodes)
    low, high = VOLTAGE_RANGE
    loads = np.broadcast_to(np.asarray(loads, dtype=float), (count,)).copy()
    stop_times = np.broadcast_to(np.asarray(stop_times, dtype=float), (count,)).copy()
    output_slot = layout.nodes.index(model.pin)
    load_matrix = np.zeros((count, size, size))
    load_matrix[:, output_slot, output_slot] = loads
    inputs = _Inputs(waveforms)
    everyone = np.arange(count)

    start = inputs.times[:, 0].copy()
    final_state = dc_state(model, layout, inputs.volts[everyone, inputs.last])
    pin = inputs.at(everyone, start)
    voltages = dc_state(model, layout, pin)

    moments = start.copy()
    step = np.full(count, options.first_step)
    past_times = np.tile(moments[:, None], (1, 3))
    past_states = np.tile(voltages[:, None, :], (1, 3, 1))
    filled = np.ones(count, dtype=int)
    record = [(everyone, moments.copy(), voltages.copy(), pin.copy())]
    active = np.ones(count, dtype=bool)
    failures = [None] * count
    steps = np.zeros(count, dtype=int)
    settle = options.settle_fraction * model.vdd

    current, matrix, coupling, _ = assemble(model, layout, voltages, pin, gradient=False)

    while np.any(active):
        live = np.flatnonzero(active)

        # land exactly on input breakpoints
        breakpoint = inputs.next_breakpoint(live, moments[live])
        trial = np.maximum(np.minimum(step[live], breakpoint - moments[live]), options.min_step)
        target = moments[live] + trial
        pin_next = inputs.at(live, target)

        old = voltages[live]
        new = old.copy()
        f0, m0, b0 = current[live], matrix[live], coupling[live]
        converged = np.zeros(len(live), dtype=bool)
        left = np.zeros(len(live), dtype=bool)
        exit_node = np.zeros(len(live), dtype=int)
        exit_volts = np.zeros(len(live))
        for _ in range(options.newton_limit):
            # freeze a waveform whose iterate leaves the tables; a smaller step decides
            outside = ((new < low) | (new > high) | ~np.isfinite(new)) & ~left[:, None]
            leaving = np.any(outside, axis=1)
            if np.any(leaving):
                rows = np.flatnonzero(leaving)
                exit_node[rows] = np.argmax(outside[rows], axis=1)
                exit_volts[rows] = new[rows, exit_node[rows]]
                left |= leaving
                new[rows] = old[rows]
            f1, m1, b1, j1 = assemble(model, layout, new, pin_next)
            charge = 0.5 * (m0 + m1) + load_matrix[live]
            residual = (np.einsum("wij,wj->wi", charge, new - old)
                        + 0.5 * (b0 + b1) * (pin_next - pin[live])[:, None]
                        - 0.5 * trial[:, None] * (f0 + f1))
            system = charge - 0.5 * trial[:, None, None] * j1
            delta = np.linalg.solve(system, -residual[..., None])[..., 0]
            delta[left] = 0.0
            new = new + delta
            converged = np.all(np.abs(delta) < options.newton_volts, axis=1) & ~left
            if np.all(converged | left):
                break
        exited = left & (trial <= options.exit_step)

        # truncation error from the third divided difference
        t0, t1, t2 = past_times[live, 0], past_times[live, 1], past_times[live, 2]
        v0, v1, v2 = past_states[live, 0], past_states[live, 1], past_states[live, 2]
        with np.errstate(divide="ignore", invalid="ignore"):
            d01 = (v1 - v0) / (t1 - t0)[:, None]
            d12 = (v2 - v1) / (t2 - t1)[:, None]
            d23 = (new - v2) / (target - t2)[:, None]
            d012 = (d12 - d01) / (t2 - t0)[:, None]
            d123 = (d23 - d12) / (target - t1)[:, None]
            d0123 = (d123 - d012) / (target - t0)[:, None]
            error = np.max(np.abs(d0123), axis=1) * trial ** 3 / 2.0
        error = np.where(filled[live] >= 3, np.nan_to_num(error, nan=0.0, posinf=0.0), 0.0)
        swing = np.max(np.abs(new - old), axis=1)
        accept = converged & (error <= options.lte_volts) & (swing <= options.max_step_volts)
        accept |= converged & (trial <= options.min_step * 1.0001)

        # record range exits as failed results
        for index in np.flatnonzero(exited):
            number = live[index]
            failures[number] = {"reason": "range", "node": layout.nodes[exit_node[index]],
                                "time": float(target[index]), "volts": float(exit_volts[index])}
        steps[live] += 1

        # take the accepted steps
        taken = live[accept & ~exited]
        if len(taken):
            chosen = accept & ~exited
            moments[taken] = target[chosen]
            voltages[taken] = new[chosen]
            pin[taken] = pin_next[chosen]
            past_times[taken] = np.concatenate([past_times[taken, 1:], moments[taken, None]], axis=1)
            past_states[taken] = np.concatenate([past_states[taken, 1:], voltages[taken, None, :]], axis=1)
            filled[taken] += 1
            record.append((taken, moments[taken].copy(), voltages[taken].copy(), pin[taken].copy()))

        # next step from the error estimate
        with np.errstate(divide="ignore"):
            grow = np.where(error > 0, 0.9 * (options.lte_volts / np.maximum(error, 1e-300)) ** (1 / 3), 2.0)
        grow = np.clip(grow, 0.3, 2.0)
        over = swing > options.max_step_volts
        grow = np.where(over, np.minimum(grow, 0.8 * options.max_step_volts / np.maximum(swing, 1e-30)), grow)
        grow = np.where(converged, grow, 0.25)
        step[live] = np.clip(trial * grow, options.min_step, options.max_step)

        # a node between two off devices creeps on leakage for microseconds, so only the pin counts
        done = ((moments[live] >= stop_times[live])
                & (np.abs(voltages[live, output_slot] - final_state[live, output_slot]) < settle))
        limit = steps[live] >= options.step_limit
        for index in np.flatnonzero(limit & ~done & ~exited):
            number = live[index]
            failures[number] = {"reason": "step limit", "node": None, "time": float(moments[number]),
                                "volts": None}
        active[live[done | limit | exited]] = False
        if np.any(active):
            current, matrix, coupling, _ = assemble(model, layout, voltages, pin, gradient=False)

    # gather each waveform's accepted points
    rows = np.concatenate([entry[0] for entry in record])
    times = np.concatenate([entry[1] for entry in record])
    states = np.concatenate([entry[2] for entry in record])
    pins = np.concatenate([entry[3] for entry in record])
    order = np.lexsort((times, rows))
    rows, times, states, pins = rows[order], times[order], states[order], pins[order]
    bounds = np.searchsorted(rows, np.arange(count + 1))
    results = []
    for number in range(count):
        part = slice(bounds[number], bounds[number + 1])
        nodes = {name: states[part, slot] for slot, name in enumerate(layout.nodes)}
        results.append(Result(times[part], nodes, pins[part], failures[number], int(steps[number])))
    return results
