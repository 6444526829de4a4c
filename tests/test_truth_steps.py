# Truth step limits: the study's rule, and the chosen limits against a quarter of them

import importlib.util
import math

import pytest

from kopath import cells as cellfile
from kopath import kit
from kopath.checks import common, ramps, stages
from kopath.csm.model import load_models
from kopath.liberty.write import midpoints

CELL = "sky130_fd_sc_hd__inv_2"
MOVE = 0.05e-12

# The kinds of inv_2 that moved most in the study: ramps of 0.28 ns to 0.65 ns into the middle loads and a
# 1.5 ns ramp into the smallest, and the coupled bump, the driven RC tail and the upstream nand3_1
STAGE_CASES = ("bump_coupled/lumped", "rc_tail_driven/pi", "upstream_nand3/lumped")
PS = 1e-12


def load_study():
    spec = importlib.util.spec_from_file_location("truth_steps", common.ROOT / "bench" / "truth_steps.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load_study()


class Ladder:
    """Synthetic rung figures that record which rungs were asked for."""

    def __init__(self, figures):
        self.figures = figures
        self.asked = []

    def __call__(self, rung):
        self.asked.append(rung)
        return self.figures[rung]

    def pair(self, rung):
        return self(rung), self(rung - 2)


def figures(a_delay=0.0, a_slew=0.0, b_delay=0.0, b_slew=0.0):
    base = {"a": (100 * PS, 40 * PS), "b": (50 * PS, 20 * PS)}
    return {"a": (base["a"][0] + a_delay, base["a"][1] + a_slew),
            "b": (base["b"][0] + b_delay, base["b"][1] + b_slew)}


# Unit: the study's rule on synthetic figures
def test_rule_takes_the_largest_passing_rung():
    # rung 3 moves 0.0501 ps against rung 1, just past; rung 2 moves 0.0499 ps against rung 0
    ladder = Ladder({3: figures(b_slew=0.0501 * PS), 2: figures(a_delay=0.0499 * PS, b_slew=0.03 * PS),
                     1: figures(), 0: figures(), -1: figures()})
    chosen, rows = study.largest_passing(3, -1, ladder.pair)
    for rung, move, key, figure, passed in rows:
        print(f"test: rung {rung:+d} moves {move / PS:.4f} ps on {key} {figure}, {'pass' if passed else 'fail'}")
    assert chosen == 2
    assert [(row[0], row[2], row[3], row[4]) for row in rows] == [(3, "b", "slew", False), (2, "a", "delay", True)]
    assert rows[0][1] == pytest.approx(0.0501 * PS, abs=1e-18)
    assert rows[1][1] == pytest.approx(0.0499 * PS, abs=1e-18)
    assert -1 not in ladder.asked


def test_rule_takes_the_top_rung_when_it_passes():
    ladder = Ladder({2: figures(a_slew=0.01 * PS), 1: figures(), 0: figures()})
    chosen, rows = study.largest_passing(2, 0, ladder.pair)
    print(f"test: chose rung {chosen} after asking for rungs {ladder.asked}")
    assert chosen == 2 and len(rows) == 1 and sorted(ladder.asked) == [0, 2]


def test_rule_finds_no_rung_when_every_candidate_moves_too_far():
    ladder = Ladder({2: figures(a_delay=0.2 * PS), 1: figures(b_delay=-0.06 * PS), 0: figures(), -1: figures()})
    chosen, rows = study.largest_passing(2, -1, ladder.pair)
    print(f"test: no rung passes, moves {[round(row[1] / PS, 4) for row in rows]} ps")
    assert chosen is None and [row[4] for row in rows] == [False, False]


@pytest.mark.parametrize("upper, lower, key, figure", [
    (figures(a_delay=0.02 * PS, b_slew=0.03 * PS), figures(), "b", "slew"),
    (figures(a_delay=0.03 * PS, b_slew=0.02 * PS), figures(), "a", "delay"),
    (figures(a_slew=-0.04 * PS, b_delay=0.01 * PS), figures(), "a", "slew"),
    (figures(a_slew=0.01 * PS, b_delay=-0.04 * PS), figures(), "b", "delay"),
])
def test_worst_move_is_the_largest_in_either_order(upper, lower, key, figure):
    move, found_key, found_figure = study.worst_move(upper, lower)
    print(f"test: worst move {move / PS:.4f} ps on {found_key} {found_figure}")
    assert (found_key, found_figure) == (key, figure)
    assert study.worst_move(lower, upper)[1:] == (key, figure)


@pytest.mark.parametrize("upper, lower, message", [
    (figures(), {"a": (1.0, 1.0)}, "same items"),
    ({"a": (math.nan, 0.0)}, {"a": (0.0, 0.0)}, "not a number"),
    ({}, {}, "no items"),
])
def test_garbled_rungs_stop_the_study(upper, lower, message):
    with pytest.raises(study.StudyError, match=message) as error:
        study.worst_move(upper, lower)
    print(f"test: refused: {error.value}")


@pytest.mark.parametrize("upper, chosen", [
    (figures(a_delay=0.08 * PS, b_slew=0.0201 * PS), {"a", "b"}),
    (figures(a_delay=0.0199 * PS, b_slew=0.08 * PS), {"b"}),
])
def test_worst_set_takes_items_past_the_share(upper, chosen):
    found, rest = study.worst_set(upper, figures(), 1 / 4)
    print(f"test: set {sorted(found)}, largest move outside it {rest / PS:.4f} ps")
    assert found == chosen
    assert rest == (0.0 if len(chosen) == 2 else pytest.approx(0.0199 * PS, abs=1e-18))


def test_step_rule_clips_to_its_floor_and_ceiling():
    rule = ramps.StepRule(1 / 10, 1 * PS, 4 * PS)
    assert rule.limit(20 * PS, 30 * PS) == pytest.approx(2 * PS, rel=1e-9, abs=0)
    assert rule.limit(300 * PS, 5 * PS) == pytest.approx(1 * PS, rel=1e-9, abs=0)
    assert rule.limit(300 * PS, 100 * PS) == pytest.approx(4 * PS, rel=1e-9, abs=0)
    assert rule.scaled(0.25).limit(20 * PS, 30 * PS) == pytest.approx(0.5 * PS, rel=1e-9, abs=0)
    print(f"test: {rule.text()}, a quarter is {rule.scaled(0.25).text()}")


# The chosen limits against a quarter of them, on inv_2
@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.kit_paths().liberty)


def model_path():
    path = common.ROOT / "build" / "csm" / f"{CELL}.npz"
    assert path.is_file(), f"no model at {path}; run make models first"
    return path


# A listed miss: no ramp limit of the study meets the rule, and this case is one of its movers
@pytest.mark.xfail(strict=True, reason="signoff/pending todo:truth-steps: inv_2 at 0.282 ns into 0.0751 pF moves "
                                       "52.83 fs against a quarter of the ramp step")
def test_ramp_runs_hold_at_a_quarter_of_the_step(header, tmp_path):
    slews, loads = kit.kit_cell_index(kit.kit_paths().liberty, CELL)
    cell = cellfile.load_cells(common.ROOT / "cells" / "cells.toml")[CELL]
    middle = midpoints(list(loads))
    points = {(slews[4], middle[4]), (slews[5], loads[4]), (slews[-1], loads[0])}
    cases = [case for case in ramps.ramp_cases(cell, load_models(model_path()), slews, loads)
             if (case.slew, case.load) in points]
    answers = ramps.solve_cases(str(model_path()), header, cases)
    under = common.cell_under_test(CELL)
    runs = ramps.truth_runs(header, cases, answers, "a", ramps.STEP)
    quarter = ramps.truth_runs(header, cases, answers, "q", ramps.STEP.scaled(0.25))
    circuit = ramps.cell_circuit(header, under, cases[0].arc.pin, common.case_rule(header, cases[0]))
    measured = ramps.run_session("quarter", circuit, runs + quarter, tmp_path, "quarter", [under.netlist])
    for case, full, small in zip(cases, measured[:len(runs)], measured[len(runs):]):
        for name, value in full.values.items():
            moved = abs(small.values["q" + name[1:]] - value)
            print(f"test: {case.label} {case.output_edge} {name} {value / PS:.4f} ps moves {moved * 1e15:.2f} fs "
                  f"at a quarter of the step")
            assert moved <= MOVE


def test_stage_runs_hold_at_a_quarter_of_the_step(header, tmp_path):
    under = common.cell_under_test(CELL)
    cases = [case for case in stages.stage_cases(under.cell, load_models(model_path()), stages.read_stimuli(),
                                                 stages.read_loads()) if case.label in STAGE_CASES]
    assert len(cases) == 2 * len(STAGE_CASES)
    full = stages.run_truth(header, CELL, cases, tmp_path / "full")[1:]
    quarter = stages.run_truth(header, CELL, cases, tmp_path / "quarter", stages.MAX_STEP / 4)[1:]
    for case, (delay, width, _, _), (quarter_delay, quarter_width, _, _) in zip(cases, full, quarter):
        print(f"test: {case.label} {case.output_edge} delay moves {abs(quarter_delay - delay) * 1e15:.2f} fs, "
              f"slew {abs(quarter_width - width) * 1e15:.2f} fs at a quarter of the step")
        assert abs(quarter_delay - delay) <= MOVE
        assert abs(quarter_width - width) <= MOVE
