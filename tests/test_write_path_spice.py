from pathlib import Path

import pytest

from lirac import spice
from lirac.kit import Kit
from lirac.paths import runs, second
from lirac.study import read_study

STUDY = Path(__file__).resolve().parents[1] / "studies/release.toml"
CORNER = "tt"
LIMIT_PCT = 1.0


@pytest.fixture(scope="module")
def second_runs(tmp_path_factory):
    """OpenSTA's decks and ours of p00 and p20 of the release set, which have an RC net after every stage."""
    spice.require_tool("sta")
    spice.require_tool("ngspice")
    study = read_study(STUDY)
    kit = Kit(study.kit)
    paths = {path.name: path for path in runs.generate_set(study, kit)[0]}
    folder = tmp_path_factory.mktemp("second")
    found = {}
    for name in ("p00", "p20"):
        path = paths[name]
        assert path.nets and all(net.length_um > 0 for net in path.nets)
        found[name] = second.compare(study, kit, CORNER, path, jobs=1, sta_root=folder / "sta",
                                     spice_root=folder / "spice")
    return found


@pytest.mark.parametrize("name, edge", [("p00", "rise"), ("p00", "fall"), ("p20", "rise"), ("p20", "fall")])
def test_opensta_deck_agrees_with_ours(second_runs, name, edge):
    result = second_runs[name][edge]
    line = (f"{name} {CORNER} in {edge}: OpenSTA deck {result.opensta * 1e12:.2f} ps, "
            f"ours {result.ours * 1e12:.2f} ps, {result.difference_pct:+.3f}%")
    print(line)
    assert abs(result.difference_pct) <= LIMIT_PCT, line


def test_wire_delays_agree_with_opensta_deck(second_runs):
    """The wire-estimate report's ngspice wire delay, from driver pin to sink pin, in a second simulation."""
    study = read_study(STUDY)
    path = runs.generate_set(study, Kit(study.kit))[0][0]
    delays = second_runs[path.name]

    pins = path.pins()
    lines, misses = [], []
    for edge, result in delays.items():
        for k in range(2, len(pins) - 2, 2):
            driver, sink = pins[k], pins[k + 1]
            theirs = result.arrivals[sink][0] - result.arrivals[driver][0]
            ours = result.arrivals[sink][1] - result.arrivals[driver][1]
            line = f"{path.name} in {edge}: {driver} -> {sink}: {theirs * 1e12:.3f} ps against ours {ours * 1e12:.3f} ps"
            lines.append(line)
            if abs(theirs - ours) > 0.01 * abs(ours) + 0.05e-12:
                misses.append(line)
    print("\n".join(lines))
    assert len(lines) == 2 * (len(path.stages) - 1)
    assert not misses, "\n".join(misses)
