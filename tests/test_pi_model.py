import re
from pathlib import Path

import pytest

from lirac.formats import spef
from lirac.kit import Kit
from lirac.paths import runs, timing
from lirac.wire import elmore, reduce
from lirac.wire import tree as rc
from lirac.paths.generate import Path as TimingPath
from path_cases import METAL4, net, stage, sta_text, three_stages

CELLS = ("sg13g2_inv_4", "sg13g2_nand3_1", "sg13g2_xor2_1")
ROOT = Path(__file__).resolve().parents[1]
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
    # C2 comes out ±2e-25 F by rounding, within 1e-9 y1 (N10)
    assert pi.near == 0.0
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
    with pytest.raises(reduce.ReduceError, match="net bare: no capacitance"):
        reduce.pi_model(tree.check())


def test_a_net_of_capacitance_alone_is_written_as_a_lumped_load(kit):
    tree = rc.RCTree("n1")
    tree.add_capacitance("root", 4e-15)
    tree.add_resistor("root", "end", 50.0)
    tree.add_sink("end", rc.Sink("u1", "A", 0.0))
    text = spef.write_reduced_net(three_stages().nets[0], tree.check(), kit.header("tt"))
    assert "*C2_R1_C1 0.004 0 0" in text.splitlines()
    assert "*RC u1:A 0" in text.splitlines()


# OpenSTA

@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def files(kit):
    path = three_stages()
    capacitance = runs.PinCapacitance(kit, "tt", CELLS).of(path)
    return path, runs.path_files(path, kit.header("tt"), capacitance, "hand3 for the tests")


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


# N8: buf_8 into 2000 um of Metal4, the falling edge

def long_metal4():
    stages = (stage(0, "sg13g2_buf_8", "A", "X", sense="positive_unate"), stage(1, "sg13g2_inv_4", "A", "Y"))
    nets = (net(stages, 0, METAL4, 2000.0), net(stages, 1, METAL4, 10.0))
    return TimingPath("long_m4", stages, nets, input_slew=0.1, load=0.005)


@pytest.fixture(scope="module")
def long_net(kit, tmp_path_factory):
    """in to out falling, and the wire delay of u0/X to u1/A, read with each parasitic form."""
    path = long_metal4()
    capacitance = runs.PinCapacitance(kit, "tt", ("sg13g2_buf_8", "sg13g2_inv_4")).of(path)
    written = runs.path_files(path, kit.header("tt"), capacitance, "long Metal4 for the tests")
    found = {}
    for name, parasitics in (("detailed", ["read_spef path.spef"]),
                             ("reduced", ["read_spef path.reduced.spef", "source path.pi.tcl"]),
                             ("bare", ["read_spef path.reduced.spef"])):
        text = sta_text(tmp_path_factory.mktemp(name), written, kit.shipped_path("tt"), path.name,
                        [*parasitics, "read_sdc path.sdc",
                         "report_checks -unconstrained -fall_from [get_ports in] -to [get_ports out] "
                         "-format full -digits 6",
                         "report_edges -from [get_pins u0/X] -to [get_pins u1/A] -digits 7"])
        arrival = float(re.search(r"^\s*(\S+)\s+data arrival time", text, re.M).group(1))
        wire = timing.read_wires(text[text.index("u0/X -> u1/A wire"):], kit.header("tt").time_unit)
        found[name] = arrival, wire[("u0/X", "u1/A")]["fall"]
    return found


def test_falling_path_with_the_pi_commands_is_the_detailed_one(kit, long_net):
    detailed, reduced = long_net["detailed"], long_net["reduced"]
    assert reduced[0] == pytest.approx(detailed[0], rel=0.01)
    # The wire parts differ by the sink pin alone: OpenSTA loads inv_4 A with the top of its range in
    # the detailed run, and our Elmore delays carry its capacitance (R30), through the line's 1262 ohm.
    path = long_metal4()
    sink = path.nets[0].sinks[0]
    extra = range_maximum(kit, path)(sink) - runs.PinCapacitance(kit, "tt", CELLS).of(path)(sink)
    assert extra > 1e-15
    assert detailed[1] - reduced[1] == pytest.approx(METAL4.ohm_per_um * 2000.0 * extra, rel=0.1)


def test_reduced_spef_alone_drops_the_falling_wire(long_net):
    """read without set_pi_model, OpenSTA keeps the pi under the rising edge only (N8)"""
    assert long_net["bare"][1] == 0.0
    assert long_net["bare"][0] < 0.5 * long_net["detailed"][0]


# The pi run with our own Liberty: its pins are that Liberty's

OWN_TT = ROOT / "liberty" / "lirac_sg13g2_tt_1p20V_25C.lib"


def test_own_pi_holds_our_own_liberty_s_pins(kit, files, tmp_path):
    """OpenSTA adds our own Liberty's pin capacitance to the detailed SPEF, so the pi of the own run holds
    those pins. OpenSTA's reduction of the detailed SPEF with that Liberty is then ours within 0.5%."""
    path, written = files
    pins = runs.PinCapacitance(kit, "tt", CELLS, [OWN_TT])
    own = runs.own_pi_files(path, written, pins, "hand3 for the tests")
    net = path.nets[1]
    tree = net.tree(pins.of(path))
    ours = reduce.pi_model(tree)
    assert ours.near + ours.far == pytest.approx(tree.wire_capacitance + sum(pins.of(path)(tap) for tap in net.sinks))
    # inv_4 A reads 12.67 fF in our Liberty and 11.22 fF in the shipped one
    shipped = runs.PinCapacitance(kit, "tt", CELLS)
    assert pins.pin("sg13g2_inv_4", "A") - shipped.pin("sg13g2_inv_4", "A") > 1e-15
    assert own.pi_commands != written.pi_commands and own.spef == written.spef

    theirs = pi_of(sta_text(tmp_path, own, OWN_TT, path.name,
                            ["read_spef path.spef", "read_sdc path.sdc",
                             "report_dcalc -from [get_pins u1/A] -to [get_pins u1/Y] -digits 6"]))
    assert len(theirs) == 2
    for near, resistance, far in theirs:
        assert (near * 1e-12, resistance * 1e3, far * 1e-12) == pytest.approx(
            (ours.near, ours.resistance, ours.far), rel=0.005)
    line = next(line for line in own.pi_commands.splitlines() if line.startswith("sta::set_pi_model u1/Y "))
    assert [float(value) for value in line.split()[2:]] == pytest.approx(
        [ours.near * 1e12, ours.resistance * 1e-3, ours.far * 1e12], rel=1e-5)


def test_own_pins_of_a_cell_missing_from_the_liberty_fail(kit, tmp_path):
    pins = runs.PinCapacitance(kit, "tt", CELLS, [OWN_TT])
    with pytest.raises(ValueError, match="sg13g2_nokit_1 is in no Liberty"):
        pins.pin("sg13g2_nokit_1", "A")
    with pytest.raises(ValueError, match="sg13g2_inv_4 has no pin Q"):
        pins.pin("sg13g2_inv_4", "Q")
