# ==============================================================================
# route.py : straps, via stacks and port labels
# ==============================================================================

import math

import klayout.db as db

from kemlay import tech

# ------------------------------------------------------------------------------
# Metal stack
# ------------------------------------------------------------------------------

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
          "TopMetal2"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def cut_rules(cut):
    """Size, space and enclosure (below, above) of one cut layer, in um."""
    r = tech.rule
    if cut == "Cont":
        return r("Cnt_a"), r("Cnt_b"), r("Cnt_c"), r("M1_c1")
    if cut == "Via1":
        return r("V1_a"), r("V1_b"), r("V1_c1"), r("Vn_c1")
    if cut in ("Via2", "Via3", "Via4"):
        return r("Vn_a"), r("Vn_b"), r("Vn_c1"), r("Vn_c1")
    if cut == "TopVia1":
        return r("TV1_a"), r("TV1_b"), r("TV1_c"), r("TV1_d")
    if cut == "TopVia2":
        return r("TV2_a"), r("TV2_b"), r("TV2_c"), r("TV2_d")
    raise tech.KitError(f"no cut layer {cut}")


def metal_width(metal):
    keys = {"Metal1": "M1_a", "TopMetal1": "TM1_a", "TopMetal2": "TM2_a"}
    return tech.rule(keys.get(metal, "Mn_a"))


# ------------------------------------------------------------------------------
# Cuts
# ------------------------------------------------------------------------------

def cut_array(cell, cut, box, enclosure=None):
    """Fill box with a centred array of cuts; returns the count drawn."""
    size, space, below, above = cut_rules(cut)
    inset = max(below, above) if enclosure is None else enclosure
    insets = inset if isinstance(inset, tuple) else (inset, inset)
    pitch = size + space
    step  = tech.grid()
    counts = []
    for length, margin in zip((box.width(), box.height()), insets):
        room = length - 2 * margin
        counts.append(max(0, int(math.floor((room + space) / pitch + 1e-9))))
    if counts[0] < 1 or counts[1] < 1:
        raise ValueError(f"{cut}: box {box} too small for one cut")
    starts = []
    for count, low, length in ((counts[0], box.left, box.width()),
                               (counts[1], box.bottom, box.height())):
        span = count * size + (count - 1) * space
        start = low + (length - span) / 2
        starts.append(math.floor(start / step + 1e-9) * step)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = starts[0] + i * pitch
            y = starts[1] + j * pitch
            cell.draw(cut, db.DBox(x, y, x + size, y + size))
    return counts[0] * counts[1]


def via_stack(cell, box, bottom, top):
    """Metal pads on every level from bottom to top, joined by cut arrays."""
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ValueError(f"via stack from {bottom} to {top}")
    for level in range(low, high + 1):
        cell.draw(METALS[level], box)
    for level in range(low, high):
        cut_array(cell, CUTS[level], box)


def strap(cell, metal, box):
    if min(box.width(), box.height()) < metal_width(metal) - 1e-9:
        raise ValueError(f"{metal} strap {box} narrower than the rule")
    return cell.draw(metal, box)
