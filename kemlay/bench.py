# ==============================================================================
# bench.py : primitive characterisation benches run by signoff
# ==============================================================================

import inspect
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from kemlay import cli
from kemlay.primitives.bias_mirror import bias_mirror, parse_ratios
from kemlay.primitives.hbt_array import hbt_array
from kemlay.values import TNOM, nominal_capacitance, nominal_resistance

ROOT      = Path(__file__).resolve().parent.parent
DECKS     = ROOT / "benches" / "primitives"
CELLS     = ROOT / "designs" / "primitives" / "cells.toml"
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE     = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")

# ------------------------------------------------------------------------------
# Test conditions
# ------------------------------------------------------------------------------

FORCE           = 0.04     # of vdd across each resistor, 0.1 V at tt
FREQUENCY       = 10e6     # Hz of the capacitance bench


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


def error_pct(measured, nominal):
    """Magnitude of measured against nominal, in percent."""
    if not nominal > 0:
        raise BenchError(f"nominal value {nominal} is not positive")
    if not measured > 0 or math.isinf(measured):
        raise BenchError(f"measured value {measured} is not a positive number")
    return abs(100.0 * (measured / nominal - 1.0))


def matching_pct(values):
    """Worst of each value against the first, in percent."""
    if len(values) < 2:
        raise BenchError("matching needs two values or more")
    return worst([error_pct(v, values[0]) for v in values[1:]])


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


def npn_devices(body, ground="VSS"):
    """(instance, Nx) of each npn13G2 in a flat subcircuit body, without
    the dummies, whose collector, base and emitter all sit on ground."""
    found = []
    for line in body:
        words = line.split()
        if len(words) < 6 or words[5].lower() != "npn13g2":
            continue
        if all(on_net(node, ground) for node in words[1:4]):
            continue
        nx = 1
        for word in words[6:]:
            key, _, value = word.partition("=")
            if key.lower() == "nx":
                nx = int(value)
        found.append((words[0].lower(), nx))
    return found


def on_net(node, net):
    """A node of the net, or one of its pieces (NET__n) after rc extraction."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(f"{net}__")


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


def corner():
    """Resistor and capacitor corners and the temperature of this run."""
    names = ("SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_TEMP")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run under signoff")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']!r}") from None
    return os.environ["SIGNOFF_RES"], os.environ["SIGNOFF_CAP"], temp


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run under signoff")
    return [Path(os.environ[n]) for n in names]


def run_deck(template, cell, label, values):
    """Fill a deck of benches/primitives for one cell and run it."""
    header, netlist, folder = environment()
    deck = fill((DECKS / template).read_text(), {
        "HEADER": str(header), "NETLIST": str(netlist), "CELL": cell, **values})
    return run_ngspice(deck, folder, f"{label}_{cell}")


def parameter_set(sets, name):
    sets = cli.load_sets(CELLS) if sets is None else sets
    if name not in sets:
        raise BenchError(f"{name} is not a sign-off parameter set")
    return sets[name]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def rated_current(params, primitive):
    """A set's rated current in A: its own, or the primitive's default where
    the set gives none."""
    default = inspect.signature(primitive).parameters["current"].default
    current = params.get("current", default)
    if not isinstance(current, (int, float)) or isinstance(current, bool) \
            or not math.isfinite(current) or not current > 0:
        raise BenchError(f"rated current {current!r} is not a positive number")
    return float(current)


def tail_current(ports, params):
    """The set's rated current, a side for each emitter port, in A."""
    sides = sum(1 for p in ports if p.startswith("E"))
    if not sides:
        raise BenchError(f"no emitter port among {' '.join(ports)}")
    return rated_current(params, hbt_array) * sides


def hbt_spread(sets=None):
    _, netlist, _ = environment()
    cells = subcircuits(netlist.read_text())
    figures = []
    for name, (ports, body) in cells.items():
        current = tail_current(ports, parameter_set(sets, name))
        devices = npn_devices(body)
        if not devices:
            raise BenchError(f"{name} holds no npn13G2")
        nodes = []
        for port in ports:
            if port == "VSS":
                nodes.append("0")
            elif port == "NW":
                nodes.append("vdd")
            elif port[0] in "CBE":
                nodes.append(port[0].lower())
            else:
                raise BenchError(f"{name}: unknown port {port}")
        probes = [f"@q.xdut.{instance}.qnpn13g2[ie]" for instance, _ in devices]
        log = run_deck("hbt_spread.sp", name, "spread", {
            "NODES":   " ".join(nodes),
            "CURRENT": f"{current:.6g}",
            "PRINTS":  "\n".join(f"print {p}" for p in probes),
        })
        figures.append((name, spread_pct(printed(log, probes))))
    return [("spread_pct", value, name) for name, value in figures]


def mirror_ratio(sets=None):
    _, netlist, _ = environment()
    cells = subcircuits(netlist.read_text())
    figures = []
    for name, (ports, _) in cells.items():
        params = parameter_set(sets, name)
        ratios = parse_ratios(params["ratios"])
        reference = rated_current(params, bias_mirror)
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
            elif port == "NW":
                # The n-well ring goes to the block's highest supply
                nodes.append("vdd")
            elif port in outputs:
                node = port.lower()
                nodes.append(node)
                holds.append(f"Ehold_{node} hold_{node} 0 ref 0 1")
                holds.append(f"Vsense_{node} hold_{node} {node} 0")
                probes.append(f"i(vsense_{node})")
            else:
                raise BenchError(f"{name}: unknown port {port}")
        log = run_deck("mirror_ratio.sp", name, "mirror", {
            "REFERENCE": f"{reference:.6g}",
            "NODES":     " ".join(nodes),
            "HOLDS":     "\n".join(holds),
            "PRINTS":    "\n".join(f"print {p}" for p in probes),
        })
        errors = ratio_errors_pct(reference, printed(log, probes), ratios)
        figures.append((name, worst(errors)))
    return [("ratio_error_pct", value, name) for name, value in figures]


def pairs(ports, first, second):
    """(first, second) port pairs in order: A B, or A1 B1 A2 B2 ..."""
    firsts = [p for p in ports if p.startswith(first)]
    found = []
    for port in firsts:
        other = second + port[len(first):]
        if other not in ports:
            raise BenchError(f"port {port} has no {other}")
        found.append((port, other))
    if not found:
        raise BenchError(f"no {first} port among {' '.join(ports)}")
    return found


def measure(kind, sets):
    """Resistance or capacitance of every resistor or capacitor of each cell."""
    _, netlist, _ = environment()
    cells = subcircuits(netlist.read_text())
    template = "resistance.sp" if kind == "resistance" else "capacitance.sp"
    first, second = ("A", "B") if kind == "resistance" else ("T", "B")
    sets = cli.load_sets(CELLS) if sets is None else sets
    measured = {}
    for name, (ports, _) in cells.items():
        parameter_set(sets, name)
        ends = pairs(ports, first, second)
        nodes, sources, prints = [], [], []
        for port in ports:
            nodes.append("0" if port == "VSS" else port.lower())
        for drive, sense in ends:
            drive, sense = drive.lower(), sense.lower()
            if kind == "resistance":
                sources.append(f"Eforce_{drive} {drive} 0 vdd 0 {FORCE}")
                prints += [f"v({drive})", f"i(vsense_{sense})"]
            else:
                sources.append(f"Vforce_{drive} {drive} 0 dc 0 ac 1")
                prints += [f"imag(i(vsense_{sense}))"]
            sources.append(f"Vsense_{sense} {sense} 0 0")
        values = printed(run_deck(template, name, kind, {
            "NODES":     " ".join(nodes),
            "SOURCES":   "\n".join(sources),
            "FREQUENCY": f"{FREQUENCY:.6g}",
            "PRINTS":    "\n".join(f"print {p}" for p in prints),
        }), prints)
        if kind == "resistance":
            volts, amps = values[0::2], values[1::2]
            if any(not a > 0 for a in amps):
                raise BenchError(f"{name}: a resistor carries no current")
            measured[name] = [v / a for v, a in zip(volts, amps)]
        else:
            measured[name] = [v / (2 * math.pi * FREQUENCY) for v in values]
    return measured, sets


def resistance(sets=None):
    res, _, temp = corner()
    measured, sets = measure("resistance", sets)
    return [("error_pct", error_pct(r, nominal_resistance(sets[name], res, temp)), name)
            for name, values in measured.items() for r in values]


def capacitance(sets=None):
    _, cap, temp = corner()
    measured, sets = measure("capacitance", sets)
    return [("error_pct", error_pct(c, nominal_capacitance(sets[name], cap, temp)), name)
            for name, values in measured.items() for c in values]


def resistor_ratio(sets=None):
    measured, _ = measure("resistance", sets)
    return [("error_pct", matching_pct(values), name)
            for name, values in measured.items()]


def capacitor_ratio(sets=None):
    measured, _ = measure("capacitance", sets)
    return [("error_pct", matching_pct(values), name)
            for name, values in measured.items()]


BENCHES = {
    "spread":           hbt_spread,
    "mirror":           mirror_ratio,
    "resistance":       resistance,
    "resistor_ratio":   resistor_ratio,
    "capacitance":      capacitance,
    "capacitor_ratio":  capacitor_ratio,
}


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
