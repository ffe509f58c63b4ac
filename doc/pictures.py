# ==============================================================================
# pictures.py : PNG views of built layouts for the manual
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.lay as lay

SETS   = ["primitives/hbt_array_pair", "primitives/bias_mirror_1_4",
          "primitives/resistor_array_pair", "primitives/capacitor_array_pair",
          "driver/driver"]
SIZE   = {"driver/driver": (1000, 1000)}
PLAIN  = (900, 600)


def draw(gds, png, size=PLAIN):
    properties = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"
                  / "klayout" / "tech" / "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *size)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 doc/pictures.py BUILD_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    built, out = Path(argv[0]), Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name in SETS:
        gds = built / f"{name}.gds"
        if not gds.exists():
            print(f"pictures: {gds} is not built; run make build", file=sys.stderr)
            return 1
        draw(gds, out / f"{Path(name).name}.png", SIZE.get(name, PLAIN))
    return 0


if __name__ == "__main__":
    sys.exit(main())
