# Model check tests: double measurement, bounds, worst points, inputs and the miss gate

import json
import math
import shutil

import numpy as np
import pytest

from kopath import kit
from kopath.checks import common, ramps, report, stages
from kopath.checks.common import Bound, CheckError, Item, make_item, worst
from kopath.crossings import edge_figures
from kopath.checks.ramps import index_points
from kopath.rawfile import Plot
from kopath.transient import AGREEMENT, Delay, MeasureError, Run, Slew, compare, meas_values, session_deck

VDD = 1.8
CASES = common.ROOT / "tests" / "cases"


def ramp_plot():
    """Input rising from 10 to 30 ps, output falling from 20 to 60 ps."""
    times = np.array([0, 10, 20, 30, 60, 100]) * 1e-12
    a = np.array([0, 0, 0.9, 1.8, 1.8, 1.8])
    y = np.array([1.8, 1.8, 1.8, 1.35, 0.0, 0.0])
    return Plot("ramp", "Transient Analysis", False, ["time", "v(a)", "v(y)"],
                {"time": times, "v(a)": a, "v(y)": y})


def plot_run():
    measures = [Delay("r0_delay", "a", 0.9, "rise", "y", 0.9, "fall"),
                Slew("r0_slew", "y", 0.36, 1.44, "fall")]
    return Run("r0", 1e-10, 1e-13, measures, ["a", "y"])


# Hand figures of the plot: y crosses 0.9 V at 40 ps, 1.44 V at 28 ps and 0.36 V at 52 ps
def test_crossing_code_gives_the_hand_figures():
    values = compare(plot_run(), ramp_plot(), {"r0_delay": 20e-12, "r0_slew": 24e-12})
    assert values["r0_delay"] == pytest.approx(20e-12, abs=1e-18)
    assert values["r0_slew"] == pytest.approx(24e-12, abs=1e-18)


@pytest.mark.parametrize("name", ["r0_delay", "r0_slew"])
@pytest.mark.parametrize("sign", [1, -1])
def test_meas_just_past_the_agreement_fails_with_both_values(name, sign):
    spice = {"r0_delay": 20e-12, "r0_slew": 24e-12}
    spice[name] += sign * 1.01 * AGREEMENT
    with pytest.raises(MeasureError, match=r"by \.meas and .* by the crossing code"):
        compare(plot_run(), ramp_plot(), spice)

    # just inside the agreement holds
    spice[name] -= sign * 0.02 * AGREEMENT
    compare(plot_run(), ramp_plot(), spice)


def test_missing_meas_value_fails():
    with pytest.raises(MeasureError, match="no value for meas r0_slew"):
        compare(plot_run(), ramp_plot(), {"r0_delay": 20e-12})


def test_edge_the_crossing_code_cannot_find_fails():
    run = Run("r1", 1e-10, 1e-13, [Delay("r1_delay", "a", 0.9, "fall", "y", 0.9, "fall")], ["a", "y"])
    with pytest.raises(MeasureError, match="crossing code found no r1_delay"):
        compare(run, ramp_plot(), {"r1_delay": 1e-12})


def test_meas_lines_are_read_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 25.000000\n"
                   "r0_delay            =  2.000000e-11\n"
                   "r0_slew             =  2.400000e-11 targ=  5.200000e-11 trig=  2.800000e-11\n"
                   "No. of Data Rows : 6014\n"
                   "r1_delay = failed\n")
    assert meas_values(log) == {"r0_delay": 2e-11, "r0_slew": 2.4e-11}


def test_meas_names_must_differ_within_a_session():
    runs = [plot_run(), plot_run()]
    with pytest.raises(MeasureError, match="share a name"):
        session_deck("twice", "", runs, "twice.raw", [])


def test_meas_lines_name_the_thresholds_and_edges():
    delay, slew = plot_run().measures
    assert delay.meas() == "meas tran r0_delay trig v(a) val=0.9 rise=last targ v(y) val=0.9 fall=last"
    assert slew.meas() == "meas tran r0_slew trig v(y) val=1.44 fall=last targ v(y) val=0.36 fall=last"


# Bounds

@pytest.mark.parametrize("reference, error, holds", [
    (20e-12, 1.499e-12, True), (20e-12, 1.501e-12, False),      # floor of 1.5 ps
    (100e-12, 3.499e-12, True), (100e-12, 3.501e-12, False),    # 3.5% of 100 ps
    (100e-12, -3.501e-12, False),
])
def test_ramp_bound_just_inside_and_past(reference, error, holds):
    bound = Bound(3.5, 1.5e-12)
    item = make_item(bound, "cell", "A->Y", "any", "fall", "case", (reference, 50e-12),
                     (reference + error, 50e-12))
    assert item.ok is holds

    # the slew is held the same way
    item = make_item(bound, "cell", "A->Y", "any", "fall", "case", (50e-12, reference),
                     (50e-12, reference + error))
    assert item.ok is holds


def test_stage_bound_floor_and_share():
    bound = Bound(5.0, 2e-12)
    assert bound.limit(10e-12) == 2e-12
    assert bound.limit(-100e-12) == pytest.approx(5e-12, rel=1e-9, abs=0)


def test_failed_solve_is_past_any_bound():
    item = make_item(Bound(5.0, 2e-12), "cell", "A->Y", "any", "rise", "case", (30e-12, 20e-12),
                     (math.nan, math.nan), "model range at node Y, 2.400 V, t = 31.0 ps")
    assert not item.ok
    assert item.ratio() == math.inf


def _item(delay_error, slew_error=0.0, failure=""):
    return make_item(Bound(5.0, 2e-12), "cell", "A->Y", "any", "rise", f"{delay_error}",
                     (20e-12, 20e-12), (20e-12 + delay_error, 20e-12 + slew_error), failure)


def test_worst_point_in_both_orders():
    small, large = _item(1e-12), _item(-4e-12)
    assert worst([small, large]) is large
    assert worst([large, small]) is large

    # slew against delay, and a failure over both
    slew = _item(0.0, 4.5e-12)
    assert worst([large, slew]) is slew
    assert worst([slew, large]) is slew
    failed = _item(0.0, 0.0, "model range")
    assert worst([slew, failed]) is failed
    assert worst([failed, slew]) is failed
    with pytest.raises(CheckError):
        worst([])


def test_worst_error_in_both_orders():
    items = [_item(1e-12, -3e-12), _item(-2e-12, 1e-12)]
    for order in (items, items[::-1]):
        assert common.worst_error(order, "delay") == pytest.approx(2e-12, rel=1e-9, abs=0)
        assert common.worst_error(order, "slew") == pytest.approx(3e-12, rel=1e-9, abs=0)


def test_edge_figures_by_the_header_thresholds():
    header = kit.read_header(kit.kit_paths().liberty)
    plot = ramp_plot()
    levels = header.thresholds("rise", "fall")
    found, width = edge_figures(plot.scale, plot.vector("a"), plot.scale, plot.vector("y"), levels, "rise", "fall")
    assert found == pytest.approx(20e-12, abs=1e-18)
    assert width == pytest.approx(24e-12, abs=1e-18)

    # a slow input crossing after the output gives a negative delay
    times = np.array([0, 10, 20, 100]) * 1e-12
    a = np.array([0, 0, 0.45, 1.8])
    y = np.array([1.8, 1.8, 0.0, 0.0])
    found, _ = edge_figures(times, a, times, y, levels, "rise", "fall")
    assert found < 0


# Check result files

def test_items_round_trip(tmp_path):
    items = [_item(1e-12), _item(0.0, 0.0, "model range")]
    path = tmp_path / "checks" / "stages" / "cell.json"
    common.write_items(path, "stages", items, {"bound": "5% or 2 ps"})
    data, read = common.read_items(path)
    assert data["bound"] == "5% or 2 ps"
    assert [item.name for item in read] == [item.name for item in items]
    assert [item.ok for item in read] == [True, False]


@pytest.mark.parametrize("text, message", [
    (None, "no check results"),
    ("{not json", "garbled"),
    ('{"items": [{"cell": 1}]}', "garbled"),
    ('{"items": []}', "no items"),
])
def test_missing_or_garbled_results_fail(tmp_path, text, message):
    path = tmp_path / "cell.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError, match=message):
        common.read_items(path)


def _results(build, cell, kinds):
    for kind in common.CHECK_KINDS:
        items = [_item(9e-12)] if kind in kinds else [_item(1e-12)]
        common.write_items(build / "checks" / kind / f"{cell}.json", kind, items)


def test_a_cell_that_misses_a_check_is_left_out(tmp_path):
    _results(tmp_path, "cell", {"stages"})
    misses = common.check_misses(tmp_path, "cell")
    assert [label for label, _ in misses] == ["check stages"]
    assert "1 of 1 points miss" in misses[0][1]

    _results(tmp_path, "clean", set())
    assert common.check_misses(tmp_path, "clean") == []


def test_a_check_that_did_not_run_stops_the_liberty(tmp_path):
    common.write_items(tmp_path / "checks" / "ramps" / "cell.json", "ramps", [_item(1e-12)])
    with pytest.raises(CheckError, match="stages/cell.json: no check results"):
        common.check_misses(tmp_path, "cell")


def test_unlisted_miss_fails_and_a_listed_one_passes(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("todo:other  not built yet\n")
    items = [_item(1e-12), _item(9e-12)]
    lines = []
    assert not common.report_cell("stages", "cell", items, pending, Bound(5.0, 2e-12), lines.append)
    assert any("FAIL cell/A->Y/any/rise" in line for line in lines)

    pending.write_text("miss:cell/A/Y  delay 9 ps past its limit\n")
    assert common.report_cell("stages", "cell", items, pending, Bound(5.0, 2e-12), lines.append)
    assert common.report_cell("stages", "cell", items[:1], pending, Bound(5.0, 2e-12), lines.append)


# Inputs of the checks

def test_index_points_hold_the_grid_and_midpoints():
    assert index_points([1.0, 2.0, 4.0]) == [(1.0, "grid"), (1.5, "mid"), (2.0, "grid"), (3.0, "mid"),
                                             (4.0, "grid")]


def test_waveform_cases_are_read():
    found = stages.read_stimuli()
    names = [stimulus.name for stimulus in found]
    assert {"bump_coupled", "glitch_ahead", "rc_tail_driven", "rc_tail_ideal", "upstream_inv2",
            "upstream_mux2", "upstream_nand3"} <= set(names)
    driven = next(stimulus for stimulus in found if stimulus.name == "upstream_nand3")
    assert driven.cells == ("sky130_fd_sc_hd__nand3_1",)
    driven = next(stimulus for stimulus in found if stimulus.name == "upstream_mux2")
    assert driven.cells == ("sky130_fd_sc_hd__mux2_4",)
    loads = stages.read_loads()
    assert [load.name for load in loads] == ["lumped", "pi"]


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "no stimulus .subckt"),
    (".subckt stimulus_a vpwr out\n.ends\n", "ports out vpwr first"),
    (".subckt stimulus_a out vpwr\n.ends\n.subckt stimulus_b out vpwr\n.ends\n", "second .subckt"),
])
def test_garbled_waveform_file_fails(tmp_path, text, message):
    (tmp_path / "bad.sp").write_text(text)
    with pytest.raises(CheckError, match=message):
        stages.read_stimuli(tmp_path)


def test_chosen_waveforms_keep_their_order_and_an_unknown_one_fails():
    found = stages.read_stimuli()
    chosen = stages.chosen_stimuli(found, ["upstream_mux2", "bump_coupled", "upstream_mux2"])
    assert [stimulus.name for stimulus in chosen] == ["upstream_mux2", "bump_coupled"]
    assert stages.chosen_stimuli(found, []) == found
    with pytest.raises(CheckError, match="no waveform nokit_wave"):
        stages.chosen_stimuli(found, ["upstream_inv2", "nokit_wave"])


def test_a_check_on_some_waveforms_writes_no_results(tmp_path):
    name = "sky130_fd_sc_hd__inv_2"
    (tmp_path / "csm").mkdir()
    shutil.copy(common.ROOT / "build" / "csm" / f"{name}.npz", tmp_path / "csm")
    lines = []
    assert stages.check_stages([name], tmp_path, tmp_path / "pending", log=lines.append, only=["upstream_inv2"])
    print("test:", "\n".join(lines))
    assert any(f"{name}: 4 points" in line for line in lines)
    assert any("results not written, since only 1 waveforms ran" in line for line in lines)
    assert not (tmp_path / "checks").exists()


def test_ramp_check_writes_every_case_in_the_order_it_ran(tmp_path, monkeypatch):
    name = "sky130_fd_sc_hd__inv_2"
    (tmp_path / "csm").mkdir()
    shutil.copy(common.ROOT / "build" / "csm" / f"{name}.npz", tmp_path / "csm")

    # keep the fastest and slowest ramps into the smallest load, both edges
    every_case = ramps.ramp_cases
    monkeypatch.setattr(ramps, "ramp_cases", lambda *given: [
        case for case in every_case(*given) if case.slew in (given[2][0], given[2][-1]) and case.load == given[3][0]])
    lines = []
    assert ramps.check_ramps([name], tmp_path, tmp_path / "pending", log=lines.append)
    print("test:", "\n".join(lines))
    _, items = common.read_items(tmp_path / "checks" / "ramps" / f"{name}.json")
    assert len(items) == 4
    assert all(abs(item.delay_error) < item.delay_limit for item in items)
    assert {(item.edge, item.case.split()[0]) for item in items} == {
        (edge, slew) for edge in ("rise", "fall") for slew in ("0.01", "1.5")}


def test_empty_waveform_folder_fails(tmp_path):
    with pytest.raises(CheckError, match="no waveform files"):
        stages.read_stimuli(tmp_path)


@pytest.mark.parametrize("text, message", [
    (None, "no load file"),
    ("[[load]]\nname = 'x'\ncapacitance = -1e-15\n", "positive capacitance"),
    ("[[load]]\nname = 'x'\nnear = 1e-15\nresistance = 0.0\nfar = 1e-15\n", "resistance"),
    ("[[load]]\nname = 'x'\ncap = 1e-15\n", "neither lumped nor pi"),
    ("[[load\n", "loads.toml"),
    ("title = 'none'\n", "load"),
])
def test_garbled_load_file_fails(tmp_path, text, message):
    path = tmp_path / "loads.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError, match=message):
        stages.read_loads(path)


# Report

@pytest.mark.parametrize("error, expected", [
    (0.25, 0), (0.2501, 1), (0.5, 1), (0.5001, 2), (1.0, 3), (1.0001, 4),
])
def test_histogram_bins_at_their_edges(error, expected):
    item = Item("cell", "A->Y", "any", "rise", "case", 0.0, error, 0.0, 0.0, 1.0, 1.0)
    assert report.bin_of(item) == expected


def test_report_needs_results(tmp_path):
    with pytest.raises(CheckError, match="no check results"):
        report.write_report(tmp_path, tmp_path / "stages.md", lambda line: None)
    assert not (tmp_path / "stages.md").exists()


def test_report_lists_each_cell_and_class(tmp_path):
    _results(tmp_path, "cell", {"stages"})
    target = tmp_path / "stages.md"
    report.write_report(tmp_path, target, lambda line: None)
    text = target.read_text()
    assert "| cell | stages | 1 | 9.000 ps |" in text
    assert "| cell | A->Y | any | rise | 0 | 0 | 0 | 0 | 1 | 450% | 9.000 ps | 0.000 ps |" in text
    stamp = json.loads((tmp_path / "checks" / "stages" / "cell.json").read_text())["run"]
    assert f"the checks run at commit {stamp['commit']} on {stamp['cores']} cores" in text


def test_report_needs_run_stamps(tmp_path):
    _results(tmp_path, "cell", set())
    path = tmp_path / "checks" / "ramps" / "cell.json"
    data = json.loads(path.read_text())
    del data["run"]
    path.write_text(json.dumps(data))
    with pytest.raises(CheckError, match="no run stamp"):
        report.write_report(tmp_path, tmp_path / "stages.md", lambda line: None)


def test_playback_points_are_the_corners_and_a_middle_point():
    from kopath.checks.playback import playback_points
    points = playback_points([1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 40.0])
    assert points == [(1.0, 10.0, "grid"), (1.0, 40.0, "grid"), (8.0, 10.0, "grid"), (8.0, 40.0, "grid"),
                      (3.0, 30.0, "mid")]


@pytest.mark.parametrize("kind", ["ramps", "stages", "playback"])
def test_a_check_without_models_cannot_run(tmp_path, capsys, kind):
    from kopath.cli import main
    assert main(["--build", str(tmp_path), "check", kind, "sky130_fd_sc_hd__inv_2"]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"kopath check {kind}: ") and error.count("\n") == 1


def test_a_check_of_an_unknown_cell_cannot_run(tmp_path, capsys):
    from kopath.cli import main
    assert main(["--build", str(tmp_path), "check", "ramps", "nokit_inv_1"]) == 1
    assert "nokit_inv_1" in capsys.readouterr().err


def test_histogram_keeps_the_worst_of_a_class_in_both_orders():
    small, large = _item(1e-12), _item(3e-12)
    for items in ([small, large], [large, small]):
        lines = report.histogram(items)
        assert lines[2].startswith("| cell | A->Y | any | rise | 0 | 1 | 0 | 0 | 1 | 150% | 3.000 ps |")


def test_histogram_keeps_side_states_apart():
    first = make_item(Bound(5.0, 2e-12), "cell", "B1->Y", "A1&!A2", "fall", "case",
                      (20e-12, 20e-12), (21e-12, 20e-12))
    second = make_item(Bound(5.0, 2e-12), "cell", "B1->Y", "A1&A2", "fall", "case",
                       (20e-12, 20e-12), (20e-12, 23e-12))
    for items in ([first, second], [second, first]):
        lines = report.histogram(items)
        assert len(lines) == 4
        assert lines[2].startswith("| cell | B1->Y | A1&!A2 | fall | 0 | 1 | 0 | 0 | 0 | 50% | 1.000 ps | 0.000 ps |")
        assert lines[3].startswith("| cell | B1->Y | A1&A2 | fall | 0 | 0 | 0 | 0 | 1 | 150% | 0.000 ps | 3.000 ps |")


# Truth windows: the short one first, the long one for a run that has not settled

INV2 = "sky130_fd_sc_hd__inv_2"


def inv2_ramp_cases():
    """inv_2's two edges at the fastest slew into the largest load, and the model's figures."""
    from kopath import cells as cellfile

    header = kit.read_header(kit.kit_paths().liberty)
    model_path = common.ROOT / "build" / "csm" / f"{INV2}.npz"
    cell = cellfile.load_cells(common.ROOT / "cells" / "cells.toml")[INV2]
    slews, loads = kit.kit_cell_index(kit.kit_paths().liberty, INV2)
    cases = [case for case in ramps.ramp_cases(cell, ramps.load_models(model_path), slews, loads)
             if case.slew == slews[0] and case.load == loads[-1]]
    assert len(cases) == 2
    return header, cases, ramps.solve_cases(str(model_path), header, cases)


def test_a_ramp_run_that_has_not_settled_runs_again_in_the_long_window(tmp_path):
    header, cases, answers = inv2_ramp_cases()
    figures, (_, _, again) = ramps.run_truth(header, INV2, cases, answers, tmp_path / "model", "ramps")
    assert again == 0

    # figures at three tenths of the model's end the short window before the output has settled, and
    # the long one after
    short = [(delay * 0.3, width * 0.3, failure) for delay, width, failure in answers]
    assert ramps.SHORT.span(*short[0][:2]) < 0.5 * ramps.SHORT.span(*answers[0][:2])
    rerun, (_, _, again) = ramps.run_truth(header, INV2, cases, short, tmp_path / "short", "ramps")
    assert again == len(cases)
    print(f"test: first window {figures}, long window {rerun}")
    for (delay, slew), (long_delay, long_slew) in zip(figures, rerun):
        assert long_delay == pytest.approx(delay, abs=0.1e-12)
        assert long_slew == pytest.approx(slew, abs=0.1e-12)


def test_a_ramp_run_that_has_not_settled_in_the_long_window_stops_the_check(tmp_path):
    header, cases, answers = inv2_ramp_cases()
    tiny = [(0.0, 1e-13, failure) for _, _, failure in answers]
    with pytest.raises(CheckError, match="in the long window"):
        ramps.run_truth(header, INV2, cases, tiny, tmp_path, "ramps")


def inv2_stage_cases():
    header = kit.read_header(kit.kit_paths().liberty)
    under = common.cell_under_test(INV2)
    models = ramps.load_models(common.ROOT / "build" / "csm" / f"{INV2}.npz")
    stimuli = stages.chosen_stimuli(stages.read_stimuli(), ["rc_tail_driven"])
    cases = stages.stage_cases(under.cell, models, stimuli, stages.read_loads()[:1])
    assert len(cases) == 2
    return header, cases


def test_a_stage_transient_that_has_not_settled_runs_to_the_long_stop(tmp_path, monkeypatch):
    header, cases = inv2_stage_cases()
    first = stages.run_truth(header, INV2, cases, tmp_path / "short")
    assert first[0][2] == stages.SHORT_STOP

    # the RC tail's pin is still 0.5 V from its rail at 0.4 ns
    monkeypatch.setattr(stages, "SHORT_STOP", 0.4e-9)
    again = stages.run_truth(header, INV2, cases, tmp_path / "long")
    assert again[0][2] == stages.LONG_STOP
    for (delay, slew, _, _), (long_delay, long_slew, _, _) in zip(first[1:], again[1:]):
        assert long_delay == pytest.approx(delay, abs=1e-15)
        assert long_slew == pytest.approx(slew, abs=1e-15)


@pytest.mark.parametrize("stop, words", [
    # the output has not crossed yet
    (0.4e-9, "at 0.4 ns: stages: ngspice printed no value for meas c0_delay"),
    # every figure is measured, but the RC tail's pin is still 0.35 V from its rail
    (0.8e-9, "at 0.8 ns: rc_tail_driven/lumped i0 ends at 1.4"),
])
def test_a_stage_transient_that_has_not_settled_at_the_long_stop_stops_the_check(tmp_path, monkeypatch, stop, words):
    header, cases = inv2_stage_cases()
    monkeypatch.setattr(stages, "SHORT_STOP", 0.3e-9)
    monkeypatch.setattr(stages, "LONG_STOP", stop)
    with pytest.raises(CheckError, match=words):
        stages.run_truth(header, INV2, cases, tmp_path)


def test_a_disable_run_takes_its_step_from_the_ramp_and_a_driven_run_from_the_shorter_of_ramp_and_width():
    from kopath import cells as cellfile

    header = kit.read_header(kit.kit_paths().liberty)
    cells = cellfile.load_cells(common.ROOT / "cells" / "cells.toml")
    name = "sky130_fd_sc_hd__ebufn_2"
    slews, loads = kit.kit_cell_index(kit.kit_paths().liberty, name)
    cases = ramps.ramp_cases(cells[name], ramps.load_models(common.ROOT / "build" / "csm" / f"{name}.npz"),
                             slews, loads)
    disable = next(case for case in cases if case.arc.timing_type == "three_state_disable" and case.slew == slews[-1])
    driven = next(case for case in cases if case.arc.timing_type == "combinational" and case.slew == slews[-1])
    ramp = ramps.input_wave(header, slews[-1], "rise", ramps.START).times[-1] - ramps.START

    # a slow ramp: the disable run takes the disable ceiling, the driven one a fortieth of its width
    width = 40e-12
    runs = ramps.truth_runs(header, [disable, driven], [(50e-12, 0.0, ""), (50e-12, width, "")], "t")
    assert runs[0].max_step == pytest.approx(ramps.DISABLE_STEP.ceiling, rel=1e-9, abs=0)
    assert ramps.DISABLE_STEP.ceiling < ramp / 40
    assert runs[1].max_step == pytest.approx(width / 40, rel=1e-9, abs=0)

    # a ceiling just under a fortieth of the ramp holds the step, one just over it leaves the fortieth
    for ceiling, expected in ((ramp / 40 * 0.999, ramp / 40 * 0.999), (ramp / 40 * 1.001, ramp / 40)):
        rule = ramps.StepRule(1 / 40, 0.1e-12, ceiling)
        step = ramps.truth_runs(header, [disable], [(50e-12, 0.0, "")], "t", disable_rule=rule)[0].max_step
        assert step == pytest.approx(expected, rel=1e-9, abs=0)


def test_truth_windows_by_hand():
    ps = 1e-12
    short, long = ramps.Window(1.5, 2.5, 20 * ps), ramps.Window(4, 0.0, 100 * ps)

    # the short window runs to the output's crossing and 2.5 widths on, counted from the ramp's end
    assert short.span(100 * ps, 40 * ps, lead=30 * ps) == pytest.approx((100 + 100 - 30 + 20) * ps, rel=1e-9, abs=0)
    # an output done before the ramp ends keeps the floor after it; a negative delay counts as none
    assert short.span(-50 * ps, 10 * ps, lead=500 * ps) == pytest.approx(20 * ps, rel=1e-9, abs=0)
    assert short.span(-50 * ps, 40 * ps, lead=30 * ps) == pytest.approx((100 - 30 + 20) * ps, rel=1e-9, abs=0)
    # a disable arc takes spans of its delay alone
    assert short.span(100 * ps, 0.0, lead=30 * ps, disable=True) == pytest.approx((150 + 20) * ps, rel=1e-9, abs=0)
    # the long window: four times delay plus width after the ramp, whatever the lead
    assert long.span(100 * ps, 40 * ps, lead=30 * ps) == pytest.approx((560 + 100) * ps, rel=1e-9, abs=0)
    assert long.span(100 * ps, 0.0, disable=True) == pytest.approx((400 + 100) * ps, rel=1e-9, abs=0)


def test_the_lead_runs_from_the_inputs_threshold_crossing_to_the_ramps_end():
    header = kit.read_header(kit.kit_paths().liberty)
    for edge in ("rise", "fall"):
        wave = ramps.input_wave(header, 0.1, edge, ramps.START)
        level = header.thresholds(edge, "fall" if edge == "rise" else "rise")[0]
        crossing = float(np.interp(level, wave.volts if edge == "rise" else wave.volts[::-1],
                                   wave.times if edge == "rise" else wave.times[::-1]))
        assert ramps.ramp_lead(header, wave, edge, "fall") == pytest.approx(wave.times[-1] - crossing, abs=1e-18)
        assert 0 < ramps.ramp_lead(header, wave, edge, "fall") < wave.times[-1] - ramps.START


def test_session_points_count_each_run_to_its_short_window_at_its_step():
    header, cases, answers = inv2_ramp_cases()
    runs = ramps.truth_runs(header, cases, answers, "p", ramps.STEP, ramps.SHORT)
    assert ramps.session_points(header, cases, answers) == pytest.approx(
        sum(run.stop / run.max_step for run in runs))
    # a session of the two runs holds more points than either alone, and a model twice as slow more still
    single = [ramps.session_points(header, [case], [answer]) for case, answer in zip(cases, answers)]
    assert ramps.session_points(header, cases, answers) == pytest.approx(sum(single))
    slower = [(2 * delay, 2 * width, failure) for delay, width, failure in answers]
    assert ramps.session_points(header, cases, slower) > ramps.session_points(header, cases, answers)


# A three-state output's load: the index less its own capacitance, in the model and in the transistor run

EBUFN2 = "sky130_fd_sc_hd__ebufn_2"


def test_ramp_cases_load_a_three_state_output_with_the_index_less_its_written_capacitance():
    from kopath import cells as cellfile
    from kopath.checks import playback
    from kopath.liberty.read import read_liberty

    header = kit.read_header(kit.kit_paths().liberty)
    model_path = common.ROOT / "build" / "csm" / f"{EBUFN2}.npz"
    models = ramps.load_models(model_path)
    cell = cellfile.load_cells(common.ROOT / "cells" / "cells.toml")[EBUFN2]
    slews, loads = kit.kit_cell_index(kit.kit_paths().liberty, EBUFN2)
    owns = ramps.own_capacitances(header, cell, models)

    # the check's capacitance is the one the Liberty built from the same models writes
    built = read_liberty(common.ROOT / "build" / "lib" / "kopath__tt_025C_1v80.lib").cells[EBUFN2].pins["Z"]
    scale = header.capacitive_load_scale
    print(f"test: Z {owns['Z'] * scale * 1e15:.6f} fF in the check, {built.capacitance * 1e15:.6f} fF written")
    assert owns["Z"] * scale == pytest.approx(built.capacitance, rel=1e-9, abs=0)

    # every case of every arc into Z, and the transistor run's capacitor
    cases = ramps.ramp_cases(cell, models, slews, loads, owns)
    assert {case.arc.pin for case in cases} == {"Z"} and {case.own for case in cases} == {owns["Z"]}
    first = next(case for case in cases if case.arc.timing_type == "combinational" and case.load == loads[0]
                 and case.slew == slews[0] and case.input_edge == "rise")
    assert first.external == pytest.approx(loads[0] - owns["Z"], rel=1e-12, abs=0)
    run = ramps.truth_runs(header, [first], [(50e-12, 20e-12, "")], "t")[0]
    assert f"alter cload = {(loads[0] - owns['Z']) * scale:.9g}" in run.setup

    # the model takes the same capacitor
    wave = ramps.input_wave(header, first.slew, "rise", ramps.START)
    by_hand = common.model_figures(header, models[first.model_index], wave, (loads[0] - owns["Z"]) * scale,
                                   "rise", "rise")
    assert ramps.solve_cases(str(model_path), header, [first])[0] == by_hand
    assert {case.own for case in playback.playback_cases(cell, models, slews, loads, owns)} == {owns["Z"]}

    # an index point just under the own capacitance stops the check
    with pytest.raises(CheckError, match="below the pin's own capacitance"):
        ramps.ramp_cases(cell, models, slews, loads, {"Z": loads[0] * 1.000001})


def test_ramp_cases_of_a_driven_output_take_the_index_itself():
    header, cases, _ = inv2_ramp_cases()
    assert all(case.own == 0.0 and case.external == case.load for case in cases)
