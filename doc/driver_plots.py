# ==============================================================================
# driver_plots.py : AM/AM, AM/PM and constellation of the qam bench
# ==============================================================================

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SIZE     = (5.0, 3.6)      # inches
DPI      = 120
METADATA = {"Software": "doc/driver_plots.py",
            "Description": "Written by doc/driver_plots.py from the qam bench "
                           "of signoff run signoff/driver.toml at tt"}


class PlotError(RuntimeError):
    pass


def rows(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    lines = [line for line in path.read_text().splitlines()
             if line and not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table:
        raise PlotError(f"{path} holds no rows")
    try:
        return [{key: float(value) for key, value in row.items()} for row in table]
    except (TypeError, ValueError):
        raise PlotError(f"{path}: unreadable row") from None


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def curves(table, out):
    drive = [r["drive_dbm"] for r in table]
    gain = [r["gain_db"] - table[0]["gain_db"] for r in table]
    phase = [r["phase_deg"] - table[0]["phase_deg"] for r in table]
    for name, values, label in (("am_am", gain, "gain change (dB)"),
                                ("am_pm", phase, "phase change (degrees)")):
        figure, axes = plt.subplots(figsize=SIZE)
        axes.plot(drive, values, "o-", color="black", markersize=4)
        axes.set_xlabel("available source power (dBm)")
        axes.set_ylabel(label)
        axes.grid(True, linewidth=0.4)
        figure.tight_layout()
        figure.savefig(out / f"driver_{name}.png", dpi=DPI, metadata=METADATA)
        plt.close(figure)


def constellation(table, out):
    figure, axes = plt.subplots(figsize=(SIZE[1], SIZE[1]))
    axes.plot([r["received_i"] for r in table], [r["received_q"] for r in table],
              ".", color="black", markersize=1.5)
    axes.plot([r["reference_i"] for r in table], [r["reference_q"] for r in table],
              "+", color="red", markersize=5)
    axes.set_aspect("equal")
    axes.set_xlabel("in phase")
    axes.set_ylabel("quadrature")
    figure.tight_layout()
    figure.savefig(out / "driver_constellation.png", dpi=DPI, metadata=METADATA)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 doc/driver_plots.py QAM_RUN_FOLDER OUTPUT_FOLDER",
              file=sys.stderr)
        return 2
    run, out = Path(argv[0]), Path(argv[1])
    try:
        levels = rows(run / "qam_curves.csv")
        symbols = rows(run / "qam_symbols.csv")
    except PlotError as error:
        print(f"driver_plots.py: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    curves(levels, out)
    constellation(symbols, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
