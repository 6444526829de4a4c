# Solver speed against ngspice

import argparse
import json
import os
import shlex
import sys
import tempfile
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from kopath import kit
from kopath.cells import derive_arcs
from kopath.checks.common import cell_under_test
from kopath.crossings import edge_figures
from kopath.csm.model import load_models
from kopath.csm.solve import solve, warm_up
from kopath.liberty.write import input_wave
from kopath.ngspice import core_count, run_deck
from kopath.rawfile import read_raw
from kopath.transient import AGREEMENT, Delay, Run, Slew, compare, meas_values

ROOT = Path(__file__).resolve().parent.parent
SLEW = 0.1
LOAD = 0.01
START = 10e-12
MAX_STEP = 2e-12
GOAL = 10.0


@dataclass(frozen=True)
class Bench:
    """One arc and side state of a cell, ramped on its input with the side pins tied."""

    cell: str
    related_pin: str
    side: tuple
    input_edge: str


# a one-stage arc with a stack, and the three-stage mux select
BENCHES = [Bench("sky130_fd_sc_hd__nand3_1", "A", (("B", 1), ("C", 1)), "rise"),
           Bench("sky130_fd_sc_hd__mux2_4", "S", (("A0", 0), ("A1", 1)), "rise")]

DECK = """* {cell} {related_pin} transient for the solver benchmark
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
{instance}
vvpwr vpwr 0 {vdd}
vin in 0 pwl({pwl})
cl out 0 {load}
.control
repeat {repeats}
shell 'date +%s.%N >> stamps.txt'
tran {step} {stop} 0 {step}
shell 'date +%s.%N >> stamps.txt'
end
{meas}
write wave.raw v(in) v(out)
repeat {repeats}
shell 'date +%s.%N >> stamps.txt'
shell 'date +%s.%N >> stamps.txt'
end
quit
.endc
.end
"""


def log(text):
    print(f"bench: {text}", flush=True)


def arguments():
    parser = argparse.ArgumentParser(description=(
        "Time one ramp of each benchmark arc (" + ", ".join(f"{bench.cell} {bench.related_pin}" for bench in BENCHES)
        + ") through the compiled solver and the transistor cell through ngspice's transient, list each "
        f"cell's characterisation cost and write a report. Exits non-zero when the costs file is missing or "
        f"the solver is not at least {GOAL:g} times faster on every arc."))
    parser.add_argument("--build", type=Path, default=ROOT / "build",
                        help="build folder holding csm/ (default: build)")
    parser.add_argument("--repeats", type=int, default=200, help="solver repeats, best one taken")
    parser.add_argument("--spice-repeats", type=int, default=10,
                        help="tran runs in the ngspice session, best one taken")
    parser.add_argument("--report", type=Path, default=ROOT / "reports" / "performance.md")
    return parser.parse_args()


def bench_model(build, bench):
    """The model of the bench's arc and side state, and the output edge of its input edge."""
    model_path = build / "csm" / f"{bench.cell}.npz"
    if not model_path.is_file():
        raise SystemExit(f"bench: no model at {model_path}; characterise {bench.cell} first")
    models = [model for model in load_models(model_path)
              if model.related_pin == bench.related_pin and tuple(model.side) == bench.side]
    if len(models) != 1:
        raise SystemExit(f"bench: {model_path} holds {len(models)} models for {bench.related_pin} with side "
                         f"{bench.side}, not one")
    under = cell_under_test(bench.cell)
    arc = next(arc for arc in derive_arcs(under.cell) if arc.related_pin == bench.related_pin
               and any(tuple(item.side) == bench.side for item in arc.sensitisations))
    output_edge = next(item.output_edge for item in arc.sensitisations
                       if tuple(item.side) == bench.side and item.input_edge == bench.input_edge)
    return models[0], model_path, under, output_edge


def measure(header, times, output, wave, input_edge, output_edge):
    """Delay from the input's to the output's threshold, and the output transition, in seconds."""
    return edge_figures(wave.times, wave.volts, times, output, header.thresholds(input_edge, output_edge),
                        input_edge, output_edge)


def time_solver(model, wave, load, stop, repeats):
    """Best time of one solve over the repeats."""
    best = np.inf
    for number in range(repeats):
        began = time.perf_counter()
        result = solve(model, [wave], [load], [stop])[0]
        best = min(best, time.perf_counter() - began)
        if (number + 1) % 50 == 0 or number + 1 == repeats:
            log(f"solver repeat {number + 1} of {repeats}, best so far {best * 1e3:.3f} ms")
    if not result.ok:
        raise SystemExit(f"bench: the solver failed: {result.failure}")
    return best, result


def spice_measures(header, input_edge, output_edge):
    """The .meas lines of the last transient, which the crossing code repeats on its raw file."""
    input_level, output_level, lower, upper = header.thresholds(input_edge, output_edge)
    return [Delay("bench_delay", "in", input_level, input_edge, "out", output_level, output_edge),
            Slew("bench_slew", "out", lower, upper, output_edge)]


def time_ngspice(header, bench, under, output_edge, wave, load, stop, repeats):
    """Best time of the tran command, the stamps' own cost, and the delay and transition of the last run.

    A stamp runs date through a shell, which takes milliseconds, so the
    session also stamps empty pairs, and the best of those is the overhead
    that a tran interval holds besides the transient.
    """
    paths = kit.kit_paths()
    measures = spice_measures(header, bench.input_edge, output_edge)
    pwl = " ".join(f"{moment:.9e} {volts:.9e}" for moment, volts in zip(wave.times, wave.volts))
    pins = {name: "vpwr" if value else "0" for name, value in bench.side}
    pins.update({bench.related_pin: "in", under.cell.outputs()[0]: "out"})
    deck = DECK.format(models=paths.models, section=paths.model_section, netlist=under.netlist,
                       temperature=header.nom_temperature, cell=bench.cell, related_pin=bench.related_pin,
                       instance=under.instance("1", pins), vdd=header.nom_voltage, pwl=pwl, load=f"{load:.6e}",
                       step=f"{MAX_STEP:.3e}", stop=f"{stop:.6e}", repeats=repeats,
                       meas="\n".join(measure.meas() for measure in measures))
    with tempfile.TemporaryDirectory(prefix="kopath-bench-") as folder:
        log_path = run_deck(deck, folder, "transient", ["wave.raw", "stamps.txt"])
        stamps = np.array([float(stamp) for stamp in (Path(folder) / "stamps.txt").read_text().split()])
        plots = read_raw(Path(folder) / "wave.raw")
        run = Run("bench", stop, MAX_STEP, measures, ["in", "out"])
        figures = compare(run, plots[-1], meas_values(log_path))
    if len(stamps) != 4 * repeats:
        raise SystemExit(f"bench: ngspice left {len(stamps)} stamps, not {4 * repeats}")
    log(f"ngspice: .meas and the crossing code agree on the delay and transition within "
        f"{AGREEMENT * 1e12:g} ps")

    # pairs: transients first, then empty ones
    intervals = stamps[1::2] - stamps[0::2]
    transients, empty = intervals[:repeats], intervals[repeats:]
    log("ngspice tran intervals, ms: " + ", ".join(f"{seconds * 1e3:.2f}" for seconds in transients))
    log("ngspice empty stamp pairs, ms: " + ", ".join(f"{seconds * 1e3:.2f}" for seconds in empty))
    return transients.min(), empty.min(), (figures["bench_delay"], figures["bench_slew"])


def read_costs(path):
    """Rows of each cell's characterisation sessions, or None when the file is missing."""
    if not path.is_file():
        return None
    costs = json.loads(path.read_text())
    rows = []
    for cell, entry in sorted(costs.items()):
        cubes = [device["name"] for device in entry["devices"] if device["cube"]]
        devices = f"{len(entry['devices'])} devices, {len(cubes)} with cube tables"
        if cubes:
            devices += f" ({', '.join(cubes)})"
        for session in entry["sessions"]:
            kind = session["kind"] + (" (cached)" if session.get("cached") else "")
            rows.append((cell, kind, session["points"], session["seconds"],
                         session["ms_per_point"], session["wall_seconds"], devices))
    return rows


def ratio_text(ratio):
    return f"{ratio:.1f} times faster" if ratio >= 1 else f"{1 / ratio:.1f} times slower"


def run_bench(options, header, bench):
    """Time one arc on both sides; its report lines and whether the goal is met."""
    model, model_path, under, output_edge = bench_model(options.build, bench)
    wave = input_wave(header, SLEW, bench.input_edge, START)
    load = LOAD * header.capacitive_load_scale
    log(f"{bench.cell} {model.key}: input {bench.input_edge}, slew {SLEW} ns, load {load * 1e15:.1f} fF, "
        f"model {model_path}")

    # solver, with the model packed before the clock starts
    began = time.perf_counter()
    solve(model, [wave], [load], [wave.times[-1]])
    first = time.perf_counter() - began
    log(f"first solve of the model, packing its tables and settling its DC states: {first:.2f} s "
        "(not counted)")
    solver_seconds, result = time_solver(model, wave, load, wave.times[-1], options.repeats)
    span = result.times[-1]

    # ngspice on the transistor cell over the same span
    log(f"ngspice: {options.spice_repeats} tran runs to {span * 1e12:.1f} ps in one session")
    raw_seconds, stamp_seconds, (spice_delay, spice_slew) = time_ngspice(
        header, bench, under, output_edge, wave, load, span, options.spice_repeats)
    spice_seconds = raw_seconds - stamp_seconds

    # solver again, so that both sides sample the machine's slow and quiet spells
    again, result = time_solver(model, wave, load, wave.times[-1], options.repeats)
    solver_seconds = min(solver_seconds, again)
    solver_delay, solver_slew = measure(header, result.times, result.nodes[model.pin], wave, bench.input_edge,
                                        output_edge)
    log(f"solver: {solver_seconds * 1e3:.3f} ms a waveform (best of {2 * options.repeats}), {result.steps} "
        f"steps, delay {solver_delay * 1e12:.2f} ps, transition {solver_slew * 1e12:.2f} ps")
    log(f"ngspice: tran {spice_seconds * 1e3:.2f} ms (best interval {raw_seconds * 1e3:.2f} ms less "
        f"{stamp_seconds * 1e3:.2f} ms of stamping), delay {spice_delay * 1e12:.2f} ps, "
        f"transition {spice_slew * 1e12:.2f} ps")

    ratio = spice_seconds / solver_seconds
    met = ratio >= GOAL
    log(f"{bench.cell}: the solver is {ratio_text(ratio)} than the ngspice transient; goal at least "
        f"{GOAL:g} times: {'met' if met else 'MISSED'}")
    stages = len({branch.stage for branch in model.branches})
    lines = [
        f"## One ramp: {bench.cell} {model.key}",
        "",
        f"Input {bench.input_edge} with the header's driver waveform at {SLEW} ns slew, output {output_edge} "
        f"into {load * 1e15:.1f} fF through {stages} stage{'s' if stages > 1 else ''} and {len(model.nodes)} solver "
        f"states, simulated to "
        f"{span * 1e12:.1f} ps (where the solver stopped, settled).",
        "",
        "| | solver | ngspice |",
        "|---|---|---|",
        f"| delay, 50% to 50% | {solver_delay * 1e12:.2f} ps | {spice_delay * 1e12:.2f} ps |",
        f"| output transition, 20% to 80% | {solver_slew * 1e12:.2f} ps | {spice_slew * 1e12:.2f} ps |",
        f"| time | {solver_seconds * 1e3:.3f} ms, best of {2 * options.repeats} | "
        f"{spice_seconds * 1e3:.2f} ms, best of {options.spice_repeats} "
        f"({raw_seconds * 1e3:.2f} ms less {stamp_seconds * 1e3:.2f} ms of stamping) |",
        "",
        f"The solver is **{ratio_text(ratio)}** than the ngspice transient. "
        f"Goal: at least {GOAL:g} times faster, {'met' if met else 'missed'}. The model's first solve "
        f"took {first:.2f} s, not counted.",
        "",
    ]
    return lines, met


def main():
    options = arguments()
    command = shlex.join([os.path.relpath(sys.executable), *sys.argv])
    started = datetime.now(timezone.utc)
    usable = core_count()
    header = kit.read_header(kit.kit_paths().liberty)

    # one core for both, so that they run at one speed
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    log(f"running on core {core}, which ngspice inherits")
    compile_seconds = warm_up()
    log(f"solver core compiled or loaded from cache in {compile_seconds:.2f} s (not counted)")

    lines = [
        "# Solver performance",
        "",
        f"Generated by `bench/solver.py` on {started:%Y-%m-%d %H:%M} UTC, on a host with "
        f"{os.cpu_count()} cores ({usable} usable by the run), by `{command}`.",
        "",
        f"Each arc below is ramped once through the compiled solver and once through ngspice on the "
        f"transistor cell, both on core {core}, with the side inputs tied. ngspice runs the cell's netlist "
        f"in `cells/` on the same PWL source with a {MAX_STEP * 1e12:g} ps maximum step. Its time covers only "
        "the `tran` command, from date stamps around it inside `.control`, so model load is excluded; the "
        "best interval over the runs of one session, less the best interval of an empty stamp pair, since "
        "each stamp runs `date` through a shell. The solver's time is one `solve()` call, the best over the "
        "repeats, after the model's first solve has packed its tables and settled its DC states, as for every "
        "later waveform of a model. Compiling the solver core or loading it from numba's cache took "
        f"{compile_seconds:.2f} s, not counted.",
        "",
    ]
    missed = []
    for bench in BENCHES:
        bench_lines, met = run_bench(options, header, bench)
        lines += bench_lines
        if not met:
            missed.append(f"the solver is not {GOAL:g} times faster on {bench.cell} {bench.related_pin}")

    # characterisation cost per cell
    costs_path = options.build / "csm" / "costs.json"
    costs = read_costs(costs_path)
    if costs is None:
        log(f"no characterisation costs: {costs_path} is missing")
        missed.append("characterisation costs missing")
    for cell, kind, points, seconds, per_point, wall, devices in costs or []:
        log(f"{cell} {kind}: {points} device-points, {seconds:.1f} s of sweeps, {per_point:.4f} ms a device-point, "
            f"{wall:.1f} s wall; {devices}")
    lines += ["## Characterisation cost", ""]
    if costs is None:
        lines.append(f"No costs: `{costs_path}` is missing.")
    else:
        where = os.path.relpath(costs_path, ROOT) if costs_path.is_relative_to(ROOT) else str(costs_path)
        lines += [f"From `{where}`, written by the `kopath characterize` run that built the models above. A "
                  "session marked cached read its tables from `build/tables/`, and its figures are those of "
                  "the run that swept them.", "",
                  "| cell | session | device-points | sweep s | ms a device-point | wall s | devices |",
                  "|---|---|---|---|---|---|---|"]
        lines += [f"| {cell} | {kind} | {points} | {seconds:.1f} | {per_point:.4f} | {wall:.1f} | {devices} |"
                  for cell, kind, points, seconds, per_point, wall, devices in costs]
    options.report.parent.mkdir(parents=True, exist_ok=True)
    options.report.write_text("\n".join(lines) + "\n")
    log(f"report written to {options.report}")

    if missed:
        log("failed: " + "; ".join(missed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
