# ==============================================================================
# route.py : straps, via stacks and port labels
# ==============================================================================

import math

import klayout.db as db

from kemlay import rating, tech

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


def slit_free():
    """Widest metal drawn without slits: rule Slt.c less 2 um, so that a band
    or strap that joins it on one side keeps it under the rule."""
    return tech.rule("Slt_c") - 2.0


def track_space(width, plain):
    """Space beside a track: the plain one, or rule Mn.f's past Mn_f_w."""
    if width > tech.rule("Mn_f_w") - 1e-9:
        return max(plain, tech.rule("Mn_f"))
    return plain


def metal_width(metal):
    keys = {"Metal1": "M1_a", "TopMetal1": "TM1_a", "TopMetal2": "TM2_a"}
    return tech.rule(keys.get(metal, "Mn_a"))


# ------------------------------------------------------------------------------
# Cuts
# ------------------------------------------------------------------------------

def array_rules(cut):
    """Size, space, the wider row space of rule V1.b1 or Vn.b1, and the most
    rows and columns an array may have at the plain space."""
    size, space, _, _ = cut_rules(cut)
    if cut not in CUTS[:4]:
        return size, space, space, math.inf
    prefix = "V1" if cut == "Via1" else "Vn"
    return size, space, tech.rule(f"{prefix}_b1"), int(tech.rule(f"{prefix}_b1_nr"))


def fits(length, inset, size, space):
    return max(0, int(math.floor((length - 2 * inset + space) / (size + space) + 1e-9)))


def field(cut, width, height, inset):
    """Columns, rows and row space of the array that fills a box. Past three
    rows and three columns the rows keep the wider space in one direction."""
    size, space, wide, most = array_rules(cut)
    across = fits(width, inset[0], size, space)
    rows = fits(height, inset[1], size, space)
    if across > most and rows > most:
        spaced = fits(height, inset[1], size, wide)
        return (across, spaced, wide) if spaced > most else (across, most, space)
    return across, rows, space


def pad_length(cut, width, cuts, inset):
    """Least length, on the grid, of a pad of a given width whose centred
    array holds a number of cuts; inset is across and along the pad."""
    across_inset, along_inset = inset if isinstance(inset, tuple) else (inset, inset)
    size, space, wide, most = array_rules(cut)
    across = fits(width, across_inset, size, space)
    if across < 1:
        raise ValueError(f"{cut}: a pad {width:g} um wide holds no cut")
    rows = max(1, math.ceil(cuts / across))
    gap = wide if rows > most and across > most else space
    return tech.snap_up(rows * (size + gap) - gap + 2 * along_inset)


def cut_array(cell, cut, box, enclosure=None):
    """Fill box with a centred array of cuts; returns the count drawn."""
    size, space, below, above = cut_rules(cut)
    inset = max(below, above) if enclosure is None else enclosure
    insets = inset if isinstance(inset, tuple) else (inset, inset)
    across, rows, gap = field(cut, box.width(), box.height(), insets)
    if across < 1 or rows < 1:
        raise ValueError(f"{cut}: box {box} too small for one cut")
    left = tech.snap_down(box.left + (box.width() - across * (size + space) + space) / 2)
    bottom = tech.snap_down(box.bottom + (box.height() - rows * (size + gap) + gap) / 2)
    # One array instance of one cut, which the kit's DRC and the sign-off's
    # extraction flatten
    cell.draw_array(cut, db.DBox(left, bottom, left + size, bottom + size),
                    across, rows, size + space, size + gap)
    return across * rows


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


# ------------------------------------------------------------------------------
# Via pads
# ------------------------------------------------------------------------------

def via_pad(cell, name, box, kept, current, metals, inset, cut="Via1", least=1):
    """Pad of box's width, lengthened away from its kept edge (bottom or top)
    until its centred array holds the cuts the current needs, and at least
    least of them; draws the metals and the cuts, rates the cuts under name
    and returns the pad."""
    cuts = max(rating.cuts(cut, current), least)
    length = pad_length(cut, box.width(), cuts, inset)
    if kept == "bottom":
        pad = db.DBox(box.left, box.bottom, box.right, max(box.top, box.bottom + length))
    elif kept == "top":
        pad = db.DBox(box.left, min(box.bottom, box.top - length), box.right, box.top)
    else:
        raise ValueError(f"a via pad keeps its bottom or top edge, not {kept!r}")
    for metal in metals:
        cell.draw(metal, pad)
    cut_array(cell, cut, pad, inset)
    cell.rate(name, cut, pad, current)
    return pad
