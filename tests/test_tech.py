# ==============================================================================
# test_tech.py : kit discovery and its failures
# ==============================================================================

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
