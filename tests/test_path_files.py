import dataclasses
import json
import re

import pytest

from lirac.cells import waveform
from lirac.kit import Kit
from lirac.paths import generate, runs, timing
from lirac.paths.simulate import LEAD_TIME, PathRun
from lirac.wire import elmore
from path_cases import three_stages

CELLS = ("sg13g2_inv_4", "sg13g2_nand3_1", "sg13g2_xor2_1")

# wire C of three_stages() by hand, in farads: Metal2 100 um, Metal3 300 um, Metal4 60 um
HAND_WIRE = {"n1": 0.169e-15 * 100, "n2": 0.183e-15 * 300, "out": 0.166e-15 * 60}

# by hand, in seconds: longest delay, slowest and quickest slew
ESTIMATE = (0.5e-9, 0.2e-9, 0.03e-9)

OTHER_THRESHOLDS = dict(input_rise=0.4, input_fall=0.6, output_rise=0.45, output_fall=0.55,
                        slew_lower_rise=0.1, slew_upper_rise=0.9, slew_lower_fall=0.15, slew_upper_fall=0.85)


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def path():
    return three_stages()


@pytest.fixture(scope="module")
def pins(kit):
    return runs.PinCapacitance(kit, "tt", CELLS)


@pytest.fixture(scope="module")
def files(kit, path, pins):
    return runs.path_files(path, kit.header("tt"), pins.of(path), "hand3 for the tests")


def spef_totals(text, unit=1e-12):
    """*D_NET totals in farads, by net; the SPEF is written in the header's C unit of 1 pF."""
    return {name: float(total) * unit for name, total in re.findall(r"^\*D_NET (\S+) (\S+)$", text, re.M)}


def deck_capacitors(deck):
    return {words[0]: float(words[3]) for words in map(str.split, deck.splitlines())
            if words and words[0].startswith(("c_", "cload"))}


def path_run(kit, path, files, header, root, first="rise"):
    return PathRun(path, files.trees, kit, corner=kit.corner("tt"), header=header,
                   estimate=ESTIMATE, first=first, spice_root=str(root))


def input_wave(deck):
    """The pwl of in as (time, volts) pairs."""
    [words] = re.findall(r"^vinput in 0 pwl\((.*)\)$", deck, re.M)
    numbers = [float(word) for word in words.split()]
    return list(zip(numbers[::2], numbers[1::2]))


# R2: the same wire C in the SPEF and the deck

def test_spef_holds_the_wire_capacitance(kit, files):
    unit = kit.header("tt").capacitance_unit
    totals = spef_totals(files.spef, unit)

    assert unit == 1e-12
    assert "*C_UNIT 1 PF" in files.spef.splitlines()
    assert totals == pytest.approx(HAND_WIRE, rel=1e-5)
    assert sum(totals.values()) == pytest.approx(sum(HAND_WIRE.values()), rel=1e-5)
    assert sum(totals.values()) == pytest.approx(sum(tree.wire_capacitance for tree in files.trees), rel=1e-5)


def test_spef_ladder_by_hand(files):
    # n1 is 100 um of Metal2 in two sections: 16.9 fF, 4.225 fF at each end and 8.45 fF between
    block = files.spef.split("*D_NET n1 ")[1].split("*END")[0]
    capacitors = re.findall(r"^\d+ (\S+) (\S+)$", block.split("*CAP")[1].split("*RES")[0], re.M)

    assert block.splitlines()[0] == "0.0169"
    assert [(node, float(value)) for node, value in capacitors] == [
        ("u0:Y", 0.004225), ("n1:1", 0.00845), ("u1:A", 0.004225)]
    assert re.findall(r"^\d+ \S+ \S+ (\S+)$", block.split("*RES")[1], re.M) == ["126.75", "126.75"]


def test_no_pin_capacitance_in_spef_or_deck(kit, path, files, tmp_path):
    # the trees do carry pin C, so leaving it out is a real check
    assert sum(tree.pin_capacitance for tree in files.trees) > 20e-15

    capacitors = deck_capacitors(path_run(kit, path, files, kit.header("tt"), tmp_path).deck)
    wire = sum(value for name, value in capacitors.items() if name.startswith("c_"))

    assert wire == pytest.approx(sum(spef_totals(files.spef).values()), rel=1e-5)
    assert wire == pytest.approx(sum(HAND_WIRE.values()), rel=1e-5)
    assert capacitors["cload"] == pytest.approx(path.load * 1e-12)


# Thresholds from the header

def test_deck_measures_follow_the_header(kit, path, files, tmp_path):
    header = dataclasses.replace(kit.header("tt"), **OTHER_THRESHOLDS)
    vdd = kit.corner("tt").vdd
    deck = path_run(kit, path, files, header, tmp_path).deck

    outputs = {f"{stage.instance}/{stage.output}" for stage in path.stages}
    loads = [f"{instance}/A" for instance, _ in path.loads()]
    inputs = {f"{stage.instance}/{stage.pin}" for stage in path.stages} | set(loads)
    points = path.pins() + loads
    ports = {
        "rise": {header.input_rise * vdd, header.output_rise * vdd},
        "fall": {header.input_fall * vdd, header.output_fall * vdd},
    }
    crossings = re.findall(r"^meas tran t(\d+)[rf] when v\(\S+\)=(\S+) (rise|fall)=1$", deck, re.M)
    assert len(crossings) == 2 * len(points) and loads
    for k, value, edge in crossings:
        pin = points[int(k)]
        if pin in outputs:
            expected = {getattr(header, f"output_{edge}") * vdd}
        elif pin in inputs:
            expected = {getattr(header, f"input_{edge}") * vdd}
        else:
            expected = ports[edge]
        assert min(abs(float(value) - level) for level in expected) < 1e-9, (pin, edge, value)

    slews = re.findall(r"^meas tran s\d+([rf]) trig v\(\S+\) val=(\S+) \w+=1 targ v\(\S+\) val=(\S+) \w+=1$",
                       deck, re.M)
    assert len(slews) == 2 * len(points)
    for edge, trigger, target in slews:
        expected = ((header.slew_lower_rise, header.slew_upper_rise) if edge == "r"
                    else (header.slew_upper_fall, header.slew_lower_fall))
        assert (float(trigger), float(target)) == pytest.approx(tuple(fraction * vdd for fraction in expected))


# Each edge of in from its own operating point

def flat(points):
    return [value for point in points for value in point]


@pytest.mark.parametrize("first, before, after", [("rise", 0, 1), ("fall", 1, 0)])
def test_each_run_starts_from_its_first_edge(kit, path, files, tmp_path, first, before, after):
    vdd = kit.corner("tt").vdd
    before, after = before * vdd, after * vdd
    run = path_run(kit, path, files, kit.header("tt"), tmp_path, first)
    wave = input_wave(run.deck)

    assert run.deck.splitlines()[0].startswith(f"* lirac path run: hand3, corner tt, in makes its {first} first")
    # in holds its level, makes the first edge of the driver waveform, holds the other level, and comes back
    back = "fall" if first == "rise" else "rise"
    count = len(run.edges[first]) - 1
    assert wave[0] == (0.0, before)
    assert wave[1] == pytest.approx((LEAD_TIME, before))
    assert flat(wave[2:2 + count]) == pytest.approx(flat((LEAD_TIME + time, before + share * (after - before))
                                                         for time, share in run.edges[first][1:]))
    assert wave[1 + count] == pytest.approx((LEAD_TIME + run.edges[first][-1][0], after))
    assert wave[2 + count] == pytest.approx((run.middle, after))
    assert flat(wave[3 + count:-1]) == pytest.approx(flat((run.middle + time, after + share * (before - after))
                                                          for time, share in run.edges[back][1:]))
    assert wave[-2][1] == before and wave[-1] == pytest.approx((run.stop, before))

    # 20 to 80% of the swing in the SDC's transition at the kit's thresholds
    rising = run.edges["rise"]
    assert waveform.time_at(rising, 0.8) - waveform.time_at(rising, 0.2) == pytest.approx(path.input_slew * 1e-9)

    assert not re.search(r"^\.tran .*\buic\b", run.deck, re.M | re.I)

    # both runs measure every pin each way
    measured = set(re.findall(r"^meas tran t(\d+)([rf]) when v\(\S+\)=\S+ (?:rise|fall)=1$", run.deck, re.M))
    slews = set(re.findall(r"^meas tran s(\d+)([rf]) trig ", run.deck, re.M))
    expected = {(str(k), edge) for k in range(len(run.points)) for edge in "rf"}
    assert measured == expected and slews == expected


def test_the_two_runs_are_kept_apart(kit, path, files, tmp_path):
    rising, falling = (path_run(kit, path, files, kit.header("tt"), tmp_path, first) for first in ("rise", "fall"))
    assert (rising.name, falling.name) == ("hand3.rise", "hand3.fall")
    assert rising.run.key != falling.run.key
    assert (rising.window, rising.stop, rising.cost) == (falling.window, falling.stop, falling.cost)


# OpenSTA reads the files

def test_opensta_reads_the_files_without_warning(kit, path, files, pins, tmp_path):
    run = timing.StaRun([kit.shipped_path("tt")], files.verilog, files.spef, files.sdc, path.name,
                        root=tmp_path)
    run.execute()
    report = timing.read_path(run.report(timing.GATED, "rise"), path.pins())
    assert report["out"][0] > 0

    # OpenSTA adds each sink's pin C to the SPEF wire C itself, so a driver's load counts it once
    loads = {f"{net.driver.instance}/{net.driver.pin}": net for net in path.nets}
    wire = spef_totals(files.spef)
    capacitance = pins.of(path)
    for point in json.loads(run.report(timing.GATED, "rise"))["checks"][0]["source_path"]:
        if point["pin"] in loads:
            net = loads[point["pin"]]
            expected = wire[net.name] + sum(capacitance(tap) for tap in net.sinks)
            assert point["capacitance"] == pytest.approx(expected, rel=1e-3), point["pin"]


def test_opensta_wire_delays_are_the_path_report_s(kit, path, files, pins, tmp_path):
    """report_edges gives every sink's wire delay; on the path it is the report's arrival step, and
    with dmp_ceff_elmore it is near our Elmore delay with the Liberty pins."""
    run = timing.StaRun([kit.shipped_path("tt")], files.verilog, files.spef, files.sdc, path.name,
                        root=tmp_path)
    run.execute()
    wires = timing.read_wires(run.wires(), kit.header("tt").time_unit)
    expected = {(f"{net.driver.instance}/{net.driver.pin}", f"{tap.instance}/{tap.pin}" if tap.instance else tap.pin)
                for net in path.nets for tap in net.sinks}
    assert set(wires) == expected

    pins_on_path = path.pins()
    for edge in timing.EDGES:
        report = timing.read_path(run.report(timing.GATED, edge), pins_on_path)
        edges = generate.pin_edges(path, edge)
        for k in range(2, len(pins_on_path) - 1, 2):
            driver, sink = pins_on_path[k], pins_on_path[k + 1]
            step = report[sink][0] - report[driver][0]
            # the JSON holds four significant digits
            assert wires[(driver, sink)][edges[k]] == pytest.approx(step, abs=0.06e-12), (edge, driver, sink)

    for net, tree in zip(path.nets, files.trees):
        driver = f"{net.driver.instance}/{net.driver.pin}"
        for name, delay in elmore.sink_delays(tree).items():
            for edge in timing.EDGES:
                assert wires[(driver, name)][edge] == pytest.approx(delay, rel=0.1), (driver, name, edge)
