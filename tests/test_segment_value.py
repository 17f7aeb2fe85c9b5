import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cases import segment_value_cases as cases
from tandemcells import table
from tandemcells.checks.segment_value import check, hand_ohm
from tandemcells.kits import get_kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SKY130, SG13G2 = get_kit("sky130"), get_kit("sg13g2")


def hand_values(kit, scale=None):
    """Each array's hand value, as the bench would print it, with one cell's scaled by (name, factor)."""
    values = {}
    for name, entry in table.read(kit).items():
        if entry["primitive"] == "resarray":
            factor = scale[1] if scale and scale[0] == name else 1.0
            values[f"{name}_a_ohm"] = f"{hand_ohm(kit, entry) * factor:.6e}"
    return values


def test_segment_by_hand():
    # sky130: 2000 * (3.5 - 0.0592) / (0.35 - 0.078848) + 2 * 111.95 = 2000 * 12.68956 + 223.9 = 25603.0 ohm
    assert SKY130.segment_ohm(0.35, 3.5) == pytest.approx(25603.0, abs=0.5)
    # sg13g2: 260 * 19.5 / (0.5 + 0.012) + 2 * 35 / 0.5 = 9902.3 + 140 = 10042.3 ohm
    assert SG13G2.segment_ohm(0.5, 19.5) == pytest.approx(10042.3, abs=0.5)


@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=["sky130", "sg13g2"])
def test_hand_values_pass(tmp_path, kit):
    ok, lines = check(kit, cases.log(tmp_path, hand_values(kit)))
    assert ok, lines
    assert [line.split(":")[1].strip() for line in lines] == ["pass res_s", "pass res_m", "pass res_l"]


@pytest.mark.parametrize("factor, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_limit_on_either_side(tmp_path, factor, passes):
    ok, lines = check(SKY130, cases.log(tmp_path, hand_values(SKY130, ("res_m", factor))))
    assert ok == passes, lines
    assert sum("FAIL" in line for line in lines) == (0 if passes else 1)
    if not passes:
        assert re.search(r"FAIL res_m: .* [+-]5\.\d\d %, beyond 5 %", lines[1])


@pytest.mark.parametrize("text", ["nan", "abc", "-25603", "0", ""])
def test_garbled_value_fails(tmp_path, text):
    values = hand_values(SG13G2) | {"res_l_a_ohm": text}
    ok, lines = check(SG13G2, cases.log(tmp_path, values))
    assert not ok
    assert "FAIL res_l:" in lines[2]


def test_missing_and_repeated_values_fail(tmp_path):
    values = hand_values(SKY130)
    values["res_s_a_ohm"] = [values["res_s_a_ohm"]] * 2
    del values["res_l_a_ohm"]
    ok, lines = check(SKY130, cases.log(tmp_path, values))
    assert not ok
    assert "the log has 2 values of res_s_a_ohm, one expected" in lines[0]
    assert "the log has no res_l_a_ohm" in lines[2]


@pytest.mark.parametrize("kit, log, cells, words", [
    ("sky130", "absent.log", None, "no bench log"),
    ("nokit", "run.log", None, "unknown kit 'nokit'"),
    ("sky130", "run.log", CASES / "narrow_finger.toml", "nothing to judge, the sky130 table has no resistor array"),
    ("sky130", "run.log", CASES / "missing.toml", "no cell table"),
])
def test_check_that_cannot_run_fails(tmp_path, kit, log, cells, words):
    cases.log(tmp_path, hand_values(SKY130))
    ok, lines = check(kit, tmp_path / log, cells)
    assert not ok
    (line,) = lines
    assert words in line


def run_check(*args):
    return subprocess.run([sys.executable, "-m", "tandemcells.checks.segment_value", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line(tmp_path):
    good = cases.log(tmp_path, hand_values(SKY130), "good.log")
    bad = cases.log(tmp_path, hand_values(SKY130, ("res_l", 0.5)), "bad.log")
    run = run_check("sky130", good)
    assert run.returncode == 0 and len(run.stdout.splitlines()) == 3, run.stderr
    run = run_check("sky130", bad)
    assert run.returncode == 1
    assert len(run.stdout.splitlines()) == 2 and run.stderr.startswith("segment_value: FAIL res_l:")
    assert run_check("sky130").returncode == 2


# The prims bench on the extracted arrays, run by signoff at tt in a copy of the project.
# A layout drawn from a table with every segment at half its length must fail the same check.
def simulate(folder, kit, halve):
    for part in ("benches", "cells"):
        shutil.copytree(ROOT / part / kit.name, folder / part / kit.name)
    (folder / "signoff").mkdir()
    for name in (f"prims_{kit.name}.toml", f"prims_{kit.name}.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    drawn = folder / "drawn.toml"
    drawn.write_text(halved(kit) if halve else (ROOT / "cells" / f"{kit.name}.toml").read_text())
    built = subprocess.run([sys.executable, "-m", "tandemcells", "build", "--kit", kit.name, "--out", str(folder / "build"),
                            "--table", str(drawn)], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["signoff", "sim", f"signoff/prims_{kit.name}.toml", "prims", "--corner", "tt"],
                         cwd=folder, capture_output=True, text=True)
    logs = list(folder.glob("build/signoff/*/spec/prims/tt/run.log"))
    assert len(logs) == 1 and "row res_ratio_error, met" in run.stdout, run.stdout + run.stderr
    return logs[0]


def halved(kit):
    """The kit's cell table with the segment length of every resistor array halved."""
    text = (ROOT / "cells" / f"{kit.name}.toml").read_text()
    for name, entry in tomllib.loads(text)["cell"].items():
        if entry["primitive"] == "resarray":
            head = text.index(f"[cell.{name}]")
            start = text.index(f"l = {entry['l']:g}\n", head)
            text = text[:start] + f"l = {entry['l'] / 2:g}\n" + text[start + len(f"l = {entry['l']:g}\n"):]
    return text


@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=["sky130", "sg13g2"])
def test_extracted_arrays_match_the_hand_value(tmp_path, kit):
    ok, lines = check(kit, simulate(tmp_path, kit, halve=False))
    assert ok, lines


@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=["sky130", "sg13g2"])
def test_half_length_segments_fail(tmp_path, kit):
    ok, lines = check(kit, simulate(tmp_path, kit, halve=True))
    assert not ok
    assert len(lines) == 3 and all("beyond 5 %" in line for line in lines), lines
