# ==============================================================================
# values.py : rppd and cap_cmim geometry for a nominal value
# ==============================================================================

import math

from kemlay import tech

# ------------------------------------------------------------------------------
# Ranges of the search
# ------------------------------------------------------------------------------

WIDTHS          = (1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
SEGMENT_L       = (1.0, 40.0)      # um of one resistor segment
BALLAST_L       = (0.5, 10.0)      # um of one emitter ballast
MAX_CHAINS      = 8
MAX_SERIES      = 8
MIM_SIDE        = (5.0, 75.0)      # um, square units up to MIM.g
TNOM            = 27.0             # C of the benches' nominal values


class GeometryError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Closed forms of the characterisation benches
# ------------------------------------------------------------------------------

def nominal_resistance(params, corner, temp):
    """Sheet resistance times squares plus two heads, at corner and temp."""
    w, l = params["w"], params["l"]
    sheet = tech.corner_parameter("cornerRES.lib", f"res_{corner}", "rsh_rppd")
    model = lambda name: tech.model_value("resistors_mod.lib", ".subckt rppd", name)
    rise = temp - TNOM
    body  = sheet * l / w * (1 + model("tc1") * rise + model("tc2") * rise ** 2)
    heads = 2 * model("rzspec") / (w * 1e-6) * (1 + model("tc1rc") * rise)
    return params.get("series", 1) / params.get("parallel", 1) * (body + heads)


def nominal_capacitance(params, corner, temp):
    """Area times capacitance per area plus perimeter, for every unit."""
    w, l = params["w"], params["l"]
    area = tech.corner_parameter("cornerCAP.lib", f"cap_{corner}", "cap_carea")
    model = lambda name: tech.model_value("capacitors_mod.lib", ".model cmim_core", name)
    rise = temp - TNOM
    unit = (area * w * l + model("CJSW") * 2 * (w + l)) \
        * (1 + model("TC1") * rise + model("TC2") * rise ** 2)
    return params.get("rows", 1) * params.get("columns", 1) * unit


def rppd_ohms(w, l, series=1, parallel=1, corner="typ"):
    """Body plus two heads of each segment, chains in parallel."""
    params = dict(w=w, l=l, series=series, parallel=parallel)
    return nominal_resistance(params, corner, TNOM)


def rppd_length(ohms, w, corner="typ"):
    """Body length in um that gives one segment of w its value, on the grid."""
    if not ohms > 0 or not w > 0 or math.isinf(ohms):
        raise GeometryError(f"rppd of {ohms} ohm and w = {w} um has no length")
    # The value is linear in the length: heads at l = 0, a square's worth per w
    heads = rppd_ohms(w, 0.0, corner=corner)
    per_um = rppd_ohms(w, 1.0, corner=corner) - heads
    if ohms <= heads:
        raise GeometryError(f"{ohms:g} ohm is less than the heads of a {w:g} um rppd")
    return tech.snap((ohms - heads) / per_um)


def cmim_farads(w, l, units=1, corner="typ"):
    """Area and perimeter capacitance of units of w by l um."""
    return nominal_capacitance(dict(w=w, l=l, rows=units), corner, TNOM)


# ------------------------------------------------------------------------------
# Geometry for a value
# ------------------------------------------------------------------------------

def ballast_candidates(ohms, corner="typ"):
    """(w, l) of one rppd that gives the value, narrowest first."""
    found = []
    for w in WIDTHS:
        try:
            l = rppd_length(ohms, w, corner)
        except GeometryError:
            continue
        if BALLAST_L[0] <= l <= BALLAST_L[1]:
            found.append(dict(w=w, l=l))
    if not found:
        raise GeometryError(f"no single rppd in range gives {ohms:g} ohm")
    return found


def resistor_candidates(ohms, corner="typ"):
    """(w, l, series, parallel) that give the value: fewest segments first,
    so that the body and not the heads sets the value, then the narrowest."""
    if not ohms > 0 or math.isinf(ohms):
        raise GeometryError(f"resistance {ohms!r} is not a positive number")
    found = []
    for parallel in range(1, MAX_CHAINS + 1):
        for series in range(1, MAX_SERIES + 1):
            segment = ohms * parallel / series
            for w in WIDTHS:
                try:
                    l = rppd_length(segment, w, corner)
                except GeometryError:
                    continue
                if SEGMENT_L[0] <= l <= SEGMENT_L[1]:
                    found.append((series * parallel, w, l, series, parallel))
    if not found:
        raise GeometryError(f"no rppd geometry in range gives {ohms:g} ohm")
    found.sort()
    return [dict(w=w, l=l, series=s, parallel=p) for _, w, l, s, p in found]


def capacitor_geometry(farads, corner="typ"):
    """Square units of equal side, as few as MIM.g allows."""
    if not farads > 0 or math.isinf(farads):
        raise GeometryError(f"capacitance {farads!r} is not a positive number")
    largest = cmim_farads(MIM_SIDE[1], MIM_SIDE[1], 1, corner)
    units = math.ceil(farads / largest)
    # A unit of side s holds area s^2 + perimeter s, read off two sides
    one, two = cmim_farads(1.0, 1.0, 1, corner), cmim_farads(2.0, 2.0, 1, corner)
    area = (two - 2 * one) / 2
    perimeter = one - area
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * farads / units)) \
        / (2 * area)
    side = tech.snap(side)
    if side < MIM_SIDE[0]:
        raise GeometryError(f"{farads:g} F is under one {MIM_SIDE[0]:g} um unit")
    return dict(w=side, l=side, rows=units)
