import re
from types import SimpleNamespace

import pytest

from lirac import spice
from lirac.kit import Kit
from lirac.paths import simulate
from lirac.wire import check
from lirac.wire.tree import Layer, Sink, ladder

METAL2 = Layer("Metal2", 2.535, 0.169)


def test_path_runs_start_longest_first(monkeypatch):
    started = []

    def run_all(runs, jobs, label, with_missed):
        started.extend(run.name for run in runs)
        return [({}, []) for _ in runs]

    class FakeRun:
        def __init__(self, name, cost):
            self.name, self.cost = name, cost
            self.run = SimpleNamespace(name=name, cached=lambda: True)

        def unsettled(self, values, missed):
            return []

        def crossings(self, values):
            return {}

    costs = {"p00": 2.0, "p01": 9.0, "p02": 5.0}
    monkeypatch.setattr(spice, "run_all", run_all)
    paths = [SimpleNamespace(name=name) for name in costs]
    found = simulate.simulate_paths(
        paths, lambda path, first, scale: FakeRun(simulate.run_name(path.name, first), costs[path.name]))

    assert started == ["p01.rise", "p01.fall", "p02.rise", "p02.fall", "p00.rise", "p00.fall"]
    assert {name: {first: run.name for first, (run, _) in runs.items()} for name, runs in found.items()} == \
        {name: {"rise": f"{name}.rise", "fall": f"{name}.fall"} for name in costs}


def test_runs_of_one_name_are_refused():
    class FakeRun:
        name, cost = "p00.rise", 1.0

    with pytest.raises(ValueError, match="two runs are named p00.rise"):
        simulate.simulate(["a", "b"], lambda item, scale: FakeRun())


def test_tree_runs_start_largest_first(monkeypatch, tmp_path):
    started = []
    trees = [ladder(f"n{length}", METAL2, length, 50.0, Sink("u1", "A", 5e-15)) for length in (100, 900, 400)]

    def run_all(runs, jobs, label):
        for run in runs:
            started.append(len(re.findall(r"^r\d+ ", run.deck_text, re.M)))
        return [{"mu0": 1e-12, "area0": 0.0, "t50_0": 1e-12, "end0": 1.0} for _ in runs]

    monkeypatch.setattr(check, "draw_trees", lambda wires: [check.Drawn(tree, "Metal2", 100.0) for tree in trees])
    monkeypatch.setattr(check, "draw_ladders", lambda wires: [])
    monkeypatch.setattr(spice, "run_all", run_all)
    items = check.check(SimpleNamespace(check=True), Kit(), spice_root=tmp_path)

    assert started == [18, 8, 2]
    assert [item.tree for item in items] == ["n100", "n900", "n400"]
