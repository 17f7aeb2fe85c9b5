import re
import subprocess
import sys
from pathlib import Path

import pytest

from cases import hand_value_cases as cases
from tandemcells import table
from tandemcells.checks.cap_value import UNITS
from tandemcells.checks.hand_value import check
from tandemcells.checks.segment_value import SEGMENTS
from tandemcells.kits import get_kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SKY130, SG13G2 = get_kit("sky130"), get_kit("sg13g2")
FIGURES = pytest.mark.parametrize("figure", [SEGMENTS, UNITS], ids=["segment_value", "cap_value"])


def arrays(figure, kit):
    return [name for name, entry in table.read(kit).items() if entry["primitive"] == figure.primitive and "block" not in entry]


@FIGURES
@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=["sky130", "sg13g2"])
def test_hand_values_pass(tmp_path, figure, kit):
    ok, lines = check(figure, kit, cases.log(tmp_path, cases.hand_values(figure, kit)))
    assert ok, lines
    assert [line.split(":")[1].strip() for line in lines] == [f"pass {name}" for name in arrays(figure, kit)]
    assert len(lines) == 3


@FIGURES
@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=["sky130", "sg13g2"])
@pytest.mark.parametrize("factor, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_limit_on_either_side(tmp_path, figure, kit, factor, passes):
    middle = arrays(figure, kit)[1]
    ok, lines = check(figure, kit, cases.log(tmp_path, cases.hand_values(figure, kit, (middle, factor))))
    assert ok == passes, lines
    assert sum("FAIL" in line for line in lines) == (0 if passes else 1)
    if not passes:
        assert re.search(rf"FAIL {middle}: .* [+-]5\.\d\d %, beyond 5 %", lines[1])


@FIGURES
@pytest.mark.parametrize("text", ["nan", "inf", "abc", "-265.69", "0", ""])
def test_garbled_value_fails(tmp_path, figure, text):
    last = arrays(figure, SG13G2)[2]
    values = cases.hand_values(figure, SG13G2) | {f"{last}_{figure.suffix}": text}
    ok, lines = check(figure, SG13G2, cases.log(tmp_path, values))
    assert not ok
    assert f"FAIL {last}:" in lines[2]


@FIGURES
def test_missing_and_repeated_values_fail(tmp_path, figure):
    first, _, last = (f"{name}_{figure.suffix}" for name in arrays(figure, SKY130))
    values = cases.hand_values(figure, SKY130)
    values[first] = [values[first]] * 2
    del values[last]
    ok, lines = check(figure, SKY130, cases.log(tmp_path, values))
    assert not ok
    assert f"the log has 2 values of {first}, one expected" in lines[0]
    assert f"the log has no {last}" in lines[2]


@FIGURES
@pytest.mark.parametrize("kit, log, cells, words", [
    ("sky130", "absent.log", None, "no bench log"),
    ("nokit", "run.log", None, "unknown kit 'nokit'"),
    ("sky130", "run.log", CASES / "narrow_finger.toml", "nothing to judge, the sky130 table has no {array}"),
    ("sky130", "run.log", CASES / "missing.toml", "no cell table"),
])
def test_check_that_cannot_run_fails(tmp_path, figure, kit, log, cells, words):
    cases.log(tmp_path, cases.hand_values(figure, SKY130))
    ok, lines = check(figure, kit, tmp_path / log, cells)
    assert not ok
    (line,) = lines
    assert line.startswith(f"{figure.check}: FAIL ")
    assert words.format(array=figure.array) in line


def run_check(figure, *args):
    return subprocess.run([sys.executable, "-m", f"tandemcells.checks.{figure.check}", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


@FIGURES
def test_command_line(tmp_path, figure):
    last = arrays(figure, SKY130)[2]
    good = cases.log(tmp_path, cases.hand_values(figure, SKY130), "good.log")
    bad = cases.log(tmp_path, cases.hand_values(figure, SKY130, (last, 0.5)), "bad.log")
    run = run_check(figure, "sky130", good)
    assert run.returncode == 0 and len(run.stdout.splitlines()) == 3, run.stderr
    run = run_check(figure, "sky130", bad)
    assert run.returncode == 1
    assert len(run.stdout.splitlines()) == 2 and run.stderr.startswith(f"{figure.check}: FAIL {last}:")
    run = run_check(figure, "sky130")
    assert run.returncode == 2 and run.stderr.startswith(f"usage: python3 -m tandemcells.checks.{figure.check} ")
