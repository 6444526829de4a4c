# Cell characterisation: forced-node DC and AC sweeps in ngspice

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kopath import cells as cellfile
from kopath import kit
from kopath.csm.model import VOLTAGE_RANGE, ArcModel, BranchModel, Table, save_models
from kopath.netlist import branch_subckt, find_branches, find_stages, read_subckt
from kopath.ngspice import core_count, run_deck

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ["VPWR", "VGND", "VPB", "VNB"]
DC_STEP = {2: 0.025, 3: 0.05}
GATE_ZONE = (0.2, 1.6)
AC_STEP = {1: 0.1, 2: 0.1, 3: 0.2}
AC_FREQUENCY = 1e6


class CharacterizeError(Exception):
    pass


def grid(step):
    low, high = VOLTAGE_RANGE
    count = int(round((high - low) / step)) + 1
    return np.round(low + step * np.arange(count), 6)


def dc_axes(count):
    """Voltage points of each axis of a current table with this many axes.

    A three-axis table loops over its first axis (a gate) and sweeps its two channel
    nodes at 25 mV, because a node inside a conducting stack sits within tens of
    millivolts of a rail (50 mV there put the nand3_1 A->Y trip point 2.2 mV off).
    The gate gets 25 mV only where the devices turn on, since 50 mV across that
    range left nand3_1 A->Y 2 ps fast on a 1.5 ns ramp into 0.5 fF.
    """
    if count > 3:
        raise CharacterizeError(f"a table of {count} axes is refused, at most three are supported")
    fine = grid(DC_STEP[2])
    if count < 3:
        return [fine] * count
    zone = np.arange(GATE_ZONE[0], GATE_ZONE[1] + 1e-9, DC_STEP[2])
    gate = np.unique(np.round(np.concatenate([grid(DC_STEP[3]), zone]), 6))
    return [gate, fine, fine]


@dataclass
class Sweep:
    """One branch of one arc and side state, with its sources."""

    label: str
    branch: object
    moving: list
    held: dict
    model_index: int

    def source(self, node):
        return f"v{self.branch.name}_{node}".lower()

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
    sweeps: list = field(default_factory=list)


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
                    sweep = Sweep(f"{arc.related_pin}-{arc.pin}-{side_label(side)}-{branch.name}",
                                  branch, moving, held, model_index)
                    if len(sweep.axes) > 3:
                        raise CharacterizeError(f"{name}: {branch.name} has {len(sweep.axes)} axes, "
                                                "at most three are supported")
                    plan.sweeps.append(sweep)
                moving_nodes += stage.outputs + stage.internal
    return plan


def side_label(side):
    return "".join(f"{name}{value}" for name, value in side) or "none"


def circuit_text(plan, branches=None):
    """Every branch instanced once, each port on a source of its own."""
    lines = []
    for branch in branches or plan.branches:
        text, ports = branch_subckt(branch, SUPPLIES)
        lines.append(text)
        nodes = [f"{branch.name}_{port}" for port in ports]
        lines.append(f"x{branch.name} " + " ".join(nodes) + f" {branch.name}")
        for port in ports:
            value = plan.vdd if port in ("VPWR", "VPB") else 0.0
            lines.append(f"v{branch.name}_{port} {branch.name}_{port} 0 dc {value:g}")
        lines.append("")
    return "\n".join(lines)


def dc_block(sweep):
    axes = sweep.axes
    points = dc_axes(len(axes))
    low, high = VOLTAGE_RANGE
    step = DC_STEP[2]
    currents = " ".join(f"i({sweep.source(node)})" for node in sweep.branch.channel)
    record = f"wrdata dc_{sweep_file(sweep)}.txt {currents}"
    lines = [f"* {sweep.label}"]
    lines += [f"alter {sweep.source(node)} dc = {value:.6g}" for node, value in sweep.held.items()]
    inner = f"dc {sweep.source(axes[-1])} {low} {high} {step}"
    if len(axes) <= 2:
        if len(axes) == 2:
            inner += f" {sweep.source(axes[-2])} {low} {high} {step}"
        lines += [inner, record, "destroy all"]
        return "\n".join(lines)

    # the gate by loop, both channel nodes in one nested run
    first = " ".join(f"{value:.4f}" for value in points[0])
    inner += f" {sweep.source(axes[-2])} {low} {high} {step}"
    lines += [f"foreach first {first}", f"  alter {sweep.source(axes[0])} dc = $first",
              f"  {inner}", f"  {record}", "  destroy all", "end"]
    return "\n".join(lines)


def ac_block(sweep):
    step = AC_STEP[len(sweep.axes)]
    values = " ".join(f"{value:.4f}" for value in grid(step))
    sources = [sweep.source(node) for node in sweep.axes]
    currents = " ".join(f"i({source})" for source in sources)
    lines = [f"* {sweep.label}"]
    lines += [f"alter {sweep.source(node)} dc = {value:.6g}" for node, value in sweep.held.items()]
    indent = ""
    for number, source in enumerate(sources):
        lines.append(f"{indent}foreach axis{number} {values}")
        lines.append(f"{indent}  alter {source} dc = $axis{number}")
        indent += "  "
    for excited, source in enumerate(sources):
        for other in sources:
            lines.append(f"{indent}alter {other} ac = {1 if other == source else 0}")
        lines.append(f"{indent}ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
        lines.append(f"{indent}wrdata ac_{sweep_file(sweep)}_{excited}.txt {currents}")
        lines.append(f"{indent}destroy all")
    for number in reversed(range(len(sources))):
        indent = "  " * number
        lines.append(f"{indent}end")
    lines += [f"alter {source} ac = 0" for source in sources]
    return "\n".join(lines)


def sweep_file(sweep):
    return f"m{sweep.model_index}{sweep.branch.name}"


def render(template_name, plan, sweeps_text, branches=None):
    paths = kit.kit_paths()
    template = (ROOT / "decks" / template_name).read_text()
    return template.format(cell=plan.cell, models=paths.models, section=paths.model_section,
                           temperature=f"{plan.temperature:g}", stages=circuit_text(plan, branches),
                           sweeps=sweeps_text)


def read_rows(path, columns, rows):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacterizeError(f"{path}: unreadable sweep data ({error})") from None
    if data.shape != (rows, columns):
        raise CharacterizeError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                                f"expected {rows} of {columns}")
    return data


def dc_table(sweep, run_dir):
    """Current the branch delivers into each channel node, over the branch's axes."""
    axes = dc_axes(len(sweep.axes))
    shape = tuple(len(axis) for axis in axes)
    channel = len(sweep.branch.channel)
    rows = int(np.prod(shape))
    data = read_rows(run_dir / f"dc_{sweep_file(sweep)}.txt", 1 + channel, rows)
    if not np.allclose(data[:, 0], np.tile(axes[-1], rows // shape[-1]), atol=1e-6):
        raise CharacterizeError(f"{run_dir}: inner sweep of {sweep.label} is not the expected grid")

    # a source's branch current flows into its + node, which is what the branch delivers
    values = data[:, 1:].reshape(shape + (channel,))
    return Table(axes, values)


def ac_table(sweep, run_dir):
    """Charge matrix dQ_i/dV_j over the coarser grid, used as measured."""
    axis = grid(AC_STEP[len(sweep.axes)])
    count = len(sweep.axes)
    rows = len(axis) ** count
    omega = 2 * math.pi * AC_FREQUENCY
    matrix = np.zeros((rows, count, count))
    for excited in range(count):
        data = read_rows(run_dir / f"ac_{sweep_file(sweep)}_{excited}.txt", 1 + 2 * count, rows)
        if not np.allclose(data[:, 0], AC_FREQUENCY):
            raise CharacterizeError(f"{run_dir}: AC frequency column of {sweep.label} is wrong")
        for row in range(count):
            matrix[:, row, excited] = -data[:, 2 + 2 * row] / omega
    return Table([axis] * count, matrix.reshape((len(axis),) * count + (count, count)))


def session_seconds(run_dir):
    stamps = (run_dir / "stamps.txt").read_text().split()
    if len(stamps) != 2:
        raise CharacterizeError(f"{run_dir}/stamps.txt: expected two time stamps")
    return float(stamps[1]) - float(stamps[0])


@dataclass
class Session:
    """One ngspice session: a share of a cell's sweeps of one kind."""

    plan: CellPlan
    kind: str
    sweeps: list
    folder: Path

    def points(self):
        if self.kind == "dc":
            return sum(int(np.prod([len(axis) for axis in dc_axes(len(s.axes))])) for s in self.sweeps)
        return sum(len(s.axes) * len(grid(AC_STEP[len(s.axes)])) ** len(s.axes) for s in self.sweeps)

    def run(self):
        if self.kind == "dc":
            deck = render("csm_dc.sp", self.plan, "\n\n".join(dc_block(sweep) for sweep in self.sweeps))
            outputs = [f"dc_{sweep_file(sweep)}.txt" for sweep in self.sweeps]
        else:
            # a three-axis charge sweep runs with only its own branch in the circuit
            alone = [self.sweeps[0].branch] if len(self.sweeps[0].axes) == 3 else None
            deck = render("csm_ac.sp", self.plan, "\n\n".join(ac_block(sweep) for sweep in self.sweeps), alone)
            outputs = [f"ac_{sweep_file(sweep)}_{number}.txt"
                       for sweep in self.sweeps for number in range(len(sweep.axes))]
        run_deck(deck, self.folder, f"csm_{self.kind}", outputs + ["stamps.txt"])
        return session_seconds(self.folder)


def sessions_for(plan, build_dir):
    """One session sweeps the cell's whole current grid; charges go beside it.

    The one- and two-axis charge sweeps share a session, and each three-axis one
    gets a session of its own, because every ac solves the operating point of
    every instance in the circuit.
    """
    runs = build_dir / "runs"
    sessions = [Session(plan, "dc", list(plan.sweeps), runs / f"{plan.cell}-dc")]
    small = [sweep for sweep in plan.sweeps if len(sweep.axes) < 3]
    large = [sweep for sweep in plan.sweeps if len(sweep.axes) == 3]
    if small:
        sessions.append(Session(plan, "ac", small, runs / f"{plan.cell}-ac"))
    for number, sweep in enumerate(large):
        sessions.append(Session(plan, "ac", [sweep], runs / f"{plan.cell}-ac{number + 1}"))
    return sessions


def characterize_cells(names, build_dir=None, workers=None, log=print):
    """Characterise cells with the sessions of every cell in one pool, one thread a run."""
    build_dir = Path(build_dir or ROOT / "build")
    workers = workers or core_count()
    plans = [plan_cell(name) for name in names]
    sessions = []
    for plan in plans:
        sessions += sessions_for(plan, build_dir)

    # longest sessions first, so the pool ends together
    order = sorted(sessions, key=lambda session: -session.points())
    started = time.time()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        seconds = dict(zip(map(id, order), pool.map(lambda session: session.run(), order)))
    log(f"characterisation: {len(sessions)} ngspice sessions on {workers} workers, "
        f"{time.time() - started:.1f} s wall")

    results = {}
    for plan in plans:
        mine = [session for session in sessions if session.plan is plan]
        for kind in ("dc", "ac"):
            points = sum(session.points() for session in mine if session.kind == kind)
            spent = sum(seconds[id(session)] for session in mine if session.kind == kind)
            log(f"{plan.cell}: {kind.upper()} {points} points in {spent:.1f} s of sweeps "
                f"({1e3 * spent / points:.3f} ms a point, model load excluded)")
        folder = {(id(sweep), session.kind): session.folder for session in mine for sweep in session.sweeps}
        models = []
        for model_index, (arc, side) in enumerate(plan.arcs):
            branches = []
            for sweep in (item for item in plan.sweeps if item.model_index == model_index):
                branches.append(BranchModel(
                    sweep.branch.name, sweep.branch.stage.name, sweep.branch.polarity, sweep.moving,
                    list(sweep.branch.channel), dc_table(sweep, folder[(id(sweep), "dc")]),
                    ac_table(sweep, folder[(id(sweep), "ac")]), dict(sweep.held)))
            models.append(ArcModel(plan.cell, arc.related_pin, arc.pin, arc.timing_type, tuple(side),
                                   branches, plan.vdd))
        path = build_dir / "csm" / f"{plan.cell}.npz"
        save_models(path, models)
        log(f"{plan.cell}: {len(models)} arc models from {len(plan.sweeps)} branch sweeps written to {path}")
        results[plan.cell] = models
    return results


def characterize(name, build_dir=None, log=print):
    return characterize_cells([name], build_dir, log=log)[name]
