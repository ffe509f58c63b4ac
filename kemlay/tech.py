# ==============================================================================
# tech.py : kit paths, SG13_dev PCells, layers and rules
# ==============================================================================

import json
import math
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

KIT         = "ihp-sg13g2"
LIBRARY     = "SG13_dev"
TECHNOLOGY  = "sg13g2"
DBU         = 0.001


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"unknown kit '{kit}': Kemlay draws only {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds "
                       f"{KIT}")
    path = Path(root) / kit
    if not (path / "libs.tech" / "klayout").is_dir():
        raise KitError(f"{path} holds no KLayout technology of {KIT}")
    return path


def klayout_root(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout"


# ------------------------------------------------------------------------------
# PCell library
# ------------------------------------------------------------------------------

@lru_cache(maxsize=None)
def pcell_library(kit=KIT):
    root = klayout_root(kit)
    for folder in (root / "python",
                   root / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    # The kit writes each PCell module to one fixed name in the temp folder
    # and deletes it after loading, so that processes loading it at once
    # race. Each load gets a folder of its own.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="kemlay_kit_") as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = saved
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitError(f"the kit's PCell library {LIBRARY} did not register")
    return library


# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

@lru_cache(maxsize=None)
def layers(kit=KIT):
    """Layer name such as 'Metal1.pin' to (layer, datatype), from the .lyp."""
    path = klayout_root(kit) / "tech" / f"{TECHNOLOGY}.lyp"
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name   = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(layer), int(datatype))
    if "Metal1.drawing" not in table:
        raise KitError(f"{path} gives no Metal1.drawing layer")
    return table


def layer(name, kit=KIT):
    """'Metal1' means Metal1.drawing; other purposes are named in full."""
    full = name if "." in name else f"{name}.drawing"
    try:
        return layers(kit)[full]
    except KeyError:
        raise KitError(f"the kit has no layer {full}") from None


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

def table(path, key):
    with open(path) as handle:
        return json.load(handle)[key]


def number(values, name, source):
    try:
        return float(values[name])
    except KeyError:
        raise KitError(f"the kit's {source} has no rule {name}") from None


@lru_cache(maxsize=None)
def rules(kit=KIT):
    """Rule values in um, keyed as in the kit's tech file (Cnt_b, M1_a, ...)."""
    return table(klayout_root(kit) / "python" / "sg13g2_pycell_lib"
                 / "sg13g2_tech.json", "techParams")


def rule(name, kit=KIT):
    return number(rules(kit), name, "tech file")


@lru_cache(maxsize=None)
def deck_rules(kit=KIT):
    """Rule values of the kit's KLayout DRC deck, keyed as the deck keys them."""
    return table(klayout_root(kit) / "tech" / "drc" / "rule_decks"
                 / "sg13g2_tech_default.json", "drc_rules")


def deck_rule(name, kit=KIT):
    return number(deck_rules(kit), name, "DRC deck")


def grid(kit=KIT):
    return rule("grid", kit)


def on_grid(value, kit=KIT):
    step = grid(kit)
    return abs(value / step - round(value / step)) < 1e-6


def snap(value, kit=KIT):
    """Nearest grid point, so that a centre or a half width lands on grid."""
    step = grid(kit)
    return round(round(value / step) * step, 6)


def snap_down(value, kit=KIT):
    step = grid(kit)
    return round(math.floor(value / step + 1e-6) * step, 6)


def snap_up(value, kit=KIT):
    step = grid(kit)
    return round(math.ceil(value / step - 1e-6) * step, 6)


# ------------------------------------------------------------------------------
# ngspice models
# ------------------------------------------------------------------------------

ARITHMETIC = re.compile(r"^[0-9eE.+\-*/() ]+$")


def technology_lef(kit=KIT):
    return kit_root(kit) / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def interconnect_typical(kit=KIT):
    """The kit's interconnect technology file of the typical corner."""
    return kit_root(kit) / "libs.tech" / "parasitics" / "itf" / f"{TECHNOLOGY}_typ.itf"


def models_root(kit=KIT):
    return kit_root(kit) / "libs.tech" / "ngspice" / "models"


def arithmetic(text):
    """Value of a plain number or product such as 0.9*1.5E-15."""
    text = text.strip().strip("'\"")
    if not ARITHMETIC.match(text):
        raise KitError(f"cannot read the model value {text!r}")
    return float(eval(text, {"__builtins__": {}}, {}))  # only digits and + - * /


@lru_cache(maxsize=None)
def corner_parameter(library, section, name, kit=KIT):
    """A .param of one .LIB section of a corner library, as a number."""
    path = models_root(kit) / library
    inside = False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".LIB" and len(words) > 1:
            inside = words[1] == section
        elif words[0].upper() == ".ENDL":
            inside = False
        elif inside and words[0].lower() == ".param":
            match = re.match(rf"\s*\.param\s+{re.escape(name)}\s*=\s*(.+)$", line,
                             re.IGNORECASE)
            if match:
                return arithmetic(match.group(1))
    raise KitError(f"{library} gives no {name} in section {section}")


@lru_cache(maxsize=None)
def model_value(library, block, name, kit=KIT):
    """NAME=value inside one '.subckt X' (to its .ends) or one '.model X'
    (with its + lines) of a model library, as a number."""
    lines = (models_root(kit) / library).read_text(errors="replace").splitlines()
    kind, _, title = block.partition(" ")
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:2] == [kind, title]), None)
    if start is None:
        raise KitError(f"{library} has no {block}")
    body = [lines[start]]
    for line in lines[start + 1:]:
        if kind == ".subckt" and line.lower().startswith(".ends"):
            break
        if kind == ".model" and not line.startswith("+"):
            break
        body.append(line)
    text = "\n".join(line.split(";")[0] for line in body)
    match = re.search(rf"(?<![\w.]){re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise KitError(f"{library} gives no {name} in {block}")
    return arithmetic(match.group(1))
