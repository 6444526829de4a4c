# Path truth: decks, side states, loads, ngspice runs, records and the path gate

import json
from dataclasses import replace
from pathlib import Path

import pytest

from kopath import cells as cellfile
from kopath import kit
from kopath.checks.common import CheckError
from kopath.checks.paths import PATH_SHARE, check_paths, gate_paths, read_records
from kopath.designs import flow
from kopath.designs.flow import DCALC_AGREEMENT
from kopath.designs.reports import (ReportError, Stage, build_records, read_dcalc, read_json_paths, read_text_paths,
                                    read_units)
from kopath.designs.spef import read_spef
from kopath.designs.verilog import VerilogError, read_netlist
from kopath.liberty.read import LibertyTable, read_liberty, read_timing
from kopath.netlist import read_subckt
from kopath.ngspice import NgspiceError, run_deck
from kopath.paths import correlation
from kopath.paths.deck import DeckError, StageLoad, complete_receivers, mend, own_deck, read_path_spice
from kopath.paths.sensitise import SensitiseError, timed_sensitisation
from kopath.paths.study import StudyError, key_text, path_key, port_loads, read_path_list, write_records
from kopath.paths.truth import RAMP_START, check_loads, run_truth, stage_timing
from kopath.rawfile import RawError
from kopath.transient import Run, session_deck

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "kopath__tt_025C_1v80.lib"
FIXTURES = ROOT / "tests" / "fixtures" / "paths"

# regbus's netlist and SPEF are those of the report fixtures of the design work
REGBUS = ROOT / "tests" / "fixtures" / "sta" / "regbus"
CELLS = ROOT / "cells"
HEADER = kit.read_header(kit.kit_paths().liberty)
CELL_TABLE = cellfile.load_cells(CELLS / "cells.toml")
O21AI, MUX2, DFRTP = "sky130_fd_sc_hd__o21ai_2", "sky130_fd_sc_hd__mux2_4", "sky130_fd_sc_hd__dfrtp_1"


@pytest.fixture(scope="module")
def library():
    return read_liberty(LIBERTY), read_timing(LIBERTY)


def cell_ports():
    return {cell: read_subckt(CELLS / f"{cell}.spice", cell).ports for cell in CELL_TABLE
            if (CELLS / f"{cell}.spice").is_file()}


def cell_files(names):
    return [str(CELLS / f"{name}.spice") for name in names]


def records_of(design):
    folder = FIXTURES / design
    units = read_units(folder / "units.txt")
    dcalc = read_dcalc(folder / "dcalc.txt", 1e-9, 1e-12)
    found = []
    for stem in ("checks", "unconstrained"):
        text, data = folder / f"{stem}.txt", folder / f"{stem}.json"
        if text.exists():
            found += build_records(design, read_text_paths(text, units), read_json_paths(data), dcalc,
                                   (text, data, folder / "dcalc.txt"), DCALC_AGREEMENT * 1e-9)
    return found


def worst_record(design):
    return flow.worst_paths(records_of(design), 1)[0]


def design_loads(design):
    netlist = read_netlist((REGBUS if design == "regbus" else FIXTURES / design) / f"{design}.v", design)
    return netlist, port_loads(FIXTURES / design / f"{design}.sdc", netlist.outputs, 1e-12)


def mended_deck(design, library, text=None):
    liberty, timing = library
    record = worst_record(design)
    timed = stage_timing(record, timing, CELL_TABLE, liberty)
    deck_file = FIXTURES / design / "path1_1.sp"
    deck = read_path_spice(text or deck_file.read_text(), str(deck_file), cell_ports())
    _, loads = design_loads(design)
    return record, deck, timed, mend(deck, record, timed, CELL_TABLE, HEADER, loads, RAMP_START,
                                     record.stages[0].input_slew)


# The mended deck

def test_mended_deck_holds_port_load_temperature_safe_names_and_measures(library):
    record, deck, _, mended = mended_deck("adder4", library)
    print(f"paths: adder4 worst path mended, {len(deck.stages)} stages, {mended.loops} self loops dropped")
    assert "cport_sum_3_ sum_3_ 0 5e-15" in mended.circuit
    elements = [line for line in mended.circuit.splitlines() if line and not line.startswith("*")]
    assert not any(character in line for line in elements for character in "[]/:")
    delays = [measure for measure in mended.measures if measure.name.endswith("_delay")
              and measure.name.startswith("stage")]
    slews = [measure for measure in mended.measures if measure.name.endswith("_slew")]
    assert len(delays) == len(slews) == len(record.stages) == 11
    assert mended.joins == 0 and mended.loops == 11
    text = session_deck("test", mended.circuit, [Run("test", 1e-9, 2e-12, mended.measures, [])], "t.raw", [])
    assert f".temp {HEADER.nom_temperature:g}" in text
    assert text.count("meas tran stage") == 22


def test_join_resistor_becomes_a_zero_volt_source(library):
    deck_file = FIXTURES / "adder4" / "path1_1.sp"
    text = deck_file.read_text().replace("R1 _012_:0 _012_:3 3.902e-01", "R1 _012_:0 _012_:3 1.000e-04")
    _, _, _, mended = mended_deck("adder4", library, text)
    assert mended.joins == 1
    assert "vjoins2_1 s2__012__0 s2__012__3 0" in mended.circuit
    assert "rs2_1 " not in mended.circuit


def test_garbled_deck_line_fails_with_file_and_line(library):
    deck_file = FIXTURES / "adder4" / "path1_1.sp"
    text = deck_file.read_text().replace("R1 _012_:0 _012_:3 3.902e-01", "R1 _012_:0 _012_:3 fast")
    with pytest.raises(DeckError, match=r"path1_1\.sp:\d+: not a number: 'fast'"):
        read_path_spice(text, str(deck_file), cell_ports())


# Side states

def test_mux_select_stage_gets_the_edge_the_path_has(library):
    record, deck, timed, mended = mended_deck("muxtree", library)
    first = deck.stages[0]
    assert record.stages[0].from_pin == "S" and record.stages[0].to_edge == "fall"

    # write_path_spice's levels give X rising; the timed state gives X falling
    function = CELL_TABLE[MUX2].pins["X"].function
    written = {pin: int(volts > 0.9) for pin, volts in
               read_path_spice((FIXTURES / "muxtree" / "path1_1.sp").read_text(), "deck",
                               cell_ports()).stages[0].gate.levels.items() if pin in ("A0", "A1")}
    assert function.evaluate({**written, "S": 1}) > function.evaluate({**written, "S": 0})
    assert timed[0].levels() == {"A0": 1, "A1": 0}
    assert first.gate.levels["A0"] == pytest.approx(1.8) and first.gate.levels["A1"] == 0


def o21ai_b1_stage(liberty, timing, when):
    group = next(group for group in timing[O21AI] if group.related_pin == "B1" and group.when == when)
    slew, load = 0.0731e-9, 0.00613e-12
    delay = group.tables["cell_fall"].lookup(slew, load)
    return Stage("_1_", O21AI, "B1", "Y", "rise", "fall", "combinational", delay, 50e-12, load,
                              slew, 0.0, [delay], "negative_unate", slew, load, delay)


def test_o21ai_stage_takes_its_timed_when_group_not_the_first(library):
    liberty, timing = library
    stage = o21ai_b1_stage(liberty, timing, "A1&A2")
    timed = timed_sensitisation(stage, timing[O21AI], CELL_TABLE[O21AI], 1e-9, 1e-12)
    assert timed.levels() == {"A1": 1, "A2": 1}
    assert timed.group == "when A1&A2"


def test_o21ai_default_group_is_read_as_its_slowest_state(library):
    liberty, timing = library
    default = next(group for group in timing[O21AI] if group.related_pin == "B1" and group.when is None)
    slew, load = 0.0731e-9, 0.00613e-12
    delay = default.tables["cell_fall"].lookup(slew, load)
    stage = replace(o21ai_b1_stage(liberty, timing, "A1&A2"), delay=delay, timed_delay=delay)
    timed = timed_sensitisation(stage, timing[O21AI], CELL_TABLE[O21AI], 1e-9, 1e-12)
    slowest = max((group for group in timing[O21AI] if group.related_pin == "B1" and group.when),
                  key=lambda group: group.tables["cell_fall"].lookup(slew, load))
    assert timed.text() == slowest.when
    assert "default" in timed.group


def test_two_groups_that_print_alike_are_ambiguous(library):
    liberty, timing = library
    groups = list(timing[O21AI])
    first = next(index for index, group in enumerate(groups) if group.when == "A1&A2")
    second = next(index for index, group in enumerate(groups) if group.when == "!A1&A2")
    groups[second] = replace(groups[second], tables=groups[first].tables)
    stage = o21ai_b1_stage(liberty, timing, "A1&A2")
    with pytest.raises(SensitiseError, match="ambiguous side state"):
        timed_sensitisation(stage, groups, CELL_TABLE[O21AI], 1e-9, 1e-12)


def test_delay_no_group_gives_fails_with_the_stage(library):
    liberty, timing = library
    stage = o21ai_b1_stage(liberty, timing, "A1&A2")
    stage = replace(stage, timed_delay=stage.timed_delay * 1.01)
    with pytest.raises(SensitiseError, match="_1_ B1 rise -> Y fall: no timing group gives"):
        timed_sensitisation(stage, timing[O21AI], CELL_TABLE[O21AI], 1e-9, 1e-12)


def test_side_state_with_the_wrong_output_edge_fails(library):
    # S rising through the positive select arc can only raise X, where this path has X falling
    liberty, timing = library
    stage = replace(worst_record("muxtree").stages[0], arc_sense="positive_unate")
    positive = next(group for group in timing[MUX2] if group.related_pin == "S"
                    and group.timing_sense == "positive_unate")
    stage = replace(stage, timed_delay=positive.tables["cell_fall"].lookup(stage.timed_slew, stage.timed_load))
    with pytest.raises(SensitiseError, match="_35_ S rise -> X fall: no side state of the arc gives fall at X"):
        timed_sensitisation(stage, timing[MUX2], CELL_TABLE[MUX2], 1e-9, 1e-12)


# Loads

def scaled_loads(record, stage_index, factor):
    stages = list(record.stages)
    stages[stage_index] = replace(stages[stage_index], load=stages[stage_index].load * factor)
    return replace(record, stages=stages)


@pytest.mark.parametrize("factor, passes", [(1 / 1.0099, True), (1 / 1.0101, False),
                                            (1 / 0.9901, True), (1 / 0.9899, False)])
def test_load_check_just_inside_and_just_past_one_percent(library, factor, passes):
    liberty, _ = library
    record, deck, _, _ = mended_deck("adder4", library)
    _, loads = design_loads("adder4")
    exact = check_loads(deck, record, liberty, loads)[1].deck
    changed = scaled_loads(record, 1, exact * factor / record.stages[1].load)
    if passes:
        check_loads(deck, changed, liberty, loads)
    else:
        with pytest.raises(DeckError, match=r"stage _062_ A -> Y has 15\.\d+ fF in the deck"):
            check_loads(deck, changed, liberty, loads)


def test_stage_load_against_spef_and_pin_capacitance_by_hand(library):
    liberty, _ = library
    record, deck, _, _ = mended_deck("adder4", library)
    _, loads = design_loads("adder4")
    found = check_loads(deck, record, liberty, loads)[1]

    # net _014_ and the fall capacitance of each receiver pin, from the SPEF and the Liberty
    spef = read_spef(FIXTURES / "adder4" / "adder4.spef")
    pins = {("sky130_fd_sc_hd__inv_2", "A"), ("sky130_fd_sc_hd__o21ai_2", "A2"), ("sky130_fd_sc_hd__nand3_1", "B"),
            ("sky130_fd_sc_hd__nand3_1", "A")}
    hand = spef.nets["_014_"].wire_capacitance + sum(liberty.cells[cell].pins[pin].fall_capacitance
                                                     for cell, pin in pins)
    assert found.deck == pytest.approx(hand, rel=1e-9)
    assert found.deck == pytest.approx(record.stages[1].load, rel=1e-3)


def test_missing_spef_net_fails_with_the_file(library):
    record = worst_record("regbus")
    netlist = read_netlist(REGBUS / "regbus.v", "regbus")
    spef = read_spef(REGBUS / "regbus.spef")
    del spef.nets["_37_"]
    with pytest.raises(DeckError, match=r"regbus\.spef: no net _37_"):
        own_deck(record, netlist, spef, CELL_TABLE, cell_ports(), HEADER.nom_voltage)


def test_garbled_load_line_of_report_dcalc_fails_with_file_and_line(tmp_path):
    text = (FIXTURES / "regbus" / "dcalc.txt").read_text()
    broken = tmp_path / "dcalc.txt"
    broken.write_text(text.replace("total_output_net_capacitance = 0.0", "total_output_net_capacitance = x0.0", 1))
    with pytest.raises(ReportError, match=r"dcalc\.txt:\d+: not a number"):
        read_dcalc(broken, 1e-9, 1e-12)


def test_garbled_netlist_fails_with_file(tmp_path):
    path = tmp_path / "regbus.v"
    path.write_text((REGBUS / "regbus.v").read_text().replace(".A(enabled)", ".A()", 1))
    with pytest.raises(VerilogError, match=r"regbus\.v:\d+: pin A of _41_ is unconnected"):
        read_netlist(path, "regbus")


def test_set_load_of_every_output_and_a_garbled_one(tmp_path):
    netlist, loads = design_loads("muxtree")
    assert loads == {port: pytest.approx(0.01e-12) for port in netlist.outputs}
    sdc = tmp_path / "bad.sdc"
    sdc.write_text("set_load 0.01 all_outputs\n")
    with pytest.raises(StudyError, match=r"bad\.sdc:1: unparsed set_load"):
        port_loads(sdc, netlist.outputs, 1e-12)


# Truth runs

@pytest.fixture(scope="module")
def adder4_truth(library, tmp_path_factory):
    liberty, timing = library
    record = worst_record("adder4")
    timed = stage_timing(record, timing, CELL_TABLE, liberty)
    deck = read_path_spice((FIXTURES / "adder4" / "path1_1.sp").read_text(), "deck", cell_ports())
    _, loads = design_loads("adder4")
    load_figures = check_loads(deck, record, liberty, loads)
    folder = tmp_path_factory.mktemp("adder4")
    print("paths: running the worst adder4 path in ngspice")
    truth = run_truth("adder4", "path1", record, deck, timed, load_figures, CELL_TABLE, HEADER, loads,
                      cell_files(["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_1", O21AI]), folder / "run",
                      folder / "path1.sp")
    return record, truth


def test_arrival_is_the_sum_of_printed_stage_and_wire_delays(adder4_truth):
    record, truth = adder4_truth
    printed = sum(stage.sta_delay + stage.sta_wire for stage in truth.stages)
    assert truth.sta_path == pytest.approx(printed, abs=0.01e-12)
    assert record.arrival - record.times[1] == pytest.approx(printed, abs=0.01e-12)


def test_ngspice_path_is_the_sum_of_measured_stage_and_wire_delays(adder4_truth):
    _, truth = adder4_truth
    measured = sum(stage.spice_delay + stage.spice_wire for stage in truth.stages)
    print(f"paths: adder4 path1 ngspice {truth.spice_path * 1e12:.3f} ps, OpenSTA {truth.sta_path * 1e12:.3f} ps")
    assert truth.spice_path == pytest.approx(measured, abs=0.01e-12)


def test_first_stages_against_opensta_by_a_second_computation(adder4_truth):
    # the Liberty comes from separate ngspice runs of the cell; a factor of 2 or a swapped edge would show
    _, truth = adder4_truth
    for stage in truth.stages[:3]:
        assert stage.spice_delay == pytest.approx(stage.sta_delay, rel=0.15)
        assert stage.spice_slew == pytest.approx(stage.sta_slew, rel=0.25)

        # OpenSTA's wire delay comes from its own reduction of the same SPEF net
        assert stage.spice_wire == pytest.approx(stage.sta_wire, rel=0.3)


def test_records_hold_the_stage_figures_and_the_run(adder4_truth, tmp_path):
    _, truth = adder4_truth
    truth.key = "adder4 test"
    write_records(tmp_path, "adder4", [truth], {"commit": "test", "date": "now", "cores": 1})
    data = json.loads((tmp_path / "records.json").read_text())
    assert data["paths"][0]["stages"][2]["side"] == "!A1&B1"
    assert data["paths"][0]["writer"] == "write_path_spice"
    assert data["paths"][0]["nodes"]["sum_3_"] == "sum[3]" and data["paths"][0]["nodes"]["n_060__b"] == "_060_/B"
    rows = (tmp_path / "records.csv").read_text().splitlines()
    assert len(rows) == 12 and rows[1].startswith("adder4,path1,b[0],sum[3],1,_060_,")


def enable_job(library, tmp_path):
    liberty, timing = library
    record = worst_record("regbus")
    netlist = read_netlist(REGBUS / "regbus.v", "regbus")
    spef = read_spef(REGBUS / "regbus.spef")
    deck = own_deck(record, netlist, spef, CELL_TABLE, cell_ports(), HEADER.nom_voltage)
    timed = stage_timing(record, timing, CELL_TABLE, liberty)
    loads = port_loads(FIXTURES / "regbus" / "regbus.sdc", netlist.outputs, 1e-12)
    return record, deck, timed, loads


def test_enable_path_deck_is_written_after_opensta_crashes(library, tmp_path):
    liberty, _ = library
    record, deck, timed, loads = enable_job(library, tmp_path)

    # OpenSTA 3.1.0 is killed on this path's write_path_spice
    result = flow.DesignResult("regbus", True, worst=[record], records=[record])
    values = {"LIBERTY": LIBERTY, "NETLIST": REGBUS / "regbus.v", "TOP": "regbus",
              "SDC": FIXTURES / "regbus" / "regbus.sdc", "SPEF": REGBUS / "regbus.spef",
              "OUT": tmp_path}
    flow.write_decks(result, values, tmp_path / "decks", CELLS, [DFRTP, "sky130_fd_sc_hd__ebufn_2",
                                                                  "sky130_fd_sc_hd__inv_2"])
    assert result.decks[0].deck is None and "signal 11" in result.decks[0].note

    figures = check_loads(deck, record, liberty, loads)
    print(f"paths: regbus worst path deck written by kopath, loads {[round(f.deck * 1e15, 3) for f in figures]} fF")
    truth = run_truth("regbus", "path1", record, deck, timed, figures, CELL_TABLE, HEADER, loads,
                      cell_files([DFRTP, "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_2"]), tmp_path / "run",
                      tmp_path / "path1.sp")
    text = (tmp_path / "path1.sp").read_text()
    assert truth.writer == "kopath"
    assert ".ic v(n_90__z)=0" in text and ".ic v(bus_3_)=0" in text
    assert truth.stages[2].side == "A" and truth.stages[2].spice_delay > 0
    assert abs(truth.error) < PATH_SHARE


def flop_record(record, dcalc, q_edge):
    """The worst regbus path cut to its dfrtp_1 and inv_2 stages, for either Q edge."""
    y_edge = "rise" if q_edge == "fall" else "fall"
    first, second = record.stages[0], record.stages[1]
    stages = []
    for stage, key, from_edge, to_edge in ((first, ("_89_/CLK", "_89_/Q"), "rise", q_edge),
                                           (second, ("_84_/A", "_84_/Y"), q_edge, y_edge)):
        arc = next(arc for arc in dcalc[key] if arc.from_edge == from_edge and arc.to_edge == to_edge)
        stages.append(replace(stage, from_edge=from_edge, to_edge=to_edge, delay=arc.delay, slew=arc.driver_slew,
                              timed_slew=arc.input_slew, timed_load=arc.load, timed_delay=arc.delay))
    pins = [("_89_/CLK", "rise"), ("_89_/Q", q_edge), ("_84_/A", q_edge), ("_84_/Y", y_edge), ("_90_/TE_B", y_edge)]
    times = [0.0, stages[0].delay, stages[0].delay, stages[0].delay + stages[1].delay,
             stages[0].delay + stages[1].delay]
    return replace(record, stages=stages, pins=pins, times=times, delays=[0.0] * len(pins), end_edge=y_edge,
                   endpoint="_90_/TE_B")


@pytest.mark.parametrize("q_edge", ["rise", "fall"])
def test_flop_deck_switches_q_on_the_first_clock_edge(library, tmp_path, q_edge):
    liberty, timing = library
    record = flop_record(worst_record("regbus"), read_dcalc(FIXTURES / "regbus" / "dcalc.txt", 1e-9, 1e-12), q_edge)
    netlist = read_netlist(REGBUS / "regbus.v", "regbus")
    spef = read_spef(REGBUS / "regbus.spef")
    deck = own_deck(record, netlist, spef, CELL_TABLE, cell_ports(), HEADER.nom_voltage)
    timed = stage_timing(record, timing, CELL_TABLE, liberty)
    loads = [StageLoad(stage.load, stage.load, 0.0, []) for stage in record.stages]
    truth = run_truth("regbus", f"q{q_edge}", record, deck, timed, loads, CELL_TABLE, HEADER, {},
                      cell_files([DFRTP, "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__ebufn_2"]), tmp_path / "run",
                      tmp_path / "deck.sp")
    text = (tmp_path / "deck.sp").read_text()
    stored = {"rise": "0", "fall": "1.8"}[q_edge]
    print(f"paths: dfrtp_1 Q {q_edge}: {truth.stages[0].spice_delay * 1e12:.2f} ps in ngspice, "
          f"{truth.stages[0].sta_delay * 1e12:.2f} ps in OpenSTA")
    assert f".ic v(x_89_.a_1108)={stored}" in text
    assert f"v_89__reset_b s2__89__reset_b 0 1.8" in text
    assert f"v_89__d s2__89__d 0 {'1.8' if q_edge == 'rise' else '0'}" in text
    assert truth.stages[0].spice_delay == pytest.approx(truth.stages[0].sta_delay, rel=0.1)


def test_missing_raw_file_fails(library, tmp_path):
    record, deck, timed, loads = enable_job(library, tmp_path)
    figures = [StageLoad(stage.load, stage.load, 0.0, []) for stage in record.stages]

    def no_raw(deck_text, run_dir, name, outputs=(), allowed=()):
        return run_deck(deck_text.replace("write path.raw", "* write path.raw"), run_dir, name, outputs, allowed)

    with pytest.raises(NgspiceError, match=r"left no path\.raw"):
        run_truth("regbus", "path1", record, deck, timed, figures, CELL_TABLE, HEADER, loads,
                  cell_files([DFRTP, "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_2"]), tmp_path / "run",
                  tmp_path / "path1.sp", runner=no_raw)


def test_cut_short_raw_file_fails_with_its_file(library, tmp_path):
    record, deck, timed, loads = enable_job(library, tmp_path)
    figures = [StageLoad(stage.load, stage.load, 0.0, []) for stage in record.stages]

    def cut_raw(deck_text, run_dir, name, outputs=(), allowed=()):
        log = run_deck(deck_text, run_dir, name, outputs, allowed)
        raw = Path(run_dir) / "path.raw"
        raw.write_bytes(raw.read_bytes()[:2000])
        return log

    with pytest.raises(RawError, match=r"path\.raw"):
        run_truth("regbus", "path1", record, deck, timed, figures, CELL_TABLE, HEADER, loads,
                  cell_files([DFRTP, "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_2"]), tmp_path / "run",
                  tmp_path / "path1.sp", runner=cut_raw)


# The gate

def entry(key, sta, spice):
    return {"key": key, "label": key, "sta_path": sta, "spice_path": spice, "stages": []}


@pytest.mark.parametrize("factor, passes", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_gate_just_inside_and_just_past_ten_percent(factor, passes):
    misses = gate_paths([entry("a", 500e-12 * factor, 500e-12)])
    assert (not misses) == passes


def write_design_records(tmp_path, name, entries):
    folder = tmp_path / "paths" / name
    folder.mkdir(parents=True)
    (folder / "records.json").write_text(json.dumps({"design": name, "paths": entries}))


def test_gate_fails_on_a_slow_path_among_good_ones(tmp_path):
    write_design_records(tmp_path, "one", [entry("one a", 100e-12, 100e-12), entry("one b", 120e-12, 100e-12)])
    lines = []
    assert not check_paths(["one"], tmp_path, log=lines.append)
    assert any("FAIL one b" in line and "+20.00%" in line for line in lines)


def test_gate_fails_on_missing_garbled_or_unlisted_records(tmp_path):
    with pytest.raises(CheckError, match="no path records"):
        check_paths(["none"], tmp_path)
    folder = tmp_path / "paths" / "bad"
    folder.mkdir(parents=True)
    (folder / "records.json").write_text('{"paths": [{"key": "x"}]}')
    with pytest.raises(CheckError, match="garbled path records"):
        read_records(folder / "records.json")
    write_design_records(tmp_path, "one", [entry("one a", 100e-12, 100e-12)])
    with pytest.raises(CheckError, match="listed path one z has no record"):
        check_paths(["one"], tmp_path, ["one z"])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_path_of_the_gate_on_unequal_errors_in_both_orders(tmp_path, order):
    entries = [entry("one a", 103e-12, 100e-12), entry("one b", 95e-12, 100e-12)][::order]
    write_design_records(tmp_path, "one", entries)
    lines = []
    assert check_paths(["one"], tmp_path, log=lines.append)
    assert "worst one b -5.00%" in lines[0]


# Correlation

def stage_entry(cell, arc, edge, sta, spice, instance):
    return {"cell": cell, "arc": arc, "to_edge": edge, "instance": instance, "sta_delay": sta, "spice_delay": spice,
            "sta_slew": sta, "spice_slew": spice}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stage_and_path_of_a_class_on_unequal_errors_in_both_orders(order):
    stages = [stage_entry("sky130_fd_sc_hd__inv_2", "A->Y", "rise", 104e-12, 100e-12, "_1_"),
              stage_entry("sky130_fd_sc_hd__inv_2", "A->Y", "rise", 93e-12, 100e-12, "_2_")][::order]
    paths = [{"design": "d", "label": "p1", "startpoint": "a", "endpoint": "b", "sta_path": 102e-12,
              "spice_path": 100e-12, "stages": stages[:1]},
             {"design": "d", "label": "p2", "startpoint": "a", "endpoint": "c", "sta_path": 97e-12,
              "spice_path": 100e-12, "stages": stages[1:]}][::order]
    rows = correlation.by_class(correlation.stage_rows(paths, "delay"))
    worst = correlation.worst_row(rows[("inv_2", "A->Y", "rise")])
    assert worst["where"].endswith("_2_") and worst["error"] == pytest.approx(-7.0)
    worst_path = correlation.worst_row(correlation.path_rows(paths))
    assert "p2" in worst_path["where"] and worst_path["error"] == pytest.approx(-3.0)


def test_error_bins_hold_their_lower_edge():
    counts = correlation.bin_counts([-20.0, -0.1, 0.0, 1.99, 2.0, 25.0])
    labels = correlation.bin_labels()
    assert dict(zip(labels, counts)) == {"< -20": 0, "-20 to -10": 1, "-10 to -5": 0, "-5 to -2": 0,
                                         "-2 to 0": 1, "0 to 2": 2, "2 to 5": 1, "5 to 10": 0, "10 to 20": 0,
                                         ">= 20": 1}


# The fixed path list

def test_path_list_reads_keys_and_refuses_garbled_lines(tmp_path):
    keys = read_path_list(ROOT / "designs" / "ci_paths.txt")
    assert len(keys) >= 9
    record = worst_record("adder4")
    assert key_text(path_key("adder4", record)) in [key_text(key) for key in keys]
    bad = tmp_path / "list.txt"
    bad.write_text("adder4 b[0] sum[3] up _060_\n")
    with pytest.raises(StudyError, match=r"list\.txt:1: a path needs"):
        read_path_list(bad)


# Liberty tables

def test_liberty_table_lookup_off_grid_in_both_axes_and_in_the_last_interval():
    table = LibertyTable((0.01, 0.05, 0.2), (0.001, 0.004, 0.02, 0.1),
                         ((1.0, 2.5, 4.0, 9.0), (1.5, 3.5, 6.5, 11.0), (3.0, 4.0, 7.5, 15.0)), 1)
    u, v = (0.03 - 0.01) / 0.04, (0.0025 - 0.001) / 0.003
    assert table.lookup(0.03, 0.0025) == pytest.approx((1 - u) * (1 - v) * 1.0 + u * (1 - v) * 1.5
                                                       + (1 - u) * v * 2.5 + u * v * 3.5, rel=1e-12)
    u, v = (0.17 - 0.05) / 0.15, (0.08 - 0.02) / 0.08
    assert table.lookup(0.17, 0.08) == pytest.approx((1 - u) * (1 - v) * 6.5 + u * (1 - v) * 7.5
                                                     + (1 - u) * v * 11.0 + u * v * 15.0, rel=1e-12)


def test_receiver_that_write_path_spice_left_bare_gets_its_cell(library):
    liberty, timing = library
    record = next(record for record in records_of("adder4") if record.endpoint == "equal"
                  and record.startpoint == "b[0]" and record.pins[0][1] == "rise")
    deck_file = FIXTURES / "adder4" / "equal_1.sp"
    deck = read_path_spice(deck_file.read_text(), str(deck_file), cell_ports())
    netlist, loads = design_loads("adder4")

    # _065_ is written once, as a load of net _012_, so its A2 on net _014_ has no cell
    with pytest.raises(DeckError, match=r"stage _062_ A -> Y has 11\.\d+ fF in the deck"):
        check_loads(deck, record, liberty, loads)
    assert complete_receivers(deck, netlist, CELL_TABLE, cell_ports(), HEADER.nom_voltage) == 1
    assert deck.stages[1].added == ["_065_"]
    check_loads(deck, record, liberty, loads)


def receiver_view(deck_stage):
    """Each load of a stage with its input levels and the pins it has on the net."""
    nodes = deck_stage.net_nodes()
    return sorted((use.name, sorted((port, volts) for port, volts in use.levels.items()
                                    if port in CELL_TABLE[use.cell].inputs()),
                   sorted(port for port, node in use.nodes.items() if node in nodes)) for use in deck_stage.loads)


@pytest.mark.parametrize("design", ["adder4", "muxtree"])
def test_own_deck_holds_the_loads_levels_and_net_of_write_path_spice(design):
    record = worst_record(design)
    netlist, _ = design_loads(design)
    spef = read_spef(FIXTURES / design / f"{design}.spef")
    own = own_deck(record, netlist, spef, CELL_TABLE, cell_ports(), HEADER.nom_voltage)
    written = read_path_spice((FIXTURES / design / "path1_1.sp").read_text(), "deck", cell_ports())
    complete_receivers(written, netlist, CELL_TABLE, cell_ports(), HEADER.nom_voltage)
    for mine, theirs in zip(own.stages, written.stages, strict=True):
        assert receiver_view(mine) == receiver_view(theirs)

        # write_path_spice prints four digits of each element
        for kind in ("R", "C"):
            values = [sorted(element.value for element in stage.net if element.kind == kind)
                      for stage in (mine, theirs)]
            assert values[0] == pytest.approx(values[1], rel=1e-3)
