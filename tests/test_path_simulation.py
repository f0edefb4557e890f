import shutil
from pathlib import Path

import pytest

from lirac import cli
from lirac.kit import Kit
from lirac.paths import correlate, figures, runs, timing
from lirac.study import read_study
from path_n5 import n5_case, n5_path

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE_PCT = 10.0


def own_folder(tmp_path, corners, leave_out=None):
    """The committed Liberty as the written Liberty of each corner, with one cell cut out if asked."""
    for corner in corners:
        folder = tmp_path / "lib" / corner
        folder.mkdir(parents=True)
        for library in (ROOT / "liberty").glob(f"lirac_sg13g2_{corner}_*.lib"):
            text = library.read_text()
            if leave_out:
                text = without_cell(text, leave_out)
            (folder / library.name).write_text(text)
    return tmp_path / "lib"


def without_cell(text, cell):
    start = text.index(f"  cell ({cell}) {{")
    depth, end = 0, start
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    return text[:start] + text[end + 1:]


@pytest.fixture(scope="module")
def n5_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("n5")


@pytest.fixture(scope="module")
def n5_results(n5_folder):
    study = read_study(ROOT / "studies/release.toml")
    kit = Kit()
    lib = own_folder(n5_folder, ("tt", "ss"))
    results = {corner: correlate.correlate_corner(study, kit, corner, [n5_path()], jobs=2, own_folder=lib,
                                                  out=n5_folder / "paths")[0]
               for corner in ("tt", "ss")}
    half = correlate.correlate_corner(study, kit, "tt", [n5_path()], jobs=2, own_folder=lib,
                                      out=n5_folder / "half", max_step_scale=0.5)[0]
    return results, half


# the a21oi_2 and xor2_1 outputs that the case file names
SLEW_PINS = [(corner, edge, pin) for corner in ("tt", "ss") for edge in ("rise", "fall") for pin in n5_case().slews]

def slew_error_pct(result, edge, pin, run):
    table = result.edges[edge].stages[run]
    spice_slew, sta_slew = {name: (a, b) for name, _, _, a, b in table}[pin]
    return 100.0 * (sta_slew - spice_slew) / spice_slew


@pytest.mark.parametrize("corner, edge, pin", SLEW_PINS)
def test_n5_output_slews_follow_ngspice(n5_results, corner, edge, pin):
    # the gated run: our own Liberty, with the constant-disabled arcs off
    results, _ = n5_results
    assert abs(slew_error_pct(results[corner], edge, pin, runs.OWN)) <= TOLERANCE_PCT


@pytest.mark.parametrize("corner, edge, pin", SLEW_PINS)
def test_n5_shipped_slews_follow_ngspice(n5_results, corner, edge, pin):
    # the same with the kit's shipped Liberty, whose misses stand as kit:slew rows
    results, _ = n5_results
    assert abs(slew_error_pct(results[corner], edge, pin, runs.KIT)) <= TOLERANCE_PCT


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_n5_path_within_gate(n5_results, corner):
    results, _ = n5_results
    for edge in results[corner].edges.values():
        assert edge.error_pct(runs.OWN) is not None
        assert abs(edge.error_pct(runs.OWN)) <= figures.GATE_PCT


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_half_step_agrees(n5_results, edge):
    results, half = n5_results
    full = results["tt"].edges[edge]
    halved = half.edges[edge]
    assert abs(full.ngspice - halved.ngspice) <= 0.2e-12
    for (pin, arrival, *_), (_, arrival_half, *_) in zip(full.stages[timing.GATED], halved.stages[timing.GATED]):
        assert abs(arrival - arrival_half) <= 0.2e-12, pin


def test_edge_sense_through_the_path(n5_results):
    # in rises: a21oi_2 falls, xor2_1 follows, nand3_1 rises, a21oi_2 falls, a21oi_2 rises
    results, _ = n5_results
    stages = results["tt"].edges["rise"].stages[timing.GATED]
    arrivals = [arrival for _, arrival, *_ in stages]
    assert arrivals == sorted(arrivals)
    assert stages[-1][0] == "out"


def test_each_edge_keeps_its_own_deck(n5_folder, n5_results):
    folder = n5_folder / "paths" / "tt" / n5_path().name
    for first in ("rise", "fall"):
        title = (folder / f"path.{first}.sp").read_text().splitlines()[0]
        assert title.startswith(f"* lirac path run: {n5_path().name}, corner tt, in makes its {first} first")
    assert not (folder / "path.sp").exists()


def test_left_out_cell_still_gives_the_gated_figure(tmp_path, capsys):
    study = tmp_path / "study.toml"
    text = (ROOT / "studies/release.toml").read_text()
    # the study keeps its three corners, at which its cases run, and the bench times tt
    for old, new in (("count = 24", "count = 4"), ("stages = [3, 5]", "stages = [4, 5]")):
        assert old in text, f"the release study no longer holds {old}"
        text = text.replace(old, new)
    study.write_text(text)
    lib = own_folder(tmp_path, ("tt",), leave_out="sg13g2_xor2_1")

    code = cli.main(["bench", "paths", "--study", str(study), "--corner", "tt", "--own-liberty", str(lib),
                     "--out", str(tmp_path / "paths")])
    printed = capsys.readouterr().out
    assert code == 0
    assert "\npath_error_pct = " in "\n" + printed
    untimed = [line for line in printed.splitlines() if line.startswith("# not timed with the written Liberty")]
    assert untimed and all("sg13g2_xor2_1 not in the written Liberty of tt" in line for line in untimed)
    paths, _ = runs.generate_set(read_study(study), Kit())
    with_xor = {path.name for path in paths if "sg13g2_xor2_1" in path.cells()}
    names = [line.split(": ", 1)[1].split()[:2] for line in untimed]
    assert {name for name, *_ in names if name != "case"} == with_xor
    # of the cases at tt, the N5 probe holds xor2_1; the chains of a21oi_2 still give the case figure
    assert [rest for name, *rest in names if name == "case"] == [["n5_a21oi_xor2_nand3"]]
    assert "\ncase_path_error_pct = " in "\n" + printed
