# Three-state output rule tests

import pytest

from kopath import crossings, kit
from kopath.crossings import CrossingError, disable_delay
from kopath.transient import Delay, DisableDelay, Run, Slew, run_session
from kopath.tristate import (DISABLE_SHARE, PULL_OHMS, SETTLE_SHARE, OutputRule, edge_figures, measured_figures,
                             measures, output_lines, output_rule, unsettled)

VDD = 1.8
MOVE = 0.18
MIDDLE = 0.9
PS = 1e-12
EXACT = 1e-15

# Inputs cross 0.9 V at 150 ps, and their edge starts at 110 ps
INPUT_TIMES = [0.0, 100 * PS, 200 * PS, 400 * PS]
INPUT_RISE = [0.0, 0.0, 1.8, 1.8]
INPUT_FALL = [1.8, 1.8, 0.0, 0.0]


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.kit_paths().liberty)


def test_output_rule_by_arc_and_edge():
    assert output_rule("three_state_enable", "rise", VDD) == OutputRule("enable", hold=0.0)
    assert output_rule("three_state_enable", "fall", VDD) == OutputRule("enable", hold=VDD)
    assert output_rule("three_state_disable", "rise", VDD) == OutputRule("disable", pull=VDD)
    assert output_rule("three_state_disable", "fall", VDD) == OutputRule("disable", pull=0.0)
    assert output_rule("combinational", "rise", VDD) == OutputRule("driven")
    assert output_rule("three_state_disable", "fall", VDD).disable
    assert not output_rule("three_state_enable", "fall", VDD).disable
    assert not output_rule("combinational", "fall", VDD).disable

    # reject a garbled edge
    with pytest.raises(ValueError, match="'up'"):
        output_rule("three_state_disable", "up", VDD)


def test_falling_output_after_a_rising_input():
    # 1.0 V falls to 0 V from 150 ps to 350 ps, crossing 0.82 V at 186 ps
    found = disable_delay(INPUT_TIMES, INPUT_RISE, MIDDLE, "rise",
                          [0.0, 150 * PS, 350 * PS, 400 * PS], [1.0, 1.0, 0.0, 0.0], "fall", MOVE)
    assert found == pytest.approx(36 * PS, abs=EXACT)


def test_rising_output_after_a_falling_input():
    # 0.25 V rises to 1.75 V from 150 ps to 300 ps, crossing 0.43 V at 168 ps
    found = disable_delay(INPUT_TIMES, INPUT_FALL, MIDDLE, "fall",
                          [0.0, 150 * PS, 300 * PS, 400 * PS], [0.25, 0.25, 1.75, 1.75], "rise", MOVE)
    assert found == pytest.approx(18 * PS, abs=EXACT)


def test_a_crossing_before_the_input_edge_does_not_count():
    # dip through 0.82 V at 52 ps and back at 68 ps, then fall through it at 186 ps
    times = [0.0, 40 * PS, 60 * PS, 80 * PS, 150 * PS, 350 * PS, 400 * PS]
    volts = [1.0, 1.0, 0.7, 1.0, 1.0, 0.0, 0.0]
    found = disable_delay(INPUT_TIMES, INPUT_RISE, MIDDLE, "rise", times, volts, "fall", MOVE)
    assert found == pytest.approx(36 * PS, abs=EXACT)


def test_the_last_crossing_after_the_input_edge_counts():
    # fall through 0.82 V at 166 ps, return at 194 ps, fall again at 236 ps
    times = [0.0, 160 * PS, 180 * PS, 200 * PS, 230 * PS, 250 * PS, 400 * PS]
    volts = [1.0, 1.0, 0.4, 1.0, 1.0, 0.4, 0.4]
    found = disable_delay(INPUT_TIMES, INPUT_RISE, MIDDLE, "rise", times, volts, "fall", MOVE)
    assert found == pytest.approx(86 * PS, abs=EXACT)


def test_a_crossing_only_before_the_input_edge_has_no_delay():
    # fall through 0.82 V at 47.2 ps and stay low
    times = [0.0, 40 * PS, 60 * PS, 400 * PS]
    volts = [1.0, 1.0, 0.5, 0.5]
    with pytest.raises(CrossingError, match="after the input edge"):
        disable_delay(INPUT_TIMES, INPUT_RISE, MIDDLE, "rise", times, volts, "fall", MOVE)


def test_a_crossing_either_side_of_the_input_edge_start():
    # fall 0.36 V in 10 ps from start, crossing 0.82 V 5 ps later
    def output(start):
        return [0.0, start * PS, (start + 10) * PS, 400 * PS], [1.0, 1.0, 0.64, 0.64]

    # cross at 109 ps, before the edge starts at 110 ps
    with pytest.raises(CrossingError):
        disable_delay(INPUT_TIMES, INPUT_RISE, MIDDLE, "rise", *output(104), "fall", MOVE)

    # cross at 111 ps, after the edge starts but before the input threshold
    found = disable_delay(INPUT_TIMES, INPUT_RISE, MIDDLE, "rise", *output(106), "fall", MOVE)
    assert found == pytest.approx(-39 * PS, abs=EXACT)


def test_negative_delay_inside_the_input_edge():
    # fall from 1.0 V to 0.0 V between 120 ps and 140 ps, crossing 0.82 V at 123.6 ps
    times = [0.0, 120 * PS, 140 * PS, 400 * PS]
    volts = [1.0, 1.0, 0.0, 0.0]
    found = disable_delay(INPUT_TIMES, INPUT_RISE, MIDDLE, "rise", times, volts, "fall", MOVE)
    assert found == pytest.approx(-26.4 * PS, abs=EXACT)


def test_the_output_must_move_the_full_share():
    times = [0.0, 150 * PS, 350 * PS, 400 * PS]

    # move 0.17 V, short of 0.18 V
    with pytest.raises(CrossingError):
        disable_delay(INPUT_TIMES, INPUT_RISE, MIDDLE, "rise", times, [1.0, 1.0, 0.83, 0.83], "fall", MOVE)
    with pytest.raises(CrossingError):
        disable_delay(INPUT_TIMES, INPUT_FALL, MIDDLE, "fall", times, [0.25, 0.25, 0.42, 0.42], "rise", MOVE)

    # move 0.19 V, crossing 0.82 V at 0.18 / 0.19 of the 200 ps segment
    found = disable_delay(INPUT_TIMES, INPUT_RISE, MIDDLE, "rise", times, [1.0, 1.0, 0.81, 0.81], "fall", MOVE)
    assert found == pytest.approx(0.18 / 0.19 * 200 * PS, abs=EXACT)


def test_garbled_disable_input_fails():
    times = [0.0, 150 * PS, 350 * PS, 400 * PS]
    volts = [1.0, 1.0, 0.0, 0.0]

    # reject empty waveforms
    with pytest.raises(CrossingError):
        disable_delay([], [], MIDDLE, "rise", times, volts, "fall", MOVE)
    with pytest.raises(CrossingError):
        disable_delay(INPUT_TIMES, INPUT_RISE, MIDDLE, "rise", [], [], "fall", MOVE)

    # reject a move that is not positive
    for move in (0.0, -MOVE, float("nan")):
        with pytest.raises(CrossingError, match="positive"):
            disable_delay(INPUT_TIMES, INPUT_RISE, MIDDLE, "rise", times, volts, "fall", move)

    # reject a garbled edge on either side
    with pytest.raises(CrossingError, match="'up'"):
        disable_delay(INPUT_TIMES, INPUT_RISE, MIDDLE, "up", times, volts, "fall", MOVE)
    with pytest.raises(CrossingError, match="'up'"):
        disable_delay(INPUT_TIMES, INPUT_RISE, MIDDLE, "rise", times, volts, "up", MOVE)

    # reject times and values of unequal length
    with pytest.raises(CrossingError):
        disable_delay(INPUT_TIMES, INPUT_RISE, MIDDLE, "rise", times[:3], volts, "fall", MOVE)


def test_disable_delay_in_ngspice(tmp_path):
    # z_fall crosses 0.82 V at 186 ps, z_rise crosses 0.43 V at 168 ps
    circuit = "\n".join([
        "vrise te_rise 0 pwl(0 0 100p 0 200p 1.8)",
        "vfall te_fall 0 pwl(0 1.8 100p 1.8 200p 0)",
        "vzfall z_fall 0 pwl(0 1.0 150p 1.0 350p 0)",
        "vzrise z_rise 0 pwl(0 0.25 150p 0.25 300p 1.75)"])
    run = Run("disable", 400 * PS, 1 * PS,
              [DisableDelay("z_fall_delay", "te_rise", MIDDLE, "rise", "z_fall", "fall", MOVE),
               DisableDelay("z_rise_delay", "te_fall", MIDDLE, "fall", "z_rise", "rise", MOVE)],
              ["te_rise", "te_fall", "z_fall", "z_rise"])
    print(f"test: running the disable deck in {tmp_path}")
    measured = run_session("disable delay", circuit, [run], tmp_path, "disable", [], devices=False)[0]

    # check the levels ngspice read at time zero
    assert measured.spice["z_fall_delay_from"] == pytest.approx(1.0, abs=1e-9)
    assert measured.spice["z_rise_delay_from"] == pytest.approx(0.25, abs=1e-9)

    # check both figures against the hand values
    for name, expected in (("z_fall_delay", 36 * PS), ("z_rise_delay", 18 * PS)):
        print(f"test: {name} {measured.values[name] * 1e12:.4f} ps by the crossing code, "
              f"{measured.spice[name] * 1e12:.4f} ps by .meas")
        assert measured.values[name] == pytest.approx(expected, abs=0.1 * PS)
        assert measured.spice[name] == pytest.approx(expected, abs=0.1 * PS)


def test_output_lines_by_rule():
    assert output_lines(output_rule("three_state_enable", "rise", VDD), "z", "1") == [".ic v(z)=0"]
    assert output_lines(output_rule("three_state_enable", "fall", VDD), "z", "1") == [".ic v(z)=1.8"]
    assert output_lines(output_rule("three_state_disable", "rise", VDD), "z", "1") == [
        "vpull1 pull1 0 1.8", f"rpull1 z pull1 {PULL_OHMS:g}"]
    assert output_lines(output_rule("three_state_disable", "fall", VDD), "z", "1") == [
        "vpull1 pull1 0 0", f"rpull1 z pull1 {PULL_OHMS:g}"]
    assert output_lines(output_rule("combinational", "fall", VDD), "z", "1") == []
    assert PULL_OHMS == 10e3


def test_disable_measures_one_delay(header):
    rule = output_rule("three_state_disable", "fall", header.nom_voltage)
    found = measures(header, rule, "a", "te_b", "z", "rise", "fall")
    assert len(found) == 1
    assert isinstance(found[0], DisableDelay)
    assert (found[0].name, found[0].source, found[0].target) == ("a_delay", "te_b", "z")
    assert (found[0].source_edge, found[0].target_edge) == ("rise", "fall")
    assert found[0].source_level == pytest.approx(header.thresholds("rise", "fall")[0])
    assert found[0].move == pytest.approx(DISABLE_SHARE * header.nom_voltage)

    # a disable arc's slew is zero, but its delay must be there
    assert measured_figures(rule, {"a_delay": 3e-11}, "a") == (3e-11, 0.0)
    with pytest.raises(KeyError):
        measured_figures(rule, {}, "a")


def test_driven_measures_delay_and_slew(header):
    rule = output_rule("combinational", "rise", header.nom_voltage)
    found = measures(header, rule, "a", "a_in", "y", "fall", "rise")
    assert [type(measure) for measure in found] == [Delay, Slew]
    assert [measure.name for measure in found] == ["a_delay", "a_slew"]
    assert measured_figures(rule, {"a_delay": 3e-11, "a_slew": 5e-11}, "a") == (3e-11, 5e-11)

    # a missing slew must not read as zero
    with pytest.raises(KeyError):
        measured_figures(rule, {"a_delay": 3e-11}, "a")


def test_edge_figures_by_rule(header):
    rule = output_rule("three_state_disable", "fall", header.nom_voltage)
    times = [0.0, 150 * PS, 350 * PS, 400 * PS]
    found = edge_figures(header, rule, INPUT_TIMES, INPUT_RISE, times, [1.0, 1.0, 0.0, 0.0], "rise", "fall")
    assert found[0] == pytest.approx(36 * PS, abs=EXACT)
    assert found[1] == 0.0

    # an output that never moves the share has no figures
    with pytest.raises(CrossingError):
        edge_figures(header, rule, INPUT_TIMES, INPUT_RISE, times, [1.0, 1.0, 0.9, 0.9], "rise", "fall")

    # a driven arc takes the delay and slew of the crossing code
    driven = output_rule("combinational", "fall", header.nom_voltage)
    volts = [1.8, 1.8, 0.0, 0.0]
    expected = crossings.edge_figures(INPUT_TIMES, INPUT_RISE, times, volts, header.thresholds("rise", "fall"),
                                      "rise", "fall")
    assert edge_figures(header, driven, INPUT_TIMES, INPUT_RISE, times, volts, "rise", "fall") == expected
    assert expected[0] == pytest.approx(100 * PS, abs=EXACT)
    assert expected[1] == pytest.approx(120 * PS, abs=EXACT)


def test_unknown_timing_type_has_no_rule():
    with pytest.raises(ValueError):
        output_rule("three_state_disabled", "rise", VDD)


# The settled end of a truth run's window

BAND = SETTLE_SHARE * VDD
TINY = 1e-6


@pytest.mark.parametrize("edge, start, inside, past", [
    ("rise", 0.0, VDD - BAND + TINY, VDD - BAND - TINY),
    ("fall", VDD, BAND - TINY, BAND + TINY),
])
def test_a_driven_node_settles_within_its_band_of_the_rail(header, edge, start, inside, past):
    driven = OutputRule("driven")
    assert unsettled(header, driven, [start, inside], edge) == ""
    assert "more than 0.09 V from" in unsettled(header, driven, [start, past], edge)

    # an overshoot past the rail is as far from it as an undershoot
    over = VDD + BAND + TINY if edge == "rise" else -BAND - TINY
    assert unsettled(header, driven, [start, over], edge)


@pytest.mark.parametrize("edge, start, sign", [("rise", 0.0, 1), ("fall", VDD, -1)])
def test_a_disable_output_settles_once_it_has_moved_twice_the_measured_move(header, edge, start, sign):
    rule = output_rule("three_state_disable", edge, VDD)
    need = 2 * DISABLE_SHARE * VDD
    assert unsettled(header, rule, [start, start + sign * (need + TINY)], edge) == ""
    assert "towards its pull" in unsettled(header, rule, [start, start + sign * (need - TINY)], edge)
    # moving the other way is no settling
    assert unsettled(header, rule, [start, start - sign * need * 2], edge)


@pytest.mark.parametrize("volts", [[], [VDD], [0.0, float("nan")], [float("nan"), VDD]])
def test_a_short_or_garbled_waveform_is_not_settled(header, volts):
    assert unsettled(header, OutputRule("driven"), volts, "rise")
    assert unsettled(header, output_rule("three_state_disable", "rise", VDD), volts, "rise")


def test_a_settle_edge_must_be_rise_or_fall(header):
    with pytest.raises(ValueError, match="rise"):
        unsettled(header, OutputRule("driven"), [0.0, VDD], "up")
