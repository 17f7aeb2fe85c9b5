import importlib.util
import shutil
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("bode", ROOT / "studies" / "ota" / "bode.py")
bode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bode)

SVG = "{http://www.w3.org/2000/svg}"
RUN_FOLDERS = ("ac/tt_temp_27_vdd_1.8", "ac_tc/ff_rlow_temp_125_vdd_1.98", "ac/ss_rhigh_temp_125_vdd_1.62")
CURVES = ("bode_good.txt", "bode_rising.txt", "bode_twice_through.txt")


def crossing(name):
    return bode.crossover(*bode.read_bode(CASES / name))


def spec_folder(root, folders=RUN_FOLDERS, files=CURVES, name="bode.txt"):
    for folder, case in zip(folders, files):
        (root / folder).mkdir(parents=True)
        shutil.copy(CASES / case, root / folder / name)
    return root


def run(capsys, *words):
    code = bode.main(list(words))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# reading
def test_good_data():
    frequency, magnitude, phase = bode.read_bode(CASES / "bode_good.txt")
    assert len(frequency) == len(magnitude) == len(phase) == 10
    assert (frequency[0], frequency[-1]) == (1.0, 1e9)
    assert magnitude[0] == pytest.approx(75.611167309)
    assert phase[-1] == pytest.approx(-289.36307129)


def test_rows_are_sorted_by_frequency():
    assert bode.read_bode(CASES / "bode_falling.txt") == bode.read_bode(CASES / "bode_rising.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(bode.BodeError, match="can't read .*bode.txt"):
        bode.read_bode(tmp_path / "bode.txt")


@pytest.mark.parametrize("case, message", [
    ("bode_garbled.txt", "line 6: .* is not four numbers"),
    ("bode_fields.txt", "line 6 has 3 fields, not 4"),
    ("bode_nan.txt", "line 6 holds a value that is not finite"),
    ("bode_frequencies.txt", "line 6: the frequencies 100000 and 1e\\+06 differ"),
    ("bode_twice.txt", "gives 100000 Hz twice"),
])
def test_garbled_file_fails(case, message):
    with pytest.raises(bode.BodeError, match=message):
        bode.read_bode(CASES / case)


def test_four_rows_fail_and_five_pass():
    with pytest.raises(bode.BodeError, match="holds 4 rows, fewer than 5"):
        bode.read_bode(CASES / "bode_four_rows.txt")
    assert len(bode.read_bode(CASES / "bode_five_rows.txt")[0]) == 5


# crossover
@pytest.mark.parametrize("case", ["bode_rising.txt", "bode_falling.txt"])
def test_crossover_between_two_rows(case):
    # 6 dB at 1 MHz, -14 dB at 10 MHz: 0.3 of the decade, with the phase 0.3 of the way from -100 to -120 deg
    frequency, phase = crossing(case)
    assert frequency == pytest.approx(10 ** 6.3)
    assert frequency == pytest.approx(1.99526e6, rel=1e-5)
    assert phase == pytest.approx(-106)


def test_crossover_of_the_bench_curve():
    # 11.8498 dB at 10 MHz, -8.6589 dB at 100 MHz
    frequency, phase = crossing("bode_good.txt")
    assert frequency == pytest.approx(37.8264e6, rel=1e-5)
    assert phase == pytest.approx(-121.9007, abs=1e-3)


def test_first_fall_is_the_crossover():
    frequency, phase = crossing("bode_twice_through.txt")
    assert frequency == pytest.approx(10 ** 3.5)
    assert phase == pytest.approx(-15)


def test_crossover_on_the_last_row():
    assert crossing("bode_ends_at_zero.txt") == (pytest.approx(1e7), pytest.approx(-120))


@pytest.mark.parametrize("case", ["bode_ends_above.txt", "bode_below.txt"])
def test_curve_that_never_crosses_fails(case):
    with pytest.raises(bode.BodeError, match="never falls through 0 dB"):
        crossing(case)


# figure
def test_figure_has_three_curves_and_names_the_run(tmp_path, capsys):
    spec = spec_folder(tmp_path / "spec")
    out = tmp_path / "bode.svg"
    code, printed, _ = run(capsys, "--bench", "ac", "--spec", str(spec), "--run", "O3 <tc>", "--out", str(out))
    assert (code, printed) == (0, f"bode: wrote {out}\n")
    text = out.read_text()
    assert text.splitlines()[1] == "<!-- written by studies/ota/bode.py from the bode.txt of the ac and ac_tc benches -->"
    tree = ElementTree.fromstring(text)
    assert len(tree.findall(f"{SVG}polyline")) == 6
    labels = [element.text for element in tree.iter(f"{SVG}text")]
    assert "sky130 OTA differential gain, run O3 <tc>" in labels
    assert {"tt, 27 C, 1.8 V", "ff_rlow, 125 C, 1.98 V", "ss_rhigh, 125 C, 1.62 V"} <= set(labels)
    assert "ac_tc, with the res_xhigh_po coefficient" in labels
    assert "0 dB at 37.8 MHz, PM 58.1 deg" in labels
    assert {"0 dB", "-180 deg", "1 kHz", "1 GHz"} <= set(labels)


def test_figure_from_signoff_sim_folders(tmp_path, capsys):
    plain = spec_folder(tmp_path / "ac", ("ac/tt_temp_27.0_vdd_1.8", "ac/ss_rhigh_temp_125.0_vdd_1.62"), CURVES[:2])
    coefficient = spec_folder(tmp_path / "ac_tc", ("ac_tc/ff_rlow_temp_125.0_vdd_1.98",), CURVES[2:])
    out = tmp_path / "bode.svg"
    code, _, _ = run(capsys, "--bench", "ac", "--spec", str(plain), "--spec", str(coefficient), "--run", "S1", "--out", str(out))
    assert code == 0
    assert len(ElementTree.fromstring(out.read_text()).findall(f"{SVG}polyline")) == 6


def test_cm_loop_figure(tmp_path, capsys):
    folders = ("cmloop/tt_temp_27_vdd_1.8", "cmloop/ff_rlow_temp_125_vdd_1.98", "cmloop/ss_rhigh_temp_125_vdd_1.62")
    spec = spec_folder(tmp_path / "spec", folders, name="cmloop.txt")
    out = tmp_path / "cmloop.svg"
    code, _, _ = run(capsys, "--bench", "cmloop", "--spec", str(spec), "--run", "O3", "--out", str(out))
    assert code == 0
    text = out.read_text()
    assert text.splitlines()[1] == "<!-- written by studies/ota/bode.py from the cmloop.txt of the cmloop bench -->"
    assert "sky130 OTA CM loop gain, run O3" in text


def failure(capsys, tmp_path, spec, bench="ac"):
    out = tmp_path / "bode.svg"
    code, printed, error = run(capsys, "--bench", bench, "--spec", str(spec), "--run", "O3", "--out", str(out))
    assert (code, printed, out.exists()) == (1, "", False)
    assert len(error.splitlines()) == 1 and error.startswith("bode: ")
    return error


def test_missing_folder_fails(tmp_path, capsys):
    spec = spec_folder(tmp_path / "spec", RUN_FOLDERS[:2], CURVES[:2])
    assert "no run folder of ss_rhigh, 125 C, 1.62 V" in failure(capsys, tmp_path, spec)


def test_cm_loop_without_its_folders_fails(tmp_path, capsys):
    spec = spec_folder(tmp_path / "spec")
    assert "no run folder of tt, 27 C, 1.8 V" in failure(capsys, tmp_path, spec, "cmloop")


def test_missing_file_in_a_folder_fails(tmp_path, capsys):
    spec = spec_folder(tmp_path / "spec")
    (spec / RUN_FOLDERS[1] / "bode.txt").unlink()
    assert "can't read" in failure(capsys, tmp_path, spec)


@pytest.mark.parametrize("case, message", [
    ("bode_garbled.txt", "is not four numbers"),
    ("bode_four_rows.txt", "fewer than 5"),
    ("bode_ends_above.txt", "bode.txt never falls through 0 dB"),
])
def test_one_bad_curve_draws_nothing(tmp_path, capsys, case, message):
    spec = spec_folder(tmp_path / "spec", files=(CURVES[0], case, CURVES[2]))
    assert message in failure(capsys, tmp_path, spec)


def test_folders_of_both_namings_fail(tmp_path, capsys):
    spec = spec_folder(tmp_path / "spec", (*RUN_FOLDERS, "ac/tt_temp_27.0_vdd_1.8"), (*CURVES, CURVES[0]))
    assert "tt, 27 C, 1.8 V has 2 run folders" in failure(capsys, tmp_path, spec)


def test_empty_run_name_fails(tmp_path, capsys):
    out = tmp_path / "bode.svg"
    code, _, error = run(capsys, "--bench", "ac", "--spec", str(spec_folder(tmp_path / "spec")), "--run", " ", "--out", str(out))
    assert (code, error, out.exists()) == (1, "bode: give the run's name with --run\n", False)


def test_unwritable_output_fails(tmp_path, capsys):
    out = tmp_path / "missing" / "bode.svg"
    code, _, error = run(capsys, "--bench", "ac", "--spec", str(spec_folder(tmp_path / "spec")), "--run", "O3", "--out", str(out))
    assert (code, len(error.splitlines())) == (1, 1)
    assert error.startswith(f"bode: can't write {out}")
