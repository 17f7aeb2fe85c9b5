import tomllib
from pathlib import Path

import pytest

from cases import hand_value_cases as cases
from tandemcells.checks.segment_value import SEGMENTS, check
from tandemcells.kits import get_kit

ROOT = Path(__file__).resolve().parent.parent
SKY130, SG13G2 = get_kit("sky130"), get_kit("sg13g2")


def test_segment_by_hand():
    # sky130: 2000 * (3.5 - 0.0592) / (0.35 - 0.078848) + 2 * 111.95 = 2000 * 12.68956 + 223.9 = 25603.0 ohm
    assert SKY130.segment_ohm(0.35, 3.5) == pytest.approx(25603.0, abs=0.5)
    # sg13g2: 260 * 19.5 / (0.5 + 0.012) + 2 * 35 / 0.5 = 9902.3 + 140 = 10042.3 ohm
    assert SG13G2.segment_ohm(0.5, 19.5) == pytest.approx(10042.3, abs=0.5)


# The prims bench on the extracted arrays, run by signoff at tt in a copy of the project.
# A layout drawn from a table with every segment at half its length must fail the same check.
def simulate(folder, kit, halve):
    drawn = halved(kit) if halve else (ROOT / "cells" / f"{kit.name}.toml").read_text()
    return cases.simulate(folder, kit, drawn, SEGMENTS, "res_ratio_error")


def halved(kit):
    """A deliberate test fault: the kit's cell table with the segment length of every resistor array halved."""
    text = (ROOT / "cells" / f"{kit.name}.toml").read_text()
    for name, entry in tomllib.loads(text)["cell"].items():
        if entry["primitive"] == "resarray" and "block" not in entry:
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
