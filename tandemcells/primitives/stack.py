"""Rows of MOS fingers stacked inside guard rings, with met2 pin trunks on the router grid."""

import dataclasses

import klayout.db as db

from ..devices.mos import draw_row
from ..draw import Canvas, ParameterError, new_layout
from .guard import grow, tie_ring


@dataclasses.dataclass
class Built:
    layout: object
    cell: object
    units: list  # (owner, gate box in nm), top-cell coordinates
    pins: list


def build(kit, name, kind, w, l, rows, trunk_nets, rings=1, layout=None):
    nm = kit.nm
    layout = layout or new_layout(kit)
    canvas = Canvas(kit, name, layout)
    rail = kit.device(kind)["bulk"]
    row_space = nm(0.3)

    # rows, bottom to top
    placed, y = [], 0
    for index, fingers in enumerate(rows):
        row = draw_row(kit, layout, f"{name}_row{index}", kind, w, l, fingers, rail)
        box = row.cell.bbox()
        if placed:
            y = placed[-1][1] + placed[-1][0].cell.bbox().top + row_space - box.bottom
        canvas.cell.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(0, y)))
        placed.append((row, y))
    bounds = canvas.cell.bbox()
    around = (bounds.left, bounds.bottom, bounds.right, bounds.top)

    # guard rings and wells
    clearance = nm(0.3)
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

    # rail straps out to the ring
    inside = grow(inner, -(nm(kit.rule("licon.size")) + 2 * nm(kit.rule("tap.enclose_licon"))))
    for row, dy in placed:
        if row.rail and rings:
            bottom, top = row.straps[row.rail]
            canvas.box("met1", inside[0] - kit.step, dy + bottom, 0, dy + top)
            canvas.box("met1", row.width, dy + bottom, inside[2] + kit.step, dy + top)

    # origin at the lower left corner
    full = canvas.cell.bbox()
    shift = db.Trans(-full.left, -full.bottom)
    canvas.cell.transform(shift)
    dx, dy0 = -full.left, -full.bottom
    height = full.height()

    # pin trunks on met2, each through every strap of its net
    pitch = nm(kit.routing["branch_pitch"])
    via = nm(kit.rule("via1.size"))
    trunk_w = via + 2 * nm(kit.rule("met2.enclose_via1"))
    trunk_w = kit.up(trunk_w, 2)
    row_width = placed[0][0].width
    centre = dx + row_width // 2
    first = round((centre - (len(trunk_nets) - 1) * pitch / 2) / pitch) * pitch
    reach = nm(kit.rule("met1.enclose_via1_end")) + via // 2
    pins = []
    for k, net in enumerate(trunk_nets):
        x = first + k * pitch
        if x - reach < dx or x + reach > dx + row_width:
            raise ParameterError(f"{name}: the rows are {row_width * kit.dbu:g} um wide and can't take {len(trunk_nets)} "
                                 f"pins at a {kit.routing['branch_pitch']:g} um pitch")
        hits = 0
        for row, dy in placed:
            if net in row.straps:
                bottom, top = row.straps[net]
                canvas.centred("via1", x, dy0 + dy + (bottom + top) // 2, via, via)
                hits += 1
        if not hits:
            raise ParameterError(f"{name}: no strap carries the net {net}")
        canvas.box("met2", x - trunk_w // 2, 0, x + trunk_w - trunk_w // 2, height)
        stub = nm(0.5)
        for low in (0, height - stub):
            canvas.label("met2", net, x, low + stub // 2, (x - trunk_w // 2, low, x + trunk_w - trunk_w // 2, low + stub))
        pins.append(net)

    # supply pins on the ring metal
    tap_w = nm(kit.rule("licon.size")) + 2 * nm(kit.rule("tap.enclose_licon"))
    for box, net in ((rail_ring, rail), (well_tie, kit.device("pmos")["bulk"])):
        if box is None:
            continue
        left, bottom = box[0] + dx, box[1] + dy0
        canvas.label("met1", net, left + tap_w // 2, bottom + tap_w // 2, (left, bottom, left + tap_w, bottom + tap_w))
        pins.append(net)
    if not rings:
        row, dy = placed[0]
        if row.rail:
            bottom, top = row.straps[row.rail]
            canvas.label("met1", rail, dx + (top - bottom) // 2, dy0 + dy + (bottom + top) // 2, (dx, dy0 + dy + bottom, dx + top - bottom, dy0 + dy + top))
            pins.append(rail)

    units = []
    for row, dy in placed:
        for unit in row.units:
            left, bottom, right, top = unit.gate
            units.append((unit.owner, (left + dx, bottom + dy + dy0, right + dx, top + dy + dy0)))
    return Built(layout, canvas.cell, units, pins)
