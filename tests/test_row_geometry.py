import klayout.db as db
import pytest

from tandemcells.kits import get_kit
from tandemcells.primitives import array, mirror, pair, ring

# arrays: copies of a diode, tops with a diode of their own in the middle, cascodes over their bias stack
COPIES = {"d": ["ref", "ref", "vss", 2], "t": ["tail", "ref", "vss", 8], "c": ["cmfb", "ref", "vss", 4]}
TOPS = {"a": ["f1", "vbp", "vdd", 4], "b": ["f2", "vbp", "vdd", 8], "s": ["vcp", "vcp", "vdd", 1]}
CASCODES = {"a": ["o1", "vc", "x1", 4], "b": ["o2", "vc", "x2", 4], "s": ["vc", "vc", "x3", 2]}

# shapes past the three table sizes: the shortest gate, long gates, wide and narrow fingers
SKY130 = [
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
    (array, "nmos", 4.0, 2.0, {"devices": COPIES, "rows": 2}),
    (array, "pmos", 2.0, 0.15, {"devices": TOPS}),
    (array, "nmos", 4.0, 0.5, {"devices": CASCODES, "rows": 2, "rings": 0}),
]

# the narrowest fingers that hold the straps on sg13g2, its shortest gate, and off-pitch widths
SG13G2 = [
    (pair, "nmos", 1.8, 0.13, {"units": 2}),
    (pair, "pmos", 1.8, 0.13, {"units": 4}),
    (pair, "nmos", 5.0, 1.0, {"units": 4}),
    (pair, "pmos", 3.0, 0.35, {"units": 6}),
    (ring, "nmos", 1.3, 0.13, {"fingers": 1, "rings": 2}),
    (ring, "pmos", 1.3, 0.2, {"fingers": 3}),
    (ring, "nmos", 8.0, 0.5, {"fingers": 2}),
    (pair, "nmos", 2.005, 0.135, {"units": 2}),
    (mirror, "nmos", 2.3, 0.13, {"ratio": 3, "units": 2, "diode": True}),
    (mirror, "pmos", 2.5, 2.0, {"ratio": 1, "units": 2, "straps": ["s"], "ties": {"s": "vdd"}}),
    (mirror, "nmos", 4.0, 0.5, {"ratio": 2, "units": 4, "straps": ["s"], "ties": {"s": "vss"}, "diode": True}),
    (array, "nmos", 2.0, 1.0, {"devices": COPIES, "rows": 2}),
    (array, "pmos", 2.0, 0.13, {"devices": TOPS}),
    (array, "nmos", 4.0, 0.5, {"devices": CASCODES, "rows": 2, "rings": 0}),
]

VARIANTS = [(get_kit("sky130"), *variant) for variant in SKY130] + [(get_kit("sg13g2"), *variant) for variant in SG13G2]
NAMES = [f"{kit.name}-{primitive.__name__}-{kind}-{w}-{l}" for kit, primitive, kind, w, l, _ in VARIANTS]


def region(built, kit, name):
    if kit.layers.get(name) is None:
        return db.Region()
    index = built.layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(built.cell.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("kit, primitive, kind, w, l, extra", VARIANTS, ids=NAMES)
def test_cuts_enclosed(kit, primitive, kind, w, l, extra):
    built = primitive(kit, "v", kind, w, l, **extra)
    li, met1, met2 = region(built, kit, "local"), region(built, kit, "strap"), region(built, kit, "trunk")
    assert (region(built, kit, "contact") - li).is_empty()
    assert (region(built, kit, "local_cut") - li).is_empty()
    assert (region(built, kit, "local_cut") - met1).is_empty()
    assert (region(built, kit, "strap_cut") - met1).is_empty()
    assert (region(built, kit, "strap_cut") - met2).is_empty()
    assert (region(built, kit, "pin_cut") - region(built, kit, "pin")).is_empty()
    assert (region(built, kit, "pin_cut") - met2).is_empty()


@pytest.mark.parametrize("kit, primitive, kind, w, l, extra", VARIANTS, ids=NAMES)
def test_gates_match_units(kit, primitive, kind, w, l, extra):
    built = primitive(kit, "v", kind, w, l, **extra)
    gates = (region(built, kit, "poly") & region(built, kit, "diff")).merged()
    assert gates.count() == len(built.units)
    for polygon in gates.each():
        box = polygon.bbox()
        assert (box.width(), box.height()) == (kit.nm(l), kit.nm(w))

    # sg13g2 draws no N+ layer, so an NMOS is checked by the P+ it must stay out of
    active = region(built, kit, "diff").interacting(gates)
    device = kit.device(kind)
    if kit.layers.get(device["implant"]) is not None:
        assert (active - region(built, kit, device["implant"])).is_empty()
    assert (active & region(built, kit, device["tie_implant"])).is_empty()


@pytest.mark.parametrize("kit, primitive, kind, w, l, extra", VARIANTS, ids=NAMES)
def test_on_grid(kit, primitive, kind, w, l, extra):
    built = primitive(kit, "v", kind, w, l, **extra)
    flat = built.cell.dup()
    flat.flatten(True)
    for layer in built.layout.layer_indexes():
        for shape in flat.shapes(layer).each(db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths):
            for point in shape.polygon.each_point_hull():
                assert point.x % kit.step == 0 and point.y % kit.step == 0, (built.layout.get_info(layer), point)
