# Cell netlist tests

from pathlib import Path

import pytest

from kopath.netlist import NetlistError, find_branches, find_stages, read_subckt

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = Path(__file__).resolve().parent / "cases" / "netlist"
SUPPLIES = ["VPWR", "VGND", "VPB", "VNB"]
INV = "sky130_fd_sc_hd__inv_2"
NAND = "sky130_fd_sc_hd__nand3_1"
O21AI = "sky130_fd_sc_hd__o21ai_2"


def read_cell(name):
    print(f"reading {name}")
    return read_subckt(CELLS / f"{name}.spice", name)


def branch_summary(branch):
    return (branch.polarity, tuple(branch.gates), tuple(branch.channel), len(branch.devices))


# Real cells

def test_cell_ports_follow_the_kit_order():
    inv = read_cell(INV)
    nand = read_cell(NAND)
    assert inv.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert nand.ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(inv.devices) == 4
    assert len(nand.devices) == 6
    assert inv.devices[0].param("w") == pytest.approx(0.65)
    assert inv.devices[2].polarity == "p"


def test_each_cell_is_one_stage():
    inv_stages = find_stages(read_cell(INV), SUPPLIES)
    assert len(inv_stages) == 1
    assert inv_stages[0].outputs == ["Y"]
    assert inv_stages[0].internal == []
    assert inv_stages[0].gates == ["A"]

    nand_stages = find_stages(read_cell(NAND), SUPPLIES)
    assert len(nand_stages) == 1
    assert nand_stages[0].outputs == ["Y"]
    assert sorted(nand_stages[0].internal) == ["mid_ab", "mid_bc"]
    assert sorted(nand_stages[0].gates) == ["A", "B", "C"]


def test_nand3_has_six_branches():
    branches = find_branches(find_stages(read_cell(NAND), SUPPLIES), SUPPLIES)
    summary = sorted(branch_summary(branch) for branch in branches)
    assert summary == sorted([
        ("p", ("A",), ("Y",), 1),
        ("p", ("B",), ("Y",), 1),
        ("p", ("C",), ("Y",), 1),
        ("n", ("A",), ("Y", "mid_ab"), 1),
        ("n", ("B",), ("mid_ab", "mid_bc"), 1),
        ("n", ("C",), ("mid_bc",), 1),
    ])
    assert [branch.name for branch in branches] == [f"branch{index}" for index in range(6)]


def test_inv2_fingers_merge_into_two_branches():
    branches = find_branches(find_stages(read_cell(INV), SUPPLIES), SUPPLIES)
    summary = sorted(branch_summary(branch) for branch in branches)
    assert summary == [("n", ("A",), ("Y",), 2), ("p", ("A",), ("Y",), 2)]


def test_o21ai2_fingers_drawn_either_way_merge_into_six_branches():
    cell = read_cell(O21AI)
    assert cell.ports == ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(cell.devices) == 12
    stages = find_stages(cell, SUPPLIES)
    assert len(stages) == 1 and stages[0].outputs == ["Y"] and sorted(stages[0].internal) == ["pd", "pu"]
    summary = sorted(branch_summary(branch) for branch in find_branches(stages, SUPPLIES))
    assert summary == sorted([
        ("n", ("B1",), ("Y", "pd"), 2),
        ("n", ("A1",), ("pd",), 2),
        ("n", ("A2",), ("pd",), 2),
        ("p", ("A1",), ("pu",), 2),
        ("p", ("A2",), ("Y", "pu"), 2),
        ("p", ("B1",), ("Y",), 2),
    ])


def test_continuation_lines_are_joined():
    subckt = read_subckt(CASES / "continuation.spice", "cont_inv")
    assert [device.name for device in subckt.devices] == ["XMN1", "XMP1"]
    assert subckt.devices[0].param("w") == pytest.approx(0.65)
    assert subckt.devices[1].param("w") == pytest.approx(1.0)
    assert subckt.devices[1].param("l") == pytest.approx(0.15)
    assert subckt.devices[1].line == 5


# Faulty netlists

@pytest.mark.parametrize("name, line, message", [
    ("unknown_model.spice", 4, "unknown device model 'nokit_pfet'"),
    ("missing_length.spice", 3, "XMN1 has no l="),
    ("garbled_value.spice", 4, "value '0.6x5' does not parse"),
    ("device_before_subckt.spice", 2, "device outside the .subckt"),
    ("device_after_ends.spice", 5, "device outside the .subckt"),
    ("two_subckts.spice", 6, "second .subckt"),
])
def test_faulty_netlist_names_file_and_line(name, line, message):
    path = CASES / name
    with pytest.raises(NetlistError) as caught:
        read_subckt(path)
    assert f"{path}:{line}: " in str(caught.value)
    assert message in str(caught.value)


def test_missing_file_names_the_file(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(NetlistError, match="cannot read netlist") as caught:
        read_subckt(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("name, expected, message", [
    ("missing_ends.spice", None, "has no .ends"),
    ("continuation.spice", INV, f".subckt is cont_inv, expected {INV}"),
])
def test_subckt_fault_names_the_file(name, expected, message):
    path = CASES / name
    with pytest.raises(NetlistError, match=message) as caught:
        read_subckt(path, expected)
    assert str(caught.value).startswith(f"{path}:")


@pytest.mark.parametrize("name, expected", [
    ("missing_ends.spice", None),
    ("continuation.spice", INV),
])
def test_subckt_fault_names_the_subckt_line(name, expected):
    path = CASES / name
    with pytest.raises(NetlistError) as caught:
        read_subckt(path, expected)
    assert f"{path}:2: " in str(caught.value)
