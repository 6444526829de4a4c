# Check items, the cell under test and the miss gate

import datetime
import json
import math
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

from kopath import cells as cellfile
from kopath.crossings import CrossingError
from kopath.csm.solve import solve
from kopath.netlist import read_subckt
from kopath.ngspice import core_count
from kopath.pending import read_pending
from kopath.tristate import edge_figures, output_rule

ROOT = Path(__file__).resolve().parent.parent.parent
CHECK_KINDS = ("ramps", "stages", "playback")
POWER_KINDS = ("primary_power", "nwell")
GROUND_KINDS = ("primary_ground", "pwell")


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Bound:
    """Largest error allowed: a share of the reference or a floor in seconds."""

    percent: float
    floor: float

    def limit(self, reference):
        return max(self.percent / 100 * abs(reference), self.floor)

    def text(self):
        if not self.percent:
            return f"{self.floor * 1e12:g} ps"
        return f"{self.percent:g}% or {self.floor * 1e12:g} ps"


@dataclass
class Item:
    """One compared point: the figures in seconds, the error and whether it holds."""

    cell: str
    arc: str
    side: str
    edge: str
    case: str
    reference_delay: float
    model_delay: float
    reference_slew: float
    model_slew: float
    delay_limit: float
    slew_limit: float
    failure: str = ""

    @property
    def delay_error(self):
        return self.model_delay - self.reference_delay

    @property
    def slew_error(self):
        return self.model_slew - self.reference_slew

    @property
    def name(self):
        return f"{self.cell}/{self.arc}/{self.side}/{self.edge}/{self.case}"

    @property
    def ok(self):
        if self.failure:
            return False
        return (abs(self.delay_error) <= self.delay_limit and abs(self.slew_error) <= self.slew_limit)

    def ratio(self):
        """Error over its limit, the larger of delay and slew; a failure counts as infinite."""
        if self.failure:
            return math.inf
        return max(abs(self.delay_error) / self.delay_limit, abs(self.slew_error) / self.slew_limit)

    def text(self):
        if self.failure:
            return f"{self.name}: {self.failure}"
        return (f"{self.name}: delay {self.model_delay * 1e12:.3f} ps against {self.reference_delay * 1e12:.3f} ps "
                f"({self.delay_error * 1e12:+.3f} ps, limit {self.delay_limit * 1e12:.3f}), "
                f"slew {self.model_slew * 1e12:.3f} ps against {self.reference_slew * 1e12:.3f} ps "
                f"({self.slew_error * 1e12:+.3f} ps, limit {self.slew_limit * 1e12:.3f})")


def make_item(bound, cell, arc, side, edge, case, reference, model, failure=""):
    """An item from (delay, slew) pairs; a failed model solve carries its reason."""
    if failure:
        return Item(cell, arc, side, edge, case, reference[0], math.nan, reference[1], math.nan,
                    bound.limit(reference[0]), bound.limit(reference[1]), failure)
    return Item(cell, arc, side, edge, case, reference[0], model[0], reference[1], model[1],
                bound.limit(reference[0]), bound.limit(reference[1]))


def worst(items):
    """The item furthest past or nearest its limit; the first of equals."""
    if not items:
        raise CheckError("no items to judge")
    best = None
    for item in items:
        if best is None or item.ratio() > best.ratio():
            best = item
    return best


def worst_error(items, figure):
    """Largest absolute delay or slew error in seconds over items that solved."""
    errors = [abs(getattr(item, f"{figure}_error")) for item in items if not item.failure]
    return max(errors) if errors else math.nan


def side_label(side):
    return "&".join(name if value else f"!{name}" for name, value in side) or "any"


# A three-state arc's label names its kind, since enable and disable share a pin pair
ARC_KINDS = {"three_state_enable": ":enable", "three_state_disable": ":disable"}


def side_pins(arc, side):
    """The side values of the cell's pins, a flop's stored state left out."""
    states = {name for sensitisation in arc.sensitisations for name in sensitisation.states}
    return [(pin, value) for pin, value in side if pin not in states]


def arc_label(arc):
    return f"{arc.related_pin}->{arc.pin}" + ARC_KINDS.get(arc.timing_type, "")


def model_figures(header, model, wave, load, input_edge, output_edge):
    """The model's delay and width on one input waveform into one load, or its failure.

    A three-state arc is solved and measured by its rule (kopath.tristate).
    """
    rule = output_rule(model.timing_type, output_edge, header.nom_voltage)
    result = solve(model, [wave], [load], [wave.times[-1]], rule=rule)[0]
    if not result.ok:
        failure = result.failure
        where = f" at node {failure['node']}, {failure['volts']:.3f} V" if failure.get("node") else ""
        return math.nan, math.nan, f"model {failure['reason']}{where}, t = {failure['time'] * 1e12:.1f} ps"
    try:
        found, width = edge_figures(header, rule, result.times, result.input, result.times,
                                    result.nodes[model.pin], input_edge, output_edge)
    except CrossingError as error:
        return math.nan, math.nan, f"model output: {error}"
    return found, width, ""


def case_rule(header, case):
    """The three-state rule of a check case, from its arc's type and output edge."""
    return output_rule(case.arc.timing_type, case.output_edge, header.nom_voltage)


def model_file(build, name):
    path = Path(build) / "csm" / f"{name}.npz"
    if not path.is_file():
        raise CheckError(f"{name}: no model at {path}; run kopath characterize first")
    return path


def sensitised_models(cell, models):
    """Each arc and sensitisation of a cell with the index of its model."""
    by_key = {(model.related_pin, model.pin, model.timing_type, tuple(model.side)): number
              for number, model in enumerate(models)}
    for arc in cellfile.derive_arcs(cell):
        for sensitisation in arc.sensitisations:
            key = (arc.related_pin, arc.pin, arc.timing_type, tuple(sensitisation.side))
            if key not in by_key:
                raise CheckError(f"{cell.name}: no model of {arc_label(arc)} {side_label(sensitisation.side)}")
            yield arc, sensitisation, by_key[key]


@dataclass
class CellUnderTest:
    """A cell's transistor netlist with its supplies named for a test circuit."""

    cell: object
    netlist: Path
    ports: list

    def instance(self, name, pins):
        """An instance line, pins mapped to nodes and supplies to vpwr and 0."""
        nodes = []
        for port in self.ports:
            kind = self.cell.supplies.get(port)
            if kind in POWER_KINDS:
                nodes.append("vpwr")
            elif kind in GROUND_KINDS:
                nodes.append("0")
            elif port in pins:
                nodes.append(pins[port])
            else:
                raise CheckError(f"{self.netlist}: port {port} of {self.cell.name} has no node")
        return f"x{name} " + " ".join(nodes) + f" {self.cell.name}"

    def stored_state(self, name, side, vdd):
        """.ic lines that set the storage nodes of one instance to the state its side state holds."""
        return [f".ic v(x{name}.{node})={volts:g}".lower()
                for node, volts in self.cell.stored_levels(side, vdd).items()]


def cell_under_test(name, cells_path=None, netlist_dir=None):
    cells_path = Path(cells_path or ROOT / "cells" / "cells.toml")
    netlist_dir = Path(netlist_dir or ROOT / "cells")
    cells = cellfile.load_cells(cells_path)
    if name not in cells:
        raise CheckError(f"{cells_path}: no cell {name}")
    netlist = netlist_dir / f"{name}.spice"
    subckt = read_subckt(netlist, name)
    return CellUnderTest(cells[name], netlist, subckt.ports)


def run_stamp():
    """Commit, date and cores of the run that makes a result, for the report."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
        commit += " with uncommitted changes" if dirty else ""
    except (OSError, subprocess.CalledProcessError):
        commit = "no git commit"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return {"commit": commit, "date": date, "cores": core_count()}


def write_items(path, kind, items, extra=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = []
    for item in items:
        row = asdict(item)
        row.update(name=item.name, ok=item.ok, delay_error=item.delay_error, slew_error=item.slew_error)
        rows.append(row)
    data = {"kind": kind, "run": run_stamp(), "items": rows}
    data.update(extra or {})
    path.write_text(json.dumps(data, indent=1, allow_nan=True) + "\n")


def read_items(path):
    """Items of one check file; a missing or garbled file is an error."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        rows = data["items"]
        fields = set(Item.__dataclass_fields__)
        items = [Item(**{key: value for key, value in row.items() if key in fields}) for row in rows]
    except FileNotFoundError:
        raise CheckError(f"{path}: no check results") from None
    except (ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: garbled check results ({error})") from None
    if not items:
        raise CheckError(f"{path}: no items")
    return data, items


def listed_misses(pending_path, cell):
    """Rows of the pending list that list a miss of this cell."""
    return [row for row in read_pending(pending_path) if row.key.startswith(f"miss:{cell}")]


def report_cell(kind, cell, items, pending_path, bound, log=print):
    """Print a cell's worst figures and misses; True when every miss is listed."""
    chosen = worst(items)
    misses = [item for item in items if not item.ok]
    log(f"{kind}: {cell}: {len(items)} points, worst delay error {worst_error(items, 'delay') * 1e12:.3f} ps, "
        f"worst slew error {worst_error(items, 'slew') * 1e12:.3f} ps, bound {bound.text()}")
    log(f"{kind}: {cell}: worst point {chosen.text()}")
    if not misses:
        log(f"{kind}: {cell}: PASS")
        return True
    for item in misses:
        log(f"{kind}: FAIL {item.text()}")
    rows = listed_misses(pending_path, cell)
    if rows:
        log(f"{kind}: {cell}: {len(misses)} of {len(items)} points miss; listed as {rows[0].key}, "
            "so the cell is left out of the Liberty")
        return True
    log(f"{kind}: {cell}: {len(misses)} of {len(items)} points miss and the cell has no miss row "
        "in the pending list")
    return False


def check_misses(build, cell):
    """The model checks a cell misses, each with its worst point; every check must have run."""
    misses = []
    for kind in CHECK_KINDS:
        _, items = read_items(Path(build) / "checks" / kind / f"{cell}.json")
        failed = [item for item in items if not item.ok]
        if failed:
            misses.append((f"check {kind}", f"{len(failed)} of {len(items)} points miss, worst "
                                             f"{worst(failed).text()}"))
    return misses
