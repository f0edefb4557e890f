"""Table index, unseen points, interpolation and the split rule."""

import bisect

import numpy as np

MAX_POINTS = 16


def with_midpoints(index):
    index = [float(value) for value in index]
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise ValueError(f"index {index} is not strictly increasing")
    points = []
    for a, b in zip(index, index[1:]):
        points += [a, round(0.5 * (a + b), 9)]
    return points + [index[-1]]


def interval(index, value):
    """Number of the interval that holds value; the last interval holds the last point."""
    if not index[0] <= value <= index[-1]:
        raise ValueError(f"{value} lies outside the index {index[0]} to {index[-1]}")
    return min(bisect.bisect_right(index, value) - 1, len(index) - 2)


def bilinear(index_1, index_2, values, x, y):
    values = np.asarray(values, dtype=float)
    i = interval(index_1, x)
    j = interval(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def midpoints(index):
    """The midpoint of every interval, with the interval's number."""
    return [(round(0.5 * (a + b), 9), number) for number, (a, b) in enumerate(zip(index, index[1:]))]


def unseen_points(index_1, index_2):
    """Points off the grid: the midpoints of its diagonal, its last row and its last column.

    Each point carries the axes in which it lies between grid points, with the
    interval it lies in, so that a miss knows which interval to split. A split
    cuts that interval at the same midpoint, so the point's run is used again.
    """
    points = {}
    middles_1 = midpoints(index_1)
    middles_2 = midpoints(index_2)

    # diagonal: the middle of interval k in both axes
    for (x, k), (y, _) in zip(middles_1, middles_2):
        points[(x, y)] = {1: k, 2: k}

    # last row and last column
    for y, number in middles_2:
        points.setdefault((index_1[-1], y), {2: number})
    for x, number in middles_1:
        points.setdefault((x, index_2[-1]), {1: number})
    return points


def misses(error_abs, reference, pct, floor):
    """True when an error exceeds both pct of the reference and the absolute floor."""
    return abs(error_abs) > pct / 100.0 * abs(reference) and abs(error_abs) > floor


def split(index, intervals, max_points=MAX_POINTS):
    """The index with each named interval cut at its midpoint, in the order given, while the axis has room."""
    index = list(index)
    added = []
    for number in dict.fromkeys(intervals):
        if len(index) + len(added) >= max_points:
            break
        added.append(round(0.5 * (index[number] + index[number + 1]), 9))
    return sorted(index + added), added
