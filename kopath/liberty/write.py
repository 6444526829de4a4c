# NLDM Liberty from the current-source models

import copy
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kopath import cells as cellfile
from kopath import kit
from kopath.crossings import CrossingError
from kopath.csm.model import CAPACITANCE, load_models
from kopath.csm.solve import Waveform, settled, solve
from kopath.tristate import OutputRule, edge_figures, output_rule

INTERPOLATION_PCT = 1.0
INTERPOLATION_PS = 0.4
REFINE_ROUNDS = 6
MAX_INDEX_POINTS = 48
CHUNK = 64

# A clock edge that starts no arc leaves the output where it is, so its charge is counted this long past
# the ramp. Ending at the ramp, dfrtp_1's CLK fall came out 1.165 fF against 1.331 fF from the transistor
# cell, and 1.331 fF with this
CLOCK_SETTLE = 0.5e-9
TABLE_NAMES = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition")}


class LibertyError(Exception):
    pass


@dataclass
class ArcTables:
    """Delay and transition of one arc, side state and output edge over slew and load."""

    arc: object
    side: tuple
    input_edge: str
    output_edge: str
    slews: np.ndarray
    loads: np.ndarray
    delay: np.ndarray
    transition: np.ndarray


@dataclass
class CellResult:
    name: str
    tables: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    output_capacitance: dict = field(default_factory=dict)


def input_wave(header, slew, edge, start):
    """The header's driver waveform for one slew, in volts and seconds."""
    scale = header.time_scale
    times = np.asarray(header.driver_times(slew)) * scale
    shares = np.asarray(header.driver_waveform.voltages)
    vdd = header.nom_voltage
    volts = vdd * shares if edge == "rise" else vdd * (1.0 - shares)
    times = np.concatenate([[0.0], start + times])
    volts = np.concatenate([[volts[0]], volts])
    return Waveform(times, volts)


def measure(header, model, results, waves, input_edge, output_edge):
    """Delay and transition in library time units, by the header's thresholds and the arc's rule."""
    scale = header.time_scale
    rule = output_rule(model.timing_type, output_edge, header.nom_voltage)
    delays, slews, failures = [], [], []
    for result, wave in zip(results, waves):
        if not result.ok:
            failures.append(result.failure)
            delays.append(np.nan)
            slews.append(np.nan)
            continue
        try:
            found, width = edge_figures(header, rule, wave.times, wave.volts, result.times,
                                        result.nodes[model.pin], input_edge, output_edge)
        except CrossingError as error:
            failures.append({"reason": str(error)})
            delays.append(np.nan)
            slews.append(np.nan)
            continue
        delays.append(found / scale)
        slews.append(width / header.slew_derate_from_library / scale)
    return np.array(delays), np.array(slews), failures


def bilinear(slews, loads, table, slew, load):
    i = int(np.clip(np.searchsorted(slews, slew) - 1, 0, len(slews) - 2))
    j = int(np.clip(np.searchsorted(loads, load) - 1, 0, len(loads) - 2))
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def interpolation_misses(header, slews, loads, tables, check, worst=None):
    """Intervals of each axis where the table's interpolation strays from the model."""
    bad_slew, bad_load = set(), set()
    limit_ps = INTERPOLATION_PS * 1e-12 / header.time_scale
    for (slew, load, i, j), values in check.items():
        for name, table in tables.items():
            expected = values[name]
            got = bilinear(slews, loads, table, slew, load)
            allowed = max(INTERPOLATION_PCT / 100 * abs(expected), limit_ps)
            if abs(got - expected) > allowed:
                if i is not None:
                    bad_slew.add(i)
                if j is not None:
                    bad_load.add(j)
                if worst is not None:
                    worst.append((abs(got - expected) / allowed, name, slew, load, got, expected))
    return bad_slew, bad_load


def midpoints(axis):
    return [0.5 * (axis[i] + axis[i + 1]) for i in range(len(axis) - 1)]


def _play_points(header, model, input_edge, output_edge, pairs, own=0.0):
    waves, caps, stops = [], [], []
    for slew, load in pairs:
        wave = input_wave(header, slew, input_edge, 10e-12)
        waves.append(wave)
        caps.append(external_load(load, own, model.pin) * header.capacitive_load_scale)
        stops.append(wave.times[-1])
    rule = output_rule(model.timing_type, output_edge, header.nom_voltage)
    results = solve(model, waves, caps, stops, rule=rule)
    return measure(header, model, results, waves, input_edge, output_edge)


def pin_charge(header, model, input_edge, output_edge, slew, load, rule=None, after=0.0):
    """Charge drawn at the input pin over one full swing, in farads per volt.

    The solve runs on for after seconds past the ramp, and then until the
    output has settled, so an edge that does not move the output still
    counts the charge of the nodes it moves.
    """
    wave = input_wave(header, slew, input_edge, 10e-12)
    rule = rule or output_rule(model.timing_type, output_edge, header.nom_voltage)
    result = solve(model, [wave], [load * header.capacitive_load_scale], [wave.times[-1] + after], rule=rule)[0]
    if not result.ok:
        raise LibertyError(f"{model.key}: pin charge solve failed ({result.failure})")
    charge = 0.0
    states = np.stack([result.nodes[name] for name in model.nodes], axis=-1)
    for branch in model.branches:
        if model.related_pin not in branch.inputs:
            continue
        row = branch.nodes.index(model.related_pin)
        columns = [result.input if name == model.related_pin else states[:, model.nodes.index(name)]
                   for name in branch.nodes]
        points = np.stack(columns, axis=-1)
        middle = 0.5 * (points[1:] + points[:-1])
        caps = branch.charges(middle)
        steps = np.diff(points, axis=0)
        charge += float(np.sum(caps[:, row, :] * steps))
    return abs(charge) / header.nom_voltage


# Levels of the output on the driver-off path, the supply split this many times
OFF_STEPS = 36


def driver_off_capacitance(model, off_volts, steps=OFF_STEPS):
    """A three-state output's capacitance with its driver off, in farads.

    The related pin sits at off_volts, which turns the driver off; the
    output is held at each of steps + 1 levels from 0 V to the supply while
    every other state settles, and the charge drawn along that path over the
    supply is the capacitance. The charge counts every state of the output's
    stage, not the output's rows alone, because an inner node of the stack
    that follows the output through a conducting device draws its charge
    through the pin.
    """
    vdd = model.vdd
    levels = np.linspace(0.0, vdd, steps + 1)
    states = np.stack([settled(model, off_volts, hold=level) for level in levels])
    nodes = model.nodes
    stage = {branch.stage for branch in model.branches if model.pin in branch.channel}
    stage_nodes = {name for branch in model.branches if branch.stage in stage for name in branch.channel}
    charge = 0.0
    for branch in model.branches:
        rows = [number for number, name in enumerate(branch.nodes) if name in stage_nodes]
        if not rows:
            continue
        columns = [np.full(len(levels), off_volts) if name == model.related_pin
                   else states[:, nodes.index(name)] for name in branch.nodes]
        points = np.stack(columns, axis=-1)
        caps = branch.charges(0.5 * (points[1:] + points[:-1]))
        charge += float(np.sum(caps[:, rows, :] * np.diff(points, axis=0)[:, None, :]))
    return charge / vdd


def written_capacitance(value):
    """A capacitance in library units as the Liberty prints it."""
    return float(f"{value:.7g}")


def three_state_capacitance(header, cell, models):
    """Each three-state output's driver-off capacitance as written, in library units.

    The larger over the disable models of its side states is taken.
    """
    by_key = {(model.related_pin, model.pin, model.timing_type, tuple(model.side)): model for model in models}
    found = {}
    for arc in cellfile.derive_arcs(cell):
        if arc.timing_type != "three_state_disable":
            continue
        for sensitisation in arc.sensitisations:
            model = by_key.get((arc.related_pin, arc.pin, arc.timing_type, tuple(sensitisation.side)))
            if model is None:
                raise LibertyError(f"{cell.name}: no model of {arc.related_pin}->{arc.pin} disable "
                                   f"{sensitisation.when() or 'any'}")
            off = header.nom_voltage if sensitisation.input_edge == "rise" else 0.0
            value = driver_off_capacitance(model, off) / header.capacitive_load_scale
            found[arc.pin] = max(found.get(arc.pin, 0.0), value)
    missing = [name for name, pin in cell.pins.items() if pin.three_state is not None and name not in found]
    if missing:
        raise LibertyError(f"{cell.name}: three-state output {missing[0]} has no disable arc to measure it")
    return {pin: written_capacitance(value) for pin, value in found.items()}


def external_load(load, own, pin=""):
    """The capacitor on an output for one index point, in library units.

    The index is the net's total capacitance, and OpenSTA counts a driver
    pin's own capacitance in it, so an output that has one is played with
    the index less that capacitance.
    """
    external = load - own
    if external < 0.0:
        raise LibertyError(f"{pin}: index point {load:.7g} lies below the pin's own capacitance {own:.7g}")
    return external


def clock_charge(header, model, edge, output_edge, slew, load):
    """A clock pin's charge over the edge that starts no arc, played on a clock-to-output model.

    The latch is searched from the state that edge starts in, which it
    keeps, and the solve runs CLOCK_SETTLE past the ramp, since Q does not
    move and the solve would stop at once.
    """
    held = copy.copy(model)
    held._packing = None
    held.start = dict(zip(model.nodes, settled(model, header.nom_voltage if edge == "fall" else 0.0)))
    return pin_charge(header, held, edge, output_edge, slew, load, rule=OutputRule("driven"), after=CLOCK_SETTLE)


def capacitance_only(header, models, slew, charge=None):
    """Rise and fall capacitance of each input that starts no arc, the larger over its models.

    Each such pin has a capacitance-only model for the clock low and one for
    it high, played on one ramp each way into no load.
    """
    charge = charge or pin_charge
    found = {}
    for model in models:
        if model.timing_type != CAPACITANCE:
            continue
        for edge in ("rise", "fall"):
            value = charge(header, model, edge, edge, slew, 0.0, rule=OutputRule("driven"))
            key = (model.related_pin, edge)
            found[key] = max(found.get(key, value), value)
    return found


_MODELS = {}


def _solve_chunk(model_path, model_index, header, input_edge, output_edge, pairs, own):
    """A worker's share of one table; each process reads a cell's models once."""
    if model_path not in _MODELS:
        _MODELS[model_path] = load_models(model_path)
    model = _MODELS[model_path][model_index]
    return _play_points(header, model, input_edge, output_edge, pairs, own)


def _solve_missing(header, jobs, missing, pool, model_path, models, owns):
    """Solve each job's missing points, in chunks over the pool when there is one."""
    answers = []
    if pool is None:
        for (name, arc, sensitisation, model), pairs in zip(jobs, missing):
            answers.append(_play_points(header, model, sensitisation.input_edge, sensitisation.output_edge,
                                        pairs, owns.get(arc.pin, 0.0)) if pairs else None)
        return answers
    futures = []
    for (name, arc, sensitisation, model), pairs in zip(jobs, missing):
        chunks = [pairs[start:start + CHUNK] for start in range(0, len(pairs), CHUNK)]
        futures.append([pool.submit(_solve_chunk, str(model_path), models.index(model), header,
                                    sensitisation.input_edge, sensitisation.output_edge, chunk,
                                    owns.get(arc.pin, 0.0))
                        for chunk in chunks])
    for parts in futures:
        if not parts:
            answers.append(None)
            continue
        done = [part.result() for part in parts]
        answers.append((np.concatenate([item[0] for item in done]),
                        np.concatenate([item[1] for item in done]),
                        [failure for item in done for failure in item[2]]))
    return answers


def build_cell(header, cell, models, slews, loads, log=print, pool=None, model_path=None):
    """Every arc, side state and edge of a cell on one index, grown until interpolation holds."""
    result = CellResult(cell.name)
    by_key = {(model.related_pin, model.pin, model.timing_type, tuple(model.side)): model
              for model in models}
    jobs = []
    for arc in cellfile.derive_arcs(cell):
        for sensitisation in arc.sensitisations:
            key = (arc.related_pin, arc.pin, arc.timing_type, tuple(sensitisation.side))
            name = f"{arc.related_pin}->{arc.pin} {sensitisation.when() or 'any'} {sensitisation.output_edge}"
            if key not in by_key:
                result.misses.append((name, "no model was characterised"))
                continue
            jobs.append((name, arc, sensitisation, by_key[key]))
    if result.misses:
        return result

    # a three-state output's own capacitance, which its tables' loads leave out
    owns = three_state_capacitance(header, cell, models)
    result.output_capacitance = {pin: value * header.capacitive_load_scale for pin, value in owns.items()}
    for pin, value in owns.items():
        log(f"{cell.name}: {pin} has {value * header.capacitive_load_scale * 1e15:.7g} fF with its driver "
            "off, so its tables are played into the index less that")

    # every model point is solved once; a split interval's midpoint becomes a grid point
    solved = [dict() for _ in jobs]
    slews, loads = list(slews), list(loads)
    for round_number in range(REFINE_ROUNDS + 1):
        log(f"{cell.name}: {len(jobs)} tables on {len(slews)} slews x {len(loads)} loads")
        slew_mid, load_mid = midpoints(slews), midpoints(loads)
        checks = ([(s, loads[j], i, None) for i, s in enumerate(slew_mid) for j in range(len(loads))]
                  + [(slews[i], c, None, j) for j, c in enumerate(load_mid) for i in range(len(slews))]
                  + [(s, c, i, j) for i, s in enumerate(slew_mid) for j, c in enumerate(load_mid)])
        grid_pairs = [(s, c) for s in slews for c in loads]
        wanted = grid_pairs + [(s, c) for s, c, _, _ in checks]
        bad_slew, bad_load = set(), set()
        tables = []
        missing = [[pair for pair in dict.fromkeys(wanted) if pair not in cache] for cache in solved]
        answers = _solve_missing(header, jobs, missing, pool, model_path, models, owns)
        for (name, arc, sensitisation, model), cache, pairs, answer in zip(jobs, solved, missing, answers):
            if pairs:
                delay, width, failures = answer
                if failures:
                    result.misses.append((name, _failure_text(failures[0])))
                    continue
                cache.update({pair: (d, w) for pair, d, w in zip(pairs, delay, width)})
            shape = (len(slews), len(loads))
            grid_delay = np.array([cache[pair][0] for pair in grid_pairs]).reshape(shape)
            grid_width = np.array([cache[pair][1] for pair in grid_pairs]).reshape(shape)
            check = {key: {"delay": cache[key[:2]][0], "transition": cache[key[:2]][1]} for key in checks}
            worst = []
            misses = interpolation_misses(header, np.array(slews), np.array(loads),
                                          {"delay": grid_delay, "transition": grid_width}, check, worst)
            for ratio, kind, slew, load, got, expected in sorted(worst, reverse=True)[:3]:
                log(f"  {name} {kind} at {slew:.4g} ns, {load:.4g} pF: table {got:.5g}, "
                    f"model {expected:.5g} ({ratio:.1f} times the share)")
            bad_slew |= misses[0]
            bad_load |= misses[1]
            tables.append(ArcTables(arc, tuple(sensitisation.side), sensitisation.input_edge,
                                    sensitisation.output_edge, np.array(slews), np.array(loads),
                                    grid_delay, grid_width))
        if result.misses:
            return result
        if not bad_slew and not bad_load:
            result.tables = tables
            break
        grown_slews = sorted(slews + [slew_mid[i] for i in bad_slew])
        grown_loads = sorted(loads + [load_mid[j] for j in bad_load])
        if round_number == REFINE_ROUNDS or max(len(grown_slews), len(grown_loads)) > MAX_INDEX_POINTS:
            result.misses.append(("index", f"interpolation stays over {INTERPOLATION_PCT}% or "
                                           f"{INTERPOLATION_PS} ps between index points on "
                                           f"{len(slews)} slews x {len(loads)} loads"))
            return result
        slews, loads = grown_slews, grown_loads

    # pin capacitance from charge over a full swing, the larger over side states
    middle = (slews[len(slews) // 2], loads[len(loads) // 2])
    for name, arc, sensitisation, model in jobs:
        charge = pin_charge(header, model, sensitisation.input_edge, sensitisation.output_edge, middle[0],
                            external_load(middle[1], owns.get(arc.pin, 0.0), arc.pin))
        key = (arc.related_pin, sensitisation.input_edge)
        result.capacitance[key] = max(result.capacitance.get(key, 0.0), charge)
    # a clock's other edge starts no arc, so its capacitance comes from the same models played on it, the
    # latch searched from the state that edge starts in, which it keeps
    for name, arc, sensitisation, model in jobs:
        edge = "fall" if sensitisation.input_edge == "rise" else "rise"
        if arc.timing_type in cellfile.CLOCKED_TYPES and (arc.related_pin, edge) not in result.capacitance:
            charge = clock_charge(header, model, edge, sensitisation.output_edge, *middle)
            key = (arc.related_pin, edge)
            result.capacitance[key] = max(result.capacitance.get(key, 0.0), charge)
    result.capacitance.update(capacitance_only(header, models, middle[0]))
    return result


def _failure_text(failure):
    if failure.get("node"):
        return (f"{failure['reason']} at node {failure['node']}, {failure['volts']:.3f} V, "
                f"t = {failure['time'] * 1e12:.1f} ps")
    return failure["reason"]


def default_tables(entries):
    """At each index point, the slowest side state's delay and its transition."""
    reference = entries[0]
    for entry in entries[1:]:
        if not (np.array_equal(entry.slews, reference.slews) and np.array_equal(entry.loads, reference.loads)):
            raise LibertyError(f"{reference.arc.related_pin}->{reference.arc.pin}: side states "
                               "have different indices")
    delays = np.stack([entry.delay for entry in entries])
    slowest = np.argmax(delays, axis=0)
    delay = np.take_along_axis(delays, slowest[None], axis=0)[0]
    widths = np.stack([entry.transition for entry in entries])
    width = np.take_along_axis(widths, slowest[None], axis=0)[0]
    return delay, width


def _numbers(values):
    return ", ".join(f"{value:.7g}" for value in values)


def _table(indent, name, template, slews, loads, values):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{_numbers(row)}"' for row in values)
    return (f'{pad}{name} ("{template}") {{\n'
            f'{pad}  index_1 ("{_numbers(slews)}");\n'
            f'{pad}  index_2 ("{_numbers(loads)}");\n'
            f'{pad}  values ( \\\n{rows});\n'
            f'{pad}}}\n')


def _template_name(slews, loads):
    return f"kopath_delay_{len(slews)}x{len(loads)}"


def library_header(header, name, templates):
    conditions = header.operating_conditions
    unit, scale_name = header.capacitive_load_unit
    lines = [
        f'library ("{name}") {{',
        '  technology ("cmos");',
        f'  delay_model : "{header.delay_model}";',
        f'  time_unit : "{header.time_unit}";',
        f'  voltage_unit : "{header.voltage_unit}";',
        f'  current_unit : "{header.current_unit}";',
        f'  leakage_power_unit : "{header.leakage_power_unit}";',
        f'  pulling_resistance_unit : "{header.pulling_resistance_unit}";',
        f'  capacitive_load_unit ({unit:g}, "{scale_name}");',
        f"  nom_process : {header.nom_process:g};",
        f"  nom_temperature : {header.nom_temperature:g};",
        f"  nom_voltage : {header.nom_voltage:g};",
        f'  operating_conditions ("{conditions.name}") {{',
        f"    process : {conditions.process:g};",
        f"    temperature : {conditions.temperature:g};",
        f"    voltage : {conditions.voltage:g};",
        f'    tree_type : "{conditions.tree_type}";',
        "  }",
        f'  default_operating_conditions : "{header.default_operating_conditions}";',
    ]
    for edge in ("rise", "fall"):
        for kind in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                     "slew_upper_threshold_pct"):
            lines.append(f"  {kind}_{edge} : {getattr(header, f'{kind}_{edge}'):g};")
    lines.append(f"  slew_derate_from_library : {header.slew_derate_from_library:g};")
    lines.append(f"  default_max_transition : {header.default_max_transition:g};")
    for supply, volts in header.voltage_map.items():
        lines.append(f'  voltage_map ("{supply}", {volts:g});')

    # driver waveform as the header gives it, the shape every table was played on
    waveform = header.driver_waveform
    lines += [
        f'  lu_table_template ("{waveform.template}") {{',
        '    variable_1 : input_net_transition;',
        '    variable_2 : normalized_voltage;',
        f'    index_1 ("{_numbers(range(1, len(waveform.slews) + 1))}");',
        f'    index_2 ("{_numbers(range(1, len(waveform.voltages) + 1))}");',
        "  }",
        f'  normalized_driver_waveform ("{waveform.template}") {{',
        f'    driver_waveform_name : "{waveform.name}";',
        f'    index_1 ("{_numbers(waveform.slews)}");',
        f'    index_2 ("{_numbers(waveform.voltages)}");',
        "    values ( \\\n" + ", \\\n".join(f'      "{_numbers(row)}"' for row in waveform.times) + ");",
        "  }",
    ]
    for slews, loads in templates:
        lines += [
            f'  lu_table_template ("{_template_name(slews, loads)}") {{',
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{_numbers(range(1, len(slews) + 1))}");',
            f'    index_2 ("{_numbers(range(1, len(loads) + 1))}");',
            "  }",
        ]
    return "\n".join(lines) + "\n"


def cell_text(header, cell, result, area):
    supplies = cell.supplies
    lines = [f'  cell ("{cell.name}") {{', f"    area : {area:.4f};"]
    bias = {"primary_power": "VPB", "primary_ground": "VNB"}
    for supply, kind in supplies.items():
        lines.append(f'    pg_pin ("{supply}") {{')
        lines.append(f'      pg_type : "{kind}";')
        lines.append(f'      voltage_name : "{supply}";')
        if kind in bias:
            lines.append(f'      related_bias_pin : "{bias[kind]}";')
        else:
            lines.append('      physical_connection : "device_layer";')
        lines.append("    }")
    power = next(name for name, kind in supplies.items() if kind == "primary_power")
    ground = next(name for name, kind in supplies.items() if kind == "primary_ground")
    if cell.ff is not None:
        lines += ff_text(cell.ff)

    for pin_name, pin in cell.pins.items():
        if pin.direction != "input":
            continue
        rise = result.capacitance.get((pin_name, "rise"))
        fall = result.capacitance.get((pin_name, "fall"))
        if rise is None or fall is None:
            raise LibertyError(f"{cell.name}: input {pin_name} has no measured capacitance")
        scale = header.capacitive_load_scale
        lines += [
            f'    pin ("{pin_name}") {{',
            '      direction : "input";',
        ]
        if pin.clock:
            lines.append('      clock : "true";')
        lines += [
            f"      capacitance : {max(rise, fall) / scale:.7g};",
            f"      rise_capacitance : {rise / scale:.7g};",
            f"      fall_capacitance : {fall / scale:.7g};",
            f'      related_power_pin : "{power}";',
            f'      related_ground_pin : "{ground}";',
            "    }",
        ]

    for pin_name, pin in cell.pins.items():
        if pin.direction != "output":
            continue
        entries = [entry for entry in result.tables if entry.arc.pin == pin_name]
        slews, loads = entries[0].slews, entries[0].loads
        lines += [
            f'    pin ("{pin_name}") {{',
            '      direction : "output";',
            f'      function : "{_function_text(pin.function)}";',
        ]
        if pin.three_state is not None:
            off = result.output_capacitance.get(pin_name)
            if off is None:
                raise LibertyError(f"{cell.name}: three-state output {pin_name} has no driver-off capacitance")
            lines += [f'      three_state : "{_function_text(pin.three_state)}";',
                      f"      capacitance : {off / header.capacitive_load_scale:.7g};"]
        lines += [
            f"      max_capacitance : {loads[-1]:.7g};",
            f"      max_transition : {slews[-1]:.7g};",
            f'      related_power_pin : "{power}";',
            f'      related_ground_pin : "{ground}";',
        ]
        for group in _timing_groups(entries):
            lines += _timing_text(group)
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


def ff_text(flip_flop):
    """The ff group: its two state names, clock, next state and any clear or preset."""
    stored, inverse = flip_flop.state
    lines = [f'    ff ("{stored}","{inverse}") {{']
    for key in ("clear", "preset", "clocked_on", "next_state"):
        expr = getattr(flip_flop, key)
        if expr is not None:
            lines.append(f'      {key} : "{_function_text(expr)}";')
    lines.append("    }")
    return lines


def _function_text(function):
    return getattr(function, "text", None) or str(function)


def _timing_groups(entries):
    """A default group of the slowest side state for each arc, then one group a side state with its when.

    A pin with arcs of both senses (a mux's select) gets one default group
    each sense.
    """
    arcs = []
    for entry in entries:
        if entry.arc not in arcs:
            arcs.append(entry.arc)
    groups = []
    for arc in arcs:
        mine = [entry for entry in entries if entry.arc == arc]
        sides = []
        for entry in mine:
            if entry.side not in sides:
                sides.append(entry.side)
        by_edge = {}
        for entry in mine:
            by_edge.setdefault(entry.output_edge, []).append(entry)
        default = {}
        for edge, edge_entries in by_edge.items():
            default[edge] = default_tables(edge_entries)
        groups.append((arc, None, default, mine[0].slews, mine[0].loads))

        # a flop's side states carry its stored state, which a when cannot name, and each edge has one
        if len(sides) > 1 and arc.timing_type not in cellfile.CLOCKED_TYPES:
            for side in sides:
                tables = {entry.output_edge: (entry.delay, entry.transition)
                          for entry in mine if entry.side == side}
                sensitisation = next(s for s in arc.sensitisations if tuple(s.side) == side)
                groups.append((arc, sensitisation, tables, mine[0].slews, mine[0].loads))
    return groups


def _timing_text(group):
    arc, sensitisation, tables, slews, loads = group
    template = _template_name(slews, loads)
    lines = ["      timing () {", f'        related_pin : "{arc.related_pin}";',
             f'        timing_sense : "{arc.timing_sense}";', f'        timing_type : "{arc.timing_type}";']
    if sensitisation is not None:
        lines.append(f'        when : "{sensitisation.when()}";')
        lines.append(f'        sdf_cond : "{sensitisation.sdf_cond()}";')
    text = "\n".join(lines) + "\n"
    for edge in ("rise", "fall"):
        if edge not in tables:
            continue
        delay, width = tables[edge]
        delay_name = TABLE_NAMES["delay"][0 if edge == "rise" else 1]
        width_name = TABLE_NAMES["transition"][0 if edge == "rise" else 1]
        text += _table(8, delay_name, template, slews, loads, delay)

        # a disable arc leaves its output floating, so its transition is written as zero
        if arc.timing_type == "three_state_disable":
            text += f'        {width_name} ("scalar") {{\n          values ("0");\n        }}\n'
        else:
            text += _table(8, width_name, template, slews, loads, width)
    return [text.rstrip("\n"), "      }"]


def write_library(header, cells, results, path, name):
    """The library text for every cell that was built whole; the rest are returned as misses."""
    paths = kit.kit_paths()
    kept = [(cells[result.name], result) for result in results if not result.misses and result.tables]
    templates = []
    for _, result in kept:
        key = (tuple(result.tables[0].slews), tuple(result.tables[0].loads))
        if key not in templates:
            templates.append(key)
    text = library_header(header, name, templates)
    for cell, result in kept:
        text += "\n" + cell_text(header, cell, result, kit.cell_area(paths.lef, cell.name))
    text += "}\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return [result for result in results if result.misses or not result.tables]
