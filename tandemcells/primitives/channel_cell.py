"""Routed channel cell: a row of NMOS devices below, a row of PMOS devices above, their pins joined by the channel router.

Each device is a library MOS cell in its own tie ring, its drain, gate and source trunks on the
router grid. Lower device k and upper device k share a slot, so their trunks stand in the same
three columns, and the columns between slots hold no pin. Neighbouring rings in a row are merged
into one band of ties. Every net is labelled once, in the top cell, on an outer pin stub, so an
open or a short in the channel shows in LVS.
"""

import dataclasses

import klayout.db as db

from ..devices.mos import Finger
from ..draw import Canvas, ParameterError, new_layout, strip_labels
from ..route.channel import RouteError, draw, route
from . import stack
from .guard import band_width, grow

ROWS = (("below", "nmos", "n"), ("above", "pmos", "p"))


@dataclasses.dataclass
class Routed(stack.Built):
    plan: object = None  # the router's Plan of the channel


def read_devices(name, side, devices):
    if devices is None:
        raise ParameterError(f"{name}: the table gives no {side}")
    if isinstance(devices, (str, bytes)) or not isinstance(devices, (list, tuple)) or not devices:
        raise ParameterError(f"{name}: {side} = {devices!r} is not a list of devices, each [drain, gate, source]")
    for index, nets in enumerate(devices, 1):
        if (isinstance(nets, (str, bytes)) or not isinstance(nets, (list, tuple)) or len(nets) != 3
                or not all(isinstance(net, str) and net for net in nets)):
            raise ParameterError(f"{name}: {side} device {index} is {nets!r}, not [drain, gate, source] net names")
        if len(set(nets)) != 3:
            raise ParameterError(f"{name}: {side} device {index} has two terminals on one net ({' '.join(nets)})")
    return [list(nets) for nets in devices]


def device_cell(kit, layout, name, owner, kind, w, l, fingers, nets):
    """Device owner of fingers between dummies in cell name, its trunks in the order drain, gate, source."""
    drain, gate, source = nets
    rail = kit.device(kind)["bulk"]
    row = [Finger(None, rail, rail, rail)]
    for index in range(fingers):
        row.append(Finger(owner, gate, source, drain) if index % 2 == 0 else Finger(owner, gate, drain, source))
    row.append(Finger(None, rail, rail, rail))
    return stack.build(kit, name, kind, [(w, l)], [row], [drain, gate, source], 1, layout)


def take_labels(kit, built):
    """Removes the labels and pin shapes of a device cell. Returns its pins as (net, x, y, pin box) and its rail pin."""
    layout, cell = built.layout, built.cell
    found = {}
    for role in ("pin", kit.ring["metals"][-1]):
        boxes = [shape.box for shape in cell.shapes(layout.layer(*kit.layer(f"{role}.pin"))).each()]
        texts = [shape.text for shape in cell.shapes(layout.layer(*kit.layer(f"{role}.label"))).each(db.Shapes.STexts)]
        for text in texts:
            point = text.trans.disp
            (box,) = [box for box in boxes if box.contains(db.Point(point.x, point.y))]
            found.setdefault(role, []).append((text.string, point.x, point.y, box))
    strip_labels(kit, layout, cell)
    (rail,) = found[kit.ring["metals"][-1]]
    return found["pin"], rail


def bridge(canvas, kind, left, right):
    """Merges the facing sides of two tie rings into one band of ties."""
    kit, nm = canvas.kit, canvas.kit.nm
    tap_w = band_width(kit)
    band = (left[2] - tap_w, left[1], right[0] + tap_w, left[3])
    canvas.box("tap", *band)
    for metal in kit.ring["metals"]:
        canvas.box(metal, *band)
    device = kit.device(kind)
    canvas.box(device["tie_implant"], *grow(band, nm(kit.rule("implant.enclose_tap"))))
    if device["well"]:
        canvas.box(device["well"], *grow(band, nm(kit.rule("nwell.enclose_ntap")) + nm(0.07)))


def shifted(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def channel(kit, name, w, l, below, above=None, fingers=1, layout=None):
    """Devices below (NMOS) and above (PMOS), each given as its [drain, gate, source] nets, left to right."""
    below, above = read_devices(name, "below", below), read_devices(name, "above", above)
    if len(below) != len(above):
        raise ParameterError(f"{name}: the rows hold {len(below)} and {len(above)} devices; each slot holds one below and one above")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ParameterError(f"{name}: a device needs one or more fingers, not {fingers!r}")
    rails = {device["bulk"] for device in kit.mos.values()}
    if supplies := sorted({net for nets in below + above for net in nets if net.lower() in rails}):
        raise ParameterError(f"{name}: net {supplies[0]} is a supply; rails are not routed through a channel")
    layout = layout or new_layout(kit)
    pitch = kit.nm(kit.routing["branch_pitch"])
    canvas = Canvas(kit, name, layout)

    # device cells, their pins read off and their labels taken out
    rows = {}
    for side, kind, prefix in ROWS:
        cells = []
        for index, nets in enumerate(below if side == "below" else above, 1):
            built = device_cell(kit, layout, f"{name}_{prefix}{index}", f"{prefix}{index}", kind, w, l, fingers, nets)
            pins, rail = take_labels(kit, built)
            first = min(x for _, x, _, _ in pins)
            if first % pitch:
                raise ParameterError(f"{name}: the trunks of {built.cell.name} are off the router grid")
            cells.append((built, pins, rail, first // pitch))
        rows[side] = cells

    # slots a whole number of columns wide, the first far enough in that no cell reaches left of the origin
    widths = [built.ring[2] - built.ring[0] for cells in rows.values() for built, *_ in cells]
    slot = -(-max(widths) // pitch)
    start = max(first for cells in rows.values() for *_, first in cells)

    # pins that face the channel, in the channel's columns
    lower_height = max(built.cell.bbox().height() for built, *_ in rows["below"])
    places, facing = {}, {"below": [], "above": []}
    for side in ("below", "above"):
        for index, (built, pins, _, first) in enumerate(rows[side]):
            x = (start + index * slot - first) * pitch
            places[built.cell.name] = x
            height = built.cell.bbox().height()
            for net, px, py, _ in pins:
                if (py > height // 2) == (side == "below"):
                    facing[side].append((net, round((x + px) * kit.dbu, 4)))
    try:
        plan = route(kit, facing["above"], facing["below"])
    except RouteError as error:
        raise ParameterError(f"{name}: {error}") from None
    upper_y = lower_height + kit.nm(plan.height)
    if lower_height % kit.step or upper_y % kit.step:
        raise ParameterError(f"{name}: the channel edges are off the {kit.grid:g} um grid")

    # both rows, neighbouring rings merged, the channel between
    placed = {}
    for side, kind, _ in ROWS:
        y = 0 if side == "below" else upper_y
        rings = []
        for built, *_ in rows[side]:
            x = places[built.cell.name]
            canvas.cell.insert(db.CellInstArray(built.cell.cell_index(), db.Trans(x, y)))
            rings.append(shifted(built.ring, x, y))
            placed[built.cell.name] = (x, y)
        for left, right in zip(rings, rings[1:]):
            bridge(canvas, kind, left, right)
    draw(kit, plan, canvas.cell, layout, lower_height * kit.dbu)

    # one label a net on an outer stub, below where the net has a lower pin
    labelled, ports = set(), []
    for side in ("below", "above"):
        for built, pins, *_ in rows[side]:
            x, y = placed[built.cell.name]
            height = built.cell.bbox().height()
            for net, px, py, box in sorted(pins, key=lambda pin: pin[1]):
                outer = (py < height // 2) == (side == "below")
                if outer and net not in labelled:
                    labelled.add(net)
                    ports.append(net)
                    canvas.label("pin", net, x + px, y + py, shifted((box.left, box.bottom, box.right, box.top), x, y))
    for side in ("below", "above"):
        built, _, (net, px, py, box), _ = rows[side][0]
        x, y = placed[built.cell.name]
        canvas.label(kit.ring["metals"][-1], net, x + px, y + py, shifted((box.left, box.bottom, box.right, box.top), x, y))
        ports.append(net)

    units = []
    for cells in rows.values():
        for built, *_ in cells:
            x, y = placed[built.cell.name]
            units += [(owner, shifted(box, x, y)) for owner, box in built.units]
    return Routed(layout, canvas.cell, units, ports, plan=plan)
