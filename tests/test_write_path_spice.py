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


class Header:
    time_unit = 1e-9
    slew_derate = 1.0
    slew_lower_rise = slew_lower_fall = 0.2
    slew_upper_rise = slew_upper_fall = 0.8


class Drawn:
    input_slew = 0.1


RAMP = "* deck\nv1 in 0 pwl(\n+0.000e+00 0.000e+00\n+1.667e-10 1.200e+00\n+2.000e-09 1.200e+00\n+)\n.end\n"


def test_opensta_ramp_becomes_the_driver_waveform():
    text = second.driver_edge(RAMP, Drawn(), "rise", 1.2, Header())
    numbers = [float(value) for line in text.splitlines() if line.startswith("+") and line != "+)"
               for value in line[1:].split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    assert points[0] == (0.0, 0.0) and points[-1] == (2e-9, 1.2)
    # 20 to 80% in the slew, 0.1 ns, where the ramp it replaces took 0.1 ns too
    times = dict((round(volts / 1.2, 6), time) for time, volts in points)
    assert times[0.8] - times[0.2] == pytest.approx(0.1e-9, rel=1e-6)
    assert len(points) == 17 and text.endswith(")\n.end\n")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("v1 in 0", "v1 out 0"),
    lambda text: text.replace("+1.667e-10 1.200e+00\n", "+1.667e-10 1.2x00\n"),
    lambda text: text.replace("+0.000e+00 0.000e+00\n", "+0.000e+00 1.200e+00\n"),
    lambda text: text.replace("+2.000e-09", "+3.000e-10"),
], ids=["no_source", "garbled_number", "wrong_level", "ends_too_soon"])
def test_garbled_opensta_source_fails(garble):
    with pytest.raises(second.SecondError):
        second.driver_edge(garble(RAMP), Drawn(), "rise", 1.2, Header())
