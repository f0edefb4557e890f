import math
from pathlib import Path
from string import Template

import pytest

from lirac import spice
from lirac.cells.transition import EDGES, TransitionRun, spice_number

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = "sg13g2_inv_4"
EDGE = 1e-12
BANK = 100e-12

# R is megohms, not a few kilohms: the input has to ramp far slower than the loaded output, so
# that the output has swung, and its Miller charge has come through R, by the time the input
# is halfway. With 10 kOhm the output has not yet moved at t50 and the method reads about 25% low.
RESISTANCE = 3e6
SETTLE_TAUS = 10
LARGEST_CAPACITANCE = 20e-15

LEAKAGE_HOLD = 20e-9
ENERGY_SLEW = 0.0186


@pytest.fixture(scope="module")
def characteriser(inv_4_tt_in_cache):
    return inv_4_tt_in_cache


def render(name, characteriser, **fields):
    kit, corner = characteriser.kit, characteriser.corner
    return Template((CASES / f"second_{name}.sp").read_text()).substitute(
        cell=characteriser.name, corner=corner.name, models=kit.models, section=corner.section,
        cells=kit.cell_netlist, temp=spice_number(corner.temp), vdd=spice_number(corner.vdd),
        done=spice.DONE_MARK, **fields)


def simulate(name, characteriser, expect, **fields):
    run = spice.Run(render(name, characteriser, **fields), characteriser.kit, root=characteriser.spice_root,
                    expect=expect)
    return run.execute()


def ports(characteriser, nets):
    return " ".join(nets[port] for port in characteriser.kit.ports(characteriser.name))


def pwl(points):
    return " ".join(f"{spice_number(t)} {spice_number(v)}" for t, v in points)


def test_input_capacitance_matches_resistor_charging(characteriser):
    vdd = characteriser.corner.vdd
    unit = characteriser.header.capacitance_unit
    load = characteriser.index_2[len(characteriser.index_2) // 2]

    hold = SETTLE_TAUS * RESISTANCE * LARGEST_CAPACITANCE
    rise_at, fall_at = 20e-12, 20e-12 + hold
    wave = [(0, 0), (rise_at, 0), (rise_at + EDGE, vdd), (fall_at, vdd), (fall_at + EDGE, 0), (fall_at + hold, 0)]
    values = simulate(
        "capacitance", characteriser, ["t50r", "t50f"],
        resistance=spice_number(RESISTANCE), step_wave=pwl(wave),
        ports=ports(characteriser, {"Y": "out", "A": "in", "VDD": "vdd", "VSS": "0"}),
        load=spice_number(load * unit), stop=spice_number(fall_at + hold), half=spice_number(vdd / 2))

    second = [values[name] / (math.log(2) * RESISTANCE) * 1e15 for name in ("t50r", "t50f")]
    table = [value * unit * 1e15 for value in characteriser.capacitances["A"]]
    print(f"input capacitance rise, fall: table {table[0]:.3f}, {table[1]:.3f} fF; "
          f"RC t50 {second[0]:.3f}, {second[1]:.3f} fF")

    # A wrong factor of 2 is 50% or 100% off; the two definitions differ by a few percent here
    for ours, theirs in zip(table, second):
        assert 8 <= theirs <= 20
        assert ours == pytest.approx(theirs, rel=0.20)


def test_leakage_matches_transient_average(characteriser):
    vdd = characteriser.corner.vdd
    hold = LEAKAGE_HOLD
    wave = [(0, 0), (hold, 0), (hold + EDGE, vdd), (2 * hold, vdd)]

    # averages over the second half of each hold, long after the edge has settled
    values = simulate(
        "leakage", characteriser, ["plow", "phigh"],
        input_wave=pwl(wave), ports=ports(characteriser, {"Y": "out", "A": "in", "VDD": "vdd", "VSS": "0"}),
        stop=spice_number(2 * hold), low_from=spice_number(hold / 2), low_to=spice_number(hold),
        high_from=spice_number(1.5 * hold), high_to=spice_number(2 * hold))

    unit = characteriser.header.leakage_power_unit
    table = {leakage.when: leakage.value for leakage in characteriser.leakage_states}
    second = {"!A": values["plow"] / unit, "A": values["phigh"] / unit}
    print(f"leakage !A, A: .op {table['!A']:.3f}, {table['A']:.3f} pW; "
          f"transient average {second['!A']:.3f}, {second['A']:.3f} pW")

    # 5% holds the two analyses to each other and is far inside a factor of 2
    assert set(table) == set(second)
    for when in table:
        assert table[when] == pytest.approx(second[when], rel=0.05)


def test_energy_matches_bank_droop(characteriser):
    vdd = characteriser.corner.vdd
    header = characteriser.header
    loads = [characteriser.index_2[0], characteriser.index_2[-1]]
    plan = TransitionRun(characteriser, [(ENERGY_SLEW, load) for load in loads])
    state, = characteriser.states["A"]

    # the characteriser's input edges from the operating point, and each point's own window
    first = plan.points[0]
    stop = max(point.end for point in plan.points)
    sources = [f"v{edge} in_{edge} 0 pwl({first.wave(edge, vdd)})" for edge in EDGES]
    instances, measures, banks, expect = [], [], [], []
    for k, point in enumerate(plan.points):
        for edge in EDGES:
            name = f"{k}{edge[0]}"
            nets = {"Y": f"out{name}", "A": f"in_{edge}", "VDD": f"vdd{name}", "VSS": "0"}
            instances += [f"cbank{name} bank{name} 0 {spice_number(BANK)}", f"vsdd{name} bank{name} vdd{name} 0",
                          f"x{name} {ports(characteriser, nets)} {characteriser.name}",
                          f"cload{name} out{name} 0 {spice_number(point.load * header.capacitance_unit)}"]
            banks.append(f"v(bank{name})={spice_number(vdd)}")

            # droop read against VDD, so that the log keeps its digits
            measures += [f"let droop{name} = {spice_number(vdd)} - v(bank{name})",
                         f"meas tran da{name} find droop{name} at={spice_number(point.start)}",
                         f"meas tran db{name} find droop{name} at={spice_number(point.stop)}",
                         f"meas tran vz{name} find v(out{name}) at={spice_number(point.start)}",
                         f"meas tran vo{name} find v(out{name}) at={spice_number(point.stop)}"]
            expect += [f"da{name}", f"db{name}", f"vz{name}", f"vo{name}"]
    values = simulate(
        "energy", characteriser, expect, slew_ns=spice_number(ENERGY_SLEW * header.time_unit * 1e9),
        sources="\n".join(sources), instances="\n".join(instances), banks=" ".join(banks),
        stop=spice_number(stop), measures="\n".join(measures))

    # The bank sags under a large load, so the output ends below VDD: the load's own
    # charge is taken at the level it reached, and the rest is the cell's. The inverter's
    # output rises on the falling input.
    tables = {"rise": characteriser.power[state]["rise_power"], "fall": characteriser.power[state]["fall_power"]}
    i = tables["rise"].index_1.index(ENERGY_SLEW)
    for k, point in enumerate(plan.points):
        j = tables["rise"].index_2.index(point.load)
        farads = point.load * header.capacitance_unit
        second = {}
        for output, edge, held in (("rise", "fall", 0), ("fall", "rise", 1)):
            name = f"{k}{edge[0]}"
            charge = BANK * (values[f"db{name}"] - values[f"da{name}"])
            leakage = characteriser.supply_current(state, held) * point.window
            swing = values[f"vo{name}"] - values[f"vz{name}"] if output == "rise" else 0.0
            second[output] = vdd * (charge - farads * swing - leakage) * 1e15
        table = {output: tables[output].values[i, j] * header.energy_unit * 1e15 for output in tables}
        print(f"internal energy at slew {ENERGY_SLEW} load {point.load}: rise table {table['rise']:.3f} fJ, "
              f"bank droop {second['rise']:.3f} fJ; fall table {table['fall']:.3f} fJ, "
              f"bank droop {second['fall']:.3f} fJ")

        # 15% is wider than the spread of the two numerics and well inside a factor of 2
        for output in tables:
            assert table[output] == pytest.approx(second[output], rel=0.15), output
