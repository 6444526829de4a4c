# Charge matrices from operating points, their guards and the AC comparison

import math
from pathlib import Path

import numpy as np
import pytest

from kopath import opcharge as oc

FREQUENCY = 1e6
OMEGA = 2 * math.pi * FREQUENCY

# Listings of one nfet_01v8 fan instance, as ngspice's show and showmod print them
CASES = Path(__file__).resolve().parent / "cases" / "characterize"
SHOW = (CASES / "nfet_show.txt").read_text()
SHOWMOD = (CASES / "nfet_showmod.txt").read_text()


def instance(**given):
    """An operating point with every quantity zero but those given."""
    op = {name: 0.0 for name in oc.QUANTITIES}
    op.update(given)
    return {name: np.array(value, dtype=float) for name, value in op.items()}


def resistors(drain=125.0, source=125.0, body=None):
    return oc.Resistors(drain, source, body or {"rbpb": 50.0, "rbpd": 40.0, "rbps": 60.0, "rbdb": 70.0,
                                                "rbsb": 80.0})


# Terminal matrix

def hand_network(parts, ohms, shorted=()):
    """The same instance drawn as two-terminal elements and one VCCS, solved at 1 MHz by nodal analysis.

    A terminal in shorted ("d", "s") is joined to its inner node, with no series resistor.
    """
    inner = {"dp": "d", "sp": "s"}

    def node(name):
        return inner[name] if inner.get(name) in shorted else name

    nodes = [name for name in ["g", "d", "s", "dp", "sp", "bp", "db", "sb"] if node(name) == name]
    matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)

    def element(first, second, admittance):
        first, second = node(first), node(second)
        for name in (first, second):
            if name != "b":
                matrix[nodes.index(name), nodes.index(name)] += admittance
        if "b" not in (first, second):
            matrix[nodes.index(first), nodes.index(second)] -= admittance
            matrix[nodes.index(second), nodes.index(first)] -= admittance

    # gate to inner source, gate-drain overlap, channel conductance, junctions
    element("g", "sp", 1j * OMEGA * parts["gate"])
    element("g", "dp", 1j * OMEGA * parts["overlap"])
    element("dp", "sp", parts["gds"])
    element("sp", "sb", 1j * OMEGA * parts["capbs"])
    element("dp", "db", parts["gbd"] + 1j * OMEGA * parts["capbd"])

    # gm from gate to inner source, into the inner drain
    for row, sign in (("dp", 1), ("sp", -1)):
        matrix[nodes.index(node(row)), nodes.index("g")] += sign * parts["gm"]
        matrix[nodes.index(node(row)), nodes.index(node("sp"))] -= sign * parts["gm"]

    # series and body resistors
    for terminal, ohm in (("d", ohms.drain), ("s", ohms.source)):
        if terminal not in shorted:
            element(terminal, terminal + "p", 1 / ohm)
    for name, (first, second) in oc.BODY_RESISTORS.items():
        element(first, second, 1 / ohms.body[name])
    kept, rest = slice(0, 3), slice(3, len(nodes))
    reduced = matrix[kept, kept] - matrix[kept, rest] @ np.linalg.solve(matrix[rest, rest], matrix[rest, kept])
    return reduced.imag / OMEGA


def test_terminal_matrix_matches_the_network_solved_by_hand():
    parts = {"gate": 0.6e-15, "overlap": 0.16e-15, "gds": 2e-4, "gm": 1.5e-3, "capbs": 0.4e-15,
             "capbd": 0.3e-15, "gbd": 1e-5}
    op = instance(cgg=parts["gate"], cgs=-parts["gate"], cgdo=parts["overlap"], gds=parts["gds"], gm=parts["gm"],
                  capbs=parts["capbs"], capbd=parts["capbd"], gbd=parts["gbd"], vds=0.4)
    ohms = resistors()
    built = oc.terminal_matrix(op, ohms, FREQUENCY)
    expected = hand_network(parts, ohms)
    print("test: terminal matrix, fF:", np.round(built * 1e15, 4).tolist())
    assert built == pytest.approx(expected, rel=1e-9, abs=1e-24)

    # the resistors matter: without them gm would not reach the drain row through the gate charge
    assert abs(built[1, 0]) > 1e-18
    assert not np.isclose(built[0, 0], parts["gate"] + parts["overlap"], rtol=1e-3, atol=0)


@pytest.mark.parametrize("drain, source", [(0.0, 125.0), (125.0, 0.0), (0.0, 0.0)])
def test_a_zero_series_resistor_joins_its_inner_node_to_the_terminal(drain, source):
    """special_nfet_01v8 has rsh times nrd zero, where BSIM4 makes no inner node."""
    parts = {"gate": 0.6e-15, "overlap": 0.16e-15, "gds": 2e-4, "gm": 1.5e-3, "capbs": 0.4e-15,
             "capbd": 0.3e-15, "gbd": 1e-5}
    op = instance(cgg=parts["gate"], cgs=-parts["gate"], cgdo=parts["overlap"], gds=parts["gds"], gm=parts["gm"],
                  capbs=parts["capbs"], capbd=parts["capbd"], gbd=parts["gbd"], vds=0.4)
    ohms = resistors(drain, source)
    shorted = {name for name, value in (("d", drain), ("s", source)) if value == 0}
    built = oc.terminal_matrix(op, ohms, FREQUENCY)
    assert built == pytest.approx(hand_network(parts, ohms, shorted), rel=1e-9, abs=1e-24)

    # the series resistor moves the matrix, so a short taken as 125 Ohm would show
    assert not np.allclose(built, oc.terminal_matrix(op, resistors(), FREQUENCY), rtol=1e-6, atol=0)


def asymmetric_instance(vds):
    """An instance whose drain and source entries all differ, conductances included."""
    return instance(cgg=0.9e-15, cgd=-0.2e-15, cgs=-0.5e-15, cdg=-0.3e-15, cdd=0.35e-15, cds=-0.02e-15,
                    cbg=-0.15e-15, cbd=-0.05e-15, cbs=-0.1e-15, cgso=0.16e-15, cgdo=0.16e-15, cgbo=1e-20,
                    capbd=0.3e-15, capbs=0.3e-15, gm=1.2e-3, gds=3e-4, gmbs=2e-4, gbd=1e-12, gbs=1e-12, vds=vds)


def test_reverse_mode_exchanges_drain_and_source_in_every_quantity():
    ohms = resistors(body={"rbpb": 50.0, "rbpd": 45.0, "rbps": 45.0, "rbdb": 70.0, "rbsb": 70.0})
    forward = oc.terminal_matrix(asymmetric_instance(0.3), ohms, FREQUENCY)
    reverse = oc.terminal_matrix(asymmetric_instance(-0.3), ohms, FREQUENCY)
    swap = [0, 2, 1]
    print("test: forward C_dg", forward[1, 0], "reverse C_sg", reverse[2, 0])
    assert reverse == pytest.approx(forward[np.ix_(swap, swap)], rel=1e-9, abs=1e-24)
    assert not np.isclose(forward[1, 0], forward[2, 0], rtol=1e-3, atol=0)

    # the same read the other way round: a reverse instance from the exchanged forward one
    assert oc.terminal_matrix(asymmetric_instance(-0.3), ohms, FREQUENCY)[np.ix_(swap, swap)] == pytest.approx(
        forward, rel=1e-9, abs=1e-24)


def test_gm_is_stamped_between_the_exchanged_nodes():
    ohms = resistors()
    gm_only = {"vds": 0.3, "gm": 1e-3, "cgg": 1e-15, "cgs": -1e-15}
    without = dict(gm_only, gm=0.0)
    for vds in (0.3, -0.3):
        moved = oc.terminal_matrix(instance(**dict(gm_only, vds=vds)), ohms, FREQUENCY)
        still = oc.terminal_matrix(instance(**dict(without, vds=vds)), ohms, FREQUENCY)
        change = moved - still

        # forward, gm draws the gate charge's current through the inner source; reverse, through the inner drain
        assert np.any(np.abs(change) > 1e-20), vds
    forward = oc.terminal_matrix(instance(**gm_only), ohms, FREQUENCY)
    reverse = oc.terminal_matrix(instance(**dict(gm_only, vds=-0.3)), ohms, FREQUENCY)
    assert reverse[np.ix_([0, 2, 1], [0, 2, 1])] == pytest.approx(forward, rel=1e-9, abs=1e-24)


def test_a_grid_of_points_is_solved_at_once():
    op = asymmetric_instance(0.3)
    stacked = {name: np.full((4, 3), value) for name, value in op.items()}
    stacked["vds"][1, 2] = -0.3
    built = oc.terminal_matrix(stacked, resistors(), FREQUENCY)
    assert built.shape == (4, 3, 3, 3)
    single = oc.terminal_matrix(asymmetric_instance(-0.3), resistors(), FREQUENCY)
    assert built[1, 2] == pytest.approx(single, rel=1e-12, abs=0)


# Stale operating points

def biases(offset, name, polarity="n"):
    """An instance whose vgs, vds, vbs follow its nodes less the series drops, one of them off by offset."""
    ohms = resistors(drain=100.0, source=200.0)
    gate, drain, source, body, into_drain = 1.2, 0.9, 0.3, 0.0, 1e-4
    inner_drain, inner_source = drain - into_drain * 100.0, source + into_drain * 200.0
    sign = 1.0 if polarity == "n" else -1.0
    op = instance(vgs=sign * (gate - inner_source), vds=sign * (inner_drain - inner_source),
                  vbs=sign * (body - inner_source))
    op[name] = op[name] + offset
    return op, (gate, drain, source, body, into_drain, -into_drain, ohms, polarity)


@pytest.mark.parametrize("name", ["vgs", "vds", "vbs"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_stale_state_guard_takes_9_9_mv_and_refuses_10_1_mv(name, sign, polarity):
    op, nodes = biases(sign * 0.0099, name, polarity)
    oc.check_biases(op, *nodes, lambda index: "dev0 at the point")
    op, nodes = biases(sign * 0.0101, name, polarity)
    print(f"test: {polarity} {name} off by {sign * 10.1:+.1f} mV")
    with pytest.raises(oc.OpChargeError, match=f"dev0 at the point: {name} is .* more than 10 mV apart"):
        oc.check_biases(op, *nodes, lambda index: "dev0 at the point")


def test_stale_state_guard_names_the_point_that_is_off():
    op, (gate, drain, source, body, into_drain, into_source, ohms, polarity) = biases(0.0, "vds")
    grid = {name: np.full((3, 2), value) for name, value in op.items()}
    grid["vgs"][2, 1] += 0.02
    with pytest.raises(oc.OpChargeError, match=r"point \(2, 1\): vgs"):
        oc.check_biases(grid, gate, drain, source, body, into_drain, into_source, ohms, polarity,
                        lambda index: f"point {tuple(int(item) for item in index)}")


def test_a_vector_that_is_not_a_number_is_refused():
    op, nodes = biases(0.0, "vds")
    op["vbs"] = np.array(np.nan)
    with pytest.raises(oc.OpChargeError, match="vbs"):
        oc.check_biases(op, *nodes, lambda index: "dev0")


# The AC comparison

def test_ac_difference_just_inside_half_a_percent_passes_and_just_past_fails():
    measured = np.array([[1.0, -0.4, -0.5], [-0.3, 0.6, -0.2], [-0.6, -0.1, 0.8]]) * 1e-15
    for sign in (1, -1):
        built = measured.copy()
        built[1, 2] += sign * 0.00499e-15
        assert oc.check_against_ac(built, measured, "dev0") == pytest.approx(0.00499, rel=1e-6)
        built[1, 2] = measured[1, 2] + sign * 0.00501e-15
        print(f"test: AC check {sign * 0.501:+.3f}% of the largest entry")
        with pytest.raises(oc.OpChargeError, match=r"dev0: C_ds from the operating point .* 0\.501% of the largest"):
            oc.check_against_ac(built, measured, "dev0")


def test_ac_comparison_takes_the_worst_entry_in_either_order():
    measured = np.diag([2.0, 1.0, 1.0]) * 1e-15
    first, second = measured.copy(), measured.copy()
    first[0, 1] += 0.004e-15
    first[2, 2] += 0.002e-15
    second[0, 1] += 0.002e-15
    second[2, 2] += 0.004e-15
    assert oc.compare(first, measured) == (pytest.approx(0.002), (0, 1))
    assert oc.compare(second, measured) == (pytest.approx(0.002), (2, 2))


def test_ac_comparison_of_a_matrix_that_is_not_a_number_fails():
    measured = np.eye(3) * 1e-15
    built = measured.copy()
    built[0, 0] = np.nan
    with pytest.raises(oc.OpChargeError):
        oc.check_against_ac(built, measured, "dev0")


# Listings

def test_resistors_come_from_the_listings():
    found = oc.read_resistors("dev0", SHOW, SHOWMOD)
    assert found.drain == pytest.approx(580.577 * 0.215385) and found.source == found.drain
    assert found.body == {name: 50.0 for name in oc.BODY_RESISTORS}
    print(f"test: series resistors {found.drain:.2f} Ohm")


def test_a_zero_sheet_resistance_gives_zero_series_resistors():
    found = oc.read_resistors("dev0", SHOW, SHOWMOD.replace("rsh               580.577", "rsh               0"))
    assert found.drain == 0.0 and found.source == 0.0


@pytest.mark.parametrize("show, showmod, message", [
    (SHOW, SHOWMOD.replace("rsh               580.577", "rsh               -1"),
     "dev0: resistor drain is -0.215385 Ohm, not zero or positive"),
    (SHOW.replace("rbpb                    50", "rbpb                    0"), SHOWMOD,
     "dev0: resistor rbpb is 0 Ohm, not positive"),
    (SHOW.replace("BSIM4v5:", "BSIM4:"), SHOWMOD, "dev0: the instance is not BSIM4 4.5"),
    (SHOW, SHOWMOD.replace("4.5", "4.7"), r"dev0: the model is not BSIM4 4\.5 \(version 4\.7\)"),
    (SHOW, SHOWMOD.replace("        rsh               580.577\n", ""), "dev0 showmod: no rsh row"),
    (SHOW.replace("0.215385", "x", 1), SHOWMOD, "dev0 show: nrd is 'x', not a number"),
    (SHOW.replace("rbodymod                     1", "rbodymod                     0"), SHOWMOD,
     "dev0: rbodymod is 0"),
    ("", SHOWMOD, "dev0: the instance is not BSIM4 4.5"),
])
def test_a_listing_that_is_not_bsim4_4_5_or_is_garbled_fails_with_the_device(show, showmod, message):
    with pytest.raises(oc.OpChargeError, match=message):
        oc.read_resistors("dev0", show, showmod)
