from functools import lru_cache
from pathlib import Path
from string import Template

import pytest

from lirac import spice
from lirac.cells import grid, waveform
from lirac.cells.characterise import CellCharacteriser
from lirac.kit import Kit
from lirac.report import changes

ROOT = Path(__file__).resolve().parents[1]
LIMIT_PS = 0.5
STEP = 0.5e-12

# N13: the falling inputs that read up to 13 ps fast when the fall came after a rise. Each point
# lies off the grid of both axes.
CASES = {
    "a21oi_2_A1_ss": ("sg13g2_a21oi_2", "ss", "A1", {"A2": 1, "B1": 0}, "", "negative_unate", 0.3, 0.05),
    "mux2_1_A0_tt": ("sg13g2_mux2_1", "tt", "A0", {"A1": 0, "S": 0}, "!A1&!S", "positive_unate", 0.3, 0.05),
}


@pytest.fixture(scope="module")
def kit():
    spice.require_tool("ngspice")
    return Kit()


@pytest.fixture(scope="module")
def spice_root(tmp_path_factory):
    """One run folder for the module, where the delay and the slew test of an edge find the same run."""
    return tmp_path_factory.mktemp("spice")


@lru_cache
def written(kit, corner):
    path, = (ROOT / "liberty").glob(f"lirac_sg13g2_{corner}_*.lib")
    return changes.read(path)


def from_dc(kit, root, cell, corner_name, pin, sides, slew, load, edge, output_edge):
    """Delay and 20-80% slew of one instance whose input makes one edge from the operating point, in seconds."""
    values = dc_run(kit, root, cell, corner_name, pin, sides, slew, load, edge, output_edge).execute()
    return values["delay"], values["slew"] / kit.header(corner_name).slew_derate


@lru_cache
def shipped(kit, cell, corner_name):
    """A characteriser of the cell, read only for the shipped tables that size a deck's stop time."""
    return CellCharacteriser(kit, kit.corner(corner_name), kit.header(corner_name),
                             kit.shipped(corner_name, cells=[cell]), cell)


def dc_run(kit, root, cell, corner_name, pin, sides, slew, load, edge, output_edge, settle=None):
    """The run of one instance whose input makes one edge from the operating point; it prints delay and slew.

    settle is the shipped delay plus transition at the point, in seconds, where the caller holds a
    characteriser that gives it.
    """
    corner, header = kit.corner(corner_name), kit.header(corner_name)
    vdd = corner.vdd
    # the edge of the driver waveform that the Liberty names, 20 to 80% in the slew
    points = waveform.edges(header, slew * header.time_unit * header.slew_derate)[edge]
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)

    # The transient ends one shipped delay plus transition after the input edge, where every output has
    # long crossed its last level. Nothing before that moves with the stop time, so the measures
    # are those of a longer run. A stop too early fails the measures, never shifts them.
    if settle is None:
        settle = shipped(kit, cell, corner_name).shipped_settle(pin, slew, load)
    start = 20e-12
    stop = start + points[-1][0] + settle
    wave = [(0, low)] + waveform.volts(points, low, high, start) + [(stop, high)]
    nets = {"VDD": "vdd", "VSS": "0", pin: "in", **{side: ("vdd" if value else "0") for side, value in sides.items()}}
    output, = [port for port in kit.ports(cell) if port not in nets]
    nets[output] = "out"
    if output_edge == "rise":
        slew_from, slew_to = header.slew_lower_rise * vdd, header.slew_upper_rise * vdd
    else:
        slew_from, slew_to = header.slew_upper_fall * vdd, header.slew_lower_fall * vdd
    deck = Template((ROOT / "tests/cases/second_edge.sp").read_text()).substitute(
        cell=cell, corner=corner.name, edge=edge, output_edge=output_edge, slew_ns=f"{slew}",
        models=kit.models, section=corner.section, cells=kit.cell_netlist, temp=f"{corner.temp:.9g}",
        vdd=f"{vdd:.9g}", input_wave=" ".join(f"{t:.9g} {v:.9g}" for t, v in wave), sides="",
        ports=" ".join(nets[port] for port in kit.ports(cell)), load=f"{load * header.capacitance_unit:.9g}",
        stop=f"{stop:.9g}", max_step=f"{STEP:.9g}",
        input_level=f"{(header.input_rise if edge == 'rise' else header.input_fall) * vdd:.9g}",
        output_level=f"{(header.output_rise if output_edge == 'rise' else header.output_fall) * vdd:.9g}",
        slew_from=f"{slew_from:.9g}", slew_to=f"{slew_to:.9g}", done=spice.DONE_MARK)
    return spice.Run(deck, kit, root=root, expect=("delay", "slew"))


INTERPOLATION = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="bilinear interpolation of the a21oi_2 A1 delay tables at ss: 0.53 ps below the one instance on the "
           "falling input and 0.75 ps on the rising input at slew 0.3 ns and 50 fF")


def compare(kit, root, case, edge, quantity, slew, load):
    """Table and one-instance value of one quantity, in ps, with a line that gives both."""
    cell, corner, pin, sides, when, sense, _, _ = CASES[case]
    header, cells = written(kit, corner)
    output_edge = edge if sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
    kind = f"cell_{output_edge}" if quantity == "delay" else f"{output_edge}_transition"
    delay, slew_out = from_dc(kit, root, cell, corner, pin, sides, slew, load, edge, output_edge)
    index_1, index_2, values = cells[cell][(pin, when, kind)]
    table = grid.bilinear(index_1, index_2, values, slew, load) * header.time_unit * 1e12
    measured = (delay if quantity == "delay" else slew_out) * 1e12
    line = (f"{cell} {pin} {when or 'default'} {corner} input {edge} at slew {slew} load {load}: {kind} table "
            f"{table:.2f} ps, one instance from DC {measured:.2f} ps ({table - measured:+.2f} ps)")
    print(line)
    return table, measured, line, (index_1, index_2)


@pytest.mark.parametrize("case, edge, quantity", [
    pytest.param("a21oi_2_A1_ss", "fall", "delay", marks=INTERPOLATION),
    ("a21oi_2_A1_ss", "fall", "slew"),
    pytest.param("a21oi_2_A1_ss", "rise", "delay", marks=INTERPOLATION),
    ("a21oi_2_A1_ss", "rise", "slew"),
    ("mux2_1_A0_tt", "fall", "delay"),
    ("mux2_1_A0_tt", "fall", "slew"),
    ("mux2_1_A0_tt", "rise", "delay"),
    ("mux2_1_A0_tt", "rise", "slew"),
])
def test_table_agrees_with_one_instance_from_dc(kit, spice_root, case, edge, quantity):
    slew, load = CASES[case][-2:]
    table, measured, line, (index_1, index_2) = compare(kit, spice_root, case, edge, quantity, slew, load)
    assert slew not in index_1 and index_1[0] < slew < index_1[-1]
    assert load not in index_2 and index_2[0] < load < index_2[-1]
    assert abs(table - measured) <= LIMIT_PS, line


@pytest.mark.parametrize("quantity", ["delay", "slew"])
@pytest.mark.parametrize("edge", ["fall", "rise"])
@pytest.mark.parametrize("case", sorted(CASES))
def test_grid_point_agrees_with_one_instance_from_dc(kit, spice_root, case, edge, quantity):
    # the grid point above the off-grid one in both axes, where the table holds no interpolation
    cell, corner, pin, _, when, _, slew, load = CASES[case]
    _, cells = written(kit, corner)
    index_1, index_2, _ = cells[cell][(pin, when, "cell_rise")]
    above = (next(x for x in index_1 if x > slew), next(y for y in index_2 if y > load))
    table, measured, line, _ = compare(kit, spice_root, case, edge, quantity, *above)
    assert abs(table - measured) <= LIMIT_PS, line
