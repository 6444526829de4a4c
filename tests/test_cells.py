# Cell function and arc tests

import itertools
import re
from pathlib import Path

import pytest

from kopath.cells import (Arc, CellsError, ExpressionError, Sensitisation, derive_arcs,
                          load_cells, parse_function, unmodelled_arcs)

ROOT = Path(__file__).resolve().parent.parent
CELLS_FILE = ROOT / "cells" / "cells.toml"
CASES = Path(__file__).resolve().parent / "cases" / "cells"
KIT_LIBERTY = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/"
                   "sky130_fd_sc_hd__tt_025C_1v80.lib")
PREFIX = "sky130_fd_sc_hd__"
CELL_NAMES = [PREFIX + name for name in
              ("inv_2", "nand3_1", "o21ai_2", "mux2_4", "ebufn_2", "dfrtp_1")]


# Kit Liberty reader

_GROUP = re.compile(r"^\s*(\w+)\s*\((.*)\)\s*\{")
_ATTRIBUTE = re.compile(r'^\s*(\w+)\s*:\s*"?([^";]*)"?\s*;')


def read_kit(path: Path, names: list[str]) -> dict:
    """Collect pins, timing groups and ff attributes of the named cells from a Liberty file."""
    wanted = set(names)
    cells = {}
    stack = []
    cell = pin = timing = None
    with path.open() as handle:
        for line in handle:
            # Track groups by their braces
            if "{" in line:
                match = _GROUP.match(line)
                kind = match.group(1) if match else "group"
                argument = match.group(2).strip().strip('"') if match else ""
                stack.append(kind)
                if kind == "cell" and len(stack) == 2:
                    cell = None
                    if argument in wanted:
                        cell = cells.setdefault(argument, {"pins": {}, "ff": {}})
                elif cell is not None and kind == "pin" and len(stack) == 3:
                    pin = cell["pins"].setdefault(argument, {"timing": []})
                elif cell is not None and kind == "timing" and len(stack) == 4:
                    timing = {}
                    pin["timing"].append(timing)
                continue
            if line.strip().startswith("}"):
                if stack.pop() == "cell" and len(stack) == 1:
                    cell = None
                    if wanted <= set(cells):
                        break
                continue

            # Keep the attributes of wanted cells only
            if cell is None:
                continue
            match = _ATTRIBUTE.match(line)
            if match is None:
                continue
            key, value = match.group(1), match.group(2).strip()
            if stack[-1] == "pin" and len(stack) == 3:
                pin[key] = value
            elif stack[-1] == "timing" and len(stack) == 4:
                timing[key] = value
            elif stack[-1] == "ff" and len(stack) == 3:
                cell["ff"][key] = value
    return cells


@pytest.fixture(scope="module")
def kit():
    assert KIT_LIBERTY.is_file(), f"kit Liberty {KIT_LIBERTY} is missing, senses cannot be compared"
    print(f"reading kit Liberty {KIT_LIBERTY}")
    cells = read_kit(KIT_LIBERTY, CELL_NAMES)
    assert sorted(cells) == sorted(CELL_NAMES), f"kit Liberty lacks cells: {sorted(cells)}"
    return cells


@pytest.fixture(scope="module")
def cells():
    print(f"loading {CELLS_FILE}")
    return load_cells(CELLS_FILE)


@pytest.fixture(scope="module")
def arcs(cells):
    derived = {name: derive_arcs(cell) for name, cell in cells.items()}
    for name, cell_arcs in derived.items():
        for arc in cell_arcs:
            print(f"{name} {arc.related_pin}->{arc.pin} {arc.timing_type} {arc.timing_sense}"
                  f" {len(arc.sensitisations)} sensitisations")
    return derived


def find(arcs: list[Arc], related: str, timing_type: str = "combinational") -> Arc:
    found = [arc for arc in arcs if arc.related_pin == related and arc.timing_type == timing_type]
    assert len(found) == 1, f"expected one {timing_type} arc from {related}, found {len(found)}"
    return found[0]


def sides(arc: Arc) -> list[tuple]:
    return sorted({item.side for item in arc.sensitisations})


def equivalent(first, second, names) -> bool:
    names = sorted(names)
    for values in itertools.product((0, 1), repeat=len(names)):
        assignment = dict(zip(names, values))
        if first.evaluate(assignment) != second.evaluate(assignment):
            return False
    return True


# Cells file against the kit

def test_cells_file_lists_the_six_cells(cells):
    assert list(cells) == CELL_NAMES
    for cell in cells.values():
        assert cell.supplies == {"VPWR": "primary_power", "VGND": "primary_ground",
                                 "VPB": "nwell", "VNB": "pwell"}


def test_functions_match_kit(cells, kit):
    for name, cell in cells.items():
        print(f"comparing functions of {name}")
        kit_pins = kit[name]["pins"]
        assert sorted(kit_pins) == sorted(cell.pins), name
        for pin_name, pin in cell.pins.items():
            kit_pin = kit_pins[pin_name]
            assert kit_pin["direction"] == pin.direction, (name, pin_name)
            assert (kit_pin.get("clock") == "true") == pin.clock, (name, pin_name)
            if pin.function is None:
                assert "function" not in kit_pin, (name, pin_name)
                continue
            kit_function = parse_function(kit_pin["function"])
            names = pin.function.variables() | kit_function.variables()
            assert equivalent(pin.function, kit_function, names), (name, pin_name)
            if pin.three_state is None:
                assert "three_state" not in kit_pin, (name, pin_name)
            else:
                kit_three_state = parse_function(kit_pin["three_state"])
                names = pin.three_state.variables() | kit_three_state.variables()
                assert equivalent(pin.three_state, kit_three_state, names), (name, pin_name)


def test_register_matches_kit(cells, kit):
    cell = cells[PREFIX + "dfrtp_1"]
    kit_ff = kit[cell.name]["ff"]
    assert cell.ff.state == ("IQ", "IQ_N")
    for key in ("clocked_on", "next_state", "clear"):
        ours = getattr(cell.ff, key)
        theirs = parse_function(kit_ff[key])
        assert equivalent(ours, theirs, ours.variables() | theirs.variables()), key
    assert cell.ff.preset is None and "preset" not in kit_ff
    assert cell.pins["CLK"].clock


def test_senses_match_kit(cells, arcs, kit):
    for name, cell in cells.items():
        kit_senses = {}
        for pin_name, kit_pin in kit[name]["pins"].items():
            if kit_pin["direction"] != "output":
                continue
            for timing in kit_pin["timing"]:
                key = (timing["related_pin"], pin_name, timing.get("timing_type", "combinational"))
                kit_senses.setdefault(key, set()).add(timing["timing_sense"])

        # Every kit output arc is either derived or listed as not built
        derived = {(arc.related_pin, arc.pin, arc.timing_type) for arc in arcs[name]}
        listed = set(unmodelled_arcs(cell))
        assert not derived & listed, name
        assert derived | listed == set(kit_senses), name

        # one derived arc for each kit group's sense (mux2_4 S has two)
        for key in derived:
            senses = {arc.timing_sense for arc in arcs[name] if (arc.related_pin, arc.pin, arc.timing_type) == key}
            print(f"{name} {key[0]}->{key[1]} {key[2]}: derived {sorted(senses)}, kit {sorted(kit_senses[key])}")
            assert senses == kit_senses[key], (name, key)


def test_sensitisation_senses_within_kit_groups(cells, arcs, kit):
    mux = kit[PREFIX + "mux2_4"]["pins"]["X"]["timing"]
    kit_senses = {timing["timing_sense"] for timing in mux if timing["related_pin"] == "S"}
    assert kit_senses == {"positive_unate", "negative_unate"}
    for arc in (arc for arc in arcs[PREFIX + "mux2_4"] if arc.related_pin == "S"):
        derived = {"positive_unate" if item.input_edge == item.output_edge else "negative_unate"
                   for item in arc.sensitisations}
        assert derived == {arc.timing_sense}


# Derived arcs per cell

def test_inv_2(arcs):
    cell_arcs = arcs[PREFIX + "inv_2"]
    assert len(cell_arcs) == 1
    arc = find(cell_arcs, "A")
    assert (arc.pin, arc.timing_sense) == ("Y", "negative_unate")
    assert sides(arc) == [()]
    edges = {(item.input_edge, item.output_edge) for item in arc.sensitisations}
    assert edges == {("rise", "fall"), ("fall", "rise")}
    assert arc.sensitisations[0].when() == ""


def test_nand3_1(arcs):
    cell_arcs = arcs[PREFIX + "nand3_1"]
    assert [arc.related_pin for arc in cell_arcs] == ["A", "B", "C"]
    for arc in cell_arcs:
        others = [name for name in "ABC" if name != arc.related_pin]
        assert arc.timing_sense == "negative_unate"
        assert sides(arc) == [tuple((name, 1) for name in others)]
        assert len(arc.sensitisations) == 2


def test_o21ai_2(arcs):
    cell_arcs = arcs[PREFIX + "o21ai_2"]
    b1 = find(cell_arcs, "B1")
    assert sides(b1) == [(("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0)), (("A1", 1), ("A2", 1))]
    assert sorted({item.when() for item in b1.sensitisations}) == ["!A1&A2", "A1&!A2", "A1&A2"]
    assert len(b1.sensitisations) == 6
    a1 = find(cell_arcs, "A1")
    assert sides(a1) == [(("A2", 0), ("B1", 1))]
    assert a1.sensitisations[0].when() == "!A2&B1"
    assert a1.sensitisations[0].sdf_cond() == "A2 == 1'b0 && B1 == 1'b1"
    assert all(arc.timing_sense == "negative_unate" for arc in cell_arcs)


def test_mux2_4(arcs):
    cell_arcs = arcs[PREFIX + "mux2_4"]
    select = [arc for arc in cell_arcs if arc.related_pin == "S"]
    assert [arc.timing_sense for arc in select] == ["positive_unate", "negative_unate"]
    assert [sides(arc) for arc in select] == [[(("A0", 0), ("A1", 1))], [(("A0", 1), ("A1", 0))]]
    rising = {item.side: item.output_edge for arc in select for item in arc.sensitisations
              if item.input_edge == "rise"}
    assert rising == {(("A0", 0), ("A1", 1)): "rise", (("A0", 1), ("A1", 0)): "fall"}
    a0 = find(cell_arcs, "A0")
    assert a0.timing_sense == "positive_unate"
    assert sides(a0) == [(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))]


def test_ebufn_2(arcs):
    cell_arcs = arcs[PREFIX + "ebufn_2"]
    assert [(arc.related_pin, arc.timing_type) for arc in cell_arcs] == [
        ("A", "combinational"), ("TE_B", "three_state_disable"), ("TE_B", "three_state_enable")]
    data = find(cell_arcs, "A")
    assert data.timing_sense == "positive_unate"
    assert sides(data) == [(("TE_B", 0),)]

    # TE_B falls to drive Z to the level of A
    enable = find(cell_arcs, "TE_B", "three_state_enable")
    assert enable.timing_sense == "negative_unate"
    assert {(item.side, item.input_edge, item.output_edge) for item in enable.sensitisations} == {
        ((("A", 0),), "fall", "fall"), ((("A", 1),), "fall", "rise")}

    # Driven 0 to Z uses the rise table, driven 1 to Z the fall table
    disable = find(cell_arcs, "TE_B", "three_state_disable")
    assert disable.timing_sense == "positive_unate"
    assert {(item.side, item.input_edge, item.output_edge) for item in disable.sensitisations} == {
        ((("A", 0),), "rise", "rise"), ((("A", 1),), "rise", "fall")}


def test_dfrtp_1(cells, arcs):
    cell_arcs = arcs[PREFIX + "dfrtp_1"]
    assert len(cell_arcs) == 1
    arc = cell_arcs[0]
    assert (arc.related_pin, arc.pin, arc.timing_type) == ("CLK", "Q", "rising_edge")
    assert arc.timing_sense == "non_unate"
    found = {item.side: (item.input_edge, item.output_edge) for item in arc.sensitisations}
    assert found == {
        (("D", 0), ("IQ", 1), ("RESET_B", 1)): ("rise", "fall"),
        (("D", 1), ("IQ", 0), ("RESET_B", 1)): ("rise", "rise"),
    }
    assert sorted(item.when() for item in arc.sensitisations) == ["!D&RESET_B", "D&RESET_B"]
    assert unmodelled_arcs(cells[arc.cell]) == [("RESET_B", "Q", "clear")]


def test_combinational_cells_list_nothing_unmodelled(cells):
    for name in CELL_NAMES[:-1]:
        assert unmodelled_arcs(cells[name]) == []


def test_arc_order_is_stable(cells, arcs):
    for name, cell in cells.items():
        again = derive_arcs(cell)
        assert again == arcs[name]
        keys = [(arc.pin, arc.related_pin, arc.timing_type) for arc in again]
        assert keys == sorted(keys)
        for arc in again:
            assert [item.side for item in arc.sensitisations] == sorted(
                item.side for item in arc.sensitisations)


def test_sensitisation_text():
    item = Sensitisation((("A1", 1), ("A2", 0), ("IQ", 1)), "rise", "fall", ("IQ",))
    assert item.when() == "A1&!A2"
    assert item.sdf_cond() == "A1 == 1'b1 && A2 == 1'b0"
    assert Sensitisation((), "rise", "fall").sdf_cond() == ""


# Function parser

def truth(text: str, names: str) -> list[int]:
    expr = parse_function(text)
    return [expr.evaluate(dict(zip(names, values)))
            for values in itertools.product((0, 1), repeat=len(names))]


def reference(function, count: int) -> list[int]:
    return [int(function(*values)) for values in itertools.product((0, 1), repeat=count)]


def test_parser_precedence():
    assert truth("A|B&C", "ABC") == reference(lambda a, b, c: a | (b & c), 3)
    assert truth("A&B|C", "ABC") == reference(lambda a, b, c: (a & b) | c, 3)
    assert truth("A^B&C", "ABC") == reference(lambda a, b, c: (a ^ b) & c, 3)
    assert truth("A&B^C", "ABC") == reference(lambda a, b, c: a & (b ^ c), 3)
    assert truth("!A^B", "AB") == reference(lambda a, b: (1 - a) ^ b, 2)
    assert truth("A+B*C", "ABC") == truth("A|B&C", "ABC")
    assert truth("(A|B)&C", "ABC") == reference(lambda a, b, c: (a | b) & c, 3)


def test_parser_not_spellings():
    assert truth("!A", "A") == truth("A'", "A") == [1, 0]
    assert truth("!(A&B)", "AB") == truth("(A&B)'", "AB") == [1, 1, 1, 0]
    assert truth("!!A", "A") == [0, 1]


def test_parser_constants():
    assert parse_function("1").evaluate({}) == 1
    assert parse_function("0").evaluate({}) == 0
    assert truth("A|1", "A") == [1, 1]
    assert truth("A&0", "A") == [0, 0]
    assert parse_function("A&1").variables() == {"A"}


def test_parser_variables():
    assert parse_function("(A0&!S) | (A1&S)").variables() == {"A0", "A1", "S"}


@pytest.mark.parametrize("text, position", [
    ("(A&B", 5),
    ("A&|B", 3),
    ("A)", 2),
    ("A B", 3),
    ("!", 2),
    ("A&2", 3),
    ("A$B", 2),
    ("", 1),
])
def test_parser_rejects_garbled(text, position):
    with pytest.raises(ExpressionError) as caught:
        parse_function(text)
    assert caught.value.position == position
    if text:
        assert f"character {position}" in str(caught.value)


def test_evaluate_needs_every_variable():
    with pytest.raises(ExpressionError, match="'B'"):
        parse_function("A&B").evaluate({"A": 1})


# Broken cells files

@pytest.mark.parametrize("name, expected", [
    ("missing_name", r"missing_name\.toml:7: cell 1: cell has no name"),
    ("unknown_direction",
     r"unknown_direction\.toml:10: cell 'bad_inv': pin 'A': unknown direction 'inptu'"),
    ("unknown_pin", r"unknown_pin\.toml:12: cell 'bad_nand': pin 'Y': .*unknown pin or state 'C'"),
    ("unknown_state",
     r"unknown_state\.toml:13: cell 'bad_dff': pin 'Q': .*unknown pin or state 'IQS'"),
    ("syntax_error", r"syntax_error\.toml:11: TOML syntax error"),
    ("unknown_key", r"unknown_key\.toml:11: cell 'bad_buf': pin 'X': unknown key 'funtion'"),
    ("garbled_function", r"garbled_function\.toml:12: cell 'bad_and': pin 'X': .*character 3"),
    ("no_function", r"no_function\.toml:11: cell 'bad_buf': pin 'X': output pin has no function"),
    ("ff_three_states", r"ff_three_states\.toml:9: cell 'bad_dff': ff state must be two"),
    ("storage_no_ff", r"storage_no_ff\.toml:9: cell 'bad_buf': storage is given on a cell without an ff"),
    ("storage_unknown_name", r"storage_unknown_name\.toml:10: cell 'bad_dff': storage of a_543 '!DD' names "
                             r"unknown pin or state 'DD'"),
    ("storage_on_pin", r"storage_on_pin\.toml:10: cell 'bad_dff': storage node 'Q' is a pin"),
])
def test_broken_cells_file_fails(name, expected):
    path = CASES / f"{name}.toml"
    print(f"loading {path}")
    with pytest.raises(CellsError) as caught:
        load_cells(path)
    assert str(path) in str(caught.value)
    assert re.search(expected, str(caught.value)), str(caught.value)


def test_missing_cells_file_fails(tmp_path):
    path = tmp_path / "nokit_cells.toml"
    with pytest.raises(CellsError, match="not found") as caught:
        load_cells(path)
    assert str(path) in str(caught.value)


# Stored state of the flop

@pytest.mark.parametrize("d, state, master, slave", [(0, 1, 1.8, 1.8), (1, 0, 0.0, 0.0), (1, 1, 0.0, 1.8)])
def test_dfrtp_1_stored_levels(cells, d, state, master, slave):
    cell = cells[PREFIX + "dfrtp_1"]
    side = (("D", d), ("IQ", state), ("RESET_B", 1))
    assert cell.stored_levels(side, 1.8) == {"a_543": master, "a_1108": slave}


def test_stored_levels_need_a_state_in_the_side(cells):
    assert cells[PREFIX + "dfrtp_1"].stored_levels((("D", 1), ("RESET_B", 1)), 1.8) == {}
    assert cells[PREFIX + "inv_2"].stored_levels((("A", 1),), 1.8) == {}
