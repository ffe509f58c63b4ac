# ==============================================================================
# bench.py : primitive characterisation benches run by signoff
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from kemlay import cli
from kemlay.primitives.bias_mirror import parse_ratios

ROOT      = Path(__file__).resolve().parent.parent
DECKS     = ROOT / "benches" / "primitives"
CELLS     = ROOT / "designs" / "primitives" / "cells.toml"
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE     = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")

# ------------------------------------------------------------------------------
# Test conditions
# ------------------------------------------------------------------------------

EMITTER_DENSITY = 0.5e-3   # A per emitter (Nx unit), about 0.22 of ikf
REFERENCE       = 100e-6   # A into REF, the driver's IREF


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def spread_pct(currents):
    """(largest - smallest) / mean of device currents, in percent."""
    values = [abs(float(c)) for c in currents]
    if len(values) < 2:
        raise BenchError("a spread needs two device currents or more")
    if any(math.isnan(v) or math.isinf(v) for v in values):
        raise BenchError("a device current is not a number")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise BenchError("the device currents are all zero")
    return 100.0 * (max(values) - min(values)) / mean


def ratio_errors_pct(reference, outputs, ratios):
    """Each output against reference * its ratio over the reference's, in %."""
    if len(outputs) != len(ratios) - 1:
        raise BenchError(f"{len(outputs)} output currents for {len(ratios)} ratios")
    if not reference > 0:
        raise BenchError(f"reference current {reference} is not positive")
    errors = []
    for current, ratio in zip(outputs, ratios[1:]):
        if not current > 0:
            raise BenchError(f"output current {current} is not positive")
        expected = reference * ratio / ratios[0]
        errors.append(100.0 * (current / expected - 1.0))
    return errors


def worst(values):
    """Largest magnitude."""
    if not values:
        raise BenchError("no value to pick a worst from")
    return max(abs(v) for v in values)


# ------------------------------------------------------------------------------
# Netlists and ngspice
# ------------------------------------------------------------------------------

def subcircuits(text):
    """Name to (ports, body lines) for every .subckt of a netlist."""
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise BenchError(f"unreadable line: {line}")
            current = words[1]
            cells[current] = (words[2:], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
    return cells


def npn_devices(body):
    """(instance, Nx) of each npn13G2 in a flat subcircuit body."""
    found = []
    for line in body:
        words = line.split()
        if len(words) < 6 or words[5].lower() != "npn13g2":
            continue
        nx = 1
        for word in words[6:]:
            key, _, value = word.partition("=")
            if key.lower() == "nx":
                nx = int(value)
        found.append((words[0].lower(), nx))
    return found


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"deck template keeps {', '.join(sorted(set(left)))}")
    return text


def run_ngspice(deck, folder, name):
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True,
                            env=environment, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit {result.returncode}"
        raise BenchError(f"ngspice failed on {path}: {first}")
    return log


def printed(log, names):
    """Values that ngspice printed as 'name = number', for every name."""
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [n for n in names if n.lower() not in values]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return [values[n.lower()] for n in names]


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run under signoff")
    return [Path(os.environ[n]) for n in names]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def hbt_spread():
    header, netlist, folder = environment()
    cells = subcircuits(netlist.read_text())
    figures = []
    for name, (ports, body) in cells.items():
        devices = npn_devices(body)
        if not devices:
            raise BenchError(f"{name} holds no npn13G2")
        nodes = []
        for port in ports:
            if port == "VSS":
                nodes.append("0")
            elif port[0] in "CBE":
                nodes.append(port[0].lower())
            else:
                raise BenchError(f"{name}: unknown port {port}")
        probes = [f"@q.xdut.{instance}.qnpn13g2[ie]" for instance, _ in devices]
        current = EMITTER_DENSITY * sum(nx for _, nx in devices)
        deck = fill((DECKS / "hbt_spread.sp").read_text(), {
            "HEADER":  str(header),
            "NETLIST": str(netlist),
            "CELL":    name,
            "NODES":   " ".join(nodes),
            "CURRENT": f"{current:.6g}",
            "PRINTS":  "\n".join(f"print {p}" for p in probes),
        })
        log = run_ngspice(deck, folder, f"spread_{name}")
        figures.append((name, spread_pct(printed(log, probes))))
    return [("spread_pct", value, name) for name, value in figures]


def mirror_ratio(sets=None):
    header, netlist, folder = environment()
    cells = subcircuits(netlist.read_text())
    sets = cli.load_sets(CELLS) if sets is None else sets
    figures = []
    for name, (ports, _) in cells.items():
        if name not in sets:
            raise BenchError(f"{name} is not a sign-off parameter set")
        ratios = parse_ratios(sets[name]["ratios"])
        outputs = [p for p in ports if p.startswith("OUT")]
        if ports[0] != "REF" or len(outputs) != len(ratios) - 1:
            raise BenchError(f"{name}: ports {' '.join(ports)} do not fit "
                             f"ratios {ratios}")
        nodes, holds, probes = [], [], []
        for port in ports:
            if port == "REF":
                nodes.append("ref")
            elif port == "VSS":
                nodes.append("0")
            else:
                node = port.lower()
                nodes.append(node)
                holds.append(f"Ehold_{node} hold_{node} 0 ref 0 1")
                holds.append(f"Vsense_{node} hold_{node} {node} 0")
                probes.append(f"i(vsense_{node})")
        deck = fill((DECKS / "mirror_ratio.sp").read_text(), {
            "HEADER":    str(header),
            "NETLIST":   str(netlist),
            "CELL":      name,
            "REFERENCE": f"{REFERENCE:.6g}",
            "NODES":     " ".join(nodes),
            "HOLDS":     "\n".join(holds),
            "PRINTS":    "\n".join(f"print {p}" for p in probes),
        })
        log = run_ngspice(deck, folder, f"mirror_{name}")
        errors = ratio_errors_pct(REFERENCE, printed(log, probes), ratios)
        figures.append((name, worst(errors)))
    return [("ratio_error_pct", value, name) for name, value in figures]


BENCHES = {"spread": hbt_spread, "mirror": mirror_ratio}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m kemlay.bench {'|'.join(BENCHES)}",
              file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]]()
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"kemlay.bench: {error}", file=sys.stderr)
        return 1
    for figure, value, cell in figures:
        print(f"{figure} = {value:.6g}")
        print(f"{cell}: {figure} = {value:.6g}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
