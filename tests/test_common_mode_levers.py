# ==============================================================================
# test_common_mode_levers.py : lever case's sizing, configuration and parsing
# ==============================================================================

import importlib.util
import os
import tomllib

import pytest

from tests.conftest import ROOT

SCRIPT = ROOT / "benches" / "cases" / "common_mode_levers.py"
SPEC   = importlib.util.spec_from_file_location("common_mode_levers", SCRIPT)
levers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(levers)

SIZING = (ROOT / "designs" / "driver" / "sizing.toml").read_text()


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

def test_one_section_changes_and_the_rest_stays():
    committed = tomllib.loads(SIZING)
    section, values = levers.VARIANTS["unit_l0p7"]
    changed = tomllib.loads(levers.changed_sizing(SIZING, section, values))
    assert changed["tail"] == dict(committed["tail"], l=0.7, finger_w=28.0,
                                   output_finger_w=56.0)
    assert {k: v for k, v in changed.items() if k != "tail"} == \
        {k: v for k, v in committed.items() if k != "tail"}


def test_damper_variant_sets_both_values():
    section, values = levers.VARIANTS["damp_4p_20r"]
    changed = tomllib.loads(levers.changed_sizing(SIZING, section, values))
    assert changed["common"] == {"capacitance": 4e-12, "damper": 20.0}


def test_a_key_missing_from_its_section_fails():
    with pytest.raises(levers.CaseError):
        levers.changed_sizing(SIZING, "common", {"inductance": 1e-9})


def test_a_key_of_another_section_is_not_taken():
    # degeneration stands in [stage1] and [stage2], never in [common]
    with pytest.raises(levers.CaseError):
        levers.changed_sizing(SIZING, "common", {"degeneration": 10.0})


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_configuration_copies_the_driver_benches():
    with open(levers.CONFIG, "rb") as handle:
        driver = {b["name"]: b for b in tomllib.load(handle)["bench"]}
    config = tomllib.loads(levers.configuration("cap_8p", ROOT / "x.spice",
                                                ["ac", "stability"]))
    assert config["include"] == "signoff/driver.limits.toml"
    assert config["cell"] == [{"name": "driver", "layout": "",
                               "schematic": str(ROOT / "x.spice")}]
    assert config["bench"] == [driver["ac"], driver["stability"]]


def test_an_unknown_bench_fails():
    with pytest.raises(levers.CaseError):
        levers.configuration("cap_8p", ROOT / "x.spice", ["nobench"])


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

PRINTED = ("stability tt: mu_diff_min=1.304, mu_cm_min=-2.7065, mu_min=-2.7065\n"
           "Not a sign-off. Schematic of driver; runs in build/signoff/x/spec\n")


def test_figures_of_the_result_line():
    figures = levers.figures_of(PRINTED, "stability", "tt")
    assert figures == {"mu_diff_min": 1.304, "mu_cm_min": -2.7065, "mu_min": -2.7065}
    assert levers.kept(figures, {"mu_cm_min": "mu_cm", "mu_diff_min": "mu_diff"},
                       "stability", "tt") == {"mu_cm": -2.7065, "mu_diff": 1.304}


@pytest.mark.parametrize("printed", [
    "",
    "stability fast_cold: mu_cm_min=1.1\n",
    PRINTED + PRINTED,
    "stability tt: mu_cm_min=-2.7o65\n",
    "stability tt: mu_cm_min=nan\n",
    "stability tt: the schematic of driver has no .subckt x, which driver uses\n",
])
def test_a_missing_or_garbled_result_fails(printed):
    with pytest.raises(levers.CaseError):
        levers.figures_of(printed, "stability", "tt")


def test_a_figure_not_printed_fails():
    figures = levers.figures_of("ac tt: bw_ghz=6.4873\n", "ac", "tt")
    with pytest.raises(levers.CaseError):
        levers.kept(figures, {"gain_db": "gain_db"}, "ac", "tt")


# ------------------------------------------------------------------------------
# A failed run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("script", [
    "echo 'stability tt: the schematic of driver has no .subckt x'; exit 1",
    "echo 'Not a sign-off.'; exit 0",
])
def test_a_failed_or_silent_simulation_fails_the_variant(tmp_path, monkeypatch, script):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "signoff"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    figures, error = levers.attempt("reference", tmp_path / "run")
    assert figures == {}
    assert error and "stability" in error
