"""A row of MOS fingers of one width and length, drawn by the library.

Fingers stand side by side with their gates vertical. Neighbours share a diffusion where
their facing nets agree, and the diffusion is broken where they don't, which is how dummies
sit apart at the row ends with every terminal on the rail. Source and drain nets run as met1
straps across the row over the diffusion; each gate net is a met1 strap above or below it.
"""

import dataclasses
import math

from ..draw import Canvas, ParameterError


@dataclasses.dataclass
class Finger:
    owner: str | None  # device name; None for a dummy
    gate: str
    left: str
    right: str
    pad: str = "top"  # side of the gate contact


@dataclasses.dataclass
class Unit:
    owner: str | None
    gate: tuple  # gate area (poly over diffusion) as (left, bottom, right, top) in nm


@dataclasses.dataclass
class Row:
    cell: object
    width: int
    straps: dict  # net -> [(bottom, top)] of its met1 straps, row coordinates; the diffusion strap first
    rail: str | None
    units: list


def check_size(kit, kind, w, l):
    device = kit.device(kind)
    if w < device["w_min"] - 1e-9:
        raise ParameterError(f"finger width {w:g} um is below the {kit.name} minimum of {device['w_min']:g} um "
                             f"for {kind} ({kit.rule_name('gate.width')})")
    if l < device["l_min"] - 1e-9:
        raise ParameterError(f"gate length {l:g} um is below the {kit.name} minimum of {device['l_min']:g} um "
                             f"for {kind} ({kit.rule_name('gate.length')})")
    for value, what in ((w, "finger width"), (l, "gate length")):
        if abs(value / kit.grid - round(value / kit.grid)) > 1e-6:
            raise ParameterError(f"{what} {value:g} um is off the {kit.grid * 1000:g} nm grid of {kit.name}")


def draw_row(kit, layout, name, kind, w, l, fingers, rail=None):
    """Draw fingers in a new cell of layout. Returns a Row in the cell's own coordinates."""
    check_size(kit, kind, w, l)
    if not fingers:
        raise ParameterError("a MOS row needs at least one finger")
    nm = kit.nm
    canvas = Canvas(kit, name, layout)
    width, length = nm(w), nm(l)

    licon = nm(kit.rule("contact.size"))
    mcon = nm(kit.rule("local_cut.size"))
    gate_space = max(nm(kit.rule("contact.space_gate")), nm(0.075))
    enclose_end = nm(kit.rule("diff.enclose_contact_end"))
    pad_w = licon + 2 * nm(kit.rule("poly.enclose_contact"))
    pad_h = licon + 2 * nm(kit.rule("poly.enclose_contact_end"))
    li_end = nm(kit.rule("local.enclose_contact_end"))
    cut_end = nm(kit.rule("local.enclose_local_cut_end"))
    li_space = nm(kit.rule("local.space"))

    # local metal over a contact column, wide enough for its contacts and for the cut above them
    col_w = kit.up(max(licon + 2 * nm(kit.rule("local.enclose_contact")), mcon + 2 * nm(kit.rule("local.enclose_local_cut"))), 2)
    # A gate pad's local metal reaches a little past the end enclosure, and far enough to meet the area rule.
    area_h = math.ceil(kit.rule("local.area") / kit.dbu ** 2 / col_w)
    pad_li = max(li_end + nm(0.02), (mcon + 2 * cut_end - licon + 1) // 2, (area_h - licon + 1) // 2)
    pad_li = kit.up(pad_li)
    shared = max(licon + 2 * gate_space, nm(kit.rule("poly.space")) + max(pad_w, length) - length, col_w + li_space - length)
    shared = kit.up(shared, 2)
    end = max(enclose_end + licon + gate_space, nm(kit.rule("diff.extend_gate")))
    diff_space = nm(kit.rule("diff.space"))

    # x of every gate and contact column
    gates, columns, islands, sides = [], [], [], []
    x = 0
    for index, finger in enumerate(fingers):
        if index == 0 or fingers[index - 1].right != finger.left:
            if index:
                right = gates[-1] + length + end
                columns.append((gates[-1] + length + gate_space, fingers[index - 1].right))
                islands[-1][1] = right
                x = right + diff_space
            islands.append([x, None])
            columns.append((x + enclose_end, finger.left))
            gates.append(x + end)
        else:
            gates.append(gates[-1] + length + shared)
            columns.append((gates[-2] + length + (shared - licon) // 2, finger.left))
        sides.append(len(columns) - 1)
    columns.append((gates[-1] + length + gate_space, fingers[-1].right))
    islands[-1][1] = gates[-1] + length + end
    row_width = islands[-1][1]

    # straps over the diffusion: the rail first, then nets in order of appearance
    nets = []
    for _, net in columns:
        if net not in nets:
            nets.append(net)
    if rail in nets:
        nets.remove(rail)
        nets.insert(0, rail)
    strap_h = max(mcon + 2 * nm(kit.rule("strap.enclose_local_cut_end")), nm(kit.rule("strap_cut.size")) + 2 * nm(kit.rule("strap.enclose_strap_cut")))
    strap_h = kit.up(strap_h, 2)
    strap_space = nm(kit.rule("strap.space"))
    need = len(nets) * strap_h + (len(nets) - 1) * strap_space
    if need > width:
        raise ParameterError(f"finger width {w:g} um holds {max(1, (width + strap_space) // (strap_h + strap_space))} "
                             f"straps, and this row needs {len(nets)} ({', '.join(nets)})")
    straps = {}
    step = kit.down((width - strap_h) // (len(nets) - 1)) if len(nets) > 1 else 0
    first = 0 if len(nets) > 1 else kit.down((width - strap_h) // 2)
    for index, net in enumerate(nets):
        bottom = first + index * step
        straps[net] = (bottom, bottom + strap_h)

    # diffusion, implant and contact columns
    device = kit.device(kind)
    enclose_implant = nm(kit.rule("implant.enclose_diff"))
    for left, right in islands:
        canvas.box("diff", left, 0, right, width)
    canvas.box(device["implant"], -enclose_implant, -enclose_implant, row_width + enclose_implant, width + enclose_implant)
    licon_space = nm(kit.rule("contact.space"))
    count = (width - 2 * enclose_end + licon_space) // (licon + licon_space)
    spread = count * licon + (count - 1) * licon_space
    start = kit.down((width - spread) // 2)
    # the local stripe reaches every strap, which on a wide finger lie past the outer contacts
    middles = {net: kit.down((bottom + top) // 2) for net, (bottom, top) in straps.items()}
    stripe_low = min(start - li_end, min(middles.values()) - mcon // 2 - cut_end)
    stripe_high = max(start + spread + li_end, max(middles.values()) + mcon - mcon // 2 + cut_end)
    margin = (col_w - licon) // 2
    for column, net in columns:
        for k in range(count):
            y = start + k * (licon + licon_space)
            canvas.box("contact", column, y, column + licon, y + licon)
        canvas.box("local", column - margin, stripe_low, column - margin + col_w, stripe_high)
        middle = middles[net]
        canvas.box("local_cut", column + (licon - mcon) // 2, middle - mcon // 2, column + (licon + mcon) // 2, middle + mcon - mcon // 2)
    for net, (bottom, top) in straps.items():
        canvas.box("strap", 0, bottom, row_width, top)
    straps = {net: [span] for net, span in straps.items()}

    # gate contact height past the diffusion, clear of the implant edge and of the local stripes
    side_gap = length // 2 + gate_space + licon // 2 - col_w
    clear_li = max(li_end - enclose_end, stripe_high - width, -stripe_low) + pad_li
    if side_gap < li_space:
        clear_li += math.isqrt(li_space ** 2 - side_gap ** 2) + 1
    pad_off = max(nm(kit.rule("polycontact.space_diff")),
                  nm(kit.rule("implant.enclose_diff")) + nm(kit.rule("polycontact.space_pimplant")), clear_li)
    pad_off = kit.up(pad_off)

    # gates, their contacts and straps
    pad_y = {"top": width + pad_off + licon // 2, "bottom": -pad_off - licon // 2}
    pad_y = {side: kit.down(y) for side, y in pad_y.items()}
    endcap = nm(kit.rule("poly.endcap"))
    centres = [gate + kit.down(length // 2) for gate in gates]
    gate_nets = {}
    units = []
    for finger, gate, centre in zip(fingers, gates, centres):
        if finger.pad not in pad_y:
            raise ParameterError(f"gate contact side '{finger.pad}' is neither top nor bottom")
        y = pad_y[finger.pad]
        if finger.pad == "top":
            canvas.box("poly", gate, -endcap, gate + length, y + pad_h // 2)
        else:
            canvas.box("poly", gate, y - pad_h // 2, gate + length, width + endcap)
        half = max(pad_w, length) // 2
        canvas.box("poly", centre - half, y - pad_h // 2, centre + max(pad_w, length) - half, y + pad_h // 2)
        canvas.centred("contact", centre, y, licon, licon)
        canvas.box("local", centre - col_w // 2, y - licon // 2 - pad_li, centre + col_w - col_w // 2, y + licon - licon // 2 + pad_li)
        units.append(Unit(finger.owner, (gate, 0, gate + length, width)))
        if finger.owner is None:
            continue
        if gate_nets.setdefault(finger.pad, finger.gate) != finger.gate:
            raise ParameterError(f"gates {gate_nets[finger.pad]} and {finger.gate} both have their contacts on the {finger.pad} side")
        canvas.centred("local_cut", centre, y, mcon, mcon)
    # sky130 opens the nitride over poly contacts; a kit without that layer has no rule for it
    if kit.layers.get("npc"):
        for side, y in pad_y.items():
            pads = [centre for finger, centre in zip(fingers, centres) if finger.pad == side]
            if pads:
                reach = licon // 2 + nm(kit.rule("npc.enclose_polycontact"))
                canvas.box("npc", min(pads) - reach, y - reach, max(pads) + reach, y + reach)
    for side, net in gate_nets.items():
        y = pad_y[side]
        canvas.box("strap", 0, y - strap_h // 2, row_width, y + strap_h - strap_h // 2)
        straps.setdefault(net, []).append((y - strap_h // 2, y + strap_h - strap_h // 2))

    # dummies: gate pad to the outer contact column in li
    for index, (finger, centre) in enumerate(zip(fingers, centres)):
        if finger.owner is None and (finger.left != rail or finger.right != rail or finger.gate != rail):
            raise ParameterError(f"a dummy must have every terminal on the rail {rail}, not {finger.gate} {finger.left} {finger.right}")
        if finger.owner is not None:
            continue
        column = columns[sides[index] + 1 if index == len(fingers) - 1 else sides[index]][0]
        y = pad_y[finger.pad]
        low, high = y - licon // 2 - pad_li, y + licon - licon // 2 + pad_li
        left, right = column - margin, column - margin + col_w
        canvas.box("local", min(left, centre - col_w // 2), low, max(right, centre + col_w - col_w // 2), high)
        if finger.pad == "top":
            canvas.box("local", left, stripe_low, right, high)
        else:
            canvas.box("local", left, low, right, stripe_high)

    return Row(canvas.cell, row_width, straps, rail if rail in straps else None, units)
