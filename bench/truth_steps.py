# Truth step limits from a convergence study

import argparse
import hashlib
import json
import math
import os
import shlex
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from kopath import kit
from kopath.checks import ramps, stages
from kopath.checks.common import arc_label, cell_under_test, model_file
from kopath.csm.model import load_models
from kopath.csm.solve import warm_up
from kopath.ngspice import core_count, deck_digest

ROOT = Path(__file__).resolve().parent.parent

# Largest move of any delay or slew against the run at a quarter of the limit
MOVE = 0.05e-12
QUARTER = 2

# Ladders: rung k runs at the base limit times 2**k, from the top down
RAMP_BASE = ramps.StepRule(1 / 40, 0.1e-12, 5e-12)
RAMP_RUNGS = (5, -2)
STAGE_BASE = 0.5e-12
STAGE_RUNGS = (5, -2)


class StudyError(Exception):
    pass


def log(text):
    print(f"steps: {text}", flush=True)


def worst_move(upper, lower):
    """The largest move of any figure between two rungs, with the item and figure that made it."""
    if set(upper) != set(lower):
        missing = sorted(set(upper) ^ set(lower))
        raise StudyError(f"the rungs do not hold the same items ({len(missing)} differ, first {missing[0]})")
    if not upper:
        raise StudyError("no items to compare")
    best = (-1.0, None, None)
    for key in sorted(upper):
        for figure, high, low in zip(("delay", "slew"), upper[key], lower[key]):
            if not (math.isfinite(high) and math.isfinite(low)):
                raise StudyError(f"{key}: {figure} is not a number ({high}, {low})")
            if abs(high - low) > best[0]:
                best = (abs(high - low), key, figure)
    return best


def largest_passing(top, bottom, figures):
    """The largest rung whose figures move no more than MOVE against the rung QUARTER below it.

    Candidates are tried from the top, so that the costly low rungs run only
    when every larger limit fails; figures(k) gives rung k's figures by item.
    Returns the chosen rung (None when none passes) and a row a candidate.
    """
    rows = []
    for rung in range(top, bottom + QUARTER - 1, -1):
        move, key, figure = worst_move(figures(rung), figures(rung - QUARTER))
        passed = move <= MOVE
        rows.append((rung, move, key, figure, passed))
        if passed:
            return rung, rows
    return None, rows


def arguments():
    parser = argparse.ArgumentParser(description=(
        "Find the largest time-step limits of the ramp and stage checks' transistor runs at which no delay or "
        f"slew moves by more than {MOVE * 1e12:g} ps against a run at a quarter of the limit, over every case "
        "of the checks, and write a report. Exits non-zero when no rung of a ladder passes."))
    parser.add_argument("cells", nargs="*", help="cells to study (default: every cell with a model)")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--check", choices=["ramps", "stages", "both"], default="both",
                        help="study one check only; its rungs are kept, and the report is written only for both")
    parser.add_argument("--report", type=Path, default=ROOT / "reports" / "truth_steps.md")
    return parser.parse_args()


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


class Rungs:
    """Figures of each rung of one check, run once and kept under build/truth_steps/ by the decks' inputs."""

    def __init__(self, kind, build, pool, plans, runner, limit_text):
        self.kind = kind
        self.limit_text = limit_text
        self.folder = Path(build) / "truth_steps" / kind
        self.pool = pool
        self.plans = plans
        self.runner = runner
        self.figures = {}
        self.seconds = {}
        self.runs = {}

    def __call__(self, rung):
        if rung not in self.figures:
            self.load_or_run(rung)
        return self.figures[rung]

    def load_or_run(self, rung):
        digest = deck_digest(self.kind, self.limit_text(rung), *(plan["digest"] for plan in self.plans))
        path = self.folder / f"rung{rung:+d}-{digest[:16]}.json"
        if path.is_file():
            data = json.loads(path.read_text())
            figures = {key: tuple(value) for key, value in data["figures"].items()}
            log(f"{self.kind} rung {rung:+d}: read from {path}")
        else:
            began = time.perf_counter()
            figures, runs = self.runner(self.pool, self.plans, rung, self.folder)
            data = {"seconds": time.perf_counter() - began, "runs": runs,
                    "figures": {key: list(value) for key, value in figures.items()}}
            self.folder.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data))
            log(f"{self.kind} rung {rung:+d}: {len(figures)} items in {runs} transients, "
                f"{data['seconds']:.1f} s wall")
        self.figures[rung] = figures
        self.seconds[rung] = data["seconds"]
        self.runs[rung] = data["runs"]


def item_key(name, case):
    side = "&".join(pin if value else f"!{pin}" for pin, value in case.side) or "any"
    return f"{name} {arc_label(case.arc)} {side} {case.input_edge}->{case.output_edge} {case.label}"


def unique(keys, kind, name):
    if len(set(keys)) != len(keys):
        raise StudyError(f"{kind} {name}: two cases share one item name")
    return keys


def ramp_plans(header, names, build, pool):
    """Every ramp case of each cell, split into the check's sessions, with the model's answers."""
    paths = kit.kit_paths()
    plans = []
    for name in names:
        model_path = model_file(build, name)
        under = cell_under_test(name)
        slews, loads = kit.kit_cell_index(paths.liberty, name)
        cases = ramps.ramp_cases(under.cell, load_models(model_path), slews, loads)
        chunks = [cases[start:start + 64] for start in range(0, len(cases), 64)]
        answers = [answer for future in [pool.submit(ramps.solve_cases, str(model_path), header, chunk)
                                         for chunk in chunks] for answer in future.result()]
        parts = ramps.session_parts(header, cases, answers)
        keys = unique([item_key(name, case) for part_cases, _ in parts for case in part_cases], "ramps", name)
        digest = deck_digest(under.netlist.read_text(), file_digest(model_path), *keys)
        failed = sum(1 for _, _, failure in answers if failure)
        log(f"ramps: {name}: {len(cases)} cases in {len(parts)} sessions, {failed} failed model solves")
        plans.append({"name": name, "parts": parts, "keys": keys, "digest": digest})
    return plans


def run_ramp_rung(pool, plans, rung, folder):
    rule = RAMP_BASE.scaled(2.0 ** rung)
    header = kit.read_header(kit.kit_paths().liberty)
    futures = []
    for plan in plans:
        for number, (cases, answers) in enumerate(plan["parts"]):
            run_dir = folder / f"rung{rung:+d}" / f"{plan['name']}-{number}"
            futures.append(pool.submit(ramps.run_truth, header, plan["name"], cases, answers, run_dir, "steps",
                                       rule))
    keys = [key for plan in plans for key in plan["keys"]]
    figures = [figure for future in futures for figure in future.result()[0]]
    return dict(zip(keys, figures)), len(keys)


def stage_plans(header, names, build):
    """Every stage case of each cell, one transient a model as the check runs them."""
    stimuli = stages.read_stimuli()
    loads = stages.read_loads()
    waveforms = [stimulus.path.read_text() for stimulus in stimuli]
    plans = []
    for name in names:
        model_path = model_file(build, name)
        under = cell_under_test(name)
        groups = stages.model_groups(stages.stage_cases(under.cell, load_models(model_path), stimuli, loads))
        keys = unique([item_key(name, case) for group in groups for case in group], "stages", name)
        netlists = [path.read_text() for group in groups for path in stages.netlists_for(under, group)]
        digest = deck_digest(*netlists, *waveforms, *keys)
        log(f"stages: {name}: {len(keys)} cases in {len(groups)} transients")
        plans.append({"name": name, "groups": groups, "keys": keys, "digest": digest})
    return plans


def run_stage_rung(pool, plans, rung, folder):
    step = STAGE_BASE * 2.0 ** rung
    header = kit.read_header(kit.kit_paths().liberty)
    futures = [pool.submit(stages.run_truth, header, plan["name"], group,
                           folder / f"rung{rung:+d}" / f"{plan['name']}-{number}", step)
               for plan in plans for number, group in enumerate(plan["groups"])]
    keys = [key for plan in plans for key in plan["keys"]]
    figures = [(delay, width) for future in futures for delay, width, _, _ in future.result()[1:]]
    return dict(zip(keys, figures)), len(futures)


def study(kind, rungs, top, bottom, limit_text):
    """The chosen rung of one check and its report lines."""
    chosen, rows = largest_passing(top, bottom, rungs)
    lines = ["| rung | limit | transients | wall s | largest move against the rung two below | item that moved most | |",
             "|---|---|---|---|---|---|---|"]
    for rung, move, key, figure, passed in rows:
        lines.append(f"| {rung:+d} | {limit_text(rung)} | {rungs.runs[rung]} | {rungs.seconds[rung]:.0f} | "
                     f"{move * 1e12:.4f} ps | {key}, {figure} | {'pass' if passed else 'fail'} |")
        log(f"{kind} rung {rung:+d} ({limit_text(rung)}): largest move {move * 1e12:.4f} ps on {key} {figure}, "
            f"{'pass' if passed else 'fail'}")
    lower = sorted(set(rungs.figures) - {row[0] for row in rows}, reverse=True)
    if lower:
        lines += ["", "Runs that served only as the quarter of a candidate: " + ", ".join(
            f"rung {rung:+d} ({limit_text(rung)}, {rungs.runs[rung]} transients, {rungs.seconds[rung]:.0f} s wall)"
            for rung in lower) + "."]
    return chosen, lines


def main():
    options = arguments()
    command = shlex.join([os.path.relpath(sys.executable), *sys.argv])
    started = datetime.now(timezone.utc)
    header = kit.read_header(kit.kit_paths().liberty)
    from kopath.cli import built_cells
    names = options.cells or [name for name in built_cells(ROOT / "cells" / "cells.toml")
                              if (options.build / "csm" / f"{name}.npz").is_file()]
    if not names:
        raise SystemExit(f"steps: no models under {options.build / 'csm'}")
    log(f"cells: {', '.join(names)}; {core_count()} workers; solver core ready in {warm_up():.2f} s")

    kinds = ["ramps", "stages"] if options.check == "both" else [options.check]
    ramp_text = lambda rung: RAMP_BASE.scaled(2.0 ** rung).text()
    stage_text = lambda rung: f"{STAGE_BASE * 2.0 ** rung * 1e12:.4g} ps"
    sections, chosen = [], {}
    with ProcessPoolExecutor(max_workers=core_count()) as pool:
        for kind in kinds:
            if kind == "ramps":
                plans = ramp_plans(header, names, options.build, pool)
                rungs = Rungs(kind, options.build, pool, plans, run_ramp_rung, ramp_text)
                chosen[kind], lines = study(kind, rungs, *RAMP_RUNGS, ramp_text)
                text = ramp_text
            else:
                plans = stage_plans(header, names, options.build)
                rungs = Rungs(kind, options.build, pool, plans, run_stage_rung, stage_text)
                chosen[kind], lines = study(kind, rungs, *STAGE_RUNGS, stage_text)
                text = stage_text
            items = sum(len(plan["keys"]) for plan in plans)
            result = ("No rung passes." if chosen[kind] is None else
                      f"The largest passing rung is {chosen[kind]:+d}: {text(chosen[kind])}.")
            sections += [f"## {'Ramp' if kind == 'ramps' else 'Stage'} check", "",
                         f"{items} items (every case of the check on {len(names)} cells), each with a delay and "
                         "a slew.", "", *lines, "", result, ""]
            log(f"{kind}: {result}")

    if options.check != "both":
        log("report not written, since only one check was studied")
        return 1 if chosen[options.check] is None else 0
    lines = ["<!-- Generated by bench/truth_steps.py; an edit here is lost when it runs again. -->",
             "# Truth step limits", "",
             f"Written on {started:%Y-%m-%d %H:%M} UTC by `{command}`, with {core_count()} workers on a host of "
             f"{os.cpu_count()} cores.", "",
             "Each rung runs the check's own transistor transients (`ramps.run_truth` or `stages.run_truth`, in "
             "the check's sessions) with the largest time step scaled by a power of two. A candidate passes "
             f"when no delay or slew of any item moves by more than {MOVE * 1e12:g} ps against the rung two below "
             "it, at a quarter of its limit, and the largest passing candidate is the limit. Candidates are tried "
             "from the top of the ladder, so the lower rungs run only while every larger one fails. The ramp "
             "ladder scales the share, the floor and the ceiling together from "
             f"{RAMP_BASE.text()}, and the stage ladder scales the fixed limit from {STAGE_BASE * 1e12:g} ps.", "",
             *sections]
    options.report.parent.mkdir(parents=True, exist_ok=True)
    options.report.write_text("\n".join(lines).rstrip() + "\n")
    log(f"report written to {options.report}")
    return 1 if any(value is None for value in chosen.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
