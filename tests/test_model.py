# Model table tests

import json

import numpy as np
import pytest

from kopath.csm.model import ArcModel, BranchModel, CubeDevice, CubeUse, RangeExit, Table, load_models, save_models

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


# Cube devices over the gate, the source end and V_ch

CUBE_GATES = np.array([0.0, 0.9, 1.8])
CUBE_SOURCES = np.array([-0.8, 0.0, 1.0, 2.6])
CUBE_CHANNELS = np.array([0.0, 0.1, 0.5, 3.4])


def cube_device(polarity="n", name="dev0"):
    """Current and charge tables whose corners all differ, with a jump in charge across V_ch = 0."""
    rng = np.random.default_rng(21 if polarity == "n" else 22)
    shape = (len(CUBE_GATES), len(CUBE_SOURCES), len(CUBE_CHANNELS))
    current = rng.uniform(-1e-4, 1e-4, size=shape + (2,))
    cap = rng.uniform(-1e-15, 2e-15, size=shape + (3, 3))
    return CubeDevice(name, polarity, Table([CUBE_GATES, CUBE_SOURCES, CUBE_CHANNELS], current),
                      Table([CUBE_GATES, CUBE_SOURCES, CUBE_CHANNELS], cap))


def hand_trilinear(values, point):
    """Trilinear interpolation by hand, cell by cell along each axis."""
    axes = [CUBE_GATES, CUBE_SOURCES, CUBE_CHANNELS]
    index = [min(np.searchsorted(axis, value, side="right") - 1, len(axis) - 2) for axis, value in zip(axes, point)]
    fraction = [(value - axis[i]) / (axis[i + 1] - axis[i]) for axis, value, i in zip(axes, point, index)]
    total = 0.0
    for corner in range(8):
        bits = [(corner >> k) & 1 for k in range(3)]
        weight = np.prod([f if bit else 1 - f for f, bit in zip(fraction, bits)])
        total = total + weight * values[index[0] + bits[0], index[1] + bits[1], index[2] + bits[2]]
    return total


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_cube_lookup_off_the_grid_in_every_axis_and_last_interval(polarity):
    device = cube_device(polarity)
    sign = 1.0 if polarity == "n" else -1.0

    # gate in the last interval, source end in the first and last, V_ch in the middle and last
    for gate, source, channel in [(1.3, -0.35, 0.27), (0.4, 1.9, 1.7), (1.75, 2.2, 0.05)]:
        drain = source + sign * channel
        currents, _, caps = device.lookup(gate, source, drain)
        expected = hand_trilinear(device.current.values, (gate, source, channel))
        assert currents == pytest.approx(expected[::-1], rel=1e-12, abs=0)
        matrix = hand_trilinear(device.cap.values, (gate, source, channel))
        swap = [0, 2, 1]
        assert caps == pytest.approx(matrix[swap][:, swap], rel=1e-12, abs=0)

        # the ends given the other way round
        currents, _, caps = device.lookup(gate, drain, source)
        assert currents == pytest.approx(expected, rel=1e-12, abs=0)
        assert caps == pytest.approx(matrix, rel=1e-12, abs=0)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_exchanged_ends_give_the_mirrored_lookup(polarity):
    device = cube_device(polarity)
    rng = np.random.default_rng(3)
    points = rng.uniform([0.0, -0.5, -0.5], [1.8, 2.3, 2.3], size=(200, 3))
    currents, grads, caps = device.lookup(points[:, 0], points[:, 1], points[:, 2])
    turned, turned_grads, turned_caps = device.lookup(points[:, 0], points[:, 2], points[:, 1])
    swap = [0, 2, 1]
    assert np.allclose(turned, currents[:, ::-1], rtol=1e-12, atol=0)
    assert np.allclose(turned_caps, caps[:, swap][:, :, swap], rtol=1e-12, atol=0)
    for mine, theirs in zip([grads[0], grads[2], grads[1]], turned_grads):
        assert np.allclose(theirs, mine[:, ::-1], rtol=1e-9, atol=1e-18)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_each_side_of_zero_channel_voltage_takes_its_own_values(polarity):
    device = cube_device(polarity)
    sign = 1.0 if polarity == "n" else -1.0
    gate, first = 0.9, 1.0
    step = 1e-9

    # second end just on the drain side: first is the source, terminals (gate, drain, source)
    _, _, forward = device.lookup(gate, first, first + sign * step)
    at_zero = device.cap.values[1, 2, 0]
    swap = [0, 2, 1]
    assert forward == pytest.approx(at_zero[swap][:, swap], rel=1e-5, abs=0)

    # second end just on the other side: second is the source, the mirror of the same line
    _, _, reverse = device.lookup(gate, first, first - sign * step)
    assert reverse == pytest.approx(device.cap.values[1, 2, 0], rel=1e-5, abs=0)
    assert not np.allclose(forward, reverse, rtol=1e-3, atol=0)

    # on the line itself the first end is the source
    _, _, tie = device.lookup(gate, first, first)
    assert tie == pytest.approx(at_zero[swap][:, swap], rel=1e-12, abs=0)


def test_cube_gradient_matches_a_finite_difference():
    device = cube_device("p")
    point = np.array([0.83, 1.37, 0.52])
    _, grads, _ = device.lookup(*point)
    step = 1e-7
    for axis in range(3):
        offset = np.zeros(3)
        offset[axis] = step
        slope = (device.lookup(*(point + offset))[0] - device.lookup(*(point - offset))[0]) / (2 * step)
        assert grads[axis] == pytest.approx(slope, rel=1e-6)


def test_an_unswept_corner_is_a_range_exit():
    device = cube_device()
    device.current.values[2, 1, 3] = np.nan
    device.lookup(0.5, 0.5, 3.5)
    with pytest.raises(RangeExit):
        device.lookup(1.7, 0.5, 3.5)


def cube_branch():
    """A pull-down stack branch on the input pin and two states, two fingers of one cube device."""
    device = cube_device()
    use = CubeUse("dev0", "A", ("mid", "Y"), 2)
    return BranchModel("branch2", "stage0", "n", ["A"], ["Y", "mid"], None, None, {}, [use], {"dev0": device})


def test_a_cube_branch_adds_its_devices_into_its_nodes():
    branch = cube_branch()
    point = np.array([[1.1, 0.8, 0.3]])
    currents, grads, caps = branch.evaluate(point)
    device = branch.devices["dev0"]
    values, ends, matrix = device.lookup(1.1, 0.3, 0.8)
    assert currents[0] == pytest.approx(2 * values[::-1], rel=1e-12, abs=0)
    assert grads[0][0] == pytest.approx(2 * ends[0][::-1], rel=1e-12, abs=0)

    # nodes (A, Y, mid) against terminals (gate, first = mid, second = Y)
    order = [0, 2, 1]
    assert caps[0] == pytest.approx(2 * matrix[order][:, order], rel=1e-12, abs=0)
    assert branch.charges(point)[0] == pytest.approx(caps[0], rel=1e-12, abs=0)


def test_cube_models_save_each_table_once_and_load_whole(tmp_path):
    branch = cube_branch()
    other = cube_branch()
    other.name = "branch3"
    other.devices = branch.devices
    other.cubes = [CubeUse("dev0", 1.8, (0.0, "Y"), 1)]
    models = [ArcModel("sky130_fd_sc_hd__nand3_1", "A", "Y", "combinational", (), [branch, other], 1.8)]
    path = tmp_path / "cubes.npz"
    save_models(path, models)
    with np.load(path) as data:
        assert sum(1 for name in data.files if name.startswith("cube_dev0_current") and "axis" not in name) == 1
    loaded = load_models(path)[0]
    assert loaded.branches[0].current is None
    assert loaded.branches[1].cubes == [CubeUse("dev0", 1.8, (0.0, "Y"), 1)]
    assert loaded.branches[0].devices["dev0"] is loaded.branches[1].devices["dev0"]
    point = np.array([[1.1, 0.8, 0.3]])
    for before, after in zip(models[0].branches, loaded.branches):
        assert np.array_equal(before.evaluate(point)[0], after.evaluate(point)[0])


def test_models_in_the_older_layout_are_refused(tmp_path):
    path = tmp_path / "old.npz"
    np.savez(path, index=np.array(json.dumps([])))
    with pytest.raises(ValueError, match="older layout"):
        load_models(path)
