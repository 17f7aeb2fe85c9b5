"""Process kits. Every layer number, rule value and model name lives in one module per kit."""

import importlib

KITS = {"sky130": "sky130", "sg13g2": "sg13g2"}


class KitError(ValueError):
    pass


def get_kit(name):
    if isinstance(name, Kit):
        return name
    if name not in KITS:
        raise KitError(f"unknown kit '{name}', known kits: {', '.join(sorted(KITS))}")
    return importlib.import_module(f"{__name__}.{KITS[name]}").KIT


class Rule:
    """A design rule value in um, with the name that the kit's manual gives it."""

    def __init__(self, name, value, about=""):
        self.name, self.value, self.about = name, value, about

    def __repr__(self):
        return f"{self.name}={self.value}"


class Kit:
    """Layers, rules and device facts of one kit. Lengths in um, layout unit 1 nm."""

    name = ""
    signoff_kit = ""
    dbu = 0.001
    grid = 0.005
    layers = {}
    rules = {}
    mos = {}

    def layer(self, name):
        """GDS layer and datatype, or None for a role that this kit has no layer for."""
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer '{name}'") from None

    def rule(self, name):
        try:
            return self.rules[name].value
        except KeyError:
            raise KitError(f"kit {self.name} has no rule '{name}'") from None

    def rule_name(self, name):
        return self.rules[name].name

    def nm(self, microns):
        """um to database units, rounded up onto the kit's grid so a rule is never undercut."""
        return self.up(round(microns / self.dbu))

    @property
    def step(self):
        """The grid in database units."""
        return round(self.grid / self.dbu)

    def up(self, units, steps=1):
        """Database units rounded up to a multiple of steps grid steps."""
        size = self.step * steps
        return -(-units // size) * size

    def down(self, units, steps=1):
        size = self.step * steps
        return units // size * size

    def unit_ff(self, w, l, corner="typ"):
        """Capacitance of one MIM unit of w by l um by hand, from the area, perimeter and corner terms of mim."""
        facts = self.mim
        return facts["area"][corner] * w * l + facts["perimeter"][corner] * 2 * (w + l) + facts["corner"][corner]

    def device(self, kind):
        try:
            return self.mos[kind]
        except KeyError:
            raise KitError(f"kit {self.name} has no MOS type '{kind}' (nmos or pmos)") from None
