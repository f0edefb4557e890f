"""RC trees of wire resistance and capacitance, and the seeded ladders and branched trees."""

from dataclasses import dataclass

import networkx as nx


class TreeError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    ohm_per_um: float
    ff_per_um: float


@dataclass(frozen=True)
class Sink:
    """A pin the net drives, with its capacitance in farads, kept apart from the wire's."""

    instance: str  # "" for a port of the design
    pin: str
    capacitance: float

    @property
    def name(self):
        return f"{self.instance}/{self.pin}" if self.instance else self.pin


class RCTree:
    """Wire R (ohms) on the edges and wire C (farads) on the nodes, rooted at the driver pin."""

    def __init__(self, name, root="root"):
        self.name = name
        self.root = root
        self.graph = nx.DiGraph()
        self.graph.add_node(root, capacitance=0.0)
        self.sinks = {}

    def add_capacitance(self, node, farads):
        if node not in self.graph:
            self.graph.add_node(node, capacitance=0.0)
        self.graph.nodes[node]["capacitance"] += farads

    def add_resistor(self, parent, child, ohms):
        for node in (parent, child):
            if node not in self.graph:
                self.graph.add_node(node, capacitance=0.0)
        if self.graph.has_edge(parent, child):
            raise TreeError(f"net {self.name}: a second resistor from {parent} to {child}")
        self.graph.add_edge(parent, child, resistance=ohms)

    def add_sink(self, node, sink):
        if node not in self.graph:
            raise TreeError(f"net {self.name}: sink {sink.name} at {node}, which is not a node of the net")
        self.sinks[node] = sink

    def check(self):
        """Refuse anything but a tree of positive resistors and non-negative capacitors."""
        graph = self.graph
        for parent, child, data in graph.edges(data=True):
            if not data["resistance"] > 0:
                raise TreeError(f"net {self.name}: resistor {parent} -> {child} is {data['resistance']} ohm; "
                                f"every resistance must be above zero")
        for node, data in graph.nodes(data=True):
            if not data["capacitance"] >= 0:
                raise TreeError(f"net {self.name}: node {node} has capacitance {data['capacitance']} F; "
                                f"no capacitance may be negative")
        for node, sink in self.sinks.items():
            if not sink.capacitance >= 0:
                raise TreeError(f"net {self.name}: pin {sink.name} has capacitance {sink.capacitance} F")
        try:
            loop = nx.find_cycle(graph.to_undirected(as_view=True), source=self.root)
        except nx.NetworkXNoCycle:
            loop = None
        if loop:
            nodes = " -> ".join(str(edge[0]) for edge in loop) + f" -> {loop[-1][1]}"
            raise TreeError(f"net {self.name}: resistor loop {nodes}")
        roots = [node for node in graph if graph.in_degree(node) == 0]
        if roots != [self.root]:
            others = [node for node in roots if node != self.root]
            raise TreeError(f"net {self.name}: node {others[0]} is not reached from the driver {self.root}")
        reached = nx.descendants(graph, self.root) | {self.root}
        unreached = [node for node in graph if node not in reached]
        if unreached:
            raise TreeError(f"net {self.name}: node {unreached[0]} is not reached from the driver {self.root}")
        for node in graph:
            if graph.in_degree(node) > 1:
                raise TreeError(f"net {self.name}: node {node} is fed by {graph.in_degree(node)} resistors")
        for node in self.sinks:
            if node == self.root:
                raise TreeError(f"net {self.name}: sink {self.sinks[node].name} sits on the driver pin")
        return self

    @property
    def wire_capacitance(self):
        return sum(data["capacitance"] for _, data in self.graph.nodes(data=True))

    @property
    def pin_capacitance(self):
        return sum(sink.capacitance for sink in self.sinks.values())

    @property
    def resistance(self):
        return sum(data["resistance"] for _, _, data in self.graph.edges(data=True))

    def resistors(self):
        """(parent, child, ohms) from the driver outwards."""
        return [(parent, child, self.graph.edges[parent, child]["resistance"])
                for parent, child in nx.dfs_edges(self.graph, self.root)]

    def capacitors(self):
        return [(node, data["capacitance"]) for node, data in self.graph.nodes(data=True) if data["capacitance"] > 0]


def _segment(tree, start, length_um, layer, section_um, label):
    """A wire of length_um from start, cut into equal pi sections no longer than section_um; returns its end."""
    return _sections(tree, start, length_um, layer, max(1, int(-(-length_um // section_um))), label)


def _sections(tree, start, length_um, layer, count, label):
    ohms = layer.ohm_per_um * length_um / count
    farads = layer.ff_per_um * 1e-15 * length_um / count
    node = start
    for k in range(1, count + 1):
        following = f"{label}.{k}"
        tree.add_resistor(node, following, ohms)
        tree.add_capacitance(node, farads / 2)
        tree.add_capacitance(following, farads / 2)
        node = following
    return node


def l_section_ladder(name, sections, resistance, capacitance, sink):
    """N sections of R then C to ground, each C at its section's far end, as in the textbook ladder."""
    tree = RCTree(name)
    node = tree.root
    for k in range(1, sections + 1):
        following = f"s{k}"
        tree.add_resistor(node, following, resistance)
        tree.add_capacitance(following, capacitance)
        node = following
    tree.add_sink(node, sink)
    return tree.check()


def ladder(name, layer, length_um, section_um, sink):
    """A uniform line from the driver to one sink."""
    tree = RCTree(name)
    end = _segment(tree, tree.root, length_um, layer, section_um, "w")
    tree.add_sink(end, sink)
    return tree.check()


def line(name, layer, length_um, sections, sink):
    """A uniform line of exactly the given number of pi sections from the driver to one sink."""
    if sections < 1:
        raise TreeError(f"net {name}: a line needs at least one section, not {sections}")
    tree = RCTree(name)
    tree.add_sink(_sections(tree, tree.root, length_um, layer, sections, "w"), sink)
    return tree.check()


def branched(name, layer, length_um, section_um, sinks, shares, taps):
    """A trunk to a branch point, then a branch to each sink.

    shares gives the trunk's and each branch's part of length_um. The first two branches start at
    the branch point; branch k from the third on starts at taps[k - 2], which counts the branch
    point and then the middle of each earlier branch.
    """
    if not 2 <= len(sinks) <= 4:
        raise TreeError(f"net {name}: a branched net has 2 to 4 sinks, not {len(sinks)}")
    if len(shares) != 1 + len(sinks) or len(taps) != len(sinks) - 2:
        raise TreeError(f"net {name}: {len(shares)} shares and {len(taps)} taps for {len(sinks)} sinks")
    total = sum(shares)
    lengths = [length_um * share / total for share in shares]
    tree = RCTree(name)
    branch_point = _segment(tree, tree.root, lengths[0], layer, section_um, "t")
    starts = [branch_point]
    for k, (sink, length) in enumerate(zip(sinks, lengths[1:])):
        start = starts[taps[k - 2]] if k >= 2 else branch_point
        middle = _segment(tree, start, length / 2, layer, section_um, f"b{k}a")
        end = _segment(tree, middle, length / 2, layer, section_um, f"b{k}b")
        starts.append(middle)
        tree.add_sink(end, sink)
    return tree.check()
