# Step ceilings of the ramp check's disable runs: each ceiling against a run at a quarter of it

import argparse
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kopath import cells as cellfile
from kopath import kit
from kopath.checks import ramps
from kopath.checks.common import case_rule, model_file
from kopath.ngspice import core_count

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__ebufn_2"


def disable_figures(header, cases, answers, rule, folder, pool):
    """Every disable case's delay by the check's own sessions, with rule as the disable step."""
    futures = []
    for number, (part_cases, part_answers) in enumerate(ramps.session_parts(header, cases, answers)):
        futures.append((part_cases, pool.submit(ramps.run_truth, header, CELL, part_cases, part_answers,
                                                folder / f"part-{number}", "steps", ramps.STEP, rule)))
    return {(case.arc.timing_type, case.side, case.output_edge, case.label): delay
            for part_cases, future in futures for case, (delay, _) in zip(part_cases, future.result()[0])}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ceilings", nargs="+", type=float, help="step ceilings in ps")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    arguments = parser.parse_args()

    header = kit.read_header(kit.kit_paths().liberty)
    model_path = model_file(arguments.build, CELL)
    cell = cellfile.load_cells(ROOT / "cells" / "cells.toml")[CELL]
    slews, loads = kit.kit_cell_index(kit.kit_paths().liberty, CELL)
    models = ramps.load_models(model_path)
    cases = [case for case in ramps.ramp_cases(cell, models, slews, loads,
                                               ramps.own_capacitances(header, cell, models))
             if case_rule(header, case).disable]
    answers = ramps.solve_cases(str(model_path), header, cases)
    print(f"disable steps: {len(cases)} disable runs of {CELL}, {core_count()} workers")
    with ProcessPoolExecutor(max_workers=core_count()) as pool:
        for ceiling in arguments.ceilings:
            rule = ramps.StepRule(ramps.DISABLE_STEP.share, ramps.DISABLE_STEP.floor, ceiling * 1e-12)
            started = time.time()
            kept = disable_figures(header, cases, answers, rule, arguments.build / "runs" / "disable_steps" /
                                   f"{ceiling:g}", pool)
            quarter = disable_figures(header, cases, answers, rule.scaled(0.25), arguments.build / "runs" /
                                      "disable_steps" / f"{ceiling:g}-quarter", pool)
            move, key = max((abs(kept[key] - quarter[key]), key) for key in kept)
            text = rule.text().replace("min(ramp, width)", "the ramp")
            print(f"disable steps: {text}: largest move {move * 1e12:.4f} ps against a quarter of it "
                  f"({key[0]} {key[1]} {key[2]} {key[3]}), {time.time() - started:.1f} s")


if __name__ == "__main__":
    main()
