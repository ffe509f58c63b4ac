# ==============================================================================
# test_parameters.py : out-of-range parameters refused before drawing
# ==============================================================================

import pytest

from kemlay import tech
from kemlay.primitives import (bias_mirror, capacitor_array, hbt_array,
                               resistor_array)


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
    {"current": -1e-3},
    {"current": "8mA"},
    {"current": float("nan")},
    {"devices": 1, "nx": 1, "current": 3.5e-3 * 1.001},
    {"devices": 4, "nx": 3, "pattern": "ABBA", "current": 4 * 3 * 3.5e-3 * 1.001},
    {"devices": 37, "nx": 5, "ballast_w": 8.0, "current": 130e-3},
])
def test_hbt_array_refuses(no_drawing, params):
    with pytest.raises(ValueError):
        hbt_array(**params)


@pytest.mark.parametrize("params", [
    {"ratios": "4"},
    {"ratios": "1:0"},
    {"ratios": "1:x"},
    {"ratios": "1:-4"},
    {"ratios": "1:400"},
    {"w": -2.0},
    {"w": 0.45},
    {"w": 200.005},
    {"w": 2.003},
    {"l": 0.0},
    {"l": 0.125},
    {"l": 1.0025},
    {"l": 9.4},
    {"device": "sg13_hv_nmos", "l": 0.445},
    {"device": "sg13_lv_pmos"},
    {"fingers": 0},
    {"fingers": 3},
    {"fingers": 22},
    {"fingers": 2.0},
    {"output_w": 3.995},
    {"output_w": 6.0},
    {"output_w": 16.003},
    {"fingers": 4, "l": 6.14},
    {"ring": "n"},
    {"current": -1e-6},
    {"current": "100u"},
])
def test_bias_mirror_refuses(no_drawing, params):
    with pytest.raises(ValueError):
        bias_mirror(**params)


@pytest.mark.parametrize("params", [
    {"w": 0.45},
    {"w": -1.0},
    {"w": 1.003},
    {"l": 0.0},
    {"series": 0},
    {"parallel": 0},
    {"resistors": 0},
    {"resistors": 9},
    {"dummies": 5},
    {"series": 2.0},
    {"ring": "n"},
    {"series": 64, "parallel": 7},
    {"series": 37, "parallel": 24},
])
def test_resistor_array_refuses(no_drawing, params):
    with pytest.raises(ValueError):
        resistor_array(**params)


@pytest.mark.parametrize("params", [
    {"w": 4.995},
    {"w": 150.005},
    {"w": -10.0},
    {"l": 20.001},
    {"w": 75.0, "l": 75.01},
    {"w": 150.0, "l": 37.6},
    {"rows": 0},
    {"columns": 17},
    {"capacitors": 3},
    {"capacitors": 0},
    {"ring": "n"},
])
def test_capacitor_array_refuses(no_drawing, params):
    with pytest.raises(ValueError):
        capacitor_array(**params)


def test_largest_mim_unit_is_the_rule_mim_g():
    assert capacitor_array(w=75.0, l=75.0).devices
    with pytest.raises(ValueError, match="MIM.g"):
        capacitor_array(w=75.0, l=75.005)


def test_limits_themselves_are_accepted():
    hbt_array(devices=1, nx=1, ballast_w=0.5, ballast_l=0.5)
    hbt_array(devices=1, nx=10, ballast_w=0.5, ballast_l=0.5)
    bias_mirror(ratios="1:1", w=0.5, l=0.13)
    bias_mirror(ratios="1:1", w=50.0, l=9.395)
    bias_mirror(ratios="1:1", w=50.0, l=6.135, fingers=4)
    resistor_array(w=0.5, l=0.5, dummies=0)
    capacitor_array(w=5.0, l=5.0)
