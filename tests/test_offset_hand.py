import importlib.util
import math
import random
import statistics
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("offset_hand", ROOT / "studies" / "ota" / "offset_hand.py")
offset_hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_hand)

units, ugb_hand = offset_hand.units, offset_hand.ugb_hand
HandError = offset_hand.HandError
ROWS, DEFAULTS = ugb_hand.configuration(figure=offset_hand.FIGURE)


def bench(name):
    return offset_hand.bench_sigma(CASES / name, ROWS, DEFAULTS)


# bench figure
def test_figure_of_the_run():
    assert ROWS == {"offset_sigma"}
    assert bench("offset_hand_run.csv") == (0.7749688888290104, ["offset_sigma"], 20)


@pytest.mark.parametrize("name, message", [
    ("offset_hand_missing.csv", "has no sigma of offset_sigma at tt 27 C 1.8 V on the schematic"),
    ("offset_hand_garbled.csv", "is '0.77.49', not a number"),
    ("offset_hand_nan.csv", "is nan"),
    ("offset_hand_short.csv", "line 2 .* has fewer fields than its header"),
    ("offset_hand_header.csv", "has no column where"),
    ("offset_hand_few.csv", "the sigma of 10 samples, and its tolerance needs 20 or more")])
def test_missing_or_garbled_row_fails(name, message):
    with pytest.raises(HandError, match=message):
        bench(name)


def test_missing_file_exits_with_one_line(tmp_path, capsys):
    assert offset_hand.main(["offset_hand.py", str(tmp_path / "values.csv")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("offset_hand: can't read") and error.count("\n") == 1


# hand combination: a pair alone gives Pelgrom's sqrt(2 / N) of one unit's threshold sigma
def test_pair_alone_is_pelgrom():
    gm_unit, threshold_sigma, count = 27e-6, 1.3e-3, 20
    hand = units.input_referred(count * gm_unit, [(count, (gm_unit * threshold_sigma) ** 2)])
    assert hand == pytest.approx(threshold_sigma * math.sqrt(2 / count), rel=1e-12)


# three kinds against drawn samples: each side sums its own units, and the offset is the difference over gm_side
def test_three_kinds_against_drawn_samples():
    kinds, gm_side = [(20, 36e-9), (24, 42e-9), (4, 65e-9)], 537e-6
    draw = random.Random(1)
    offsets = []
    for _ in range(20000):
        sides = [sum(draw.gauss(0, sigma) for count, sigma in kinds for _ in range(count)) for _ in range(2)]
        offsets.append((sides[0] - sides[1]) / gm_side)
    hand = units.input_referred(gm_side, [(count, sigma ** 2) for count, sigma in kinds])
    assert hand == pytest.approx(statistics.stdev(offsets), rel=0.02)


# comparison, the bench against a hand figure of 0.8 mV; 40 % of the hand puts the limits at 0.48 and 1.12 mV
@pytest.mark.parametrize("factor", [1.399, 0.601, 1.0])
def test_bench_inside_the_tolerance_passes(factor):
    assert units.compare(factor * 0.8, 0.8, offset_hand.TOLERANCE, ("bench", "hand"), "mV") == pytest.approx(factor)


@pytest.mark.parametrize("factor, side", [(1.401, "above"), (0.599, "below"), (2.0, "above"), (0.5, "below")])
def test_bench_outside_the_tolerance_fails(factor, side):
    with pytest.raises(HandError, match=f"the bench's sigma .* mV is .*% {side} the hand's 0.8 mV, more than 40%"):
        units.compare(factor * 0.8, 0.8, offset_hand.TOLERANCE, ("the bench's sigma", "the hand's"), "mV")


# the hand is the reference: a bench 33 % below it passes, a bench 50 % above it does not
def test_arguments_in_both_orders():
    assert units.compare(0.8, 1.2, offset_hand.TOLERANCE, ("bench", "hand"), "mV") == pytest.approx(2 / 3)
    with pytest.raises(HandError, match="50.0% above"):
        units.compare(1.2, 0.8, offset_hand.TOLERANCE, ("bench", "hand"), "mV")


# unit deck
def test_mismatch_switch_of_the_kit():
    plain = ugb_hand.header()
    switched = units.mismatch(plain)
    assert [line for line in plain if "MC_MM_SWITCH" in line] == [".param MC_MM_SWITCH=0"]
    assert [line for line in switched if "MC_MM_SWITCH" in line] == [".param MC_MM_SWITCH=1"]
    assert len(switched) == len(plain)


def test_header_without_the_switch_fails():
    with pytest.raises(HandError, match="sets MC_MM_SWITCH=0 0 times, not once"):
        units.mismatch([".param MC_PR_SWITCH=0", ".option seed=1"])


def test_held_copies_share_gate_source_and_bulk():
    device = ugb_hand.Device(("xsink", "xa1"), "sky130_fd_pr__nfet_01v8", {})
    unit = units.Unit("sink", device, ["w=4", "l=2"], 4, {"d": 0.2, "g": 0.7, "s": 0.0, "b": 0.0}, 3.5e-6, 50e-6)
    lines = units.held(unit, "sink", 2)
    assert lines == ["vg_sink g_sink 0 dc 0.7", "vs_sink s_sink 0 dc 0", "vb_sink b_sink 0 dc 0",
                     "vd_sink_1 d_sink_1 0 dc 0.2", "x_sink_1 d_sink_1 g_sink s_sink b_sink sky130_fd_pr__nfet_01v8 w=4 l=2",
                     "vd_sink_2 d_sink_2 0 dc 0.2", "x_sink_2 d_sink_2 g_sink s_sink b_sink sky130_fd_pr__nfet_01v8 w=4 l=2"]


def test_missing_printed_value_fails(monkeypatch):
    monkeypatch.setattr(units.twostep, "ngspice", lambda folder, name, text: "i(vd_pair_1) = -1.4e-06\n")
    assert units.simulate("unit", [], [], ["op"], ["i(vd_pair_1)"]) == {"i(vd_pair_1)": -1.4e-06}
    with pytest.raises(HandError, match=r"ngspice printed no i\(vd_pair_2\)"):
        units.simulate("unit", [], [], ["op"], ["i(vd_pair_1)", "i(vd_pair_2)"])


# the real ramp, operating point and 600 units with mismatch, a few seconds
def test_run_on_the_signoff_values(capsys):
    assert offset_hand.main(["offset_hand.py", str(CASES / "offset_hand_run.csv")]) == 0
    report = capsys.readouterr().out
    assert "bench sigma    0.7750 mV  (offset_sigma, 20 samples)" in report
    assert [line.split()[:2] for line in report.splitlines()[1:4]] == [["pair", "20"], ["top", "24"], ["sink", "4"]]
