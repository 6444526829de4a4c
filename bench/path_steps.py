# Path truth step limit from a convergence study

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kopath.checks.common import run_stamp
from kopath.ngspice import core_count
from kopath.paths.study import choose_listed, prepare_design, read_path_list, truth_job

ROOT = Path(__file__).resolve().parent.parent

# Largest move of any stage delay, slew or wire delay, or of the path delay, against the run at a quarter
MOVE = 0.05e-12
LIMITS = (4e-12, 2e-12, 1e-12, 0.5e-12, 0.25e-12, 0.125e-12)


def log(text):
    print(f"path steps: {text}", flush=True)


def figures(truth):
    """Every figure of a path truth run by name, in seconds."""
    found = {f"{truth.key} path": truth.spice_path}
    for number, stage in enumerate(truth.stages, 1):
        for name in ("delay", "slew", "wire"):
            found[f"{truth.key} stage {number} {stage.instance} {name}"] = getattr(stage, f"spice_{name}")
    return found


class StudyError(Exception):
    pass


def worst_move(upper, lower):
    """The largest move of any figure between two limits, and the figure's name."""
    if set(upper) != set(lower) or not upper:
        raise StudyError("the two limits do not hold the same figures")
    name = max(sorted(upper), key=lambda key: abs(upper[key] - lower[key]))
    return abs(upper[name] - lower[name]), name


def study(runs):
    """Each limit against a quarter of it, from the top, and the largest limit that holds."""
    rows, kept = [], None
    for limit in sorted(runs, reverse=True):
        quarter = limit / 4
        if quarter not in runs:
            continue
        move, name = worst_move(runs[limit], runs[quarter])
        holds = move <= MOVE
        rows.append((limit, quarter, move, name, holds))
        if holds and kept is None:
            kept = limit
    return rows, kept


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/path_steps.py")
    parser.add_argument("--list", default=str(ROOT / "designs" / "ci_paths.txt"))
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--report", default=str(ROOT / "reports" / "path_steps.md"))
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    keys = read_path_list(arguments.list)
    names = list(dict.fromkeys(key[0] for key in keys))
    stamp = run_stamp()

    # Each design's flow once, then every path at every limit, one run folder a job
    jobs = []
    for name in names:
        _, prepared = prepare_design(name, ROOT / "designs", build / "lib" / "kopath__tt_025C_1v80.lib", build,
                                     ROOT / "cells", ROOT / "signoff" / "pending", choose_listed(keys, name),
                                     log=log)
        for job in prepared:
            for limit in LIMITS:
                tag = f"{job['label']}-{limit * 1e15:.0f}fs"
                jobs.append(dict(job, max_step=limit, run_dir=build / "runs" / f"path-steps-{name}-{tag}",
                                 deck_path=build / "path_steps" / name / f"{tag}.sp"))
    log(f"{len(jobs)} truth runs of {len(jobs) // len(LIMITS)} paths at {len(LIMITS)} limits on {core_count()} cores")
    started = time.time()
    runs = {}
    with ProcessPoolExecutor(max_workers=core_count()) as pool:
        for job, truth in zip(jobs, pool.map(truth_job, jobs)):
            runs.setdefault(job["max_step"], {}).update(figures(truth))
    seconds = time.time() - started

    # The largest limit that holds against a quarter of it
    rows, kept = study(runs)
    for limit, quarter, move, name, holds in rows:
        log(f"{limit * 1e12:g} ps against {quarter * 1e12:g} ps: largest move {move * 1e12:.4f} ps ({name})"
            f"{'' if holds else ', past the rule'}")
    listed = Path(arguments.list).resolve()
    shown = listed.relative_to(ROOT) if listed.is_relative_to(ROOT) else listed
    lines = ["# Path truth step limit", "",
             f"Every path of `{shown}` "
             f"was run in ngspice at each limit below, {len(jobs)} runs in {seconds:.0f} s on {stamp['cores']} "
             f"cores (commit {stamp['commit']}, {stamp['date']}). A limit holds when no stage delay, slew or "
             f"wire delay and no path delay moves by more than {MOVE * 1e12:g} ps against the run at a quarter "
             "of it.", "",
             "| limit ps | against ps | largest move ps | figure | holds |", "|---|---|---|---|---|"]
    for limit, quarter, move, name, holds in rows:
        lines.append(f"| {limit * 1e12:g} | {quarter * 1e12:g} | {move * 1e12:.4f} | {name} | "
                     f"{'yes' if holds else 'no'} |")
    lines += ["", f"The largest limit that holds is {kept * 1e12:g} ps." if kept else
              "No limit holds.", ""]
    Path(arguments.report).write_text("\n".join(lines))
    log(f"kept {kept * 1e12:g} ps" if kept else "no limit holds")
    return 0 if kept else 1


if __name__ == "__main__":
    sys.exit(main())
