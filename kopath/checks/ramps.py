# Models against transistor transients on ramps

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kopath import cells as cellfile
from kopath import crossings, kit
from kopath.checks.common import (Bound, CheckError, arc_label, case_rule, cell_under_test, make_item,
                                  model_figures, model_file, report_cell, sensitised_models, side_label,
                                  side_pins, write_items)
from kopath.csm.model import load_models
from kopath.csm.solve import warm_up
from kopath.liberty.write import LibertyError, external_load, input_wave, midpoints, three_state_capacitance
from kopath.netlist import read_subckt
from kopath.ngspice import core_count
from kopath.transient import Run, run_session
from kopath.tristate import measured_figures, measures, output_lines, unsettled

# Design share of the arcs bound for the model on ramps
BOUND = Bound(3.5, 1.5e-12)

# Transients a session
SESSION_RUNS = 360
START = 10e-12


@dataclass(frozen=True)
class Window:
    """How long a truth run goes on after its ramp ends, from the model's delay and width, and a floor.

    With output_spans, a driven run goes on until the model's output has
    crossed its threshold (the input's threshold crossing plus the delay)
    and then output_spans widths more; lead is the time from the input's
    threshold crossing to the end of its ramp. Without, it goes on for spans
    times delay plus width. A disable arc, which has no width, takes spans
    times its delay.
    """

    spans: float
    output_spans: float
    floor: float

    def span(self, delay, width, lead=0.0, disable=False):
        delay = max(delay, 0.0)
        if disable or not self.output_spans:
            return self.spans * (delay + (0.0 if disable else width)) + self.floor
        return max(delay + self.output_spans * width - lead, 0.0) + self.floor


# Every case first runs in the short window; one whose output has not settled at its end, or whose
# figures cannot be measured there, runs again in the long one, and must have settled there
SHORT = Window(1.5, 2.5, 20e-12)
LONG = Window(4, 0.0, 100e-12)


@dataclass(frozen=True)
class StepRule:
    """Largest time step of a truth run: a share of the shorter of the ramp and the output width, clipped."""

    share: float
    floor: float
    ceiling: float

    def limit(self, ramp_time, width):
        return min(max(min(ramp_time, width) * self.share, self.floor), self.ceiling)

    def scaled(self, factor):
        return StepRule(self.share * factor, self.floor * factor, self.ceiling * factor)

    def text(self):
        return (f"1/{1 / self.share:.4g} of min(ramp, width) within {self.floor * 1e12:.4g} ps "
                f"to {self.ceiling * 1e12:.4g} ps")


# Kept, since the convergence study of bench/truth_steps.py finds no passing rung from 1/10 down to 1/80
STEP = StepRule(1 / 40, 0.1e-12, 5e-12)

# A disable arc writes no output transition, so its runs take their step from the ramp alone, 1/40 of it
# within 0.1 ps and a ceiling. On the 338 disable runs of ebufn_2 (bench/disable_steps.py, 2026-12-21) the
# largest delay move against a run at a quarter of the ceiling was 0.0167 ps at 1 ps, 0.0330 ps at 1.5 ps,
# 0.0503 ps at 2 ps, 0.226 ps at 4 ps and 0.329 ps at 5 ps, so 1.5 ps is the largest ceiling that meets the
# 0.05 ps rule
DISABLE_STEP = StepRule(1 / 40, 0.1e-12, 1.5e-12)


@dataclass
class Case:
    model_index: int
    arc: object
    side: tuple
    input_edge: str
    output_edge: str
    slew: float
    load: float
    place: str
    own: float = 0.0

    @property
    def label(self):
        return f"{self.slew:.5g} ns {self.load:.5g} pF {self.place}"

    @property
    def external(self):
        """The capacitor on the output in library units: the index point less the pin's own capacitance."""
        return external_load(self.load, self.own, self.arc.pin)


def index_points(axis):
    """The index and the midpoint of every interval, with where each lies."""
    points = [(value, "grid") for value in axis] + [(value, "mid") for value in midpoints(list(axis))]
    return sorted(points)


def ramp_cases(cell, models, slews, loads, owns=None):
    """Every arc, side state and edge at each index point and midpoint.

    owns gives an output's own capacitance in library units, which its
    cases leave out of the capacitor they put on it.
    """
    owns = owns or {}
    cases = []
    for arc, sensitisation, model_index in sensitised_models(cell, models):
        own = owns.get(arc.pin, 0.0)
        for slew, slew_place in index_points(slews):
            for load, load_place in index_points(loads):
                try:
                    external_load(load, own, arc.pin)
                except LibertyError as error:
                    raise CheckError(f"{cell.name}: {error}") from None
                place = "grid" if slew_place == load_place == "grid" else "mid"
                cases.append(Case(model_index, arc, tuple(sensitisation.side), sensitisation.input_edge,
                                  sensitisation.output_edge, slew, load, place, own))
    return cases


def own_capacitances(header, cell, models, log=print):
    """Each three-state output's own capacitance as the Liberty writes it, in library units."""
    try:
        owns = three_state_capacitance(header, cell, models)
    except LibertyError as error:
        raise CheckError(str(error)) from None
    for pin, value in owns.items():
        log(f"{cell.name}: {pin} loads are the index less its driver-off capacitance, "
            f"{value * header.capacitive_load_scale * 1e15:.7g} fF")
    return owns


_MODELS = {}


def solve_cases(model_path, header, cases):
    """The model's delay and width of each case in seconds, or its failure."""
    if model_path not in _MODELS:
        _MODELS[model_path] = load_models(model_path)
    models = _MODELS[model_path]
    return [model_figures(header, models[case.model_index], input_wave(header, case.slew, case.input_edge, START),
                          case.external * header.capacitive_load_scale, case.input_edge, case.output_edge)
            for case in cases]


def ramp_lead(header, wave, input_edge, output_edge):
    """Time from the input's threshold crossing to the end of its ramp."""
    level = header.thresholds(input_edge, output_edge)[0]
    return wave.times[-1] - crossings.last_crossing(wave.times, wave.volts, level, input_edge)


def truth_runs(header, cases, answers, prefix, rule=STEP, window=LONG, numbers=None, disable_rule=DISABLE_STEP):
    """One transient a case: the same ramp on the transistor cell, its window from the model's figures.

    A disable arc's step follows disable_rule on its ramp alone. numbers
    gives each run's number in its name, by default its place in cases.
    """
    runs = []
    numbers = range(len(cases)) if numbers is None else numbers
    for number, case, (delay, width, failure) in zip(numbers, cases, answers):
        wave = input_wave(header, case.slew, case.input_edge, START)
        ramp_time = wave.times[-1] - START
        if failure:
            # take the step from the ramp alone, since a failed solve has no width
            span, step = 2e-9, rule.limit(ramp_time, ramp_time)
        else:
            # a disable arc has no transition and a slow edge gives it a negative delay, which the
            # window must not shorten
            span = window.span(delay, width, ramp_lead(header, wave, case.input_edge, case.output_edge),
                               case_rule(header, case).disable)
            if case_rule(header, case).disable:
                step = disable_rule.limit(ramp_time, ramp_time)
            else:
                step = rule.limit(ramp_time, width)

        # drive the pin, hold the side inputs, set the load
        vdd = header.nom_voltage
        setup = [f"alter @v_{case.arc.related_pin.lower()}[pwl] = [ "
                 + " ".join(f"{t:.9g} {v:.9g}" for t, v in zip(wave.times, wave.volts)) + " ]"]
        for pin, value in side_pins(case.arc, case.side):
            setup.append(f"alter @v_{pin.lower()}[pwl] = [ 0 {vdd * value:g} 1e-12 {vdd * value:g} ]")
        setup.append(f"alter cload = {case.external * header.capacitive_load_scale:.9g}")

        source, target = f"p_{case.arc.related_pin.lower()}", f"p_{case.arc.pin.lower()}"
        name = f"{prefix}{number:04d}"
        found = measures(header, case_rule(header, case), name, source, target, case.input_edge,
                         case.output_edge)
        runs.append(Run(name, wave.times[-1] + span, step, found, [source, target], setup))
    return runs


def cell_circuit(header, under, output, rule, side=()):
    """Supply, one pwl source a input pin, the cell with the state its side state stores, and a load on its
    output with the arc's rule."""
    lines = [f"vvpwr vpwr 0 {header.nom_voltage:g}"]
    pins = {}
    for name in under.cell.inputs():
        node = f"p_{name.lower()}"
        pins[name] = node
        lines.append(f"v_{name.lower()} {node} 0 pwl(0 0 1e-12 0)")
    pins[output] = f"p_{output.lower()}"
    lines.append(under.instance("dut", pins))
    lines += under.stored_state("dut", side, header.nom_voltage)
    lines.append(f"cload p_{output.lower()} 0 1e-15")
    lines += output_lines(rule, f"p_{output.lower()}", "")
    return "\n".join(lines)


def run_truth(header, cell_name, cases, answers, run_dir, name, step=STEP, disable_step=DISABLE_STEP):
    """Delay and width of each case on the transistor cell, with the session's .meas agreement.

    The cases of a session share one output pin and one three-state rule,
    since the circuit carries the rule's hold or pull.
    """
    under = cell_under_test(cell_name)
    rule = case_rule(header, cases[0])
    if any(case.arc.pin != cases[0].arc.pin or case_rule(header, case) != rule for case in cases):
        raise CheckError(f"{cell_name}: one ramp session takes one output pin and one three-state rule")
    stored = {repr(under.cell.stored_levels(case.side, header.nom_voltage)) for case in cases}
    if len(stored) != 1:
        raise CheckError(f"{cell_name}: one ramp session takes one stored state, since the circuit sets it")
    circuit = cell_circuit(header, under, cases[0].arc.pin, rule, cases[0].side)
    target = f"p_{cases[0].arc.pin.lower()}"

    def why(item, case):
        """Why a run's figures cannot stand: its measurement error or its unsettled output."""
        if item.error:
            return item.error
        text = unsettled(header, rule, item.plot.vector(target), case.output_edge)
        return f"{target} {text}" if text else ""

    runs = truth_runs(header, cases, answers, "r", step, SHORT, disable_rule=disable_step)
    measured = run_session(f"{cell_name} ramps", circuit, runs, run_dir, name, [under.netlist], tolerate=True)
    again = [number for number, (item, case) in enumerate(zip(measured, cases)) if why(item, case)]
    if again:
        runs = truth_runs(header, [cases[n] for n in again], [answers[n] for n in again], "r", step, LONG, again,
                          disable_step)
        longer = run_session(f"{cell_name} ramps in the long window", circuit, runs, run_dir, f"{name}-long",
                             [under.netlist], tolerate=True)
        for number, item in zip(again, longer):
            text = why(item, cases[number])
            if text:
                raise CheckError(f"{cell_name} ramps {cases[number].label}: {text} in the long window")
            measured[number] = item
    figures = [measured_figures(rule, item.values, item.run.name) for item in measured]
    return figures, (max(item.agreement for item in measured), sum(len(item.values) for item in measured),
                     len(again))


def session_points(header, cases, answers):
    """Time points a session's short windows hold at their step limits, which sets its cost on one cell."""
    return sum(run.stop / run.max_step for run in truth_runs(header, cases, answers, "p", STEP, SHORT))


def session_parts(header, cases, answers, cell=None):
    """The cases and answers of each session: one a three-state rule, output pin and stored state, split to
    SESSION_RUNS."""
    groups = {}
    for case, answer in zip(cases, answers):
        stored = repr(cell.stored_levels(case.side, header.nom_voltage)) if cell is not None else ""
        groups.setdefault((case.arc.pin, case_rule(header, case), stored), []).append((case, answer))
    parts = []
    for group in groups.values():
        count = max(1, math.ceil(len(group) / SESSION_RUNS))
        size = math.ceil(len(group) / count)
        for number in range(count):
            part = group[number * size:(number + 1) * size]
            parts.append(([case for case, _ in part], [answer for _, answer in part]))
    return parts


def check_ramps(names, build, pending_path, log=print):
    """Model against transistor runs at every index point and midpoint; False when a miss is unlisted."""
    build = Path(build)
    paths = kit.kit_paths()
    header = kit.read_header(paths.liberty)
    cells = cellfile.load_cells(cell_under_test(names[0]).netlist.parent / "cells.toml")
    log(f"ramps: solver core ready in {warm_up():.2f} s")
    passed = True
    with ProcessPoolExecutor(max_workers=core_count()) as pool:
        plans = []
        for name in names:
            model_path = model_file(build, name)
            models = load_models(model_path)
            slews, loads = kit.kit_cell_index(paths.liberty, name)
            cases = ramp_cases(cells[name], models, slews, loads,
                               own_capacitances(header, cells[name], models, lambda text: log(f"ramps: {text}")))
            log(f"ramps: {name}: {len(cases)} points on {len(slews)} slews x {len(loads)} loads "
                "with midpoints")
            chunks = [cases[start:start + 64] for start in range(0, len(cases), 64)]
            plans.append((name, model_path, cases, [pool.submit(solve_cases, str(model_path), header, chunk)
                                                     for chunk in chunks]))

        # the cases and answers in the order of the sessions that run them, once the model has set each
        # window; then the transistor sessions, the costliest first, so that no core waits on a long last one
        sessions, queue = [], []
        for name, model_path, cases, futures in plans:
            answers = [answer for future in futures for answer in future.result()]
            devices = len(read_subckt(cell_under_test(name).netlist, name).devices)
            parts, ordered, ordered_answers = [], [], []
            parts_found = session_parts(header, cases, answers, cells[name])
            for number, (part_cases, part_answers) in enumerate(parts_found):
                run_dir = build / "runs" / "ramps" / f"{name}-{number}"
                part = [name, part_cases, part_answers, run_dir, None]
                parts.append(part)
                queue.append((devices * session_points(header, part_cases, part_answers), part))
                ordered += part_cases
                ordered_answers += part_answers
            sessions.append((name, ordered, ordered_answers, parts))
        for _, part in sorted(queue, key=lambda item: -item[0]):
            part[4] = pool.submit(run_truth, header, *part[:4], "ramps")
        sessions = [(name, cases, answers, [part[4] for part in parts]) for name, cases, answers, parts in sessions]

        for name, cases, answers, parts in sessions:
            done = [part.result() for part in parts]
            truth = [figures for figures_list, _ in done for figures in figures_list]
            agreement = max(figure for _, (figure, _, _) in done)
            count = sum(count for _, (_, count, _) in done)
            longer = sum(again for _, (_, _, again) in done)
            log(f"ramps: {name}: .meas and the crossing code agree within {agreement * 1e15:.3f} fs "
                f"on {count} figures of {len(done)} sessions; {longer} of {len(cases)} runs took the long "
                "window")
            items = [make_item(BOUND, name, arc_label(case.arc), side_label(case.side), case.output_edge,
                               case.label, reference, (delay, width), failure)
                     for case, reference, (delay, width, failure) in zip(cases, truth, answers)]
            write_items(build / "checks" / "ramps" / f"{name}.json", "ramps", items,
                        {"bound": BOUND.text(), "agreement": agreement})
            passed = report_cell("ramps", name, items, pending_path, BOUND, log) and passed
    return passed
