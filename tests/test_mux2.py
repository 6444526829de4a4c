# mux2_4: the select inverter's overshoot inside the range

from pathlib import Path

import numpy as np
import pytest

from kopath import devicelib, kit
from kopath.csm.model import VOLTAGE_RANGE
from kopath.csm.solve import solve
from kopath.liberty.write import input_wave
from kopath.ngspice import run_deck
from test_against_ngspice import built_models

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__mux2_4"
START = 10e-12

# How far past its rail a_27 must swing, and how close the model's peak must come to the transistor run's
OVERSHOOT = 0.1
PEAK_AGREEMENT = 0.02

DECK = """* mux2_4 S edges at the fastest slew into the smallest load
{library}
.include "{netlist}"
.temp {temperature}
vdd vdd 0 {vdd}
{instances}
.control
tran 0.05p {stop} 0 0.05p
wrdata a27.txt {vectors}
quit
.endc
.end
"""

SENSES = [((("A0", 0), ("A1", 1)), "rise"), ((("A0", 0), ("A1", 1)), "fall"),
          ((("A0", 1), ("A1", 0)), "rise"), ((("A0", 1), ("A1", 0)), "fall")]


@pytest.fixture(scope="module")
def fastest(tmp_path_factory):
    """The S edge at the index's fastest slew into its smallest load, on the model and on the transistors."""
    paths = kit.kit_paths()
    header = kit.read_header(paths.liberty)
    slews, loads = kit.kit_cell_index(paths.liberty, CELL)
    load = loads[0] * header.capacitive_load_scale
    models = {model.side: model for model in built_models(CELL, tmp_path_factory) if model.related_pin == "S"}
    vdd = header.nom_voltage

    instances, waves = [], []
    for number, (side, edge) in enumerate(SENSES):
        wave = input_wave(header, slews[0], edge, START)
        waves.append(wave)
        values = dict(side)
        pwl = " ".join(f"{t:.9g} {v:.9g}" for t, v in zip(wave.times, wave.volts))
        instances += [f"vs{number} s{number} 0 pwl({pwl})",
                      f"x{number} {'vdd' if values['A0'] else '0'} {'vdd' if values['A1'] else '0'} s{number} "
                      f"0 0 vdd vdd x{number} {CELL}",
                      f"cl{number} x{number} 0 {load:.9g}"]
    run_dir = tmp_path_factory.mktemp("a27")
    deck = DECK.format(library=devicelib.library_line([(ROOT / "cells" / f"{CELL}.spice").read_text()]),
                       netlist=ROOT / "cells" / f"{CELL}.spice",
                       temperature=f"{header.nom_temperature:g}", vdd=vdd, instances="\n".join(instances),
                       stop="300p", vectors=" ".join(f"v(x{number}.a_27)" for number in range(len(SENSES))))
    run_deck(deck, run_dir, "a27", ["a27.txt"])
    data = np.loadtxt(run_dir / "a27.txt")
    truth = [data[:, 2 * number + 1] for number in range(len(SENSES))]

    solved = []
    for (side, _), wave in zip(SENSES, waves):
        solved.append(solve(models[side], [wave], [load], [wave.times[-1]])[0])
    return vdd, truth, solved


@pytest.mark.parametrize("number", range(len(SENSES)))
def test_a27_swings_past_its_rail_without_leaving_the_range(fastest, number):
    vdd, truth, solved = fastest
    side, edge = SENSES[number]
    result = solved[number]
    assert result.ok, result.failure
    model = result.nodes["a_27"]

    # S rising pushes a_27 above the supply before it falls, S falling below ground before it rises
    if edge == "rise":
        model_peak, truth_peak, past = model.max(), truth[number].max(), model.max() - vdd
    else:
        model_peak, truth_peak, past = model.min(), truth[number].min(), -model.min()
    print(f"test: S {edge} with {side}: a_27 peaks at {model_peak:.3f} V in the model, {truth_peak:.3f} V "
          f"on the transistors, range {VOLTAGE_RANGE[0]} to {VOLTAGE_RANGE[1]} V")
    assert past > OVERSHOOT
    assert model_peak == pytest.approx(truth_peak, abs=PEAK_AGREEMENT)
    assert VOLTAGE_RANGE[0] < model.min() and model.max() < VOLTAGE_RANGE[1]
