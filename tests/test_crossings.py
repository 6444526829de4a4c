# Crossing, delay and slew tests

import numpy as np
import pytest

from kopath.crossings import CrossingError, crossings, last_crossing, transition

LOWER = 0.36
UPPER = 1.44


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
    slew, start, end = transition(times, volts, LOWER, UPPER, "rise")
    assert start == pytest.approx(8.2)
    assert end == pytest.approx(8.8)
    assert slew == pytest.approx(0.6)

    # the glitch itself crosses the lower threshold twice
    lower_moments = [moment for moment, _ in crossings(times, volts, LOWER)]
    assert lower_moments == pytest.approx([0.2, 2.8, 4.4, 5.6, 8.2])


def test_falling_slew_uses_the_upper_threshold_first():
    times = [0.0, 1.0, 2.0, 3.0]
    slew, start, end = transition(times, [1.8, 1.8, 0.0, 0.0], LOWER, UPPER, "fall")
    assert (start, end) == pytest.approx((1.2, 1.8))
    assert slew == pytest.approx(0.6)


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
    assert moment == pytest.approx(2e-11, rel=1e-12)

    # a falling segment in the other order
    moment, edge = crossings(times, volts[::-1], 0.55)[0]
    assert edge == "fall"
    assert moment == pytest.approx(1e-11 + 2e-11 * (1.6 - 0.55) / 1.4, rel=1e-12)


@pytest.mark.parametrize("times, volts", [
    ([0.0, 1.0, 2.0], [0.0, 1.8]),
    ([0.0, 1.0], [0.0, 1.0, 1.8]),
    ([[0.0, 1.0]], [[0.0, 1.8]]),
])
def test_mismatched_arrays_raise(times, volts):
    with pytest.raises(CrossingError, match="1-D arrays of one length"):
        crossings(times, volts, 0.9)
