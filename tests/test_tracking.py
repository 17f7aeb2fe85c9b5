import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tandemcells.checks.tracking import check

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "blocks" / "ota" / "sky130" / "ota.spice"
TABLE = ROOT / "cells" / "sky130.toml"

DIODE = "Xndiode ref ref vss ota_ndiode\n"
NBIAS = "Xnbias tail ref st1 st2 st3 st4 vbp vcp vss ota_nbias\n"
PAIR = "Xpair fa fb inp inn tail vss ota_pair\n"
LAST = "Xrdeg st1 st2 st3 st4 vss ota_rdeg\n"
TAIL = 't = ["tail", "ref", "vss", 32], '
FEED = ', fc = ["vcp", "ref", "vss", 4]'


def tracking(*args):
    return subprocess.run([sys.executable, "-m", "tandemcells.checks.tracking", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def set_key(text, cell, key, value):
    """The table text with one key of one cell set to a TOML value."""
    head = text.index(f"[cell.{cell}]\n")
    end = text.find("\n[", head + 1)
    match = re.compile(rf"^{key} = .*$", re.M).search(text, head, end if end > 0 else len(text))
    assert match, (cell, key)
    return text[:match.start()] + f"{key} = {value}" + text[match.end():]


def variant(folder, schematic=(), table=(), keys=None, extra=""):
    """The OTA schematic and the sky130 table in folder, with the netlist writer beside the table."""
    texts = [SCHEMATIC.read_text(), TABLE.read_text()]
    for index, edits in enumerate((schematic, table)):
        for old, new in edits:
            assert old in texts[index], old
            texts[index] = texts[index].replace(old, new, 1)
    for (cell, key), value in (keys or {}).items():
        texts[1] = set_key(texts[1], cell, key, value)
    shutil.copy(ROOT / "cells" / "netlists.py", folder)
    (folder / "ota.spice").write_text(texts[0])
    (folder / "sky130.toml").write_text(texts[1] + extra)
    return folder / "ota.spice", folder / "sky130.toml"


def test_ota_passes():
    run = tracking("sky130", "blocks/ota/sky130/ota.spice")
    assert run.returncode == 0, run.stderr
    assert run.stdout == ("tracking: pass bias diode Xndiode, 2 fingers at w = 4 um, l = 2 um, "
                          "equal to the pair Xpair and 46 copies (Xnbias)\n")


def test_continued_line_passes(tmp_path):
    ok, line = check("sky130", *variant(tmp_path, schematic=[(NBIAS, NBIAS.replace(" st3", "\n+ st3"))]))
    assert ok, line


# the diode, the pair or the copies one grid step off, each way
@pytest.mark.parametrize("keys, says", [
    ({("ota_ndiode", "l"): "2.005"}, "bias diode Xndiode/m1 has l = 2.005 um, pair device Xpair/a1 has l = 2 um"),
    ({("ota_ndiode", "l"): "1.995"}, "bias diode Xndiode/m1 has l = 1.995 um, pair device Xpair/a1 has l = 2 um"),
    ({("ota_ndiode", "w"): "4.005"}, "bias diode Xndiode/m1 has w = 4.005 um, pair device Xpair/a1 has w = 4 um"),
    ({("ota_ndiode", "w"): "3.995"}, "bias diode Xndiode/m1 has w = 3.995 um, pair device Xpair/a1 has w = 4 um"),
    ({("ota_pair", "l"): "2.005"}, "bias diode Xndiode/m1 has l = 2 um, pair device Xpair/a1 has l = 2.005 um"),
    ({("ota_nbias", "l"): "1.995"}, "bias diode Xndiode/m1 has l = 2 um, copy Xnbias/t1 has l = 1.995 um"),
    ({("ota_nbias", "w"): "4.005"}, "bias diode Xndiode/m1 has w = 4 um, copy Xnbias/t1 has w = 4.005 um"),
], ids=["diode_longer", "diode_shorter", "diode_wider", "diode_narrower", "pair_longer", "copies_shorter", "copies_wider"])
def test_sizes_off_by_a_grid_step_fail(tmp_path, keys, says):
    ok, line = check("sky130", *variant(tmp_path, keys=keys))
    assert not ok
    assert line == f"tracking: FAIL {says}"


def test_first_copy_differing_fails(tmp_path):
    extra = '\n[cell.ota_ntail]\nblock = "ota"\nprimitive = "array"\nmos = "nmos"\nw = 4.0\nl = 2.005\n' \
            'devices = {t = ["tail", "ref", "vss", 32]}\n'
    schematic = [(NBIAS, "Xntail tail ref vss ota_ntail\nXnbias st1 ref st2 st3 st4 vbp vcp vss ota_nbias\n")]
    ok, line = check("sky130", *variant(tmp_path, schematic, [(TAIL, "")], extra=extra))
    assert not ok
    assert line == "tracking: FAIL bias diode Xndiode/m1 has l = 2 um, copy Xntail/t1 has l = 2.005 um"


def test_last_copy_differing_fails(tmp_path):
    extra = '\n[cell.ota_nfeed]\nblock = "ota"\nprimitive = "array"\nmos = "nmos"\nw = 4.0\nl = 1.995\n' \
            'devices = {fc = ["vcp", "ref", "vss", 4]}\n'
    schematic = [(NBIAS, "Xnbias tail ref st1 st2 st3 st4 vbp vss ota_nbias\n"), (LAST, LAST + "Xnfeed vcp ref vss ota_nfeed\n")]
    ok, line = check("sky130", *variant(tmp_path, schematic, [(FEED, "")], extra=extra))
    assert not ok
    assert line == "tracking: FAIL bias diode Xndiode/m1 has l = 2 um, copy Xnfeed/fc1 has l = 1.995 um"


def test_cascoded_diode_fails(tmp_path):
    extra = '\n[cell.ota_ndcas]\nblock = "ota"\nprimitive = "ring"\nmos = "nmos"\nw = 4.0\nl = 1.0\nfingers = 2\n'
    schematic = [(DIODE, "Xndcas ref vcn mid vss ota_ndcas\nXndiode mid ref vss ota_ndiode\n")]
    ok, line = check("sky130", *variant(tmp_path, schematic, extra=extra))
    assert not ok
    assert line == "tracking: FAIL the bias diode is cascoded: Xndcas/m1 takes ref to mid, not to vss"


def test_diode_among_its_copies_fails(tmp_path):
    # the old design, with the diode one device of the copies' array
    schematic = [(DIODE, ""), (NBIAS, NBIAS.replace("tail ref", "ref tail"))]
    table = [(TAIL, f'd = ["ref", "ref", "vss", 2], {TAIL}')]
    ok, line = check("sky130", *variant(tmp_path, schematic, table))
    assert not ok
    assert line == ("tracking: FAIL Xnbias holds the bias diode and 46 other devices (Xnbias/t1 first), "
                    "the diode must be an instance of its own")


@pytest.mark.parametrize("schematic, says", [
    ([(".subckt ota inp inn outp outn vcm vdd vss", ".subckt ota inp inn outp outn vcm vdd gnd")],
     "the .subckt has no vss port"),
    ([("Xrref vdd rmid rmid ref vss ota_rref\n", "")],
     "no net joins a resistor to a MOS gate, so the schematic has no bias diode"),
    ([(LAST, LAST + "Xrvcn vdd vcn vdd vcn vss ota_rref\n")],
     "nets ref, vcn each join a resistor to a MOS gate, the check takes one reference net"),
    ([(DIODE, "")], "no MOS device draws current from the reference net ref, so the schematic has no bias diode"),
    ([(DIODE, "Xndiode ref vcn vss ota_ndiode\n")], "Xndiode/m1 draws from ref with its gate on vcn, so it is no diode"),
    ([(DIODE, DIODE + "Xnspare ref ref vss ota_ndiode\n")],
     "the bias diode is spread over Xndiode, Xnspare, it must be one instance"),
    ([(PAIR, "")], 'no input pair, no instance is of a cell with primitive = "pair"'),
    ([(NBIAS, "")], "nothing copies the bias diode Xndiode, no nmos device has its gate on ref"),
    ([("vss ota_pair", "vss ota_pairs")], "Xpair: unknown cell ota_pairs, the table has none of that name"),
    ([(DIODE, "Xndiode ref vss ota_ndiode\n")], "Xndiode gives 2 nets, cell ota_ndiode has 3 ports (d g vss)"),
    ([("vss ota_ndiode", "vss ota_ndiode m=2")], ":19: instance Xndiode takes m=2, the check refuses instance parameters"),
    ([(DIODE, DIODE + "Mspare ref ref vss vss sky130_fd_pr__nfet_01v8\n")],
     ":20: can't read 'Mspare ref ref vss vss sky130_fd_pr__nfet_01v8'"),
    ([(".subckt ota inp inn outp outn vcm vdd vss\n", "")], ":17: instance Xrref outside a .subckt"),
    ([(".ends", "")], ": .subckt ota has no .ends"),
], ids=["no_rail", "no_resistor", "two_references", "nothing_on_ref", "gate_elsewhere", "two_diodes", "no_pair",
        "no_copy", "unknown_cell", "net_count", "parameter", "garbled_line", "no_subckt", "no_ends"])
def test_broken_schematic_fails(tmp_path, schematic, says):
    ok, line = check("sky130", *variant(tmp_path, schematic))
    assert not ok
    assert line.startswith("tracking: FAIL ") and line.endswith(says)


@pytest.mark.parametrize("table, keys, says", [
    ([("l = 2.0\nfingers = 2", "l = = 2.0\nfingers = 2")], None, "is not valid TOML"),
    ([], {("ota_ndiode", "primitive"): '"diode"'}, "ota_ndiode: unknown primitive 'diode'"),
], ids=["garbled_toml", "unknown_primitive"])
def test_broken_table_fails(tmp_path, table, keys, says):
    ok, line = check("sky130", *variant(tmp_path, table=table, keys=keys))
    assert not ok
    assert line.startswith("tracking: FAIL ") and says in line


def test_missing_inputs_fail(tmp_path):
    schematic, cells = variant(tmp_path)
    assert check("sky130", tmp_path / "none.spice", cells) == (False, f"tracking: FAIL no schematic {tmp_path / 'none.spice'}")
    assert check("sky130", schematic, tmp_path / "none.toml") == (False, f"tracking: FAIL no cell table {tmp_path / 'none.toml'}")
    (tmp_path / "netlists.py").unlink()
    assert check("sky130", schematic, cells) == (
        False, f"tracking: FAIL no netlist writer {tmp_path / 'netlists.py'} beside the cell table")


def test_unknown_kit_fails():
    run = tracking("nokit", "blocks/ota/sky130/ota.spice")
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr == "tracking: FAIL unknown kit 'nokit', known kits: sg13g2, sky130\n"


def test_failure_is_one_line_on_stderr(tmp_path):
    schematic, cells = variant(tmp_path, keys={("ota_ndiode", "l"): "2.5"})
    run = tracking("sky130", schematic, cells)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr == "tracking: FAIL bias diode Xndiode/m1 has l = 2.5 um, pair device Xpair/a1 has l = 2 um\n"
