import math
import subprocess
import sys
from pathlib import Path

import pytest

from cases import sg13g2_rules_cases as cases
from tandemcells import table
from tandemcells.checks.sg13g2_rules import check, worst
from tandemcells.cli import generate, write
from tandemcells.kits import get_kit

ROOT = Path(__file__).resolve().parent.parent
KIT = get_kit("sg13g2")
STEP = KIT.grid

# metal and the group of its wide-line rule
RULES = [("Metal1", "metal1.wide"), ("Metal1", "metal1.very_wide")]
RULES += [(metal, group) for group in ("metaln.wide", "metaln.very_wide") for metal in ("Metal2", "Metal3", "Metal4", "Metal5")]
RULES += [("TopMetal2", "topmetal2.wide")]

# one dimension moved off the failing case, in grid steps from its limit
VARIANTS = [
    ("past", None, 0, False),
    ("space_at_limit", "space", 0, True),
    ("space_inside", "space", 1, True),
    ("width_at_limit", "width", 0, True),
    ("width_inside", "width", -1, True),
    ("run_at_limit", "run", 0, True),
    ("run_inside", "run", -1, True),
]


def place(point):
    return f"({point[0]:g}, {point[1]:g}) um"


@pytest.mark.parametrize("variant, moved, steps, passes", VARIANTS, ids=[row[0] for row in VARIANTS])
@pytest.mark.parametrize("metal, group", RULES, ids=[f"{metal}-{group}" for metal, group in RULES])
def test_wide_metal_spacing_limits(tmp_path, metal, group, variant, moved, steps, passes):
    limits = {what: KIT.rule(f"{group}_{what}") for what in ("space", "width", "run")}
    sizes = {"space": limits["space"] - STEP, "width": limits["width"] + STEP, "run": limits["run"] + STEP}
    if moved:
        sizes[moved] = limits[moved] + steps * STEP
    gds, gap = cases.spacing(tmp_path, metal, sizes["width"], sizes["space"], sizes["run"])
    result = check(gds)
    assert result.ok == passes, result.lines
    if passes:
        return
    (violation,) = result.violations
    assert (violation.rule, violation.layer) == (KIT.rule_name(f"{group}_space"), metal)
    assert violation.value == pytest.approx(sizes["space"], abs=1e-9)
    assert violation.place == pytest.approx(gap, abs=1e-9)
    assert f"beside a {sizes['width']:.3f} um wide line over a {sizes['run']:.3f} um run" in violation.text


@pytest.mark.parametrize("flip", [False, True], ids=["wide_left", "wide_right"])
def test_wide_line_on_either_side(tmp_path, flip):
    gds, gap = cases.spacing(tmp_path, "Metal1", 0.305, 0.215, 1.05, flip)
    result = check(gds)
    assert not result.ok
    (violation,) = result.violations
    assert violation.place == pytest.approx(gap)
    assert f"M1.e Metal1 space 0.215 um at {place(gap)}, under 0.22 um beside a 0.305 um wide line" in violation.text


@pytest.mark.parametrize("tighter", ["left", "right"])
def test_two_spaces_name_the_worst(tmp_path, tighter):
    gds, tight, loose = cases.two_spaces(tmp_path, tighter)
    result = check(gds)
    assert not result.ok
    assert sorted(violation.value for violation in result.violations) == pytest.approx([0.2, 0.21])
    (named,) = worst(result.violations)
    assert named.place == pytest.approx(tight)
    assert result.lines[-1].endswith(f"2 violations; worst M1.e Metal1 0.200 um at {place(tight)}")
    assert any(place(loose) in line and "space 0.210 um" in line for line in result.lines)


def test_two_wide_lines_are_reported_once(tmp_path):
    result = check(cases.both_wide(tmp_path))
    assert not result.ok
    (violation,) = result.violations
    assert violation.value == pytest.approx(0.215)


def test_notch_beside_wide_part_fails(tmp_path):
    result = check(cases.notch(tmp_path))
    assert not result.ok
    (violation,) = result.violations
    assert "space 0.215 um" in violation.text and "over a 1.800 um run" in violation.text


# the N+ area is the tie moved by (dx, dy), so hypot gives 19.99, 20 and 20.01 um straight and diagonally
# a straight move puts the whole far edge at that distance, and the report names its middle
@pytest.mark.parametrize("dx, dy, passes", [
    (19.99, 0.0, True), (20.0, 0.0, True), (20.01, 0.0, False),
    (11.994, 15.992, True), (12.0, 16.0, True), (12.006, 16.008, False),
])
def test_latchup_limit(tmp_path, dx, dy, passes):
    gds, corner = cases.reach(tmp_path, dx, dy)
    result = check(gds)
    assert result.ok == passes, result.lines
    assert result.largest == pytest.approx(math.hypot(dx, dy), abs=0.002)
    if not passes:
        (violation,) = result.violations
        assert violation.rule == "LU.b"
        farthest = corner if dy else (corner[0], 0.5)
        assert violation.place == pytest.approx(farthest, abs=0.002)


def test_latchup_distance_by_hand(tmp_path):
    # the tie's upper right corner is at (1, 1) and the N+ area's far corner at (10.6, 13.8)
    # d = sqrt(9.6^2 + 12.8^2) = sqrt(92.16 + 163.84) = sqrt(256) = 16 um
    # Manhattan would give 22.4 um and fail, the square metric 12.8 um
    result = check(cases.reach(tmp_path, 9.6, 12.8)[0])
    assert result.ok, result.lines
    assert result.largest == pytest.approx(16.0, abs=0.002)
    assert "LU.b largest distance 16.000 um" in result.lines[0]


@pytest.mark.parametrize("farther", ["left", "right"])
def test_two_far_areas_name_the_worst(tmp_path, farther):
    gds, far, near = cases.two_far(tmp_path, farther)
    result = check(gds)
    assert not result.ok
    assert sorted(violation.value for violation in result.violations) == pytest.approx([20.5, 21.0], abs=0.002)
    (named,) = worst(result.violations)
    assert named.place == pytest.approx(far, abs=0.002)
    assert "2 violations; worst LU.b Activ 21.000 um" in result.lines[-1]
    assert any("20.500 um" in line for line in result.lines[:-1])


def test_far_end_of_long_ndiff_fails(tmp_path):
    result = check(cases.long_ndiff(tmp_path))
    assert not result.ok
    (violation,) = result.violations
    assert violation.value == pytest.approx(25.0, abs=0.002)
    assert violation.place == pytest.approx((26.0, 0.5), abs=0.002)


@pytest.mark.parametrize("kind", ["gated", "well"])
def test_p_active_that_is_no_tie(tmp_path, kind):
    result = check(cases.false_tie(tmp_path, kind))
    assert not result.ok
    assert "LU.b N+ active at (6.5, 0.5) um and no substrate tie in the cell" in result.lines[0]


def test_ndiff_in_nwell_is_not_judged(tmp_path):
    result = check(cases.ndiff_in_nwell(tmp_path))
    assert result.ok, result.lines
    assert result.largest == pytest.approx(6.0, abs=0.002)


def sky130_cell(folder):
    kit = get_kit("sky130")
    write(kit, "ring_s", generate(kit, "ring_s", table.read(kit)["ring_s"]), folder)
    return folder / "ring_s.gds"


@pytest.mark.parametrize("case, reason", [
    (lambda folder: folder / "absent.gds", "no GDS file"),
    (cases.unreadable, "is not a readable GDS"),
    (cases.truncated, "is not a readable GDS"),
    (cases.no_cell, "holds no cell"),
    (cases.empty, "holds no shapes on the layers the rules measure"),
    (cases.implants_only, "holds no shapes on the layers the rules measure"),
    (sky130_cell, "holds no shapes on the layers the rules measure"),
    (cases.two_tops, "has 2 top cells (first, second)"),
    (cases.coarse, "is drawn in 0.005 um units"),
], ids=["missing", "unreadable", "truncated", "no_cell", "empty", "implants_only", "sky130", "two_tops", "coarse"])
def test_check_that_cannot_run_fails(tmp_path, case, reason):
    result = check(case(tmp_path))
    assert not result.ok
    (line,) = result.lines
    assert reason in line
    assert result.violations == [] and result.largest is None


def rules(*args):
    return subprocess.run([sys.executable, "-m", "tandemcells.checks.sg13g2_rules", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line(tmp_path):
    good = cases.reach(tmp_path, 5.0, 0.0)[0]
    bad = cases.spacing(tmp_path, "Metal2", 0.395, 0.235, 1.005)[0]
    run = rules(good, cases.ndiff_in_nwell(tmp_path))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith(f"sg13g2_rules: pass {good}: LU.b largest distance 5.000 um")

    run = rules(good, bad)
    assert run.returncode == 1
    assert run.stdout.startswith(f"sg13g2_rules: pass {good}:")
    assert run.stderr.splitlines() == [
        f"sg13g2_rules: FAIL {bad}: Mn.e Metal2 space 0.235 um at (0.1175, 0.5025) um, under 0.24 um "
        "beside a 0.395 um wide line over a 1.005 um run",
        f"sg13g2_rules: FAIL {bad}: 1 violation; worst Mn.e Metal2 0.235 um at (0.1175, 0.5025) um",
    ]

    assert rules(good, tmp_path / "absent.gds").returncode == 1
    assert rules().returncode == 2


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    run = subprocess.run([sys.executable, "-m", "tandemcells", "build", "--kit", "sg13g2", "--out", str(folder)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return folder / "gds" / "sg13g2"


@pytest.mark.parametrize("name", list(table.read("sg13g2")))
def test_built_cells_pass(built, name):
    result = check(built / f"{name}.gds")
    assert result.ok, result.lines
    assert result.largest is None or 0 < result.largest < KIT.rule("latchup.ndiff_to_ptap")
