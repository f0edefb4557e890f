import pytest

from lirac import cli
from lirac.paths import correlate, figures, sweep, timing
from lirac.paths.runs import KIT, OWN, PI, PRIMA, SDF
from path_n5 import n5_path


def result_with(errors_pct, kit_pct=None):
    """A path result whose own-Liberty rise and fall errors are the given percentages of a 1 ns ngspice
    delay, and whose shipped-Liberty errors are kit_pct (the same where not given)."""
    path = n5_path()
    result = figures.PathResult(path)
    pins = path.pins()
    for edge, error, kit in zip(timing.EDGES, errors_pct, kit_pct or errors_pct):
        runs = {}
        for run, value in ((OWN, error), (KIT, kit)):
            if value is not None:
                runs[run] = [(pin, k * 1e-10, k * 1e-10 * (1 + value / 100), 5e-11, 5e-11 * (1 + value / 100))
                             for k, pin in enumerate(pins)]
        sta = {run: 1e-9 * (1 + value / 100) for run, value in ((OWN, error), (KIT, kit)) if value is not None}
        sta[timing.CASE_ONLY] = sta[KIT]
        result.edges[edge] = figures.EdgeResult(edge, 1e-9, sta, runs)
    return result


def test_path_just_past_the_gate_is_a_miss():
    missed = figures.misses([result_with([10.01, 9.99])], "tt")
    assert len(missed) == 1
    assert missed[0].startswith("n5 tt input rise: +10.01%")
    assert figures.misses([result_with([9.99, -9.99])], "tt") == []
    assert len(figures.misses([result_with([-10.01, 0.0])], "tt")) == 1


@pytest.mark.parametrize("errors", [([3.0, -12.0], [5.0, 1.0]), ([5.0, 1.0], [3.0, -12.0])])
def test_worst_path_over_the_set_in_both_orders(errors):
    results = [result_with(pair) for pair in errors]
    assert figures.figures(results)["path_error_pct"] == pytest.approx(-12.0)


@pytest.mark.parametrize("own, kit", [([4.0, -2.0], [12.0, 3.0]), ([12.0, 3.0], [4.0, -2.0])])
def test_gate_reads_the_own_liberty_and_the_kit_figure_the_shipped(own, kit):
    found = figures.figures([result_with(own, kit)])
    assert found["path_error_pct"] == pytest.approx(own[0])
    assert found["kit_path_error_pct"] == pytest.approx(kit[0])
    assert found["case_only_path_error_pct"] == pytest.approx(kit[0])


def test_gate_figure_is_none_when_the_own_liberty_timed_no_path():
    found = figures.figures([result_with([None, None], [1.0, 2.0])])
    assert found["path_error_pct"] is None
    assert found["kit_path_error_pct"] == pytest.approx(2.0)


def bench_found(own, kit):
    return {"path_error_pct": own, "kit_path_error_pct": kit, "case_only_path_error_pct": 4.0,
            "sdf_path_error_pct": 12.0, "sdf_d2m_path_error_pct": 3.0, "pi_path_error_pct": 9.0,
            "pi_change_pct": -0.4, "pi_playback_miss_count": 0,
            "pi_playback_delay_error_pct": None, "pi_playback_slew_error_pct": None, "sta_wire_error_pct": 31.45,
            "two_pole_wire_error_pct": -100.0, "arnoldi_wire_error_pct": 30.3, "prima_path_error_pct": -5.5,
            "prima_stage_error_pct": -21.0, "prima_wire_error_pct": 12.25, "case_path_error_pct": -2.5}


def printed_figure(lines, name):
    return float(next(line for line in lines if line.startswith(f"{name} = ")).split("=")[1])


@pytest.mark.parametrize("own, kit", [(4.0, 12.0), (12.0, 4.0)])
def test_bench_prints_the_own_figure_as_the_gate(monkeypatch, capsys, own, kit):
    monkeypatch.setattr(correlate, "bench", lambda *arguments: (bench_found(own, -kit), [], [], []))
    assert cli.main(["bench", "paths", "--corner", "tt"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed_figure(printed, "path_error_pct") == own
    assert printed_figure(printed, "kit_path_error_pct") == kit


def test_bench_prints_a_figure_just_past_the_limit_above_it(monkeypatch, capsys):
    monkeypatch.setattr(correlate, "bench", lambda *arguments: (bench_found(-10.001, 4.0), ["p01 (reason)"], [], []))
    assert cli.main(["bench", "paths", "--corner", "tt"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed_figure(printed, "path_error_pct") > 10
    assert "# not timed with the written Liberty: p01 (reason)" in printed


@pytest.mark.parametrize("case", [-10.001, 10.001])
def test_bench_prints_the_case_figure_as_a_magnitude(monkeypatch, capsys, case):
    found = {**bench_found(4.0, 4.0), "case_path_error_pct": case}
    monkeypatch.setattr(correlate, "bench", lambda *arguments: (found, [], [], []))
    assert cli.main(["bench", "paths", "--corner", "tt"]) == 0
    assert printed_figure(capsys.readouterr().out.splitlines(), "case_path_error_pct") == pytest.approx(10.001)


def test_bench_whose_cases_the_own_liberty_did_not_time_fails(monkeypatch, capsys):
    found = {**bench_found(4.0, 4.0), "case_path_error_pct": None}
    monkeypatch.setattr(correlate, "bench", lambda *arguments: (found, ["case w1 (reason)"], [], []))
    assert cli.main(["bench", "paths", "--corner", "tt"]) != 0
    captured = capsys.readouterr()
    assert not any(line.startswith("case_path_error_pct =") for line in captured.out.splitlines())
    assert "timed no case" in captured.err


def test_bench_that_timed_no_path_with_the_own_liberty_fails(monkeypatch, capsys):
    monkeypatch.setattr(correlate, "bench", lambda *arguments: (bench_found(None, 4.0), ["p00 (reason)"], [], []))
    assert cli.main(["bench", "paths", "--corner", "tt"]) != 0
    captured = capsys.readouterr()
    assert not any(line.startswith("path_error_pct =") for line in captured.out.splitlines())
    assert "timed no path" in captured.err


def test_bench_prints_the_sdf_figures(monkeypatch, capsys):
    found = {**bench_found(4.0, 4.5), "sdf_path_error_pct": -13.28749, "sdf_d2m_path_error_pct": -1.49751,
             "pi_path_error_pct": 0.57812, "pi_playback_delay_error_pct": 10.4781,
             "pi_playback_slew_error_pct": -16.4412}
    monkeypatch.setattr(correlate, "bench", lambda *arguments: (found, [], [], []))
    assert cli.main(["bench", "paths", "--corner", "ss"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "sdf_path_error_pct = 13.2875" in printed
    assert "sdf_d2m_path_error_pct = 1.4975" in printed
    assert "pi_path_error_pct = 0.5781" in printed
    assert "# pi_playback_delay_error_pct = +10.478 %" in printed


@pytest.mark.parametrize("error", [31.45, -31.45])
def test_bench_prints_the_sweep_s_wire_error_as_a_magnitude(monkeypatch, capsys, error):
    found = {**bench_found(4.0, 4.5), "sta_wire_error_pct": error}
    monkeypatch.setattr(correlate, "bench", lambda *arguments: (found, [], [], []))
    assert cli.main(["bench", "paths", "--corner", "ss"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "sta_wire_error_pct = 31.4500" in printed
    assert "# two_pole_wire_error_pct = -100.000 %" in printed
    assert "# arnoldi_wire_error_pct = +30.300 %" in printed


def test_bench_prints_the_pi_figures_and_lists_each_playback_miss(monkeypatch, capsys):
    found = {**bench_found(4.0, 4.5), "pi_change_pct": -1.23456, "pi_playback_miss_count": 2}
    lines = ["p03/n1 tt (u0 buf_8): input rise: slew -9.64% (70.00 ps against 77.47 ps); beyond 5% or 2 ps",
             "p07/n2 tt (u2 inv_4): input fall: delay +6.00% (53.00 ps against 50.00 ps); beyond 5% or 2 ps"]
    monkeypatch.setattr(correlate, "bench", lambda *arguments: (found, [], [], lines))
    assert cli.main(["bench", "paths", "--corner", "tt"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "pi_change_pct = 1.2346" in printed
    assert "pi_playback_miss_count = 2" in printed
    assert [line for line in printed if line.startswith("# pi playback miss: ")] == [
        f"# pi playback miss: {line}" for line in lines]


def test_bench_without_a_sweep_row_prints_no_wire_figure(monkeypatch, capsys):
    found = {**bench_found(4.0, 4.5), "sta_wire_error_pct": None}
    monkeypatch.setattr(correlate, "bench", lambda *arguments: (found, [], [], []))
    assert cli.main(["bench", "paths", "--corner", "ss"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert not any(line.startswith("sta_wire_error_pct =") for line in printed)
    assert "# sta_wire_error_pct: no sweep point was timed" in printed


def test_sweep_figures_keep_each_calculator_s_worst_with_its_sign():
    from lirac.wire import estimate

    def sweep_row(elmore, two_pole, prima):
        return estimate.Row("tt", "sweep", "sweep_metal2_buf_8_0", "n1", "Metal2", "sg13g2_buf_8", "u0/X", "u1/A",
                            10.0, 11.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 10.0, 10.0, elmore, 10.0, two_pole, 10.0,
                            10.0, 10.0, prima, 10.0)

    found = sweep.sweep_figures([sweep_row(13.0, 0.0, 9.4), sweep_row(8.0, 10.0, 10.5)])
    assert found == pytest.approx({"sta_wire_error_pct": 30.0, "two_pole_wire_error_pct": -100.0,
                                   "arnoldi_wire_error_pct": 0.0, "prima_wire_error_pct": -6.0})
    found = sweep.sweep_figures([sweep_row(13.0, 0.0, 10.5), sweep_row(8.0, 10.0, 9.4)])
    assert found["prima_wire_error_pct"] == pytest.approx(-6.0)
    assert sweep.sweep_figures([]) == {"sta_wire_error_pct": None, "two_pole_wire_error_pct": None,
                                           "arnoldi_wire_error_pct": None, "prima_wire_error_pct": None}


def test_sdf_misses_stand_apart_from_the_gated_ones():
    result = result_with([2.0, -3.0])
    for edge, error in zip(timing.EDGES, [13.3, 9.0]):
        found = result.edges[edge]
        found.sta[SDF] = found.ngspice * (1 + error / 100)
        found.stages[SDF] = found.stages[OWN]

    assert figures.misses([result], "ss") == []
    missed = figures.misses([result], "ss", run=SDF)
    assert len(missed) == 1 and missed[0].startswith("n5 ss input rise: +13.30%")
    assert figures.figures([result])["sdf_path_error_pct"] == pytest.approx(13.3)


# The kit's misses

def test_kit_miss_just_past_the_limit_is_listed_with_its_worst_stage():
    result = result_with([2.0, -3.0], [10.01, -9.99])
    found = figures.kit_misses([result], "tt")
    assert [(miss["path"], miss["edge"], miss["error_pct"]) for miss in found] == [("n5", "rise", 10.01)]
    assert found[0]["own_error_pct"] == pytest.approx(2.0)
    assert figures.kit_misses([result_with([2.0, -3.0], [9.99, -10.0])], "tt") == []


def test_kit_miss_gives_the_worst_stage_from_every_source():
    # the shipped u3 cell delay reads 30 ps slow and the own 5 ps fast, on a 100 ps ngspice stage
    path = n5_path()
    pins = path.pins()
    spice = [k * 1e-10 for k in range(len(pins))]
    kit, own = list(spice), list(spice)
    start = pins.index("u3/Y")
    for k in range(start, len(pins)):
        kit[k] += 30e-12
        own[k] -= 5e-12
    stages = {run: [(pin, spice[k], values[k], 5e-11, 6e-11 if run == KIT else 5.1e-11) for k, pin in enumerate(pins)]
              for run, values in ((KIT, kit), (OWN, own))}
    result = figures.PathResult(path)
    ngspice = spice[-1]
    result.edges["rise"] = figures.EdgeResult("rise", ngspice, {KIT: kit[-1], OWN: own[-1]}, stages)

    [miss] = figures.kit_misses([result], "ss", limit=1.0)
    assert (miss["worst_stage"], miss["cell"], miss["pin"]) == ("u3", "sg13g2_a21oi_2", "A1")
    assert (miss["ngspice_ps"], miss["kit_ps"], miss["own_ps"]) == (100.0, 130.0, 95.0)
    assert (miss["ngspice_slew_ps"], miss["kit_slew_ps"], miss["own_slew_ps"]) == (50.0, 60.0, 51.0)
    assert miss["stage_ps"] == 30.0


def test_kit_miss_on_a_path_the_own_liberty_did_not_time():
    [miss] = figures.kit_misses([result_with([None, None], [12.0, 1.0])], "tt")
    assert miss["own_error_pct"] is None and miss["own_ps"] is None


@pytest.mark.parametrize("slews, listed", [((10.01, 0.0), ["rise"]), ((-10.01, 9.99), ["rise"]),
                                           ((9.99, -9.99), []), ((0.0, 10.01), ["fall"])])
def test_kit_slew_miss_just_past_the_limit(slews, listed):
    result = result_with([1.0, 1.0], [1.0, 1.0])
    for edge, error in zip(timing.EDGES, slews):
        table = result.edges[edge].stages[KIT]
        table[2] = (table[2][0], table[2][1], table[2][2], 5e-11, 5e-11 * (1 + error / 100))
        table[4] = (table[4][0], table[4][1], table[4][2], 5e-11, 5e-11)
    found = figures.kit_slew_misses([result], "tt", {"n5": ("u0/Y", "u1/X")})
    assert [miss["edge"] for miss in found] == listed
    assert all(miss["pin"] == "u0/Y" and miss["cell"] == "sg13g2_a21oi_2" for miss in found)
    assert figures.kit_slew_misses([result], "tt", {"n5": ("u1/X",)}) == []
    assert figures.kit_slew_misses([result], "tt", {}) == []


def test_bench_without_a_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert cli.main(["bench", "paths"]) == 1
    assert "needs --corner" in capsys.readouterr().err


def test_bench_refuses_a_corner_whose_voltage_differs(monkeypatch):
    from lirac.kit import Kit
    monkeypatch.setenv("SIGNOFF_VDD", "1.3")
    with pytest.raises(ValueError, match="SIGNOFF_VDD"):
        correlate.check_signoff_corner(Kit().corner("tt"))


@pytest.mark.parametrize("differences, worst", [((4e-12, -9e-12, 1e-12), ("u1", -9e-12)),
                                                ((-9e-12, 4e-12, 1e-12), ("u0", -9e-12)),
                                                ((1e-12, 4e-12, 9e-12), ("u2", 9e-12))])
def test_worst_stage_in_every_order(differences, worst):
    pins = ["in", "u0/A", "u0/Y", "u1/A", "u1/Y", "u2/A", "u2/Y", "out"]
    spice, sta = [0.0] * len(pins), [0.0] * len(pins)
    for k, difference in enumerate(differences):
        start, end = 1 + 2 * k, 3 + 2 * k
        for index in range(start + 1, end + 1):
            spice[index] = spice[start] + 1e-10
            sta[index] = sta[start] + 1e-10 + difference
        for index in range(end + 1, len(pins)):
            spice[index], sta[index] = spice[end], sta[end]
    stages = [(pin, spice[k], sta[k], 5e-11, 5e-11) for k, pin in enumerate(pins)]
    edge = figures.EdgeResult("rise", spice[-1], {timing.GATED: sta[-1]}, {timing.GATED: stages})
    _, where, difference = edge.worst_stage(timing.GATED)
    assert where == worst[0]
    assert difference == pytest.approx(worst[1])


# The pi run, with our own Liberty

def with_pi(result, pi_pct):
    """The result with a pi run whose delay is pi_pct off ngspice's 1 ns on each edge."""
    for edge, value in zip(timing.EDGES, pi_pct):
        result.edges[edge].sta[PI] = 1e-9 * (1 + value / 100)
        result.edges[edge].stages[PI] = [(pin, spice, spice * (1 + value / 100), *slews)
                                                   for pin, spice, _, *slews in result.edges[edge].stages[OWN]]
    return result


@pytest.mark.parametrize("order", [0, 1])
def test_pi_figures_are_the_worst_in_both_orders(order):
    # own +2% and -1%, pi +3% and -4%: changes of 1 / 1.02 and -3 / 0.99 percent
    results = [with_pi(result_with([2.0, -1.0]), [3.0, -4.0]), with_pi(result_with([0.5, 0.5]), [-2.5, 1.0])]
    found = figures.figures(results[::-1] if order else results)
    assert found["pi_path_error_pct"] == pytest.approx(-4.0)
    assert found["pi_change_pct"] == pytest.approx(100 * (0.96 / 0.99 - 1))


def test_pi_just_past_the_gate_is_a_miss():
    missed = figures.misses([with_pi(result_with([2.0, 1.0]), [10.01, 9.99])], "tt", run=PI)
    assert len(missed) == 1 and missed[0].startswith("n5 tt input rise: +10.01%")


def test_no_pi_change_without_the_own_run():
    result = result_with([None, None], [1.0, 2.0])
    for edge in timing.EDGES:
        result.edges[edge].sta[PI] = 1.03e-9
    assert figures.figures([result])["pi_change_pct"] is None


# Stage parts under prima

def prima_edge(arrivals):
    """An edge whose prima run reads each pin of n5 at the given OpenSTA arrivals in ps, against ngspice
    arrivals 100 ps a pin apart."""
    path = n5_path()
    pins = path.pins()
    table = [(pin, k * 1e-10, arrivals[k] * 1e-12, 5e-11, 5e-11) for k, pin in enumerate(pins)]
    return path, figures.EdgeResult("rise", 1e-9, {PRIMA: arrivals[-1] * 1e-12}, {PRIMA: table})


def test_stage_parts_by_hand_and_the_worst_in_both_orders():
    path, edge = prima_edge([0, 0, 110, 200, 300, 400, 500, 600, 700, 800, 900, 1000])
    parts = edge.parts(PRIMA)
    assert len(parts) == 10
    # u0's cell part: 110 ps against 100 ps; its wire part: 90 ps against 100 ps
    assert parts[0][:2] == (0, "cell") and parts[0][4] == pytest.approx(10.0)
    assert parts[1][:2] == (0, "wire") and parts[1][4] == pytest.approx(-10.0)
    result = figures.PathResult(path)
    result.edges["rise"] = edge
    assert figures.figures([result])["prima_stage_error_pct"] == pytest.approx(10.0)

    _, other = prima_edge([0, 0, 100, 200, 300, 400, 500, 600, 700, 788, 900, 1000])
    result.edges["rise"] = other
    assert figures.figures([result])["prima_stage_error_pct"] == pytest.approx(-12.0)


def test_a_part_that_ngspice_reads_at_zero_or_below_has_no_error_and_no_crash():
    path, edge = prima_edge([0, 0, 100, 200, 300, 400, 500, 600, 700, 800, 900, 1000])
    # u1's output reached in ngspice with its input, as a swapped edge would read it
    edge.stages[PRIMA][4] = (edge.stages[PRIMA][4][0], 3e-10, *edge.stages[PRIMA][4][2:])
    parts = edge.parts(PRIMA)
    assert parts[2][1] == "cell" and parts[2][2] == 0.0 and parts[2][4] is None
    result = figures.PathResult(path)
    result.edges["rise"] = edge
    assert figures.figures([result])["prima_stage_error_pct"] is not None
