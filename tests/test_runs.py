# ==============================================================================
# test_runs.py : driver benches run outside the sign-off
# ==============================================================================

import pytest

from kemlay import measure, runs

CORNER = {"name": "slow_hot", "process": "ss", "res": "wcs", "cap": "wcs",
          "hbt": "wcs", "vdd": 2.375, "temp": 125, "params": {"iref": 1e-4}}


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def test_corner_header_names_its_sections_and_seed_one():
    text = runs.header(CORNER)
    assert "cornerMOShv.lib mos_ss\n" in text and "cornerHBT.lib hbt_wcs\n" in text
    assert "cornerDIO.lib dio_ss\n" in text
    assert ".option seed=1\n" in text and ".temp 125\n" in text
    assert ".param vdd=2.375\n" in text and ".param iref=0.0001\n" in text


def test_sample_header_draws_mismatch_with_its_own_seed():
    text = runs.header(CORNER, sample=7)
    assert "cornerMOShv.lib mos_ss_mismatch\n" in text
    assert "cornerRES.lib res_wcs_mismatch\n" in text
    assert "cornerDIO.lib dio_ss\n" in text
    assert ".option seed=7\n" in text


def test_the_specification_gives_the_five_corners():
    assert set(runs.corners()) == {"tt", "slow_hot", "fast_cold", "hot_low_r",
                                   "cold_high_r"}


@pytest.mark.parametrize("text", [None, "[[corner]\nname = 'tt'\n", "kind = 'analog'\n"])
def test_a_missing_or_garbled_specification_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(runs.RunError):
        runs.corners(path)


# ------------------------------------------------------------------------------
# Printed figures and failed runs
# ------------------------------------------------------------------------------

def test_printed_figures_are_read_and_other_lines_left():
    log = "idd_ma = 2.3e+01\nNo. of Data Rows : 1\nvdss    0.2\nx = nan\n"
    assert runs.printed(log) == {"idd_ma": 23.0}


def test_an_unknown_deck_fails(tmp_path):
    with pytest.raises(runs.RunError, match="no deck bench"):
        runs.deck("transient", tmp_path, CORNER, tmp_path / "cells.spice")


def test_a_deck_that_ngspice_cannot_run_fails(tmp_path):
    runs.spice_init(tmp_path / "init")
    netlist = tmp_path / "driver.spice"
    netlist.write_text(".subckt other A B\nR1 A B 1k\n.ends other\n")
    with pytest.raises(runs.RunError, match="ngspice exit"):
        runs.deck("dc", tmp_path / "dc", runs.corners()["tt"], netlist)


def test_a_run_without_the_figures_of_its_bench_fails(tmp_path):
    runs.spice_init(tmp_path / "init")
    netlist = tmp_path / "driver.spice"
    netlist.write_text(".subckt driver INP INN OUTP OUTN IREF VCC VSS\n"
                       "R1 INP INN 1k\n.ends driver\n")
    with pytest.raises(measure.MeasureError):
        runs.deck("dc", tmp_path / "dc", runs.corners()["tt"], netlist)
