"""Drawing helpers on klayout.db. Coordinates are integers in database units (1 nm)."""

import klayout.db as db


class ParameterError(ValueError):
    """A generator was asked for something the kit or the primitive can't draw."""


class Canvas:
    """A cell of a layout with the kit's layers, drawn in database units."""

    def __init__(self, kit, name, layout=None):
        self.kit = kit
        self.layout = layout or new_layout(kit)
        self.cell = self.layout.create_cell(name)

    def index(self, layer):
        """The layout's layer index, or None where the kit has no such layer and nothing is drawn on it."""
        pair = self.kit.layer(layer)
        return None if pair is None else self.layout.layer(*pair)

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty box on {layer}: {left} {bottom} {right} {top}")
        if (index := self.index(layer)) is not None:
            self.cell.shapes(index).insert(db.Box(left, bottom, right, top))
        return (left, bottom, right, top)

    def centred(self, layer, x, y, width, height):
        return self.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def ring(self, layer, outer, width):
        """A closed frame of the given width inside the box outer."""
        left, bottom, right, top = outer
        self.box(layer, left, bottom, right, bottom + width)
        self.box(layer, left, top - width, right, top)
        self.box(layer, left, bottom, left + width, top)
        self.box(layer, right - width, bottom, right, top)

    def frame(self, layer, outer, inner):
        """outer less inner, as one polygon with a hole."""
        if (index := self.index(layer)) is not None:
            self.cell.shapes(index).insert(db.Region(db.Box(*outer)) - db.Region(db.Box(*inner)))

    def label(self, metal, text, x, y, pin_box=None):
        """A net label on a metal, with a pin shape where given."""
        self.cell.shapes(self.index(f"{metal}.label")).insert(db.Text(text, db.Trans(x, y)))
        if pin_box is not None:
            self.box(f"{metal}.pin", *pin_box)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index(layer)))

    def bbox(self):
        box = self.cell.bbox()
        return (box.left, box.bottom, box.right, box.top)


def new_layout(kit):
    layout = db.Layout()
    layout.dbu = kit.dbu
    return layout


def write_gds(cell, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    cell.write(str(path), options)


def strip_labels(kit, layout, cell):
    """Takes the labels and pin shapes out of a cell, which is then labelled anew by the cell that holds it."""
    for role, pair in kit.layers.items():
        if pair is not None and role.endswith((".label", ".pin")):
            index = layout.find_layer(*pair)
            if index is not None:
                cell.shapes(index).clear()
