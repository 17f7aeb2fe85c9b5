import math
import subprocess
import sys

import klayout.db as db
import pytest

from cases import channel_cases as cases
from tandemcells.kits import KitError, Rule, get_kit
from tandemcells.route.bench import random_channel
from tandemcells.route.channel import RouteError, draw, route

KITS = ["sky130", "sg13g2"]
BOTTOM = 2.0


def drawn(kit, plan, y_bottom=BOTTOM):
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell("channel")
    draw(kit, plan, cell, layout, y_bottom)
    return layout, cell


def region(kit, layout, cell, role):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(role))))


def faults(kit, plan, layout, cell, y_bottom=BOTTOM):
    """Own rule and connectivity faults of a drawn channel, as lines."""
    found = []
    branch, trunk, cut = (region(kit, layout, cell, role) for role in ("pin", "channel", "channel_cut"))
    metals = (("pin", branch), ("channel", trunk))

    # grid
    for role in ("pin", "channel", "channel_cut"):
        for shape in cell.shapes(layout.layer(*kit.layer(role))).each():
            box = shape.box
            if any(value % kit.step for value in (box.left, box.bottom, box.right, box.top)):
                found.append(f"{role} box {box} off the grid")

    # width, space, area
    for role, metal in metals:
        if (count := metal.width_check(kit.nm(kit.rule(f"{role}.width"))).count()):
            found.append(f"{role} width: {count}")
        if (count := metal.space_check(kit.nm(kit.rule(f"{role}.space"))).count()):
            found.append(f"{role} space: {count}")
        least = kit.rule(f"{role}.area") / kit.dbu**2
        if small := [polygon for polygon in metal.merged().each() if polygon.area() < least - 1e-6]:
            found.append(f"{role} area: {len(small)} under {kit.rule(f'{role}.area')} um2")

    # cuts: size, space, enclosure with an endcap on two opposite sides
    size = kit.nm(kit.rule("channel_cut.size"))
    if (count := cut.space_check(kit.nm(kit.rule("channel_cut.space"))).count()):
        found.append(f"channel_cut space: {count}")
    for polygon in cut.each():
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != size or box.height() != size:
            found.append(f"channel_cut {box} is not {size} nm square")
        for role, metal in metals:
            side = kit.nm(kit.rule(f"{role}.enclose_channel_cut"))
            end = kit.nm(kit.rule(f"{role}.enclose_channel_cut_end"))
            if all((db.Region(box.enlarged(dx, dy)) - metal).count() for dx, dy in ((end, side), (side, end))):
                found.append(f"{role} enclosure of the cut {box}")

    # every connected group holds the pins of one net, every net is one group
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = [l2n.make_layer(layout.layer(*kit.layer(role)), role) for role in ("pin", "channel_cut", "channel")]
    for layer in layers:
        l2n.connect(layer)
    l2n.connect(layers[0], layers[1])
    l2n.connect(layers[1], layers[2])
    l2n.extract_netlist()
    groups, places = {}, {}
    for net, side, x in plan.pins:
        y = y_bottom + 0.001 if side == "bottom" else y_bottom + plan.height - 0.001
        probed = l2n.probe_net(layers[0], db.DPoint(x, y))
        if probed is None:
            found.append(f"{side} pin of {net} at x={x} has no branch")
            continue
        groups.setdefault(probed.cluster_id, set()).add(net)
        places.setdefault(net, set()).add(probed.cluster_id)
    for nets in groups.values():
        if len(nets) > 1:
            found.append(f"short between {', '.join(sorted(nets))}")
    for net, clusters in sorted(places.items()):
        if len(clusters) > 1:
            found.append(f"net {net} open, in {len(clusters)} pieces")
    circuit = l2n.netlist().circuit_by_name(cell.name)
    count = len(list(circuit.each_net())) if circuit else 0
    if count != len(plan.wire_length):
        found.append(f"{count} connected groups for {len(plan.wire_length)} nets")
    return found


def routed(kit_name, case):
    kit = get_kit(kit_name)
    plan = route(kit, *cases.channel(kit, case))
    return kit, plan


def assert_clean(kit, plan):
    layout, cell = drawn(kit, plan)
    assert faults(kit, plan, layout, cell) == []


@pytest.mark.parametrize("kit_name", KITS)
def test_acyclic_channel_routes_in_its_density(kit_name):
    kit, plan = routed(kit_name, cases.ACYCLIC)
    assert plan.doglegs == ()
    assert plan.density == 3
    assert plan.tracks == 3
    assert_clean(kit, plan)


@pytest.mark.parametrize("kit_name", KITS)
def test_unconstrained_channel_routes_in_its_density(kit_name):
    kit, plan = routed(kit_name, cases.SPREAD)
    assert plan.tracks == plan.density == 2
    assert_clean(kit, plan)


@pytest.mark.parametrize("kit_name", KITS)
def test_two_net_cycle_takes_a_dogleg_in_the_free_column(kit_name):
    kit, plan = routed(kit_name, cases.TWO_NET_CYCLE)
    pitch = kit.routing["branch_pitch"]
    assert [(dogleg.net, dogleg.x, dogleg.lower, dogleg.upper, dogleg.at_pin) for dogleg in plan.doglegs] == [
        ("a", pitch, 0, 2, False)]
    assert plan.tracks == 3
    assert plan.density == 2
    assert sorted((trunk.net, trunk.track) for trunk in plan.trunks) == [("a", 0), ("a", 2), ("b", 1)]
    assert_clean(kit, plan)


def test_wire_length_of_the_two_net_cycle():
    kit, plan = routed("sky130", cases.TWO_NET_CYCLE)
    pitch, height = kit.routing["branch_pitch"], plan.height
    lower, middle, upper = plan.track_y
    a = 2 * pitch + (height - upper) + (upper - lower) + lower
    b = 2 * pitch + middle + (height - middle)
    assert plan.wire_length == {"a": pytest.approx(a, abs=1e-9), "b": pytest.approx(b, abs=1e-9)}
    assert plan.height == pytest.approx(2 * plan.track_y[0] + 2 * kit.routing["trunk_pitch"], abs=1e-9)


@pytest.mark.parametrize("kit_name", KITS)
def test_cycle_split_at_a_pin_column(kit_name):
    kit, plan = routed(kit_name, cases.CYCLE_AT_PIN)
    pitch = kit.routing["branch_pitch"]
    assert [(dogleg.net, dogleg.x, dogleg.at_pin) for dogleg in plan.doglegs] == [("a", 2 * pitch, True)]
    assert plan.tracks == 3
    assert_clean(kit, plan)


@pytest.mark.parametrize("kit_name", KITS)
def test_jog_stays_clear_of_the_branch_below_it(kit_name):
    kit, plan = routed(kit_name, cases.CYCLE_OVER_BRANCH)
    x = round(2 * kit.routing["branch_pitch"], 4)
    (dogleg,) = plan.doglegs
    assert (dogleg.net, dogleg.x, dogleg.at_pin) == ("a", x, True)
    jog = [branch for branch in plan.branches if branch.x == x and branch.net == "a"]
    below = [branch for branch in plan.branches if branch.x == x and branch.net == "c"]
    assert len(jog) == len(below) == 1
    assert below[0].top < plan.track_y[dogleg.lower] <= jog[0].bottom
    assert_clean(kit, plan)


@pytest.mark.parametrize("kit_name", KITS)
def test_jog_under_another_nets_branch(kit_name):
    kit, plan = routed(kit_name, cases.CYCLE_UNDER_BRANCH)
    x = kit.routing["branch_pitch"]
    (dogleg,) = plan.doglegs
    assert (dogleg.net, dogleg.x, dogleg.at_pin) == ("a", x, False)
    (jog,) = [branch for branch in plan.branches if branch.x == x and branch.net == "a"]
    (above,) = [branch for branch in plan.branches if branch.x == x and branch.net == "x"]
    assert jog.top < above.bottom
    assert plan.tracks == 5
    assert_clean(kit, plan)


@pytest.mark.parametrize("kit_name", KITS)
def test_interleaved_cycle_takes_two_doglegs(kit_name):
    kit, plan = routed(kit_name, cases.ALTERNATING)
    pitch = kit.routing["branch_pitch"]
    assert [(dogleg.net, dogleg.x) for dogleg in plan.doglegs] == [("a", pitch), ("b", round(3 * pitch, 4))]
    assert plan.tracks == 4
    assert_clean(kit, plan)


@pytest.mark.xfail(strict=True, reason="a jog between the branches of two other nets in one column is not tried, "
                                       "so this cycle is refused")
def test_cycle_with_a_jog_between_two_pins():
    kit, plan = routed("sky130", cases.CYCLE_BETWEEN_PINS)
    assert plan.tracks == 5
    assert_clean(kit, plan)


@pytest.mark.parametrize("kit_name", KITS)
def test_cycle_without_a_column_between_is_refused(kit_name):
    kit = get_kit(kit_name)
    with pytest.raises(RouteError, match=r"^nets a, b constrain each other in a cycle that no dogleg column breaks$"):
        route(kit, *cases.channel(kit, cases.TIGHT_CYCLE))


@pytest.mark.parametrize("kit_name", KITS)
def test_straight_net_gets_a_branch_without_trunk(kit_name):
    kit, plan = routed(kit_name, cases.STRAIGHT)
    x = round(3 * kit.routing["branch_pitch"], 4)
    assert [trunk.net for trunk in plan.trunks] == ["a"]
    assert [branch for branch in plan.branches if branch.net == "s"] == [("s", x, 0.0, plan.height)]
    assert not [via for via in plan.vias if via.net == "s"]
    assert plan.wire_length["s"] == plan.height
    assert_clean(kit, plan)


@pytest.mark.parametrize("kit_name", KITS)
def test_straight_nets_alone_take_no_track(kit_name):
    kit = get_kit(kit_name)
    plan = route(kit, *cases.channel(kit, ([("s", 0), ("t", 2)], [("s", 0), ("t", 2)])))
    assert (plan.tracks, plan.density, plan.trunks, plan.vias) == (0, 0, (), ())
    assert_clean(kit, plan)


@pytest.mark.parametrize("kit_name", KITS)
def test_branch_ends_on_neighbouring_tracks(kit_name):
    kit, plan = routed(kit_name, cases.STACKED_ENDS)
    assert sorted((trunk.net, trunk.track) for trunk in plan.trunks) == [("a", 1), ("b", 0)]
    assert_clean(kit, plan)


def test_trunks_one_column_apart_take_two_tracks():
    kit = get_kit("sky130")
    apart = route(kit, *cases.channel(kit, ([("a", 0), ("a", 1), ("b", 2), ("b", 3)], [])))
    assert apart.tracks == apart.density == 2
    spaced = route(kit, *cases.channel(kit, ([("a", 0), ("a", 1), ("b", 3), ("b", 4)], [])))
    assert spaced.tracks == spaced.density == 1
    assert_clean(kit, apart)
    assert_clean(kit, spaced)


@pytest.mark.parametrize("kit_name", KITS)
def test_rival_nets_in_either_order(kit_name):
    kit = get_kit(kit_name)
    top, bottom = cases.channel(kit, cases.RIVALS)
    plans = [route(kit, top, bottom), route(kit, top[::-1], bottom)]
    assert plans[0] == plans[1]
    renamed = route(kit, [({"a": "b", "b": "a"}[net], x) for net, x in top], bottom)
    assert {trunk.net: trunk.track for trunk in plans[0].trunks} == {"a": 1, "b": 0}
    assert {trunk.net: trunk.track for trunk in renamed.trunks} == {"b": 1, "a": 0}
    for plan in plans + [renamed]:
        assert plan.tracks == plan.density == 2
        assert_clean(kit, plan)


@pytest.mark.parametrize("kit_name", KITS)
def test_random_channel_draws_clean(kit_name):
    kit = get_kit(kit_name)
    plan = route(kit, *random_channel(kit, 64, seed=3))
    assert plan.tracks >= plan.density
    assert_clean(kit, plan)


def test_random_channel_in_the_other_order():
    kit = get_kit("sky130")
    top, bottom = random_channel(kit, 64, seed=3)
    assert route(kit, top, bottom) == route(kit, top[::-1], bottom[::-1])


def one_line(error):
    message = str(error.value)
    assert message and "\n" not in message
    return message


@pytest.mark.parametrize("top, bottom, expected", [
    ([("a", 0)], [], "net a has a single pin (top at x=0 um); a net needs two"),
    ([("a", 0), ("b", 1)], [("a", 1)], "net b has a single pin (top at x=0.46 um); a net needs two"),
    ([("a", 0), ("b", 0)], [("a", 1), ("b", 1)], "top pin column at x=0 um holds nets a and b"),
    ([("a", 0)], [("a", 1), ("b", 1)], "bottom pin column at x=0.46 um holds nets a and b"),
    ([("a", 0), ("a", 0)], [], "net a has two top pins at x=0 um"),
    ([("vdd", 0)], [("vdd", 1)], "net vdd is a supply; rails are not routed through a channel"),
    ([("a", 0)], [("VSS", 1), ("a", 1)], "net VSS is a supply; rails are not routed through a channel"),
], ids=["alone", "alone_beside", "two_nets_top", "two_nets_bottom", "twice", "vdd", "vss_upper"])
def test_refusals(top, bottom, expected):
    kit = get_kit("sky130")
    with pytest.raises(RouteError) as error:
        route(kit, cases.pins(kit, top), cases.pins(kit, bottom))
    assert one_line(error) == expected


def test_supplies_given_and_rails_of_the_kit():
    kit = get_kit("sg13g2")
    top, bottom = cases.pins(kit, [("avdd", 0)]), cases.pins(kit, [("avdd", 2)])
    with pytest.raises(RouteError, match="^net avdd is a supply"):
        route(kit, top, bottom, supplies=("avdd",))
    assert route(kit, top, bottom).wire_length["avdd"] > 0
    with pytest.raises(RouteError, match="^net vss is a supply"):
        route(kit, [("vss", 0.0)], [("vss", 0.96)], supplies=())


@pytest.mark.parametrize("kit_name", KITS)
def test_pin_just_off_the_grid(kit_name):
    kit = get_kit(kit_name)
    pitch = kit.routing["branch_pitch"]
    for off in (kit.dbu, -kit.dbu, kit.grid):
        with pytest.raises(RouteError) as error:
            route(kit, [("a", 0.0), ("a", pitch + off)], [])
        assert one_line(error) == f"top pin of net a at x={pitch + off:g} um is off the {pitch:g} um branch grid"
    plan = route(kit, [("a", 0.0), ("a", pitch + 1e-7)], [])
    assert plan.pins[1] == ("a", "top", pitch)


@pytest.mark.parametrize("top, bottom, expected", [
    ([], [], "no pins to route"),
    ([("a", "0.46"), ("a", 0.0)], [], "top pin 0 of net a: x '0.46' is not a number of um"),
    ([("a", 0.0)], [("a", math.nan)], "bottom pin 0 of net a: x nan is not a number of um"),
    ([("a", 0.0), ("a", True)], [], "top pin 1 of net a: x True is not a number of um"),
    ([(None, 0.0), ("a", 0.46)], [], "top pin 0 has no net name: (None, 0.0)"),
    ([("", 0.0), ("a", 0.46)], [], "top pin 0 has no net name: ('', 0.0)"),
    ([("a b", 0.0)], [], "top pin 0: net name 'a b' holds blanks or control characters"),
    ([("a\nb", 0.0)], [], "top pin 0: net name 'a\\nb' holds blanks or control characters"),
    ([(0.46,), ("a", 0.0)], [], "top pin 0 is not a (net, x) pair: (0.46,)"),
    ("a 0.46", [], "top pins are not a list of (net, x) pairs: 'a 0.46'"),
    ([], None, "bottom pins are not a list of (net, x) pairs: None"),
], ids=["empty", "text_x", "nan_x", "bool_x", "none_net", "blank_net", "spaced_net", "newline_net", "short_pair",
        "text_pins", "none_pins"])
def test_garbled_input(top, bottom, expected):
    with pytest.raises(RouteError) as error:
        route("sky130", top, bottom)
    assert one_line(error) == expected


def test_unknown_kit():
    with pytest.raises(KitError, match="^unknown kit 'nokit'"):
        route("nokit", [("a", 0.0)], [("a", 0.46)])


def test_draw_returns_the_channel_box():
    kit, plan = routed("sky130", cases.SPREAD)
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell("channel")
    left, bottom, right, top = draw(kit, plan, cell, layout, BOTTOM)
    assert (bottom, top) == (BOTTOM, pytest.approx(BOTTOM + plan.height, abs=1e-9))
    box = cell.dbbox()
    assert (left, right) == (pytest.approx(box.left, abs=1e-9), pytest.approx(box.right, abs=1e-9))
    assert (box.bottom, box.top) == (pytest.approx(bottom, abs=1e-9), pytest.approx(top, abs=1e-9))


def test_draw_refuses_another_kit_and_an_off_grid_edge():
    kit, plan = routed("sky130", cases.SPREAD)
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell("channel")
    with pytest.raises(RouteError, match="^the plan was routed on sky130, not on sg13g2$"):
        draw("sg13g2", plan, cell, layout, 0.0)
    with pytest.raises(RouteError, match=r"^y_bottom 0\.002 um is off the 0\.005 um grid$"):
        draw(kit, plan, cell, layout, 0.002)
    with pytest.raises(RouteError, match=r"^\('a', 0\.46\) is not a plan from route\(\)$"):
        draw(kit, ("a", 0.46), cell, layout, 0.0)
    assert cell.is_empty()


def kit_with(name, routing=None, rules=None):
    """The kit with some of its routing grid or rules replaced, a rule given as None left out."""
    kit = get_kit(name)
    rules = {about: rule for about, rule in {**kit.rules, **(rules or {})}.items() if rule is not None}
    changed = {"routing": {**kit.routing, **(routing or {})}, "rules": rules}
    return type(f"Changed{type(kit).__name__}", (type(kit),), changed)()


@pytest.mark.parametrize("name, routing, rules, expected", [
    ("sky130", {"branch_pitch": 0.415}, None, "kit sky130: the routing pitch leaves 0.135 um between branches, under m2.2 0.14 um"),
    ("sky130", {"branch_pitch": 0.42}, None, None),
    ("sky130", {"trunk_pitch": 0.625}, None, "kit sky130: the routing pitch leaves 0.295 um between trunks, under m3.2 0.3 um"),
    ("sky130", {"trunk_pitch": 0.63}, None, None),
    ("sg13g2", {"branch_pitch": 0.45}, None, "kit sg13g2: two branch ends one trunk pitch apart in a column can't keep Mn.b"),
    ("sg13g2", {"branch_pitch": 0.455}, None, None),
    ("sky130", None, {"channel.area": Rule("m3.6", 0.261, "channel.area")},
     "kit sky130: the shortest trunk has 0.2607 um2, under m3.6 0.261 um2"),
    ("sky130", None, {"channel.area": Rule("m3.6", 0.2607, "channel.area")}, None),
    ("sky130", {"branch_pitch": 0.462}, None, "kit sky130: routing pitch 0.462 um is not on its 0.005 um grid"),
    ("sg13g2", {"trunk_pitch": None}, None, "kit sg13g2: routing pitch None um is not on its 0.005 um grid"),
    ("sky130", None, {"channel.area": None}, "kit sky130 has no rule 'channel.area'"),
], ids=["branch_past", "branch_at", "trunk_past", "trunk_at", "stacked_past", "stacked_at", "trunk_area_past",
        "trunk_area_at", "off_grid", "no_pitch", "no_rule"])
def test_kit_pitches_against_the_rules(name, routing, rules, expected):
    kit = kit_with(name, routing, rules)
    if expected is None:
        plan = route(kit, *cases.channel(kit, cases.STACKED_ENDS))
        assert_clean(kit, plan)
        return
    with pytest.raises(RouteError) as error:
        route(kit, *cases.channel(get_kit(name), cases.STACKED_ENDS))
    assert one_line(error) == expected


# the own checks above, each shown a fault it must find

@pytest.mark.parametrize("kit_name", KITS)
def test_checks_find_a_short(kit_name):
    kit, plan = routed(kit_name, cases.TWO_NET_CYCLE)
    layout, cell = drawn(kit, plan)
    x = kit.nm(kit.routing["branch_pitch"])
    y = kit.nm(BOTTOM + plan.track_y[1])
    cell.shapes(layout.layer(*kit.layer("pin"))).insert(db.Box(0, y - 100, x, y + 100))
    assert "short between a, b" in faults(kit, plan, layout, cell)


@pytest.mark.parametrize("kit_name", KITS)
def test_checks_find_a_narrow_gap_and_a_missing_cut(kit_name):
    kit, plan = routed(kit_name, cases.SPREAD)
    layout, cell = drawn(kit, plan)
    space = kit.nm(kit.rule("channel.space"))
    box = next(cell.shapes(layout.layer(*kit.layer("channel"))).each()).box
    cell.shapes(layout.layer(*kit.layer("channel"))).insert(
        db.Box(box.left, box.top + space - kit.step, box.right, box.top + space + 400))
    cuts = cell.shapes(layout.layer(*kit.layer("channel_cut")))
    cuts.erase(next(cuts.each()))
    found = faults(kit, plan, layout, cell)
    assert "channel space: 1" in found
    assert any(line.endswith("connected groups for 5 nets") for line in found)


def test_checks_find_a_thin_wire_off_the_grid_and_a_bare_cut():
    kit, plan = routed("sky130", cases.SPREAD)
    layout, cell = drawn(kit, plan)
    cell.shapes(layout.layer(*kit.layer("pin"))).insert(db.Box(-2002, 0, -1900, 800))
    cell.shapes(layout.layer(*kit.layer("channel_cut"))).insert(db.Box(-100, 2100, 100, 2300))
    found = faults(kit, plan, layout, cell)
    assert "pin width: 1" in found
    assert any(line.endswith("off the grid") for line in found)
    assert "channel enclosure of the cut (-100,2100;100,2300)" in found


def test_checks_find_an_open_net():
    kit, plan = routed("sky130", cases.SPREAD)
    layout, cell = drawn(kit, plan)
    (trunk,) = [trunk for trunk in plan.trunks if trunk.net == "a"]
    middle = kit.nm((trunk.left + trunk.right) / 2)
    trunks = cell.shapes(layout.layer(*kit.layer("channel")))
    (shape,) = [shape for shape in trunks.each() if shape.box.contains(db.Point(middle, shape.box.center().y))
                and shape.box.center().y == kit.nm(BOTTOM + plan.track_y[trunk.track])]
    box = shape.box
    trunks.erase(shape)
    trunks.insert(db.Box(box.left, box.bottom, middle - 200, box.top))
    trunks.insert(db.Box(middle + 200, box.bottom, box.right, box.top))
    assert [line for line in faults(kit, plan, layout, cell) if "open" in line] == ["net a open, in 2 pieces"]


def test_bench_runs():
    run = subprocess.run([sys.executable, "-m", "tandemcells.route.bench", "nokit"], capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr.strip() == "bench: unknown kit 'nokit', known kits: sg13g2, sky130"
