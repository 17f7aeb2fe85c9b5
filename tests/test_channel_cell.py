import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tandemcells import table
from tandemcells.cli import generate, print_routes
from tandemcells.draw import ParameterError
from tandemcells.kits import get_kit
from tandemcells.primitives.channel_cell import channel
from tandemcells.route.channel import route

ROOT = Path(__file__).resolve().parent.parent
KITS = ["sky130", "sg13g2"]
CHANNELS = [(kit, name) for kit in KITS for name, entry in table.read(kit).items() if entry["primitive"] == "channel"]
IDS = [f"{kit}-{name}" for kit, name in CHANNELS]


def built_cell(kit, name):
    kit = get_kit(kit)
    entry = table.read(kit.name)[name]
    return kit, entry, generate(kit, name, entry)


def labels(kit, built, role):
    layer = built.layout.layer(*kit.layer(f"{role}.label"))
    return [(shape.text.string, shape.text.trans.disp.x, shape.text.trans.disp.y)
            for shape in built.cell.shapes(layer).each(db.Shapes.STexts)]


def test_table_sizes():
    for kit in KITS:
        cells = table.read(kit)
        for name, count in (("channel_s", 4), ("channel_m", 8), ("channel_l", 16)):
            devices = cells[name]["below"] + cells[name]["above"]
            assert len({net for nets in devices for net in nets}) == count, (kit, name)


@pytest.mark.parametrize("kit, name", CHANNELS, ids=IDS)
def test_every_terminal_faces_the_channel(kit, name):
    kit, entry, built = built_cell(kit, name)
    plan = built.plan
    facing = sorted((net, side) for net, side, _ in plan.pins)
    expected = sorted([(net, "bottom") for nets in entry["below"] for net in nets]
                      + [(net, "top") for nets in entry["above"] for net in nets])
    assert facing == expected
    assert plan.tracks >= plan.density > 0
    assert all(length > 0 for length in plan.wire_length.values())


@pytest.mark.parametrize("kit, name", CHANNELS, ids=IDS)
def test_devices_on_both_sides(kit, name):
    kit, entry, built = built_cell(kit, name)
    owners = {owner for owner, _ in built.units if owner}
    slots = len(entry["below"])
    assert owners == {f"n{k}" for k in range(1, slots + 1)} | {f"p{k}" for k in range(1, slots + 1)}
    channel_bottom = max(box[3] for owner, box in built.units if owner and owner.startswith("n"))
    channel_top = min(box[1] for owner, box in built.units if owner and owner.startswith("p"))
    assert channel_top - channel_bottom > kit.nm(built.plan.height)


@pytest.mark.parametrize("kit, name", CHANNELS, ids=IDS)
def test_one_label_a_net_on_the_grid(kit, name):
    kit, entry, built = built_cell(kit, name)
    pitch = kit.nm(kit.routing["branch_pitch"])
    pins = labels(kit, built, "pin")
    assert sorted(net for net, _, _ in pins) == sorted(built.plan.wire_length)
    assert all(x % pitch == 0 for _, x, _ in pins)
    box = built.cell.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert all(min(y, box.top - y) < kit.nm(1) for _, _, y in pins)
    rails = sorted(net for net, _, _ in labels(kit, built, kit.ring["metals"][-1]))
    assert rails == ["vdd", "vss"]


# the small and middle channels have no cycle and route in their density; the large one needs a dogleg
@pytest.mark.parametrize("kit", KITS)
def test_acyclic_cells_route_in_their_density(kit):
    for name in ("channel_s", "channel_m"):
        _, _, built = built_cell(kit, name)
        assert built.plan.doglegs == ()
        assert built.plan.tracks == built.plan.density, name


@pytest.mark.parametrize("kit", KITS)
def test_large_cell_takes_a_dogleg(kit):
    _, _, built = built_cell(kit, "channel_l")
    assert {dogleg.net for dogleg in built.plan.doglegs} == {"net9", "net11"}
    assert built.plan.tracks == built.plan.density + 1


@pytest.mark.parametrize("kit", KITS)
def test_straight_net_in_the_small_cell(kit):
    kit, _, built = built_cell(kit, "channel_s")
    straight = [branch for branch in built.plan.branches if branch.bottom == 0 and branch.top == built.plan.height]
    assert sorted(branch.net for branch in straight) == ["net1", "net3"]


@pytest.mark.parametrize("kit", KITS)
def test_two_fingers(kit):
    kit = get_kit(kit)
    built = channel(kit, "c", 2.0, 0.5, [["a", "b", "c"], ["d", "e", "f"]], [["c", "a", "d"], ["f", "b", "e"]], fingers=2)
    owners = [owner for owner, _ in built.units if owner]
    assert sorted(set(owners)) == ["n1", "n2", "p1", "p2"]
    assert all(owners.count(owner) == 2 for owner in set(owners))


DEVICES = [["a", "b", "c"], ["c", "a", "b"]]


@pytest.mark.parametrize("below, above, fingers, message", [
    (DEVICES, DEVICES[:1], 1, "c: the rows hold 2 and 1 devices; each slot holds one below and one above"),
    ([["a", "b", "vss"], ["c", "a", "b"]], DEVICES, 1, "c: net vss is a supply; rails are not routed through a channel"),
    ([["a", "b", "c"], ["c", "a", "VDD"]], DEVICES, 1, "c: net VDD is a supply; rails are not routed through a channel"),
    ([["a", "b", "a"], ["c", "a", "b"]], DEVICES, 1, "c: below device 1 has two terminals on one net (a b a)"),
    ([["a", "b"], ["c", "a", "b"]], DEVICES, 1, "c: below device 1 is ['a', 'b'], not [drain, gate, source] net names"),
    ("a b c", DEVICES, 1, "c: below = 'a b c' is not a list of devices, each [drain, gate, source]"),
    (DEVICES, [], 1, "c: above = [] is not a list of devices, each [drain, gate, source]"),
    (DEVICES, None, 1, "c: the table gives no above"),
    (DEVICES, DEVICES, 0, "c: a device needs one or more fingers, not 0"),
    (DEVICES, DEVICES, True, "c: a device needs one or more fingers, not True"),
    ([["a", "b", "c"], ["c", "a", "x"]], DEVICES, 1, re.compile(r"c: net x has a single pin \(bottom at x=[0-9.]+ um\); a net needs two")),
    ([["a", "b", "c"]], [["b", "a", "c"]], 1, "c: nets a, b constrain each other in a cycle that no dogleg column breaks"),
], ids=["unequal_rows", "vss", "vdd_upper", "twice", "short", "text", "empty", "missing", "no_finger", "bool_finger",
        "single_pin", "cycle"])
def test_refusals(below, above, fingers, message):
    for kit in KITS:
        with pytest.raises(ParameterError) as error:
            channel(get_kit(kit), "c", 2.0, 0.5, below, above, fingers)
        text = str(error.value)
        assert "\n" not in text
        if isinstance(message, str):
            assert text == message
        else:
            assert message.fullmatch(text), text


# the build prints the router's report; 4 tracks at 0.68 um with a margin of one pitch above and below is 3.4 um
def test_build_prints_the_route(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tandemcells", "build", "--kit", "sky130", "--out", str(tmp_path), "channel_s"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    (line,) = [line for line in result.stdout.splitlines() if line.startswith("channel_s on sky130")]
    height = 2 * 0.68 + 3 * 0.68
    assert line.startswith(f"channel_s on sky130: 4 nets, 4 tracks, density 4, doglegs none, channel {height:g} um high")


# the report names the longest net, whichever of two comes first
@pytest.mark.parametrize("long, short", [("a", "b"), ("b", "a")])
def test_report_names_the_longest_net(capsys, long, short):
    kit = get_kit("sky130")
    pitch = kit.routing["branch_pitch"]
    plan = route(kit, [(long, 0.0), (long, round(6 * pitch, 4)), (short, round(8 * pitch, 4))], [(short, round(9 * pitch, 4))])
    print_routes(kit, {"c": plan})
    line = capsys.readouterr().out.strip()
    assert plan.wire_length[long] > plan.wire_length[short]
    assert line.endswith(f"longest {long} {plan.wire_length[long]:.2f} um")
