# ==============================================================================
# test_schematic.py : driver netlist written from sizing.toml
# ==============================================================================

import importlib.util
import re

import pytest

from kemlay import measure
from kemlay.netlist import KIT_MODELS
from tests.conftest import ROOT

SIZING = ROOT / "designs" / "driver" / "sizing.toml"
SCRIPT = ROOT / "designs" / "driver" / "schematic.py"


def load_script():
    spec = importlib.util.spec_from_file_location("driver_schematic", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


schematic = load_script()


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver")
    shortfalls = schematic.build(SIZING, folder, "test")
    return folder, shortfalls


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_netlist_equals_the_committed_one_but_its_header(written):
    folder, _ = written
    body = lambda text: [l for l in text.splitlines() if not l.startswith("*")]
    committed = (ROOT / "netlists" / "driver" / "driver.spice").read_text()
    assert body((folder / "driver.spice").read_text()) == body(committed)


def test_top_has_the_driver_ports(written):
    folder, _ = written
    text = (folder / "driver.spice").read_text()
    assert re.search(r"^\.subckt driver INP INN OUTP OUTN IREF VCC VSS$", text, re.M)


def test_every_element_is_a_kit_device_or_a_kemlay_cell(written):
    folder, _ = written
    cells, top = measure.parse_netlist((folder / "driver.spice").read_text())
    own = set(cells)
    for name, (_, body) in cells.items():
        for words in body:
            assert words[0][0] in "xX", f"{name}: {' '.join(words)} is no instance"
            _, model = measure.instance_parts(words)
            assert model in own or model in {m.lower() for m in KIT_MODELS}
            if model in own:
                assert not any(w.lower().startswith("m=") for w in words)
    assert not top


def test_tails_follow_the_mirror_units(written):
    folder, _ = written
    text = (folder / "driver.spice").read_text()
    counts = {k: len(re.findall(rf"^XMOUT{k}_\d+ ", text, re.M)) for k in (1, 2, 3)}
    # Output units are twice the reference's width, 26, 75 and 1 of them
    assert counts == {1: 26, 2: 75, 3: 1}


# ------------------------------------------------------------------------------
# Current rating of the parts
# ------------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="listed miss current:driver_stage2 of signoff/"
                   "pending: 1.875 mA a device on the 10 collector contacts of an Nx=2 "
                   "npn13G2, rated 1.749 mA at 125 C")
def test_every_part_meets_its_current_rating(written):
    _, shortfalls = written
    assert shortfalls == []


def test_only_the_output_stage_falls_short(written):
    _, shortfalls = written
    assert shortfalls == ["driver_stage2"]


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

def test_currents_follow_the_units():
    amps = schematic.currents(schematic.load(SIZING))
    assert amps["stage1"] == pytest.approx(5.2e-3)
    assert amps["stage2"] == pytest.approx(15.0e-3)
    assert amps["bias"] == pytest.approx(0.2e-3)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("[coupling]", "[couplings]"),
    lambda t: t.replace("load            = 100.5", "loads           = 100.5"),
    lambda t: t.replace("nx              = 2\n", ""),
    lambda t: t + "\n[extra]\nvalue = 1\n",
    lambda t: t.replace("= 9.3", "= "),
])
def test_garbled_sizing_is_refused(tmp_path, edit):
    path = tmp_path / "sizing.toml"
    path.write_text(edit(SIZING.read_text()))
    with pytest.raises((schematic.SizingError, ValueError)):
        schematic.load(path)
