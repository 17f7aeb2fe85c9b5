import sys
from pathlib import Path

import klayout.db as db
import pytest

from tandemcells import table
from tandemcells.checks.rings import check
from tandemcells.cli import generate, write
from tandemcells.draw import ParameterError
from tandemcells.kits import get_kit
from tandemcells.primitives import bias

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))
import netlists  # noqa: E402

KITS = ("sky130", "sg13g2")
CELLS = [(kit, name) for kit in KITS for name, entry in table.read(kit).items() if entry["primitive"] == "bias"]
IDS = [f"{kit}-{name}" for kit, name in CELLS]


def built(kit, name):
    return generate(get_kit(kit), name, table.read(kit)[name])


def owners(cell):
    return [owner for owner, _ in cell.units]


def test_both_cells_on_both_kits():
    assert sorted(CELLS) == sorted((kit, name) for kit in KITS for name in ("bias_track", "bias_divider"))


# the diode is a unit of its own, of the copy's shape, and the row ends in dummies
@pytest.mark.parametrize("kit", KITS)
def test_diode_and_copy_are_units_of_one_shape(kit):
    cell = built(kit, "bias_track")
    assert owners(cell) == [None, "d", "c", None]
    sizes = {(box[2] - box[0], box[3] - box[1]) for _, box in cell.units}
    entry = table.read(kit)["bias_track"]
    assert sizes == {(round(entry["l"] * 1000), round(entry["w"] * 1000))}


@pytest.mark.parametrize("kit", KITS)
def test_divider_has_the_copy_alone(kit):
    assert owners(built(kit, "bias_divider")) == [None, "c", None]


@pytest.mark.parametrize("kit", KITS)
def test_peer_keeps_the_tracking_unit_and_array(kit):
    cells = table.read(kit)
    track, divider = cells["bias_track"], cells["bias_divider"]
    assert (track["w"], track["l"], track["resistor"]) == (divider["w"], divider["l"], divider["resistor"])


@pytest.mark.parametrize("kit, name", CELLS, ids=IDS)
def test_pins_on_the_cell_edges(kit, name):
    cell = built(kit, name)
    kit = get_kit(kit)
    box = cell.cell.bbox()
    index = cell.layout.find_layer(*kit.layer("pin.label"))
    edges = {}
    for shape in cell.cell.shapes(index).each(db.Shapes.STexts):
        edges.setdefault(shape.text.string, set()).add("bottom" if shape.text.y < box.center().y else "top")
    assert edges == {"vdd": {"bottom"}, "ref": {"bottom", "top"}, "iout": {"top"}}


# the series bridge sits midway up its array, which is an odd number of grid steps high for some lengths
@pytest.mark.parametrize("kit, name", CELLS, ids=IDS)
def test_every_vertex_on_the_grid(kit, name):
    cell = built(kit, name)
    step = get_kit(kit).step
    off = set()
    for index in cell.layout.layer_indexes():
        shapes = cell.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                off |= {(point.x, point.y) for point in shape.polygon.transformed(shapes.trans()).each_point_hull()
                        if point.x % step or point.y % step}
            shapes.next()
    assert not off


@pytest.mark.parametrize("kit, name", CELLS, ids=IDS)
def test_rings_check_passes(tmp_path, kit, name):
    write(get_kit(kit), name, built(kit, name), tmp_path)
    ok, message, _ = check(kit, tmp_path / f"{name}.gds")
    assert ok, message


@pytest.mark.parametrize("kind, resistor, divider, message", [
    ("pmos", {"w": 0.35, "l": 8.0, "segments": 8}, None, "an NMOS diode fed from vdd, not pmos"),
    ("nmos", {"w": 0.35, "l": 8.0}, None, "resistor is a table of w, l, segments"),
    ("nmos", {"w": 0.35, "l": 8.0, "segments": 8.0}, None, "segments = 8.0 is not a whole number"),
    ("nmos", {"w": 0.35, "l": 8.0, "segments": 8}, {"l": 9.0}, "divider is a table of l, segments"),
])
def test_refusals(kind, resistor, divider, message):
    with pytest.raises(ParameterError, match=message):
        bias(get_kit("sky130"), "b", kind, 2.5, 1.0, resistor, divider)


# schematics
def schematic(kit, name):
    return netlists.netlist(get_kit(kit), name, table.read(kit)[name]).splitlines()


@pytest.mark.parametrize("kit", KITS)
def test_track_schematic_is_a_chain_into_a_diode(kit):
    lines = schematic(kit, "bias_track")
    entry = table.read(kit)["bias_track"]
    chain = [line.split() for line in lines if line.startswith("Xru")]
    assert len(chain) == entry["resistor"]["segments"]
    assert chain[0][1] == "vdd" and chain[-1][2] == "ref"
    assert all(this[2] == after[1] for this, after in zip(chain, chain[1:]))
    diode = next(line.split() for line in lines if line.startswith("Xd "))
    copy = next(line.split() for line in lines if line.startswith("Xc "))
    assert diode[1:3] == ["ref", "ref"] and copy[1:3] == ["iout", "ref"]
    assert diode[5:] == copy[5:]
    assert not any(" m=" in line for line in lines)


@pytest.mark.parametrize("kit", KITS)
def test_divider_schematic_has_no_diode(kit):
    lines = schematic(kit, "bias_divider")
    assert not any(line.startswith("Xd ") for line in lines)
    lower = [line.split() for line in lines if line.startswith("Xrl")]
    assert lower[0][1] == "ref" and lower[-1][2] == "vss"


@pytest.mark.parametrize("change, words", [
    ({"mos": "pmos"}, "an NMOS diode fed from vdd, not pmos"),
    ({"resistor": {"w": 0.35, "l": 6.4, "segments": 7}}, "even number of segments"),
    ({"resistor": None}, "no resistor"),
])
def test_garbled_schematic_entry_fails(change, words):
    entry = {"primitive": "bias", "mos": "nmos", "w": 2.5, "l": 1.0, "resistor": {"w": 0.35, "l": 6.4, "segments": 8}}
    entry.update(change)
    entry = {key: value for key, value in entry.items() if value is not None}
    with pytest.raises(netlists.TableError, match=words):
        netlists.netlist(get_kit("sky130"), "b", entry)
