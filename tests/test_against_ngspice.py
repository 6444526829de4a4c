# The solver against a direct transistor-level transient

from pathlib import Path

import numpy as np
import pytest

from kopath import devicelib, kit
from kopath.characterize import characterize
from kopath.crossings import last_crossing, transition
from kopath.csm.model import load_models
from kopath.csm.solve import ramp, solve
from kopath.liberty.write import pin_charge
from kopath.netlist import branch_subckt, find_branches, find_stages, read_subckt
from kopath.ngspice import run_deck

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ["VPWR", "VGND", "VPB", "VNB"]
CELL = "sky130_fd_sc_hd__inv_2"
SLEW = 100e-12
LOAD = 10e-15
START = 20e-12

DECK = """* inv_2 direct transient
{library}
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


def built_models(cell, tmp_path_factory):
    built = ROOT / "build" / "csm" / f"{cell}.npz"
    if built.is_file():
        return load_models(built)
    print(f"test: no built model, characterising {cell}")
    return characterize(cell, tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return built_models(CELL, tmp_path_factory)[0]


def direct_deck(header, input_edge, library):
    vdd = header.nom_voltage
    low, high = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    return (low, high), DECK.format(library=library, netlist=ROOT / "cells" / f"{CELL}.spice",
                                    temperature=header.nom_temperature, cell=CELL, vdd=vdd, low=low, high=high,
                                    start=START, end=START + SLEW / 0.6, load=LOAD)


@pytest.fixture(scope="module", params=["rise", "fall"])
def direct(request, tmp_path_factory):
    """One transistor-level transient for each input edge on the kit's whole model section, shared by the
    tests below."""
    input_edge = request.param
    paths = kit.kit_paths()
    header = kit.read_header(paths.liberty)
    levels, deck = direct_deck(header, input_edge, f'.lib "{paths.models}" {paths.model_section}')
    folder = tmp_path_factory.mktemp(f"direct_{input_edge}")
    run_deck(deck, folder, "direct", ["wave.txt"])
    return header, input_edge, levels, np.loadtxt(folder / "wave.txt")


def test_the_cut_model_library_gives_the_whole_sections_samples(direct, tmp_path):
    """The same inv_2 transient on the cut library: every sample of the output and the input current equal."""
    header, input_edge, _, data = direct
    library = devicelib.library_line([(ROOT / "cells" / f"{CELL}.spice").read_text()])
    assert "models_fet" not in library
    _, deck = direct_deck(header, input_edge, library)
    run_deck(deck, tmp_path, "cut", ["wave.txt"])
    cut = np.loadtxt(tmp_path / "wave.txt")
    print(f"test: {input_edge}: {len(cut)} samples on the cut library, {len(data)} on the whole section, "
          f"largest difference {np.max(np.abs(cut - data)) if cut.shape == data.shape else 'n/a'}")
    assert cut.shape == data.shape
    assert np.array_equal(cut, data)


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
    assert delay == pytest.approx(truth_delay, rel=0.01, abs=0)
    assert slew == pytest.approx(truth_slew, rel=0.01, abs=0)


def test_inv2_pin_charge_matches_the_source_current(model, direct):
    header, input_edge, _, data = direct

    # the source's branch current flows into its + node, so the pin draws -i
    drawn = -np.trapezoid(data[:, 3], data[:, 0])
    truth = abs(drawn) / header.nom_voltage
    output_edge = "fall" if input_edge == "rise" else "rise"
    charge = pin_charge(header, model, input_edge, output_edge, SLEW / header.time_scale,
                        LOAD / header.capacitive_load_scale)
    print(f"test: inv_2 pin charge over swing, input {input_edge}: {charge * 1e15:.3f} fF "
          f"against {truth * 1e15:.3f} fF")
    assert charge == pytest.approx(truth, rel=0.02, abs=0)


BRANCH_DECK = """* one branch alone at one bias
{library}
.temp {temperature}
{subckt}
x1 {ports} {name}
{sources}
.control
set wr_singlescale
op
wrdata op.txt {currents}
ac lin 1 1meg 1meg
wrdata ac.txt {currents}
quit
.endc
.end
"""


@pytest.mark.parametrize("cell, related_pin, bias, entry", [
    # inv_2 pull-down: two fingers drawn opposite ways round
    (CELL, "A", {"A": 1.2, "Y": 0.9}, ("Y", "Y")),
    # nand3_1 top of the stack with its drain below its source, so the mirrored half is read
    ("sky130_fd_sc_hd__nand3_1", "A", {"A": 1.6, "Y": 0.4, "mid_ab": 1.2}, ("Y", "A")),
])
def test_branch_from_device_tables_matches_the_branch_alone(cell, related_pin, bias, entry, tmp_path_factory):
    models = built_models(cell, tmp_path_factory)
    arc = next(item for item in models if item.related_pin == related_pin)
    branch_model = next(item for item in arc.branches if set(item.nodes) == set(bias) and item.polarity == "n")
    subckt = read_subckt(ROOT / "cells" / f"{cell}.spice", cell)
    branch = next(item for item in find_branches(find_stages(subckt, SUPPLIES), SUPPLIES)
                  if item.name == branch_model.name)
    text, ports = branch_subckt(branch, SUPPLIES)

    # every port on its own source, the excited one with ac 1
    paths = kit.kit_paths()
    vdd = kit.read_header(paths.liberty).nom_voltage
    row, column = entry
    levels = {**bias, "VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    sources = "\n".join(f"v_{port} n_{port} 0 dc {levels[port]:g}" + (" ac 1" if port == column else "")
                        for port in ports)
    deck = BRANCH_DECK.format(library=devicelib.library_line([text]), temperature=25, subckt=text,
                              ports=" ".join(f"n_{port}" for port in ports), name=branch.name, sources=sources,
                              currents=" ".join(f"i(v_{node})" for node in branch_model.nodes))
    folder = tmp_path_factory.mktemp("branch")
    run_deck(deck, folder, "branch", ["op.txt", "ac.txt"])
    direct = np.loadtxt(folder / "op.txt")[1:]
    small_signal = np.loadtxt(folder / "ac.txt")

    # the source's current flows into its + node, which is what the branch delivers
    point = [[bias[node] for node in branch_model.nodes]]
    currents, _, caps = branch_model.evaluate(point, gradient=False)
    for number, node in enumerate(branch_model.channel):
        truth = direct[branch_model.nodes.index(node)]
        print(f"test: {cell} {branch.name} current into {node}: tables {currents[0, number]:.6e} A, "
              f"branch alone {truth:.6e} A")
        assert currents[0, number] == pytest.approx(truth, rel=1e-4, abs=0)
    omega = 2 * np.pi * 1e6
    truth = -small_signal[2 + 2 * branch_model.nodes.index(row)] / omega
    table = caps[0, branch_model.nodes.index(row), branch_model.nodes.index(column)]
    print(f"test: {cell} {branch.name} dQ({row})/dV({column}): tables {table * 1e15:.5f} fF, "
          f"branch alone {truth * 1e15:.5f} fF")
    assert table == pytest.approx(truth, rel=1e-3, abs=0)


DEVICE_DECK = """* one device alone at one bias
{library}
.temp {temperature}
x1 n_d n_g n_s n_b {model} {params}
v_d n_d 0 dc {drain} ac 1
v_g n_g 0 dc {gate}
v_s n_s 0 dc {source}
v_b n_b 0 dc {body}
.control
set wr_singlescale
op
wrdata op.txt i(v_d) i(v_s)
ac lin 1 1meg 1meg
wrdata ac.txt i(v_d) i(v_g)
quit
.endc
.end
"""


@pytest.mark.parametrize("polarity, gate, source, drain", [
    # a PMOS in saturation: its source end is the upper one, its gate between the grid lines
    ("p", 0.537, 1.613, 0.871),
    # an NMOS stack device, both ends off the rails
    ("n", 1.263, 0.213, 0.958),
])
def test_cube_lookup_off_every_grid_line_matches_the_device_alone(polarity, gate, source, drain, tmp_path,
                                                                   tmp_path_factory):
    from kopath.characterize import plan_cell

    plan = plan_cell("sky130_fd_sc_hd__o21ai_2")
    device = next(item for item in plan.devices if item.polarity == polarity)
    models = built_models("sky130_fd_sc_hd__o21ai_2", tmp_path_factory)
    cube = next(branch.devices[device.name] for model in models for branch in model.branches
                if device.name in branch.devices)
    params = " ".join(f"{key}={value:g}" for key, value in device.params)
    deck = DEVICE_DECK.format(library=devicelib.library_line([device.model]), temperature=plan.temperature,
                              model=device.model, params=params, drain=drain, gate=gate, source=source,
                              body=device.body)
    run_deck(deck, tmp_path, "device", ["op.txt", "ac.txt"])
    direct = np.loadtxt(tmp_path / "op.txt")[1:]
    small_signal = np.loadtxt(tmp_path / "ac.txt")

    # the source's current flows into its + node, which is the device terminal
    currents, _, caps = cube.lookup(gate, drain, source, gradient=False)
    omega = 2 * np.pi * 1e6
    truth_dd = -small_signal[2] / omega
    truth_gd = -small_signal[4] / omega
    print(f"test: {polarity} cube at gate {gate} V, drain {drain} V, source {source} V: "
          f"drain current {currents[0]:.5e} A against {direct[0]:.5e} A, "
          f"dQd/dVd {caps[1, 1] * 1e15:.4f} fF against {truth_dd * 1e15:.4f} fF, "
          f"dQg/dVd {caps[0, 1] * 1e15:.4f} fF against {truth_gd * 1e15:.4f} fF")
    assert currents[0] == pytest.approx(direct[0], rel=0.01, abs=0)
    assert currents[1] == pytest.approx(direct[1], rel=0.01, abs=0)
    assert caps[1, 1] == pytest.approx(truth_dd, rel=0.05, abs=0)
    assert caps[0, 1] == pytest.approx(truth_gd, rel=0.05, abs=0)

    # drain and source taken the other way round would miss by far more
    assert abs(caps[2, 2] - truth_dd) > 0.2 * abs(truth_dd)
