import math
import subprocess
import sys
from pathlib import Path

import pytest

from cases import rings_cases as cases
from tandemcells import table
from tandemcells.checks.rings import check, disc
from tandemcells.cli import generate, write
from tandemcells.kits import get_kit

ROOT = Path(__file__).resolve().parent.parent
KIT = get_kit("sky130")
SG13G2 = get_kit("sg13g2")
BUILT = [(kit, name) for kit in ("sky130", "sg13g2")
         for name, entry in table.read(kit).items() if entry["primitive"] in ("ring", "pair", "mirror")]
RESISTORS = [(kit, name) for kit in ("sky130", "sg13g2")
             for name, entry in table.read(kit).items() if entry["primitive"] == "resarray"]


def place(point):
    return f"({point[0]:g}, {point[1]:g}) um"


def test_closed_ring_passes(tmp_path):
    ok, message, distance = check("sky130", cases.nmos_ring(tmp_path))
    assert ok, message
    assert message.startswith("rings: pass nmos_ring: 1 NMOS and 0 PMOS")
    assert 0 < distance < 15


def test_ring_with_one_step_gap_fails(tmp_path):
    ok, message, _ = check("sky130", cases.nmos_ring(tmp_path, gap=KIT.grid))
    assert not ok
    assert "NMOS at (0.75, 1) um lies in no p-tap ring" in message


def test_nmos_in_ntap_ring_fails(tmp_path):
    ok, message, _ = check("sky130", cases.nmos_in_ntap(tmp_path))
    assert not ok
    assert "NMOS at (0.75, 1) um lies in no p-tap ring" in message


def test_pmos_in_ntap_ring_of_its_well_passes(tmp_path):
    ok, message, _ = check("sky130", cases.pmos_ring(tmp_path))
    assert ok, message
    assert "0 NMOS and 1 PMOS" in message


def test_pmos_in_ptap_ring_fails(tmp_path):
    ok, message, _ = check("sky130", cases.pmos_in_ptap(tmp_path))
    assert not ok
    assert "PMOS at (0.75, 1) um lies in no n-tap ring of its well" in message


# the centre of the diff lies half um from the ring; LU.2 asks for less than 15 um
@pytest.mark.parametrize("half, passes", [(15.005, False), (15.0, False), (14.995, True)])
def test_latchup_distance(tmp_path, half, passes):
    ok, message, distance = check("sky130", cases.far(tmp_path, half))
    assert ok == passes, message
    assert distance == pytest.approx(half, abs=0.002)
    if not passes:
        assert "N-diff at (0, 0) um lies 15 um or more from any p-tap (LU.2)" in message


@pytest.mark.parametrize("bare", ["left", "right"])
def test_report_names_the_device_without_ring(tmp_path, bare):
    gds, naked, ringed = cases.two(tmp_path, bare)
    ok, message, _ = check("sky130", gds)
    assert not ok
    assert f"NMOS at {place(naked)} lies in no p-tap ring" in message
    assert place(ringed) not in message
    assert message.count("lies in no") == 1


def test_distance_by_hand(tmp_path):
    # far corner of the plain N-diff: 1.2 um right of and 3.5 um above the ring's outer corner
    # d = sqrt(1.2^2 + 3.5^2) = sqrt(1.44 + 12.25) = sqrt(13.69) = 3.7 um
    # the NMOS in the ring lies at most 1.25 um from it, so the N-diff sets the figure
    ok, message, distance = check("sky130", cases.hand(tmp_path))
    assert ok, message
    assert distance == pytest.approx(3.7, abs=0.002)
    assert "largest tie distance 3.700 um" in message


@pytest.mark.parametrize("radius", [15000, 14999.5, 3700])
def test_disc_lies_within_one_unit_inside_the_circle(radius):
    points = [(point.x, point.y) for point in disc(radius).each_point_hull()]
    assert all(x * x + y * y <= radius * radius for x, y in points)
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        assert abs(x1 * y2 - x2 * y1) / math.hypot(x2 - x1, y2 - y1) > radius - 1


@pytest.mark.parametrize("case, reason", [
    (lambda folder: folder / "absent.gds", "no GDS file"),
    (cases.unreadable, "is not a readable GDS"),
    (cases.empty, "holds no shapes"),
    (cases.gateless, "nothing to judge"),
    (cases.stranger, "shapes on layer 1/0, which kit sky130 does not know"),
    (cases.two_tops, "has 2 top cells (first, second)"),
    (cases.coarse, "is drawn in 0.005 um units"),
])
def test_check_that_cannot_run_fails(tmp_path, case, reason):
    ok, message, distance = check("sky130", case(tmp_path))
    assert not ok
    assert reason in message
    assert "\n" not in message
    assert distance is None


def test_unknown_kit_fails(tmp_path):
    ok, message, _ = check("nokit", cases.nmos_ring(tmp_path))
    assert not ok
    assert "unknown kit 'nokit'" in message


def rings(*args):
    return subprocess.run([sys.executable, "-m", "tandemcells.checks.rings", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line(tmp_path):
    good, bad = cases.nmos_ring(tmp_path), cases.pmos_in_ptap(tmp_path)
    run = rings("sky130", good, cases.pmos_ring(tmp_path))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("rings: pass nmos_ring:") and lines[1].startswith("rings: pass pmos_ring:")

    run = rings("sky130", good, bad)
    assert run.returncode == 1
    assert run.stdout.startswith("rings: pass nmos_ring:")
    assert run.stderr.startswith("rings: FAIL pmos_in_ptap:")
    assert len(run.stderr.splitlines()) == 1

    run = rings("nokit", good)
    assert run.returncode == 1
    assert len(run.stderr.splitlines()) == 1
    assert rings("sky130").returncode == 2


@pytest.mark.parametrize("kit, name", BUILT, ids=[f"{kit}-{name}" for kit, name in BUILT])
def test_built_cells_pass(tmp_path, kit, name):
    kit = get_kit(kit)
    write(kit, name, generate(kit, name, table.read(kit.name)[name]), tmp_path)
    ok, message, distance = check(kit, tmp_path / f"{name}.gds")
    assert ok, message
    assert 0 < distance < kit.rule("latchup.ndiff_to_ptap")


# sg13g2: ties are plain Activ, N+ is wherever pSD is not, and LU.b asks for less than 20 um
def test_sg13g2_closed_ring_passes(tmp_path):
    ok, message, distance = check("sg13g2", cases.nmos_ring(tmp_path, kit=SG13G2))
    assert ok, message
    assert message.startswith("rings: pass nmos_ring: 1 NMOS and 0 PMOS")


def test_sg13g2_ring_with_one_step_gap_fails(tmp_path):
    ok, message, _ = check("sg13g2", cases.nmos_ring(tmp_path, gap=SG13G2.grid, kit=SG13G2))
    assert not ok
    assert "NMOS at (0.75, 1) um lies in no p-tap ring" in message


def test_sg13g2_nmos_in_ntap_ring_fails(tmp_path):
    ok, message, _ = check("sg13g2", cases.nmos_in_ntap(tmp_path, kit=SG13G2))
    assert not ok
    assert "NMOS at (0.75, 1) um lies in no p-tap ring" in message


def test_sg13g2_pmos_ring_passes(tmp_path):
    ok, message, _ = check("sg13g2", cases.pmos_ring(tmp_path, kit=SG13G2))
    assert ok, message
    assert "0 NMOS and 1 PMOS" in message


@pytest.mark.parametrize("half, passes", [(20.005, False), (20.0, False), (19.995, True)])
def test_sg13g2_latchup_distance(tmp_path, half, passes):
    ok, message, distance = check("sg13g2", cases.far(tmp_path, half, kit=SG13G2))
    assert ok == passes, message
    assert distance == pytest.approx(half, abs=0.002)
    if not passes:
        assert "N-diff at (0, 0) um lies 20 um or more from any p-tap (LU.b)" in message


# resistor bodies, on the substrate in a p-tap ring and in a well in an n-tap ring of it
def test_resistor_in_closed_ring_passes(tmp_path):
    ok, message, distance = check("sky130", cases.resistor_ring(tmp_path))
    assert ok, message
    assert message == "rings: pass resistor_ring: 1 resistor body in a ring of their own ties, no active area besides the ties"
    assert distance is None


def test_resistor_ring_with_one_step_gap_fails(tmp_path):
    ok, message, _ = check("sky130", cases.resistor_ring(tmp_path, gap=KIT.grid))
    assert not ok
    assert "resistor at (0.25, 2) um lies in no p-tap ring" in message


def test_resistor_in_ntap_ring_fails(tmp_path):
    ok, message, _ = check("sky130", cases.resistor_in_ntap(tmp_path))
    assert not ok
    assert "resistor at (0.25, 2) um lies in no p-tap ring" in message


@pytest.mark.parametrize("tie, passes", [("ntap", True), ("ptap", False)])
def test_resistor_in_a_well(tmp_path, tie, passes):
    ok, message, _ = check("sky130", cases.resistor_in_well(tmp_path, tie))
    assert ok == passes, message
    if not passes:
        assert "resistor at (0.25, 2) um lies in no n-tap ring of its well" in message


def test_mos_and_resistor_in_one_ring(tmp_path):
    ok, message, distance = check("sky130", cases.mos_and_resistor(tmp_path))
    assert ok, message
    assert "1 NMOS and 0 PMOS active areas, 1 resistor body each in a ring of their own ties" in message
    assert 0 < distance < 15


def test_sg13g2_resistor_ring(tmp_path):
    ok, message, _ = check("sg13g2", cases.resistor_ring(tmp_path, kit=SG13G2))
    assert ok, message
    ok, message, _ = check("sg13g2", cases.resistor_ring(tmp_path, gap=SG13G2.grid, kit=SG13G2))
    assert not ok
    assert "resistor at (0.25, 2) um lies in no p-tap ring" in message


@pytest.mark.parametrize("kit, name", RESISTORS, ids=[f"{kit}-{name}" for kit, name in RESISTORS])
def test_built_resistor_arrays_pass(tmp_path, kit, name):
    kit = get_kit(kit)
    entry = table.read(kit.name)[name]
    write(kit, name, generate(kit, name, entry), tmp_path)
    ok, message, distance = check(kit, tmp_path / f"{name}.gds")
    assert ok, message
    assert f"{entry['segments'] + 2} resistor bodies in a ring" in message
    assert distance is None
