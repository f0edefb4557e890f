import math

import numpy as np
import pytest

from lesson import lesson_ladder, lesson_tree
from lirac.wire import elmore
from lirac.wire.exact import DOUBLINGS, ExactError, crossing, solve
from lirac.wire.tree import Layer, RCTree, Sink, TreeError, branched, ladder

METAL2 = Layer("Metal2", 2.535, 0.169)
METAL3 = Layer("Metal3", 1.543, 0.183)


def chain(*sections):
    """Sections of (node, ohms, farads) from the driver outwards."""
    tree = RCTree("chain")
    parent = tree.root
    for node, ohms, farads in sections:
        tree.add_resistor(parent, node, ohms)
        tree.add_capacitance(node, farads)
        parent = node
    return tree.check()


def mixed():
    """Unequal values, a bare branch point, a bare dangling node and a sink with no wire capacitance."""
    tree = RCTree("mixed")
    for parent, child, ohms in (("root", "a", 50.0), ("a", "z", 120.0), ("z", "s1", 80.0), ("z", "y", 200.0),
                                ("y", "s2", 30.0), ("a", "d", 70.0)):
        tree.add_resistor(parent, child, ohms)
    for node, farads in (("a", 2e-15), ("s1", 1e-15), ("y", 3e-15)):
        tree.add_capacitance(node, farads)
    tree.add_sink("s1", Sink("u1", "A", 4e-15))
    tree.add_sink("s2", Sink("u2", "B", 2.5e-15))
    return tree.check()


# Lesson examples

def test_lesson_three_section_ladder():
    response = solve(lesson_ladder())

    assert response.t50("out") == pytest.approx(4.50e-6, abs=0.005e-6)
    assert response.time_constants()[0] == pytest.approx(5.05e-6, abs=0.005e-6)
    # slowest mode of the ladder by hand: RC / (2 - 2 cos(pi/7))
    assert response.time_constants()[0] == pytest.approx(1e-6 / (2 - 2 * math.cos(math.pi / 7)), rel=1e-9)
    assert [response.moments(node)[0] for node in ("a", "b", "out")] == pytest.approx([3e-6, 5e-6, 6e-6], rel=1e-9)


def test_lesson_lumped_section():
    response = solve(chain(("out", 3e3, 3e-9)))

    assert response.t50("out") == pytest.approx(math.log(2) * 9e-6, rel=1e-9)
    assert response.t50("out") == pytest.approx(6.24e-6, abs=0.005e-6)
    assert response.time_constants() == pytest.approx([9e-6], rel=1e-12)
    assert response.moments("out") == pytest.approx((9e-6, 2 * 9e-6 ** 2), rel=1e-12)


def test_lesson_tree():
    assert solve(lesson_tree()).moments("p")[0] == pytest.approx(1.2e-9, rel=1e-9)


@pytest.mark.parametrize("length_um, t50, delay", [(1000.0, 15e-12, 20e-12), (5000.0, 380e-12, 500e-12)])
def test_lesson_wire(length_um, t50, delay):
    tree = ladder("wire", Layer("lesson", 0.2, 0.2), length_um, 10.0, Sink("", "out", 0.0))
    (end,) = tree.sinks
    response = solve(tree)

    assert response.t50(end) == pytest.approx(t50, rel=0.02)
    assert response.moments(end)[0] == pytest.approx(delay, rel=1e-9)


# Moments

@pytest.mark.parametrize("pins", [True, False])
def test_first_moment_is_elmore_everywhere(pins):
    tree = mixed()
    response = solve(tree, pins=pins)
    delay = elmore.delays(tree, pins=pins)

    assert sorted(response.nodes) == sorted(delay)
    for node in response.nodes:
        assert response.moments(node)[0] == pytest.approx(delay[node], rel=1e-9, abs=1e-30)


def test_pin_term_in_first_moment():
    tree = ladder("n1", METAL2, 200.0, 50.0, Sink("u1", "A", 6e-15))
    with_pins = solve(tree, pins=True).moments("w.4")[0]
    without = solve(tree, pins=False).moments("w.4")[0]

    assert with_pins - without == pytest.approx(2.535 * 200.0 * 6e-15, rel=1e-9)


def test_second_moment_against_step_response():
    response = solve(chain(("a", 300.0, 2e-15), ("b", 700.0, 5e-15)))
    times = np.linspace(0.0, 40 * response.time_constants()[0], 400_001)

    for node in ("a", "b"):
        impulse = np.gradient(response.voltage(node, times), times)
        mu1, mu2 = response.moments(node)
        assert np.trapezoid(times * impulse, times) == pytest.approx(mu1, rel=1e-5)
        assert np.trapezoid(times ** 2 * impulse, times) == pytest.approx(mu2, rel=1e-5)


def test_bare_node_follows_its_neighbours():
    # by hand: v_z = 1 - 0.75 exp(-t / 400 ps), and with the resistors swapped v_z starts at 0.75
    response = solve(chain(("z", 300.0, 0.0), ("a", 100.0, 1e-12)))
    tau = 400e-12

    assert response.voltage("z", 0.0) == pytest.approx(0.25, rel=1e-12)
    assert response.voltage("z", tau) == pytest.approx(1 - 0.75 / math.e, rel=1e-12)
    assert response.t50("z") == pytest.approx(tau * math.log(1.5), rel=1e-9)
    assert response.t50("a") == pytest.approx(tau * math.log(2), rel=1e-9)
    assert response.moments("z") == pytest.approx((300e-12, 1.5 * tau ** 2), rel=1e-9)

    assert solve(chain(("z", 100.0, 0.0), ("a", 300.0, 1e-12))).t50("z") == 0.0

    # a branch off the driver with no capacitance on it never moves off 1 V
    spur = chain(("a", 100.0, 1e-12))
    spur.add_resistor("root", "spur", 50.0)
    assert solve(spur).t50("spur") == 0.0 and solve(spur).moments("spur") == (0.0, 0.0)


# 50% points

def test_t50_within_elmore_on_branched_trees():
    cases = [
        (METAL2, 600.0, [Sink("u1", "A", 3e-15), Sink("u2", "A", 9e-15)], (2.0, 1.0, 3.0), ()),
        (METAL3, 1500.0, [Sink("u1", "A", 4e-15), Sink("u2", "B", 2e-15), Sink("u3", "A", 6e-15)],
         (1.0, 2.0, 1.0, 3.0), (1,)),
        (METAL2, 900.0, [Sink("u1", "A", 5e-15), Sink("u2", "A", 1e-15), Sink("", "out", 8e-15),
                         Sink("u4", "C", 2e-15)], (3.0, 1.0, 1.0, 2.0, 1.0), (0, 2)),
    ]
    for layer, length_um, sinks, shares, taps in cases:
        tree = branched("n1", layer, length_um, 50.0, sinks, shares, taps)
        response = solve(tree)
        assert response.t50(tree.root) == 0.0
        for node in response.nodes[1:]:
            t50 = response.t50(node)
            assert 0.0 < t50 <= response.moments(node)[0]
            assert response.voltage(node, t50) == pytest.approx(0.5, abs=1e-9)


# Refused inputs

def test_refused_trees():
    looped = chain(("a", 10.0, 1e-15), ("b", 10.0, 1e-15))
    looped.add_resistor("b", "root", 10.0)
    with pytest.raises(TreeError, match="resistor loop"):
        solve(looped)

    shorted = chain(("a", 10.0, 1e-15))
    shorted.add_resistor("a", "b", 0.0)
    with pytest.raises(TreeError, match="a -> b is 0.0 ohm"):
        solve(shorted)

    bare = chain(("a", 10.0, 0.0), ("b", 10.0, 0.0))
    bare.add_capacitance("root", 1e-15)
    with pytest.raises(ExactError, match="no capacitance"):
        solve(bare)

    pin_only = chain(("a", 10.0, 0.0))
    pin_only.add_sink("a", Sink("u1", "A", 2e-15))
    assert solve(pin_only).moments("a")[0] == pytest.approx(20e-15, rel=1e-12)
    with pytest.raises(ExactError, match="no capacitance"):
        solve(pin_only, pins=False)


def test_bracket_is_doubled_at_most_sixty_times():
    start = 1e-12
    tried = []

    def flat(t):
        tried.append(t)
        return 0.4

    with pytest.raises(ExactError, match="stays below 0.5"):
        crossing(flat, start)
    assert DOUBLINGS == 60 and max(tried) == start * 2 ** 60

    assert crossing(lambda t: float(t >= start * 2 ** 60), start) == pytest.approx(start * 2 ** 60, rel=1e-9)
    with pytest.raises(ExactError):
        crossing(lambda t: float(t >= start * 2 ** 61), start)


def test_garbled_queries_fail():
    response = solve(chain(("a", 10.0, 1e-15)))

    with pytest.raises(ExactError, match="no node 'nowhere'"):
        response.t50("nowhere")
    with pytest.raises(ExactError, match="not a finite number"):
        response.voltage("a", float("nan"))
    with pytest.raises(ExactError, match="not a positive time"):
        crossing(lambda t: t, 0.0)

    assert response.voltage("a", -1e-12) == 0.0
    assert response.voltage("root", np.array([0.0, 1e-12])) == pytest.approx([1.0, 1.0])
