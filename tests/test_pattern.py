# ==============================================================================
# test_pattern.py : common-centroid orders of rows and arrays
# ==============================================================================

import pytest

from kemlay.pattern import (centroid, centroid_grid, centroid_order, exact_in_grid,
                            grid_centroid, grid_shape)
from kemlay.primitives.bias_mirror import arrange

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("counts", [{"A": 4, "B": 4}, {"R": 1, "O": 4},
                                    {"R": 1, "A": 10, "B": 40}, {"A": 6}])
def test_centroids_meet_at_the_middle(counts):
    order = centroid_order(counts)
    middle = (len(order) - 1) / 2
    assert sorted(order) == sorted(k for k, n in counts.items() for _ in range(n))
    for label in counts:
        assert centroid(order, label) == pytest.approx(middle)


def test_two_odd_counts_stay_within_half_a_place():
    order = centroid_order({"A": 3, "B": 5})
    middle = (len(order) - 1) / 2
    for label in "AB":
        assert abs(centroid(order, label) - middle) <= 0.5


# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------

def middle_of(grid):
    return (len(grid) - 1) / 2, (len(grid[0]) - 1) / 2


@pytest.mark.parametrize("counts, rows, columns", [
    ({"R": 1, "A": 10, "B": 40}, 3, 17),
    ({"B": 40, "A": 10, "R": 1}, 3, 17),
    ({"R": 4, "A": 4, "B": 4}, 2, 6),
    ({"B": 4, "A": 4, "R": 4}, 3, 4),
    ({"R": 4, "A": 10, "B": 11, "C": 10}, 7, 5),
    ({"C": 10, "B": 11, "A": 10, "R": 4}, 5, 7),
    ({"R": 1, "O": 4}, 3, 3),
])
def test_grid_centroids_meet_at_the_middle(counts, rows, columns):
    grid = centroid_grid(counts, rows, columns)
    assert len(grid) == rows and all(len(row) == columns for row in grid)
    flat = [item for row in grid for item in row]
    for label, count in counts.items():
        assert flat.count(label) == count
        assert grid_centroid(grid, label) == pytest.approx(middle_of(grid))
    assert flat.count(None) == rows * columns - sum(counts.values())


def test_the_odd_count_takes_the_centre_in_either_order():
    for counts in ({"R": 1, "O": 8}, {"O": 8, "R": 1}):
        grid = centroid_grid(counts, 3, 3)
        assert grid[1][1] == "R"


def test_two_odd_counts_stay_within_half_a_place_in_both_axes():
    for counts in ({"A": 1, "B": 3}, {"B": 3, "A": 1}):
        grid = centroid_grid(counts, 2, 2)
        for label in counts:
            row, column = grid_centroid(grid, label)
            assert abs(row - 0.5) <= 0.5 and abs(column - 0.5) <= 0.5
        assert not exact_in_grid(counts, 2, 2)


def test_exactness_by_counts():
    assert exact_in_grid({"A": 4, "B": 6}, 2, 5)
    assert exact_in_grid({"A": 1, "B": 8}, 3, 3)
    assert not exact_in_grid({"A": 1, "B": 7}, 2, 4)
    assert not exact_in_grid({"A": 1, "B": 3, "C": 5}, 3, 3)


@pytest.mark.parametrize("width, height, rows, columns", [
    (3.6, 12.0, 3, 17),
    (4.4, 175.0, 3, 17),
    (12.0, 3.6, 17, 3),
])
def test_grid_shape_prefers_exact_and_square(width, height, rows, columns):
    assert grid_shape({"R": 1, "A": 10, "B": 40}, width, height) == (rows, columns)


def test_grid_shape_keeps_two_rows_for_a_prime_count():
    rows, columns = grid_shape({"R": 1, "O": 4}, 3.0, 8.0)
    assert min(rows, columns) >= 2
    assert exact_in_grid({"R": 1, "O": 4}, rows, columns)


@pytest.mark.parametrize("counts, rows, columns", [
    ({"A": 5, "B": 5}, 3, 3),
    ({}, 1, 1),
])
def test_grid_that_cannot_hold_its_units_fails(counts, rows, columns):
    with pytest.raises(ValueError):
        if counts:
            centroid_grid(counts, rows, columns)
        else:
            grid_shape(counts, 1.0, 1.0)


def test_missing_label_has_no_centroid():
    with pytest.raises(ValueError):
        grid_centroid([["A", "B"]], "C")


# ------------------------------------------------------------------------------
# Sign-off sets
# ------------------------------------------------------------------------------

def test_signed_off_mirrors_are_centred(sign_off_sets):
    """Where at most one unit count is odd, as centroid_grid promises."""
    for name, params in sign_off_sets.items():
        if params["primitive"] != "bias_mirror":
            continue
        params = {k: v for k, v in params.items()
                  if k not in ("primitive", "ring", "device")}
        plan = arrange(**params)
        counts = {n: sum(label == n for row in plan.grid for label in row)
                  for n in plan.nets}
        if not exact_in_grid(counts, len(plan.grid), len(plan.grid[0])):
            continue
        for net in plan.nets:
            assert grid_centroid(plan.grid, net) \
                == pytest.approx(middle_of(plan.grid)), (name, net)
