# ==============================================================================
# test_netlist.py : netlists agree with the layouts' PCell instances
# ==============================================================================

import re
from collections import Counter

import pytest

from kemlay import netlist
from kemlay.cell import Device
from tests.conftest import ROOT

PCELL_MODEL = {"npn13G2": "npn13G2", "nmos": "sg13_lv_nmos",
               "nmosHV": "sg13_hv_nmos", "rppd": "rppd", "cmim": "cap_cmim"}
SIZE_KEYS   = {"npn13G2": ("Nx",), "nmos": ("w", "l", "ng"),
               "nmosHV": ("w", "l", "ng"), "rppd": ("w", "l"), "cmim": ("w", "l")}


def microns(text):
    """'0.9u', 0.9e-6 or a plain count, as a number in um or a count."""
    text = str(text)
    if text.endswith("u"):
        return round(float(text[:-1]), 4)
    return float(text)


def layout_devices(cell):
    """(model, sizes) of every PCell instance in the cell's top."""
    found = []
    for instance in cell.top.each_inst():
        child = cell.layout.cell(instance.cell_index)
        if not child.is_pcell_variant():
            continue
        pcell = child.pcell_declaration().name()
        params = instance.pcell_parameters_by_name()
        sizes = tuple(microns(params[k]) for k in SIZE_KEYS[pcell])
        found.append((PCELL_MODEL[pcell], sizes))
    return Counter(found)


def netlist_devices(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "Xx":
            continue
        model = next(w for w in words[1:] if "=" not in w and w in PCELL_MODEL.values())
        params = dict(w.split("=") for w in words if "=" in w)
        pcell = next(k for k, v in PCELL_MODEL.items() if v == model)
        found.append((model, tuple(microns(params[k]) for k in SIZE_KEYS[pcell])))
    return Counter(found)


def mos_totals(devices):
    """Total width and fingers of each MOS model and length."""
    totals = Counter()
    for (model, sizes), count in devices.items():
        if model in ("sg13_lv_nmos", "sg13_hv_nmos"):
            w, l, fingers = sizes
            totals[(model, l, "w")] = round(totals[(model, l, "w")] + w * count, 4)
            totals[(model, l, "ng")] += fingers * count
    return totals


def test_every_set_has_its_pcells_in_the_netlist(built):
    """A mirror's run is one PCell and several devices, its units and dummy
    fingers, so there the widths and fingers add up instead."""
    for name, cell in built.items():
        text = netlist.subcircuit(cell)
        if name.startswith("bias_mirror"):
            assert mos_totals(netlist_devices(text)) \
                == mos_totals(layout_devices(cell)), name
        else:
            assert netlist_devices(text) == layout_devices(cell), name


def test_a_missing_finger_breaks_the_mirror_totals():
    one = Counter({("sg13_hv_nmos", (80.0, 1.0, 2.0)): 3,
                   ("sg13_hv_nmos", (40.0, 1.0, 1.0)): 2})
    run = Counter({("sg13_hv_nmos", (320.0, 1.0, 8.0)): 1})
    assert mos_totals(one) == mos_totals(run)
    short = Counter({("sg13_hv_nmos", (80.0, 1.0, 2.0)): 3,
                     ("sg13_hv_nmos", (40.0, 1.0, 1.0)): 1})
    assert mos_totals(short) != mos_totals(run)


def test_committed_netlists_name_their_command(sign_off_sets):
    for name in sign_off_sets:
        text = (ROOT / "netlists" / f"{name}.spice").read_text()
        assert text.startswith("* Written by: kemlay build"), name


def test_no_own_subcircuit_carries_m():
    kit = set(netlist.KIT_MODELS)
    for path in sorted((ROOT / "netlists").glob("*.spice")):
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0][0] not in "Xx":
                continue
            model = [w for w in words[1:] if "=" not in w][-1]
            if model not in kit:
                assert not re.search(r"\bm\s*=", line), f"{path.name}: {line}"


def test_m_on_an_own_subcircuit_is_refused():
    own = Device("X1", "hbt_array_min", ("C", "B", "E", "VSS"), {"m": 2})
    with pytest.raises(ValueError, match="repeat the instance"):
        netlist.device_line(own)
    kit = Device("Q1", "npn13G2", ("C", "B", "E", "VSS"), {"Nx": 2})
    assert netlist.device_line(kit) == "XQ1 C B E VSS npn13G2 Nx=2"
