import cmath
import contextlib
import importlib.util
import io
import math
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "sky130" / "ota_cmloop.sp"
CIRCUIT = ROOT / "benches" / "sky130" / "ota_ac.sp"
SCHEMATIC = ROOT / "blocks" / "ota" / "sky130" / "ota.spice"

spec = importlib.util.spec_from_file_location("cmloop", ROOT / "benches" / "cmloop.py")
cmloop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cmloop)

# signoff's header at tt, 27 C and 1.8 V, its models under $PDK_ROOT/sky130A/libs.tech/combined
PARAMETERS = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
          "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
          "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
POINT = [".option seed=1", ".temp 27.0", ".param vdd=1.8"]
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

SENSE_P = "Xsensep vdd outp st1 rt vcm st2 vss ota_sense"
SENSE_N = "Xsensen vdd outn st3 rt vcm st4 vss ota_sense"
SINK = "Xsink xr rep xa xb vss ota_sink"


def flattened(path):
    """A netlist with its includes written out, as signoff hands the cells to a bench."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if words[:1] == [".include"]:
            lines += flattened(Path(path).parent / words[1].strip("\"'")).split("\n")
        else:
            lines.append(line)
    return "\n".join(lines)


def curve(name):
    return cmloop.curve((CASES / name).read_text())


# netlist rewrite
def test_break_of_the_sense_drains():
    text = (CASES / "cmloop_netlist.spice").read_text()
    lines = cmloop.broken(text).split("\n")
    original = text.split("\n")
    at = original.index(SENSE_N)
    assert lines[at - 1] == SENSE_P.replace(" rt ", " rts ")
    assert lines[at] == SENSE_N.replace(" rt ", " rts ")
    assert lines[at + 1:at + 3] == ["vinject rts rt dc 0 ac 0", "iinject 0 rt dc 0 ac 0"]
    assert lines[:at - 1] == original[:at - 1]
    assert lines[at + 3:] == original[at + 1:]


def test_break_of_the_schematic():
    text = flattened(SCHEMATIC)
    lines = cmloop.broken(text).split("\n")
    assert len(lines) == len(text.split("\n")) + 2
    changed = [line for line in lines if line not in text.split("\n")]
    assert changed == [SENSE_P.replace(" rt ", " rts "), SENSE_N.replace(" rt ", " rts "),
                       "vinject rts rt dc 0 ac 0", "iinject 0 rt dc 0 ac 0"]


def test_break_across_a_continuation_and_in_capitals():
    lines = cmloop.broken((CASES / "cmloop_continued.spice").read_text()).split("\n")
    assert "Xsensep vdd outp st1 rts vcm st2 vss ota_sense mult=2" in lines
    assert "Xsensen vdd outn st3 rts vcm st4 vss OTA_SENSE" in lines
    assert lines[lines.index("Xsensen vdd outn st3 rts vcm st4 vss OTA_SENSE") + 1] == "vinject rts rt dc 0 ac 0"


@pytest.mark.parametrize("case, message", [
    ("cmloop_flattened.spice", "has 0 instances of ota_sense with cd on rt, not 2"),
    ("cmloop_once.spice", "has 1 instances of ota_sense with cd on rt, not 2"),
    ("cmloop_thrice.spice", "has 3 instances of ota_sense with cd on rt, not 2"),
    ("cmloop_no_cell.spice", "no .subckt ota_sense with a port cd"),
    ("cmloop_taken.spice", "the net rts is already in .subckt ota"),
])
def test_break_refused(case, message):
    with pytest.raises(cmloop.LoopError, match=message):
        cmloop.broken((CASES / case).read_text())


def test_netlist_without_the_ota_is_refused():
    text = (CASES / "cmloop_netlist.spice").read_text()
    with pytest.raises(cmloop.LoopError, match="no .subckt ota$"):
        cmloop.broken(text.replace(".subckt ota ", ".subckt amp "))
    with pytest.raises(cmloop.LoopError, match=".subckt ota is not closed"):
        cmloop.broken(text.replace(".ends ota", ""))


# loop gain curve
def test_curve_of_a_run():
    rows = curve("cmloop_good.txt")
    assert len(rows) == 19
    assert rows[0] == (10.0, 60.316828938, -0.10637209506)
    cmloop.judge(rows)


@pytest.mark.parametrize("case, message", [
    ("cmloop_garbled.txt", "line 5 is not 4 numbers"),
    ("cmloop_fields.txt", "line 5 has 3 fields, not 4"),
    ("cmloop_frequencies.txt", "line 5 gives the frequencies 1000 and 1100"),
    ("cmloop_nan.txt", "line 5 holds a value that is not finite"),
])
def test_garbled_curve_fails(case, message):
    with pytest.raises(cmloop.LoopError, match=message):
        curve(case)


def test_empty_curve_fails():
    with pytest.raises(cmloop.LoopError, match="holds 0 rows"):
        cmloop.curve("\n")


@pytest.mark.parametrize("case, message", [
    ("cmloop_never.txt", "crosses 0 dB 0 times"),
    ("cmloop_twice.txt", "crosses 0 dB 2 times, after 1000, 1e\\+04 Hz"),
    ("cmloop_thrice.txt", "crosses 0 dB 3 times"),
    ("cmloop_below.txt", "-5.0 dB at 10 Hz, so the loop never crosses 0 dB downwards"),
    ("cmloop_positive.txt", "phase is 178.0 deg at 10 Hz, so the feedback is positive"),
])
def test_curve_refused(case, message):
    with pytest.raises(cmloop.LoopError, match=message):
        cmloop.judge(curve(case))


# the deck's phase starts within 180 deg of zero, so a start beyond 90 deg either way is a negative loop gain
@pytest.mark.parametrize("start", [89.9, -89.9, 0.0])
def test_phase_start_of_negative_feedback(start):
    cmloop.judge([(10.0, 40.0, start), (1e6, 10.0, start - 60), (1e7, -10.0, start - 120)])


@pytest.mark.parametrize("start", [90.1, -90.1, 179.9, -179.9])
def test_phase_start_of_positive_feedback(start):
    with pytest.raises(cmloop.LoopError, match="the feedback is positive"):
        cmloop.judge([(10.0, 40.0, start), (1e6, 10.0, start - 60), (1e7, -10.0, start - 120)])


# a crossing between two rows counts once, whichever side the rows lie on
@pytest.mark.parametrize("levels, crossings", [
    ((40.0, 0.1, -0.1), 1), ((40.0, 0.0, -0.1), 1), ((40.0, -0.1, 0.1), 2), ((40.0, 0.1, 0.2), 0)])
def test_crossings_just_either_side(levels, crossings):
    rows = [(10.0 ** (index + 1), level, -10.0 * index) for index, level in enumerate(levels)]
    if crossings == 1:
        cmloop.judge(rows)
    else:
        with pytest.raises(cmloop.LoopError, match=f"crosses 0 dB {crossings} times"):
            cmloop.judge(rows)


# runs: a fake signoff environment
def signoff_environment(folder, monkeypatch, netlist, header):
    """The run folder of a bench run on netlist, with signoff's variables and ngspice settings."""
    run, init = folder / "run", folder / "init"
    run.mkdir()
    init.mkdir()
    (init / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text(netlist)
    for name, value in [("SPICE_USERINIT_DIR", init), ("SIGNOFF_DIR", run), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_HEADER", folder / "header.spice"), ("SIGNOFF_NETLIST", folder / "cells.spice")]:
        monkeypatch.setenv(name, str(value))
    return run


@pytest.fixture
def environment(tmp_path, monkeypatch):
    def place(netlist, header):
        return signoff_environment(tmp_path, monkeypatch, netlist, header)
    return place


def kit_header():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be found")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    return PARAMETERS + [f".include {combined / name}" for name in MODELS] + POINT


def bench(*given):
    words = [word for name in ("vod=0",) + given for word in ("--param", name)]
    return cmloop.main(["cmloop.py", "--circuit", str(CIRCUIT), *words, str(DECK)])


def printed(output):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in output.strip().split("\n"))}


def test_usage(capsys):
    assert cmloop.main(["cmloop.py"]) == 2
    assert cmloop.main(["cmloop.py", "--param", "vod=0"]) == 2
    assert capsys.readouterr().err.startswith("python3 benches/cmloop.py --circuit BENCH [--param NAME=VALUE]... DECK")


def test_missing_variable_fails(environment, monkeypatch, capsys):
    environment((CASES / "cmloop_netlist.spice").read_text(), [".param vdd=1.8"])
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert bench() == 1
    captured = capsys.readouterr()
    assert (captured.out, captured.err) == ("", "cmloop: SIGNOFF_NETLIST is not set\n")


def test_unbroken_netlist_fails_before_any_run(environment, capsys):
    run = environment((CASES / "cmloop_once.spice").read_text(), [".param vdd=1.8"])
    assert bench() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and "has 1 instances of ota_sense" in captured.err
    assert not (run / "ramp.sp").exists()


# a linear stand-in whose loop gain is 2 gm_sense (rt) gm_rep (rep) gm_sink (out), the break seeing 500 kohm
# on the sense side and 50 kohm on the other, so neither injection alone gives the loop gain
def known_loop(frequency, crt):
    s = 2j * math.pi * frequency
    sides = [1 / (1 / 50e3 + 2 / 1e6 + s * crt), 1 / (1 / 10e3 + s * 1e-12), 1 / (1 / 1e6 + s * 2e-12)]
    gain = 2 * 50e-6 * 100e-6 * 20e-6 * math.prod(abs(side) for side in sides)
    return gain, sum(math.degrees(cmath.phase(side)) for side in sides)


def known_crossover(crt):
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if known_loop(middle, crt)[0] > 1 else (low, middle)
    return low, 180 + known_loop(low, crt)[1]


@pytest.mark.parametrize("crt", ["1f", "0.2p"])
def test_known_loop(environment, capsys, crt):
    environment((CASES / "cmloop_known.spice").read_text(), [".param vdd=1.8", ".temp 27"])
    assert bench(f"crt={crt}") == 0
    found = printed(capsys.readouterr().out)
    ugf, margin = known_crossover(float(crt.replace("f", "e-15").replace("p", "e-12")))
    assert found["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=5e-3)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.1)


def test_known_loop_just_past_the_crossover(environment):
    run = environment((CASES / "cmloop_known.spice").read_text(), [".param vdd=1.8", ".temp 27"])
    assert bench("crt=1f") == 0
    rows = cmloop.curve((run / "cmloop.txt").read_text())
    frequency, level, phase = next(row for row in rows if row[1] <= 0)
    gain, expected = known_loop(frequency, 1e-15)
    assert gain < 1
    assert level == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert phase == pytest.approx(expected, abs=0.05)


# with 0.2 pF on rt the third pole takes the phase to -250 deg at 10 GHz, which must not wrap to +110
def test_known_loop_phase_past_minus_180(environment):
    run = environment((CASES / "cmloop_known.spice").read_text(), [".param vdd=1.8", ".temp 27"])
    assert bench("crt=0.2p") == 0
    frequency, level, phase = cmloop.curve((run / "cmloop.txt").read_text())[-1]
    assert phase < -180
    assert phase == pytest.approx(known_loop(frequency, 0.2e-12)[1], abs=0.5)


# the OTA at tt, three runs of about 10 s
@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    with pytest.MonkeyPatch.context() as monkeypatch:
        folder = tmp_path_factory.mktemp("typical")
        return run_ota(folder, monkeypatch, flattened(SCHEMATIC))


def run_ota(folder, monkeypatch, netlist):
    run = signoff_environment(folder, monkeypatch, netlist, kit_header())
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = bench()
    return code, out.getvalue(), err.getvalue(), run


def test_ota_at_tt(typical):
    code, out, err, run = typical
    assert code == 0, err
    found = printed(out)
    assert set(found) == {"pm_deg", "ugf_mhz"}
    assert 20 < found["pm_deg"] < 90
    assert 1 < found["ugf_mhz"] < 50
    rows = cmloop.curve((run / "cmloop.txt").read_text())
    assert rows[0][0] == 10.0 and rows[-1][0] == pytest.approx(1e10)
    assert "vinject rts rt dc 0 ac 0" in (run / "cells_cmloop.spice").read_text()


def test_ota_with_its_sense_flipped(tmp_path, monkeypatch):
    netlist = flattened(SCHEMATIC)
    assert netlist.count(SENSE_P) == 1 and netlist.count(SENSE_N) == 1
    netlist = netlist.replace(SENSE_P, "Xsensep vdd vcm st1 rt outp st2 vss ota_sense")
    netlist = netlist.replace(SENSE_N, "Xsensen vdd vcm st3 rt outn st4 vss ota_sense")
    netlist = "* deliberate test bug: the sense pairs take vcm on the output side and the output on the vcm side\n" + netlist
    code, out, err, _ = run_ota(tmp_path, monkeypatch, netlist)
    assert code == 1
    assert out == ""
    assert err.count("\n") == 1


def test_ota_with_a_pole_on_rep(tmp_path, monkeypatch, typical):
    netlist = flattened(SCHEMATIC)
    assert netlist.count(SINK) == 1
    netlist = netlist.replace(SINK, SINK + "\ncextra rep vss 1p")
    netlist = "* deliberate test bug: 1 pF on rep adds a pole to the common-mode loop\n" + netlist
    code, out, err, _ = run_ota(tmp_path, monkeypatch, netlist)
    assert code == 0, err
    assert printed(out)["pm_deg"] < printed(typical[1])["pm_deg"] - 3
