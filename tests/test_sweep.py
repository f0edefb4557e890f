"""The wire-estimate report's length sweep: its points, its cut at the last legal length, one row by hand,
and OpenSTA's wire delay of a short wire against its full text report (N11)."""

import dataclasses
import re
from pathlib import Path

import pytest

from lirac.paths import generate, runs, sweep, timing
from lirac.study import StudyError, read_study
from lirac.wire import elmore, estimate
from path_cases import release_set, sta_text

ROOT = Path(__file__).resolve().parents[1]
OWN_SS = ROOT / "liberty" / "lirac_sg13g2_ss_1p08V_125C.lib"


@pytest.fixture(scope="module")
def release():
    study, kit, _ = release_set()
    return study, kit, runs.cell_functions(kit, study.corners[0], study.cells)


def with_lengths(study, lengths):
    sweep = dataclasses.replace(study.paths.sweep, lengths=tuple(lengths.items()))
    return dataclasses.replace(study, paths=dataclasses.replace(study.paths, sweep=sweep))


def point(study, functions, layer, driver, length):
    [found] = [item for item in generate.sweep_points(with_lengths(study, {layer: [length]}), functions)
               if item.driver == driver]
    return found


# The points

def test_release_sweep_has_six_lengths_a_layer_evenly_in_log(release):
    study, _, functions = release
    points = generate.sweep_points(study, functions)
    assert len(points) == 4 * 2 * 6
    assert len({item.path.name for item in points}) == len(points)
    for layer, lengths in study.paths.sweep.lengths:
        assert len(lengths) == 6 and lengths[0] == 10.0
        ratios = [b / a for a, b in zip(lengths, lengths[1:])]
        assert max(ratios) / min(ratios) < 1.01, layer


def test_a_point_is_the_driver_into_one_ladder_into_the_sink(release):
    study, _, functions = release
    found = point(study, functions, "Metal4", "sg13g2_buf_8", 409.0)
    path = found.path
    assert path.name == "sweep_metal4_buf_8_0"
    assert [(stage.cell, stage.pin) for stage in path.stages] == [("sg13g2_buf_8", "A"), ("sg13g2_inv_4", "A")]
    ladder, tail = path.nets
    assert (ladder.layer.name, ladder.length_um, ladder.branched) == ("Metal4", 409.0, False)
    assert ladder.sinks == (generate.Tap("u1", "A", "sg13g2_inv_4"),)
    assert (tail.layer.name, tail.length_um, tail.sinks) == ("Metal4", 10.0, (generate.Tap("", "out", ""),))
    assert (path.input_slew, path.load) == (0.1, 0.005)


def test_cut_keeps_each_sweep_up_to_its_first_illegal_point_in_both_orders(release):
    study, _, functions = release
    points = generate.sweep_points(with_lengths(study, {"Metal2": [10.0, 100.0, 1000.0], "Metal5": [10.0, 100.0]}),
                                   functions)

    def legal(path):
        return ["too long"] if "metal2_inv_4_1" in path.name or "metal2_inv_4_2" in path.name else []

    for order in (points, points[::-1]):
        kept, cut = generate.cut_sweep(order, legal)
        assert [(item.path.name, reasons) for item, reasons in cut] == [("sweep_metal2_inv_4_1", ["too long"])]
        assert sorted(item.path.name for item in kept) == sorted(
            item.path.name for item in points if item.path.name not in ("sweep_metal2_inv_4_1", "sweep_metal2_inv_4_2"))


def test_sweep_whose_longest_point_breaks_max_transition_at_ss_is_cut(release):
    """inv_4 into Metal2 is legal up to 2592.4 um and buf_8 up to 2712.0 um, by the sink's max_transition at ss."""
    study, kit, functions = release
    points = generate.sweep_points(with_lengths(study, {"Metal2": [10.0, 2592.0, 2700.0, 3000.0]}), functions)
    kept, cut = generate.cut_sweep(points, runs.Legality(study, kit))
    assert sorted((item.driver, item.length_um) for item in kept) == [
        ("sg13g2_buf_8", 10.0), ("sg13g2_buf_8", 2592.0), ("sg13g2_buf_8", 2700.0),
        ("sg13g2_inv_4", 10.0), ("sg13g2_inv_4", 2592.0)]
    assert [(item.driver, item.length_um) for item, _ in cut] == [("sg13g2_buf_8", 3000.0), ("sg13g2_inv_4", 2700.0)]
    for _, reasons in cut:
        assert any(re.match(r"ss: max slew at u1/A [\d.]+ over 2\.5074$", reason) for reason in reasons), reasons
        assert all(re.match(r"(tt|ss|ff): max slew at u1/A [\d.]+ over 2\.5074$", reason) for reason in reasons), reasons


def test_release_sweep_ends_at_the_longest_legal_length(release):
    """The last length of each layer is legal for both drivers, and 1% more is not legal for inv_4."""
    study, kit, functions = release
    legal = runs.Legality(study, kit)
    for layer, lengths in study.paths.sweep.lengths:
        for driver in study.paths.sweep.drivers:
            assert legal(point(study, functions, layer, driver, lengths[-1]).path) == [], (layer, driver)
        assert legal(point(study, functions, layer, "sg13g2_inv_4", lengths[-1] * 1.01).path), layer


# One row by hand

def test_one_sweep_row_by_hand(release):
    study, kit, functions = release
    found = point(study, functions, "Metal4", "sg13g2_buf_8", 409.0)
    net = found.path.nets[0]
    pin = 11.0e-15
    tree = net.tree(lambda tap: pin)
    crossings = {"u0/X": {"rise": 100e-12, "fall": 900e-12}, "u1/A": {"rise": 111e-12, "fall": 911.5e-12}}
    wires = {name: {("u0/X", "u1/A"): {"rise": 11.2e-12, "fall": 11.4e-12}} for name in estimate.CALCULATORS}
    [row] = estimate.rows(estimate.SWEEP, "ss", found.path.name, net, tree, crossings, wires)

    r, c = 0.631 * 409.0, 0.166e-15 * 409.0
    assert row.line_t50_ps == pytest.approx(0.38 * r * c * 1e12, rel=1e-3)
    assert row.loaded_t50_ps == pytest.approx((0.38 * r * c + 0.69 * r * pin) * 1e12, rel=1e-3)
    # nine pi sections: Elmore of the distributed line and the pin
    assert row.elmore_ps == pytest.approx(r * (c / 2 + pin) * 1e12, rel=1e-3)
    assert (row.ngspice_rise_ps, row.ngspice_fall_ps) == pytest.approx((11.0, 11.5))
    assert (row.group, row.driver_cell, row.layer, row.length_um) == ("sweep", "sg13g2_buf_8", "Metal4", 409.0)


def test_one_section_ladder_reads_slow_against_the_line():
    """I2: a single section with its C at the far end reads 0.69 R C, where the line's t50 is 0.38 R C."""
    from lirac.wire import exact
    from lirac.wire import tree as rc

    layer = rc.Layer("Metal4", 0.631, 0.166)
    r, c = 0.631 * 1000.0, 0.166e-15 * 1000.0
    reference = estimate.line_t50(layer, 1000.0, 0.0, 50.0)
    assert reference == pytest.approx(elmore.line_t50(0.631, 0.166e-15, 1000.0), rel=0.01)
    one = rc.l_section_ladder("one", 1, r, c, rc.Sink("", "out", 0.0))
    assert exact.solve(one).t50("s1") / reference > 1.8


# OpenSTA against its own text report

def full_report(files, folder, calculator):
    """report_checks -format full -digits 6 of the rising path, as text."""
    return sta_text(folder, files, OWN_SS, "sweep_metal4_buf_8_0",
                    ["read_spef path.spef", "read_sdc path.sdc", f"set_delay_calculator {calculator}",
                     "report_checks -unconstrained -rise_from in -to out -format full -fields {input_pins} -digits 6"])


def arrivals(text):
    """Time column of each pin line of a full report, in ns."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([-\d.]+)\s+([-\d.]+)\s+[\^v]\s+(\S+) \(", line)
        if match:
            found[match.group(3)] = float(match.group(2))
    return found


@pytest.fixture(scope="module")
def short_wire(release, tmp_path_factory):
    """buf_8 into 10 um of Metal4 at ss, timed with our own committed Liberty."""
    study, kit, functions = release
    found = point(study, functions, "Metal4", "sg13g2_buf_8", 10.0)
    capacitance = runs.PinCapacitance(kit, "ss", study.cells).of(found.path)
    files = runs.path_files(found.path, kit.header("ss"), capacitance, "sweep point for the tests")
    run = timing.StaRun([OWN_SS], files.verilog, files.spef, files.sdc, found.path.name,
                        root=tmp_path_factory.mktemp("sta"))
    run.execute()
    return kit, files, run, tmp_path_factory.mktemp("full")


def test_short_wire_delay_agrees_with_the_six_digit_text_report(short_wire):
    """N11: the 0.08 ps of 10 um of Metal4 to 0.001 ps, where the JSON's four digits are too coarse."""
    kit, files, run, folder = short_wire
    unit = kit.header("ss").time_unit
    wires = timing.read_wires(run.wires("dmp_ceff_elmore"), unit)
    found = arrivals(full_report(files, folder, "dmp_ceff_elmore"))
    text_step = (found["u1/A"] - found["u0/X"]) * unit
    assert 0.05e-12 < text_step < 0.15e-12
    assert wires[("u0/X", "u1/A")]["rise"] == pytest.approx(text_step, abs=1e-15)


def test_arnoldi_gives_the_short_wire_no_delay(short_wire):
    """N20: arnoldi in OpenSTA 3.1.0 puts 0 ps on the same 10 um of Metal4, where dmp_ceff_elmore gives 0.08 ps."""
    kit, _, run, _ = short_wire
    unit = kit.header("ss").time_unit
    assert timing.read_wires(run.wires("arnoldi"), unit)[("u0/X", "u1/A")] == {"rise": 0.0, "fall": 0.0}
    assert timing.read_wires(run.wires("dmp_ceff_elmore"), unit)[("u0/X", "u1/A")]["fall"] > 0.05e-12


def test_two_pole_gives_a_detailed_net_no_wire_delay(release, tmp_path):
    """N19: dmp_ceff_two_pole in OpenSTA 3.1.0 puts 0 ps on every wire of a detailed SPEF, here 281 um of
    Metal2 whose Elmore delay is 25 ps; report_edges and the path report both say so."""
    study, kit, functions = release
    found = point(study, functions, "Metal2", "sg13g2_buf_8", 280.7)
    capacitance = runs.PinCapacitance(kit, "ss", study.cells).of(found.path)
    files = runs.path_files(found.path, kit.header("ss"), capacitance, "sweep point for the tests")
    run = timing.StaRun([OWN_SS], files.verilog, files.spef, files.sdc, found.path.name, root=tmp_path)
    run.execute()
    unit = kit.header("ss").time_unit
    assert elmore.sink_delays(files.trees[0])["u1/A"] > 20e-12
    for calculator, zero in (("dmp_ceff_two_pole", True), ("dmp_ceff_elmore", False), ("arnoldi", False)):
        wire = timing.read_wires(run.wires(calculator), unit)[("u0/X", "u1/A")]
        report = timing.read_path(run.report(calculator, "rise"), found.path.pins())
        step = report["u1/A"][0] - report["u0/X"][0]
        assert (wire["rise"] == 0 and wire["fall"] == 0 and step == 0) == zero, calculator


# The study

SWEEP = """
[paths.sweep]
drivers = ["sg13g2_buf_8", "sg13g2_inv_4"]
sink = "sg13g2_inv_4"
input_slew = 0.1
load = 0.005
tail_um = 10

[paths.sweep.length_um]
Metal2 = [10.0, 100.0]
"""


@pytest.mark.parametrize("old, new, message", [
    ('"sg13g2_buf_8", ', '"sg13g2_nor2_1", ', "the sweep's cell 'sg13g2_nor2_1' is not one of the study's cells"),
    ("Metal2 = [10.0, 100.0]", "Metal7 = [10.0, 100.0]", "names layer 'Metal7'"),
    ("Metal2 = [10.0, 100.0]", "Metal2 = [100.0, 10.0]", "must list rising lengths above zero"),
    ("Metal2 = [10.0, 100.0]", "Metal2 = [0, 100.0]", "must list rising lengths above zero"),
    ("Metal2 = [10.0, 100.0]", "Metal2 = []", "must list rising lengths above zero"),
    ("tail_um = 10", "tail_um = 0", "paths.sweep.tail_um must be a number above zero"),
    ("load = 0.005", "loads = 0.005", "unknown keys in [paths.sweep]: loads"),
    ('sink = "sg13g2_inv_4"\n', "", "paths.sweep.sink must name a cell"),
])
def test_bad_sweep_is_refused(tmp_path, old, new, message):
    text = (ROOT / "studies" / "release.toml").read_text()
    text = text[:text.index("[paths.sweep]")] + SWEEP.replace(old, new)
    text = text.replace('"tests/cases/', f'"{ROOT}/tests/cases/')
    path = tmp_path / "study.toml"
    path.write_text(text)
    with pytest.raises(StudyError, match=re.escape(message)):
        read_study(path)


# OpenSTA's wire delay against ngspice on the shortest point

@pytest.fixture(scope="module")
def short_wire_rows(release, tmp_path_factory):
    """buf_8 into 10 um of Metal5 at ss, timed with our own committed Liberty and simulated."""
    study, kit, functions = release
    tmp_path = tmp_path_factory.mktemp("short_wire")
    found = point(study, functions, "Metal5", "sg13g2_buf_8", 10.0)
    (tmp_path / "lib" / "ss").mkdir(parents=True)
    (tmp_path / "lib" / "ss" / OWN_SS.name).symlink_to(OWN_SS)
    rows, untimed = sweep.sweep_corner(study, kit, "ss", [found], jobs=1, own_folder=tmp_path / "lib",
                                       spice_root=tmp_path / "spice", out=tmp_path / "out")
    assert untimed == [] and len(rows) == 1
    assert 0.04 < rows[0].ngspice_rise_ps < 0.1 and 0.04 < rows[0].ngspice_fall_ps < 0.1
    return rows


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:sta_wire:sweep: dmp_ceff_elmore reads 10 um of Metal5 38% slow at ss")
def test_short_wire_delay_within_ten_percent_of_ngspice(short_wire_rows):
    """OpenSTA's dmp_ceff_elmore wire delay against ngspice's in the path, both edges, within the 10% of
    sta_wire_error_pct."""
    error, _, _ = estimate.wire_error_pct(short_wire_rows)
    assert abs(error) <= 10.0


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:sta_wire:sweep: prima reads 10 um of Metal5 38% slow at ss, from the same pin "
                          "capacitance")
def test_short_wire_delay_under_prima_within_ten_percent_of_ngspice(short_wire_rows):
    """prima's wire delay on the same point, within the 10% of prima_wire_error_pct."""
    error, _, _ = estimate.wire_error_pct(short_wire_rows, "prima")
    assert abs(error) <= 10.0
