# Side state of each timed stage

from __future__ import annotations

from dataclasses import dataclass

from kopath import cells as cellfile

# Arc types of report_dcalc against Liberty timing types
ARC_TYPES = {"combinational": "combinational", "Reg Clk to Q": "rising_edge",
             "tristate enable": "three_state_enable", "tristate disable": "three_state_disable"}

from kopath.designs.flow import DIGITS

# OpenSTA keeps table values in single precision
FLOAT_SHARE = 1e-6


class SensitiseError(Exception):
    pass


@dataclass(frozen=True)
class Timed:
    """The side state OpenSTA timed a stage with, and the timing group it came from."""

    side: tuple
    states: tuple
    group: str
    delays: dict

    def levels(self) -> dict:
        """Side pins by logic level, storage states left out."""
        return {name: value for name, value in self.side if name not in self.states}

    def stored(self) -> dict:
        return {name: value for name, value in self.side if name in self.states}

    def text(self) -> str:
        return "&".join(name if value else f"!{name}" for name, value in self.side) or "none"


def _label(stage) -> str:
    return f"{stage.instance} {stage.from_pin} {stage.from_edge} -> {stage.to_pin} {stage.to_edge}"


def _group_name(group) -> str:
    return f"when {group.when}" if group.when else "default"


def _tolerance(table, slew, load, time_unit, load_unit) -> float:
    """Half a printed digit of delay, plus what half a printed digit of slew and of load can move the table."""
    half_time = 0.5 * 10 ** -DIGITS * time_unit
    half_load = 0.5 * 10 ** -DIGITS * load_unit
    here = table.lookup(slew, load)
    return (half_time + FLOAT_SHARE * abs(here) + abs(table.lookup(slew + half_time, load) - here)
            + abs(table.lookup(slew, load + half_load) - here))


def _edge_of(function, side: dict, pin: str, input_edge: str) -> str | None:
    before, after = (0, 1) if input_edge == "rise" else (1, 0)
    low = function.evaluate({**side, pin: before})
    high = function.evaluate({**side, pin: after})
    if low == high:
        return None
    return "rise" if high > low else "fall"


def timed_sensitisation(stage, groups, cell, time_unit: float, load_unit: float) -> Timed:
    """The side state whose timing group gives, at the slew and load report_dcalc printed, the delay it printed.

    The default group holds the slowest side state at each index point, so a
    match of the default group alone is read as the side state that is
    slowest at the printed point. Two side states that match both stop the
    path as ambiguous, and a side state whose output edge is not the path's
    stops it too.
    """
    timing_type = ARC_TYPES.get(stage.arc_type)
    if timing_type is None:
        raise SensitiseError(f"{_label(stage)}: arc type {stage.arc_type!r} has no Liberty timing type")
    if stage.timed_slew is None or stage.timed_load is None or stage.timed_delay is None:
        raise SensitiseError(f"{_label(stage)}: report_dcalc printed no input slew or load for the arc")
    table_name = "cell_rise" if stage.to_edge == "rise" else "cell_fall"
    mine = [group for group in groups if group.pin == stage.to_pin and group.related_pin == stage.from_pin
            and group.timing_type == timing_type and (not stage.arc_sense or group.timing_sense == stage.arc_sense)
            and table_name in group.tables]
    if not mine:
        raise SensitiseError(f"{_label(stage)}: {stage.cell} has no {timing_type} {stage.arc_sense} group with "
                             f"{table_name}")
    arcs = [arc for arc in cellfile.derive_arcs(cell) if arc.related_pin == stage.from_pin
            and arc.pin == stage.to_pin and arc.timing_type == timing_type
            and (not stage.arc_sense or arc.timing_sense == stage.arc_sense)]
    if len(arcs) != 1:
        raise SensitiseError(f"{_label(stage)}: {len(arcs)} arcs of {cell.name} fit the stage")
    arc = arcs[0]
    candidates = [item for item in arc.sensitisations if item.input_edge == stage.from_edge]

    # Each group's delay at the printed point, and which of them give the printed delay
    delays, matched = {}, []
    for group in mine:
        table = group.tables[table_name]
        value = table.lookup(stage.timed_slew, stage.timed_load)
        delays[_group_name(group)] = value
        allowed = _tolerance(table, stage.timed_slew, stage.timed_load, time_unit, load_unit)
        if abs(value - stage.timed_delay) <= allowed:
            matched.append(group)
    if not matched:
        given = ", ".join(f"{name} {value * 1e12:.4f} ps" for name, value in delays.items())
        raise SensitiseError(f"{_label(stage)}: no timing group gives the printed delay "
                             f"{stage.timed_delay * 1e12:.4f} ps "
                             f"at {stage.timed_slew * 1e12:.3f} ps and {stage.timed_load * 1e15:.3f} fF ({given})")

    # The side state of each matching group
    by_when = {item.when(): item for item in candidates}
    chosen = {}
    for group in matched:
        if group.when:
            if group.when not in by_when:
                raise SensitiseError(f"{_label(stage)}: when {group.when} names no side state of the arc")
            item = by_when[group.when]
        else:
            edged = [item for item in candidates if item.output_edge == stage.to_edge]
            if not edged:
                raise SensitiseError(f"{_label(stage)}: no side state of the arc gives {stage.to_edge} at "
                                     f"{stage.to_pin}")
            if len(edged) > 1:
                slowest = []
                for item in edged:
                    when_delay = delays.get(f"when {item.when()}")
                    if when_delay is None:
                        raise SensitiseError(f"{_label(stage)}: the default group matches and side state "
                                             f"{item.when()} has no group of its own to rank it")
                    slowest.append((when_delay, item.when(), item))
                slowest.sort(key=lambda entry: (-entry[0], entry[1]))
                edged = [slowest[0][2]]
            item = edged[0]
        chosen.setdefault(item.side, (item, []))[1].append(_group_name(group))
    if len(chosen) > 1:
        names = "; ".join(f"{'&'.join(n if v else '!' + n for n, v in side)} by {', '.join(found)}"
                          for side, (_, found) in chosen.items())
        raise SensitiseError(f"{_label(stage)}: ambiguous side state, the printed delay "
                             f"{stage.timed_delay * 1e12:.4f} ps fits {names}")
    item, found = next(iter(chosen.values()))

    # The side state must move the output the way the path does
    function = cell.pins[stage.to_pin].function
    side = dict(item.side)
    if timing_type in ("three_state_enable", "three_state_disable"):
        edge = item.output_edge
    elif timing_type in cellfile.CLOCKED_TYPES:
        stored, inverse = cell.ff.state
        before = function.evaluate({**side, inverse: 1 - side[stored]})
        following = cell.ff.next_state.evaluate(side)
        after = function.evaluate({**side, stored: following, inverse: 1 - following})
        edge = None if before == after else ("rise" if after > before else "fall")
    else:
        edge = _edge_of(function, side, stage.from_pin, stage.from_edge)
    if edge != stage.to_edge:
        raise SensitiseError(f"{_label(stage)}: side state {item.when() or 'none'} gives {edge or 'no edge'} at "
                             f"{stage.to_pin}, the path has {stage.to_edge}")
    return Timed(tuple(item.side), tuple(item.states), " and ".join(found), delays)
