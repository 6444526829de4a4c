# Charge matrix from the BSIM4 operating point

import math
import re
from dataclasses import dataclass

import numpy as np

# Operating-point quantities saved for every charge instance, in this order
CAPACITANCES = ["cgg", "cgd", "cgs", "cdg", "cdd", "cds", "cbg", "cbd", "cbs"]
OVERLAPS = ["cgso", "cgdo", "cgbo"]
JUNCTIONS = ["capbd", "capbs"]
CONDUCTANCES = ["gm", "gds", "gmbs", "gbd", "gbs"]
BIASES = ["vgs", "vds", "vbs"]
QUANTITIES = CAPACITANCES + OVERLAPS + JUNCTIONS + CONDUCTANCES + BIASES

# Body resistors of rbodymod = 1, each between two of the instance's nodes
BODY_RESISTORS = {"rbpb": ("bp", "b"), "rbpd": ("bp", "db"), "rbps": ("bp", "sb"),
                  "rbdb": ("db", "b"), "rbsb": ("sb", "b")}

# Limits of the operating-point checks
STALE_VOLTS = 0.010
AC_SHARE = 0.005

# The terminals kept (gate, drain, source) and the inner nodes eliminated
TERMINALS = ["g", "d", "s"]
INNER = ["dp", "sp", "bp", "db", "sb"]
NODES = TERMINALS + INNER


class OpChargeError(Exception):
    pass


@dataclass
class Resistors:
    """Series drain and source resistors and the body network of one device, in Ohm."""

    drain: float
    source: float
    body: dict


def instance_name(subckt_instance, model):
    """The BSIM4 instance inside a kit subcircuit, as ngspice names it."""
    return f"m.{subckt_instance}.m{model}"


def _columns(text, what):
    """Rows of a one-device `show` or `showmod` listing as name -> text value."""
    values = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 2 and re.fullmatch(r"[a-z][a-z0-9_]*", parts[0]):
            values[parts[0]] = parts[1]
    if not values:
        raise OpChargeError(f"{what}: no parameter rows")
    return values


def _number(values, key, what):
    try:
        return float(values[key])
    except KeyError:
        raise OpChargeError(f"{what}: no {key} row") from None
    except ValueError:
        raise OpChargeError(f"{what}: {key} is '{values[key]}', not a number") from None


def read_resistors(device, show_text, showmod_text):
    """Series and body resistors of a device from ngspice's `show` and `showmod` of one of its instances.

    Stops unless both listings are of a BSIM4 4.5 instance, because BSIM4 4.6
    leaves the capacitances at zero in a DC analysis.
    """
    first = show_text.strip().splitlines()[0] if show_text.strip() else ""
    if not first.startswith("BSIM4v5:"):
        raise OpChargeError(f"{device}: the instance is not BSIM4 4.5 (show gives '{first}')")
    model = _columns(showmod_text, f"{device} showmod")
    if model.get("version") != "4.5":
        raise OpChargeError(f"{device}: the model is not BSIM4 4.5 (version {model.get('version')})")
    instance = _columns(show_text, f"{device} show")
    for key, wanted in (("rdsmod", 0.0), ("rgatemod", 0.0), ("rbodymod", 1.0), ("acnqsmod", 0.0),
                        ("trnqsmod", 0.0)):
        listing = model if key in ("rdsmod",) else instance
        if _number(listing, key, f"{device} {'showmod' if listing is model else 'show'}") != wanted:
            raise OpChargeError(f"{device}: {key} is {listing[key]}, the charge stamp takes {wanted:g}")
    sheet = _number(model, "rsh", f"{device} showmod")
    drain = sheet * _number(instance, "nrd", f"{device} show")
    source = sheet * _number(instance, "nrs", f"{device} show")
    body = {name: _number(instance, name, f"{device} show") for name in BODY_RESISTORS}
    for name, value in body.items():
        if not value > 0:
            raise OpChargeError(f"{device}: resistor {name} is {value:g} Ohm, not positive")

    # BSIM4 makes no inner drain or source node where rsh times nrd or nrs is zero
    for name, value in (("drain", drain), ("source", source)):
        if not value >= 0:
            raise OpChargeError(f"{device}: resistor {name} is {value:g} Ohm, not zero or positive")
    return Resistors(drain, source, body)


def _stamp(matrix, row, column, value):
    matrix[..., NODES.index(row), NODES.index(column)] += value


def admittance(op, resistors, frequency):
    """Nodal admittance of one instance with its resistors over NODES, body on AC ground.

    The intrinsic entries follow BSIM4 4.5's own AC load (quasi-static, no
    gate resistor, rdsmod 0, rbodymod 1). In reverse mode the instance
    reports every quantity in the exchanged frame, so drain and source are
    exchanged in the charges and in gm and gmbs, while the junctions stay
    with their own diffusion.
    """
    omega = 2 * math.pi * frequency
    shape = np.shape(op["cgg"])
    matrix = np.zeros(shape + (len(NODES), len(NODES)), dtype=complex)
    forward = np.asarray(op["vds"]) >= 0

    def pick(forward_value, reverse_value):
        return np.where(forward, forward_value, reverse_value)

    cgg, cgd, cgs = op["cgg"], op["cgd"], op["cgs"]
    cdg, cdd, cds = op["cdg"], op["cdd"], op["cds"]
    cbg, cbd, cbs = op["cbg"], op["cbd"], op["cbs"]
    cgso, cgdo, cgbo = op["cgso"], op["cgdo"], op["cgbo"]
    capbd, capbs = op["capbd"], op["capbs"]
    csd, csg, css = -(cdd + cgd + cbd), -(cdg + cgg + cbg), -(cds + cgs + cbs)
    cdb = -(cdd + cdg + cds)

    # capacitances, exchanged in reverse mode
    xgg = cgg + cgdo + cgso + cgbo
    xgd = pick(cgd, cgs) - cgdo
    xgs = pick(cgs, cgd) - cgso
    xdg = pick(cdg, csg) - cgdo
    xsg = pick(csg, cdg) - cgso
    xbg = cbg - cgbo
    xdd = pick(cdd, css) + capbd + cgdo
    xds = pick(cds, csd)
    xsd = pick(csd, cds)
    xss = pick(css, cdd) + capbs + cgso
    xdb = pick(cdb, -(xdg + xdd + xds) + capbd)
    xsb = pick(-(xsg + xsd + xss) + capbs, cdb)
    xbd = pick(cbd, cbs)
    xbs = pick(cbs, cbd)
    xbb = -(xbd + xbg + xbs)
    xgb = -(xgg + xgd + xgs)

    # transconductances between the exchanged nodes
    gm, gmbs, gds = op["gm"], op["gmbs"], op["gds"]
    signed_gm = pick(gm, -gm)
    signed_gmbs = pick(gmbs, -gmbs)
    forward_sum = pick(gm + gmbs, 0.0)
    reverse_sum = pick(0.0, gm + gmbs)

    def both(row, column, conductance, capacitance):
        _stamp(matrix, row, column, conductance + 1j * omega * capacitance)

    # gate row
    both("g", "g", 0.0, xgg)
    both("g", "dp", 0.0, xgd)
    both("g", "sp", 0.0, xgs)
    both("g", "bp", 0.0, xgb)

    # drain and source rows inside the series resistors
    both("dp", "dp", gds + op["gbd"] + reverse_sum, xdd)
    both("dp", "g", signed_gm, xdg)
    both("dp", "sp", -(gds + forward_sum), xds)
    both("dp", "bp", signed_gmbs, xdb)
    both("dp", "db", -op["gbd"], -capbd)
    both("sp", "dp", -(gds + reverse_sum), xsd)
    both("sp", "g", -signed_gm, xsg)
    both("sp", "sp", gds + op["gbs"] + forward_sum, xss)
    both("sp", "bp", -signed_gmbs, xsb)
    both("sp", "sb", -op["gbs"], -capbs)

    # body row
    both("bp", "dp", 0.0, xbd)
    both("bp", "g", 0.0, xbg)
    both("bp", "sp", 0.0, xbs)
    both("bp", "bp", 0.0, xbb)

    # junctions to their own body nodes
    both("db", "dp", -op["gbd"], -capbd)
    both("db", "db", op["gbd"], capbd)
    both("sb", "sp", -op["gbs"], -capbs)
    both("sb", "sb", op["gbs"], capbs)

    # series drain and source resistors; a zero one is folded into its terminal by terminal_matrix
    for outer, inner, ohms in (("d", "dp", resistors.drain), ("s", "sp", resistors.source)):
        if ohms == 0:
            continue
        conductance = 1.0 / ohms
        both(outer, outer, conductance, 0.0)
        both(inner, inner, conductance, 0.0)
        both(outer, inner, -conductance, 0.0)
        both(inner, outer, -conductance, 0.0)

    # body network, its outer node on AC ground
    for name, (first, second) in BODY_RESISTORS.items():
        conductance = 1.0 / resistors.body[name]
        for node in (first, second):
            if node != "b":
                both(node, node, conductance, 0.0)
        if "b" not in (first, second):
            both(first, second, -conductance, 0.0)
            both(second, first, -conductance, 0.0)
    return matrix


def terminal_matrix(op, resistors, frequency):
    """Charge matrix dQ_i/dV_j over (gate, drain, source) at the terminals, charge into terminal i.

    The inner nodes are eliminated from the admittance at the given
    frequency, and the terminal admittance's imaginary part over omega is the
    matrix, as an AC analysis at that frequency reads it.
    """
    matrix = admittance(op, resistors, frequency)

    # a zero series resistor joins its inner node to the terminal: sum their rows and columns
    inner = list(range(len(TERMINALS), len(NODES)))
    for outer, node, ohms in (("d", "dp", resistors.drain), ("s", "sp", resistors.source)):
        if ohms == 0:
            first, second = NODES.index(outer), NODES.index(node)
            matrix[..., first, :] += matrix[..., second, :]
            matrix[..., :, first] += matrix[..., :, second]
            inner.remove(second)
    kept = list(range(len(TERMINALS)))
    block = matrix[..., inner, :][..., :, inner]
    reduced = (matrix[..., kept, :][..., :, kept]
               - matrix[..., kept, :][..., :, inner] @ np.linalg.solve(block, matrix[..., inner, :][..., :, kept]))
    return reduced.imag / (2 * math.pi * frequency)


def check_biases(op, gate, drain, source, body, drain_current, source_current, resistors, polarity, where):
    """Stop where the instance's own vgs, vds or vbs is off its node voltages, less the series drops, by over 10 mV.

    The currents are those into the drain and source terminals. An off
    device can keep the operating point of ngspice's voltage limiting rather
    than the solved one.
    """
    sign = 1.0 if polarity == "n" else -1.0
    inner_drain = drain - drain_current * resistors.drain
    inner_source = source - source_current * resistors.source
    expected = {"vgs": sign * (gate - inner_source), "vds": sign * (inner_drain - inner_source),
                "vbs": sign * (body - inner_source)}
    for name, value in expected.items():
        error = np.abs(np.asarray(op[name]) - value)
        if not np.all(np.isfinite(error)) or np.any(error > STALE_VOLTS):
            worst = np.unravel_index(np.argmax(np.where(np.isfinite(error), error, np.inf)), np.shape(error))
            raise OpChargeError(f"{where(worst)}: {name} is {np.asarray(op[name])[worst]:.4f} V against "
                                f"{np.broadcast_to(value, np.shape(error))[worst]:.4f} V from its nodes, "
                                f"more than {1e3 * STALE_VOLTS:g} mV apart")


def compare(built, measured):
    """Largest difference of a DC-built matrix from the AC one, as a share of the AC matrix's largest entry.

    Returns the share and the entry (row, column) where it lies.
    """
    built, measured = np.asarray(built), np.asarray(measured)
    scale = np.max(np.abs(measured))
    if not np.isfinite(scale) or scale <= 0 or not np.all(np.isfinite(built)):
        return math.inf, (0, 0)
    difference = np.abs(built - measured)
    entry = np.unravel_index(np.argmax(difference), difference.shape)
    return float(difference[entry] / scale), tuple(int(item) for item in entry)


def check_against_ac(built, measured, what):
    """Stop if any entry differs from AC by more than 0.5% of the largest AC entry; return the share."""
    share, (row, column) = compare(built, measured)
    if not share <= AC_SHARE:
        raise OpChargeError(f"{what}: C_{TERMINALS[row]}{TERMINALS[column]} from the operating point is "
                            f"{built[row][column]:.6e} F against {measured[row][column]:.6e} F from AC, "
                            f"{100 * share:.3f}% of the largest entry, more than {100 * AC_SHARE:g}%")
    return share
