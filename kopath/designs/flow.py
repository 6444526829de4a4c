# Designs: synthesis, placement, the sta driver and the path records

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from kopath import devicelib
from kopath.designs.mapping import MappingError, synthesize
from kopath.designs.reports import (ReportError, build_records, read_dcalc, read_json_paths, read_text_paths,
                                    read_units, worst_paths)
from kopath.designs.spef import SpefError, read_spef
from kopath.liberty.read import read_liberty
from kopath.pending import read_pending

ROOT = Path(__file__).resolve().parent.parent.parent
DRIVER = ROOT / "sta" / "kopath.tcl"
PLACEMENT = ROOT / "flow" / "place.tcl"

UTILIZATION = 30

# Paths asked of OpenSTA, and the worst of them that get a deck
PATH_COUNT = 12
ENDPOINT_PATH_COUNT = 2
DECK_COUNT = 3

# Digits after the point of the text reports, enough that a path's printed delays add up to its arrival
DIGITS = 8

# A stage's delay in report_checks against report_dcalc's, in the library's time unit; the two
# reports settle the effective capacitance apart and differ in the eighth digit
DCALC_AGREEMENT = 1e-6

# Lines of a tool's log that fail the step
_MESSAGE = re.compile(r"^\s*(?:Warning|Error)\b|\[(?:WARNING|ERROR)\b|^\s*ERROR\b")


class FlowError(Exception):
    pass


@dataclass
class DeckResult:
    label: str
    deck: str | None
    writer: str
    note: str
    record: int = -1


@dataclass
class DesignResult:
    name: str
    timed: bool
    reason: str | None = None
    cells: dict[str, int] = field(default_factory=dict)
    records: list = field(default_factory=list)
    worst: list = field(default_factory=list)
    decks: list[DeckResult] = field(default_factory=list)
    netlist: Path | None = None
    spef: Path | None = None
    sdc: Path | None = None


def tool_messages(log: Path) -> list[tuple[int, str]]:
    """Warning and error lines of a tool's log, with their line numbers."""
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError as error:
        raise FlowError(f"{log}: log cannot be read ({error.strerror})") from None
    return [(number, line.strip()) for number, line in enumerate(lines, 1) if _MESSAGE.search(line)]


def _run(command: list[str], log: Path, environment: dict, what: str, silent: bool = True) -> int:
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment,
                                    check=False)
    except OSError as error:
        raise FlowError(f"{what}: {command[0]} does not start ({error})") from None
    if silent:
        messages = tool_messages(log)
        if messages:
            number, line = messages[0]
            more = f" and {len(messages) - 1} more" if len(messages) > 1 else ""
            raise FlowError(f"{what}: {log}:{number}: {line}{more}")
    return result.returncode


def _environment(values: dict) -> dict:
    environment = dict(os.environ, TERM=os.environ.get("TERM") or "xterm", TMPDIR="/tmp")
    environment.update({f"KOPATH_{name}": str(value) for name, value in values.items()})
    return environment


def platform_files() -> tuple[Path, Path, Path]:
    """The sky130hd platform's technology LEF, merged cell LEF and layer RC script."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("placement needs FLOW_HOME, the OpenROAD-flow-scripts folder, which is not set")
    platform = Path(flow_home) / "platforms" / "sky130hd"
    files = (platform / "lef" / "sky130_fd_sc_hd.tlef", platform / "lef" / "sky130_fd_sc_hd_merged.lef",
             platform / "setRC.tcl")
    for needed in files:
        if not needed.is_file():
            raise FlowError(f"placement needs {needed}, which does not exist")
    return files


def place(name: str, netlist: Path, sdc: Path, liberty: Path, folder: Path) -> Path:
    """Place the mapped netlist with OpenROAD and write SPEF from placement."""
    tech_lef, cell_lef, set_rc = platform_files()
    spef = folder / f"{name}.spef"
    environment = _environment({
        "TECH_LEF": tech_lef, "CELL_LEF": cell_lef, "LIBERTY": liberty.resolve(), "NETLIST": netlist.resolve(),
        "TOP": name, "SDC": sdc.resolve(), "SPEF": spef.resolve(), "DEF": (folder / f"{name}.def").resolve(),
        "SET_RC": set_rc, "UTILIZATION": UTILIZATION})
    code = _run(["openroad", "-no_init", "-no_splash", "-exit", str(PLACEMENT)], folder / "place.log",
                environment, f"{name}: placement")
    if code != 0 or not spef.is_file():
        raise FlowError(f"{name}: openroad exited {code} (log {folder / 'place.log'})")
    return spef


def _sta(mode: str, values: dict, log: Path, what: str, silent: bool = True) -> int:
    environment = _environment(dict(values, MODE=mode))
    return _run(["sta", "-no_init", "-no_splash", "-exit", str(DRIVER)], log, environment, what, silent)


def _check_done(log: Path, mode: str, what: str, code: int) -> None:
    text = log.read_text(errors="replace")
    if code != 0 or f"kopath: {mode} done" not in text:
        raise FlowError(f"{what}: sta exited {code} before the driver ended (log {log})")


def stub_subcircuits(cells: list[str], cells_dir: Path, output: Path) -> None:
    """Each cell's .subckt line and .ends, which write_path_spice reads in place of the cells."""
    lines = []
    for cell in cells:
        netlist = cells_dir / f"{cell}.spice"
        try:
            text = netlist.read_text()
        except OSError:
            raise FlowError(f"{cell}: no netlist at {netlist}") from None
        heads = [line for line in text.splitlines() if line.lower().startswith(".subckt ")
                 and line.split()[1:2] == [cell]]
        if len(heads) != 1:
            raise FlowError(f"{netlist}: no single .subckt line of {cell}")
        lines += [heads[0], ".ends", ""]
    output.write_text("\n".join(lines))


def path_arguments(record) -> str:
    """find_timing_paths arguments that select exactly this path, pin by pin and edge by edge."""
    pins = record.pins
    words = ["-path_delay", "max"]
    first, *middle, last = pins
    words += [f"-{first[1]}_from", "{" + first[0] + "}"]
    for pin, edge in middle:
        words += [f"-{edge}_through", "{" + pin + "}"]
    words += [f"-{last[1]}_to", "{" + last[0] + "}"]
    if not record.constrained:
        words.append("-unconstrained")
    return " ".join(words)


def write_decks(result: DesignResult, values: dict, folder: Path, cells_dir: Path, used: list[str],
                chosen: list | None = None) -> None:
    """One sta process a path writes its deck, so a crash costs only that path's deck."""
    chosen = result.worst if chosen is None else chosen
    folder.mkdir(parents=True, exist_ok=True)
    stub = folder / "cells_stub.spice"
    stub_subcircuits(used, cells_dir, stub)
    cell_files = [(cells_dir / f"{cell}.spice").resolve() for cell in used]
    model_file = folder / "models.spice"
    model_file.write_text(devicelib.library_line([path.read_text() for path in cell_files]) + "\n")
    for index, record in enumerate(chosen, 1):
        position = next(number for number, known in enumerate(result.records) if known is record)
        base = folder / f"path{index}"
        for stale in folder.glob(f"path{index}_*"):
            stale.unlink()
        label = f"{record.startpoint} -> {record.endpoint}"
        code = _sta("deck", dict(values, PATH_ARGS=path_arguments(record), DECK=base.resolve(),
                                 SUBCKT_STUB=stub.resolve(), MODEL_FILE=model_file.resolve()),
                    folder / f"path{index}.log", f"{result.name}: deck of {label}", silent=False)
        deck = folder / f"path{index}_1.sp"
        messages = tool_messages(folder / f"path{index}.log") if code == 0 else []
        if messages:
            raise FlowError(f"{result.name}: deck of {label}: {folder / f'path{index}.log'}:{messages[0][0]}: "
                            f"{messages[0][1]}")
        if code != 0 or not deck.is_file() or deck.stat().st_size == 0:
            ended = f"killed by signal {-code}" if code < 0 else f"exit {code}"
            result.decks.append(DeckResult(label, None, "none", f"write_path_spice failed (sta {ended}, log "
                                           f"{folder / f'path{index}.log'}); kopath writes it", position))
            continue

        # Point the deck's include at the real cells
        text = deck.read_text()
        stub_include = f'.include "{base.name}_1.subckt"'
        if stub_include not in text:
            raise FlowError(f"{deck}: no include of the stub subcircuits ({stub_include})")
        includes = "\n".join(f'.include "{path}"' for path in cell_files)
        deck.write_text(text.replace(stub_include, includes))
        result.decks.append(DeckResult(label, str(deck), "write_path_spice", "include pointed at cells/", position))


def run_design(name: str, designs_dir: Path, liberty_path: Path, build: Path, cells_dir: Path,
               pending_path: Path, choose=None) -> DesignResult:
    """Synthesis, placement, the reports and the decks of the worst paths, or of the paths choose picks."""
    source = designs_dir / name
    verilog, sdc = source / f"{name}.v", source / f"{name}.sdc"
    for needed in (verilog, sdc):
        if not needed.is_file():
            raise FlowError(f"{name}: no {needed}")
    folder = build / "designs" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    library = read_liberty(liberty_path)

    # Synthesis onto the written cells only; a design that needs a missing cell is not timed
    untimed = {row.key.split(":", 1)[1]: row for row in read_pending(pending_path)
               if row.key.startswith("untimed:")}
    try:
        cells = synthesize(verilog, name, library, folder / "synth")
    except MappingError as error:
        if name in untimed:
            return DesignResult(name, False, f"{error} (listed in {pending_path.name}: {untimed[name].reason})")
        raise FlowError(f"{error}; a design that is not timed must stand in {pending_path} as untimed:{name}") \
            from None
    if name in untimed:
        raise FlowError(f"{name}: maps onto the written cells, so the row untimed:{name} in {pending_path} "
                        f"must be removed")
    netlist = folder / "synth" / f"{name}.v"
    result = DesignResult(name, True, cells=cells)

    # Placement and parasitics
    place_dir = folder / "place"
    place_dir.mkdir()
    spef = place(name, netlist, sdc, liberty_path, place_dir)
    read_spef(spef)

    # Reports
    sta_dir = folder / "sta"
    sta_dir.mkdir()
    sdf = sta_dir / f"{name}.sdf"
    values = {"LIBERTY": liberty_path.resolve(), "NETLIST": netlist.resolve(), "TOP": name, "SDC": sdc.resolve(),
              "SPEF": spef.resolve(), "OUT": sta_dir.resolve(), "SDF": sdf.resolve(), "PATH_COUNT": PATH_COUNT,
              "ENDPOINT_PATH_COUNT": ENDPOINT_PATH_COUNT, "DIGITS": DIGITS}
    code = _sta("report", values, sta_dir / "report.log", f"{name}: sta")
    _check_done(sta_dir / "report.log", "report", f"{name}: sta", code)

    # The SDF and SPEF read back silently
    code = _sta("readback", values, sta_dir / "readback.log", f"{name}: SDF and SPEF read back")
    _check_done(sta_dir / "readback.log", "readback", f"{name}: SDF and SPEF read back", code)

    # Path records
    units = read_units(sta_dir / "units.txt")
    resolution = DCALC_AGREEMENT * units["time"]
    dcalc = read_dcalc(sta_dir / "dcalc.txt", library.time_unit, library.capacitance_unit)
    records = []
    for stem in ("checks", "unconstrained"):
        text_file, json_file = sta_dir / f"{stem}.txt", sta_dir / f"{stem}.json"
        if stem == "unconstrained" and not text_file.exists() and not json_file.exists():
            continue
        records += build_records(name, read_text_paths(text_file, units), read_json_paths(json_file), dcalc,
                                 (text_file, json_file, sta_dir / "dcalc.txt"), resolution)
    result.records = records
    result.worst = worst_paths(records, DECK_COUNT)
    if not result.worst:
        raise FlowError(f"{name}: OpenSTA reported no constrained path")

    # Decks of the worst paths
    used = sorted(cell for cell in cells if cell in library.cells)
    chosen = None if choose is None else choose(result)
    write_decks(result, values, folder / "decks", cells_dir, used, chosen)
    result.netlist = netlist
    result.spef = spef
    result.sdc = sdc

    with open(folder / "paths.json", "w") as handle:
        json.dump({"design": name, "cells": cells, "records": [record.to_json() for record in records],
                   "worst": [[record.startpoint, record.endpoint, record.end_edge] for record in result.worst],
                   "decks": [deck.__dict__ for deck in result.decks]}, handle, indent=1)
    return result


EXPECTED = (FlowError, MappingError, ReportError, SpefError)
