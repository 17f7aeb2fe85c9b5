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

    licon = nm(kit.rule("licon.size"))
    gate_space = max(nm(kit.rule("licon.space_gate")), nm(0.075))
    enclose_end = nm(kit.rule("diff.enclose_licon_end"))
    pad_w = licon + 2 * nm(kit.rule("poly.enclose_licon"))
    pad_h = licon + 2 * nm(kit.rule("poly.enclose_licon_end"))
    li_end = nm(kit.rule("li.enclose_licon_end"))
    pad_li = li_end + nm(0.02)  # a little over li.5, so the pad clears the li area rule
    shared = max(licon + 2 * gate_space, nm(kit.rule("poly.space")) + max(pad_w, length) - length)
    shared = kit.up(shared, 2)
    end = max(enclose_end + licon + gate_space, nm(kit.rule("diff.extend_gate")))
    diff_space = nm(kit.rule("diff.space"))

    # gate contact height above the diffusion
    side_gap = length // 2 - licon // 2 + gate_space
    li_space = nm(kit.rule("li.space"))
    clear_li = (li_end - enclose_end) + pad_li
    if side_gap < li_space:
        clear_li += math.isqrt(li_space ** 2 - side_gap ** 2) + 1
    pad_off = max(nm(kit.rule("polylicon.space_diff")),
                  nm(kit.rule("implant.enclose_diff")) + nm(kit.rule("polylicon.space_psdm")), clear_li)
    pad_off = kit.up(pad_off)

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
    mcon = nm(kit.rule("mcon.size"))
    strap_h = max(mcon + 2 * nm(kit.rule("met1.enclose_mcon_end")), nm(kit.rule("via1.size")) + 2 * nm(kit.rule("met1.enclose_via1")))
    strap_h = kit.up(strap_h, 2)
    strap_space = nm(kit.rule("met1.space"))
    need = len(nets) * strap_h + (len(nets) - 1) * strap_space
    if need > width:
        raise ParameterError(f"finger width {w:g} um holds {max(1, (width + strap_space) // (strap_h + strap_space))} "
                             f"met1 straps, and this row needs {len(nets)} ({', '.join(nets)})")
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
    licon_space = nm(kit.rule("licon.space"))
    count = (width - 2 * enclose_end + licon_space) // (licon + licon_space)
    spread = count * licon + (count - 1) * licon_space
    start = kit.down((width - spread) // 2)
    # the li stripe reaches every strap, which on a wide finger lie past the outer contacts
    middles = {net: kit.down((bottom + top) // 2) for net, (bottom, top) in straps.items()}
    stripe_low = min(start - li_end, min(middles.values()) - mcon // 2)
    stripe_high = max(start + spread + li_end, max(middles.values()) + mcon - mcon // 2)
    for column, net in columns:
        for k in range(count):
            y = start + k * (licon + licon_space)
            canvas.box("licon", column, y, column + licon, y + licon)
        canvas.box("li", column, stripe_low, column + licon, stripe_high)
        middle = middles[net]
        canvas.box("mcon", column + (licon - mcon) // 2, middle - mcon // 2, column + (licon + mcon) // 2, middle + mcon - mcon // 2)
    for net, (bottom, top) in straps.items():
        canvas.box("met1", 0, bottom, row_width, top)
    straps = {net: [span] for net, span in straps.items()}

    # gates, their contacts and straps
    pad_y = {"top": width + pad_off + licon // 2, "bottom": -pad_off - licon // 2}
    pad_y = {side: kit.down(y) for side, y in pad_y.items()}
    endcap = nm(kit.rule("poly.endcap"))
    npc_enclose = nm(kit.rule("npc.enclose_polylicon"))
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
        canvas.centred("licon", centre, y, licon, licon)
        canvas.box("li", centre - licon // 2, y - licon // 2 - pad_li, centre + licon - licon // 2, y + licon - licon // 2 + pad_li)
        units.append(Unit(finger.owner, (gate, 0, gate + length, width)))
        if finger.owner is None:
            continue
        if gate_nets.setdefault(finger.pad, finger.gate) != finger.gate:
            raise ParameterError(f"gates {gate_nets[finger.pad]} and {finger.gate} both have their contacts on the {finger.pad} side")
        canvas.centred("mcon", centre, y, mcon, mcon)
    for side, y in pad_y.items():
        pads = [centre for finger, centre in zip(fingers, centres) if finger.pad == side]
        if pads:
            reach = licon // 2 + npc_enclose
            canvas.box("npc", min(pads) - reach, y - reach, max(pads) + reach, y + reach)
    for side, net in gate_nets.items():
        y = pad_y[side]
        canvas.box("met1", 0, y - strap_h // 2, row_width, y + strap_h - strap_h // 2)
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
        canvas.box("li", min(column, centre - licon // 2), low, max(column + licon, centre + licon - licon // 2), high)
        if finger.pad == "top":
            canvas.box("li", column, stripe_low, column + licon, high)
        else:
            canvas.box("li", column, low, column + licon, stripe_high)

    return Row(canvas.cell, row_width, straps, rail if rail in straps else None, units)
