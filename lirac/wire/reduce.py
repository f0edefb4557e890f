"""Reduced views of an RC net: the D2M two-moment delay metric and the pi model."""

import math
from dataclasses import dataclass

from lirac.wire import exact
from lirac.wire.elmore import node_capacitance

LN2 = math.log(2)


class ReduceError(ValueError):
    pass


def d2m(mu1, mu2):
    """ln 2 m1² / √m2, with m1 = μ1 and m2 = μ2 / 2 the s and s² coefficients of H(s).

    A single pole of time constant RC gives μ1 = RC and μ2 = 2 (RC)², and so exactly ln 2 RC.
    """
    if not mu1 > 0 or not mu2 > 0:
        raise ReduceError(f"moments {mu1!r} s and {mu2!r} s² must both be above zero")
    return LN2 * mu1 ** 2 / math.sqrt(mu2 / 2)


def sink_d2m(tree, pins=True):
    """D2M delay in seconds at each sink, keyed by the sink's pin name."""
    solution = exact.solve(tree, pins)
    return {sink.name: d2m(*solution.moments(node)) for node, sink in tree.sinks.items()}


@dataclass(frozen=True)
class PiModel:
    """C1 at the driver, then R to C2; farads and ohms."""

    near: float
    resistance: float
    far: float


def admittance_moments(tree, pins=True):
    """y1, y2 and y3 of the driver's admittance Y(s) = y1 s + y2 s² + y3 s³ + ...

    Each capacitor draws C s H_k(s) with H_k = 1 - m1 s + m2 s² - ..., so y1 is the total
    capacitance, y2 = -Σ C m1 and y3 = Σ C m2.
    """
    capacitance = node_capacitance(tree, pins)
    solution = exact.solve(tree, pins)
    y1 = sum(capacitance.values())
    y2 = y3 = 0.0
    for node, farads in capacitance.items():
        if node != tree.root and farads > 0:
            mu1, mu2 = solution.moments(node)
            y2 -= farads * mu1
            y3 += farads * mu2 / 2
    return y1, y2, y3


def pi_model(tree, pins=True):
    """The pi whose admittance has the net's first three moments: C2 = y2²/y3, C1 = y1 - C2 and
    R = -y3²/y2³."""
    y1, y2, y3 = admittance_moments(tree, pins)
    if not (y2 < 0 < y3):
        raise ReduceError(f"net {tree.name}: admittance moments y2 = {y2!r} and y3 = {y3!r} have no pi")
    far = y2 ** 2 / y3
    return PiModel(y1 - far, -y3 ** 2 / y2 ** 3, far)
