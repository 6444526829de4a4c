# Rules for a three-state output on its enable and disable arcs

import math
from dataclasses import dataclass

from kopath import crossings
from kopath.transient import Delay, DisableDelay, Slew

# Disable delay: a pull to the rail opposite the driven level, and a move of this share of the supply
PULL_OHMS = 10e3
DISABLE_SHARE = 0.1

# A truth run's window is long enough once, at its end, a driven node lies within this share of the
# supply of the rail it moves to, and a disable arc's output has moved twice the measured move
SETTLE_SHARE = 0.05

# Timing types whose output is driven on both sides of the edge
DRIVEN_TYPES = ("combinational", "rising_edge", "falling_edge")


@dataclass(frozen=True)
class OutputRule:
    """How an arc's output starts and is loaded.

    An enable arc's output is held at hold volts while every other state
    settles, then released; a disable arc's output has PULL_OHMS to pull volts
    on top of its load. A driven arc has neither.
    """

    kind: str
    hold: float = None
    pull: float = None

    @property
    def disable(self):
        return self.kind == "disable"


def output_rule(timing_type, output_edge, vdd):
    """The rule of one arc type and output edge.

    An enable arc starts at the rail opposite the level it drives (Z1 rises
    from 0 V, Z0 falls from the supply). A disable arc's edge names the table
    it fills: rise for 0Z, whose output leaves the low rail and is pulled up,
    fall for 1Z, pulled down.
    """
    if output_edge not in ("rise", "fall"):
        raise ValueError(f"output edge must be 'rise' or 'fall', not {output_edge!r}")
    if timing_type == "three_state_enable":
        return OutputRule("enable", hold=0.0 if output_edge == "rise" else vdd)
    if timing_type == "three_state_disable":
        return OutputRule("disable", pull=vdd if output_edge == "rise" else 0.0)
    if timing_type not in DRIVEN_TYPES:
        raise ValueError(f"no output rule for timing type {timing_type!r}")
    return OutputRule("driven")


def edge_figures(header, rule, input_times, input_volts, output_times, output_volts, input_edge, output_edge):
    """Delay and transition of one edge in seconds by the arc's rule.

    A disable arc's delay is the move of DISABLE_SHARE of the supply from the
    output's settled level, and its transition is written as zero.
    """
    if rule.disable:
        found = crossings.disable_delay(input_times, input_volts, header.thresholds(input_edge, output_edge)[0],
                                        input_edge, output_times, output_volts, output_edge,
                                        DISABLE_SHARE * header.nom_voltage)
        return found, 0.0
    return crossings.edge_figures(input_times, input_volts, output_times, output_volts,
                                  header.thresholds(input_edge, output_edge), input_edge, output_edge)


def measures(header, rule, name, source, target, input_edge, output_edge):
    """The .meas lines of one edge: its delay and slew, or a disable arc's delay alone."""
    input_level, output_level, lower, upper = header.thresholds(input_edge, output_edge)
    if rule.disable:
        return [DisableDelay(f"{name}_delay", source, input_level, input_edge, target, output_edge,
                             DISABLE_SHARE * header.nom_voltage)]
    return [Delay(f"{name}_delay", source, input_level, input_edge, target, output_level, output_edge),
            Slew(f"{name}_slew", target, lower, upper, output_edge)]


def measured_figures(rule, values, name):
    """Delay and slew of one edge from a run's figures; a disable arc has no slew and takes zero."""
    if rule.disable:
        return values[f"{name}_delay"], 0.0
    return values[f"{name}_delay"], values[f"{name}_slew"]


def output_lines(rule, node, suffix):
    """SPICE lines that put a rule on an output node: the hold as .ic, the pull as a resistor to its own source."""
    if rule.hold is not None:
        return [f".ic v({node})={rule.hold:g}"]
    if rule.pull is not None:
        return [f"vpull{suffix} pull{suffix} 0 {rule.pull:g}", f"rpull{suffix} {node} pull{suffix} {PULL_OHMS:g}"]
    return []


def unsettled(header, rule, volts, edge):
    """Why a node has not settled by the end of its run's window, or an empty text.

    volts is the node's waveform over the window; a driven node must end
    within SETTLE_SHARE of the supply of the rail its edge moves to, and a
    disable arc's output must have moved twice the measured move from its
    first value towards its pull, so that no later crossing of a measured
    level can follow.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if len(volts) < 2:
        return f"{len(volts)} samples"
    vdd = header.nom_voltage
    first, end = float(volts[0]), float(volts[-1])
    if not (math.isfinite(first) and math.isfinite(end)):
        return f"the waveform runs from {first} V to {end} V"
    if rule.disable:
        moved = end - first if edge == "rise" else first - end
        need = 2 * DISABLE_SHARE * vdd
        if moved < need:
            return f"output moved {moved:.4g} V of {need:.4g} V towards its pull"
        return ""
    rail = vdd if edge == "rise" else 0.0
    if abs(end - rail) > SETTLE_SHARE * vdd:
        return f"ends at {end:.4g} V, more than {SETTLE_SHARE * vdd:.4g} V from {rail:g} V"
    return ""
