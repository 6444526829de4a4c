# Designs: mapping onto the written cells, report parsers, worst paths and the flow

import json
import shutil
from pathlib import Path

import pytest

from kopath.designs import flow
from kopath.designs.flow import FlowError, path_arguments, run_design, tool_messages
from kopath.designs.mapping import MappingError, library_mapping, synthesize
from kopath.designs.reports import (UNCONSTRAINED, PathRecord, ReportError, build_records, read_dcalc,
                                    read_json_paths, read_text_paths, read_units, worst_paths)
from kopath.designs.spef import SpefError, read_spef, stage_load
from kopath.kit import KitError
from kopath.liberty.read import read_liberty

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "kopath__tt_025C_1v80.lib"
FIXTURES = ROOT / "tests" / "fixtures" / "sta" / "regbus"
DESIGNS = ROOT / "designs"
CELLS = ROOT / "cells"
INV2, NAND3, O21AI, MUX2 = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__o21ai_2",
                            "sky130_fd_sc_hd__mux2_4")
EBUFN, DFRTP = "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__dfrtp_1"
RESOLUTION = 1.01e-14


def without_cell(text, cell):
    """A Liberty's text with one cell group removed."""
    start = text.index(f'cell ("{cell}")')
    depth, position = 0, text.index("{", start)
    while True:
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                break
        position += 1
    return text[:start] + text[position + 1:]


def library_without(tmp_path, *cells):
    text = LIBERTY.read_text()
    for cell in cells:
        text = without_cell(text, cell)
    path = tmp_path / "lib" / LIBERTY.name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def fixture_copy(tmp_path, name):
    path = tmp_path / name
    shutil.copy(FIXTURES / name, path)
    return path


def regbus_records():
    units = read_units(FIXTURES / "units.txt")
    dcalc = read_dcalc(FIXTURES / "dcalc.txt", 1e-9, 1e-12)
    records = []
    for stem in ("checks", "unconstrained"):
        text, data = FIXTURES / f"{stem}.txt", FIXTURES / f"{stem}.json"
        records += build_records("regbus", read_text_paths(text, units), read_json_paths(data), dcalc,
                                 (text, data, FIXTURES / "dcalc.txt"), RESOLUTION)
    return records


def record(endpoint, slack, startpoint="a", constrained=True):
    return PathRecord("test", startpoint, endpoint, "rise", "clk", constrained, None, slack, 1e-9, None, [], [])


# Liberty cells and gate types of the written Liberty

def test_liberty_pins_in_farads_and_garbled_values(tmp_path):
    library = read_liberty(LIBERTY)
    assert library.time_unit == 1e-9 and library.capacitance_unit == 1e-12
    assert library.cells[INV2].pins["A"].capacitance == pytest.approx(0.004111736e-12, rel=1e-12, abs=0)
    assert library.cells[DFRTP].flip_flop["next_state"] == "D"
    text = LIBERTY.read_text()
    line = text[:text.index("capacitance : 0.004111736;")].count("\n") + 1
    path = tmp_path / "bad.lib"
    path.write_text(text.replace("capacitance : 0.004111736;", "capacitance : 0.0041x;", 1))
    with pytest.raises(KitError, match=rf"bad.lib:{line}: capacitance is not a number"):
        read_liberty(path)
    with pytest.raises(KitError, match="does not exist"):
        read_liberty(tmp_path / "none.lib")
    path.write_text(text.replace('time_unit : "1ns";', 'time_unit : "1ms";', 1))
    assert read_liberty(path).time_unit == 1e-3
    path.write_text(text.replace('time_unit : "1ns";', 'time_unit : "1 nsec";', 1))
    with pytest.raises(KitError, match="cannot parse unit"):
        read_liberty(path)


def test_gate_types_of_the_written_cells():
    mapping = library_mapping(read_liberty(LIBERTY))
    print(f"  gates {mapping.gate_list}, three-state {mapping.three_state.cell}, flops {mapping.flip_flops}")
    assert sorted(mapping.gates) == ["MUX", "NAND", "NOT", "OAI3"]
    assert mapping.gates["NOT"].cell == INV2
    assert mapping.gates["NAND"].cell == NAND3
    assert dict(mapping.gates["NAND"].pins) == {"A": "A", "B": "B", "C": "1'b1"}
    assert dict(mapping.gates["OAI3"].pins) == {"A1": "A", "A2": "B", "B1": "C"}
    assert dict(mapping.gates["MUX"].pins) == {"A0": "A", "A1": "B", "S": "S"}
    assert mapping.three_state.cell == EBUFN and mapping.three_state.enable_inverted
    assert mapping.flip_flops == [DFRTP]


def test_oai_gives_no_nand_or_nor_with_an_input_tied(tmp_path):
    # Without nand3_1, o21ai_2 is a NAND with A2 low and a NOR with B1 high, neither at the level that widens a gate
    mapping = library_mapping(read_liberty(library_without(tmp_path, NAND3)))
    print(f"  gates without nand3_1: {mapping.gate_list}")
    assert "NAND" not in mapping.gates and "NOR" not in mapping.gates
    assert NAND3 not in mapping.cells


def test_mapping_leaves_a_missing_cell_out(tmp_path):
    library = read_liberty(library_without(tmp_path, MUX2))
    counts = synthesize(DESIGNS / "muxtree" / "muxtree.v", "muxtree", library, tmp_path / "muxtree")
    print(f"  muxtree without mux2_4: {counts}")
    assert MUX2 not in counts and counts
    assert set(counts) <= set(library.cells)
    assert MUX2 not in (tmp_path / "muxtree" / "muxtree.v").read_text()


def test_mapping_with_every_cell(tmp_path):
    library = read_liberty(LIBERTY)
    used = set()
    for name in ("adder4", "muxtree", "regbus"):
        counts = synthesize(DESIGNS / name / f"{name}.v", name, library, tmp_path / name)
        print(f"  {name}: {counts}")
        assert set(counts) <= set(library.cells)
        assert sum(counts.values()) < 300
        used |= set(counts)
    assert used == set(library.cells)
    assert MUX2 in counts and EBUFN in counts and DFRTP in counts


def test_design_that_needs_a_missing_cell_fails(tmp_path):
    library = read_liberty(library_without(tmp_path, EBUFN))
    with pytest.raises(MappingError) as caught:
        synthesize(DESIGNS / "regbus" / "regbus.v", "regbus", library, tmp_path / "regbus")
    print(f"  {caught.value}")
    assert "$_TBUF_" in str(caught.value) and "regbus" in str(caught.value)


# Worst paths

def test_worst_paths_take_the_least_slack_in_either_order():
    low, high = record("x", 1e-10), record("y", 2e-10)
    assert [path.endpoint for path in worst_paths([low, high], 1)] == ["x"]
    assert [path.endpoint for path in worst_paths([high, low], 1)] == ["x"]
    assert [path.endpoint for path in worst_paths([high, low], 2)] == ["x", "y"]


def test_worst_paths_order_a_tie_by_endpoint_then_startpoint():
    first, second, third = record("b", 1e-10, "s2"), record("a", 1e-10, "s9"), record("b", 1e-10, "s1")
    ordered = worst_paths([first, second, third], 3)
    assert [(path.endpoint, path.startpoint) for path in ordered] == [("a", "s9"), ("b", "s1"), ("b", "s2")]
    ordered = worst_paths([third, second, first], 3)
    assert [(path.endpoint, path.startpoint) for path in ordered] == [("a", "s9"), ("b", "s1"), ("b", "s2")]


def test_worst_paths_leave_unconstrained_paths_out():
    paths = [record("d", None, constrained=False), record("y", 3e-10)]
    assert [path.endpoint for path in worst_paths(paths, 2)] == ["y"]


def test_negative_slack_is_worse_than_positive():
    assert worst_paths([record("p", 1e-12), record("n", -1e-12)], 1)[0].endpoint == "n"


# Report parsers on captured reports

def test_units_of_the_text_reports(tmp_path):
    units = read_units(FIXTURES / "units.txt")
    assert units["time"] == 1e-9 and units["capacitance"] == 1e-12
    other = tmp_path / "units.txt"
    other.write_text(" time 1ps\n capacitance 1fF\n")
    assert read_units(other) == {"time": 1e-12, "capacitance": 1e-15}


def test_units_missing_or_garbled(tmp_path):
    path = tmp_path / "units.txt"
    path.write_text(" time 1ns\n")
    with pytest.raises(ReportError, match="no capacitance unit"):
        read_units(path)
    path.write_text(" time 1ns\n capacitance one pF\n")
    with pytest.raises(ReportError, match=r"units.txt:2: unparsed"):
        read_units(path)
    with pytest.raises(ReportError, match="cannot be read"):
        read_units(tmp_path / "none.txt")


def test_text_paths_in_seconds_with_an_edge_per_pin():
    paths = read_text_paths(FIXTURES / "checks.txt", read_units(FIXTURES / "units.txt"))
    worst = paths[0]
    print(f"  {len(paths)} paths, first {worst.startpoint} -> {worst.endpoint} slack {worst.slack}")
    assert len(paths) == 8
    assert (worst.startpoint, worst.endpoint, worst.group) == ("_89_", "bus[3]", "clk")
    assert worst.slack == pytest.approx(1.23259e-9, rel=1e-12, abs=0)
    assert worst.arrival == pytest.approx(0.56741e-9, rel=1e-12, abs=0)
    assert [(point.pin, point.edge) for point in worst.points] == [
        ("_89_/CLK", "rise"), ("_89_/Q", "rise"), ("_84_/A", "rise"), ("_84_/Y", "fall"),
        ("_90_/TE_B", "fall"), ("_90_/Z", "rise"), ("bus[3]", "rise")]
    assert worst.points[3].load == pytest.approx(0.00367e-12, rel=1e-12, abs=0)
    assert worst.points[3].delay == pytest.approx(0.04177e-9, rel=1e-12, abs=0)


def test_json_paths_in_seconds():
    checks = read_json_paths(FIXTURES / "checks.json")
    assert len(checks) == 8
    assert checks[0]["endpoint"] == "bus[3]"
    assert checks[0]["slack"] == pytest.approx(1.233e-9, rel=1e-12, abs=0)
    several = read_json_paths(FIXTURES / "unconstrained.json")
    assert len(several) == 10 and all(check["type"] == "unconstrained" for check in several)


def test_dcalc_in_the_library_unit():
    stages = read_dcalc(FIXTURES / "dcalc.txt", 1e-9, 1e-12)
    arcs = stages[("_89_/CLK", "_89_/Q")]
    rise = [arc for arc in arcs if arc.to_edge == "rise"][0]
    assert (rise.cell, rise.arc_type, rise.from_edge) == (DFRTP, "Reg Clk to Q", "rise")
    assert rise.delay == pytest.approx(0.33126e-9, rel=1e-12, abs=0)
    assert rise.slew == pytest.approx(0.21672e-9, rel=1e-12, abs=0)
    assert rise.driver_slew == pytest.approx(0.21508e-9, rel=1e-12, abs=0)

    # The same text in a picosecond library
    picoseconds = read_dcalc(FIXTURES / "dcalc.txt", 1e-12, 1e-15)
    assert [arc for arc in picoseconds[("_89_/CLK", "_89_/Q")] if arc.to_edge == "rise"][0].delay == \
        pytest.approx(0.33126e-12, rel=1e-12, abs=0)

    # Three-state transitions by the edge Z takes
    enable = [arc for arc in stages[("_90_/TE_B", "_90_/Z")] if arc.arc_type == "tristate enable"]
    assert {arc.to_transition: arc.to_edge for arc in enable} == {"Z1": "rise", "Z0": "fall"}


def garble(tmp_path, name, line, text):
    path = fixture_copy(tmp_path, name)
    lines = path.read_text().splitlines()
    lines[line - 1] = text
    path.write_text("\n".join(lines) + "\n")
    return path


def test_garbled_text_line_fails_with_its_line(tmp_path):
    path = garble(tmp_path, "checks.txt", 13, "   0.00367    0.0402x    0.04177    0.37330 v _84_/Y (sky130_fd_sc_hd__inv_2)")
    with pytest.raises(ReportError) as caught:
        read_text_paths(path, read_units(FIXTURES / "units.txt"))
    print(f"  {caught.value}")
    assert f"{path}:13:" in str(caught.value)


def test_cut_short_text_report_fails(tmp_path):
    path = fixture_copy(tmp_path, "checks.txt")
    path.write_text("\n".join(path.read_text().splitlines()[:14]) + "\n")
    with pytest.raises(ReportError, match="cut short"):
        read_text_paths(path, read_units(FIXTURES / "units.txt"))


def test_garbled_dcalc_line_fails_with_its_line(tmp_path):
    lines = (FIXTURES / "dcalc.txt").read_text().splitlines()
    number = next(index for index, line in enumerate(lines, 1) if line.startswith("Delay = "))
    path = garble(tmp_path, "dcalc.txt", number, "Delay = 0.3x126")
    with pytest.raises(ReportError, match=rf"dcalc.txt:{number}: not a number"):
        read_dcalc(path, 1e-9, 1e-12)
    cut = fixture_copy(tmp_path, "dcalc.txt")
    cut.write_text("\n".join(lines[:number]) + "\n")
    with pytest.raises(ReportError, match="cut short"):
        read_dcalc(cut, 1e-9, 1e-12)


def test_garbled_json_fails_with_its_line(tmp_path):
    path = garble(tmp_path, "checks.json", 20, '      "arrival": 2.0e-10,,')
    with pytest.raises(ReportError, match=r"checks.json:20: garbled JSON"):
        read_json_paths(path)


# Records

def test_records_of_regbus():
    records = regbus_records()
    constrained = [path for path in records if path.constrained]
    unconstrained = [path for path in records if not path.constrained]
    print(f"  {len(constrained)} constrained, {len(unconstrained)} unconstrained")
    assert len(constrained) == 8 and len(unconstrained) == 10
    assert all(path.reason == UNCONSTRAINED and path.slack is None for path in unconstrained)
    assert {path.endpoint.split("/")[1] for path in unconstrained} == {"D", "RESET_B"}
    worst = worst_paths(records, 1)[0]
    assert [(stage.cell, stage.from_pin, stage.to_pin, stage.from_edge, stage.to_edge, stage.arc_type)
            for stage in worst.stages] == [
        (DFRTP, "CLK", "Q", "rise", "rise", "Reg Clk to Q"),
        (INV2, "A", "Y", "rise", "fall", "combinational"),
        (EBUFN, "TE_B", "Z", "fall", "rise", "tristate enable")]

    # The stages and the wires into them, and the last wire to bus[3] (0.00059 ns in the text)
    assert sum(stage.delay + stage.wire_delay for stage in worst.stages) + 0.00059e-9 == \
        pytest.approx(worst.arrival, rel=0, abs=3e-14)


def test_stage_delay_must_be_one_of_the_delay_calculator(tmp_path):
    units = read_units(FIXTURES / "units.txt")
    path = garble(tmp_path, "checks.txt", 13, "   0.00367    0.04020    0.04277    0.37330 v _84_/Y (sky130_fd_sc_hd__inv_2)")
    with pytest.raises(ReportError, match="delay calculation gives"):
        build_records("regbus", read_text_paths(path, units), read_json_paths(FIXTURES / "checks.json"),
                      read_dcalc(FIXTURES / "dcalc.txt", 1e-9, 1e-12), (path, FIXTURES / "checks.json", "d"),
                      RESOLUTION)


def test_text_and_json_must_agree_on_arrival(tmp_path):
    # A text report read in picoseconds puts every arrival a thousand times early
    units = read_units(FIXTURES / "units.txt")
    units["time"] = 1e-12
    with pytest.raises(ReportError, match="in the text and"):
        build_records("regbus", read_text_paths(FIXTURES / "checks.txt", units),
                      read_json_paths(FIXTURES / "checks.json"), read_dcalc(FIXTURES / "dcalc.txt", 1e-12, 1e-15),
                      (FIXTURES / "checks.txt", FIXTURES / "checks.json", "d"), 1.01e-17)


def test_stage_load_against_spef_and_pin_capacitance():
    # _84_/Y drives net _37_ into _90_/TE_B, whose edge falls: by hand from regbus.spef and the Liberty,
    # 0.000347508 pF of wire and TE_B's fall_capacitance of 0.003324626 pF make 3.672134 fF
    worst = worst_paths(regbus_records(), 1)[0]
    inverter = worst.stages[1]
    assert inverter.instance == "_84_"
    assert inverter.load == pytest.approx(3.672134e-15, rel=2e-3, abs=0)
    spef = read_spef(FIXTURES / "regbus.spef")
    assert spef.nets["_37_"].total == pytest.approx(0.000347508e-12, rel=1e-9, abs=0)
    pin = read_liberty(LIBERTY).cells[EBUFN].pins["TE_B"]
    assert pin.fall_capacitance == pytest.approx(0.003324626e-12, rel=1e-9, abs=0)
    load = stage_load(spef, "_37_", [("_90_/TE_B", pin.fall_capacitance)])
    assert load == pytest.approx(inverter.load, rel=2e-3, abs=0)
    assert load != pytest.approx(stage_load(spef, "_37_", [("_90_/TE_B", pin.rise_capacitance)]), rel=2e-3, abs=0)
    with pytest.raises(SpefError, match="no net _999_"):
        stage_load(spef, "_999_", [])


def test_spef_garbled_or_cut_short(tmp_path):
    text = (FIXTURES / "regbus.spef").read_text().splitlines()
    number = next(index for index, line in enumerate(text, 1) if line.startswith("*CAP")) + 1
    bad = list(text)
    bad[number - 1] = "1 _000_:0 0.0x1"
    path = tmp_path / "bad.spef"
    path.write_text("\n".join(bad) + "\n")
    with pytest.raises(SpefError, match=rf"bad.spef:{number}: not a number"):
        read_spef(path)
    cut = tmp_path / "cut.spef"
    cut.write_text("\n".join(text[:number + 1]) + "\n")
    with pytest.raises(SpefError, match="has no \\*END"):
        read_spef(cut)


# Driver and flow

def test_path_arguments_name_every_pin_and_edge():
    worst = worst_paths(regbus_records(), 1)[0]
    arguments = path_arguments(worst)
    print(f"  {arguments}")
    assert arguments.startswith("-path_delay max -rise_from {_89_/CLK} -rise_through {_89_/Q}")
    assert arguments.endswith("-fall_through {_90_/TE_B} -rise_through {_90_/Z} -rise_to {bus[3]}")


def test_tool_messages_find_warnings(tmp_path):
    log = tmp_path / "tool.log"
    log.write_text("kopath: design read\nWarning: lib.lib line 3, unknown attribute.\n[WARNING GPL-0001] x\n")
    assert [number for number, _ in tool_messages(log)] == [2, 3]
    log.write_text("kopath: design read\nkopath: report done\n")
    assert tool_messages(log) == []
    with pytest.raises(FlowError, match="cannot be read"):
        tool_messages(tmp_path / "none.log")


def test_sta_fails_on_a_warning_while_reading(tmp_path):
    # inv_2's function names a pin the cell lacks, which OpenSTA reads with a warning
    text = LIBERTY.read_text().replace('function : "!A";', 'function : "!Q";', 1)
    liberty = tmp_path / "lib" / LIBERTY.name
    liberty.parent.mkdir()
    liberty.write_text(text)
    values = {"LIBERTY": liberty, "NETLIST": FIXTURES / "regbus.v", "TOP": "regbus",
              "SDC": DESIGNS / "regbus" / "regbus.sdc", "SPEF": FIXTURES / "regbus.spef", "OUT": tmp_path,
              "SDF": tmp_path / "regbus.sdf", "PATH_COUNT": 2, "ENDPOINT_PATH_COUNT": 1,
              "DIGITS": flow.DIGITS}
    with pytest.raises(FlowError) as caught:
        flow._sta("report", values, tmp_path / "report.log", "regbus: sta")
    print(f"  {caught.value}")
    assert "Warning" in str(caught.value) and "report.log" in str(caught.value)

    # The same run on the written Liberty is silent
    values["LIBERTY"] = LIBERTY
    assert flow._sta("report", values, tmp_path / "report.log", "regbus: sta") == 0


def test_garbled_sdf_fails_the_read_back(adder4, tmp_path):
    build, _ = adder4
    folder = build / "designs" / "adder4"
    sdf = tmp_path / "adder4.sdf"
    text = (folder / "sta" / "adder4.sdf").read_text()
    sdf.write_text(text[:len(text) // 2])
    values = {"LIBERTY": LIBERTY, "NETLIST": folder / "synth" / "adder4.v", "TOP": "adder4",
              "SDC": DESIGNS / "adder4" / "adder4.sdc", "SPEF": folder / "place" / "adder4.spef", "OUT": tmp_path,
              "SDF": sdf}
    with pytest.raises(FlowError) as caught:
        flow._sta("readback", values, tmp_path / "readback.log", "adder4: SDF and SPEF read back")
    print(f"  {caught.value}")
    assert "readback.log" in str(caught.value)

    # The whole file reads back silently
    values["SDF"] = folder / "sta" / "adder4.sdf"
    assert flow._sta("readback", values, tmp_path / "readback.log", "adder4: SDF and SPEF read back") == 0


def test_placement_without_flow_home_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow.platform_files()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError, match="sky130_fd_sc_hd.tlef, which does not exist"):
        flow.platform_files()


@pytest.fixture(scope="module")
def adder4(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return build, run_design("adder4", DESIGNS, LIBERTY, build, CELLS, ROOT / "signoff" / "pending")


def test_design_flow_writes_records_decks_and_sdf(adder4):
    build, result = adder4
    folder = build / "designs" / "adder4"
    assert result.timed and set(result.cells) <= {INV2, NAND3, O21AI}
    assert (folder / "sta" / "adder4.sdf").stat().st_size > 0
    assert (folder / "place" / "adder4.spef").stat().st_size > 0
    saved = json.loads((folder / "paths.json").read_text())
    assert len(saved["records"]) == len(result.records) >= flow.DECK_COUNT
    slacks = [record.slack for record in result.worst]
    assert slacks == sorted(slacks)
    for deck in result.decks:
        text = Path(deck.deck).read_text()
        assert deck.writer == "write_path_spice"
        assert f'.include "{(CELLS / (NAND3 + ".spice")).resolve()}"' in text and "_1.subckt" not in text


def test_untimed_design_needs_its_pending_row(tmp_path):
    liberty = library_without(tmp_path, EBUFN)
    pending = tmp_path / "pending"
    pending.write_text("todo:x  a row of another part\n")
    with pytest.raises(FlowError, match="untimed:regbus"):
        run_design("regbus", DESIGNS, liberty, tmp_path / "build", CELLS, pending)
    pending.write_text("untimed:regbus  needs ebufn_2, which this library lacks\n")
    result = run_design("regbus", DESIGNS, liberty, tmp_path / "build", CELLS, pending)
    assert not result.timed and "$_TBUF_" in result.reason
    pending.write_text("untimed:adder4  a stale row\n")
    with pytest.raises(FlowError, match="must be removed"):
        run_design("adder4", DESIGNS, LIBERTY, tmp_path / "build", CELLS, pending)


def test_stage_delay_one_digit_off_passes_and_two_fail(tmp_path):
    units = read_units(FIXTURES / "units.txt")
    dcalc = read_dcalc(FIXTURES / "dcalc.txt", 1e-9, 1e-12)
    for delay, passes in (("0.04178", True), ("0.04179", False)):
        path = garble(tmp_path, "checks.txt", 13,
                      f"   0.00367    0.04020    {delay}    0.37330 v _84_/Y (sky130_fd_sc_hd__inv_2)")
        arguments = ("regbus", read_text_paths(path, units), read_json_paths(FIXTURES / "checks.json"), dcalc,
                     (path, FIXTURES / "checks.json", "d"), RESOLUTION)
        if passes:
            build_records(*arguments)
        else:
            with pytest.raises(ReportError, match="delay calculation gives"):
                build_records(*arguments)


def test_json_arrival_just_inside_and_just_past_its_digits(tmp_path):
    # _84_/Y is at 0.37330 ns in the text; the JSON's four digits allow 5e-4 of its value and one text digit
    units = read_units(FIXTURES / "units.txt")
    dcalc = read_dcalc(FIXTURES / "dcalc.txt", 1e-9, 1e-12)
    text = FIXTURES / "checks.json"
    for value, passes in (("3.7349e-10", True), ("3.7351e-10", False), ("3.7311e-10", True), ("3.7309e-10", False)):
        path = tmp_path / "checks.json"
        path.write_text(text.read_text().replace('"arrival": 3.733e-10', f'"arrival": {value}', 1))
        assert path.read_text() != text.read_text()
        arguments = ("regbus", read_text_paths(FIXTURES / "checks.txt", units), read_json_paths(path), dcalc,
                     (FIXTURES / "checks.txt", path, "d"), RESOLUTION)
        if passes:
            build_records(*arguments)
        else:
            with pytest.raises(ReportError, match="_84_/Y"):
                build_records(*arguments)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(ReportError, match="cannot be read"):
        read_json_paths(tmp_path / "checks.json")
    with pytest.raises(ReportError, match="cannot be read"):
        read_dcalc(tmp_path / "dcalc.txt", 1e-9, 1e-12)
    with pytest.raises(ReportError, match="cannot be read"):
        read_text_paths(tmp_path / "checks.txt", {"time": 1e-9, "capacitance": 1e-12})
    with pytest.raises(SpefError, match="cannot be read"):
        read_spef(tmp_path / "none.spef")


def test_text_and_json_must_hold_the_same_paths(tmp_path):
    units = read_units(FIXTURES / "units.txt")
    checks = read_json_paths(FIXTURES / "checks.json")
    dcalc = read_dcalc(FIXTURES / "dcalc.txt", 1e-9, 1e-12)
    paths = read_text_paths(FIXTURES / "checks.txt", units)
    with pytest.raises(ReportError, match="7 paths against 8"):
        build_records("regbus", paths[:7], checks, dcalc, (FIXTURES / "checks.txt", "j", "d"), RESOLUTION)
    with pytest.raises(ReportError, match="is _89_/Q -> bus"):
        build_records("regbus", paths[1:] + paths[:1], checks, dcalc, (FIXTURES / "checks.txt", "j", "d"),
                      RESOLUTION)
