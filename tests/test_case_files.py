import dataclasses
import os
import re

import networkx as nx
import pytest

from lirac import cli
from lirac.kit import Kit
from lirac.load import LOAD_CELL, LOAD_PIN
from lirac.paths import correlate, figures, playback, runs, timing
from lirac.paths.generate import GenerationError, Tap, read_case
from lirac.study import StudyError, read_study
from path_cases import RELEASE, ROOT
from path_n5 import N5_CASE, n5_path

R6 = ROOT / "tests/cases/r6_buf8_metal2_2000um.toml"
CASES = ("tests/cases/r6_buf8_metal2_2000um.toml", "tests/cases/n5_a21oi_xor2_nand3.toml",
         "tests/cases/w1_a21oi2_metal2_1500um.toml", "tests/cases/w3_a21oi2_metal2_1500um.toml")

GOOD = """\
corner = "tt"
input_slew = 0.1
load = 0.01

[[stage]]
cell = "sg13g2_nand3_1"
pin = "A"

[[stage]]
cell = "sg13g2_xor2_1"
pin = "B"
sides = { A = 1 }

[[net]]
layer = "Metal3"
length_um = 300

[[net]]
layer = "Metal4"
length_um = 60
"""


@pytest.fixture(scope="module")
def study():
    return read_study(os.path.relpath(RELEASE))


@pytest.fixture(scope="module")
def functions(study):
    return runs.cell_functions(Kit(), study.corners[0], study.cells)


def write(folder, text, name="hand.toml"):
    path = folder / name
    path.write_text(text)
    return path


def test_hand_case_reads(tmp_path, study, functions):
    case = read_case(write(tmp_path, GOOD), study, functions)

    assert case.corners == ("tt",)
    assert case.path.name == "hand"
    assert [(stage.cell, stage.pin, stage.sides, stage.sense) for stage in case.path.stages] == [
        ("sg13g2_nand3_1", "A", (("B", 1), ("C", 1)), "negative_unate"),
        ("sg13g2_xor2_1", "B", (("A", 1),), "negative_unate")]
    assert [(net.name, net.layer.name, net.length_um) for net in case.path.nets] == [("n1", "Metal3", 300.0),
                                                                                     ("out", "Metal4", 60.0)]
    assert case.path.pins() == ["in", "u0/A", "u0/Y", "u1/B", "u1/X", "out"]


def test_r6_case_reads(study, functions):
    case = read_case(R6, study, functions)
    tree = case.path.nets[0].tree(lambda tap: 0.0)

    assert case.corners == ("ss", "ff")
    assert [(stage.cell, stage.pin, stage.sides) for stage in case.path.stages] == [
        ("sg13g2_buf_8", "A", ()), ("sg13g2_xor2_1", "A", (("B", 0),))]
    assert tree.resistance == pytest.approx(5070.0)
    assert tree.wire_capacitance == pytest.approx(338e-15)


def test_n5_case_reads_at_every_corner(study, functions):
    case = read_case(N5_CASE, study, functions)

    assert case.corners == ("tt", "ss", "ff")
    assert case.path.name == "n5_a21oi_xor2_nand3"
    assert [(stage.cell, stage.pin, stage.sides) for stage in case.path.stages] == [
        ("sg13g2_a21oi_2", "B1", (("A1", 0), ("A2", 0))), ("sg13g2_xor2_1", "B", (("A", 0),)),
        ("sg13g2_nand3_1", "A", (("B", 1), ("C", 1))), ("sg13g2_a21oi_2", "A1", (("A2", 1), ("B1", 0))),
        ("sg13g2_a21oi_2", "B1", (("A1", 0), ("A2", 0)))]
    assert [net.branched for net in case.path.nets] == [False, True, False, False, False]
    assert case.path.loads() == [("l1_0", "n2")]
    assert case.slews == ("u0/Y", "u1/X")


def test_n5_branched_net_by_hand(study, functions):
    net = read_case(N5_CASE, study, functions).path.nets[1]
    pins = {"u2": 1e-15, "l1_0": 2e-15}
    tree = net.tree(lambda tap: pins[tap.instance])

    # 400 um of Metal2 shared 1.0 : 0.8 : 1.2, so a 133.3 um trunk and branches of 106.7 and 160 um
    assert net.sinks == (Tap("u2", "A", "sg13g2_nand3_1"), Tap("l1_0", LOAD_PIN, LOAD_CELL))
    assert net.shares == (1.0, 0.8, 1.2) and net.taps == ()
    assert tree.resistance == pytest.approx(1014.0)
    assert tree.wire_capacitance == pytest.approx(67.6e-15)
    assert tree.pin_capacitance == pytest.approx(3e-15)
    to_sink = {}
    for node, sink in tree.sinks.items():
        route = nx.shortest_path(tree.graph, tree.root, node)
        to_sink[sink.name] = sum(tree.graph.edges[a, b]["resistance"] for a, b in zip(route, route[1:]))
    assert to_sink == {"u2/A": pytest.approx(608.4), "l1_0/A": pytest.approx(743.6)}


def test_n5_case_is_the_n5_path(study, functions):
    assert read_case(N5_CASE, study, functions).path == n5_path("n5_a21oi_xor2_nand3")


def test_release_cases_are_legal(study):
    cases = correlate.read_cases(study, Kit())
    assert [(case.path.name, case.corners) for case in cases] == [("r6_buf8_metal2_2000um", ("ss", "ff")),
                                                                  ("n5_a21oi_xor2_nand3", ("tt", "ss", "ff")),
                                                                  ("w1_a21oi2_metal2_1500um", ("tt", "ss", "ff")),
                                                                  ("w3_a21oi2_metal2_1500um", ("tt", "ss", "ff"))]


def test_release_study_names_the_cases(study):
    assert study.paths.cases == CASES


def edge_result(path, edge, ngspice, error_pct):
    sta = {name: ngspice * (1 + error_pct / 100) for name in figures.RUN_NAMES.values()}
    pins = path.pins()
    stages = [(pin, k * ngspice / len(pins), k * ngspice / len(pins), 5e-11, 5e-11) for k, pin in enumerate(pins)]
    return figures.EdgeResult(edge, ngspice, sta, {runs.OWN: stages, runs.KIT: stages})


@pytest.mark.parametrize("errors", [(4.0, -7.0), (-7.0, 4.0)], ids=["larger_last", "larger_first"])
def test_case_figure_is_the_worst_case_edge(study, functions, errors):
    cases = [read_case(R6, study, functions), read_case(N5_CASE, study, functions)]
    results = []
    for case, error in zip(cases, errors):
        result = figures.PathResult(case.path)
        for edge in timing.EDGES:
            result.edges[edge] = edge_result(case.path, edge, 1e-9, error if edge == "fall" else 1.0)
        results.append(result)
    assert correlate.case_figures(results) == {"case_path_error_pct": pytest.approx(-7.0)}


def test_case_figure_of_no_case_is_none():
    assert correlate.case_figures([]) == {"case_path_error_pct": None}


def test_cases_run_at_each_of_their_corners(monkeypatch, tmp_path, study, functions, capsys):
    cases = [read_case(R6, study, functions), read_case(N5_CASE, study, functions)]
    calls = []

    def correlate_corner(study, kit, corner, paths, jobs, out, cost):
        calls.append((corner, [path.name for path in paths]))
        results = []
        for path in paths:
            result = figures.PathResult(path)
            for edge in timing.EDGES:
                result.edges[edge] = edge_result(path, edge, 1e-9 if corner == "tt" else 2e-9, 5.0)
            # the R6 net's pi played back 10% slow at the driver, beyond 5% or 2 ps
            result.playback = [playback.Row(corner, path.name, "u0", "sg13g2_buf_8", "n1", "rise", 133.0,
                                            146.3 if path.name.startswith("r6") else 133.0, 100.0, 100.0)]
            results.append(result)
        return results

    monkeypatch.setattr(correlate, "correlate_corner", correlate_corner)
    found, kit_misses, slew_misses, played, by_corner = correlate.run_cases(study, None, cases,
                                                                            out=tmp_path / "cases")

    assert calls == [("tt", ["n5_a21oi_xor2_nand3"]), ("ss", ["r6_buf8_metal2_2000um", "n5_a21oi_xor2_nand3"]),
                     ("ff", ["r6_buf8_metal2_2000um", "n5_a21oi_xor2_nand3"])]
    assert list(found) == ["r6_buf8_metal2_2000um", "n5_a21oi_xor2_nand3"]
    n5 = found["n5_a21oi_xor2_nand3"]
    assert n5["file"] == str(N5_CASE)
    assert n5["stages"].startswith("a21oi_2 B1 (A1=0,A2=0), xor2_1 B (A=0)")
    assert list(n5["corners"]) == ["tt", "ss", "ff"]
    assert n5["corners"]["ss"]["edges"]["fall"]["ngspice_ns"] == pytest.approx(2.0)
    assert n5["corners"]["tt"]["edges"]["rise"]["path_error_pct"] == pytest.approx(5.0)
    assert list(found["r6_buf8_metal2_2000um"]["corners"]) == ["ss", "ff"]
    assert kit_misses == [] and slew_misses == []
    assert by_corner == {corner: {"case_path_error_pct": pytest.approx(5.0)} for corner in ("tt", "ss", "ff")}
    assert played == [f"r6_buf8_metal2_2000um/n1 {corner} (u0 buf_8): input rise: delay +10.00% (146.30 ps "
                      "against 133.00 ps); beyond 5% or 2 ps" for corner in ("ss", "ff")]

    # lirac paths prints a line for every case, corner and edge
    report = {"run_id": "r", "paths": 0, "figures": {}, "seconds": 0.0, "misses": [], "kit_misses": [],
              "kit_slew_misses": [], "sdf_misses": [], "pi_misses": [], "pi_playback_misses": [], "untimed": {},
              "sweep_cut": [], "sweep_untimed": {},
              "cases": found,
              "cost": {"ngspice_runs": 0, "ngspice_simulated": 0, "sta_runs": 0, "sta_run_fresh": 0}}
    monkeypatch.setattr(correlate, "run_study", lambda *arguments, **options: report)
    assert cli.main(["paths", os.path.relpath(RELEASE)]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("case ")]
    assert [" ".join(line.split()[1:4]) for line in printed] == [
        "r6_buf8_metal2_2000um ss input", "r6_buf8_metal2_2000um ss input",
        "r6_buf8_metal2_2000um ff input", "r6_buf8_metal2_2000um ff input",
        "n5_a21oi_xor2_nand3 tt input", "n5_a21oi_xor2_nand3 tt input",
        "n5_a21oi_xor2_nand3 ss input", "n5_a21oi_xor2_nand3 ss input",
        "n5_a21oi_xor2_nand3 ff input", "n5_a21oi_xor2_nand3 ff input"]
    assert printed[4].startswith("case n5_a21oi_xor2_nand3 tt input rise: ngspice 1.0000 ns, path_error_pct = ")


def test_missing_case_file_is_refused(tmp_path, study, functions):
    with pytest.raises(GenerationError, match="cannot be read"):
        read_case(tmp_path / "absent.toml", study, functions)


@pytest.mark.parametrize("old, new, message", [
    ('length_um = 60\n', 'length_um = 60\n[[net\n', "cannot be read"),
    ('corner = "tt"', 'corner = "xx"', "corner 'xx' is not one of the study's tt, ss, ff"),
    ("input_slew = 0.1\n", "", "input_slew"),
    ("load = 0.01", "load = -0.01", "load must be a number above zero"),
    ('pin = "A"\n', 'pin = "Y"\n', "no input pin 'Y'"),
    ("sides = { A = 1 }", "", "sides of sg13g2_xor2_1 B must be one of"),
    ("sides = { A = 1 }", "sides = { A = 2 }", "sides of sg13g2_xor2_1 B"),
    ('layer = "Metal4"', 'layer = "Metal9"', "layer 'Metal9'"),
    ("length_um = 60", "length = 60", "unknown keys length"),
    ("[[net]]\nlayer = \"Metal4\"\nlength_um = 60\n", "", "1 nets for 2 stages"),
    ("corner", "seed = 1\ncorner", "unknown keys seed"),
])
def test_garbled_case_is_refused(tmp_path, study, functions, old, new, message):
    assert old in GOOD
    file = write(tmp_path, GOOD.replace(old, new, 1))
    with pytest.raises(GenerationError, match=message) as refused:
        read_case(file, study, functions)
    assert str(refused.value).startswith(f"{file}: ")


@pytest.mark.parametrize("old, new, message", [
    ('corner = "tt"', 'corners = ["tt", "ss"]\ncorner = "tt"', "exactly one of corner and corners"),
    ('corner = "tt"\n', "", "exactly one of corner and corners"),
    ('corner = "tt"', "corners = []", "corners must be a list"),
    ('corner = "tt"', 'corners = "tt"', "corners must be a list"),
    ('corner = "tt"', 'corners = ["tt", "nokit"]', "corner 'nokit' is not one of the study's tt, ss, ff"),
    ('corner = "tt"', 'corners = ["ss", "tt", "ss"]', "corner 'ss' is listed twice"),
])
def test_bad_corners_are_refused(tmp_path, study, functions, old, new, message):
    assert old in GOOD
    file = write(tmp_path, GOOD.replace(old, new, 1))
    with pytest.raises(GenerationError, match=message) as refused:
        read_case(file, study, functions)
    assert str(refused.value).startswith(f"{file}: ")


@pytest.mark.parametrize("slews", ['slews = ["u0/A"]', 'slews = ["u2/Y"]', 'slews = "u0/Y"',
                                   'slews = ["u0/Y", "u0/Y"]'])
def test_bad_slews_are_refused(tmp_path, study, functions, slews):
    file = write(tmp_path, GOOD.replace("load = 0.01\n", f"load = 0.01\n{slews}\n", 1))
    with pytest.raises(GenerationError, match="slews must list cell outputs of the path once each") as refused:
        read_case(file, study, functions)
    assert str(refused.value).startswith(f"{file}: ")


def test_case_with_two_corners_reads(tmp_path, study, functions):
    case = read_case(write(tmp_path, GOOD.replace('corner = "tt"', 'corners = ["ss", "tt"]')), study, functions)
    assert case.corners == ("ss", "tt")


BRANCHED = "length_um = 300\n"


@pytest.mark.parametrize("branches, sinks, taps", [
    ("shares = [1, 1, 1]", 2, ()),
    ("shares = [1, 1, 1, 1]\ntaps = [2]", 3, (2,)),
    ("shares = [0.5, 1, 1.5, 1, 2]\ntaps = [1, 3]", 4, (1, 3)),
])
def test_branched_net_names_its_load_inverters(tmp_path, study, functions, branches, sinks, taps):
    case = read_case(write(tmp_path, GOOD.replace(BRANCHED, BRANCHED + branches + "\n")), study, functions)
    net = case.path.nets[0]
    assert [tap.instance for tap in net.sinks] == ["u1"] + [f"l0_{j}" for j in range(sinks - 1)]
    assert net.taps == taps
    assert len(net.tree(lambda tap: 1e-15).sinks) == sinks


def test_last_net_may_be_branched(tmp_path, study, functions):
    text = GOOD + "shares = [1, 2, 1]\n"
    net = read_case(write(tmp_path, text), study, functions).path.nets[-1]
    assert [(tap.instance, tap.pin) for tap in net.sinks] == [("", "out"), ("l1_0", LOAD_PIN)]
    assert net.tree(lambda tap: 1e-15).wire_capacitance == pytest.approx(0.166e-15 * 60)


@pytest.mark.parametrize("branches, message", [
    ("shares = [1, 1]", "shares must list the trunk and 2 to 4 branches"),
    ("shares = [1, 1, 1, 1, 1, 1]\ntaps = [0, 0, 0]", "shares must list the trunk and 2 to 4 branches"),
    ("shares = []", "shares must list the trunk and 2 to 4 branches"),
    ("shares = 1.0", "shares must list the trunk and 2 to 4 branches"),
    ("shares = [1, 0, 1]", "every share must be a number above zero, not 0"),
    ("shares = [1, -0.5, 1]", "every share must be a number above zero, not -0.5"),
    ('shares = [1, "1", 1]', "every share must be a number above zero"),
    ("shares = [1, 1, 1]\ntaps = [0]", "3 shares need 0 taps"),
    ("shares = [1, 1, 1, 1]", "4 shares need 1 taps"),
    ("shares = [1, 1, 1, 1, 1]\ntaps = [0]", "5 shares need 2 taps"),
    ("shares = [1, 1, 1, 1]\ntaps = [3]", "tap 1 must be a whole number from 0 to 2, not 3"),
    ("shares = [1, 1, 1, 1]\ntaps = [-1]", "tap 1 must be a whole number from 0 to 2, not -1"),
    ("shares = [1, 1, 1, 1, 1]\ntaps = [0, 4]", "tap 2 must be a whole number from 0 to 3, not 4"),
    ("shares = [1, 1, 1, 1]\ntaps = [0.5]", "tap 1 must be a whole number"),
    ("taps = [0]", "taps are given without shares"),
])
def test_bad_branches_are_refused(tmp_path, study, functions, branches, message):
    file = write(tmp_path, GOOD.replace(BRANCHED, BRANCHED + branches + "\n"))
    with pytest.raises(GenerationError, match=re.escape(f"{file}: net 1 (n1): ") + message):
        read_case(file, study, functions)


def test_bad_case_is_refused_before_any_run(tmp_path, monkeypatch, study):
    bad = write(tmp_path, GOOD.replace(BRANCHED, BRANCHED + "shares = [1, 0, 1]\n"))
    both = dataclasses.replace(study, paths=dataclasses.replace(study.paths, cases=(str(N5_CASE), str(bad))))
    monkeypatch.setattr(correlate, "Legality", lambda *arguments: pytest.fail("a case was timed"))
    with pytest.raises(GenerationError, match=re.escape(f"{bad}: net 1 (n1): ")):
        correlate.read_cases(both, Kit())


def test_study_cases_must_be_a_list(tmp_path):
    text, count = re.subn(r"cases = \[[^]]*\]", 'cases = "r6.toml"', RELEASE.read_text())
    assert count == 1
    with pytest.raises(StudyError, match="paths.cases must be a list"):
        read_study(write(tmp_path, text, "study.toml"))
