"""Elmore delays of RC trees, and the closed forms of uniform ladders and lines."""

import networkx as nx

# t50 of an unloaded distributed line over r c L^2, and of one lumped RC over RC
LINE_T50 = 0.38
LUMPED_T50 = 0.69


def node_capacitance(tree, pins=True):
    """Capacitance to ground at every node in farads; sink pins are added once, where asked."""
    capacitance = {node: data["capacitance"] for node, data in tree.graph.nodes(data=True)}
    if pins:
        for node, sink in tree.sinks.items():
            capacitance[node] += sink.capacitance
    return capacitance


def downstream(tree, pins=True):
    """Capacitance at and below every node, from the leaves inwards."""
    own = node_capacitance(tree, pins)
    below = dict(own)
    for node in reversed(list(nx.dfs_preorder_nodes(tree.graph, tree.root))):
        for child in tree.graph.successors(node):
            below[node] += below[child]
    return below


def delays(tree, pins=True):
    """Elmore delay in seconds at every node of a checked tree.

    tau_i is the sum over k of C_k R_ik, with R_ik the resistance that the paths from the driver to
    i and to k share. Going outwards, each resistor adds its own R times the capacitance below it.
    """
    below = downstream(tree, pins)
    delay = {tree.root: 0.0}
    for parent, child in nx.dfs_edges(tree.graph, tree.root):
        delay[child] = delay[parent] + tree.graph.edges[parent, child]["resistance"] * below[child]
    return delay


def sink_delays(tree, pins=True):
    """Elmore delay at each sink, keyed by the sink's pin name."""
    delay = delays(tree, pins)
    return {sink.name: delay[node] for node, sink in tree.sinks.items()}


# Closed forms

def ladder(sections, resistance, capacitance, load=0.0):
    """Last node of N sections of R then C to ground, with C_L at the end: RC N(N+1)/2 + N R C_L."""
    n = sections
    return resistance * capacitance * n * (n + 1) / 2 + n * resistance * load


def distributed(total_resistance, total_capacitance):
    """Unloaded distributed line, the limit of many sections: R_t C_t / 2."""
    return total_resistance * total_capacitance / 2


def line_t50(ohm_per_um, farad_per_um, length_um):
    """50% point of an unloaded distributed line: 0.38 r c L^2."""
    return LINE_T50 * ohm_per_um * farad_per_um * length_um ** 2


def loaded_line_t50(wire_resistance, wire_capacitance, load):
    """50% point of a line into a load, wire part: 0.38 R_w C_w + 0.69 R_w C_L."""
    return LINE_T50 * wire_resistance * wire_capacitance + LUMPED_T50 * wire_resistance * load
