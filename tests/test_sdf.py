import math
import re

import pytest

from lirac.formats import sdf
from lirac.kit import Kit
from lirac.paths import timing
from lirac.paths.runs import PinCapacitance, path_files, sdf_run, sta_run
from lirac.paths.generate import Path as TimingPath
from lirac.paths.timing import StaError
from lirac.wire import exact, reduce
from path_cases import METAL2, net, stage, three_stages

CELLS = ("sg13g2_inv_4", "sg13g2_nand3_1", "sg13g2_xor2_1")
ENTRY = re.compile(r"^\s*\(INTERCONNECT (\S+) (\S+) \((\S+):(\S+):(\S+)\) \((\S+):(\S+):(\S+)\)\)$", re.M)


@pytest.fixture(scope="module")
def kit():
    return Kit()


def read_sdf(text):
    """{(driver, sink): seconds} of a written SDF, whose rise and fall, min, typ and max must agree."""
    assert re.search(r"^ \(TIMESCALE 1ns\)$", text, re.M)
    found = {}
    for match in ENTRY.finditer(text):
        values = set(match.groups()[2:])
        assert len(values) == 1, match.group(0)
        found[match.group(1), match.group(2)] = float(values.pop()) * 1e-9
    return found


def one_ladder():
    """inv_4 into 100 um of Metal2 to out: two sections of 126.75 ohm and 16.9 fF."""
    stages = (stage(0, "sg13g2_inv_4", "A", "Y"),)
    return TimingPath("ladder", stages, (net(stages, 0, METAL2, 100.0),), input_slew=0.1, load=0.002)


def rounding(seconds):
    """Half a unit in the last of the four significant digits of OpenSTA's JSON."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(seconds))) - 3) if seconds else 0.0


# R2: the sink pin's capacitance counted once

def test_ladder_entry_by_hand(kit):
    path = one_ladder()
    trees = [path.nets[0].tree(lambda tap: 2e-15)]
    found = read_sdf(sdf.write_path(path, trees, kit.header("tt"), "ladder for the tests"))

    # 4.225 fF at the driver, 8.45 fF between the sections, 4.225 fF and the 2 fF pin at the end
    hand = 126.75 * (8.45e-15 + 4.225e-15 + 2e-15) + 126.75 * (4.225e-15 + 2e-15)
    assert found == {("u0/Y", "out"): pytest.approx(hand, rel=1e-5)}


def test_every_sink_has_an_entry(kit):
    path = three_stages()
    capacitance = PinCapacitance(kit, "tt", CELLS).of(path)
    files = path_files(path, kit.header("tt"), capacitance, "hand3 for the tests")

    assert set(read_sdf(files.sdf)) == {("u0/Y", "u1/A"), ("u1/Y", "u2/B"), ("u1/Y", "l1_0/A"), ("u1/Y", "l1_1/A"),
                                        ("u2/X", "out")}
    assert files.sdf.startswith("// hand3 for the tests\n(DELAYFILE\n")


def test_unknown_time_unit_is_refused():
    with pytest.raises(sdf.SdfWriteError, match="time scale"):
        sdf.timescale(2e-9)


# OpenSTA's SDF run

@pytest.fixture(scope="module")
def timed(kit, tmp_path_factory):
    """The SDF run and the gated run of three_stages() at tt, in run folders of their own."""
    path = three_stages()
    capacitance = PinCapacitance(kit, "tt", CELLS).of(path)
    files = path_files(path, kit.header("tt"), capacitance, "hand3 for the tests")
    root = tmp_path_factory.mktemp("sta")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr("lirac.paths.runs.BUILD_STA", root)
        runs = [sdf_run(path, files, [kit.shipped_path("tt")]),
                sta_run(path, files, [kit.shipped_path("tt")]),
                sdf_run(path, files, [kit.shipped_path("tt")], files.d2m_sdf)]
    timing.run_all(runs, jobs=2)
    return path, files, runs


@pytest.mark.parametrize("edge", timing.EDGES)
def test_sdf_run_takes_the_sdf_wire_delays(timed, edge):
    path, files, (sdf_timed, gated, _) = timed
    entries = read_sdf(files.sdf)
    arrival = {pin: value[0] for pin, value in timing.read_path(sdf_timed.report(timing.GATED, edge), path.pins()).items()}
    spef = {pin: value[0] for pin, value in timing.read_path(gated.report(timing.GATED, edge), path.pins()).items()}

    assert (sdf_timed.folder / "path.sdf").read_text() == files.sdf
    checked = moved = 0
    for (driver, sink), delay in entries.items():
        if sink not in arrival:
            continue
        checked += 1
        step = arrival[sink] - arrival[driver]
        assert abs(step - delay) <= rounding(arrival[sink]) + rounding(arrival[driver]), (driver, sink, step, delay)
        moved += abs((spef[sink] - spef[driver]) - delay) > rounding(spef[sink]) + rounding(spef[driver])
    assert checked == 3
    assert moved, "the gated run's wire delays equal the SDF's, so the test cannot tell the runs apart"


def test_sdf_with_a_pin_opensta_does_not_know_fails(kit, tmp_path):
    path = three_stages()
    capacitance = PinCapacitance(kit, "tt", CELLS).of(path)
    files = path_files(path, kit.header("tt"), capacitance, "hand3 for the tests")
    wrong = files.sdf.replace("u2/X out", "u2/X hand3/out")
    run = timing.StaRun([kit.shipped_path("tt")], files.verilog, files.spef, files.sdc, path.name, root=tmp_path,
                        extra={"path.sdf": wrong}, environment={"LIRAC_SDF": "path.sdf"})

    with pytest.raises(StaError, match="pin hand3/out not found"):
        run.execute()


# The exact solver's first moment

def test_entries_equal_the_exact_first_moment(kit):
    path = three_stages()
    capacitance = PinCapacitance(kit, "tt", CELLS).of(path)
    files = path_files(path, kit.header("tt"), capacitance, "hand3 for the tests")
    entries = read_sdf(files.sdf)

    checked = 0
    for this, tree in zip(path.nets, files.trees):
        solved = exact.solve(tree, pins=True)
        for node, sink in tree.sinks.items():
            mu1, _ = solved.moments(node)
            assert entries[sdf.pin_name(this.driver), sink.name] == pytest.approx(mu1, rel=1e-5), sink.name
            checked += 1
    assert checked == 5


# D2M

def test_d2m_entry_by_hand(kit):
    path = one_ladder()
    trees = [path.nets[0].tree(lambda tap: 2e-15)]
    found = read_sdf(sdf.write_path(path, trees, kit.header("tt"), "ladder for the tests", reduce.sink_d2m))

    # the middle node (8.45 fF) and the end (4.225 fF and the 2 fF pin), each behind 126.75 ohm
    r, middle, end = 126.75, 8.45e-15, 6.225e-15
    mu1 = [r * (middle + end), r * (middle + 2 * end)]
    mu2 = 2 * (r * middle * mu1[0] + 2 * r * end * mu1[1])
    hand = math.log(2) * mu1[1] ** 2 / math.sqrt(mu2 / 2)
    assert found == {("u0/Y", "out"): pytest.approx(hand, rel=1e-5)}
    assert hand < read_sdf(sdf.write_path(path, trees, kit.header("tt"), "ladder"))[("u0/Y", "out")]


@pytest.mark.parametrize("edge", timing.EDGES)
def test_d2m_run_takes_the_d2m_wire_delays(timed, edge):
    path, files, (_, _, d2m_timed) = timed
    entries = read_sdf(files.d2m_sdf)
    arrival = {pin: value[0] for pin, value in timing.read_path(d2m_timed.report(timing.GATED, edge), path.pins()).items()}

    assert entries != read_sdf(files.sdf)
    checked = 0
    for (driver, sink), delay in entries.items():
        if sink in arrival:
            checked += 1
            step = arrival[sink] - arrival[driver]
            assert abs(step - delay) <= rounding(arrival[sink]) + rounding(arrival[driver]), (driver, sink, step, delay)
    assert checked == 3
