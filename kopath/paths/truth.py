# Path truth: each mended path deck in ngspice, measured twice

from __future__ import annotations

from dataclasses import asdict, dataclass, field
from pathlib import Path

from kopath import devicelib
from kopath.paths.deck import LOAD_SHARE, DeckError, mend, stage_load
from kopath.paths.sensitise import timed_sensitisation
from kopath.transient import Run, run_session

# Largest time step of a path truth run: the limit the path step study keeps (bench/path_steps.py)
MAX_STEP = 2e-12

# The ramp at the first cell pin starts after this much settled time
RAMP_START = 50e-12

# Time after the ramp: this many times OpenSTA's path delay, and this much more
STOP_SHARE = 1.5
STOP_MARGIN = 300e-12


@dataclass
class StageTruth:
    instance: str
    cell: str
    arc: str
    arc_type: str
    from_edge: str
    to_edge: str
    side: str
    group: str
    receivers: list
    load_printed: float
    load_deck: float
    sta_delay: float
    sta_slew: float
    sta_wire: float
    spice_delay: float
    spice_slew: float
    spice_wire: float


@dataclass
class PathTruth:
    design: str
    label: str
    startpoint: str
    endpoint: str
    end_edge: str
    first_pin: str
    slack: float | None
    sta_arrival: float
    sta_path: float
    spice_path: float
    writer: str
    deck: str
    max_step: float
    joins: int
    loops: int
    stages: list[StageTruth] = field(default_factory=list)
    key: str = ""

    # The deck's name of each measured node, mapped back to the pin or port
    nodes: dict = field(default_factory=dict)

    @property
    def error(self) -> float:
        return (self.sta_path - self.spice_path) / self.spice_path

    def to_json(self) -> dict:
        data = asdict(self)
        data["error"] = self.error
        return data


def stage_timing(record, groups: dict, cells: dict, library):
    """OpenSTA's timed side state of every stage of a path."""
    return [timed_sensitisation(stage, groups[stage.cell], cells[stage.cell], library.time_unit,
                                library.capacitance_unit) for stage in record.stages]


def first_cell_pin(record) -> int:
    """Index in the path's pins of the first cell input pin, where both answers start."""
    for index, (pin, _) in enumerate(record.pins):
        if "/" in pin:
            return index
    raise DeckError(f"{record.startpoint} -> {record.endpoint}: path has no cell pin")


def check_loads(deck, record, liberty, port_loads: dict, share: float = LOAD_SHARE):
    """Each stage's load in the deck against report_checks' capacitance; a stage past the share stops the path."""
    if len(deck.stages) != len(record.stages):
        raise DeckError(f"{deck.title}: {len(deck.stages)} deck stages, {len(record.stages)} in the path")
    loads = []
    for index, (deck_stage, stage) in enumerate(zip(deck.stages, record.stages)):
        if deck_stage.gate.name != stage.instance:
            raise DeckError(f"{deck.title}: deck stage {deck_stage.number} is {deck_stage.gate.name}, the path has "
                            f"{stage.instance}")
        following = deck.stages[index + 1] if index + 1 < len(deck.stages) else None
        load = stage_load(deck_stage, following, stage.to_edge, liberty, port_loads, stage.load)
        if abs(load.deck - load.printed) > share * load.printed:
            raise DeckError(f"{record.startpoint} -> {record.endpoint}: stage {stage.instance} "
                            f"{stage.from_pin} -> {stage.to_pin} has {load.deck * 1e15:.4f} fF in the deck and "
                            f"{load.printed * 1e15:.4f} fF in report_checks, {load.error * 100:+.2f}%, past "
                            f"{share * 100:g}%")
        loads.append(load)
    return loads


def run_truth(design: str, label: str, record, deck, timed: list, loads: list, cells: dict, header,
              port_loads: dict, cell_files: list, run_dir: Path, deck_path: Path, max_step: float = MAX_STEP,
              runner=None) -> PathTruth:
    """One path in ngspice; the mended deck is kept beside the records."""
    first = first_cell_pin(record)
    first_slew = record.stages[0].input_slew
    mended = mend(deck, record, timed, cells, header, port_loads, RAMP_START, first_slew)
    sta_path = record.times[-1] - record.times[first]
    stop = mended.ramp[1] + STOP_SHARE * sta_path + STOP_MARGIN
    vectors = sorted({measure.source for measure in mended.measures if hasattr(measure, "source")}
                     | {measure.target for measure in mended.measures if hasattr(measure, "target")})
    run = Run(label, stop, max_step, mended.measures, vectors)
    title = f"{design} {record.startpoint} -> {record.endpoint} ({deck.writer} deck)"
    options = {} if runner is None else {"runner": runner}

    # Keep the deck the run wrote beside the records, a failed run's too
    try:
        measured = run_session(title, mended.circuit, [run], run_dir, "path", cell_files, **options)[0]
    finally:
        written = Path(run_dir) / "path.sp"
        if written.is_file():
            deck_path.parent.mkdir(parents=True, exist_ok=True)
            deck_path.write_text(devicelib.portable(written.read_text()))
    values = measured.values

    truth = PathTruth(design, label, record.startpoint, record.endpoint, record.end_edge, record.pins[first][0],
                      record.slack, record.arrival, sta_path, values["path_delay"], deck.writer, str(deck_path),
                      max_step, mended.joins, mended.loops)
    truth.nodes = {name: node for node, name in mended.names.items() if name in vectors}
    for index, (stage, state, load, deck_stage) in enumerate(zip(record.stages, timed, loads, deck.stages)):
        number = index + 1
        end_wire = record.delays[-1] if number == len(record.stages) else record.stages[index + 1].wire_delay
        receivers = [{"instance": load_use.name, "cell": load_use.cell,
                      "levels": {port: volts for port, volts in load_use.levels.items()
                                 if port in cells[load_use.cell].inputs()},
                      "net_pins": sorted(port for port, node in load_use.nodes.items()
                                         if node in deck_stage.net_nodes()),
                      "writer": "kopath" if load_use.name in deck_stage.added else deck.writer}
                     for load_use in deck_stage.loads]
        truth.stages.append(StageTruth(
            stage.instance, stage.cell, f"{stage.from_pin}->{stage.to_pin}", stage.arc_type, stage.from_edge,
            stage.to_edge, state.text(), state.group, receivers, load.printed, load.deck, stage.delay,
            stage.slew, end_wire, values[f"stage{number}_delay"], values[f"stage{number}_slew"],
            values[f"wire{number}_delay"]))
    return truth
