# ==============================================================================
# test_pattern.py : common-centroid orders of the sign-off sets
# ==============================================================================

import pytest

from kemlay.pattern import centroid, centroid_order
from kemlay.primitives.bias_mirror import parse_ratios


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


def test_signed_off_mirrors_are_centred(sign_off_sets):
    for name, params in sign_off_sets.items():
        if params["primitive"] != "bias_mirror":
            continue
        ratios = parse_ratios(params["ratios"])
        order = centroid_order(dict(enumerate(ratios)))
        middle = (len(order) - 1) / 2
        for label in range(len(ratios)):
            assert centroid(order, label) == pytest.approx(middle), name
