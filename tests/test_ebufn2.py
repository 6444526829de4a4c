# ebufn_2: enable starts, the disable rule, the written Z tables and the driver-off Z capacitance

from pathlib import Path

import numpy as np
import pytest

from kopath import cells as cellfile
from kopath import devicelib, kit
from kopath.characterize import plan_cell
from kopath.csm.model import ArcModel, BranchModel, Table
from kopath.csm.solve import solve
from kopath.liberty import write
from kopath.liberty.read import read_liberty, read_timing
from kopath.liberty.write import driver_off_capacitance, input_wave
from kopath.ngspice import run_deck
from kopath.transient import meas_values
from kopath.tristate import DISABLE_SHARE, PULL_OHMS, edge_figures, output_rule
from test_against_ngspice import built_models

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "kopath__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__ebufn_2"
START = 10e-12
GRID = np.linspace(-0.8, 2.6, 35)
VDD = 1.8

# Liberty tables against the transistor cell, within the specification's 5% or 2 ps
TABLE_AGREEMENT = (0.05, 2e-12)

# Agreement of the model's Z capacitance with the transistor AC run, and of one disable delay
# with its own deck, each tight enough to catch a factor of 2 or the wrong rail
CAPACITANCE_SHARE = 0.1
DISABLE_AGREEMENT = (0.05, 2e-12)


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    return built_models(CELL, tmp_path_factory)


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.kit_paths().liberty)


def find_model(models, timing_type, a_value):
    return next(model for model in models if model.timing_type == timing_type and dict(model.side) == {"A": a_value})


# Enable arcs from the opposite rail

@pytest.mark.parametrize("a_value, edge, start", [(1, "rise", 0.0), (0, "fall", VDD)])
def test_enable_starts_at_the_opposite_rail(models, header, a_value, edge, start):
    model = find_model(models, "three_state_enable", a_value)
    wave = input_wave(header, 0.1, "fall", START)
    load = 0.01 * header.capacitive_load_scale
    rule = output_rule(model.timing_type, edge, VDD)
    held = solve(model, [wave], [load], [wave.times[-1]], rule=rule)[0]
    free = solve(model, [wave], [load], [wave.times[-1]])[0]
    assert held.ok, held.failure
    print(f"test: enable A={a_value}: Z starts at {held.nodes['Z'][0]:.4f} V held, "
          f"{free.nodes['Z'][0]:.4f} V left to settle, ends at {held.nodes['Z'][-1]:.4f} V")

    # Z starts on the rail and ends on the other, while a_214 has settled with TE_B high
    assert held.nodes["Z"][0] == start
    assert abs(held.nodes["Z"][-1] - (VDD - start)) < 0.01
    assert abs(held.nodes["a_214"][0]) < 0.01
    assert abs(free.nodes["Z"][0] - start) > 0.1


# Disable delay against its own deck

DISABLE_DECK = """* ebufn_2 TE_B rising with A high: Z pulled down through 10 kOhm
{library}
.include "{netlist}"
.temp {temperature}
vvpwr vpwr 0 {vdd}
vte te 0 pwl({pwl})
xdut vpwr te 0 0 vpwr vpwr z {cell}
cz z 0 {load}
rz z 0 {pull}
.control
op
let level = v(z) - {move}
set level = "$&level"
tran 0.1p {stop} 0 0.1p
meas tran settled find v(z) at=0
meas tran disable trig v(te) val={threshold} rise=1 targ v(z) val=$level fall=1
quit
.endc
.end
"""


def test_disable_delay_against_its_own_deck(models, header, tmp_path):
    """The model's 1Z delay, taken from Z's settled level, and the same disable in a deck of its own."""
    model = find_model(models, "three_state_disable", 1)
    slew, load = 0.05, 0.01
    wave = input_wave(header, slew, "rise", START)
    capacitance = load * header.capacitive_load_scale
    rule = output_rule(model.timing_type, "fall", VDD)
    result = solve(model, [wave], [capacitance], [wave.times[-1]], rule=rule)[0]
    assert result.ok, result.failure
    threshold = header.thresholds("rise", "fall")[0]
    delay, width = edge_figures(header, rule, wave.times, wave.volts, result.times, result.nodes["Z"],
                                      "rise", "fall")

    deck = DISABLE_DECK.format(library=devicelib.library_line([(ROOT / "cells" / f"{CELL}.spice").read_text()]),
                               netlist=ROOT / "cells" / f"{CELL}.spice", temperature=f"{header.nom_temperature:g}",
                               vdd=VDD, pwl=" ".join(f"{t:.9g} {v:.9g}" for t, v in zip(wave.times, wave.volts)),
                               cell=CELL, load=f"{capacitance:.9g}", pull=f"{PULL_OHMS:g}",
                               move=f"{DISABLE_SHARE * VDD:g}", stop="2n", threshold=f"{threshold:.9g}")
    figures = meas_values(run_deck(deck, tmp_path, "disable"))
    settled, truth = figures["settled"], figures["disable"]
    print(f"test: 1Z disable at {slew} ns into {load} pF: model {delay * 1e12:.3f} ps from "
          f"{result.nodes['Z'][0]:.4f} V, own deck {truth * 1e12:.3f} ps from {settled:.4f} V")

    # Z settles well off the rail with the pull on, so a 10% move from the rail would differ
    assert settled < 0.9 * VDD
    assert abs(result.nodes["Z"][0] - settled) < 0.01
    assert width == 0.0
    assert abs(delay - truth) <= max(DISABLE_AGREEMENT[0] * abs(truth), DISABLE_AGREEMENT[1])


# Liberty tables as OpenSTA reads them

TABLE_DECK = """* ebufn_2 {label} at the first index point, Z loaded by the index less its own capacitance
{library}
.include "{netlist}"
.temp {temperature}
vvpwr vpwr 0 {vdd}
va a 0 {a}
vte te 0 {te}
xdut a te 0 0 vpwr vpwr z {cell}
cz z 0 {load}
{start}
.control
tran 0.1p 1n 0 0.1p
meas tran delay trig v({source}) val={input_level} {input_edge}=1 targ v(z) val={output_level} {output_edge}=1
meas tran first when v(z)={first} {output_edge}=1
meas tran second when v(z)={second} {output_edge}=1
quit
.endc
.end
"""


def pwl(wave):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in zip(wave.times, wave.volts)) + ")"


@pytest.mark.parametrize("timing_type, input_edge, output_edge, a_level", [
    ("combinational", "rise", "rise", None),
    ("combinational", "fall", "fall", None),
    ("three_state_enable", "fall", "rise", 1),
    ("three_state_enable", "fall", "fall", 0),
])
def test_table_at_the_first_index_point_against_the_transistor_cell(header, tmp_path, timing_type, input_edge,
                                                                     output_edge, a_level):
    """The written table's first slew and load against one ngspice run, Z carrying the index less Z's
    written capacitance, since OpenSTA adds that capacitance to the net."""
    related = "A" if timing_type == "combinational" else "TE_B"
    group = next(group for group in read_timing(LIBERTY)[CELL]
                 if group.related_pin == related and group.timing_type == timing_type and group.when is None)
    delay_table = group.tables["cell_rise" if output_edge == "rise" else "cell_fall"]
    width_table = group.tables["rise_transition" if output_edge == "rise" else "fall_transition"]
    slew, index = delay_table.slews[0], delay_table.loads[0]
    own = read_liberty(LIBERTY).cells[CELL].pins["Z"].capacitance
    load = index - own
    assert load > 0.0

    # drive the related pin with the header's waveform, the other at its side level
    wave = input_wave(header, slew / header.time_scale, input_edge, START)
    levels = {"A": pwl(wave) if related == "A" else f"{VDD * a_level:g}",
              "TE_B": pwl(wave) if related == "TE_B" else "0"}
    input_level, output_level, lower, upper = header.thresholds(input_edge, output_edge)
    first, second = (lower, upper) if output_edge == "rise" else (upper, lower)
    start = f".ic v(z)={0.0 if output_edge == 'rise' else VDD:g}" if timing_type == "three_state_enable" else ""
    deck = TABLE_DECK.format(library=devicelib.library_line([(ROOT / "cells" / f"{CELL}.spice").read_text()]),
                             netlist=ROOT / "cells" / f"{CELL}.spice", label=f"{related}->Z {output_edge}",
                             temperature=f"{header.nom_temperature:g}", vdd=VDD, a=levels["A"], te=levels["TE_B"],
                             cell=CELL, load=f"{load:.9g}", start=start, source="a" if related == "A" else "te",
                             input_level=f"{input_level:.9g}", input_edge=input_edge,
                             output_level=f"{output_level:.9g}", output_edge=output_edge,
                             first=f"{first:.9g}", second=f"{second:.9g}")
    figures = meas_values(run_deck(deck, tmp_path, "table"))
    truth_delay = figures["delay"]
    truth_width = (figures["second"] - figures["first"]) / header.slew_derate_from_library
    table_delay, table_width = delay_table.values[0][0], width_table.values[0][0]
    print(f"test: {related}->Z {timing_type} Z {output_edge} at {slew * 1e12:.4g} ps and index "
          f"{index * 1e15:.4f} fF, {load * 1e15:.4f} fF on Z: table {table_delay * 1e12:.3f} ps and "
          f"{table_width * 1e12:.3f} ps, transistor cell {truth_delay * 1e12:.3f} ps and {truth_width * 1e12:.3f} ps")

    # delay and transition within the bound
    for table, truth in ((table_delay, truth_delay), (table_width, truth_width)):
        assert abs(table - truth) <= max(TABLE_AGREEMENT[0] * abs(truth), TABLE_AGREEMENT[1])


def test_disable_table_at_the_first_index_point_against_its_own_deck(header, tmp_path):
    """The written 1Z table's first slew and load against the disable deck, Z carrying the index less Z's
    written capacitance; sign-off does not simulate disable entries."""
    group = next(group for group in read_timing(LIBERTY)[CELL]
                 if group.timing_type == "three_state_disable" and group.when == "A")
    table = group.tables["cell_fall"]
    slew, index = table.slews[0], table.loads[0]
    load = index - read_liberty(LIBERTY).cells[CELL].pins["Z"].capacitance
    wave = input_wave(header, slew / header.time_scale, "rise", START)
    deck = DISABLE_DECK.format(library=devicelib.library_line([(ROOT / "cells" / f"{CELL}.spice").read_text()]),
                               netlist=ROOT / "cells" / f"{CELL}.spice", temperature=f"{header.nom_temperature:g}",
                               vdd=VDD, pwl=" ".join(f"{t:.9g} {v:.9g}" for t, v in zip(wave.times, wave.volts)),
                               cell=CELL, load=f"{load:.9g}", pull=f"{PULL_OHMS:g}",
                               move=f"{DISABLE_SHARE * VDD:g}", stop="1n",
                               threshold=f"{header.thresholds('rise', 'fall')[0]:.9g}")
    truth = meas_values(run_deck(deck, tmp_path, "disable"))["disable"]
    print(f"test: 1Z disable at {slew * 1e12:.4g} ps and index {index * 1e15:.4f} fF, {load * 1e15:.4f} fF on Z: "
          f"table {table.values[0][0] * 1e12:.3f} ps, own deck {truth * 1e12:.3f} ps")
    assert abs(table.values[0][0] - truth) <= max(TABLE_AGREEMENT[0] * abs(truth), TABLE_AGREEMENT[1])


# Driver-off capacitance

def follower_model(coupling):
    """TE off at 1.8 V, Z held, mid joined to Z by a strong conductance, far on its own stage."""
    te, z, mid = np.meshgrid(GRID, GRID, GRID, indexing="ij")
    joined = (1e-3 * (z - mid))[..., None]
    currents = np.concatenate([-joined, joined], axis=-1)

    # constant charges over (TE, Z, mid), every entry different
    caps = np.zeros(te.shape + (3, 3))
    matrix = np.array([[0.0, 0.0, 0.0], [0.1, 1.0, 0.2], [0.05, 0.3, 0.5]]) * 1e-15
    caps[...] = matrix
    link = BranchModel("link", "stage1", "n", ["TE"], ["Z", "mid"], Table([GRID] * 3, currents),
                       Table([GRID] * 3, caps))

    # far holds 0.9 V from its own stage and couples to Z
    zz, far = np.meshgrid(GRID, GRID, indexing="ij")
    far_caps = np.zeros(zz.shape + (2, 2))
    far_caps[..., 1, 1] = 2e-15
    far_caps[..., 1, 0] = -coupling
    keeper = BranchModel("keeper", "stage2", "n", ["Z"], ["far"], Table([GRID, GRID], (1e-3 * (0.9 - far))[..., None]),
                         Table([GRID, GRID], far_caps))
    return ArcModel("synthetic", "TE", "Z", "three_state_disable", (), [link, keeper], VDD), matrix


def test_driver_off_capacitance_counts_the_node_that_follows_z():
    model, matrix = follower_model(0.7e-15)
    found = driver_off_capacitance(model, VDD)

    # mid follows Z, so the pin supplies the charge of both rows over both columns
    hand = matrix[1, 1] + matrix[1, 2] + matrix[2, 1] + matrix[2, 2]
    z_rows_only = matrix[1, 1] + matrix[1, 2]
    print(f"test: driver-off capacitance {found * 1e15:.4f} fF, hand figure {hand * 1e15:.4f} fF, "
          f"Z rows alone {z_rows_only * 1e15:.4f} fF")
    assert found == pytest.approx(hand, rel=1e-6, abs=0)


ZAC_DECK = """* ebufn_2 Z capacitance with TE_B high, at 1 MHz over the supply
{library}
.include "{netlist}"
.temp {temperature}
vvpwr vpwr 0 {vdd}
vz z 0 dc 0 ac 1
xdut {a} vpwr 0 0 vpwr vpwr z {cell}
.control
set appendwrite
let point = 0
while point < {count}
  let level = const.point * {step}
  alter vz dc = $&level
  ac lin 1 1e6 1e6
  wrdata zcap.txt -imag(i(vz)) / (2 * pi * 1e6)
  destroy all
  let point = const.point + 1
end
quit
.endc
.end
"""


@pytest.mark.parametrize("a_value", [0, 1])
def test_z_capacitance_against_a_transistor_ac_run(models, header, tmp_path, a_value):
    """The model's driver-off Z capacitance against the 1 MHz capacitance averaged over the supply."""
    model = find_model(models, "three_state_disable", a_value)
    found = driver_off_capacitance(model, VDD)
    count, step = 37, VDD / 36
    deck = ZAC_DECK.format(library=devicelib.library_line([(ROOT / "cells" / f"{CELL}.spice").read_text()]),
                           netlist=ROOT / "cells" / f"{CELL}.spice", temperature=f"{header.nom_temperature:g}",
                           vdd=VDD, a="vpwr" if a_value else "0", cell=CELL, count=count, step=f"{step:.9g}")
    run_deck(deck, tmp_path, "zcap", ["zcap.txt"])
    caps = np.loadtxt(tmp_path / "zcap.txt", ndmin=2)[:, 1]
    assert caps.shape == (count,)
    levels = np.arange(count) * step
    truth = float(np.sum(0.5 * (caps[1:] + caps[:-1]) * np.diff(levels))) / VDD
    print(f"test: Z with A={a_value}: model {found * 1e15:.4f} fF, transistor AC average {truth * 1e15:.4f} fF")
    assert found == pytest.approx(truth, rel=CAPACITANCE_SHARE, abs=0)


# Slowest default over the A states

@pytest.mark.parametrize("order", [0, 1])
def test_enable_default_takes_each_edge_from_its_own_state(order):
    cell = cellfile.load_cells(ROOT / "cells" / "cells.toml")[CELL]
    arc = next(arc for arc in cellfile.derive_arcs(cell) if arc.timing_type == "three_state_enable")
    slews, loads = np.array([0.01, 0.1]), np.array([0.002, 0.02])
    high = write.ArcTables(arc, (("A", 1),), "fall", "rise", slews, loads, np.full((2, 2), 0.3),
                           np.full((2, 2), 0.05))
    low = write.ArcTables(arc, (("A", 0),), "fall", "fall", slews, loads, np.full((2, 2), 0.2),
                          np.full((2, 2), 0.04))
    entries = [high, low] if order == 0 else [low, high]
    groups = write._timing_groups(entries)
    default = next(group for group in groups if group[1] is None)
    assert default[2]["rise"][0][0, 0] == 0.3 and default[2]["fall"][0][0, 0] == 0.2
    whens = {group[1].when(): sorted(group[2]) for group in groups if group[1] is not None}
    assert whens == {"A": ["rise"], "!A": ["fall"]}


# Side stages

def test_te_b_models_keep_a27_as_a_state_with_its_inverter():
    """a_27 does not move on TE_B->Z, but Z's edge kicks it, so it is solved with its inverter."""
    plan = plan_cell(CELL)
    for number, (arc, side) in enumerate(plan.arcs):
        uses = [use for use in plan.uses if use.model_index == number]
        driving = [use for use in uses if "a_27" in use.branch.channel]
        gated = [use for use in uses if "a_27" in use.branch.gates]
        print(f"test: {arc.related_pin}->{arc.pin} {arc.timing_type} {side}: a_27 driven by "
              f"{[use.branch.name for use in driving]}, moving gate of {[use.branch.name for use in gated]}")
        assert len(driving) == 2
        assert all("a_27" in use.moving for use in gated)
        if arc.related_pin == "TE_B":
            assert all(use.held == {"A": VDD * dict(side)["A"]} for use in driving)
