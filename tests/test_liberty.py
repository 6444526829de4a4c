# Liberty writer checks

import itertools

import numpy as np
import pytest

from kopath import cells as cellfile
from kopath import kit
from kopath.crossings import last_crossing, transition
from kopath.liberty import write

HEADER = kit.read_header(kit.kit_paths().liberty)
SLEWS = np.array([0.01, 0.05, 0.2])
LOADS = np.array([0.001, 0.004, 0.02, 0.1])

# corners that all differ and no bilinear shape
TABLE = np.array([[1.0, 2.5, 4.0, 9.0],
                  [1.5, 3.5, 6.5, 11.0],
                  [3.0, 4.0, 7.5, 15.0]])


def entry(side, delay, width, arc=None):
    return write.ArcTables(arc, side, "rise", "fall", SLEWS, LOADS, np.array(delay), np.array(width))


def test_bilinear_off_grid_in_both_axes():
    slew, load = 0.03, 0.0025
    u = (slew - 0.01) / 0.04
    v = (load - 0.001) / 0.003
    hand = (1 - u) * (1 - v) * 1.0 + u * (1 - v) * 1.5 + (1 - u) * v * 2.5 + u * v * 3.5
    assert write.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(hand, rel=1e-12)


def test_bilinear_in_the_last_interval():
    slew, load = 0.17, 0.08
    u = (slew - 0.05) / 0.15
    v = (load - 0.02) / 0.08
    hand = (1 - u) * (1 - v) * 6.5 + u * (1 - v) * 7.5 + (1 - u) * v * 11.0 + u * v * 15.0
    assert write.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_default_takes_the_slowest_state_at_each_point(order):
    shape = TABLE.shape
    slow_first = np.full(shape, 1.0)
    slow_second = np.full(shape, 1.0)
    slow_first[0, 0] = 5.0
    slow_second[2, 3] = 7.0
    first = entry((("A1", 1), ("A2", 0)), slow_first, np.full(shape, 0.1))
    second = entry((("A1", 0), ("A2", 1)), slow_second, np.full(shape, 0.2))
    entries = [first, second] if order == 0 else [second, first]
    delay, width = write.default_tables(entries)
    assert delay[0, 0] == 5.0 and width[0, 0] == 0.1
    assert delay[2, 3] == 7.0 and width[2, 3] == 0.2


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_default_follows_the_slowest_of_three_states(order):
    # each of o21ai_2's three B1 side states is the slowest at one index point
    shape = TABLE.shape
    delays = [np.full(shape, 2.0) for _ in range(3)]
    delays[0][0, 0], delays[1][1, 2], delays[2][2, 3] = 3.0, 4.0, 5.0
    states = [(("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0)), (("A1", 1), ("A2", 1))]
    entries = [entry(states[number], delays[number], np.full(shape, 0.1 * (number + 1))) for number in range(3)]
    delay, width = write.default_tables([entries[number] for number in order])
    assert (delay[0, 0], delay[1, 2], delay[2, 3]) == (3.0, 4.0, 5.0)
    assert (width[0, 0], width[1, 2], width[2, 3]) == pytest.approx((0.1, 0.2, 0.3))
    assert delay[0, 1] == 2.0


def test_default_refuses_states_on_different_indices():
    first = entry((("A1", 1),), TABLE, TABLE)
    second = write.ArcTables(None, (("A1", 0),), "rise", "fall", SLEWS * 2, LOADS, TABLE, TABLE)
    second.arc = type("Arc", (), {"related_pin": "B1", "pin": "Y"})()
    first.arc = second.arc
    with pytest.raises(write.LibertyError):
        write.default_tables([first, second])


def interpolation_case(model_value):
    slew, load = 0.03, 0.0025
    tables = {"delay": TABLE}
    check = {(slew, load, 0, 0): {"delay": model_value}}
    return write.interpolation_misses(HEADER, SLEWS, LOADS, tables, check)


def test_interpolation_share_just_inside_and_just_past():
    table_value = write.bilinear(SLEWS, LOADS, TABLE, 0.03, 0.0025)
    assert interpolation_case(table_value / 1.0099) == (set(), set())
    assert interpolation_case(table_value / 1.0101) == ({0}, {0})


def test_interpolation_floor_in_picoseconds():
    small = TABLE * 0.001
    slew, load = 0.03, 0.0025
    table_value = write.bilinear(SLEWS, LOADS, small, slew, load)
    check_inside = {(slew, load, 0, None): {"delay": table_value + 0.39e-3}}
    check_past = {(slew, load, 0, None): {"delay": table_value + 0.41e-3}}
    assert write.interpolation_misses(HEADER, SLEWS, LOADS, {"delay": small}, check_inside) == (set(), set())
    assert write.interpolation_misses(HEADER, SLEWS, LOADS, {"delay": small}, check_past) == ({0}, set())


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_wave_has_the_header_slew(edge):
    slew = 0.1
    wave = write.input_wave(HEADER, slew, edge, 10e-12)
    vdd = HEADER.nom_voltage
    width, _, _ = transition(wave.times, wave.volts, 0.2 * vdd, 0.8 * vdd, edge)
    assert width == pytest.approx(slew * HEADER.time_scale * HEADER.slew_derate_from_library, rel=1e-3, abs=0)
    assert wave.volts[0] == (0.0 if edge == "rise" else vdd)
    assert last_crossing(wave.times, wave.volts, 0.5 * vdd, edge) > 10e-12


def test_a_cell_with_a_miss_is_left_out_whole(tmp_path):
    cells = cellfile.load_cells("cells/cells.toml")
    kept = write.CellResult("sky130_fd_sc_hd__inv_2")
    arc = cellfile.derive_arcs(cells["sky130_fd_sc_hd__inv_2"])[0]
    for sensitisation in arc.sensitisations:
        kept.tables.append(write.ArcTables(arc, tuple(sensitisation.side), sensitisation.input_edge,
                                           sensitisation.output_edge, SLEWS, LOADS, TABLE, TABLE))
    kept.capacitance = {("A", "rise"): 4e-15, ("A", "fall"): 4e-15}
    missed = write.CellResult("sky130_fd_sc_hd__nand3_1")
    missed.misses.append(("C->Y A&B fall", "range at node Y"))
    path = tmp_path / "test.lib"
    left_out = write.write_library(HEADER, cells, [kept, missed], path, "test")
    text = path.read_text()
    assert [result.name for result in left_out] == ["sky130_fd_sc_hd__nand3_1"]
    assert 'cell ("sky130_fd_sc_hd__inv_2")' in text
    assert "nand3_1" not in text
    assert text.count("cell_rise") == 1 and text.count("cell_fall") == 1
    assert 'pg_pin ("VPWR")' in text and 'pg_pin ("VNB")' in text
    assert "capacitance : 0.004;" in text


def written_cell(tmp_path, name, offset, output_capacitance=None):
    """The library text of one cell whose delay tables are TABLE plus offset(arc number, side state)."""
    cells = cellfile.load_cells("cells/cells.toml")
    result = write.CellResult(name)
    for number, arc in enumerate(cellfile.derive_arcs(cells[name])):
        for sensitisation in arc.sensitisations:
            delay = TABLE + offset(number, sensitisation.side)
            result.tables.append(write.ArcTables(arc, tuple(sensitisation.side), sensitisation.input_edge,
                                                 sensitisation.output_edge, SLEWS, LOADS, delay, TABLE))
    result.capacitance = {(pin, edge): 4e-15 for pin in cells[name].inputs() for edge in ("rise", "fall")}
    result.output_capacitance = output_capacitance or {}
    path = tmp_path / "test.lib"
    assert write.write_library(HEADER, cells, [result], path, "test") == []
    return path.read_text()


def test_an_arc_with_three_side_states_gets_a_when_group_each_and_a_slowest_default(tmp_path):
    text = written_cell(tmp_path, "sky130_fd_sc_hd__o21ai_2",
                        lambda number, side: 0.01 * number + (0.1 if side == (("A1", 1), ("A2", 0)) else 0.0))
    print("test: o21ai_2 written with", text.count("timing ()"), "timing groups")

    # A1 and A2 one group each, B1 a default and three when groups
    groups = text.split("timing () {")[1:]
    b1 = [group for group in groups if 'related_pin : "B1"' in group]
    assert text.count("timing ()") == 6 and len(b1) == 4
    assert "when" not in b1[0]
    assert [group.split('when : "')[1].split('"')[0] for group in b1[1:]] == ["!A1&A2", "A1&!A2", "A1&A2"]
    assert 'sdf_cond : "A1 == 1\'b1 && A2 == 1\'b0"' in b1[2]

    # the default holds the slowest state, here A1&!A2 everywhere
    first_value = b1[0].split("cell_rise")[1].split('values ( \\\n')[1].split('"')[1].split(",")[0]
    assert float(first_value) == pytest.approx(TABLE[0, 0] + 0.02 + 0.1)


def test_a_select_with_both_senses_gets_one_group_a_sense(tmp_path):
    text = written_cell(tmp_path, "sky130_fd_sc_hd__mux2_4", lambda number, side: number)
    groups = text.split("timing () {")[1:]

    # S: one positive and one negative group with no when, each its own side state's tables
    select = [group for group in groups if 'related_pin : "S"' in group]
    senses = [group.split('timing_sense : "')[1].split('"')[0] for group in select]
    print("test: mux2_4 S groups", senses, "of", len(groups))
    assert senses == ["positive_unate", "negative_unate"]
    assert all("when" not in group for group in select)
    firsts = [float(group.split("cell_rise")[1].split('values ( \\\n')[1].split('"')[1].split(",")[0])
              for group in select]
    assert firsts[1] == pytest.approx(firsts[0] + 1)

    # A0 and A1: a default and two when groups each
    assert len(groups) == 2 + 3 + 3


def test_a_three_state_output_is_written_as_the_kit_writes_it(tmp_path):
    text = written_cell(tmp_path, "sky130_fd_sc_hd__ebufn_2", lambda number, side: 0.01 * number,
                        {"Z": 3.2e-15})
    z = text.split('pin ("Z") {')[1]
    print("test: ebufn_2 written with", text.count("timing ()"), "timing groups")
    assert 'three_state : "TE_B";' in z
    assert f"capacitance : {3.2e-15 / HEADER.capacitive_load_scale:.7g};" in z

    # A a single group, TE_B a default and a when group for each A state on each arc type
    groups = z.split("timing () {")[1:]
    kinds = [(group.split('related_pin : "')[1].split('"')[0], group.split('timing_type : "')[1].split('"')[0],
              group.split('when : "')[1].split('"')[0] if "when" in group else None) for group in groups]
    assert kinds == [("A", "combinational", None),
                     ("TE_B", "three_state_disable", None), ("TE_B", "three_state_disable", "!A"),
                     ("TE_B", "three_state_disable", "A"),
                     ("TE_B", "three_state_enable", None), ("TE_B", "three_state_enable", "!A"),
                     ("TE_B", "three_state_enable", "A")]

    # disable transitions are a scalar zero, enable transitions full tables
    disable, enable = groups[1], groups[4]
    assert 'timing_sense : "positive_unate"' in disable and 'timing_sense : "negative_unate"' in enable
    assert disable.count('("scalar")') == 2 and 'values ("0")' in disable
    assert "scalar" not in enable and "rise_transition (\"kopath_delay" in enable
    assert 'when : "A"' in groups[3] and "cell_fall" in groups[3] and "cell_rise" not in groups[3]


def test_a_three_state_output_without_its_capacitance_is_refused(tmp_path):
    with pytest.raises(write.LibertyError, match="driver-off capacitance"):
        written_cell(tmp_path, "sky130_fd_sc_hd__ebufn_2", lambda number, side: 0.0)


# Tables of a three-state output, played into the index less the output's own capacitance

def test_external_load_just_inside_and_just_past_the_own_capacitance():
    own = 0.003193175
    assert write.external_load(0.0032537, own) == pytest.approx(0.0032537 - own, rel=1e-12, abs=0)
    assert write.external_load(own, own) == 0.0
    with pytest.raises(write.LibertyError, match="below the pin's own capacitance"):
        write.external_load(own * (1 - 1e-9), own, "Z")


def test_own_capacitance_is_the_larger_over_side_states_as_written(monkeypatch):
    cell = cellfile.load_cells("cells/cells.toml")["sky130_fd_sc_hd__ebufn_2"]
    models = [model for model in fake_models(cell) if model.timing_type == "three_state_disable"]
    scale = HEADER.capacitive_load_scale
    for high, low in ((3.1931746e-15, 2.5e-15), (2.5e-15, 3.1931746e-15)):
        found = {1: high, 0: low}
        monkeypatch.setattr(write, "driver_off_capacitance", lambda model, off: found[dict(model.side)["A"]])
        owns = write.three_state_capacitance(HEADER, cell, models)
        print(f"test: A high {high * 1e15:.7g} fF, A low {low * 1e15:.7g} fF: Z {owns['Z']:.9g} pF")
        assert owns == {"Z": float(f"{3.1931746e-15 / scale:.7g}")}

    # a missing disable model is an error, not a smaller capacitance
    with pytest.raises(write.LibertyError, match="no model of TE_B->Z disable"):
        write.three_state_capacitance(HEADER, cell, models[:1])


def fake_models(cell):
    """One stand-in model a sensitised arc, enough for build_cell to find them by key."""
    from types import SimpleNamespace

    return [SimpleNamespace(related_pin=arc.related_pin, pin=arc.pin, timing_type=arc.timing_type,
                            side=list(sensitisation.side), key=f"{arc.related_pin}->{arc.pin}")
            for arc in cellfile.derive_arcs(cell) for sensitisation in arc.sensitisations]


@pytest.mark.parametrize("name, own", [("sky130_fd_sc_hd__ebufn_2", 0.0008), ("sky130_fd_sc_hd__inv_2", None)])
def test_build_cell_plays_a_three_state_output_into_the_index_less_its_own_capacitance(monkeypatch, name, own):
    cell = cellfile.load_cells("cells/cells.toml")[name]
    played, charged = [], []

    # tables linear in slew and load, so the first index holds
    def play(header, model, input_edge, output_edge, pairs, own_load=0.0):
        played.append((model.pin, own_load))
        values = np.array([slew + 10 * write.external_load(load, own_load) for slew, load in pairs])
        return values, values, []

    def charge(header, model, input_edge, output_edge, slew, load, rule=None, after=0.0):
        charged.append(load)
        return 1e-15

    monkeypatch.setattr(write, "_play_points", play)
    monkeypatch.setattr(write, "pin_charge", charge)
    monkeypatch.setattr(write, "three_state_capacitance", lambda header, cell, models: {"Z": own} if own else {})
    result = write.build_cell(HEADER, cell, fake_models(cell), list(SLEWS), list(LOADS), log=lambda text: None)
    assert not result.misses
    print(f"test: {name}: {len(played)} table solves, own loads {sorted(set(load for _, load in played))}")

    # every table and the pin charge take the index less the own capacitance, the written one the same
    assert {load for _, load in played} == {own or 0.0}
    middle = LOADS[len(LOADS) // 2]
    assert charged and all(load == pytest.approx(middle - (own or 0.0), rel=1e-12, abs=0) for load in charged)
    assert result.tables[0].loads.tolist() == LOADS.tolist()
    assert result.tables[0].delay[0, 0] == pytest.approx(SLEWS[0] + 10 * (LOADS[0] - (own or 0.0)), rel=1e-12)
    assert result.output_capacitance == ({"Z": own * HEADER.capacitive_load_scale} if own else {})


def test_build_cell_stops_on_an_index_point_below_the_own_capacitance(monkeypatch):
    cell = cellfile.load_cells("cells/cells.toml")["sky130_fd_sc_hd__ebufn_2"]
    monkeypatch.setattr(write, "three_state_capacitance", lambda header, cell, models: {"Z": LOADS[0] * 1.001})
    with pytest.raises(write.LibertyError, match="below the pin's own capacitance"):
        write.build_cell(HEADER, cell, fake_models(cell), list(SLEWS), list(LOADS), log=lambda text: None)
