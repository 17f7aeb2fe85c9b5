"""Guard rings of substrate or well ties."""


def band_width(kit):
    """Width of a ring's tap band: one contact and its enclosure on both sides."""
    return kit.nm(kit.rule("contact.size")) + 2 * kit.nm(kit.rule("tap.enclose_contact"))


def tie_ring(canvas, around, tie, clearance):
    """A closed ring of ties (ptap or ntap) whose inner edge lies clearance outside the box around.

    Draws the tap, its implant, and the kit's ring metals with a stack of cuts along the whole ring.
    Returns the tap's outer box.
    """
    kit, nm = canvas.kit, canvas.kit.nm
    cuts = {name: nm(kit.rule(f"{name}.size")) for name in kit.ring["cuts"]}
    licon = cuts["contact"]
    tap_w = band_width(kit)
    inner = (around[0] - clearance, around[1] - clearance, around[2] + clearance, around[3] + clearance)
    outer = (inner[0] - tap_w, inner[1] - tap_w, inner[2] + tap_w, inner[3] + tap_w)
    canvas.frame("tap", outer, inner)
    for metal in kit.ring["metals"]:
        canvas.frame(metal, outer, inner)
    enclose = nm(kit.rule("implant.enclose_tap"))
    implant = kit.device({"ptap": "nmos", "ntap": "pmos"}[tie])["tie_implant"]
    canvas.frame(implant, grow(outer, enclose), grow(inner, -enclose))

    # cuts along the straight parts, stacked at each place
    pitch = max(size + nm(kit.rule(f"{name}.space")) for name, size in cuts.items())
    pitch = kit.up(pitch, 2)
    gap = nm(kit.rule("contact.space"))
    for horizontal, fixed in ((True, outer[1] + tap_w // 2), (True, inner[3] + tap_w // 2),
                              (False, outer[0] + tap_w // 2), (False, inner[2] + tap_w // 2)):
        low, high = (outer[0], outer[2]) if horizontal else (outer[1], outer[3])
        low, high = low + tap_w + gap, high - tap_w - gap
        count = (high - low - licon) // pitch + 1
        first = low + kit.down((high - low - licon - (count - 1) * pitch) // 2)
        for k in range(count):
            along = first + k * pitch + licon // 2
            x, y = (along, fixed) if horizontal else (fixed, along)
            for name, size in cuts.items():
                canvas.centred(name, x, y, size, size)
    return outer


def grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)
