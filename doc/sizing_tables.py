# ==============================================================================
# sizing_tables.py : sizing record tables for the driver sizing document
# ==============================================================================

import json
import sys
from pathlib import Path

STEP_FIGURES = [
    ("gain_min_db",    "least gain",          "dB",      "{:.2f}"),
    ("noise_max_nv",   "largest output noise", "nV/rtHz", "{:.2f}"),
    ("nf_max_db",      "largest NF",          "dB",      "{:.2f}"),
    ("idd_min_ma",     "least current",       "mA",      "{:.2f}"),
    ("idd_max_ma",     "largest current",     "mA",      "{:.2f}"),
    ("law_pct",        "eps by the law at hot_low_r", "%", "{:.3f}"),
    ("eps_max_pct",    "largest eps",         "%",       "{:.3f}"),
    ("vbc_peak_max_v", "largest vbc at the peak", "V",   "{:.3f}"),
    ("tail1_min_v",    "least stage-1 tail headroom", "V", "{:.3f}"),
    ("tail2_min_v",    "least stage-2 tail headroom", "V", "{:.3f}"),
    ("mu_min",         "least mu",            "",        "{:.2f}"),
    ("spread_max_pct", "largest spread by the closed form", "%", "{:.1f}"),
]


class RecordError(ValueError):
    pass


def read(path):
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RecordError(f"no sizing record {path}") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is garbled: {error}") from None
    for key in ("command", "steps", "feasibility", "calibration"):
        if key not in record:
            raise RecordError(f"{path} has no {key}")
    return record


def shown(value, form="{:.4g}", missing="not run"):
    if value is None:
        return missing
    if isinstance(value, str):
        return value
    return form.format(value)


def drawn(entry, kind, corner):
    """An attempt's eps, or why its array could not be drawn."""
    if f"{kind}_refused" in entry:
        return "not drawable"
    return shown(entry.get(f"{kind}_{corner}_eps_pct"), "{:.3f}")


def table(header, rows):
    """A reStructuredText simple table."""
    cells = [header] + [[str(c) for c in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    line = lambda row: "  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(r) for r in cells[1:]]
                     + [rule]) + "\n"


def written_by(paths):
    return ".. Written by: python3 doc/sizing_tables.py from " + \
        " and ".join(str(p) for p in paths) + "\n\n"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def feasibility(record):
    rows = [[r["corner"], r["stage"], f"{r['side_ma']:.2f}", f"{r['ballast_mv']:.1f}",
             f"{r['needed_mv']:.1f}", f"{r['needed_ohms']:.1f}",
             f"{r['gain_loss_db']:.2f}", f"{r['extra_drop_mv']:.1f}"]
            for r in record["feasibility"]]
    return table(["Corner", "Stage", "mA a side", "Ballast mV", "Needed mV",
                  "Needed ohm", "Gain lost dB", "Added drop mV"], rows)


def steps(record):
    numbers = sorted(record["steps"], key=int)
    header = ["Figure"] + [f"Step {n}" for n in numbers]
    rows = [["free parameters"] + [str(len(record["steps"][n]["params"])) for n in numbers],
            ["trials"] + [str(record["steps"][n]["trials"]) for n in numbers],
            ["trials meeting every guarded row"] +
            [str(record["steps"][n]["feasible_trials"]) for n in numbers],
            ["best trial"] + [str(record["steps"][n]["best_trial"]) for n in numbers],
            ["CPU minutes"] + [f"{record['steps'][n]['cpu_minutes']:.1f}" for n in numbers]]
    for key, label, unit, form in STEP_FIGURES:
        rows.append([f"{label}{', ' + unit if unit else ''}"] +
                    [shown(record["steps"][n]["figures"].get(key), form) for n in numbers])
    return table(header, rows)


def parameters(record):
    rows = []
    for n in sorted(record["steps"], key=int):
        step = record["steps"][n]
        for name in step["params"]:
            section, key = name.split(".")
            rows.append([n, name, shown(step["sizing"][section][key])])
    return table(["Step", "Parameter", "Best value"], rows)


def attempts(record):
    rows = []
    for label, entry in record.get("attempts", {}).items():
        two = entry["stage2"]
        rows.append([label.replace("_", " "), f"{two['devices']} x Nx={two['nx']}",
                     drawn(entry, "full", "tt"), drawn(entry, "full", "hot_low_r"),
                     drawn(entry, "halved", "tt"), drawn(entry, "halved", "hot_low_r")])
    return table(["Attempt", "Output array a side", "eps tt %", "eps hot_low_r %",
                  "halved tt %", "halved hot_low_r %"], rows)


def comparison(tpe, random):
    rows = []
    for n in sorted(tpe["steps"], key=int):
        a, b = tpe["steps"][n], random["steps"].get(n)
        rows.append([n, str(a["trials"]), shown(a["first_feasible_trial"], missing="none"),
                     shown(None if b is None else b["first_feasible_trial"], missing="none"),
                     shown(a["figures"].get("noise_max_nv"), "{:.2f}"),
                     shown(None if b is None else b["figures"].get("noise_max_nv"), "{:.2f}")])
    return table(["Step", "Trials", "First feasible, TPE", "First feasible, random",
                  "Noise of best trial, TPE", "Noise of best trial, random"], rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 doc/sizing_tables.py TPE_RECORD RANDOM_RECORD FOLDER",
              file=sys.stderr)
        return 2
    try:
        tpe, random = read(argv[0]), read(argv[1])
    except RecordError as error:
        print(f"sizing_tables: {error}", file=sys.stderr)
        return 1
    out = Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    head = written_by(argv[:2])
    (out / "sizing_feasibility.rst").write_text(head + feasibility(tpe))
    (out / "sizing_steps.rst").write_text(head + steps(tpe))
    (out / "sizing_parameters.rst").write_text(head + parameters(tpe))
    (out / "sizing_attempts.rst").write_text(head + attempts(tpe))
    (out / "sizing_random.rst").write_text(head + comparison(tpe, random))
    return 0


if __name__ == "__main__":
    sys.exit(main())
