# ==============================================================================
# test_budget.py : run counts and CPU minutes of the driver sign-off
# ==============================================================================

import importlib.util

import pytest

from tests.conftest import ROOT

SPEC = importlib.util.spec_from_file_location(
    "budget", ROOT / "benches" / "timing" / "budget.py")
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)

TT       = {"name": "tt", "process": "tt"}
SLOW     = {"name": "slow", "process": "ss", "res": "wcs"}
FAST     = {"name": "fast", "process": "ff", "hbt": "bcs"}
BENCHES  = [{"name": "dc"}, {"name": "tone"}]
LINES    = {"checks": 1, "benches": 1, "faults": 1}


def config(rows, corners=(SLOW, TT, FAST), faults=()):
    return {"corner": list(corners), "bench": BENCHES, "spec": rows,
            "fault": list(faults)}


def timed(entry, outside):
    """A command whose wall time equals its CPU time, all but the seconds
    outside its runs spent on them."""
    if not isinstance(entry.get("seconds"), (int, float)):
        return entry
    return {"wall": entry["seconds"], "runs": entry["seconds"] - outside} | entry


def measured(outside=10.0, entries=(), lines=LINES):
    return {"checks": {"seconds": 30.0}, "lines": dict(lines),
            "measured": [timed(entry, outside) for entry in entries]}


# ------------------------------------------------------------------------------
# The driver's configuration
# ------------------------------------------------------------------------------

def test_driver_runs_match_a_hand_count():
    # dc: five plain corners and 10 samples at each of them; tone: five
    # plain corners and 10 samples at tt and at slow_hot
    found = budget.bench_runs(budget.configuration(budget.CONFIG))
    counts = {name: len(runs) for name, runs in found.items()}
    assert counts == {"dc": 55, "power_up": 5, "ac": 15, "noise": 5,
                      "stability": 5, "tone": 25, "tone_0dbm": 5, "qam": 5}


def test_driver_faults_run_their_row_alone():
    driver = budget.configuration(budget.CONFIG)
    faults = {fault["name"]: budget.fault_runs(driver, fault)
              for fault in driver["fault"]}
    assert faults["emitter_area_halved"] == {
        "tone": [("tt", sample) for sample in range(1, 11)]}
    assert faults["mirror_ratio_doubled"] == {
        "dc": [("tt", sample) for sample in range(1, 11)]}


def test_committed_table_is_the_generators(tmp_path):
    out = tmp_path / "driver_budget.rst"
    assert budget.main(["-o", str(out)]) == 0
    written = out.read_text().split("\n", 1)[1]
    committed = (ROOT / "doc" / "figures" / "driver_budget.rst").read_text()
    assert committed.split("\n", 1)[1] == written


# ------------------------------------------------------------------------------
# Counting
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corners", [(SLOW, TT, FAST), (TT, SLOW, FAST)])
def test_samples_run_at_the_typical_corner_in_either_order(corners):
    rows = [{"name": "idd", "figure": "dc.idd_ma", "samples": 3}]
    assert budget.bench_runs(config(rows, corners))["dc"] == \
        [("tt", 1), ("tt", 2), ("tt", 3)]


def test_without_a_typical_corner_samples_run_at_the_first():
    rows = [{"name": "idd", "figure": "dc.idd_ma", "samples": 2}]
    assert budget.bench_runs(config(rows, (FAST, SLOW)))["dc"] == \
        [("fast", 1), ("fast", 2)]


def test_rows_of_one_bench_share_their_runs():
    rows = [{"name": "eps", "figure": "tone.eps_pct", "samples": 2},
            {"name": "peak", "figure": "tone.vbc_peak_v", "samples": 2,
             "corners": ["tt", "slow"]},
            {"name": "eps_corners", "figure": "tone.eps_pct"},
            {"name": "peak_corners", "figure": "tone.vbc_peak_v"}]
    runs = budget.bench_runs(config(rows))
    assert len(runs["tone"]) == 3 + 2 + 2 and runs["dc"] == []


@pytest.mark.parametrize("samples", [0, 2])
def test_a_configuration_without_corners_fails(samples):
    rows = [{"name": "idd", "figure": "dc.idd_ma", "samples": samples}]
    with pytest.raises(budget.BudgetError):
        budget.bench_runs(config(rows, ()))


def test_a_row_with_conditions_is_refused():
    rows = [{"name": "idd", "figure": "dc.idd_ma", "at": {"vdd": [1, 2]}}]
    with pytest.raises(budget.BudgetError):
        budget.bench_runs(config(rows))


@pytest.mark.parametrize("row", [
    {"name": "idd", "figure": "supply.idd_ma"},
    {"name": "idd", "figure": "idd_ma"},
    {"name": "idd", "figure": "dc.idd_ma", "corners": ["nominal"]}])
def test_a_row_without_its_bench_or_corner_fails(row):
    with pytest.raises(budget.BudgetError):
        budget.bench_runs(config([row]))


def test_a_fault_matches_whole_row_names_and_skips_stretch_rows():
    rows = [{"name": "eps", "figure": "tone.eps_pct", "samples": 2},
            {"name": "eps_corners", "figure": "tone.eps_pct"},
            {"name": "eps_high", "figure": "tone.eps_pct", "stretch": True}]
    assert budget.fault_runs(config(rows), {"name": "f", "fails": "spec:eps"}) == \
        {"tone": [("tt", 1), ("tt", 2)]}
    assert len(budget.fault_runs(config(rows), {"name": "f", "fails": "spec:eps*"})["tone"]) == 5


@pytest.mark.parametrize("fails", ["spec:eps_high", "drc:eps", "spec:", ""])
def test_a_fault_without_a_binding_row_fails(fails):
    rows = [{"name": "eps_high", "figure": "tone.eps_pct", "stretch": True}]
    with pytest.raises(budget.BudgetError):
        budget.fault_runs(config(rows), {"name": "f", "fails": fails})


# ------------------------------------------------------------------------------
# Unit costs
# ------------------------------------------------------------------------------

def test_unit_costs_count_the_cpu_share_of_the_runs_wall_time():
    # 120 CPU seconds over 100 s of wall, 50 s of it in the runs
    entries = [{"bench": "dc", "corners": ["tt", "slow"], "seconds": 120.0,
                "wall": 100.0, "runs": 50.0}]
    assert budget.unit_costs(measured(0.0, entries)) == \
        {("dc", "tt", "plain"): 30.0, ("dc", "slow", "plain"): 30.0}


def test_unit_costs_leave_out_the_time_outside_the_runs():
    units = budget.unit_costs(measured(10.0, [
        {"bench": "dc", "corners": ["tt", "slow", "fast"], "seconds": 16.0},
        {"bench": "tone", "corners": ["tt"], "seconds": 40.0}]))
    assert units == {("dc", "tt", "plain"): 2.0, ("dc", "slow", "plain"): 2.0,
                     ("dc", "fast", "plain"): 2.0, ("tone", "tt", "plain"): 30.0}


@pytest.mark.parametrize("order", [1, -1])
def test_samples_take_what_known_plain_runs_leave_in_either_order(order):
    entries = [{"bench": "tone", "corners": ["tt"], "seconds": 40.0},
               {"bench": "tone", "corners": ["tt"], "samples": 2, "seconds": 90.0}]
    units = budget.unit_costs(measured(10.0, entries[::order]))
    assert units == {("tone", "tt", "plain"): 30.0, ("tone", "tt", "sample"): 25.0}


def test_without_known_plain_runs_samples_share_the_mean():
    # three plain runs and two samples at tt alone, 50 s beyond the fixed cost
    entries = [{"bench": "ac", "corners": ["tt", "slow", "fast"], "samples": 2,
                "sample_corners": ["tt"], "seconds": 60.0}]
    units = budget.unit_costs(measured(10.0, entries))
    assert set(units.values()) == {10.0} and len(units) == 4
    assert ("ac", "slow", "sample") not in units


@pytest.mark.parametrize("entries", [
    [{"bench": "dc", "corners": ["tt"], "seconds": 10.0}],
    [{"bench": "dc", "corners": ["tt"], "seconds": 12.0, "wall": 12.0, "runs": 12.5}],
    [{"bench": "dc", "corners": ["tt"], "seconds": 12.0, "wall": "12"}],
    [{"bench": "dc", "corners": ["tt"], "seconds": "12"}],
    [{"bench": "dc", "seconds": 12.0}],
    [{"bench": "dc", "corners": ["tt"], "samples": 1.5, "seconds": 12.0}],
    [{"bench": "dc", "corners": ["tt"], "seconds": 20.0},
     {"bench": "dc", "corners": ["tt"], "samples": 2, "seconds": 19.0}],
    [{"bench": "dc", "corners": ["tt"], "seconds": 12.0},
     {"bench": "dc", "corners": ["slow", "tt"], "seconds": 14.0}]])
def test_a_unit_cost_empty_garbled_or_twice_fails(entries):
    with pytest.raises(budget.BudgetError):
        budget.unit_costs(measured(10.0, entries))


def test_a_run_without_a_unit_cost_fails():
    with pytest.raises(budget.BudgetError):
        budget.cost({"dc": [("tt", 1)]}, {("dc", "tt", "plain"): 1.0})


def test_samples_cost_their_corners_sample_run():
    units = {("tone", "tt", "plain"): 3.0, ("tone", "slow", "plain"): 7.0,
             ("tone", "slow", "sample"): 5.0}
    assert budget.cost({"tone": [("tt", 0), ("slow", 0), ("slow", 1),
                                 ("slow", 2)]}, units) == 20.0


# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------

ROWS    = [{"name": "idd", "figure": "dc.idd_ma", "samples": 2},
           {"name": "idd_corners", "figure": "dc.idd_ma"}]
FAULTS  = [{"name": "mirror", "fails": "spec:idd"}]
TIMED   = [{"name": "mirror", "build": 5.0, "row": 40.0}]


def lines_for(bench_seconds, faults=TIMED):
    # dc runs at three plain corners and two tt samples, 5 runs
    entries = [{"bench": "dc", "corners": ["tt", "slow", "fast"], "samples": 2,
                "sample_corners": ["tt"], "seconds": 10.0 + bench_seconds}]
    return budget.budget(config(ROWS, faults=FAULTS),
                         {**measured(10.0, entries), "fault": list(faults)})


def test_a_fault_costs_its_build_and_its_row_on_the_copy():
    _, faults, sums, _ = lines_for(60.0)
    assert faults["mirror"] == (2, 45.0) and sums["faults"] == 45.0


@pytest.mark.parametrize("faults", [[], [{"name": "mirror", "build": 5.0}]])
def test_a_fault_not_measured_fails(faults):
    with pytest.raises(budget.BudgetError):
        lines_for(60.0, faults)


@pytest.mark.parametrize("seconds, inside", [(60.0, True), (60.06, False)])
def test_a_line_just_past_its_budget_is_outside(seconds, inside):
    _, _, sums, limits = lines_for(seconds)
    assert sums["benches"] == pytest.approx(seconds)
    assert budget.within(sums["benches"], limits["benches"]) is inside


@pytest.mark.parametrize("lines", [{"checks": 1, "benches": 1},
                                   {"checks": 1, "benches": 1, "faults": 1, "tests": 1},
                                   {"checks": 1, "benches": 0, "faults": 1}])
def test_budget_lines_missing_extra_or_zero_fail(lines):
    entries = [{"bench": "dc", "corners": ["tt", "slow", "fast"], "seconds": 13.0}]
    with pytest.raises(budget.BudgetError):
        budget.budget(config(ROWS), measured(10.0, entries, lines))


@pytest.mark.parametrize("text", [None, "[fixed\nsim = 1\n"])
def test_a_missing_or_garbled_file_fails(tmp_path, text):
    path = tmp_path / "budget.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(budget.BudgetError):
        budget.load(path)
    assert budget.main(["--measured", str(path)]) == 1


# ------------------------------------------------------------------------------
# Run phase
# ------------------------------------------------------------------------------

def test_run_phase_spans_the_first_netlist_to_the_last_file(tmp_path):
    import os
    for corner, start, end in (("tt", 100.0, 130.0), ("slow", 131.0, 175.5)):
        run = tmp_path / "spec" / "tone" / corner
        run.mkdir(parents=True)
        for name, when in (("cells.spice", start), ("command.log", end)):
            (run / name).write_text("")
            os.utime(run / name, (when, when))
    assert budget.run_phase(tmp_path) == 75.5


def test_a_folder_without_runs_has_no_phase(tmp_path):
    (tmp_path / "spec" / "tone" / "tt").mkdir(parents=True)
    with pytest.raises(budget.BudgetError):
        budget.run_phase(tmp_path)
    assert budget.main(["--phase", str(tmp_path)]) == 1
