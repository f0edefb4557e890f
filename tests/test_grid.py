import pytest

from lirac.cells import grid
from lirac.cells.characterise import Unseen, split_plan

SLEWS_7 = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS_7 = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
TIME_UNIT = 1e-9

# values[i][j] = 1 + 2 i + 7 j + 0.5 i j on unequal spacings
INDEX_1 = [0.0, 0.5, 2.0]
INDEX_2 = [1.0, 2.0, 6.0]
VALUES = [[1.0, 8.0, 15.0],
          [3.0, 10.5, 18.0],
          [5.0, 13.0, 21.0]]


# Interpolation

def test_bilinear_gives_grid_values_at_grid_points():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert grid.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == VALUES[i][j]


@pytest.mark.parametrize("x, y, expected", [
    (0.125, 1.5, 5.0625),
    (1.625, 5.0, 18.28125),
    (1.625, 1.5, 8.4375),
    (2.0, 6.0, 21.0),
], ids=["first_intervals", "last_intervals", "last_and_first", "last_point"])
def test_bilinear_between_grid_points(x, y, expected):
    assert grid.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x, y", [(2.5, 2.0), (-0.1, 2.0), (0.5, 0.5), (0.5, 6.5)])
def test_bilinear_outside_the_index_raises(x, y):
    with pytest.raises(ValueError):
        grid.bilinear(INDEX_1, INDEX_2, VALUES, x, y)


# Index with midpoints

def test_midpoints_make_13_from_7():
    index = grid.with_midpoints(SLEWS_7)

    assert len(index) == 13
    assert index[::2] == SLEWS_7
    assert index[1] == pytest.approx(0.0576)
    assert index[-2] == pytest.approx(1.8852)


@pytest.mark.parametrize("index", [[0.1, 0.1, 0.2], [0.1, 0.3, 0.2], [0.1]])
def test_midpoints_need_an_increasing_index(index):
    with pytest.raises(ValueError):
        grid.with_midpoints(index)


# Unseen points

def test_unseen_points_on_the_kit_grid():
    index_1 = grid.with_midpoints(SLEWS_7)
    index_2 = grid.with_midpoints(LOADS_7)
    unseen = grid.unseen_points(index_1, index_2)

    # 12 on the diagonal, 12 in the last row, 12 in the last column
    assert len(unseen) == 36
    for (x, y), axes in unseen.items():
        assert not (x in index_1 and y in index_2)
        assert index_1[0] < x <= index_1[-1] and index_2[0] < y <= index_2[-1]
        for axis, index, value in ((1, index_1, x), (2, index_2, y)):
            if axis in axes:
                k = axes[axis]
                assert value == pytest.approx(0.5 * (index[k] + index[k + 1]), abs=1e-9)
            else:
                assert value in index

    middles_1 = [x for x, _ in grid.midpoints(index_1)]
    middles_2 = [y for y, _ in grid.midpoints(index_2)]
    assert all((index_1[-1], y) in unseen for y in middles_2)
    assert all((x, index_2[-1]) in unseen for x in middles_1)
    assert all((x, y) in unseen for x, y in zip(middles_1, middles_2))
    assert unseen[(index_1[-1], middles_2[-1])] == {2: 11}
    assert unseen[(middles_1[0], index_2[-1])] == {1: 0}


def test_split_lands_on_the_unseen_point():
    index_1 = grid.with_midpoints(SLEWS_7)
    index_2 = grid.with_midpoints(LOADS_7)
    (x, y), axes = next(iter(grid.unseen_points(index_1, index_2).items()))

    new_1, added_1 = grid.split(index_1, [axes[1]])
    new_2, added_2 = grid.split(index_2, [axes[2]])
    assert (added_1, added_2) == ([x], [y])
    assert x in new_1 and y in new_2


# Split rule

def unseen(table_ns, reference_ns, axes):
    return Unseen("sg13g2_inv_4", "tt", "A", None, "cell_rise", 0.0, 0.0, table_ns, reference_ns, axes)


@pytest.mark.parametrize("table_ns, reference_ns, splits", [
    (0.1026, 0.100, True),
    (0.1024, 0.100, False),
    (0.0109, 0.010, False),
    (0.0112, 0.010, True),
], ids=["past_both", "under_pct", "under_ps", "past_ps_of_small_value"])
def test_split_of_one_miss(table_ns, reference_ns, splits):
    (index_1, added_1), (index_2, added_2) = split_plan(
        [unseen(table_ns, reference_ns, {1: 1, 2: 0})], INDEX_1, INDEX_2, TIME_UNIT)

    if splits:
        assert (added_1, added_2) == ([1.25], [1.5])
        assert (index_1, index_2) == ([0.0, 0.5, 1.25, 2.0], [1.0, 1.5, 2.0, 6.0])
    else:
        assert (added_1, added_2) == ([], [])
        assert (index_1, index_2) == (INDEX_1, INDEX_2)


def test_full_axis_gains_no_point():
    full = [float(k) for k in range(grid.MAX_POINTS)]
    (index_1, added_1), (_, added_2) = split_plan([unseen(0.110, 0.100, {1: 3, 2: 0})], full, INDEX_2, TIME_UNIT)

    assert added_1 == [] and index_1 == full
    assert added_2 == [1.5]


@pytest.mark.parametrize("reverse", [False, True])
def test_last_free_point_goes_to_the_worse_miss(reverse):
    index = [float(k) for k in range(grid.MAX_POINTS - 1)]
    errors = [unseen(0.103, 0.100, {1: 2}), unseen(0.106, 0.100, {1: 9})]
    if reverse:
        errors.reverse()
    (new_index, added), _ = split_plan(errors, index, INDEX_2, TIME_UNIT)

    assert added == [9.5]
    assert len(new_index) == grid.MAX_POINTS


@pytest.mark.parametrize("error, reference, expected", [
    (2.51, 100.0, True),
    (2.49, 100.0, False),
    (-2.51, 100.0, True),
    (1.01, 10.0, True),
    (0.99, 10.0, False),
], ids=["past_pct", "under_pct", "past_pct_negative", "past_floor", "under_floor"])
def test_misses(error, reference, expected):
    assert grid.misses(error, reference, 2.5, 1.0) is expected
