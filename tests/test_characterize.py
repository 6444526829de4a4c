# Characterisation plans, device tables, decks and sweep readers

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kopath import characterize as ch
from kopath.csm.model import VOLTAGE_RANGE
from kopath.ngspice import NgspiceError

NAND3 = "sky130_fd_sc_hd__nand3_1"
O21AI = "sky130_fd_sc_hd__o21ai_2"
INV2 = "sky130_fd_sc_hd__inv_2"
CASES = Path(__file__).resolve().parent / "cases" / "characterize"
UNEVEN = "kopath_test__inv_uneven"


@pytest.fixture(scope="module")
def nand3_plan():
    return ch.plan_cell(NAND3)


# Test cells run their chain transients in the worker's own folders
@pytest.fixture(scope="module")
def uneven_plan(tmp_path_factory):
    return ch.plan_cell(UNEVEN, CASES / "cells.toml", CASES, build_dir=tmp_path_factory.mktemp("build"))


def every_axis():
    return [ch.gate_axis(), ch.charge_gate_axis()] + [axis(kind) for kind in ("current", "charge")
                                                      for axis in (ch.source_axis, ch.slice_axis)]


# Grids

def test_axes_span_every_node_range():
    low, high = VOLTAGE_RANGE
    for axis in every_axis():
        assert axis[0] == pytest.approx(low) and axis[-1] == pytest.approx(high)
        assert np.all(np.diff(axis) > 0)
    for kind in ("current", "charge"):
        channel = ch.channel_axis(kind)
        assert channel[0] == 0.0 and channel[-1] == pytest.approx(high - low) and np.all(np.diff(channel) > 0)


def test_gate_is_fine_only_where_devices_turn_on():
    gate = ch.gate_axis()
    steps = np.diff(gate)
    inside = (gate[:-1] >= ch.GATE_ZONE[0] - 1e-9) & (gate[1:] <= ch.GATE_ZONE[1] + 1e-9)
    assert np.allclose(steps[inside], 0.025) and np.allclose(steps[~inside], 0.05)
    assert len(gate) == 97 and len(ch.source_axis("current")) == 137 and len(ch.charge_gate_axis()) == 35


def test_channel_voltage_is_finest_near_zero():
    current = ch.channel_axis("current")
    assert len(current) == 61
    assert np.allclose(np.diff(current[current <= 0.6 + 1e-9]), 0.025)
    assert np.allclose(np.diff(current[(current >= 0.6 - 1e-9) & (current <= 1.4 + 1e-9)]), 0.05)
    assert np.allclose(np.diff(current[current >= 1.4 - 1e-9]), 0.1)
    charge = ch.channel_axis("charge")
    assert list(charge[:4]) == [0.0, 0.001, 0.05, 0.1] and len(charge) == 27
    assert np.allclose(np.diff(charge[charge >= 1.0 - 1e-9]), 0.2)


def test_every_axis_holds_both_rails():
    for axis in every_axis():
        for rail in (0.0, 1.8):
            assert np.min(np.abs(axis - rail)) < 1e-9


def test_charge_grid_lines_lie_on_the_current_grid():
    for fine, coarse in [(ch.gate_axis(), ch.charge_gate_axis()), (ch.source_axis("current"), ch.source_axis("charge")),
                         (ch.slice_axis("current"), ch.slice_axis("charge"))]:
        for value in coarse:
            assert np.min(np.abs(fine - value)) < 1e-9


@pytest.mark.parametrize("kind", ["current", "charge"])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_every_in_range_point_lies_in_a_cell_whose_corners_were_swept(kind, polarity):
    low, high = VOLTAGE_RANGE
    sources, channels = ch.source_axis(kind), ch.channel_axis(kind)
    swept = ch.swept_cells(sources, channels, polarity)
    rng = np.random.default_rng(5)
    ends = rng.uniform(low, high, size=(20000, 2))
    ends = np.vstack([ends, [[low, high], [high, low], [low, low], [high, high], [1.0, 1.0]]])
    sign = 1.0 if polarity == "n" else -1.0
    source = np.where(sign * (ends[:, 0] - ends[:, 1]) <= 0, ends[:, 0], ends[:, 1])
    channel = np.abs(ends[:, 0] - ends[:, 1])
    i = np.clip(np.searchsorted(sources, source, side="right") - 1, 0, len(sources) - 2)
    j = np.clip(np.searchsorted(channels, channel, side="right") - 1, 0, len(channels) - 2)
    for di in (0, 1):
        for dj in (0, 1):
            assert np.all(swept[i + di, j + dj])

    # a cell wholly past the range is left out
    print(f"test: {polarity} {kind}: {swept.sum()} of {swept.size} grid points swept")
    assert not swept[-1 if polarity == "n" else 0, -1] and swept.sum() < swept.size


def test_a_cell_just_inside_the_range_is_swept_and_one_just_past_is_not():
    sources = np.array([0.0, 1.0, 2.0, 2.6])

    # the cell at (2.0 V, 0.6 V) puts its drain at 2.6 V, on the range's edge, so its far corner is swept
    assert ch.swept_cells(sources, np.array([0.0, 0.5, 0.6, 1.0]), "n")[3, 3]

    # at 0.61 V the cell lies wholly past the range, and its far corner belongs to no other cell
    swept = ch.swept_cells(sources, np.array([0.0, 0.5, 0.61, 1.0]), "n")
    assert swept[2, 2] and not swept[3, 3]

    # a PMOS mirrors it, its drain V_ch below its source
    mirrored = ch.swept_cells(1.8 - sources[::-1], np.array([0.0, 0.5, 0.61, 1.0]), "p")
    assert np.array_equal(mirrored, swept[::-1])


# Plans

def test_nand3_plan_splits_the_stack(nand3_plan):
    assert [arc.related_pin for arc, _ in nand3_plan.arcs] == ["A", "B", "C"]
    first = [use for use in nand3_plan.uses if use.model_index == 0]
    assert len(first) == 6
    moving = [use for use in first if use.moving]
    axes = sorted(tuple(use.axes) for use in moving)
    assert axes == [("A", "Y"), ("A", "Y", "mid_ab")]
    held = {gate: value for use in first for gate, value in use.held.items()}
    assert held == {"B": 1.8, "C": 1.8}


def test_o21ai2_plan_has_a_model_for_every_side_state():
    plan = ch.plan_cell(O21AI)
    print("test: o21ai_2 devices:", ch.describe(plan))
    models = [(arc.related_pin, ch.side_label(side)) for arc, side in plan.arcs]
    assert models == [("A1", "A20B11"), ("A2", "A10B11"), ("B1", "A10A21"), ("B1", "A11A20"), ("B1", "A11A21")]
    assert all(device.kind == "cube" for device in plan.devices) and len(plan.devices) == 2

    # B1 with A1 high and A2 low: both A gates held, the pull-up stack node a state
    uses = [use for use in plan.uses if use.model_index == 3]
    held = {gate: value for use in uses for gate, value in use.held.items()}
    assert held == {"A1": 1.8, "A2": 0.0}
    assert sorted(tuple(use.axes) for use in uses if use.moving) == [("B1", "Y"), ("B1", "Y", "pd")]


def test_branches_of_one_device_share_one_table(nand3_plan):
    print("test: nand3_1 devices:", ch.describe(nand3_plan))
    assert len(nand3_plan.devices) == 2
    pulldown = {nand3_plan.device_of[name].name for name in ("XMNA", "XMNB", "XMNC")}
    pullup = {nand3_plan.device_of[name].name for name in ("XMPA", "XMPB", "XMPC")}
    assert len(pulldown) == 1 and len(pullup) == 1 and pulldown != pullup


def test_stacked_device_is_a_cube_and_rail_device_a_slice(nand3_plan):
    nfet = nand3_plan.device_of["XMNB"]
    pfet = nand3_plan.device_of["XMPA"]
    assert nfet.kind == "cube" and nfet.rail is None and nfet.body == 0.0
    assert pfet.kind == "slice" and pfet.rail == pytest.approx(1.8) and pfet.body == pytest.approx(1.8)


def test_unequal_fingers_are_two_devices(uneven_plan):
    widths = sorted(dict(device.params)["w"] for device in uneven_plan.devices if "nfet" in device.model)
    assert widths == [0.42, 0.65]
    assert all(device.kind == "slice" for device in uneven_plan.devices)


def test_a_device_with_unequal_drain_and_source_geometry_is_refused(tmp_path):
    with pytest.raises(ch.CharacterizeError, match=r"kopath_test__asymmetric\.spice:3: XMN1 has ad=0\.1755 and as=0\.091"):
        ch.plan_cell("kopath_test__asymmetric", CASES / "cells.toml", CASES, build_dir=tmp_path)


def test_equal_geometry_given_on_both_ends_is_taken(tmp_path):
    plan = ch.plan_cell("kopath_test__symmetric", CASES / "cells.toml", CASES, build_dir=tmp_path)
    assert [device.kind for device in plan.devices] == ["slice", "slice"]


# The shared path

def test_path_holds_every_swept_cube_point_and_slice_point(nand3_plan):
    for kind in ("current", "charge"):
        path = ch.shared_path(nand3_plan, kind)
        where = ch.path_index(path)
        assert len(where) == len(path)
        cube = nand3_plan.device_of["XMNA"]
        tables = [ch.device_table(device, kind, path, np.zeros((len(path), 1, 2 if kind == "current" else 3)),
                                  nand3_plan.vdd) for device in (cube,)]
        swept = ch.swept_cells(ch.source_axis(kind), ch.channel_axis(kind), "n")
        assert np.array_equal(np.isfinite(tables[0][0, ..., 0]), swept)
        for source, channel, _ in ch.slice_points(nand3_plan.device_of["XMPA"], kind, nand3_plan.vdd):
            assert ch._key(source, channel) in where
        print(f"test: nand3_1 {kind} path of {len(path)} points")


def test_path_moves_the_buses_by_small_steps(nand3_plan):
    path = ch.shared_path(nand3_plan, "current")
    for polarity in ("n", "p"):
        for bus in ch.bus_volts(path, polarity, nand3_plan.vdd):
            assert np.max(np.abs(np.diff(bus))) <= 0.2 + 1e-9


def test_pmos_rides_the_path_mirrored_about_half_the_supply():
    path = np.array([[0.3, 0.5], [-0.8, 0.0]])
    assert np.allclose(np.column_stack(ch.bus_volts(path, "n", 1.8)), [[0.3, 0.8], [-0.8, -0.8]])
    assert np.allclose(np.column_stack(ch.bus_volts(path, "p", 1.8)), [[1.5, 1.0], [2.6, 2.6]])


def test_a_range_off_centre_is_refused(nand3_plan, monkeypatch):
    monkeypatch.setattr(ch, "VOLTAGE_RANGE", (-0.8, 2.7))
    with pytest.raises(ch.CharacterizeError, match="not centred"):
        ch.shared_path(nand3_plan, "current")


def test_slice_far_end_past_the_rail_sits_on_the_source_bus(nand3_plan):
    pullup = nand3_plan.device_of["XMPA"]
    points = {round(far, 4): point
              for far, point in zip(ch.slice_axis("current"), ch.slice_points(pullup, "current", 1.8))}

    # a PMOS slice on 1.8 V: below the rail the far end is the drain, above it the source
    assert points[1.0] == pytest.approx((0.0, 0.8, 0))
    assert points[2.0] == pytest.approx((1.8 - 2.0, 0.2, 1))

    # on the rail, the charge point is taken 1 mV into the forward side
    charge = {round(far, 4): point
              for far, point in zip(ch.slice_axis("charge"), ch.slice_points(pullup, "charge", 1.8))}
    assert charge[1.8] == pytest.approx((0.0, 0.001, 0))


# Decks

def test_a_cell_with_cubes_and_slices_has_two_circuits_and_no_cube_point_solves_a_slice(nand3_plan):
    session = ch.Session(nand3_plan, Path("unused"), Path("unused"))
    assert [circuit.kind for circuit in session.circuits] == ["cube", "slice"]
    cube, slices = session.circuits
    assert [device.kind for device in cube.devices] == ["cube"] and [d.kind for d in slices.devices] == ["slice"]

    # the slice circuit's own drain axis, not the cube path
    assert len(slices.current_path()) == len(ch.slice_axis("current"))
    assert len(cube.current_path()) < len(ch.shared_path(nand3_plan, "current"))
    first, second = session.decks()
    assert f"source {ch.SECOND_DECK}" in first and ".control" not in second
    assert "xdev1_0 " not in first and "xdev0_0 " not in second
    print(f"test: nand3_1 cube path {len(cube.current_path())} points, slice path {len(slices.current_path())}")


def test_a_cell_of_one_kind_has_one_circuit():
    plan = ch.plan_cell(INV2)
    session = ch.Session(plan, Path("unused"), Path("unused"))
    assert [circuit.kind for circuit in session.circuits] == ["slice"]
    deck, = session.decks()
    assert f"source {ch.SECOND_DECK}" not in deck


def test_circuit_steps_one_index_along_current_charge_and_check_points(nand3_plan):
    cube = ch.Session(nand3_plan, Path("unused"), Path("unused")).circuits[0]
    lines = ch.circuit_commands(nand3_plan, cube, cube.offsets())
    current, charge, checks = len(cube.current_path()), len(cube.charge_path()), len(cube.checks())
    sweeps = [line for line in lines if line.startswith("dc ")]
    assert sweeps == [f"dc vindex 0 {current - 1} 1", f"dc vindex {current} {current + charge + checks - 1} 1"]
    written = [line for line in lines if line.startswith("wrdata dc_")]
    assert len(written) == 1 and written[0].count("i(vdev0_s") == 97

    # one file a quantity, each with the 35 charge-grid instances
    quantities = [line for line in lines if line.startswith("wrdata op_dev0_")]
    assert len(quantities) == len(ch.OP_COLUMNS) and all(line.count("@m.xdev0_") == 35 for line in quantities[:-2])
    assert "@m.xdev0_4.msky130_fd_pr__nfet_01v8[cgg]" in quantities[0]

    # the buses: every current point, then every charge point, then the check points, along one index
    path = cube.bus_path()
    buses = ch.buses(nand3_plan, cube.devices, path)
    drain_text = buses.split("bndrn ndrn_path 0 v = pwl(v(index),")[1].split(")")[0]
    numbers = [float(word) for word in drain_text.replace("+", " ").replace(",", " ").split()]
    assert numbers[0::2] == list(range(len(path)))
    assert numbers[1::2] == pytest.approx(path[:, 0] + path[:, 1], abs=1e-4)
    assert "vndrn ndrn ndrn_path dc 0 ac 0" in buses


def test_check_points_lie_one_step_inside_each_rail_and_one_in_reverse(nand3_plan):
    cube = ch.check_points(nand3_plan, [nand3_plan.device_of["XMNA"]])
    assert np.allclose(cube, [[0.1, 0.001], [0.1, 0.9], [1.7, 0.001], [1.7, 0.9], [0.0, -0.3]])
    slices = ch.check_points(nand3_plan, [nand3_plan.device_of["XMPA"]])
    assert np.allclose(slices, [[0.0, 0.001], [0.0, 0.9], [0.0, -0.3]])
    assert ch.check_gates(nand3_plan) == [-0.8, 0.9, 2.6]

    # the reverse point puts an NMOS drain below its source and a PMOS drain above it
    for polarity, below in (("n", True), ("p", False)):
        source, drain = ch.bus_volts(cube[-1:], polarity, 1.8)
        assert (drain[0] < source[0]) == below and abs(drain[0] - source[0]) == pytest.approx(0.3)


def test_the_check_excites_gates_drains_and_sources_at_every_check_point(nand3_plan):
    cube = ch.Session(nand3_plan, Path("unused"), Path("unused")).circuits[0]
    lines = ch.circuit_commands(nand3_plan, cube, cube.offsets())
    assert sum(line.startswith("ac lin 1") for line in lines) == 3 * len(cube.checks())
    assert sum(line == "alter vndrn ac = 1" for line in lines) == len(cube.checks())
    assert sum(line == "alter vgac ac = 1" for line in lines) == len(cube.checks())
    first_check = cube.offsets()[2]
    assert f"alter vindex dc = {first_check + len(cube.checks()) - 1}" in lines


def test_fans_have_one_instance_a_gate_value_on_their_polarity_buses(nand3_plan):
    cube = nand3_plan.device_of["XMNA"]
    lines = [line for line in ch.fan(cube).splitlines() if line.startswith("x")]
    assert len(lines) == 97
    assert all("w=0.65" in line.split() for line in lines)
    assert f"v{cube.name}_d0 {cube.name}_d0 ndrn 0" in ch.fan(cube)
    assert f"v{cube.name}_g0 {cube.name}_g0 gac dc -0.8000" in ch.fan(cube)
    pullup = nand3_plan.device_of["XMPA"]
    assert f"v{pullup.name}_s3 {pullup.name}_s3 psrc 0" in ch.fan(pullup)


def test_a_fan_whose_device_has_no_model_fails_with_the_deck_named(tmp_path):
    plan = ch.plan_cell(INV2)
    plan.devices[0].model = "nokit_nfet_01v8"
    session = ch.Session(plan, tmp_path / "run", tmp_path / "tables")
    print("test: running a fan deck with an unknown device model")
    with pytest.raises(NgspiceError, match="csm.sp.*unknown subckt.*nokit_nfet_01v8"):
        session.run()
    assert not (tmp_path / "tables").exists()


# Sweep readers

def write_rows(path, rows):
    np.savetxt(path, np.asarray(rows))


def dc_rows(path):
    """Drain and source currents of every gate instance, a different function of the point each."""
    gates = ch.gate_axis()
    rows = [np.arange(len(path))]
    for gate in gates:
        rows.append(gate + 3 * path[:, 0] - 5 * path[:, 1])
        rows.append(7 * gate - path[:, 0] + 2 * path[:, 1])
    return np.column_stack(rows)


def test_cube_table_takes_each_point_from_the_path(nand3_plan, tmp_path):
    device = nand3_plan.device_of["XMNA"]
    path = ch.shared_path(nand3_plan, "current")
    write_rows(tmp_path / f"dc_{device.name}.txt", dc_rows(path))
    table = ch.device_table(device, "current", path, ch.read_dc(device, tmp_path, path), nand3_plan.vdd)
    gates, sources, channels = ch.cube_axes("current")
    assert table.shape == (97, 137, 61, 2)
    g, i, j = 10, 40, 20
    assert table[g, i, j, 0] == pytest.approx(gates[g] + 3 * sources[i] - 5 * channels[j])
    assert table[g, i, j, 1] == pytest.approx(7 * gates[g] - sources[i] + 2 * channels[j])
    assert np.isnan(table[g, -1, -1, 0])


def test_pmos_cube_table_is_read_in_its_own_frame(tmp_path):
    plan = ch.plan_cell(O21AI)
    device = plan.device_of["XMPA21"]
    path = ch.shared_path(plan, "current")
    write_rows(tmp_path / f"dc_{device.name}.txt", dc_rows(path))
    table = ch.device_table(device, "current", path, ch.read_dc(device, tmp_path, path), plan.vdd)
    gates, sources, channels = ch.cube_axes("current")

    # the PMOS source end s' is path source 1.8 - s'
    g, i, j = 5, 100, 7
    assert table[g, i, j, 0] == pytest.approx(gates[g] + 3 * (1.8 - sources[i]) - 5 * channels[j])


def test_slice_table_reads_the_far_end_on_either_bus(nand3_plan, tmp_path):
    device = nand3_plan.device_of["XMPA"]
    path = ch.shared_path(nand3_plan, "current")
    write_rows(tmp_path / f"dc_{device.name}.txt", dc_rows(path))
    table = ch.device_table(device, "current", path, ch.read_dc(device, tmp_path, path), nand3_plan.vdd)
    gates, drains = ch.slice_axes("current")
    assert table.shape == (97, 137, 1)
    g = 12
    below, above = list(np.round(drains, 4)).index(1.0), list(np.round(drains, 4)).index(2.0)
    assert table[g, below, 0] == pytest.approx(gates[g] + 3 * 0.0 - 5 * 0.8)
    assert table[g, above, 0] == pytest.approx(7 * gates[g] - (1.8 - 2.0) + 2 * 0.2)


@pytest.mark.parametrize("damage", ["short", "columns", "index", "missing", "garbled"])
def test_dc_reader_refuses_bad_data(nand3_plan, tmp_path, damage):
    device = nand3_plan.device_of["XMPA"]
    path = ch.shared_path(nand3_plan, "current")
    file = tmp_path / f"dc_{device.name}.txt"
    rows = dc_rows(path)
    if damage == "short":
        write_rows(file, rows[:-1])
    elif damage == "columns":
        write_rows(file, np.column_stack([rows, rows[:, 1]]))
    elif damage == "index":
        shifted = rows.copy()
        shifted[:, 0] += 1
        write_rows(file, shifted)
    elif damage == "garbled":
        file.write_text("0 1e-6\n1 x\n")
    with pytest.raises(ch.CharacterizeError, match=device.name):
        ch.read_dc(device, tmp_path, path)


def test_charge_table_keeps_the_forward_side_on_the_zero_line(nand3_plan):
    device = nand3_plan.device_of["XMNA"]
    path = ch.shared_path(nand3_plan, "charge")

    # every entry a different function: C_ij = (1 + i + 3 j)(g + 2 s - 5 c + 9) fF
    gates = ch.charge_gate_axis()
    weights = 1 + np.arange(3)[:, None] + 3 * np.arange(3)[None, :]
    level = gates[None, :] + 2 * path[:, :1] - 5 * path[:, 1:] + 9
    swept = 1e-15 * level[..., None, None] * weights
    table = ch.device_table(device, "charge", path, swept, nand3_plan.vdd)
    _, sources, channels = ch.cube_axes("charge")
    g, i = 12, 10

    # the line V_ch = 0 holds the values swept 1 mV into the forward side
    expected = 1e-15 * (1 + 1 + 3 * 2) * (gates[g] + 2 * sources[i] - 5 * 0.001 + 9)
    assert table[g, i, 0, 1, 2] == pytest.approx(expected) and table[g, i, 1, 1, 2] == pytest.approx(expected)
    expected = 1e-15 * (1 + 2 + 3 * 0) * (gates[g] + 2 * sources[i] - 5 * channels[5] + 9)
    assert table[g, i, 5, 2, 0] == pytest.approx(expected)


def write_check(folder, device, points, matrix):
    """AC check files of given matrices (point, gate, i, j), a source's current flowing into its + node."""
    omega = 2 * math.pi * ch.AC_FREQUENCY
    for point in range(points):
        for excited in range(3):
            columns = [ch.AC_FREQUENCY]
            for gate in range(3):
                for terminal in range(3):
                    columns += [0.0, -omega * matrix[point, gate, terminal, excited]]
            write_rows(folder / f"check_{device.name}_{point}_{excited}.txt", [columns])


def test_check_reader_turns_source_current_into_charge(nand3_plan, tmp_path):
    device = nand3_plan.device_of["XMNA"]
    matrix = 1e-15 * np.arange(2 * 3 * 9).reshape(2, 3, 3, 3)
    write_check(tmp_path, device, 2, matrix)
    assert ch.read_check(device, tmp_path, 2) == pytest.approx(matrix, rel=1e-9, abs=0)
    (tmp_path / f"check_{device.name}_1_2.txt").unlink()
    with pytest.raises(ch.CharacterizeError, match=f"check_{device.name}_1_2.txt"):
        ch.read_check(device, tmp_path, 2)


def write_op(folder, device, rows, first, values=None):
    """Operating-point files, one a quantity, with the charge grid's 35 instances as columns."""
    count = len(ch.charge_gate_axis())
    for column, quantity in enumerate(ch.OP_COLUMNS):
        data = values[:, :, column] if values is not None else np.full((rows, count), column + 1.0)
        write_rows(folder / f"op_{device.name}_{quantity}.txt", np.column_stack([first + np.arange(rows), data]))


@pytest.mark.parametrize("damage", ["missing", "short", "garbled", "index"])
def test_an_operating_point_vector_missing_cut_short_or_garbled_fails_with_its_name(nand3_plan, tmp_path, damage):
    device = nand3_plan.device_of["XMNA"]
    write_op(tmp_path, device, 6, 40)
    assert ch.read_op(device, tmp_path, 6, 40)[2, 3, ch.OP_COLUMNS.index("gm")] == ch.OP_COLUMNS.index("gm") + 1
    file = tmp_path / f"op_{device.name}_cgd.txt"
    if damage == "missing":
        file.unlink()
    elif damage == "short":
        file.write_text("\n".join(file.read_text().splitlines()[:-1]) + "\n")
    elif damage == "garbled":
        file.write_text(file.read_text().replace("2.", "x.", 1))
    else:
        rows = np.loadtxt(file)
        rows[:, 0] += 1
        write_rows(file, rows)
    print(f"test: operating-point vector cgd {damage}")
    with pytest.raises(ch.CharacterizeError, match=f"op_{device.name}_cgd.txt"):
        ch.read_op(device, tmp_path, 6, 40)


def test_a_listing_of_a_model_that_is_not_bsim4_4_5_stops_with_the_device(nand3_plan, tmp_path):
    device = nand3_plan.device_of["XMNA"]
    (tmp_path / f"show_{device.name}.txt").write_text(FAKE_SHOW.replace("BSIM4v5:", "BSIM4:"))
    (tmp_path / f"showmod_{device.name}.txt").write_text(FAKE_SHOWMOD)
    message = f"{device.name} \\({device.model}\\): the instance is not BSIM4 4.5"
    with pytest.raises(ch.CharacterizeError, match=message):
        ch.read_listing(device, tmp_path)
    (tmp_path / f"show_{device.name}.txt").unlink()
    with pytest.raises(ch.CharacterizeError, match=f"no show listing of {device.name}"):
        ch.read_listing(device, tmp_path)


def failing_run(show):
    """Stands in for an ngspice run that listed its devices and then stopped."""
    def run(deck, folder, name, outputs):
        folder.mkdir(parents=True, exist_ok=True)
        for device in ("dev0", "dev1"):
            (folder / f"show_{device}.txt").write_text(show if device == "dev1" else FAKE_SHOW)
            (folder / f"showmod_{device}.txt").write_text(FAKE_SHOWMOD)
        raise NgspiceError(f"ngspice reported 'no such vector' on {folder / name}.sp")
    return run


def test_a_failed_run_that_listed_a_model_other_than_bsim4_4_5_stops_with_the_device(tmp_path, monkeypatch):
    plan = ch.plan_cell(INV2)
    monkeypatch.setattr(ch, "run_deck", failing_run(FAKE_SHOW.replace("BSIM4v5:", "BSIM4:")))
    message = r"dev1 \(sky130_fd_pr__pfet_01v8_hvt\): the instance is not BSIM4 4\.5"
    with pytest.raises(ch.CharacterizeError, match=message):
        ch.Session(plan, tmp_path / "run", tmp_path / "tables").run()

    # with every listing of BSIM4 4.5, the run's own error stands
    monkeypatch.setattr(ch, "run_deck", failing_run(FAKE_SHOW))
    with pytest.raises(NgspiceError, match="no such vector"):
        ch.Session(plan, tmp_path / "run", tmp_path / "tables").run()


def test_session_stamps_must_be_as_many_as_the_session_writes(tmp_path):
    (tmp_path / "stamps.txt").write_text("1797719870.9\n1797719871.9\n")
    assert ch.session_stamps(tmp_path, 2).tolist() == pytest.approx([1797719870.9, 1797719871.9])
    with pytest.raises(ch.CharacterizeError, match="2 time stamps, expected 4"):
        ch.session_stamps(tmp_path, 4)


# Cached sweeps

FAKE_SHOW = (CASES / "nfet_show.txt").read_text()
FAKE_SHOWMOD = (CASES / "nfet_showmod.txt").read_text()


def fake_op(plan, device, points):
    """An off instance at each point with the charge grid's gates: biases from its nodes, small capacitances."""
    gates = ch.charge_gate_axis()
    source, drain = (values[:, None] for values in ch.bus_volts(points, device.polarity, plan.vdd))
    sign = 1.0 if device.polarity == "n" else -1.0
    op = {name: np.zeros((len(points), len(gates))) for name in ch.OP_COLUMNS}
    op.update(vgs=sign * (gates[None, :] - source), vds=sign * (drain - source),
              vbs=sign * (device.body - source) + 0 * gates[None, :])
    op.update(cgg=np.full_like(op["vgs"], 1e-15), cgs=np.full_like(op["vgs"], -0.6e-15),
              cgd=np.full_like(op["vgs"], -0.4e-15), capbd=np.full_like(op["vgs"], 0.2e-15),
              capbs=np.full_like(op["vgs"], 0.2e-15), gds=np.full_like(op["vgs"], 1e-9))
    for name in ("vgs", "vds", "vbs"):
        op[name] = np.round(np.broadcast_to(op[name], (len(points), len(gates))), 4)
    return op


class FakeSweeps:
    """Stands in for ngspice: writes the files a session's deck asks for and counts the runs."""

    def __init__(self, plan):
        self.plan = plan
        self.runs = 0

    def __call__(self, deck, folder, name, outputs):
        self.runs += 1
        folder.mkdir(parents=True, exist_ok=True)
        session = ch.Session(self.plan, folder, folder)
        for circuit in session.circuits:
            points = np.concatenate([circuit.charge_path(), circuit.checks()])
            resistors = ch.read_resistors("dev0", FAKE_SHOW, FAKE_SHOWMOD)
            for device in circuit.devices:
                write_rows(folder / f"dc_{device.name}.txt", dc_rows(circuit.current_path()))
                op = fake_op(self.plan, device, points)
                write_op(folder, device, len(points), circuit.offsets()[1],
                         np.stack([op[name] for name in ch.OP_COLUMNS], axis=-1))
                (folder / f"show_{device.name}.txt").write_text(FAKE_SHOW)
                (folder / f"showmod_{device.name}.txt").write_text(FAKE_SHOWMOD)
                built = ch.terminal_matrix(op, resistors, ch.AC_FREQUENCY)
                gates = [list(np.round(ch.charge_gate_axis(), 6)).index(value)
                         for value in ch.check_gates(self.plan)]
                write_check(folder, device, len(circuit.checks()), built[len(circuit.charge_path()):][:, gates])
        (folder / "stamps.txt").write_text("\n".join(str(1.0 + number) for number in range(session.stamp_count())))
        return folder / f"{name}.log"


def test_an_unchanged_deck_reads_its_tables_and_a_changed_one_runs(tmp_path, monkeypatch):
    plan = ch.plan_cell(INV2)
    fake = FakeSweeps(plan)
    monkeypatch.setattr(ch, "run_deck", fake)
    first = ch.Session(plan, tmp_path / "run", tmp_path / "tables").run()
    assert fake.runs == 1 and first.cached is None
    assert not list((tmp_path / "run").glob("*_dev*.txt"))
    print("test:", first.describe())

    # the same deck again
    second = ch.Session(plan, tmp_path / "run", tmp_path / "tables").run()
    print("test:", second.describe())
    assert fake.runs == 1 and second.cached is not None and "deck unchanged" in second.describe()
    for name, table in first.swept.items():
        assert np.array_equal(table.current, second.swept[name].current)
        assert np.array_equal(table.charge, second.swept[name].charge)

    # one character of the deck changed
    plan.temperature = 26.0
    third = ch.Session(plan, tmp_path / "run", tmp_path / "tables").run()
    assert fake.runs == 2 and third.cached is None
    assert len(list((tmp_path / "tables" / INV2).glob("sweep-*.npz"))) == 1


def test_a_cache_file_cut_short_fails_with_its_path(tmp_path, monkeypatch):
    plan = ch.plan_cell(INV2)
    monkeypatch.setattr(ch, "run_deck", FakeSweeps(plan))
    session = ch.Session(plan, tmp_path / "run", tmp_path / "tables")
    session.run()
    cache = next((tmp_path / "tables" / INV2).glob("sweep-*.npz"))
    cache.write_bytes(cache.read_bytes()[:-200])
    with pytest.raises(ch.CharacterizeError, match=f"{cache}: the cached sweep does not read back whole"):
        ch.Session(plan, tmp_path / "run", tmp_path / "tables").run()


# Branch tables from device tables

# corners that all differ and no bilinear shape
GATES = np.array([0.0, 0.5, 0.75, 1.8])
DRAINS = np.array([-0.5, 0.0, 1.0, 2.3])
TABLE = np.array([[1.0, 2.5, 4.0, 9.0],
                  [1.5, 3.5, 6.5, 11.0],
                  [3.0, 4.0, 7.5, 15.0],
                  [3.5, 6.0, 8.5, 21.0]])


def hand_bilinear(gate, drain):
    i = np.searchsorted(GATES, gate) - 1
    j = np.searchsorted(DRAINS, drain) - 1
    u = (gate - GATES[i]) / (GATES[i + 1] - GATES[i])
    v = (drain - DRAINS[j]) / (DRAINS[j + 1] - DRAINS[j])
    return ((1 - u) * (1 - v) * TABLE[i, j] + u * (1 - v) * TABLE[i + 1, j]
            + (1 - u) * v * TABLE[i, j + 1] + u * v * TABLE[i + 1, j + 1])


def test_held_gate_off_the_grid_in_both_axes():
    value = ch.sample(TABLE, [GATES, DRAINS], [0.3, 0.4])
    assert value == pytest.approx(hand_bilinear(0.3, 0.4), rel=1e-12)
    assert np.ndim(value) == 0


def test_held_gate_in_the_last_interval():
    value = ch.sample(TABLE, [GATES, DRAINS], [1.2, 1.9])
    assert value == pytest.approx(hand_bilinear(1.2, 1.9), rel=1e-12)
    assert ch.sample(TABLE, [GATES, DRAINS], [1.8, 2.3]) == 21.0


def test_held_gate_keeps_the_other_axis_exact_on_its_grid():
    row = ch.sample(TABLE, [GATES, DRAINS], [0.6, DRAINS])
    assert row == pytest.approx(0.6 * TABLE[1] + 0.4 * TABLE[2], rel=1e-12)
    assert list(ch.sample(TABLE, [GATES, DRAINS], [GATES, 1.0])) == list(TABLE[:, 2])


def test_held_gate_outside_the_table_is_refused():
    with pytest.raises(ch.CharacterizeError, match="outside"):
        ch.sample(TABLE, [GATES, DRAINS], [1.81, 0.0])


def synthetic_tables(plan):
    """Each device's current and charge a different known function of its terminals."""
    swept = {}
    for number, device in enumerate(plan.devices):
        scale = 1 + number + 10 * dict(device.params)["w"]
        axes = ch.cube_axes if device.kind == "cube" else ch.slice_axes
        grid = np.meshgrid(*axes("current"), indexing="ij")
        current = scale * (grid[0] + 2 * grid[1])[..., None]
        if device.kind == "cube":
            current = np.concatenate([current, -current], axis=-1)
        charge_grid = np.meshgrid(*axes("charge"), indexing="ij")
        count = 3 if device.kind == "cube" else 2
        charge = np.zeros(charge_grid[0].shape + (count, count))
        for row in range(count):
            for column in range(count):
                charge[..., row, column] = scale * (1 + row + 3 * column) * (1 + charge_grid[0] ** 2)
        swept[device.name] = ch.Swept(current, charge)
    return swept


def test_a_four_axis_branch_is_refused(nand3_plan):
    use = next(use for use in nand3_plan.uses if len(use.axes) == 3)
    wider = ch.BranchUse(use.label, use.branch, use.moving + ["B"], {}, use.model_index)
    with pytest.raises(ch.CharacterizeError, match="4 axes"):
        ch.branch_tables(wider, nand3_plan, synthetic_tables(nand3_plan))


def test_unequal_fingers_sum_both(uneven_plan):
    swept = synthetic_tables(uneven_plan)
    use = next(use for use in uneven_plan.uses if use.branch.polarity == "n")
    current, charge = ch.branch_tables(use, uneven_plan, swept)
    narrow = uneven_plan.device_of["XMN1"]
    wide = uneven_plan.device_of["XMN2"]
    scale = {narrow.name: 1 + uneven_plan.devices.index(narrow) + 4.2,
             wide.name: 1 + uneven_plan.devices.index(wide) + 6.5}
    assert use.axes == ["A", "Y"]
    gate, drain = 1.2, 0.9
    expected = sum(scale.values()) * (gate + 2 * drain)
    assert current([[gate, drain]])[0, 0] == pytest.approx(expected, rel=1e-12)
    assert charge([[gate, drain]])[0, 1, 0] == pytest.approx(sum(scale.values()) * 2 * (1 + gate ** 2))


def cached_sweep(tmp_path, monkeypatch):
    """A session of inv_2 run on fake sweeps, its cache file and the arrays the file holds."""
    plan = ch.plan_cell(INV2)
    monkeypatch.setattr(ch, "run_deck", FakeSweeps(plan))
    ch.Session(plan, tmp_path / "run", tmp_path / "tables").run()
    cache = next((tmp_path / "tables" / INV2).glob("sweep-*.npz"))
    with np.load(cache) as data:
        return plan, cache, {name: data[name] for name in data.files}


def test_a_cache_file_of_the_wrong_shape_fails_with_its_path(tmp_path, monkeypatch):
    plan, cache, values = cached_sweep(tmp_path, monkeypatch)
    values["dev0.op"] = values["dev0.op"][:-1]
    np.savez(cache, **values)
    with pytest.raises(ch.CharacterizeError, match=rf"{cache}: the cached sweep of dev0\.op has shape"):
        ch.Session(plan, tmp_path / "run", tmp_path / "tables").run()


def test_a_cache_file_with_a_value_that_is_not_a_number_fails_with_its_path(tmp_path, monkeypatch):
    plan, cache, values = cached_sweep(tmp_path, monkeypatch)
    values["dev1.check"][0, 0, 0, 0] = np.nan
    np.savez(cache, **values)
    with pytest.raises(ch.CharacterizeError, match=rf"{cache}: the cached sweep of dev1\.check holds a value"):
        ch.Session(plan, tmp_path / "run", tmp_path / "tables").run()


def test_side_stages_take_only_stages_driven_from_side_inputs():
    stages = [SimpleNamespace(name=f"stage{number}", outputs=[f"n{number}"]) for number in range(4)]
    branches = [SimpleNamespace(stage=stages[0], gates=["B"]),
                SimpleNamespace(stage=stages[1], gates=["B", "n3"]),
                SimpleNamespace(stage=stages[2], gates=["A", "n0", "n1"]),
                SimpleNamespace(stage=stages[3], gates=["B"])]
    chain = SimpleNamespace(stages=[stages[2]])

    # stage0 drives the chain from B alone; stage1 also needs n3, and stage3 gates nothing on the chain
    found = ch.side_stages(chain, stages, branches, {"B": 1})
    print(f"test: side stages {[stage.name for stage in found]}")
    assert found == [stages[0]]
    assert ch.side_stages(chain, stages, branches, {}) == []


# One device in both circuits of a session

def coarse_grids(monkeypatch):
    """Grids of 0.1 V gates and 0.2 V ends, so that a whole session runs in seconds."""
    monkeypatch.setattr(ch, "GATE_STEP", 0.1)
    monkeypatch.setattr(ch, "GATE_ZONE_STEP", 0.1)
    monkeypatch.setattr(ch, "SOURCE_STEP", {"current": 0.2, "charge": 0.2})
    monkeypatch.setattr(ch, "SLICE_STEP", {"current": 0.2, "charge": 0.2})
    monkeypatch.setattr(ch, "CHANNEL_ZONES", {"current": [(None, 0.2)], "charge": [(0.001, 0.001), (None, 0.2)]})


def test_a_device_swept_in_the_cube_and_the_slice_circuit_gives_the_same_table(tmp_path, monkeypatch):
    coarse_grids(monkeypatch)
    params = (("l", 0.15), ("w", 0.65))
    plan = ch.CellPlan("kopath_test__pair", Path("kopath_test__pair.spice"), 1.8, 25.0, [], [])
    plan.devices = [ch.DeviceTable("dev0", "sky130_fd_pr__nfet_01v8", params, 0.0),
                    ch.DeviceTable("dev1", "sky130_fd_pr__nfet_01v8", params, 0.0, 0.0)]
    session = ch.Session(plan, tmp_path / "run", tmp_path / "tables")
    assert [circuit.kind for circuit in session.circuits] == ["cube", "slice"]
    print("test: one nfet_01v8 as a cube and as a slice in one session on coarse grids")
    session.run()
    print("test:", session.describe())
    cube, slices = session.swept["dev0"], session.swept["dev1"]

    # the slice's far end is the cube's drain at a source on the rail, or its source past the rail
    for kind in ("current", "charge"):
        _, sources, channels = ch.cube_axes(kind)
        rail = int(np.argmin(np.abs(sources)))
        compared = 0
        for number, far in enumerate(ch.slice_axis(kind)):
            if far >= 0:
                where, terminal = (slice(None), rail, int(np.argmin(np.abs(channels - far)))), 1
            else:
                where, terminal = (slice(None), int(np.argmin(np.abs(sources - far))),
                                   int(np.argmin(np.abs(channels + far)))), 2
            if kind == "current":
                expected, found = cube.current[where][:, terminal - 1], slices.current[:, number, 0]
                assert found == pytest.approx(expected, rel=1e-6, abs=1e-12), far
            else:
                pair = [0, terminal]
                expected = cube.charge[where][:, pair][:, :, pair]
                found = slices.charge[:, number]
                assert found == pytest.approx(expected, rel=1e-6, abs=1e-21), far
            compared += 1
        print(f"test: {kind}: {compared} far-end values agree between the circuits")
        assert compared == len(ch.slice_axis(kind))
