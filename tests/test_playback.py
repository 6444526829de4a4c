# Model playback in ngspice against the tables and the solver

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kopath import kit
from kopath.characterize import characterize_cells
from kopath.checks import playback as check
from kopath.checks.common import cell_under_test
from kopath.crossings import CrossingError, last_crossing, transition
from kopath.csm.model import ArcModel, BranchModel, CubeDevice, CubeUse, Table, load_models
from kopath.csm.playback import (PlaybackError, range_exit, run_playback, settled_state, visited_ranges,
                                 write_playback)
from kopath.csm.solve import Result, Waveform, solve
from kopath.ngspice import NgspiceError, run_deck
from kopath.rawfile import Plot, read_raw
from kopath.transient import Delay, Run, Slew, Windowed, compare, meas_values, run_session
from kopath.tristate import OutputRule

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "csm"
INVERTER = "sky130_fd_sc_hd__inv_2"
NAND = "sky130_fd_sc_hd__nand3_1"
O21AI = "sky130_fd_sc_hd__o21ai_2"
ARCS = ((INVERTER, "A"), (NAND, "A"), (NAND, "B"), (O21AI, "A1"))

RAMP = 50e-12
RISE_START = 20e-12
FALL_START = 520e-12
STOP = 1e-9
LOAD = 5e-15
MAX_STEP = 0.1e-12
BOUND = 0.2e-12

DC_DECK = """* {title}
.include "{subckt}"
{instance}
{sources}
.control
set numdgt=17
set wr_singlescale
{points}
quit
.endc
.end
"""

OP_DECK = """* {title}
.include "{subckt}"
{instance}
va a 0 dc {level!r}
{nodeset}
.control
set numdgt=17
set wr_singlescale
op
wrdata op.txt {vectors}
quit
.endc
.end
"""

RAMP_DECK = """* {title}
.include "{subckt}"
{instance}
va a 0 pwl({input})
cload y 0 {load!r}
{nodeset}
.control
set numdgt=17
set wr_singlescale
tran 1p {stop!r} 0 {max_step!r}
{meas}
write ramp.raw {vectors}
quit
.endc
.end
"""


def built_arc(cell, related_pin, pin, build=BUILT):
    path = build / f"{cell}.npz"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make models` to build the models first")
    for model in load_models(path):
        if model.related_pin == related_pin and model.pin == pin:
            return model
    pytest.fail(f"{path} holds no arc {related_pin} to {pin}")


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """Where each cell's models are: the project's build, or a temporary one for the cells it lacks."""
    cells = sorted({cell for cell, _ in ARCS})
    missing = [cell for cell in cells if not (BUILT / f"{cell}.npz").is_file()]
    found = dict.fromkeys(cells, BUILT)
    if missing:
        folder = tmp_path_factory.mktemp("build")
        print(f"test: no built models for {', '.join(missing)}, characterising them into {folder}")
        characterize_cells(missing, folder)
        found.update(dict.fromkeys(missing, folder / "csm"))
    return found


@pytest.fixture(scope="module")
def arcs(builds, tmp_path_factory):
    """The built arcs under test and their playbacks, written once."""
    written = {}
    for cell, related_pin in ARCS:
        model = built_arc(cell, related_pin, "Y", build=builds[cell])
        folder = tmp_path_factory.mktemp(f"{cell}_{related_pin}")
        playback = write_playback(model, folder / "tables")
        size = sum(path.stat().st_size for path in playback.tables) / 1e6
        print(f"test: {cell} {model.key} written as {len(playback.tables)} tables, {size:.1f} MB")
        written[cell, related_pin] = (model, playback, folder)
    return written


def deck_node(model, playback, name):
    if name == model.related_pin:
        return "a"
    if name == model.pin:
        return "y"
    return playback.node("x1", name)


def table_currents(model, point, rates=None):
    """Python's currents into every state: slice tables, then each cube device by its own lookup.

    With the slope of each node in rates, the cube devices' charge currents
    are drawn from their state ends as well.
    """
    totals = dict.fromkeys(model.nodes, 0.0)
    for branch in model.branches:
        if branch.current is not None:
            currents = branch.current(np.array([point[name] for name in branch.nodes]))
            for name, current in zip(branch.channel, currents):
                totals[name] += float(current)
        for use in branch.cubes:
            terminals = [use.gate] + list(use.ends)
            volts = [point[item] if isinstance(item, str) else item for item in terminals]
            slopes = np.array([rates[item] if rates and isinstance(item, str) else 0.0 for item in terminals])
            currents, _, caps = branch.devices[use.device].lookup(*volts, gradient=False)
            for end, item in enumerate(use.ends):
                if isinstance(item, str):
                    totals[item] += use.count * float(currents[end] - caps[1 + end] @ slopes)
    return totals


def forced_currents(model, playback, folder, points):
    """ngspice's currents into every state with every node held, one .op a point."""
    holds = [model.related_pin] + model.nodes
    sources = [f"vhold{number} {deck_node(model, playback, name)} 0 dc 0"
               for number, name in enumerate(holds)]
    steps = []
    for index, point in enumerate(points):
        steps += [f"alter vhold{number} dc={point[name]!r}" for number, name in enumerate(holds)]
        steps += ["op", f"wrdata point{index}.txt "
                  + " ".join(f"i(vhold{number})" for number in range(1, len(holds)))]
    deck = DC_DECK.format(title=f"{model.key} with every node held", subckt=playback.path,
                          instance=playback.instance("x1", "a", "y"), sources="\n".join(sources),
                          points="\n".join(steps))
    outputs = [f"point{index}.txt" for index in range(len(points))]
    run_playback(deck, folder, "held", [playback], outputs)

    # a source's current is the one the playback pushes into its node
    found = []
    for output in outputs:
        values = np.atleast_1d(np.loadtxt(folder / output))[1:]
        found.append(dict(zip(model.nodes, values.tolist())))
    return found


# Currents with every node held

OFF_GRID = {"inner": [0.8137, 0.9113, 0.4371, 0.2219], "last": [2.2871, 2.2893, 2.2817, 2.2961]}


@pytest.mark.parametrize("cell, related_pin", [(INVERTER, "A"), (NAND, "A"), (O21AI, "A1")])
def test_held_currents_match_the_tables_off_grid(arcs, cell, related_pin):
    model, playback, folder = arcs[cell, related_pin]
    names = [model.related_pin] + model.nodes
    points = [dict(zip(names, volts)) for volts in OFF_GRID.values()]
    found = forced_currents(model, playback, folder / "held", points)
    for label, point, currents in zip(OFF_GRID, points, found):
        expected = table_currents(model, point)
        for name in model.nodes:
            print(f"test: {model.key} {label} point, into {name}: ngspice {currents[name]:.12e} A, "
                  f"tables {expected[name]:.12e} A")
            assert currents[name] == pytest.approx(expected[name], rel=1e-9, abs=0)


def random_model(seed=7):
    """An arc with random tables on three, two and one axes, every axis of its own length."""
    generator = np.random.default_rng(seed)
    a_axis = [-0.5, -0.1, 0.4, 1.0, 1.7, 2.3]
    y_axis = [-0.5, 0.2, 0.9, 1.3, 2.3]
    mid_axis = [-0.5, 0.5, 1.1, 2.3]
    single_axis = [-0.5, -0.2, 0.3, 0.6, 1.2, 1.9, 2.3]
    coarse = [-0.5, 0.9, 2.3]

    def tables(axes, channels):
        currents = generator.uniform(1e-5, 2e-4, [len(axis) for axis in axes] + [channels])
        count = len(axes)
        caps = generator.uniform(-1e-16, 2e-15, [len(coarse)] * count + [count, count])
        return Table(axes, currents), Table([coarse] * count, caps)

    stack = BranchModel("stack", "stage0", "n", ["A"], ["Y", "mid"], *tables([a_axis, y_axis, mid_axis], 2))
    pair = BranchModel("pair", "stage0", "p", [], ["Y", "mid"], *tables([y_axis, mid_axis], 2))
    single = BranchModel("single", "stage0", "n", [], ["mid"], *tables([single_axis], 1))
    return ArcModel("random", "A", "Y", "combinational", (), [stack, pair, single], 1.8)


def test_random_tables_on_one_to_three_axes(tmp_path):
    model = random_model()
    playback = write_playback(model, tmp_path / "tables")
    names = ["A", "Y", "mid"]
    points = {"inner": [0.7311, 1.1713, 0.8122], "first": [-0.4137, -0.3029, -0.1517],
              "last": [2.2173, 2.0411, 1.9819]}
    held = [dict(zip(names, volts)) for volts in points.values()]
    found = forced_currents(model, playback, tmp_path / "held", held)
    for label, point, currents in zip(points, held, found):
        expected = table_currents(model, point)
        for name in model.nodes:
            print(f"test: random tables, {label} point, into {name}: ngspice {currents[name]:.12e} A, "
                  f"tables {expected[name]:.12e} A")
            assert currents[name] == pytest.approx(expected[name], rel=1e-9, abs=0)


# Cube devices

CUBE_GATES = [-0.3, 0.6, 1.4, 2.2]
CUBE_SOURCES = [-0.5, 0.2, 0.9, 1.5, 2.3]
CUBE_CHANNELS = [0.0, 0.35, 0.8, 1.6, 2.9]
COARSE_CUBE = [[-0.3, 1.0, 2.2], [-0.5, 0.9, 2.3], [0.0, 2.0, 2.9]]
RAIL = {"n": 0.0, "p": 1.8}


def cube_device(polarity, channels=CUBE_CHANNELS, seed=5):
    """A made-up device with every corner its own, unswept where an end leaves the range."""
    generator = np.random.default_rng(seed)
    current = generator.uniform(1e-5, 2e-4, (len(CUBE_GATES), len(CUBE_SOURCES), len(channels), 2))
    cap = generator.uniform(-1e-16, 2e-15, (3, 3, 3, 3, 3))

    # the widest channel from the far source end puts the other end out of range
    far = -1 if polarity == "n" else 0
    current[:, far, -1] = np.nan
    cap[:, far, -1] = np.nan
    return CubeDevice(f"synthetic_{polarity}", polarity, Table([CUBE_GATES, CUBE_SOURCES, channels], current),
                      Table(COARSE_CUBE, cap))


def cube_model(polarity, rail=False):
    """Arc A to Y through one cube device use, and with rail a second use of held gate on a rail."""
    device = cube_device(polarity)
    uses = [CubeUse(device.name, "A", ("Y", "mid"), 2)]
    if rail:
        uses.append(CubeUse(device.name, 1.1, ("mid", RAIL[polarity]), 1))
    branch = BranchModel("cube", "stage0", polarity, ["A"], ["Y", "mid"], None, None, {}, uses,
                         {device.name: device})
    return ArcModel("synthetic", "A", "Y", "combinational", (), [branch], 1.8)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_cube_currents_follow_the_ends_off_grid(tmp_path, polarity):
    model = cube_model(polarity)
    playback = write_playback(model, tmp_path / "tables")
    points = {"forward": {"A": 0.9337, "Y": 1.3713, "mid": 0.4129},
              "exchanged": {"A": 0.9337, "Y": 0.4129, "mid": 1.3713},
              "tied": {"A": 0.9337, "Y": 1.3713, "mid": 1.3713}}
    found = dict(zip(points, forced_currents(model, playback, tmp_path / "held", list(points.values()))))
    for label, point in points.items():
        expected = table_currents(model, point)
        for name in model.nodes:
            print(f"test: cube {polarity} {label}, into {name}: ngspice {found[label][name]:.12e} A, "
                  f"lookup {expected[name]:.12e} A")
            assert found[label][name] == pytest.approx(expected[name], rel=1e-9, abs=0)

    # drain and source values differ, so a swap of them would show
    assert found["forward"]["Y"] != pytest.approx(found["forward"]["mid"], rel=1e-3)
    assert found["exchanged"]["Y"] == pytest.approx(found["forward"]["mid"], rel=1e-9, abs=0)
    assert found["exchanged"]["mid"] == pytest.approx(found["forward"]["Y"], rel=1e-9, abs=0)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_cube_held_gate_and_rail_either_way_round(tmp_path, polarity):
    model = cube_model(polarity, rail=True)
    playback = write_playback(model, tmp_path / "tables")
    rail = RAIL[polarity]
    points = {"mid above the rail": {"A": 0.6871, "Y": 1.2189, "mid": rail + 0.3733},
              "mid below the rail": {"A": 0.6871, "Y": 1.2189, "mid": rail - 0.3733}}
    found = forced_currents(model, playback, tmp_path / "held", list(points.values()))
    for (label, point), currents in zip(points.items(), found):
        expected = table_currents(model, point)
        for name in model.nodes:
            print(f"test: cube {polarity} {label}, into {name}: ngspice {currents[name]:.12e} A, "
                  f"lookup {expected[name]:.12e} A")
            assert currents[name] == pytest.approx(expected[name], rel=1e-9, abs=0)


FLOW_DECK = """* {title}
.include "{subckt}"
{instance}
{sources}
.control
set numdgt=17
set wr_singlescale
tran {step!r} {stop!r} 0 {step!r}
wrdata flows.txt {vectors}
quit
.endc
.end
"""

# Node slopes in V/s and the time at which the ramps pass the held points
RATES = {"A": 3e10, "Y": -2e10, "mid": 1.5e10}
SAMPLE = 5e-12


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("orientation", ["Y above mid", "Y below mid"])
def test_cube_charge_currents_on_ramps(tmp_path, polarity, orientation):
    model = cube_model(polarity, rail=True)
    playback = write_playback(model, tmp_path / "tables")
    upper, lower = 1.3317, 0.7219
    point = {"A": 0.9413, "Y": upper, "mid": lower} if orientation == "Y above mid" else \
        {"A": 0.9413, "Y": lower, "mid": upper}

    # every node on a ramp through its point, with a breakpoint there
    holds = ["A"] + model.nodes
    sources = []
    for number, name in enumerate(holds):
        corners = [(0.0, point[name] - RATES[name] * SAMPLE), (SAMPLE, point[name]),
                   (2 * SAMPLE, point[name] + RATES[name] * SAMPLE)]
        sources.append(f"vhold{number} {deck_node(model, playback, name)} 0 pwl("
                       + " ".join(f"{time!r} {volts!r}" for time, volts in corners) + ")")
    deck = FLOW_DECK.format(title=f"cube {polarity} on ramps", subckt=playback.path,
                            instance=playback.instance("x1", "a", "y"), sources="\n".join(sources),
                            step=0.05e-12, stop=2 * SAMPLE,
                            vectors=" ".join(f"i(vhold{number})" for number in range(1, len(holds))))
    run_playback(deck, tmp_path / "flows", "flows", [playback], ["flows.txt"])
    data = np.loadtxt(tmp_path / "flows" / "flows.txt")
    rows = np.flatnonzero(np.abs(data[:, 0] - SAMPLE) < 1e-18)
    assert len(rows) == 1, f"no single ngspice time point at {SAMPLE} s"
    found = dict(zip(model.nodes, data[rows[0], 1:].tolist()))

    # the charge currents must be a visible share of the flow
    still = table_currents(model, point)
    expected = table_currents(model, point, RATES)
    for name in model.nodes:
        print(f"test: cube {polarity} {orientation}, into {name}: ngspice {found[name]:.12e} A, "
              f"lookup {expected[name]:.12e} A, of which charge {expected[name] - still[name]:.6e} A")
        assert abs(expected[name] - still[name]) > 1e-3 * abs(expected[name])
        assert found[name] == pytest.approx(expected[name], rel=1e-7, abs=0)


def test_cube_tables_are_written_once_without_nan(tmp_path):
    model = cube_model("n", rail=True)
    playback = write_playback(model, tmp_path / "tables")
    written = sorted((tmp_path / "tables").resolve().glob("*.table"))
    cube = [path for path in written if "_cube_" in path.name]
    print(f"test: {len(written)} tables written, {len(cube)} of them cube tables")
    assert sorted(playback.tables) == written
    assert len(cube) == 2 + 9
    for path in cube:
        assert "nan" not in path.read_text().lower()


@pytest.mark.parametrize("polarity, low_channel, refused", [
    ("n", 1.09, True), ("n", 1.11, False),
    ("p", 0.99, True), ("p", 1.01, False),
])
def test_an_unswept_point_that_a_run_inside_the_range_reads_is_refused(tmp_path, polarity, low_channel, refused):
    # the last V_ch cell from the far source end reaches 2.6 V or -0.8 V at low_channel
    channels = [0.0, 0.35, 0.8, low_channel, 2.9]
    model = cube_model(polarity)
    device = cube_device(polarity, channels)
    model.branches[0].devices = {device.name: device}
    if refused:
        with pytest.raises(PlaybackError, match=f"cube {device.name} current: unswept point"):
            write_playback(model, tmp_path / "tables")
    else:
        write_playback(model, tmp_path / "tables")


def test_garbled_cube_uses_are_refused(tmp_path):
    # an end on the input pin
    pin = cube_model("n")
    pin.branches[0].cubes[0].ends = ("Y", "A")
    with pytest.raises(PlaybackError, match="cube synthetic_n end A is neither a state"):
        write_playback(pin, tmp_path / "pin")

    # a gate that is neither the pin nor a state
    stray = cube_model("n")
    stray.branches[0].cubes[0].gate = "B"
    with pytest.raises(PlaybackError, match="cube synthetic_n gate B is neither"):
        write_playback(stray, tmp_path / "stray")

    # a device without tables
    missing = cube_model("p")
    missing.branches[0].devices = {}
    with pytest.raises(PlaybackError, match="no cube table synthetic_p"):
        write_playback(missing, tmp_path / "missing")

    # a node named like a cube's inner node
    inner = cube_model("n")
    inner.branches[0].channel = ["Y", "cube_0_source"]
    inner.branches[0].cubes[0].ends = ("Y", "cube_0_source")
    with pytest.raises(PlaybackError, match="cube_0_source could meet an inner node"):
        write_playback(inner, tmp_path / "inner")


# Operating point

@pytest.mark.parametrize("related_pin", ["A", "B"])
@pytest.mark.parametrize("level", ["low", "high"])
def test_operating_point_lands_on_the_settled_state(arcs, related_pin, level, tmp_path):
    model, playback, _ = arcs[NAND, related_pin]
    volts = 0.0 if level == "low" else model.vdd
    settled = settled_state(model, volts)
    vectors = " ".join(f"v({deck_node(model, playback, name)})" for name in model.nodes)
    deck = OP_DECK.format(title=f"{model.key} at {volts} V", subckt=playback.path,
                          instance=playback.instance("x1", "a", "y"), level=volts,
                          nodeset=playback.nodeset("x1", "y", settled), vectors=vectors)
    run_playback(deck, tmp_path, "op", [playback], ["op.txt"])
    found = np.atleast_1d(np.loadtxt(tmp_path / "op.txt"))[1:]
    for name, value in zip(model.nodes, found):
        print(f"test: {model.key} input {level}, {name}: ngspice {value:.12f} V, "
              f"solver {settled[name]:.12f} V")
        assert value == pytest.approx(settled[name], abs=1e-9)


# Ramps against the solver

def measure(times, output, vdd):
    """Delay and 20-80% slew of the output fall after the input rise, then of its rise after the fall."""
    figures = {}
    for output_edge, start in (("fall", RISE_START), ("rise", FALL_START)):
        figures[f"{output_edge}_delay"] = (last_crossing(times, output, 0.5 * vdd, output_edge)
                                           - (start + 0.5 * RAMP))
        figures[f"{output_edge}_slew"] = transition(times, output, 0.2 * vdd, 0.8 * vdd, output_edge)[0]
    return figures


def ramp_measures(vdd):
    """The same figures as .meas lines, which the crossing code repeats on the raw file."""
    return [Delay("fall_delay", "a", 0.5 * vdd, "rise", "y", 0.5 * vdd, "fall"),
            Slew("fall_slew", "y", 0.2 * vdd, 0.8 * vdd, "fall"),
            Delay("rise_delay", "a", 0.5 * vdd, "fall", "y", 0.5 * vdd, "rise"),
            Slew("rise_slew", "y", 0.2 * vdd, 0.8 * vdd, "rise")]


@pytest.mark.parametrize("cell, related_pin", [(INVERTER, "A"), (NAND, "A"), (O21AI, "A1")])
def test_ramp_matches_the_solver(arcs, cell, related_pin, tmp_path):
    model, playback, _ = arcs[cell, related_pin]
    vdd = model.vdd
    stimulus = Waveform([0.0, RISE_START, RISE_START + RAMP, FALL_START, FALL_START + RAMP],
                        [0.0, 0.0, vdd, vdd, 0.0])

    # playback in ngspice, each figure measured twice
    nodes = [deck_node(model, playback, name) for name in model.nodes]
    measures = ramp_measures(vdd)
    deck = RAMP_DECK.format(title=f"{model.key} on a {RAMP * 1e12:.0f} ps ramp", subckt=playback.path,
                            instance=playback.instance("x1", "a", "y"),
                            input=" ".join(f"{time!r} {volts!r}" for time, volts in
                                           zip(stimulus.times.tolist(), stimulus.volts.tolist())),
                            load=LOAD, nodeset=playback.nodeset("x1", "y", settled_state(model, 0.0)),
                            stop=STOP, max_step=MAX_STEP,
                            meas="\n".join(measure.meas() for measure in measures),
                            vectors=" ".join(f"v({node})" for node in ["a"] + nodes))
    log = run_playback(deck, tmp_path, "ramp", [playback], ["ramp.raw"])
    plot = read_raw(tmp_path / "ramp.raw")[-1]
    measured = compare(Run("ramp", STOP, MAX_STEP, measures, ["a"] + nodes), plot, meas_values(log))
    played = {name: plot.vector(node) for name, node in zip(model.nodes, nodes)}
    assert range_exit(plot.scale, {model.related_pin: plot.vector("a"), **played}) is None

    # the solver on the same stimulus
    result = solve(model, [stimulus], [LOAD], [STOP])[0]
    assert result.ok, result.failure
    solved = measure(result.times, result.nodes[model.pin], vdd)
    print(f"test: {model.key}, {len(plot.scale)} ngspice points, {result.steps} solver steps")
    for figure in solved:
        difference = measured[figure] - solved[figure]
        print(f"test: {model.key} {figure}: solver {solved[figure] * 1e12:.4f} ps, "
              f"playback {measured[figure] * 1e12:.4f} ps, difference {difference * 1e12:+.4f} ps")
        assert abs(difference) < BOUND


# Refused inputs

def test_a_missing_model_file_says_to_build_the_models(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="make models"):
        built_arc("nokit_inv_1", "A", "Y", build=tmp_path)


def test_a_table_cut_short_is_refused_before_ngspice_reads_it_as_zeros(tmp_path):
    model = random_model()
    playback = write_playback(model, tmp_path / "tables")
    single = next(path for path in playback.tables if "_current_2_" in path.name)
    text = single.read_text().splitlines()
    single.write_text("\n".join(text[:-1]) + "\n")
    point = {"A": 0.7311, "Y": 1.1713, "mid": 0.8122}

    # ngspice alone takes the missing line as zeros and says nothing
    holds = ["A", "Y", "mid"]
    sources = "\n".join(f"vhold{number} {deck_node(model, playback, name)} 0 dc {point[name]!r}"
                        for number, name in enumerate(holds))
    deck = DC_DECK.format(title="cut table", subckt=playback.path, instance=playback.instance("x1", "a", "y"),
                          sources=sources, points="op\nwrdata cut.txt i(vhold2)")
    run_deck(deck, tmp_path / "plain", "cut", ["cut.txt"])
    found = np.atleast_1d(np.loadtxt(tmp_path / "plain" / "cut.txt"))[1]
    expected = table_currents(model, point)["mid"]
    print(f"test: a cut table gives {found:.6e} A into mid where the tables give {expected:.6e} A")
    assert found != pytest.approx(expected, rel=1e-3)

    with pytest.raises(PlaybackError, match=f"{single}: .* changed"):
        run_playback(deck, tmp_path / "checked", "cut", [playback], ["cut.txt"])
    assert not (tmp_path / "checked" / "cut.log").exists()


def test_a_missing_table_is_refused(tmp_path):
    playback = write_playback(random_model(), tmp_path / "tables")
    missing = next(iter(playback.tables))
    missing.unlink()
    with pytest.raises(PlaybackError, match=f"{missing}: .* missing"):
        playback.verify()


@pytest.mark.parametrize("setting, held, said", [
    ("order=1", 0.5, "below limit 2 for parameter 'order'"),
    ("order=2 verbose=1", 2.5, "x value [0-9.]+ exceeds table limits"),
])
def test_a_code_model_complaint_fails_the_run(tmp_path, setting, held, said):
    playback = write_playback(random_model(), tmp_path / "tables")

    # both complaints leave ngspice running and exiting 0
    text = playback.path.read_text()
    playback.path.write_text(text.replace("order=2", setting, 1))
    deck = DC_DECK.format(title=setting, subckt=playback.path, instance=playback.instance("x1", "a", "y"),
                          sources=f"va a 0 dc 0.5\nvy y 0 dc 0.5\nvmid x1.mid 0 dc {held!r}",
                          points="op\nwrdata out.txt i(vy)")
    with pytest.raises(PlaybackError, match=rf"complaint\.log:\d+: code model reported .*{said}"):
        run_playback(deck, tmp_path / "run", "complaint", [playback], ["out.txt"])


def test_garbled_models_are_refused(tmp_path):
    # a branch axis that is neither the input pin nor a state
    stray = random_model()
    stray.branches[1].inputs = ["B"]
    stray.branches[1].current = Table([[0.0, 1.8]] * 3, np.ones((2, 2, 2, 2)))
    with pytest.raises(PlaybackError, match="pair: axis B is neither"):
        write_playback(stray, tmp_path / "stray")

    # a value that is not finite
    broken = random_model()
    broken.branches[2].current.values[3, 0] = np.nan
    with pytest.raises(PlaybackError, match="single current into mid: a value is not finite"):
        write_playback(broken, tmp_path / "broken")

    # two nodes that meet in lower case
    twins = random_model()
    twins.branches[2].channel = ["MID"]
    with pytest.raises(PlaybackError, match="meet in lower case"):
        write_playback(twins, tmp_path / "twins")

    # a node named like an inner node
    inner = random_model()
    for branch in inner.branches:
        branch.channel = ["cap_1" if name == "mid" else name for name in branch.channel]
    with pytest.raises(PlaybackError, match="cap_1 could meet an inner node"):
        write_playback(inner, tmp_path / "inner")


def test_a_start_value_must_be_given_for_every_state(tmp_path):
    playback = write_playback(random_model(), tmp_path / "tables")
    with pytest.raises(PlaybackError, match="no start value for mid"):
        playback.nodeset("x1", "y", {"Y": 1.8})


# Range exits

def test_a_node_just_past_either_edge_is_an_exit():
    times = np.array([0.0, 1e-12, 2e-12, 3e-12])
    assert range_exit(times, {"Y": [0.0, 2.6, -0.8, 1.0]}) is None
    high = range_exit(times, {"Y": [0.0, 1.0, 2.6001, 1.0]})
    assert high == {"reason": "range", "node": "Y", "time": 2e-12, "volts": 2.6001}
    low = range_exit(times, {"Y": [0.0, -0.8001, 0.0, 0.0]})
    assert low == {"reason": "range", "node": "Y", "time": 1e-12, "volts": -0.8001}


def test_the_earliest_exit_is_named_in_either_node_order():
    times = np.array([0.0, 1e-12, 2e-12, 3e-12])
    early = [0.0, 2.7, 2.7, 2.7]
    late = [0.0, 0.0, 0.0, -0.9]
    assert range_exit(times, {"Y": early, "mid": late})["node"] == "Y"
    assert range_exit(times, {"mid": late, "Y": early})["node"] == "Y"
    assert range_exit(times, {"Y": late, "mid": early})["node"] == "mid"
    assert range_exit(times, {"mid": early, "Y": late})["node"] == "mid"


def test_a_node_with_too_few_samples_is_refused():
    with pytest.raises(PlaybackError, match="node Y has"):
        range_exit([0.0, 1e-12], {"Y": [0.0]})


# Tables written over the visited cells

def test_a_node_just_past_its_written_range_is_an_exit(tmp_path):
    model = cube_model("n")
    ranges = {("cube", 0, "current"): ((1, 2), (1, 3), (0, 2)), ("cube", 0, "cap"): ((0, 2), (0, 2), (0, 1))}
    playback = write_playback(model, tmp_path / "tables", ranges)
    times = np.array([0.0, 1e-12, 2e-12])

    # the current table spans gate 0.6 to 1.4 V, source end 0.2 to 1.5 V, V_ch 0 to 0.8 V
    inside = {"A": [0.6, 1.4, 1.0], "Y": [0.2, 1.0, 1.5], "mid": [0.2, 0.2, 0.7]}
    assert playback.written_exit(times, inside) is None
    for node, row, volts, named in [("A", 1, 1.4 + 1e-9, "A"), ("A", 2, 0.6 - 1e-9, "A"),
                                    ("Y", 1, 0.2 - 1e-9, "Y"), ("mid", 2, 1.5 + 0.8 + 1e-9, "Y to mid")]:
        past = {name: list(values) for name, values in inside.items()}
        past[node][row] = volts
        found = playback.written_exit(times, past)
        print(f"test: {node} at {volts!r} V: {found}")
        assert found is not None and found["reason"] == "written range"
        assert found["time"] == times[row] and found["node"] == named


def test_the_written_range_holds_every_visited_cell_and_one_more(tmp_path):
    model = random_model()
    times = np.linspace(0.0, 3e-12, 4)
    result = Result(times, {"Y": np.array([1.0, 0.95, 0.25, 0.3]), "mid": np.array([0.6, 0.6, 0.6, 0.6])},
                    np.array([0.0, 0.45, 1.2, 1.2]))
    ranges = visited_ranges(model, [result])

    # stack: A from 0.0 to 1.2 lies in cells 1 to 3 of its axis, Y in cells 1 to 2, mid in cell 1
    assert ranges[("slice", 0, "current")] == ((0, 5), (0, 4), (0, 3))
    assert ranges[("slice", 1, "current")] == ((0, 4), (0, 3))
    assert visited_ranges(model, [result], margin=0)[("slice", 0, "current")] == ((1, 4), (1, 3), (1, 2))
    playback = write_playback(model, tmp_path / "tables", visited_ranges(model, [result], margin=0))
    volts = {"A": result.input, **result.nodes}
    assert playback.written_exit(times, volts) is None


def test_the_earliest_written_range_exit_is_named_in_either_table_order(tmp_path):
    model = cube_model("n")
    ranges = {("cube", 0, "current"): ((1, 2), (1, 3), (0, 2)), ("cube", 0, "cap"): ((0, 2), (0, 2), (0, 1))}
    playback = write_playback(model, tmp_path / "tables", ranges)
    times = np.array([0.0, 1e-12, 2e-12])

    # the gate leaves the current table first, the source end leaves the charge table later
    volts = {"A": [0.6, 1.5, 1.0], "Y": [0.2, 1.0, -0.6], "mid": [0.2, 0.2, 0.7]}
    for order in (playback.written, playback.written[::-1]):
        playback.written = order
        found = playback.written_exit(times, volts)
        assert found["node"] == "A" and found["time"] == 1e-12 and found["table"].endswith("current")


def test_garbled_written_ranges_are_refused(tmp_path):
    model = cube_model("n")
    with pytest.raises(PlaybackError, match="no solver results"):
        visited_ranges(model, [])
    with pytest.raises(PlaybackError, match="no written range for its cap table"):
        write_playback(model, tmp_path / "missing", {("cube", 0, "current"): ((1, 2), (1, 3), (0, 2))})
    with pytest.raises(PlaybackError, match="written range 2 to 9 does not fit an axis of 4 lines"):
        write_playback(model, tmp_path / "wide", {("cube", 0, "current"): ((2, 9), (1, 3), (0, 2)),
                                                  ("cube", 0, "cap"): ((0, 2), (0, 2), (0, 1))})
    playback = write_playback(model, tmp_path / "short", {("cube", 0, "current"): ((1, 2), (1, 3), (0, 2)),
                                                          ("cube", 0, "cap"): ((0, 2), (0, 2), (0, 1))})
    with pytest.raises(PlaybackError, match="node mid has"):
        playback.written_exit([0.0, 1e-12], {"A": [0.6, 0.6], "Y": [0.2, 0.2], "mid": [0.2]})


def sequence_plot(out_second):
    """Three rising input edges with falls between; the output crosses 40, 60 and 80 ps after each input does."""
    edges = [(100e-12, 30e-12), (600e-12, 50e-12), (1100e-12, 70e-12)]
    inputs, outputs = [(0.0, 0.0)], [(0.0, 0.0)]
    for number, (start, delay) in enumerate(edges):
        inputs += [(start, 0.0), (start + 20e-12, 1.8), (start + 250e-12, 1.8), (start + 270e-12, 0.0)]
        rise = 1.8 if number != 1 or out_second else 0.0
        outputs += [(start + delay, 0.0), (start + delay + 40e-12, rise), (start + 300e-12, rise),
                    (start + 340e-12, 0.0)]
    return inputs, outputs


def pwl(points):
    return "pwl(" + " ".join(f"{time!r} {volts!r}" for time, volts in points) + ")"


@pytest.mark.parametrize("out_second", [True, False])
def test_a_windowed_edge_takes_no_crossing_of_an_earlier_or_later_edge(tmp_path, out_second):
    inputs, outputs = sequence_plot(out_second)
    circuit = f"vin in 0 {pwl(inputs)}\nvout out 0 {pwl(outputs)}"
    delay = Delay("second", "in", 0.9, "rise", "out", 0.9, "rise")
    windowed = Windowed(delay, 500e-12, 1000e-12)
    whole = Delay("whole", "in", 0.9, "rise", "out", 0.9, "rise")
    run = Run("sequence", 1.5e-9, 1e-12, [windowed, whole], ["in", "out"])
    if out_second:
        # the second edge's own 60 ps, where the whole run's last edge gives 80 ps
        measured = run_session("windows", circuit, [run], tmp_path, "windows", [], devices=False)[0]
        print(f"test: windowed {measured.spice['second'] * 1e12:.4f} ps by .meas, "
              f"{measured.values['second'] * 1e12:.4f} ps by the crossing code, whole run "
              f"{measured.values['whole'] * 1e12:.4f} ps")
        assert measured.values["second"] == pytest.approx(60e-12, abs=1e-17)
        assert measured.spice["second"] == pytest.approx(60e-12, abs=1e-17)
        assert measured.values["whole"] == pytest.approx(80e-12, abs=1e-17)
    else:
        # the second output edge is missing, and the first one's crossing must not stand in for it
        with pytest.raises(NgspiceError, match=r"measure\s+second"):
            run_session("windows", circuit, [run], tmp_path, "windows", [], devices=False)
        times = np.array(sorted({time for time, _ in inputs} | {time for time, _ in outputs}))
        plot = Plot("windows", "tran", False, ["time", "v(in)", "v(out)"],
                    {"time": times, "v(in)": np.interp(times, *zip(*inputs)),
                     "v(out)": np.interp(times, *zip(*outputs))})
        with pytest.raises(CrossingError, match="no rise crossing"):
            windowed.compute(plot)
        assert Windowed(delay, 0.0, 500e-12).compute(plot) == pytest.approx(40e-12, abs=1e-17)


@pytest.fixture(scope="module")
def inverter_cases(builds):
    models = load_models(builds[INVERTER] / f"{INVERTER}.npz")
    slews, loads = kit.kit_cell_index(kit.kit_paths().liberty, INVERTER)
    cases = check.playback_cases(cell_under_test(INVERTER).cell, models, slews, loads)
    return models, cases, loads


def test_the_first_edge_of_a_sequence_matches_the_same_ramp_alone(inverter_cases, tmp_path):
    models, cases, loads = inverter_cases
    header = kit.read_header(kit.kit_paths().liberty)
    sequence = [case for case in cases if case.load == loads[-1]]
    model = models[sequence[0].model_index]
    played, _, _ = check.play_load(header, model, sequence, tmp_path / "sequence")
    first = check._sequence(sequence)[0]
    alone, _, _ = check.play_load(header, model, [first], tmp_path / "alone")
    print(f"test: {len(sequence)} edges at {loads[-1]:g} pF, the first {first.input_edge} at {first.slew:g} ns")
    in_sequence = played[sequence.index(first)]
    for number, figure in enumerate(("delay", "slew")):
        for side, label in ((0, "playback"), (1, "solver")):
            print(f"test: {label} {figure}: {in_sequence[side][number] * 1e12:.5f} ps in the sequence, "
                  f"{alone[0][side][number] * 1e12:.5f} ps alone")
            assert abs(in_sequence[side][number] - alone[0][side][number]) < 0.01e-12
    assert not in_sequence[2] and not alone[0][2]

    # only the first edge starts from the settled state
    assert in_sequence[3] and alone[0][3]
    assert not any(answer[3] for case, answer in zip(sequence, played) if case is not first)


def test_a_playback_past_its_written_range_fails_the_point(inverter_cases, tmp_path, monkeypatch):
    models, cases, loads = inverter_cases
    header = kit.read_header(kit.kit_paths().liberty)
    case = next(case for case in cases if case.load == loads[0])
    model = models[case.model_index]

    # the output's axis one visited cell short on either side, so that Y settles past it
    def short(model, results, margin):
        ranges = visited_ranges(model, results, margin)
        for key, span in ranges.items():
            axis = model.branches[key[1]].nodes.index("Y")
            first, last = span[axis]
            ranges[key] = span[:axis] + ((first + margin + 1, last - margin - 1),) + span[axis + 1:]
        return ranges

    answers, _, _ = check.play_load(header, model, [case], tmp_path / "whole")
    assert not answers[0][2]
    monkeypatch.setattr(check, "visited_ranges", short)
    answers, _, _ = check.play_load(header, model, [case], tmp_path / "short")
    print(f"test: {answers[0][2]}")
    assert "playback past the written range" in answers[0][2] and "at node Y," in answers[0][2]


def test_a_sequence_whose_solver_output_has_not_settled_takes_the_long_windows(inverter_cases, tmp_path,
                                                                               monkeypatch):
    """The short windows end an edge before the solver's output has settled, so the whole sequence is
    laid out again in the long ones."""
    from kopath.checks import ramps

    models, cases, loads = inverter_cases
    header = kit.read_header(kit.kit_paths().liberty)
    sequence = [case for case in cases if case.load == loads[-1]]
    model = models[sequence[0].model_index]
    windows = []
    alone = check._alone
    monkeypatch.setattr(check, "_alone", lambda *given: windows.append(given[-1]) or alone(*given))

    check.play_load(header, model, sequence, tmp_path / "short")
    assert set(windows) == {ramps.SHORT}
    windows.clear()
    monkeypatch.setattr(check, "SHORT", ramps.Window(0.0, 0.0, 1e-12))
    played, _, _ = check.play_load(header, model, sequence, tmp_path / "long")
    assert windows == [check.SHORT] * len(sequence) + [ramps.LONG] * len(sequence)
    assert not any(answer[2] for answer in played)


@pytest.mark.parametrize("edge, end, settled", [("fall", 0.089, True), ("fall", 0.091, False),
                                                ("rise", 1.711, True), ("rise", 1.709, False)])
def test_the_solver_output_at_a_window_end_within_its_band_counts_as_settled(edge, end, settled):
    header = kit.read_header(kit.kit_paths().liberty)
    times = np.array([0.0, 1e-12, 2e-12, 3e-12])
    start = 1.8 if edge == "fall" else 0.0
    result = SimpleNamespace(ok=True, failure=None, times=times, nodes={"Y": np.array([start, start, end, 0.5])})
    case = SimpleNamespace(output_edge=edge)
    window = check.Edge(case, None, 0.0, 2.5e-12)
    text = check._unsettled(header, SimpleNamespace(pin="Y"), result, window, OutputRule("driven"))
    assert (text == "") == settled

    # a solve that failed inside the window fails the edge there, and needs no settling
    failed = SimpleNamespace(ok=False, failure={"time": 2e-12}, times=times, nodes=result.nodes)
    assert check._unsettled(header, SimpleNamespace(pin="Y"), failed, window, OutputRule("driven")) == ""


def test_a_cube_table_is_filled_once_a_worker_and_written_the_same_from_the_kept_fill(tmp_path):
    from kopath.csm import playback as written

    model = cube_model("n", rail=True)
    first = write_playback(model, tmp_path / "first")
    device = next(iter(model.branches[0].devices.values()))
    kept = written._FILLED[id(device.current)]
    assert kept[0] is device.current and kept[1] is device
    second = write_playback(model, tmp_path / "second")
    assert written._FILLED[id(device.current)][2] is kept[2]
    assert [path.read_text() for path in sorted(first.tables)] == [path.read_text() for path in sorted(second.tables)]

    # another device's table is filled for itself, and a refused table is refused again
    other = cube_model("n", rail=True)
    write_playback(other, tmp_path / "other")
    assert written._FILLED[id(next(iter(other.branches[0].devices.values())).current)][2] is not kept[2]
    refused = cube_model("n")
    bad = cube_device("n", [0.0, 0.35, 0.8, 1.09, 2.9])
    refused.branches[0].devices = {bad.name: bad}
    for folder in ("a", "b"):
        with pytest.raises(PlaybackError, match="unswept point"):
            write_playback(refused, tmp_path / folder)
