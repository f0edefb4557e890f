from pathlib import Path
from string import Template

import pytest

from lirac import spice
from lirac.cells.transition import LeakageRun, spice_number
from lirac.formats.liberty import read_library, text_of
from lirac.kit import Kit
from test_dc_start import from_dc, written

ROOT = Path(__file__).resolve().parents[1]
LIMIT_PS = 0.5
CORNER_APART_PCT = 5.0

# One grid point of each arc, with the side inputs and the output edge of an input rise
ARCS = {
    "inv_4_A": ("sg13g2_inv_4", "A", {}, ""),
    "a21oi_2_B1": ("sg13g2_a21oi_2", "B1", {"A1": 0, "A2": 0}, "!A1&!A2"),
}


@pytest.fixture(scope="module")
def kit():
    spice.require_tool("ngspice")
    return Kit()


def middle(index):
    return index[len(index) // 2]


# Second simulation at ff

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("arc", sorted(ARCS))
def test_ff_table_point_agrees_with_one_instance_from_dc(kit, tmp_path_factory, arc, edge):
    cell, pin, sides, when = ARCS[arc]
    header, cells = written(kit, "ff")
    output_edge = "fall" if edge == "rise" else "rise"
    index_1, index_2, values = cells[cell][(pin, when, f"cell_{output_edge}")]
    i, j = len(index_1) // 2, len(index_2) // 2
    slew, load = index_1[i], index_2[j]
    table = values[i][j] * header.time_unit * 1e12

    root = tmp_path_factory.mktemp("spice")
    ff = from_dc(kit, root, cell, "ff", pin, sides, slew, load, edge, output_edge)[0] * 1e12
    tt = from_dc(kit, root, cell, "tt", pin, sides, slew, load, edge, output_edge)[0] * 1e12
    apart = 100.0 * (tt - ff) / tt
    line = (f"{cell} {pin} {when or 'default'} input {edge} at slew {slew} load {load}: ff table {table:.2f} ps, "
            f"one instance from DC {ff:.2f} ps at ff and {tt:.2f} ps at tt, ff {apart:.1f}% faster")
    print(line)

    # A run on tt models or at 1.2 V would land near the tt value, more than 5% away
    assert abs(table - ff) <= LIMIT_PS, line
    assert apart > CORNER_APART_PCT, line


# Leakage at ff

def operating_point(kit, root, cell, level):
    """Supply and input current of one inverter at ff with its input held at level, from a deck of our own."""
    corner = kit.corner("ff")
    nets = {"Y": "out", "A": "in", "VDD": "vdd", "VSS": "0"}
    deck = Template((ROOT / "tests/cases/second_operating_point.sp").read_text()).substitute(
        cell=cell, corner=corner.name, models=kit.models, section=corner.section, cells=kit.cell_netlist,
        temp=spice_number(corner.temp), vdd=spice_number(corner.vdd), level=spice_number(level),
        ports=" ".join(nets[port] for port in kit.ports(cell)), done=spice.DONE_MARK)
    values = spice.Run(deck, kit, root=root, expect=("isupply", "iinput")).execute()
    return values["isupply"], values["iinput"]


def test_ff_leakage_of_inv_4_is_current_times_voltage(kit, tmp_path):
    header, _ = written(kit, "ff")
    vdd = kit.corner("ff").vdd
    path, = (ROOT / "liberty").glob("lirac_sg13g2_ff_*.lib")
    cell = read_library(path).get_group("cell", "sg13g2_inv_4")
    tables = {text_of(state["when"]).strip('"'): float(state["value"]) for state in cell.get_groups("leakage_power")}
    assert set(tables) == {"!A", "A"}

    by_hand = {}
    for when, level in (("!A", 0.0), ("A", vdd)):
        supply, held = operating_point(kit, tmp_path, "sg13g2_inv_4", level)
        by_hand[when] = (vdd * supply + level * held) / header.leakage_power_unit
    print(f"inv_4 leakage at ff, !A and A: Liberty {tables['!A']:.4f} and {tables['A']:.4f} pW, "
          f"operating point I x V {by_hand['!A']:.4f} and {by_hand['A']:.4f} pW")

    for when in tables:
        assert by_hand[when] > 0
        assert tables[when] == pytest.approx(by_hand[when], rel=1e-3), when


@pytest.mark.parametrize("current", [0.0, -2e-12])
def test_leakage_that_reads_zero_or_negative_is_refused(characteriser_at, current):
    run = LeakageRun(characteriser_at("sg13g2_inv_4", "ff", 1))
    values = {"is0": 1e-12, "is1": 1e-12, "il0": 1e-12, "il1": current}
    with pytest.raises(spice.SpiceError, match="leakage of state 1 is"):
        run.leakage(values)
