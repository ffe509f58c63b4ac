# ==============================================================================
# test_driver.py : driver benches against second calculations
# ==============================================================================

import math
import os
import subprocess
import tomllib

import pytest

from kemlay import bench, measure
from tests.conftest import CASES, ROOT, spice_init

BENCHES  = ROOT / "benches" / "driver"
MODELS   = f"{os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/ngspice/models"

# ------------------------------------------------------------------------------
# A run folder as signoff builds it
# ------------------------------------------------------------------------------

def header(temp, extra):
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_tt",
             f".lib {MODELS}/cornerMOShv.lib mos_tt",
             f".lib {MODELS}/cornerRES.lib res_typ",
             f".lib {MODELS}/cornerCAP.lib cap_typ",
             f".lib {MODELS}/cornerHBT.lib hbt_typ",
             f".temp {temp}",
             ".param vdd=2.5",
             ".param f0=2.4e9 iref=100e-6 rsource=100 rload=100"]
    return lines + list(extra)


def run_bench(folder, bench, cells, temp=27, extra=(), monkeypatch=None):
    """The bench's deck on the given cells, with its figures' environment."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    deck = (BENCHES / f"{bench}.sp").read_text().splitlines()
    run = ["* test run"] + header(temp, extra) + [".include cells.spice"] + deck[1:]
    (folder / "run.sp").write_text("\n".join(run) + "\n")
    spice_init(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1",
                       SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    assert result.returncode == 0 and not errors, errors[:3]
    if monkeypatch is not None:
        monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
        monkeypatch.setenv("SIGNOFF_RSOURCE", "100")
    return folder, log


def case(name):
    return (CASES / name).read_text()


def config_rows():
    with open(ROOT / "signoff" / "driver.toml", "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


# ------------------------------------------------------------------------------
# Gain against a pair worked by hand
# ------------------------------------------------------------------------------

OPERATING_POINT = """* operating point of the pair
{header}
.include cells.spice
.options savecurrents
Vsupply   vdd    0      {{vdd}}
Iref      vdd    iref   {{iref}}
Rsource_p inp    0      50
Rsource_n inn    0      50
Rload_p   outp   0      50
Rload_n   outn   0      50
Xdut      inp inn outp outn iref vdd 0  driver
.control
op
print @q.xdut.xqp.qnpn13g2[gm] @q.xdut.xqp.qnpn13g2[ic] @q.xdut.xqp.qnpn13g2[ib]
.endc
.end
"""


# Ohmic emitter resistance of an Nx=4 npn13G2 at the typical corner, from
# the kit's model card (sg13g2_hbt_mod.lib, re = 7.13 ohm times 4/Nx)
OHMIC_EMITTER = 7.13


def test_gain_of_a_pair_by_hand(tmp_path):
    cells = case("driver_pair.spice")
    folder, _ = run_bench(tmp_path / "ac", "ac", cells)
    gain = measure.ac_figures(folder)["gain_db"]

    point = tmp_path / "op"
    point.mkdir()
    (point / "cells.spice").write_text(cells)
    (point / "run.sp").write_text(OPERATING_POINT.format(header="\n".join(header(27, ()))))
    spice_init(point)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=point, capture_output=True,
                            text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(point)))
    gm, collector, base = bench.printed(result.stdout, [
        f"@q.xdut.xqp.qnpn13g2[{name}]" for name in ("gm", "ic", "ib")])

    # The device's own gm, with self-heating and high injection in it, under
    # 20 ohm of degeneration and its ohmic emitter resistance, into 200 ohm
    # in parallel with the 50 ohm load
    beta = collector / base
    source_half, bias, degeneration = 50.0, 10e3, 20.0 + OHMIC_EMITTER
    input_side = 1 / (1 / bias + 1 / (beta / gm + (beta + 1) * degeneration))
    divider = input_side / (input_side + source_half)
    load = 200.0 * 50.0 / 250.0
    side = gm / (1 + gm * degeneration) * load
    by_hand = 20 * math.log10(2 * (2 * 0.5 * divider * side))
    assert gain == pytest.approx(by_hand, abs=0.3)


# ------------------------------------------------------------------------------
# Noise and stability against an attenuator in closed form
# ------------------------------------------------------------------------------

SERIES, SHUNT, HALF = 30.0, 150.0, 50.0


def parallel(a, b):
    return a * b / (a + b)


@pytest.mark.parametrize("temp", [27, 125])
def test_noise_of_an_attenuator_in_closed_form(tmp_path, monkeypatch, temp):
    folder, _ = run_bench(tmp_path, "noise", case("driver_attenuator.spice"),
                          temp=temp, monkeypatch=monkeypatch)
    figures = measure.noise_figures(folder)
    kt4 = 4 * measure.BOLTZMANN * (temp + measure.KELVIN)
    back = parallel(HALF + SERIES, SHUNT)
    # A passive network at one temperature: 4kT Re(Z) on each half
    vout = math.sqrt(2 * kt4 * parallel(back, HALF))
    # Noise figure equals the available loss from a 50 ohm half source
    gain = (SHUNT / (HALF + SERIES + SHUNT)) ** 2 * HALF / back
    assert figures["vout_nv"] == pytest.approx(vout * 1e9, rel=5e-3)
    assert figures["nf_db"] == pytest.approx(-10 * math.log10(gain), abs=0.01)


def attenuator_s(z0=HALF):
    """S of one half, series then shunt, from its ABCD matrix."""
    a, b, c, d = 1 + SERIES / SHUNT, SERIES, 1 / SHUNT, 1.0
    denominator = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / z0 - c * z0 + d) / denominator
    return s11, s12, s21, s22


def test_stability_of_an_attenuator_in_closed_form(tmp_path):
    folder, _ = run_bench(tmp_path, "stability", case("driver_attenuator.spice"))
    figures = measure.stability_figures(folder)
    s11, s12, s21, s22 = attenuator_s()
    delta = s11 * s22 - s12 * s21
    mu = (1 - s11 ** 2) / (abs(s22 - delta * s11) + abs(s12 * s21))
    assert s11 != 0 and s22 != 0
    assert figures["mu_diff_min"] == pytest.approx(mu, rel=1e-3)
    assert figures["mu_cm_min"] == pytest.approx(mu, rel=1e-3)
    assert figures["mu_min"] == pytest.approx(mu, rel=1e-3)


# ------------------------------------------------------------------------------
# Supply current against the mirror ratios
# ------------------------------------------------------------------------------

# Current per um of an 80 um finger over a 40 um one at tt, from
# benches/cases/hv_finger_width.sp
OUTPUT_FINGER = 1 - 0.0453


def test_supply_current_of_the_driver_is_iref_times_its_ratios(tmp_path):
    with open(ROOT / "designs" / "driver" / "sizing.toml", "rb") as handle:
        tail = tomllib.load(handle)["tail"]
    units = tail["stage1_units"] + tail["stage2_units"] + tail["bias_units"]
    if tail["output_finger_w"] != tail["finger_w"]:
        units *= OUTPUT_FINGER
    folder, log = run_bench(tmp_path, "dc", (ROOT / "netlists" / "driver" / "driver.spice").read_text())
    expected_ma = 100e-6 * units * 1e3
    assert bench.printed(log, ["idd_ma"])[0] == pytest.approx(expected_ma, rel=0.03)
    figures = measure.dc_figures(folder)
    assert 0 < figures["vce_max_v"] < 1.4
    assert figures["tail1_headroom_v"] > 0 and figures["tail2_headroom_v"] > 0


# ------------------------------------------------------------------------------
# Power-up ratings against devices held past them
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step, past", [(0.01, True), (-0.01, False)])
def test_power_up_device_just_past_its_rating(tmp_path, step, past):
    vce = measure.RATINGS["npn_vce_on_v"] + step
    vds = measure.RATINGS["hv_nmos_v"] + step
    folder, _ = run_bench(tmp_path, "power_up", case("driver_stressed.spice"),
                          extra=[f".param stress_vce={vce} stress_vds={vds}"])
    figures = measure.power_up_figures(folder)
    # QOPEN holds 2 V but carries no current, so BVCEO leaves it out
    assert figures["npn_vce_on_v"] == pytest.approx(vce, abs=1e-6)
    assert figures["hv_nmos_v"] == pytest.approx(vds, abs=1e-6)
    for kind in ("npn_vce_on_v", "hv_nmos_v"):
        assert (figures[kind] > measure.RATINGS[kind]) is past


def test_rows_hold_the_ratings_of_the_measurement():
    rows = config_rows()
    for name, kind in [("power_up_vce", "npn_vce_on_v"), ("power_up_vcb", "npn_vcb_v"),
                       ("power_up_veb", "npn_veb_v"), ("power_up_hv_nmos", "hv_nmos_v"),
                       ("power_up_cmim", "cmim_v"), ("off_vcb", "npn_vcb_v"),
                       ("off_veb", "npn_veb_v"), ("off_hv_nmos", "hv_nmos_v"),
                       ("off_cmim", "cmim_v")]:
        assert rows[name]["max"] == measure.RATINGS[kind]
        assert rows[name]["figure"].endswith(kind)


# ------------------------------------------------------------------------------
# Missing and garbled runs
# ------------------------------------------------------------------------------

def test_a_run_without_its_raw_file_fails(tmp_path):
    folder, _ = run_bench(tmp_path, "ac", case("driver_pair.spice"))
    (folder / "ac_sweep.raw").unlink()
    with pytest.raises(measure.MeasureError):
        measure.ac_figures(folder)


def test_a_truncated_raw_file_fails(tmp_path, monkeypatch):
    folder, _ = run_bench(tmp_path, "noise", case("driver_attenuator.spice"),
                          monkeypatch=monkeypatch)
    raw = folder / "noise_quiet.raw"
    lines = [line for line in raw.read_text().splitlines() if line.strip()]
    raw.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.noise_figures(folder)
