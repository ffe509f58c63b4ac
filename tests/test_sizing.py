# ==============================================================================
# test_sizing.py : closed forms and guarded rows of the driver's sizing
# ==============================================================================

import importlib.util
import math

import pytest

from kemlay import runs
from tests.conftest import ROOT

FOLDER = ROOT / "designs" / "driver"


def load(name):
    spec = importlib.util.spec_from_file_location(f"driver_{name}", FOLDER / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


laws = load("laws")
size = load("size")


# ------------------------------------------------------------------------------
# Closed forms against hand calculations
# ------------------------------------------------------------------------------

def test_thermal_voltage_at_27_c():
    assert laws.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_eps_law_by_hand():
    # Vt 34.31 mV at 125 C, RE I = 9.3 * 7.2 mA = 66.96 mV, (3.8 / 7.2)^2 / 4
    expected = 100 * 0.034310 / (0.034310 + 0.06696) * (3.8 / 7.2) ** 2 / 4
    assert laws.eps_law_pct(7.2e-3, 3.8e-3, 9.3, 125.0) == pytest.approx(expected, rel=1e-3)


def test_signal_current_by_hand():
    # -5 dBm into 100 ohm is 0.2515 V differential, 0.1257 V a side, into
    # 100 ohm of collector load and 50 ohm of load a side
    assert laws.signal_current(-5.0, 100.0, 100.0) == pytest.approx(
        0.12574 * (1 / 100 + 1 / 50), rel=1e-3)


def test_spread_sigma_by_hand():
    # 2 mA a device at Nx=3: 34.31 mV + 19.01 mV against 74.0 mV of ballast
    intrinsic = 0.034310 + 2e-3 * 28.52 / 3
    expected = 0.1 * intrinsic / (intrinsic + 2e-3 * 37.0)
    assert laws.spread_sigma(2e-3, 3, 37.0, 125.0) == pytest.approx(expected, rel=1e-3)


def test_spread_calibration_returns_the_measured_set():
    assert laws.spread_pct(8e-3, 4, 3, 37.0 / 4, 125.0) == pytest.approx(19.36, abs=0.05)


def test_stage_gain_by_hand():
    # 100 ohm over 10 ohm and 25.865 mV / 5 mA
    assert laws.stage_gain(5e-3, 10.0, 100.0, 27.0) == pytest.approx(
        100 / (10 + 5.173), rel=1e-3)


# ------------------------------------------------------------------------------
# Limits of the closed forms
# ------------------------------------------------------------------------------

def test_ballast_for_the_limit_gives_the_limit_and_less_misses_it():
    volts = laws.ballast_volts_for(8e-3, 4, 2, 125.0)
    degeneration = volts / 8e-3
    assert laws.spread_pct(8e-3, 4, 2, degeneration, 125.0) == pytest.approx(15.0, rel=1e-6)
    assert laws.spread_pct(8e-3, 4, 2, degeneration * 0.99, 125.0) > 15.0
    assert laws.spread_pct(8e-3, 4, 2, degeneration * 1.01, 125.0) < 15.0


def test_knee_units_at_and_just_past_the_knee():
    unit = laws.KNEE_SHARE * laws.IKF_UNIT
    assert laws.knee_units(8 * unit) == 8
    assert laws.knee_units(8 * unit * 1.001) == 9


@pytest.mark.parametrize("call", [
    lambda: laws.eps_law_pct(0.0, 1e-3, 10.0, 27.0),
    lambda: laws.eps_law_pct(1e-3, float("nan"), 10.0, 27.0),
    lambda: laws.spread_pct(-1e-3, 4, 2, 10.0, 27.0),
    lambda: laws.signal_current(-5.0, 0.0, 100.0),
    lambda: laws.thermal_voltage(-300.0),
    lambda: laws.side_emitter_ohms(-1.0, 4, 2),
    lambda: laws.knee_units(float("inf")),
])
def test_garbled_inputs_are_refused(call):
    with pytest.raises(laws.LawError):
        call()


# ------------------------------------------------------------------------------
# Guarded rows of a trial
# ------------------------------------------------------------------------------

CORNERS = size.CORNERS


def passing_figures():
    figures = {"rating_shortfalls": 0, "law_pct": 1.2}
    for corner in CORNERS:
        figures.update({
            f"ac.gain_db.{corner}": 23.0, f"noise.vout_nv.{corner}": 15.0,
            f"noise.nf_db.{corner}": 3.5, f"dc.idd_ma.{corner}": 20.0,
            f"dc.vce_max_v.{corner}": 0.9, f"dc.vbc_max_v.{corner}": 0.0,
            f"dc.tail1_headroom_v.{corner}": 0.5, f"dc.tail2_headroom_v.{corner}": 0.5,
            f"tone.eps_pct.{corner}": 1.2, f"tone.vbc_peak_v.{corner}": 0.2,
            f"tone.vce_peak_v.{corner}": 1.1, f"law.vbc_peak_v.{corner}": 0.2})
    return figures


def test_passing_figures_meet_every_row():
    rows = size.guarded(passing_figures(), ["dc", "ac", "noise"])
    assert all(value <= 0 for value in rows.values()), rows


@pytest.mark.parametrize("key, value, row", [
    ("ac.gain_db", 20.99, "gain"),
    ("noise.vout_nv", 19.01, "noise_out"),
    ("noise.nf_db", 4.51, "nf"),
    ("dc.idd_ma", 15.99, "idd_low"),
    ("dc.idd_ma", 24.01, "idd_high"),
    ("dc.tail2_headroom_v", 0.249, "tail2"),
    ("tone.eps_pct", 1.601, "eps"),
    ("tone.vbc_peak_v", 0.291, "vbc_peak"),
])
@pytest.mark.parametrize("corner", ["hot_low_r", "cold_high_r"])
def test_one_corner_just_past_a_guard_band_violates_its_row(key, value, row, corner):
    figures = passing_figures()
    figures[f"{key}.{corner}"] = value
    rows = size.guarded(figures, ["dc", "ac", "noise"])
    assert rows[row] > 0
    assert all(v <= 0 for k, v in rows.items() if k != row), rows


def test_a_missing_figure_violates_its_row():
    figures = passing_figures()
    del figures["ac.gain_db.tt"]
    figures = {k: v for k, v in figures.items() if not k.startswith("ac.gain_db.")}
    assert size.guarded(figures, ["dc", "ac", "noise"])["gain"] > 0


def test_eps_at_fewer_than_five_corners_is_no_pass():
    figures = passing_figures()
    del figures["tone.eps_pct.fast_cold"]
    assert size.guarded(figures, ["dc", "ac", "noise"])["eps"] > 0


def test_worst_picks_in_both_orders():
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        figures = {"x.a.tt": first, "x.a.hot_low_r": second}
        assert size.worst(figures, "x.a") == 2.0
        assert size.worst(figures, "x.a", min) == 1.0


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

def test_written_sizing_reads_back(tmp_path):
    base = size.schematic.load(FOLDER / "sizing.toml")
    path = tmp_path / "sizing.toml"
    path.write_text(size.toml_text(base, "test"))
    assert size.schematic.load(path) == base


def test_chain_parameters_stay_within_a_fifth_of_the_best():
    base = size.schematic.load(FOLDER / "sizing.toml")
    for section, key, low, high, kind in size.chain_params(base):
        value = base[section][key]
        if kind == "float" and value > 0:
            assert low >= value * 0.8 - 1e-12 and high <= value * 1.2 + 1e-12


# ------------------------------------------------------------------------------
# The law against the tone bench at one point
# ------------------------------------------------------------------------------

def test_law_against_the_tone_bench_at_hot_low_r(tmp_path):
    corner = runs.corners()["hot_low_r"]
    runs.spice_init(tmp_path / "init")
    base = size.schematic.load(FOLDER / "sizing.toml")
    netlist = ROOT / "netlists" / "driver" / "driver.spice"
    runs.deck("dc", tmp_path / "dc_hot_low_r", corner, netlist)
    law = size.law_at(tmp_path / "dc_hot_low_r", base, corner)
    bench = runs.tone_bench(tmp_path / "tone", corner, netlist, peak=False)["eps_pct"]
    # The law holds stage 2 alone, and stage 1 adds a little
    assert math.isfinite(law) and 0.8 * bench < law < 1.05 * bench, (law, bench)


def test_step_1_holds_the_output_rows_and_a_lower_gain_floor():
    figures = passing_figures()
    for corner in CORNERS:
        figures[f"ac.gain_db.{corner}"] = 19.5
        figures[f"noise.nf_db.{corner}"] = 5.0
    assert all(v <= 0 for v in size.held(1, size.guarded(
        figures, ["dc", "ac", "noise"], size.gain_min(1))).values())
    rows = size.held(2, size.guarded(figures, ["dc", "ac", "noise"], size.gain_min(2)))
    assert rows["gain"] > 0 and rows["nf"] > 0


def test_mu_min_is_measured_and_not_held():
    figures = passing_figures()
    figures.update({f"stability.mu_min.{c}": -2.5 for c in CORNERS})
    rows = size.guarded(figures, ["dc", "ac", "noise", "stability"])
    assert rows["mu_min"] > 0
    assert "mu_min" not in size.held(3, rows)


@pytest.mark.parametrize("corner, value, over", [
    ("tt", 0.261, True), ("slow_hot", 0.259, False), ("hot_low_r", 0.289, False),
    ("fast_cold", 0.291, True)])
def test_vbc_peak_keeps_more_margin_where_its_samples_are_held(corner, value, over):
    figures = passing_figures()
    figures[f"tone.vbc_peak_v.{corner}"] = value
    assert (size.guarded(figures, ["dc", "ac", "noise"])["vbc_peak"] > 0) == over


def test_vbc_law_by_hand():
    # 0.19 V a side at -1.4 dBm, and the base's 0.19 V / 1.5 on top of the rest
    amplitude = laws.output_amplitude(-1.4, 100.0)
    assert amplitude == pytest.approx(0.19025, rel=1e-3)
    assert laws.vbc_peak_law(-0.05, amplitude, 1.5) == pytest.approx(
        -0.05 + 0.19025 * (1 + 1 / 1.5), rel=1e-3)


@pytest.mark.parametrize("value, over", [(0.2699, False), (0.2701, True)])
def test_vbc_law_screen_lets_its_error_through(value, over):
    figures = passing_figures()
    figures["law.vbc_peak_v.tt"] = value
    assert (size.guarded(figures, ["dc", "ac", "noise"])["vbc_law"] > 0) == over
