# ==============================================================================
# datasheet.py : driver figure tables from a sign-off run
# ==============================================================================

import importlib
import re
import sys
from pathlib import Path

from kemlay.bench import VALUE

CORNERS = ["tt", "slow_hot", "fast_cold", "hot_low_r", "cold_high_r"]
PART    = re.compile(r"^(?P<cell>driver_\w+): (?P<primitive>\w+) (?P<params>.+)$")

# Bench, figure, label and unit of each line of the corner table, in order
FIGURES = [
    ("ac",        "gain_db",          "Transducer gain at f0",                                "dB"),
    ("ac",        "bw_ghz",           "Frequency 3 dB under the gain at f0",                  "GHz"),
    ("dc",        "idd_ma",           "Supply current",                                       "mA"),
    ("noise",     "vout_nv",          "Output noise at f0",                                   "nV/rtHz"),
    ("noise",     "nf_db",            "Noise figure at f0, source at the corner temperature", "dB"),
    ("stability", "mu_diff_min",      "Least mu, differential",                               ""),
    ("stability", "mu_cm_min",        "Least mu, common mode",                                ""),
    ("dc",        "vce_max_v",        "Largest Vce at rest",                                  "V"),
    ("dc",        "vbc_max_v",        "Largest forward Vbc at rest",                          "V"),
    ("dc",        "tail1_headroom_v", "Stage-1 tail above saturation",                        "V"),
    ("dc",        "tail2_headroom_v", "Stage-2 tail above saturation",                        "V"),
    ("power_up",  "npn_vce_on_v",     "Largest Vce carrying current, power-up",               "V"),
    ("power_up",  "hv_nmos_v",        "Largest sg13_hv_nmos voltage, power-up",               "V"),
    ("tone",      "eps_pct",          "Compression index at -5 dBm",                          "%"),
    ("tone",      "compression_db",   "Gain change at -5 dBm",                                "dB"),
    ("tone",      "phase_deg",        "Phase change at -5 dBm",                               "deg"),
    ("tone",      "gain_db",          "Small-signal gain, transient",                         "dB"),
    ("tone",      "vbc_peak_v",       "Largest forward Vbc at the record's peak",             "V"),
    ("tone",      "vce_peak_v",       "Largest Vce at the record's peak",                     "V"),
    ("tone_0dbm", "eps_pct",          "Compression index at 0 dBm",                           "%"),
    ("qam",       "evm_pct",          "EVM at -8 dBm average",                                "%"),
    ("qam",       "am_am_db",         "AM/AM at the record's peak",                           "dB"),
    ("qam",       "am_pm_deg",        "AM/PM at the record's peak",                           "deg"),
]

# Label, constant of kemlay.tone and unit of each line of the settings table
TONE_SETTINGS = [
    ("Carrier cycles of a tone transient",         "CYCLES",     ""),
    ("Points a carrier cycle",                     "POINTS",     ""),
    ("Last cycles taken by the DFT",               "WINDOW",     ""),
    ("Cycles with the reference node held",        "HOLD",       ""),
    ("Cycle by which the hold is released",        "RELEASE",    ""),
    ("Resistance of the hold",                     "HELD_OHMS",  "ohm"),
    ("Hold current at the start, at most",         "START",      "A"),
    ("Carrier cycles of a settled run",            "SETTLED",    ""),
    ("Drive search, delivered power within",       "TOLERANCE",  "dB"),
    ("Drive search, transients at most",           "STEPS",      ""),
    ("Small-signal drive below the found drive",   "BACKOFF",    "dB"),
]


class DatasheetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Figures of the runs
# ------------------------------------------------------------------------------

def figures(run):
    """Every 'name = number' line that the deck and its post script, or the
    bench's command, printed."""
    found = {}
    logs = [run / "run.log", run / "post.log", run / "command.log"]
    if not any(log.is_file() for log in logs):
        raise DatasheetError(f"{run} holds no log")
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = VALUE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def corner_table(spec):
    """Figures at each corner without mismatch, as rows of text."""
    spec = Path(spec)
    values = {}
    for bench in sorted({b for b, _, _, _ in FIGURES}):
        for corner in CORNERS:
            run = spec / bench / corner
            if not run.is_dir():
                raise DatasheetError(f"no run {run}")
            values[bench, corner] = figures(run)
    width = max(len(label) for _, _, label, _ in FIGURES) + 2
    rule = "=" * width + "  " + "  ".join(["=" * 11] * len(CORNERS)) + "  ========"
    lines = [".. Written by: python3 -m kemlay.datasheet build/signoff/driver/spec",
             "", rule,
             "Figure".ljust(width) + "  " + "  ".join(c.ljust(11) for c in CORNERS)
             + "  Unit", rule]
    for bench, name, label, unit in FIGURES:
        cells = []
        for corner in CORNERS:
            if name not in values[bench, corner]:
                raise DatasheetError(f"{bench} at {corner} printed no {name}")
            cells.append(f"{values[bench, corner][name]:.4g}".ljust(11))
        lines.append(label.ljust(width) + "  " + "  ".join(cells) + "  " + (unit or "-"))
    lines.append(rule)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Parts of the netlist
# ------------------------------------------------------------------------------

def parts_table(summary):
    """Primitive and drawn parameters of every part, from schematic.py's report."""
    path = Path(summary)
    rows = []
    for line in path.read_text().splitlines():
        match = PART.match(line)
        if match:
            rows.append((match.group("cell"), match.group("primitive"),
                         match.group("params")))
    if not rows:
        raise DatasheetError(f"{path} lists no part")
    widths = [max(len(r[k]) for r in rows + [("Part", "Primitive", "Parameters")])
              for k in range(3)]
    rule = "  ".join("=" * w for w in widths)
    lines = [".. Written by: python3 -m kemlay.datasheet from build/driver/current.txt",
             "", rule,
             "  ".join(h.ljust(w) for h, w in zip(("Part", "Primitive", "Parameters"),
                                                  widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Settings of the compression and EVM benches
# ------------------------------------------------------------------------------

def tone_table(module=None):
    """The constants of kemlay.tone that the datasheet's section 7 names,
    read by name so that the table follows the module."""
    module = module or importlib.import_module("kemlay.tone")
    rows = []
    for label, name, unit in TONE_SETTINGS:
        value = getattr(module, name, None)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not value > 0:
            raise DatasheetError(f"kemlay.tone gives no positive number {name}: "
                                 f"{value!r}")
        rows.append((label, f"{value:g}", unit or "-"))
    width = max(len(label) for label, _, _ in rows) + 2
    rule = "=" * width + "  ========  ====="
    lines = [".. Written by: python3 -m kemlay.datasheet tone doc/figures, from the "
             "constants of kemlay.tone",
             "", rule, "Setting".ljust(width) + "  Value     Unit", rule]
    lines += [label.ljust(width) + "  " + value.ljust(8) + "  " + unit
              for label, value, unit in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not (len(argv) == 3 or len(argv) == 2 and argv[0] == "tone"):
        print("usage: python3 -m kemlay.datasheet SPEC_FOLDER PARTS_SUMMARY "
              "OUTPUT_FOLDER\n       python3 -m kemlay.datasheet tone OUTPUT_FOLDER",
              file=sys.stderr)
        return 2
    try:
        if len(argv) == 2:
            tables = {"tone_settings": tone_table()}
        else:
            tables = {"driver_corners": corner_table(argv[0]),
                      "driver_parts": parts_table(argv[1])}
    except (DatasheetError, OSError) as error:
        print(f"kemlay.datasheet: {error}", file=sys.stderr)
        return 1
    out = Path(argv[-1])
    out.mkdir(parents=True, exist_ok=True)
    for name, text in tables.items():
        (out / f"{name}.rst").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
