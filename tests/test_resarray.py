import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tandemcells import table
from tandemcells.cli import generate
from tandemcells.draw import ParameterError
from tandemcells.kits import KitError, get_kit
from tandemcells.primitives import resarray
from tandemcells.primitives.pair import pattern
from tandemcells.primitives.resarray import chains

ROOT = Path(__file__).resolve().parent.parent
ARRAYS = [(kit, name) for kit in ("sky130", "sg13g2") for name, entry in table.read(kit).items() if entry["primitive"] == "resarray"]
IDS = [f"{kit}-{name}" for kit, name in ARRAYS]


def region(built, kit, role):
    index = built.layout.find_layer(*kit.layer(role))
    return db.Region() if index is None else db.Region(built.cell.begin_shapes_rec(index)).merged()


def built_array(kit, name):
    kit = get_kit(kit)
    entry = table.read(kit.name)[name]
    return kit, entry, generate(kit, name, entry)


def bodies(built, kit):
    return sorted((polygon.bbox() for polygon in region(built, kit, "resistor").each()), key=lambda box: box.left)


@pytest.mark.parametrize("segments, order", [(2, "ab"), (4, "abba"), (8, "abbaabba")])
def test_common_centroid_order(segments, order):
    assert "".join(pattern(segments)) == order


def test_chains_of_eight():
    joins, ends = chains([None, *pattern(8), None])
    assert ends == {"a1": (1, "bottom"), "a2": (8, "bottom"), "b1": (2, "bottom"), "b2": (7, "bottom")}
    assert sorted(joins) == sorted([("top", 1, 4), ("bottom", 4, 5), ("top", 5, 8),
                                    ("top", 2, 3), ("bottom", 3, 6), ("top", 6, 7)])


def test_chains_of_two():
    joins, ends = chains([None, *pattern(2), None])
    assert joins == []
    assert ends == {"a1": (1, "bottom"), "a2": (1, "top"), "b1": (2, "bottom"), "b2": (2, "top")}


@pytest.mark.parametrize("kit, name", ARRAYS, ids=IDS)
def test_equal_segments_in_common_centroid(kit, name):
    kit, entry, built = built_array(kit, name)
    boxes = bodies(built, kit)
    assert len(boxes) == entry["segments"] + 2
    assert {(box.width(), box.height()) for box in boxes} == {(kit.nm(entry["w"]), kit.nm(entry["l"]))}
    if entry["segments"] % 4 == 0:
        owners = pattern(entry["segments"])
        middles = {owner: sum(box.center().x for box, each in zip(boxes[1:-1], owners) if each == owner) for owner in "ab"}
        assert abs(middles["a"] - middles["b"]) < kit.step


@pytest.mark.parametrize("kit, name", ARRAYS, ids=IDS)
def test_pins_on_the_router_grid(kit, name):
    kit, entry, built = built_array(kit, name)
    pitch = kit.nm(kit.routing["branch_pitch"])
    height = built.cell.bbox().height()
    found = {}
    for shape in built.cell.shapes(built.layout.find_layer(*kit.layer("pin.label"))).each(db.Shapes.STexts):
        found.setdefault(shape.text.string, []).append((shape.text.x, shape.text.y))
    assert sorted(found) == ["a1", "a2", "b1", "b2"]
    for places in found.values():
        assert len(places) == 2 and places[0][0] == places[1][0] and places[0][0] % pitch == 0
        assert sorted(y for _, y in places)[0] < height // 10 and sorted(y for _, y in places)[1] > height * 9 // 10
    assert built.pins == (["a1", "b1", "b2", "a2"] if entry["segments"] > 2 else ["a1", "a2", "b1", "b2"]) + ["vss"]


@pytest.mark.parametrize("kit, name", ARRAYS, ids=IDS)
def test_dummies_tied_to_the_ring(kit, name):
    kit, _, built = built_array(kit, name)
    boxes = bodies(built, kit)
    ring = max(region(built, kit, "local").each(), key=lambda polygon: polygon.bbox().area())
    heads = region(built, kit, "contact").interacting(region(built, kit, "poly"))
    assert heads.count() == 2 * len(boxes)
    for polygon in heads.each():
        middle = polygon.bbox().center().x
        dummy = any(box.left <= middle <= box.right for box in (boxes[0], boxes[-1]))
        assert (db.Region(polygon) - db.Region(ring)).is_empty() == dummy


@pytest.mark.parametrize("kit, w, l, words", [
    ("sky130", 0.3, 3.5, "segment width 0.3 um is below the sky130 minimum of 0.35 um for sky130_fd_pr__res_xhigh_po_0p35"),
    ("sky130", 0.69, 3.5, "segment width 0.69 um is above the sky130 maximum of 0.35 um"),
    ("sky130", 0.35, 0.495, "segment length 0.495 um is below the sky130 minimum of 0.5 um"),
    ("sg13g2", 0.495, 19.5, "segment width 0.495 um is below the sg13g2 minimum of 0.5 um for rppd"),
    ("sg13g2", 0.5, 0.495, "segment length 0.495 um is below the sg13g2 minimum of 0.5 um"),
    ("sky130", 0.35, 3.502, "segment length 3.502 um is off the 5 nm grid"),
])
def test_size_refused(kit, w, l, words):
    with pytest.raises(ParameterError, match=words):
        resarray(get_kit(kit), "r", w, l, 4)


@pytest.mark.parametrize("segments", [3, 1, 0, -2, 4.0, True])
def test_segment_count_refused(segments):
    with pytest.raises(ParameterError, match="even number of segments, 2 or more"):
        resarray(get_kit("sky130"), "r", 0.35, 3.5, segments)


def test_unknown_kit_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        resarray(get_kit("nokit"), "r", 0.35, 3.5, 4)


@pytest.mark.parametrize("kit, w, l", [("sky130", 0.35, 0.5), ("sg13g2", 0.5, 0.5), ("sg13g2", 1.0, 2.0)])
def test_smallest_and_wider_segments_build(kit, w, l):
    kit = get_kit(kit)
    built = resarray(kit, "r", w, l, 4)
    assert len(bodies(built, kit)) == 6


def test_build_writes_no_placement(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tandemcells", "build", "--kit", "sg13g2", "--out", str(tmp_path), "res_s"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert [path.name for path in (tmp_path / "gds" / "sg13g2").iterdir()] == ["res_s.gds"]
