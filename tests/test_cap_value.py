import tomllib
from pathlib import Path

import pytest

from cases import hand_value_cases as cases
from tandemcells.checks.cap_value import UNITS, check, hand_ff
from tandemcells.kits import get_kit

ROOT = Path(__file__).resolve().parent.parent
SKY130, SG13G2 = get_kit("sky130"), get_kit("sg13g2")


def test_unit_by_hand():
    # sky130: 2.0 x 64 + 0.15 x 32 + 0.045 = 2.0 x 8.15 x 8.15 = 132.845 fF
    assert SKY130.unit_ff(8.0, 8.0) == pytest.approx(132.845)
    # sg13g2: 1.5 x 64 + 0.04 x 32 = 97.28 fF
    assert SG13G2.unit_ff(8.0, 8.0) == pytest.approx(97.28)
    # cap_m holds 8 units in A
    assert hand_ff(SKY130, {"units": 4, "unit": 8.0}) == pytest.approx(8 * 132.845)


# The prims bench on the extracted arrays, run by signoff at tt in a copy of the project. In the
# second case every MIM unit is drawn, and typed in the copy's schematics, at half its area, while
# the check keeps the project's table.
def simulate(folder, kit, halve):
    drawn = halved(kit) if halve else (ROOT / "cells" / f"{kit.name}.toml").read_text()
    return cases.simulate(folder, kit, drawn, UNITS, "cap_ratio_error")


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
