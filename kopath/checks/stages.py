# Models against transistor runs on unseen waveforms

import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kopath import kit
from kopath.checks.common import (ROOT, Bound, CheckError, arc_label, case_rule, cell_under_test,
                                  make_item, model_figures, model_file, report_cell, sensitised_models,
                                  side_label, side_pins, write_items)
from kopath.csm.model import load_models
from kopath.csm.solve import PiLoad, Waveform, warm_up
from kopath.ngspice import core_count
from kopath.transient import Run, run_session
from kopath.tristate import OutputRule, measured_figures, measures, output_lines, unsettled

# Worst-case bound on waveforms the fit never saw
BOUND = Bound(5.0, 2e-12)

WAVEFORMS = ROOT / "tests" / "cases" / "waveforms"

# A model's transient first runs to SHORT_STOP; when any case's pin or output has not settled there, or its
# figures cannot be measured there, the transient runs again to LONG_STOP, where all must have settled
SHORT_STOP = 1.5e-9
LONG_STOP = 3e-9

# Kept, since the convergence study of bench/truth_steps.py finds no passing limit from 16 ps down to 0.5 ps
MAX_STEP = 0.5e-12

# The rule of a stimulus pin, which a stimulus drives on both sides of its edge
DRIVEN = OutputRule("driven")

# Solve the transistor runs with KLU, since the one transient of a model's every case is a large circuit:
# on mux2_4's first model it took 88 s against 109 s with SPARSE, to the same figures
TRUTH_OPTIONS = ".options klu"


@dataclass(frozen=True)
class Stimulus:
    name: str
    path: Path
    subckt: str
    cells: tuple


@dataclass(frozen=True)
class Load:
    name: str
    value: object

    def lines(self, node, far, suffix):
        if isinstance(self.value, PiLoad):
            return [f"cn{suffix} {node} 0 {self.value.near:.9g}",
                    f"rw{suffix} {node} {far} {self.value.resistance:.9g}",
                    f"cf{suffix} {far} 0 {self.value.far:.9g}"]
        return [f"cl{suffix} {node} 0 {self.value:.9g}"]


def read_stimuli(folder=WAVEFORMS):
    """Each waveform file's stimulus subcircuit and the cells it instances."""
    stimuli = []
    for path in sorted(Path(folder).glob("*.sp")):
        subckt, cells = None, []
        for number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                if subckt is not None:
                    raise CheckError(f"{path}:{number}: second .subckt in a waveform file")
                if len(words) < 4 or words[2:4] != ["out", "vpwr"]:
                    raise CheckError(f"{path}:{number}: a stimulus has the ports out vpwr first")
                subckt = words[1]
            elif words[0].lower().startswith("x"):
                cells.append(words[-1])
        if subckt is None:
            raise CheckError(f"{path}: no stimulus .subckt")
        stimuli.append(Stimulus(path.stem, path, subckt, tuple(dict.fromkeys(cells))))
    if not stimuli:
        raise CheckError(f"{folder}: no waveform files")
    return stimuli


def read_loads(path=WAVEFORMS / "loads.toml"):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        loads = []
        for entry in data["load"]:
            if set(entry) == {"name", "capacitance"}:
                value = float(entry["capacitance"])
                if not value > 0:
                    raise ValueError(f"load {entry['name']} needs a positive capacitance")
            elif set(entry) == {"name", "near", "resistance", "far"}:
                value = PiLoad(float(entry["near"]), float(entry["resistance"]), float(entry["far"]))
            else:
                raise ValueError(f"load keys {sorted(entry)} are neither lumped nor pi")
            loads.append(Load(str(entry["name"]), value))
    except FileNotFoundError:
        raise CheckError(f"{path}: no load file") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{path}: {error}") from None
    if not loads:
        raise CheckError(f"{path}: no loads")
    return loads


@dataclass
class Case:
    number: int
    model_index: int
    arc: object
    side: tuple
    input_edge: str
    output_edge: str
    stimulus: Stimulus
    load: Load

    @property
    def label(self):
        return f"{self.stimulus.name}/{self.load.name}"


def stage_cases(cell, models, stimuli, loads):
    cases = []
    for arc, sensitisation, model_index in sensitised_models(cell, models):
        for stimulus in stimuli:
            for load in loads:
                cases.append(Case(len(cases), model_index, arc, tuple(sensitisation.side),
                                  sensitisation.input_edge, sensitisation.output_edge, stimulus, load))
    return cases


def stage_circuit(header, under, cases):
    """Every case side by side: its stimulus, the cell with side inputs tied, and its load."""
    vdd = header.nom_voltage
    lines = [TRUTH_OPTIONS, f"vvpwr vpwr 0 {vdd:g}"]
    for stimulus in dict.fromkeys(case.stimulus for case in cases):
        lines.append(f'.include "{stimulus.path}"')
    for case in cases:
        k = case.number
        start, end = (0.0, vdd) if case.input_edge == "rise" else (vdd, 0.0)
        lines.append(f"* {case.label} on {arc_label(case.arc)} {side_label(case.side)} {case.input_edge}")
        lines.append(f"xs{k} i{k} vpwr {case.stimulus.subckt} v0={start:g} v1={end:g}")
        pins = {case.arc.related_pin: f"i{k}", case.arc.pin: f"o{k}"}
        pins.update({pin: "vpwr" if value else "0" for pin, value in side_pins(case.arc, case.side)})
        lines.append(under.instance(f"dut{k}", pins))
        lines += under.stored_state(f"dut{k}", case.side, vdd)
        lines += case.load.lines(f"o{k}", f"f{k}", k)
        lines += output_lines(case_rule(header, case), f"o{k}", k)
    return "\n".join(lines)


def netlists_for(under, cases):
    """The cell under test and every cell a stimulus instances, each once."""
    names = [under.cell.name] + [name for case in cases for name in case.stimulus.cells]
    paths = []
    for name in dict.fromkeys(names):
        path = under.netlist.parent / f"{name}.spice"
        if not path.is_file():
            raise CheckError(f"a stimulus instances {name}, which has no netlist at {path}")
        paths.append(path)
    return paths


def unsettled_nodes(header, cases, measured):
    """Why a stage transient's figures cannot stand: its measurement error or each node not settled."""
    if measured.error:
        return [measured.error]
    found = []
    for case in cases:
        k = case.number
        for node, rule, edge in ((f"i{k}", DRIVEN, case.input_edge),
                                 (f"o{k}", case_rule(header, case), case.output_edge)):
            text = unsettled(header, rule, measured.plot.vector(node), edge)
            if text:
                found.append(f"{case.label} {node} {text}")
    return found


def run_truth(header, cell_name, cases, run_dir, max_step=MAX_STEP):
    """One transient of every case; each case's pin waveform, delay and width, and the stop it took."""
    under = cell_under_test(cell_name)
    found = []
    vectors = []
    for case in cases:
        k = case.number
        found += measures(header, case_rule(header, case), f"c{k}", f"i{k}", f"o{k}", case.input_edge,
                          case.output_edge)
        vectors += [f"i{k}", f"o{k}"]
    circuit = stage_circuit(header, under, cases)
    for stop in (SHORT_STOP, LONG_STOP):
        last = stop == LONG_STOP
        run = Run("stages", stop, max_step, found, vectors)
        measured = run_session(f"{cell_name} unseen waveforms", circuit, [run], run_dir,
                               "stages-long" if last else "stages", netlists_for(under, cases), tolerate=True)[0]
        why = unsettled_nodes(header, cases, measured)
        if not why:
            break
        if last:
            raise CheckError(f"{cell_name} unseen waveforms at {stop * 1e9:g} ns: " + "; ".join(why[:3]))
    times = measured.plot.scale
    answers = [(measured.agreement, len(measured.values), stop)]
    for case in cases:
        k = case.number
        answers.append(measured_figures(case_rule(header, case), measured.values, f"c{k}")
                       + (times, measured.plot.vector(f"i{k}")))
    return answers


def pin_waveform(times, volts):
    """The simulated pin voltage as the solver's input, repeated time points dropped."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    keep = np.concatenate([[True], np.diff(times) > 0])
    return Waveform(times[keep], volts[keep])


_MODELS = {}


def solve_case(model_path, header, case, times, volts):
    """The model driven by the simulated pin waveform into the same load."""
    if model_path not in _MODELS:
        _MODELS[model_path] = load_models(model_path)
    model = _MODELS[model_path][case.model_index]
    return model_figures(header, model, pin_waveform(times, volts), case.load.value, case.input_edge,
                         case.output_edge)


def chosen_stimuli(stimuli, only):
    """The named waveforms, or all of them; a name with no waveform is an error."""
    if not only:
        return stimuli
    known = {stimulus.name: stimulus for stimulus in stimuli}
    unknown = [name for name in only if name not in known]
    if unknown:
        raise CheckError(f"no waveform {', '.join(unknown)} (known: {', '.join(known)})")
    return [known[name] for name in dict.fromkeys(only)]


def model_groups(cases):
    """The cases of each model, one transient each, so that the sessions share the cores and each circuit
    stays small."""
    groups = {}
    for case in cases:
        groups.setdefault(case.model_index, []).append(case)
    return list(groups.values())


def check_stages(names, build, pending_path, log=print, folder=WAVEFORMS, only=None):
    """Model against transistor runs on every unseen waveform and load; False when a miss is unlisted.

    only names a subset of the waveforms, as a fault's check uses; such a run
    judges its points the same way but writes no results, so that the Liberty
    step never takes a partial check for a whole one.
    """
    build = Path(build)
    paths = kit.kit_paths()
    header = kit.read_header(paths.liberty)
    stimuli = chosen_stimuli(read_stimuli(folder), only)
    loads = read_loads(Path(folder) / "loads.toml")
    log(f"stages: {len(stimuli)} waveforms ({', '.join(item.name for item in stimuli)}) into "
        f"{len(loads)} loads ({', '.join(item.name for item in loads)})")
    log(f"stages: solver core ready in {warm_up():.2f} s")
    passed = True
    with ProcessPoolExecutor(max_workers=core_count()) as pool:
        plans = []
        for name in names:
            model_path = model_file(build, name)
            under = cell_under_test(name)
            cases = stage_cases(under.cell, load_models(model_path), stimuli, loads)

            groups = model_groups(cases)
            log(f"stages: {name}: {len(cases)} cases in {len(groups)} transients, one a model")
            futures = [pool.submit(run_truth, header, name, group,
                                   build / "runs" / "stages" / f"{name}-{group[0].model_index}")
                       for group in groups]
            plans.append((name, model_path, [case for group in groups for case in group], futures))

        for name, model_path, cases, futures in plans:
            agreement, count, truth, stops = 0.0, 0, [], []
            for future in futures:
                (group_agreement, group_count, stop), *group_truth = future.result()
                agreement, count = max(agreement, group_agreement), count + group_count
                truth += group_truth
                stops.append(f"{stop * 1e9:g}")
            log(f"stages: {name}: .meas and the crossing code agree within {agreement * 1e15:.3f} fs "
                f"on {count} figures; transients stopped at {', '.join(stops)} ns")
            solved = [pool.submit(solve_case, str(model_path), header, case, times, volts)
                      for case, (_, _, times, volts) in zip(cases, truth)]
            items = []
            for case, (delay, width, _, _), answer in zip(cases, truth, solved):
                model_delay, model_width, failure = answer.result()
                items.append(make_item(BOUND, name, arc_label(case.arc), side_label(case.side),
                                       case.output_edge, case.label, (delay, width),
                                       (model_delay, model_width), failure))
            if only:
                log(f"stages: {name}: results not written, since only {len(stimuli)} waveforms ran")
            else:
                write_items(build / "checks" / "stages" / f"{name}.json", "stages", items,
                            {"bound": BOUND.text(), "agreement": agreement})
            passed = report_cell("stages", name, items, pending_path, BOUND, log) and passed
    return passed
