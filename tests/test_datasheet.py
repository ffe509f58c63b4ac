# ==============================================================================
# test_datasheet.py : driver figure tables and unreadable runs
# ==============================================================================

from types import SimpleNamespace

import pytest

from kemlay import datasheet
from tests.conftest import ROOT

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def fake_spec(root, skip=None, drop=None):
    """Runs of every bench at every corner, each figure its corner's index."""
    benches = {}
    for bench, name, _, _ in datasheet.FIGURES:
        benches.setdefault(bench, []).append(name)
    for bench, names in benches.items():
        for index, corner in enumerate(datasheet.CORNERS):
            if (bench, corner) == skip:
                continue
            run = root / bench / corner
            run.mkdir(parents=True)
            lines = [f"{n} = {index + 1}.5" for n in names if n != drop]
            (run / "post.log").write_text("noise of ngspice\n" + "\n".join(lines) + "\n")
    return root


# ------------------------------------------------------------------------------
# Corner table
# ------------------------------------------------------------------------------

def test_each_corner_in_its_own_column(tmp_path):
    text = datasheet.corner_table(fake_spec(tmp_path))
    gain = next(l for l in text.splitlines() if l.startswith("Transducer gain"))
    assert gain.split()[-6:] == ["1.5", "2.5", "3.5", "4.5", "5.5", "dB"]


def test_a_missing_corner_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_table(fake_spec(tmp_path, skip=("noise", "hot_low_r")))


def test_a_missing_figure_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_table(fake_spec(tmp_path, drop="mu_cm_min"))


def test_a_run_without_logs_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures(tmp_path / "run")


# ------------------------------------------------------------------------------
# Parts table
# ------------------------------------------------------------------------------

def test_parts_in_the_order_written(tmp_path):
    summary = tmp_path / "current.txt"
    summary.write_text("Written by: test\n\n"
                       "driver_tail: bias_mirror ratios=1:50 w=40\n"
                       "  driver_tail: 9 conductors within their rating\n"
                       "driver_load1: resistor_array w=6 l=4.025\n")
    rows = datasheet.parts_table(summary).splitlines()
    assert [r.split()[0] for r in rows if r.startswith("driver_")] == \
        ["driver_tail", "driver_load1"]


def test_a_summary_without_parts_fails(tmp_path):
    summary = tmp_path / "current.txt"
    summary.write_text("Written by: test\n\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parts_table(summary)


def test_a_command_bench_is_read_from_its_log(tmp_path):
    run = tmp_path / "tone" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("eps_pct = 1.58\nsteps = 2\n")
    assert datasheet.figures(run) == {"eps_pct": 1.58, "steps": 2.0}


# ------------------------------------------------------------------------------
# Settings of the tone benches
# ------------------------------------------------------------------------------

def stand_in(**changes):
    """A module with the constants of kemlay.tone, some of them changed."""
    values = {name: index + 2 for index, (_, name, _) in
              enumerate(datasheet.TONE_SETTINGS)}
    values.update(changes)
    return SimpleNamespace(**values)


def setting(text, label):
    line = next(l for l in text.splitlines() if l.startswith(label))
    return line[len(label):].split()


def test_committed_settings_are_those_of_kemlay_tone():
    committed = (ROOT / "doc" / "figures" / "tone_settings.rst").read_text()
    assert committed == datasheet.tone_table()


def test_settings_follow_the_module():
    text = datasheet.tone_table(stand_in(CYCLES=64, WINDOW=24, TOLERANCE=0.02))
    assert setting(text, "Carrier cycles of a tone transient") == ["64", "-"]
    assert setting(text, "Last cycles taken by the DFT") == ["24", "-"]
    assert setting(text, "Drive search, delivered power within") == ["0.02", "dB"]


@pytest.mark.parametrize("changes", [{"WINDOW": None}, {"STEPS": "5"},
                                     {"BACKOFF": 0.0}, {"POINTS": True}])
def test_a_missing_or_garbled_setting_fails(changes):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.tone_table(stand_in(**changes))
