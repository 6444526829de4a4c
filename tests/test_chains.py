# Stage chains from the moving-node transient

import json
from pathlib import Path

import pytest

from kopath import cells as cellfile
from kopath import characterize as ch
from kopath.chains import (MOVE_SHARE, STATIC_SHARE, ChainError, Probe, chains_from_levels, measure_levels,
                           probes)
from kopath.netlist import find_stages, read_subckt

ROOT = Path(__file__).resolve().parent.parent
MUX = "sky130_fd_sc_hd__mux2_4"
VDD = 1.8


@pytest.fixture(scope="module")
def mux():
    cell = cellfile.load_cells(ROOT / "cells" / "cells.toml")[MUX]
    subckt = read_subckt(ROOT / "cells" / f"{MUX}.spice", MUX)
    return cell, subckt, find_stages(subckt, ch.SUPPLIES)


def a0_probes():
    side = (("A1", 1), ("S", 0))
    return [Probe(0, "A0", "X", side, "rise"), Probe(1, "A0", "X", side, "fall")]


def a0_levels(a396_move=VDD, a27_fall_start=VDD):
    """Levels before and after the edge of A0 rising and falling with S low: a_396 and X move, a_27 stays."""
    return {0: {"a_27": [VDD, VDD], "a_396": [VDD, VDD - a396_move], "X": [0.0, VDD]},
            1: {"a_27": [a27_fall_start, a27_fall_start], "a_396": [VDD - a396_move, VDD], "X": [VDD, 0.0]}}


def names(chain):
    return [stage.outputs for stage in chain.stages]


# Chains of the mux from made-up levels

def test_a0_chain_skips_the_select_inverter_and_holds_its_output(mux):
    cell, _, stages = mux
    chains = chains_from_levels(cell, stages, a0_probes(), a0_levels(), VDD)
    chain = chains[("A0", "X", (("A1", 1), ("S", 0)))]
    print("test: A0->X chain", names(chain), "a_27 held at", chain.levels["a_27"])
    assert names(chain) == [["a_396"], ["X"]]
    assert chain.levels["a_27"] == VDD


def test_a_node_just_past_half_the_supply_moves_and_one_just_short_stays(mux):
    cell, _, stages = mux
    key = ("A0", "X", (("A1", 1), ("S", 0)))
    rising = a0_probes()[:1]
    past = a0_levels(a396_move=MOVE_SHARE * VDD + 0.01)
    assert names(chains_from_levels(cell, stages, rising, {0: past[0]}, VDD)[key]) == [["a_396"], ["X"]]

    # a_396 short of half the supply: X moves with no moving gate, which is an error
    short = a0_levels(a396_move=MOVE_SHARE * VDD - 0.01)
    with pytest.raises(ChainError, match="moving node X has no moving gate"):
        chains_from_levels(cell, stages, rising, {0: short[0]}, VDD)


def test_a_node_that_stays_must_sit_at_one_level_on_both_edges(mux):
    cell, _, stages = mux
    limit = STATIC_SHARE * VDD
    chains_from_levels(cell, stages, a0_probes(), a0_levels(a27_fall_start=VDD - limit + 0.01), VDD)
    with pytest.raises(ChainError, match="node a_27 stays but sits at 1.800 V and 1.610 V"):
        chains_from_levels(cell, stages, a0_probes(), a0_levels(a27_fall_start=VDD - limit - 0.01), VDD)


def test_an_inner_node_may_float_to_other_levels_and_move_on_one_edge_only(mux):
    cell, _, stages = mux
    levels = a0_levels()
    levels[0]["a_206"] = [0.4, 0.0]
    levels[1]["a_206"] = [1.5, 0.1]
    chain = chains_from_levels(cell, stages, a0_probes(), levels, VDD)[("A0", "X", (("A1", 1), ("S", 0)))]
    assert names(chain) == [["a_396"], ["X"]] and chain.levels["a_206"] == 0.4


def test_edges_that_move_different_nodes_are_refused_in_either_order(mux):
    cell, _, stages = mux
    levels = a0_levels()
    levels[1]["a_27"] = [VDD, 0.0]
    with pytest.raises(ChainError, match="the rise edge moves a_396, X, the fall edge a_27, a_396, X"):
        chains_from_levels(cell, stages, a0_probes(), levels, VDD)
    swapped = {0: levels[1], 1: levels[0]}
    edges = [Probe(0, "A0", "X", a0_probes()[0].side, "fall"), Probe(1, "A0", "X", a0_probes()[0].side, "rise")]
    with pytest.raises(ChainError, match="the fall edge moves a_27, a_396, X, the rise edge a_396, X"):
        chains_from_levels(cell, stages, edges, swapped, VDD)


def test_an_output_that_does_not_move_is_refused(mux):
    cell, _, stages = mux
    levels = a0_levels()
    for probe in levels.values():
        probe["X"] = [0.0, 0.0]
    with pytest.raises(ChainError, match="the output does not move"):
        chains_from_levels(cell, stages, a0_probes(), levels, VDD)


# The transient itself, from the cache that characterisation leaves

def test_every_mux_edge_finds_its_chain():
    plan = ch.plan_cell(MUX)
    chains = {}
    for use in plan.uses:
        arc, side = plan.arcs[use.model_index]
        chains.setdefault((arc.related_pin, arc.timing_sense, side), set()).add(use.branch.stage.outputs[0])
    for key, outputs in chains.items():
        print(f"test: {key[0]} {key[1]} {ch.side_label(key[2])}: stages of {sorted(outputs)}")
    select = {key: outputs for key, outputs in chains.items() if key[0] == "S"}
    assert len(select) == 2 and all(outputs == {"a_27", "a_396", "X"} for outputs in select.values())
    data = {key: outputs for key, outputs in chains.items() if key[0] != "S"}
    assert len(data) == 4 and all(outputs == {"a_27", "a_396", "X"} for outputs in data.values())

    # a_27 solved with its inverter on the data arcs, S held at its side value
    for use in plan.uses:
        arc, side = plan.arcs[use.model_index]
        assert "a_27" not in use.held
        if arc.related_pin != "S" and "a_27" in use.branch.channel:
            assert use.moving == [] and use.held == {"S": VDD * dict(side)["S"]}


def test_a_garbled_cache_file_fails_with_its_path(mux, tmp_path):
    cell, subckt, stages = mux
    arcs = cellfile.derive_arcs(cell)
    found, levels, _ = measure_levels(cell, subckt, stages, arcs, VDD, ROOT / "cells" / f"{MUX}.spice",
                                      tmp_path / "run", tmp_path / "tables")
    assert len(found) == len(probes(arcs)) == 12
    cache = next((tmp_path / "tables" / MUX).glob("chains-*.json"))
    assert not (tmp_path / "run" / "chains.raw").exists()

    # read back unchanged, then cut short
    again = measure_levels(cell, subckt, stages, arcs, VDD, ROOT / "cells" / f"{MUX}.spice", tmp_path / "run",
                           tmp_path / "tables")
    assert again[1] == levels and again[2] == cache
    text = cache.read_text()
    cache.write_text(text[:200])
    with pytest.raises(ChainError, match=str(cache)):
        measure_levels(cell, subckt, stages, arcs, VDD, ROOT / "cells" / f"{MUX}.spice", tmp_path / "run",
                       tmp_path / "tables")

    # whole JSON with one node renamed, or one level not a number
    renamed, spelled = json.loads(text), json.loads(text)
    renamed["levels"]["0"]["a_28"] = renamed["levels"]["0"].pop("a_27")
    spelled["levels"]["0"]["X"][1] = str(spelled["levels"]["0"]["X"][1])
    for broken, reason in ((renamed, "the nodes differ"), (spelled, "not a pair of numbers")):
        cache.write_text(json.dumps(broken))
        with pytest.raises(ChainError, match=reason):
            measure_levels(cell, subckt, stages, arcs, VDD, ROOT / "cells" / f"{MUX}.spice", tmp_path / "run",
                           tmp_path / "tables")
