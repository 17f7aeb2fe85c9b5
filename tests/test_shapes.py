import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies" / "bias"))

spec = importlib.util.spec_from_file_location("shapes", ROOT / "studies" / "bias" / "shapes.py")
shapes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(shapes)

HEADER = ["* run at tt, 1.8 V, 27 C", ".temp 27", ".param vdd=1.8"]


def test_deck_holds_the_chain_and_the_temperature():
    text = shapes.deck("sky130", HEADER, -40, 2.5, 1.0, 4, 6.4, None).split("\n")
    assert ".temp -40" in text and ".temp 27" not in text
    chain = [line for line in text if line.startswith("Xr")]
    assert chain == [f"Xr{index} {plus} {minus} 0 sky130_fd_pr__res_xhigh_po_0p35 l=6.4"
                     for index, (plus, minus) in enumerate([("sup", "n1"), ("n1", "n2"), ("n2", "n3"), ("n3", "ref")])]
    assert "Xd ref ref 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1" in text
    assert "vout out 0 1.5" in text


def test_other_resistor_model():
    text = shapes.deck("sg13g2", HEADER, 125, 2.5, 2.0, 2, 12.0, "rhigh").split("\n")
    assert [line for line in text if line.startswith("Xr")] == ["Xr0 sup n1 0 rhigh w=0.5u l=12u", "Xr1 n1 ref 0 rhigh w=0.5u l=12u"]


def test_missing_runs_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(shapes, "ROOT", tmp_path)
    assert shapes.main(["shapes.py", "sky130", "2.5", "1", "8", "6.4"]) == 1
    assert "shapes: can't read" in capsys.readouterr().err
