# ==============================================================================
# schematic.py : driver netlist from sizing.toml and Kemlay primitives
# ==============================================================================

import argparse
import sys
import tomllib
from pathlib import Path

from kemlay import cli, current, netlist, tech, values
from kemlay.primitives import PRIMITIVES

PORTS          = ["INP", "INN", "OUTP", "OUTN", "IREF", "VCC", "VSS"]
DAMPER_CURRENT = 1e-3    # A rated, the damper carries only signal


class SizingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

SECTIONS = {
    "tail":     ("device", "finger_w", "output_finger_w", "l", "fingers",
                 "reference", "stage1_units", "stage2_units", "bias_units"),
    "stage1":   ("devices", "nx", "degeneration", "load", "level_shift"),
    "stage2":   ("devices", "nx", "degeneration", "load"),
    "bias":     ("drop", "base", "base_current"),
    "coupling": ("input", "output", "bias", "supply"),
    "common":   ("capacitance", "damper"),
}


def load(path):
    with open(path, "rb") as handle:
        sizing = tomllib.load(handle)
    for section, keys in SECTIONS.items():
        if section not in sizing:
            raise SizingError(f"{path}: no [{section}]")
        missing = [k for k in keys if k not in sizing[section]]
        unknown = sorted(set(sizing[section]) - set(keys))
        if missing or unknown:
            raise SizingError(f"{path}: [{section}] lacks {missing} or has {unknown}")
    unknown = sorted(set(sizing) - set(SECTIONS))
    if unknown:
        raise SizingError(f"{path}: unknown sections {unknown}")
    return sizing


def currents(sizing):
    """Nominal currents in A: each stage's tail and the bias copy."""
    tail = sizing["tail"]
    unit = tail["reference"]
    return {"stage1": unit * tail["stage1_units"],
            "stage2": unit * tail["stage2_units"],
            "bias":   unit * tail["bias_units"]}


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------
# Each part is a primitive, its parameters and its instance's nets by port.
# The MIM's bottom plate, the one nearer the substrate, faces the pads and
# the supply, so that its parasitic loads no collector or base.

def common_mode(common):
    """Network from the stage-1 common emitter node to VSS: none, a
    capacitor, or a capacitor under an rppd damper (Kemlay architecture,
    section 3.1). It carries no DC."""
    farads, ohms = common["capacitance"], common["damper"]
    if farads < 0 or ohms < 0:
        raise SizingError(f"[common] capacitance {farads} and damper {ohms} "
                          f"must not be negative")
    if farads == 0:
        if ohms:
            raise SizingError("[common] a damper needs a capacitance")
        return []
    if ohms == 0:
        return [("Xcommon", "driver_common", "capacitor_array",
                 dict(farads=farads, capacitors=1),
                 dict(T="tail1", B="VSS", VSS="VSS"))]
    return [("Xcommon", "driver_common", "capacitor_array",
             dict(farads=farads, capacitors=1),
             dict(T="damp", B="VSS", VSS="VSS")),
            ("Xdamper", "driver_damper", "resistor_array",
             dict(ohms=ohms, resistors=1, current=DAMPER_CURRENT),
             dict(A="tail1", B="damp", VSS="VSS"))]


def parts(sizing):
    tail, one, two = sizing["tail"], sizing["stage1"], sizing["stage2"]
    bias, coupling = sizing["bias"], sizing["coupling"]
    amps = currents(sizing)
    ratios = ":".join(str(n) for n in (1, tail["stage1_units"],
                                       tail["stage2_units"], tail["bias_units"]))
    return common_mode(sizing["common"]) + [
        ("Xtail", "driver_tail", "bias_mirror",
         dict(ratios=ratios, device=tail["device"], w=tail["finger_w"],
              output_w=tail["output_finger_w"], l=tail["l"],
              fingers=tail["fingers"], current=tail["reference"]),
         dict(REF="IREF", OUT1="tail1", OUT2="tail2", OUT3="bias", VSS="VSS")),
        ("Xstage1", "driver_stage1", "hbt_array",
         dict(devices=one["devices"], nx=one["nx"], pattern="ABBA",
              ballast=one["devices"] * one["degeneration"],
              current=amps["stage1"] / 2),
         dict(CA="c1p", BA="b1p", EA="tail1", CB="c1n", BB="b1n", EB="tail1",
              VSS="VSS")),
        ("Xstage2", "driver_stage2", "hbt_array",
         dict(devices=two["devices"], nx=two["nx"], pattern="ABBA",
              ballast=two["devices"] * two["degeneration"],
              current=amps["stage2"] / 2),
         dict(CA="c2p", BA="c1p", EA="tail2", CB="c2n", BB="c1n", EB="tail2",
              VSS="VSS")),
        ("Xload1", "driver_load1", "resistor_array",
         dict(ohms=one["load"], resistors=2, current=amps["stage1"] / 2),
         dict(A1="shift", B1="c1p", A2="shift", B2="c1n", VSS="VSS")),
        ("Xshift", "driver_shift", "resistor_array",
         dict(ohms=one["level_shift"], resistors=1, current=amps["stage1"]),
         dict(A="VCC", B="shift", VSS="VSS")),
        ("Xload2", "driver_load2", "resistor_array",
         dict(ohms=two["load"], resistors=2, current=amps["stage2"] / 2),
         dict(A1="VCC", B1="c2p", A2="VCC", B2="c2n", VSS="VSS")),
        ("Xdrop", "driver_drop", "resistor_array",
         dict(ohms=bias["drop"], resistors=1, current=amps["bias"]),
         dict(A="VCC", B="bias", VSS="VSS")),
        ("Xbase", "driver_base", "resistor_array",
         dict(ohms=bias["base"], resistors=2, current=bias["base_current"]),
         dict(A1="bias", B1="b1p", A2="bias", B2="b1n", VSS="VSS")),
        ("Xinput", "driver_input", "capacitor_array",
         dict(farads=coupling["input"], capacitors=2),
         dict(T1="b1p", B1="INP", T2="b1n", B2="INN", VSS="VSS")),
        ("Xoutput", "driver_output", "capacitor_array",
         dict(farads=coupling["output"], capacitors=2),
         dict(T1="c2p", B1="OUTP", T2="c2n", B2="OUTN", VSS="VSS")),
        ("Xbypass", "driver_bypass", "capacitor_array",
         dict(farads=coupling["bias"], capacitors=1),
         dict(T="bias", B="VSS", VSS="VSS")),
        ("Xsupply", "driver_supply", "capacitor_array",
         dict(farads=coupling["supply"], capacitors=1),
         dict(T="VCC", B="VSS", VSS="VSS")),
    ]


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
# A value becomes the first geometry, in the order that kemlay.values gives,
# whose drawn cell meets its current rating. Where none does, the one with
# the fewest conductors short is kept and its shortfalls are reported.

def geometries(primitive, params):
    params = dict(params)
    if primitive == "hbt_array":
        ohms = params.pop("ballast")
        for shape in values.ballast_candidates(ohms):
            yield dict(params, ballast_w=shape["w"], ballast_l=shape["l"])
    elif primitive == "resistor_array":
        ohms = params.pop("ohms")
        for shape in values.resistor_candidates(ohms):
            yield dict(params, **shape)
    elif primitive == "capacitor_array":
        farads = params.pop("farads")
        yield dict(params, **values.capacitor_geometry(farads))
    else:
        yield params


def draw(name, primitive, params):
    """The cell, its parameters and the findings of its current check."""
    best = None
    for candidate in geometries(primitive, params):
        try:
            cell = PRIMITIVES[primitive](name=name, **candidate)
        except ValueError:
            continue
        findings = current.check(cell)
        short = current.shortfalls(findings)
        if not short:
            return cell, candidate, findings
        if best is None or len(short) < len(current.shortfalls(best[2])):
            best = (cell, candidate, findings)
    if best is None:
        raise SizingError(f"{name}: no geometry of {primitive} can be drawn "
                          f"for {params}")
    return best


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def instance(label, subcircuit, cell, nets):
    missing = [p for p in cell.port_order if p not in nets]
    unknown = sorted(set(nets) - set(cell.port_order))
    if missing or unknown:
        raise SizingError(f"{label}: ports {missing} unconnected, {unknown} unknown")
    return f"{label} {' '.join(nets[p] for p in cell.port_order)} {subcircuit}"


def build(path, folder, command):
    sizing = load(path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    texts, lines, report = [], [], [f"Written by: {command}", ""]
    shortfalls = []
    for label, subcircuit, primitive, params, nets in parts(sizing):
        cell, chosen, findings = draw(subcircuit, primitive, params)
        texts.append(netlist.subcircuit(cell))
        lines.append(instance(label, subcircuit, cell, nets))
        shown = " ".join(f"{k}={netlist.value(v)}" for k, v in chosen.items())
        report.append(f"{subcircuit}: {primitive} {shown}")
        short = current.shortfalls(findings)
        if short:
            shortfalls.append(subcircuit)
            report += [f"  short: {f.text()}" for f in short]
        else:
            report.append(f"  {current.summary(cell, findings)}")
    top = [f".subckt driver {' '.join(PORTS)}"] + lines + [".ends driver"]
    head = "".join(f"* {line}\n" for line in cli.header(command))
    (folder / "driver.spice").write_text(head + "\n".join(texts) + "\n"
                                         + "\n".join(top) + "\n")
    (folder / "current.txt").write_text("\n".join(report) + "\n")
    return shortfalls


def main(argv=None):
    parser = argparse.ArgumentParser(prog="schematic.py")
    parser.add_argument("sizing")
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    command = f"python3 designs/driver/schematic.py {args.sizing} -o {args.out}"
    try:
        shortfalls = build(args.sizing, args.out, command)
    except (SizingError, values.GeometryError, tech.KitError, OSError) as error:
        print(f"schematic.py: {error}", file=sys.stderr)
        return 2
    for name in shortfalls:
        # Reported, not refused: the miss stands in signoff/pending
        print(f"schematic.py: {name} short of its current rating, "
              f"see {args.out}/current.txt", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
