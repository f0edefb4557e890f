import re
from types import SimpleNamespace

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
    simulate.simulate(paths, lambda path, scale: FakeRun(path.name, costs[path.name]))

    assert started == ["p01", "p02", "p00"]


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
