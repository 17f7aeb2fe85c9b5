import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("cm_step", ROOT / "studies" / "ota" / "cm_step.py")
cm_step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cm_step)

ROWS, DEFAULTS = cm_step.ugb_hand.configuration(figure=cm_step.FIGURE)


def bench(name):
    return cm_step.ugb_hand.bench_ugb(CASES / name, ROWS, DEFAULTS, cm_step.FIGURE)


# second-order relation
@pytest.mark.parametrize("overshoot, margin", [(0.0, 76.345), (0.16, 52.138), (0.5, 24.292)])
def test_margin_of_an_overshoot(overshoot, margin):
    assert cm_step.margin_deg(overshoot) == pytest.approx(margin, abs=1e-3)


# damping 0.5 overshoots 16.3 % and has 51.8 deg
def test_textbook_point():
    assert cm_step.damping(0.163) == pytest.approx(0.5, abs=1e-4)
    assert cm_step.margin_deg(0.163) == pytest.approx(51.83, abs=0.01)


def test_margin_falls_as_the_overshoot_rises():
    margins = [cm_step.margin_deg(percent / 100) for percent in range(0, 100)]
    assert all(high > low for high, low in zip(margins, margins[1:]))


@pytest.mark.parametrize("overshoot, message", [
    (1.0, "100% is beyond any damped second-order loop"), (1.5, "150% is beyond"),
    (-0.01, "an overshoot of -0.01"), (math.nan, "an overshoot of nan")])
def test_overshoot_without_a_margin_fails(overshoot, message):
    with pytest.raises(cm_step.StepError, match=message):
        cm_step.margin_deg(overshoot)


# comparison, against a bench of 42 deg; a tolerance of 10 deg puts the limits at 32 and 52 deg
@pytest.mark.parametrize("step", [51.9, 32.1, 42.0])
def test_step_inside_the_tolerance_passes(step):
    assert cm_step.compare(step, 42.0, 0.2) == pytest.approx(step - 42.0)


@pytest.mark.parametrize("step, side", [(52.1, "above"), (31.9, "below")])
def test_step_outside_the_tolerance_fails(step, side):
    with pytest.raises(cm_step.StepError, match=f"deg {side} the bench's 42.0 deg, more than 10 deg"):
        cm_step.compare(step, 42.0, 0.2)


@pytest.mark.parametrize("step, bench_deg", [(21.0, 42.0), (42.0, 21.0), (45.0, 22.5), (22.5, 45.0)])
def test_margin_off_by_half_fails(step, bench_deg):
    with pytest.raises(cm_step.StepError, match="more than 10 deg"):
        cm_step.compare(step, bench_deg, 0.2)


# without overshoot the step only says the margin is at least 76 deg
def test_step_without_overshoot_is_a_floor():
    floor = cm_step.margin_deg(0.0)
    assert cm_step.compare(floor, 89.0, 0.0) == pytest.approx(floor - 89.0)
    cm_step.compare(floor, floor - 9.9, 0.0)
    with pytest.raises(cm_step.StepError, match="above the bench's 66.2 deg"):
        cm_step.compare(floor, 66.2, 0.0)


# response of the output common mode to the 5 mV step
def test_overshoot_of_a_response():
    assert cm_step.response(5.192, 6.602, 5.192) == pytest.approx(1.41 / 5.192)
    assert cm_step.response(5.0, 4.9, 5.0) == 0.0


@pytest.mark.parametrize("rise, fails", [(2.5, False), (2.49, True), (7.5, False), (7.51, True),
                                         (0.0, True), (-5.0, True), (900.0, True)])
def test_response_that_never_followed_or_ran_away(rise, fails):
    if fails:
        with pytest.raises(cm_step.StepError, match="ran away or never followed"):
            cm_step.response(rise, rise, rise)
    else:
        assert cm_step.response(rise, rise, rise) == 0.0


@pytest.mark.parametrize("late, fails", [(5.09, False), (4.91, False), (5.11, True), (4.89, True)])
def test_response_that_did_not_settle(late, fails):
    if fails:
        with pytest.raises(cm_step.StepError, match="did not settle"):
            cm_step.response(5.0, 6.0, late)
    else:
        assert cm_step.response(5.0, 6.0, late) == pytest.approx(0.2)


# bench figure
def test_rows_of_the_cmloop_figure():
    assert ROWS == {"cm_loop_pm"}
    assert DEFAULTS == {"temp": 27.0, "vdd": 1.8}


def test_figure_of_a_sim():
    assert bench("cm_step_tt.csv") == (42.0, ["cm_loop_pm"])


def test_missing_row_fails():
    with pytest.raises(cm_step.StepError, match="has no cm_loop_pm row at tt 27 C 1.8 V on the schematic"):
        bench("cm_step_missing.csv")


def test_garbled_value_fails():
    with pytest.raises(cm_step.StepError, match="is '41.9.5', not a number"):
        bench("cm_step_garbled.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(cm_step.StepError, match="can't read"):
        cm_step.ugb_hand.bench_ugb(tmp_path / "values.csv", ROWS, DEFAULTS, cm_step.FIGURE)


def test_missing_file_exits_with_one_line(tmp_path, capsys):
    assert cm_step.main(["cm_step.py", str(tmp_path / "values.csv")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1


def test_usage(capsys):
    assert cm_step.main(["cm_step.py"]) == 2
    assert capsys.readouterr().err.startswith("python3 studies/ota/cm_step.py VALUES_CSV")


# deck
def test_vcm_of_the_ota_behind_the_step():
    lines = cm_step.stepped(["bvcm vcm 0 v = 1", "xdut inp inn outp outn vcm vdd vss ota", "cloadp outp 0 2p"])
    assert lines == ["bvcm vcm 0 v = 1", "xdut inp inn outp outn vcm_stepped vdd vss ota", "cloadp outp 0 2p",
                     "vstep vcm_stepped vcm dc 0 pwl(0 0 1e-06 0 1.001e-06 0.005)"]


@pytest.mark.parametrize("circuit, message", [
    (["xdut inp inn outp outn vdd vss ota"], "0 nets vcm"),
    (["xdut inp inn vcm outn vcm vdd vss ota"], "2 nets vcm"),
    (["bvcm vcm 0 v = 1"], "0 instances xdut"),
    (["xdut inp inn outp outn vcm vdd vss ota", "XDUT inp inn outp outn vcm vdd vss ota"], "2 instances xdut"),
])
def test_bench_without_one_vcm_of_the_ota_fails(circuit, message):
    with pytest.raises(cm_step.StepError, match=message):
        cm_step.stepped(circuit)


def test_deck_keeps_the_bench_ramp():
    title, circuit, (ramp, measure) = cm_step.twostep.split(cm_step.deck())
    _, _, (bench_ramp, _) = cm_step.twostep.split(cm_step.BENCH.read_text())
    assert title.endswith(", vcm stepped by 5 mV")
    assert ramp == bench_ramp
    assert measure[:2] == ["op", "wrnodev op.ic"]
    assert cm_step.twostep.dut_nodes(circuit) >= {"vcm_stepped", "outp", "outn"}


# the real step at tt, a ramp and a transient of about 10 s
def test_step_at_tt():
    rise, peak, late = cm_step.simulate()
    overshoot = cm_step.response(rise, peak, late)
    assert 0 < overshoot < 1
    assert 20 < cm_step.margin_deg(overshoot) < 76
