# Crossing, delay and slew tests

import numpy as np
import pytest

from kopath.crossings import CrossingError, crossings, delay, integral, last_crossing, slew, transition
from kopath.rawfile import RawError, read_raw
from spice_cases import printed, run_case

LOWER = 0.36
UPPER = 1.44
MIDDLE = 0.9


def test_rail_threshold_makes_no_crossing():
    # sit on the low rail, then rise
    times = [0.0, 1.0, 2.0, 3.0]
    assert crossings(times, [0.0, 0.0, 0.9, 1.8], 0.0) == []

    # touch the high rail exactly, then return
    assert crossings(times, [0.9, 1.8, 0.9, 0.0], 1.8) == []
    with pytest.raises(CrossingError):
        last_crossing(times, [0.9, 1.8, 0.9, 0.0], 1.8, "rise")


def test_slew_pairs_the_same_transition():
    # full rise and fall, a glitch through the lower threshold only, then the measured rise
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0]
    volts = [0.0, 1.8, 1.8, 0.0, 0.0, 0.9, 0.0, 0.0, 0.0, 1.8, 1.8]
    width, start, end = transition(times, volts, LOWER, UPPER, "rise")
    assert start == pytest.approx(8.2)
    assert end == pytest.approx(8.8)
    assert width == pytest.approx(0.6)

    # the glitch itself crosses the lower threshold twice
    lower_moments = [moment for moment, _ in crossings(times, volts, LOWER)]
    assert lower_moments == pytest.approx([0.2, 2.8, 4.4, 5.6, 8.2])
    assert slew(times, volts, LOWER, UPPER, "rise") == pytest.approx(0.6)

    # mirror image for a fall, with a glitch through the upper threshold only
    mirrored = [1.8 - volt for volt in volts]
    assert slew(times, mirrored, LOWER, UPPER, "fall") == pytest.approx(0.6)
    assert transition(times, mirrored, LOWER, UPPER, "fall")[1:] == pytest.approx((8.2, 8.8))

    # a slower earlier edge and a faster later one, then the other way round
    times = [0.0, 1.0, 2.0, 4.0, 5.0, 6.0, 7.0]
    assert slew(times, [0.0, 0.0, 1.8, 1.8, 0.0, 1.8, 1.8], LOWER, UPPER, "rise") == pytest.approx(0.6)
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 7.0]
    assert slew(times, [0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8], LOWER, UPPER, "rise") == pytest.approx(1.2)


def test_falling_slew_uses_the_upper_threshold_first():
    times = [0.0, 1.0, 2.0, 3.0]
    width, start, end = transition(times, [1.8, 1.8, 0.0, 0.0], LOWER, UPPER, "fall")
    assert (start, end) == pytest.approx((1.2, 1.8))
    assert width == pytest.approx(0.6)


def test_glitch_below_the_far_threshold_is_no_transition():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    volts = [0.0, 0.0, 1.2, 0.0, 0.0]
    with pytest.raises(CrossingError, match="no rise crossing of 1.4400"):
        transition(times, volts, LOWER, UPPER, "rise")


def test_wrong_direction_raises():
    times = [0.0, 1.0, 2.0, 3.0]
    volts = [0.0, 0.0, 1.8, 1.8]
    assert transition(times, volts, LOWER, UPPER, "rise")[0] == pytest.approx(0.6)
    with pytest.raises(CrossingError, match="no fall crossing"):
        transition(times, volts, LOWER, UPPER, "fall")
    with pytest.raises(CrossingError, match="no fall crossing"):
        last_crossing(times, volts, 0.9, "fall")


def test_crossing_is_exact_on_a_linear_segment():
    times = np.array([0.0, 1e-11, 3e-11, 4e-11])
    volts = np.array([0.0, 0.2, 1.6, 1.8])
    found = crossings(times, volts, 0.9)
    assert len(found) == 1
    moment, edge = found[0]
    assert edge == "rise"
    assert moment == pytest.approx(2e-11, rel=1e-12, abs=0)

    # a falling segment in the other order
    moment, edge = crossings(times, volts[::-1], 0.55)[0]
    assert edge == "fall"
    assert moment == pytest.approx(1e-11 + 2e-11 * (1.6 - 0.55) / 1.4, rel=1e-12, abs=0)


@pytest.mark.parametrize("times, volts", [
    ([0.0, 1.0, 2.0], [0.0, 1.8]),
    ([0.0, 1.0], [0.0, 1.0, 1.8]),
    ([[0.0, 1.0]], [[0.0, 1.8]]),
])
def test_mismatched_arrays_raise(times, volts):
    with pytest.raises(CrossingError, match="1-D arrays of one length"):
        crossings(times, volts, 0.9)


def test_slew_rejects_bad_thresholds_and_edges():
    times = [0.0, 1.0, 2.0, 3.0]
    volts = [0.0, 0.0, 1.8, 1.8]
    with pytest.raises(CrossingError, match="not in rising order"):
        slew(times, volts, UPPER, LOWER, "rise")
    with pytest.raises(CrossingError, match="not in rising order"):
        slew(times, volts, LOWER, LOWER, "rise")
    with pytest.raises(CrossingError, match="edge must be 'rise' or 'fall', not 'rising'"):
        slew(times, volts, LOWER, UPPER, "rising")


def test_delay_takes_the_last_input_edge():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]
    output = [1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 0.0, 0.0, 0.0]

    # input rises at 1.5 and 3.5, the later one wins
    early = [0.0, 0.0, 1.8, 0.0, 1.8, 1.8, 1.8, 1.8, 1.8]
    assert delay(times, early, MIDDLE, "rise", times, output, MIDDLE, "fall") == pytest.approx(2.0)

    # a slow input crossing after the output gives a negative delay, as ngspice's rise=last does
    late = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.8]
    assert delay(times, late, MIDDLE, "rise", times, output, MIDDLE, "fall") == pytest.approx(-2.0)

    # an input edge at the output's own moment counts
    same = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.8, 1.8, 1.8]
    assert delay(times, same, MIDDLE, "rise", times, output, MIDDLE, "fall") == pytest.approx(0.0)


def test_delay_without_crossings_raises():
    times = [0.0, 1.0, 2.0, 3.0]
    rising = [0.0, 0.0, 1.8, 1.8]
    falling = [1.8, 1.8, 0.0, 0.0]
    with pytest.raises(CrossingError, match="no fall crossing"):
        delay(times, rising, MIDDLE, "rise", times, rising, MIDDLE, "fall")
    with pytest.raises(CrossingError, match="no rise crossing of 0.9000 V"):
        delay(times, [0.0, 0.0, 0.0, 0.0], MIDDLE, "rise", times, falling, MIDDLE, "fall")
    with pytest.raises(CrossingError, match="edge must be"):
        delay(times, rising, MIDDLE, "up", times, falling, MIDDLE, "fall")


def test_integral_of_known_shapes():
    times = [0.0, 1.0, 2.0, 4.0]
    assert list(integral(times, [0.0, 2.0, 2.0, 0.0])) == [1.0 + 2.0 + 2.0]
    assert list(integral(times, [1.0, 1.0, 1.0, 1.0], [slice(0, 2), slice(2, 4), slice(3, 4)])) == [1.0, 2.0, 0.0]
    assert list(integral(times, [1.0, 1.0, 1.0, 1.0], [slice(None, 2), slice(1, None)])) == [1.0, 3.0]


@pytest.mark.parametrize("times, values, segments, message", [
    ([0.0, 1.0], [0.0, 1.0, 2.0], None, "1-D arrays of one length"),
    ([], [], None, "1-D arrays of one length"),
    ([0.0, 1.0], [0.0, 1.0j], None, "real times and values"),
    ([0.0, 1.0], [0.0, 1.0], [], "at least one segment"),
    ([0.0, 1.0], [0.0, 1.0], [slice(1, 1)], "segment 0 \\(1:1\\) is empty"),
    ([0.0, 1.0], [0.0, 1.0], [slice(0, 2), slice(0, 3)], "segment 1 \\(0:3\\) is empty or outside the 2"),
    ([0.0, 1.0], [0.0, 1.0], [slice(-1, 2)], "segment 0 \\(-1:2\\)"),
    ([0.0, 1.0], [0.0, 1.0], [slice(0, 2, 2)], "not a slice with unit step"),
    ([0.0, 1.0], [0.0, 1.0], [(0, 2)], "not a slice with unit step"),
])
def test_integral_rejects_garbled_input(times, values, segments, message):
    with pytest.raises(CrossingError, match=message):
        integral(times, values, segments)


# Real raw files from ngspice

def test_integral_restarts_at_every_boundary(tmp_path):
    # sweep boundaries inside one plot, v1 inner and v2 outer
    folder = run_case("rawfile/dc", tmp_path / "dc", ["dc.raw"])
    plot = read_raw(folder / "dc.raw")[0]
    segments = plot.segments()
    assert len(segments) == 3
    charges = integral(plot.scale, plot.vector("i(v1)"), segments)
    conductance = 1 / 1e3 + 1 / 2e3 + 1 / 3e3
    for charge, v2 in zip(charges, [0.0, 1.0, 2.0]):
        ends = [-(v1 - (v1 / 1e3 + v2 / 2e3) / conductance) / 1e3 for v1 in (0.0, 1.0)]
        assert charge == pytest.approx(sum(ends) / 2, rel=1e-12, abs=0)
    bridged = integral(plot.scale, plot.vector("i(v1)"))[0]
    assert bridged != pytest.approx(charges.sum(), rel=1e-3, abs=0)

    # sample boundaries between appended plots, one load a sample
    folder = run_case("rawfile/appended", tmp_path / "appended", ["appended.raw"])
    plots = read_raw(folder / "appended.raw")
    assert len(plots) == 3
    times = np.concatenate([sample.scale for sample in plots])
    current = np.concatenate([sample.vector("i(v1)") for sample in plots])
    ends = np.cumsum([len(sample.scale) for sample in plots])
    samples = [slice(int(start), int(end)) for start, end in zip([0, *ends[:-1]], ends)]
    charges = integral(times, current, samples)
    for charge, sample, load in zip(charges, plots, [0.1e-12, 0.2e-12, 0.3e-12]):
        assert charge == integral(sample.scale, sample.vector("i(v1)"))[0]
        swing = sample.vector("y")[-1] - sample.vector("y")[0]
        assert charge == pytest.approx(-load * swing, rel=1e-4, abs=0)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = run_case("crossings/rc_meas", tmp_path_factory.mktemp("rc_meas"), ["rc_meas.raw", "meas.txt"])
    return read_raw(folder / "rc_meas.raw")[0], dict(printed(folder / "meas.txt"))


# ngspice stores a meas result rounded to seven significant digits, so the deck
# keeps every delay and slew under 1 ns, where that rounding stays within 0.5e-16 s.
@pytest.mark.parametrize("source, sink, in_edge, out_edge", [
    ("a", "y", "rise", "fall"),
    ("c", "z", "fall", "rise"),
])
def test_delay_and_slew_agree_with_meas(measured, source, sink, in_edge, out_edge):
    plot, meas = measured
    times = plot.scale
    found = delay(times, plot.vector(source), MIDDLE, in_edge, times, plot.vector(sink), MIDDLE, out_edge)
    width = slew(times, plot.vector(sink), LOWER, UPPER, out_edge)
    print(f"test: {source}->{sink} delay {found:.6e} s against {meas[f'delay_{sink}']:.6e} s, "
          f"slew {width:.6e} s against {meas[f'slew_{sink}']:.6e} s")
    assert abs(found - meas[f"delay_{sink}"]) <= 1e-16
    assert abs(width - meas[f"slew_{sink}"]) <= 1e-16

    # the earlier edges of the run are skipped
    assert len([edge for _, edge in crossings(times, plot.vector(sink), MIDDLE) if edge == out_edge]) == 2


def test_missing_raw_file_stops_the_measurement(tmp_path):
    with pytest.raises(RawError, match="nokit.raw: cannot read raw file"):
        read_raw(tmp_path / "nokit.raw")
