# kopath command line

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from kopath import cells as cellfile
from kopath import kit
from kopath.ngspice import core_count

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "kopath__tt_025C_1v80"


class CommandError(Exception):
    pass


def expected_errors():
    """The project's own error classes, which stop a command with one line."""
    from kopath.characterize import CharacterizeError
    from kopath.checks.common import CheckError
    from kopath.crossings import CrossingError
    from kopath.csm.playback import PlaybackError
    from kopath.designs.flow import EXPECTED as DESIGN_ERRORS
    from kopath.liberty.write import LibertyError
    from kopath.lint import LintError
    from kopath.netlist import NetlistError
    from kopath.ngspice import NgspiceError
    from kopath.pending import PendingError
    from kopath.rawfile import RawError
    from kopath.transient import MeasureError
    from kopath.paths.deck import DeckError
    from kopath.paths.sensitise import SensitiseError
    from kopath.paths.study import StudyError
    from kopath.designs.verilog import VerilogError

    return (CommandError, CharacterizeError, CheckError, CrossingError, PlaybackError, LibertyError, LintError,
            NetlistError, NgspiceError, PendingError, RawError, MeasureError, cellfile.CellsError, kit.KitError,
            DeckError, SensitiseError, StudyError, VerilogError, *DESIGN_ERRORS)


def built_cells(cells_path):
    """Cells of cells.toml that have a netlist, in file order."""
    cells = cellfile.load_cells(cells_path)
    return [name for name in cells if (cells_path.parent / f"{name}.spice").is_file()]


def chosen_cells(arguments):
    """The cells named on the command line, or every built cell; an unknown name stops the command."""
    cells_path = Path(arguments.cells_dir) / "cells.toml"
    cells = cellfile.load_cells(cells_path)
    for name in arguments.cells:
        if name not in cells:
            raise CommandError(f"unknown cell {name} (not in {cells_path})")
        netlist = cells_path.parent / f"{name}.spice"
        if not netlist.is_file():
            raise CommandError(f"unknown cell {name} (no netlist at {netlist})")
    return arguments.cells or built_cells(cells_path)


def command_characterize(arguments):
    from kopath.characterize import characterize_cells, plan_cell

    names = chosen_cells(arguments)

    # plan every cell before the first sweep, so a garbled netlist stops the command with nothing written;
    # each plan runs its own moving-node transient, one a core
    cells_dir = Path(arguments.cells_dir)
    header = kit.read_header(kit.kit_paths().liberty)
    with ThreadPoolExecutor(max_workers=core_count()) as pool:
        futures = [pool.submit(plan_cell, name, cells_dir / "cells.toml", cells_dir, header, Path(arguments.build),
                               print) for name in names]
        plans = [future.result() for future in futures]
    characterize_cells(names, Path(arguments.build), plans=plans)
    return 0


def command_liberty(arguments):
    from kopath.checks.common import CheckError, check_misses
    from kopath.csm.model import load_models
    from kopath.csm.solve import warm_up
    from kopath.liberty.write import build_cell, write_library

    names = chosen_cells(arguments)
    paths = kit.kit_paths()
    header = kit.read_header(paths.liberty)
    cells = cellfile.load_cells(Path(arguments.cells_dir) / "cells.toml")
    build = Path(arguments.build)

    # find every model before the first solve
    for name in names:
        model_path = build / "csm" / f"{name}.npz"
        if not model_path.is_file():
            raise CommandError(f"{name}: no model at {model_path}; run kopath characterize first")

    # compile the solver core once, before the workers fork
    seconds = warm_up()
    print(f"liberty: solver core compiled or loaded from cache in {seconds:.2f} s")

    # solves go to one process a core, a cell's models read once in each
    results = []
    with ProcessPoolExecutor(max_workers=core_count()) as pool:
        for name in names:
            model_path = build / "csm" / f"{name}.npz"
            slews, loads = kit.kit_cell_index(paths.liberty, name)
            results.append(build_cell(header, cells[name], load_models(model_path), slews, loads,
                                      pool=pool, model_path=model_path))

    # leave out every cell that misses a model check
    for result in results:
        try:
            result.misses += check_misses(build, result.name)
        except CheckError as error:
            raise CommandError(f"{error}; run kopath check ramps, stages and playback first") from None

    output = build / "lib" / f"{LIBRARY}.lib"
    left_out = write_library(header, cells, results, output, LIBRARY)
    print(f"liberty: {len(results) - len(left_out)} cells written to {output}")
    report = build / "lib" / "left_out.txt"
    with open(report, "w") as handle:
        for result in left_out:
            for arc, reason in result.misses:
                line = f"{result.name} {arc}: {reason}"
                print(f"liberty: left out {line}")
                handle.write(line + "\n")
    return 0


def _designs(names):
    designs_dir = ROOT / "designs"
    names = names or sorted(path.name for path in designs_dir.iterdir() if path.is_dir())
    for name in names:
        if not (designs_dir / name).is_dir():
            raise CommandError(f"unknown design {name} (no folder {designs_dir / name})")
    return designs_dir, names


def _listed(path):
    from kopath.paths.study import key_text, read_path_list

    return None if path is None else [key_text(key) for key in read_path_list(path)]


def command_check_paths(arguments):
    from kopath.checks.paths import check_paths

    _, names = _designs(arguments.cells)
    passed = check_paths(names, Path(arguments.build), _listed(arguments.list))
    print(f"paths: {'PASS' if passed else 'FAIL'} on {', '.join(names)}")
    return 0 if passed else 1


def command_check(arguments):
    if arguments.kind == "paths":
        return command_check_paths(arguments)
    if arguments.list:
        raise CommandError("--list applies to check paths only")
    checks = {"ramps": "kopath.checks.ramps:check_ramps", "stages": "kopath.checks.stages:check_stages",
              "playback": "kopath.checks.playback:check_playback"}
    module, function = checks[arguments.kind].split(":")
    check = getattr(__import__(module, fromlist=[function]), function)
    names = chosen_cells(arguments)
    if arguments.waveform and arguments.kind != "stages":
        raise CommandError("--waveform applies to check stages only")
    options = {"only": arguments.waveform} if arguments.waveform else {}
    passed = check(names, Path(arguments.build), ROOT / "signoff" / "pending", **options)
    print(f"{arguments.kind}: {'PASS' if passed else 'FAIL'} on {', '.join(names)}")
    return 0 if passed else 1


def command_report(arguments):
    from kopath.checks.report import write_report

    write_report(Path(arguments.build), ROOT / "reports" / "stages.md")
    return 0


def command_summary(arguments):
    from kopath.pending import read_pending

    build = Path(arguments.build)
    library = build / "lib" / f"{LIBRARY}.lib"
    if not library.is_file():
        raise CommandError(f"no library at {library}; run make run")
    text = library.read_text()
    cells = [line.split('"')[1] for line in text.splitlines() if line.strip().startswith("cell (")]
    print(f"summary: {library} holds {len(cells)} cells: {', '.join(cells) or 'none'}")
    left_out = build / "lib" / "left_out.txt"
    for line in left_out.read_text().splitlines() if left_out.is_file() else []:
        print(f"summary: left out {line}")
    rows = read_pending(ROOT / "signoff" / "pending")
    print(f"summary: signoff/pending holds {len(rows)} rows")
    for row in rows:
        print(f"  {row.key}  {row.reason}")
    return 0


def _picoseconds(seconds):
    return "-" if seconds is None else f"{seconds * 1e12:.2f}"


def _built_library(build):
    library = build / "lib" / f"{LIBRARY}.lib"
    if not library.is_file():
        raise CommandError(f"no library at {library}; run kopath liberty first")
    return library


def command_paths(arguments):
    from kopath.checks.paths import check_paths, read_records
    from kopath.paths.correlation import write_report
    from kopath.paths.study import key_text, read_path_list, run_paths

    designs_dir, names = _designs(arguments.designs)
    build = Path(arguments.build)
    library = _built_library(build)
    if arguments.list is None and not arguments.all:
        raise CommandError("name the paths with --list FILE, or run every path with --all")
    keys = None if arguments.all else read_path_list(arguments.list)
    run_paths(names, designs_dir, library, build, Path(arguments.cells_dir), ROOT / "signoff" / "pending", keys)

    # The report covers every design run here
    paths, runs = [], {}
    for name in names:
        data = read_records(build / "paths" / name / "records.json")
        paths += data["paths"]
        runs[name] = data["run"]
    write_report(paths, runs, ROOT / "reports" / "correlation.md", build / "paths")
    print(f"paths: reports/correlation.md and the histograms in {build / 'paths'} written")
    passed = check_paths(names, build, None if keys is None else [key_text(key) for key in keys])
    print(f"paths: {'PASS' if passed else 'FAIL'} on {', '.join(names)}")
    return 0 if passed else 1


def command_sta(arguments):
    from kopath.designs.flow import run_design

    designs_dir, names = _designs(arguments.designs)
    build = Path(arguments.build)
    library = _built_library(build)

    for name in names:
        result = run_design(name, designs_dir, library, build, Path(arguments.cells_dir), ROOT / "signoff" / "pending")
        if not result.timed:
            print(f"sta: {name} not timed: {result.reason}")
            continue
        cells = ", ".join(f"{count} {cell.removeprefix('sky130_fd_sc_hd__')}" for cell, count in
                          sorted(result.cells.items()))
        unconstrained = sum(1 for record in result.records if not record.constrained)
        print(f"sta: {name} mapped onto {sum(result.cells.values())} cells ({cells}), placed, timed with OpenSTA "
              f"silent; SDF and SPEF read back with no warning; {len(result.records)} paths, {unconstrained} "
              f"unconstrained")

        # The worst paths with their stages, in picoseconds and femtofarads
        for rank, record in enumerate(result.worst, 1):
            print(f"sta: {name} worst {rank}: {record.startpoint} -> {record.endpoint} ({record.end_edge}) "
                  f"slack {_picoseconds(record.slack)} ps, arrival {_picoseconds(record.arrival)} ps")
            for stage in record.stages:
                print(f"sta:   {stage.instance} {stage.cell.removeprefix('sky130_fd_sc_hd__')} "
                      f"{stage.from_pin}->{stage.to_pin} {stage.from_edge}/{stage.to_edge} {stage.arc_type}: "
                      f"delay {_picoseconds(stage.delay)} ps, slew {_picoseconds(stage.slew)} ps, "
                      f"load {stage.load * 1e15:.2f} fF")
        for deck in result.decks:
            print(f"sta: {name} deck of {deck.label}: {deck.deck or 'none'} ({deck.note})")
        for record in result.records:
            if not record.constrained:
                print(f"sta: {name} unconstrained {record.startpoint} -> {record.endpoint}, arrival "
                      f"{_picoseconds(record.arrival)} ps: {record.reason}")
    return 0


def one_line(error):
    lines = [line.strip() for line in str(error).splitlines() if line.strip()]
    return "; ".join(lines) or type(error).__name__


def main(argv=None):
    # Flush each line as printed, since CI reads stdout through a pipe.
    # A stream swapped for one without reconfigure is left as it is.
    for stream in (sys.stdout, sys.stderr):
        if hasattr(stream, "reconfigure"):
            stream.reconfigure(line_buffering=True)

    parser = argparse.ArgumentParser(prog="kopath")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--cells", dest="cells_dir", default=str(ROOT / "cells"),
                        help="folder of cells.toml and the cell netlists")
    commands = parser.add_subparsers(dest="command", required=True)
    characterize = commands.add_parser("characterize", help="device sweeps of cells in ngspice, one session a cell")
    characterize.add_argument("cells", nargs="*")
    characterize.set_defaults(run=command_characterize)
    liberty = commands.add_parser("liberty", help="NLDM Liberty from the models")
    liberty.add_argument("cells", nargs="*")
    liberty.set_defaults(run=command_liberty)
    check = commands.add_parser("check", help="models against transistor runs and their playback")
    check.add_argument("kind", choices=["ramps", "stages", "playback", "paths"])
    check.add_argument("cells", nargs="*", help="cells, or designs for check paths")
    check.add_argument("--list", help="check paths: a fixed list of paths, each of which must have a record")
    check.add_argument("--waveform", action="append", default=[],
                       help="check stages on this unseen waveform only (repeatable); writes no results")
    check.set_defaults(run=command_check)
    report = commands.add_parser("report", help="reports/stages.md from the last checks")
    report.set_defaults(run=command_report)
    sta = commands.add_parser("sta", help="synthesis, placement and OpenSTA reports of designs")
    sta.add_argument("designs", nargs="*")
    sta.set_defaults(run=command_sta)
    paths = commands.add_parser("paths", help="the designs' flow, ngspice truth of their paths, records and gate")
    paths.add_argument("designs", nargs="*")
    paths.add_argument("--list", help="a fixed list of paths to run")
    paths.add_argument("--all", action="store_true", help="run every path OpenSTA reported")
    paths.set_defaults(run=command_paths)
    summary = commands.add_parser("summary", help="what the last build wrote and what stays open")
    summary.set_defaults(run=command_summary)
    arguments = parser.parse_args(argv)

    # stop on an expected error with one line
    command = arguments.command
    if command == "check":
        command += f" {arguments.kind}"
    try:
        return arguments.run(arguments)
    except expected_errors() as error:
        print(f"kopath {command}: {one_line(error)}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
