# ==============================================================================
# test_random_sets.py : random sets stay inside the manual's ranges
# ==============================================================================

import importlib.util

from kemlay import tech
from tests.conftest import ROOT

SPEC = importlib.util.spec_from_file_location(
    "random_sets", ROOT / "designs" / "primitives" / "random_sets.py")
random_sets = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(random_sets)


def contacts(w):
    """Square contacts of an rppd head's bar, as the library manual gives them."""
    return max(1, int((w - 0.14 + 0.18) / 0.34 + 1e-9))


def test_currents_round_down():
    assert random_sets.below(1.02849e-3) == 1.02e-3
    assert random_sets.below(0.171479e-3) == 0.171e-3
    assert random_sets.below(128e-3) == 128e-3


def test_counts_stay_in_their_range():
    draw = random_sets.random.Random(5)
    drawn = [random_sets.count(draw, 64) for _ in range(2000)]
    assert min(drawn) == 1 and max(drawn) == 64


def test_same_seed_same_sets():
    assert list(random_sets.sets(3, 4)) == list(random_sets.sets(3, 4))
    assert list(random_sets.sets(3, 4)) != list(random_sets.sets(4, 4))


def test_sets_lie_inside_the_ranges():
    for name, params in random_sets.sets(11, 40):
        for key in ("w", "l", "ballast_w", "ballast_l"):
            if key in params:
                assert tech.on_grid(params[key]), (name, key)
        if params["primitive"] == "hbt_array":
            assert 1 <= params["devices"] <= 64 and 1 <= params["nx"] <= 10
            assert 0.5 <= params["ballast_l"] <= 1000
            device = min(contacts(params["ballast_w"]) * 0.1749e-3 / 1.02,
                         0.87e-3 * params["nx"])
            side = 128e-3
            if params["pattern"] is None and params["devices"] % 2:
                side *= params["devices"] / (params["devices"] + 1)
            assert params["current"] <= min(side, params["devices"] * device)
        if params["primitive"] == "resistor_array":
            segments = params["resistors"] * params["series"] * params["parallel"]
            assert segments + 2 * params["dummies"] <= 400
            assert 1 <= params["series"] <= 64 and 1 <= params["parallel"] <= 64
            chain = contacts(params["w"]) * 0.1749e-3
            assert params["current"] <= min(32.6e-3, params["parallel"] * chain)
        if params["primitive"] == "bias_mirror":
            least = 0.13 if params["device"] == "sg13_lv_nmos" else 0.45
            assert least <= params["l"] <= 20 and 0.5 <= params["w"] <= 200
            assert params["fingers"] % 2 == 0
        if params["primitive"] == "capacitor_array":
            assert params["w"] * params["l"] <= 5625 + 1e-6
        assert params.get("current", 0) >= 0


# ------------------------------------------------------------------------------
# MIM area under rule MIM.gR
# ------------------------------------------------------------------------------

class Largest:
    """A draw that always gives the top of its range."""
    def uniform(self, low, high):
        return high

    def randint(self, low, high):
        return high

    def choice(self, items):
        return items[0]


def test_capacitor_sets_stay_under_mim_gr():
    most = random_sets.mim_area_most()
    areas = [random_sets.set_area(params) for _, params in random_sets.sets(11, 40)
             if params["primitive"] == "capacitor_array"]
    assert len(areas) == 40 and max(areas) <= most


def test_columns_stop_where_the_next_would_pass_mim_gr():
    # 150 um by 37.5 um, 4 rows, a pair: 3 columns hold 135,000 um2, 4 would
    # hold 180,000 um2
    params = random_sets.capacitor_array(Largest())
    assert (params["w"], params["l"], params["rows"]) == (150.0, 37.5, 4)
    assert params["columns"] == 3
    assert random_sets.set_area(params) == 135000.0
    assert random_sets.set_area(dict(params, columns=4)) > random_sets.mim_area_most()


def test_runs_keep_their_sum_under_mim_gr():
    most = random_sets.mim_area_most()
    fits = [("a", 100000.0), ("b", 0.0), ("c", most - 100000.0)]
    assert random_sets.runs(fits) == [["a", "b", "c"]]
    over = [("a", 100000.0), ("b", 0.0), ("c", most - 100000.0 + 0.5), ("d", 10.0)]
    assert random_sets.runs(over) == [["a", "b", "d"], ["c"]]
    assert random_sets.runs(list(reversed(over))) == [["d", "c", "b"], ["a"]]
    assert random_sets.runs([]) == [[]]
