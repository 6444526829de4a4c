# Characterisation plans, device tables, decks and sweep readers

import math
from pathlib import Path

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


@pytest.fixture(scope="module")
def uneven_plan():
    return ch.plan_cell(UNEVEN, CASES / "cells.toml", CASES)


def every_axis():
    return ([ch.gate_axis(), ch.channel_axis()] + ch.charge_axes("cube") + ch.charge_axes("slice"))


# Grids

def test_axes_span_every_node_range():
    low, high = VOLTAGE_RANGE
    for axis in every_axis():
        assert axis[0] == pytest.approx(low) and axis[-1] == pytest.approx(high)
        assert np.all(np.diff(axis) > 0)


def test_gate_is_fine_only_where_devices_turn_on():
    gate = ch.gate_axis()
    steps = np.diff(gate)
    inside = (gate[:-1] >= ch.GATE_ZONE[0] - 1e-9) & (gate[1:] <= ch.GATE_ZONE[1] + 1e-9)
    assert np.allclose(steps[inside], 0.025) and np.allclose(steps[~inside], 0.05)
    assert len(gate) == 97 and len(ch.channel_axis()) == 137


def test_every_axis_holds_both_rails():
    for axis in every_axis():
        for rail in (0.0, 1.8):
            assert np.min(np.abs(axis - rail)) < 1e-9


def test_charge_grid_lines_lie_on_the_current_grid():
    for kind in ("cube", "slice"):
        charge = ch.charge_axes(kind)
        current = ch.current_axes(kind)
        for fine, coarse in zip(current, charge):
            for value in coarse:
                assert np.min(np.abs(fine - value)) < 1e-9
    assert len(ch.charge_axes("cube")[1]) == 69 and len(ch.charge_axes("slice")[1]) == 35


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


# Decks

def test_cube_block_sweeps_half_the_plane(nand3_plan):
    cube = nand3_plan.device_of["XMNA"]
    text = ch.dc_block(cube)
    assert f"dc v{cube.name}_index 0 9452 1" in text
    assert text.count(f"i(v{cube.name}_s") == 97
    slice_text = ch.dc_block(nand3_plan.device_of["XMPA"])
    assert f"dc v{nand3_plan.device_of['XMPA'].name}_dbus -0.8 2.6 0.025" in slice_text
    assert slice_text.count("i(v") == 97


def test_half_plane_path_moves_one_step_at_a_time():
    channel = ch.channel_axis()
    drain, source = ch.half_plane(channel)
    assert len(drain) == 137 * 138 // 2 and np.all(drain >= source)
    assert len(set(zip(drain, source))) == len(drain)
    assert np.max(np.abs(np.diff(drain))) == 1 and np.max(np.abs(np.diff(source))) == 1


def test_cube_buses_follow_the_path(nand3_plan):
    cube = nand3_plan.device_of["XMNA"]
    text = ch.fan(cube)
    drain_text = text.split(f"b{cube.name}_dbus")[1].split(f"pwl(v({cube.name}_index),")[1].split(")")[0]
    numbers = [float(word) for word in drain_text.replace("+", " ").replace(",", " ").split()]
    drain, _ = ch.half_plane(ch.channel_axis())
    assert numbers[0::2] == list(range(len(drain)))
    assert numbers[1::2] == pytest.approx(ch.channel_axis()[drain])
    assert f"v{cube.name}_dbus" not in text and "ac" not in text.split()


def test_fans_have_one_instance_a_gate_value(nand3_plan):
    cube = nand3_plan.device_of["XMNA"]
    dc_lines = [line for line in ch.fan(cube).splitlines() if line.startswith("x")]
    ac_lines = [line for line in ch.fan(cube, charge=True).splitlines() if line.startswith("x")]
    assert len(dc_lines) == 97 and len(ac_lines) == 35
    assert all("w=0.65" in line.split() for line in dc_lines)
    excited = [line for line in ch.ac_block(cube).splitlines() if line.strip().startswith("ac lin")]
    assert len(excited) == 3 * 69


def test_charge_points_where_drain_meets_source_are_in_forward_mode(nand3_plan):
    pullup = ch.ac_block(nand3_plan.device_of["XMPA"])
    assert "1.7990" in pullup and " 1.8000" not in pullup.split("foreach drain")[1].split("\n")[0]
    cube = ch.ac_block(nand3_plan.device_of["XMNA"])
    block = cube.split("dc = 0.4000\n")[1].split("\n")[0]
    assert block.endswith(" 0.3500 0.3990") and " 0.4000" not in block and " 0.4500" not in block
    assert cube.count("foreach source") == 69

    # a PMOS is in forward mode with its source above the drain
    pmos = ch.ac_block(ch.plan_cell(O21AI).device_of["XMPA21"])
    block = pmos.split("dc = 0.4000\n")[1].split("\n")[0]
    assert block.startswith("foreach source 0.4010 0.4500") and " 0.3500" not in block


def test_a_fan_whose_device_has_no_model_fails_with_the_deck_named(tmp_path):
    plan = ch.plan_cell(INV2)
    plan.devices[0].model = "nokit_nfet_01v8"
    session = ch.Session(plan, "dc", tmp_path / "run")
    print("test: running a fan deck with an unknown device model")
    with pytest.raises(NgspiceError, match="csm_dc.sp.*unknown subckt.*nokit_nfet_01v8"):
        session.run()


# Sweep readers

def write_rows(path, rows):
    np.savetxt(path, np.asarray(rows))


def slice_rows():
    gates, drains = ch.gate_axis(), ch.channel_axis()
    currents = 1e-6 * np.outer(drains, 1 + gates)
    return np.column_stack([drains, currents])


def test_slice_reads_currents_into_the_node(nand3_plan, tmp_path):
    device = nand3_plan.device_of["XMPA"]
    write_rows(tmp_path / f"dc_{device.name}.txt", slice_rows())
    table = ch.dc_table(device, tmp_path)
    gate = list(ch.gate_axis()).index(1.2)
    drain = list(ch.channel_axis()).index(0.9)
    assert table.shape == (97, 137, 1)
    assert table[gate, drain, 0] == pytest.approx(1e-6 * 0.9 * 2.2)


def test_cube_mirror_swaps_drain_and_source(nand3_plan, tmp_path):
    device = nand3_plan.device_of["XMNA"]
    gates, channel = ch.gate_axis(), ch.channel_axis()
    drain, source = ch.half_plane(channel)

    # drain current g + 3 d - 5 s, source current 7 g - d + 2 s, all different
    rows = [np.arange(len(drain))]
    for gate in gates:
        rows.append(gate + 3 * channel[drain] - 5 * channel[source])
        rows.append(7 * gate - channel[drain] + 2 * channel[source])
    write_rows(tmp_path / f"dc_{device.name}.txt", np.column_stack(rows))
    table = ch.dc_table(device, tmp_path)
    g, low, high = 10, 30, 70
    assert table[g, high, low, 0] == pytest.approx(gates[g] + 3 * channel[high] - 5 * channel[low])
    assert table[g, high, low, 1] == pytest.approx(7 * gates[g] - channel[high] + 2 * channel[low])

    # the swept device with drain at low is the mirrored one with source at low
    assert table[g, low, high, 0] == pytest.approx(7 * gates[g] - channel[high] + 2 * channel[low])
    assert table[g, low, high, 1] == pytest.approx(gates[g] + 3 * channel[high] - 5 * channel[low])
    assert table[g, 40, 40, 0] == pytest.approx(gates[g] + 3 * channel[40] - 5 * channel[40])


@pytest.mark.parametrize("damage", ["short", "columns", "grid", "missing", "garbled"])
def test_dc_table_refuses_bad_data(nand3_plan, tmp_path, damage):
    device = nand3_plan.device_of["XMPA"]
    path = tmp_path / f"dc_{device.name}.txt"
    rows = slice_rows()
    if damage == "short":
        write_rows(path, rows[:-1])
    elif damage == "columns":
        write_rows(path, np.column_stack([rows, rows[:, 1]]))
    elif damage == "grid":
        shifted = rows.copy()
        shifted[:, 0] += 0.01
        write_rows(path, shifted)
    elif damage == "garbled":
        path.write_text("-0.5 1e-6\n-0.475 x\n")
    with pytest.raises(ch.CharacterizeError, match=device.name):
        ch.dc_table(device, tmp_path)


def test_cube_charge_mirror_swaps_drain_and_source(nand3_plan, tmp_path):
    device = nand3_plan.device_of["XMNA"]
    gates, channel = ch.charge_axes("cube")[:2]
    pairs = ch.forward_pairs(device)
    drain, source = (channel[list(index)] for index in zip(*pairs))
    omega = 2 * math.pi * ch.AC_FREQUENCY

    # every entry a different function of the terminals: C_ij = (1 + i + 3 j)(g + 2 d - 5 s + 9)
    def entry(row, column, gate, drain_volts, source_volts):
        return 1e-15 * (1 + row + 3 * column) * (gate + 2 * drain_volts - 5 * source_volts + 9)

    for excited in range(3):
        columns = [np.full(len(pairs), ch.AC_FREQUENCY)]
        for gate in gates:
            for terminal in range(3):
                columns += [np.zeros(len(pairs)), -omega * entry(terminal, excited, gate, drain, source)]
        write_rows(tmp_path / f"ac_{device.name}_{excited}.txt", np.column_stack(columns))
    table = ch.ac_table(device, tmp_path)
    assert table.shape == (35, 69, 69, 3, 3)
    g, low, high = 12, 20, 50
    assert table[g, high, low, 1, 2] == pytest.approx(entry(1, 2, gates[g], channel[high], channel[low]))

    # drain below source is the swept device turned round, so rows and columns 1 and 2 trade places
    assert table[g, low, high, 1, 2] == pytest.approx(entry(2, 1, gates[g], channel[high], channel[low]))
    assert table[g, low, high, 0, 1] == pytest.approx(entry(0, 2, gates[g], channel[high], channel[low]))
    assert table[g, 30, 30, 2, 1] == pytest.approx(entry(2, 1, gates[g], channel[30], channel[30]))


def test_ac_table_turns_source_current_into_charge(nand3_plan, tmp_path):
    device = nand3_plan.device_of["XMPA"]
    gates, drains = ch.charge_axes("slice")
    omega = 2 * math.pi * ch.AC_FREQUENCY

    # a source's current flows into its + node, so the terminal draws -i
    for excited in range(2):
        columns = [np.full(len(drains), ch.AC_FREQUENCY)]
        for number in range(len(gates)):
            for terminal in range(2):
                capacitance = 1e-15 * (1 + number + 10 * terminal + 100 * excited)
                columns += [np.zeros(len(drains)), np.full(len(drains), -omega * capacitance)]
        write_rows(tmp_path / f"ac_{device.name}_{excited}.txt", np.column_stack(columns))
    table = ch.ac_table(device, tmp_path)
    assert table.shape == (35, 35, 2, 2)
    assert table[4, 7, 1, 0] == pytest.approx(1e-15 * (1 + 4 + 10))
    assert table[4, 7, 0, 1] == pytest.approx(1e-15 * (1 + 4 + 100))


def test_session_stamps_must_be_two(tmp_path):
    (tmp_path / "stamps.txt").write_text("1797719870.9\n")
    with pytest.raises(ch.CharacterizeError):
        ch.session_seconds(tmp_path)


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
        axes = np.meshgrid(*ch.current_axes(device.kind), indexing="ij")
        current = scale * (axes[0] + 2 * axes[1])[..., None]
        charge_grid = np.meshgrid(*ch.charge_axes(device.kind), indexing="ij")
        count = len(device.terminals)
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
