"""Reduced views of an RC net: its moments in linear passes, the D2M two-moment delay metric and the
pi model from three admittance moments."""

import math
from dataclasses import dataclass

import networkx as nx

from lirac.wire.elmore import node_capacitance

LN2 = math.log(2)
# D2M never exceeds √2 ln 2 = 0.980 of the Elmore delay on an RC tree, where μ2 ≥ μ1² (N9)
D2M_BOUND = math.sqrt(2) * LN2

# On a tree y1 y3 >= y2², so a negative near capacitance comes from rounding alone (N10); up to this
# fraction of the net's capacitance it is written as 0, and beyond it the net is refused.
NEAR_ROUNDING = 1e-9


class ReduceError(ValueError):
    pass


def _outward(tree, order, weights):
    """Σ_k R_ik w_k at every node i, with R_ik the resistance that the paths from the driver to i and
    to k share: the weights summed inwards from the leaves, then each resistor times the sum below it,
    added outwards. Elmore is this with the capacitances as weights."""
    below = dict(weights)
    for node in reversed(order):
        for child in tree.graph.successors(node):
            below[node] += below[child]
    found = {tree.root: 0.0}
    for parent, child in nx.dfs_edges(tree.graph, tree.root):
        found[child] = found[parent] + tree.graph.edges[parent, child]["resistance"] * below[child]
    return found


def transfer_moments(tree, pins=True):
    """(μ1, μ2) of the impulse response at every node of a checked tree, in seconds and seconds², in
    two linear passes: μ1 is the Elmore delay Σ R_ik C_k, and μ2 = 2 m2 with m2 = Σ R_ik C_k μ1_k, the
    s² coefficient of H(s) = 1 − μ1 s + m2 s² − ..."""
    tree.check()
    capacitance = node_capacitance(tree, pins)
    order = list(nx.dfs_preorder_nodes(tree.graph, tree.root))
    mu1 = _outward(tree, order, capacitance)
    m2 = _outward(tree, order, {node: farads * mu1[node] for node, farads in capacitance.items()})
    return {node: (mu1[node], 2.0 * m2[node]) for node in order}


def d2m(mu1, mu2):
    """ln 2 m1² / √m2, with m1 = μ1 and m2 = μ2 / 2 the s and s² coefficients of H(s).

    A single pole of time constant RC gives μ1 = RC and μ2 = 2 (RC)², and so exactly ln 2 RC.
    """
    if not mu1 > 0 or not mu2 > 0:
        raise ReduceError(f"moments {mu1!r} s and {mu2!r} s² must both be above zero")
    return LN2 * mu1 ** 2 / math.sqrt(mu2 / 2)


def sink_d2m(tree, pins=True):
    """D2M delay in seconds at each sink, keyed by the sink's pin name."""
    moments = transfer_moments(tree, pins)
    return {sink.name: d2m(*moments[node]) for node, sink in tree.sinks.items()}


@dataclass(frozen=True)
class PiModel:
    """SPEF's C2 at the driver (near), then R1 to C1 (far); farads and ohms. A lumped load has R1 = C1 = 0."""

    near: float
    resistance: float
    far: float

    @property
    def lumped(self):
        return self.resistance == 0.0 and self.far == 0.0


def admittance_moments(tree, pins=True):
    """y1, y2 and y3 of the driver's admittance Y(s) = y1 s + y2 s² + y3 s³ + ...

    Each capacitor draws C s H_k(s) with H_k = 1 − μ1 s + m2 s² − ..., so y1 is the total
    capacitance, y2 = −Σ C μ1 and y3 = Σ C m2 = Σ C μ2 / 2.
    """
    capacitance = node_capacitance(tree, pins)
    moments = transfer_moments(tree, pins)
    y1 = sum(capacitance.values())
    y2 = -sum(farads * moments[node][0] for node, farads in capacitance.items())
    y3 = sum(farads * moments[node][1] / 2 for node, farads in capacitance.items())
    return y1, y2, y3


def pi_from_moments(y1, y2, y3, net):
    """The three-moment match (O'Brien and Savarino): C1 = y2² / y3, R1 = −y3² / y2³ and C2 = y1 − C1.

    A net with no capacitance beyond a resistor (y2 = y3 = 0) is its lumped load y1. A near capacitance
    within ±1e-9 y1 is rounding and is written as 0; anything more negative, a negative R1 or C1, or a
    non-finite element can't come from an RC tree, and the net is refused, never clipped.
    """
    if not all(math.isfinite(value) for value in (y1, y2, y3)):
        raise ReduceError(f"net {net}: admittance moments {y1!r}, {y2!r}, {y3!r} are not all finite")
    if not y1 > 0:
        raise ReduceError(f"net {net}: no capacitance (y1 = {y1!r} F), so there is no load to write")
    if y2 == 0 and y3 == 0:
        return PiModel(y1, 0.0, 0.0)
    if y2 == 0 or y3 == 0:
        raise ReduceError(f"net {net}: admittance moments y2 = {y2!r} and y3 = {y3!r} have no pi")
    far = y2 ** 2 / y3
    resistance = -y3 ** 2 / y2 ** 3
    near = y1 - far
    if not (math.isfinite(far) and math.isfinite(resistance) and math.isfinite(near)):
        raise ReduceError(f"net {net}: the pi from y1 = {y1!r}, y2 = {y2!r}, y3 = {y3!r} is not finite")
    if not resistance > 0 or not far > 0:
        raise ReduceError(f"net {net}: the moments give R1 = {resistance!r} ohm and C1 = {far!r} F; "
                          f"both must be above zero")
    if abs(near) <= NEAR_ROUNDING * y1:
        near = 0.0
    elif near < 0:
        raise ReduceError(f"net {net}: the moments give C2 = {near!r} F, beyond the rounding of "
                          f"{NEAR_ROUNDING:g} y1 = {NEAR_ROUNDING * y1!r} F")
    return PiModel(near, resistance, far)


def pi_model(tree, pins=True):
    """The pi whose admittance has the net's first three moments, pins included where asked."""
    return pi_from_moments(*admittance_moments(tree, pins), tree.name)
