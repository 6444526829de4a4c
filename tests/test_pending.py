"""Pending-list gate check tests."""

from pathlib import Path

import pytest

from kopath.pending import PendingError, Row, gate_name, gate_rows, main, read_pending

CASES = Path(__file__).parent / "cases" / "pending"

GATE_KEYS = [
    "kopath:reference",
    "kopath:reference:sky130_fd_sc_hd__inv_2/tt",
    "kopath:arcs",
    "kopath:arcs:sky130_fd_sc_hd__inv_2/tt/A/Y/cell_rise",
    "kopath:arcs:*",
    "check:stages",
    "check:paths:design1",
    "kopath:stages",
    "kopath:arcs:sky130_fd_sc_hd__inv_2/tt/A/Y/rise_transition",
    "kopath:*",
    "kopath:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/*",
    "kopath:arcs:sky130_fd_sc_hd__ebufn_2/tt/slew/A-Z/fall",
    "kopath:ramps:sky130_fd_sc_hd__ebufn_2",
    "kopath:reference:sky130_fd_sc_hd__ebufn_2/tt",
    "check:paths:design2",
]

CLEAN_KEYS = [
    "todo:crossings",
    "todo:paths",
    "todo:mismatch-mc",
    "todo:fault-o21ai2-swap",
    "miss:sky130_fd_sc_hd__o21ai_2/B1-Y",
    "kopath:liberty:sky130_fd_sc_hd__mux2_4/tt/present",
    "kopath:arcs:sky130_fd_sc_hd__inv_2/tt/A/energy",
    "kopath:liberty:sky130_fd_sc_hd__nand3_1/tt/area+pg",
    "kopath:liberty:sky130_fd_sc_hd__*/tt/present",
    "kopath:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z/fall",
    "kopath:arcs:sky130_fd_sc_hd__ebufn_2/tt/slew/TE_B-Z@!A/fall",
    "kopath:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/TE_B-Z~neg/fall/between",
]


def rows_by_key(name):
    print(f"reading {CASES / name}")
    return {row.key: row for row in read_pending(CASES / name)}


# Reading


def test_clean_list_reads_every_row():
    rows = read_pending(CASES / "clean.pending")
    assert [row.key for row in rows] == CLEAN_KEYS
    assert rows[0] == Row("todo:crossings", "not built yet", 4)
    assert rows[6].reason == "tool: test row on an energy item"


@pytest.mark.parametrize("name, line, words", [
    ("absent.pending", None, "does not exist"),
    ("no_reason.pending", 2, "'todo:lint' has no reason"),
    ("garbled_key.pending", 2, "outside [A-Za-z0-9_:*./+~@!-]: ','"),
    ("empty_field.pending", 1, "empty field"),
    ("duplicate_key.pending", 3, "repeats the row on line 1"),
])
def test_bad_list_fails_with_file_and_line(name, line, words):
    path = CASES / name
    print(f"reading {path}, expecting '{words}'")
    with pytest.raises(PendingError) as caught:
        read_pending(path)
    assert caught.value.path == str(path)
    assert caught.value.line == line
    where = f"{path}:{line}:" if line else f"{path}:"
    assert str(caught.value).startswith(where)
    assert words in str(caught.value)


# Gate rule


def test_clean_list_has_no_gate():
    assert gate_rows(read_pending(CASES / "clean.pending")) == []


@pytest.mark.parametrize("key", CLEAN_KEYS)
def test_row_that_is_no_gate_passes(key):
    row = rows_by_key("clean.pending")[key]
    assert gate_rows([row]) == []


@pytest.mark.parametrize("key", GATE_KEYS)
def test_each_gate_form_fails(key):
    row = rows_by_key("gates.pending")[key]
    assert gate_rows([row]) == [row]


def test_tool_row_stands_only_on_one_named_arcs_item(capsys):
    key = "kopath:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z/fall"
    tool = Row(key, "tool: sign-off reads the index as the load", 1)
    assert gate_name(key) == "arcs"
    assert gate_rows([tool]) == []

    # just past each limit: no colon, a leading word, a wildcard item, a whole check, another check
    for row in (Row(key, "tool sign-off reads the index as the load", 2),
                Row(key, "a tool: reason that does not start with it", 3),
                Row("kopath:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z/?all", "tool: one mark", 4),
                Row("kopath:arcs", "tool: the whole check", 5),
                Row("kopath:stages:sky130_fd_sc_hd__ebufn_2", "tool: the project's own check", 6)):
        print(f"test: {row.key} '{row.reason}'")
        assert gate_rows([row]) == [row]
    assert gate_rows([tool, Row(key + "/between", "test row", 7)]) == [Row(key + "/between", "test row", 7)]


def test_main_names_a_tool_row(capsys):
    path = CASES / "clean.pending"
    assert main([str(path)]) == 0
    out = capsys.readouterr().out
    line = rows_by_key("clean.pending")["kopath:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z/fall"].line
    assert (f"{path}:{line}: 'kopath:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z/fall' is listed as a fault "
            "of sign-off's arcs check") in out


def test_untimed_design_is_no_gate():
    # A design named as a gate's check still reads as the project's own row
    assert gate_name("untimed:regbus") is None
    assert gate_name("untimed:paths") is None
    assert gate_name("kopath:paths") == "paths"


def test_gate_rows_keep_list_order():
    rows = read_pending(CASES / "gates.pending")
    assert [row.key for row in gate_rows(rows)] == GATE_KEYS
    assert [row.key for row in gate_rows(rows[::-1])] == GATE_KEYS[::-1]


# Command


def test_main_passes_clean_list(capsys):
    assert main([str(CASES / "clean.pending")]) == 0
    out = capsys.readouterr().out
    assert f"pending: {len(CLEAN_KEYS)} rows, no accuracy gate" in out
    for key in CLEAN_KEYS:
        assert key in out


def test_main_names_each_gate_row(capsys):
    path = CASES / "gates.pending"
    assert main([str(path)]) == 1
    out = capsys.readouterr().out
    for row in read_pending(path):
        assert f"{path}:{row.line}: '{row.key}' names the accuracy gate" in out
    assert f"pending: {len(GATE_KEYS)} of {len(GATE_KEYS)} rows name an accuracy gate" in out


@pytest.mark.parametrize("arguments", [
    [str(CASES / "absent.pending")],
    [str(CASES / "garbled_key.pending")],
    [],
])
def test_main_stops_on_unreadable_list(arguments, capsys):
    assert main(arguments) == 2
    error = capsys.readouterr().err
    assert ("does not exist" in error or "outside" in error or "usage" in error)
