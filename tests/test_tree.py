import pytest

from lirac.wire.tree import Layer, RCTree, Sink, TreeError, branched, ladder

METAL2 = Layer("Metal2", 2.535, 0.169)
METAL3 = Layer("Metal3", 1.543, 0.183)
PIN = Sink("u1", "A", 5e-15)


def line(name="n1"):
    tree = RCTree(name)
    tree.add_resistor("root", "a", 10.0)
    tree.add_resistor("a", "b", 10.0)
    tree.add_capacitance("a", 1e-15)
    tree.add_sink("b", PIN)
    return tree


# Refused trees

def test_resistor_loop_is_refused():
    tree = line()
    tree.add_resistor("b", "root", 10.0)

    with pytest.raises(TreeError, match=r"n1: resistor loop ") as refused:
        tree.check()
    loop = str(refused.value).split("resistor loop ")[1].split(" -> ")
    assert loop[0] == loop[-1] and sorted(loop[:-1]) == ["a", "b", "root"]


def test_unreachable_node_is_refused():
    tree = line()
    tree.add_capacitance("island", 1e-15)

    with pytest.raises(TreeError, match="node island is not reached from the driver root"):
        tree.check()


def test_zero_resistance_is_refused():
    tree = line()
    tree.add_resistor("b", "c", 0.0)

    with pytest.raises(TreeError, match="resistor b -> c is 0.0 ohm"):
        tree.check()


def test_negative_capacitance_is_refused():
    tree = line()
    tree.add_capacitance("b", -2e-15)

    with pytest.raises(TreeError, match="node b has capacitance -2e-15 F"):
        tree.check()


def test_good_line_passes():
    assert line().check().resistance == 20.0


# Ladder

def test_ladder_of_100um_metal2():
    # by hand: 100 um / 50 um = 2 sections, 2.535 * 100 = 253.5 ohm, 0.169 * 100 = 16.9 fF
    tree = ladder("n1", METAL2, 100.0, 50.0, PIN)

    assert [ohms for _, _, ohms in tree.resistors()] == pytest.approx([126.75, 126.75])
    assert tree.resistance == pytest.approx(253.5)
    assert tree.wire_capacitance == pytest.approx(16.9e-15)
    assert [farads for _, farads in tree.capacitors()] == pytest.approx([4.225e-15, 8.45e-15, 4.225e-15])

    # the pin is kept apart from the wire
    assert list(tree.sinks.values()) == [PIN]
    assert tree.pin_capacitance == 5e-15


def test_ladder_rounds_sections_up():
    assert len(ladder("n1", METAL2, 101.0, 50.0, PIN).resistors()) == 3


# Branched net

def test_branched_net_holds_sinks_and_total_rc():
    sinks = [Sink("u1", "A", 3e-15), Sink("l0_0", "A", 4e-15), Sink("l0_1", "A", 4e-15)]
    tree = branched("n1", METAL3, 400.0, 50.0, sinks, shares=(1.0, 1.0, 1.0, 1.0), taps=(1,))

    assert sorted(tree.sinks.values(), key=str) == sorted(sinks, key=str)
    assert tree.resistance == pytest.approx(1.543 * 400.0)
    assert tree.wire_capacitance == pytest.approx(0.183e-15 * 400.0)
    assert tree.pin_capacitance == pytest.approx(11e-15)

    # tap 1 starts the third branch at the middle of the first
    parents = {child: parent for parent, child, _ in tree.resistors()}
    assert parents["b2a.1"] == "b0a.1"


def test_branched_net_needs_two_sinks():
    with pytest.raises(TreeError, match="2 to 4 sinks"):
        branched("n1", METAL3, 400.0, 50.0, [PIN], shares=(1.0, 1.0), taps=())
