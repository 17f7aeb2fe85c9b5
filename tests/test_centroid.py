import json
import subprocess
import sys
from pathlib import Path

import pytest

from cases import centroid_cases as cases
from tandemcells import table
from tandemcells.checks.centroid import check
from tandemcells.cli import generate, write
from tandemcells.kits import get_kit

ROOT = Path(__file__).resolve().parent.parent
GRID = get_kit("sky130").grid


@pytest.mark.parametrize("case", [cases.abba, cases.ab_over_ba])
def test_common_centroid_passes(tmp_path, case):
    ok, message, distance = check(*case(tmp_path))
    assert ok, message
    assert "centroids of a, b lie 0.000 nm" in message
    assert distance == 0


def test_one_grid_step_off_fails(tmp_path):
    ok, message, distance = check(*cases.moved(tmp_path, 2 * GRID))
    assert not ok
    assert distance == pytest.approx(GRID, abs=1e-9)
    assert "5.000 nm apart" in message


def test_half_grid_step_off_passes(tmp_path):
    ok, message, distance = check(*cases.moved(tmp_path, GRID))
    assert ok, message
    assert distance == pytest.approx(GRID / 2, abs=1e-9)


def test_both_device_orders_fail_alike(tmp_path):
    results = [check(*cases.moved(tmp_path, 2 * GRID, swap=swap)) for swap in (False, True)]
    assert [ok for ok, _, _ in results] == [False, False]
    assert results[0][2] == pytest.approx(results[1][2], abs=1e-12)


def test_unequal_units_fail(tmp_path):
    ok, message, _ = check(*cases.unequal(tmp_path))
    assert not ok
    assert "unit counts (a 3, b 2) off their drawn ratio 1:1" in message


def test_missing_gds_fails(tmp_path):
    _, units_json = cases.abba(tmp_path)
    ok, message, _ = check(tmp_path / "absent.gds", units_json)
    assert not ok
    assert "no GDS file" in message


@pytest.mark.parametrize("fault", ["syntax", "missing_key", "text_box", "unknown_kit"])
def test_garbled_placement_fails(tmp_path, fault):
    ok, message, _ = check(*cases.garbled(tmp_path, fault))
    assert not ok
    assert "\n" not in message


def test_unreadable_gds_and_absent_cell_fail(tmp_path):
    gds, units_json = cases.abba(tmp_path)
    gds.write_text("not a stream file\n")
    assert not check(gds, units_json)[0]

    gds, units_json = cases.ab_over_ba(tmp_path)
    units = json.loads(units_json.read_text())
    units_json.write_text(json.dumps({**units, "cell": "elsewhere"}))
    ok, message, _ = check(gds, units_json)
    assert not ok
    assert "no cell elsewhere" in message


def test_undrawn_unit_fails(tmp_path):
    ok, message, _ = check(*cases.undrawn(tmp_path))
    assert not ok
    assert "have no gate in the GDS, first unit 5 (dummy)" in message


def test_stray_gate_fails(tmp_path):
    ok, message, _ = check(*cases.stray(tmp_path))
    assert not ok
    assert "match no unit" in message


def test_distance_by_hand(tmp_path):
    # A gate 0..0.5 x 0..2: area 1 um2, centroid (0.25, 1.0)
    # B gate 1.2..1.7 x 0.035..2.035: area 1 um2, centroid (1.45, 1.035)
    # d = sqrt(1.2^2 + 0.035^2) = sqrt(1.44 + 0.001225) = sqrt(1.441225) = 1.2005103 um
    ok, _, distance = check(*cases.hand(tmp_path))
    assert not ok
    assert distance == pytest.approx(1.2005103, abs=1e-6)


@pytest.mark.parametrize("shift, code", [(2 * GRID, 1), (GRID, 0)])
def test_command_line(tmp_path, shift, code):
    gds, units_json = cases.moved(tmp_path, shift)
    run = subprocess.run([sys.executable, "-m", "tandemcells.checks.centroid", str(gds), str(units_json)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == code
    assert len((run.stdout + run.stderr).strip().splitlines()) == 1


def test_mirror_ratio_passes(tmp_path):
    ok, message, distance = check(*cases.mirror(tmp_path))
    assert ok, message
    assert distance == 0


def test_mirror_wrong_ratio_fails(tmp_path):
    ok, message, _ = check(*cases.mirror(tmp_path, ratio=3))
    assert not ok
    assert "off their drawn ratio" in message


def test_mirror_without_groups_fails(tmp_path):
    # no groups: every device matched with equal weights, which a 1:2 mirror is not
    gds, units_json = cases.mirror(tmp_path)
    placement = json.loads(units_json.read_text())
    del placement["groups"]
    units_json.write_text(json.dumps(placement))
    ok, message, _ = check(gds, units_json)
    assert not ok


def test_lone_device_must_be_listed(tmp_path):
    ok, message, _ = check(*cases.mirror(tmp_path, diode=True))
    assert not ok
    assert "device x is in no group and not listed as single" in message
    ok, message, _ = check(*cases.mirror(tmp_path, diode=True, single=["x"]))
    assert ok, message


@pytest.mark.parametrize("order", ["ab_first", "ef_first"])
def test_worst_group_reported_in_both_orders(tmp_path, order):
    # e's centroid sits one grid step right of f's, whichever group is listed first
    ok, message, distance = check(*cases.two_groups(tmp_path, order))
    assert not ok
    assert "centroids of e and f" in message
    assert distance == pytest.approx(GRID, abs=1e-9)


@pytest.mark.parametrize("fault", ["zero_weight", "text_weight", "twice", "lone", "unknown", "not_list"])
def test_garbled_groups_fail(tmp_path, fault):
    ok, message, _ = check(*cases.bad_groups(tmp_path, fault))
    assert not ok
    assert "\n" not in message


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("name", ["pair_s", "pair_m", "pair_l", "mirror_s", "mirror_m", "mirror_l"])
def test_built_cells_pass(tmp_path, kit, name):
    kit = get_kit(kit)
    write(kit, name, generate(kit, name, table.read(kit.name)[name]), tmp_path)
    ok, message, distance = check(tmp_path / f"{name}.gds", tmp_path / f"{name}.units.json")
    assert ok, message
    assert distance < kit.grid


def test_mim_checkerboard_passes(tmp_path):
    ok, message, distance = check(*cases.checkerboard(tmp_path))
    assert ok, message
    assert distance == 0
    assert "(2, 2 units)" in message


@pytest.mark.parametrize("swap", [False, True])
def test_mim_unit_off_fails_in_both_orders(tmp_path, swap):
    # the moved unit shifts its device's centroid by half a pitch, 5 um
    ok, message, distance = check(*cases.unit_off(tmp_path, swap))
    assert not ok
    assert distance == pytest.approx(cases.CAP_PITCH / 2, abs=1e-9)
    assert "5000.000 nm apart" in message


@pytest.mark.parametrize("shift, passes", [(2 * GRID, False), (GRID, True)])
def test_mim_grid_step(tmp_path, shift, passes):
    ok, message, distance = check(*cases.mim_moved(tmp_path, shift))
    assert ok is passes, message
    assert distance == pytest.approx(shift / 2, abs=1e-9)


def test_mim_without_marker_finds_no_gates(tmp_path):
    gds, units_json = cases.checkerboard(tmp_path)
    placement = json.loads(units_json.read_text())
    del placement["marker"]
    units_json.write_text(json.dumps(placement))
    ok, message, _ = check(gds, units_json)
    assert not ok
    assert "have no gate in the GDS" in message


def test_mim_missing_unit_fails(tmp_path):
    units = cases.grid(["dddd", "dabd", "dbad", "dddd"])
    ok, message, _ = check(*cases.write_mim(tmp_path, "missing", units, drawn=[box for _, box in units[:-1]]))
    assert not ok
    assert "have no marked unit in the GDS" in message


@pytest.mark.parametrize("fault", ["marker_text", "marker_empty", "marker_unknown", "marker_undrawn", "both_boxes"])
def test_mim_garbled_placement_fails(tmp_path, fault):
    ok, message, _ = check(*cases.mim_garbled(tmp_path, fault))
    assert not ok
    assert "\n" not in message
