"""The worked examples of "RC ladders and the Elmore delay", as trees."""

from lirac.wire.tree import RCTree


def lesson_ladder():
    """Three sections of 1 kOhm and 1 nF, nodes a, b and out."""
    tree = RCTree("lesson ladder")
    for parent, child in (("root", "a"), ("a", "b"), ("b", "out")):
        tree.add_resistor(parent, child, 1e3)
        tree.add_capacitance(child, 1e-9)
    return tree.check()


def lesson_tree():
    """100 Ohm to m (1 pF), then 200 Ohm to p (2 pF) and 300 Ohm to q (5 pF)."""
    tree = RCTree("lesson tree")
    tree.add_resistor("root", "m", 100.0)
    tree.add_resistor("m", "p", 200.0)
    tree.add_resistor("m", "q", 300.0)
    for node, farads in (("m", 1e-12), ("p", 2e-12), ("q", 5e-12)):
        tree.add_capacitance(node, farads)
    return tree.check()
