# Threshold crossings, delays and slews

import numpy as np


class CrossingError(Exception):
    pass


def crossings(times, values, level):
    """Times and edges ('rise' or 'fall') where a waveform passes a level.

    A sample lying exactly on the level is no crossing by itself: the waveform
    must reach the other side, so a threshold equal to a rail stays uncrossed.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise CrossingError("times and values must be 1-D arrays of one length")
    sign = np.sign(values - level)
    found = []
    last_index = None
    for index in np.flatnonzero(sign):
        if last_index is not None and sign[index] != sign[last_index]:
            # interpolate between the last sample on the old side and the first on the new
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            moment = t1 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            found.append((float(moment), "rise" if sign[index] > 0 else "fall"))
        last_index = index
    return found


def last_crossing(times, values, level, edge):
    matches = [moment for moment, direction in crossings(times, values, level) if direction == edge]
    if not matches:
        raise CrossingError(f"no {edge} crossing of {level:.4f} V")
    return matches[-1]


def transition(times, values, lower, upper, edge):
    """Slew of the last transition: both crossings belong to the same edge.

    The far threshold's last crossing ends the edge; the near threshold's last
    crossing before it starts the edge, so an earlier edge or glitch is skipped.
    """
    near, far = (lower, upper) if edge == "rise" else (upper, lower)
    end = last_crossing(times, values, far, edge)
    starts = [moment for moment, direction in crossings(times, values, near)
              if direction == edge and moment <= end]
    if not starts:
        raise CrossingError(f"no {edge} crossing of {near:.4f} V before {end:.4e} s")
    return end - starts[-1], starts[-1], end
