import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("noise_hand", ROOT / "studies" / "ota" / "noise_hand.py")
noise_hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_hand)

units, ugb_hand = noise_hand.units, noise_hand.ugb_hand
HandError = noise_hand.HandError
ROWS, DEFAULTS = ugb_hand.configuration(figure=noise_hand.FIGURE)
KT = units.BOLTZMANN * (ugb_hand.TEMP + 273.15)


def bench(name):
    return ugb_hand.bench_ugb(CASES / name, ROWS, DEFAULTS, noise_hand.FIGURE)


# bench figure
def test_figure_of_the_run():
    assert ROWS == {"noise"}
    assert bench("noise_hand_run.csv") == (23.8488, ["noise"])


@pytest.mark.parametrize("name, message", [
    ("noise_hand_missing.csv", "has no noise row at tt 27 C 1.8 V on the schematic"),
    ("noise_hand_garbled.csv", "is '23.84.88', not a number"),
    ("noise_hand_nan.csv", "is nan")])
def test_missing_or_garbled_row_fails(name, message):
    with pytest.raises(HandError, match=message):
        bench(name)


def test_missing_file_exits_with_one_line(tmp_path, capsys):
    assert noise_hand.main(["noise_hand.py", str(tmp_path / "values.csv")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("noise_hand: can't read") and error.count("\n") == 1


def test_frequency_of_the_bench():
    assert noise_hand.bench_frequency(noise_hand.BENCH.read_text()) == pytest.approx(100e3)


@pytest.mark.parametrize("text, message", [
    ("noise v(outp,outn) vacp dec 10 1k 10meg", "0 noise runs at a single frequency"),
    ("noise v(o) vacp lin 1 100k 100k\nnoise v(o) vacp lin 1 1meg 1meg", "2 noise runs"),
    ("noise v(o) vacp lin 1 100k 200k", "goes from 100000 Hz to 200000 Hz")])
def test_bench_without_one_frequency_fails(text, message):
    with pytest.raises(HandError, match=message):
        noise_hand.bench_frequency(text)


# hand combination: a pair of thermal noise alone gives the textbook 2 * 4kT gamma / gm_side, and the
# tops and sinks add their gm over the pair's, each at its own gamma
def test_pair_alone_is_the_textbook_figure():
    gm_unit, count = 25e-6, 20
    density = 4 * KT * (2 / 3) * gm_unit
    textbook = math.sqrt(16 * KT / (3 * count * gm_unit))
    assert units.input_referred(count * gm_unit, [(count, density)]) == pytest.approx(textbook, rel=1e-12)


def test_folded_cascode_of_three_kinds():
    pair, top, sink = (20, 25e-6, 2.0), (24, 18e-6, 0.9), (4, 50e-6, 2.1)
    parts = [(count, 4 * KT * gamma * gm) for count, gm, gamma in (pair, top, sink)]
    gm_side = pair[0] * pair[1]
    textbook = math.sqrt(2 * 4 * KT * pair[2] / gm_side * (1 + (top[2] * top[0] * top[1] + sink[2] * sink[0] * sink[1])
                                                              / (pair[2] * gm_side)))
    assert units.input_referred(gm_side, parts) == pytest.approx(textbook, rel=1e-12)


def test_gamma_of_a_density():
    assert units.thermal_gamma(4 * KT * (2 / 3) * 30e-6, 30e-6) == pytest.approx(2 / 3, rel=1e-12)


@pytest.mark.parametrize("gm_side, parts, message", [
    (0.0, [(20, 1e-24)], "gm of the inp side is 0 S"),
    (5e-4, [(20, math.nan)], "variance nan"),
    (5e-4, [(0, 1e-24)], "a part of 0 units")])
def test_combination_without_a_figure_fails(gm_side, parts, message):
    with pytest.raises(HandError, match=message):
        units.input_referred(gm_side, parts)


# comparison, against the run's 23.8488 nV/rtHz; 20 % of the bench puts the limits at 19.08 and 28.62
@pytest.mark.parametrize("factor", [1.199, 0.801, 1.0])
def test_hand_inside_the_tolerance_passes(factor):
    assert units.compare(factor * 23.8488, 23.8488, noise_hand.TOLERANCE, ("hand", "bench"), "nV/rtHz") == pytest.approx(factor)


@pytest.mark.parametrize("factor, side", [(1.201, "above"), (0.799, "below"), (math.sqrt(2), "above"),
                                          (1 / math.sqrt(2), "below"), (2.0, "above"), (0.5, "below")])
def test_hand_outside_the_tolerance_fails(factor, side):
    with pytest.raises(HandError, match=f"the hand noise .* is .*% {side} the bench's 23.85 nV/rtHz, more than 20%"):
        units.compare(factor * 23.8488, 23.8488, noise_hand.TOLERANCE, ("the hand noise", "the bench's"), "nV/rtHz")


# the bench is the reference: a hand figure 19 % below it passes, one that the bench lies 19 % below does not
def test_arguments_in_both_orders():
    assert units.compare(19.4, 24.0, noise_hand.TOLERANCE, ("hand", "bench"), "nV/rtHz") == pytest.approx(19.4 / 24.0)
    with pytest.raises(HandError, match="23.7% above"):
        units.compare(24.0, 19.4, noise_hand.TOLERANCE, ("hand", "bench"), "nV/rtHz")


# schematic and unit decks
def test_units_of_the_schematic():
    library = ugb_hand.subcircuits(ugb_hand.cards(ugb_hand.SCHEMATIC))
    found = units.kinds(library, ugb_hand.flatten(library, ugb_hand.CELL, ugb_hand.PORTS))
    assert [(kind, len(side), words) for kind, side, words in found] == [
        ("pair", 20, ["w=4", "l=2"]), ("top", 24, ["w=4", "l=2"]), ("sink", 4, ["w=4", "l=2"])]
    assert [side[0].nets for _, side, _ in found] == [
        {"d": "fa", "g": "inp", "s": "tail", "b": "vss"}, {"d": "fa", "g": "vbp", "s": "vdd", "b": "vdd"},
        {"d": "xa", "g": "rep", "s": "vss", "b": "vss"}]
    assert units.net_probe("tail") == "v(xdut.tail)" and units.net_probe("inp") == "v(inp)"


@pytest.mark.parametrize("outp, outn, message", [
    (1.2, 1.2, "outp sits at 1.200 V"), (1.030, 1.022, r"outputs sit \+8.00 mV off the servo's target")])
def test_unbalanced_outputs_fail(outp, outn, message):
    with pytest.raises(HandError, match=message):
        units.balanced(outp, outn, 1.026, 0.0)


def test_held_unit_off_the_point_fails():
    device = ugb_hand.Device(("xpair", "xa1"), "sky130_fd_pr__nfet_01v8", {})
    unit = units.Unit("pair", device, [], 20, {}, 1.4e-6, 27e-6)
    units.same_point(unit, -1.41e-6)
    with pytest.raises(HandError, match="the held pair unit draws 1.42e-06 A, the OTA's xpair.xa1 1.4e-06 A"):
        units.same_point(unit, -1.42e-6)


def test_ngspice_error_fails(monkeypatch):
    def failing(folder, name, text):
        raise units.twostep.BenchError("ngspice failed on unit.sp: Error: unknown subckt")

    monkeypatch.setattr(units.twostep, "ngspice", failing)
    with pytest.raises(HandError, match="the unit deck failed: .*unknown subckt"):
        units.simulate("unit", [], [], ["op"], ["i(vd_pair_1)"])


# the real ramp, operating point and unit deck, a few seconds
def test_run_on_the_signoff_values(capsys):
    assert noise_hand.main(["noise_hand.py", str(CASES / "noise_hand_run.csv")]) == 0
    report = capsys.readouterr().out
    assert "bench noise    23.849 nV/rtHz  (noise)" in report
    assert [line.split()[:2] for line in report.splitlines()[1:4]] == [["pair", "20"], ["top", "24"], ["sink", "4"]]
