# ==============================================================================
# test_tech.py : kit discovery and its failures
# ==============================================================================

import os
import subprocess
import sys

import pytest

from kemlay import tech


def test_unknown_kit_is_refused():
    with pytest.raises(tech.KitError, match="unknown kit 'nokit'"):
        tech.kit_root("nokit")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT is not set"):
        tech.kit_root()


def test_pdk_root_without_the_kit_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="holds no KLayout technology"):
        tech.kit_root()


def test_layers_and_rules_come_from_the_kit():
    assert tech.layer("Metal1") == (8, 0)
    assert tech.layer("Metal3.text") == (30, 25)
    assert tech.rule("Cnt_b") == pytest.approx(0.18)
    assert tech.rule("LU_b") == pytest.approx(20.0)


def test_unknown_layer_and_rule_fail():
    with pytest.raises(tech.KitError):
        tech.layer("Metal9")
    with pytest.raises(tech.KitError):
        tech.rule("NoSuchRule")


def test_pcell_library_loads():
    library = tech.pcell_library()
    names = library.layout().pcell_names()
    for pcell in ("npn13G2", "nmos", "rppd"):
        assert pcell in names


def test_pcell_library_loads_beside_another_load(tmp_path):
    """The kit writes every module to one name in the temp folder, so a
    folder on each such name stands for another process's load."""
    modules = tech.klayout_root() / "python" / "sg13g2_pycell_lib" / "ihp"
    for module in modules.glob("*.py"):
        (tmp_path / f"{module.stem}_pre.py").mkdir()
    load = "from kemlay import tech; print(len(tech.pcell_library().layout().pcell_names()))"
    result = subprocess.run([sys.executable, "-c", load], capture_output=True,
                            text=True, env=dict(os.environ, TMPDIR=str(tmp_path)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert int(result.stdout.split()[-1]) > 0
    assert all(path.is_dir() for path in tmp_path.iterdir())


def test_model_values_come_from_the_kit():
    assert tech.corner_parameter("cornerRES.lib", "res_wcs", "rsh_rppd") == 286.0
    assert tech.model_value("resistors_mod.lib", ".subckt rppd", "tc1") \
        == pytest.approx(170e-6)


@pytest.mark.parametrize("text", ["__import__('os')", "1.5e-15 + x", ""])
def test_garbled_model_value_fails(text):
    with pytest.raises(tech.KitError):
        tech.arithmetic(text)


def test_missing_model_value_fails():
    with pytest.raises(tech.KitError):
        tech.corner_parameter("cornerRES.lib", "res_nokit", "rsh_rppd")
    with pytest.raises(tech.KitError):
        tech.model_value("resistors_mod.lib", ".subckt rppd", "nosuchname")


def test_deck_rules_come_from_the_kit():
    assert tech.deck_rule("Mim_gR") == pytest.approx(174800.0)
    with pytest.raises(tech.KitError):
        tech.deck_rule("NoSuchRule")


@pytest.mark.parametrize("value, down, up", [
    (1.0025, 1.0, 1.005), (0.0, 0.0, 0.0), (-0.0025, -0.005, 0.0),
    (2.686, 2.685, 2.69)])
def test_grid_rounding(value, down, up):
    assert tech.snap_down(value) == pytest.approx(down)
    assert tech.snap_up(value) == pytest.approx(up)
    assert tech.on_grid(tech.snap(value))
    assert abs(tech.snap(value) - value) <= tech.grid() / 2 + 1e-9
