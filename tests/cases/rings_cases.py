"""Small layouts for the rings check, each written as a GDS into a folder. Lengths in um."""

from pathlib import Path

import klayout.db as db

from tandemcells.kits import get_kit

KIT = get_kit("sky130")
TAP = 0.41
CLEARANCE = 0.5
IMPLANT = 0.125
WELL = 0.18
DEVICE = (0.0, 0.0, 1.5, 2.0)  # diff of one transistor, gate across its middle
BODY = (0.0, 0.0, 0.5, 4.0)  # a poly resistor body, its heads 1 um long at both ends


class Sketch:
    def __init__(self, name, dbu=KIT.dbu, kit=KIT):
        self.name = name
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.cell = self.layout.create_cell(name)

    # a role that the kit draws no layer for (N+ on sg13g2) is left out
    def box(self, layer, left, bottom, right, top):
        if isinstance(layer, str) and self.kit.layers.get(layer) is None:
            return
        index = self.layout.layer(*(self.kit.layer(layer) if isinstance(layer, str) else layer))
        self.cell.shapes(index).insert(db.Box(*self.units((left, bottom, right, top))))

    def frame(self, layer, outer, inner, gap=0.0):
        """outer less inner, with a slot of gap um cut across the right side."""
        if self.kit.layers.get(layer) is None:
            return
        region = db.Region(db.Box(*self.units(outer))) - db.Region(db.Box(*self.units(inner)))
        if gap:
            middle = (outer[1] + outer[3]) / 2
            region -= db.Region(db.Box(*self.units((inner[2], middle, outer[2], middle + gap))))
        self.cell.shapes(self.layout.layer(*self.kit.layer(layer))).insert(region)

    def units(self, box):
        return [round(value / self.layout.dbu) for value in box]

    def save(self, folder):
        path = Path(folder) / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def mos(sketch, kind, x=0.0, y=0.0):
    """One transistor with its diff lower left corner at (x, y); returns the diff box."""
    diff = (x + DEVICE[0], y + DEVICE[1], x + DEVICE[2], y + DEVICE[3])
    sketch.box("diff", *diff)
    sketch.box("poly", x + 0.5, y - 0.2, x + 1.0, y + 2.2)
    sketch.box(sketch.kit.device(kind)["implant"], *grown(diff, IMPLANT))
    return diff


def resistor(sketch, x=0.0, y=0.0):
    """A poly resistor with the lower left corner of its body at (x, y); returns the box of its poly."""
    poly = (x + BODY[0], y + BODY[1] - 1.0, x + BODY[2], y + BODY[3] + 1.0)
    sketch.box("poly", *poly)
    sketch.box("resistor", x + BODY[0], y + BODY[1], x + BODY[2], y + BODY[3])
    return poly


def tie_ring(sketch, around, tie, clearance=CLEARANCE, gap=0.0, well=False):
    """A ring of ties (ptap or ntap) clearance um outside the box around. Returns its outer box.

    An n-tap ring gets an n-well frame of its own, unless well is set because the caller draws the well.
    """
    inner = grown(around, clearance)
    outer = grown(inner, TAP)
    sketch.frame("tap", outer, inner, gap)
    implant = {"ptap": "pimplant", "ntap": "nimplant"}[tie]
    sketch.frame(implant, grown(outer, IMPLANT), grown(inner, -IMPLANT))
    if tie == "ntap" and not well:
        sketch.frame("nwell", grown(outer, WELL), grown(inner, -WELL))
    return outer


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def nmos_ring(folder, gap=0.0, kit=KIT):
    sketch = Sketch("nmos_gap" if gap else "nmos_ring", kit=kit)
    tie_ring(sketch, mos(sketch, "nmos"), "ptap", gap=gap)
    return sketch.save(folder)


def nmos_in_ntap(folder, kit=KIT):
    sketch = Sketch("nmos_in_ntap", kit=kit)
    tie_ring(sketch, mos(sketch, "nmos"), "ntap")
    return sketch.save(folder)


def pmos_ring(folder, kit=KIT):
    sketch = Sketch("pmos_ring", kit=kit)
    outer = tie_ring(sketch, mos(sketch, "pmos"), "ntap", well=True)
    sketch.box("nwell", *grown(outer, WELL))
    return sketch.save(folder)


def pmos_in_ptap(folder):
    sketch = Sketch("pmos_in_ptap")
    diff = mos(sketch, "pmos")
    sketch.box("nwell", *grown(diff, WELL))
    tie_ring(sketch, diff, "ptap")
    return sketch.save(folder)


def far(folder, half, kit=KIT):
    """An NMOS in the middle of a square p-tap ring whose hole runs half um from the centre to each side.

    The centre of the diff is the point furthest from the ring, half um away.
    """
    sketch = Sketch(f"far_{round(half * 1000)}", kit=kit)
    mos(sketch, "nmos", -0.75, -1.0)
    tie_ring(sketch, (0, 0, 0, 0), "ptap", clearance=half)
    return sketch.save(folder)


def two(folder, bare):
    """Two NMOS 6 um apart, each in a ring but the one on the side bare (left or right).

    Returns the GDS and the centres of the bare and of the ringed device.
    """
    sketch = Sketch(f"two_{bare}")
    left, right = mos(sketch, "nmos"), mos(sketch, "nmos", 6.0)
    naked, ringed = (left, right) if bare == "left" else (right, left)
    tie_ring(sketch, ringed, "ptap")
    return sketch.save(folder), centre(naked), centre(ringed)


def hand(folder):
    """An NMOS in its ring, and a plain N-diff past the ring's upper right corner.

    The N-diff runs from 0.5 to 1.2 um right of that corner and from 0.5 to 3.5 um above it.
    """
    sketch = Sketch("hand")
    right, top = tie_ring(sketch, mos(sketch, "nmos"), "ptap")[2:]
    diode = (right + 0.5, top + 0.5, right + 1.2, top + 3.5)
    sketch.box("diff", *diode)
    sketch.box("nimplant", *grown(diode, IMPLANT))
    return sketch.save(folder)


def empty(folder):
    return Sketch("empty").save(folder)


def gateless(folder):
    sketch = Sketch("gateless")
    tie_ring(sketch, DEVICE, "ptap")
    return sketch.save(folder)


def stranger(folder):
    """nmos_ring with a box on a layer that no kit has."""
    sketch = Sketch("stranger")
    tie_ring(sketch, mos(sketch, "nmos"), "ptap")
    sketch.box((1, 0), 0, 0, 1, 1)
    return sketch.save(folder)


def two_tops(folder):
    sketch = Sketch("first")
    tie_ring(sketch, mos(sketch, "nmos"), "ptap")
    second = sketch.layout.create_cell("second")
    second.shapes(sketch.layout.layer(*KIT.layer("diff"))).insert(db.Box(0, 0, 1000, 1000))
    return sketch.save(folder)


def coarse(folder):
    """nmos_ring drawn in 5 nm database units."""
    sketch = Sketch("coarse", dbu=0.005)
    tie_ring(sketch, mos(sketch, "nmos"), "ptap")
    return sketch.save(folder)


def unreadable(folder):
    path = Path(folder) / "unreadable.gds"
    path.write_text("not a stream file\n")
    return path


def resistor_ring(folder, gap=0.0, kit=KIT):
    sketch = Sketch("resistor_gap" if gap else "resistor_ring", kit=kit)
    tie_ring(sketch, resistor(sketch), "ptap", gap=gap)
    return sketch.save(folder)


def resistor_in_ntap(folder):
    sketch = Sketch("resistor_in_ntap")
    tie_ring(sketch, resistor(sketch), "ntap")
    return sketch.save(folder)


def resistor_in_well(folder, tie):
    """A resistor inside an n-well that also holds a ring of ties (ptap or ntap)."""
    sketch = Sketch(f"resistor_in_well_{tie}")
    outer = tie_ring(sketch, resistor(sketch), tie, well=True)
    sketch.box("nwell", *grown(outer, WELL))
    return sketch.save(folder)


def mos_and_resistor(folder):
    """An NMOS and a resistor 3 um to its right, in one p-tap ring."""
    sketch = Sketch("mos_and_resistor")
    diff = mos(sketch, "nmos")
    poly = resistor(sketch, 3.0, -1.0)
    tie_ring(sketch, (diff[0], poly[1], poly[2], poly[3]), "ptap")
    return sketch.save(folder)
