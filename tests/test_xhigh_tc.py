import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("xhigh_tc", ROOT / "benches" / "sky130" / "xhigh_tc.py")
xhigh_tc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(xhigh_tc)

NETLIST = """.subckt bias_track vdd ref iout vss
X0 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=7.78
X2 a vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=7.78
X1 b ref ref vss sky130_fd_pr__nfet_01v8 ad=0.4 w=2.5 l=1
Rw0 vdd a 19.27
.ends bias_track"""


@pytest.mark.parametrize("temp, res, expected", [
    (125, "typ", 1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2),
    (-40, "typ", 1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2),
    (125, "high", 1 - 2.62e-3 * 100 + 2.7e-6 * 100 ** 2),
    (125, "low", 1 - 2.32e-3 * 100 + 2.7e-6 * 100 ** 2),
    (25, "typ", 1.0),
])
def test_factor(temp, res, expected):
    assert xhigh_tc.factor(temp, res) == pytest.approx(expected, rel=1e-9)


# a typical body is 0.78 of its 25 C value at 125 C and 1.17 at -40 C
def test_factor_at_the_ends():
    assert round(xhigh_tc.factor(125, "typ"), 2) == 0.78
    assert round(xhigh_tc.factor(-40, "typ"), 2) == 1.17


def test_bodies_scaled_and_nothing_else():
    text, count = xhigh_tc.scaled(NETLIST, 0.5)
    assert count == 2
    lines = text.split("\n")
    assert lines[1] == f"X0 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l={0.0592 + (7.78 - 0.0592) * 0.5:.6g}"
    assert lines[3:] == NETLIST.split("\n")[3:]


def test_body_of_a_deck():
    assert xhigh_tc.body_of("bias: title\nvsup sup 0 {vdd}\n.end\n") == "vsup sup 0 {vdd}\n"


def test_no_body_is_refused():
    with pytest.raises(ValueError, match="has no body"):
        xhigh_tc.scaled("X0 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=0.05", 1.0)
