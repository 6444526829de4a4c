# Model table tests

import numpy as np
import pytest

from kopath.csm.model import ArcModel, BranchModel, RangeExit, Table, load_models, save_models

X_AXIS = [0.0, 1.0, 2.0]
Y_AXIS = [0.0, 0.5, 1.0, 1.5]
GRID_VALUES = [[1.0, 4.0, 2.0, 7.0],
               [5.0, 3.0, 8.0, 6.0],
               [9.0, 12.0, 10.0, 11.0]]


def plane_table():
    return Table([X_AXIS, Y_AXIS], GRID_VALUES)


def cube_table():
    values = np.arange(12, dtype=float).reshape(2, 3, 2) ** 1.5
    return Table([[0.0, 1.0], [0.0, 0.4, 1.0], [-1.0, 1.0]], values)


# Interpolation against hand values

def test_interpolation_off_grid_in_the_first_cell():
    # x = 0.5 and y = 0.1 give fractions 0.5 and 0.2 in the cell of corners 1, 4, 5, 3
    expected = 0.5 * 0.8 * 1.0 + 0.5 * 0.2 * 4.0 + 0.5 * 0.8 * 5.0 + 0.5 * 0.2 * 3.0
    assert plane_table()([0.5, 0.1]) == pytest.approx(expected, abs=1e-12)
    assert expected == pytest.approx(3.1)


def test_interpolation_off_grid_in_the_last_interval():
    # x = 1.25 and y = 1.3 give fractions 0.25 and 0.6 in the cell of corners 8, 6, 10, 11
    expected = 0.75 * 0.4 * 8.0 + 0.75 * 0.6 * 6.0 + 0.25 * 0.4 * 10.0 + 0.25 * 0.6 * 11.0
    assert plane_table()([1.25, 1.3]) == pytest.approx(expected, abs=1e-12)
    assert expected == pytest.approx(7.75)


def test_interpolation_on_three_axes():
    table = cube_table()
    values = table.values

    # fractions 0.3, 0.5 in the upper cell of the middle axis, 0.75
    fx, fy, fz = 0.3, 0.5, 0.75
    expected = ((1 - fx) * (1 - fy) * (1 - fz) * values[0, 1, 0]
                + (1 - fx) * (1 - fy) * fz * values[0, 1, 1]
                + (1 - fx) * fy * (1 - fz) * values[0, 2, 0]
                + (1 - fx) * fy * fz * values[0, 2, 1]
                + fx * (1 - fy) * (1 - fz) * values[1, 1, 0]
                + fx * (1 - fy) * fz * values[1, 1, 1]
                + fx * fy * (1 - fz) * values[1, 2, 0]
                + fx * fy * fz * values[1, 2, 1])
    assert table([0.3, 0.7, 0.5]) == pytest.approx(expected, abs=1e-12)


def test_gradient_matches_a_finite_difference():
    table = cube_table()
    point = np.array([0.62, 0.23, -0.35])
    value, grads = table.evaluate(point)
    assert value == pytest.approx(table(point), abs=1e-12)

    step = 1e-6
    for axis in range(3):
        offset = np.zeros(3)
        offset[axis] = step
        slope = (table(point + offset) - table(point - offset)) / (2 * step)
        assert grads[axis] == pytest.approx(slope, rel=1e-6)


def test_batched_points_keep_their_shape():
    points = np.array([[[0.5, 0.1], [1.25, 1.3]], [[0.0, 0.0], [2.0, 1.5]]])
    values = plane_table()(points)
    assert values.shape == (2, 2)
    assert values[1, 0] == pytest.approx(1.0)
    assert values[1, 1] == pytest.approx(11.0)


# Uniform and searched axes

def test_searched_axis_matches_uniform_axis():
    uniform = plane_table()

    # add a line at x = 0.5 holding the interpolated row, so the function is unchanged
    grid = np.array(GRID_VALUES)
    middle = 0.5 * (grid[0] + grid[1])
    searched = Table([[0.0, 0.5, 1.0, 2.0], Y_AXIS], np.vstack([grid[0], middle, grid[1:]]))

    rng = np.random.default_rng(11)
    points = rng.uniform([0.0, 0.0], [2.0, 1.5], size=(200, 2))
    points = np.vstack([points, [[0.0, 0.0], [2.0, 1.5], [1.0, 0.5], [2.0, 0.0]]])
    uniform_values, uniform_grads = uniform.evaluate(points)
    searched_values, searched_grads = searched.evaluate(points)
    assert uniform._uniform and not searched._uniform
    assert np.allclose(uniform_values, searched_values, atol=1e-12)
    for uniform_grad, searched_grad in zip(uniform_grads, searched_grads):
        assert np.allclose(uniform_grad, searched_grad, atol=1e-12)


# Range limits

@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("end", ["low", "high"])
def test_just_past_an_end_is_a_range_exit(axis, end):
    table = plane_table()
    point = [1.0, 0.75]
    point[axis] = table.axes[axis][0] - 1e-6 if end == "low" else table.axes[axis][-1] + 1e-6
    with pytest.raises(RangeExit) as caught:
        table(point)
    assert caught.value.axis == axis
    assert caught.value.value == pytest.approx(point[axis])


def test_exactly_on_the_ends_is_inside():
    table = plane_table()
    assert table([0.0, 0.0]) == pytest.approx(1.0)
    assert table([2.0, 1.5]) == pytest.approx(11.0)
    assert table([0.0, 1.5]) == pytest.approx(7.0)
    assert table([2.0, 0.0]) == pytest.approx(9.0)


def test_nan_is_a_range_exit():
    with pytest.raises(RangeExit):
        plane_table()([1.0, float("nan")])


def test_wrong_point_length_raises():
    with pytest.raises(ValueError, match="3 coordinates"):
        plane_table()([1.0, 0.5, 0.0])


# Matrix values

def test_matrix_values_interpolate_element_wise():
    rng = np.random.default_rng(3)
    values = rng.normal(size=(3, 4, 2, 2))
    table = Table([X_AXIS, Y_AXIS], values)
    points = np.array([[0.5, 0.1], [1.25, 1.3], [2.0, 0.7]])
    result = table(points)
    assert result.shape == (3, 2, 2)
    for row in range(2):
        for column in range(2):
            single = Table([X_AXIS, Y_AXIS], values[:, :, row, column])
            assert np.allclose(result[:, row, column], single(points), atol=1e-12)


# Resampling

def test_resampled_reproduces_the_coarse_interpolant():
    coarse = plane_table()
    fine = coarse.resampled([np.linspace(0.0, 2.0, 9), np.linspace(0.0, 1.5, 7)])
    assert fine.values.shape == (9, 7)

    rng = np.random.default_rng(5)
    points = rng.uniform([0.0, 0.0], [2.0, 1.5], size=(300, 2))
    assert np.allclose(fine(points), coarse(points), atol=1e-12)


def test_resampled_needs_every_coarse_line():
    with pytest.raises(ValueError, match="every grid line"):
        plane_table().resampled([np.linspace(0.0, 2.0, 9), [0.0, 0.3, 0.7, 1.0, 1.5]])


# Construction errors

@pytest.mark.parametrize("axis", [[0.0, 1.0, 1.0], [0.0, 2.0, 1.0], [0.0]])
def test_bad_axis_raises(axis):
    with pytest.raises(ValueError, match="axis 0"):
        Table([axis, Y_AXIS], np.zeros((len(axis), 4)))


def test_wrong_value_shape_raises():
    with pytest.raises(ValueError, match="axis 1 has 4 points"):
        Table([X_AXIS, Y_AXIS], np.zeros((3, 3)))
    with pytest.raises(ValueError, match="axis 0 has 3 points"):
        Table([X_AXIS, Y_AXIS], np.zeros((4, 4)))


def test_too_few_value_dimensions_raises():
    with pytest.raises(ValueError, match="1 dimensions for 2 axes"):
        Table([X_AXIS, Y_AXIS], np.zeros(3))


# Branch lookups

def branch_model(name="branch0"):
    fine = np.linspace(0.0, 1.8, 7)
    coarse = fine[::2]
    a, y, n = np.meshgrid(fine, fine, fine, indexing="ij")
    currents = np.stack([1e-4 * (a * y - n ** 2), 2e-5 * np.sin(a + 2 * n) - 1e-5 * y], axis=-1)

    rng = np.random.default_rng(9)
    caps = rng.uniform(-1e-15, 2e-15, size=(4, 4, 4, 3, 3))
    return BranchModel(name, "stage0", "n", ["A"], ["Y", "mid"],
                       Table([fine] * 3, currents), Table([coarse] * 3, caps), {"B": 1.8})


def test_merged_lookup_matches_separate_tables():
    branch = branch_model()
    rng = np.random.default_rng(13)
    points = rng.uniform(0.0, 1.8, size=(50, 3))

    currents, grads, caps = branch.evaluate(points)
    separate, separate_grads = branch.current.evaluate(points)
    assert currents.shape == (50, 2)
    assert caps.shape == (50, 3, 3)
    assert np.allclose(currents, separate, rtol=1e-12, atol=1e-18)
    assert np.allclose(caps, branch.cap(points), rtol=1e-12, atol=1e-27)
    for grad, expected in zip(grads, separate_grads):
        assert np.allclose(grad, expected, rtol=1e-12, atol=1e-18)

    # no gradient asked, none given
    currents, grads, _ = branch.evaluate(points, gradient=False)
    assert grads is None
    assert np.allclose(currents, separate, rtol=1e-12, atol=1e-18)


# Model files

def test_save_and_load_keep_every_field(tmp_path):
    second = branch_model("branch1")
    second.polarity = "p"
    second.channel = ["mid", "Y"]
    second.held = {}
    models = [
        ArcModel("sky130_fd_sc_hd__nand3_1", "A", "Y", "combinational", (("B", 1), ("C", 1)),
                 [branch_model(), second], 1.8),
        ArcModel("sky130_fd_sc_hd__nand3_1", "B", "Y", "combinational", (), [second], 1.62),
    ]
    path = tmp_path / "models" / "nand3_1.npz"
    save_models(path, models)
    loaded = load_models(path)

    assert len(loaded) == len(models)
    for model, copy in zip(models, loaded):
        for name in ("cell", "related_pin", "pin", "timing_type", "side", "vdd", "key", "nodes"):
            assert getattr(copy, name) == getattr(model, name), name
        assert len(copy.branches) == len(model.branches)
        for branch, branch_copy in zip(model.branches, copy.branches):
            for name in ("name", "stage", "polarity", "inputs", "channel", "held"):
                assert getattr(branch_copy, name) == getattr(branch, name), name
            for name in ("current", "cap"):
                table, table_copy = getattr(branch, name), getattr(branch_copy, name)
                assert len(table_copy.axes) == len(table.axes)
                for axis, axis_copy in zip(table.axes, table_copy.axes):
                    assert np.array_equal(axis, axis_copy)
                assert np.array_equal(table.values, table_copy.values)
