import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "studies" / "bias" / "study.py"

spec = importlib.util.spec_from_file_location("bias_study", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

# the unit's gm/Id at the copy's current at tt, printed by studies/bias/gm_id.py on the tt decks of runs T4 and T5, whose values the cases hold
GM_PER_AMP = {"sky130": 15.632, "sg13g2": 12.592}


def test_missing_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="can't read"):
        study.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("case, message", [
    ("bias_values_header.csv", "no values file of signoff"),
    ("bias_values_text.csv", "line 3: the value 'forty' is not a number"),
    ("bias_values_short.csv", "line 3 has 2 fields, not 5"),
])
def test_garbled_file_fails(case, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_values(CASES / case)


@pytest.mark.parametrize("case", ["bias_values_rising.csv", "bias_values_falling.csv"])
def test_extremes_in_both_orders(case):
    points = study.read_values(CASES / case)["track_gm"]
    typical = points[study.Point("tt", 27, 1.8)]
    (low, low_at), (high, high_at) = study.extremes(points, typical)
    assert (low, str(low_at)) == (pytest.approx(0.75), "ss, 125 C, 1.8 V")
    assert (high, str(high_at)) == (pytest.approx(1.5), "sf, 27 C, 1.98 V")


@pytest.mark.parametrize("case", ["bias_values_rising.csv", "bias_values_falling.csv"])
def test_spread_set_leaves_out_other_supplies(case):
    points = study.read_values(CASES / case)["track_gm"]
    _, (high, high_at) = study.extremes(points, 40, study.in_spread_set("sky130"))
    assert (high, str(high_at)) == (pytest.approx(55 / 40), "ff, -40 C, 1.8 V")


def test_rows_without_conditions_are_left_out():
    values = study.read_values(CASES / "bias_values_rising.csv")
    assert "pair_imbalance" not in values
    assert study.parse_where("ss_hot, sigma of 20 samples") is None
    assert study.parse_where("ss_hot temp=-40 vdd=1.62") == study.Point("ss_hot", -40, 1.62)


def test_missing_points_fail():
    values = study.read_values(CASES / "bias_values_rising.csv")
    with pytest.raises(study.StudyError, match="lacks 59 of its 63 points"):
        study.figure(values, "sky130", "track_gm")
    with pytest.raises(study.StudyError, match="no row divider_gm"):
        study.figure(values, "sky130", "divider_gm")


# the study's gm at tt against the current times the unit's gm/Id, close enough to catch a factor of 2
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_typical_gm_by_hand(kit):
    values = study.read_values(CASES / f"bias_values_{kit}_tt.csv")
    typical = study.Point("tt", 27, study.NOMINAL[kit])
    current, gm = values["track_iout"][typical], values["track_gm"][typical]
    hand = study.hand_check(kit, current, gm, GM_PER_AMP[kit])
    assert hand == pytest.approx(gm, rel=0.03)


@pytest.mark.parametrize("scale", [2.0, 0.5, 1.16, 0.84])
def test_hand_check_fails_past_its_tolerance(scale):
    with pytest.raises(study.StudyError, match="of the hand figure"):
        study.hand_check("sky130", 3.0, 3.0 * 15.0 * scale, 15.0)


@pytest.mark.parametrize("scale", [1.14, 0.86])
def test_hand_check_passes_inside_its_tolerance(scale):
    assert study.hand_check("sky130", 3.0, 3.0 * 15.0 * scale, 15.0) == pytest.approx(45.0)


def test_command_line_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--sky130", str(tmp_path / "absent.csv"), "--label", "sky130=run A",
                           "--label", "sg13g2=run B", "--out", str(tmp_path / "study.md"), "--plot", str(tmp_path / "gm.svg")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "study: can't read" in done.stderr
    assert not (tmp_path / "study.md").exists()


def test_command_line_wants_the_runs_named(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--label", "sky130=run A", "--out", str(tmp_path / "study.md")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "--label sg13g2=TEXT" in done.stderr
