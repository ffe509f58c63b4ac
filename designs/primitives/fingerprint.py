# ==============================================================================
# fingerprint.py : per-layer fingerprints of built GDS files
# ==============================================================================

import argparse
import hashlib
import sys
from pathlib import Path

import klayout.db as db


class FingerprintError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# One layout
# ------------------------------------------------------------------------------
# Each layer is flattened and merged before it is hashed, so that a shape
# drawn in two pieces, or placed through an array instance, counts as the
# same geometry. Labels are hashed apart, by text and position.

def layers(path):
    """Layer/datatype to (merged polygons, area in um2, digest) of the top cell."""
    path = Path(path)
    if not path.is_file():
        raise FingerprintError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FingerprintError(f"{path}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FingerprintError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    prints = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = f"{info.layer}/{info.datatype}"
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        polygons = sorted(str(p) for p in region.each())
        texts = sorted(f"{t.string} {t.x} {t.y}"
                       for t in db.Texts(top.begin_shapes_rec(index)).each())
        if not polygons and not texts:
            continue
        digest = hashlib.sha256("\n".join(polygons + ["--"] + texts).encode()).hexdigest()
        prints[key] = (len(polygons), region.area() * layout.dbu ** 2, digest[:16])
    return prints


# ------------------------------------------------------------------------------
# A folder
# ------------------------------------------------------------------------------

def folder(path):
    """Lines of every GDS file of a folder, by name and layer."""
    path = Path(path)
    files = sorted(path.glob("*.gds")) if path.is_dir() else []
    if not files:
        raise FingerprintError(f"no GDS files in {path}")
    lines = []
    for gds in files:
        for key, (count, area, digest) in sorted(layers(gds).items()):
            lines.append(f"{gds.stem:<32} {key:<8} {count:>8} {area:>16.6f} {digest}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fingerprint.py")
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)
    try:
        for path in args.folders:
            print("\n".join(folder(path)))
    except FingerprintError as error:
        print(f"fingerprint.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
