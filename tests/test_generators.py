import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tandemcells import table
from tandemcells.cli import generate
from tandemcells.draw import ParameterError
from tandemcells.kits import KitError, get_kit
from tandemcells.primitives import pair, ring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = get_kit("sky130")


def cli(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "tandemcells", *args], cwd=cwd, capture_output=True, text=True)


def labels(built):
    found = set()
    for layer in built.layout.layer_indexes():
        for shape in built.cell.shapes(layer).each(db.Shapes.STexts):
            found.add(shape.text.string)
    return found


def ports(kit, name):
    text = (ROOT / "cells" / kit / f"{name}.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".subckt"))
    return set(line.split()[2:])


CELLS = [(kit, name) for kit in ("sky130", "sg13g2") for name in table.read(kit)]


# the layout's pin labels and the schematic's ports are two readings of one table
@pytest.mark.parametrize("kit, name", CELLS, ids=[f"{kit}-{name}" for kit, name in CELLS])
def test_pins_match_schematic(kit, name):
    built = generate(get_kit(kit), name, table.read(kit)[name])
    assert labels(built) == ports(kit, name)


def owners(built):
    counts = {}
    for owner, _ in built.units:
        counts[owner] = counts.get(owner, 0) + 1
    return counts


def gates(built, kit):
    """Gates, or the units that the array's marker layers draw."""
    def region(role):
        index = built.layout.find_layer(*kit.layer(role))
        return db.Region() if index is None else db.Region(built.cell.begin_shapes_rec(index))

    roles = getattr(built, "marker", ["poly", "diff"])
    found = region(roles[0])
    for role in roles[1:]:
        found &= region(role)
    return found.merged().count()


# one call on both kits: the same pins, gates and units of each device of the library's own cells
@pytest.mark.parametrize("name", [name for name, entry in table.read("sky130").items() if "block" not in entry])
def test_same_cell_on_both_kits(name):
    entries = table.read("sky130")[name], table.read("sg13g2")[name]
    sky130, sg13g2 = (generate(get_kit(kit), name, entry) for kit, entry in zip(("sky130", "sg13g2"), entries))
    assert labels(sky130) == labels(sg13g2)
    assert owners(sky130) == owners(sg13g2)
    assert gates(sky130, get_kit("sky130")) == gates(sg13g2, get_kit("sg13g2")) == len(sky130.units)


def test_pair_units_balanced():
    built = pair(KIT, "p", "nmos", 2.0, 0.5, 4)
    owners = [owner for owner, _ in built.units]
    assert owners.count("a") == owners.count("b") == 4
    assert owners.count(None) == 4


def test_narrow_finger_refused():
    with pytest.raises(ParameterError, match=r"finger width 0.3 um is below the sky130 minimum of 0.42 um .*difftap.2"):
        pair(KIT, "p", "nmos", 0.3, 0.5, 2)


def test_sg13g2_narrow_finger_refused():
    with pytest.raises(ParameterError, match=r"finger width 0.1 um is below the sg13g2 minimum of 0.15 um .*Act.a"):
        pair(get_kit("sg13g2"), "p", "nmos", 0.1, 0.5, 2)


# 1.6 um holds the four straps of a pair at the sky130 pitch but not at the sg13g2 one
def test_finger_that_only_sky130_allows():
    pair(KIT, "p", "nmos", 1.6, 0.5, 2)
    with pytest.raises(ParameterError, match="finger width 1.6 um holds 3 straps, and this row needs 4"):
        pair(get_kit("sg13g2"), "p", "nmos", 1.6, 0.5, 2)


def test_short_gate_refused():
    with pytest.raises(ParameterError, match="gate length 0.1 um is below"):
        ring(KIT, "r", "pmos", 2.0, 0.1, 2)


def test_off_grid_refused():
    with pytest.raises(ParameterError, match="off the 5 nm grid"):
        pair(KIT, "p", "nmos", 2.002, 0.5, 2)


@pytest.mark.parametrize("units", [3, 1, 0])
def test_odd_units_refused(units):
    with pytest.raises(ParameterError, match="even number of units"):
        pair(KIT, "p", "nmos", 2.0, 0.5, units)


def test_unknown_kit_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        get_kit("nokit")


def test_row_too_narrow_for_straps():
    with pytest.raises(ParameterError, match="holds 2 straps, and this row needs 4"):
        pair(KIT, "p", "nmos", 0.8, 0.5, 2)


# the command line: one line on stderr, exit 2, nothing written
@pytest.mark.parametrize("args, words", [
    (["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--kit", "sky130", "--table", str(CASES / "narrow_finger.toml")], "below the sky130 minimum"),
    (["--kit", "sky130", "--table", str(CASES / "odd_units.toml")], "even number of units"),
    (["--kit", "sky130", "--table", str(CASES / "one_good_one_bad.toml")], "gate length 0.1 um"),
    (["--kit", "sky130", "--table", str(CASES / "missing.toml")], "no cell table"),
    (["--kit", "sky130", "--table", str(CASES / "tie_without_strap.toml")], "pin da has no strap"),
    (["--kit", "sky130", "--table", str(CASES / "mirror_cascode_no_l.toml")], "mirror_short: the cascode unit gives no l"),
    (["--kit", "sky130", "--table", str(CASES / "mirror_cascode_text.toml")], "mirror_text: cascode l = '0.5' is not a number"),
    (["--kit", "sky130", "--table", str(CASES / "mirror_cascode_narrow.toml")],
     "mirror_narrow: cascode finger width 0.3 um is below the sky130 minimum of 0.42 um for pmos"),
    (["--kit", "sg13g2", "--table", str(CASES / "sky130_finger_on_sg13g2.toml")], "finger width 1.6 um holds 3 straps"),
    (["--kit", "sg13g2", "--table", str(CASES / "narrow_finger_sg13g2.toml")], "below the sg13g2 minimum of 0.15 um for nmos (Act.a)"),
    (["--kit", "sky130", "--table", str(CASES / "res_narrow.toml")],
     "segment width 0.3 um is below the sky130 minimum of 0.35 um for sky130_fd_pr__res_xhigh_po_0p35"),
    (["--kit", "sky130", "--table", str(CASES / "res_short.toml")], "segment length 0.45 um is below the sky130 minimum of 0.5 um"),
    (["--kit", "sky130", "--table", str(CASES / "res_odd.toml")], "res_odd: a resistor array needs an even number of segments"),
    (["--kit", "sg13g2", "--table", str(CASES / "res_narrow_sg13g2.toml")], "segment width 0.45 um is below the sg13g2 minimum of 0.5 um for rppd"),
    (["--kit", "sg13g2", "--table", str(CASES / "res_short_sg13g2.toml")], "segment length 0.4 um is below the sg13g2 minimum of 0.5 um for rppd"),
    (["--kit", "nokit", "--table", str(CASES / "res_odd.toml")], "unknown kit 'nokit'"),
    (["--kit", "sky130", "--table", str(CASES / "channel_cell_fingers.toml")], "channel_bad: the table gives no above"),
    (["--kit", "sky130", "--table", str(CASES / "cap_small_unit.toml")], "below the sky130 minimum MIM size of 1 um (capm.1)"),
    (["--kit", "sg13g2", "--table", str(CASES / "cap_small_unit_sg13g2.toml")], "below the sg13g2 minimum MIM size of 1.145 um (MIM.f, 1.3 um2)"),
    (["--kit", "sky130", "--table", str(CASES / "cap_odd_units.toml")], "even number of units a side"),
    (["--kit", "nokit", "--table", str(CASES / "cap_nokit.toml")], "unknown kit 'nokit'"),
    (["--kit", "sky130", "--table", str(CASES / "cap_nokit.toml")], "is the table of kit 'nokit', not sky130"),
    (["--kit", "sky130", "--table", str(CASES / "array_odd.toml")], "array_odd: devices d, t have an odd unit count in a row (d 1, t 3)"),
    (["--kit", "sky130", "--table", str(CASES / "array_rows.toml")], "array_rows: device t has 3 units, which 2 rows can't share evenly"),
    (["--kit", "nokit", "--table", str(CASES / "array_nokit.toml")], "unknown kit 'nokit'"),
    (["--kit", "sky130", "--table", str(CASES / "array_nokit.toml")], "is the table of kit 'nokit', not sky130"),
])
def test_build_refuses(tmp_path, args, words):
    result = cli("build", "--out", str(tmp_path / "out"), *args)
    assert result.returncode == 2
    assert words in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").rglob("*"))


def test_build_writes_cells(tmp_path):
    result = cli("build", "--kit", "sky130", "--out", str(tmp_path), "pair_s", "ring_s")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tmp_path / "gds" / "sky130").iterdir()) == [
        "pair_s.gds", "pair_s.units.json", "ring_s.gds", "ring_s.units.json"]
    assert "pair_s" in result.stdout and "area um2" in result.stdout


def test_list_pairs():
    result = cli("list", "--kit", "sky130", "--primitive", "pair")
    assert result.returncode == 0 and result.stdout.split() == ["pair_s", "pair_m", "pair_l", "ota_pair"]


def test_list_unknown_primitive_fails():
    result = cli("list", "--kit", "sky130", "--primitive", "spiral")
    assert result.returncode == 2 and "no cell of primitive spiral" in result.stderr


def test_list_several_primitives():
    result = cli("list", "--kit", "sky130", "--primitive", "pair", "mirror")
    assert result.returncode == 0
    assert result.stdout.split() == ["pair_s", "pair_m", "pair_l", "mirror_s", "mirror_m", "mirror_l", "ota_pair"]


# a primitive of the library without a cell in the table lists nothing; a misspelt one fails
def test_list_primitive_without_cells():
    result = cli("list", "--kit", "sg13g2", "--primitive", "array")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == []


def test_list_several_primitives_one_without_cells():
    result = cli("list", "--kit", "sg13g2", "--primitive", "pair", "array")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["pair_s", "pair_m", "pair_l"]


def test_list_misspelt_primitive_among_others_fails():
    result = cli("list", "--kit", "sky130", "--primitive", "pair", "spiral")
    assert result.returncode == 2 and "no cell of primitive spiral" in result.stderr
    assert result.stdout == ""
