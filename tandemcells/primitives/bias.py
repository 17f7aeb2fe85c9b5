"""The OTA's bias reference: a resistor array into a diode unit, with a copy unit; and its divider peer."""

import klayout.db as db

from ..devices.mos import Finger
from ..draw import Canvas, ParameterError, new_layout, strip_labels
from . import stack, trunks
from .guard import band_width
from .resarray import resarray


def bias(kit, name, kind, w, l, resistor, divider=None, layout=None):
    """A resistor array from vdd to ref, and a MOS row of the unit shape w by l between dummies.

    Without divider, ref feeds a diode-connected unit of its own (d) and the gate of a copy unit (c)
    whose drain is the pin iout. With divider = {l, segments}, a second array of the same segment
    width takes ref to vss in place of the diode, so the copy's gate sits at a fixed fraction of vdd.

    The parts stand in a column from the bottom: the array from vdd, the divider's second array,
    the MOS row. Each has its own substrate ring, and the rings merge where they meet. The ref
    trunks of all parts lie on one line and join across the rings, and every other trunk of a part
    lies to one side of that line, away from those of its neighbours.
    """
    if kind != "nmos":
        raise ParameterError(f"{name}: the bias reference is an NMOS diode fed from vdd, not {kind}")
    upper_size = segments_of(name, "resistor", resistor, ("w", "l", "segments"))
    layout = layout or new_layout(kit)
    rail = kit.device(kind)["bulk"]
    dummy = Finger(None, rail, rail, rail)

    # parts, bottom to top
    upper = resarray(kit, f"{name}_upper", upper_size["w"], upper_size["l"], upper_size["segments"], layout)
    parts = [Part(upper, *chain(name, upper, "left"))]
    if divider is None:
        row = [dummy, Finger("d", "ref", "ref", rail), Finger("c", "ref", rail, "iout"), dummy]
        mos = stack.build(kit, f"{name}_row", kind, [(w, l)], [row], ["iout", "ref"], 1, layout)
    else:
        lower_size = segments_of(name, "divider", divider, ("l", "segments"))
        lower = resarray(kit, f"{name}_lower", upper_size["w"], lower_size["l"], lower_size["segments"], layout)
        parts.append(Part(lower, *chain(name, lower, "right")))
        row = [dummy, Finger("c", "ref", rail, "iout"), dummy]
        mos = stack.build(kit, f"{name}_row", kind, [(w, l)], [row], ["ref", "iout"], 1, layout)
    parts.append(Part(mos, "ref", None, []))

    canvas = Canvas(kit, name, layout)
    place(kit, canvas, parts)
    canvas.cell.flatten(True)
    strip_labels(kit, layout, canvas.cell)
    for above in parts[1:]:
        clear_band_cuts(kit, canvas, above.tap[1], above.tap[1] + band_width(kit))

    # series joins on the trunk metal, and the divider's far end onto the ring
    style = trunks.sizes(kit)
    for part in parts:
        if part.joined:
            left, right = sorted(part.x[pin] for pin in part.joined)
            middle = kit.down((part.tap[1] + part.tap[3]) // 2)
            canvas.box("trunk", left - style.width // 2, middle - style.width // 2, right + style.width - style.width // 2,
                       middle + style.width - style.width // 2)
    if divider is not None:
        lower = parts[1]
        for y in (lower.tap[1], lower.tap[3] - band_width(kit)):
            onto_ring(kit, canvas, style, lower.x[lower.far], y + band_width(kit) // 2)

    # origin at the lower left corner
    full = canvas.cell.bbox()
    canvas.cell.transform(db.Trans(-full.left, -full.bottom))
    height = full.height()

    def pin(net, x, top):
        x -= full.left
        low = height - style.stub if top else 0
        canvas.label("pin", net, x, low + style.stub // 2,
                     (x - style.stub_width // 2, low, x + style.stub_width - style.stub_width // 2, low + style.stub))

    first, last = parts[0], parts[-1]
    pin("vdd", first.x[first.far], False)
    pin("ref", first.x[first.ref], False)
    pin("ref", last.x["ref"], True)
    pin("iout", last.x["iout"], True)
    ring_top = kit.ring["metals"][-1]
    corner_x, corner_y = first.tap[0] - full.left, first.tap[1] - full.bottom
    band = band_width(kit)
    canvas.label(ring_top, rail, corner_x + band // 2, corner_y + band // 2, (corner_x, corner_y, corner_x + band, corner_y + band))

    units = [(owner, (box[0] + last.dx - full.left, box[1] + last.dy - full.bottom, box[2] + last.dx - full.left, box[3] + last.dy - full.bottom))
             for owner, box in mos.units]
    built = stack.Built(layout, canvas.cell, units, ["vdd", "ref", "iout", rail])
    built.single = [owner for owner, _ in mos.units if owner]
    return built


class Part:
    """A drawn part of the column: its trunks by pin, the pin that carries ref, the far end of its
    resistor chain and the two chain ends that a bridge joins. dx, dy place it in the cell."""

    def __init__(self, built, ref, far, joined):
        self.built, self.ref, self.far, self.joined = built, ref, far, joined
        self.dx = self.dy = 0
        self.x = {}
        self.tap = None


def segments_of(name, what, table, keys):
    if not isinstance(table, dict) or set(table) != set(keys):
        raise ParameterError(f"{name}: {what} is a table of {', '.join(keys)}, not {table!r}")
    if isinstance(table["segments"], bool) or not isinstance(table["segments"], int):
        raise ParameterError(f"{name}: {what} segments = {table['segments']!r} is not a whole number")
    return table


def chain(name, built, side):
    """(ref, far, joined) of a resistor array whose ref trunk is its outermost on side.

    The two resistors of the array go in series, ref at one end of the chain and far at the other;
    the remaining two ends are neighbours and are joined by a bridge on the trunk metal.
    """
    order = [pin for pin in built.pins if pin[0] in "ab"]
    order.sort(key=labels_of(built).get)
    ref = order[0] if side == "left" else order[-1]
    other = "b" if ref[0] == "a" else "a"
    for far in (f"{other}1", f"{other}2"):
        joined = [pin for pin in order if pin not in (ref, far)]
        if abs(order.index(joined[0]) - order.index(joined[1])) == 1:
            return ref, far, joined
    raise ParameterError(f"{name}: the array's ends {' '.join(order)} leave no neighbours to join in series")


def labels_of(built):
    found = {}
    for index in built.layout.layer_indexes():
        for shape in built.cell.shapes(index).each(db.Shapes.STexts):
            found.setdefault(shape.text.string, shape.text.x)
    return found


def place(kit, canvas, parts):
    """Stacks the parts so that each ring's tap meets the one below it, with every ref trunk on one line."""
    tap_index = canvas.layout.find_layer(*kit.layer("tap"))
    line = None
    top = None
    for part in parts:
        part.x = labels_of(part.built)
        box = db.Region(part.built.cell.begin_shapes_rec(tap_index)).bbox()
        ref_x = part.x[part.ref]
        line = ref_x if line is None else line
        part.dx = line - ref_x
        part.dy = 0 if top is None else top - box.bottom
        part.x = {pin: x + part.dx for pin, x in part.x.items()}
        part.tap = (box.left + part.dx, box.bottom + part.dy, box.right + part.dx, box.top + part.dy)
        top = part.tap[3]
        canvas.cell.insert(db.CellInstArray(part.built.cell.cell_index(), db.Trans(part.dx, part.dy)))


def clear_band_cuts(kit, canvas, bottom, top):
    """Where two rings meet, the upper ring's band loses its cuts, which would stand too close to the lower's."""
    for cut in kit.ring["cuts"]:
        index = canvas.layout.find_layer(*kit.layer(cut))
        shapes = canvas.cell.shapes(index)
        doomed = [shape for shape in shapes.each() if bottom <= shape.bbox().bottom and shape.bbox().top <= top]
        for shape in doomed:
            shapes.erase(shape)


def onto_ring(kit, canvas, style, x, y):
    """Cuts from a trunk down to the ring's top metal at x, y, where the trunk crosses the ring.

    Where the pins have stubs of their own, the stub already joins the trunk over the ring, and one
    more cut takes it down; a second cut onto the trunk there would overlap the stub's.
    """
    nm, ring_top = kit.nm, kit.ring["metals"][-1]
    if not style.own_pins and ring_top == "strap":
        via = nm(kit.rule("strap_cut.size"))
        canvas.centred("strap_cut", x, y, via, via)
    elif style.own_pins and kit.layer("pin") == kit.layer("strap") and ring_top == "local":
        cut = nm(kit.rule("local_cut.size"))
        canvas.centred("local_cut", x, y, cut, cut)
    else:
        raise ParameterError(f"kit {kit.name}: no way from the trunks down to the ring's {ring_top} is known")
