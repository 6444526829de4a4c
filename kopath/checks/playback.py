# Python solver against its ngspice playback

import functools
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kopath import kit
from kopath.checks.common import (Bound, CheckError, arc_label, cell_under_test, make_item, model_file,
                                  read_items, report_cell, side_label, worst_error, write_items)
from kopath.checks.ramps import LONG, SHORT, START, own_capacitances, ramp_cases, ramp_lead
from kopath.crossings import CrossingError
from kopath.csm.model import load_models
from kopath.csm.playback import range_exit, run_playback, settled_state, visited_ranges, write_playback
from kopath.csm.solve import Waveform, solve, warm_up
from kopath.liberty.write import input_wave, midpoints
from kopath.ngspice import core_count
from kopath.transient import Run, Windowed, run_session, window_rows
from kopath.tristate import edge_figures, measured_figures, measures, output_lines, output_rule, unsettled

# Largest difference between the solver and the playback of one model
BOUND = Bound(0.0, 0.2e-12)

# Finer steps than the transistor runs, since the bound is tight
STEP_SHARE = 1 / 100
STEP_RANGE = (0.05e-12, 2e-12)

# A sequence's step follows its output transitions alone, and the inner
# stages of a fast edge move faster than the output, so its limit is lower
SEQUENCE_STEP_SHARE = 1 / 50
SEQUENCE_STEP_LIMIT = 1e-12

# Arcs whose ramps of one load run in sequence in one transient. A three-state
# enable starts from its held output only before its first edge, a disable
# counts its move from the level its output settles at before the run, and a
# flop's stored state is set only at the start, so every other arc keeps one
# transient an edge.
SEQUENCED_TYPES = ("combinational",)

# Cells of every table written past those the solver visits, on every side
MARGIN_CELLS = 1


def playback_points(slews, loads):
    """The four corners of the kit's index and the midpoint of its middle intervals."""
    middle_slew = midpoints(list(slews))[(len(slews) - 1) // 2]
    middle_load = midpoints(list(loads))[(len(loads) - 1) // 2]
    corners = [(slew, load, "grid") for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]
    return corners + [(middle_slew, middle_load, "mid")]


def playback_cases(cell, models, slews, loads, owns=None):
    points = {(slew, load) for slew, load, _ in playback_points(slews, loads)}
    return [case for case in ramp_cases(cell, models, slews, loads, owns) if (case.slew, case.load) in points]


@dataclass
class Edge:
    """One ramp of a transient: its case, its input and the window it is measured in."""

    case: object
    wave: Waveform
    start: float
    stop: float


def _failure_text(failure):
    where = f" at node {failure['node']}, {failure['volts']:.3f} V" if failure.get("node") else ""
    return f"model {failure['reason']}{where}, t = {failure['time'] * 1e12:.1f} ps"


def _solver_figures(header, model, result, edge, rule):
    """Delay and width of one edge from a solve, taken inside the edge's window, or its failure."""
    if not result.ok and result.failure["time"] <= edge.stop:
        return math.nan, math.nan, _failure_text(result.failure)
    rows = window_rows(result.times, edge.start, edge.stop) if math.isfinite(edge.stop) else slice(None)
    times = result.times[rows]
    if len(times) < 2:
        return math.nan, math.nan, f"model output: no samples from {edge.start:.4e} s to {edge.stop:.4e} s"
    try:
        found, width = edge_figures(header, rule, times, result.input[rows], times,
                                    result.nodes[model.pin][rows], edge.case.input_edge, edge.case.output_edge)
    except CrossingError as error:
        return math.nan, math.nan, f"model output: {error}"
    return found, width, ""


def _sequence(cases):
    """The driven cases of one load in playing order: by slew, each rise followed by its fall.

    The input must alternate, so every slew needs both edges.
    """
    ordered = sorted(cases, key=lambda case: (case.slew, case.input_edge != "rise"))
    for earlier, later in zip(ordered, ordered[1:]):
        if earlier.input_edge == later.input_edge:
            raise CheckError(f"{arc_label(later.arc)} {side_label(later.side)}: two {later.input_edge} edges "
                             f"follow each other at {later.load:g} pF, so the sequence needs both edges of "
                             "every slew")
    return ordered


def _alone(header, model, case, rule, sequenced, window=LONG):
    """One ramp solved from its settled state, and the window and step limit it asks for.

    Every edge takes a window of the transistor runs, which play_load holds
    to the solver's settling before the next edge of a sequence starts. An edge run alone
    takes a step of a hundredth of its input ramp or output transition, and
    an edge of a sequence follows its output transition alone. One step
    limit holds a whole transient, and a hundredth of a fast ramp held every
    edge of a sequence into a large load to it; the corners of a ramp are
    breakpoints, at which ngspice cuts its step anyway.
    """
    wave = input_wave(header, case.slew, case.input_edge, START)
    result = solve(model, [wave], [case.external * header.capacitive_load_scale], [wave.times[-1]], rule=rule)[0]
    edge = Edge(case, wave, 0.0, math.inf)
    delay, width, failure = _solver_figures(header, model, result, edge, rule)
    ramp_time = wave.times[-1] - START
    if failure:
        span, step = 2e-9, STEP_RANGE[0] * 4
    else:
        # a disable arc has no transition and a slow edge gives it a negative delay, which the
        # window must not shorten
        span = window.span(delay, width, ramp_lead(header, wave, case.input_edge, case.output_edge), rule.disable)
        step = width * SEQUENCE_STEP_SHARE if sequenced else min(ramp_time, width) * STEP_SHARE
    edge.stop = wave.times[-1] + span
    return edge, min(max(step, STEP_RANGE[0]), SEQUENCE_STEP_LIMIT if sequenced else STEP_RANGE[1])


def _unsettled(header, model, result, edge, rule):
    """Why the solver's output has not settled at the end of an edge's window; empty when it has, or when
    the solve failed before the window ended, which fails the edge anyway."""
    if not result.ok and result.failure["time"] <= edge.stop:
        return ""
    rows = window_rows(result.times, edge.start, edge.stop)
    return unsettled(header, rule, result.nodes[model.pin][rows], edge.case.output_edge)


def _chained(edges):
    """Edges laid one after another, each window ending where the next edge starts."""
    offset = 0.0
    chained = []
    for edge in edges:
        length = edge.stop - edge.start
        wave = Waveform(edge.wave.times + offset, edge.wave.volts)
        chained.append(Edge(edge.case, wave, offset, offset + length))
        offset += length
    return chained


def _joined(edges):
    """One input waveform through every edge; each ramp starts at the level the one before ends on."""
    times, volts = [], []
    for edge in edges:
        if volts and edge.wave.volts[0] != volts[-1]:
            raise CheckError(f"{arc_label(edge.case.arc)}: a ramp starts at {edge.wave.volts[0]:g} V where the "
                             f"one before ends at {volts[-1]:g} V")
        times += edge.wave.times.tolist()
        volts += edge.wave.volts.tolist()
    return Waveform(times, volts)


def play_load(header, model, cases, run_dir):
    """The solver and the playback on the cases of one model and load.

    Driven combinational cases run in sequence in one transient, each
    measured in its own window, and the solver plays the same sequence as
    one waveform. Any other case runs alone. The tables are written over
    the cells the solver visits. Returns (played, solved, failure, settled)
    a case in the order given, settled being true for the first edge of a
    transient, which starts from the settled state as a transistor run does;
    then the .meas agreement and the megabytes of tables read.
    """
    run_dir = Path(run_dir)
    rules = {output_rule(model.timing_type, case.output_edge, header.nom_voltage) for case in cases}
    loads = {case.external for case in cases}
    if len(rules) != 1 or len(loads) != 1:
        raise CheckError(f"{model.key}: one playback session takes one load and one three-state rule")
    rule = rules.pop()
    load = loads.pop() * header.capacitive_load_scale
    sequenced = all(case.arc.timing_type in SEQUENCED_TYPES for case in cases)
    if not sequenced and len({case.input_edge for case in cases}) != 1:
        raise CheckError(f"{model.key}: edges that run alone share one session only with one input edge")

    # each ramp alone sets its window and step; the transients take the short windows unless the solver's
    # output has not settled at the end of one of them, and then the long ones
    ordered = _sequence(cases) if sequenced else list(cases)
    for window in (SHORT, LONG):
        alone = [_alone(header, model, case, rule, sequenced, window) for case in ordered]
        if sequenced:
            transients = [(_chained([edge for edge, _ in alone]), min(step for _, step in alone))]
        else:
            transients = [([edge], step) for edge, step in alone]

        # the solver runs on to the end of each transient, so that it visits every cell the playback may reach
        groups, solved = [], []
        for edges, step in transients:
            result = solve(model, [_joined(edges)], [load], [edges[-1].stop], rule=rule)[0]
            solved += [_solver_figures(header, model, result, edge, rule) for edge in edges]
            groups.append((edges, step, result))
        if not any(_unsettled(header, model, result, edge, rule) for edges, _, result in groups for edge in edges):
            break

    # tables over the visited cells, and the circuit from the solver's settled state
    playback = write_playback(model, run_dir / "tables",
                              visited_ranges(model, [result for _, _, result in groups], MARGIN_CELLS))
    size = sum(path.stat().st_size for path in playback.tables) / 1e6
    related, pin = playback.ports
    start = 0.0 if ordered[0].input_edge == "rise" else header.nom_voltage
    circuit = "\n".join([f"v_in p_in 0 pwl(0 {start:g} 1e-12 {start:g})",
                         playback.instance("xplay", "p_in", "p_out"),
                         f"cload p_out 0 {load:.9g}",
                         playback.nodeset("xplay", "p_out", settled_state(model, start, rule=rule))]
                        + output_lines(rule, "p_out", ""))
    inner = [playback.node("xplay", state) for state in playback.states]
    runs = []
    names = {}
    for number, (edges, step, _) in enumerate(groups):
        wave = _joined(edges)
        found = []
        for edge in edges:
            name = f"p{len(names):03d}"
            names[id(edge)] = name
            lines = measures(header, rule, name, "p_in", "p_out", edge.case.input_edge, edge.case.output_edge)
            found += [Windowed(line, edge.start, edge.stop) for line in lines] if sequenced else lines
        setup = ["alter @v_in[pwl] = [ " + " ".join(f"{t:.9g} {v:.9g}" for t, v in zip(wave.times, wave.volts))
                 + " ]"]
        runs.append(Run(f"t{number:03d}", edges[-1].stop, step, found, ["p_in", "p_out"] + inner, setup))
    runner = functools.partial(run_playback, playbacks=[playback])
    measured = run_session(f"{model.cell} {model.key} playback at {load * 1e15:.4g} fF", circuit, runs, run_dir,
                           "playback", [playback.path], devices=False, runner=runner)

    # drop the played tables, which only this run reads
    for path in playback.tables:
        path.unlink()

    # a node past the tables, or past the range they were written over, fails its edge and every later one
    answers = {}
    for (edges, _, _), item in zip(groups, measured):
        plot = item.plot
        volts = {name: plot.vector(node) for name, node in zip([pin] + playback.states, ["p_out"] + inner)}
        volts[related] = plot.vector("p_in")
        exits = [found for found in (range_exit(plot.scale, volts), playback.written_exit(plot.scale, volts))
                 if found]
        exit = min(exits, key=lambda found: found["time"]) if exits else None
        for edge in edges:
            played = measured_figures(rule, item.values, names[id(edge)])
            reason = ""
            if exit and exit["time"] <= edge.stop:
                past = "tables" if exit["reason"] == "range" else f"written range of {exit['table']}"
                reason = (f"playback past the {past} at node {exit['node']}, {exit['volts']:.3f} V, "
                          f"t = {exit['time'] * 1e12:.1f} ps")
            answers[id(edge.case)] = played, reason, edge is edges[0]

    # answers in the order given
    figures = {id(case): figures for case, figures in zip(ordered, solved)}
    results = []
    for case in cases:
        played, reason, settled = answers[id(case)]
        delay, width, failure = figures[id(case)]
        results.append((played, (delay, width), failure or reason, settled))
    return results, max(item.agreement for item in measured), size


_MODELS = {}


def play_cases(header, model_path, model_index, cases, run_dir):
    """play_load in a worker, each model file read once a worker."""
    if model_path not in _MODELS:
        _MODELS[model_path] = load_models(model_path)
    return play_load(header, _MODELS[model_path][model_index], cases, run_dir)


def check_playback(names, build, pending_path, log=print):
    """Solver against the ngspice playback of every model and load; False when a miss is unlisted."""
    build = Path(build)
    paths = kit.kit_paths()
    header = kit.read_header(paths.liberty)
    log(f"playback: solver core ready in {warm_up():.2f} s")
    passed = True
    with ProcessPoolExecutor(max_workers=core_count()) as pool:
        plans = []
        for name in names:
            model_path = model_file(build, name)
            cell = cell_under_test(name).cell
            slews, loads = kit.kit_cell_index(paths.liberty, name)
            models = load_models(model_path)
            owns = own_capacitances(header, cell, models, lambda text: log(f"playback: {text}"))
            cases = playback_cases(cell, models, slews, loads, owns)
            groups = {}
            for case in cases:
                groups.setdefault((case.model_index, case.load), []).append(case)
            log(f"playback: {name}: {len(cases)} ramps in {len(groups)} sessions, one a model and load")
            futures = [(group, pool.submit(play_cases, header, str(model_path), index, group,
                                           build / "runs" / "playback" / f"{name}-{index}-{number}"))
                       for number, ((index, _), group) in enumerate(groups.items())]
            plans.append((name, futures))

        for name, futures in plans:
            items, against = [], []
            agreement, size = 0.0, 0.0
            ramps = _ramp_truth(build, name)
            for group, future in futures:
                answers, session_agreement, session_size = future.result()
                agreement = max(agreement, session_agreement)
                size += session_size
                for case, (played, solved, failure, settled) in zip(group, answers):
                    labels = (name, arc_label(case.arc), side_label(case.side), case.output_edge, case.label)
                    items.append(make_item(BOUND, *labels, played, solved, failure))

                    # a later edge of a sequence carries the history of the edges before it
                    truth = ramps.get(labels)
                    if truth is not None and settled and not failure:
                        against.append(make_item(Bound(3.5, 1.5e-12), *labels, truth, played))
            log(f"playback: {name}: {size:.1f} MB of tables written over the visited cells")
            log(f"playback: {name}: .meas and the crossing code agree within {agreement * 1e15:.3f} fs")
            if not ramps:
                log(f"playback: {name}: no ramp results to set the playback against transistor runs")
            elif against:
                log(f"playback: {name}: the playback against transistor runs on the {len(against)} points that "
                    f"start from the settled state: worst delay error {worst_error(against, 'delay') * 1e12:.3f} ps, "
                    f"worst slew error {worst_error(against, 'slew') * 1e12:.3f} ps")
            write_items(build / "checks" / "playback" / f"{name}.json", "playback", items,
                        {"bound": BOUND.text(), "agreement": agreement})
            passed = report_cell("playback", name, items, pending_path, BOUND, log) and passed
    return passed


def _ramp_truth(build, name):
    """Transistor figures of the ramp check by point, when it has run."""
    path = Path(build) / "checks" / "ramps" / f"{name}.json"
    if not path.is_file():
        return {}
    _, items = read_items(path)
    return {(item.cell, item.arc, item.side, item.edge, item.case): (item.reference_delay, item.reference_slew)
            for item in items}
