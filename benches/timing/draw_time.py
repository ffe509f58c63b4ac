# ==============================================================================
# draw_time.py : CPU time to draw, check and write parameter sets
# ==============================================================================

import argparse
import sys
import time
from pathlib import Path

import klayout.db as db

from kemlay import cli, current, tech
from kemlay.primitives import PRIMITIVES

# ------------------------------------------------------------------------------
# Warm-up
# ------------------------------------------------------------------------------
# The kit's PCell library loads on the first PCell placed, and each PCell's
# code on its first use, which would land on the first set that uses it. One
# small cell of each primitive and MOS device is drawn untimed first.

WARM_UP = [
    ("hbt_array",       {"devices": 2, "nx": 2, "pattern": "ABBA", "current": 1e-3}),
    ("bias_mirror",     {"ratios": "1:2", "device": "sg13_lv_nmos"}),
    ("bias_mirror",     {"ratios": "1:2", "device": "sg13_hv_nmos", "l": 0.45}),
    ("resistor_array",  {"series": 2}),
    ("capacitor_array", {"columns": 2}),
]


def warm_up():
    for primitive, params in WARM_UP:
        current.require(PRIMITIVES[primitive](**params))


# ------------------------------------------------------------------------------
# One set
# ------------------------------------------------------------------------------

def shape_count(cell):
    """Shapes of every layer with arrays and PCells flattened."""
    return sum(db.Region(cell.top.begin_shapes_rec(index)).count()
               for index in cell.layout.layer_indexes())


def measure(name, params, folder):
    """CPU seconds of the draw, the current check and the GDS write."""
    params = dict(params)
    primitive = params.pop("primitive")
    params["name"] = name
    start = time.process_time()
    cell = PRIMITIVES[primitive](**params)
    drawn = time.process_time()
    current.require(cell)
    checked = time.process_time()
    cell.write_gds(folder / f"{name}.gds")
    written = time.process_time()
    return (shape_count(cell), drawn - start, checked - drawn, written - checked)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

COLUMNS = f"{'set':<34} {'shapes':>10} {'draw s':>8} {'check s':>8} " \
          f"{'write s':>8} {'total s':>8}"


def row(name, figures):
    shapes, draw, check, write = figures
    return (f"{name:<34} {shapes:>10} {draw:>8.2f} {check:>8.2f} {write:>8.2f} "
            f"{draw + check + write:>8.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="draw_time.py")
    parser.add_argument("sets", nargs="+", help="TOML files of parameter sets")
    parser.add_argument("-o", "--out", required=True, help="folder of the GDS files")
    parser.add_argument("--only", nargs="*", default=None, help="names of sets to run")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        sets = {}
        for path in args.sets:
            sets.update(cli.load_sets(path))
        if args.only is not None:
            unknown = sorted(set(args.only) - set(sets))
            if unknown:
                raise ValueError(f"no set {', '.join(unknown)}")
            sets = {name: sets[name] for name in args.only}
        warm_up()
        print(COLUMNS, flush=True)
        for name, params in sets.items():
            print(row(name, measure(name, params, folder)), flush=True)
    except (ValueError, tech.KitError) as error:
        print(f"draw_time.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
