import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tandemcells import table
from tandemcells.checks.centroid import check
from tandemcells.cli import generate, write
from tandemcells.draw import ParameterError
from tandemcells.kits import KitError, get_kit
from tandemcells.primitives.caparray import caparray

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))

import netlists  # noqa: E402

KITS = ("sky130", "sg13g2")
SIZES = {"cap_s": 2, "cap_m": 4, "cap_l": 6}
CELLS = [(kit, name) for kit in KITS for name in SIZES]


def region(built, kit, role):
    index = built.layout.find_layer(*kit.layer(role))
    return db.Region() if index is None else db.Region(built.cell.begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module", params=CELLS, ids=[f"{kit}-{name}" for kit, name in CELLS])
def built(request):
    kit, name = get_kit(request.param[0]), request.param[1]
    return kit, name, generate(kit, name, table.read(kit)[name])


def test_table_sizes():
    for kit in KITS:
        cells = {name: entry for name, entry in table.read(kit).items() if entry["primitive"] == "caparray"}
        assert {name: entry["units"] for name, entry in cells.items()} == SIZES


def test_units_in_a_dummy_ring(built):
    kit, name, cell = built
    units = SIZES[name]
    owners = [device for device, _ in cell.units]
    assert owners.count("a") == owners.count("b") == units * units // 2
    assert owners.count(None) == 4 * units + 4
    side = kit.nm(table.read(kit)[name]["unit"])
    boxes = [box for _, box in cell.units]
    assert all(box[2] - box[0] == box[3] - box[1] == side for box in boxes)

    # a regular grid, the dummies on its outer rows and columns
    xs, ys = sorted({box[0] for box in boxes}), sorted({box[1] for box in boxes})
    assert len(xs) == len(ys) == units + 2
    assert len({b - a for a, b in zip(xs, xs[1:])}) == len({b - a for a, b in zip(ys, ys[1:])}) == 1
    for device, box in cell.units:
        outer = box[0] in (xs[0], xs[-1]) or box[1] in (ys[0], ys[-1])
        assert (device is None) == outer

    # the markers in the GDS are exactly the units
    marked = region(cell, kit, "mim")
    assert marked.count() == len(boxes)
    assert {(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in marked.each()} == set(boxes)


def test_pins_on_the_router_grid(built):
    kit, name, cell = built
    pitch = kit.nm(kit.routing["branch_pitch"])
    bounds = cell.cell.bbox()
    label = built_layer(cell, kit, "pin.label")
    pins = db.Region(cell.cell.shapes(built_layer(cell, kit, "pin.pin")))
    metal = region(cell, kit, "pin")
    found = {}
    for shape in cell.cell.shapes(label).each(db.Shapes.STexts):
        x, y = shape.text.x, shape.text.y
        found[shape.text.string] = (x, y)
        assert x % pitch == 0, f"{shape.text.string} at x={x} nm is off the {pitch} nm grid"
        box = next(p.bbox() for p in pins.each() if p.bbox().contains(db.Point(x, y)))
        assert box.bottom == bounds.bottom or box.top == bounds.top
        assert (db.Region(box) - metal).is_empty()
    assert set(found) == {"ta", "ba", "tb", "bb", "vss"}


def built_layer(cell, kit, role):
    return cell.layout.layer(*kit.layer(role))


def test_wiring_off_the_plates(built):
    kit, name, cell = built
    markers = region(cell, kit, "mim")
    assert (region(cell, kit, "mim_feed") & markers).is_empty()

    # every unit sees the same top plate metal over it, whichever device it serves
    top = region(cell, kit, "mim_top")
    areas = {(top & db.Region(db.Box(*box))).area() for device, box in cell.units if device}
    assert len(areas) == 1


def test_dummies_tied(built):
    # each dummy has a tie cut from its top plate metal down to the ring
    kit, name, cell = built
    dummies = db.Region([db.Box(*box) for device, box in cell.units if device is None])
    tops = region(cell, kit, "mim_top").interacting(dummies)
    assert tops.count() == 4 * SIZES[name] + 4
    ties = (region(cell, kit, "mim_tie") - region(cell, kit, "mim")).interacting(tops)
    assert ties.count() == 4 * SIZES[name] + 4
    assert all(ties.interacting(db.Region(top)).count() == 1 for top in tops.each())
    assert (ties - region(cell, kit, "mim_plate")).is_empty()


def test_placement_marks_mim_units(tmp_path, built):
    kit, name, cell = built
    write(kit, name, cell, tmp_path)
    placement = json.loads((tmp_path / f"{name}.units.json").read_text())
    assert placement["marker"] == ["mim"]
    assert placement["groups"] == [{"a": 1, "b": 1}]
    ok, message, distance = check(tmp_path / f"{name}.gds", tmp_path / f"{name}.units.json")
    assert ok, message
    assert distance == 0


@pytest.mark.parametrize("kit, smallest", [("sky130", 1.0), ("sg13g2", 1.145)])
def test_smallest_unit(kit, smallest):
    kit = get_kit(kit)
    caparray(kit, "c", 2, smallest)
    with pytest.raises(ParameterError, match=rf"unit side {smallest - 0.005:g} um is below the {kit.name} minimum MIM size"):
        caparray(kit, "c", 2, round(smallest - 0.005, 3))


@pytest.mark.parametrize("units", [3, 1, 0, True])
def test_no_common_centroid_refused(units):
    with pytest.raises(ParameterError, match="even number of units a side"):
        caparray(get_kit("sky130"), "c", units, 8.0)


def test_off_grid_unit_refused():
    with pytest.raises(ParameterError, match="off the 5 nm grid"):
        caparray(get_kit("sky130"), "c", 2, 8.002)


def test_unknown_kit_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        caparray("nokit", "c", 2, 8.0)


@pytest.mark.parametrize("kit", KITS)
def test_schematic_top_plate_first(kit):
    kit = get_kit(kit)
    lines = netlists.netlist(kit, "cap_m", table.read(kit)["cap_m"]).splitlines()
    assert lines[1] == ".subckt cap_m ta ba tb bb vss"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 16
    assert {tuple(words[1:4]) for words in devices} == {("ta", "ba", kit.mim["model"]), ("tb", "bb", kit.mim["model"])}
    assert not any(" m=" in line for line in lines)


# The kit's area, perimeter and corner terms against its own model: A of cap_s simulated on the
# generated schematic at tt, where no wiring adds to it.
def simulated_a_ff(kit, name, schematic, folder):
    folder.mkdir(parents=True, exist_ok=True)
    models = {"sky130": f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt",
              "sg13g2": f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ"}[kit.name]
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + ("set ngbehavior=hsa\n" if kit.name == "sky130" else ""))
    (folder / "cells.spice").write_text(schematic)
    (folder / "deck.sp").write_text("\n".join([
        f"{name}: A capacitance at tt", models, ".include cells.spice",
        f"xa ta ba 0 0 0 {name}", "vta ta 0 dc 0 ac 1", "vba ba 0 0",
        ".control", "ac lin 1 1meg 1meg", "let aff = abs(imag(i(vba)))/(2*pi*1e6)*1e15",
        f"echo {name}_a_ff = $&aff", ".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    found = re.findall(rf"^{name}_a_ff = (\S+)", run.stdout, re.M)
    assert run.returncode == 0 and found, run.stdout[-2000:] + run.stderr[-2000:]
    return float(found[-1])


@pytest.mark.parametrize("kit", KITS)
def test_unit_coefficients_match_the_model(tmp_path, kit):
    kit = get_kit(kit)
    entry = table.read(kit)["cap_s"]
    measured = simulated_a_ff(kit, "cap_s", netlists.netlist(kit, "cap_s", entry), tmp_path)
    # sky130: 2 x 2.0 x 8.15 x 8.15 = 265.69 fF; sg13g2: 2 x (1.5 x 64 + 0.04 x 32) = 194.56 fF
    hand = 2 * kit.unit_ff(entry["unit"], entry["unit"])
    assert hand == pytest.approx({"sky130": 265.69, "sg13g2": 194.56}[kit.name])
    assert measured == pytest.approx(hand, rel=1e-4)
