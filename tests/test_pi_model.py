import re

import pytest

from lirac.kit import Kit
from lirac.paths import correlate, timing
from lirac.wire import elmore, exact, reduce
from lirac.wire import tree as rc
from path_cases import sta_text, three_stages

CELLS = ("sg13g2_inv_4", "sg13g2_nand3_1", "sg13g2_xor2_1")
PI_LINE = re.compile(r"Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=")


# The model

def test_uniform_line_gives_a_sixth_twelve_twenty_fifths_and_five_sixths():
    layer = rc.Layer("lesson", 0.2, 0.2)
    line = rc.line("line", layer, 1000.0, 400, rc.Sink("", "end", 0.0))
    total_r, total_c = 200.0, 200e-15
    pi = reduce.pi_model(line)
    assert (pi.near, pi.resistance, pi.far) == pytest.approx((total_c / 6, 12 * total_r / 25, 5 * total_c / 6),
                                                             rel=1e-3)


def test_one_pole_is_its_own_pi():
    tree = rc.RCTree("one pole")
    tree.add_resistor("root", "out", 1e3)
    tree.add_sink("out", rc.Sink("", "out", 1e-12))
    pi = reduce.pi_model(tree.check())
    assert pi.near == pytest.approx(0.0, abs=1e-24)
    assert (pi.resistance, pi.far) == pytest.approx((1e3, 1e-12), rel=1e-9)


def test_pins_count_in_the_pi_only_when_asked():
    tree = rc.ladder("n1", rc.Layer("Metal2", 2.535, 0.169), 300.0, 50.0, rc.Sink("u1", "A", 10e-15))
    with_pins, bare = reduce.pi_model(tree, pins=True), reduce.pi_model(tree, pins=False)
    assert with_pins.near + with_pins.far == pytest.approx(0.169e-15 * 300 + 10e-15)
    assert bare.near + bare.far == pytest.approx(0.169e-15 * 300)


def test_net_without_capacitance_is_refused():
    tree = rc.RCTree("bare")
    tree.add_resistor("root", "out", 1e3)
    tree.add_sink("out", rc.Sink("", "out", 0.0))
    with pytest.raises(exact.ExactError, match="no capacitance"):
        reduce.pi_model(tree.check())


# OpenSTA

@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def files(kit):
    path = three_stages()
    capacitance = correlate.PinCapacitance(kit, "tt", CELLS).of(path)
    return path, correlate.path_files(path, kit.header("tt"), capacitance, "hand3 for the tests")


def dcalc(kit, path, files, folder, parasitics):
    """report_dcalc of u1's arc into its branched net, with parasitics read as given."""
    return sta_text(folder, files, kit.shipped_path("tt"), path.name,
                    [parasitics, "read_sdc path.sdc",
                     "report_dcalc -from [get_pins u1/A] -to [get_pins u1/Y] -digits 6",
                     "report_edges -from [get_pins u1/Y] -to [get_pins u2/B] -digits 7"])


def pi_of(text):
    """(near, R, far) of each edge's arc in report_dcalc, in pF, kOhm and pF."""
    return [tuple(float(value) for value in found) for found in PI_LINE.findall(text)]


def range_maximum(kit, path):
    """The pin capacitance of OpenSTA's max analysis: the top of rise_ and fall_capacitance_range."""
    library = kit.shipped("tt", cells=CELLS)

    def capacitance(tap):
        if not tap.instance:
            return path.load * 1e-12
        pin = library.get_group("cell", tap.cell).get_group("pin", tap.pin)
        return max(float(pin.get_attributes(name)[0][1]) for name in ("rise_capacitance_range",
                                                                        "fall_capacitance_range")) * 1e-12
    return capacitance


def test_our_pi_is_opensta_s_own_reduction_of_the_spef(kit, files, tmp_path):
    """OpenSTA reduces the SPEF by the same three moments, with each pin at the top of its
    capacitance range; with those pins ours agrees, and the near and far sides differ tenfold."""
    path, written = files
    ours = reduce.pi_model(path.nets[1].tree(range_maximum(kit, path)), pins=True)
    theirs = pi_of(dcalc(kit, path, written, tmp_path, "read_spef path.spef"))
    assert len(theirs) == 2
    for near, resistance, far in theirs:
        assert (near * 1e-12, resistance * 1e3, far * 1e-12) == pytest.approx(
            (ours.near, ours.resistance, ours.far), rel=0.005)
    assert ours.far > 10 * ours.near


def test_pi_commands_load_both_edges(kit, files, tmp_path):
    path, written = files
    ours = reduce.pi_model(written.trees[1], pins=True)
    text = dcalc(kit, path, written, tmp_path, "source path.pi.tcl")
    found = pi_of(text)
    assert len(found) == 2
    for near, resistance, far in found:
        assert (near * 1e-12, resistance * 1e3, far * 1e-12) == pytest.approx(
            (ours.near, ours.resistance, ours.far), rel=1e-4)
    wires = timing.read_wires(text[text.index("u1/Y -> u2/B wire"):], kit.header("tt").time_unit)
    delay = elmore.sink_delays(written.trees[1])["u2/B"]
    for edge in timing.EDGES:
        assert wires[("u1/Y", "u2/B")][edge] == pytest.approx(delay, rel=0.05), edge


def test_reduced_spef_is_read_without_warning_for_the_rising_edge(kit, files, tmp_path):
    path, written = files
    ours = reduce.pi_model(written.trees[1], pins=True)
    text = dcalc(kit, path, written, tmp_path, "read_spef path.reduced.spef")
    found = pi_of(text)
    assert found, text
    near, resistance, far = found[0]
    assert (near * 1e-12, resistance * 1e3, far * 1e-12) == pytest.approx((ours.near, ours.resistance, ours.far),
                                                                           rel=1e-4)
    assert "*C2_R1_C1" in written.reduced_spef and written.reduced_spef.count("*R_NET") == len(path.nets)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="OpenSTA 3.1.0 keeps a reduced SPEF's pi for the rising edge only (R29)")
def test_reduced_spef_loads_both_edges(kit, files, tmp_path):
    path, written = files
    found = pi_of(dcalc(kit, path, written, tmp_path, "read_spef path.reduced.spef"))
    assert len(found) == 2
