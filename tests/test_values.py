# ==============================================================================
# test_values.py : rppd and cap_cmim geometry for a nominal value
# ==============================================================================

import pytest

from kemlay import tech, values

BAD_VALUES = [0.0, -1.0, float("inf"), float("nan")]

# ------------------------------------------------------------------------------
# rppd
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("w", [1.0, 2.5, 10.0])
@pytest.mark.parametrize("l", [1.0, 12.3456, 39.9987])
def test_length_inverts_the_resistance_within_the_grid(w, l):
    found = values.rppd_length(values.rppd_ohms(w, l), w)
    assert tech.on_grid(found)
    assert abs(found - l) <= tech.grid() / 2 + 1e-9


@pytest.mark.parametrize("w", [1.0, 10.0])
def test_value_at_or_below_the_heads_fails(w):
    heads = values.rppd_ohms(w, 0.0)
    assert values.rppd_length(heads * 1.1, w) > 0
    for ohms in (heads, heads * 0.99):
        with pytest.raises(values.GeometryError):
            values.rppd_length(ohms, w)


@pytest.mark.parametrize("ohms", BAD_VALUES)
def test_length_of_a_bad_value_fails(ohms):
    with pytest.raises(values.GeometryError):
        values.rppd_length(ohms, 1.0)


@pytest.mark.parametrize("ohms", [50.0, 1000.0, 25e3])
def test_resistor_candidates_fewest_segments_then_narrowest(ohms):
    found = values.resistor_candidates(ohms)
    order = [(c["series"] * c["parallel"], c["w"]) for c in found]
    assert order == sorted(order)
    for c in found:
        assert values.SEGMENT_L[0] <= c["l"] <= values.SEGMENT_L[1]
        assert values.rppd_ohms(c["w"], c["l"], c["series"], c["parallel"]) \
            == pytest.approx(ohms, rel=0.01)


@pytest.mark.parametrize("ohms", BAD_VALUES + [1.0, 1e9])
def test_resistor_out_of_range_fails(ohms):
    with pytest.raises(values.GeometryError):
        values.resistor_candidates(ohms)


def test_ballast_candidates_narrowest_first():
    found = values.ballast_candidates(200.0)
    assert [c["w"] for c in found] == sorted(c["w"] for c in found)
    for c in found:
        assert values.BALLAST_L[0] <= c["l"] <= values.BALLAST_L[1]
        assert values.rppd_ohms(c["w"], c["l"]) == pytest.approx(200.0, rel=0.01)
    with pytest.raises(values.GeometryError):
        values.ballast_candidates(1e6)


# ------------------------------------------------------------------------------
# cap_cmim
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("farads", [0.2e-12, 1e-12, 20e-12, 100e-12])
def test_capacitor_within_half_a_percent_in_fewest_units(farads):
    found = values.capacitor_geometry(farads)
    w, l, units = found["w"], found["l"], found["rows"]
    assert w == l and tech.on_grid(w)
    assert values.MIM_SIDE[0] <= w and w * l <= tech.rule("Mim_g")
    assert values.cmim_farads(w, l, units) == pytest.approx(farads, rel=0.005)
    largest = values.MIM_SIDE[1]
    assert values.cmim_farads(largest, largest, units - 1) < farads


@pytest.mark.parametrize("farads", BAD_VALUES + [1e-15])
def test_capacitor_out_of_range_fails(farads):
    with pytest.raises(values.GeometryError):
        values.capacitor_geometry(farads)
