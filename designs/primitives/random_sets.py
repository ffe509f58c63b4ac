# ==============================================================================
# random_sets.py : parameter sets drawn inside the manual's ranges
# ==============================================================================

import argparse
import math
import random
import sys
from pathlib import Path

from kemlay import cli
from kemlay.primitives.capacitor_array import mim_area, mim_area_most

# ------------------------------------------------------------------------------
# Ranges of the library manual
# ------------------------------------------------------------------------------
# Lengths, widths and counts are drawn evenly in their logarithm, so that
# small and large cells both come up. Currents are drawn up to the bounds the
# manual states in its sections 1.3 and 3.2, since a larger current is
# refused by the current check as it should be, and rounded down to three
# figures. An rppd head's contact bar holds (w - 0.14 um + 0.18 um) / 0.34 um
# square contacts.

GRID           = 0.005
RINGS          = ("p", "pn", None)
CONTACT        = 0.1749e-3  # A a head contact at 125 C
BETA_RATED     = 50         # emitter current is collector current times 1 + 1/50
COLLECTOR      = 0.87e-3    # A an emitter, the PCell's own collector contacts
SIDE_MOST      = 128.0e-3   # A a side split evenly between the track halves
RESISTOR_MOST  = 32.6e-3    # A, a 28 um lane
SEGMENTS_MOST  = 400        # segments of a resistor_array row, dummies included


def on_grid(value):
    return round(round(value / GRID) * GRID, 3)


def head(w):
    """Current of an rppd head of width w: the contacts its bar holds."""
    return CONTACT * max(1, math.floor((w - 0.14 + 0.18) / 0.34 + 1e-9))


def logarithmic(draw, low, high):
    return on_grid(math.exp(draw.uniform(math.log(low), math.log(high))))


def count(draw, high):
    """Whole number from 1 to high, evenly in its logarithm."""
    return min(high, int(math.exp(draw.uniform(0.0, math.log(high + 1)))))


def below(value):
    """A current rounded down to three figures, so that it stays inside."""
    scale = 10.0 ** (math.floor(math.log10(value)) - 2)
    return float(f"{math.floor(value / scale + 1e-9) * scale:.3g}")


def side_most(devices, pair):
    """The manual's bound of a side: with an odd count the middle device
    counts in both halves of its tracks."""
    if pair or devices % 2 == 0:
        return SIDE_MOST
    return SIDE_MOST * devices / (devices + 1)


def hbt_array(draw):
    pair = draw.random() < 0.5
    devices = 2 * draw.randint(1, 32) if pair else draw.randint(1, 64)
    nx = draw.randint(1, 10)
    pitch = 6.30 + 1.85 * (nx - 1) - 0.50
    ballast_w = logarithmic(draw, 0.5, pitch - 1.2)
    device = min(head(ballast_w) / (1 + 1 / BETA_RATED), COLLECTOR * nx)
    most = min(side_most(devices, pair), devices * device)
    return {"primitive": "hbt_array", "devices": devices, "nx": nx,
            "ballast_w": ballast_w, "ballast_l": logarithmic(draw, 0.5, 1000.0),
            "pattern": "ABBA" if pair else None, "ring": draw.choice(RINGS),
            "current": below(draw.uniform(0.1, 1.0) * most)}


def bias_mirror(draw):
    device = draw.choice(("sg13_lv_nmos", "sg13_hv_nmos"))
    least_l = 0.13 if device == "sg13_lv_nmos" else 0.45
    outputs = draw.randint(1, 3)
    ratios = [draw.randint(1, 8)] + [draw.randint(1, 40) for _ in range(outputs)]
    fingers = 2 * draw.randint(1, 10)
    l = logarithmic(draw, least_l, 9.39)
    # A unit and its run's two dummy fingers stay within 39.4 um, twice the
    # reach of LU.b
    while (fingers + 2) * (0.16 + 2 * 0.11 + l) + 0.30 > 39.4:
        fingers -= 2
    w = logarithmic(draw, 0.5, 200.0)
    # Output units of a whole multiple of w, where every output ratio divides
    multiples = [m for m in (1, 2, 3, 4)
                 if all(r % m == 0 for r in ratios[1:]) and w * m <= 200.0]
    return {"primitive": "bias_mirror", "ratios": ":".join(map(str, ratios)),
            "device": device, "w": w, "l": l, "fingers": fingers,
            "output_w": on_grid(w * draw.choice(multiples)),
            "ring": draw.choice(RINGS),
            "current": float(f"{draw.uniform(10e-6, 100e-6):.3g}")}


def resistor_array(draw):
    w = logarithmic(draw, 0.5, 100.0)
    l = logarithmic(draw, 0.5, 1000.0)
    resistors = draw.randint(1, 8)
    dummies = draw.randint(0, 4)
    # Counts within the segments of one row
    room = (SEGMENTS_MOST - 2 * dummies) // resistors
    series = count(draw, min(64, room))
    parallel = count(draw, min(64, room // series))
    most = min(RESISTOR_MOST, head(w) * parallel)
    return {"primitive": "resistor_array", "w": w, "l": l, "series": series,
            "parallel": parallel, "resistors": resistors, "dummies": dummies,
            "ring": draw.choice(RINGS),
            "current": below(draw.uniform(0.1, 1.0) * most)}


def capacitor_array(draw):
    w = logarithmic(draw, 5.0, 150.0)
    l = logarithmic(draw, 5.0, min(150.0, 5625.0 / w))
    rows, capacitors = draw.randint(1, 4), draw.randint(1, 2)
    # Columns as the MIM area of rule MIM.gR allows (the manual's section 4.2)
    fit = math.floor(mim_area_most() / mim_area(w, l, rows, 1, capacitors) + 1e-9)
    return {"primitive": "capacitor_array", "w": w, "l": l, "rows": rows,
            "columns": draw.randint(1, min(4, fit)), "capacitors": capacitors,
            "ring": draw.choice(RINGS)}


PRIMITIVES = {"hbt_array": hbt_array, "bias_mirror": bias_mirror,
              "resistor_array": resistor_array, "capacitor_array": capacitor_array}


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def value(item):
    if item is None:
        return '"none"'
    if isinstance(item, str):
        return f'"{item}"'
    return f"{item:g}" if isinstance(item, float) else str(item)


def sets(seed, count):
    draw = random.Random(seed)
    for primitive, function in PRIMITIVES.items():
        for index in range(1, count + 1):
            yield f"random_{primitive}_{index}", function(draw)


def toml(seed, count):
    lines = [f"# Written by: python3 designs/primitives/random_sets.py "
             f"--seed {seed} --count {count}"]
    for name, params in sets(seed, count):
        lines.append(f"\n[{name}]")
        lines += [f"{key:<11} = {value(item)}" for key, item in params.items()]
    return "\n".join(lines) + "\n"


def set_area(params):
    """MIM of a drawn set in um2, none but in a capacitor array."""
    if params["primitive"] != "capacitor_array":
        return 0.0
    return mim_area(params["w"], params["l"], params["rows"], params["columns"],
                    params["capacitors"])


def runs(areas):
    """Names in sign-off runs, in order, each run's MIM under rule MIM.gR,
    which the kit's DRC deck sums over every cell of one run."""
    most, groups = mim_area_most(), []
    for name, area in areas:
        group = next((g for g in groups if g[0] + area <= most + 1e-6), None)
        if group is None:
            group = [0.0, []]
            groups.append(group)
        group[0] += area
        group[1].append(name)
    return [names for _, names in groups] or [[]]


def config(folder, names):
    quoted = ",\n              ".join(f'"{n}"' for n in names)
    return (f"# Written by: python3 designs/primitives/random_sets.py\n"
            f'include = "signoff/primitives.limits.toml"\n\n[library]\n'
            f"cells      = [{quoted}]\n"
            f'layout     = "{folder}/{{cell}}.gds"\n'
            f'schematic  = "{folder}/{{cell}}.spice"\n'
            f'parasitics = "c"\n')


def main(argv=None):
    parser = argparse.ArgumentParser(prog="random_sets.py")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, required=True,
                        help="sets of each primitive")
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.toml").write_text(toml(args.seed, args.count))
    drawn = []
    command = f"random_sets.py --seed {args.seed} --count {args.count}"
    for name, params in cli.load_sets(folder / "cells.toml").items():
        area = set_area(params)
        params = dict(params)
        primitive = params.pop("primitive")
        params["name"] = name
        try:
            cli.draw(primitive, params, folder, command)
            drawn.append((name, area))
        except ValueError as error:
            print(f"refused {name}: {str(error).splitlines()[0]}")
    for number, names in enumerate(runs(drawn), start=1):
        run = "random" if number == 1 else f"random_{number}"
        (folder / f"{run}.toml").write_text(config(folder, names))
    print(f"drawn {len(drawn)} sets into {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
