import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tandemcells import table
from tandemcells.checks import centroid, rings
from tandemcells.cli import generate, write
from tandemcells.devices.mos import Finger
from tandemcells.draw import ParameterError
from tandemcells.kits import get_kit
from tandemcells.primitives import array, stack
from tandemcells.primitives.array import arrange, orient, spread

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "cells"))

import netlists  # noqa: E402

KIT = get_kit("sky130")
COPIES = {"d": ["ref", "ref", "vss", 2], "t": ["tail", "ref", "vss", 8], "c": ["cmfb", "ref", "vss", 4]}


def cli(*args):
    return subprocess.run([sys.executable, "-m", "tandemcells", *args], cwd=ROOT, capture_output=True, text=True)


def case(kit):
    return table.read(kit, CASES / f"array_{kit}.toml")


def labels(built):
    found = set()
    for layer in built.layout.layer_indexes():
        for shape in built.cell.shapes(layer).each(db.Shapes.STexts):
            found.add(shape.text.string)
    return found


def rows_of(built):
    """Owners along each row from the left, bottom row first, dummies as None."""
    rows = {}
    for owner, (left, bottom, _, _) in built.units:
        rows.setdefault(bottom, []).append((left, owner))
    return [[owner for _, owner in sorted(row)] for _, row in sorted(rows.items())]


def region(built, kit, role):
    index = built.layout.find_layer(*kit.layer(role))
    return db.Region() if index is None else db.Region(built.cell.begin_shapes_rec(index)).merged()


def nets_of(devices):
    return {device: (drain, source) for device, (drain, _, source, _) in devices.items()}


# order of the units
@pytest.mark.parametrize("devices, rows", [
    (COPIES, 1), (COPIES, 2),
    ({"d": ["ref", "ref", "vss", 1], "t": ["tail", "ref", "vss", 4], "c": ["cmfb", "ref", "vss", 8]}, 1),
    ({"a": ["o1", "vc", "x1", 6], "b": ["o2", "vc", "x2", 6], "s": ["vc", "vc", "x3", 3]}, 3),
])
def test_rows_read_the_same_from_both_ends(devices, rows):
    built = array(KIT, "a", "nmos", 4.0, 1.0, devices, rows=rows)
    drawn = rows_of(built)
    assert len(drawn) == rows
    for owners in drawn:
        assert owners == owners[::-1]
        assert owners[0] is None and owners[-1] is None and None not in owners[1:-1]
        assert {device: owners.count(device) for device in devices} == {device: value[3] // rows for device, value in devices.items()}


def test_units_spread_over_the_half_row():
    assert spread({"t": 2, "c": 4}) == ["c", "t", "c", "c", "t", "c"]
    assert spread({"t": 2, "c": 1}) == ["t", "c", "t"]
    assert arrange("a", {"d": 1, "t": 4, "c": 8}, nets_of({"d": ["ref", "ref", "vss", 1], "t": ["tail", "ref", "vss", 4],
                                                        "c": ["cmfb", "ref", "vss", 8]})) == list("ctcctcdctcctc")


# each device's units stand about the middle of the half row, not bunched at one end
@pytest.mark.parametrize("counts", [{"a": 1, "b": 3}, {"a": 2, "b": 4, "c": 8}, {"a": 5, "b": 3, "c": 1}, {"a": 4, "b": 4}])
def test_no_device_bunched(counts):
    half = spread(counts)
    assert sorted(half) == sorted(device for device, count in counts.items() for _ in range(count))
    middle = (len(half) - 1) / 2
    for device in counts:
        places = [index for index, owner in enumerate(half) if owner == device]
        assert abs(sum(places) / len(places) - middle) <= 1, (device, half)
        gaps = [after - before for before, after in zip([-1] + places, places + [len(half)])]
        assert max(gaps) <= math.ceil(len(half) / len(places)) + 1, (device, half)


# the neighbour of the middle unit must break its diffusion on both sides, so the spread is changed by one swap
def test_middle_neighbour_swapped_to_one_that_breaks():
    devices = {"b": ["y", "g", "vss", 2], "a": ["x", "h", "vss", 2], "m": ["x", "g", "vss", 1]}
    assert spread({"b": 1, "a": 1}) == ["b", "a"]
    owners = arrange("a", {"b": 2, "a": 2, "m": 1}, nets_of(devices))
    assert owners == ["a", "b", "m", "b", "a"]
    turns = orient(owners, nets_of(devices), "vss")
    assert turns[1][1] not in ("x", "vss") and turns[3][0] not in ("x", "vss")


def test_middle_without_a_neighbour_that_breaks_refused():
    devices = {"a": ["x", "h", "vss", 2], "m": ["x", "g", "vss", 1]}
    with pytest.raises(ParameterError, match="the middle unit of m has no neighbour"):
        array(KIT, "a", "nmos", 4.0, 2.0, devices)


# diffusion islands, counted by hand
def test_one_island_where_every_junction_agrees():
    devices = {"a": ["x", "g", "vss", 4], "b": ["x", "h", "vss", 2]}
    built = array(KIT, "a", "nmos", 4.0, 2.0, devices, rings=0)
    assert rows_of(built) == [[None, "a", "b", "a", "a", "b", "a", None]]
    assert region(built, KIT, "diff").count() == 1


def test_islands_break_only_between_other_drains():
    # dummy a | b b | a dummy: a faces the dummy with its source, the b units share a source or a drain
    devices = {"a": ["x", "g", "vss", 2], "b": ["y", "g", "vss", 2]}
    built = array(KIT, "a", "nmos", 4.0, 2.0, devices, rings=0)
    assert rows_of(built) == [[None, "a", "b", "b", "a", None]]
    assert region(built, KIT, "diff").count() == 3
    turns = orient(["a", "b", "b", "a"], nets_of(devices), "vss")
    assert turns[0] == ("vss", "x") and turns[3] == ("x", "vss")
    assert turns[1][1] == turns[2][0]


def test_middle_unit_breaks_on_both_sides():
    devices = {"d": ["ref", "ref", "vss", 1], "t": ["tail", "ref", "vss", 2]}
    built = array(KIT, "a", "nmos", 4.0, 2.0, devices, rings=0)
    assert rows_of(built) == [[None, "t", "d", "t", None]]
    # dummy and t share vss; d stands alone
    assert region(built, KIT, "diff").count() == 3


# centroids
def centroid_of(tmp_path, name, built):
    write(KIT, name, built, tmp_path)
    return centroid.check(tmp_path / f"{name}.gds", tmp_path / f"{name}.units.json")


def test_centroid_of_two_rows(tmp_path):
    ok, message, distance = centroid_of(tmp_path, "copies", array(KIT, "copies", "nmos", 4.0, 2.0, COPIES, rows=2))
    assert ok, message
    assert distance == 0
    assert "centroids of c, d, t lie 0.000 nm apart" in message and "(4, 2, 8 units)" in message


def test_centroid_of_one_row_with_a_single_middle_unit(tmp_path):
    devices = {"d": ["ref", "ref", "vss", 1], "t": ["tail", "ref", "vss", 4], "c": ["cmfb", "ref", "vss", 8]}
    built = array(KIT, "single", "nmos", 4.0, 2.0, devices)
    assert rows_of(built)[0][7] == "d"
    ok, message, distance = centroid_of(tmp_path, "single", built)
    assert ok, message
    assert distance == 0


def test_unbalanced_placement_fails(tmp_path):
    # the order of a two-row array with one d and one c swapped, so the row reads differently from each end
    owners = ["t", "c", "t", "d", "t", "t", "c"]
    fingers = [Finger(None, "vss", "vss", "vss")]
    for index, owner in enumerate(owners):
        drain = {"d": "ref", "t": "tail", "c": "cmfb"}[owner]
        fingers.append(Finger(owner, "ref", *((drain, "vss") if index % 2 else ("vss", drain))))
    fingers.append(Finger(None, "vss", "vss", "vss"))
    built = stack.build(KIT, "unbalanced", "nmos", [(4.0, 2.0)] * 2, [fingers, list(fingers)], ["ref", "tail", "cmfb"])
    built.groups = [{"d": 2, "t": 8, "c": 4}]
    ok, message, distance = centroid_of(tmp_path, "unbalanced", built)
    assert not ok
    assert distance > KIT.grid
    assert "centroid: FAIL unbalanced: centroids of" in message


def test_rings_check_passes_on_both_types(tmp_path):
    for kind, devices in (("nmos", COPIES), ("pmos", {"a": ["f1", "vb", "vdd", 2], "b": ["f2", "vb", "vdd", 2]})):
        built = array(KIT, f"ringed_{kind}", kind, 4.0, 2.0, devices)
        write(KIT, f"ringed_{kind}", built, tmp_path)
        ok, message, _ = rings.check(KIT, tmp_path / f"ringed_{kind}.gds")
        assert ok, message


# refusals
@pytest.mark.parametrize("first, second", [("t", "c"), ("c", "t")])
def test_two_odd_counts_refused(first, second):
    devices = {"d": ["ref", "ref", "vss", 2], first: [f"x{first}", "ref", "vss", 3], second: [f"x{second}", "ref", "vss", 5]}
    with pytest.raises(ParameterError, match=rf"devices {first}, {second} have an odd unit count in a row"):
        array(KIT, "a", "nmos", 4.0, 2.0, devices)


def test_one_odd_count_drawn():
    array(KIT, "a", "nmos", 4.0, 2.0, {"d": ["ref", "ref", "vss", 3], "t": ["tail", "ref", "vss", 4]})


@pytest.mark.parametrize("rows, units", [(2, 3), (3, 4)])
def test_units_not_shared_by_rows_refused(rows, units):
    devices = {"d": ["ref", "ref", "vss", rows], "t": ["tail", "ref", "vss", units]}
    with pytest.raises(ParameterError, match=f"device t has {units} units, which {rows} rows can't share evenly"):
        array(KIT, "a", "nmos", 4.0, 2.0, devices, rows=rows)


@pytest.mark.parametrize("devices, rows, rings, words", [
    (COPIES, 0, 1, "rows = 0 is not a count"),
    (COPIES, True, 1, "rows = True is not a count"),
    (COPIES, 1, 2, "no ring or a single ring, not 2"),
    ([["ref", "ref", "vss", 2]], 1, 1, "is not a table of device"),
    ({}, 1, 1, "is not a table of device"),
    ({"d": ["ref", "ref", "vss", 2]}, 1, 1, "two or more devices, the table gives 1"),
    ({"d": ["ref", "ref", "vss", 2], "2t": ["tail", "ref", "vss", 2]}, 1, 1, "device name '2t' is not an identifier"),
    ({"d": ["ref", "ref", "vss", 2], "dummy": ["tail", "ref", "vss", 2]}, 1, 1, "dummy names the units at the row ends"),
    ({"d": ["ref", "ref", "vss", 2], "t": ["tail", "ref", "vss"]}, 1, 1, "device t = .* is not \\[drain, gate, source, units\\]"),
    ({"d": ["ref", "ref", "vss", 2], "t": ["tail", "ref", "vss", 0]}, 1, 1, "is not \\[drain, gate, source, units\\]"),
    ({"d": ["ref", "ref", "vss", 2], "t": ["tail", "ref", "vss", 2.0]}, 1, 1, "is not \\[drain, gate, source, units\\]"),
    ({"d": ["ref", "ref", "vss", 2], "t": ["tail", "", "vss", 2]}, 1, 1, "is not \\[drain, gate, source, units\\]"),
    ({"d": ["ref", "ref", "vss", 2], "t": ["tail", "ref", "vss", 2], "o": ["out", "vss", "vss", 2]}, 1, 1,
     "device o has its gate on the vss rail"),
    ({"d": ["ref", "ref", "vss", 2], "t": ["tail", "vb", "vss", 2], "o": ["out", "vc", "vss", 2]}, 1, 1,
     "takes two gate nets, not 3 \\(ref, vb, vc\\)"),
])
def test_garbled_devices_refused(devices, rows, rings, words):
    with pytest.raises(ParameterError, match=words):
        array(KIT, "a", "nmos", 4.0, 2.0, devices, rows=rows, rings=rings)


def test_netlist_refuses_rows_that_do_not_share():
    entry = table.read("sky130", CASES / "array_rows.toml")["array_rows"]
    with pytest.raises(netlists.TableError, match="device t has 3 units, which 2 rows can't share evenly"):
        netlists.netlist(KIT, "array_rows", entry)


# the two readings of a table entry, on both kits
CELLS = [(kit, name) for kit in ("sky130", "sg13g2") for name in case(kit)]


@pytest.mark.parametrize("kit, name", CELLS, ids=[f"{kit}-{name}" for kit, name in CELLS])
def test_pins_are_the_ports(kit, name):
    entry = case(kit)[name]
    built = generate(get_kit(kit), name, entry)
    ports = netlists.netlist(get_kit(kit), name, entry).splitlines()[1].split()[2:]
    assert labels(built) == set(ports)
    assert set(built.pins) == set(ports)


@pytest.mark.parametrize("name", list(case("sky130")))
def test_same_entry_on_both_kits(name):
    sky130, sg13g2 = (generate(get_kit(kit), name, case(kit)[name]) for kit in ("sky130", "sg13g2"))
    assert labels(sky130) == labels(sg13g2)
    assert rows_of(sky130) == rows_of(sg13g2)
    assert sky130.groups == sg13g2.groups
    for built, kit in ((sky130, get_kit("sky130")), (sg13g2, get_kit("sg13g2"))):
        assert (region(built, kit, "poly") & region(built, kit, "diff")).count() == len(built.units)


def test_build_writes_placement(tmp_path):
    result = cli("build", "--kit", "sg13g2", "--table", str(CASES / "array_sg13g2.toml"), "--out", str(tmp_path), "array_n")
    assert result.returncode == 0, result.stderr
    folder = tmp_path / "gds" / "sg13g2"
    ok, message, _ = centroid.check(folder / "array_n.gds", folder / "array_n.units.json")
    assert ok, message
