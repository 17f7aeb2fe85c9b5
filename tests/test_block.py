import klayout.db as db
import pytest

from tandemcells import cli
from tandemcells.block import assemble
from tandemcells.draw import ParameterError
from tandemcells.kits import get_kit

ROOT = cli.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KITS = ("sky130", "sg13g2")


def stage(kit):
    folder = ROOT / "blocks" / "stage" / kit
    return folder / "stage.spice", folder / "floorplan.toml"


def labels(made, kit, role):
    layer = made.layout.find_layer(*get_kit(kit).layer(f"{role}.label"))
    return sorted(shape.text.string for shape in made.cell.shapes(layer).each(db.Shapes.STexts))


# the stage on both kits
@pytest.mark.parametrize("kit", KITS)
def test_stage_labels_every_pin(kit):
    made = assemble(kit, *stage(kit))
    metals = get_kit(kit).ring["metals"]
    assert labels(made, kit, "pin") == ["in", "out"]
    assert labels(made, kit, metals[-1]) == ["vdd", "vss"]
    assert made.ports == ["in", "out", "vdd", "vss"]


@pytest.mark.parametrize("kit", KITS)
def test_stage_routes_the_diode_in_the_channel(kit):
    made = assemble(kit, *stage(kit))
    ((rows, plan),) = made.plans
    assert rows == (1, 2)
    assert set(plan.wire_length) == {"out"}
    # the load's drain and gate above, the input device's drain below
    sides = sorted(side for net, side, _ in plan.pins if net == "out")
    assert sides == ["bottom", "top", "top"]
    assert len({x for net, side, x in plan.pins if side == "top"}) == 2


def test_stage_cells_keep_their_own_names_apart_from_the_schematic():
    made = assemble("sky130", *stage("sky130"))
    names = {cell.name for cell in made.layout.each_cell()}
    assert "stage_n" not in names and "stage_p" not in names
    assert {"stage_stage_n_s", "stage_stage_p_s"} <= names


def test_mirrored_rows_route_too():
    schematic, _ = stage("sky130")
    made = assemble("sky130", schematic, CASES / "block_mirrored.toml")
    assert set(made.plans[0][1].wire_length) == {"out"}


def test_command_writes_the_gds(tmp_path, capsys):
    assert cli.main(["block", "--kit", "sky130", "--out", str(tmp_path), "stage"]) == 0
    assert (tmp_path / "gds" / "sky130" / "stage.gds").is_file()
    assert "stage on sky130" in capsys.readouterr().out


# refusals, each one line and no GDS
REFUSED = [
    ("block_no_strap.spice", None, "ties pin d of stage_n to vss, and the table marks no strap on d (DR-1)"),
    ("block_wrong_rail.spice", None, "a strap reaches only the vss ring of stage_n"),
    ("block_unknown_cell.spice", None, "unknown cell stage_q"),
    ("block_dangling.spice", None, "net loose meets pin g of Xn alone and is no block pin"),
    ("block_net_count.spice", None, "Xn gives 3 nets, cell stage_n has 4 ports"),
    ("block_cycle.spice", None, "constrain each other in a cycle that no dogleg column breaks"),
    (None, "block_missing_row.toml", "no row holds Xp"),
    (None, "block_twice.toml", "Xn is named twice, in rows 1 and 2"),
    (None, "block_stranger.toml", "row 2 names Xq, which the schematic does not hold"),
    (None, "block_garbled.toml", "is not valid TOML"),
    (None, "block_unknown_key.toml", "unknown key spacing"),
    (None, "block_orientation.toml", "orientation 'R90'"),
    (None, "block_none.toml", "no floorplan"),
    (None, "block_empty_rail.toml", "each [[rail]] gives instances = [names] alone"),
    (None, "block_rail_apart.toml", "Xn, Xp share a rail segment, so they must stand side by side in one row"),
    ("block_resistor.spice", "block_resistor.toml", "res_s: a resarray cell reports no guard ring"),
]


@pytest.mark.parametrize("schematic, floorplan, message", REFUSED)
def test_refusals(tmp_path, capsys, schematic, floorplan, message):
    real_schematic, real_floorplan = stage("sky130")
    argv = ["block", "--kit", "sky130", "--out", str(tmp_path),
            "--schematic", str(CASES / schematic if schematic else real_schematic),
            "--floorplan", str(CASES / floorplan if floorplan else real_floorplan), "stage"]
    assert cli.main(argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert message in captured.err
    assert not (tmp_path / "gds").exists()


def test_unknown_kit():
    with pytest.raises(Exception, match="nokit"):
        assemble("nokit", *stage("sky130"))


def test_a_missing_schematic_fails(tmp_path):
    _, floorplan = stage("sky130")
    with pytest.raises(ParameterError, match="no schematic"):
        assemble("sky130", tmp_path / "none.spice", floorplan)


def test_two_cells_in_a_row_share_their_ring_band():
    made = assemble("sky130", CASES / "block_two_in_a_row.spice", CASES / "block_two_in_a_row.toml")
    ((_, plan),) = made.plans
    assert set(plan.wire_length) == {"in", "out"}
    # one variant for both instances, placed twice
    instances = [item for item in made.cell.each_inst()]
    assert sorted(made.layout.cell(item.cell_index).name for item in instances) == \
        ["stage_stage_n_s", "stage_stage_n_s", "stage_stage_p_s"]


def test_nodes_that_a_cell_joins_itself_need_no_route():
    made = assemble("sky130", CASES / "block_stack.spice", CASES / "block_stack.toml")
    ((_, plan),) = made.plans
    assert set(plan.wire_length) == {"out"}


def metal_boxes(made, kit, role):
    layer = made.layout.find_layer(*get_kit(kit).layer(f"{role}.pin" if role.endswith(".pin") else role))
    return [shape.box for shape in made.cell.shapes(layer).each()]


@pytest.mark.parametrize("kit", KITS)
def test_a_net_past_a_row_takes_a_side_column(kit):
    made = assemble(kit, CASES / "block_three_rows.spice", CASES / "block_three_rows.toml")
    (low, lower), (high, upper) = made.plans
    assert (low, high) == ((1, 2), (2, 3))
    assert "out" in lower.wire_length and set(upper.wire_length) == {"out"}

    # out enters both channels in the same column, right of every cell
    right = max(inst.bbox().right for inst in made.cell.each_inst()) * made.layout.dbu
    column = {x for net, side, x in lower.pins if net == "out" and side == "top"}
    assert column == {x for net, side, x in upper.pins if net == "out" and side == "bottom"}
    assert min(column) > right


@pytest.mark.parametrize("kit", KITS)
def test_a_rail_of_two_rows_gets_a_spine_on_its_side(kit):
    made = assemble(kit, CASES / "block_three_rows.spice", CASES / "block_three_rows.toml")
    cells = min(inst.bbox().left for inst in made.cell.each_inst())
    metal = get_kit(kit).ring["metals"][-1]
    assert any(box.left < cells for box in metal_boxes(made, kit, metal))

    loads = assemble(kit, CASES / "block_two_loads.spice", CASES / "block_two_loads.toml")
    cells = max(inst.bbox().right for inst in loads.cell.each_inst())
    assert any(box.right > cells for box in metal_boxes(loads, kit, metal))


def test_a_spine_beside_a_row_of_two_cells():
    made = assemble("sky130", CASES / "block_wide_loads.spice", CASES / "block_wide_loads.toml")
    cells = max(inst.bbox().right for inst in made.cell.each_inst())
    metal = get_kit("sky130").ring["metals"][-1]
    assert any(box.right > cells for box in metal_boxes(made, "sky130", metal))
