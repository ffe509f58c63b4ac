# ==============================================================================
# test_fingerprint.py : per-layer fingerprints of GDS files
# ==============================================================================

import importlib.util

import klayout.db as db
import pytest

from tests.conftest import ROOT

SPEC = importlib.util.spec_from_file_location(
    "fingerprint", ROOT / "designs" / "primitives" / "fingerprint.py")
fingerprint = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fingerprint)


def write(path, boxes, texts=(), array=None):
    """A top cell of boxes on 8/0, labels on 8/25, and an optional array of
    one 0.2 um cut on 19/0 as (columns, rows, pitch)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    metal = layout.layer(8, 0)
    for box in boxes:
        top.shapes(metal).insert(db.DBox(*box))
    for text, x, y in texts:
        top.shapes(layout.layer(8, 25)).insert(db.DText(text, x, y))
    if array:
        columns, rows, pitch = array
        cut = layout.create_cell("cut")
        cut.shapes(layout.layer(19, 0)).insert(db.DBox(0, 0, 0.2, 0.2))
        step = int(round(pitch / layout.dbu))
        top.insert(db.CellInstArray(cut.cell_index(), db.Trans(),
                                    db.Vector(step, 0), db.Vector(0, step),
                                    columns, rows))
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Equal geometry
# ------------------------------------------------------------------------------

def test_split_shapes_print_as_one(tmp_path):
    one = write(tmp_path / "one.gds", [(0, 0, 2, 1)])
    two = write(tmp_path / "two.gds", [(0, 0, 1.2, 1), (0.8, 0, 2, 1)])
    assert fingerprint.layers(one) == fingerprint.layers(two)


def test_array_prints_as_its_flat_cuts(tmp_path):
    flat = [(x * 0.5, y * 0.5, x * 0.5 + 0.2, y * 0.5 + 0.2)
            for x in range(3) for y in range(2)]
    layout = db.Layout()
    top = layout.create_cell("top")
    for box in flat:
        top.shapes(layout.layer(19, 0)).insert(db.DBox(*box))
    layout.write(str(tmp_path / "flat.gds"))
    arrayed = write(tmp_path / "arrayed.gds", [], array=(3, 2, 0.5))
    assert fingerprint.layers(tmp_path / "flat.gds")["19/0"] \
        == fingerprint.layers(arrayed)["19/0"]


# ------------------------------------------------------------------------------
# Changed geometry
# ------------------------------------------------------------------------------

def test_moved_edge_changes_the_print(tmp_path):
    before = write(tmp_path / "before.gds", [(0, 0, 2, 1)])
    after = write(tmp_path / "after.gds", [(0, 0, 2, 1.005)])
    assert fingerprint.layers(before)["8/0"][2] != fingerprint.layers(after)["8/0"][2]


def test_moved_label_changes_the_print(tmp_path):
    before = write(tmp_path / "before.gds", [(0, 0, 2, 1)], [("VSS", 1, 0.5)])
    after = write(tmp_path / "after.gds", [(0, 0, 2, 1)], [("VSS", 1.2, 0.5)])
    assert fingerprint.layers(before)["8/25"] != fingerprint.layers(after)["8/25"]


def test_folder_lists_every_file_and_layer(tmp_path):
    write(tmp_path / "b.gds", [(0, 0, 1, 1)], [("A", 0.5, 0.5)])
    write(tmp_path / "a.gds", [(0, 0, 1, 1)])
    lines = fingerprint.folder(tmp_path)
    assert [line.split()[:2] for line in lines] == [["a", "8/0"], ["b", "8/0"],
                                                    ["b", "8/25"]]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(fingerprint.FingerprintError):
        fingerprint.layers(tmp_path / "none.gds")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(fingerprint.FingerprintError):
        fingerprint.layers(tmp_path / "bad.gds")


def test_empty_folder_fails(tmp_path):
    assert fingerprint.main([str(tmp_path)]) == 2
