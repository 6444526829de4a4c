# The solver against a direct transistor-level transient

from pathlib import Path

import numpy as np
import pytest

from kopath import kit
from kopath.characterize import characterize
from kopath.crossings import last_crossing, transition
from kopath.csm.model import load_models
from kopath.csm.solve import ramp, solve
from kopath.liberty.write import pin_charge
from kopath.ngspice import run_deck

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__inv_2"
SLEW = 100e-12
LOAD = 10e-15
START = 20e-12

DECK = """* inv_2 direct transient
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
x1 a 0 0 vdd vdd y {cell}
vdd vdd 0 {vdd}
va a 0 pwl(0 {low} {start} {low} {end} {high})
cl y 0 {load}
.control
tran 0.05p 1.5n
wrdata wave.txt v(y) i(va)
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    built = ROOT / "build" / "csm" / f"{CELL}.npz"
    if built.is_file():
        return load_models(built)[0]
    print("test: no built model, characterising inv_2")
    return characterize(CELL, tmp_path_factory.mktemp("build"))[0]


@pytest.fixture(scope="module", params=["rise", "fall"])
def direct(request, tmp_path_factory):
    """One transistor-level transient for each input edge, shared by the tests below."""
    input_edge = request.param
    paths = kit.kit_paths()
    header = kit.read_header(paths.liberty)
    vdd = header.nom_voltage
    low, high = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    deck = DECK.format(models=paths.models, section=paths.model_section,
                       netlist=ROOT / "cells" / f"{CELL}.spice", temperature=header.nom_temperature,
                       cell=CELL, vdd=vdd, low=low, high=high, start=START, end=START + SLEW / 0.6,
                       load=LOAD)
    folder = tmp_path_factory.mktemp(f"direct_{input_edge}")
    run_deck(deck, folder, "direct", ["wave.txt"])
    return header, input_edge, (low, high), np.loadtxt(folder / "wave.txt")


def test_inv2_delay_and_slew_match_a_direct_transient(model, direct):
    header, input_edge, (low, high), data = direct
    vdd = header.nom_voltage
    full = SLEW / 0.6
    output_edge = "fall" if input_edge == "rise" else "rise"

    # transistor netlist in ngspice
    truth_delay = last_crossing(data[:, 0], data[:, 1], vdd / 2, output_edge) - (START + full / 2)
    truth_slew = transition(data[:, 0], data[:, 1], 0.2 * vdd, 0.8 * vdd, output_edge)[0]

    # the model in the solver
    result = solve(model, [ramp(START, full, low, high)], [LOAD], [START + full])[0]
    assert result.ok
    output = result.nodes["Y"]
    delay = last_crossing(result.times, output, vdd / 2, output_edge) - (START + full / 2)
    slew = transition(result.times, output, 0.2 * vdd, 0.8 * vdd, output_edge)[0]
    print(f"test: inv_2 input {input_edge}: delay {delay * 1e12:.2f} ps against {truth_delay * 1e12:.2f} ps, "
          f"slew {slew * 1e12:.2f} ps against {truth_slew * 1e12:.2f} ps")
    assert delay == pytest.approx(truth_delay, rel=0.01)
    assert slew == pytest.approx(truth_slew, rel=0.01)


def test_inv2_pin_charge_matches_the_source_current(model, direct):
    header, input_edge, _, data = direct

    # the source's branch current flows into its + node, so the pin draws -i
    drawn = -np.trapezoid(data[:, 3], data[:, 0])
    truth = abs(drawn) / header.nom_voltage
    charge = pin_charge(header, model, input_edge, SLEW / header.time_scale, LOAD / header.capacitive_load_scale)
    print(f"test: inv_2 pin charge over swing, input {input_edge}: {charge * 1e15:.3f} fF "
          f"against {truth * 1e15:.3f} fF")
    assert charge == pytest.approx(truth, rel=0.02)
