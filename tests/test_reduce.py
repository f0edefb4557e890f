import math

import pytest

from lirac.wire import exact, reduce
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
