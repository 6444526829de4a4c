# Transistor runs of the checks: halving the step limit moves no figure by more than 0.1 ps

import dataclasses

import pytest

from kopath import cells as cellfile
from kopath import kit
from kopath.checks import common, ramps, stages
from kopath.csm.model import load_models

CELL = "sky130_fd_sc_hd__inv_2"
MOVE = 0.1e-12


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.kit_paths().liberty)


def model_path():
    path = common.ROOT / "build" / "csm" / f"{CELL}.npz"
    assert path.is_file(), f"no model at {path}; run make models first"
    return path


def test_ramp_runs_hold_under_half_the_step(header, tmp_path):
    slews, loads = kit.kit_cell_index(kit.kit_paths().liberty, CELL)
    cell = cellfile.load_cells(common.ROOT / "cells" / "cells.toml")[CELL]
    cases = [case for case in ramps.ramp_cases(cell, load_models(model_path()), slews, loads)
             if (case.slew, case.load) in {(slews[0], loads[0]), (slews[-1], loads[-1]), (slews[0], loads[-1])}]
    answers = ramps.solve_cases(str(model_path()), header, cases)
    under = common.cell_under_test(CELL)
    runs = ramps.truth_runs(header, cases, answers, "a")
    halved = [dataclasses.replace(run, name=f"h{run.name}", max_step=run.max_step / 2,
                                  measures=[dataclasses.replace(measure, name=f"h{measure.name}")
                                            for measure in run.measures])
              for run in ramps.truth_runs(header, cases, answers, "a")]
    circuit = ramps.cell_circuit(header, under, cases[0].arc.pin, common.case_rule(header, cases[0]))
    measured = ramps.run_session("halving", circuit, runs + halved, tmp_path, "halving", [under.netlist])
    for full, half in zip(measured[:len(runs)], measured[len(runs):]):
        for name, value in full.values.items():
            moved = abs(half.values[f"h{name}"] - value)
            print(f"test: {name} {value * 1e12:.4f} ps moves {moved * 1e15:.2f} fs at half the step")
            assert moved <= MOVE


def test_stage_runs_hold_under_half_the_step(header, tmp_path, monkeypatch):
    under = common.cell_under_test(CELL)
    cases = stages.stage_cases(under.cell, load_models(model_path()), stages.read_stimuli(), stages.read_loads())
    full = stages.run_truth(header, CELL, cases, tmp_path / "full")
    monkeypatch.setattr(stages, "MAX_STEP", stages.MAX_STEP / 2)
    half = stages.run_truth(header, CELL, cases, tmp_path / "half")
    for case, (delay, width, _, _), (half_delay, half_width, _, _) in zip(cases, full[1:], half[1:]):
        print(f"test: {case.label} {case.output_edge} delay moves {abs(half_delay - delay) * 1e15:.2f} fs, "
              f"slew {abs(half_width - width) * 1e15:.2f} fs")
        assert abs(half_delay - delay) <= MOVE
        assert abs(half_width - width) <= MOVE
