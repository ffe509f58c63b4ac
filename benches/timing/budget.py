# ==============================================================================
# budget.py : driver sign-off CPU minutes against its budget lines
# ==============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent.parent
CONFIG   = ROOT / "signoff" / "driver.toml"
MEASURED = ROOT / "benches" / "timing" / "budget.toml"
TYPICAL  = ("tt", "typ", "typ", "typ")
LINES    = ("checks", "benches", "faults")


class BudgetError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise BudgetError(f"no file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path} is garbled: {error}") from None


def configuration(path, root=ROOT):
    """A sign-off configuration with its included files, whose lists add up
    as the sign-off adds them."""
    top, merged = load(path), {}
    for entry in [top, *(load(root / name) for name in _included(top))]:
        for key, value in entry.items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
    return merged


def _included(entry):
    names = entry.get("include", [])
    return [names] if isinstance(names, str) else names


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def typical(corners):
    """The corner at which a row's samples run when it lists none."""
    for corner in corners:
        if (corner.get("process"), corner.get("res", "typ"), corner.get("cap", "typ"),
                corner.get("hbt", "typ")) == TYPICAL:
            return corner["name"]
    return corners[0]["name"]


def points(row, corners):
    """(corner, sample) of each run that a row needs, sample 0 for a plain run."""
    if not corners:
        raise BudgetError("the configuration has no corners")
    if row.get("at"):
        raise BudgetError(f"row {row['name']}: conditions under 'at' are not counted")
    names = [corner["name"] for corner in corners]
    if unknown := [name for name in row.get("corners", []) if name not in names]:
        raise BudgetError(f"row {row['name']}: no corner {', '.join(unknown)}")
    samples = row.get("samples", 0)
    if samples:
        return [(name, sample) for name in row.get("corners", [typical(corners)])
                for sample in range(1, samples + 1)]
    return [(name, 0) for name in row.get("corners", names)]


def source(row):
    bench, _, quantity = row.get("figure", "").rpartition(".")
    if not bench or not quantity:
        raise BudgetError(f"row {row.get('name')}: no figure BENCH.NAME")
    return bench


def bench_runs(config, rows=None):
    """Bench name to its runs, shared by every row that reads its figures."""
    benches = [bench["name"] for bench in config.get("bench", [])]
    runs = {name: {} for name in benches}
    for row in config.get("spec", []) if rows is None else rows:
        if source(row) not in runs:
            raise BudgetError(f"row {row['name']}: no bench {source(row)}")
        runs[source(row)].update(dict.fromkeys(points(row, config.get("corner", []))))
    return {name: list(found) for name, found in runs.items()}


def fault_runs(config, fault):
    """Runs of a fault, which simulates the binding rows that it names alone."""
    target, _, pattern = fault.get("fails", "").partition(":")
    if target != "spec" or not pattern:
        raise BudgetError(f"fault {fault.get('name')}: fails is no spec:ROW")
    wanted = re.compile(".*".join(map(re.escape, pattern.split("*"))))
    rows = [row for row in config.get("spec", [])
            if not row.get("stretch") and wanted.fullmatch(row["name"])]
    if not rows:
        raise BudgetError(f"fault {fault.get('name')}: no binding row {pattern}")
    return {name: found for name, found in bench_runs(config, rows).items() if found}


# ------------------------------------------------------------------------------
# Unit costs
# ------------------------------------------------------------------------------

def entry_runs(entry):
    """Runs of one measured signoff sim command: a plain run at each of its
    corners and its samples at each of its sample corners."""
    name, corners = entry.get("bench"), entry.get("corners")
    if not name or not corners:
        raise BudgetError("each [[measured]] needs bench and corners")
    samples = entry.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise BudgetError(f"{name}: samples must be a count")
    at = entry.get("sample_corners", corners) if samples else []
    plain = [(name, corner, "plain") for corner in corners]
    return plain, [(name, corner, "sample") for corner in at] * samples


def unit_costs(measured):
    """(bench, corner, plain or sample) to CPU seconds of one run. A command's
    CPU seconds count in the share of its wall time that its runs took, so
    that the extraction and start of signoff sim, which vary by a few seconds
    from command to command, stay out. That share is spread evenly over its
    runs, unless its plain runs are known from commands without samples,
    when the rest is spread over its samples."""
    entries = measured.get("measured", [])
    units = {}
    for entry in sorted(entries, key=lambda entry: bool(entry.get("samples"))):
        plain, samples = entry_runs(entry)
        name = entry["bench"]
        wall, runs = _seconds(entry, "wall", name), _seconds(entry, "runs", name)
        if runs > wall:
            raise BudgetError(f"{name}: its runs took {runs} s of a {wall} s command")
        seconds = _seconds(entry, "seconds", name) * runs / wall
        if samples and all(run in units for run in plain):
            seconds -= sum(units[run] for run in plain)
            shared, count = set(samples), len(samples)
        else:
            shared, count = set(plain + samples), len(plain + samples)
        if not seconds > 0:
            raise BudgetError(f"{name}: {entry['seconds']} s leaves nothing beyond "
                              f"its known plain runs")
        if twice := sorted(run for run in shared if run in units):
            raise BudgetError(f"{name} at {twice[0][1]} is measured twice")
        units.update(dict.fromkeys(shared, seconds / count))
    return units


def run_phase(folder):
    """Wall seconds of a signoff sim folder's runs, from the first run's
    netlist to the last file that a run wrote."""
    runs = [path for path in Path(folder).glob("spec/*/*") if path.is_dir()]
    starts = [path.stat().st_mtime for path in
              (run / "cells.spice" for run in runs) if path.is_file()]
    if not starts:
        raise BudgetError(f"no run folder with its netlist under {folder}/spec")
    ends = [path.stat().st_mtime for run in runs for path in run.iterdir()]
    return max(ends) - min(starts)


def _seconds(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise BudgetError(f"{where}: {key} must be a number of seconds above zero")
    return float(value)


def cost(runs, units):
    """CPU seconds of runs, each at its corner's plain or sample cost."""
    total = 0.0
    for name, found in runs.items():
        for corner, sample in found:
            key = (name, corner, "sample" if sample else "plain")
            if key not in units:
                raise BudgetError(f"no unit cost of a {key[2]} {name} run at {corner}")
            total += units[key]
    return total


# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------

def budget(config, measured):
    """Runs and CPU seconds of each bench and fault, and each line's sum. A
    fault is measured whole on its patched copy, whose runs differ."""
    units = unit_costs(measured)
    benches = {name: (len(found), cost({name: found}, units))
               for name, found in bench_runs(config).items() if found}
    timed = {fault.get("name"): fault for fault in measured.get("fault", [])}
    faults = {}
    for fault in config.get("fault", []):
        if fault["name"] not in timed:
            raise BudgetError(f"fault {fault['name']} is not measured")
        entry = timed[fault["name"]]
        faults[fault["name"]] = (sum(map(len, fault_runs(config, fault).values())),
                                 _seconds(entry, "build", fault["name"])
                                 + _seconds(entry, "row", fault["name"]))
    sums = {"checks":  _seconds(measured.get("checks", {}), "seconds", "checks"),
            "benches": sum(seconds for _, seconds in benches.values()),
            "faults":  sum(seconds for _, seconds in faults.values())}
    limits = measured.get("lines", {})
    if set(limits) != set(LINES):
        raise BudgetError(f"[lines] needs {', '.join(LINES)} and no more")
    return benches, faults, sums, {line: _seconds(limits, line, "lines") * 60
                                   for line in LINES}


def within(seconds, limit):
    return seconds <= limit


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

WORDS = {"checks":  "DRC, LVS and extraction",
         "benches": "benches on the extracted netlist",
         "faults":  "faults, each on a copy",
         "driver":  "driver sign-off, the three lines"}


def table(header, rows):
    """A reStructuredText simple table."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip()
    return "\n".join([rule, line(cells[0]), rule, *map(line, cells[1:]), rule])


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def by_corner(measured, corners):
    """Plain and sample CPU seconds a run of the benches measured one corner
    a command."""
    units, entries = unit_costs(measured), measured.get("measured", [])
    names = [name for name in dict.fromkeys(entry["bench"] for entry in entries)
             if all(len(entry["corners"]) == 1 for entry in entries
                    if entry["bench"] == name)]
    sampled = [corner for corner in corners
               if any((name, corner, "sample") in units for name in names)]
    shown = lambda key: f"{units[key]:.0f}" if key in units else "-"
    rows = [[name, *(shown((name, corner, "plain")) for corner in corners),
             *(shown((name, corner, "sample")) for corner in sampled)]
            for name in names]
    return table(["Bench", *corners, *(f"{corner} sample" for corner in sampled)],
                 rows)


def text(config, measured, command):
    benches, faults, sums, limits = budget(config, measured)
    corners = [corner["name"] for corner in config["corner"]]
    bench_rows = [[name, runs, f"{seconds / runs:.1f}", minutes(seconds)]
                  for name, (runs, seconds) in benches.items()]
    fault_rows = [[fault["name"], fault["fails"].partition(":")[2],
                   *faults[fault["name"]][:1], minutes(faults[fault["name"]][1])]
                  for fault in config.get("fault", [])]
    totals = {**sums, "driver": sum(sums.values())}
    limits = {**limits, "driver": sum(limits.values())}
    line_rows = [[WORDS[line], minutes(totals[line]), minutes(limits[line]),
                  "yes" if within(totals[line], limits[line]) else "no"]
                 for line in totals]
    return "\n\n".join([
        f".. Written by: {command}",
        table(["Bench", "Runs", "Mean CPU s a run", "CPU minutes"], bench_rows),
        by_corner(measured, corners),
        table(["Fault", "Row", "Runs", "CPU minutes"], fault_rows),
        table(["Line", "CPU minutes", "Budget", "Within"], line_rows)]) + "\n"


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="budget.py")
    parser.add_argument("--config", default=CONFIG, type=Path)
    parser.add_argument("--measured", default=MEASURED, type=Path)
    parser.add_argument("-o", "--out", type=Path, help="file of the tables")
    parser.add_argument("--phase", type=Path,
                        help="print the wall seconds of the runs of a signoff sim folder")
    args = parser.parse_args(argv)
    if args.phase:
        try:
            print(f"runs = {run_phase(args.phase):.2f}")
        except BudgetError as error:
            print(f"budget.py: {error}", file=sys.stderr)
            return 1
        return 0
    command = "python3 benches/timing/budget.py" + \
        (f" -o {args.out}" if args.out else "") + \
        ", from the runs of signoff/driver.toml and benches/timing/budget.toml"
    try:
        written = text(configuration(args.config), load(args.measured), command)
    except BudgetError as error:
        print(f"budget.py: {error}", file=sys.stderr)
        return 1
    if args.out:
        args.out.write_text(written)
    else:
        print(written, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
