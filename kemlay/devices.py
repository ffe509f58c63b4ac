# ==============================================================================
# devices.py : kit devices placed from SG13_dev PCells
# ==============================================================================

import klayout.db as db

from kemlay import route, tech
from kemlay.cell import Device, Placed

# ------------------------------------------------------------------------------
# Ranges
# ------------------------------------------------------------------------------

NX_RANGE       = (1, 10)
NPN_LE         = "0.9u"
NPN_WE         = "0.07u"
RPPD_W_RANGE   = (0.5, 100.0)
RPPD_L_RANGE   = (0.5, 1000.0)
CMIM_RANGE     = (5.0, 150.0)    # a top plate keeps TopMetal1 1.64 um wide


def microns(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def check_size(what, value, limits):
    low, high = limits
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ValueError(f"{what} must be a number, not {value!r}")
    if not low - 1e-9 <= value <= high + 1e-9:
        raise ValueError(f"{what} = {value} um is outside {low} to {high} um")
    if not tech.on_grid(value):
        raise ValueError(f"{what} = {value} um is off the {tech.grid()} um grid")


def check_count(what, value, limits):
    low, high = limits
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{what} must be a whole number, not {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{what} = {value} is outside {low} to {high}")


# ------------------------------------------------------------------------------
# npn13G2
# ------------------------------------------------------------------------------
# NPN13G2_ICMAX of the SG13G2 Process Specification, section 3.1, is given for
# one 0.07 x 0.9 um2 emitter, which is one unit of Nx.

NPN_ICMAX      = 3.5e-3   # A an emitter


def check_npn_current(current, nx):
    """Collector current of one npn13G2, refused over NPN13G2_ICMAX."""
    limit = NPN_ICMAX * nx
    if current > limit * (1 + 1e-9):
        raise ValueError(f"{current * 1e3:.4g} mA in one npn13G2 of Nx = {nx} "
                         f"exceeds NPN13G2_ICMAX, {limit * 1e3:.4g} mA")


def npn13g2(cell, name, x, y, nx, collector, base, emitter, substrate):
    """One npn13G2 with its emitter stripe centred on (x, y)."""
    check_count("nx", nx, NX_RANGE)
    params = {"Nx": nx, "le": NPN_LE, "we": NPN_WE}
    instance = cell.place_pcell("npn13G2", params, db.DTrans(x, y))
    metal1 = sorted(cell.shapes_of(instance, "Metal1.pin"), key=lambda b: b.center().y)
    metal2 = cell.shapes_of(instance, "Metal2.pin")
    ring   = cell.shapes_of(instance, "pSD")
    if len(metal1) != 2 or len(metal2) != 1 or len(ring) != 1:
        raise tech.KitError("npn13G2 PCell pins are not as Kemlay expects")
    cell.add_device(Device(name, "npn13G2", (collector, base, emitter, substrate),
                           {"Nx": nx, "le": NPN_LE, "we": NPN_WE}))
    terminals = {"C": metal1[1], "B": metal1[0], "E": metal2[0]}
    return Placed(instance, terminals, ring[0])


# ------------------------------------------------------------------------------
# sg13_lv_nmos and sg13_hv_nmos
# ------------------------------------------------------------------------------
# The least finger width and length come from the kit's tech file. Its
# maxima of 10 um are defaults of the PCell forms, which the PCell code does
# not apply, so the library keeps its own.

MOS_PCELLS     = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV"}
MOS_W_MAX      = 200.0    # um, one finger
MOS_L_MAX      = 100.0


def mos_pcell(device):
    if device not in MOS_PCELLS:
        known = ", ".join(MOS_PCELLS)
        raise ValueError(f"device must be one of {known}, not {device!r}")
    return MOS_PCELLS[device]


def kit_length(key):
    """A length of the kit's tech file such as '0.45u', in um."""
    text = str(tech.rules().get(key, ""))
    if not text.endswith("u"):
        raise tech.KitError(f"the kit's tech file gives no length {key}")
    try:
        return float(text[:-1])
    except ValueError:
        raise tech.KitError(f"the kit's tech file gives {key} = {text!r}") from None


def mos_limits(device):
    """Least finger width, least length and most fingers of a MOS device."""
    pcell = mos_pcell(device)
    most = tech.rules().get(f"{pcell}_maxNG")
    try:
        fingers = int(most)
    except (TypeError, ValueError):
        raise tech.KitError(f"the kit's tech file gives {pcell}_maxNG = "
                            f"{most!r}") from None
    return kit_length(f"{pcell}_minW"), kit_length(f"{pcell}_minL"), fingers


def check_mos(device, w, l, fingers):
    least_w, least_l, most = mos_limits(device)
    check_size("w", w, (least_w, MOS_W_MAX))
    check_size("l", l, (least_l, MOS_L_MAX))
    check_count("fingers", fingers, (1, most))


def place_nmos(cell, x, y, w, l, fingers=1, device="sg13_lv_nmos"):
    """One PCell of fingers of width w that share their diffusion, with its
    Activ's lower left corner at (x, y), and no device in the netlist yet.
    Strips alternate source and drain from the left."""
    check_mos(device, w, l, fingers)
    params = {"w": microns(w * fingers), "l": microns(l), "ng": str(fingers)}
    instance = cell.place_pcell(mos_pcell(device), params, db.DTrans(x, y))
    strips = sorted(cell.shapes_of(instance, "Metal1"), key=lambda b: b.center().x)
    gates  = sorted(cell.shapes_of(instance, "GatPoly"), key=lambda b: b.center().x)
    active = cell.shapes_of(instance, "Activ")
    if len(strips) != fingers + 1 or len(gates) != fingers or len(active) != 1:
        raise tech.KitError(f"{mos_pcell(device)} PCell shapes are not as "
                            "Kemlay expects")
    terminals = {"S": strips[0], "D": strips[1], "G": gates[0], "A": active[0],
                 "strips": strips, "gates": gates}
    return Placed(instance, terminals, active[0])


def nmos_device(name, w, l, drain, gate, source, body, fingers=1,
                device="sg13_lv_nmos"):
    """The netlist's device of fingers of width w."""
    return Device(name, device, (drain, gate, source, body),
                  {"w": microns(w * fingers), "l": microns(l), "ng": fingers})


def nmos(cell, name, x, y, w, l, drain, gate, source, body, fingers=1,
         device="sg13_lv_nmos"):
    """One PCell placed as place_nmos places it, and its device."""
    placed = place_nmos(cell, x, y, w, l, fingers, device)
    cell.add_device(nmos_device(name, w, l, drain, gate, source, body, fingers,
                                device))
    return placed


# ------------------------------------------------------------------------------
# rppd
# ------------------------------------------------------------------------------

def rppd(cell, name, x, y, w, l, end_a, end_b, substrate):
    """One straight rppd with its body's lower left corner at (x, y)."""
    check_size("w", w, RPPD_W_RANGE)
    check_size("l", l, RPPD_L_RANGE)
    params = {"w": microns(w), "l": microns(l), "b": "0"}
    instance = cell.place_pcell("rppd", params, db.DTrans(x, y))
    heads = sorted(cell.shapes_of(instance, "Metal1"), key=lambda b: b.center().y)
    body  = cell.shapes_of(instance, "EXTBlock")
    poly  = cell.shapes_of(instance, "PolyRes")
    if len(heads) != 2 or len(body) != 1 or len(poly) != 1:
        raise tech.KitError("rppd PCell shapes are not as Kemlay expects")
    cell.add_device(Device(name, "rppd", (end_a, end_b, substrate),
                           {"w": microns(w), "l": microns(l), "b": 0}))
    return Placed(instance, {"A": heads[1], "B": heads[0], "R": poly[0]}, body[0])


# ------------------------------------------------------------------------------
# cap_cmim
# ------------------------------------------------------------------------------

def check_cmim(w, l):
    check_size("w", w, CMIM_RANGE)
    check_size("l", l, CMIM_RANGE)
    if w * l > tech.rule("Mim_g") + 1e-9:
        raise ValueError(f"a {w} x {l} um MIM exceeds {tech.rule('Mim_g'):g} um2 "
                         "(rule MIM.g)")


def cmim(cell, name, x, y, w, l, top, bottom):
    """One cap_cmim with its MIM's lower left corner at (x, y)."""
    check_cmim(w, l)
    params = {"w": microns(w), "l": microns(l)}
    instance = cell.place_pcell("cmim", params, db.DTrans(x, y))
    plate_top    = cell.shapes_of(instance, "TopMetal1")
    plate_bottom = cell.shapes_of(instance, "Metal5")
    body         = cell.shapes_of(instance, "MIM")
    if len(plate_top) != 1 or len(plate_bottom) != 1 or len(body) != 1:
        raise tech.KitError("cmim PCell shapes are not as Kemlay expects")
    cell.add_device(Device(name, "cap_cmim", (top, bottom),
                           {"w": microns(w), "l": microns(l)}))
    return Placed(instance, {"T": plate_top[0], "B": plate_bottom[0]}, body[0])


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------
# Drawn as the kit's ptap1 and ntap1 draw them, but at any size and without
# their sub! text, which would name the substrate net apart from VSS.

def ptap(cell, box, margin=None):
    """p+ substrate tap: Activ in pSD with contacts and Metal1."""
    enclose = tech.rule("pSD_c1") + 0.07
    cell.draw("Activ", box)
    cell.draw("pSD", box.enlarged(enclose, enclose))
    _tap_contacts(cell, box, margin)


def ntap(cell, box, margin=None):
    """n+ well tap: Activ with contacts and Metal1, inside an n-well."""
    cell.draw("Activ", box)
    _tap_contacts(cell, box, margin)


def _tap_contacts(cell, box, margin):
    inset = tech.rule("Cnt_c") if margin is None else margin
    route.cut_array(cell, "Cont", box, inset)
    cell.draw("Metal1", box)
