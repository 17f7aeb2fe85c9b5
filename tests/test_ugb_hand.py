import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("ugb_hand", ROOT / "studies" / "ota" / "ugb_hand.py")
ugb_hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ugb_hand)

ROWS, DEFAULTS = ugb_hand.configuration()


def bench(name):
    return ugb_hand.bench_ugb(CASES / name, ROWS, DEFAULTS)


# configuration
def test_rows_of_the_ac_figure():
    assert {"ugb", "ugb_typ", "ugb_high", "ugb_low"} <= ROWS
    assert "ugb_tc" not in ROWS
    assert DEFAULTS == {"temp": 27.0, "vdd": 1.8}


@pytest.mark.parametrize("where, matches", [
    ("tt temp=27.0 vdd=1.8", True), ("tt", True), ("tt temp=27", True), ("tt vdd=1.80", True),
    ("tt temp=125", False), ("tt temp=27 vdd=1.62", False), ("ss temp=27.0 vdd=1.8", False),
    ("tt temp=27.0 vdd=1.8 sample 1", False), ("tt temp=27 vdd=1.8 vod=0.4", False)])
def test_place_of_a_row(where, matches):
    assert ugb_hand.at_point(where, DEFAULTS) is matches


# bench figure
def test_figure_of_a_sim():
    assert bench("ugb_hand_tt.csv") == (40.0, ["ugb", "ugb_high", "ugb_typ"])


def test_figure_of_a_run_at_the_corner_s_own_point():
    assert bench("ugb_hand_run.csv") == (36.8663, ["ugb_high", "ugb_low", "ugb_typ"])


def test_missing_row_fails():
    with pytest.raises(ugb_hand.HandError, match="has no .*ugb.* row at tt 27 C 1.8 V on the schematic"):
        bench("ugb_hand_missing.csv")


@pytest.mark.parametrize("name, message", [
    ("ugb_hand_garbled.csv", "is '36.8.66', not a number"),
    ("ugb_hand_nan.csv", "is nan"),
    ("ugb_hand_short.csv", "line 2 .* has fewer fields than its header"),
    ("ugb_hand_header.csv", "has no column value"),
    ("ugb_hand_disagree.csv", r"36.8663 \(ugb\), 38.1 \(ugb_typ\)")])
def test_garbled_values_fail(name, message):
    with pytest.raises(ugb_hand.HandError, match=message):
        bench(name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ugb_hand.HandError, match="can't read"):
        ugb_hand.bench_ugb(tmp_path / "values.csv", ROWS, DEFAULTS)


def test_missing_file_exits_with_one_line(tmp_path, capsys):
    assert ugb_hand.main(["ugb_hand.py", str(tmp_path / "values.csv")]) == 1
    assert capsys.readouterr().err.count("\n") == 1


# comparison, against a bench of 40 MHz; a tolerance of 25 % puts the limits at 30 and 50 MHz
@pytest.mark.parametrize("hand", [49.9, 30.1, 40.0])
def test_hand_inside_the_tolerance_passes(hand):
    bench_mhz, _ = bench("ugb_hand_tt.csv")
    assert ugb_hand.compare(hand, bench_mhz) == pytest.approx(hand / 40.0)


@pytest.mark.parametrize("hand, side", [(50.1, "above"), (29.9, "below"), (80.0, "above"), (20.0, "below")])
def test_hand_outside_the_tolerance_fails(hand, side):
    bench_mhz, _ = bench("ugb_hand_tt.csv")
    with pytest.raises(ugb_hand.HandError, match=f"% {side} the bench's 40 MHz, more than 25%"):
        ugb_hand.compare(hand, bench_mhz)


# a bench that lost its 2 pF sees only the device capacitance, about a twelfth of the total
def test_lost_load_fails():
    with pytest.raises(ugb_hand.HandError, match="below"):
        ugb_hand.compare(38.2, 38.2 * 2178 / 178)


def test_zero_gm_or_capacitance_fails():
    with pytest.raises(ugb_hand.HandError, match="gm of the inp side is 0 S"):
        ugb_hand.hand_ugb(0.0, 2e-12)
    with pytest.raises(ugb_hand.HandError, match="capacitance at outn is 0 F"):
        ugb_hand.hand_ugb(500e-6, 0.0)


@pytest.mark.parametrize("outputs, fails", [
    ((1.179, 1.08), False), ((1.08, 0.981), False), ((1.181, 1.08), True), ((1.08, 0.979), True)])
def test_outputs_off_vcm_fail(outputs, fails):
    if fails:
        with pytest.raises(ugb_hand.HandError, match="from vcm, more than 100 mV"):
            ugb_hand.balanced(outputs, 1.08)
    else:
        ugb_hand.balanced(outputs, 1.08)


# bench and netlist
def test_load_of_the_bench():
    assert ugb_hand.bench_load((ROOT / "benches" / "sky130" / "ota_ac.sp").read_text()) == pytest.approx(2e-12)


def test_bench_without_load_fails():
    with pytest.raises(ugb_hand.HandError, match="no load on outn"):
        ugb_hand.bench_load((CASES / "ugb_hand_noload.sp").read_text())


def test_devices_of_the_schematic():
    devices = ugb_hand.flatten(ugb_hand.subcircuits(ugb_hand.cards(ugb_hand.SCHEMATIC)), "ota", ugb_hand.PORTS)
    units = ugb_hand.side_units(devices)
    assert sorted(unit.name for unit in units) == sorted(f"xpair.xa{index}" for index in range(1, 21))
    assert {unit.nets["d"] for unit in units} == {"fa"}

    terminals = sorted((device.name, terminal) for device, terminal in ugb_hand.output_terminals(devices))
    assert terminals == sorted([(f"xpcas.xa{index}", "d") for index in range(1, 5)]
                               + [(f"xncas.xa{index}", "d") for index in range(1, 5)]
                               + [("xsensen.xo1", "g"), ("xsensen.xo2", "g")])
    assert units[0].probe("gm") == "@m.xdut.xpair.xa1.msky130_fd_pr__nfet_01v8[gm]"


# ngspice log
def test_readings_of_a_log():
    probes = ["@m.xdut.xpair.xa1.msky130_fd_pr__nfet_01v8[gm]", "v(outn)"]
    assert ugb_hand.readings((CASES / "ugb_hand_op.txt").read_text(), probes) == {probes[0]: 2.61226729e-05, probes[1]: 1.0773546244}


def test_log_without_a_probe_or_with_nan_fails():
    log = (CASES / "ugb_hand_op.txt").read_text()
    with pytest.raises(ugb_hand.HandError, match=r"printed no v\(vcm\)"):
        ugb_hand.readings(log, ["v(vcm)"])
    with pytest.raises(ugb_hand.HandError, match=r"v\(outp\) is nan"):
        ugb_hand.readings(log, ["v(outp)"])


def test_log_with_an_error_fails():
    with pytest.raises(ugb_hand.HandError, match="ngspice failed: Error: no such parameter gmm"):
        ugb_hand.readings((CASES / "ugb_hand_error.txt").read_text(), ["v(outn)"])


def test_models_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ugb_hand.HandError, match="PDK_ROOT is not set"):
        ugb_hand.header()


# the real operating point, a ramp and an op of a few seconds
def test_operating_point_at_tt():
    hand = ugb_hand.operating_point()
    assert hand.units == 20
    assert hand.gm > 0
    assert hand.capacitance >= hand.load == pytest.approx(2e-12)
    assert all(value > 0 for _, value in hand.parts)
