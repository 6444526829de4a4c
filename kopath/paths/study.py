# Path study: decks of the chosen paths, their truth runs and the records

from __future__ import annotations

import csv
import json
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kopath import cells as cellfile
from kopath import kit
from kopath.checks.common import run_stamp
from kopath.designs.flow import run_design
from kopath.designs.spef import read_spef
from kopath.designs.verilog import read_netlist
from kopath.liberty.read import read_liberty, read_timing
from kopath.netlist import read_subckt
from kopath.ngspice import core_count
from kopath.paths.deck import complete_receivers, own_deck, read_path_spice
from kopath.paths.truth import MAX_STEP, check_loads, run_truth, stage_timing

# Paths of each design that the fixed list must hold at least
WORST_COUNT = 3


class StudyError(Exception):
    pass


def path_key(design: str, record) -> tuple:
    return (design, record.startpoint, record.endpoint, record.end_edge,
            tuple(stage.instance for stage in record.stages))


def key_text(key: tuple) -> str:
    design, start, end, edge, instances = key
    return f"{design} {start} {end} {edge} {' '.join(instances)}"


def read_path_list(path) -> list[tuple]:
    """A fixed list of paths, one a line: design, startpoint, endpoint, end edge and the stage instances."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: path list cannot be read ({error.strerror})") from None
    keys = []
    for number, line in enumerate(lines, 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        words = text.split()
        if len(words) < 5 or words[3] not in ("rise", "fall"):
            raise StudyError(f"{path}:{number}: a path needs design, startpoint, endpoint, rise or fall and its "
                             f"stage instances: {text!r}")
        key = (words[0], words[1], words[2], words[3], tuple(words[4:]))
        if key in keys:
            raise StudyError(f"{path}:{number}: path is listed twice")
        keys.append(key)
    if not keys:
        raise StudyError(f"{path}: no paths")
    return keys


_SET_LOAD = re.compile(r"^\s*set_load\s+(?:-\S+\s+)*(\S+)\s+\[(all_outputs|get_ports)\s*(.*?)\]\s*$")


def port_loads(sdc: Path, outputs: list[str], capacitance_unit: float) -> dict[str, float]:
    """Farads that the SDC's set_load puts on each output port."""
    loads = {}
    try:
        lines = Path(sdc).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{sdc}: SDC cannot be read ({error.strerror})") from None
    for number, line in enumerate(lines, 1):
        if not line.strip().startswith("set_load"):
            continue
        match = _SET_LOAD.match(line)
        if match is None:
            raise StudyError(f"{sdc}:{number}: unparsed set_load {line.strip()!r}")
        value, command, names = match.groups()
        try:
            farads = float(value) * capacitance_unit
        except ValueError:
            raise StudyError(f"{sdc}:{number}: load is not a number: {value!r}") from None
        ports = outputs if command == "all_outputs" else names.strip("{} ").split()
        for port in ports:
            if port not in outputs:
                raise StudyError(f"{sdc}:{number}: {port} is no output port")
            loads[port] = farads
    return loads


def _cell_ports(cells_dir: Path, names) -> dict[str, list[str]]:
    return {name: read_subckt(cells_dir / f"{name}.spice", name).ports for name in names}


def prepare_design(name: str, designs_dir: Path, liberty_path: Path, build: Path, cells_dir: Path,
                   pending_path: Path, wanted, max_step: float = MAX_STEP, log=print):
    """The flow of a design and a truth job for each chosen path; wanted picks the records, or the worst."""
    result = run_design(name, designs_dir, liberty_path, build, cells_dir, pending_path, choose=wanted)
    if not result.timed:
        log(f"paths: {name} not timed: {result.reason}")
        return result, []
    liberty = read_liberty(liberty_path)
    timing = read_timing(liberty_path)
    header = kit.read_header(kit.kit_paths().liberty)
    cells = cellfile.load_cells(cells_dir / "cells.toml")
    used = sorted(cell for cell in result.cells if cell in liberty.cells)
    cell_ports = _cell_ports(cells_dir, used)
    cell_files = [str((cells_dir / f"{cell}.spice").resolve()) for cell in used]
    netlist = read_netlist(result.netlist, name)
    spef = read_spef(result.spef)
    loads_on_ports = port_loads(result.sdc, netlist.outputs, liberty.capacitance_unit)
    folder = build / "paths" / name

    jobs = []
    for number, deck_result in enumerate(result.decks, 1):
        record = result.records[deck_result.record]
        label = f"path{number}"
        timed = stage_timing(record, timing, cells, liberty)
        if deck_result.deck is not None:
            deck = read_path_spice(Path(deck_result.deck).read_text(), deck_result.deck, cell_ports)
            added = complete_receivers(deck, netlist, cells, cell_ports, header.nom_voltage)
            if added:
                log(f"paths: {name} {label}: {added} receivers that write_path_spice left bare given their cells")
        else:
            deck = own_deck(record, netlist, spef, cells, cell_ports, header.nom_voltage)
            log(f"paths: {name} {label}: {deck_result.note}")
        loads = check_loads(deck, record, liberty, loads_on_ports)
        jobs.append(dict(design=name, label=label, record=record, deck=deck, timed=timed, loads=loads,
                         cells=cells, header=header, port_loads=loads_on_ports, cell_files=cell_files,
                         run_dir=build / "runs" / f"paths-{name}-{label}", deck_path=folder / f"{label}.sp",
                         max_step=max_step))
    return result, jobs


def study_design(name: str, designs_dir: Path, liberty_path: Path, build: Path, cells_dir: Path,
                 pending_path: Path, wanted, pool=None, max_step: float = MAX_STEP, log=print):
    """Decks and truth runs of a design's chosen paths."""
    result, jobs = prepare_design(name, designs_dir, liberty_path, build, cells_dir, pending_path, wanted,
                                  max_step, log)
    truths = [truth_job(job) for job in jobs] if pool is None else list(pool.map(truth_job, jobs))
    return result, truths


def truth_job(job):
    """One truth run, with the path's key in its record."""
    truth = run_truth(**job)
    truth.key = key_text(path_key(job["design"], job["record"]))
    return truth


def choose_listed(keys: list[tuple], name: str):
    """A chooser of the listed paths of one design, which must all be among the records and hold its worst."""
    mine = [key for key in keys if key[0] == name]

    def choose(result):
        by_key = {}
        for record in result.records:
            by_key.setdefault(path_key(name, record), record)
        missing = [key for key in mine if key not in by_key]
        if missing:
            raise StudyError(f"{name}: listed path {key_text(missing[0])} is not among OpenSTA's paths")
        for record in result.worst[:WORST_COUNT]:
            if path_key(name, record) not in mine:
                raise StudyError(f"{name}: worst path {key_text(path_key(name, record))} is not in the path list")
        return [by_key[key] for key in mine]

    return choose


def choose_all(result):
    """Every distinct path OpenSTA reported that passes a cell, constrained ones first."""
    seen, chosen = set(), []
    for record in sorted(result.records, key=lambda record: not record.constrained):
        key = path_key(result.name, record)
        if key not in seen and record.stages:
            seen.add(key)
            chosen.append(record)
    return chosen


CSV_FIELDS = ["design", "label", "startpoint", "endpoint", "stage", "instance", "cell", "arc", "from_edge",
              "to_edge", "side", "group", "receivers", "load_printed_fF", "load_deck_fF", "sta_delay_ps",
              "spice_delay_ps", "sta_slew_ps", "spice_slew_ps", "sta_wire_ps", "spice_wire_ps", "writer"]


def _receiver_text(receivers) -> str:
    return " ".join(f"{item['instance']}:{','.join(item['net_pins'])}:"
                    + ",".join(f"{port}={volts:g}" for port, volts in sorted(item["levels"].items()))
                    for item in receivers)


def write_records(folder: Path, design: str, truths: list, run: dict) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    data = {"design": design, "run": run, "paths": [truth.to_json() for truth in truths]}
    (folder / "records.json").write_text(json.dumps(data, indent=1) + "\n")
    with open(folder / "records.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_FIELDS)
        for truth in truths:
            for number, stage in enumerate(truth.stages, 1):
                writer.writerow([design, truth.label, truth.startpoint, truth.endpoint, number, stage.instance,
                                 stage.cell, stage.arc, stage.from_edge, stage.to_edge, stage.side, stage.group,
                                 _receiver_text(stage.receivers), f"{stage.load_printed * 1e15:.4f}",
                                 f"{stage.load_deck * 1e15:.4f}", f"{stage.sta_delay * 1e12:.4f}",
                                 f"{stage.spice_delay * 1e12:.4f}", f"{stage.sta_slew * 1e12:.4f}",
                                 f"{stage.spice_slew * 1e12:.4f}", f"{stage.sta_wire * 1e12:.4f}",
                                 f"{stage.spice_wire * 1e12:.4f}", truth.writer])


def run_paths(names: list[str], designs_dir: Path, liberty_path: Path, build: Path, cells_dir: Path,
              pending_path: Path, keys: list[tuple] | None, log=print) -> dict[str, list]:
    """The study of each design; keys names the paths, or every path is run."""
    if keys is not None:
        unknown = sorted({key[0] for key in keys} - set(names))
        if unknown:
            raise StudyError(f"the path list names {', '.join(unknown)}, which is not among the designs run")
    found = {}
    with ProcessPoolExecutor(max_workers=core_count()) as pool:
        for name in names:
            chooser = choose_all if keys is None else choose_listed(keys, name)
            run = run_stamp()
            _, truths = study_design(name, designs_dir, liberty_path, build, cells_dir, pending_path, chooser,
                                     pool, log=log)
            run["ended"] = run_stamp()["date"]
            write_records(build / "paths" / name, name, truths, run)
            found[name] = truths
            for truth in truths:
                log(f"paths: {name} {truth.label} {truth.startpoint} -> {truth.endpoint} ({truth.end_edge}, "
                    f"{len(truth.stages)} stages, {truth.writer} deck): OpenSTA {truth.sta_path * 1e12:.2f} ps, "
                    f"ngspice {truth.spice_path * 1e12:.2f} ps, {truth.error * 100:+.2f}%")
    return found
