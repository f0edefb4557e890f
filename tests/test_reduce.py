import math

import pytest

from lirac.wire import elmore, exact, reduce
from lirac.wire.tree import RCTree, Sink
from lesson import lesson_ladder


def test_one_pole_gives_ln2_rc():
    tree = RCTree("one pole")
    tree.add_resistor("root", "out", 1e3)
    tree.add_sink("out", Sink("", "out", 1e-12))
    assert reduce.sink_d2m(tree.check()) == {"out": pytest.approx(math.log(2) * 1e-9, rel=1e-12)}


def test_lesson_ladder_by_hand():
    """mu1 = 6 us and mu2 = 2 (1 x 3 + 2 x 5 + 3 x 6) us^2 at the output of the lesson's ladder."""
    mu1, mu2 = 6e-6, 62e-12
    hand = math.log(2) * mu1 ** 2 / math.sqrt(mu2 / 2)
    solved = exact.solve(lesson_ladder())
    assert solved.moments("out") == pytest.approx((mu1, mu2), rel=1e-9)
    assert reduce.d2m(mu1, mu2) == pytest.approx(4.4818e-6, rel=1e-4) == hand
    # 0.47% under the exact 4.5028 us
    assert (hand - solved.t50("out")) / solved.t50("out") == pytest.approx(-0.0047, abs=0.0002)


@pytest.mark.parametrize("mu1, mu2", [(0.0, 1e-24), (1e-12, 0.0), (-1e-12, 1e-24), (float("nan"), 1e-24)])
def test_moments_not_above_zero_are_refused(mu1, mu2):
    with pytest.raises(reduce.ReduceError, match="above zero"):
        reduce.d2m(mu1, mu2)


# Moments in linear passes

def branched_tree():
    """A branched net with wire at a bare branch point, a bare node and capacitance on the driver pin."""
    tree = RCTree("branched")
    tree.add_capacitance("root", 3e-15)
    for parent, child, ohms, farads in (("root", "a", 120.0, 4e-15), ("a", "b", 75.0, 0.0), ("b", "c", 300.0, 9e-15),
                                        ("b", "d", 40.0, 2e-15), ("a", "e", 510.0, 6e-15), ("d", "f", 90.0, 1e-15)):
        tree.add_resistor(parent, child, ohms)
        tree.add_capacitance(child, farads)
    for node, pin, farads in (("c", "A", 7e-15), ("e", "B", 11e-15), ("f", "C", 5e-15)):
        tree.add_sink(node, Sink(f"u_{node}", pin, farads))
    return tree.check()


def test_transfer_moments_are_the_exact_solver_s():
    tree = branched_tree()
    solved = exact.solve(tree)
    passes = reduce.transfer_moments(tree)
    for node in tree.graph:
        if node != tree.root:
            assert passes[node] == pytest.approx(solved.moments(node), rel=1e-12), node
    assert passes[tree.root] == (0.0, 0.0)


def test_admittance_moments_against_the_exact_solver_s_matrices():
    """y1 = 1ᵀC1, y2 = −1ᵀ C G⁻¹ C 1 and y3 = 1ᵀ C G⁻¹ C G⁻¹ C 1, from the solver's G⁻¹ C moments."""
    tree = branched_tree()
    solved = exact.solve(tree)
    capacitance = elmore.node_capacitance(tree)
    y1 = sum(capacitance.values())
    y2 = -sum(farads * solved.moments(node)[0] for node, farads in capacitance.items() if node != tree.root)
    y3 = sum(farads * solved.moments(node)[1] / 2 for node, farads in capacitance.items() if node != tree.root)
    assert reduce.admittance_moments(tree) == pytest.approx((y1, y2, y3), rel=1e-12)
    assert y1 == pytest.approx(48e-15)
    # one R and C by hand: y2 = −R C² and y3 = R² C³
    one = RCTree("one")
    one.add_resistor("root", "out", 2e3)
    one.add_sink("out", Sink("", "out", 3e-12))
    assert reduce.admittance_moments(one.check()) == pytest.approx((3e-12, -2e3 * 9e-24, 4e6 * 27e-36), rel=1e-12)


def test_d2m_of_a_sink_follows_the_passes():
    tree = branched_tree()
    solved = exact.solve(tree)
    found = reduce.sink_d2m(tree)
    for node, sink in tree.sinks.items():
        assert found[sink.name] == pytest.approx(reduce.d2m(*solved.moments(node)), rel=1e-12)
        # never above √2 ln 2 Elmore (N9)
        assert found[sink.name] <= math.sqrt(2) * math.log(2) * solved.moments(node)[0]


# The pi from raw moments (N10)

R, C = 1e3, 1e-12
Y2, Y3 = -R * C ** 2, R ** 2 * C ** 3  # one R and C: far = C, R1 = R


def test_near_capacitance_within_the_rounding_is_written_as_zero():
    for y1 in (C * (1 - 0.9e-9), C * (1 + 0.9e-9)):
        pi = reduce.pi_from_moments(y1, Y2, Y3, "n1")
        assert pi.near == 0.0
        assert (pi.resistance, pi.far) == pytest.approx((R, C), rel=1e-9)


def test_near_capacitance_just_beyond_the_rounding_is_refused():
    with pytest.raises(reduce.ReduceError, match="net n1: .*C2 = .*beyond the rounding"):
        reduce.pi_from_moments(C * (1 - 1.1e-9), Y2, Y3, "n1")
    # a positive one just beyond is a real near capacitance
    assert reduce.pi_from_moments(C * (1 + 1.1e-9), Y2, Y3, "n1").near == pytest.approx(1.1e-9 * C, rel=1e-3)


@pytest.mark.parametrize("y2, y3", [(-Y2, Y3), (Y2, -Y3)])
def test_raw_moments_of_a_negative_element_are_refused(y2, y3):
    with pytest.raises(reduce.ReduceError, match="net n7: .*must be above zero"):
        reduce.pi_from_moments(C, y2, y3, "n7")


@pytest.mark.parametrize("moments", [(float("nan"), Y2, Y3), (C, float("inf"), Y3), (C, Y2, float("nan")),
                                     (0.0, 0.0, 0.0), (C, Y2, 0.0), (C, Y2, 1e-300)])
def test_garbled_moments_are_refused(moments):
    with pytest.raises(reduce.ReduceError, match="net n2"):
        reduce.pi_from_moments(*moments, "n2")


def test_a_net_of_capacitance_alone_is_a_lumped_load():
    tree = RCTree("bare wire")
    tree.add_capacitance("root", 4e-15)
    tree.add_resistor("root", "out", 50.0)
    tree.add_sink("out", Sink("u1", "A", 0.0))
    pi = reduce.pi_model(tree.check())
    assert pi == reduce.PiModel(4e-15, 0.0, 0.0) and pi.lumped
