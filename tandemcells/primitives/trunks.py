"""Pin trunks on the router grid, each across the whole cell with a pin at both edges."""

import dataclasses
import math


@dataclasses.dataclass
class Style:
    """Sizes in database units. Where the pins are not on the trunk metal, a stub with a cut stands at each end."""

    width: int
    via: int
    stub_width: int
    stub: int
    own_pins: bool
    pin_cut: int = 0


def sizes(kit):
    nm = kit.nm
    via = nm(kit.rule("strap_cut.size"))
    width = kit.up(via + 2 * nm(kit.rule("trunk.enclose_strap_cut")), 2)
    if kit.layer("pin") == kit.layer("trunk"):
        return Style(width, via, width, nm(0.5), False)
    pin_cut = nm(kit.rule("pin_cut.size"))
    stub_width = max(width, kit.up(pin_cut + 2 * nm(kit.rule("pin.enclose_pin_cut")), 2))
    stub = max(pin_cut + 2 * nm(kit.rule("pin.enclose_pin_cut_end")), math.ceil(kit.rule("pin.area") / kit.dbu ** 2 / stub_width))
    return Style(width, via, stub_width, kit.up(stub, 2), True, pin_cut)


def clearance(kit, style, tap_width):
    """How far inside a guard ring of tap_width the cell's own metal must stay clear of the pin stubs."""
    if not style.own_pins:
        return 0
    return kit.up(style.stub + kit.nm(kit.rule("pin.space")) - tap_width)


def positions(kit, count, centre):
    """x of count trunks centred on centre, each on the router grid of the cell's origin."""
    pitch = kit.nm(kit.routing["branch_pitch"])
    first = round((centre - (count - 1) * pitch / 2) / pitch) * pitch
    return [first + k * pitch for k in range(count)]


def draw(canvas, style, net, at, height):
    """A trunk from the bottom edge of the cell to its top, labelled net at both ends."""
    canvas.box("trunk", at - style.width // 2, 0, at + style.width - style.width // 2, height)
    for low in (0, height - style.stub):
        pin = (at - style.stub_width // 2, low, at + style.stub_width - style.stub_width // 2, low + style.stub)
        if style.own_pins:
            canvas.box("pin", *pin)
            canvas.centred("pin_cut", at, low + style.stub // 2, style.pin_cut, style.pin_cut)
        canvas.label("pin", net, at, low + style.stub // 2, pin)
