# ==============================================================================
# runs.py : driver benches run outside the sign-off
# ==============================================================================
# The sizing and the review cases run the driver's own decks and bench
# commands on netlists that are not signed off. Each run gets the header
# that the sign-off writes for a corner or a mismatch sample, and the same
# figures from kemlay.measure and kemlay.tone.

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from kemlay import measure, qam, tone

ROOT      = Path(__file__).resolve().parent.parent
LIMITS    = ROOT / "signoff" / "driver.limits.toml"
DECKS     = ROOT / "benches" / "driver"
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED   = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})\s*$", re.I)
DECK_RUNS = ("dc", "power_up", "ac", "noise", "stability")


class RunError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners(limits=LIMITS):
    """Corner name to its entry in the specification."""
    try:
        with open(limits, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
    except FileNotFoundError:
        raise RunError(f"no specification {limits}") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{limits} is garbled: {error}") from None
    found = {c.get("name"): c for c in entries}
    if not found or None in found:
        raise RunError(f"{limits} names no corners")
    return found


def header(corner, sample=None):
    """Models, temperature and parameters of a corner, as the sign-off
    writes them. A sample draws the kit's mismatch with its number as seed."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    mismatch = "" if sample is None else "_mismatch"
    sections = {"MOSlv": f"mos_{process}{mismatch}",
                "MOShv": f"mos_{process}{mismatch}",
                "RES":   f"res_{corner.get('res', 'typ')}{mismatch}",
                "CAP":   f"cap_{corner.get('cap', 'typ')}{mismatch}",
                "HBT":   f"hbt_{corner.get('hbt', 'typ')}{mismatch}",
                "DIO":   f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f"* {corner['name']}" + ("" if sample is None else f" sample {sample}")]
    lines += [f".lib {models}/corner{name}.lib {section}"
              for name, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib",
              f".option seed={1 if sample is None else sample}",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def spice_init(folder):
    """One thread and the kit's compiled models, as the sign-off starts
    ngspice, in a .spiceinit that SPICE_USERINIT_DIR points at."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    compiled = sorted(osdi.glob("*.osdi"))
    if not compiled:
        raise RunError(f"no compiled models in {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in compiled]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ["OMP_NUM_THREADS"] = "1"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def prepare(folder, corner, netlist, sample=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, sample))
    shutil.copy(netlist, folder / "cells.spice")
    return folder


def printed(log):
    """Values that a deck printed as 'name = number'."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def deck(name, folder, corner, netlist, sample=None):
    """One deck of benches/driver in its own folder, with its figures."""
    if name not in DECK_RUNS:
        raise RunError(f"no deck bench {name}")
    folder = prepare(folder, corner, netlist, sample)
    body = (DECKS / f"{name}.sp").read_text().splitlines()
    text = "\n".join([f"* {name}", (folder / "header.spice").read_text(),
                      ".include cells.spice"] + body[1:]) + "\n"
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    faults = tone.failures(log)
    if result.returncode != 0 or faults:
        raise RunError(f"{name} at {corner['name']}: ngspice exit {result.returncode}"
                       + (f", {faults[0]}" if faults else ""))
    figures = printed(log)
    if name == "noise":
        figures.update(measure.noise_figures(folder, float(corner["temp"]),
                                             float(corner["params"]["rsource"])))
    else:
        figures.update(measure.BENCHES[name](folder))
    if name == "dc" and "idd_ma" not in figures:
        raise RunError(f"dc at {corner['name']}: no idd_ma printed")
    return figures


def tone_bench(folder, corner, netlist, sample=None, peak=True):
    """eps at the rated power and, with peak, the device voltages at the
    QAM record's peak power, as the tone bench prints them."""
    folder = prepare(folder, corner, netlist, sample)
    params = corner["params"]
    bench = tone.Bench(folder, folder / "header.spice", folder / "cells.spice",
                       float(params["f0"]), float(params["rsource"]),
                       float(params["rload"]))
    peak_dbm = None
    if peak:
        record = qam.record(float(params["symbol_rate"]), float(params["rolloff"]))
        peak_dbm = float(params["pout_avg_dbm"]) + record.papr_db()
    return tone.tone_command(bench, float(params["pout_tone_dbm"]), peak_dbm)
