from pathlib import Path

import pytest

from lirac import spice
from lirac.kit import Kit
from lirac.paths import correlate, generate, playback
from lirac.study import read_study
from lirac.wire import reduce
from lirac.wire import tree as rc
from path_cases import METAL2, stage, three_stages

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def played(kit, tmp_path_factory):
    """three_stages() at tt through correlate_corner, with the pi played back at each stage."""
    tmp_path = tmp_path_factory.mktemp("playback")
    study = read_study(ROOT / "studies/release.toml")
    path = three_stages()
    [result] = correlate.correlate_corner(study, kit, "tt", [path], jobs=2, own_folder=tmp_path / "none",
                                          out=tmp_path / "paths")
    return path, result


def test_every_stage_and_edge_is_played_back(played):
    path, result = played
    assert sorted((row.stage, row.edge) for row in result.playback) == \
        sorted((stage.instance, edge) for stage in path.stages for edge in ("rise", "fall"))


def test_first_stage_delay_is_the_path_s_own(played):
    """The first stage's input is the driver waveform's edge in the path and a ramp of the same slew in the
    bench, so its delay into the whole net agrees with the path run's within 5%; an output read at the
    wrong edge would be far out."""
    path, result = played
    pins = path.pins()
    for row in result.playback:
        if row.stage != "u0":
            continue
        edge = next(edge for edge in ("rise", "fall") if generate.pin_edges(path, edge)[1] == row.edge)
        stages = result.edges[edge].stages["dmp_ceff_elmore"]
        in_path = (stages[2][1] - stages[1][1]) * 1e12
        assert pins[2] == "u0/Y"
        assert row.full_delay_ps == pytest.approx(in_path, rel=0.05), row.edge


def test_pi_of_the_branched_net_is_close(played):
    _, result = played
    for row in result.playback:
        assert abs(row.delay_error_pct) < 2.0, row
        assert row.full_slew_ps > 0 and row.pi_slew_ps > 0


def test_a_one_section_net_is_its_own_pi(kit, tmp_path):
    """One pi section is its own pi model, so both drivers see the same circuit."""
    inverter = stage(0, "sg13g2_inv_4", "A", "Y")
    tree = rc.ladder("n1", METAL2, 40.0, 50.0, rc.Sink("u1", "A", 8e-15))
    pi = reduce.pi_model(tree)
    hand = (0.169e-15 * 20, 2.535 * 40, 0.169e-15 * 20 + 8e-15)
    assert (pi.near, pi.resistance, pi.far) == pytest.approx(hand, rel=1e-9)

    bench = playback.Bench("hand.u0", "hand", inverter, tree, 50e-12, 40e-12, 60e-12, 60e-12)
    run = playback.PlaybackRun(bench, kit, kit.corner("tt"), kit.header("tt"), spice_root=tmp_path)
    [values] = spice.run_all([run.run], jobs=1)
    assert run.unsettled(values, []) == []
    [_, falling] = table = playback.rows("tt", [(bench, run.crossings(values))])
    for row in table:
        assert row.pi_delay_ps == pytest.approx(row.full_delay_ps, rel=1e-4)
        assert row.pi_slew_ps == pytest.approx(row.full_slew_ps, rel=1e-4)
    assert falling.edge == "fall" and falling.full_delay_ps > 0


def test_worst_row_in_both_orders():
    low = playback.Row("tt", "p00", "u0", "sg13g2_inv_4", "n1", "rise", 100.0, 97.0, 50.0, 51.0)
    high = playback.Row("tt", "p00", "u1", "sg13g2_inv_4", "n2", "rise", 100.0, 102.0, 50.0, 45.0)
    for table in ([low, high], [high, low]):
        assert playback.worst(table, "delay_error_pct") is low
        assert playback.worst(table, "slew_error_pct") is high
    assert playback.worst([], "delay_error_pct") is None


def test_a_long_net_reads_apart_from_its_pi(kit, tmp_path):
    """buf_8 into 1500 um of Metal2: the line shields most of its capacitance from a strong driver,
    which the pi holds only to three moments. The pi read 11.5% slow rising and 9.2% falling."""
    buffer = stage(0, "sg13g2_buf_8", "A", "X", sense="positive_unate")
    tree = rc.ladder("n1", METAL2, 1500.0, 50.0, rc.Sink("u1", "A", 8e-15))
    bench = playback.Bench("hand.u0", "hand", buffer, tree, 30e-12, 30e-12, 600e-12, 900e-12)
    run = playback.PlaybackRun(bench, kit, kit.corner("tt"), kit.header("tt"), spice_root=tmp_path)
    [values] = spice.run_all([run.run], jobs=1)
    assert run.unsettled(values, []) == []
    for row in playback.rows("tt", [(bench, run.crossings(values))]):
        assert 1 < row.delay_error_pct < 25, row
        assert row.pi_slew_ps < row.full_slew_ps, row


# The limit: 5% or 2 ps, whichever is larger

def row(full_delay, pi_delay, full_slew, pi_slew, net="n1", edge="rise"):
    return playback.Row("tt", "p00", "u0", "sg13g2_buf_8", net, edge, full_delay, pi_delay, full_slew, pi_slew)


@pytest.mark.parametrize("full, pi, misses", [
    (100.0, 105.01, True), (100.0, 104.99, False), (100.0, 94.99, True), (100.0, 95.01, False),  # 5% of 100 ps
    (20.0, 22.01, True), (20.0, 21.99, False), (20.0, 17.99, True), (20.0, 18.01, False)])  # 2 ps over 5% of 20 ps
def test_limit_just_past_and_just_inside(full, pi, misses):
    for found in (row(full, pi, 50.0, 50.0), row(50.0, 50.0, full, pi)):
        assert bool(playback.misses([found])) is misses, found
    assert bool(playback.beyond(row(full, pi, full, pi))) is misses


def test_misses_are_listed_by_net():
    table = [row(100.0, 100.0, 50.0, 50.0, "n1", "rise"), row(100.0, 110.0, 50.0, 50.0, "n2", "rise"),
             row(100.0, 100.0, 50.0, 40.0, "n2", "fall"), row(100.0, 104.0, 50.0, 51.0, "n3", "fall")]
    found = playback.misses(table)
    assert list(found) == [("tt", "p00", "n2")] and found[("tt", "p00", "n2")] == table[1:3]
    [line] = playback.describe_misses(table)
    assert line == ("p00/n2 tt (u0 buf_8): input rise: delay +10.00% (110.00 ps against 100.00 ps); "
                    "input fall: slew -20.00% (40.00 ps against 50.00 ps); beyond 5% or 2 ps")


def test_garbled_row_fails():
    with pytest.raises(TypeError):
        playback.misses([row(100.0, None, 50.0, 50.0)])
