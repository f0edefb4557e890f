import importlib.util
import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from lirac import cli, spice
from lirac.kit import Kit
from lirac.study import read_study
from lirac.wire import check, elmore
from lirac.wire.tree import Layer, RCTree, Sink, TreeError, branched, ladder

ROOT = Path(__file__).resolve().parents[1]
METAL2 = Layer("Metal2", 2.535, 0.169)
METAL4 = Layer("Metal4", 0.631, 0.166)


@pytest.fixture(scope="module")
def kit():
    spice.require_tool("ngspice")
    return Kit()


@pytest.fixture(scope="module")
def spice_root(tmp_path_factory):
    return str(tmp_path_factory.mktemp("spice"))


def simulate(tree, kit, spice_root):
    run = check.TreeRun(tree, kit, spice_root)
    return run, run.read(run.run.execute())


def item(error_pct, tree="t00", sink="s0", t50=0.5e-12, elmore_delay=1e-12, d2m=0.5e-12):
    return check.Item(tree=tree, kind="tree", sink=sink, estimate="elmore", layer="Metal2", length_um=100.0,
                      value=1e-12 * (1 + error_pct / 100), moment=1e-12, elmore=elmore_delay, t50=t50,
                      spice_t50=t50, d2m=d2m)


# ngspice against the engine and the closed forms

@pytest.mark.parametrize("load", [0.0, 8e-15])
def test_ladder_moment_against_the_closed_form(kit, spice_root, load):
    spec = check.LadderSpec("l", METAL2, 500.0, 50.0, load)
    _, [(_, moment, _, _)] = simulate(spec.tree(), kit, spice_root)

    assert spec.sections == 10
    assert abs(spec.closed_form() - moment) / moment < 1e-3
    assert abs(elmore.delays(spec.tree())["s10"] - moment) / moment < 1e-3


def test_short_net_needs_the_source_edge_cancelled(kit, spice_root):
    # 200 um of Metal4 into one pin: the 1 ps ramp adds half its length to the integral of 1 - v (R3)
    tree = ladder("short", METAL4, 200.0, 50.0, Sink("u1", "A", 5e-15))
    _, [(node, moment, uncancelled, _)] = simulate(tree, kit, spice_root)
    delay = elmore.delays(tree)[node]

    assert abs(moment - delay) / delay < 0.01
    assert abs(uncancelled - delay) / delay > 0.01
    assert uncancelled - moment == pytest.approx(check.RAMP / 2, rel=0.02)


def test_exact_t50_against_ngspice(kit, spice_root):
    sinks = [Sink("", "s0", 10e-15), Sink("", "s1", 3e-15), Sink("", "s2", 15e-15)]
    tree = branched("t", METAL2, 1500.0, 50.0, sinks, (1.0, 0.5, 0.8, 0.3), (1,))
    run, found = simulate(tree, kit, spice_root)

    for node, _, _, spice_t50 in found:
        assert run.solution.t50(node) > 50 * check.RAMP
        assert abs(spice_t50 - run.solution.t50(node)) / run.solution.t50(node) < 0.01


def test_unsettled_sink_fails(kit, spice_root):
    run = check.TreeRun(ladder("n", METAL2, 100.0, 50.0, Sink("u1", "A", 5e-15)), kit, spice_root)
    values = {"mu0": 1e-12, "area0": 1e-12, "t50_0": 1e-12, "end0": 1 - 2e-6}
    with pytest.raises(check.CheckError, match="reached only 0.999998 V"):
        run.read(values)
    assert run.read({**values, "end0": 1 - 0.5e-6})[0][1] == 1e-12


# Refused trees

def test_loop_and_zero_resistance_are_refused(kit, spice_root):
    looped = RCTree("looped")
    looped.add_resistor("root", "a", 10.0)
    looped.add_resistor("a", "b", 10.0)
    looped.add_resistor("b", "root", 10.0)
    looped.add_capacitance("b", 1e-15)
    with pytest.raises(TreeError, match="resistor loop"):
        check.TreeRun(looped, kit, spice_root)

    shorted = RCTree("shorted")
    shorted.add_resistor("root", "a", 0.0)
    shorted.add_capacitance("a", 1e-15)
    with pytest.raises(TreeError, match="root -> a is 0.0 ohm"):
        check.TreeRun(shorted, kit, spice_root)


def test_study_without_a_check_table_fails(kit):
    study = read_study(ROOT / "studies/release.toml")
    with pytest.raises(check.CheckError, match=r"no \[wires.check\]"):
        check.check(replace(study.wires, check=None), kit)


# Figures

@pytest.mark.parametrize("errors", [(0.3, -0.7, 0.1), (0.1, 0.3, -0.7), (-0.7, 0.1, 0.3)])
def test_worst_item_in_every_order(errors):
    items = [item(error, sink=f"s{k}") for k, error in enumerate(errors)]
    assert check.figures(items)["elmore_moment_error_pct"] == pytest.approx(-0.7)


def test_error_just_past_the_limit_prints_above_it(monkeypatch, capsys):
    for error, above in ((1.01, True), (0.99, False), (-1.01, True)):
        report = {"figures": check.figures([item(0.2), item(error, sink="s1")]), "counterexamples": [],
                  "misses": [], "d2m_over_bound": []}
        monkeypatch.setattr(check, "run_study", lambda *arguments, report=report: report)
        assert cli.main(["bench", "wires"]) == 0
        printed = capsys.readouterr().out.splitlines()
        value = float(next(line for line in printed if line.startswith("elmore_moment_error_pct = ")).split("=")[1])
        assert (value > check.GATE_PCT) == above


def test_counterexample_is_listed_by_tree_and_sink():
    items = [item(0.0, tree="t03", sink="s2", t50=1.2e-12, elmore_delay=1e-12),
             item(0.0, tree="t04", sink="s0", t50=1e-12, elmore_delay=1e-12),
             item(0.0, tree="t05", sink="s1", t50=0.9e-12, elmore_delay=1e-12)]
    found = check.figures(items)

    assert found["t50_over_elmore_count"] == 1
    assert [(bad.tree, bad.sink) for bad in check.counterexamples(items)] == [("t03", "s2")]
    assert found["t50_over_elmore_most"] == pytest.approx(1.2)
    assert "t03 sink s2" in check.describe_counterexample(check.counterexamples(items)[0])


def test_empty_set_fails():
    with pytest.raises(check.CheckError, match="no sink"):
        check.figures([])


# The release set and its planted faults (N2)

def test_release_set_is_seeded():
    wires = read_study(ROOT / "studies/release.toml").wires
    first = [(drawn.tree.name, drawn.layer, drawn.length_um, sorted(drawn.tree.sinks))
             for drawn in check.draw_trees(wires) + check.draw_ladders(wires)]
    second = [(drawn.tree.name, drawn.layer, drawn.length_um, sorted(drawn.tree.sinks))
              for drawn in check.draw_trees(wires) + check.draw_ladders(wires)]

    assert first == second
    assert len(first) == 60
    assert {count for *_, sinks in first[:50] for count in [len(sinks)]} == {2, 3, 4}


def patched_check(tmp_path, name):
    copy = tmp_path / "copy"
    (copy / "lirac/wire").mkdir(parents=True)
    for file in ("check.py", "elmore.py", "reduce.py"):
        shutil.copy(ROOT / "lirac/wire" / file, copy / "lirac/wire" / file)
    patch = ROOT / "tests/faults" / f"{name}.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)

    modules = {}
    for file in ("elmore", "reduce", "check"):
        spec = importlib.util.spec_from_file_location(f"patched_{file}", copy / "lirac/wire" / f"{file}.py")
        modules[file] = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(modules[file])
        # each copy reads the copies before it: check reads the copy's Elmore engine and moments
        for earlier in modules:
            if hasattr(modules[file], earlier) and earlier != file:
                setattr(modules[file], earlier, modules[earlier])
    return modules["check"]


def test_planted_second_moment_puts_d2m_above_the_bound(tmp_path, kit, spice_root):
    """With m2 in place of μ2, D2M reads √2 long, above 0.980 Elmore at the far-end sinks."""
    wires = read_study(ROOT / "studies/release.toml").wires
    items = check.check(wires, kit, spice_root=spice_root)
    faulty = patched_check(tmp_path, "d2m_second_moment")
    planted = faulty.check(wires, kit, spice_root=spice_root)

    assert check.figures(items)["d2m_over_bound_count"] == 0
    assert faulty.figures(planted)["d2m_over_bound_count"] > 0
    for clean, bad in zip(items, planted):
        assert bad.d2m == pytest.approx(math.sqrt(2) * clean.d2m, rel=1e-9)


@pytest.mark.parametrize("name", ["ladder_lumped", "elmore_full_path"])
def test_planted_fault_moves_the_figure_past_the_limit(tmp_path, kit, spice_root, name):
    wires = read_study(ROOT / "studies/release.toml").wires
    clean = check.figures(check.check(wires, kit, spice_root=spice_root))["elmore_moment_error_pct"]
    faulty = patched_check(tmp_path, name)
    planted = faulty.figures(faulty.check(wires, kit, spice_root=spice_root))["elmore_moment_error_pct"]

    assert abs(clean) < check.GATE_PCT
    assert abs(planted) > check.GATE_PCT


def test_lumped_ladder_figure_against_a_hand_calculation(tmp_path, kit, spice_root):
    # with the patch the closed form reads R_t (C_t + C_L), so the ladder's error is known from the study
    wires = read_study(ROOT / "studies/release.toml").wires
    faulty = patched_check(tmp_path, "ladder_lumped")
    items = [one for one in faulty.check(wires, kit, spice_root=spice_root) if one.estimate == "closed_form"]
    ladders = {drawn.tree.name: drawn.ladder for drawn in check.draw_ladders(wires)}

    for one in items:
        spec = ladders[one.tree]
        lumped = spec.sections * spec.resistance * (spec.sections * spec.capacitance + spec.load)
        assert one.value == pytest.approx(lumped, rel=1e-12)
        assert one.error_pct == pytest.approx(100 * (lumped - one.moment) / one.moment)
    assert max(abs(one.error_pct) for one in items) > 10 * check.GATE_PCT



# D2M against the exact t50, reported beside the gate

def test_d2m_figure_is_the_worst_sink_in_both_orders():
    low = item(0.1, sink="s0", t50=1e-12, d2m=0.97e-12)
    high = item(0.1, sink="s1", t50=1e-12, d2m=1.02e-12)
    for items in ([low, high], [high, low]):
        found = check.figures(items)
        assert found["d2m_error_pct"] == pytest.approx(-3.0)
        assert "sink s0" in found["d2m_worst"] and "-3.000%" in found["d2m_worst"]


def test_d2m_just_past_the_bound_is_counted():
    bound = math.sqrt(2) * math.log(2)
    assert bound == pytest.approx(0.98026, abs=1e-5)
    inside = item(0.1, sink="s0", elmore_delay=1e-12, d2m=0.9802e-12)
    past = item(0.1, sink="s1", elmore_delay=1e-12, d2m=0.9803e-12)
    for items in ([inside, past], [past, inside]):
        assert check.figures(items)["d2m_over_bound_count"] == 1
        assert check.d2m_over_bound(items) == [past]
    assert check.figures([inside])["d2m_over_bound_count"] == 0


def test_d2m_nearer_share_in_both_orders():
    # t50 0.5 ps and Elmore 1 ps: D2M at 0.6 ps is nearer, at 1.6 ps further, at 1.5 ps equally near
    nearer = item(0.1, sink="s0", d2m=0.6e-12)
    further = item(0.1, sink="s1", d2m=1.6e-12)
    tie = item(0.1, sink="s2", d2m=1.5e-12)
    for items in ([nearer, further, tie], [tie, further, nearer]):
        assert check.figures(items)["d2m_nearer_pct"] == pytest.approx(100 / 3)
    # the closed form of a ladder is no sink of its own
    ladder_form = replace(nearer, estimate="closed_form")
    assert check.figures([further, ladder_form])["d2m_nearer_pct"] == 0.0


def test_d2m_is_held_to_the_exact_t50_and_not_to_the_ramp():
    found = item(0.1, t50=1e-12, d2m=1.1e-12)
    found.spice_t50 = 2e-12
    assert found.d2m_error_pct == pytest.approx(10.0)
