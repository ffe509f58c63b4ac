# ==============================================================================
# common_mode_levers.py : driver stability under each common-mode lever
# ==============================================================================
# The levers of Kemlay architecture, section 3.1, against the hv tail's
# drain capacitance on the stage-1 common emitter node (Design review of
# the Kemlay plan, third round, T1 and T10). Each variant is the committed
# sizing with one section changed, built by the driver's schematic writer
# and simulated by signoff sim with the driver's own benches, one corner
# and no mismatch sample a run.

import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent.parent
SIZING    = ROOT / "designs" / "driver" / "sizing.toml"
SCHEMATIC = ROOT / "designs" / "driver" / "schematic.py"
CONFIG    = ROOT / "signoff" / "driver.toml"
LIMITS    = "signoff/driver.limits.toml"
WORKERS   = 3


class CaseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------
# Shorter hv units keep W/L, so the current a unit and the ratios stay

def shorter_units(length):
    return ("tail", {"l": length, "finger_w": 40.0 * length,
                     "output_finger_w": 80.0 * length})


def network(farads, ohms=0.0):
    return ("common", {"capacitance": farads, "damper": ohms})


VARIANTS = {
    "reference":    network(0.0),
    "cap_2p":       network(2e-12),
    "cap_4p":       network(4e-12),
    "cap_8p":       network(8e-12),
    "cap_16p":      network(16e-12),
    "damp_8p_10r":  network(8e-12, 10.0),
    "damp_8p_20r":  network(8e-12, 20.0),
    "damp_8p_40r":  network(8e-12, 40.0),
    "damp_4p_20r":  network(4e-12, 20.0),
    "unit_l0p5":    shorter_units(0.5),
    "unit_l0p7":    shorter_units(0.7),
}

# Bench, corner, and the printed figures kept under their short names
RUNS = [
    ("stability", "tt",        {"mu_cm_min": "mu_cm", "mu_diff_min": "mu_diff"}),
    ("stability", "fast_cold", {"mu_cm_min": "mu_cm", "mu_diff_min": "mu_diff"}),
    ("ac",        "tt",        {"gain_db": "gain_db"}),
    ("noise",     "tt",        {"nf_db": "nf_db"}),
]
HEADROOM = ("dc", "slow_hot", {"tail1_headroom_v": "headroom_v"})
HEADROOM_VARIANTS = ("reference", "unit_l0p5", "unit_l0p7")


def runs_of(variant):
    return RUNS + ([HEADROOM] if variant in HEADROOM_VARIANTS else [])


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

def changed_sizing(text, section, values):
    """The sizing text with the given keys of one section set, its comments
    and every other section left as they are."""
    lines, current, found = [], None, {key: 0 for key in values}
    for line in text.splitlines():
        heading = re.match(r"^\s*\[([A-Za-z0-9_]+)\]\s*(#.*)?$", line)
        if heading:
            current = heading.group(1)
        entry = re.match(r"^(\s*([A-Za-z0-9_]+)\s*=\s*)(\S+)(.*)$", line)
        if current == section and entry and entry.group(2) in values:
            key = entry.group(2)
            found[key] += 1
            line = f"{entry.group(1)}{values[key]!r}{entry.group(4)}"
        lines.append(line)
    wrong = {key: count for key, count in found.items() if count != 1}
    if wrong:
        raise CaseError(f"[{section}] keys found other than once: {wrong}")
    result = "\n".join(lines) + "\n"
    written = tomllib.loads(result)[section]
    if any(written[key] != value for key, value in values.items()):
        raise CaseError(f"[{section}] reads back as {written}, not {values}")
    return result


# ------------------------------------------------------------------------------
# Sign-off configuration
# ------------------------------------------------------------------------------

def benches(names):
    """The driver's bench entries of the given names, as its sign-off has them."""
    with open(CONFIG, "rb") as handle:
        entries = {b["name"]: b for b in tomllib.load(handle)["bench"]}
    missing = sorted(set(names) - set(entries))
    if missing:
        raise CaseError(f"no bench {missing} in the driver's sign-off")
    return [entries[name] for name in names]


def configuration(variant, netlist, names):
    lines = [f'include = "{LIMITS}"',
             f'name    = "driver-{variant}"',
             "",
             "[[cell]]",
             'name      = "driver"',
             'layout    = ""',
             f"schematic = {json.dumps(str(netlist))}"]
    for entry in benches(names):
        lines += ["", "[[bench]]"]
        lines += [f"{key} = {json.dumps(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def figures_of(printed, bench, corner):
    """Figures of the one line 'BENCH CORNER: name=number, ...' that
    signoff sim prints for a run."""
    heads = [line for line in printed.splitlines()
             if line.startswith(f"{bench} {corner}: ")]
    if len(heads) != 1:
        raise CaseError(f"{bench} {corner}: {len(heads)} result lines printed")
    figures = {}
    for item in heads[0].split(": ", 1)[1].split(", "):
        match = re.fullmatch(r"([a-z][a-z0-9_]*)=(\S+)", item.strip())
        if not match:
            raise CaseError(f"{bench} {corner}: unparsed {item!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CaseError(f"{bench} {corner}: unparsed {item!r}") from None
        if not math.isfinite(value):
            raise CaseError(f"{bench} {corner}: {item!r} is not a number")
        figures[match.group(1)] = value
    return figures


def kept(figures, wanted, bench, corner):
    missing = sorted(set(wanted) - set(figures))
    if missing:
        raise CaseError(f"{bench} {corner}: no figure {missing} printed")
    return {short: figures[name] for name, short in wanted.items()}


# ------------------------------------------------------------------------------
# One variant
# ------------------------------------------------------------------------------

def environment():
    # python3 of the bench commands must be this interpreter, on one thread
    env = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    env["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{env.get('PATH', '')}"
    return env


def build(variant, folder):
    section, values = VARIANTS[variant]
    sizing = folder / "sizing.toml"
    sizing.write_text(changed_sizing(SIZING.read_text(), section, values))
    done = subprocess.run([sys.executable, str(SCHEMATIC), str(sizing), "-o", str(folder)],
                          cwd=ROOT, env=environment(), capture_output=True, text=True)
    for line in done.stderr.splitlines():
        print(f"{variant}: {line}", file=sys.stderr)
    if done.returncode != 0:
        raise CaseError(f"{variant} cannot be built: {done.stderr.strip()}")
    return folder / "driver.spice"


def simulate(variant, folder):
    runs = runs_of(variant)
    netlist = build(variant, folder)
    config = folder / "driver.toml"
    config.write_text(configuration(variant, netlist,
                                    sorted({bench for bench, _, _ in runs})))
    figures = {}
    for bench, corner, wanted in runs:
        done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner,
                               "--samples", "0"],
                              cwd=ROOT, env=environment(), capture_output=True, text=True)
        (folder / f"{bench}_{corner}.txt").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise CaseError(f"{variant}: signoff sim {bench} at {corner} exited "
                            f"{done.returncode}: {(done.stdout + done.stderr).strip()}")
        found = kept(figures_of(done.stdout, bench, corner), wanted, bench, corner)
        figures.update({f"{variant}_{corner}_{short}": value
                        for short, value in found.items()})
    return figures


def attempt(variant, out):
    folder = out / variant
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return simulate(variant, folder), None
    except (CaseError, OSError, tomllib.TOMLDecodeError) as error:
        return {}, str(error)


def main(argv):
    if len(argv) != 1:
        print("usage: common_mode_levers.py FOLDER", file=sys.stderr)
        return 2
    out = Path(argv[0]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda variant: attempt(variant, out), VARIANTS))
    errors = [error for _, error in results if error]
    for figures, _ in results:
        for name, value in figures.items():
            print(f"{name} = {value:.5g}")
    for error in errors:
        print(f"common_mode_levers.py: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
