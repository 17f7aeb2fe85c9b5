"""MIM capacitor array: two capacitors in a checkerboard of equal units inside a ring of dummy units."""

import dataclasses
import math

import klayout.db as db

from ..draw import Canvas, ParameterError, new_layout
from ..kits import get_kit
from .guard import grow
from .stack import Built


@dataclasses.dataclass
class Array(Built):
    marker: list = dataclasses.field(default_factory=lambda: ["mim"])  # layer roles whose AND marks a unit


def owner(row, column):
    """Owner of the unit at a place of the grid, counted from the lower left dummy."""
    return "a" if (row + column) % 2 == 0 else "b"


def check_unit(kit, unit):
    """A square unit must meet the kit's minimum MIM width and, where it has one, its minimum area, on the grid."""
    if isinstance(unit, bool) or not isinstance(unit, (int, float)):
        raise ParameterError(f"unit side {unit!r} is not a length in um")
    smallest, rule = kit.rule("mim.width"), kit.rule_name("mim.width")
    if "mim.area" in kit.rules:
        area = kit.rule("mim.area")
        by_area = kit.up(math.ceil(math.sqrt(area) / kit.dbu - 1e-6)) * kit.dbu
        if by_area > smallest:
            smallest, rule = round(by_area, 6), f"{kit.rule_name('mim.area')}, {area:g} um2"
    if unit < smallest - 1e-9:
        raise ParameterError(f"unit side {unit:g} um is below the {kit.name} minimum MIM size of {smallest:g} um ({rule})")
    if abs(unit / kit.grid - round(unit / kit.grid)) > 1e-6:
        raise ParameterError(f"unit side {unit:g} um is off the {kit.grid * 1000:g} nm grid of {kit.name}")


def caparray(kit, name, units, unit, layout=None):
    """units x units active units with sides of unit um, A and B alternating, in a ring of dummies.

    A's top plates are joined on the lower track of each row gap and B's on the upper one, A's
    bottom plates on the left feed track of each column gap and B's on the right one. Every dummy
    has its top plate cut down to its bottom plate, and the dummy plates form one ring on vss.
    """
    kit = get_kit(kit)
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise ParameterError(f"{name}: a common-centroid MIM array needs an even number of units a side, not {units!r}")
    check_unit(kit, unit)
    nm, rule = kit.nm, kit.rule
    metals, cuts = kit.mim["stack"]
    if kit.layer("pin") != kit.layer(metals[0]):
        raise ParameterError(f"kit {kit.name}: the MIM stack starts on {metals[0]}, not on the pin metal")
    canvas = Canvas(kit, name, layout or new_layout(kit))
    grid = units + 2
    last = grid - 1

    # Top plate cuts centred on the marker, under a patch of top plate metal. Where the kit's
    # extraction counts top metal over the bottom plate as capacitance besides the unit's own,
    # the patch is kept to a few cuts, so that capacitance stays a small part of the unit.
    side = nm(unit)
    cut, cut_space = nm(rule("mim_cut.size")), nm(rule("mim_cut.space"))
    count = (side - 2 * nm(rule("mim.enclose_mim_cut")) + cut_space) // (cut + cut_space)
    count = min(count, kit.mim["top_cuts"] or count)
    span = count * cut + (count - 1) * cut_space
    first = max(nm(rule("mim.enclose_mim_cut")), kit.down((side - span) // 2))
    top_w, top_space = kit.up(nm(rule("mim_top.width")), 2), nm(rule("mim_top.space"))
    top_low = first - nm(rule("mim_top.enclose_mim_cut"))
    top_high = first + span + nm(rule("mim_top.enclose_mim_cut"))
    if top_high - top_low < top_w:
        top_low -= kit.up((top_w - top_high + top_low + 1) // 2)
        top_high = top_low + top_w

    # bottom plate margin, wide enough for the feed cuts beside the marker
    feed_cut, feed_cut_space = nm(rule("mim_feed_cut.size")), nm(rule("mim_feed_cut.space"))
    feed_reach = nm(rule("mim_feed_cut.space_mim"))
    feed_enclose = nm(rule("mim_feed.enclose_mim_feed_cut"))
    margin = kit.up(max(nm(rule("mim_plate.enclose_mim")), feed_reach + feed_cut + nm(rule("mim_plate.enclose_mim_feed_cut"))))
    feed_w = kit.up(max(nm(rule("mim_feed.width")), feed_cut + 2 * feed_enclose), 2)
    feed_space = nm(rule("mim_feed.space"))
    plate_gap = max(nm(rule("mim_plate.space")), nm(rule("mim_plate.space_mim")) - margin)

    # Each row gap holds two top plate tracks and each column gap two feed tracks, all clear of
    # the plates, so the two pitches differ.
    def half(need):
        return kit.up(max(0, -(-need // 2)))

    row_off = max(max(top_high - side, -top_low) + top_space, nm(rule("mim_top.space_mim")), margin,
                  half(2 * margin + plate_gap - 2 * top_w - top_space), half(nm(rule("mim.space")) - 2 * top_w - top_space))
    row_off = kit.up(row_off)
    row_pitch = side + 2 * row_off + 2 * top_w + top_space
    column_off = max(margin, half(2 * margin + plate_gap - 2 * feed_w - feed_space),
                     half(top_high - top_low + top_space - side - 2 * feed_w - feed_space),
                     half(nm(rule("mim.space")) - 2 * feed_w - feed_space))
    column_off = kit.up(column_off)
    column_pitch = side + 2 * column_off + 2 * feed_w + feed_space

    def marker(row, column):
        x, y = column * column_pitch, row * row_pitch
        return (x, y, x + side, y + side)

    def across(low, high, width):
        """A span of width centred on low..high, on the grid."""
        start = low + kit.down((high - low - width) // 2)
        return start, start + width

    # units, their cuts and top plates
    placed = []
    for row in range(grid):
        for column in range(grid):
            box = canvas.box("mim", *marker(row, column))
            dummy = row in (0, last) or column in (0, last)
            placed.append((None if dummy else owner(row, column), box))
            canvas.box("mim_plate", *grow(box, margin))
            for i in range(count):
                for j in range(count):
                    x, y = box[0] + first + i * (cut + cut_space), box[1] + first + j * (cut + cut_space)
                    canvas.box("mim_cut", x, y, x + cut, y + cut)
            canvas.box("mim_top", box[0] + top_low, box[1] + top_low, box[0] + top_high, box[1] + top_high)

    # tracks of gap k, between row (or column) k - 1 and k
    def top_track(device, gap):
        low = (gap - 1) * row_pitch + side + row_off + (0 if device == "a" else top_w + top_space)
        return low, low + top_w

    def feed_track(device, gap):
        low = (gap - 1) * column_pitch + side + column_off + (0 if device == "a" else feed_w + feed_space)
        return low, low + feed_w

    # stubs to the top tracks, feed cuts strapped to the feed tracks
    feed_count = (side + feed_cut_space) // (feed_cut + feed_cut_space)
    feed_span = feed_count * feed_cut + (feed_count - 1) * feed_cut_space
    for device, box in placed:
        if device is None:
            continue
        row, column = box[1] // row_pitch, box[0] // column_pitch
        left, right = across(box[0], box[2], top_w)
        if device == "a":
            canvas.box("mim_top", left, box[1] + top_high - top_w, right, top_track("a", row + 1)[1])
            x = box[2] + feed_reach
            strap = (x - feed_enclose, feed_track("a", column + 1)[1])
        else:
            canvas.box("mim_top", left, top_track("b", row)[0], right, box[1] + top_low + top_w)
            x = box[0] - feed_reach - feed_cut
            strap = (feed_track("b", column)[0], x + feed_cut + feed_enclose)
        bottom = box[1] + kit.down((side - feed_span) // 2)
        for k in range(feed_count):
            y = bottom + k * (feed_cut + feed_cut_space)
            canvas.box("mim_feed_cut", x, y, x + feed_cut, y + feed_cut)
        canvas.box("mim_feed", strap[0], bottom - feed_enclose, strap[1], bottom + feed_span + feed_enclose)

    # dummy ring: the dummy plates and the gaps between them as one frame with a band outside,
    # each dummy's top plate reaching out to a tie cut on it
    tie = nm(rule("mim_tie.size"))
    tie_reach = kit.up(max(nm(rule("mim_tie.space_mim")), nm(rule("mim_tie.space_mim_cut")) - first))
    top_reach = tie_reach + tie + nm(rule("mim_top.enclose_mim_tie"))
    band = kit.up(max(0, tie_reach + tie + nm(rule("mim_plate.enclose_mim_tie")) - margin))
    plates = grow((0, 0, last * column_pitch + side, last * row_pitch + side), margin)
    ring = grow(plates, band)
    canvas.frame("mim_plate", ring, (side + margin, side + margin, last * column_pitch - margin, last * row_pitch - margin))
    reach_w = kit.up(max(top_w, tie + 2 * nm(rule("mim_top.enclose_mim_tie"))), 2)
    for device, box in placed:
        if device is not None:
            continue
        row, column = box[1] // row_pitch, box[0] // column_pitch
        x0, x1 = across(box[0], box[2], reach_w)
        y0, y1 = across(box[1], box[3], reach_w)
        t0, t1 = across(box[0], box[2], tie) if row in (0, last) else across(box[1], box[3], tie)
        if row == 0:
            canvas.box("mim_top", x0, box[1] - top_reach, x1, box[1] + top_low + top_w)
            canvas.box("mim_tie", t0, box[1] - tie_reach - tie, t1, box[1] - tie_reach)
        elif row == last:
            canvas.box("mim_top", x0, box[1] + top_high - top_w, x1, box[3] + top_reach)
            canvas.box("mim_tie", t0, box[3] + tie_reach, t1, box[3] + tie_reach + tie)
        elif column == 0:
            canvas.box("mim_top", box[0] - top_reach, y0, box[0] + top_low + top_w, y1)
            canvas.box("mim_tie", box[0] - tie_reach - tie, t0, box[0] - tie_reach, t1)
        else:
            canvas.box("mim_top", box[0] + top_high - top_w, y0, box[2] + top_reach, y1)
            canvas.box("mim_tie", box[2] + tie_reach, t0, box[2] + tie_reach + tie, t1)

    # pads of the via stacks down to the pins, in a zone below the ring and one above it
    stub_w = kit.up(max(nm(rule(f"{metals[0]}.width")), nm(rule(f"{cuts[0]}.size")) + 2 * nm(rule(f"{metals[0]}.enclose_{cuts[0]}"))), 2)
    pitch = nm(kit.routing["branch_pitch"])
    pad = max([nm(rule(f"{metal}.width")) for metal in metals] + [pitch + stub_w] +
              [nm(rule(f"{cut}.size")) + 2 * max(nm(rule(f"{lower}.enclose_{cut}")), nm(rule(f"{upper}.enclose_{cut}")))
               for lower, cut, upper in zip(metals, cuts, metals[1:])])
    pad = kit.up(pad, 2)
    clearance = max(nm(rule(f"{metal}.space")) for metal in metals)
    below = min(ring[1], -top_reach) - clearance
    above = max(ring[3], last * row_pitch + side + top_reach) + clearance

    # top plate buses outside the dummies on the left (A) and right (B), down to pads in the zones
    bus_a = (-top_reach - top_space - top_w, -top_reach - top_space)
    right_end = last * column_pitch + side + top_reach + top_space
    bus_b = (right_end, right_end + top_w)
    pad_a = across(bus_a[0], bus_a[1], pad)
    pad_b = across(bus_b[0], bus_b[1], pad)
    canvas.box("mim_top", bus_a[0], below - pad, bus_a[1], top_track("a", last)[1])
    canvas.box("mim_top", bus_b[0], top_track("b", 1)[0], bus_b[1], above + pad)
    for gap in range(1, grid):
        low, high = top_track("a", gap)
        canvas.box("mim_top", bus_a[0], low, last * column_pitch + top_high, high)
        low, high = top_track("b", gap)
        canvas.box("mim_top", top_low, low, bus_b[1], high)

    # feed tracks and their buses
    for gap in range(1, grid):
        low, high = feed_track("a", gap)
        canvas.box("mim_feed", low, below - pad, high, plates[3])
        low, high = feed_track("b", gap)
        canvas.box("mim_feed", low, plates[1], high, above + pad)
    feed_a = (feed_track("a", 1)[0], feed_track("a", last)[1])
    feed_b = (feed_track("b", 1)[0], feed_track("b", last)[1])
    canvas.box("mim_feed", feed_a[0], below - pad, feed_a[1], below)
    canvas.box("mim_feed", feed_b[0], above, feed_b[1], above + pad)

    # vss: a riser of plate metal from the ring down to a pad below the right dummy column
    pad_vss = across(last * column_pitch, last * column_pitch + side, pad)
    canvas.box("mim_plate", pad_vss[0], below - pad, pad_vss[1], plates[1] + kit.up(margin // 2))

    # origin at the lower left corner
    full = canvas.cell.bbox()
    canvas.cell.transform(db.Trans(-full.left, -full.bottom))
    dx, dy = -full.left, -full.bottom
    stub = kit.up(max(nm(0.5), math.ceil(rule(f"{metals[0]}.area") / kit.dbu ** 2 / stub_w)), 2)

    def on_grid(low, high):
        """The branch grid's column nearest the middle of low..high that holds a whole stub."""
        column = round((low + high) / 2 / pitch) * pitch
        for candidate in (column, column - pitch, column + pitch):
            if low <= candidate - stub_w // 2 and candidate + stub_w - stub_w // 2 <= high:
                return candidate
        raise ParameterError(f"{name}: no column of the {kit.routing['branch_pitch']:g} um grid fits a pin on a pad")

    # stacks down to the pins: ta, ba and vss on the bottom edge, bb and tb on the top edge; a
    # bus takes its stack where the grid falls, the others stand where their pads are
    pins = []
    for net, top, edge, (low, high), on_bus in (("ta", "mim_top", "bottom", pad_a, False), ("ba", "mim_feed", "bottom", feed_a, True),
                                               ("vss", "mim_plate", "bottom", pad_vss, False), ("bb", "mim_feed", "top", feed_b, True),
                                               ("tb", "mim_top", "top", pad_b, False)):
        x = on_grid(low + dx, high + dx)
        left = x - pad // 2 if on_bus else low + dx
        y = (below - pad if edge == "bottom" else above) + dy
        draw_stack(canvas, metals, cuts, top, (left, y, left + pad, y + pad))
        start = y - stub if edge == "bottom" else y + pad
        box = (x - stub_w // 2, start, x + stub_w - stub_w // 2, start + stub)
        canvas.box(metals[0], *box)
        canvas.label("pin", net, x, (box[1] + box[3]) // 2, box)
        pins.append(net)
    canvas.cell.transform(db.Trans(0, stub))

    moved = [(device, (box[0] + dx, box[1] + dy + stub, box[2] + dx, box[3] + dy + stub)) for device, box in placed]
    return Array(canvas.layout, canvas.cell, moved, pins, groups=[{"a": 1, "b": 1}])


def draw_stack(canvas, metals, cuts, top, box):
    """Pads of every metal from the first up to top over box, with cuts between them."""
    kit, nm = canvas.kit, canvas.kit.nm
    reached = metals[: metals.index(top) + 1]
    for metal in reached:
        canvas.box(metal, *box)
    for lower, cut, upper in zip(reached, cuts, reached[1:]):
        size, space = nm(kit.rule(f"{cut}.size")), nm(kit.rule(f"{cut}.space"))
        enclose = max(nm(kit.rule(f"{lower}.enclose_{cut}")), nm(kit.rule(f"{upper}.enclose_{cut}")))
        room = box[2] - box[0] - 2 * enclose
        count = min(2, (room + space) // (size + space))
        span = count * size + (count - 1) * space
        start = kit.down((box[2] - box[0] - span) // 2)
        for i in range(count):
            for j in range(count):
                x, y = box[0] + start + i * (size + space), box[1] + start + j * (size + space)
                canvas.box(cut, x, y, x + size, y + size)
