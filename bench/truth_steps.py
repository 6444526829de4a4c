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
from kopath.ngspice import NgspiceError, core_count, deck_digest
from kopath.transient import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# Largest move of any delay or slew against the run at a quarter of the limit
MOVE = 0.05e-12
QUARTER = 2

# Ladders: rung k runs at the base limit times 2**k, from the top down. The ramp ladder starts at +2, since
# rung +3 stopped ngspice with "timestep too small" where a 1.5 ns ramp of ebufn_2's TE_B ends
RAMP_BASE = ramps.StepRule(1 / 40, 0.1e-12, 5e-12)
RAMP_RUNGS = (2, -3)
STAGE_BASE = 0.5e-12
STAGE_RUNGS = (5, -2)

# Rungs from the full bottom up run every case; lower rungs run the items that moved at least WORST_SHARE of
# the largest move between the two lowest of those, since each rung down doubles the cost of the whole check
RAMP_FULL_BOTTOM = 1
STAGE_FULL_BOTTOM = -1
WORST_SHARE = 1 / 8


class StudyError(Exception):
    pass


class RungFailed(Exception):
    """A rung whose transistor runs stopped, which fails every candidate that needs it."""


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


def largest_passing(top, bottom, pair):
    """The largest rung whose figures move no more than MOVE against the rung QUARTER below it.

    Candidates are tried from the top, so that the costly low rungs run only
    when every larger limit fails; pair(k) gives the figures by item of rung k
    and of the rung QUARTER below it. Returns the chosen rung (None when none
    passes) and a row a candidate.
    """
    rows = []
    for rung in range(top, bottom + QUARTER - 1, -1):
        try:
            move, key, figure = worst_move(*pair(rung))
        except RungFailed as error:
            rows.append((rung, math.inf, str(error), "no figures", False))
            continue
        passed = move <= MOVE
        rows.append((rung, move, key, figure, passed))
        if passed:
            return rung, rows
    return None, rows


def item_moves(upper, lower):
    """Each item's larger move of delay and slew between two rungs."""
    worst_move(upper, lower)
    return {key: max(abs(high - low) for high, low in zip(upper[key], lower[key])) for key in upper}


def worst_set(upper, lower, share):
    """Items that move at least share of the largest move, and the largest move of any other item."""
    moves = item_moves(upper, lower)
    largest = max(moves.values())
    chosen = {key for key, move in moves.items() if move >= share * largest}
    rest = max((move for key, move in moves.items() if key not in chosen), default=0.0)
    return chosen, rest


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
    """Figures of each rung of one check, run once and kept under build/truth_steps/ by the decks' inputs.

    A rung runs every case of the check, or only the items of a subset when
    its full run is not at hand.
    """

    def __init__(self, kind, build, pool, plans, runner, limit_text):
        self.kind = kind
        self.limit_text = limit_text
        self.folder = Path(build) / "truth_steps" / kind
        self.pool = pool
        self.plans = plans
        self.runner = runner
        self.results = {}

    def __call__(self, rung, subset=None):
        if (rung, None) in self.results and "failure" not in self.results[(rung, None)]:
            figures = self.results[(rung, None)]["figures"]
            return figures if subset is None else {key: figures[key] for key in subset}
        name = None if subset is None else hashlib.sha256("\n".join(sorted(subset)).encode()).hexdigest()[:16]
        if (rung, name) not in self.results:
            self.results[(rung, name)] = self.load_or_run(rung, subset, name)
        data = self.results[(rung, name)]
        if "failure" in data:
            raise RungFailed(f"rung {rung:+d} stopped: {data['failure']}")
        return data["figures"]

    def load_or_run(self, rung, subset, name):
        texts = [self.kind, self.limit_text(rung), *(plan["digest"] for plan in self.plans)]
        digest = deck_digest(*texts) if subset is None else deck_digest(*texts, *sorted(subset))
        label = "every case" if subset is None else f"{len(subset)} items of set {name}"
        path = self.folder / f"rung{rung:+d}-{digest[:16]}.json"
        if path.is_file():
            data = json.loads(path.read_text())
            log(f"{self.kind} rung {rung:+d}, {label}: read from {path}")
        else:
            began = time.perf_counter()
            data = {"subset": name}
            try:
                figures, runs = self.runner(self.pool, self.plans, rung, self.folder / f"rung{rung:+d}", subset)
                data.update(runs=runs, figures={key: list(value) for key, value in figures.items()})
                log(f"{self.kind} rung {rung:+d}, {label}: {len(figures)} items in {runs} transients, "
                    f"{time.perf_counter() - began:.1f} s wall")
            except (NgspiceError, MeasureError) as error:
                data.update(runs=0, figures={}, failure=str(error).replace(str(ROOT) + "/", ""))
                log(f"{self.kind} rung {rung:+d}, {label}: stopped: {data['failure']}")
            data["seconds"] = time.perf_counter() - began
            self.folder.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data))
        data["figures"] = {key: tuple(value) for key, value in data["figures"].items()}
        return data

    def rows(self):
        """Rung, item count, transients and wall seconds of every run, largest rung first."""
        return sorted(((rung, len(data["figures"]), data["runs"], data["seconds"], name)
                       for (rung, name), data in self.results.items()), key=lambda row: (-row[0], row[4] or ""))


def item_key(name, case):
    side = "&".join(pin if value else f"!{pin}" for pin, value in case.side) or "any"
    return f"{name} {arc_label(case.arc)} {side} {case.input_edge}->{case.output_edge} {case.label}"


def unique(keys, kind, name):
    if len(set(keys)) != len(keys):
        raise StudyError(f"{kind} {name}: two cases share one item name")
    return keys


def ramp_plans(header, names, build, pool):
    """Every ramp case of each cell with the model's answers, which set each run's window and step."""
    paths = kit.kit_paths()
    plans = []
    for name in names:
        model_path = model_file(build, name)
        under = cell_under_test(name)
        slews, loads = kit.kit_cell_index(paths.liberty, name)
        models = load_models(model_path)
        owns = ramps.own_capacitances(header, under.cell, models)
        cases = ramps.ramp_cases(under.cell, models, slews, loads, owns)
        keys = unique([item_key(name, case) for case in cases], "ramps", name)
        digest = deck_digest(under.netlist.read_text(), file_digest(model_path), *keys, repr(sorted(owns.items())))

        # solve the model once for its windows, kept beside the rungs
        saved = Path(build) / "truth_steps" / "ramps" / f"answers-{name}-{digest[:16]}.json"
        if saved.is_file():
            answers = [tuple(answer) for answer in json.loads(saved.read_text())]
        else:
            chunks = [cases[start:start + 64] for start in range(0, len(cases), 64)]
            answers = [answer for future in [pool.submit(ramps.solve_cases, str(model_path), header, chunk)
                                             for chunk in chunks] for answer in future.result()]
            saved.parent.mkdir(parents=True, exist_ok=True)
            saved.write_text(json.dumps([list(answer) for answer in answers]))
        failed = sum(1 for _, _, failure in answers if failure)
        log(f"ramps: {name}: {len(cases)} cases, {failed} failed model solves")
        plans.append({"name": name, "cases": cases, "answers": answers, "keys": keys, "digest": digest})
    return plans


def run_ramp_rung(pool, plans, rung, folder, subset):
    """The rung's figures by item, run in the check's sessions over the chosen cases."""
    rule = RAMP_BASE.scaled(2.0 ** rung)
    header = kit.read_header(kit.kit_paths().liberty)
    futures, keys = [], []
    for plan in plans:
        chosen = [(case, answer) for key, case, answer in zip(plan["keys"], plan["cases"], plan["answers"])
                  if subset is None or key in subset]
        if not chosen:
            continue
        parts = ramps.session_parts(header, [case for case, _ in chosen], [answer for _, answer in chosen])
        for number, (cases, answers) in enumerate(parts):
            run_dir = folder / f"{plan['name']}-{number}"
            futures.append(pool.submit(ramps.run_truth, header, plan["name"], cases, answers, run_dir, "steps",
                                       rule, ramps.DISABLE_STEP.scaled(2.0 ** rung)))
            keys += [item_key(plan["name"], case) for case in cases]
    figures = [figure for future in futures for figure in future.result()[0]]
    if subset is not None and set(keys) != set(subset):
        raise StudyError(f"ramps rung {rung:+d}: the set names items that no case has")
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
        digest = deck_digest(stages.TRUTH_OPTIONS, *netlists, *waveforms, *keys)
        log(f"stages: {name}: {len(keys)} cases in {len(groups)} transients")
        plans.append({"name": name, "groups": groups, "keys": keys, "digest": digest})
    return plans


def transient_items(plans, keys):
    """Every item of the stage transients that hold any of the keys."""
    grown = set()
    for plan in plans:
        for group in plan["groups"]:
            names = {item_key(plan["name"], case) for case in group}
            if names & set(keys):
                grown |= names
    return grown


def run_stage_rung(pool, plans, rung, folder, subset):
    """The rung's figures by item, one transient a model as the check runs them; a subset runs whole
    transients."""
    step = STAGE_BASE * 2.0 ** rung
    header = kit.read_header(kit.kit_paths().liberty)
    futures, keys = [], []
    for plan in plans:
        for number, group in enumerate(plan["groups"]):
            names = [item_key(plan["name"], case) for case in group]
            if subset is not None and not set(names) <= set(subset):
                continue
            futures.append(pool.submit(stages.run_truth, header, plan["name"], group,
                                       folder / f"{plan['name']}-{number}", step))
            keys += names
    if subset is not None and set(keys) != set(subset):
        raise StudyError(f"stages rung {rung:+d}: the set is not made of whole transients")
    figures = [(delay, width) for future in futures for delay, width, _, _ in future.result()[1:]]
    return dict(zip(keys, figures)), len(futures)


def subset_pair(rungs, full_bottom, share, notes, grow=None):
    """Pairs of rung figures: every case while both rungs are at or above full_bottom, then the worst-moving
    set between full_bottom and the rung above it, grown by grow to whole transients where a transient holds
    many items."""
    found = {}

    def pair(rung):
        if rung - QUARTER >= full_bottom:
            return rungs(rung), rungs(rung - QUARTER)
        if "set" not in found:
            upper, lower = rungs(full_bottom + 1), rungs(full_bottom)
            worst, rest = worst_set(upper, lower, share)
            found["set"] = worst if grow is None else grow(worst)
            moves = item_moves(upper, lower)
            rest = max((move for key, move in moves.items() if key not in found["set"]), default=0.0)
            notes.append(f"Rungs below {full_bottom:+d} run only the {len(found['set'])} items "
                         + ("" if grow is None else f"of the transients holding the {len(worst)} items ")
                         + f"that moved at least {share:g} of the largest move ({max(moves.values()) * 1e12:.4f} ps) "
                         f"between rungs {full_bottom + 1:+d} and {full_bottom:+d} over every case. The largest move "
                         f"of any other item there was {rest * 1e12:.4f} ps.")
            log(notes[-1])
        return rungs(rung, found["set"]), rungs(rung - QUARTER, found["set"])

    return pair


def study(kind, rungs, ladder, limit_text, full_bottom, share, grow=None):
    """The chosen rung of one check, its report lines and its candidates' rows."""
    top, bottom = ladder
    notes = []
    pair = subset_pair(rungs, full_bottom, share, notes, grow)
    chosen, rows = largest_passing(top, bottom, pair)
    lines = ["| candidate | limit | items compared | largest move against the rung two below | item that moved most "
             "| |", "|---|---|---|---|---|---|"]
    for rung, move, key, figure, passed in rows:
        if math.isinf(move):
            lines.append(f"| {rung:+d} | {limit_text(rung)} | none | none | {key} | fail |")
            log(f"{kind} candidate {rung:+d} ({limit_text(rung)}): {key}, fail")
            continue
        compared = len(pair(rung)[0])
        lines.append(f"| {rung:+d} | {limit_text(rung)} | {compared} | {move * 1e12:.4f} ps | {key}, {figure} | "
                     f"{'pass' if passed else 'fail'} |")
        log(f"{kind} candidate {rung:+d} ({limit_text(rung)}): largest move {move * 1e12:.4f} ps over {compared} "
            f"items, on {key} {figure}, {'pass' if passed else 'fail'}")
    lines += ["", "| rung | limit | items | transients | wall s |", "|---|---|---|---|---|"]
    lines += [f"| {rung:+d} | {limit_text(rung)} | {items if runs else 'stopped'} | {runs} | {seconds:.0f} |"
              for rung, items, runs, seconds, _ in rungs.rows()]
    if notes:
        lines += ["", *notes]
    return chosen, lines, rows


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
                chosen[kind], lines, rows = study(kind, rungs, RAMP_RUNGS, ramp_text, RAMP_FULL_BOTTOM, WORST_SHARE)
                text = ramp_text
            else:
                plans = stage_plans(header, names, options.build)
                rungs = Rungs(kind, options.build, pool, plans, run_stage_rung, stage_text)
                chosen[kind], lines, rows = study(kind, rungs, STAGE_RUNGS, stage_text, STAGE_FULL_BOTTOM, WORST_SHARE,
                                            lambda keys: transient_items(plans, keys))
                text = stage_text
            items = sum(len(plan["keys"]) for plan in plans)
            if chosen[kind] is None:
                least = min(rows, key=lambda row: row[1])
                result = (f"No candidate from rung {rows[0][0]:+d} down to {rows[-1][0]:+d} passes, so "
                          f"the check keeps its limit. The smallest largest move is {least[1] * 1e12:.4f} ps, at "
                          f"rung {least[0]:+d}.")
            else:
                result = f"The largest passing rung is {chosen[kind]:+d}: {text(chosen[kind])}."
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
             f"{RAMP_BASE.text()} at rung 0, and the stage ladder scales the fixed limit from "
             f"{STAGE_BASE * 1e12:g} ps. The ramp ladder starts at rung {RAMP_RUNGS[0]:+d}, because rung "
             f"{RAMP_RUNGS[0] + 1:+d} stopped ngspice with \"timestep too small\" where a 1.5 ns ramp of "
             "ebufn_2's TE_B ends.", "",
             *sections]
    options.report.parent.mkdir(parents=True, exist_ok=True)
    options.report.write_text("\n".join(lines).rstrip() + "\n")
    log(f"report written to {options.report}")
    return 1 if any(value is None for value in chosen.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
