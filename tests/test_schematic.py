# ==============================================================================
# test_schematic.py : driver netlist written from sizing.toml
# ==============================================================================

import importlib.util
import re
import tomllib

import pytest

from kemlay import measure
from kemlay.netlist import KIT_MODELS
from tests.conftest import ROOT

SIZING = ROOT / "designs" / "driver" / "sizing.toml"
SCRIPT = ROOT / "designs" / "driver" / "schematic.py"
LIMITS = ROOT / "signoff" / "driver.limits.toml"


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
    tail = schematic.load(SIZING)["tail"]
    # Output units are twice the reference's width, so half as many
    assert counts == {1: tail["stage1_units"] // 2, 2: tail["stage2_units"] // 2,
                      3: tail["bias_units"] // 2}


# ------------------------------------------------------------------------------
# Current rating of the parts
# ------------------------------------------------------------------------------

def test_every_part_meets_its_current_rating(written):
    _, shortfalls = written
    assert shortfalls == []


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

def test_currents_follow_the_units():
    sizing = schematic.load(SIZING)
    tail = dict(sizing["tail"], reference=100e-6, stage1_units=50,
                stage2_units=150, bias_units=2)
    amps = schematic.currents(dict(sizing, tail=tail))
    assert amps["stage1"] == pytest.approx(5.0e-3)
    assert amps["stage2"] == pytest.approx(15.0e-3)
    assert amps["bias"] == pytest.approx(0.2e-3)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("[coupling]", "[couplings]"),
    lambda t: t.replace("load            =", "loads           =", 1),
    lambda t: t.replace("nx              =", "# nx            =", 1),
    lambda t: t + "\n[extra]\nvalue = 1\n",
    lambda t: re.sub(r"^(degeneration *= ).*$", r"\1", t, count=1, flags=re.M),
])
def test_garbled_sizing_is_refused(tmp_path, edit):
    path = tmp_path / "sizing.toml"
    path.write_text(edit(SIZING.read_text()))
    with pytest.raises((schematic.SizingError, ValueError)):
        schematic.load(path)


# ------------------------------------------------------------------------------
# Common-mode network
# ------------------------------------------------------------------------------

def common_parts(farads, ohms):
    return [(label, primitive, nets) for label, _, primitive, _, nets in
            schematic.common_mode({"capacitance": farads, "damper": ohms})]


def test_no_capacitance_is_no_network():
    assert common_parts(0.0, 0.0) == []


def test_a_capacitance_alone_sits_on_the_common_emitter_node():
    assert common_parts(8e-12, 0.0) == [
        ("Xcommon", "capacitor_array", dict(T="tail1", B="VSS", VSS="VSS"))]


def test_a_damper_sits_between_the_node_and_the_capacitor():
    assert common_parts(8e-12, 20.0) == [
        ("Xcommon", "capacitor_array", dict(T="damp", B="VSS", VSS="VSS")),
        ("Xdamper", "resistor_array", dict(A="tail1", B="damp", VSS="VSS"))]


@pytest.mark.parametrize("farads, ohms", [(0.0, 20.0), (-1e-12, 0.0), (8e-12, -1.0)])
def test_a_damper_alone_or_a_negative_value_is_refused(farads, ohms):
    with pytest.raises(schematic.SizingError):
        common_parts(farads, ohms)


# ------------------------------------------------------------------------------
# Reference current shared with the specification
# ------------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        pytest.fail(f"no file {path}")
    except tomllib.TOMLDecodeError as error:
        pytest.fail(f"{path} is garbled: {error}")


def sizing_reference(path):
    tail = read_toml(path).get("tail", {})
    if not isinstance(tail.get("reference"), float):
        pytest.fail(f"{path} gives no number tail.reference")
    return tail["reference"]


def locked_irefs(path):
    corners = read_toml(path).get("corner", [])
    irefs = {c.get("name"): c.get("params", {}).get("iref") for c in corners}
    if not irefs or not all(isinstance(i, float) for i in irefs.values()):
        pytest.fail(f"{path} gives no number iref at every corner: {irefs}")
    return irefs


def test_reference_current_is_the_locked_iref():
    reference = sizing_reference(SIZING)
    for corner, iref in locked_irefs(LIMITS).items():
        assert reference == iref, (corner, reference, iref)


@pytest.mark.parametrize("text", [None, "[tail\nreference = 100e-6\n",
                                  "[tail]\nreference = \"100u\"\n", "[stage1]\n"])
def test_a_missing_or_garbled_sizing_fails(tmp_path, text):
    path = tmp_path / "sizing.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pytest.fail.Exception):
        sizing_reference(path)


@pytest.mark.parametrize("text", [None, "[[corner]\nname = \"tt\"\n",
                                  "[[corner]]\nname = \"tt\"\nparams = { f0 = 2.4e9 }\n",
                                  "kind = \"analog\"\n"])
def test_a_missing_or_garbled_specification_fails(tmp_path, text):
    path = tmp_path / "driver.limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pytest.fail.Exception):
        locked_irefs(path)


def test_a_reference_off_the_locked_iref_is_caught(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(re.sub(r"^reference .*$", "reference       = 101e-6",
                           SIZING.read_text(), count=1, flags=re.M))
    assert sizing_reference(path) != locked_irefs(LIMITS)["tt"]

