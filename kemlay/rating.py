# ==============================================================================
# rating.py : current limits of the kit, derated to 125 C
# ==============================================================================

import math
import re
from functools import lru_cache

from kemlay import tech

# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------
# Metal and via figures are read from the kit's technology LEF (its
# DCCURRENTDENSITY AVERAGE lines). The SG13G2 Process Specification, section
# 2.15 "Maximum Current Densities", gives the same figures for 11 years at
# 105 C and the contact's. Its section 2.8 "Rppd" gives the resistor's on the
# same basis. Its narrow-line figures (a fixed current below 0.36 um of Metal1
# and 0.3 um of Metal2 to Metal5) are higher than width times density there,
# so width times density alone is the stricter rule and is the one used.

LEF_LAYERS     = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
                  "TopMetal2", "Via1", "Via2", "Via3", "Via4", "TopVia1",
                  "TopVia2")
PROCESS_SPEC   = {
    "Cont":  ("cut",   0.3),     # mA a contact, section 2.15
    "rppd":  ("width", 1.2),     # mA/um, section 2.8
}
DRAWN          = {"Cont": "Cont", "rppd": "PolyRes"}

# ------------------------------------------------------------------------------
# Derating
# ------------------------------------------------------------------------------
# Black's law at equal lifetime, J2 = J1 exp(Ea (1/T2 - 1/T1) / (n k)), from
# J. R. Black, "Electromigration - a brief survey and some recent results",
# IEEE Transactions on Electron Devices, 1969, with Black's current exponent
# n = 2 and Ea = 0.7 eV for grain-boundary diffusion in aluminium. The kit's
# figures hold at 105 C, and the driver runs at 125 C at two corners.

ACTIVATION_EV  = 0.7
EXPONENT       = 2.0
BOLTZMANN_EV   = 8.617333e-5
KIT_TEMP_C     = 105.0
USE_TEMP_C     = 125.0


class RatingError(ValueError):
    pass


def derating(use=USE_TEMP_C, kit=KIT_TEMP_C):
    """Factor on the kit's current figures at the use temperature."""
    t_use, t_kit = use + 273.15, kit + 273.15
    return math.exp(ACTIVATION_EV * (1 / t_use - 1 / t_kit)
                    / (EXPONENT * BOLTZMANN_EV))


# ------------------------------------------------------------------------------
# Technology LEF
# ------------------------------------------------------------------------------

LAYER   = re.compile(r"^\s*LAYER\s+(\S+)\s*$")
TYPE    = re.compile(r"^\s*TYPE\s+(\w+)\s*;")
DENSITY = re.compile(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;")


def parse_lef(text):
    """Layer name to (kind, kit figure) from LEF text, kind 'width' for a
    routing layer (mA/um) and 'cut' for a cut layer (mA a cut)."""
    found, name, kind = {}, None, None
    for line in text.splitlines():
        line = line.split("#")[0]
        match = LAYER.match(line)
        if match:
            name, kind = match.group(1), None
            continue
        if name is None:
            continue
        if line.strip() == f"END {name}":
            name = None
            continue
        match = TYPE.match(line)
        if match:
            kind = {"ROUTING": "width", "CUT": "cut"}.get(match.group(1))
            continue
        match = DENSITY.match(line)
        if match:
            if kind is None:
                raise RatingError(f"LEF layer {name} has a current density "
                                  "but no routing or cut type")
            found[name] = (kind, float(match.group(1)))
    return found


@lru_cache(maxsize=None)
def kit_figures(kit=tech.KIT):
    """Rating key to (kind, figure at 105 C in mA/um or mA a cut)."""
    path = tech.technology_lef(kit)
    if not path.is_file():
        raise RatingError(f"the kit's technology LEF {path} is missing")
    lef = parse_lef(path.read_text(errors="replace"))
    missing = [name for name in LEF_LAYERS if name not in lef]
    if missing:
        raise RatingError(f"{path} gives no current density for "
                          f"{', '.join(missing)}")
    figures = {name: lef[name] for name in LEF_LAYERS}
    figures.update(PROCESS_SPEC)
    return figures


def figure(key):
    """(kind, limit at 125 C) of one rating key, in A/um or A a cut."""
    figures = kit_figures()
    if key not in figures:
        raise RatingError(f"no current rating for layer {key!r}")
    kind, value = figures[key]
    return kind, value * 1e-3 * derating()


def drawn_layer(key):
    figure(key)
    return DRAWN.get(key, key)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
# A current that fills its conductors exactly can come back from a division a
# few parts in 1e16 over. cuts() forgives this much of one cut and the current
# check this much of a rating, so that the check accepts every count that
# cuts() gives.

ROUNDING       = 1e-9     # of one cut, or of a rating


def check_current(current):
    if not isinstance(current, (int, float)) or isinstance(current, bool) \
            or math.isnan(current) or current < 0:
        raise RatingError(f"a current must be a number of amperes at least 0, "
                          f"not {current!r}")
    return float(current)


def width(key, current):
    """Least drawn width in um of one layer for a current in A."""
    kind, limit = figure(key)
    if kind != "width":
        raise RatingError(f"{key} is a cut layer and has no width rating")
    return check_current(current) / limit


def stacked_width(keys, current):
    """Least width of tracks of equal width stacked on several layers."""
    limits = []
    for key in keys:
        kind, limit = figure(key)
        if kind != "width":
            raise RatingError(f"{key} is a cut layer and has no width rating")
        limits.append(limit)
    return check_current(current) / sum(limits)


def cuts(key, current):
    """Least number of cuts of one layer for a current in A."""
    kind, limit = figure(key)
    if kind != "cut":
        raise RatingError(f"{key} is a metal layer and has no cut rating")
    return max(1, math.ceil(check_current(current) / limit - ROUNDING))


def capacity(key, drawn):
    """Current in A that a drawn width in um or a cut count may carry."""
    kind, limit = figure(key)
    return drawn * limit
