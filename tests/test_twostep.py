import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = CASES / "twostep_halves.sp"
NETLIST = CASES / "twostep_halves.spice"
VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


twostep = load("twostep", ROOT / "benches" / "twostep.py")
xhigh_tc = load("xhigh_tc", ROOT / "benches" / "sky130" / "xhigh_tc.py")

RAMP = [".control", "tran 1n 30n", ".endc"]
MEASURE = [".control", "op", "wrnodev op.ic", ".endc"]


def deck(*lines):
    return "\n".join(["halves: title", "xdut vdd outp outn 0 halves", *lines, ".end", ""])


# header and run folder
@pytest.fixture
def folder(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.0\n.temp 27\n")
    return tmp_path


def run(folder, text):
    return twostep.run(text, str(folder / "header.spice"), str(NETLIST), folder, 1.0)


def with_vod_error(error_mv):
    """The good deck with its vod target set so that the check reads error_mv."""
    text = DECK.read_text()
    assert ".param vod=0\n" in text
    return text.replace(".param vod=0\n", f".param vod={-error_mv}m\n")


# split
def test_split_a_deck():
    title, circuit, (ramp, measure) = twostep.split(deck(*RAMP, *MEASURE))
    assert title == "halves: title"
    assert circuit == ["xdut vdd outp outn 0 halves", ""]
    assert ramp == ["tran 1n 30n"]
    assert measure == ["op", "wrnodev op.ic"]


def test_split_the_case_deck():
    title, circuit, (ramp, measure) = twostep.split(DECK.read_text())
    assert title.startswith("halves:")
    assert ramp == ["tran 1n 30n"]
    assert measure[:2] == ["op", "wrnodev op.ic"]
    assert not any(line.strip().lower() in (".control", ".endc", ".end") for line in circuit)


@pytest.mark.parametrize("lines, message", [
    (RAMP, "1 control blocks"),
    (RAMP + MEASURE + MEASURE, "3 control blocks"),
    (RAMP + [".control", "op"], "not closed"),
    ([".control", "tran 1n 30n", ".control", "op", ".endc", ".endc"], "opens inside another"),
    (RAMP + ["op", ".endc"], ".endc without .control"),
])
def test_split_refuses(lines, message):
    with pytest.raises(twostep.BenchError, match=message):
        twostep.split(deck(*lines))


# solution
def test_solution_reads_wrnodev():
    assert twostep.solution((CASES / "twostep_op.ic").read_text()) == {
        "vdd": 1.0, "target": 0.0, "xdut.midp": 0.75, "outp": 0.5, "outn": 0.5}


@pytest.mark.parametrize("case, message", [
    ("twostep_garbled.ic", r"unreadable line in a node file: \.ic v\(outp\) 0\.5"),
    ("twostep_empty.ic", "holds no node"),
    ("twostep_comments.ic", "holds no node"),
])
def test_solution_refuses(case, message):
    with pytest.raises(twostep.BenchError, match=message):
        twostep.solution((CASES / case).read_text())


def test_garbled_value_is_a_bench_error():
    with pytest.raises(twostep.BenchError):
        twostep.solution((CASES / "twostep_garbled_value.ic").read_text())


# outside
@pytest.mark.parametrize("vdd", [1.2, 1.8])
def test_just_past_the_margin(vdd):
    high, low = vdd + 0.3 + 1e-6, -0.3 - 1e-6
    assert twostep.outside({"outp": high}, vdd) == [("outp", high)]
    assert twostep.outside({"outn": low}, vdd) == [("outn", low)]


@pytest.mark.parametrize("vdd", [1.2, 1.8])
def test_just_inside_the_margin(vdd):
    assert twostep.outside({"outp": vdd + 0.3 - 1e-6, "outn": -0.3 + 1e-6, "vdd": vdd, "vss": 0.0}, vdd) == []


@pytest.mark.parametrize("worst, other", [
    (("outp", 2.3), ("outn", -0.4)),
    (("outn", -0.6), ("outp", 2.2)),
    (("outp", 2.3), ("xdut.tail", 2.2)),
])
def test_worst_first_in_both_orders(worst, other):
    assert twostep.outside(dict([worst, other]), 1.8) == [worst, other]
    assert twostep.outside(dict([other, worst]), 1.8) == [worst, other]


def test_nan_node_is_not_passed():
    try:
        far = twostep.outside(twostep.solution(".ic v(outp) = nan\n"), 1.8)
    except twostep.BenchError:
        return
    assert far


# figures
def test_figures_and_checks():
    output = "\n".join([
        "Node data saved to file end.ic",
        "vod_end             =  0.000000e+00",
        "figure: gain_db = 6.123400e+01",
        "  figure: idd_ua = 1000",
        "check: vod_error_mv = -2.5e-01",
        "Note: Simulation executed from .control section",
    ])
    assert twostep.figures(output) == ({"gain_db": 61.234, "idd_ua": 1000.0}, {"vod_error_mv": -0.25})


def test_no_figures():
    assert twostep.figures("Doing analysis at TEMP = 27.000000\n") == ({}, {})


@pytest.mark.parametrize("line", ["figure: gain_db = 61.2dB", "check: vod_error_mv = ?"])
def test_unreadable_figure(line):
    with pytest.raises(twostep.BenchError, match="unreadable value"):
        twostep.figures(f"figure: idd_ua = 1000\n{line}\n")


# run with ngspice
def test_run_passes(folder):
    assert run(folder, DECK.read_text()) == {"outp_v": pytest.approx(0.5), "idd_ua": pytest.approx(1000.0)}
    assert twostep.solution((folder / "end.ic").read_text())["xdut.midp"] == pytest.approx(0.75)
    assert ".nodeset v(xdut.midp)=0.75" in (folder / "measure.sp").read_text()


@pytest.mark.parametrize("case, message", [
    ("twostep_rail_op.sp", r"1 nodes .* in op\.ic, worst lift at 1\.310 V"),
    ("twostep_rail_end.sp", r"1 nodes .* in end\.ic, worst sag at -0\.310 V"),
    ("twostep_no_end.sp", r"wrote no end\.ic"),
    ("twostep_error_ramp.sp", r"ngspice failed on ramp\.sp"),
    ("twostep_error_measure.sp", r"ngspice failed on measure\.sp"),
])
def test_run_fails(folder, case, message):
    with pytest.raises(twostep.BenchError, match=message):
        run(folder, (CASES / case).read_text())


@pytest.mark.parametrize("error_mv", [3.01, -3.01])
def test_vod_error_just_past_the_tolerance(folder, error_mv):
    with pytest.raises(twostep.BenchError, match=rf"vod ends {error_mv:.2f} mV from its target"):
        run(folder, with_vod_error(error_mv))


@pytest.mark.parametrize("error_mv", [2.99, -2.99])
def test_vod_error_just_inside_the_tolerance(folder, error_mv):
    assert run(folder, with_vod_error(error_mv))["outp_v"] == pytest.approx(0.5)


def test_nan_vod_error_fails(folder):
    with pytest.raises(twostep.BenchError):
        run(folder, (CASES / "twostep_nan.sp").read_text())


# main
@pytest.fixture
def environment(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    return monkeypatch


def test_main_prints_the_figures(environment, capsys):
    assert twostep.main(["twostep.py", str(DECK)]) == 0
    assert capsys.readouterr().out.split("\n") == ["outp_v = 0.5", "idd_ua = 1000", ""]


@pytest.mark.parametrize("variable", VARIABLES)
def test_main_without_a_variable(environment, capsys, variable):
    environment.delenv(variable)
    assert twostep.main(["twostep.py", str(DECK)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert variable in captured.err


def test_main_with_a_garbled_supply(environment, capsys):
    environment.setenv("SIGNOFF_VDD", "1.0V")
    assert twostep.main(["twostep.py", str(DECK)]) == 1
    assert capsys.readouterr().out == ""


def test_main_on_a_failing_deck(environment, capsys):
    assert twostep.main(["twostep.py", str(CASES / "twostep_rail_op.sp")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "op.ic" in captured.err


@pytest.mark.parametrize("argv", [["twostep.py"], ["twostep.py", str(DECK), "extra"]])
def test_main_usage(capsys, argv):
    assert twostep.main(argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("usage:")


# xhigh_tc --twostep
@pytest.mark.parametrize("argv", [
    ["xhigh_tc.py"],
    ["xhigh_tc.py", "--twostep", str(DECK), "extra"],
    ["xhigh_tc.py", str(DECK), "extra"],
])
def test_xhigh_tc_usage(capsys, argv):
    assert xhigh_tc.main(argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("python3 benches/sky130/xhigh_tc.py [--twostep")


def test_xhigh_tc_twostep_without_a_deck(monkeypatch, capsys):
    for variable in VARIABLES + ("SIGNOFF_TEMP", "SIGNOFF_RES"):
        monkeypatch.delenv(variable, raising=False)
    assert xhigh_tc.main(["xhigh_tc.py", "--twostep"]) == 2
    assert capsys.readouterr().err.startswith("python3 benches/sky130/xhigh_tc.py [--twostep")


# the servo and its target are the bench's, so only the block's ports and inner nodes are judged
def test_bench_nodes_are_not_judged():
    values = {"target": -0.4, "integ": 2.0, "outp": 0.9, "xdut.mid": 0.5}
    assert twostep.outside(values, 1.8, {"outp", "outn"}) == []
    assert twostep.outside({**values, "xdut.mid": 2.2}, 1.8, {"outp", "outn"}) == [("xdut.mid", 2.2)]
    assert twostep.outside({**values, "outn": -0.31}, 1.8, {"outp", "outn"}) == [("outn", -0.31)]


def test_deck_without_one_block_fails():
    with pytest.raises(twostep.BenchError):
        twostep.dut_nodes(["vsup vdd 0 1", "r1 vdd 0 1k"])
    with pytest.raises(twostep.BenchError):
        twostep.dut_nodes(["xdut a b amp", "xdut c d amp"])
    assert twostep.dut_nodes(["vsup vdd 0 1", "XDUT inp inn outp amp"]) == {"inp", "inn", "outp"}


# the ac bench gives vod on its command line, the swing bench takes it from the header
def test_params_from_the_command_line():
    assert twostep.arguments(["twostep.py", "--param", "vod=0", "deck.sp"]) == ("deck.sp", ["vod=0"])
    assert twostep.arguments(["twostep.py", "deck.sp"]) == ("deck.sp", [])
    assert twostep.arguments(["twostep.py", "--param", "vod=0"]) is None
    assert twostep.arguments(["twostep.py", "--param"]) is None
    assert twostep.params(["vod=-0.4", "ramp=20u"]) == [".param vod=-0.4", ".param ramp=20u"]
    for word in ("vod", "=0", "vod=", "2x=1", "vod=0 1"):
        with pytest.raises(twostep.BenchError):
            twostep.params([word])


# the ramps again with finer steps when the model's false state shows
def test_seconds():
    assert twostep.seconds("50n") == pytest.approx(5e-8)
    assert twostep.seconds("0.1u") == pytest.approx(1e-7)
    assert twostep.seconds("2e-9") == pytest.approx(2e-9)
    with pytest.raises(twostep.BenchError):
        twostep.seconds("fast")


def test_finer_scales_the_largest_step_only():
    block = ["op", "tran 0.1u 200u 0 50n", "tran 0.1u 30u"]
    assert twostep.finer(block, 1.0) == block
    assert twostep.finer(block, 0.4) == ["op", "tran 0.1u 200u 0 2e-08", "tran 0.1u 30u"]
    with pytest.raises(twostep.BenchError):
        twostep.finer(["tran 0.1u 200u 0 soon"], 0.4)


def test_false_state_every_time_fails_after_the_retries(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.0\n.temp 27\n")
    with pytest.raises(twostep.OutsideRails):
        twostep.run((CASES / "twostep_rail_op.sp").read_text(), str(header), str(CASES / "twostep_halves.spice"), tmp_path, 1.0)
    assert capsys.readouterr().err.count("again with the ramps' time steps") == len(twostep.STEP_SCALES) - 1


# a measurement deck on the circuit and ramp of another bench
def test_borrowed_takes_circuit_and_ramp_from_the_base():
    base = (CASES / "twostep_halves.sp").read_text()
    text = twostep.borrowed(base, "other: a second measurement\n* a comment\n.control\nop\n.endc\n.end\n")
    title, circuit, (ramp, measure) = twostep.split(text)
    _, base_circuit, (base_ramp, _) = twostep.split(base)
    assert title == "other: a second measurement"
    assert [line for line in circuit if line.strip()] == [line for line in base_circuit if line.strip()]
    assert ramp == base_ramp and measure == ["op"]


@pytest.mark.parametrize("deck", [
    "other\nr1 a 0 1k\n.control\nop\n.endc\n",
    "other\n.control\nop\n.endc\n.control\nop\n.endc\n",
    "other\nop\n",
])
def test_borrowed_refuses_a_deck_with_more(deck):
    with pytest.raises(twostep.BenchError):
        twostep.borrowed((CASES / "twostep_halves.sp").read_text(), deck)


# --circuit: a measurement deck alone, on the circuit and ramp of another deck
@pytest.fixture
def measurement(tmp_path):
    _, _, (_, measure) = twostep.split(DECK.read_text())
    path = tmp_path / "measure_only.sp"
    path.write_text("\n".join(["measure only", ".control", *measure, ".endc", ".end", ""]))
    return path


def test_main_with_a_circuit_prints_the_figures(environment, capsys, measurement):
    assert twostep.main(["twostep.py", "--circuit", str(DECK), str(measurement)]) == 0
    assert capsys.readouterr().out.split("\n") == ["outp_v = 0.5", "idd_ua = 1000", ""]


def test_main_with_a_missing_circuit(environment, capsys, measurement, tmp_path):
    assert twostep.main(["twostep.py", "--circuit", str(tmp_path / "none.sp"), str(measurement)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "none.sp" in captured.err


def test_main_with_a_circuit_refuses_a_whole_deck(environment, capsys):
    assert twostep.main(["twostep.py", "--circuit", str(DECK), str(DECK)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("argv", [["twostep.py", "--circuit"], ["twostep.py", "--circuit", "base.sp"]])
def test_main_with_a_circuit_and_no_deck(capsys, argv):
    assert twostep.main(argv) == 2
    assert capsys.readouterr().out == ""


# a log that says the run failed
@pytest.mark.parametrize("line", [
    "Error: no such vector v(out)",
    "error: unknown subckt",
    "Fatal error in op",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-19: trouble with node \"x\"",
    "ngspice.c: simulation(s) aborted",
])
def test_failures_finds_each_kind(line):
    assert twostep.failures(f"Circuit: test\n{line}\nfigure: a = 1\n") == [line]


def test_failures_passes_a_clean_log():
    assert twostep.failures("Circuit: test\nNote: No compatibility mode selected!\nfigure: a = 1\n") == []


def test_circuit_arguments():
    assert twostep.circuit_arguments(["t", "--circuit", "base.sp", "--param", "vod=0", "deck.sp"]) == ("base.sp", "deck.sp", ["vod=0"])
    assert twostep.circuit_arguments(["t", "deck.sp"]) == (None, "deck.sp", [])
    assert twostep.circuit_arguments(["t", "--circuit", "base.sp"]) is None
