import importlib.util
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies" / "bias"))

spec = importlib.util.spec_from_file_location("gm_id", ROOT / "studies" / "bias" / "gm_id.py")
gm_id = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gm_id)

SLOPE = 20.0


def exponential(start=0.2, stop=0.8):
    """A drain current that grows as exp(SLOPE * v), so gm/Id is SLOPE everywhere."""
    count = round((stop - start) / gm_id.STEP)
    return [(start + index * gm_id.STEP, 1e-9 * math.exp(SLOPE * (start + index * gm_id.STEP))) for index in range(count + 1)]


def test_exponential_gives_its_slope():
    target = 1e-9 * math.exp(SLOPE * 0.5)
    gate, gm_per_amp = gm_id.at_current(exponential(), target)
    assert gate == pytest.approx(0.5, abs=1e-4)
    assert gm_per_amp == pytest.approx(SLOPE, rel=1e-3)


# a square law well above threshold: gm/Id = 2 / (v - vt), against a factor of 2 from the exponential
def test_square_law_gives_two_over_overdrive():
    points = [(v / 1000, max(v / 1000 - 0.4, 0) ** 2 * 1e-4) for v in range(0, 1201)]
    gate, gm_per_amp = gm_id.at_current(points, 0.3 ** 2 * 1e-4)
    assert gate == pytest.approx(0.7, abs=1e-4)
    assert gm_per_amp == pytest.approx(2 / 0.3, rel=1e-3)


def test_current_never_reached_fails():
    with pytest.raises(gm_id.ProbeError, match="never carries"):
        gm_id.at_current(exponential(), 1.0)


def test_garbled_sweep_fails():
    with pytest.raises(gm_id.ProbeError, match="line 2 is not two numbers"):
        gm_id.parse("0.0 1e-12\n0.001 nan-ish\n")
    with pytest.raises(gm_id.ProbeError, match="the sweep has 1 points"):
        gm_id.parse("0.0 1e-12\n")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(gm_id.ProbeError, match="can't read"):
        gm_id.header(tmp_path / "run.sp")


def test_deck_without_cells_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.temp 27\n.param vdd=1.8\nvsup sup 0 {vdd}\n")
    with pytest.raises(gm_id.ProbeError, match="no signoff run deck"):
        gm_id.header(deck)


def test_header_stops_at_the_cells(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.temp 27\n.param vdd=1.8\n.include cells.spice\nvsup sup 0 {vdd}\n")
    lines = gm_id.header(deck)
    assert lines == ["* run at tt", ".temp 27", ".param vdd=1.8"]
    assert gm_id.supply(lines) == 1.8


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_fold_is_the_bench_s(kit):
    deck = (ROOT / "benches" / kit / "bias.sp").read_text()
    assert float(re.search(r"vfold=\{vdd-([0-9.]+)\}", deck)[1]) == gm_id.FOLD[kit]


def test_kit_init_needs_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(gm_id.ProbeError, match="PDK_ROOT is not set"):
        gm_id.osdi(tmp_path)
    assert not (tmp_path / ".spiceinit").exists()
