# dfrtp_1: stored state, held nodes and capacitance-only pins

import copy
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kopath import cells as cellfile
from kopath import characterize as ch
from kopath import devicelib, kit
from kopath.chains import STATIC_SHARE, ChainError, Probe, chains_from_levels
from kopath.checks import ramps
from kopath.checks.common import make_item
from kopath.csm.model import CAPACITANCE
from kopath.csm.solve import settled
from kopath.liberty import write
from kopath.liberty.write import input_wave
from kopath.netlist import find_stages, read_subckt
from kopath.ngspice import run_deck
from kopath.transient import meas_values
from kopath.tristate import OutputRule
from test_against_ngspice import built_models
from test_cells import read_kit

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfrtp_1"
VDD = 1.8
RISE_SIDE = (("D", 1), ("IQ", 0), ("RESET_B", 1))
FALL_SIDE = (("D", 0), ("IQ", 1), ("RESET_B", 1))
CHAIN = [["a_27"], ["a_193"], ["a_761", "a_1108"], ["a_1283"], ["Q"]]


@pytest.fixture(scope="module")
def cell():
    return cellfile.load_cells(ROOT / "cells" / "cells.toml")[CELL]


@pytest.fixture(scope="module")
def stages():
    subckt = read_subckt(ROOT / "cells" / f"{CELL}.spice", CELL)
    return find_stages(subckt, ch.SUPPLIES)


@pytest.fixture(scope="module")
def plan():
    return ch.plan_cell(CELL)


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    return built_models(CELL, tmp_path_factory)


@pytest.fixture(scope="module")
def header():
    return header_of()


def model_of(models, side):
    return next(model for model in models if model.timing_type == "rising_edge" and model.side == side)


# Chain and stored state from the transient

@pytest.mark.parametrize("side", [RISE_SIDE, FALL_SIDE])
def test_chain_and_stored_state_of_each_data_level(plan, cell, side):
    """The clock edge moves the five stages; the master keeps !D under the clock's high phase."""
    stored = cell.stored_levels(side, VDD)
    number = next(index for index, (arc, arc_side) in enumerate(plan.arcs) if arc_side == side)
    uses = [use for use in plan.uses if use.model_index == number and not use.held_channel]
    chain = []
    for use in uses:
        if use.branch.stage.outputs not in chain:
            chain.append(use.branch.stage.outputs)
    print(f"test: CLK->Q {ch.side_label(side)}: stages {chain}, stored {stored}")
    assert chain == CHAIN

    # the master is held at its stored level, which the transient kept before and after the edge
    master = [use for use in uses if "a_543" in use.branch.gates]
    assert len(master) == 2 and all(use.held == {"a_543": stored["a_543"]} for use in master)

    # the keeper's gate a_1283 is a state of the model, and the model settles from the chain's levels
    keeper = [use for use in uses if "a_1283" in use.branch.gates and use.branch.stage.outputs != ["Q"]]
    assert len(keeper) == 2 and all(use.moving == ["a_1283"] and not use.held for use in keeper)
    start = plan.starts[number]
    assert start["a_1108"] == stored["a_1108"] and abs(start["a_1283"] - (VDD - stored["a_1108"])) < 0.01


@pytest.mark.parametrize("side", [RISE_SIDE, FALL_SIDE])
def test_the_master_is_solved_around_its_held_storage_node(plan, cell, side):
    """The clock nodes gate the master's stage, which the model solves with a_543 held at its stored level."""
    number = next(index for index, (arc, arc_side) in enumerate(plan.arcs) if arc_side == side)
    master = [use for use in plan.uses if use.model_index == number and use.held_channel]
    stored = cell.stored_levels(side, VDD)["a_543"]
    states = sorted({node for use in master for node in use.channel})
    print(f"test: CLK->Q {ch.side_label(side)}: master states {states}, a_543 held at {stored:g} V")
    assert len(master) == 10 and all(use.held_channel == ("a_543",) for use in master)
    assert states == ["a_448", "a_639", "a_651", "a_805"]
    assert all(use.held.get("a_543", stored) == stored for use in master)
    clocked = {gate for use in master for gate in use.moving}
    assert clocked == {"a_27", "a_193", "a_761"}
    assert all(node in plan.starts[number] for node in states)


def test_a_slice_device_beside_a_held_channel_node_is_refused(plan):
    use = next(use for use in plan.uses if "XMNI" in [device.name for device in use.branch.devices])
    held = ch.BranchUse(use.label, use.branch, use.moving, dict(use.held, a_761=0.0), use.model_index, ("a_761",))
    with pytest.raises(ch.CharacterizeError, match="slice devices on a branch with a held channel node"):
        ch.branch_tables(held, plan, {})


def made_up_levels(master_before, master_after):
    """Levels of the rising-output probe: a_543 where given, every other node as the flop moves them."""
    return {0: {"a_27": [VDD, 0.0], "a_193": [0.0, VDD], "a_543": [master_before, master_after],
                "a_761": [VDD, VDD], "a_1108": [0.0, VDD], "a_1283": [VDD, 0.0], "Q": [0.0, VDD]}}


@pytest.mark.parametrize("before, after", [(0.0, 0.0), (STATIC_SHARE * VDD - 0.01, 0.0),
                                           (0.0, STATIC_SHARE * VDD - 0.01)])
def test_a_master_inside_its_stored_level_is_held_there(cell, stages, before, after):
    probe = Probe(0, "CLK", "Q", RISE_SIDE, "rise", "rising_edge", "rise")
    chain = chains_from_levels(cell, stages, [probe], made_up_levels(before, after), VDD)[("CLK", "Q", RISE_SIDE)]
    assert chain.levels["a_543"] == 0.0
    assert [stage.outputs for stage in chain.stages] == CHAIN


@pytest.mark.parametrize("before, after, when", [(STATIC_SHARE * VDD + 0.01, 0.0, "before"),
                                                 (0.0, STATIC_SHARE * VDD + 0.01, "after")])
def test_a_master_off_its_stored_level_stops_the_chain(cell, stages, before, after, when):
    probe = Probe(0, "CLK", "Q", RISE_SIDE, "rise", "rising_edge", "rise")
    with pytest.raises(ChainError, match=f"storage node a_543 sits at .* V {when} the edge, not at its stored 0 V"):
        chains_from_levels(cell, stages, [probe], made_up_levels(before, after), VDD)


def test_a_slave_that_starts_off_its_stored_state_stops_the_chain(cell, stages):
    levels = made_up_levels(0.0, 0.0)
    levels[0]["a_1108"] = [VDD, VDD]
    probe = Probe(0, "CLK", "Q", RISE_SIDE, "rise", "rising_edge", "rise")
    with pytest.raises(ChainError, match="storage node a_1108 sits at 1.800 V before the edge"):
        chains_from_levels(cell, stages, [probe], levels, VDD)


# The slave's loop, closed in the model

@pytest.mark.parametrize("side", [RISE_SIDE, FALL_SIDE])
def test_the_slave_settles_on_the_side_it_is_stored_on(models, side):
    """With the clock low the slave is a latch in the model too, so its start levels pick the state."""
    model = model_of(models, side)
    stored = VDD * dict(side)["IQ"]
    state = dict(zip(model.nodes, settled(model, 0.0)))
    flipped = copy.deepcopy(model)
    flipped.start = {node: (VDD - volts if node in ("a_1108", "a_1283", "Q") else volts)
                     for node, volts in model.start.items()}
    flipped._packing = None
    other = dict(zip(flipped.nodes, settled(flipped, 0.0)))
    print(f"test: CLK low, stored {stored:g} V: a_1108 settles at {state['a_1108']:.4f} V, "
          f"{other['a_1108']:.4f} V from the flipped start")
    assert abs(state["a_1108"] - stored) < 0.01 and abs(state["Q"] - stored) < 0.01
    assert abs(other["a_1108"] - (VDD - stored)) < 0.01


def test_a_model_without_a_loop_starts_at_half_the_supply(tmp_path_factory):
    inverter = built_models("sky130_fd_sc_hd__inv_2", tmp_path_factory)[0]
    assert inverter.start == {}


# Capacitance-only pins

def test_d_and_reset_b_have_capacitance_models_for_each_clock_level(models):
    found = sorted((model.related_pin, dict(model.side)["CLK"]) for model in models
                   if model.timing_type == CAPACITANCE)
    assert found == [("D", 0), ("D", 1), ("RESET_B", 0), ("RESET_B", 1)]


@pytest.mark.parametrize("order", [0, 1])
def test_the_larger_of_the_clock_low_and_high_charges_is_taken(order):
    low = SimpleNamespace(timing_type=CAPACITANCE, related_pin="D", side=(("CLK", 0),))
    high = SimpleNamespace(timing_type=CAPACITANCE, related_pin="D", side=(("CLK", 1),))
    other = SimpleNamespace(timing_type="rising_edge", related_pin="CLK", side=())
    charges = {(0, "rise"): 2.0e-15, (1, "rise"): 2.3e-15, (0, "fall"): 2.2e-15, (1, "fall"): 1.9e-15}

    def charge(header, model, input_edge, output_edge, slew, load, rule=None):
        assert load == 0.0 and rule.kind == "driven"
        return charges[(dict(model.side)["CLK"], input_edge)]

    models = [low, other, high] if order == 0 else [high, other, low]
    found = write.capacitance_only(None, models, 0.1, charge)
    assert found == {("D", "rise"): 2.3e-15, ("D", "fall"): 2.2e-15}


# D and RESET_B capacitance against charge over swing in the transistor cell

CHARGE_DECK = """* dfrtp_1 charge drawn at D and RESET_B over one swing, the clock low or high
{library}
.include "{netlist}"
.temp {temperature}
vvpwr vpwr 0 {vdd}
{circuit}
.control
tran 0.1p {stop} 0 0.1p
{measures}
quit
.endc
.end
"""

# Agreement of a capacitance-only model's charge with the transistor cell's, tight enough to catch a factor of 2
CHARGE_SHARE = 0.1


def test_d_and_reset_b_capacitance_against_the_transistor_cell(models, header, tmp_path):
    """Each capacitance-only model's charge over one ramp each way against the same ramp on the cell.

    The state is the one the models were built in: the flop about to take
    D = 0 while it stores 1 with the clock low, and holding 0 with it high.
    """
    start, slew = 50e-12, 0.1
    lines, measures, cases = [], [], []
    for model in (model for model in models if model.timing_type == CAPACITANCE):
        clock = dict(model.side)["CLK"]
        for edge in ("rise", "fall"):
            k = len(cases)
            wave = input_wave(header, slew, edge, start)
            pins = {"CLK": "vpwr" if clock else "0", "D": "0", "RESET_B": "vpwr", "Q": f"q{k}"}
            pins[model.related_pin] = f"p{k}"
            ports = ["CLK", "D", "RESET_B", "0", "0", "vpwr", "vpwr", "Q"]
            nodes = [pins.get(port, port) for port in ports]
            lines.append(f"v{k} p{k} 0 pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in zip(wave.times, wave.volts))
                         + ")")
            lines.append(f"x{k} " + " ".join(nodes) + f" {CELL}")
            lines.append(f".ic v(x{k}.a_1108)={0.0 if clock else VDD:g}")
            if clock:
                lines.append(f".ic v(x{k}.a_543)={VDD:g}")
            measures.append(f"meas tran q{k} integ i(v{k}) from={start:.9g} to={wave.times[-1] + 0.5e-9:.9g}")
            cases.append((model, edge, k))
    netlist = ROOT / "cells" / f"{CELL}.spice"
    deck = CHARGE_DECK.format(library=devicelib.library_line([netlist.read_text()]), netlist=netlist,
                              temperature=f"{header.nom_temperature:g}", vdd=VDD, circuit="\n".join(lines),
                              stop=f"{wave.times[-1] + 0.6e-9:.9g}", measures="\n".join(measures))
    figures = meas_values(run_deck(deck, tmp_path, "charge"))
    for model, edge, k in cases:
        found = write.pin_charge(header, model, edge, edge, slew, 0.0, rule=OutputRule("driven"))
        truth = abs(figures[f"q{k}"]) / VDD
        print(f"test: {model.related_pin} {edge} with CLK={dict(model.side)['CLK']}: model {found * 1e15:.4f} fF, "
              f"transistor cell {truth * 1e15:.4f} fF")
        assert found == pytest.approx(truth, rel=CHARGE_SHARE, abs=0)


def test_clock_capacitance_against_the_transistor_cell(models, header, tmp_path):
    """CLK's charge over a rising edge that takes D = 1 and over the falling edge after it, as the Liberty
    step plays them on the Q-rise model."""
    start, slew, load = 50e-12, 0.1, 0.005 * header.capacitive_load_scale
    model = model_of(models, RISE_SIDE)
    lines, measures, found = [], [], {}
    for k, edge in enumerate(("rise", "fall")):
        wave = input_wave(header, slew, edge, start)
        lines.append(f"v{k} c{k} 0 pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in zip(wave.times, wave.volts))
                     + ")")
        lines.append(f"x{k} c{k} vpwr vpwr 0 0 vpwr vpwr q{k} {CELL}")
        lines.append(f"cq{k} q{k} 0 {load:.9g}")

        # before the rising edge the slave holds 0; after it the flop holds D = 1 with the clock high
        stored = {"a_1108": 0.0, "a_543": 0.0} if edge == "rise" else {"a_1108": VDD, "a_543": 0.0}
        lines += [f".ic v(x{k}.{node})={volts:g}" for node, volts in stored.items()]
        measures.append(f"meas tran q{k} integ i(v{k}) from={start:.9g} to={wave.times[-1] + 0.5e-9:.9g}")
        if edge == "rise":
            found[k] = write.pin_charge(header, model, edge, "rise", slew, 0.005)
        else:
            found[k] = write.clock_charge(header, model, edge, "rise", slew, 0.005)
    netlist = ROOT / "cells" / f"{CELL}.spice"
    deck = CHARGE_DECK.format(library=devicelib.library_line([netlist.read_text()]), netlist=netlist,
                              temperature=f"{header.nom_temperature:g}", vdd=VDD, circuit="\n".join(lines),
                              stop=f"{wave.times[-1] + 0.6e-9:.9g}", measures="\n".join(measures))
    figures = meas_values(run_deck(deck, tmp_path, "clock"))
    for k, edge in enumerate(("rise", "fall")):
        truth = abs(figures[f"q{k}"]) / VDD
        print(f"test: CLK {edge}: model {found[k] * 1e15:.4f} fF, transistor cell {truth * 1e15:.4f} fF")
        assert found[k] == pytest.approx(truth, rel=CHARGE_SHARE, abs=0)


# The ff group

def test_the_ff_group_is_written_and_read_back(tmp_path, cell):
    cells = cellfile.load_cells(ROOT / "cells" / "cells.toml")
    result = write.CellResult(CELL)
    slews, loads = np.array([0.01, 0.1]), np.array([0.001, 0.01])
    for arc in cellfile.derive_arcs(cell):
        for sensitisation in arc.sensitisations:
            result.tables.append(write.ArcTables(arc, tuple(sensitisation.side), sensitisation.input_edge,
                                                 sensitisation.output_edge, slews, loads, np.full((2, 2), 0.3),
                                                 np.full((2, 2), 0.05)))
    result.capacitance = {(pin, edge): 2e-15 for pin in cell.inputs() for edge in ("rise", "fall")}
    path = tmp_path / "flop.lib"
    assert write.write_library(header_of(), cells, [result], path, "flop") == []
    read = read_kit(path, [CELL])[CELL]
    print(f"test: ff group read back {read['ff']}, Q timing {read['pins']['Q']['timing']}")
    assert read["ff"] == {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}
    assert read["pins"]["CLK"]["clock"] == "true"
    assert read["pins"]["Q"]["function"] == "IQ"
    timing = read["pins"]["Q"]["timing"]
    assert timing == [{"related_pin": "CLK", "timing_sense": "non_unate", "timing_type": "rising_edge"}]
    text = path.read_text()
    assert 'ff ("IQ","IQ_N") {' in text
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert text.count(f"{table} (") == 1


def header_of():
    return kit.read_header(kit.kit_paths().liberty)


# Ramp sessions of one stored state

def ramp_case(cell, side, output_edge):
    arc = cellfile.derive_arcs(cell)[0]
    return ramps.Case(0, arc, side, "rise", output_edge, 0.0531329, 0.00352281, "grid")


def test_ramp_sessions_take_one_stored_state_each(cell, header):
    cases = [ramp_case(cell, RISE_SIDE, "rise"), ramp_case(cell, FALL_SIDE, "fall"), ramp_case(cell, RISE_SIDE, "rise")]
    answers = [(200e-12, 40e-12, "")] * 3
    parts = ramps.session_parts(header, cases, answers, cell)
    sides = sorted(sorted({case.side for case in part_cases}) for part_cases, _ in parts)
    assert sides == [[FALL_SIDE], [RISE_SIDE]]
    with pytest.raises(ramps.CheckError, match="one ramp session takes one stored state"):
        ramps.run_truth(header, CELL, cases[:2], answers[:2], Path("/nonexistent"), "mixed")


def test_the_truth_circuit_sets_the_stored_state_and_ties_the_pins(cell, header):
    under = ramps.cell_under_test(CELL)
    circuit = ramps.cell_circuit(header, under, "Q", OutputRule("driven"), FALL_SIDE)
    assert ".ic v(xdut.a_543)=1.8" in circuit and ".ic v(xdut.a_1108)=1.8" in circuit
    runs = ramps.truth_runs(header, [ramp_case(cell, FALL_SIDE, "fall")], [(200e-12, 40e-12, "")], "r")
    setup = " ".join(runs[0].setup)
    assert "@v_d[pwl] = [ 0 0 " in setup and "@v_reset_b[pwl] = [ 0 1.8 " in setup and "v_iq" not in setup


# A wrong stored state must fail the ramp check

def test_a_model_with_the_master_opposite_to_d_fails_the_ramp_check(plan, models, header, tmp_path):
    """The Q-rise model rebuilt with a_543 held at the level of D = 0, against the transistor run of D = 1."""
    session = ch.Session(plan, tmp_path / "run", ROOT / "build" / "tables")
    session.run()
    assert session.cached is not None, "the dfrtp_1 sweep is not cached; run kopath characterize first"
    wrong = copy.deepcopy(plan)
    for use in wrong.uses:
        if "a_543" in use.held and wrong.arcs[use.model_index][1] == RISE_SIDE:
            use.held["a_543"] = VDD - use.held["a_543"]
    built = {model.side: model for model in ch.assemble(wrong, session.swept) if model.timing_type == "rising_edge"}

    cell = cellfile.load_cells(ROOT / "cells" / "cells.toml")[CELL]
    arc = cellfile.derive_arcs(cell)[0]
    case = ramps.Case(0, arc, RISE_SIDE, "rise", "rise", 0.0531329, 0.00352281, "grid")
    answers = {}
    for name, model in (("right", model_of(models, RISE_SIDE)), ("wrong", built[RISE_SIDE])):
        wave = input_wave(header, case.slew, "rise", ramps.START)
        answers[name] = ramps.model_figures(header, model, wave, case.load * header.capacitive_load_scale,
                                            "rise", "rise")
    figures, _ = ramps.run_truth(header, CELL, [case], [answers["right"]], tmp_path / "truth", "truth")
    items = {name: make_item(ramps.BOUND, CELL, "CLK->Q", "D&!IQ&RESET_B", "rise", case.label, figures[0],
                             answer[:2], answer[2]) for name, answer in answers.items()}
    for name, item in items.items():
        print(f"test: {name} master: {item.text()}")
    assert items["right"].ok
    assert not items["wrong"].ok


# Playback, one transient an edge

def test_a_clock_edge_played_alone_takes_the_short_window_and_the_long_one_when_unsettled(models, header, tmp_path,
                                                                                         monkeypatch):
    from kopath.checks import playback as check

    cell = cellfile.load_cells(ROOT / "cells" / "cells.toml")[CELL]
    slews, loads = kit.kit_cell_index(kit.kit_paths().liberty, CELL)
    cases = [case for case in check.playback_cases(cell, models, slews, loads) if case.place == "mid"]
    case = next(case for case in cases if case.output_edge == "fall")
    model = models[case.model_index]
    windows = []
    alone = check._alone
    monkeypatch.setattr(check, "_alone", lambda *given: windows.append(given[-1]) or alone(*given))

    played, _, _ = check.play_load(header, model, [case], tmp_path / "short")
    assert windows == [ramps.SHORT] and not played[0][2]
    windows.clear()
    monkeypatch.setattr(check, "SHORT", ramps.Window(0.0, 0.0, 1e-12))
    played, _, _ = check.play_load(header, model, [case], tmp_path / "long")
    print(f"test: {case.label}: played {played[0][0][0] * 1e12:.3f} ps, solved {played[0][1][0] * 1e12:.3f} ps")
    assert windows == [check.SHORT, ramps.LONG] and not played[0][2]
