# Path step study: the worst move between two limits and the limit it keeps

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("path_steps", ROOT / "bench" / "path_steps.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("order", [1, -1])
def test_worst_move_on_unequal_moves_in_both_orders(bench, order):
    names = ["a slew", "b delay"][::order]
    upper = {names[0]: 10.00e-12, names[1]: 20.00e-12}
    lower = {names[0]: 10.03e-12, names[1]: 20.07e-12}
    move, name = bench.worst_move(upper, lower)
    assert name == names[1] and move == pytest.approx(0.07e-12)


def test_limits_with_different_figures_stop_the_study(bench):
    with pytest.raises(bench.StudyError, match="do not hold the same figures"):
        bench.worst_move({"a": 1.0}, {"b": 1.0})
    with pytest.raises(bench.StudyError):
        bench.worst_move({}, {})


def runs_moving(moves):
    """Figures at each limit, the run at a quarter of a limit moved by the given picoseconds."""
    runs = {limit: {"x": 100e-12} for limit in (4e-12, 2e-12, 1e-12, 0.5e-12, 0.25e-12, 0.125e-12)}
    for limit in sorted(moves):
        runs[limit] = {"x": runs[limit / 4]["x"] + moves[limit] * 1e-12}
    return runs


def test_study_keeps_the_largest_limit_just_inside_the_rule(bench):
    rows, kept = bench.study(runs_moving({4e-12: 0.0501, 2e-12: 0.0499}))
    assert kept == 2e-12
    assert [row[4] for row in rows] == [False, True, True, True]


def test_study_keeps_no_limit_when_every_limit_moves_too_far(bench):
    rows, kept = bench.study(runs_moving({4e-12: 0.2, 2e-12: 0.0501, 1e-12: 0.06, 0.5e-12: 0.051}))
    assert kept is None and len(rows) == 4
