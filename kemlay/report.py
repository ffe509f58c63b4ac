# ==============================================================================
# report.py : worst characterisation figure of each parameter set
# ==============================================================================

import re
import sys
from pathlib import Path

LINE  = re.compile(r"^(\w+): (\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
RUN   = re.compile(r"^(?P<corner>[a-z_]+?)(?:_sample_(?P<sample>\d+))?$")

# Bench, row and unit of each figure in the table, in this order
ROWS = [
    ("spread",          "hbt_current_spread",  "%"),
    ("mirror",          "mirror_ratio_error",  "%"),
    ("resistance",      "resistor_value",      "%"),
    ("resistor_ratio",  "resistor_matching",   "%"),
    ("capacitance",     "capacitor_value",     "%"),
    ("capacitor_ratio", "capacitor_matching",  "%"),
]


class ReportError(RuntimeError):
    pass


def where(run):
    match = RUN.match(run)
    if not match:
        raise ReportError(f"unreadable run folder {run!r}")
    if match.group("sample"):
        return f"{match.group('corner')} sample {match.group('sample')}"
    return match.group("corner")


def collect(spec, bench):
    """(cell, value, where) of every line the bench's runs wrote."""
    folder = Path(spec) / bench
    logs = sorted(folder.glob("*/command.log"))
    if not logs:
        raise ReportError(f"{folder} holds no run of bench {bench}")
    found = []
    for log in logs:
        lines = [l for l in log.read_text().splitlines() if ": " in l and " = " in l]
        if not lines:
            raise ReportError(f"{log} gives no figure")
        for line in lines:
            match = LINE.match(line.strip())
            if not match:
                raise ReportError(f"{log}: unreadable line {line!r}")
            found.append((match.group(1), float(match.group(3)),
                          where(log.parent.name)))
    return found


def worst_by_cell(found):
    """Largest value of each cell, the first run met keeping a tie."""
    worst = {}
    for cell, value, place in found:
        if cell not in worst or value > worst[cell][0]:
            worst[cell] = (value, place)
    return worst


def table(spec, bench, row, unit):
    rule = "=====================  ========  ======================"
    lines = [".. Written by: python3 -m kemlay.report build/signoff/primitives/spec",
             "",
             f"Worst figures of bench {bench} in ``signoff run "
             "signoff/primitives.toml``.",
             "",
             rule,
             "Set                    Worst     Where",
             rule]
    for cell, (value, place) in sorted(worst_by_cell(collect(spec, bench)).items()):
        lines.append(f"{cell:<21}  {value:>6.3g} {unit}  {place}")
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m kemlay.report SPEC_FOLDER OUTPUT_FOLDER",
              file=sys.stderr)
        return 2
    try:
        tables = {row: table(argv[0], bench, row, unit) for bench, row, unit in ROWS}
    except (ReportError, OSError) as error:
        print(f"kemlay.report: {error}", file=sys.stderr)
        return 1
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for row, text in tables.items():
        (out / f"{row}.rst").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
