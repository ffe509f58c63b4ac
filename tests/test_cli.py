# ==============================================================================
# test_cli.py : the kemlay command line
# ==============================================================================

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
