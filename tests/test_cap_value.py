import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cases import segment_value_cases as cases
from tandemcells import table
from tandemcells.checks.cap_value import check, hand_ff
from tandemcells.kits import get_kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SKY130, SG13G2 = get_kit("sky130"), get_kit("sg13g2")
sys.path.insert(0, str(ROOT / "cells"))

import netlists  # noqa: E402


def hand_values(kit, scale=None):
    """Each array's hand value, as the bench would print it, with one cell's scaled by (name, factor)."""
    values = {}
    for name, entry in table.read(kit).items():
        if entry["primitive"] == "caparray":
            factor = scale[1] if scale and scale[0] == name else 1.0
            values[f"{name}_a_ff"] = f"{hand_ff(kit, entry) * factor:.6e}"
    return values


def test_unit_by_hand():
    # sky130: 2.0 x 64 + 0.15 x 32 + 0.045 = 2.0 x 8.15 x 8.15 = 132.845 fF
    assert SKY130.unit_ff(8.0, 8.0) == pytest.approx(132.845)
    # sg13g2: 1.5 x 64 + 0.04 x 32 = 97.28 fF
    assert SG13G2.unit_ff(8.0, 8.0) == pytest.approx(97.28)
    # cap_m holds 8 units in A
    assert hand_ff(SKY130, {"units": 4, "unit": 8.0}) == pytest.approx(8 * 132.845)


@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=["sky130", "sg13g2"])
def test_hand_values_pass(tmp_path, kit):
    ok, lines = check(kit, cases.log(tmp_path, hand_values(kit)))
    assert ok, lines
    assert [line.split(":")[1].strip() for line in lines] == ["pass cap_s", "pass cap_m", "pass cap_l"]


@pytest.mark.parametrize("factor, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_limit_on_either_side(tmp_path, factor, passes):
    ok, lines = check(SG13G2, cases.log(tmp_path, hand_values(SG13G2, ("cap_m", factor))))
    assert ok == passes, lines
    assert sum("FAIL" in line for line in lines) == (0 if passes else 1)
    if not passes:
        assert re.search(r"FAIL cap_m: .* [+-]5\.\d\d %, beyond 5 %", lines[1])


@pytest.mark.parametrize("text", ["nan", "abc", "-265.69", "0", "inf"])
def test_garbled_value_fails(tmp_path, text):
    values = hand_values(SKY130) | {"cap_l_a_ff": text}
    ok, lines = check(SKY130, cases.log(tmp_path, values))
    assert not ok
    assert "FAIL cap_l:" in lines[2]


def test_missing_and_repeated_values_fail(tmp_path):
    values = hand_values(SG13G2)
    values["cap_s_a_ff"] = [values["cap_s_a_ff"]] * 2
    del values["cap_l_a_ff"]
    ok, lines = check(SG13G2, cases.log(tmp_path, values))
    assert not ok
    assert "the log has 2 values of cap_s_a_ff, one expected" in lines[0]
    assert "the log has no cap_l_a_ff" in lines[2]


@pytest.mark.parametrize("kit, log, cells, words", [
    ("sky130", "absent.log", None, "no bench log"),
    ("nokit", "run.log", None, "unknown kit 'nokit'"),
    ("sky130", "run.log", CASES / "narrow_finger.toml", "nothing to judge, the sky130 table has no MIM array"),
    ("sky130", "run.log", CASES / "missing.toml", "no cell table"),
])
def test_check_that_cannot_run_fails(tmp_path, kit, log, cells, words):
    cases.log(tmp_path, hand_values(SKY130))
    ok, lines = check(kit, tmp_path / log, cells)
    assert not ok
    (line,) = lines
    assert words in line


def run_check(*args):
    return subprocess.run([sys.executable, "-m", "tandemcells.checks.cap_value", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line(tmp_path):
    good = cases.log(tmp_path, hand_values(SKY130), "good.log")
    bad = cases.log(tmp_path, hand_values(SKY130, ("cap_l", 0.5)), "bad.log")
    run = run_check("sky130", good)
    assert run.returncode == 0 and len(run.stdout.splitlines()) == 3, run.stderr
    run = run_check("sky130", bad)
    assert run.returncode == 1
    assert len(run.stdout.splitlines()) == 2 and run.stderr.startswith("cap_value: FAIL cap_l:")
    assert run_check("sky130").returncode == 2


# The prims bench on the extracted arrays, run by signoff at tt in a copy of the project. In the
# second case every MIM unit is drawn, and typed in the copy's schematics, at half its area, while
# the check keeps the project's table.
def simulate(folder, kit, halve):
    for part in ("benches", "cells"):
        shutil.copytree(ROOT / part / kit.name, folder / part / kit.name)
    (folder / "signoff").mkdir()
    for name in (f"prims_{kit.name}.toml", f"prims_{kit.name}.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    drawn = folder / "drawn.toml"
    drawn.write_text(halved(kit) if halve else (ROOT / "cells" / f"{kit.name}.toml").read_text())
    for name, entry in tomllib.loads(drawn.read_text())["cell"].items():
        if entry["primitive"] == "caparray":
            (folder / "cells" / kit.name / f"{name}.spice").write_text(netlists.netlist(kit, name, entry))
    built = subprocess.run([sys.executable, "-m", "tandemcells", "build", "--kit", kit.name, "--out", str(folder / "build"),
                            "--table", str(drawn)], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["signoff", "sim", f"signoff/prims_{kit.name}.toml", "prims", "--corner", "tt"],
                         cwd=folder, capture_output=True, text=True)
    logs = list(folder.glob("build/signoff/*/spec/prims/tt/run.log"))
    assert len(logs) == 1 and "row cap_ratio_error, met" in run.stdout, run.stdout + run.stderr
    return logs[0]


def halved(kit):
    """A deliberate test fault: the kit's cell table with the area of every MIM unit halved, its side on the grid."""
    text = (ROOT / "cells" / f"{kit.name}.toml").read_text()
    for name, entry in tomllib.loads(text)["cell"].items():
        if entry["primitive"] == "caparray":
            head = text.index(f"[cell.{name}]")
            old = f"unit = {entry['unit']!r}\n"
            start = text.index(old, head)
            side = round(kit.up(kit.nm(entry["unit"] / 2 ** 0.5)) * kit.dbu, 4)
            text = text[:start] + f"unit = {side!r}\n" + text[start + len(old):]
    return text


@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=["sky130", "sg13g2"])
def test_extracted_arrays_match_the_hand_value(tmp_path, kit):
    ok, lines = check(kit, simulate(tmp_path, kit, halve=False))
    assert ok, lines


@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=["sky130", "sg13g2"])
def test_half_area_units_fail(tmp_path, kit):
    assert "unit = 5.66\n" in halved(kit)
    ok, lines = check(kit, simulate(tmp_path, kit, halve=True))
    assert not ok
    assert len(lines) == 3 and all("beyond 5 %" in line for line in lines), lines
