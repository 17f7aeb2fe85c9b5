"""Block assembler: a block of our cells laid out whole from its schematic and a floorplan of rows.

Each distinct cell, with the rail ties that its instances ask for, is drawn once. The rows are
placed from bottom to top, the channel between two rows is routed by our channel router, and the
supplies stay on the cells' guard rings, which neighbouring cells of a row share.
"""

import dataclasses
import tomllib
from pathlib import Path

import klayout.db as db

from . import table
from .checks.common import Failure, first_line
from .checks.tracking import load_writer, read_schematic
from .cli import generate
from .draw import Canvas, ParameterError, new_layout, strip_labels
from .kits import KitError, get_kit
from .primitives.channel_cell import bridge
from .primitives.guard import band_width
from .route.channel import Geometry, RouteError, draw, route

ROOT = Path(__file__).resolve().parent.parent
ORIENTATIONS = ("R0", "MX")
FLOORPLAN_KEYS = {"block", "row", "rail"}
ROW_KEYS = {"instances", "orientation"}


@dataclasses.dataclass
class Pin:
    net: str       # the cell's own port name
    x: int
    y: int
    box: tuple
    upper: bool    # on the cell's top edge


@dataclasses.dataclass
class Variant:
    name: str
    built: object
    pins: list
    rails: list    # (net, x, y, box) on the ring's top metal
    box: tuple     # cell bounding box
    ring: tuple


@dataclasses.dataclass
class Placed:
    instance: object
    variant: Variant
    x: int
    y: int
    mirrored: bool
    nets: dict     # cell port -> block net

    def point(self, x, y):
        box = self.variant.box
        return (self.x + x, self.y + (box[1] + box[3] - y if self.mirrored else y))

    def boxed(self, box):
        left, bottom = self.point(box[0], box[1])
        right, top = self.point(box[2], box[3])
        return (left, min(bottom, top), right, max(bottom, top))

    def upper(self, pin):
        """Whether a pin ends on the top edge of the placed cell."""
        return pin.upper != self.mirrored


@dataclasses.dataclass
class Block:
    name: str
    layout: object
    cell: object
    plans: list    # (rows below and above, Plan)
    ports: list


# inputs
def read_floorplan(path):
    path = Path(path)
    try:
        plan = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"no floorplan {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path} is not a readable floorplan: {first_line(error)}") from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path} is not valid TOML: {first_line(error)}") from None
    if extra := sorted(set(plan) - FLOORPLAN_KEYS):
        raise ParameterError(f"{path}: unknown key {', '.join(extra)}")
    if not isinstance(plan.get("block"), str) or not plan["block"]:
        raise ParameterError(f"{path}: block = NAME is missing")
    rows = plan.get("row")
    if not isinstance(rows, list) or not rows:
        raise ParameterError(f"{path}: no [[row]]")
    read = []
    for index, row in enumerate(rows, 1):
        if not isinstance(row, dict):
            raise ParameterError(f"{path}: row {index} is not a table")
        if extra := sorted(set(row) - ROW_KEYS):
            raise ParameterError(f"{path}: row {index} has the unknown key {', '.join(extra)}")
        names = row.get("instances")
        if not isinstance(names, list) or not names or not all(isinstance(name, str) and name for name in names):
            raise ParameterError(f"{path}: row {index} gives no list of instance names")
        orientation = row.get("orientation", "R0")
        if orientation not in ORIENTATIONS:
            raise ParameterError(f"{path}: row {index} has orientation {orientation!r}, not one of {', '.join(ORIENTATIONS)}")
        read.append((names, orientation == "MX"))
    rails = plan.get("rail", [])
    if not isinstance(rails, list) or not all(isinstance(rail, dict) and set(rail) == {"instances"}
                                              and isinstance(rail["instances"], list) and rail["instances"]
                                              for rail in rails):
        raise ParameterError(f"{path}: each [[rail]] gives instances = [names] alone")
    return plan["block"], read, [rail["instances"] for rail in rails]


def cell_ports(kit, writer, cells, instance):
    """The port names of an instance's cell, as the table's netlist writer types them out, and those
    that the cell itself joins to two or more devices (a node of a series stack)."""
    if instance.cell not in cells:
        raise ParameterError(f"{instance.name}: unknown cell {instance.cell}, the {kit.name} table has none of that name")
    try:
        text = writer.netlist(kit, instance.cell, cells[instance.cell])
    except Exception as error:
        raise ParameterError(f"{instance.cell}: {first_line(error)}") from None
    head = next((line.split() for line in text.splitlines() if line.lower().startswith(".subckt")), None)
    if head is None:
        raise ParameterError(f"{instance.cell}: the netlist writer gives no .subckt")
    ports = [word.lower() for word in head[2:]]
    if len(ports) != len(instance.nets):
        raise ParameterError(f"{instance.name} gives {len(instance.nets)} nets, cell {instance.cell} has "
                             f"{len(ports)} ports ({' '.join(ports)})")

    # fingers of one device have the same terminals, so distinct terminal lists are distinct devices
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1].lower() == "x":
            nets = tuple(word.lower() for word in words[1:] if "=" not in word)[:-1]
            for net in set(nets):
                devices.setdefault(net, set()).add(nets)
    return ports, {port for port in ports if len(devices.get(port, ())) > 1}


def rail_of(kit, entry):
    """The bulk rail of a cell: its MOS type's, or vss for the passive arrays."""
    if "mos" in entry:
        return kit.device(entry["mos"])["bulk"]
    return kit.resistor["bulk"]


def ties_of(kit, instance, ports, entry, supplies):
    """The pins that an instance ties to a supply, each of which must have a strap onto its cell's rail."""
    rail = rail_of(kit, entry)
    nets = dict(zip(ports, instance.nets))
    if nets.get(rail) is not None and nets[rail] != rail:
        raise ParameterError(f"{instance.name} puts the {rail} ring of {instance.cell} on net {nets[rail]}")
    straps = entry.get("straps", [])
    ties = {}
    for port, net in nets.items():
        if port == rail or net not in supplies:
            continue
        if port not in straps:
            raise ParameterError(f"{instance.name} ties pin {port} of {instance.cell} to {net}, and the table marks "
                                 f"no strap on {port} (DR-1)")
        if net != rail:
            raise ParameterError(f"{instance.name} ties pin {port} to {net}, and a strap reaches only the {rail} ring of "
                                 f"{instance.cell}")
        ties[port] = net
    return ties


# drawing
def variant(kit, layout, block, cell, entry, ties):
    """A cell drawn with its ties, its labels taken out and its pins read off."""
    name = f"{block}_{cell}" + "".join(f"_{pin}" for pin in sorted(ties))
    wanted = dict(entry)
    wanted.pop("block", None)
    if ties:
        wanted["ties"] = {**entry.get("ties", {}), **ties}
    try:
        built = generate(kit, name, wanted, layout)
    except (ParameterError, KitError) as error:
        raise ParameterError(f"{cell}: {first_line(error)}") from None
    if built.ring is None:
        raise ParameterError(f"{cell}: a {entry.get('primitive')} cell reports no guard ring, and the assembler "
                             f"places ringed cells only")
    drawn = built.cell
    bbox = drawn.bbox()
    middle = (bbox.bottom + bbox.top) // 2
    found = {}
    for role in ("pin", kit.ring["metals"][-1]):
        boxes = [shape.box for shape in drawn.shapes(layout.layer(*kit.layer(f"{role}.pin"))).each()]
        for shape in drawn.shapes(layout.layer(*kit.layer(f"{role}.label"))).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            holding = [box for box in boxes if box.contains(db.Point(point.x, point.y))]
            if len(holding) != 1:
                raise ParameterError(f"{cell}: the label {shape.text.string} sits on {len(holding)} pin shapes")
            box = holding[0]
            found.setdefault(role, []).append((shape.text.string.lower(), point.x, point.y,
                                               (box.left, box.bottom, box.right, box.top)))
    strip_labels(kit, layout, drawn)
    pins = [Pin(net, x, y, box, y > middle) for net, x, y, box in found.get("pin", [])]
    return Variant(name, built, pins, found.get(kit.ring["metals"][-1], []), (bbox.left, bbox.bottom, bbox.right, bbox.top),
                   built.ring)


def place_rows(kit, rows, pitch):
    """Each row's cells left to right on the pitch grid, each ring at or past its left neighbour's."""
    placed_rows = []
    for members, mirrored in rows:
        placed, x = [], 0
        for instance, found, nets in members:
            ring = found.ring
            if placed:
                previous = placed[-1]
                edge = previous.boxed(previous.variant.ring)[2]
                x = max(x, kit.up(edge - ring[0], 1))
                x = -(-x // pitch) * pitch
            placed.append(Placed(instance, found, x, 0, mirrored, nets))
        placed_rows.append(placed)
    return placed_rows


def rail_net(item):
    nets = {net for net, *_ in item.variant.rails}
    if len(nets) != 1:
        raise ParameterError(f"{item.instance.name}: cell {item.instance.cell} has {len(nets)} ring rails, the assembler takes one")
    return next(iter(nets))


def assemble(kit, schematic, floorplan, table_path=None):
    kit = get_kit(kit)
    table_path = Path(table_path or ROOT / "cells" / f"{kit.name}.toml")
    cells = table.read(kit, table_path)
    try:
        ports, instances = read_schematic(schematic)
        writer = load_writer(table_path)
    except Failure as error:
        raise ParameterError(first_line(error)) from None
    block, rows, shared = read_floorplan(floorplan)
    supplies = {device["bulk"] for device in kit.mos.values()}

    # every instance in exactly one row
    by_name = {instance.name.lower(): instance for instance in instances}
    seen = {}
    for index, (names, _) in enumerate(rows, 1):
        for name in names:
            key = name.lower()
            if key not in by_name:
                raise ParameterError(f"{floorplan}: row {index} names {name}, which the schematic does not hold")
            if key in seen:
                raise ParameterError(f"{floorplan}: {name} is named twice, in rows {seen[key]} and {index}")
            seen[key] = index
    if missing := [instance.name for instance in instances if instance.name.lower() not in seen]:
        raise ParameterError(f"{floorplan}: no row holds {', '.join(missing)}")
    # instances that share a rail segment stand side by side in one row, where their rings make one band
    where = {name.lower(): (index, position) for index, (names, _) in enumerate(rows) for position, name in enumerate(names)}
    for group in shared:
        for name in group:
            if not isinstance(name, str) or name.lower() not in by_name:
                raise ParameterError(f"{floorplan}: a rail names {name}, which the schematic does not hold")
        places = sorted(where[name.lower()] for name in group)
        if len({row for row, _ in places}) > 1 or [position for _, position in places] != list(range(places[0][1], places[0][1] + len(places))):
            raise ParameterError(f"{floorplan}: {', '.join(group)} share a rail segment, so they must stand side by side in one row")

    # each cell and its ties drawn once
    layout = new_layout(kit)
    variants, members, joined = {}, [], set()
    for names, mirrored in rows:
        row = []
        for name in names:
            instance = by_name[name.lower()]
            ports_of_cell, inner = cell_ports(kit, writer, cells, instance)
            entry = cells[instance.cell]
            ties = ties_of(kit, instance, ports_of_cell, entry, supplies)
            key = (instance.cell, tuple(sorted(ties.items())))
            if key not in variants:
                variants[key] = variant(kit, layout, block, instance.cell, entry, ties)
            nets = {port: net for port, net in zip(ports_of_cell, instance.nets)}
            if strays := sorted({pin.net for pin in variants[key].pins} - set(nets)):
                raise ParameterError(f"{instance.cell}: the drawn cell has pins {', '.join(strays)}, which its netlist lacks")
            joined.update(net for port, net in nets.items() if port in inner)
            row.append((instance, variants[key], nets))
        members.append((row, mirrored))

    pitch = kit.nm(kit.routing["branch_pitch"])
    for found in variants.values():
        if odd := [pin.net for pin in found.pins if pin.x % pitch]:
            raise ParameterError(f"{found.name}: pins {', '.join(odd)} are off the {pitch * kit.dbu:g} um router grid")
    canvas = Canvas(kit, block, layout)
    placed_rows = place_rows(kit, members, pitch)

    # the rows and terminals of each signal net, and the nets that each channel carries
    terminals, at_rows = {}, {}
    for index, placed in enumerate(placed_rows):
        for item in placed:
            for pin in item.variant.pins:
                net = item.nets[pin.net]
                terminals.setdefault(net, set()).add((item.instance.name, pin.net))
                at_rows.setdefault(net, set()).add(index)
    for net, pins in terminals.items():
        if len(pins) == 1 and net not in ports and net not in joined:
            instance, pin = next(iter(pins))
            raise ParameterError(f"net {net} meets pin {pin} of {instance} alone and is no block pin")
    channel_nets = [set() for _ in placed_rows[1:]]
    passing = {}
    for net, rows_of_net in sorted(at_rows.items()):
        low, high = min(rows_of_net), max(rows_of_net)
        if low == high:
            if len(terminals[net]) > 1:
                if not channel_nets:
                    raise ParameterError(f"net {net} joins pins in row {low + 1}, and a block of one row has no channel")
                channel_nets[min(low, len(channel_nets) - 1)].add(net)
            continue
        for index in range(low, high):
            channel_nets[index].add(net)
        if skipped := [index for index in range(low + 1, high) if index not in rows_of_net]:
            passing[net] = skipped

    # A net passes a row that holds no pin of it in a side column right of every row, on the branch layer,
    # and enters the channels on either side of that row there.
    rows_right = max(item.x + item.variant.box[2] for placed in placed_rows for item in placed)
    first = -(-(rows_right + 2 * pitch) // pitch) * pitch
    side = {net: first + number * pitch for number, net in enumerate(sorted(passing))}

    # rows and channels from the bottom up
    y, plans, spans = 0, [], []
    for index, placed in enumerate(placed_rows):
        height = max(item.variant.box[3] - item.variant.box[1] for item in placed)
        for item in placed:
            item.y = y - item.variant.box[1]
            cell_box = item.variant.box
            trans = db.Trans(db.Trans.M0, item.x, item.y + cell_box[1] + cell_box[3]) if item.mirrored else db.Trans(item.x, item.y)
            canvas.cell.insert(db.CellInstArray(item.variant.built.cell.cell_index(), trans))
        top = y + height
        spans.append((y, top))
        extend(kit, canvas, placed, y, top)
        for west, east in zip(placed, placed[1:]):
            if rail_net(west) != rail_net(east):
                raise ParameterError(f"{west.instance.name} and {east.instance.name} stand side by side in row {index + 1} "
                                     f"on the rails {rail_net(west)} and {rail_net(east)}")
            outer = grown_overlap(west.boxed(west.variant.ring), east.boxed(east.variant.ring))
            if outer is None:
                raise ParameterError(f"the rings of {west.instance.name} and {east.instance.name} do not face each other")
            bridge(canvas, kit_kind(kit, west), *outer)
        if index + 1 == len(placed_rows):
            break
        below = facing(kit, placed, channel_nets[index], upper=True)
        above = facing(kit, placed_rows[index + 1], channel_nets[index], upper=False)
        below += [(net, round(side[net] * kit.dbu, 4)) for net, skipped in passing.items() if index in skipped]
        above += [(net, round(side[net] * kit.dbu, 4)) for net, skipped in passing.items() if index + 1 in skipped]
        if not channel_nets[index]:
            raise ParameterError(f"no net crosses between rows {index + 1} and {index + 2}")
        try:
            plan = route(kit, above, below)
        except RouteError as error:
            raise ParameterError(f"the channel between rows {index + 1} and {index + 2}: {error}") from None
        draw(kit, plan, canvas.cell, layout, top * kit.dbu)
        plans.append(((index + 1, index + 2), plan))
        y = top + kit.nm(plan.height)

    # side columns across the rows that they pass
    half = branch_width(kit) // 2
    for net, skipped in passing.items():
        for index in skipped:
            bottom, top = spans[index]
            canvas.box("pin", side[net] - half, bottom, side[net] + half, top)

    # supplies on the rings, and a spine beside the rows for a rail of several rows
    rails = {}
    for index, placed in enumerate(placed_rows):
        for item in placed:
            rails.setdefault(rail_net(item), {}).setdefault(index, []).append(item)
    outer_right = max([rows_right] + [x + half for x in side.values()])
    for net, rows_of_rail in sorted(rails.items()):
        if len(rows_of_rail) > 1:
            spine(kit, canvas, net, rows_of_rail, placed_rows, outer_right)

    # block pins
    labelled = label_ports(kit, canvas, ports, placed_rows, supplies)
    return Block(block, layout, canvas.cell, plans, labelled)


def branch_width(kit):
    """The width of the router's branches, which the side columns take too."""
    return Geometry(kit).branch_width


def spine(kit, canvas, net, rows_of_rail, placed_rows, outer_right):
    """A vertical bar of the rings' top metal beside every row, vss on the left and vdd on the right, with
    a stub from the outermost ring of each row of that rail onto it. Rows of the other rail stand clear of
    it, because the bar lies outside every cell."""
    metal = kit.ring["metals"][-1]
    band = band_width(kit)
    gap = 4 * kit.nm(kit.rule(f"{metal}.space"))
    width = kit.up(2 * band, 2)
    on_left = net == kit.device("nmos")["bulk"]
    if on_left:
        edge = min(item.x + item.variant.box[0] for placed in placed_rows for item in placed)
        left = kit.down(edge - gap - width)
    else:
        left = kit.up(outer_right + gap)
    stubs = []
    for index, items in sorted(rows_of_rail.items()):
        item = min(items, key=lambda item: item.x) if on_left else max(items, key=lambda item: item.x)
        ring = item.boxed(item.variant.ring)
        middle = kit.down((ring[1] + ring[3]) // 2)
        low, high = middle - band // 2, middle - band // 2 + band
        if on_left:
            canvas.box(metal, left, low, ring[0] + band, high)
        else:
            canvas.box(metal, ring[2] - band, low, left + width, high)
        stubs.append((low, high))
    canvas.box(metal, left, min(low for low, _ in stubs), left + width, max(high for _, high in stubs))


def kit_kind(kit, item):
    rail = rail_net(item)
    return next(kind for kind, device in kit.mos.items() if device["bulk"] == rail)


def grown_overlap(left, right):
    """The two rings as boxes of the height that both span, for the band that bridges them."""
    bottom, top = max(left[1], right[1]), min(left[3], right[3])
    if top <= bottom or right[0] < left[2]:
        return None
    return (left[0], bottom, left[2], top), (right[0], bottom, right[2], top)


def facing(kit, placed, nets, upper):
    """(net, x um) of each pin on the channel side of a row, for the nets that the channel carries."""
    pins = []
    for item in placed:
        for pin in item.variant.pins:
            net = item.nets[pin.net]
            if net in nets and item.upper(pin) == upper:
                x, _ = item.point(pin.x, pin.y)
                pins.append((net, round(x * kit.dbu, 4)))
    return pins


def extend(kit, canvas, placed, bottom, top):
    """Carries the pin stubs of a cell lower than its row out to the row's edges."""
    for item in placed:
        for pin in item.variant.pins:
            box = item.boxed(pin.box)
            if item.upper(pin) and box[3] < top:
                canvas.box("pin", box[0], box[3] - (box[3] - box[1]) // 2, box[2], top)
            elif not item.upper(pin) and box[1] > bottom:
                canvas.box("pin", box[0], bottom, box[2], box[1] + (box[3] - box[1]) // 2)


def label_ports(kit, canvas, ports, placed_rows, supplies):
    """A label on metal for every port of the block, a signal on an outer pin stub, a supply on its ring."""
    outer = {}
    last = len(placed_rows) - 1
    for index, placed in enumerate(placed_rows):
        for item in placed:
            for pin in item.variant.pins:
                net = item.nets[pin.net]
                up = item.upper(pin)
                rank = 0 if (index == 0 and not up) or (index == last and up) else 1
                box = item.boxed(pin.box)
                x, y = item.point(pin.x, pin.y)
                outer.setdefault(net, []).append((rank, x, y, box))
            for net, x, y, box in item.variant.rails:
                px, py = item.point(x, y)
                outer.setdefault(net, []).append((0, px, py, item.boxed(box)))
    labelled = []
    for port in ports:
        if port not in outer:
            raise ParameterError(f"the block pin {port} meets no terminal of any instance")
        rank, x, y, box = min(outer[port])
        canvas.label(kit.ring["metals"][-1] if port in supplies else "pin", port, x, y, box)
        labelled.append(port)
    return labelled
