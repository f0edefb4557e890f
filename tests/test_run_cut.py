from pathlib import Path

import pytest

from lirac.cells.characterise import CellCharacteriser
from lirac.cells.transition import RUN_COST, Stats, Transient, cut
from lirac.kit import Kit
from lirac.study import read_study

RELEASE = read_study(Path(__file__).resolve().parents[1] / "studies" / "release.toml")


@pytest.fixture(scope="module")
def kit():
    return Kit()


def characteriser(kit, cell, corner, jobs=2):
    return CellCharacteriser(kit, kit.corner(corner), kit.header(corner), kit.shipped(corner, cells=[cell]), cell,
                             spice_root="unused", jobs=jobs)


@pytest.fixture(scope="module")
def a21oi_2(kit):
    return characteriser(kit, "sg13g2_a21oi_2", "tt")


def cost_of(cell, point):
    pins = list(dict.fromkeys(state.pin for state in cell.all_states()))
    return 2 * len(cell.all_states()) * Transient(cell, pins, *point).time_steps


def unequal_batch(cell):
    """Points of very unequal cost: the grid's last row and column and its first few points."""
    points = [(cell.index_1[-1], load) for load in cell.index_2] + [(slew, cell.index_2[-1]) for slew in cell.index_1]
    return list(dict.fromkeys(points + [(cell.index_1[0], load) for load in cell.index_2[:4]]))


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_batch_is_cut_into_runs_of_about_equal_cost(a21oi_2, reverse):
    points = unequal_batch(a21oi_2)
    costs = {point: cost_of(a21oi_2, point) for point in points}
    assert max(costs.values()) > 4 * min(costs.values())
    total = sum(costs.values())
    runs = cut(a21oi_2, points[::-1] if reverse else points, run_cost=total / 4.5)

    assert len(runs) == 5
    held = [point.point for run in runs for point in run.points]
    assert sorted(held) == sorted(points)
    totals = [sum(costs[point.point] for point in run.points) for run in runs]
    assert [run.cost for run in runs] == pytest.approx(totals, rel=1e-12)
    assert max(totals) - min(totals) < max(costs.values())
    assert totals == sorted(totals, reverse=True)


def test_cut_is_the_same_in_either_order_and_for_any_worker_count(kit, a21oi_2):
    points = unequal_batch(a21oi_2)
    forward = [run.deck for run in cut(a21oi_2, points, run_cost=RUN_COST / 8)]
    assert len(forward) > 2
    assert [run.deck for run in cut(a21oi_2, points[::-1], run_cost=RUN_COST / 8)] == forward
    one_worker = characteriser(kit, "sg13g2_a21oi_2", "tt", jobs=1)
    assert [run.deck for run in cut(one_worker, points, run_cost=RUN_COST / 8)] == forward


def test_run_count_follows_the_cost_per_run(a21oi_2):
    points = unequal_batch(a21oi_2)
    total = sum(cost_of(a21oi_2, point) for point in points)
    assert len(cut(a21oi_2, points, run_cost=total / 3 * (1 + 1e-9))) == 3
    assert len(cut(a21oi_2, points, run_cost=total / 3 * (1 - 1e-9))) == 4
    assert len(cut(a21oi_2, points, run_cost=10 * total)) == 1

    # never more runs than points
    assert len(cut(a21oi_2, points[:2], run_cost=total / 100)) == 2


def test_a_point_given_twice_is_run_once(a21oi_2):
    point = (a21oi_2.index_1[3], a21oi_2.index_2[3])
    run, = cut(a21oi_2, [point, point])
    assert [each.point for each in run.points] == [point]


@pytest.mark.parametrize("corner", RELEASE.corners)
@pytest.mark.parametrize("cell", RELEASE.cells)
def test_every_grid_of_the_release_study_gives_at_least_four_runs(kit, cell, corner):
    found = characteriser(kit, cell, corner)
    runs = cut(found, [(slew, load) for slew in found.index_1 for load in found.index_2])
    print(f"{cell} {corner}: {len(runs)} runs of the grid")
    assert len(runs) >= 4


def test_stats_add_the_runs_instance_time_steps(a21oi_2):
    runs = cut(a21oi_2, unequal_batch(a21oi_2))
    stats = Stats()
    stats.add(runs)

    # every point's steps by hand: instances times stop time over maximum step
    by_hand = sum(cost_of(a21oi_2, point) for point in unequal_batch(a21oi_2))
    assert stats.instance_steps == pytest.approx(by_hand, rel=1e-12)
    assert stats.runs == len(runs)
    assert stats.instances == sum(2 * len(a21oi_2.all_states()) * len(run.points) for run in runs)


# Groups of side states (N31)

def test_state_groups_hold_at_most_eight_states_in_order():
    from lirac.cells.transition import STATES_PER_RUN, state_groups

    assert STATES_PER_RUN == 8
    for count, sizes in ((1, [1]), (6, [6]), (8, [8]), (9, [5, 4]), (12, [6, 6]), (21, [7, 7, 7]), (64, [8] * 8),
                         (65, [8] * 2 + [7] * 7)):
        groups = state_groups(list(range(count)))
        assert [len(group) for group in groups] == sizes, count
        assert [state for group in groups for state in group] == list(range(count))


def test_release_cells_keep_one_group_and_their_runs(kit):
    from lirac.cells.transition import state_groups

    for cell in RELEASE.cells:
        found = characteriser(kit, cell, "tt")
        assert len(state_groups(found.all_states())) == 1, cell


@pytest.fixture(scope="module")
def mux4_1(kit):
    return characteriser(kit, "sg13g2_mux4_1", "tt")


def test_mux4_runs_are_cut_by_groups_of_states_and_points(mux4_1):
    points = [(slew, load) for slew in mux4_1.index_1[:4] for load in mux4_1.index_2]
    runs = cut(mux4_1, points)

    # every run holds 8 of the 64 states, 16 instances, and each group holds every point once
    assert {run.instances for run in runs} == {16}
    by_group = {}
    for run in runs:
        by_group.setdefault(tuple(run.states), []).extend(point.point for point in run.points)
    assert len(by_group) == 8
    held_states = [state for group in by_group for state in group]
    assert len(held_states) == 64 and set(held_states) == set(mux4_1.all_states())
    for held in by_group.values():
        assert sorted(held) == sorted(points)
    # several points a run, which is the point of the groups
    assert sum(len(run.points) for run in runs) / len(runs) >= 3
    assert [run.cost for run in runs] == sorted((run.cost for run in runs), reverse=True)


# ngspice's set-up and transient seconds, from the rusage lines of a log

ELAPSED = "Total elapsed time (seconds) = {} \n"


def test_seconds_of_a_log(a21oi_2):
    run, = cut(a21oi_2, [(a21oi_2.index_1[3], a21oi_2.index_2[3])])
    text = "Circuit: x\n" + ELAPSED.format("0.412") + "lirac_point 0\n...\n" + ELAPSED.format("3.130") + "lirac_done\n"
    assert run.seconds(text) == pytest.approx((0.412, 2.718))


@pytest.mark.parametrize("times", [[], ["0.4"], ["0.4", "1.0", "2.0"], ["0.4", "x1"], ["2.0", "1.0"], ["nan", "1"]],
                         ids=["none", "one", "three", "garbled", "out of order", "not a number"])
def test_log_without_two_good_elapsed_times_fails(a21oi_2, times):
    from lirac.spice import SpiceError

    run, = cut(a21oi_2, [(a21oi_2.index_1[3], a21oi_2.index_2[3])])
    text = "".join(ELAPSED.format(value) for value in times) + "lirac_done\n"
    with pytest.raises(SpiceError, match="elapsed"):
        run.seconds(text, folder="log")


def test_stats_add_the_seconds_of_read_runs(a21oi_2):
    run, = cut(a21oi_2, [(a21oi_2.index_1[3], a21oi_2.index_2[3])])
    stats = Stats()
    for setup, transient in ((0.5, 2.25), (1.0, 7.5)):
        run.setup_seconds, run.transient_seconds = setup, transient
        stats.time(run)
    assert (stats.setup_seconds, stats.transient_seconds) == (1.5, 9.75)
