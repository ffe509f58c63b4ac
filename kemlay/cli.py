# ==============================================================================
# cli.py : kemlay command line
# ==============================================================================

import argparse
import importlib.util
import inspect
import sys
import tomllib
from pathlib import Path

from kemlay import current, netlist, paths, tech
from kemlay.primitives import PRIMITIVES

ROOT      = Path(__file__).resolve().parent.parent
PENDING   = ROOT / "signoff" / "pending"
SCHEMATIC = ROOT / "designs" / "driver" / "schematic.py"
SIZING    = ROOT / "designs" / "driver" / "sizing.toml"

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def parse_value(text):
    if text in ("None", "none"):
        return None
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def parse_pairs(pairs):
    params = {}
    for pair in pairs:
        key, sep, text = pair.partition("=")
        if not sep or not key:
            raise ValueError(f"expected key=value, not {pair!r}")
        params[key] = parse_value(text)
    return params


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def header(command):
    return [f"Written by: {command}",
            "Generated from Kemlay's parameters; edit those, not this file."]


def draw(primitive, params, folder, command):
    if primitive not in PRIMITIVES:
        known = ", ".join(sorted(PRIMITIVES))
        raise ValueError(f"no primitive {primitive!r}; known: {known}")
    function = PRIMITIVES[primitive]
    known = inspect.signature(function).parameters
    unknown = sorted(set(params) - set(known))
    if unknown:
        raise ValueError(f"{primitive} takes no parameter {', '.join(unknown)}; "
                         f"it takes {', '.join(known)}")
    params = dict(params)
    params.setdefault("name", primitive)
    cell = function(**params)
    findings = current.require(cell)
    folder = Path(folder)
    cell.write_gds(folder / f"{cell.name}.gds")
    text = netlist.subcircuit(cell, header(command))
    (folder / f"{cell.name}.spice").write_text(text)
    return cell, current.summary(cell, findings)


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------
# A set that names a part of the driver takes the geometry that the driver's
# schematic script chooses for it, so that one code path sizes both.

def driver_schematic():
    """The driver's schematic script as a module."""
    spec = importlib.util.spec_from_file_location("driver_schematic", SCHEMATIC)
    schematic = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(schematic)
    return schematic


def driver_parts(sizing):
    """The driver's schematic script and its parts by name, each a primitive
    and the parameters that the sizing file gives it."""
    schematic = driver_schematic()
    try:
        loaded = schematic.load(sizing)
    except OSError as error:
        raise ValueError(f"driver sizing {sizing}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"driver sizing {sizing}: {error}") from None
    parts = {part: (primitive, params)
             for _, part, primitive, params, _ in schematic.parts(loaded)}
    return schematic, parts


def driver_set(name, params, schematic, parts):
    """A set's own keys added to those its driver part is drawn with."""
    params = dict(params)
    part = params.pop("driver")
    if part not in parts:
        raise ValueError(f"[{name}] names driver part {part!r}; the sizing "
                         f"has {', '.join(sorted(parts))}")
    primitive, wanted = parts[part]
    if params["primitive"] != primitive:
        raise ValueError(f"[{name}] is a {params['primitive']}, but driver "
                         f"part {part} is a {primitive}")
    _, chosen, _ = schematic.draw(part, primitive, wanted)
    twice = sorted(set(chosen) & set(params))
    if twice:
        raise ValueError(f"[{name}] gives {', '.join(twice)}, which driver "
                         f"part {part} sets")
    return dict(params, **chosen)


def load_sets(path, sizing=None):
    """Every set of a file; sets that name a driver part read the driver's
    sizing file, SIZING unless another is given."""
    with open(path, "rb") as handle:
        sets = tomllib.load(handle)
    driver = None
    for name, params in sets.items():
        if "primitive" not in params:
            raise ValueError(f"{path}: [{name}] names no primitive")
        # TOML has no null: "none" stands for None, as on the command line
        for key, item in params.items():
            if item == "none":
                params[key] = None
        if "driver" in params:
            driver = driver or driver_parts(sizing or SIZING)
            sets[name] = driver_set(name, params, *driver)
    return sets


def build(path, folder, command):
    """Every set drawn and checked, with the summaries of the current check
    and of the path check. A path past its limits fails the build once every
    set's paths are written."""
    sets = load_sets(path)
    rows = paths.listed(PENDING.read_text())
    lines = [f"Written by: {command}", ""]
    traced, breached = list(lines), []
    for name, params in sets.items():
        params = dict(params)
        primitive = params.pop("primitive")
        params["name"] = name
        cell, line = draw(primitive, params, folder, command)
        lines.append(line)
        if cell.paths:
            judged = paths.judge(paths.check(cell, cell.paths))
            traced += [array.text() for array in judged]
            unlisted, shown = paths.sort_out(judged, rows)
            traced += shown
            breached += unlisted
    folder = Path(folder)
    (folder / "current.txt").write_text("\n".join(lines) + "\n")
    (folder / "paths.txt").write_text("\n".join(traced) + "\n")
    if breached:
        text = "\n  ".join(breached)
        raise paths.PathError(f"emitter paths past their limits, as "
                              f"{folder / 'paths.txt'} lists:\n  {text}")
    return sorted(sets)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="kemlay")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("cell", help="draw one cell")
    one.add_argument("primitive")
    one.add_argument("params", nargs="*", metavar="key=value")
    one.add_argument("-o", "--out", required=True)
    many = commands.add_parser("build", help="draw every parameter set of a file")
    many.add_argument("sets")
    many.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "cell":
            words = ["kemlay", "cell", args.primitive] + args.params + ["-o", args.out]
            draw(args.primitive, parse_pairs(args.params), args.out, " ".join(words))
        else:
            words = f"kemlay build {args.sets} -o {args.out}"
            build(args.sets, args.out, words)
    except (ValueError, tech.KitError) as error:
        print(f"kemlay: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
