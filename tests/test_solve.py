# Stage-chain solver tests on synthetic models

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from kopath.crossings import last_crossing, transition
from kopath.csm import solve as solver
from kopath.csm.model import ArcModel, BranchModel, CubeDevice, CubeUse, Table
from kopath.csm.solve import (TABLE_EDGE, Options, PiLoad, Waveform, _assemble, _newton_arrays, _pack, _work, ramp,
                              solve, warm_up)

GRID = np.linspace(-0.8, 2.6, 69)
VDD = 1.8


def one_node_model(current, miller=0.0):
    """Arc A to Y with one branch; current(a, y) is the current into Y."""
    a, y = np.meshgrid(GRID, GRID, indexing="ij")
    currents = np.broadcast_to(current(a, y), a.shape)[..., None]

    # charge of Y is miller * (Y - A), so C_YY = miller and C_YA = -miller
    caps = np.zeros(a.shape + (2, 2))
    caps[..., 1, 1] = miller
    caps[..., 1, 0] = -miller
    branch = BranchModel("branch0", "stage0", "n", ["A"], ["Y"],
                         Table([GRID, GRID], currents), Table([GRID, GRID], caps))
    return ArcModel("synthetic", "A", "Y", "combinational", (), [branch], VDD)


def ramp_response(fraction, tau, rise):
    """Time after the ramp start at which a first-order lag reaches fraction of the swing.

    With C dY/dt = G (A - Y) and A = VDD t / rise up to t = rise, the lag at the
    end of the ramp is Y = VDD - VDD tau / rise (1 - exp(-rise / tau)).  After it,
    Y = VDD - VDD tau / rise (exp(rise / tau) - 1) exp(-t / tau), which is solved for t.
    """
    assert 1 - tau / rise * (1 - math.exp(-rise / tau)) < fraction
    return tau * math.log(tau * (math.exp(rise / tau) - 1) / (rise * (1 - fraction)))


def rc_delay_and_slew(conductance, load, start=1e-11, rise=5e-12):
    model = one_node_model(lambda a, y: conductance * (a - y))
    result = solve(model, [ramp(start, rise, 0.0, VDD)], [load], [start + 1e-9])[0]
    assert result.ok, result.failure
    output = result.nodes["Y"]
    delay = last_crossing(result.times, output, 0.5 * VDD, "rise") - (start + 0.5 * rise)
    slew = transition(result.times, output, 0.2 * VDD, 0.8 * VDD, "rise")[0]
    return delay, slew


# First-order response

def test_rc_ramp_response_matches_the_analytic_lag():
    conductance, load, rise = 1e-3, 100e-15, 5e-12
    tau = load / conductance
    delay, slew = rc_delay_and_slew(conductance, load, rise=rise)

    expected_delay = ramp_response(0.5, tau, rise) - 0.5 * rise
    expected_slew = ramp_response(0.8, tau, rise) - ramp_response(0.2, tau, rise)
    assert expected_slew == pytest.approx(tau * math.log(4))
    assert delay == pytest.approx(expected_delay, rel=5e-3, abs=0)
    assert slew == pytest.approx(expected_slew, rel=5e-3, abs=0)


def test_doubled_conductance_halves_the_delay():
    slow_delay, slow_slew = rc_delay_and_slew(1e-3, 100e-15)
    fast_delay, fast_slew = rc_delay_and_slew(2e-3, 100e-15)
    assert fast_delay / slow_delay == pytest.approx(0.5, rel=5e-3)
    assert fast_slew / slow_slew == pytest.approx(0.5, rel=5e-3)


# Failures as results

def test_range_exit_is_a_failed_result():
    # 1 mA into 10 fF while A is high, with a weak pull to 0 V once A falls again
    model = one_node_model(lambda a, y: 1e-3 * a / VDD - 1e-4 * y)
    long_pulse = Waveform([0.0, 1e-11, 1.1e-11, 1e-9, 1.001e-9], [0.0, 0.0, VDD, VDD, 0.0])
    short_pulse = Waveform([0.0, 1e-11, 1.1e-11, 1.5e-11, 1.6e-11], [0.0, 0.0, VDD, VDD, 0.0])
    failed, passed = solve(model, [long_pulse, short_pulse], [10e-15, 10e-15], [1.2e-9, 1e-10])

    assert not failed.ok
    assert failed.failure["reason"] == "range"
    assert failed.failure["node"] == "Y"
    assert 1.1e-11 < failed.failure["time"] < 1e-9
    assert 2.6 < failed.failure["volts"] < 2.62

    assert passed.ok, passed.failure
    assert 0.4 < np.max(passed.nodes["Y"]) < 2.6
    assert abs(passed.nodes["Y"][-1]) < 0.002 * VDD


def test_step_limit_is_a_failed_result():
    model = one_node_model(lambda a, y: 1e-3 * (a - y))
    result = solve(model, [ramp(1e-11, 5e-12, 0.0, VDD)], [100e-15], [1e-9],
                   Options(step_limit=5))[0]
    assert not result.ok
    assert result.failure["reason"] == "step limit"
    assert result.steps == 5


def two_stage_model(coupling):
    """A to Y1 to Y2 through two linear inverting stages, Y1 and Y2 coupled by the given charge entries."""
    a, y = np.meshgrid(GRID, GRID, indexing="ij")
    conductance = 1e-4
    first = BranchModel("branch0", "stage0", "n", ["A"], ["Y1"],
                        Table([GRID, GRID], (conductance * (VDD - a - y))[..., None]),
                        Table([GRID, GRID], np.zeros(a.shape + (2, 2)) + np.diag([0.0, 1e-15])))
    caps = np.zeros(a.shape + (2, 2)) + np.array([[0.0, coupling], [coupling, 1e-15]])
    second = BranchModel("branch1", "stage1", "n", ["Y1"], ["Y2"],
                         Table([GRID, GRID], (conductance * (VDD - a - y))[..., None]), Table([GRID, GRID], caps))
    return ArcModel("synthetic", "A", "Y2", "combinational", (), [first, second], VDD)


@pytest.mark.parametrize("coupling", [0.0, 1e-12])
def test_settled_state_does_not_depend_on_the_charge_matrix(coupling):
    # 1 pF between Y1 and Y2 against 1 fF on each makes the matrix indefinite
    model = two_stage_model(coupling)
    result = solve(model, [ramp(1e-11, 1e-11, 0.0, VDD)], [1e-15], [2e-11])[0]
    for name, settled in (("Y1", VDD), ("Y2", 0.0)):
        print(f"test: coupling {coupling * 1e15:g} fF: {name} starts at {result.nodes[name][0]:.6f} V")
        assert result.nodes[name][0] == pytest.approx(settled, abs=1e-6)


# Input coupling

def test_miller_feedthrough_bumps_the_output_with_the_input():
    miller, load = 2e-15, 8e-15
    model = one_node_model(lambda a, y: 1e-4 * (VDD - a - y), miller=miller)
    result = solve(model, [ramp(1e-11, 1e-13, 0.0, VDD)], [load], [2e-9])[0]
    assert result.ok, result.failure

    # the rising input lifts Y above the rail before the pull-down takes over
    output = result.nodes["Y"]
    assert output[0] == pytest.approx(VDD, abs=1e-6)
    bump = np.max(output) - VDD
    assert bump == pytest.approx(miller * VDD / (miller + load), rel=0.1)
    assert output[-1] == pytest.approx(0.0, abs=0.002 * VDD)


# One waveform a call

def test_a_waveform_solves_the_same_alone_and_in_a_batch():
    # a nonlinear pull-up, so that the Newton iterates differ from step to step
    model = one_node_model(lambda a, y: 1e-3 * (a - y) + 4e-4 * (a - y) ** 3, miller=1e-15)
    start, rise, load = 1e-11, 3e-11, 20e-15
    alone = solve(model, [ramp(start, rise, 0.0, VDD)], [load], [1e-9])[0]

    # the same waveform in the middle of 64 with other slews and loads
    rises = np.geomspace(2e-12, 4e-10, 64)
    loads = np.geomspace(2e-15, 2e-13, 64)[::-1].copy()
    rises[31], loads[31] = rise, load
    batch = solve(model, [ramp(start, full_swing, 0.0, VDD) for full_swing in rises], loads, [1e-9] * 64)
    assert all(result.ok for result in batch)

    def measure(result):
        output = result.nodes["Y"]
        delay = last_crossing(result.times, output, 0.5 * VDD, "rise") - (start + 0.5 * rise)
        slew = transition(result.times, output, 0.2 * VDD, 0.8 * VDD, "rise")[0]
        return delay, slew

    delay, slew = measure(alone)
    print(f"test: alone and in a batch of 64, delay {delay * 1e12:.6f} ps, slew {slew * 1e12:.6f} ps")
    assert measure(batch[31]) == (delay, slew)
    assert np.array_equal(batch[31].times, alone.times)


# Pi loads

def rise_delay_and_slew(result, node, start, rise):
    delay = last_crossing(result.times, node, 0.5 * VDD, "rise") - (start + 0.5 * rise)
    slew = transition(result.times, node, 0.2 * VDD, 0.8 * VDD, "rise")[0]
    return delay, slew


def test_pi_load_with_a_tiny_resistor_acts_as_its_summed_capacitance():
    model = one_node_model(lambda a, y: 1e-3 * (a - y) + 4e-4 * (a - y) ** 3, miller=1e-15)
    start, rise, near, far = 1e-11, 3e-11, 15e-15, 45e-15
    lumped, pi = solve(model, [ramp(start, rise, 0.0, VDD)] * 2, [near + far, PiLoad(near, 1e-3, far)],
                       [1e-9] * 2)
    assert lumped.ok and pi.ok, (lumped.failure, pi.failure)
    assert lumped.far is None
    assert list(pi.nodes) == ["Y"]

    lumped_delay, lumped_slew = rise_delay_and_slew(lumped, lumped.nodes["Y"], start, rise)
    pi_delay, pi_slew = rise_delay_and_slew(pi, pi.nodes["Y"], start, rise)
    far_delay, far_slew = rise_delay_and_slew(pi, pi.far, start, rise)
    print(f"test: lumped delay {lumped_delay * 1e12:.4f} ps slew {lumped_slew * 1e12:.4f} ps, "
          f"pi at 1 mOhm delay {pi_delay * 1e12:.4f} ps slew {pi_slew * 1e12:.4f} ps")
    for delay, slew in [(pi_delay, pi_slew), (far_delay, far_slew)]:
        assert delay == pytest.approx(lumped_delay, abs=0.05e-12)
        assert slew == pytest.approx(lumped_slew, abs=0.05e-12)


def test_pi_load_matches_the_linear_network_solution():
    conductance, near, resistance, far = 1e-3, 20e-15, 2e3, 80e-15
    start, rise = 1e-11, 5e-12
    model = one_node_model(lambda a, y: conductance * (a - y))
    result = solve(model, [ramp(start, rise, 0.0, VDD)], [PiLoad(near, resistance, far)], [start + 1e-9])[0]
    assert result.ok, result.failure

    # integrate C dV/dt = G (A - Y) - (Y - F) / R and C_far dF/dt = (Y - F) / R past the ramp's corner
    def slope(moment, state, pin):
        output, far_node = state
        flow = (output - far_node) / resistance
        return [(conductance * (pin(moment) - output) - flow) / near, flow / far]

    def ramp_volts(moment):
        return VDD * (moment - start) / rise

    tolerances = dict(method="Radau", rtol=1e-11, atol=1e-14, dense_output=True)
    rising = solve_ivp(slope, (start, start + rise), [0.0, 0.0], args=(ramp_volts,), **tolerances)
    settling = solve_ivp(slope, (start + rise, start + 2e-9), rising.y[:, -1], args=(lambda moment: VDD,),
                         **tolerances)
    assert rising.success and settling.success

    def reference(index):
        if rising.sol(start + rise)[index] >= 0.5 * VDD:
            return brentq(lambda moment: rising.sol(moment)[index] - 0.5 * VDD, start, start + rise, xtol=1e-18)
        return brentq(lambda moment: settling.sol(moment)[index] - 0.5 * VDD, start + rise, start + 2e-9,
                      xtol=1e-18)

    middle = start + 0.5 * rise
    for name, node, index in [("output", result.nodes["Y"], 0), ("far node", result.far, 1)]:
        delay = last_crossing(result.times, node, 0.5 * VDD, "rise") - middle
        expected = reference(index) - middle
        print(f"test: {name} delay {delay * 1e12:.4f} ps, network solution {expected * 1e12:.4f} ps")
        assert delay == pytest.approx(expected, rel=1e-3, abs=0)
    assert result.far[-1] == pytest.approx(VDD, abs=0.002 * VDD)


@pytest.mark.parametrize("near, resistance, far", [
    (-1e-15, 100.0, 1e-15), (0.0, 100.0, 1e-15), (1e-15, 100.0, -1e-15), (1e-15, 100.0, 0.0),
    (1e-15, -100.0, 1e-15), (1e-15, 0.0, 1e-15), (math.nan, 100.0, 1e-15), (1e-15, math.nan, 1e-15),
    (1e-15, 100.0, math.nan), (1e-15, math.inf, 1e-15), ("1 fF", 100.0, 1e-15), (None, 100.0, 1e-15),
])
def test_garbled_pi_load_is_refused(near, resistance, far):
    with pytest.raises(ValueError, match="pi load"):
        PiLoad(near, resistance, far)


def test_pi_load_takes_small_positive_values():
    load = PiLoad(1e-30, np.float64(1e-9), 1)
    assert (load.near, load.resistance, load.far) == (1e-30, 1e-9, 1.0)
    assert all(type(value) is float for value in (load.near, load.resistance, load.far))


def test_solve_waits_for_a_lagging_far_node():
    # 1 MOhm to 1 fF: the pin settles within a picosecond and the far node takes nanoseconds
    model = one_node_model(lambda a, y: 1e-3 * (a - y))
    start, rise = 1e-11, 5e-12
    result = solve(model, [ramp(start, rise, 0.0, VDD)], [PiLoad(10e-15, 1e6, 1e-15)], [start + rise])[0]
    assert result.ok, result.failure
    print(f"test: solve ended at {result.times[-1] * 1e9:.3f} ns after {result.steps} steps")
    assert result.times[-1] > 5e-9
    assert result.far[-1] == pytest.approx(VDD, abs=0.002 * VDD)
    assert result.far[-2] < VDD - 0.002 * VDD


def test_load_count_must_match_the_waveforms():
    model = one_node_model(lambda a, y: 1e-3 * (a - y))
    with pytest.raises(ValueError, match="3 loads for 2 waveforms"):
        solve(model, [ramp(1e-11, 5e-12, 0.0, VDD)] * 2, [1e-15, PiLoad(1e-15, 1e2, 1e-15), 1e-15], [1e-9] * 2)


def test_mixed_lumped_and_pi_loads_solve_as_alone():
    model = one_node_model(lambda a, y: 1e-3 * (a - y) + 4e-4 * (a - y) ** 3, miller=1e-15)
    waves = [ramp(1e-11, rise, 0.0, VDD) for rise in (3e-11, 8e-12, 1e-10, 2e-11)]
    loads = [20e-15, PiLoad(5e-15, 500.0, 30e-15), PiLoad(40e-15, 5e3, 10e-15), 60e-15]
    batch = solve(model, waves, loads, [1e-9] * 4)

    for number, (wave, load, together) in enumerate(zip(waves, loads, batch)):
        alone = solve(model, [wave], [load], [1e-9])[0]
        print(f"test: load {number} ({type(load).__name__}), {alone.steps} steps alone and in the batch")
        assert alone.ok and together.ok, (alone.failure, together.failure)
        assert together.steps == alone.steps
        assert np.array_equal(together.times, alone.times)
        assert np.array_equal(together.nodes["Y"], alone.nodes["Y"])
        if isinstance(load, PiLoad):
            assert np.array_equal(together.far, alone.far)
        else:
            assert together.far is None and alone.far is None


def test_warm_up_reports_its_seconds():
    seconds = warm_up()
    print(f"test: warm-up took {seconds:.3f} s")
    assert seconds > 0


# Cube devices in the compiled core

def cube_tables(polarity, seed):
    """Made-up current and charge tables over (gate, source end, V_ch) whose corners all differ."""
    rng = np.random.default_rng(seed)
    gates = np.array([-0.8, 0.0, 0.6, 1.2, 1.8, 2.6])
    sources = np.linspace(-0.8, 2.6, 9)
    channels = np.array([0.0, 0.001, 0.05, 0.3, 1.0, 2.0, 3.4])
    shape = (len(gates), len(sources), len(channels))
    current = rng.uniform(-1e-4, 1e-4, size=shape + (2,))
    cap = rng.uniform(-1e-15, 2e-15, size=shape + (3, 3))
    return CubeDevice(f"dev{seed}", polarity, Table([gates, sources, channels], current),
                      Table([gates, sources, channels[::2]], cap[:, :, ::2]))


def cube_model():
    """A stack on the input pin and a held gate, a PMOS on a rail, and a slice branch, into Y and mid."""
    nmos, pmos = cube_tables("n", 1), cube_tables("p", 2)
    devices = {nmos.name: nmos, pmos.name: pmos}
    stack = BranchModel("stack", "stage0", "n", ["A"], ["Y", "mid"], None, None, {},
                        [CubeUse(nmos.name, "A", ("Y", "mid"), 2)], devices)
    held = BranchModel("held", "stage0", "n", [], ["mid"], None, None, {"B": 1.8},
                       [CubeUse(nmos.name, 1.8, ("mid", 0.0), 1)], devices)
    pullup = BranchModel("pullup", "stage0", "p", ["A"], ["Y"], None, None, {},
                         [CubeUse(pmos.name, "A", (VDD, "Y"), 3)], devices)
    slice_branch = one_node_model(lambda a, y: 1e-5 * (a - y), miller=0.3e-15).branches[0]
    return ArcModel("synthetic", "A", "Y", "combinational", (), [stack, held, pullup, slice_branch], VDD)


def test_compiled_core_reads_cube_devices_as_the_python_lookup():
    model = cube_model()
    packing = _pack(model)
    nodes = packing.nodes
    assert nodes == ["Y", "mid"]
    rng = np.random.default_rng(8)
    work = _work(packing.packed)
    for _ in range(40):
        pin = rng.uniform(-0.5, 2.3)
        voltages = rng.uniform(-0.5, 2.3, size=2)
        current, matrix, coupling, jacobian, *_ = _newton_arrays(2)
        fault = np.zeros(4)
        assert _assemble(packing.packed, voltages, pin, current, matrix, coupling, jacobian, *work, fault)

        # the same sums from each branch's own lookup
        expected_current = np.zeros(2)
        expected_matrix = np.zeros((2, 2))
        expected_coupling = np.zeros(2)
        expected_jacobian = np.zeros((2, 2))
        volts = {"A": pin, "Y": voltages[0], "mid": voltages[1]}
        for branch in model.branches:
            point = np.array([[volts[node] for node in branch.nodes]])
            currents, grads, caps = branch.evaluate(point)
            for row, node in enumerate(branch.channel):
                expected_current[nodes.index(node)] += currents[0, row]
                for column, axis in enumerate(branch.nodes):
                    if axis in nodes:
                        expected_jacobian[nodes.index(node), nodes.index(axis)] += grads[column][0, row]
            for row, node in enumerate(branch.nodes):
                for column, axis in enumerate(branch.nodes):
                    if node in nodes and axis in nodes:
                        expected_matrix[nodes.index(node), nodes.index(axis)] += caps[0, row, column]
                    elif node in nodes and axis == "A":
                        expected_coupling[nodes.index(node)] += caps[0, row, column]
        assert current == pytest.approx(expected_current, rel=1e-9, abs=1e-18)
        assert jacobian == pytest.approx(expected_jacobian, rel=1e-9, abs=1e-15)
        assert matrix == pytest.approx(expected_matrix, rel=1e-9, abs=1e-30)
        assert coupling == pytest.approx(expected_coupling, rel=1e-9, abs=1e-30)


def test_compiled_core_stops_on_an_unswept_cube_corner():
    model = cube_model()
    model.branches[0].devices["dev1"].current.values[:, 0, -1] = np.nan
    packing = _pack(model)
    current, matrix, coupling, jacobian, *_ = _newton_arrays(2)
    fault = np.zeros(4)
    work = _work(packing.packed)
    assert _assemble(packing.packed, np.array([0.5, 0.4]), 1.0, current, matrix, coupling, jacobian, *work, fault)
    assert not _assemble(packing.packed, np.array([2.59, -0.78]), 1.0, current, matrix, coupling, jacobian,
                         *work, fault)
    assert fault[0] == TABLE_EDGE


def test_compiled_core_is_cached_under_the_checkout_build_folder():
    locator = solver.BuildCacheLocator.from_function(solver._cell.py_func, solver.__file__)
    print(f"test: numba cache at {locator.get_cache_path()}")
    assert locator.get_cache_path() == str(solver.CHECKOUT / "build" / "numba")
    assert solver.BuildCacheLocator.from_function(solver._cell.py_func, __file__) is None
