# Python solver against its ngspice playback

import functools
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kopath import kit
from kopath.checks.common import (Bound, CheckError, arc_label, case_rule, cell_under_test, make_item,
                                  model_figures, model_file, read_items, report_cell, side_label,
                                  worst_error, write_items)
from kopath.checks.ramps import START, ramp_cases
from kopath.csm.model import load_models
from kopath.csm.playback import range_exit, run_playback, settled_state, write_playback
from kopath.csm.solve import warm_up
from kopath.liberty.write import input_wave, midpoints
from kopath.ngspice import core_count
from kopath.transient import Run, run_session
from kopath.tristate import measured_figures, measures, output_lines

# Largest difference between the solver and the playback of one model
BOUND = Bound(0.0, 0.2e-12)

# Finer steps than the transistor runs, since the bound is tight
STEP_SHARE = 1 / 100
STEP_RANGE = (0.05e-12, 2e-12)
SETTLE_SPANS = 4
SETTLE_FLOOR = 100e-12


def playback_points(slews, loads):
    """The four corners of the kit's index and the midpoint of its middle intervals."""
    middle_slew = midpoints(list(slews))[(len(slews) - 1) // 2]
    middle_load = midpoints(list(loads))[(len(loads) - 1) // 2]
    corners = [(slew, load, "grid") for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]
    return corners + [(middle_slew, middle_load, "mid")]


def playback_cases(cell, models, slews, loads):
    points = {(slew, load) for slew, load, _ in playback_points(slews, loads)}
    return [case for case in ramp_cases(cell, models, slews, loads) if (case.slew, case.load) in points]


def play_cases(header, model_path, model_index, cases, run_dir):
    """The solver and the playback on the same ramps; one session a model and input edge."""
    model = load_models(model_path)[model_index]
    playback = write_playback(model, Path(run_dir) / "tables")
    related, pin = playback.ports
    vdd = header.nom_voltage
    start = 0.0 if cases[0].input_edge == "rise" else vdd
    rule = case_rule(header, cases[0])
    if any(case.input_edge != cases[0].input_edge or case_rule(header, case) != rule for case in cases):
        raise CheckError(f"{model.key}: one playback session takes one input edge and one three-state rule")
    solved = [model_figures(header, model, input_wave(header, case.slew, case.input_edge, START),
                            case.load * header.capacitive_load_scale, case.input_edge, case.output_edge)
              for case in cases]

    # circuit started on the solver's settled state
    circuit = "\n".join([f"v_in p_in 0 pwl(0 {start:g} 1e-12 {start:g})",
                         playback.instance("xplay", "p_in", "p_out"),
                         "cload p_out 0 1e-15",
                         playback.nodeset("xplay", "p_out", settled_state(model, start, rule=rule))]
                        + output_lines(rule, "p_out", ""))
    inner = [playback.node("xplay", state) for state in playback.states]
    runs = []
    for number, (case, (delay, width, failure)) in enumerate(zip(cases, solved)):
        wave = input_wave(header, case.slew, case.input_edge, START)
        ramp_time = wave.times[-1] - START
        if failure:
            span, step = 2e-9, STEP_RANGE[0] * 4
        else:
            # a disable arc has no transition and a slow edge gives it a negative delay, which the
            # window must not shorten
            span = SETTLE_SPANS * (max(delay, 0.0) + width) + SETTLE_FLOOR
            step = min(max(min(ramp_time, width) * STEP_SHARE, STEP_RANGE[0]), STEP_RANGE[1])
        setup = ["alter @v_in[pwl] = [ " + " ".join(f"{t:.9g} {v:.9g}" for t, v in zip(wave.times, wave.volts))
                 + " ]", f"alter cload = {case.load * header.capacitive_load_scale:.9g}"]
        name = f"p{number:03d}"
        found = measures(header, rule, name, "p_in", "p_out", case.input_edge, case.output_edge)
        runs.append(Run(name, wave.times[-1] + span, step, found, ["p_in", "p_out"] + inner, setup))
    runner = functools.partial(run_playback, playbacks=[playback])
    measured = run_session(f"{model.cell} {model.key} playback", circuit, runs, run_dir, "playback",
                           [playback.path], devices=False, runner=runner)

    # drop the played tables, which only this run reads
    for path in playback.tables:
        path.unlink()

    # a node past the tables fails the point, since the code models hold their edge value
    answers = []
    for item, (delay, width, failure) in zip(measured, solved):
        plot = item.plot
        nodes = {name: plot.vector(node) for name, node in zip([pin] + playback.states, ["p_out"] + inner)}
        exit = range_exit(plot.scale, nodes)
        played = measured_figures(rule, item.values, item.run.name)
        reason = failure or (f"playback range at node {exit['node']}, {exit['volts']:.3f} V, "
                             f"t = {exit['time'] * 1e12:.1f} ps" if exit else "")
        answers.append((played, (delay, width), reason))
    return answers, max(item.agreement for item in measured)


def check_playback(names, build, pending_path, log=print):
    """Solver against the ngspice playback of every model and edge; False when a miss is unlisted."""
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
            cases = playback_cases(cell, load_models(model_path), slews, loads)
            groups = {}
            for case in cases:
                groups.setdefault((case.model_index, case.input_edge), []).append(case)
            log(f"playback: {name}: {len(cases)} ramps in {len(groups)} sessions")
            futures = [(group, pool.submit(play_cases, header, str(model_path), index, group,
                                           build / "runs" / "playback" / f"{name}-{index}-{edge}"))
                       for (index, edge), group in groups.items()]
            plans.append((name, futures))

        for name, futures in plans:
            items, against = [], []
            agreement = 0.0
            ramps = _ramp_truth(build, name)
            for group, future in futures:
                answers, session_agreement = future.result()
                agreement = max(agreement, session_agreement)
                for case, (played, solved, failure) in zip(group, answers):
                    labels = (name, arc_label(case.arc), side_label(case.side), case.output_edge, case.label)
                    items.append(make_item(BOUND, *labels, played, solved, failure))
                    truth = ramps.get(labels)
                    if truth is not None and not failure:
                        against.append(make_item(Bound(3.5, 1.5e-12), *labels, truth, played))
            log(f"playback: {name}: .meas and the crossing code agree within {agreement * 1e15:.3f} fs")
            if len(against) != len(items):
                log(f"playback: {name}: {len(items) - len(against)} of {len(items)} points have no transistor "
                    "run in the ramp results")
            if against:
                log(f"playback: {name}: the playback against transistor runs on {len(against)} points: worst "
                    f"delay error {worst_error(against, 'delay') * 1e12:.3f} ps, worst slew error "
                    f"{worst_error(against, 'slew') * 1e12:.3f} ps")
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
