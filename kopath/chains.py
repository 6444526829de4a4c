# Stage chains from moving nodes

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kopath.checks.common import CellUnderTest, CheckError
from kopath.ngspice import deck_digest
from kopath.transient import Run, run_session, session_deck
from kopath.tristate import output_lines, output_rule

# The short transient: the input edge, the window after it, the step and the output's load
EDGE_START = 50e-12
EDGE_TIME = 20e-12
STOP = 1e-9
STEP = 1e-12
LOAD = 2e-15

# Share of the supply a node must move across the edge to count as moving, and
# the most a node that stays may differ between the rising and falling runs
MOVE_SHARE = 0.5
STATIC_SHARE = 0.1


class ChainError(Exception):
    pass


@dataclass
class Chain:
    """The stages of one arc and side state in order from the pin, and each node's level before the edge
    and at the end of the window."""

    stages: list
    levels: dict
    after: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Probe:
    """One instance of the cell in the transient: an arc, a side state and an input edge.

    A three-state arc's probe carries its timing type and output edge, which
    set the output's hold or pull as the model's runs have them.
    """

    number: int
    related_pin: str
    pin: str
    side: tuple
    input_edge: str
    timing_type: str = "combinational"
    output_edge: str = "rise"

    @property
    def instance(self):
        return f"c{self.number}"


def probes(arcs):
    """An instance for every arc, side state and input edge."""
    keys = dict.fromkeys((arc.related_pin, arc.pin, tuple(sensitisation.side), sensitisation.input_edge,
                          arc.timing_type, sensitisation.output_edge)
                         for arc in arcs for sensitisation in arc.sensitisations)
    return [Probe(number, *key) for number, key in enumerate(keys)]


def watched_nodes(stages, storage=()):
    """Every channel node, stage outputs first, and every storage node once."""
    return list(dict.fromkeys([node for stage in stages for node in stage.outputs]
                              + [node for stage in stages for node in stage.internal] + list(storage)))


def chain_circuit(cell, netlist, ports, probes_list, vdd):
    """Every probe side by side: its pin ramped once, the side inputs tied, the output loaded."""
    under = CellUnderTest(cell, netlist, ports)
    lines = [f"vvpwr vpwr 0 {vdd:g}"]
    for probe in probes_list:
        k = probe.number
        start, end = (0.0, vdd) if probe.input_edge == "rise" else (vdd, 0.0)
        pins = {name: "vpwr" if value else "0" for name, value in probe.side}
        pins.update({name: f"{name.lower()}{k}" for name in cell.outputs()})
        pins[probe.related_pin] = f"i{k}"
        lines.append(f"* {probe.related_pin}->{probe.pin} {probe.side} {probe.input_edge}")
        lines.append(f"v{k} i{k} 0 pwl(0 {start:g} {EDGE_START:.6g} {start:g} "
                     f"{EDGE_START + EDGE_TIME:.6g} {end:g})")
        lines.append(under.instance(probe.instance, pins))
        lines += under.stored_state(probe.instance, probe.side, vdd)
        lines.append(f"cl{k} {probe.pin.lower()}{k} 0 {LOAD:.6g}")
        lines += output_lines(output_rule(probe.timing_type, probe.output_edge, vdd), f"{probe.pin.lower()}{k}", k)
    return "\n".join(lines)


def node_name(probe, node, ports):
    """The deck's name of a cell node in one probe's instance."""
    if node in ports:
        return f"{node.lower()}{probe.number}"
    return f"x{probe.instance}.{node}".lower()


def _levels(plot, probes_list, nodes, ports):
    """Each probe's nodes before the edge and at the end of the window."""
    before = np.searchsorted(plot.scale, EDGE_START) - 1
    levels = {}
    for probe in probes_list:
        levels[probe.number] = {node: [float(plot.vector(node_name(probe, node, ports))[index])
                                       for index in (max(before, 0), -1)]
                                for node in nodes}
    return levels


def read_levels(cache, found, nodes):
    """Cached levels, which must hold two numbers for every watched node of every probe."""
    try:
        stored = json.loads(cache.read_text())
        levels = {int(key): value for key, value in stored["levels"].items()}
        if sorted(levels) != [probe.number for probe in found]:
            raise ValueError("the probes differ")
        for mine in levels.values():
            if sorted(mine) != sorted(nodes):
                raise ValueError("the nodes differ")
            pairs = list(mine.values())
            if not all(len(pair) == 2 and all(isinstance(value, float) for value in pair) for pair in pairs):
                raise ValueError("a level is not a pair of numbers")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ChainError(f"{cache}: the cached levels do not read back whole ({error})") from None
    return levels


def measure_levels(cell, subckt, stages, arcs, vdd, netlist, run_dir, cache_dir):
    """Node levels before and after each probe's edge, from the cache when the deck is unchanged."""
    found = probes(arcs)
    if any(name not in cell.inputs() for probe in found for name, _ in probe.side) and not cell.storage:
        raise ChainError(f"{cell.name}: a side state holds a stored state, and the cell names no storage "
                         "nodes to set it on")
    nodes = watched_nodes(stages, cell.storage)
    vectors = [node_name(probe, node, subckt.ports) for probe in found for node in nodes]
    run = Run("chains", STOP, STEP, [], vectors)
    try:
        circuit = chain_circuit(cell, netlist, subckt.ports, found, vdd)
    except CheckError as error:
        raise ChainError(str(error)) from None
    title = f"{cell.name} moving nodes"
    deck = session_deck(title, circuit, [run], "chains.raw", [netlist])
    # the netlist is included by name, so its text joins the digest
    cache = Path(cache_dir) / cell.name / f"chains-{deck_digest(deck, Path(netlist).read_text())}.json"
    if cache.is_file():
        return found, read_levels(cache, found, nodes), cache
    measured = run_session(title, circuit, [run], run_dir, "chains", [netlist])[0]
    levels = _levels(measured.plot, found, nodes, subckt.ports)

    # keep one cache file of this kind a cell, written whole before it takes its name
    cache.parent.mkdir(parents=True, exist_ok=True)
    partial = cache.with_name(cache.name + ".partial")
    partial.write_text(json.dumps({"levels": levels}, indent=1) + "\n")
    for older in cache.parent.glob("chains-*.json"):
        older.unlink()
    partial.rename(cache)
    return found, levels, None


def stored_levels(cell, probe, mine, moving, vdd):
    """The stored level of each storage node that stays, which the node must hold before and after the edge.

    A storage node that moves must start at its stored level; one that stays
    is held there in the model, so a latch that did not keep its state
    through the edge (the master under the clock's high phase) stops here.
    """
    stored = cell.stored_levels(probe.side, vdd)
    held = {}
    for node, volts in stored.items():
        start, end = mine[node]
        ends = [start] if node in moving else [start, end]
        for when, level in zip(("before", "after"), ends):
            if abs(level - volts) > STATIC_SHARE * vdd:
                raise ChainError(f"{cell.name} {probe.related_pin}->{probe.pin} {probe.side}: storage node {node} "
                                 f"sits at {level:.3f} V {when} the edge, not at its stored {volts:g} V")
        if node not in moving:
            held[node] = volts
    return held


def chain_of(cell, stages, related_pin, pin, moving, levels, after=None):
    """Stages whose outputs move, in the stages' order from the inputs, joined from the pin to the output."""
    chain = [stage for stage in stages if any(node in moving for node in stage.outputs)]
    reached = {related_pin}
    for stage in chain:
        if not reached & set(stage.gates):
            raise ChainError(f"{cell.name} {related_pin}->{pin}: moving node {stage.outputs[0]} has no moving "
                             f"gate among {', '.join(stage.gates)}")
        reached |= set(stage.outputs)
    if pin not in moving:
        raise ChainError(f"{cell.name} {related_pin}->{pin}: the output does not move")
    return Chain(chain, levels, dict(after or {}))


def chains_from_levels(cell, stages, found, levels, vdd):
    """The stage chain of every arc and side state from its probes' levels before and after the edge.

    Each side state runs with the input rising and falling, and both must move
    the same nodes; a node that moves on neither keeps its level before the
    edge, which must agree between the two runs.
    """
    chains, ends = {}, {}
    inner = {node for stage in stages for node in stage.internal} - set(cell.storage or {})
    for probe in found:
        key = (probe.related_pin, probe.pin, probe.side)
        mine = levels[probe.number]
        moving = [node for node, (start, end) in mine.items() if abs(end - start) > MOVE_SHARE * vdd]
        start_levels = {node: round(start, 4) for node, (start, _) in mine.items()}
        start_levels.update(stored_levels(cell, probe, mine, moving, vdd))
        if key not in chains:
            chains[key] = (moving, start_levels, probe)
            ends[key] = {node: round(end, 4) for node, (_, end) in mine.items()}
            continue
        first_moving, first_levels, first = chains[key]
        outer, first_outer = ([node for node in nodes if node not in inner] for nodes in (moving, first_moving))
        if sorted(outer) != sorted(first_outer):
            raise ChainError(f"{cell.name} {probe.related_pin}->{probe.pin} {probe.side}: the {first.input_edge} "
                             f"edge moves {', '.join(first_outer)}, the {probe.input_edge} edge "
                             f"{', '.join(outer)}")

        # an inner node of a stack may float to another level, and no gate reads it
        for node, start in start_levels.items():
            if node in inner or node in moving:
                continue
            if abs(start - first_levels[node]) > STATIC_SHARE * vdd:
                raise ChainError(f"{cell.name} {probe.related_pin}->{probe.pin} {probe.side}: node {node} stays "
                                 f"but sits at {first_levels[node]:.3f} V and {start:.3f} V")

        # hold a node that stays at its level before the rising input edge
        rising = first_levels if first.input_edge == "rise" else start_levels
        chains[key] = (moving, rising, first)
    return {key: chain_of(cell, stages, key[0], key[1], moving, start_levels, ends[key])
            for key, (moving, start_levels, _) in chains.items()}


def find_chains(cell, subckt, stages, arcs, vdd, netlist, run_dir, cache_dir, log=None):
    """The stage chain of every arc and side state, from which nodes move in a short transient."""
    found, levels, cached = measure_levels(cell, subckt, stages, arcs, vdd, netlist, run_dir, cache_dir)
    if log:
        log(f"{cell.name}: moving nodes of {len(found)} edges "
            + (f"read from {cached}" if cached else "from one transient"))
    return chains_from_levels(cell, stages, found, levels, vdd)
