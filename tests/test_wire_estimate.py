import csv
import dataclasses

import pytest

from lirac.paths import timing
from lirac.paths.generate import Net, Tap
from lirac.wire import elmore, estimate, exact, reduce
from lirac.wire import tree as rc
from path_cases import METAL2, METAL3, SECTION_UM

LESSON_WIRE = rc.Layer("lesson", 0.2, 0.2)


def row(**values):
    found = dict(corner="tt", group="paths", path="p00", net="n1", layer="Metal2", driver_cell="sg13g2_inv_4",
                 driver="u0/Y", sink="u1/A", length_um=100.0, pin_ff=5.0, line_t50_ps=10.0, line_exact_ps=9.9,
                 loaded_t50_ps=20.0, loaded_exact_ps=20.2, elmore_ps=30.0, d2m_ps=28.0, ngspice_rise_ps=29.0,
                 ngspice_fall_ps=31.0, sta_dmp_ceff_elmore_rise_ps=28.0, sta_dmp_ceff_elmore_fall_ps=30.5,
                 sta_dmp_ceff_two_pole_rise_ps=29.5, sta_dmp_ceff_two_pole_fall_ps=31.5, sta_arnoldi_rise_ps=29.5,
                 sta_arnoldi_fall_ps=31.5, sta_prima_rise_ps=29.2, sta_prima_fall_ps=31.2)
    found.update(values)
    return estimate.Row(**found)


# Margins

def test_margin_takes_the_reference_that_leaves_less_in_both_orders():
    late_fall = estimate.margin(row(ngspice_rise_ps=29.0, ngspice_fall_ps=31.0), "elmore")
    late_rise = estimate.margin(row(ngspice_rise_ps=31.0, ngspice_fall_ps=29.0), "elmore")
    assert (late_fall.against, late_rise.against) == ("ngspice_fall_ps", "ngspice_rise_ps")
    assert late_fall.ps == pytest.approx(-1.0) and late_rise.ps == pytest.approx(-1.0)
    assert late_fall.pct == pytest.approx(-100 / 31)


@pytest.mark.parametrize("calculator", estimate.CALCULATORS)
def test_sta_is_held_to_each_edge_on_its_own(calculator):
    def sta(rise, fall, **values):
        return row(**{f"sta_{calculator}_rise_ps": rise, f"sta_{calculator}_fall_ps": fall}, **values)

    found = estimate.margin(sta(28.0, 32.0, ngspice_rise_ps=29.0, ngspice_fall_ps=31.0), f"sta_{calculator}")
    assert found.against == "ngspice_rise_ps" and found.ps == pytest.approx(-1.0)
    found = estimate.margin(sta(30.0, 30.0, ngspice_rise_ps=29.0, ngspice_fall_ps=31.0), f"sta_{calculator}")
    assert found.against == "ngspice_fall_ps" and found.ps == pytest.approx(-1.0)


def test_both_forms_are_also_held_to_the_wire_in_the_path():
    """Against the bare line 0.38 r c L² is 0.35% high at every length; against the path it can be unsafe."""
    found = row(line_t50_ps=10.0, line_exact_ps=9.965, ngspice_rise_ps=10.5, ngspice_fall_ps=10.2)
    assert not estimate.margin(found, "line").unsafe
    assert estimate.margin(found, "line_path").ps == pytest.approx(-0.5)
    assert estimate.margin(found, "line_path").against == "ngspice_rise_ps"
    assert estimate.margin(row(loaded_t50_ps=20.0, ngspice_fall_ps=20.01), "loaded_path").unsafe


def test_unsafe_just_below_the_reference_and_safe_just_above():
    """0.01 ps under the reference is unsafe, and 0.01 ps over is safe."""
    assert estimate.margin(row(loaded_t50_ps=20.19, loaded_exact_ps=20.2), "loaded").unsafe
    assert not estimate.margin(row(loaded_t50_ps=20.21, loaded_exact_ps=20.2), "loaded").unsafe
    assert not estimate.margin(row(loaded_t50_ps=20.2, loaded_exact_ps=20.2), "loaded").unsafe
    assert not estimate.margin(row(line_t50_ps=9.91, line_exact_ps=9.9), "line").unsafe
    assert estimate.margin(row(elmore_ps=30.99, ngspice_fall_ps=31.0), "elmore").unsafe
    assert not estimate.margin(row(elmore_ps=31.01, ngspice_fall_ps=31.0), "elmore").unsafe


@pytest.mark.parametrize("value", [0.0, -0.2, float("nan")])
def test_a_reference_not_above_zero_is_refused(value):
    with pytest.raises(estimate.EstimateError, match="above zero"):
        estimate.margin(row(ngspice_fall_ps=value), "elmore")


def test_shortest_unsafe_length_by_layer_in_both_orders():
    short = row(length_um=40.0, elmore_ps=28.0)
    long = row(length_um=400.0, elmore_ps=28.0)
    safe = row(length_um=10.0, elmore_ps=40.0)
    other = row(layer="Metal3", length_um=5.0, elmore_ps=40.0)
    for table in ([short, long, safe, other], [other, safe, long, short]):
        found = estimate.shortest_unsafe(table)
        assert found["Metal2"]["elmore"] is short
        assert found["Metal2"]["line"] is None
        assert found["Metal3"]["elmore"] is None and found["Metal3"]["loaded"] is other


def test_of_two_unsafe_rows_at_one_length_the_least_margin_in_both_orders():
    buf = row(length_um=40.0, elmore_ps=28.0, driver_cell="sg13g2_buf_8")
    inv = row(length_um=40.0, elmore_ps=27.0)
    for table in ([buf, inv], [inv, buf]):
        assert estimate.shortest_unsafe(table)["Metal2"]["elmore"] is inv


def test_worst_wire_error_keeps_its_sign_in_both_orders():
    slow = row(sta_dmp_ceff_elmore_rise_ps=29.0 * 1.05, sta_dmp_ceff_elmore_fall_ps=31.0)
    fast = row(path="p01", sta_dmp_ceff_elmore_rise_ps=29.0, sta_dmp_ceff_elmore_fall_ps=31.0 * 0.94)
    for table in ([slow, fast], [fast, slow]):
        error, found, edge = estimate.wire_error_pct(table)
        assert error == pytest.approx(-6.0) and found is fast and edge == "fall"
    assert estimate.wire_error_pct([slow])[0] == pytest.approx(5.0)
    assert estimate.wire_error_pct([slow], "arnoldi")[0] == pytest.approx(100 * 0.5 / 29)
    assert estimate.wire_error_pct([]) is None
    with pytest.raises(estimate.EstimateError, match="above zero"):
        estimate.wire_error_pct([row(ngspice_rise_ps=0.0)])


def test_table_names_the_unsafe_estimates(tmp_path):
    estimate.write(tmp_path / "wire_estimate.csv", [row()])
    with open(tmp_path / "wire_estimate.csv", newline="") as handle:
        found = list(csv.DictReader(handle))
    assert len(found) == 1 and list(found[0]) == estimate.COLUMNS
    assert found[0]["unsafe"] == "loaded line_path loaded_path elmore d2m sta_dmp_ceff_elmore"
    assert float(found[0]["elmore_margin_pct"]) == pytest.approx(-100 / 31, abs=1e-4)


def test_table_reads_an_estimate_equal_to_its_reference_in_the_digits_written(tmp_path):
    # ff p04 out: OpenSTA's arnoldi 0.6355 ps against ngspice's 0.63550004 ps, below it by 6e-5%
    close = row(ngspice_rise_ps=0.63550004, ngspice_fall_ps=0.6329, sta_arnoldi_rise_ps=0.6355,
                sta_arnoldi_fall_ps=0.6357)
    assert estimate.margin(close, "sta_arnoldi").unsafe
    estimate.write(tmp_path / "wire_estimate.csv", [close])
    with open(tmp_path / "wire_estimate.csv", newline="") as handle:
        found, = csv.DictReader(handle)
    assert "sta_arnoldi" not in found["unsafe"].split()
    assert float(found["sta_arnoldi_margin_pct"]) == 0.0

    # a miss in the sixth digit is written and read as unsafe
    below = dataclasses.replace(close, ngspice_rise_ps=0.635501)
    estimate.write(tmp_path / "wire_estimate.csv", [below])
    with open(tmp_path / "wire_estimate.csv", newline="") as handle:
        found, = csv.DictReader(handle)
    assert "sta_arnoldi" in found["unsafe"].split()


# References

def test_sink_lengths_of_a_branched_net_by_hand():
    sinks = [rc.Sink("u1", "A", 1e-15), rc.Sink("l0_0", "A", 2e-15), rc.Sink("l0_1", "A", 3e-15)]
    tree = rc.branched("n1", METAL3, 600.0, SECTION_UM, sinks, (1.0, 1.0, 2.0, 2.0), (1,))
    lengths = estimate.sink_lengths(tree, METAL3)
    # trunk 100, branches 100, 200 and 200 um; the third starts halfway down the first
    assert lengths == pytest.approx({"u1/A": 200.0, "l0_0/A": 300.0, "l0_1/A": 100.0 + 50.0 + 200.0})


@pytest.mark.parametrize("length_um, t50", [(1000.0, 15.150e-12), (5000.0, 378.75e-12)])
def test_line_reference_of_the_lesson_wires(length_um, t50):
    """The lesson's 1 mm and 5 mm runs: 0.38 r c L^2 against the exact line, which is 0.3787 R C."""
    exact_t50 = estimate.line_t50(LESSON_WIRE, length_um, 0.0, SECTION_UM)
    assert exact_t50 == pytest.approx(t50, rel=0.01)
    assert elmore.line_t50(0.2, 0.2e-15, length_um) >= exact_t50


def test_line_reference_is_not_the_far_end_ladder():
    """I2: ten sections with each C at the far end read 0.416 R C, 10% slow."""
    length = 1000.0
    total_r, total_c = 0.2 * length, 0.2e-15 * length
    reference = estimate.line_t50(LESSON_WIRE, length, 0.0, length)
    assert reference == pytest.approx(0.3787 * total_r * total_c, rel=0.001)
    ladder = rc.l_section_ladder("far end", 10, total_r / 10, total_c / 10, rc.Sink("", "out", 0.0))
    far_end = exact.solve(ladder).t50("s10")
    assert far_end / reference > 1.05


def test_loaded_reference_lies_above_the_loaded_form():
    """The loaded line's exact t50 has a cross term that 0.38 R_w C_w + 0.69 R_w C_L leaves out."""
    length, load = 1000.0, 20e-15
    reference = estimate.line_t50(METAL2, length, load, SECTION_UM)
    form = elmore.loaded_line_t50(2.535 * length, 0.169e-15 * length, load)
    assert 0 < (reference - form) / reference < 0.02


# One row by hand

def ladder_net():
    return Net("n1", Tap("u0", "Y", "sg13g2_inv_4"), (Tap("u1", "A", "sg13g2_nand3_1"),), METAL2, 500.0, SECTION_UM)


def test_one_row_by_hand():
    net = ladder_net()
    pin = 5e-15
    tree = net.tree(lambda tap: pin)
    crossings = {"u0/Y": {"rise": 100e-12, "fall": 900e-12}, "u1/A": {"rise": 130e-12, "fall": 935e-12}}
    wires = {name: {("u0/Y", "u1/A"): {"rise": (29 + k) * 1e-12, "fall": (33 + k) * 1e-12}}
             for k, name in enumerate(estimate.CALCULATORS)}
    [found] = estimate.rows("paths", "tt", "p00", net, tree, crossings, wires)

    r_total, c_total = 2.535 * 500, 0.169e-15 * 500
    assert (found.driver, found.sink, found.length_um, found.pin_ff) == ("u0/Y", "u1/A", 500.0, pytest.approx(5.0))
    assert found.line_t50_ps == pytest.approx(0.38 * r_total * c_total * 1e12)
    assert found.loaded_t50_ps == pytest.approx((0.38 * r_total * c_total + 0.69 * r_total * pin) * 1e12)
    # ten pi sections: every resistor sees the C beyond it and half its own section's
    assert found.elmore_ps == pytest.approx((r_total * c_total / 2 + r_total * pin) * 1e12)
    assert found.line_exact_ps == pytest.approx(0.3787 * r_total * c_total * 1e12, rel=0.001)
    assert found.d2m_ps == pytest.approx(reduce.sink_d2m(tree)["u1/A"] * 1e12)
    assert 0.69 * found.elmore_ps < found.d2m_ps < found.elmore_ps
    assert found.loaded_exact_ps > found.loaded_t50_ps
    assert (found.ngspice_rise_ps, found.ngspice_fall_ps) == pytest.approx((30.0, 35.0))
    assert (found.sta_dmp_ceff_elmore_rise_ps, found.sta_dmp_ceff_elmore_fall_ps) == pytest.approx((29.0, 33.0))
    assert (found.sta_dmp_ceff_two_pole_rise_ps, found.sta_arnoldi_fall_ps) == pytest.approx((30.0, 35.0))
    assert (found.sta_prima_rise_ps, found.sta_prima_fall_ps) == pytest.approx((32.0, 36.0))
    assert (found.group, found.driver_cell) == ("paths", "sg13g2_inv_4")


def test_rows_need_every_wire_and_crossing():
    net = ladder_net()
    tree = net.tree(lambda tap: 5e-15)
    crossings = {"u0/Y": {"rise": 1e-10, "fall": 9e-10}, "u1/A": {"rise": 1.3e-10, "fall": 9.3e-10}}
    wires = {name: {("u0/Y", "u1/A"): {"rise": 29e-12, "fall": 33e-12}} for name in estimate.CALCULATORS}
    with pytest.raises(estimate.EstimateError, match="arnoldi reported no wire u0/Y -> u1/A"):
        estimate.rows("paths", "tt", "p00", net, tree, crossings, {**wires, "arnoldi": {}})
    with pytest.raises(estimate.EstimateError, match="no crossing at u1/A"):
        estimate.rows("paths", "tt", "p00", net, tree, {"u0/Y": crossings["u0/Y"]}, wires)


# OpenSTA's wire report

REPORT = """u0/Y -> u1/A wire
  ^ -> ^ 0.0290000:0.0310000
  v -> v 0.0320000:0.0330000
u1/Y -> out wire
  ^ -> ^ 0.0004156:0.0004607
  v -> v 0.0004156:0.0004622
"""


def test_wire_report_gives_the_max_in_seconds():
    found = timing.read_wires(REPORT, 1e-9)
    assert found[("u0/Y", "u1/A")] == pytest.approx({"rise": 31e-12, "fall": 33e-12})
    assert found[("u1/Y", "out")]["fall"] == pytest.approx(0.4622e-12)


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("  v -> v 0.0320000:0.0330000\n", ""), "has rise edges, not rise and fall"),
    (REPORT.replace("0.0310000", "0.03l0000"), "not a report_edges line"),
    (REPORT.replace("v -> v 0.0320000", "^ -> v 0.0320000"), "not a report_edges line"),
    (REPORT + REPORT.splitlines()[0] + "\n", "a second time"),
    (REPORT.replace("  v -> v 0.0004156:0.0004622\n", "  ^ -> ^ 0.0004156:0.0004622\n"), "not a report_edges line"),
    ("  ^ -> ^ 0.1:0.2\n", "not a report_edges line"),
])
def test_garbled_wire_report_is_refused(text, message):
    with pytest.raises(timing.StaError, match=message):
        timing.read_wires(text, 1e-9)


def test_row_is_a_dataclass_of_the_table_columns():
    assert [item.name for item in dataclasses.fields(estimate.Row)] == estimate.COLUMNS[:len(dataclasses.fields(estimate.Row))]
