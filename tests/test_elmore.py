import pytest

from lirac.wire import elmore
from lesson import lesson_ladder, lesson_tree
from lirac.wire.tree import Layer, Sink, l_section_ladder, ladder

LESSON_WIRE = Layer("lesson", 0.2, 0.2)
OPEN_END = Sink("", "out", 0.0)


def l_ladder(sections, ohms, farads, load=0.0):
    return l_section_ladder("ladder", sections, ohms, farads, Sink("u1", "A", load))


# Lesson examples

def test_lesson_three_section_ladder():
    closed = [elmore.ladder(n, 1e3, 1e-9, load=(3 - n) * 1e-9) for n in (1, 2, 3)]
    assert closed == pytest.approx([3e-6, 5e-6, 6e-6], rel=1e-12)

    delay = elmore.delays(lesson_ladder())
    assert [delay[node] for node in ("a", "b", "out")] == pytest.approx([3e-6, 5e-6, 6e-6], rel=1e-12)


def test_lesson_lumped_section():
    assert elmore.ladder(1, 3e3, 3e-9) == pytest.approx(9e-6, rel=1e-12)
    assert elmore.delays(l_ladder(1, 3e3, 3e-9))["s1"] == pytest.approx(9e-6, rel=1e-12)


def test_lesson_tree():
    delay = elmore.delays(lesson_tree())

    # m and q by hand: 100 * 8 pF, then 0.8 ns + 300 * 5 pF
    assert delay["p"] == pytest.approx(1.2e-9, rel=1e-12)
    assert delay["m"] == pytest.approx(0.8e-9, rel=1e-12)
    assert delay["q"] == pytest.approx(2.3e-9, rel=1e-12)


@pytest.mark.parametrize("length_um, t50, delay", [(1000.0, 15.2e-12, 20e-12), (5000.0, 380e-12, 500e-12)])
def test_lesson_wire(length_um, t50, delay):
    assert elmore.line_t50(0.2, 0.2e-15, length_um) == pytest.approx(t50, rel=1e-12)
    assert elmore.distributed(0.2 * length_um, 0.2e-15 * length_um) == pytest.approx(delay, rel=1e-12)

    # pi sections put the wire's whole Elmore delay on the far end, R_t C_t / 2
    tree = ladder("wire", LESSON_WIRE, length_um, 10.0, OPEN_END)
    (end,) = tree.sinks
    assert elmore.delays(tree)[end] == pytest.approx(delay, rel=1e-9)


# Closed forms against the tree

@pytest.mark.parametrize("load", [0.0, 7e-15])
def test_closed_ladder_matches_tree(load):
    tree = l_ladder(7, 45.0, 3e-15, load)
    delay = elmore.delays(tree)

    for n in range(1, 8):
        # the sections beyond node n load the first n like a lumped C_L
        beyond = (7 - n) * 3e-15 + load
        assert delay[f"s{n}"] == pytest.approx(elmore.ladder(n, 45.0, 3e-15, beyond), rel=1e-12)
    assert delay["s7"] == pytest.approx(45.0 * 3e-15 * 28 + 7 * 45.0 * load, rel=1e-12)


def test_pin_term_is_added_once():
    pin = Sink("u1", "A", 6e-15)
    tree = ladder("n1", Layer("Metal2", 2.535, 0.169), 200.0, 50.0, pin)
    with_pins = elmore.delays(tree, pins=True)
    without = elmore.delays(tree, pins=False)

    upstream = {"root": 0.0}
    for parent, child, ohms in tree.resistors():
        upstream[child] = upstream[parent] + ohms
    for node in with_pins:
        assert with_pins[node] - without[node] == pytest.approx(upstream[node] * 6e-15, rel=1e-9, abs=1e-21)
    assert with_pins["w.4"] - without["w.4"] == pytest.approx(2.535 * 200.0 * 6e-15, rel=1e-9)
    assert elmore.sink_delays(tree) == {"u1/A": with_pins["w.4"]}
