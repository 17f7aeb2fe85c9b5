"""Two-layer channel router between a row of pins above the channel and a row below it."""

import math
import numbers
from collections import defaultdict
from typing import NamedTuple

import klayout.db as db

from ..kits import KitError, get_kit

SIDES = ("top", "bottom")


class RouteError(ValueError):
    """A channel the router refuses, said in one line."""


class Trunk(NamedTuple):
    net: str
    track: int
    left: float
    right: float


class Branch(NamedTuple):
    """A wire on the lower layer in one column, from bottom to top in um above the channel's lower edge."""

    net: str
    x: float
    bottom: float
    top: float


class Via(NamedTuple):
    net: str
    x: float
    track: int


class Dogleg(NamedTuple):
    """A net split in column x, its two trunks on tracks lower and upper; at_pin is False in a column without its pin."""

    net: str
    x: float
    lower: int
    upper: int
    at_pin: bool


class Plan(NamedTuple):
    """A routed channel. Lengths in um, heights from the channel's lower edge, tracks counted from the bottom."""

    kit: str
    tracks: int
    density: int
    height: float
    track_y: tuple
    trunks: tuple
    branches: tuple
    vias: tuple
    doglegs: tuple
    wire_length: dict
    pins: tuple


class Piece(NamedTuple):
    """A net's trunk, or one of its parts after a dogleg, from column left to column right."""

    net: str
    left: int
    right: int


class Geometry:
    """The routing grid and the shapes on it in database units, from the kit's pitches and rules."""

    def __init__(self, kit):
        routing = getattr(kit, "routing", None)
        if not routing:
            raise RouteError(f"kit {kit.name} has no routing grid")
        try:
            self.branch_layer, self.trunk_layer = routing["branch"], routing["trunk"]
            pitches = routing["branch_pitch"], routing["trunk_pitch"]
        except KeyError as error:
            raise RouteError(f"kit {kit.name} gives no {error.args[0]} in its routing grid") from None
        self.cut_layer = f"{self.trunk_layer}_cut"
        self.kit = kit

        try:
            self.column, self.track = (self.on_grid(pitch) for pitch in pitches)
            self.cut = kit.nm(kit.rule(f"{self.cut_layer}.size"))
            self.cut_space = kit.nm(kit.rule(f"{self.cut_layer}.space"))
            branch, trunk = (self.layer_rules(layer) for layer in (self.branch_layer, self.trunk_layer))
        except KitError as error:
            raise RouteError(str(error)) from None
        if self.cut % (2 * kit.step):
            raise RouteError(f"kit {kit.name}: a {self.cut_layer} of {self.cut} nm can't be centred on the grid")
        half = self.cut // 2

        # a branch is as wide as a cut with its side enclosure; a trunk likewise
        self.branch_width = kit.up(max(branch["width"], self.cut + 2 * branch["side"]), 2)
        self.trunk_width = kit.up(max(trunk["width"], self.cut + 2 * trunk["side"]), 2)
        self.branch_space, self.trunk_space = branch["space"], trunk["space"]
        self.branch_area, self.trunk_area = branch["area"], trunk["area"]
        self.trunk_end = half + trunk["end"]

        # a branch end on a cut: endcap along the branch, or across it where two ends meet in one column
        self.along = (self.branch_width // 2, half + branch["end"])
        self.across = (max(half + branch["end"], self.branch_width // 2), half + branch["side"])

        self.gap = 1
        while self.gap * self.column - 2 * self.trunk_end < self.trunk_space:
            self.gap += 1
        self.margin = max(self.track, kit.up(-(-self.branch_area // self.branch_width) - self.across[1]))
        self.check()

    def on_grid(self, pitch):
        number = isinstance(pitch, numbers.Real) and not isinstance(pitch, bool) and math.isfinite(pitch)
        units = round(pitch / self.kit.dbu) if number else 0
        if units <= 0 or units % self.kit.step or abs(units * self.kit.dbu - pitch) > 1e-9:
            raise RouteError(f"kit {self.kit.name}: routing pitch {pitch!r} um is not on its {self.kit.grid:g} um grid")
        return units

    def layer_rules(self, layer):
        kit = self.kit
        area = kit.rule(f"{layer}.area")
        return {
            "width": kit.nm(kit.rule(f"{layer}.width")),
            "space": kit.nm(kit.rule(f"{layer}.space")),
            "area": math.ceil(round(area / kit.dbu**2, 6)),
            "side": kit.nm(kit.rule(f"{layer}.enclose_{self.cut_layer}")),
            "end": kit.nm(kit.rule(f"{layer}.enclose_{self.cut_layer}_end")),
        }

    def check(self):
        """Refuses a kit whose pitches are too tight for the shapes the router draws."""
        kit, um = self.kit, self.kit.dbu
        crowded = [
            (self.column - self.branch_width, self.branch_space, f"{self.branch_layer}.space", "between branches"),
            (self.track - self.trunk_width, self.trunk_space, f"{self.trunk_layer}.space", "between trunks"),
            (self.column - self.cut, self.cut_space, f"{self.cut_layer}.space", "between cuts in a row"),
            (self.track - self.cut, self.cut_space, f"{self.cut_layer}.space", "between cuts in a column"),
        ]
        for room, limit, rule, where in crowded:
            if room < limit:
                raise RouteError(f"kit {kit.name}: the routing pitch leaves {room * um:g} um {where}, under "
                                 f"{kit.rule_name(rule)} {limit * um:g} um")
        if not self.stacked(self.track):
            raise RouteError(f"kit {kit.name}: two branch ends one trunk pitch apart in a column can't keep "
                             f"{kit.rule_name(f'{self.branch_layer}.space')}")
        shortest = [
            (self.trunk_width * (self.column + 2 * self.trunk_end), self.trunk_area, f"{self.trunk_layer}.area", "trunk"),
            (self.branch_width * (self.track + 2 * self.along[1]), self.branch_area, f"{self.branch_layer}.area", "jog"),
        ]
        for area, limit, rule, what in shortest:
            if area < limit:
                raise RouteError(f"kit {kit.name}: the shortest {what} has {area * um**2:g} um2, under "
                                 f"{kit.rule_name(rule)} {limit * um**2:g} um2")

    def stacked(self, distance):
        """The end shapes of two branches whose cuts are distance apart in one column: (lower, upper), or None."""
        sideways = self.column - self.across[0] - self.branch_width // 2 >= self.branch_space
        options = [(self.along, self.along)]
        if sideways:
            options += [(self.along, self.across), (self.across, self.along), (self.across, self.across)]
        for lower, upper in options:
            if distance - lower[1] - upper[1] >= self.branch_space:
                return lower, upper
        return None

    def height(self, tracks):
        if tracks:
            return 2 * self.margin + (tracks - 1) * self.track
        return max(2 * self.margin - self.track, self.kit.up(-(-self.branch_area // self.branch_width)))


def route(kit, top_pins, bottom_pins, supplies=("vdd", "vss")):
    """Routes the nets of a channel between pins that face it from above and from below.

    A pin is (net, x) with x in um on the kit's branch pitch; top_pins end on the channel's upper
    edge, bottom_pins on its lower edge. Trunks run on the kit's upper routing layer, one track per
    trunk pitch, and branches on the lower layer in the pin columns. Tracks are given by the
    constrained left-edge method on the vertical constraint graph. Where that graph has a cycle,
    a net of the cycle is split at one of its own pin columns between the two constraints of
    the cycle (Deutsch's dogleg). Where the net has no pin there, the jog takes a column with
    no pin, or else one with a pin on one side only, and keeps clear of that pin's branch; a
    column with pins of other nets on both sides takes no jog.
    Two trunks on one track keep the trunk spacing, which on both kits takes an empty column
    between them, so the density counts a trunk at the columns it spans and at the ones it
    keeps clear; it is the least track count that any router on this grid can reach.

    A net with pins above and below in one column gets a straight branch. The router refuses a
    net with a single pin, which is taken for a mistake in the netlist, a supply net (supplies,
    and the kit's bulk rails), a pin off the grid, two pins on one column and side, a cycle that
    no dogleg breaks, and any garbled pin, each with a RouteError of one line.

    Returns a Plan; draw() draws it.
    """
    kit = get_kit(kit)
    geometry = Geometry(kit)
    rails = supply_names(kit, supplies)

    # pins by side and column
    sides = {side: {} for side in SIDES}
    places = {}
    for side, pins in zip(SIDES, (top_pins, bottom_pins)):
        for net, x, column in read_pins(side, pins, geometry):
            if net.lower() in rails:
                raise RouteError(f"net {net} is a supply; rails are not routed through a channel")
            taken = sides[side].get(column)
            if taken == net:
                raise RouteError(f"net {net} has two {side} pins at x={x:g} um")
            if taken is not None:
                raise RouteError(f"{side} pin column at x={x:g} um holds nets {taken} and {net}")
            sides[side][column] = net
            places[side, column] = x
    if not places:
        raise RouteError("no pins to route")

    nets = defaultdict(list)
    for side in SIDES:
        for column, net in sides[side].items():
            nets[net].append((column, side))
    for net, pins in sorted(nets.items()):
        if len(pins) == 1:
            column, side = pins[0]
            raise RouteError(f"net {net} has a single pin ({side} at x={places[side, column]:g} um); a net needs two")

    pin_columns = {net: sorted({column for column, _ in pins}) for net, pins in nets.items()}
    pieces = sorted(Piece(net, columns[0], columns[-1]) for net, columns in pin_columns.items() if len(columns) > 1)
    spans = list(pieces)

    pieces, splits, edges = break_cycles(pieces, sides, pin_columns)
    rows = left_edge(pieces, edges, geometry.gap)
    return assemble(kit, geometry, sides, pin_columns, rows, splits, spans, places)


def supply_names(kit, supplies):
    if isinstance(supplies, str):
        supplies = (supplies,)
    try:
        names = {name.lower() for name in supplies}
    except (TypeError, AttributeError):
        raise RouteError(f"supplies {supplies!r} is not a list of net names") from None
    return names | {device["bulk"].lower() for device in kit.mos.values()}


def read_pins(side, pins, geometry):
    """Yields (net, x, column) of each pin of one side."""
    if isinstance(pins, (str, bytes)) or not isinstance(pins, (list, tuple)):
        raise RouteError(f"{side} pins are not a list of (net, x) pairs: {repr(pins)[:60]}")
    pitch = geometry.column * geometry.kit.dbu
    for index, pin in enumerate(pins):
        if not isinstance(pin, (list, tuple)) or len(pin) != 2:
            raise RouteError(f"{side} pin {index} is not a (net, x) pair: {repr(pin)[:60]}")
        net, x = pin
        if not isinstance(net, str) or not net:
            raise RouteError(f"{side} pin {index} has no net name: {repr(pin)[:60]}")
        if not net.isprintable() or any(character.isspace() for character in net):
            raise RouteError(f"{side} pin {index}: net name {repr(net)[:40]} holds blanks or control characters")
        if isinstance(x, bool) or not isinstance(x, numbers.Real) or not math.isfinite(x):
            raise RouteError(f"{side} pin {index} of net {net}: x {repr(x)[:40]} is not a number of um")
        column = round(x / pitch)
        if abs(x - column * pitch) > geometry.kit.dbu / 2:
            raise RouteError(f"{side} pin of net {net} at x={x:g} um is off the {pitch:g} um branch grid")
        yield net, round(column * pitch, 4), column


def constraint_graph(pieces, sides):
    """Edges (above, below) between pieces that meet in a column from both sides, each with the columns that ask for it."""
    by_net = defaultdict(list)
    for piece in pieces:
        by_net[piece.net].append(piece)
    edges = defaultdict(list)
    for column in sorted(sides["top"].keys() & sides["bottom"].keys()):
        upper, lower = sides["top"][column], sides["bottom"][column]
        if upper == lower:
            continue
        for above in by_net[upper]:
            if above.left <= column <= above.right:
                for below in by_net[lower]:
                    if below.left <= column <= below.right:
                        edges[above, below].append(column)
    under = defaultdict(list)
    for above, below in edges:
        under[above].append(below)
    return edges, under


def find_cycle(pieces, under):
    """A cycle of the constraint graph as a list of pieces, each above the next, or None."""
    state = {}
    for start in pieces:
        if start in state:
            continue
        state[start] = "open"
        path = [start]
        stack = [iter(under[start])]
        while stack:
            for child in stack[-1]:
                if state.get(child) == "open":
                    return path[path.index(child):]
                if child not in state:
                    state[child] = "open"
                    path.append(child)
                    stack.append(iter(under[child]))
                    break
            else:
                state[path.pop()] = "done"
                stack.pop()
    return None


def break_cycles(pieces, sides, pin_columns):
    """Splits pieces until the constraint graph has no cycle.

    Returns the pieces, the splits as (net, column, at_pin) and the edges of the graph. A jog in
    a column where the net has no pin takes a side of that column that no pin holds, and the
    graph treats it as a pin of the net there, so the jog keeps clear of the branch on the
    other side.
    """
    held = {side: dict(sides[side]) for side in SIDES}
    splits = []
    while True:
        edges, under = constraint_graph(pieces, held)
        cycle = find_cycle(pieces, under)
        if cycle is None:
            return pieces, splits, edges

        split = dogleg_column(cycle, edges, pin_columns, held)
        if split is None:
            names = ", ".join(sorted({piece.net for piece in cycle}))
            raise RouteError(f"nets {names} constrain each other in a cycle that no dogleg column breaks")
        piece, column, side = split
        if side is not None:
            held[side][column] = piece.net
        splits.append((piece.net, column, side is None))
        pieces = sorted([other for other in pieces if other != piece]
                        + [Piece(piece.net, piece.left, column), Piece(piece.net, column, piece.right)])


def dogleg_column(cycle, edges, pin_columns, held):
    """The piece of a cycle to split, the column and the side the jog holds there (None at a pin of the net).

    The split goes between a column where the piece meets the net above it in the cycle and one
    where it meets the net below. A piece whose two kinds of column don't interleave is split
    first, since that breaks the cycle at once; an interleaved one loses one alternation. A pin
    column of the net comes first, then a column with no pin, then one with a pin on one side
    only; of several, the one nearest the middle of its stretch.
    """
    best = None
    for index, piece in enumerate(cycle):
        marks = sorted([(column, "entering") for column in edges[cycle[index - 1], piece]]
                       + [(column, "leaving") for column in edges[piece, cycle[(index + 1) % len(cycle)]]])
        stretches = [(low, high) for (low, before), (high, after) in zip(marks, marks[1:]) if before != after]
        for low, high in stretches:
            choice = stretch_column(piece, low, high, pin_columns, held)
            if choice is None:
                continue
            rank = (len(stretches) > 1, choice[0], abs(2 * choice[1] - low - high))
            if best is None or rank < best[0]:
                best = (rank, piece, choice[1], choice[2])
    return None if best is None else best[1:]


def stretch_column(piece, low, high, pin_columns, held):
    """(rank, column, side held) of the best column strictly between low and high for a jog of piece, or None."""
    own = [column for column in pin_columns[piece.net] if low < column < high]
    if own:
        return 0, min(own, key=lambda column: (abs(2 * column - low - high), column)), None
    half = None
    for column in outward(low, high):
        top, bottom = held["top"].get(column), held["bottom"].get(column)
        if top is None and bottom is None:
            return 1, column, "top"
        if half is None and (top is None or bottom is None):
            half = (2, column, "top" if top is None else "bottom")
    return half


def outward(low, high):
    """The columns strictly between low and high, from their middle outward."""
    total = low + high
    for distance in range(total % 2, high - low, 2):
        yield from sorted({(total - distance) // 2, (total + distance) // 2})


def left_edge(pieces, edges, gap):
    """Rows of pieces from the top track down; a piece goes in once every piece above it is placed."""
    above = defaultdict(set)
    for upper, lower in edges:
        above[lower].add(upper)
    waiting = sorted(pieces, key=lambda piece: (piece.left, piece.right, piece.net))
    placed, rows = set(), []
    while waiting:
        row, reach = [], None
        for piece in waiting:
            if above[piece] <= placed and (reach is None or piece.left >= reach + gap):
                row.append(piece)
                reach = piece.right
        if not row:
            raise RouteError("the constraint graph still has a cycle after the doglegs")
        placed.update(row)
        waiting = [piece for piece in waiting if piece not in placed]
        rows.append(row)
    return rows


def channel_density(spans, gap):
    """Most trunks at any column that can't share a track there, with the spacing a trunk keeps at its right end."""
    steps = defaultdict(int)
    for span in spans:
        steps[span.left] += 1
        steps[span.right + gap] -= 1
    density = count = 0
    for column in sorted(steps):
        count += steps[column]
        density = max(density, count)
    return density


def assemble(kit, geometry, sides, pin_columns, rows, splits, spans, places):
    um = kit.dbu
    count = len(rows)
    height = geometry.height(count)
    track_y = [geometry.margin + index * geometry.track for index in range(count)]
    track_of = {piece: count - 1 - row for row, pieces in enumerate(rows) for piece in pieces}

    def x_of(column):
        return round(column * geometry.column * um, 4)

    # trunks and their cuts
    trunks, vias = [], []
    reach = defaultdict(set)
    length = defaultdict(int)
    for piece, track in track_of.items():
        trunks.append(Trunk(piece.net, track, x_of(piece.left), x_of(piece.right)))
        length[piece.net] += (piece.right - piece.left) * geometry.column
        columns = {column for column in pin_columns[piece.net] if piece.left <= column <= piece.right}
        for column in sorted(columns | {piece.left, piece.right}):
            vias.append(Via(piece.net, x_of(column), track))
            reach[piece.net, column].add(track_y[track])

    # branches from the edges to the tracks, jogs between tracks
    for side, edge in (("top", height), ("bottom", 0)):
        for column, net in sides[side].items():
            reach[net, column].add(edge)
    branches = []
    for (net, column), heights in reach.items():
        bottom, top = min(heights), max(heights)
        branches.append(Branch(net, x_of(column), round(bottom * um, 4), round(top * um, 4)))
        length[net] += top - bottom

    doglegs = []
    for net, column, at_pin in splits:
        tracks = sorted(track for piece, track in track_of.items()
                        if piece.net == net and column in (piece.left, piece.right))
        doglegs.append(Dogleg(net, x_of(column), tracks[0], tracks[-1], at_pin))

    pins = sorted((net, side, places[side, column]) for side in SIDES for column, net in sides[side].items())
    return Plan(
        kit=kit.name,
        tracks=count,
        density=channel_density(spans, geometry.gap),
        height=round(height * um, 4),
        track_y=tuple(round(y * um, 4) for y in track_y),
        trunks=tuple(sorted(trunks, key=lambda trunk: (trunk.track, trunk.left))),
        branches=tuple(sorted(branches, key=lambda branch: (branch.x, branch.bottom))),
        vias=tuple(sorted(vias, key=lambda via: (via.x, via.track))),
        doglegs=tuple(sorted(doglegs, key=lambda dogleg: (dogleg.x, dogleg.net))),
        wire_length={net: round(length[net] * um, 4) for net in sorted(pin_columns)},
        pins=tuple(pins),
    )


def draw(kit, plan, cell, layout, y_bottom=0.0):
    """Draws a plan into cell with its lower edge at y_bottom um. Returns the channel box (left, bottom, right, top) in um.

    Branches go on the kit's "pin" layer, trunks on "channel", a cut on "channel_cut" at every
    joint. Where two nets' branches end on neighbouring tracks in one column, the upper end
    carries its endcap across the branch to keep the spacing; two such ends of one net side by
    side on a track are bridged, since the gap between them would be under the spacing too.
    """
    kit = get_kit(kit)
    geometry = Geometry(kit)
    if not isinstance(plan, Plan):
        raise RouteError(f"{repr(plan)[:40]} is not a plan from route()")
    if plan.kit != kit.name:
        raise RouteError(f"the plan was routed on {plan.kit}, not on {kit.name}")
    if abs(layout.dbu - kit.dbu) > 1e-12:
        raise RouteError(f"the layout is drawn in {layout.dbu:g} um units, {kit.name} in {kit.dbu:g} um")
    base = round(y_bottom / kit.dbu)
    if abs(base * kit.dbu - y_bottom) > 1e-9 or base % kit.step:
        raise RouteError(f"y_bottom {y_bottom!r} um is off the {kit.grid:g} um grid")

    def units(microns):
        return round(microns / kit.dbu)

    height = units(plan.height)
    track_y = [units(y) for y in plan.track_y]
    layers = {role: layout.layer(*kit.layer(role)) for role in (geometry.branch_layer, geometry.trunk_layer, geometry.cut_layer)}

    # endcaps of the branches on their cuts
    columns = defaultdict(list)
    for branch in plan.branches:
        columns[units(branch.x)].append((units(branch.bottom), units(branch.top), branch.net))
    ends = {}
    for x, wires in columns.items():
        wires.sort()
        for bottom, top, net in wires:
            if bottom > 0:
                ends[x, bottom] = (net, geometry.along)
            if top < height:
                ends[x, top] = (net, geometry.along)
        for (_, lower, net), (upper, _, other) in zip(wires, wires[1:]):
            shapes = geometry.stacked(upper - lower)
            if shapes is None:
                raise RouteError(f"branches of {net} and {other} at x={x * kit.dbu:g} um end too close")
            ends[x, lower], ends[x, upper] = (net, shapes[0]), (other, shapes[1])

    bridges = []
    for (x, y), (net, shape) in ends.items():
        beside = ends.get((x + geometry.column, y))
        if beside is None or geometry.column - shape[0] - beside[1][0] >= geometry.branch_space:
            continue
        if beside[0] != net:
            raise RouteError(f"branch ends of {net} and {beside[0]} at x={x * kit.dbu:g} um sit too close side by side")
        bridges.append((x, y - min(shape[1], beside[1][1]), x + geometry.column, y + min(shape[1], beside[1][1])))

    # branches and endcaps
    shapes = []
    half = geometry.branch_width // 2
    for x, wires in columns.items():
        for bottom, top, _ in wires:
            shapes.append((geometry.branch_layer, x - half, bottom, x + half, top))
    for (x, y), (_, (wide, tall)) in ends.items():
        shapes.append((geometry.branch_layer, x - wide, y - tall, x + wide, y + tall))
    shapes += [(geometry.branch_layer, *bridge) for bridge in bridges]

    # trunks and cuts
    half = geometry.trunk_width // 2
    for trunk in plan.trunks:
        y = track_y[trunk.track]
        shapes.append((geometry.trunk_layer, units(trunk.left) - geometry.trunk_end, y - half,
                       units(trunk.right) + geometry.trunk_end, y + half))
    half = geometry.cut // 2
    for via in plan.vias:
        x, y = units(via.x), track_y[via.track]
        shapes.append((geometry.cut_layer, x - half, y - half, x + half, y + half))

    for layer, left, bottom, right, top in shapes:
        cell.shapes(layers[layer]).insert(db.Box(left, base + bottom, right, base + top))

    left = min(shape[1] for shape in shapes)
    right = max(shape[3] for shape in shapes)
    return (round(left * kit.dbu, 4), round(y_bottom, 4), round(right * kit.dbu, 4), round((base + height) * kit.dbu, 4))
