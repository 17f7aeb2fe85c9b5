import klayout.db as db
import pytest

from tandemcells.kits import get_kit
from tandemcells.primitives import mirror, pair, ring

KIT = get_kit("sky130")

# shapes past the three table sizes: the shortest gate, long gates, wide and narrow fingers
VARIANTS = [
    (pair, "nmos", 1.6, 0.15, {"units": 2}),
    (pair, "pmos", 1.6, 0.15, {"units": 4}),
    (pair, "nmos", 5.0, 1.0, {"units": 4}),
    (pair, "pmos", 3.0, 0.35, {"units": 6}),
    (ring, "nmos", 1.2, 0.15, {"fingers": 1, "rings": 2}),
    (ring, "pmos", 1.2, 0.2, {"fingers": 3}),
    (ring, "nmos", 8.0, 0.5, {"fingers": 2}),
    (pair, "nmos", 2.005, 0.155, {"units": 2}),
    (mirror, "nmos", 2.05, 0.15, {"ratio": 3, "units": 2, "diode": True}),
    (mirror, "pmos", 2.5, 2.0, {"ratio": 1, "units": 2, "straps": ["s"], "ties": {"s": "vdd"}}),
    (mirror, "nmos", 4.0, 0.5, {"ratio": 2, "units": 4, "straps": ["s"], "ties": {"s": "vss"}, "diode": True}),
]


def region(built, name):
    index = built.layout.find_layer(*KIT.layer(name))
    if index is None:
        return db.Region()
    return db.Region(built.cell.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("primitive, kind, w, l, extra", VARIANTS)
def test_cuts_enclosed(primitive, kind, w, l, extra):
    built = primitive(KIT, "v", kind, w, l, **extra)
    li, met1, met2 = region(built, "local"), region(built, "strap"), region(built, "trunk")
    assert (region(built, "contact") - li).is_empty()
    assert (region(built, "local_cut") - li).is_empty()
    assert (region(built, "local_cut") - met1).is_empty()
    assert (region(built, "strap_cut") - met1).is_empty()
    assert (region(built, "strap_cut") - met2).is_empty()


@pytest.mark.parametrize("primitive, kind, w, l, extra", VARIANTS)
def test_gates_match_units(primitive, kind, w, l, extra):
    built = primitive(KIT, "v", kind, w, l, **extra)
    gates = (region(built, "poly") & region(built, "diff")).merged()
    assert gates.count() == len(built.units)
    for polygon in gates.each():
        box = polygon.bbox()
        assert (box.width(), box.height()) == (KIT.nm(l), KIT.nm(w))
    implant = region(built, KIT.device(kind)["implant"])
    assert (region(built, "diff") - implant).is_empty()


@pytest.mark.parametrize("primitive, kind, w, l, extra", VARIANTS)
def test_on_grid(primitive, kind, w, l, extra):
    built = primitive(KIT, "v", kind, w, l, **extra)
    flat = built.cell.dup()
    flat.flatten(True)
    for layer in built.layout.layer_indexes():
        for shape in flat.shapes(layer).each(db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths):
            for point in shape.polygon.each_point_hull():
                assert point.x % KIT.step == 0 and point.y % KIT.step == 0, (built.layout.get_info(layer), point)
