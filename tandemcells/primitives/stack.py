"""Rows of MOS fingers stacked inside guard rings, with met2 pin trunks on the router grid."""

import dataclasses

import klayout.db as db

from ..devices.mos import Finger, draw_row
from ..draw import Canvas, ParameterError, new_layout
from . import trunks
from .guard import band_width, grow, tie_ring


@dataclasses.dataclass
class Built:
    layout: object
    cell: object
    units: list  # (owner, gate box in nm), top-cell coordinates
    pins: list
    groups: list = dataclasses.field(default_factory=list)  # matched devices, {owner: drawn weight}
    single: list = dataclasses.field(default_factory=list)  # devices matched to none
    ring: tuple | None = None  # outer edge of the inner tie ring, top-cell coordinates


def tie_pins(kit, name, kind, rows, trunk_nets, ties, straps):
    """Rows and pins with each tied pin renamed to its rail, so its met1 strap becomes a rail strap.

    Only a pin that the cell table marks as a strap may be tied, and only to the bulk rail of the row.
    """
    rail = kit.device(kind)["bulk"]
    if not isinstance(ties, dict) or not all(isinstance(k, str) and isinstance(v, str) for k, v in ties.items()):
        raise ParameterError(f"{name}: ties = {ties!r} is not a table of pin = rail")
    if isinstance(straps, str) or not all(isinstance(pin, str) for pin in straps):
        raise ParameterError(f"{name}: straps = {straps!r} is not a list of pin names")
    if unknown := [pin for pin in straps if pin not in trunk_nets]:
        raise ParameterError(f"{name}: the table marks a strap on {', '.join(unknown)}, which is no pin of the cell")
    for pin, target in ties.items():
        if pin not in trunk_nets:
            raise ParameterError(f"{name}: can't tie {pin} to {target}, the cell has no pin {pin}")
        if pin not in straps:
            marked = ", ".join(straps) if straps else "none"
            raise ParameterError(f"{name}: pin {pin} has no strap, so it can't be tied to {target} "
                                 f"(pins with a strap: {marked})")
        if target != rail:
            raise ParameterError(f"{name}: pin {pin} can be strapped only onto the {rail} rail of its rows, not {target}")
    def renamed(finger):
        net = ties.get
        return Finger(finger.owner, net(finger.gate, finger.gate), net(finger.left, finger.left),
                      net(finger.right, finger.right), finger.pad)

    rows = [[renamed(finger) for finger in fingers] for fingers in rows]
    return rows, [net for net in trunk_nets if net not in ties]


def build(kit, name, kind, shapes, rows, trunk_nets, rings=1, layout=None, hidden=(), ties=None, straps=()):
    """Rows bottom to top, centred on each other, each of fingers of its own (w, l) in shapes. trunk_nets
    are the met2 trunks from left to right; those in hidden join their straps without a pin, the others
    cross the cell and are pins."""
    if len(shapes) != len(rows):
        raise ParameterError(f"{name}: {len(rows)} rows need {len(rows)} finger shapes, not {len(shapes)}")
    nm = kit.nm
    layout = layout or new_layout(kit)
    rail = kit.device(kind)["bulk"]
    rows, trunk_nets = tie_pins(kit, name, kind, rows, trunk_nets, ties or {}, straps)
    canvas = Canvas(kit, name, layout)
    row_space = nm(0.3)

    # rows, bottom to top
    drawn = [draw_row(kit, layout, f"{name}_row{index}", kind, w, l, fingers, rail)
             for index, ((w, l), fingers) in enumerate(zip(shapes, rows))]
    widest = max(row.width for row in drawn)
    placed, y = [], 0
    for row in drawn:
        box = row.cell.bbox()
        if placed:
            below, x_below, y_below = placed[-1]
            y = y_below + below.cell.bbox().top + row_space - box.bottom
        x = kit.down((widest - row.width) // 2)
        canvas.cell.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(x, y)))
        placed.append((row, x, y))
    bounds = canvas.cell.bbox()
    around = (bounds.left, bounds.bottom, bounds.right, bounds.top)

    # the rows keep clear of any pin stubs at the edges of the cell
    style = trunks.sizes(kit)
    via = style.via
    tap_w = band_width(kit)
    clearance = max(nm(0.3), trunks.clearance(kit, style, tap_w))

    # guard rings and wells
    device = kit.device(kind)
    tie = "ntap" if device["well"] else "ptap"
    if rings not in (0, 1, 2):
        raise ParameterError(f"{name}: a MOS cell has no ring, a single or a double ring, not {rings}")
    inner = tie_ring(canvas, around, tie, clearance) if rings else around
    rail_ring = inner if rings else None
    outer, well_tie = inner, None
    if device["well"]:
        canvas.box(device["well"], *grow(inner, nm(kit.rule("nwell.enclose_ntap")) + nm(0.07)))
    if rings == 2:
        space = nm(kit.rule("nwell.space_ptap")) + nm(0.17)
        enclose = nm(kit.rule("nwell.enclose_ntap")) + nm(0.07)
        outer = tie_ring(canvas, inner, "ntap", space + enclose)
        canvas.frame("nwell", grow(outer, enclose), grow(inner, space))
        well_tie = outer

    # rail straps out to the ring; a ring without strap metal takes them through cuts
    inside = grow(inner, -tap_w)
    joined = "strap" in kit.ring["metals"]
    for row, x, y in placed:
        if row.rail and rings:
            bottom, top = row.straps[row.rail][0]
            reach = (inside[0] - kit.step, inside[2] + kit.step) if joined else (inner[0], inner[2])
            canvas.box("strap", reach[0], y + bottom, x, y + top)
            canvas.box("strap", x + row.width, y + bottom, reach[1], y + top)
            if not joined:
                cut = nm(kit.rule("local_cut.size"))
                for middle in (inner[0] + tap_w // 2, inner[2] - tap_w // 2):
                    canvas.centred("local_cut", middle, y + (bottom + top) // 2, cut, cut)

    # origin at the lower left corner
    full = canvas.cell.bbox()
    shift = db.Trans(-full.left, -full.bottom)
    canvas.cell.transform(shift)
    dx, dy0 = -full.left, -full.bottom
    height = full.height()

    # pin trunks, each through every strap of its net
    reach = nm(kit.rule("strap.enclose_strap_cut_end")) + via // 2
    pins = []
    for net, at in zip(trunk_nets, trunks.positions(kit, len(trunk_nets), dx + widest // 2)):
        hits = []
        for row, x, y in placed:
            if net not in row.straps:
                continue
            if at - reach < dx + x or at + reach > dx + x + row.width:
                raise ParameterError(f"{name}: a row is {row.width * kit.dbu:g} um wide and can't take {len(trunk_nets)} "
                                     f"trunks at a {kit.routing['branch_pitch']:g} um pitch")
            for bottom, top in row.straps[net]:
                middle = dy0 + y + (bottom + top) // 2
                canvas.centred("strap_cut", at, middle, via, via)
                hits.append(middle)
        if not hits:
            raise ParameterError(f"{name}: no strap carries the net {net}")
        if net in hidden:
            end = via // 2 + nm(kit.rule("trunk.enclose_strap_cut_end"))
            canvas.box("trunk", at - style.width // 2, kit.down(min(hits) - end), at + style.width - style.width // 2, kit.up(max(hits) + end))
            continue
        trunks.draw(canvas, style, net, at, height)
        pins.append(net)

    # supply pins on the ring's top metal
    ring_top = kit.ring["metals"][-1]
    for box, net in ((rail_ring, rail), (well_tie, kit.device("pmos")["bulk"])):
        if box is None:
            continue
        left, bottom = box[0] + dx, box[1] + dy0
        canvas.label(ring_top, net, left + tap_w // 2, bottom + tap_w // 2, (left, bottom, left + tap_w, bottom + tap_w))
        pins.append(net)
    if not rings:
        row, x, y = placed[0]
        if row.rail:
            bottom, top = row.straps[row.rail][0]
            left = dx + x
            canvas.label("strap", rail, left + (top - bottom) // 2, dy0 + y + (bottom + top) // 2, (left, dy0 + y + bottom, left + top - bottom, dy0 + y + top))
            pins.append(rail)

    units = []
    for row, x, y in placed:
        for unit in row.units:
            left, bottom, right, top = unit.gate
            units.append((unit.owner, (left + x + dx, bottom + y + dy0, right + x + dx, top + y + dy0)))
    ring = None if rail_ring is None else (rail_ring[0] + dx, rail_ring[1] + dy0, rail_ring[2] + dx, rail_ring[3] + dy0)
    return Built(layout, canvas.cell, units, pins, ring=ring)
