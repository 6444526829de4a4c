# Characterisation plans, decks and sweep readers

import math

import numpy as np
import pytest

from kopath import characterize as ch
from kopath.csm.model import VOLTAGE_RANGE

NAND3 = "sky130_fd_sc_hd__nand3_1"


@pytest.fixture(scope="module")
def nand3_plan():
    return ch.plan_cell(NAND3)


@pytest.mark.parametrize("count", [1, 2, 3])
def test_axes_span_every_node_range(count):
    low, high = VOLTAGE_RANGE
    for axis in ch.dc_axes(count) + [ch.grid(ch.AC_STEP[count])]:
        assert axis[0] == pytest.approx(low) and axis[-1] == pytest.approx(high)
        assert np.all(np.diff(axis) > 0)


def test_three_axis_gate_is_fine_only_where_devices_turn_on():
    gate, first, second = ch.dc_axes(3)
    steps = np.diff(gate)
    inside = (gate[:-1] >= ch.GATE_ZONE[0] - 1e-9) & (gate[1:] <= ch.GATE_ZONE[1] + 1e-9)
    assert np.allclose(steps[inside], 0.025) and np.allclose(steps[~inside], 0.05)
    assert np.allclose(np.diff(first), 0.025) and len(second) == 113


def test_charge_grid_lines_lie_on_the_current_grid():
    for count in (1, 2, 3):
        fine = ch.dc_axes(count)
        for axis in fine:
            for value in ch.grid(ch.AC_STEP[count]):
                assert np.min(np.abs(axis - value)) < 1e-9


def test_nand3_plan_splits_the_stack(nand3_plan):
    assert [arc.related_pin for arc, _ in nand3_plan.arcs] == ["A", "B", "C"]
    first = [sweep for sweep in nand3_plan.sweeps if sweep.model_index == 0]
    assert len(first) == 6
    moving = [sweep for sweep in first if sweep.moving]
    axes = sorted(tuple(sweep.axes) for sweep in moving)
    assert axes == [("A", "Y"), ("A", "Y", "mid_ab")]
    held = {gate: value for sweep in first for gate, value in sweep.held.items()}
    assert held == {"B": 1.8, "C": 1.8}


def test_three_axis_block_loops_over_the_gate(nand3_plan):
    sweep = next(s for s in nand3_plan.sweeps if len(s.axes) == 3)
    text = ch.dc_block(sweep)
    assert text.count("foreach first") == 1
    assert "dc vbranch" in text and "wrdata" in text and "destroy all" in text
    loop_values = text.split("foreach first ")[1].split("\n")[0].split()
    assert len(loop_values) == len(ch.dc_axes(3)[0])


def test_a_four_axis_branch_is_refused(nand3_plan):
    sweep = next(s for s in nand3_plan.sweeps if len(s.axes) == 3)
    wider = ch.Sweep(sweep.label, sweep.branch, sweep.moving + ["B"], {}, sweep.model_index)
    with pytest.raises(ch.CharacterizeError, match="4 axes"):
        ch.dc_block(wider)


def write_rows(path, rows):
    np.savetxt(path, np.asarray(rows))


def one_axis_sweep(nand3_plan):
    return next(s for s in nand3_plan.sweeps if len(s.axes) == 1)


def test_dc_table_reads_currents_into_the_node(nand3_plan, tmp_path):
    sweep = one_axis_sweep(nand3_plan)
    axis = ch.dc_axes(1)[0]
    write_rows(tmp_path / f"dc_{ch.sweep_file(sweep)}.txt", np.column_stack([axis, 1e-6 * axis]))
    table = ch.dc_table(sweep, tmp_path)
    assert table([[0.9]])[0, 0] == pytest.approx(0.9e-6)


@pytest.mark.parametrize("damage", ["short", "columns", "grid", "missing", "garbled"])
def test_dc_table_refuses_bad_data(nand3_plan, tmp_path, damage):
    sweep = one_axis_sweep(nand3_plan)
    axis = ch.dc_axes(1)[0]
    path = tmp_path / f"dc_{ch.sweep_file(sweep)}.txt"
    rows = np.column_stack([axis, 1e-6 * axis])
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
    with pytest.raises(ch.CharacterizeError):
        ch.dc_table(sweep, tmp_path)


def test_ac_table_turns_source_current_into_charge(nand3_plan, tmp_path):
    sweep = one_axis_sweep(nand3_plan)
    axis = ch.grid(ch.AC_STEP[1])
    omega = 2 * math.pi * ch.AC_FREQUENCY
    capacitance = 3e-15

    # a source's current flows into its + node, so the node draws -i
    imaginary = np.full(len(axis), -omega * capacitance)
    rows = np.column_stack([np.full(len(axis), ch.AC_FREQUENCY), np.zeros(len(axis)), imaginary])
    write_rows(tmp_path / f"ac_{ch.sweep_file(sweep)}_0.txt", rows)
    table = ch.ac_table(sweep, tmp_path)
    assert table([[0.4]])[0, 0, 0] == pytest.approx(capacitance)


def test_session_stamps_must_be_two(tmp_path):
    (tmp_path / "stamps.txt").write_text("1797719870.9\n")
    with pytest.raises(ch.CharacterizeError):
        ch.session_seconds(tmp_path)
