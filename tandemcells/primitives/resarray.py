"""Resistor array: equal segments side by side, two resistors A and B interleaved in common-centroid order.

Segments stand vertical with a head at each end. Each resistor's segments are joined in series by
U-shaped strap-metal wires above and below the array, nested so that none crosses another, and each
of its two ends reaches a pin trunk on the router grid through a wire of its own. A dummy segment
at each end of the row has both heads tied to the substrate ring.
"""

import math

import klayout.db as db

from ..draw import Canvas, ParameterError, new_layout
from . import trunks
from .guard import band_width, grow, tie_ring
from .pair import pattern
from .stack import Built

SIDES = ("bottom", "top")


def check_size(kit, name, w, l, segments):
    facts = kit.resistor
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 2 or segments % 2:
        raise ParameterError(f"{name}: a resistor array needs an even number of segments, 2 or more, not {segments}")
    for value, what in ((w, "width"), (l, "length")):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{name}: segment {what} {value!r} is not a number of um")
        if abs(value / kit.grid - round(value / kit.grid)) > 1e-6:
            raise ParameterError(f"segment {what} {value:g} um is off the {kit.grid * 1000:g} nm grid of {kit.name}")
    if w < facts["w_min"] - 1e-9:
        raise ParameterError(f"segment width {w:g} um is below the {kit.name} minimum of {facts['w_min']:g} um for {facts['model']}")
    if facts["w_max"] is not None and w > facts["w_max"] + 1e-9:
        raise ParameterError(f"segment width {w:g} um is above the {kit.name} maximum of {facts['w_max']:g} um for {facts['model']}")
    if l < facts["l_min"] - 1e-9:
        raise ParameterError(f"segment length {l:g} um is below the {kit.name} minimum of {facts['l_min']:g} um for {facts['model']}")


def chains(owners):
    """Each resistor's segments in series, left to right, starting at the bottom of its first segment.

    Returns the joins as (side, first segment, second segment) and the ends as {pin: (segment, side)}.
    """
    joins, ends = [], {}
    for owner in sorted(set(owners) - {None}):
        places = [index for index, each in enumerate(owners) if each == owner]
        ends[f"{owner}1"] = (places[0], "bottom")
        side = "top"
        for first, second in zip(places, places[1:]):
            joins.append((side, first, second))
            side = "bottom" if side == "top" else "top"
        ends[f"{owner}2"] = (places[-1], side)
    return joins, ends


class Wire:
    """A strap-metal wire from the heads at legs to a row beside the array; via is the x of its trunk, if any."""

    def __init__(self, legs, low, high, via=None):
        self.legs, self.low, self.high, self.via = legs, low, high, via
        self.row = None


def stack_rows(name, wires, width, space):
    """Gives each wire a row, counted outwards from the array, so that no leg crosses another wire."""

    def crosses(leg, wire):
        return leg + width - width // 2 + space > wire.low and leg - width // 2 - space < wire.high

    below = {id(wire): [other for other in wires if other is not wire and any(crosses(leg, wire) for leg in other.legs)]
             for wire in wires}
    placed = []
    while len(placed) < len(wires):
        ready = [wire for wire in wires if wire.row is None and all(other.row is not None for other in below[id(wire)])]
        if not ready:
            raise ParameterError(f"{name}: the series joins of this order cross each other on one side")
        for wire in sorted(ready, key=lambda wire: wire.low):
            row = max((other.row + 1 for other in below[id(wire)]), default=0)
            while any(other.row == row and other.high + space > wire.low and wire.high + space > other.low for other in placed):
                row += 1
            wire.row = row
            placed.append(wire)


def resarray(kit, name, w, l, segments, layout=None):
    """segments equal segments of w by l um in the order AB, ABBA, ABBAABBA, with a dummy at each end."""
    check_size(kit, name, w, l, segments)
    nm, facts = kit.nm, kit.resistor
    canvas = Canvas(kit, name, layout or new_layout(kit))
    width, length = nm(w), nm(l)
    owners = [None, *pattern(segments), None]
    joins, ends = chains(owners)

    # contacts of a head: across the width, and the local metal and its cuts over them
    contact_w, contact_l = nm(kit.rule("resistor_contact.width")), nm(kit.rule("resistor_contact.length"))
    contact_space = nm(kit.rule("contact.space"))
    enclose = nm(kit.rule("poly.enclose_resistor_contact"))
    gap = nm(kit.rule("resistor_contact.space_body"))
    head = gap + contact_l + enclose
    count = (width - 2 * enclose + contact_space) // (contact_w + contact_space)
    if count < 1:
        raise ParameterError(f"{name}: a segment {w:g} um wide holds no contact of {contact_w * kit.dbu:g} um")
    spread = count * contact_w + (count - 1) * contact_space
    cut, cut_space = nm(kit.rule("local_cut.size")), nm(kit.rule("local_cut.space"))
    cuts = max(1, (contact_l + cut_space) // (cut + cut_space))
    cut_spread = cuts * cut + (cuts - 1) * cut_space
    via = nm(kit.rule("strap_cut.size"))
    wire = kit.up(max(nm(kit.rule("strap.width")), via + 2 * nm(kit.rule("strap.enclose_strap_cut"))), 2)
    space = nm(kit.rule("strap.space"))
    via_reach = max(wire // 2, via // 2 + nm(kit.rule("strap.enclose_strap_cut_end")))

    # segments, their heads and contacts
    pitch = kit.up(width + nm(kit.rule("resistor.space")))
    centres = [index * pitch + kit.down(width // 2) for index in range(len(owners))]
    metals, pads = {}, {}
    for index, centre in enumerate(centres):
        left = index * pitch
        for layer in facts["body"]:
            canvas.box(layer, left, 0, left + width, length)
        for side in SIDES:
            low, high = (-head, 0) if side == "bottom" else (length, length + head)
            for layer in facts["head"]:
                canvas.box(layer, left, low, left + width, high)
            start = -gap - contact_l if side == "bottom" else length + gap
            first = centre - kit.down(spread // 2)
            for k in range(count):
                canvas.box("contact", first + k * (contact_w + contact_space), start, first + k * (contact_w + contact_space) + contact_w, start + contact_l)
            middle = start + contact_l // 2
            metals[index, side] = head_metal(kit, canvas, centre, middle, spread, contact_l, cut, cut_spread, side)
            if owners[index] is None:
                continue
            bottom = middle - kit.down(cut_spread // 2)
            for k in range(cuts):
                canvas.centred("local_cut", centre, bottom + k * (cut + cut_space) + cut // 2, cut, cut)
            pad_w = max(wire, kit.up(cut + 2 * nm(kit.rule("strap.enclose_local_cut")), 2))
            end = nm(kit.rule("strap.enclose_local_cut_end"))
            pads[index, side] = canvas.box("strap", centre - pad_w // 2, bottom - end, centre + pad_w - pad_w // 2, bottom + cut_spread + end)

    # covers over whole segments or over the bodies
    span = (0, -head, (len(owners) - 1) * pitch + width, length + head)
    for layer, over in facts["covers"].items():
        by = nm(kit.rule(f"{layer}.enclose_resistor"))
        if over == "segment":
            canvas.box(layer, *grow(span, by))
        else:
            canvas.box(layer, span[0] - by, 0, span[2] + by, length)

    # The wires lie within the segments' width, so a ring drawn apart around what is there now
    # gives the cell's left edge, and with it the router grid of the trunks.
    style = trunks.sizes(kit)
    tap_w = band_width(kit)
    clearance = max(nm(kit.rule("implant.space")) + nm(kit.rule("implant.enclose_tap")),
                    space if "strap" in kit.ring["metals"] else 0,
                    trunks.clearance(kit, style, tap_w))
    drawn = canvas.bbox()
    probe = Canvas(kit, f"{name}_probe")
    tie_ring(probe, drawn, facts["tie"], clearance)
    edge = probe.bbox()[0]
    pins = sorted(ends, key=lambda pin: (ends[pin][0], pin))
    places = trunks.positions(kit, len(pins), (drawn[0] + drawn[2]) // 2 - edge)
    trunk_x = {pin: edge + place for pin, place in zip(pins, places)}

    # series joins and end wires, a row each or shared, on both sides
    wires = {side: [] for side in SIDES}
    for side, first, second in joins:
        legs = [centres[first], centres[second]]
        wires[side].append(Wire(legs, legs[0] - wire // 2, legs[1] + wire - wire // 2))
    for pin, (index, side) in ends.items():
        leg, at = centres[index], trunk_x[pin]
        wires[side].append(Wire([leg], min(leg - wire // 2, at - via_reach), max(leg + wire - wire // 2, at + via_reach), at))
    for side in SIDES:
        stack_rows(name, wires[side], wire, space)
        edge_y = min(pad[1] for key, pad in pads.items() if key[1] == side) if side == "bottom" else \
            max(pad[3] for key, pad in pads.items() if key[1] == side)
        for each in wires[side]:
            offset = space + wire // 2 + each.row * (wire + space)
            middle = edge_y - offset if side == "bottom" else edge_y + offset
            low, high = middle - wire // 2, middle + wire - wire // 2
            canvas.box("strap", each.low, low, each.high, high)
            for leg in each.legs:
                reach = (low, edge_y) if side == "bottom" else (edge_y, high)
                canvas.box("strap", leg - wire // 2, reach[0], leg + wire - wire // 2, reach[1])
            if each.via is not None:
                canvas.centred("strap_cut", each.via, middle, via, via)

    # substrate ring, and the dummies' heads tied to it in the local metal
    around = canvas.bbox()
    if around[0] != drawn[0] or around[2] != drawn[2]:
        raise ParameterError(f"{name}: the wires reach past the segments, so the trunks left the router grid")
    ring = tie_ring(canvas, around, facts["tie"], clearance)
    for (index, side), box in metals.items():
        if owners[index] is None:
            reach = (ring[0] + tap_w // 2, box[2]) if index == 0 else (box[0], ring[2] - tap_w // 2)
            canvas.box("local", reach[0], box[1], reach[1], box[3])

    # origin at the lower left corner, then the trunks across the cell
    full = canvas.cell.bbox()
    if full.left != edge:
        raise ParameterError(f"{name}: the cell reaches past its ring, so the trunks left the router grid")
    canvas.cell.transform(db.Trans(-full.left, -full.bottom))
    for pin in pins:
        trunks.draw(canvas, style, pin, trunk_x[pin] - full.left, full.height())

    # supply pin on the ring's top metal
    left, bottom = ring[0] - full.left, ring[1] - full.bottom
    canvas.label(kit.ring["metals"][-1], facts["bulk"], left + tap_w // 2, bottom + tap_w // 2, (left, bottom, left + tap_w, bottom + tap_w))
    return Built(canvas.layout, canvas.cell, [], [*pins, facts["bulk"]])


def head_metal(kit, canvas, centre, middle, spread, contact_l, cut, cut_spread, side):
    """The local metal over a head's contacts and cuts, grown away from the body to the area rule."""
    nm, rule = kit.nm, kit.rule
    across = max(spread + 2 * nm(rule("local.enclose_contact")), cut + 2 * nm(rule("local.enclose_local_cut")), nm(rule("local.width")))
    across = kit.up(across, 2)
    along = max(contact_l + 2 * nm(rule("local.enclose_contact_end")), cut_spread + 2 * nm(rule("local.enclose_local_cut_end")))
    half = kit.up(-(-along // 2))
    along = kit.up(max(2 * half, math.ceil(rule("local.area") / kit.dbu ** 2 / across)))
    low, high = (middle + half - along, middle + half) if side == "bottom" else (middle - half, middle - half + along)
    return canvas.box("local", centre - across // 2, low, centre + across - across // 2, high)
