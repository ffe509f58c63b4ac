# ==============================================================================
# test_cli.py : the kemlay command line
# ==============================================================================

import re
import tomllib

import pytest

from kemlay import cli


def test_cell_writes_layout_and_netlist(tmp_path):
    code = cli.main(["cell", "hbt_array", "devices=2", "nx=2", "ring=pn",
                     "name=pair_of_two", "-o", str(tmp_path)])
    assert code == 0
    assert (tmp_path / "pair_of_two.gds").stat().st_size > 0
    text = (tmp_path / "pair_of_two.spice").read_text()
    assert text.startswith("* Written by: kemlay cell hbt_array devices=2")
    assert ".subckt pair_of_two C B E VSS" in text


def test_default_name_is_the_primitive(tmp_path):
    assert cli.main(["cell", "bias_mirror", "ratios=1:2", "-o", str(tmp_path)]) == 0
    assert (tmp_path / "bias_mirror.gds").exists()


@pytest.mark.parametrize("words", [
    ["cell", "nosuchcell", "-o", "OUT"],
    ["cell", "hbt_array", "nx", "-o", "OUT"],
    ["cell", "hbt_array", "=2", "-o", "OUT"],
    ["cell", "hbt_array", "nx=11", "-o", "OUT"],
    ["cell", "hbt_array", "colour=red", "-o", "OUT"],
])
def test_bad_commands_fail(tmp_path, capsys, words):
    words = [str(tmp_path) if w == "OUT" else w for w in words]
    assert cli.main(words) == 2
    assert capsys.readouterr().err.startswith("kemlay:")
    assert not list(tmp_path.iterdir())


def test_values_are_typed():
    assert cli.parse_pairs(["nx=2", "ballast_w=1.5", "ring=None", "ratios=1:4"]) \
        == {"nx": 2, "ballast_w": 1.5, "ring": None, "ratios": "1:4"}


def test_sets_file_without_primitive_fails(tmp_path):
    path = tmp_path / "sets.toml"
    path.write_text("[lonely]\nnx = 2\n")
    with pytest.raises(ValueError, match="names no primitive"):
        cli.load_sets(path)


# ------------------------------------------------------------------------------
# Sets that name a driver part
# ------------------------------------------------------------------------------

def sets_file(folder, text):
    path = folder / "sets.toml"
    path.write_text(text)
    return path


def sizing_copy(folder, old="", new=""):
    """The sizing file with the first match of the pattern old replaced."""
    text = cli.SIZING.read_text()
    assert re.search(old, text, re.M)
    path = folder / "sizing.toml"
    path.write_text(re.sub(old, new, text, count=1, flags=re.M))
    return path


TAIL = '[tail]\nprimitive = "bias_mirror"\ndriver = "driver_tail"\nring = "pn"\n'


def test_set_takes_its_driver_part_and_keeps_its_own_keys(tmp_path):
    with open(cli.SIZING, "rb") as handle:
        tail = tomllib.load(handle)["tail"]
    params = cli.load_sets(sets_file(tmp_path, TAIL))["tail"]
    ratios = f"1:{tail['stage1_units']}:{tail['stage2_units']}:{tail['bias_units']}"
    assert params == {"primitive": "bias_mirror", "ring": "pn", "ratios": ratios,
                      "device": tail["device"], "w": tail["finger_w"],
                      "output_w": tail["output_finger_w"], "l": tail["l"],
                      "fingers": tail["fingers"], "current": tail["reference"]}


def test_set_takes_the_geometry_the_driver_draws(tmp_path):
    schematic, parts = cli.driver_parts(cli.SIZING)
    _, chosen, _ = schematic.draw("driver_stage1", *parts["driver_stage1"])
    path = sets_file(tmp_path, '[one]\nprimitive = "hbt_array"\n'
                               'driver = "driver_stage1"\n')
    assert cli.load_sets(path)["one"] == dict(chosen, primitive="hbt_array")
    assert {"ballast_w", "ballast_l"} <= set(chosen)


def test_set_follows_the_sizing_file(tmp_path):
    sizing = sizing_copy(tmp_path, r"^stage1_units .*$", "stage1_units    = 60")
    params = cli.load_sets(sets_file(tmp_path, TAIL), sizing)["tail"]
    assert params["ratios"].split(":")[:2] == ["1", "60"]


@pytest.mark.parametrize("text, message", [
    ('[x]\nprimitive = "bias_mirror"\ndriver = "driver_nothing"\n',
     "names driver part 'driver_nothing'"),
    ('[x]\nprimitive = "hbt_array"\ndriver = "driver_tail"\n',
     "driver part driver_tail is a bias_mirror"),
    ('[x]\nprimitive = "hbt_array"\ndriver = "driver_stage1"\nnx = 2\n',
     "gives nx, which driver part driver_stage1 sets"),
])
def test_bad_driver_sets_fail(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        cli.load_sets(sets_file(tmp_path, text))


@pytest.mark.parametrize("old, new, message", [
    (None, None, "No such file"),
    (r"^\[stage2\]", "[stage2", "Expected"),
    (r"^stage2_units .*$", "", r"\[tail\] lacks \['stage2_units'\]"),
])
def test_bad_sizing_fails(tmp_path, old, new, message):
    if old is None:
        sizing = tmp_path / "sizing.toml"
    else:
        sizing = sizing_copy(tmp_path, old, new)
    with pytest.raises(ValueError, match=message):
        cli.load_sets(sets_file(tmp_path, TAIL), sizing)


def test_bad_sizing_fails_the_build(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cli, "SIZING", tmp_path / "sizing.toml")
    code = cli.main(["build", str(sets_file(tmp_path, TAIL)), "-o", str(tmp_path)])
    assert code == 2
    assert "driver sizing" in capsys.readouterr().err
