# ==============================================================================
# test_ports.py : ports labelled on metal in the top cell
# ==============================================================================

import klayout.db as db

from kemlay import route, tech


def test_every_port_is_a_text_on_its_metal(built, tmp_path):
    for name, cell in built.items():
        path = cell.write_gds(tmp_path / f"{name}.gds")
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        assert top.name == name
        labels = {}
        for metal in route.METALS:
            text_layer = layout.find_layer(*tech.layer(f"{metal}.text"))
            metal_layer = layout.find_layer(*tech.layer(metal))
            if text_layer is None:
                continue
            shapes = db.Region(top.begin_shapes_rec(metal_layer))
            for shape in top.shapes(text_layer).each():
                if not shape.is_text():
                    continue
                point = shape.text.trans.disp
                on_metal = shapes.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
                assert not on_metal.is_empty(), f"{name}: {shape.text.string} off {metal}"
                labels[shape.text.string] = metal
        assert sorted(labels) == sorted(cell.port_order), name
