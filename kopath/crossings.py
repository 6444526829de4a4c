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


def check_edge(edge):
    if edge not in ("rise", "fall"):
        raise CrossingError(f"edge must be 'rise' or 'fall', not {edge!r}")


def delay(in_times, in_values, in_level, in_edge, out_times, out_values, out_level, out_edge):
    """Output's last crossing less the input's last crossing.

    A slow input can cross its threshold after the output has crossed its own,
    and the delay is then negative, as Liberty tables allow.
    """
    check_edge(in_edge)
    check_edge(out_edge)
    end = last_crossing(out_times, out_values, out_level, out_edge)
    start = last_crossing(in_times, in_values, in_level, in_edge)
    return end - start


def disable_delay(in_times, in_values, in_level, in_edge, out_times, out_values, out_edge, move):
    """A disable arc's delay: from the input's last threshold crossing to the output's last crossing
    of the level move volts past its first sample, towards its pull.

    The output's first sample is the level it settles at with the pull
    attached. A crossing counts only after the input edge, which starts at the
    input's last crossing of the level move volts from the input's own first
    sample; an output that crosses only before it, or never, has no delay.
    """
    check_edge(in_edge)
    check_edge(out_edge)
    if not move > 0:
        raise CrossingError(f"the disable move must be positive, not {move!r} V")
    in_values = np.asarray(in_values, dtype=float)
    out_values = np.asarray(out_values, dtype=float)
    if in_values.size == 0 or out_values.size == 0:
        raise CrossingError("a disable delay needs samples of the input and the output")
    sign = {"rise": 1.0, "fall": -1.0}
    edge_start = last_crossing(in_times, in_values, in_values[0] + sign[in_edge] * move, in_edge)
    target = out_values[0] + sign[out_edge] * move
    after = [moment for moment, direction in crossings(out_times, out_values, target)
             if direction == out_edge and moment >= edge_start]
    if not after:
        raise CrossingError(f"no {out_edge} crossing of {target:.4f} V after the input edge starts at "
                            f"{edge_start:.4e} s")
    return after[-1] - last_crossing(in_times, in_values, in_level, in_edge)


def slew(times, values, lower, upper, edge):
    check_edge(edge)
    if not lower < upper:
        raise CrossingError(f"slew thresholds {lower:.4f} V and {upper:.4f} V are not in rising order")
    return transition(times, values, lower, upper, edge)[0]


def edge_figures(input_times, input_values, output_times, output_values, levels, input_edge, output_edge):
    """Delay and output slew of one edge, levels being the input, output, lower and upper thresholds."""
    input_level, output_level, lower, upper = levels
    found = delay(input_times, input_values, input_level, input_edge, output_times, output_values, output_level,
                  output_edge)
    return found, slew(output_times, output_values, lower, upper, output_edge)


def integral(times, values, segments=None):
    """Trapezoidal integral of each segment, restarting at every segment's first sample."""
    times = np.asarray(times)
    values = np.asarray(values)
    if np.iscomplexobj(times) or np.iscomplexobj(values):
        raise CrossingError("integral takes real times and values")
    times = times.astype(float)
    values = values.astype(float)
    if times.shape != values.shape or times.ndim != 1 or times.size == 0:
        raise CrossingError("times and values must be 1-D arrays of one length")
    if segments is None:
        segments = [slice(0, times.size)]
    if len(segments) == 0:
        raise CrossingError("integral needs at least one segment")

    # integrate each segment on its own
    results = []
    for number, segment in enumerate(segments):
        bounds_are_indices = isinstance(segment, slice) and all(
            bound is None or isinstance(bound, (int, np.integer)) for bound in (segment.start, segment.stop))
        if not bounds_are_indices or segment.step not in (None, 1):
            raise CrossingError(f"segment {number} is not a slice with unit step: {segment!r}")
        start = 0 if segment.start is None else segment.start
        stop = times.size if segment.stop is None else segment.stop
        if not 0 <= start < stop <= times.size:
            raise CrossingError(f"segment {number} ({segment.start}:{segment.stop}) is empty or "
                                f"outside the {times.size} samples")
        span, wave = times[start:stop], values[start:stop]
        results.append(float(np.sum(np.diff(span) * (wave[1:] + wave[:-1]) / 2)))
    return np.array(results)
