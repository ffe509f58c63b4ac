# ==============================================================================
# test_parameters.py : out-of-range parameters refused before drawing
# ==============================================================================

import pytest

from kemlay import tech
from kemlay.primitives import bias_mirror, hbt_array


@pytest.fixture
def no_drawing(monkeypatch):
    """Any PCell placement fails the test: refusals must come first."""
    def refuse(*args, **kwargs):
        raise AssertionError("drawing started before the parameters were checked")
    monkeypatch.setattr(tech, "pcell_library", refuse)


@pytest.mark.parametrize("params", [
    {"nx": 0},
    {"nx": 11},
    {"nx": 2.5},
    {"devices": 0},
    {"devices": -1},
    {"ballast_w": -1.0},
    {"ballast_w": 0.45},
    {"ballast_w": 0.503},
    {"ballast_l": 0.0},
    {"ballast_l": 1.0001},
    {"pattern": "ABAB"},
    {"pattern": "ABBA", "devices": 3},
    {"ring": "n"},
    {"ballast_w": 6.0, "nx": 1},
])
def test_hbt_array_refuses(no_drawing, params):
    with pytest.raises(ValueError):
        hbt_array(**params)


@pytest.mark.parametrize("params", [
    {"ratios": "4"},
    {"ratios": "1:0"},
    {"ratios": "1:x"},
    {"ratios": "1:-4"},
    {"w": -2.0},
    {"w": 0.45},
    {"w": 50.5},
    {"w": 2.003},
    {"l": 0.0},
    {"l": 1.0025},
    {"dummies": -1},
    {"ring": "n"},
    {"ratios": "1:400"},
])
def test_bias_mirror_refuses(no_drawing, params):
    with pytest.raises(ValueError):
        bias_mirror(**params)


def test_limits_themselves_are_accepted():
    hbt_array(devices=1, nx=1, ballast_w=0.5, ballast_l=0.5)
    hbt_array(devices=1, nx=10, ballast_w=0.5, ballast_l=0.5)
    bias_mirror(ratios="1:1", w=0.5, l=0.13)
    bias_mirror(ratios="1:1", w=50.0, l=20.0)
