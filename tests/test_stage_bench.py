import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "stage.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stage = load("stage_bench", BENCH)
ugb_hand = load("ugb_hand", ROOT / "studies" / "ota" / "ugb_hand.py")

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
VDD = {"sky130": 1.8, "sg13g2": 1.2}


def netlist(tmp_path, text, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def log(name):
    return (CASES / f"stage_log_{name}.txt").read_text()


# netlist reader
def test_schematic_hierarchy():
    kit, ports, nmos, pmos = stage.transistors(CASES / "stage_schematic_sky130.spice")
    assert kit.name == "sky130"
    assert ports == ["in", "out", "vdd", "vss"]
    assert [device.path for device in nmos] == [("xn", "xm1"), ("xn", "xm2")]
    assert [device.path for device in pmos] == [("xp", "xhalf", "xm1")]
    assert kit.probe(pmos[0], "gm") == f"@m.xdut.xp.xhalf.xm1.m{PFET}[gm]"


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_stage_schematic(kit_name):
    kit, _, nmos, pmos = stage.transistors(ROOT / "blocks" / "stage" / kit_name / "stage.spice")
    assert kit.name == kit_name
    assert [device.path for device in nmos] == [("xn", f"xm{finger}") for finger in range(1, 5)]
    assert [device.path for device in pmos] == [("xp", f"xm{finger}") for finger in range(1, 5)]


def test_extracted_sky130():
    kit, ports, nmos, pmos = stage.transistors(CASES / "stage_extracted_sky130.spice")
    assert ports == ["vdd", "in", "out", "vss"]
    assert [device.path for device in nmos] == [("x0",), ("x1",), ("x2",)]
    assert [device.path for device in pmos] == [("x3",), ("x4",), ("x5",)]
    assert kit.probe(nmos[1], "gm") == f"@m.xdut.x1.m{NFET}[gm]"


def test_extracted_sg13g2():
    kit, _, nmos, pmos = stage.transistors(CASES / "stage_extracted_sg13g2.spice")
    assert kit.name == "sg13g2"
    assert kit.probe(nmos[0], "gm") == "@n.xdut.x0.nsg13_lv_nmos[gm]"
    assert kit.probe(pmos[2], "gm") == "@n.xdut.x5.nsg13_lv_pmos[gm]"


@pytest.mark.parametrize("case, reason", [
    ("stage_nostage.spice", "holds no .subckt stage"),
    ("stage_third.spice", "holds sky130_fd_pr__res_xhigh_po_0p35 besides"),
    ("stage_no_nmos.spice", f"holds no {NFET}"),
])
def test_netlist_case_fails(case, reason):
    with pytest.raises(stage.BenchError, match=reason):
        stage.transistors(CASES / case)


@pytest.mark.parametrize("lines, reason", [
    ([f"Xm1 out in vss vss {NFET}"], f"holds no {PFET}"),
    ([f"Xm1 out in vss vss {NFET}", "Xm2 out out vdd vdd sg13_lv_pmos"], "transistors of both kits"),
    ([f"Xm1 out in vss vss {NFET}", f"Xm2 out out vdd vdd {PFET}", f"Xm3 out in vss vss {NFET}_lvt"],
     f"holds {NFET}_lvt besides"),
    ([f"Xm1 out in vss vss {NFET}", f"Xm2 out out vdd vdd {PFET}", "M3 out in vss vss nfet"], "neither a subcircuit"),
    ([f"Xm1 out in vss vss {NFET} m=2", f"Xm2 out out vdd vdd {PFET}"], "multiplier"),
    (["Xa out in vss stage_half", f"Xm2 out out vdd vdd {PFET}"], "gives 3 nets to stage_half, which has 4"),
    ([], "no transistor of either kit"),
])
def test_netlist_fails(tmp_path, lines, reason):
    half = [".subckt stage_half d g s b", f"Xm1 d g s b {NFET}", ".ends"]
    path = netlist(tmp_path, "\n".join([*half, ".subckt stage in out vdd vss", *lines, ".ends", ""]))
    with pytest.raises(stage.BenchError, match=reason):
        stage.transistors(path)


@pytest.mark.parametrize("text, reason", [
    (".subckt stage in out vdd\n.ends\n", "has the ports in out vdd, not in out vdd vss"),
    (".subckt stage in out vdd vss\n", "not closed"),
    ("+ w=4\n", "begins with a continuation line"),
    ('.include "cells.spice"\n', "includes itself"),
    ('.include "missing.spice"\n', "can't read"),
])
def test_unreadable_netlist_fails(tmp_path, text, reason):
    with pytest.raises(stage.BenchError, match=reason):
        stage.transistors(netlist(tmp_path, text))


# log and figures
def test_figures_of_a_log():
    found = stage.figures(stage.results(log("good")))
    assert found == {"gain": 1.70137, "gm_ratio": pytest.approx(0.000165503 / 9.6313e-05), "idd_ua": 10.0001}


@pytest.mark.parametrize("name, reason", [
    ("missing", "printed no gm_p"),
    ("nan", "gain is nan"),
    ("error", "no such device or model name"),
])
def test_bad_log_fails(name, reason):
    with pytest.raises(stage.BenchError, match=reason):
        stage.results(log(name))


def test_transient_fallback_fails():
    with pytest.raises(stage.BenchError, match="transient fallback"):
        stage.results(log("good") + "Note: Transient op started\nNote: Transient op finished successfully\n")


@pytest.mark.parametrize("line", ["result: gain = ", "result: gain = 1.7e", "result: gain 1.70137"])
def test_unreadable_result_fails(line):
    with pytest.raises(stage.BenchError, match="unreadable result line"):
        stage.results(log("good").replace("result: gain = 1.70137", line))


def test_repeated_result_fails():
    with pytest.raises(stage.BenchError, match="printed gain twice"):
        stage.results(log("good") + "result: gain = 1.7\n")


@pytest.mark.parametrize("idd_ua", [9.901, 10.0, 10.099])
def test_current_within_one_percent(idd_ua):
    stage.check_current(idd_ua)


@pytest.mark.parametrize("idd_ua", [9.899, 10.101])
def test_current_past_one_percent_fails(idd_ua):
    with pytest.raises(stage.BenchError, match="more than 1% from 10 uA"):
        stage.check_current(idd_ua)


# command as signoff runs it
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be found")
    return Path(root)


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


def kit_setup(kit):
    root = pdk_root()
    if kit == "sky130":
        header = ugb_hand.section(root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice", "tt")
        init = ["set ngbehavior=hsa"]
    else:
        models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        header = [f".lib {models}/cornerMOSlv.lib mos_tt"]
        init = [f"osdi {path}" for path in sorted((models.parent / "osdi").glob("*.osdi"))]
    header += [".option seed=1", ".temp 27", f".param vdd={VDD[kit]}"]
    return header, ["set num_threads=1", "set ng_nomodcheck", *init]


def command(tmp_path, kit, text, **changes):
    header, init = kit_setup(kit)
    (tmp_path / "init").mkdir()
    (tmp_path / "run").mkdir()
    (tmp_path / "init" / ".spiceinit").write_text("\n".join(init) + "\n")
    (tmp_path / "header.spice").write_text("\n".join(header) + "\n")
    (tmp_path / "cells.spice").write_text(text)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(tmp_path / "init"), "SIGNOFF_DIR": str(tmp_path / "run"),
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": str(VDD[kit])}
    for name, value in changes.items():
        if value is None:
            environment.pop(name)
        else:
            environment[name] = value
    return subprocess.run([sys.executable, "benches/stage.py"], cwd=ROOT, env=environment, capture_output=True, text=True)


def printed(output):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in output.strip().split("\n"))}


def test_run_on_the_sky130_schematic(tmp_path):
    done = command(tmp_path, "sky130", flattened(ROOT / "blocks" / "stage" / "sky130" / "stage.spice"))
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert set(found) == {"gain", "gm_ratio", "idd_ua"}
    assert found["idd_ua"] == pytest.approx(10, rel=0.01)
    assert 0.9 * found["gm_ratio"] < found["gain"] < found["gm_ratio"]
    assert 1 < found["gain"] < 3


def test_run_on_an_extracted_sg13g2_stage(tmp_path):
    done = command(tmp_path, "sg13g2", (CASES / "stage_extracted_sg13g2.spice").read_text())
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["idd_ua"] == pytest.approx(10, rel=0.01)
    assert 0.9 * found["gm_ratio"] < found["gain"] < found["gm_ratio"]
    assert "@n.xdut.x4.nsg13_lv_pmos[gm]" in (tmp_path / "run" / "stage.sp").read_text()


def test_command_without_stage_fails(tmp_path):
    done = command(tmp_path, "sky130", (CASES / "stage_nostage.spice").read_text())
    assert (done.returncode, done.stdout) == (1, "")
    assert "holds no .subckt stage" in done.stderr
    assert not (tmp_path / "run" / "stage.sp").exists()


def test_command_without_header_fails(tmp_path):
    done = command(tmp_path, "sky130", (CASES / "stage_schematic_sky130.spice").read_text(), SIGNOFF_HEADER=None)
    assert (done.returncode, done.stdout, done.stderr) == (1, "", "stage: SIGNOFF_HEADER is not set\n")


def test_command_with_a_broken_model_path_fails(tmp_path):
    done = command(tmp_path, "sky130", (CASES / "stage_schematic_sky130.spice").read_text(),
                   SIGNOFF_HEADER=str(tmp_path / "missing.spice"))
    assert (done.returncode, done.stdout) == (1, "")
    assert "Could not find include file" in done.stderr
