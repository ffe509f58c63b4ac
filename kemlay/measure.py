# ==============================================================================
# measure.py : driver figures from the runs of its benches
# ==============================================================================

import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN   = 1.380649e-23
KELVIN      = 273.15
CARRYING    = 1e-6     # A of collector current that counts as carrying
KIT_DEVICES = {
    "npn13g2":      ("c", "b", "e", "bn"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "rppd":         ("1", "2", "bn"),
    "cap_cmim":     ("plus", "minus"),
}

# ------------------------------------------------------------------------------
# Ratings
# ------------------------------------------------------------------------------
# The ratings are the max of the power-up rows of the driver's sign-off
# configuration, which cite the SG13G2 Process Specification for each. The
# kit gives no figure for a base driven through resistors, so BVCEO holds
# every HBT that carries current.

CONFIG  = Path(__file__).resolve().parent.parent / "signoff" / "driver.toml"
RATED   = ("npn_vce_on_v", "npn_vcb_v", "npn_veb_v", "hv_nmos_v", "cmim_v")
BENCH   = "power_up"


class MeasureError(RuntimeError):
    pass


def ratings(config=CONFIG):
    """Figure name to the max of its power-up row in the configuration."""
    try:
        with open(config, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except FileNotFoundError:
        raise MeasureError(f"no configuration {config} to read the ratings from") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{config} is garbled: {error}") from None
    found = {}
    for kind in RATED:
        figure = f"{BENCH}.{kind}"
        matching = [row for row in rows if row.get("figure") == figure]
        if len(matching) != 1:
            raise MeasureError(f"{config} has {len(matching)} rows of {figure}, not one")
        limit = matching[0].get("max")
        if isinstance(limit, bool) or not isinstance(limit, (int, float)):
            raise MeasureError(f"{config}: row {matching[0].get('name')} of {figure} "
                               f"gives no number max")
        found[kind] = float(limit)
    return found


RATINGS = ratings()


# ------------------------------------------------------------------------------
# ngspice raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ASCII raw file of one plot: name to list of values,
    complex where the plot is."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    header, names, index = {}, [], 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, text = lines[index].partition(":")
        header[key.strip()] = text.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    is_complex = "complex" in header.get("Flags", "")
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 2:
            raise MeasureError(f"{path}: unreadable variable line {line!r}")
        names.append(words[1].lower())
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise MeasureError(f"{path}: no Values section after {count} variables")
    numbers = []
    for line in lines[index + 1:]:
        words = line.split()
        if not words:
            continue
        text = words[-1]
        try:
            if is_complex:
                real, _, imag = text.partition(",")
                numbers.append(complex(float(real), float(imag)))
            else:
                numbers.append(float(text))
        except ValueError:
            raise MeasureError(f"{path}: unreadable value {line!r}") from None
    if len(numbers) != count * points or points < 1:
        raise MeasureError(f"{path}: {len(numbers)} values for {count} "
                           f"variables at {points} points")
    vectors = {name: numbers[k::count] for k, name in enumerate(names)}
    return vectors


def vector(vectors, name):
    key = name.lower()
    if key not in vectors:
        raise MeasureError(f"no vector {name} in the run")
    return vectors[key]


# ------------------------------------------------------------------------------
# Netlist of the run, flattened to kit devices
# ------------------------------------------------------------------------------

@dataclass
class Device:
    path:      str     # ngspice instance path, xdut.xstage1.xqa1
    model:     str     # kit subcircuit, lower case
    terminals: dict    # terminal to node as ngspice names it


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_netlist(text):
    """Subcircuits (name to ports and elements) and the top-level elements."""
    cells, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"unreadable line: {line}")
            current = words[1].lower()
            cells[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif head.startswith("."):
            continue
        elif current is not None:
            cells[current][1].append(words)
        else:
            top.append(words)
    return cells, top


def instance_parts(words):
    """Nodes and subcircuit of an X line, before its parameters."""
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise MeasureError(f"unreadable instance: {' '.join(words)}")
    return [w.lower() for w in plain[:-1]], plain[-1].lower()


def flatten(text):
    """Every kit device under the deck's instances of its own subcircuits."""
    cells, top = parse_netlist(text)
    devices = []

    def walk(elements, path, nets):
        for words in elements:
            if words[0][0] not in "xX":
                continue
            nodes, model = instance_parts(words)
            name = words[0].lower()
            where = f"{path}.{name}" if path else name
            mapped = [nets(n) for n in nodes]
            if model in KIT_DEVICES:
                terminals = KIT_DEVICES[model]
                if len(mapped) != len(terminals):
                    raise MeasureError(f"{where}: {len(mapped)} nodes on {model}")
                devices.append(Device(where, model, dict(zip(terminals, mapped))))
            elif model in cells:
                ports, body = cells[model]
                if len(ports) != len(mapped):
                    raise MeasureError(f"{where}: {len(mapped)} nodes on {model} "
                                       f"of {len(ports)} ports")
                binding = dict(zip(ports, mapped))
                # Node 0 is the global ground at every level, as in ngspice
                walk(body, where, lambda n, b=binding, w=where:
                     b.get(n, n if n in ("0", "gnd") else f"{w}.{n}"))
            else:
                raise MeasureError(f"{where}: no subcircuit {model}")

    walk(top, "", lambda n: n)
    if not devices:
        raise MeasureError("the run holds no kit device")
    return devices


def run_devices(folder):
    """Kit devices of a run folder's deck, with the cells it includes."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"no deck {deck}")
    text = deck.read_text(errors="replace")
    for match in re.finditer(r"^\.include\s+(\S+)", text, re.M | re.I):
        name = match.group(1).strip("'\"")
        path = Path(name) if Path(name).is_absolute() else folder / name
        if path.is_file() and path.suffix == ".spice" and "models" not in path.parts:
            text = path.read_text(errors="replace") + "\n" + text
    return flatten(text)


# ------------------------------------------------------------------------------
# Device voltages
# ------------------------------------------------------------------------------

def voltage(vectors, node, point):
    if node in ("0", "gnd"):
        return 0.0
    return vector(vectors, f"v({node})")[point]


def collector_current(vectors, device, point):
    return vector(vectors, f"i(@q.{device.path}.qnpn13g2[ic])")[point]


def stresses(devices, vectors):
    """Largest stress of each rated kind, with the device and point."""
    found = {}
    points = len(next(iter(vectors.values())))

    def keep(kind, value, device, point):
        if kind not in found or value > found[kind][0]:
            found[kind] = (value, device.path, point)

    for point in range(points):
        for device in devices:
            v = {t: voltage(vectors, n, point) for t, n in device.terminals.items()}
            if device.model == "npn13g2":
                if abs(collector_current(vectors, device, point)) >= CARRYING:
                    keep("npn_vce_on_v", v["c"] - v["e"], device, point)
                keep("npn_vcb_v", v["c"] - v["b"], device, point)
                keep("npn_veb_v", v["e"] - v["b"], device, point)
                keep("npn_vcs_v", v["c"] - v["bn"], device, point)
            elif device.model in ("sg13_hv_nmos", "sg13_lv_nmos"):
                names = list(v)
                largest = max(abs(v[a] - v[b]) for i, a in enumerate(names)
                              for b in names[i + 1:])
                kind = "hv_nmos_v" if device.model == "sg13_hv_nmos" else "lv_nmos_v"
                keep(kind, largest, device, point)
            elif device.model == "cap_cmim":
                keep("cmim_v", abs(v["plus"] - v["minus"]), device, point)
            elif device.model == "rppd":
                keep("rppd_v", max(abs(v["1"] - v["2"]), abs(v["1"] - v["bn"]),
                                   abs(v["2"] - v["bn"])), device, point)
    return found


def carrying_hbts(devices, vectors):
    """The npn13G2 that carry current at the run's first point."""
    carrying = [d for d in devices if d.model == "npn13g2"
                and abs(collector_current(vectors, d, 0)) >= CARRYING]
    if not carrying:
        raise MeasureError("no npn13G2 carries current at the operating point")
    return carrying


def rest_figures(devices, vectors):
    """Largest Vce and largest forward Vbc of the HBTs carrying current."""
    carrying = carrying_hbts(devices, vectors)
    at = lambda device, terminal: voltage(vectors, device.terminals[terminal], 0)
    return {"vce_max_v": max(at(d, "c") - at(d, "e") for d in carrying),
            "vbc_max_v": max(at(d, "b") - at(d, "c") for d in carrying)}


# ------------------------------------------------------------------------------
# Tail headroom
# ------------------------------------------------------------------------------
# The deck's show prints three devices a block, each name cut to 21
# characters. A model card inside a kit subcircuit is named by the instance
# path and a colon, so the model line carries one character of the path more
# than the device line, which tells xmout1_1 from xmout1_10 on the schematic.

SHOW_ROW     = re.compile(r"^\s*(device|model|vdss)\s+(.+?)\s*$")
NO_PARAMETER = "?????????"     # printed for a device without vdss, as rppd
GROUND       = ("0", "gnd")


def saturation_voltages(log):
    """(device, model, vdss) of each column of the deck's show, the two
    names as ngspice cut them."""
    columns, names, models = [], None, None
    for line in log.splitlines():
        match = SHOW_ROW.match(line)
        if not match:
            continue
        kind, words = match.group(1), match.group(2).split()
        if kind == "device":
            if names is not None:
                raise MeasureError(f"no vdss line for devices {' '.join(names)}")
            names, models = [w.lower() for w in words], None
            continue
        if names is None:
            raise MeasureError(f"{kind} line with no device line before it: {line!r}")
        if len(words) != len(names):
            raise MeasureError(f"{len(words)} values on the {kind} line of "
                               f"{len(names)} devices: {line!r}")
        if kind == "model":
            if models is not None:
                raise MeasureError(f"two model lines for devices {' '.join(names)}")
            models = [w.lower() for w in words]
            continue
        if models is None:
            raise MeasureError(f"no model line for devices {' '.join(names)}")
        for name, model, text in zip(names, models, words):
            if text == NO_PARAMETER:
                continue
            try:
                columns.append((name, model, float(text)))
            except ValueError:
                raise MeasureError(f"unreadable vdss of {name}: {line!r}") from None
        names = None
    if names is not None:
        raise MeasureError(f"no vdss line for devices {' '.join(names)}")
    if not columns:
        raise MeasureError("the run printed no vdss")
    return columns


def agree(printed, full):
    """Whether a cut name and a full one match over the shorter's length."""
    return full.startswith(printed) or printed.startswith(full)


def unit_saturation(columns, devices):
    """vdss of each device path, each column matched to one device."""
    found = {}
    for name, model, value in columns:
        matching = [d for d in devices if agree(name, f"n.{d.path}.")
                    and agree(model, f"{d.path}:")]
        if len(matching) != 1:
            raise MeasureError(f"vdss of {name} ({model}) names "
                               f"{len(matching)} devices of the run")
        path = matching[0].path
        if path in found:
            raise MeasureError(f"the run printed two vdss of {path}")
        found[path] = value
    return found


def ends(device):
    """Drain and source nodes in order, ground as 0."""
    return sorted("0" if device.terminals[t] in GROUND else device.terminals[t]
                  for t in ("d", "s"))


def headroom(vectors, devices, saturation, output):
    """Drain to source voltage above saturation of a mirror output.

    This is the least over every unit of the output, where the schematic
    run used the output's first unit before. The extractor writes a finger's
    drain and source in either order, so a unit between the tail net and
    ground counts both ways round. PSP is symmetric and prints vdss of the
    side that acts as drain, the same for both orders on the extracted tail
    at tt."""
    tail = f"xdut.tail{output}"
    units = [d for d in devices if d.model == "sg13_hv_nmos"
             and ends(d) == sorted([tail, "0"])]
    if not units:
        raise MeasureError(f"no sg13_hv_nmos from {tail} to ground")
    missing = [d.path for d in units if d.path not in saturation]
    if missing:
        raise MeasureError(f"the run printed no vdss of {len(missing)} units of "
                           f"{tail}, {missing[0]} the first")
    vds = voltage(vectors, tail, 0)
    return min(vds - saturation[d.path] for d in units)


# ------------------------------------------------------------------------------
# Gain, bandwidth and noise
# ------------------------------------------------------------------------------

def transducer_gain(vout_p, vout_n, source=1.0):
    """20 log10(2 |Vout| / |Vs|), Vs the open-circuit source voltage."""
    if source == 0:
        raise MeasureError("zero source voltage")
    ratio = 2 * abs(vout_p - vout_n) / abs(source)
    if not ratio > 0 or math.isinf(ratio) or math.isnan(ratio):
        raise MeasureError(f"output {ratio} is no gain")
    return 20 * math.log10(ratio)


def bandwidth(frequencies, gains_db, reference_db, above):
    """First frequency past `above` where the gain falls 3 dB under the
    reference, interpolated in log frequency."""
    if len(frequencies) != len(gains_db) or len(frequencies) < 2:
        raise MeasureError("a bandwidth needs two points or more")
    target = reference_db - 3.0
    for k in range(1, len(frequencies)):
        f0, f1 = frequencies[k - 1], frequencies[k]
        g0, g1 = gains_db[k - 1], gains_db[k]
        if f1 <= above:
            continue
        if f0 < above:
            g0 += (g1 - g0) * math.log(above / f0) / math.log(f1 / f0)
            f0 = above
        if g0 >= target > g1:
            share = (g0 - target) / (g0 - g1)
            return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
    raise MeasureError(f"the gain stays within 3 dB of {reference_db:.3g} dB "
                       f"up to {frequencies[-1]:.4g} Hz")


def noise_figure_db(input_noise, temp_c, rsource):
    """10 log10(Sin / 4 k T Rs) from the input-referred density in V/rtHz."""
    if not input_noise > 0 or not rsource > 0:
        raise MeasureError(f"input noise {input_noise} or source {rsource} "
                           "is not positive")
    kelvin = temp_c + KELVIN
    if not kelvin > 0:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")
    return 10 * math.log10(input_noise ** 2 / (4 * BOLTZMANN * kelvin * rsource))


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------
# Single-ended ports 1 to 4 are INP, INN, OUTP and OUTN of 50 ohm. The
# differential and common modes follow from the orthogonal change of basis,
# referred to 100 ohm and 25 ohm.

MODES = [[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]


def mixed_mode(s):
    """Sdd and Scc, each 2 by 2, of a 4 by 4 single-ended matrix."""
    if len(s) != 4 or any(len(row) != 4 for row in s):
        raise MeasureError("a mixed-mode conversion needs a 4 by 4 matrix")
    m = [[x / math.sqrt(2) for x in row] for row in MODES]
    ms = [[sum(m[i][k] * s[k][j] for k in range(4)) for j in range(4)]
          for i in range(4)]
    mm = [[sum(ms[i][k] * m[j][k] for k in range(4)) for j in range(4)]
          for i in range(4)]
    return [row[0:2] for row in mm[0:2]], [row[2:4] for row in mm[2:4]]


def edwards_sinsky(s):
    """mu of a 2 by 2 S matrix: above 1 is unconditionally stable."""
    (s11, s12), (s21, s22) = s
    delta = s11 * s22 - s12 * s21
    denominator = abs(s22 - delta * s11.conjugate()) + abs(s12 * s21)
    if denominator == 0:
        raise MeasureError("mu is undefined where S22 and S12 S21 vanish")
    return (1 - abs(s11) ** 2) / denominator


def least_mu(matrices):
    """Least mu of the differential and of the common mode over frequency."""
    if not matrices:
        raise MeasureError("no frequency point for mu")
    differential, common = [], []
    for s in matrices:
        sdd, scc = mixed_mode(s)
        differential.append(edwards_sinsky(sdd))
        common.append(edwards_sinsky(scc))
    return min(differential), min(common)


def s_matrices(vectors):
    points = len(vector(vectors, "frequency"))
    return [[[vector(vectors, f"s_{i}_{j}")[p] for j in range(1, 5)]
             for i in range(1, 5)] for p in range(points)]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def folder():
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR not set; run under signoff")
    return Path(os.environ["SIGNOFF_DIR"])


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} not set; run under signoff")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} is {text!r}") from None


def dc_figures(run):
    devices = run_devices(run)
    vectors = read_raw(run / "dc.raw")
    log = (run / "run.log").read_text(errors="replace") \
        if (run / "run.log").is_file() else ""
    saturation = unit_saturation(saturation_voltages(log), devices)
    figures = rest_figures(devices, vectors)
    figures["tail1_headroom_v"] = headroom(vectors, devices, saturation, 1)
    figures["tail2_headroom_v"] = headroom(vectors, devices, saturation, 2)
    return figures


def merged_stresses(devices, runs):
    """Largest stress of each kind over several runs."""
    merged = {}
    for path in runs:
        for kind, found in stresses(devices, read_raw(path)).items():
            if kind not in merged or found[0] > merged[kind][0]:
                merged[kind] = found
    return merged


def power_up_figures(run):
    """Stresses over the IREF sweep, and apart with IREF = 0. An HBT that
    carries current with IREF off counts in the sweep's Vce as well."""
    devices = run_devices(run)
    sweep = merged_stresses(devices, [run / "power_corner.raw", run / "power_high.raw"])
    off = merged_stresses(devices, [run / "off_corner.raw", run / "off_high.raw"])
    if "npn_vce_on_v" not in sweep:
        raise MeasureError("no HBT carries current over the IREF sweep")
    figures = {kind: value for kind, (value, _, _) in sweep.items()}
    for kind, (value, _, _) in off.items():
        if kind == "npn_vce_on_v":
            figures[kind] = max(figures[kind], value)
        else:
            figures[f"off_{kind}"] = value
    return figures


def ac_figures(run):
    spot = read_raw(run / "ac_f0.raw")
    sweep = read_raw(run / "ac_sweep.raw")
    f0 = vector(spot, "frequency")[0].real
    gain = transducer_gain(vector(spot, "v(outp)")[0], vector(spot, "v(outn)")[0])
    frequencies = [f.real for f in vector(sweep, "frequency")]
    gains = [transducer_gain(p, n) for p, n in
             zip(vector(sweep, "v(outp)"), vector(sweep, "v(outn)"))]
    return {"gain_db": gain,
            "bw_ghz": bandwidth(frequencies, gains, gain, f0) / 1e9}


def noise_figures(run, temp=None, rsource=None):
    temp = environment_number("SIGNOFF_TEMP") if temp is None else temp
    rsource = environment_number("SIGNOFF_RSOURCE") if rsource is None else rsource
    loaded = read_raw(run / "noise_load.raw")
    quiet = read_raw(run / "noise_quiet.raw")
    out = vector(loaded, "onoise_spectrum")[0]
    inp = vector(quiet, "inoise_spectrum")[0]
    return {"vout_nv": abs(out) * 1e9,
            "nf_db": noise_figure_db(abs(inp), temp, rsource)}


def stability_figures(run):
    differential, common = least_mu(s_matrices(read_raw(run / "sp.raw")))
    return {"mu_diff_min": differential, "mu_cm_min": common,
            "mu_min": min(differential, common)}


BENCHES = {
    "dc":        dc_figures,
    "power_up":  power_up_figures,
    "ac":        ac_figures,
    "noise":     noise_figures,
    "stability": stability_figures,
}


def print_figures(figures):
    """Figures as signoff reads them, one 'name = number' a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m kemlay.measure {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder())
    except (MeasureError, OSError, ValueError) as error:
        print(f"kemlay.measure: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
