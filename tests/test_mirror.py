import klayout.db as db
import pytest

from tandemcells import table
from tandemcells.draw import ParameterError
from tandemcells.kits import get_kit
from tandemcells.primitives import mirror, pair, ring
from tandemcells.primitives.mirror import arrange

KIT = get_kit("sky130")


@pytest.mark.parametrize("ratio, units", [(1, 2), (2, 2), (4, 2), (3, 2), (1, 4), (2, 4), (6, 2)])
def test_order_is_symmetric_and_shares_drains(ratio, units):
    owners, start = arrange({"r": units, "o": ratio * units})
    assert owners == owners[::-1]
    assert owners.count("r") == units and owners.count("o") == ratio * units
    # units alternate, so the junction after unit k is a drain when k is even for start "d", odd for "s"
    for k in range(len(owners) - 1):
        drain = (k % 2 == 0) != (start == "d")
        if drain:
            assert owners[k] == owners[k + 1], (owners, start, k)


def test_no_symmetric_order_refused():
    with pytest.raises(ParameterError, match="no symmetric order"):
        mirror(KIT, "m", "nmos", 2.5, 1.0, ratio=1, units=1)


@pytest.mark.parametrize("ratio", [0, 1.5])
def test_bad_ratio_refused(ratio):
    with pytest.raises(ParameterError, match="ratio is a whole number"):
        mirror(KIT, "m", "nmos", 2.5, 1.0, ratio=ratio)


def test_units_follow_ratio():
    built = mirror(KIT, "m", "nmos", 2.5, 1.0, ratio=4, units=2)
    owners = [owner for owner, _ in built.units]
    assert owners.count("r") == owners.count("rc") == 2
    assert owners.count("o") == owners.count("oc") == 8
    assert built.groups == [{"r": 1, "o": 4}, {"rc": 1, "oc": 4}]


def test_diode_is_one_unit_of_the_array_shape():
    built = mirror(KIT, "m", "nmos", 2.5, 1.0, ratio=2, units=2, diode=True)
    diode = [box for owner, box in built.units if owner == "d"]
    array = {(box[2] - box[0], box[3] - box[1]) for owner, box in built.units if owner == "o"}
    assert len(diode) == 1
    assert {(diode[0][2] - diode[0][0], diode[0][3] - diode[0][1])} == array == {(KIT.nm(1.0), KIT.nm(2.5))}
    assert built.single == ["d"] and "bd" in built.pins
    # the diode stands in the mirror row, not in the cascode row
    mirror_row = {box[1] for owner, box in built.units if owner == "o"}
    assert {diode[0][1]} == mirror_row


def test_cascode_gate_is_its_own_pin():
    built = mirror(KIT, "m", "pmos", 2.5, 1.0, ratio=2)
    assert {"in", "out", "vc", "s", "vdd"} == set(built.pins)


def test_internal_nets_have_no_pin():
    built = mirror(KIT, "m", "nmos", 2.5, 1.0, ratio=1)
    texts = set()
    for layer in built.layout.layer_indexes():
        for shape in built.cell.shapes(layer).each(db.Shapes.STexts):
            texts.add(shape.text.string)
    assert not texts & {"xr", "xo"}


# rail straps
def test_tied_source_becomes_rail():
    built = mirror(KIT, "m", "nmos", 2.5, 1.0, ratio=1, straps=["s"], ties={"s": "vss"})
    assert "s" not in built.pins and "vss" in built.pins


def test_tie_without_strap_refused():
    with pytest.raises(ParameterError, match=r"pin da has no strap, so it can't be tied to vss \(pins with a strap: none\)"):
        pair(KIT, "p", "nmos", 2.0, 0.5, 2, ties={"da": "vss"})


def test_tie_to_the_other_rail_refused():
    with pytest.raises(ParameterError, match="only onto the vss rail"):
        ring(KIT, "r", "nmos", 2.0, 0.5, 2, straps=["s"], ties={"s": "vdd"})


def test_strap_on_unknown_pin_refused():
    with pytest.raises(ParameterError, match="marks a strap on q"):
        ring(KIT, "r", "nmos", 2.0, 0.5, 2, straps=["q"])


@pytest.mark.parametrize("ties, straps", [("vss", ["s"]), ({"s": 0}, ["s"]), ({}, "s")])
def test_garbled_ties_refused(ties, straps):
    with pytest.raises(ParameterError, match="ties =|straps ="):
        ring(KIT, "r", "nmos", 2.0, 0.5, 2, straps=straps, ties=ties)


# cascode unit
def drawn_gates(built, kit=KIT):
    """Gate boxes in the GDS, poly over diffusion."""
    def region(role):
        return db.Region(built.cell.begin_shapes_rec(built.layout.find_layer(*kit.layer(role))))

    boxes = [polygon.bbox() for polygon in (region("poly") & region("diff")).merged().each()]
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


def shapes(built, owners):
    return {(box[2] - box[0], box[3] - box[1]) for owner, box in built.units if owner in owners}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_cascode_row_takes_its_own_unit(kit):
    kit = get_kit(kit)
    built = mirror(kit, "m", "pmos", 2.5, 1.0, ratio=2, diode=True, cascode={"w": 2.3, "l": 0.5})
    assert shapes(built, ("r", "o", "d")) == {(kit.nm(1.0), kit.nm(2.5))}
    assert shapes(built, ("rc", "oc")) == {(kit.nm(0.5), kit.nm(2.3))}
    # every unit is a gate of the GDS, and the cascode row is the upper one
    assert sorted(box for _, box in built.units) == drawn_gates(built, kit)
    assert min(box[1] for owner, box in built.units if owner in ("rc", "oc")) > max(box[3] for owner, box in built.units if owner in ("r", "o"))
    assert built.groups == [{"r": 1, "o": 2}, {"rc": 1, "oc": 2}]


def test_cascode_of_the_mirror_unit_draws_the_plain_mirror():
    plain = mirror(KIT, "m", "pmos", 2.5, 1.0, ratio=2)
    same = mirror(KIT, "m", "pmos", 2.5, 1.0, ratio=2, cascode={"w": 2.5, "l": 1})
    assert plain.units == same.units
    assert drawn_gates(plain) == drawn_gates(same)


@pytest.mark.parametrize("cascode, words", [
    ({"w": 2.5}, "m: the cascode unit gives no l$"),
    ({"w": 2.5, "l": "0.5"}, r"m: cascode l = '0.5' is not a number of um$"),
    ({"w": 2.5, "l": True}, "m: cascode l = True is not a number of um$"),
    ({"w": 0.3, "l": 0.5}, r"m: cascode finger width 0.3 um is below the sky130 minimum of 0.42 um for pmos \(difftap.2\)$"),
    ({"w": 2.5, "l": 0.5, "m": 2}, "m: the cascode unit takes only w and l, not m$"),
    (0.5, "m: cascode = 0.5 is not a table of w and l$"),
])
def test_garbled_cascode_refused(cascode, words):
    with pytest.raises(ParameterError, match=words) as refused:
        mirror(KIT, "m", "pmos", 2.5, 1.0, ratio=2, cascode=cascode)
    assert "\n" not in str(refused.value)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_one_mirror_of_the_table_has_a_shorter_cascode(kit):
    entries = {name: entry for name, entry in table.read(kit).items() if entry["primitive"] == "mirror"}
    own = {name: entry["cascode"] for name, entry in entries.items()
           if "cascode" in entry and (entry["cascode"]["w"], entry["cascode"]["l"]) != (entry["w"], entry["l"])}
    assert list(own) == ["mirror_m"]
    assert own["mirror_m"]["l"] < entries["mirror_m"]["l"]
