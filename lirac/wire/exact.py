"""Exact step response, 50% points and moments of an RC tree."""

import networkx as nx
import numpy as np
import scipy.linalg
import scipy.optimize

from lirac.wire.elmore import node_capacitance

DOUBLINGS = 60


class ExactError(ValueError):
    pass


class StepResponse:
    """Every node's voltage after a unit step at the driver: 1 minus a sum of decaying exponentials.

    weights holds one row a node and one column a mode, rates the modes' decay rates in 1/s and
    moments the (mu1, mu2) of each node's impulse response.
    """

    def __init__(self, name, nodes, weights, rates, moments):
        self.name = name
        self.nodes = list(nodes)
        self._index = {node: row for row, node in enumerate(self.nodes)}
        self._weights = weights
        self._rates = rates
        self._moments = moments

    def _row(self, node):
        if node not in self._index:
            raise ExactError(f"net {self.name}: no node {node!r}")
        return self._index[node]

    def voltage(self, node, t):
        """Voltage at t seconds (a float or an array), 0 before the step."""
        weights = self._weights[self._row(node)]
        times = np.asarray(t, dtype=float)
        if not np.all(np.isfinite(times)):
            raise ExactError(f"net {self.name}: time {t!r} is not a finite number of seconds")
        decay = np.exp(-np.multiply.outer(np.maximum(times, 0.0), self._rates)) @ weights
        volts = np.where(times < 0.0, 0.0, 1.0 - decay)
        return float(volts) if volts.ndim == 0 else volts

    def t50(self, node):
        mu1 = self._moments[self._row(node)][0]
        return crossing(lambda t: self.voltage(node, t), mu1 if mu1 > 0 else 1.0 / self._rates[-1])

    def moments(self, node):
        """(mu1, mu2) of the impulse response in s and s^2; mu1 is the Elmore delay."""
        mu1, mu2 = self._moments[self._row(node)]
        return float(mu1), float(mu2)

    def time_constants(self):
        return 1.0 / self._rates


def crossing(voltage, start, level=0.5):
    """First time at which a rising voltage(t) reaches level, on a bracket [0, T] grown from T = start."""
    if not start > 0 or not np.isfinite(start):
        raise ExactError(f"bracket start {start!r} s is not a positive time")
    if voltage(0.0) >= level:
        return 0.0

    end = start
    doublings = 0
    while voltage(end) < level:
        if doublings == DOUBLINGS:
            raise ExactError(f"the response stays below {level} up to {end:.3g} s, "
                             f"{DOUBLINGS} doublings of {start:.3g} s")
        end *= 2
        doublings += 1

    # brentq's default xtol is 2e-12 absolute, which is 10% of a short wire's delay, so we scale
    # it to the bracket.
    return scipy.optimize.brentq(lambda t: voltage(t) - level, 0.0, end, xtol=end * 1e-14)


def solve(tree, pins=True):
    """Step response of a checked tree with the driver as an ideal source; pins adds the sinks' capacitance."""
    tree.check()
    capacitance = node_capacitance(tree, pins)
    nodes = list(nx.dfs_preorder_nodes(tree.graph, tree.root))
    unknowns = nodes[1:]
    index = {node: k for k, node in enumerate(unknowns)}
    count = len(unknowns)

    # conductance matrix, the driver as ground
    conductance = np.zeros((count, count))
    for parent, child, data in tree.graph.edges(data=True):
        g = 1.0 / data["resistance"]
        j = index[child]
        conductance[j, j] += g
        if parent != tree.root:
            i = index[parent]
            conductance[i, i] += g
            conductance[i, j] -= g
            conductance[j, i] -= g
    farads = np.array([capacitance[node] for node in unknowns])
    charged = np.flatnonzero(farads > 0)
    if charged.size == 0:
        raise ExactError(f"net {tree.name}: no capacitance off the driver, so there is nothing to solve")

    # moments, from A = G^-1 C on every unknown
    factor = scipy.linalg.cho_factor(conductance)
    mu1 = scipy.linalg.cho_solve(factor, farads)
    mu2 = 2.0 * scipy.linalg.cho_solve(factor, farads * mu1)

    # Kron reduction of the nodes without capacitance
    bare = np.flatnonzero(farads == 0)
    reduced = conductance[np.ix_(charged, charged)]
    if bare.size:
        follow = -scipy.linalg.solve(conductance[np.ix_(bare, bare)], conductance[np.ix_(bare, charged)],
                                     assume_a="pos")
        reduced = reduced + conductance[np.ix_(charged, bare)] @ follow

    # modes of C^-1/2 G C^-1/2
    root_farads = np.sqrt(farads[charged])
    symmetric = reduced / np.outer(root_farads, root_farads)
    rates, vectors = scipy.linalg.eigh((symmetric + symmetric.T) / 2)

    # 1 - v = C^-1/2 U exp(-Lt) U^T C^1/2 1, and the bare nodes follow the charged ones
    weights = np.zeros((len(nodes), rates.size))
    weights[1 + charged] = vectors / root_farads[:, None] * (vectors.T @ root_farads)
    if bare.size:
        weights[1 + bare] = follow @ weights[1 + charged]

    moments = np.zeros((len(nodes), 2))
    moments[1:, 0] = mu1
    moments[1:, 1] = mu2
    return StepResponse(tree.name, nodes, weights, rates, moments)
